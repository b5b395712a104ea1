import pytest

from sscg.benchparts import BIAS_PINS, bias_lines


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
