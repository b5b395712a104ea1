# Ring layout

`layout/ring.py` draws `ring` from `spice/ring.sp` with the kit's own cells: npn13G2 from `sg13g2_pr.gds`, and the SG13_dev PCells for rppd, cmim, the MOS devices, ptap1, ntap1 and the via stacks. `make layout` runs it, writes `build/layout/ring.gds` and `doc/ring_layout.png`, runs the kit's KLayout DRC (density excluded) and LVS decks on it, extracts it with `signoff extract`, and prints `ring_bands` at `CORNER` for the extracted ring beside the schematic's (`layout/compare_bands.py`). `make layout-gds` only draws the GDS, which CI does before sign-off. The script stops with a message, and leaves no GDS, when a kit file or a PCell is missing. `ring.py --node` draws one node block alone with its ports labelled, to check it against `ring_node`.

![ring layout](../ring_layout.png)

## Floorplan

The four stages sit on the four sides of a square, one side a stage, in ring order clockwise from the top. Every side is the same cell turned by 90° from the one before, so every tap sees the same drawn wire. Stage 1's side differs only in its input wiring, which takes the one inversion of the ring. Each side holds, from the centre outward:

- the stage: the tail and cascode at the bottom, the npn13G2 pair at ±3.6 um from the side's axis in the same orientation, and each load directly above its collector. The pair shares one emitter bar, and both halves see the same wiring;
- the taps: each output leaves on Metal4 to the corner of the square and goes on to the next stage's bases on Metal3, with a via at the corner. The two outputs run 2.5 um apart and swap tracks at the corner. The collector's own via stack rises to TopMetal1, steps out to 7.9 um from the axis and runs out to its node block;
- the 15 bias and code lines as closed square loops on Metal4 (vss and vcc innermost, then ibias, nbc, vb, qb4 to qb0 and qf4 to qf0). The loops of each bank are ordered like its columns, so every gate line lands on its own loop before that loop's corner;
- the two node blocks (`ring_node`), p on one side of the axis and n as its mirror image on the other.

The square is 202 um wide. A node block is a row of columns: the varactor nearest the axis, then the coarse bits 4 to 0 and the fine units 4 to 0. Each bit's switch sits under its MIM with its drain taken up to the bottom plate on Metal5, and its gate line goes down on Metal3 to its loop. In a fine unit the keeper sits under the first MIM and the switch under the second. The middle plate is the first MIM's Metal5 plate, which reaches out to a top via under the second MIM's TopMetal1. The node is one TopMetal1 piece: solid over the varactor and the coarse bank, a finger over each fine unit's first MIM, and a bar along the block's outer edge.

The reference, enable, code drivers, the varactor bias, their resistors and the two large MIMs (`xcq`, `xcb`) stand in one row below the square. Above the row runs a channel with one Metal3 track a net, and each device pin climbs to its track on Metal2. The nets that have a loop rise from their tracks to it on Metal2 between the bottom side's node blocks, where the row leaves a gap for them. Long resistors are straight kit segments in series (`xrq` 20 of 19.3 um, `xrbl` 5 of 19 um, `xrb` 2 of 16.3 um), which LVS merges. The tap dummy (`ring_dummy`) sits just outside stage 4's node blocks, each half joined to its node bar on TopMetal1 and mirrored about the axis.

### Wells and ties

Every varactor has its own n-well on vb with an ntap1 below its source bar. The well reaches 1.24 um around the tie (see the buried-layer failure below). Every other pmos has a 1 um ntap1 in its own well, tied to its source, which is its body in this schematic (`xma` on sa, `xmb` on sb, the mirrors on vcc, the code drivers on vq). The substrate is tied to vss by ptap1 every 6 um along each node block's vss bar, beside each tail and each npn pair, every 5 um along a rail under the periphery row, and beside each dummy.

### Ports

| Port | Where it is labelled |
|---|---|
| p1, n1, p2, n2, p3, n3 | TopMetal1, on the node bar of that tap's block |
| vtune, vref, b0 to b4, f0 to f4, en, vdd | Metal3, on the net's channel track |
| ibias | Metal3, on its channel track, which rises to its loop |
| vcc, vss | Metal4, on the left side of their loops |

The supplies enter on their 1.2 um loops, and each stage takes its vcc and vss from them on 1 um Metal2. The radial lines are 0.3 um wide and carry only the periphery's and the dummy's currents, which come to under 1 mA by the schematic's bias currents (not simulated).

### Tap wires

From one stage's collectors to the next stage's bases, both the p and the n tap run 105.2 um on Metal1 to Metal4 (`tap_lengths` in the script). The n output starts on the far side of the pair, so it leaves on the outer track, takes the inner one after the corner and runs to its base under the pair 3.15 um higher than p, on Metal2 where it passes under p's drop. Stage 1 takes its inputs crossed, each to the base on its own side, so p4 and n4 run 0.9 um shorter than the other taps.

## Results

The runs below were made on the layout as committed with this note, on 2026-12-22.

| Check | Result |
|---|---|
| Kit DRC, density excluded (`make layout`) | 0 markers |
| signoff `drc` (`signoff run signoff/ring.toml`) | passes, 0 markers |
| signoff `lvs` against `spice/ring.sp` | match: 339 devices and 23 ports |
| signoff `pex` | passes; `build/extracted/ring.spice`, C only |
| Fault `tests/faults/ring_missing_via.patch` (a signoff `[[fault]]`) | LVS fails on the patched copy, as it must |
| Kit LVS deck (`make layout`) | runs, netlists do not match (below) |
| Area | 510 by 295 um, 0.150 mm² |

The kit's LVS deck extracts every ptap1 and ntap1 as a tap device (`R ... ptap1` from vss to a substrate net of its own, `R ... ntap1` from each tie to its well), which `spice/ring.sp` does not hold, because signoff takes both as wires. It also gives the npn13G2 devices of the sides turned by 90° we = 0.07 um and le = 0.9 um, exchanged against the others, because it takes we from the emitter's extent in x and le from its extent in y (`custom_bjt_extractor.lvs`) whatever the cell's orientation. The comparison was not followed further; `signoff/pending` holds it as `kit_lvs`.

`signoff extract` gives each tap node 34.7 to 35.9 fF of wiring, against the 12 fF first estimated in the schematic:

| Tap | p1, p2 | n1, n2 | p3 | n3 | p4 | n4 |
|---|---|---|---|---|---|---|
| Wiring (fF) | 34.67 | 34.66 | 34.98 | 34.95 | 35.63 | 35.87 |

Of p1's 34.7 fF, 17.5 fF is to vss, 5.8 fF to the fine units' middle plates and 3.2 fF to the coarse bottom plates (both in parallel with their MIMs), 2.6 fF to n1 and 2.6 fF to vb. Taps 3 run over the radial lines of the bottom side, and p4 and n4 carry the dummy's connection. `spice/ring.sp` has lost its estimated wire loads, and every bench of `signoff/sscg.toml` and `signoff/ring.toml` simulates this extracted netlist (1,724 capacitors).

`ring_bands` on the extracted ring (`signoff sim signoff/ring.toml ring_bands --corner C`, 2026-12-22) against the schematic's figures from the CI run of d7e9082:

| Figure | Limit | schematic tt, slow, fast | extracted tt, slow, fast |
|---|---|---|---|
| Lowest frequency (GHz) | ≤ 2.8 | 2.161, 1.750, 2.675 | 2.063, 1.706, 2.487 |
| Highest frequency (GHz) | ≥ 3.2 | 4.909, 3.897, 6.124 | 4.320, 3.566, 5.153 |
| Band overlap (%) | ≥ 3.0 | 4.33, 3.90, 4.66 | 5.09, 3.78, 5.43 |
| Largest coarse step (%) | | | 2.69, 3.47, 2.28 |
| Kvco near 3.0 GHz (MHz/V) | | 459, 472, 445 | 513, 506, 518 |
| Ring top (GHz) | | | 4.97, 4.10, 5.90 |

`make layout CORNER=tt` prints the same bench on the schematic, which carries no wiring now, beside the extracted ring (2026-12-22): the bare schematic reaches 7.31 GHz in its fastest band and 9.45 GHz at its top, against 4.32 and 4.97 GHz extracted, so the drawn wiring, not the devices, sets the top of the ring.

## Design failures

### Extracted wiring took the band plan's margin

Cause: the first extraction, with the fixed MIM in place, gave each ring node 35.5 to 36.7 fF of wiring where the schematic carried 12 fF. With the 2.95 um fixed MIM still on every node, the extracted ring's highest band fell to 3.726, 3.066 and 4.466 GHz at tt, slow and fast, 0.76 to 0.79 of the schematic's, and `band_high` failed at slow. The extra fixed load also diluted the varactor, so Kvco near 3 GHz fell to 439, 407 and 432 MHz/V.

Fix: the fixed MIM was sized to come out for this, and it went: the highest band came back to 3.667 GHz at slow. That left the overlap at 2.78 % at slow, between codes 7 and 8, where the varactor's tuning range no longer covered the coarse step, and Kvco at 415 MHz/V there. The varactor grew from 18 to 21 um, in three fingers of 7 um so that its well stays clear of the node bar, and the first coarse column moved out by 1.2 um to clear its well. Extracted, the highest band is 3.566 GHz at slow, the overlap 3.78 %, and Kvco 506 to 518 MHz/V, near the 457 to 548 MHz/V for which the pump current was set.

### Fine LSB under the MIM's minimum area

Cause: the fine LSB's MIMs were drawn as the schematic had them, 1.14 by 1.14 um, which is 1.2996 um² against MIM.f's 1.30 um², so the kit's DRC gave 16 markers. Fix: 1.15 um a side in both the schematic and the layout; the fine LSB stays near 0.65 % of f.

### Gate strap across the channel

The first MOS helper drew the gate strap as one poly box from mid-channel to the strap, which covered every source and drain contact (Cnt.j, Gat.d). The helper now reads each finger and strip from the PCell it has placed and joins only the finger ends.

### Strap gap on the narrowest switches

The nmos PCell draws a 0.15 um device on a 0.3 um active, and its fingers end 0.105 um past it. A strap started 0.16 um above the active left a gap under 0.18 um (Gat.b), and the bare finger then fell under the minimum poly area (Gat.e). The strap now starts 0.08 um above the active and overlaps the finger ends.

### Via stack pads under minimum area

The kit's one-cut via stack leaves 0.29 by 0.2 um pads on the metals between its ends, under the 0.144 um² minimum of Metal2 to Metal4 (M3.d, M4.d) where nothing else lands on them. Every stack now gets 0.42 um pads on those metals.

### TopMetal1 notches over the coarse bank

Node fingers over neighbouring coarse MIMs were 1.2 um apart, and the 1.64 um space rule covers notches of one net too (TM1.b). TopMetal1 is now solid over the varactor and the coarse bank. A fine unit's pitch first used that unit's own pad margin, so a wide unit next to a narrow one left 1.45 um between their TopMetal1. The pitch now uses the widest margin.

### Buried layer derived from the varactor's well

The rules derive an n buried layer from every n-well shrunk by 1 um, and that piece, joined with the ntap1's own buried layer, left a strip under 1 um wide (NBL.a). The well now reaches 1.24 um around the tie, so the derived layer covers the tie's own.

### Gate lines past their loop's corner

With the loops in bit order, the gate line of fine bit 0 sat 2 um beyond the corner of the qf0 loop and ended in the open (DRC passes, LVS would not). The loops now follow the columns' order, and the innermost radius is set from the furthest line.

### Periphery pins under the radial lines

Device pins that climbed to the channel between the loops' radial lines crossed them on Metal2 (M2.b). The row now leaves out the 13 um under those lines.

### One-segment resistors shorted

`xrsa` and `xrsb` are one segment each, and both ends climbed to the channel at the same x, which shorted sa, sb and vt (LVS: 13 rppd in the layout against 15). The far end of every resistor now steps 0.6 um aside before it climbs.

### p and n taps of unequal length

With both outputs on fixed tracks, the n output one track outside the p output all the way, the n tap ran 104.8 um against p's 87.0 um and carried 1.8 fF more (extraction). The outputs now swap tracks at each corner, and p's run to its base is 3.15 um lower than n's, which makes both 105.2 um. The npn pair stands 2.2 um higher to make room for p's run above the cascode's drain bar.

### Tap coupled to its complement

With the n output one track (1 um) outside the p output and the two TopMetal1 straps 5.6 um apart, p1 coupled 7.2 fF to n1 in the first extraction, and a differential swing doubles that coupling's load. The tracks are now 2.5 um apart and the straps step out to 15.8 um apart, which leaves 2.4 fF.

### Loads too close to the pair

The rppd loads' pSD came within 0.21 um of the npn13G2 cells' (pSD.b). The loads stand 0.4 um higher.
