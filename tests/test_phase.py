import math

import numpy as np
import pytest

from sscg import phase
from sscg.spiceio import SimulationOutputError

VDD = 1.2
T_REF = 8e-9
N = 23.94
TAU = 0.4e-6
STATIC = 20e-12
INITIAL = 1e-9
DIVIDER_DELAY = 15e-12


def moduli(cycles, seed=3):
    """Moduli of mean N swinging 20..27 like the modulator's: a first-order carry plus a differenced random term."""
    generator = np.random.default_rng(seed)
    accumulator, carries = 0.0, []
    for _ in range(cycles + 1):
        accumulator += N - 23
        carries.append(int(accumulator >= 1.0))
        accumulator -= carries[-1]
    shaped = generator.integers(-2, 2, cycles + 2)
    return np.array([23 + carries[k] + shaped[k + 1] - shaped[k] for k in range(cycles + 1)])


def clock(rising, period, low=0.0, high=VDD):
    """Piecewise-linear square wave with 20 ps edges centred on the given rising times."""
    edge = 10e-12
    points = []
    for start in rising:
        fall = start + period / 2
        points += [(start - edge, low), (start + edge, high), (fall - edge, high), (fall + edge, low)]
    time, value = zip(*points)
    return np.array(time), np.array(value)


def synthetic(cycles=900, delay=lambda t: INITIAL * np.exp(-t / TAU) + STATIC, wrong_at=None):
    """wrdata columns of a loop whose oscillator phase lags by delay(t) and whose divider counts the moduli."""
    counts = moduli(cycles)
    vco_period = T_REF / N
    total = int(np.sum(counts)) + 50
    ideal = np.arange(total) * vco_period + 2e-9
    vco_edges = ideal + delay(ideal)
    starts = np.concatenate(([0], np.cumsum(counts)))[: cycles + 1]
    div_edges = vco_edges[starts] + DIVIDER_DELAY
    ref_edges = 2e-9 + np.arange(cycles) * T_REF

    words = counts - 16
    if wrong_at is not None:
        words[wrong_at] += 1

    grid = []
    signals = {}
    for name, (time, value) in {
        "ref": clock(ref_edges, T_REF),
        "div": clock(div_edges, T_REF),
        "vco": clock(vco_edges, vco_period, low=-0.4, high=0.4),
    }.items():
        signals[name] = (time, value)
        grid.append(time)
    # the word changes half a cycle after each divider edge
    change = div_edges + T_REF / 2
    word_time = np.concatenate(([0.0], np.column_stack((change[:-1] - 1e-12, change[:-1] + 1e-12)).ravel()))
    word_value = np.concatenate(([words[0]], np.column_stack((words[:-1], words[1:])).ravel())).astype(float)
    signals["word"] = (word_time, word_value)
    grid.append(word_time)

    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time <= ref_edges[-1] + T_REF / 4)]
    data = {"time": time}
    for name, (points, value) in signals.items():
        data[name] = np.interp(time, points, value)
    data["vtune"] = np.full(time.size, 0.556)
    return data, counts


def test_settling_of_decaying_error():
    data, counts = synthetic()
    result = phase.analyse(data, N, VDD)
    expected = TAU * math.log(INITIAL / 50e-12)
    # the raw error carries the moduli's own phase, whose window mean is not zero
    pattern = phase.modulator_phase(counts[: result["cycles"] - 1], N, T_REF / N)
    static = STATIC + DIVIDER_DELAY + np.mean(pattern[-64:])
    assert result["settled"] and result["locked"]
    assert result["settling_time"] == pytest.approx(expected, abs=2 * T_REF)
    assert result["static_phase_error"] == pytest.approx(static, abs=2e-12)
    assert result["initial_phase_error"] == pytest.approx(INITIAL + STATIC, abs=0.5e-9)
    assert result["count_errors"] == 0


def test_modulator_pattern_is_removed_before_settling():
    result = phase.analyse(synthetic()[0], N, VDD)
    tail = result["errors"][-200:]
    assert np.ptp(tail) > 0.3e-9
    assert np.ptp(result["corrected"][-200:]) < 5e-12


def test_slow_decay_does_not_settle():
    data, _ = synthetic(cycles=300, delay=lambda t: INITIAL * np.exp(-t / 4e-6))
    result = phase.analyse(data, N, VDD)
    assert not result["settled"]
    assert not result["locked"]


def test_swapped_edges_flip_the_sign():
    reference = np.arange(10) * T_REF
    divider = reference + np.linspace(300e-12, 100e-12, 10)
    _, lagging, _ = phase.phase_errors(reference, divider)
    _, swapped, _ = phase.phase_errors(divider, reference)
    assert np.all(lagging > 0)
    np.testing.assert_allclose(swapped, -lagging)


def test_wrong_count_fails_lock():
    result = phase.analyse(synthetic(wrong_at=880)[0], N, VDD)
    assert result["settled"]
    assert result["count_errors"] == 1
    assert not result["locked"]


def test_missing_file_fails(tmp_path, capsys):
    assert phase.main([str(tmp_path / "absent.txt"), "--modulus", "23.94"]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    path.write_text("0 1 0 1 0 0 0 0 0 0\n1e-9 1 1e-9 nonsense 1e-9 0 1e-9 0 1e-9 0.5\n")
    assert phase.main([str(path), "--modulus", "23.94"]) == 1
    assert "unparsed" in capsys.readouterr().err


def test_too_few_edges_fails():
    with pytest.raises(SimulationOutputError, match="edges"):
        phase.phase_errors([1e-9], [1.1e-9, 9e-9])


def test_wrong_word_latency_fails_lock():
    # the synthetic divider applies each word to the cycle that its edge starts
    data = synthetic()[0]
    assert phase.analyse(data, N, VDD, latency=0)["count_errors"] == 0
    late = phase.analyse(data, N, VDD, latency=1)
    assert late["count_errors"] > 0
    assert not late["locked"]


def test_drift_inside_the_band_does_not_settle():
    # a ramp of 60 ps over the last window stays inside +-50 ps of its mean but is still moving
    ramp = lambda t: STATIC + 60e-12 * np.clip((t - 1.5e-6) / (64 * T_REF), 0, None)
    data, _ = synthetic(cycles=260, delay=ramp)
    result = phase.analyse(data, N, VDD)
    assert result["settling_cycles"] <= result["cycles"] - 64
    assert not result["settled"]


def test_one_window_after_settling_is_enough():
    # settles in about 27 cycles, then one 32-cycle window
    data, _ = synthetic(cycles=64, delay=lambda t: 300e-12 * np.exp(-t / 80e-9) + STATIC)
    result = phase.analyse(data, N, VDD, window=32)
    assert result["settled"] and result["locked"]
    assert result["settling_time"] == pytest.approx(80e-9 * math.log(300 / 50), abs=2 * T_REF)


def test_count_boundaries_keep_counts_when_a_crossing_sits_on_the_divider_edge():
    from sscg.counting import cycle_counts
    period = 1 / 3e9
    vco = np.arange(3000) * period
    moduli = np.array([24, 23, 25, 24, 22, 26] * 15)
    # each divider edge two VCO periods after its count's last edge, plus or minus 0.3 ps
    completes = np.cumsum(np.concatenate(([10], moduli)))
    jitter = np.where(np.arange(completes.size) % 2, 0.3e-12, -0.3e-12)
    div = vco[completes] + 2 * period + jitter
    # counting on the edges themselves takes the coinciding crossing into alternate cycles
    assert np.any(cycle_counts(vco, div) != moduli)
    assert np.array_equal(cycle_counts(vco, phase.count_boundaries(vco, div)), moduli)
    # an edge 0.4 of a period after a crossing is moved back by under a period, to midway
    later = div + 0.4 * period
    moved = phase.count_boundaries(vco, later)
    assert np.all((later - moved >= 0) & (later - moved < period))
    assert np.array_equal(cycle_counts(vco, moved), moduli)
    with pytest.raises(SimulationOutputError):
        phase.count_boundaries(vco[:5], div)


def test_run_ending_inside_the_last_divider_edges_vco_period_drops_that_pair():
    data, _ = synthetic(cycles=64, delay=lambda t: 300e-12 * np.exp(-t / 80e-9) + STATIC)
    whole = phase.analyse(data, N, VDD, window=32)
    div_edges = phase.crossings(data["time"], data["div"], VDD / 2)
    # no VCO crossing after the last divider edge, as when the run ends inside that period
    data["vco"] = np.where(data["time"] > div_edges[-1] + 5e-12, -0.4, data["vco"])
    vco_edges = phase.crossings(data["time"], data["vco"], 0.0)
    assert div_edges[-1] >= vco_edges[-1]
    result = phase.analyse(data, N, VDD, window=32)
    assert result["cycles"] == whole["cycles"] - 1
    assert result["locked"] and result["count_errors"] == 0
    assert np.allclose(result["errors"], whole["errors"][:result["cycles"]], atol=1e-15)


def test_divider_edge_before_the_first_vco_crossing_still_fails():
    data, _ = synthetic(cycles=64, delay=lambda t: 300e-12 * np.exp(-t / 80e-9) + STATIC)
    vco_edges = phase.crossings(data["time"], data["vco"], 0.0)
    # the oscillator silent until after the first divider edge
    data["vco"] = np.where(data["time"] < vco_edges[2] - 1e-12, -0.4, data["vco"])
    with pytest.raises(SimulationOutputError):
        phase.analyse(data, N, VDD, window=32)
