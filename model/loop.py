"""Python side of the loop: parameters packed for numba, the start state and runs."""

import numpy as np

from model import core
from model.filter import Filter

HEADROOM = 0.15


class Loop:
    """One loop with a fit's parameters and its own state."""

    def __init__(self, fit, leak=0.0):
        """`leak` is a constant current (A) into the pump node beside the pump, 0 unless a run measured one."""
        self.fit = fit
        self.filter = Filter(fit)
        p = np.zeros(core.PARAM_SIZE)
        p[core.FREF] = fit.fref
        p[core.ICP_UP] = fit.icp_up
        p[core.ICP_DOWN] = fit.icp_down
        p[core.RESET_S] = fit.reset_s
        p[core.DIV_DELAY] = fit.divider_delay_s
        p[core.VMID] = fit.vmid
        p[core.FINE_STEP] = fit.fine_step
        p[core.TEMP_A1], p[core.TEMP_A2] = fit.temp_coeff
        p[core.TEMP_C] = fit.temp_c
        p[core.VDD] = fit.vdd
        low, step, shape = fit.shape_table()
        p[core.CLAMP_LO], p[core.CLAMP_HI] = fit.tune_range
        p[core.GRID_STEP] = step
        p[core.PRESET_CURRENT] = fit.vmid / fit.preset_ohm
        p[core.HEADROOM] = HEADROOM
        p[core.LEAK] = leak
        self.params = p
        self.bands = np.asarray(fit.band_hz, dtype=float)
        self.gains = np.asarray(fit.gain_hz_per_v, dtype=float)
        self.shape = np.ascontiguousarray(shape)
        self.state = np.zeros(core.STATE_SIZE)
        self.control = np.zeros(core.CONTROL_SIZE)
        self.control[core.SCALE] = 1.0
        self.control[core.BIAS_EN] = 1.0
        self.control[core.TEMP] = fit.temp_c
        self.period = 1 / fit.fref

    # ring surface
    def frequency(self, band, fine, vtune, temp=None, scale=1.0):
        control = self.control.copy()
        control[core.BAND], control[core.FINE], control[core.SCALE] = band, fine, scale
        control[core.TEMP] = self.fit.temp_c if temp is None else temp
        return core.ring_frequency(self.params, self.bands, self.gains, self.shape, control, vtune)[0]

    def gain(self, band, fine, vtune, temp=None):
        control = self.control.copy()
        control[core.BAND], control[core.FINE], control[core.SCALE] = band, fine, 1.0
        control[core.TEMP] = self.fit.temp_c if temp is None else temp
        return core.ring_frequency(self.params, self.bands, self.gains, self.shape, control, vtune)[1]

    def vtune_for(self, band, fine, target_hz, temp=None):
        """vtune at which the ring runs at target_hz; outside its range the error names the band."""
        low, high = self.fit.tune_range
        if not self.frequency(band, fine, low, temp) <= target_hz <= self.frequency(band, fine, high, temp):
            raise ValueError(f"band {band}, fine {fine} does not reach {target_hz / 1e9:.5f} GHz "
                             f"within {low:.3f} to {high:.3f} V")
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, fine, middle, temp) < target_hz:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def static_error(self):
        """Phase error at which the pump's net charge is zero: Iup (e + tr) = Idn tr."""
        return self.fit.reset_s * (self.fit.icp_down - self.fit.icp_up) / self.fit.icp_up

    # start states
    def start(self, vtune, band, fine, modulus, error_s, ring_on=True, cp_en=True, preset=False,
              mon_phase=0.0):
        """State half a reference period before the rising edge at t = 0.

        The divider's next output edge comes error_s after that reference
        edge, assuming the ring holds its frequency at vtune, and its counts
        then run at `modulus` (a word of modulus - 16 is captured and active).
        """
        s = self.state
        s[:] = 0.0
        s[core.XZ:core.XTUNE + 1] = vtune
        s[core.TIME] = -self.period / 2
        s[core.HALF] = -1
        s[core.RESET_AT] = core.NEVER
        s[core.DIV_AT] = core.NEVER
        s[core.CAPTURED] = s[core.ACTIVE] = modulus - 16
        c = self.control
        c[core.BAND], c[core.FINE] = band, fine
        c[core.CP_EN], c[core.PRESET], c[core.RING_EN] = float(cp_en), float(preset), float(ring_on)
        c[core.WORD] = modulus - 16
        f = self.frequency(band, fine, vtune)
        crossing = self.period / 2 + error_s - self.fit.divider_delay_s
        if crossing <= 0:
            raise ValueError("the phase error puts the first divider edge before the start")
        s[core.DIV_LEFT] = f * crossing
        s[core.MON_LEFT] = 16.0 * (1.0 - mon_phase) if mon_phase else 16.0
        return s

    def advance(self, t_end, div_out, mon_out, mon_level):
        return core.advance(self.state, self.params, self.bands, self.gains, self.shape, self.filter.lam, self.filter.vec,
                            self.filter.inv, self.filter.b, self.control, t_end, div_out, mon_out, mon_level)

    def run(self, words, temps=None):
        """Whole cycles from a rising edge with the controls as set; returns div and mon edge arrays."""
        words = np.asarray(words, dtype=float)
        lead_div, lead_mon, lead_level = np.zeros(4), np.zeros(4), np.zeros(4)
        n_lead = m_lead = 0
        if int(self.state[core.HALF]) % 2:
            # from a start state: the half cycle before the first rising edge, with the start word
            n_lead, m_lead = self.advance((self.state[core.HALF] + 1) * self.period / 2,
                                          lead_div, lead_mon, lead_level)
        temps = np.full(words.size, self.fit.temp_c) if temps is None else np.asarray(temps, dtype=float)
        if temps.size != words.size:
            raise ValueError("one temperature a cycle")
        div = np.zeros(2 * words.size + 8)
        mon = np.zeros(4 * words.size + 8)
        level = np.zeros(mon.size)
        n_div, n_mon = core.run_cycles(self.state, self.params, self.bands, self.gains, self.shape, self.filter.lam,
                                       self.filter.vec, self.filter.inv, self.filter.b, self.control, words,
                                       temps, div, mon, level)
        return (np.concatenate((lead_div[:n_lead], div[:n_div])), np.concatenate((lead_mon[:m_lead], mon[:n_mon])),
                np.concatenate((lead_level[:m_lead], level[:n_mon])))

    @property
    def vtune(self):
        return float(self.state[core.XTUNE])


def phase_errors(div_edges, period, count, first=0):
    """Divider edge n minus reference edge n, for n = first .. first + count - 1."""
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size < count:
        raise ValueError(f"{div_edges.size} divider edges for {count} reference edges: the loop lost edges")
    return div_edges[:count] - (first + np.arange(count)) * period


def count_slips(div_edges, period, first=0, limit=None):
    """2 pi slips of the phase error: times the divider edge moves a whole period from its pairing.

    The n-th divider edge is paired with reference edge first + n. When the
    phase error leaves (-period, period) around the pairing's start, one slip
    is counted and the pairing shifts by one period, so a lasting slip counts
    once.
    """
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size == 0:
        raise ValueError("no divider edges: the loop has stopped")
    limit = period if limit is None else limit
    offset = first
    base = div_edges[0] - first * period
    slips = 0
    for index, edge in enumerate(div_edges):
        error = edge - (index + offset) * period
        if error - base >= limit:
            slips += 1
            offset += 1
        elif error - base <= -limit:
            slips += 1
            offset -= 1
    return slips


def cold(loop, temp=None):
    """Power-up state: filter at ground, ring and pump off, bias off, codes at zero."""
    s = loop.state
    s[:] = 0.0
    s[core.TIME] = 0.0
    s[core.HALF] = 0
    s[core.RESET_AT] = core.NEVER
    s[core.DIV_AT] = core.NEVER
    s[core.DIV_LEFT] = 16.0
    s[core.MON_LEFT] = 16.0
    c = loop.control
    c[:] = 0.0
    c[core.SCALE] = 1.0
    c[core.TEMP] = loop.fit.temp_c if temp is None else temp
    return s
