"""Random-jitter estimate of the PLL from the ring's impulse sensitivity and the .noise of its blocks."""

import argparse
import dataclasses
import json
import math
import pathlib
import re
import resource
import sys

import numpy as np

from . import corners, loop, measure, spice, wave

F_REF = 400e6
N = 16
F_OUT = N * F_REF
BAND = (10e3, 200e6)
REFERENCE_FLOOR = -150.0  # dBc/Hz at 400 MHz, a clean on-die clock

# band and vctrl that give 6.4 GHz, for runs by hand
PRESETS = {"tt": (2, 0.216), "ss": (0, 0.205), "ff": (5, 0.212)}

# kicked transient
RUN_AT = 0.1e-9
DIVIDER_RELEASE = 2.0e-9
# The ring's bias settles with a time constant of about 1.5 ns at 125 C, so the kicks wait for it.
FIRST_KICK = 8e-9
MAX_STEP = 0.75e-12  # 208 steps a 6.4 GHz cycle
STEPS_PER_CYCLE = 200
KICK_RISE = 1e-12
KICK_FLAT = 2e-12
KICK_CYCLES = 4  # from kick to kick, plus an equal share of the cycle
SETTLE = 2.5  # cycles from a kick to its reading window
PERIOD_RUN = FIRST_KICK + 1e-9
STEADY = 5e-4  # largest change of the period between the two halves of its reading
# With ss devices at 0.735 V and -40 C the period still moved by 0.067% at 8 ns, so a ring that has not settled
# is read again every 16 periods later, and the kicks start that much later, up to 160 periods.
WAIT_PERIODS = 16
WAIT_BOUND = 160

# The ring's nodes hold only about 10 fC of charge swing (37 fF over 0.27 V at tt), and the tail node 2 fC, so the
# kicks stay well under a fC. A 1.5 fC kick moved an output node by 40 mV and an edge by 4.6 ps. A tail kick of
# 0.25 fC is an eighth of the tail's swing and its repeat a quarter: the step per unit charge grew by 11.6% from one
# size to the other with ss devices and the passives 20% low, and by 4.6% at ss. At 0.125 fC the growth halves
# (4.7% and 2.5%), as a second-order term does, and the steps of about 6 mrad still stand 17 to 25 times over the
# 0.23 to 0.34 mrad that the edges spread by between kicks.
KICKS = (("out", 0.25e-15, 16), ("tail", 0.125e-15, 12))
PAIRS = 4  # kicks of each node repeated at twice the charge, for the linearity check
HARMONICS = {"out": 4, "tail": 4}
LINEARITY_LIMIT = 0.05
STATES = 16

# device noise read-out
STAGE_HELD = ("in_p", "in_n", "out_p", "out_n", "vbp", "vbn", "vdd", "vss", "tail")
STAGE_CLASSES = {"load": ({"out_p", "vdd"}, "out_p"), "pair": ({"out_p", "tail"}, "out_p"),
                 "tail": ({"tail", "vss"}, "tail")}
STAGE_COPIES = {"load": 6, "pair": 6, "tail": 3}
LOW = 10e3
HIGH = 10e9

# pumps and bias
CODE = 3  # five units of integral current, about 47 uA at tt
PUMP_GRID = (1e3, 1e9, 10)
PUMP_WHITE = 100e6  # above the pump devices' flicker corner, below the poles of their nodes

# dividers and PFD
# The last stage of each block stands for every switching stage of a comparison: three in div2 and three in divm on
# the fb edge, two in each flip-flop on its set and its reset edge (8), and two inverters in each of UP and DN on both
# edges (8).
EDGE_STAGES = {"div2": ("div2", "q", "half", 3), "divm": ("divm", "fb", "fb", 3),
               "pfd_dff": ("pfd_dff", "q", "xpfd.q_up", 8), "driver": ("pfd", "up", "up", 8)}
CLOCK_EDGE = 10e-12
REF_EDGE = 20e-12

KIT = ("INVx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R")
RING = corners.ROOT / "spice" / "ring.sp"
PFD = corners.ROOT / "spice" / "pfd.sp"


class NoiseError(RuntimeError):
    pass


# netlist text

@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    rest: list


def subckt(text, name):
    """Ports and elements of the first definition of a subcircuit."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    ports = None
    elements = []
    for line in joined:
        words = line.split()
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            return ports, elements
        kind = words[0][0].upper()
        count = {"N": 4, "C": 2, "R": 2, "X": len(words) - 2}.get(kind)
        if count is None or len(words) < count + 2:
            raise NoiseError(f"subcircuit {name}: cannot read {line.strip()!r}")
        elements.append(Element(words[0], words[1:count + 1], words[count + 1:]))
    raise NoiseError(f"no subcircuit {name}" if ports is None else f"subcircuit {name} has no .ends")


def flatten(elements, prefix, nets, override=None):
    """Element lines of a subcircuit body placed at the top level, local nodes renamed with a prefix."""
    override = override or {}
    lines = []
    for element in elements:
        if element.name[0].upper() == "X":
            raise NoiseError(f"{element.name}: a flattened block must not hold subcircuits")
        nodes = [override.get((element.name, index), nets.get(node, node if node == "0" else f"{prefix}_{node}"))
                 for index, node in enumerate(element.nodes)]
        lines.append(" ".join([f"{element.name}_{prefix}", *nodes, *element.rest]))
    return lines


def branches(elements, held):
    """Devices joined through nodes that are not held, each group with the held nodes its channels reach."""
    devices = [element for element in elements if element.name[0].upper() == "N"]
    parent = {device.name: device.name for device in devices}

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name

    channels = {device.name: (device.nodes[0], device.nodes[2]) for device in devices}
    for node in {node for ends in channels.values() for node in ends} - set(held):
        members = [name for name, ends in channels.items() if node in ends]
        for name in members[1:]:
            parent[root(name)] = root(members[0])
    found = {}
    for device in devices:
        found.setdefault(root(device.name), []).append(device)
    return [(members, frozenset(node for device in members for node in channels[device.name] if node in held))
            for members in found.values()]


def instance(name, cell, ports, nets):
    """An instance line with each port's net looked up by port name."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NoiseError(f"{cell}: no net for port {', '.join(missing)}")
    return " ".join([name, *(nets[port] for port in ports), cell])


def code_nets(ports, code, vdd_net="vdd"):
    bits = sorted(port for port in ports if re.fullmatch(r"code\d", port))
    if code >= 2 ** len(bits):
        raise NoiseError(f"pump code {code} does not fit {len(bits)} code bits")
    return {port: vdd_net if (code >> int(port[4:])) & 1 else "0" for port in bits}


# runs

def library(where):
    """The cells, and the kit cells when the cell netlist lacks them."""
    text = where.netlist.read_text()
    missing = [cell for cell in KIT if not re.search(rf"(?mi)^\.subckt\s+{cell}\b", text)]
    return text, spice.kit_cells(missing) if missing else ""


def wrap(where, body, control, title, kit=""):
    lines = [f"* baize-clock noise: {title}", f'.include "{where.header}"', f'.include "{where.netlist}"']
    lines += [f'.include "{path}"' for path in (RING, PFD)]
    if kit:
        lines.append(kit)
    return "\n".join(lines + body + [".control", *control, "quit", ".endc", ".end"]) + "\n"


class Clock:
    """CPU seconds of the ngspice runs of one estimate."""

    def __init__(self):
        self.seconds = {}

    def run(self, name, text, folder, minutes=20):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return spice.run(text, folder, name, minutes=minutes)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
            self.seconds[name] = self.seconds.get(name, 0.0) + spent


def read_spectrum(path):
    """Frequency and density columns of a wrdata file of one noise analysis."""
    data = wave.read(path, ["density"])
    frequency, density = data["time"], data["density"]
    if np.any(frequency <= 0) or np.any(density < 0):
        raise NoiseError(f"{path}: a noise spectrum needs positive frequencies and densities")
    return frequency, density


class NoiseRuns:
    """Noise analyses of one deck, each written to its own file."""

    def __init__(self, grid=f"dec 1 {LOW:g} {HIGH:g}"):
        self.grid = grid
        self.control = []
        self.files = {}

    def add(self, key, output, source):
        count = len(self.files) + 1
        name = f"noise_{count}.txt"
        self.files[key] = name
        self.control += [f"noise {output} {source} {self.grid}", f"setplot noise{2 * count - 1}",
                         f"wrdata {name} onoise_spectrum"]

    def read(self, folder):
        return {key: read_spectrum(pathlib.Path(folder) / name) for key, name in self.files.items()}


# impulse sensitivity

@dataclasses.dataclass
class Kick:
    node: str
    charge: float
    start: float

    @property
    def middle(self):
        return self.start + KICK_RISE + KICK_FLAT / 2


def schedule(period, blocks=KICKS, pairs=PAIRS, first=FIRST_KICK, cycles=KICK_CYCLES):
    """Kicks that step through the cycle in equal parts for each node, some repeated at twice the charge.

    A repeat comes a whole number of cycles after its kick, so it lands at the same phase but for the step that the
    kick itself made.
    """
    kicks = []
    start = first
    for node, charge, count in blocks:
        for index in range(count):
            kicks.append(Kick(node, charge, start))
            if index % (count // pairs) == 0:
                start += cycles * period
                kicks.append(Kick(node, 2 * charge, start))
            start += (cycles + 1 / count) * period
    return kicks


def kick_source(name, node, kicks):
    """One current source with a trapezoid pulse for each of a node's kicks."""
    points = ["0 0"]
    for kick in kicks:
        level = kick.charge / (KICK_FLAT + KICK_RISE)
        edges = np.cumsum([kick.start, KICK_RISE, KICK_FLAT, KICK_RISE])
        points += [f"{edges[0]:.12g} 0", f"{edges[1]:.12g} {level:.6g}", f"{edges[2]:.12g} {level:.6g}",
                   f"{edges[3]:.12g} 0"]
    lines = [f"{name} 0 {node} pwl("]
    for index in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[index:index + 6]))
    lines[-1] += ")"
    return lines


def both_crossings(time, value):
    rises = measure.crossings(time, value, 0.0, "rise")
    falls = measure.crossings(time, value, 0.0, "fall")
    return rises, falls


def phase_steps(time, kicked, quiet, kicks, period, settle=SETTLE):
    """Each kick's phase step in radians (positive: edges earlier) and its phase in the cycle.

    The kicked and the quiet oscillator are differential outputs on one time grid. A step is the mean edge delay
    of the kicked one against the quiet one over the window from settle cycles after the kick to the next kick, less
    the same over the window before.
    """
    time = np.asarray(time, dtype=float)
    starts = np.array([kick.start for kick in kicks])
    if starts.size == 0 or np.any(np.diff(starts) <= settle * period):
        raise NoiseError("kicks must be given in time order, each more than the settling time after the last")
    delays, at = [], []
    for quiet_edges, kicked_edges in zip(both_crossings(time, quiet), both_crossings(time, kicked)):
        count = min(quiet_edges.size, kicked_edges.size)
        if count < 2:
            raise NoiseError("the oscillator gave too few zero crossings")
        # Both start alike, so the edges pair by their count and no step needs to stay under half a period.
        if abs(kicked_edges[0] - quiet_edges[0]) > 0.01 * period:
            raise NoiseError("the kicked and quiet oscillators do not start together")
        delays.append(kicked_edges[:count] - quiet_edges[:count])
        at.append(quiet_edges[:count])
    delays, at = np.concatenate(delays), np.concatenate(at)
    order = np.argsort(at)
    delays, at = delays[order], at[order]

    windows = []
    for index in range(len(starts) + 1):
        low = starts[0] - settle * period if index == 0 else starts[index - 1] + settle * period
        high = starts[index] if index < len(starts) else time[-1]
        inside = delays[(at >= low) & (at < high)]
        if inside.size < 2:
            raise NoiseError(f"window {index} ({low * 1e9:.3f} to {high * 1e9:.3f} ns) holds {inside.size} crossings")
        windows.append(inside)
    means = np.array([window.mean() for window in windows])
    steps = -2 * np.pi * np.diff(means) / period
    spread = max(np.ptp(window) for window in windows[1:]) * 2 * np.pi / period

    # The kicked oscillator carries every earlier step, so a kick's phase is read on its own edges, and the cycle
    # length on the quiet one's.
    quiet_rises = both_crossings(time, quiet)[0]
    kicked_rises = both_crossings(time, kicked)[0]
    phases = []
    for kick in kicks:
        before = np.searchsorted(kicked_rises, kick.middle) - 1
        after = np.searchsorted(quiet_rises, kicked_rises[before]) if before >= 0 else -1
        if before < 0 or not 0 < after < quiet_rises.size:
            raise NoiseError(f"the kick at {kick.start * 1e9:.3f} ns has no whole cycle around it")
        cycle = quiet_rises[after] - quiet_rises[after - 1]
        phases.append(2 * np.pi * (kick.middle - kicked_rises[before]) / cycle)
    return np.array(phases), steps, spread


def fourier(phase, harmonics):
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    return np.column_stack(columns)


@dataclasses.dataclass
class Isf:
    """Phase per unit charge into a node class (rad/C) as a Fourier series, and the node's charge swing."""
    coefficients: np.ndarray
    q_max: float

    @classmethod
    def fit(cls, phase, sensitivity, harmonics, q_max=1.0):
        phase, sensitivity = np.asarray(phase, dtype=float), np.asarray(sensitivity, dtype=float)
        if phase.shape != sensitivity.shape or phase.size <= 2 * harmonics + 1 or not np.all(np.isfinite(sensitivity)):
            raise NoiseError(f"{phase.size} points cannot fit {harmonics} harmonics")
        return cls(np.linalg.lstsq(fourier(phase, harmonics), sensitivity, rcond=None)[0], q_max)

    def sensitivity(self, phase):
        return fourier(np.asarray(phase, dtype=float), (len(self.coefficients) - 1) // 2) @ self.coefficients

    def slope(self, phase):
        phase = np.asarray(phase, dtype=float)
        found = np.zeros_like(phase)
        for order in range(1, (len(self.coefficients) - 1) // 2 + 1):
            cosine, sine = self.coefficients[2 * order - 1], self.coefficients[2 * order]
            found += order * (sine * np.cos(order * phase) - cosine * np.sin(order * phase))
        return found

    @property
    def gamma_dc(self):
        return self.coefficients[0] * self.q_max

    @property
    def gamma_rms(self):
        return math.sqrt(self.coefficients[0] ** 2 + np.sum(self.coefficients[1:] ** 2) / 2) * self.q_max


def linearity(phase, sensitivity, charges, isf):
    """Relative difference of the sensitivity from each repeated kick against the kick before it.

    The two phases differ by the first kick's own step, which the fitted ISF's slope takes out.
    """
    phase, sensitivity, charges = (np.asarray(value, dtype=float) for value in (phase, sensitivity, charges))
    repeats = np.flatnonzero(charges[1:] > 1.5 * charges[:-1]) + 1
    if repeats.size == 0:
        raise NoiseError("no kick is repeated at a larger charge")
    apart = np.mod(phase[repeats] - phase[repeats - 1] + np.pi, 2 * np.pi) - np.pi
    small = sensitivity[repeats - 1] + isf.slope(phase[repeats - 1]) * apart
    return float(np.sum(sensitivity[repeats] * small) / np.sum(small ** 2) - 1)


def largest_gap(phase):
    ordered = np.sort(np.mod(phase, 2 * np.pi))
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 2 * np.pi]]))))


# ring deck

def oscillator(prefix, vctrl, vdd):
    """Bias, ring, output buffer, div2 and the kit buffer load, as the loop sees the oscillator."""
    p = prefix
    return [f"* {p} oscillator", f"V{p}_ctrl {p}_ctrl_source 0 {vctrl:.6g}", f"R{p}_ctrl {p}_ctrl_source {p}_vctrl 1k",
            f"C{p}_ctrl {p}_vctrl 0 1p", f"x{p}_bias {p}_vctrl {p}_vbp {p}_vbn vdd 0 bias",
            f"x{p}_ring {p}_ring_p {p}_ring_n {p}_vbp {p}_vbn band0 band1 band2 run vdd 0 ring",
            f"x{p}_outbuf {p}_ring_p {p}_ring_n run {p}_out vdd 0 outbuf", f"x{p}_div2 {p}_out divrst {p}_half vdd 0 div2",
            f"x{p}_load 0 vdd_aux {p}_out {p}_out_load BUFx4_ASAP7_75t_R", f"C{p}_wire {p}_out 0 5f",
            f"C{p}_load {p}_out_load 0 1f", f"C{p}_half {p}_half 0 0.5f"]


@dataclasses.dataclass
class StageNets:
    """Nets of the first ring stage's ports and tail in a deck where the ring is instance xPREFIX_ring."""
    nets: dict

    @classmethod
    def find(cls, ring_text):
        ports, elements = subckt(ring_text, "ring")
        stages = [element for element in elements if element.name[0].upper() == "X" and element.rest == ["delay_cell"]]
        if not stages:
            raise NoiseError("the ring has no delay_cell instance")
        stage = stages[0]
        cell_ports = ["in_p", "in_n", "out_p", "out_n", "vbp", "vbn", "vdd", "vss"]
        if len(stage.nodes) != len(cell_ports):
            raise NoiseError(f"{stage.name}: expected {len(cell_ports)} delay_cell ports")
        nets = dict(zip(cell_ports, stage.nodes))
        top = {"out_p": "ring_p", "out_n": "ring_n", "vbp": "vbp", "vbn": "vbn"}
        found = {}
        for port, net in nets.items():
            if port in ("vdd", "vss"):
                continue
            found[port] = f"{{p}}_{top[net]}" if net in top and net in ports else f"x{{p}}_ring.{net}"
        found["tail"] = f"x{{p}}_ring.{stage.name.lower()}.tail"
        return cls(found)

    def vector(self, port, prefix):
        return f"v({self.nets[port].format(p=prefix)})"

    def node(self, port, prefix):
        return self.nets[port].format(p=prefix)


def isf_deck(where, *, band, vctrl, kicks, stop, stage):
    """The kicked oscillator and its quiet twin on one time grid, or the quiet one alone when there are no kicks."""
    vdd = where.corner.vdd
    # minbreak: the kicks' many breakpoints once stopped a run with "Timestep too small" at a kick's start
    body = [".options method=trap rshunt=1e10 minbreak=1f chgtol=1e-18", "", "* supplies and controls", "Vsupply vdd 0 {vdd}",
            "Vauxiliary vdd_aux 0 {vdd}"]
    body += [f"Vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(3)]
    body += [f"Vrun run 0 pwl(0 0 {RUN_AT:g} 0 {RUN_AT + 20e-12:g} {vdd:g})",
             f"Vdivrst divrst 0 pwl(0 {vdd:g} {DIVIDER_RELEASE:g} {vdd:g} {DIVIDER_RELEASE + 20e-12:g} 0)", ""]
    body += oscillator("quiet", vctrl, vdd)
    save = ["v(quiet_ring_p)", "v(quiet_ring_n)"]
    if kicks:
        body += [""] + oscillator("kicked", vctrl, vdd) + ["", "* kicks"]
        for node in ("out", "tail"):
            chosen = [kick for kick in kicks if kick.node == node]
            if chosen:
                body += kick_source(f"Ikick_{node}", stage.node("out_p" if node == "out" else "tail", "kicked"), chosen)
        save += ["v(kicked_ring_p)", "v(kicked_ring_n)", stage.vector("out_p", "kicked"), stage.vector("tail", "kicked")]
        save += [stage.vector(port, "quiet") for port in ("in_p", "in_n", "out_p", "out_n", "vbp", "vbn", "tail")]
    save = list(dict.fromkeys(save))
    control = ["save " + " ".join(save), f"tran 0.5p {stop:g} 0 {MAX_STEP:g}", "set wr_vecnames", "set wr_singlescale",
               "wrdata waves.txt " + " ".join(save)]
    return body, control, save


@dataclasses.dataclass
class StageState:
    phase: float
    voltages: dict


@dataclasses.dataclass
class KickResult:
    period: float
    isf: dict
    linearity: dict
    residual: dict
    spread: float
    states: list
    kicks: list
    waited: int = 0


def period_change(rises):
    """Mean period of a run of rising edges, and its change from the first to the second half of the run."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < 8:
        raise NoiseError(f"the ring gave {rises.size} rising edges in the last 3 ns of its period run, so it does not oscillate")
    half = rises.size // 2
    first = (rises[half] - rises[0]) / half
    second = (rises[-1] - rises[half]) / (rises.size - 1 - half)
    return (rises[-1] - rises[0]) / (rises.size - 1), (second - first) / first


def reading(rises, first):
    """The rising edges that a period reading for a first kick at `first` takes: 2 ns before it to 1 ns after."""
    rises = np.asarray(rises, dtype=float)
    return rises[(rises > first - 2e-9) & (rises <= first + 1e-9)]


def settled_start(rises, stop, first=FIRST_KICK, limit=STEADY, wait=WAIT_PERIODS, bound=WAIT_BOUND):
    """The first kick's time once the ring's period holds still over its reading, and the period there.

    While the period moves, the first kick goes wait periods later, up to bound periods, on a run that stops at
    stop. Returns the time, the period and the periods waited.
    """
    nominal, change = period_change(reading(rises, first))
    for waited in range(0, bound + 1, wait):
        start = first + waited * nominal
        if start + 1e-9 > stop:
            raise NoiseError(f"the period run stops at {stop * 1e9:.2f} ns, before its reading {waited} periods on")
        period, change = period_change(reading(rises, start))
        if abs(change) <= limit:
            return start, period, waited
    raise NoiseError(f"the ring's period still moves by {change * 100:.3f}% {bound} periods after the first kick's place")


def period_run(where, clock, name, *, band, vctrl, stop, stage, kit):
    body, control, save = isf_deck(where, band=band, vctrl=vctrl, kicks=[], stop=stop, stage=stage)
    folder = where.folder / name
    clock.run(name, wrap(where, body, control, f"ring period, band {band}, vctrl {vctrl:g} V", kit), folder)
    data = wave.read(folder / "waves.txt", save)
    return both_crossings(data["time"], data["v(quiet_ring_p)"] - data["v(quiet_ring_n)"])[0]


def kicked_ring(where, clock, *, band, vctrl):
    """The ISF of a ring output node and a tail node, and the first stage's bias points over one cycle."""
    stage = StageNets.find(RING.read_text())
    kit = library(where)[1]

    # Kicks are placed from the ring's own period. With the nominal one, 0.4% off at tt, 28 kicks fell on five phases.
    rises = period_run(where, clock, "period", band=band, vctrl=vctrl, stop=PERIOD_RUN, stage=stage, kit=kit)
    period, change = period_change(reading(rises, FIRST_KICK))
    first, waited = FIRST_KICK, 0
    if abs(change) > STEADY:
        # a longer run of the same deck, read on until the period holds
        stop = PERIOD_RUN + 1.05 * WAIT_BOUND * period
        rises = period_run(where, clock, "period_wait", band=band, vctrl=vctrl, stop=stop, stage=stage, kit=kit)
        first, period, waited = settled_start(rises, stop)

    kicks = schedule(period, first=first)
    stop = kicks[-1].start + (KICK_CYCLES + 1) * period
    body, control, save = isf_deck(where, band=band, vctrl=vctrl, kicks=kicks, stop=stop, stage=stage)
    folder = where.folder / "isf"
    clock.run("isf", wrap(where, body, control, f"kicked ring, band {band}, vctrl {vctrl:g} V", kit), folder, minutes=30)
    return dataclasses.replace(analyse_kicks(wave.read(folder / "waves.txt", save), kicks, stage), waited=waited)


def analyse_kicks(data, kicks, stage):
    time = data["time"]
    kicked = data["v(kicked_ring_p)"] - data["v(kicked_ring_n)"]
    quiet = data["v(quiet_ring_p)"] - data["v(quiet_ring_n)"]

    rises = both_crossings(time, quiet)[0]
    rises = rises[rises > kicks[0].start]
    if rises.size < 10:
        raise NoiseError("the quiet ring does not oscillate")
    period = float(np.median(np.diff(rises)))
    if period / MAX_STEP < STEPS_PER_CYCLE:
        raise NoiseError(f"the ring's period of {period * 1e12:.1f} ps gets under {STEPS_PER_CYCLE} steps "
                         f"of {MAX_STEP * 1e12:g} ps")
    phases, steps, spread = phase_steps(time, kicked, quiet, kicks, period)

    # charge swing of each node class, from the voltage step of each kick
    isf, linear, residual = {}, {}, {}
    for node, port in (("out", "out_p"), ("tail", "tail")):
        chosen = np.array([kick.node == node for kick in kicks])
        charges = np.array([kick.charge for kick in kicks])[chosen]
        difference = data[stage.vector(port, "kicked")] - data[stage.vector(port, "quiet")]
        capacitance = []
        for kick in (kick for kick in kicks if kick.node == node):
            end = kick.start + 2 * KICK_RISE + KICK_FLAT
            jump = np.interp(end, time, difference) - np.interp(kick.start, time, difference)
            capacitance.append(kick.charge / jump)
        quiet_node = data[stage.vector(port, "quiet")][time > time[-1] - 2 * period]
        q_max = float(np.median(capacitance)) * float(np.ptp(quiet_node))
        if not q_max > 0:
            raise NoiseError(f"the {node} node's charge swing came out {q_max:g} C")
        sensitivity = steps[chosen] / charges
        count = np.count_nonzero(charges == charges.min())
        if largest_gap(phases[chosen]) > 3 * 2 * np.pi / count:
            raise NoiseError(f"the {node} kicks leave a gap of {largest_gap(phases[chosen]):.2f} rad in the cycle")
        isf[node] = Isf.fit(phases[chosen], sensitivity, HARMONICS[node], q_max)
        error = sensitivity - isf[node].sensitivity(phases[chosen])
        residual[node] = float(np.sqrt(np.mean(error ** 2) / np.mean(sensitivity ** 2)))
        linear[node] = linearity(phases[chosen], sensitivity, charges, isf[node])
        if abs(linear[node]) > LINEARITY_LIMIT:
            raise NoiseError(f"the {node} kicks are not linear: the two sizes differ by {linear[node] * 100:.1f}%")

    # bias points over the last whole cycle
    last = rises[rises < time[-1] - period][-1]
    states = []
    for index in range(STATES):
        moment = last + period * index / STATES
        voltages = {port: float(np.interp(moment, time, data[stage.vector(port, "quiet")]))
                    for port in ("in_p", "in_n", "out_p", "out_n", "vbp", "vbn", "tail")}
        states.append(StageState(2 * np.pi * index / STATES, voltages))
    return KickResult(period, isf, linear, residual, spread, states, kicks)


# device noise of the ring

def stage_noise(where, clock, states):
    """White and flicker noise currents of each device group of the first stage at each bias point.

    Every port and the tail are held by sources at the state's voltages, so each group's current into its probe is
    its own noise current. Returns {group: (class, white A^2/Hz, flicker A^2) for each state}.
    """
    elements = subckt(where.netlist.read_text(), "delay_cell")[1]
    nodes = {node for element in elements for node in element.nodes}
    if "tail" not in nodes:
        raise NoiseError("delay_cell has no tail node")
    groups = []
    for members, ends in branches(elements, STAGE_HELD):
        for kind, (wanted, sense) in STAGE_CLASSES.items():
            if ends == frozenset(wanted):
                groups.append((f"{kind}{len([group for group in groups if group[1] == kind])}", kind, members, sense))
    for kind in STAGE_CLASSES:
        if not any(group[1] == kind for group in groups):
            raise NoiseError(f"delay_cell has no {kind} device group")

    vdd = where.corner.vdd
    body = [".options sparse rshunt=1e12", "Vsupply vdd 0 {vdd}"]
    runs = NoiseRuns()
    for index, state in enumerate(states):
        prefix = f"s{index}"
        nets = {port: f"{prefix}_{port}" for port in STAGE_HELD if port not in ("vdd", "vss")} | {"vdd": "vdd", "vss": "0"}
        override = {}
        body.append(f"* bias point {index}")
        for name, kind, members, sense in groups:
            probe = f"{prefix}_probe_{name}"
            for device in members:
                for terminal in (0, 2):
                    if device.nodes[terminal] == sense:
                        override[(device.name, terminal)] = probe
            body += [f"Vprobe_{name}_{prefix} {probe} {nets[sense]} 0",
                     f"Hsense_{name}_{prefix} {prefix}_sense_{name} 0 Vprobe_{name}_{prefix} 1"]
            runs.add((index, name), f"v({prefix}_sense_{name})", f"Vhold_vbp_{prefix}")
        body += [f"Vhold_{port}_{prefix} {nets[port]} 0 dc {state.voltages[port]:.6g} ac 1"
                 for port in nets if port not in ("vdd", "vss")]
        body += flatten(elements, prefix, nets, override)
    text = wrap(where, body, runs.control, "ring stage at its bias points")
    folder = where.folder / "stage"
    clock.run("stage", text, folder)
    spectra = runs.read(folder)
    found = {}
    for name, kind, _, _ in groups:
        white, flicker = [], []
        for index in range(len(states)):
            frequency, density = spectra[(index, name)]
            power = density ** 2
            white.append(power[-1])
            flicker.append(max(power[0] - power[-1], 0.0) * frequency[0])
        found[name] = (kind, np.array(white), np.array(flicker))
    return found


@dataclasses.dataclass
class RingNoise:
    """Free-running phase noise of the ring, S_phi(f) = (white + flicker/f)/f^2 single-sided in rad^2/Hz."""
    frequency: float
    white: float
    flicker: float
    kicks: KickResult = None
    groups: dict = dataclasses.field(default_factory=dict)

    def phase_noise(self, offset):
        offset = np.asarray(offset, dtype=float)
        return (self.white + self.flicker / offset) / offset ** 2

    def l_dbc(self, offset):
        return 10 * np.log10(self.phase_noise(offset) / 2)

    @property
    def corner(self):
        return self.flicker / self.white


def hajimiri_white(gamma_rms, noise, q_max, offset):
    """L(offset) in dBc/Hz of one node with a stationary white noise current (single-sided A^2/Hz)."""
    if q_max <= 0 or offset <= 0 or noise < 0:
        raise NoiseError("q_max and the offset must be positive and the noise not negative")
    return 10 * math.log10(gamma_rms ** 2 * noise / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2))


def weighted(sensitivity, white, flicker, copies=1):
    """The white and flicker coefficients of S_phi from one cyclostationary source sampled at phases over a cycle.

    The white part weights the noise by the ISF squared at each phase. The flicker part, which is slow against the
    cycle, moves the phase through the mean over the cycle of the ISF times the noise amplitude.
    """
    sensitivity, white, flicker = (np.asarray(value, dtype=float) for value in (sensitivity, white, flicker))
    if not sensitivity.shape == white.shape == flicker.shape or sensitivity.size == 0:
        raise NoiseError("ISF and noise must be sampled at the same phases")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(sensitivity)):
        raise NoiseError("noise densities must not be negative and the ISF must be finite")
    scale = copies / (2 * np.pi) ** 2
    return scale * np.mean(sensitivity ** 2 * white), scale * np.mean(sensitivity * np.sqrt(flicker)) ** 2


def ring_noise(where, clock, *, band, vctrl):
    kicks = kicked_ring(where, clock, band=band, vctrl=vctrl)
    groups = stage_noise(where, clock, kicks.states)
    phase = np.array([state.phase for state in kicks.states])
    out, tail = (kicks.isf[node].sensitivity(phase) for node in ("out", "tail"))
    # A pair device's current leaves the output and enters the tail.
    weight = {"load": out, "pair": tail - out, "tail": tail}
    white = flicker = 0.0
    for kind, white_noise, flicker_noise in groups.values():
        parts = weighted(weight[kind], white_noise, flicker_noise, STAGE_COPIES[kind])
        white, flicker = white + parts[0], flicker + parts[1]
    return RingNoise(1 / kicks.period, white, flicker, kicks, groups)


def stationary_l(ring, offset):
    """L(offset) from Hajimiri's form with each group's noise averaged over the cycle, for comparison.

    A pair device is taken at the output node alone.
    """
    total = 0.0
    for kind, white, _ in ring.groups.values():
        isf = ring.kicks.isf["tail" if kind == "tail" else "out"]
        total += STAGE_COPIES[kind] * 10 ** (hajimiri_white(isf.gamma_rms, float(np.mean(white)), isf.q_max, offset) / 10)
    return 10 * math.log10(total)


# pumps and bias

@dataclasses.dataclass
class PumpBiasNoise:
    """Noise currents into vctrl and vbp (A^2/Hz), and the bias's frequency noise (Hz^2/Hz), on a log grid."""
    frequency: np.ndarray
    vctrl: np.ndarray
    vbp: np.ndarray
    bias: np.ndarray
    figures: dict = dataclasses.field(default_factory=dict)

    def at(self, frequency):
        return tuple(loglog(self.frequency, values, frequency) for values in (self.vctrl, self.vbp, self.bias))


def loglog(x, y, at):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if np.any(y <= 0):
        return np.interp(np.log(at), np.log(x), y)
    return np.exp(np.interp(np.log(at), np.log(x), np.log(y)))


def duty_weighted(frequency, off, on, duty, white_at=PUMP_WHITE):
    """Pump noise over a reference cycle from its off state and its on state during the reset pulse.

    White noise gated for a share d of the time keeps d of its power. Flicker noise is slow against the pulse, so it
    comes through as d times its amplitude, d^2 of its power.
    """
    on, off = np.asarray(on, dtype=float), np.asarray(off, dtype=float)
    if not 0 <= duty <= 1:
        raise NoiseError(f"duty {duty:g} is not a share of the cycle")
    white = loglog(frequency, on, white_at)
    return (1 - duty) * off + duty * white + duty ** 2 * np.clip(on - white, 0, None)


def vbn_gain(kc, kp, vbp_slope, vbn_slope):
    """The ring's gain to vbn alone from its gain through vctrl, its gain to vbp alone and the bias's slopes."""
    if vbn_slope == 0:
        raise NoiseError("vbn does not move with vctrl")
    return (kc - kp * vbp_slope) / vbn_slope


def pump_bias_noise(where, clock, *, band, vctrl, code, reset_pulse, kp, kn=None, kc=None):
    """Noise of the pump into vctrl and vbp in lock, and of the bias at vbp and vbn through the ring's gains.

    kp and kn are the ring's signed gains (Hz/V) to vbp alone and to vbn alone. Without kn, it is found from the gain
    kc through vctrl and the bias's own slopes.
    """
    if kn is None and kc is None:
        raise NoiseError("give the ring's gain to vbn, or its gain through vctrl")
    netlist = where.netlist.read_text()
    pump_ports = subckt(netlist, "pump")[0]
    vdd = where.corner.vdd
    body = [".options sparse rshunt=1e10", "Vsupply vdd 0 {vdd}", f"Vctrl vctrl 0 dc {vctrl:.6g} ac 1"]
    body += [f"Vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(3)] + [f"Vrun run 0 {vdd:g}"]

    # bias with the ring as its load
    body += ["* bias", "xbias vctrl vbp vbn vdd 0 bias", "xring ring_p ring_n vbp vbn band0 band1 band2 run vdd 0 ring"]

    # pump on its own bias, switches from sources
    body += ["* pump", "xpump_bias vctrl pump_vbp pump_vbn vdd 0 bias",
             "Vup up 0 0", f"Vup_b up_b 0 {vdd:g}", "Vdn dn 0 0", f"Vdn_b dn_b 0 {vdd:g}", "Visolate isolate 0 0",
             "Vprobe_ctrl pump_ctrl vctrl 0", "Vprobe_bp pump_prop pump_vbp 0",
             "Hsense_ctrl sense_ctrl 0 Vprobe_ctrl 1", "Hsense_bp sense_bp 0 Vprobe_bp 1"]
    nets = {"up": "up", "up_b": "up_b", "dn": "dn", "dn_b": "dn_b", "vbn": "pump_vbn", "vctrl": "pump_ctrl",
            "vbp": "pump_prop", "isolate": "isolate", "vdd": "vdd", "vss": "0"} | code_nets(pump_ports, code)
    body.append(instance("xpump", "pump", pump_ports, nets))

    # switches off, then both on as during the reset pulse
    runs = NoiseRuns(f"dec {PUMP_GRID[2]} {PUMP_GRID[0]:g} {PUMP_GRID[1]:g}")
    # The tails take vbn through the ring's run gate into a net that holds only gates, so below its pole the gate's
    # channel noise reaches them in full. That net is the one read.
    runs.control = ["op", "let vbp_v = v(vbp)", "let vbn_v = v(xring.vbn_ring)", "print vbp_v vbn_v"]
    runs.add("vbp", "v(vbp)", "Vctrl")
    runs.add("vbn", "v(xring.vbn_ring)", "Vctrl")
    runs.add("difference", "v(vbp, xring.vbn_ring)", "Vctrl")
    runs.add("off_ctrl", "v(sense_ctrl)", "Vctrl")
    runs.add("off_bp", "v(sense_bp)", "Vctrl")
    runs.control += [f"alter Vup dc = {vdd:g}", "alter Vup_b dc = 0", f"alter Vdn dc = {vdd:g}", "alter Vdn_b dc = 0"]
    runs.add("on_ctrl", "v(sense_ctrl)", "Vctrl")
    runs.add("on_bp", "v(sense_bp)", "Vctrl")

    # pump currents, UP alone and DN alone
    runs.control += ["alter Vdn dc = 0", f"alter Vdn_b dc = {vdd:g}", "op",
                     "let up_int_ua = 1e6 * abs(i(Vprobe_ctrl))", "let up_prop_ua = 1e6 * abs(i(Vprobe_bp))",
                     "print up_int_ua up_prop_ua",
                     "alter Vup dc = 0", f"alter Vup_b dc = {vdd:g}", f"alter Vdn dc = {vdd:g}", "alter Vdn_b dc = 0", "op",
                     "let dn_int_ua = 1e6 * abs(i(Vprobe_ctrl))", "let dn_prop_ua = 1e6 * abs(i(Vprobe_bp))",
                     "print dn_int_ua dn_prop_ua"]

    # bias slopes
    step = 5e-3
    runs.control += [f"alter Vctrl dc = {vctrl + step:.6g}", "op", "let vbp_up = v(vbp)", "let vbn_up = v(xring.vbn_ring)",
                     "print vbp_up vbn_up"]
    folder = where.folder / "pump"
    log = clock.run("pump", wrap(where, body, runs.control, f"pumps and bias at vctrl {vctrl:g} V"), folder)
    spectra = runs.read(folder)
    figures = spice.figures(log)
    wanted = ("vbp_v", "vbn_v", "up_int_ua", "up_prop_ua", "dn_int_ua", "dn_prop_ua", "vbp_up", "vbn_up")
    if absent := [name for name in wanted if name not in figures]:
        raise NoiseError(f"the pump and bias run printed no {', '.join(absent)}")
    frequency = spectra["vbp"][0]
    if any(not np.array_equal(value[0], frequency) for value in spectra.values()):
        raise NoiseError("the pump and bias spectra are not on one grid")
    power = {key: value[1] ** 2 for key, value in spectra.items()}

    figures["vbp_slope"] = (figures["vbp_up"] - figures["vbp_v"]) / step
    figures["vbn_slope"] = (figures["vbn_up"] - figures["vbn_v"]) / step
    figures["kn"] = vbn_gain(kc, kp, figures["vbp_slope"], figures["vbn_slope"]) if kn is None else kn
    figures["duty"] = reset_pulse * F_REF

    # vbp and vbn come from one amplifier, so their cross term is kept
    cross = (power["vbp"] + power["vbn"] - power["difference"]) / 2
    bias = kp ** 2 * power["vbp"] + figures["kn"] ** 2 * power["vbn"] + 2 * kp * figures["kn"] * cross
    vctrl_noise = duty_weighted(frequency, power["off_ctrl"], power["on_ctrl"], figures["duty"])
    vbp_noise = duty_weighted(frequency, power["off_bp"], power["on_bp"], figures["duty"])
    return PumpBiasNoise(frequency, vctrl_noise, vbp_noise, np.clip(bias, 0, None), figures)


# dividers and PFD

@dataclasses.dataclass
class EdgeNoise:
    """Timing noise at the PFD input, S_t(f) = white + flicker/f in s^2/Hz."""
    white: float
    flicker: float
    reset_pulse: float
    figures: dict = dataclasses.field(default_factory=dict)

    def timing(self, frequency):
        return self.white + self.flicker / np.asarray(frequency, dtype=float)


def edge_jitter(white, flicker, current, edge_time, f_ref=F_REF):
    """White and flicker parts of S_t for one switching stage.

    Over its edge the stage's current I moves the output, and a noise current adds charge at the same node, so the
    edge moves by that charge over I. White noise gives each edge a variance S_w*t/(2 I^2), sampled once a reference
    cycle. Flicker noise is steady over an edge and moves it by t*i_n/I.
    """
    if current <= 0 or edge_time <= 0 or white < 0 or flicker < 0:
        raise NoiseError("a stage needs a positive current and edge time, and noise that is not negative")
    variance = white * edge_time / (2 * current ** 2)
    return 2 * variance / f_ref, (edge_time / current) ** 2 * flicker


def chain_deck(where, vctrl, code, pump_ports, divm_ports):
    """Clock into div2 and divm, and a PFD with aligned inputs driving the pump, bias and lock window."""
    vdd = where.corner.vdd
    clock_width = CLOCK_EDGE * 2 * math.pi * F_OUT / (2 * math.atanh(0.8))
    ref_width = REF_EDGE * 2 * math.pi * F_REF / (2 * math.atanh(0.8))
    ratio = N // 2 - 4
    body = [".options method=trap rshunt=1e10 chgtol=1e-18", "Vsupply vdd 0 {vdd}", "Vauxiliary vdd_aux 0 {vdd}",
            f"Vctrl vctrl 0 {vctrl:.6g}", f"Vhold hold 0 pwl(0 {vdd:g} 0.1n {vdd:g} 0.12n 0)",
            f"Vdivrst divrst 0 pwl(0 {vdd:g} 0.3n {vdd:g} 0.32n 0)", "Visolate isolate 0 0", "",
            "* clock through kit cells",
            # The clock starts low and flat. Started at half supply on a sine's zero, it held the kit inverter
            # behind its 200 ohm resistor at its switching point, where the operating point found no solution
            # with ss devices at 0.735 V and -40 C.
            f"Bclock clock_source 0 V = {vdd / 2:g}*(1 - tanh(cos({2 * math.pi * F_OUT:.9g}*time)/{clock_width:.6g}))",
            "Rclock clock_source clock_in 200", "xclock1 0 vdd_aux clock_in clock_b INVx2_ASAP7_75t_R",
            "xclock2 0 vdd_aux clock_b out BUFx4_ASAP7_75t_R", "xload 0 vdd_aux out out_load BUFx4_ASAP7_75t_R",
            "Cwire out 0 5f", "Cload out_load 0 1f", "", "* dividers",
            "xdiv2 out divrst half vdd 0 div2"]
    body += [f"Vratio{bit} ratio{bit} 0 {vdd * ((ratio >> bit) & 1):g}" for bit in range(3)]
    nets = {"clk": "half", "reset": "divrst", "fb": "fb", "vdd": "vdd", "vss": "0"}
    nets |= {f"ratio{bit}": f"ratio{bit}" for bit in range(3)}
    body.append(instance("xdivm", "divm", divm_ports, nets))
    body += ["xfb_load fb vdd fb_load_q vdd 0 pfd_dff", "", "* reference, the same edge into both PFD inputs",
             f"Bref ref_source 0 V = {vdd / 2:g}*(1 + tanh(sin({2 * math.pi * F_REF:.9g}*(time - 1.0e-9))/{ref_width:.6g}))",
             "Rref ref_source ref_in 200", "xref1 0 vdd_aux ref_in ref_b INVx2_ASAP7_75t_R",
             "xref2 0 vdd_aux ref_b ref INVx2_ASAP7_75t_R", "xpfd ref ref up up_b dn dn_b hold vdd 0 pfd",
             "xlockwin up dn early vdd 0 lockwin", "xlockwin_load up_b dn_b vdd 0 lockwin_load",
             "xbias vctrl vbp vbn vdd 0 bias"]
    nets = {"up": "up", "up_b": "up_b", "dn": "dn", "dn_b": "dn_b", "vbn": "vbn", "vctrl": "vctrl", "vbp": "vbp",
            "isolate": "isolate", "vdd": "vdd", "vss": "0"} | code_nets(pump_ports, code)
    body.append(instance("xpump", "pump", pump_ports, nets))
    save = ["v(half)", "v(fb)", "v(xpfd.q_up)", "v(up)", "v(dn)"]
    stop = math.ceil((0.3e-9 + (N + 6) / F_OUT) / 10e-12) * 10e-12
    control = ["save " + " ".join(save), f"tran 0.5p {stop:g} 0 1p", "set wr_vecnames",
               "set wr_singlescale", "wrdata waves.txt " + " ".join(save)]
    return body, control, save


def edge_rates(time, value, vdd):
    """Slew at mid-swing of each rising and falling edge."""
    found = {}
    for edge in ("rise", "fall"):
        rates = []
        for moment in measure.crossings(time, value, vdd / 2, edge):
            index = np.searchsorted(time, moment)
            if 1 <= index < time.size:
                rates.append(abs((value[index] - value[index - 1]) / (time[index] - time[index - 1])))
        found[edge] = np.array(rates)
    return found


def inverter(elements, output):
    """The two devices that drive a node, and their common input."""
    drivers = [element for element in elements if element.name[0].upper() == "N" and element.nodes[0] == output]
    kinds = sorted(element.rest[0][0].lower() for element in drivers)
    if len(drivers) != 2 or kinds != ["n", "p"] or drivers[0].nodes[1] != drivers[1].nodes[1]:
        raise NoiseError(f"node {output} is not driven by one inverter")
    return drivers


def divider_pfd_noise(where, clock, *, vctrl, code):
    """Timing noise of the dividers and the PFD, referred to the PFD input, and the PFD's reset pulse."""
    netlist, kit = library(where)
    pump_ports = subckt(netlist, "pump")[0]
    divm_ports = subckt(netlist, "divm")[0]
    vdd = where.corner.vdd
    body, control, save = chain_deck(where, vctrl, code, pump_ports, divm_ports)
    folder = where.folder / "chain"
    clock.run("chain", wrap(where, body, control, "dividers and PFD", kit), folder)
    data = wave.read(folder / "waves.txt", save)
    time = data["time"]

    ups = measure.crossings(time, data["v(up)"], vdd / 2, "rise")
    up_falls = measure.crossings(time, data["v(up)"], vdd / 2, "fall")
    dns = measure.crossings(time, data["v(dn)"], vdd / 2, "rise")
    dn_falls = measure.crossings(time, data["v(dn)"], vdd / 2, "fall")
    widths = []
    for rises, falls in ((ups, up_falls), (dns, dn_falls)):
        for rise in rises:
            after = falls[falls > rise]
            if after.size:
                widths.append(after[0] - rise)
    if not widths:
        raise NoiseError("the PFD gave no UP or DN pulse")
    reset_pulse = float(np.mean(widths))

    # last stage of each block at the middle of its edge
    texts = {"pfd": PFD.read_text()}
    body = [".options sparse rshunt=1e12", "Vsupply vdd 0 {vdd}", f"Vmiddle middle 0 {vdd / 2:g}"]
    runs = NoiseRuns(f"dec 1 {LOW:g} 100g")
    stages = {}
    for key, (cell, output, vector, count) in EDGE_STAGES.items():
        elements = subckt(texts.get(cell, netlist), cell)[1]
        drivers = inverter(elements, output)
        rates = edge_rates(time, data[f"v({vector})"], vdd)
        if not rates["rise"].size and not rates["fall"].size:
            raise NoiseError(f"{vector} has no edge in the divider and PFD run")
        for edge, level in (("rise", 0.0), ("fall", vdd)):
            # fb falls only after the run ends, so an edge seen in one direction stands for both
            rate = rates[edge] if rates[edge].size else rates["rise" if edge == "fall" else "fall"]
            prefix = f"{key}_{edge}"
            nets = {output: f"{prefix}_probe", drivers[0].nodes[1]: f"{prefix}_in", "vdd": "vdd", "vss": "0"}
            body += [f"* {cell} {output}, {edge}", f"Vin_{prefix} {prefix}_in 0 dc {level:g} ac 1",
                     f"Vprobe_{prefix} {prefix}_probe middle 0", f"Hsense_{prefix} {prefix}_sense 0 Vprobe_{prefix} 1"]
            body += flatten(drivers, prefix, nets)
            runs.add(prefix, f"v({prefix}_sense)", f"Vin_{prefix}")
            stages[prefix] = (key, count, vdd / float(np.mean(rate)))
    runs.control = ["op"] + [f"let {prefix}_ua = 1e6 * abs(i(Vprobe_{prefix}))" for prefix in stages] + \
                   ["print " + " ".join(f"{prefix}_ua" for prefix in stages)] + runs.control
    folder = where.folder / "edges"
    log = clock.run("edges", wrap(where, body, runs.control, "last stages at mid-edge"), folder)
    spectra = runs.read(folder)
    figures = spice.figures(log)

    white = flicker = 0.0
    shares = {}
    for prefix, (key, count, edge_time) in stages.items():
        if f"{prefix}_ua" not in figures:
            raise NoiseError(f"the stage run printed no {prefix}_ua")
        frequency, density = spectra[prefix]
        power = density ** 2
        stage_white, stage_flicker = edge_jitter(power[-1], max(power[0] - power[-1], 0.0) * frequency[0],
                                                 figures[f"{prefix}_ua"] * 1e-6, edge_time)
        # each edge direction stands for half the counted stages
        white += count / 2 * stage_white
        flicker += count / 2 * stage_flicker
        shares[key] = shares.get(key, 0.0) + count / 2 * stage_white
    return EdgeNoise(white, flicker, reset_pulse, {"edge_times": {prefix: value[2] for prefix, value in stages.items()},
                                                   "white": shares})


# reference

@dataclasses.dataclass
class Reference:
    floor: float = REFERENCE_FLOOR

    def phase_noise(self, frequency):
        return np.full_like(np.asarray(frequency, dtype=float), 2 * 10 ** (self.floor / 10))


# budget

@dataclasses.dataclass
class Transfers:
    """Closed-loop transfers on a frequency grid, complex or magnitude.

    closed is H, the output phase over N times the phase at the PFD input, so it is 1 at dc. ring is 1 - H. vctrl
    and vbp are the output phase per unit current into those nodes (rad/A).
    """
    frequency: np.ndarray
    closed: np.ndarray
    ring: np.ndarray
    vctrl: np.ndarray
    vbp: np.ndarray

    def check(self, band=BAND, per_decade=10):
        frequency = np.asarray(self.frequency, dtype=float)
        if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise NoiseError("transfer frequencies must be positive and increase")
        for name in ("closed", "ring", "vctrl", "vbp"):
            values = np.asarray(getattr(self, name))
            if values.shape != frequency.shape or not np.all(np.isfinite(values)):
                raise NoiseError(f"transfer {name} must be finite and one value a frequency")
        if frequency[0] > band[0] or frequency[-1] < band[1]:
            raise NoiseError(f"transfers span {frequency[0]:g} to {frequency[-1]:g} Hz, "
                             f"short of {band[0]:g} to {band[1]:g} Hz")
        inside = np.count_nonzero((frequency >= band[0]) & (frequency <= band[1]))
        if inside < per_decade * math.log10(band[1] / band[0]):
            raise NoiseError(f"transfers have {inside} points in the band, under {per_decade} a decade")

    def magnitude(self, name, frequency):
        return loglog(self.frequency, np.abs(np.asarray(getattr(self, name))) ** 2, frequency)


def integrate(frequency, spectrum):
    return float(np.sum(np.diff(frequency) * (spectrum[1:] + spectrum[:-1]) / 2))


def output_spectra(transfers, frequency, *, ring=None, pumps=None, edges=None, reference=None, n=N, f_ref=F_REF):
    """Output phase noise of each source (single-sided rad^2/Hz) on a frequency grid."""
    closed = n ** 2 * transfers.magnitude("closed", frequency)
    inner = transfers.magnitude("ring", frequency)
    found = {}
    if ring is not None:
        found["ring"] = inner * ring.phase_noise(frequency)
    if pumps is not None:
        vctrl, vbp, bias = pumps.at(frequency)
        found["pump_bias"] = (transfers.magnitude("vctrl", frequency) * vctrl + transfers.magnitude("vbp", frequency) * vbp
                              + inner * bias / frequency ** 2)
    if edges is not None:
        found["divider_pfd"] = closed * (2 * np.pi * f_ref) ** 2 * edges.timing(frequency)
    if reference is not None:
        found["reference"] = closed * reference.phase_noise(frequency)
    return found


def budget(transfers, *, ring=None, pumps=None, edges=None, reference=None, n=N, f_ref=F_REF, band=BAND, points=2000):
    """Integrated rms jitter in seconds of each source given and of their sum, over the band at n times f_ref."""
    transfers.check(band)
    frequency = np.geomspace(band[0], band[1], points)
    spectra = output_spectra(transfers, frequency, ring=ring, pumps=pumps, edges=edges, reference=reference,
                             n=n, f_ref=f_ref)
    if not spectra:
        raise NoiseError("no noise source given")
    found = {}
    for name, spectrum in spectra.items():
        if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
            raise NoiseError(f"the {name} spectrum is not finite and positive")
        found[name] = math.sqrt(integrate(frequency, spectrum)) / (2 * np.pi * n * f_ref)
    found["total"] = math.sqrt(sum(value ** 2 for value in found.values()))
    return found


SPECTRA = "spectra.json"


def write_spectra(path, transfers, *, ring=None, pumps=None, edges=None, reference=None, n=N, f_ref=F_REF, band=BAND,
                  points=161, extra=None):
    """Each source's output phase noise L(f) over the band and the jitter it integrates to, as JSON for a plot."""
    found = budget(transfers, ring=ring, pumps=pumps, edges=edges, reference=reference, n=n, f_ref=f_ref, band=band)
    frequency = np.geomspace(band[0], band[1], points)
    spectra = output_spectra(transfers, frequency, ring=ring, pumps=pumps, edges=edges, reference=reference, n=n,
                             f_ref=f_ref)
    spectra["total"] = sum(spectra.values())
    # L(f) is half the single-sided phase spectrum; the floor keeps a silent source out of log(0)
    table = {"estimate": "ring ISF, device .noise at frozen bias points and the loop's transfers; "
                         "ngspice has no periodic noise analysis",
             "carrier_hz": n * f_ref, "band_hz": list(band),
             "frequency_hz": [float(f"{value:.6g}") for value in frequency],
             "l_dbc_per_hz": {name: [round(float(value), 2) for value in 10 * np.log10(np.maximum(spectrum / 2, 1e-30))]
                              for name, spectrum in spectra.items()},
             "jitter_ps": {name: round(value * 1e12, 4) for name, value in found.items()}}
    table |= extra or {}
    pathlib.Path(path).write_text(json.dumps(table, indent=1) + "\n")
    return found


@dataclasses.dataclass
class LoopParameters:
    i_int: float
    i_prop: float
    r_vbp: float
    c_vbp: float
    c1: float
    kc: float
    kp: float
    n: int = N

    @property
    def omega_n(self):
        return math.sqrt(self.i_int * abs(self.kc) / (self.n * self.c1))

    @property
    def zeta(self):
        return self.i_prop * self.r_vbp * abs(self.kp) / (2 * self.n) / self.omega_n


EXAMPLE_LOOP = LoopParameters(i_int=47e-6, i_prop=205e-6, r_vbp=800.0, c_vbp=1e-12, c1=30e-12, kc=-27.5e9, kp=-10.8e9)


def example_transfers(frequency, loop_parameters):
    """Analytic transfers of the self-biased loop for the example run and the tests only.

    The model's phase-domain netlist gives the transfers for the budget. Here the PFD gives I/2pi per radian, the
    integral current charges C1 and moves the ring through Kc, the proportional current flows into 1/gm and the
    capacitance at vbp and moves it through Kp, and the output is divided by N.
    """
    p = loop_parameters
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = p.r_vbp / (1 + s * p.r_vbp * p.c_vbp)
    from_vctrl = 2 * np.pi * abs(p.kc) / (s * s * p.c1)
    from_vbp = 2 * np.pi * abs(p.kp) * impedance / s
    gain = (p.i_int * from_vctrl + p.i_prop * from_vbp) / (2 * np.pi * p.n)
    return Transfers(np.asarray(frequency, dtype=float), gain / (1 + gain), 1 / (1 + gain),
                     from_vctrl / (1 + gain), from_vbp / (1 + gain))


# command

def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}  (estimate)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.noise",
                                     description="Jitter estimate at one corner from the ring's ISF and device .noise.")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float, help="control voltage that gives 6.4 GHz in the band (V)")
    parser.add_argument("--code", type=int, default=CODE, help="integral pump code")
    for name, value in dataclasses.asdict(EXAMPLE_LOOP).items():
        if name != "n":
            parser.add_argument(f"--{name.replace('_', '-')}", type=float, default=value)
    parser.add_argument("--kn", type=float, help="ring gain to vbn alone (Hz/V); from kc, kp and the bias if omitted")
    parser.add_argument("--reference-dbc", type=float, default=REFERENCE_FLOOR, help="reference floor at 400 MHz (dBc/Hz)")
    parser.add_argument("--spectra", action="store_true",
                        help=f"also write each source's spectrum to {SPECTRA} in the run folder")
    args = parser.parse_args(argv)

    where = loop.setup(kind="noise")
    if args.band is None or args.vctrl is None:
        if where.corner.name not in PRESETS:
            raise NoiseError(f"corner {where.corner.name} has no preset: give --band and --vctrl")
        preset = PRESETS[where.corner.name]
        args.band = preset[0] if args.band is None else args.band
        args.vctrl = preset[1] if args.vctrl is None else args.vctrl
    parameters = LoopParameters(args.i_int, args.i_prop, args.r_vbp, args.c_vbp, args.c1, args.kc, args.kp)
    clock = Clock()

    print("# Estimate: ngspice has no periodic noise analysis. These figures come from the ring's impulse sensitivity,")
    print("# device .noise at frozen bias points and the loop's transfers, and are not a simulation of random jitter.")
    print(f"# corner {where.corner.name}, band {args.band}, vctrl {args.vctrl:g} V, pump code {args.code}")

    # ring
    ring = ring_noise(where, clock, band=args.band, vctrl=args.vctrl)
    kicks = ring.kicks
    figure("ring_ghz", ring.frequency / 1e9, 5)
    figure("isf_kicks", len(kicks.kicks))
    figure("isf_kick_fc", min(kick.charge for kick in kicks.kicks) * 1e15)
    figure("isf_steps_per_cycle", kicks.period / MAX_STEP)
    for node in ("out", "tail"):
        isf = kicks.isf[node]
        figure(f"isf_{node}_gamma_rms", isf.gamma_rms)
        figure(f"isf_{node}_gamma_dc", isf.gamma_dc)
        figure(f"isf_{node}_qmax_fc", isf.q_max * 1e15)
        figure(f"isf_{node}_linearity_pct", kicks.linearity[node] * 100)
        figure(f"isf_{node}_fit_residual_pct", kicks.residual[node] * 100)
    figure("isf_settled_mrad", kicks.spread * 1e3)
    figure("ring_l_1mhz_dbc", float(ring.l_dbc(1e6)))
    figure("ring_l_10mhz_dbc", float(ring.l_dbc(10e6)))
    figure("ring_l_1mhz_stationary_dbc", stationary_l(ring, 1e6))
    figure("ring_flicker_corner_mhz", ring.corner / 1e6)

    # dividers and PFD
    edges = divider_pfd_noise(where, clock, vctrl=args.vctrl, code=args.code)
    figure("reset_pulse_ps", edges.reset_pulse * 1e12)
    figure("divider_pfd_white_fs", math.sqrt(edges.white * F_REF / 2) * 1e15)

    # pumps and bias
    pumps = pump_bias_noise(where, clock, band=args.band, vctrl=args.vctrl, code=args.code, reset_pulse=edges.reset_pulse,
                            kp=args.kp, kn=args.kn, kc=args.kc)
    figure("pump_int_ua", pumps.figures["up_int_ua"])
    figure("pump_prop_ua", pumps.figures["up_prop_ua"])
    figure("bias_vbp_slope", pumps.figures["vbp_slope"])
    figure("bias_vbn_slope", pumps.figures["vbn_slope"])
    figure("kn_ghz_per_v", pumps.figures["kn"] / 1e9)

    # budget through the example loop
    frequency = np.geomspace(1e3, 1e9, 601)
    transfers = example_transfers(frequency, parameters)
    figure("loop_fn_mhz", parameters.omega_n / (2 * np.pi) / 1e6)
    figure("loop_zeta", parameters.zeta)
    found = budget(transfers, ring=ring, pumps=pumps, edges=edges, reference=Reference(args.reference_dbc))
    figure("jitter_ring_ps", found["ring"] * 1e12)
    figure("jitter_pump_bias_ps", found["pump_bias"] * 1e12)
    figure("jitter_divider_pfd_ps", found["divider_pfd"] * 1e12)
    figure("jitter_reference_ps", found["reference"] * 1e12)
    figure("jitter_ps", found["total"] * 1e12)
    if args.spectra:
        write_spectra(where.folder / SPECTRA, transfers, ring=ring, pumps=pumps, edges=edges,
                      reference=Reference(args.reference_dbc), extra={"corner": where.corner.name, "band": args.band,
                                                                      "code": args.code, "vctrl_v": args.vctrl})
    for name, seconds in clock.seconds.items():
        print(f"cpu_{name}_minutes = {seconds / 60:.2f}")
    print(f"cpu_minutes = {sum(clock.seconds.values()) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, loop.LoopError, spice.SimulationError, measure.MeasureError, wave.WaveError,
            corners.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
