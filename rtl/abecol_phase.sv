// Half-clock position within the 50 ns input-bit cycle, taken from pre.
//
// The timing controller moves pre only on rising clock edges, so we sample it on falling
// edges, where it is stable, and exactly one falling edge a cycle sees it high: the one that
// starts half-clock 1, where the count restarts. The count holds the clock period (0 to 7)
// that the last falling edge belonged to; rising-edge logic reads it one half-clock later,
// when the next period has just begun. One counter serves the whole logic.
module abecol_phase (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pre,
    output logic [2:0] period,
    output logic       launch
);

    // Gray code, so that one flip-flop toggles a clock instead of nearly two
    logic [2:0] code;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 3'b100;
        else if (launch)
            code <= 3'b000;
        else
            code <= (period + 3'd1) ^ ((period + 3'd1) >> 1);
    end

    assign period = {code[2], code[2] ^ code[1], code[2] ^ code[1] ^ code[0]};

    // a counter without reset, as the benches' own copy is, aligns at the first launch
    assign launch = pre;

endmodule
