# Ring supply rejection over mismatch at slow and fast

At slow, `supply_deviation` is the small difference of two large supply paths of the ring (`doc/supply_rejection.md`). A vcc step pushes the period one way through the varactor bias V_b and the other way through the rppd loads, and only their difference reaches the output. CI runs the five mismatch samples of `supply_deviation_mismatch` at tt alone, where one sample had moved the deviation by 0.9 ps, so a sample at slow could come close to the 6 ps limit. Five samples at slow and five at fast were therefore run once outside CI:

    PARALLEL_RUNS=1 SAMPLE_PREDICTION=1 signoff sim signoff/sscg.toml ring_psr --corner slow --samples 5 -j 1 --out RUNS/slow5
    PARALLEL_RUNS=1 SAMPLE_PREDICTION=1 signoff sim signoff/sscg.toml ring_psr --corner fast --samples 5 -j 1 --out RUNS/fast5

Both ran on 2026-12-22 on the schematic, at commit ca9b64f. The blocks that `ring_psr` simulates (ring, bias, lpf, vwin and the tap followers of `sscg/benchparts.py`) are unchanged on main at 2bdede8. `SAMPLE_PREDICTION=1` gives every sample the six supply steps of the corner run as well, so each sample prints its own varactor and load paths and its own prediction. CI's samples run only the ripple and the run without ripple. `signoff sim` runs the corner itself beside its samples, so each table starts with that row.

The paths are the period sensitivities of the varactor and load groups alone (`supply_gain_varactor` and `supply_gain_load` turned into ps/V through the slope at the crossing), and the deviation is the peak-to-peak phase deviation for 10 mV at 10 MHz on vcc. The prediction is the one that `sscg/psr.py` builds from the same run's step response.

## Slow

| Run | Band | f0 (GHz) | vtune (V) | Varactor path (ps/V) | Load path (ps/V) | Net dT/dV (ps/V) | Delay (ps/V) | Deviation (ps) | Predicted (ps) |
|---|---|---|---|---|---|---|---|---|---|
| corner | 8 | 2.9590 | 0.593 | -27.57 | +24.21 | -4.23 | -75.9 | 4.95 | 4.82 |
| sample 1 | 7 | 3.0243 | 0.593 | -27.36 | +23.58 | -4.53 | -75.4 | 5.28 | 5.22 |
| sample 2 | 8 | 2.9711 | 0.621 | -27.67 | +24.82 | -3.50 | -75.9 | 4.24 | 4.08 |
| sample 3 | 8 | 2.9931 | 0.654 | -27.68 | +24.73 | -3.60 | -75.3 | 4.22 | 4.20 |
| sample 4 | 7 | 3.0298 | 0.571 | -27.37 | +23.69 | -4.61 | -76.3 | 5.39 | 5.32 |
| sample 5 | 7 | 3.0340 | 0.598 | -27.92 | +24.61 | -4.16 | -75.3 | 4.91 | 4.85 |

## Fast

| Run | Band | f0 (GHz) | vtune (V) | Varactor path (ps/V) | Load path (ps/V) | Net dT/dV (ps/V) | Delay (ps/V) | Deviation (ps) | Predicted (ps) |
|---|---|---|---|---|---|---|---|---|---|
| corner | 27 | 2.9940 | 0.568 | -20.71 | +24.01 | +3.55 | -30.4 | 3.68 | 3.63 |
| sample 1 | 26 | 3.0238 | 0.574 | -19.97 | +23.16 | +3.44 | -30.3 | 3.42 | 3.55 |
| sample 2 | 27 | 3.0007 | 0.602 | -21.37 | +25.57 | +4.51 | -30.2 | 4.35 | 4.66 |
| sample 3 | 27 | 3.0092 | 0.621 | -21.61 | +25.84 | +4.51 | -35.2 | 4.34 | 4.66 |
| sample 4 | 27 | 2.9773 | 0.554 | -20.36 | +23.71 | +3.67 | -31.7 | 3.60 | 3.73 |
| sample 5 | 26 | 3.0219 | 0.561 | -21.23 | +24.92 | +3.87 | -34.0 | 3.64 | 4.00 |

## Reading

Every sample meets the 6 ps limit. The worst is 5.39 ps at slow (sample 4), 0.61 ps under the limit, and 4.35 ps at fast (sample 2). The varactor bias's tracking ratio therefore stays at 0.92.

Mismatch moves the load path by up to 1.2 ps/V at slow and 2.7 ps/V at fast, and the varactor path by 0.6 and 1.6 ps/V. At fast the two mostly move together, so the net sensitivity spreads less than either path (3.44 to 4.51 ps/V). At slow the spread comes from the load path and from the band that the search picks. The three samples that took band 7 (3.02 to 3.03 GHz) have net sensitivities of -4.16 to -4.61 ps/V and gave 4.91 to 5.39 ps, and the corner and the two samples that took band 8 have -3.50 to -4.23 ps/V and gave 4.22 to 4.95 ps. The delay term hardly moves with mismatch at slow (-75.3 to -76.3 ps/V) and moves by 5 ps/V at fast.

The prediction follows every sample with a phase correlation of 0.998 or better. It reads 0.02 to 0.16 ps low at slow, and from 0.05 ps low to 0.36 ps (10 %) high at fast, as in the corner runs of `doc/supply_rejection.md`.

The run at slow took 880 s of ngspice CPU at the corner and 619 to 666 s a sample, one simulation at a time on a shared machine, 69 minutes of wall time for all six. At fast the corner took 946 s and a sample 791 to 985 s, 88 minutes for all six. The six supply steps took about a quarter of a sample's wall time (2.6 of 10.5 minutes on slow sample 4), and CI's samples leave them out.

## Extracted ring

The same five samples at slow and at fast were run again once on the drawn ring, with every bench simulating its extracted netlist (`signoff sim signoff/sscg.toml ring_psr --corner slow` and `--corner fast`, 2026-12-23, at commit 7e9740e's ring, without `SAMPLE_PREDICTION`). Each sample printed only its band, lock point and deviation:

| Run | slow: band, vtune (V), deviation (ps) | fast: band, vtune (V), deviation (ps) |
|---|---|---|
| corner | 5, 0.593, 4.69 | 22, 0.568, 4.54 |
| sample 1 | 4, 0.593, 4.81 | 21, 0.574, 4.52 |
| sample 2 | 5, 0.621, 4.49 | 22, 0.602, 4.66 |
| sample 3 | 5, 0.654, 3.88 | 22, 0.621, **6.12** |
| sample 4 | 4, 0.571, 5.13 | 21, 0.554, 4.48 |
| sample 5 | 5, 0.598, 4.74 | 22, 0.561, 4.37 |

At slow every sample meets the 6 ps limit, the worst 5.13 ps. At fast, sample 3 gives 6.12 ps, over the limit; it locks highest in its band (0.621 V), where the varactor's curve has flattened and its share of the push is smallest. CI runs the samples at tt alone (4.0 to 5.5 ps there), so this run is the only one that shows it, and it stands on the pending list (`supply_mismatch_fast`).

The varactor bias's tracking ratio was not retuned. Its share of the period push is K(1 − r), with K the period push per volt across the varactor. From the tt and fast runs of the second lock attempt (`doc/notes/loop.md`), K(1 − 0.92) is about −0.0003 in the bench's supply-gain units, against a net of −0.0036 at fast. Moving r therefore shifts the net by little, and it changes the varactor's delay term (−132 ps/V at fast) more. Lowering V_b instead, to put the varactor's steepest point on vmid, raised the fast corner to 6.82 ps without mismatch. That attempt is in `doc/notes/loop.md`.

## Tracking ratio retuned

The ratio r was moved both ways on the drawn ring. Each variant draws rbl with another number of its 19 um segments and scales the source mirror xmpi (10 um fingers) with the current that rbl then draws, so that V_b keeps its DC level:

| Variant | rbl | r | xmpi | Mirror current (uA) |
|---|---|---|---|---|
| main | five segments, 95 um | 0.921 | w=40u ng=4 | 102 |
| A | four segments, 76 um | 0.903 | w=50u ng=5 | 128 |
| B | seven segments, 133 um | 0.942 | w=30u ng=3 | 77 |

Both variants were drawn again (`make layout-gds`) and matched their schematic (`signoff run signoff/ring.toml --only lvs`, 339 devices and 23 ports). Every run below was made on 2026-12-23 on commit 435581d with the variant's `spice/ring.sp` and `layout/ring.py`, on the extracted ring. At fast each variant ran its corner and samples 1 to 3:

    signoff sim signoff/sscg.toml ring_psr --corner fast --samples 3 -j 3 --out build/psr_A_fast

The main column repeats the extracted-ring run of the section above.

| Run | main: band, vtune (V), deviation (ps) | A | B |
|---|---|---|---|
| corner | 22, 0.568, 4.54 | 22, 0.568, 4.83 | 22, 0.568, 4.26 |
| sample 1 | 21, 0.574, 4.52 | 22, 0.574, 4.78 | 22, 0.574, 4.20 |
| sample 2 | 22, 0.602, 4.66 | 21, 0.602, 5.35 | 22, 0.602, 5.02 |
| sample 3 | 22, 0.621, 6.12 | 22, 0.621, 5.55 | 22, 0.621, 5.59 |

Both variants meet the 6 ps limit on every fast run. The row `supply_deviation` read 4.83 ps for A and 4.26 ps for B, and `supply_deviation_mismatch` read at most 5.55 ps (A, sample 3) and 5.59 ps (B, sample 3).

The corner runs carry no mismatch, so they alone compare r directly. From A to B (r up by 0.039) the fast corner fell by 0.57 ps, about 0.15 ps for each 0.01 of r, with main in between. The corners' step figures hardly moved, though:

| Fast corner | f0 (GHz) | Net dT/dV (ps/V) | Delay (ps/V) | Varactor delay (ps/V) | Tail delay (ps/V) | Varactor share |
|---|---|---|---|---|---|---|
| A | 3.0036 | +4.99 | -101.3 | -131.6 | +63.3 | 5.6 % |
| B | 2.9968 | +4.94 | -96.7 | -136.6 | +76.3 | 6.1 % |

The net drift changed by 0.05 ps/V and the delay by 4.6 ps/V, most of it in the tail group, which holds xmpi. Neither accounts for 0.57 ps at 10 MHz, so the change is in settling slower than the 10 ns over which the step response is read.

The samples do not compare between variants. Sample 3 fell by about 0.55 ps in both A and B, and sample 2 rose in both, which r cannot do in both directions. The extracted netlist lists every rbl segment and every finger of xmpi as an instance of its own, and the lists of A and B part after their first twelve instances (rbl's segments include X85 and X130 in A, and X20, X125 and X237 in B). The kit's mismatch models draw each instance's deviations from the seed in netlist order (`agauss` and `gauss` in the MOS, resistor and HBT libraries), so a variant's sample 3 gives most devices other draws than main's sample 3. The 6.12 ps of main's sample 3 is one draw, and each variant's samples are new ones. To compare samples, a variant must keep the extracted netlist's instance order.

B was then run at slow and tt, and `ring_bands` at the three corners:

    signoff sim signoff/sscg.toml ring_psr --corner slow --samples 4 -j 2 --out build/psr_B_slow
    signoff sim signoff/sscg.toml ring_psr --corner tt --samples 5 -j 3 --out build/psr_B_tt
    signoff sim signoff/sscg.toml ring_bands --corner tt -j 1 --out build/bands_B_tt
    signoff sim signoff/sscg.toml ring_bands --corner slow -j 1 --out build/bands_B_slow
    signoff sim signoff/sscg.toml ring_bands --corner fast -j 1 --out build/bands_B_fast

A first slow run stopped after five minutes without output and was discarded, and the one above was made again. A was not run at slow or tt.

The main column repeats the extracted-ring run above at slow. At tt, CI gives main 4.12 ps at the corner and 3.97 to 5.52 ps over its five samples.

| Run | slow, main: band, vtune (V), deviation (ps) | slow, B | tt, B |
|---|---|---|---|
| corner | 5, 0.593, 4.69 | 5, 0.593, 4.50 | 12, 0.579, 3.67 |
| sample 1 | 4, 0.593, 4.81 | 4, 0.593, 4.74 | 12, 0.581, 3.73 |
| sample 2 | 5, 0.621, 4.49 | 5, 0.621, 4.27 | 12, 0.610, 4.10 |
| sample 3 | 5, 0.654, 3.88 | 5, 0.654, 3.63 | 12, 0.635, 4.52 |
| sample 4 | 4, 0.571, 5.13 | 4, 0.571, 4.68 | 12, 0.561, 3.73 |
| sample 5 | | | 12, 0.576, 3.48 |

B meets 6 ps on every run. The row `supply_deviation_mismatch` read at most 4.74 ps at slow (sample 1) and 4.52 ps at tt (sample 3), and `supply_deviation` 4.50 and 3.67 ps.

Against main, B's corner fell by 0.28 ps at fast, 0.19 ps at slow and 0.45 ps at tt. Its net drift is -3.95 ps/V at slow and +4.94 ps/V at fast, opposite in sign as on the schematic, with delays of -166.9 and -96.7 ps/V and varactor shares of 11.1 % and 6.1 % (+2.23 ps/V, -141.1 ps/V and 8.4 % at tt). On the extracted ring a higher r therefore lowers the deviation at all three corners, and the net drift alone does not set it. A change that helps fast need not hurt slow here.

`ring_bands` for B met its rows at tt and fast and could not run at slow:

| Corner | Lowest (GHz) | Highest (GHz) | Overlap (%) | Kvco near 3 GHz (MHz/V) | main (CI) |
|---|---|---|---|---|---|
| tt | 2.060 | 4.319 | 5.30 | 526 | 2.063, 4.320, 5.09, 513 |
| slow | | | | | 1.706, 3.566, 3.78, 506 |
| fast | 2.483 | 5.153 | 5.66 | 532 | 2.487, 5.153, 5.44, 518 |

At slow, ngspice found no operating point for the bench's deck (`ring_bands.sp`). Gmin stepping and source stepping failed on a singular matrix at `xring.x1_e`, the emitter of the first stage's pair, and the transient then stopped, so no band was measured and the three band rows failed. The same run on main's drawn ring (`--out build/bands_main_slow`) passed the operating point and gave the CI figures (1.706 and 3.566 GHz, 3.78 %, 506 MHz/V), so the failure is B's.

B is not kept, because a row that cannot be measured fails, and `spice/ring.sp` and `layout/ring.py` stay at r = 0.92 with five segments and xmpi at w=40u ng=4. Its supply figures are lower than main's at every corner, so a higher r is worth another attempt once its operating point at slow is found. Main's fast sample 3 (6.12 ps) stays on the pending list, and it is a single mismatch draw that no variant can repeat while the instance order moves. Note that `tests/faults/varactor_filter_to_vss.patch` carries rbl's line and the ratio comment as context, so it no longer applies to either variant's files and must be made again with any change of r.

On the ring with the filtered varactor-bias tail and the 0.475 to 0.625 V window the five samples at fast give 4.99 to 5.79 ps (sample 3: 5.79 ps), inside the limit at r = 0.92 (run e_mmfast, `doc/notes/supply_window.md`).
