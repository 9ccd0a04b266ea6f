import json

import numpy as np
import pytest

from baize import logic, loop, noise, plots

T = loop.T_REF
EDGE = 20e-12


def square(edges, stop):
    """Corner points of a 0 to 0.7 V clock that rises at each edge and falls half a period later."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, 0.7), (edge + T / 2 - EDGE / 2, 0.7),
                   (edge + T / 2 + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    return np.array(points)


def write_waves(path, names, clocks, stop):
    """A wrdata file with one time column; clocks maps a name to its rising edges, other names read zero."""
    corners = {name: square(edges, stop) for name, edges in clocks.items()}
    time = np.unique(np.concatenate([points[:, 0] for points in corners.values()]))
    columns = [np.interp(time, corners[name][:, 0], corners[name][:, 1]) if name in corners else np.zeros_like(time)
               for name in names]
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [" ".join(["time", *names])] + [" ".join(f"{value:.12e}" for value in row)
                                           for row in np.column_stack([time, *columns])]
    path.write_text("\n".join(rows) + "\n")


def step_folder(root, errors_ps):
    """A loop bench folder whose transistor step has the given phase error at each cycle."""
    folder = root / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n.param vdd=0.7\n")
    first_fb = 3.1e-9
    ref_first = first_fb + loop.STEP
    stop = ref_first + (loop.CYCLES + 1) * T
    write_waves(folder / "transistor_align" / "waves.txt", ["v(ref_source)", "v(ref)", "v(fb)"],
                {"v(fb)": [first_fb], "v(ref)": [first_fb + 1e-9]}, first_fb + 2e-9)
    ref = ref_first + T * np.arange(-1, loop.CYCLES + 1)
    fb = ref[1:loop.CYCLES + 1] + np.asarray(errors_ps) * 1e-12
    assert fb[0] == pytest.approx(first_fb)
    write_waves(folder / "transistor" / "waves.txt", ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(xpll.vbp)", "i(vsupply)"],
                {"v(ref)": ref, "v(fb)": fb}, stop)
    return folder


# phase step

def test_step_errors_come_back_from_the_waves(tmp_path):
    # the step's first fb edge is 200 ps early, then fb is late by 30 ps in even cycles and early by 170 ps in odd
    # ones, so a swapped sign or edge shows
    errors = np.where(np.arange(loop.CYCLES) % 2, -170.0, 30.0)
    errors[0] = -200.0
    folder = step_folder(tmp_path, errors)
    found = plots.step_errors(folder, "transistor", 0.7)
    assert found == pytest.approx(errors, abs=1e-3)


def test_printed_errors_must_match_the_waves(tmp_path):
    errors = np.linspace(-200, 10, loop.CYCLES)
    log = tmp_path / "command.log"
    printed = {f"transistor_error_cycle{cycle}_ps": errors[cycle] for cycle in range(0, loop.CYCLES, 5)}
    plots.check_errors(errors, printed, "transistor", log)
    printed["transistor_error_cycle25_ps"] += 0.5
    with pytest.raises(plots.PlotError, match="cycle 25"):
        plots.check_errors(errors, printed, "transistor", log)
    del printed["transistor_error_cycle25_ps"]
    with pytest.raises(plots.PlotError, match="no transistor_error_cycle25_ps"):
        plots.check_errors(errors, printed, "transistor", log)


def test_missing_run_folder_is_named(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file or folder.*--runs"):
        plots.read_step(tmp_path / "absent", "tt")
    (tmp_path / "spec").mkdir()
    with pytest.raises(plots.PlotError, match="no loop bench at ss"):
        plots.read_step(tmp_path, "ss")


def test_missing_waves_are_named(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".param vdd=0.7\n")
    (folder / "command.log").write_text("band = 2\n")
    with pytest.raises(plots.PlotError, match="no step_cycles"):
        plots.read_step(tmp_path, "tt")
    (folder / "command.log").write_text("band = 2\nstep_cycles = 30\n")
    with pytest.raises(plots.PlotError, match="transistor_align/waves.txt: no such file"):
        plots.read_step(tmp_path, "tt")


def test_header_without_vdd_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 25\n")
    with pytest.raises(plots.PlotError, match="no .param vdd"):
        plots.header_vdd(tmp_path)


# tuning

def tuning_log(folder, skip=None):
    lines = [f"vctrl_point{k}_v = {0.1 + 0.025 * k:g}" for k in range(plots.POINTS)]
    for band in range(plots.BANDS):
        for k in range(plots.POINTS):
            if (band, k) != skip:
                lines.append(f"f_b{band}_point{k}_ghz = {14.0 / (1 + band) - 0.5 * k / (1 + band):g}")
    folder.mkdir(parents=True)
    (folder / "tuning.log").write_text("\n".join(lines) + "\n")


def test_tuning_log_is_read(tmp_path):
    tuning_log(tmp_path / "tt")
    vctrl, ghz = plots.read_tuning(tmp_path, "tt")
    assert vctrl[0] == pytest.approx(0.10) and vctrl[-1] == pytest.approx(0.35)
    assert ghz.shape == (plots.BANDS, plots.POINTS)
    assert ghz[3, 4] == pytest.approx(14.0 / 4 - 0.5 * 4 / 4)


def test_tuning_point_missing_fails(tmp_path):
    tuning_log(tmp_path / "ss", skip=(7, 10))
    with pytest.raises(plots.PlotError, match="no f_b7_point10_ghz"):
        plots.read_tuning(tmp_path, "ss")
    with pytest.raises(plots.PlotError, match="make tuning"):
        plots.read_tuning(tmp_path, "ff")


# cold lock

KEPT_DECK = """* logic case cold_lock
.include "/elsewhere/model/pll_model.sp"
.model logic_ctrl d_cosim simulation="/elsewhere/run/logic/pll_ctrl.so" delay=10p
.control
pre_osdi /elsewhere/run/vco.osdi
run
rusage time
.endc
"""


def test_cold_deck_is_pointed_at_the_kept_files(tmp_path):
    kept = tmp_path / "model" / "tt" / "cold_lock"
    text = plots.rewrite_cold_deck(KEPT_DECK, kept, tmp_path / "pll_model.sp")
    assert f'.include "{tmp_path / "pll_model.sp"}"' in text
    assert f'simulation="{kept.parent / "logic" / "pll_ctrl.so"}"' in text
    assert f"pre_osdi {tmp_path / 'model' / 'tt' / 'vco.osdi'}" in text
    assert text.index("wrdata vctrl.txt v(xloop.vctrl)") < text.index("rusage time")
    assert "/elsewhere" not in text
    with pytest.raises(plots.PlotError, match="rusage"):
        plots.rewrite_cold_deck(KEPT_DECK.replace("rusage time\n", ""), kept, tmp_path / "pll_model.sp")


def test_committed_model_is_unpacked(tmp_path):
    found = plots.committed_model("HEAD", tmp_path)
    assert len(found) == 40 and (tmp_path / "pll_model.sp").is_file()
    with pytest.raises(plots.PlotError, match="no model/ at commit"):
        plots.committed_model("no-such-commit", tmp_path)


VCD = """$timescale 1 fs $end
$var wire 1 ! d_band0 $end
$var wire 1 " d_locked $end
$enddefinitions $end
#0
0!
0"
#{band}
1!
#{locked}
1"
"""


def test_traces_are_compared_edge_by_edge():
    kept = logic.read_vcd(VCD.format(band=165016000, locked=950016000))
    again = logic.read_vcd(VCD.format(band=165016400, locked=950016000))
    late = logic.read_vcd(VCD.format(band=165016000, locked=952516000))
    assert plots.same_trace(kept, again) is None
    assert plots.same_trace(kept, late) == "locked"
    assert plots.same_trace(late, kept) == "locked"


def test_cold_lock_without_the_model_bench_fails(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="cold_lock.sp: no such file"):
        plots.cold_lock_vctrl(tmp_path, "tt", folder=tmp_path / "again")


# phase noise

def test_worst_jitter_corner_is_the_largest(tmp_path):
    (tmp_path / "spec").mkdir()
    rows = ["row,where,value,unit,netlist", "jitter,tt,3.9195,ps,schematic", "jitter,ss,4.304,ps,schematic",
            "jitter,ff,4.0205,ps,schematic", "peaking,ss,9.0,dB,schematic"]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    assert plots.worst_jitter(tmp_path) == ("ss", pytest.approx(4.304))
    rows[2], rows[3] = "jitter,ss,4.0205,ps,schematic", "jitter,ff,4.304,ps,schematic"
    (tmp_path / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    assert plots.worst_jitter(tmp_path)[0] == "ff"


def test_worst_jitter_needs_the_row(tmp_path):
    with pytest.raises(plots.PlotError, match="values.csv: no such file"):
        plots.worst_jitter(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,1.45,mW,schematic\n")
    with pytest.raises(plots.PlotError, match="no jitter row"):
        plots.worst_jitter(tmp_path)


def test_spectra_file_is_read_and_checked(tmp_path):
    frequency = [1e4, 1e5, 1e6]
    table = {"frequency_hz": frequency, "l_dbc_per_hz": {name: [-80.0, -100.0, -120.0] for name, _ in plots.SOURCES},
             "jitter_ps": {name: 1.0 for name, _ in plots.SOURCES}}
    path = tmp_path / "spectra.json"
    path.write_text(json.dumps(table))
    found, curves, jitter = plots.read_spectra(path)
    assert list(found) == frequency and curves["ring"][2] == -120.0 and jitter["total"] == 1.0
    del table["l_dbc_per_hz"]["reference"]
    path.write_text(json.dumps(table))
    with pytest.raises(plots.PlotError, match="reference"):
        plots.read_spectra(path)


def test_spectra_dump_gives_the_output_floor(tmp_path):
    # A -150 dBc/Hz reference floor is 20 log10(16) = 24.08 dB higher at the output, well inside the loop's bandwidth
    frequency = np.geomspace(1e3, 1e9, 301)
    wn, zeta = 2 * np.pi * 7.1e6, 0.95
    s = 2j * np.pi * frequency
    closed = (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    zero = np.zeros_like(frequency)
    transfers = noise.Transfers(frequency, closed, 1 - closed, zero, zero)
    path = tmp_path / "spectra.json"
    found = noise.write_spectra(path, transfers, reference=noise.Reference(-150.0), extra={"corner": "ss"})
    table = json.loads(path.read_text())
    assert table["l_dbc_per_hz"]["reference"][0] == pytest.approx(-150 + 20 * np.log10(16), abs=0.02)
    assert table["l_dbc_per_hz"]["total"] == table["l_dbc_per_hz"]["reference"]
    assert table["jitter_ps"]["total"] == pytest.approx(found["total"] * 1e12, abs=1e-4)
    assert table["frequency_hz"][0] == noise.BAND[0] and table["frequency_hz"][-1] == noise.BAND[1]
    assert table["corner"] == "ss" and "estimate" in table


# standby and wake

def test_wake_file_missing_fails_plainly(tmp_path, capsys):
    with pytest.raises(plots.PlotError, match="wake.json: no such file.*make wake"):
        plots.read_wake(tmp_path / "wake.json")
    assert plots.main(["--only", "standby_wake", "--wake", str(tmp_path / "wake.json"), "--out", str(tmp_path)]) == 1
    assert "standby_wake.png" in capsys.readouterr().err
    assert not (tmp_path / "standby_wake.png").exists()


def test_wake_file_needs_both_traces(tmp_path):
    path = tmp_path / "wake.json"
    path.write_text(json.dumps({"transistor_errors_ps": [1.0, 2.0]}))
    with pytest.raises(plots.PlotError, match="no model_errors_ps"):
        plots.read_wake(path)
    path.write_text(json.dumps({"transistor_errors_ps": [1.0, 2.0], "model_errors_ps": [1.0]}))
    with pytest.raises(plots.PlotError, match="different lengths"):
        plots.read_wake(path)
    path.write_text(json.dumps({"transistor_errors_ps": [3.0, -1.0], "model_errors_ps": [2.5, -0.5]}))
    table, transistor, model_errors = plots.read_wake(path)
    assert transistor.tolist() == [3.0, -1.0] and model_errors.tolist() == [2.5, -0.5]
