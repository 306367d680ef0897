"""Figures of the whole-converter benches, read from an ngspice run.

Run after a deck as `python3 -m gabrine.post BENCH`, from the project root, with
SIGNOFF_DIR naming the run folder and SIGNOFF_VDD and SIGNOFF_FCLK set.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import CODES
from .measure import MeasureError, code_errors, missing_codes, ramp_linearity, sndr, wakeup_time
from .spicelog import read_deck_params, read_tables
from .stimulus import LSB, VREFL, code_centre

# codes are read this far into the cycle after the edge that registers them
READ_PHASE = 0.7
LATENCY = 2


class Run:
    def __init__(self, bench, folder, vdd, fclk, root="."):
        self.bench = bench
        self.period = 1.0 / fclk
        self.vdd = vdd
        self.params = read_deck_params((Path(root) / "benches" / f"{bench}.spice").read_text())
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise MeasureError(f"no ngspice log at {log}")
        self.record = read_tables(log.read_text(errors="replace"))
        for name in ("v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(valid)"):
            if name not in self.record:
                raise MeasureError(f"the log has no column {name}")

    def param(self, name):
        if name not in self.params:
            raise MeasureError(f"deck {self.bench} sets no numeric .param {name}")
        return self.params[name]

    def edge(self, index):
        return self.param("tclock0") + index * self.period

    def bits_at(self, times):
        """Codes and valid at the given times, from the nearest printed point."""
        clock = self.record["time"]
        places = np.searchsorted(clock, times)
        places = np.clip(places, 1, clock.size - 1)
        nearer = np.where(np.abs(clock[places - 1] - times) < np.abs(clock[places] - times), places - 1, places)
        if np.any(np.abs(clock[nearer] - times) > 0.26 * self.period):
            raise MeasureError("a code is read outside the printed record")
        levels = []
        for name in ("v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(valid)"):
            values = self.record[name][nearer] / self.vdd
            if np.any((values > 0.1) & (values < 0.9)):
                raise MeasureError(f"{name} is between levels where it is read")
            levels.append(values > 0.5)
        codes = levels[0] * 1 + levels[1] * 2 + levels[2] * 4 + levels[3] * 8
        return codes.astype(int), levels[4]

    def conversions(self, first, last):
        """Codes of the conversions sampled on pin edges first to last."""
        edges = np.array([self.edge(n) for n in range(first, last + 1)])
        reads = edges + (LATENCY + READ_PHASE) * self.period
        codes, valid = self.bits_at(reads)
        return edges, codes, valid

    def edges_between(self, start, stop):
        first = int(np.ceil((start - self.param("tclock0")) / self.period))
        last = int(np.floor((stop - self.param("tclock0")) / self.period))
        if last < first:
            raise MeasureError(f"no clock edge between {start:g} and {stop:g}")
        return first, last


def staircase(run):
    """Level, codes and valid of the conversions sampled on each staircase level."""
    start, hold, edge = run.param("tstart"), run.param("thold"), run.param("tedge")
    for level in range(CODES):
        begin = start + level * hold + edge
        first, last = run.edges_between(begin, start + (level + 1) * hold - 0.5 * run.period)
        _, codes, valid = run.conversions(first, last)
        yield level, codes, valid


def function(run):
    expected, observed = [], []
    # every conversion sampled after the source edge is checked, the first one too,
    # so that a latency other than LATENCY shows up at each level change
    for level, codes, valid in staircase(run):
        # a conversion without valid counts as wrong
        observed.extend(np.where(valid, codes, (level + 1) % CODES))
        expected.extend([level] * codes.size)
    return {"code_errors": code_errors(observed, expected), "checked_codes": len(expected)}


def ramp_codes(run):
    start = run.param("tstart")
    first, last = run.edges_between(start, start + run.param("tramp"))
    _, codes, valid = run.conversions(first, last)
    if not valid.all():
        raise MeasureError(f"{np.count_nonzero(~valid)} ramp conversions without valid")
    return codes


def ramp(run):
    # the end codes must be wide enough to hold the end transitions with offset
    if run.param("vstart") > VREFL - 2 * LSB or run.param("vstop") < VREFL + (CODES + 2) * LSB:
        raise MeasureError("the ramp must run at least 2 LSB past both ends of the range")
    codes = ramp_codes(run)
    found = {"missing_codes": len(missing_codes(codes)), "conversions": codes.size}
    try:
        result = ramp_linearity(codes)
    except MeasureError as error:
        raise MeasureError(str(error), found) from None
    return {
        "dnl_lsb": result.worst_dnl,
        "dnl_resolution_lsb": result.resolution,
        "inl_lsb": result.worst_inl,
        **found,
    }


def wakeup_record(run):
    """Times at which each conversion's code reaches the pins, with the codes and valid."""
    release = run.param("trelease")
    first, last = run.edges_between(release - 2 * run.period, run.record["time"][-1] - (LATENCY + 1) * run.period)
    edges, codes, valid = run.conversions(first, last)
    return edges + LATENCY * run.period, codes, valid


def wakeup(run):
    shown, codes, valid = wakeup_record(run)
    wake, first_error = wakeup_time(shown, codes, valid, run.param("trelease"))
    return {"wakeup_ns": wake * 1e9, "first_valid_error_lsb": first_error}


def dynamic(run):
    first, _ = run.edges_between(run.param("tsettle"), run.param("tsettle") + run.period)
    samples = int(run.param("samples"))
    cycles = int(run.param("cycles"))
    _, codes, valid = run.conversions(first, first + samples - 1)
    if not valid.all():
        raise MeasureError("tone conversions without valid")
    ratio, enob = sndr(codes, cycles)
    return {"sndr_db": ratio, "enob": enob}


def ladder_settling(folder, tolerance=0.01):
    """Time from power-down release until every tap stays within tolerance of its final value."""
    params = read_deck_params(Path("benches/chk_ladder.spice").read_text())
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"no ngspice log at {log}")
    record = read_tables(log.read_text(errors="replace"))
    time = record["time"]
    release = params["trelease"]
    if time[-1] < release + 100e-9:
        raise MeasureError("the record ends less than 100 ns after the release")
    worst, worst_tap = 0.0, 0
    for tap in range(1, CODES):
        name = f"v(tap{tap})"
        if name not in record:
            raise MeasureError(f"the log has no column {name}")
        wave = record[name]
        outside = np.nonzero((np.abs(wave - wave[-1]) > tolerance) & (time >= release))[0]
        if outside.size and time[outside[-1]] > time[-1] - 50e-9:
            raise MeasureError(f"tap {tap} is not settled 50 ns before the end of the record")
        settle = (time[outside[-1] + 1] - release) if outside.size else 0.0
        if settle > worst:
            worst, worst_tap = settle, tap
    return {"settle_ns": worst * 1e9, "slowest_tap": worst_tap}


BENCHES = {"adc_function": function, "adc_ramp": ramp, "adc_ramp_fine": ramp, "adc_wakeup": wakeup,
           "adc_dynamic": dynamic}


def show_codes(folder):
    """Print each staircase level of an adc_function run with the codes read there."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    fclk = float(os.environ.get("SIGNOFF_FCLK", "100e6"))
    run = Run("adc_function", folder, vdd, fclk)
    print("level  vin (V)  codes (valid ones)")
    for level, codes, valid in staircase(run):
        shown = " ".join(str(code) if flag else "-" for code, flag in zip(codes, valid))
        print(f"{level:5d}  {code_centre(level):7.3f}  {shown}")
    return 0


def main(argv):
    if len(argv) == 3 and argv[:2] == ["adc_function", "--codes"]:
        return show_codes(argv[2])
    if len(argv) != 1 or argv[0] not in [*BENCHES, "chk_ladder"]:
        print(f"usage: python3 -m gabrine.post {{{','.join([*BENCHES, 'chk_ladder'])}}}", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        fclk = float(os.environ["SIGNOFF_FCLK"])
    except (KeyError, ValueError) as error:
        print(f"post: SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_FCLK must be set ({error})", file=sys.stderr)
        return 2
    try:
        if argv[0] == "chk_ladder":
            figures = ladder_settling(folder)
        else:
            figures = BENCHES[argv[0]](Run(argv[0], folder, vdd, fclk))
    except MeasureError as error:
        show(error.figures)
        print(f"post: {argv[0]}: {error}", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"post: {argv[0]}: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
