"""Plot ring_psr results: predicted and measured deviation and jitter against ripple frequency.

Usage: python3 doc/plot_ring_psr.py OUTPUT.png LOG [LOG ...]
where each LOG holds the printed figures of one ring_psr run.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sscg import psr  # noqa: E402
from sscg.spiceio import read_values  # noqa: E402

BASE = ["f0_ghz", "period_sensitivity_ps_per_v", "ripple_mv", "ripple_mhz",
        "deviation_pp_ps", "predicted_pp_ps", "c2c_ps", "c2c_predicted_ps"]


def points(text):
    """(ripple MHz, measured pk-pk, measured c2c) of every ripple run in one log."""
    values = read_values(text, BASE)
    found = [(values["ripple_mhz"], values["deviation_pp_ps"], values["c2c_ps"])]
    for suffix in re.findall(r"^ripple_mhz_(\w+)\s*=", text, re.MULTILINE):
        extra = read_values(text, [f"ripple_mhz_{suffix}", f"deviation_pp_ps_{suffix}", f"c2c_ps_{suffix}"])
        found.append((extra[f"ripple_mhz_{suffix}"], extra[f"deviation_pp_ps_{suffix}"], extra[f"c2c_ps_{suffix}"]))
    return values, found


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    output = Path(argv[1])
    runs = [points(Path(name).read_text()) for name in argv[2:]]
    values = runs[0][0]
    f0 = values["f0_ghz"] * 1e9
    sensitivity = values["period_sensitivity_ps_per_v"] * 1e-12
    amplitude = values["ripple_mv"] * 1e-3
    delay = read_values(Path(argv[2]).read_text(), ["delay_ps_per_v"])["delay_ps_per_v"] * 1e-12
    period = 1 / f0

    frequencies = np.logspace(6, np.log10(2.2 * f0), 300)
    frequencies = np.sort(np.append(frequencies, f0))
    deviation, jitter = [], []
    for frequency in frequencies:
        count = max(400, int(3 * f0 / frequency) + 1)
        result = psr.predict(sensitivity, amplitude, frequency, period, count, delay=delay)
        deviation.append(result["deviation_pp"] * 1e12)
        jitter.append(result["cycle_to_cycle"] * 1e12)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)
    top.loglog(frequencies, np.maximum(deviation, 1e-6), label="predicted")
    bottom.loglog(frequencies, np.maximum(jitter, 1e-6), label="predicted")
    for _, found in runs:
        found = np.array(found)
        top.loglog(found[:, 0] * 1e6, found[:, 1], "o", color="C1")
        bottom.loglog(found[:, 0] * 1e6, np.maximum(found[:, 2], 1e-6), "o", color="C1")
    top.plot([], [], "o", color="C1", label="transient")
    bottom.plot([], [], "o", color="C1", label="transient")
    top.axvline(f0, color="gray", linestyle=":")
    bottom.axvline(f0, color="gray", linestyle=":")
    top.set_ylim(1e-3, None)
    bottom.set_ylim(1e-5, None)
    top.set_ylabel("phase deviation pk-pk (ps)")
    bottom.set_ylabel("cycle-to-cycle jitter rms (ps)")
    bottom.set_xlabel("ripple frequency (Hz)")
    top.set_title(f"ring_psr, {values['ripple_mv']:g} mV ripple on vcc, f0 = {values['f0_ghz']:.3f} GHz")
    top.legend()
    bottom.legend()
    top.grid(True, which="both", alpha=0.3)
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
