import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import loop, measure, parameters  # noqa: E402
from model.injection import (  # noqa: E402
    bandwidth_range, bandwidth_table, injection_bandwidth)
from model.parameters import ParameterError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


@pytest.fixture(scope="module")
def placeholder():
    return parameters.load()


# injection bandwidth

def test_bandwidth_matches_hand_values():
    assert injection_bandwidth(0.31, 200e6) == pytest.approx(11.9e6, abs=0.1e6)
    assert injection_bandwidth(0.45, 280e6) == pytest.approx(27.5e6, abs=0.15e6)


def test_bandwidth_is_not_the_continuous_approximation():
    # beta f_ref / (2 pi) gives 9.9 MHz here and a factor of two would give 24 MHz
    assert injection_bandwidth(0.31, 200e6) == pytest.approx(11.95e6, rel=0.01)


def test_bandwidth_scales_with_reference_and_beta():
    assert injection_bandwidth(0.3, 280e6) == pytest.approx(
        1.4 * injection_bandwidth(0.3, 200e6), rel=1e-12)
    assert injection_bandwidth(0.2, 200e6) < injection_bandwidth(0.3, 200e6)


def test_bandwidth_has_exact_minus_3_db():
    beta, reference = 0.35, 240e6
    bandwidth = injection_bandwidth(beta, reference)
    z = np.exp(-2j * np.pi * bandwidth / reference)
    gain = abs(beta / (1 - (1 - beta) * z))
    assert gain == pytest.approx(1 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("beta", [0.0, 1.0, -0.1, 0.9])
def test_bandwidth_rejects_impossible_beta(beta):
    with pytest.raises(ValueError):
        injection_bandwidth(beta, 200e6)


def test_each_range_takes_its_own_end(placeholder):
    data = copy.deepcopy(placeholder)
    data["beta"]["x10"]["200"] = [0.25, 0.3, 0.35, 0.4]
    data["beta"]["x10"]["280"] = [0.2, 0.26, 0.3, 0.36]
    rows = {(r["reference_hz"], r["strength"]): r["beta"] for r in bandwidth_table(data, 1, 0) if r["mode"] == "x10"}
    assert rows == {(200e6, 1): 0.3, (237e6, 1): 0.3, (237e6, 0): 0.2, (280e6, 0): 0.2}


@pytest.mark.parametrize("low_first", [True, False])
def test_bandwidth_range_picks_extremes_in_either_order(placeholder, low_first):
    data = copy.deepcopy(placeholder)
    small, large = (0.27, 0.36) if low_first else (0.36, 0.27)
    data["beta"]["x14"]["200"] = [small] * 4
    data["beta"]["x14"]["280"] = [large] * 4
    rows = bandwidth_table(data, 1, 1)
    low, high = bandwidth_range(rows)
    values = sorted(row["bandwidth_hz"] for row in rows)
    assert (low, high) == (values[0], values[-1])
    assert len({row["reference_hz"] for row in rows}) == 3
    assert {row["mode"] for row in rows} == {"x10", "x14"}


def test_range_bit_takes_both_strengths_at_237(placeholder):
    data = copy.deepcopy(placeholder)
    data["beta"]["x10"]["200"] = [0.2, 0.3, 0.4, 0.5]
    data["beta"]["x10"]["280"] = [0.2, 0.3, 0.4, 0.5]
    rows = [r for r in bandwidth_table(data, 3, 0) if r["mode"] == "x10"]
    strengths = {r["reference_hz"]: set() for r in rows}
    for r in rows:
        strengths[r["reference_hz"]].add(r["strength"])
    assert strengths == {200e6: {3}, 237e6: {3, 0}, 280e6: {0}}


# parameter files

def test_placeholder_loads(placeholder):
    assert set(placeholder["tuning"]) == {"band0", "band1", "band2", "band3"}
    assert len(placeholder["ladder_vreg"]) == 128


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        parameters.load(tmp_path / "absent.json")


def test_garbled_file_fails():
    with pytest.raises(ParameterError, match="JSON"):
        parameters.load(CASES / "garbled.json")


def test_file_without_filter_pole_fails():
    with pytest.raises(ParameterError, match="filter_pole_hz"):
        parameters.load(CASES / "incomplete.json")


def _broken(placeholder_file, change):
    data = json.loads(placeholder_file.read_text())
    change(data)
    return data


@pytest.mark.parametrize("change, message", [
    (lambda d: d["beta"]["x14"].__setitem__("280", [0.3, 0.3, 0.3]), "strengths"),
    (lambda d: d["beta"]["x10"]["200"].__setitem__(2, 1.2), "between 0 and 1"),
    (lambda d: d["ladder_vreg"].pop(), "128 codes"),
    (lambda d: d["ladder_vreg"].__setitem__(5, 0.3), "monotonic"),
    (lambda d: d["tuning"].pop("band3"), "band3"),
    (lambda d: d["tuning"].__setitem__("band2", d["tuning"]["band2"][:2]), "three points"),
    (lambda d: d["tuning"]["band1"][3].__setitem__(1, float("nan")), "finite"),
    (lambda d: d["delays"].pop("divider"), "divider"),
    (lambda d: d["delays"].__setitem__("receiver", "20p"), "not a number"),
])
def test_bad_parameters_fail(change, message):
    data = _broken(parameters.PLACEHOLDER_FILE, change)
    with pytest.raises(ParameterError, match=message):
        parameters.load(data)


# fits and stimulus

def test_tuning_fit_of_three_points_is_the_quadratic_through_them(placeholder):
    data = json.loads(json.dumps(placeholder))
    for band in data["tuning"]:
        data["tuning"][band] = [[vreg, 4e8 + 1e9 * (vreg - 0.5) - 2e9 * (vreg - 0.5) ** 2] for vreg in (0.41, 0.52, 0.63)]
    fits, worst = loop.fit_tuning(data)
    assert worst < 1e-12
    assert loop.ring_frequency(fits, 2, 0.47) == pytest.approx(4e8 + 1e9 * -0.03 - 2e9 * 0.03 ** 2, rel=1e-9)
    assert len(fits["band2"]) == 4


def test_tuning_fit_recovers_a_cubic(placeholder):
    data = copy.deepcopy(placeholder)
    coefficients = [500e6, 8e9, 2e10, -3e10]
    for band in data["tuning"]:
        data["tuning"][band] = [
            (v, float(np.polyval(coefficients[::-1], v - loop.VCENTRE)))
            for v in np.linspace(0.42, 0.62, 9)]
    fits, worst = loop.fit_tuning(data)
    assert worst < 1e-9
    assert fits["band2"] == pytest.approx(coefficients, rel=1e-6)


def test_target_setting_finds_band_and_code(placeholder):
    tuning, _ = loop.fit_tuning(placeholder)
    ladder, _ = loop.fit_ladder(placeholder)
    band, code = loop.target_setting(tuning, ladder, 560e6)
    assert band == 2
    assert loop.free_running(tuning, ladder, band, code) == pytest.approx(560e6, rel=5e-4)
    with pytest.raises(loop.ModelError):
        loop.target_setting(tuning, ladder, 5e9)


# one band point and three preset points near 560 MHz, with 0.06 % of run-to-run scatter,
# on the band 11 curve at ff, where a cubic through them turns over within the ladder
CROWDED = [[0.5324, 638.49e6], [0.490502, 555.0e6], [0.492269, 558.965e6], [0.492961, 559.826e6]]


def test_points_crowded_near_the_target_still_give_a_band(placeholder):
    data = copy.deepcopy(placeholder)
    data["tuning"] = {"band3": CROWDED}
    fits, worst = loop.fit_tuning(data)
    ladder, _ = loop.fit_ladder(data)
    band, code = loop.target_setting(fits, ladder, 560e6)
    assert band == 3
    assert loop.free_running(fits, ladder, band, code) == pytest.approx(560e6, rel=2e-4)
    assert worst < 1e-3
    # the cubic is dropped only where it turns over, not for every band
    assert fits["band3"][3] == 0.0 and fits["band3"][2] != 0.0


def test_points_that_fall_with_vreg_give_no_band(placeholder):
    data = copy.deepcopy(placeholder)
    rising = sorted(CROWDED)
    data["tuning"] = {"band3": [[vreg, frequency] for (vreg, _), (_, frequency) in zip(rising, reversed(rising))]}
    fits, _ = loop.fit_tuning(data)
    ladder, _ = loop.fit_ladder(data)
    with pytest.raises(loop.ModelError, match="no band reaches"):
        loop.target_setting(fits, ladder, 560e6)


def replayed(codes):
    return lambda run: (np.column_stack([np.arange(len(codes)), codes]), None, 1.0)


@pytest.mark.parametrize("codes, settled", [
    # slewing at an eighth of an LSB a reference cycle
    (2048 + np.arange(600) // 8, False),
    (2048 - np.arange(600) // 8, False),
    # a limit cycle of three LSB either way
    (2100 + np.rint(3 * np.sin(np.arange(600) / 5)).astype(int), True),
])
def test_integrator_settles_only_when_it_stops_slewing(monkeypatch, codes, settled):
    monkeypatch.setattr(loop, "replay_logic", replayed(codes))
    assert loop.integrator_settled({}) is settled


def test_too_short_a_run_cannot_show_the_loop_settled(monkeypatch):
    monkeypatch.setattr(loop, "replay_logic", replayed(np.full(2 * loop.SETTLE_CYCLES - 1, 2048)))
    with pytest.raises(loop.ModelError):
        loop.integrator_settled({})


def test_reference_steps():
    plain = loop.reference_edges(100e-9)
    stepped = loop.reference_edges(100e-9, phase_step=(50e-9, 20e-12))
    late = plain >= 50e-9
    assert np.allclose(stepped[late] - plain[late], 20e-12, atol=1e-18)
    assert np.array_equal(stepped[~late], plain[~late])
    faster = loop.reference_edges(100e-9, frequency_step=(50e-9, 0.01))
    assert np.diff(faster)[-1] == pytest.approx(1 / (280e6 * 1.01), rel=1e-9)
    assert np.diff(faster)[0] == pytest.approx(1 / 280e6, rel=1e-9)


# closed loop

def test_loop_locks_with_placeholder_parameters(placeholder):
    tuning, _ = loop.fit_tuning(placeholder)
    ladder, _ = loop.fit_ladder(placeholder)
    band, target = loop.target_setting(tuning, ladder, 560e6)
    stop = 1.0e-6
    run = loop.simulate("test_lock", placeholder, band=band, code=target - 12, gain=1,
                        phase_error=0.2, stop=stop)
    figures = loop.lock_figures(run, stop)
    assert figures["locked"] == 1
    assert figures["lock_time"] < 0.7e-6
    assert figures["error_peak"] < loop.LOCK_BOUND

    preset = loop.settled_preset(run, cycles=128)
    assert preset["replay_match"] > 0.95
    assert abs(preset["code"] - target) <= 3
    assert 0 <= preset["sd_state"] < 32


@pytest.mark.parametrize("beta", [0.3, 0.45])
def test_one_injection_removes_beta_of_the_error(placeholder, beta):
    tuning, _ = loop.fit_tuning(placeholder)
    ladder, _ = loop.fit_ladder(placeholder)
    band, target = loop.target_setting(tuning, ladder, 560e6)
    step_time, step = 0.1e-6, 40e-12
    settings = dict(beta=beta, band=band, code=target, gain=1, stop=0.2e-6)
    baseline = loop.simulate("test_beta_base", placeholder, **settings)
    stepped = loop.simulate("test_beta_step", placeholder, phase_step=(step_time, step), **settings)

    # after the step the ring must move back by the step, so the error is the drift
    # difference plus that amount
    times, base_phase = loop.injection_phase(baseline)
    _, step_phase = loop.injection_phase(stepped)
    after = np.flatnonzero(times >= step_time)[1:8]
    error = step_phase[after] - base_phase[after] + 2 * loop.REFERENCE_HZ * step
    assert error[0] == pytest.approx(2 * loop.REFERENCE_HZ * step * (1 - beta), rel=0.1)
    assert measure.injection_beta(error[:-1], error[1:]) == pytest.approx(beta, abs=0.03)
