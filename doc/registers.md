# Control registers

The control logic (`rtl/sscg_ctrl.sv`) is reached through a 32-bit APB slave on ref_clk. Reads and most writes complete in one access phase. A write to `NDIV` or `DEPTH` takes two wait states (`pready` low for the first two cycles of the access phase) while the spread check of the new value runs from registers, and `pslverr` is valid with `pready`, as APB defines. Addresses are byte addresses of 32-bit words, and bits not listed read 0.

A write is checked before it is taken. A write that would put an illegal value in a register, that sets a reserved bit, or that goes to a read-only or unmapped address is refused: the register keeps its old value, `pslverr` is asserted in the access phase, and the sticky `ERROR` bit in `STATUS` is set. A read of an unmapped address returns 0 with `pslverr`.

## Map

| Address | Register | Field | Bits | Reset | Access | Meaning | Legal values |
|---|---|---|---|---|---|---|---|
| 0x00 | `CTRL` | `ENABLE` | 0 | 0 | RW | 1 starts the start-up sequence, 0 stops it, parks the PLL (bias, ring and pump off) and abandons a band search or monitor measurement in progress | 0, 1 |
| | | `SPREAD` | 1 | 1 | RW | down-spread on once the loop has locked | 0, 1 |
| | | `DRIFT` | 2 | 1 | RW | drift tracking on once the loop has locked | 0, 1 |
| | | `MANUAL` | 3 | 0 | RW | skip band search and take the codes in `CODES` | 0, 1 |
| | | `IRQ_EN` | 4 | 1 | RW | `irq` follows `LOCK_LOST` | 0, 1 |
| | | `MON_START` | 8 | 0 | W1 | starts a monitor measurement at the next triangle period, reads 0 | 0, 1 |
| | | reserved | 31:9, 7:5 | 0 | | | 0 |
| 0x04 | `NDIV` | `FRAC` | 23:0 | 0 | RW | fractional part of N, in units of 2^-24 | any |
| | | `NINT` | 28:24 | 24 | RW | integer part of N | 19 to 27, and N less the spread peak at least 19.0 |
| | | reserved | 31:29 | 0 | | | 0 |
| 0x08 | `DEPTH` | `STEP` | 11:0 | 1007 | RW | fraction step of the triangle each reference cycle, in 2^-24; the spread peak is 2000 × STEP × 2^-24 below N | peak at most 1 % of N (STEP × 200000 ≤ N × 2^24, so STEP ≤ 2013 at N = 24) and N less the peak at least 19.0 |
| | | reserved | 31:12 | 0 | | | 0 |
| 0x0C | `CODES` | `BAND` | 4:0 | 16 | RW | coarse code for `MANUAL`; reads the code in use | 0 to 31 |
| | | `FINE` | 12:8 | 16 | RW | fine code for `MANUAL` and the start of drift tracking; reads the code in use | 0 to 31 |
| | | reserved | 31:13, 7:5 | 0 | | | 0 |
| 0x10 | `STATUS` | `LOCKED` | 0 | 0 | RO | the last two lock windows were good (each of 128 cycles counted exactly one div_clk edge) | |
| | | `LOCK_LOST` | 1 | 0 | W1C | a window after lock did not count 128 | write 1 to clear |
| | | `CAL_FAIL` | 2 | 0 | RO | band search or the lock wait failed; cleared by `ENABLE` = 0 | |
| | | `ERROR` | 3 | 0 | W1C | a write was refused | write 1 to clear |
| | | `MON_DONE` | 4 | 0 | W1C | a monitor measurement has finished | write 1 to clear |
| | | `MON_BUSY` | 5 | 0 | RO | a monitor measurement is running | |
| | | `STATE` | 11:8 | 0 | RO | sequencer state (table below) | |
| | | reserved | 31:12, 7:6 | 0 | | | 0 |
| 0x14 | `SEARCH` | `COUNT` | 9:0 | 0 | RO | div_clk count of the chosen band over 256 reference cycles (256 on target), from the last search that finished | |
| | | `CODE` | 20:16 | 16 | RO | band chosen by the last search that finished | |
| 0x18 | `MON_COUNT` | | 31:0 | 0 | RO | mon_clk cycles over 64 triangle periods (256000 reference cycles); f_vco = MON_COUNT × 15.625 kHz | |
| 0x1C | `MON_CORR` | | 31:0 | 0 | RO | Σ c_k G_k over the same cycles, two's complement, with G_k = 1000 × g_k | |

Writes to `STATUS` with bits other than 1, 3 and 4 set, and every write to `SEARCH`, `MON_COUNT` and `MON_CORR`, are refused.

## Spread and the monitor

With N = 24.000 and `STEP` = 1007 the divide ratio falls from 24.000 to 23.880 and back over 4000 reference cycles, a down-spread of 0.500 %. The triangle restarts at N whenever spread is switched on. A new `STEP` is taken at the start of the next period, so every period is a whole triangle that ends at N, while a new `NDIV` moves the ratio at once.

The monitor reports raw sums, and the depth is found from them as

depth = 6 × MON_CORR / (1000 × MON_COUNT)

where g_k = G_k / 1000 is the triangle that the profile holds, +1 at the top of the spread (N itself) and −1 at its bottom, with zero mean over a period. For the example above a locked loop reads MON_COUNT ≈ 191520 (2.9925 GHz) and MON_CORR ≈ 160000, a depth of 0.0050.

A measurement needs the triangle running, which it does from PRESET on. Clearing `ENABLE` abandons a measurement that is running or waiting for its first period: `MON_BUSY` falls, `MON_DONE` stays low, and `MON_COUNT` and `MON_CORR` keep the last finished result. A `MON_START` written while `ENABLE` is 0 waits for the first period of the next start-up, which begins in PRESET while band search is still stepping the ring, so software should start a measurement once `LOCKED` reads 1.

## Sequencer states

| STATE | Name | Outputs |
|---|---|---|
| 0 | `IDLE` | everything off, `preset` asserted |
| 1 | `BIAS` | `bias_en`, 128 cycles |
| 2 | `PRESET` | `ring_en`, vtune held at vmid, 64 cycles |
| 3 | `SEARCH` | band search, pump off |
| 4 | `CLOSE` | `preset` released, pump on |
| 5 | `LOCK_WAIT` | wait for `LOCKED`, at most 8192 cycles |
| 6 | `RUN` | spread and drift tracking as set in `CTRL` |
| 7 | `FAIL` | `cal_fail`, pump off, vtune held at vmid |

Clearing `ENABLE` sends the sequencer to IDLE from any state, and setting it again starts the whole sequence afresh. Band search is held in reset whenever the sequencer is outside PRESET and SEARCH, so a restart during calibration (for example `ENABLE` cleared 300 cycles into SEARCH and set again two cycles later) runs a whole new search of 1376 cycles. A search cut short this way leaves `SEARCH` as it was, with the result of the last search that finished (or its reset values), until the new one finishes. `SEARCH` never shows the band under trial, which `CODES.BAND` reads while a search runs.

## Band search, lock and drift tracking

Band search counts div_clk over 128 reference cycles at each of its five steps, after 32 cycles of settling, and keeps a bit when the ring runs fast (more than 128 counts). One count over 128 cycles is 0.78 %, a quarter of a 3 % band, which is enough to steer the search but too coarse to pick the better of two neighbouring bands. The result c and its slower neighbour c + 1 are therefore counted again over 256 cycles (0.39 % a count), and the one nearer to 256 is kept. That leaves vtune within about 1.9 % of its centre (0.46 to 0.69 V at 450 MHz/V) and adds 2 µs to the search. `CAL_FAIL` is raised when the kept count misses 256 by more than 4 (1.56 %, about half a band), and the whole search takes 1376 cycles (11 µs).

The lock detector samples the div_clk count on the falling edge of ref_clk. A window of 128 cycles is good when it counts exactly 128 and every cycle in it counts exactly one. Two good windows in a row assert `LOCKED`, and any window after that which is not good sets `LOCK_LOST`. The lock wait gives up after 8192 cycles (65.5 µs).

Drift tracking synchronises the vwin flags and steps `FINE` by one when a flag has been held for 32 consecutive cycles: down on `hi` (the ring is slow for its code, so we take capacitance out) and up on `lo`. It then ignores the flags for 512 cycles while the loop takes up the step.
