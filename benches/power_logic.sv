`timescale 1ps/1ps
// Gate-level run of the mapped logic with the power deck's sequence, for the power bench.
module power_logic;

    localparam int HALF = 3125;
    localparam int SETTLE = 100;
    localparam int DECISION = 1000;

    // sixteen open rows first read 16 at code 7, so calibration keeps code 8 as the deck does
    localparam int SHORTEST = 7;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pre = 1'b0;
    logic [15:0] therm = '0;
    logic [15:0] host_x = '0;
    logic [15:0] host_wwl = '0;
    logic [3:0]  host_wd = '0;
    logic        host_we = 1'b0;
    logic        start = 1'b0;
    wire  [15:0] x, wwl;
    wire  [3:0]  wd, trim;
    wire         we, cal_done, cal_fail;
    wire  [11:0] dot;
    wire         valid;

    int half_clock = 15;
    int cycle = -1;
    int log_file;
    logic [3:0] weight [16];

    abecol_logic dut (.*);

    initial begin
        $sdf_annotate("abecol_logic.sdf", dut);
        log_file = $fopen("power_logic.log", "w");
    end

    // clock, and the phases of the timing controller a little after their edges
    always #HALF clk = ~clk;

    always @(posedge clk or negedge clk) begin
        half_clock = (half_clock + 1) % 16;
        if (half_clock == 0) begin
            cycle++;
            $fdisplay(log_file, "cycle %0d %0d", cycle, $time);
        end
        pre <= #SETTLE half_clock <= 1;
    end

    // behavioural array: rows written by wwl, the strobed column held on therm
    for (genvar row = 0; row < 16; row++) begin : rows
        always @(posedge wwl[row]) if (we) weight[row] = wd;
    end

    function automatic logic [15:0] converted(input int column);
        int count = 0;
        for (int row = 0; row < 16; row++)
            count += x[row] & weight[row][column];
        if (count == 16 && trim < SHORTEST)
            count = 15;
        return 16'((17'd1 << count) - 1);
    endfunction

    always @(posedge clk or negedge clk) begin
        int column;
        column = half_clock == 5 ? 0 : half_clock == 8 ? 1 : half_clock == 11 ? 2 :
                 half_clock == 14 ? 3 : -1;
        if (column >= 0)
            therm <= #DECISION converted(column);
    end

    // host requests, half a clock away from the edges where the logic takes them
    task automatic write_rows(input logic [15:0] rows, input logic [3:0] value);
        @(posedge clk);
        #SETTLE;
        host_wd = value;
        host_we = 1'b1;
        @(negedge clk);
        #SETTLE;
        host_wwl = rows;
        @(negedge clk);
        #SETTLE;
        host_wwl = '0;
        for (int row = 0; row < 16; row++)
            if (rows[row]) $fdisplay(log_file, "write %0d %h %0d", row, value, $time);
    endtask

    task automatic input_bit(input logic [15:0] bits, input logic first);
        wait (half_clock == 15);
        #SETTLE;
        host_x = bits;
        start = first;
        $fdisplay(log_file, "input %0d %h %0d", cycle + 1, bits, first);
        wait (half_clock == 2);
        #SETTLE;
        start = 1'b0;
    endtask

    // the power deck's sequence, from the same seed
    integer seed = 20261219;
    logic [15:0] bits;
    logic [63:0] weights;
    logic [3:0]  pixels [16];
    int window = 0;

    initial begin
        for (int row = 0; row < 16; row++)
            weights[4 * row +: 4] = 4'($random(seed));

        // reset released between the first rising and falling edges, as in the whole-circuit
        // benches, so that every clock gate has been open once and holds a known enable
        #(HALF / 8) rst_n = 1'b0;
        @(posedge clk);
        #(HALF / 4) rst_n = 1'b1;
        wait (cal_done === 1'b1);
        #(HALF / 2);
        $fdisplay(log_file, "cal %0d %0d %0d", trim, cal_fail, $time);

        for (int value = 0; value < 16; value++) begin
            logic [15:0] rows;
            for (int row = 0; row < 16; row++)
                rows[row] = weights[4 * row +: 4] == value;
            if (rows != 0) write_rows(rows, 4'(value));
        end
        @(posedge clk);
        #SETTLE;
        host_we = 1'b0;
        host_wd = '0;

        window = cycle + 1;
        for (int b = 0; b < 4; b++) begin
            bits = 16'($random(seed));
            for (int row = 0; row < 16; row++)
                pixels[row][b] = bits[row];
            input_bit(bits, b == 0);
        end
        host_x = '0;
    end

    // Activity from just before the window's first edge to just before the edge after its
    // fourth cycle; the power bench cuts the VCD at the end record. The product of the
    // window's vector is taken at that next edge.
    initial begin
        int expected;
        wait (window > 0 && cycle == window - 1 && half_clock == 15);
        #(HALF - 1);
        $dumpfile("power_logic.vcd");
        $dumpvars(0, dut);
        $fdisplay(log_file, "window %0d %0d", window, $time);
        wait (cycle == window + 3 && half_clock == 15);
        #(HALF - 1);
        $fdisplay(log_file, "end %0d", $time);
        wait (cycle == window + 4 && half_clock == 1);
        expected = 0;
        for (int row = 0; row < 16; row++)
            expected += weights[4 * row +: 4] * pixels[row];
        $fdisplay(log_file, "dot %0d %0d %0d %0d", dot, valid, expected, $time);
        $fclose(log_file);
        $finish;
    end

    // a run that never calibrates or never reaches its window must not hang
    initial begin
        #(HALF * 16 * 40);
        $fdisplay(log_file, "timeout %0d", $time);
        $fclose(log_file);
        $finish;
    end

endmodule
