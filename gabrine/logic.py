"""Logic bench: the encoder inside the real-number model in Verilator, and the encoder's reset test in Icarus.

Run as `python3 -m gabrine.logic` from the project root. It remakes the images through `make logic` when a
source has moved, prints failures and unknown_outputs, and exits non-zero when a build or a run fails or a
figure can't be read.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .model import GLOBAL_KEYS, SLICE_KEYS, SLICES, write_params

LOGIC_IMAGE = Path("build/logic/obj/Vgabrine_logic_tb")
RESET_IMAGE = Path("build/logic/gabrine_encoder_reset.vvp")
TIMEOUT = 120
BUILD_TIMEOUT = 300

TAP_STEP = 0.05
VREFL = 0.7
# the testbench places its levels at least this far from every transition
LEVEL_MARGIN = 0.005
HALF_PERIOD = 5e-9
# decisions at the smallest overdrive must reach the latch this long before the falling edge
DECISION_GUARD = 1e-9

# fast slices with no charge on vin, so every transition sits at tap plus offset
SLICE_DEFAULTS = {
    "release": 0.3e-9,
    "aperture": 0.8e-9,
    "t0": 0.5e-9,
    "tau": 50e-12,
    "gain": 5.0,
    "input_capacitance": 20e-15,
}
GLOBAL_DEFAULTS = {
    "vdd": 1.8,
    "rsource": 200.0,
    "bus_capacitance": 1e-12,
    "integrate_span": 0.5e-9,
    "decide_span": 0.5e-9,
    "reset_span": 1e-9,
}


class LogicError(Exception):
    pass


class Case:
    def __init__(self, name, offsets=None, codes=0, bubble=0):
        self.name = name
        self.offsets = dict(offsets or {})
        self.codes = codes
        self.bubble = bubble

    def params(self):
        params = dict(GLOBAL_DEFAULTS)
        for key in SLICE_KEYS:
            if key == "tap":
                params[key] = [VREFL + TAP_STEP * k for k in range(1, SLICES + 1)]
            elif key == "offset":
                params[key] = [self.offsets.get(k, 0.0) for k in range(1, SLICES + 1)]
            elif key in SLICE_DEFAULTS:
                params[key] = [SLICE_DEFAULTS[key]] * SLICES
            elif key.endswith("_knee"):
                params[key] = [0.1] * SLICES
            else:
                params[key] = [0.0] * SLICES
        missing = set(GLOBAL_KEYS) - set(params)
        if missing:
            raise LogicError(f"no value for the model's keys {sorted(missing)}")
        return params

    def plusargs(self):
        return [f"+codes={self.codes}", f"+bubble={self.bubble}"]


def mismatch_offsets(sigma, seed):
    draws = np.random.default_rng(seed).normal(0.0, sigma, SLICES)
    return {k: float(draws[k - 1]) for k in range(1, SLICES + 1)}


CASES = (
    Case("every_code", codes=16),
    # slice 1 and 15 sit at the filter's ends, 4 and 10 inside
    Case("single_bubbles", {1: 0.07, 4: 0.07, 10: 0.07, 15: -0.07}, bubble=1),
    Case("double_bubbles", {2: 0.12, 3: 0.12, 6: 0.12, 7: 0.12, 13: 0.12, 14: 0.12}, bubble=2),
    Case("mismatch", mismatch_offsets(0.03, 3), bubble=1),
)


def decision_time(params, overdrive):
    """Slowest regeneration over the slices, from the clock edge to the latch (s)."""
    worst = 0.0
    for k in range(SLICES):
        magnitude = params["vdd"] / 2 / (params["gain"][k] * abs(overdrive))
        worst = max(worst, params["t0"][k] + params["tau"][k] * math.log(magnitude))
    return worst


def check_timing(params):
    slowest = decision_time(params, LEVEL_MARGIN)
    if slowest > HALF_PERIOD - DECISION_GUARD:
        raise LogicError(f"a slice decides {slowest * 1e9:.2f} ns after the edge at {LEVEL_MARGIN * 1e3:g} mV, "
                         f"too close to the falling edge for the bench's reference")


def read_figure(text, name):
    """The one whole number printed as `name = N`; none, two or a garbled one fail."""
    found = []
    for line in text.splitlines():
        if not re.match(rf"\s*{re.escape(name)}\b", line):
            continue
        match = re.fullmatch(rf"\s*{re.escape(name)} = (\d+)\s*", line)
        if not match:
            raise LogicError(f"garbled line {line!r}")
        found.append(int(match.group(1)))
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines give {name}, expected one")
    return found[0]


def run_image(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{command[0]} ran past {TIMEOUT} s") from error
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}:\n{result.stdout[-1500:]}"
                         f"{result.stderr[-1500:]}")
    return result.stdout


def read_run(text, figure):
    """The figure and the number of checks behind it; a run that checked nothing fails."""
    checks = read_figure(text, "checks")
    if checks == 0:
        raise LogicError("the run made no checks")
    return read_figure(text, figure), checks


def run_case(case, folder, image=LOGIC_IMAGE):
    params = case.params()
    check_timing(params)
    path = Path(folder) / f"{case.name}.params"
    write_params(path, params)
    text = run_image([str(image), f"+params={path}", *case.plusargs()], Path(folder) / f"{case.name}.log")
    failures, checks = read_run(text, "failures")
    mismatches = [line for line in text.splitlines() if line.startswith(("mismatch", "no valid", "codes short"))]
    return failures, checks, mismatches


def run_reset(folder, image=RESET_IMAGE):
    text = run_image(["vvp", "-n", str(image)], Path(folder) / "reset.log")
    return read_run(text, "unknown_outputs")


def build():
    """Remake the images if a source moved since they were built, so that a stale image is never judged."""
    try:
        result = subprocess.run(["make", "--no-print-directory", "logic"], capture_output=True, text=True,
                                timeout=BUILD_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"make logic ran past {BUILD_TIMEOUT} s") from error
    if result.returncode != 0:
        raise LogicError(f"make logic failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic/run"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        build()
        for image in (LOGIC_IMAGE, RESET_IMAGE):
            if not image.is_file():
                raise LogicError(f"{image} is not built (make logic)")
        failures = 0
        for case in CASES:
            count, checks, mismatches = run_case(case, folder)
            print(f"case {case.name}: {count} failing of {checks} checks")
            for line in mismatches:
                print(f"  {line}")
            failures += count
        unknown, checks = run_reset(folder)
        print(f"reset test: {unknown} unknown of {checks} output reads")
    except (LogicError, OSError, ValueError) as error:
        print(f"logic_sim: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
