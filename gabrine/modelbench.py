"""Command benches of the real-number model: block runs at the corner, then the model.

    python3 -m gabrine.modelbench match|tone|linearity

Run by signoff in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the
corner's parameters set. Every deck is typed out into SIGNOFF_DIR and simulated there, so nothing
is shared between benches or runs.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

from . import measure, model, modeldecks, modelfit, spicelog, spiceraw, stimulus
from .model import SLICES

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = ROOT / "analog" / "gabrine_core.spice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# model_match: each tap's window and step on the model's fine staircase
MATCH_WINDOW = 0.025
MATCH_STEP = 0.00025

# model_linearity: 2 LSB past each end, 200 conversions per LSB
RAMP_OVERDRIVE = 2
RAMP_PER_LSB = 200

# model_tone: coherent record just below Nyquist, full scale
TONE_SAMPLES = 1024


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self, environ=os.environ):
        try:
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.fclk = float(environ["SIGNOFF_FCLK"])
            self.rsource = float(environ["SIGNOFF_RSOURCE"])
            self.vrefl = float(environ["SIGNOFF_VREFL"])
            self.vrefh = float(environ["SIGNOFF_VREFH"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"corner environment incomplete: {error}") from error
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.lsb = (self.vrefh - self.vrefl) / 16
        self.period = 1 / self.fclk


def simulate(folder, name, deck, timeout=1800):
    """Run one deck in folder; returns its log text, or raises on any failure."""
    path = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    path.write_text(deck)
    start = time.time()
    result = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    text = log.read_text() if log.exists() else ""
    print(f"{name}: ngspice took {time.time() - start:.0f} s", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}\n{text[-3000:]}{result.stderr[-2000:]}")
    for line in text.splitlines():
        if re.search(r"\berror\b|simulation interrupted|failed", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()}")
    return text


def values_of(text, names, deck):
    found = spicelog.read_values(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


def core_wire():
    """The vin bus wire of the core, from its netlist."""
    for line in CORE.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() == "cvin":
            return spicelog.spice_number(words[3])
    raise BenchError(f"{CORE}: no cvin line")


def characterise(corner, pool, extra=None):
    """Ladder, offset and slice runs; returns the model's parameters."""
    folder = corner.folder
    ladder = pool.submit(simulate, folder, "ladder", modeldecks.ladder_deck(corner.header, corner.netlist))
    offsets = pool.submit(simulate, folder, "offsets", modeldecks.offset_deck(corner.header, corner.netlist))
    taps = values_of(ladder.result(), [f"tap{k}" for k in range(1, SLICES + 1)], "ladder")
    transitions = values_of(offsets.result(), [f"transition{k}" for k in range(1, SLICES + 1)], "offsets")
    limit = (2 ** modeldecks.OFFSET_BITS - 1) * modeldecks.OFFSET_SPAN * 2 ** (1 - modeldecks.OFFSET_BITS)
    for k, transition in enumerate(transitions, 1):
        low = corner.vrefl + k * corner.lsb - modeldecks.OFFSET_SPAN
        if not low + 0.5 * limit / 2 ** modeldecks.OFFSET_BITS < transition < low + limit:
            raise BenchError(f"offsets: transition of slice {k} at {transition:.4f} V is outside the search window")

    raw = folder / "slices.raw"
    slices = pool.submit(simulate, folder, "slices",
                         modeldecks.slice_deck(corner.header, corner.netlist, transitions, raw.name))
    apertures = pool.submit(simulate, folder, "apertures",
                            modeldecks.aperture_deck(corner.header, corner.netlist, transitions))
    slices.result()
    found = values_of(apertures.result(), [f"aperture{k}" for k in range(1, SLICES + 1)], "apertures")
    finest = modeldecks.APERTURE_SPAN * 2 ** (1 - modeldecks.APERTURE_BITS)
    for k, aperture in enumerate(found, 1):
        if not finest / 2 < aperture < 2 * modeldecks.APERTURE_SPAN - 1.5 * finest:
            raise BenchError(f"apertures: slice {k} reads its input at {aperture:g} s, outside the search")
    vectors = spiceraw.read_raw(raw)
    per_slice = []
    for k in range(1, SLICES + 1):
        levels = modeldecks.slice_levels(transitions[k - 1])
        cycles = modelfit.slice_cycles(vectors, k, levels, transitions[k - 1], corner.period, corner.vdd,
                                       modeldecks.SLICE_SETTLE)
        try:
            per_slice.append(modelfit.slice_params(cycles, corner.vdd))
        except modelfit.FitError as error:
            raise BenchError(f"slice {k}: {error}") from error

    params = {"vdd": corner.vdd, "rsource": corner.rsource, "bus_capacitance": core_wire(),
              "integrate_span": float(np.median([p["integrate_span"] for p in per_slice])),
              "decide_span": float(np.median([p["decide_span"] for p in per_slice])),
              "reset_span": float(np.median([p["reset_span"] for p in per_slice])),
              "tap": taps, "offset": [t - v for t, v in zip(transitions, taps)],
              "aperture": [a + finest / 2 + modeldecks.APERTURE_LAG for a in found]}
    for key in model.SLICE_KEYS:
        if key not in params:
            params[key] = [p[key] for p in per_slice]
    modelfit.check_finite(params)
    return params


def write_model_params(corner, params):
    path = corner.folder / "model.params"
    sample = f", mismatch seed {corner.seed}" if corner.seed else ", no mismatch"
    model.write_params(path, params, f"written by gabrine.modelbench at {corner.name}{sample}\n"
                                     "from the ladder, offsets and slices decks in this folder")
    return path


def model_transitions(params_path, taps, lsb, folder):
    """Each slice's transition on the model, from a fine staircase across every tap."""
    steps = int(round(2 * MATCH_WINDOW / MATCH_STEP))
    levels = []
    for tap in taps:
        levels += [tap - MATCH_WINDOW + MATCH_STEP * n for n in range(steps + 1)]
    levels_path = folder / "match.levels"
    levels_path.write_text("".join(f"{level:.6f}\n" for level in levels))
    pairs = model.run(params_path, f"+levels={levels_path}")
    if len(pairs) != len(levels):
        raise BenchError(f"the model gave {len(pairs)} conversions for {len(levels)} levels")
    return staircase_transitions([code for _, code in pairs], levels, steps + 1)


def staircase_transitions(codes, levels, per_tap):
    """Midpoint between the last level below code k and the first at or above it, in tap k's window."""
    found = []
    for k in range(1, len(codes) // per_tap + 1):
        window = codes[(k - 1) * per_tap:k * per_tap]
        window_levels = levels[(k - 1) * per_tap:k * per_tap]
        above = [code >= k for code in window]
        if above[0] or not above[-1]:
            raise BenchError(f"the transition to code {k} lies outside its window")
        first = above.index(True)
        found.append((window_levels[first - 1] + window_levels[first]) / 2)
    return found


def match(corner, pool):
    core = pool.submit(simulate, corner.folder, "core",
                       modeldecks.core_deck(corner.header, corner.netlist, str(CORE)), 3600)
    params = characterise(corner, pool)
    params_path = write_model_params(corner, params)
    predicted = model_transitions(params_path, params["tap"], corner.lsb, corner.folder)

    text = core.result()
    finest = modeldecks.CORE_SPAN * 2 ** (1 - modeldecks.CORE_BITS)
    steps = values_of(text, [f"steps{k}" for k in range(1, SLICES + 1)], "core")
    for k, count in enumerate(steps, 1):
        if not 0.5 < count < 2 ** modeldecks.CORE_BITS - 1.5:
            raise BenchError(f"core: the transition at tap {k} lies outside its search window")
    measured = values_of(text, [f"transition{k}" for k in range(1, SLICES + 1)], "core")
    figures = {}
    for k in range(1, SLICES + 1):
        figures[f"core_shift_mv_{k}"] = 1e3 * (measured[k - 1] - params["tap"][k - 1])
        figures[f"model_shift_mv_{k}"] = 1e3 * (predicted[k - 1] - params["tap"][k - 1])
        figures[f"transition_error_lsb_{k}"] = abs(predicted[k - 1] - measured[k - 1]) / corner.lsb
    figures["core_resolution_lsb"] = finest / corner.lsb
    figures["transition_error_lsb"] = max(figures[f"transition_error_lsb_{k}"] for k in range(1, SLICES + 1))
    return figures


def tone(corner, pool):
    params_path = write_model_params(corner, characterise(corner, pool))
    frequency, cycles = stimulus.coherent_tone(corner.fclk, TONE_SAMPLES)
    middle = (corner.vrefl + corner.vrefh) / 2
    amplitude = (corner.vrefh - corner.vrefl) / 2
    pairs = model.run(params_path, f"+tone={middle:.6f},{amplitude:.6f},{frequency:.6f},{TONE_SAMPLES}",
                      f"+period={corner.period * 1e12:.3f}")
    if len(pairs) != TONE_SAMPLES:
        raise BenchError(f"the model gave {len(pairs)} of {TONE_SAMPLES} conversions")
    ratio, enob = measure.sndr([code for _, code in pairs], cycles)
    return {"tone_mhz": frequency / 1e6, "sndr_db": ratio, "enob": enob}


def linearity(corner, pool):
    params_path = write_model_params(corner, characterise(corner, pool))
    start = corner.vrefl - RAMP_OVERDRIVE * corner.lsb
    stop = corner.vrefh + RAMP_OVERDRIVE * corner.lsb
    count = int(round((stop - start) / corner.lsb * RAMP_PER_LSB))
    pairs = model.run(params_path, f"+ramp={start:.6f},{stop:.6f},{count}", f"+period={corner.period * 1e12:.3f}")
    if len(pairs) != count:
        raise BenchError(f"the model gave {len(pairs)} of {count} conversions")
    codes = [code for _, code in pairs]
    result = measure.ramp_linearity(codes)
    return {"dnl_lsb": result.worst_dnl, "inl_lsb": result.worst_inl, "dnl_resolution_lsb": result.resolution,
            "missing_codes": len(result.missing)}


BENCHES = {"match": match, "tone": tone, "linearity": linearity}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m gabrine.modelbench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        corner = Corner()
        corner.folder.mkdir(parents=True, exist_ok=True)
        (corner.folder / ".spiceinit").write_text(SPICEINIT)
        # the transistor core runs beside the block decks; the other benches run their decks in turn
        workers = 2 if argv[0] == "match" else 1
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            figures = BENCHES[argv[0]](corner, pool)
    except (BenchError, model.ModelError, modelfit.FitError, measure.MeasureError, spiceraw.RawError,
            subprocess.TimeoutExpired, OSError) as error:
        print(f"{argv[0]} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
