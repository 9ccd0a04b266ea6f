"""signoff runs for the studies outside CI, and what those runs leave behind."""

import argparse
import csv
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

from . import corners, measure

CONFIG = "signoff/pll.toml"
SIGNOFF_OUT = "build/signoff/pll"
SIGNOFF_RECORD = "record.json"
SIGNOFF_PRINTOUT = "printout.txt"
WHOLE_VERDICTS = ("PASS", "OPEN", "FAIL")
RECORD_KEYS = ("command", "commit", "exit", "cpu_minutes")
LOGS = ("run.log", "command.log")
QUARTER = 0.25


class StudyError(RuntimeError):
    pass


# the tree

def git(words, root):
    try:
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"git {words[0]}: {error}") from None
    if done.returncode != 0:
        raise StudyError(f"git {words[0]} failed: {done.stderr.strip()}")
    return done.stdout


def tree(root=corners.ROOT):
    """The short commit of HEAD and the tracked files that differ from it."""
    head = git(["rev-parse", "--short", "HEAD"], root).strip()
    status = git(["status", "--porcelain", "--untracked-files=no"], root)
    return head, sorted(line[3:] for line in status.splitlines() if line.strip())


def tree_name(head, changed=()):
    """A commit marked -dirty when tracked files differed from it, as git describe does."""
    return head if not changed or head.endswith("-dirty") else head + "-dirty"


def changed_between(first, later, root=corners.ROOT):
    return git(["diff", "--name-only", first.removesuffix("-dirty"), later.removesuffix("-dirty")], root).split()


# runs

def sim_command(bench, corner, at, out, cores=1):
    """The words of one signoff sim run; a setting given as text is passed as written."""
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for name, value in at.items():
        words += ["--at", f"{name}={value}" if isinstance(value, str) else f"{name}={value:g}"]
    return words + ["-j", str(cores), "--out", str(out)]


def execute(words, root):
    """Exit code, printout, and CPU and wall seconds of a command and every process it waited for."""
    started = time.time()
    process = subprocess.Popen(words, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    text = process.stdout.read().decode(errors="replace")
    process.stdout.close()

    # wait4 counts the children that the command reaped, so ngspice under signoff is included.
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, text, usage.ru_utime + usage.ru_stime, time.time() - started


def say(text):
    print(text, flush=True)


def run(bench, corner, at, out, record, printout, cores=1, root=corners.ROOT, about=None, report=say):
    """One signoff sim run into its own folder, with its printout and a record of what ran."""
    out = pathlib.Path(out)
    if out.is_relative_to(root):
        out = out.relative_to(root)
    return record_run(sim_command(bench, corner, at, out, cores), record, printout, root, about, report)


def record_run(words, record, printout, root=corners.ROOT, about=None, report=say):
    """Run a signoff command and keep its printout and a record of the tree it ran on.

    signoff empties its folder first, so both files are written once the run has ended.
    """
    head, changed = tree(root)
    report(f"running {' '.join(words)}")
    code, text, cpu, wall = execute(words, root)
    found = dict(about or {}) | {"command": " ".join(words), "commit": head, "changed": changed, "exit": code,
                                 "cpu_minutes": round(cpu / 60, 2), "wall_minutes": round(wall / 60, 2)}

    # A run that spans two trees compares nothing.
    if (now := tree(root)) != (head, changed):
        found["moved_to"] = tree_name(*now)

    for path, content in ((printout, text), (record, json.dumps(found, indent=1) + "\n")):
        path = pathlib.Path(root) / path
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(content)
    report(f"  exit {code}, {found['cpu_minutes']} CPU minutes, {found['wall_minutes']} minutes")
    return found


# whole sign-off runs

def signoff_command(out, cores):
    return ["signoff", "run", CONFIG, "-j", str(cores), "--out", str(out)]


def run_signoff(out=SIGNOFF_OUT, cores=8, root=corners.ROOT, report=say):
    """A whole sign-off run, with a record of the commit it ran on, which the run's own report does not give."""
    out = pathlib.Path(out)
    if out.is_absolute() and out.is_relative_to(root):
        out = out.relative_to(root)
    return record_run(signoff_command(out, cores), out / SIGNOFF_RECORD, out / SIGNOFF_PRINTOUT, root, report=report)


def read_signoff(folder):
    """The report and record of a whole sign-off run; a partial run, a void one or one without a record fails."""
    folder = pathlib.Path(folder)
    path = folder / "report.json"
    try:
        found = json.loads(path.read_text())
    except OSError as error:
        raise StudyError(f"{folder}: not a sign-off run folder ({error})") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    if not isinstance(found, dict) or not isinstance(found.get("checks"), dict):
        raise StudyError(f"{path}: not a sign-off report")
    if found.get("verdict") not in WHOLE_VERDICTS:
        raise StudyError(f"{path}: verdict {found.get('verdict')!r}, so the run was not a whole sign-off")
    if "spec" not in found["checks"]:
        raise StudyError(f"{path}: the spec check did not run")
    if not (folder / SIGNOFF_RECORD).is_file():
        raise StudyError(f"{folder}: no {SIGNOFF_RECORD}, so the commit the run was made on is unknown (make signoff "
                         "writes one)")
    record = read_record(folder / SIGNOFF_RECORD)
    if "moved_to" in record:
        raise StudyError(f"{folder}: the tree moved from {record['commit']} to {record['moved_to']} during the run")
    return found, record


# reading runs

def read_record(path):
    path = pathlib.Path(path)
    try:
        found = json.loads(path.read_text())
    except OSError as error:
        raise StudyError(str(error)) from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    if not isinstance(found, dict):
        raise StudyError(f"{path}: not a record of a run")
    if missing := [key for key in RECORD_KEYS if key not in found]:
        raise StudyError(f"{path}: no {', '.join(missing)}")
    return found


def settings(text):
    """The parameters set on top of the corner, from words such as 'cwire=1.5e-16 temp=125'."""
    found = {}
    for word in text.split():
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", word)
        if not match:
            raise StudyError(f"unreadable setting {word!r}")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise StudyError(f"unreadable setting {word!r}") from None
    return found


def folder_settings(name):
    """The corner and the settings of a run folder named like tt_cwire_1.5e-16_temp_125."""
    corner, *words = name.split("_")
    if len(words) % 2:
        raise StudyError(f"unreadable run folder {name!r}")
    return corner, settings(" ".join(f"{key}={value}" for key, value in zip(words[::2], words[1::2])))


def same_settings(found, wanted):
    return found.keys() == wanted.keys() and all(math.isclose(found[key], wanted[key], rel_tol=1e-6) for key in wanted)


def bench_folders(folder, bench):
    """Each folder that a signoff sim run gave a bench, with its corner and settings."""
    base = pathlib.Path(folder) / "spec" / bench
    found = {}
    for path in sorted(base.glob("*")) if base.is_dir() else ():
        if path.is_dir():
            found[path] = folder_settings(path.name)
    return found


def read_log(folder):
    """A deck's run.log or a command's command.log."""
    logs = [pathlib.Path(folder) / name for name in LOGS if (pathlib.Path(folder) / name).is_file()]
    if len(logs) != 1:
        raise StudyError(f"{folder}: no run.log or command.log, or both")
    return logs[0].read_text(errors="replace")


def read_values(path, names, wanted):
    """spec/values.csv as {row: {corner: (value, unit)}} for the runs with exactly the wanted settings."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error}") from None
    reader = csv.DictReader(text.splitlines())
    if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or ()):
        raise StudyError(f"{path}: no row, where, value and unit columns")
    found = {}
    for line in reader:
        where = (line["where"] or "").split(maxsplit=1)
        if not where or where[0] not in names:
            raise StudyError(f"{path}: row {line['row']} at an unknown corner {line['where']!r}")
        if not same_settings(settings(where[1] if len(where) > 1 else ""), wanted):
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise StudyError(f"{path}: row {line['row']} at {line['where']} has no number ({line['value']!r})") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}: row {line['row']} at {line['where']} is {value}")
        found.setdefault(line["row"], {})[where[0]] = (value, line["unit"])
    return found


# A bench's own error, or the simulator's complaint in a deck's log
REASON = re.compile(r"^\s*(?:error: (.+)|(no ring period .+)|(Error.+)|(.*Timestep too small.*))$", re.M)
OWN_ERROR = re.compile(r"^\s*error:(.*)$", re.M)


def tidy(reason):
    """An error with each absolute path cut to its last folder and file, and without the pointer to its log.

    The documents are committed, so they name no folder of the machine that ran the study. A relative path is left
    as it is.
    """
    reason = re.sub(r";?\s*see \S+$", "", reason.strip())
    return re.sub(r"(?<![\w.-])(?:/[^/\s:;,()]+)*/([^/\s:;,()]+/[^/\s:;,()]+)", r"\1", reason)


def stop_reason(text, simulator=True):
    """The first error in a log, or None.

    With simulator=False only the bench's own error lines count. A deck's log can carry complaints of ngspice that
    signoff did not stop on, and a study that judges every corner must not read those as a stop.
    """
    match = (REASON if simulator else OWN_ERROR).search(text)
    if not match:
        return None
    return tidy(next((group for group in match.groups() if group), ""))


# limits

def named_entries(path, kind):
    """The [[kind]] entries of a TOML file, in its order, each with a name."""
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    entries = table.get(kind, [])
    if not isinstance(entries, list) or any(not isinstance(entry, dict) or "name" not in entry for entry in entries):
        raise StudyError(f"{path}: a [[{kind}]] without a name")
    return entries


def spec_entries(path=corners.LIMITS):
    return named_entries(path, "spec")


def config_benches(path=corners.ROOT / CONFIG):
    return named_entries(path, "bench")


def row_limits(path=corners.LIMITS):
    """(min, max) of every row of the locked limits file."""
    return {entry["name"]: (entry.get("min"), entry.get("max")) for entry in spec_entries(path)}


# margins

def margin(value, limit, sense):
    """How far a figure lies inside its limit; negative when it misses."""
    if sense == "max":
        return limit - value
    if sense == "min":
        return value - limit
    raise StudyError(f"a limit is a max or a min, not {sense!r}")


def moves(before, after, share=QUARTER):
    """True when a margin changes by more than a share of itself."""
    return abs(after - before) > share * abs(before)


def worst(values, sense):
    """The corner whose figure lies nearest its limit, and that figure."""
    if not values:
        raise StudyError("no corner to pick from")
    try:
        value, corner = measure.worst(dict(values), sense)
    except measure.MeasureError as error:
        raise StudyError(str(error)) from None
    return corner, value


def bounds_missed(value, bounds, size=False):
    """The names of the (low, high, name) bounds that a figure misses."""
    if value is None or not math.isfinite(value):
        raise StudyError("a figure to judge is missing or not a number")
    value = abs(value) if size else value
    return [what for low, high, what in bounds if (low is not None and value < low) or (high is not None and value > high)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.study")
    parser.add_argument("command", choices=["signoff"],
                        help="signoff: a whole sign-off run with a record of its commit")
    parser.add_argument("-j", "--cores", type=int, default=8, help="cores for signoff (default 8)")
    parser.add_argument("--out", default=SIGNOFF_OUT, help=f"the run's folder (default {SIGNOFF_OUT})")
    args = parser.parse_args(argv)
    try:
        return run_signoff(args.out, args.cores)["exit"]
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
