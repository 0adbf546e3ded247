`timescale 1ps/1fs
// The model's held bitline of column 0 after 0 to 16 open rows at one trim code, sampled
// where the transistor run samples it: 0.2 ns before column 0 connects in half-clock 4.
module column_tb;

    localparam int HALF_PS = 3125;

    logic        clk, pre, hold, cmp;
    logic [3:0]  sel;
    int          half_clock, cycle;
    logic [15:0] x = '0;
    logic [15:0] wwl = '0;
    logic [3:0]  wd = '0;
    logic        we = 1'b0;
    logic [3:0]  trim;
    logic [15:0] therm;

    abecol_timing timing (.clk, .pre, .hold, .sel, .cmp, .half_clock, .cycle);

    abecol_model dut (.pre, .hold, .sel, .cmp, .x, .wwl, .wd, .we, .trim, .therm);

    initial begin
        int code;
        if (!$value$plusargs("code=%d", code) || code < 0 || code > 15)
            $fatal(1, "column_tb: give the trim code as +code=0..15");
        trim = 4'(code);

        // ones in every cell, written in cycle 0
        wait (cycle == 0 && half_clock == 1);
        wd = 4'hf;
        we = 1'b1;
        @(posedge clk);
        wwl = '1;
        @(posedge clk);
        wwl = '0;
        @(negedge clk);
        we = 1'b0;

        for (int count = 0; count <= 16; count++) begin
            wait (half_clock == 0);
            @(negedge clk);
            x = count == 0 ? 16'h0 : 16'hffff >> (16 - count);
            wait (half_clock == 3);
            #(HALF_PS - 200);
            $display("held %0d %.9f", count, dut.core.level_now(0));
            wait (half_clock == 15);
        end
        $display("column_tb: done");
        $finish;
    end

endmodule
