`timescale 1ps/1fs
// Flash converter: sixteen comparators against the ladder taps, strobed by cmp.
module abecol_flash_model #(
    parameter PARAMS = ""
) (
    input  real         vin,
    input  logic        cmp,
    output logic [15:0] therm
);

    import abecol_model_params::*;

    real tap [16];
    real offset [16];
    real comparator_sigma;
    real delay;

    // Slice k fires when vin is below tap k. The taps are those seen at the strobe, and
    // a mismatched part adds one input-referred offset per slice.
    initial begin
        string path;
        int seed;
        path = file_name(PARAMS);
        for (int k = 0; k < 16; k++)
            tap[k] = entry(path, "tap", k);
        comparator_sigma = scalar(path, "comparator_sigma");
        delay = scalar(path, "decision_delay");
        seed = mismatch_seed();
        seed = seed == 0 ? 0 : seed + 7919;
        for (int k = 0; k < 16; k++)
            offset[k] = seed == 0 ? 0.0 : comparator_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        therm = '0;
    end

    always @(posedge cmp) begin
        real sampled;
        logic [15:0] decision;
        sampled = vin;
        for (int k = 0; k < 16; k++)
            decision[k] = sampled != sampled ? 1'bx : sampled < tap[k] + offset[k];
        #(delay * 1.0e12);
        therm = decision;
    end

endmodule
