import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import cdl  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NETLIST = """* a stage
.subckt stage inp outn e vcc vss
xq1 outn inp e vss npn13G2 Nx=1
xr1 vcc outn vss rppd w=1u l=1.8u
xmt e nb vss vss sg13_hv_nmos w=80u l=1u ng=16
+ as=16.7p ad=15.2p
xc0 outn vss cap_cmim w=1.45u l=1.45u
.ends stage

.subckt top a b vcc vss
x1 a b e vcc vss stage
.ends top
"""


def lines_of(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_kit_devices_become_elements():
    out = lines_of(cdl.convert(NETLIST))
    assert "Qq1 outn inp e vss npn13G2 we=0.07u le=0.9u Nx=1" in out
    assert "Rr1 vcc outn vss rppd w=1u l=1.8u" in out
    assert "Cc0 outn vss cap_cmim w=1.45u l=1.45u" in out
    assert "Mmt e nb vss vss sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p" in out


def test_own_subcircuits_stay_calls():
    out = lines_of(cdl.convert(NETLIST))
    assert "x1 a b e vcc vss stage" in out
    assert out.count(".ends stage") == 1


def test_wrong_pin_count_fails():
    with pytest.raises(ValueError, match=r"netlist:3: npn13G2 needs 4 pins, xq1 has 3"):
        cdl.convert(NETLIST.replace("xq1 outn inp e vss", "xq1 outn inp e"))


def test_foreign_elements_fail():
    with pytest.raises(ValueError, match="neither a kit device"):
        cdl.convert(NETLIST.replace("xc0 outn", "c0 outn"))
    with pytest.raises(ValueError, match=r"\.param has no place"):
        cdl.convert(".param w=1u\n" + NETLIST)


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match=".ends"):
        cdl.convert(NETLIST.replace(".ends top\n", ""))


def test_ring_converts(tmp_path):
    out = tmp_path / "ring.cdl"
    assert cdl.main(["cdl.py", os.path.join(ROOT, "spice", "ring.sp"), str(out)]) == 0
    text = out.read_text()
    assert sum(line.startswith("Q") for line in text.splitlines()) == 4
    assert not any(line.lower().startswith("x") and "npn13g2" in line.lower() for line in text.splitlines())


def test_missing_input_fails(tmp_path, capsys):
    assert cdl.main(["cdl.py", str(tmp_path / "none.sp"), str(tmp_path / "out.cdl")]) == 1
    assert "none.sp" in capsys.readouterr().err
    assert not (tmp_path / "out.cdl").exists()
