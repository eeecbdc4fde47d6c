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


def test_plan_places_edges_two_periods_apart():
    free = 1e-9 + PERIOD * np.arange(60)
    rising = injector.plan_reference(free, PERIOD, STAGE, 20e-12, 2.5e-9, plan=(0.0, 1.0, -1.0))
    latency = 20e-12 + injector.NULL_STAGES * STAGE
    first = free[np.nonzero(free - latency > 2.5e-9)[0][0]]
    assert rising == pytest.approx([first - latency, first + 2 * PERIOD - latency - STAGE,
                                    first + 4 * PERIOD - latency + STAGE], abs=1e-16)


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
