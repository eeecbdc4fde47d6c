import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import injector  # noqa: E402
from injector import BenchError  # noqa: E402

PERIOD = 1.0 / 560e6
STAGE = PERIOD / 70


def test_secant_code():
    assert injector.next_code(64, 500e6, 127, 626e6, 560e6) == 94
    assert injector.next_code(127, 626e6, 64, 500e6, 560e6) == 94
    assert injector.next_code(64, 500e6, 127, 520e6, 560e6) == injector.TOP_CODE
    with pytest.raises(BenchError):
        injector.next_code(64, 500e6, 64, 520e6, 560e6)


def synthetic_runs(errors, corrections, start=3e-9):
    """Control edges every ring period, reference edges two periods apart, and an
    injection run whose shift moves by each correction at the reference's edge."""
    control = start + PERIOD * np.arange(2 * len(errors) + 4)
    reference, injected, shift = [], control.copy(), 0.0
    for k, (error, correction) in enumerate(zip(errors, corrections)):
        index = 2 * k + 1
        reference.append(control[index] + shift - error)
        shift += correction
        injected[index + 1:] += correction
    return np.array(reference), control, injected


def test_injections_recover_errors_and_corrections():
    errors = 180e-12 + np.array([10e-12, -20e-12, 40e-12, -5e-12])
    corrections = np.array([-3e-12, 6e-12, -9e-12, 1.5e-12])
    reference, control, injected = synthetic_runs(errors, corrections)
    x, y = injector.injections(reference, control, injected, PERIOD)
    assert x == pytest.approx(errors, abs=1e-16)
    assert y == pytest.approx(corrections, abs=1e-16)


def test_injections_refuse_missing_edges():
    reference, control, injected = synthetic_runs([0.0], [1e-12])
    with pytest.raises(BenchError):
        injector.injections(reference, control, injected[:-1], PERIOD)
    with pytest.raises(BenchError):
        injector.injections(reference, control, injected + 0.5 * PERIOD, PERIOD)


def transfer_points(null, early, late, far_shift):
    offsets = np.array([0.1, 0.3, -0.3, 0.6, -0.6, 1.0, -1.0, 2.0, -2.0, 3.0, -3.0, 4.0, -4.0]) * STAGE
    x = null + offsets
    y = np.where(offsets < 0, -early * offsets, -late * offsets)
    x = np.concatenate([x, [null + 17.5 * STAGE, null - 17.5 * STAGE]])
    y = np.concatenate([y, far_shift])
    return x, y


@pytest.mark.parametrize("far", [(0.4e-12, -1.5e-12), (-1.5e-12, 0.4e-12)])
def test_analyse_slopes_null_and_self_shift(far):
    x, y = transfer_points(180e-12, 0.28, 0.36, far)
    figures = injector.analyse(x, y, STAGE, 10)
    # the null is interpolated between points on two slopes, so it sits within a picosecond
    assert figures.null == pytest.approx(180e-12, abs=1e-12)
    assert figures.slope_early == pytest.approx(0.28, rel=0.03)
    assert figures.slope_late == pytest.approx(0.36, rel=0.03)
    assert figures.beta == pytest.approx(0.32, rel=0.03)
    assert figures.self_shift == pytest.approx(1.5e-12)
    assert figures.reversals == 0
    # each side is judged against its own slope, so unequal slopes stay linear
    assert figures.linear_early == pytest.approx(4.0 * STAGE, abs=1e-12)
    assert figures.linear_late == pytest.approx(4.0 * STAGE, abs=1e-12)
    assert figures.window_early == pytest.approx(4.0, abs=0.05)
    assert figures.window_late == pytest.approx(4.0, abs=0.05)
    assert figures.saturation_early == pytest.approx(0.28 * 4 * STAGE)


def test_analyse_saturation_limits_the_linear_range_and_finds_reversals():
    x, y = transfer_points(100e-12, 0.3, 0.3, (0.0, 0.0))
    error = x - 100e-12
    held = np.abs(error) > 1.5 * STAGE
    y[held] = -0.3 * 1.5 * STAGE * np.sign(error[held])
    y[np.isclose(error, 4.0 * STAGE, rtol=0, atol=1e-15)] = 2e-12
    figures = injector.analyse(x, y, STAGE, 10)
    assert figures.linear_late == pytest.approx(1.0 * STAGE)
    assert figures.linear_early == pytest.approx(1.0 * STAGE)
    assert figures.reversals == 1
    assert figures.window_late == pytest.approx(3.0)
    assert figures.saturation_late == pytest.approx(0.3 * 1.5 * STAGE)


def test_analyse_refuses_too_few_points_and_no_null():
    x, y = transfer_points(0.0, 0.3, 0.3, (0.0, 0.0))
    with pytest.raises(BenchError):
        injector.analyse(x[:6], y[:6], STAGE, 10)
    with pytest.raises(BenchError):
        injector.analyse(x, np.abs(y) + 1e-12, STAGE, 10)
    with pytest.raises(BenchError):
        injector.analyse(x, y * np.nan, STAGE, 10)


def test_plan_places_edges_two_periods_apart():
    free = 1e-9 + PERIOD * np.arange(60)
    rising = injector.plan_reference(free, PERIOD, STAGE, 20e-12, 2.5e-9, plan=(0.0, 1.0, -1.0))
    latency = 20e-12 + injector.NULL_STAGES * STAGE
    first = free[np.nonzero(free - latency > 2.5e-9)[0][0]]
    assert rising == pytest.approx([first - latency, first + 2 * PERIOD - latency - STAGE,
                                    first + 4 * PERIOD - latency + STAGE], abs=1e-16)


def test_window_survives_a_small_correction_at_the_null():
    x, y = transfer_points(0.0, 0.3, 0.3, (0.0, 0.0))
    x = np.where(np.isclose(x, 0.1 * STAGE, rtol=0, atol=1e-15), -0.1 * STAGE, x)
    y = np.where(np.isclose(x, -0.1 * STAGE, rtol=0, atol=1e-15), 0.2e-12, y)
    figures = injector.analyse(x, y, STAGE, 10)
    assert figures.window_early == pytest.approx(4.0, abs=0.05)
    y[np.isclose(x, -2.0 * STAGE, rtol=0, atol=1e-15)] = 0.1e-12
    assert injector.analyse(x, y, STAGE, 10).window_early == pytest.approx(1.0, abs=0.05)


def test_steady_start_sets_vreg_and_its_decoupling_node():
    assert injector.steady_start(0.52) == {"vreg": 0.52, "xreg.decouple": 0.52}
    for level in (float("nan"), -0.1, 2.0):
        with pytest.raises(BenchError):
            injector.steady_start(level)


def test_last_reading_is_one_period_after_the_last_injected_fall():
    rising = np.array([3e-9, 3e-9 + 2 * PERIOD])
    latency = injector.RECEIVER_GUESS + injector.NULL_STAGES * STAGE
    # an edge placed early of the null meets the fall after its own
    stop = injector.last_reading(rising, PERIOD, STAGE, plan=(0.0, -17.5))
    assert stop - rising[-1] == pytest.approx(latency - 17.5 * STAGE + 2.2 * PERIOD, abs=1e-15)
    stop = injector.last_reading(rising, PERIOD, STAGE, plan=(0.0, 4.0))
    assert stop - rising[-1] == pytest.approx(latency + 4.0 * STAGE + 1.2 * PERIOD, abs=1e-15)


def test_reference_rises_at_each_edge_and_falls_a_ring_period_later():
    text = injector.reference_source([3e-9, 6.5e-9], PERIOD)
    points = text.split("pwl(")[1].split(")")[0].split()
    times = [float(value) for value in points[0::2]]
    levels = points[1::2]
    assert times[1:5] == pytest.approx([3e-9, 3.02e-9, 3e-9 + PERIOD, 3.02e-9 + PERIOD], abs=1e-15)
    assert levels[1:5] == ["0", "{vdd}", "{vdd}", "0"]
    assert times[5] == pytest.approx(6.5e-9, abs=1e-16)
    assert "ref_in" in text.splitlines()[1]


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert injector.main() == 1
    assert "not run by signoff" in capsys.readouterr().err


def ring_waves(frequency):
    """A free run of the stand-in ring: n0 a square wave at the frequency, vreg at 0.5 V."""
    def run(corner, name, text, stop, least_falls=1):
        time = np.linspace(0, stop, 4001)
        n0 = np.where(np.sin(2 * np.pi * frequency * time + 0.3) > 0, 0.5, 0.0)
        return {"time": time, "n0": n0, "vreg": np.full(time.size, 0.5)}
    return run


def test_free_ring_runs_a_slow_ring_again_longer(monkeypatch):
    monkeypatch.setattr(injector, "deck", lambda *arguments: "")
    names = []
    stand_in = ring_waves(200e6)
    monkeypatch.setattr(injector, "run", lambda corner, name, *rest: names.append(name) or stand_in(corner, name, *rest))
    frequency = injector.free_ring(None, "200", 1, 0, 0.4, 1.4 / 400e6)
    assert frequency == pytest.approx(200e6, rel=0.01)
    assert names == ["ring_200_band1_code0", "ring_200_band1_code0_longer1"]


def test_free_ring_fails_on_a_stopped_ring(monkeypatch):
    monkeypatch.setattr(injector, "deck", lambda *arguments: "")
    monkeypatch.setattr(injector, "run", ring_waves(20e6))
    with pytest.raises(BenchError, match="ring edges"):
        injector.free_ring(None, "200", 1, 0, 0.4, 1.4 / 400e6)
