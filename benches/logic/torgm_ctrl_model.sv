// Reference behaviour of torgm_ctrl, from the clock's rising edges and test_en
`timescale 1ns/10ps

module torgm_ctrl_model (
    input  logic       clk,
    input  logic       test_en,
    input  logic [2:0] code,
    output logic [7:0] pair_enable,
    output logic [7:0] loop_enable
);

    localparam int SYNC_EDGES = 2;
    localparam int STEP_CLOCKS = 64;

    // rising edges since test_en last went high
    int edges = 0;

    always @(posedge clk or negedge test_en)
        if (test_en !== 1'b1)
            edges <= 0;
        else
            edges <= edges + 1;

    // The unit is taken modulo 8 from an unbounded edge count, so a sequence
    // that stopped or skipped at the wrap would show as a mismatch.
    always_comb begin
        if (edges >= SYNC_EDGES) begin
            pair_enable = 8'b0000_0001 << (((edges - SYNC_EDGES) / STEP_CLOCKS) % 8);
            loop_enable = 8'b0000_0001;
        end else begin
            pair_enable = 8'hff >> (3'd7 - code);
            loop_enable = 8'hff >> (3'd7 - code);
        end
    end

endmodule
