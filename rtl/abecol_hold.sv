// Registers that take the flash's code of columns 0 and 2 as half-clocks 6 and 12 begin.
//
// Columns 0 and 2 are strobed only half a clock before the edges that take them, too little
// time for a count, so we take their code as it stands and count it later. It stays put
// until the same edge of the next strobe of column 2 or 0. full tells the calibration that
// all sixteen comparators fired.
module abecol_hold (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  period,
    input  logic        enable,
    input  logic [15:0] therm,
    output logic [15:0] held,
    output logic        full
);

    logic hold_clock;

    abecol_clock_gate gate (
        .clk    (clk),
        .enable (enable && (period == 3'd2 || period == 3'd5)),
        .gated  (hold_clock)
    );

    always_ff @(posedge hold_clock or negedge rst_n) begin
        if (!rst_n)
            held <= '0;
        else
            held <= therm;
    end

    // The search takes full half a clock after these registers. Synthesis would fold a plain
    // AND into the carry of the composing count of the same bits, which is too slow at the
    // slow corner, so in synthesis the AND is made of the kit's cells.
`ifdef SYNTHESIS
    logic [3:0] quarter;

    for (genvar i = 0; i < 4; i++) begin : quarters
        sg13g2_and4_1 and_quarter (
            .A(held[4 * i]), .B(held[4 * i + 1]), .C(held[4 * i + 2]), .D(held[4 * i + 3]), .X(quarter[i])
        );
    end

    sg13g2_and4_1 and_all (.A(quarter[0]), .B(quarter[1]), .C(quarter[2]), .D(quarter[3]), .X(full));
`else
    assign full = &held;
`endif

endmodule
