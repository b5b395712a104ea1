// Lock and loss-of-lock detection from the div_clk count. The count is sampled on
// the falling edge of ref_clk, which in lock lies well clear of every div_clk edge,
// so a locked window of 128 reference cycles counts exactly 128 and every cycle in
// it counts exactly one. Two exact windows in a row assert locked; any later window
// that is not exact drops locked and sets the sticky lost flag, which only clear removes.

`timescale 1ns / 1ps

module lock_detect #(
    parameter int WINDOW = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [9:0] div_count,
    input  logic       clear,
    output logic       locked,
    output logic       lost
);

    logic [6:0] timer;
    logic [9:0] start_count, measured, last_count;
    logic       exact, good_once, uneven, step_one;

    // A divider held near the falling edge can keep the window count right while
    // single cycles count 0 and 2, so every cycle is checked as well.
    assign measured = div_count - start_count;
    assign step_one = (div_count - last_count == 10'd1);
    assign exact = (measured == 10'(WINDOW)) && !uneven && step_one;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer       <= '0;
            start_count <= '0;
            last_count  <= '0;
            uneven      <= 1'b0;
            good_once   <= 1'b0;
            locked      <= 1'b0;
            lost        <= 1'b0;
        end else begin
            last_count <= div_count;
            if (!enable || timer == 7'(WINDOW - 1))
                uneven <= 1'b0;
            else if (!step_one)
                uneven <= 1'b1;

            if (!enable) begin
                timer       <= '0;
                start_count <= div_count;
                good_once   <= 1'b0;
                locked      <= 1'b0;
            end else if (timer == 7'(WINDOW - 1)) begin
                timer       <= '0;
                start_count <= div_count;
                if (exact) begin
                    good_once <= 1'b1;
                    if (good_once)
                        locked <= 1'b1;
                end else begin
                    good_once <= 1'b0;
                    locked    <= 1'b0;
                    if (locked)
                        lost <= 1'b1;
                end
            end else begin
                timer <= timer + 1'b1;
            end

            if (clear)
                lost <= 1'b0;
        end
    end

endmodule
