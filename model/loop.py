import argparse
import logging
import math
import os
import subprocess
import sys
import threading
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import measure, parameters as parameter_file  # noqa: E402
from model.injection import bandwidth_range, bandwidth_table  # noqa: E402

BUILD = ROOT / "build" / "model"
TEMPLATE = Path(__file__).with_name("loop.cir")
VERILOG_A = ("ring_phase", "ladder_transfer")

VDD = 0.7
REFERENCE_HZ = 280e6
LOGIC_DELAY = 40e-12
GATE_DELAY = 1e-12
TIE_MARGIN = 1e-14
PRESET_RELEASE = 5e-9
FIRST_EDGE = 1e-9
RECORD_STEP = 20e-12
MAX_STEP = 5e-12
VCENTRE = 0.51

# Bits below the code LSB in rtl/tracking_integrator.sv. The replay of the logic
# depends on it, and its match figure drops if the two disagree.
INTEGRATOR_FRACTION = 3

LOCK_BOUND = 25e-12
SETTLE_CYCLES = 128
SETTLE_CODES = 2
LOCK_STOP_LIMIT = 8e-6
PHASE_STEP = 50e-12
FREQUENCY_STEP = 5e-3
RECOVERY_FRACTION = 0.1
SIGNALS = ("phase", "vreg", "early", "c6", "c5", "c4", "c3", "c2", "c1", "c0")
FAILURE_MARKS = ("error", "aborted", "timestep too small", "singular")

LOG = logging.getLogger("eggwin")


# ngspice runs under way, for stop_runs
RUNNING = set()
RUNNING_LOCK = threading.Lock()
STOPPED = False


class ModelError(RuntimeError):
    pass


# fits

def fit_tuning(parameters, vcentre=VCENTRE, target=2 * REFERENCE_HZ):
    """Cubic f(vreg) per band around vcentre, coefficients in ascending order.

    A band of three points takes a quadratic.

    Points are weighted by their nearness to the target ring frequency, so the
    fit is tightest where the loop runs. The worst residual is that of the
    points within 2 % of the target, or of all points where none is.

    The degree drops, down to a line, until the fit rises over the ladder's
    whole vreg range, so points that rise with vreg always give a band that
    target_setting can use. Points crowded near one target (the loop bench's
    preset search) otherwise leave a cubic that turns over far from them.
    """
    ladder, _ = fit_ladder(parameters)
    span = ladder_vreg(ladder, np.linspace(0.0, 127.0, 127 * 32 + 1)) - vcentre
    fits, worst = {}, 0.0
    for band, points in parameters["tuning"].items():
        vreg = np.array([p[0] for p in points]) - vcentre
        frequency = np.array([p[1] for p in points])
        distance = np.abs(frequency / target - 1.0)
        # a band of three points takes a quadratic, since a cubic through them is not determined
        for degree in range(min(3, len(points) - 1), 0, -1):
            coefficients = np.polyfit(vreg, frequency, degree, w=1.0 / (0.01 + distance))[::-1]
            if np.all(np.diff(np.polyval(coefficients[::-1], span)) > 0):
                break
        coefficients = np.pad(coefficients, (0, 4 - coefficients.size))
        residual = np.polyval(coefficients[::-1], vreg) / frequency - 1.0
        near = distance < 0.02
        worst = max(worst, float(np.max(np.abs(residual[near] if near.any() else residual))))
        fits[band] = coefficients
    return fits, worst


def fit_ladder(parameters):
    codes = np.arange(len(parameters["ladder_vreg"]), dtype=float)
    vreg = np.array(parameters["ladder_vreg"])
    coefficients = np.polyfit(codes, vreg, 3)[::-1]
    worst = float(np.max(np.abs(np.polyval(coefficients[::-1], codes) - vreg)))
    return coefficients, worst


def ring_frequency(tuning, band, vreg, vcentre=VCENTRE):
    return np.polyval(tuning[f"band{band}"][::-1], np.asarray(vreg) - vcentre)


def ladder_vreg(ladder, code):
    return np.polyval(ladder[::-1], np.asarray(code, dtype=float))


def free_running(tuning, ladder, band, code12):
    """Ring frequency for a 12-bit code, with the sigma-delta averaged out."""
    whole = min(code12 // 32, 126)
    fraction = code12 / 32.0 - whole
    vreg = (1 - fraction) * ladder_vreg(ladder, whole) + fraction * ladder_vreg(ladder, whole + 1)
    return float(ring_frequency(tuning, band, vreg))


def target_setting(tuning, ladder, ring_target):
    """Band and 12-bit code for a ring frequency, taking the band nearest mid-ladder.

    Only the bands that the tuning fit holds are searched.
    """
    best = None
    fine = np.linspace(0.0, 127.0, 127 * 32 + 1)
    for band in sorted(int(name.removeprefix("band")) for name in tuning):
        frequency = ring_frequency(tuning, band, ladder_vreg(ladder, fine))
        if not (frequency.min() <= ring_target <= frequency.max()):
            continue
        if np.any(np.diff(frequency) <= 0):
            continue
        code = float(np.interp(ring_target, frequency, fine))
        if best is None or abs(code - 63.5) < abs(best[1] - 63.5):
            best = (band, code)
    if best is None:
        raise ModelError(f"no band reaches {ring_target / 1e6:.1f} MHz")
    band, code = best
    return band, int(round(code * 32))


# reference edges

def reference_edges(stop, reference_hz=REFERENCE_HZ, phase_step=None, frequency_step=None):
    """Rising edges of ref_in, with an optional (time, seconds) phase step and
    (time, fraction) frequency step."""
    edges, time, period = [], FIRST_EDGE, 1.0 / reference_hz
    while time < stop:
        edges.append(time)
        if frequency_step and time >= frequency_step[0]:
            period = 1.0 / (reference_hz * (1.0 + frequency_step[1]))
        time += period
    edges = np.array(edges)
    if phase_step:
        edges[edges >= phase_step[0]] += phase_step[1]
    return edges


def write_reference(path, edges):
    """d_source file with ref_in, the mid-period strobe source and preset."""
    events = [(PRESET_RELEASE, 2, 0)]
    for k, rise in enumerate(edges):
        period = edges[k + 1] - rise if k + 1 < len(edges) else edges[k] - edges[k - 1]
        events += [(rise, 0, 1), (rise + period / 2, 0, 0),
                   (rise + 0.75 * period, 1, 1), (rise + 1.25 * period, 1, 0)]
    events.sort()
    state = [0, 0, 1]
    lines = ["0 0s 0s 1s"]
    for time, column, value in events:
        state[column] = value
        lines.append(f"{time:.15e} {state[0]}s {state[1]}s {state[2]}s")
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")


# build

def compile_verilog_a():
    BUILD.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name in VERILOG_A:
        source = Path(__file__).with_name(f"{name}.va")
        target = BUILD / f"{name}.osdi"
        if not target.exists() or target.stat().st_mtime < source.stat().st_mtime:
            result = subprocess.run(["openvaf", str(source), "-o", str(target)],
                                    capture_output=True, text=True)
            if result.returncode != 0 or not target.exists():
                raise ModelError(f"openvaf failed on {source.name}:\n{result.stderr}")
        paths[name] = target
    return paths


def build_logic(band, code, sd_state, gain, strength=1):
    """Verilator model of the loop logic with its preset, through mk/logic.mk."""
    tag = f"b{band}_c{code}_s{sd_state}_g{gain}_i{strength}"
    library = BUILD / "logic" / tag / "loop_logic.so"
    preset = f"-GBAND={band} -GCODE={code} -GSD_STATE={sd_state} -GGAIN={gain} -GINJ_STRENGTH={strength}"
    result = subprocess.run(
        ["make", "-f", "mk/logic.mk", "logic", f"LOGIC_SO={library}", f"LOGIC_PRESET={preset}"],
        cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not library.exists():
        raise ModelError(f"logic build failed:\n{result.stdout}\n{result.stderr}")
    return library


# deck

def deck_values(parameters, tuning, ladder, *, beta, band, code, sd_state, gain,
                phase_error, stop, reference_file, output_file, title,
                reference_hz=REFERENCE_HZ):
    delays = parameters["delays"]
    ring_nominal = 2.0 * reference_hz
    centre_delay = delays["receiver"] + delays["injector"] + GATE_DELAY + delays["pulse_width"] / 2
    first_centre = FIRST_EDGE + centre_delay
    replica = delays["tap_path"] + delays["divider"] + 2 * GATE_DELAY + TIE_MARGIN
    values = {
        "title": title,
        "reference_file": reference_file,
        "receiver_delay": delays["receiver"],
        "injector_delay": delays["injector"],
        "pulse_width": delays["pulse_width"],
        "tap_path": delays["tap_path"],
        "divider": delays["divider"],
        "replica": replica,
        "mid_replica": delays["receiver"] + delays["injector"] + GATE_DELAY + replica,
        "detector": delays["detector"],
        "decision_settle": delays["detector"] + 10e-12,
        "level_shift": delays["level_shift"],
        "output": delays["output"],
        "vcentre": VCENTRE,
        "beta": beta,
        "fnominal": ring_nominal,
        "tap_lead": ring_nominal * (delays["pulse_width"] / 2 - delays["detector_offset"]),
        "phase0": (phase_error - ring_nominal * first_centre) % 1.0,
        "logic_library": build_logic(band, code, sd_state, gain),
        "logic_delay": LOGIC_DELAY,
        "vdd": VDD,
        "half_vdd": VDD / 2,
        "pole": parameters["filter_pole_hz"],
        "vreg_start": float(ladder_vreg(ladder, code / 32.0)),
        "record_step": RECORD_STEP,
        "max_step": MAX_STEP,
        "stop": stop,
        "output_file": output_file,
    }
    # A band that was not measured runs at the ring's floor frequency. The logic's
    # band is fixed by its preset, so such a band is never selected.
    for k in range(4):
        values[f"v{k}"] = ladder[k]
        for band_index in range(4):
            values[f"b{band_index}c{k}"] = tuning[f"band{band_index}"][k] if f"band{band_index}" in tuning else 0.0
    osdi = compile_verilog_a()
    values["ring_osdi"] = osdi["ring_phase"]
    values["ladder_osdi"] = osdi["ladder_transfer"]
    return values, centre_delay


def write_deck(path, values):
    text = TEMPLATE.read_text(encoding="ascii")
    formatted = {k: (f"{v:.12g}" if isinstance(v, float) else str(v)) for k, v in values.items()}
    Path(path).write_text(Template(text).substitute(formatted), encoding="ascii")


# run

def stop_runs():
    """End every ngspice run still going, so a bench that has failed need not wait for them."""
    global STOPPED
    with RUNNING_LOCK:
        STOPPED = True
        for process in RUNNING:
            process.kill()


def ngspice(folder, deck, marks, name):
    """Run a deck in batch mode in its folder and log its CPU time.

    Returns the log text, the failure marks found in the log or on stderr,
    the exit code and the CPU seconds of the run. stderr goes to a file of
    its own, since a note written there can land in the middle of a value
    echoed on stdout.
    """
    folder = Path(folder)
    log, notes = folder / "run.log", folder / "run.err"
    with open(log, "w") as stream, open(notes, "w") as errors:
        with RUNNING_LOCK:
            if STOPPED:
                raise ModelError(f"run {name} not started, since the bench has stopped")
            process = subprocess.Popen(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=stream, stderr=errors)
            RUNNING.add(process)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            with RUNNING_LOCK:
                RUNNING.discard(process)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    LOG.info(f"run {name}: {cpu:.1f} CPU s")
    text = log.read_text(errors="replace")
    everything = text.lower() + notes.read_text(errors="replace").lower()
    return text, [mark for mark in marks if mark in everything], process.returncode, cpu


def run_deck(folder, deck, name):
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n", encoding="ascii")
    _, found, code, _ = ngspice(folder, deck, FAILURE_MARKS, f"model {name}")
    if found or code != 0:
        raise ModelError(f"model run {name} failed ({', '.join(found) or f'exit {code}'}), see {folder / 'run.log'}")


def simulate(name, parameters, *, beta=None, band=None, code=None, sd_state=0, gain=1,
             phase_error=0.0, stop=2e-6, phase_step=None, frequency_step=None):
    """Write and run one model deck and return its waveforms and settings."""
    tuning, _ = fit_tuning(parameters)
    ladder, _ = fit_ladder(parameters)
    if band is None or code is None:
        band, code = target_setting(tuning, ladder, 2 * REFERENCE_HZ)
    if beta is None:
        beta = parameters["beta"]["x14"]["280"][1]
    folder = BUILD / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    edges = reference_edges(stop, phase_step=phase_step, frequency_step=frequency_step)
    write_reference(folder / "reference.txt", edges)
    values, centre_delay = deck_values(
        parameters, tuning, ladder, beta=beta, band=band, code=code, sd_state=sd_state,
        gain=gain, phase_error=phase_error, stop=stop, reference_file="reference.txt",
        output_file="waves.txt", title=name)
    write_deck(folder / "loop.cir", values)
    run_deck(folder, folder / "loop.cir", name)
    waves = measure.read_wrdata(folder / "waves.txt", SIGNALS)
    run = {
        "waves": waves, "edges": edges, "centre": edges + centre_delay,
        "band": band, "code": code, "sd_state": sd_state, "gain": gain, "beta": beta,
        "tuning": tuning, "ladder": ladder, "ring_nominal": 2 * REFERENCE_HZ,
        "delays": parameters["delays"],
    }
    # two ring cycles a reference period, with room for slips but not for a stalled ring
    expected = int(0.9 * 2 * np.sum(edges < stop))
    measure.check_record(f"model {name}", waves["time"], stop, MAX_STEP,
                         [("ring cycles", ring_edges(run), expected)])
    return run


# waveform analysis

def ring_edges(run):
    """Times where the ring phase passes a whole cycle (node n0 at the injection centre)."""
    waves = run["waves"]
    cycles = run["ring_nominal"] * waves["time"] + waves["phase"]

    # A strong pulse on a large error can turn the phase back for a moment, so the
    # first pass through each whole cycle is taken as its edge.
    cycles = np.maximum.accumulate(cycles)
    if cycles[-1] - cycles[0] < 2:
        raise ModelError("ring phase does not advance")
    whole = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    index = np.searchsorted(cycles, whole)
    low = np.clip(index - 1, 0, cycles.size - 2)
    span = np.maximum(cycles[low + 1] - cycles[low], 1e-30)
    fraction = np.clip((whole - cycles[low]) / span, 0.0, 1.0)
    return waves["time"][low] + fraction * (waves["time"][low + 1] - waves["time"][low])


def cycle_errors(run, start=0.0, stop=math.inf):
    """Ring edge minus injection centre at every reference edge in [start, stop)."""
    centres = run["centre"]
    centres = centres[(centres >= start) & (centres < stop) & (centres < run["waves"]["time"][-1])]
    return centres, measure.phase_error(centres, ring_edges(run)).errors


def injection_phase(run):
    """Ring phase drift (cycles) 1 ps before each injection pulse starts.

    Between pulses the drift is linear, so the 20 ps record interpolates it
    exactly, which the ring edges inside a pulse would not.
    """
    delays, waves = run["delays"], run["waves"]
    marks = run["edges"] + delays["receiver"] + delays["injector"] + GATE_DELAY - 1e-12
    marks = marks[marks < waves["time"][-1]]
    return marks, np.interp(marks, waves["time"], waves["phase"])


def ladder_codes(run):
    waves = run["waves"]
    code = np.zeros_like(waves["time"])
    for bit in range(7):
        code += (waves[f"c{bit}"] > VDD / 2) * (1 << bit)
    return code


def free_running_track(run, average_cycles=8):
    """Free-running ring frequency from vreg, averaged over a few reference cycles."""
    waves = run["waves"]
    frequency = ring_frequency(run["tuning"], run["band"], waves["vreg"])
    span = average_cycles / REFERENCE_HZ
    grid = np.arange(waves["time"][0] + span, waves["time"][-1], 1.0 / REFERENCE_HZ)
    integral = np.concatenate([[0.0], np.cumsum(
        0.5 * (frequency[1:] + frequency[:-1]) * np.diff(waves["time"]))])
    at = np.interp(grid, waves["time"], integral)
    before = np.interp(grid - span, waves["time"], integral)
    return grid, (at - before) / span


def replay_logic(run):
    """Replay the integrator, handshake and sigma-delta from the recorded decisions.

    The wrapper brings out only the dithered ladder code, so the 12-bit code and
    the modulator state are rebuilt edge by edge and checked against that code.
    The modulator is the dithered MASH 1-1 of the sigma_delta module, first
    order within two steps of either end of the ladder, with its first stage
    preset from the run and its second stage and LFSR from zero.
    """
    waves, delays = run["waves"], run["delays"]
    gain = run["gain"]
    ref_clk = run["edges"] + delays["receiver"]
    sd_clk = ring_edges(run) + GATE_DELAY + delays["level_shift"]
    early = np.interp(ref_clk - 2e-12, waves["time"], waves["early"]) > VDD / 2
    recorded = ladder_codes(run)

    events = [(t, 0, k) for k, t in enumerate(ref_clk) if t < waves["time"][-1]]
    events += [(t, 1, k) for k, t in enumerate(sd_clk) if t < waves["time"][-1] - 1e-9]
    events.sort()

    preset = run["code"]
    total = preset << INTEGRATOR_FRACTION
    code, request, held, ack_sync = preset, 0, preset, [0, 0]
    request_sync, seen, code_sd = [0, 0], 0, preset
    first, second, held_carry, lfsr, dac = run["sd_state"], 0, 0, 0, preset >> 5
    ref_count = sd_count = 0
    codes, states, checks = [], [], []
    for time, domain, k in events:
        if time < PRESET_RELEASE:
            continue
        if domain == 0:
            ref_count += 1
            if ref_count <= 2:
                continue
            old_code, old_request, old_ack = code, request, ack_sync[1]
            ack_sync = [seen, ack_sync[0]]
            if old_request == old_ack:
                held = old_code
                request = 1 - old_request
            top = (1 << (12 + INTEGRATOR_FRACTION)) - 1
            total = max(total - gain, 0) if early[k] else min(total + gain, top)
            code = total >> INTEGRATOR_FRACTION
            codes.append((time, code))
        else:
            sd_count += 1
            if sd_count <= 2:
                continue
            lfsr = ((lfsr << 1) | (1 - (((lfsr >> 14) ^ (lfsr >> 13)) & 1))) & 0x7FFF
            plain = not 1 < code_sd >> 5 < 126
            first_sum = first + (code_sd & 31) + (0 if plain else 1 if lfsr & 1 else -1)
            second_sum = second + (first_sum & 31)
            shaped = 0 if plain else (second_sum >> 5) - held_carry
            dac = min(max((code_sd >> 5) + (first_sum >> 5) + shaped, 0), 127)
            first, second, held_carry = first_sum & 31, second_sum & 31, second_sum >> 5
            synced = request_sync[1]
            request_sync = [request, request_sync[0]]
            if synced != seen:
                code_sd = held
                seen = synced
            states.append((time, code_sd, first))
            probe = time + LOGIC_DELAY + 30e-12
            checks.append(dac == recorded[np.searchsorted(waves["time"], probe)])
    if not checks:
        raise ModelError("no sigma-delta clock edges to replay")
    return np.array(codes), np.array(states), float(np.mean(checks))


def settled_preset(run, cycles=256):
    """12-bit code and sigma-delta state to preset the transistor loop.

    The code is the mean of the integrator over the last cycles, so the
    limit cycle averages out, and the state is the modulator's first stage at
    the end. Its second stage and dither restart from zero in the preset run,
    which shifts the running sum of the ladder code by at most one step and
    changes which dither sequence follows, but not its statistics.
    """
    codes, states, match = replay_logic(run)
    code = int(round(np.mean(codes[-cycles:, 1])))
    frequency = free_running(run["tuning"], run["ladder"], run["band"], code)
    return {
        "band": run["band"], "code": code, "sd_state": int(states[-1, 2]),
        "error": frequency / run["ring_nominal"] - 1.0, "replay_match": match,
    }


# figures

def integrator_settled(run, cycles=SETTLE_CYCLES):
    """True when the 12-bit code no longer slews at the end of a run.

    The means of the code over the last two spans of ``cycles`` reference
    cycles must lie within SETTLE_CODES, which the bang-bang limit cycle
    leaves well inside and a slew of an eighth of an LSB a cycle does not.
    """
    codes, _, _ = replay_logic(run)
    if len(codes) < 2 * cycles:
        raise ModelError(f"a run of {len(codes)} reference cycles cannot show the loop settled")
    return bool(abs(np.mean(codes[-cycles:, 1]) - np.mean(codes[-2 * cycles:-cycles, 1])) <= SETTLE_CODES)


def lock_figures(run, stop):
    """Lock time and lock decision from the cycle errors up to ``stop``."""
    centres, errors = cycle_errors(run, stop=stop)
    lock_time = measure.recovery_time(centres, errors, centres[0], LOCK_BOUND)
    ring = ring_edges(run)
    held = measure.locked(centres, ring, 2, LOCK_BOUND, ring_edges=ring)
    settled = np.abs(errors[-64:])
    return {"lock_time": lock_time, "locked": held, "error_peak": float(np.max(settled))}


def step_difference(run, baseline, start):
    """Phase error of a stepped run less that of the same run without the step."""
    centres, errors = cycle_errors(run, start=start)
    _, reference = cycle_errors(baseline, start=start)
    count = min(len(errors), len(reference))
    return centres[:count], errors[:count] - reference[:count]


def recovery_figures(run, baseline, step_time, step):
    """Recovery after a reference phase step.

    The baseline run starts from the same state without the step, so the
    difference holds the response alone and the limit cycle of the bang-bang
    loop drops out. The step delays the reference, so the difference starts
    near -step and returns to zero.
    """
    centres, difference = step_difference(run, baseline, step_time)
    recovery = measure.recovery_time(centres, difference, step_time,
                                     RECOVERY_FRACTION * abs(step))
    constant = measure.recovery_time_constant(centres, difference, step_time)
    return {"recovery_time": recovery, "recovery_constant": constant}


def tracking_bandwidth(run, baseline, step_time, step):
    """Tracking bandwidth as 1 / (2 pi t63).

    t63 is the time from a reference frequency step until the free-running
    ring frequency (vreg through the tuning fit, averaged over eight reference
    cycles, less the same in the baseline run) first reaches 63 % of the step.
    """
    grid, frequency = free_running_track(run)
    _, reference = free_running_track(baseline)
    count = min(len(grid), len(reference))
    grid, change = grid[:count], frequency[:count] - reference[:count]
    target = 0.63 * step * run["ring_nominal"]
    after = np.flatnonzero((grid >= step_time) & (change >= target))
    if after.size == 0:
        raise ModelError("free-running frequency never reaches 63 % of the step")
    t63 = grid[after[0]] - step_time
    return 1.0 / (2 * math.pi * t63), t63


def run_all(parameters, gain=1, strength_low=1, strength_high=1, quick=False, bandwidth=True, tracking=True):
    """Model figures at 280 MHz x14, with the injection bandwidth table and the
    frequency step left out when ``bandwidth`` or ``tracking`` is false."""
    figures = {}
    tuning, tuning_error = fit_tuning(parameters)
    ladder, ladder_error = fit_ladder(parameters)
    figures["tuning_fit_error_pct"] = 100 * tuning_error
    figures["ladder_fit_error_mv"] = 1e3 * ladder_error

    # injection bandwidth at 200, 237 and 280 MHz in both modes
    if bandwidth:
        low, high = bandwidth_range(bandwidth_table(parameters, strength_low, strength_high))
        figures["injection_bw_min_mhz"] = low / 1e6
        figures["injection_bw_max_mhz"] = high / 1e6

    # lock from a frequency and phase error at 280 MHz x14
    band, target = target_setting(tuning, ladder, 2 * REFERENCE_HZ)
    beta = parameters["beta"]["x14"]["280"][strength_high]
    offset = -max(1, round(0.01 / lsb_fraction(tuning, ladder, band, target)))
    lock_stop = 1.2e-6 if quick else 2.0e-6
    lock = simulate("lock", parameters, beta=beta, band=band, code=target + offset, gain=gain,
                    phase_error=0.2, stop=lock_stop)
    # Where a code step is a small part of the ring frequency (band 00 near the top of the
    # ladder at ss), the integrator is still slewing at the end of the run. The preset and
    # the steps after it need a settled loop, so the run is repeated twice as long.
    while not quick and not integrator_settled(lock) and lock_stop < LOCK_STOP_LIMIT:
        lock_stop *= 2
        lock = simulate("lock", parameters, beta=beta, band=band, code=target + offset, gain=gain,
                        phase_error=0.2, stop=lock_stop)
    held = lock_figures(lock, lock_stop)
    figures["start_code"] = target + offset
    figures["lock_time_us"] = 1e6 * held["lock_time"]
    figures["locked"] = held["locked"]
    figures["lock_error_peak_ps"] = 1e12 * held["error_peak"]
    preset = settled_preset(lock)
    figures["preset_band"] = preset["band"]
    figures["preset_code"] = preset["code"]
    figures["preset_sd_state"] = preset["sd_state"]
    figures["preset_error_pct"] = 100 * preset["error"]
    figures["code_lsb_pct"] = 100 * lsb_fraction(tuning, ladder, band, preset["code"])
    figures["replay_match"] = preset["replay_match"]
    if quick:
        return figures

    # phase and frequency steps from the settled preset
    settings = dict(beta=beta, band=preset["band"], code=preset["code"],
                    sd_state=preset["sd_state"], gain=gain)
    step_time, stop = 0.3e-6, 1.5e-6
    baseline = simulate("baseline", parameters, stop=stop, **settings)
    phase = simulate("phase_step", parameters, stop=stop,
                     phase_step=(step_time, PHASE_STEP), **settings)
    # the baseline run starts from the lock run's preset and tracks on, so its end is
    # the settled state that presets the transistor loop
    settled = settled_preset(baseline)
    figures["preset_code"] = settled["code"]
    figures["preset_sd_state"] = settled["sd_state"]
    figures["preset_error_pct"] = 100 * settled["error"]
    recovery = recovery_figures(phase, baseline, step_time, PHASE_STEP)
    after_step = lock_figures(phase, stop)
    figures["step_locked"] = after_step["locked"]
    figures["step_error_peak_ps"] = 1e12 * after_step["error_peak"]
    figures["recovery_time_ns"] = 1e9 * recovery["recovery_time"]
    figures["recovery_constant_ns"] = 1e9 * recovery["recovery_constant"]
    if tracking:
        frequency = simulate("frequency_step", parameters, stop=stop,
                             frequency_step=(step_time, FREQUENCY_STEP), **settings)
        track, t63 = tracking_bandwidth(frequency, baseline, step_time, FREQUENCY_STEP)
        figures["tracking_bw_mhz"] = track / 1e6
        figures["tracking_t63_ns"] = 1e9 * t63
    return figures


def lsb_fraction(tuning, ladder, band, code):
    """Frequency change of one 12-bit code step, as a fraction."""
    return abs(free_running(tuning, ladder, band, code + 1)
               / free_running(tuning, ladder, band, code) - 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit and run the behavioural loop model.")
    parser.add_argument("--parameters", help="measured parameter file (JSON)")
    parser.add_argument("--gain", type=int, default=1, help="integrator step in 1/8 code LSB")
    parser.add_argument("--strength-low", type=int, default=1)
    parser.add_argument("--strength-high", type=int, default=1)
    parser.add_argument("--quick", action="store_true", help="lock run only")
    arguments = parser.parse_args(argv)
    try:
        parameters = parameter_file.load(arguments.parameters)
        figures = run_all(parameters, gain=arguments.gain, strength_low=arguments.strength_low,
                          strength_high=arguments.strength_high, quick=arguments.quick)
    except (parameter_file.ParameterError, ModelError, measure.WaveformError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
