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
    assert [name for name, _ in order][:2] == ["fix", "c4"]
    assert width > order[-1][1]


def test_tap_wires_are_close_in_length():
    p, n = ring.tap_lengths(34.0)
    assert p > 0 and n > p
    assert n - p == pytest.approx(4 * ring.TRACK_GAP + 2 * ring.PAIR_OFFSET + 0.6)


def test_missing_kit_stops_with_a_message(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "ring.py")],
                         env=env, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "kit file missing" in run.stderr
    assert not os.path.exists(str(tmp_path / "ring.gds"))
