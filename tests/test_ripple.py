import math

import numpy as np
import pytest

from baize import corners, loop, measure, ripple, spice, wave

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


def test_a_window_starting_just_after_an_edge_with_the_phase_lagging():
    # every period 0.01 ps long, so the phase lags 6.4 ps over the window, and the window starts 0.05 ps after an
    # edge: the 100 ns window then holds 639 edges, 638 periods, which is enough
    rises = np.cumsum(np.full(700, T0 + 0.01 * PS))
    time, value = clock(rises, rises + T0 / 2, step=1 * PS)
    start = rises[19] + 0.05 * PS
    stop = start + 100 * NS
    found = ripple.edge_periods(time, value, 0.35, start, stop)
    assert found.size == 638
    assert ripple.least_periods((start, stop)) == 638
    pp, mean = ripple.spread(found, ripple.least_periods((start, stop)))
    assert mean == pytest.approx(T0 + 0.01 * PS, abs=0.005 * PS)
    with pytest.raises(measure.MeasureError):
        ripple.spread(found[:637], ripple.least_periods((start, stop)))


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


def test_cycle_means_are_the_fb_periods_over_n():
    reference = 2.5 * NS * np.arange(5)
    errors = np.array([0.0, 16, 16, -16, 0]) * PS
    # fb 16 ps later over one cycle means each of its 16 output periods is 1 ps longer, and the reverse
    expected = T0 + np.array([1.0, 0.0, -2.0, 1.0]) * PS
    assert ripple.cycle_means(reference, errors) == pytest.approx(expected, abs=1e-6 * PS)


def test_cycle_means_need_an_error_for_each_edge():
    with pytest.raises(measure.MeasureError):
        ripple.cycle_means(2.5 * NS * np.arange(5), np.zeros(4))


def test_slips_count_the_cycles_gained_or_lost():
    reference = 2.5 * NS * np.arange(100)
    start, stop = 10.3 * 2.5 * NS, 90.3 * 2.5 * NS
    assert ripple.slips(reference, reference + 3 * PS, start, stop) == 0
    assert ripple.slips(reference, reference - 900 * PS, start, stop) == 0
    fast = np.sort(np.r_[reference, 50.5 * 2.5 * NS])
    assert ripple.slips(reference, fast, start, stop) == 1
    assert ripple.slips(reference, np.delete(reference, 50), start, stop) == -1


def test_slips_need_the_reference_over_the_span():
    reference = 2.5 * NS * np.arange(50)
    with pytest.raises(measure.MeasureError):
        ripple.slips(reference, reference, 10.3 * 2.5 * NS, 90.3 * 2.5 * NS)


def test_largest_step_inside_the_window():
    time = np.r_[np.arange(0, 10, 2.0), np.arange(10, 20, 0.5), np.arange(20, 30, 3.0)] * PS
    assert ripple.largest_step(time, 11 * PS, 19 * PS) == pytest.approx(0.5 * PS)
    assert ripple.largest_step(time, 0, 19 * PS) == pytest.approx(2 * PS)
    assert ripple.largest_step(time, 11 * PS, 29 * PS) == pytest.approx(3 * PS)
    with pytest.raises(measure.MeasureError):
        ripple.largest_step(time, 10.1 * PS, 10.2 * PS)


# supply sensitivity

def test_frequency_of_a_clock():
    rises = 160 * PS * np.arange(1, 41)
    time, value = clock(rises, rises + 80 * PS, step=1 * PS)
    assert ripple.frequency(time, value, 0.35, 1 * NS) == pytest.approx(1 / (160 * PS), rel=1e-5)


def test_frequency_of_a_flat_record_fails():
    time = np.arange(0, 5 * NS, 1 * PS)
    with pytest.raises(measure.MeasureError):
        ripple.frequency(time, np.full(time.size, 0.7), 0.35, 1 * NS)


def test_sensitivity_known_answers():
    # 1% more frequency for 1% more supply is 1 %/%, whichever way round the step is taken
    nominal = 6.4e9
    assert ripple.sensitivity(nominal * 0.99, nominal * 1.01, nominal, 0.7, 0.007) == pytest.approx(1.0)
    assert ripple.sensitivity(nominal * 1.0001, nominal * 0.9999, nominal, 0.7, 0.007) == pytest.approx(-0.01)
    # the review's held-to-ground case, 27.5 GHz/V at 6.4 GHz and 0.7 V
    low, high = nominal - 27.5e9 * 0.01, nominal + 27.5e9 * 0.01
    assert ripple.sensitivity(low, high, nominal, 0.7, 0.01) == pytest.approx(3.008, abs=1e-3)


def test_sensitivity_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        ripple.sensitivity(0.0, 6.4e9, 6.4e9, 0.7, 0.01)
    with pytest.raises(measure.MeasureError):
        ripple.sensitivity(6.4e9, 6.4e9, 6.4e9, 0.7, 0.0)


def test_supply_deck_refers_vctrl_to_the_supply(tmp_path):
    where = loop.Setup(tmp_path, corners.get("tt"), tmp_path / "header.spice", tmp_path / "cells.spice")
    text, save = ripple.supply_deck(where, band=2, vctrl=0.216, supply=0.71, stop=5 * NS)
    lines = text.splitlines()
    plain = loop.ring_deck(where, band=2, vctrl=0.216, stop=5 * NS)[0].splitlines()
    assert "Vsupply vdd 0 0.71" in lines and "Vauxiliary vdd_aux 0 {vdd}" in lines
    assert "Vctrl vdd vctrl_source 0.484" in lines and "Cctrl vctrl vdd 1p" in lines
    assert sorted(set(plain) - set(lines)) == ["Cctrl vctrl 0 1p", "Vctrl vctrl_source 0 0.216", "Vsupply vdd 0 {vdd}"]
    assert "v(out)" in save


def test_supply_deck_without_its_lines_fails(tmp_path, monkeypatch):
    where = loop.Setup(tmp_path, corners.get("tt"), tmp_path / "header.spice", tmp_path / "cells.spice")
    plain = loop.ring_deck
    monkeypatch.setattr(loop, "ring_deck", lambda *args, **kwargs: (plain(*args, **kwargs)[0].replace("Cctrl", "Cload_ctrl"), ["v(out)"]))
    with pytest.raises(ripple.RippleError):
        ripple.supply_deck(where, band=2, vctrl=0.216, supply=0.71, stop=5 * NS)


# start

def test_lock_start_moves_vctrl_towards_the_target(tmp_path, monkeypatch):
    where = loop.Setup(tmp_path, corners.get("tt"), tmp_path / "header.spice", tmp_path / "cells.spice")
    start = loop.Preset(band=2, code=2, vctrl=0.216, bias={"vbp": 0.2180, "vbn": 0.3310, "xbias.ref": 0.25})
    # the operating point moves vbp by as much as vctrl, and vbn by a tenth of it
    monkeypatch.setattr(loop, "block_state", lambda where, vctrl, code: {
        "vbp": 0.2180 + (vctrl - 0.216), "vbn": 0.3310 + 0.1 * (vctrl - 0.216), "xbias.ref": 0.25})
    # a ring 11 MHz fast, falling 27.5 GHz/V, needs vctrl 0.4 mV higher
    found = ripple.Held(frequency=6.411e9, vctrl=0.2159, vbp=0.2150, vbn=0.3300, drift=0.0)
    moved = ripple.lock_start(where, start, found, -27.5e9)
    assert moved.vctrl == pytest.approx(0.2164, abs=1e-9)
    assert moved.bias["vbp"] == pytest.approx(0.2154, abs=1e-9)
    assert moved.bias["vbn"] == pytest.approx(0.33004, abs=1e-9)
    assert (moved.band, moved.code, moved.bias["xbias.ref"]) == (2, 2, 0.25)
    slow = ripple.Held(frequency=6.389e9, vctrl=0.2159, vbp=0.2150, vbn=0.3300, drift=0.0)
    assert ripple.lock_start(where, start, slow, -27.5e9).vctrl == pytest.approx(0.2156, abs=1e-9)


def test_lock_start_with_a_rising_slope_fails(tmp_path):
    where = loop.Setup(tmp_path, corners.get("tt"), tmp_path / "header.spice", tmp_path / "cells.spice")
    start = loop.Preset(band=2, code=2, vctrl=0.216, bias={"vbp": 0.218, "vbn": 0.331})
    found = ripple.Held(frequency=6.411e9, vctrl=0.2159, vbp=0.215, vbn=0.33, drift=0.0)
    with pytest.raises(ripple.RippleError):
        ripple.lock_start(where, start, found, 27.5e9)


# the run

def test_the_ripple_is_on_the_pll_supply_alone(tmp_path):
    where = loop.Setup(tmp_path, corners.get("tt"), tmp_path / "header.spice", tmp_path / "cells.spice")
    start = loop.Preset(band=2, code=2, vctrl=0.216, bias={"vbp": 0.218, "vbn": 0.331})
    rippled, analysis = ripple.deck(where, start, 0.1 * NS, 4.46 * NS, 0.01, 0.78 * PS)
    quiet, _ = ripple.deck(where, start, 0.1 * NS, 4.46 * NS, 0.0, 0.78 * PS)
    supply = "Vsupply vdd 0 sin({vdd} 0.01 1e+07 0)"
    assert supply in rippled.splitlines() and "Vauxiliary vdd_aux 0 {vdd}" in rippled.splitlines()
    assert [line for line in rippled.splitlines() if line not in quiet.splitlines()] == [supply]
    # the session gives the commands, so the circuit has none, and the analysis runs to the bound
    assert ".control" not in rippled and rippled.endswith("\n.end\n")
    bound = ripple.Plan(4.46 * NS, ripple.SETTLE_BOUND).stop
    assert analysis == f"tran 0.5p {bound:g} 0 7.8e-13 uic"


def test_the_window_follows_the_settling_cycles():
    early, late = ripple.Plan(4.46 * NS, 8), ripple.Plan(4.46 * NS, 12)
    assert early.window[1] - early.window[0] == pytest.approx(100 * NS)
    assert early.window[0] == pytest.approx(4.46 * NS + 8.5 * 2.5 * NS + T0 / 2)
    assert late.window[0] - early.window[0] == pytest.approx(10 * NS)
    assert early.window[1] < early.stop < early.window[1] + 0.1 * NS
    assert ripple.WINDOW_CYCLES == 40 and ripple.SETTLE_CYCLES >= ripple.CHECK_CYCLES


def loop_record(errors, first=4.46 * NS, step=4 * PS):
    """A reference and an fb clock, fb late on each reference edge by the given phase error."""
    reference = first + 2.5 * NS * np.arange(len(errors))
    ref_time, ref_value = clock(reference, reference + 1.25 * NS, step=step)
    fb_time, fb_value = clock(reference + errors, reference + errors + 1.25 * NS, step=step)
    time = np.arange(max(ref_time[0], fb_time[0]), min(ref_time[-1], fb_time[-1]), step)
    return {"time": time, "v(ref)": np.interp(time, ref_time, ref_value), "v(fb)": np.interp(time, fb_time, fb_value)}


def test_judge_takes_a_repeating_loop_as_settled(tmp_path):
    where = loop.Setup(tmp_path, corners.get("tt"), tmp_path / "header.spice", tmp_path / "cells.spice")
    cycles = np.arange(52)
    errors = 6 * PS * np.sin(2 * math.pi * cycles / 40) + 4 * PS
    verdict = ripple.judge(where, loop_record(errors), ripple.Plan(4.46 * NS, 8))
    assert verdict.settled and not verdict.slipped
    assert verdict.phase_repeat < 0.05 * PS and verdict.cycle_repeat < 0.01 * PS


def test_judge_refuses_a_loop_still_settling(tmp_path):
    where = loop.Setup(tmp_path, corners.get("tt"), tmp_path / "header.spice", tmp_path / "cells.spice")
    cycles = np.arange(52)
    # a 20 ps tail that decays over 6 cycles still moves 8.7 ps from cycle 5 to cycle 45
    errors = 4 * PS + 20 * PS * np.exp(-cycles / 6)
    verdict = ripple.judge(where, loop_record(errors), ripple.Plan(4.46 * NS, 8))
    assert not verdict.settled and "phase error" in verdict.message
    assert verdict.phase_repeat == pytest.approx(20 * PS * (np.exp(-5 / 6) - np.exp(-45 / 6)), rel=0.02)
    # the same tail with the sign reversed is refused as well
    assert not ripple.judge(where, loop_record(8 * PS - 20 * PS * np.exp(-cycles / 6)), ripple.Plan(4.46 * NS, 8)).settled


def test_judge_refuses_a_jump_in_one_cycle(tmp_path):
    where = loop.Setup(tmp_path, corners.get("tt"), tmp_path / "header.spice", tmp_path / "cells.spice")
    errors = np.full(52, 4 * PS)
    # fb 1.8 ps later from edge 47 on passes the phase test (2 ps) and fails the period test (1.8 / 16 > 0.1 ps)
    errors[47:] += 1.8 * PS
    verdict = ripple.judge(where, loop_record(errors), ripple.Plan(4.46 * NS, 8))
    assert not verdict.settled and "mean period" in verdict.message


def test_judge_refuses_a_slip(tmp_path):
    where = loop.Setup(tmp_path, corners.get("tt"), tmp_path / "header.spice", tmp_path / "cells.spice")
    record = loop_record(np.full(52, 4 * PS))
    # one extra fb pulse in the middle of the window
    pulse = (record["time"] > 4.46 * NS + 30.6 * 2.5 * NS) & (record["time"] < 4.46 * NS + 30.7 * 2.5 * NS)
    record["v(fb)"] = np.where(pulse, 0.7, record["v(fb)"])
    verdict = ripple.judge(where, record, ripple.Plan(4.46 * NS, 8))
    assert not verdict.settled and verdict.slipped == 1


# session

RC = """* rc
V1 in 0 pulse(0 1 0.2n 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 100f
.end
"""


def test_a_paused_run_matches_one_run_through(tmp_path):
    session = spice.Session(RC, tmp_path / "paused", "rc", minutes=2)
    try:
        session.send("stop when time > 2.5n", "tran 1p 6n 0 10p")
        first = session.waves(["v(out)"])
        session.send("delete all", "resume")
        whole = session.waves(["v(out)"])
    finally:
        session.close()
    assert 2.5 * NS < first["time"][-1] < 2.6 * NS and whole["time"][-1] == pytest.approx(6 * NS)
    spice.run(RC.replace(".end", ".control\ntran 1p 6n 0 10p\nset wr_singlescale\nwrdata through.txt v(out)\nquit\n.endc\n.end"),
              tmp_path / "through", "rc")
    through = wave.read(tmp_path / "through" / "through.txt", ["v(out)"])
    grid = np.linspace(0, 6 * NS, 601)
    assert np.interp(grid, whole["time"], whole["v(out)"]) == pytest.approx(np.interp(grid, through["time"], through["v(out)"]), abs=1e-4)
    assert "tran 1p 6n" in (tmp_path / "paused" / "rc.log").read_text()


def test_a_session_command_that_fails_raises(tmp_path):
    session = spice.Session(RC, tmp_path / "broken", "rc", minutes=2)
    try:
        with pytest.raises(spice.SimulationError):
            session.send("tran 1p 6n 0 10p", "wrdata broken.txt v(nosuchnode)")
    finally:
        session.close()


def test_the_step_read_tolerance_stays_under_a_tenth_of_a_femtosecond():
    assert 0 < ripple.STEP_READ_TOLERANCE * ripple.MAX_STEP < 0.1e-15
