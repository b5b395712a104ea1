// Start-up sequencer. On enable it turns on the bias, then the ring with vtune
// preset to vmid, runs band search with the pump off, releases the preset and
// waits for lock, and finally lets spread and drift tracking run. A failed band
// search or a lock wait past its timeout ends in FAIL with cal_fail raised, where
// the pump stays off and vtune stays at vmid until enable is cleared.

`timescale 1ns / 1ps

module startup_seq #(
    parameter int BIAS_CYCLES = 128,
    parameter int PRESET_CYCLES = 64,
    parameter int LOCK_TIMEOUT = 8192
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       manual,
    input  logic       spread_enable,
    input  logic       drift_enable,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       locked,
    output logic       bias_en,
    output logic       ring_en,
    output logic       cp_en,
    output logic       preset,
    output logic       modulator_run,
    output logic       search_start,
    output logic       search_run,
    output logic       codes_load,
    output logic       lock_enable,
    output logic       spread,
    output logic       drift,
    output logic       cal_fail,
    output logic [3:0] state_code
);

    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        BIAS      = 4'd1,
        PRESET    = 4'd2,
        SEARCH    = 4'd3,
        CLOSE     = 4'd4,
        LOCK_WAIT = 4'd5,
        RUN       = 4'd6,
        FAIL      = 4'd7
    } state_t;

    state_t      state;
    logic [13:0] timer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            search_start <= 1'b0;
            codes_load   <= 1'b0;
        end else begin
            search_start <= 1'b0;
            codes_load   <= 1'b0;

            if (!enable) begin
                state <= IDLE;
                timer <= '0;
            end else begin
                case (state)
                    IDLE: begin
                        timer      <= '0;
                        codes_load <= 1'b1;
                        state      <= BIAS;
                    end

                    BIAS: begin
                        if (timer == 14'(BIAS_CYCLES - 1)) begin
                            timer <= '0;
                            state <= PRESET;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    PRESET: begin
                        if (timer == 14'(PRESET_CYCLES - 1)) begin
                            timer <= '0;
                            if (manual) begin
                                state <= CLOSE;
                            end else begin
                                search_start <= 1'b1;
                                state        <= SEARCH;
                            end
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    SEARCH: begin
                        if (search_done && search_fail)
                            state <= FAIL;
                        else if (search_done)
                            state <= CLOSE;
                    end

                    CLOSE: begin
                        timer <= '0;
                        state <= LOCK_WAIT;
                    end

                    LOCK_WAIT: begin
                        if (locked)
                            state <= RUN;
                        else if (timer == 14'(LOCK_TIMEOUT - 1))
                            state <= FAIL;
                        else
                            timer <= timer + 1'b1;
                    end

                    RUN, FAIL: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // outputs by state
    // The analog enables are registered, so a state change can't glitch them.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
            ring_en <= 1'b0;
            cp_en   <= 1'b0;
            preset  <= 1'b1;
        end else begin
            bias_en <= (state != IDLE);
            ring_en <= (state != IDLE) && (state != BIAS);
            cp_en   <= (state == CLOSE) || (state == LOCK_WAIT) || (state == RUN);
            preset  <= (state == IDLE) || (state == BIAS) || (state == PRESET)
                       || (state == SEARCH) || (state == FAIL);
        end
    end

    always_comb begin
        modulator_run = (state != IDLE) && (state != BIAS);
        search_run    = (state == PRESET) || (state == SEARCH);
        lock_enable   = (state == LOCK_WAIT) || (state == RUN);
        spread        = (state == RUN) && spread_enable;
        drift         = (state == RUN) && drift_enable;
        cal_fail      = (state == FAIL);
        state_code    = state;
    end

endmodule
