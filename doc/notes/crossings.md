# Crossings of the corners

The three sign-off corners tie each process to one temperature and one supply level: slow is ss at 125 °C with the low supplies and the wcs passives and npns, and fast is ff at −40 °C with the high supplies and the bcs passives and npns. Outside CI we ran each block's shortest bench at four crossings of these corners, on the schematic:

| Crossing | Corner run | MOS, diodes | npn13G2 | res, cap | Temperature | vdd, vcc |
|---|---|---|---|---|---|---|
| `ss_cold` | slow | ss | wcs | wcs | −40 °C | 1.14 V, 2.375 V |
| `ff_hot` | fast | ff | bcs | bcs | 125 °C | 1.14 V, 2.375 V |
| `ss_fast_rc` | slow | ss | wcs | bcs | 125 °C | 1.14 V, 2.375 V |
| `ff_slow_rc` | fast | ff | bcs | wcs | −40 °C | 1.26 V, 2.625 V |

The npn13G2 corner stays with the MOS corner, because both are transistors, and only the resistors and capacitors move in the last two crossings.

## How the crossings are set

`ss_cold` and `ff_hot` need only temperature and supplies, which `signoff sim` sets itself:

    signoff sim signoff/sscg.toml divider --corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375 --out /tmp/cross/divider_ff_hot

This writes `.temp` and the `vdd` and `vcc` parameters into the header and sets `SIGNOFF_TEMP`, `SIGNOFF_VDD` and `SIGNOFF_VCC` to match. Each `--at` flag takes one name (commas make a sweep) and a number. It can't move the passives. `--at res=1` only adds a `.param res` line and leaves the `res_wcs` section in place, and `--at res=bcs` gives a deck that ngspice rejects.

The passive crossings are therefore set by the benches. With `SSCG_CROSSING` set to a crossing's name, `sscg/crossing.py` copies `$SIGNOFF_HEADER` into the run folder as `header_NAME.spice`, moves the `cornerRES` and `cornerCAP` sections (and, for the other two names, `.temp`, `vdd` and `vcc`), points `SIGNOFF_HEADER` and the matching `SIGNOFF_*` variables at the copy, and prints a `# crossing` line at the top of the run's output. It refuses a corner of the other process and a header in which a line it must change is missing or doubled. A mismatch sample keeps its `_mismatch` sections. `pump_check`, `ring_bands`, `divider`, `prescaler`, `outbuf` and `bias_check` call it first, and without the variable nothing changes. `bias_check` still accepts its older `BIAS_CROSSING`, which now also sets vdd to 1.14 V at `ff_hot`. For example:

    SSCG_CROSSING=ss_fast_rc signoff sim signoff/sscg.toml ring_bands --corner slow --out /tmp/cross/ring_bands_ss_fast_rc

Every header used was read back, and every deck of the passive runs includes the copy.

## Results

Each entry is `signoff sim BENCH`, crossing as named, schematic, one run without mismatch unless stated. The limits are those of `signoff/sscg.limits.toml` and `signoff/sscg.toml`.

### Ring bands

Rows: `band_low` at most 2.8 GHz, `band_high` at least 3.2 GHz, `band_overlap` at least 3 %.

| Figure | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|
| low_ghz | 1.877 | 2.515 | 2.435 | 1.899 |
| high_ghz | 4.400 | 5.455 | 5.039 | 4.650 |
| overlap_pct | 4.83 | 4.00 | 3.32 | 5.63 |
| kvco_mhz_per_v | 511 | 399 | 360 | 557 |
| top_ghz | 5.263 | 6.343 | 5.805 | 5.679 |
| power_mw (ring and bias) | 10.72 | 12.95 | 13.14 | 12.00 |
| Rows | met | met | met | met |

### Divider

Rows: `divider_count` at most 0 cycles, `divider_p_window` at least 0 ps.

The divider bench is now clocked by the ring on transistors, and the chain has a limiter ahead of its first cell (`divider.md`). It was run again at the two crossings where the chain had miscounted, on 2026-12-22, with `SSCG_CROSSING=ss_cold` and `SSCG_CROSSING=ss_fast_rc` and `signoff sim signoff/sscg.toml divider --corner slow`. The bench searches the coarse code and vtune for 3.0 and 3.2 GHz at the crossing itself, and its top is every coarse and fine bit off at vtune 0.80 V.

| Figure | ss_cold | ss_fast_rc |
|---|---|---|
| ring clock at 3.0 GHz, 3.2 GHz and the top | 2.995, 3.170, 5.395 GHz | 3.011, 3.198, 5.880 GHz |
| coarse code at 3.0 and 3.2 GHz (fine 16, vtune 0.575 V) | 13, 11 | 21, 18 |
| count errors at each clock (9 cycles each) | 0, 0, 6 | 0, 0, 0 |
| of which odd moduli | 0, 0, 3 | 0, 0, 0 |
| P margin at each clock | 1010, 1026 ps, none | 865, 888, 690 ps |
| div_clk low pulse at vdd/2 at the top, lowest level | 179 to 201 ps, 0.28 V | 212 to 230 ps, 0.01 V |
| power at 3.0 GHz | 15.34 mW | 19.58 mW |
| c2cmos delay at 3.0 GHz | 488 ps | 384 ps |
| ngspice CPU time, wall time | not printed, 25 min | 1926 s, 19 min |
| Rows | `divider_count` missed (6), `divider_p_window` not measured | met |

At `ss_fast_rc` the chain now counts every cycle right at the top as well, where the earlier bench counted six of nine wrong at 5.97 GHz. The top is a little lower (5.88 GHz, the ring's own clock after a full power-on), and div_clk's low pulse is 212 to 230 ps wide against 193 to 206 ps before, so `modreg` takes every word.

At `ss_cold` the miss remains at the top. The chain divides by the held modulus (24 in every cycle), but div_clk falls only to 0.28 V in its 180 to 200 ps low pulse (vdd is 1.14 V), and `modreg` takes no word, so P never changes. That costs six of nine cycles, three of them odd moduli, and leaves no P margin to measure. The bench stopped with "top: no P change reached the cells" and printed no figures. The 3.0 and 3.2 GHz sequences had finished, and their counts, margins, power and converter delay were read from the bench's own waveforms with its own functions. The same reading of the top's sequence gives the top's column. The power-on at `ss_cold` stopped once on "timestep too small" at 107 ns with the 100 ns ramp, and the bench's retry with a 200 ns ramp ran through. The bench now prints the figures of every case that ran before it fails.

The earlier bench drove the chain with trapezoid edges at 3.0 and 3.2 GHz and at the ring's top measured in a separate run, on the chain without its limiter:

| Figure | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|
| ring top in the bench (GHz) | 5.495 | 6.529 | 5.973 | 5.906 |
| count errors at 3.0, 3.2 GHz, top | 0, 0, no output | 0, 0, 0 | 0, 0, 6 | 0, 0, 0 |
| p_margin_ps (3.0, 3.2 GHz, top) | 1017, 1029, none | 613, 618, 663 | 874, 892, 932 | 634, 640, 673 |
| power_mw at 3.0 GHz | 12.14 | 15.85 | 15.57 | 14.58 |
| c2cmos_delay_ps at 3.0 GHz | 489 | 291 | 385 | 331 |
| Rows | not measured (miss) | met | `divider_count` missed (6) | met |

In that run at `ss_cold` the bench stopped at the top ("div_clk did not start") and printed no figures, and the 3.0 and 3.2 GHz figures were read from its waveforms in the same way. At `ff_hot` the 3.0 GHz start and both the 3.0 and 3.2 GHz sequences were run again at 100 steps a period, as described below. `ff_hot` and `ff_slow_rc` have not been run with the ring-clocked bench.

### Prescaler

Row: `prescaler_count` at most 0 cycles, at 3.0 GHz, 3.2 GHz and the ring's top.

| Figure | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|
| top_ghz | 5.495 | 6.529 | 5.973 | 5.906 |
| count_errors | 0 | 0 | 0 | 0 |
| power_mw at 3.0 GHz | 5.74 | 7.39 | 7.32 | 6.80 |
| Row | met | met | met | met |

### Output buffer

Row: `outbuf_swing` at least 250 mV.

| Figure | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|
| swing_mv at 3.2 GHz | 375.0 | 418.0 | 410.5 | 407.3 |
| swing_mv_3g0 | 375.2 | 417.9 | 410.5 | 407.7 |
| duty_pct | 49.76 | 49.76 | 49.76 | 49.75 |
| power_mw | 6.49 | 8.49 | 8.38 | 7.77 |
| Row | met | met | met | met |

### Pump, detector and window

`pump_check` holds no row, and it ran through at every crossing with sane figures. The up/down mismatch stays under the 3 % that the pump is designed for, although at `ff_hot` it reaches 2.04 % against 1.16 to 1.47 % at the corners (`pump.md`). There is no dead zone down to 2 ps, the detector works at 250 MHz, the window levels sit 0.12 to 0.13 V either side of vmid, and the parked pump leaks at most 2.2 nA. The preset takes 7.9 µs at `ss_cold`, a little over the slow corner's 6.7 µs.

| Figure | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|
| mismatch_pct | 0.64 | 2.04 | 1.56 | 1.39 |
| icp_ua | 59.2 | 73.3 | 73.7 | 59.1 |
| parked_na | 0.004 | 2.15 | 1.78 | 0.041 |
| dead_zone_ps | 0 | 0 | 0 | 0 |
| dump_recovery_ns | 3.59 | 3.51 | 4.07 | 2.85 |
| pfd_fmax_ok | 1 | 1 | 1 | 1 |
| vwin_lo_v, vmid_v, vwin_hi_v | 0.448, 0.571, 0.696 | 0.462, 0.589, 0.717 | 0.469, 0.598, 0.728 | 0.444, 0.566, 0.689 |
| preset_us | 7.89 | 4.21 | 4.63 | 5.94 |
| power_mw | 0.300 | 0.391 | 0.369 | 0.378 |

### Bias

`bias_check` at `ss_cold` and `ff_hot` is in `bias.md`. Its `BIAS_CROSSING=ff_hot` run there kept the fast corner's vdd of 1.26 V. Run again at 1.14 V (`--at`, no mismatch), it gives the same figures within 1 ns: 55.9 µA, 0.72 %/V at 10 MHz and start-up after 2 ns ramps of 95, 97 and 97 ns. vdd drives only `en` in this block.

Row: `startup_ok` at least 1 (start-up within 150 ns of 2 ns ramps and within 5 µs of 1 µs ramps).

| Figure | ss_fast_rc | ff_slow_rc |
|---|---|---|
| i_out_ua (i_ring at 0.8 V) | 56.74 | 45.27 |
| psr_pct_per_v at 10 MHz, worst below | 0.72, 0.91 | 0.78, 0.78 |
| compliance_pct | 0.16 | 0.09 |
| i_off_ua | 4e-4 | 7e-7 |
| start-up, 1 µs ramps, worst (µs) | 0.95 | 0.76 |
| start-up, 2 ns ramps, vdd first / vcc first / together (ns) | 114 / 117 / 117 | 157 / 167 / 161 |
| startup_ok | 1 | 0 |
| power_mw | 1.79 | 1.58 |
| Row | met | missed |

The row takes five mismatch samples (`--samples 5`). At `ss_fast_rc` all five start, after 2 ns ramps in 111 to 118 ns, with 57.6 to 62.2 µA. At `ff_slow_rc` only sample 2 starts in time:

| Sample at ff_slow_rc | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| i_out_ua | 48.83 | 47.25 | 46.08 | 46.74 | 44.95 |
| start-up, 2 ns ramps, vdd first / vcc first / together (ns) | 173 / 190 / 167 | 127 / 138 / 131 | 173 / 181 / 177 | 144 / 153 / 147 | 163 / 174 / 171 |
| startup_ok | 0 | 1 | 0 | 0 | 0 |

## Failures

**Divider at the ring's top, ss_cold.** The chain's output is low for two input periods of every output cycle, 356 ps at the 5.40 GHz top of `ss_cold`. The `c2cmos` converter, slowest with ss devices at −40 °C, shrinks that to a low pulse of 180 to 200 ps at vdd/2 that reaches only 0.28 V, and `modreg` takes no word from it. In the earlier bench the low pulse did not reach vdd/2 at all (div_clk fell only to 0.578 V). At 3.0 and 3.2 GHz the crossing counts every cycle right. At `ss_fast_rc` the ring-clocked bench now counts right at the top (5.88 GHz), with a low pulse of 212 to 230 ps, and at the slow corner (4.65 GHz top) the low pulse is still wide enough. A wider low phase at the chain's output or a faster converter would mend `ss_cold`. Both change the divider at every corner, so neither was made, and the crossing stands as a miss. The limiter ahead of the first cell does not touch this path.

**Divider runs stopped by a NaN, ss_cold and ff_hot.** The first runs of `divider` at both crossings stopped on "timestep too small" after "the temperature limiting function received NaN" on an npn13G2, 34 and 46 ns into the power-on at `ss_cold` with 10 and 25 ns ramps (during the bias start-up) and at the first clock edge of the 3.0 GHz start at `ff_hot`. The named device moved when the deck was cut down, so it is not the cause. A finer step ran through each time: 50 ps in the power-on and 3.3 ps (100 steps a period) in the chain's runs, where the chain divides normally. That bench then tried a failed power-on once more at 50 ps steps, and a failed clocked run of the chain once more at 100 steps a period. At `ss_fast_rc` its first power-on stopped the same way, and its retry with 25 ns ramps ran through. The ring-clocked bench tries a failed power-on again with a 200 ns ramp, then at 0.1 ns steps, and retries a stopped clocked run from the same state at a 3 % shorter step, and it prints a line for each.

**Bias start-up at ff_slow_rc.** With ff devices, wcs passives and −40 °C, the first kick drives i_ring to about 140 µA, three times its final 45 µA. The loop then swings down to 24 µA, `su` rises again to 0.63 V and kicks a second time, and i_ring enters the 2 % band 157 to 167 ns after the ramps, past the 150 ns that `startup_ok` allows. Four of the five mismatch samples are late too, by up to 40 ns. The 1 µs ramps start within 0.77 µs on every die. Mending it means retuning the start-up's strength against the filter bypass at every corner, which is not a small change, so it stands as a miss.

## Not run

- `bias_check` at `ss_cold` and `ff_hot` with mismatch was not run again; `bias.md` has it, with vdd at 1.26 V for `ff_hot`.
- No other bench was run at a crossing, among them `ring_psr`, `pump_spur`, `settle`, `cycles`, `loop` and `model`.
- Nothing was run on extracted netlists, and only `bias_check` was run with mismatch.
