`timescale 1ps/1fs
// The model against its own equations, on the hand-written parameters of tests/cases:
// every count from 0 to 16 on every column, the held level of column 0 in closed form,
// open rows storing 0, and an unknown trim code.
module model_tb;

    import abecol_model_params::*;

    logic        clk, pre, hold, cmp;
    logic [3:0]  sel;
    int          half_clock, cycle;
    logic [15:0] x = '0;
    logic [15:0] wwl = '0;
    logic [3:0]  wd = '0;
    logic        we = 1'b0;
    logic [3:0]  trim = 4'd8;
    logic [15:0] therm;

    localparam int HALF_PS = 3125;

    int checks = 0;
    int failures = 0;
    real held [4];
    int counts [4];
    logic [15:0] codes [4];

    abecol_timing timing (.clk, .pre, .hold, .sel, .cmp, .half_clock, .cycle);

    abecol_model dut (.pre, .hold, .sel, .cmp, .x, .wwl, .wd, .we, .trim, .therm);

    task automatic check(input string what, input logic ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic logic close(input real a, input real b);
        return a - b < 1.0e-6 && b - a < 1.0e-6;
    endfunction

    function automatic int popcount(input logic [15:0] bits);
        popcount = 0;
        for (int k = 0; k < 16; k++)
            popcount += bits[k] === 1'b1;
    endfunction

    // held level with flat current, capacitance and refill: n packets on C + (18 - n) read nodes
    function automatic real expected_level(input string path, input int count, input int code, input int zeros);
        real capacitance, packet;
        capacitance = entry(path, "bitline_cap", 0) + (18 - count - zeros) * entry(path, "read_node_cap", 0);
        packet = entry(path, "cell_current", 0) * entry(path, "pulse_width", code) + entry(path, "refill_charge", 0);
        return scalar(path, "vdd") + scalar(path, "precharge_step")
               - (count * packet + zeros * scalar(path, "zero_cell_charge")) / capacitance;
    endfunction

    // charge sharing with vin reset to VDD, the column's sixteen stored 1s and two dummies following its bitline
    function automatic int expected_count(input string path, input real level);
        real vdd, bitline, vin;
        vdd = scalar(path, "vdd");
        bitline = entry(path, "bitline_cap", 0) + 18 * entry(path, "read_node_cap", 0);
        vin = (bitline * level + scalar(path, "vin_cap") * vdd) / (bitline + scalar(path, "vin_cap"));
        expected_count = 0;
        for (int k = 0; k < 16; k++)
            expected_count += vin < entry(path, "tap", k);
    endfunction

    // one input-bit cycle: x launched at the falling edge that starts half-clock 1
    task automatic read_cycle(input logic [15:0] bits);
        wait (half_clock == 0);
        @(negedge clk);
        x = bits;
        wait (half_clock == 3);
        #(HALF_PS - 200);
        held = '{dut.core.level_now(0), dut.core.level_now(1), dut.core.level_now(2), dut.core.level_now(3)};
        wait (half_clock == 6);
        codes[0] = therm;
        wait (half_clock == 9);
        codes[1] = therm;
        wait (half_clock == 12);
        codes[2] = therm;
        wait (half_clock == 15);
        #(HALF_PS / 2);
        codes[3] = therm;
        for (int column = 0; column < 4; column++)
            counts[column] = popcount(codes[column]);
        x = '0;
    endtask

    initial begin
        string path;
        real expected;

        path = file_name("");

        // all ones, written in cycle 0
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
            read_cycle(count == 0 ? 16'h0 : 16'hffff >> (16 - count));
            expected = expected_level(path, count, 8, 0);
            check($sformatf("count %0d: held %.6f V, expected %.6f V", count, held[0], expected),
                  close(held[0], expected));
            for (int column = 0; column < 4; column++)
                check($sformatf("count %0d, column %0d read %0d, expected %0d", count, column, counts[column],
                                expected_count(path, expected)),
                      counts[column] == expected_count(path, expected));
            $display("count %2d held %.4f V read %0d %0d %0d %0d", count, held[0], counts[0], counts[1], counts[2],
                     counts[3]);
        end

        // columns 1 and 3 store 0: sixteen open zeros take only their small charge
        wait (half_clock == 1);
        wd = 4'b0101;
        we = 1'b1;
        @(posedge clk);
        wwl = '1;
        @(posedge clk);
        wwl = '0;
        @(negedge clk);
        we = 1'b0;
        read_cycle(16'hffff);
        expected = expected_level(path, 16, 8, 0);
        check($sformatf("ones column: held %.6f V, expected %.6f V", held[0], expected), close(held[0], expected));
        expected = expected_level(path, 0, 8, 16);
        check($sformatf("zero column: held %.6f V, expected %.6f V", held[1], expected), close(held[1], expected));
        check($sformatf("mixed columns read %0d %0d %0d %0d, expected 16 0 16 0", counts[0], counts[1], counts[2],
                        counts[3]), counts[0] == 16 && counts[1] == 0 && counts[2] == 16 && counts[3] == 0);

        // an unknown trim code leaves the counted columns unknown
        trim = 'x;
        read_cycle(16'hffff);
        check("unknown trim gives an unknown bitline", held[0] != held[0]);
        check("unknown trim gives unknown codes", $isunknown(codes[0]));

        $display("model_tb: %0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
