import math
import shutil
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import benches, measure  # noqa: E402

PERIOD = 1 / 280e6


RING_HZ = 560.1e6
STAGE = 1 / (70 * RING_HZ)
GUESS = benches.null_guess(RING_HZ)


def linear(beta, null):
    """A straight curve through the window, with no shift far from the null."""
    return lambda error: -beta * (error - null) if abs(error - null) < 5 * STAGE else 0.0


def injected_ring(curve, ring_hz=RING_HZ, null_guess=GUESS, drift=0.0, plan=benches.INJECTION_PLAN, spill=0.0):
    """Reference edges and n0 falls of a free and an injected ring, the injected one following ``curve``.

    Both rings run from a lead fall at 1 ns, their period growing by
    ``drift`` a period, as under a settling regulator. Each injection moves
    the fall after its reference edge, and every later fall, by the
    correction of the error at which that fall would have come, less the
    ``spill`` share of it, which lands one fall later.
    """
    period = 1 / ring_hz
    references = benches.injection_schedule(1e-9, ring_hz, plan=plan, null=null_guess)
    stop = references[-1] + 2.5 * period
    free = [1e-9 - period, 1e-9]
    while free[-1] < stop:
        free.append(free[-1] + period * (1 + drift * len(free)))
    free = np.array(free[:-1])
    shift = np.zeros(free.size)
    for reference in references:
        index = np.searchsorted(free, reference, side="right")
        correction = curve(free[index] + shift[index - 1] - reference)
        shift[index:] += (1 - spill) * correction
        shift[index + 1:] += spill * correction
    return references, free, free + shift


def curve_of(references, free, injected, ring_hz=RING_HZ):
    return benches.injection_curve(*benches.single_injections(references, free, injected, ring_hz), STAGE)


def test_schedule_places_each_planned_error_when_the_guess_holds():
    references, free, injected = injected_ring(linear(0.3, GUESS))
    errors, corrections = benches.single_injections(references, free, injected, RING_HZ)
    plan = np.array(benches.INJECTION_PLAN)
    inside = np.abs(plan) < benches.SELF_SHIFT_PLAN
    # each injection moves the ring, so the next error is off its plan by the corrections so far
    moved = np.concatenate([[0.0], np.cumsum(corrections)[:-1]])
    np.testing.assert_allclose((errors - moved)[inside], GUESS + plan[inside] * STAGE, atol=1e-16)
    assert errors.size == plan.size
    np.testing.assert_allclose(corrections[inside], -0.3 * (errors[inside] - GUESS), atol=1e-16)
    np.testing.assert_allclose(corrections[~inside], 0.0, atol=1e-16)


def test_drift_and_a_correction_split_over_two_falls_leave_the_curve():
    # 0.005 % a period adds up to about 1 % over the run, as the regulator settles
    fit = curve_of(*injected_ring(linear(0.3, GUESS + 4e-12), drift=5e-5, spill=0.6))
    assert fit["beta"] == pytest.approx(0.3, abs=1e-3)
    assert fit["null"] == pytest.approx(GUESS + 4e-12, abs=0.2e-12)


def test_edges_follow_a_free_run_that_drifts():
    planned = benches.injection_schedule(1e-9, RING_HZ)
    period = 1 / RING_HZ
    falls = 1e-9 - period + period * np.arange(30) * (1 + 2e-3)
    placed = benches.placed_on(falls, planned, 1e-9, RING_HZ)
    index = benches.INJECTION_LEAD + 2 * np.arange(planned.size)
    offsets = 1e-9 + (1 + 2 * np.arange(planned.size)) * period - planned
    np.testing.assert_allclose(falls[index] - placed, offsets, atol=1e-18)
    with pytest.raises(benches.BenchError, match="free run holds"):
        benches.placed_on(falls[:20], planned, 1e-9, RING_HZ)


def test_curve_finds_beta_and_null():
    fit = curve_of(*injected_ring(linear(0.3, GUESS + 13e-12)))
    assert fit["beta"] == pytest.approx(0.3, abs=1e-3)
    assert fit["early_slope"] == pytest.approx(0.3, abs=1e-3)
    assert fit["late_slope"] == pytest.approx(0.3, abs=1e-3)
    assert fit["slope_ratio"] == pytest.approx(1.0, abs=1e-2)
    assert fit["through_null"] == pytest.approx(0.3, abs=1e-3)
    assert fit["null"] == pytest.approx(GUESS + 13e-12, abs=0.2e-12)
    assert fit["reversals"] == 0


def test_curve_tells_beta_from_twice_its_value():
    assert curve_of(*injected_ring(linear(0.15, GUESS - 5e-12)))["beta"] == pytest.approx(0.15, abs=1e-3)
    assert curve_of(*injected_ring(linear(0.6, GUESS - 5e-12)))["beta"] == pytest.approx(0.6, abs=1e-3)


# listed miss: the null is searched within 2 ps of a line's zero, which a 2:1 slope ratio moves further
@pytest.mark.xfail(strict=True, reason="a 2:1 slope ratio moves the line's zero more than the null search")
@pytest.mark.parametrize("early, late", [(0.4, 0.2), (0.2, 0.4)])
def test_two_slopes_stay_apart(early, late):
    def bent(error):
        if abs(error - GUESS) > 5 * STAGE:
            return 0.0
        return -(early if error < GUESS + 5e-12 else late) * (error - GUESS - 5e-12)

    fit = curve_of(*injected_ring(bent))
    assert fit["late_slope"] == pytest.approx(late, abs=5e-3)
    assert fit["early_slope"] == pytest.approx(early, abs=5e-3)
    assert fit["slope_ratio"] == pytest.approx(2.0, abs=0.05)
    assert fit["beta"] == pytest.approx(0.3, abs=5e-3)
    assert fit["null"] == pytest.approx(GUESS + 5e-12, abs=0.5e-12)


def test_curve_that_pushes_the_error_away_fails():
    with pytest.raises(benches.BenchError, match="no null|converge"):
        curve_of(*injected_ring(linear(-0.3, GUESS + 5e-12)))


def test_missing_or_garbled_falls_fail():
    references, free, injected = injected_ring(linear(0.3, GUESS + 5e-12))
    with pytest.raises(benches.BenchError):
        benches.single_injections(references, free[:2], injected[:2], RING_HZ)
    with pytest.raises(benches.BenchError, match="quarter"):
        benches.single_injections(references, free, np.delete(injected, 4), RING_HZ)
    with pytest.raises(benches.BenchError, match="holds"):
        benches.single_injections(references, free, injected[:-3], RING_HZ)
    with pytest.raises(benches.BenchError, match="both sides"):
        benches.single_injections(references, free[:-2], injected[:-2], RING_HZ)
    with pytest.raises(benches.BenchError):
        benches.single_injections(np.append(references, np.nan), free, injected, RING_HZ)
    with pytest.raises(benches.BenchError, match="neighbouring"):
        benches.single_injections(np.sort(np.append(references, references[3] + 1e-12)), free, injected, RING_HZ)


def test_correction_is_the_shift_across_the_injected_fall():
    # free falls 1786 ps apart; the injection delays its fall by 2 ps and the next by 3 ps more
    free = 1786e-12 * np.arange(6)
    injected = free + np.array([0, 0, 0, 2e-12, 5e-12, 5e-12])
    errors, corrections = benches.single_injections([5200e-12], free, injected, 1 / 1786e-12)
    assert corrections == pytest.approx([5e-12], abs=1e-16)
    assert errors == pytest.approx([3 * 1786e-12 - 5200e-12], abs=1e-16)
    early, _ = benches.single_injections([5200e-12], free, injected + np.array([0, 0, 1e-12, 1e-12, 1e-12, 1e-12]),
                                         1 / 1786e-12)
    assert early == pytest.approx([3 * 1786e-12 - 5200e-12 + 1e-12], abs=1e-16)


def transfer_points(null, early, late, far_shift):
    offsets = np.array([0.1, 0.3, -0.3, 0.6, -0.6, 1.0, -1.0, 2.0, -2.0, 3.0, -3.0, 4.0, -4.0]) * STAGE
    x = null + offsets
    y = np.where(offsets < 0, -early * offsets, -late * offsets)
    x = np.concatenate([x, [null + 17.5 * STAGE, null - 17.5 * STAGE]])
    y = np.concatenate([y, far_shift])
    return x, y


@pytest.mark.parametrize("far", [(0.4e-12, -1.5e-12), (-1.5e-12, 0.4e-12)])
def test_curve_slopes_null_and_self_shift(far):
    x, y = transfer_points(180e-12, 0.28, 0.36, far)
    figures = benches.injection_curve(x, y, STAGE)
    # the null is interpolated between points on two slopes, so it sits within a picosecond
    assert figures["null"] == pytest.approx(180e-12, abs=1e-12)
    assert figures["early_slope"] == pytest.approx(0.28, rel=0.03)
    assert figures["late_slope"] == pytest.approx(0.36, rel=0.03)
    assert figures["beta"] == pytest.approx(0.32, rel=0.03)
    assert figures["self_shift"] == pytest.approx(1.5e-12)
    assert figures["reversals"] == 0
    # each side is judged against its own slope, so unequal slopes stay linear
    assert figures["linear_early"] == pytest.approx(4.0 * STAGE, abs=1e-12)
    assert figures["linear_late"] == pytest.approx(4.0 * STAGE, abs=1e-12)
    assert figures["window_early"] == pytest.approx(4.0, abs=0.05)
    assert figures["window_late"] == pytest.approx(4.0, abs=0.05)
    assert figures["most_delay"] == pytest.approx(0.28 * 4 * STAGE)


def test_saturation_limits_the_linear_range_and_finds_reversals():
    x, y = transfer_points(100e-12, 0.3, 0.3, (0.0, 0.0))
    error = x - 100e-12
    held = np.abs(error) > 1.5 * STAGE
    y[held] = -0.3 * 1.5 * STAGE * np.sign(error[held])
    y[np.isclose(error, 4.0 * STAGE, rtol=0, atol=1e-15)] = 2e-12
    figures = benches.injection_curve(x, y, STAGE)
    assert figures["linear_late"] == pytest.approx(1.0 * STAGE)
    assert figures["linear_early"] == pytest.approx(1.0 * STAGE)
    assert figures["reversals"] == 1
    assert figures["window_late"] == pytest.approx(3.0)
    assert figures["most_advance"] == pytest.approx(-0.3 * 1.5 * STAGE)


def test_curve_refuses_too_few_points_and_no_null():
    x, y = transfer_points(0.0, 0.3, 0.3, (0.0, 0.0))
    with pytest.raises(benches.BenchError):
        benches.injection_curve(x[:6], y[:6], STAGE)
    with pytest.raises(benches.BenchError):
        benches.injection_curve(x, np.abs(y) + 1e-12, STAGE)
    with pytest.raises(benches.BenchError):
        benches.injection_curve(x, y * np.nan, STAGE)
    with pytest.raises(benches.BenchError):
        benches.injection_curve(x, y, float("nan"))


def test_window_survives_a_small_correction_at_the_null():
    x, y = transfer_points(0.0, 0.3, 0.3, (0.0, 0.0))
    x = np.where(np.isclose(x, 0.1 * STAGE, rtol=0, atol=1e-15), -0.1 * STAGE, x)
    y = np.where(np.isclose(x, -0.1 * STAGE, rtol=0, atol=1e-15), 0.2e-12, y)
    assert benches.injection_curve(x, y, STAGE)["window_early"] == pytest.approx(4.0, abs=0.05)
    y[np.isclose(x, -2.0 * STAGE, rtol=0, atol=1e-15)] = 0.1e-12
    assert benches.injection_curve(x, y, STAGE)["window_early"] == pytest.approx(1.0, abs=0.05)


def test_injector_figures_carry_the_end_and_units():
    x, y = transfer_points(180e-12, 0.3, 0.3, (0.4e-12, -1.5e-12))
    curve = dict(benches.injection_curve(x, y, STAGE), null_offset=-2e-12)
    figures = benches.injector_figures(curve, "200")
    assert figures["beta_200"] == pytest.approx(0.3, rel=0.03)
    assert figures["self_shift_ps_200"] == pytest.approx(1.5)
    assert figures["null_offset_ps_200"] == pytest.approx(-2.0)
    assert figures["linear_early_ps_200"] == pytest.approx(4e12 * STAGE, abs=1)
    assert set(figures) == {f"{name}_200" for name in (
        "beta", "slope_ratio", "linear_early_ps", "linear_late_ps", "window_early_stages", "window_late_stages",
        "reversals", "self_shift_ps", "null_offset_ps")}


# presets

def test_preset_interpolates_between_codes():
    levels = [0.4 + 0.002 * code for code in range(128)]
    table = [level + 0.01 for level in levels]
    vctl, vreg = benches.preset_levels(levels, table, 32 * 10 + 8)
    assert vctl == pytest.approx(0.4 + 0.002 * 10.25)
    assert vreg == pytest.approx(vctl + 0.01)
    assert benches.preset_levels(levels, table, 32 * 127)[0] == pytest.approx(levels[127])


# corner settings

def corner_environment(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25"}


def test_corner_from_signoff(tmp_path):
    corner = benches.Corner.from_environment(corner_environment(tmp_path))
    assert (corner.name, corner.vdd, corner.temp) == ("tt", 0.7, 25.0)


@pytest.mark.parametrize("change", [
    {"SIGNOFF_HEADER": ""},
    {"SIGNOFF_VDD": "0,7"},
    {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"},
])
def test_bad_corner_settings_fail(tmp_path, change):
    environment = corner_environment(tmp_path) | change
    with pytest.raises(benches.BenchError):
        benches.Corner.from_environment(environment)


# printed values

def test_echoed_values_in_order():
    text = "ladder 0.4001\nnoise\nladder 0.40185\n"
    assert benches.echoed(text, "ladder") == [0.4001, 0.40185]


def test_missing_echo_fails():
    with pytest.raises(benches.BenchError):
        benches.echoed("vreg 0.5\n", "ladder")


def test_garbled_echo_fails():
    with pytest.raises(benches.BenchError):
        benches.echoed("ladder 0.40x1\n", "ladder")
    assert math.isfinite(benches.echoed("ladder 4e-1\n", "ladder")[0])


# runs that check themselves

def stub_corner(tmp_path):
    environment = corner_environment(tmp_path)
    corner = benches.Corner.from_environment(environment)
    corner.folder.mkdir(parents=True)
    return corner


PULSES = "vsource a 0 pulse(0 0.7 0.1n 20p 20p 0.48n 1n)\nrload a 0 1k"
STEP = benches.StepControl(5e-12)


def pulse_deck(control):
    return "\n".join([PULSES, STEP.lines(3e-9), ".control", *control, ".endc"])


def pulse_edges(waves):
    return [("a", measure.crossings(waves["time"], waves["a"], 0.35, "rising"), 3)]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_whole_run_passes(tmp_path):
    waves = benches.transient(stub_corner(tmp_path), "whole", pulse_deck(["run", "wrdata waves.txt v(a)"]),
                              ("a",), 3e-9, STEP, levels=(), trains=pulse_edges)
    assert waves["time"][-1] == pytest.approx(3e-9)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("control, message", [
    (["stop when time > 1n", "run", "wrdata waves.txt v(a)"], "stopped at 1.0"),
    (["run"], "no usable waveform"),
    (["run", "wrdata waves.txt v(a)", "echo short"], None),
])
def test_run_that_stops_or_leaves_no_waveform_fails(tmp_path, control, message):
    corner = stub_corner(tmp_path)
    if message is None:
        # a record that reaches its stop but lacks the edges it was built for
        with pytest.raises(benches.BenchError, match="edges of a"):
            benches.transient(corner, "few", pulse_deck(control), ("a",), 3e-9, STEP, levels=(),
                              trains=lambda waves: [("a", [], 3)])
        return
    with pytest.raises(benches.BenchError, match=message) as caught:
        benches.transient(corner, "broken", pulse_deck(control), ("a",), 3e-9, STEP, levels=(), trains=pulse_edges)
    assert "broken" in str(caught.value)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_run_that_aborts_fails(tmp_path):
    body = "\n".join([PULSES, "xmissing a 0 nothing_of_that_name", pulse_deck(["run", "wrdata waves.txt v(a)"])])
    with pytest.raises(benches.BenchError, match="ngspice failed in aborted"):
        benches.transient(stub_corner(tmp_path), "aborted", body, ("a",), 3e-9, STEP, levels=(), trains=pulse_edges)


def fake_ngspice(passes_with, error="doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node"):
    """Stand-in for loop.ngspice that fails unless the deck holds ``passes_with``, and records each deck."""
    decks = []

    def run(folder, deck, marks, name):
        text = Path(deck).read_text()
        decks.append(text)
        if passes_with is not None and passes_with in text:
            (Path(folder) / "run.err").write_text("")
            return "ok", [], 0, 2.0
        (Path(folder) / "run.err").write_text(error + "\n")
        return "", ["timestep too small"], 0, 3.0

    return run, decks


def test_run_failing_at_its_initial_point_takes_the_next_start(tmp_path, monkeypatch):
    run, decks = fake_ngspice(".options rshunt=1e9")
    monkeypatch.setattr(benches.loop, "ngspice", run)
    benches.spice(stub_corner(tmp_path), "starts", "r1 a 0 1k", levels=(), starts=benches.UNLADDERED_STARTS)
    assert len(decks) == 3
    assert ".nodeset" not in decks[0] and ".nodeset v(vhi)={vdd}" in decks[1] and ".options rshunt=1e9" in decks[2]
    assert benches.RUN_CPU["starts"] == pytest.approx(8.0)


@pytest.mark.parametrize("passes_with, error, runs", [
    (None, "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node", 3),
    (".nodeset", "doAnalyses: TRAN:  Timestep too small; trouble with node xring.n4", 1),
])
def test_run_failing_on_every_start_or_later_in_time_fails(tmp_path, monkeypatch, passes_with, error, runs):
    run, decks = fake_ngspice(passes_with, error)
    monkeypatch.setattr(benches.loop, "ngspice", run)
    with pytest.raises(benches.BenchError, match="ngspice failed in late"):
        benches.spice(stub_corner(tmp_path), "late", "r1 a 0 1k", levels=(), starts=benches.UNLADDERED_STARTS)
    assert len(decks) == runs


def test_failed_task_ends_the_others_and_is_raised(monkeypatch):
    stopped = []
    monkeypatch.setattr(benches.loop, "stop_runs", lambda: stopped.append(True))

    def slow():
        time.sleep(0.3)
        raise benches.BenchError("stopped by the other")

    def failing():
        raise benches.BenchError("the first failure")

    with pytest.raises(benches.BenchError, match="the first failure"):
        benches.side_by_side(slow, failing, width=2)
    assert stopped
    assert benches.side_by_side(lambda: 1, lambda: 2) == [1, 2]


# loop presets

def tuned(code, band=1, start=2048, frequency=555e6, gain=3.1 * 1.75e-3 / 32):
    return {"band": band, "code": code, "frequency": frequency * math.exp(gain * (code - start))}


def test_code_toward_the_target_from_two_points():
    gain = 3.1 * 1.75e-3 / 32
    points = [tuned(2048), tuned(1900), tuned(2300)]
    code = benches.code_toward(points, 560e6, table_slope=1e-9)
    assert code == round(2048 + math.log(560 / 555) / gain)
    assert benches.code_toward(list(reversed(points)), 560e6, table_slope=1e-9) == code


def test_code_toward_the_target_from_one_point_uses_the_guessed_gain():
    slope = 1.75e-3 / 32
    code = benches.code_toward([tuned(2048)], 560e6, table_slope=slope)
    assert code == round(2048 + math.log(560 / 555) / (benches.RELATIVE_GAIN_GUESS * slope))


def test_code_toward_fails_outside_the_ladder_or_backwards():
    with pytest.raises(benches.BenchError, match="does not reach"):
        benches.code_toward([tuned(2048), tuned(2100)], 900e6, table_slope=1e-9)
    backwards = [tuned(2048), {"band": 1, "code": 2100, "frequency": 550e6}]
    with pytest.raises(benches.BenchError, match="speed up"):
        benches.code_toward(backwards, 560e6, table_slope=1e-9)


def test_agreement_is_the_largest_difference():
    assert benches.agreement([1e-12, -9e-12, 3e-12], [1.2e-12, -9.6e-12, 3e-12]) == pytest.approx(0.6e-12)
    assert benches.agreement([-9.6e-12, 3e-12], [-9e-12, 3.1e-12]) == pytest.approx(0.6e-12)
    with pytest.raises(benches.BenchError):
        benches.agreement([1e-12], [1e-12, 2e-12])


def test_logic_is_read_where_the_logic_samples_it():
    references = np.array([1.0e-9, 1.0e-9 + PERIOD, 1.0e-9 + 2 * PERIOD])
    clocks = references + 20e-12
    time = np.sort(np.concatenate([[0.0], clocks - 1e-12, clocks, clocks + 30e-12, [1.0e-9 + 3 * PERIOD]]))
    ref_clk = np.zeros_like(time)
    for clock in clocks:
        ref_clk[(time >= clock) & (time < clock + PERIOD / 2)] = 0.7
    # early switches 30 ps after each ref_clk edge, so the sample holds the value before it
    early = np.zeros_like(time)
    early[time >= clocks[0] + 30e-12] = 0.7
    early[time >= clocks[1] + 30e-12] = 0.0
    total = np.full_like(time, 16744.0)
    total[time >= clocks[0] + 30e-12] = 16745.0
    logic = {"time": time, "ref_clk": ref_clk, "early": early, "ref_run": np.full_like(time, 0.7), "total": total}
    instants, sampled, totals, released = benches.logic_samples(logic, references, 0.7)
    np.testing.assert_allclose(instants, clocks, atol=1e-12)
    assert sampled.tolist() == [False, True, False]
    assert totals.tolist() == [16744, 16745, 16745]
    assert released.all()
    with pytest.raises(benches.BenchError):
        benches.logic_samples(logic, np.append(references, references[-1] + PERIOD), 0.7)


def test_rerun_without_a_bench_run_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="no loop preset"):
        benches.rerun(tmp_path, tmp_path / "again")
    (tmp_path / "parameters.json").write_text('{"tuning": {}}')
    with pytest.raises(benches.BenchError, match="no loop preset"):
        benches.rerun(tmp_path, tmp_path / "again")


# transistor loop figures

NULL = 130e-12
RING_PERIOD = PERIOD / 2
LOOP_ERRORS = np.concatenate([[20, 14, 9, 6], -4.3 - 9.7 * 0.4 ** np.arange(7)]) * 1e-12


def square(time, rises, falls, high, edge=20e-12):
    corners = [(0.0, 0.0 if rises[0] < falls[0] else high)]
    for when in sorted([(t, high) for t in rises] + [(t, 0.0) for t in falls]):
        level = corners[-1][1]
        corners += [(when[0] - edge / 2, level), (when[0] + edge / 2, when[1])]
    corners.append((time[-1] + 1e-9, corners[-1][1]))
    points, levels = zip(*corners)
    return np.interp(time, points, levels)


def loop_records(errors=LOOP_ERRORS, swap=False, drop=None, phase=0):
    vdd, vreg = 0.7, 0.52
    references = 1.65e-9 + PERIOD * np.arange(errors.size)
    references[benches.STEP_CYCLE:] += benches.PHASE_STEP
    time = np.arange(0.0, references[-1] + 0.25 * PERIOD, 1e-12)

    injected = references + NULL + errors
    falls = np.sort(np.concatenate([[injected[0] - RING_PERIOD], injected, injected + RING_PERIOD]))
    outputs = references[0] + PERIOD / 28 + np.arange(-3, 14 * errors.size) * PERIOD / 14
    outputs = np.delete(outputs, drop) if drop is not None else outputs
    waves = {
        "time": time,
        "ref_in": square(time, references, references + PERIOD / 2, vdd),
        "n0": square(time, falls + RING_PERIOD / 2, falls, vreg),
        "clk_out": square(time, outputs, outputs + PERIOD / 28, vdd, edge=10e-12),
        "supply": np.full_like(time, -0.6e-3),
        "vreg": np.full_like(time, vreg),
    }

    # a decision on every second edge, sampled two and three edges later, and the
    # integrator's step on each; both change 30 ps after a ref_clk edge and hold
    # until 30 ps after the next
    decided = np.arange(phase, errors.size, 2)
    early = np.zeros(errors.size, dtype=bool)
    for edge in decided[decided + 2 < errors.size]:
        early[edge + 2:edge + 4] = errors[edge] < 0
    early = ~early if swap else early
    totals = [16656] * 3
    for edge in range(2, errors.size - 1):
        totals.append(totals[-1] + (-1 if early[edge] else 1))
    clocks = references + 20e-12
    held = np.minimum(np.searchsorted(clocks + 30e-12, time, side="right"), errors.size - 1)
    logic = {
        "time": time,
        "ref_clk": square(time, clocks, clocks + PERIOD / 2, vdd),
        "early": early[held] * vdd,
        "ref_run": square(time, [clocks[1] + 30e-12], [time[-1] + 1.0], vdd),
        "total": np.array(totals, dtype=float)[held],
        "ring_clk": square(time, falls[1::2] + 5e-12, falls[2::2] + 5e-12, vdd),
        "strobe": square(time, injected[decided] + 60e-12, injected[decided] + PERIOD + 60e-12, vdd),
    }
    return waves, logic


@pytest.mark.parametrize("phase", [0, 1])
def test_loop_figures_of_a_clean_run(phase):
    waves, logic = loop_records(phase=phase)
    constant = PERIOD / -math.log(0.4)
    results, details = benches.loop_figures("test", waves, logic, 0.7, NULL, 2 / PERIOD, 1e9 * constant)
    np.testing.assert_allclose(details["errors"], LOOP_ERRORS, atol=1e-15)
    assert details["counts"].tolist()[1:] == [14] * 9
    assert details["strobes"].tolist() == [(edge + phase + 1) % 2 for edge in range(LOOP_ERRORS.size)]
    assert details["totals"].tolist()[:4] == [16656, 16656, 16656, 16657]
    assert not details["divider_high_before"].any()
    assert results["locked"] == 1
    assert results["loop_error_peak_ps"] == pytest.approx(14.0, abs=1e-3)
    assert results["power_mw"] == pytest.approx(0.42, rel=1e-6)
    assert results["transistor_fixed_point_ps"] == pytest.approx(-4.3, abs=1e-3)
    assert results["transistor_recovery_constant_ns"] == pytest.approx(1e9 * constant, rel=1e-3)
    assert results["recovery_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert results["spur_dbc"] < -60


def test_loop_figures_with_swapped_decisions_or_a_lost_edge():
    waves, logic = loop_records(swap=True)
    results, details = benches.loop_figures("test", waves, logic, 0.7, NULL, 2 / PERIOD, 3.9)
    assert details["totals"][4] - details["totals"][3] == -1
    assert results["locked"] == 0
    waves, logic = loop_records(drop=3 + 14 * 6 + 5)
    assert benches.loop_figures("test", waves, logic, 0.7, NULL, 2 / PERIOD, 3.9)[0]["locked"] == 0


@pytest.mark.parametrize("frequencies, runs", [
    ((700e6, 590e6, 500e6, 430e6), {1, 2}),
    ((640e6, 540e6, 470e6, 400e6), {0, 1, 2}),
    ((800e6, 700e6, 610e6, 555e6), {1, 2, 3}),
    ((900e6, 800e6, 700e6, 620e6), {1, 2, 3}),
    ((560.5e6, 480e6, 420e6, 370e6), {0, 1, 2}),
])
def test_band_search_agrees_with_running_every_band(frequencies, runs):
    called = []

    def run(band):
        called.append(band)
        return {"band": band, "frequency": frequencies[band]}

    chosen = benches.band_search(run)
    every = benches.nearest([{"band": band, "frequency": f} for band, f in enumerate(frequencies)])
    assert chosen["band"] == every["band"]
    assert set(called) == runs


def test_core_start_holds_the_regulator_only_when_given():
    plain = benches.core_start(0.5, 0.501, 0.7)
    assert "xcore.xreg.gate" not in plain
    assert "v(xcore.vreg)=0.5 " in plain and "v(xcore.vctl)=0.501" in plain
    held = benches.core_start(0.5, 0.501, 0.7, {"gate": 0.498731, "amp": 0.4765})
    first = held.splitlines()[0]
    assert first.startswith(".ic ")
    assert "v(xcore.xreg.gate)=0.498731" in first and "v(xcore.xreg.amp)=0.4765" in first


def test_loaded_start_is_off_after_the_operating_point():
    line = benches.loaded_start()
    assert line.startswith("istart vreg 0 pwl(0 0.00024 ")
    assert line.endswith(" 0)")
