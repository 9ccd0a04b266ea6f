import math
import re
import shutil
import subprocess
import tomllib

import pytest

from baize import band_search, logic

TABLES = tomllib.loads((logic.ROOT / "tests" / "cases" / "band_search" / "tables.toml").read_text())["table"]
SEARCH_BENCH = logic.ROOT / "bench" / "logic" / "search_tb.sv"
WINDOW_PS = band_search.COUNT_CYCLES * 2500


def table_counts(table):
    if "counts" in table:
        return table["counts"]
    return band_search.counts([f * 1e9 for f in table["f0_ghz"]], table["n"] * 400e6)


def fb_periods(table):
    """fb's period in each band in ps, 0 where the ring stops."""
    if "counts" in table:
        return [WINDOW_PS / count if count else 0.0 for count in table["counts"]]
    return [table["n"] * 1e3 / f if f else 0.0 for f in table["f0_ghz"]]


# constants

def parameter(text, name):
    match = re.search(rf"parameter\s+(?:int|logic\s*\[7:0\])\s+{name}\s*=\s*(?:8'd)?(\d+)", text)
    assert match, name
    return int(match[1])


def test_the_constants_are_those_of_the_rtl():
    top = (logic.RTL / "pll_ctrl.sv").read_text()
    sequencer = (logic.RTL / "ctrl_sequencer.sv").read_text()
    registers = (logic.RTL / "ctrl_registers.sv").read_text()
    assert parameter(top, "COUNT_CYCLES") == parameter(sequencer, "COUNT_CYCLES") == band_search.COUNT_CYCLES
    assert parameter(top, "KEEP_COUNT") == parameter(sequencer, "KEEP_COUNT") == band_search.KEEP_COUNT
    assert parameter(top, "CAL_LOW_RESET") == parameter(registers, "CAL_LOW_RESET") == band_search.CAL_LOW
    assert parameter(top, "CAL_HIGH_RESET") == parameter(registers, "CAL_HIGH_RESET") == band_search.CAL_HIGH
    # the sequencer's count saturates in 8 bits
    assert "8'hff" in sequencer and band_search.COUNT_FULL == 0xFF


# counts

def test_a_count_is_the_whole_fb_periods_in_the_window():
    assert band_search.count(6.43e9, 6.4e9) == 64
    assert band_search.count(5.61e9, 6.4e9) == 56
    assert band_search.count(5.8e9, 6.4e9) == 58
    assert band_search.count(5.79e9, 6.4e9) == 57
    # the same ring at N = 8 counts twice as many edges
    assert band_search.count(5.61e9, 3.2e9) == 112
    assert band_search.count(1e12, 6.4e9) == 255


def test_a_stopped_band_counts_nothing():
    assert band_search.count(None, 6.4e9) == 0
    assert band_search.count(0.0, 6.4e9) == 0
    assert band_search.counts([6.43e9, None, 5.21e9], 6.4e9) == [64, 0, 52, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("frequency, target", [(-5e9, 6.4e9), (math.nan, 6.4e9), (math.inf, 6.4e9), (5e9, 0.0)])
def test_a_garbled_frequency_fails(frequency, target):
    with pytest.raises(band_search.SearchError):
        band_search.count(frequency, target)


@pytest.mark.parametrize("counts", [[64] * 7, [64] * 9, [64, 58, -1, 0, 0, 0, 0, 0], [300] + [0] * 7, [58.5] + [0] * 7])
def test_a_garbled_table_fails(counts):
    with pytest.raises(band_search.SearchError):
        band_search.search(counts)


# the search

@pytest.mark.parametrize("table", TABLES, ids=[table["name"] for table in TABLES])
def test_each_table_gives_its_known_band(table):
    found = band_search.search(table_counts(table))
    assert (found.band, found.count, found.failed) == (table["band"], table["count"], table["cal_fail"])


def test_the_search_counts_the_top_bit_first_and_band_0_last():
    found = band_search.search([56, 46, 38, 32, 27, 22, 18, 15])
    assert [(step.band, step.count, step.kept) for step in found.steps] == [(4, 27, False), (2, 38, False),
                                                                            (1, 46, False), (0, 56, False)]
    found = band_search.search([94, 78, 64, 52, 42, 34, 28, 22])
    assert [step.band for step in found.steps] == [4, 2, 3]


def test_crossed_bands_give_the_band_of_the_search_not_the_slowest_fast_enough():
    # band 1 is the slowest at 58 or more, but the search keeps band 2 first and never counts band 1
    assert band_search.search([94, 78, 79, 52, 42, 34, 28, 22]).band == 2
    # in the other order band 2 is the slowest fast enough and the search finds it as well
    assert band_search.search([94, 79, 78, 52, 42, 34, 28, 22]).band == 2


def test_a_step_one_count_from_turning_is_named():
    # band 1 at 57.8 counts 57 on whole periods and 58 when fb's phase falls its way
    found = band_search.choose([6.3831e9, 5.7777e9, 4.6684e9, 3.7386e9, 3.0428e9, 2.4516e9, 1.9511e9, 1.5783e9], 6.4e9)
    assert (found.band, found.unsure) == (0, [1])
    assert band_search.search([94, 78, 64, 52, 42, 34, 28, 22]).unsure == []
    assert band_search.search([47, 40, 30, 25, 20, 17, 14, 11]).unsure == [0]
    assert band_search.search([130, 120, 110, 102, 50, 40, 30, 20]).unsure == [3]
    assert band_search.search([130, 120, 110, 103, 50, 40, 30, 20]).unsure == []


def test_choose_refuses_plainly_where_the_controller_fails():
    assert band_search.choose([5.61e9, 4.68e9, 3.9e9], 6.4e9).band == 0
    with pytest.raises(band_search.SearchError, match="cal_fail.*band 0.*44"):
        band_search.choose([4.48e9, 3.7e9, 3.0e9], 6.4e9)
    with pytest.raises(band_search.SearchError, match="cal_fail"):
        band_search.choose([None] * 8, 6.4e9)


def test_the_bands_needed_follow_the_search():
    tt = [9.4e9, 7.83e9, 6.43e9, 5.21e9, 4.27e9, 3.45e9, 2.8e9, 2.27e9]
    assert band_search.needed([None] * 8, 6.4e9) == 4
    assert band_search.needed(tt[:4] + [None] * 4, 6.4e9) == 4
    assert band_search.needed(tt[:5] + [None] * 3, 6.4e9) is None
    # band 4 kept at N = 8, so the search goes on to band 6
    assert band_search.needed(tt[:5] + [None] * 3, 3.2e9) == 6
    assert band_search.needed(tt, 3.2e9) is None



def test_the_bands_counted_are_those_of_the_walk_in_order():
    tt = [9.4e9, 7.83e9, 6.43e9, 5.21e9, 4.27e9, 3.45e9, 2.8e9, 2.27e9]
    counts = band_search.counts(tt, 6.4e9)
    assert band_search.branches(counts.__getitem__) == [4, 2, 3]
    # every bit refused: band 0 is counted last
    assert band_search.branches(([40] * 8).__getitem__) == [4, 2, 1, 0]


def test_both_ways_follows_a_step_one_count_short_as_kept():
    # band 4 counts 57, one short of the keep count: kept, the search goes on to 6 and 5 (or 7)
    counts = [94, 80, 70, 60, 57, 40, 30, 20]
    assert band_search.branches(counts.__getitem__) == [4, 2, 3]
    assert band_search.branches(counts.__getitem__, both_ways=True) == [4, 2, 3, 6, 5]
    # a count of exactly the keep count is never one short, so nothing is added
    counts[4] = 58
    assert band_search.branches(counts.__getitem__, both_ways=True) == [4, 6, 5]


def test_the_bands_needed_cover_every_target_given():
    tt = [9.4e9, 7.83e9, 6.43e9, 5.21e9, 4.27e9, 3.45e9, 2.8e9, 2.27e9]
    held = tt[:5] + [None] * 3
    # 6.4 GHz is satisfied by bands 2 to 4, 3.2 GHz still needs band 6, in either order of the targets
    assert band_search.needed(held, [6.4e9, 3.2e9]) == 6
    assert band_search.needed(held, [3.2e9, 6.4e9]) == 6
    assert band_search.needed(tt, [3.2e9, 4.0e9, 4.8e9, 5.6e9, 6.4e9]) is None
    with pytest.raises(band_search.SearchError, match="no target"):
        band_search.needed(tt, [])


# against the RTL

@pytest.fixture(scope="module")
def search_bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"missing tool: {tool}"
    compiled = tmp_path_factory.mktemp("search") / "search_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), "-s", "search_tb", *map(str, logic.rtl_paths()),
                    str(SEARCH_BENCH)], check=True, capture_output=True, text=True)
    return compiled


def rtl_search(compiled, periods):
    done = subprocess.run(["vvp", "-n", str(compiled), *[f"+period{band}={period:.6f}" for band, period in enumerate(periods)]],
                          capture_output=True, text=True, check=True)
    match = re.search(r"^band = (\d) cal_fail = (\d)$", done.stdout, re.M)
    assert match, done.stdout
    return int(match[1]), bool(int(match[2]))


@pytest.mark.parametrize("table", TABLES, ids=[table["name"] for table in TABLES])
def test_the_rtl_ends_each_table_on_the_same_band(search_bench, table):
    found = band_search.search(table_counts(table))
    assert rtl_search(search_bench, fb_periods(table)) == (found.band, found.failed) == (table["band"], table["cal_fail"])


def test_the_rtl_bench_without_a_table_fails(search_bench):
    done = subprocess.run(["vvp", "-n", str(search_bench), "+period0=2500"], capture_output=True, text=True)
    assert "error: no +period1" in done.stdout
    assert "band =" not in done.stdout
