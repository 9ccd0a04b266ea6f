import os
from types import SimpleNamespace

import numpy as np
import pytest

from baize import wake

PS = 1e-12
NS = 1e-9
T = 2.5 * NS


# sequence

def test_standby_steps_are_one_reference_cycle_apart():
    # as the sequencer's STANDBY state steps: hold, isolate, then run low and divrst high together
    steps, release = wake.sequence(lock_cycles=4, standby_cycles=12)
    edge = {(pin, level): at for at, pin, level in steps if at < 10}
    assert [edge["hold", 1], edge["isolate", 1], edge["run", 0], edge["divrst", 1]] == [4, 5, 6, 6]


def test_wake_releases_hold_and_dividers_two_edges_after_run():
    steps, release = wake.sequence(lock_cycles=4, standby_cycles=12)
    wake_steps = [(at, pin, level) for at, pin, level in steps if at >= 10]
    assert wake_steps == [(18, "run", 1), (19, "isolate", 0), (20, "hold", 0), (20, "divrst", 0)]
    assert release == 20


def test_pin_events_follow_the_reference_edges():
    steps, _ = wake.sequence(lock_cycles=4, standby_cycles=12)
    pins = wake.pin_events(5 * NS, steps)
    assert pins["hold"][0] == 1
    assert pins["hold"][1][0] == (pytest.approx(5 * NS - 0.4 * T), 0)
    assert pins["run"][1][1] == (pytest.approx(5 * NS + 6 * T + wake.LOGIC_DELAY), 0)
    assert pins["isolate"][1] == [(pytest.approx(5 * NS + 5 * T + wake.LOGIC_DELAY), 1),
                                  (pytest.approx(5 * NS + 19 * T + wake.LOGIC_DELAY), 0)]


def test_pin_events_refuse_a_step_that_repeats_a_level():
    with pytest.raises(wake.WakeError):
        wake.pin_events(5 * NS, [(4, "hold", 1), (5, "hold", 1)])
    with pytest.raises(wake.WakeError):
        wake.pin_events(5 * NS, [(4, "isolate", 0)])


def test_pwl_holds_each_level_until_its_edge():
    assert wake.pwl(1, [(2e-9, 0), (5e-9, 1)], 0.7) == "pwl(0 0.7 2e-09 0.7 2.02e-09 0 5e-09 0 5.02e-09 0.7)"


# pin edges as they arrived

def pin_wave(edges, initial, vdd=0.7):
    time = np.linspace(0, 20 * NS, 20001)
    level = np.full(time.size, float(initial))
    for at, new in edges:
        level[time >= at] = new
    return time, vdd * level


def test_pin_times_give_each_crossing_in_order():
    time, value = pin_wave([(3 * NS, 0), (8.4 * NS, 1)], 1)
    found = wake.pin_times(time, value, 0.35, [(2.95 * NS, 0), (8.35 * NS, 1)])
    assert found == pytest.approx([3 * NS, 8.4 * NS], abs=2 * PS)


def test_pin_times_refuse_a_glitch_a_missing_edge_or_a_wrong_direction():
    time, value = pin_wave([(3 * NS, 0), (3.3 * NS, 1), (3.31 * NS, 0), (8.4 * NS, 1)], 1)
    with pytest.raises(wake.WakeError):
        wake.pin_times(time, value, 0.35, [(3 * NS, 0), (8.4 * NS, 1)])
    time, value = pin_wave([(3 * NS, 0)], 1)
    with pytest.raises(wake.WakeError):
        wake.pin_times(time, value, 0.35, [(3 * NS, 0), (8.4 * NS, 1)])
    time, value = pin_wave([(3 * NS, 1), (8.4 * NS, 0)], 0)
    with pytest.raises(wake.WakeError):
        wake.pin_times(time, value, 0.35, [(3 * NS, 0), (8.4 * NS, 1)])


def test_pin_times_refuse_an_edge_far_from_its_step():
    time, value = pin_wave([(3 * NS, 0)], 1)
    with pytest.raises(wake.WakeError):
        wake.pin_times(time, value, 0.35, [(3.5 * NS, 0)])


def test_pin_times_leave_out_the_start():
    time, value = pin_wave([(1 * PS, 0), (3 * PS, 1), (3 * NS, 0)], 1)
    assert wake.pin_times(time, value, 0.35, [(3 * NS, 0)], after=50 * PS) == pytest.approx([3 * NS], abs=2 * PS)
    with pytest.raises(wake.WakeError):
        wake.pin_times(time, value, 0.35, [(3 * NS, 0)])


# ring restart

def ring_edges(run_at, first, final, start_ratio, tau, count=60):
    """Edges of a ring whose period falls from start_ratio times final toward final with time constant tau."""
    edges = [run_at + first]
    for _ in range(count):
        elapsed = edges[-1] - run_at
        edges.append(edges[-1] + final * (1 + (start_ratio - 1) * np.exp(-elapsed / tau)))
    return np.array(edges)


def test_restart_finds_the_first_edge_and_the_settling_time():
    final = 156.25 * PS
    edges = ring_edges(10 * NS, 40 * PS, final, 1.2, 1 * NS)
    first, settled, period = wake.restart(edges, 10 * NS, edges[-1])
    assert first == pytest.approx(40 * PS, abs=0.01 * PS)
    assert period == pytest.approx(final, rel=1e-3)
    # 20% decaying at 1 ns falls to 1% after ln(20) ns, within a period
    assert settled == pytest.approx(np.log(20) * NS, abs=final * 1.2)


def test_restart_scales_with_the_time_constant():
    final = 156.25 * PS
    slow = ring_edges(10 * NS, 40 * PS, final, 1.2, 2 * NS, count=120)
    fast = ring_edges(10 * NS, 40 * PS, final, 1.2, 1 * NS, count=120)
    settled_slow = wake.restart(slow, 10 * NS, slow[-1])[1]
    settled_fast = wake.restart(fast, 10 * NS, fast[-1])[1]
    assert settled_slow / settled_fast == pytest.approx(2, rel=0.1)


def test_restart_ignores_edges_before_run():
    final = 156.25 * PS
    edges = ring_edges(10 * NS, 40 * PS, final, 1.0, 1 * NS)
    before = np.array([9.0, 9.5]) * NS
    assert wake.restart(np.concatenate([before, edges]), 10 * NS, edges[-1])[0] == pytest.approx(40 * PS)


def test_restart_refuses_a_ring_still_moving_or_too_few_edges():
    final = 156.25 * PS
    drifting = 10 * NS + 40 * PS + np.cumsum(final * (1 + 0.005 * np.arange(40)))
    with pytest.raises(wake.WakeError):
        wake.restart(drifting, 10 * NS, drifting[-1])
    with pytest.raises(wake.WakeError):
        wake.restart(drifting[:6], 10 * NS, drifting[5])


# phase errors after the release

def test_wake_errors_take_edges_after_the_release_with_the_sign_of_a_late_fb():
    ref = 5 * NS + T * np.arange(30)
    release = ref[21] + 70 * PS
    late = np.array([150, 120, 90, 60, 40, 25, 10, 0, -5, -6, -4]) * PS
    fb = np.concatenate([ref[:7] + 1 * PS, ref[22:33] + late[:8]])
    errors = wake.wake_errors(ref, fb, release, cycles=8)
    assert errors == pytest.approx(late[:8], abs=1e-6 * PS)


def test_wake_errors_ignore_fb_edges_before_the_release():
    ref = 5 * NS + T * np.arange(30)
    release = ref[21] + 70 * PS
    fb = np.concatenate([[ref[22] - 30 * PS - T], ref[22:] + 100 * PS])
    errors = wake.wake_errors(ref, fb, release, cycles=3)
    assert errors == pytest.approx([100 * PS] * 3)


def test_wake_errors_fail_without_enough_edges():
    ref = 5 * NS + T * np.arange(25)
    release = ref[21] + 70 * PS
    with pytest.raises(wake.WakeError):
        wake.wake_errors(ref, ref[22:] + 10 * PS, release, cycles=10)
    with pytest.raises(wake.WakeError):
        wake.wake_errors(ref, np.array([ref[22] + 10 * PS]), release, cycles=3)


# model against transistors

def test_compare_takes_the_largest_difference_either_way():
    transistor = np.array([150, 100, 60]) * PS
    difference, worst, largest = wake.compare(transistor, np.array([140, 130, 55]) * PS)
    assert worst == 1 and largest == pytest.approx(30 * PS)
    assert difference == pytest.approx(np.array([-10, 30, -5]) * PS)
    _, worst, largest = wake.compare(transistor, np.array([110, 95, 60]) * PS)
    assert worst == 0 and largest == pytest.approx(-40 * PS)


def test_compare_refuses_records_of_different_length():
    with pytest.raises(wake.WakeError):
        wake.compare(np.zeros(10), np.zeros(9))
    with pytest.raises(wake.WakeError):
        wake.compare([], [])


def test_shape_difference_compares_each_record_to_its_own_first_error():
    transistor = np.array([65, 49, 33, 20]) * PS
    worst, largest = wake.shape_difference(transistor, 2 * transistor)
    assert largest == pytest.approx(0, abs=1e-12)
    behavioural = np.array([112, 85, 62, 36]) * PS
    worst, largest = wake.shape_difference(transistor, behavioural)
    assert worst == 2 and largest == pytest.approx(62 / 112 - 33 / 65)
    worst, largest = wake.shape_difference(behavioural, transistor)
    assert worst == 2 and largest == pytest.approx(33 / 65 - 62 / 112)


def test_shape_difference_refuses_a_first_error_near_zero():
    with pytest.raises(wake.WakeError):
        wake.shape_difference(np.array([1, 0.5, 0.2]) * PS, np.array([100, 50, 20]) * PS)
    with pytest.raises(wake.WakeError):
        wake.shape_difference(np.array([]), np.array([100]) * PS)


def test_model_pins_move_with_the_reference_and_centre_their_edges():
    pins = {"run": (0, [(0.11 * NS, 1), (20 * NS, 0)]), "hold": (1, [(3.7 * NS, 0), (15 * NS, 1)])}
    moved = wake.shifted(pins, 0.3 * NS, after=3 * NS)
    half = wake.EDGE / 2
    assert moved["run"][1] == [(pytest.approx(0.11 * NS - half), 1), (pytest.approx(20.3 * NS - half), 0)]
    assert moved["hold"][1] == [(pytest.approx(4.0 * NS - half), 0), (pytest.approx(15.3 * NS - half), 1)]


# fits

def test_missing_or_garbled_fits_fail(tmp_path):
    with pytest.raises(wake.WakeError):
        wake.load_fits(tmp_path / "absent.json", "tt")
    garbled = tmp_path / "fits.json"
    garbled.write_text('{"corner": "tt", "bands": [')
    with pytest.raises(wake.WakeError):
        wake.load_fits(garbled, "tt")
    garbled.write_text('{"corner": "tt"}')
    with pytest.raises(wake.WakeError):
        wake.load_fits(garbled, "tt")


def test_fits_of_another_corner_fail(tmp_path, monkeypatch):
    record = tmp_path / "fits.json"
    record.write_text("{}")
    monkeypatch.setattr(wake.fits.Fits, "from_json", classmethod(lambda cls, table: SimpleNamespace(corner="ss")))
    with pytest.raises(wake.WakeError):
        wake.load_fits(record, "tt")
    assert wake.load_fits(record, "ss").corner == "ss"


def test_fits_older_than_the_netlists_fail(tmp_path, monkeypatch):
    record = tmp_path / "fits.json"
    record.write_text("{}")
    os.utime(record, (0, 0))
    monkeypatch.setattr(wake.fits.Fits, "from_json", classmethod(lambda cls, table: SimpleNamespace(corner="tt")))
    with pytest.raises(wake.WakeError, match="older than"):
        wake.load_fits(record, "tt")
