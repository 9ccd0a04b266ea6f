import pytest

from baize import study, wireloads

THREE = {"cwire": 3e-16}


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
    run = wireloads.Run("model", "0.30", tmp_path, {}, {}, {"tt": {"jitter_ps": 3.9}})
    assert run.figure("jitter_ps", "tt") == 3.9
    with pytest.raises(wireloads.WireLoadError):
        run.figure("pfd_reset_ps", "tt")
    with pytest.raises(wireloads.WireLoadError):
        run.figure("jitter_ps", "ss")


def test_stop_keeps_what_was_printed_and_judges_nothing(cases, tmp_path):
    values = study.read_values(cases / "wireloads" / "values.csv", wireloads.CORNERS, THREE)
    row = wireloads.Row("band_overlap", "ring.overlap_pct", "min", 10, "%", ("tt", "ss", "ff"), "schematic")
    before = wireloads.Run("ring", "0.15", tmp_path, {}, {"band_overlap": {"tt": (88.9, "%"), "ss": (84.7, "%"),
                                                                           "ff": (90.1, "%")}},
                           {corner: {"overlap_pct": value} for corner, value in (("tt", 88.9), ("ss", 84.7), ("ff", 90.1))})
    del values["band_overlap"]["ss"]
    del values["band_overlap"]["ff"]
    after = wireloads.Run("ring", "0.30", tmp_path, {}, values,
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
    runs = {load: {"ring": wireloads.Run("ring", load, tmp_path, {}, values, printed)} for load in wireloads.LOADS}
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
    folder = tmp_path / "spec" / "ring" / "tt_cwire_3e-16"
    folder.mkdir(parents=True)
    deck(folder, ".param cwire=1.5e-16")
    for corner in ("ss", "ff"):
        (tmp_path / "spec" / "ring" / f"{corner}_cwire_3e-16").mkdir()
    run = wireloads.Run("ring", "0.30", tmp_path, {}, {}, {})
    with pytest.raises(wireloads.WireLoadError):
        wireloads.check_loads(run)
    (folder / "header.spice").write_text(".param cwire=3e-16\n")
    assert wireloads.check_loads(run) == 1


# notes

def test_note_quotes_printed_figures(tmp_path):
    runs = {"0.30": {"pump": wireloads.Run("pump", "0.30", tmp_path, {}, {}, {"ss": {"up_pulse_ps": 95.9711}})}}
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
