// Control logic of the spread-spectrum clock generator, on ref_clk at 125 MHz.
// The sequencer brings the PLL up through band search and lock, then runs the
// triangle profile into the MASH modulator and tracks drift on the fine bank.
// div_clk and mon_clk each drive a small Gray counter in their own domain, read
// through two-flop synchronisers; the div_clk count is sampled on the falling edge.

`timescale 1ns / 1ps

module sscg_ctrl (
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

    logic               enable, spread_enable, drift_enable, manual, irq_enable;
    logic               monitor_start, lost_clear;
    logic [4:0]         n_int, band_set, fine_set;
    logic [23:0]        frac;
    logic [11:0]        step;

    logic               modulator_run, search_start, search_run, codes_load, lock_enable;
    logic               spread, drift;
    logic [3:0]         state_code;

    logic [9:0]         div_count;
    logic               search_done, search_fail;
    logic [4:0]         search_band, search_code;
    logic [9:0]         search_count;

    logic [4:0]         mod_int;
    logic [23:0]        mod_frac;
    logic signed [11:0] g;
    logic               period_start;

    logic               monitor_busy, monitor_done;
    logic [31:0]        monitor_count, monitor_corr;

    // registers
    sscg_regs regs (
        .clk(clk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .enable(enable), .spread_enable(spread_enable), .drift_enable(drift_enable),
        .manual(manual), .irq_enable(irq_enable), .monitor_start(monitor_start),
        .n_int(n_int), .frac(frac), .step(step),
        .band_set(band_set), .fine_set(fine_set), .lost_clear(lost_clear),
        .locked(locked), .lock_lost(lock_lost), .cal_fail(cal_fail),
        .state_code(state_code), .band(band), .fine(fine),
        .search_count(search_count), .search_code(search_code),
        .monitor_busy(monitor_busy), .monitor_done(monitor_done),
        .monitor_count(monitor_count), .monitor_corr(monitor_corr)
    );

    // sequencer
    startup_seq sequencer (
        .clk(clk), .rst_n(rst_n),
        .enable(enable), .manual(manual),
        .spread_enable(spread_enable), .drift_enable(drift_enable),
        .search_done(search_done), .search_fail(search_fail), .locked(locked),
        .bias_en(bias_en), .ring_en(ring_en), .cp_en(cp_en), .preset(preset),
        .modulator_run(modulator_run), .search_start(search_start), .search_run(search_run),
        .codes_load(codes_load), .lock_enable(lock_enable),
        .spread(spread), .drift(drift), .cal_fail(cal_fail), .state_code(state_code)
    );

    // div_clk count, sampled on the falling edge
    gray_sampler #(.WIDTH(10), .FALLING(1'b1)) div_sampler (
        .clk(clk), .rst_n(rst_n), .count_clk(div_clk), .count(div_count)
    );

    band_search search (
        .clk(clk), .rst_n(rst_n), .run(search_run), .start(search_start), .div_count(div_count),
        .done(search_done), .fail(search_fail),
        .band(search_band), .result(search_code), .final_count(search_count)
    );

    assign band = manual ? band_set : search_band;

    drift_track tracker (
        .clk(clk), .rst_n(rst_n), .enable(drift),
        .load(codes_load), .load_code(fine_set),
        .vtune_hi(vtune_hi), .vtune_lo(vtune_lo), .fine(fine)
    );

    lock_detect lock (
        .clk(clk), .rst_n(rst_n), .enable(lock_enable), .div_count(div_count),
        .clear(lost_clear), .locked(locked), .lost(lock_lost)
    );

    assign irq = lock_lost & irq_enable;

    // spread and modulator
    ssc_profile profile (
        .clk(clk), .rst_n(rst_n), .run(modulator_run), .spread(spread),
        .n_int(n_int), .frac(frac), .step(step),
        .mod_int(mod_int), .mod_frac(mod_frac), .g(g), .period_start(period_start)
    );

    mash111 modulator (
        .clk(clk), .rst_n(rst_n & modulator_run), .n_int(mod_int), .frac(mod_frac), .p(p)
    );

    freq_monitor monitor (
        .clk(clk), .rst_n(rst_n), .run(modulator_run), .mon_clk(mon_clk),
        .start(monitor_start), .period_start(period_start), .g(g),
        .busy(monitor_busy), .done(monitor_done),
        .count(monitor_count), .corr(monitor_corr)
    );

endmodule
