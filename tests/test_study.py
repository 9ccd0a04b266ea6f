import json
import math
import subprocess
import sys

import pytest

from baize import corners, study

THREE = {"cwire": 3e-16}


# margins

def test_margin_of_a_max_row():
    assert study.margin(8.01, 20, "max") == pytest.approx(11.99)
    assert study.margin(-41.0, -30, "max") == pytest.approx(11.0)
    assert study.margin(24.0, 20, "max") == pytest.approx(-4.0)


def test_margin_of_a_min_row():
    assert study.margin(88.9, 10, "min") == pytest.approx(78.9)
    assert study.margin(8.83, 6.4, "min") == pytest.approx(2.43)
    assert study.margin(9.0, 10, "min") == pytest.approx(-1.0)


def test_margin_needs_a_sense():
    with pytest.raises(study.StudyError):
        study.margin(1.0, 2.0, "typ")


def test_quarter_rule_both_ways():
    assert study.moves(4.0, 2.9)
    assert study.moves(4.0, 5.1)
    assert not study.moves(4.0, 3.1)
    assert not study.moves(4.0, 4.9)
    # a margin already negative moves by the same rule
    assert study.moves(-2.0, -2.6)
    assert not study.moves(-2.0, -2.4)


def test_worst_of_a_max_row_in_both_orders():
    assert study.worst({"tt": 36.0, "ss": 7.0, "ff": 12.0}, "max") == ("tt", 36.0)
    assert study.worst({"ff": 12.0, "ss": 7.0, "tt": 36.0}, "max") == ("tt", 36.0)


def test_worst_of_a_min_row_in_both_orders():
    assert study.worst({"tt": 88.9, "ss": 84.7, "ff": 90.1}, "min") == ("ss", 84.7)
    assert study.worst({"ff": 90.1, "tt": 88.9, "ss": 84.7}, "min") == ("ss", 84.7)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(study.StudyError):
        study.worst({}, "max")
    with pytest.raises(study.StudyError):
        study.worst({"tt": 1.0, "ss": math.nan}, "max")


def test_bounds_missed_by_name():
    bounds = [(None, 2.0, "row peaking"), (None, 1.8, "design aim")]
    assert study.bounds_missed(1.5, bounds) == []
    assert study.bounds_missed(1.9, bounds) == ["design aim"]
    assert study.bounds_missed(2.1, bounds) == ["row peaking", "design aim"]
    assert study.bounds_missed(-2.5, [(None, 2.0, "budget")], size=True) == ["budget"]
    with pytest.raises(study.StudyError):
        study.bounds_missed(math.nan, bounds)


def test_bounds_missed_below_and_above_a_window():
    window = [(40, 60, "budget")]
    assert study.bounds_missed(39.9, window) == ["budget"]
    assert study.bounds_missed(60.1, window) == ["budget"]
    assert study.bounds_missed(40.0, window) == [] and study.bounds_missed(60.0, window) == []
    with pytest.raises(study.StudyError):
        study.bounds_missed(None, window)


# limits

def test_row_limits_of_the_locked_file():
    limits = study.row_limits()
    assert limits["range_high"] == (6.4, None) and limits["peaking"] == (None, 2)
    assert {entry["name"] for entry in study.spec_entries()} == limits.keys()


@pytest.mark.parametrize("text", ["[[spec]\nname = 'x'\n", "[[spec]]\nfigure = 'ring.fmin_ghz'\nmax = 3\n"])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.row_limits(path)
    with pytest.raises(study.StudyError):
        study.row_limits(tmp_path / "absent.toml")


# run folders

def test_values_of_one_load_only(cases):
    found = study.read_values(cases / "wireloads" / "values.csv", ("tt", "ss", "ff"), THREE)
    assert found["range_low"] == {"tt": (0.95, "GHz"), "ss": (0.70, "GHz"), "ff": (1.70, "GHz")}
    assert "relock" not in found
    assert study.read_values(cases / "wireloads" / "values.csv", ("tt", "ss", "ff"), {"cwire": 1.5e-16}) == {}


def test_values_with_more_settings(cases):
    found = study.read_values(cases / "wireloads" / "values.csv", ("tt", "ss", "ff"), THREE | {"temp": 125})
    assert found == {"relock": {"tt": (120.0, "ns")}}


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_no_header.csv", "absent.csv"])
def test_bad_values_file_fails(cases, name):
    with pytest.raises(study.StudyError):
        study.read_values(cases / "wireloads" / name, ("tt", "ss", "ff"), THREE)


def test_folder_settings():
    assert study.folder_settings("tt_cwire_3e-16") == ("tt", {"cwire": 3e-16})
    assert study.folder_settings("ss_cwire_1.5e-16_temp_125") == ("ss", {"cwire": 1.5e-16, "temp": 125.0})
    assert study.folder_settings("ss_temp_-40.0") == ("ss", {"temp": -40.0})
    assert study.folder_settings("ff") == ("ff", {})
    with pytest.raises(study.StudyError):
        study.folder_settings("tt_cwire")
    with pytest.raises(study.StudyError):
        study.folder_settings("tt_cwire_1.2.3")


def test_same_settings_needs_the_same_names():
    assert study.same_settings({"cwire": 3.0000001e-16}, THREE)
    assert not study.same_settings({"cwire": 1.5e-16}, THREE)
    assert not study.same_settings(THREE | {"temp": 125.0}, THREE)


def test_bench_folders_and_their_logs(tmp_path):
    base = tmp_path / "spec" / "model"
    for name in ("tt_cwire_3e-16", "ss_cwire_3e-16_temp_125"):
        (base / name).mkdir(parents=True)
    (base / "values.txt").write_text("")
    found = study.bench_folders(tmp_path, "model")
    assert found == {base / "ss_cwire_3e-16_temp_125": ("ss", THREE | {"temp": 125.0}), base / "tt_cwire_3e-16": ("tt", THREE)}
    assert study.bench_folders(tmp_path, "ring") == {}

    folder = base / "tt_cwire_3e-16"
    with pytest.raises(study.StudyError):
        study.read_log(folder)
    (folder / "command.log").write_text("jitter_ps = 3.9\n")
    assert study.read_log(folder) == "jitter_ps = 3.9\n"
    (folder / "run.log").write_text("")
    with pytest.raises(study.StudyError):
        study.read_log(folder)

    (base / "tt_cwire").mkdir()
    with pytest.raises(study.StudyError):
        study.bench_folders(tmp_path, "model")


def test_record_of_a_run(tmp_path):
    path = tmp_path / "run.json"
    record = {"command": "signoff sim", "commit": "abc1234", "changed": [], "exit": 1, "cpu_minutes": 5.5}
    path.write_text(json.dumps(record))
    assert study.read_record(path) == record
    for text in (json.dumps(record | {"commit": None}).replace('"commit": null, ', ""), "{", "[1, 2]"):
        path.write_text(text)
        with pytest.raises(study.StudyError):
            study.read_record(path)
    with pytest.raises(study.StudyError):
        study.read_record(tmp_path / "absent.json")


# stops

def test_the_first_error_is_the_stop_in_either_order():
    bench = "error: the lock window does not turn once\n"
    simulator = "Error: measure step_t1 failed\n"
    assert study.stop_reason("a = 1\n" + bench + simulator) == "the lock window does not turn once"
    assert study.stop_reason("a = 1\n" + simulator + bench) == "Error: measure step_t1 failed"
    assert study.stop_reason(simulator + bench, simulator=False) == "the lock window does not turn once"
    assert study.stop_reason("doAnalyses: TRAN:  Timestep too small; time = 6.6e-10\n") == (
        "doAnalyses: TRAN:  Timestep too small; time = 6.6e-10")
    assert study.stop_reason("a = 1\nError = 2 ps\n", simulator=False) is None
    assert study.stop_reason("fmin_ghz = 1.0\n") is None


def test_a_stop_names_no_folder_of_the_machine():
    log = ("error: /data/clone/build/spec/model/ff/ring_band7/ring_band7.sp: ngspice failed (Timestep too small;"
           " time = 6.6e-10); see /data/clone/build/spec/model/ff/ring_band7/ring_band7.log\n")
    assert study.stop_reason(log) == "ring_band7/ring_band7.sp: ngspice failed (Timestep too small; time = 6.6e-10)"
    assert study.tidy("no status (No such file: '/data/clone/build/x/pump.json')") == "no status (No such file: 'x/pump.json')"
    assert study.tidy("bench/ring.sp failed at build/dev/ring/run.log") == "bench/ring.sp failed at build/dev/ring/run.log"
    assert study.tidy("UP/DN mismatch 1/2") == "UP/DN mismatch 1/2"


# the tree

def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=study", "-c", "user.email=study@example.com", *words], cwd=folder, check=True,
                   capture_output=True)


def test_tree_names_the_commit_and_what_changed(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("one\n")
    (tmp_path / "b.txt").write_text("one\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    first, changed = study.tree(tmp_path)
    assert len(first) >= 7 and changed == []
    assert study.tree_name(first, changed) == first

    (tmp_path / "b.txt").write_text("two\n")
    (tmp_path / "untracked.txt").write_text("")
    assert study.tree(tmp_path) == (first, ["b.txt"])
    assert study.tree_name(first, ["b.txt"]) == first + "-dirty"
    assert study.tree_name(first + "-dirty", ["b.txt"]) == first + "-dirty"

    git(tmp_path, "commit", "-q", "-am", "second")
    later, _ = study.tree(tmp_path)
    assert study.changed_between(first, later + "-dirty", tmp_path) == ["b.txt"]
    with pytest.raises(study.StudyError):
        study.changed_between(first, "0000000", tmp_path)


def test_tree_outside_a_repository_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.tree(tmp_path)


# runs

def test_command_of_a_run():
    words = study.sim_command("model", "ss", {"temp": -40.0, "cwire": "0.30e-15"}, "build/crossings/ss_cold/model")
    assert words == ["signoff", "sim", "signoff/pll.toml", "model", "--corner", "ss", "--at", "temp=-40", "--at",
                     "cwire=0.30e-15", "-j", "1", "--out", "build/crossings/ss_cold/model"]


BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.5:\n    pass\nprint('grandchild')\n"


def test_cpu_time_counts_the_processes_the_command_waited_for(tmp_path):
    child = f"import subprocess, sys\nprint('child', flush=True)\nsubprocess.run([sys.executable, '-c', {BURN!r}])\nsys.exit(3)\n"
    code, text, cpu, wall = study.execute([sys.executable, "-c", child], tmp_path)
    assert code == 3
    assert text.split() == ["child", "grandchild"]
    assert 0.5 <= cpu < 0.9
    assert wall >= 0.5


def test_run_writes_its_record_after_the_run(tmp_path, monkeypatch):
    trees = iter([("abc1234", []), ("abc1234", [])])
    monkeypatch.setattr(study, "tree", lambda root: next(trees))
    seen = {}

    def execute(words, root):
        seen["words"] = words
        # signoff sim empties its folder, as the record and printout must survive
        assert not (tmp_path / "out" / "run.json").exists()
        return 1, "printed\n", 90.0, 120.0

    monkeypatch.setattr(study, "execute", execute)
    out = tmp_path / "out"
    found = study.run("ring", "tt,ss,ff", {"cwire": "0.15e-15"}, out, out / "run.json", out / "sim.log", 3, tmp_path,
                      about={"case": "example"}, report=lambda text: None)
    assert seen["words"][-4:] == ["-j", "3", "--out", "out"]
    assert found == {"case": "example", "command": " ".join(seen["words"]), "commit": "abc1234", "changed": [], "exit": 1,
                     "cpu_minutes": 1.5, "wall_minutes": 2.0}
    assert study.read_record(out / "run.json") == found
    assert (out / "sim.log").read_text() == "printed\n"


def test_run_marks_a_tree_that_moved(tmp_path, monkeypatch):
    trees = iter([("abc1234", []), ("def5678", ["baize/noise.py"])])
    monkeypatch.setattr(study, "tree", lambda root: next(trees))
    monkeypatch.setattr(study, "execute", lambda words, root: (0, "", 6.0, 6.0))
    found = study.run("pump", "tt", {}, tmp_path / "pump", tmp_path / "pump.json", tmp_path / "pump.txt", root=tmp_path,
                      report=lambda text: None)
    assert found["moved_to"] == "def5678-dirty" and found["commit"] == "abc1234"


def test_config_is_the_project_configuration():
    assert study.CONFIG == "signoff/pll.toml"
    assert (corners.ROOT / study.CONFIG).is_file()


# whole sign-off runs

def signoff_folder(cases, tmp_path):
    folder = tmp_path / "pll"
    folder.mkdir()
    for name in ("report.json", "record.json"):
        (folder / name).write_text((cases / "wireloads" / "signoff" / name).read_text())
    return folder


def test_report_and_record_of_a_signoff_run(cases, tmp_path):
    report, record = study.read_signoff(signoff_folder(cases, tmp_path))
    assert report["verdict"] == "OPEN" and "spec" in report["checks"]
    assert record["commit"] == "94abbe8" and record["command"].startswith("signoff run signoff/pll.toml")


@pytest.mark.parametrize("report", [{"verdict": "PARTIAL"}, {"verdict": "ERROR"}, {"checks": {"lock": {}}},
                                    {"checks": []}])
def test_a_partial_signoff_run_fails(cases, tmp_path, report):
    folder = signoff_folder(cases, tmp_path)
    found = json.loads((folder / "report.json").read_text())
    (folder / "report.json").write_text(json.dumps(found | report))
    with pytest.raises(study.StudyError):
        study.read_signoff(folder)


def test_a_signoff_run_without_its_record_fails(cases, tmp_path):
    folder = signoff_folder(cases, tmp_path)
    (folder / "record.json").unlink()
    with pytest.raises(study.StudyError, match="commit the run was made on is unknown"):
        study.read_signoff(folder)
    (folder / "record.json").write_text('{"commit": "94abbe8"}')
    with pytest.raises(study.StudyError):
        study.read_signoff(folder)
    (folder / "report.json").write_text("{")
    with pytest.raises(study.StudyError):
        study.read_signoff(folder)
    with pytest.raises(study.StudyError):
        study.read_signoff(tmp_path / "absent")


def test_signoff_run_keeps_its_record_in_its_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "tree", lambda root: ("94abbe8", []))
    seen = {}

    def execute(words, root):
        seen["words"] = words
        assert not (tmp_path / "build" / "signoff" / "pll" / "record.json").exists()
        return 1, "SIGNOFF OPEN pll\n", 600.0, 300.0

    monkeypatch.setattr(study, "execute", execute)
    found = study.run_signoff(tmp_path / "build" / "signoff" / "pll", 4, tmp_path, report=lambda text: None)
    assert seen["words"] == ["signoff", "run", "signoff/pll.toml", "-j", "4", "--out", "build/signoff/pll"]
    assert study.read_record(tmp_path / "build" / "signoff" / "pll" / "record.json") == found
    assert found["commit"] == "94abbe8" and found["exit"] == 1 and found["cpu_minutes"] == 10.0
    assert (tmp_path / "build" / "signoff" / "pll" / "printout.txt").read_text() == "SIGNOFF OPEN pll\n"


def test_benches_of_the_configuration(tmp_path):
    names = [entry["name"] for entry in study.config_benches()]
    assert names[:3] == ["ripple", "loop", "model"] and "relock" in names and "flow" in names
    path = tmp_path / "pll.toml"
    path.write_text("[[bench]]\ncommand = 'x'\n")
    with pytest.raises(study.StudyError):
        study.config_benches(path)
    with pytest.raises(study.StudyError):
        study.config_benches(tmp_path / "absent.toml")
