import fcntl
import logging
import math
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "lock_time"
BENCH = BUILD / "lock_time_bench"
TRACE_BENCH = ROOT / "build" / "lock_trace" / "lock_trace"
BUILD_LOCK = ROOT / "build" / "lock_time.lock"

REFERENCES = (200e6, 280e6)
RATIOS = (10, 14)
# simulated time a run may take to lock before it fails
LIMIT_US = 100.0
BANDS = 4
CODES = 128
FIGURES = ("vreg_ready_us", "lock_us", "lock_rises", "release_us", "band", "code", "ring_error_pct",
           "error_peak_cycles")
DONE = "lock time run done"

LOG = logging.getLogger("eggwin")


class LockTimeError(RuntimeError):
    pass


# core settings

def monotone_curve(x, y, at):
    """Piecewise cubic through every point (x, y) that keeps the data's monotonicity.

    The slopes at the points follow Fritsch and Butland, so a straight run of
    points gives a straight line and a curved one keeps its curvature.
    Beyond the ends the curve goes on along its end slopes.
    """
    x, y, at = (np.asarray(values, dtype=float) for values in (x, y, at))
    if x.size < 2 or x.size != y.size or np.any(np.diff(x) <= 0):
        raise LockTimeError("a curve needs two or more points in rising order")
    width = np.diff(x)
    secant = np.diff(y) / width
    slope = np.empty_like(x)
    slope[0], slope[-1] = secant[0], secant[-1]
    for k in range(1, x.size - 1):
        if secant[k - 1] * secant[k] <= 0:
            slope[k] = 0.0
        else:
            before, after = 2 * width[k] + width[k - 1], width[k] + 2 * width[k - 1]
            slope[k] = (before + after) / (before / secant[k - 1] + after / secant[k])

    index = np.clip(np.searchsorted(x, at, side="right") - 1, 0, x.size - 2)
    span = width[index]
    t = (at - x[index]) / span
    inside = (y[index] * (2 * t**3 - 3 * t**2 + 1) + slope[index] * span * (t**3 - 2 * t**2 + t)
              + y[index + 1] * (-2 * t**3 + 3 * t**2) + slope[index + 1] * span * (t**3 - t**2))
    below = y[0] + slope[0] * (at - x[0])
    above = y[-1] + slope[-1] * (at - x[-1])
    return np.where(at < x[0], below, np.where(at > x[-1], above, inside))


def band_table(points, ladder_vreg):
    """Ring frequency at every ladder code, from the band's measured points through the ladder table.

    The points are (vreg, frequency) pairs, and ln f is interpolated over vreg.
    """
    vreg, frequency = np.array(sorted(points), dtype=float).T
    return np.exp(monotone_curve(vreg, np.log(frequency), ladder_vreg))


def band_tables(parameters):
    """Ring frequency tables of every band, against the ladder table of a validated parameter set."""
    ladder = np.asarray(parameters["ladder_vreg"], dtype=float)
    if ladder.size != CODES:
        raise LockTimeError(f"the ladder table holds {ladder.size} codes, not {CODES}")
    tables = {}
    for band in range(BANDS):
        points = parameters["tuning"][f"band{band}"]
        table = band_table(points, ladder)
        low, high = min(point[0] for point in points), max(point[0] for point in points)
        if ladder[0] < low or ladder[-1] > high:
            LOG.info(f"band {band}: the ladder's vreg of {ladder[0]:.4f} to {ladder[-1]:.4f} V reaches beyond the"
                     f" tuning points at {low:.4f} to {high:.4f} V, so its table goes on along the end slopes")
        if not np.all(np.isfinite(table)) or np.any(np.diff(table) <= 0):
            raise LockTimeError(f"band {band} does not speed up with every ladder code")
        tables[f"band{band}"] = table.tolist()
    return tables


def core_settings(parameters, tables, mode, reference_hz, vreg_delay):
    """Settings of the behavioural core for one mode and reference."""
    if not vreg_delay > 0:
        raise LockTimeError(f"vreg start-up of {vreg_delay} s")
    return {
        "ladder_tau_ps": 1e12 / (2 * math.pi * parameters["filter_pole_hz"]),
        "vreg_delay_ps": 1e12 * vreg_delay,
        "beta": list(parameters["beta"][mode][f"{reference_hz / 1e6:.0f}"]),
        **tables,
    }


def write_core(path, settings):
    lines = []
    for name, value in settings.items():
        values = value if isinstance(value, list) else [value]
        lines.append(" ".join([name, *(f"{number:.9g}" for number in values)]))
    Path(path).write_text("\n".join(lines) + "\n")


# runs

def build():
    """The testbench through make, once for every corner that asks at the same time."""
    BUILD_LOCK.parent.mkdir(parents=True, exist_ok=True)
    with open(BUILD_LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-s", "lock-time-bench"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not BENCH.is_file():
        raise LockTimeError(f"lock time bench build failed:\n{result.stdout}\n{result.stderr}")
    return BENCH


def parse_log(text):
    """Figures of one run's log, which must reach its end with every figure given once."""
    failures = [line.removeprefix("FAIL").strip() for line in text.splitlines() if line.startswith("FAIL")]
    failures += [line.partition("%Fatal: ")[2] for line in text.splitlines() if "%Fatal: " in line]
    if failures:
        raise LockTimeError(failures[0])
    if DONE not in text.splitlines():
        raise LockTimeError("the run did not reach its end")
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if name not in FIGURES:
            continue
        if name in figures:
            raise LockTimeError(f"{name} is given twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise LockTimeError(f"cannot read {line.strip()!r}") from None
        if not math.isfinite(figures[name]):
            raise LockTimeError(f"{name} is not finite")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LockTimeError(f"the run gave no {', '.join(missing)}")
    if not 0 < figures["vreg_ready_us"] < figures["lock_us"] <= figures["release_us"]:
        raise LockTimeError(f"events out of order: vreg_ready at {figures['vreg_ready_us']} us, lock at"
                            f" {figures['lock_us']} us, release at {figures['release_us']} us")
    return figures


def run(bench, folder, core_file, reference_hz, ratio, strength, gain, limit_us=LIMIT_US, options=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(bench), f"+core={Path(core_file).resolve()}", f"+reference_mhz={reference_hz / 1e6:g}",
               f"+ratio={ratio}", f"+strength={strength}", f"+gain={gain}", f"+limit_us={limit_us:g}",
               "+verilator+quiet", *options]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)
    try:
        figures = parse_log(result.stdout)
    except LockTimeError as error:
        raise LockTimeError(f"lock from reset at {reference_hz / 1e6:g} MHz x{ratio}: {error}"
                            f" (see {folder / 'run.log'})") from None
    if result.returncode != 0:
        raise LockTimeError(f"lock from reset at {reference_hz / 1e6:g} MHz x{ratio} exited with"
                            f" {result.returncode} (see {folder / 'run.log'})")
    return figures


def strength_at(strength, reference_hz):
    """Injection strength at a reference end, from one strength or a mapping of reference to strength."""
    if isinstance(strength, dict):
        if reference_hz not in strength:
            raise LockTimeError(f"no injection strength given for {reference_hz / 1e6:.0f} MHz")
        return strength[reference_hz]
    return strength


def lock_times(folder, parameters, vreg_delay, strength, gain, bench=None):
    """Lock from reset at both reference ends in both modes, keyed by (reference, ratio).

    ``strength`` is one strength for every run, or a mapping of reference to strength.
    """
    bench = bench or build()
    tables = band_tables(parameters)
    results = {}
    for reference_hz in REFERENCES:
        for ratio in RATIOS:
            name = f"{reference_hz / 1e6:.0f}_x{ratio}"
            core_file = Path(folder) / name / "core.txt"
            core_file.parent.mkdir(parents=True, exist_ok=True)
            write_core(core_file, core_settings(parameters, tables, f"x{ratio}", reference_hz, vreg_delay))
            figures = run(bench, core_file.parent, core_file, reference_hz, ratio, strength_at(strength, reference_hz),
                          gain)
            LOG.info(f"lock from reset at {reference_hz / 1e6:.0f} MHz x{ratio}: {figures['lock_us']:.3f} us,"
                     f" vreg_ready at {figures['vreg_ready_us']:.3f} us, output released at"
                     f" {figures['release_us']:.3f} us, lock declared {figures['lock_rises']:.0f} times,"
                     f" band {figures['band']:.0f} code {figures['code']:.2f},"
                     f" ring {figures['ring_error_pct']:+.4f} %, phase within"
                     f" {figures['error_peak_cycles']:.4f} cycles of the null")
            results[(reference_hz, ratio)] = figures
    return results


def worst(results):
    if not results:
        raise LockTimeError("no lock time runs")
    return max(figures["lock_us"] for figures in results.values())


# lock transient

TRACE_COLUMNS = ("time_us", "band", "dac_code", "filtered_code", "free_mhz", "error_cycles", "vreg_ready", "locked",
                 "mux_sel")


def slowest(folder):
    """Case folder, reference and ratio of the slowest lock among a model bench's lock time runs."""
    found = []
    for case in sorted(Path(folder).iterdir()):
        name = case.name.split("_x")
        if len(name) != 2 or not (case / "run.log").is_file() or not (case / "core.txt").is_file():
            continue
        figures = parse_log((case / "run.log").read_text())
        found.append((figures["lock_us"], case, float(name[0]) * 1e6, int(name[1])))
    if not found:
        raise LockTimeError(f"no lock time runs in {folder}")
    _, case, reference_hz, ratio = max(found, key=lambda item: item[0])
    return case, reference_hz, ratio


def read_trace(path):
    """Columns of a lock trace, which must hold its header and whole rows of numbers."""
    lines = Path(path).read_text().splitlines()
    if not lines or tuple(lines[0].split()) != TRACE_COLUMNS:
        raise LockTimeError(f"{path} does not begin with the trace header")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise LockTimeError(f"{path} holds a garbled row ({error})") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(TRACE_COLUMNS):
        raise LockTimeError(f"{path} holds no whole rows")
    return dict(zip(TRACE_COLUMNS, rows.T))


def trace(folder, into, strength, gain, bench=TRACE_BENCH):
    """Rerun the slowest lock of a model bench run with a trace of every reference edge."""
    case, reference_hz, ratio = slowest(folder)
    into = Path(into)
    figures = run(bench, into, case / "core.txt", reference_hz, ratio, strength_at(strength, reference_hz), gain,
                  options=(f"+trace={(into / 'trace.txt').resolve()}",))
    return read_trace(into / "trace.txt"), figures, reference_hz, ratio
