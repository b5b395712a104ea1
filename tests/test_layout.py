import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import ring  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_ports_follow_the_schematic():
    with open(os.path.join(ROOT, "spice", "ring.sp")) as deck:
        ports = ring.subckt_ports(deck.read())
    assert ports[:2] == ["vtune", "vref"]
    assert ports[-3:] == ["vcc", "vdd", "vss"]
    assert len(ports) == 23
    assert [port for port in ports if port[0] in "pn" and port[1:].isdigit()] == ["p1", "n1", "p2", "n2", "p3", "n3"]


def test_continued_subckt_line_is_joined():
    text = ".subckt ring a b\n+ c d\n.ends\n"
    assert ring.subckt_ports(text) == ["a", "b", "c", "d"]
    with pytest.raises(ValueError):
        ring.subckt_ports(text, "ring_stage")


def test_bus_loops_do_not_touch():
    radii, outer = ring.bus_radii(50.0)
    widths = dict(ring.BUS)
    names = [name for name, _ in ring.BUS]
    for inner_name, outer_name in zip(names, names[1:]):
        gap = radii[outer_name] - widths[outer_name] / 2 - (radii[inner_name] + widths[inner_name] / 2)
        assert gap == pytest.approx(ring.BUS_SPACE)
    assert outer == pytest.approx(radii[names[-1]] + widths[names[-1]] / 2)


def test_fine_unit_keeps_top_metal_apart():
    for width, _, _, _ in ring.FINE:
        node_end, via, second, pitch = ring.fine_unit(width)
        assert second - node_end >= ring.TM1_SPACE
        # top via 0.42 um inside a link pad that starts TM1_SPACE after the node plate
        assert via - 0.82 >= node_end + ring.TM1_SPACE - 1e-9
        assert pitch > second + width


def test_block_columns_leave_room_between_plates():
    cols, width = ring.block_columns()
    order = sorted(cols.items(), key=lambda item: item[1])
    assert [name for name, _ in order][:2] == ["c4", "c3"]
    assert width > order[-1][1]


def test_p_and_n_taps_are_equal():
    for y_npn in (30.0, 35.43):
        p, n = ring.tap_lengths(y_npn)
        assert p == pytest.approx(n)
        crossed_p, crossed_n = ring.tap_lengths(y_npn, crossed=True)
        assert crossed_p == pytest.approx(crossed_n)
        assert p - crossed_p == pytest.approx(2 * ring.DROP_OFFSET)


def test_tap_runs_stay_under_the_pair():
    h = ring.tap_heights(35.0)
    assert h["outer"] - h["inner"] == pytest.approx(ring.TRACK_GAP)
    # p's run stays within the room that the stage leaves under the pair
    assert h["run_p"] < h["run_n"] < h["base"]
    assert 35.0 - h["run_p"] < 3.33 + 2.5 - 0.3


def test_missing_kit_stops_with_a_message(tmp_path):
    gds = tmp_path / "ring.gds"
    gds.write_text("an earlier drawing")
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "ring.py"), "--out", str(gds)],
                         env=env, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "kit file missing" in run.stderr
    assert "nokit" in run.stderr
    assert not gds.exists()
