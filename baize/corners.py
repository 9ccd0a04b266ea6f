"""The sign-off corners, read from the locked limits file."""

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


def load(path=LIMITS):
    text = pathlib.Path(path).read_text()
    table = tomllib.loads(text)
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), dict(entry.get("params", {}))))
        except KeyError as missing:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} has no {missing}") from None
    if not found:
        raise CornerError(f"{path}: no [[corner]]")
    return {corner.name: corner for corner in found}


def get(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise CornerError(f"no corner {name!r}; the limits file has {', '.join(corners)}")
    return corners[name]
