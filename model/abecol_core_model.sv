`timescale 1ps/1fs
// Array, precharge and read bitlines of the four columns.
//
// Every stored 1 in an open row sinks its read current I(V) for the pulse, so the bitline
// falls as dV/dt = -n I(V) / C(V), where C counts the bitline itself and the read node of
// each stored 1 that is not being read. After the pulse each counted cell refills its read
// node from the bitline, a charge that depends on where the bitline ended. In the hold the
// stored 1s leak the bitline down at a steady rate, so a bitline is passed on as its level
// at the last event and the rate at which it has fallen since.
module abecol_core_model #(
    parameter PARAMS = ""
) (
    input  logic [15:0] wwl,
    input  logic [15:0] rwl,
    input  logic [3:0]  wbl,
    input  logic [3:0]  wblb,
    input  logic        pre,
    output real         rbl0,
    output real         rbl1,
    output real         rbl2,
    output real         rbl3,
    output real         fall0,
    output real         fall1,
    output real         fall2,
    output real         fall3,
    output real         updated,
    output logic [19:0] ones_per_column
);

    import abecol_model_params::*;

    localparam int MAX_POINTS = 32;
    localparam int DUMMY_ONES = 2;        // one dummy row at each edge, both storing 1
    localparam int SPLIT = 8;             // integration steps between table points
    localparam int FINE = (MAX_POINTS - 1) * SPLIT + 1;

    // parameters
    real vdd;
    int  points;
    real volts [MAX_POINTS];
    real current [MAX_POINTS];
    real refill [MAX_POINTS];
    real cap_empty [MAX_POINTS];
    real cap_read [MAX_POINTS];
    real precharge_step;
    real leak_base;
    real leak_cell;
    real zero_charge;
    real cell_sigma;

    // integrals over the pulse: time_empty(V) = int C_empty / I dV and time_read(V) = int C_read / I dV
    // from the top of the table down to V
    int  fine_points;
    real fine_volts [FINE];
    real time_empty [FINE];
    real time_read [FINE];

    // state
    logic [15:0] stored [4];         // bit r of column c is the cell of row r
    real factor [16][4];
    real level [4];
    real fall [4];
    real since;
    logic       open_now [16];
    real        opened_at [16];
    real        open_time [16];
    logic       unknown_read;

    initial begin
        string path;
        int seed;
        real points_value;

        path = file_name(PARAMS);
        vdd = scalar(path, "vdd");
        points_value = scalar(path, "grid_points");
        points = int'(points_value);
        if (points < 2 || points > MAX_POINTS || real'(points) != points_value)
            $fatal(1, "abecol model: grid_points must be a whole number from 2 to %0d", MAX_POINTS);
        for (int k = 0; k < points; k++) begin
            volts[k] = entry(path, "bitline_volts", k);
            current[k] = entry(path, "cell_current", k);
            refill[k] = entry(path, "refill_charge", k);
            cap_empty[k] = entry(path, "bitline_cap", k);
            cap_read[k] = entry(path, "read_node_cap", k);
            if (k > 0 && !(volts[k] < volts[k - 1]))
                $fatal(1, "abecol model: bitline_volts must fall from entry 0 on");
            if (!(current[k] > 0.0) || !(cap_empty[k] > 0.0))
                $fatal(1, "abecol model: cell_current and bitline_cap must be positive");
        end
        precharge_step = scalar(path, "precharge_step");
        leak_base = scalar(path, "leak_base");
        leak_cell = scalar(path, "leak_cell");
        zero_charge = scalar(path, "zero_cell_charge");
        cell_sigma = scalar(path, "cell_sigma");

        // read-current spread, one draw per cell; $dist_normal takes whole numbers, hence the 1e6
        seed = mismatch_seed();
        for (int row = 0; row < 16; row++)
            for (int column = 0; column < 4; column++)
                factor[row][column] = seed == 0 ? 1.0 : 1.0 + cell_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;

        for (int column = 0; column < 4; column++)
            stored[column] = 'x;
        for (int row = 0; row < 16; row++) begin
            open_now[row] = 1'b0;
            open_time[row] = 0.0;
        end
        unknown_read = 1'b0;
        count_ones();
        integrate_tables();
        for (int column = 0; column < 4; column++)
            level[column] = vdd;
        since = $realtime;
        set_falls();
    end

    task automatic integrate_tables();
        real v, step, previous_empty, previous_read, empty, read;
        fine_points = 0;
        for (int k = 0; k < points - 1; k++) begin
            step = (volts[k] - volts[k + 1]) / SPLIT;
            for (int j = (k == 0 ? 0 : 1); j <= SPLIT; j++) begin
                v = volts[k] - j * step;
                empty = lookup_table(2, v) / lookup_table(0, v);
                read = lookup_table(3, v) / lookup_table(0, v);
                fine_volts[fine_points] = v;
                if (fine_points == 0) begin
                    time_empty[0] = 0.0;
                    time_read[0] = 0.0;
                end else begin
                    time_empty[fine_points] = time_empty[fine_points - 1] + 0.5 * step * (previous_empty + empty);
                    time_read[fine_points] = time_read[fine_points - 1] + 0.5 * step * (previous_read + read);
                end
                previous_empty = empty;
                previous_read = read;
                fine_points++;
            end
        end
    endtask

    // table lookup, linear between points and held beyond the ends
    function automatic real lookup_table(input int which, input real v);
        int k;
        real share;
        if (v >= volts[0])
            return pick(which, 0);
        if (v <= volts[points - 1])
            return pick(which, points - 1);
        k = 0;
        while (v < volts[k + 1])
            k++;
        share = (volts[k] - v) / (volts[k] - volts[k + 1]);
        return pick(which, k) + share * (pick(which, k + 1) - pick(which, k));
    endfunction

    function automatic real pick(input int which, input int k);
        case (which)
            0: return current[k];
            1: return refill[k];
            2: return cap_empty[k];
            default: return cap_read[k];
        endcase
    endfunction

    function automatic real cell_current(input real v);
        return lookup_table(0, v);
    endfunction

    function automatic real refill_charge(input real v);
        return lookup_table(1, v);
    endfunction

    // the bitline's capacitance with this many stored 1s following it through their read devices
    function automatic real capacitance(input real v, input int followers);
        return lookup_table(2, v) + followers * lookup_table(3, v);
    endfunction

    int ones_count [4];

    function automatic int ones(input int column);
        return ones_count[column];
    endfunction

    task automatic count_ones();
        for (int column = 0; column < 4; column++)
            ones_count[column] = DUMMY_ONES + $countones(stored[column]);
    endtask

    // charge time of the pulse down to v, for this many followers, held linear beyond the table
    function automatic real charge_time_to(input real v, input int followers);
        int k;
        real share;
        if (v >= fine_volts[0])
            return -(v - fine_volts[0]) * capacitance(fine_volts[0], followers) / cell_current(fine_volts[0]);
        if (v <= fine_volts[fine_points - 1])
            return time_empty[fine_points - 1] + followers * time_read[fine_points - 1]
                   + (fine_volts[fine_points - 1] - v) * capacitance(v, followers) / cell_current(v);
        k = segment(v);
        share = (fine_volts[k] - v) / (fine_volts[k] - fine_volts[k + 1]);
        return time_empty[k] + followers * time_read[k]
               + share * (time_empty[k + 1] - time_empty[k] + followers * (time_read[k + 1] - time_read[k]));
    endfunction

    // the level at which the charge time reaches target
    function automatic real level_at(input real target, input int followers);
        int low, high, middle;
        real top, bottom;
        if (target <= 0.0)
            return fine_volts[0] - target * cell_current(fine_volts[0]) / capacitance(fine_volts[0], followers);
        bottom = time_empty[fine_points - 1] + followers * time_read[fine_points - 1];
        if (target >= bottom)
            return fine_volts[fine_points - 1] - (target - bottom) * cell_current(fine_volts[fine_points - 1])
                   / capacitance(fine_volts[fine_points - 1], followers);
        low = 0;
        high = fine_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (time_empty[middle] + followers * time_read[middle] < target)
                low = middle;
            else
                high = middle;
        end
        top = time_empty[low] + followers * time_read[low];
        bottom = time_empty[high] + followers * time_read[high];
        return fine_volts[low] - (target - top) / (bottom - top) * (fine_volts[low] - fine_volts[high]);
    endfunction

    // fine interval holding v, by bisection
    function automatic int segment(input real v);
        int low, high, middle;
        low = 0;
        high = fine_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (fine_volts[middle] > v)
                low = middle;
            else
                high = middle;
        end
        return low;
    endfunction

    // the level of a column now, for benches that probe the bitlines
    function automatic real level_now(input int column);
        return level[column] - fall[column] * ($realtime - since) * 1.0e-12;
    endfunction

    // hold droop: stored 1s leak through their off wordline devices at a steady rate
    task automatic set_falls();
        for (int column = 0; column < 4; column++)
            fall[column] = pre === 1'b1 ? 0.0
                           : (leak_base + ones(column) * leak_cell) / capacitance(level[column], ones(column));
        rbl0 = level[0];
        rbl1 = level[1];
        rbl2 = level[2];
        rbl3 = level[3];
        fall0 = fall[0];
        fall1 = fall[1];
        fall2 = fall[2];
        fall3 = fall[3];
        updated = since * 1.0e-12;
        for (int column = 0; column < 4; column++)
            ones_per_column[5 * column +: 5] = 5'(ones(column));
    endtask

    task automatic settle_droop();
        for (int column = 0; column < 4; column++)
            level[column] = level_now(column);
        since = $realtime;
    endtask

    // write port: the row's cells take the write bitlines while its wordline is high
    always @(wwl or wbl or wblb) begin
        if (wwl !== 16'h0) begin
            for (int column = 0; column < 4; column++) begin
                if (wbl[column] !== wblb[column])
                    stored[column] = (stored[column] & ~wwl) | ({16{wbl[column]}} & wwl);
                if ($isunknown(wwl))
                    for (int row = 0; row < 16; row++)
                        if (wwl[row] !== 1'b0 && wwl[row] !== 1'b1)
                            stored[column][row] = 1'bx;
            end
            count_ones();
        end
    end

    // precharge to VDD, and the step that the precharge devices leave as they turn off
    always @(pre) begin
        for (int column = 0; column < 4; column++)
            level[column] = pre === 1'b0 ? vdd + precharge_step : vdd;
        since = $realtime;
        set_falls();
    end

    // read wordlines: each open row's time is summed, and the packets land when all are closed
    always @(rwl) begin
        for (int row = 0; row < 16; row++) begin
            if (rwl[row] !== 1'b0 && rwl[row] !== 1'b1)
                unknown_read = 1'b1;
            if (rwl[row] !== 1'b0 && !open_now[row]) begin
                open_now[row] = 1'b1;
                opened_at[row] = $realtime;
            end else if (rwl[row] === 1'b0 && open_now[row]) begin
                open_now[row] = 1'b0;
                open_time[row] += ($realtime - opened_at[row]) * 1.0e-12;
            end
        end
        if (rwl === 16'h0) begin
            settle_droop();
            for (int column = 0; column < 4; column++)
                read_column(column);
            for (int row = 0; row < 16; row++)
                open_time[row] = 0.0;
            unknown_read = 1'b0;
            set_falls();
        end
    end

    task automatic read_column(input int column);
        int counted, zeros, followers;
        logic unknown_cell;
        real charge_time, v, v_pulse, mid;

        counted = 0;
        zeros = 0;
        unknown_cell = 1'b0;
        charge_time = 0.0;
        for (int row = 0; row < 16; row++) begin
            if (open_time[row] > 0.0) begin
                if (stored[column][row] === 1'b1) begin
                    counted++;
                    charge_time += factor[row][column] * open_time[row];
                end else if (stored[column][row] === 1'b0) begin
                    zeros++;
                end else begin
                    unknown_cell = 1'b1;
                end
            end
        end

        // an unknown wordline or stored bit in an open row leaves the bitline unknown
        if (unknown_read || unknown_cell) begin
            level[column] = 0.0 / 0.0;
            return;
        end
        if (counted == 0 && zeros == 0)
            return;

        // pulse: the integral of C(V) / I(V) over the fall equals the counted cells' summed open time
        followers = ones(column) - counted;
        v = level_at(charge_time_to(level[column], followers) + charge_time, followers);

        // refill of the counted read nodes, and the small charge of open rows storing 0
        v_pulse = v;
        for (int k = 0; k < 4; k++) begin
            mid = 0.5 * (v_pulse + v);
            v = v_pulse - (counted * refill_charge(v) + zeros * zero_charge) / capacitance(mid, followers);
        end
        level[column] = v;
    endtask

endmodule
