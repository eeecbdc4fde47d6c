import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import benches  # noqa: E402

PERIOD = 1 / 280e6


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
