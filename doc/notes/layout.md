# Ring layout

`layout/ring.py` draws `ring` from `spice/ring.sp` with the kit's own cells: npn13G2 from `sg13g2_pr.gds`, and the SG13_dev PCells for rppd, cmim, the MOS devices, ptap1, ntap1 and the via stacks. `make layout` runs it, writes `build/layout/ring.gds` and `doc/ring_layout.png`, runs the kit's KLayout DRC (density excluded) and LVS decks on it, extracts it with `signoff extract`, prints the extracted wiring capacitance from ibias, nbc and vb to vcc (`layout/coupling.py`), and prints `ring_bands` at `CORNER` for the extracted ring beside the schematic's (`layout/compare_bands.py`). It stops when the kit's DRC finds a marker or its LVS finds no match. `make layout-gds` only draws the GDS, which CI does before sign-off. The script stops with a message, and leaves no GDS, when a kit file or a PCell is missing. `ring.py --node` draws one node block alone with its ports labelled, to check it against `ring_node`.

![ring layout](../ring_layout.png)

## Floorplan

The four stages stand in one column, one slice a stage, with stage 1 at the top and then stages 2, 4 and 3. Stage 4 sits above stage 3 so that no tap has to span more than two slices. Every slice is drawn from the same stage and node block cells, translated and never turned, so every npn13G2, MOS device and MIM keeps its cell's own orientation and the four stages are alike. Each slice holds, from the axis outward:

- the stage: the tail and cascode at the bottom, the npn13G2 pair at ±3.6 um from the axis, and each load directly above its collector;
- the two tap channels, p taps on the right and n taps on the left. Each channel holds four Metal3 tracks, one a tap, and every track runs between two vss shields 1.2 um away, so each tap sees the same neighbours;
- the two node blocks (`ring_node`), p on the right and n as its mirror image on the left;
- under each node block, 15 bias and code lines on Metal4, bottom up: ibias, nbc, vss, vcc, vb, qb4 to qb0 and qf4 to qf0. The bank lines follow the block's columns, and every gate line drops on Metal3 to its own line. vss runs between vcc and the tail bias lines, and vb beside vcc, which it is meant to follow. The stage's own four lines (ibias, nbc, vss, vcc) run in across both channels, so every tap crosses the same lines.

A vss line under each slice's bundle keeps the node bars of the slice below off that bundle's bias lines, and the same line above slice 1 gives its node bars the same neighbour. The lines run out beyond the blocks to two trunks, one each side, which carry the same 15 nets in the same order down to the periphery. The column is 253 um wide.

A node block is a row of columns: the varactor nearest the axis, then the coarse bits 4 to 0 and the fine units 4 to 0. Each bit's switch sits under its MIM with its drain taken up to the bottom plate on Metal5, and its gate line goes down on Metal3 to its own line. In a fine unit the keeper sits under the first MIM and the switch under the second. The middle plate is the first MIM's Metal5 plate, which reaches out to a top via under the second MIM's TopMetal1. The node is one TopMetal1 piece: solid over the varactor and the coarse bank, a finger over each fine unit's first MIM, and a bar along the block's upper edge.

The reference, enable, code drivers, the varactor bias, their resistors and the two large MIMs (`xcq`, `xcb`) stand in one row below the column. Above the row runs a channel with one Metal3 track a net, and each device pin climbs to its track on Metal2. Each net with a trunk rises from its track to both trunks on Metal2, and the row leaves gaps under those risers. Long resistors are straight kit segments in series (`xrq` 20 of 19.3 um, `xrbl` 5 of 19 um, `xrb` 2 of 16.3 um), which LVS merges. The tap dummy (`ring_dummy`) sits above slice 1, one half over each channel, and takes its vcc and vss from two lines of its own that come in from the trunks.

### Wells and ties

Every varactor has its own n-well on vb with an ntap1 below its source bar. The well reaches 1.24 um around the tie (see the buried-layer failure below). Every other pmos has a 1 um ntap1 in its own well, tied to its source, which is its body in this schematic (`xma` on sa, `xmb` on sb, the mirrors on vcc, the code drivers on vq). The substrate is tied to vss by ptap1 every 6 um along each node block's vss bar, beside each tail and each npn pair, every 5 um along a rail under the periphery row, and beside each dummy.

The ptap1 and ntap1 PCells mark their tie with a text on the TEXT layer (`sub!` or `well`). The kit's LVS deck extracts a tie so marked as a tap device, which its convention expects in the schematic. `ring.py` deletes these texts when it writes the GDS, so the kit's deck takes every tie as a plain tap, a wire, as `spice/ring.sp` and signoff's LVS do.

### Ports

| Port | Where it is labelled |
|---|---|
| p1, n1, p2, n2, p3, n3 | TopMetal1, on the node bar of that tap's block |
| vtune, vref, b0 to b4, f0 to f4, en, vdd | Metal3, on the net's channel track |
| ibias | Metal3, on its channel track, which rises to its trunks |
| vcc, vss | Metal3, on the left trunk |

The supplies enter on their 1.2 um trunks and lines. Each stage takes vss from the line under its right block on 0.3 um Metal2, and vcc on a 1 um Metal4 line that climbs the stage's right side to the loads.

### Tap wires

From each collector the tap leaves on a TopMetal1 strap (27.65 um) over its channel to its node block's varactor, and drops to its own track on the way. The track runs to the next stage's slice, where the input run on Metal2 (31.79 um) crosses under the pair to the base on the far side. Every track is drawn as long as the longest (69.75 um), and every run starts at the channel's outer track whichever track it takes, with n's running on 0.93 um past its base because it lies that much higher than p's (`track_spans` and `run_lengths` in the script). Stage 1 takes its inputs crossed, each to the base on its own side, with runs of the same length. Taps 4 also reach their dummy halves above slice 1.

## Results

The checks below were run on 2026-12-23 on the ring of commit 7b7ad0c, which this note describes.

| Check | Result |
|---|---|
| Kit DRC, density excluded (`make layout CORNER=tt`) | 0 markers |
| signoff `drc` (`signoff run signoff/ring.toml --only drc`) | passes, 0 markers |
| signoff `lvs` against `spice/ring.sp` | match: 339 devices and 23 ports |
| Kit LVS deck against `build/layout/ring.cdl` (`make layout CORNER=tt`) | match: 339 devices and 186 nets, every npn13G2 with we = 0.07 um and le = 0.9 um |
| signoff `pex` | passes; `build/extracted/ring.spice`, C only |
| Fault `tests/faults/ring_missing_via.patch` (a signoff `[[fault]]`) | signoff's LVS fails on the patched copy, as it must; the kit's deck finds no match on it either |
| Area | 532 by 250 um, 0.133 mm² |

The kit's deck reads only element lines (M, Q, R, C) as devices, and takes ngspice's x lines as calls of subcircuits that it does not have. `layout/cdl.py` therefore writes `spice/ring.sp` as a CDL netlist, as xschem writes its LVS netlists: each kit device becomes an element line, and each npn13G2 gets the kit's one emitter size (we = 0.07 um, le = 0.9 um), which its symbol also writes out.

`signoff extract` gives each tap 34.6 to 36.0 fF of wiring, as the square floorplan before it did (commit 965b662, the CI of 11c6909):

| Tap | p1 | n1 | p2 | n2 | p3 | n3 | p4 | n4 |
|---|---|---|---|---|---|---|---|---|
| Square (fF) | 34.67 | 34.66 | 34.68 | 34.66 | 34.98 | 34.95 | 35.63 | 35.87 |
| Column (fF) | 34.90 | 34.62 | 35.26 | 35.02 | 35.27 | 35.02 | 36.00 | 35.73 |

Of p2's 35.3 fF, 20.1 fF is to vss (mostly its shields), 5.8 fF to the fine units' middle plates and 3.2 fF to the coarse bottom plates (both in parallel with their MIMs), 2.5 fF to vb, 0.8 fF to vcc and 0.7 fF to n2. Taps 1, at the top, carry 0.4 fF less than taps 2 and 3, and taps 4 carry the dummy's base. Every bench of `signoff/sscg.toml` and `signoff/ring.toml` simulates this extracted netlist.

The complement now couples 0.7 fF where the square's 2.5 um spaced outputs coupled 2.6 fF, and a differential swing doubles that coupling's load. The ring therefore runs 1 to 2.5 % faster at the same codes, and band search picks one code higher at tt and fast.

`make layout` prints the wiring capacitance from the bias lines to vcc. The varactor bias filter `xcb` (1.9 pF from vb to vcc) is a MIM device and is not in these figures.

| Net to vcc (fF) | Square | Square with vss between (ee19b2b) | Column (7b7ad0c) |
|---|---|---|---|
| ibias | 50.67 | 0.34 | 1.76 |
| nbc | 1.68 | 1.80 | 2.34 |
| vb | 35.23 | 86.79 | 122.35 |

`ring_bands` on the extracted column (`signoff sim signoff/ring.toml ring_bands --corner C`, commit 7d74948, which holds the ring of 7b7ad0c) against the square's figures from the CI of 11c6909:

| Figure | Limit | square tt, slow, fast | column tt, slow, fast |
|---|---|---|---|
| Lowest frequency (GHz) | ≤ 2.8 | 2.063, 1.706, 2.487 | 2.084, 1.723, 2.515 |
| Highest frequency (GHz) | ≥ 3.2 | 4.320, 3.566, 5.153 | 4.410, 3.636, 5.267 |
| Band overlap (%) | ≥ 3.0 | 5.09, 3.78, 5.44 | 5.16, 3.85, 5.50 |
| Largest coarse step (%) | | 2.69, 3.47, 2.28 | 2.74, 3.53, 2.32 |
| Kvco near 3.0 GHz (MHz/V) | | 513, 506, 518 | 506, 500, 515 |
| Ring top (GHz) | | 4.97, 4.10, 5.90 | 5.09, 4.19, 6.05 |

`ring_psr` as the bench stands, vtune held at vmid, with no mismatch samples (`signoff sim signoff/sscg.toml ring_psr --corner C --samples 0`). The square's first column is the CI of 11c6909; the other runs were made on 2026-12-23 at the commit named, on the extracted ring:

| Figure | Limit | Square | Square with vss between (ee19b2b) | Column (7d74948) |
|---|---|---|---|---|
| Deviation, 10 mV at 10 MHz on vcc, tt (ps) | ≤ 6 | 4.12 | 2.64 | 2.89 |
| The same at slow (ps) | ≤ 6 | 4.69 | not run | 2.53 |
| The same at fast (ps) | ≤ 6 | 4.54 | 4.57 | 4.83 |
| The same on vdd alone, tt, slow, fast (ps) | ≤ 6 | 0.40, 0.37, 0.32 | 0.41, not run, 0.32 | 0.44, 0.48, 0.34 |
| Band and lock point, tt, slow, fast | | not recorded, 5 (0.593 V), 22 (0.568 V) | 12 (0.579 V), not run, 22 (0.568 V) | 13 (0.579 V), 5 (0.593 V), 23 (0.568 V) |

The shield took 1.5 ps off the deviation at tt, as the review's run with that one capacitor moved to vss had shown (2.75 ps), and the column is 2.2 ps lower than the square at slow. At fast it changed little, as that run had also shown (4.67 ps). On the column the fast corner lands one band higher, and its deviation is 4.83 ps. A `ring_bands` run took 419 to 587 s of ngspice CPU a corner, and a `ring_psr` run 837 to 1176 s, on a shared machine.

`make layout CORNER=tt` prints the same bench on the schematic, which carries no wiring, beside the extracted ring. On the column (2026-12-23, commit 653ccbf) the bare schematic reaches 7.31 GHz in its fastest band and 9.45 GHz at its top, against 4.41 and 5.09 GHz extracted (4.32 and 4.97 GHz on the square), so the drawn wiring, not the devices, sets the top of the ring.

## Design failures

The first floorplan was a square, one stage a side, each side the same cell turned by 90° from the one before, with the bias and code lines as closed loops round it. The failures from "Extracted wiring took the band plan's margin" on were found on it, and the column keeps their fixes where they still apply.

### The tail bias loop beside vcc

Cause: in the square, the ibias loop, which is the gate line of every tail, ran 0.6 um outside the vcc loop all round the 202 um square. The extraction gave 50.7 fF from ibias to vcc in one capacitor, which carried vcc's ripple to every tail, and `ring_psr` at tt rose from 1.43 ps on the schematic to 4.12 ps on the extracted ring. That rise was first put down to the varactor, grown from 18 to 21 um for the band plan at the same time. Fix: vss runs between vcc and the ibias and nbc lines, and vb beside vcc. In the square that left 0.34 fF from ibias to vcc and 2.64 ps at tt, and the column keeps the order in its bundles and trunks (tables above).

### The kit's LVS deck compared no devices

Cause: the deck's reader takes only element lines as devices. `spice/ring.sp`, written for ngspice, calls every kit device on an x line, which the deck read as a call of a subcircuit it does not have. Its schematic therefore held subcircuit calls and not one device, and the comparison failed whatever the layout. The earlier note named the tie devices and the turned HBTs, which the deck's extracted netlist shows, but the comparison had nothing to match them against. Fix: `layout/cdl.py` writes the CDL that the deck compares.

### Devices turned by 90°

Cause: against the CDL, the square failed only on its turned sides. The deck takes an npn13G2's we from its emitter's extent in x and le from y, and a MIM's w and l the same way, so the HBTs of stages 2 and 4 came out with we = 0.9 um and le = 0.07 um, and the 24 MIMs of those sides that are not square with w and l exchanged. Fix: the column, in which no cell is turned.

### Tap texts

Cause: every ptap1 and ntap1 carried its PCell's `sub!` or `well` text, so the kit's deck extracted 35 ntap1 and one merged ptap1 that neither `spice/ring.sp` nor signoff's LVS holds. Fix: `ring.py` deletes those texts, and the ties are plain taps for both decks.

### Full-height tracks

Cause: the first column ran every track the whole height of the column (106 um, stages in the order 1 to 4) at 0.6 um from its shields, and the taps carried 42.5 to 44.4 fF, 8 to 9 fF over the square's. Fix: stage 4 above stage 3, so no tap spans more than two slices and every track is 69.75 um long, with the shields 1.2 um away. The taps now carry 34.6 to 36.0 fF, close enough to the square's that the band plan holds.

### Equal tracks into the periphery

Cause: the first equal-length tracks took all their extra length at the lower end, and tap 3's reached down into the periphery's channel, where signoff's LVS found p3 shorted to n3, vcc, vdd and vss. Fix: a track's extra goes below only as far as the lowest track has to reach, and the rest above.

### Node bars beside the next slice's bias lines

Cause: each node block's TopMetal1 bar ran 1.6 um below the bias lines of the slice above, so taps 2 to 4 coupled 1.0 fF to ibias that taps 1, at the top, did not, and p1 carried 1 fF less than p2. Fix: a vss line under each bundle and above slice 1. The spread between p1 and p2 is now 0.36 fF.

### The n dummy's collector left open

Cause: the two dummy halves are translated copies, not mirror images, but the n half's supply lines were drawn to where a mirrored half would have its pins, and signoff's LVS found its collector on a net of its own. Fix: each half's lines start from its own pins.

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
