`timescale 1ps/1fs
// Column mux: vin is reset to VDD, and a selected bitline shares its charge with it.
module abecol_mux_model #(
    parameter PARAMS = ""
) (
    input  real         rbl0,
    input  real         rbl1,
    input  real         rbl2,
    input  real         rbl3,
    input  real         fall0,
    input  real         fall1,
    input  real         fall2,
    input  real         fall3,
    input  real         updated,
    input  logic [19:0] ones_per_column,
    input  logic [3:0]  sel,
    output real         vin
);

    import abecol_model_params::*;

    localparam int MAX_POINTS = 32;

    real vdd;
    int  points;
    real volts [MAX_POINTS];
    real cap_empty [MAX_POINTS];
    real cap_read [MAX_POINTS];
    real vin_cap;
    real connect_charge;
    real delay;

    initial begin
        string path;
        path = file_name(PARAMS);
        vdd = scalar(path, "vdd");
        points = int'(scalar(path, "grid_points"));
        for (int k = 0; k < points; k++) begin
            volts[k] = entry(path, "bitline_volts", k);
            cap_empty[k] = entry(path, "bitline_cap", k);
            cap_read[k] = entry(path, "read_node_cap", k);
        end
        vin_cap = scalar(path, "vin_cap");
        connect_charge = scalar(path, "connect_charge");
        delay = scalar(path, "mux_delay");
        vin = vdd;
    end

    // the selected bitline's capacitance, with every stored 1 of its column (dummy rows too) following it
    function automatic real capacitance(input real v, input int ones);
        int k;
        real share, empty, read;
        if (v >= volts[0]) begin
            empty = cap_empty[0];
            read = cap_read[0];
        end else if (v <= volts[points - 1]) begin
            empty = cap_empty[points - 1];
            read = cap_read[points - 1];
        end else begin
            k = 0;
            while (v < volts[k + 1])
                k++;
            share = (volts[k] - v) / (volts[k] - volts[k + 1]);
            empty = cap_empty[k] + share * (cap_empty[k + 1] - cap_empty[k]);
            read = cap_read[k] + share * (cap_read[k + 1] - cap_read[k]);
        end
        return empty + ones * read;
    endfunction

    // The bitline's charge, vin's charge at VDD and what the pass gates inject settle to one
    // level; the bitline's capacitance is taken halfway along its rise. Selects are one-hot,
    // no select resets vin, and an unknown select leaves it unknown.
    always @(sel) begin
        real bitline, seconds, share_cap, settled;
        int column, ones;
        #(delay * 1.0e12);
        seconds = $realtime * 1.0e-12 - updated;
        case (sel)
            4'b0001: column = 0;
            4'b0010: column = 1;
            4'b0100: column = 2;
            4'b1000: column = 3;
            default: column = -1;
        endcase
        case (column)
            0: bitline = rbl0 - fall0 * seconds;
            1: bitline = rbl1 - fall1 * seconds;
            2: bitline = rbl2 - fall2 * seconds;
            3: bitline = rbl3 - fall3 * seconds;
            default: bitline = 0.0;
        endcase
        if (sel == 4'b0000) begin
            vin = vdd;
        end else if (column < 0) begin
            vin = 0.0 / 0.0;
        end else begin
            ones = ones_per_column[5 * column +: 5];
            settled = bitline;
            for (int k = 0; k < 4; k++) begin
                share_cap = capacitance(0.5 * (bitline + settled), ones);
                settled = (share_cap * bitline + vin_cap * vdd + connect_charge) / (share_cap + vin_cap);
            end
            vin = settled;
        end
    end

endmodule
