import math

import numpy as np
import pytest

from baize import corners, loop, measure, ripple

PS = 1e-12
NS = 1e-9
T0 = 156.25 * PS
EDGE = 3 * PS


def clock(rises, falls, step=3 * PS, offset=0.7 * PS):
    """A 0 to 0.7 V clock with logistic edges through the given rise and fall times, on a uniform grid."""
    rises, falls = np.asarray(rises), np.asarray(falls)
    time = np.arange(rises[0] - T0 / 2, falls[-1] + T0 / 2, step) + offset
    index = np.clip(np.searchsorted((np.r_[rises[0] - T0, falls[:-1]] + rises) / 2, time) - 1, 0, rises.size - 1)

    def rising(x):
        return 0.5 * (1 + np.tanh(x / (2 * EDGE)))

    value = 0.7 * rising(time - rises[index]) * rising(falls[index] - time)
    return time, value


def modulated(pp, cycles=700, frequency=10e6):
    """Rising edges whose period follows a sine of the given peak-to-peak, falls half a nominal period later."""
    times = np.arange(cycles) * T0
    periods = T0 + pp / 2 * np.sin(2 * math.pi * frequency * times)
    rises = np.cumsum(periods)
    return rises, periods


def window_of(rises):
    return rises[20] - T0 / 4, rises[20] - T0 / 4 + 100 * NS


def test_a_sine_modulated_clock_gives_its_peak_to_peak():
    rises, periods = modulated(0.8 * PS)
    time, value = clock(rises, rises + T0 / 2)
    start, stop = window_of(rises)
    found = ripple.edge_periods(time, value, 0.35, start, stop)
    pp, mean = ripple.spread(found, 639)
    inside = (rises >= start) & (rises <= stop)
    assert pp == pytest.approx(0.8 * PS, abs=0.03 * PS)
    assert mean == pytest.approx(np.mean(periods[inside][1:]), abs=0.01 * PS)
    assert found.size in (639, 640)


def test_an_unmodulated_clock_gives_about_zero():
    rises = T0 * np.arange(1, 701)
    time, value = clock(rises, rises + T0 / 2)
    start, stop = window_of(rises)
    pp, mean = ripple.spread(ripple.edge_periods(time, value, 0.35, start, stop), 639)
    assert pp < 0.02 * PS
    assert mean == pytest.approx(T0, abs=0.005 * PS)


def test_the_rising_edges_are_the_ones_measured():
    # the high time alternates by 0.6 ps, so the falls' periods spread by about 2 ps
    rises, _ = modulated(0.8 * PS)
    falls = rises + T0 / 2 + 0.3 * PS * (-1) ** np.arange(rises.size)
    time, value = clock(rises, falls)
    start, stop = window_of(rises)
    pp, _ = ripple.spread(ripple.edge_periods(time, value, 0.35, start, stop), 639)
    assert pp == pytest.approx(0.8 * PS, abs=0.03 * PS)


def test_the_window_with_the_largest_and_smallest_in_either_order():
    for periods in ([T0 + 0.5 * PS, T0, T0 - 0.3 * PS], [T0 - 0.3 * PS, T0, T0 + 0.5 * PS]):
        pp, mean = ripple.spread(periods, 3)
        assert pp == pytest.approx(0.8 * PS)
        assert mean == pytest.approx(T0 + 0.2 * PS / 3)


def test_too_few_periods_fail():
    rises = T0 * np.arange(1, 701)
    time, value = clock(rises, rises + T0 / 2)
    start, stop = window_of(rises)
    found = ripple.edge_periods(time, value, 0.35, start, stop)
    with pytest.raises(measure.MeasureError):
        ripple.spread(found[:600], 639)


def test_a_record_short_of_the_window_fails():
    rises = T0 * np.arange(1, 401)
    time, value = clock(rises, rises + T0 / 2)
    start, stop = window_of(rises)
    with pytest.raises(measure.MeasureError):
        ripple.edge_periods(time, value, 0.35, start, stop)


def test_a_missing_edge_fails():
    rises = T0 * np.arange(1, 701)
    time, value = clock(rises, rises + T0 / 2)
    start, stop = window_of(rises)
    # hold one low phase high, so one rising edge goes missing
    gap = (time > rises[300] + T0 / 2 - 10 * PS) & (time < rises[301] + 10 * PS)
    value[gap] = 0.7
    with pytest.raises(measure.MeasureError):
        ripple.edge_periods(time, value, 0.35, start, stop)


def test_a_runt_pulse_fails():
    rises = T0 * np.arange(1, 701)
    time, value = clock(rises, rises + T0 / 2)
    start, stop = window_of(rises)
    runt = (time > rises[300] + T0 / 2 + 30 * PS) & (time < rises[300] + T0 / 2 + 40 * PS)
    value[runt] = 0.7
    with pytest.raises(measure.MeasureError):
        ripple.edge_periods(time, value, 0.35, start, stop)


def test_a_value_that_is_not_a_number_fails():
    rises = T0 * np.arange(1, 701)
    time, value = clock(rises, rises + T0 / 2)
    start, stop = window_of(rises)
    value[len(value) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        ripple.edge_periods(time, value, 0.35, start, stop)


def test_a_flat_record_fails():
    time = np.arange(0, 120 * NS, 3 * PS)
    with pytest.raises(measure.MeasureError):
        ripple.edge_periods(time, np.full(time.size, 0.7), 0.35, 10 * NS, 110 * NS)


def test_a_periodic_phase_error_repeats():
    cycles = np.arange(84)
    errors = 450 * PS * np.sin(2 * math.pi * cycles / 40) + 80 * PS * np.sin(4 * math.pi * cycles / 40)
    assert ripple.repeats(errors, 40, 4) < 1e-3 * PS


def test_a_settling_phase_error_does_not_repeat():
    cycles = np.arange(84)
    periodic = 450 * PS * np.sin(2 * math.pi * cycles / 40)
    # the largest change is taken whichever end of the compared cycles holds it
    for tail in (40 * PS * np.exp(-cycles / 20), 40 * PS * np.exp(-(83 - cycles) / 20)):
        expected = np.max(np.abs(tail[-4:] - tail[-44:-40]))
        assert ripple.repeats(periodic + tail, 40, 4) == pytest.approx(expected, rel=1e-6)
        assert expected > 2 * PS


def test_too_few_phase_errors_to_compare_fail():
    with pytest.raises(measure.MeasureError):
        ripple.repeats(np.zeros(43), 40, 4)


def test_the_ripple_is_on_the_pll_supply_alone(tmp_path):
    where = loop.Setup(tmp_path, corners.get("tt"), tmp_path / "header.spice", tmp_path / "cells.spice")
    start = loop.Preset(band=2, code=2, vctrl=0.216, bias={"vbp": 0.218, "vbn": 0.331})
    timeline = ripple.Plan(4.46 * NS)
    rippled = ripple.deck(where, start, 0.1 * NS, timeline, 0.01, 3 * PS).splitlines()
    quiet = ripple.deck(where, start, 0.1 * NS, timeline, 0.0, 3 * PS).splitlines()
    supply = f"Vsupply vdd 0 sin({{vdd}} 0.01 1e+07 {timeline.ripple_on:.6g})"
    assert supply in rippled and "Vauxiliary vdd_aux 0 {vdd}" in rippled
    assert [line for line in rippled if line not in quiet] == [supply]


def test_the_windows_follow_each_other():
    timeline = ripple.Plan(4.46 * NS)
    assert timeline.quiet[1] - timeline.quiet[0] == pytest.approx(100 * NS)
    assert timeline.rippled[1] - timeline.rippled[0] == pytest.approx(100 * NS)
    assert timeline.ripple_on == timeline.quiet[1]
    assert timeline.rippled[0] - timeline.ripple_on == pytest.approx(90 * NS)
    assert timeline.quiet[0] > timeline.first_ref + 20 * NS and timeline.stop > timeline.rippled[1]
