import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import monitor_count  # noqa: E402
from monitor_count import CountError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "monitor"
VDD = 0.7
VREG = 0.5
RING = 500e6
STEP = 5e-12
SWITCH = 30e-9
STOP = 60e-9


def square(time, frequency, delay, high):
    """Square wave of half duty cycle, rising at delay plus whole periods."""
    phase = ((time - delay) * frequency) % 1.0
    return np.where(phase < 0.5, high, 0.0)


def drop_edge(time, value, when, frequency):
    """Holds value low over the whole pulse that rises first after when."""
    high = value > 0
    rise = np.nonzero(~high[:-1] & high[1:] & (time[1:] > when))[0][0] + 1
    held = (time >= time[rise]) & (time < time[rise] + 0.75 / frequency)
    return np.where(held, 0.0, value)


def record(x10=5, x14=7, monitor_delay=0.3e-9, ring_clk_delay=0.15e-9, edit=None):
    """A band's record: ring at 500 MHz, ring_clk at half and mon_clk at the mode's ratio."""
    time = np.arange(0, STOP, STEP)
    ring = square(time, RING, 0.4e-9, VREG)
    ring_clk = square(time, RING / 2, 0.4e-9 + ring_clk_delay, VDD)
    early = square(time, RING * x10 / 8, monitor_delay, VDD)
    late = square(time, RING * x14 / 8, monitor_delay, VDD)
    monitor = np.where(time < SWITCH, early, late)
    select0 = np.where((time > 0.2e-9) & (time < SWITCH), VDD, 0.0)
    select1 = np.where(time >= SWITCH, VDD, 0.0)
    columns = {"time": time, "v(xcore.xring.n0)": ring, "v(xcore.vreg)": np.full_like(time, VREG),
               "v(ring_clk)": ring_clk, "v(mon_clk)": monitor, "v(sel0)": select0,
               "v(sel1)": select1}
    if edit:
        edit(columns)
    return columns


def write(folder, band, columns):
    path = Path(folder) / f"monitor_band{band}.txt"
    names = list(monitor_count.COLUMNS)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    return path


def figures_of(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_rising_edges_known_times():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert monitor_count.rising_edges(time, value, 0.25) == pytest.approx([0.25])
    assert len(monitor_count.rising_edges(time, 1 - value, 0.25)) == 1
    assert monitor_count.rising_edges(time, 1 - value, 0.25) == pytest.approx([2.25])


def test_clean_record_counts_exactly():
    results = monitor_count.band_figures(record(), VDD)
    assert results["x10"]["ring"] == 8
    assert results["x10"]["ring_clk"] == 4
    assert results["x10"]["mon_clk"] == 5
    assert results["x14"]["mon_clk"] == 7
    assert results["x10"]["error_pct"] == pytest.approx(100 / 320)
    assert results["x14"]["error_pct"] == pytest.approx(100 / 448)
    assert results["x10"]["ring_hz"] == pytest.approx(RING, rel=1e-3)


def test_edges_on_the_window_ends_are_counted_once():
    # mon_clk rising exactly with n0: the shifted window still holds five
    results = monitor_count.band_figures(record(monitor_delay=0.4e-9, ring_clk_delay=0.0), VDD)
    assert results["x10"]["mon_clk"] == 5
    assert results["x10"]["ring_clk"] == 4
    assert results["x10"]["clearance"] > 0.2e-9


def test_dropped_monitor_edge_is_caught():
    def drop(columns):
        columns["v(mon_clk)"] = drop_edge(columns["time"], columns["v(mon_clk)"], 9e-9, RING * 5 / 8)

    results = monitor_count.band_figures(record(edit=drop), VDD)
    assert results["x10"]["mon_clk"] == 4
    assert results["x10"]["error_pct"] == pytest.approx(100 * (0.2 + 1 / 320))
    assert results["x14"]["error_pct"] == pytest.approx(100 / 448)


def test_doubled_rate_is_caught():
    results = monitor_count.band_figures(record(x14=14), VDD)
    assert results["x14"]["mon_clk"] == 14
    assert results["x14"]["error_pct"] == pytest.approx(100 * (1 + 1 / 448))


def test_mode_swapped_is_caught():
    # x10 edges in the x14 stretch and the other way round
    results = monitor_count.band_figures(record(x10=7, x14=5), VDD)
    assert results["x10"]["error_pct"] == pytest.approx(100 * (0.4 + 1 / 320))
    assert results["x14"]["error_pct"] == pytest.approx(100 * (2 / 7 + 1 / 448))


def test_dropped_ring_clk_edge_is_caught():
    def drop(columns):
        columns["v(ring_clk)"] = drop_edge(columns["time"], columns["v(ring_clk)"], 9e-9, RING / 2)

    results = monitor_count.band_figures(record(edit=drop), VDD)
    assert results["x10"]["ring_clk"] == 3
    assert results["x10"]["error_pct"] == pytest.approx(100 * (1 / 3 + 1 / 320))


@pytest.mark.parametrize("bad_band", [0, 3])
def test_worst_is_taken_over_bands(tmp_path, bad_band):
    for band in monitor_count.BANDS:
        write(tmp_path, band, record(x14=8 if band == bad_band else 7))
    values = figures_of(monitor_count.figures(tmp_path, VDD))
    assert values["error_pct"] == pytest.approx(100 * (1 / 7 + 1 / 448), rel=1e-5)
    assert values[f"band{bad_band}_x14_mon_clk_edges"] == 8
    other = 3 - bad_band
    assert values[f"band{other}_x14_error_pct"] == pytest.approx(100 / 448, rel=1e-5)


@pytest.mark.parametrize("x10, x14, worst", [(5, 7, 100 / 320), (6, 7, 100 * (0.2 + 1 / 320)),
                                             (5, 6, 100 * (1 / 7 + 1 / 448))])
def test_worst_is_taken_over_modes(tmp_path, x10, x14, worst):
    for band in monitor_count.BANDS:
        write(tmp_path, band, record(x10=x10, x14=x14))
    values = figures_of(monitor_count.figures(tmp_path, VDD))
    assert values["error_pct"] == pytest.approx(worst, rel=1e-5)


def test_missing_band_fails(tmp_path):
    for band in (0, 1, 2):
        write(tmp_path, band, record())
    with pytest.raises(CountError):
        monitor_count.figures(tmp_path, VDD)


def test_short_record_fails():
    def cut(columns):
        keep = columns["time"] < 40e-9
        for name in columns:
            columns[name] = columns[name][keep]

    with pytest.raises(CountError, match="ring edges"):
        monitor_count.band_figures(record(edit=cut), VDD)


def test_missing_mode_fails():
    def stay(columns):
        columns["v(sel0)"] = np.where(columns["time"] > 0.2e-9, VDD, 0.0)
        columns["v(sel1)"] = np.zeros_like(columns["time"])

    with pytest.raises(CountError, match="x14"):
        monitor_count.band_figures(record(edit=stay), VDD)


@pytest.mark.parametrize("case", ["garbled.txt", "columns.txt", "empty.txt"])
def test_garbled_record_fails(case):
    with pytest.raises(CountError):
        monitor_count.read_record(CASES / case)


def test_script_exits_non_zero_without_records(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "monitor_count.py")],
                            env=environment, capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_script_prints_the_worst(tmp_path):
    for band in monitor_count.BANDS:
        write(tmp_path, band, record())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "monitor_count.py")],
                            env=environment, capture_output=True, text=True, check=True)
    values = figures_of(result.stdout.strip().split("\n"))
    assert values["error_pct"] == pytest.approx(100 / 320, rel=1e-5)
    assert values["band2_x14_ring_clk_edges"] == 4
