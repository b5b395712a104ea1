import pytest

from sscg.benchparts import BIAS_PINS, bias_lines, tap_followers


def test_used_output_is_renamed_and_others_loaded():
    lines = bias_lines({"i_buf": "ibias"})
    pins = lines[0].split()[2:11]
    assert pins == ["ibias" if pin == "i_buf" else pin for pin in BIAS_PINS]
    loads = [line.split()[0] for line in lines[1:]]
    assert loads == [f"xload_{pin}" for pin in BIAS_PINS if pin != "i_buf"]


def test_supply_and_size():
    lines = bias_lines({"i_div": "a", "i_mod": "b"}, supply="vbias", width="10u")
    assert lines[0].endswith(" vbias vdd 0 bias")
    assert all(" w=10u " in line for line in lines[1:])
    assert len(lines) == 1 + len(BIAS_PINS) - 2


def test_unknown_output_fails():
    with pytest.raises(ValueError, match="i_nothing"):
        bias_lines({"i_nothing": "x"})


def test_tap_followers_load_each_side_of_taps_one_to_three():
    lines = tap_followers("vcc_follower")
    assert len(lines) == 12
    followers = [line for line in lines if line.startswith("xqf")]
    assert followers[0] == "xqfp1 vcc_follower p1 efp1 0 npn13G2 Nx=1"
    assert followers[-1] == "xqfn3 vcc_follower n3 efn3 0 npn13G2 Nx=1"
    assert all(" p4 " not in line and " n4 " not in line for line in lines)
