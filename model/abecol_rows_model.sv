// Row drivers: a read wordline follows the pulse where its input bit is set.
module abecol_rows_model (
    input  logic [15:0] x,
    input  logic        pulse,
    input  logic        hold,
    input  logic        pre,
    input  logic [15:0] wwl_in,
    output logic [15:0] rwl,
    output logic [15:0] wwl
);

    assign rwl = (pulse && hold && !pre) ? x : '0;
    assign wwl = wwl_in;

endmodule
