import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump_spur  # noqa: E402
from sscg.spiceio import SimulationOutputError  # noqa: E402


class FakeRing(pump_spur.Ring):
    """Bands 4 % apart from 3.6 GHz down, each linear in vtune with its own gain."""

    def __init__(self, top=3.6e9, gain=600e6):
        super().__init__(None, None, None)
        self.top, self.gain = top, gain
        self.vmid = 0.575

    def frequency(self, code, offset):
        self.runs += 1
        return self.top * 0.96 ** code + self.gain * offset


def test_trim_finds_the_nearest_band_from_either_side():
    ring = FakeRing()
    code, at_vmid = ring.trim(13)
    bands = [3.6e9 * 0.96 ** c for c in range(32)]
    expected = min(range(32), key=lambda c: abs(bands[c] - 3.0e9))
    assert code == expected == 4
    assert at_vmid == pytest.approx(bands[4])
    # the nearer band lies on the other side of the target
    ring = FakeRing(top=3.0e9 / 0.96 ** 4 * 1.03)
    code, _ = ring.trim(0)
    assert code == 5
    assert abs(ring.frequency(code, 0) - 3.0e9) == min(abs(ring.frequency(c, 0) - 3.0e9) for c in range(32))
    assert ring.runs < 40


@pytest.mark.parametrize("top", [3.6e9, 3.0e9 / 0.96 ** 4 * 1.03, 2.9e9, 3.0e9 / 0.96 ** 31 * 1.01])
def test_trim_keeps_the_same_code_from_every_start(top):
    codes = {FakeRing(top=top).trim(start)[0] for start in range(32)}
    bands = [top * 0.96 ** c for c in range(32)]
    assert codes == {min(range(32), key=lambda c: abs(bands[c] - 3.0e9))}


def test_trim_from_the_right_code_takes_two_runs():
    ring = FakeRing()
    ring.trim(4)
    assert ring.runs == 2


def test_lock_point_and_gain_of_a_linear_band():
    ring = FakeRing(gain=611e6)
    code, at_vmid = ring.trim(10)
    offset, kvco = ring.lock_point(code, at_vmid)
    assert kvco == pytest.approx(611e6, rel=1e-9)
    assert ring.frequency(code, offset) == pytest.approx(3.0e9, rel=1e-9)
    # a gain twice the guess still converges within the allowed tries
    ring = FakeRing(gain=1000e6)
    offset, kvco = ring.lock_point(*ring.trim(10))
    assert kvco == pytest.approx(1000e6, rel=1e-9)


def test_lock_point_rejects_a_falling_band():
    ring = FakeRing(gain=-400e6)
    with pytest.raises(SimulationOutputError, match="df/dvtune"):
        ring.lock_point(4, ring.frequency(4, 0))
