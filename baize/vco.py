"""The behavioural oscillator's Verilog-A, compiled for a run."""

import pathlib
import subprocess

from . import corners

SOURCE = corners.ROOT / "model" / "va" / "vco.va"


class VcoError(RuntimeError):
    pass


def build(folder):
    """Compile model/va/vco.va into the run folder and return the library."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "vco.osdi"
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(library)], capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise VcoError(f"openvaf did not run: {error}") from None
    if done.returncode != 0 or not library.is_file():
        raise VcoError(f"openvaf failed on vco.va: {(done.stdout + done.stderr).strip()[-400:]}")
    return library
