"""Closed-loop phase step on the transistor PLL at one corner."""

import dataclasses
import math
import os
import pathlib
import sys

import numpy as np

from . import corners, measure, spice, wave

F_REF = 400e6
T_REF = 1 / F_REF
RATIO = 4  # divm code for M = 8, so N = 16
N = 16
F_TARGET = N * F_REF
CYCLES = 60
STEP = 200e-12
BOUND = 20e-12
LAST = 10
Q = 1.2
CODE = 2  # pump code at N = 16: x = 1.0

CELLS = ["pfd_dff", "pump", "c1", "bias", "delay_cell", "band_bank", "outbuf", "div2", "divm", "lockwin"]
KIT = ["INVx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]
LEVELS = ["pfd.sp", "ring.sp", "pll.sp"]

# Control timing: the ring starts from run, then the dividers and the PFD are released.
RUN_AT = 0.1e-9
RELEASE_AT = 2.0e-9
FIRST_FB_BY = RELEASE_AT + 1.5 * T_REF
TREND = 1.5e-9  # frequency window at the end of an open-loop run


class LoopError(RuntimeError):
    pass


@dataclasses.dataclass
class Setup:
    folder: pathlib.Path
    corner: corners.Corner
    header: pathlib.Path
    netlist: pathlib.Path


def setup(environ=os.environ):
    """Sign-off's header and cells where it runs us, else our own for the corner asked."""
    if "SIGNOFF_HEADER" in environ:
        folder = pathlib.Path(environ["SIGNOFF_DIR"])
        corner = corners.Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                                float(environ["SIGNOFF_TEMP"]), {})
        return Setup(folder, corner, pathlib.Path(environ["SIGNOFF_HEADER"]), pathlib.Path(environ["SIGNOFF_NETLIST"]))
    corner = corners.get(environ.get("BAIZE_CORNER", "tt"))
    folder = corners.ROOT / "build" / "loop" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((corners.ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS) + spice.kit_cells(KIT))
    return Setup(folder, corner, header, netlist)


def deck(where, *, band, vctrl=None, preset=False, closed=False, ref_delay=0.0, stop, save):
    """One run of the whole PLL. Open loop keeps hold high, so only the ring, its bias and the dividers run."""
    vdd = where.corner.vdd
    bits = lambda value, width: [(value >> bit) & 1 for bit in range(width)]
    levels = {f"band{bit}": on for bit, on in enumerate(bits(band, 3))}
    levels |= {f"ratio{bit}": on for bit, on in enumerate(bits(RATIO, 3))}
    levels |= {f"code{bit}": on for bit, on in enumerate(bits(CODE, 2))}
    levels |= {"preset": int(preset), "isolate": 0}
    lines = ["* baize-clock loop run", f'.include "{where.header}"', f'.include "{where.netlist}"']
    lines += [f'.include "{corners.ROOT / "spice" / level}"' for level in LEVELS]
    lines += [".options method=trap", "", "* supplies", "Vsupply vdd 0 {vdd}", "Vauxiliary vdd_aux 0 {vdd}", ""]
    lines += ["* static controls"] + [f"V{name} {name} 0 {vdd * on:g}" for name, on in levels.items()]
    lines += ["", "* run, divider reset and hold",
              f"Vrun run 0 pwl(0 0 {RUN_AT:g} 0 {RUN_AT + 20e-12:g} {vdd:g})",
              f"Vdivrst divrst 0 pwl(0 {vdd:g} {RELEASE_AT:g} {vdd:g} {RELEASE_AT + 20e-12:g} 0)"]
    if closed:
        lines.append(f"Vhold hold 0 pwl(0 {vdd:g} {RELEASE_AT:g} {vdd:g} {RELEASE_AT + 20e-12:g} 0)")
    else:
        lines.append(f"Vhold hold 0 {vdd:g}")
    first = ref_delay if closed else 10.0
    lines += ["", "* reference through two kit inverters",
              f"Vref ref_source 0 pulse(0 {vdd:g} {first - 40e-12:g} 20p 20p {T_REF / 2 - 20e-12:g} {T_REF:g})",
              "Rref ref_source ref_in 200", "xref1 0 vdd_aux ref_in ref_b INVx2_ASAP7_75t_R",
              "xref2 0 vdd_aux ref_b ref INVx2_ASAP7_75t_R", "",
              "* PLL and its output load",
              "xpll ref out fb early band0 band1 band2 ratio0 ratio1 ratio2 code0 code1 preset isolate run hold divrst vdd 0 pll",
              "xload 0 vdd_aux out out_load BUFx4_ASAP7_75t_R", "Cwire out 0 5f", "Cload out_load 0 1f"]
    if vctrl is not None:
        lines.append(f".ic v(xpll.vctrl)={vctrl:.6g}")
    lines += ["", ".control", "save " + " ".join(save), f"tran 0.5p {stop:g} 0 1p",
              "set wr_vecnames", "set wr_singlescale", "wrdata waves.txt " + " ".join(save), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(where, name, text, names):
    folder = where.folder / name
    spice.run(text, folder, name, minutes=45)
    return wave.read(folder / "waves.txt", names)


def open_loop(where, name, **settings):
    """Output frequency at the end of an open-loop run, and the first fb edge after the dividers' release."""
    stop = FIRST_FB_BY + 0.2e-9
    data = simulate(where, name, deck(where, stop=stop, save=["v(out)", "v(fb)"], **settings), ["v(out)", "v(fb)"])
    half = where.corner.vdd / 2
    rises = measure.crossings(data["time"], data["v(out)"], half, "rise")
    rises = rises[rises > stop - TREND]
    if len(rises) < 4:
        raise LoopError(f"{name}: the ring gave {len(rises)} edges in the last {TREND * 1e9:g} ns; it does not oscillate")
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    fb = measure.crossings(data["time"], data["v(fb)"], half, "rise")
    fb = fb[fb > RELEASE_AT]
    return frequency, (fb[0] if len(fb) else None)


def choose_band(where):
    """The band whose frequency at the preset tap lies nearest the target, by ratio."""
    found = {}
    for band in range(8):
        frequency, _ = open_loop(where, f"band{band}", band=band, preset=True)
        found[band] = frequency
        print(f"preset_band{band}_ghz = {frequency / 1e9:.4f}")
        if frequency < F_TARGET / Q:
            break
    best = min(found, key=lambda band: abs(math.log(found[band] / F_TARGET)))
    return best, found[best]


def find_vctrl(where, band, start):
    """Secant search for the control voltage that gives the target frequency in the band."""
    points = []
    vctrl = start
    for attempt in range(4):
        frequency, first = open_loop(where, f"vctrl{attempt}", band=band, vctrl=vctrl)
        points.append((vctrl, frequency, first))
        print(f"search{attempt}_vctrl_v = {vctrl:.5f}")
        print(f"search{attempt}_ghz = {frequency / 1e9:.5f}")
        if abs(frequency / F_TARGET - 1) < 5e-4:
            return points[-1]
        if len(points) == 1:
            vctrl = start + (0.02 if frequency > F_TARGET else -0.02)
            continue
        (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
        if f1 == f0:
            raise LoopError("the ring's frequency does not move with vctrl")
        vctrl = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
    return min(points, key=lambda point: abs(point[1] - F_TARGET))


def main():
    where = setup()
    vdd = where.corner.vdd
    band, preset_frequency = choose_band(where)
    tap = vdd * 21 / 68
    vctrl, frequency, first_fb = find_vctrl(where, band, tap)
    if first_fb is None:
        raise LoopError("no fb edge after the dividers' release in the open-loop run")
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.5f}")
    print(f"f_preset_ghz = {frequency / 1e9:.5f}")

    # The reference is moved late by the step, against the fb edges that the open-loop run gave.
    ref_first = first_fb + STEP
    stop = ref_first + CYCLES * T_REF + 0.1e-9
    save = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "i(vsupply)"]
    text = deck(where, band=band, vctrl=vctrl, closed=True, ref_delay=ref_first - 2 * 20e-12, stop=stop, save=save)
    data = simulate(where, "loop", text, save)
    half = vdd / 2
    ref = measure.crossings(data["time"], data["v(ref)"], half, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], half, "rise")
    ref = ref[ref > RELEASE_AT][:CYCLES]
    if len(ref) < CYCLES:
        raise LoopError(f"the loop run gave {len(ref)} reference edges of {CYCLES}")
    errors = measure.phase_errors(ref, fb, T_REF)
    print(f"initial_error_ps = {errors[0] * 1e12:.3f}")
    for index in range(0, CYCLES, 5):
        print(f"error_cycle{index}_ps = {errors[index] * 1e12:.3f}")
    print(f"final_error_ps = {measure.final_error(errors, LAST) * 1e12:.3f}")
    try:
        print(f"settle_cycles = {measure.settle_cycles(errors, BOUND)}")
    except measure.MeasureError as error:
        print(f"note: settle_cycles not measured: {error}")

    window = data["time"] >= ref[-LAST]
    time, supply = data["time"][window], data["i(vsupply)"][window]
    current = -np.sum(np.diff(time) * (supply[1:] + supply[:-1]) / 2) / (time[-1] - time[0])
    print(f"power_mw = {vdd * current * 1e3:.4f}")
    print(f"vctrl_final_v = {data['v(xpll.vctrl)'][-1]:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, spice.SimulationError, measure.MeasureError, wave.WaveError, corners.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
