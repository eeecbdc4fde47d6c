import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import measure  # noqa: E402
from model.measure import WaveformError  # noqa: E402

REFERENCE = 280e6
RING = 560e6
OUTPUT = 3.92e9
VDD = 0.7


def bessel(order, x, terms=30):
    return sum((-1) ** m / (math.factorial(m) * math.factorial(m + order))
               * (x / 2) ** (2 * m + order) for m in range(terms))


def trapezoid(freq, duty, cycles, edge=20e-12, high=VDD):
    # corners only, so linear interpolation is exact
    period = 1 / freq
    time, value = [0.0], [0.0]
    for k in range(cycles):
        start = k * period + 0.1 * period
        for t, v in ((start, 0.0), (start + edge, high),
                     (start + duty * period, high), (start + duty * period + edge, 0.0)):
            time.append(t)
            value.append(v)
    time.append(cycles * period + 0.1 * period)
    value.append(0.0)
    return np.array(time), np.array(value)


def jittered_time(stop, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-12, 1.0e-12, int(stop / 0.3e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def write(path, text):
    path.write_text(text)
    return path


def wrdata_line(*numbers):
    return "".join(f" {x:.8e} " for x in numbers) + "\n"


# wrdata reading

def test_read_pairs(tmp_path):
    lines = [wrdata_line(t, 0.7 * t / 3e-12, t, 0.1 + t / 1e-12) for t in (0.0, 1e-12, 2e-12, 3e-12)]
    data = measure.read_wrdata(write(tmp_path / "a.dat", "".join(lines)), ["v(a)", "v(b)"])
    assert list(data) == ["time", "v(a)", "v(b)"]
    np.testing.assert_allclose(data["time"], [0, 1e-12, 2e-12, 3e-12])
    np.testing.assert_allclose(data["v(a)"], [0, 0.7 / 3, 1.4 / 3, 0.7])
    np.testing.assert_allclose(data["v(b)"], [0.1, 1.1, 2.1, 3.1])


def test_read_headers(tmp_path):
    paired = " time  v(a)  time  i(vdd) \n" + wrdata_line(0, 1, 0, -2) + wrdata_line(1e-12, 3, 1e-12, -4)
    data = measure.read_wrdata(write(tmp_path / "p.dat", paired))
    np.testing.assert_allclose(data["i(vdd)"], [-2, -4])

    single = " time  v(a)  i(vdd) \n" + wrdata_line(0, 1, -2) + wrdata_line(1e-12, 3, -4)
    data = measure.read_wrdata(write(tmp_path / "s.dat", single), ["v(a)", "i(vdd)"])
    np.testing.assert_allclose(data["v(a)"], [1, 3])
    np.testing.assert_allclose(data["i(vdd)"], [-2, -4])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_read_ngspice_output(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (tmp_path / "deck.sp").write_text(
        "wrdata format check\n"
        "v1 a 0 pulse(0 0.7 100p 10p 10p 200p 500p)\n"
        "r1 a b 1k\n"
        "c1 b 0 10f\n"
        ".control\n"
        "tran 1p 1n\n"
        "wrdata out.dat v(a) v(b)\n"
        ".endc\n"
        ".end\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    data = measure.read_wrdata(tmp_path / "out.dat", ["v(a)", "v(b)"])
    edges = measure.crossings(data["time"], data["v(a)"], 0.35, "rising")
    np.testing.assert_allclose(edges, [105e-12, 605e-12], atol=1e-14)
    assert data["v(b)"][0] == 0.0
    assert 0.6 < np.max(data["v(b)"]) < 0.7


GOOD = wrdata_line(0, 0, 0, 1) + wrdata_line(1e-12, 1, 1e-12, 2) + wrdata_line(2e-12, 2, 2e-12, 3)

BROKEN = {
    "empty": "",
    "blank lines": "\n  \n",
    "garbled": GOOD + " 3.0e-12 0.5 3.0e-12 0.x1\n",
    "truncated": GOOD + " 3.0e-12 0.5 3.0e-12\n",
    "extra column": GOOD + wrdata_line(3e-12, 1, 3e-12, 1, 0),
    "backwards": GOOD + wrdata_line(1.5e-12, 1, 1.5e-12, 1),
    "repeated time": GOOD + wrdata_line(2e-12, 1, 2e-12, 1),
    "time columns differ": GOOD + wrdata_line(3e-12, 1, 4e-12, 1),
    "not a number": GOOD + wrdata_line(3e-12, float("nan"), 3e-12, 1),
    "header only": " time  v(a)  time  v(b) \n",
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_read_rejects_broken_file(tmp_path, case):
    path = write(tmp_path / "w.dat", BROKEN[case])
    with pytest.raises(WaveformError):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


def test_read_rejects_wrong_names_and_missing_file(tmp_path):
    path = write(tmp_path / "w.dat", GOOD)
    with pytest.raises(WaveformError):
        measure.read_wrdata(path, ["v(a)", "v(b)", "v(c)"])
    with pytest.raises(WaveformError):
        measure.read_wrdata(path)
    header = write(tmp_path / "h.dat", " time  v(a)  time  v(b) \n" + GOOD)
    with pytest.raises(WaveformError):
        measure.read_wrdata(header, ["v(b)", "v(a)"])
    with pytest.raises(WaveformError):
        measure.read_wrdata(tmp_path / "missing.dat", ["v(a)", "v(b)"])


# crossings and edge timing

def test_crossings_interpolate_each_direction():
    time, value = trapezoid(RING, 0.4, 6)
    period, edge = 1 / RING, 20e-12
    starts = np.arange(6) * period + 0.1 * period

    rising = measure.crossings(time, value, 0.3 * VDD, "rising")
    falling = measure.crossings(time, value, 0.3 * VDD, "falling")
    both = measure.crossings(time, value, 0.3 * VDD, "both")
    np.testing.assert_allclose(rising, starts + 0.3 * edge, rtol=0, atol=1e-16)
    np.testing.assert_allclose(falling, starts + 0.4 * period + 0.7 * edge, rtol=0, atol=1e-16)
    np.testing.assert_allclose(both, np.sort(np.concatenate([rising, falling])), rtol=0, atol=1e-16)

    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.3 * VDD, "up")
    with pytest.raises(WaveformError):
        measure.crossings(time[::-1], value[::-1], 0.3 * VDD)


def test_frequency_periods_duty():
    time, value = trapezoid(RING, 0.4, 20)
    rising = measure.crossings(time, value, VDD / 2, "rising")
    falling = measure.crossings(time, value, VDD / 2, "falling")
    assert measure.frequency(rising) == pytest.approx(RING, rel=1e-9)
    np.testing.assert_allclose(measure.periods(rising), 1 / RING, rtol=1e-9)
    assert measure.duty_cycle(rising, falling) == pytest.approx(40.0, abs=1e-6)
    assert measure.shortest_phase(rising, falling, 1 / RING) == pytest.approx(40.0, abs=1e-6)

    time, value = trapezoid(OUTPUT, 0.6, 20, edge=10e-12)
    rising = measure.crossings(time, value, VDD / 2, "rising")
    falling = measure.crossings(time, value, VDD / 2, "falling")
    assert measure.frequency(falling) == pytest.approx(OUTPUT, rel=1e-9)
    assert measure.duty_cycle(rising, falling) == pytest.approx(60.0, abs=1e-6)
    assert measure.shortest_phase(rising, falling, 1 / OUTPUT) == pytest.approx(40.0, abs=1e-6)


def test_shortest_phase_in_any_order():
    period = 1 / OUTPUT
    rising = np.arange(8) * period
    falling = rising + 0.5 * period
    falling[3] = rising[3] + 0.3 * period
    rising[6] = falling[5] + 0.35 * period
    for order in (slice(None), slice(None, None, -1)):
        assert measure.shortest_phase(rising[order], falling[order], period) == pytest.approx(30.0)
    falling[3] = rising[3] + 0.5 * period
    assert measure.shortest_phase(rising, falling, period) == pytest.approx(35.0)


def test_edges_must_alternate():
    with pytest.raises(WaveformError):
        measure.duty_cycle([0.0, 1e-9, 1.1e-9], [0.5e-9])
    with pytest.raises(WaveformError):
        measure.frequency([1e-9])


# phase error

def test_phase_error_sign_mean_peak():
    reference = np.arange(10) / REFERENCE
    ring = np.arange(20) / RING + 3e-12
    ring[8] = reference[4] - 7e-12
    for order in (slice(None), slice(None, None, -1)):
        result = measure.phase_error(reference[order], ring[order])
        expected = np.full(10, 3e-12)
        expected[4] = -7e-12
        np.testing.assert_allclose(result.errors, expected, rtol=0, atol=1e-16)
        assert result.mean == pytest.approx(2e-12, abs=1e-16)
        assert result.peak == pytest.approx(7e-12, abs=1e-16)

    ring[8] = reference[4] + 5e-12
    ring[2] = reference[1] - 4e-12
    result = measure.phase_error(reference, ring)
    assert result.peak == pytest.approx(5e-12, abs=1e-16)
    assert result.errors[4] > 0 and result.errors[1] < 0


# lock decision

def edge_trains(ratio=14, reference_freq=REFERENCE, cycles=20, offset=0.0, jitter=0.0, seed=3):
    reference = np.arange(cycles + 1) / reference_freq
    output = (np.arange(cycles * ratio + ratio // 2) / (reference_freq * ratio) + offset)
    output = output + jitter * np.random.default_rng(seed).choice([-1.0, 1.0], output.size)
    ring = np.arange(2 * cycles + 1) / (2 * reference_freq) + offset
    return reference, output, ring


def test_lock_clean_trains():
    reference, output, ring = edge_trains()
    assert measure.locked(reference, output, 14, 5e-12, ring) == 1
    reference, output, ring = edge_trains(ratio=10, reference_freq=200e6, offset=2e-12)
    assert measure.locked(reference, output, 10, 5e-12, ring) == 1
    assert measure.locked(reference, output, 14, 5e-12, ring) == 0
    assert measure.locked(reference[-8:], output, 10, 5e-12, ring) == 0


def test_lock_edges_on_reference_with_jitter():
    # edges line up with the reference, jitter alternates across it
    reference, output, ring = edge_trains(jitter=1e-12)
    assert measure.locked(reference, output, 14, 5e-12, ring) == 1
    reference, output, ring = edge_trains(offset=120e-12, jitter=1e-12)
    assert measure.locked(reference, output, 14, 200e-12, ring) == 1
    rng = np.random.default_rng(5)
    assert measure.locked(rng.permutation(reference), rng.permutation(output), 14,
                          200e-12, rng.permutation(ring)) == 1


@pytest.mark.parametrize("cycle", [12, 15, 19])
def test_lock_dropped_or_doubled_edge(cycle):
    reference, output, ring = edge_trains()
    index = cycle * 14 + 5
    assert measure.locked(reference, np.delete(output, index), 14, 5e-12, ring) == 0
    doubled = np.append(output, output[index] + 30e-12)
    assert measure.locked(reference, doubled, 14, 5e-12, ring) == 0


def test_lock_ignores_slip_before_window():
    reference, output, ring = edge_trains()
    assert measure.locked(reference, np.delete(output, 11 * 14 + 3), 14, 5e-12, ring) == 1
    assert measure.locked(reference, np.delete(output, 12 * 14 + 3), 14, 5e-12, ring) == 0


def test_lock_phase_bound():
    reference, output, ring = edge_trains(offset=4e-12)
    assert measure.locked(reference, output, 14, 5e-12, ring) == 1
    assert measure.locked(reference, output, 14, 3e-12, ring) == 0
    late = ring.copy()
    late[2 * 16] += 6e-12
    assert measure.locked(reference, output, 14, 5e-12, late) == 0
    late[2 * 16] -= 16e-12
    assert measure.locked(reference, output, 14, 5e-12, late) == 0
    assert measure.locked(reference, output, 14, 5e-12) == 1


# lock with the sign of the correction

TRACKING_ERRORS = np.array([20, 14, 9, 6, -16, -11, -7, -5, -3, -2, -1]) * 1e-12


def tracking_run(errors=TRACKING_ERRORS, latency=2, gain=1, start=16744, phase=0):
    """Edges, decisions, integrator totals and strobes of a loop that corrects the right way.

    The detector decides on every second edge from ``phase`` and holds each
    decision for two edges.
    """
    cycles = errors.size - 1
    reference = 1e-9 + np.arange(cycles + 1) / REFERENCE
    output = reference[0] + np.arange(cycles * 14 + 7) / (14 * REFERENCE) + 3e-12
    ring = reference + errors
    decided = np.arange(phase, errors.size, 2)
    strobes = reference[decided] + 0.3e-9
    early = np.zeros(errors.size, dtype=bool)
    for edge in decided:
        early[edge + latency:edge + latency + 2] = errors[edge] < 0
    return reference, output, ring, early, integrate(early, gain, start), strobes


def integrate(early, gain=1, start=16744):
    # the integrator leaves reset at edge 2, and its step at edge j shows at edge j + 1
    totals = [start] * 3
    for edge in range(2, early.size - 1):
        totals.append(totals[-1] + (-gain if early[edge] else gain))
    return np.array(totals)


def tracking(reference, output, ring, early, totals, strobes, latency=2, gain=1, dead_band=5e-12):
    return measure.tracking_locked(reference, output, ring, early, totals, strobes, 14, 25e-12, dead_band,
                                   latency, gain)


@pytest.mark.parametrize("phase", [0, 1])
def test_tracking_lock_clean_case(phase):
    assert tracking(*tracking_run(phase=phase)) == 1
    assert tracking(*tracking_run(gain=2, phase=phase), gain=2) == 1


def test_decision_edges_count_strobes_by_cycle():
    reference, *_, strobes = tracking_run(phase=1)
    assert measure.decision_edges(reference, strobes).tolist() == [0, 1] * 5 + [0]
    doubled = np.append(strobes, strobes[2] + 1e-9)
    assert measure.decision_edges(reference, doubled).tolist()[5] == 2
    assert measure.decision_edges(reference, np.append(strobes, reference[0] - 1e-9)).sum() == 5


@pytest.mark.parametrize("phase", [0, 1])
def test_tracking_lock_swapped_decisions(phase):
    reference, output, ring, early, totals, strobes = tracking_run(phase=phase)
    swapped = ~early
    assert tracking(reference, output, ring, swapped, integrate(swapped), strobes) == 0


def test_tracking_lock_code_moving_the_wrong_way():
    reference, output, ring, early, totals, strobes = tracking_run()
    mirrored = 2 * totals[0] - totals
    assert tracking(reference, output, ring, early, mirrored, strobes) == 0
    doubled = totals[0] + 2 * (totals - totals[0])
    assert tracking(reference, output, ring, early, doubled, strobes) == 0
    assert tracking(reference, output, ring, early, doubled, strobes, gain=2) == 1
    held = totals.copy()
    held[-3:] = held[-4]
    assert tracking(reference, output, ring, early, held, strobes) == 0


@pytest.mark.parametrize("change", ["drop", "add"])
def test_tracking_lock_thirteen_or_fifteen_edges(change):
    reference, output, ring, early, totals, strobes = tracking_run()
    index = 6 * 14 + 5
    output = np.delete(output, index) if change == "drop" else np.append(output, output[index] + 20e-12)
    assert tracking(reference, output, ring, early, totals, strobes) == 0


def test_tracking_lock_dead_band():
    reference, output, ring, early, totals, strobes = tracking_run()
    # a wrong decision on the 3 ps error at edge 8 lies inside the dead band, on the 7 ps one at edge 6 it does not
    inside = early.copy()
    inside[8 + 2:8 + 4] = ~inside[8 + 2:8 + 4]
    assert tracking(reference, output, ring, inside, integrate(inside), strobes) == 1
    assert tracking(reference, output, ring, inside, integrate(inside), strobes, dead_band=2e-12) == 0
    outside = early.copy()
    outside[6 + 2:6 + 4] = ~outside[6 + 2:6 + 4]
    assert tracking(reference, output, ring, outside, integrate(outside), strobes) == 0


@pytest.mark.parametrize("phase", [0, 1])
def test_tracking_lock_decision_one_cycle_off(phase):
    reference, output, ring, early, totals, strobes = tracking_run(phase=phase)
    # decisions read one cycle late or early against their own edges
    assert tracking(reference, output, ring, early, totals, strobes, latency=1) == 0
    assert tracking(reference, output, ring, early, totals, strobes, latency=3) == 0
    # the strobes of the other phase, the samples unchanged
    other = reference[np.arange(1 - phase, reference.size, 2)] + 0.3e-9
    assert tracking(reference, output, ring, early, totals, other) == 0
    # the samples shifted by a cycle, with the integrator that follows them
    late = np.concatenate([[False], early[:-1]])
    assert tracking(reference, output, ring, late, integrate(late), strobes) == 0


def test_tracking_lock_decision_not_held():
    reference, output, ring, early, totals, strobes = tracking_run(phase=1)
    # edge 7's 5 ps error lies inside the dead band, so either sign may stand, but not both
    both = early.copy()
    both[9:11] = ~both[9:11]
    assert tracking(reference, output, ring, both, integrate(both), strobes) == 1
    once = early.copy()
    once[10] = not once[10]
    assert tracking(reference, output, ring, once, integrate(once), strobes) == 0


@pytest.mark.parametrize("strobes", [
    lambda strobes: np.delete(strobes, 3),
    lambda strobes: np.append(strobes, strobes[3] + 1e-9),
    lambda strobes: np.append(strobes, strobes[3] + 1 / REFERENCE),
])
def test_tracking_lock_missing_or_extra_strobe(strobes):
    reference, output, ring, early, totals, every = tracking_run()
    assert tracking(reference, output, ring, early, totals, strobes(every)) == 0


def test_tracking_lock_phase_bound_still_holds():
    errors = TRACKING_ERRORS.copy()
    errors[5] = -30e-12
    assert tracking(*tracking_run(errors)) == 0


@pytest.mark.parametrize("change", [
    lambda run: (run[0], run[1], run[2], run[3][:-1], run[4], run[5]),
    lambda run: (run[0], run[1], run[2], run[3], run[4][:-2], run[5]),
    lambda run: (run[0], run[1], run[2], run[3].astype(float), run[4], run[5]),
    lambda run: (run[0], run[1], run[2], run[3], run[4].astype(float), run[5]),
    lambda run: (np.where(np.arange(run[0].size) == 4, np.nan, run[0]), run[1], run[2], run[3], run[4], run[5]),
    lambda run: (run[0][::-1], run[1], run[2], run[3], run[4], run[5]),
    lambda run: (run[0], run[1], run[2], None, run[4], run[5]),
    lambda run: (run[0], run[1], run[2], run[3], None, run[5]),
    lambda run: (run[0], run[1], run[2], run[3], run[4], None),
    lambda run: (run[0], run[1], run[2], run[3], run[4], np.append(run[5], np.nan)),
])
def test_tracking_lock_garbled_or_missing_input_fails(change):
    with pytest.raises(WaveformError):
        tracking(*change(tracking_run()))


def test_samples_at_instants():
    time = np.array([0.0, 1e-9, 1.02e-9, 3e-9])
    value = np.array([0.0, 0.0, 0.7, 0.7])
    np.testing.assert_array_equal(measure.sampled(time, value, [0.5e-9, 1.005e-9, 1.015e-9, 2e-9], 0.35),
                                  [False, False, True, True])
    with pytest.raises(WaveformError):
        measure.sampled(time, value, [4e-9], 0.35)


# runs that check themselves

def test_record_reaching_its_stop_passes():
    time = np.linspace(0, 10e-9, 101)
    measure.check_record("ring", time, 10e-9, 5e-12, [("n0", np.arange(6), 5)])
    measure.check_record("ring", np.linspace(0, 10e-9 - 4e-12, 101), 10e-9, 5e-12)


@pytest.mark.parametrize("time, stop, edges, message", [
    (np.linspace(0, 7.3e-9, 50), 38e-9, (), "stopped at 7.3000 ns"),
    (np.linspace(0, 10e-9, 50), 10.006e-9, (), "stopped"),
    (np.array([0.0]), 1e-9, (), "no waveform"),
    (np.linspace(0, 10e-9, 50), 10e-9, [("ref_in", np.arange(10), 11)], "10 edges of ref_in"),
])
def test_short_or_empty_record_fails(time, stop, edges, message):
    with pytest.raises(WaveformError, match=message) as caught:
        measure.check_record("loop", time, stop, 5e-12, edges)
    assert "run loop" in str(caught.value)


def test_fixed_point_of_a_settling_error():
    final, rho = -9e-12, 0.4
    errors = final + (-16.8e-12 - final) * rho ** np.arange(7)
    assert measure.fixed_point(errors) == pytest.approx(final, abs=1e-16)
    times = np.arange(7) / REFERENCE
    constant = measure.recovery_time_constant(times, errors, 0.0, final=measure.fixed_point(errors))
    assert constant == pytest.approx(-1 / (REFERENCE * math.log(rho)), rel=1e-6)
    with pytest.raises(WaveformError):
        measure.fixed_point(5e-12 * 1.2 ** np.arange(6))
    with pytest.raises(WaveformError):
        measure.fixed_point([1e-12, np.nan, 2e-12, 3e-12])


# reference spur

def phase_modulated(reference_freq, ratio, index, periods=24, shape=np.sin, seed=1):
    time = jittered_time(periods / reference_freq, seed)
    phase = 2 * np.pi * reference_freq * time
    return time, shape(ratio * phase + index * np.sin(phase + 0.3))


def test_spur_sine_bessel():
    index = 0.05
    time, value = phase_modulated(REFERENCE, 14, index)
    expected = 20 * math.log10(bessel(1, index) / bessel(0, index))
    assert measure.reference_spur(time, value, REFERENCE) == pytest.approx(expected, abs=0.05)
    assert measure.reference_spur(time, value, REFERENCE, OUTPUT, periods=20) == pytest.approx(
        expected, abs=0.05)


def test_spur_square_wave_bessel():
    index = 0.1

    def square(phase):
        return VDD / 2 + VDD / 2 * np.clip(4 * np.sin(phase), -1, 1)

    time, value = phase_modulated(200e6, 10, index, periods=16, shape=square)
    expected = 20 * math.log10(bessel(1, index) / bessel(0, index))
    assert measure.reference_spur(time, value, 200e6) == pytest.approx(expected, abs=0.1)

    hard = np.where(np.sin(10 * 2 * np.pi * 200e6 * time + index * np.sin(2 * np.pi * 200e6 * time)) > 0, VDD, 0.0)
    assert measure.reference_spur(time, hard, 200e6) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("offset", [1, 2, 5])
def test_spur_largest_sideband_either_side(offset):
    time = jittered_time(12 / REFERENCE, seed=offset)
    carrier = 2 * np.pi * OUTPUT * time
    shift = 2 * np.pi * offset * REFERENCE * time
    for upper, lower in ((0.02, 0.005), (0.005, 0.02)):
        value = (np.sin(carrier) + upper * np.sin(carrier + shift) + lower * np.sin(carrier - shift)
                 + 0.008 * np.sin(carrier + 2 * np.pi * 7 * REFERENCE * time))
        assert measure.reference_spur(time, value, REFERENCE) == pytest.approx(
            20 * math.log10(0.02), abs=0.02)


def test_spur_clean_carrier_and_short_record():
    time = jittered_time(10 / REFERENCE)
    clean = np.sin(2 * np.pi * OUTPUT * time)
    assert measure.reference_spur(time, clean, REFERENCE) < -100
    # modulation that dies out before the last eight periods
    long_time = jittered_time(20 / REFERENCE)
    modulation = 0.3 * np.sin(2 * np.pi * REFERENCE * long_time) * (long_time < 35e-9)
    settling = np.sin(2 * np.pi * OUTPUT * long_time + modulation)
    assert measure.reference_spur(long_time, settling, REFERENCE, OUTPUT, periods=8) < -100
    assert measure.reference_spur(long_time, settling, REFERENCE, OUTPUT) > -30
    with pytest.raises(WaveformError):
        measure.reference_spur(time, clean, REFERENCE, periods=4)
    with pytest.raises(WaveformError):
        measure.reference_spur(time, clean, REFERENCE, periods=11)


# power

def test_average_power_window_and_sign():
    time = np.linspace(0, 10e-9, 101)
    current = 1e-3 * (1 + time / 10e-9)
    start, stop = 2.35e-9, 7.05e-9
    expected = VDD * 1e-3 * (1 + (start + stop) / 2 / 10e-9)
    assert measure.average_power(time, current, VDD, start, stop) == pytest.approx(expected, rel=1e-12)
    assert measure.average_power(time, -current, VDD, start, stop) == pytest.approx(-expected, rel=1e-12)

    supply = np.full(time.size, 0.665)
    assert measure.average_power(time, current, supply, 0, 10e-9) == pytest.approx(0.665 * 1.5e-3)
    with pytest.raises(WaveformError):
        measure.average_power(time, current, VDD, 5e-9, 11e-9)
    with pytest.raises(WaveformError):
        measure.average_power(time, current, VDD, 5e-9, 5e-9)
    with pytest.raises(WaveformError):
        measure.average_power(time, current[:-1], VDD, 1e-9, 2e-9)


# phase step recovery

def decay(ratio=0.7, first=20e-12, cycles=30, step_cycle=5, final=0.0):
    period = 1 / REFERENCE
    times = np.arange(cycles) * period
    errors = np.full(cycles, final)
    k = np.arange(cycles - step_cycle)
    errors[step_cycle:] = final + first * ratio ** k
    return times, errors, step_cycle * period - 1e-12


def test_recovery_time():
    times, errors, step = decay()
    period = 1 / REFERENCE
    expected = 7 * period + 1e-12
    assert measure.recovery_time(times, errors, step, 2e-12) == pytest.approx(expected)
    assert measure.recovery_time(times, -errors, step, 2e-12) == pytest.approx(expected)

    errors[5 + 12] = -2.5e-12
    rng = np.random.default_rng(2)
    order = rng.permutation(times.size)
    for index in (np.arange(times.size), order, order[::-1]):
        assert measure.recovery_time(times[index], errors[index], step, 2e-12) == pytest.approx(
            13 * period + 1e-12)

    errors[-1] = 3e-12
    assert measure.recovery_time(times, errors, step, 2e-12) == math.inf
    assert measure.recovery_time(times, np.zeros(times.size), step, 2e-12) == 0.0


def test_recovery_time_constant():
    times, errors, step = decay(final=3e-12)
    expected = -1 / (REFERENCE * math.log(0.7))
    rng = np.random.default_rng(4)
    order = rng.permutation(times.size)
    assert measure.recovery_time_constant(times[order], errors[order], step, final=3e-12) == pytest.approx(
        expected, rel=1e-9)
    times, errors, step = decay(ratio=0.5, first=-30e-12)
    assert measure.recovery_time_constant(times, errors, step) == pytest.approx(
        -1 / (REFERENCE * math.log(0.5)), rel=1e-9)
    with pytest.raises(WaveformError):
        measure.recovery_time_constant(times, np.zeros(times.size), step)


# injection beta

def test_injection_beta():
    before = np.array([10e-12, -8e-12, 5e-12, 12e-12, -3e-12])
    assert measure.injection_beta(before, 0.7 * before) == pytest.approx(0.3)
    assert measure.injection_beta(before, -0.7 * before) == pytest.approx(1.7)
    noise = np.array([0.2e-12, -0.1e-12, -0.2e-12, 0.1e-12, 0.3e-12])
    expected = 1 - np.dot(before, 0.6 * before + noise) / np.dot(before, before)
    assert measure.injection_beta(before[::-1], (0.6 * before + noise)[::-1]) == pytest.approx(expected)
    with pytest.raises(WaveformError):
        measure.injection_beta(np.zeros(3), np.ones(3))
    with pytest.raises(WaveformError):
        measure.injection_beta(before, before[:-1])


# loop stability

SWEEP = np.logspace(3, 10, 281)


def poles(gain, *corners, delay=0.0, frequency=SWEEP):
    s = 2j * np.pi * frequency
    value = gain * np.exp(-s * delay)
    for corner in corners:
        value = value / (1 + s / (2 * np.pi * corner))
    return value


def unity(gain, *corners, delay=0.0):
    # bisection on the exact magnitude, in log frequency
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(poles(gain, *corners, frequency=np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    return low


def exact_margin(gain, *corners, delay=0.0):
    crossover = unity(gain, *corners)
    lag = sum(math.degrees(math.atan(crossover / c)) for c in corners) + 360 * crossover * delay
    return crossover, 180 - lag


def test_loop_margins_single_pole():
    margins = measure.loop_margins(SWEEP, poles(1000, 1e3))
    assert margins.crossover == pytest.approx(math.sqrt(1000 ** 2 - 1) * 1e3, rel=2e-3)
    assert margins.phase_margin == pytest.approx(90.06, abs=0.1)
    assert math.isinf(margins.gain_margin)


def test_loop_margins_two_poles():
    crossover, margin = exact_margin(1000, 1e3, 1e6)
    margins = measure.loop_margins(SWEEP, poles(1000, 1e3, 1e6))
    assert margins.crossover == pytest.approx(crossover, rel=2e-3)
    assert margins.phase_margin == pytest.approx(margin, abs=0.3)
    assert 45 < margins.phase_margin < 60


def test_loop_margins_unwraps_a_delay():
    # a 100 ns delay takes 36 degrees at the 1 MHz crossover and reaches -180 near 2.5 MHz
    delay = 100e-9
    crossover, margin = exact_margin(1000, 1e3, delay=delay)
    frequency = np.logspace(3, 8, 2001)
    margins = measure.loop_margins(frequency, poles(1000, 1e3, delay=delay, frequency=frequency))
    assert margin == pytest.approx(90.0 - 36.0, abs=0.5)
    assert margins.phase_margin == pytest.approx(margin, abs=0.3)
    low, high = 1e6, 1e7
    for _ in range(100):
        middle = 0.5 * (low + high)
        if math.degrees(math.atan(middle / 1e3)) + 360 * middle * delay < 180:
            low = middle
        else:
            high = middle
    expected_gain = -20 * math.log10(abs(poles(1000, 1e3, frequency=np.array([low]))[0]))
    assert low == pytest.approx(2.5e6, rel=0.01)
    assert margins.gain_margin == pytest.approx(expected_gain, abs=0.1)


def test_loop_margins_unstable_loop_is_negative():
    crossover, margin = exact_margin(1000, 1e3, 1e5, 1e5)
    margins = measure.loop_margins(SWEEP, poles(1000, 1e3, 1e5, 1e5))
    assert margin < 0
    assert margins.phase_margin == pytest.approx(margin, abs=0.3)
    assert margins.gain_margin < 0


def shaped(frequency):
    # falls through one near 1 MHz, rises through it again above the double zero at 2 MHz,
    # and falls through it a last time above the poles at 20 and 50 MHz
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    zero, pole = 2 * np.pi * 2e6, 2 * np.pi * 20e6
    return (1000 / (1 + s / (2 * np.pi * 1e3)) * (1 + s / zero) ** 2 / (1 + s / pole) ** 2
            / (1 + s / (2 * np.pi * 50e6)))


def test_loop_margins_least_of_several_crossings():
    frequency = np.logspace(3, 10, 2801)
    level = np.log(np.abs(shaped(frequency)))
    changes = np.flatnonzero(np.diff(np.sign(level)) != 0)
    assert changes.size == 3
    expected, crossings = [], []
    for k in changes:
        low, high = frequency[k], frequency[k + 1]
        for _ in range(100):
            middle = math.sqrt(low * high)
            if (np.log(abs(shaped(middle))) > 0) == (level[k] > 0):
                low = middle
            else:
                high = middle
        crossings.append(low)
        expected.append(180 + math.degrees(np.angle(shaped(low))))
    margins = measure.loop_margins(frequency, shaped(frequency))
    assert margins.phase_margin == pytest.approx(min(expected), abs=0.3)
    assert margins.crossover == pytest.approx(max(crossings), rel=2e-3)


def test_loop_margins_rejects_bad_loops():
    value = poles(1000, 1e3, 1e6)
    with pytest.raises(WaveformError, match="negative feedback"):
        measure.loop_margins(SWEEP, -value)
    with pytest.raises(WaveformError, match="above one"):
        measure.loop_margins(SWEEP, value / 2000)
    with pytest.raises(WaveformError, match="within the sweep"):
        measure.loop_margins(SWEEP[:40], value[:40])
    with pytest.raises(WaveformError, match="strictly increasing"):
        measure.loop_margins(SWEEP[::-1], value)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(WaveformError, match="not finite"):
        measure.loop_margins(SWEEP, garbled)
    with pytest.raises(WaveformError):
        measure.loop_margins(SWEEP[:-1], value)


def test_least_margin_in_both_orders():
    low = measure.LoopMargins(50e6, 41.0, 20.0)
    high = measure.LoopMargins(20e6, 70.0, 30.0)
    assert measure.least_margin({"a": low, "b": high}) == ("a", low)
    assert measure.least_margin({"b": high, "a": low}) == ("a", low)
    with pytest.raises(WaveformError):
        measure.least_margin({})
