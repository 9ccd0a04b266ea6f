import types
import re

import numpy as np
import pytest

from baize import corners, loop, mismatch, wave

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


def charge_pulse(time, at, charge, width=40 * PS):
    """A current that carries a charge in a short raised-cosine pulse starting at a given time."""
    inside = (time >= at) & (time <= at + width)
    return np.where(inside, charge / width * (1 - np.cos(2 * np.pi * (time - at) / width)), 0.0)


def offset_run(lock, chain, skews=mismatch.SKEWS, early_at=None, up=28e-6, dn=28e-6, prop=200e-6, prop_aligned=0.3e-15,
               aligned=None):
    """ref at the PFD on the grid and fb late by the chain and the cycle's skew.

    The charge into vctrl is zero at the lock skew, and falls with the skew by the UP current where UP leads and by
    the DN current where DN leads. The charge into vbp grows with the skew by the proportional current.
    """
    start = mismatch.CLOCK_START
    time = np.arange(0, start + len(skews) * mismatch.T_REF, 1 * PS)
    refs = [start + cycle * mismatch.T_REF for cycle in range(len(skews))]
    fbs = [ref + chain + skew for ref, skew in zip(refs, skews)]
    if aligned is None:
        aligned = (up if lock >= 0 else dn) * lock
    vctrl, vbp = np.zeros_like(time), np.zeros_like(time)
    for ref, fb in zip(refs, fbs):
        skew = fb - ref
        vctrl += charge_pulse(time, ref + 100 * PS, aligned - up * max(skew, 0) + dn * max(-skew, 0))
        vbp += charge_pulse(time, ref + 100 * PS, prop_aligned + prop * skew)
    early = np.zeros_like(time) if early_at is None else np.where(time > early_at, 0.7, 0.0)
    half = mismatch.T_REF / 2
    return {"time": time, "v(ref)": pulses(time, refs, half), "v(fb)": pulses(time, fbs, half), "i(vctrl)": vctrl,
            "v(up)": pulses(time, refs, 50 * PS), "v(dn)": pulses(time, fbs, 50 * PS), "v(early)": early,
            "i(vprop)": vbp, "v(vbp)": np.full_like(time, 0.22)}


def tone_of_charge(charge):
    """Peak 400 MHz current of one charge a reference cycle in a short pulse."""
    return 2 * charge * mismatch.F_REF


@pytest.mark.parametrize("lock", [3 * PS, -4 * PS])
def test_static_offset_is_the_zero_of_the_charge_at_the_pfd(lock):
    found = mismatch.static_offset(offset_run(lock, chain=1 * PS), 0.7)
    assert found.offset == pytest.approx(lock, abs=0.05 * PS)
    assert found.arrival == pytest.approx(1 * PS, abs=0.05 * PS)
    assert found.up_pulse == pytest.approx(50 * PS, abs=1 * PS)
    assert found.slope == pytest.approx(-28e-6, rel=1e-3)
    assert not found.early


@pytest.mark.parametrize("lock", [24 * PS, -24 * PS])
def test_static_offset_takes_the_slope_of_the_side_that_leads(lock):
    # UP 35 uA and DN 25.5 uA: a line through the aligned and the late cycle would put -24 ps at -17.5 ps
    found = mismatch.static_offset(offset_run(lock, chain=0.0, up=35e-6, dn=25.5e-6), 0.7)
    assert found.offset == pytest.approx(lock, abs=0.05 * PS)
    assert found.slope == pytest.approx(-35e-6 if lock > 0 else -25.5e-6, rel=1e-3)


@pytest.mark.parametrize("lock", [10 * PS, -10 * PS])
def test_pump_currents_are_read_at_the_offset(lock):
    found = mismatch.static_offset(offset_run(lock, chain=0.0, dn=20e-6), 0.7)
    assert abs(found.vbp_tone) == pytest.approx(abs(tone_of_charge(0.3e-15 + 200e-6 * lock)), rel=0.01)
    assert abs(found.vctrl_tone) < 1e-4 * abs(found.vbp_tone)


def test_early_is_read_in_the_aligned_cycles():
    assert mismatch.static_offset(offset_run(3 * PS, 0.0, early_at=0.5 * NS), 0.7).early


def test_static_offset_without_a_pump_answer_fails():
    data = offset_run(3 * PS, 0.0)
    data["i(vctrl)"] = np.zeros_like(data["time"])
    with pytest.raises(mismatch.MismatchError):
        mismatch.static_offset(data, 0.7)


def test_static_offset_of_a_charge_that_turns_back_fails():
    # UP wins with aligned clocks, and the charge falls further whichever way fb moves: no zero
    with pytest.raises(mismatch.MismatchError):
        mismatch.static_offset(offset_run(0.0, 0.0, up=28e-6, dn=-28e-6, aligned=-0.14e-15), 0.7)


def test_static_offset_of_a_short_run_fails():
    data = offset_run(3 * PS, 0.0, skews=mismatch.SKEWS[:-1])
    with pytest.raises(mismatch.MismatchError):
        mismatch.static_offset(data, 0.7)


def test_zero_skew_on_a_known_line():
    # 0.14 fC with aligned clocks and -0.436 fC with fb 20 ps late cross zero at 4.86 ps
    assert mismatch.zero_skew(0.0, 0.14e-15, 20 * PS, -0.436e-15) == pytest.approx(4.861 * PS, abs=0.001 * PS)
    assert mismatch.zero_skew(0.0, -0.14e-15, 20 * PS, 0.436e-15) == pytest.approx(4.861 * PS, abs=0.001 * PS)


# Spur

def test_slot_tones_of_a_sine_and_of_a_pulse_train():
    time = np.arange(0, 2 * NS + 4 * mismatch.T_REF, 1 * PS)
    start = 2 * NS
    sine = 3e-6 * np.cos(2 * np.pi * mismatch.F_REF * (time - start) + 0.4)
    found = mismatch.slot_tones(time, sine, 3, start)
    assert np.abs(found) == pytest.approx([3e-6] * 3, rel=1e-4)
    assert np.angle(found) == pytest.approx([0.4] * 3, abs=1e-3)
    train = sum(charge_pulse(time, start + cycle * mismatch.T_REF, 2e-15) for cycle in range(4))
    assert np.abs(mismatch.slot_tones(time, train, 3, start)) == pytest.approx([tone_of_charge(2e-15)] * 3, rel=1e-3)


def test_slot_tones_beyond_the_record_fail():
    time = np.arange(0, 5 * NS, 1 * PS)
    with pytest.raises(mismatch.MismatchError):
        mismatch.slot_tones(time, np.zeros_like(time), 3, 2 * NS)


def held_run(offset, ripple=0.5e-3, charge=3e-15, residual=0.0):
    """fb held at the offset, a ripple on vbp over a slow drift and a settling step, and the pump's charges."""
    skews = [offset] * mismatch.SPUR_CYCLES
    data = offset_run(0.0, 0.0, skews=skews, prop_aligned=charge, prop=0.0)
    time = data["time"]
    phase = 2 * np.pi * mismatch.F_REF * time
    data["v(vbp)"] = 0.22 + 0.02 * time / NS + 2e-3 * np.exp(-time / (1.7 * NS)) + ripple * np.sin(phase + 1.0)
    refs = [mismatch.CLOCK_START + cycle * mismatch.T_REF for cycle in range(len(skews))]
    data["i(vctrl)"] = sum(charge_pulse(time, ref + 100 * PS, residual) for ref in refs)
    return data


def static_at(offset, slope=-28e-6):
    return mismatch.Static(offset, 0.0, 0.0, False, 50 * PS, 50 * PS, slope, 0j, 0j)


def test_held_ripple_reads_the_ripple_and_the_current():
    found = mismatch.held_ripple(held_run(12 * PS), 0.7, static_at(12 * PS))
    assert found.ripple == pytest.approx(0.5e-3, rel=0.01)
    assert found.current == pytest.approx(tone_of_charge(3e-15), rel=1e-3)
    assert found.skew_error == pytest.approx(0.0, abs=1e-15)


def test_held_ripple_away_from_lock_fails():
    # 0.1 fC a cycle at 28 uA is 3.6 ps from lock
    with pytest.raises(mismatch.MismatchError):
        mismatch.held_ripple(held_run(12 * PS, residual=0.1e-15), 0.7, static_at(12 * PS))


def test_held_ripple_at_the_wrong_skew_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.held_ripple(held_run(14 * PS), 0.7, static_at(12 * PS))


def test_held_ripple_of_a_short_run_fails():
    data = held_run(12 * PS)
    short = data["time"] < mismatch.CLOCK_START + 3 * mismatch.T_REF
    with pytest.raises(mismatch.MismatchError):
        mismatch.held_ripple({name: value[short] for name, value in data.items()}, 0.7, static_at(12 * PS))


def test_spur_of_known_currents():
    gains = mismatch.Gains(vctrl=-30e9, vbp=-10e9)
    # 2 uA into 200 ohm is 0.4 mV, and 10 GHz/V of it is -46.02 dBc
    found = mismatch.spur_of(2e-6, 0.06e-6, 200.0, 30e-12, gains)
    assert found.vbp_ripple == pytest.approx(0.4e-3)
    assert found.vbp_dbc == pytest.approx(-46.02, abs=0.01)
    # 0.06 uA into 30 pF at 400 MHz is 0.796 uV, and 30 GHz/V of it is -90.5 dBc
    assert found.vctrl_ripple == pytest.approx(0.796e-6, rel=1e-3)
    assert found.vctrl_dbc == pytest.approx(-90.51, abs=0.01)
    assert found.dbc == found.vbp_dbc
    assert mismatch.spur_of(2e-6, 60e-6, 200.0, 30e-12, gains).dbc == pytest.approx(-30.51, abs=0.01)


def test_spur_of_no_current_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.spur_of(0.0, 0.06e-6, 200.0, 30e-12, mismatch.Gains(-30e9, -10e9))


def test_worst_spur_in_both_orders():
    for estimates, worst in (({1: -40.0, 2: -35.0, 3: -38.0}, 2), ({1: -35.0, 2: -40.0, 3: -38.0}, 1)):
        assert mismatch.worst_spur(estimates, 3, -39.0) == (-35.0, worst)
        assert mismatch.worst_spur(estimates, 3, -33.0) == (-33.0, 3)


def test_worst_spur_of_a_nan_fails():
    with pytest.raises(Exception):
        mismatch.worst_spur({1: -40.0, 2: float("nan")}, 1, -41.0)


# Ring gain

def oscillation(frequency):
    return loop.Oscillation(frequency, 0.22)


def test_control_gain_takes_the_two_runs_nearest_the_target():
    points = [(0.200, oscillation(6.75e9)), (0.216, oscillation(6.41e9)), (0.224, oscillation(6.20e9))]
    for order in (points, points[::-1]):
        assert mismatch.control_gain(order) == pytest.approx((6.41e9 - 6.20e9) / (0.216 - 0.224))


def test_control_gain_without_two_runs_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.control_gain([(0.216, oscillation(6.41e9))])
    with pytest.raises(mismatch.MismatchError):
        mismatch.control_gain([(0.216, oscillation(6.41e9)), (0.224, oscillation(6.41e9))])


def test_probe_deck_pulls_vbp_once(tmp_path):
    corner = corners.Corner("tt", "tt", 0.7, 25.0, {})
    where = loop.Setup(tmp_path, corner, tmp_path / "header.spice", tmp_path / "cells.spice")
    text, save, stop = mismatch.probe_deck(where, band=2, vctrl=0.216)
    assert text.count("Rprobe vbp 0 {30k*rscale}") == 1
    assert text.index("Rprobe") < text.index(".control")
    assert "v(vbp)" in save and "v(out)" in save


def probe_waves(frequency, vbp, stop):
    time = np.arange(0, stop, 1 * PS)
    out = 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "v(out)": out, "v(vbp)": np.full_like(time, vbp)}


def test_vbp_gain_from_the_probe_and_the_lock_point(tmp_path, monkeypatch):
    corner = corners.Corner("tt", "tt", 0.7, 25.0, {})
    where = loop.Setup(tmp_path, corner, tmp_path / "header.spice", tmp_path / "cells.spice")
    stop = loop.RUN_AT + loop.SETTLE + loop.TREND
    # vbp pulled 6 mV down raises the ring from 6.40 to 6.46 GHz: -10 GHz/V
    monkeypatch.setattr(loop, "simulate", lambda *args, **kwargs: probe_waves(6.46e9, 0.214, stop))
    at_lock = loop.Oscillation(6.40e9, 0.220)
    assert mismatch.vbp_gain(where, 2, 0.216, at_lock) == pytest.approx(-10e9, rel=0.01)


def test_vbp_gain_of_a_probe_that_moved_nothing_fails(tmp_path, monkeypatch):
    corner = corners.Corner("tt", "tt", 0.7, 25.0, {})
    where = loop.Setup(tmp_path, corner, tmp_path / "header.spice", tmp_path / "cells.spice")
    stop = loop.RUN_AT + loop.SETTLE + loop.TREND
    monkeypatch.setattr(loop, "simulate", lambda *args, **kwargs: probe_waves(6.46e9, 0.2199, stop))
    with pytest.raises(mismatch.MismatchError):
        mismatch.vbp_gain(where, 2, 0.216, loop.Oscillation(6.40e9, 0.220))


def test_a_deck_starts_from_the_seeds_bias_operating_point_and_runs_once(tmp_path, monkeypatch):
    from baize import spice
    where = types.SimpleNamespace(folder=tmp_path, header="h.spice")
    cells = types.SimpleNamespace(deck=lambda body: ("* cells\n", [line.replace(" bias", " bias__xbias") for line in body]))
    body = ["Vctrl vctrl 0 0.25243", "xbias vctrl vbp vbn vdd 0 bias", ".options method=trap"]
    runs = []

    def run(text, folder, name, minutes=30):
        runs.append((name, text))
        if name == "bias":
            assert "xbias vctrl vbp vbn vdd 0 bias__xbias" in text and "Vctrl vctrl 0 0.25243" in text
            assert f'.include "{tmp_path / "d" / "cells.spice"}"' in text
            return "vbp = 2.5e-01\nvbn = 3.4e-01\nxbias.ref = 2.9e-01\n"
        (folder / "waves.txt").write_text("time v(a)\n0 0\n1e-9 0.7\n")
        return ""

    monkeypatch.setattr(spice, "run", run)
    mismatch.simulate(where, "d", "t", cells, body, 1e-9, ["v(a)"], 1e-12)
    assert [name for name, _ in runs] == ["bias", "d"]
    deck = runs[1][1].splitlines()
    assert ".nodeset v(vbp)=0.25" in deck and ".nodeset v(vbn)=0.34" in deck and ".nodeset v(xbias.ref)=0.29" in deck
    assert not any("noopiter" in line or "gminsteps" in line for line in deck)

    # a stop of the solver is not run again
    def stops(text, folder, name, minutes=30):
        if name == "bias":
            return "vbp = 2.5e-01\nvbn = 3.4e-01\nxbias.ref = 2.9e-01\n"
        runs.append(name)
        raise spice.SimulationError("ngspice failed (Error: Transient op failed, timestep too small)")

    runs.clear()
    monkeypatch.setattr(spice, "run", stops)
    with pytest.raises(spice.SimulationError, match="Transient op failed"):
        mismatch.simulate(where, "d", "t", cells, body, 1e-9, ["v(a)"], 1e-12)
    assert runs == ["d"]

    # a deck without its bias generator or its vctrl source fails before any run
    for missing in (body[:1] + body[2:], body[1:]):
        with pytest.raises(mismatch.MismatchError, match="one bias generator"):
            mismatch.simulate(where, "d", "t", cells, missing, 1e-9, ["v(a)"], 1e-12)
    assert runs == ["d"]
