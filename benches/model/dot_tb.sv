`timescale 1ps/1fs
// Random composed dot products on the model, calibrated and composed by abecol_logic as the
// transistors are. Each product writes sixteen random 4-bit weights through the host port, then
// applies sixteen random 4-bit pixels one bit per cycle, least significant bit first, and
// compares the composed result with the integer dot product.
module dot_tb;

    logic        clk, pre, hold, cmp;
    logic [3:0]  sel;
    int          half_clock, cycle;
    logic        rst_n = 1'b1;
    logic [15:0] host_x = '0;
    logic [15:0] host_wwl = '0;
    logic [3:0]  host_wd = '0;
    logic        host_we = 1'b0;
    logic        start = 1'b0;
    logic [15:0] x, wwl;
    logic [3:0]  wd, trim;
    logic        we, cal_done, cal_fail;
    logic [15:0] therm;
    logic [11:0] dot;
    logic        valid;

    int products;
    int data_seed;
    int clocks = 0;
    int expected [$];
    int results = 0;

    abecol_timing timing (.clk, .pre, .hold, .sel, .cmp, .half_clock, .cycle);

    abecol_logic logic_under_test (
        .clk, .rst_n, .pre, .therm, .host_x, .host_wwl, .host_wd, .host_we, .start,
        .x, .wwl, .wd, .we, .trim, .cal_done, .cal_fail, .dot, .valid
    );

    abecol_model dut (.pre, .hold, .sel, .cmp, .x, .wwl, .wd, .we, .trim, .therm);

    always @(posedge clk) if (rst_n && !cal_done) clocks++;

    always @(posedge valid) begin
        if (expected.size() == 0)
            $fatal(1, "dot_tb: a product came out that was never applied");
        $display("dot %0d %0d", expected.pop_front(), dot);
        results++;
    end

    // one row a clock, as the host writes: data on a rising edge, wordline on the falling one
    task automatic write_row(input int row, input logic [3:0] value);
        @(posedge clk);
        host_wd = value;
        host_we = 1'b1;
        @(negedge clk);
        host_wwl = 16'h1 << row;
        @(negedge clk);
        host_wwl = '0;
    endtask

    initial begin
        logic [3:0] weight [16];
        logic [3:0] pixel [16];
        logic [15:0] bits;
        int sum;

        if (!$value$plusargs("products=%d", products) || products < 1)
            $fatal(1, "dot_tb: give the number of products as +products=N");
        if (!$value$plusargs("data_seed=%d", data_seed))
            $fatal(1, "dot_tb: give the seed of the random data as +data_seed=N");

        // reset released between the first rising and falling edges, as the host does
        #(3125 / 8) rst_n = 1'b0;
        #(3125 / 4) rst_n = 1'b1;
        wait (cal_done);
        $display("cal %0d %0d %0d", clocks, trim, cal_fail);

        for (int product = 0; product < products; product++) begin
            // weights after the last conversion of the cycle before is taken
            wait (half_clock == 1);
            for (int row = 0; row < 16; row++) begin
                weight[row] = 4'($random(data_seed));
                pixel[row] = 4'($random(data_seed));
            end
            for (int row = 0; row < 16; row++)
                write_row(row, weight[row]);
            @(posedge clk);
            host_we = 1'b0;
            host_wd = '0;

            sum = 0;
            for (int row = 0; row < 16; row++)
                sum += pixel[row] * weight[row];
            expected.push_back(sum);

            for (int b = 0; b < 4; b++) begin
                for (int row = 0; row < 16; row++)
                    bits[row] = pixel[row][b];
                wait (half_clock == 15);
                host_x = bits;
                start = b == 0;
                wait (half_clock == 2);
                start = 1'b0;
            end
            wait (half_clock == 15);
            host_x = '0;
        end

        wait (results == products);
        $display("dot_tb: done");
        $finish;
    end

endmodule
