// Half-clock position within the 50 ns input-bit cycle, taken from pre.
//
// The timing controller moves pre only on rising clock edges, so we sample it
// on falling edges, where it is stable. A rise seen there marks the falling
// edge that starts half-clock 1. The count holds the clock period (0 to 7)
// that the last falling edge belonged to; rising-edge logic reads it one
// half-clock later, when the next period has just begun.
module abecol_phase (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pre,
    output logic [2:0] period,
    output logic       launch,
    output logic       locked
);

    logic pre_seen;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre_seen <= 1'b0;
            period   <= 3'd7;
            locked   <= 1'b0;
        end else begin
            pre_seen <= pre;
            if (pre && !pre_seen) begin
                period <= 3'd0;
                locked <= 1'b1;
            end else begin
                period <= period + 3'd1;
            end
        end
    end

    // true between the falling edge of half-clock 15 and that of half-clock 1
    assign launch = pre && !pre_seen;

endmodule
