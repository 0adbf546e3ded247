// Input and synapse composing: the sixteen counts of one pixel vector become the dot product.
//
// A start taken at launch marks the cycle that carries input bit 0; the next three carry
// bits 1 to 3. Each column's count is the number of comparators that fired, so a bubble
// costs one count at most. A cycle's four counts form its partial product, count 0 plus
// twice count 1 and so on, and the partial products are added least significant bit first
// into an accumulator that shifts right by one every cycle, its low bit then being final.
module abecol_compose (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  period,
    input  logic        first,
    input  logic [15:0] therm,
    input  logic [15:0] held,
    output logic [11:0] dot,
    output logic        valid,
    output logic        active
);

    logic        begin_vector;
    logic        finish;
    logic [1:0]  input_bit;
    logic [5:0]  partial;
    logic [8:0]  sum;
    logic [2:0]  low;
    logic [8:0]  total;
    logic        partial_clock;
    logic        sum_clock;
    logic        dot_clock;

    function automatic logic [4:0] count(input logic [15:0] bits);
        count = '0;
        for (int i = 0; i < 16; i++)
            count = count + {4'd0, bits[i]};
    endfunction

    assign begin_vector = first && period == 3'd0 && !active;
    assign finish = active && period == 3'd7 && input_bit == 2'd3;

    // clock gates: each register group runs only on the edges where it loads
    abecol_clock_gate partial_gate (.clk(clk), .enable(active && period == 3'd4), .gated(partial_clock));

    abecol_clock_gate sum_gate (
        .clk    (clk),
        .enable (begin_vector || (active && (period == 3'd6 || period == 3'd7))),
        .gated  (sum_clock)
    );

    abecol_clock_gate dot_gate (.clk(clk), .enable(begin_vector || finish), .gated(dot_clock));

    // column 0 from the hold registers and column 1 from therm, as half-clock 10 starts
    always_ff @(posedge partial_clock or negedge rst_n) begin
        if (!rst_n)
            partial <= '0;
        else
            partial <= {1'b0, count(held)} + {count(therm), 1'b0};
    end

    // column 2 from the hold registers as half-clock 14 starts, column 3 from therm as the
    // next cycle begins
    assign total = sum + {1'b0, count(therm), 3'd0};

    always_ff @(posedge sum_clock or negedge rst_n) begin
        if (!rst_n) begin
            active    <= 1'b0;
            input_bit <= '0;
            sum       <= '0;
            low       <= '0;
        end else if (begin_vector) begin
            active    <= 1'b1;
            input_bit <= '0;
            sum       <= '0;
        end else if (period == 3'd6) begin
            sum <= sum + {3'd0, partial} + {2'd0, count(held), 2'd0};
        end else begin
            if (input_bit == 2'd3)
                active <= 1'b0;
            else
                low[input_bit] <= total[0];
            sum       <= total >> 1;
            input_bit <= input_bit + 2'd1;
        end
    end

    always_ff @(posedge dot_clock or negedge rst_n) begin
        if (!rst_n) begin
            dot   <= '0;
            valid <= 1'b0;
        end else if (begin_vector) begin
            valid <= 1'b0;
        end else begin
            dot   <= {total, low};
            valid <= 1'b1;
        end
    end

endmodule
