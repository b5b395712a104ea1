"""Model parameters, measured on the block benches at one corner or typed in."""

import dataclasses
import json
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline

FREF = 125e6
BANDS = 32
FINE_MID = 16
TARGET_HZ = 24 * FREF

# a typed-in fit is a line through vmid, held outside this range
LINEAR_RANGE = (0.2, 1.0)
LEAST_LEVELS = 5
# points a volt of the grid that the model's ring reads the curve from
GRID_PER_V = 1000


@dataclass
class Fit:
    corner: str
    temp_c: float
    vdd: float
    # ring: every coarse code at vmid with fine at mid code, and its gain there
    band_hz: list
    gain_hz_per_v: list
    vmid: float
    # relative change of frequency for one fine LSB (negative: a higher code is slower)
    fine_step: float
    # relative frequency change about temp_c: a1 (T - temp_c) + a2 (T - temp_c)^2
    temp_coeff: tuple
    # pump, detector and divider
    icp_up: float
    icp_down: float
    reset_s: float
    divider_delay_s: float
    # window comparators and the filter's preset path
    vwin_hi: float = 0.625
    vwin_lo: float = 0.475
    preset_ohm: float = 4.6e3
    # C1, R1, C2, R3, C3 of spice/lpf.sp
    filter: tuple = (80e-12, 6.3e3, 4e-12, 2.5e3, 1e-12)
    fref: float = FREF
    source: str = ""
    notes: dict = field(default_factory=dict)
    # measured tuning curves: vtune levels, and for each measured band (its code as a
    # string) the frequency at every level, fine at mid code, at temp_c
    tune_v: list = field(default_factory=list)
    tune_hz: dict = field(default_factory=dict)

    def __post_init__(self):
        band = np.asarray(self.band_hz, dtype=float)
        gain = np.asarray(self.gain_hz_per_v, dtype=float)
        if band.shape != (BANDS,) or gain.shape != (BANDS,):
            raise ValueError(f"a fit needs {BANDS} band frequencies and gains")
        if not (np.all(np.isfinite(band)) and np.all(band > 0)):
            raise ValueError("band table holds a missing or non-positive frequency")
        if not (np.all(np.isfinite(gain)) and np.all(gain > 0)):
            raise ValueError("ring gain must be positive in every band")
        for name in ("reset_s", "divider_delay_s", "vmid", "preset_ohm"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} = {value!r} must be positive")
        if not (np.isfinite(self.vwin_lo) and np.isfinite(self.vwin_hi) and self.vwin_lo < self.vmid < self.vwin_hi):
            raise ValueError(f"the window {self.vwin_lo!r} to {self.vwin_hi!r} V must hold vmid {self.vmid!r} V")
        if not -0.05 < self.fine_step < 0:
            raise ValueError(f"fine step {self.fine_step!r} must be a small negative ratio")
        if len(self.temp_coeff) != 2:
            raise ValueError("temp_coeff holds the linear and square terms")
        if not (np.isfinite(self.icp_up) and np.isfinite(self.icp_down) and self.icp_up * self.icp_down > 0):
            raise ValueError(f"pump gains {self.icp_up!r} and {self.icp_down!r} must be non-zero with one sign")
        self._check_curves()
        self._curves = {}

    def _check_curves(self):
        if not self.tune_v and not self.tune_hz:
            return
        levels = np.asarray(self.tune_v, dtype=float)
        if levels.ndim != 1 or levels.size < LEAST_LEVELS or not np.all(np.isfinite(levels)):
            raise ValueError(f"a tuning curve needs {LEAST_LEVELS} or more vtune levels")
        if not np.all(np.diff(levels) > 0):
            raise ValueError("vtune levels must rise")
        if not levels[0] < self.vmid < levels[-1]:
            raise ValueError(f"vmid {self.vmid} lies outside the measured levels")
        if not self.tune_hz:
            raise ValueError("vtune levels without a measured band")
        for code, values in self.tune_hz.items():
            if not (str(code).isdigit() and 0 <= int(code) < BANDS):
                raise ValueError(f"tuning curve of an unknown band {code!r}")
            values = np.asarray(values, dtype=float)
            if values.shape != levels.shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ValueError(f"band {code}: one positive frequency a level")
            if not np.all(np.diff(values) > 0):
                raise ValueError(f"band {code}: the frequency must rise with vtune at every level")

    @property
    def icp(self):
        return (self.icp_up + self.icp_down) / 2

    @property
    def mismatch(self):
        """(Iup - Idn) / Icp."""
        return (self.icp_up - self.icp_down) / self.icp

    def nearest_band(self, target_hz=TARGET_HZ):
        return int(np.argmin(np.abs(np.asarray(self.band_hz) - target_hz)))

    # ring tuning curve
    @property
    def measured(self):
        return bool(self.tune_hz)

    @property
    def tune_range(self):
        """vtune range over which the ring tunes; outside it the frequency is held."""
        if self.measured:
            return float(self.tune_v[0]), float(self.tune_v[-1])
        return LINEAR_RANGE

    def shape_band(self, band):
        """The measured band whose curve shapes `band`: itself, else the nearest code."""
        codes = [int(code) for code in self.tune_hz]
        return min(codes, key=lambda code: (abs(code - band), code))

    def _shape(self, band):
        """u(v): the curve in volts about vmid, (f(v) - f(vmid)) / f'(vmid), of the band's shaping band."""
        source = self.shape_band(band)
        if source not in self._curves:
            spline = CubicSpline(self.tune_v, self.tune_hz[str(source)])
            slope = float(spline(self.vmid, 1))
            if slope <= 0:
                raise ValueError(f"band {source}: the curve falls at vmid")
            self._curves[source] = (spline, float(spline(self.vmid)), slope)
        return self._curves[source]

    def curve_slope(self, band):
        """Slope at vmid (Hz/V) of a measured band's curve as measured, whatever its gain_hz_per_v."""
        return self._shape(band)[2]

    def ring_hz(self, band, vtune):
        """Ring frequency at (band, vtune), fine at mid code and temp_c, held outside tune_range."""
        low, high = self.tune_range
        v = np.clip(np.asarray(vtune, dtype=float), low, high)
        if not self.measured:
            return self.band_hz[band] + self.gain_hz_per_v[band] * (v - self.vmid)
        spline, at_vmid, slope = self._shape(band)
        return self.band_hz[band] + self.gain_hz_per_v[band] * (spline(v) - at_vmid) / slope

    def gain_at(self, band, vtune):
        """Local ring gain df/dvtune (Hz/V) at (band, vtune), fine at mid code and temp_c; 0 outside tune_range."""
        low, high = self.tune_range
        v = np.asarray(vtune, dtype=float)
        inside = (v >= low) & (v <= high)
        if not self.measured:
            gain = np.full(v.shape, float(self.gain_hz_per_v[band]))
        else:
            spline, _, slope = self._shape(band)
            gain = self.gain_hz_per_v[band] * spline(np.clip(v, low, high), 1) / slope
        gain = np.where(inside, gain, 0.0)
        return float(gain) if gain.ndim == 0 else gain

    def lock_point(self, band, target_hz=TARGET_HZ):
        """vtune at which `band` runs at target_hz, or the end of tune_range nearer to it."""
        low, high = self.tune_range
        if self.ring_hz(band, low) >= target_hz:
            return low
        if self.ring_hz(band, high) <= target_hz:
            return high
        for _ in range(60):
            middle = (low + high) / 2
            if self.ring_hz(band, middle) < target_hz:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def kvco(self, band=None, target_hz=TARGET_HZ):
        """Ring gain at the lock point of `band` (the band nearest the target when None)."""
        band = self.nearest_band(target_hz) if band is None else band
        return self.gain_at(band, self.lock_point(band, target_hz))

    def shape_table(self):
        """u(v) of every band on a uniform grid over tune_range, for the model's ring: (low, step, table)."""
        low, high = self.tune_range
        points = int(round((high - low) * GRID_PER_V)) + 1
        grid = np.linspace(low, high, points)
        table = np.empty((BANDS, points))
        for band in range(BANDS):
            if self.measured:
                spline, at_vmid, slope = self._shape(band)
                table[band] = (spline(grid) - at_vmid) / slope
            else:
                table[band] = grid - self.vmid
        return low, (high - low) / (points - 1), table

    def to_json(self):
        return json.dumps(dataclasses.asdict(self))

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        data["temp_coeff"] = tuple(data["temp_coeff"])
        data["filter"] = tuple(data["filter"])
        return cls(**data)

    def summary(self):
        band = self.nearest_band()
        lock = self.lock_point(band)
        lines = [
            f"# fit at {self.corner}: {self.source}",
            f"fit_band_nearest = {band}",
            f"fit_band_hz_nearest = {self.band_hz[band]:.6e}",
            f"fit_lock_vtune_v = {lock:.4f}",
            f"fit_kvco_mhz_per_v = {self.kvco() / 1e6:.1f}",
        ]
        for name, level in (("window_low", self.vwin_lo), ("vmid", self.vmid), ("window_high", self.vwin_hi)):
            lines.append(f"fit_kvco_{name}_mhz_per_v = {self.gain_at(band, level) / 1e6:.1f}")
        low, high = self.tune_range
        lines += [
            f"fit_tune_low_v = {low:.4f}",
            f"fit_tune_high_v = {high:.4f}",
            f"fit_range_above_vmid_mhz = {(self.ring_hz(band, high) - self.band_hz[band]) / 1e6:.1f}",
            f"fit_range_below_vmid_mhz = {(self.band_hz[band] - self.ring_hz(band, low)) / 1e6:.1f}",
            f"# tuning curves measured in bands {', '.join(sorted(self.tune_hz, key=int)) or 'none (typed-in line)'}",
            f"fit_kvco_min_mhz_per_v = {min(self.gain_hz_per_v) / 1e6:.1f}",
            f"fit_kvco_max_mhz_per_v = {max(self.gain_hz_per_v) / 1e6:.1f}",
            f"fit_band_low_ghz = {min(self.band_hz) / 1e9:.4f}",
            f"fit_band_high_ghz = {max(self.band_hz) / 1e9:.4f}",
            f"fit_fine_step_pct = {100 * self.fine_step:.3f}",
            f"fit_temp_ppm_per_k = {1e6 * self.temp_coeff[0]:.1f}",
            f"fit_temp_ppm_per_k2 = {1e6 * self.temp_coeff[1]:.3f}",
            f"fit_icp_ua = {self.icp * 1e6:.2f}",
            f"fit_mismatch_pct = {100 * self.mismatch:.3f}",
            f"fit_reset_ps = {self.reset_s * 1e12:.1f}",
            f"fit_divider_delay_ps = {self.divider_delay_s * 1e12:.1f}",
            f"fit_vmid_v = {self.vmid:.4f}",
            f"fit_window_low_v = {self.vwin_lo:.4f}",
            f"fit_window_high_v = {self.vwin_hi:.4f}",
        ]
        return lines


def typical():
    """Figures typed in from the schematic runs at tt, for tests and quick runs.

    The band table is geometric through band 17 at 2.9959 GHz and band 18 at
    2.9257 GHz (loaded ring, `loop` bench at tt), the gain is the 586 MHz/V that
    run measured, the pump figures are `pump_check`'s at tt (0.71 % mismatch,
    0.44 ns reset pulses) and the divider delay is the c2cmos delay of 349 ps
    plus half an input period (`divider` at tt).
    """
    ratio = 2.9959e9 / 2.9257e9
    band = [2.9959e9 * ratio ** (17 - code) for code in range(BANDS)]
    return Fit(
        corner="tt",
        temp_c=27.0,
        vdd=1.2,
        band_hz=band,
        gain_hz_per_v=[586e6 * value / 2.9959e9 for value in band],
        vmid=0.575,
        fine_step=-0.0065,
        temp_coeff=(-2.0e-4, 0.0),
        icp_up=100.35e-6,
        icp_down=99.65e-6,
        reset_s=0.44e-9,
        divider_delay_s=0.349e-9 + 0.5 / 3e9,
        source="typed in: loop, pump_check and divider at tt (schematic)",
    )


def measure(environment):
    """Fit at the run's corner from short block benches; see model/benches.py."""
    from model.benches import measure_fit
    return measure_fit(environment)
