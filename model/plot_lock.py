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

from model import benches, lock_time, measure  # noqa: E402


def transistor_loop(run, picture, corner):
    folder = Path(run) / "spec" / "loop" / corner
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
    top.set_title(f"transistor loop, 280 MHz x14, {corner} (schematic)")
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


def model_lock(run, picture, corner):
    folder = Path(run) / "spec" / "model" / corner
    rows, figures, reference_hz, ratio = lock_time.trace(folder / "lock_time", Path(run) / "trace" / corner,
                                                        benches.LOGIC_STRENGTHS, benches.TRACKING_GAIN)
    time = rows["time_us"]
    after = time >= 0

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    top.plot(time[after], rows["free_mhz"][after])
    top.axhline(2 * reference_hz / 1e6, color="grey", linestyle="--")
    top.set_ylabel("free ring (MHz)")
    middle.plot(time[after], rows["error_cycles"][after])
    middle.set_ylabel("phase error (cycles)")
    bottom.step(time[after], rows["band"][after], where="post", label="band")
    bottom.step(time[after], rows["locked"][after], where="post", label="locked")
    bottom.step(time[after], rows["vreg_ready"][after], where="post", label="vreg ready")
    bottom.set_ylim(-0.2, 3.4)
    bottom.legend(loc="upper left", fontsize="small")
    bottom.set_xlabel("time from reset (us)")
    top.set_title(f"lock from reset, {reference_hz / 1e6:.0f} MHz x{ratio}, {corner} (model, lock at"
                  f" {figures['lock_us']:.2f} us)")
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the lock transient of a transistor loop run, or of the"
                                                 " model's slowest lock from reset in a model bench run.")
    parser.add_argument("run", help="signoff sim folder of bench loop, or of bench model with --model")
    parser.add_argument("picture", help="PNG to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--model", action="store_true", help="draw the model's lock from reset")
    arguments = parser.parse_args(argv)
    try:
        (model_lock if arguments.model else transistor_loop)(arguments.run, arguments.picture, arguments.corner)
    except (lock_time.LockTimeError, measure.WaveformError, OSError) as error:
        print(f"no plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
