"""Every margin of the specification with the wire load on each local net at 0.15 fF and doubled to 0.30 fF."""

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import sys
import textwrap

from . import corners, spice, study

LOADS = ("0.15", "0.30")  # fF
# the benches of the configuration that simulate the blocks, longest first
BENCHES = ("ripple", "loop", "model", "mismatch", "relock", "peaking", "ring", "pump")
CORNERS = ("tt", "ss", "ff")
CORES = 8
COUNTS = {6: "six", 7: "seven", 8: "eight", 9: "nine", 10: "ten"}
CONFIG = corners.ROOT / study.CONFIG
OUT = corners.ROOT / "build" / "wireloads"
DOCUMENT = corners.ROOT / "doc" / "wire_loads.rst"


class WireLoadError(study.StudyError):
    pass


# benches and rows

def rtl_benches(config=CONFIG):
    """The configuration's benches that no corner bears on. Every other bench must be one of the study's own."""
    rtl, analog = [], []
    for entry in study.config_benches(config):
        (rtl if "no_corners" in entry else analog).append(entry["name"])
    if missing := [name for name in analog if name not in BENCHES]:
        raise WireLoadError(f"{config}: the study does not run {', '.join(missing)}, which simulates the blocks")
    if gone := [name for name in BENCHES if name not in analog]:
        raise WireLoadError(f"{config}: no bench {', '.join(gone)} with corners")
    return rtl


def entries(limits=corners.LIMITS, config=CONFIG):
    """Every [[spec]] row, the locked ones first, each with whether it is the project's own."""
    locked = [(entry, False) for entry in study.spec_entries(limits)]
    return locked + [(entry, True) for entry in study.spec_entries(config)]


def bench_of(entry):
    return entry["figure"].split(".")[0]


def bench_settings(found_entries):
    """What sign-off runs each bench at on top of its corner, from the at of its rows, which must agree."""
    found = {}
    for entry, _ in found_entries:
        at = entry.get("at", {})
        if not isinstance(at, dict) or "cwire" in at or any(isinstance(value, (list, dict, str, bool))
                                                           for value in at.values()):
            raise WireLoadError(f"row {entry['name']}: at = {at!r} is not one setting the study can add to cwire")
        at = {name: float(value) for name, value in at.items()}
        if found.setdefault(bench_of(entry), at) != at:
            raise WireLoadError(f"the rows of the {bench_of(entry)} bench are run at different settings")
    return {bench: found.get(bench, {}) for bench in BENCHES}


def setting_text(at):
    units = {"temp": "°C", "vdd": "V"}
    return ", ".join(f"{value:g} {units[name]}" if name in units else f"{name} = {value:g}"
                     for name, value in at.items())


# runs

def load_folder(load):
    return f"cwire_{load.replace('.', 'p')}"


def run_folder(load, bench, corner, root=None):
    return pathlib.Path(root or OUT) / load_folder(load) / bench / corner


def farad(load):
    return float(load) * 1e-15


def simulate(load, bench, corner, at, cores):
    """One bench at one corner and load, single-threaded in its own folder."""
    folder = run_folder(load, bench, corner)
    return study.run(bench, corner, {"cwire": f"{load}e-15"} | at, folder, folder / "run.json", folder / "sim.log",
                     about={"load": load, "cores": cores})


def jobs(benches, loads):
    return [(load, bench, corner) for bench in BENCHES if bench in benches for corner in CORNERS
            for load in LOADS if load in loads]


def run_all(chosen, settings, cores):
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores) as pool:
        waiting = [pool.submit(simulate, load, bench, corner, settings[bench], cores) for load, bench, corner in chosen]
        for done in concurrent.futures.as_completed(waiting):
            done.result()


# reading finished runs

def describe(wanted):
    if not wanted:
        return "the corner's own settings"
    return ", ".join(f"cwire = {value * 1e15:g} fF" if name == "cwire" else f"{name} = {value:g}"
                     for name, value in wanted.items())


def corner_folder(folder, bench, corner, wanted):
    """The one folder that a run gave a bench at a corner with exactly these settings."""
    found = [path for path, (name, settings) in study.bench_folders(folder, bench).items()
             if name == corner and study.same_settings(settings, wanted)]
    if len(found) != 1:
        raise WireLoadError(f"{pathlib.Path(folder) / 'spec' / bench}: {len(found) or 'no'} runs at {corner} with "
                            f"{describe(wanted)}")
    return found[0]


def stop_error(text):
    """The bench's first error line; an ngspice complaint that signoff went on from is no stop."""
    return study.stop_reason(text, simulator=False)


@dataclasses.dataclass
class Run:
    """One bench at one load: each corner's folder and the record of the run that made it, the rows sign-off judged,
    everything each corner printed and any stop. A run read from a whole sign-off run names that run's folder."""
    bench: str
    load: str
    folders: dict  # corner -> the bench's folder
    records: dict  # corner -> record
    values: dict
    figures: dict  # corner -> {name: value}
    stops: dict = dataclasses.field(default_factory=dict)  # corner -> error
    base: pathlib.Path = None  # the page names folders from here
    signoff: pathlib.Path = None

    def figure(self, name, corner):
        try:
            return self.figures[corner][name]
        except KeyError:
            raise WireLoadError(f"{self.folders.get(corner, self.base)}: the {corner} run printed no {name}") from None

    @property
    def tree(self):
        trees = {(record["commit"], tuple(record.get("changed", ()))) for record in self.records.values()}
        if len(trees) != 1:
            raise WireLoadError(f"the {self.bench} runs at {self.load} fF were made on "
                                f"{listing(sorted(study.tree_name(*tree) for tree in trees))}")
        return next(iter(trees))


def gathered(bench, load, folders, records, values, base, signoff=None):
    logs = {corner: study.read_log(path) for corner, path in folders.items()}
    figures = {corner: spice.figures(text) for corner, text in logs.items()}
    stops = {corner: error for corner, text in logs.items() if (error := stop_error(text))}
    return Run(bench, load, folders, records, values, figures, stops, pathlib.Path(base), signoff)


def read_run(load, bench, at, root=None):
    """A bench at one load from the study's own runs, one a corner."""
    wanted = {"cwire": farad(load)} | at
    folders, records, values = {}, {}, {}
    for corner in CORNERS:
        out = run_folder(load, bench, corner, root)
        records[corner] = study.read_record(out / "run.json")
        folders[corner] = corner_folder(out, bench, corner, wanted)
        for row, found in study.read_values(out / "spec" / "values.csv", CORNERS, wanted).items():
            if set(found) != {corner}:
                raise WireLoadError(f"{out / 'spec' / 'values.csv'}: row {row} at {', '.join(found)} in the {corner} "
                                    "run")
            values.setdefault(row, {}).update(found)
    return gathered(bench, load, folders, records, values, root or OUT)


def read_signoff(folder, settings, limits=corners.LIMITS):
    """Every bench at 0.15 fF from a whole sign-off run, which must have been made at the specification's own load.

    The run's folders carry no cwire in their names, so the load is read from the corners it ran and, later, from
    every deck it wrote.
    """
    folder = pathlib.Path(folder)
    report, record = study.read_signoff(folder)
    try:
        found = corners.load(limits)
    except corners.CornerError as error:
        raise WireLoadError(str(error)) from None
    if other := [corner.name for corner in found.values()
                 if not math.isclose(corner.params["cwire"], farad(LOADS[0]), rel_tol=1e-6)]:
        raise WireLoadError(f"{limits}: cwire is not {LOADS[0]} fF at {', '.join(other)}, so a sign-off run is not the "
                            f"{LOADS[0]} fF side")
    record = record | {"verdict": report["verdict"]}
    runs = {}
    for bench in BENCHES:
        folders = {corner: corner_folder(folder, bench, corner, settings[bench]) for corner in CORNERS}
        values = study.read_values(folder / "spec" / "values.csv", CORNERS, settings[bench])
        runs[bench] = gathered(bench, LOADS[0], folders, {corner: record for corner in CORNERS}, values,
                               folder.parent, folder)
    return runs


def check_signoff_tree(runs, root=corners.ROOT):
    """A sign-off run of another tree than the one about to run the doubled load is refused before any run starts."""
    run = runs[BENCHES[0]]
    now = study.tree(root)
    if run.tree != (now[0], tuple(now[1])):
        raise WireLoadError(f"{run.signoff}: the sign-off run was made on {study.tree_name(*run.tree)} and the tree is "
                            f"now {study.tree_name(*now)}, so its figures are not the {LOADS[0]} fF side of these runs")


def read_runs(settings, root=None, signoff=None):
    low = read_signoff(signoff, settings) if signoff else {bench: read_run(LOADS[0], bench, settings[bench], root)
                                                           for bench in BENCHES}
    return {LOADS[0]: low, LOADS[1]: {bench: read_run(LOADS[1], bench, settings[bench], root) for bench in BENCHES}}


def check_trees(runs):
    """Both loads of every bench must come from one tree, and from one that did not move during a run."""
    for bench in BENCHES:
        records = [record for load in LOADS for record in runs[load][bench].records.values()]
        if any("moved_to" in record for record in records):
            raise WireLoadError(f"the tree moved during a {bench} run")
        trees = {load: runs[load][bench].tree for load in LOADS}
        if len(set(trees.values())) != 1:
            raise WireLoadError(f"the {bench} runs were made on " + " and ".join(
                f"{study.tree_name(*tree)} at {load} fF" + (" (the sign-off run)" if runs[load][bench].signoff else "")
                for load, tree in trees.items()))


# wire load in every deck

INCLUDE = re.compile(r"""(?mi)^\s*\.include\s+['"]?([^'"\s]+)""")
CWIRE = re.compile(r"(?mi)^\s*\.param\b[^\n]*?\bcwire\s*=\s*([^\s{}]+)")


def deck_loads(deck, cache=None):
    """Every cwire a deck sets, itself or through its includes, and whether any of that text uses {cwire}."""
    cache = {} if cache is None else cache
    seen, pending, loads, used = set(), [pathlib.Path(deck)], [], False
    while pending:
        path = pending.pop().resolve()
        if path in seen:
            continue
        seen.add(path)
        if path not in cache:
            try:
                text = path.read_text(errors="replace")
            except OSError as error:
                raise WireLoadError(f"{deck}: cannot read the included {path}: {error}") from None
            cache[path] = ([spice.number(value) for value in CWIRE.findall(text)], "{cwire" in text.lower(),
                           [pathlib.Path(name) for name in INCLUDE.findall(text)])
        own, uses, includes = cache[path]
        loads += own
        used |= uses
        pending += [name if name.is_absolute() else path.parent / name for name in includes]
    return loads, used


def check_loads(run):
    """Each deck of the run that reads {cwire} must set it to the run's load, and nothing else; the count of such decks."""
    decks, cache = 0, {}
    for folder in run.folders.values():
        for deck in sorted(pathlib.Path(folder).rglob("*.sp")):
            loads, used = deck_loads(deck, cache)
            if not used:
                continue
            if not loads or any(not math.isclose(value, farad(run.load), rel_tol=1e-6) for value in loads):
                raise WireLoadError(f"{deck}: reads cwire but sets {loads or 'none'}, not {run.load} fF")
            decks += 1
    if not decks:
        raise WireLoadError(f"{run.base}: no deck of the {run.bench} runs at {run.load} fF reads cwire")
    return decks


def where_set(run, corner, name):
    """The file of one corner's run that sets cwire, named from the runs' base, and its line."""
    path = run.folders[corner] / name
    try:
        match = CWIRE.search(path.read_text())
    except OSError as error:
        raise WireLoadError(f"{path}: {error}") from None
    if not match:
        raise WireLoadError(f"{path}: sets no cwire")
    return path.relative_to(run.base), match[0].strip()


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str  # bench.name as printed
    sense: str
    limit: float
    unit: str
    corners: tuple
    source: str
    about: str = ""
    stretch: bool = False
    own: bool = False
    at: tuple = ()  # (name, value) pairs the bench runs at on top of its corner

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def printed_name(self):
        return self.figure.split(".", 1)[1]

    def limit_text(self):
        return f"{'≤' if self.sense == 'max' else '≥'} {self.limit:g}"

    def label(self):
        return f"``{self.name}``" + (" (stretch)" if self.stretch else "") + (" (own)" if self.own else "")

    def bench_text(self):
        return f"``{self.bench}``" + (f" at {setting_text(dict(self.at))}" if self.at else "") + f", {self.source}"


SOURCES = {"ring": "schematic", "pump": "schematic", "loop": "schematic", "mismatch": "schematic",
           "ripple": "schematic", "model": "model", "peaking": "model", "relock": "model"}
SPECIAL_SOURCES = {"loop.model_error_pct": "model against schematic", "model.jitter_ps": "estimate",
                   "model.area_um2": "estimate"}


def source(figure):
    return SPECIAL_SOURCES.get(figure, SOURCES[figure.split(".")[0]])


def spec_rows(limits=corners.LIMITS, config=CONFIG):
    """The rows that the study's benches judge, the rows of the benches that judge RTL, and the rows with no limit."""
    found = entries(limits, config)
    settings = bench_settings(found)
    rtl = rtl_benches(config)
    rows, others = [], {"rtl": [], "reported": []}
    for entry, own in found:
        bench = bench_of(entry)
        if bench in rtl:
            others["rtl"].append(entry)
            continue
        if bench not in BENCHES:
            raise WireLoadError(f"row {entry['name']}: no bench {bench} in {config}")
        if "max" in entry and "min" in entry:
            raise WireLoadError(f"row {entry['name']} has both a max and a min")
        if "max" not in entry and "min" not in entry:
            others["reported"].append(entry)
            continue
        sense = "max" if "max" in entry else "min"
        rows.append(Row(entry["name"], entry["figure"], sense, float(entry[sense]), entry.get("unit", ""),
                        tuple(entry.get("corners", CORNERS)), source(entry["figure"]), entry.get("about", ""),
                        bool(entry.get("stretch")), own, tuple(settings[bench].items())))
    if missing := [bench for bench in BENCHES if not any(row.bench == bench for row in rows)]:
        raise WireLoadError(f"{limits}: no row with a limit reads the {', '.join(missing)} bench")
    return rows, others


# Budgets of the architecture that no row of the specification holds, or holds more tightly than the row
BUDGETS = (
    Row("reset_pulse_low", "model.pfd_reset_ps", "min", 40, "ps", ("tt",), "schematic", "PFD reset pulse, tt"),
    Row("reset_pulse_high", "model.pfd_reset_ps", "max", 60, "ps", ("tt",), "schematic", "PFD reset pulse, tt"),
    Row("reset_pulse_ss", "model.pfd_reset_ps", "max", 80, "ps", ("ss",), "schematic", "PFD reset pulse, ss"),
    Row("up_pulse_low", "pump.up_pulse_ps", "min", 40, "ps", ("tt",), "schematic", "UP pulse in lock, tt"),
    Row("up_pulse_high", "pump.up_pulse_ps", "max", 60, "ps", ("tt",), "schematic", "UP pulse in lock, tt"),
    Row("up_pulse_ss", "pump.up_pulse_ps", "max", 80, "ps", ("ss",), "schematic", "UP pulse in lock, ss"),
    Row("range_high_ss", "ring.fmax_ghz", "min", 7.0, "GHz", ("ss",), "schematic", "fastest band at the window bottom, ss"),
    Row("range_low_ff", "ring.fmin_ghz", "max", 2.9, "GHz", ("ff",), "schematic", "slowest band at the window top, ff"),
    Row("static_offset", "pump.offset_ps", "max", 2.0, "ps", CORNERS, "schematic",
        "static phase offset in lock (magnitude)"),
    Row("ripple_vctrl", "pump.ripple_vctrl_mv", "max", 0.15, "mV", CORNERS, "schematic", "400 MHz ripple on vctrl"),
    Row("ripple_vbp", "pump.ripple_vbp_mv", "max", 0.15, "mV", CORNERS, "schematic", "400 MHz ripple on vbp"),
    Row("settling_aim", "loop.settle_cycles", "max", 34, "cycles", CORNERS, "schematic", "settling of the 200 ps step"),
    Row("power_budget", "loop.power_mw", "max", 2.5, "mW", ("tt",), "schematic", "power at 6.4 GHz, tt"),
    Row("bandwidth_aim_low", "model.bw_min_mhz", "min", 14, "MHz", CORNERS, "model", "least bandwidth over N"),
    Row("bandwidth_aim_high", "model.bw_max_mhz", "max", 38, "MHz", CORNERS, "model", "greatest bandwidth over N"),
    Row("peaking_aim", "model.peaking_db", "max", 1.8, "dB", CORNERS, "model", "greatest peaking over N"),
    Row("cold_lock_budget", "model.cold_lock_ns", "max", 960, "ns", CORNERS, "model", "cold lock"),
    Row("jitter_budget", "model.jitter_ps", "max", 1.7, "ps", CORNERS, "estimate", "integrated jitter"),
    Row("jitter_ring", "model.jitter_ring_ps", "max", 1.5, "ps", CORNERS, "estimate", "ring's share of the jitter"),
    Row("jitter_pump_bias", "model.jitter_pump_bias_ps", "max", 0.8, "ps", CORNERS, "estimate",
        "pumps' and bias generator's share"),
    Row("jitter_divider_pfd", "model.jitter_divider_pfd_ps", "max", 0.3, "ps", CORNERS, "estimate",
        "dividers' and PFD's share"),
    Row("jitter_reference", "model.jitter_reference_ps", "max", 0.1, "ps", CORNERS, "estimate", "reference's share"),
)
MAGNITUDE = {"pump.offset_ps"}


@dataclasses.dataclass(frozen=True)
class Figure:
    """One corner's figure, and the error its run stopped on, if it did. A figure from a run that stopped was printed
    before the stop, so sign-off judged nothing there."""
    value: float | None
    stop: str | None = None


@dataclasses.dataclass
class Result:
    row: Row
    figures: dict  # load -> {corner: Figure}
    runs: dict  # load -> Run

    def judged(self, load):
        """Each corner's value, by magnitude where the budget asks for it, leaving out corners with none."""
        found = {corner: figure.value for corner, figure in self.figures[load].items() if figure.value is not None}
        if self.row.figure in MAGNITUDE:
            found = {corner: abs(value) for corner, value in found.items()}
        return found

    def stopped(self, load):
        return [corner for corner, figure in self.figures[load].items() if figure.stop]

    def missing(self, load):
        return [corner for corner, figure in self.figures[load].items() if figure.value is None]

    def worst(self, load):
        judged = self.judged(load)
        return study.worst(judged, self.row.sense) if judged else (None, None)

    def margin(self, load, corner=None):
        """The margin at the worst corner, or at one corner; None where a corner that it covers has no figure."""
        if corner is None:
            if self.missing(load):
                return None
            corner, value = self.worst(load)
        else:
            value = self.judged(load).get(corner)
        return None if value is None else study.margin(value, self.row.limit, self.row.sense)

    def change(self):
        before, after = (self.margin(load) for load in LOADS)
        return None if before is None or after is None else after - before

    def moved(self):
        """A margin moves by the quarter rule, and a run that stops where it ran through before counts as moved."""
        if any(self.stopped(LOADS[1])) and not any(self.stopped(LOADS[0])):
            return True
        change = self.change()
        return change is not None and study.moves(self.margin(LOADS[0]), self.margin(LOADS[1]))


def corner_figure(run, row, corner, judged=None):
    """A figure that sign-off judged, else what the corner's run printed before it stopped; a figure that is simply
    missing is an error."""
    stop = run.stops.get(corner)
    if judged is not None:
        return Figure(judged, stop)
    if stop is None:
        raise WireLoadError(f"{run.folders[corner]}: no {row.printed_name} at {corner}, and the run did not stop on an "
                            "error")
    return Figure(run.figures[corner].get(row.printed_name), stop)


def spec_result(row, runs):
    figures = {}
    for load in LOADS:
        run = runs[load][row.bench]
        found = run.values.get(row.name, {})
        figures[load] = {}
        for corner in row.corners:
            if corner in found:
                echoed = run.figure(row.printed_name, corner)
                if not math.isclose(echoed, found[corner][0], rel_tol=1e-4, abs_tol=1e-9):
                    raise WireLoadError(f"{run.folders[corner]}: row {row.name} reads {found[corner][0]} in values.csv "
                                        f"and {echoed} in the log")
            figures[load][corner] = corner_figure(run, row, corner, found[corner][0] if corner in found else None)
    return Result(row, figures, {load: runs[load][row.bench] for load in LOADS})


def budget_result(row, runs):
    figures = {}
    for load in LOADS:
        run = runs[load][row.bench]
        figures[load] = {corner: corner_figure(run, row, corner, run.figures[corner].get(row.printed_name))
                         for corner in row.corners}
    return Result(row, figures, {load: runs[load][row.bench] for load in LOADS})


# document

# Why each margin that moves does so. A note may quote a printed figure as {bench.name@corner/load}; other figures
# come from development runs outside the benches and say so.
NOTES = {
    ("reset_pulse_low", "reset_pulse_high", "reset_pulse_ss", "up_pulse_low", "up_pulse_high", "up_pulse_ss"): """
        The PFD's reset delay is two stages of two gates in series, drawn so that their own capacitance outweighs the
        wire load, and the pulse still grows by about a tenth with the load: the reset pulse of the model bench's fit
        from {model.pfd_reset_ps@tt/0.15} to {model.pfd_reset_ps@tt/0.30} ps at tt and from
        {model.pfd_reset_ps@ss/0.15} to {model.pfd_reset_ps@ss/0.30} ps at ss, and the UP pulse in lock on the pump
        bench from {pump.up_pulse_ps@tt/0.15} to {pump.up_pulse_ps@tt/0.30} ps at tt and from
        {pump.up_pulse_ps@ss/0.15} to {pump.up_pulse_ps@ss/0.30} ps at ss. Each stays inside the architecture's 40 to
        60 ps at tt and 80 ps at ss, and the lower bound gains the margin that the upper one loses.
        """,
    ("ripple_vbp",): """
        Both pumps conduct for the whole reset pulse in every reference cycle and the proportional drains are not
        steered, so the 400 MHz ripple on ``vbp`` grows with the pulse, from {pump.ripple_vbp_mv@ff/0.15} to
        {pump.ripple_vbp_mv@ff/0.30} mV at ff, over the 0.15 mV budget at both loads (``vbp_ripple`` in
        ``signoff/pending``). The margin moves because it is small: the ripple itself grows by about 4%, and the spur
        stays at {pump.spur_dbc@ff/0.30} dBc at ff against {pump.spur_dbc@ff/0.15} dBc. No run held the pulse fixed
        while the load changed.
        """,
    ("settling_aim",): """
        At ff the transistor loop's step overshoots {loop.transistor_overshoot_ps@ff/0.15} ps at 0.15 fF and
        {loop.transistor_overshoot_ps@ff/0.30} ps at 0.30 fF, and settles in {loop.settle_cycles@ff/0.15} and
        {loop.settle_cycles@ff/0.30} cycles against the 34-cycle aim and the 40-cycle row. At tt and ss the settling
        is unchanged within a cycle. No run has separated which block's load adds the two cycles.
        """,
    ("bandwidth_aim_high",): """
        The greatest bandwidth over N at ss falls from {model.bw_max_mhz@ss/0.15} to {model.bw_max_mhz@ss/0.30} MHz,
        so a margin of under 1 MHz to the 38 MHz aim grows by more than a quarter of itself; at tt the greatest
        bandwidth rises from {model.bw_max_mhz@tt/0.15} to {model.bw_max_mhz@tt/0.30} MHz and stays the further from
        the aim.
        """,
    ("cold_lock_budget",): """
        At ff both loads find band 4 and code 1 by the same three counts, and the search ends 731.3 ns after ``rst_n``
        rises at both (read from ``pll_ctrl``'s outputs in the cold-lock decks of these two runs). ``locked`` then
        rises 210.0 ns later at 0.15 fF and 510.0 ns later at 0.30 fF, so the cold lock reads
        {model.cold_lock_ns@ff/0.15} and {model.cold_lock_ns@ff/0.30} ns against the 960 ns budget and the 2 us row.
        The lock detector asks for 16 reference cycles in a row with ``early`` low, and the lock window's fit at ff reads
        {model.lockwin_up_first_ps@ff/0.15} and {model.lockwin_up_first_ps@ff/0.30} ps; no run has yet traced the
        phase error through the 120 extra cycles. At tt the cold lock moves from {model.cold_lock_ns@tt/0.15} to
        {model.cold_lock_ns@tt/0.30} ns, just over the budget, and at ss, already over it, from
        {model.cold_lock_ns@ss/0.15} to {model.cold_lock_ns@ss/0.30} ns (``cold_lock_budget`` in
        ``signoff/pending``).
        """,
}


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def signed(value):
    text = number(value)
    return text if text.startswith("-") or text == "0" else "+" + text


def table(header, lines):
    """An RST list-table, for cells of running text."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *lines]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out + [""]


def grid(header, lines):
    """An RST simple table, one line a row, for figures."""
    widths = [max(len(str(cells[column])) for cells in [header, *lines]) for column in range(len(header))]
    border = "  ".join("=" * width for width in widths)

    def row(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [border, row(header), border, *[row(cells) for cells in lines], border, ""]


def figure_text(result, load):
    """The worst corner's figure for a table, marked where sign-off judged nothing."""
    corner, value = result.worst(load)
    if value is None:
        return "none"
    text = number(value) + (f" ({corner})" if len(result.row.corners) > 1 else "")
    return text + ("*" if result.figures[load][corner].stop else "")


def result_lines(results):
    lines = []
    for result in results:
        row = result.row
        cells = [row.label(), f"{row.limit_text()} {row.unit}"]
        for load in LOADS:
            text = figure_text(result, load)
            if (missing := result.missing(load)) and len(missing) < len(row.corners):
                text += f", none at {', '.join(missing)}"
            before = result.margin(load)
            cells += [text, "none" if before is None else number(before)]
        change = result.change()
        cells += ["none" if change is None else signed(change), "yes" if result.moved() else "no", row.bench_text()]
        lines.append(cells)
    return lines


def corner_lines(results):
    lines = []
    for result in results:
        for corner in result.row.corners:
            margins = [result.margin(load, corner) for load in LOADS]
            change = None if None in margins else margins[1] - margins[0]
            cells = [f"``{result.row.name}``", corner]
            for load in LOADS:
                value = result.judged(load).get(corner)
                marked = "*" if result.figures[load][corner].stop else ""
                cells.append("none" if value is None else number(value) + marked)
            cells += ["none" if value is None else number(value) for value in margins]
            lines.append(cells + ["none" if change is None else signed(change)])
    return lines


FIGURE = re.compile(r"\{(\w+)\.(\w+)@(\w+)/([0-9.]+)\}")


def fill(text, runs):
    """A note with each {bench.name@corner/load} replaced by that run's printed figure."""
    def figure(match):
        bench, name, corner, load = match.groups()
        if load not in runs or bench not in runs[load]:
            raise WireLoadError(f"a note quotes {match[0]}, which no run gives")
        return number(runs[load][bench].figure(name, corner))

    return FIGURE.sub(figure, text)


def notes(results, runs):
    """A paragraph for each group of margins that move. A margin that moves with no note, or a note on one that doesn't,
    is an error, so the notes cannot drift from the runs."""
    moved = {result.row.name: result for result in results if result.moved()}
    covered = [name for names in NOTES for name in names]
    if missing := [name for name in moved if name not in covered]:
        raise WireLoadError(f"no note on why these margins move: {', '.join(missing)}")
    if stale := [name for name in covered if name not in moved]:
        raise WireLoadError(f"notes on margins that do not move: {', '.join(stale)}")
    lines = []
    for names, text in NOTES.items():
        lines += [", ".join(f"``{name}``" for name in names), *paragraph(fill(text, runs), indent="   "), ""]
    return lines


def shown(folder):
    """A folder as the page names it: from the project's root, or by its own name when it lies elsewhere."""
    folder = pathlib.Path(folder).resolve()
    return str(folder.relative_to(corners.ROOT)) if folder.is_relative_to(corners.ROOT) else folder.name


def commit_text(record):
    changed = " with " + ", ".join(record["changed"]) + " changed" if record.get("changed") else ""
    return f"``{record['commit']}``{changed}"


def runs_lines(runs):
    lines = []
    for load in LOADS:
        if runs[load][BENCHES[0]].signoff:
            record = runs[load][BENCHES[0]].records[CORNERS[0]]
            lines.append([f"every bench at {load} fF", f"``{record['command']}``", commit_text(record),
                          f"{record['exit']}, verdict {record['verdict']}", f"{number(record['cpu_minutes'])} in all"])
            continue
        for bench in BENCHES:
            records = runs[load][bench].records
            lines.append([f"``{bench}`` at {load} fF", f"``{records[CORNERS[0]]['command']}``, and alike at "
                          f"{listing(CORNERS[1:])}", commit_text(records[CORNERS[0]]),
                          ", ".join(str(records[corner]["exit"]) for corner in CORNERS),
                          ", ".join(number(records[corner]["cpu_minutes"]) for corner in CORNERS)])
    return lines


def stop_lines(runs):
    lines = []
    for load in LOADS:
        for bench in BENCHES:
            for corner in CORNERS:
                if error := runs[load][bench].stops.get(corner):
                    lines.append([f"``{bench}``", corner, f"{load} fF", error])
    return lines


def names(entries):
    return listing([f"``{entry['name']}``" for entry in entries])


def paragraph(text, indent=""):
    return textwrap.wrap(" ".join(text.split()), 120 - len(indent), initial_indent=indent, subsequent_indent=indent,
                         break_on_hyphens=False, break_long_words=False)


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def differing(commits):
    """The files that differ between the first and the last of some commits."""
    return [f"``{name}``" for name in study.changed_between(commits[0], commits[-1])]


def commit_sentence(runs):
    benches = {}
    for bench in BENCHES:
        benches.setdefault(runs[LOADS[1]][bench].tree[0], []).append(f"``{bench}``")
    if len(benches) == 1:
        return f"Every run was made on commit ``{next(iter(benches))}``."
    parts = [f"{listing(found)} on ``{head}``" for head, found in benches.items()]
    return (f"The runs were made on {len(benches)} commits, {listing(parts)}, each bench at both loads on the same "
            "one. "
            f"The files that differ between the first and the last commit are {listing(differing(list(benches)))}.")


def side_sentence(runs):
    """Where each load's figures come from."""
    own = [load for load in LOADS if not runs[load][BENCHES[0]].signoff]
    cores = {record.get("cores") for load in own for run in runs[load].values() for record in run.records.values()}
    at_once = f", with at most {cores.pop()} running at once" if len(cores) == 1 and None not in cores else ""
    study_runs = (f"the study's own ``signoff sim`` runs in ``{shown(OUT)}``, one a bench, corner and load, each on "
                  f"one core{at_once}")
    if len(own) == len(LOADS):
        return f"Both loads come from {study_runs}."
    signoff = runs[LOADS[0]][BENCHES[0]]
    verdict = signoff.records[CORNERS[0]]["verdict"]
    return (f"The {LOADS[0]} fF side is read from the whole sign-off run in ``{shown(signoff.signoff)}`` (verdict "
            f"{verdict}), made on the same commit as the {LOADS[1]} fF side, which comes from {study_runs}.")


def reported_sentence(entries_found, runs):
    """Rows with no limit, and what their figure reads at both loads."""
    words = []
    for entry in entries_found:
        bench, name = entry["figure"].split(".", 1)
        unit = {"um2": "µm²"}.get(entry.get("unit", ""), entry.get("unit", ""))
        reads, absent = [], []
        for load in LOADS:
            run = runs[load][bench]
            values = {corner: run.values.get(entry["name"], {}).get(corner, (run.figures[corner].get(name),))[0]
                      for corner in CORNERS}
            found = [value for value in values.values() if value is not None]
            if not found:
                absent.append(f"{load} fF")
                continue
            text = number(min(found)) if min(found) == max(found) else f"{number(min(found))} to {number(max(found))}"
            text += f" {unit}"
            if missing := [corner for corner, value in values.items() if value is None]:
                text += f" (none at {listing(missing)})"
            reads.append(f"{text} at {load} fF")
        found_text = [f"reads {listing(reads)}"] if reads else []
        found_text += [f"has no figure at {listing(absent)}"] if absent else []
        words.append(f"The row ``{entry['name']}`` has no limit and is only reported. It {' and '.join(found_text)}.")
    return " ".join(words)


def document(runs, limits=corners.LIMITS, config=CONFIG):
    rows, others = spec_rows(limits, config)
    results = [spec_result(row, runs) for row in rows]
    budgets = [budget_result(row, runs) for row in BUDGETS]
    checked = {load: sum(check_loads(runs[load][bench]) for bench in BENCHES) for load in LOADS}
    check_trees(runs)
    seen = {bench: where_set(runs[LOADS[1]][bench], "ss", "run.sp" if bench == "ring" else "header.spice")
            for bench in ("ring", "model")}
    header = ["Row", "Limit", "0.15 fF", "Margin", "0.30 fF", "Margin", "Change", "Moves", "Bench, source"]
    rtl = sorted({bench_of(entry) for entry in others["rtl"]}, key=lambda bench: bench != "logic")
    settled = [row for row in rows if row.at]
    sources = [f"the runs in {shown(OUT)}/"] + [f"the sign-off run in {shown(runs[load][BENCHES[0]].signoff)}/"
                                                 for load in LOADS if runs[load][BENCHES[0]].signoff]

    lines = [f".. Generated by ``make wireloads`` (``python3 -m baize.wireloads``) from {' and '.join(sources)}.",
             "   Rebuild it with ``python3 -m baize.wireloads --document-only`` rather than editing it.", "",
             "Wire loads", "==========", ""]
    lines += paragraph(
        "Every local net of every block carries an estimated wire load ``{cwire}``, which the specification sets to "
        "0.15 fF at every corner. No block of baize-clock is drawn yet, so nothing is extracted, and this study stands "
        "where a layout would. We double ``cwire`` to 0.30 fF on every local net at once and run the "
        f"{COUNTS.get(len(BENCHES), len(BENCHES))} sign-off benches that simulate the blocks "
        f"({listing([f'``{bench}``' for bench in BENCHES])}) at tt, ss and ff through "
        "``signoff sim --at cwire=0.30e-15``. "
        + " ".join(f"The {bench} bench runs at {setting_text(dict(at))} at both loads, as sign-off runs it."
                   for bench, at in dict((row.bench, row.at) for row in settled).items())
        + f" {side_sentence(runs)} The model, peaking and relock benches fit the behavioural loop to their own block "
        "runs, so at 0.30 fF every model figure comes from a model refitted to the doubled-load blocks.") + [""]
    lines += paragraph(
        "A margin is the limit minus the figure for a maximum, and the figure minus the limit for a minimum, at the "
        "corner nearest the limit, so a negative margin is a miss. A margin moves when it changes by more than a quarter "
        "of itself between the two loads. For example, a settling margin of 4 cycles moves if it becomes 2.9 or 5.1. A "
        "run that stops at 0.30 fF where it ran through at 0.15 fF also counts as a margin that moves. \"Schematic\" is "
        "the transistor netlist of every block, \"model\" the fitted behavioural loop and \"estimate\" the model's noise "
        "budget.") + [""]

    lines += ["Specification rows", "------------------", ""]
    lines += paragraph(" ".join(failing_sentence(results, load) for load in LOADS)) + [""]
    lines += grid(header, result_lines(results))
    lines += paragraph(
        "A figure marked * was printed by a run that stopped later, so sign-off judged nothing there, and \"none\" "
        "marks a corner whose run stopped before it printed the figure (see Stops). A row's margin is given only when "
        "every corner it covers has a figure. A stretch row gates nothing in sign-off, and \"own\" marks a row of the "
        "project's configuration beside the locked ones.") + [""]
    lines += paragraph(
        f"The wire load does not reach the rows of the {listing([f'``{bench}``' for bench in rtl])} benches "
        f"({names(others['rtl'])}), which judge RTL and the logic's own layout flow. "
        f"{reported_sentence(others['reported'], runs)}") + [""]

    lines += ["Architecture budgets", "--------------------", ""]
    lines += paragraph(
        "These are the block budgets and design aims of the architecture. Each is the reference for a figure that no "
        "row holds, such as the PFD reset pulse, or that a row holds more loosely. A budget missed at 0.15 fF is "
        "already in the pending list.") + [""]
    lines += grid(["Budget", "Figure", "Reference", *header[2:]],
                  [[cells[0], result.row.about, *cells[1:]] for cells, result in zip(result_lines(budgets), budgets)])

    lines += ["Margins that move", "-----------------", ""]
    lines += notes(results + budgets, runs) or ["No margin moves by more than a quarter of itself.", ""]

    if stops := stop_lines(runs):
        lines += ["Stops", "-----", "", "These runs stopped on an error, and sign-off took no figure from them.", ""]
        lines += table(["Bench", "Corner", "Load", "Error"], stops)

    lines += ["Each corner", "-----------", ""]
    lines += grid(["Row or budget", "Corner", "0.15 fF", "0.30 fF", "Margin at 0.15 fF", "Margin at 0.30 fF", "Change"],
                  corner_lines(results + budgets))

    lines += ["Runs", "----", ""]
    whole = any(runs[load][BENCHES[0]].signoff for load in LOADS)
    lines += paragraph(
        f"{commit_sentence(runs)} Each study run is one ``signoff sim`` of one bench at one corner, and its exit and "
        "CPU minutes are given for tt, ss and ff in that order."
        + (" The sign-off run's CPU minutes are those of the whole run, faults included." if whole else "")) + [""]
    lines += table(["Run", "Command", "Commit", "Exit", "CPU minutes"], runs_lines(runs))
    lines += paragraph(
        f"Each deck of these runs that reads ``{{cwire}}`` was read back with its includes, and every one sets "
        f"``cwire`` to its run's load and to nothing else: {checked[LOADS[0]]} decks at 0.15 fF and "
        f"{checked[LOADS[1]]} at 0.30 fF. The deck benches set it among the header lines of each deck "
        f"(``{seen['ring'][1]}`` in ``{seen['ring'][0]}``), and the command benches include sign-off's header in every "
        f"block deck they write (``{seen['model'][1]}`` in ``{seen['model'][0]}``).") + [""]
    return "\n".join(lines).rstrip() + "\n"


def failing_sentence(results, load):
    """The rows that miss or have no figure at a load, the gating ones apart from the stretch rows."""
    def failing(stretch):
        return [f"``{result.row.name}``" for result in results if result.row.stretch == stretch
                and (result.missing(load) or result.stopped(load) or result.margin(load) < 0)]

    gating, stretch = failing(False), failing(True)
    if not gating and not stretch:
        return f"At {load} fF every row has a figure and meets its limit."
    rows = f"{'rows' if len(stretch) > 1 else 'row'} {listing(stretch)}"
    verbs = "miss or have" if len(stretch) > 1 else "misses or has"
    if not gating:
        return (f"At {load} fF every row that gates has a figure and meets its limit, and the stretch {rows} {verbs} "
                "no figure.")
    text = f"At {load} fF these rows miss or have no figure: {listing(gating)}."
    if stretch:
        return text + f" The stretch {rows} {verbs} no figure as well."
    return text + " Every stretch row meets its limit."


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.wireloads")
    parser.add_argument("--bench", nargs="+", choices=BENCHES, default=list(BENCHES), help="run only these benches")
    parser.add_argument("--load", nargs="+", choices=LOADS, help="run only these wire loads in fF (default both, or "
                        f"{LOADS[1]} alone with --signoff)")
    parser.add_argument("--signoff", metavar="FOLDER", help=f"read the {LOADS[0]} fF side from this whole sign-off run "
                        "(make signoff), which must be of the same commit")
    parser.add_argument("--document-only", action="store_true", help="write the document from finished runs, run nothing")
    parser.add_argument("-j", "--cores", type=int, default=CORES,
                        help=f"ngspice runs at once, one a core (default {CORES})")
    args = parser.parse_args(argv)
    loads = args.load or (LOADS[1:] if args.signoff else LOADS)
    if args.signoff and LOADS[0] in loads:
        parser.error(f"--signoff gives the {LOADS[0]} fF side, so that load is not run as well")
    if args.cores < 1:
        parser.error("--cores must be at least 1")

    settings = bench_settings(entries())
    spec_rows()
    if not args.document_only:
        if args.signoff:
            check_signoff_tree(read_signoff(args.signoff, settings))
        run_all(jobs(args.bench, loads), settings, args.cores)
        if set(args.bench) != set(BENCHES) or {*loads} | ({LOADS[0]} if args.signoff else set()) != set(LOADS):
            print("some runs only, so the document is left as it was (--document-only writes it from finished runs)")
            return 0
    DOCUMENT.write_text(document(read_runs(settings, signoff=args.signoff)))
    print(f"wrote {DOCUMENT.relative_to(corners.ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (study.StudyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
