import json

import numpy as np
import pytest

from baize import crossings, drift, fits, study

PS = 1e-12
T = 2.5e-9

README = """# baize-clock

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| range_low | ≤ 3.2 GHz | 1.01 | 0.740 | 1.78 | `ring`, transistors |
| lock_typical | ≤ 20 ps | 8.01 | | | `loop`, transistors |
| power | ≤ 20 mW | 1.451 | (0.981) | (2.069) | `loop`, transistors |
| reference_spur | ≤ -30 dBc | -48.9 | -56.0 | -41.0 | `pump`, transistors |
| relock | ≤ 150 ns | not built | not built | not built | waits |
| area (stretch) | reported | 3452 µm² | 3452 µm² | 3452 µm² | `model`, estimate |
"""


def tt_fits(cases):
    return fits.Fits.from_json(json.loads((cases / "logic" / "loop_tt.json").read_text())["fits"])


# paired edges

def test_paired_errors_match_edges_by_count():
    reference = np.arange(5) * T
    feedback = reference + np.array([0, 3, -2, 1, 0]) * PS
    errors, missing = drift.paired_errors(reference, feedback)
    assert errors == pytest.approx(np.array([0, 3, -2, 1, 0]) * PS)
    assert missing == 0


def test_paired_errors_keep_a_slip_that_the_nearest_edge_would_hide():
    reference = np.arange(6) * T
    feedback = np.concatenate([[0.0], reference[2:] + 5 * PS])
    errors, missing = drift.paired_errors(reference, feedback)
    assert errors[-1] == pytest.approx(T + 5 * PS)
    assert missing == 1


def test_paired_errors_refuse_edges_out_of_order():
    with pytest.raises(drift.DriftError):
        drift.paired_errors(np.array([0.0, 2 * T, T]), np.array([0.0, T]))
    with pytest.raises(drift.DriftError):
        drift.paired_errors(np.array([0.0, T]), np.array([T, 0.0]))


# drift verdict

def settling(start, cycles=40, slips=0):
    errors = start * PS * np.exp(-np.arange(cycles) / 4) + slips * T
    return errors


def test_judge_holds_a_settling_loop():
    found = drift.judge(settling(300), 0, np.linspace(0.20, 0.25, 40), 0.25)
    assert found.held and found.inside
    assert found.slips == 0
    assert found.largest_ps == pytest.approx(300)
    assert found.settle_cycles == 11


def test_judge_counts_a_slip_and_the_relock_about_it():
    errors = np.concatenate([np.linspace(0, -1.6 * T, 10), settling(400, 30, slips=-1)])
    found = drift.judge(errors, 0, np.linspace(0.20, 0.30, 40), 0.30)
    assert not found.held
    assert found.slips == 1
    assert found.relocked_ps < 20


def test_judge_fails_a_band_that_cannot_reach_the_target():
    found = drift.judge(settling(100), 0, np.full(40, 0.349), None)
    assert not found.inside and not found.held


def test_judge_fails_a_vctrl_that_ends_outside_the_window():
    found = drift.judge(settling(100), 0, np.linspace(0.30, 0.37, 40), 0.34)
    assert not found.inside and not found.held


def test_judge_refuses_a_short_or_garbled_record():
    with pytest.raises(drift.DriftError):
        drift.judge(settling(100, cycles=5), 0, np.full(5, 0.2), 0.2)
    errors = settling(100)
    errors[3] = np.nan
    with pytest.raises(drift.DriftError):
        drift.judge(errors, 0, np.full(40, 0.2), 0.2)


def test_an_end_needs_its_fits_and_a_cold_lock(tmp_path, cases):
    (tmp_path / "fits.json").write_text(json.dumps(tt_fits(cases).to_json()))
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n")
    end = drift.end_from_run("tt", tmp_path, {"cold_lock_ns": 1134, "cold_lock_cal_fail": 0, "cold_lock_band": 2,
                                              "cold_lock_code": 2})
    assert (end.band, end.code, end.vdd) == (2, 2, 0.7)
    with pytest.raises(drift.DriftError):
        drift.end_from_run("tt", tmp_path, {"cold_lock_ns": 1134, "cold_lock_cal_fail": 1, "cold_lock_band": 2})
    assert drift.end_from_run("tt", tmp_path, {}, start=False).band is None
    (tmp_path / "fits.json").write_text("{")
    with pytest.raises(drift.DriftError):
        drift.end_from_run("tt", tmp_path, {}, start=False)


def test_locked_vctrl_is_none_out_of_reach(cases):
    result = tt_fits(cases)
    inside = drift.locked_vctrl(result, 2)
    assert fits.WINDOW[0] < inside < fits.WINDOW[1]
    assert result.frequency(2, inside) == pytest.approx(6.4e9, rel=1e-6)
    assert drift.locked_vctrl(result, 7) is None


# figures and their bounds

def test_typical_budget_applies_on_tt_devices_only():
    limits = study.row_limits()
    check = next(check for check in crossings.CHECKS if check.figure == "up_pulse_ps")
    assert check.bounds(crossings.CASES["tt_caps_low"], limits) == [(40, 60, "budget")]
    assert check.bounds(crossings.CASES["ss_cold"], limits) == [(None, 80, "budget")]


def test_every_check_row_is_in_the_limits_file():
    limits = study.row_limits()
    assert limits["range_high"] == (6.4, None) and limits["peaking"] == (None, 2)
    assert {check.row for check in crossings.CHECKS if check.row} <= limits.keys()


def test_mismatch_is_the_worst_code_in_either_order():
    up, down = [10.0, 20.0, 30.0], [10.2, 19.0, 30.3]
    assert crossings.mismatch(up, down) == pytest.approx(1.0 / 19.5)
    assert crossings.mismatch(down, up) == pytest.approx(1.0 / 19.5)
    with pytest.raises(crossings.CrossingError):
        crossings.mismatch(up, down[:2])


def test_tuning_of_each_band_about_its_preset_frequency(cases):
    result = tt_fits(cases)
    found = crossings.tuning(result)
    preset = result.frequency(3, result.preset)
    assert found[3] == pytest.approx((result.bands[3].fmax / preset - 1, 1 - result.bands[3].fmin / preset))
    assert len(found) == fits.BANDS


def test_signoff_figures_read_plain_numbers_only():
    found = crossings.signoff_figures(README)
    assert found["range_low"] == {"tt": 1.01, "ss": 0.74, "ff": 1.78}
    assert found["lock_typical"] == {"tt": 8.01}
    assert found["power"] == {"tt": 1.451, "ss": 0.981, "ff": 2.069}
    assert found["reference_spur"]["ff"] == -41.0
    assert found["relock"] == {} and found["area"] == {}


def test_signoff_figures_need_the_results_table():
    with pytest.raises(crossings.CrossingError):
        crossings.signoff_figures("# baize-clock\n\n| Bench | tt |\n|---|---|\n")


# finished runs

def finished(tmp_path, bench, log, name="ss_temp_-40.0"):
    case = crossings.CASES["ss_cold"]
    folder = crossings.run_folder(tmp_path, case, bench) / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / crossings.LOGS[bench]).write_text(log)
    status = {"command": "signoff sim", "exit": 0, "cpu_minutes": 5.5, "commit": "abc1234"}
    (crossings.run_folder(tmp_path, case, bench).parent / f"{bench}.json").write_text(json.dumps(status))
    return case


def test_a_run_that_printed_its_last_figure_ran_through(tmp_path):
    case = finished(tmp_path, "pump", "spur_vctrl_dbc = -60.1\nspur_dbc = -48.2\noffset_ps = -1.5\nnoise = 3\n")
    run = crossings.collect_run(tmp_path, case, "pump")
    assert run["stopped"] is None
    assert run["figures"] == {"offset_ps": -1.5, "spur_dbc": -48.2}
    assert run["cpu_minutes"] == 5.5 and run["commit"] == "abc1234"


def test_a_stopped_run_gives_its_error(tmp_path):
    case = finished(tmp_path, "model", "preset_vctrl_v = 0.21\nerror: the lock window does not turn once\n")
    run = crossings.collect_run(tmp_path, case, "model")
    assert run["stopped"] == "the lock window does not turn once"
    assert run["figures"] == {"preset_vctrl_v": 0.21}


def test_a_stop_names_no_folder_of_the_machine():
    log = ("f0_b0_ghz = 9.1\nerror: /data/clone/build/spec/model/ff/ring_band7/ring_band7.sp: ngspice failed (Timestep too small;"
           " time = 6.6e-10); see /data/clone/build/spec/model/ff/ring_band7/ring_band7.log\n")
    assert crossings.stop_reason(log) == "ring_band7/ring_band7.sp: ngspice failed (Timestep too small; time = 6.6e-10)"
    assert crossings.stop_reason("f0_b0_ghz = 9.1\n").startswith("it printed no error")


def test_a_run_without_its_log_or_status_fails(tmp_path):
    case = finished(tmp_path, "ring", "fmin_ghz = 1.0\n")
    (crossings.run_folder(tmp_path, case, "ring") / "spec" / "ring" / "ss_temp_-40.0" / "run.log").unlink()
    with pytest.raises(crossings.CrossingError):
        crossings.collect_run(tmp_path, case, "ring")
    case = finished(tmp_path, "pump", "spur_dbc = -48.2\n")
    status = crossings.run_folder(tmp_path, case, "pump").parent / "pump.json"
    status.write_text(json.dumps({"command": "signoff sim", "exit": 0, "cpu_minutes": 5.5}))
    with pytest.raises(crossings.CrossingError):
        crossings.collect_run(tmp_path, case, "pump")
    status.write_text("{")
    with pytest.raises(crossings.CrossingError):
        crossings.collect_run(tmp_path, case, "pump")


# page

def test_page_sets_a_miss_in_bold_and_says_so():
    runs = [{"case": "ff_hot", "bench": "ring", "command": "signoff sim", "commit": "abc1234", "exit": 0, "cpu_minutes": 6.0,
             "stopped": None, "figures": {"fmin_ghz": 1.2, "fmax_ghz": 6.1, "overlap_pct": 80.0}},
            {"case": "ss_cold", "bench": "model", "command": "signoff sim", "commit": "def5678", "exit": 1,
             "cpu_minutes": 3.8, "stopped": "the lock window does not turn once", "figures": {"preset_vctrl_v": 0.21}}]
    record = {"commit": "def5678", "changed": [], "corners": {"range_high": {"tt": 14.26}}, "runs": runs, "drift": [],
              "commits": ["abc1234", "def5678"], "differences": {"def5678": ["baize/noise.py"]}}
    page = crossings.Document(record, study.row_limits()).render()
    assert "**6.10** (row range_high, budget)" in page
    assert "At ff_hot the highest frequency (fastest band, window bottom) reads 6.10 GHz, outside the ≥ 6.4 GHz" in page
    assert "- stopped: the lock window does not turn once" in page
    assert "14.26" in page
    assert ("clean clones of commits abc1234 (the ``ring`` bench) and def5678 (the ``model`` bench). def5678 differs "
            "from abc1234 only in ``baize/noise.py``") in " ".join(page.split())


def test_corner_runs_are_compared_with_the_signoff_figures():
    runs = [{"case": "ss_corner", "bench": "model", "command": "", "exit": 1, "cpu_minutes": 12.0, "stopped": None,
             "figures": {"peaking_db": 1.051, "cold_lock_ns": 1096.3}},
            {"case": "ff_corner", "bench": "model", "command": "", "exit": 1, "cpu_minutes": 17.0, "stopped": None,
             "figures": {"peaking_db": 1.60}}]
    corners = {"peaking": {"ss": 1.05, "ff": 1.48}, "cold_lock": {"ss": 1096}}
    record = {"commit": "abc1234", "changed": [], "corners": corners, "runs": runs, "drift": []}
    sentence = crossings.Document(record, study.row_limits()).agreement()
    assert sentence.endswith("in peaking at ff (1.60 against 1.48).")
    runs[1]["figures"]["peaking_db"] = 1.482
    assert "within 0.5% on all 3" in crossings.Document(record, study.row_limits()).agreement()


def test_pending_keys_skip_comments_and_blank_lines():
    text = "# open items\n\npll:spec:relock   waits\nvbp_ripple        0.21 mV\n  # note\n"
    assert crossings.pending_keys(text) == ["pll:spec:relock", "vbp_ripple"]


def test_series_joins_words_as_prose():
    assert crossings.series(["a"]) == "a"
    assert crossings.series(["a", "b"]) == "a and b"
    assert crossings.series(["a", "b", "c"]) == "a, b and c"


def drift_entry(start, finish, held, f_moved, slips=0, needed=0.25):
    return {"devices": "ss", "start": start, "finish": finish, "band": 0, "code": 7, "vctrl_start": 0.2,
            "f_moved_ghz": f_moved, "band_fmin_ghz": 4.4, "band_fmax_ghz": 11.1, "vctrl_needed": needed,
            "largest_ps": 900.0 if held else 9400.0, "slips": slips, "final_ps": 6.0 if held else 7493.0,
            "relocked_ps": 6.0, "settle_cycles": 98, "vctrl_final": 0.25, "held": held}


def test_drift_section_tells_slow_drift_from_a_sudden_move():
    entries = [drift_entry("ss_cold_high", "ss_corner", True, 5.11),
               drift_entry("ss_corner", "ss_cold_high", False, 8.13, slips=3),
               drift_entry("ff_corner", "ff_hot", False, 2.0, needed=None),
               {"devices": "ff", "start": "ff_hot", "finish": "ff_corner", "stopped": "no fits to start from"}]
    record = {"commit": "abc1234", "changed": [], "corners": {}, "runs": [], "drift": entries}
    page = " ".join(crossings.Document(record, study.row_limits()).render().split())
    assert "needs a vctrl inside the window at the other in 2 of 3 moves" in page
    assert "slipped 3 cycles and locked again after 98 cycles, within 6.0 ps" in page
    assert "gives 6.4 GHz nowhere inside the window (4.40 to 11.10 GHz), so even a slow drift loses lock" in page
    assert "From ff_hot to ff_corner the run stopped: no fits to start from." in page
    assert "include one in which the ring slows" in page


def test_drift_records_that_held_vctrl_across_the_move_say_so():
    old = drift_entry("ss_corner", "ss_cold_high", False, 8.13, slips=3) | {"commit": "565cfdc"}
    record = {"commit": "abc1234", "changed": [], "corners": {}, "runs": [], "drift": [old]}
    page = " ".join(crossings.Document(record, study.row_limits()).render().split())
    assert page.count("were made on 565cfdc, before C1 returned to VDD") == 2
    assert "band 0 at the start's vctrl of 0.200 V runs at 8.13 GHz once the move is made" in page

    new = old | {"commit": "def5678", "vctrl_moved": 0.27}
    record["drift"] = [new]
    page = " ".join(crossings.Document(record, study.row_limits()).render().split())
    assert "before C1 returned to VDD" not in page
    assert "band 0, locked at 0.200 V, runs at 8.13 GHz once the supply step has carried vctrl to 0.270 V" in page
    assert "vctrl follows the supply across a sudden move" in page


def test_main_passes_its_core_count_and_refuses_none(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(crossings, "run_all", lambda build, chosen, cores: seen.setdefault("cores", cores))
    monkeypatch.setattr(crossings, "run_drifts", lambda build, runs: None)
    monkeypatch.setattr(crossings, "collect", lambda build: {"runs": []})
    monkeypatch.setattr(crossings, "write", lambda record: None)
    assert crossings.main(["--build", str(tmp_path), "-j", "5"]) == 0
    assert seen["cores"] == 5
    with pytest.raises(SystemExit):
        crossings.main(["--build", str(tmp_path), "-j", "0"])
