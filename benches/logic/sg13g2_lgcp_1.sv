// Behavioural clock gate for the RTL runs, in place of the kit's UDP model
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic open;

    always_latch
        if (!CLK)
            open = GATE;

    assign GCLK = CLK & open;

endmodule
