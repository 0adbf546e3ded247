`timescale 1ps/1fs
// Read-wordline pulse generator: one pulse per hold, of the trim code's effective width.
module abecol_pgen_model #(
    parameter PARAMS = ""
) (
    input  logic       hold,
    input  logic       pre,
    input  logic [3:0] trim,
    output logic       pulse
);

    import abecol_model_params::*;

    real delay;
    real width [16];

    // The width is the charge-equivalent one: a cell's packet is its read current times
    // this width, so the wordline edges are inside it.
    initial begin
        string path;
        path = file_name(PARAMS);
        delay = scalar(path, "pulse_delay");
        for (int code = 0; code < 16; code++) begin
            width[code] = entry(path, "pulse_width", code);
            if (!(width[code] > 0.0))
                $fatal(1, "abecol model: pulse_width %0d is not positive", code);
        end
        pulse = 1'b0;
    end

    // an unknown code gives an unknown pulse, which the core turns into unknown bitlines
    always @(posedge hold) begin
        if (!pre) begin
            #(delay * 1.0e12);
            if ($isunknown(trim)) begin
                pulse = 1'bx;
                #(width[15] * 1.0e12);
            end else begin
                pulse = 1'b1;
                #(width[trim] * 1.0e12);
            end
            pulse = 1'b0;
        end
    end

endmodule
