import argparse
import json
import logging
import math
import os
import re
import resource
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import lock_time, loop, measure, parameters as parameter_file  # noqa: E402

LEVELS = ("ring35", "combiner_x5", "combiner_x7", "prescaler", "clkmul_core")
TAPS = " ".join([f"a{k}" for k in range(35)] + [f"b{k}" for k in range(35)])
# tuning points at the ladder's bottom, middle and top codes
TUNING_CODES = (0, 64, 127)
TUNING_STOP = 7e-9
# the tuning shape reads one settled period, a preset or an injection run's ring two
TUNING_FALLS = 3
INJECTION_STRENGTH = 0
# strength that clkmul_ctrl sets at each reference end: 1 from TRIM's reset value, lowered
# to 0 by TRIM's range bit, which software sets for a reference above 237 MHz
LOGIC_STRENGTHS = {200e6: 1, 280e6: 0}
TRACKING_GAIN = 1
REFERENCE_EDGE = 20e-12
REFERENCE_RESISTANCE = 100
LOGIC_RESISTANCE = 2000
LOGIC_EDGE = 20e-12
RING_LOAD = 240e-6
REGULATOR_SWEEP_STEP = 1e-3
# the sign-off run books one core for a command bench
PARALLEL_RUNS = 1
SIDE_LOADS = ("ref_clk", "sd_clk", "early", "ring_clk", "mon_clk", "vready", "t0", "t1", "t2", "t3", "t4", "t5", "t6")
LOGIC_INPUTS = ("ref_clk", "sd_clk", "early")
LOGIC_OUTPUTS = ("band1", "band0", "c6", "c5", "c4", "c3", "c2", "c1", "c0", "inj_en", "s1", "s0",
                 "ring_hold", "sel1", "sel0", "trim2", "trim1", "trim0")
PROBE_OUTPUTS = ("ref_run", "sd_run", *(f"total{bit}" for bit in range(14, -1, -1)))
CORE_PORTS = ("ref_in clk_out band0 band1 c0 c1 c2 c3 c4 c5 c6 inj_en s0 s1 ring_hold sel0 sel1 trim0 trim1 trim2 "
              "early t0 t1 t2 t3 t4 t5 t6 vready ref_clk ring_clk sd_clk mon_clk vdd 0")
# the null guessed as the receiver and 6.5 stage delays of the injector's replica chain,
# which the 280 MHz injection runs at tt put within 1 ps
NULL_RECEIVER = 18e-12
NULL_STAGES = 6.5


def null_guess(ring_hz):
    return NULL_RECEIVER + NULL_STAGES / (70 * ring_hz)


NULL_GUESS = null_guess(560e6)
# injection runs: free ring cycles ahead of the first injection, then one injection a
# reference period at each planned error, in stage delays from the guessed null
INJECTION_LEAD = 2
STAGES = 35
# alternating in sign so the ring's phase stays near its start; an edge placed -17.5 stage
# delays out meets the next fall and is read on the fall after that, so it comes last
INJECTION_PLAN = (0.0, 0.4, -0.4, 0.9, -0.9, 1.6, -1.6, 2.6, -2.6, 4.0, -4.0, 17.5, -17.5)
SELF_SHIFT_PLAN = 17.5
# the null is quoted against the receiver delay plus this many stage delays
NULL_FIXED_STAGES = 6.5
LINEAR_SPAN = 15e-12
NULL_SEARCH = 2e-12
LINEAR_TOLERANCE = 0.2
LINEAR_FLOOR = 1.0e-12
SIGN_FLOOR = 0.5e-12
SLOPE_RATIO_BOUND = 1.25
FAILURE_MARKS = ("error", "aborted", "timestep too small", "no convergence")

# regulator start-up, with the ladder at clkmul_ctrl's reset code (DEFAULT_CODE 12'h800)
RESET_LADDER_CODE = 64
STARTUP_RAMP = 100e-9
STARTUP_STOP = 2e-6
STARTUP_BAND = 2e-3

# loop bench presets
RING_TARGET = 560e6
MIDDLE_CODE = 64 * 32
TOP_CODE = 127 * 32
# first guess of d(ln f)/d(vreg) a volt, near 3.1 in every band at tt
RELATIVE_GAIN_GUESS = 3.0
PRESET_TOLERANCE = 2e-4
REFINE_ROUNDS = 5

# transistor loop
LOOP_REFERENCE = 280e6
LOOP_RATIO = 14
LOOP_CYCLES = 10
STEP_CYCLE = 4
PHASE_STEP = 20e-12
PRESET_PHASE_ERROR = 20e-12
EARLIEST_REFERENCE = 1.2e-9
SPUR_CYCLES = 5
DEAD_BAND = 5e-12
# The detector's decision on the edge at reference k is caught by its retiming flop
# (sample_flop in bbpd, on ref_clk) at edge k + 1. The integrator samples early on
# that same ref_clk edge, ahead of the flop's clock to output delay, so it acts on
# the decision at edge k + 2. The detector decides on every second edge and holds
# each decision, so the integrator acts on it again at edge k + 3.
DECISION_LATENCY = 2
# without a save the core's run keeps every node, near 1 GB
LOOP_VECTORS = ("v(ref_in)", "v(xcore.xring.n0)", "v(clk_out)", "vsupply#branch", "v(xcore.vreg)", "v(early)",
                "v(ref_clk)", "v(ref_run)", "v(ring_clk)", "v(xcore.xbbpd.strobe)")
AGREEMENT_BOUND = 0.5e-12
OP_ATTEMPTS = 5
OP_NUDGE = 0.02e-3
# a 1 Gohm shunt on every node
OP_SHUNT = ".options rshunt=1e9"


class BenchError(RuntimeError):
    pass


LOG = loop.LOG
RUN_CPU = {}
# runs side by side share one logic build of the same preset
BUILD_LOCK = threading.Lock()
# nested side-by-side tasks still run at most PARALLEL_RUNS ngspice processes
RUN_SLOTS = threading.BoundedSemaphore(PARALLEL_RUNS)


def log(text):
    LOG.info(text)


@dataclass(frozen=True)
class StepControl:
    max_step: float
    chgtol: float = 0.0

    def describe(self):
        return f"{1e12 * self.max_step:g} ps steps" + (f" at chgtol {self.chgtol:g}" if self.chgtol else "")

    def lines(self, stop):
        options = ".options method=trap" + (f" chgtol={self.chgtol:g}" if self.chgtol else "")
        return f"{options}\n.tran {self.max_step:.4g} {stop:.6e} 0 {self.max_step:.4g}"


# The loop deck's clocked latches need chgtol well below a small node's charge, or a
# 5 ps step crosses a whole strobe and Newton stalls. Every ring and injection run
# takes the same control, so the model's tuning and the loop bench's preset agree
# with the transistor run's frequency.
TRUNCATION_TOLERANCE = 7
LOOP_STEP = StepControl(5e-12, 1e-17)
# a 1 ns step stops with a timestep too small at the ladder top while the supply ramps
STARTUP_STEP = StepControl(1e-10)


@dataclass(frozen=True)
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        needed = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in needed if not environment.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        try:
            vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
        except ValueError as error:
            raise BenchError(f"corner setting is not a number: {error}") from None
        return cls(environment["SIGNOFF_CORNER"], header, netlist, Path(environment["SIGNOFF_DIR"]), vdd, temp)


# ngspice

def spice(corner, name, body, levels=("ring35",), starts=()):
    """Run one deck against the corner's models and cells; return the log text.

    A run whose transient fails at its initial point is repeated with each
    of ``starts`` (deck lines that steer the operating point) in turn.
    """
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    includes = "\n".join(f'.include "{ROOT / "spice" / level}.sp"' for level in levels)
    deck = folder / "deck.sp"
    RUN_CPU[name] = 0.0
    for attempt, start in enumerate(("", *starts)):
        deck.write_text(f"* {name} at {corner.name}\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n"
                        f"{includes}\n{body}\n{start}\n.end\n")
        with RUN_SLOTS:
            text, found, code, cpu = loop.ngspice(folder, deck, FAILURE_MARKS, name)
        RUN_CPU[name] += cpu
        if code == 0 and not found:
            return text
        if attempt == len(starts) or not initial_point_failed(folder):
            break
        log(f"{name}: the transient's initial point failed; repeated with {starts[attempt]}")
    raise BenchError(f"ngspice failed in {name} ({', '.join(found) or f'exit {code}'}), see {folder / 'run.log'}")


def initial_point_failed(folder):
    """True where a run stopped on its transient's initial point, as ngspice reports it."""
    notes = Path(folder) / "run.err"
    return notes.is_file() and "initial timepoint" in notes.read_text(errors="replace")


def transient(corner, name, body, signals, stop, step, levels=("ring35",), trains=None, record="waves.txt",
              starts=()):
    """Run a transient deck and return its record, once the record shows the whole run.

    ``trains`` maps the record to (signal, edge times, least count) for each
    edge train that the deck was built to produce.
    """
    spice(corner, name, body, levels, starts)
    try:
        waves = measure.read_wrdata(corner.folder / name / record, signals)
    except measure.WaveformError as error:
        raise BenchError(f"run {name} left no usable waveform ({error})") from None
    try:
        measure.check_record(name, waves["time"], stop, step.max_step, trains(waves) if trains else ())
    except measure.WaveformError as error:
        raise BenchError(str(error)) from None
    return waves


def echoed(text, name):
    """Values of the lines 'NAME value' that a deck echoes, in order."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s+(\S+)\s*$", text)
    if not found:
        raise BenchError(f"the deck printed no {name}")
    try:
        return [float(value) for value in found]
    except ValueError as error:
        raise BenchError(f"the deck printed a garbled {name}: {error}") from None


def side_by_side(*tasks, width=PARALLEL_RUNS):
    """Run independent tasks, each one ngspice run or chain, ``width`` at a time."""
    with ThreadPoolExecutor(width) as pool:
        futures = [pool.submit(task) for task in tasks]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future in done and future.exception()]
        if failed:
            # the bench has failed, so the other runs are ended rather than waited for
            loop.stop_runs()
            raise failed[0].exception()
        return [future.result() for future in futures]


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def ring_start(vreg, prefix="xring"):
    """One travelling edge, entering n0 from stage 34."""
    return ".ic " + " ".join(f"v({prefix}.n{k})={vreg if k % 2 == 0 else 0:.4g}" for k in range(35))


def loaded_start(node="vreg"):
    """A current source at the ring's mean load on ``node`` for the operating point alone.

    The ring stands still at the operating point under its .ic, so without
    it the regulator starts unloaded and vreg sags by a few millivolts over
    the first tens of nanoseconds while its loop takes up the ring's
    current. vreg itself is left to the operating point, since an .ic there
    would carry the load in the regulator's place. The source is off from
    the first picosecond on.
    """
    return f"istart {node} 0 pwl(0 {RING_LOAD:.4g} 1e-12 0)"


def supply_chain(vctl=None):
    """Bias and regulator, with vctl from a source when the ladder is not simulated."""
    lines = ["vsupply vdd 0 {vdd}", "xbias vhi vlo ibias vdd 0 bias"]
    if vctl is not None:
        lines.append(f"vcontrol vctl 0 {vctl:.6g}")
    lines.append("xregulator vctl ibias vreg vreg vready vdd 0 regulator")
    return "\n".join(lines)


# Without the ladder the bias's vhi is a current source into its decoupling alone, and the
# operating point of a ring or injection run can fail on it (band 11 near 560 MHz at ff) or
# at the ring's lowest vreg (band 00 at code 0 at ss). Such a run is repeated with a guess
# of vhi at vdd, and then with a 1 Gohm shunt on every node.
UNLADDERED_STARTS = (".nodeset v(vhi)={vdd}", OP_SHUNT)


def tap_loads():
    return "\n".join(f"ctap_{tap} {tap} 0 {{1.5f*cap_scale}}" for tap in TAPS.split())


def bits(name, value, width, vdd):
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in range(width))


def n0_falls(waves):
    return measure.crossings(waves["time"], waves["n0"] - waves["vreg"] / 2, 0.0, "falling")


def rising(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, "rising")


# block measurements

def ladder_levels(corner):
    """Filtered ladder output for every code, at DC."""
    lines = ["vsupply vdd 0 {vdd}", "xbias vhi vlo ibias vdd 0 bias", bits("c", 0, 7, corner.vdd),
             "xladder c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd 0 dac_ladder", ".control"]
    previous = 0
    for code in range(128):
        for bit in range(7):
            if (code ^ previous) >> bit & 1:
                lines.append(f"alter vc{bit} = {corner.vdd if code >> bit & 1 else 0}")
        lines += ["op", "let level = v(vctl)", "echo \"ladder $&level\""]
        previous = code
    lines.append(".endc")
    levels = echoed(spice(corner, "ladder", "\n".join(lines), levels=()), "ladder")
    if len(levels) != 128:
        raise BenchError(f"ladder printed {len(levels)} levels, not 128")
    return levels


def regulator_levels(corner, vctls, load=RING_LOAD):
    """DC vreg for each vctl, with the ring's mean current drawn from vreg.

    One dc sweep of vctl across the levels, read by interpolation. Separate
    operating points near the top of the window can fail to converge, while a
    sweep starts each point from the last.
    """
    low, high = min(vctls) - REGULATOR_SWEEP_STEP, max(vctls) + 2 * REGULATOR_SWEEP_STEP
    lines = [supply_chain(low), f"iload vreg 0 {load:.4g}", ".control",
             f"dc vcontrol {low:.6g} {high:.6g} {REGULATOR_SWEEP_STEP:.6g}",
             "wrdata sweep.txt v(vreg)", ".endc"]
    spice(corner, "regulator", "\n".join(lines), levels=())
    try:
        sweep = measure.read_wrdata(corner.folder / "regulator" / "sweep.txt", ("vreg",))
    except measure.WaveformError as error:
        raise BenchError(f"regulator sweep left no usable record ({error})") from None
    control = sweep["time"]
    if control.size < 2 or control[0] > min(vctls) or control[-1] < max(vctls):
        raise BenchError("regulator sweep did not cover the ladder's levels")
    return [float(np.interp(vctl, control, sweep["vreg"])) for vctl in vctls]


def supply_levels(corner):
    """vctl and DC vreg for every ladder code."""
    levels = ladder_levels(corner)
    return levels, regulator_levels(corner, levels)


REGULATOR_NODES = ("gate", "gsource", "amp", "lag", "mirror")


def regulator_state(corner, vctl, load=RING_LOAD):
    """The regulator's inner node voltages at DC with the ring's mean current drawn from vreg."""
    lines = [supply_chain(vctl), f"iload vreg 0 {load:.4g}", ".control", "op"]
    lines += [f"let level = v(xregulator.{node})\necho \"{node} $&level\"" for node in REGULATOR_NODES]
    lines.append(".endc")
    text = spice(corner, f"regulator_state_{vctl:.5f}", "\n".join(lines), levels=())
    return {node: echoed(text, node)[0] for node in REGULATOR_NODES}


def filter_pole(corner):
    """Ladder filter pole from the 63 % time of a full-scale code step."""
    step, settle = 10e-9, 400e-9
    stop = step + settle
    body = "\n".join([
        "vsupply vdd 0 {vdd}", "xbias vhi vlo ibias vdd 0 bias",
        *(f"vc{bit} c{bit} 0 pwl(0 0 {step:.3e} 0 {step + 20e-12:.3e} {{vdd}})" for bit in range(7)),
        "xladder c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd 0 dac_ladder",
        f".tran 0.1n {stop:.3e} 0 0.5n",
        ".control", "run", "wrdata waves.txt v(vctl)", ".endc",
    ])
    waves = transient(corner, "filter", body, ("vctl",), stop, StepControl(0.5e-9), levels=())
    low = float(np.interp(step, waves["time"], waves["vctl"]))
    high = float(waves["vctl"][-1])
    rise = measure.crossings(waves["time"], waves["vctl"], low + 0.632 * (high - low), "rising")
    if rise.size == 0 or high - low < 0.1:
        raise BenchError("the ladder output did not follow the code step")
    return 1 / (2 * math.pi * (rise[0] - step))


def ring_point(corner, band, vctl, vreg_start, name=None, step=LOOP_STEP, guess_hz=None, falls=4):
    """Free-running ring frequency, and the mean vreg over the same periods, at one vctl.

    The frequency is read over the last ``falls`` less one falling edges of
    n0, leaving out the first, which the start still disturbs. The run lasts
    until the last of them at ``guess_hz``, or TUNING_STOP without a guess.
    A run too short is repeated half as long again, at most twice.
    """
    name = name or f"tuning_b{band}_{vctl:.4f}"
    stop = (falls - 0.5) / guess_hz if guess_hz else TUNING_STOP
    for _ in range(3):
        body = "\n".join([
            supply_chain(vctl),
            bits("band", band, 2, corner.vdd),
            # branch selects low, so the split stage takes the ring's own edge
            f"xring band0 band1 0 vreg 0 0 0 {TAPS} vreg 0 ring35",
            tap_loads(),
            ring_start(vreg_start),
            loaded_start(),
            step.lines(stop),
            ".control", "save v(xring.n0) v(vreg) vsupply#branch", "run",
            "wrdata waves.txt v(xring.n0) v(vreg) i(vsupply)", "rusage accept rejected traniter", ".endc",
        ])
        waves = transient(corner, name, body, ("n0", "vreg", "supply"), stop, step,
                          trains=lambda waves: [("n0", n0_falls(waves), 1)], starts=UNLADDERED_STARTS)
        found = n0_falls(waves)
        if found.size >= max(falls, INJECTION_LEAD):
            break
        stop *= 1.5
    else:
        raise BenchError(f"the ring did not run at band {band}, vctl {vctl:.4f} V")
    read = found[-(falls - 1):]
    window = (waves["time"] >= read[0]) & (waves["time"] <= read[-1])
    return {"band": band, "vctl": vctl, "frequency": measure.frequency(read),
            "vreg": float(np.mean(waves["vreg"][window])),
            "supply_current": -float(np.mean(waves["supply"][window])),
            "first_fall": float(found[0]), "lead_fall": float(found[INJECTION_LEAD - 1]),
            "period": float(np.mean(np.diff(read))),
            "vreg_end": float(np.mean(waves["vreg"][waves["time"] >= waves["time"][-1] - 1e-9])),
            "vreg_start": vreg_start}


def tuning(corner, levels):
    """Ring points of every band at the ladder's TUNING_CODES, each band from its fastest point down.

    Each run is sized from the frequency of the point above it, taken to
    fall with the square of vreg, which errs long.
    """
    vctls = [levels[code] for code in TUNING_CODES]
    starts = regulator_levels(corner, vctls)

    def band_points(band):
        points, guess = [], None
        for vctl, start in sorted(zip(vctls, starts), reverse=True):
            if points:
                guess = points[-1]["frequency"] * (start / points[-1]["vreg_start"]) ** 2
            points.append(ring_point(corner, band, vctl, start, guess_hz=guess, falls=TUNING_FALLS))
        return points

    return [point for points in side_by_side(*(lambda band=band: band_points(band) for band in range(4)))
            for point in points]


def reference_source(edges, period, name="vreference", node="ref_source"):
    """PWL reference with real edges, rising at each given time."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - REFERENCE_EDGE / 2:.6e} 0", f"{edge + REFERENCE_EDGE / 2:.6e} {{vdd}}",
                   f"{edge + period / 2 - REFERENCE_EDGE / 2:.6e} {{vdd}}",
                   f"{edge + period / 2 + REFERENCE_EDGE / 2:.6e} 0"]
    return f"{name} {node} 0 pwl({' '.join(points)})\nrreference {node} ref_in {REFERENCE_RESISTANCE}"


def injection_schedule(lead_fall, ring_hz, plan=INJECTION_PLAN, null=NULL_GUESS):
    """Reference edges of the injection run, one every two periods of the free ring.

    Injection k meets the fall 1 + 2k ring periods after ``lead_fall``,
    placed plan[k] stage delays late of the guessed null.
    """
    stage_delay = 1 / (2 * STAGES * ring_hz)
    count = np.arange(len(plan))
    return lead_fall + (1 + 2 * count) / ring_hz - null - np.asarray(plan, dtype=float) * stage_delay


def placed_on(falls, edges, lead_fall, ring_hz):
    """The schedule's edges moved onto a free run's own falls, each keeping its offset from its fall.

    Injection k meets fall INJECTION_LEAD + 2k of the run, which the
    schedule placed at ``lead_fall`` and ``ring_hz``.
    """
    falls, edges = np.asarray(falls, dtype=float), np.asarray(edges, dtype=float)
    index = INJECTION_LEAD + 2 * np.arange(edges.size)
    if falls.size <= index[-1]:
        raise BenchError(f"the free run holds {falls.size} falls of n0, not the {index[-1] + 1} that the injections meet")
    planned = lead_fall + (1 + 2 * np.arange(edges.size)) / ring_hz
    return falls[index] - (planned - edges)


def marker_load():
    """What the core hangs on the injector's marker: the detector's copy of n0's tap buffer."""
    return "\n".join([
        "xmarker_tap marker marker_a marker_b vreg 0 tap_buffer",
        "cmarker_a marker_a 0 {1.1f*cap_scale}",
        "cmarker_b marker_b 0 {0.5f*cap_scale}",
        *(f"cw_{node} {node} 0 {{0.15f*wire_scale*cap_scale}}"
          for node in ("edge", "marker", "branch0", "branch1", "branch2")),
    ])


INJECTION_COLUMNS = ("ref_in", "ref_inj", "n0", "vreg")


def injection_deck(corner, band, vctl, vreg_start, edges, reference_hz, stop, enable=1, strength=INJECTION_STRENGTH,
                   step=LOOP_STEP):
    """Ring, injector and receiver on the supply chain, with the reference rising at ``edges``."""
    return "\n".join([
        supply_chain(vctl),
        bits("band", band, 2, corner.vdd),
        bits("s", strength, 2, corner.vdd),
        f"venable inj_en 0 {corner.vdd if enable else 0}",
        reference_source(edges, 1 / reference_hz),
        "xreceiver ref_in ref_inj ref_clk vdd 0 ref_receiver",
        "cref_clk ref_clk 0 {2f*cap_scale}",
        "xinjector ref_inj inj_en s0 s1 band0 band1 edge marker branch0 branch1 branch2 vreg vdd 0 injector",
        f"xring band0 band1 0 edge branch0 branch1 branch2 {TAPS} vreg 0 ring35",
        marker_load(),
        tap_loads(),
        ring_start(vreg_start),
        loaded_start(),
        step.lines(stop),
        ".control",
        "save v(ref_in) v(ref_inj) v(xring.n0) v(vreg)",
        "run",
        "wrdata waves.txt v(ref_in) v(ref_inj) v(xring.n0) v(vreg)",
        "rusage accept rejected traniter",
        ".endc",
    ])


def single_injections(references, free, injected, ring_hz):
    """Error at each injection and the correction that it made, from n0's falls in a free run and an injection run.

    Both runs start alike and take the reference, the free run with
    injection off, so the regulator's drift and the reference's own
    disturbance drop out of the shift between them. The injected fall is the first free fall after the reference edge.
    Its error is taken where the ring stood before the injection (the free
    fall plus the shift one ring period earlier), and the correction is the
    change of shift from one ring period before it to one after, since part
    of a correction lands on the fall after the injected one.
    """
    references = np.asarray(references, dtype=float).ravel()
    free, injected = np.asarray(free, dtype=float).ravel(), np.asarray(injected, dtype=float).ravel()
    if references.size == 0 or min(free.size, injected.size) < 3 or not np.all(np.isfinite(np.concatenate(
            [references, free, injected]))):
        raise BenchError("too few or garbled edges to read any injection")
    # a fall at the very end of one run can miss the other
    count = min(free.size, injected.size)
    if abs(free.size - injected.size) > 1:
        raise BenchError(f"the free run holds {free.size} falls of n0, the injection run {injected.size}")
    free, injected = free[:count], injected[:count]
    shift = injected - free
    if np.max(np.abs(shift)) > 0.25 / ring_hz:
        raise BenchError("a fall moved by a quarter of a ring period or more, so falls were missed or added")
    index = np.searchsorted(free, references, side="right")
    if np.any(index < 1) or np.any(index + 1 >= count):
        raise BenchError("a reference edge has no fall of n0 on both sides")
    if np.any(np.diff(index) < 2):
        raise BenchError("two reference edges meet the same or neighbouring falls")
    return free[index] + shift[index - 1] - references, shift[index + 1] - shift[index - 1]


def injection_curve(errors, corrections, stage_delay):
    """Null, slopes, ranges and windows of an injection curve.

    Points more than halfway from the window's widest planned error to the
    self-shift points are the self-shift points. The null is the kink of the best
    two-slope fit near the zero of a line through the points about the
    crossing between the two neighbouring points of opposite sign nearest the
    middle. The slopes
    are least squares through the null over LINEAR_SPAN on each side (early
    is the ring edge ahead of the reference's null, below it), beta is their
    mean, and each side is linear out to the last point that stays on its own
    slope's line. Early edges must be delayed (positive) and late ones
    advanced.
    """
    x, y = np.asarray(errors, dtype=float), np.asarray(corrections, dtype=float)
    if x.size != y.size or x.size == 0 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BenchError("errors and corrections are missing, unequal in number or not finite")
    if not (math.isfinite(stage_delay) and stage_delay > 0):
        raise BenchError("the stage delay is not a time")
    far = 0.5 * (max(abs(offset) for offset in INJECTION_PLAN if abs(offset) < SELF_SHIFT_PLAN) + SELF_SHIFT_PLAN)
    order = np.argsort(x)
    x, y = x[order], y[order]
    middle = np.median(x)
    near = np.abs(x - middle) < far * stage_delay
    xs, ys = x[near], y[near]
    if xs.size < 9:
        raise BenchError(f"only {xs.size} points inside the window, nine are needed")
    crossing = np.nonzero((ys[:-1] > 0) & (ys[1:] <= 0))[0]
    if crossing.size == 0:
        raise BenchError("the correction never changes from delay to advance, so the curve holds no null")
    k = crossing[np.argmin(np.abs(xs[crossing] - middle))]
    zero = xs[k] + ys[k] * (xs[k + 1] - xs[k]) / (ys[k] - ys[k + 1])

    # a line through the points within LINEAR_SPAN of that zero, at least two a side, since a
    # single correction carries a picosecond or two of the injector's own disturbance
    distance = np.abs(xs - zero)
    fit = distance <= LINEAR_SPAN
    for side in (xs < zero, xs >= zero):
        fit |= side & (distance <= np.sort(distance[side])[:2][-1])
    line = np.polyfit(xs[fit], ys[fit], 1)
    centre = float(-line[1] / line[0]) if line[0] < 0 else zero

    # then the kink of the best two-slope fit within NULL_SEARCH of the line's zero, since the
    # two sides may differ in slope; a wider search follows the noise of the points nearest it
    fit = np.abs(xs - centre) <= LINEAR_SPAN + (xs[k + 1] - xs[k])
    best = None
    for candidate in np.linspace(centre - NULL_SEARCH, centre + NULL_SEARCH, 201):
        residual = 0.0
        for side in (-1, 1):
            pick = fit & (side * (xs - candidate) > 0)
            e, c = xs[pick] - candidate, ys[pick]
            if e.size:
                residual += float(np.sum((c - e * np.dot(e, c) / np.dot(e, e)) ** 2))
        if best is None or residual < best[0]:
            best = (residual, candidate)
    null = float(best[1])
    error = xs - null
    if np.count_nonzero(error < 0) < 4 or np.count_nonzero(error > 0) < 4:
        raise BenchError("fewer than four points on one side of the null")

    def slope(side, span=LINEAR_SPAN):
        pick = (side * error > 0) & (np.abs(error) <= span)
        if np.count_nonzero(pick) < 2:
            pick = side * error > 0
            pick &= np.abs(error) <= np.sort(np.abs(error[pick]))[1]
        e, c = error[pick], ys[pick]
        return -float(np.dot(e, c) / np.dot(e, e))

    early, late = slope(-1), slope(1)
    if not (early > 0 and late > 0):
        raise BenchError(f"injection does not converge on both sides (slopes {early:.3f} and {late:.3f})")

    def linear(side, gain):
        reach = 0.0
        for e, c in sorted(zip(side * error[side * error > 0], ys[side * error > 0])):
            line = -gain * side * e
            if abs(c - line) > max(LINEAR_TOLERANCE * abs(line), LINEAR_FLOOR):
                break
            reach = e
        return float(reach)

    def window(side):
        # near the null a correction is within the run's noise of zero, so only a
        # wrong sign or, beyond one stage delay, a vanished correction ends the window
        reach = 0.0
        for e, c in sorted(zip(side * error[side * error > 0], ys[side * error > 0])):
            if side * c > SIGN_FLOOR or (e > stage_delay and -side * c < SIGN_FLOOR):
                break
            reach = e
        return float(reach / stage_delay)

    nearest = np.zeros(xs.size, dtype=bool)
    index = np.count_nonzero(error < 0)
    nearest[index - 2:index + 2] = True
    through = np.polyfit(error[nearest], ys[nearest], 1)
    wrong = (error < 0) & (ys < -SIGN_FLOOR) | (error > 0) & (ys > SIGN_FLOOR)
    self_points = y[~near]
    if self_points.size == 0:
        raise BenchError("no injection outside the window for the self-shift")
    return {"beta": 0.5 * (early + late), "null": null, "early_slope": early, "late_slope": late,
            "slope_ratio": max(early, late) / min(early, late), "through_null": -float(through[0]),
            "most_delay": float(np.max(ys)), "most_advance": float(np.min(ys)),
            "linear_early": linear(-1, early), "linear_late": linear(1, late),
            "window_early": window(-1), "window_late": window(1), "reversals": int(np.count_nonzero(wrong)),
            "self_shift": float(np.max(np.abs(self_points))), "stage_delay": float(stage_delay),
            "errors": x, "corrections": y}


def injection_point(corner, name, band, vctl, vreg_start, reference_hz, lead_fall, ring_hz, step=LOOP_STEP,
                    strength=INJECTION_STRENGTH):
    """Injection curve of the ring at one setting, from a free run and an injection run.

    ``lead_fall`` and ``ring_hz`` come from a short ring run at the same
    setting. The regulator drifts for longer than that run, by up to 0.25 %
    of the ring frequency at tt, which carried a planned schedule to the late
    side at 200 MHz, so the edges are placed on the falls of a free run of
    the same deck with injection off first. That run takes the planned
    reference, since the reference's own disturbance moved corrections by
    up to 0.4 ps against a run without it, and it is the baseline of every
    correction. The two runs' reference edges differ only by the placement.
    """
    planned = injection_schedule(lead_fall, ring_hz, null=null_guess(ring_hz))
    # both runs read the fall after the one that the last injection was placed on, and the fall after that
    stop = planned[-1] + 2.5 / ring_hz
    falls_read = INJECTION_LEAD + 2 * len(planned) + 1
    body = injection_deck(corner, band, vctl, vreg_start, planned, reference_hz, stop, enable=0, strength=strength,
                          step=step)
    free = transient(corner, f"{name}_free", body, INJECTION_COLUMNS, stop, step,
                     trains=lambda waves: [("ref_in", rising(waves, "ref_in", corner.vdd), len(planned)),
                                           ("n0", n0_falls(waves), falls_read)], starts=UNLADDERED_STARTS)
    free_falls = n0_falls(free)
    edges = placed_on(free_falls, planned, lead_fall, ring_hz)

    body = injection_deck(corner, band, vctl, vreg_start, edges, reference_hz, stop, strength=strength, step=step)
    waves = transient(corner, name, body, INJECTION_COLUMNS, stop, step,
                      trains=lambda waves: [("ref_in", rising(waves, "ref_in", corner.vdd), len(edges)),
                                            ("ref_inj", rising(waves, "ref_inj", corner.vdd), len(edges)),
                                            ("n0", n0_falls(waves), falls_read)],
                      starts=UNLADDERED_STARTS)
    references = rising(waves, "ref_in", corner.vdd)
    receiver_out = rising(waves, "ref_inj", corner.vdd)
    if references.size != len(edges) or receiver_out.size != references.size:
        raise BenchError(f"{name}: {references.size} reference edges and {receiver_out.size} out of the receiver,"
                         f" {len(edges)} placed")
    span = free_falls[(free_falls > references[0]) & (free_falls < references[-1])]
    ring_hz = (span.size - 1) / (span[-1] - span[0])
    errors, corrections = single_injections(references, free_falls, n0_falls(waves), ring_hz)
    curve = injection_curve(errors, corrections, 1 / (2 * STAGES * ring_hz))
    receiver = float(np.mean(receiver_out - references))
    curve.update(band=band, vctl=vctl, strength=strength, ring_hz=ring_hz, receiver=receiver,
                 null_offset=curve["null"] - receiver - NULL_FIXED_STAGES * curve["stage_delay"])
    log(f"{name}: strength {strength}, ring {ring_hz / 1e6:.3f} MHz, null {1e12 * curve['null']:.1f} ps"
        f" ({1e12 * curve['null_offset']:+.1f} ps from the receiver and {NULL_FIXED_STAGES:g} stage delays),"
        f" beta {curve['beta']:.3f}, early slope {curve['early_slope']:.3f}, late slope {curve['late_slope']:.3f},"
        f" ratio {curve['slope_ratio']:.3f} ({'within' if curve['slope_ratio'] <= SLOPE_RATIO_BOUND else 'outside'}"
        f" {SLOPE_RATIO_BOUND:g}), slope through the null {curve['through_null']:.3f}, linear"
        f" {1e12 * curve['linear_early']:.1f} and {1e12 * curve['linear_late']:.1f} ps, window"
        f" {curve['window_early']:.2f} and {curve['window_late']:.2f} stage delays, {curve['reversals']} reversals,"
        f" self-shift {1e12 * curve['self_shift']:.2f} ps; error and correction (ps) "
        + " ".join(f"{1e12 * e:.1f}:{1e12 * c:+.2f}" for e, c in zip(curve["errors"], curve["corrections"])))
    return curve


def injector_figures(curve, end):
    """The injector rows' figures of one reference end, as the model bench prints them."""
    return {f"beta_{end}": curve["beta"], f"slope_ratio_{end}": curve["slope_ratio"],
            f"linear_early_ps_{end}": 1e12 * curve["linear_early"], f"linear_late_ps_{end}": 1e12 * curve["linear_late"],
            f"window_early_stages_{end}": curve["window_early"], f"window_late_stages_{end}": curve["window_late"],
            f"reversals_{end}": curve["reversals"], f"self_shift_ps_{end}": 1e12 * curve["self_shift"],
            f"null_offset_ps_{end}": 1e12 * curve["null_offset"]}


def preset_levels(levels, ladder_vreg, code):
    """Mean ladder level and vreg of a 12-bit code, with the sigma-delta averaged out."""
    whole = min(code // 32, 126)
    fraction = code / 32 - whole
    return ((1 - fraction) * levels[whole] + fraction * levels[whole + 1],
            (1 - fraction) * ladder_vreg[whole] + fraction * ladder_vreg[whole + 1])


# model bench

def measure_blocks(corner):
    """Parameters of the behavioural loop, measured on the corner's transistors."""
    started = cpu_seconds()
    (levels, ladder_vreg), pole = side_by_side(lambda: supply_levels(corner), lambda: filter_pole(corner))
    log(f"ladder: vctl {levels[0]:.4f} to {levels[-1]:.4f} V, vreg {ladder_vreg[0]:.4f} to {ladder_vreg[-1]:.4f} V")
    points = tuning(corner, levels)
    for point in points:
        log(f"tuning band {point['band']} vctl {point['vctl']:.3f}: vreg {point['vreg']:.4f} V,"
            f" {point['frequency'] / 1e6:.2f} MHz, {1e6 * point['supply_current']:.0f} uA")

    # The ring's pulsed current holds vreg below the regulator's DC level for its mean
    # load, so the ladder table takes the shift seen at the end of the tuning runs.
    shift = np.poly1d(np.polyfit([point["vctl"] for point in points],
                                 [point["vreg_end"] - point["vreg_start"] for point in points], 1))
    ladder_vreg = [vreg + float(shift(level)) for level, vreg in zip(levels, ladder_vreg)]
    log(f"vreg shift under the ring: {1e3 * shift(levels[0]):.2f} mV at code 0, {1e3 * shift(levels[-1]):.2f} mV at code 127")

    parameters = json.loads(parameter_file.PLACEHOLDER_FILE.read_text())
    # at the table's vreg for their vctl, as the points near the targets are, so a near point
    # and a tuning point 1 % away do not tilt the fit between them by the table's offset
    parameters["tuning"] = {f"band{band}": [[point["vreg_start"] + float(shift(point["vctl"])), point["frequency"]]
                                            for point in points if point["band"] == band] for band in range(4)}
    parameters["ladder_vreg"] = ladder_vreg
    parameters["filter_pole_hz"] = pole
    log(f"ladder filter pole {parameters['filter_pole_hz'] / 1e6:.2f} MHz")

    # a ring run at the fitted code for each ring target, then the injection run there
    def near_target(reference_hz):
        target = 2 * reference_hz
        fitted = json.loads(json.dumps(parameters))
        tuning_fit, _ = loop.fit_tuning(fitted, target=target)
        ladder_fit, _ = loop.fit_ladder(fitted)
        band, code = loop.target_setting(tuning_fit, ladder_fit, target)
        vctl, vreg = preset_levels(levels, ladder_vreg, code)
        ring = ring_point(corner, band, vctl, vreg, guess_hz=target)
        # entered at the ladder table's vreg for its code, so the model's code to
        # frequency map passes through the measured point
        fitted["tuning"][f"band{band}"].append([vreg, ring["frequency"]])
        log(f"near {target / 1e6:.0f} MHz: band {band} code {code} vctl {vctl:.5f} V gives"
            f" {ring['frequency'] / 1e6:.3f} MHz at vreg {ring['vreg']:.5f} V")
        curve = injection_point(corner, f"injection_{reference_hz / 1e6:.0f}", band, vctl, vreg, reference_hz,
                                ring["lead_fall"], ring["frequency"], strength=LOGIC_STRENGTHS[reference_hz])
        return fitted, curve

    injection = {}
    for reference_hz, (fitted, curve) in zip((200e6, 280e6), side_by_side(lambda: near_target(200e6),
                                                                           lambda: near_target(280e6))):
        for band, points in fitted["tuning"].items():
            parameters["tuning"][band] += points[len(parameters["tuning"][band]):]
        injection[reference_hz] = curve
    for band in parameters["tuning"]:
        parameters["tuning"][band].sort()
    # the other strengths keep their placeholders
    for mode in ("x10", "x14"):
        for reference_hz in (200e6, 280e6):
            parameters["beta"][mode][f"{reference_hz / 1e6:.0f}"][LOGIC_STRENGTHS[reference_hz]] = \
                injection[reference_hz]["beta"]
    parameter_file.validate(parameters)
    log(f"block measurements took {cpu_seconds() - started:.0f} CPU s")
    return parameters, injection, levels


def vreg_startup(corner, ladder_vreg, code=RESET_LADDER_CODE):
    """Time from the start of the supply ramp until vready rises for good, with the ladder at ``code``.

    The ring stands as a resistor that draws RING_LOAD at the table's vreg
    for the code, so its current grows with vreg as the supply comes up.
    """
    load = ladder_vreg[code] / RING_LOAD
    body = "\n".join([
        f"vsupply vdd 0 pwl(0 0 {STARTUP_RAMP:.4g} {{vdd}})",
        "xbias vhi vlo ibias vdd 0 bias",
        # the logic's code flops come up with the supply
        *(f"vc{bit} c{bit} 0 " + (f"pwl(0 0 {STARTUP_RAMP:.4g} {{vdd}})" if code >> bit & 1 else "0")
          for bit in range(7)),
        "xladder c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd 0 dac_ladder",
        "xregulator vctl ibias vreg vreg vready vdd 0 regulator",
        f"rring vreg 0 {load:.6g}",
        "cvready vready 0 {1f*cap_scale}",
        STARTUP_STEP.lines(STARTUP_STOP) + " uic",
        ".control", "run", "wrdata waves.txt v(vready) v(vreg) v(vctl)", ".endc",
    ])
    waves = transient(corner, "vreg_startup", body, ("vready", "vreg", "vctl"), STARTUP_STOP, STARTUP_STEP,
                      levels=())
    ready = ready_time(waves, corner.vdd)
    final = waves["vreg"][-1]
    outside = waves["time"][np.abs(waves["vreg"] - final) > STARTUP_BAND]
    # the comparator follows vctl while the ladder charges, so vready can rise well before vreg settles
    log(f"vreg start-up at code {code}: vready rises {1e9 * ready:.1f} ns after the supply starts its"
        f" {1e9 * STARTUP_RAMP:.0f} ns ramp, with vreg at {np.interp(ready, waves['time'], waves['vreg']):.4f} V"
        f" and vctl at {np.interp(ready, waves['time'], waves['vctl']):.4f} V; vreg stays within"
        f" {1e3 * STARTUP_BAND:g} mV of its {final:.4f} V at {1e6 * STARTUP_STOP:g} us from"
        f" {1e9 * (outside[-1] if outside.size else 0.0):.1f} ns")
    return ready


def ready_time(waves, vdd):
    """Last rise of vready, which must then stay high to the end of the run."""
    rises = rising(waves, "vready", vdd)
    if rises.size == 0 or waves["vready"][-1] < vdd / 2:
        raise BenchError(f"vready did not rise and stay high within {1e6 * waves['time'][-1]:g} us of power-up")
    return float(rises[-1])


# loop bench presets

def nearest(points, target=RING_TARGET):
    return min(points, key=lambda point: abs(math.log(point["frequency"] / target)))


def code_toward(points, target, table_slope):
    """12-bit code expected to give ``target``, from the two measured points nearest it.

    ln f is taken as linear in the code between the points. With one point
    the slope comes from a relative tuning gain guessed for the ring and the
    ladder table's vreg step a code.
    """
    ordered = sorted(points, key=lambda point: abs(math.log(point["frequency"] / target)))
    first = ordered[0]
    if len(ordered) > 1 and ordered[1]["code"] != first["code"]:
        second = ordered[1]
        slope = math.log(second["frequency"] / first["frequency"]) / (second["code"] - first["code"])
    else:
        slope = RELATIVE_GAIN_GUESS * table_slope
    if slope <= 0:
        raise BenchError("the ring does not speed up with the code")
    code = int(round(first["code"] + math.log(target / first["frequency"]) / slope))
    if not 0 <= code <= TOP_CODE:
        raise BenchError(f"band {first['band']} does not reach {target / 1e6:.1f} MHz within the ladder")
    return code


def band_search(run, target=RING_TARGET):
    """Ring point at mid-ladder of the band nearest ``target``.

    The bands slow down as their number rises, so the two middle bands are
    run first, and an end band only where the target lies beyond them. The
    choice is that of running all four.
    """
    points = side_by_side(lambda: run(1), lambda: run(2))
    slow, fast = sorted(points, key=lambda point: point["frequency"])
    if target < slow["frequency"]:
        points.append(run(3 if slow["band"] == 2 else 0))
    elif target > fast["frequency"]:
        points.append(run(0 if fast["band"] == 1 else 3))
    return nearest(points, target)


def measure_loop(corner):
    """The loop's preset, measured at the loop's own step control.

    A ring point at mid-ladder in each band that can hold the 560 MHz
    target picks the band. Points toward the target then go on until one
    lies within PRESET_TOLERANCE.
    """
    started = cpu_seconds()
    (levels, regulated), pole = side_by_side(lambda: supply_levels(corner), lambda: filter_pole(corner))
    log(f"ladder: vctl {levels[0]:.4f} to {levels[-1]:.4f} V, vreg {regulated[0]:.4f} to {regulated[-1]:.4f} V;"
        f" filter pole {pole / 1e6:.2f} MHz")
    table_slope = (regulated[-1] - regulated[0]) / TOP_CODE

    def point(band, code, shift, name, guess_hz=None):
        vctl, vreg = preset_levels(levels, regulated, code)
        result = ring_point(corner, band, vctl, vreg + shift, name=name, guess_hz=guess_hz)
        result.update(code=code, vctl=vctl, vreg_dc=vreg, shift=result["vreg_end"] - vreg)
        log(f"ring band {band} code {code}: vctl {vctl:.5f} V, {result['frequency'] / 1e6:.3f} MHz,"
            f" vreg {result['vreg']:.5f} V")
        return result

    chosen = band_search(lambda band: point(band, MIDDLE_CODE, 0.0, f"band{band}"))
    band = chosen["band"]
    log(f"band {band} is nearest {RING_TARGET / 1e6:.0f} MHz at mid-ladder")

    # code: points toward the target, the first from the guessed gain
    points = [chosen]
    for _ in range(REFINE_ROUNDS):
        best = nearest(points)
        if abs(best["frequency"] / RING_TARGET - 1) <= PRESET_TOLERANCE:
            break
        code = code_toward(points, RING_TARGET, table_slope)
        if any(known["code"] == code for known in points):
            code += 1 if best["frequency"] < RING_TARGET else -1
        # every point starts from the band point's shift: a short run barely moves vreg under
        # its decoupling, so a start taken from another point's end steps the frequency
        points.append(point(band, code, chosen["shift"], f"refine_c{code}", RING_TARGET))
    best = nearest(points)
    if abs(best["frequency"] / RING_TARGET - 1) > PRESET_TOLERANCE:
        raise BenchError(f"no code within {100 * PRESET_TOLERANCE:.2f} % of {RING_TARGET / 1e6:.0f} MHz"
                         f" after {REFINE_ROUNDS} rounds (best {best['frequency'] / 1e6:.3f} MHz)")
    log(f"preset: band {band}, code {best['code']}, {best['frequency'] / 1e6:.3f} MHz;"
        f" ring points took {cpu_seconds() - started:.0f} CPU s")
    return {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "band": band, "code": best["code"],
            "levels": list(levels), "ladder_vreg": [vreg + chosen["shift"] for vreg in regulated],
            "ring_hz": best["frequency"], "first_fall": best["first_fall"], "lead_fall": best["lead_fall"],
            "vreg_start": best["vreg_start"],
            "vctl": best["vctl"], "points": [[known["code"], known["frequency"]] for known in points],
            "filter_pole_hz": pole}


def loop_injection(corner, preset):
    """beta and the null at 280 MHz on the preset."""
    curve = injection_point(corner, "injection", preset["band"], preset["vctl"], preset["vreg_start"], LOOP_REFERENCE,
                            preset["lead_fall"], preset["ring_hz"])
    return curve["beta"], curve["null"]


def loop_parameters(preset, beta):
    """Model parameters from the preset's ring points and the injection run.

    The chosen band's points enter at the model's own vreg for their codes,
    so its code to frequency map passes through every measured point.
    """
    parameters = json.loads(parameter_file.PLACEHOLDER_FILE.read_text())
    parameters["ladder_vreg"] = preset["ladder_vreg"]
    ladder_fit, _ = loop.fit_ladder(parameters)
    parameters["tuning"] = {f"band{preset['band']}": sorted(
        [float(loop.ladder_vreg(ladder_fit, code / 32)), frequency] for code, frequency in preset["points"])}
    parameters["filter_pole_hz"] = preset["filter_pole_hz"]
    for mode in ("x10", "x14"):
        parameters["beta"][mode] = {"280": [beta] * 4}
    return parameters


def model_figures(corner, parameters, loop_only=False):
    """Model figures; the loop bench leaves out the bandwidth table and the frequency step."""
    loop.BUILD = corner.folder / "model"
    loop.PHASE_STEP = PHASE_STEP
    figures = loop.run_all(parameters, gain=TRACKING_GAIN, strength_low=LOGIC_STRENGTHS[200e6],
                           strength_high=LOGIC_STRENGTHS[280e6], bandwidth=not loop_only, tracking=not loop_only)
    log("model run: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
    return figures


# transistor loop

def logic_interface(library, vdd):
    lines = [
        "vpreset preset_v 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)",
        f"a_inputs [{' '.join(LOGIC_INPUTS)} preset_v] [{' '.join('d_' + name for name in LOGIC_INPUTS)} d_preset] logic_in",
        f".model logic_in adc_bridge(in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} rise_delay=5p fall_delay=5p)",
        f"a_logic [{' '.join('d_' + name for name in LOGIC_INPUTS)} d_preset]"
        f" [{' '.join('d_' + name for name in LOGIC_OUTPUTS + PROBE_OUTPUTS)}] logic",
        f'.model logic d_cosim simulation="{library}" delay=40p',
        f"a_outputs [{' '.join('d_' + name for name in LOGIC_OUTPUTS)}] [{' '.join('drive_' + name for name in LOGIC_OUTPUTS)}] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise={LOGIC_EDGE} t_fall={LOGIC_EDGE})",
    ]
    lines += [f"rdrive_{name} drive_{name} {name} {LOGIC_RESISTANCE}" for name in LOGIC_OUTPUTS]
    # logic and sampler inputs that the deck leaves out
    lines += [f"cload_{name} {name} 0 {{1f*cap_scale}}" for name in SIDE_LOADS]
    # integrator probe, on nodes of its own that nothing of the core sees
    lines.append(f"a_probe [{' '.join('d_' + name for name in PROBE_OUTPUTS)}] [{' '.join(PROBE_OUTPUTS)}] logic_out")
    lines += [f"cprobe_{name} {name} 0 {{1f*cap_scale}}" for name in PROBE_OUTPUTS]
    return "\n".join(lines)


def core_start(vreg, vctl, vdd, regulator=None):
    """The ring's travelling edge, and vreg on both plates of its decoupling and vctl at their preset.

    Both dividers are guessed with ``d`` high, so ``q`` and both detector
    strobes start low. A divider left high holds a sense amplifier in
    evaluation, and the operating point then fails every stepping method.
    A guess rather than an .ic, since an .ic on a divider's own nodes left
    the whole core without an operating point.
    """
    held = "".join(f" v(xcore.xreg.{node})={value:.6g}" for node, value in (regulator or {}).items())
    return (ring_start(vreg, "xcore.xring")
            + f" v(xcore.vreg)={vreg:.6g} v(xcore.xreg.decouple)={vreg:.6g} v(xcore.vctl)={vctl:.6g}" + held
            + f"\n.nodeset v(xcore.xbbpd.xcopy_divider.d)={vdd:.6g} v(xcore.xdiv.d)={vdd:.6g}")


def loop_edges(waves, vdd, null):
    """Reference, n0 and output edges of a loop run, the phase error against the null, and output edges a cycle."""
    references = rising(waves, "ref_in", vdd)
    falls = n0_falls(waves)
    outputs = rising(waves, "clk_out", vdd)
    errors = measure.phase_error(references, falls - null).errors
    counts = [int(np.sum((outputs >= a) & (outputs < b))) for a, b in zip(references[:-1], references[1:])]
    return references, falls, outputs, errors, counts


def logic_samples(logic, references, vdd):
    """early, the integrator total and its release as the logic samples them at each reference edge.

    Each reference edge is paired with the first rising ref_clk after it,
    and the samples are read at that ref_clk crossing, where the logic
    takes them.
    """
    clocks = rising(logic, "ref_clk", vdd)
    index = np.searchsorted(clocks, references)
    period = float(np.median(np.diff(references)))
    if np.any(index >= clocks.size) or np.any(clocks[np.minimum(index, clocks.size - 1)] - references > period / 2):
        raise BenchError("a reference edge has no ref_clk edge after it")
    instants = clocks[index]
    early = measure.sampled(logic["time"], logic["early"], instants, vdd / 2)
    released = measure.sampled(logic["time"], logic["ref_run"], instants, vdd / 2)
    held = np.searchsorted(logic["time"], instants, side="right") - 1
    totals = np.rint(logic["total"][held]).astype(int)
    return instants, early, totals, released


def transistor_run(corner, setup, name="loop", divider_state=0, step=LOOP_STEP, preset_offset=0.0):
    """Ten reference cycles of the whole transistor core at 280 MHz x14, started in lock from the preset.

    The first injected edge comes about PRESET_PHASE_ERROR late of
    ``start_null``, and a reference phase step at STEP_CYCLE makes the ring
    early, so the last eight cycles show corrections of both signs and the
    recovery. ``preset_offset`` moves the preset code by that fraction of the
    ring frequency. Returns the analog and logic records.

    ``divider_state`` 1 moves the reference one ring period later than 0, so
    the injected edges meet the detector's divide-by-two in its other phase.
    An .ic or .nodeset on the divider's own nodes leaves the operating point
    of the whole core without a solution, so the divider keeps the state of
    the operating point and the reference picks the phase instead. The
    divider's level half a ring period before each injected edge is logged.
    """
    period = 1 / LOOP_REFERENCE
    band, sd_state = int(setup["band"]), int(setup["sd_state"])
    code = int(setup["code"]) + (int(round(preset_offset / setup["code_lsb"])) if preset_offset else 0)
    vctl, vreg = preset_levels(setup["levels"], setup["ladder_vreg"], code)
    start_null, ring_hz, first_fall = setup["start_null"], setup["ring_hz"], setup["first_fall"]
    with BUILD_LOCK:
        library = loop.build_logic(band, code, sd_state, TRACKING_GAIN, INJECTION_STRENGTH)
    log(f"{name} preset: band {band}, code {code}, sigma-delta {sd_state}, vctl {vctl:.5f} V, vreg {vreg:.5f} V,"
        f" reference placed for a null at {1e12 * start_null:.1f} ps, divider state {divider_state}, {step.describe()}")

    # reference edges: the first injected edge late by the preset phase error, then a phase step
    cycles = math.ceil((EARLIEST_REFERENCE + start_null - first_fall) * ring_hz) + divider_state
    edges = first_fall + cycles / ring_hz - start_null - PRESET_PHASE_ERROR + period * np.arange(LOOP_CYCLES + 1)
    edges[STEP_CYCLE:] += PHASE_STEP
    stop = edges[-1] + 0.25 * period
    probes = " + ".join(f"(v(total{bit}) gt {corner.vdd / 2:.4g}) * {1 << bit}" for bit in range(15))
    body = lambda start, regulator: "\n".join([
        "vsupply vdd 0 {vdd}",
        reference_source(edges, period),
        logic_interface(library, corner.vdd),
        f"xcore {CORE_PORTS} clkmul_core",
        "cclock clk_out 0 {20f*cap_scale}",
        core_start(start, vctl, corner.vdd, regulator),
        step.lines(stop),
        # A 1 Gohm shunt on every node lets the whole core's operating point converge at the
        # first start, where a start at a higher vreg would run the ring fast for the whole run.
        OP_SHUNT,
        ".control",
        # ngspice cuts trtol from 7 to 1 wherever an XSPICE device is present; the ring
        # and injection runs that set the preset have none, so the deck keeps their 7
        f"set xtrtol={TRUNCATION_TOLERANCE}",
        "save " + " ".join(LOOP_VECTORS) + " " + " ".join(f"v(total{bit})" for bit in range(15)),
        "run",
        "wrdata waves.txt v(ref_in) v(xcore.xring.n0) v(clk_out) i(vsupply) v(xcore.vreg) v(early)",
        f"let total = {probes}",
        "wrdata logic.txt v(ref_clk) v(early) v(ref_run) total v(ring_clk) v(xcore.xbbpd.strobe)",
        ".endc",
    ])
    # The whole core's operating point under the .ic is marginal, and a start a fraction of a
    # millivolt away can fail every stepping method. A run that fails before its first time
    # point is repeated with vreg's start moved up by OP_NUDGE, at most OP_ATTEMPTS times.
    # The decoupling holds the start for most of the run, and each nudge runs the ring
    # about 0.006 % fast, so the nudge is kept small. The repeats also hold the regulator's
    # inner nodes at their loaded DC levels, because with vreg held a little under the
    # regulator's own level its loop drives the pass device to its limit at the operating
    # point, and at ff, -40 C that point failed at five starts in a row.
    regulator = None
    for attempt in range(OP_ATTEMPTS):
        try:
            if attempt and regulator is None:
                regulator = regulator_state(corner, vctl)
            waves = transient(corner, name, body(vreg + attempt * OP_NUDGE, regulator),
                              ("ref_in", "n0", "clk_out", "supply", "vreg", "early"), stop, step, levels=LEVELS,
                              trains=lambda waves: [("ref_in", rising(waves, "ref_in", corner.vdd), LOOP_CYCLES + 1),
                                                    ("n0", n0_falls(waves), 2 * LOOP_CYCLES)])
            break
        except BenchError:
            if attempt + 1 == OP_ATTEMPTS or not initial_point_failed(corner.folder / name):
                raise
            log(f"{name}: the operating point failed with vreg starting at {vreg + attempt * OP_NUDGE:.5f} V;"
                f" repeated {1e3 * OP_NUDGE:.2f} mV higher")
    try:
        logic = measure.read_wrdata(corner.folder / name / "logic.txt",
                                    ("ref_clk", "early", "ref_run", "total", "ring_clk", "strobe"))
        measure.check_record(f"{name} logic", logic["time"], stop, step.max_step,
                             [("ref_clk", rising(logic, "ref_clk", corner.vdd), LOOP_CYCLES + 1),
                              ("strobe", rising(logic, "strobe", corner.vdd), LOOP_CYCLES // 2)])
    except measure.WaveformError as error:
        raise BenchError(f"run {name} left no usable logic record ({error})") from None

    return waves, logic, code


def transistor_results(corner, setup, name, waves, logic, code, divider_state=0, step=LOOP_STEP):
    """Figures of a transistor run against the measured null, with its summary."""
    null = setup["null"]
    results, details = loop_figures(name, waves, logic, corner.vdd, null, setup["ring_hz"],
                                    setup["model_recovery_constant_ns"])
    results["loop_cpu_minutes"] = RUN_CPU[name] / 60
    log(f"{name} run: " + ", ".join(f"{key} {value:.6g}" for key, value in results.items()))
    summary = {"vdd": corner.vdd, "null": null, "bound": loop.LOCK_BOUND, "step_cycle": STEP_CYCLE,
               "band": int(setup["band"]), "code": code, "sd_state": int(setup["sd_state"]),
               "divider_state": divider_state, "max_step": step.max_step, "chgtol": step.chgtol,
               **{key: value.tolist() for key, value in details.items()}, **results}
    (corner.folder / name / "summary.json").write_text(json.dumps(summary, indent=1))
    return results, details["errors"]


def transistor_loop(corner, setup, name="loop", divider_state=0, step=LOOP_STEP, preset_offset=0.0):
    """A transistor run and its figures, where the null is known before it starts."""
    waves, logic, code = transistor_run(corner, setup, name, divider_state, step, preset_offset)
    return transistor_results(corner, setup, name, waves, logic, code, divider_state, step)


def loop_figures(name, waves, logic, vdd, null, ring_hz, model_constant_ns):
    """Figures of a transistor loop run from its analog and logic records."""
    references, falls, outputs, errors, counts = loop_edges(waves, vdd, null)
    _, early, totals, released = logic_samples(logic, references, vdd)
    divider = measure.sampled(logic["time"], logic["ring_clk"], references + null - 0.5 / ring_hz, vdd / 2)
    strobes = rising(logic, "strobe", vdd)
    decided = measure.decision_edges(references, strobes)
    log(f"{name} phase error by cycle (ps): " + " ".join(f"{1e12 * error:.1f}" for error in errors))
    log(f"{name} output edges by cycle: " + " ".join(map(str, counts)))
    log(f"{name} detector strobes by cycle: " + " ".join(map(str, decided)))
    log(f"{name} early as sampled: " + " ".join(map(str, early.astype(int))))
    log(f"{name} integrator total as sampled: " + " ".join(map(str, totals))
        + f" (running from edge {int(np.argmax(released)) if released.any() else 'none'})")
    log(f"{name} divider high half a ring period before each injected edge: " + " ".join(map(str, divider.astype(int))))

    # recovery from the step, toward the error's own fixed point
    try:
        settled = measure.fixed_point(errors[STEP_CYCLE:])
        constant = measure.recovery_time_constant(references, errors, references[STEP_CYCLE], final=settled)
    except measure.WaveformError as error:
        log(f"{name} shows no recovery to measure: {error}")
        settled = constant = math.inf
    window = waves["time"] >= references[-1 - SPUR_CYCLES]
    spur = measure.reference_spur(waves["time"][window], waves["clk_out"][window], LOOP_REFERENCE,
                                  LOOP_RATIO * LOOP_REFERENCE)
    power = measure.average_power(waves["time"], -waves["supply"], np.full_like(waves["time"], vdd),
                                  references[1], references[-1])
    held = measure.tracking_locked(references, outputs, falls - null, early, totals, strobes, LOOP_RATIO,
                                   loop.LOCK_BOUND, DEAD_BAND, DECISION_LATENCY, TRACKING_GAIN)
    results = {
        "locked": held,
        "spur_dbc": spur,
        "power_mw": 1e3 * power,
        "loop_error_peak_ps": 1e12 * float(np.max(np.abs(errors[-1 - measure.LOCK_CYCLES:-1]))),
        "transistor_recovery_constant_ns": 1e9 * constant,
        "transistor_fixed_point_ps": 1e12 * settled,
        "recovery_error_pct": 100 * abs(constant / (1e-9 * model_constant_ns) - 1),
    }
    details = {"errors": errors, "counts": np.array(counts), "early": early, "totals": totals,
               "released": released, "divider_high_before": divider, "strobes": decided}
    return results, details


def agreement(errors, reference_errors):
    """Largest difference between the phase errors of two runs, cycle by cycle."""
    errors, reference_errors = np.asarray(errors, dtype=float), np.asarray(reference_errors, dtype=float)
    if errors.size != reference_errors.size:
        raise BenchError(f"the runs hold {errors.size} and {reference_errors.size} cycles")
    return float(np.max(np.abs(errors - reference_errors)))


def rerun(folder, into, divider_states=(0,), preset_offset=0.0, step=LOOP_STEP, compare=False):
    """The transistor part again, from the preset that a loop bench left in ``folder``.

    ``folder`` is the bench's corner folder, which holds parameters.json,
    the header and the cells. With ``compare`` the phase errors are held to
    the bench's own run within AGREEMENT_BOUND.
    """
    folder = Path(folder)
    try:
        setup = json.loads((folder / "parameters.json").read_text())["transistor"]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        raise BenchError(f"no loop preset in {folder / 'parameters.json'} ({error})") from None
    corner = Corner(setup["corner"], folder / "header.spice", folder / "cells.spice", Path(into), setup["vdd"],
                    setup["temp"])
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    corner.folder.mkdir(parents=True, exist_ok=True)
    loop.BUILD = corner.folder / "model"
    tag = f"{1e12 * step.max_step:g}ps_{step.chgtol:g}" + (f"_offset{100 * preset_offset:g}" if preset_offset else "")

    def one(state):
        return transistor_loop(corner, setup, f"loop_{tag}_state{state}", state, step, preset_offset)

    if compare:
        try:
            standard = json.loads((folder / "loop" / "summary.json").read_text())["errors"]
        except (OSError, json.JSONDecodeError, KeyError) as error:
            raise BenchError(f"no phase errors of the bench's run in {folder / 'loop'} ({error})") from None
    runs = side_by_side(*(lambda state=state: one(state) for state in divider_states))
    figures = {}
    for state, (results, errors) in zip(divider_states, runs):
        figures.update({f"state{state}_{key}": value for key, value in results.items()})
        if compare:
            figures[f"state{state}_error_difference_ps"] = 1e12 * agreement(errors, standard)
    return figures


def start_log(folder):
    LOG.setLevel(logging.INFO)
    LOG.propagate = False
    to_file = logging.FileHandler(folder / "bench.log")
    to_output = logging.StreamHandler(sys.stdout)
    to_output.setFormatter(logging.Formatter("# %(message)s"))
    LOG.addHandler(to_file)
    LOG.addHandler(to_output)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def model_bench(corner):
    # the lock time testbench is built first, so a build that fails stops the bench before the runs
    bench = lock_time.build()
    parameters, injection, _ = measure_blocks(corner)
    (corner.folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    locks = model_lock_times(corner, parameters, bench)
    figures = model_figures(corner, parameters)
    return {
        "lock_time_us": lock_time.worst(locks),
        "injection_bw_min_mhz": figures["injection_bw_min_mhz"],
        "injection_bw_max_mhz": figures["injection_bw_max_mhz"],
        "tracking_bw_mhz": figures["tracking_bw_mhz"],
        "preset_error_pct": figures["preset_error_pct"],
        "model_recovery_constant_ns": figures["recovery_constant_ns"],
        **injector_figures(injection[200e6], "200"),
        **injector_figures(injection[280e6], "280"),
    }


def model_lock_times(corner, parameters, bench):
    """Lock from reset of clkmul_ctrl on the behavioural core, set from this corner's block runs.

    The runs use the injection strength and integrator gain at which the
    bench measures beta and tracking.
    """
    ready = vreg_startup(corner, parameters["ladder_vreg"])
    log("lock from reset at injection strength " + " and ".join(
        f"{strength} at {reference_hz / 1e6:.0f} MHz" for reference_hz, strength in LOGIC_STRENGTHS.items())
        + f" and integrator gain {TRACKING_GAIN}")
    return lock_time.lock_times(corner.folder / "lock_time", parameter_file.validate(parameters), ready,
                                LOGIC_STRENGTHS, TRACKING_GAIN, bench)


def loop_bench(corner):
    """The two-run form: ten cycles on transistors start in lock, while the model settles and steps beside them.

    The transistor run is the longest, so it starts as soon as the ring
    points have found the preset, with the reference placed for the null
    guessed from the injector's timing. The injection run measures the null
    and beta meanwhile, the model is fitted to them, and the transistor
    run's phase errors are taken against the measured null. A failed
    injection or model run ends the transistor run at once.
    """
    preset = measure_loop(corner)
    setup = dict(preset, sd_state=0, start_null=null_guess(preset["ring_hz"]))
    with ThreadPoolExecutor(2) as pool:
        transistors = pool.submit(transistor_run, corner, setup)
        try:
            beta, null = loop_injection(corner, preset)
            parameters = loop_parameters(preset, beta)
            figures = model_figures(corner, parameters, loop_only=True)
        except Exception:
            loop.stop_runs()
            raise
        setup.update(beta=beta, null=null, code_lsb=figures["code_lsb_pct"] / 100,
                     model_preset_code=int(figures["preset_code"]), preset_error_pct=figures["preset_error_pct"],
                     model_recovery_constant_ns=figures["recovery_constant_ns"])
        parameters["transistor"] = setup
        (corner.folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
        waves, logic, code = transistors.result()
    results, _ = transistor_results(corner, setup, "loop", waves, logic, code)
    log("figures by run: preset_error_pct and model_recovery_constant_ns from the model, beta_280 from the"
        " injection run at 280 MHz, the others from the transistor loop")
    return {
        "preset_error_pct": figures["preset_error_pct"],
        "beta_280": beta,
        "model_recovery_constant_ns": figures["recovery_constant_ns"],
        **results,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the blocks, fit and run the loop model, and run the transistor loop.")
    commands = parser.add_subparsers(dest="bench", required=True)
    commands.add_parser("model", help="signoff bench: block measurements and the model's figures")
    commands.add_parser("loop", help="signoff bench: the model's preset and ten cycles on transistors")
    again = commands.add_parser("rerun", help="the transistor part again from a loop bench's preset")
    again.add_argument("folder", help="corner folder of a loop bench run, holding parameters.json")
    again.add_argument("into", help="folder for the new runs")
    again.add_argument("--divider-states", type=int, nargs="+", choices=(0, 1), default=[0])
    again.add_argument("--preset-offset-pct", type=float, default=0.0)
    again.add_argument("--max-step", type=float, default=LOOP_STEP.max_step)
    again.add_argument("--chgtol", type=float, default=LOOP_STEP.chgtol)
    again.add_argument("--compare", action="store_true", help="hold the phase errors to the bench's run")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "rerun":
            Path(arguments.into).mkdir(parents=True, exist_ok=True)
            start_log(Path(arguments.into))
            figures = rerun(arguments.folder, arguments.into, tuple(arguments.divider_states),
                            arguments.preset_offset_pct / 100, StepControl(arguments.max_step, arguments.chgtol),
                            arguments.compare)
        else:
            corner = Corner.from_environment()
            corner.folder.mkdir(parents=True, exist_ok=True)
            start_log(corner.folder)
            figures = model_bench(corner) if arguments.bench == "model" else loop_bench(corner)
        figures["bench_cpu_minutes"] = cpu_seconds() / 60
    except (BenchError, loop.ModelError, measure.WaveformError, parameter_file.ParameterError,
            lock_time.LockTimeError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    differences = [value for name, value in figures.items() if name.endswith("error_difference_ps")]
    if any(value > 1e12 * AGREEMENT_BOUND for value in differences):
        print(f"phase errors differ from the bench's run by more than {1e12 * AGREEMENT_BOUND:g} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
