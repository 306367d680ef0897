"""The model's parameters from the block runs' waveforms and measures."""

import math

import numpy as np
from .model import PHASES, POINTS


class FitError(ValueError):
    pass


def crossing(time, values, level, start, rising=None, stop=None):
    """First time after start (and before stop) that values cross level, linearly interpolated, or None."""
    begin = int(np.searchsorted(time, start))
    end = len(time) if stop is None else int(np.searchsorted(time, stop, side="right"))
    if end - begin < 2:
        return None
    above = values[begin:end] > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    for change in changes:
        if rising is not None and bool(above[change + 1]) != rising:
            continue
        index = begin + change
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return None


def charge_between(time, current, start, stop):
    """Integral of current from start to stop (trapezoids on the run's own points)."""
    if stop <= start:
        raise FitError(f"empty window {start:g} to {stop:g}")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points))


def charge_spread(time, current, start, stop, share=0.9):
    """Time at which the net charge from start reaches share of its total at stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    total = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(points))))
    if total[-1] == 0:
        return float(stop)
    reached = np.flatnonzero(total / total[-1] >= share)
    return float(points[reached[0]])


def fit_regeneration(overdrives, delays, vdd, gain):
    """t0 and tau of t_d = t0 + tau*ln((vdd/2)/(gain*|dv|)) by least squares in ln|dv|."""
    magnitude = np.abs(np.asarray(overdrives, dtype=float))
    delay = np.asarray(delays, dtype=float)
    if magnitude.size < 3 or magnitude.size != delay.size or np.any(magnitude <= 0) or not np.all(np.isfinite(delay)):
        raise FitError("the regeneration fit needs at least 3 finite delays at nonzero overdrive")
    if gain <= 0:
        raise FitError(f"gain {gain:g} must be positive")
    logs = np.log((vdd / 2) / (gain * magnitude))
    if np.ptp(logs) <= 0:
        raise FitError("the regeneration fit needs more than one overdrive")
    tau, t0 = np.polyfit(logs, delay, 1)
    if tau <= 0:
        raise FitError(f"delay does not fall with overdrive (tau {tau:g})")
    return float(t0), float(tau)


def slice_cycles(raw, k, levels, centre, period, vdd, first):
    """Timing, charges and delay of slice k in each characterisation cycle."""
    time = raw["time"]
    pin = raw["v(clk)"]
    current = raw[f"i(vmeter_{k})"]
    release_node = raw[f"v(xslice{k}.xcomparator_clkd)"]
    fn = raw[f"v(xslice{k}.xcomparator_fn)"]
    fp = raw[f"v(xslice{k}.xcomparator_fp)"]
    q = raw[f"v(q{k})"]
    outputs = (raw[f"v(xslice{k}.outp)"], raw[f"v(xslice{k}.outn)"])
    floor = np.minimum(fn, fp)
    half = vdd / 2
    cycles = []
    for cycle in range(first, len(levels)):
        nominal = (cycle + 0.5) * period
        edge = crossing(time, pin, half, nominal - period / 4, rising=True, stop=nominal + period / 4)
        fall = crossing(time, pin, half, nominal + period / 4, rising=False, stop=nominal + 3 * period / 4)
        if edge is None or fall is None:
            raise FitError(f"slice {k}, cycle {cycle}: no pin clock edge")
        step = (cycle + 1) * period + period / 4
        release = crossing(time, release_node, half, edge, rising=True, stop=fall)
        if release is None:
            raise FitError(f"slice {k}, cycle {cycle}: the precharge is never released")
        # far below its transition the pair can stay off, and fn and fp stay high
        integrated = crossing(time, floor, half, release, rising=False, stop=step)
        # the slice resets a clock-tree delay after the pin's falling edge, so a slow decision can
        # still come a little after that edge. The comparator's outputs rise on every decision,
        # the latch output only when the decision differs from the last one.
        late = min(step, fall + 1.5e-9)
        rises = [crossing(time, output, half, edge, rising=True, stop=late) for output in outputs]
        rises = [rise for rise in rises if rise is not None]
        if not rises:
            raise FitError(f"slice {k}, cycle {cycle}: no decision")
        decided = min(rises)
        latched = crossing(time, q, half, edge, stop=late)
        high = bool(np.interp(step, time, q) > half)
        closed = max(fall, decided + 0.5e-9)
        split = None if integrated is None else abs(float(np.interp(integrated, time, fn) - np.interp(integrated, time, fp)))
        overdrive = levels[cycle] - centre
        spread = charge_spread(time, current, decided, min(closed, decided + 1e-9)) - decided
        lead = decided - charge_spread(time, current, release, max(decided, release + 1e-12), share=0.1)
        cycles.append({
            "overdrive": overdrive,
            "release": release - edge,
            "delay": decided - edge,
            "latch": None if latched is None else latched - decided,
            "high": high,
            "split": split,
            "spread": spread,
            "lead": lead,
            "edge": charge_between(time, current, edge, release),
            "integrate": charge_between(time, current, release, max(decided, release + 1e-12)),
            "decide": charge_between(time, current, max(decided, release + 1e-12), closed),
            "reset": charge_between(time, current, closed, step),
            "reset_span": step - closed,
            "input": (charge_between(time, current, step, step + 1.5e-9) / (levels[cycle + 1] - levels[cycle])
                      if cycle + 1 < len(levels) and abs(levels[cycle + 1] - levels[cycle]) > 0.1 else None),
        })
    return cycles


def charge_tables(cycles):
    """Each phase's charge against overdrive, sorted by overdrive, one point a cycle."""
    if len(cycles) != POINTS:
        raise FitError(f"{len(cycles)} cycles for a table of {POINTS} points")
    ordered = sorted(cycles, key=lambda c: c["overdrive"])
    tables = {f"overdrive_{m}": c["overdrive"] for m, c in enumerate(ordered, 1)}
    for phase in PHASES:
        tables.update({f"{phase}_charge_{m}": c[phase] for m, c in enumerate(ordered, 1)})
    tables.update({f"decision_time_{m}": c["delay"] for m, c in enumerate(ordered, 1)})
    return tables


def slice_params(cycles, vdd, small=0.005, regeneration=(0.003, 0.13)):
    """One slice's parameters from its cycles.

    The gain is the first stage's split at the end of its integration over the overdrive, at the
    smallest overdrives, and the regeneration law is fitted where late decisions come from.
    """
    near = [c for c in cycles if abs(c["overdrive"]) <= small]
    if not near:
        raise FitError("no cycle near the transition")
    # a decision against its overdrive's sign, which history can give at ss_cold, is left out
    timed = [c for c in cycles if regeneration[0] <= abs(c["overdrive"]) <= regeneration[1]
             and c["high"] == (c["overdrive"] > 0)]
    latches = [c["latch"] for c in cycles if c["latch"] is not None]
    if not latches:
        raise FitError("the latch output never moves")
    latch = float(np.median(latches))
    for c in cycles:
        c["delay"] += latch
    release = float(np.median([c["release"] for c in cycles]))
    if any(c["split"] is None for c in near):
        raise FitError("fn and fp never fall near the transition")
    gain = float(np.median([c["split"] / abs(c["overdrive"]) for c in near]))
    t0, tau = fit_regeneration([c["overdrive"] for c in timed], [c["delay"] for c in timed], vdd, gain)
    params = {"release": release, "gain": gain, "t0": t0, "tau": tau}
    params.update(charge_tables(cycles))
    inputs = [c["input"] for c in cycles if c["input"] is not None]
    if not inputs:
        raise FitError("no input step to read the input capacitance from")
    params["input_capacitance"] = float(np.median(inputs))
    spreads = [c["spread"] for c in cycles if c["spread"] is not None and abs(c["decide"]) > 3e-15]
    if not spreads:
        raise FitError("no decision draws enough charge to time it")
    params["decide_span"] = float(max(50e-12, np.median(spreads)))
    leads = [c["lead"] for c in cycles if c["integrate"] > 3e-15]
    if not leads:
        raise FitError("no cycle draws enough charge before its decision to time it")
    params["integrate_span"] = float(max(50e-12, np.median(leads)))
    params["reset_span"] = float(np.median([c["reset_span"] for c in cycles]))
    return params


def check_finite(params):
    for key, value in params.items():
        values = value if isinstance(value, (list, tuple)) else [value]
        if not all(isinstance(v, float) and math.isfinite(v) for v in values):
            raise FitError(f"parameter {key} is not finite")
