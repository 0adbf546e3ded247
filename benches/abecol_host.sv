`timescale 1ps/1ps
// Bench side of the d_cosim link: the sensor's timing controller, the host and a logger.
//
// The phases follow the architecture's table. They are taken from one of three copies of
// the clock, on time, 0.5 ns early or 0.5 ns late, so that skew needs no delay inside the
// Verilog. The host talks to the array through abecol_ctrl. Every conversion that the logic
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

    int half_clock = 15;
    int cycle = -1;
    int skew = 0;
    logic [7:0] on_time, early, late;
    int clocks = 0;
    int log_file;
    logic [15:0] x_applied = '0;

    abecol_ctrl ctrl (
        .clk, .rst_n, .pre, .therm, .host_x, .host_wwl, .host_wd, .host_we,
        .x, .wwl, .wd, .we, .trim (ctrl_trim), .cal_done, .cal_fail
    );

    abecol_compose composer (.clk, .rst_n, .pre, .therm, .start, .dot, .valid);

    assign trim = trim_forced ? trim_value : ctrl_trim;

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
        if (clk && cal_done && column >= 0)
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

    // host changes its requests half a clock away from the edges where abecol_ctrl takes them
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

    // rows that share a weight are written together
    task automatic write_weights(input logic [63:0] weights);
        for (int value = 0; value < 16; value++) begin
            logic [15:0] rows;
            for (int row = 0; row < 16; row++)
                rows[row] = weights[4 * row +: 4] == value;
            if (rows != 0) write_rows(rows, 4'(value));
        end
    endtask

    task automatic end_writes();
        @(posedge clk);
        host_we = 1'b0;
        host_wd = '0;
    endtask

    // one input bit: x is taken by abecol_ctrl at the launch edge of the cycle
    task automatic input_bit(input logic [15:0] bits, input logic first);
        wait (half_clock == 15);
        host_x = bits;
        start = first;
        $fdisplay(log_file, "input %0d %h %0d", cycle + 1, bits, first);
        wait (half_clock == 2);
        start = 1'b0;
    endtask

    task automatic finish(input int cycles_after);
        host_x = '0;
        repeat (cycles_after * 8) @(posedge clk);
        $fdisplay(log_file, "end %0d", $time);
        $fclose(log_file);
    endtask

`ifdef BENCH_TRANSFER
    // column j holds 16, 14, 10 and 5 ones; five input bits cover every count from 0 to 16
    localparam logic [63:0] COLUMNS = {16'h8530, 16'hd2f5, 16'hffed, 16'hffff};
    localparam logic [79:0] BITS = {16'hffff, 16'hffdf, 16'h1002, 16'h7daf, 16'he1f1};

    initial begin
        logic [63:0] weights;
        for (int row = 0; row < 16; row++)
            weights[4 * row +: 4] = {COLUMNS[48 + row], COLUMNS[32 + row], COLUMNS[16 + row], COLUMNS[row]};
        await_calibration();
        write_weights(weights);
        end_writes();
        for (int b = 0; b < 5; b++)
            input_bit(BITS[16 * b +: 16], b == 0);
        finish(1);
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
        finish(1);
    end
`endif

`ifdef BENCH_LEAK
    // every weight 0, every row open, longest pulse
    initial begin
        await_calibration();
        write_all(4'h0);
        end_writes();
        trim_value = 4'd15;
        trim_forced = 1'b1;
        input_bit(16'hffff, 1'b0);
        finish(1);
    end
`endif

`ifdef BENCH_CHECKER
    // checkerboard and complement, each disturbed by two all-rows-open cycles, read row by row
    initial begin
        await_calibration();
        trim_value = 4'd15;
        trim_forced = 1'b1;
        for (int pattern = 0; pattern < 2; pattern++) begin
            for (int row = 0; row < 16; row++)
                write_row(row, ((row % 2) == pattern) ? 4'b0101 : 4'b1010);
            end_writes();
            input_bit(16'hffff, 1'b0);
            input_bit(16'hffff, 1'b0);
            for (int row = 0; row < 16; row++)
                input_bit(16'h1 << row, 1'b0);
        end
        finish(1);
    end
`endif

`ifdef BENCH_POWER
    // seeded random weights and inputs, eight input-bit cycles
    integer seed = 20261219;
    logic [15:0] bits;
    logic [63:0] weights;

    initial begin
        for (int row = 0; row < 16; row++)
            weights[4 * row +: 4] = 4'($random(seed));
        await_calibration();
        write_weights(weights);
        end_writes();
        $fdisplay(log_file, "window %0d", cycle + 1);
        for (int b = 0; b < 8; b++) begin
            bits = 16'($random(seed));
            input_bit(bits, b % 4 == 0);
        end
        finish(1);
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
