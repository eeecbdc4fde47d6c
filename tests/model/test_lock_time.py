import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import benches, lock_time, parameters  # noqa: E402

CASES = ROOT / "tests" / "cases" / "lock_time"


def placeholder(**betas):
    """The placeholder parameter set, with a beta of its own for each mode and reference where given."""
    data = json.loads(parameters.PLACEHOLDER_FILE.read_text())
    for key, value in betas.items():
        mode, reference = key.split("_")
        data["beta"][mode][reference] = [value] * 4
    return parameters.validate(data)


# tuning tables

def test_straight_points_give_a_straight_line_beyond_them_too():
    at = [-1.0, 0.5, 2.0, 3.5, 5.0]
    np.testing.assert_allclose(lock_time.monotone_curve([0, 1, 3, 4], [1, 3, 7, 9], at),
                               [2 * x + 1 for x in at], atol=1e-12)


def test_curved_points_keep_their_curve():
    x, y = [0, 1, 2, 3], [0, 1, 4, 9]
    np.testing.assert_allclose(lock_time.monotone_curve(x, y, x), y, atol=1e-12)
    # the chord gives 2.5 and the parabola 2.25
    assert lock_time.monotone_curve(x, y, [1.5])[0] == pytest.approx(2.21875)
    flat = lock_time.monotone_curve([0, 1, 2, 3], [0, 1, 1, 2], np.linspace(1, 2, 11))
    np.testing.assert_allclose(flat, 1.0)


@pytest.mark.parametrize("x, y", [([0.5], [1.0]), ([0, 2, 1], [0, 1, 2]), ([0, 1], [0, 1, 2])])
def test_too_few_or_unordered_points_fail(x, y):
    with pytest.raises(lock_time.LockTimeError):
        lock_time.monotone_curve(x, y, [0.5])


def test_band_table_follows_the_ladder_through_the_tuning_points():
    def frequency(vreg):
        return 560e6 * math.exp(3.1 * (vreg - 0.52))

    points = [[vreg, frequency(vreg)] for vreg in (0.62, 0.40, 0.54, 0.47)]
    ladder = np.linspace(0.41, 0.53, 128)
    np.testing.assert_allclose(lock_time.band_table(points, ladder), [frequency(vreg) for vreg in ladder], rtol=1e-12)


def test_a_band_that_slows_with_the_code_fails():
    data = placeholder()
    data["tuning"]["band2"] = [(vreg, 2e9 - frequency) for vreg, frequency in data["tuning"]["band2"]]
    with pytest.raises(lock_time.LockTimeError, match="band 2"):
        lock_time.band_tables(data)


# core settings

def test_core_settings_take_the_mode_and_reference_asked_for():
    data = placeholder(x10_200=0.31, x10_280=0.26, x14_200=0.33, x14_280=0.24)
    tables = lock_time.band_tables(data)
    for mode, reference, beta in (("x10", 200e6, 0.31), ("x10", 280e6, 0.26), ("x14", 200e6, 0.33),
                                  ("x14", 280e6, 0.24)):
        settings = lock_time.core_settings(data, tables, mode, reference, 0.5e-6)
        assert settings["beta"] == [beta] * 4
    assert settings["ladder_tau_ps"] == pytest.approx(53051.65, abs=0.01)
    assert settings["vreg_delay_ps"] == pytest.approx(500000.0)
    assert len(settings["band3"]) == 128
    with pytest.raises(lock_time.LockTimeError):
        lock_time.core_settings(data, tables, "x10", 200e6, 0.0)


def test_core_file_holds_one_setting_a_line(tmp_path):
    data = placeholder()
    settings = lock_time.core_settings(data, lock_time.band_tables(data), "x14", 280e6, 1.2e-7)
    lock_time.write_core(tmp_path / "core.txt", settings)
    lines = [line.split() for line in (tmp_path / "core.txt").read_text().splitlines()]
    assert [line[0] for line in lines] == ["ladder_tau_ps", "vreg_delay_ps", "beta", "band0", "band1", "band2", "band3"]
    assert [len(line) - 1 for line in lines] == [1, 1, 4, 128, 128, 128, 128]
    assert float(lines[1][1]) == pytest.approx(120000.0)
    assert float(lines[3][-1]) == pytest.approx(settings["band0"][-1], rel=1e-8)


# logs

def test_log_of_a_locked_run():
    figures = lock_time.parse_log((CASES / "locked.log").read_text())
    assert figures["lock_us"] == 12.2975
    assert figures["vreg_ready_us"] == 0.1167
    assert figures["release_us"] == 12.343
    assert figures["band"] == 0


@pytest.mark.parametrize("case, message", [
    ("never_locked.log", "never locked within 100 us"),
    ("stopped.log", "did not reach its end"),
    ("garbled.log", "cannot read 'lock_us = 12.29.75'"),
])
def test_log_of_a_failed_or_broken_run_fails(case, message):
    with pytest.raises(lock_time.LockTimeError, match=message):
        lock_time.parse_log((CASES / case).read_text())


def test_log_with_a_figure_missing_twice_or_out_of_order_fails():
    text = (CASES / "locked.log").read_text()
    with pytest.raises(lock_time.LockTimeError, match="gave no band"):
        lock_time.parse_log(text.replace("band = 0\n", ""))
    with pytest.raises(lock_time.LockTimeError, match="twice"):
        lock_time.parse_log(text.replace("band = 0\n", "band = 0\nlock_us = 3.0\n"))
    with pytest.raises(lock_time.LockTimeError, match="out of order"):
        lock_time.parse_log(text.replace("release_us = 12.3430", "release_us = 11.0"))
    with pytest.raises(lock_time.LockTimeError, match="out of order"):
        lock_time.parse_log(text.replace("vreg_ready_us = 0.1167", "vreg_ready_us = 13.0"))


def test_worst_is_the_longest_in_either_order():
    first, second = {"lock_us": 8.7}, {"lock_us": 12.3}
    assert lock_time.worst({(200e6, 10): second, (280e6, 10): first}) == 12.3
    assert lock_time.worst({(200e6, 10): first, (280e6, 10): second}) == 12.3
    with pytest.raises(lock_time.LockTimeError):
        lock_time.worst({})


# lock transient

def lock_cases(folder, times):
    text = (CASES / "locked.log").read_text()
    for name, lock_us in times.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text(text.replace("lock_us = 12.2975", f"lock_us = {lock_us}"))
        (folder / name / "core.txt").write_text("ladder_tau_ps 50000\n")


@pytest.mark.parametrize("times, slowest", [
    ({"200_x10": 12.3, "280_x14": 8.4}, ("200_x10", 200e6, 10)),
    ({"200_x10": 8.4, "280_x14": 12.3}, ("280_x14", 280e6, 14)),
])
def test_trace_takes_the_slowest_lock(tmp_path, times, slowest):
    lock_cases(tmp_path, times)
    (tmp_path / "notes").mkdir()
    case, reference_hz, ratio = lock_time.slowest(tmp_path)
    assert (case.name, reference_hz, ratio) == slowest


def test_no_lock_runs_to_trace_fails(tmp_path):
    with pytest.raises(lock_time.LockTimeError, match="no lock time runs"):
        lock_time.slowest(tmp_path)


def test_trace_rows_in_their_columns(tmp_path):
    rows = lock_time.read_trace(CASES / "trace.txt")
    assert rows["band"][:2].tolist() == [0, 1]
    assert rows["free_mhz"][1] == pytest.approx(557.4063)
    assert rows["time_us"].size == 19
    text = (CASES / "trace.txt").read_text()
    for name, broken in (("header", text.replace("free_mhz", "free")), ("garbled", text.replace("557.4063", "557.40.63")),
                         ("short", text.splitlines()[0] + "\n"), ("empty", "")):
        (tmp_path / name).write_text(broken)
        with pytest.raises(lock_time.LockTimeError):
            lock_time.read_trace(tmp_path / name)


# runs of the testbench

@pytest.fixture(scope="module")
def bench():
    return lock_time.build()


def test_runs_lock_where_the_table_puts_twice_the_reference(bench, tmp_path):
    data = placeholder()
    tables = lock_time.band_tables(data)
    early = lock_time.lock_times(tmp_path / "early", data, 0.2e-6, 0, 1, bench)
    late = lock_time.lock_times(tmp_path / "late", data, 1.2e-6, 0, 1, bench)
    assert set(early) == {(200e6, 10), (200e6, 14), (280e6, 10), (280e6, 14)}
    for (reference, ratio), figures in early.items():
        assert 3.0 < figures["lock_us"] < 20.0
        assert figures["vreg_ready_us"] == pytest.approx(0.2, abs=1e-3)
        assert late[(reference, ratio)]["vreg_ready_us"] == pytest.approx(1.2, abs=1e-3)
        assert late[(reference, ratio)]["lock_us"] > figures["lock_us"] + 0.5
        # the sigma-delta's ripple on the filtered code moves the ring by about 0.1 % on the placeholder's steep bands
        table = tables[f"band{figures['band']:.0f}"]
        ring = np.interp(figures["code"], np.arange(128), table)
        assert ring / (2 * reference) == pytest.approx(1.0, abs=3e-3)
    assert lock_time.worst(early) == max(figures["lock_us"] for figures in early.values())


def test_run_that_never_locks_fails(bench, tmp_path):
    data = placeholder()
    tables = {band: [0.1 * frequency for frequency in table] for band, table in lock_time.band_tables(data).items()}
    lock_time.write_core(tmp_path / "core.txt", lock_time.core_settings(data, tables, "x14", 280e6, 0.2e-6))
    with pytest.raises(lock_time.LockTimeError, match="280 MHz x14: never locked within 30 us"):
        lock_time.run(bench, tmp_path, tmp_path / "core.txt", 280e6, 14, 0, 1, limit_us=30)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("vreg_delay_ps 2", "vreg_delay_ps x2"), "vreg_delay_ps holds 0 values"),
    (lambda text: text.rsplit(" ", 20)[0] + "\n", "band3 holds 108 values, not 128"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("beta")), "6 of the 7"),
    (lambda text: text + "beta 0.3 0.3 0.3 0.3\n", "beta given twice"),
    (lambda text: text.replace("beta 0.3", "beta 1.3"), "beta 1.3 at strength 0"),
])
def test_core_file_that_is_garbled_fails(bench, tmp_path, change, message):
    data = placeholder()
    lock_time.write_core(tmp_path / "core.txt", lock_time.core_settings(data, lock_time.band_tables(data), "x10",
                                                                        200e6, 0.2e-6))
    (tmp_path / "core.txt").write_text(change((tmp_path / "core.txt").read_text()))
    with pytest.raises(lock_time.LockTimeError, match=message):
        lock_time.run(bench, tmp_path, tmp_path / "core.txt", 200e6, 10, 0, 1)


def test_missing_core_file_fails(bench, tmp_path):
    with pytest.raises(lock_time.LockTimeError, match="cannot open"):
        lock_time.run(bench, tmp_path, tmp_path / "absent.txt", 200e6, 10, 0, 1)


# strength by reference end

def test_strength_from_one_value_or_by_reference():
    assert lock_time.strength_at(2, 280e6) == 2
    assert lock_time.strength_at({200e6: 1, 280e6: 0}, 200e6) == 1
    assert lock_time.strength_at({200e6: 1, 280e6: 0}, 280e6) == 0
    with pytest.raises(lock_time.LockTimeError, match="no injection strength"):
        lock_time.strength_at({200e6: 1}, 280e6)


# the model bench

def test_model_bench_prints_the_worst_lock_time(bench, tmp_path, monkeypatch):
    corner = benches.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", 0.7, 25.0)
    corner.folder.mkdir()
    data = json.loads(parameters.PLACEHOLDER_FILE.read_text())
    curve = {"beta": 0.3, "slope_ratio": 1.1, "linear_early": 20e-12, "linear_late": 20e-12, "window_early": 4.0,
             "window_late": 4.0, "reversals": 0, "self_shift": 1e-12, "null_offset": 1e-12}
    injection = {200e6: curve, 280e6: curve}
    model = {"injection_bw_min_mhz": 10.0, "injection_bw_max_mhz": 20.0, "tracking_bw_mhz": 0.2,
             "preset_error_pct": 0.01, "recovery_constant_ns": 9.0}
    monkeypatch.setattr(benches, "measure_blocks", lambda corner: (data, injection, None))
    monkeypatch.setattr(benches, "vreg_startup", lambda corner, ladder_vreg: 0.7e-6)
    monkeypatch.setattr(benches, "model_figures", lambda corner, parameters: model)
    monkeypatch.setattr(lock_time, "build", lambda: bench)
    figures = benches.model_bench(corner)
    # each end runs at the logic's strength there, which the bench holds inj_strength to
    runs = [lock_time.parse_log((corner.folder / "lock_time" / name / "run.log").read_text())
            for name in ("200_x10", "200_x14", "280_x10", "280_x14")]
    assert figures["lock_time_us"] == max(run["lock_us"] for run in runs)
    assert figures["beta_200"] == figures["beta_280"] == 0.3
    assert figures["null_offset_ps_280"] == pytest.approx(1.0)
    assert all(run["vreg_ready_us"] == pytest.approx(0.7, abs=1e-3) for run in runs)


# regulator start-up

def startup_waves(rises, falls, stop=2e-6, vdd=0.7):
    time = np.linspace(0.0, stop, 20001)
    level = np.zeros_like(time)
    for edge in sorted([(t, vdd) for t in rises] + [(t, 0.0) for t in falls]):
        level[time >= edge[0]] = edge[1]
    return {"time": time, "vready": level, "vreg": 0.46 * (1 - np.exp(-time / 1e-7)),
            "vctl": np.full_like(time, 0.46)}


def test_ready_time_is_the_last_rise():
    assert benches.ready_time(startup_waves([0.3e-6], []), 0.7) == pytest.approx(0.3e-6, abs=0.2e-9)
    assert benches.ready_time(startup_waves([0.05e-6, 0.6e-6], [0.1e-6]), 0.7) == pytest.approx(0.6e-6, abs=0.2e-9)


@pytest.mark.parametrize("rises, falls", [([], []), ([0.3e-6], [1.5e-6])])
def test_ready_that_never_rises_or_drops_fails(rises, falls):
    with pytest.raises(benches.BenchError, match="vready did not rise and stay high"):
        benches.ready_time(startup_waves(rises, falls), 0.7)


def test_start_up_deck_holds_the_reset_code_and_the_ring_load(tmp_path, monkeypatch):
    corner = benches.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", 0.7, 25.0)
    decks = []

    def run(corner, name, body, signals, stop, step, levels):
        decks.append(body)
        return startup_waves([0.25e-6], [])

    monkeypatch.setattr(benches, "transient", run)
    ladder = [0.40 + 0.001 * code for code in range(128)]
    assert benches.vreg_startup(corner, ladder) == pytest.approx(0.25e-6, abs=0.2e-9)
    lines = decks[0].splitlines()
    assert "vc6 c6 0 pwl(0 0 1e-07 {vdd})" in lines
    assert all(f"vc{bit} c{bit} 0 0" in lines for bit in range(6))
    resistance = float(next(line for line in lines if line.startswith("rring")).split()[-1])
    assert resistance == pytest.approx(0.464 / 240e-6, rel=1e-5)
    assert ".tran 1e-10 2.000000e-06 0 1e-10 uic" in lines
