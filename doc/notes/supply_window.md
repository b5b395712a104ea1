# Supply rejection across the vtune window

Drift tracking lets vtune sit anywhere between the window comparators' levels, so `ring_psr` measures the supply deviation at the lock point and at both levels and judges the worst (`doc/supply_rejection.md`). The ring now holds the 6 ps limit across the window through two changes, both in 4053b61:

- The varactor-bias tail `xmpt` takes its gate from `pd` through a low-pass to vcc (`xrpt`, rppd 0.5 × 96.5 µm in five segments, about 50 kΩ, and `xcpt`, a 74 µm MIM of about 8 pF, a pole near 0.4 MHz). At DC the tail is mirrored as before, and at the ripple frequency its gate follows vcc.
- The window ladder in `spice/vwin.sp` puts vl, vmid and vh at 0.475, 0.575 and 0.625 V in place of 0.45, 0.575 and 0.70 V. vmid and its source resistance stay, because R1 + R2 keep their total length.

The ladder's levels move with the corner. In the `ring_push` runs below they read 0.478, 0.579 and 0.629 V at tt, 0.490, 0.593 and 0.644 V at slow, and 0.469, 0.568 and 0.618 V at fast.

## Why the low level failed

On the column ring of 7b7ad0c with the old window, `ring_psr` at fast gave 4.38 ps at the lock point (0.589 V), 6.81 ps at the low level (0.445 V) and 3.13 ps at the high level (0.692 V), so the row was missed at the low level (run col_fast). At slow the same bench gave 2.10, 2.02 and 3.61 ps (run col_slow). Both runs were `signoff sim signoff/sscg.toml ring_psr --corner C --samples 0` on the extracted ring with the three-level bench of 897558b.

At fast and 0.445 V the load group made 51.8 % of the supply gain, the varactor group 44.6 % and the tail group 3.1 %. The net period sensitivity was +7.44 ps/V, against about +3 ps/V at the high level, because the varactor is steeper at low vtune and the V-to-I steers most of the tail current to the side that sets vb there. The tail group is small, but it adds to the net where the two large groups nearly cancel.

The tail's gate `pd` is the diode of a pmos mirror fed by an nmos sink. `pd` followed a 10 mV vcc step by only 9.84 to 9.90 mV, and the tail current moved by 70 to 100 nA with it (exploration run at fast, 0.445 V, step response on the extracted netlist). With the tail replaced by an ideal current source, as a diagnosis only, the predicted deviation at 0.445 V fell from 7.57 to 4.14 ps, so the tail's current is the lever.

## Attempts

Predictions below are from the time-domain method on one held vcc step, made on the extracted netlist of the column ring edited by hand, at fast with vtune held at 0.445 V (exploration scripts, not kept). The unchanged netlist predicts 7.57 ps there, where `ring_psr` measured 6.81 ps.

| Attempt | Change | Figure at fast, low level | Outcome |
|---|---|---|---|
| 1 | `pd` made stiffer: 1 pF from `pd` to vcc, a cascode on the mirror's nmos sink, both, and both with a pmos cascode on the tail | 6.78, 6.84, 6.32 and 6.31 ps predicted | missed, not drawn |
| 2 (d1) | RC from `pd` to the tail's gate, drawn as 20 rppd segments of 19.3 µm (about 200 kΩ) and a 37 µm MIM (about 2 pF), window narrowed | 7.72 ps measured at 0.469 V (run d1_fast) | missed, worse than without the RC |
| 3 (d2) | the same RC as five segments (about 50 kΩ) and a 74 µm MIM (about 8 pF), window narrowed | 5.19 ps measured at 0.469 V (run d2_fast) | met at fast |

The tracking ratio was also tried at 0.96 on the shielded square of ee19b2b (the same kind of prediction): 6.58 ps at fast and 0.445 V. It was not taken further, because the higher ratios had already cost `ring_bands` its operating point at slow (`doc/notes/supply_mismatch.md`). That operating point was sought under KLU, like the one that failed on d2 (see the band plan below), so it may have been the solver's failure rather than the circuit's. It was not rerun.

In the first attempt the RC was tried with ideal elements (100 kΩ and 1 pF) and predicted 5.03 ps, and the ripple run on that netlist measured 4.95 ps at fast and 0.445 V. d1 then drew it, and d1 came out worse than the ring without it (4.92, 7.72 and 4.33 ps at the lock point, low and high level). Two diagnostic netlists found the cause. With an ideal 2 pF in place of the MIM, d1 still predicted 6.99 ps, and with an ideal 200 kΩ in place of the rppd chain it predicted 6.01 ps. The 386 µm of rppd carry their own capacitance to the substrate, spread along 200 kΩ, so at 10 MHz the gate was pulled towards vss as much as towards vcc. A quarter of the length with an ideal 8 pF predicted 5.17 ps, and d2 draws that.

The runs d1_fast and d2_fast are `signoff sim signoff/sscg.toml ring_psr --corner fast --samples 0 --out build/runs/NAME` on the extracted ring of each design, with the three-level bench of 897558b.

## Results on d2

`ring_psr` measures the deviation from the ripple runs, and `ring_push` prints the prediction alone from one held vcc step at each level. All are on the extracted ring.

| Run | Corner | Lock point: vtune (V), deviation (ps) | Low level | High level | Row figure (ps) |
|---|---|---|---|---|---|
| `ring_psr` (d2_fast) | fast | 0.589, 3.56 | 0.469, 5.19 | 0.618, 3.27 | 5.19 |
| `ring_push` (d2p_tt) | tt | 0.574, 2.38 | 0.478, 3.08 | 0.629, 1.98 | 3.08 |
| `ring_push` (d2p_slow) | slow | 0.546, 4.68 | 0.490, 4.47 | 0.644, 5.19 | 5.19 |
| `ring_push` (d2p_fast) | fast | 0.589, 3.60 | 0.469, 5.11 | 0.618, 3.25 | 5.11 |

At fast and the low level the tail group fell from 3.1 % to 0.1 % of the supply gain, the net sensitivity from +7.44 to +4.88 ps/V and the pushing from −67.1 to −44.3 MHz/V. The prediction reads 5.01 ps against the 5.19 ps measured, with a phase correlation of 1.000.

`ring_psr` now predicts every level from one held step first and makes the ripple pair only at the levels predicted within 90 % of the worst (`doc/supply_rejection.md`). Its runs on d2 at e70435c (`signoff sim signoff/sscg.toml ring_psr --corner C --samples 0 --out build/runs/e_C`, and `--corner tt --samples 5` for e_mm) give, as vtune in V with the judged deviation in ps, M marking a measured level and P a prediction raised by the run's `prediction_scale`:

| Run | Corner | Lock point | Low level | High level | Row figure (ps) | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| e_tt | tt | 0.574, 2.70 P | 0.478, 3.50 M | 0.629, 2.25 P | 3.50 | 1,265 |
| e_slow | slow | 0.546, 3.73 M | 0.490, 4.47 P | 0.644, 4.15 M | 4.47 | 1,529 |
| e_fast | fast | 0.589, 3.65 P | 0.469, 5.19 M | 0.618, 3.30 P | 5.19 | 1,774 |
| e_mm | tt, five samples | 0.542 to 0.646 | 0.464 to 0.524 | 0.610 to 0.690 | 3.27 to 4.21 | 664 to 854 a sample |
| e_mmfast | fast, five samples | | 0.458 to 0.513, measured | | 4.99 to 5.79 | 888 to 1,052 a sample |

The measured deviation stood at 1.14 times the prediction at tt (1.13 to 1.16 on the samples), 0.80 at slow on both measured levels and 1.02 at fast, so the prediction's scale varies with the corner while its order of the levels held wherever two or three levels were measured. Run e_mmfast (`--corner fast --samples 5` at e3e5aa7, outside CI) measured the low level on every sample, with `prediction_scale` from 1.000 to 1.037. Sample 3, which gave 6.12 ps on the square floorplan, gives 5.79 ps, so the five fast samples now meet the 6 ps of `supply_deviation_mismatch`, whose CI row runs at tt alone. At slow the low level is judged on its unscaled prediction, 4.47 ps, above the 4.15 ps measured at the high level.

## Band plan

`ring_bands` on d2 (extracted, `signoff sim signoff/sscg.toml ring_bands --corner C --samples 0`):

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Lowest frequency (GHz) | ≤ 2.8 | 2.084 | 1.723 | 2.515 |
| Highest frequency (GHz) | ≥ 3.2 | 4.410 | 3.636 | 5.267 |
| Band overlap (%) | ≥ 3.0 | 5.16 | 3.85 | 5.50 |
| Largest coarse step (%) | | 2.73 | 3.53 | 2.31 |
| Kvco near 3.0 GHz (MHz/V) | | 505.9 | 500.0 | 515.2 |
| Ring top (GHz) | | 5.09 | 4.19 | 6.05 |

These are the column's figures before the change (`doc/notes/layout.md`) to within 0.01 in the last place, since the filter moves nothing at DC. The runs are d2s_tt, d2s_slow and d2s_fast at 53d930d.

The first run of the bench on d2 at fast stopped: under KLU, no band found its operating point at vtune 0.35 V (a singular matrix through every gmin and source step), while every band at 0.80 V did. The same point solved at once with Sparse, with KLU at 0.36 V or at −39 °C, and with KLU on the ring without the filter. The deck now runs with Sparse, which costs 543 s of ngspice CPU at tt against 445 s with KLU and gave the same figures at tt and slow.

## Gain across the window

The narrower window also keeps the ring off the flat top of the varactor's curve. Over the 0.45 to 0.70 V window the extracted gain of band 12 had run from 709 to about 370 MHz/V, and the fixed pump crossed over at 1.77 to 0.97 MHz at tt. `make temp-ramp` prints the lowest and highest Kvco over the ramp's locked span, with the crossover at each, from the fit's curve at the vtune that the ramp visits and the fit's pump current. On d2 (`signoff sim signoff/sscg.toml temp_ramp --corner C --samples 0`, model fitted to the extracted ring of 53d930d, runs d2r_tt, d2r_slow and d2r_fast):

| Corner | vtune over the ramp (V) | Kvco (MHz/V) | Crossover (MHz) | Fit's Kvco at vl, vmid, vh (MHz/V) | Pump (µA) |
|---|---|---|---|---|---|
| tt | 0.472 to 0.636 | 451 to 697 | 1.14 to 1.68 | 698, 608, 487 | 63.3 |
| slow | 0.484 to 0.649 | 464 to 578 | 1.08 to 1.32 | 608, 600, 534 | 58.2 |
| slow, hot start | 0.484 to 0.545 | 606 to 630 | 1.38 to 1.42 | | 58.2 |
| fast | 0.464 to 0.625 | 422 to 789 | 1.16 to 2.02 | 767, 578, 440 | 68.8 |

Every ramp kept lock with no slip, flag or window exit, and the phase margin stayed at 58° or more. The span is still 1.2:1 to 1.7:1 about the specified 1.5 MHz, widest at fast, where the varactor's curve bends most across the window, so `loop_bandwidth_trim` stays on the pending list.

## The varactor fault

`tests/faults/varactor_filter_to_vss.patch` returns C_b to vss in the layout script and the schematic, a slip that leaves V_b following vcc only through r_b's divider. Its rerun is `ring_push`, 4 to 6 minutes of ngspice CPU a corner, and it is aimed at the project's row `supply_deviation_predicted` (at most 6 ps). On a copy of 4053b61 with the patch applied and its GDS drawn again (`make layout-gds`), `signoff sim signoff/sscg.toml ring_push --corner C --samples 0` gave:

| Corner | Lock point (ps) | Low level (ps) | High level (ps) | Row figure, fault (ps) | Row figure, clean (ps) |
|---|---|---|---|---|---|
| tt | 7.49 | 9.83 | 5.63 | 9.83, missed | 3.08 (d2p_tt) |
| slow | 4.46 | 4.89 | 2.30 | 4.89, met | 5.19 (d2p_slow) |
| fast | 6.89 | 10.75 | 6.07 | 10.75, missed | 5.11 (d2p_fast) |

The row catches the fault at tt and at fast. At slow the varactor path outweighs the loads, so losing part of it lowers the deviation there.

## Layout

`xrpt` and `xcpt` sit in the bias row under the column, beside the tail they feed, and the cell is now 622 by 266 µm. `make layout CORNER=tt` at ed6bf32 found no marker in the kit's DRC deck (density excluded) and a match in its LVS deck, and `signoff run signoff/ring.toml --only drc,lvs` passed both. The extracted wiring from ibias, nbc and vb to vcc is 1.76, 2.40 and 131.79 fF, against 1.76, 2.34 and 122.35 fF on the column before (`doc/notes/layout.md`). vb is meant to follow vcc, so its share is harmless, and the extracted ring gives the same band table as the runs above.
