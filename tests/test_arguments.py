import os
import subprocess
from pathlib import Path

import pytest

from sscg import arguments
from sscg.arguments import ArgumentError

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("text, value", [("10m", 0.01), ("0.01", 0.01), ("10mV", 0.01), ("1e-2", 0.01),
                                         ("10meg", 1e7), ("10e6", 1e7), ("10MegHz", 1e7), ("2.5g", 2.5e9),
                                         (".5u", 5e-7)])
def test_spice_numbers(text, value):
    unit = "hz" if "hz" in text.lower() else "v"
    assert arguments.spice_number(text, unit) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "ten", "10x", "10 m", "1.2.3", "10mA", "m10"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ArgumentError, match="is not a number"):
        arguments.spice_number(text, "v")


def test_ripple_in_range():
    arguments.check_ripple("10m")
    arguments.check_ripple("125m")


@pytest.mark.parametrize("text, words", [("0", "above 0 and"), ("-10m", "above 0 and"), ("0.2", "at most 125 mV"),
                                         ("abc", "not a number")])
def test_ripple_out_of_range_or_garbled(text, words):
    with pytest.raises(ArgumentError, match=words):
        arguments.check_ripple(text)


def test_frequency_in_range():
    arguments.check_frequency("10e6")
    arguments.check_frequency("1meg")
    arguments.check_frequency("3.2e9")


def test_frequency_in_milli_is_named():
    # 10MHz is 10 mHz to SPICE, and the bench would read it so
    with pytest.raises(ArgumentError, match="M is milli"):
        arguments.check_frequency("10MHz")


@pytest.mark.parametrize("text", ["999k", "4g", "0", "10e6x"])
def test_frequency_out_of_range_or_garbled(text):
    with pytest.raises(ArgumentError, match="FM="):
        arguments.check_frequency(text)


def test_counts():
    arguments.check_count("PHASES", "8")
    for text in ["0", "-1", "2.5", "eight", ""]:
        with pytest.raises(ArgumentError, match="PHASES="):
            arguments.check_count("PHASES", text)


def test_kit(tmp_path):
    arguments.check_kit({"PDK_ROOT": os.environ["PDK_ROOT"]})
    with pytest.raises(ArgumentError, match="PDK_ROOT is not set"):
        arguments.check_kit({})
    with pytest.raises(ArgumentError, match="nokit holds no ihp-sg13g2"):
        arguments.check_kit({"PDK_ROOT": str(tmp_path / "nokit")})


def test_python(tmp_path):
    arguments.check_python({"PYTHON_EXE": os.environ["PYTHON_EXE"]})
    with pytest.raises(ArgumentError, match="PYTHON_EXE is not set"):
        arguments.check_python({})
    with pytest.raises(ArgumentError, match="does not run"):
        arguments.check_python({"PYTHON_EXE": str(tmp_path / "python")})
    without = tmp_path / "python"
    without.write_text("#!/bin/sh\nexit 1\n")
    without.chmod(0o755)
    with pytest.raises(ArgumentError, match="cannot import klayout"):
        arguments.check_python({"PYTHON_EXE": str(without)})


def test_unknown_check_fails():
    with pytest.raises(ArgumentError, match="usage"):
        arguments.check(["voltage", "1"])
    with pytest.raises(ArgumentError, match="usage"):
        arguments.check(["ripple"])


def make(*words, **environment):
    env = dict(os.environ, **environment)
    return subprocess.run(["make", "-s", *words], cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("words, message", [
    (["ring-psr", "RIPPLE=ten"], "RIPPLE='ten' is not a number"),
    (["ring-psr", "FM=10MHz"], "M is milli"),
    (["ring-psr", "CORNER=typical"], "valid corners: tt slow fast"),
    (["bist", "PHASES=0"], "PHASES='0' must be a whole number"),
    (["budget", "BUDGET_CORNER=worst"], "valid corners: tt slow fast"),
    (["temp-ramp", "CORNER=hot"], "valid corners: tt slow fast"),
    (["model-fit", "CORNER="], "unknown corner ''"),
])
def test_make_stops_on_a_bad_argument(words, message):
    result = make(*words)
    assert result.returncode != 0
    assert message in result.stderr
    assert "signoff" not in result.stdout


@pytest.mark.parametrize("target", ["loop", "ring-psr", "model-fit", "temp-ramp", "bist", "budget", "layout-gds"])
def test_make_stops_without_the_kit(target, tmp_path):
    result = make(target, PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "nokit holds no ihp-sg13g2" in result.stderr
    assert "signoff" not in result.stdout


@pytest.mark.parametrize("target", ["layout-gds", "layout"])
def test_make_layout_stops_without_python(target):
    result = make(target, PYTHON_EXE="")
    assert result.returncode != 0
    assert "PYTHON_EXE is not set" in result.stderr
    assert "ring.py" not in result.stdout


def test_make_passes_good_arguments():
    result = make("check-corner", "check-ripple", "check-phases", "check-kit", "check-python",
                  "CORNER=slow", "RIPPLE=10m", "FM=10e6", "PHASES=8")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


@pytest.mark.parametrize("target", ["loop", "ring-psr", "ring-bands", "model-fit", "temp-ramp", "bist", "budget"])
def test_bench_targets_draw_a_missing_gds_first(target, tmp_path):
    result = make("-n", target, f"RING_GDS={tmp_path / 'ring.gds'}")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    drawn = [index for index, line in enumerate(lines) if line.endswith("layout/ring.py")]
    simulated = [index for index, line in enumerate(lines) if "signoff sim" in line]
    assert drawn and simulated and drawn[0] < simulated[0]


def test_budget_takes_corner_in_place_of_its_own():
    assert "budget --corner slow" in make("-n", "budget").stdout
    assert "budget --corner fast" in make("-n", "budget", "CORNER=fast").stdout
