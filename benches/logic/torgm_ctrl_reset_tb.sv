// Reset test of torgm_ctrl: no flop is given a value, test_en and cal_en low
// for two clocks are the only reset, and from then on no output bit may be X or Z.
`timescale 1ns/10ps

module torgm_ctrl_reset_tb;

    localparam real PERIOD = 125.0;
    localparam int REPORTED = 20;
    localparam int CALIBRATION_CLOCKS = 360;
    localparam logic [11:0] CODES = {3'd7, 3'd5, 3'd3, 3'd0};

    logic       clk = 1'b0;
    logic       test_en;
    logic       cal_en;
    logic [2:0] code;
    logic       decision = 1'b0;
    logic [7:0] input_enable, pair_enable, loop_enable;
    logic       cal_enable, stim_p, stim_n, strobe, cal_done;
    logic [4:0] trim;
    logic       checking = 1'b0;
    int         reset_clocks;
    int         checks = 0;
    int         unknown_bits = 0;

    torgm_ctrl dut (
        .clk(clk),
        .test_en(test_en),
        .cal_en(cal_en),
        .code(code),
        .decision(decision),
        .input_enable(input_enable),
        .pair_enable(pair_enable),
        .loop_enable(loop_enable),
        .cal_enable(cal_enable),
        .stim_p(stim_p),
        .stim_n(stim_n),
        .strobe(strobe),
        .trim(trim),
        .cal_done(cal_done)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input string point);
        logic [33:0] outputs;
        int unknown;
        if (checking) begin
            outputs = {input_enable, pair_enable, loop_enable, cal_enable, stim_p, stim_n, strobe,
                       trim, cal_done};
            unknown = 0;
            for (int bit_index = 0; bit_index < 34; bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                    unknown++;
            checks++;
            unknown_bits += unknown;
            if (unknown > 0 && unknown_bits - unknown < REPORTED)
                $display("UNKNOWN at %0t ns (%s): test_en %b cal_en %b code %0d outputs %b",
                         $time, point, test_en, cal_en, code, outputs);
        end
    endtask

    `include "torgm_ctrl_stimulus.svh"

    // +reset_clocks=0 leaves test_en and cal_en high from power-up, which
    // must show unknown outputs and so proves that the count sees them.
    initial begin
        if (!$value$plusargs("reset_clocks=%d", reset_clocks))
            reset_clocks = 2;
        code = 3'd0;
        test_en = reset_clocks > 0 ? 1'b0 : 1'b1;
        cal_en = test_en;
        clocks(reset_clocks);
        #20;
        checking = 1'b1;
        check("after reset");

        // normal mode at several codes
        for (int index = 0; index < 4; index++) begin
            at_offset(30);
            set_code(CODES[3 * index +: 3]);
            clocks(4);
        end

        // test mode through the whole sequence and past the wrap
        at_offset(40);
        set_test_en(1'b1);
        clocks(2 + 8 * 64 + 10);
        at_offset(90);
        set_code(3'd6);
        clocks(2);
        at_offset(40);
        set_test_en(1'b0);
        clocks(3);

        // a whole calibration, then test mode with the trim held
        true_trim = 18.6;
        comparator_offset = 0.9;
        at_offset(40);
        set_cal_en(1'b1);
        clocks(CALIBRATION_CLOCKS);
        at_offset(40);
        set_test_en(1'b1);
        clocks(70);
        at_offset(40);
        set_test_en(1'b0);
        clocks(3);
        at_offset(40);
        set_cal_en(1'b0);
        clocks(3);

        $display("RESULT checks=%0d unknown_bits=%0d", checks, unknown_bits);
        $finish;
    end

endmodule
