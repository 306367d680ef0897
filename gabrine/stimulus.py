"""Input waveforms for the converter benches, as ngspice PWL points."""

import math

import numpy as np

VREFL = 0.7
LSB = 0.05


def code_centre(code, vrefl=VREFL, lsb=LSB):
    return vrefl + (code + 0.5) * lsb


def staircase(codes, start, hold, edge, vrefl=VREFL, lsb=LSB):
    """Levels at the centres of the given codes, each held for hold seconds."""
    level = code_centre(codes[0], vrefl, lsb)
    points = [(0.0, level), (start, level)]
    time = start
    for code in codes[1:]:
        time += hold
        points.append((time, level))
        level = code_centre(code, vrefl, lsb)
        points.append((time + edge, level))
    points.append((time + hold, level))
    return points


def ramp(v_start, v_stop, start, duration):
    return [(0.0, v_start), (start, v_start), (start + duration, v_stop)]


def coherent_tone(fs, samples, near=0.5):
    """Tone frequency with an odd, coprime number of cycles in the record, closest below near * fs."""
    if samples < 4:
        raise ValueError("a coherent record needs at least 4 samples")
    cycles = int(near * samples)
    while cycles > 0 and (cycles % 2 == 0 or math.gcd(cycles, samples) != 1 or cycles >= samples / 2):
        cycles -= 1
    if cycles == 0:
        raise ValueError(f"no odd coprime cycle count below {near} of {samples} samples")
    return fs * cycles / samples, cycles


def seeded_pwl(seed, count, step, sigma, mean=0.0, edge=None):
    """Gaussian levels held for step seconds, the same for the same seed."""
    rng = np.random.default_rng(seed)
    levels = mean + sigma * rng.standard_normal(count)
    edge = step / 10 if edge is None else edge
    points = [(0.0, levels[0])]
    for index in range(1, count):
        time = index * step
        points.append((time - edge, levels[index - 1]))
        points.append((time, levels[index]))
    return points


def pwl_text(points):
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 <= t0:
            raise ValueError(f"PWL times must rise, got {t0} then {t1}")
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"
