import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the ring tuning points that a model bench measured.")
    parser.add_argument("parameters", help="parameters.json of a model or loop bench run")
    parser.add_argument("picture", help="PNG to write")
    parser.add_argument("--title", default="ring tuning, tt (schematic)")
    arguments = parser.parse_args(argv)

    parameters = json.loads(Path(arguments.parameters).read_text())
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for band, points in sorted(parameters["tuning"].items()):
        points = sorted(points)
        axes.plot([1e3 * vreg for vreg, _ in points], [frequency / 1e6 for _, frequency in points], "o-", label=band)
    axes.axhspan(400, 560, color="grey", alpha=0.15)
    axes.set_xlabel("vreg (mV)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(arguments.title)
    axes.legend()
    figure.tight_layout()
    figure.savefig(arguments.picture, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
