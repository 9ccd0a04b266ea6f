"""Lock held across the supply and temperature range, on the model fitted at each end of it."""

import dataclasses
import json
import pathlib

import numpy as np

from . import corners, fits, loop, measure, model

CYCLES = 200
WINDOW = fits.WINDOW
ALIGN_STOP = loop.RELEASE_AT + 3 * loop.T_REF


class DriftError(RuntimeError):
    pass


@dataclasses.dataclass
class End:
    """One end of the range: its fits, its header and the band and code that the model's cold lock found there."""
    name: str
    result: fits.Fits
    header: pathlib.Path
    vdd: float
    band: int = None
    code: int = None


# measurement

def paired_errors(reference, feedback):
    """The k-th fb edge minus the k-th reference edge, and how many reference edges have no fb edge to pair.

    Pairing by count keeps a cycle slip in the record as an error of a whole reference period, where pairing with the
    nearest edge would hide it.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or np.any(np.diff(reference) <= 0) or np.any(~np.isfinite(reference)):
        raise DriftError("the reference edges must be two or more and rise")
    if feedback.size and (np.any(np.diff(feedback) <= 0) or np.any(~np.isfinite(feedback))):
        raise DriftError("the fb edges must rise")
    count = min(reference.size, feedback.size)
    return feedback[:count] - reference[:count], reference.size - count


@dataclasses.dataclass
class Verdict:
    final_ps: float
    largest_ps: float
    slips: int
    relocked_ps: float
    missing: int
    settle_cycles: int
    vctrl_final: float
    vctrl_low: float
    vctrl_high: float
    vctrl_needed: float
    inside: bool
    held: bool


def judge(errors, missing, vctrl, vctrl_needed, period=loop.T_REF, bound=loop.BOUND, last=loop.LAST, window=WINDOW):
    """Lock is held when no error reaches a whole period, every reference edge has its fb edge, the last cycles lie
    under the bound, and the vctrl that the band needs and the one that the run ends on lie inside the control window.

    vctrl_needed is None where the band cannot give the target anywhere in the window. A loop that slipped is judged
    again about the whole periods it slipped, as relocked_ps, and settle_cycles counts to that lock.
    """
    errors = np.asarray(errors, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if errors.size < last or np.any(~np.isfinite(errors)) or vctrl.size < 2 or np.any(~np.isfinite(vctrl)):
        raise DriftError(f"the run needs {last} paired cycles or more and a vctrl record of numbers")
    slips = int(round(errors[-1] / period))
    relocked = errors - slips * period
    outside = np.flatnonzero(np.abs(relocked) >= bound)
    settle = int(outside[-1] + 1) if outside.size else 0
    final = float(np.max(np.abs(errors[-last:])))
    largest = float(np.max(np.abs(errors)))
    final_vctrl = float(vctrl[-1])
    inside = vctrl_needed is not None and all(window[0] <= value <= window[1] for value in (vctrl_needed, final_vctrl))
    held = final < bound and largest < period and not missing and inside
    return Verdict(final * 1e12, largest * 1e12, abs(slips) + missing, float(np.max(np.abs(relocked[-last:]))) * 1e12, missing,
                   settle, final_vctrl, float(vctrl.min()), float(vctrl.max()), vctrl_needed, inside, held)


# runs

def end_from_run(name, folder, figures, start=True):
    """An end of the range from a finished model bench run: its fits.json and header, and at the start its cold lock."""
    folder = pathlib.Path(folder).resolve()
    try:
        result = fits.Fits.from_json(json.loads((folder / "fits.json").read_text()))
    except (OSError, json.JSONDecodeError) as error:
        raise DriftError(f"{name}: no fits to start from ({error})") from None
    header = folder / "header.spice"
    if not header.is_file():
        raise DriftError(f"{name}: the model run left no header.spice")
    if not start:
        return End(name, result, header, result.vdd)
    if "cold_lock_ns" not in figures or figures.get("cold_lock_cal_fail", 1):
        raise DriftError(f"{name}: the model's cold lock found no band, so there is nothing to hold")
    return End(name, result, header, result.vdd, int(figures["cold_lock_band"]), int(figures["cold_lock_code"]))


def setup(folder, end):
    """The model deck's setting at an end: its header, and its supply for the sources."""
    corner = corners.Corner(end.name, end.name, end.vdd, 0.0, {})
    return loop.Setup(pathlib.Path(folder), corner, end.header, None)


def locked_vctrl(result, band, target=loop.F_TARGET):
    """The static vctrl at which the band gives the target, or None where it does not reach it inside the window."""
    try:
        return float(model.lock_vctrl(result, band, target))
    except model.ModelError:
        return None


def run(folder, start, finish, cycles=CYCLES):
    """The loop locked at `start`, in the band and code found there, and the model switched to `finish` at once.

    C1 keeps its charge across the move and returns to VDD, so vctrl moves with the supply, and the bias follows
    the new supply at once. The run therefore starts at the vctrl locked at `start` moved by the supply step, with
    vbp from the finish's bias map. The reference is placed on the first fb edge, so the only error is the
    frequency that the move leaves.
    """
    folder = pathlib.Path(folder)
    vctrl_start = locked_vctrl(start.result, start.band)
    if vctrl_start is None:
        raise DriftError(f"{start.name}: band {start.band} gives no {loop.F_TARGET / 1e9:g} GHz inside the window")
    vctrl_moved = vctrl_start + finish.vdd - start.vdd
    where = setup(folder, finish)
    state = loop.Preset(start.band, start.code, vctrl_moved, {"vbp": finish.result.bias.map("vbp", vctrl_moved)})
    values = finish.result.parameters()
    library = model.build_vco(folder)
    level = finish.vdd / 2

    data = model.model_run(where, library, values, "align", model.step_body(where, state, loop.RELEASE_AT + loop.T_REF / 4, None),
                           ALIGN_STOP, ["v(fb)"])
    fb = measure.crossings(data["time"], data["v(fb)"], level, "rise")
    fb = fb[fb > loop.RELEASE_AT]
    if not fb.size:
        raise DriftError(f"{finish.name}: no fb edge after the dividers' release")
    ref_first = float(fb[0])

    save = ["v(ref)", "v(fb)", "v(xmodel.vctrl)"]
    body = model.step_body(where, state, ref_first, ref_first - 0.4 * loop.T_REF)
    data = model.model_run(where, library, values, "held", body, ref_first + cycles * loop.T_REF + 0.1e-9, save)
    ref = measure.crossings(data["time"], data["v(ref)"], level, "rise")
    ref = ref[ref > ref_first - loop.T_REF / 4][:cycles]
    if ref.size < cycles:
        raise DriftError(f"the run gave {ref.size} reference edges of {cycles}")
    fb = measure.crossings(data["time"], data["v(fb)"], level, "rise")
    errors, missing = paired_errors(ref, fb[fb > loop.RELEASE_AT])

    # vctrl at each reference edge
    vctrl = np.interp(ref, data["time"], data["v(xmodel.vctrl)"])
    needed = locked_vctrl(finish.result, start.band)
    verdict = judge(errors, missing, vctrl, needed)
    band = finish.result.bands[start.band]
    figures = {"band": start.band, "code": start.code, "vctrl_start": vctrl_start, "vctrl_moved": vctrl_moved,
               "f_start_ghz": start.result.frequency(start.band, vctrl_start) / 1e9,
               "f_moved_ghz": finish.result.frequency(start.band, vctrl_moved) / 1e9,
               "band_fmin_ghz": band.fmin / 1e9, "band_fmax_ghz": band.fmax / 1e9,
               "errors_ps": [round(float(value) * 1e12, 2) for value in errors]}
    return figures | dataclasses.asdict(verdict)
