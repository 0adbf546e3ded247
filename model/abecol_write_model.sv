// Write drivers: with we low both write bitlines stay high and no cell is written.
module abecol_write_model (
    input  logic [3:0] wd,
    input  logic       we,
    output logic [3:0] wbl,
    output logic [3:0] wblb
);

    assign wbl  = ~({4{we}} & ~wd);
    assign wblb = ~({4{we}} & wd);

endmodule
