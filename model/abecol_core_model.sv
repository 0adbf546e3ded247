`timescale 1ps/1fs
// Array, precharge and read bitlines of the four columns.
//
// A cell storing 1 in an open row sinks its read current I(V) for the pulse, so the bitline
// falls as dV/dt = -n I(V) / C(V), where C is the bitline's own capacitance plus the read
// node of every stored 1 that is not being read. After the pulse each counted cell refills
// its read node from the bitline, which takes a further charge that depends on where the
// bitline ended. Between events the stored 1s leak the bitline down (hold droop).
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
    output real         rbl3
);

    import abecol_model_params::*;

    localparam int MAX_POINTS = 32;
    localparam int DUMMY_ONES = 2;        // one dummy row at each edge, both storing 1
    localparam int PULSE_STEPS = 40;      // Runge-Kutta steps over one pulse
    localparam real DROOP_TICK = 500.0;   // ps between droop updates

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

    // state
    logic [3:0] stored [16];
    real factor [16][4];
    real level [4];
    real last_droop;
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

        for (int row = 0; row < 16; row++) begin
            stored[row] = 4'bx;
            open_now[row] = 1'b0;
            open_time[row] = 0.0;
        end
        unknown_read = 1'b0;
        for (int column = 0; column < 4; column++)
            level[column] = vdd;
        last_droop = $realtime;
        publish();
    end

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

    function automatic int ones(input int column);
        int count;
        count = DUMMY_ONES;
        for (int row = 0; row < 16; row++)
            count += stored[row][column] === 1'b1;
        return count;
    endfunction

    task automatic publish();
        rbl0 = level[0];
        rbl1 = level[1];
        rbl2 = level[2];
        rbl3 = level[3];
    endtask

    // write port: the row's cells take the write bitlines while its wordline is high
    always @(wwl or wbl or wblb) begin
        for (int row = 0; row < 16; row++) begin
            if (wwl[row] === 1'b1) begin
                for (int column = 0; column < 4; column++)
                    if (wbl[column] !== wblb[column])
                        stored[row][column] = wbl[column];
            end else if (wwl[row] !== 1'b0) begin
                stored[row] = 4'bx;
            end
        end
    end

    // precharge to VDD, and the step that the precharge devices leave as they turn off
    always @(pre) begin
        for (int column = 0; column < 4; column++)
            level[column] = pre === 1'b0 ? vdd + precharge_step : vdd;
        last_droop = $realtime;
        publish();
    end

    // hold droop: stored 1s leak through their off wordline devices
    always begin
        #(DROOP_TICK);
        if (pre === 1'b0) begin
            droop();
            publish();
        end
    end

    task automatic droop();
        real seconds;
        seconds = ($realtime - last_droop) * 1.0e-12;
        last_droop = $realtime;
        for (int column = 0; column < 4; column++)
            level[column] -= seconds * (leak_base + ones(column) * leak_cell)
                             / capacitance(level[column], ones(column));
    endtask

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
            droop();
            for (int column = 0; column < 4; column++)
                read_column(column);
            for (int row = 0; row < 16; row++)
                open_time[row] = 0.0;
            unknown_read = 1'b0;
            publish();
        end
    end

    task automatic read_column(input int column);
        int counted, zeros, followers;
        real charge_time, step, v, v_pulse, k1, k2, k3, k4, mid;

        counted = 0;
        zeros = 0;
        charge_time = 0.0;
        for (int row = 0; row < 16; row++) begin
            if (open_time[row] > 0.0) begin
                if (stored[row][column] === 1'b1) begin
                    counted++;
                    charge_time += factor[row][column] * open_time[row];
                end else if (stored[row][column] === 1'b0) begin
                    zeros++;
                end else begin
                    unknown_read = 1'b1;
                end
            end
        end
        if (unknown_read) begin
            level[column] = 0.0 / 0.0;
            return;
        end
        if (counted == 0 && zeros == 0)
            return;

        // pulse: dV/ds = -I(V) / C(V), s running over the counted cells' summed open time
        followers = ones(column) - counted;
        v = level[column];
        step = charge_time / PULSE_STEPS;
        for (int k = 0; k < PULSE_STEPS && step > 0.0; k++) begin
            k1 = -cell_current(v) / capacitance(v, followers);
            k2 = -cell_current(v + 0.5 * step * k1) / capacitance(v + 0.5 * step * k1, followers);
            k3 = -cell_current(v + 0.5 * step * k2) / capacitance(v + 0.5 * step * k2, followers);
            k4 = -cell_current(v + step * k3) / capacitance(v + step * k3, followers);
            v += step * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0;
        end

        // refill of the counted read nodes, and the small charge of open rows storing 0
        v_pulse = v;
        for (int k = 0; k < 4; k++) begin
            mid = 0.5 * (v_pulse + v);
            v = v_pulse - (counted * refill_charge(v) + zeros * zero_charge) / capacitance(mid, followers);
        end
        level[column] = v;
    endtask

endmodule
