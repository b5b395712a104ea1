import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import coupling  # noqa: E402

NETLIST = """* ring, extracted by Magic
.subckt ring vtune ibias vcc
+ vdd vss
X5 x2_t ibias vss vss sg13_hv_nmos w=5u l=1u
X9 vb vcc cap_cmim w=36u l=36u
Cw1 ibias vcc 3.0e-15
Cw2 vcc ibias 1.5f
Cw3 ibias vss 40f
Cw4 vb vcc 2.5e-14
Cw5 nbc vss 1e-15
Cw6 vb vss
+ 7e-15
.ends ring
"""


def test_sums_both_orders_and_suffixes():
    total = coupling.coupling(NETLIST, "ring.spice")
    assert total["ibias"] == pytest.approx(4.5e-15)
    assert total["vb"] == pytest.approx(25e-15)


def test_mim_device_and_other_nets_do_not_count():
    total = coupling.coupling(NETLIST, "ring.spice")
    # the 36 um MIM from vb to vcc is a device, and nbc's only capacitor is to vss
    assert total["nbc"] == 0.0


def test_missing_net_fails():
    with pytest.raises(ValueError, match="no net nbc"):
        coupling.coupling(NETLIST.replace("Cw5 nbc vss 1e-15\n", ""), "ring.spice")


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="ring.spice:7"):
        coupling.coupling(NETLIST.replace("1.5f", "1.5x"), "ring.spice")
    with pytest.raises(ValueError, match="not positive"):
        coupling.coupling(NETLIST.replace("1.5f", "-1.5f"), "ring.spice")
    with pytest.raises(ValueError, match="too short"):
        coupling.coupling(NETLIST.replace("Cw4 vb vcc 2.5e-14", "Cw4 vb vcc"), "ring.spice")


def test_not_a_netlist_fails():
    with pytest.raises(ValueError, match="subckt"):
        coupling.coupling("Cw1 ibias vcc 3f\n", "ring.spice")


def test_missing_file_fails(tmp_path, capsys):
    assert coupling.main(["coupling.py", str(tmp_path / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_prints_femtofarads(tmp_path, capsys):
    path = tmp_path / "ring.spice"
    path.write_text(NETLIST)
    assert coupling.main(["coupling.py", str(path)]) == 0
    out = capsys.readouterr().out
    assert "ibias      4.50 fF" in out
    assert "vb        25.00 fF" in out
