"""Model parameters, measured on the block benches at one corner or typed in."""

import dataclasses
import json
from dataclasses import dataclass, field

import numpy as np

FREF = 125e6
BANDS = 32
FINE_MID = 16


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
    vwin_hi: float = 0.70
    vwin_lo: float = 0.45
    preset_ohm: float = 4.6e3
    # C1, R1, C2, R3, C3 of spice/lpf.sp
    filter: tuple = (80e-12, 6.3e3, 4e-12, 2.5e3, 1e-12)
    fref: float = FREF
    source: str = ""
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        band = np.asarray(self.band_hz, dtype=float)
        gain = np.asarray(self.gain_hz_per_v, dtype=float)
        if band.shape != (BANDS,) or gain.shape != (BANDS,):
            raise ValueError(f"a fit needs {BANDS} band frequencies and gains")
        if not (np.all(np.isfinite(band)) and np.all(band > 0)):
            raise ValueError("band table holds a missing or non-positive frequency")
        if not (np.all(np.isfinite(gain)) and np.all(gain > 0)):
            raise ValueError("ring gain must be positive in every band")
        for name in ("icp_up", "icp_down", "reset_s", "divider_delay_s", "vmid", "preset_ohm"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} = {value!r} must be positive")
        if not -0.05 < self.fine_step < 0:
            raise ValueError(f"fine step {self.fine_step!r} must be a small negative ratio")
        if len(self.temp_coeff) != 2:
            raise ValueError("temp_coeff holds the linear and square terms")

    @property
    def icp(self):
        return (self.icp_up + self.icp_down) / 2

    @property
    def mismatch(self):
        """(Iup - Idn) / Icp."""
        return (self.icp_up - self.icp_down) / self.icp

    def nearest_band(self, target_hz=24 * FREF):
        return int(np.argmin(np.abs(np.asarray(self.band_hz) - target_hz)))

    def kvco(self, band=None):
        band = self.nearest_band() if band is None else band
        return float(self.gain_hz_per_v[band])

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
        return [
            f"# fit at {self.corner}: {self.source}",
            f"fit_band_nearest = {band}",
            f"fit_band_hz_nearest = {self.band_hz[band]:.6e}",
            f"fit_kvco_mhz_per_v = {self.kvco() / 1e6:.1f}",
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
        ]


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
