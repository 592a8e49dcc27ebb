// Enable controller of the torgm filter. In normal mode both enable words are
// the thermometer code of code+1 units, decoded without the clock. Raising the
// asynchronous test_en starts a sequencer that, once test_en has passed a
// two-flop synchroniser, switches on one input unit at a time for 64 clocks
// each against unit 0 of the loop cells, so the tester can read every unit.

module torgm_ctrl (
    input  logic       clk,
    input  logic       test_en,
    input  logic [2:0] code,
    output logic [7:0] pair_enable,
    output logic [7:0] loop_enable
);

    logic [1:0] sync;
    logic       test_mode;
    logic [8:0] step_count;
    logic [2:0] unit;
    logic [7:0] thermometer;

    // test_en synchroniser, cleared asynchronously while test_en is low
    always_ff @(posedge clk or negedge test_en) begin
        if (!test_en)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign test_mode = sync[1];

    // The counter only moves once test_mode is high, so its flops hold their
    // state across the asynchronous reset release and every step is 64 clocks.
    always_ff @(posedge clk or negedge test_en) begin
        if (!test_en)
            step_count <= '0;
        else if (test_mode)
            step_count <= step_count + 9'd1;
    end

    assign unit = step_count[8:6];

    // unit decode
    always_comb begin
        for (int i = 0; i < 8; i++)
            thermometer[i] = (i <= code);
    end

    always_comb begin
        if (test_mode) begin
            pair_enable = 8'b0000_0001 << unit;
            loop_enable = 8'b0000_0001;
        end else begin
            pair_enable = thermometer;
            loop_enable = thermometer;
        end
    end

endmodule
