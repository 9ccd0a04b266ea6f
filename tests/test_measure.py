import math

import numpy as np
import pytest

from baize import measure

PS = 1e-12
NS = 1e-9


def sine(frequency, offset=0.2, amplitude=0.5, stop=20 * NS, step=1 * PS):
    time = np.arange(0, stop, step)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time)


def pulses(period, duty, cycles, edge=20 * PS, step=1 * PS):
    """Trapezoid clock from 0 to 0.7 V that rises at every whole period."""
    corners, levels = [], []
    for index in range(cycles):
        start = index * period
        corners += [start, start + edge, start + duty * period, start + duty * period + edge]
        levels += [0, 0.7, 0.7, 0]
    time = np.arange(0, cycles * period, step)
    return time, np.interp(time, corners, levels)


# Crossings

def test_crossings_of_a_sine_at_its_offset():
    time, value = sine(1e9)
    rises = measure.crossings(time, value, 0.2, "rise")
    falls = measure.crossings(time, value, 0.2, "fall")
    assert rises[:3] == pytest.approx([1 * NS, 2 * NS, 3 * NS], abs=0.01 * PS)
    assert falls[:3] == pytest.approx([0.5 * NS, 1.5 * NS, 2.5 * NS], abs=0.01 * PS)


def test_crossings_above_the_offset():
    time, value = sine(1e9)
    rises = measure.crossings(time, value, 0.45, "rise")
    falls = measure.crossings(time, value, 0.45, "fall")
    assert rises[0] == pytest.approx(NS / 12, abs=0.05 * PS)
    assert falls[0] == pytest.approx(5 * NS / 12, abs=0.05 * PS)


def test_crossings_on_uneven_steps():
    time = np.array([0, 1, 3, 4, 7]) * PS
    value = np.array([0, 0, 1, 1, 0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([1.5 * PS])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([6.25 * PS])


def test_crossings_refuse_a_bad_edge_or_axis():
    time, value = sine(1e9)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.2, "both")
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[::-1], value, 0.2, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[:-1], value, 0.2, "rise")


# Period, frequency and duty cycle

def test_period_and_frequency_of_a_sine():
    time, value = sine(400e6, offset=0.35, amplitude=0.3)
    assert measure.period(time, value, 0.35, 5) == pytest.approx(2.5 * NS, rel=1e-5)
    assert measure.frequency(time, value, 0.35, 5) == pytest.approx(400e6, rel=1e-5)


def test_period_uses_the_last_cycles():
    time = np.arange(0, 20 * NS, 0.5 * PS)
    frequency = np.where(time < 10 * NS, 1e9, 2e9)
    phase = 2 * np.pi * np.cumsum(frequency) * 0.5 * PS
    value = np.sin(phase)
    assert measure.frequency(time, value, 0.0, 8) == pytest.approx(2e9, rel=1e-3)


def test_period_needs_enough_cycles():
    time, value = sine(1e9, stop=3.5 * NS)
    assert measure.period(time, value, 0.2, 2) == pytest.approx(NS, rel=1e-5)
    with pytest.raises(measure.MeasureError, match="3 cycles"):
        measure.period(time, value, 0.2, 3)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle_of_a_pulse_train(duty):
    time, value = pulses(1 * NS, duty, 12)
    assert measure.duty_cycle(time, value, 0.35, 10) == pytest.approx(100 * duty, abs=0.05)


def test_duty_cycle_of_a_sine_above_its_offset():
    time, value = sine(1e9)
    assert measure.duty_cycle(time, value, 0.45, 10) == pytest.approx(100 / 3, abs=0.05)


# Phase errors

REFERENCE = np.arange(1, 21) * 2.5 * NS


def test_late_feedback_reads_positive():
    errors = measure.phase_errors(REFERENCE, REFERENCE + 5 * PS)
    assert errors == pytest.approx(np.full(20, 5 * PS), abs=1e-6 * PS)


def test_early_feedback_reads_negative():
    errors = measure.phase_errors(REFERENCE, REFERENCE - 7 * PS)
    assert errors == pytest.approx(np.full(20, -7 * PS), abs=1e-6 * PS)


def test_phase_errors_follow_a_decaying_step():
    step = 200 * PS * np.exp(-np.arange(20) / 4) * np.cos(np.arange(20) / 2)
    feedback = np.concatenate([[0.3 * NS], REFERENCE + step, [60 * NS]])
    assert measure.phase_errors(REFERENCE, feedback) == pytest.approx(step, abs=1e-6 * PS)


def test_nearest_edge_within_half_a_period():
    feedback = REFERENCE + 1.2 * NS
    assert measure.phase_errors(REFERENCE, feedback) == pytest.approx(np.full(20, 1.2 * NS))
    feedback = REFERENCE + 1.3 * NS
    with pytest.raises(measure.MeasureError, match="edge 0"):
        measure.phase_errors(REFERENCE, feedback)
    errors = measure.phase_errors(REFERENCE[1:], feedback)
    assert errors == pytest.approx(np.full(19, -1.2 * NS))


def test_missing_feedback_edge_raises():
    feedback = np.delete(REFERENCE + 5 * PS, 7)
    with pytest.raises(measure.MeasureError, match="edge 7"):
        measure.phase_errors(REFERENCE, feedback)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(REFERENCE, [])


def test_given_reference_period():
    errors = measure.phase_errors([10 * NS], [10 * NS + 40 * PS], reference_period=2.5 * NS)
    assert errors == pytest.approx([40 * PS])


# Settling and final error

def test_settle_cycles():
    errors = np.array([200, -150, 90, -30, 25, 10, -5, 3, 1, 0.5]) * PS
    assert measure.settle_cycles(errors, 20 * PS) == 5
    assert measure.settle_cycles(-errors, 20 * PS) == 5


def test_settle_cycles_counts_a_late_excursion():
    errors = np.array([30, 10, -25, 5, 5, 4]) * PS
    assert measure.settle_cycles(errors, 20 * PS) == 3


def test_settle_cycles_when_always_inside():
    assert measure.settle_cycles([1 * PS, -2 * PS], 20 * PS) == 0


def test_settle_cycles_raises_when_the_record_ends_outside():
    with pytest.raises(measure.MeasureError, match="ends"):
        measure.settle_cycles(np.array([200, 10, 5, -21]) * PS, 20 * PS)


def test_final_error_takes_the_largest_magnitude_of_the_last_cycles():
    errors = np.array([200, 150, 3, -12, 4, 2, 1, 0, 1, 2, 3, 11]) * PS
    assert measure.final_error(errors) == pytest.approx(12 * PS)
    assert measure.final_error(errors[::-1], last=12) == pytest.approx(200 * PS)
    assert measure.final_error(errors, last=1) == pytest.approx(11 * PS)


def test_final_error_needs_enough_cycles():
    with pytest.raises(measure.MeasureError, match="10 cycles"):
        measure.final_error([1 * PS] * 9)
    with pytest.raises(measure.MeasureError):
        measure.final_error([1 * PS, float("nan")], last=2)


# Tone amplitude and spur

def ramp_with_tone(phase, seed=1):
    """A 1 mV tone at 400 MHz on a drifting vctrl, on uneven time steps."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.0, 60000) * PS
    time = np.concatenate([[0], np.cumsum(steps)])
    ramp = 0.3 + 2e6 * time
    return time, ramp + 1e-3 * np.sin(2 * np.pi * 400e6 * time + phase)


@pytest.mark.parametrize("phase", [0, np.pi / 2, 1.0])
@pytest.mark.parametrize("cycles", [2, 10])
def test_tone_on_a_ramp(phase, cycles):
    time, value = ramp_with_tone(phase)
    assert measure.tone_amplitude(time, value, 400e6, cycles) == pytest.approx(1e-3, rel=0.02)


def test_tone_ignores_other_harmonics():
    time, value = ramp_with_tone(0.5)
    value = value + 5e-3 * np.sin(2 * np.pi * 6.4e9 * time) + 2e-3 * np.cos(2 * np.pi * 800e6 * time)
    assert measure.tone_amplitude(time, value, 400e6, 10) == pytest.approx(1e-3, rel=0.02)
    assert measure.tone_amplitude(time, value, 800e6, 20) == pytest.approx(2e-3, rel=0.02)


def test_tone_window_must_fit():
    time, value = ramp_with_tone(0)
    with pytest.raises(measure.MeasureError, match="do not fit"):
        measure.tone_amplitude(time, value, 400e6, 200)


def test_spur_of_the_budget_ripple():
    assert measure.spur_dbc(30e9, 0.15e-3, 400e6) == pytest.approx(-44.998, abs=1e-3)
    assert measure.spur_dbc(30e9, 0.30e-3, 400e6) == pytest.approx(-44.998 + 20 * math.log10(2), abs=1e-3)
    assert measure.spur_dbc(15e9, 0.15e-3, 800e6) == pytest.approx(-44.998 - 40 * math.log10(2), abs=1e-3)


def test_spur_refuses_non_positive_inputs():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(30e9, 0.0, 400e6)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(-30e9, 0.15e-3, 400e6)


# Worst of several

def test_worst_with_names_in_both_orders():
    assert measure.worst({"tt": 12.0, "ss": 19.5}) == (19.5, "ss")
    assert measure.worst({"ss": 19.5, "tt": 12.0}) == (19.5, "ss")
    assert measure.worst({"tt": 3.4, "ff": 3.9}, by="min") == (3.4, "tt")
    assert measure.worst({"ff": 3.9, "tt": 3.4}, by="min") == (3.4, "tt")


def test_worst_without_names_in_both_orders():
    assert measure.worst([-45.0, -31.0]) == -31.0
    assert measure.worst([-31.0, -45.0]) == -31.0
    assert measure.worst([48.5, 47.2], by="min") == 47.2
    assert measure.worst([47.2, 48.5], by="min") == 47.2


def test_worst_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst({"tt": 1.0, "ss": float("nan")})
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, 2.0], by="mean")
