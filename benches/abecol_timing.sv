`timescale 1ps/1fs
// Sensor timing controller for the model benches: the phases of the architecture's table on
// both edges of a 160 MHz clock, half-clock 0 starting at the first rising edge.
module abecol_timing (
    output logic       clk,
    output logic       pre,
    output logic       hold,
    output logic [3:0] sel,
    output logic       cmp,
    output int         half_clock,
    output int         cycle
);

    localparam int HALF = 3125;

    initial begin
        clk = 1'b0;
        half_clock = 15;
        cycle = -1;
        {pre, hold, sel, cmp} = 7'b1000000;
        forever #HALF clk = ~clk;
    end

    // clk leaving x at time zero is no edge
    always @(clk) if ($time > 0) begin
        half_clock = (half_clock + 1) % 16;
        if (half_clock == 0)
            cycle++;
        pre  <= half_clock <= 1;
        hold <= half_clock >= 2;
        sel  <= {half_clock == 13 || half_clock == 14, half_clock == 10 || half_clock == 11,
                 half_clock == 7 || half_clock == 8, half_clock == 4 || half_clock == 5};
        cmp  <= half_clock == 5 || half_clock == 8 || half_clock == 11 || half_clock == 14;
    end

endmodule
