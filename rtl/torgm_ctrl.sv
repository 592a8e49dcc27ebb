// Controller of the torgm filter. In normal mode every enable word is the
// thermometer code of code+1 units, decoded without the clock, and in test
// mode one input unit at a time is switched on for 64 clocks against unit 0
// of the loop cells. While cal_en is high it runs the start-up calibration
// once: a chopped two-pass successive approximation of the bias trim, which
// strobes the comparator a quarter of a stimulus period after each edge.

module torgm_ctrl (
    input  logic       clk,
    input  logic       test_en,
    input  logic       cal_en,
    input  logic [2:0] code,
    input  logic       decision,
    output logic [7:0] input_enable,
    output logic [7:0] pair_enable,
    output logic [7:0] loop_enable,
    output logic       cal_enable,
    output logic       stim_p,
    output logic       stim_n,
    output logic       strobe,
    output logic [4:0] trim,
    output logic       cal_done
);

    localparam logic [4:0] TRIM_RESET = 5'd12;
    localparam logic [4:0] MID_SCALE = 5'b10000;
    localparam logic [7:0] CAL_UNITS = 8'b0000_1111;

    logic [1:0] test_sync;
    logic [1:0] cal_sync;
    logic       test_mode;
    logic [8:0] count;
    logic [8:0] count_next;
    logic [3:0] phase;
    logic [3:0] phase_next;
    logic       second_pass;
    logic       deciding;
    logic       bit_end;
    logic       finishing;
    logic       run_next;
    logic       strobe_open;
    logic       slow;
    logic [1:0] votes;
    logic [3:0] bit_index;
    logic [4:0] bit_mask;
    logic [4:0] search;
    logic [4:0] resolved;
    logic [4:0] first_pass;
    logic [4:0] trim_hold;
    logic [5:0] pass_sum;
    logic [7:0] thermometer;
    logic [7:0] unit_select;

    // test_en synchroniser, cleared asynchronously while test_en is low
    always_ff @(posedge clk or negedge test_en) begin
        if (!test_en)
            test_sync <= 2'b00;
        else
            test_sync <= {test_sync[0], 1'b1};
    end

    assign test_mode = test_sync[1];

    // cal_en synchroniser
    always_ff @(posedge clk or negedge cal_en) begin
        if (!cal_en)
            cal_sync <= 2'b00;
        else
            cal_sync <= {cal_sync[0], 1'b1};
    end

    // search timing
    // count is 0 to 31 for the settle phase, then 32 clocks for each of the
    // ten bits: 16 to settle, 16 with four strobes. In test mode the same
    // counter holds the unit and the clocks of its step.
    assign phase = count[8:5];
    assign second_pass = phase >= 4'd6;
    assign deciding = phase != 4'd0 && count[4];
    assign bit_end = deciding && count[3:0] == 4'hf;
    assign finishing = cal_enable && bit_end && phase == 4'd10;

    // The search stops at the same edge at which test mode starts, so the
    // first synchroniser stage is read one clock ahead here. Its late
    // resolution could only give one clock in which the two disagree.
    assign run_next = cal_sync[1] && !test_sync[0] && !cal_done && !finishing;

    always_comb begin
        if (test_mode || (cal_enable && run_next))
            count_next = count + 9'd1;
        else
            count_next = '0;
    end

    always_ff @(posedge clk)
        count <= count_next;

    assign phase_next = count_next[8:5];

    // Stimulus and the flags leave straight from flops. The second pass
    // inverts the stimulus, so stim_n then leads each period.
    always_ff @(posedge clk or negedge cal_en) begin
        if (!cal_en) begin
            cal_enable <= 1'b0;
            stim_p <= 1'b0;
            stim_n <= 1'b0;
        end else begin
            cal_enable <= run_next;
            stim_p <= run_next && (count_next[1] == (phase_next >= 4'd6));
            stim_n <= run_next && (count_next[1] != (phase_next >= 4'd6));
        end
    end

    // strobe
    // The gate is opened for the clock after each leading stimulus edge in
    // the decision half of a bit, so the strobe is that clock's high phase.
    assign strobe_open = cal_enable && run_next && deciding && count[1:0] == 2'b00;

    sg13g2_lgcp_1 strobe_gate (
        .GATE(strobe_open),
        .CLK(clk),
        .GCLK(strobe)
    );

    // decisions
    // decision is taken one clock after its strobe. In the first pass a 1
    // means node 2 has already crossed, so the filter is fast.
    assign slow = decision == second_pass;

    always_ff @(posedge clk) begin
        if (!cal_enable || !deciding)
            votes <= 2'd0;
        else if (count[1:0] == 2'b01 && slow && !votes[1])
            votes <= votes + 2'd1;
    end

    // successive approximation
    // The bit under test is decoded by a shift rather than a case, which
    // Yosys would turn into a ROM and then register beside the counter.
    assign bit_index = second_pass ? phase - 4'd6 : phase - 4'd1;
    assign bit_mask = MID_SCALE >> bit_index;

    assign resolved = votes[1] ? search : search & ~bit_mask;

    always_ff @(posedge clk) begin
        if (!cal_enable)
            search <= MID_SCALE;
        else if (bit_end) begin
            if (phase == 4'd5) begin
                first_pass <= resolved;
                search <= MID_SCALE;
            end else begin
                search <= resolved | (bit_mask >> 1);
            end
        end
    end

    // trim register, the rounded mean of both passes
    assign pass_sum = first_pass + resolved + 6'd1;

    always_ff @(posedge clk or negedge cal_en) begin
        if (!cal_en) begin
            trim_hold <= TRIM_RESET;
            cal_done <= 1'b0;
        end else if (finishing) begin
            trim_hold <= pass_sum[5:1];
            cal_done <= 1'b1;
        end
    end

    assign trim = cal_enable ? search : trim_hold;

    // unit decode
    always_comb begin
        for (int i = 0; i < 8; i++)
            thermometer[i] = (i <= code);
    end

    assign unit_select = 8'b0000_0001 << count[8:6];

    always_comb begin
        if (test_mode) begin
            input_enable = unit_select;
            pair_enable = unit_select;
            loop_enable = 8'b0000_0001;
        end else if (cal_enable) begin
            input_enable = '0;
            pair_enable = CAL_UNITS;
            loop_enable = CAL_UNITS;
        end else begin
            input_enable = thermometer;
            pair_enable = thermometer;
            loop_enable = thermometer;
        end
    end

endmodule
