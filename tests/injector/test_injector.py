import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import injector  # noqa: E402
from injector import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "injector"
PERIOD = 1.0 / 560e6
STAGE = PERIOD / 70


def test_crossings_of_a_ramp():
    time = np.linspace(0, 4e-9, 401)
    value = np.abs(((time / 1e-9) % 2) - 1)
    falling = injector.crossings(time, value, 0.5, "fall")
    rising = injector.crossings(time, value, 0.5, "rise")
    assert falling == pytest.approx([0.5e-9, 2.5e-9], abs=1e-15)
    assert rising == pytest.approx([1.5e-9, 3.5e-9], abs=1e-15)


def test_crossings_refuse_garbled_input():
    with pytest.raises(BenchError):
        injector.crossings([0, 1e-9], [0.1], 0.5, "fall")
    with pytest.raises(BenchError):
        injector.crossings([0, 1e-9], [0.1, 0.9], 0.5, "up")


def test_frequency_and_band():
    edges = np.arange(10) * 0.5 * PERIOD
    assert 0.5 * injector.ring_frequency(edges, -1) == pytest.approx(560e6)
    with pytest.raises(BenchError):
        injector.ring_frequency(edges[:2], -1)
    assert injector.pick_band([700e6, 560e6, 450e6, 380e6], 400e6) == 3
    assert injector.pick_band([700e6, 560e6, 450e6, 380e6], 560e6) == 1
    with pytest.raises(BenchError):
        injector.pick_band([700e6, 560e6], 560e6)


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


def test_wrdata_refuses_garbled_and_short_files(tmp_path):
    with pytest.raises(BenchError):
        injector.read_wrdata(CASES / "garbled.txt", ("n0", "ref_in"))
    with pytest.raises(BenchError):
        injector.read_wrdata(CASES / "short.txt", ("n0", "ref_in"))
    with pytest.raises(BenchError):
        injector.read_wrdata(tmp_path / "missing.txt", ("n0",))
    good = tmp_path / "waves.txt"
    good.write_text("0 0.1 0 0.7\n1e-12 0.2 1e-12 0.6\n")
    waves = injector.read_wrdata(good, ("n0", "ref_in"))
    assert waves["ref_in"] == pytest.approx([0.7, 0.6])


def test_log_failures_are_caught():
    with pytest.raises(BenchError):
        injector.check_log("doAnalyses: TRAN:  Timestep too small; time = 5e-11", "run")
    injector.check_log("No. of Data Rows : 1093", "run")


def test_window_survives_a_small_correction_at_the_null():
    x, y = transfer_points(0.0, 0.3, 0.3, (0.0, 0.0))
    x = np.where(np.isclose(x, 0.1 * STAGE, rtol=0, atol=1e-15), -0.1 * STAGE, x)
    y = np.where(np.isclose(x, -0.1 * STAGE, rtol=0, atol=1e-15), 0.2e-12, y)
    figures = injector.analyse(x, y, STAGE, 10)
    assert figures.window_early == pytest.approx(4.0, abs=0.05)
    y[np.isclose(x, -2.0 * STAGE, rtol=0, atol=1e-15)] = 0.1e-12
    assert injector.analyse(x, y, STAGE, 10).window_early == pytest.approx(1.0, abs=0.05)


def test_steady_start_is_linear_in_code():
    runs = ((64, 0.50, 0.57), (127, 0.61, 0.53))
    start = injector.steady_start(96, runs)
    assert start["vreg"] == pytest.approx(0.50 + 32 / 63 * 0.11)
    assert start["xreg.decouple"] == start["vreg"]
    assert start["xreg.gate"] == pytest.approx(0.57 - 32 / 63 * 0.04)
    assert injector.steady_start(96, runs[::-1]) == pytest.approx(start)
    assert injector.steady_start(64, runs)["vreg"] == pytest.approx(0.50)


def test_steady_start_refuses_one_code_and_garbled_levels():
    with pytest.raises(BenchError):
        injector.steady_start(70, ((64, 0.5, 0.57), (64, 0.6, 0.55)))
    with pytest.raises(BenchError):
        injector.steady_start(70, ((64, float("nan"), 0.57), (127, 0.6, 0.55)))


class FailingOnGate:
    corner = injector.Corner("tt", Path("header"), Path("netlist"), Path("."), 0.7)

    def __init__(self):
        self.names = []

    def run(self, name, text, stop):
        self.names.append(name)
        if "v(xreg.gate)=" in text and name.startswith("injection"):
            raise BenchError("operating point failed")
        return name


def test_pair_fails_with_the_gate_preset_and_runs_from_vreg_alone():
    runner = FailingOnGate()
    start = {"vreg": 0.5, "xreg.decouple": 0.5, "xreg.gate": 0.48}
    with pytest.raises(BenchError):
        injector.pair(runner, "280", 1, 64, [3e-9], PERIOD, (0, 0), 5e-9, start)
    runs = injector.pair(runner, "280_vreg", 1, 64, [3e-9], PERIOD, (0, 0), 5e-9,
                         {"vreg": 0.5, "xreg.decouple": 0.5})
    assert runs == {"control": "control_280_vreg", "injection": "injection_280_vreg"}
    assert runner.names == ["control_280", "injection_280", "control_280_vreg", "injection_280_vreg"]
