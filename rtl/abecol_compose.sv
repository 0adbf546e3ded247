// Input and synapse composing: the sixteen counts of one pixel vector become the dot product.
//
// A start seen at the launch edge marks the cycle that carries input bit 0; the next three
// carry bits 1 to 3. Each column's count is the number of comparators that fired, so a
// bubble costs one count at most, and it is weighted by 2^(input bit + weight bit).
module abecol_compose (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pre,
    input  logic [15:0] therm,
    input  logic        start,
    output logic [11:0] dot,
    output logic        valid
);

    logic [2:0]  period;
    logic        launch;
    logic        locked;
    logic        active;
    logic        armed;
    logic [1:0]  input_bit;
    logic [11:0] sum;
    logic [4:0]  count;
    logic [1:0]  column;
    logic        take;
    logic [2:0]  weight;
    logic [11:0] term;

    abecol_phase phase (
        .clk    (clk),
        .rst_n  (rst_n),
        .pre    (pre),
        .period (period),
        .launch (launch),
        .locked (locked)
    );

    always_comb begin
        count = '0;
        for (int i = 0; i < 16; i++)
            count = count + {4'd0, therm[i]};
    end

    // therm sampling edges: half-clocks 6, 10, 12 and 0 of the next cycle
    always_comb begin
        take   = locked && active;
        column = 2'd0;
        case (period)
            3'd2:    column = 2'd0;
            3'd4:    column = 2'd1;
            3'd5:    column = 2'd2;
            3'd7:    column = 2'd3;
            default: take = 1'b0;
        endcase
    end

    assign weight = {1'b0, input_bit} + {1'b0, column};
    assign term   = {7'd0, count} << weight;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            armed <= 1'b0;
        else if (launch)
            armed <= start;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active    <= 1'b0;
            input_bit <= '0;
            sum       <= '0;
            dot       <= '0;
            valid     <= 1'b0;
        end else if (armed && period == 3'd0 && !active) begin
            active    <= 1'b1;
            input_bit <= '0;
            sum       <= '0;
            valid     <= 1'b0;
        end else if (take) begin
            sum <= sum + term;
            if (column == 2'd3) begin
                if (input_bit == 2'd3) begin
                    dot    <= sum + term;
                    valid  <= 1'b1;
                    active <= 1'b0;
                end
                input_bit <= input_bit + 2'd1;
            end
        end
    end

endmodule
