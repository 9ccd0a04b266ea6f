import dataclasses
import json
import math
import shutil
import types

import numpy as np
import pytest

from baize import fits, model, spice

PS = 1e-12
NS = 1e-9


# half-period means

def test_period_means_of_a_ramp_are_its_midpoints():
    time = np.linspace(0, 10 * NS, 10001)
    value = 0.1 * time / NS
    edges = np.array([1.0, 2.5, 4.0, 7.0]) * NS
    assert fits.period_means(time, value, edges) == pytest.approx([0.175, 0.325, 0.55], rel=1e-6)


def test_period_means_refuse_edges_outside_the_record():
    time = np.linspace(0, 1 * NS, 101)
    with pytest.raises(fits.FitError):
        fits.period_means(time, time, np.array([0.5, 1.5]) * NS)


# gains

def gain_points(f0=6.4e9, kp=-8.9e9, kn=50e9, kq=110e9, ratio=-2.5):
    rng = np.random.default_rng(7)
    vbp = 0.218 + rng.uniform(-0.03, 0.03, 60)
    vbn = 0.331 + rng.uniform(-0.008, 0.008, 60)
    dp, dn = vbp - 0.218, vbn - 0.331
    frequency = f0 + kp * dp + kn * dn + kq * fits.bend(dp, dn, ratio) ** 2
    return frequency, vbp, vbn


def test_gain_fit_recovers_each_gain_and_its_sign():
    frequency, vbp, vbn = gain_points()
    f0, kp, kn, kq, residual, _, _ = fits.gain_fit(frequency, vbp, vbn, 0.218, 0.331, -2.5)
    assert f0 == pytest.approx(6.4e9, rel=1e-9)
    assert kp == pytest.approx(-8.9e9, rel=1e-6)
    assert kn == pytest.approx(50e9, rel=1e-6)
    assert kq == pytest.approx(110e9, rel=1e-6)
    assert residual < 1e-9


def test_gain_fit_keeps_gains_apart_when_swapped():
    frequency, vbp, vbn = gain_points(kp=50e9, kn=-8.9e9)
    _, kp, kn, _, _, _, _ = fits.gain_fit(frequency, vbp, vbn, 0.218, 0.331, -2.5)
    assert kp == pytest.approx(50e9, rel=1e-6) and kn == pytest.approx(-8.9e9, rel=1e-6)


def test_gain_fit_takes_out_a_settling_drift():
    frequency, vbp, vbn = gain_points()
    time = np.linspace(5, 11, frequency.size) * NS
    drifting = frequency - 0.02 * 6.4e9 * np.exp(-(time - time[0]) / (2 * NS))
    f0, kp, kn, kq, residual, tau, drift = fits.gain_fit(drifting, vbp, vbn, 0.218, 0.331, -2.5, time)
    assert tau == pytest.approx(2 * NS)
    assert drift == pytest.approx(-0.02 * 6.4e9, rel=1e-6)
    assert f0 == pytest.approx(6.4e9, rel=1e-9) and kp == pytest.approx(-8.9e9, rel=1e-6)


def test_gain_fit_leaves_out_a_bend_the_wrong_way():
    frequency, vbp, vbn = gain_points(kq=-110e9)
    _, _, _, kq, residual, _, _ = fits.gain_fit(frequency, vbp, vbn, 0.218, 0.331, -2.5)
    assert kq == 0.0 and residual > 1e-4


def test_gain_fit_fails_when_vbn_never_moves():
    frequency, vbp, vbn = gain_points()
    with pytest.raises(fits.FitError):
        fits.gain_fit(frequency, vbp, np.full_like(vbn, 0.331), 0.218, 0.331, -2.5)


def test_gain_fit_fails_on_a_nan():
    frequency, vbp, vbn = gain_points()
    frequency[3] = np.nan
    with pytest.raises(fits.FitError):
        fits.gain_fit(frequency, vbp, vbn, 0.218, 0.331, -2.5)


def test_slope_of_a_map_from_two_sides():
    bias = fits.Bias(list(np.arange(0.02, 0.62, 0.005)), [], [], 800.0, 1e-12, 1.0)
    bias.vbp = list(0.01 + 0.98 * np.asarray(bias.vctrl))
    bias.vbn = list(0.42 - 0.4 * np.asarray(bias.vctrl))
    assert bias.slope("vbp", 0.216) == pytest.approx(0.98)
    assert bias.slope("vbn", 0.216) == pytest.approx(-0.4)
    assert bias.map("vbn", 0.2) == pytest.approx(0.34)


# a synthetic ring run with known gains

def synthetic_ring(f0=6.4e9, kp=-8.9e9, kn=50e9, kq=110e9, ratio=-2.5, tau_vbp=0.8 * NS, tau_vbn=0.2 * NS):
    """Ring outputs, vbp and vbn of the ring run's schedule, from a phase integrator with the fitted law."""
    step = 0.25 * PS
    time = np.arange(0, fits.RING_STOP, step)
    vbp_target = np.full_like(time, 0.218)
    vbn_target = np.full_like(time, 0.331)
    for start, shift in ((fits.SINK_AT, -0.024), (fits.SOURCE_AT, 0.049), (fits.RAISE_AT, -0.010), (fits.LOWER_AT, -0.030)):
        vbp_target[time >= start + fits.EDGE / 2] += shift
    for start, shift in ((fits.RAISE_AT, -0.006), (fits.LOWER_AT, 0.012)):
        vbn_target[time >= start + fits.EDGE / 2] += shift
    alpha_p, alpha_n = step / tau_vbp, step / tau_vbn
    vbp, vbn = np.empty_like(time), np.empty_like(time)
    vbp[0], vbn[0] = vbp_target[0], vbn_target[0]
    for index in range(1, time.size):
        vbp[index] = vbp[index - 1] + alpha_p * (vbp_target[index] - vbp[index - 1])
        vbn[index] = vbn[index - 1] + alpha_n * (vbn_target[index] - vbn[index - 1])
    dp, dn = vbp - 0.218, vbn - 0.331
    frequency = f0 + kp * dp + kn * dn + kq * fits.bend(dp, dn, ratio) ** 2

    # the window ends run at fixed frequencies of their own
    frequency[time >= fits.SLOW_END_AT] = 3.2e9
    frequency[time >= fits.FAST_END_AT] = 10e9
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)])
    ring = 0.2 * np.sin(2 * np.pi * phase)
    return time, 0.45 + ring, 0.45 - ring, vbp, vbn


def test_band_fit_recovers_a_known_ring():
    time, ring_p, ring_n, vbp, vbn = synthetic_ring()
    found = fits.band_fit(3, time, ring_p, ring_n, vbp, vbn, -2.5)
    assert found.band == 3
    assert found.f0 == pytest.approx(6.4e9, rel=2e-4)
    assert found.kp == pytest.approx(-8.9e9, rel=0.02)
    assert found.kn == pytest.approx(50e9, rel=0.02)
    assert found.kq == pytest.approx(110e9, rel=0.1)
    assert found.tau_vbn == pytest.approx(0.2 * NS, rel=0.05)
    assert found.fmin == pytest.approx(3.2e9, rel=1e-3)
    assert found.fmax == pytest.approx(10e9, rel=1e-3)


def test_band_fit_of_a_run_stopped_after_the_held_parts_is_the_same_fit():
    time, ring_p, ring_n, vbp, vbn = synthetic_ring()
    whole = fits.band_fit(3, time, ring_p, ring_n, vbp, vbn, -2.5)
    kept = time <= fits.HELD_STOP
    held = fits.band_fit(3, time[kept], ring_p[kept], ring_n[kept], vbp[kept], vbn[kept], -2.5, window_ends=False)
    for name in ("f0", "kp", "kn", "kq", "vbp0", "vbn0", "residual", "tau_vbn", "drift_tau", "drift"):
        assert getattr(held, name) == getattr(whole, name), name
    assert held.fmin == held.fmax == 0.0


def test_band_fit_needs_its_window_ends_unless_told():
    time, ring_p, ring_n, vbp, vbn = synthetic_ring()
    kept = time <= fits.HELD_STOP
    with pytest.raises(fits.FitError):
        fits.band_fit(3, time[kept], ring_p[kept], ring_n[kept], vbp[kept], vbn[kept], -2.5)


def band_record(band, f0):
    return fits.Band(band, f0, -8.9e9, 50e9, 110e9, 0.218, 0.331, 0.001, 0.2 * NS)


TT_BANDS = [9.4e9, 7.83e9, 6.43e9, 5.21e9, 4.27e9, 3.45e9, 2.8e9, 2.27e9]


def fake_ring_band(run, frequencies=TT_BANDS):
    def ring_band(where, band, vctrl, vbp_per_vbn, max_step, report=print, window_ends=True):
        run.append((band, max_step))
        return dataclasses.replace(band_record(band, frequencies[band]), fmin=0.5 * frequencies[band],
                                   fmax=1.5 * frequencies[band])
    return ring_band


def test_a_search_fit_runs_only_the_bands_the_search_counts(monkeypatch):
    run = []
    monkeypatch.setattr(fits, "ring_band", fake_ring_band(run))
    found = fits.ring_bands(None, 0.216, -2.5, report=lambda line: None, search=6.4e9)
    # the search counts bands 4, 2 and 3, in that order, and the first takes the 1 ps step of a band with no
    # faster band fitted
    assert [band for band, _ in run] == [4, 2, 3]
    assert [fit is not None for fit in found] == [False, False, True, True, True, False, False, False]
    assert dict(run)[4] == 1e-12
    assert dict(run)[3] == pytest.approx(1 / (60 * 6.43e9))
    run.clear()
    fits.ring_bands(None, 0.216, -2.5, report=lambda line: None, search=3.2e9)
    assert [band for band, _ in run] == [4, 6, 5]
    run.clear()
    fits.ring_bands(None, 0.216, -2.5, report=lambda line: None, search=[6.4e9, 3.2e9])
    assert [band for band, _ in run] == [4, 2, 3, 6, 5]


def test_each_band_takes_its_step_from_the_band_before(monkeypatch):
    run = []
    monkeypatch.setattr(fits, "ring_band", fake_ring_band(run))
    fits.ring_bands(None, 0.216, -2.5, report=lambda line: None)
    steps = dict(run)
    assert steps[0] == 1e-12
    assert steps[1] == pytest.approx(1 / (60 * 9.4e9))
    assert steps[7] == 4e-12


def test_a_ring_run_runs_once_at_its_step_and_a_stop_is_raised(monkeypatch, tmp_path):
    time, ring_p, ring_n, vbp, vbn = synthetic_ring()
    steps = []

    def simulate(where, name, text, minutes=15):
        steps.append(float(text.split("tran 0.5p ")[1].split()[2]))
        return tmp_path, ""

    monkeypatch.setattr(fits, "simulate", simulate)
    monkeypatch.setattr(fits.wave, "read", lambda path, names: {"time": time, "v(ring_p)": ring_p, "v(ring_n)": ring_n,
                                                                  "v(vbp)": vbp, "v(xring.vbn_ring)": vbn})
    where = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=0.7), header="h.spice", netlist="cells.spice")
    lines = []
    found = fits.ring_band(where, 7, 0.216, -2.5, 4e-12, lines.append)
    assert steps == pytest.approx([4e-12])
    assert found.f0 == pytest.approx(6.4e9, rel=2e-4)

    calls = []

    def stops(*args, **kwargs):
        calls.append(args)
        raise spice.SimulationError("run.sp: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 6.6e-10)")

    monkeypatch.setattr(fits, "simulate", stops)
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        fits.ring_band(where, 7, 0.216, -2.5, 4e-12, lines.append)
    assert len(calls) == 1


PUMP_PORTS = ".subckt pump up up_b dn dn_b vbn code0 code1 code2 vctrl vbp isolate vdd vss\n.ends\n"


@pytest.mark.parametrize("vctrl, window", [(0.2352, (0.225, 0.25)), (0.225, (0.215, 0.235)), (0.003, (0.0, 0.015)),
                                           (0.732, (0.72, 0.735))])
def test_pump_window_holds_two_grid_points_either_side_of_vctrl(vctrl, window):
    assert fits.pump_window(vctrl, 0.735) == pytest.approx(window)


def test_pump_window_refuses_a_vctrl_outside_the_supply():
    with pytest.raises(fits.FitError):
        fits.pump_window(0.8, 0.735)
    with pytest.raises(fits.FitError):
        fits.pump_window(-0.01, 0.735)


def test_pump_deck_sweeps_the_top_code_whole_and_the_others_near_vctrl_with_shunts(tmp_path):
    where = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=0.735), header="h.spice", netlist="cells.spice")
    text = fits.pump_deck(where, 0.2352, PUMP_PORTS.split()[2:])
    lines = text.splitlines()
    assert ".options rshunt=1e10" in lines and lines.index(".options rshunt=1e10") < lines.index(".control")
    sweeps = [line for line in lines if line.startswith("dc vout ")]
    assert sweeps == ["dc vout 0.225 0.25 0.005"] * 21 + ["dc vout 0 0.735 0.005"] * 3
    writes = [line.split()[1] for line in lines if line.startswith("wrdata ")]
    assert writes[-3:] == ["pump_code7_off.txt", "pump_code7_up.txt", "pump_code7_dn.txt"]


def write_sweeps(folder, voltages_of, currents):
    """Sweep files of every code and state, each current a function of code, state, pump and voltage."""
    for code in range(fits.CODES):
        voltage = voltages_of(code)
        for state in ("off", "up", "dn"):
            rows = ["v-sweep i(vint) i(vprop)"]
            rows += [f"{v:.6g} {currents(code, state, 'int', v):.9g} {currents(code, state, 'prop', v):.9g}" for v in voltage]
            (folder / f"pump_code{code}_{state}.txt").write_text("\n".join(rows) + "\n")


def fading(code, state, pump, voltage, vdd=0.735):
    """Switched currents into the output: up sinks fade toward ground, dn sources toward the supply."""
    unit = (1 + code) * 10e-6 if pump == "int" else 200e-6 * (1 + 0.01 * code)
    if state == "up":
        return unit * 0.5 * (1 + math.tanh((voltage - 0.04) / 0.03))
    if state == "dn":
        return -(0.8 if pump == "int" else 0.97) * unit * 0.5 * (1 + math.tanh((vdd - voltage - 0.25) / 0.04))
    return 0.0


def test_pump_fit_reads_the_window_sweeps_at_vctrl_and_the_top_codes_edges(tmp_path):
    vdd, vctrl = 0.735, 0.2352
    low, high = fits.pump_window(vctrl, vdd)
    whole = np.round(np.arange(0, vdd + 1e-9, fits.SWEEP_STEP), 6)
    window = np.round(np.arange(low, high + 1e-9, fits.SWEEP_STEP), 6)
    write_sweeps(tmp_path, lambda code: whole if code == fits.CODES - 1 else window, fading)
    pump = fits.pump_fit(tmp_path, vctrl, vdd)
    for code in range(fits.CODES):
        up = np.interp(vctrl, window, [fading(code, "up", "int", v) for v in window])
        dn = np.interp(vctrl, window, [-fading(code, "dn", "int", v) for v in window])
        assert pump.int_up[code] == pytest.approx(up, rel=1e-6)
        assert pump.int_dn[code] == pytest.approx(dn, rel=1e-6)
    assert pump.int_dn[3] == pytest.approx(0.8 * 40e-6, rel=1e-3) and pump.int_up[3] == pytest.approx(40e-6, rel=1e-3)
    assert pump.int_sink[0] == pytest.approx(0.04, abs=2e-3) and pump.int_source[0] == pytest.approx(0.25, abs=2e-3)
    assert pump.prop_up == pytest.approx(np.mean([200e-6 * (1 + 0.01 * code) for code in range(fits.CODES)]), rel=1e-3)
    assert pump.prop_dn == pytest.approx(0.97 * pump.prop_up, rel=1e-3)


def test_pump_fit_refuses_a_sweep_short_of_vctrl_or_states_on_other_voltages(tmp_path):
    vdd, vctrl = 0.735, 0.2352
    whole = np.round(np.arange(0, vdd + 1e-9, fits.SWEEP_STEP), 6)
    short = np.round(np.arange(0.15, 0.23 + 1e-9, fits.SWEEP_STEP), 6)
    write_sweeps(tmp_path, lambda code: short if code == 2 else whole, fading)
    with pytest.raises(fits.FitError, match="code 2: the sweep does not reach"):
        fits.pump_fit(tmp_path, vctrl, vdd)
    write_sweeps(tmp_path, lambda code: whole, fading)
    rows = (tmp_path / "pump_code4_dn.txt").read_text().splitlines()
    (tmp_path / "pump_code4_dn.txt").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(fits.FitError, match="code 4: the pump's sweeps do not share"):
        fits.pump_fit(tmp_path, vctrl, vdd)
    (tmp_path / "pump_code4_dn.txt").unlink()
    with pytest.raises(Exception, match="no such file"):
        fits.pump_fit(tmp_path, vctrl, vdd)


def test_pump_sweeps_run_once_and_a_failure_is_raised(monkeypatch, tmp_path):
    decks = []

    def simulate(where, name, text, minutes=15):
        decks.append(text)
        raise spice.SimulationError("pump.sp: ngspice failed (Error: Transient op failed, timestep too small)")

    netlist = tmp_path / "cells.spice"
    netlist.write_text(PUMP_PORTS)
    where = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=0.665), header="h.spice", netlist=netlist)
    monkeypatch.setattr(fits, "simulate", simulate)
    with pytest.raises(spice.SimulationError, match="Transient op failed"):
        fits.pump_currents(where, 0.212, print)
    assert len(decks) == 1 and ".options rshunt=1e10" in decks[0]


def test_the_kick_band_is_the_band_the_search_finds():
    ss_cold = [band_record(band, f0) for band, f0 in enumerate([5.61e9, 4.68e9, 3.9e9, 3.25e9, 2.71e9, 2.26e9, 1.88e9,
                                                                1.57e9])]
    assert fits.kick_band(ss_cold).band == 0
    crossed = [band_record(band, f0) for band, f0 in enumerate([9.4e9, 7.83e9, 7.9e9, 5.21e9, 4.27e9, 3.45e9, 2.8e9,
                                                                2.27e9])]
    assert fits.kick_band(crossed).band == 2
    with pytest.raises(fits.FitError, match="cal_fail"):
        fits.kick_band([band_record(band, 0.5 * fit.f0) for band, fit in enumerate(crossed)])


def test_band_fit_fails_on_a_stopped_ring():
    time, ring_p, ring_n, vbp, vbn = synthetic_ring()
    with pytest.raises(fits.FitError):
        fits.band_fit(3, time, np.full_like(ring_p, 0.7), np.full_like(ring_n, 0.45), vbp, vbn, -2.5)


def test_response_time_of_an_exponential():
    time = np.linspace(0, 4 * NS, 4001)
    value = 0.33 - 0.006 * (1 - np.exp(-np.clip(time - 1 * NS, 0, None) / (0.25 * NS)))
    found = fits.response_time(time, value, 1 * NS, (0.5 * NS, 1 * NS), (3 * NS, 4 * NS))
    assert found == pytest.approx(0.25 * NS, rel=0.01)


def test_response_time_fails_on_a_step_too_small():
    time = np.linspace(0, 4 * NS, 4001)
    value = 0.33 - 0.0005 * (time > 1 * NS)
    with pytest.raises(fits.FitError):
        fits.response_time(time, value, 1 * NS, (0.5 * NS, 1 * NS), (3 * NS, 4 * NS))


# dividers

def square(time, period, delay):
    return np.where(((time - delay) / period) % 1 < 0.5, 0.7, 0.0)


def test_latency_from_the_edge_that_ends_the_count():
    time = np.arange(0, 4 * NS, 0.5 * PS)
    out = square(time, 156.25 * PS, 0.0)
    # the 16th out edge after a release at 0.3 ns comes at 0.3125 + 15 * 0.15625 ns
    fb = np.where((time > 2.69025 * NS) & (time < 3.94 * NS), 0.7, 0.0)
    delay, count = fits.latency(time, out, fb, 0.35, 0.3 * NS, 156.25 * PS)
    assert delay == pytest.approx(34 * PS, abs=1 * PS)
    assert count == 16


def test_latency_fails_with_no_fb_edge():
    time = np.arange(0, 4 * NS, 0.5 * PS)
    with pytest.raises(fits.FitError):
        fits.latency(time, square(time, 156.25 * PS, 0.0), np.zeros_like(time), 0.35, 0.3 * NS, 156.25 * PS)


# pump headroom

@pytest.mark.parametrize("half, width", [(0.03, 0.02), (0.26, 0.01), (0.1, 0.05)])
def test_fade_edge_of_a_tanh_step(half, width):
    headroom = np.linspace(0, 0.7, 701)
    current = 30e-6 * (1 + np.tanh((headroom - half) / width))
    found_half, found_width = fits.fade_edge(headroom, current, 0.48)
    assert found_half == pytest.approx(half, abs=1e-4)
    assert found_width == pytest.approx(width, rel=0.02)


def test_fade_edge_fails_when_the_current_never_halves():
    headroom = np.linspace(0.1, 0.7, 121)
    with pytest.raises(fits.FitError):
        fits.fade_edge(headroom, np.full_like(headroom, 30e-6), 0.216)


def test_fade_edge_fails_with_the_preset_outside_the_sweep():
    headroom = np.linspace(0, 0.2, 41)
    with pytest.raises(fits.FitError):
        fits.fade_edge(headroom, 30e-6 * np.tanh(headroom / 0.1), 0.3)


# bias impedance

def test_impedance_fit_of_one_pole():
    frequency = np.logspace(6, 11, 201)
    magnitude = 820 / np.sqrt(1 + (2 * np.pi * frequency * 820 * 1.0e-12) ** 2)
    resistance, capacitance, decade = fits.impedance_fit(frequency, magnitude)
    assert resistance == pytest.approx(820, rel=1e-3)
    assert capacitance == pytest.approx(1.0e-12, rel=0.01)
    assert decade == pytest.approx(1.0, rel=0.02)


def test_impedance_fit_fails_on_a_flat_response():
    frequency = np.logspace(6, 11, 51)
    with pytest.raises(fits.FitError):
        fits.impedance_fit(frequency, np.full_like(frequency, 800.0))


# PFD and lock window

def test_pulse_width_after_settling():
    time = np.arange(0, 10 * NS, 1 * PS)
    value = np.where(((time % (2.5 * NS)) > 0.4 * NS) & ((time % (2.5 * NS)) < 0.45 * NS), 0.7, 0.0)
    assert fits.pulse_width(time, value, 0.35, 5 * NS) == pytest.approx(50 * PS, abs=1.5 * PS)


def test_window_threshold_in_either_order():
    skews = np.arange(30, 52, 2) * PS
    verdicts = skews > 40.5 * PS
    assert fits.window_threshold(skews, verdicts) == pytest.approx(41 * PS)
    assert fits.window_threshold(skews[::-1], verdicts[::-1]) == pytest.approx(41 * PS)


def test_window_threshold_fails_when_the_verdict_flickers():
    skews = np.arange(30, 52, 2) * PS
    with pytest.raises(fits.FitError):
        fits.window_threshold(skews, [0, 0, 1, 0, 1, 1, 1, 1, 1, 1, 1])
    with pytest.raises(fits.FitError):
        fits.window_threshold(skews, np.zeros(skews.size))


def test_lock_window_found_across_the_whole_sweep():
    skews = fits.SKEW_FIRST + np.arange(fits.SKEW_CYCLES) * fits.SKEW_STEP
    low, high = fits.LOCKWIN_RANGE
    assert skews[0] <= low - 10 * PS and skews[-1] >= high + 10 * PS and fits.SKEW_STEP <= 2 * PS
    assert fits.lock_window(skews, skews > 33.5 * PS, "UP") == pytest.approx(33 * PS)
    assert fits.window_threshold(skews, skews > 57.5 * PS) == pytest.approx(57 * PS)
    assert fits.window_threshold(skews, skews > 22.5 * PS) == pytest.approx(23 * PS)
    # a threshold beyond the sweep gives no turn, and fails
    with pytest.raises(fits.FitError, match="does not turn once"):
        fits.lock_window(skews, skews > 71.5 * PS, "UP")


@pytest.mark.parametrize("turn, first", [(55.5, "UP"), (27.5, "DN")])
def test_lock_window_outside_its_range_fails_with_its_figure(turn, first):
    skews = fits.SKEW_FIRST + np.arange(fits.SKEW_CYCLES) * fits.SKEW_STEP
    with pytest.raises(fits.FitError, match=rf"turns at {turn - 0.5:.1f} ps with {first} first, outside"):
        fits.lock_window(skews, skews > turn * PS, first)


# proportional kicks

KICK_LAW = dict(f0=6.4e9, kp=-7.9e9, kq=240e9)


def kicked_ring(f0=6.4e9, kp=-7.9e9, kq=240e9, tau=1.0 * NS):
    """vbp spikes of both signs and several sizes, and the edges of a ring that follows the kick law on them."""
    step = 0.1 * PS
    time = np.arange(2 * NS, 30 * NS, step)
    dp = np.zeros_like(time)
    for at, size in ((5, 0.04), (8, -0.037), (11, 0.02), (14, -0.019), (17, 0.01), (19, -0.01), (22, 0.004), (24, -0.004)):
        later = time >= at * NS
        dp[later] += size * np.exp(-(time[later] - at * NS) / tau)
    frequency = f0 + kp * dp + kq * fits.bend(dp, 0.0, 0.0) ** 2
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)])
    edges = np.interp(np.arange(0.5, phase[-1] - 0.5, 0.5), phase, time)
    return edges, time, dp


def test_kick_gains_recover_the_law():
    edges, time, dp = kicked_ring()
    f0, kp, kq, residual = fits.kick_gains(edges, time, dp)
    assert f0 == pytest.approx(6.4e9, rel=1e-6)
    assert kp == pytest.approx(-7.9e9, rel=1e-3)
    assert kq == pytest.approx(240e9, rel=1e-2)
    assert residual < 1e-4


def test_kick_gains_keep_the_sign_of_each_gain():
    edges, time, dp = kicked_ring(kp=7.9e9, kq=-240e9)
    _, kp, kq, _ = fits.kick_gains(edges, time, dp)
    assert kp == pytest.approx(7.9e9, rel=1e-3) and kq == pytest.approx(-240e9, rel=1e-2)


def test_kick_gains_fail_when_vbp_never_moves_or_is_not_a_number():
    edges, time, dp = kicked_ring()
    with pytest.raises(fits.FitError):
        fits.kick_gains(edges, time, np.zeros_like(dp))
    dp[100] = np.nan
    with pytest.raises(fits.FitError):
        fits.kick_gains(edges, time, dp)


def kick_charges(up=300e-6, dn=325e-6, lock=1.6e-15):
    skews = np.asarray(fits.KICK_SKEWS)
    return skews, lock + dn * np.maximum(-skews, 0) - up * np.maximum(skews, 0)


def test_charge_fit_recovers_each_current_and_the_lock_charge():
    skews, charges = kick_charges()
    up, dn, lock = fits.charge_fit(skews, charges)
    assert up == pytest.approx(300e-6, rel=1e-9)
    assert dn == pytest.approx(325e-6, rel=1e-9)
    assert lock == pytest.approx(1.6e-15, rel=1e-6)


def test_charge_fit_tells_up_from_dn():
    skews, charges = kick_charges(up=150e-6, dn=600e-6)
    up, dn, _ = fits.charge_fit(skews, charges)
    assert up == pytest.approx(150e-6, rel=1e-9) and dn == pytest.approx(600e-6, rel=1e-9)


def test_charge_fit_fails_on_a_pump_that_runs_backwards_or_a_garbled_run():
    skews, charges = kick_charges()
    with pytest.raises(fits.FitError):
        fits.charge_fit(skews, -charges)
    with pytest.raises(fits.FitError):
        fits.charge_fit(np.zeros_like(skews), charges)
    charges[2] = np.nan
    with pytest.raises(fits.FitError):
        fits.charge_fit(skews, charges)


def test_slot_charges_of_pulses():
    time = np.arange(0, fits.KICK_START + len(fits.KICK_SKEWS) * 2.5 * NS, 0.5 * PS)
    current = np.zeros_like(time)
    for cycle, width in enumerate(np.linspace(20, 200, len(fits.KICK_SKEWS))):
        at = fits.KICK_START + cycle * 2.5 * NS
        current[(time >= at) & (time < at + width * PS)] = 300e-6
    charges = fits.slot_charges(time, current, len(fits.KICK_SKEWS))
    assert charges == pytest.approx(300e-6 * np.linspace(20, 200, len(fits.KICK_SKEWS)) * PS, rel=2e-3)


def test_slot_charges_fail_on_a_short_record():
    time = np.arange(0, 10 * NS, 1 * PS)
    with pytest.raises(fits.FitError):
        fits.slot_charges(time, np.zeros_like(time), len(fits.KICK_SKEWS))


def test_bias_response_to_a_current_step():
    time = np.concatenate([np.linspace(0, 1 * NS, 11), np.linspace(1.001 * NS, 8 * NS, 3000)])
    current = np.where(time > 1 * NS, 100e-6, 0.0)
    move = fits.bias_response(time, current, 800.0, 2e-12, start=0.002)
    tau = 1.6 * NS
    expected = 0.002 * np.exp(-time / tau) + 0.08 * (1 - np.exp(-np.clip(time - 1 * NS, 0, None) / tau))
    assert move == pytest.approx(expected, abs=1e-4)


def test_bias_response_fails_without_a_capacitance():
    time = np.linspace(0, 1 * NS, 11)
    with pytest.raises(fits.FitError):
        fits.bias_response(time, np.zeros_like(time), 800.0, 0.0)


def kick_record(**changes):
    values = dict(band=2, code=3, vctrl=0.216, f0=6.39e9, kp=-7.9e9, kq=240e9, vbp0=0.2175, vbn0=0.3305, residual=0.005,
                  prop_up=200e-6, prop_dn=220e-6, prop_lock=5e-12, int_up=33e-6, int_dn=35e-6, int_lock=4e-12)
    values.update(changes)
    return fits.Kick(**values)


def linear_bias():
    vctrl = np.arange(0.02, 0.62, 0.005)
    return fits.Bias(list(vctrl), list(0.004 + 0.99 * vctrl), list(0.42 - 0.4 * vctrl), 800.0, 2e-12, 1.0)


def test_a_kick_keeps_the_static_gain_and_scales_the_codes():
    band = fits.Band(2, 6.4e9, -8.9e9, 50e9, 110e9, 0.218, 0.331, 0.001, 0.2 * NS)
    pump = fits.Pump([9e-6 * (code + 1) for code in range(8)], [9.1e-6 * (code + 1) for code in range(8)], 196e-6, 197e-6,
                     0.001, (0.03, 0.04), (0.26, 0.04), (0.03, 0.04), (0.21, 0.04))
    bias = linear_bias()
    kick = kick_record()
    new_band, new_pump = fits.kicked(band, pump, kick, bias)
    assert new_band.kp * 0.99 + new_band.kn * -0.4 == pytest.approx(band.kp * 0.99 + band.kn * -0.4, rel=1e-9)
    assert (new_band.f0, new_band.kp, new_band.kq, new_band.vbp0) == (6.39e9, -7.9e9, 240e9, 0.2175)
    assert new_pump.int_up[3] == pytest.approx(33e-6) and new_pump.int_up[7] == pytest.approx(66e-6)
    assert new_pump.int_dn[0] == pytest.approx(35e-6 / 4)
    assert (new_pump.prop_up, new_pump.prop_dn, new_pump.prop_lock, new_pump.int_lock) == (200e-6, 220e-6, 5e-12, 4e-12)


def test_target_vctrl_of_a_known_band():
    band = fits.Band(2, 6.4e9, -8.9e9, 50e9, 0.0, 0.218, 0.331, 0.001, 0.2 * NS)
    bias = linear_bias()
    found = fits.target_vctrl(band, bias, -2.5, 6.5e9, 0.2)
    dp, dn = bias.map("vbp", found) - 0.218, bias.map("vbn", found) - 0.331
    assert 6.4e9 - 8.9e9 * dp + 50e9 * dn == pytest.approx(6.5e9, rel=1e-7)
    with pytest.raises(fits.FitError):
        fits.target_vctrl(band, bias, -2.5, 40e9, 0.2)


def test_a_fits_record_keeps_its_kick():
    bands = [None] * fits.BANDS
    bands[2] = fits.Band(2, 6.4e9, -8.9e9, 50e9, 110e9, 0.218, 0.331, 0.001, 0.2 * NS)
    pump = fits.Pump([9e-6] * 8, [9e-6] * 8, 196e-6, 197e-6, 0.001, (0.03, 0.04), (0.26, 0.04), (0.03, 0.04), (0.21, 0.04),
                     5e-12, 4e-12)
    record = fits.Fits("tt", 0.7, 0.22, bands, 34e-12, pump, linear_bias(), 49e-12, 41e-12, 39e-12, 30e-12, 1.0,
                       (1410.0, 630.0), -2.5, kick_record())
    again = fits.Fits.from_json(json.loads(json.dumps(record.to_json())))
    assert again.kick == record.kick and again.pump == record.pump
    assert again.parameters()["pump_prop_lock"] == 5e-12


def test_fits_of_the_loop_alone_drive_no_transient_model():
    bands = [None] * fits.BANDS
    bands[2] = fits.Band(2, 6.4e9, -8.9e9, 50e9, 110e9, 0.218, 0.331, 0.001, 0.2 * NS)
    pump = fits.Pump([9e-6] * 8, [9e-6] * 8, 196e-6, 197e-6, 0.001, (0.03, 0.04), (0.26, 0.04), (0.03, 0.04), (0.21, 0.04))
    record = fits.Fits("tt", 0.7, 0.22, bands, None, pump, linear_bias(), None, None, None, 30e-12, 1.0,
                       (1410.0, 630.0), -2.5, kick_record())
    assert record.frequency(2, 0.218 / 0.99) > 0
    with pytest.raises(fits.FitError):
        record.parameters()


# design values from the netlists

def test_loop_capacitor_and_tap_from_a_netlist(cases):
    text = (cases / "model" / "netlist_c1.sp").read_text()
    assert fits.loop_capacitor(text) == pytest.approx(30e-12)
    assert fits.preset_tap(["* no tap here\n", text]) == pytest.approx((1410, 630))


def test_missing_capacitor_or_tap_fails(cases):
    with pytest.raises(fits.FitError):
        fits.loop_capacitor((cases / "model" / "area.sp").read_text())
    with pytest.raises(fits.FitError):
        fits.preset_tap([(cases / "model" / "area.sp").read_text()])


def test_a_garbled_fits_record_fails(cases):
    with pytest.raises(fits.FitError):
        fits.Fits.from_json(json.loads((cases / "model" / "fits_garbled.json").read_text()))


# band and code at each N

def test_band_choice_takes_the_band_of_the_search():
    falling = [9.4e9, 7.8e9, 6.4e9, 5.2e9, 4.3e9, 3.5e9, 2.8e9, 2.3e9]
    assert model.choose_band(falling, 6.4e9) == 2
    assert model.choose_band(falling, 5.6e9) == 3
    assert model.choose_band(falling, 3.2e9) == 5


def test_band_choice_follows_the_search_through_crossed_bands():
    # band 1 is the slowest band at 58 counts or more, but the search keeps band 2 and never counts band 1
    assert model.choose_band([9.4e9, 7.83e9, 7.9e9, 5.21e9, 4.27e9, 3.45e9, 2.8e9, 2.27e9], 6.4e9) == 2
    # band 5 is the slowest fast enough at N = 8, but the search keeps band 6 and refuses band 7
    assert model.choose_band([9.4e9, 7.83e9, 6.43e9, 5.21e9, 4.27e9, 2.95e9, 3.05e9, 2.27e9], 3.2e9) == 6


def test_band_choice_keeps_band_0_under_the_keep_count_inside_the_check():
    # 5.61 GHz counts 56, under 58 but inside 48 to 102, so the controller releases on band 0
    assert model.choose_band([5.61e9, 4.68e9, 3.9e9, 3.25e9, 2.71e9, 2.26e9, 1.88e9, 1.57e9], 6.4e9) == 0


def test_band_choice_counts_a_band_left_out_as_stopped():
    falling = [9.4e9, 7.8e9, 6.4e9, 5.2e9, None, None, None, None]
    assert model.choose_band(falling, 6.4e9) == 2
    assert model.choose_band([None, 5.9e9, 5.0e9], 6.4e9) == 1
    with pytest.raises(model.ModelError, match="cal_fail"):
        model.choose_band([None, None, 5.0e9], 6.4e9)
    with pytest.raises(model.ModelError):
        model.choose_band([None] * 8, 6.4e9)


def test_band_choice_keeps_a_band_just_above_58_of_64():
    table = [6.0e9, 5.79e9, 5.81e9, 4.0e9]
    assert model.choose_band(table, 6.4e9) == 2


def test_band_choice_fails_where_the_controller_raises_cal_fail():
    with pytest.raises(model.ModelError, match="band 0.*count of 44"):
        model.choose_band([4.48e9, 3.7e9], 6.4e9)
    with pytest.raises(model.ModelError, match="band 7.*count of 110"):
        model.choose_band([18e9, 16e9, 14e9, 12e9, 10e9, 9e9, 8e9, 5.5e9], 3.2e9)
    with pytest.raises(model.ModelError):
        model.choose_band([float("nan"), 6.4e9], 6.4e9)


def test_the_pump_table_loads():
    table = model.load_table()
    assert set(table) == set(model.RATIOS)
    assert all(len(codes) == 8 for codes in table.values())


@pytest.mark.parametrize("name", ["table_short.toml", "table_code8.toml", "table_garbled.toml", "no_such_table.toml"])
def test_a_bad_pump_table_fails(cases, name):
    with pytest.raises(model.ModelError):
        model.load_table(cases / "model" / name)


# phase-domain loop

def response(zeta, fn, frequency):
    wn = 2 * np.pi * fn
    s = 2j * np.pi * frequency
    return 20 * np.log10(np.abs((2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)))


def test_second_order_closed_form_at_zeta_0707():
    bandwidth, peaking = model.second_order(1 / math.sqrt(2), 10e6)
    assert bandwidth == pytest.approx(20.6e6, rel=2e-3)
    assert peaking == pytest.approx(2.09, abs=0.01)


@pytest.mark.parametrize("zeta, fn", [(0.7, 10e6), (1.2, 8e6), (0.85, 7e6)])
def test_bandwidth_and_peaking_against_the_closed_form(zeta, fn):
    frequency = np.logspace(4, 10, 1201)
    gain_db = response(zeta, fn, frequency)
    bandwidth, peaking = model.second_order(zeta, fn)
    assert model.bandwidth(frequency, gain_db) == pytest.approx(bandwidth, rel=2e-3)
    assert model.peaking(gain_db) == pytest.approx(peaking, abs=0.01)


def test_bandwidth_fails_off_zero_db_or_without_a_corner():
    frequency = np.logspace(4, 10, 601)
    with pytest.raises(model.ModelError):
        model.bandwidth(frequency, response(0.7, 10e6, frequency) - 1.0)
    with pytest.raises(model.ModelError):
        model.bandwidth(frequency[:200], response(0.7, 10e6, frequency[:200]))
    with pytest.raises(model.ModelError):
        model.peaking([0.0, float("nan"), -3.0])


def loop_values(**changes):
    values = dict(n=16, band=2, code=3, vctrl=0.216, i_int=47e-6, i_prop=205e-6, c1=30e-12, rgm=800.0, cvbp=1e-12,
                  tau=0.2e-9, kp=-8.9e9, kn=50e9, dvbp=0.985, dvbn=-0.393)
    values.update(changes)
    return model.LoopValues(**values)


def test_natural_frequency_and_damping_by_hand():
    values = loop_values()
    kc = -8.9e9 * 0.985 + 50e9 * -0.393
    wn = math.sqrt(47e-6 * abs(kc) / (16 * 30e-12))
    zeta, fn = values.natural()
    assert fn == pytest.approx(wn / (2 * math.pi))
    assert zeta == pytest.approx(205e-6 * 800 * 8.9e9 / (2 * 16 * wn))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed for the phase-domain netlist")
def test_phase_loop_netlist_against_the_closed_form(tmp_path):
    # With the vbp pole and the lag made negligible, the netlist is the two-pole loop of natural().
    values = loop_values(cvbp=1e-18, tau=1e-15)
    frequency, gain_db = model.closed_loop(tmp_path, values)
    bandwidth, peaking = model.second_order(*values.natural())
    assert model.bandwidth(frequency, gain_db) == pytest.approx(bandwidth, rel=5e-3)
    assert model.peaking(gain_db) == pytest.approx(peaking, abs=0.02)


# area

def test_area_counts_every_instance(cases):
    fins, farad, area = model.area([(cases / "model" / "area.sp").read_text()], top="top")
    assert fins == 2 * (4 + 2) + 10
    assert farad == pytest.approx(2 * 10e-15 + 1e-12)
    assert area == pytest.approx(22 * model.AREA_PER_FIN + 102.0)


@pytest.mark.parametrize("name", ["unsized.sp", "orphan.sp"])
def test_area_fails_on_an_unsized_device_or_a_missing_cell(cases, name):
    with pytest.raises(model.ModelError):
        model.area([(cases / "model" / name).read_text()], top="top")


def test_area_fails_without_the_top(cases):
    with pytest.raises(model.ModelError):
        model.area([(cases / "model" / "area.sp").read_text()], top="pll")


# model runs

def test_a_uic_model_run_starts_the_supply_at_its_level(tmp_path):
    # C1 and the vbp capacitor return to vdd, so a supply left at 0 V by uic would lift vctrl and vbp by VDD.
    where = type("Where", (), {"header": tmp_path / "header.spice"})()
    deck = model.model_deck(where, tmp_path / "vco.osdi", {}, [".ic v(xmodel.vctrl)=0.2"], 1e-9, ["v(fb)"])
    lines = deck.splitlines()
    assert next(line for line in lines if line.startswith("tran ")).endswith(" uic")
    assert lines.index("Vsupply vdd 0 {vdd}") < lines.index(".ic v(vdd)={vdd}") < lines.index(".ic v(xmodel.vctrl)=0.2")


# oscillator

VCO_DECK = """* vco alone
.model fitted vco f0_2=6.4e9 kp_2=-8.9e9 kn_2=50e9 kq_2=110e9 vbp0_2=0.218 vbn0_2=0.331 fmin_2=3e9 fmax_2=10e9
+ vbp_per_vbn=-2.5 bend_limit=0.06 latency=34p
Vdd vdd 0 0.7
Vvbp vbp 0 {vbp}
Vvbn vbn 0 0.331
Vband0 band0 0 0
Vband1 band1 0 0.7
Vband2 band2 0 0
Vratio0 ratio0 0 0
Vratio1 ratio1 0 0
Vratio2 ratio2 0 0.7
Vrun run 0 0.7
Vdivrst divrst 0 pwl(0 0.7 1n 0.7 1.02n 0)
Nvco vbp vbn band0 band1 band2 ratio0 ratio1 ratio2 run divrst fb vdd 0 fitted
.control
pre_osdi {library}
tran 10p 12n 0 100p
meas tran first when v(fb)=0.35 rise=1
meas tran fourth when v(fb)=0.35 rise=4
.endc
.end
"""


@pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                    reason="openvaf and ngspice are needed for the oscillator")
@pytest.mark.parametrize("vbp, frequency", [(0.218, 6.4e9), (0.198, 6.4e9 + 8.9e9 * 0.02 + 110e9 * (0.06 * math.tanh(0.02 / 0.06)) ** 2)])
def test_oscillator_divides_and_starts_on_time(tmp_path, vbp, frequency):
    from baize import spice
    library = model.build_vco(tmp_path)
    log = spice.run(VCO_DECK.format(vbp=vbp, library=library), tmp_path, "vco", minutes=2)
    found = spice.figures(log)
    assert (found["fourth"] - found["first"]) / 3 == pytest.approx(16 / frequency, rel=1e-3)
    assert found["first"] - 1.01e-9 == pytest.approx(16 / frequency + 34e-12, abs=3e-12)
