import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop as whole  # noqa: E402
from sscg.restart import flat_devices  # noqa: E402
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
.subckt ring vtune b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 en p1 vcc vdd vss
X3 p4 xl4p_m0 cap_cmim l=1.15u w=1.15u
X4 xl4p_m0 xl4p_d0
+ cap_cmim l=1.15u w=1.15u
X5 xl4p_d0 qf0 vss vss sg13_lv_nmos w=0.15u l=0.13u
X6 xl4p_m0 vss vss vss sg13_lv_nmos w=0.15u l=0.13u
X9 p4 xl4n_c2 cap_cmim l=2.9u w=2.9u
X26 xl4n_c2 qb2 vss vss sg13_lv_nmos w=1.2u l=0.13u
X27 p4 xl4n_c3 cap_cmim l=2.9u w=5.8u
X28 xl4n_c3 qb3 vss vss sg13_lv_nmos w=1.2u l=0.13u
X19 net_j vcc vss rppd l=16.3u w=4u b=0
X295 net_j vb vss rppd l=16.3u w=4u b=0
X40 vb net_k1 vss rppd l=19u w=1u b=0
X41 net_k1 net_k2 vss rppd l=19u w=1u b=0
X42 net_k2 vss vss rppd l=19u w=1u b=0
X50 vb net_h vss rppd l=2u w=1u b=0
X51 net_h p4 vss rppd l=2u w=1u b=0
X60 vcc p1 p4 vss npn13G2 Nx=1
X272 vb vcc cap_cmim l=36u w=36u
Cw1 net_j p4 1f
Rfloat1 net_f 0 1e15
.ends
.subckt other a b
X1 a b cap_cmim l=1u w=1u
.ends
"""

SCHEMATIC = """\
* schematic
.subckt ring_node node q vb vss
xc node c cap_cmim w=1.45u l=1.45u
xs c q vss vss sg13_lv_nmos w=0.6u l=0.13u
xvar vb node vb vb sg13_hv_pmos w=21u l=0.4u
.ends ring_node
.subckt ring vtune b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 en p1 n1 vcc vdd vss
xl1p p1 qb0 vb vss ring_node
xl1n n1 qb0 vb vss ring_node
xrb vcc vb vss rppd w=4u l=32.6u
.ends ring
"""


def test_flat_devices_reads_the_kit_devices_and_their_nets():
    ports, devices = flat_devices(EXTRACTED, "ring")
    assert ports[:3] == ["vtune", "b0", "b1"] and ports[-4:] == ["p1", "vcc", "vdd", "vss"]
    assert devices["x4"] == ("cap_cmim", ["xl4p_m0", "xl4p_d0"])
    assert devices["x26"] == ("sg13_lv_nmos", ["xl4n_c2", "qb2", "vss", "vss"])
    assert devices["x60"] == ("npn13g2", ["vcc", "p1", "p4", "vss"])
    assert len(devices) == 17 and "x1" not in devices


def test_flat_devices_names_the_nets_of_each_level_as_ngspice_does():
    ports, devices = flat_devices(SCHEMATIC, "ring")
    assert ports[-5:] == ["p1", "n1", "vcc", "vdd", "vss"]
    assert devices["xl1p.xc"] == ("cap_cmim", ["p1", "xl1p.c"])
    assert devices["xl1n.xs"] == ("sg13_lv_nmos", ["xl1n.c", "qb0", "vss", "vss"])
    assert devices["xl1n.xvar"] == ("sg13_hv_pmos", ["vb", "n1", "vb", "vb"])
    assert devices["xrb"] == ("rppd", ["vcc", "vb", "vss"])


def test_flat_devices_fails_without_the_cell_or_with_an_unknown_part():
    with pytest.raises(SimulationOutputError, match="subckt ring"):
        flat_devices(EXTRACTED.replace("subckt ring", "subckt rung"), "ring")
    with pytest.raises(SimulationOutputError, match="neither"):
        flat_devices(SCHEMATIC.replace("vss rppd", "vss rpoly"), "ring")
    with pytest.raises(SimulationOutputError, match="ports"):
        flat_devices(SCHEMATIC.replace("xl1p p1 qb0 vb vss", "xl1p p1 qb0 vb"), "ring")


def restart_of(text, switched=()):
    return whole.ring_restart(flat_devices(text, "ring"), switched)


def test_restart_solves_the_joints_of_split_resistors_anew():
    restart = restart_of(EXTRACTED)
    # xrb's joint between vb and vcc, and xrbl's chain of joints from vb to vss
    assert {"net_j", "net_k1", "net_k2", "vb"} <= restart.nets
    assert "net_j" in restart and "x19.1" in restart and "x41.1" in restart
    # a joint towards a tap, a middle plate and a bank line of an unchanged bit stay held
    for node in ("net_h", "xl4p_m0", "xl4p_d0", "xl4n_c2", "xl4n_c3", "p4", "x51.1", "x3.1", "x60.1"):
        assert node not in restart
    # ports are the outer nets' business
    assert "vtune" not in restart and "p1" not in restart


def test_restart_solves_the_bank_line_of_a_switched_bit_only():
    restart = restart_of(EXTRACTED, ["qb2"])
    assert "xl4n_c2" in restart and "x9.1" in restart
    assert "xl4n_c3" not in restart and "x27.1" not in restart
    restart = restart_of(EXTRACTED, ["qb3"])
    assert "xl4n_c3" in restart and "xl4n_c2" not in restart


def test_restart_of_the_schematic_reaches_into_the_ring_nodes():
    restart = restart_of(SCHEMATIC, ["qb0"])
    assert "xl1p.c" in restart and "xl1p.xs.1" in restart and "xl1n.xvar.1" in restart
    assert "xl1p.xc.1" in restart and "vb" in restart
    assert "xl1p.c" not in restart_of(SCHEMATIC)


def test_restart_with_an_unknown_port_fails():
    ports, devices = flat_devices(SCHEMATIC.replace("ring vtune b0", "ring b0"), "ring")
    with pytest.raises(SimulationOutputError, match="no port vtune"):
        whole.ring_restart((ports, devices))


def test_state_of_holds_what_the_restart_keeps_and_guesses_the_rest(tmp_path):
    nodes = ["xtop.xring.net_j", "xtop.xring.x19.1", "xtop.xring.net_k2", "xtop.xring.net_h", "xtop.xring.vb",
             "xtop.xring.xl4n_c2", "xtop.xring.xl4n_c3", "xtop.xring.p4", "xtop.vctrl", "xtop.xcp.a", "ref"]
    write_raw(tmp_path / "state.raw", ["time"] + [f"v({node})" for node in nodes],
              [[1e-9, 1.98, 1.98, 0.7, 1.5, 1.56, 0.0, 0.01, 1.8, 0.55, 0.3, 0.0]])
    held, guessed = whole.state_of(tmp_path / "state.raw", restart_of(EXTRACTED, ["qb2"]))
    assert set(held) == {"v(xtop.xring.net_h)", "v(xtop.xring.xl4n_c3)", "v(xtop.xring.p4)"}
    assert set(guessed) == {"v(xtop.xring.net_j)", "v(xtop.xring.x19.1)", "v(xtop.xring.net_k2)",
                            "v(xtop.xring.vb)", "v(xtop.xring.xl4n_c2)", "v(xtop.xcp.a)"}
    assert guessed["v(xtop.xring.net_j)"] == 1.98 and held["v(xtop.xring.p4)"] == 1.8


def test_code_lines_names_the_bits_that_change():
    assert whole.code_lines(17, 12) == ["qb0", "qb2", "qb3", "qb4"]
    assert whole.code_lines(12, 13) == ["qb0"]
    assert whole.code_lines(16, 0, "f") == ["qf4"]
    assert whole.code_lines(12, 12) == []


def solution_log(vb):
    return ("Initial Transient Solution\n--------------------------\n\nNode      Voltage\n----      -------\n"
            f"xtop.vmid  0.575\nxtop.xring.vb  {vb}\nvvcc#branch  -0.02\n\n No. of Data Rows : 3\n")


def test_vb_move_is_the_end_mean_less_the_operating_point(tmp_path):
    times = [0.0, 1e-9, 2e-9, 2.5e-9, 3e-9]
    write_raw(tmp_path / "state.raw", ["time", "v(xtop.xring.vb)"],
              [[time, 1.40 + 0.002 * time / 3e-9] for time in times])
    level, move = whole.vb_move(solution_log(1.4005), tmp_path / "state.raw")
    assert level == 1.4005
    # mean over the last ns: 1.40 + 0.002 * 2.5 / 3
    assert move == pytest.approx(0.002 * 2.5 / 3 - 0.0005, abs=1e-9)
    _, move = whole.vb_move(solution_log(1.4030), tmp_path / "state.raw")
    assert move < 0


def test_vb_move_without_vb_in_the_solution_fails(tmp_path):
    write_raw(tmp_path / "state.raw", ["time", "v(xtop.xring.vb)"], [[0.0, 1.4], [2e-9, 1.4]])
    with pytest.raises(SimulationOutputError, match="lacks xtop.xring.vb"):
        whole.vb_move(solution_log(1.4).replace("xtop.xring.vb", "xtop.xring.vt"), tmp_path / "state.raw")
    with pytest.raises(SimulationOutputError, match="no initial"):
        whole.vb_move("no table here\n", tmp_path / "state.raw")


def test_the_closed_run_reads_the_divider_period_from_the_last_two_edges(chain, tmp_path):
    loop = chain(0)
    (tmp_path / "cells.sp").write_text(EXTRACTED)
    loop.cells = str(tmp_path / "cells.sp")
    write_raw(tmp_path / "start.raw", ["time", "v(xtop.xring.p4)", "v(xtop.xring.vb)"], [[1e-9, 1.8, 1.56]])
    loop.closed(12, 0.53, tmp_path / "start.raw", 17, -0.9e-9, cycles=4)
    deck = chain.decks[-1][1]
    assert "meas tran div_b when v(div_clk)=0.6 rise=last" in deck
    assert "meas tran div_a when v(div_clk)=0.6 rise=last to=$&before_b" in deck
    assert "let before_b = div_b - 10p" in deck
    assert ".nodeset v(xtop.xring.vb)=1.56" in deck and ".ic v(xtop.xring.p4)=1.8" in deck


def test_lock_transient_writes_one_row_a_reference_cycle(tmp_path):
    figures = {"times": np.array([10e-9, 18e-9, 26e-9]), "corrected": np.array([250e-12, 120e-12, -20e-12])}
    time = np.linspace(9e-9, 27e-9, 181)
    waves = {"time": time, "vtune": np.where(time < 18e-9, 0.5, 0.6)}
    whole.lock_transient(figures, waves, tmp_path / "lock.csv")
    rows = (tmp_path / "lock.csv").read_text().splitlines()
    assert rows[0] == "time_us,phase_error_ps,vtune_v"
    assert rows[1] == "0.00000,250.00,0.50000"
    first = [float(value) for value in rows[2].split(",")]
    assert first[0] == pytest.approx(0.008) and first[1] == 120.0 and first[2] == pytest.approx(0.5, abs=0.01)
    assert [float(value) for value in rows[3].split(",")][2] == pytest.approx(0.6, abs=0.01)


def test_lock_transient_fails_when_vtune_ends_early(tmp_path):
    figures = {"times": np.array([10e-9, 18e-9, 26e-9]), "corrected": np.array([250e-12, 120e-12, -20e-12])}
    waves = {"time": np.linspace(9e-9, 20e-9, 50), "vtune": np.full(50, 0.5)}
    with pytest.raises(SimulationOutputError, match="span"):
        whole.lock_transient(figures, waves, tmp_path / "lock.csv")
