// Frequency and spread monitor on mon_clk (fvco / 32). mon_clk drives its own Gray
// counter, read through a two-flop synchroniser, and each reference cycle's
// increment c is summed together with c × g over 64 whole triangle periods from the
// first period start after start. The mean frequency comes from the first sum, and
// the depth is 6 × corr / (1000 × count), which does not depend on the prescaler's phase.
// When run falls (ENABLE cleared) a measurement that is running or waiting for its
// first period is abandoned without done, and count and corr keep the last result.

`timescale 1ns / 1ps

module freq_monitor #(
    parameter int PERIODS = 64
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               mon_clk,
    input  logic               start,
    input  logic               period_start,
    input  logic signed [11:0] g,
    output logic               busy,
    output logic               done,
    output logic [31:0]        count,
    output logic [31:0]        corr
);

    logic [9:0]         mon_count, mon_last, increment;
    logic               armed, run_last;
    logic [6:0]         periods;
    logic [31:0]        count_sum;
    logic signed [31:0] corr_sum;
    logic signed [15:0] product;

    gray_sampler #(.WIDTH(10), .FALLING(1'b0)) sampler (
        .clk(clk), .rst_n(rst_n), .count_clk(mon_clk), .count(mon_count)
    );

    // mon_clk is below ref_clk, so an increment is 0, 1 or at most 2
    assign increment = mon_count - mon_last;
    assign product = $signed({1'b0, increment[2:0]}) * g;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mon_last  <= '0;
            armed     <= 1'b0;
            run_last  <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
            periods   <= '0;
            count_sum <= '0;
            corr_sum  <= '0;
            count     <= '0;
            corr      <= '0;
        end else begin
            mon_last <= mon_count;
            run_last <= run;
            done     <= 1'b0;

            if (start && !busy)
                armed <= 1'b1;

            // A start written while the profile is stopped still waits for its first period.
            if (!run) begin
                busy <= 1'b0;
                if (run_last)
                    armed <= 1'b0;
            end else if (armed && period_start) begin
                armed     <= 1'b0;
                busy      <= 1'b1;
                periods   <= '0;
                count_sum <= 32'(increment);
                corr_sum  <= 32'(product);
            end else if (busy) begin
                if (period_start && periods == 7'(PERIODS - 1)) begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    count <= count_sum;
                    corr  <= corr_sum;
                end else begin
                    if (period_start)
                        periods <= periods + 1'b1;
                    count_sum <= count_sum + 32'(increment);
                    corr_sum  <= corr_sum + 32'(product);
                end
            end
        end
    end

endmodule
