"""Standby and wake of the whole transistor PLL at N = 16, and the fitted model on the same pin timing."""

import argparse
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np

from . import corners, fits, loop, measure, model, spice, wave

T_REF = loop.T_REF
PINS = ("hold", "isolate", "run", "divrst")
LOCK_CYCLES = 4
STANDBY_CYCLES = 12
AFTER = 10
RESTART_BOUND = 0.01
EDGE = 20e-12

# The logic is clocked from the reference, so each control step leaves its source this long after a reference edge
# at the PFD, about a kit flop's clock-to-output. The two kit inverters in front of each pin add their own delay.
LOGIC_DELAY = 60e-12

# out or fb edges this long after run falls mean the ring did not stop
STOP_WITHIN = 1e-9

# Under uic the extracted internal nodes of the kit inverters start at 0 V, so every pin swings through half supply
# for a few ps at time 0. Crossings before this are left out.
PIN_SETTLE = 50e-12

FITS = corners.ROOT / "build" / "model"


class WakeError(RuntimeError):
    pass


# sequence

def sequence(lock_cycles=LOCK_CYCLES, standby_cycles=STANDBY_CYCLES):
    """(reference edge, pin, level) of each standby and wake step, with edges counted from the first compared one,
    and the edge on which hold and the dividers are released.

    The steps are those of the sequencer's STANDBY state: hold, isolate, then run low with the dividers reset, one
    reference cycle a step, and back up the same steps on wake.
    """
    enter = lock_cycles
    wake = enter + 2 + standby_cycles
    steps = [(enter, "hold", 1), (enter + 1, "isolate", 1), (enter + 2, "run", 0), (enter + 2, "divrst", 1),
             (wake, "run", 1), (wake + 1, "isolate", 0), (wake + 2, "hold", 0), (wake + 2, "divrst", 0)]
    return steps, wake + 2


def pin_events(ref_first, steps, hold_release=True):
    """Each pin's level at time 0 and its (time, level) changes at the sources."""
    pins = {"run": (0, [(loop.RUN_AT, 1)]), "divrst": (1, [(loop.RELEASE_AT, 0)]), "isolate": (0, [])}
    pins["hold"] = (1, [(ref_first - 0.4 * T_REF, 0)] if hold_release else [])
    for edge, pin, level in steps:
        pins[pin][1].append((ref_first + edge * T_REF + LOGIC_DELAY, level))
    for pin, (initial, changes) in pins.items():
        levels = [initial] + [level for _, level in changes]
        times = [time for time, _ in changes]
        if any(a == b for a, b in zip(levels, levels[1:])) or any(b - a < 2 * EDGE for a, b in zip(times, times[1:])):
            raise WakeError(f"{pin}: the steps do not alternate or come too close: {changes}")
    return pins


def pwl(initial, changes, vdd):
    points = [f"0 {initial * vdd:g}"]
    level = initial
    for time, new in changes:
        points.append(f"{time:.6g} {level * vdd:g} {time + EDGE:.6g} {new * vdd:g}")
        level = new
    return f"pwl({' '.join(points)})"


# transistor decks

def static_levels(vdd, band, code):
    ports = loop.top_ports()
    levels = {f"band{bit}": on for bit, on in enumerate(loop.bits(band, 3))}
    levels |= {f"ratio{bit}": on for bit, on in enumerate(loop.bits(loop.ratio_code(loop.N), 3))}
    width = sum(1 for port in ports if port.startswith("code") and port[4:].isdigit())
    if code >= 2 ** width:
        raise WakeError(f"pump code {code} does not fit the top's {width} code bits")
    levels |= {f"code{bit}": on for bit, on in enumerate(loop.bits(code, width))}
    levels["preset"] = 0
    return ["* static controls"] + [f"V{name} {name} 0 {vdd * on:g}" for name, on in levels.items()]


def driven_pins(pins, vdd):
    """The control pins, each from a source with 20 ps edges through two kit inverters, and their start levels."""
    lines = ["* control pins through kit inverters"]
    starts = {}
    for pin, (initial, changes) in pins.items():
        lines += [f"V{pin}_source {pin}_source 0 {pwl(initial, changes, vdd)}",
                  f"x{pin}_drive0 0 vdd_aux {pin}_source {pin}_b INVx2_ASAP7_75t_R",
                  f"x{pin}_drive1 0 vdd_aux {pin}_b {pin} INVx2_ASAP7_75t_R"]
        starts |= {f"{pin}_source": initial * vdd, f"{pin}_b": (1 - initial) * vdd, pin: initial * vdd}
    return lines, starts


def pll_deck(where, start, *, ref_edge, pins, stop, save):
    """The PLL top started from the preset's vctrl and bias state, as the loop bench starts it, with driven pins."""
    vdd = where.corner.vdd
    pin_lines, pin_starts = driven_pins(pins, vdd)
    body = static_levels(vdd, start.band, start.code) + [""] + pin_lines + [""] + loop.reference(vdd, ref_edge)
    ports = " ".join("0" if port == "vss" else port for port in loop.top_ports())
    body += ["", "* PLL and its output load", f"xpll {ports} pll",
             "xload 0 vdd_aux out out_load BUFx4_ASAP7_75t_R", "Cwire out 0 5f", "Cload out_load 0 1f",
             f".ic v(xpll.vctrl)={start.vctrl:.6g}"]
    body += [f".ic v(xpll.{node})={value:.6g}" for node, value in start.bias.items()]
    starts = {"vdd": vdd, "vdd_aux": vdd} | loop.source_starts(body) | pin_starts
    body += [f".ic v({node})={value:.6g}" for node, value in starts.items()]
    return loop.wrap(where, body, stop, save, uic=True, max_step=loop.MAX_STEP)


def align(where, start):
    """The first fb edge after the dividers' release with the PFD held, and the reference chain's delay."""
    save = ["v(ref_source)", "v(ref)", "v(fb)"]
    pins = pin_events(None, [], hold_release=False)
    text = pll_deck(where, start, ref_edge=loop.RELEASE_AT + T_REF / 4, pins=pins, stop=loop.FIRST_FB_BY + 0.2e-9,
                    save=save)
    data = loop.simulate(where, "wake_align", text, save)
    level = where.corner.vdd / 2
    fb = loop.rising(where, data, "v(fb)", loop.RELEASE_AT)
    source = measure.crossings(data["time"], data["v(ref_source)"], level, "fall")
    source = source[source > loop.RELEASE_AT]
    arrival = loop.rising(where, data, "v(ref)", loop.RELEASE_AT)
    if not len(fb) or not len(source) or not len(arrival):
        raise WakeError("wake_align: no fb edge after the dividers' release, or no reference edge")
    before = source[source < arrival[0]]
    chain = arrival[0] - before[-1] if len(before) else -1.0
    if not 0 < chain < T_REF / 4:
        raise WakeError(f"wake_align: the reference chain's delay came out {chain * 1e12:.1f} ps")
    return fb[0], chain


# measurements

def pin_times(time, value, level, expected, within=0.2e-9, after=0.0):
    """Times after `after` at which a pin crosses level, matched one to one and in direction to the expected
    (time, level) steps."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    found = sorted([(at, 1) for at in rises if at > after] + [(at, 0) for at in falls if at > after])
    if len(found) != len(expected):
        raise WakeError(f"{len(found)} pin edges where {len(expected)} were driven")
    times = []
    for (at, direction), (want, level_wanted) in zip(found, expected):
        if direction != level_wanted or abs(at - want) > within:
            raise WakeError(f"a pin {'rose' if direction else 'fell'} at {at * 1e9:.4f} ns where it should "
                            f"{'rise' if level_wanted else 'fall'} near {want * 1e9:.4f} ns")
        times.append(float(at))
    return times


def restart(edges, run_at, until, bound=RESTART_BOUND, final_cycles=8):
    """The ring's first output edge after run rises, the time from run at which every later period stays within
    bound of the final one, and that final period (the mean of the last cycles before until)."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges > run_at) & (edges <= until)]
    if edges.size < final_cycles + 2:
        raise WakeError(f"the ring gave {edges.size} edges between run and the release, too few to see it settle")
    periods = np.diff(edges)
    final = float(np.mean(periods[-final_cycles:]))
    outside = np.flatnonzero(np.abs(periods / final - 1) > bound)
    if outside.size and outside[-1] >= periods.size - final_cycles:
        raise WakeError(f"the ring's period still moves by more than {bound:.0%} in its last {final_cycles} cycles "
                        "before the release")
    settled = edges[outside[-1] + 1] if outside.size else edges[0]
    return float(edges[0] - run_at), float(settled - run_at), final


def edges_between(edges, start, end):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges > start) & (edges < end)]


def wake_errors(ref, fb, release, cycles=AFTER):
    """Phase error (fb minus ref) at each of the first reference edges after the release, against fb edges after it."""
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    ref = ref[ref > release][:cycles]
    if ref.size < cycles:
        raise WakeError(f"{ref.size} reference edges after the release, {cycles} needed")
    fb = fb[fb > release]
    try:
        return measure.phase_errors(ref, fb, T_REF)
    except measure.MeasureError as error:
        raise WakeError(f"after the release: {error}") from None


def records(transistor, behavioural):
    transistor = np.asarray(transistor, dtype=float)
    behavioural = np.asarray(behavioural, dtype=float)
    if transistor.shape != behavioural.shape or transistor.ndim != 1 or not transistor.size:
        raise WakeError(f"the two runs give {transistor.shape} and {behavioural.shape} errors")
    return transistor, behavioural


def compare(transistor, behavioural):
    """Model minus transistors at each cycle, and the cycle and size of the largest difference."""
    transistor, behavioural = records(transistor, behavioural)
    difference = behavioural - transistor
    worst = int(np.argmax(np.abs(difference)))
    return difference, worst, float(difference[worst])


def shape_difference(transistor, behavioural, floor=5e-12):
    """The largest difference of the two error records, each taken as a share of its own first error, and its cycle.

    This leaves out where the first fb edge lands and compares how the loop pulls the error in.
    """
    transistor, behavioural = records(transistor, behavioural)
    if min(abs(transistor[0]), abs(behavioural[0])) < floor:
        raise WakeError(f"a first error under {floor * 1e12:g} ps has no shape to compare")
    _, worst, largest = compare(transistor / transistor[0], behavioural / behavioural[0])
    return worst, largest


# transistor run

@dataclasses.dataclass
class Run:
    ref_first: float
    pins: dict
    release: float
    lock: np.ndarray
    errors: np.ndarray
    figures: dict


def window_mean(data, name, start, end):
    window = (data["time"] >= start) & (data["time"] <= end)
    if np.count_nonzero(window) < 2:
        raise WakeError(f"no samples of {name} between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    time, value = data["time"][window], data[name][window]
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2) / (time[-1] - time[0]))


def transistor_wake(where, start):
    """The PLL started in lock, parked, woken, and run to ten reference cycles past the release."""
    first_fb, chain = align(where, start)
    ref_first = first_fb
    steps, release_edge = sequence()
    pins = pin_events(ref_first, steps)
    stop = ref_first + (release_edge + AFTER + 0.5) * T_REF
    save = ["v(ref)", "v(fb)", "v(out)", *(f"v({pin})" for pin in PINS), "v(xpll.vctrl)", "v(xpll.vbp)", "v(xpll.vbn)",
            "i(vsupply)"]
    text = pll_deck(where, start, ref_edge=ref_first - chain, pins=pins, stop=stop, save=save)
    return transistor_figures(where, loop.simulate(where, "wake", text, save), pins, ref_first)


def transistor_figures(where, data, pins, ref_first):
    vdd = where.corner.vdd
    level = vdd / 2

    # pins as they arrived
    measured = {}
    for pin in PINS:
        initial, changes = pins[pin]
        times = pin_times(data["time"], data[f"v({pin})"], level, changes, after=PIN_SETTLE)
        measured[pin] = (initial, list(zip(times, (new for _, new in changes))))
    release = measured["hold"][1][-1][0]
    stopped, woken = (time for time, _ in measured["run"][1][1:])

    ref = loop.rising(where, data, "v(ref)", ref_first - T_REF / 4)
    fb = loop.rising(where, data, "v(fb)", loop.RELEASE_AT)
    out = loop.rising(where, data, "v(out)", 0.0)
    lock = measure.phase_errors(ref[:LOCK_CYCLES], fb, T_REF)
    errors = wake_errors(ref, fb, release)

    # the ring and dividers must stand still in standby
    if (late := edges_between(out, stopped + STOP_WITHIN, woken)).size:
        raise WakeError(f"the ring gave {late.size} edges in standby, the last at {late[-1] * 1e9:.3f} ns")
    if (late := edges_between(fb, stopped + STOP_WITHIN, release)).size:
        raise WakeError(f"fb gave {late.size} edges in standby")

    first_edge, settled, period = restart(out, woken, release)
    enter = ref[LOCK_CYCLES]
    figures = {
        "lock_error_max_ps": float(np.max(np.abs(lock))) * 1e12,
        "lock_period_ps": float(np.mean(np.diff(edges_between(out, enter - T_REF, enter)))) * 1e12,
        "restart_first_edge_ps": first_edge * 1e12,
        "restart_settle_ns": settled * 1e9,
        "restart_period_ps": period * 1e12,
        "release_to_out_edge_ps": float(out[out > release][0] - release) * 1e12,
        "first_fb_after_release_ns": float(fb[fb > release][0] - release) * 1e9,
        "vctrl_lock_v": window_mean(data, "v(xpll.vctrl)", enter - T_REF, enter),
    }
    figures["wake_frequency_error_pct"] = 100 * (figures["lock_period_ps"] / figures["restart_period_ps"] - 1)
    for node in ("vctrl", "vbp", "vbn"):
        name = f"v(xpll.{node})"
        before = window_mean(data, name, enter - T_REF, enter)
        figures[f"{node}_standby_shift_mv"] = (window_mean(data, name, woken - T_REF, woken) - before) * 1e3
        figures[f"{node}_release_shift_mv"] = (window_mean(data, name, release - T_REF, release) - before) * 1e3
    figures["lock_power_mw"] = -vdd * window_mean(data, "i(vsupply)", enter - T_REF, enter) * 1e3
    figures["standby_power_mw"] = -vdd * window_mean(data, "i(vsupply)", woken - T_REF, woken) * 1e3
    return Run(ref_first, measured, release, lock, errors, figures)


# model run

def load_fits(path, corner):
    try:
        table = json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise WakeError(f"{path}: no model fits, so run the model bench at {corner} first "
                        f"(make model CORNER={corner})") from None
    except (OSError, json.JSONDecodeError) as error:
        raise WakeError(f"{path}: {error}") from None
    try:
        found = fits.Fits.from_json(table)
    except fits.FitError as error:
        raise WakeError(f"{path}: {error}") from None
    if found.corner != corner:
        raise WakeError(f"{path} holds fits at {found.corner}, not {corner}")
    newer = [cell.name for cell in (corners.ROOT / "spice").glob("*.sp")
             if cell.stat().st_mtime > pathlib.Path(path).stat().st_mtime]
    if newer:
        raise WakeError(f"{path} is older than {', '.join(sorted(newer))}; run the model bench again")
    return found


def shifted(pins, offset, after):
    """Source edges for pins that crossed half supply at the times given, with every change from after onwards
    moved by offset."""
    return {pin: (initial, [(time + (offset if time >= after else 0.0) - EDGE / 2, level) for time, level in changes])
            for pin, (initial, changes) in pins.items()}


def model_body(where, start, ref_edge, pins):
    vdd = where.corner.vdd
    body = static_levels(vdd, start.band, start.code) + ["", "* control pins"]
    body += [f"V{pin} {pin} 0 {pwl(initial, changes, vdd)}" for pin, (initial, changes) in pins.items()]
    body += ["", "* reference, with the same edges as the transistor bench's source",
             f"Bref ref 0 V = {vdd / 2:g}*(1 + tanh(sin({2 * math.pi * loop.F_REF:.9g}*(time - {ref_edge:.6g}))"
             f"/{loop.EDGE_WIDTH:.6g}))",
             "", "xmodel ref fb early band0 band1 band2 ratio0 ratio1 ratio2 code0 code1 code2 preset isolate run hold "
             "divrst vdd 0 pll_model", "Cfb fb 0 1f"]
    if "vbp" not in start.bias:
        raise WakeError("the preset's bias state has no vbp")
    body += [f".ic v(xmodel.vctrl)={start.vctrl:.6g} v(xmodel.xbias.lag)={start.vctrl:.6g} "
             f"v(xmodel.vbp)={start.bias['vbp']:.6g}"]
    return body


def model_wake(where, result, start, transistor):
    """The same wake on the model, with the transistor run's pin edges placed against the model's own lock."""
    values = result.parameters()
    library = model.build_vco(where.folder)
    level = where.corner.vdd / 2
    # The hold release and everything after it follow the reference, and the start of run and divrst does not.
    after = transistor.ref_first - T_REF / 2
    early = {pin: (initial, [(time, new) for time, new in changes if time < after])
             for pin, (initial, changes) in transistor.pins.items()}
    data = model.model_run(where, library, values, "model_align",
                           model_body(where, start, loop.RELEASE_AT + T_REF / 4, shifted(early, 0.0, math.inf)),
                           loop.FIRST_FB_BY + 0.2e-9, ["v(fb)"])
    fb = measure.crossings(data["time"], data["v(fb)"], level, "rise")
    fb = fb[fb > loop.RELEASE_AT]
    if not fb.size:
        raise WakeError("the model gave no fb edge after the dividers' release")
    ref_first = float(fb[0])

    offset = ref_first - transistor.ref_first
    pins = shifted(transistor.pins, offset, after)
    release = transistor.release + offset
    save = ["v(ref)", "v(fb)", "v(xmodel.vctrl)"]
    stop = release + (AFTER + 0.5) * T_REF
    data = model.model_run(where, library, values, "model_wake", model_body(where, start, ref_first, pins), stop, save)
    ref = measure.crossings(data["time"], data["v(ref)"], level, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], level, "rise")
    ref = ref[ref > ref_first - T_REF / 4]
    lock = measure.phase_errors(ref[:LOCK_CYCLES], fb[fb > loop.RELEASE_AT], T_REF)
    first_fb = fb[fb > release]
    if not first_fb.size:
        raise WakeError("the model gave no fb edge after the release")
    return Run(ref_first, pins, release, lock, wake_errors(ref, fb, release),
               {"first_fb_after_release_ns": float(first_fb[0] - release) * 1e9})


# bench

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.wake")
    parser.add_argument("--fits", type=pathlib.Path,
                        help="fits.json of a model bench run at the corner (default build/model/CORNER/fits.json)")
    args = parser.parse_args(argv)
    where = loop.setup(kind="wake")
    corner = where.corner.name
    result = load_fits(args.fits or FITS / corner / "fits.json", corner)

    spent = model.cpu_minutes()
    start = loop.preset(where)
    print(f"cpu_minutes_preset = {model.cpu_minutes() - spent:.2f}")

    spent = model.cpu_minutes()
    run = transistor_wake(where, start)
    print(f"cpu_minutes_transistor = {model.cpu_minutes() - spent:.2f}")
    for pin in PINS:
        for step, (time, level) in enumerate(run.pins[pin][1]):
            print(f"pin_{pin}{step}_{'rise' if level else 'fall'}_ns = {(time - run.ref_first) * 1e9:.4f}")
    for name, value in run.figures.items():
        print(f"{name} = {value:.4f}")

    spent = model.cpu_minutes()
    behavioural = model_wake(where, result, start, run)
    print(f"cpu_minutes_model = {model.cpu_minutes() - spent:.2f}")
    difference, worst, largest = compare(run.errors, behavioural.errors)
    shape_worst, shape_largest = shape_difference(run.errors, behavioural.errors)
    for cycle in range(AFTER):
        print(f"wake_error_cycle{cycle}_ps = {run.errors[cycle] * 1e12:.3f}")
        print(f"model_wake_error_cycle{cycle}_ps = {behavioural.errors[cycle] * 1e12:.3f}")
    print(f"model_lock_error_max_ps = {np.max(np.abs(behavioural.lock)) * 1e12:.3f}")
    print(f"model_first_fb_after_release_ns = {behavioural.figures['first_fb_after_release_ns']:.4f}")
    print(f"model_difference_worst_cycle = {worst}")
    print(f"model_difference_ps = {largest * 1e12:.3f}")
    print(f"model_difference_pct = {100 * abs(largest) / np.max(np.abs(run.errors)):.2f}")
    print(f"model_shape_worst_cycle = {shape_worst}")
    print(f"model_shape_difference_pct = {100 * abs(shape_largest):.2f}")

    record = {"corner": corner, "band": start.band, "code": start.code, "vctrl_preset_v": start.vctrl,
              "reference_period_ns": T_REF * 1e9,
              "pins_ns": {pin: [[(time - run.ref_first) * 1e9, level] for time, level in changes]
                          for pin, (_, changes) in run.pins.items()},
              "release_ns": (run.release - run.ref_first) * 1e9,
              "lock_errors_ps": (run.lock * 1e12).tolist(), "model_lock_errors_ps": (behavioural.lock * 1e12).tolist(),
              "transistor_errors_ps": (run.errors * 1e12).tolist(),
              "model_errors_ps": (behavioural.errors * 1e12).tolist(), "difference_ps": (difference * 1e12).tolist(),
              "transistor": run.figures, "model": behavioural.figures}
    (where.folder / "wake.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"cpu_minutes = {model.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WakeError, loop.LoopError, model.ModelError, fits.FitError, spice.SimulationError, measure.MeasureError,
            wave.WaveError, corners.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
