"""Phase margin of the regulator from the supply bench's loop-gain runs.

The supply bench writes one file a code and load, the real and imaginary
parts of the return ratio against frequency. Every case must be present.
"""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

CODES = (0, 64, 127)
LOADS_UA = (100, 400)


def case_name(code, load):
    return f"code{code}_{load}ua"


def read_case(folder, code, load):
    path = Path(folder) / f"loop_gain_{case_name(code, load)}.txt"
    record = measure.read_wrdata(path, ("real", "imag"))
    return measure.loop_margins(record["time"], record["real"] + 1j * record["imag"])


def margins(folder):
    return {case_name(code, load): read_case(folder, code, load) for code in CODES for load in LOADS_UA}


def report(cases):
    lines = []
    for name, case in cases.items():
        lines.append(f"phase_margin_{name}_deg = {case.phase_margin:.6g}")
        lines.append(f"crossover_{name}_mhz = {case.crossover / 1e6:.6g}")
    name, worst = measure.least_margin(cases)
    lines.append(f"phase_margin_deg = {worst.phase_margin:.6g}")
    lines.append(f"crossover_min_mhz = {min(c.crossover for c in cases.values()) / 1e6:.6g}")
    lines.append(f"crossover_max_mhz = {max(c.crossover for c in cases.values()) / 1e6:.6g}")
    least_gain = min(c.gain_margin for c in cases.values())
    if math.isfinite(least_gain):
        lines.append(f"gain_margin_db = {least_gain:.6g}")
    return lines


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop gain: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = report(margins(folder))
    except measure.WaveformError as error:
        print(f"loop gain: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
