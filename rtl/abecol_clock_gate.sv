// Latch-based clock gate: the kit's sg13g2_lgcp_1 in synthesis, its function in simulation.
module abecol_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enabled;

    always_latch
        if (!clk) enabled <= enable;

    assign gated = clk & enabled;
`endif

endmodule
