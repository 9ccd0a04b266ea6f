import dataclasses
import json
import math

import numpy as np
import pytest

from baize import fits, loop, logic, model, relock, standby

NS = 1e-9


# the standby deck under a corner's header and cells

@pytest.fixture
def where(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pump a b\n.ends pump\n.subckt c1 vctrl vss\n.ends c1\n")
    return loop.Setup(tmp_path, None, header, netlist)


def test_bench_deck_drops_the_netlist_cells_and_sets_parameters_ahead_of_control(where, tmp_path):
    deck = tmp_path / "bench" / "standby.sp"
    deck.parent.mkdir()
    deck.write_text('* title\n.include "../spice/pump.sp"\n.include "../spice/pfd.sp"\n.param vc0=0.225\n.control\n'
                    "tran 1n 1u\n.endc\n.end\n")
    text = standby.bench_deck(where, deck, {"vc0": 0.2165, "code": 2})
    lines = text.splitlines()
    assert lines[0] == "* title" and lines[1] == f'.include "{where.header}"' and lines[2] == f'.include "{where.netlist}"'
    assert "pump.sp" not in text
    assert f'.include "{(tmp_path / "spice" / "pfd.sp").resolve()}"' in lines
    assert lines.index(".param vc0=0.2165") > lines.index(".param vc0=0.225")
    assert lines.index(".param code=2") < lines.index(".control")


def test_bench_deck_without_a_control_block_fails(where, tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* title\nR1 a 0 1k\n.end\n")
    with pytest.raises(standby.StandbyError):
        standby.bench_deck(where, deck, {"vc0": 0.2})


# the standby run's figures

def standby_log(droop_mv=-0.0654, pump=0.2066, bias=-0.0317, tap=-0.4890, total=None):
    total = pump + bias + tap if total is None else total
    return "\n".join([
        "Doing analysis at TEMP = 125.000000",
        "leak_pump           =  2.066e-10",
        "standby_vctrl_start_v = 0.226513",
        f"standby_droop_mv = {droop_mv}",
        "standby_vbn_move_mv = -0.0297",
        "standby_vbp_move_mv = 0.0635",
        "standby_trim_move_mv = -0.327",
        f"standby_leak_pump_na = {pump}",
        f"standby_leak_bias_na = {bias}",
        f"standby_leak_tap_na = {tap}",
        f"standby_leak_na = {total}",
        "standby_supply_pfd_ua = 0.185",
        "standby_supply_lockwin_ua = 0.1295",
        "standby_supply_pump_ua = 1.7026",
        "standby_supply_bias_ua = 489.734",
        "standby_supply_tap_ua = 0.0419",
        "standby_supply_c1_ua = -0.0004",
    ]) + "\n"


def test_read_standby_takes_every_figure_in_its_unit():
    found = standby.read_standby(standby_log(), 1, 24e-12)
    assert found.vctrl == pytest.approx(0.226513)
    assert found.droop == pytest.approx(-65.4e-6)
    assert found.leak_pump == pytest.approx(0.2066e-9) and found.leak_tap == pytest.approx(-0.489e-9)
    assert found.leak == pytest.approx(-0.3141e-9)
    assert found.supplies["bias"] == pytest.approx(489.734e-6) and found.supplies["pump"] == pytest.approx(1.7026e-6)
    assert found.supplies["c1"] == pytest.approx(-0.4e-9)
    assert found.supply == pytest.approx(491.7926e-6)
    assert found.vbn_move == pytest.approx(-29.7e-6) and found.vbp_move == pytest.approx(63.5e-6)
    assert found.trim_move == pytest.approx(-327e-6)
    assert (found.code, found.stay) == (1, 5e-6)


def test_read_standby_fails_when_the_probes_miss_a_path():
    # 24 pF falling 3 mV in 5 us needs 14.4 nA, and the probes read 7.2 nA
    with pytest.raises(standby.StandbyError, match="not probed"):
        standby.read_standby(standby_log(droop_mv=3.0, pump=7.2, bias=0.0, tap=0.0), 1, 24e-12)


def test_read_standby_catches_a_droop_of_the_wrong_sign():
    with pytest.raises(standby.StandbyError):
        standby.read_standby(standby_log(droop_mv=0.0654), 1, 24e-12)


def test_read_standby_compares_no_droop_below_a_tenth_of_a_nanoampere():
    found = standby.read_standby(standby_log(droop_mv=-0.0006, pump=0.0066, bias=-0.0163, tap=0.0027), 2, 30e-12)
    assert found.leak == pytest.approx(-0.007e-9)


def test_read_standby_fails_when_the_total_is_not_the_sum():
    with pytest.raises(standby.StandbyError, match="sum"):
        standby.read_standby(standby_log(total=-0.6282), 1, 24e-12)


def test_read_standby_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(standby.StandbyError, match="standby_supply_pump_ua"):
        standby.read_standby(standby_log().replace("standby_supply_pump_ua = 1.7026", ""), 1, 24e-12)
    with pytest.raises(standby.StandbyError, match="standby_trim_move_mv"):
        standby.read_standby(standby_log().replace("standby_trim_move_mv = -0.327", ""), 1, 24e-12)
    with pytest.raises(standby.StandbyError):
        standby.read_standby(standby_log().replace("= 489.734", "= nan"), 1, 24e-12)
    with pytest.raises(standby.StandbyError, match="standby_droop_mv"):
        standby.read_standby(standby_log().replace("= -0.0654", "= nan"), 1, 24e-12)


def test_droop_leak_of_a_known_droop():
    assert standby.droop_leak(1e-3, 30e-12, 5e-6) == pytest.approx(6e-9)
    assert standby.droop_leak(-1e-3, 24e-12) == pytest.approx(-4.8e-9)
    with pytest.raises(standby.StandbyError):
        standby.droop_leak(1e-3, 0.0)


# the ring's restart

TAU = standby.RESTART_TAUS[12]


def ring(run_at=0.5 * NS, delay=0.17 * NS, drift=-0.04, tau=TAU, final=6.4e9, startup=0.5 * NS, stop=10.5 * NS):
    """A stopped ring whose phase starts delay after run_at, half as fast again for startup, then drifting in."""
    time = np.arange(0, stop, 0.25e-12)
    first = run_at + delay
    since = np.maximum(time - first, 0)
    rate = final * np.where(since < startup, 1.5, 1 + drift * np.exp(-since / tau))
    phase = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))])
    difference = np.where(time < first, -0.03, 0.3 * np.sin(2 * math.pi * phase))
    return time, 0.5 + difference / 2, 0.5 - difference / 2


def test_restart_fit_recovers_a_known_restart():
    delay, drift, tau, settle, final, residual = standby.restart_fit(*ring(), 0.5 * NS)
    assert delay == pytest.approx(0.17 * NS, abs=0.5e-12)
    assert drift == pytest.approx(-0.04, rel=0.02)
    assert tau == pytest.approx(TAU, rel=1e-9)
    assert final == pytest.approx(6.4e9, rel=2e-4)
    # the last period 1% off ends near 0.17 + tau*ln(4) ns after run
    assert settle == pytest.approx(0.17 * NS + TAU * math.log(4), abs=0.2 * NS)
    assert residual < 2e-4


def test_restart_fit_keeps_the_drift_sign_and_size():
    _, drift, _, _, _, _ = standby.restart_fit(*ring(drift=0.08), 0.5 * NS)
    assert drift == pytest.approx(0.08, rel=0.02)
    delay, _, _, _, _, _ = standby.restart_fit(*ring(delay=0.34 * NS), 0.5 * NS)
    assert delay == pytest.approx(0.34 * NS, abs=0.5e-12)


def test_restart_fit_fails_on_a_ring_that_stays_stopped_or_is_not_a_number():
    time, ring_p, ring_n = ring()
    with pytest.raises(standby.StandbyError, match="did not restart"):
        standby.restart_fit(time, ring_p, ring_p, 0.5 * NS)
    ring_p[4000] = np.nan
    with pytest.raises(standby.StandbyError):
        standby.restart_fit(time, ring_p, ring_n, 0.5 * NS)


def test_mean_before_of_a_ramp():
    time = np.linspace(0, 1 * NS, 101)
    assert standby.mean_before(time, 2 * time / NS, 0.5 * NS) == pytest.approx(0.5)
    with pytest.raises(standby.StandbyError):
        standby.mean_before(time, time, -1.0)


# the record and the model's parameters

def record(**extra):
    bands = [fits.Band(band, 6.4e9, -8.9e9, 50e9, 110e9, 0.218, 0.331, 0.001, 0.2 * NS, 5e9, 8e9) for band in range(8)]
    pump = fits.Pump([9e-6] * 8, [9e-6] * 8, 196e-6, 197e-6, 0.001, (0.03, 0.04), (0.26, 0.04), (0.03, 0.04),
                     (0.21, 0.04))
    grid = [0.02 + 0.005 * index for index in range(120)]
    bias = fits.Bias(grid, [0.99 * value for value in grid], [0.55 - 0.4 * value for value in grid], 843.0, 1.9e-12, 1.0)
    return fits.Fits("ff", 0.735, 0.2366, bands, 34e-12, pump, bias, 49e-12, 41e-12, 39e-12, 30e-12, 0.8,
                     (1410.0, 630.0), -2.5, **extra)


SUPPLIES = {"bias": 489.734e-6, "pump": 1.7026e-6, "pfd": 0.185e-6, "lockwin": 0.1295e-6, "tap": 0.0419e-6, "c1": -0.4e-9}
STANDBY = fits.Standby(0.2265, 1, 5e-6, -65.4e-6, 0.2066e-9, -0.0317e-9, -0.489e-9, SUPPLIES, -29.7e-6, 63.5e-6, -327e-6)
RESTART = fits.Restart(5, 0.2265, 138.6e-12, -0.1145, 1.0e-9, 2.63e-9, 6.387e9, 2.4e-4,
                       {"ring": 37.49e-6, "outbuf": 27.89e-6, "dividers": 0.326e-6, "bias": 489.2e-6})


def test_parameters_give_a_ring_that_restarts_at_once_without_the_runs():
    values = record().parameters()
    assert (values["vco_restart"], values["vco_restart_drift"], values["vctrl_leak"], values["vco_running_step"]) == (0, 0, 0, 0)
    assert values["vco_restart_tau"] > 0


def test_parameters_carry_the_restart_and_the_leakage():
    values = record(standby=STANDBY, restart=RESTART).parameters()
    assert values["vco_restart"] == 138.6e-12 and values["vco_restart_drift"] == -0.1145
    assert values["vco_restart_tau"] == 1.0e-9
    assert values["vctrl_leak"] == pytest.approx(-0.3141e-9)


def test_a_fits_record_keeps_its_standby_and_restart_and_an_old_one_loads():
    again = fits.Fits.from_json(json.loads(json.dumps(record(standby=STANDBY, restart=RESTART).to_json())))
    assert again.standby == STANDBY and again.restart == RESTART
    old = record().to_json()
    del old["standby"], old["restart"]
    assert fits.Fits.from_json(old).restart is None
    with pytest.raises(fits.FitError):
        fits.Fits.from_json({**old, "restart": {"band": 5}})


# the model's relock

def test_with_standby_raises_the_pin_between_its_edges_and_keeps_the_bus():
    events, _ = logic.schedule((), 10)
    merged = relock.with_standby(events, 2101250, 7102600)
    assert [ps for ps, _ in merged] == sorted({ps for ps, _ in events} | {2101250, 7102600})
    assert all(state["standby"] == int(2101250 <= ps < 7102600) for ps, state in merged)
    assert merged[-1][1]["rst_n"] == 1 and merged[1][1]["rst_n"] == 0
    with pytest.raises(relock.RelockError):
        relock.with_standby(events, 7102600, 2101250)


def trace(relock_ps=7150000, run_low=(2106250, 7105000), band=(5, 5), first_lock=1100000):
    """pll_ctrl's outputs around a standby from 2101.25 ns and a wake at 7102.6 ns."""
    locked = [(0, 0)] + ([(first_lock, 1), (2103750, 0)] if first_lock else [])
    changes = {"locked": locked + ([(relock_ps, 1)] if relock_ps else []),
               "isolate": [(0, 1), (800000, 0), (2105000, 1), (7107500, 0)],
               "hold": [(0, 1), (800000, 0), (2103750, 1), (7110000, 0)],
               "run": [(0, 1)] + ([(run_low[0], 0), (run_low[1], 1)] if run_low else []),
               "band2": [(0, 0), (100000, band[0] >> 2 & 1), (7120000, band[1] >> 2 & 1)],
               "band1": [(0, 0), (100000, band[0] >> 1 & 1), (7120000, band[1] >> 1 & 1)],
               "band0": [(0, 0), (100000, band[0] & 1), (7120000, band[1] & 1)],
               "code2": [(0, 0)], "code1": [(0, 0)], "code0": [(0, 0), (800000, 1)]}
    return logic.Trace(changes)


def test_relock_time_from_the_wake_to_locked():
    relock_ns, kept = relock.relock_time(trace(), 2101250, 7102600)
    assert relock_ns == pytest.approx(47.4)
    assert kept == (5, 1)
    assert relock.changes(trace(), "locked", 1, 0, 2101250) == [1100000]


def test_relock_time_fails_when_the_loop_was_not_locked_or_never_stopped():
    with pytest.raises(relock.RelockError, match="not locked"):
        relock.relock_time(trace(first_lock=None), 2101250, 7102600)
    with pytest.raises(relock.RelockError, match="stop the ring"):
        relock.relock_time(trace(run_low=None), 2101250, 7102600)


def test_relock_time_fails_with_no_relock_or_a_lost_band():
    with pytest.raises(relock.RelockError, match="no relock"):
        relock.relock_time(trace(relock_ps=None), 2101250, 7102600)
    with pytest.raises(relock.RelockError, match="band and code"):
        relock.relock_time(trace(band=(5, 4)), 2101250, 7102600)


def test_the_standby_deck_probes_every_block_on_vctrl_in_the_top():
    root = standby.DECK.parent.parent
    top = (root / "spice" / "pll.sp").read_text()
    on_vctrl = {line.split()[-1] for line in top.splitlines() if line.startswith("x") and "vctrl" in line.split()[1:-1]}
    deck = standby.DECK.read_text().splitlines()
    probed = {line.split()[2] for line in deck if line.startswith("Vprobe_") and line.split()[1] == "vctrl"}
    for block in on_vctrl:
        instances = [line.split() for line in deck if line.startswith("x") and line.split()[-1] == block]
        assert len(instances) == 1, block
        nodes = set(instances[0][1:-1])
        assert nodes & probed or (block == "c1" and "vctrl" in nodes), block
    assert on_vctrl >= {"pump", "c1", "bias", "preset_tap"}


# standby power by block

def test_standby_supplies_sum_each_block_from_its_run():
    found = standby.standby_supplies(STANDBY, RESTART)
    assert list(found) == ["bias", "pump", "ring", "outbuf", "dividers", "pfd_lockwin", "tap", "c1"]
    assert found["bias"] == 489.734e-6 and found["ring"] == 37.49e-6 and found["outbuf"] == 27.89e-6
    assert found["pfd_lockwin"] == pytest.approx(0.3145e-6)
    # 0.7 V times 557.4986 uA
    assert standby.standby_power(0.7, found) == pytest.approx(390.24902e-6)


def test_standby_supplies_take_the_bias_from_the_standby_run_not_the_restart():
    restart = dataclasses.replace(RESTART, supplies=RESTART.supplies | {"bias": 900e-6})
    assert standby.standby_supplies(STANDBY, restart)["bias"] == 489.734e-6


def test_standby_supplies_fail_on_a_missing_block_or_a_wrong_sign():
    restart = dataclasses.replace(RESTART, supplies={key: value for key, value in RESTART.supplies.items() if key != "outbuf"})
    with pytest.raises(standby.StandbyError, match="outbuf"):
        standby.standby_supplies(STANDBY, restart)
    reversed_ring = dataclasses.replace(RESTART, supplies=RESTART.supplies | {"ring": -37.49e-6})
    with pytest.raises(standby.StandbyError, match="sign"):
        standby.standby_supplies(STANDBY, reversed_ring)
    garbled = dataclasses.replace(STANDBY, supplies=SUPPLIES | {"pump": math.nan})
    with pytest.raises(standby.StandbyError):
        standby.standby_supplies(garbled, RESTART)
    with pytest.raises(standby.StandbyError):
        standby.standby_power(0.0, {"bias": 1e-6})


# the pump's wake

PARK, WAKE = 20 * NS, 120 * NS


def parked(settle_a=2 * NS, settle_b=1 * NS, stop=160 * NS):
    """Two bias nodes at 0.23 and 0.43 V that collapse while parked and come back as exp(-t/tau) after the wake.

    A node starts back 0.2 V off, so it lands within 3 mV ln(0.2/0.003) = 4.2 time constants after the wake.
    """
    time = np.arange(0, stop, 10e-12)
    isolate = np.interp(time, [0, PARK, PARK + 20e-12, WAKE, WAKE + 20e-12, stop], [0, 0, 0.7, 0.7, 0, 0])
    nodes = {}
    for name, level, settle in (("vnb", 0.23, settle_a), ("vpb", 0.43, settle_b)):
        tau = settle / math.log(0.2 / 3e-3)
        trace = np.full_like(time, level)
        trace[(time > PARK) & (time <= WAKE)] = 0.0
        after = time > WAKE
        trace[after] = level - 0.2 * np.exp(-(time[after] - WAKE) / tau)
        nodes[name] = trace
    supply = np.where((time > PARK) & (time <= WAKE), -2e-6, -164e-6)
    return time, nodes, isolate, supply


def test_pump_wake_of_a_known_landing():
    found = standby.pump_wake(*parked(), 0.7)
    assert found.park == pytest.approx(PARK + 10e-12, abs=1e-12) and found.wake == pytest.approx(WAKE + 10e-12, abs=1e-12)
    assert found.settle == pytest.approx(2 * NS, abs=30e-12)
    assert found.worst < 0.2e-3
    assert found.running_supply == pytest.approx(164e-6) and found.idle_supply == pytest.approx(2e-6)


def test_pump_wake_takes_the_slower_node_in_either_order():
    assert standby.pump_wake(*parked(settle_a=1 * NS, settle_b=4 * NS), 0.7).settle == pytest.approx(4 * NS, abs=30e-12)
    assert standby.pump_wake(*parked(settle_a=4 * NS, settle_b=1 * NS), 0.7).settle == pytest.approx(4 * NS, abs=30e-12)


def test_pump_wake_reports_a_late_departure():
    time, nodes, isolate, supply = parked()
    nodes["vpb"][(time > WAKE + 7 * NS) & (time < WAKE + 8 * NS)] += 2.5e-3
    found = standby.pump_wake(time, nodes, isolate, supply, 0.7)
    assert found.worst == pytest.approx(2.5e-3, rel=0.01)
    assert found.settle == pytest.approx(2 * NS, abs=30e-12)
    nodes["vpb"][(time > WAKE + 7 * NS) & (time < WAKE + 8 * NS)] += 1e-3
    assert standby.pump_wake(time, nodes, isolate, supply, 0.7).settle == pytest.approx(8 * NS, abs=30e-12)


def test_pump_wake_fails_on_a_node_that_never_lands_or_swapped_edges():
    time, nodes, isolate, supply = parked()
    nodes["vnb"][time > WAKE] = 0.22
    with pytest.raises(standby.StandbyError, match="still"):
        standby.pump_wake(time, nodes, isolate, supply, 0.7)
    time, nodes, isolate, supply = parked()
    with pytest.raises(standby.StandbyError, match="isolate"):
        standby.pump_wake(time, nodes, 0.7 - isolate, supply, 0.7)


def test_pump_wake_fails_on_garbled_traces():
    time, nodes, isolate, supply = parked()
    nodes["vnb"][5000] = math.nan
    with pytest.raises(standby.StandbyError):
        standby.pump_wake(time, nodes, isolate, supply, 0.7)
    with pytest.raises(standby.StandbyError):
        standby.pump_wake(time, {"vnb": nodes["vpb"][:-1]}, isolate, supply, 0.7)
    with pytest.raises(standby.StandbyError):
        standby.pump_wake(time, {}, isolate, supply, 0.7)
