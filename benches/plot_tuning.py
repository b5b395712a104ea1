"""Tuning curves of the ring from ring_bands run folders: one PNG, a panel per folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.ring_bands import CODES, COLUMNS, VTUNE  # noqa: E402
from sscg.ringfreq import read_frequency  # noqa: E402
from sscg.spiceio import SimulationOutputError  # noqa: E402


def band_table(folder):
    return np.array([[read_frequency(Path(folder) / f"band{code:02d}_{index}.txt", COLUMNS)
                      for index in range(len(VTUNE))] for code in CODES])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("folders", nargs="+", type=Path, help="ring_bands run folders, named by corner")
    parser.add_argument("--title", default="ring_bands, schematic")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, len(arguments.folders), figsize=(3.2 * len(arguments.folders), 3.4),
                                sharey=True, squeeze=False)
    for axis, folder in zip(axes[0], arguments.folders):
        table = band_table(folder) / 1e9
        for code in CODES:
            axis.plot(VTUNE, table[code], color="tab:blue", linewidth=0.8, marker=".", markersize=3)
        axis.axhspan(2.8, 3.2, color="tab:green", alpha=0.15, linewidth=0)
        axis.set_title(folder.name)
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("GHz, fine bank at mid code")
    figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, OSError) as error:
        print(f"plot_tuning failed: {error}", file=sys.stderr)
        sys.exit(1)
