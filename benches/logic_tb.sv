`timescale 1ps/1fs
// Self-checking bench of the calibration and composing logic, with the real-number model as the
// analog part. A second model instance, swept through all sixteen codes by the bench, gives the
// code that calibration must find. Every output of the logic is watched for unknown bits from the
// moment reset is asserted.
module logic_tb;

    localparam int CLOCK_LIMIT = 200;
    localparam int VECTORS = 6;

    logic        clk, pre, hold, cmp;
    logic [3:0]  sel;
    int          half_clock, cycle;

    logic        rst_n = 1'b1;
    logic [15:0] host_x = '0;
    logic [15:0] host_wwl = '0;
    logic [3:0]  host_wd = '0;
    logic        host_we = 1'b0;
    logic        start = 1'b0;
    logic [15:0] x, wwl, therm;
    logic [3:0]  wd, trim;
    logic        we, cal_done, cal_fail;
    logic [11:0] dot;
    logic        valid;

    logic [15:0] probe_x = '0;
    logic [15:0] probe_wwl = '0;
    logic [3:0]  probe_wd = '0;
    logic        probe_we = 1'b0;
    logic [3:0]  probe_trim = '0;
    logic [15:0] probe_therm;

    int checks = 0;
    int failures = 0;
    logic watching = 1'b0;
    logic [63:0] unknown_seen = '0;
    int release_half_clock;
    string mode;

    abecol_timing timing (.clk, .pre, .hold, .sel, .cmp, .half_clock, .cycle);

    abecol_logic logic_under_test (
        .clk, .rst_n, .pre, .therm, .host_x, .host_wwl, .host_wd, .host_we, .start,
        .x, .wwl, .wd, .we, .trim, .cal_done, .cal_fail, .dot, .valid
    );

    abecol_model analog (.pre, .hold, .sel, .cmp, .x, .wwl, .wd, .we, .trim, .therm);

    abecol_model probe (
        .pre, .hold, .sel, .cmp, .x (probe_x), .wwl (probe_wwl), .wd (probe_wd), .we (probe_we),
        .trim (probe_trim), .therm (probe_therm)
    );

    task automatic check(input string what, input logic ok);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic int popcount(input logic [15:0] bits);
        popcount = 0;
        for (int k = 0; k < 16; k++)
            popcount += bits[k] === 1'b1;
    endfunction

    // reset test: every output bit, at every clock edge from reset on
    logic [63:0] outputs;
    assign outputs = {x, wwl, wd, we, trim, cal_done, cal_fail, dot, valid, 8'h0};

    always @(clk) begin
        #1;
        if (watching)
            for (int bit_index = 0; bit_index < 64; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    unknown_seen[bit_index] = 1'b1;
    end

    // shortest code at which sixteen open rows read 16 on column 0, by a plain sweep
    int shortest = -1;
    logic swept = 1'b0;

    initial begin
        wait (cycle == 0 && half_clock == 1);
        probe_wd = 4'hf;
        probe_we = 1'b1;
        @(posedge clk);
        probe_wwl = '1;
        @(posedge clk);
        probe_wwl = '0;
        @(negedge clk);
        probe_we = 1'b0;
        for (int code = 0; code < 16; code++) begin
            wait (half_clock == 15);
            probe_trim = 4'(code);
            wait (half_clock == 1);
            probe_x = '1;
            wait (half_clock == 6);
            #1;
            if (shortest < 0 && popcount(probe_therm) == 16)
                shortest = code;
            probe_x = '0;
        end
        swept = 1'b1;
    end

    // conversions as composing takes them: half-clocks 6, 10, 12 and 0 of the next cycle
    int counts [$];
    always @(posedge clk) begin
        #1;
        if (cal_done && (half_clock == 6 || half_clock == 10 || half_clock == 12 || half_clock == 0))
            counts.push_back(popcount(therm));
    end

    task automatic write_row(input int row, input logic [3:0] value);
        @(posedge clk);
        host_wd = value;
        host_we = 1'b1;
        @(negedge clk);
        host_wwl = 16'h1 << row;
        @(negedge clk);
        host_wwl = '0;
    endtask

    task automatic end_writes();
        @(posedge clk);
        host_we = 1'b0;
        host_wd = '0;
    endtask

    // one pixel vector, least significant bit first, start with bit 0; then the product
    task automatic compose(input logic [63:0] pixel, input logic [63:0] weight);
        int exact, composed, first;
        exact = 0;
        for (int row = 0; row < 16; row++)
            exact += pixel[4 * row +: 4] * weight[4 * row +: 4];
        for (int input_bit = 0; input_bit < 4; input_bit++) begin
            wait (half_clock == 15);
            for (int row = 0; row < 16; row++)
                host_x[row] = pixel[4 * row + input_bit];
            start = input_bit == 0;
            wait (half_clock == 2);
            start = 1'b0;

            // column 3 of the cycle before is in by now
            if (input_bit == 0)
                first = counts.size();
        end
        host_x = '0;
        @(posedge valid);
        #1;

        // the composing checked against the counts it was given, then the counts against the weights
        composed = 0;
        for (int input_bit = 0; input_bit < 4; input_bit++)
            for (int column = 0; column < 4; column++)
                composed += counts[first + 4 * input_bit + column] << (input_bit + column);
        check($sformatf("dot %0d, composed from its counts %0d", dot, composed), dot == 12'(composed));
        check($sformatf("dot %0d, exact %0d", dot, exact), dot == 12'(exact));
    endtask

    task automatic write_weights(input logic [63:0] weight);
        wait (half_clock == 1);
        for (int row = 0; row < 16; row++)
            write_row(row, weight[4 * row +: 4]);
        end_writes();
    endtask

    initial begin
        int clocks, seed;
        logic [63:0] pixel, weight;

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "logic_tb: give +mode=nominal, +mode=strong or +mode=weak");
        if (!$value$plusargs("release=%d", release_half_clock))
            release_half_clock = 0;
        seed = 20261219;

        // reset from the first edge, released as the chosen half-clock begins in cycle 1
        wait (half_clock == 0);
        #1 rst_n = 1'b0;
        watching = 1'b1;
        wait (cycle == 1 && half_clock == release_half_clock);
        #100 rst_n = 1'b1;

        clocks = 0;
        while (!cal_done && clocks < CLOCK_LIMIT) begin
            @(posedge clk);
            clocks++;
        end
        check($sformatf("calibration done in %0d clocks", clocks), cal_done && clocks <= 64);
        wait (swept);
        $display("shortest code %0d, final code %0d, cal_fail %b, %0d clocks", shortest, trim, cal_fail, clocks);

        // Icarus compares strings in if, not in case
        if (mode == "strong") begin
            check("code 0 reads 16, so cal_fail", shortest == 0 && cal_fail);
        end else if (mode == "weak") begin
            check("no code reads 16, so cal_fail and code 15", shortest < 0 && cal_fail && trim == 15);
        end else if (mode == "nominal") begin
                check($sformatf("shortest code %0d inside 1 to 13", shortest), shortest >= 1 && shortest <= 13);
                check($sformatf("final code %0d is the shortest plus one", trim), trim == shortest + 1);
                check("no cal_fail", cal_fail == 1'b0);

                // seeded random weights and pixels, vectors back to back
                for (int row = 0; row < 16; row++)
                    weight[4 * row +: 4] = 4'($random(seed));
                write_weights(weight);
                for (int vector = 0; vector < VECTORS; vector++) begin
                    for (int row = 0; row < 16; row++)
                        pixel[4 * row +: 4] = 4'($random(seed));
                    compose(pixel, weight);
                end

                // full scale, then zero weights
                weight = '1;
                pixel = '1;
                write_weights(weight);
                compose(pixel, weight);
                weight = '0;
                write_weights(weight);
                compose(pixel, weight);
        end else begin
            $fatal(1, "logic_tb: unknown mode %s", mode);
        end

        $display("reset_unknowns = %0d", $countones(unknown_seen));
        $display("logic_tb: %0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
