"""Injection transfer of the phase-interpolating injector on the real supply chain.

Each reference end runs its own ring target: the band nearest the target at mid
code, a code from two ring runs and a short free run, then a free run that takes
the planned reference with injection off and an injection run as long. Every run
starts from the regulator's DC level at its code. Every reference edge of the
injection run is one single injection, placed at a planned offset from a fall of
n0 in the free run, which is also the baseline of its correction.
"""

import functools
import math
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import benches, measure  # noqa: E402
from model.benches import BenchError, StepControl, band_search, ladder_levels, regulator_levels  # noqa: E402

STAGES = 35
MIDDLE_CODE = 64
TOP_CODE = 127
BANDS = ((0, 0), (1, 0), (0, 1), (1, 1))
# reference end, ring target, strength bits (s1, s0) that the logic sets there
# with TRIM at reset: the bit for references above 237 MHz lowers strength 1 to 0
ENDS = (("280", 280e6, (0, 0)), ("200", 200e6, (0, 1)))
LOGIC_RESISTANCE = 2000
# chgtol well under a small node's charge, or trap stalls on the ladder reference at the start; at tt
# 1e-16 moved no correction by more than 0.06 ps against 1e-17, and the other corners keep 1e-17
STEPS = {"tt": StepControl(3e-12, 1e-16)}
STEP = StepControl(3e-12, 1e-17)
LEVELS = ("ring35", "combiner_x5", "combiner_x7")
SETTLE = 0.5e-9
PILOT_PERIODS = 3
CODE_TOLERANCE = 0.03
PLAN = benches.INJECTION_PLAN
# a guess of the null, refined by the run: receiver and the replica chain up to the edge node
NULL_STAGES = 6.5
RECEIVER_GUESS = 20e-12
FIRST_REFERENCE = 1.5e-9


# measurement

def falls(waves, threshold):
    return measure.crossings(waves["time"], waves["n0"], threshold, "falling")


def next_code(code_a, frequency_a, code_b, frequency_b, target):
    """Secant step in code toward the target frequency, clamped to the ladder."""
    if code_a == code_b or frequency_a == frequency_b:
        raise BenchError("two ring runs at one code or one frequency cannot set the code")
    slope = (frequency_b - frequency_a) / (code_b - code_a)
    code = code_b + (target - frequency_b) / slope
    return int(min(TOP_CODE, max(0, round(code))))


def plan_reference(free_edges, period, stage_delay, receiver, first, plan=PLAN):
    """Rising reference edges, one a reference period (two ring periods), each placed
    plan[k] stage delays from the guessed null of the free ring's n0 edge."""
    edges = np.asarray(free_edges, float)
    latency = receiver + NULL_STAGES * stage_delay
    start = np.nonzero(edges - latency > first)[0]
    if start.size == 0:
        raise BenchError("the free run ends before the first injection")
    index = start[0]
    rising = []
    for k, offset in enumerate(plan):
        number = index + 2 * k
        if number < edges.size:
            target = edges[number]
        else:
            target = edges[-1] + (number - edges.size + 1) * period
        rising.append(target - latency - offset * stage_delay)
    return np.array(rising)


def last_reading(rising, period, stage_delay, plan=PLAN):
    """Time of the last n0 fall that the injections read: one ring period after the
    fall injected by the last reference edge, with a fifth of a period to spare."""
    injected = RECEIVER_GUESS + (NULL_STAGES + plan[-1]) * stage_delay
    if injected < 0:
        injected += period
    return rising[-1] + injected + 1.2 * period


# decks and runs

def reference_source(rising, period):
    """Reference rising at each given time and held for one ring period."""
    return benches.reference_source(np.asarray(rising, float) + 0.5 * benches.REFERENCE_EDGE, 2 * period)


RECORDED = ("xring.n0", "ref_in", "ref_inj", "vreg")
COLUMNS = ("n0", "ref_in", "ref_inj", "vreg")
TAPS = " ".join([f"a{k}" for k in range(STAGES)] + [f"b{k}" for k in range(STAGES)])
COMBINED_A = (0, 7, 14, 21, 28)
COMBINED_B = (0, 5, 10, 15, 20, 25, 30)


def tap_loads():
    """Combiners on their taps, and each level shifter as its input inverter on vreg.

    The shifters' vdd latches made the operating point fail at -40 C, and only
    their input stage loads a tap or draws from vreg.
    """
    lines = ["* taps as the core loads them",
             "xc5 a0 a7 a14 a21 a28 x5 vreg 0 combiner_x5",
             "xc7 b0 b5 b10 b15 b20 b25 b30 x7 vreg 0 combiner_x7"]
    shifted = ["x5", "x7", "a0", "a17", *(f"b{tap}" for tap in COMBINED_B)]
    for k, node in enumerate(shifted):
        lines += [f"nshift{k}p shift{k} {node} vreg vreg pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07",
                  f"nshift{k}n shift{k} {node} 0 0 nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07",
                  f"cw_shift{k} shift{k} 0 {{0.15f*wire_scale*cap_scale}}"]
    wires = ["x5", "x7", "a17", "edge", "ref_inj",
             *(f"a{k}" for k in range(STAGES) if k not in COMBINED_A and k != 17),
             *(f"b{k}" for k in range(STAGES) if k not in COMBINED_B)]
    for wire in wires:
        lines.append(f"cw_{wire} {wire} 0 {{0.15f*wire_scale*cap_scale}}")
    for tap in COMBINED_A:
        lines.append(f"cw_a{tap} a{tap} 0 {{0.5f*wire_scale*cap_scale}}")
    for tap in COMBINED_B:
        lines.append(f"cw_b{tap} b{tap} 0 {{0.5f*wire_scale*cap_scale}}")
    return lines


def steady_start(vreg):
    """vreg and its decoupling node at the regulator's DC level; the pass gate is
    left to the operating point, which failed at tt, -40 C when it was preset."""
    if not (math.isfinite(vreg) and 0 < vreg < 1.5):
        raise BenchError("the supply start is not a voltage")
    return {"vreg": vreg, "xreg.decouple": vreg}


def deck(corner, band, code, rising, period, enable, strength, stop, start):
    b0, b1 = band
    s1, s0 = strength
    vdd = corner.vdd
    bits = [(code >> k) & 1 for k in range(7)]
    lines = ["vdd vdd 0 {vdd}",
             "",
             "* supply chain",
             "xbias vhi vlo ibias vdd 0 bias",
             "xdac c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd 0 dac_ladder",
             "xreg vctl ibias vreg vreg vready vdd 0 regulator",
             *(f"cw_{n} {n} 0 {{0.15f*wire_scale*cap_scale}}" for n in ("vhi", "vlo", "ibias", "vctl")),
             "* the preset ring draws only leakage at the operating point, so this stands in for its current",
             "iring vreg 0 pwl(0 0.25m 0.2n 0)",
             "",
             "* logic outputs"]
    for k, bit in enumerate(bits):
        lines += [f"vc{k} c{k}_drive 0 {bit * vdd}", f"rc{k} c{k}_drive c{k} {LOGIC_RESISTANCE}"]
    for name, value in (("band0", b0), ("band1", b1), ("inj_en", enable), ("s0", s0), ("s1", s1)):
        lines += [f"v{name} {name}_drive 0 {value * vdd}", f"r{name} {name}_drive {name} {LOGIC_RESISTANCE}",
                  f"cw_{name} {name} 0 {{0.15f*wire_scale*cap_scale}}"]
    lines += ["",
              "* reference",
              reference_source(rising, period),
              "xreceiver ref_in ref_inj ref_clk vdd 0 ref_receiver",
              "cref_clk ref_clk 0 {2f*cap_scale}",
              "",
              "* injector and ring",
              "xinjector ref_inj inj_en s0 s1 band0 band1 edge marker sel0 sel1 sel2 vreg vdd 0 injector",
              "cw_marker marker 0 {0.15f*wire_scale*cap_scale}",
              *(f"cw_sel{k} sel{k} 0 {{0.15f*wire_scale*cap_scale}}" for k in range(3)),
              f"xring band0 band1 0 edge sel0 sel1 sel2 {TAPS} vreg 0 ring35",
              *tap_loads(),
              "",
              "* one travelling edge between n34 and n0, replica chain at rest for a low reference",
              benches.ring_start(0.4),
              ".ic " + " ".join(f"v(xinjector.q{k})={0.4 if k % 2 else 0}" for k in range(1, 11) if k != 6)
              + " v(edge)=0 v(xring.r34)=0.4",
              "* supply at its settled level, or the regulator rings for 20 ns after the operating point",
              ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in start.items()),
              "* a 1 Gohm shunt on every node lets the operating point under the preset ring converge when cold",
              ".options rshunt=1e9",
              STEPS.get(corner.name, STEP).lines(stop),
              ".control",
              "save " + " ".join(f"v({name})" for name in RECORDED),
              "run",
              "wrdata waves.txt " + " ".join(f"v({name})" for name in RECORDED),
              ".endc"]
    return "\n".join(lines)


def run(corner, name, text, stop, least_falls=1):
    return benches.transient(corner, name, text, COLUMNS, stop, STEPS.get(corner.name, STEP), levels=LEVELS,
                             trains=lambda waves: [("n0", falls(waves, level(waves)), least_falls)])


def level(waves):
    """Half of the settled vreg, the crossing level of ring nodes."""
    settled = waves["time"] > SETTLE
    if not np.any(settled):
        raise BenchError("the run ends before the ring settles")
    return 0.5 * float(np.mean(waves["vreg"][settled]))


def free_ring(corner, tag, band, code, vreg, slowest=1.0 / 320e6):
    """Ring frequency from a short free run, long enough for three crossings of n0
    at the slowest period expected once the start has settled. A ring slower than
    that is run again half as long again, at most twice."""
    stop = SETTLE + 1.6 * slowest
    for attempt in range(3):
        text = deck(corner, BANDS[band], code, [], 1e-9, 0, (0, 0), stop, steady_start(vreg))
        name = f"ring_{tag}_band{band}_code{code}" + (f"_longer{attempt}" if attempt else "")
        waves = run(corner, name, text, stop)
        threshold = level(waves)
        edges = np.sort(np.concatenate([falls(waves, threshold),
                                        measure.crossings(waves["time"], waves["n0"], threshold, "rising")]))
        edges = edges[edges > SETTLE]
        if edges.size >= 3:
            return 0.5 * measure.frequency(edges)
        stop = SETTLE + 1.5 * (stop - SETTLE)
    raise BenchError(f"only {edges.size} ring edges after {SETTLE * 1e9:.2f} ns in band {band} at code {code}")


def pilot(corner, label, band, code, strength, target, start):
    """Short free run from the settled supply. Returns the falling n0 edges, the
    frequency of its last PILOT_PERIODS periods and the crossing level."""
    stop = FIRST_REFERENCE + (PILOT_PERIODS + 0.5) / target
    text = deck(corner, BANDS[band], code, [], 1e-9, 0, strength, stop, start)
    waves = run(corner, f"free_{label}_code{code}", text, stop, PILOT_PERIODS + 1)
    threshold = level(waves)
    free = falls(waves, threshold)
    return free, measure.frequency(free[-1 - PILOT_PERIODS:]), threshold


def measure_end(corner, label, target, strength, middle, vregs):
    band = band_search(middle, target)["band"]
    code_a, frequency_a = MIDDLE_CODE, middle(band)["frequency"]
    code_b = TOP_CODE if frequency_a < target else 0
    frequency_b = free_ring(corner, label, band, code_b, vregs[code_b], 1.4 / target)
    code = next_code(code_a, frequency_a, code_b, frequency_b, target)
    start = steady_start(vregs[code])
    free, frequency, threshold = pilot(corner, label, band, code, strength, target, start)
    if abs(frequency / target - 1) > CODE_TOLERANCE and code not in (0, TOP_CODE):
        slope = (frequency_b - frequency_a) / (code_b - code_a)
        code_next = int(min(TOP_CODE, max(0, round(code + (target - frequency) / slope))))
        if code_next != code:
            code = code_next
            start = steady_start(vregs[code])
            free, frequency, threshold = pilot(corner, label, band, code, strength, target, start)
    return transfer(corner, label, band, code, free, frequency, threshold, strength, start)


def transfer(corner, label, band, code, pilot_falls, frequency, threshold, strength, start):
    period = 1.0 / frequency
    stage_delay = period / (2 * STAGES)
    planned = plan_reference(pilot_falls, period, stage_delay, RECEIVER_GUESS, FIRST_REFERENCE)
    stop = last_reading(planned, period, stage_delay)

    # the free run takes the planned reference with injection off, places the injections on its own
    # falls and is the baseline of every correction
    text = deck(corner, BANDS[band], code, planned, period, 0, strength, stop, start)
    free = falls(run(corner, f"free_{label}", text, stop), threshold)
    rising = plan_reference(free, period, stage_delay, RECEIVER_GUESS, FIRST_REFERENCE)
    if rising[-1] > planned[-1] + 0.1 * period:
        raise BenchError(f"{label}: the placed edges run {1e12 * (rising[-1] - planned[-1]):.0f} ps late of the plan")
    text = deck(corner, BANDS[band], code, rising, period, 1, strength, stop, start)
    waves = run(corner, f"injection_{label}", text, stop)
    injected = falls(waves, threshold)
    reference = measure.crossings(waves["time"], waves["ref_in"], 0.5 * corner.vdd, "rising")
    if reference.size != len(rising):
        raise BenchError(f"{label}: {reference.size} reference edges, {len(rising)} placed")
    receiver_out = measure.crossings(waves["time"], waves["ref_inj"], 0.5 * corner.vdd, "rising")
    if receiver_out.size != reference.size:
        raise BenchError(f"{label}: the receiver passed {receiver_out.size} of {reference.size} edges")
    receiver = float(np.mean(receiver_out - reference))
    span = free[(free > reference[0]) & (free < reference[-1])]
    period = (span[-1] - span[0]) / (span.size - 1)
    stage_delay = period / (2 * STAGES)
    errors, corrections = benches.single_injections(reference, free, injected, 1 / period)
    curve = benches.injection_curve(errors, corrections, stage_delay)
    curve["null_offset"] = curve["null"] - receiver - benches.NULL_FIXED_STAGES * stage_delay
    figures = {
        "ring_mhz": 1e-6 / period, "band": band, "code": code, "stage_delay_ps": stage_delay * 1e12,
        **{name[:-len(f"_{label}")]: value for name, value in benches.injector_figures(curve, label).items()},
        "slope_early": curve["early_slope"], "slope_late": curve["late_slope"],
        "saturation_early_ps": curve["most_delay"] * 1e12, "saturation_late_ps": -curve["most_advance"] * 1e12,
        "null_ps": curve["null"] * 1e12, "receiver_ps": receiver * 1e12, "injections": len(rising),
    }
    with open(corner.folder / f"transfer_{label}.txt", "w") as table:
        table.write("error_ps correction_ps\n")
        for x, y in zip(curve["errors"], curve["corrections"]):
            table.write(f"{(x - curve['null']) * 1e12:.3f} {y * 1e12:.3f}\n")
    return figures


def main():
    # signoff runs both temperatures side by side, so each takes one ngspice run at a time
    benches.RUN_SLOTS = threading.BoundedSemaphore(1)
    try:
        corner = benches.Corner.from_environment()
        vregs = regulator_levels(corner, ladder_levels(corner))

        @functools.lru_cache(maxsize=None)
        def middle(band):
            return {"band": band, "frequency": free_ring(corner, "mid", band, MIDDLE_CODE, vregs[MIDDLE_CODE])}

        for label, target, strength in ENDS:
            for name, value in measure_end(corner, label, 2 * target, strength, middle, vregs).items():
                print(f"{name}_{label} = {value:.6g}", flush=True)
    except (BenchError, measure.WaveformError) as error:
        print(f"injector bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {sum(benches.RUN_CPU.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
