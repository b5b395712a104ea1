// Stand-in for the control logic with sscg_ctrl's ports, for the harness's own tests.
// CTRL bit 0 starts it: bias, ring and preset for 64 cycles, then the pump on with
// band 17, fine 16 and modulus 24. Lock is two 128-cycle windows of exactly 128
// div_clk edges, and loss of lock any later window that is not.

`timescale 1ns / 1ps

module standin_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel, penable, pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready, pslverr,
    input  logic        div_clk,
    input  logic        mon_clk,
    input  logic        vtune_hi,
    input  logic        vtune_lo,
    output logic        bias_en, ring_en, cp_en, preset,
    output logic [4:0]  band, fine,
    output logic [3:0]  p,
    output logic        locked, lock_lost, irq, cal_fail
);

    logic       enable;
    logic [7:0] timer;
    logic [6:0] window;
    logic [7:0] div_count, div_sync1, div_sync2, div_last, counted;
    logic [1:0] good;

    assign pready = 1'b1;
    assign pslverr = 1'b0;
    assign prdata = {30'd0, lock_lost, locked};
    assign band = 5'd17;
    assign fine = 5'd16;
    assign irq = lock_lost;
    assign cal_fail = 1'b0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
        end else if (psel && penable && pwrite && paddr == 8'h00) begin
            enable <= pwdata[0];
        end
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer <= '0;
            bias_en <= 1'b0;
            ring_en <= 1'b0;
            cp_en <= 1'b0;
            preset <= 1'b1;
        end else if (enable) begin
            bias_en <= 1'b1;
            ring_en <= 1'b1;
            if (timer != 8'd64) timer <= timer + 8'd1;
            preset <= timer != 8'd64;
            cp_en <= timer == 8'd64;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) p <= 4'd8;
        else p <= 4'd8;
    end

    // div_clk edges, counted in their own domain and sampled on the falling edge
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) div_count <= '0;
        else div_count <= div_count + 8'd1;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            div_sync1 <= '0;
            div_sync2 <= '0;
        end else begin
            div_sync1 <= div_count;
            div_sync2 <= div_sync1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window <= '0;
            div_last <= '0;
            counted <= '0;
            good <= '0;
            locked <= 1'b0;
            lock_lost <= 1'b0;
        end else begin
            window <= window + 7'd1;
            if (window == 7'd127) begin
                counted <= div_sync2 - div_last;
                div_last <= div_sync2;
                if (cp_en && div_sync2 - div_last == 8'd128) begin
                    good <= good == 2'd2 ? good : good + 2'd1;
                    if (good != 2'd0) locked <= 1'b1;
                end else begin
                    good <= '0;
                    if (locked) lock_lost <= 1'b1;
                    locked <= 1'b0;
                end
            end
        end
    end

endmodule
