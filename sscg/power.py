"""Supply power from simulated rail currents."""

import numpy as np


def mean_power_mw(time, rail_currents, rail_volts, start, stop):
    """Mean power drawn from the rails over [start, stop], in mW.

    rail_currents holds, for each rail, the current through its voltage
    source as ngspice reports it (negative when the rail supplies the
    circuit), sampled at `time`; the mean is taken over time, not samples,
    because the time step is not uniform.
    """
    time = np.asarray(time, dtype=float)
    if stop <= start:
        raise ValueError("empty power window")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"power window {start:g}..{stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 20001)
    total = 0.0
    for current, volts in zip(rail_currents, rail_volts, strict=True):
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise ValueError("rail current and time differ in length")
        total += -volts * np.mean(np.interp(grid, time, current))
    return 1e3 * total
