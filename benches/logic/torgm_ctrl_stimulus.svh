// Check points and stimulus tasks shared by the controller's testbenches,
// included inside each module after its own check task.

// check points at both clock edges
always @(posedge clk) begin
    #1;
    check("rising edge");
end

always @(negedge clk)
    check("falling edge");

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

task automatic set_code(input logic [2:0] value);
    code = value;
    #1;
    check("code change");
endtask
