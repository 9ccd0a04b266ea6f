"""The sign-off corners, read from the locked limits file, and the loop's operating point."""

import dataclasses
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"


class CornerError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict


KIT = "asap7"

# the loop's operating point
F_REF = 400e6
T_REF = 1 / F_REF
N = 16
F_TARGET = N * F_REF
PARAMETERS = ("rscale", "cscale", "cwire")


def load(path=LIMITS):
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None
    if table.get("kit") != KIT:
        raise CornerError(f"{path}: kit {table.get('kit')!r}, but the decks are written for {KIT}")
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), dict(entry["params"]))
        except KeyError as missing:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} has no {missing}") from None
        if absent := [name for name in PARAMETERS if name not in corner.params]:
            raise CornerError(f"{path}: corner {corner.name} has no {', '.join(absent)}")
        if corner.name in found:
            raise CornerError(f"{path}: corner {corner.name} is given twice")
        found[corner.name] = corner
    if not found:
        raise CornerError(f"{path}: no [[corner]]")
    return found


def moved(corner, settings):
    """The corner with some of vdd, temp, rscale, cscale and cwire set, each setting written NAME=VALUE."""
    fields, params = {}, dict(corner.params)
    for setting in settings:
        name, equals, value = setting.partition("=")
        name = name.strip()
        if not equals:
            raise CornerError(f"{setting!r} is not NAME=VALUE")
        try:
            value = float(value)
        except ValueError:
            raise CornerError(f"{setting!r} does not give a number") from None
        if name in ("vdd", "temp"):
            fields[name] = value
        elif name in PARAMETERS:
            params[name] = value
        else:
            raise CornerError(f"{name!r} is none of vdd, temp, {', '.join(PARAMETERS)}")
    return dataclasses.replace(corner, params=params, **fields)


def get(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise CornerError(f"no corner {name!r}; the limits file has {', '.join(corners)}")
    return corners[name]
