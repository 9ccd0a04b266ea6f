"""pll_ctrl in ngspice through d_cosim and Verilator: the library build, the smoke run and the logic bench."""

import argparse
import bisect
import dataclasses
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tomllib

from . import fits, table, vco
from .corners import ROOT

RTL = ROOT / "rtl"
RTL_FILES = ("pump_table.sv", "sync2.sv", "fb_counter.sv", "fb_sampler.sv", "lock_detector.sv", "ctrl_sequencer.sv",
             "ctrl_registers.sv", "pll_ctrl.sv")
BENCH = ROOT / "bench" / "logic"
WRAPPER = BENCH / "pll_ctrl_cosim.sv"
SMOKE = BENCH / "smoke.sp"
PLACEHOLDER = BENCH / "pll_placeholder.sp"
SMOKE_STOP_NS = 1200
MODEL = ROOT / "model" / "pll_model.sp"
CASES = ROOT / "tests" / "cases" / "logic"
RECORD = CASES / "loop_tt.json"
RESET_BENCH = BENCH / "reset_tb.sv"
LIBRARY = "pll_ctrl.so"
TOOLS = ("ngspice", "verilator", "make", "g++")

# d_cosim vectors, element 0 first (the wrapper's top bit)
INPUTS = ("ref_clk", "fb_clk", "early", "rst_n", "standby", "reg_write", "reg_addr2", "reg_addr1", "reg_addr0",
          *(f"reg_wdata{bit}" for bit in range(7, -1, -1)))
OUTPUTS = ("band2", "band1", "band0", "ratio2", "ratio1", "ratio0", "code2", "code1", "code0", "preset", "isolate",
           "run", "hold", "divrst", "locked", "cal_fail", *(f"reg_rdata{bit}" for bit in range(7, -1, -1)))
CLOCKS = {"ref_clk": "ref", "fb_clk": "fb", "early": "early"}
BUS = INPUTS[3:]
ANALOG_OUTPUTS = OUTPUTS[:16]
MODEL_PORTS = ("ref fb early band0 band1 band2 ratio0 ratio1 ratio2 code0 code1 code2 preset isolate run hold divrst "
               "vdd vss").split()

VDD = 0.7
T_REF_PS = 2500
EDGE_PS = 20
COSIM_DELAY_PS = 10
BRIDGE_DELAY_PS = 1

REGISTERS = {"STATUS": 0, "RATIO": 1, "BAND": 2, "CONTROL": 3, "TABLE_INDEX": 4, "TABLE_DATA": 5, "CAL_LOW": 6,
             "CAL_HIGH": 7}
SIGNALS = {"band": ("band2", "band1", "band0"), "ratio": ("ratio2", "ratio1", "ratio0"),
           "code": ("code2", "code1", "code0"), "reg_rdata": tuple(f"reg_rdata{bit}" for bit in range(7, -1, -1)),
           **{name: (name,) for name in ("preset", "isolate", "run", "hold", "divrst", "locked", "cal_fail")}}
CHECKED = (*SIGNALS.keys() - {"reg_rdata"}, "n")

FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Cannot open|failed to load|no entry function|"
                   r"^Undefined parameter|Too (few|many) parameters for subcircuit", re.M)


class LogicError(RuntimeError):
    pass


class CaseError(ValueError):
    pass


# library build

@dataclasses.dataclass(frozen=True)
class Cosim:
    library: pathlib.Path
    instances: str
    models: str

    def text(self):
        return self.instances + self.models


def rtl_paths():
    return [RTL / name for name in RTL_FILES]


def build(folder):
    """Build pll_ctrl with Verilator into folder through ngspice's vlnggen, and return the deck's pieces."""
    folder = pathlib.Path(folder).resolve()
    if missing := [tool for tool in TOOLS if not shutil.which(tool)]:
        raise LogicError(f"missing tool: {', '.join(missing)}")
    if absent := [str(path) for path in (*rtl_paths(), WRAPPER) if not path.is_file()]:
        raise LogicError(f"missing source: {', '.join(absent)}")
    folder.mkdir(parents=True, exist_ok=True)

    # Every run builds afresh. vlnggen names the library after its one .v argument, so the
    # wrapper goes in as pll_ctrl.v and -sv keeps Verilator on SystemVerilog.
    library = folder / LIBRARY
    for stale in (library, folder / "pll_ctrl_obj_dir", folder / "pll_ctrl.v"):
        if stale.is_dir():
            shutil.rmtree(stale)
        elif stale.exists():
            stale.unlink()
    shutil.copyfile(WRAPPER, folder / "pll_ctrl.v")

    # no compiler flags from the caller, so nothing can add -march=native
    env = {key: value for key, value in os.environ.items()
           if key not in ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS", "MAKEFLAGS", "OBJCACHE")}
    env["OBJCACHE"] = ""
    command = ["ngspice", "vlnggen", "--", "-j", "1", "-sv", "--top-module", "pll_ctrl_cosim",
               *map(str, rtl_paths()), "pll_ctrl.v"]
    log = folder / "build.log"
    try:
        done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vlnggen ran past 10 minutes in {folder}") from None
    text = done.stdout + done.stderr
    log.write_text(text)

    # vlnggen quits with status 0 on a failed step, so its result is judged by what it left
    flags = "\n".join(path.read_text() for path in (folder / "pll_ctrl_obj_dir").glob("*.mk"))
    if done.returncode != 0 or "%Error" in text or not library.is_file():
        raise LogicError(f"the Verilator build failed; see {log}")
    if "-march=native" in text + flags:
        raise LogicError(f"the build used -march=native; see {log}")
    return cosim(library)


def cosim(library, vdd=VDD):
    """Bridges in, d_cosim, bridges out: the analog nets carry pll_model's port names."""
    digital_in = " ".join(f"d_{name}" for name in INPUTS)
    digital_out = " ".join(f"d_{name}" for name in OUTPUTS)
    clocks_in = " ".join(CLOCKS.values())
    clocks_d = " ".join(f"d_{name}" for name in CLOCKS)
    outputs = " ".join(ANALOG_OUTPUTS)
    outputs_d = " ".join(f"d_{name}" for name in ANALOG_OUTPUTS)
    instances = "\n".join([
        "* pll_ctrl through d_cosim",
        f"alogic_in [{clocks_in}] [{clocks_d}] logic_in",
        f"alogic [{digital_in}]",
        f"+ [{digital_out}] logic_ctrl",
        f"alogic_out [{outputs_d}]",
        f"+ [{outputs}] logic_out",
        "",
    ])
    models = "\n".join([
        f".model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay={BRIDGE_DELAY_PS}p fall_delay={BRIDGE_DELAY_PS}p",
        f'.model logic_ctrl d_cosim simulation="{library}" delay={COSIM_DELAY_PS}p',
        f".model logic_out dac_bridge out_low=0 out_high={vdd:g} t_rise={EDGE_PS}p t_fall={EDGE_PS}p",
        "",
    ])
    return Cosim(pathlib.Path(library), instances, models)


# register bus

@dataclasses.dataclass(frozen=True)
class Access:
    at_ns: float
    register: int
    data: int = 0
    write: bool = True
    expect: int | None = None
    mask: int = 0xFF


def falling_edge(ns):
    """The first falling reference edge at or after ns, in ps."""
    ps = ns * 1000
    return math.ceil((ps - T_REF_PS / 2) / T_REF_PS - 1e-9) * T_REF_PS + T_REF_PS // 2


@dataclasses.dataclass(frozen=True)
class Standby:
    """The standby pin going to level at the first falling reference edge at or after at_ns."""
    at_ns: float
    level: int


def schedule(accesses, release_ns, standby=()):
    """Bus states in time as (ps, {bus bit: value}), and each read with the ps at which it is sampled.

    Every access takes one reference cycle from a falling edge, in time order, so two accesses
    given at the same time go out on successive cycles. The standby pin changes on falling edges too,
    so it is never sampled on the edge at which it moves.
    """
    state = {name: 0 for name in BUS}
    state["rst_n"] = 1
    events = [(0, dict(state))]
    # ngspice 45 dropped a d_source change at 100 ps but keeps one at 1 ns
    state["rst_n"] = 0
    events.append((1000, dict(state)))
    free = falling_edge(release_ns)
    state["rst_n"] = 1
    events.append((free, dict(state)))

    # the registers leave reset two rising edges after rst_n, so the first access waits three cycles
    free += 3 * T_REF_PS
    reads = []
    for access in sorted(accesses, key=lambda item: item.at_ns):
        start = max(free, falling_edge(access.at_ns))
        for bit in range(3):
            state[f"reg_addr{bit}"] = access.register >> bit & 1
        if access.write:
            for bit in range(8):
                state[f"reg_wdata{bit}"] = access.data >> bit & 1
        else:
            reads.append((access, start + T_REF_PS // 5))
        state["reg_write"] = int(access.write)
        events.append((start, dict(state)))
        state["reg_write"] = 0
        events.append((start + T_REF_PS, dict(state)))
        free = start + T_REF_PS
    return _with_pin(events, standby), reads


def _with_pin(events, standby):
    """The bus events with the standby pin's level merged in at its own times."""
    pins = sorted((falling_edge(event.at_ns), event.level) for event in standby)
    if not pins:
        return events
    merged = []
    for ps in sorted({ps for ps, _ in events} | {ps for ps, _ in pins}):
        bus = next(state for time, state in reversed(events) if time <= ps)
        level = next((value for time, value in reversed(pins) if time <= ps), 0)
        merged.append((ps, {**bus, "standby": level}))
    return merged


def bus_source(events, path):
    """A d_source file for the bus and the instance that plays it."""
    lines = ["* time " + " ".join(BUS)]
    latest = {}
    for ps, state in events:
        latest[ps] = state
    for ps, state in sorted(latest.items()):
        lines.append(f"{ps}e-12 " + " ".join(f"{state[name]}s" for name in BUS))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return "\n".join([
        "* register bus and reset",
        f"abus [{' '.join(f'd_{name}' for name in BUS)}] bus",
        f'.model bus d_source input_file="{pathlib.Path(path).name}"',
        "",
    ])


# traces

class Trace:
    """Digital outputs of one run, read from ngspice's VCD."""

    def __init__(self, changes):
        self.changes = changes

    def bit(self, name, ps):
        events = self.changes.get(name)
        if events is None:
            raise LogicError(f"the run recorded no {name}")
        value = None
        for time, state in events:
            if time > ps:
                break
            value = state
        return value

    def value(self, signal, ps):
        """A signal's value at ps after every change at ps, or None when a bit is unknown."""
        if signal == "n":
            ratio = self.value("ratio", ps)
            return None if ratio is None else 2 * (ratio + 4)
        total = 0
        for name in SIGNALS[signal]:
            bit = self.bit(name, ps)
            if bit is None:
                return None
            total = total << 1 | bit
        return total

    def times(self, signals):
        names = [name for signal in signals for name in SIGNALS["ratio" if signal == "n" else signal]]
        return sorted({time for name in names for time, _ in self.changes.get(name, [])})


def read_vcd(text):
    """Changes of each wire as [(ps, 0, 1 or None)], from a VCD with any timescale."""
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not match:
        raise LogicError("the VCD has no timescale")
    scale = int(match[1]) * {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}[match[2]]
    names = {code: name for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text)}
    if not names:
        raise LogicError("the VCD declares no wires")
    changes = {name.removeprefix("d_"): [] for name in names.values()}
    body = text.split("$enddefinitions", 1)[-1]
    time = 0.0
    for line in body.splitlines():
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            time = int(line[1:]) * scale
        elif line[0] in "01xXzZuU" and line[1:] in names:
            state = int(line[0]) if line[0] in "01" else None
            changes[names[line[1:]].removeprefix("d_")].append((round(time, 3), state))
        else:
            raise LogicError(f"the VCD has a line that is not a change: {line!r}")
    return Trace(changes)


# cases

@dataclasses.dataclass(frozen=True)
class Segment:
    from_ns: float
    offset_ps: float = 0.0
    period_ps: float = T_REF_PS
    stopped: bool = False


@dataclasses.dataclass(frozen=True)
class Check:
    values: dict
    at_ns: float | None = None
    from_ns: float | None = None
    to_ns: float | None = None
    when: str | None = None


@dataclasses.dataclass(frozen=True)
class SlipCheck:
    from_ns: float
    to_ns: float
    slips: int
    locks: int | None = None


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    source: str
    n: int
    stop_ns: float
    release_ns: float
    max_step_ps: float
    bands: dict | None
    segments: tuple
    early_window_ps: float
    accesses: tuple
    checks: tuple
    standby: tuple = ()
    slips: tuple = ()

    @property
    def clock(self):
        return bool(self.segments)


BAND_FIELDS = ("f0_ghz", "gain_ghz_per_v", "fmin_ghz", "fmax_ghz")
CASE_KEYS = {"source", "n", "stop_ns", "release_ns", "max_step_ps", "bands", "fb", "write", "read", "check", "standby",
             "slips"}
STOP_LIMIT_NS = 50000


def _number(where, value, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
        raise CaseError(f"{where}: {value!r} is not a number from {low:g} to {high:g}")
    return float(value)


def _integer(where, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise CaseError(f"{where}: {value!r} is not an integer from {low} to {high}")
    return value


def _only(where, entry, allowed):
    if not isinstance(entry, dict):
        raise CaseError(f"{where} is not a table")
    if extra := sorted(set(entry) - set(allowed)):
        raise CaseError(f"{where}: unknown key {', '.join(extra)}")


def _register(where, value):
    if isinstance(value, str):
        if value.upper() not in REGISTERS:
            raise CaseError(f"{where}: no register {value!r}")
        return REGISTERS[value.upper()]
    return _integer(where, value, 0, 7)


def _bands(where, entry):
    """A band table in any order, so adjacent bands may cross. A band with every field 0 is one in which the ring
    never starts."""
    _only(where, entry, BAND_FIELDS)
    bands = {}
    for field in BAND_FIELDS:
        row = entry.get(field)
        if not isinstance(row, list) or len(row) != 8:
            raise CaseError(f"{where}.{field} needs eight values, band 0 first")
        bands[field] = [_number(f"{where}.{field}", value, 0, 1e3) for value in row]
    for band in range(8):
        values = [bands[field][band] for field in BAND_FIELDS]
        if not any(values):
            continue
        if not bands["fmin_ghz"][band] < bands["f0_ghz"][band] < bands["fmax_ghz"][band]:
            raise CaseError(f"{where}: band {band} does not hold f0 inside fmin..fmax")
        if not bands["gain_ghz_per_v"][band]:
            raise CaseError(f"{where}: band {band} runs with no gain (a stopped band has every field 0)")
    return bands


def _check(where, entry, stop_ns):
    if not isinstance(entry, dict):
        raise CaseError(f"{where} is not a table")
    timing = {"at_ns", "from_ns", "to_ns", "while"} & set(entry)
    values = {key: value for key, value in entry.items() if key not in timing}
    if not values:
        raise CaseError(f"{where} checks nothing")
    for key, value in values.items():
        if key not in CHECKED:
            raise CaseError(f"{where}: {key!r} is not a checked output")
        if key == "code" and value == "table":
            continue
        if key == "n":
            if value not in table.RATIOS:
                raise CaseError(f"{where}: n = {value!r} is not a legal N")
            continue
        _integer(f"{where}.{key}", value, 0, 7 if key in ("band", "ratio", "code") else 1)
    if values.get("code") == "table" and "band" not in values:
        raise CaseError(f"{where}: code = \"table\" needs the band in the same check")
    if timing == {"at_ns"}:
        return Check(values, at_ns=_number(f"{where}.at_ns", entry["at_ns"], 0, stop_ns))
    if timing == {"from_ns", "to_ns"}:
        start = _number(f"{where}.from_ns", entry["from_ns"], 0, stop_ns)
        end = _number(f"{where}.to_ns", entry["to_ns"], start, stop_ns)
        return Check(values, from_ns=start, to_ns=end)
    if timing == {"while"}:
        if entry["while"] not in SIGNALS or len(SIGNALS[entry["while"]]) != 1:
            raise CaseError(f"{where}: while must name a one-bit output")
        return Check(values, when=entry["while"])
    raise CaseError(f"{where} needs at_ns, from_ns and to_ns, or while")


def _standby(where, entries, stop_ns):
    """Pin changes from single levels (at_ns, level) and trains of high pulses (at_ns, width_ns, count, period_ns)."""
    if not isinstance(entries, list):
        raise CaseError(f"{where} must be an array of tables")
    events = []
    for index, entry in enumerate(entries):
        label = f"{where}[{index}]"
        _only(label, entry, ("at_ns", "level", "width_ns", "count", "period_ns"))
        at = _number(f"{label}.at_ns", entry.get("at_ns"), 0, stop_ns)
        if "level" in entry:
            if {"width_ns", "count", "period_ns"} & set(entry):
                raise CaseError(f"{label}: give level or a pulse (width_ns), not both")
            events.append(Standby(at, _integer(f"{label}.level", entry["level"], 0, 1)))
            continue
        if "width_ns" not in entry:
            raise CaseError(f"{label} needs level or width_ns")
        width = _number(f"{label}.width_ns", entry["width_ns"], T_REF_PS / 1000, stop_ns)
        count = _integer(f"{label}.count", entry.get("count", 1), 1, 1000)
        period = 0.0
        if count > 1:
            if "period_ns" not in entry:
                raise CaseError(f"{label}: a train of pulses needs period_ns")
            period = _number(f"{label}.period_ns", entry["period_ns"], width + T_REF_PS / 1000, stop_ns)
        for pulse in range(count):
            events += [Standby(at + pulse * period, 1), Standby(at + pulse * period + width, 0)]

    # two changes on one falling edge would leave only the second
    edges = [falling_edge(event.at_ns) for event in events]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise CaseError(f"{where}: pin changes must rise in time, on different reference cycles")
    if edges and edges[-1] > stop_ns * 1000:
        raise CaseError(f"{where}: the last pin change comes after stop_ns")
    return tuple(events)


def _segment(where, entry, stop_ns):
    """One stretch of the fb clock: running at an offset and period, or stopped (no edges at all)."""
    _only(where, entry, ("from_ns", "offset_ps", "period_ps", "stopped"))
    start = _number(f"{where}.from_ns", entry.get("from_ns"), 0, stop_ns)
    stopped = entry.get("stopped", False)
    if not isinstance(stopped, bool):
        raise CaseError(f"{where}.stopped must be true or false")
    if stopped:
        if {"offset_ps", "period_ps"} & set(entry):
            raise CaseError(f"{where}: a stopped fb has no offset_ps or period_ps")
        return Segment(start, stopped=True)
    return Segment(start, _number(f"{where}.offset_ps", entry.get("offset_ps", 0.0), -1000, 1000),
                   _number(f"{where}.period_ps", entry.get("period_ps", T_REF_PS), 500, 20000))


def _slip_check(where, entry, stop_ns):
    _only(where, entry, ("from_ns", "to_ns", "slips", "locks"))
    start = _number(f"{where}.from_ns", entry.get("from_ns"), 0, stop_ns)
    end = _number(f"{where}.to_ns", entry.get("to_ns"), start, stop_ns)
    if "slips" not in entry:
        raise CaseError(f"{where} needs slips")
    slips = _integer(f"{where}.slips", entry["slips"], 0, 100000)
    locks = _integer(f"{where}.locks", entry["locks"], 0, 100000) if "locks" in entry else None
    return SlipCheck(start, end, slips, locks)


def load_case(path):
    """Read and check one case file; any fault raises CaseError."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: {error}") from None
    where = path.stem
    try:
        _only(where, data, CASE_KEYS)
        source = data.get("source")
        if not isinstance(source, str) or not source.strip():
            raise CaseError(f"{where}: source must say where the band table comes from")
        n = data.get("n")
        if n not in table.RATIOS:
            raise CaseError(f"{where}: n = {n!r} is not one of {', '.join(map(str, table.RATIOS))}")
        stop_ns = _number(f"{where}.stop_ns", data.get("stop_ns"), 10, STOP_LIMIT_NS)
        release_ns = _number(f"{where}.release_ns", data.get("release_ns", 10), 1, stop_ns)
        max_step_ps = _number(f"{where}.max_step_ps", data.get("max_step_ps", 10), 1, 100)

        fb = data.get("fb", {"mode": "model"})
        _only(f"{where}.fb", fb, ("mode", "segments", "early_window_ps"))
        segments = ()
        early_window_ps = 0.0
        if fb.get("mode") == "clock":
            if not isinstance(fb.get("segments"), list) or not fb["segments"]:
                raise CaseError(f"{where}.fb needs segments in clock mode")
            early_window_ps = _number(f"{where}.fb.early_window_ps", fb.get("early_window_ps"), 1, 1000)
            found = [_segment(f"{where}.fb.segments[{index}]", entry, stop_ns) for index, entry in enumerate(fb["segments"])]
            if found[0].from_ns != 0 or any(b.from_ns <= a.from_ns for a, b in zip(found, found[1:])):
                raise CaseError(f"{where}.fb.segments must start at 0 and rise in time")
            segments = tuple(found)
        elif fb.get("mode") != "model":
            raise CaseError(f"{where}.fb.mode must be model or clock")

        bands = None
        if "bands" in data:
            bands = _bands(f"{where}.bands", data["bands"])
        elif not segments:
            raise CaseError(f"{where}: a case on the model needs [bands]")

        accesses = []
        for index, entry in enumerate(data.get("write", [])):
            label = f"{where}.write[{index}]"
            _only(label, entry, ("at_ns", "register", "data"))
            accesses.append(Access(_number(f"{label}.at_ns", entry.get("at_ns"), release_ns, stop_ns),
                                   _register(label, entry.get("register")),
                                   _integer(f"{label}.data", entry.get("data"), 0, 255)))
        for index, entry in enumerate(data.get("read", [])):
            label = f"{where}.read[{index}]"
            _only(label, entry, ("at_ns", "register", "expect", "mask"))
            accesses.append(Access(_number(f"{label}.at_ns", entry.get("at_ns"), release_ns, stop_ns),
                                   _register(label, entry.get("register")), write=False,
                                   expect=_integer(f"{label}.expect", entry.get("expect"), 0, 255),
                                   mask=_integer(f"{label}.mask", entry.get("mask", 0xFF), 1, 255)))
        if n != 16:
            accesses.append(Access(release_ns, REGISTERS["RATIO"], n))

        checks = tuple(_check(f"{where}.check[{index}]", entry, stop_ns) for index, entry in enumerate(data.get("check", [])))
        standby = _standby(f"{where}.standby", data.get("standby", []), stop_ns)
        slips = tuple(_slip_check(f"{where}.slips[{index}]", entry, stop_ns)
                      for index, entry in enumerate(data.get("slips", [])))
        if not checks and not slips and not any(not access.write for access in accesses):
            raise CaseError(f"{where}: a case needs at least one check or read")
    except CaseError:
        raise
    except (TypeError, AttributeError) as error:
        raise CaseError(f"{where}: malformed case ({error})") from None
    return Case(path.stem, source, n, stop_ns, release_ns, max_step_ps, bands, segments, early_window_ps,
                tuple(accesses), checks, standby, slips)


# decks

def _edges(segments, stop_ps):
    """fb rising edges in ps for the clock mode, each segment from its first reference edge."""
    edges = []
    bounds = [segment.from_ns * 1000 for segment in segments[1:]] + [stop_ps]
    for segment, end in zip(segments, bounds):
        if segment.stopped:
            continue
        start = math.ceil(max(segment.from_ns * 1000, T_REF_PS) / T_REF_PS) * T_REF_PS
        edge = start + segment.offset_ps
        while edge < end:
            if not edges or edge > edges[-1] + segment.period_ps / 2:
                edges.append(edge)
            edge += segment.period_ps
    return edges


def _pwl(points):
    body = [f"{time:.1f}p {value:g}" for time, value in points]
    lines = []
    for start in range(0, len(body), 8):
        lines.append("+ " + " ".join(body[start:start + 8]))
    return "\n".join(lines)


def clock_sources(case, vdd=VDD):
    """fb as a PWL clock with the segments' offsets and periods, and early from the window."""
    stop_ps = case.stop_ns * 1000
    edges = _edges(case.segments, stop_ps)
    points = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        width = min(edges[index + 1] - edge if index + 1 < len(edges) else T_REF_PS, T_REF_PS) / 2
        for time, value in ((edge - EDGE_PS / 2, 0.0), (edge + EDGE_PS / 2, vdd),
                            (edge + width - EDGE_PS / 2, vdd), (edge + width + EDGE_PS / 2, 0.0)):
            if time > points[-1][0]:
                points.append((time, value))

    # early moves just after a comparison, as the lock window's does
    early = [(0.0, 0.0)]
    for segment in case.segments:
        # a stopped fb leaves UP high, so the lock window flags it as early
        high = segment.stopped or abs(segment.offset_ps) > case.early_window_ps or segment.period_ps != T_REF_PS
        at = math.ceil(max(segment.from_ns * 1000, T_REF_PS) / T_REF_PS) * T_REF_PS + 100
        level = vdd if high else 0.0
        if level != early[-1][1] and at > early[-1][0] + EDGE_PS:
            early += [(at, early[-1][1]), (at + EDGE_PS, level)]
    return "\n".join(["* fb and early as clocks", "Vfb fb 0 PWL(", _pwl(points), "+ )",
                      "Vearly early 0 PWL(", _pwl(early), "+ )", ""])


@dataclasses.dataclass(frozen=True)
class Loop:
    """The subcircuit pll_model that a case closes around, with the fitted parameters it needs.

    shapes holds each fitted band's gains to vbp and vbn and its vctrl gain at the preset, so that a case's band table
    can scale them; library is the compiled oscillator.
    """
    path: pathlib.Path
    parameters: dict | None = None
    shapes: tuple = ()
    library: pathlib.Path | None = None
    initial: tuple = ()

    def lines(self, bands):
        lines = [".param rscale=1 cscale=1 cwire=0.15f", f'.include "{pathlib.Path(self.path).resolve()}"']
        lines += [f".param {name}={value:.9g}" for name, value in (self.parameters or {}).items()]
        lines.append(band_parameters(bands, self.shapes))
        return lines + list(self.initial)


PLACEHOLDER_LOOP = Loop(PLACEHOLDER, {})


def band_parameters(bands, shapes=()):
    """The case's band table over the fitted one.

    f0, fmin and fmax are the case's (Hz). Each band keeps its fitted split of gain between vbp and vbn, scaled so
    that its gain to vctrl is the case's.
    """
    lines = ["* band table of the case"]
    for field, name in (("f0_ghz", "vco_f0"), ("fmin_ghz", "vco_fmin"), ("fmax_ghz", "vco_fmax")):
        lines.append(".param " + " ".join(f"{name}_{band}={value * 1e9:.6g}" for band, value in enumerate(bands[field])))
    if shapes:
        if len(shapes) != len(bands["gain_ghz_per_v"]):
            raise CaseError(f"the fitted model has {len(shapes)} bands and the case {len(bands['gain_ghz_per_v'])}")
        scaled = []
        for band, (gain, (kp, kn, kq, fitted)) in enumerate(zip(bands["gain_ghz_per_v"], shapes)):
            if not fitted:
                raise CaseError(f"band {band} has no fitted gain to scale")
            share = gain * 1e9 / abs(fitted)
            scaled.append(f"vco_kp_{band}={kp * share:.6g} vco_kn_{band}={kn * share:.6g} vco_kq_{band}={kq * share:.6g}")
        lines.append(".param " + " ".join(scaled))
    return "\n".join(lines) + "\n"


def fitted_loop(record, library, path=MODEL):
    """pll_model with the parameters of a recorded model fit."""
    try:
        result = fits.Fits.from_json(json.loads(pathlib.Path(record).read_text())["fits"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, fits.FitError) as error:
        raise LogicError(f"{record}: {error}") from None
    shapes = []
    for fit in result.bands:
        if not fit:
            raise LogicError(f"{record}: a band has no fit")
        gain = fit.kp * result.bias.slope("vbp", result.preset) + fit.kn * result.bias.slope("vbn", result.preset)
        shapes.append((fit.kp, fit.kn, fit.kq, gain))
    return Loop(pathlib.Path(path), result.parameters(), tuple(shapes), pathlib.Path(library))


def reference(vdd=VDD):
    """400 MHz with its 50% crossings on multiples of 2.5 ns."""
    return (f"Vref ref 0 PULSE(0 {vdd:g} {T_REF_PS - EDGE_PS / 2:g}p {EDGE_PS}p {EDGE_PS}p "
            f"{T_REF_PS / 2 - EDGE_PS:g}p {T_REF_PS}p)\n")


END = ("let run_end_ns = time[length(time) - 1] * 1e9", "print run_end_ns")


def record(path="outputs.vcd", inputs=()):
    return f"eprvcd {' '.join(f'd_{name}' for name in (*OUTPUTS, *inputs))} > {path}"


def case_deck(case, cosim_text, bus_text, loop=PLACEHOLDER_LOOP, vdd=VDD, saves=None):
    """The deck of one case. saves, when given, names the only analog vectors kept, which long runs need."""
    lines = [f"* logic case {case.name}", f".param vdd={vdd:g}", "Vdd vdd 0 {vdd}", "Vss vss 0 0", reference(vdd)]
    if case.clock:
        lines.append(clock_sources(case, vdd))
    else:
        lines += [*loop.lines(case.bands), f"xloop {' '.join(MODEL_PORTS)} pll_model", ""]
    osdi = [f"pre_osdi {pathlib.Path(loop.library).resolve()}"] if loop.library and not case.clock else []
    clocks = ("ref_clk", "fb_clk") if case.slips else ()
    keep = [f"save {' '.join(saves)}"] if saves else []
    lines += [cosim_text, bus_text, ".options method=trap minbreak=1f chgtol=1e-18",
              f".tran 1p {case.stop_ns:g}n 0 {case.max_step_ps:g}p", ".control", *osdi, *keep, "run", *END,
              record(inputs=clocks), "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


# runs

def simulate(deck_text, folder, name, stop_ns, minutes=30):
    """Run one deck in folder with one thread; raise on any error or a transient that stopped short."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: ngspice ran past {minutes} minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or problems:
        raise LogicError(f"{name}: ngspice failed ({problems[0] if problems else f'exit {done.returncode}'}); see {log}")
    # ngspice can abandon a transient and still exit with 0, so the deck prints where it got to
    end = re.findall(r"^run_end_ns\s*=\s*([-+.\deE]+)", text, re.M)
    if not end or float(end[-1]) < stop_ns * (1 - 1e-6):
        raise LogicError(f"{name}: the transient did not reach {stop_ns:g} ns; see {log}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return text, cpu


def run_case(case, folder, cosim_text, loop=PLACEHOLDER_LOOP, saves=None):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    events, reads = schedule(case.accesses, case.release_ns, case.standby)
    bus = bus_source(events, folder / "bus.txt")
    _, cpu = simulate(case_deck(case, cosim_text, bus, loop, saves=saves), folder, case.name, case.stop_ns)
    vcd = folder / "outputs.vcd"
    if not vcd.is_file():
        raise LogicError(f"{case.name}: the run wrote no outputs.vcd")
    return read_vcd(vcd.read_text()), reads, cpu


def _expected(case, check, key, codes):
    """A check's value, with code = "table" read from the pump table at the check's N and band."""
    value = check.values[key]
    if key == "code" and value == "table":
        return codes[check.values.get("n", case.n)][check.values["band"]]
    return value


def rises(changes, level=1):
    """Times at which a recorded bit changes to level (its first recorded value is not a change)."""
    return [time for (_, before), (time, value) in zip(changes, changes[1:]) if value == level and before != level]


def high_windows(changes, start, end):
    """The spans inside start..end (ps) over which a bit is 1."""
    windows = []
    opened = None
    for time, value in changes:
        if value == 1 and opened is None:
            opened = time
        elif value != 1 and opened is not None:
            windows.append((opened, time))
            opened = None
    if opened is not None:
        windows.append((opened, math.inf))
    return [(max(a, start), min(b, end)) for a, b in windows if a < end and b > start]


def count_slips(ref, fb, windows):
    """Cycle slips of fb against the reference over windows [(start_ps, end_ps)], as (slips, cycles).

    ref and fb are each clock's (ps, level) changes. In every window the count of fb rising edges less
    reference rising edges since the window opened is read on each falling reference edge, which in lock
    lies half a cycle from both rising edges, and every step of that count is one slip. cycles is the
    number of readings.
    """
    ref_rises, ref_falls, fb_rises = rises(ref), rises(ref, 0), rises(fb)
    slips = cycles = 0
    for start, end in windows:
        readings = [time for time in ref_falls if start < time <= end]
        counts = [(bisect.bisect_right(fb_rises, time) - bisect.bisect_right(fb_rises, start))
                  - (bisect.bisect_right(ref_rises, time) - bisect.bisect_right(ref_rises, start)) for time in readings]
        slips += sum(abs(later - earlier) for earlier, later in zip(counts, counts[1:]))
        cycles += len(readings)
    return slips, cycles


def judge_slips(check, trace):
    """The misses of one slip check, counted over the spans in its window where locked is high."""
    clocks = {}
    for name in ("ref_clk", "fb_clk", "locked"):
        if not trace.changes.get(name):
            raise LogicError(f"the run recorded no {name}")
        clocks[name] = trace.changes[name]
    start, end = check.from_ns * 1000, check.to_ns * 1000
    windows = high_windows(clocks["locked"], start, end)
    slips, cycles = count_slips(clocks["ref_clk"], clocks["fb_clk"], windows)
    span = f"from {check.from_ns:g} to {check.to_ns:g} ns"
    misses = []
    if not cycles:
        misses.append(f"no locked cycle {span} to count slips over")
    elif slips != check.slips:
        misses.append(f"{slips} slips over {cycles} locked cycles {span}, expected {check.slips}")
    locks = len([time for time in rises(clocks["locked"]) if start < time <= end])
    if check.locks is not None and locks != check.locks:
        misses.append(f"locked rose {locks} times {span}, expected {check.locks}")
    return misses


def judge(case, trace, reads=(), codes=None):
    """Every miss of a run against its case, as sentences; an empty list is a pass."""
    misses = []
    codes = codes if codes is not None else table.load()

    for access, ps in reads:
        data = trace.value("reg_rdata", ps)
        name = next(key for key, value in REGISTERS.items() if value == access.register)
        if data is None or data & access.mask != access.expect & access.mask:
            shown = "unknown" if data is None else f"0x{data:02x}"
            misses.append(f"read of {name} at {ps / 1000:g} ns gave {shown}, expected 0x{access.expect:02x} "
                          f"under mask 0x{access.mask:02x}")

    for check in case.checks:
        if check.at_ns is not None:
            ps = check.at_ns * 1000
            for key in check.values:
                want = _expected(case, check, key, codes)
                got = trace.value(key, ps)
                if got != want:
                    misses.append(f"{key} at {check.at_ns:g} ns is {got}, expected {want}")
        elif check.when is None:
            start, end = check.from_ns * 1000, check.to_ns * 1000
            for key in check.values:
                times = [start] + [time for time in trace.times([key]) if start < time <= end]
                for ps in times:
                    want = _expected(case, check, key, codes)
                    got = trace.value(key, ps)
                    if got != want:
                        misses.append(f"{key} is {got} at {ps / 1000:g} ns, expected {want} from "
                                      f"{check.from_ns:g} to {check.to_ns:g} ns")
                        break
        else:
            keys = list(check.values)
            for ps in [0.0] + trace.times([check.when, *keys]):
                if trace.value(check.when, ps) != 1:
                    continue
                wrong = [key for key in keys
                         if trace.value(key, ps) != _expected(case, check, key, codes)]
                if wrong:
                    misses.append(f"{', '.join(wrong)} wrong at {ps / 1000:g} ns while {check.when} is high")
                    break

    for check in case.slips:
        misses += judge_slips(check, trace)
    return misses


def run_cases(paths, folder, loop=None, builder=build, out=print):
    """Run every case; a case that cannot be read, built or run counts as a failure."""
    folder = pathlib.Path(folder)
    results = {}
    loaded = []
    for path in paths:
        try:
            loaded.append(load_case(path))
        except CaseError as error:
            results[pathlib.Path(path).stem] = f"miss: cannot run: {error}"
    runnable = []
    # pll_model runs only with a corner's fitted parameters, which the bench does not take yet
    for case in loaded:
        if case.clock:
            runnable.append(case)
        elif loop is None or loop.parameters is None:
            results[case.name] = "miss: cannot run: no fitted parameters for pll_model"
        elif not pathlib.Path(loop.path).is_file():
            results[case.name] = f"miss: cannot run: {pathlib.Path(loop.path).name} not found"
        else:
            runnable.append(case)
    cosim_text = None
    if runnable:
        try:
            cosim_text = builder(folder / "library").text()
        except LogicError as error:
            for case in runnable:
                results[case.name] = f"miss: cannot run: {error}"
            runnable = []
    codes = None
    for case in runnable:
        try:
            codes = codes if codes is not None else table.load()
            # The bench judges digital events only, so it keeps one analog vector: a 30 us model case
            # that kept every node took over 1.5 GB.
            trace, reads, cpu = run_case(case, folder / case.name, cosim_text, loop or PLACEHOLDER_LOOP, saves=("ref",))
            misses = judge(case, trace, reads, codes)
        except (LogicError, table.TableError) as error:
            results[case.name] = f"miss: cannot run: {error}"
            continue
        results[case.name] = (f"miss: {'; '.join(misses)}" if misses else "pass") + f" (cpu {cpu:.1f} s)"
    failures = 0
    for name in sorted(results):
        out(f"{name} {results[name]}")
        failures += not results[name].startswith("pass")
    out(f"failures = {failures}")
    return failures


# smoke run

def smoke(folder):
    """The smoke deck with fb 40 ps behind the reference: the sequence's edges as figures."""
    folder = pathlib.Path(folder).resolve()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    cosim_text = build(folder).text()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "cosim.sp").write_text(cosim_text)
    events, _ = schedule([], 10)
    (folder / "bus.sp").write_text(bus_source(events, folder / "bus.txt"))
    _, cpu = simulate(SMOKE.read_text(), folder, "smoke", SMOKE_STOP_NS)
    trace = read_vcd((folder / "outputs.vcd").read_text())
    figures = sequence(trace)
    figures["build_cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    figures["cpu_s"] = cpu
    return figures


def _edges_of(trace, name, state):
    """Times at which a bit changes to state (not its first value)."""
    return rises(trace.changes.get(name, []), state)


def sequence(trace):
    """The search windows, bands and release seen in a run's outputs."""
    figures = {}
    preset_fall = _edges_of(trace, "preset", 0)
    releases = [time for time in _edges_of(trace, "divrst", 0) if not preset_fall or time < preset_fall[0]]
    stops = [time for time in _edges_of(trace, "divrst", 1) if releases and time > releases[0]]
    for index, (release, stop) in enumerate(zip(releases, stops), 1):
        figures[f"count{index}_release_ns"] = release / 1000
        figures[f"count{index}_end_ns"] = stop / 1000
        figures[f"count{index}_band"] = trace.value("band", release)
    if preset_fall:
        figures["preset_fall_ns"] = preset_fall[0] / 1000
        figures["band_found"] = trace.value("band", preset_fall[0])
        figures["code"] = trace.value("code", preset_fall[0])
    if hold_fall := _edges_of(trace, "hold", 0):
        figures["hold_fall_ns"] = hold_fall[0] / 1000
    if locked := _edges_of(trace, "locked", 1):
        figures["locked_ns"] = locked[0] / 1000
    figures["cal_fail"] = trace.value("cal_fail", math.inf)
    return figures


def reset_test(folder):
    """The Icarus reset test: the count of outputs that were unknown during or after reset."""
    # iverilog runs inside folder, so a relative folder would be taken twice
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if missing := [tool for tool in ("iverilog", "vvp") if not shutil.which(tool)]:
        raise LogicError(f"missing tool: {', '.join(missing)}")
    compiled = folder / "reset_tb.vvp"
    steps = (["iverilog", "-g2012", "-o", str(compiled), "-s", "reset_tb", *map(str, rtl_paths()), str(RESET_BENCH)],
             ["vvp", "-n", str(compiled)])
    text = ""
    for command in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise LogicError(f"{command[0]} ran past 10 minutes") from None
        text += done.stdout + done.stderr
        if command[0] == "iverilog" and done.returncode != 0:
            raise LogicError(f"iverilog failed: {text.strip()[-400:]}")
    (folder / "reset_test.log").write_text(text)
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.M)
    if len(found) != 1:
        raise LogicError(f"the reset test printed {len(found)} unknown_outputs lines; see {folder / 'reset_test.log'}")
    return int(found[0])


def select(paths, names):
    """The paths of the named cases, each once. A name with no case fails."""
    found = {path.stem: path for path in paths}
    if missing := [name for name in names if name not in found]:
        raise LogicError(f"no case {', '.join(map(repr, missing))} in {CASES}")
    return [found[name] for name in dict.fromkeys(names)]


def bench(folder, only=()):
    """The sign-off logic bench: the reset test, then every case around the recorded model fit.

    only names the cases of a short bench, which runs them alone, without the reset test.
    """
    folder = pathlib.Path(folder)
    paths = sorted(CASES.glob("*.toml"))
    if not paths:
        raise LogicError(f"no cases in {CASES}")
    if only:
        paths = select(paths, only)
    else:
        print(f"unknown_outputs = {reset_test(folder / 'reset')}")
    library = vco.build(folder / "vco")
    run_cases(paths, folder / "cases", fitted_loop(RECORD, library))
    return 0


def record_fit(fits_json, out=RECORD):
    """Copy a model bench's fits.json as the loop that the logic cases close around."""
    table = json.loads(pathlib.Path(fits_json).read_text())
    result = fits.Fits.from_json(table)
    about = (f"Written by python3 -m baize.logic record from a model bench's fits.json ({result.corner}, schematic "
             "blocks): the loop that the logic cases close around, under each case's own band table.")
    out.write_text(json.dumps({"about": about, "fits": table}, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.logic", description="pll_ctrl through d_cosim in ngspice.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="build the d_cosim library into a folder")
    command.add_argument("folder")
    command = commands.add_parser("smoke", help="run the smoke deck")
    command.add_argument("--out", default=str(ROOT / "build" / "logic" / "smoke"))
    command = commands.add_parser("cases", help="run a folder of logic bench cases")
    command.add_argument("cases")
    command.add_argument("--out", default=str(ROOT / "build" / "logic" / "cases"))
    command.add_argument("--placeholder", action="store_true", help="run the model cases on the placeholder loop")
    command = commands.add_parser("bench", help="the reset test and every case, as sign-off runs them")
    command.add_argument("--case", action="append", default=[], metavar="NAME",
                         help="run only this case, without the reset test (repeatable)")
    command = commands.add_parser("record", help="take a model bench's fits.json as the logic cases' loop")
    command.add_argument("fits")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            return bench(pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")), args.case)
        if args.command == "record":
            record_fit(args.fits)
            return 0
        if args.command == "build":
            print(f"library = {build(args.folder).library}")
        elif args.command == "smoke":
            for name, value in smoke(args.out).items():
                print(f"{name} = {'unknown' if value is None else f'{value:g}'}")
        else:
            paths = sorted(pathlib.Path(args.cases).glob("*.toml"))
            if not paths:
                print(f"error: no cases in {args.cases}", file=sys.stderr)
                return 1
            if args.placeholder:
                loop = PLACEHOLDER_LOOP
            else:
                loop = fitted_loop(RECORD, vco.build(pathlib.Path(args.out) / "vco"))
            return 1 if run_cases(paths, args.out, loop) else 0
    except (LogicError, CaseError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
