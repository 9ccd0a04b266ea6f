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


def get(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise CornerError(f"no corner {name!r}; the limits file has {', '.join(corners)}")
    return corners[name]
