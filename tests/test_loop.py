import types

import numpy as np
import pytest

from baize import loop, spice

PRINT_ALL = """
n.xpump.nbuf_diode#di = 3.0710645244e-09
vbn = 3.0031167779e-01
vbp = 2.1686109689e-01
vctrl = 2.1600000000e-01
xbias.ref = 2.5410937927e-01
xpump.vpb = 4.1000000000e-01
vsupply#branch = -1.2e-03
"""


def test_mean_over_weights_by_time():
    # 1 V for 1 ns on coarse steps, then 3 V for 1 ns on fine ones: the mean is 2, not the sample mean
    time = np.concatenate([np.linspace(0, 1e-9, 3), np.linspace(1.001e-9, 2e-9, 200)])
    value = np.where(time <= 1e-9, 1.0, 3.0)
    assert loop.mean_over(time, value, 0.0) == pytest.approx(2.0, rel=2e-3)


def test_mean_over_window_starts_late():
    time = np.linspace(0, 2e-9, 201)
    value = np.where(time < 1e-9, 0.0, 5.0)
    assert loop.mean_over(time, value, 1.0e-9) == pytest.approx(5.0)


def test_mean_over_empty_window_fails():
    with pytest.raises(loop.LoopError):
        loop.mean_over(np.array([0.0, 1e-9]), np.array([1.0, 1.0]), 2e-9)


def test_node_voltages_take_the_prefixed_nodes_only():
    state = spice.node_voltages(PRINT_ALL, prefixes=("xpump.", "xbias.", "vbp", "vbn"))
    assert state == {"vbn": 0.30031167779, "vbp": 0.21686109689, "xbias.ref": 0.25410937927, "xpump.vpb": 0.41}


def test_node_voltages_garbled_value_fails():
    with pytest.raises(spice.SimulationError):
        spice.node_voltages("xpump.vpb = 0.4x\n", prefixes=("xpump.",))


def test_top_ports_read_from_the_netlist(tmp_path):
    top = tmp_path / "pll.sp"
    top.write_text("* top\n.subckt pll ref fb code0 code1 code2 vdd vss\n.ends\n")
    assert loop.top_ports(top) == ["ref", "fb", "code0", "code1", "code2", "vdd", "vss"]
    top.write_text("* no top\n")
    with pytest.raises(loop.LoopError):
        loop.top_ports(top)


def test_the_deck_drives_every_code_bit_of_the_top():
    lines = loop.controls(0.7, band=5, code=6)
    assert "Vcode0 code0 0 0" in lines and "Vcode1 code1 0 0.7" in lines and "Vcode2 code2 0 0.7" in lines
    assert "Vband0 band0 0 0.7" in lines and "Vband2 band2 0 0.7" in lines
    with pytest.raises(loop.LoopError):
        loop.controls(0.7, band=0, code=8)


def test_pump_code_comes_from_the_table(tmp_path):
    table = tmp_path / "table.toml"
    rows = {8: [0, 1, 2, 3, 4, 5, 6, 7], 10: [1] * 8, 12: [2] * 8, 14: [3] * 8, 16: [7, 6, 5, 4, 3, 2, 1, 0]}
    table.write_text("[code]\n" + "".join(f"{n} = {row}\n" for n, row in rows.items()))
    assert loop.pump_code(16, 1, table) == 6
    assert loop.pump_code(8, 1, table) == 1
    assert loop.pump_code(12, 5, table) == 2
    rows[16] = [7, 6, 5]
    table.write_text("[code]\n" + "".join(f"{n} = {row}\n" for n, row in rows.items()))
    with pytest.raises(loop.LoopError):
        loop.pump_code(16, 1, table)
    with pytest.raises(loop.LoopError):
        loop.pump_code(16, 1, tmp_path / "absent.toml")


def test_the_preset_voltage_is_simulated_from_the_block(tmp_path, monkeypatch):
    # The loop bench and the model take the preset from the tap block's own operating point, not from a number.
    # At tt its 1.41k/0.63k divider gives 0.216 V, and the drops of its head and foot switches lift it a little.
    monkeypatch.setenv("BAIZE_CORNER", "tt")
    where = loop.setup(environ={"BAIZE_CORNER": "tt"}, kind="test")
    vctrl = loop.preset_voltage(where)
    assert 0.21 < vctrl < 0.24


def test_reference_edge_is_twenty_picoseconds():
    import math
    # tanh(sin(x)/w) passes 10 to 90% of its swing while sin(x) moves from -w*atanh(0.8) to +w*atanh(0.8)
    spread = 2 * loop.EDGE_WIDTH * math.atanh(0.8) / (2 * math.pi * loop.F_REF)
    assert spread == pytest.approx(20e-12, rel=1e-3)


def test_source_starts_read_each_control_at_time_zero():
    starts = loop.source_starts(loop.controls(0.7, 2, 5, hold_release=4e-9))
    assert starts["band1"] == 0.7 and starts["band0"] == 0.0
    assert starts["code0"] == 0.7 and starts["code1"] == 0.0 and starts["code2"] == 0.7
    # run rises later and divrst and hold fall later, so time zero finds run low and the others high
    assert starts["run"] == 0.0 and starts["divrst"] == 0.7 and starts["hold"] == 0.7


def test_source_starts_skip_lines_that_are_not_grounded_sources():
    lines = ["Bref ref_source 0 V = 0.35*(1 + tanh(sin(time)))", "Vsupply vdd vss 0.7", "* V comment", "Vx x 0 pwl(1n 0.7)"]
    assert loop.source_starts(lines) == {}


def test_step_decks_start_supplies_and_capacitors_tied_to_them_at_their_levels(tmp_path):
    where = loop.Setup(tmp_path, loop.corners.get("tt"), tmp_path / "header.spice", tmp_path / "cells.spice")
    text = loop.pll_deck(where, band=2, code=3, vctrl=0.22, bias={"vbp": 0.23}, ref_edge=4e-9, hold_release=3e-9,
                         stop=10e-9, save=["v(fb)"])
    assert ".ic v(vdd)=0.7" in text and ".ic v(vdd_aux)=0.7" in text
    assert ".ic v(hold)=0.7" in text and ".ic v(run)=0" in text and ".ic v(xpll.vbp)=0.23" in text


def fake_oscillator(runs, frequencies):
    def oscillator(where, name, *, band, vctrl):
        runs.append(band)
        return loop.Oscillation(frequencies[band], 0.22)
    return oscillator


def test_the_loop_bench_runs_only_the_bands_the_search_counts(monkeypatch, capsys):
    runs = []
    tt = [9.4e9, 7.83e9, 6.43e9, 5.21e9, 4.27e9, 3.45e9, 2.8e9, 2.27e9]
    monkeypatch.setattr(loop, "oscillator", fake_oscillator(runs, tt))
    band, found = loop.choose_band(None, 0.216)
    assert (band, found.frequency, runs) == (2, 6.43e9, [4, 2, 3])
    assert "preset_band4_ghz = 4.2700" in capsys.readouterr().out

    # band 0 under the keep count but inside the check is the band found, after a fourth count
    runs.clear()
    monkeypatch.setattr(loop, "oscillator", fake_oscillator(runs, [5.61e9, 4.68e9, 3.9e9, 3.25e9, 2.71e9, 2.26e9,
                                                                   1.88e9, 1.57e9]))
    assert loop.choose_band(None, 0.212)[0] == 0
    assert runs == [4, 2, 1, 0]


def test_the_loop_bench_refuses_where_the_controller_fails(monkeypatch):
    monkeypatch.setattr(loop, "oscillator", fake_oscillator([], [4.48e9, 3.7e9, 3.0e9, 2.5e9, 2.1e9, 1.7e9, 1.4e9,
                                                                 1.2e9]))
    with pytest.raises(loop.LoopError, match="cal_fail.*band 0.*0.2120 V"):
        loop.choose_band(None, 0.212)


def test_a_slow_band_is_read_again_over_a_longer_window(monkeypatch):
    stops = []

    def simulate(where, name, text, names, minutes=55):
        stop = float(text.split("tran 0.5p ")[1].split()[0])
        stops.append((name, stop))
        time = np.linspace(0, stop, int(stop / 1e-12) + 1)
        return {"time": time, "v(out)": 0.35 + 0.3 * np.sin(2 * np.pi * 2.3e9 * time), "v(vbp)": np.full_like(time, 0.22)}

    where = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=0.7))
    monkeypatch.setattr(loop, "ring_deck", lambda where, band, vctrl, stop: (f"tran 0.5p {stop:g} 0 1p", ["v(out)", "v(vbp)"]))
    monkeypatch.setattr(loop, "simulate", simulate)
    found = loop.oscillator(where, "band4", band=4, vctrl=0.212)
    assert found.frequency == pytest.approx(2.3e9, rel=1e-3)
    assert [name for name, _ in stops] == ["band4", "band4_read1"]
    assert stops[1][1] - stops[0][1] == pytest.approx(loop.TREND)

    # a ring that stops is still refused after the longest reading
    stops.clear()
    monkeypatch.setattr(loop, "simulate", lambda where, name, text, names, minutes=55: {
        "time": np.linspace(0, 20e-9, 2001), "v(out)": np.full(2001, 0.7), "v(vbp)": np.full(2001, 0.22)})
    with pytest.raises(loop.LoopError, match="does not oscillate"):
        loop.oscillator(where, "band7", band=7, vctrl=0.212)


def test_block_state_runs_once_with_shunts_from_the_start(tmp_path, monkeypatch):
    from baize import spice
    where = types.SimpleNamespace(folder=tmp_path, header="h.spice", netlist="n.spice",
                                  corner=types.SimpleNamespace(vdd=0.7))
    decks = []
    answer = "vbp = 2.5e-01\nvbn = 3.4e-01\nxpump.vnb = 3.0e-01\nxbias.ref = 2.9e-01\nn.xbias.nref1#t = 2.9e-01\n"

    def run(text, folder, name, minutes=30):
        decks.append(text)
        return answer

    monkeypatch.setattr(spice, "run", run)
    state = loop.block_state(where, 0.25, 3)
    assert state == pytest.approx({"vbp": 0.25, "vbn": 0.34, "xpump.vnb": 0.30, "xbias.ref": 0.29})
    assert len(decks) == 1 and ".options rshunt=1e10\n.control\nop\n" in decks[0]

    def fails(text, folder, name, minutes=30):
        decks.append(text)
        raise spice.SimulationError("block_state.sp: ngspice failed (Error: Transient op failed, timestep too small)")

    decks.clear()
    monkeypatch.setattr(spice, "run", fails)
    with pytest.raises(spice.SimulationError, match="Transient op failed"):
        loop.block_state(where, 0.25, 3)
    assert len(decks) == 1


# early end of the step run

PS = 1e-12


def settling(cycles, tail):
    """A 200 ps step that rings down inside 20 ps by cycle 7, then holds `tail`."""
    errors = np.full(cycles, tail)
    errors[:7] = [-200, -120, -60, 40, 45, 30, 22]
    return errors * PS


def test_settled_needs_the_last_fifteen_cycles_inside_the_bound():
    errors = settling(25, 5.0)
    assert loop.settled(errors, move=0.2 * PS)
    assert not loop.settled(errors[:21], move=0.2 * PS)  # cycle 6 at 22 ps lies in the last 15
    late = errors.copy()
    late[10] = 20.0 * PS
    assert not loop.settled(late, move=0.2 * PS)
    late[10] = -20.0 * PS
    assert not loop.settled(late, move=0.2 * PS)
    assert not loop.settled(errors[:14], move=1.0)


def test_settled_reads_the_move_of_the_last_ten_maximum_both_ways():
    falling = settling(25, 5.0)
    falling[10:15] = 5.3 * PS  # in the window before, not in the last 10
    assert not loop.settled(falling, move=0.2 * PS)
    assert loop.settled(falling, move=0.4 * PS)
    rising = settling(25, 5.0)
    rising[20:] = -5.3 * PS  # a last-10 maximum that grows, and of the other sign
    assert not loop.settled(rising, move=0.2 * PS)
    assert loop.settled(rising, move=0.4 * PS)


def test_settled_sees_an_overshoot_peak_in_both_windows():
    errors = settling(25, 5.0)
    errors[17] = 6.0 * PS  # in the last 10 and in the 10 before the read five cycles earlier, not in the newest 5
    assert not loop.settled(errors, move=0.5 * PS)
    assert loop.settled(errors, move=1.01 * PS)
    errors = settling(25, 5.0)
    errors[22] = -6.0 * PS  # in the newest 5 and the last 10, not in the 10 before
    assert not loop.settled(errors, move=0.5 * PS)


def test_settled_refuses_garbled_errors():
    for garbled in ([5 * PS] * 14 + [float("nan")], [[5 * PS] * 15], ["5p"] * 15, None):
        with pytest.raises(loop.LoopError):
            loop.settled(garbled)


def test_part_end_lies_a_period_and_a_tenth_of_a_nanosecond_after_the_last_cycle():
    assert loop.part_end(4e-9, 15) == pytest.approx(4e-9 + 15 * 2.5e-9 + 0.1e-9)


def step_record(errors, ref_first, end):
    """Waves up to end of a reference with edges each period from ref_first and fb edges the errors away from them."""
    ref = ref_first + loop.T_REF * np.arange(len(errors) + 2)
    fb = ref[:len(errors)] + np.asarray(errors)
    edges = np.concatenate([ref, fb, ref + loop.T_REF / 2, fb + loop.T_REF / 2])
    grid = np.append(np.arange(0, end, 10 * PS), end)
    grid = grid[np.min(np.abs(grid[:, None] - edges[None, :]), axis=1) > 1.5 * PS]
    time = np.unique(np.concatenate([edges - 1 * PS, edges + 1 * PS, grid]))
    time = time[(time >= 0) & (time <= end)]

    def clock(rises):
        last = np.searchsorted(rises, time, side="right") - 1
        return np.where((last >= 0) & (time - rises[np.maximum(last, 0)] < loop.T_REF / 2), 0.7, 0.0)

    return {"time": time, "v(ref)": clock(ref), "v(fb)": clock(fb)}


class FakeSession:
    """Hands back the waves of a step up to the time of each stop asked for."""

    def __init__(self, errors, ref_first, stop_at=None, short=0.0):
        self.errors = errors
        self.short = short
        self.ref_first = ref_first
        self.stop_at = stop_at
        self.sent = []
        self.stops = []

    def send(self, *commands):
        self.sent.append(commands)
        for command in commands:
            if command.startswith("stop when time > "):
                self.stops.append(float(command.split()[-1]))

    def waves(self, names):
        end = self.stops[-1] + 0.5 * PS - self.short if self.stop_at is None else self.stop_at
        return step_record(self.errors, self.ref_first, end)


def test_the_step_run_ends_at_the_first_read_that_has_settled(capsys):
    from baize import loopbench
    where = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=0.7))
    # the last-10 maximum moves 1.0, 1.0, 0.4, 0.1 and then 0 ps between reads
    errors = settling(loop.CYCLES, 5.5)
    for first, tail in ((7, 8.0), (15, 7.0), (20, 6.0), (25, 5.6)):
        errors[first:first + 5 if first > 7 else 15] = -tail * PS if first == 20 else tail * PS
    session = FakeSession(errors, 4e-9)
    ref, found, _ = loopbench.read_until_settled(where, session, "tran 0.5p 1u 0 1p uic", 4e-9)
    assert len(found) == len(ref) == 45 and found == pytest.approx(errors[:45], abs=0.01 * PS)
    assert session.stops == pytest.approx([loop.part_end(4e-9, cycles) for cycles in (15, 20, 25, 30, 35, 40, 45)])
    assert session.sent[0][-1] == "tran 0.5p 1u 0 1p uic" and session.sent[1] == ("delete all", session.sent[1][1], "resume")
    assert "read35_final_error_ps = 5.600" in capsys.readouterr().out


def test_a_step_run_that_never_settles_runs_every_cycle():
    from baize import loopbench
    where = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=0.7))
    errors = settling(loop.CYCLES, 5.0)
    errors[::7] = 30 * PS
    session = FakeSession(errors, 4e-9)
    _, found, _ = loopbench.read_until_settled(where, session, "tran 0.5p 1u 0 1p uic", 4e-9)
    assert len(found) == loop.CYCLES and session.stops[-1] == pytest.approx(loop.part_end(4e-9, loop.CYCLES))


def test_a_full_step_run_reads_every_cycle_though_settled():
    from baize import loopbench
    where = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=0.7))
    session = FakeSession(settling(loop.CYCLES, 5.0), 4e-9)
    _, found, _ = loopbench.read_until_settled(where, session, "tran 0.5p 1u 0 1p uic", 4e-9, early=False)
    assert len(found) == loop.CYCLES and len(session.stops) == 10


def test_a_step_run_read_to_the_six_digits_of_its_tran_line():
    from baize import loopbench
    where = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=0.7))
    session = FakeSession(settling(loop.CYCLES, 5.0), 4.00000012345e-9, short=0.9 * PS)
    _, found, _ = loopbench.read_until_settled(where, session, "tran 0.5p 1u 0 1p uic", 4.00000012345e-9, early=False)
    assert len(found) == loop.CYCLES
    assert f"stop when time > {loop.part_end(4.00000012345e-9, 15):.9g}" in session.sent[0]
    session = FakeSession(settling(loop.CYCLES, 5.0), 4e-9, short=1.6 * PS)
    with pytest.raises(loop.LoopError, match="before"):
        loopbench.read_until_settled(where, session, "tran 0.5p 1u 0 1p uic", 4e-9)


def test_a_step_run_that_stops_short_fails():
    from baize import loopbench
    where = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=0.7))
    session = FakeSession(settling(loop.CYCLES, 5.0), 4e-9, stop_at=20e-9)
    with pytest.raises(loop.LoopError, match="ended at 20.000 ns"):
        loopbench.read_until_settled(where, session, "tran 0.5p 1u 0 1p uic", 4e-9)


def test_the_session_deck_keeps_the_circuit_and_the_one_tran(tmp_path):
    where = loop.Setup(tmp_path, loop.corners.get("tt"), tmp_path / "header.spice", tmp_path / "cells.spice")
    text = loop.pll_deck(where, band=2, code=3, vctrl=0.22, bias={"vbp": 0.23}, ref_edge=4e-9, hold_release=3e-9,
                         stop=150e-9, save=["v(fb)"], max_step=1e-12)
    circuit, analysis = spice.session_deck(text)
    assert analysis == "tran 0.5p 1.5e-07 0 1e-12 uic"
    assert ".control" not in circuit and "wrdata" not in circuit and circuit.endswith("\n.end\n")
    assert "xpll " in circuit and ".options method=trap rshunt=1e10 chgtol=1e-18" in circuit
    with pytest.raises(spice.SimulationError, match="no control section"):
        spice.session_deck(circuit)
