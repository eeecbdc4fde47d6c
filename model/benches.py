import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import loop, measure, parameters as parameter_file  # noqa: E402

LEVELS = ("ring35", "combiner_x5", "combiner_x7", "prescaler", "clkmul_core")
TAPS = " ".join([f"a{k}" for k in range(35)] + [f"b{k}" for k in range(35)])
TUNING_VCTL = (0.40, 0.47, 0.54, 0.62)
TUNING_STOP = 7e-9
MAX_STEP = 5e-12
BETA_CYCLES = 12
INJECTION_STRENGTH = 0
TRACKING_GAIN = 1
REFERENCE_EDGE = 20e-12
REFERENCE_RESISTANCE = 100
LOGIC_RESISTANCE = 2000
LOGIC_EDGE = 20e-12
LOOP_CYCLES = 12
STEP_CYCLE = 4
PHASE_STEP = 20e-12
SPUR_CYCLES = 6
RING_LOAD = 240e-6
PARALLEL_RUNS = 2
SIDE_LOADS = ("ref_clk", "sd_clk", "early", "ring_clk", "mon_clk", "vready", "t0", "t1", "t2", "t3", "t4", "t5", "t6")
LOGIC_INPUTS = ("ref_clk", "sd_clk", "early")
LOGIC_OUTPUTS = ("band1", "band0", "c6", "c5", "c4", "c3", "c2", "c1", "c0", "inj_en", "s1", "s0",
                 "ring_hold", "sel1", "sel0", "trim2", "trim1", "trim0")
CORE_PORTS = ("ref_in clk_out band0 band1 c0 c1 c2 c3 c4 c5 c6 inj_en s0 s1 ring_hold sel0 sel1 trim0 trim1 trim2 "
              "early t0 t1 t2 t3 t4 t5 t6 vready ref_clk ring_clk sd_clk mon_clk vdd 0")
PRESET_PHASE_ERROR = 15e-12
NULL_GUESS = 125e-12
BETA_START_ERROR = 30e-12
FAILURE_MARKS = ("error", "aborted", "timestep too small", "no convergence")


class BenchError(RuntimeError):
    pass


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

def spice(corner, name, body, levels=("ring35",)):
    """Run one deck against the corner's models and cells; return the log text."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    includes = "\n".join(f'.include "{ROOT / "spice" / level}.sp"' for level in levels)
    deck = folder / "deck.sp"
    deck.write_text(f"* {name} at {corner.name}\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n"
                    f"{includes}\n{body}\n.end\n")
    # stderr goes to a file of its own, since a note written there can land in the
    # middle of a value echoed on stdout
    log, notes = folder / "run.log", folder / "run.err"
    with open(log, "w") as stream, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=errors)
    text = log.read_text(errors="replace")
    lower = text.lower() + notes.read_text(errors="replace").lower()
    found = [mark for mark in FAILURE_MARKS if mark in lower]
    if done.returncode != 0 or found:
        raise BenchError(f"ngspice failed in {name} ({', '.join(found) or f'exit {done.returncode}'}), see {log}")
    return text


def echoed(text, name):
    """Values of the lines 'NAME value' that a deck echoes, in order."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s+(\S+)\s*$", text)
    if not found:
        raise BenchError(f"the deck printed no {name}")
    try:
        return [float(value) for value in found]
    except ValueError as error:
        raise BenchError(f"the deck printed a garbled {name}: {error}") from None


def ring_start(vreg, prefix="xring"):
    """One travelling edge, entering n0 from stage 34."""
    return ".ic " + " ".join(f"v({prefix}.n{k})={vreg if k % 2 == 0 else 0:.4g}" for k in range(35))


def supply_chain(vctl=None):
    """Bias and regulator, with vctl from a source when the ladder is not simulated."""
    lines = ["vsupply vdd 0 {vdd}", "xbias vhi vlo ibias vdd 0 bias"]
    if vctl is not None:
        lines.append(f"vcontrol vctl 0 {vctl:.6g}")
    lines.append("xregulator vctl ibias vreg vready vdd 0 regulator")
    return "\n".join(lines)


def tap_loads():
    return "\n".join(f"ctap_{tap} {tap} 0 {{1.5f*cap_scale}}" for tap in TAPS.split())


def bits(name, value, width, vdd):
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in range(width))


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
    """DC vreg for each vctl, with the ring's mean current drawn from vreg."""
    lines = [supply_chain(vctls[0]), f"iload vreg 0 {load:.4g}", ".control"]
    for vctl in vctls:
        lines += [f"alter vcontrol = {vctl:.6g}", "op", "let level = v(vreg)", "echo \"vreg $&level\""]
    lines.append(".endc")
    levels = echoed(spice(corner, "regulator", "\n".join(lines), levels=()), "vreg")
    if len(levels) != len(vctls):
        raise BenchError(f"regulator printed {len(levels)} levels, not {len(vctls)}")
    return levels


def filter_pole(corner):
    """Ladder filter pole from the 63 % time of a full-scale code step."""
    step, settle = 10e-9, 400e-9
    body = "\n".join([
        "vsupply vdd 0 {vdd}", "xbias vhi vlo ibias vdd 0 bias",
        *(f"vc{bit} c{bit} 0 pwl(0 0 {step:.3e} 0 {step + 20e-12:.3e} {{vdd}})" for bit in range(7)),
        "xladder c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd 0 dac_ladder",
        f".tran 0.1n {step + settle:.3e} 0 0.5n",
        ".control", "run", "wrdata waves.txt v(vctl)", ".endc",
    ])
    spice(corner, "filter", body, levels=())
    waves = measure.read_wrdata(corner.folder / "filter" / "waves.txt", ("vctl",))
    low = float(np.interp(step, waves["time"], waves["vctl"]))
    high = float(waves["vctl"][-1])
    rise = measure.crossings(waves["time"], waves["vctl"], low + 0.632 * (high - low), "rising")
    if rise.size == 0 or high - low < 0.1:
        raise BenchError("the ladder output did not follow the code step")
    return 1 / (2 * math.pi * (rise[0] - step))


def ring_point(corner, band, vctl, vreg_start):
    """Free-running ring frequency, and the mean vreg over the same periods, at one vctl.

    A run too short for four falling edges of n0 is repeated with twice the
    time, at most twice.
    """
    name = f"tuning_b{band}_{vctl:.4f}"
    stop = TUNING_STOP
    for _ in range(3):
        body = "\n".join([
            supply_chain(vctl),
            bits("band", band, 2, corner.vdd),
            f"xring band0 band1 0 vreg 0 0 0 {TAPS} vreg 0 ring35",
            tap_loads(),
            ring_start(vreg_start) + f" v(vreg)={vreg_start:.6g}",
            ".options method=trap",
            f".tran {MAX_STEP} {stop:.4e} 0 {MAX_STEP}",
            ".control", "run", "wrdata waves.txt v(xring.n0) v(vreg) i(vsupply)", ".endc",
        ])
        spice(corner, name, body)
        waves = measure.read_wrdata(corner.folder / name / "waves.txt", ("n0", "vreg", "supply"))
        falls = measure.crossings(waves["time"], waves["n0"] - waves["vreg"] / 2, 0.0, "falling")
        if falls.size >= 4:
            break
        stop *= 2
    else:
        raise BenchError(f"the ring did not run at band {band}, vctl {vctl:.4f} V")
    window = (waves["time"] >= falls[-3]) & (waves["time"] <= falls[-1])
    return {"band": band, "vctl": vctl, "frequency": measure.frequency(falls[-3:]),
            "vreg": float(np.mean(waves["vreg"][window])),
            "supply_current": -float(np.mean(waves["supply"][window])),
            "first_fall": float(falls[0]), "period": float(np.mean(np.diff(falls[-3:]))),
            "vreg_end": float(np.mean(waves["vreg"][waves["time"] >= waves["time"][-1] - 1e-9])),
            "vreg_start": vreg_start}


def tuning(corner):
    """Ring points of every band, a few at a time, each run on one thread."""
    starts = regulator_levels(corner, TUNING_VCTL)
    jobs = [(band, vctl, start) for band in range(4) for vctl, start in zip(TUNING_VCTL, starts)]
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        return list(pool.map(lambda job: ring_point(corner, *job), jobs))


def core_start(vreg, vctl):
    """The ring's travelling edge, and vreg on both plates of its decoupling and vctl at their preset."""
    return (ring_start(vreg, "xcore.xring")
            + f" v(xcore.vreg)={vreg:.6g} v(xcore.xreg.decouple)={vreg:.6g} v(xcore.vctl)={vctl:.6g}")


def reference_source(edges, period, name="vreference", node="ref_source"):
    """PWL reference with real edges, rising at each given time."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - REFERENCE_EDGE / 2:.6e} 0", f"{edge + REFERENCE_EDGE / 2:.6e} {{vdd}}",
                   f"{edge + period / 2 - REFERENCE_EDGE / 2:.6e} {{vdd}}",
                   f"{edge + period / 2 + REFERENCE_EDGE / 2:.6e} 0"]
    return f"{name} {node} 0 pwl({' '.join(points)})\nrreference {node} ref_in {REFERENCE_RESISTANCE}"


def injection_errors(corner, band, vctl, vreg_start, reference_hz, first_fall, ring_hz, offset, strength=INJECTION_STRENGTH):
    """Reference edges and n0 falling edges of a ring injected over BETA_CYCLES cycles.

    The reference is placed so that the first injected edge sits ``offset``
    after the guessed null point.
    """
    period = 1 / reference_hz
    first = 2 / ring_hz * math.ceil((0.3e-9 + NULL_GUESS + offset - first_fall) * ring_hz / 2)
    edges = [first_fall + first + k * period - NULL_GUESS - offset for k in range(BETA_CYCLES + 1)]
    stop = edges[-1] + 0.3 * period
    name = f"injection_{reference_hz / 1e6:.0f}_{'late' if offset > 0 else 'early'}"
    body = "\n".join([
        supply_chain(vctl),
        bits("band", band, 2, corner.vdd),
        bits("s", strength, 2, corner.vdd),
        "venable inj_en 0 {vdd}",
        reference_source(edges, period),
        "xreceiver ref_in ref_inj ref_clk vdd 0 ref_receiver",
        "cref_clk ref_clk 0 {2f*cap_scale}",
        "xinjector ref_inj inj_en s0 s1 band0 band1 up_n dn1 dn2 dn3 mark vreg vdd 0 injector",
        "cmark mark 0 {1f*cap_scale}",
        f"xring band0 band1 0 up_n dn1 dn2 dn3 {TAPS} vreg 0 ring35",
        tap_loads(),
        ring_start(vreg_start) + f" v(vreg)={vreg_start:.6g}",
        ".options method=trap",
        f".tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        ".control",
        "run",
        "wrdata waves.txt v(ref_in) v(xring.n0) v(vreg)",
        ".endc",
    ])
    spice(corner, name, body)
    waves = measure.read_wrdata(corner.folder / name / "waves.txt", ("ref_in", "n0", "vreg"))
    references = measure.crossings(waves["time"], waves["ref_in"], corner.vdd / 2, "rising")
    falls = measure.crossings(waves["time"], waves["n0"] - waves["vreg"] / 2, 0.0, "falling")
    return references, falls


def injection_fit(references, falls, ring_hz):
    """beta, null and drift from the n0 edges nearest each reference edge.

    Each injected edge obeys e[k+1] = (1 - beta) e[k] + c, where c is the
    drift of one reference period, so a line through the pairs gives beta and
    its fixed point c / beta.
    """
    errors = measure.phase_error(references, falls).errors
    if len(errors) < 6:
        raise BenchError("too few injected edges to fit beta")
    before, after = errors[:-1], errors[1:]
    slope, intercept = np.polyfit(before, after, 1)
    beta = 1 - slope
    if not 0 < beta < 1:
        raise BenchError(f"injection does not converge (beta {beta:.3f})")
    return {"beta": float(beta), "fixed_point": float(intercept / beta), "errors": errors}


# transistor loop

def injection_null(fit, ring_hz, reference_hz):
    """Edge time after the reference at which one injection neither advances nor delays.

    The fitted fixed point holds the drift of the free-running ring as well,
    which is taken out here.
    """
    drift = 2 / ring_hz - 1 / reference_hz
    return fit["fixed_point"] - drift / fit["beta"]


def preset_levels(levels, ladder_vreg, code):
    """Mean ladder level and vreg of a 12-bit code, with the sigma-delta averaged out."""
    whole = min(code // 32, 126)
    fraction = code / 32 - whole
    return ((1 - fraction) * levels[whole] + fraction * levels[whole + 1],
            (1 - fraction) * ladder_vreg[whole] + fraction * ladder_vreg[whole + 1])


def logic_interface(library, vdd):
    lines = [
        "vpreset preset_v 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)",
        f"a_inputs [{' '.join(LOGIC_INPUTS)} preset_v] [{' '.join('d_' + name for name in LOGIC_INPUTS)} d_preset] logic_in",
        f".model logic_in adc_bridge(in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} rise_delay=5p fall_delay=5p)",
        f"a_logic [{' '.join('d_' + name for name in LOGIC_INPUTS)} d_preset] [{' '.join('d_' + name for name in LOGIC_OUTPUTS)}] logic",
        f'.model logic d_cosim simulation="{library}" delay=40p',
        f"a_outputs [{' '.join('d_' + name for name in LOGIC_OUTPUTS)}] [{' '.join('drive_' + name for name in LOGIC_OUTPUTS)}] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise={LOGIC_EDGE} t_fall={LOGIC_EDGE})",
    ]
    lines += [f"rdrive_{name} drive_{name} {name} {LOGIC_RESISTANCE}" for name in LOGIC_OUTPUTS]
    # logic and sampler inputs that the deck leaves out
    lines += [f"cload_{name} {name} 0 {{1f*cap_scale}}" for name in SIDE_LOADS]
    return "\n".join(lines)


def loop_edges(waves, vdd, null):
    """Reference, n0 and output edges of a loop run, the phase error against the null, and output edges a cycle."""
    references = measure.crossings(waves["time"], waves["ref_in"], vdd / 2, "rising")
    falls = measure.crossings(waves["time"], waves["n0"] - waves["vreg"] / 2, 0.0, "falling")
    outputs = measure.crossings(waves["time"], waves["clk_out"], vdd / 2, "rising")
    errors = measure.phase_error(references, falls - null).errors
    counts = [int(np.sum((outputs >= a) & (outputs < b))) for a, b in zip(references[:-1], references[1:])]
    return references, falls, outputs, errors, counts


def transistor_loop(corner, parameters, levels, injection, figures, log):
    """The whole transistor core at 280 MHz x14 from the model's presets."""
    reference_hz = 280e6
    period = 1 / reference_hz
    band, code, sd_state = int(figures["preset_band"]), int(figures["preset_code"]), int(figures["preset_sd_state"])
    vctl, vreg = preset_levels(levels, parameters["ladder_vreg"], code)
    measured_here = injection[reference_hz]
    null = measured_here["null"]
    ring_hz = measured_here["start"]["frequency"]
    first_fall = measured_here["start"]["first_fall"]
    library = loop.build_logic(band, code, sd_state, TRACKING_GAIN, INJECTION_STRENGTH)
    log(f"loop preset: band {band}, code {code}, sigma-delta {sd_state}, vctl {vctl:.5f} V, vreg {vreg:.5f} V,"
        f" null {1e12 * null:.1f} ps")

    # reference edges: the first injected edge late by the preset phase error, then a phase step
    first = 2 / ring_hz * math.ceil((1.2e-9 + null - first_fall) * ring_hz / 2)
    edges = np.array([first_fall + first - null - PRESET_PHASE_ERROR + k * period for k in range(LOOP_CYCLES + 1)])
    edges[STEP_CYCLE:] += PHASE_STEP
    stop = edges[-1] + 0.25 * period
    body = "\n".join([
        "vsupply vdd 0 {vdd}",
        reference_source(edges, period),
        logic_interface(library, corner.vdd),
        f"xcore {CORE_PORTS} clkmul_core",
        "cclock clk_out 0 {20f*cap_scale}",
        core_start(vreg, vctl),
        ".options method=trap",
        f".tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        ".control",
        "run",
        "rusage totcputime",
        "wrdata waves.txt v(ref_in) v(xcore.xring.n0) v(clk_out) i(vsupply) v(xcore.vreg) v(early)",
        ".endc",
    ])
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice(corner, "loop", body, levels=LEVELS)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    waves = measure.read_wrdata(corner.folder / "loop" / "waves.txt", ("ref_in", "n0", "clk_out", "supply", "vreg", "early"))
    references, falls, outputs, errors, counts = loop_edges(waves, corner.vdd, null)
    log("loop phase error by cycle (ps): " + " ".join(f"{1e12 * error:.1f}" for error in errors))
    log("loop output edges by cycle: " + " ".join(map(str, counts)))

    # recovery from the step, against the model's
    step_time = references[STEP_CYCLE]
    settled = float(np.mean(errors[STEP_CYCLE - 2:STEP_CYCLE]))
    constant = measure.recovery_time_constant(references, errors, step_time, final=settled)
    window = (waves["time"] >= references[-1 - SPUR_CYCLES]) & (waves["time"] <= references[-1])
    spur = measure.reference_spur(waves["time"][window], waves["clk_out"][window], reference_hz, 14 * reference_hz)
    power = measure.average_power(waves["time"], -waves["supply"], np.full_like(waves["time"], corner.vdd),
                                  references[1], references[-1])
    results = {
        "locked": measure.locked(references, outputs, 14, loop.LOCK_BOUND, ring_edges=falls - null),
        "spur_dbc": spur,
        "power_mw": 1e3 * power,
        "transistor_recovery_constant_ns": 1e9 * constant,
        "recovery_error_pct": 100 * abs(constant / (1e-9 * figures["recovery_constant_ns"]) - 1),
        "loop_cpu_minutes": cpu / 60,
        "loop_error_peak_ps": 1e12 * float(np.max(np.abs(errors[-8:]))),
    }
    for name, value in results.items():
        log(f"loop {name} = {value:.6g}")
    summary = {"vdd": corner.vdd, "null": null, "bound": loop.LOCK_BOUND, "step_cycle": STEP_CYCLE,
               "band": band, "code": code, "sd_state": sd_state, **results}
    (corner.folder / "loop" / "summary.json").write_text(json.dumps(summary, indent=1))
    return results


# model bench

def measure_blocks(corner, log):
    """Parameters of the behavioural loop, measured on the corner's transistors."""
    started = time.time()
    levels = ladder_levels(corner)
    ladder_vreg = regulator_levels(corner, levels)
    log(f"ladder: vctl {levels[0]:.4f} to {levels[-1]:.4f} V, vreg {ladder_vreg[0]:.4f} to {ladder_vreg[-1]:.4f} V")
    points = tuning(corner)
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
    parameters["tuning"] = {f"band{band}": [[point["vreg"], point["frequency"]] for point in points if point["band"] == band]
                            for band in range(4)}
    parameters["ladder_vreg"] = ladder_vreg
    parameters["filter_pole_hz"] = filter_pole(corner)
    log(f"ladder filter pole {parameters['filter_pole_hz'] / 1e6:.2f} MHz")

    # two tuning points near each ring target, then injection there
    injection = {}
    for reference_hz in (200e6, 280e6):
        target = 2 * reference_hz
        for _ in range(2):
            tuning_fit, _ = loop.fit_tuning(parameters, target=target)
            ladder_fit, _ = loop.fit_ladder(parameters)
            band, code = loop.target_setting(tuning_fit, ladder_fit, target)
            vctl, vreg = preset_levels(levels, ladder_vreg, code)
            start = ring_point(corner, band, vctl, vreg)
            # entered at the ladder table's vreg for its code, so the model's code to
            # frequency map passes through the measured point
            parameters["tuning"][f"band{band}"].append([vreg, start["frequency"]])
            log(f"near {target / 1e6:.0f} MHz: band {band} code {code} vctl {vctl:.5f} V gives"
                f" {start['frequency'] / 1e6:.3f} MHz at vreg {start['vreg']:.5f} V")
        references, falls = injection_errors(corner, band, vctl, vreg, reference_hz, start["first_fall"],
                                             start["frequency"], BETA_START_ERROR)
        fit = injection_fit(references, falls, start["frequency"])
        injection[reference_hz] = {"band": band, "vctl": vctl, "beta": fit["beta"], "fit": fit, "start": start,
                                   "null": injection_null(fit, start["frequency"], reference_hz)}
        log(f"injection at {reference_hz / 1e6:.0f} MHz: beta {fit['beta']:.3f}, null"
            f" {1e12 * injection[reference_hz]['null']:.1f} ps, errors "
            + " ".join(f"{1e12 * error:.1f}" for error in fit["errors"]))
    for mode in ("x10", "x14"):
        for reference_hz in (200e6, 280e6):
            parameters["beta"][mode][f"{reference_hz / 1e6:.0f}"] = [injection[reference_hz]["beta"]] * 4
    parameter_file.validate(parameters)
    log(f"block measurements took {time.time() - started:.0f} s")
    return parameters, injection, levels


def model_figures(corner, parameters, log):
    loop.BUILD = corner.folder / "model"
    loop.PHASE_STEP = PHASE_STEP
    figures = loop.run_all(parameters, gain=TRACKING_GAIN, strength_low=INJECTION_STRENGTH,
                           strength_high=INJECTION_STRENGTH)
    for name, value in figures.items():
        log(f"model {name} = {value:.6g}")
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the blocks, fit and run the loop model, and run the transistor loop.")
    parser.add_argument("bench", choices=("model", "loop"))
    arguments = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        corner.folder.mkdir(parents=True, exist_ok=True)
        notes = open(corner.folder / "bench.log", "a")

        def log(text):
            print(text, file=notes, flush=True)
            print(f"# {text}", flush=True)

        parameters, injection, levels = measure_blocks(corner, log)
        (corner.folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
        figures = model_figures(corner, parameters, log)
        results = {
            "injection_bw_min_mhz": figures["injection_bw_min_mhz"],
            "injection_bw_max_mhz": figures["injection_bw_max_mhz"],
            "tracking_bw_mhz": figures["tracking_bw_mhz"],
            "beta_200": injection[200e6]["beta"],
            "beta_280": injection[280e6]["beta"],
            "preset_error_pct": figures["preset_error_pct"],
            "model_recovery_constant_ns": figures["recovery_constant_ns"],
        }
        if arguments.bench == "loop":
            results.update(transistor_loop(corner, parameters, levels, injection, figures, log))
    except (BenchError, loop.ModelError, measure.WaveformError, parameter_file.ParameterError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
