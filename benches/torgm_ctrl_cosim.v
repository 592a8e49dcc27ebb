// torgm_ctrl gate-level netlist with one input and one output vector, for
// ngspice's d_cosim. The first node of each port vector in the deck is its MSB.
`timescale 1ns/10ps

module torgm_ctrl_cosim (
    input  wire [4:0]  pins,
    output wire [15:0] enables
);

    wire [7:0] pair_enable;
    wire [7:0] loop_enable;

    torgm_ctrl controller (
        .clk(pins[4]),
        .test_en(pins[3]),
        .code(pins[2:0]),
        .pair_enable(pair_enable),
        .loop_enable(loop_enable)
    );

    // d_cosim holds every output at 0 through the operating point, so bit 0
    // of each word leaves inverted and the deck inverts it back. The
    // operating point then has unit 0 of every cell on, as the controller
    // gives at power-up with code 0.
    assign enables = {pair_enable[7:1], ~pair_enable[0], loop_enable[7:1], ~loop_enable[0]};

endmodule
