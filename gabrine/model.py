"""Parameter files and runs of the real-number model (model/gabrine_model.sv)."""

import math
import pathlib
import subprocess

SLICES = 15
POINTS = 18
PHASES = ("edge", "integrate", "decide", "reset")
TABLES = ("overdrive",) + tuple(f"{phase}_charge" for phase in PHASES) + ("decision_time",)
SLICE_KEYS = (("tap", "offset", "release", "aperture", "t0", "tau", "gain", "input_capacitance")
              + tuple(f"{table}_{point}" for table in TABLES for point in range(1, POINTS + 1)))
GLOBAL_KEYS = ("vdd", "rsource", "bus_capacitance", "integrate_span", "decide_span", "reset_span")

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "model" / "gabrine_model_bench"


class ModelError(Exception):
    pass


def check_params(params):
    for key in GLOBAL_KEYS:
        if not isinstance(params.get(key), (int, float)) or not math.isfinite(params[key]):
            raise ModelError(f"parameter {key} missing or not a number")
    for key in SLICE_KEYS:
        values = params.get(key)
        if not isinstance(values, (list, tuple)) or len(values) != SLICES:
            raise ModelError(f"parameter {key} needs {SLICES} values")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError(f"parameter {key} holds a value that is not a number")
    unknown = set(params) - set(GLOBAL_KEYS) - set(SLICE_KEYS)
    if unknown:
        raise ModelError(f"unknown parameters {sorted(unknown)}")


def write_params(path, params, comment=None):
    """Write params (global keys to numbers, per-slice keys to 15 numbers) in the model's format."""
    check_params(params)
    lines = [f"# {line}" for line in (comment or "").splitlines()]
    lines += [f"{key} {params[key]:.9g}" for key in GLOBAL_KEYS]
    for key in SLICE_KEYS:
        lines += [f"{key} {index} {value:.9g}" for index, value in enumerate(params[key], 1)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {key: [None] * SLICES for key in SLICE_KEYS}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) == 2 and words[0] in GLOBAL_KEYS:
            params[words[0]] = float(words[1])
        elif len(words) == 3 and words[0] in SLICE_KEYS and 1 <= int(words[1]) <= SLICES:
            params[words[0]][int(words[1]) - 1] = float(words[2])
        else:
            raise ModelError(f"{path}:{number}: cannot read {line!r}")
    check_params(params)
    return params


def parse_conversions(text):
    """(input, code) pairs from the bench's printout; a bench that printed none fails."""
    pairs = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["conversion"]:
            continue
        if len(words) != 5 or words[4] != "1":
            raise ModelError(f"unreadable or invalid conversion: {line!r}")
        pairs.append((float(words[2]), int(words[3])))
    if not pairs:
        raise ModelError("the model printed no conversion")
    return pairs


def run(params_path, *plusargs, bench=BENCH, timeout=600):
    """Run the model's bench image; returns its (input, code) pairs."""
    if not pathlib.Path(bench).exists():
        raise ModelError(f"{bench} is not built (make model)")
    command = [str(bench), f"+params={params_path}", *plusargs]
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0:
        raise ModelError(f"model run failed ({result.returncode}): {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse_conversions(result.stdout)
