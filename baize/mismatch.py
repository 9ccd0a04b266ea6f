"""Duty cycle, static phase offset and spur over fixed mismatch seeds at one corner (transistors, untrimmed)."""

import argparse
import dataclasses
import hashlib
import math
import pathlib
import re
import resource
import sys

import numpy as np

from . import corners, fits, loop, measure, spice, wave

# Every transistor gets its own threshold offset, 12 mV sigma at one fin and sigma/sqrt(nfin) for wider devices.
# Seed 0 is the nominal netlist, run through the same rewrite with every offset at zero.
SIGMA_ONE_FIN = 12e-3
NOMINAL = 0
SEEDS = tuple(range(1, 21))

F_REF = loop.F_REF
T_REF = loop.T_REF
F_TARGET = loop.F_TARGET
N = loop.N
EDGE = 20e-12

# duty run: the ring starts at RUN_AT and the buffer's output is read over DUTY_CYCLES whole cycles after DUTY_SETTLE.
# The duty settles within 0.05% a nanosecond after the start, while the frequency still creeps as the band bank's off
# plates recover. An even count, because the duty alternates by 0.06% with the state of div2.
RUN_AT = 0.1e-9
DIVIDER_RELEASE = 0.3e-9
DUTY_SETTLE = 1.2e-9
DUTY_CYCLES = 12
# 78 steps a cycle, which gave the duty of 0.5 ps steps within 0.001% at tt
DUTY_MAX_STEP = 2e-12

# offset run: ref and fb rise at CLOCK_START plus whole periods plus fb's skew of that cycle. The first cycle after
# the hold's release moved 0.004 fC more than the three after it with fb held still (ss), 0.1 ps of offset. The charge
# bends at zero skew, where the leading pulse changes from UP to DN, and a line through the aligned and a late cycle
# put seed 18's offset at -17.4 ps at tt, where fb held there still left 0.17 fC a cycle; fb is therefore moved both
# ways. Beyond 20 ps the charge bends further: seed 7 at ss read -30.8 ps from a 20 ps lead and still moved 0.11 fC a
# cycle when held there, so fb moves by 30 ps.
CLOCK_START = 1.2e-9
SKEW = 30e-12
SKEWS = (0.0, SKEW, -SKEW)
ALIGNED = 0
LAGGING = 1
LEADING = 2
EARLY_CYCLES = (0,)
VERDICT_AT = fits.VERDICT_AT
# With the charge tolerance of offset_body, 1, 2, 4 and 10 ps steps gave the same offset within 0.01 ps at tt. At ff
# a run with 10 ps steps stopped with "Timestep too small" in the kit driver before the first edge, and 4 ps ran.
OFFSET_MAX_STEP = 4e-12

# spur: each seed's 400 MHz currents into vbp and vctrl at its own offset, through the nodes' impedances. vbp's comes
# from one run of the seed with the most current, held at its offset, whose ripple is read over SPUR_READ after two
# cycles of settling (cycles 2 and 3 read within 0.2% of cycles 3 and 4 at tt). It came out at 192 to 194 ohm over
# three seeds at tt, as Cvbp's 199 ohm beside the bias generator's 1/gm would have it. C1 alone takes vctrl's current.
SPUR_CYCLES = 4
SPUR_READ = (2, 4)
SPUR_OFFSET_TOLERANCE = 1e-12
SPUR_AGREEMENT_DB = 1.0
# ring gain: vbp pulled down through a resistor, as the pump bench does
PROBE = "30k"

# delvtrand check at the corner, on 1-fin devices biased near threshold
CHECK_SHIFT = 12e-3
CHECK_GATE = 0.35
CHECK_TOLERANCE = 0.02


class MismatchError(RuntimeError):
    pass


# draws

def sigma(nfin):
    if nfin < 1:
        raise MismatchError(f"nfin must be at least 1, not {nfin}")
    return SIGMA_ONE_FIN / math.sqrt(nfin)


def draw(seed, path):
    """A standard normal number fixed by the seed and the device's hierarchical name; zero for the nominal seed.

    Each device draws from its own stream, so a device keeps its offset when others are added or moved.
    """
    if seed == NOMINAL:
        return 0.0
    key = int.from_bytes(hashlib.sha256(path.lower().encode()).digest()[:8], "little")
    return float(np.random.default_rng([seed, key]).standard_normal())


# netlist rewrite

@dataclasses.dataclass
class Subckt:
    name: str
    header: str
    lines: list


def statements(text):
    """A netlist's lines with continuations joined, and comments and blank lines dropped."""
    found = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|^\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise MismatchError("the netlist opens with a continuation line")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def parse(text):
    """Subcircuits by lower-case name, and the statements outside them."""
    subckts, loose, current = {}, [], None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {current.name}")
            if len(words) < 2:
                raise MismatchError("a .subckt line has no name")
            current = Subckt(words[1], line, [])
        elif keyword == ".ends":
            if current is None:
                raise MismatchError("an .ends line closes no subcircuit")
            key = current.name.lower()
            if key in subckts and subckts[key].lines != current.lines:
                raise MismatchError(f"subcircuit {current.name} is defined twice, differently")
            subckts.setdefault(key, current)
            current = None
        elif current is not None:
            current.lines.append(line)
        elif keyword[0] in "nmx":
            raise MismatchError(f"a device or instance stands outside any subcircuit: {line}")
        else:
            loose.append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current.name} has no .ends")
    return subckts, loose


def instance_target(line):
    """Index and name of the subcircuit that an X line instantiates."""
    words = line.split()
    plain = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
    if len(plain) < 2:
        raise MismatchError(f"an instance without nodes or subcircuit: {line}")
    return plain[-1], words[plain[-1]]


def fin_count(line):
    match = re.search(r"(?i)\bnfin\s*=\s*([0-9.eE+-]+)", line)
    if not match:
        raise MismatchError(f"a transistor without nfin, so its sigma is unknown: {line}")
    nfin = float(match[1])
    if nfin != int(nfin) or nfin < 1:
        raise MismatchError(f"nfin must be a whole number of at least 1: {line}")
    return int(nfin)


@dataclasses.dataclass
class Offset:
    nfin: int
    dvth: float


class Rewrite:
    """Every instance of a subcircuit that holds transistors becomes its own copy, each device with its own offset.

    ngspice takes instance parameters on the device line only, so a shared subcircuit would give every copy the
    same offsets. The copies are named after their hierarchical path.
    """

    def __init__(self, subckts, seed, only=None, loose=()):
        self.subckts = subckts
        self.loose = list(loose)
        self.seed = seed
        self.only = [prefix.lower() for prefix in only] if only else None
        self.copies = []
        self.offsets = {}
        self.holders = {}

    def holds_devices(self, name, seen=()):
        key = name.lower()
        if key not in self.holders:
            if key in seen:
                raise MismatchError(f"subcircuit {name} instantiates itself")
            if key not in self.subckts:
                raise MismatchError(f"no subcircuit {name} in the netlist")
            lines = self.subckts[key].lines
            self.holders[key] = any(line[0] in "nNmM" for line in lines) or any(
                self.holds_devices(instance_target(line)[1], seen + (key,)) for line in lines if line[0] in "xX")
        return self.holders[key]

    def statement(self, line, path):
        first = line[0].lower()
        if first == "m":
            raise MismatchError(f"an M device, which the OSDI models do not take: {line}")
        if first == "n":
            return self.device(line, path)
        if first == "x":
            return self.instance(line, path)
        return line

    def device(self, line, path):
        if re.search(r"(?i)\bdelvtrand\s*=", line):
            raise MismatchError(f"a device already carries delvtrand: {line}")
        name = f"{path}.{line.split()[0]}".lower() if path else line.split()[0].lower()
        nfin = fin_count(line)
        chosen = self.only is None or any(name.startswith(prefix) for prefix in self.only)
        dvth = sigma(nfin) * draw(self.seed, name) if chosen else 0.0
        self.offsets[name] = Offset(nfin, dvth)
        # This model's delvtrand lowers the threshold's magnitude (the check run shows it), so it takes -dvth.
        return f"{line} delvtrand={0.0 - dvth:.6g}"

    def instance(self, line, path):
        index, target = instance_target(line)
        if not self.holds_devices(target):
            return line
        words = line.split()
        inner = f"{path}.{words[0]}".lower() if path else words[0].lower()
        words[index] = self.expand(target, inner)
        return " ".join(words)

    def expand(self, target, path):
        subckt = self.subckts[target.lower()]
        name = f"{subckt.name}__{path.replace('.', '__')}"
        header = subckt.header.split()
        header[1] = name
        body = [self.statement(line, path) for line in subckt.lines]
        self.copies.append("\n".join([" ".join(header), *body, f".ends {name}"]))
        return name

    def deck(self, body):
        """The top statements rewritten, and the netlist they need: shared cells without devices, then the copies."""
        self.copies = []
        top = [self.statement(line, "") if line.strip() and line.lstrip()[0] not in "*." else line for line in body]
        shared = [subckt for key, subckt in self.subckts.items() if not self.holds_devices(key)]
        text = [("\n".join([subckt.header, *subckt.lines, ".ends"])) for subckt in shared] + self.copies
        return "\n".join(self.loose) + "\n" + "\n\n".join(text) + "\n", top


def library(where):
    """The corner's cells and the levels above them that the decks include."""
    texts = [pathlib.Path(where.netlist).read_text()]
    texts += [(corners.ROOT / "spice" / level).read_text() for level in ("pfd.sp", "ring.sp", "pll.sp")]
    subckts, loose = {}, []
    for text in texts:
        found, outside = parse(text)
        for key, subckt in found.items():
            if key in subckts and subckts[key].lines != subckt.lines:
                raise MismatchError(f"subcircuit {subckt.name} is defined twice, differently")
            subckts.setdefault(key, subckt)
        loose += outside
    return subckts, loose


# summaries

@dataclasses.dataclass
class Spread:
    least: float
    least_seed: int
    greatest: float
    greatest_seed: int
    mean: float
    sigma: float


def spread(values):
    """Least and greatest of a value over the seeds, with their seeds, and the mean and sample sigma."""
    if len(values) < 2:
        raise MismatchError("a spread needs two seeds or more")
    numbers = np.array(list(values.values()), dtype=float)
    if np.any(~np.isfinite(numbers)):
        raise MismatchError(f"a value is not a number: {values}")
    least, least_seed = measure.worst(values, "min")
    greatest, greatest_seed = measure.worst(values, "max")
    return Spread(float(least), least_seed, float(greatest), greatest_seed, float(numbers.mean()),
                  float(numbers.std(ddof=1)))


# delvtrand check

def check_deck(where):
    """Three 1-fin devices of each kind: as drawn, with delvtrand at -12 mV, and with the gate driven 12 mV weaker."""
    vdd = where.corner.vdd
    weak = CHECK_GATE - CHECK_SHIFT
    lines = ["* delvtrand check", f'.include "{where.header}"',
             f"Vdrain_n drain_n 0 {vdd:g}", f"Vgate_n gate_n 0 {CHECK_GATE:g}", f"Vweak_n weak_n 0 {weak:g}",
             f"Vsource_p source_p 0 {vdd:g}", f"Vgate_p gate_p 0 {vdd - CHECK_GATE:g}",
             f"Vweak_p weak_p 0 {vdd - weak:g}"]
    for name in ("plain", "shifted", "weak"):
        lines += [f"Vn_{name} drain_n n_{name} 0", f"Vp_{name} p_{name} 0 0"]
    lines += ["Nn_plain n_plain gate_n 0 0 nmos_lvt l=20n nfin=1",
              f"Nn_shifted n_shifted gate_n 0 0 nmos_lvt l=20n nfin=1 delvtrand={-CHECK_SHIFT:g}",
              "Nn_weak n_weak weak_n 0 0 nmos_lvt l=20n nfin=1",
              "Np_plain p_plain gate_p source_p source_p pmos_lvt l=20n nfin=1",
              f"Np_shifted p_shifted gate_p source_p source_p pmos_lvt l=20n nfin=1 delvtrand={-CHECK_SHIFT:g}",
              "Np_weak p_weak weak_p source_p source_p pmos_lvt l=20n nfin=1",
              ".control", "op"]
    lines += [f"print abs(i(v{kind}_{name}))" for kind in "np" for name in ("plain", "shifted", "weak")]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_delvtrand(where, report=print):
    """A +12 mV threshold offset, written as delvtrand = -12 mV, must lower the current as a gate 12 mV weaker does."""
    text = spice.run(check_deck(where), where.folder / "delvtrand_check", "delvtrand_check", minutes=2)
    currents = {}
    for kind in "np":
        for name in ("plain", "shifted", "weak"):
            match = re.search(rf"(?mi)^abs\(i\(v{kind}_{name}\)\)\s*=\s*(\S+)", text)
            if not match:
                raise MismatchError(f"the delvtrand check printed no current for {kind}_{name}")
            currents[kind, name] = float(match[1])
    for kind in "np":
        plain, shifted, weak = (currents[kind, name] for name in ("plain", "shifted", "weak"))
        if not 0 < shifted < plain:
            raise MismatchError(f"a +12 mV threshold offset does not lower the {kind}-device's current "
                                f"({plain:.4g} A to {shifted:.4g} A)")
        if abs(shifted / weak - 1) > CHECK_TOLERANCE:
            raise MismatchError(f"delvtrand does not act as a gate shift on the {kind}-device: {shifted:.4g} A against "
                                f"{weak:.4g} A with the gate 12 mV weaker")
        report(f"delvtrand_check_{kind}_current_ratio = {shifted / plain:.4f}")
        report(f"delvtrand_check_{kind}_against_gate = {shifted / weak:.5f}")


# decks

def band_lines(vdd, band):
    return [f"Vband{bit} band{bit} 0 {vdd * on:g}" for bit, on in enumerate(loop.bits(band, 3))]


def wire_loads(nodes):
    return [f"Cw_{node} {node} 0 {{cwire}}" for node in nodes]


def duty_body(vdd, band, vctrl):
    """Bias, ring and output buffer with its real loads, vctrl at the nominal lock point.

    vctrl is not retuned for each seed. The seeds move the ring from 6.14 to 6.69 GHz at tt, and there a 5% higher
    frequency moved the duty by 0.01%.
    """
    stop = RUN_AT + DUTY_SETTLE + (DUTY_CYCLES + 1.5) / F_TARGET
    body = ["* band, run and the divider's reset", *band_lines(vdd, band),
            f"Vrun run 0 pwl(0 0 {RUN_AT:g} 0 {RUN_AT + EDGE:g} {vdd:g})",
            f"Vdivrst divrst 0 pwl(0 {vdd:g} {DIVIDER_RELEASE:g} {vdd:g} {DIVIDER_RELEASE + EDGE:g} 0)", "",
            "* control voltage at the lock point", f"Vctrl vctrl 0 {vctrl:.6g}", "",
            "* bias, ring, output buffer and the buffer's loads",
            "xbias vctrl vbp vbn vdd 0 bias", "xring ring_p ring_n vbp vbn band0 band1 band2 run vdd 0 ring",
            "xoutbuf ring_p ring_n run out vdd 0 outbuf", "xdiv2 out divrst half vdd 0 div2",
            "xload 0 vdd out out_load BUFx4_ASAP7_75t_R", "Cwire out 0 5f", "Cload out_load 0 1f", "Chalf half 0 0.5f",
            *wire_loads(["vctrl", "vbp", "vbn", "ring_p", "ring_n", "half"]), "",
            "Vsupply vdd 0 {vdd}", ".options method=trap rshunt=1e10 chgtol=1e-18"]
    return body, stop, ["v(out)"]


def clock_source(name, vdd, skews):
    """A 400 MHz clock with 20 ps edges, rising through vdd/2 at CLOCK_START plus whole periods plus that cycle's skew.

    The tanh source of the kick run stopped ngspice here with "Timestep too small" in the kit driver once the step
    was left to the charge tolerance, and a pwl does not.
    """
    points = [(0.0, 0.0)]
    for index, skew in enumerate(skews):
        rise = CLOCK_START + index * T_REF + skew
        fall = rise + T_REF / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    table = " ".join(f"{time:.6g} {level:g}" for time, level in points)
    return f"V{name} {name} 0 pwl({table})"


def offset_body(vdd, band, code, vctrl, skews=SKEWS):
    """PFD, lock window, pump and bias in lock with vctrl held, ref and fb through kit inverters.

    The stopped ring of the pump bench is left out. It only loads vbp and vbn, and at tt it moved the offset by
    0.002 ps while it cost a sixth of the run.
    """
    release = CLOCK_START - 0.4 * T_REF
    stop = CLOCK_START + (len(skews) - 0.3) * T_REF + 0.02e-9
    body = ["* band, code and the PFD's hold", *band_lines(vdd, band)]
    body += [f"Vcode{bit} code{bit} 0 {vdd * on:g}" for bit, on in enumerate(loop.bits(code, 3))]
    body += ["Visolate isolate 0 0", f"Vhold hold 0 pwl(0 {vdd:g} {release:g} {vdd:g} {release + EDGE:g} 0)", "",
             "* vctrl held at the lock point, so its source takes the integral pump's charge",
             f"Vctrl vctrl 0 {vctrl:.6g}",
             "", "* ref on the grid and fb moved by each cycle's skew, both through a kit driver and inverter",
             clock_source("ref_source", vdd, [0.0] * len(skews)), clock_source("fb_source", vdd, skews),
             "xref_driver 0 vdd ref_source ref_b INVx2_ASAP7_75t_R", "xref 0 vdd ref_b ref INVx2_ASAP7_75t_R",
             "xfb_driver 0 vdd fb_source fb_b INVx2_ASAP7_75t_R", "xfb 0 vdd fb_b fb INVx2_ASAP7_75t_R", "",
             "* PFD, lock window, pump and bias, the pump's charge into vbp through an ammeter",
             "xpfd ref fb up up_b dn dn_b hold vdd 0 pfd", "xlockwin up dn early vdd 0 lockwin",
             "xlockwin_load up_b dn_b vdd 0 lockwin_load",
             "xpump up up_b dn dn_b vbn code0 code1 code2 vctrl pump_vbp isolate vdd 0 pump", "Vprop pump_vbp vbp 0",
             "xbias vctrl vbp vbn vdd 0 bias",
             *wire_loads(["up", "up_b", "dn", "dn_b", "vctrl", "vbp", "vbn"]), "",
             "Vsupply vdd 0 {vdd}",
             # ngspice's default chgtol of 10 fC lies far above the charge on a fin or a wire load, so the step was
             # set by the largest step alone and the offset moved by 0.24 ps from 1 to 2 ps steps. With 1e-18 the
             # steps follow the edges and agree with a 0.5 ps run.
             ".options method=trap rshunt=1e10 chgtol=1e-18"]
    return body, stop, ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(early)", "i(vctrl)", "v(vbp)", "i(vprop)"]


def deck_text(where, title, body, stop, save, max_step):
    control = ["save " + " ".join(save), f"tran 0.5p {stop:g} 0 {max_step:g}", "set wr_vecnames", "set wr_singlescale",
               "wrdata waves.txt " + " ".join(save), "quit"]
    return "\n".join([f"* {title}", f'.include "{where.header}"', '.include "cells.spice"', "", *body, "",
                      ".control", *control, ".endc", ".end"]) + "\n"


def simulate(where, name, title, cells, body, stop, save, max_step):
    """One run of a deck on the seed's netlist, and its waves."""
    library_text, top = cells.deck(body)
    folder = where.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(library_text)
    # With ff devices at -40 C Newton, gmin stepping and source stepping each failed on some seeds' decks, with
    # trouble named at the bias generator's reference, and which seeds failed changed with every solver option
    # tried. Started from the seed's own bias operating point, every deck converges.
    bias = [line for line in top if line.startswith("xbias ")]
    vctrl = [spice.number(line.split()[3]) for line in top if line.startswith("Vctrl vctrl 0 ")]
    if len(bias) != 1 or len(vctrl) != 1:
        raise MismatchError(f"{name}: the deck needs one bias generator xbias and one Vctrl source")
    top = [*top, *spice.bias_nodesets(where.header, (folder / "cells.spice").resolve(), bias[0], vctrl[0], folder / "bias")]
    spice.run(deck_text(where, title, top, stop, save, max_step), folder, name)
    return wave.read(folder / "waves.txt", save)


# measurements

@dataclasses.dataclass
class Duty:
    duty_pct: float
    frequency: float


def duty_of(time, out, vdd, settle, cycles):
    """Duty cycle and frequency of the buffer's output over its last whole cycles after settle."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    window = time >= settle
    if np.count_nonzero(window) < 2:
        raise MismatchError("the duty run ends before the ring has settled")
    try:
        duty = measure.duty_cycle(time[window], out[window], vdd / 2, cycles)
        frequency = measure.frequency(time[window], out[window], vdd / 2, cycles)
    except measure.MeasureError as error:
        raise MismatchError(f"no duty cycle: {error}") from None
    return Duty(duty, frequency)


def slot_bounds(time, current, count, start):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    bounds = start + (np.arange(count + 1) - 0.3) * T_REF
    if np.any(~np.isfinite(current)) or bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise MismatchError("a run's current is not a number or does not cover every cycle")
    return time, current, bounds


def slot_charges(time, current, count, start):
    """Charge of each reference cycle, from 0.3 of a period ahead of its ref edge to 0.3 ahead of the next."""
    time, current, bounds = slot_bounds(time, current, count, start)
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(bounds, time, area))


def slot_tones(time, current, count, start):
    """The 400 MHz component of each reference cycle's current, as a complex peak amplitude over the slots above.

    Each slot is taken as one period of a periodic current, so a charge Q in a short pulse reads 2*Q*F_REF.
    """
    time, current, bounds = slot_bounds(time, current, count, start)
    weighted = current * np.exp(-2j * np.pi * (time - start) / T_REF)
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (weighted[1:] + weighted[:-1]) / 2)])
    at_bounds = np.interp(bounds, time, area.real) + 1j * np.interp(bounds, time, area.imag)
    return 2 * np.diff(at_bounds) / T_REF


def arrivals(time, ref, fb, level, count):
    """ref's rising edges at the PFD, one a cycle, and fb's nearest edge minus each."""
    ref_edges = measure.crossings(time, ref, level, "rise")
    ref_edges = ref_edges[ref_edges > CLOCK_START - 0.3 * T_REF]
    fb_edges = measure.crossings(time, fb, level, "rise")
    if ref_edges.size < count or not fb_edges.size:
        raise MismatchError(f"the offset run gave {ref_edges.size} ref edges of {count}, and {fb_edges.size} fb edges")
    try:
        return ref_edges[:count], measure.phase_errors(ref_edges[:count], fb_edges, T_REF)
    except measure.MeasureError as error:
        raise MismatchError(f"fb has no edge near ref: {error}") from None


def zero_skew(skew_aligned, charge_aligned, skew_skewed, charge_skewed):
    """The skew at which the charge a cycle crosses zero, on the line through two points."""
    if charge_aligned == charge_skewed:
        raise MismatchError("the skew moved no charge, so the pump does not answer")
    return skew_aligned + (skew_skewed - skew_aligned) * charge_aligned / (charge_aligned - charge_skewed)


@dataclasses.dataclass
class Static:
    offset: float
    charge: float
    arrival: float
    early: bool
    up_pulse: float
    dn_pulse: float
    slope: float
    vbp_tone: complex
    vctrl_tone: complex


def static_offset(data, vdd):
    """The skew of fb against ref at the PFD at which the charge into vctrl a cycle is zero, positive when fb is late.

    The skews are read at the PFD's inputs, so the mismatch of the bench's own clock inverters drops out. The pump's
    400 MHz currents into vbp and vctrl at that skew come from the same two cycles as the zero.
    """
    time = data["time"]
    level = vdd / 2
    count = len(SKEWS)
    charges = slot_charges(time, data["i(vctrl)"], count, CLOCK_START)
    ref_edges, at_pfd = arrivals(time, data["v(ref)"], data["v(fb)"], level, count)
    for cycle in (LAGGING, LEADING):
        moved = at_pfd[cycle] - at_pfd[ALIGNED]
        if not 0.5 < moved / SKEWS[cycle] < 1.5:
            raise MismatchError(f"a {SKEWS[cycle] * 1e12:g} ps skew reached the PFD as {moved * 1e12:.2f} ps")

    # zero of the charge on its own side of the aligned cycle
    side = LAGGING
    offset = zero_skew(at_pfd[ALIGNED], charges[ALIGNED], at_pfd[LAGGING], charges[LAGGING])
    if offset < at_pfd[ALIGNED]:
        side = LEADING
        offset = zero_skew(at_pfd[ALIGNED], charges[ALIGNED], at_pfd[LEADING], charges[LEADING])
        if offset > at_pfd[ALIGNED]:
            raise MismatchError(f"the charge a cycle ({charges * 1e15} fC) has no zero on either side of zero skew")
    slope = (charges[side] - charges[ALIGNED]) / (at_pfd[side] - at_pfd[ALIGNED])
    weight = (offset - at_pfd[ALIGNED]) / (at_pfd[side] - at_pfd[ALIGNED])
    tones = {}
    for name in ("i(vprop)", "i(vctrl)"):
        found = slot_tones(time, data[name], count, CLOCK_START)
        tones[name] = complex(found[ALIGNED] + weight * (found[side] - found[ALIGNED]))

    # early as the lock detector samples it, late in each aligned cycle
    samples = ref_edges[list(EARLY_CYCLES)] + VERDICT_AT
    early = bool(np.any(np.interp(samples, time, data["v(early)"]) > level))
    try:
        after = ref_edges[ALIGNED] - 0.3 * T_REF
        up = fits.pulse_width(time, data["v(up)"], level, after)
        dn = fits.pulse_width(time, data["v(dn)"], level, after)
    except fits.FitError as error:
        raise MismatchError(f"no UP or DN pulse in the aligned cycle: {error}") from None
    return Static(float(offset), float(charges[ALIGNED]), float(at_pfd[ALIGNED]), early, up, dn, float(slope),
                  tones["i(vprop)"], tones["i(vctrl)"])


def window_margin(offset, up_first, dn_first):
    """How far the offset stays inside the lock window: UP comes first when fb is late."""
    return (up_first if offset >= 0 else dn_first) - abs(offset)


# spur

@dataclasses.dataclass
class Held:
    ripple: float
    current: float
    skew_error: float


def held_ripple(data, vdd, static):
    """vbp's 400 MHz ripple and the pump's 400 MHz current into vbp over SPUR_READ, with fb held at the offset."""
    time = data["time"]
    _, at_pfd = arrivals(time, data["v(ref)"], data["v(fb)"], vdd / 2, SPUR_CYCLES)
    if np.max(np.abs(at_pfd - static.offset)) > SPUR_OFFSET_TOLERANCE:
        raise MismatchError(f"fb reached the PFD at {np.round(at_pfd * 1e12, 2)} ps, not at the offset "
                            f"{static.offset * 1e12:.2f} ps")
    first, last = SPUR_READ
    charge = float(np.mean(slot_charges(time, data["i(vctrl)"], SPUR_CYCLES, CLOCK_START)[first:last]))
    skew_error = charge / static.slope
    if abs(skew_error) > SPUR_OFFSET_TOLERANCE:
        raise MismatchError(f"held at its offset the seed still moved {charge * 1e15:.4f} fC a cycle, "
                            f"{skew_error * 1e12:.2f} ps away from lock")
    current = float(np.mean(np.abs(slot_tones(time, data["i(vprop)"], SPUR_CYCLES, CLOCK_START)[first:last])))

    # the whole cycles read, the last point set exactly on the window's end
    start = CLOCK_START + (first - 0.3) * T_REF
    end = CLOCK_START + (last - 0.3) * T_REF
    inside = (time >= start - 0.01 * T_REF) & (time < end)
    vbp = np.asarray(data["v(vbp)"], dtype=float)
    try:
        ripple = measure.tone_amplitude(np.append(time[inside], end), np.append(vbp[inside], np.interp(end, time, vbp)),
                                        F_REF, last - first)
    except measure.MeasureError as error:
        raise MismatchError(f"no ripple on vbp: {error}") from None
    return Held(ripple, current, skew_error)


@dataclasses.dataclass
class Spur:
    vbp_ripple: float
    vctrl_ripple: float
    vbp_dbc: float
    vctrl_dbc: float

    @property
    def dbc(self):
        return max(self.vbp_dbc, self.vctrl_dbc)


def spur_of(vbp_current, vctrl_current, impedance, capacitor, gains):
    """Reference spur of a seed from its pump's 400 MHz currents, as the pump bench takes it from the ripple."""
    vbp = impedance * abs(vbp_current)
    vctrl = abs(vctrl_current) / (2 * math.pi * F_REF * capacitor)
    try:
        return Spur(vbp, vctrl, measure.spur_dbc(abs(gains.vbp), vbp, F_REF),
                    measure.spur_dbc(abs(gains.vctrl), vctrl, F_REF))
    except measure.MeasureError as error:
        raise MismatchError(f"no spur: {error}") from None


def worst_spur(estimates, checked, held):
    """The worst spur over the seeds, the held run's own reading standing for its seed where it reads higher."""
    spurs = dict(estimates)
    spurs[checked] = max(spurs[checked], held)
    try:
        return measure.worst(spurs, "max")
    except measure.MeasureError as error:
        raise MismatchError(f"no worst spur: {error}") from None


# ring gain

@dataclasses.dataclass
class Gains:
    vctrl: float
    vbp: float


def control_gain(points):
    """df/dvctrl between the two runs of the lock point's search that lie nearest the target frequency."""
    if len(points) < 2:
        raise MismatchError("the lock point's search made one run, so it gives no gain")
    (first, at_first), (second, at_second) = sorted(points, key=lambda point: abs(point[1].frequency - F_TARGET))[:2]
    if first == second or at_first.frequency == at_second.frequency:
        raise MismatchError("the search's two nearest runs do not move the ring, so they give no gain")
    return (at_first.frequency - at_second.frequency) / (first - second)


def probe_deck(where, band, vctrl):
    """The loop's oscillator run at the lock point, with vbp pulled down through the pump bench's probe."""
    stop = loop.RUN_AT + loop.SETTLE + loop.TREND
    text, save = loop.ring_deck(where, band=band, vctrl=vctrl, stop=stop)
    if text.count("\n.control\n") != 1:
        raise MismatchError("the oscillator deck has no single .control block to put the probe ahead of")
    probe = f"\n* vbp pulled down, for the ring's gain to vbp alone\nRprobe vbp 0 {{{PROBE}*rscale}}\n.control\n"
    return text.replace("\n.control\n", probe), save, stop


def vbp_gain(where, band, vctrl, at_lock):
    """df/dvbp from the probe run and the lock point's own run, over the same window."""
    text, save, stop = probe_deck(where, band, vctrl)
    data = loop.simulate(where, "vbp_probe", text, save)
    rises = measure.crossings(data["time"], data["v(out)"], where.corner.vdd / 2, "rise")
    late = rises[rises > stop - loop.TREND]
    if len(late) < 4:
        raise MismatchError(f"the probe run gave {len(late)} edges in its last {loop.TREND * 1e9:g} ns")
    frequency = (len(late) - 1) / (late[-1] - late[0])
    vbp = loop.mean_over(data["time"], data["v(vbp)"], stop - loop.TREND)
    if abs(vbp - at_lock.vbp) < 1e-3:
        raise MismatchError(f"the probe moved vbp by {(vbp - at_lock.vbp) * 1e3:.3f} mV, too little for a gain")
    return (frequency - at_lock.frequency) / (vbp - at_lock.vbp)


# bench

@dataclasses.dataclass
class LockPoint:
    band: int
    code: int
    vctrl: float
    frequency: float
    gains: Gains


def lock_point(where, report=print):
    """Band, pump code and vctrl for 6.4 GHz on the nominal transistor oscillator, as the loop bench finds them, and
    the ring's gains there."""
    tap = loop.preset_voltage(where)
    report(f"preset_tap_v = {tap:.5f}")
    band, at_tap = loop.choose_band(where, tap)
    points = loop.find_vctrl(where, band, tap, at_tap)
    vctrl, found = min(points, key=lambda point: abs(point[1].frequency - F_TARGET))
    code = loop.pump_code(N, band)
    gains = Gains(control_gain(points), vbp_gain(where, band, vctrl, found))
    report(f"band = {band}")
    report(f"pump_code = {code}")
    report(f"vctrl_lock_v = {vctrl:.5f}")
    report(f"f_lock_ghz = {found.frequency / 1e9:.5f}")
    report(f"kv_vctrl_ghz_per_v = {gains.vctrl / 1e9:.3f}")
    report(f"kv_vbp_ghz_per_v = {gains.vbp / 1e9:.3f}")
    return LockPoint(band, code, vctrl, found.frequency, gains)


def run_seed(where, seed, point, netlist, only=None):
    vdd = where.corner.vdd
    subckts, loose = netlist
    cells = Rewrite(subckts, seed, only, loose)
    body, stop, save = duty_body(vdd, point.band, point.vctrl)
    data = simulate(where, f"duty_s{seed}", f"outbuf duty, seed {seed}", cells, body, stop, save, DUTY_MAX_STEP)
    duty = duty_of(data["time"], data["v(out)"], vdd, RUN_AT + DUTY_SETTLE, DUTY_CYCLES)
    body, stop, save = offset_body(vdd, point.band, point.code, point.vctrl)
    data = simulate(where, f"offset_s{seed}", f"static phase offset, seed {seed}", cells, body, stop, save,
                    OFFSET_MAX_STEP)
    return duty, static_offset(data, vdd), cells.offsets


def hold_seed(where, seed, point, netlist, static, only=None):
    """The seed's PFD, pump and bias with fb at its own offset for SPUR_CYCLES cycles."""
    subckts, loose = netlist
    cells = Rewrite(subckts, seed, only, loose)
    skews = [static.offset - static.arrival] * SPUR_CYCLES
    body, stop, save = offset_body(where.corner.vdd, point.band, point.code, point.vctrl, skews)
    data = simulate(where, f"spur_s{seed}", f"held at the static offset, seed {seed}", cells, body, stop, save,
                    OFFSET_MAX_STEP)
    return held_ripple(data, where.corner.vdd, static)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def report_spread(name, unit, values):
    found = spread(values)
    print(f"{name}_min_{unit} = {found.least:.3f}")
    print(f"{name}_max_{unit} = {found.greatest:.3f}")
    print(f"{name}_mean_{unit} = {found.mean:.3f}")
    print(f"{name}_sigma_{unit} = {found.sigma:.3f}")
    print(f"{name}_min_seed = {found.least_seed}")
    print(f"{name}_max_seed = {found.greatest_seed}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.mismatch")
    parser.add_argument("--seeds", type=int, nargs="+", help="these seeds in place of the bench's (by hand only)")
    parser.add_argument("--only", nargs="+", metavar="PATH",
                        help="offsets only on devices under these instance paths, such as xoutbuf (by hand only)")
    args = parser.parse_args(argv)
    seeds = SEEDS if args.seeds is None else tuple(args.seeds)
    if NOMINAL in seeds or len(set(seeds)) != len(seeds) or len(seeds) < 2:
        raise MismatchError(f"the seeds must be two or more, distinct, and not the nominal {NOMINAL}")
    where = loop.setup(kind="mismatch")
    print(f"sigma_one_fin_mv = {SIGMA_ONE_FIN * 1e3:g}")
    print(f"seed_count = {len(seeds)}")
    print(f"seeds: {NOMINAL} (nominal), " + " ".join(str(seed) for seed in seeds))
    if args.only:
        print("offsets only under: " + " ".join(args.only))

    check_delvtrand(where)
    point = lock_point(where)
    reset, up_first, dn_first = fits.pfd_fit(where)
    print(f"pfd_reset_ps = {reset * 1e12:.2f}")
    print(f"lockwin_up_first_ps = {up_first * 1e12:.1f}")
    print(f"lockwin_dn_first_ps = {dn_first * 1e12:.1f}")
    netlist = library(where)

    capacitor = fits.loop_capacitor(pathlib.Path(where.netlist).read_text()) * fits.corner_parameter(where, "cscale")

    duties, offsets, margins, statics, early, pooled = {}, {}, {}, {}, 0, []
    for seed in (NOMINAL, *seeds):
        duty, static, drawn = run_seed(where, seed, point, netlist, args.only)
        statics[seed] = static
        print(f"duty_s{seed}_pct = {duty.duty_pct:.3f}")
        print(f"f_s{seed}_ghz = {duty.frequency / 1e9:.4f}")
        print(f"offset_s{seed}_ps = {static.offset * 1e12:.3f}")
        print(f"early_s{seed} = {int(static.early)}")
        print(f"up_pulse_s{seed}_ps = {static.up_pulse * 1e12:.2f}")
        print(f"dn_pulse_s{seed}_ps = {static.dn_pulse * 1e12:.2f}")
        print(f"vbp_current_s{seed}_ua = {abs(static.vbp_tone) * 1e6:.4f}", flush=True)
        if seed == NOMINAL:
            print(f"devices = {len(drawn)}")
            continue
        duties[seed] = duty.duty_pct
        offsets[seed] = static.offset * 1e12
        margins[seed] = window_margin(static.offset, up_first, dn_first) * 1e12
        early += static.early
        pooled += [offset.dvth * math.sqrt(offset.nfin) for offset in drawn.values() if offset.dvth]

    # vbp's impedance from the seed with the most 400 MHz current, held at its offset
    _, checked = measure.worst({seed: abs(statics[seed].vbp_tone) for seed in seeds}, "max")
    held = hold_seed(where, checked, point, netlist, statics[checked], args.only)
    impedance = held.ripple / held.current
    agreement = 20 * math.log10(abs(statics[checked].vbp_tone) / held.current)
    print(f"spur_check_seed = {checked}")
    print(f"spur_check_skew_error_ps = {held.skew_error * 1e12:.3f}")
    print(f"spur_check_ripple_vbp_mv = {held.ripple * 1e3:.4f}")
    print(f"spur_check_current_error_db = {agreement:.3f}")
    print(f"vbp_impedance_ohm = {impedance:.1f}")
    if abs(agreement) > SPUR_AGREEMENT_DB:
        raise MismatchError(f"seed {checked}'s 400 MHz current into vbp at its offset reads {agreement:.2f} dB off "
                            "from the two cycles of its offset run, so the other seeds' currents cannot be trusted")

    spurs = {}
    for seed in (NOMINAL, *seeds):
        found = spur_of(statics[seed].vbp_tone, statics[seed].vctrl_tone, impedance, capacitor, point.gains)
        print(f"ripple_vbp_s{seed}_mv = {found.vbp_ripple * 1e3:.4f}")
        print(f"ripple_vctrl_s{seed}_mv = {found.vctrl_ripple * 1e3:.6f}")
        print(f"spur_s{seed}_dbc = {found.dbc:.2f}")
        if seed != NOMINAL:
            spurs[seed] = found.dbc
    held_spur = measure.spur_dbc(abs(point.gains.vbp), held.ripple, F_REF)
    print(f"spur_check_dbc = {held_spur:.2f}")

    print(f"one_fin_rms_mv = {1e3 * math.sqrt(np.mean(np.square(pooled))) if pooled else 0.0:.3f}")
    report_spread("duty", "pct", duties)
    report_spread("offset", "ps", offsets)
    print(f"offset_abs_max_ps = {max(abs(value) for value in offsets.values()):.3f}")
    print(f"early_seeds = {early}")
    print(f"early_margin_min_ps = {min(margins.values()):.2f}")
    spur_max, spur_seed = worst_spur(spurs, checked, held_spur)
    print(f"spur_max_seed = {spur_seed}")
    print(f"spur_max_dbc = {spur_max:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MismatchError, loop.LoopError, spice.SimulationError, measure.MeasureError, wave.WaveError,
            corners.CornerError, fits.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
