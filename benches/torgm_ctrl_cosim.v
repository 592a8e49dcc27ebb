// torgm_ctrl gate-level netlist with one input vector and two output vectors,
// for ngspice's d_cosim. The deck lists the output vectors' bits in one
// bracket, enables first, and the first node of each is its MSB.
`timescale 1ns/10ps

module torgm_ctrl_cosim (
    input  wire [6:0]  pins,
    output wire [23:0] enables,
    output wire [9:0]  calibration
);

    wire [7:0] input_enable;
    wire [7:0] pair_enable;
    wire [7:0] loop_enable;
    wire       cal_enable;
    wire       stim_p;
    wire       stim_n;
    wire       strobe;
    wire [4:0] trim;
    wire       cal_done;

    torgm_ctrl controller (
        .clk(pins[6]),
        .test_en(pins[5]),
        .cal_en(pins[4]),
        .code(pins[3:1]),
        .decision(pins[0]),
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

    // The outputs are split because ngspice 45's Icarus interface stalled the
    // transient at the first clock edge with one 34-bit output port, and ran
    // with ports of 32 bits or fewer.
    //
    // d_cosim holds every output at 0 through the operating point, so each
    // bit that is 1 in the reset state leaves inverted and the deck inverts
    // it back: unit 0 of every enable word, which code 0 turns on, and trim
    // bits 3 and 2 of the reset value 12. The operating point then matches
    // the controller at power-up with code 0 and cal_en low.
    assign enables = {
        input_enable[7:1], ~input_enable[0],
        pair_enable[7:1], ~pair_enable[0],
        loop_enable[7:1], ~loop_enable[0]
    };

    assign calibration = {
        cal_enable, stim_p, stim_n, strobe,
        trim[4], ~trim[3], ~trim[2], trim[1:0],
        cal_done
    };

endmodule
