"""Measurements on simulated waveforms and edge lists for the benches."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value must be 1-D of one length, not {time.shape} and {value.shape}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must have two or more points and increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level on the given edge, by linear interpolation."""
    time, value = _arrays(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _last_rises(time, value, level, cycles):
    if cycles < 1:
        raise MeasureError(f"cycles must be at least 1, not {cycles}")
    rises = crossings(time, value, level, "rise")
    if rises.size < cycles + 1:
        raise MeasureError(f"{cycles} cycles asked for and the record has {max(rises.size - 1, 0)} whole cycles")
    return rises[-(cycles + 1):]


def period(time, value, level, cycles):
    """Mean period over the last whole cycles, between rising crossings of level."""
    rises = _last_rises(time, value, level, cycles)
    return (rises[-1] - rises[0]) / cycles


def frequency(time, value, level, cycles):
    return 1.0 / period(time, value, level, cycles)


def duty_cycle(time, value, level, cycles):
    """High time as a percentage of the period over the last whole cycles."""
    rises = _last_rises(time, value, level, cycles)
    falls = crossings(time, value, level, "fall")
    high = 0.0
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling crossings in the cycle from {start:g} s")
        high += inside[0] - start
    return 100.0 * high / (rises[-1] - rises[0])


def phase_errors(reference, feedback, reference_period=None):
    """For each reference edge, the nearest feedback edge time minus its own time.

    Positive means the feedback is late. Every reference edge must have a
    feedback edge within half a reference period.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference_period is None:
        if reference.size < 2:
            raise MeasureError("two reference edges are needed to know the reference period")
        reference_period = float(np.median(np.diff(reference)))
    if reference_period <= 0 or np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasureError("edge lists must increase and the reference period must be positive")
    if feedback.size == 0:
        raise MeasureError("no feedback edges")

    # Nearest feedback edge
    index = np.searchsorted(feedback, reference)
    before = feedback[np.clip(index - 1, 0, feedback.size - 1)] - reference
    after = feedback[np.clip(index, 0, feedback.size - 1)] - reference
    errors = np.where(np.abs(before) <= np.abs(after), before, after)

    missing = np.flatnonzero(np.abs(errors) >= reference_period / 2)
    if missing.size:
        first = missing[0]
        raise MeasureError(f"reference edge {first} at {reference[first]:g} s has no feedback edge within half a period")
    return errors


def _errors(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or np.any(np.isnan(errors)):
        raise MeasureError("phase errors must be a non-empty list of numbers")
    return errors


def settle_cycles(errors, bound):
    """Index of the first reference cycle from which abs(error) stays under bound to the end."""
    errors = _errors(errors)
    outside = np.flatnonzero(np.abs(errors) >= bound)
    if outside.size and outside[-1] == errors.size - 1:
        raise MeasureError(f"the record ends with the error outside {bound:g}")
    return int(outside[-1] + 1) if outside.size else 0


def overshoot(errors):
    """Largest error of the sign opposite to the first, as a magnitude; zero where the error never crosses."""
    errors = _errors(errors)
    if errors[0] == 0:
        raise MeasureError("the first error is zero, so it has no sign to overshoot")
    return float(max(0.0, np.max(-np.sign(errors[0]) * errors)))


def final_error(errors, last=10):
    """Largest abs(error) over the last cycles of the record."""
    errors = _errors(errors)
    if errors.size < last:
        raise MeasureError(f"{last} cycles asked for and the record has {errors.size}")
    return float(np.max(np.abs(errors[-last:])))


def tone_amplitude(time, value, frequency, cycles, points_per_cycle=64):
    """Peak amplitude of the component at frequency over the last whole cycles of it."""
    time, value = _arrays(time, value)
    span = cycles / frequency
    start = time[-1] - span
    if cycles < 1 or start < time[0]:
        raise MeasureError(f"{cycles} cycles at {frequency:g} Hz do not fit in the record")

    # Uniform grid over the window
    inside = np.count_nonzero(time >= start)
    points = max(int(cycles * points_per_cycle), inside)
    grid = start + span * np.arange(points) / points
    samples = np.interp(grid, time, value)

    # The trend and the tone are fitted together, because a line fitted alone
    # over a few cycles takes up part of a sine and reads it low.
    phase = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones(points), grid - start, np.cos(phase), np.sin(phase)])
    weights = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return float(math.hypot(weights[2], weights[3]))


def spur_dbc(gain_hz_per_v, amplitude_v, f_ref):
    """Reference sideband of a narrow-band FM from a control ripple of the given amplitude."""
    if gain_hz_per_v <= 0 or amplitude_v <= 0 or f_ref <= 0:
        raise MeasureError("gain, amplitude and reference frequency must be positive")
    return 20 * math.log10(gain_hz_per_v * amplitude_v / (2 * f_ref))


def worst(values, by="max"):
    """The greatest or least of some values; with a mapping, the value and its name."""
    if by not in ("max", "min"):
        raise MeasureError(f"by must be 'max' or 'min', not {by!r}")
    named = hasattr(values, "items")
    pairs = list(values.items()) if named else list(enumerate(values))
    if not pairs:
        raise MeasureError("no values to pick from")
    if any(math.isnan(float(value)) for _, value in pairs):
        raise MeasureError(f"a value is NaN: {dict(pairs)}")
    pick = max if by == "max" else min
    name, value = pick(pairs, key=lambda pair: pair[1])
    return (value, name) if named else value
