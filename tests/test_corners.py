import pytest

from baize import corners

CORNER = """
[[corner]]
name = "{name}"
process = "{name}"
vdd = 0.70
temp = 25
params = {{ rscale = 1.0, cscale = 1.0, cwire = 0.15e-15 }}
"""


def limits(tmp_path, text, kit="asap7"):
    path = tmp_path / "limits.toml"
    path.write_text(f'kind = "models"\nkit = "{kit}"\n{text}')
    return path


def test_three_corners_of_the_limits_file():
    found = corners.load()
    assert set(found) == {"tt", "ss", "ff"}
    expected = {
        "tt": ("tt", 0.70, 25, 1.0),
        "ss": ("ss", 0.665, 125, 1.2),
        "ff": ("ff", 0.735, -40, 0.8),
    }
    for name, (process, vdd, temp, scale) in expected.items():
        corner = corners.get(name)
        assert (corner.name, corner.process) == (name, process)
        assert corner.vdd == pytest.approx(vdd)
        assert corner.temp == pytest.approx(temp)
        assert corner.params == pytest.approx({"rscale": scale, "cscale": scale, "cwire": 0.15e-15})


def test_unknown_corner_name_fails():
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.get("nokit")


def test_limits_file_without_corners_fails(tmp_path):
    path = limits(tmp_path, '[[spec]]\nname = "lock"\n')
    with pytest.raises(corners.CornerError, match="no \\[\\[corner\\]\\]"):
        corners.load(path)


@pytest.mark.parametrize("key", ["name", "process", "vdd", "temp"])
def test_corner_missing_a_key_fails(tmp_path, key):
    text = "\n".join(line for line in CORNER.format(name="tt").splitlines() if not line.startswith(key))
    with pytest.raises(corners.CornerError, match=key):
        corners.load(limits(tmp_path, text))


def test_corner_missing_params_fails(tmp_path):
    text = "\n".join(line for line in CORNER.format(name="tt").splitlines() if not line.startswith("params"))
    with pytest.raises(corners.CornerError):
        corners.load(limits(tmp_path, text))


def test_limits_file_of_another_kit_fails(tmp_path):
    with pytest.raises(corners.CornerError):
        corners.load(limits(tmp_path, CORNER.format(name="tt"), kit="nokit"))


def test_corners_from_a_given_file(tmp_path):
    path = limits(tmp_path, CORNER.format(name="tt") + CORNER.format(name="nokit"))
    assert set(corners.load(path)) == {"tt", "nokit"}
    assert corners.get("nokit", path).process == "nokit"
    with pytest.raises(corners.CornerError, match="ss"):
        corners.get("ss", path)


def test_moved_corner_takes_supply_temperature_and_wire_load():
    corner = corners.moved(corners.get("ss"), ["vdd=0.665", "temp=-40", "cwire=0.30e-15"])
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 0.665, -40)
    assert corner.params == {"rscale": 1.2, "cscale": 1.2, "cwire": 0.30e-15}
    assert corners.get("ss").temp == 125 and corners.get("ss").params["cwire"] == 0.15e-15


@pytest.mark.parametrize("setting", ["cwire", "cwire=thin", "width=2", "=1"])
def test_moved_corner_refuses_a_garbled_setting(setting):
    with pytest.raises(corners.CornerError):
        corners.moved(corners.get("tt"), [setting])
