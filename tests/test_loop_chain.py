import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop as whole  # noqa: E402
from sscg.spiceio import SimulationOutputError, StepFailure  # noqa: E402
from test_spiceio import write_raw  # noqa: E402


def log_of(cpu, points):
    return f"Transient timepoints = {points}\nTotal analysis time (seconds) = {cpu}\n"


@pytest.fixture
def chain(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("")
    (tmp_path / "mash_cosim.vvp").write_text("")
    decks = []

    def install(failures):
        def fake(folder, name, deck):
            decks.append((name, deck))
            if len(decks) <= failures:
                raise StepFailure(f"{name} stopped", 316.95e-9, log_of(450, 0))
            return log_of(824, 83838)
        monkeypatch.setattr(whole, "run_ngspice", fake)
        return whole.Loop(tmp_path, "header.sp", "cells.sp", 1.2, 2.5)
    install.decks = decks
    return install


def tran_step(deck):
    line = next(line for line in deck.splitlines() if line.startswith("tran "))
    return float(line.split()[-1])


def test_a_retried_run_counts_its_retry_and_keeps_the_finished_attempt(chain, tmp_path):
    loop = chain(1)
    folder, log = loop.simulate("closed", ["* deck"], lambda step: [f"tran 1p 1n 0 {step:.4g}"], 6.683e-12)
    assert folder == tmp_path / "closed_retry1"
    assert (loop.retries, loop.timepoints) == (1, 83838)
    assert loop.runs == {"closed_retry1": (824.0, 83838)}
    assert loop.cpu == pytest.approx(824 + 450)
    names = [name for name, _ in chain.decks]
    assert names == ["closed", "closed_retry1"]
    assert tran_step(chain.decks[1][1]) < tran_step(chain.decks[0][1])
    assert any("stopped attempts took 450 s" in line for line in loop.account())


def test_a_clean_run_has_no_retry(chain, tmp_path):
    loop = chain(0)
    folder, _ = loop.simulate("start", ["* deck"], lambda step: [f"tran 1p 1n 0 {step:.4g}"], 6.683e-12)
    assert folder == tmp_path / "start"
    assert (loop.retries, loop.cpu) == (0, 824)
    assert loop.account() == ["# run start: 824 s of CPU, 83838 time points"]


def test_three_stops_fail_the_chain(chain):
    loop = chain(3)
    with pytest.raises(StepFailure):
        loop.simulate("closed", ["* deck"], lambda step: [f"tran 1p 1n 0 {step:.4g}"], 6.683e-12)
    assert len(chain.decks) == 3


def test_point_state_leaves_out_the_stand_in_loads(tmp_path):
    names = ["v(xtop.vmid)", "v(xtop.xbias.go)", "v(xtop.i_cp)", "v(xtop.xload_i_cp.1)", "v(q.xtop.x#c)", "v(ref)"]
    write_raw(tmp_path / "point.raw", names, [[0.575, 1.59, 0.9, 0.9, 0.1, 0.0]])
    point = whole.point_state(tmp_path / "point.raw", ["i_cp"])
    assert point == {"v(xtop.vmid)": 0.575, "v(xtop.xbias.go)": 1.59}


def test_point_state_without_vmid_fails(tmp_path):
    write_raw(tmp_path / "point.raw", ["v(xtop.xbias.go)"], [[1.59]])
    with pytest.raises(SimulationOutputError, match="vmid"):
        whole.point_state(tmp_path / "point.raw", [])


TOP = """* top
.subckt sscg_top ref div_clk vcc vss
+ preset
xbias en i_ring i_div i_cp i_win vcc vss bias
xpfd ref div_clk up dn vss pfd
xcp up dn vctrl i_cp vss cp
xlpf vctrl vtune preset vmid vss lpf
xwin vtune vmid i_win vss vwin
xring vtune vmid tap2p tap2n i_ring vcc vss ring
xdiv tap2p tap2n divp divn i_div vcc vss divchain tail=8
.ends sscg_top
"""


def test_point_top_keeps_the_ring_and_its_bias_and_loads_the_other_outputs():
    lines, loads = whole.point_top(TOP)
    assert sorted(loads) == ["i_cp", "i_div"]
    assert lines[0] == ".subckt point_top ref div_clk vcc vss  preset"
    assert lines[-1] == ".ends point_top"
    text = "\n".join(lines)
    assert "xpfd" not in text and "xcp " not in text and "xdiv" not in text
    assert "xload_i_cp i_cp i_cp vss vss sg13_hv_nmos" in text
    assert "xload_i_ring" not in text and "xload_i_win" not in text
    assert "xring vtune vmid tap2p tap2n i_ring vcc vss ring" in text


def test_point_top_without_the_ring_fails():
    with pytest.raises(SimulationOutputError, match="lacks ring"):
        whole.point_top(TOP.replace("xring vtune vmid tap2p tap2n i_ring vcc vss ring\n", ""))


def test_point_deck_presets_the_filter_and_grounds_the_unused_ports():
    lines, _ = whole.point_top((Path(__file__).resolve().parent.parent / "spice" / "sscg_top.sp").read_text())
    text = "\n".join(whole.point_deck("header.sp", "cells.sp", 1.2, 2.5, 17, 16, lines))
    assert "xrpre logic preset" in text and "xrbe logic bias_en" in text
    assert "xrdiv_clk 0 div_clk" in text and "xrd3 0 d3" in text
    assert "xload_i_div " in text and "xload_i_cp " in text and "xpfd" not in text
    assert "+ bias_en ring_en cp_en preset hi lo clk_outp clk_outn vcc vdd 0 point_top" in text


EXTRACTED = """\
* extracted
.subckt ring vtune vref b0 p4 vcc vss
X3 p4 xl4p_m0 cap_cmim l=1.15u w=1.15u
X9 p4 xl4p_c2
+ cap_cmim l=2.28u w=2.28u
X26 xl4n_c2 qb2 vss vss sg13_lv_nmos w=1.2u l=0.13u
X272 vb vcc cap_cmim l=36u w=36u
X295 vb vss vss rppd w=1u l=19u b=0
.ends
.subckt other a b
X1 a b cap_cmim l=1u w=1u
.ends
"""


def test_ring_devices_reads_the_kit_devices_and_their_nets():
    devices = whole.ring_devices(EXTRACTED)
    assert devices == {"x3": ["p4", "xl4p_m0"], "x9": ["p4", "xl4p_c2"], "x26": ["xl4n_c2", "qb2", "vss", "vss"],
                       "x272": ["vb", "vcc"], "x295": ["vb", "vss", "vss"]}


def test_ring_devices_without_the_ring_fails():
    with pytest.raises(SimulationOutputError, match="subckt ring"):
        whole.ring_devices(EXTRACTED.replace("subckt ring", "subckt rung"))


def test_start_state_solves_the_extracted_devices_on_resolved_nets_anew(tmp_path):
    nodes = ["xtop.xring.x272.1", "xtop.xring.x295.dt", "xtop.xring.x3.1", "xtop.xring.x9.1", "xtop.xring.xl4n_c2",
             "xtop.xring.xl4n_c3", "xtop.xring.qb2", "xtop.xring.xqb2_a", "xtop.xring.p4"]
    write_raw(tmp_path / "state.raw", ["time"] + [f"v({node})" for node in nodes],
              [[1e-9, 1.56, 0.1, 0.3, 0.2, 0.0, 0.01, 0.0, 1.2, 0.35]])
    held, guessed = whole.state_of(tmp_path / "state.raw", ["c2"], whole.ring_devices(EXTRACTED))
    assert set(held) == {"v(xtop.xring.x3.1)", "v(xtop.xring.xl4n_c3)", "v(xtop.xring.p4)"}
    assert set(guessed) == {"v(xtop.xring.x272.1)", "v(xtop.xring.x295.dt)", "v(xtop.xring.x9.1)",
                            "v(xtop.xring.qb2)", "v(xtop.xring.xqb2_a)"}
    assert guessed["v(xtop.xring.x272.1)"] == 1.56

    # without the devices, a MIM plate on vb is held as before
    held, _ = whole.state_of(tmp_path / "state.raw", ["c2"])
    assert "v(xtop.xring.x272.1)" in held and "v(xtop.xring.xl4n_c2)" not in held
