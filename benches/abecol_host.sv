`timescale 1ps/1ps
// Bench side of the d_cosim link: the sensor's timing controller, the host and a logger.
//
// The phases follow the architecture's table. They are taken from one of three copies of
// the clock, on time, 0.5 ns early or 0.5 ns late, so that skew needs no delay inside the
// Verilog. The host talks to the array through abecol_logic. Every conversion that the logic
// samples is written to host.log with the inputs that produced it, for the measurement
// scripts. One sequence is compiled in per bench (BENCH_TRANSFER, BENCH_CHECKER, ...).
module abecol_host (
    input  logic        clk,
    input  logic        clk_early,
    input  logic        clk_late,
    input  logic [15:0] therm,
    output logic        pre,
    output logic        hold,
    output logic [3:0]  sel,
    output logic        cmp,
    output logic [15:0] x,
    output logic [15:0] wwl,
    output logic [3:0]  wd,
    output logic        we,
    output logic [3:0]  trim
);

    localparam int HALF = 3125;

    logic        rst_n = 1'b1;
    logic [15:0] host_x = '0;
    logic [15:0] host_wwl = '0;
    logic [3:0]  host_wd = '0;
    logic        host_we = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  ctrl_trim;
    logic        cal_done, cal_fail;
    logic [11:0] dot;
    logic        valid;
    logic        trim_forced = 1'b0;
    logic [3:0]  trim_value = '0;
    logic        direct = 1'b0;
    logic [15:0] ctrl_x, ctrl_wwl;
    logic [3:0]  ctrl_wd;
    logic        ctrl_we;
    logic [15:0] direct_x = '0;
    logic [15:0] direct_wwl = '0;
    logic [3:0]  direct_wd = '0;
    logic        direct_we = 1'b0;
    logic [2:0]  direct_period;
    logic        direct_launch;

    int half_clock = 15;
    int cycle = -1;
    int skew = 0;
    logic [7:0] on_time, early, late;
    int clocks = 0;
    int log_file;
    logic [15:0] x_applied = '0;

    abecol_logic logic_block (
        .clk, .rst_n, .pre, .therm, .host_x, .host_wwl, .host_wd, .host_we, .start,
        .x (ctrl_x), .wwl (ctrl_wwl), .wd (ctrl_wd), .we (ctrl_we), .trim (ctrl_trim), .cal_done, .cal_fail,
        .dot, .valid
    );

    assign trim = trim_forced ? trim_value : ctrl_trim;

    // Benches that need no calibration hold abecol_logic in reset and drive the pins here,
    // on the same edges as abecol_logic once it is calibrated.
    abecol_phase direct_phase (
        .clk (clk), .rst_n (direct), .pre, .period (direct_period), .launch (direct_launch)
    );

    always @(negedge clk) begin
        if (direct_launch) direct_x <= host_x;
        direct_wd <= host_wd;
        direct_we <= host_we;
    end

    always @(posedge clk) direct_wwl <= host_wwl;

    assign x   = direct ? direct_x : ctrl_x;
    assign wwl = direct ? direct_wwl : ctrl_wwl;
    assign wd  = direct ? direct_wd : ctrl_wd;
    assign we  = direct ? direct_we : ctrl_we;

    initial log_file = $fopen("host.log", "w");

    // timing controller: phases of each copy of the clock, switched only in half-clock 3,
    // where all three agree, so that a change of skew makes no glitch
    abecol_phases #(.FIRST(0)) phases_on_time (.clk (clk), .phases (on_time));
    abecol_phases #(.FIRST(2)) phases_early (.clk (clk_early), .phases (early));
    abecol_phases #(.FIRST(0)) phases_late (.clk (clk_late), .phases (late));

    int skew_used = 0;
    always @(posedge on_time[7]) skew_used = skew;

    assign {pre, hold, sel, cmp} = skew_used > 0 ? late[6:0] : skew_used < 0 ? early[6:0] : on_time[6:0];

    // cycle count and the logger
    always @(posedge clk or negedge clk) begin
        int column;
        half_clock = (half_clock + 1) % 16;
        if (half_clock == 0) begin
            cycle++;
            $fdisplay(log_file, "cycle %0d %0d", cycle, $time);
            $fflush(log_file);
        end

        if (clk && half_clock == 2)
            x_applied = x;

        // conversions as the logic samples them: half-clocks 6, 10, 12 and 0
        column = half_clock == 6 ? 0 : half_clock == 10 ? 1 : half_clock == 12 ? 2 :
                 half_clock == 0 ? 3 : -1;
        if (clk && (cal_done || direct) && column >= 0)
            $fdisplay(log_file, "read %0d %0d %h %h %h %0d", column == 3 ? cycle - 1 : cycle,
                      column, x_applied, therm, trim, $time);
    end

    always @(posedge clk) if (rst_n && !cal_done) clocks++;

    always @(posedge valid) $fdisplay(log_file, "dot %0d %0d", dot, $time);

    task automatic at_cycle_start(input int which);
        wait (cycle == which && half_clock == 0);
    endtask

    task automatic await_calibration();
        // a reset pulse that ends between the first rising and falling edges, so that the
        // first cycle after time zero is already the fill cycle
        #(HALF / 8) rst_n = 1'b0;
        #(HALF / 4) rst_n = 1'b1;
        wait (cal_done);
        $fdisplay(log_file, "cal %0d %0d %0d %0d", clocks, ctrl_trim, cal_fail, $time);
        $fflush(log_file);
    endtask

    // no calibration: a fixed trim code, abecol_logic held in reset
    task automatic fixed_trim(input logic [3:0] code);
        rst_n = 1'b0;
        trim_value = code;
        trim_forced = 1'b1;
        direct = 1'b1;
        $fdisplay(log_file, "trim %0d %0d", code, $time);
        $fflush(log_file);
    endtask

    // host changes its requests half a clock away from the edges where abecol_logic takes them
    task automatic write_row(input int row, input logic [3:0] value);
        @(posedge clk);
        host_wd = value;
        host_we = 1'b1;
        @(negedge clk);
        host_wwl = 16'h1 << row;
        @(negedge clk);
        host_wwl = '0;
        $fdisplay(log_file, "write %0d %h %0d", row, value, $time);
    endtask

    // every row of the mask at once, to save simulated time
    task automatic write_rows(input logic [15:0] rows, input logic [3:0] value);
        @(posedge clk);
        host_wd = value;
        host_we = 1'b1;
        @(negedge clk);
        host_wwl = rows;
        @(negedge clk);
        host_wwl = '0;
        for (int row = 0; row < 16; row++)
            if (rows[row]) $fdisplay(log_file, "write %0d %h %0d", row, value, $time);
    endtask

    task automatic write_all(input logic [3:0] value);
        write_rows('1, value);
    endtask

    // rows that share a weight are written together; rows that already hold `keep` are left
    task automatic write_weights(input logic [63:0] weights, input int keep = -1);
        for (int value = 0; value < 16; value++) begin
            logic [15:0] rows;
            for (int row = 0; row < 16; row++)
                rows[row] = weights[4 * row +: 4] == value && value != keep;
            if (rows != 0) write_rows(rows, 4'(value));
        end
    endtask

    task automatic end_writes();
        @(posedge clk);
        host_we = 1'b0;
        host_wd = '0;
    endtask

    // one input bit: x is taken by abecol_logic at the launch edge of the cycle
    task automatic input_bit(input logic [15:0] bits, input logic first);
        wait (half_clock == 15);
        host_x = bits;
        start = first;
        $fdisplay(log_file, "input %0d %h %0d", cycle + 1, bits, first);
        wait (half_clock == 2);
        start = 1'b0;
    endtask

    // column 3 of the last input cycle is sampled as the next cycle begins
    task automatic finish();
        int last = cycle;
        host_x = '0;
        wait (cycle == last + 1 && half_clock == 1);
        $fdisplay(log_file, "end %0d", $time);
        $fclose(log_file);
    endtask

`ifdef BENCH_TRANSFER
    // Right after calibration every cell holds 1, so every column reads 16 and then 15.
    // Then nested column patterns of 16, 15, 14 and 13 ones: four input bits give each column
    // four more counts, together 0 to 15, and form one composed product. Mismatch samples
    // rotate the patterns among the columns by their seed, so that every column meets
    // every pattern over the samples.
    localparam logic [63:0] ORDER = 64'h4d82_b6f1_a739_0ec5;

    function automatic int seed_of_run();
        int file, seed;
        string line;
        seed = 0;
        file = $fopen("run.sp", "r");
        if (file == 0) return 0;
        while (!$feof(file)) begin
            void'($fgets(line, file));
            if ($sscanf(line, ".option seed=%d", seed) == 1) break;
        end
        $fclose(file);
        return seed;
    endfunction

    initial begin
        logic [63:0] weights;
        logic [15:0] bits [4];
        int rotation, seed, row;

        seed = seed_of_run();
        rotation = seed % 4;
        $fdisplay(log_file, "rotation %0d %0d", rotation, seed);

        // pattern k has 16 - k ones: rows ORDER[0] to ORDER[15 - k]
        weights = '0;
        for (int rank = 0; rank < 16; rank++) begin
            row = ORDER[4 * rank +: 4];
            for (int k = 0; k < 4; k++)
                if (rank < 16 - k) weights[4 * row + (k + rotation) % 4] = 1'b1;
        end

        // bit b opens 4b of the thirteen common rows and the three rows outside pattern 3
        for (int b = 0; b < 4; b++) begin
            bits[b] = '0;
            for (int rank = 13; rank < 16; rank++) bits[b][ORDER[4 * rank +: 4]] = 1'b1;
            for (int step = 0; step < 4 * b; step++) bits[b][ORDER[4 * ((step * 5 + 3 * b) % 13) +: 4]] = 1'b1;
        end

        await_calibration();
        input_bit(16'hffff, 1'b0);
        input_bit(16'hf7ff, 1'b0);

        // New weights only once the last conversion of the cycle before is taken: a cell
        // written while its bitline is held puts up to 2 mV of channel charge on it. The
        // rows of pattern 3 keep the ones that calibration wrote.
        wait (half_clock == 1);
        write_weights(weights, 15);
        end_writes();
        for (int b = 0; b < 4; b++)
            input_bit(bits[b], b == 0);
        finish();
    end
`endif

`ifdef BENCH_CYCLE
    // full scale, zero, full scale, first with late phases and then with early ones;
    // columns 1 and 3 hold ones and 0 and 2 zeros, so that every strobe moves therm
    initial begin
        await_calibration();
        write_all(4'b1010);
        end_writes();
        for (int step = 0; step < 6; step++) begin
            wait (half_clock == 14);
            skew = step < 3 ? 500 : -500;
            input_bit(step % 3 == 1 ? 16'h0000 : 16'hffff, 1'b0);
        end
        finish();
    end
`endif

`ifdef BENCH_LEAK
    // columns 0 and 2 hold ones, 1 and 3 zeros, so each zero column is converted right
    // after a full-scale one; every row open at the longest pulse
    initial begin
        fixed_trim(4'd15);
        write_all(4'b0101);
        end_writes();
        input_bit(16'hffff, 1'b0);
        finish();
    end
`endif

`ifdef BENCH_CHECKER
    // Checkerboard and complement, each disturbed by an all-rows-open cycle, read row by
    // row. A 0-or-1 read needs no calibration, so the longest pulse serves.
    initial begin
        fixed_trim(4'd15);
        for (int pattern = 0; pattern < 2; pattern++) begin
            for (int row = 0; row < 16; row++)
                write_row(row, ((row % 2) == pattern) ? 4'b0101 : 4'b1010);
            end_writes();
            input_bit(16'hffff, 1'b0);
            for (int row = 0; row < 16; row++)
                input_bit(16'h1 << row, 1'b0);
        end
        finish();
    end
`endif

`ifdef BENCH_POWER
    // seeded random weights, then one composed vector of seeded random input bits; the
    // trim is held at code 8, where calibration lands at typical
    integer seed = 20261219;
    logic [15:0] bits;
    logic [63:0] weights;

    initial begin
        for (int row = 0; row < 16; row++)
            weights[4 * row +: 4] = 4'($random(seed));
        fixed_trim(4'd8);
        write_weights(weights);
        end_writes();
        $fdisplay(log_file, "window %0d", cycle + 1);
        for (int b = 0; b < 4; b++) begin
            bits = 16'($random(seed));
            input_bit(bits, b == 0);
        end
        finish();
    end
`endif

endmodule

// Phases of the architecture's table, {half-clock 3, pre, hold, sel[3:0], cmp}, from the
// edges of one clock. FIRST is the half-clock that the clock's first edge starts.
module abecol_phases #(parameter int FIRST = 0) (
    input  logic       clk,
    output logic [7:0] phases
);

    int half_clock = FIRST - 1;

    initial phases = 8'b01000000;

    always @(posedge clk or negedge clk) begin
        half_clock = (half_clock + 1) % 16;
        phases <= {half_clock == 3, half_clock <= 1, half_clock >= 2,
                   half_clock == 13 || half_clock == 14, half_clock == 10 || half_clock == 11,
                   half_clock == 7 || half_clock == 8, half_clock == 4 || half_clock == 5,
                   half_clock == 5 || half_clock == 8 || half_clock == 11 || half_clock == 14};
    end

endmodule
