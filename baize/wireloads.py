"""Every margin of the specification with the wire load on each local net at 0.15 fF and doubled to 0.30 fF."""

import argparse
import dataclasses
import math
import pathlib
import re
import sys
import textwrap

from . import corners, spice, study

LOADS = ("0.15", "0.30")  # fF
BENCHES = ("ring", "pump", "loop", "model")
CORNERS = ("tt", "ss", "ff")
OUT = corners.ROOT / "build" / "wireloads"
DOCUMENT = corners.ROOT / "doc" / "wire_loads.rst"


class WireLoadError(study.StudyError):
    pass


# runs

def load_folder(load):
    return f"cwire_{load.replace('.', 'p')}"


def run_folder(load, bench, root=None):
    return pathlib.Path(root or OUT) / load_folder(load) / bench


def farad(load):
    return float(load) * 1e-15


def simulate(load, bench, cores):
    folder = run_folder(load, bench)
    return study.run(bench, ",".join(CORNERS), {"cwire": f"{load}e-15"}, folder, folder / "run.json", folder / "sim.log",
                     cores)


# reading finished runs

def same_load(found, load):
    return study.same_settings(found, {"cwire": farad(load)})


def corner_folders(folder, bench, load):
    """Each corner's run folder of a bench at this load, leaving out runs with more settings (the model at 125 C)."""
    found = {corner: path for path, (corner, settings) in study.bench_folders(folder, bench).items()
             if corner in CORNERS and same_load(settings, load)}
    if missing := [corner for corner in CORNERS if corner not in found]:
        raise WireLoadError(f"{pathlib.Path(folder) / 'spec' / bench}: no run at {', '.join(missing)} with cwire = {load} fF")
    return found


def stop_error(text):
    """The bench's first error line; an ngspice complaint that signoff went on from is no stop."""
    return study.stop_reason(text, simulator=False)


@dataclasses.dataclass
class Run:
    """One bench at one load: its record, the rows it gave at each corner, everything it printed and any stop."""
    bench: str
    load: str
    folder: pathlib.Path
    record: dict
    values: dict
    figures: dict  # corner -> {name: value}
    stops: dict = dataclasses.field(default_factory=dict)  # corner -> error

    def figure(self, name, corner):
        try:
            return self.figures[corner][name]
        except KeyError:
            raise WireLoadError(f"{self.folder}: the {corner} run printed no {name}") from None


def read_run(load, bench, root=None):
    folder = run_folder(load, bench, root)
    record = study.read_record(folder / "run.json")
    values = study.read_values(folder / "spec" / "values.csv", CORNERS, {"cwire": farad(load)})
    logs = {corner: study.read_log(path) for corner, path in corner_folders(folder, bench, load).items()}
    figures = {corner: spice.figures(text) for corner, text in logs.items()}
    stops = {corner: error for corner, text in logs.items() if (error := stop_error(text))}
    return Run(bench, load, folder, record, values, figures, stops)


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
    for corner, folder in corner_folders(run.folder, run.bench, run.load).items():
        for deck in sorted(folder.rglob("*.sp")):
            loads, used = deck_loads(deck, cache)
            if not used:
                continue
            if not loads or any(not math.isclose(value, farad(run.load), rel_tol=1e-6) for value in loads):
                raise WireLoadError(f"{deck}: reads cwire but sets {loads or 'none'}, not {run.load} fF")
            decks += 1
    if not decks:
        raise WireLoadError(f"{run.folder}: no deck that reads cwire")
    return decks


def where_set(run, corner, name):
    """The file of one corner's run that sets cwire, relative to the runs, and its line."""
    path = corner_folders(run.folder, run.bench, run.load)[corner] / name
    try:
        match = CWIRE.search(path.read_text())
    except OSError as error:
        raise WireLoadError(f"{path}: {error}") from None
    if not match:
        raise WireLoadError(f"{path}: sets no cwire")
    return path.relative_to(run.folder.parent.parent), match[0].strip()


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

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def printed_name(self):
        return self.figure.split(".", 1)[1]

    def limit_text(self):
        return f"{'≤' if self.sense == 'max' else '≥'} {self.limit:g}"


SOURCES = {"ring": "schematic", "pump": "schematic", "loop": "schematic", "model": "model"}
SPECIAL_SOURCES = {"loop.model_error_pct": "model against schematic", "model.jitter_ps": "estimate",
                   "model.area_um2": "estimate"}


def source(figure):
    return SPECIAL_SOURCES.get(figure, SOURCES[figure.split(".")[0]])


def spec_rows(path=corners.LIMITS):
    """The rows of the specification that the four benches judge, and the others by kind."""
    rows, others = [], {"at": [], "stretch": [], "other": []}
    for entry in study.spec_entries(path):
        bench = entry["figure"].split(".")[0]
        if bench not in BENCHES:
            others["stretch" if entry.get("stretch") else "other"].append(entry)
        elif entry.get("stretch"):
            others["stretch"].append(entry)
        elif entry.get("at"):
            others["at"].append(entry)
        else:
            sense = "max" if "max" in entry else "min"
            if "max" in entry and "min" in entry:
                raise WireLoadError(f"{path}: row {entry['name']} has both a max and a min")
            rows.append(Row(entry["name"], entry["figure"], sense, float(entry[sense]), entry.get("unit", ""),
                            tuple(entry.get("corners", CORNERS)), source(entry["figure"]), entry.get("about", "")))
    if not rows:
        raise WireLoadError(f"{path}: no row that the benches {', '.join(BENCHES)} print")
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
        raise WireLoadError(f"{run.folder}: no {row.printed_name} at {corner}, and the run did not stop on an error")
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
                    raise WireLoadError(f"{run.folder}: row {row.name} at {corner} reads {found[corner][0]} in values.csv "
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
    ("lock_typical", "lock", "settling", "model_agreement", "power", "settling_aim", "power_budget"): """
        At ss the step lost lock within 12 reference cycles, because the output register of ``divm`` puts a runt on
        ``fb`` at every ``div2`` edge and the PFD counts it. ``fb_b`` is pulled down until ``eval3`` has fallen, and
        with the doubled load ``eval3`` falls in 21 ps instead of 16 ps at ss (divider chain, development run), so in
        the loop bench's alignment run the runts reach 0.42 V against a 0.33 V threshold (0.18 V at 0.15 fF). At tt
        and ff the step ran through (the starred figures) before the bench stopped in the lock window's fit, as the
        model bench did, and the overshoot at tt rose from {loop.transistor_overshoot_ps@tt/0.15} to
        {loop.transistor_overshoot_ps@tt/0.30} ps, which takes its settling from {loop.settle_cycles@tt/0.15} to
        {loop.settle_cycles@tt/0.30} cycles, for a cause no run has separated.
        """,
    ("cold_lock", "bandwidth_low", "bandwidth_high", "peaking", "jitter", "reset_pulse_low", "reset_pulse_high",
     "reset_pulse_ss", "bandwidth_aim_low", "bandwidth_aim_high", "peaking_aim", "cold_lock_budget", "jitter_budget",
     "jitter_ring", "jitter_pump_bias", "jitter_divider_pfd", "jitter_reference"): """
        The model bench stopped at every corner in its fit of the lock window, which needs the verdict to turn
        between 30 and 50 ps of UP-DN skew. A development run of the same bench on the same 0.30 fF header and cells,
        with the sweep widened to 20 to 84 ps and its first two comparisons dropped, put the UP-first threshold at
        55, 59 and 45 ps (tt, ss, ff) against {model.lockwin_up_first_ps@tt/0.15}, {model.lockwin_up_first_ps@ss/0.15}
        and {model.lockwin_up_first_ps@ff/0.15} ps at 0.15 fF, most likely through the load on the three nodes of the
        window's 60 kohm ramp, which no run has separated. That run fitted at every corner. Bandwidth, peaking and
        total jitter moved by 6% or less (19.8 to 34.8 MHz, at most 1.49 dB and 4.32 ps), the dividers' and PFD's
        jitter share rose by 14% to 0.23 ps at ss, the PFD reset pulse came out 68.4, 95.6 and 50.1 ps, and cold lock
        moved by 5 ns or less except at ff, where one more 77-cycle count made it 192.5 ns longer (1039 ns).
        """,
    ("up_pulse_low", "up_pulse_high", "up_pulse_ss"): """
        The PFD's reset path is four one-fin inverters with a wire load on every node, so its delay follows ``cwire``
        closely. The UP pulse in lock grows from {pump.up_pulse_ps@tt/0.15} to {pump.up_pulse_ps@tt/0.30} ps at tt and
        from {pump.up_pulse_ps@ss/0.15} to {pump.up_pulse_ps@ss/0.30} ps at ss, past the architecture's 60 and 80 ps,
        which is also why the lower bound gains margin. The static offset moves only from {pump.offset_ps@ff/0.15} to
        {pump.offset_ps@ff/0.30} ps at ff, since the pumps' mismatch is small.
        """,
    ("ripple_vbp",): """
        Both pumps conduct for the whole reset pulse in every reference cycle and the proportional drains are not
        steered, so the 400 MHz ripple on ``vbp`` grows with the pulse, from {pump.ripple_vbp_mv@ff/0.15} to
        {pump.ripple_vbp_mv@ff/0.30} mV at ff and from {pump.ripple_vbp_mv@ss/0.15} to {pump.ripple_vbp_mv@ss/0.30} mV
        at ss, which now misses the budget as well. The spur follows, from {pump.spur_dbc@ff/0.15} to
        {pump.spur_dbc@ff/0.30} dBc at ff. We read the cause from the pump bench alone, and no run held the pulse
        fixed while the load changed.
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
        cells = [f"``{row.name}``", f"{row.limit_text()} {row.unit}"]
        for load in LOADS:
            text = figure_text(result, load)
            if (missing := result.missing(load)) and len(missing) < len(row.corners):
                text += f", none at {', '.join(missing)}"
            before = result.margin(load)
            cells += [text, "none" if before is None else number(before)]
        change = result.change()
        cells += ["none" if change is None else signed(change), "yes" if result.moved() else "no",
                  f"``{row.bench}``, {row.source}"]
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


def extra_runs(run):
    """The bench's runs with settings beyond the load (sign-off's model run at 125 C for relock): corner, settings, error."""
    found = []
    for path, (corner, found_settings) in study.bench_folders(run.folder, run.bench).items():
        if corner not in CORNERS or same_load(found_settings, run.load):
            continue
        extra = ", ".join(f"{key} = {value:g}" for key, value in found_settings.items() if key != "cwire")
        found.append((corner, extra, stop_error(study.read_log(path))))
    return found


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


def runs_lines(runs):
    lines = []
    for load in LOADS:
        for bench in BENCHES:
            run = runs[load][bench]
            per_corner = ", ".join(f"{corner} {number(run.figures[corner]['cpu_minutes'])}" for corner in CORNERS
                                   if "cpu_minutes" in run.figures[corner])
            changed = " with " + ", ".join(run.record["changed"]) + " changed" if run.record.get("changed") else ""
            minutes = number(run.record["cpu_minutes"]) + (f" ({per_corner})" if per_corner else "")
            lines.append([f"``{bench}`` at {load} fF", f"``{run.record['command']}``",
                          f"``{run.record['commit']}``{changed}", str(run.record["exit"]), minutes])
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
    return ", ".join(f"``{entry['name']}``" for entry in entries)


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
        benches.setdefault(runs[LOADS[0]][bench].record["commit"], []).append(f"``{bench}``")
    if len(benches) == 1:
        return f"Every run was made on commit ``{next(iter(benches))}``"
    parts = [f"{listing(found)} on ``{head}``" for head, found in benches.items()]
    return (f"The runs were made on two commits, {listing(parts)}, each bench at both loads on the same one. The files "
            f"that differ between the commits are {listing(differing(list(benches)))}. They were made")


def extra_sentence(runs):
    """What became of sign-off's model runs at 125 C, which no figure here comes from."""
    found = {load: extra_runs(runs[load]["model"]) for load in LOADS}
    settings_seen = sorted({setting for load in LOADS for _, setting, _ in found[load]})
    if not settings_seen:
        return ""
    words = [f"Sign-off also runs the model bench at {listing(settings_seen)} for the relock row, which prints no figure "
             "yet, and those runs are not counted here."]
    for load in LOADS:
        stopped = [(corner, error) for corner, _, error in sorted(found[load], key=lambda run: CORNERS.index(run[0]))
                   if error]
        if not stopped:
            words.append(f"At {load} fF they ran through at every corner.")
        else:
            errors = sorted({error for _, error in stopped})
            words.append(f"At {load} fF they stopped at {listing([corner for corner, _ in stopped])} "
                         f"({'; '.join(errors)}).")
    return " ".join(words)


def document(runs, limits=corners.LIMITS):
    rows, others = spec_rows(limits)
    results = [spec_result(row, runs) for row in rows]
    budgets = [budget_result(row, runs) for row in BUDGETS]
    checked = {load: sum(check_loads(runs[load][bench]) for bench in BENCHES) for load in LOADS}
    for bench in BENCHES:
        records = [runs[load][bench].record for load in LOADS]
        if any("moved_to" in record for record in records):
            raise WireLoadError(f"the tree moved during a {bench} run")
        if len({(record["commit"], tuple(record.get("changed", ()))) for record in records}) != 1:
            raise WireLoadError(f"the {bench} runs at the two loads were made on different trees")
    seen = {bench: where_set(runs[LOADS[1]][bench], "ss", "run.sp" if bench == "ring" else "header.spice")
            for bench in ("ring", "model")}
    failing = {load: [f"``{result.row.name}``" for result in results
                      if result.missing(load) or result.stopped(load) or result.margin(load) < 0] for load in LOADS}
    header = ["Row", "Limit", "0.15 fF", "Margin", "0.30 fF", "Margin", "Change", "Moves", "Bench, source"]

    lines = [".. Generated by ``make wireloads`` (``python3 -m baize.wireloads``) from the runs in build/wireloads/.",
             "   Rebuild it with ``python3 -m baize.wireloads --document-only`` rather than editing it.", "",
             "Wire loads", "==========", ""]
    lines += paragraph(
        "Every local net of every block carries an estimated wire load ``{cwire}``, which the specification sets to "
        "0.15 fF at every corner. No block of baize-clock is drawn yet, so nothing is extracted, and this study stands "
        "where a layout would. We double ``cwire`` to 0.30 fF on every local net at once and run the four sign-off "
        "benches that simulate the blocks (``ring``, ``pump``, ``loop`` and ``model``) at tt, ss and ff, once at each "
        "load, through ``signoff sim --at cwire=...``. The model bench fits the behavioural loop to its own block runs, "
        "so at 0.30 fF every model figure would come from a model refitted to the doubled-load blocks.") + [""]
    lines += paragraph(
        "A margin is the limit minus the figure for a maximum, and the figure minus the limit for a minimum, at the "
        "corner nearest the limit, so a negative margin is a miss. A margin moves when it changes by more than a quarter "
        "of itself between the two loads. For example, a settling margin of 4 cycles moves if it becomes 2.9 or 5.1. A "
        "run that stops at 0.30 fF where it ran through at 0.15 fF also counts as a margin that moves. \"Schematic\" is "
        "the transistor netlist of every block, \"model\" the fitted behavioural loop and \"estimate\" the model's noise "
        "budget.") + [""]

    lines += ["Specification rows", "------------------", ""]
    lines += paragraph(" ".join(f"At {load} fF these rows miss or have no figure: {listing(failing[load])}."
                                if failing[load] else f"At {load} fF every row has a figure and meets its limit."
                                for load in LOADS)) + [""]
    lines += grid(header, result_lines(results))
    lines += paragraph(
        "A figure marked * was printed by a run that stopped later, so sign-off judged nothing there, and \"none\" "
        "marks a corner whose run stopped before it printed the figure (see Stops). A row's margin is given only when "
        "every corner it covers has a figure.") + [""]
    lines += paragraph(
        f"The wire load does not reach the logic and flow rows ({names(others['other'])}), which judge RTL and the "
        f"logic's own layout flow. The stretch rows ({names(others['stretch'])}) gate nothing, the area estimate leaves "
        f"wire loads out, and the duty and supply-ripple benches are not built. {names(others['at'])} has no figure at "
        "either load, since it waits for the standby controller.") + [""]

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
    lines += paragraph(
        f"{commit_sentence(runs)} in a clean clone, with at most three ngspice processes at once. The CPU minutes are "
        "those of each whole invocation, and the command benches' own figures for each corner follow in parentheses. "
        "signoff sim exits 1 when a row has no figure, which the relock row never has yet.") + [""]
    lines += table(["Run", "Command", "Commit", "Exit", "CPU minutes"], runs_lines(runs))
    lines += paragraph(
        f"Each deck of these runs that reads ``{{cwire}}`` was read back with its includes, and every one sets "
        f"``cwire`` to its run's load and to nothing else: {checked[LOADS[0]]} decks at 0.15 fF and "
        f"{checked[LOADS[1]]} at 0.30 fF. The deck benches set it among the header lines of each deck "
        f"(``{seen['ring'][1]}`` in ``{seen['ring'][0]}``), and the command benches include sign-off's header in every "
        f"block deck they write (``{seen['model'][1]}`` in ``{seen['model'][0]}``).") + [""]
    if extra := extra_sentence(runs):
        lines += paragraph(extra) + [""]
    return "\n".join(lines).rstrip() + "\n"


def read_runs(root=None):
    return {load: {bench: read_run(load, bench, root) for bench in BENCHES} for load in LOADS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.wireloads")
    parser.add_argument("--bench", nargs="+", choices=BENCHES, default=list(BENCHES), help="run only these benches")
    parser.add_argument("--load", nargs="+", choices=LOADS, default=list(LOADS), help="run only these wire loads (fF)")
    parser.add_argument("--document-only", action="store_true", help="write the document from finished runs, run nothing")
    parser.add_argument("-j", "--cores", type=int, default=3, help="ngspice processes at once (default 3)")
    args = parser.parse_args(argv)

    if not args.document_only:
        for bench in [bench for bench in BENCHES if bench in args.bench]:
            for load in [load for load in LOADS if load in args.load]:
                simulate(load, bench, args.cores)
        if set(args.bench) != set(BENCHES) or set(args.load) != set(LOADS):
            print("some benches only, so the document is left as it was (--document-only writes it from finished runs)")
            return 0
    DOCUMENT.write_text(document(read_runs()))
    print(f"wrote {DOCUMENT.relative_to(corners.ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (study.StudyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
