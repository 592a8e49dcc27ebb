// Reference behaviour of torgm_ctrl, from the clock's rising edges, test_en and cal_en
`timescale 1ns/10ps

module torgm_ctrl_model (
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

    localparam int SYNC_EDGES = 2;
    localparam int STEP_CLOCKS = 64;
    localparam int SETTLE_CLOCKS = 32;
    localparam int BIT_CLOCKS = 32;
    localparam int BIT_SETTLE_CLOCKS = 16;
    localparam int BITS = 5;
    localparam int PASS_CLOCKS = BITS * BIT_CLOCKS;
    localparam int TRIM_RESET = 12;
    localparam int MID_SCALE = 16;

    // rising edges since test_en and cal_en last went high
    int test_edges = 0;
    int cal_edges = 0;

    // search state, with clock counting from 0 at the search's entry
    logic searching = 1'b0;
    logic done = 1'b0;
    logic strobe_window = 1'b0;
    int   clock = 0;
    int   search_value = MID_SCALE;
    int   first_value = 0;
    int   trim_value = TRIM_RESET;
    int   slow_votes = 0;

    always @(posedge clk or negedge test_en)
        if (test_en !== 1'b1)
            test_edges <= 0;
        else
            test_edges <= test_edges + 1;

    function automatic logic second_pass(input int at);
        return at >= SETTLE_CLOCKS + PASS_CLOCKS;
    endfunction

    // position within a bit, or -1 in the settle phase
    function automatic int bit_clock(input int at);
        return at < SETTLE_CLOCKS ? -1 : (at - SETTLE_CLOCKS) % BIT_CLOCKS;
    endfunction

    // One block holds the whole search, so that test_edges is read before
    // its own update at the same edge. It also wakes on the falling edge to
    // tell a rising edge from cal_en falling in the high phase, where the
    // clock gate finishes a strobe that has begun.
    logic clock_level = 1'b0;

    always @(posedge clk or negedge clk or negedge cal_en) begin
        logic rising;
        logic armed;
        logic test_next;
        int   bit_number;
        int   weight;

        rising = clk === 1'b1 && clock_level !== 1'b1;
        clock_level = clk;

        if (cal_en !== 1'b1) begin
            cal_edges = 0;
            searching = 1'b0;
            done = 1'b0;
            trim_value = TRIM_RESET;
            if (rising || clk !== 1'b1)
                strobe_window = 1'b0;
        end else if (rising) begin
            armed = cal_edges >= SYNC_EDGES;
            cal_edges++;
            test_next = test_en === 1'b1 && test_edges >= SYNC_EDGES - 1;

            // decisions and the bit at its end
            if (searching && bit_clock(clock) >= BIT_SETTLE_CLOCKS) begin
                if (clock % 4 == 1 && decision === second_pass(clock))
                    slow_votes++;
                if (bit_clock(clock) == BIT_CLOCKS - 1) begin
                    bit_number = (clock - SETTLE_CLOCKS) / BIT_CLOCKS;
                    weight = MID_SCALE >> (bit_number % BITS);
                    if (slow_votes < 2)
                        search_value -= weight;
                    slow_votes = 0;
                    if (bit_number == BITS - 1) begin
                        first_value = search_value;
                        search_value = MID_SCALE;
                    end else if (bit_number == 2 * BITS - 1) begin
                        trim_value = (first_value + search_value + 1) / 2;
                        done = 1'b1;
                    end else begin
                        search_value += weight / 2;
                    end
                end
            end

            // entry, continuation or stop
            if (armed && !done && !test_next) begin
                if (searching) begin
                    clock++;
                end else begin
                    searching = 1'b1;
                    clock = 0;
                    search_value = MID_SCALE;
                    slow_votes = 0;
                end
            end else begin
                searching = 1'b0;
            end

            // a strobe in the clock after each leading stimulus edge of a decision half
            strobe_window = searching && clock % 4 == 1 && bit_clock(clock) >= BIT_SETTLE_CLOCKS;
        end
    end

    // outputs
    always_comb begin
        logic leading;
        if (test_edges >= SYNC_EDGES) begin
            input_enable = 8'b0000_0001 << (((test_edges - SYNC_EDGES) / STEP_CLOCKS) % 8);
            pair_enable = input_enable;
            loop_enable = 8'b0000_0001;
        end else if (searching) begin
            input_enable = 8'b0000_0000;
            pair_enable = 8'b0000_1111;
            loop_enable = 8'b0000_1111;
        end else begin
            input_enable = 8'hff >> (3'd7 - code);
            pair_enable = input_enable;
            loop_enable = input_enable;
        end

        // The first pass leads with stim_p and the second with stim_n, so
        // stim_n stays high for four clocks where the passes meet.
        leading = clock % 4 < 2;
        cal_enable = searching;
        stim_p = searching && leading != second_pass(clock);
        stim_n = searching && leading == second_pass(clock);
        strobe = clk && strobe_window;
        trim = 5'(searching ? search_value : trim_value);
        cal_done = done;
    end

endmodule
