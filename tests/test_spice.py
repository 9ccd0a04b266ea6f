import os
import pathlib

import pytest

from baize import corners, spice

LOG = """
Circuit: pump bench

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

  Measurements for Transient Analysis

vripple             =  1.234500e-04 at=  3.001300e-09
F_GHz               =   6.4021
spur_dbc = -47.5
kv = 2e10
kv = 2.2e10
Total analysis time (seconds) = 0.00108715
DRAM currently available = 23411.508 MB.
note = fast
"""


def test_figures_of_a_log():
    found = spice.figures(LOG)
    assert found["vripple"] == pytest.approx(1.2345e-4)
    assert found["f_ghz"] == pytest.approx(6.4021)
    assert found["spur_dbc"] == pytest.approx(-47.5)
    assert found["kv"] == pytest.approx(2.2e10)
    assert "note" not in found and "total" not in found and "dram" not in found


def test_figures_skip_the_memory_report():
    assert "stack" not in spice.figures("Stack = 0 bytes.\nLibrary pages =    1.895 MB.\n")


@pytest.mark.parametrize("name, model, temp, vdd", [
    ("tt", "7nm_TT.pm", "25", "0.7"),
    ("ss", "7nm_SS.pm", "125", "0.665"),
    ("ff", "7nm_FF.pm", "-40", "0.735"),
])
def test_header_of_each_corner(name, model, temp, vdd):
    lines = spice.header(corners.get(name)).splitlines()
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / model
    assert lines[0] == f'.include "{models}"'
    assert models.is_file()
    assert f".temp {temp}" in lines
    assert f".param vdd={vdd}" in lines
    scale = corners.get(name).params["rscale"]
    assert f".param rscale={scale}" in lines and f".param cscale={scale}" in lines
    assert ".param cwire=1.5e-16" in lines


def test_header_of_an_unknown_process_fails():
    corner = corners.Corner("nokit", "nokit", 0.7, 25, {})
    with pytest.raises(spice.SimulationError, match="nokit"):
        spice.header(corner)


def test_corner_deck_puts_the_header_after_the_title(tmp_path):
    (tmp_path / "parts.sp").write_text("R9 a 0 1k\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench title\n.include parts.sp\nxi1 0 vdd a y INVx1_ASAP7_75t_R\n.end\n")
    lines = spice.corner_deck(deck, "ss").splitlines()
    assert lines[0] == "* bench title"
    assert lines[1].endswith('7nm_SS.pm"')
    assert ".temp 125" in lines
    assert f'.include "{tmp_path / "parts.sp"}"' in lines
    assert any(line.startswith(".subckt INVx1_ASAP7_75t_R ") for line in lines)
    assert not any(line.startswith("M") for line in lines)


DIVIDER = """resistor divider
V1 in 0 0.7
R1 in out {2k*rscale}
R2 out 0 {6k*rscale}
.param rscale=1.2
.tran 10p 1n
.meas tran vout avg v(out)
.meas tran iin avg i(V1)
.end
"""


def test_run_of_a_resistor_deck(tmp_path):
    text = spice.run(DIVIDER, tmp_path, "divider")
    found = spice.figures(text)
    assert found["vout"] == pytest.approx(0.525, rel=1e-6)
    assert found["iin"] == pytest.approx(-0.7 / 9.6e3, rel=1e-6)
    assert (tmp_path / "divider.log").read_text() == text
    spiceinit = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit and "osdi " in spiceinit


def test_run_of_a_deck_with_an_error_fails(tmp_path):
    deck = DIVIDER.replace("{6k*rscale}", "{6k*nosuchparam}")
    with pytest.raises(spice.SimulationError, match="nosuchparam"):
        spice.run(deck, tmp_path, "broken")


def test_run_of_a_deck_without_analysis_fails(tmp_path):
    deck = DIVIDER.replace(".tran 10p 1n", "").replace(".meas", "*.meas")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "idle")


def test_run_that_quits_before_any_analysis_fails(tmp_path):
    deck = DIVIDER.replace(".tran 10p 1n", ".control\necho nothing to do\nquit\n.endc")
    with pytest.raises(spice.SimulationError, match="no analysis"):
        spice.run(deck, tmp_path, "quits")


def test_run_with_a_failed_measurement_fails(tmp_path):
    deck = DIVIDER.replace(".end\n", ".meas tran never when v(out)=5 rise=1\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "never")


def test_corner_deck_with_moved_settings(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench title\nR1 a 0 1k\n.end\n")
    lines = spice.corner_deck(deck, "ss", at=["temp=-40", "cwire=0.3e-15"]).splitlines()
    assert ".temp -40" in lines and ".temp 125" not in lines
    assert ".param cwire=3e-16" in lines and ".param vdd=0.665" in lines


def test_node_voltages_of_a_print_all():
    text = ("vbp = 2.5000000000e-01\nvbp_copy = 9.0e-01\nvbn = 3.4e-01\nxbias.ref = 2.9e-01\n"
            "n.xbias.nref1#di = 7.3e-01\nxpump.vnb = 3.1e-01\nvsupply#branch = -7.2e-04\n")
    state = spice.node_voltages(text, ("vbp", "vbn"), ("xbias.",))
    assert state == pytest.approx({"vbp": 0.25, "vbn": 0.34, "xbias.ref": 0.29})
    with pytest.raises(spice.SimulationError, match="unreadable"):
        spice.node_voltages("vbp = nan(x)\n", ("vbp",))


BIAS = """.subckt fakebias vctrl vbp vbn vdd vss
Rtop vdd mid 1k
Rbottom mid vss 3k
Rout mid vbp 1
Rin vctrl vbn 1k
Rdown vbn vss 1k
.ends
"""


def test_bias_nodesets_from_the_bias_alone(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text(BIAS)
    lines = spice.bias_nodesets(tmp_path / "header.spice", tmp_path / "cells.spice", "xbias vctrl vbp vbn vdd 0 fakebias",
                                0.3, tmp_path / "bias")
    found = {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in lines}
    assert all(line.startswith(".nodeset v(") for line in lines)
    assert found == pytest.approx({"vbp": 0.525, "vbn": 0.15, "xbias.mid": 0.525})


def test_bias_nodesets_refuse_another_instance_or_a_missing_output(tmp_path, monkeypatch):
    with pytest.raises(spice.SimulationError, match="not a bias generator"):
        spice.bias_nodesets("h.spice", "c.spice", "xbias vbp vctrl vbn vdd 0 bias", 0.3, tmp_path)
    with pytest.raises(spice.SimulationError, match="not a bias generator"):
        spice.bias_nodesets("h.spice", "c.spice", "xbias vctrl vbp vbn vdd 0", 0.3, tmp_path)
    monkeypatch.setattr(spice, "run", lambda text, folder, name, minutes=30: "vbn = 3.4e-01\nxbias.ref = 2.9e-01\n")
    with pytest.raises(spice.SimulationError, match="no vbp"):
        spice.bias_nodesets("h.spice", "c.spice", "xbias vctrl vbp vbn vdd 0 bias", 0.3, tmp_path)
