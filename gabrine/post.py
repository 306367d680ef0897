"""Figures of the whole-converter benches, read from an ngspice run.

Run after a deck as `python3 -m gabrine.post BENCH`, from the project root, with
SIGNOFF_DIR naming the run folder and SIGNOFF_VDD and SIGNOFF_FCLK set.
"""

import os
import subprocess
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

CODE_COLUMNS = ("v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(valid)")
# the replay word's order, most significant first
ENCODER_INPUTS = ("v(pd)", "v(clk_logic)", *(f"v(therm{bit})" for bit in range(14, -1, -1)))
REPLAY_IMAGE = "build/rtl/gabrine_encoder_replay.vvp"


class Run:
    columns = CODE_COLUMNS

    def __init__(self, bench, folder, vdd, fclk, root="."):
        self.bench = bench
        self.period = 1.0 / fclk
        self.vdd = vdd
        self.params = read_deck_params((Path(root) / "benches" / f"{bench}.spice").read_text())
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise MeasureError(f"no ngspice log at {log}")
        self.record = read_tables(log.read_text(errors="replace"))
        for name in self.columns:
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
        for name in CODE_COLUMNS:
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
        # an edge that lands on a bound within rounding counts as inside
        first = int(np.ceil((start - self.param("tclock0")) / self.period - 1e-6))
        last = int(np.floor((stop - self.param("tclock0")) / self.period + 1e-6))
        if last < first:
            raise MeasureError(f"no clock edge between {start:g} and {stop:g}")
        return first, last


class ReplayRun(Run):
    """A run that printed the encoder's inputs, replayed through the encoder RTL in Icarus."""

    columns = ENCODER_INPUTS

    def __init__(self, bench, folder, vdd, fclk, root=".", image=None):
        super().__init__(bench, folder, vdd, fclk, root)
        self.folder = Path(folder)
        self.image = Path(image) if image else Path(root) / REPLAY_IMAGE
        self.check_captures()
        self.replay()

    def check_captures(self):
        if not np.any(np.diff((self.record["v(clk_logic)"] > 0.5 * self.vdd).astype(int)) < 0):
            raise MeasureError("clk_logic never falls in the printed record")

    def replay(self):
        if not self.image.is_file():
            raise MeasureError(f"no replay image at {self.image} (make rtl)")
        stamps, words = self.input_words()
        inputs = self.folder / "encoder_inputs.txt"
        outputs = self.folder / "encoder_outputs.txt"
        inputs.write_text("".join(f"{stamp} {word}\n" for stamp, word in zip(stamps, words)))
        outputs.unlink(missing_ok=True)
        try:
            result = subprocess.run(["vvp", "-n", str(self.image), f"+inputs={inputs}", f"+outputs={outputs}"],
                                    capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(f"the encoder replay did not run: {error}") from None
        if result.returncode != 0 or "replay error" in result.stdout or not outputs.is_file():
            raise MeasureError(f"the encoder replay failed: {(result.stdout + result.stderr).strip()}")
        lines = outputs.read_text().splitlines()
        if not lines or lines[-1] != "end":
            raise MeasureError("the encoder replay stopped before the end of its inputs")
        times, values = [], []
        for line in lines[:-1]:
            fields = line.split()
            if len(fields) != 3 or len(fields[2]) != 4:
                raise MeasureError(f"unreadable replay output line {line!r}")
            times.append(int(fields[0]) * 1e-12)
            values.append((fields[1], fields[2]))
        self.output_times = np.array(times)
        self.output_values = values

    def input_words(self):
        """Input words at each threshold crossing, as the adc_bridge of d_cosim would see them.

        Each line changes where it crosses vdd/2, interpolated between printed points, so a
        late decision and the clock fall are taken in the order in which they cross.
        """
        time = self.record["time"]
        threshold = 0.5 * self.vdd
        bits = np.stack([self.record[name] > threshold for name in ENCODER_INPUTS], axis=1)
        events = []
        for column, name in enumerate(ENCODER_INPUTS):
            values = self.record[name]
            for row in np.nonzero(bits[1:, column] != bits[:-1, column])[0]:
                share = (threshold - values[row]) / (values[row + 1] - values[row])
                crossing = time[row] + share * (time[row + 1] - time[row])
                events.append((int(np.rint(crossing * 1e12)), column, bool(bits[row + 1, column])))
        events.sort()
        word = bits[0].copy()
        stamps, words = [int(np.rint(time[0] * 1e12))], ["".join("1" if bit else "0" for bit in word)]
        for stamp, column, level in events:
            word[column] = level
            text = "".join("1" if bit else "0" for bit in word)
            if stamp <= stamps[-1]:
                # crossings in the same picosecond reach the encoder together
                stamps[-1], words[-1] = max(stamp, stamps[-1]), text
            else:
                stamps.append(stamp)
                words.append(text)
        return np.array(stamps, dtype=np.int64), words

    def bits_at(self, times):
        """Codes and valid of the replayed encoder at the given times."""
        if np.any(times > self.record["time"][-1]):
            raise MeasureError("a code is read outside the printed record")
        places = np.searchsorted(self.output_times, times, side="right") - 1
        if np.any(places < 0):
            raise MeasureError("a code is read before the replayed encoder has any output")
        codes, valid = [], []
        for place in places:
            flag, code = self.output_values[place]
            if flag not in ("0", "1") or any(bit not in "01" for bit in code):
                raise MeasureError(f"the replayed encoder shows valid {flag} code {code} where it is read")
            codes.append(int(code, 2))
            valid.append(flag == "1")
        return np.array(codes, dtype=int), np.array(valid, dtype=bool)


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
    edges, codes, valid = run.conversions(first, last)
    if not valid.all():
        raise MeasureError(f"{np.count_nonzero(~valid)} ramp conversions without valid")
    # a ramp that is fast past both ends gives a histogram only where it is slow,
    # so the transitions into code 1 and out of code 14 must lie there
    if "tslow" in run.params:
        slow = (start + run.param("tfast"), start + run.param("tfast") + run.param("tslow"))
        rising = np.nonzero(codes >= 1)[0]
        falling = np.nonzero(codes <= CODES - 2)[0]
        if codes.min() == 0 and codes.max() == CODES - 1:
            bounds = edges[rising[0]], edges[falling[-1]]
            if bounds[0] < slow[0] or bounds[1] > slow[1]:
                raise MeasureError("a transition at the range's end lies on the fast part of the ramp")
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
        # the row takes the bound, so that a code wider than 0.5 LSB cannot read 0.5
        "dnl_lsb": result.dnl_bound,
        "dnl_histogram_lsb": result.worst_dnl,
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
    return {"sndr_db": ratio, "enob": enob, "routed_disagreements": routed_disagreements(run, first, first + samples - 1)}


def routed_disagreements(run, first, last):
    """Conversions whose code or valid at the routed encoder's pins differs from the RTL replay."""
    for name in CODE_COLUMNS:
        if name not in run.record:
            raise MeasureError(f"the log has no column {name} of the routed encoder")
    edges = np.array([run.edge(n) for n in range(first, last + 1)])
    reads = edges + (LATENCY + READ_PHASE) * run.period
    replayed = run.bits_at(reads)
    routed = Run.bits_at(run, reads)
    return int(np.count_nonzero((replayed[0] != routed[0]) | (replayed[1] != routed[1])))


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
REPLAYED = {"adc_function", "adc_ramp", "adc_ramp_fine", "adc_dynamic", "adc_wakeup"}


def show_codes(folder):
    """Print each staircase level of an adc_function run with the codes read there."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    fclk = float(os.environ.get("SIGNOFF_FCLK", "100e6"))
    run = ReplayRun("adc_function", folder, vdd, fclk)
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
            kind = ReplayRun if argv[0] in REPLAYED else Run
            figures = BENCHES[argv[0]](kind(argv[0], folder, vdd, fclk))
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
