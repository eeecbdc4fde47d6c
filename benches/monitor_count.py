"""Monitor reading error from the edge counts of the monitor bench.

Each band's record holds n0, vreg, ring_clk, mon_clk and the two select lines.
In every stretch of one output mode, a window of a whole number of eight ring
cycles is laid between n0 rising edges, shifted so that no counted edge sits
near either end, and the rising edges of ring_clk and mon_clk inside it are
counted. The reading error of a 256-cycle monitor window with that counted
ratio is printed for each band and mode, and its worst as error_pct.
"""

import os
import sys
from pathlib import Path

import numpy as np

BANDS = (0, 1, 2, 3)
COLUMNS = ("time", "v(xcore.xring.n0)", "v(xcore.vreg)", "v(ring_clk)", "v(mon_clk)",
           "v(sel0)", "v(sel1)")

# output edges for each eight ring cycles, and the monitor's expected count over 256 reference cycles
MODES = {
    "x10": {"select": (0, 1), "output_per_ring": 5, "expected_count": 320},
    "x14": {"select": (1, 0), "output_per_ring": 7, "expected_count": 448},
}
RING_CLK_COUNT = 256

WINDOW_RING_CYCLES = 8
SETTLE_RING_CYCLES = 1
SHIFT_STEPS = 64


class CountError(ValueError):
    pass


def read_record(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text(encoding="ascii").split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise CountError(f"{path}: cannot read ({error})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise CountError(f"{path}: empty")
    header = lines[0].split()
    if tuple(header) != COLUMNS:
        raise CountError(f"{path}: columns {header} where {list(COLUMNS)} were expected")
    try:
        data = np.array([[float(token) for token in line.split()] for line in lines[1:]])
    except ValueError:
        raise CountError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise CountError(f"{path}: rows do not hold {len(COLUMNS)} numbers each")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise CountError(f"{path}: time does not rise or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def rising_edges(time, value, threshold):
    """Times where value crosses threshold upwards, by linear interpolation."""
    threshold = np.broadcast_to(threshold, value.shape)
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold[index] - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mode_stretches(time, select0, select1, vdd):
    """(mode, start, stop) for each stretch held in one output mode."""
    code = (select1 > vdd / 2).astype(int) * 2 + (select0 > vdd / 2).astype(int)
    stretches = []
    change = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], change))
    stops = np.concatenate((change, [len(code)]))
    for first, last in zip(starts, stops):
        for name, mode in MODES.items():
            if code[first] == mode["select"][0] * 2 + mode["select"][1]:
                stretches.append((name, time[first], time[last - 1]))
    return stretches


def count_window(ring, ring_clk, monitor, start, stop, cycles=WINDOW_RING_CYCLES,
                 settle=SETTLE_RING_CYCLES):
    """Edge counts over the first window of whole ring cycles inside (start, stop).

    The window runs from ring edge j plus a shift to ring edge j + cycles plus the
    same shift, so it holds exactly that many ring cycles. The shift is the one
    that keeps every ring_clk and mon_clk edge farthest from both ends.
    """
    inside = ring[(ring > start) & (ring < stop)]
    if len(inside) < settle + cycles + 1:
        raise CountError(f"{len(inside)} ring edges between {start:.4g} and {stop:.4g} s,"
                         f" {settle + cycles + 1} needed")
    begin = inside[settle]
    end = inside[settle + cycles]
    room = min(inside[settle + 1] - begin, stop - end)
    edges = np.concatenate((ring, ring_clk, monitor))
    best_shift, best_clearance = 0.0, -1.0
    for shift in room * np.arange(SHIFT_STEPS) / SHIFT_STEPS:
        clearance = min(np.min(np.abs(edges - (begin + shift))),
                        np.min(np.abs(edges - (end + shift))))
        if clearance > best_clearance:
            best_shift, best_clearance = shift, clearance
    low, high = begin + best_shift, end + best_shift

    def count(times):
        return int(np.count_nonzero((times >= low) & (times < high)))

    return {"ring": count(ring), "ring_clk": count(ring_clk), "mon_clk": count(monitor),
            "clearance": best_clearance, "ring_hz": cycles / (end - begin)}


def reading_error_pct(mode, ring_clk_edges, monitor_edges):
    """Monitor reading error of a 256-cycle window with the counted ratio, one count included."""
    if ring_clk_edges <= 0:
        raise CountError("no ring_clk edge in the window")
    expected = MODES[mode]["expected_count"]
    ratio = monitor_edges / ring_clk_edges
    expected_ratio = expected / RING_CLK_COUNT
    return 100 * (abs(ratio / expected_ratio - 1) + 1 / expected)


def band_figures(record, vdd):
    """Counts and reading errors of one band's record, by mode."""
    time = record["time"]
    ring = rising_edges(time, record["v(xcore.xring.n0)"], record["v(xcore.vreg)"] / 2)
    ring_clk = rising_edges(time, record["v(ring_clk)"], vdd / 2)
    monitor = rising_edges(time, record["v(mon_clk)"], vdd / 2)
    results = {}
    for mode, start, stop in mode_stretches(time, record["v(sel0)"], record["v(sel1)"], vdd):
        counts = count_window(ring, ring_clk, monitor, start, stop)
        counts["error_pct"] = reading_error_pct(mode, counts["ring_clk"], counts["mon_clk"])
        results[mode] = counts
    missing = set(MODES) - set(results)
    if missing:
        raise CountError(f"no stretch in mode {', '.join(sorted(missing))}")
    return results


def figures(folder, vdd):
    """Printed lines for every band, and the worst reading error last."""
    lines = []
    worst = None
    for band in BANDS:
        path = Path(folder) / f"monitor_band{band}.txt"
        results = band_figures(read_record(path), vdd)
        ring_mhz = np.mean([counts["ring_hz"] for counts in results.values()]) / 1e6
        lines.append(f"band{band}_ring_mhz = {ring_mhz:.6g}")
        for mode, counts in results.items():
            prefix = f"band{band}_{mode}"
            lines.append(f"{prefix}_ring_edges = {counts['ring']}")
            lines.append(f"{prefix}_ring_clk_edges = {counts['ring_clk']}")
            lines.append(f"{prefix}_mon_clk_edges = {counts['mon_clk']}")
            lines.append(f"{prefix}_error_pct = {counts['error_pct']:.6g}")
            if worst is None or counts["error_pct"] > worst:
                worst = counts["error_pct"]
    lines.append(f"error_pct = {worst:.6g}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("monitor count: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        lines = figures(folder, float(vdd))
    except CountError as error:
        print(f"monitor count: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
