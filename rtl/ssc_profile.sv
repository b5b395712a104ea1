// Triangle profile for the down-spread. A phase counter runs over 4000 reference
// cycles, and the divide ratio falls from N by step × ramp, where the ramp climbs from 0
// to 2000 and back. The offset step × ramp is kept by adding or taking one step each
// cycle, with the step taken afresh whenever the phase returns to 0, so a new STEP
// shows from the next period on. It also gives the monitor g = 1000 - ramp, the
// triangle scaled to ±1000 with zero mean over a period, and a pulse at the start of
// each period.

`timescale 1ns / 1ps

module ssc_profile #(
    parameter int PERIOD = 4000
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               spread,
    input  logic [4:0]         n_int,
    input  logic [23:0]        frac,
    input  logic [11:0]        step,
    output logic [4:0]         mod_int,
    output logic [23:0]        mod_frac,
    output logic signed [11:0] g,
    output logic               period_start
);

    localparam int HALF = PERIOD / 2;

    logic [11:0] phase, ramp, step_held;
    logic        spread_last, restart;
    logic [23:0] offset;
    logic [28:0] ratio;

    // phase counter and offset, restarted when spread comes on
    assign restart = !run || (spread && !spread_last) || (phase == 12'(PERIOD - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= '0;
            spread_last <= 1'b0;
            step_held   <= '0;
            offset      <= '0;
        end else begin
            spread_last <= spread & run;
            if (restart) begin
                phase     <= '0;
                step_held <= step;
                offset    <= '0;
            end else begin
                phase  <= phase + 1'b1;
                offset <= (phase < 12'(HALF)) ? offset + 24'(step_held) : offset - 24'(step_held);
            end
        end
    end

    assign ramp = (phase <= 12'(HALF)) ? phase : 12'(PERIOD) - phase;
    // The offset is applied from the cycle after spread comes on, when the phase has
    // restarted, so the ratio never takes an offset from the free-running phase.
    assign ratio = {n_int, frac} - ((spread && run && spread_last) ? {5'd0, offset} : 29'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mod_int      <= 5'd24;
            mod_frac     <= '0;
            g            <= '0;
            period_start <= 1'b0;
        end else begin
            mod_int      <= ratio[28:24];
            mod_frac     <= ratio[23:0];
            g            <= $signed(12'(HALF / 2)) - $signed(ramp);
            period_start <= run && (phase == '0);
        end
    end

endmodule
