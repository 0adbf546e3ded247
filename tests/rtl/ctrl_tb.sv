`timescale 1ps/1ps
// Calibration and composing against a behavioural array: each calibration case sets the
// shortest code at which sixteen open rows read 16 and checks the code, flags and clocks.
module ctrl_tb;

    localparam int HALF = 3125;
    localparam int DECISION = 1000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pre = 1'b0;
    logic [15:0] therm = '0;
    logic [15:0] host_x = '0;
    logic [15:0] host_wwl = '0;
    logic [3:0]  host_wd = '0;
    logic        host_we = 1'b0;
    logic        start = 1'b0;
    logic [15:0] x, wwl;
    logic [3:0]  wd, trim;
    logic        we, cal_done, cal_fail;
    logic [11:0] dot;
    logic        valid;

    int shortest;
    int checks = 0;
    int failures = 0;
    int half_clock = 15;
    logic calibrated = 1'b0;
    int clocks_since_release;
    logic [3:0] weight [16];

    abecol_logic dut (.*);

    // sensor timing controller: pre in half-clocks 0 and 1 of every sixteen, strobes in
    // half-clocks 5, 8, 11 and 14
    always #HALF clk = ~clk;
    always @(posedge clk or negedge clk) begin
        half_clock = (half_clock + 1) % 16;
        calibrated = cal_done;
        pre <= (half_clock == 0 || half_clock == 1);
        if (half_clock == 5 || half_clock == 8 || half_clock == 11 || half_clock == 14)
            therm <= #DECISION converted((half_clock - 5) / 3);
    end

    always @(posedge clk) if (rst_n && !cal_done) clocks_since_release++;

    // behavioural array: writes on wwl; the converter holds the strobed column's code on
    // therm until the next strobe, as the flash's output latches do
    for (genvar row = 0; row < 16; row++) begin : rows
        always @(posedge wwl[row]) if (we) weight[row] = wd;
    end

    function automatic logic [15:0] converted(input int column);
        logic [4:0] count = '0;
        for (int row = 0; row < 16; row++)
            count += 5'(x[row] & weight[row][column]);
        if (count == 16 && trim < shortest)
            count = 5'd15;
        return (count == 0) ? 16'h0 : 16'hffff >> (16 - count);
    endfunction

    // Edges at the pins: x, trim, wd and we move on falling edges, x only at launch (half-clock
    // 1) or at the end of a trial (half-clock 7), wwl and the product on rising edges.
    int wrong_x = 0;
    int wrong_falling = 0;
    int wrong_rising = 0;

    always @(x) if (rst_n && !(!clk && (half_clock == 1 || (!calibrated && half_clock == 7)))) wrong_x++;
    always @(trim or wd or we) if (rst_n && clk) wrong_falling++;
    always @(wwl or dot or valid) if (rst_n && !clk) wrong_rising++;

    task automatic check(input string what, input logic ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic logic known(input logic [55:0] bits);
        return (^bits) !== 1'bx;
    endfunction

    task automatic release_reset();
        rst_n = 1'b0;
        clocks_since_release = 0;
        for (int row = 0; row < 16; row++) weight[row] = 4'h0;
        wait (half_clock == 15);
        #(HALF / 2);
        check("outputs known in reset", known({x, wwl, wd, we, trim, cal_done, cal_fail, dot, valid}));
        rst_n = 1'b1;
    endtask

    task automatic calibrate(input int threshold, input int code, input logic fail);
        shortest = threshold;
        release_reset();
        repeat (80) @(posedge clk);
        check($sformatf("done (threshold %0d)", threshold), cal_done === 1'b1);
        check($sformatf("fail flag %0b (threshold %0d)", fail, threshold), cal_fail === fail);
        check($sformatf("code %0d, got %0d (threshold %0d)", code, trim, threshold), trim == code);
        check($sformatf("%0d clocks within 64 (threshold %0d)", clocks_since_release, threshold),
              clocks_since_release <= 64);
        $display("threshold %0d: trim %0d fail %0b after %0d clocks", threshold, trim, cal_fail,
                 clocks_since_release);
    endtask

    // weights through the host port, one row every two clocks; requests change half a clock
    // away from the edges where the logic takes them
    task automatic write_row(input int row, input logic [3:0] value);
        @(posedge clk);
        host_wd = value;
        host_we = 1'b1;
        @(negedge clk);
        host_wwl = 16'h1 << row;
        @(negedge clk);
        host_wwl = '0;
    endtask

    task automatic compose_check(input logic [15:0][3:0] pixel, input logic [15:0][3:0] kernel);
        int expected = 0;
        for (int row = 0; row < 16; row++) begin
            write_row(row, kernel[row]);
            expected += pixel[row] * kernel[row];
        end
        @(posedge clk);
        host_we = 1'b0;
        wait (half_clock == 15);
        for (int b = 0; b < 4; b++) begin
            logic [15:0] bits;
            logic [63:0] flat;
            flat = pixel;
            for (int row = 0; row < 16; row++) bits[row] = flat[row * 4 + b];
            host_x = bits;
            start = (b == 0);
            wait (half_clock == 2);
            wait (half_clock == 15);
        end
        start = 1'b0;
        repeat (8) @(posedge clk);
        check($sformatf("dot %0d, got %0d", expected, dot), valid && dot == expected);
        $display("composed dot %0d (expected %0d)", dot, expected);
    endtask

    // products in the order they complete
    int dots[$];
    always @(posedge valid) dots.push_back(dot);

    function automatic logic [15:0] input_bits(input logic [15:0][3:0] pixel, input int b);
        logic [63:0] flat = pixel;
        for (int row = 0; row < 16; row++) input_bits[row] = flat[row * 4 + b];
    endfunction

    // two pixel vectors back to back, least significant bit first, start on each bit 0
    task automatic compose_pair(input logic [15:0][3:0] first, input logic [15:0][3:0] second,
                                input logic [15:0][3:0] kernel);
        int expected [2] = '{0, 0};
        for (int row = 0; row < 16; row++) begin
            write_row(row, kernel[row]);
            expected[0] += first[row] * kernel[row];
            expected[1] += second[row] * kernel[row];
        end
        @(posedge clk);
        host_we = 1'b0;
        dots.delete();
        wait (half_clock == 15);
        for (int b = 0; b < 8; b++) begin
            host_x = input_bits(b < 4 ? first : second, b % 4);
            start = (b % 4 == 0);
            wait (half_clock == 2);
            wait (half_clock == 15);
        end
        start = 1'b0;
        host_x = '0;
        repeat (8) @(posedge clk);
        check($sformatf("two products back to back, got %0d", dots.size()), dots.size() == 2);
        for (int v = 0; v < 2 && v < dots.size(); v++) begin
            check($sformatf("vector %0d: dot %0d, got %0d", v, expected[v], dots[v]), dots[v] == expected[v]);
            $display("vector %0d: composed dot %0d (expected %0d)", v, dots[v], expected[v]);
        end
    endtask

    initial begin
        logic [15:0][3:0] pixel;
        logic [15:0][3:0] other;
        logic [15:0][3:0] kernel;

        calibrate(6, 7, 1'b0);
        calibrate(1, 2, 1'b0);
        calibrate(12, 13, 1'b0);
        calibrate(13, 14, 1'b0);
        calibrate(14, 15, 1'b1);
        calibrate(15, 15, 1'b1);
        calibrate(0, 0, 1'b1);
        calibrate(16, 15, 1'b1);

        shortest = 0;
        for (int row = 0; row < 16; row++) begin
            pixel[row] = 4'(row);
            kernel[row] = 4'(15 - row);
        end
        compose_check(pixel, kernel);
        for (int row = 0; row < 16; row++) begin
            pixel[row] = 4'hf;
            kernel[row] = 4'hf;
        end
        compose_check(pixel, kernel);
        for (int row = 0; row < 16; row++) begin
            pixel[row] = 4'((row * 7 + 3) % 16);
            kernel[row] = 4'((row * 5 + 1) % 16);
        end
        compose_check(pixel, kernel);

        // bit order: a lone 1 in bit 0 of one pixel against weight 1 must give 1, not 8
        for (int row = 0; row < 16; row++) begin
            pixel[row] = '0;
            kernel[row] = '0;
        end
        pixel[3] = 4'd1;
        kernel[3] = 4'd1;
        compose_check(pixel, kernel);

        for (int row = 0; row < 16; row++) begin
            pixel[row] = 4'((row * 11 + 5) % 16);
            other[row] = 4'((row * 3 + 8) % 16);
            kernel[row] = 4'((row * 9 + 2) % 16);
        end
        compose_pair(pixel, other, kernel);

        // the trim and the flags hold while the host writes and composes
        check($sformatf("trim %0d and fail %0b held after composing", trim, cal_fail), trim == 15 && cal_fail);
        check($sformatf("x moved at %0d other edges", wrong_x), wrong_x == 0);
        check($sformatf("trim, wd or we moved at %0d rising edges", wrong_falling), wrong_falling == 0);
        check($sformatf("wwl, dot or valid moved at %0d falling edges", wrong_rising), wrong_rising == 0);

        $display("ctrl_tb: %0d passed, %0d failed", checks - failures, failures);
        if (failures != 0) $fatal(1, "ctrl_tb failed");
        $finish;
    end

endmodule
