import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import benches, measure, parameters  # noqa: E402

PERIOD = 1 / 280e6
CASES = ROOT / "tests" / "cases" / "model"


def injected_edges(beta, drift, start, cycles=12):
    """Reference edges and n0 falls of a ring that obeys e[k+1] = (1 - beta) e[k] + drift."""
    references = np.arange(cycles) * PERIOD + 1e-9
    errors = [start]
    for _ in range(cycles - 1):
        errors.append((1 - beta) * errors[-1] + drift)
    injected = references + np.array(errors)
    falls = np.sort(np.concatenate([injected, injected + PERIOD / 2]))
    return references, falls


# beta and null

def test_fit_finds_beta_and_fixed_point():
    references, falls = injected_edges(0.3, 3e-12, 40e-12)
    fit = benches.injection_fit(references, falls, 560e6)
    assert fit["beta"] == pytest.approx(0.3, abs=1e-6)
    assert fit["fixed_point"] == pytest.approx(10e-12, abs=1e-15)


def test_fit_tells_beta_from_twice_its_value():
    references, falls = injected_edges(0.15, 0.0, -40e-12)
    assert benches.injection_fit(references, falls, 560e6)["beta"] == pytest.approx(0.15, abs=1e-6)


def test_diverging_edges_fail():
    references, falls = injected_edges(-0.2, 0.0, 5e-12)
    with pytest.raises(benches.BenchError):
        benches.injection_fit(references, falls, 560e6)


def test_too_few_edges_fail():
    references, falls = injected_edges(0.3, 0.0, 20e-12, cycles=4)
    with pytest.raises(benches.BenchError):
        benches.injection_fit(references, falls, 560e6)


def injection_records(receiver=18e-12, injector=95e-12, width=120e-12, cycles=6, vreg=0.52):
    time = np.arange(0.0, 1e-9 + cycles * PERIOD, 1e-12)
    references = 0.5e-9 + PERIOD * np.arange(cycles)
    clocks = references + receiver
    starts = clocks + injector
    return {"time": time, "ref_in": square(time, references, references + PERIOD / 2, 0.7),
            "ref_clk": square(time, clocks, clocks + PERIOD / 2, 0.7),
            "dn1": square(time, starts, starts + width, vreg), "vreg": np.full_like(time, vreg)}


def test_injection_delays_of_known_edges():
    delays = benches.injection_delays(injection_records(), 0.7)
    assert delays["receiver"] == pytest.approx(18e-12, abs=0.05e-12)
    assert delays["injector"] == pytest.approx(95e-12, abs=0.05e-12)
    assert delays["pulse_width"] == pytest.approx(120e-12, abs=0.05e-12)
    wider = benches.injection_delays(injection_records(receiver=30e-12, injector=60e-12, width=240e-12), 0.7)
    assert (wider["receiver"], wider["injector"], wider["pulse_width"]) == pytest.approx((30e-12, 60e-12, 240e-12),
                                                                                         abs=0.05e-12)


def test_injection_delays_without_their_edges_fail():
    waves = injection_records()
    with pytest.raises(benches.BenchError, match="0 dn1 edges"):
        benches.injection_delays(dict(waves, dn1=np.zeros_like(waves["time"])), 0.7)
    with pytest.raises(benches.BenchError, match="0 ref_clk"):
        benches.injection_delays(dict(waves, ref_clk=np.zeros_like(waves["time"])), 0.7)
    # a finger that rises ahead of ref_clk
    with pytest.raises(benches.BenchError, match="out of order"):
        benches.injection_delays(injection_records(receiver=100e-12, injector=-50e-12), 0.7)


def test_model_delays_take_the_measured_ones():
    measured = {"receiver": 18e-12, "injector": 95e-12, "pulse_width": 120e-12}
    delays = benches.model_delays(measured)
    placeholder = json.loads(parameters.PLACEHOLDER_FILE.read_text())["delays"]
    assert set(delays) == set(parameters.DELAYS)
    assert {name: delays[name] for name in measured} == measured
    assert delays["tap_path"] == placeholder["tap_path"]


def test_block_measurements_fill_every_parameter(tmp_path, monkeypatch):
    # each run stands in with a known answer: f = 560 MHz * exp(3.1 (vreg - 0.52) - 0.2 band)
    levels = list(np.linspace(0.42, 0.62, 128))

    def frequency(band, vreg):
        return 560e6 * math.exp(3.1 * (vreg - 0.52) - 0.2 * band)

    def point(corner, band, vctl, vreg):
        return {"band": band, "vctl": vctl, "frequency": frequency(band, vreg), "vreg": vreg, "vreg_end": vreg,
                "vreg_start": vreg, "first_fall": 0.3e-9, "supply_current": 0.3e-3}

    def injected(corner, start, reference_hz):
        delays = {"receiver": 20e-12, "injector": 140e-12 if reference_hz == 280e6 else 150e-12,
                  "pulse_width": 120e-12}
        return {"beta": 0.26 if reference_hz == 280e6 else 0.35, "null": 130e-12, "delays": delays}

    monkeypatch.setattr(benches, "supply_levels", lambda corner: (levels, [level + 0.001 for level in levels]))
    monkeypatch.setattr(benches, "filter_pole", lambda corner: 2.9e6)
    monkeypatch.setattr(benches, "tuning", lambda corner: [point(corner, band, vctl, vctl + 0.001)
                                                          for band in range(4) for vctl in benches.TUNING_VCTL])
    monkeypatch.setattr(benches, "ring_point", point)
    monkeypatch.setattr(benches, "injection_point", injected)
    result, injection, _ = benches.measure_blocks(stub_corner(tmp_path))
    checked = parameters.validate(result)
    assert checked["filter_pole_hz"] == 2.9e6
    assert checked["beta"]["x14"]["280"] == [0.26] * 4
    assert checked["beta"]["x10"]["200"] == [0.35] * 4
    assert checked["delays"]["injector"] == 140e-12
    assert checked["delays"]["pulse_width"] == 120e-12
    assert len(checked["tuning"]["band1"]) >= 4
    assert injection[200e6]["beta"] == 0.35


def test_null_takes_out_the_drift():
    # ring 0.1 % slow: each reference period it falls 2 * 0.001 * T_ring behind
    ring_hz = 560e6 / 1.001
    drift = 2 / ring_hz - PERIOD
    fit = {"beta": 0.3, "fixed_point": 100e-12 + drift / 0.3}
    assert benches.injection_null(fit, ring_hz, 280e6) == pytest.approx(100e-12, abs=1e-16)
    fast_hz = 560e6 * 1.001
    fast = {"beta": 0.3, "fixed_point": 100e-12 + (2 / fast_hz - PERIOD) / 0.3}
    assert benches.injection_null(fast, fast_hz, 280e6) == pytest.approx(100e-12, abs=1e-16)


# presets

def test_preset_interpolates_between_codes():
    levels = [0.4 + 0.002 * code for code in range(128)]
    table = [level + 0.01 for level in levels]
    vctl, vreg = benches.preset_levels(levels, table, 32 * 10 + 8)
    assert vctl == pytest.approx(0.4 + 0.002 * 10.25)
    assert vreg == pytest.approx(vctl + 0.01)
    assert benches.preset_levels(levels, table, 32 * 127)[0] == pytest.approx(levels[127])


# block figures

def test_filter_pole_of_a_known_step():
    pole, step = 3e6, 10e-9
    time = np.linspace(0.0, step + 400e-9, 8001)
    vctl = 0.40 + 0.22 * np.where(time > step, 1 - np.exp(-2 * math.pi * pole * (time - step)), 0.0)
    assert benches.step_pole(time, vctl, step) == pytest.approx(pole, rel=5e-3)
    assert benches.step_pole(time, 0.40 + 0.5 * (vctl - 0.40), step, least=0.05) == pytest.approx(pole, rel=5e-3)
    with pytest.raises(benches.BenchError, match="did not follow"):
        benches.step_pole(time, 0.40 + 0.1 * (vctl - 0.40), step)


def test_ring_figures_of_a_known_ring():
    period, vreg = 1 / 560e6, 0.52
    time = np.arange(0.0, 7e-9, 1e-12)
    falls = 0.3e-9 + period * np.arange(4)
    waves = {"time": time, "n0": square(time, falls + period / 2, falls, vreg),
             "vreg": np.full_like(time, vreg), "supply": np.full_like(time, -0.3e-3)}
    figures = benches.ring_figures(waves)
    assert figures["frequency"] == pytest.approx(560e6, rel=1e-6)
    assert figures["period"] == pytest.approx(period, rel=1e-6)
    assert figures["first_fall"] == pytest.approx(falls[0], abs=1e-13)
    assert figures["supply_current"] == pytest.approx(0.3e-3)
    assert figures["vreg"] == pytest.approx(vreg)
    short = {name: values[time < falls[2] + 0.2e-9] for name, values in waves.items()}
    assert benches.ring_figures(short) is None


# model checks

def test_model_that_locks_relocks_and_replays_passes():
    benches.check_model({"locked": 1, "step_locked": 1, "replay_match": 1.0, "recovery_constant_ns": 10.6})


@pytest.mark.parametrize("change, message", [
    ({"locked": 0}, "did not lock"),
    ({"step_locked": 0}, "did not relock"),
    ({"replay_match": 0.98}, "98.0 %"),
    ({"locked": 0, "replay_match": 0.5}, "did not lock; the logic replay"),
])
def test_model_that_fails_stops_the_bench(change, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.check_model({"locked": 1, "step_locked": 1, "replay_match": 1.0} | change)
    with pytest.raises(benches.BenchError, match="did not relock"):
        benches.check_model({"locked": 1, "replay_match": 1.0})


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


# DC sweeps

DIVIDER = "vin a 0 0\nrtop a b 1k\nrbottom b 0 3k"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_sweep_returns_every_point(tmp_path):
    body = "\n".join([DIVIDER, ".dc vin 0 1 0.1", ".control", "run", "wrdata sweep.txt v(b)", ".endc"])
    corner = stub_corner(tmp_path)
    values = benches.sweep(corner, "divider", body, "b", 0, 1, 0.1)
    np.testing.assert_allclose(values, 0.75 * np.linspace(0, 1, 11), atol=1e-9)
    with pytest.raises(benches.BenchError, match="holds 11 points, not the 21"):
        benches.sweep(corner, "divider", body, "b", 0, 1, 0.05)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_sweep_without_a_solution_fails_at_its_first_point(tmp_path):
    body = "\n".join([DIVIDER, "vshort b 0 1", "vother b 0 2", ".dc vin 0 1 0.1",
                      ".control", "run", "wrdata sweep.txt v(b)", ".endc"])
    with pytest.raises(benches.BenchError, match="sweep shorted stopped at its first point of 0 to 1"):
        benches.sweep(stub_corner(tmp_path), "shorted", body, "b", 0, 1, 0.1)


def test_sweep_that_stops_names_the_last_code(tmp_path, monkeypatch):
    # the ladder and regulator swept together at tt stopped after code 4 with a timestep too small
    corner = stub_corner(tmp_path)

    def stopped(corner, name, body, levels):
        (corner.folder / name).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "ladder_sweep_stopped.txt", corner.folder / name / "sweep.txt")
        raise benches.BenchError(f"ngspice failed in {name} (timestep too small)")

    monkeypatch.setattr(benches, "spice", stopped)
    with pytest.raises(benches.BenchError, match="ladder stopped after 4 of 0 to 127"):
        benches.ladder_levels(corner)


def test_regulator_levels_read_between_sweep_points(tmp_path, monkeypatch):
    calls = []

    def swept(corner, name, body, signal, start, stop, step):
        calls.append((name, start, stop, step, body))
        grid = start + step * np.arange(int(round((stop - start) / step)) + 1)
        return 0.02 + 0.9 * grid + 3 * (grid - 0.5) ** 2

    monkeypatch.setattr(benches, "sweep", swept)
    vctls = [0.4271, 0.4823, 0.5475]
    levels = benches.regulator_levels(stub_corner(tmp_path), vctls, name="regulator_test")
    exact = [0.02 + 0.9 * vctl + 3 * (vctl - 0.5) ** 2 for vctl in vctls]
    np.testing.assert_allclose(levels, exact, atol=1e-6)
    name, start, stop, step, body = calls[0]
    assert (name, start, stop, step) == ("regulator_test", pytest.approx(0.422), pytest.approx(0.553), 1e-3)
    assert ".dc vcontrol 0.4220 0.5530 0.001" in body and "iload vreg 0 0.00024" in body


def test_sweep_points_of_a_record():
    swept, levels = benches.sweep_points(CASES / "ladder_sweep_stopped.txt", "vctl")
    assert swept.tolist() == [0, 1, 2, 3, 4]
    assert levels[0] == pytest.approx(0.40005933029)
    assert benches.sweep_points(CASES / "garbled.json", "vctl")[0].size == 0
    assert benches.sweep_points(CASES / "absent.txt", "vctl")[0].size == 0


def test_code_sources_spell_every_code():
    lines = benches.code_sources(0.7).splitlines()
    assert lines[0] == "vcode code 0 0"
    for code in (0, 1, 5, 64, 127):
        for bit, line in enumerate(lines[1:]):
            expression = line.split("v=", 1)[1].replace("v(code)", str(code)).replace("floor", "math.floor")
            assert eval(expression) == pytest.approx(0.7 * (code >> bit & 1))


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


def loop_records(errors=LOOP_ERRORS, swap=False, drop=None):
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

    # decisions two edges after their errors, and the integrator's step on each; both
    # change 30 ps after a ref_clk edge and hold until 30 ps after the next
    early = np.zeros(errors.size, dtype=bool)
    early[2:] = errors[:-2] < 0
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
    }
    return waves, logic


def test_loop_figures_of_a_clean_run():
    waves, logic = loop_records()
    constant = PERIOD / -math.log(0.4)
    results, details = benches.loop_figures("test", waves, logic, 0.7, NULL, 2 / PERIOD, 1e9 * constant)
    np.testing.assert_allclose(details["errors"], LOOP_ERRORS, atol=1e-15)
    assert details["counts"].tolist()[1:] == [14] * 9
    assert details["totals"].tolist()[:4] == [16656, 16656, 16656, 16657]
    assert not details["divider_high_before"].any()
    assert results["locked"] == 1
    assert results["loop_error_peak_ps"] == pytest.approx(14.0, abs=1e-3)
    assert results["power_mw"] == pytest.approx(0.42, rel=1e-6)
    assert results["transistor_fixed_point_ps"] == pytest.approx(-4.3, abs=1e-3)
    assert results["transistor_recovery_constant_ns"] == pytest.approx(1e9 * constant, rel=1e-3)
    assert results["recovery_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert results["spur_dbc"] < -60


@pytest.mark.parametrize("model_scale, expected", [(1.25, 20.0), (0.8, 25.0)])
def test_loop_recovery_against_a_different_model(model_scale, expected):
    waves, logic = loop_records()
    constant = PERIOD / -math.log(0.4)
    results, _ = benches.loop_figures("test", waves, logic, 0.7, NULL, 2 / PERIOD, 1e9 * model_scale * constant)
    assert results["recovery_error_pct"] == pytest.approx(expected, abs=0.01)


def test_loop_figures_with_swapped_decisions_or_a_lost_edge():
    waves, logic = loop_records(swap=True)
    results, details = benches.loop_figures("test", waves, logic, 0.7, NULL, 2 / PERIOD, 3.9)
    assert details["totals"][4] - details["totals"][3] == -1
    assert results["locked"] == 0
    waves, logic = loop_records(drop=3 + 14 * 6 + 5)
    assert benches.loop_figures("test", waves, logic, 0.7, NULL, 2 / PERIOD, 3.9)[0]["locked"] == 0
