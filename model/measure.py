"""Waveform measurements for the Eggwin benches.

Every time is in seconds, every frequency in hertz and every voltage in
volts. Edge trains are arrays of crossing times and may be given in any
order, since each function sorts them first.
"""

import math
from typing import NamedTuple

import numpy as np

LOCK_CYCLES = 8
HANN_LOBE_BINS = 2


class WaveformError(ValueError):
    """A waveform file or edge train that cannot be measured."""


class PhaseError(NamedTuple):
    errors: np.ndarray
    mean: float
    peak: float


def _edges(values, name="edges"):
    edges = np.sort(np.asarray(values, dtype=float).ravel())
    if not np.all(np.isfinite(edges)):
        raise WaveformError(f"{name} hold a value that is not finite")
    return edges


def _waveform(time, value):
    time = np.asarray(time, dtype=float).ravel()
    value = np.asarray(value, dtype=float).ravel()
    if time.size != value.size:
        raise WaveformError("time and value differ in length")
    if time.size < 2:
        raise WaveformError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time is not strictly increasing")
    return time, value


# wrdata files

def _parse_line(line, path, number):
    try:
        row = [float(token) for token in line.split()]
    except ValueError:
        raise WaveformError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
    if not all(math.isfinite(x) for x in row):
        raise WaveformError(f"{path}:{number}: value is not finite")
    return row


def read_wrdata(path, names=None):
    """Read a file written by ngspice ``wrdata`` into named arrays.

    The default layout has one (time, value) column pair a vector, and then
    ``names`` must give the vector names in the order of the ``wrdata``
    command. A file written with ``wr_vecnames`` carries its own names in a
    header line, in the paired layout or in the ``wr_singlescale`` layout,
    and ``names``, when given, must match them. The result maps ``"time"``
    and each name to an array. Anything that cannot be read as one
    transient sweep raises ``WaveformError``.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from error

    numbered = [(i + 1, line) for i, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: file is empty")

    # header or paired layout
    single_scale = False
    first = numbered[0][1].split()
    try:
        [float(token) for token in first]
    except ValueError:
        header = first
        numbered = numbered[1:]
        if header[0] != "time":
            raise WaveformError(f"{path}: header does not start with time")
        if len(header) > 2 and header[2] == "time":
            if header[0::2] != ["time"] * (len(header) // 2) or len(header) % 2:
                raise WaveformError(f"{path}: header is not in time, value pairs")
            found = header[1::2]
        else:
            single_scale = True
            found = header[1:]
        if names is not None and list(names) != found:
            raise WaveformError(f"{path}: header names {found} differ from {list(names)}")
        names = found
    if names is None:
        raise WaveformError(f"{path}: no header, so the vector names must be given")
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise WaveformError("vector names must be unique, non-empty and not 'time'")
    if not numbered:
        raise WaveformError(f"{path}: file holds no data")

    columns = len(names) + 1 if single_scale else 2 * len(names)
    rows = []
    for number, line in numbered:
        row = _parse_line(line, path, number)
        if len(row) != columns:
            raise WaveformError(
                f"{path}:{number}: {len(row)} columns where {columns} were expected")
        rows.append(row)
    data = np.array(rows)

    # one scale for every vector
    time = data[:, 0]
    if single_scale:
        values = [data[:, 1 + k] for k in range(len(names))]
    else:
        for k in range(1, len(names)):
            if not np.array_equal(data[:, 2 * k], time):
                raise WaveformError(f"{path}: time column of {names[k]} differs")
        values = [data[:, 2 * k + 1] for k in range(len(names))]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time is not strictly increasing")

    result = {"time": time}
    result.update(zip(names, values))
    return result


def check_record(run, time, stop, step, edges=()):
    """Fail unless a run's record reaches ``stop`` within one ``step`` and holds its edges.

    ngspice can stop early with exit code 0 and still write what it has, so
    every run is judged by its record. ``edges`` holds (signal, edge times,
    least count) for each train that the deck was built to produce.
    """
    time = np.asarray(time, dtype=float).ravel()
    if time.size < 2:
        raise WaveformError(f"run {run} left no waveform")
    if time[-1] < stop - step:
        raise WaveformError(f"run {run} stopped at {1e9 * time[-1]:.4f} ns of {1e9 * stop:.4f} ns")
    for signal, found, least in edges:
        if len(found) < least:
            raise WaveformError(f"run {run} holds {len(found)} edges of {signal}, fewer than the {least} it was built for")


# crossings and edge timing

def crossings(time, value, threshold, edge="rising"):
    """Times where ``value`` crosses ``threshold``, linearly interpolated.

    ``edge`` is ``"rising"``, ``"falling"`` or ``"both"``. A sample equal to
    the threshold counts as high, so a waveform that touches the threshold
    from below and turns back gives one rising and one falling crossing.
    """
    time, value = _waveform(time, value)
    high = value >= threshold
    if edge == "rising":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "falling":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    elif edge == "both":
        index = np.flatnonzero(high[:-1] != high[1:])
    else:
        raise ValueError(f"edge must be rising, falling or both, not {edge!r}")
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    """Intervals between successive edges of one direction."""
    edges = _edges(edges)
    if edges.size < 2:
        raise WaveformError("a period needs two edges")
    return np.diff(edges)


def frequency(edges):
    """Average frequency of an edge train of one direction."""
    edges = _edges(edges)
    if edges.size < 2:
        raise WaveformError("a frequency needs two edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def _phases(rising, falling):
    rising = _edges(rising, "rising edges")
    falling = _edges(falling, "falling edges")
    times = np.concatenate([rising, falling])
    kinds = np.concatenate([np.ones(rising.size, bool), np.zeros(falling.size, bool)])
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if times.size < 2:
        raise WaveformError("a phase needs two edges")
    if np.any(kinds[1:] == kinds[:-1]):
        raise WaveformError("rising and falling edges do not alternate")
    return times, kinds


def duty_cycle(rising, falling):
    """High time over period in percent, over every complete period."""
    times, kinds = _phases(rising, falling)
    first = 0 if kinds[0] else 1
    count = (times.size - 1 - first) // 2
    if count < 1:
        raise WaveformError("a duty cycle needs one complete period")
    start = times[first:first + 2 * count:2]
    fall = times[first + 1:first + 2 * count:2]
    end = times[first + 2:first + 2 * count + 1:2]
    return 100.0 * np.sum(fall - start) / np.sum(end - start)


def shortest_phase(rising, falling, period):
    """Shortest complete high or low phase in percent of ``period``."""
    times, _ = _phases(rising, falling)
    if period <= 0:
        raise ValueError("period must be positive")
    return 100.0 * np.min(np.diff(times)) / period


# phase error and lock

def phase_error(reference_edges, ring_edges):
    """Time from each reference edge to the nearest ring edge.

    The error is positive when the ring edge comes after the reference edge,
    and of two ring edges at equal distance the later one is taken. Every
    reference edge is kept, so one far from any ring edge (a stopped ring,
    or the start of a record) shows as a large error. ``peak`` is the
    largest magnitude and ``mean`` keeps the sign.
    """
    reference = _edges(reference_edges, "reference edges")
    ring = _edges(ring_edges, "ring edges")
    if reference.size == 0 or ring.size == 0:
        raise WaveformError("phase error needs reference and ring edges")
    after = np.clip(np.searchsorted(ring, reference), 0, ring.size - 1)
    before = np.clip(after - 1, 0, ring.size - 1)
    late = ring[after] - reference
    early = ring[before] - reference
    errors = np.where(np.abs(early) < np.abs(late), early, late)
    return PhaseError(errors, float(np.mean(errors)), float(np.max(np.abs(errors))))


def locked(reference_edges, output_edges, ratio, bound, ring_edges=None):
    """Lock decision over the last eight reference cycles, 1 or 0.

    Cycle k runs from reference rising edge r(k) to r(k+1), and it counts the
    output rising edges t with b(k) <= t < b(k+1). Each boundary b(k) lies
    up to one output period (r(k+1) - r(k)) / ratio before r(k), half an
    output period away from the mean output edge phase.
    An output edge that lines up with the reference edge therefore can never
    be split across two cycles by a picosecond of jitter. The decision is 1
    when every one of the eight cycles holds exactly ``ratio`` edges and the
    phase error at each of the eight reference edges opening the cycles is
    within ``bound`` in magnitude. The phase error is taken on
    ``ring_edges`` when given, otherwise on the output edges.
    """
    reference = _edges(reference_edges, "reference edges")
    output = _edges(output_edges, "output edges")
    ring = output if ring_edges is None else _edges(ring_edges, "ring edges")
    if ratio < 1 or int(ratio) != ratio:
        raise ValueError("ratio must be a positive whole number")
    if reference.size < LOCK_CYCLES + 1 or output.size == 0 or ring.size == 0:
        return 0

    window = reference[-(LOCK_CYCLES + 1):]
    spans = np.diff(window) / ratio
    spans = np.append(spans, spans[-1])

    # mean output edge phase
    inside = output[(output >= window[0]) & (output < window[-1])]
    if inside.size == 0:
        return 0
    cycle = np.searchsorted(window, inside, side="right") - 1
    angle = 2 * np.pi * (inside - window[cycle]) / spans[cycle]
    mean_phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)
    shift = (mean_phase + 0.5) % 1.0 - 1.0

    boundaries = window + shift * spans
    counts = np.diff(np.searchsorted(output, boundaries, side="left"))
    if np.any(counts != ratio):
        return 0

    errors = phase_error(window[:-1], ring).errors
    return int(np.all(np.abs(errors) <= bound))


def decision_edges(reference_edges, strobes):
    """Number of detector strobes in each reference cycle, from its edge to the next."""
    reference = _edges(reference_edges, "reference edges")
    strobes = _edges(strobes, "strobes")
    cycle = np.searchsorted(reference, strobes, side="right") - 1
    return np.bincount(cycle[cycle >= 0], minlength=reference.size)[:reference.size]


def tracking_locked(reference_edges, output_edges, ring_edges, early, totals, strobes, ratio, bound,
                    dead_band, latency, gain):
    """Lock decision of the tracking loop over the last eight reference cycles, 1 or 0.

    On top of the edge count and phase bound of ``locked``, every decision
    must agree with the sign of the error it was made on, and every step of
    the integrator must go the way its decision asks. ``early`` and
    ``totals`` hold, for each reference edge in time order, the detector
    output and the integrator total as the logic samples them at that edge.
    The detector decides on every second edge, the one whose cycle holds a
    rising strobe (``strobes``, times), and holds the decision for two
    cycles. The decision made on edge k is sampled at edges k + ``latency``
    and k + ``latency`` + 1, which must agree, and it is checked against the
    error at edge k wherever that error lies outside ``dead_band``. Early
    means the ring edge came first, a negative error. The step taken at edge
    j is totals[j + 1] - totals[j], which is -gain after an early decision
    and +gain after a late one. A cycle without a strobe next to another
    without one, or a cycle with two, gives 0.
    """
    reference = np.asarray(reference_edges, dtype=float).ravel()
    early = np.asarray(early).ravel()
    totals = np.asarray(totals).ravel()
    if not np.all(np.isfinite(reference)) or np.any(np.diff(reference) <= 0):
        raise WaveformError("reference edges must be finite and in time order")
    if early.size != reference.size or totals.size != reference.size:
        raise WaveformError(f"{reference.size} reference edges, {early.size} decisions and "
                            f"{totals.size} totals do not pair up")
    if early.dtype != bool:
        raise WaveformError("decisions must be true (early) or false (late)")
    if not np.issubdtype(totals.dtype, np.integer):
        raise WaveformError("integrator totals must be whole numbers")
    if latency < 1 or int(latency) != latency or gain < 1:
        raise ValueError("latency and gain must be positive whole numbers")
    counts = decision_edges(reference, strobes)
    if not locked(reference, output_edges, ratio, bound, ring_edges):
        return 0

    first = reference.size - (LOCK_CYCLES + 1)
    window = counts[first:]
    if np.any(window > 1) or np.any(window[1:] + window[:-1] != 1):
        return 0
    errors = phase_error(reference, ring_edges).errors
    for edge in range(first, reference.size - 1):
        decided = edge + latency
        if counts[edge] and decided < reference.size:
            held = early[decided:decided + 2]
            if held.size == 2 and held[0] != held[1]:
                return 0
            if abs(errors[edge]) > dead_band and np.any(held != (errors[edge] < 0)):
                return 0
        step = int(totals[edge + 1]) - int(totals[edge])
        if step != (-gain if early[edge] else gain):
            return 0
    return 1


def sampled(time, value, instants, threshold):
    """Logic level of a waveform at each instant, true where it lies above ``threshold``."""
    time, value = _waveform(time, value)
    instants = np.asarray(instants, dtype=float).ravel()
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError("an instant lies outside the record")
    return np.interp(instants, time, value) > threshold


# reference spur

def _integral_at(points, time, value, integral):
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    step = points - time[index]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return integral[index] + step * (value[index] + 0.5 * slope * step)


def reference_spur(time, value, reference_frequency, output_frequency=None,
                   periods=None, points_per_output_period=64):
    """Largest spur at f_out +- k f_ref (k = 1, 2, ...) in dBc.

    The last ``periods`` whole reference periods of the record (all that fit
    when not given) are resampled uniformly at ``points_per_output_period``
    samples an output period, each sample being the mean of the linearly
    interpolated waveform over its interval. A periodic Hann window and an
    FFT are then applied, so reference harmonics fall exactly on every
    ``periods``-th bin. The carrier is the highest bin within two bins of
    ``output_frequency`` (estimated from the mid-level rising crossings when
    not given). Carrier and spur powers are each the sum over the five bins
    of the window's main lobe, centred on the carrier bin and on the bins
    ``k * periods`` away from it. Offsets run on both sides over every k
    with k f_ref below f_out - f_ref / 2, which keeps them clear of DC and
    of the second harmonic, and the largest is returned.
    """
    time, value = _waveform(time, value)
    available = int(np.floor((time[-1] - time[0]) * reference_frequency * (1 + 1e-9)))
    count = available if periods is None else int(periods)
    if count > available:
        raise WaveformError(f"record holds {available} reference periods, not {count}")
    if count <= 2 * HANN_LOBE_BINS:
        raise WaveformError("spur needs at least five reference periods to part the lobes")

    span = count / reference_frequency
    start = time[-1] - span
    if output_frequency is None:
        segment = time >= start
        middle = 0.5 * (np.max(value[segment]) + np.min(value[segment]))
        output_frequency = frequency(
            crossings(time[segment], value[segment], middle, "rising"))

    # Average the waveform over each sample interval instead of point
    # sampling it. Sharp edges put a sideband as strong as the fundamental
    # spur on every harmonic, and point samples alias those onto spur bins.
    ratio = max(1, round(output_frequency / reference_frequency))
    samples = count * ratio * int(points_per_output_period)
    step = span / samples
    grid = start + np.arange(samples + 1) * step
    area = np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    integral = np.concatenate([[0.0], area])
    signal = np.diff(_integral_at(grid, time, value, integral)) / step
    signal -= np.mean(signal)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples) / samples)
    power = np.abs(np.fft.rfft(signal * window)) ** 2

    def lobe(center):
        return np.sum(power[center - HANN_LOBE_BINS:center + HANN_LOBE_BINS + 1])

    expected = int(round(output_frequency * span))
    low = max(expected - HANN_LOBE_BINS, 1)
    carrier_bin = low + int(np.argmax(power[low:expected + HANN_LOBE_BINS + 1]))
    carrier = lobe(carrier_bin)
    if carrier <= 0:
        raise WaveformError("no carrier found")

    spurs = []
    for k in range(1, int((carrier_bin - count / 2) // count) + 1):
        for center in (carrier_bin - k * count, carrier_bin + k * count):
            if HANN_LOBE_BINS <= center < power.size - HANN_LOBE_BINS:
                spurs.append(lobe(center))
    if not spurs:
        raise WaveformError("carrier is below the reference frequency")
    return 10 * math.log10(max(max(spurs), carrier * 1e-30) / carrier)


# power

def average_power(time, current, voltage, start, stop):
    """Mean of voltage times current over [start, stop] by trapezoids.

    ``current`` flows out of the supply into the circuit. The current that
    ngspice reports for a voltage source has the opposite sign, so the
    negative of ``i(vdd)`` is passed.
    """
    time, current = _waveform(time, current)
    voltage = np.asarray(voltage, dtype=float)
    if voltage.ndim:
        _, voltage = _waveform(time, voltage)
    elif not np.isfinite(voltage):
        raise WaveformError("voltage is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError("power window lies outside the record or is empty")
    power = voltage * current
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, power)], power[inside],
                              [np.interp(stop, time, power)]])
    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(energy / (stop - start))


# phase step recovery

def _after_step(cycle_times, errors, step_time):
    times = np.asarray(cycle_times, dtype=float).ravel()
    errors = np.asarray(errors, dtype=float).ravel()
    if times.size != errors.size:
        raise WaveformError("cycle times and errors differ in length")
    order = np.argsort(times, kind="stable")
    times, errors = times[order], errors[order]
    keep = times >= step_time
    if not np.any(keep):
        raise WaveformError("no cycle after the step")
    return times[keep], errors[keep]


def recovery_time(cycle_times, errors, step_time, bound):
    """Time from the step until the error stays within ``bound``.

    The error is sampled once a reference cycle, so the result is the time
    of the first cycle after the last one outside the bound. It is infinite
    when the last cycle of the record is still outside.
    """
    times, errors = _after_step(cycle_times, errors, step_time)
    outside = np.flatnonzero(np.abs(errors) > bound)
    if outside.size == 0:
        return 0.0
    if outside[-1] == times.size - 1:
        return math.inf
    return float(times[outside[-1] + 1] - step_time)


def recovery_time_constant(cycle_times, errors, step_time, final=0.0, floor=0.1):
    """Exponential time constant of the error decay after a step.

    The logarithm of abs(error - final) is fitted by least squares against
    time, from the largest deviation after the step up to the first cycle
    that falls below ``floor`` times that deviation. The low end is left out
    because a residual dither there would dominate the logarithm.
    """
    times, errors = _after_step(cycle_times, errors, step_time)
    deviation = np.abs(errors - final)
    first = int(np.argmax(deviation))
    if deviation[first] == 0:
        raise WaveformError("error does not move after the step")
    tail = np.flatnonzero(deviation[first:] < floor * deviation[first])
    last = first + (int(tail[0]) if tail.size else deviation.size - first)
    if last - first < 2:
        raise WaveformError("decay spans fewer than two cycles above the floor")
    slope = np.polyfit(times[first:last], np.log(deviation[first:last]), 1)[0]
    if slope >= 0:
        raise WaveformError("error does not decay")
    return float(-1.0 / slope)


def fixed_point(errors):
    """Value that a cycle-by-cycle error settles to.

    Successive errors are fitted by least squares to e[k+1] = rho e[k] + c,
    the response of a first-order loop, whose fixed point is c / (1 - rho).
    """
    errors = np.asarray(errors, dtype=float).ravel()
    if errors.size < 3:
        raise WaveformError("a fixed point needs three errors")
    if not np.all(np.isfinite(errors)):
        raise WaveformError("error holds a value that is not finite")
    rho, offset = np.polyfit(errors[:-1], errors[1:], 1)
    if not -1 < rho < 1:
        raise WaveformError(f"errors do not settle (ratio {rho:.3f} a cycle)")
    return float(offset / (1 - rho))


def injection_beta(before, after):
    """Fraction of phase error removed per injection.

    The pairs are fitted by least squares to after = (1 - beta) * before, a
    line through zero.
    """
    before = np.asarray(before, dtype=float).ravel()
    after = np.asarray(after, dtype=float).ravel()
    if before.size != after.size or before.size == 0:
        raise WaveformError("beta needs equal, non-empty error lists")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise WaveformError("error holds a value that is not finite")
    scale = np.dot(before, before)
    if scale == 0:
        raise WaveformError("every error before injection is zero")
    return float(1.0 - np.dot(before, after) / scale)


# loop stability

class LoopMargins(NamedTuple):
    crossover: float
    phase_margin: float
    gain_margin: float


def loop_margins(frequency, loop_gain):
    """Unity-gain frequency, phase margin in degrees and gain margin in dB of a loop gain.

    ``loop_gain`` is the complex return ratio T of a negative-feedback loop,
    so T is real and above one at the lowest frequency. The phase is
    unwrapped from there, and the phase margin is 180 degrees plus the phase
    where the magnitude crosses one, the least over every crossing. The
    crossover is the highest crossing. The gain margin is read where the
    phase first reaches -180 degrees, and is infinite when it never does
    within the sweep.
    """
    frequency = np.asarray(frequency, dtype=float).ravel()
    loop_gain = np.asarray(loop_gain, dtype=complex).ravel()
    if frequency.size != loop_gain.size or frequency.size < 2:
        raise WaveformError("a loop gain needs two or more points, one a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise WaveformError("loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise WaveformError("frequency is not positive and strictly increasing")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise WaveformError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise WaveformError("loop gain is not above one at the lowest frequency")
    if abs(phase[0]) >= 90:
        raise WaveformError(f"loop gain is not negative feedback at the lowest frequency "
                            f"(phase {phase[0]:.1f} degrees)")
    phase -= 360 * round(phase[0] / 360)

    # unity crossings, interpolated in log frequency and log magnitude
    level = np.log(magnitude)
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    rises = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    if falls.size == 0:
        raise WaveformError("loop gain does not fall through one within the sweep")
    margins, crossings = [], []
    for k in np.concatenate([falls, rises]):
        share = level[k] / (level[k] - level[k + 1])
        crossings.append(math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k])))
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    crossover = crossings[int(np.argmax(crossings))]

    # gain margin where the phase first reaches -180 degrees
    below = np.flatnonzero(phase <= -180)
    gain_margin = math.inf
    if below.size:
        k = int(below[0])
        share = (phase[k - 1] + 180) / (phase[k - 1] - phase[k])
        gain_margin = -20 * (level[k - 1] + share * (level[k] - level[k - 1])) / math.log(10)
    return LoopMargins(float(crossover), float(min(margins)), float(gain_margin))


def least_margin(cases):
    """The case of a mapping of case names to ``LoopMargins`` with the least phase margin."""
    if not cases:
        raise WaveformError("no loop gain to judge")
    return min(cases.items(), key=lambda item: item[1].phase_margin)
