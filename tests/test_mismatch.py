import re

import numpy as np
import pytest

from baize import mismatch, wave

PS = 1e-12
NS = 1e-9


def rewrite(cases, seed, name="cells.sp", top="xtop a b vdd 0 holder"):
    subckts, loose = mismatch.parse((cases / "mismatch" / name).read_text())
    cells = mismatch.Rewrite(subckts, seed, loose=loose)
    text, body = cells.deck([top])
    return cells, text, body


def delvtrand(text, subckt, device):
    block = re.search(rf"(?ms)^\.subckt {subckt} .*?^\.ends", text)
    assert block, f"no subcircuit {subckt}"
    match = re.search(rf"(?mi)^{device} .*delvtrand=(\S+)", block[0])
    assert match, f"no delvtrand on {device} in {subckt}"
    return float(match[1])


# Netlist rewrite

def test_sigma_is_12_mv_at_one_fin_and_half_that_at_four():
    assert mismatch.sigma(1) == pytest.approx(12e-3)
    assert mismatch.sigma(4) == pytest.approx(6e-3)


def test_rewrite_scales_each_device_by_its_own_fins(cases):
    _, text, _ = rewrite(cases, seed=3)
    for side in ("xleft", "xright"):
        copy = f"pair__xtop__{side}"
        small = delvtrand(text, copy, "Nsmall") / mismatch.draw(3, f"xtop.{side}.nsmall")
        wide = delvtrand(text, copy, "Nwide") / mismatch.draw(3, f"xtop.{side}.nwide")
        # delvtrand is minus the threshold offset, since this model's delvtrand lowers the threshold
        assert small == pytest.approx(-12e-3, rel=1e-4)
        assert wide == pytest.approx(-6e-3, rel=1e-4)


def test_rewrite_spread_over_many_seeds_matches_the_fins(cases):
    small, wide = [], []
    for seed in range(1, 401):
        cells, _, _ = rewrite(cases, seed)
        small.append(cells.offsets["xtop.xleft.nsmall"].dvth)
        wide.append(cells.offsets["xtop.xleft.nwide"].dvth)
    assert np.std(small) == pytest.approx(12e-3, rel=0.1)
    assert np.std(wide) == pytest.approx(6e-3, rel=0.1)
    assert abs(np.mean(small)) < 2e-3


def test_each_instance_gets_its_own_copy_and_draw(cases):
    cells, text, body = rewrite(cases, seed=5)
    assert body == ["xtop a b vdd 0 holder__xtop"]
    assert "xleft a b vdd vss pair__xtop__xleft" in text and "xright b a vdd vss pair__xtop__xright" in text
    assert cells.offsets["xtop.xleft.nsmall"].dvth != cells.offsets["xtop.xright.nsmall"].dvth
    assert cells.offsets["xtop.xleft.nwide"].nfin == 4
    # a cell without devices is kept as it is, and comments do not reach the copies
    assert ".subckt plain a vss" in text and "$" not in text


def test_same_seed_gives_the_same_draw(cases):
    assert mismatch.draw(7, "xpump.nref1") == mismatch.draw(7, "xpump.nref1")
    assert mismatch.draw(7, "xpump.nref1") != mismatch.draw(8, "xpump.nref1")
    assert mismatch.draw(7, "xpump.nref1") != mismatch.draw(7, "xpump.nref2")
    assert rewrite(cases, seed=7)[1] == rewrite(cases, seed=7)[1]


def test_nominal_seed_has_no_offsets(cases):
    cells, text, _ = rewrite(cases, seed=mismatch.NOMINAL)
    assert all(offset.dvth == 0 for offset in cells.offsets.values())
    assert set(re.findall(r"delvtrand=(\S+)", text)) == {"0"}


def test_only_limits_the_offsets_to_a_path(cases):
    subckts, _ = mismatch.parse((cases / "mismatch" / "cells.sp").read_text())
    cells = mismatch.Rewrite(subckts, 4, only=["xtop.xright"])
    cells.deck(["xtop a b vdd 0 holder"])
    assert cells.offsets["xtop.xleft.nsmall"].dvth == 0
    assert cells.offsets["xtop.xright.nsmall"].dvth != 0


@pytest.mark.parametrize("name", ["unsized.sp", "unterminated.sp", "unknown.sp"])
def test_garbled_netlist_fails(cases, name):
    top = {"unsized.sp": "xa a b 0 bare", "unterminated.sp": "xa a b 0 open", "unknown.sp": "xa a b vdd 0 outer"}[name]
    with pytest.raises(mismatch.MismatchError):
        rewrite(cases, 1, name, top)


def test_device_that_already_carries_an_offset_fails(cases):
    subckts, _ = mismatch.parse(".subckt one a vss\nNone a a vss vss nmos_lvt nfin=2 delvtrand=0.01\n.ends\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.Rewrite(subckts, 1).deck(["xone a 0 one"])


# Worst seeds

def test_spread_picks_the_worst_in_both_orders():
    for values in ({1: 49.0, 2: 51.5, 3: 50.0}, {1: 51.5, 2: 49.0, 3: 50.0}):
        found = mismatch.spread(values)
        assert (found.least, found.greatest) == (49.0, 51.5)
        assert values[found.least_seed] == 49.0 and values[found.greatest_seed] == 51.5
        assert found.mean == pytest.approx(50.1667, abs=1e-4)
        assert found.sigma == pytest.approx(np.std([49.0, 51.5, 50.0], ddof=1))


def test_spread_of_a_nan_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread({1: 50.0, 2: float("nan")})


def test_window_margin_takes_the_side_that_leads():
    # fb late: UP leads, so the UP-first threshold counts
    assert mismatch.window_margin(5 * PS, 41 * PS, 39 * PS) == pytest.approx(36 * PS)
    assert mismatch.window_margin(-5 * PS, 41 * PS, 39 * PS) == pytest.approx(34 * PS)


# Duty cycle

def square(duty, period=156.25 * PS, cycles=20, edge=10 * PS, step=0.5 * PS, vdd=0.7):
    corners, levels = [], []
    for index in range(cycles):
        start = index * period
        corners += [start, start + edge, start + duty * period, start + duty * period + edge]
        levels += [0, vdd, vdd, 0]
    time = np.arange(0, cycles * period, step)
    return time, np.interp(time, corners, levels)


def test_duty_of_a_40_percent_wave_is_40_not_60():
    time, out = square(0.4)
    found = mismatch.duty_of(time, out, 0.7, settle=1 * NS, cycles=12)
    assert found.duty_pct == pytest.approx(40.0, abs=0.05)
    assert found.frequency == pytest.approx(6.4e9, rel=1e-4)


def test_duty_never_reads_cycles_before_the_settling_time():
    time, out = square(0.4)
    out = np.where(time < 1.5 * NS, square(0.7)[1], out)
    assert mismatch.duty_of(time, out, 0.7, settle=1.6 * NS, cycles=8).duty_pct == pytest.approx(40.0, abs=0.05)
    with pytest.raises(mismatch.MismatchError):
        mismatch.duty_of(time, out, 0.7, settle=1.6 * NS, cycles=12)


def test_duty_of_a_flat_output_fails():
    time = np.arange(0, 3 * NS, 1 * PS)
    with pytest.raises(mismatch.MismatchError):
        mismatch.duty_of(time, np.full_like(time, 0.7), 0.7, settle=1 * NS, cycles=12)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(out)\n0 0.1\n1e-12 0.7x\n")
    with pytest.raises(wave.WaveError):
        wave.read(path, ["v(out)"])


# Static phase offset

def pulses(time, rises, width, edge=10 * PS, vdd=0.7):
    corners, levels = [0.0], [0.0]
    for rise in rises:
        corners += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        levels += [0, vdd, vdd, 0]
    return np.interp(time, corners, levels)


def offset_run(lock, chain, early_at=None):
    """ref at the PFD on the grid, fb late by the chain and the cycle's skew, and a charge that is zero at lock."""
    start = mismatch.CLOCK_START
    time = np.arange(0, start + 3 * mismatch.T_REF, 1 * PS)
    refs = [start + cycle * mismatch.T_REF for cycle in range(len(mismatch.SKEWS))]
    fbs = [ref + chain + skew for ref, skew in zip(refs, mismatch.SKEWS)]
    current = np.zeros_like(time)
    gain = 28e-6  # charge per second of skew, as a 28 uA pump
    for ref, fb in zip(refs, fbs):
        pulse = (time >= ref + 100 * PS) & (time < ref + 200 * PS)
        current[pulse] = gain * (lock - (fb - ref)) / (np.count_nonzero(pulse) * PS)
    early = np.zeros_like(time) if early_at is None else np.where(time > early_at, 0.7, 0.0)
    half = mismatch.T_REF / 2
    return {"time": time, "v(ref)": pulses(time, refs, half), "v(fb)": pulses(time, fbs, half), "i(vctrl)": current,
            "v(up)": pulses(time, refs, 50 * PS), "v(dn)": pulses(time, fbs, 50 * PS), "v(early)": early}


@pytest.mark.parametrize("lock", [3 * PS, -4 * PS])
def test_static_offset_is_the_zero_of_the_charge_at_the_pfd(lock):
    found = mismatch.static_offset(offset_run(lock, chain=1 * PS), 0.7)
    assert found.offset == pytest.approx(lock, abs=0.05 * PS)
    assert found.arrival == pytest.approx(1 * PS, abs=0.05 * PS)
    assert found.up_pulse == pytest.approx(50 * PS, abs=1 * PS)
    assert not found.early


def test_early_is_read_in_the_aligned_cycles():
    assert mismatch.static_offset(offset_run(3 * PS, 0.0, early_at=0.5 * NS), 0.7).early


def test_static_offset_without_a_pump_answer_fails():
    data = offset_run(3 * PS, 0.0)
    data["i(vctrl)"] = np.zeros_like(data["time"])
    with pytest.raises(mismatch.MismatchError):
        mismatch.static_offset(data, 0.7)


def test_zero_skew_on_a_known_line():
    # 0.14 fC with aligned clocks and -0.436 fC with fb 20 ps late cross zero at 4.86 ps
    assert mismatch.zero_skew(0.0, 0.14e-15, 20 * PS, -0.436e-15) == pytest.approx(4.861 * PS, abs=0.001 * PS)
    assert mismatch.zero_skew(0.0, -0.14e-15, 20 * PS, 0.436e-15) == pytest.approx(4.861 * PS, abs=0.001 * PS)
