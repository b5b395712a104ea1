import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import compare_bands  # noqa: E402

LOG = """signoff sim: ring_bands at tt
low_ghz = 2.1610
high_ghz = 4.9090
overlap_pct = 4.33
kvco_sign = -1
kvco_mhz_per_v = 459.0
top_ghz = 5.4000
step_max_pct = 2.90
fine_range_pct = 8.10
fine_lsb_pct = 0.261
power_mw = 9.60
# code 0: 2.1610 to 2.2500 GHz
"""


def test_reads_every_figure():
    figures = compare_bands.read_figures(LOG, "log")
    assert figures["low_ghz"] == 2.161
    assert figures["kvco_mhz_per_v"] == 459.0
    assert set(figures) == {name for name, _ in compare_bands.FIGURES}


def test_change_is_extracted_over_schematic():
    schematic = compare_bands.read_figures(LOG, "schematic")
    extracted = dict(schematic, high_ghz=4.4181, kvco_mhz_per_v=918.0)
    rows = compare_bands.table("tt", schematic, extracted)
    high = next(row for row in rows if row.startswith("highest"))
    kvco = next(row for row in rows if row.startswith("Kvco"))
    assert high.split()[-2:] == ["-10.0", "%"]
    assert kvco.split()[-2:] == ["+100.0", "%"]
    assert "4.909" in high and "4.418" in high


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="overlap_pct"):
        compare_bands.read_figures(LOG.replace("overlap_pct = 4.33\n", ""), "log")


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        compare_bands.read_figures(LOG.replace("4.9090", "4.9O9O"), "log")


def test_repeated_figure_fails():
    with pytest.raises(ValueError, match="more than once"):
        compare_bands.read_figures(LOG + "low_ghz = 2.3\n", "log")


def test_missing_log_fails(tmp_path, capsys):
    good = tmp_path / "good.log"
    good.write_text(LOG)
    assert compare_bands.main(["x", "tt", str(good), str(tmp_path / "none.log")]) == 1
    assert "none.log" in capsys.readouterr().err
    assert compare_bands.main(["x", "tt", str(good), str(good)]) == 0
