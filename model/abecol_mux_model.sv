`timescale 1ps/1fs
// Column mux: vin is reset to VDD, and a selected bitline shares its charge with it.
module abecol_mux_model #(
    parameter PARAMS = ""
) (
    input  real        rbl0,
    input  real        rbl1,
    input  real        rbl2,
    input  real        rbl3,
    input  logic [3:0] sel,
    output real        vin
);

    import abecol_model_params::*;

    real vdd;
    real bitline_cap;
    real vin_cap;
    real connect_charge;
    real delay;

    initial begin
        string path;
        path = file_name(PARAMS);
        vdd = scalar(path, "vdd");
        bitline_cap = scalar(path, "mux_bitline_cap");
        vin_cap = scalar(path, "vin_cap");
        connect_charge = scalar(path, "connect_charge");
        delay = scalar(path, "mux_delay");
        vin = vdd;
    end

    // The bitline's charge, vin's charge at VDD and what the pass gates inject settle to one
    // level. Selects are one-hot; anything else resets vin, or leaves it unknown if a select is.
    always @(sel) begin
        real bitline;
        #(delay * 1.0e12);
        case (sel)
            4'b0001: bitline = rbl0;
            4'b0010: bitline = rbl1;
            4'b0100: bitline = rbl2;
            4'b1000: bitline = rbl3;
            default: bitline = $isunknown(sel) ? 0.0 / 0.0 : vdd;
        endcase
        if (sel == 4'b0000)
            vin = vdd;
        else
            vin = (bitline_cap * bitline + vin_cap * vdd + connect_charge) / (bitline_cap + vin_cap);
    end

endmodule
