`timescale 1ps/1fs
// ABECOL real-number model, with the pins of the transistor top abecol.
module abecol_model #(
    parameter PARAMS = ""
) (
    input  logic        pre,
    input  logic        hold,
    input  logic [3:0]  sel,
    input  logic        cmp,
    input  logic [15:0] x,
    input  logic [15:0] wwl,
    input  logic [3:0]  wd,
    input  logic        we,
    input  logic [3:0]  trim,
    output logic [15:0] therm
);

    logic        pulse;
    logic [15:0] rwl;
    logic [15:0] wwl_row;
    logic [3:0]  wbl;
    logic [3:0]  wblb;
    real         rbl0, rbl1, rbl2, rbl3;
    real         fall0, fall1, fall2, fall3;
    real         updated;
    logic [19:0] ones_per_column;
    real         vin;

    abecol_rows_model rows (
        .x (x), .pulse (pulse), .hold (hold), .pre (pre), .wwl_in (wwl), .rwl (rwl), .wwl (wwl_row)
    );

    abecol_pgen_model #(.PARAMS (PARAMS)) pgen (.hold (hold), .pre (pre), .trim (trim), .pulse (pulse));

    abecol_write_model write (.wd (wd), .we (we), .wbl (wbl), .wblb (wblb));

    abecol_core_model #(.PARAMS (PARAMS)) core (
        .wwl (wwl_row), .rwl (rwl), .wbl (wbl), .wblb (wblb), .pre (pre),
        .rbl0 (rbl0), .rbl1 (rbl1), .rbl2 (rbl2), .rbl3 (rbl3),
        .fall0 (fall0), .fall1 (fall1), .fall2 (fall2), .fall3 (fall3), .updated (updated),
        .ones_per_column (ones_per_column)
    );

    abecol_mux_model #(.PARAMS (PARAMS)) mux (
        .rbl0 (rbl0), .rbl1 (rbl1), .rbl2 (rbl2), .rbl3 (rbl3),
        .fall0 (fall0), .fall1 (fall1), .fall2 (fall2), .fall3 (fall3), .updated (updated),
        .ones_per_column (ones_per_column), .sel (sel), .vin (vin)
    );

    abecol_flash_model #(.PARAMS (PARAMS)) flash (.vin (vin), .cmp (cmp), .therm (therm));

endmodule
