import numpy as np
import pytest

from baize import measure, spice, wave


def test_header_and_plain_read_alike(cases):
    named = wave.read(cases / "named.txt", ["a", "b"])
    plain = wave.read(cases / "plain.txt", ["a", "b"])
    for key in ("time", "a", "b"):
        assert np.array_equal(named[key], plain[key])
    assert named["time"][[0, 1, -1]] == pytest.approx([0, 1e-13, 6.4e-12])
    assert named["a"][-1] == pytest.approx(4.02015494e-02)
    assert named["b"][-1] == pytest.approx(2.01007747e-02)


def test_one_vector_of_a_pair(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 0.0  1.5 \n 1e-12  -2.5 \n")
    waves = wave.read(path, ["vctrl"])
    assert list(waves) == ["time", "vctrl"]
    assert waves["vctrl"].tolist() == [1.5, -2.5]


@pytest.mark.parametrize("name, words", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty"),
    ("blank.txt", "empty"),
    ("header_only.txt", "no data"),
    ("ragged.txt", ":5: 3 columns"),
    ("text.txt", ":5: not a number"),
    ("backward.txt", "does not increase"),
])
def test_bad_files_fail_clearly(cases, name, words):
    with pytest.raises(wave.WaveError, match=words):
        wave.read(cases / name, ["a", "b"])


def test_error_is_a_value_error(cases):
    with pytest.raises(ValueError):
        wave.read(cases / "missing.txt", ["a"])


def test_single_scale_layout(cases):
    single = wave.read(cases / "single.txt", ["a", "b"])
    plain = wave.read(cases / "plain.txt", ["a", "b"])
    for key in ("time", "a", "b"):
        assert np.array_equal(single[key], plain[key][:3])


@pytest.mark.parametrize("names", [["a"], ["a", "b", "c"], ["a", "b", "c", "d"]])
def test_column_count_must_match_names(cases, names):
    with pytest.raises(wave.WaveError, match="do not fit"):
        wave.read(cases / "plain.txt", names)


@pytest.mark.parametrize("names", [["a"], ["a", "b", "c"]])
def test_single_scale_count_must_match_names(cases, names):
    with pytest.raises(wave.WaveError, match="do not fit"):
        wave.read(cases / "single.txt", names)


def test_pairs_with_different_time_columns_fail(tmp_path):
    path = tmp_path / "skewed.txt"
    path.write_text(" 0 1 0 3\n 1e-12 1.1 2e-12 3.1\n")
    with pytest.raises(wave.WaveError, match="do not fit"):
        wave.read(path, ["a", "b"])


def test_repeated_time_fails(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("0 0\n1e-12 1\n1e-12 2\n")
    with pytest.raises(wave.WaveError, match="does not increase after row 2"):
        wave.read(path, ["a"])


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 0\n1e-12 nan\n")
    with pytest.raises(wave.WaveError, match="not a number"):
        wave.read(path, ["a"])


def test_names_must_be_distinct(cases):
    with pytest.raises(wave.WaveError):
        wave.read(cases / "plain.txt", ["a", "a"])
    with pytest.raises(wave.WaveError):
        wave.read(cases / "plain.txt", ["time", "a"])


DECK = """wrdata of a 1 GHz sine
V1 a 0 SIN(0.35 0.3 1G)
R1 a b 1k
R2 b 0 1k
.tran 5p 5n
.control
run
{option}
wrdata {name} v(a) v(b)
quit
.endc
.end
"""


@pytest.mark.parametrize("option", ["", "set wr_vecnames", "set wr_vecnames\nset wr_singlescale"])
def test_live_ngspice_output(tmp_path, option):
    spice.run(DECK.format(option=option, name="out.txt"), tmp_path, "wrdata")
    waves = wave.read(tmp_path / "out.txt", ["a", "b"])
    assert (tmp_path / "out.txt").read_text().startswith(" time") == bool(option)
    assert measure.frequency(waves["time"], waves["a"], 0.35, 4) == pytest.approx(1e9, rel=1e-3)
    assert np.max(waves["b"]) == pytest.approx(0.325, abs=2e-3)
