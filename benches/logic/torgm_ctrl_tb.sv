// Self-checking testbench of torgm_ctrl against torgm_ctrl_model
`timescale 1ns/10ps

module torgm_ctrl_tb;

    localparam real PERIOD = 125.0;
    localparam int REPORTED = 20;

    logic       clk = 1'b0;
    logic       test_en;
    logic [2:0] code;
    logic [7:0] pair_enable, loop_enable;
    logic [7:0] expected_pair, expected_loop;
    logic       checking = 1'b0;
    int         checks = 0;
    int         mismatches = 0;

    torgm_ctrl dut (
        .clk(clk),
        .test_en(test_en),
        .code(code),
        .pair_enable(pair_enable),
        .loop_enable(loop_enable)
    );

    torgm_ctrl_model model (
        .clk(clk),
        .test_en(test_en),
        .code(code),
        .pair_enable(expected_pair),
        .loop_enable(expected_loop)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input string point);
        if (checking) begin
            checks++;
            if (pair_enable !== expected_pair || loop_enable !== expected_loop) begin
                mismatches++;
                if (mismatches <= REPORTED)
                    $display("MISMATCH at %0t ns (%s): test_en %b code %0d pair_enable %b loop_enable %b, expected %b %b",
                             $time, point, test_en, code, pair_enable, loop_enable,
                             expected_pair, expected_loop);
            end
        end
    endtask

    `include "torgm_ctrl_stimulus.svh"

    task automatic pulse_test_en(input logic value, input real width);
        set_test_en(value);
        #(width - 1);
        set_test_en(!value);
    endtask

    initial begin
        // power-up, test_en low for two clocks
        code = 3'd0;
        test_en = 1'b0;
        clocks(2);
        #20;
        checking = 1'b1;
        check("after reset");

        // normal mode, every code, then changes inside one period
        for (int value = 0; value < 8; value++) begin
            at_offset(30);
            set_code(3'(value));
            clocks(3);
        end
        at_offset(10);
        set_code(3'd2);
        #20 set_code(3'd6);
        #50 set_code(3'd1);
        #30 set_code(3'd4);
        clocks(2);

        // test mode entered in the high phase, left in the middle of step 1
        at_offset(20);
        set_test_en(1'b1);
        clocks(100);
        at_offset(40);
        set_test_en(1'b0);
        clocks(3);

        // entered in the low phase, left in the middle of step 0
        at_offset(100);
        set_test_en(1'b1);
        clocks(30);
        at_offset(80);
        set_test_en(1'b0);
        clocks(3);

        // high pulses shorter than a period: within the high phase, within
        // the low phase, around one rising edge, and two in a row around
        // consecutive edges, which must not add up to the two-edge entry
        at_offset(10);
        pulse_test_en(1'b1, 40);
        clocks(2);
        at_offset(70);
        pulse_test_en(1'b1, 45);
        clocks(2);
        at_offset(100);
        pulse_test_en(1'b1, 55);
        clocks(3);
        at_offset(90);
        pulse_test_en(1'b1, 120);
        clocks(3);
        at_offset(100);
        pulse_test_en(1'b1, 50);
        #20;
        pulse_test_en(1'b1, 50);
        clocks(3);

        // code changes in test mode have no effect
        at_offset(30);
        set_code(3'd5);
        set_test_en(1'b1);
        for (int value = 0; value < 8; value++) begin
            clocks(9);
            at_offset(value % 2 == 1 ? 20 : 90);
            set_code(3'(7 - value));
        end

        // Low pulses in test mode restart the sequence. The first is inside
        // step 3 and misses every edge, the second covers a rising edge.
        clocks(3 * 64 - 80);
        at_offset(20);
        pulse_test_en(1'b0, 30);
        clocks(70);
        at_offset(100);
        pulse_test_en(1'b0, 60);
        clocks(70);
        at_offset(40);
        set_test_en(1'b0);
        clocks(2);

        // whole sequence from a fresh entry, past the wrap to unit 1
        at_offset(50);
        set_code(3'd7);
        set_test_en(1'b1);
        clocks(2 + 9 * 64 + 10);
        at_offset(50);
        set_test_en(1'b0);
        set_code(3'd0);
        clocks(3);

        $display("RESULT checks=%0d mismatches=%0d", checks, mismatches);
        $finish;
    end

endmodule
