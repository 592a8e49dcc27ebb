// Self-checking testbench of torgm_ctrl against torgm_ctrl_model
`timescale 1ns/10ps

module torgm_ctrl_tb;

    localparam real PERIOD = 125.0;
    localparam int REPORTED = 20;
    localparam int STRIDE = 64;

    // rising edges from cal_en to cal_done: two in the synchroniser, the
    // entry, 32 to settle and 32 for each of ten bits
    localparam int DONE_EDGES = 2 + 1 + 32 + 10 * 32;
    localparam int PASS_STROBES = 20;

    logic       clk = 1'b0;
    logic       test_en;
    logic       cal_en;
    logic [2:0] code;
    logic       decision = 1'b0;
    logic [7:0] input_enable, pair_enable, loop_enable;
    logic       cal_enable, stim_p, stim_n, strobe, cal_done;
    logic [4:0] trim;
    logic [7:0] expected_input, expected_pair, expected_loop;
    logic       expected_cal_enable, expected_stim_p, expected_stim_n, expected_strobe;
    logic       expected_cal_done;
    logic [4:0] expected_trim;
    logic       checking = 1'b0;
    logic       chop_checking = 1'b0;
    realtime    stim_p_rise = 0.0;
    realtime    stim_n_rise = 0.0;
    int         pass_strobes = 0;
    int         checks = 0;
    int         mismatches = 0;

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

    torgm_ctrl_model model (
        .clk(clk),
        .test_en(test_en),
        .cal_en(cal_en),
        .code(code),
        .decision(decision),
        .input_enable(expected_input),
        .pair_enable(expected_pair),
        .loop_enable(expected_loop),
        .cal_enable(expected_cal_enable),
        .stim_p(expected_stim_p),
        .stim_n(expected_stim_n),
        .strobe(expected_strobe),
        .trim(expected_trim),
        .cal_done(expected_cal_done)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [33:0] outputs();
        return {input_enable, pair_enable, loop_enable, cal_enable, stim_p, stim_n, strobe,
                trim, cal_done};
    endfunction

    function automatic logic [33:0] expected();
        return {expected_input, expected_pair, expected_loop, expected_cal_enable,
                expected_stim_p, expected_stim_n, expected_strobe, expected_trim,
                expected_cal_done};
    endfunction

    task automatic fail(input string point, input string what);
        mismatches++;
        if (mismatches <= REPORTED)
            $display("MISMATCH at %0t ns (%s): %s", $time, point, what);
    endtask

    task automatic check(input string point);
        if (checking) begin
            checks++;
            if (outputs() !== expected())
                fail(point, $sformatf(
                    "test_en %b cal_en %b code %0d decision %b: outputs %b_%b_%b_%b%b%b%b_%b_%b, expected %b",
                    test_en, cal_en, code, decision, input_enable, pair_enable, loop_enable,
                    cal_enable, stim_p, stim_n, strobe, trim, cal_done, expected()));
        end
    endtask

    `include "torgm_ctrl_stimulus.svh"

    // chop
    // In the first pass every strobe must come one clock after stim_p rose,
    // and in the second one clock after stim_n rose.
    always @(posedge stim_p) stim_p_rise = $realtime;
    always @(posedge stim_n) stim_n_rise = $realtime;

    always @(posedge strobe) begin
        logic first;
        if (chop_checking) begin
            first = pass_strobes < PASS_STROBES;
            checks++;
            if ((first ? stim_p : stim_n) !== 1'b1 || (first ? stim_n : stim_p) !== 1'b0
                    || $realtime - (first ? stim_p_rise : stim_n_rise) != PERIOD)
                fail("strobe", $sformatf("strobe %0d of pass %0d with stim_p %b stim_n %b",
                                         pass_strobes, first ? 1 : 2, stim_p, stim_n));
            pass_strobes++;
        end
    end

    task automatic pulse_test_en(input logic value, input real width);
        set_test_en(value);
        #(width - 1);
        set_test_en(!value);
    endtask

    task automatic pulse_cal_en(input logic value, input real width);
        set_cal_en(value);
        #(width - 1);
        set_cal_en(!value);
    endtask

    // result of one pass from the crossing it sees, which lies between codes
    function automatic int pass_result(input real crossing);
        if (crossing < 0.0)
            return 0;
        if (crossing > 31.0)
            return 31;
        return $rtoi(crossing);
    endfunction

    // One whole calibration from cal_en rising to cal_done, checked for its
    // time and, where expected_result is not negative, its trim.
    task automatic calibrate(input real offset, input int expected_result);
        int edges;
        edges = 0;
        strobes = 0;
        pass_strobes = 0;
        chop_checking = 1'b1;
        set_cal_en(1'b1);
        while (cal_done !== 1'b1 && edges < DONE_EDGES + 10) begin
            @(posedge clk);
            #2;
            edges++;
        end
        chop_checking = 1'b0;
        checks++;
        if (edges != DONE_EDGES)
            fail("cal_done", $sformatf("cal_done after %0d rising edges, expected %0d", edges, DONE_EDGES));
        checks++;
        if (pass_strobes != 2 * PASS_STROBES)
            fail("cal_done", $sformatf("%0d strobes, expected %0d", pass_strobes, 2 * PASS_STROBES));
        if (expected_result >= 0) begin
            checks++;
            if (trim !== 5'(expected_result))
                fail("cal_done", $sformatf("trim %0d for a true value of %.1f and an offset of %.1f, expected %0d",
                                           trim, true_trim, offset, expected_result));
        end
    endtask

    // the filter's crossing at true_value, the comparator's offset in trim steps
    task automatic search_case(input real true_value, input real offset, input logic [2:0] next_code);
        int first, second;
        true_trim = true_value;
        comparator_offset = offset;
        dither = 0.0;
        forced_slow = 0;
        first = pass_result(true_value - offset);
        second = pass_result(true_value + offset);
        at_offset(35);
        calibrate(offset, (first + second + 1) / 2);
        clocks(3);
        at_offset(70);
        set_code(next_code);
        clocks(3);
        at_offset(100);
        set_cal_en(1'b0);
        clocks(2);
    endtask

    initial begin
        // power-up, test_en and cal_en low for two clocks
        code = 3'd0;
        test_en = 1'b0;
        cal_en = 1'b0;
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
        clocks(3 * STRIDE - 80);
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
        clocks(2 + 9 * STRIDE + 10);
        at_offset(50);
        set_test_en(1'b0);
        set_code(3'd0);
        clocks(3);

        // Searches against the comparator, with true values at both ends of
        // the range and offsets of either sign. Each case checks the trim
        // against the mean of the two passes' own results.
        search_case(0.4, 0.0, 3'd1);
        search_case(0.4, 1.3, 3'd6);
        search_case(31.4, 0.0, 3'd2);
        search_case(31.4, -2.2, 3'd7);
        search_case(12.6, 0.0, 3'd0);
        search_case(12.6, 2.2, 3'd3);
        search_case(17.3, -3.1, 3'd5);
        search_case(5.5, 0.8, 3'd4);
        search_case(24.8, 1.9, 3'd1);
        search_case(8.2, -0.5, 3'd0);

        // majority of four: two slow decisions keep every bit, one clears it
        forced_slow = 2;
        at_offset(60);
        calibrate(0.0, 31);
        at_offset(60);
        set_cal_en(1'b0);
        clocks(2);
        forced_slow = 1;
        at_offset(60);
        calibrate(0.0, 0);
        at_offset(60);
        set_cal_en(1'b0);
        clocks(2);
        forced_slow = 0;

        // dither near the crossing, so that the four decisions of a bit disagree
        true_trim = 15.5;
        comparator_offset = 0.7;
        dither = 1.5;
        at_offset(45);
        calibrate(0.7, -1);
        at_offset(45);
        set_cal_en(1'b0);
        clocks(2);
        true_trim = 9.3;
        comparator_offset = -1.2;
        dither = 2.0;
        at_offset(80);
        calibrate(-1.2, -1);
        at_offset(80);
        set_cal_en(1'b0);
        clocks(2);
        dither = 0.0;

        // cal_en falling in the synchroniser, in the settle phase, during a
        // strobe in the first pass and in a low phase of the second, then a
        // low pulse inside one period that restarts the search
        true_trim = 20.6;
        comparator_offset = 0.4;
        at_offset(30);
        set_cal_en(1'b1);
        clocks(1);
        at_offset(30);
        set_cal_en(1'b0);
        clocks(2);
        at_offset(90);
        set_cal_en(1'b1);
        clocks(20);
        at_offset(90);
        set_cal_en(1'b0);
        clocks(3);
        at_offset(40);
        set_cal_en(1'b1);
        clocks(2 + 32 + 2 * 32 + 16);
        at_offset(30);
        set_cal_en(1'b0);
        clocks(3);
        at_offset(110);
        set_cal_en(1'b1);
        clocks(2 + 32 + 7 * 32 + 20);
        at_offset(100);
        set_cal_en(1'b0);
        clocks(3);
        at_offset(50);
        set_cal_en(1'b1);
        clocks(150);
        at_offset(70);
        pulse_cal_en(1'b0, 40);
        clocks(DONE_EDGES + 5);

        // code changes during the search do nothing until cal_done
        at_offset(30);
        set_cal_en(1'b0);
        clocks(2);
        at_offset(30);
        set_cal_en(1'b1);
        for (int value = 0; value < 8; value++) begin
            clocks(41);
            at_offset(value % 2 == 1 ? 25 : 95);
            set_code(3'(value));
        end
        clocks(DONE_EDGES - 8 * 42 + 5);
        at_offset(40);
        set_code(3'd3);
        clocks(2);

        // test_en after cal_done: test mode with the trim held and cal_done
        // high, through the whole sequence
        at_offset(40);
        set_test_en(1'b1);
        clocks(2 + 8 * STRIDE + 5);
        at_offset(60);
        set_test_en(1'b0);
        clocks(3);

        // test_en during the search: in the first pass it holds the search
        // at its entry, and it starts again when test_en falls
        at_offset(30);
        set_cal_en(1'b0);
        clocks(2);
        at_offset(30);
        set_cal_en(1'b1);
        clocks(2 + 32 + 32 + 18);
        at_offset(20);
        set_test_en(1'b1);
        clocks(100);
        at_offset(80);
        set_test_en(1'b0);

        // in the second pass, after a decision in a strobe's clock
        clocks(2 + 32 + 6 * 32 + 18);
        at_offset(110);
        set_test_en(1'b1);
        clocks(70);
        at_offset(30);
        set_test_en(1'b0);

        // Pulses shorter than two edges do not reach test mode and leave
        // the search alone: one inside a period and one around an edge.
        // Then one that covers two edges restarts it.
        clocks(60);
        at_offset(20);
        pulse_test_en(1'b1, 30);
        clocks(40);
        at_offset(90);
        pulse_test_en(1'b1, 80);
        clocks(40);
        at_offset(90);
        pulse_test_en(1'b1, 170);
        clocks(DONE_EDGES + 5);

        // cal_en falling in test mode clears the trim and cal_done
        at_offset(60);
        set_test_en(1'b1);
        clocks(20);
        at_offset(60);
        set_cal_en(1'b0);
        clocks(5);

        // cal_en rising in test mode, the search starting when test_en
        // falls. The step counter then stands where a running search would
        // open the strobe's gate, which must stay shut until the entry.
        at_offset(30);
        set_cal_en(1'b1);
        clocks(26);
        at_offset(100);
        set_test_en(1'b0);
        clocks(DONE_EDGES + 5);
        at_offset(40);
        set_cal_en(1'b0);
        set_code(3'd0);
        clocks(3);

        $display("RESULT checks=%0d mismatches=%0d", checks, mismatches);
        $finish;
    end

endmodule
