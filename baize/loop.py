"""Closed-loop phase step of the PLL at N = 16 at one corner, on the whole transistor loop."""

import dataclasses
import math
import os
import pathlib
import re

import numpy as np

from . import band_search, corners, measure, spice, table, wave
from .corners import F_REF, F_TARGET, N, T_REF
CYCLES = 60
STEP = 200e-12
STEP_TOLERANCE = 5e-12
BOUND = 20e-12
LAST = 10
# The step run is read every READ_EVERY cycles and ends once settled() holds, or after CYCLES. After the overshoot
# the error falls on the loop's slow pole, by a ratio of 0.74 to 0.88 each five cycles in the 60-cycle runs at 1 ps
# at tt and ff. The maxima that settled() compares then span ten cycles of that fall, and a spread of SETTLED_MOVE
# leaves at most 0.88 / (1 - 0.88 ** 2) times as much, 0.31 ps, still to fall from the final error read.
READ_EVERY = 5
SETTLED_MOVE = 0.08e-12
Q = 1.2
# At tt the phase error 10 cycles after the step read 23.3 ps with steps of at most 3 ps, 15.9 ps with 2 ps and
# 12.0 ps with 1 ps, so 3 ps was too coarse for the reworked pump's edges. The loop's other decks keep 2 ps.
MAX_STEP = 2e-12
# Against 60-cycle runs at half the step, 2 ps moved model_error_pct by more than a point at tt and ff, and 1 ps by
# under one (README, "The loop bench"), so the step run takes 1 ps.
STEP_RUN_MAX_STEP = 1e-12

CELLS = ["pfd_dff", "pump", "c1", "bias", "delay_cell", "band_bank", "outbuf", "div2", "divm", "lockwin", "lockwin_load", "preset_tap"]
KIT = ["INVx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]
LEVELS = ["pfd.sp", "ring.sp", "pll.sp"]
TOP = corners.ROOT / "spice" / "pll.sp"
TABLE = corners.ROOT / "model" / "pump_table.toml"

# control timing
RUN_AT = 0.1e-9
RELEASE_AT = 2.0e-9
FIRST_FB_BY = RELEASE_AT + 1.5 * T_REF
SETTLE = 2.5e-9
TREND = 1.0e-9
TREND_RETRIES = 3
FIT_STEP = 0.02  # vctrl step of the preset search

# A sine through tanh gives the reference 20 ps edges (10 to 90%) with no breakpoints. The corners of a pulse
# source stopped ngspice with "Timestep too small" in the reference inverters at ff.
EDGE = 20e-12
EDGE_WIDTH = EDGE * 2 * math.pi * F_REF / (2 * math.atanh(0.8))


class LoopError(RuntimeError):
    pass


@dataclasses.dataclass
class Setup:
    folder: pathlib.Path
    corner: corners.Corner
    header: pathlib.Path
    netlist: pathlib.Path


def setup(environ=os.environ, kind="loop"):
    """Sign-off's header and cells where it runs us, else our own for the corner asked."""
    if "SIGNOFF_HEADER" in environ:
        folder = pathlib.Path(environ["SIGNOFF_DIR"])
        corner = corners.Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                                float(environ["SIGNOFF_TEMP"]), {})
        return Setup(folder, corner, pathlib.Path(environ["SIGNOFF_HEADER"]), pathlib.Path(environ["SIGNOFF_NETLIST"]))
    corner = corners.get(environ.get("BAIZE_CORNER", "tt"))
    folder = corners.ROOT / "build" / kind / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((corners.ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS) + spice.kit_cells(KIT))
    return Setup(folder, corner, header, netlist)


# top-level facts

def top_ports(path=TOP):
    """Port names of the PLL top, in order."""
    text = pathlib.Path(path).read_text()
    match = re.search(r"(?mi)^\.subckt\s+pll\s+([^\n]+)", text)
    if not match:
        raise LoopError(f"{path}: no .subckt pll line")
    return match[1].split()


def preset_voltage(where):
    """vctrl with preset high, from the operating point of the preset tap loaded by C1 and the bias generator."""
    lines = ["* baize-clock preset tap", f'.include "{where.header}"', f'.include "{where.netlist}"',
             "Vsupply vdd 0 {vdd}", "Vpreset preset 0 {vdd}", "xtap vctrl preset vdd 0 preset_tap", "xc1 vctrl vdd c1",
             "xbias vctrl vbp vbn vdd 0 bias", ".control", "op", "print v(vctrl)", "quit", ".endc", ".end"]
    text = spice.run("\n".join(lines) + "\n", where.folder / "preset_tap", "preset_tap", minutes=5)
    match = re.search(r"(?m)^v\(vctrl\)\s*=\s*(\S+)", text)
    if not match:
        raise LoopError("the preset tap's operating point printed no v(vctrl)")
    vctrl = float(match[1])
    if not 0.05 < vctrl < 0.5 * where.corner.vdd:
        raise LoopError(f"the preset tap gives {vctrl:g} V, outside the control window")
    return vctrl


def pump_code(n, band, path=TABLE):
    """The integral pump code that the register block's table gives for N and the band found."""
    try:
        return table.load(path)[n][band]
    except table.TableError as error:
        raise LoopError(str(error)) from None


def ratio_code(n):
    if n % 2 or not 8 <= n <= 16:
        raise LoopError(f"N = {n} is not an even ratio from 8 to 16")
    return n // 2 - 4


# decks

def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def controls(vdd, band, code, hold_release=None):
    """Static codes, run, the divider reset and hold (released at hold_release, or held throughout)."""
    ports = top_ports()
    levels = {f"band{bit}": on for bit, on in enumerate(bits(band, 3))}
    levels |= {f"ratio{bit}": on for bit, on in enumerate(bits(ratio_code(N), 3))}
    code_width = sum(1 for port in ports if re.fullmatch(r"code\d", port))
    if code >= 2 ** code_width:
        raise LoopError(f"pump code {code} does not fit the top's {code_width} code bits")
    levels |= {f"code{bit}": on for bit, on in enumerate(bits(code, code_width))}
    levels |= {"preset": 0, "isolate": 0}
    lines = ["* static controls"] + [f"V{name} {name} 0 {vdd * on:g}" for name, on in levels.items()]
    lines += ["", "* run, divider reset and hold",
              f"Vrun run 0 pwl(0 0 {RUN_AT:g} 0 {RUN_AT + 20e-12:g} {vdd:g})",
              f"Vdivrst divrst 0 pwl(0 {vdd:g} {RELEASE_AT:g} {vdd:g} {RELEASE_AT + 20e-12:g} 0)"]
    if hold_release is None:
        lines.append(f"Vhold hold 0 {vdd:g}")
    else:
        lines.append(f"Vhold hold 0 pwl(0 {vdd:g} {hold_release:g} {vdd:g} {hold_release + 20e-12:g} 0)")
    return lines


def reference(vdd, edge):
    """The reference, rising at the PFD a chain delay after edge plus whole periods, through three kit inverters.

    The first inverter stands for the clock's driver, so the source's impedance is a real gate's. A 200 ohm
    resistor in its place left a node of about 0.1 ps time constant, on which trap rang at 3 ps steps until ngspice
    stopped with "Timestep too small" at ff.
    """
    return ["* reference through a kit driver and two kit inverters",
            f"Bref ref_source 0 V = {vdd / 2:g}*(1 - tanh(sin({2 * math.pi * F_REF:.9g}*(time - {edge:.6g}))/{EDGE_WIDTH:.6g}))",
            "xref0 0 vdd_aux ref_source ref_in INVx2_ASAP7_75t_R", "xref1 0 vdd_aux ref_in ref_b INVx2_ASAP7_75t_R",
            "xref2 0 vdd_aux ref_b ref INVx2_ASAP7_75t_R"]


def wrap(where, body, stop, save, models=(), uic=False, max_step=1e-12, supply="{vdd}"):
    """Header, cells and levels around a body, and a transient that writes the saved vectors."""
    lines = ["* baize-clock loop bench", f'.include "{where.header}"']
    # ngspice keeps the first definition of a subcircuit, so behavioural blocks go ahead of the cells.
    lines += [f'.include "{corners.ROOT / "model" / "blocks" / f"{block}.sp"}"' for block in models]
    lines += [f'.include "{where.netlist}"']
    lines += [f'.include "{corners.ROOT / "spice" / level}"' for level in LEVELS if level[:-3] not in models]
    # rshunt is a solver aid: 10 Gohm on every node lets the ring's operating point converge by gmin stepping,
    # and its 70 pA moves C1 by under 0.4 mV in a whole run.
    lines += [".options method=trap rshunt=1e10 chgtol=1e-18", "", "* supplies", f"Vsupply vdd 0 {supply}", "Vauxiliary vdd_aux 0 {vdd}", ""]
    lines += body
    lines += ["", ".control", "save " + " ".join(save), f"tran 0.5p {stop:g} 0 {max_step:g}" + " uic" * uic,
              "set wr_vecnames", "set wr_singlescale", "wrdata waves.txt " + " ".join(save), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_deck(where, *, band, vctrl, stop):
    """Bias, ring, output buffer and div2 with vctrl from a source: the oscillator as the loop sees it."""
    vdd = where.corner.vdd
    body = controls(vdd, band, 0)
    body += ["", "* control voltage", f"Vctrl vctrl_source 0 {vctrl:.6g}", "Rctrl vctrl_source vctrl 1k", "Cctrl vctrl 0 1p",
             "", "* oscillator and its loads", "xbias vctrl vbp vbn vdd 0 bias",
             "xring ring_p ring_n vbp vbn band0 band1 band2 run vdd 0 ring", "xoutbuf ring_p ring_n run out vdd 0 outbuf",
             "xdiv2 out divrst half vdd 0 div2", "xload 0 vdd_aux out out_load BUFx4_ASAP7_75t_R", "Cwire out 0 5f",
             "Cload out_load 0 1f", "Chalf half 0 0.5f"]
    save = ["v(out)", "v(vbp)"]
    return wrap(where, body, stop, save), save


def pll_deck(where, *, band, code, vctrl, bias, ref_edge, hold_release, stop, save, models=(), max_step=MAX_STEP,
             supply="{vdd}"):
    """The PLL top with the reference, its output load, a preset vctrl and the bias generator's operating point.

    The whole PLL's operating point does not converge (the lock window's latches leave gmin and source stepping
    nowhere to go), so the run starts with uic from the pump's and the bias generator's operating point at the same
    vctrl, with the ring, the dividers and the PFD held until the ring has started.
    """
    vdd = where.corner.vdd
    body = controls(vdd, band, code, hold_release) + [""] + reference(vdd, ref_edge)
    ports = " ".join("0" if port == "vss" else port for port in top_ports())
    body += ["", "* PLL and its output load", f"xpll {ports} pll",
             "xload 0 vdd_aux out out_load BUFx4_ASAP7_75t_R", "Cwire out 0 5f", "Cload out_load 0 1f",
             f".ic v(xpll.vctrl)={vctrl:.6g}"]
    body += [f".ic v(xpll.{node})={value:.6g}" for node, value in bias.items()]
    # With uic every node left out of .ic starts at 0 V, supplies too, so a capacitor tied to vdd (the pump's
    # source gates hold theirs on 100 fF to vdd) would start a whole supply away from its operating point and
    # take nanoseconds to come back through its pass device. At ss the proportional source was still off at the
    # first comparison. The supplies and the static controls therefore start at their own levels.
    starts = {"vdd": vdd, "vdd_aux": vdd} | source_starts(body)
    body += [f".ic v({node})={value:.6g}" for node, value in starts.items()]
    return wrap(where, body, stop, save, models, uic=True, max_step=max_step, supply=supply)


def source_starts(lines):
    """Each independent voltage source's node to ground and its value at time 0, from `Vname node 0 value` or a pwl."""
    starts = {}
    for line in lines:
        match = re.fullmatch(r"V\w+ (\w+) 0 (?:pwl\(0 )?([-+0-9.eE]+)\b.*", line)
        if match:
            starts[match.group(1)] = float(match.group(2))
    return starts


def simulate(where, name, text, names, minutes=55):
    folder = where.folder / name
    spice.run(text, folder, name, minutes=minutes)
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


def oscillator(where, name, *, band, vctrl):
    """The ring's frequency over its last TREND, from four rising edges or more.

    A slow band that the search counts holds fewer (band 4 gives 2.3 GHz with ss devices at -40 C), so its run is
    made again with the reading twice as long, up to three times.
    """
    trend = TREND
    for attempt in range(TREND_RETRIES + 1):
        stop = RUN_AT + SETTLE + trend
        text, save = ring_deck(where, band=band, vctrl=vctrl, stop=stop)
        data = simulate(where, name if attempt == 0 else f"{name}_read{attempt}", text, save)
        rises = measure.crossings(data["time"], data["v(out)"], where.corner.vdd / 2, "rise")
        late = rises[rises > stop - trend]
        if len(late) >= 4:
            return Oscillation((len(late) - 1) / (late[-1] - late[0]), mean_over(data["time"], data["v(vbp)"], stop - trend))
        trend *= 2
    raise LoopError(f"{name}: the ring gave {len(late)} edges in the last {trend / 2 * 1e9:g} ns, so it does not oscillate")


def block_state(where, vctrl, code):
    """The pump's and the bias generator's operating point at vctrl with the PFD held.

    The whole PLL's operating point does not converge, so the step runs start with uic. Their pump and bias then
    start from this state, since a pump that starts from zero settles for tens of nanoseconds and kicks vctrl.
    """
    vdd = where.corner.vdd
    lines = ["* baize-clock pump and bias state", f'.include "{where.header}"', f'.include "{where.netlist}"',
             "Vsupply vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:.6g}", "Vup up 0 0", "Vup_b up_b 0 {vdd}", "Vdn dn 0 0",
             "Vdn_b dn_b 0 {vdd}", "Visolate isolate 0 0"]
    lines += [f"Vcode{bit} code{bit} 0 {vdd * on:g}" for bit, on in enumerate(bits(code, 3))]
    lines += ["xpump up up_b dn dn_b vbn code0 code1 code2 vctrl vbp isolate vdd 0 pump", "xbias vctrl vbp vbn vdd 0 bias",
              # With ff devices at -40 C the pump has no operating point by any of ngspice's methods at the lock
              # vctrl (nan on vbp), and 10 Gohm on every node gives each a path to ground. The step runs that start
              # from this state carry the same shunts. They move every node that carries current by under 70 uV,
              # and only the middles of stacks that are off by more.
              ".options rshunt=1e10", ".control", "op", "print all", "quit", ".endc", ".end"]
    text = spice.run("\n".join(lines) + "\n", where.folder / "block_state", "block_state", minutes=5)
    state = spice.node_voltages(text, prefixes=("xpump.", "xbias.", "vbp", "vbn"))
    if "vbp" not in state or "vbn" not in state or not any(node.startswith("xpump.") for node in state):
        raise LoopError("the pump and bias operating point has no vbp, vbn or pump node")
    return state


def choose_band(where, tap):
    """The band that pll_ctrl's search finds, each band that it counts run on the transistor oscillator at the preset."""
    found = {}

    def count_of(band):
        if band not in found:
            found[band] = oscillator(where, f"band{band}", band=band, vctrl=tap)
            print(f"preset_band{band}_ghz = {found[band].frequency / 1e9:.4f}")
        return band_search.count(found[band].frequency, F_TARGET)

    try:
        search = band_search.check(band_search.walk(count_of), F_TARGET)
    except band_search.SearchError as error:
        raise LoopError(f"{error} at the preset {tap:.4f} V") from None
    for band in search.unsure:
        print(f"# band {band} lies within one count of a step that would go the other way, so pll_ctrl may end "
              f"elsewhere by fb's phase in the window")
    return search.band, found[search.band]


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


@dataclasses.dataclass
class Preset:
    band: int
    code: int
    vctrl: float
    bias: dict


def preset(where, code=None):
    """Band, pump code and vctrl at the target frequency, on the transistor oscillator."""
    tap = preset_voltage(where)
    print(f"preset_tap_v = {tap:.5f}")
    band, at_tap = choose_band(where, tap)
    points = find_vctrl(where, band, tap, at_tap)
    vctrl, found = min(points, key=lambda point: abs(point[1].frequency - F_TARGET))
    code = pump_code(N, band) if code is None else code
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"vctrl_preset_v = {vctrl:.5f}")
    print(f"f_preset_ghz = {found.frequency / 1e9:.5f}")
    return Preset(band, code, vctrl, block_state(where, vctrl, code))


# phase step

def rising(where, data, name, after=0.0):
    edges = measure.crossings(data["time"], data[name], where.corner.vdd / 2, "rise")
    return edges[edges > after]


def align(where, start, name, models=(), max_step=MAX_STEP):
    """The first fb edge after the dividers' release and the reference chain's delay, from the PLL deck itself.

    The PFD is held throughout, so no pump moves and the fb edges are those of the step run up to its first
    comparison.
    """
    save = ["v(ref_source)", "v(ref)", "v(fb)"]
    text = pll_deck(where, band=start.band, code=start.code, vctrl=start.vctrl, bias=start.bias, ref_edge=RELEASE_AT + T_REF / 4,
                    hold_release=None, stop=FIRST_FB_BY + 0.2e-9, save=save, models=models,
                    max_step=max_step)
    data = simulate(where, name, text, save)
    fb = rising(where, data, "v(fb)", RELEASE_AT)
    # the source is inverted, since three inverters stand between it and the PFD
    source = measure.crossings(data["time"], data["v(ref_source)"], where.corner.vdd / 2, "fall")
    source = source[source > RELEASE_AT]
    arrival = rising(where, data, "v(ref)", RELEASE_AT)
    if not len(fb) or not len(source) or not len(arrival):
        raise LoopError(f"{name}: no fb edge after the dividers' release, or no reference edge")
    before = source[source < arrival[0]]
    chain = arrival[0] - before[-1] if len(before) else -1.0
    if not 0 < chain < T_REF / 4:
        raise LoopError(f"{name}: the reference chain's delay came out {chain * 1e12:.1f} ps")
    return fb[0], chain


def step_errors(where, data, ref_first, cycles=CYCLES):
    ref = rising(where, data, "v(ref)", ref_first - T_REF / 4)[:cycles]
    if len(ref) < cycles:
        raise LoopError(f"the run gave {len(ref)} reference edges of {cycles}")
    fb = rising(where, data, "v(fb)", RELEASE_AT)
    return ref, measure.phase_errors(ref, fb, T_REF)


def step_minutes(max_step):
    """Wall-clock limit of a step run, longer in proportion for a step under 2 ps."""
    return 55 * max(1.0, MAX_STEP / max_step)


def part_end(ref_first, cycles):
    """Where a step run that reads `cycles` reference cycles stops, a whole period and 0.1 ns after the last."""
    return ref_first + cycles * T_REF + 0.1e-9


def settled(errors, bound=BOUND, last=LAST, every=READ_EVERY, move=SETTLED_MOVE):
    """Whether the step run may end after these errors.

    The last `last` + `every` errors must lie inside bound, and three largest errors within `move` of each other:
    over the last `last` cycles, over the `last` before the read `every` cycles earlier, and over the newest `every`.
    The newest cycles are needed as well, since an overshoot's peak in both windows of the two reads moves neither.
    """
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise LoopError("phase errors must be a list of numbers") from None
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise LoopError("phase errors must be a list of numbers")
    if errors.size < last + every:
        return False
    if np.any(np.abs(errors[-(last + every):]) >= bound):
        return False
    largest = [measure.final_error(errors, last), measure.final_error(errors[:-every], last), measure.final_error(errors, every)]
    return max(largest) - min(largest) <= move


def report(errors, run):
    print(f"{run}_initial_error_ps = {errors[0] * 1e12:.3f}")
    for index in range(0, len(errors), 5):
        print(f"{run}_error_cycle{index}_ps = {errors[index] * 1e12:.3f}")
    print(f"{run}_overshoot_ps = {measure.overshoot(errors) * 1e12:.3f}")
