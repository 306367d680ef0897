"""Datasheet plots from the run folders of a signoff run.

python3 -m gabrine.plots RUNS OUTPUT, where RUNS is build/signoff/gabrine/spec
(or a signoff sim folder's spec) and OUTPUT the folder for the PNG files.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import MeasureError, ramp_linearity  # noqa: E402
from .post import ReplayRun, ramp_codes, wakeup_record  # noqa: E402

# supply and clock of the corners in signoff/gabrine.limits.toml
CORNERS = {"tt": 1.8, "ss_hot": 1.62, "ss_cold": 1.62, "ff_hot": 1.98}
FCLK = 100e6


def ramp_dnl(runs, output):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    drawn = 0
    for corner, vdd in CORNERS.items():
        folder = runs / "adc_ramp" / f"{corner}_sample_1"
        if not (folder / "run.log").is_file():
            continue
        result = ramp_linearity(ramp_codes(ReplayRun("adc_ramp", folder, vdd, FCLK)))
        axis.plot(np.arange(1, 15), result.dnl, marker="o", label=corner)
        drawn += 1
    if not drawn:
        raise MeasureError("no adc_ramp runs to plot")
    axis.axhline(0.5, color="grey", linestyle="--")
    axis.axhline(-0.5, color="grey", linestyle="--")
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title("DNL, slow ramp, mismatch sample 1")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "dnl.png", dpi=100)


def wakeup(runs, output):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    drawn = 0
    for vin in ("0.925", "1.1", "1.325"):
        folder = runs / "adc_wakeup" / f"ss_hot_vin_{vin}"
        if not (folder / "run.log").is_file():
            continue
        run = ReplayRun("adc_wakeup", folder, CORNERS["ss_hot"], FCLK)
        shown, codes, valid = wakeup_record(run)
        shown = (shown - run.param("trelease")) * 1e9
        line, = axis.step(shown, codes, where="post", label=f"vin {vin} V")
        axis.plot(shown[valid], codes[valid], "o", markersize=3, color=line.get_color())
        drawn += 1
    if not drawn:
        raise MeasureError("no adc_wakeup runs at ss_hot to plot")
    axis.axvline(100, color="grey", linestyle="--")
    axis.set_xlabel("time after pd release (ns)")
    axis.set_ylabel("code (dots: valid)")
    axis.set_title("Wake-up at ss_hot")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "wakeup.png", dpi=100)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m gabrine.plots RUNS OUTPUT", file=sys.stderr)
        return 2
    runs, output = Path(argv[0]), Path(argv[1])
    output.mkdir(parents=True, exist_ok=True)
    ramp_dnl(runs, output)
    wakeup(runs, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
