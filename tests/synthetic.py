"""ngspice-like logs of an ideal converter, for the post scripts' known-answer tests."""

from pathlib import Path

import numpy as np

from gabrine.spicelog import read_deck_params
from gabrine.stimulus import LSB, VREFL

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ("v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(valid)")
PAGE = 56


def deck_params(bench):
    return read_deck_params((ROOT / "benches" / f"{bench}.spice").read_text())


def staircase_input(params):
    start, hold = params["tstart"], params["thold"]
    return lambda time: VREFL + (np.clip(np.floor((time - start) / hold), 0, 15) + 0.5) * LSB


def ramp_input(params):
    start, duration = params["tstart"], params["tramp"]
    if "tslow" not in params:
        return lambda time: params["vstart"] + (params["vstop"] - params["vstart"]) * np.clip((time - start) / duration, 0, 1)
    fast, slow = params["tfast"], params["tslow"]
    times = [start, start + fast, start + fast + slow, start + duration]
    levels = [params["vstart"], params["vlow"], params["vhigh"], params["vstop"]]
    return lambda time: np.interp(time, times, levels)


def converter_log(params, vin, stop, latency=2, valid_from=90e-9, period=10e-9, vdd=1.8,
                  delay=0.6e-9, step=1e-9, bits=(0, 1, 2, 3), top_code=15, columns=COLUMNS):
    """Print table of code and valid on a step grid, as ngspice writes it with interp.

    Conversion n samples vin on pin edge n; its code reaches the pins delay after
    edge n + latency. bits names the code bit printed in each code column.
    """
    times = np.arange(0.0, stop + step / 2, step)
    edges = params["tclock0"] + period * np.arange(int(stop / period) + 2)
    codes = np.clip(np.floor((vin(edges) - VREFL) / LSB), 0, top_code).astype(int)
    shown = np.searchsorted(edges + delay, times, side="right") - 1 - latency
    code = np.where(shown >= 0, codes[np.clip(shown, 0, None)], 0)
    levels = {f"v(code{k})": ((code >> bits[k]) & 1) * vdd for k in range(4)}
    levels["v(valid)"] = (times >= valid_from) * vdd

    return table_log(times, {name: levels[name] for name in columns})


def table_log(times, columns):
    """One .print table, paged and with its header repeated as ngspice writes it."""
    lines = ["Circuit: * synthetic", "", "No. of Data Rows : %d" % times.size]
    for first in range(0, times.size, PAGE):
        lines += ["", "-" * 80, "Index   time            " + "".join(f"{name:16s}" for name in columns), "-" * 80]
        for index in range(first, min(first + PAGE, times.size)):
            values = [times[index]] + [wave[index] for wave in columns.values()]
            lines.append(f"{index}\t" + "\t".join(f"{value:e}" for value in values) + "\t")
        lines.append("\f")
    return "\n".join(lines) + "\n"


def write_run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def encoder_input_log(params, vin, stop, period=10e-9, vdd=1.8, decision=1e-9, step=0.5e-9,
                      bubble=None, release=None, columns=None):
    """Print table of pd, clk_logic and the thermometer lines of an ideal core.

    The comparators decide conversion n decision after pin edge n and hold it until
    the next decision. bubble = (conversion, line) clears one line of one conversion,
    and release moves the fall of pd from the deck's trelease.
    """
    times = np.arange(0.0, stop + step / 2, step)
    edges = params["tclock0"] + period * np.arange(int(stop / period) + 2)
    levels = np.clip(np.floor((vin(edges) - VREFL) / LSB), 0, 15).astype(int)
    therm = np.arange(15)[None, :] < levels[:, None]
    if bubble is not None:
        therm[bubble[0], bubble[1]] = False

    decided = np.searchsorted(edges + decision, times, side="right") - 1
    released = times >= (params["trelease"] if release is None else release)
    waves = {"v(pd)": (~released) * vdd}
    phase = np.mod(times - params["tclock0"], period)
    waves["v(clk_logic)"] = (released & (times >= params["tclock0"]) & (phase < period / 2)) * vdd
    for line in range(15):
        waves[f"v(therm{line})"] = np.where(released & (decided >= 0), therm[np.clip(decided, 0, None), line], 0) * vdd

    names = columns if columns is not None else list(waves)
    return table_log(times, {name: waves[name] for name in names})
