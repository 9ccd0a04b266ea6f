"""Each block's shortest bench at the crossings of the specification's ranges, and the supply and temperature drift run."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import pathlib
import re
import sys

from . import corners, drift, fits, loop, spice, study

BUILD = corners.ROOT / "build" / "crossings"
RECORD = corners.ROOT / "doc" / "crossings.json"
DOCUMENT = corners.ROOT / "doc" / "crossings.rst"
WORKERS = 2
AGREEMENT = 0.005
COMMAND = "python3 -m baize.crossings"


class CrossingError(study.StudyError):
    pass


# cases

@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    corner: str
    at: dict
    title: str
    benches: tuple = ("ring", "pump", "model")

    def point(self):
        """vdd, temp and the passives' scales of the run, the corner's own where the case leaves them."""
        corner = corners.get(self.corner)
        point = {"vdd": corner.vdd, "temp": corner.temp, "rscale": corner.params["rscale"], "cscale": corner.params["cscale"]}
        return point | self.at

    def settings(self, bench):
        # The model bench's runs always name the temperature, so their folders keep the names of the runs made
        # while signoff also ran that bench at 125 C for the relock row.
        return self.at if bench != "model" or "temp" in self.at else {"temp": corners.get(self.corner).temp} | self.at


CROSSINGS = [
    Case("ss_cold", "ss", {"temp": -40}, "ss devices, slow and cold"),
    Case("ff_hot", "ff", {"vdd": 0.665, "temp": 125}, "ff devices, hot at the low supply"),
    Case("ss_passives_low", "ss", {"rscale": 0.8, "cscale": 0.8}, "ss devices with the passives 20% low"),
    Case("ff_passives_high", "ff", {"rscale": 1.2, "cscale": 1.2}, "ff devices with the passives 20% high"),
    Case("tt_caps_low", "tt", {"cscale": 0.8}, "tt devices with the capacitors 20% low (review R5)"),
]

# The drift run needs the model's fits at both ends of the supply and temperature range for ss and ff devices.
# ff at the low supply and 125 C is a crossing already.
DRIFT_ENDS = [
    Case("ss_corner", "ss", {}, "ss corner", ("model",)),
    Case("ss_cold_high", "ss", {"vdd": 0.735, "temp": -40}, "ss devices, cold at the high supply", ("model",)),
    Case("ff_corner", "ff", {}, "ff corner", ("model",)),
]

CASES = {case.name: case for case in CROSSINGS + DRIFT_ENDS}

# ss devices cold at the high supply are a crossing as well, with the model bench alone
COLUMNS = CROSSINGS + [CASES["ss_cold_high"]]


# runs

def sim_command(case, bench, out):
    return study.sim_command(bench, case.corner, case.settings(bench), out)


def run_folder(build, case, bench):
    return pathlib.Path(build) / case.name / bench


def run_one(build, case, bench, root=corners.ROOT):
    """One signoff sim run, with its record and printout beside its folder."""
    out = run_folder(build, case, bench)
    return study.run(bench, case.corner, case.settings(bench), out, out.parent / f"{bench}.json",
                     out.parent / f"{bench}.txt", root=root, about={"case": case.name, "bench": bench})


def finished(build, case, bench):
    return (run_folder(build, case, bench).parent / f"{bench}.json").is_file()


def jobs(build, names=None, benches=None):
    """The runs asked for that have not finished yet."""
    chosen = [CASES[name] for name in names] if names else list(CASES.values())
    found = [(case, bench) for case in chosen for bench in case.benches
             if (not benches or bench in benches) and not finished(build, case, bench)]
    # the model bench is the longest, so it goes first
    return sorted(found, key=lambda job: job[1] != "model")


def run_all(build, chosen, workers=WORKERS):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        waiting = [pool.submit(run_one, build, case, bench) for case, bench in chosen]
        for done in concurrent.futures.as_completed(waiting):
            done.result()


# what each block is judged by

@dataclasses.dataclass(frozen=True)
class Check:
    block: str
    label: str
    bench: str
    figure: str
    unit: str
    digits: int
    row: str = ""
    budget: tuple = None
    typical: tuple = None
    aim: tuple = None
    source: str = ""
    size: bool = False
    readme: str = ""
    pending: str = ""

    def bounds(self, case, limits):
        """(low, high, what) of every bound that applies at a case on its devices."""
        found = []
        if self.row:
            found.append((*limits[self.row], f"row {self.row}"))
        budget = self.typical if self.typical and case.corner == "tt" else self.budget
        if budget:
            found.append((*budget, "budget"))
        if self.aim:
            found.append((*self.aim, "design aim"))
        return found


BLOCKS = {
    "ring": "Ring and band bank",
    "pump": "PFD, pumps and bias",
    "edges": "Dividers, output buffer, lock window and preset tap",
    "loop": "Fitted loop",
}

CHECKS = [
    Check("ring", "Lowest frequency (slowest band, window top)", "ring", "fmin_ghz", "GHz", 2, row="range_low",
          budget=(None, 2.9), readme="range_low"),
    Check("ring", "Highest frequency (fastest band, window bottom)", "ring", "fmax_ghz", "GHz", 2, row="range_high",
          budget=(7.0, None), readme="range_high"),
    Check("ring", "Least overlap of adjacent bands", "ring", "overlap_pct", "%", 1, row="band_overlap",
          readme="band_overlap"),
    Check("ring", "Least step between adjacent bands", "ring", "band_step_min", "", 3),
    Check("ring", "Greatest step between adjacent bands", "ring", "band_step_max", "", 3),
    Check("ring", "Least tuning of a band either side of its preset frequency", "model", "tune_least_pct", "%", 1,
          budget=(15, None), source="schematic"),
    Check("ring", "Tuning above 6.4 GHz in the band found at N = 16", "model", "room_up_pct", "%", 1, source="schematic"),
    Check("ring", "Tuning below 6.4 GHz in the band found at N = 16", "model", "room_down_pct", "%", 1, source="schematic"),
    Check("pump", "Reference spur", "pump", "spur_dbc", "dBc", 1, row="reference_spur", readme="reference_spur"),
    Check("pump", "400 MHz ripple on vctrl", "pump", "ripple_vctrl_mv", "mV", 3, budget=(None, 0.15)),
    Check("pump", "400 MHz ripple on vbp", "pump", "ripple_vbp_mv", "mV", 3, budget=(None, 0.15), pending="vbp_ripple"),
    Check("pump", "Static phase offset", "pump", "offset_ps", "ps", 2, budget=(None, 2), size=True),
    Check("pump", "UP pulse in lock (PFD reset pulse)", "pump", "up_pulse_ps", "ps", 1, budget=(None, 80), typical=(40, 60)),
    Check("pump", "DN pulse in lock (PFD reset pulse)", "pump", "dn_pulse_ps", "ps", 1, budget=(None, 80), typical=(40, 60)),
    Check("pump", "Integral UP/DN mismatch, worst code", "model", "pump_mismatch_pct", "%", 2, budget=(None, 3),
          source="schematic"),
    Check("pump", "Ring gain to vctrl, band 0 at 0.225 V", "pump", "kv_vctrl_ghz_per_v", "GHz/V", 1),
    Check("pump", "Ring gain to vbp alone", "pump", "kv_vbp_ghz_per_v", "GHz/V", 1),
    Check("pump", "vbp in lock", "pump", "vbp_v", "V", 3),
    Check("pump", "vbn in lock", "pump", "vbn_v", "V", 3),
    Check("pump", "vbp pole over the greatest loop bandwidth", "model", "vbp_pole_ratio", "", 1, source="model"),
    Check("edges", "Divider latency, out edge to fb", "model", "divider_latency_ps", "ps", 1, source="schematic"),
    Check("edges", "out edges before the first fb edge", "model", "divider_first_count", "", 0, source="schematic"),
    Check("edges", "PFD reset pulse, aligned inputs", "model", "pfd_reset_ps", "ps", 1, budget=(None, 80), typical=(40, 60),
          source="schematic"),
    Check("edges", "Lock window, UP first (40 ps nominal)", "model", "lockwin_up_first_ps", "ps", 1, source="schematic"),
    Check("edges", "Lock window, DN first (40 ps nominal)", "model", "lockwin_dn_first_ps", "ps", 1, source="schematic"),
    Check("edges", "Preset vctrl from the tap", "model", "preset_vctrl_v", "V", 3, budget=fits.WINDOW, source="schematic"),
    Check("loop", "Band found at N = 16", "model", "band_n16", "", 0, source="model"),
    Check("loop", "Pump code at N = 16", "model", "code_n16", "", 0, source="model"),
    Check("loop", "Damping at N = 16", "model", "zeta_n16", "", 2, source="model"),
    Check("loop", "Peaking at N = 14", "model", "peaking_n14_db", "dB", 2, row="peaking", aim=(None, 1.8), source="model"),
    Check("loop", "Peaking at N = 16", "model", "peaking_n16_db", "dB", 2, row="peaking", aim=(None, 1.8), source="model"),
    Check("loop", "Greatest peaking over N", "model", "peaking_db", "dB", 2, row="peaking", aim=(None, 1.8), source="model",
          readme="peaking"),
    Check("loop", "Least bandwidth over N", "model", "bw_min_mhz", "MHz", 1, row="bandwidth_low", aim=(14, None),
          source="model", readme="bandwidth_low"),
    Check("loop", "Greatest bandwidth over N", "model", "bw_max_mhz", "MHz", 1, row="bandwidth_high", aim=(None, 38),
          source="model", readme="bandwidth_high"),
    Check("loop", "Cold lock from reset", "model", "cold_lock_ns", "ns", 0, row="cold_lock", budget=(None, 960),
          source="model", readme="cold_lock", pending="cold_lock_budget"),
    Check("loop", "Band found by the cold lock", "model", "cold_lock_band", "", 0, source="model"),
    Check("loop", "Jitter, 10 kHz to 200 MHz", "model", "jitter_ps", "ps", 3, row="jitter", budget=(None, 1.7),
          source="estimate", readme="jitter"),
    Check("loop", "Jitter share of the ring", "model", "jitter_ring_ps", "ps", 3, budget=(None, 1.5), source="estimate",
          pending="jitter_share_ring"),
    Check("loop", "Jitter share of pumps and bias", "model", "jitter_pump_bias_ps", "ps", 3, budget=(None, 0.8),
          source="estimate", pending="jitter_share_pumps_bias"),
    Check("loop", "Jitter share of dividers and PFD", "model", "jitter_divider_pfd_ps", "ps", 3, budget=(None, 0.3),
          source="estimate"),
    Check("loop", "Jitter share of the reference", "model", "jitter_reference_ps", "ps", 3, budget=(None, 0.1),
          source="estimate"),
]

# figures kept beside the checks' own: the drift run starts from the cold lock
EXTRA = {"ring": [], "pump": [], "model": ["cold_lock_code", "cold_lock_cal_fail", "cold_lock_ns", "cpu_minutes"]}


def signoff_figures(text):
    """tt, ss and ff figures of each row in README.md's results table; a cell that is not a plain number is left out."""
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    header = next((line for line in lines if line.replace(" ", "").startswith("|Row|Limit|tt|ss|ff|")), None)
    if header is None:
        raise CrossingError("README.md has no results table with columns Row, Limit, tt, ss and ff")
    found = {}
    for line in lines[lines.index(header) + 1:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 5 or set(cells[0]) <= set("-"):
            continue
        values = {}
        for corner, cell in zip(("tt", "ss", "ff"), cells[2:5]):
            match = re.fullmatch(r"\(?(-?\d+(?:\.\d+)?)\)?", cell)
            if match:
                values[corner] = float(match[1])
        found[cells[0].split()[0].rstrip(",")] = values
    return found


def pending_keys(text):
    """The keys of signoff/pending, one a row."""
    return sorted({line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")})


# figures of the finished runs

# A run that printed its last figure ran through; the rest stopped on the way.
LAST_FIGURE = {"ring": "band_step_max", "pump": "spur_dbc", "model": "cpu_minutes"}
LOGS = {"ring": "run.log", "pump": "run.log", "model": "command.log"}
SOURCES = {"ring": "schematic", "pump": "schematic"}


def run_output(build, case, bench):
    """The bench's own folder under a signoff sim run: it holds the log, and for the model its fits and header."""
    found = [path for path in study.bench_folders(run_folder(build, case, bench), bench) if (path / LOGS[bench]).is_file()]
    if len(found) != 1:
        raise CrossingError(f"{case.name} {bench}: {len(found)} logs under {run_folder(build, case, bench)}, not one")
    return found[0]


def stop_reason(text):
    """The first error that a stopped run printed, or a plain note that it printed none."""
    return study.stop_reason(text) or "it printed no error, and its last figure is missing"


def tuning(result):
    """Each band's tuning either side of its frequency at the preset, from the model's fits (fractions)."""
    found = {}
    for fit in result.bands:
        preset = result.frequency(fit.band, result.preset)
        found[fit.band] = (fit.fmax / preset - 1, 1 - fit.fmin / preset)
    return found


def mismatch(up, down):
    """The greatest UP/DN difference over the codes, as a share of their mean."""
    if len(up) != len(down) or not up:
        raise CrossingError("UP and DN currents must come in pairs, one a code")
    shares = [abs(a - b) / ((a + b) / 2) for a, b in zip(up, down)]
    if any(not math.isfinite(share) for share in shares):
        raise CrossingError("a pump current is not a number")
    return max(shares)


def derived(figures, result):
    """Figures that the document needs and the model bench does not print."""
    found = {}
    if result is not None:
        spread = tuning(result)
        band = min(spread, key=lambda index: min(spread[index]))
        found["tune_least_pct"] = 100 * min(spread[band])
        found["tune_least_band"] = band
        if "band_n16" in figures:
            fit = result.bands[int(figures["band_n16"])]
            found["room_up_pct"] = 100 * (fit.fmax / loop.F_TARGET - 1)
            found["room_down_pct"] = 100 * (1 - fit.fmin / loop.F_TARGET)
    codes = range(fits.CODES)
    if all(f"pump_int_up_code{code}_ua" in figures and f"pump_int_dn_code{code}_ua" in figures for code in codes):
        found["pump_mismatch_pct"] = 100 * mismatch([figures[f"pump_int_up_code{code}_ua"] for code in codes],
                                                    [figures[f"pump_int_dn_code{code}_ua"] for code in codes])
    if all(name in figures for name in ("bias_rgm_ohm", "bias_cvbp_ff", "bw_max_mhz")):
        pole = 1 / (2 * math.pi * figures["bias_rgm_ohm"] * figures["bias_cvbp_ff"] * 1e-15) / 1e6
        found["vbp_pole_mhz"] = pole
        found["vbp_pole_ratio"] = pole / figures["bw_max_mhz"]
    return found


def collect_run(build, case, bench):
    """The record of one finished run: how it ran, whether it ran through, and the figures the document uses."""
    status_file = run_folder(build, case, bench).parent / f"{bench}.json"
    try:
        status = study.read_record(status_file)
    except study.StudyError as error:
        raise CrossingError(f"{case.name} {bench}: no status of a finished run ({error})") from None
    folder = run_output(build, case, bench)
    text = study.read_log(folder)
    printed = spice.figures(text)
    result = None
    if bench == "model" and (folder / "fits.json").is_file():
        result = fits.Fits.from_json(json.loads((folder / "fits.json").read_text()))
    printed |= derived(printed, result)
    stopped = None
    if LAST_FIGURE[bench] not in printed:
        stopped = stop_reason(text)
        # signoff's own words for a deck that stopped are plainer than ngspice's first complaint
        printout = run_folder(build, case, bench).parent / f"{bench}.txt"
        first = printout.read_text().partition("\n")[0] if printout.is_file() else ""
        if bench in ("ring", "pump") and (match := re.match(r"\S+ [^:]*: (.+)", first)):
            stopped = study.tidy(match[1])
    wanted = {check.figure for check in CHECKS if check.bench == bench} | set(EXTRA[bench])
    commit = study.tree_name(status["commit"], status.get("changed", ()))
    return {"case": case.name, "bench": bench, "command": status["command"], "commit": commit,
            "exit": status["exit"], "cpu_minutes": status["cpu_minutes"], "stopped": stopped,
            "figures": {name: printed[name] for name in sorted(wanted) if name in printed}}


# drift run

DRIFTS = [("ss", "ss_corner", "ss_cold_high"), ("ss", "ss_cold_high", "ss_corner"), ("ff", "ff_corner", "ff_hot"),
          ("ff", "ff_hot", "ff_corner")]


def drift_folder(build, start, finish):
    return pathlib.Path(build) / "drift" / f"{start}_to_{finish}"


def run_drifts(build, runs, report=print):
    figures = {run["case"]: run["figures"] for run in runs if run["bench"] == "model"}
    for devices, start, finish in DRIFTS:
        folder = drift_folder(build, start, finish)
        try:
            ends = [drift.end_from_run(name, run_output(build, CASES[name], "model"), figures.get(name, {}), name == start)
                    for name in (start, finish)]
            found = drift.run(folder, *ends)
        except (RuntimeError, ValueError) as error:
            found = {"stopped": study.tidy(str(error))}
        found |= {"devices": devices, "start": start, "finish": finish, "commit": study.tree_name(*study.tree())}
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "drift.json").write_text(json.dumps(found, indent=1) + "\n")
        report(f"drift {start} to {finish}: " + ("stopped" if "stopped" in found else f"held {found['held']}"))


def collect_drift(build, devices, start, finish):
    path = drift_folder(build, start, finish) / "drift.json"
    try:
        found = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        return {"devices": devices, "start": start, "finish": finish, "stopped": study.tidy(f"no finished run ({error})")}
    if "stopped" not in found and not {"held", "inside", "slips", "final_ps"} <= found.keys():
        raise CrossingError(f"{path}: the drift record is incomplete")
    found.pop("errors_ps", None)
    return found


# record

def differences(commits, root=corners.ROOT):
    """The files that differ between each commit and the first."""
    return {later: study.changed_between(commits[0], later, root) for later in commits[1:]}


def collect(build, root=corners.ROOT):
    runs = []
    for case, bench in [(case, bench) for case in CASES.values() for bench in case.benches]:
        try:
            runs.append(collect_run(build, case, bench))
        except study.StudyError as error:
            runs.append({"case": case.name, "bench": bench, "command": " ".join(sim_command(case, bench, run_folder(
                build, case, bench).relative_to(root))), "commit": None, "exit": None, "cpu_minutes": None,
                "stopped": study.tidy(f"no finished run: {error}"), "figures": {}})
    drifts = [collect_drift(build, *entry) for entry in DRIFTS]
    used = list(dict.fromkeys(entry["commit"] for entry in runs + drifts if entry.get("commit")))
    head, changed = study.tree(root)
    return {"commit": head, "changed": changed, "corners": signoff_figures((root / "README.md").read_text()),
            "pending": pending_keys((root / "signoff" / "pending").read_text()), "runs": runs, "drift": drifts,
            "commits": used, "differences": differences(used, root)}


# document

def number(value, digits):
    return f"{value:.{digits}f}"


def bound_text(low, high, unit=""):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    return f"≥ {low:g}{unit}" if low is not None else f"≤ {high:g}{unit}"


def limit_text(check, case, limits):
    parts = [f"{bound_text(low, high)} ({what})" for low, high, what in check.bounds(case, limits)]
    if check.typical:
        parts[-1] = parts[-1].replace("(budget)", f"(budget; {bound_text(*check.typical)} at tt)")
    return "; ".join(parts) or "reported"


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        # a cell of punctuation alone, such as %, would read as a section underline
        cells = [f"\\{cell}" if cell and not any(char.isalnum() for char in cell) else cell or " " for cell in row]
        lines.append("   * - " + cells[0])
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def series(items):
    """Words joined as a list in prose: a, b and c."""
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def heading(text, mark):
    return [text, mark * len(text), ""]


def wrap(text, width=118, indent=""):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line] if line else lines


class Document:
    def __init__(self, record, limits):
        self.record = record
        self.limits = limits
        self.runs = {(run["case"], run["bench"]): run for run in record["runs"]}

    def cell(self, check, case):
        """A figure at a case with the bounds it misses, and the words for any miss."""
        run = self.runs.get((case.name, check.bench))
        if run is None:
            return "", None
        if run["exit"] is None:
            return "not run", None
        if check.figure not in run["figures"]:
            return ("stopped" if run["stopped"] else "none"), None
        value = run["figures"][check.figure]
        missed = study.bounds_missed(value, check.bounds(case, self.limits), check.size)
        text = number(value, check.digits)
        if not missed:
            return text, None
        return f"**{text}** ({', '.join(missed)})", (value, missed)

    def commits(self):
        """Which clean clone each group of runs came from, and what the commits differ in."""
        used = {}
        for run in self.record["runs"]:
            if run.get("commit"):
                used.setdefault(run["commit"], []).append(f"the ``{run['bench']}`` bench")
        for entry in self.record["drift"]:
            if entry.get("commit"):
                used.setdefault(entry["commit"], []).append("the drift run")
        if len(used) <= 1:
            return f"a clean clone of commit {next(iter(used), self.record['commit'])}"
        groups = [f"{name} ({series(list(dict.fromkeys(what)))})" for name, what in used.items()]
        text = f"clean clones of commits {series(groups)}"
        for later, files in self.record.get("differences", {}).items():
            text += f". {later} differs from {self.record['commits'][0]} only in {series([f'``{name}``' for name in files])}"
        return text

    def corner_cell(self, check, corner, signoff):
        """README.md's sign-off figure, or else in italics the figure of this page's own run at the corner."""
        if corner in signoff:
            return number(signoff[corner], check.digits)
        own = CASES.get(f"{corner}_corner")
        if not own or check.bench not in own.benches:
            return ""
        text, miss = self.cell(check, own)
        if miss:
            return f"*{number(miss[0], check.digits)}* ({', '.join(miss[1])})"
        return f"*{text}*" if text else ""

    def agreement(self):
        """How the model runs at the ss and ff corners compare with README.md's sign-off figures."""
        compared, apart = 0, []
        for name, corner in (("ss_corner", "ss"), ("ff_corner", "ff")):
            run = self.runs.get((name, "model"), {"figures": {}})
            for check in CHECKS:
                signoff = self.record["corners"].get(check.readme, {}).get(corner)
                value = run["figures"].get(check.figure)
                if check.bench != "model" or signoff is None or value is None:
                    continue
                compared += 1
                if abs(value - signoff) > AGREEMENT * abs(signoff):
                    apart.append(f"{check.readme} at {corner} ({number(value, check.digits)} against {signoff:g})")
        if not compared:
            return "The model runs at the ss and ff corners gave no figure to compare with README.md's."
        if not apart:
            return (f"The model runs at the ss and ff corners agree with README.md's sign-off figures within "
                    f"{AGREEMENT * 100:g}% on all {compared} that both give, so the clone ran the design that was signed off.")
        return f"The model runs at the ss and ff corners differ from README.md's sign-off figures in {series(apart)}."

    def block(self, name):
        lines = heading(BLOCKS[name], "-")
        checks = [check for check in CHECKS if check.block == name]
        header = ["Figure", "Unit", "Limit", "Bench, source", "tt", "ss", "ff", *[case.name for case in COLUMNS]]
        rows, findings = [], []
        for check in checks:
            signoff = self.record["corners"].get(check.readme, {})
            source = check.source or SOURCES[check.bench]
            row = [check.label, check.unit, limit_text(check, CROSSINGS[0], self.limits), f"``{check.bench}``, {source}"]
            row += [self.corner_cell(check, corner, signoff) for corner in ("tt", "ss", "ff")]
            for case in COLUMNS:
                text, miss = self.cell(check, case)
                row.append(text)
                if miss:
                    value, missed = miss
                    bounds = [f"{bound_text(low, high, check.unit)} of its {what}" for low, high, what
                              in check.bounds(case, self.limits) if what in missed]
                    also = [corner.name.split("_")[0] for corner in DRIFT_ENDS if corner.name.endswith("_corner")
                            and self.cell(check, corner)[1]]
                    sentence = (f"At {case.name} the {check.label[0].lower() + check.label[1:]} reads "
                                f"{number(value, check.digits)} {check.unit}".rstrip() + f", outside the "
                                f"{' and the '.join(bounds)}")
                    if also:
                        sentence += f", as at the {' and '.join(also)} corner{'s' if len(also) > 1 else ''}"
                    if check.pending in self.record.get("pending", ()):
                        sentence += f" (``{check.pending}`` in ``signoff/pending``)"
                    findings.append(sentence + ".")
            rows.append(row)
        lines += table(header, rows)
        if findings:
            for sentence in findings:
                lines += wrap(f"- {sentence}", indent="  ")
            lines.append("")
        else:
            lines += wrap("Every figure of these blocks that was measured meets its row, budget and aim at every "
                          "crossing.") + [""]
        return lines

    def misses(self):
        """Every (case, check, value, bounds missed) over the columns."""
        found = []
        for check in CHECKS:
            for case in COLUMNS:
                _, miss = self.cell(check, case)
                if miss:
                    found.append((case, check, *miss))
        return found

    def summary(self):
        lines = heading("Summary", "-")
        misses = self.misses()
        rows = [f"{check.row} at {case.name} ({number(value, check.digits)} {check.unit})".replace(" )", ")")
                for case, check, value, missed in misses if any(what.startswith("row") for what in missed)]
        if rows:
            lines += wrap(f"The specification's rows are missed in {', '.join(rows)}.") + [""]
        else:
            lines += wrap("No row of the specification is missed at any crossing where its figure was measured. "
                          "Where a run stopped, its figures are missing, and the runs below say why.") + [""]
        stopped = [f"the ``{run['bench']}`` bench at {run['case']}"
                   + (" (in the jitter estimate, after the loop's figures)" if "cold_lock_ns" in run["figures"] else "")
                   for run in self.record["runs"] if run["stopped"]]
        if stopped:
            lines += wrap(f"Of the {len(self.record['runs'])} runs, {len(stopped)} stopped before their last figure: "
                          f"{series(stopped)}.") + [""]
        others = {(case.name, check.block) for case, check, _, missed in misses if not any(w.startswith("row") for w in missed)}
        if others:
            lines += wrap(f"Budgets or design aims are missed in {len(others)} block and crossing pairs, listed under each "
                          "block below.") + [""]
        r5 = self.runs.get(("tt_caps_low", "model"), {"figures": {}})["figures"]
        if "peaking_n14_db" in r5 and "peaking_n16_db" in r5:
            lines += wrap(f"For review R5, tt devices with the capacitors 20% low give the model's peaking as "
                          f"{r5['peaking_n14_db']:.2f} dB at N = 14 and {r5['peaking_n16_db']:.2f} dB at N = 16, against "
                          f"the 2 dB row and the 1.8 dB aim.") + [""]
        ran = [entry for entry in self.record["drift"] if "stopped" not in entry]
        if ran:
            slow = sum(entry["vctrl_needed"] is not None for entry in ran)
            held = sum(entry["held"] for entry in ran)
            text = (f"In the drift run (review R15) the band found at one end needs a vctrl inside the window at the "
                    f"other in {slow} of {len(ran)} moves, so a slow drift holds lock there. A sudden move held lock in "
                    f"{held} of {len(ran)}.")
            lost = [entry for entry in ran if not entry["held"]]
            if lost:
                faster = all(entry["f_moved_ghz"] > loop.F_TARGET / 1e9 for entry in lost)
                again = all(entry["relocked_ps"] < loop.BOUND * 1e12 for entry in lost)
                moves = series(f"{entry['start']} to {entry['finish']}" for entry in lost)
                text += (f" The moves that lost it ({moves}) "
                         + ("are those in which the ring speeds up" if faster else "include one in which the ring slows")
                         + (f", and each locked again within {max(entry['settle_cycles'] for entry in lost)} cycles."
                            if again else ", and not every one locked again."))
            if self.old_drift():
                text += f" {self.old_drift_note()}"
            lines += wrap(text) + [""]
        return lines

    def old_drift(self):
        """Drift records made while the run still held vctrl across the move: they carry no vctrl after it."""
        return [entry for entry in self.record["drift"] if "stopped" not in entry and "vctrl_moved" not in entry]

    def old_drift_note(self):
        made = series(sorted({entry.get("commit") or "an unnamed commit" for entry in self.old_drift()}))
        return (f"The drift records quoted here were made on {made}, before C1 returned to VDD, by a run that held vctrl "
                "at the start's value across the move. The drift run has not been made again since.")

    def drift(self):
        lines = heading("Drift across supply and temperature (review R15)", "-")
        lines += wrap(DRIFT_TEXT) + [""]
        if self.old_drift():
            lines += wrap(f"{self.old_drift_note()} With C1 on VDD the move carries vctrl with the supply, so the "
                          "frequency after the move and the errors in these records would differ.") + [""]
        header = ["Devices", "Start, finish", "Band, code", "vctrl at start (V)", "Frequency after the move (GHz)",
                  "vctrl needed at finish (V)", "Largest error (ps)", "Cycles slipped", "Last 10 cycles (ps)",
                  "vctrl at end (V)", "Lock held"]
        rows, notes = [], []
        for entry in self.record["drift"]:
            names = f"{entry['start']}, {entry['finish']}"
            if "stopped" in entry:
                rows.append([entry["devices"], names, "", "", "", "", "", "", "", "", "stopped"])
                notes.append(f"From {entry['start']} to {entry['finish']} the run stopped: {entry['stopped']}.")
                continue
            needed = "outside" if entry["vctrl_needed"] is None else number(entry["vctrl_needed"], 3)
            rows.append([entry["devices"], names, f"{entry['band']}, {entry['code']}", number(entry["vctrl_start"], 3),
                         number(entry["f_moved_ghz"], 2), needed, number(entry["largest_ps"], 0), str(entry["slips"]),
                         number(entry["final_ps"], 1), number(entry["vctrl_final"], 3), "yes" if entry["held"] else "**no**"])
            notes.append(drift_sentence(entry))
        lines += table(header, rows)
        for note in notes:
            lines += wrap(f"- {note}", indent="  ")
        return lines + [""]

    def render(self):
        record = self.record
        lines = heading("Crossings of the specification's ranges", "=")
        lines += wrap(f"This page is generated by ``{COMMAND}`` from ``doc/crossings.json``, which ``{COMMAND} --rebuild`` "
                      "writes again from finished runs. Edit the generator, not the page.") + [""]
        lines += wrap(INTRO.format(commits=self.commits())) + [""]
        rows = []
        for case in CROSSINGS + DRIFT_ENDS:
            point = case.point()
            rows.append([case.name, case.corner, f"{point['vdd']:g}", f"{point['temp']:g}", f"{point['rscale']:g}",
                         f"{point['cscale']:g}", case.title, ", ".join(f"``{bench}``" for bench in case.benches)])
        lines += table(["Case", "Devices", "Supply (V)", "Temperature (°C)", "rscale", "cscale", "Crossing", "Benches"], rows)
        lines += self.summary()
        lines += heading("Runs", "-")
        lines += wrap(RUNS_TEXT) + [""]
        rows = []
        for run in record["runs"]:
            result = "not run" if run["exit"] is None else f"stopped: {run['stopped']}" if run["stopped"] else "ran through"
            minutes = "" if run["cpu_minutes"] is None else f"{run['cpu_minutes']:.1f}"
            rows.append([run["case"], f"``{run['bench']}``", f"``{run['command']}``", run["commit"] or "", minutes, result])
        lines += table(["Case", "Bench", "Command", "Commit", "CPU minutes", "Result"], rows, [10, 6, 40, 6, 6, 32])
        lines += wrap(self.agreement()) + [""]
        for name in BLOCKS:
            lines += self.block(name)
        lines += self.drift()
        return "\n".join(lines).rstrip() + "\n"


INTRO = ("The specification's corners pair slow devices with the low supply, 125 °C and passives 20% high, and fast "
         "devices with the high supply, -40 °C and passives 20% low. Its ranges allow other crossings of the same "
         "extremes, and a block that works at the three corners can still stop or miss at one of them. We ran each "
         "block's shortest bench once at each crossing below, outside CI, from {commits}. Every "
         "netlist is the schematic, since no layout exists. The ring and pump benches and the model bench's block runs "
         "are transistor figures (\"schematic\"), the model bench's loop figures come from the fitted behavioural loop "
         "(\"model\"), and its jitter is an estimate. In the tables the tt, ss and ff columns are the sign-off figures of "
         "README.md's results table. Where it has none, the ss and ff figures in italics come from this page's own model "
         "runs at those corners, made for the drift run at the end, as is the column of ss devices at 0.735 V and -40 °C. "
         "A miss is set in bold with the bound it misses.")

RUNS_TEXT = ("Each run is one ``signoff sim`` of one bench at one point, with up to two running at once. The model bench "
             "runs without ``--step``: it measures the ring bands, dividers, pump currents, bias, proportional kicks, PFD "
             "reset pulse and lock window on transistors, and then gives the fitted loop's rows. The CPU minutes count "
             "every process of the run, ngspice included, on a shared machine.")

DRIFT_TEXT = ("The model finds its band by its own cold lock at one end of the supply and temperature range, and must "
              "hold lock as supply and temperature move to the other end, on ss and on ff devices. The ends are 0.665 V "
              "at 125 °C and 0.735 V at -40 °C, each with its process's own passives. The model is fitted at one point at "
              "a time, so it was fitted at both ends (the model runs of ss_corner, ss_cold_high, ff_corner and ff_hot). "
              "The band and code come from the cold lock at the start, and vctrl from the static point at which that band "
              "gives 6.4 GHz there. C1 returns to VDD, so vctrl follows the supply across a sudden move, and the run starts "
              "the finish's model with vctrl moved by the supply step and vbp from the finish's bias map. The model's step "
              "then runs 200 reference cycles from that state with the finish's fits, its reference placed on the first "
              "fb edge, so the only error is the frequency that the move leaves. This is a sudden move, the worst case, "
              "since the ring jumps to the finish's frequency before the loop can follow. A real drift is slow, and the "
              "loop then follows it if the vctrl that the band needs at the finish "
              "lies inside the control window (0.10 to 0.35 V), which is read from the finish's fits apart from the run. "
              "Lock is held when the error over the last 10 cycles stays under 20 ps, no error reaches a whole reference "
              "period (a cycle slip) and vctrl ends inside the window. Each fb edge is paired with the reference edge of "
              f"the same count, so a slip stays in the record. The runs are ``{COMMAND} --drift`` (model).")


def drift_sentence(entry):
    start, finish = entry["start"], entry["finish"]
    if "vctrl_moved" in entry:
        moved = (f"band {entry['band']}, locked at {entry['vctrl_start']:.3f} V, runs at {entry['f_moved_ghz']:.2f} GHz "
                 f"once the supply step has carried vctrl to {entry['vctrl_moved']:.3f} V")
    else:
        moved = (f"band {entry['band']} at the start's vctrl of {entry['vctrl_start']:.3f} V runs at "
                 f"{entry['f_moved_ghz']:.2f} GHz once the move is made")
    if entry["vctrl_needed"] is None:
        slow = (f"the band gives 6.4 GHz nowhere inside the window ({entry['band_fmin_ghz']:.2f} to "
                f"{entry['band_fmax_ghz']:.2f} GHz), so even a slow drift loses lock")
    else:
        slow = f"the band needs {entry['vctrl_needed']:.3f} V, inside the window, so a slow drift holds lock"
    if entry["held"]:
        sudden = (f"The sudden move held lock, with at most {entry['largest_ps']:.0f} ps of error and "
                  f"{entry['final_ps']:.1f} ps over the last 10 cycles.")
    elif entry["slips"] and entry["relocked_ps"] < loop.BOUND * 1e12:
        sudden = (f"The sudden move slipped {entry['slips']} cycles and locked again after {entry['settle_cycles']} cycles, "
                  f"within {entry['relocked_ps']:.1f} ps, with vctrl at {entry['vctrl_final']:.3f} V.")
    else:
        sudden = (f"The sudden move lost lock: {entry['slips']} cycles slipped, {entry['final_ps']:.0f} ps over the last 10 "
                  f"cycles, and vctrl at {entry['vctrl_final']:.3f} V at the end.")
    return f"From {start} to {finish}, {moved}. At {finish} {slow}. {sudden}"


def write(record, document=DOCUMENT, path=RECORD, limits=None):
    pathlib.Path(path).write_text(json.dumps(record, indent=1, ensure_ascii=False) + "\n")
    pathlib.Path(document).write_text(Document(record, limits or study.row_limits()).render())


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Runs that finished are kept under the build folder; "
                                     "delete a run's folder and its .json to make it again.")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--rebuild", action="store_true", help="write the record and the page from finished runs, running nothing")
    mode.add_argument("--drift", action="store_true", help="run only the drift run, from finished model runs, then write")
    mode.add_argument("--page", action="store_true", help="write the page from doc/crossings.json alone")
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="run only these cases")
    parser.add_argument("--bench", action="append", choices=("ring", "pump", "model"), help="run only these benches")
    parser.add_argument("--build", type=pathlib.Path, default=BUILD)
    parser.add_argument("-j", "--cores", type=int, default=WORKERS,
                        help=f"single-threaded ngspice runs at once (default {WORKERS})")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("-j needs at least one core")
    if args.page:
        try:
            record = json.loads(RECORD.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise CrossingError(f"{RECORD}: {error}") from None
        DOCUMENT.write_text(Document(record, study.row_limits()).render())
        return 0
    if not (args.rebuild or args.drift):
        run_all(args.build, jobs(args.build, args.case, args.bench), args.cores)
    if not args.rebuild:
        run_drifts(args.build, collect(args.build)["runs"])
    write(collect(args.build))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (study.StudyError, corners.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
