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


def test_bundle_lines_do_not_touch():
    heights, top = ring.bundle_lines(10.0)
    widths = dict(ring.BUS)
    names = [name for name, _ in ring.BUS]
    for lower, upper in zip(names, names[1:]):
        gap = heights[upper] - widths[upper] / 2 - (heights[lower] + widths[lower] / 2)
        assert gap == pytest.approx(ring.BUS_SPACE)
    assert top == pytest.approx(heights[names[-1]] + widths[names[-1]] / 2)


def test_vss_between_vcc_and_the_tail_bias():
    heights, _ = ring.bundle_lines(0.0)
    for bias in ("ibias", "nbc"):
        assert heights[bias] < heights["vss"] < heights["vcc"]
    names = [name for name, _ in ring.BUS]
    assert abs(names.index("vb") - names.index("vcc")) == 1


def test_tracks_alternate_with_shields():
    shields, tracks = ring.channel()
    assert len(shields) == len(tracks) + 1 == 5
    centres = sorted(shields + tracks)
    assert centres[0::2] == shields
    pitch = ring.TRACK_WIDTH + ring.TRACK_SPACE
    assert all(b - a == pytest.approx(pitch) for a, b in zip(centres, centres[1:]))
    # the node blocks' ties stay clear of the outer shield
    assert ring.BLOCK_X - 0.59 - (shields[-1] + ring.TRACK_WIDTH / 2) >= 0.6 - 1e-9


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


def test_p_and_n_inputs_are_equal():
    for y_npn in (30.0, 35.43):
        p, n = ring.run_lengths(y_npn)
        assert p == pytest.approx(n)
        crossed_p, crossed_n = ring.run_lengths(y_npn, crossed=True)
        assert crossed_p == pytest.approx(p)
        assert crossed_n == pytest.approx(n)


def test_stage_one_takes_its_inputs_crossed():
    ends, climbs = ring.run_ends()
    assert climbs["p"] < 0 < climbs["n"]
    ends_crossed, climbs_crossed = ring.run_ends(crossed=True)
    assert ends_crossed == ends
    assert climbs_crossed == {"p": climbs["n"], "n": climbs["p"]}


def test_runs_stay_under_the_pair():
    h = ring.run_heights(35.43)
    assert h["run_p"] < h["run_n"] < h["base"]
    # both runs clear the cascode's drain bar (Metal2 at 29.1 in the stage)
    assert h["run_p"] - 0.15 > 29.1 + 0.21 + 0.21


def test_every_track_is_as_long_as_the_longest():
    offsets = ring.slice_offsets()
    assert sorted(offsets.values()) == [0.0, 32.0, 64.0, 96.0]
    assert offsets[1] == max(offsets.values())
    runs = (32.6, 33.53)
    spans = ring.track_spans(offsets, 37.93, runs, offsets[1] + 41.5)
    lengths = {k: top - bottom for k, (bottom, top) in spans.items()}
    assert max(lengths.values()) == pytest.approx(min(lengths.values()))
    # each track reaches its own stage's strap and the next stage's runs
    for k, (bottom, top) in spans.items():
        for y in [offsets[k] + 37.93] + [offsets[k % 4 + 1] + r for r in runs]:
            assert bottom < y < top
    assert spans[4][1] >= offsets[1] + 41.5
    # no track reaches lower than the lowest that one needs
    assert min(b for b, _ in spans.values()) == pytest.approx(offsets[3] + 32.6 - 0.21)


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
