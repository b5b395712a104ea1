"""The loop's event update in numba: detector, pump, filter, ring, divider and prescaler.

Time runs from one reference half cycle to the next. Rising reference edges
lie at k T and falling ones at (k + 1/2) T. Inside a half cycle the events are
the divider's output edge, the detector's reset, the ring's count reaching the
divider's modulus or the prescaler's half period, and the end of the span.
Between events the pump current is constant, so the filter is updated exactly
and the ring's phase is the exact integral of f(v_tune) along the way.
"""

import numpy as np
from numba import njit

from model.filter import phi1, phi2

# state vector
TIME, XZ, XCTRL, XTUNE, DIV_LEFT, MON_LEFT, MON_LEVEL, UP, DOWN, RESET_AT, DIV_AT, \
    CAPTURED, ACTIVE, HALF, DIV_COUNT, MON_COUNT, RING_CYCLES = range(17)
STATE_SIZE = 17

# parameter vector
FREF, ICP_UP, ICP_DOWN, RESET_S, DIV_DELAY, VMID, FINE_STEP, TEMP_A1, TEMP_A2, TEMP_C, \
    VDD, CLAMP_LO, CLAMP_HI, PRESET_CURRENT, HEADROOM, GRID_STEP, LEAK = range(17)
PARAM_SIZE = 17

# controls of one half cycle
BAND, FINE, CP_EN, PRESET, RING_EN, WORD, TEMP, SCALE, HOLD, BIAS_EN = range(10)
CONTROL_SIZE = 10

FINE_MID = 16
NEVER = 1e300


@njit(cache=True)
def ring_frequency(params, bands, gains, shape, control, vtune):
    """Frequency and its slope in v_tune: f(band, fine, vtune, T), held outside the clamp.

    f = (f_band + K_band u(vtune)) times the fine, temperature and scale factors,
    where u is the band's measured curve in volts about vmid (u' = 1 there),
    tabulated on a uniform grid from CLAMP_LO and read linearly between points.
    """
    band = int(control[BAND])
    fine = control[FINE] - FINE_MID
    delta_t = control[TEMP] - params[TEMP_C]
    factor = (1.0 + params[FINE_STEP]) ** fine
    factor *= 1.0 + params[TEMP_A1] * delta_t + params[TEMP_A2] * delta_t * delta_t
    factor *= control[SCALE]
    row = shape[band]
    last = row.size - 1
    position = (vtune - params[CLAMP_LO]) / params[GRID_STEP]
    if position <= 0.0:
        return (bands[band] + gains[band] * row[0]) * factor, 0.0
    if position >= last:
        return (bands[band] + gains[band] * row[last]) * factor, 0.0
    index = min(int(position), last - 1)
    rise = row[index + 1] - row[index]
    u = row[index] + rise * (position - index)
    return (bands[band] + gains[band] * u) * factor, gains[band] * rise / params[GRID_STEP] * factor


@njit(cache=True)
def _headroom(current, vctrl, params):
    if current > 0.0 and vctrl >= params[VDD] - params[HEADROOM]:
        return 0.0
    if current < 0.0 and vctrl <= params[HEADROOM]:
        return 0.0
    return current


@njit(cache=True)
def _modal(lam, vec, inv, b, x, t, current):
    """x at t and the integral of v_tune over [0, t]."""
    out = np.zeros(3)
    integral = 0.0
    for m in range(3):
        z = 0.0
        for j in range(3):
            z += inv[m, j] * x[j]
        p1 = phi1(lam[m], t)
        zt = np.exp(lam[m] * t) * z + p1 * b[m] * current
        integral += vec[2, m] * (p1 * z + phi2(lam[m], t) * b[m] * current)
        for i in range(3):
            out[i] += vec[i, m] * zt
    return out, integral


@njit(cache=True)
def _cycles(lam, vec, inv, b, x, t, current, f0, slope, v0):
    """Ring cycles over [0, t] with f = f0 + slope (v_tune - v0)."""
    out, integral = _modal(lam, vec, inv, b, x, t, current)
    return f0 * t + slope * (integral - v0 * t), out[2]


@njit(cache=True)
def _solve(lam, vec, inv, b, x, span, current, f0, slope, v0, target):
    """Time within [0, span] at which the ring has run `target` cycles (Newton with a bracket)."""
    low, high = 0.0, span
    guess = target / f0 if f0 > 0 else span / 2
    if guess > span:
        guess = span / 2
    for _ in range(60):
        count, vt = _cycles(lam, vec, inv, b, x, guess, current, f0, slope, v0)
        error = count - target
        if error > 0:
            high = guess
        else:
            low = guess
        rate = f0 + slope * (vt - v0)
        if abs(error) < 1e-9 or high - low < 1e-16:
            break
        step = guess - error / rate if rate > 0 else -1.0
        guess = step if low < step < high else (low + high) / 2
    return guess


@njit(cache=True)
def advance(state, params, bands, gains, shape, lam, vec, inv, b, control, t_end, div_out, mon_out, mon_level):
    """Runs the loop from state[TIME] up to t_end; returns the divider and prescaler edges written.

    div_out receives the divider's output edges (rising div_clk), mon_out and
    mon_level the prescaler's output transitions, each up to its length.
    """
    period = 1.0 / params[FREF]
    written_div = 0
    written_mon = 0
    mode = 1 if control[PRESET] > 0.5 else 0
    # a half cycle holds a few dozen events at the ring's top frequency
    for _ in range(100000):
        t = state[TIME]
        if t >= t_end:
            break
        clock = state[HALF] * period / 2
        stop = min(clock, state[RESET_AT], state[DIV_AT], t_end)
        span = stop - t

        # pump or preset source
        x = state[XZ:XTUNE + 1].copy()
        current = 0.0
        if control[CP_EN] > 0.5 and control[HOLD] < 0.5:
            # each half is cut off within HEADROOM of the rail it drives towards; a pump
            # wired the wrong way round has negative gains and drives the other way
            if state[UP] > 0.5:
                current += _headroom(params[ICP_UP], x[1], params)
            if state[DOWN] > 0.5:
                current += _headroom(-params[ICP_DOWN], x[1], params)
        if mode == 1:
            # with the bias off, vmid and so the preset level are at ground
            current += params[PRESET_CURRENT] * control[BIAS_EN]
        current += params[LEAK]
        if control[HOLD] > 0.5:
            current = 0.0
        lm, vc, iv, bb = lam[mode], vec[mode], inv[mode], b[mode]

        # ring cycles in the span, and the first count that completes in it
        event = 0
        if control[RING_EN] > 0.5 and span > 0:
            f0, slope = ring_frequency(params, bands, gains, shape, control, x[2])
            run, _ = _cycles(lm, vc, iv, bb, x, span, current, f0, slope, x[2])
            target = min(state[DIV_LEFT], state[MON_LEFT])
            if run >= target:
                span = _solve(lm, vc, iv, bb, x, span, current, f0, slope, x[2], target)
                run = target
                event = 1 if state[DIV_LEFT] <= state[MON_LEFT] else 2
            state[DIV_LEFT] -= run
            state[MON_LEFT] -= run
            state[RING_CYCLES] += run
        if span > 0:
            if control[HOLD] < 0.5:
                x, _ = _modal(lm, vc, iv, bb, x, span, current)
            state[XZ:XTUNE + 1] = x
        t = t + span
        state[TIME] = t

        if event == 1:
            # count complete: the next count takes the word that modreg last captured
            state[DIV_LEFT] = 16.0 + state[CAPTURED]
            state[DIV_AT] = t + params[DIV_DELAY]
            continue
        if event == 2:
            state[MON_LEFT] = 16.0
            state[MON_LEVEL] = 1.0 - state[MON_LEVEL]
            if written_mon < mon_out.size:
                mon_out[written_mon] = t
                mon_level[written_mon] = state[MON_LEVEL]
                written_mon += 1
            state[MON_COUNT] += 1
            continue
        if t >= state[DIV_AT]:
            state[DIV_AT] = NEVER
            state[CAPTURED] = state[ACTIVE]
            state[DIV_COUNT] += 1
            if written_div < div_out.size:
                div_out[written_div] = t
                written_div += 1
            if state[RESET_AT] == NEVER:
                state[DOWN] = 1.0
                if state[UP] > 0.5:
                    state[RESET_AT] = t + params[RESET_S]
            continue
        if t >= state[RESET_AT]:
            state[RESET_AT] = NEVER
            state[UP] = 0.0
            state[DOWN] = 0.0
            continue
        if t >= clock:
            if int(state[HALF]) % 2 == 0:
                if state[RESET_AT] == NEVER:
                    state[UP] = 1.0
                    if state[DOWN] > 0.5:
                        state[RESET_AT] = t + params[RESET_S]
            else:
                state[ACTIVE] = control[WORD]
            state[HALF] += 1
    return written_div, written_mon


@njit(cache=True)
def run_cycles(state, params, bands, gains, shape, lam, vec, inv, b, control, words, temps, div_out, mon_out, mon_level):
    """Whole reference cycles with fixed controls; words[k] and temps[k] belong to cycle k.

    The state must stand on a rising reference edge (an even HALF).
    """
    period = 1.0 / params[FREF]
    total_div = 0
    total_mon = 0
    for k in range(words.size):
        control[WORD] = words[k]
        control[TEMP] = temps[k]
        for half in range(2):
            t_end = (state[HALF] + 1) * period / 2
            n_div, n_mon = advance(state, params, bands, gains, shape, lam, vec, inv, b, control, t_end,
                                   div_out[total_div:], mon_out[total_mon:], mon_level[total_mon:])
            total_div += n_div
            total_mon += n_mon
    return total_div, total_mon
