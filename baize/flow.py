"""pll_ctrl through the stock OpenROAD flow: its routing violations and its slack at the slow and fast corners."""

import argparse
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow.sh"
DESIGN = pathlib.Path("asap7") / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


# routing

def route_violations(log, report):
    """Detailed-route DRC count: the router's last count, which its report must list one by one."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^violation type: ", report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the detailed router counts {count} violations and its report lists {listed}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule in the check after detailed routing."""
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed-route log gives no antenna check")
    return int(counts[-1])


ELECTRICAL = ("slew", "cap", "fanout")


def electrical_violations(report):
    """Max slew, capacitance and fanout violations of the finished block."""
    counts = {}
    for name in ELECTRICAL:
        found = re.findall(rf"^max {name} violation count (\d+)$", report, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the finish report gives {len(found)} max {name} violation counts")
        counts[name] = int(found[0])
    return counts


# timing

def slacks(report):
    """Worst setup and hold slack in ps from one corner's report_units and report_worst_slack."""
    units = re.findall(r"^\s*time 1(\w*)s$", report, re.MULTILINE)
    if units != ["p"]:
        raise FlowError("the timing report does not give its time unit as 1ps")
    figures = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)$", report, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the timing report gives {len(found)} worst {kind} slacks")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {kind} slack '{found[0]}' is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"worst {kind} slack is {found[0]}, so no path is constrained")
        figures[check] = value
    return figures


# one flow folder

def measure(folder):
    """Every figure of a finished flow folder, in print order."""
    folder = pathlib.Path(folder)
    logs = folder / "logs" / DESIGN
    reports = folder / "reports" / DESIGN
    route_log = read(logs / "5_2_route.log")
    figures = {
        "drc_violations": route_violations(route_log, read(reports / "5_route_drc.rpt")),
        "antenna_violations": antenna_violations(route_log),
    }
    for name, count in electrical_violations(read(reports / "6_finish.rpt")).items():
        figures[f"max_{name}_violations"] = count
    figures["violations"] = sum(figures.values())

    for corner in CORNERS:
        for check, value in slacks(read(reports / f"7_timing_{corner}.rpt")).items():
            figures[f"{check}_slack_{corner}_ps"] = value
    figures["worst_slack_ps"] = min(figures[f"{check}_slack_{corner}_ps"] for corner in CORNERS
                                    for check in ("setup", "hold"))
    return figures


def run(folder):
    """The flow script into a fresh folder. Returns wall and CPU minutes."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run([str(SCRIPT), str(folder)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode:
        raise FlowError(f"flow/flow.sh stopped with exit code {result.returncode}, see {folder / 'flow.log'}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return (time.monotonic() - start) / 60, cpu / 60


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.flow", description=__doc__)
    parser.add_argument("--measure", metavar="FOLDER", type=pathlib.Path,
                        help="read the figures of a finished flow folder without running the flow")
    args = parser.parse_args(argv)
    try:
        if args.measure:
            minutes = None
            figures = measure(args.measure)
        else:
            folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow" / "run"))
            minutes = run(folder)
            figures = measure(folder)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    if minutes:
        print(f"wall_minutes = {minutes[0]:.2f}")
        print(f"cpu_minutes = {minutes[1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
