// Fine-bank drift tracking. The vwin flags are synchronised, and when one of them
// has been held for 32 consecutive samples the fine code steps one LSB towards the
// window's centre: down on hi (the ring is slow, so less capacitance) and up on lo.
// After a step the tracker ignores the flags for 512 cycles while the loop settles.

`timescale 1ns / 1ps

module drift_track #(
    parameter int HOLD_SAMPLES = 32,
    parameter int WAIT_CYCLES = 512
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       load,
    input  logic [4:0] load_code,
    input  logic       vtune_hi,
    input  logic       vtune_lo,
    output logic [4:0] fine
);

    logic       hi_meta, hi_sync, lo_meta, lo_sync;
    logic       high, low;
    logic [5:0] hold;
    logic [9:0] wait_timer;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hi_meta <= 1'b0;
            hi_sync <= 1'b0;
            lo_meta <= 1'b0;
            lo_sync <= 1'b0;
        end else begin
            hi_meta <= vtune_hi;
            hi_sync <= hi_meta;
            lo_meta <= vtune_lo;
            lo_sync <= lo_meta;
        end
    end

    assign high = hi_sync & ~lo_sync;
    assign low = lo_sync & ~hi_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine       <= 5'd16;
            hold       <= '0;
            wait_timer <= '0;
        end else if (load) begin
            fine       <= load_code;
            hold       <= '0;
            wait_timer <= '0;
        end else if (!enable) begin
            hold       <= '0;
            wait_timer <= '0;
        end else if (wait_timer != 0) begin
            wait_timer <= wait_timer - 1'b1;
            hold       <= '0;
        end else if (!(high || low)) begin
            hold <= '0;
        end else if (hold != 6'(HOLD_SAMPLES - 1)) begin
            hold <= hold + 1'b1;
        end else begin
            // one LSB towards the centre, then settle
            hold       <= '0;
            wait_timer <= 10'(WAIT_CYCLES - 1);
            if (high && fine != 5'd0)
                fine <= fine - 1'b1;
            else if (low && fine != 5'd31)
                fine <= fine + 1'b1;
        end
    end

endmodule
