"""Cases of the logic bench: sscg_ctrl under Verilator, alone and around the phase-domain model."""

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from tests.logic import streams
from tests.logic.apb import (CAL_FAIL, CODES, CTRL, DEPTH, DRIFT, ENABLE, ERROR, IRQ_EN, LOCK_LOST,
                             LOCKED, MANUAL, MON_BUSY, MON_CORR, MON_COUNT, MON_DONE, MON_START,
                             NDIV, SEARCH, SPREAD, STATUS, Apb, ndiv)
from tests.logic.checks import Checks

FREF = 125e6
PERIOD_PS = 8000
MON_CYCLES = 64 * 4000


async def reset(dut):
    """Clock, quiet inputs and a reset released between edges; returns the APB master."""
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    apb = Apb(dut)
    for name in ("div_clk", "mon_clk", "vtune_hi", "vtune_lo"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 4)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    return apb


def signed32(value):
    return value - (1 << 32) if value & (1 << 31) else value


# registers

@cocotb.test()
async def registers(dut):
    checks = Checks("registers", dut._log)
    apb = await reset(dut)

    resets = {CTRL: SPREAD | DRIFT | IRQ_EN, NDIV: ndiv(24.0), DEPTH: 1007, CODES: 0x1010,
              STATUS: 0, SEARCH: 16 << 16, MON_COUNT: 0, MON_CORR: 0}
    for address, expected in resets.items():
        value, error = await apb.read(address)
        checks.check(f"reset_{address:02x}", value == expected and not error,
                     f"read {value:#x}, expected {expected:#x}, pslverr {error}")

    async def error_flag():
        return bool((await apb.read(STATUS))[0] & ERROR)

    async def legal(name, address, data, expected=None):
        error = await apb.write(address, data)
        value, _ = await apb.read(address)
        expected = data if expected is None else expected
        flagged = await error_flag()
        checks.check(f"legal_{name}", not error and value == expected and not flagged,
                     f"wrote {data:#x}, read {value:#x}, pslverr {error}, ERROR {flagged}")

    async def illegal(name, address, data):
        # STATUS holds ERROR itself
        mask = ~ERROR if address == STATUS else ~0
        before, _ = await apb.read(address)
        error = await apb.write(address, data)
        after, _ = await apb.read(address)
        flagged = await error_flag()
        checks.check(f"illegal_{name}", error and (after & mask) == (before & mask) and flagged,
                     f"wrote {data:#x}, pslverr {error}, {before:#x} -> {after:#x}, ERROR {flagged}")
        await apb.write(STATUS, ERROR)

    # bus timing: a write to NDIV or DEPTH waits two cycles for its spread check
    for name, address, data in (("ctrl", CTRL, SPREAD | DRIFT | IRQ_EN), ("ndiv", NDIV, ndiv(24.0)),
                                ("depth", DEPTH, 1007), ("codes", CODES, 0x1010), ("status", STATUS, 0)):
        await apb.write(address, data)
        write_waits = apb.waits
        await apb.read(address)
        expected = 2 if address in (NDIV, DEPTH) else 0
        checks.check(f"wait_states_{name}", write_waits == expected and apb.waits == 0,
                     f"write {write_waits}, read {apb.waits} wait states, expected {expected} and 0")

    # control
    await legal("ctrl_all_off", CTRL, 0)
    await legal("ctrl_options", CTRL, SPREAD | DRIFT | MANUAL | IRQ_EN)
    await illegal("ctrl_reserved_bit", CTRL, 1 << 5)
    await illegal("ctrl_high_bits", CTRL, 0x8000_0000)

    # divide ratio
    await legal("ndiv_19_5", NDIV, ndiv(19.5))
    await legal("ndiv_27_99", NDIV, ndiv(27.99))
    await legal("ndiv_23_88", NDIV, ndiv(23.88))
    await illegal("ndiv_18", NDIV, ndiv(18.5))
    await illegal("ndiv_28", NDIV, ndiv(28.0))
    await illegal("ndiv_19_spread_below_19", NDIV, ndiv(19.05))
    await illegal("ndiv_reserved", NDIV, ndiv(24.0) | (1 << 29))
    await legal("ndiv_24", NDIV, ndiv(24.0))

    # depth: 2013 is the largest step within 1 % at N = 24
    await legal("depth_1pct", DEPTH, 2013)
    await legal("ndiv_1pct_edge", NDIV, 2013 * 200000)
    await illegal("ndiv_1pct_under", NDIV, 2013 * 200000 - 1)
    await legal("ndiv_24_again", NDIV, ndiv(24.0))
    await illegal("depth_over_1pct", DEPTH, 2014)
    await illegal("depth_reserved", DEPTH, 0x1000)
    await legal("depth_zero", DEPTH, 0)
    await legal("depth_default", DEPTH, 1007)
    await legal("ndiv_19_2", NDIV, ndiv(19.2))
    await illegal("depth_below_19", DEPTH, 1700)
    # below N = 19.19 the 19.0 bound binds: STEP = 838 allows N down to 19 + 1676000 x 2^-24
    await legal("depth_838", DEPTH, 838)
    await legal("ndiv_floor_edge", NDIV, (19 << 24) | 1676000)
    await illegal("ndiv_floor_under", NDIV, (19 << 24) | 1675999)
    await illegal("depth_floor_over", DEPTH, 839)
    await legal("ndiv_back_24", NDIV, ndiv(24.0))
    await legal("depth_back_default", DEPTH, 1007)

    # codes: CODES reads the codes in use, so the band shows in MANUAL and the fine code
    # once it is loaded at the start of a sequence
    await apb.write(CTRL, MANUAL)
    await legal("codes_top", CODES, 0x1F1F, expected=0x101F)
    await apb.write(CTRL, ENABLE | MANUAL)
    await ClockCycles(dut.clk, 4)
    value, _ = await apb.read(CODES)
    checks.check("codes_on_ports", int(dut.band.value) == 31 and int(dut.fine.value) == 31
                 and value == 0x1F1F, f"band {int(dut.band.value)}, fine {int(dut.fine.value)}, read {value:#x}")
    await apb.write(CTRL, MANUAL)
    await legal("codes_zero", CODES, 0x0000, expected=0x1F00)
    await illegal("codes_reserved", CODES, 0x0020)
    await illegal("codes_high", CODES, 0x2000)
    await apb.write(CODES, 0x1010)
    await apb.write(CTRL, SPREAD | DRIFT | IRQ_EN)

    # status: W1C bits only
    error = await apb.write(STATUS, LOCK_LOST | ERROR | MON_DONE)
    checks.check("legal_status_w1c", not error, f"pslverr {error}")
    await illegal("status_locked_bit", STATUS, LOCKED)
    await illegal("status_cal_fail_bit", STATUS, CAL_FAIL)
    await apb.write(STATUS, 1 << 3)
    checks.check("error_cleared", not await error_flag())

    # read-only and unmapped
    for address in (SEARCH, MON_COUNT, MON_CORR):
        await illegal(f"read_only_{address:02x}", address, 1)
    error = await apb.write(0x40, 1)
    checks.check("unmapped_write", error and await error_flag(), f"pslverr {error}")
    await apb.write(STATUS, ERROR)
    value, error = await apb.read(0x40)
    checks.check("unmapped_read", error and value == 0, f"pslverr {error}, read {value:#x}")
    checks.close()


# monitor against streams of known frequency and depth

async def drive_edges(dut, times_s, levels, start_ps):
    now = start_ps
    for when, level in zip(np.rint(np.asarray(times_s) * 1e12).astype(np.int64), levels):
        if when > now:
            await Timer(int(when - now), unit="ps")
            now = int(when)
        dut.mon_clk.value = int(level)


async def monitor_run(dut, apb, checks, name, n_top, depth, phase, scale=1.0):
    """One measurement on a stream that follows the profile's own triangle from a period start."""
    await RisingEdge(dut.profile.period_start)
    start_ps = int(cocotb.utils.get_sim_time(unit="ps"))
    cycles = MON_CYCLES + 3 * 4000
    theta = streams.vco_cycles(n_top, depth, cycles) * scale
    times, levels = streams.mon_edges(theta, FREF, phase, start_s=start_ps * 1e-12)
    driver = cocotb.start_soon(drive_edges(dut, times, levels, start_ps))
    await ClockCycles(dut.clk, 100)
    await apb.write(CTRL, ENABLE | MANUAL | MON_START)
    for _ in range(80):
        await ClockCycles(dut.clk, 4000)
        status, _ = await apb.read(STATUS)
        if status & MON_DONE:
            break
    driver.cancel()
    count, _ = await apb.read(MON_COUNT)
    corr = signed32((await apb.read(MON_CORR))[0])
    await apb.write(STATUS, MON_DONE)

    # the stream's own truth over the measured periods (the measurement began one period in)
    counts = streams.cycle_counts(times, levels, FREF, cycles, start_s=start_ps * 1e-12)
    measured_counts = counts[4000:4000 + MON_CYCLES]
    true_ghz = (theta[4000 + MON_CYCLES] - theta[4000]) * FREF / MON_CYCLES / 1e9
    true_depth = depth / (1 - depth / 2)
    if not status & MON_DONE:
        checks.check(f"{name}_done", False, "no MON_DONE after 80 periods")
        return
    ghz = count * 15.625e3 / 1e9
    depth_read = 6 * corr / (1000 * count) if count else float("nan")
    old = streams.window_depth(measured_counts)
    checks.check(f"{name}_frequency", abs(ghz / true_ghz - 1) < 1e-4,
                 f"{ghz:.6f} GHz read, {true_ghz:.6f} GHz true")
    checks.check(f"{name}_depth", abs(depth_read - true_depth) < 2e-4,
                 f"{100 * depth_read:.4f} % read, {100 * true_depth:.4f} % true")
    if depth > 0:
        checks.check(f"{name}_old_formula_misses", abs(old - true_depth) > 1e-3,
                     f"window formula {100 * old:.4f} % on the same stream")
    dut._log.info("%s: count %d, corr %d, window formula %.4f %%", name, count, corr, 100 * old)


@cocotb.test()
async def monitor(dut):
    checks = Checks("monitor", dut._log)
    apb = await reset(dut)
    # manual codes and no div_clk: the sequencer parks in FAIL with the profile running
    await apb.write(CTRL, ENABLE | MANUAL)
    await monitor_run(dut, apb, checks, "steady_3100", 24.0, 0.0, 0.41, scale=3.1e9 / 3.0e9)
    await monitor_run(dut, apb, checks, "spread_0p50", 24.0, 0.005, 0.0)
    await monitor_run(dut, apb, checks, "spread_0p40", 24.0, 0.004, 0.77)
    checks.close()


@cocotb.test()
async def monitor_restart(dut):
    # a measurement cut by clearing ENABLE ten periods in must end without MON_DONE,
    # and the next one must read the stream alone
    checks = Checks("monitor_restart", dut._log)
    apb = await reset(dut)
    await apb.write(CTRL, ENABLE | MANUAL)
    await RisingEdge(dut.profile.period_start)
    start_ps = int(cocotb.utils.get_sim_time(unit="ps"))
    theta = streams.vco_cycles(24.0, 0.0, 12 * 4000) * 3.1 / 3.0
    times, levels = streams.mon_edges(theta, FREF, 0.2, start_s=start_ps * 1e-12)
    driver = cocotb.start_soon(drive_edges(dut, times, levels, start_ps))
    await ClockCycles(dut.clk, 100)
    await apb.write(CTRL, ENABLE | MANUAL | MON_START)
    await ClockCycles(dut.clk, 10 * 4000)
    before, _ = await apb.read(STATUS)
    await apb.write(CTRL, MANUAL)
    await apb.write(CTRL, ENABLE | MANUAL)
    await ClockCycles(dut.clk, 300)
    after, _ = await apb.read(STATUS)
    driver.cancel()
    checks.check("restart_busy_before", before & MON_BUSY and not before & MON_DONE,
                 f"STATUS {before:#x} ten periods in")
    checks.check("restart_abandoned", not after & (MON_BUSY | MON_DONE),
                 f"STATUS {after:#x} 300 cycles after the restart")
    await monitor_run(dut, apb, checks, "after_restart", 24.0, 0.005, 0.6)
    checks.close()


# around the phase-domain model

RUN_WORD = ENABLE | SPREAD | DRIFT | IRQ_EN
START_CYCLE = 2
PUMP_LOW, PUMP_HIGH = 0.35, 0.80
SEARCH_STATE = 3
LOCK_WAIT_STATE = 5
RUN_STATE = 6
# five steps of 32 + 128 cycles and two of 32 + 256
SEARCH_CYCLES = 1376


def fit_measured(**changes):
    """The fit measured at tt (tests/cases/logic_fit_tt.json), with changes."""
    import dataclasses
    from tests.logic.fixture import load_fit
    return dataclasses.replace(load_fit(), **changes)


async def closed_loop(dut, fit, cycles, word=RUN_WORD, **options):
    """One run of the harness from reset; returns the harness and its extra results."""
    from model.harness import Case, Harness
    case = Case(fit=fit.to_json(), cycles=cycles, writes=[(START_CYCLE, CTRL, word)], **options)
    harness = Harness(dut, fit, case)
    await harness.start()
    extra = await harness.run(cycles)
    return harness, extra


def lost_count(harness):
    """Loss-of-lock events that the harness counted and cleared (a list of cycles, or a count)."""
    events = harness.lost_events
    return len(events) if isinstance(events, (list, tuple)) else int(events)


def first_lock(record):
    locked = np.asarray(record["locked"])
    where = np.flatnonzero(locked)
    return int(where[0]) if where.size else None


def net_slips(harness, after_cycle):
    """Divider edges minus reference edges from after_cycle to the end: 0 with no slip."""
    edges = np.asarray(harness.div_edges)
    period = 1 / harness.fit.fref
    end = harness.cycle_index
    inside = edges[(edges >= (after_cycle - 0.5) * period) & (edges < (end - 0.5) * period)]
    return int(inside.size - (end - after_cycle))


def window_means(values, start, size=128):
    """Means of whole windows of `size` cycles from start: the lock point without the ripple."""
    values = np.asarray(values[start:], dtype=float)
    whole = values.size // size
    if whole == 0:
        raise ValueError("no whole window to average")
    return values[:whole * size].reshape(whole, size).mean(axis=1)


def pump_range_check(checks, name, vtune, start):
    means = window_means(vtune, start)
    samples = np.asarray(vtune[start:])
    checks.check(f"{name}_vtune_in_pump_range", means.min() >= PUMP_LOW and means.max() <= PUMP_HIGH,
                 f"128-cycle means of vtune {means.min():.3f} to {means.max():.3f} V "
                 f"(samples {samples.min():.3f} to {samples.max():.3f} V)")


def lock_checks(checks, harness, name, expect_band=None, limit_cycles=4000):
    record = harness.record
    lock = first_lock(record)
    checks.check(f"{name}_locks", lock is not None and lock < limit_cycles,
                 f"locked at cycle {lock}" + (f" ({(lock - START_CYCLE) * 8e-3:.2f} us)" if lock else ""))
    fail = np.flatnonzero(record["cal_fail"])
    checks.check(f"{name}_no_cal_fail", fail.size == 0,
                 f"cal_fail from cycle {fail[0]}" if fail.size else "cal_fail stayed low")
    if lock is None:
        return None
    vtune = float(window_means(record["vtune"], lock)[0])
    checks.check(f"{name}_vtune_at_lock", 0.43 <= vtune <= 0.72, f"vtune {vtune:.3f} V over the first window in lock")
    band = int(record["band"][lock])
    if expect_band is not None:
        checks.check(f"{name}_band", band in expect_band, f"band {band}, expected one of {sorted(expect_band)}")
    pump_range_check(checks, name, record["vtune"], lock)
    checks.check(f"{name}_no_loss", lost_count(harness) == 0 and not any(record["lock_lost"][lock:]),
                 f"{lost_count(harness)} loss-of-lock events")
    checks.check(f"{name}_no_slip", net_slips(harness, lock) == 0, f"net slips {net_slips(harness, lock)}")
    return lock


@cocotb.test()
async def normal_start(dut):
    checks = Checks("normal_start", dut._log)
    fit = fit_measured()
    harness, _ = await closed_loop(dut, fit, 6000)
    target = np.abs(np.asarray(fit.band_hz) - 24 * FREF)
    best = set(np.flatnonzero(target <= np.sort(target)[1]).tolist())
    lock = lock_checks(checks, harness, "normal", expect_band=best)
    record = harness.record
    if lock is not None:
        words = np.asarray(record["p"][lock + 400:]) + 16
        mean = words.mean()
        checks.check("normal_spread_mean_ratio", abs(mean - 23.94) < 0.01, f"mean ratio {mean:.4f}")
        checks.check("normal_modulus_range", words.min() >= 20 and words.max() <= 28,
                     f"modulus {words.min()} to {words.max()}")
    dut._log.info("cold lock at cycle %s", lock)
    checks.close()


async def state_trace(dut, trace):
    """(sequencer state, ENABLE) at every rising edge of clk."""
    while True:
        await RisingEdge(dut.clk)
        trace.append((int(dut.state_code.value), int(dut.enable.value)))


def stretches(trace, state):
    """(first cycle, length) of every run of `state` in the trace."""
    found = []
    for index, (value, _) in enumerate(trace):
        if value == state and (index == 0 or trace[index - 1][0] != state):
            found.append([index, 0])
        if value == state:
            found[-1][1] += 1
    return [tuple(item) for item in found]


@cocotb.test()
async def restart_in_search(dut):
    # ENABLE cleared 300 cycles into band search and set again two cycles later
    from model.harness import Case, Harness
    checks = Checks("restart_in_search", dut._log)
    fit = fit_measured()
    cycles = 6000
    harness = Harness(dut, fit, Case(fit=fit.to_json(), cycles=cycles))
    await harness.start()
    trace = []
    tracer = cocotb.start_soon(state_trace(dut, trace))
    while harness.cycle_index < START_CYCLE:
        await harness.cycle()
    await harness.write(CTRL, RUN_WORD)
    for _ in range(1000):
        if int(dut.state_code.value) == SEARCH_STATE:
            break
        await harness.cycle()
    entered = harness.cycle_index
    while harness.cycle_index < entered + 300:
        await harness.cycle()
    await harness.write(CTRL, RUN_WORD & ~ENABLE)
    await harness.write(CTRL, RUN_WORD)
    await harness.run(cycles)
    tracer.cancel()

    searches = stretches(trace, SEARCH_STATE)
    low = [index for index, (_, enable) in enumerate(trace) if not enable]
    low_after = [index for index in low if index > searches[0][0]] if searches else []
    checks.check("restart_stimulus", len(searches) >= 2 and 299 <= searches[0][1] <= 303
                 and len(low_after) == 2 and low_after[1] == low_after[0] + 1,
                 f"SEARCH stretches {searches}, ENABLE low {len(low_after)} cycles after the first")
    checks.check("restart_full_search", len(searches) >= 2 and searches[1][1] >= SEARCH_CYCLES,
                 f"second search {searches[1][1] if len(searches) >= 2 else None} cycles, "
                 f"a whole search {SEARCH_CYCLES}")
    target = np.abs(np.asarray(fit.band_hz) - 24 * FREF)
    best = set(np.flatnonzero(target <= np.sort(target)[1]).tolist())
    lock_checks(checks, harness, "restart", expect_band=best)
    checks.close()


@cocotb.test()
async def search_readback(dut):
    # SEARCH read 100, 500, 900 and 1300 cycles into a first search and into a
    # second one after a restart, and once each search has finished
    from model.harness import Case, Harness
    checks = Checks("search_readback", dut._log)
    fit = fit_measured()
    harness = Harness(dut, fit, Case(fit=fit.to_json(), cycles=8000))
    await harness.start()
    while harness.cycle_index < START_CYCLE:
        await harness.cycle()
    await harness.write(CTRL, RUN_WORD)
    points = (100, 500, 900, 1300)

    async def wait_for(state, limit=3000):
        for _ in range(limit):
            if int(dut.state_code.value) == state:
                return harness.cycle_index
            await harness.cycle()
        return None

    async def search_reads(entered):
        found = []
        for point in points:
            while harness.cycle_index < entered + point:
                await harness.cycle()
            trial = int(dut.band.value)
            value = await harness.read(SEARCH)
            found.append((trial, (value >> 16) & 0x1F, value & 0x3FF))
        return found

    def shown(reads):
        return ", ".join(f"trial {trial} read {code}/{count}" for trial, code, count in reads)

    entered = await wait_for(SEARCH_STATE)
    first = await search_reads(entered) if entered is not None else []
    checks.check("first_search_reads_reset", first and all((code, count) == (16, 0) for _, code, count in first),
                 shown(first))
    closed = await wait_for(LOCK_WAIT_STATE)
    value = await harness.read(SEARCH)
    result = ((value >> 16) & 0x1F, value & 0x3FF)
    in_use = int(dut.band.value)
    checks.check("first_result", closed is not None and result[0] == in_use and abs(result[1] - 256) <= 4,
                 f"SEARCH {result[0]}/{result[1]}, band in use {in_use}")

    await wait_for(RUN_STATE)
    await harness.write(CTRL, RUN_WORD & ~ENABLE)
    await harness.write(CTRL, RUN_WORD)
    entered = await wait_for(SEARCH_STATE)
    second = await search_reads(entered) if entered is not None else []
    checks.check("second_search_reads_last_result", second and all((code, count) == result
                                                                   for _, code, count in second),
                 shown(second))
    checks.check("second_search_steps_band", any(trial != result[0] for trial, _, _ in second),
                 "a trial band differs from the result read" if second else "no second search")
    closed = await wait_for(LOCK_WAIT_STATE)
    value = await harness.read(SEARCH)
    in_use = int(dut.band.value)
    checks.check("second_result", closed is not None and (value >> 16) & 0x1F == in_use,
                 f"SEARCH {(value >> 16) & 0x1F}/{value & 0x3FF}, band in use {in_use}")
    checks.close()


async def profile_trace(dut, samples):
    """(phase, STEP, ratio taken by the modulator) after every rising edge of clk."""
    profile = dut.profile
    while True:
        await FallingEdge(dut.clk)
        samples.append((int(profile.phase.value), int(profile.step.value),
                        (int(profile.mod_int.value) << 24) | int(profile.mod_frac.value)))


def triangle_misses(samples, ratio):
    """Samples whose ratio is not N - STEP x ramp of the cycle before, with STEP taken at each period start."""
    held, misses, steps = None, [], set()
    for k in range(2, len(samples)):
        phase = samples[k - 1][0]
        if phase == 0:
            held = samples[k - 2][1]
        if held is None:
            continue
        ramp = phase if phase <= 2000 else 4000 - phase
        steps.add(held)
        if samples[k][2] != ratio - held * ramp:
            misses.append(k)
    return misses, steps


@cocotb.test()
async def profile_triangle(dut):
    # the ratio that the modulator takes, cycle by cycle, over three triangle periods
    # with a DEPTH write in the middle of the first
    from model.harness import Case, Harness
    checks = Checks("profile_triangle", dut._log)
    fit = fit_measured()
    harness = Harness(dut, fit, Case(fit=fit.to_json(), cycles=20000))
    await harness.start()
    while harness.cycle_index < START_CYCLE:
        await harness.cycle()
    await harness.write(CTRL, RUN_WORD)
    for _ in range(6000):
        if int(dut.state_code.value) == RUN_STATE:
            break
        await harness.cycle()
    samples = []
    tracer = cocotb.start_soon(profile_trace(dut, samples))
    for _ in range(6000):
        await harness.cycle()
    phase_at_write = int(dut.profile.phase.value)
    await harness.write(DEPTH, 806)
    for _ in range(9000):
        await harness.cycle()
    tracer.cancel()

    misses, steps = triangle_misses(samples, ndiv(24.0))
    checks.check("triangle_write_mid_period", 1000 <= phase_at_write <= 3000 and steps == {1007, 806},
                 f"DEPTH written at phase {phase_at_write}, steps in force {sorted(steps)}")
    checks.check("triangle_exact", len(samples) > 14000 and not misses,
                 f"{len(misses)} of {len(samples)} cycles off N - STEP x ramp"
                 + (f", first at sample {misses[0]}" if misses else ""))
    checks.check("triangle_locked", int(dut.locked.value) == 1 and lost_count(harness) == 0,
                 f"locked {int(dut.locked.value)}, {lost_count(harness)} loss-of-lock events")
    checks.close()


@cocotb.test()
async def band_edge(dut):
    # bands 3 % apart with a 6 % tuning range (exactly 3 % overlap), 3.0 GHz halfway between 15 and 16
    checks = Checks("band_edge", dut._log)
    bands = [24 * FREF * 1.03 ** (15.5 - code) for code in range(32)]
    gains = [0.06 * f / (PUMP_HIGH - PUMP_LOW) for f in bands]
    fit = fit_measured(band_hz=bands, gain_hz_per_v=gains)
    harness, _ = await closed_loop(dut, fit, 6000)
    lock_checks(checks, harness, "edge", expect_band={15, 16})
    checks.close()


@cocotb.test()
async def kvco_high(dut):
    checks = Checks("kvco_high", dut._log)
    base = fit_measured()
    fit = fit_measured(gain_hz_per_v=[1.3 * gain for gain in base.gain_hz_per_v])
    harness, _ = await closed_loop(dut, fit, 6000)
    lock_checks(checks, harness, "kvco_high")
    checks.close()


async def no_band(dut, name, scale):
    checks = Checks(name, dut._log)
    base = fit_measured()
    fit = fit_measured(band_hz=[scale * f for f in base.band_hz],
                      gain_hz_per_v=[scale * g for g in base.gain_hz_per_v])
    harness, _ = await closed_loop(dut, fit, 4000)
    record = harness.record
    fail = np.flatnonzero(record["cal_fail"])
    checks.check(f"{name}_cal_fail", fail.size > 0, f"cal_fail from cycle {fail[0] if fail.size else None}")
    checks.check(f"{name}_ends_parked", fail.size > 0 and record["cal_fail"][-1] == 1
                 and record["cp_en"][-1] == 0 and record["preset"][-1] == 1,
                 f"end: cal_fail {record['cal_fail'][-1]}, cp_en {record['cp_en'][-1]}, preset {record['preset'][-1]}")
    checks.check(f"{name}_never_locked", not any(record["locked"]), "locked stayed low")
    checks.close()


@cocotb.test()
async def no_band_slow(dut):
    # the fastest band at 2.7 GHz
    await no_band(dut, "no_band_slow", 2.7e9 / fit_measured().band_hz[0])


@cocotb.test()
async def no_band_fast(dut):
    # the slowest band at 3.3 GHz
    await no_band(dut, "no_band_fast", 3.3e9 / fit_measured().band_hz[-1])


def step_directions(record, begin):
    """Fine steps from begin, each with the mean vtune over the 32 cycles before it."""
    fine = np.asarray(record["fine"])
    vtune = np.asarray(record["vtune"])
    steps = []
    for index in np.flatnonzero(np.diff(fine[begin:])) + begin + 1:
        before = float(vtune[max(begin, index - 40):index - 4].mean())
        steps.append((int(index), int(fine[index] - fine[index - 1]), before))
    return steps


async def ramp(dut, name, first, last, gain_scale=1.0, expect_steps=False):
    """165 C in 200 us after lock, with spread and drift tracking on."""
    checks = Checks(name, dut._log)
    base = fit_measured()
    fit = fit_measured(gain_hz_per_v=[gain_scale * gain for gain in base.gain_hz_per_v])
    start_s, end_s = 28e-6, 228e-6
    cycles = int(round(end_s * FREF)) + 500
    harness, _ = await closed_loop(dut, fit, cycles,
                                   temperature=[(0.0, first), (start_s, first), (end_s, last)])
    record = harness.record
    lock = first_lock(record)
    begin = int(round(start_s * FREF))
    checks.check(f"{name}_locked_before_ramp", lock is not None and lock < begin, f"locked at {lock}")
    steps = step_directions(record, lock or begin)
    centre = (fit.vwin_lo + fit.vwin_hi) / 2
    wrong = [step for step in steps if step[1] != (-1 if step[2] > centre else 1)]
    wanted = -1 if last > first else 1
    along = sum(1 for step in steps if step[1] == wanted)
    checks.check(f"{name}_fine_steps_recentre", not wrong,
                 f"{len(steps)} steps, {along} along the drift; against vtune: "
                 + (", ".join(f"{d:+d} at {v:.3f} V" for _, d, v in wrong) or "none"))
    if expect_steps:
        checks.check(f"{name}_drift_tracked", along >= 1, f"{along} steps along the drift")
    pump_range_check(checks, name, record["vtune"], begin)
    checks.check(f"{name}_no_loss", lost_count(harness) == 0 and not any(record["lock_lost"][begin:]),
                 f"{lost_count(harness)} loss-of-lock events")
    if lock is not None:
        checks.check(f"{name}_no_slip", net_slips(harness, lock) == 0, f"net slips {net_slips(harness, lock)}")
    checks.close()


@cocotb.test()
async def ramp_up(dut):
    await ramp(dut, "ramp_up", -40.0, 125.0)


@cocotb.test()
async def ramp_up_low_kvco(dut):
    # Kvco 30 % low, so the same drift moves vtune further
    await ramp(dut, "ramp_up_low_kvco", -40.0, 125.0, gain_scale=0.7, expect_steps=True)


@cocotb.test()
async def ramp_down_low_kvco(dut):
    await ramp(dut, "ramp_down_low_kvco", 125.0, -40.0, gain_scale=0.7, expect_steps=True)


@cocotb.test()
async def slip(dut):
    checks = Checks("slip", dut._log)
    at = 4000
    harness, _ = await closed_loop(dut, fit_measured(), at + 2000, slips=[at])
    record = harness.record
    lock = first_lock(record)
    checks.check("slip_locked_before", lock is not None and lock < at, f"locked at {lock}")
    from model.loop import count_slips
    edges = np.asarray(harness.div_edges)
    period = 1 / harness.fit.fref
    later = edges[edges >= (at - 100.5) * period]
    # the injected step is one whole cycle, so a step past three quarters of one is counted
    slips = count_slips(later, period, first=int(np.rint(later[0] / period)), limit=0.75 * period)
    checks.check("slip_model_sees_it", slips >= 1, f"{slips} phase steps of a cycle in the model")
    raised = np.flatnonzero(record["lock_lost"][at:])
    checks.check("slip_raises_loss", lost_count(harness) >= 1 and raised.size > 0,
                 f"{lost_count(harness)} loss-of-lock events, first {raised[0] if raised.size else None} cycles after")
    checks.check("slip_relocks", record["locked"][-1] == 1, f"locked {record['locked'][-1]} at the end")
    checks.close()


@cocotb.test()
async def off_frequency(dut):
    checks = Checks("off_frequency", dut._log)
    at = 4000
    # spread off: a moving N would take up part of the offset
    harness, _ = await closed_loop(dut, fit_measured(), at + 1600, word=ENABLE | DRIFT | IRQ_EN,
                                   hold_off=[(at, at + 1023, 0.003)])
    record = harness.record
    lock = first_lock(record)
    checks.check("off_locked_before", lock is not None and lock < at, f"locked at {lock}")
    raised = np.flatnonzero(record["lock_lost"][at:])
    checks.check("off_raises_loss", lost_count(harness) >= 1 and raised.size > 0,
                 f"{lost_count(harness)} loss-of-lock events, first {raised[0] if raised.size else None} cycles after")
    checks.close()
