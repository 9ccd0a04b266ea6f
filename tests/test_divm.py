import numpy as np
import pytest

from baize import divm

VDD = 0.7
STEP = 0.5e-12


def square(time, period, rise_at, high_share=0.5, edge=10e-12):
    """A 0 to VDD square wave with linear edges, rising at rise_at plus whole periods."""
    phase = np.mod(time - rise_at, period)
    high = period * high_share
    value = np.clip(phase / edge, 0, 1) * (phase < high) + np.clip(1 - (phase - high) / edge, 0, 1) * (phase >= high)
    return VDD * value


def bump(time, at, height, width=8e-12):
    return height * np.exp(-(((time - at) / width) ** 2))


def test_narrowest_finds_a_glitch_among_long_pulses():
    time = np.arange(0, 4e-9, STEP)
    value = square(time, 1e-9, 0.2e-9) + bump(time, 2.85e-9, VDD, 3e-12)
    found = divm.narrowest(time, value, VDD / 2, 0.1e-9)
    assert 1e-12 < found < 6e-12
    assert divm.narrowest(time, square(time, 1e-9, 0.2e-9), VDD / 2, 0.1e-9) == pytest.approx(0.5e-9, abs=1e-12)


def test_narrowest_of_a_node_that_holds_is_none():
    time = np.arange(0, 1e-9, STEP)
    assert divm.narrowest(time, np.full_like(time, 0.1), VDD / 2, 0.0) is None


@pytest.mark.parametrize("first, second", [(0.12, 0.3), (0.3, 0.12)])
def test_levels_take_the_highest_runt_and_deepest_droop_in_either_order(first, second):
    time = np.arange(0, 4e-9, STEP)
    value = square(time, 2e-9, 1e-9, high_share=0.5)
    value = value + bump(time, 0.3e-9, first) + bump(time, 2.3e-9, second)
    value = value - bump(time, 1.3e-9, first / 3) - bump(time, 3.3e-9, second / 3)
    low, high = divm.levels(time, value, VDD / 2, 0.0)
    assert low == pytest.approx(0.3, abs=1e-3)
    assert VDD - high == pytest.approx(0.1, abs=1e-3)


def test_levels_of_a_stuck_output_fail():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(divm.DividerError):
        divm.levels(time, np.zeros_like(time), VDD / 2, 0.0)


def record(ratio, fb_period=None, runt=0.0):
    """A divider run: clock at 1.6 GHz from 0.1 ns, fb rising 20 ps after a clock edge every ratio/2 clock periods."""
    clock_period = 0.625e-9
    time = np.arange(0, 9e-9, STEP)
    fb_period = fb_period or ratio / 2 * clock_period
    data = {"time": time, f"v(half{ratio})": square(time, clock_period, 0.1e-9),
            f"v(fb{ratio})": square(time, fb_period, 0.1e-9 + 2 * clock_period + 20e-12, high_share=0.25)}
    data[f"v(fb{ratio})"] = data[f"v(fb{ratio})"] + bump(time, 5.0e-9, runt)
    for node in divm.REGISTERS:
        data[f"v(xdivm{ratio}.{node})"] = square(time, 2 * clock_period, 0.3e-9)
    return data, clock_period


def test_reduce_of_a_clean_divider():
    data, clock_period = record(8)
    figures = divm.reduce(data, 8, VDD)
    assert figures["clock_to_fb"] == pytest.approx(20e-12, abs=0.5e-12)
    assert figures["clock_period"] == pytest.approx(clock_period)
    assert figures["pulse"] == pytest.approx(clock_period, abs=1e-12)
    assert figures["fb_low"] < 1e-3 and figures["fb_droop"] < 1e-3
    assert divm.misses(figures, VDD) == []


def test_reduce_reports_a_runt_and_a_race():
    data, _ = record(8, runt=0.25)
    data["v(xdivm8.fb_b)"] = data["v(xdivm8.fb_b)"] + bump(data["time"], 6.2e-9, VDD, 3e-12)
    figures = divm.reduce(data, 8, VDD)
    assert figures["fb_low"] == pytest.approx(0.25, abs=2e-3)
    assert figures["pulse_node"] == "fb_b" and figures["pulse"] < 6e-12
    found = divm.misses(figures, VDD)
    assert len(found) == 2 and "while low" in found[0] and "fb_b" in found[1]


def test_reduce_refuses_a_wrong_count():
    data, clock_period = record(8, fb_period=5 * 0.625e-9)
    with pytest.raises(divm.DividerError, match="N = 8"):
        divm.reduce(data, 8, VDD)


def test_reduce_skips_a_held_count_bit_but_not_a_dead_divider():
    data, clock_period = record(8)
    data["v(xdivm8.count2)"] = np.zeros_like(data["time"])
    assert divm.reduce(data, 8, VDD)["pulse"] == pytest.approx(clock_period, abs=1e-12)
    for node in divm.REGISTERS:
        data[f"v(xdivm8.{node})"] = np.zeros_like(data["time"])
    with pytest.raises(divm.DividerError, match="no register node"):
        divm.reduce(data, 8, VDD)


def test_reduce_needs_every_vector():
    data, _ = record(8)
    del data["v(xdivm8.eval3)"]
    with pytest.raises(KeyError):
        divm.reduce(data, 8, VDD)


def test_tag_names_the_load():
    assert divm.tag(0.15e-15) == "0p15" and divm.tag(0.3e-15) == "0p30"
