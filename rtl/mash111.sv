// Third-order MASH 1-1-1 modulator for the fractional-N divider. Three 24-bit
// accumulators run on the rising edge of clk, with a one-LSB pseudo-random dither
// on the first, and their carries combine to a modulus of n_int - 3 to n_int + 4
// whose mean is n_int + frac / 2^24. The divider word p = modulus - 16 is launched
// on the falling edge, so it is stable around the rising edges where the divider
// retimes it. Reset holds p at n_int - 16.
// n_int must lie in 19..27 to keep p within 0..15.

`timescale 1ns / 1ps

module mash111 #(
    parameter int WIDTH = 24,
    parameter logic [22:0] SEED = 23'h2B_5C3A
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [4:0]       n_int,
    input  logic [WIDTH-1:0] frac,
    output logic [3:0]       p
);

    logic [WIDTH-1:0] acc1, acc2, acc3;
    logic [WIDTH:0]   sum1, sum2, sum3;
    logic [22:0]      lfsr;
    logic             c1, c2, c2_d, c3, c3_d, c3_dd;
    logic signed [3:0] offset;
    logic [5:0]       modulus;

    // accumulator chain
    assign sum1 = {1'b0, acc1} + {1'b0, frac} + {{WIDTH{1'b0}}, lfsr[0]};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[WIDTH-1:0]};
    assign sum3 = {1'b0, acc3} + {1'b0, sum2[WIDTH-1:0]};

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            acc1  <= '0;
            acc2  <= '0;
            acc3  <= '0;
            c1    <= 1'b0;
            c2    <= 1'b0;
            c2_d  <= 1'b0;
            c3    <= 1'b0;
            c3_d  <= 1'b0;
            c3_dd <= 1'b0;
            lfsr  <= SEED;
        end else begin
            acc1  <= sum1[WIDTH-1:0];
            acc2  <= sum2[WIDTH-1:0];
            acc3  <= sum3[WIDTH-1:0];
            c1    <= sum1[WIDTH];
            c2    <= sum2[WIDTH];
            c2_d  <= c2;
            c3    <= sum3[WIDTH];
            c3_d  <= c3;
            c3_dd <= c3_d;
            // x^23 + x^18 + 1, maximal length
            lfsr  <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
        end
    end

    // noise-cancelling combination, -3..+4
    assign offset = $signed({3'b000, c1})
                  + $signed({3'b000, c2}) - $signed({3'b000, c2_d})
                  + $signed({3'b000, c3}) - $signed({2'b00, c3_d, 1'b0}) + $signed({3'b000, c3_dd});
    assign modulus = 6'($signed({1'b0, n_int}) + offset);

    // word register on the falling edge
    always_ff @(negedge clk) begin
        if (!rst_n)
            p <= 4'(n_int - 5'd16);
        else
            p <= 4'(modulus - 6'd16);
    end

endmodule
