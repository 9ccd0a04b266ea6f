import re
import shutil

import pytest

from baize import logic, table

CASES = logic.ROOT / "tests" / "cases" / "logic"

CLOCK_CASE = """
source = "No band table: fb is a clock at the reference frequency."
n = 16
stop_ns = 1200

[fb]
mode = "clock"
early_window_ps = 40
segments = [{ from_ns = 0 }]

[[check]]
at_ns = 1100
locked = 1
band = %d
"""

VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! d_preset $end
$var wire 1 0 d_hold $end
$var wire 1 $ d_locked $end
$enddefinitions $end
$dumpvars
0!
x0
0$
$end
#2516000
1!
10
#935016000
0!
#937516000
00
#985015999
1$
"""


def write(tmp_path, name, body):
    path = tmp_path / f"{name}.toml"
    path.write_text(body)
    return path


def trace(**bits):
    """A trace from {bit: [(ns, value), ...]}, every other output held at 0."""
    changes = {name: [(0.0, 0)] for name in logic.OUTPUTS}
    for name, events in bits.items():
        changes[name] = [(ns * 1000, value) for ns, value in events]
    return logic.Trace(changes)


def band_bits(events):
    """band2..band0 changes from [(ns, band)]."""
    return {f"band{bit}": [(ns, band >> bit & 1) for ns, band in events] for bit in range(3)}


# case files

def test_a_committed_case_reads_back():
    case = logic.load_case(CASES / "cold_n16_tt.toml")
    assert case.n == 16 and case.stop_ns == 2400 and not case.clock
    assert case.bands["f0_ghz"][2] == pytest.approx(6.43)
    assert case.bands["fmax_ghz"][0] == pytest.approx(1.5 * 9.40, rel=1e-3)
    assert "ring bench" in case.source
    assert case.checks[0].at_ns == 2000 and case.checks[0].values["band"] == 2
    assert case.checks[2].when == "preset"
    assert case.accesses == ()


def test_every_committed_case_loads():
    paths = sorted(CASES.glob("*.toml"))
    assert len(paths) >= 20
    for path in paths:
        logic.load_case(path)


def test_a_case_at_another_n_writes_it_first():
    case = logic.load_case(CASES / "cold_n8_tt.toml")
    assert case.accesses == (logic.Access(10.0, logic.REGISTERS["RATIO"], 8),)


@pytest.mark.parametrize("body, message", [
    ("source = \"x\"\nn = [16", "Unclosed array"),
    ("n = 16\nstop_ns = 1000\n[fb]\nmode = \"clock\"\nearly_window_ps = 40\nsegments = [{ from_ns = 0 }]\n"
     "[[check]]\nat_ns = 900\nlocked = 1\n", "source"),
    ("source = \"x\"\nn = 9\nstop_ns = 1000\n", "n = 9"),
    ("source = \"x\"\nn = 16\nstop_ns = 1000\n[[check]]\nat_ns = 900\nlocked = 1\n", "needs \\[bands\\]"),
    ("source = \"x\"\nn = 16\nstop_ns = 1000\n[bands]\nf0_ghz = [1, 2]\n", "f0_ghz|unknown key"),
    ("source = \"x\"\nn = 16\nstop_ns = 1000\n[bands]\nf0_ghz = [8, 7, 6, 5, 4, 3, 2, 1]\n"
     "gain_ghz_per_v = [8, 7, 6, 5, 4, 3, 2, 1]\nfmin_ghz = [4, 3, 3, 2, 2, 1, 1, 0.5]\n"
     "fmax_ghz = [12, 10, 9, 7, 6, 4, 3, 1]\n[[check]]\nat_ns = 900\nlocked = 1\n", "band 7 does not hold"),
    (CLOCK_CASE.replace("[[check]]", "[[write]]\nat_ns = 200\nregister = \"SPEED\"\ndata = 1\n[[check]]") % 7,
     "no register 'SPEED'"),
    (CLOCK_CASE.replace("band = %d", "band = 9") , "band"),
    (CLOCK_CASE.replace("band = %d", "bnad = 7"), "bnad"),
    (CLOCK_CASE.replace("at_ns = 1100\n", "") % 7, "at_ns"),
    (CLOCK_CASE.replace("at_ns = 1100", "at_ns = 5000") % 7, "at_ns"),
    (CLOCK_CASE.replace("stop_ns", "stop_time") % 7, "stop_time"),
    (CLOCK_CASE.replace("mode = \"clock\"", "mode = \"clocks\"") % 7, "mode"),
    (CLOCK_CASE.replace("band = %d", "code = \"table\""), "needs the band"),
    (CLOCK_CASE % 7 + "[[standby]]\nat_ns = 500\nlevel = 2\n", "level"),
    (CLOCK_CASE % 7 + "[[standby]]\nat_ns = 500\n", "needs level or width_ns"),
    (CLOCK_CASE % 7 + "[[standby]]\nat_ns = 500\nlevel = 1\nwidth_ns = 50\n", "not both"),
    (CLOCK_CASE % 7 + "[[standby]]\nat_ns = 500\nwidth_ns = 50\ncount = 3\n", "needs period_ns"),
    (CLOCK_CASE % 7 + "[[standby]]\nat_ns = 500\nwidth_ns = 50\ncount = 3\nperiod_ns = 40\n", "period_ns"),
    (CLOCK_CASE % 7 + "[[standby]]\nat_ns = 500\nlevel = 1\n[[standby]]\nat_ns = 501\nlevel = 0\n",
     "different reference cycles"),
    (CLOCK_CASE % 7 + "[[standby]]\nat_ns = 600\nlevel = 1\n[[standby]]\nat_ns = 500\nlevel = 0\n", "rise in time"),
    (CLOCK_CASE % 7 + "[[standby]]\nat_ns = 500\nlevle = 1\n", "levle"),
    (CLOCK_CASE % 7 + "[[standby]]\nat_ns = 1150\nwidth_ns = 100\n", "after stop_ns"),
    ("standby = 1\n" + CLOCK_CASE % 7, "array of tables"),
    (CLOCK_CASE % 7 + "[[slips]]\nfrom_ns = 500\nto_ns = 1000\n", "needs slips"),
    (CLOCK_CASE % 7 + "[[slips]]\nfrom_ns = 500\nto_ns = 1000\nslips = -1\n", "slips"),
    (CLOCK_CASE % 7 + "[[slips]]\nfrom_ns = 500\nto_ns = 400\nslips = 0\n", "to_ns"),
    (CLOCK_CASE % 7 + "[[slips]]\nfrom_ns = 500\nto_ns = 1000\nslips = 0\nlock = 1\n", "lock"),
])
def test_a_garbled_case_fails(tmp_path, body, message):
    with pytest.raises(logic.CaseError, match=message):
        logic.load_case(write(tmp_path, "garbled", body))


BAND_CASE = """
source = "x"
n = 16
stop_ns = 1000

[bands]
f0_ghz = %s
gain_ghz_per_v = %s
fmin_ghz = %s
fmax_ghz = %s

[[check]]
at_ns = 900
locked = 1
"""

F0 = [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8, 2.27]


def band_case(f0=F0, gain=None, fmin=None, fmax=None):
    """A case with f0 and, for each field not given, the tt ring bench's shape around F0."""
    shape = f0 if all(isinstance(f, (int, float)) for f in f0) else F0
    return BAND_CASE % (f0, gain or [4.3 * f for f in shape], fmin or [0.55 * f for f in shape],
                        fmax or [1.5 * f for f in shape])


def test_crossed_bands_read_back_in_their_order(tmp_path):
    crossed = [9.4, 7.83, 6.43, 5.5, 6.0, 3.45, 2.8, 2.27]
    case = logic.load_case(write(tmp_path, "crossed", band_case(crossed)))
    assert case.bands["f0_ghz"] == crossed
    rising = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]
    assert logic.load_case(write(tmp_path, "rising", band_case(rising))).bands["fmax_ghz"][7] == pytest.approx(12)


def test_a_stopped_band_is_all_zero(tmp_path):
    f0 = [9.4, 7.83, 6.43, 5.21, 0, 0, 0, 0]
    case = logic.load_case(write(tmp_path, "slow_dead", band_case(f0)))
    assert case.bands["gain_ghz_per_v"][4:] == [0.0] * 4
    zeros = [0] * 8
    assert logic.load_case(write(tmp_path, "dead", band_case(zeros, zeros, zeros, zeros))).bands["f0_ghz"] == zeros


def test_a_stopped_band_scales_to_no_gain():
    bands = {"f0_ghz": [6.0, 0], "gain_ghz_per_v": [20.0, 0], "fmin_ghz": [3.0, 0], "fmax_ghz": [9.0, 0]}
    text = logic.band_parameters(bands, [(-1e10, 3e10, 5e10, -10e9)] * 2)
    assert "vco_f0_0=6e+09 vco_f0_1=0" in text
    assert "vco_kp_0=-2e+10 vco_kn_0=6e+10 vco_kq_0=1e+11 vco_kp_1=-0 vco_kn_1=0 vco_kq_1=0" in text


@pytest.mark.parametrize("fields, message", [
    ({"f0": [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8, -2.27]}, "f0_ghz: -2.27"),
    ({"fmin": [5.17, 4.31, 3.54, 2.87, 2.35, 1.9, 1.54, -1.0]}, "fmin_ghz: -1"),
    ({"gain": [40.4, 33.7, 27.7, 22.4, 18.4, 14.8, -12.0, 9.76]}, "gain_ghz_per_v: -12"),
    ({"f0": [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8]}, "f0_ghz needs eight values"),
    ({"fmax": [14.1, 11.7, 9.6, 7.8, 6.4, 5.2, 4.2, 3.4, 3.0]}, "fmax_ghz needs eight values"),
    ({"fmin": [5.17, 4.31, 3.54, 5.5, 2.35, 1.9, 1.54, 1.25]}, "band 3 does not hold"),
    ({"fmax": [14.1, 11.7, 9.6, 7.8, 6.4, 5.2, 4.2, 2.27]}, "band 7 does not hold"),
    ({"gain": [40.4, 33.7, 0, 22.4, 18.4, 14.8, 12.0, 9.76]}, "band 2 runs with no gain"),
    ({"f0": [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8, 0], "fmin": [0.55 * f for f in F0]}, "band 7 does not hold"),
    ({"f0": [9.4, 7.83, 6.43, 5.21, 4.27, 3.45, 2.8, "2.27"]}, "not a number"),
])
def test_a_garbled_band_table_fails(tmp_path, fields, message):
    body = band_case(**fields)
    with pytest.raises(logic.CaseError, match=message):
        logic.load_case(write(tmp_path, "garbled", body))


@pytest.mark.parametrize("field", logic.BAND_FIELDS)
def test_a_band_table_without_a_field_fails(tmp_path, field):
    body = "\n".join(line for line in band_case().splitlines() if not line.startswith(field))
    with pytest.raises(logic.CaseError, match=f"{field} needs eight values"):
        logic.load_case(write(tmp_path, "missing", body))


STOPPING = CLOCK_CASE.replace("segments = [{ from_ns = 0 }]", "segments = [{ from_ns = 0 }, %s]")


def test_an_fb_that_stops_has_no_edges_and_raises_early(tmp_path):
    body = STOPPING.replace("%s", "{ from_ns = 600, stopped = true }", 1) % 7
    case = logic.load_case(write(tmp_path, "stops", body))
    assert case.segments[1] == logic.Segment(600.0, stopped=True)
    edges = logic._edges(case.segments, 1200000)
    assert edges[-1] == 597500 and len(edges) == 239
    early = re.search(r"Vearly early 0 PWL\(\n(.*?)\n\+ \)", logic.clock_sources(case), re.S)[1]
    assert "600100.0p 0 600120.0p 0.7" in early


def test_an_fb_that_starts_late_has_edges_only_after(tmp_path):
    body = CLOCK_CASE.replace("segments = [{ from_ns = 0 }]",
                              "segments = [{ from_ns = 0, stopped = true }, { from_ns = 400, offset_ps = 20 }]") % 7
    case = logic.load_case(write(tmp_path, "late", body))
    edges = logic._edges(case.segments, 1200000)
    assert edges[0] == 400020 and edges[1] == 402520
    early = re.search(r"Vearly early 0 PWL\(\n(.*?)\n\+ \)", logic.clock_sources(case), re.S)[1]
    assert "2600.0p 0 2620.0p 0.7" in early and "400100.0p 0.7 400120.0p 0" in early


@pytest.mark.parametrize("segment, message", [
    ("{ from_ns = 600, stopped = 1 }", "stopped must be true or false"),
    ("{ from_ns = 600, stopped = \"yes\" }", "stopped must be true or false"),
    ("{ from_ns = 600, stopped = true, period_ps = 2500 }", "no offset_ps or period_ps"),
    ("{ from_ns = 600, stopped = true, offset_ps = 10 }", "no offset_ps or period_ps"),
    ("{ from_ns = 600, stoped = true }", "unknown key stoped"),
    ("{ stopped = true }", "from_ns"),
])
def test_a_garbled_stop_fails(tmp_path, segment, message):
    body = STOPPING.replace("%s", segment, 1) % 7
    with pytest.raises(logic.CaseError, match=message):
        logic.load_case(write(tmp_path, "garbled", body))


def test_a_train_of_standby_pulses_reads_as_pin_changes():
    case = logic.load_case(CASES / "standby_100.toml")
    assert len(case.standby) == 200
    assert case.standby[:3] == (logic.Standby(1200, 1), logic.Standby(1350, 0), logic.Standby(1500, 1))
    assert case.standby[-1] == logic.Standby(1200 + 99 * 300 + 150, 0)
    assert case.slips == (logic.SlipCheck(1000, 31300, 0, 100),)


def test_single_pin_changes_and_slip_checks_read_back(tmp_path):
    body = CLOCK_CASE % 7 + "[[standby]]\nat_ns = 900\nlevel = 1\n[[standby]]\nat_ns = 1000\nlevel = 0\n" \
        "[[slips]]\nfrom_ns = 800\nto_ns = 1200\nslips = 0\n"
    case = logic.load_case(write(tmp_path, "pin", body))
    assert case.standby == (logic.Standby(900, 1), logic.Standby(1000, 0))
    assert case.slips == (logic.SlipCheck(800, 1200, 0, None),)


def test_a_case_with_only_a_slip_check_loads(tmp_path):
    body = CLOCK_CASE.split("[[check]]")[0] + "[[slips]]\nfrom_ns = 800\nto_ns = 1200\nslips = 0\n"
    assert logic.load_case(write(tmp_path, "slips", body)).checks == ()


def test_a_missing_case_fails(tmp_path):
    with pytest.raises(logic.CaseError):
        logic.load_case(tmp_path / "absent.toml")


# register bus

def test_bus_resets_then_writes_on_falling_edges():
    events, reads = logic.schedule([logic.Access(100, 1, 8), logic.Access(100, 0, write=False, expect=0)], 10)
    assert [ps for ps, _ in events[:3]] == [0, 1000, 11250]
    assert [state["rst_n"] for _, state in events[:3]] == [1, 0, 1]

    # the write takes one cycle from the falling edge at 101.25 ns, so one rising edge sees it
    start, state = events[3]
    assert start == 101250 and state["reg_write"] == 1
    assert [state[f"reg_addr{bit}"] for bit in range(3)] == [1, 0, 0]
    assert [state[f"reg_wdata{bit}"] for bit in range(8)] == [0, 0, 0, 1, 0, 0, 0, 0]
    assert events[4] == (103750, {**state, "reg_write": 0})

    # the read given at the same time goes out on the next cycle
    assert events[5][0] == 103750 and events[5][1]["reg_write"] == 0
    assert reads == [(logic.Access(100, 0, write=False, expect=0), 104250)]


def test_the_first_access_waits_for_the_reset_synchronizer():
    events, _ = logic.schedule([logic.Access(10, 1, 8)], 10)
    assert events[3][0] == 11250 + 3 * 2500


def test_the_standby_pin_moves_on_falling_edges_between_accesses():
    pins = (logic.Standby(100, 1), logic.Standby(200, 0))
    events, reads = logic.schedule([logic.Access(150, 3, 1)], 10, pins)
    level = {ps: state["standby"] for ps, state in events}
    assert level[1000] == 0 and level[11250] == 0
    assert level[101250] == 1 and level[201250] == 0

    # the write at 151.25 ns keeps the pin high, and the pin changes nothing on the bus
    write_start = next(state for ps, state in events if ps == 151250)
    assert write_start["standby"] == 1 and write_start["reg_write"] == 1
    assert next(state for ps, state in events if ps == 153750)["reg_write"] == 0
    assert sorted(level) == [ps for ps, _ in events]
    assert [ps for ps, state in events if state["reg_write"]] == [151250]

    # without pin changes the bus is as before
    assert logic.schedule([logic.Access(150, 3, 1)], 10)[0] == logic.schedule([logic.Access(150, 3, 1)], 10, ())[0]


def test_the_bus_file_keeps_the_last_state_of_a_time(tmp_path):
    events, _ = logic.schedule([logic.Access(100, 7, 60), logic.Access(100, 6, 50)], 10)
    logic.bus_source(events, tmp_path / "bus.txt")
    lines = (tmp_path / "bus.txt").read_text().splitlines()
    times = [line.split()[0] for line in lines[1:]]
    assert len(times) == len(set(times))
    assert lines[0] == "* time " + " ".join(logic.BUS)


# traces and judging

def test_a_vcd_reads_with_its_timescale_and_odd_names():
    found = logic.read_vcd(VCD)
    assert found.changes["preset"] == [(0.0, 0), (2516.0, 1), (935016.0, 0)]
    assert found.bit("hold", 1000) is None
    assert found.bit("hold", 3000) == 1
    assert found.bit("locked", 985015.999) == 1 and found.bit("locked", 985015) == 0


def test_a_vcd_without_a_timescale_fails():
    with pytest.raises(logic.LogicError, match="timescale"):
        logic.read_vcd(VCD.replace("$timescale 1 fs $end\n", ""))


def test_a_vcd_with_a_stray_line_fails():
    with pytest.raises(logic.LogicError, match="not a change"):
        logic.read_vcd(VCD + "1?\n")


def test_the_sequence_of_a_run():
    run = trace(**band_bits([(0, 0), (165, 4), (357.5, 6), (550, 7)]),
                divrst=[(0, 1), (185, 0), (357.5, 1), (377.5, 0), (550, 1), (570, 0), (742.5, 1), (762.5, 0),
                        (935, 1), (937.5, 0)],
                preset=[(0, 1), (935, 0)], hold=[(0, 1), (937.5, 0)], locked=[(0, 0), (985, 1)])
    figures = logic.sequence(run)
    assert [figures[f"count{index}_band"] for index in range(1, 5)] == [4, 6, 7, 7]
    assert figures["count1_release_ns"] == 185 and figures["count4_end_ns"] == 935
    assert figures["preset_fall_ns"] == 935 and figures["hold_fall_ns"] == 937.5
    assert figures["locked_ns"] == 985 and figures["band_found"] == 7 and figures["cal_fail"] == 0


@pytest.fixture
def codes():
    return table.load()


def judged(tmp_path, body, run, codes, reads=()):
    return logic.judge(logic.load_case(write(tmp_path, "known", body)), run, reads, codes)


def test_a_run_that_meets_its_case_passes(tmp_path, codes):
    body = CLOCK_CASE % 5 + "[[check]]\nfrom_ns = 1000\nto_ns = 1200\nlocked = 1\n" \
        "[[check]]\nwhile = \"preset\"\nhold = 1\n[[check]]\nat_ns = 1100\ncode = \"table\"\nband = 5\n"
    run = trace(**band_bits([(0, 0), (165, 4), (550, 5)]), preset=[(0, 1), (935, 0)], hold=[(0, 1), (937.5, 0)],
                locked=[(0, 0), (985, 1)], ratio2=[(0, 1)], code0=[(0, 0), (935, codes[16][5] & 1)],
                code1=[(0, 0), (935, codes[16][5] >> 1 & 1)], code2=[(0, 0), (935, codes[16][5] >> 2 & 1)])
    assert judged(tmp_path, body, run, codes) == []


def test_each_kind_of_miss_is_named(tmp_path, codes):
    body = CLOCK_CASE % 5 + "[[check]]\nfrom_ns = 1000\nto_ns = 1200\nlocked = 1\n" \
        "[[check]]\nwhile = \"preset\"\nhold = 1\n"
    run = trace(**band_bits([(0, 0), (165, 4)]), preset=[(0, 1), (935, 0)], hold=[(0, 1), (500, 0), (510, 1)],
                locked=[(0, 0), (985, 1), (1150, 0)])
    misses = judged(tmp_path, body, run, codes)
    assert misses == ["band at 1100 ns is 4, expected 5",
                      "locked is 0 at 1150 ns, expected 1 from 1000 to 1200 ns",
                      "hold wrong at 500 ns while preset is high"]


def test_a_window_that_opens_wrong_is_a_miss(tmp_path, codes):
    body = CLOCK_CASE % 0 + "[[check]]\nfrom_ns = 1000\nto_ns = 1200\nlocked = 1\n"
    run = trace(locked=[(0, 0), (1001, 1)])
    assert "locked is 0 at 1000 ns, expected 1 from 1000 to 1200 ns" in judged(tmp_path, body, run, codes)


def test_an_unknown_output_never_passes(tmp_path, codes):
    run = trace(**band_bits([(0, 5)]), locked=[(0, None)])
    assert judged(tmp_path, CLOCK_CASE % 5, run, codes) == ["locked at 1100 ns is None, expected 1"]


def test_reads_are_judged_under_their_mask(tmp_path, codes):
    body = CLOCK_CASE % 0 + "[[read]]\nat_ns = 500\nregister = \"STATUS\"\nexpect = 0x0c\nmask = 0x0c\n"
    case = logic.load_case(write(tmp_path, "reads", body))
    _, reads = logic.schedule(case.accesses, case.release_ns)
    ps = reads[0][1]
    status = {f"reg_rdata{bit}": [(0, 0), (ps / 1000 - 0.1, 0x7e >> bit & 1)] for bit in range(8)}
    assert logic.judge(case, trace(locked=[(0, 0), (985, 1)], **status), reads, codes) == []
    status = {f"reg_rdata{bit}": [(0, 0), (ps / 1000 - 0.1, 0x78 >> bit & 1)] for bit in range(8)}
    assert logic.judge(case, trace(locked=[(0, 0), (985, 1)], **status), reads, codes) == [
        f"read of STATUS at {ps / 1000:g} ns gave 0x78, expected 0x0c under mask 0x0c"]


# slip counting

def clock(edges, width=1250.0):
    """(ps, level) changes of a clock with rising edges at edges and high for width."""
    changes = [(0.0, 0)]
    for edge in edges:
        changes += [(edge, 1), (edge + width, 0)]
    return changes


REF = clock([2500.0 * k for k in range(1, 41)])


def test_a_locked_fb_has_no_slips():
    fb = clock([2500.0 * k + 40 for k in range(1, 41)])
    assert logic.count_slips(REF, fb, [(10000, 60000)]) == (0, 20)


def test_fb_jitter_either_side_of_the_reference_is_no_slip():
    # fb alternates 40 ps early and late, so counting at the rising edges would see a slip every cycle
    fb = clock([2500.0 * k + (40 if k % 2 else -40) for k in range(1, 41)])
    assert logic.count_slips(REF, fb, [(10000, 90000)]) == (0, 32)


def test_fb_falling_edges_are_not_counted():
    # high times of 1.2 and 1.3 ns put fb's falling edges either side of each reading
    fb = []
    for k in range(1, 41):
        fb += [(2500.0 * k + 40, 1), (2500.0 * k + 40 + (1160 if k % 2 else 1260), 0)]
    assert logic.count_slips(REF, [(0.0, 0)] + fb, [(10000, 90000)]) == (0, 32)


@pytest.mark.parametrize("extra, missing, slips", [([31300.0], [], 1), ([], [32500.0], 1), ([31300.0, 51300.0], [], 2),
                                                   ([31300.0], [52500.0], 2)])
def test_each_extra_or_missing_fb_edge_is_one_slip(extra, missing, slips):
    edges = sorted({2500.0 * k + 40 for k in range(1, 41)} - set(m + 40 for m in missing) | set(extra))
    fb = clock(edges, width=500.0)
    assert logic.count_slips(REF, fb, [(10000, 90000)]) == (slips, 32)


def test_slips_outside_the_windows_are_not_counted():
    edges = [2500.0 * k + 40 for k in range(1, 41) if not 12 <= k <= 16]
    fb = clock(edges)
    assert logic.count_slips(REF, fb, [(2000, 27500), (45000, 90000)]) == (0, 10 + 18)
    assert logic.count_slips(REF, fb, [(2000, 90000)])[0] == 5


def test_high_windows_clip_to_the_span():
    locked = [(0.0, 0), (1000.0, 1), (5000.0, 0), (8000.0, 1)]
    assert logic.high_windows(locked, 2000, 10000) == [(2000, 5000), (8000, 10000)]
    assert logic.high_windows(locked, 5500, 7000) == []


def slip_trace(fb, locked):
    return logic.Trace({"ref_clk": REF, "fb_clk": fb, "locked": locked})


def test_a_slip_check_names_its_misses():
    check = logic.SlipCheck(10, 90, 0, locks=2)
    fb = clock([2500.0 * k + 40 for k in range(1, 41) if k != 20], width=500.0)
    locked = [(0.0, 0), (5000.0, 1), (30000.0, 0), (40000.0, 1)]
    assert logic.judge_slips(check, slip_trace(fb, locked)) == [
        "1 slips over 28 locked cycles from 10 to 90 ns, expected 0", "locked rose 1 times from 10 to 90 ns, expected 2"]
    assert logic.judge_slips(logic.SlipCheck(10, 90, 1), slip_trace(fb, locked)) == []


def test_a_slip_check_without_a_locked_cycle_fails():
    fb = clock([2500.0 * k + 40 for k in range(1, 41)])
    assert logic.judge_slips(logic.SlipCheck(10, 90, 0), slip_trace(fb, [(0.0, 0)])) == [
        "no locked cycle from 10 to 90 ns to count slips over"]


def test_a_slip_check_without_the_clocks_cannot_run():
    with pytest.raises(logic.LogicError, match="no fb_clk"):
        logic.judge_slips(logic.SlipCheck(10, 90, 0), logic.Trace({"ref_clk": REF, "locked": [(0.0, 1)]}))


# decks

def test_clock_mode_puts_fb_edges_at_the_offsets():
    segments = (logic.Segment(0.0), logic.Segment(10.0, offset_ps=-40), logic.Segment(20.0, period_ps=5000))
    edges = logic._edges(segments, 30000)
    assert edges[:4] == [2500, 5000, 7500, 10000 - 40]
    # an edge closer than half a period to the last one is dropped, so fb never glitches
    assert edges[-3:] == [20000 - 2500 - 40, 20000 - 40, 25000]


def test_early_follows_the_window():
    case = logic.load_case(CASES / "loss_relock.toml")
    text = logic.clock_sources(case)
    early = re.search(r"Vearly early 0 PWL\(\n(.*?)\n\+ \)", text, re.S)[1]
    points = [tuple(float(value.rstrip("p")) for value in pair.split()) for pair in re.findall(r"\S+p \S+", early)]
    assert points == [(0, 0), (1200100, 0), (1200120, 0.7), (1300100, 0.7), (1300120, 0)]


def test_every_bridge_and_the_cosim_have_delays_in_ps(tmp_path):
    text = logic.cosim(tmp_path / "pll_ctrl.so").text()
    assert re.search(r"adc_bridge .*rise_delay=1p fall_delay=1p", text)
    assert re.search(r"d_cosim .*delay=10p", text)
    assert re.search(r"dac_bridge .*t_rise=20p t_fall=20p", text)
    assert len(re.findall(r"^\.model", text, re.M)) == 3


def test_the_model_deck_passes_the_band_table():
    case = logic.load_case(CASES / "cold_n16_tt.toml")
    # band 0 fitted at half the case's gain, split 1 to 3 between vbp and vbn; the others at the case's gain
    shapes = [(-1e10, 3e10, 5e10, -20.21e9)] + [(-1e10, 3e10, 0.0, -gain * 1e9) for gain in case.bands["gain_ghz_per_v"][1:]]
    loop = logic.Loop(logic.PLACEHOLDER, {"vco_f0_2": 5e9, "pfd_reset_ps": 50}, tuple(shapes))
    deck = logic.case_deck(case, "* cosim\n", "* bus\n", loop)
    assert "vco_fmax_7=3.405e+09" in deck
    assert "vco_kp_0=-2e+10 vco_kn_0=6e+10 vco_kq_0=1e+11" in deck
    assert "vco_kp_1=-1e+10 vco_kn_1=3e+10" in deck

    # the case's band table comes after the fitted values, so it wins
    assert deck.index(".param vco_f0_2=5e+09") < deck.index("vco_f0_2=6.43e+09")
    assert ".param pfd_reset_ps=50" in deck
    assert re.search(rf"^xloop {' '.join(logic.MODEL_PORTS)} pll_model$", deck, re.M)
    assert "eprvcd d_band2 d_band1 d_band0" in deck
    assert "d_fb_clk" not in deck.split("eprvcd")[1]


def test_a_slip_check_records_both_clocks(tmp_path):
    body = CLOCK_CASE % 7 + "[[slips]]\nfrom_ns = 800\nto_ns = 1200\nslips = 0\n"
    deck = logic.case_deck(logic.load_case(write(tmp_path, "slips", body)), "* cosim\n", "* bus\n")
    assert re.search(r"^eprvcd d_band2 .* d_reg_rdata0 d_ref_clk d_fb_clk > outputs.vcd$", deck, re.M)


def test_a_deck_keeps_every_vector_unless_told():
    case = logic.load_case(CASES / "count_low.toml")
    assert "\nsave " not in logic.case_deck(case, "* cosim\n", "* bus\n")
    deck = logic.case_deck(case, "* cosim\n", "* bus\n", saves=("ref",))
    assert deck.index("\nsave ref\n") < deck.index("\nrun\n")


def test_a_band_with_no_fitted_gain_cannot_be_scaled():
    case = logic.load_case(CASES / "cold_n16_tt.toml")
    with pytest.raises(logic.CaseError):
        logic.band_parameters(case.bands, [(-1e10, 3e10, 0.0, 0.0)] * 8)
    with pytest.raises(logic.CaseError):
        logic.band_parameters(case.bands, [(-1e10, 3e10, 0.0, -1e10)] * 7)


def test_the_wrapper_packs_the_ports_in_the_listed_order():
    text = logic.WRAPPER.read_text()
    widths = {"reg_addr": 3, "reg_wdata": 8, "reg_rdata": 8, "band": 3, "ratio": 3, "code": 3}

    def expand(names):
        return [f"{name}{bit}" if name in widths else name
                for name in names for bit in (range(widths[name] - 1, -1, -1) if name in widths else [None])]

    inputs = re.search(r"assign \{([^}]*)\} = inputs;", text)[1].replace(" ", "").split(",")
    outputs = re.search(r"assign outputs = \{([^}]*)\};", text)[1].replace(" ", "").split(",")
    assert tuple(expand(inputs)) == logic.INPUTS
    assert tuple(expand(outputs)) == logic.OUTPUTS
    assert f"[{len(logic.INPUTS) - 1}:0] inputs" in text and f"[{len(logic.OUTPUTS) - 1}:0] outputs" in text


# the runner

def never_build(folder):
    raise AssertionError("nothing here needs the library")


def test_cases_that_cannot_run_are_failures(tmp_path):
    garbled = write(tmp_path, "garbled", "source = \n")
    model_case = CASES / "cold_n16_tt.toml"
    lines = []
    failures = logic.run_cases([garbled, model_case], tmp_path / "run", logic.Loop(tmp_path / "absent.sp", {}),
                               builder=never_build, out=lines.append)
    assert failures == 2
    assert lines[0].startswith("cold_n16_tt miss: cannot run: absent.sp not found")
    assert lines[1].startswith("garbled miss: cannot run:")
    assert lines[-1] == "failures = 2"


def test_the_model_without_fitted_parameters_cannot_run(tmp_path):
    lines = []
    assert logic.run_cases([CASES / "cold_n16_tt.toml"], tmp_path, logic.Loop(logic.MODEL), builder=never_build,
                           out=lines.append) == 1
    assert lines[0] == "cold_n16_tt miss: cannot run: no fitted parameters for pll_model"


def test_a_failed_build_fails_every_case(tmp_path):
    def broken(folder):
        raise logic.LogicError("the Verilator build failed")

    lines = []
    failures = logic.run_cases([CASES / "count_low.toml", CASES / "fb_sweep.toml"], tmp_path, builder=broken,
                               out=lines.append)
    assert failures == 2
    assert lines == ["count_low miss: cannot run: the Verilator build failed",
                     "fb_sweep miss: cannot run: the Verilator build failed", "failures = 2"]


def test_a_missing_tool_fails_the_build(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda tool: None if tool == "verilator" else "/bin/true")
    with pytest.raises(logic.LogicError, match="missing tool: verilator"):
        logic.build(tmp_path)


# the short bench

def test_named_cases_are_taken_once_in_the_order_given():
    paths = sorted(CASES.glob("*.toml"))
    chosen = logic.select(paths, ["count_low", "cold_n16_tt", "count_low"])
    assert chosen == [CASES / "count_low.toml", CASES / "cold_n16_tt.toml"]


@pytest.mark.parametrize("names", [["cold_n16_tt", "cold_n16_xx"], ["cold_n16_tt.toml"], [""]])
def test_a_name_with_no_case_fails(names):
    with pytest.raises(logic.LogicError, match="no case"):
        logic.select(sorted(CASES.glob("*.toml")), names)


@pytest.fixture
def bench_parts(tmp_path, monkeypatch):
    """The bench with its tools replaced: what it ran is recorded, and the reset test finds one unknown output."""
    ran = {"reset": 0, "cases": None}

    def reset_test(folder):
        ran["reset"] += 1
        return 1

    def run_cases(paths, folder, loop):
        ran["cases"] = [path.stem for path in paths]
        return 0

    monkeypatch.setattr(logic, "reset_test", reset_test)
    monkeypatch.setattr(logic, "run_cases", run_cases)
    monkeypatch.setattr(logic.vco, "build", lambda folder: tmp_path / "vco.osdi")
    monkeypatch.setattr(logic, "fitted_loop", lambda record, library: logic.PLACEHOLDER_LOOP)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    return ran


def test_the_whole_bench_runs_the_reset_test_and_every_case(bench_parts, capsys):
    assert logic.main(["bench"]) == 0
    assert bench_parts["reset"] == 1
    assert "unknown_outputs = 1" in capsys.readouterr().out
    assert bench_parts["cases"] == sorted(path.stem for path in CASES.glob("*.toml"))
    assert len(bench_parts["cases"]) > 30


def test_a_short_bench_runs_its_cases_alone(bench_parts, capsys):
    assert logic.main(["bench", "--case", "crossed_34", "--case", "count_low"]) == 0
    assert bench_parts == {"reset": 0, "cases": ["crossed_34", "count_low"]}
    assert "unknown_outputs" not in capsys.readouterr().out


def test_a_short_bench_with_an_unknown_case_runs_nothing(bench_parts, capsys):
    assert logic.main(["bench", "--case", "count_low", "--case", "count_lo"]) == 1
    assert bench_parts == {"reset": 0, "cases": None}
    assert "no case 'count_lo'" in capsys.readouterr().err


STANDBY_CASE = CLOCK_CASE.replace("[fb]", "[[standby]]\nat_ns = 900\nlevel = 1\n[[standby]]\nat_ns = 1000\nlevel = 0\n"
                                   "[[slips]]\nfrom_ns = 800\nto_ns = 1200\nslips = 0\nlocks = 1\n"
                                   "[[check]]\nfrom_ns = 913\nto_ns = 1007\nrun = 0\nhold = 1\n[fb]")


def test_cases_run_through_verilator_and_ngspice(tmp_path):
    # one build and four short runs: a known pass, a known miss, a count below CAL_LOW and a standby
    right = write(tmp_path, "right", CLOCK_CASE % 7)
    wrong = write(tmp_path, "wrong", CLOCK_CASE % 6)
    standby = write(tmp_path, "standby", STANDBY_CASE % 7)
    lines = []
    failures = logic.run_cases([right, wrong, CASES / "count_low.toml", standby], tmp_path / "run", out=lines.append)
    assert (tmp_path / "run" / "library" / logic.LIBRARY).is_file()
    assert failures == 1
    assert lines[0].startswith("count_low pass")
    assert lines[1].startswith("right pass")
    assert lines[2].startswith("standby pass")
    assert lines[3].startswith("wrong miss: band at 1100 ns is 7, expected 6")


def test_the_reset_test_runs_from_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert logic.reset_test("reset") == 0
    assert (tmp_path / "reset" / "reset_tb.vvp").is_file()


def test_a_transient_that_stops_short_fails(tmp_path):
    deck = "\n".join(["* short", "V1 a 0 PULSE(0 0.7 0 20p 20p 1n 2n)", "R1 a 0 1k", ".tran 1p 3n", ".control", "run",
                      *logic.END, ".endc", ".end", ""])
    _, cpu = logic.simulate(deck, tmp_path, "full", 3)
    assert cpu >= 0
    with pytest.raises(logic.LogicError, match="did not reach 4 ns"):
        logic.simulate(deck, tmp_path, "short", 4)
