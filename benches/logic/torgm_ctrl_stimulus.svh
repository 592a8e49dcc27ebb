// Check points, stimulus tasks and the comparator shared by the controller's
// testbenches, included inside each module after its own check task.

// check points just after both clock edges
always @(posedge clk) begin
    #1;
    check("rising edge");
end

always @(negedge clk) begin
    #1;
    check("falling edge");
end

// Stimulus tasks wait for a rising edge and an offset into the period.
// Offsets stay clear of both clock edges so that no input moves on one.
task automatic at_offset(input real offset);
    @(posedge clk);
    #(offset);
endtask

task automatic clocks(input int count);
    repeat (count) @(posedge clk);
endtask

task automatic set_test_en(input logic value);
    test_en = value;
    #1;
    check("test_en change");
endtask

task automatic set_cal_en(input logic value);
    cal_en = value;
    #1;
    check("cal_en change");
endtask

task automatic set_code(input logic [2:0] value);
    code = value;
    #1;
    check("code change");
endtask

// comparator on node 2
// Node 2 is modelled at the strobe as the distance of the trim from the
// filter's true value, signed by the stimulus edge that led, plus the
// comparator's offset and an optional deterministic dither. The offset
// keeps its sign in both passes, so it moves their results apart. With
// forced_slow set, the comparator ignores the filter and says slow in that
// many of every four strobes instead.
real true_trim = 15.5;
real comparator_offset = 0.0;
real dither = 0.0;
int  forced_slow = 0;
int  strobes = 0;

always @(posedge strobe) begin
    real node;
    logic slow;
    if (forced_slow > 0) begin
        slow = strobes % 4 < forced_slow;
        decision <= #5 stim_p === 1'b1 ? !slow : slow;
    end else begin
        node = (stim_p === 1'b1 ? 1.0 : -1.0) * ($itor(trim) - true_trim) + comparator_offset
               + dither * ($itor((strobes * 37) % 11) / 5.0 - 1.0);
        decision <= #5 node > 0.0;
    end
    strobes++;
end
