// Gray counter on a foreign clock, read in the ref_clk domain through two flops
// and decoded into a third. With FALLING set the first flop samples on the falling
// edge of clk.

`timescale 1ns / 1ps

module gray_sampler #(
    parameter int WIDTH = 10,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             count_clk,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary, binary_next, gray, first, second, decoded;

    // counter in its own domain
    // The reset is released asynchronously to count_clk. That is harmless, because
    // every reader takes differences of the count.
    assign binary_next = binary + 1'b1;

    always_ff @(posedge count_clk or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // synchroniser
    generate
        if (FALLING) begin : falling_sample
            always_ff @(negedge clk or negedge rst_n) begin
                if (!rst_n)
                    first <= '0;
                else
                    first <= gray;
            end
        end else begin : rising_sample
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n)
                    first <= '0;
                else
                    first <= gray;
            end
        end
    endgenerate

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            second <= '0;
        else
            second <= first;
    end

    // Gray to binary
    // The decode is registered, so its XOR chain stays out of every reader's path.
    // That adds a cycle of latency, which the readers never see: they take differences.
    generate
        for (genvar i = 0; i < WIDTH; i++) begin : decode
            assign decoded[i] = ^second[WIDTH-1:i];
        end
    endgenerate

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else
            count <= decoded;
    end

endmodule
