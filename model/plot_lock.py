import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import benches, measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the lock transient of a transistor loop run.")
    parser.add_argument("run", help="signoff sim folder of bench loop")
    parser.add_argument("picture", help="PNG to write")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.run) / "spec" / "loop" / arguments.corner
    waves = measure.read_wrdata(folder / "loop" / "waves.txt", ("ref_in", "n0", "clk_out", "supply", "vreg", "early"))
    summary = json.loads((folder / "loop" / "summary.json").read_text())
    time = waves["time"]
    references, _, _, errors, counts = benches.loop_edges(waves, summary["vdd"], summary["null"])

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    top.plot(1e9 * references, 1e12 * errors, "o-")
    top.axhline(1e12 * summary["bound"], color="grey", linestyle="--")
    top.axhline(-1e12 * summary["bound"], color="grey", linestyle="--")
    top.axvline(1e9 * references[summary["step_cycle"]], color="tab:red", linestyle=":")
    top.set_ylabel("phase error (ps)")
    middle.step(1e9 * references[:-1], counts, where="post")
    middle.set_ylabel("edges per cycle")
    middle.set_ylim(0, 16)
    bottom.plot(1e9 * time, 1e3 * waves["vreg"])
    bottom.set_ylabel("vreg (mV)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"transistor loop, 280 MHz x14, {arguments.corner} (schematic)")
    figure.tight_layout()
    figure.savefig(arguments.picture, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
