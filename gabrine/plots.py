"""Datasheet plots from the run folders of a signoff run.

python3 -m gabrine.plots RUNS OUTPUT, where RUNS is build/signoff/gabrine/spec
(or a signoff sim folder's spec) and OUTPUT the folder for the PNG files. The model's
records are made again from the parameter files that the model benches left in their
folders, with the bench image of `make model`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import model, modelbench, spicelog, stimulus  # noqa: E402
from .measure import MeasureError, ramp_linearity  # noqa: E402
from .post import ReplayRun, ramp_codes, wakeup_record  # noqa: E402

# supply and clock of the corners in signoff/gabrine.limits.toml
CORNERS = {"tt": 1.8, "ss_hot": 1.62, "ss_cold": 1.62, "ff_hot": 1.98}
FCLK = 100e6
VREFL, VREFH = 0.7, 1.5
LSB = (VREFH - VREFL) / 16


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def model_params(runs, bench, folder):
    path = runs / bench / folder / "model.params"
    if not path.is_file():
        raise MeasureError(f"no {path}")
    return path


def model_ramp_dnl(params_path):
    start = VREFL - modelbench.RAMP_OVERDRIVE * LSB
    stop = VREFH + modelbench.RAMP_OVERDRIVE * LSB
    count = int(round((stop - start) / LSB * modelbench.RAMP_PER_LSB))
    pairs = model.run(params_path, f"+ramp={start:.6f},{stop:.6f},{count}", f"+period={1e12 / FCLK:.3f}")
    return ramp_linearity([code for _, code in pairs]).dnl


def ramp_dnl(runs, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    drawn = 0
    for corner, vdd in CORNERS.items():
        folder = runs / "adc_ramp" / f"{corner}_sample_1"
        if not (folder / "run.log").is_file():
            continue
        result = ramp_linearity(ramp_codes(ReplayRun("adc_ramp", folder, vdd, FCLK)))
        left.plot(np.arange(1, 15), result.dnl, marker="o", label=corner)
        drawn += 1
    if not drawn:
        raise MeasureError("no adc_ramp runs to plot")
    for corner in ("tt", "ss_cold"):
        dnl = model_ramp_dnl(model_params(runs, "model_linearity", f"{corner}_sample_1"))
        right.plot(np.arange(1, 15), dnl, marker="o", label=corner)
    left.set_title("Transistors, 12 conversions per LSB", fontsize=9)
    right.set_title("Model, 200 conversions per LSB", fontsize=9)
    for axis in (left, right):
        axis.axhline(0.5, color="grey", linestyle="--")
        axis.axhline(-0.5, color="grey", linestyle="--")
        axis.set_xlabel("code")
        axis.legend(fontsize=8)
    left.set_ylabel("DNL (LSB)")
    figure.suptitle("DNL per code, slow ramp, mismatch sample 1", fontsize=10)
    save(figure, output / "dnl.png")


def offsets(runs, output):
    figure, axis = plt.subplots(figsize=(7, 3.2))
    labels = []
    for corner in CORNERS:
        for vcm in ("0.75", "1.1", "1.45"):
            found = []
            for log in sorted((runs / "cmp_offset").glob(f"{corner}_vcm_{vcm}_sample_*/run.log")):
                values = spicelog.read_values(log.read_text())
                if "offset_mv" not in values:
                    raise MeasureError(f"{log} has no offset_mv")
                found.append(values["offset_mv"])
            if not found:
                raise MeasureError(f"no cmp_offset runs at {corner} and {vcm} V")
            place = len(labels)
            axis.plot(np.full(len(found), place), found, "o", markersize=3, alpha=0.6, color="tab:blue")
            axis.plot([place - 0.3, place + 0.3], [np.mean(found)] * 2, color="black")
            labels.append(f"{corner}\n{vcm} V\n{np.std(found, ddof=1):.1f}")
    axis.set_xticks(range(len(labels)))
    axis.set_xticklabels(labels, fontsize=7)
    axis.set_ylabel("offset (mV)")
    axis.set_title("Slice offset, 30 mismatch samples a point (bar: mean, last line: sigma in mV)", fontsize=9)
    save(figure, output / "offsets.png")


def delay(runs, output):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in ("tt", "ss_cold"):
        params = model.read_params(model_params(runs, "model_linearity", f"{corner}_sample_1"))
        overdrive = np.array([params[f"overdrive_{m}"][0] for m in range(1, model.POINTS + 1)])
        measured = np.array([params[f"decision_time_{m}"][0] for m in range(1, model.POINTS + 1)])
        line, = axis.plot(np.abs(overdrive) * 1e3, measured * 1e9, "o", label=f"{corner}, slice deck")
        span = np.logspace(np.log10(2e-3), np.log10(0.7), 60)
        law = params["t0"][0] + params["tau"][0] * np.log(params["vdd"] / 2 / (params["gain"][0] * span))
        axis.plot(span * 1e3, law * 1e9, color=line.get_color(), label=f"{corner}, regeneration law")
    axis.set_xscale("log")
    axis.set_xlabel("|overdrive| (mV)")
    axis.set_ylabel("decision after the edge (ns)")
    axis.set_title("Slice 1 (0.75 V tap), extracted, mismatch sample 1", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, output / "delay.png")


def spectrum(runs, output):
    params_path = model_params(runs, "model_tone", "tt_sample_1")
    frequency, cycles = stimulus.coherent_tone(FCLK, modelbench.TONE_SAMPLES)
    middle, amplitude = (VREFL + VREFH) / 2, (VREFH - VREFL) / 2
    pairs = model.run(params_path, f"+tone={middle:.6f},{amplitude:.6f},{frequency:.6f},{modelbench.TONE_SAMPLES}",
                      f"+period={1e12 / FCLK:.3f}")
    codes = np.array([code for _, code in pairs], dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power / power[cycles], 1e-12))
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(np.arange(power.size) * FCLK / codes.size / 1e6, power_db, linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB to the tone")
    axis.set_ylim(-80, 5)
    axis.set_title(f"Model, {frequency / 1e6:.2f} MHz full-scale tone, {codes.size} conversions, tt sample 1", fontsize=9)
    save(figure, output / "spectrum.png")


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
    save(figure, output / "wakeup.png")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m gabrine.plots RUNS OUTPUT", file=sys.stderr)
        return 2
    runs, output = Path(argv[0]), Path(argv[1])
    output.mkdir(parents=True, exist_ok=True)
    ramp_dnl(runs, output)
    offsets(runs, output)
    delay(runs, output)
    spectrum(runs, output)
    wakeup(runs, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
