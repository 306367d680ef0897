"""Converter figures from code records."""

from dataclasses import dataclass

import numpy as np

from . import CODES


class MeasureError(ValueError):
    """A figure that can't be measured; figures holds those that were, for printing."""

    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = dict(figures or {})


def _codes(codes):
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("the code record is empty or not one-dimensional")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise MeasureError("the code record holds values that are not whole codes")
    if values.min() < 0 or values.max() >= CODES:
        raise MeasureError(f"codes must lie in 0 to {CODES - 1}, got {values.min():g} to {values.max():g}")
    return values.astype(int)


@dataclass
class Linearity:
    counts: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    missing: list

    @property
    def worst_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def worst_inl(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def resolution(self):
        """One conversion more or less in a code, in LSB."""
        return float(1.0 / self.counts[1:-1].mean())

    @property
    def dnl_bound(self):
        """Largest |DNL| that the counts allow, since a code's count may be short by one conversion."""
        return self.worst_dnl + self.resolution


def missing_codes(codes):
    counts = np.bincount(_codes(codes), minlength=CODES)
    return [code for code in range(CODES) if counts[code] == 0]


def ramp_linearity(codes, minimum_per_code=8):
    """Histogram DNL and INL of codes 1 to 14 from a slow ramp that overdrives both ends.

    Codes 1 and 14 are bounded by the end codes' transitions, so a record
    without code 0 or code 15 gives no DNL at all.
    """
    values = _codes(codes)
    counts = np.bincount(values, minlength=CODES)
    for end in (0, CODES - 1):
        if counts[end] == 0:
            raise MeasureError(f"code {end} never comes, so the width of code {1 if end == 0 else CODES - 2} is unknown")
    inner = counts[1:-1].astype(float)
    average = inner.mean()
    if average < minimum_per_code:
        raise MeasureError(f"{average:.1f} conversions per code is too few for a histogram (at least {minimum_per_code})")
    dnl = inner / average - 1.0
    inl = np.cumsum(dnl) - dnl / 2
    missing = [code for code in range(CODES) if counts[code] == 0]
    return Linearity(counts, dnl, inl, missing)


def code_errors(observed, expected):
    got = _codes(observed)
    want = _codes(expected)
    if got.size != want.size:
        raise MeasureError(f"{got.size} codes observed against {want.size} expected")
    return int(np.count_nonzero(got != want))


def sndr(samples, cycles):
    """SNDR and ENOB of a coherent record with the tone in bin cycles; no window."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 8 or not np.all(np.isfinite(values)):
        raise MeasureError("a coherent record needs at least 8 finite samples")
    if not 0 < cycles < values.size / 2:
        raise MeasureError(f"tone bin {cycles} is outside 1 to {values.size // 2 - 1}")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("no signal in the tone bin")
    if rest <= 0:
        return float("inf"), float("inf")
    ratio = 10 * np.log10(signal / rest)
    return float(ratio), float((ratio - 1.76) / 6.02)


def wakeup_time(times, codes, valid, release, settled=None, tolerance=1):
    """Time from release until the output is valid and within tolerance of settled for good.

    settled defaults to the most common code of the last tenth of the record.
    Returns (wake-up time, error of the first valid code in LSB).
    """
    times = np.asarray(times, dtype=float)
    values = _codes(codes)
    flags = np.asarray(valid)
    if not (times.size == values.size == flags.size):
        raise MeasureError("times, codes and valid differ in length")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must rise")
    after = times >= release
    if not after.any():
        raise MeasureError("the record ends before the release")
    if settled is None:
        tail = values[-max(1, values.size // 10):]
        settled = int(np.bincount(tail).argmax())
    good = (flags > 0.5) & (np.abs(values - settled) <= tolerance) & after
    bad = np.nonzero(after & ~good)[0]
    if bad.size and bad[-1] == values.size - 1:
        raise MeasureError("the output is not settled at the end of the record")
    first = (bad[-1] + 1) if bad.size else np.nonzero(after)[0][0]
    valid_after = np.nonzero((flags > 0.5) & after)[0]
    first_error = abs(int(values[valid_after[0]]) - settled)
    return float(times[first] - release), first_error
