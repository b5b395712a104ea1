// Coarse band search with the loop open. vtune is held at vmid and the pump is off
// while a five-step binary search on the band code counts div_clk over 128 reference
// cycles after 32 cycles of settling, keeping a bit when the ring runs fast. The
// result c and its slower neighbour c + 1 are then counted again over 256 cycles,
// the nearer of the two is kept, and fail is raised when that count still misses
// 256 by more than MISS_LIMIT (4 counts, 1.56 %, about half a 3 % band).
// The search is held in reset while run is low (the sequencer outside PRESET and
// SEARCH), so a restart always begins a fresh search. band follows the code under
// trial, while result and final_count change only when a search finishes.

`timescale 1ns / 1ps

module band_search #(
    parameter int SETTLE_CYCLES = 32,
    parameter int STEP_CYCLES = 128,
    parameter int FINAL_CYCLES = 256,
    parameter int MISS_LIMIT = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       start,
    input  logic [9:0] div_count,
    output logic       done,
    output logic       fail,
    output logic [4:0] band,
    output logic [4:0] result,
    output logic [9:0] final_count
);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

    state_t     state;
    logic [8:0] timer;
    logic [9:0] start_count, measured;
    logic [4:0] code, bit_mask;
    logic [1:0] pass;                // 0 binary search, 1 first of pair, 2 second
    logic [9:0] first_count;
    logic [4:0] first_code;
    logic [9:0] miss_first, miss_second;
    logic [4:0] kept;

    assign measured = div_count - start_count;

    function automatic logic [9:0] distance(input logic [9:0] count);
        return (count >= 10'(FINAL_CYCLES)) ? count - 10'(FINAL_CYCLES)
                                            : 10'(FINAL_CYCLES) - count;
    endfunction

    assign kept = (measured > 10'(STEP_CYCLES)) ? band : code;
    assign miss_first = distance(first_count);
    assign miss_second = distance(measured);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            start_count <= '0;
            code        <= '0;
            bit_mask    <= '0;
            pass        <= '0;
            first_count <= '0;
            first_code  <= '0;
            band        <= 5'd16;
            result      <= 5'd16;
            final_count <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else if (!run) begin
            // A search cut short puts the ring back on the reset code and leaves
            // the last finished result as it was.
            state <= IDLE;
            timer <= '0;
            pass  <= '0;
            done  <= 1'b0;
            fail  <= 1'b0;
            if (state != IDLE)
                band <= 5'd16;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        code     <= '0;
                        bit_mask <= 5'b10000;
                        band     <= 5'b10000;
                        pass     <= 2'd0;
                        fail     <= 1'b0;
                        timer    <= '0;
                        state    <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (timer == 9'(SETTLE_CYCLES - 1)) begin
                        timer       <= '0;
                        start_count <= div_count;
                        state       <= COUNT;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                COUNT: begin
                    if (pass == 2'd0 && timer == 9'(STEP_CYCLES - 1)) begin
                        // binary search step: a fast ring keeps the bit
                        timer <= '0;
                        state <= SETTLE;
                        code  <= kept;
                        if (bit_mask == 5'b00001) begin
                            // pair c and c + 1, or 30 and 31 when c is the last code
                            pass <= 2'd1;
                            band <= (kept == 5'd31) ? 5'd30 : kept;
                        end else begin
                            band     <= kept | (bit_mask >> 1);
                            bit_mask <= bit_mask >> 1;
                        end
                    end else if (pass == 2'd1 && timer == 9'(FINAL_CYCLES - 1)) begin
                        first_count <= measured;
                        first_code  <= band;
                        band        <= band + 1'b1;
                        pass        <= 2'd2;
                        timer       <= '0;
                        state       <= SETTLE;
                    end else if (pass == 2'd2 && timer == 9'(FINAL_CYCLES - 1)) begin
                        // keep the nearer of the pair, the faster one on a tie
                        if (miss_first <= miss_second) begin
                            band        <= first_code;
                            result      <= first_code;
                            final_count <= first_count;
                            fail        <= (miss_first > 10'(MISS_LIMIT));
                        end else begin
                            result      <= band;
                            final_count <= measured;
                            fail        <= (miss_second > 10'(MISS_LIMIT));
                        end
                        done  <= 1'b1;
                        timer <= '0;
                        state <= IDLE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
