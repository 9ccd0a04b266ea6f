"""Closed-loop phase step of the PLL at N = 16 at one corner.

The whole transistor loop takes longer than 30 minutes a corner, so sign-off runs the two shorter runs that the
specification allows: the settling run with a behavioural oscillator and dividers fitted at the corner, and ten
reference cycles on transistors alone. `--full` runs the whole transistor loop instead.
"""

import argparse
import dataclasses
import math
import os
import pathlib
import sys

import numpy as np

from . import corners, measure, spice, wave

F_REF = 400e6
T_REF = 1 / F_REF
RATIO = 4  # divm code for M = 8
N = 16
F_TARGET = N * F_REF
CYCLES = 60
CHECK_CYCLES = 10
STEP = 200e-12
BOUND = 20e-12
LAST = 10
Q = 1.2
CODE = 1  # pump code at N = 16: x = 0.070, so x·y = 0.42 with y = 6

CELLS = ["pfd_dff", "pump", "c1", "bias", "delay_cell", "band_bank", "outbuf", "div2", "divm", "lockwin"]
KIT = ["INVx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]
LEVELS = ["pfd.sp", "ring.sp", "pll.sp"]
BEHAVIOURAL = ["ring", "outbuf", "div2", "divm"]

# control timing
RUN_AT = 0.1e-9
RELEASE_AT = 2.0e-9
FIRST_FB_BY = RELEASE_AT + 1.5 * T_REF
SETTLE = 2.5e-9
TREND = 1.0e-9
TAP = 21 / 68  # preset tap of spice/pll.sp as a share of vdd
FIT_STEP = 0.02  # vctrl step for the oscillator's gain


class LoopError(RuntimeError):
    pass


@dataclasses.dataclass
class Setup:
    folder: pathlib.Path
    corner: corners.Corner
    header: pathlib.Path
    netlist: pathlib.Path


def setup(environ=os.environ, kind="split"):
    """Sign-off's header and cells where it runs us, else our own for the corner asked."""
    if "SIGNOFF_HEADER" in environ:
        folder = pathlib.Path(environ["SIGNOFF_DIR"])
        corner = corners.Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                                float(environ["SIGNOFF_TEMP"]), {})
        return Setup(folder, corner, pathlib.Path(environ["SIGNOFF_HEADER"]), pathlib.Path(environ["SIGNOFF_NETLIST"]))
    corner = corners.get(environ.get("BAIZE_CORNER", "tt"))
    folder = corners.ROOT / "build" / "loop" / f"{corner.name}-{kind}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((corners.ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS) + spice.kit_cells(KIT))
    return Setup(folder, corner, header, netlist)


# decks

def controls(vdd, band, closed):
    bits = lambda value, width: [(value >> bit) & 1 for bit in range(width)]
    levels = {f"band{bit}": on for bit, on in enumerate(bits(band, 3))}
    levels |= {f"ratio{bit}": on for bit, on in enumerate(bits(RATIO, 3))}
    levels |= {f"code{bit}": on for bit, on in enumerate(bits(CODE, 2))}
    levels |= {"preset": 0, "isolate": 0}
    lines = ["* static controls"] + [f"V{name} {name} 0 {vdd * on:g}" for name, on in levels.items()]
    lines += ["", "* run, divider reset and hold",
              f"Vrun run 0 pwl(0 0 {RUN_AT:g} 0 {RUN_AT + 20e-12:g} {vdd:g})",
              f"Vdivrst divrst 0 pwl(0 {vdd:g} {RELEASE_AT:g} {vdd:g} {RELEASE_AT + 20e-12:g} 0)"]
    if closed:
        lines.append(f"Vhold hold 0 pwl(0 {vdd:g} {RELEASE_AT:g} {vdd:g} {RELEASE_AT + 20e-12:g} 0)")
    else:
        lines.append(f"Vhold hold 0 {vdd:g}")
    return lines


def reference(vdd, start):
    """The reference with 20 ps edges, through a source resistance and two kit inverters."""
    return ["* reference through two kit inverters",
            f"Vref ref_source 0 pulse(0 {vdd:g} {start:g} 20p 20p {T_REF / 2 - 20e-12:g} {T_REF:g})",
            "Rref ref_source ref_in 200", "xref1 0 vdd_aux ref_in ref_b INVx2_ASAP7_75t_R",
            "xref2 0 vdd_aux ref_b ref INVx2_ASAP7_75t_R"]


def wrap(where, body, stop, save, models=(), uic=False):
    """Header, cells and levels around a body, and a transient that writes the saved vectors."""
    lines = ["* baize-clock loop bench", f'.include "{where.header}"']
    # ngspice keeps the first definition of a subcircuit, so behavioural blocks go ahead of the cells.
    lines += [f'.include "{corners.ROOT / "model" / "blocks" / f"{block}.sp"}"' for block in models]
    lines += [f'.include "{where.netlist}"']
    lines += [f'.include "{corners.ROOT / "spice" / level}"' for level in LEVELS if level[:-3] not in models]
    # rshunt is a solver aid: 10 Gohm on every node lets the ring's operating point converge by gmin stepping,
    # and its 70 pA moves C1 by under 0.4 mV in a whole run.
    lines += [".options method=trap rshunt=1e10", "", "* supplies", "Vsupply vdd 0 {vdd}", "Vauxiliary vdd_aux 0 {vdd}", ""]
    lines += body
    lines += ["", ".control", "save " + " ".join(save), f"tran 0.5p {stop:g} 0 1p" + " uic" * uic,
              "set wr_vecnames", "set wr_singlescale", "wrdata waves.txt " + " ".join(save), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_deck(where, *, band, vctrl, dividers, stop):
    """Bias, ring, output buffer and dividers with vctrl from a source: the oscillator as the loop sees it."""
    vdd = where.corner.vdd
    body = controls(vdd, band, closed=False)
    body += ["", "* control voltage", f"Vctrl vctrl_source 0 {vctrl:.6g}", "Rctrl vctrl_source vctrl 1k", "Cctrl vctrl 0 1p",
             "", "* oscillator and its loads", "xbias vctrl vbp vbn vdd 0 bias",
             "xring ring_p ring_n vbp vbn band0 band1 band2 run vdd 0 ring", "xoutbuf ring_p ring_n run out vdd 0 outbuf",
             "xdiv2 out divrst half vdd 0 div2", "xload 0 vdd_aux out out_load BUFx4_ASAP7_75t_R", "Cwire out 0 5f",
             "Cload out_load 0 1f"]
    save = ["v(out)", "v(vbp)"]
    if dividers:
        body += ["xdivm half divrst ratio0 ratio1 ratio2 fb vdd 0 divm", "Cfb fb 0 1f", ""] + reference(vdd, RELEASE_AT)
        body += ["Cref ref 0 1f"]
        save += ["v(fb)", "v(ref_source)", "v(ref)"]
    else:
        body.append("Chalf half 0 0.5f")
    return wrap(where, body, stop, save), save


def pll_deck(where, *, band, vctrl, bias, ref_start, stop, save, closed=True, models=(), params=None):
    """The PLL top with the reference, its output load, a preset vctrl and the bias generator's operating point.

    The whole PLL's operating point does not converge (the lock window's latches and the pump's dummies leave gmin
    and source stepping nowhere to go), so the run starts with uic from the bias state of the ring run at the same
    vctrl, with the ring, the dividers and the PFD held until the bias has settled.
    """
    vdd = where.corner.vdd
    body = controls(vdd, band, closed) + [""] + reference(vdd, ref_start)
    body += ["", "* PLL and its output load",
             "xpll ref out fb early band0 band1 band2 ratio0 ratio1 ratio2 code0 code1 preset isolate run hold divrst vdd 0 pll",
             "xload 0 vdd_aux out out_load BUFx4_ASAP7_75t_R", "Cwire out 0 5f", "Cload out_load 0 1f",
             f".ic v(xpll.vctrl)={vctrl:.6g}"]
    body += [f".ic v(xpll.{node})={value:.6g}" for node, value in bias.items()]
    body += [f".param {name}={value:.6g}" for name, value in (params or {}).items()]
    return wrap(where, body, stop, save, models, uic=True)


def simulate(where, name, text, names):
    folder = where.folder / name
    spice.run(text, folder, name, minutes=55)
    return wave.read(folder / "waves.txt", names)


def mean_over(time, value, start):
    window = time >= start
    time, value = time[window], value[window]
    if len(time) < 2:
        raise LoopError("no samples in the averaging window")
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2) / (time[-1] - time[0]))


# oscillator as the loop sees it

@dataclasses.dataclass
class Oscillation:
    frequency: float
    vbp: float
    bias_state: dict = dataclasses.field(default_factory=dict)
    first_fb: float = None
    latency: float = None  # from the out edge that ends a count to its fb edge
    chain: float = None  # reference source to the PFD input


def oscillator(where, name, *, band, vctrl, dividers=False):
    stop = FIRST_FB_BY + 0.2e-9 if dividers else RUN_AT + SETTLE + TREND
    text, save = ring_deck(where, band=band, vctrl=vctrl, dividers=dividers, stop=stop)
    data = simulate(where, name, text, save)
    half = where.corner.vdd / 2
    rises = measure.crossings(data["time"], data["v(out)"], half, "rise")
    late = rises[rises > stop - TREND]
    if len(late) < 4:
        raise LoopError(f"{name}: the ring gave {len(late)} edges in the last {TREND * 1e9:g} ns, so it does not oscillate")
    found = Oscillation((len(late) - 1) / (late[-1] - late[0]), mean_over(data["time"], data["v(vbp)"], stop - TREND))
    found.bias_state = bias_state((where.folder / name / f"{name}.log").read_text())
    if dividers:
        fb = measure.crossings(data["time"], data["v(fb)"], half, "rise")
        fb = fb[fb > RELEASE_AT]
        source = measure.crossings(data["time"], data["v(ref_source)"], half, "rise")
        arrival = measure.crossings(data["time"], data["v(ref)"], half, "rise")
        if not len(fb) or not len(source) or not len(arrival):
            raise LoopError(f"{name}: no fb edge after the dividers' release, or no reference edge")
        found.first_fb, found.chain = fb[0], arrival[0] - source[0]
        found.latency = fb[0] - rises[rises < fb[0]][-1]
    return found


def bias_state(log):
    """The bias generator's operating point, from the table that ngspice prints before a transient."""
    table = log.split("Initial Transient Solution", 1)
    if len(table) < 2:
        raise LoopError("the ring run printed no operating point")
    state = {}
    for line in table[1].split("No. of Data", 1)[0].splitlines():
        words = line.split()
        if len(words) == 2 and (words[0] in ("vbp", "vbn") or words[0].startswith("xbias.")) and "#" not in words[0]:
            state[words[0]] = float(words[1])
    if "vbn" not in state or "vbp" not in state:
        raise LoopError("the ring run's operating point has no vbn or vbp")
    return state


def choose_band(where, tap):
    """The band whose frequency at the preset tap lies nearest the target, by ratio."""
    found = {}
    for band in range(8):
        found[band] = oscillator(where, f"band{band}", band=band, vctrl=tap)
        print(f"preset_band{band}_ghz = {found[band].frequency / 1e9:.4f}")
        if found[band].frequency < F_TARGET / Q:
            break
    best = min(found, key=lambda band: abs(math.log(found[band].frequency / F_TARGET)))
    return best, found[best]


def find_vctrl(where, band, start, at_start):
    """Secant search for the control voltage that gives the target frequency in the band."""
    points = [(start, at_start)]
    vctrl = start + (FIT_STEP if at_start.frequency > F_TARGET else -FIT_STEP)
    for attempt in range(4):
        found = oscillator(where, f"vctrl{attempt}", band=band, vctrl=vctrl)
        points.append((vctrl, found))
        print(f"search{attempt}_vctrl_v = {vctrl:.5f}")
        print(f"search{attempt}_ghz = {found.frequency / 1e9:.5f}")
        if abs(found.frequency / F_TARGET - 1) < 1e-3:
            break
        (v0, f0), (v1, f1) = [(voltage, point.frequency) for voltage, point in points[-2:]]
        if f1 == f0:
            raise LoopError("the ring's frequency does not move with vctrl")
        vctrl = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
    return points


def preset(where):
    """Band, vctrl and the first fb edge at the target frequency, on transistors, and the search's points."""
    vdd = where.corner.vdd
    band, at_tap = choose_band(where, TAP * vdd)
    points = find_vctrl(where, band, TAP * vdd, at_tap)
    vctrl = min(points, key=lambda point: abs(point[1].frequency - F_TARGET))[0]
    found = oscillator(where, "dividers", band=band, vctrl=vctrl, dividers=True)
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.5f}")
    print(f"f_preset_ghz = {found.frequency / 1e9:.5f}")
    print(f"reference_chain_ps = {found.chain * 1e12:.3f}")
    print(f"divider_latency_ps = {found.latency * 1e12:.3f}")
    return band, vctrl, found, [point for _, point in points]


# phase-step runs

def errors_of(where, data, count):
    half = where.corner.vdd / 2
    ref = measure.crossings(data["time"], data["v(ref)"], half, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], half, "rise")
    ref = ref[ref > RELEASE_AT][:count]
    if len(ref) < count:
        raise LoopError(f"the run gave {len(ref)} reference edges of {count}")
    return ref, measure.phase_errors(ref, fb, T_REF)


def report_settling(errors, run):
    print(f"{run}_initial_error_ps = {errors[0] * 1e12:.3f}")
    for index in range(0, len(errors), 5):
        print(f"{run}_error_cycle{index}_ps = {errors[index] * 1e12:.3f}")
    print(f"final_error_ps = {measure.final_error(errors, LAST) * 1e12:.3f}")
    try:
        print(f"settle_cycles = {measure.settle_cycles(errors, BOUND)}")
    except measure.MeasureError as error:
        print(f"note: settle_cycles not measured in the {run} run: {error}")


def power(where, data, start):
    return where.corner.vdd * -mean_over(data["time"], data["i(vsupply)"], start)


def full_loop(where, band, vctrl, found):
    """The whole transistor loop for 60 reference cycles after the step."""
    ref_first = found.first_fb + STEP
    save = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "i(vsupply)"]
    text = pll_deck(where, band=band, vctrl=vctrl, bias=found.bias_state, ref_start=ref_first - found.chain,
                    stop=ref_first + CYCLES * T_REF + 0.1e-9, save=save)
    data = simulate(where, "loop", text, save)
    ref, errors = errors_of(where, data, CYCLES)
    report_settling(errors, "transistor")
    print(f"power_mw = {power(where, data, ref[-LAST]) * 1e3:.4f}")
    print(f"vctrl_final_v = {data['v(xpll.vctrl)'][-1]:.5f}")


def fitted_oscillator(found, points):
    """Behavioural ring and dividers fitted to the transistor oscillator at this corner.

    The gain to vbp is the slope of a straight line through the search's points, all within a few percent of the
    target, and the line is centred on the preset run.
    """
    slope = np.polyfit([point.vbp for point in points], [point.frequency for point in points], 1)[0]
    gain = -slope
    if not gain > 0:
        raise LoopError(f"the ring's gain to vbp came out {gain:g} Hz/V, not positive")
    # Two bridges, two flops and two DAC half-edges stand between out and fb in the behavioural dividers.
    clk_to_q = max((found.latency - 18e-12) / 2, 1e-12)
    print(f"fit_kv_vbp_ghz_per_v = {gain / 1e9:.4f}")
    print(f"fit_vbp_v = {found.vbp:.5f}")
    print(f"fit_clk_to_q_ps = {clk_to_q * 1e12:.3f}")
    return {"f_center": found.frequency, "v_center": found.vbp, "kv_hz_per_v": gain, "q_band": 1.0,
            "div2_clk_to_q": clk_to_q, "divm_clk_to_q": clk_to_q}


def settling_run(where, band, vctrl, params, found):
    """The loop with the fitted behavioural oscillator and dividers, 60 cycles after the step."""
    names = ["v(fb)"]
    text = pll_deck(where, band=band, vctrl=vctrl, bias=found.bias_state, ref_start=10.0, stop=FIRST_FB_BY + 0.2e-9, save=names,
                    closed=False, models=BEHAVIOURAL, params=params)
    data = simulate(where, "settling_preset", text, names)
    fb = measure.crossings(data["time"], data["v(fb)"], where.corner.vdd / 2, "rise")
    fb = fb[fb > RELEASE_AT]
    if not len(fb):
        raise LoopError("the behavioural dividers gave no fb edge after their release")
    ref_first = fb[0] + STEP
    save = ["v(ref)", "v(fb)", "v(xpll.vctrl)"]
    text = pll_deck(where, band=band, vctrl=vctrl, bias=found.bias_state, ref_start=ref_first - found.chain, stop=ref_first + CYCLES * T_REF + 0.1e-9,
                    save=save, models=BEHAVIOURAL, params=params)
    data = simulate(where, "settling", text, save)
    _, errors = errors_of(where, data, CYCLES)
    report_settling(errors, "settling")
    print(f"settling_vctrl_final_v = {data['v(xpll.vctrl)'][-1]:.5f}")


def transistor_check(where, band, vctrl, found):
    """Ten cycles on transistors alone after the step: the right count, and a correction of the right sign."""
    ref_first = found.first_fb + STEP
    save = ["v(ref)", "v(fb)", "v(out)", "v(xpll.vctrl)", "i(vsupply)"]
    text = pll_deck(where, band=band, vctrl=vctrl, bias=found.bias_state, ref_start=ref_first - found.chain,
                    stop=ref_first + CHECK_CYCLES * T_REF + 0.1e-9, save=save)
    data = simulate(where, "check", text, save)
    ref, errors = errors_of(where, data, CHECK_CYCLES)
    half = where.corner.vdd / 2
    fb = measure.crossings(data["time"], data["v(fb)"], half, "rise")
    fb = fb[(fb > ref[0] - T_REF / 2) & (fb < ref[-1] + T_REF / 2)]
    out = measure.crossings(data["time"], data["v(out)"], half, "rise")
    counts = [int(np.sum((out > start) & (out <= end))) for start, end in zip(fb[:-1], fb[1:])]
    vctrl_trace = data["v(xpll.vctrl)"]
    # The reference is late, so the ring must slow down, which takes vctrl up.
    moved = vctrl_trace[-1] - vctrl
    print(f"check_first_error_ps = {errors[0] * 1e12:.3f}")
    print(f"check_last_error_ps = {errors[-1] * 1e12:.3f}")
    print(f"check_out_edges_min = {min(counts)}")
    print(f"check_out_edges_max = {max(counts)}")
    print(f"check_vctrl_move_mv = {moved * 1e3:.4f}")
    print(f"power_mw = {power(where, data, ref[-3]) * 1e3:.4f}")
    problems = []
    if min(counts) != N or max(counts) != N:
        problems.append(f"the dividers counted {min(counts)} to {max(counts)} out edges a fb period, not {N}")
    if not (abs(errors[-1]) < abs(errors[0]) and moved > 0):
        problems.append("the phase error did not shrink with vctrl rising, so the correction has the wrong sign")
    if problems:
        raise LoopError("; ".join(problems))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.loop")
    parser.add_argument("--full", action="store_true", help="the whole transistor loop for 60 cycles")
    args = parser.parse_args(argv)
    where = setup(kind="full" if args.full else "split")
    band, vctrl, found, points = preset(where)
    if args.full:
        full_loop(where, band, vctrl, found)
        return 0
    params = fitted_oscillator(found, points)
    settling_run(where, band, vctrl, params, found)
    transistor_check(where, band, vctrl, found)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, spice.SimulationError, measure.MeasureError, wave.WaveError, corners.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
