import json
import pathlib
import shutil
import threading
import time

import pytest

from baize import corners, study, wireloads

THREE = {"cwire": 3e-16}


def folders(path):
    return {corner: path for corner in wireloads.CORNERS}


def figures(values):
    return {corner: wireloads.Figure(value) for corner, value in values.items()}


def result(sense, limit, before, after, name="example"):
    row = wireloads.Row(name, "loop.settle_cycles", sense, limit, "cycles", tuple(before), "schematic")
    return wireloads.Result(row, {"0.15": figures(before), "0.30": figures(after)}, {})


# worst corner

def test_result_takes_the_worst_corner_at_each_load():
    found = result("max", 40, {"tt": 7, "ss": 7, "ff": 36}, {"tt": 30, "ss": 8, "ff": 12})
    assert found.worst("0.15") == ("ff", 36)
    assert found.worst("0.30") == ("tt", 30)
    assert found.margin("0.15") == 4 and found.margin("0.30") == 10
    assert found.change() == 6 and found.moved()


def test_offset_is_judged_by_its_magnitude():
    row = wireloads.Row("static_offset", "pump.offset_ps", "max", 2.0, "ps", ("tt", "ss"), "schematic")
    found = wireloads.Result(row, {"0.15": figures({"tt": -1.5, "ss": 0.5}), "0.30": figures({"tt": 0.2, "ss": -2.5})}, {})
    assert found.worst("0.15") == ("tt", 1.5)
    assert found.margin("0.30") == pytest.approx(-0.5)


# reading runs

def test_missing_figure_fails(tmp_path):
    run = wireloads.Run("model", "0.30", {"tt": tmp_path}, {}, {}, {"tt": {"jitter_ps": 3.9}})
    assert run.figure("jitter_ps", "tt") == 3.9
    with pytest.raises(wireloads.WireLoadError):
        run.figure("pfd_reset_ps", "tt")
    with pytest.raises(wireloads.WireLoadError):
        run.figure("jitter_ps", "ss")


def test_stop_keeps_what_was_printed_and_judges_nothing(cases, tmp_path):
    values = study.read_values(cases / "wireloads" / "values.csv", wireloads.CORNERS, THREE)
    row = wireloads.Row("band_overlap", "ring.overlap_pct", "min", 10, "%", ("tt", "ss", "ff"), "schematic")
    before = wireloads.Run("ring", "0.15", folders(tmp_path), {}, {"band_overlap": {"tt": (88.9, "%"), "ss": (84.7, "%"),
                                                                           "ff": (90.1, "%")}},
                           {corner: {"overlap_pct": value} for corner, value in (("tt", 88.9), ("ss", 84.7), ("ff", 90.1))})
    del values["band_overlap"]["ss"]
    del values["band_overlap"]["ff"]
    after = wireloads.Run("ring", "0.30", folders(tmp_path), {}, values,
                          {"tt": {"overlap_pct": 88.0}, "ss": {"overlap_pct": 30.0}, "ff": {}},
                          {"ss": "a later run failed", "ff": "no ring period"})
    found = wireloads.spec_result(row, {"0.15": {"ring": before}, "0.30": {"ring": after}})
    assert found.figures["0.30"]["ss"] == wireloads.Figure(30.0, "a later run failed")
    assert found.figures["0.30"]["ff"] == wireloads.Figure(None, "no ring period")
    assert found.missing("0.30") == ["ff"] and found.stopped("0.30") == ["ss", "ff"]
    assert found.worst("0.30") == ("ss", 30.0)
    assert found.margin("0.30") is None and found.margin("0.30", "ss") == pytest.approx(20.0)
    assert found.margin("0.15") == pytest.approx(74.7)
    assert found.moved()
    assert wireloads.figure_text(found, "0.30") == "30 (ss)*"


def test_row_missing_at_a_corner_fails(cases, tmp_path):
    values = study.read_values(cases / "wireloads" / "values.csv", wireloads.CORNERS, THREE)
    del values["band_overlap"]["ss"]
    printed = {corner: {"overlap_pct": value} for corner, (value, _) in values["band_overlap"].items()}
    runs = {load: {"ring": wireloads.Run("ring", load, folders(tmp_path), {}, values, printed)}
            for load in wireloads.LOADS}
    row = wireloads.Row("band_overlap", "ring.overlap_pct", "min", 10, "%", ("tt", "ss", "ff"), "schematic")
    with pytest.raises(wireloads.WireLoadError):
        wireloads.spec_result(row, runs)


def test_document_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(wireloads, "OUT", tmp_path / "runs")
    monkeypatch.setattr(wireloads, "DOCUMENT", tmp_path / "wire_loads.rst")
    with pytest.raises(study.StudyError):
        wireloads.main(["--document-only"])
    assert not (tmp_path / "wire_loads.rst").exists()


# wire load in the decks

def deck(folder, header):
    (folder / "header.spice").write_text(f".temp 25\n.param vdd=0.7\n{header}\n")
    (folder / "cells.spice").write_text(".subckt cell a vss\nCw_a a vss {cwire}\n.ends\n")
    path = folder / "run.sp"
    path.write_text('* block deck\n.include "header.spice"\n.include "cells.spice"\nxcell a 0 cell\n.end\n')
    return path


def test_deck_reads_cwire_through_its_includes(tmp_path):
    loads, used = wireloads.deck_loads(deck(tmp_path, ".param cwire=3e-16"))
    assert loads == [3e-16] and used


def test_deck_with_the_wrong_load_fails(tmp_path):
    found = {corner: tmp_path / "spec" / "ring" / f"{corner}_cwire_3e-16" for corner in wireloads.CORNERS}
    for folder in found.values():
        folder.mkdir(parents=True)
    folder = found["tt"]
    deck(folder, ".param cwire=1.5e-16")
    run = wireloads.Run("ring", "0.30", found, {}, {}, {}, base=tmp_path)
    with pytest.raises(wireloads.WireLoadError):
        wireloads.check_loads(run)
    (folder / "header.spice").write_text(".param cwire=3e-16\n")
    assert wireloads.check_loads(run) == 1


# notes

def test_note_quotes_printed_figures(tmp_path):
    runs = {"0.30": {"pump": wireloads.Run("pump", "0.30", {"ss": tmp_path}, {}, {}, {"ss": {"up_pulse_ps": 95.9711}})}}
    assert wireloads.fill("UP lasts {pump.up_pulse_ps@ss/0.30} ps", runs) == "UP lasts 95.97 ps"
    with pytest.raises(wireloads.WireLoadError):
        wireloads.fill("{pump.up_pulse_ps@tt/0.30}", runs)
    with pytest.raises(wireloads.WireLoadError):
        wireloads.fill("{pump.up_pulse_ps@ss/0.15}", runs)


def test_a_margin_that_moves_needs_a_note(monkeypatch):
    moved = result("max", 40, {"tt": 36}, {"tt": 38})
    monkeypatch.setattr(wireloads, "NOTES", {})
    with pytest.raises(wireloads.WireLoadError):
        wireloads.notes([moved], {})
    monkeypatch.setattr(wireloads, "NOTES", {("example",): "The step overshoots more."})
    assert "The step overshoots more." in "\n".join(wireloads.notes([moved], {}))
    held = result("max", 40, {"tt": 36}, {"tt": 35.5})
    with pytest.raises(wireloads.WireLoadError):
        wireloads.notes([held], {})


# benches and rows

def write_config(path, benches, spec=""):
    lines = []
    for name, kind in benches:
        lines += ["[[bench]]", f'name = "{name}"', 'command = "python3 -m example"' if kind != "rtl" else
                  'no_corners = "RTL"', ""]
    path.write_text("\n".join(lines) + spec)
    return path


def test_benches_of_the_configuration():
    assert wireloads.rtl_benches() == ["logic", "flow", "search"]


def test_a_bench_the_study_does_not_run_fails(tmp_path):
    analog = [(name, "analog") for name in wireloads.BENCHES]
    config = write_config(tmp_path / "pll.toml", analog + [("duty", "analog"), ("logic", "rtl")])
    with pytest.raises(wireloads.WireLoadError, match="duty"):
        wireloads.rtl_benches(config)
    config = write_config(tmp_path / "pll.toml", analog[1:] + [("logic", "rtl")])
    with pytest.raises(wireloads.WireLoadError, match="ripple"):
        wireloads.rtl_benches(config)


def test_relock_runs_at_its_row_setting():
    settings = wireloads.bench_settings(wireloads.entries())
    assert settings["relock"] == {"temp": 125.0}
    assert all(settings[bench] == {} for bench in wireloads.BENCHES if bench != "relock")


@pytest.mark.parametrize("ats", [({"temp": 125}, {}), ({"temp": 125}, {"temp": 25}), ({"temp": [-40, 125]},),
                                 ({"cwire": 3e-16},)])
def test_rows_of_one_bench_at_other_settings_fail(ats):
    found = [({"name": f"row{index}", "figure": "relock.relock_ns", "max": 150} | ({"at": at} if at else {}), False)
             for index, at in enumerate(ats)]
    with pytest.raises(wireloads.WireLoadError):
        wireloads.bench_settings(found)


def test_every_row_of_the_analog_benches_is_judged():
    rows, others = wireloads.spec_rows()
    found = {row.name: row for row in rows}
    assert {row.bench for row in rows} == set(wireloads.BENCHES)
    assert found["relock"].at == (("temp", 125.0),) and found["relock"].bench_text() == "``relock`` at 125 °C, model"
    assert found["loop_peaking"].own and found["loop_peaking"].label() == "``loop_peaking`` (own)"
    assert found["duty_low"].stretch and found["duty_low"].sense == "min" and found["supply_ripple"].stretch
    assert not found["reference_spur_mismatch"].stretch
    assert [entry["name"] for entry in others["rtl"]] == ["logic_bench", "reset_test", "flow_violations", "flow_slack",
                                                           "band_search"]
    assert [entry["name"] for entry in others["reported"]] == ["area"]


def test_worst_relock_corner_in_both_orders():
    row = wireloads.Row("relock", "relock.relock_ns", "max", 150, "ns", ("tt", "ss", "ff"), "model")
    for order in (("tt", "ss", "ff"), ("ff", "ss", "tt")):
        values = {corner: {"tt": 47.4, "ss": 49.9, "ff": 47.0}[corner] for corner in order}
        later = figures({"tt": 48.0, "ss": 46.0, "ff": 52.5})
        found = wireloads.Result(row, {"0.15": figures(values), "0.30": later}, {})
        assert found.worst("0.15") == ("ss", 49.9) and found.worst("0.30") == ("ff", 52.5)
        assert found.margin("0.15") == pytest.approx(100.1) and not found.moved()


# made-up run folders

PRINTED = {"ripple": {"period_pp_ps": 0.285}, "loop": {"final_error_ps": 2.27}, "model": {"jitter_ps": 3.79},
           "mismatch": {"spur_max_dbc": -44.6}, "relock": {"relock_ns": 47.4}, "peaking": {"peaking_db": 0.9},
           "ring": {"fmin_ghz": 1.01}, "pump": {"spur_dbc": -56.6}}
ROWS = {"ripple": "supply_ripple", "loop": "lock", "model": "jitter", "mismatch": "reference_spur_mismatch",
        "relock": "relock", "peaking": "loop_peaking", "ring": "range_low", "pump": "reference_spur"}
SETTINGS = {bench: {"temp": 125.0} if bench == "relock" else {} for bench in wireloads.BENCHES}


def where(corner, settings):
    return " ".join([corner] + [f"{name}={value:g}" for name, value in settings.items()])


def bench_folder(folder, bench, corner, cwire, scale=1.0, error=None):
    """One corner's folder of a bench as signoff leaves it: a log, and a deck that reads {cwire}."""
    folder.mkdir(parents=True)
    lines = [f"{name} = {value * scale:g}" for name, value in PRINTED[bench].items()]
    lines += [f"error: {error}"] if error else []
    log = "run.log" if bench in ("ring", "pump") else "command.log"
    (folder / log).write_text("\n".join(lines) + "\n")
    deck(folder, f".param cwire={cwire:g}")


def values_csv(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{place},{value:g},,schematic\n"
                                                              for row, place, value in lines))


def signoff_folder(cases, tmp_path, name="pll", scale=1.0):
    """A whole sign-off run at 0.15 fF, with every corner of every analog bench."""
    folder = tmp_path / name
    folder.mkdir()
    for file in ("report.json", "record.json"):
        (folder / file).write_text((cases / "wireloads" / "signoff" / file).read_text())
    lines = [("logic_bench", "tt", 0)]
    for bench in wireloads.BENCHES:
        for corner in wireloads.CORNERS:
            settings = SETTINGS[bench]
            bench_folder(folder / "spec" / bench / "_".join([corner] + [f"{key}_{value:g}" for key, value in
                                                                    settings.items()]), bench, corner, 1.5e-16, scale)
            lines += [(ROWS[bench], where(corner, settings), next(iter(PRINTED[bench].values())) * scale)]
    values_csv(folder / "spec" / "values.csv", lines)
    return folder


def record(commit="94abbe8", **extra):
    return {"command": "signoff sim", "commit": commit, "changed": [], "exit": 0, "cpu_minutes": 5.0} | extra


def study_runs(root, load, commit="94abbe8", scale=1.0):
    """The study's own runs of every bench at one load, one folder a corner."""
    for bench in wireloads.BENCHES:
        for corner in wireloads.CORNERS:
            out = wireloads.run_folder(load, bench, corner, root)
            settings = {"cwire": wireloads.farad(load)} | SETTINGS[bench]
            name = "_".join([corner] + [f"{key}_{value:g}" for key, value in settings.items()])
            bench_folder(out / "spec" / bench / name, bench, corner, wireloads.farad(load), scale)
            values_csv(out / "spec" / "values.csv",
                       [(ROWS[bench], where(corner, settings), next(iter(PRINTED[bench].values())) * scale)])
            (out / "run.json").write_text(json.dumps(record(commit, cores=8)))


# reading a whole sign-off run

def test_signoff_run_gives_the_low_load(cases, tmp_path):
    runs = wireloads.read_signoff(signoff_folder(cases, tmp_path), SETTINGS)
    assert set(runs) == set(wireloads.BENCHES)
    relock = runs["relock"]
    assert relock.load == "0.15" and relock.signoff == tmp_path / "pll"
    assert {corner: path.name for corner, path in relock.folders.items()} == {
        "tt": "tt_temp_125", "ss": "ss_temp_125", "ff": "ff_temp_125"}
    assert relock.values["relock"] == {corner: (47.4, "") for corner in wireloads.CORNERS}
    assert relock.figure("relock_ns", "ss") == 47.4 and relock.stops == {}
    assert runs["ring"].values["range_low"] == {corner: (1.01, "") for corner in wireloads.CORNERS}
    assert "relock" not in runs["ring"].values and set(relock.values) == {"relock"}
    assert relock.tree == ("94abbe8", ()) and relock.records["tt"]["verdict"] == "OPEN"
    assert wireloads.check_loads(runs["model"]) == 3
    assert wireloads.where_set(runs["ring"], "ss", "header.spice") == (pathlib.Path("pll/spec/ring/ss/header.spice"),
                                                                 ".param cwire=1.5e-16")


def test_signoff_run_without_a_bench_fails(cases, tmp_path):
    folder = signoff_folder(cases, tmp_path)
    shutil.rmtree(folder / "spec" / "mismatch" / "ss")
    with pytest.raises(wireloads.WireLoadError, match="mismatch"):
        wireloads.read_signoff(folder, SETTINGS)
    shutil.rmtree(folder / "spec" / "mismatch")
    with pytest.raises(wireloads.WireLoadError, match="mismatch"):
        wireloads.read_signoff(folder, SETTINGS)


def test_relock_at_the_corner_temperature_is_not_read(cases, tmp_path):
    folder = signoff_folder(cases, tmp_path)
    for corner in wireloads.CORNERS:
        (folder / "spec" / "relock" / f"{corner}_temp_125").rename(folder / "spec" / "relock" / corner)
    with pytest.raises(wireloads.WireLoadError, match="temp = 125"):
        wireloads.read_signoff(folder, SETTINGS)


def test_signoff_run_at_another_load_fails(cases, tmp_path):
    folder = signoff_folder(cases, tmp_path)
    (folder / "spec" / "pump" / "tt" / "header.spice").write_text(".param cwire=3e-16\n")
    runs = wireloads.read_signoff(folder, SETTINGS)
    with pytest.raises(wireloads.WireLoadError, match="not 0.15 fF"):
        wireloads.check_loads(runs["pump"])

    # a run made with --at cwire names its folders by the load, which a sign-off run never does
    for corner in wireloads.CORNERS:
        (folder / "spec" / "ring" / corner).rename(folder / "spec" / "ring" / f"{corner}_cwire_3e-16")
    with pytest.raises(wireloads.WireLoadError, match="ring"):
        wireloads.read_signoff(folder, SETTINGS)


def test_limits_at_another_load_are_refused(cases, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(corners.LIMITS.read_text().replace("cwire = 0.15e-15", "cwire = 0.30e-15"))
    with pytest.raises(wireloads.WireLoadError, match="cwire is not 0.15 fF"):
        wireloads.read_signoff(signoff_folder(cases, tmp_path), SETTINGS, limits)


@pytest.mark.parametrize("change", ["partial", "garbled", "no record", "moved"])
def test_a_partial_or_garbled_signoff_run_fails(cases, tmp_path, change):
    folder = signoff_folder(cases, tmp_path)
    report = json.loads((folder / "report.json").read_text())
    if change == "partial":
        (folder / "report.json").write_text(json.dumps(report | {"verdict": "PARTIAL"}))
    elif change == "garbled":
        (folder / "report.json").write_text("{\"verdict\": \"OPEN\",")
    elif change == "no record":
        (folder / "record.json").unlink()
    else:
        (folder / "record.json").write_text(json.dumps(record(moved_to="abc1234")))
    with pytest.raises(study.StudyError):
        wireloads.read_signoff(folder, SETTINGS)


def test_signoff_run_of_another_commit_fails(cases, tmp_path, monkeypatch):
    runs = wireloads.read_signoff(signoff_folder(cases, tmp_path), SETTINGS)
    monkeypatch.setattr(study, "tree", lambda root: ("94abbe8", []))
    wireloads.check_signoff_tree(runs)
    for now in (("1234abc", []), ("94abbe8", ["spice/pump.sp"])):
        monkeypatch.setattr(study, "tree", lambda root, now=now: now)
        with pytest.raises(wireloads.WireLoadError, match="not the 0.15 fF side"):
            wireloads.check_signoff_tree(runs)

    study_runs(tmp_path / "runs", "0.30", commit="1234abc")
    both = {"0.15": runs, "0.30": {bench: wireloads.read_run("0.30", bench, SETTINGS[bench], tmp_path / "runs")
                                   for bench in wireloads.BENCHES}}
    with pytest.raises(wireloads.WireLoadError, match=r"94abbe8 at 0.15 fF \(the sign-off run\) and 1234abc at 0.30"):
        wireloads.check_trees(both)


def test_both_loads_of_one_commit_pass(cases, tmp_path):
    study_runs(tmp_path / "runs", "0.30", scale=1.1)
    runs = wireloads.read_runs(SETTINGS, tmp_path / "runs", signoff=signoff_folder(cases, tmp_path))
    wireloads.check_trees(runs)
    assert runs["0.30"]["relock"].values["relock"]["ff"][0] == pytest.approx(52.14)
    assert runs["0.15"]["relock"].values["relock"]["ff"][0] == pytest.approx(47.4)
    assert runs["0.30"]["relock"].folders["tt"].name == "tt_cwire_3e-16_temp_125"


# reading the study's own runs

def test_study_run_of_one_corner_gives_that_corner_alone(tmp_path):
    study_runs(tmp_path, "0.30")
    run = wireloads.read_run("0.30", "relock", SETTINGS["relock"], tmp_path)
    assert run.values["relock"] == {corner: (47.4, "") for corner in wireloads.CORNERS}
    assert run.records["ss"]["cores"] == 8 and run.tree == ("94abbe8", ())

    path = wireloads.run_folder("0.30", "relock", "ss", tmp_path) / "spec" / "values.csv"
    values_csv(path, [("relock", "tt cwire=3e-16 temp=125", 47.4)])
    with pytest.raises(wireloads.WireLoadError, match="at tt in the ss run"):
        wireloads.read_run("0.30", "relock", SETTINGS["relock"], tmp_path)


def test_study_runs_on_two_trees_fail(tmp_path):
    study_runs(tmp_path, "0.30")
    path = wireloads.run_folder("0.30", "pump", "ff", tmp_path) / "run.json"
    path.write_text(json.dumps(record("1234abc")))
    run = wireloads.read_run("0.30", "pump", {}, tmp_path)
    with pytest.raises(wireloads.WireLoadError, match="1234abc"):
        run.tree


# running

def test_jobs_go_longest_bench_first():
    found = wireloads.jobs(["ring", "relock"], ["0.30"])
    assert found == [("0.30", "relock", corner) for corner in wireloads.CORNERS] + [
        ("0.30", "ring", corner) for corner in wireloads.CORNERS]
    assert len(wireloads.jobs(wireloads.BENCHES, wireloads.LOADS)) == 48


def test_each_run_has_one_core_and_its_own_folder(tmp_path, monkeypatch):
    seen, running, most = [], [0], [0]
    lock = threading.Lock()

    def run(bench, corner, at, out, record_path, printout, about=None):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.02)
        seen.append(study.sim_command(bench, corner, at, out))
        with lock:
            running[0] -= 1
        return {}

    monkeypatch.setattr(wireloads, "OUT", tmp_path)
    monkeypatch.setattr(study, "run", run)
    wireloads.run_all(wireloads.jobs(["relock", "pump"], ["0.30"]), SETTINGS, 2)
    assert most[0] == 2 and len(seen) == 6
    assert len({words[-1] for words in seen}) == 6 and all(words[-4:-2] == ["-j", "1"] for words in seen)
    relock = next(words for words in seen if "relock" in words and "ff" in words)
    assert relock[3:10] == ["relock", "--corner", "ff", "--at", "cwire=0.30e-15", "--at", "temp=125"]


def test_signoff_side_is_not_run_again(cases, tmp_path):
    with pytest.raises(SystemExit):
        wireloads.main(["--signoff", str(tmp_path), "--load", "0.15", "0.30"])
    with pytest.raises(SystemExit):
        wireloads.main(["-j", "0"])


# the page

def test_rows_with_no_limit_give_their_figure_at_both_loads(tmp_path):
    entry = {"name": "area", "figure": "model.area_um2", "unit": "um2", "stretch": True}
    printed = {corner: {"area_um2": 3456.0} for corner in wireloads.CORNERS}
    runs = {"0.15": {"model": wireloads.Run("model", "0.15", folders(tmp_path), {}, {}, printed)},
            "0.30": {"model": wireloads.Run("model", "0.30", folders(tmp_path), {}, {},
                                            {"tt": {"area_um2": 3456.0}, "ss": {}, "ff": {}})}}
    assert wireloads.reported_sentence([entry], runs) == (
        "The row ``area`` has no limit and is only reported. It reads 3456 µm² at 0.15 fF and 3456 µm² (none at ss and "
        "ff) at 0.30 fF.")
    runs["0.30"]["model"].figures["tt"] = {}
    assert wireloads.reported_sentence([entry], runs).endswith(
        "It reads 3456 µm² at 0.15 fF and has no figure at 0.30 fF.")


def test_failing_rows_keep_the_stretch_rows_apart():
    gating = wireloads.Row("lock", "loop.final_error_ps", "max", 20, "ps", ("tt",), "schematic")
    stretch = wireloads.Row("duty_low", "mismatch.duty_min_pct", "min", 48, "%", ("tt",), "schematic", stretch=True)

    def result(row, before, after):
        return wireloads.Result(row, {"0.15": figures({"tt": before}), "0.30": figures({"tt": after})}, {})

    results = [result(gating, 2.3, 24.0), result(stretch, 49.0, 46.0)]
    assert wireloads.failing_sentence(results, "0.15") == "At 0.15 fF every row has a figure and meets its limit."
    assert wireloads.failing_sentence(results, "0.30") == (
        "At 0.30 fF these rows miss or have no figure: ``lock``. The stretch row ``duty_low`` misses or has no figure "
        "as well.")
    results = [result(gating, 2.3, 2.4), result(stretch, 46.3, 46.0)]
    assert wireloads.failing_sentence(results, "0.30") == (
        "At 0.30 fF every row that gates has a figure and meets its limit, and the stretch row ``duty_low`` misses or "
        "has no figure.")
