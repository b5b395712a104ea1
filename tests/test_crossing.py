import os

import pytest

from sscg import crossing
from sscg.spiceio import SimulationOutputError

MODELS = "/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def header(process, passives, temp, vdd, vcc):
    return "\n".join([
        f"* corner {process}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passives}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        ".option seed=1 ",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vcc={vcc}",
        "",
    ])


SLOW = header("ss", "wcs", "125", "1.14", "2.375")
FAST = header("ff", "bcs", "-40", "1.26", "2.625")


def lines(text):
    return text.splitlines()


def test_slow_with_fast_passives():
    text = lines(crossing.crossed_header(SLOW, "ss_fast_rc"))
    assert text[0] == "* crossing ss_fast_rc"
    assert f".lib {MODELS}/cornerRES.lib res_bcs" in text
    assert f".lib {MODELS}/cornerCAP.lib cap_bcs" in text
    assert f".lib {MODELS}/cornerHBT.lib hbt_wcs" in text
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ss" in text
    assert ".temp 125" in text and ".param vdd=1.14" in text and ".param vcc=2.375" in text


def test_fast_with_slow_passives():
    text = lines(crossing.crossed_header(FAST, "ff_slow_rc"))
    assert f".lib {MODELS}/cornerRES.lib res_wcs" in text
    assert f".lib {MODELS}/cornerCAP.lib cap_wcs" in text
    assert f".lib {MODELS}/cornerHBT.lib hbt_bcs" in text
    assert ".temp -40" in text and ".param vdd=1.26" in text


def test_fast_hot_takes_low_supplies():
    text = lines(crossing.crossed_header(FAST, "ff_hot"))
    assert ".temp 125" in text
    assert ".param vdd=1.14" in text
    assert ".param vcc=2.375" in text
    assert ".param vdd=1.26" not in text and ".temp -40" not in text
    assert f".lib {MODELS}/cornerRES.lib res_bcs" in text


def test_slow_cold():
    text = lines(crossing.crossed_header(SLOW, "ss_cold"))
    assert ".temp -40" in text and ".temp 125" not in text
    assert ".param vdd=1.14" in text and ".param vcc=2.375" in text


def test_wrong_process_fails():
    with pytest.raises(SimulationOutputError, match="mos_ss"):
        crossing.crossed_header(FAST, "ss_cold")
    with pytest.raises(SimulationOutputError, match="mos_ff"):
        crossing.crossed_header(SLOW, "ff_slow_rc")


def test_unknown_crossing_fails():
    with pytest.raises(SimulationOutputError, match="unknown crossing"):
        crossing.crossed_header(SLOW, "ss_hot")


def test_missing_or_doubled_lines_fail():
    with pytest.raises(SimulationOutputError, match="temp"):
        crossing.crossed_header(SLOW.replace(".temp 125", ""), "ss_cold")
    with pytest.raises(SimulationOutputError, match="vcc"):
        crossing.crossed_header(SLOW + ".param vcc=2.5\n", "ss_cold")
    with pytest.raises(SimulationOutputError, match="cap"):
        crossing.crossed_header(SLOW.replace("cap_wcs", "cap"), "ss_fast_rc")
    with pytest.raises(SimulationOutputError):
        crossing.crossed_header("", "ss_cold")


def test_environment_moves_header_and_supplies(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(FAST)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(source), "SIGNOFF_PROCESS": "ff"}
    changed = crossing.crossed_environment(environment, "ff_hot")
    assert changed["SIGNOFF_VDD"] == "1.14"
    assert changed["SIGNOFF_VCC"] == "2.375"
    assert changed["SIGNOFF_TEMP"] == "125"
    assert ".temp 125" in lines((tmp_path / "header_ff_hot.spice").read_text())
    assert changed["SIGNOFF_HEADER"] == str(tmp_path / "header_ff_hot.spice")
    assert source.read_text() == FAST


def test_environment_refuses_wrong_corner_and_missing_header(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(SLOW)
    with pytest.raises(SimulationOutputError, match="ff corner"):
        crossing.crossed_environment({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(source),
                                      "SIGNOFF_PROCESS": "ss"}, "ff_hot")
    with pytest.raises(SimulationOutputError, match="SIGNOFF_HEADER"):
        crossing.crossed_environment({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_PROCESS": "ss"}, "ss_cold")
    with pytest.raises(OSError):
        crossing.crossed_environment({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none"),
                                      "SIGNOFF_PROCESS": "ss"}, "ss_cold")


def test_enter_without_crossing_changes_nothing(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv(crossing.VARIABLE, raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    before = dict(os.environ)
    assert crossing.enter() is None
    assert dict(os.environ) == before
    assert capsys.readouterr().out == ""


def test_enter_sets_the_crossing(monkeypatch, tmp_path, capsys):
    source = tmp_path / "header.spice"
    source.write_text(SLOW)
    monkeypatch.setenv(crossing.VARIABLE, "ss_fast_rc")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(source))
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_RES", "wcs")
    monkeypatch.setenv("SIGNOFF_CAP", "wcs")
    assert crossing.enter() == "ss_fast_rc"
    assert os.environ["SIGNOFF_HEADER"] == str(tmp_path / "header_ss_fast_rc.spice")
    assert os.environ["SIGNOFF_RES"] == "bcs" and os.environ["SIGNOFF_CAP"] == "bcs"
    assert "# crossing ss_fast_rc" in capsys.readouterr().out


def test_mismatch_sample_keeps_its_sections():
    sample = SLOW.replace("mos_ss", "mos_ss_mismatch").replace("_wcs", "_wcs_mismatch")
    text = lines(crossing.crossed_header(sample, "ss_fast_rc"))
    assert f".lib {MODELS}/cornerRES.lib res_bcs_mismatch" in text
    assert f".lib {MODELS}/cornerCAP.lib cap_bcs_mismatch" in text
    assert f".lib {MODELS}/cornerHBT.lib hbt_wcs_mismatch" in text
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ss_mismatch" in text
