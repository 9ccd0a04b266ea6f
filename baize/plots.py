"""PNGs under doc/plots, drawn from kept run folders."""

import argparse
import csv
import hashlib
import io
import json
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tarfile

import numpy as np

from . import corners, fits, logic, loop, measure, model, noise, spice, wave

ROOT = corners.ROOT
OUT = ROOT / "doc" / "plots"
RUNS = ROOT / "build" / "signoff" / "pll"
TUNING = ROOT / "build" / "tuning"
WAKE = ROOT / "build" / "wake" / "tt" / "wake.json"
DERIVED = ROOT / "build" / "plots"

CORNERS = ("tt", "ss", "ff")
BANDS = 8
POINTS = 11
TARGETS_GHZ = (3.2, 6.4)
BOUND_PS = loop.BOUND * 1e12
WIDTH = 8.0  # inches at 100 dpi
DPI = 100
NAMES = ("tuning", "lock_transient", "cold_lock", "phase_noise", "standby_wake")
SOURCES = (("ring", "ring"), ("pump_bias", "pumps and bias"), ("divider_pfd", "divider and PFD"),
           ("reference", "reference"), ("total", "total"))


class PlotError(RuntimeError):
    pass


# names and files

def label(path, runs=None):
    """A path as the project root sees it, or as a sign-off run's name and the folder under it."""
    path = pathlib.Path(path).resolve()
    if path.is_relative_to(ROOT):
        return path.relative_to(ROOT).as_posix()
    if runs is not None and path.is_relative_to(pathlib.Path(runs).resolve()):
        base = pathlib.Path(runs).resolve()
        return f"run {base.name}: {path.relative_to(base).as_posix()}"
    return path.name


def need(path, hint=""):
    path = pathlib.Path(path)
    if not path.exists():
        raise PlotError(f"{path}: no such file or folder" + (f"; {hint}" if hint else ""))
    return path


def run_folder(runs, bench, corner):
    runs = need(runs, "give the sign-off run folder with --runs (make plots RUNS=...)")
    return need(runs / "spec" / bench / corner, f"the run has no {bench} bench at {corner}")


def figures(path):
    text = need(path).read_text()
    return spice.figures(text)


def figure(found, name, path):
    if name not in found:
        raise PlotError(f"{path}: no {name}")
    return found[name]


def header_vdd(folder):
    path = need(folder / "header.spice")
    match = re.search(r"(?mi)^\.param\s+vdd\s*=\s*(\S+)", path.read_text())
    if not match:
        raise PlotError(f"{path}: no .param vdd")
    return spice.number(match[1])


def waves(path, names):
    try:
        return wave.read(need(path), names)
    except wave.WaveError as error:
        raise PlotError(str(error)) from None


# tuning curves

def read_tuning(folder, corner):
    """vctrl points and each band's frequency at them (GHz), from the tuning deck's log at one corner."""
    log = need(pathlib.Path(folder) / corner / "tuning.log", "run make tuning")
    found = figures(log)
    vctrl = np.array([figure(found, f"vctrl_point{k}_v", log) for k in range(POINTS)])
    ghz = np.array([[figure(found, f"f_b{band}_point{k}_ghz", log) for k in range(POINTS)] for band in range(BANDS)])
    if np.any(np.diff(vctrl) <= 0) or np.any(ghz <= 0):
        raise PlotError(f"{log}: the vctrl points do not increase or a frequency is not positive")
    return vctrl, ghz


def load_tuning(folder):
    return {corner: read_tuning(folder, corner) for corner in CORNERS}, [label(pathlib.Path(folder) / corner)
                                                                         for corner in CORNERS]


def draw_tuning(plt, curves):
    figure_, axes = plt.subplots(1, 3, figsize=(WIDTH, 3.6), sharey=True, constrained_layout=True)
    colors = plt.cm.viridis(np.linspace(0, 0.9, BANDS))
    for axis, corner in zip(axes, CORNERS):
        vctrl, ghz = curves[corner]
        for band in range(BANDS):
            axis.plot(vctrl, ghz[band], "o-", color=colors[band], markersize=2.5, linewidth=1.2, label=f"band {band}")
        for target in TARGETS_GHZ:
            axis.axhline(target, color="0.3", linestyle="--", linewidth=0.8)
        for end in fits.WINDOW:
            axis.axvline(end, color="0.6", linestyle=":", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.set_yscale("log")
        axis.grid(True, linewidth=0.3, alpha=0.5)
    axes[0].set_ylabel("ring frequency (GHz)")
    axes[0].set_yticks([1, 2, 3.2, 6.4, 10, 20])
    axes[0].set_yticklabels(["1", "2", "3.2", "6.4", "10", "20"])
    axes[0].set_ylim(0.6, 26)
    axes[0].legend(fontsize=7, loc="lower left", ncol=2)
    figure_.suptitle("Ring tuning over the control window (0.10 to 0.35 V), schematic", fontsize=10)
    return figure_


# phase step

def step_errors(folder, prefix, vdd, cycles=loop.CYCLES):
    """Phase error of each of the step run's cycles, placed as the loop bench places its reference."""
    align = waves(folder / f"{prefix}_align" / "waves.txt", ["v(fb)"] if prefix == "model" else
                  ["v(ref_source)", "v(ref)", "v(fb)"])
    level = vdd / 2
    first = measure.crossings(align["time"], align["v(fb)"], level, "rise")
    first = first[first > loop.RELEASE_AT]
    if not first.size:
        raise PlotError(f"{folder / (prefix + '_align')}: no fb edge after the dividers' release")
    ref_first = first[0] + loop.STEP

    names = ["v(ref)", "v(fb)"]
    run = folder / ("model_step" if prefix == "model" else prefix)
    data = waves(run / "waves.txt", names + ["v(xmodel.vctrl)", "v(xmodel.vbp)"] if prefix == "model" else
                 names + ["v(xpll.vctrl)", "v(xpll.vbp)", "i(vsupply)"])
    ref = measure.crossings(data["time"], data["v(ref)"], level, "rise")
    ref = ref[ref > ref_first - loop.T_REF / 4][:cycles]
    if ref.size < cycles:
        raise PlotError(f"{run}: {ref.size} reference edges of {cycles}")
    fb = measure.crossings(data["time"], data["v(fb)"], level, "rise")
    return measure.phase_errors(ref, fb[fb > loop.RELEASE_AT], loop.T_REF) * 1e12


def check_errors(errors, found, name, log):
    """The recomputed errors must give the figures that the bench printed every fifth cycle."""
    for cycle in range(0, len(errors), 5):
        printed = figure(found, f"{name}_error_cycle{cycle}_ps", log)
        if abs(printed - errors[cycle]) > 0.01:
            raise PlotError(f"{log}: {name} cycle {cycle} reads {printed:.3f} ps, "
                            f"the kept waves give {errors[cycle]:.3f} ps")


def read_step(runs, corner):
    folder = run_folder(runs, "loop", corner)
    log = folder / "command.log"
    found = figures(log)
    vdd = header_vdd(folder)
    # the step run ends once settled, so it holds as many cycles as the bench printed
    cycles = int(figure(found, "step_cycles", log))
    transistor = step_errors(folder, "transistor", vdd, cycles)
    check_errors(transistor, found, "transistor", log)
    model_errors = step_errors(folder, "model", vdd, cycles)
    check_errors(model_errors, found, "model", log)
    facts = {name: figure(found, name, log) for name in ("band", "pump_code", "settle_cycles", "model_error_pct")}
    return transistor, model_errors, facts, folder


def load_lock(runs):
    steps = {corner: read_step(runs, corner) for corner in ("tt", "ss")}
    return steps, [label(step[3], runs) for step in steps.values()]


def draw_lock(plt, steps):
    figure_, axes = plt.subplots(2, 1, figsize=(WIDTH, 5.6), sharex=True, constrained_layout=True)
    for axis, (corner, (transistor, model_errors, facts, _)) in zip(axes, steps.items()):
        cycles = np.arange(len(transistor))
        axis.plot(cycles, transistor, "o-", markersize=3, linewidth=1.2, color="tab:blue", label="transistors")
        axis.plot(cycles, model_errors, "-", linewidth=1.2, color="tab:orange", label="model")
        for bound in (-BOUND_PS, BOUND_PS):
            axis.axhline(bound, color="0.4", linestyle="--", linewidth=0.8)
        axis.axhline(0, color="0.7", linewidth=0.5)
        axis.set_ylim(-210, 60)
        axis.set_ylabel("phase error, fb - ref (ps)")
        axis.set_title(f"{corner}: band {facts['band']:.0f}, pump code {facts['pump_code']:.0f}, settles in "
                       f"{facts['settle_cycles']:.0f} cycles, model within {facts['model_error_pct']:.1f}% of the step",
                       fontsize=9)
        axis.grid(True, linewidth=0.3, alpha=0.5)
        axis.legend(fontsize=8, loc="lower right")
    axes[-1].set_xlabel("reference cycle after the 200 ps step (N = 16, 6.4 GHz)")
    figure_.suptitle("200 ps phase step: whole transistor loop (schematic) and the model fitted at the corner, "
                     "bound \u00b120 ps", fontsize=10)
    return figure_


# cold lock

def rewrite_cold_deck(text, kept, model_path):
    """The kept cold-lock deck with its own files found in the kept folder and vctrl written out."""
    lines = []
    for line in text.splitlines():
        if re.match(r'(?i)^\.include\s+"?\S*pll_model\.sp"?\s*$', line):
            line = f'.include "{model_path}"'
        elif "d_cosim" in line:
            line = re.sub(r'simulation="[^"]*"', f'simulation="{kept.parent / "logic" / logic.LIBRARY}"', line)
        elif line.startswith("pre_osdi "):
            line = f"pre_osdi {kept.parent / 'vco.osdi'}"
        elif line.strip() == "rusage time":
            lines += ["set wr_vecnames", "set wr_singlescale", "wrdata vctrl.txt v(xloop.vctrl)"]
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "wrdata vctrl.txt" not in text or str(model_path) not in text:
        raise PlotError("the kept cold-lock deck has no pll_model include or no rusage line to write vctrl before")
    return text


def digest(*paths):
    found = hashlib.sha256()
    for path in paths:
        found.update(need(path).read_bytes())
    return found.hexdigest()


def stamp_key(path):
    try:
        return json.loads(pathlib.Path(path).read_text()).get("key")
    except (OSError, json.JSONDecodeError, AttributeError):
        return None


def same_trace(first, second, tolerance_ps=1.0):
    for name in sorted(set(first.changes) | set(second.changes)):
        a, b = first.changes.get(name, []), second.changes.get(name, [])
        if len(a) != len(b) or any(x[1] != y[1] or abs(x[0] - y[0]) > tolerance_ps for x, y in zip(a, b)):
            return name
    return None


def committed_model(commit, folder):
    """model/ as committed, unpacked into folder, and the hash of its tree."""
    try:
        found = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--verify", f"{commit}:model"],
                               capture_output=True, text=True, check=True).stdout.strip()
        archive = subprocess.run(["git", "-C", str(ROOT), "archive", found], capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"no model/ at commit {commit}: {getattr(error, 'stderr', '') or error}") from None
    with tarfile.open(fileobj=io.BytesIO(archive)) as bundle:
        bundle.extractall(folder, filter="data")
    return found


def cold_lock_vctrl(runs, corner="tt", folder=None, commit="HEAD"):
    """vctrl of the model bench's cold lock, from its kept deck run again with vctrl written out.

    The bench keeps only the logic's outputs, so the deck is run again on the committed model and its outputs must
    match the kept ones.
    """
    kept = run_folder(runs, "model", corner) / "cold_lock"
    deck = need(kept / "cold_lock.sp", "the model bench kept no cold-lock deck")
    vcd = need(kept / "outputs.vcd")
    need(kept.parent / "logic" / logic.LIBRARY, "the model bench kept no pll_ctrl library")
    need(kept.parent / "vco.osdi", "the model bench kept no compiled oscillator")
    folder = pathlib.Path(folder or DERIVED / f"cold_lock_{corner}")
    stamp = folder / "source.json"
    unpacked = folder.parent / f"{folder.name}.model"
    if unpacked.exists():
        shutil.rmtree(unpacked)
    (unpacked / "model").mkdir(parents=True)
    found = committed_model(commit, unpacked / "model")
    key = digest(deck, vcd, kept / "bus.txt") + found
    theirs = logic.read_vcd(vcd.read_text())
    if stamp_key(stamp) != key or not (folder / "vctrl.txt").is_file():
        if folder.exists():
            shutil.rmtree(folder)
        unpacked.rename(folder)
        shutil.copyfile(kept / "bus.txt", folder / "bus.txt")
        text = rewrite_cold_deck(deck.read_text(), kept, folder / "model" / "pll_model.sp")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = spice.run(text, folder, "cold_lock", minutes=20)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"ran the cold lock again at {corner} in {label(folder)} ({seconds:.0f} CPU s)")
        if "failed to load" in log:
            raise PlotError(f"{folder / 'cold_lock.log'}: d_cosim or OSDI failed to load a library")
        ours = logic.read_vcd(need(folder / "outputs.vcd").read_text())
        if (differs := same_trace(ours, theirs)) is not None:
            raise PlotError(f"the cold lock run again in {folder} differs from the kept run on {differs}")
        stamp.write_text(json.dumps({"key": key, "cpu_seconds": round(seconds, 1), "source": label(kept, runs),
                                     "model_tree": found}) + "\n")
    if unpacked.exists():
        shutil.rmtree(unpacked)

    data = waves(folder / "vctrl.txt", ["v(xloop.vctrl)"])
    if data["time"][-1] < model.COLD_STOP_NS * 1e-9 * (1 - 1e-6):
        raise PlotError(f"{folder}: the cold lock run again stopped at {data['time'][-1] * 1e9:.1f} ns")
    return data["time"], data["v(xloop.vctrl)"], theirs, kept


def steps(trace, signal, stop_ps):
    """A signal's value over time as step points (ps, value), from its first change to stop_ps."""
    times = [0.0] + [time for time in trace.times([signal]) if time <= stop_ps]
    values = [trace.value(signal, time) for time in times]
    times.append(stop_ps)
    values.append(values[-1])
    return np.array(times), np.array([np.nan if value is None else value for value in values], dtype=float)


def load_cold_lock(runs, corner="tt", commit="HEAD"):
    time, vctrl, trace, kept = cold_lock_vctrl(runs, corner, commit=commit)
    log = kept.parent / "command.log"
    cold_ns = figure(figures(log), "cold_lock_ns", log)
    return (corner, time, vctrl, trace, cold_ns, kept), [label(kept, runs) + f" (run again on model/ of {commit} "
                                                                             "for vctrl)"]


def draw_cold_lock(plt, data):
    corner, time, vctrl, trace, cold_ns, kept = data
    stop_ps = time[-1] * 1e12
    release_ns = logic.falling_edge(model.COLD_RELEASE_NS) / 1000
    band_times, band_values = steps(trace, "band", stop_ps)
    changes = [(moment / 1000, value) for moment, value in zip(band_times[1:-1], band_values[1:-1])
               if moment / 1000 > release_ns]
    locked = [t / 1000 for t, state in trace.changes.get("locked", []) if state == 1 and t / 1000 > release_ns]
    if not locked:
        raise PlotError(f"{kept}: the kept run never asserts locked")

    figure_, axes = plt.subplots(3, 1, figsize=(WIDTH, 5.8), sharex=True, constrained_layout=True,
                                 gridspec_kw={"height_ratios": [3, 1.6, 1.6]})
    keep = np.linspace(0, len(time) - 1, min(len(time), 6000)).astype(int)
    axes[0].plot(time[keep] * 1e9, vctrl[keep], color="tab:blue", linewidth=1.0)
    axes[0].set_ylabel("vctrl (V)")
    axes[1].step(band_times / 1000, band_values, where="post", color="tab:green", linewidth=1.2)
    axes[1].set_ylabel("band")
    axes[1].set_ylim(-0.5, 7.5)
    axes[1].set_yticks(range(0, 8, 2))
    for offset, signal in enumerate(("preset", "hold", "locked")):
        times, values = steps(trace, signal, stop_ps)
        axes[2].step(times / 1000, values * 0.8 + 1.2 * offset, where="post", linewidth=1.1)
    axes[2].set_yticks([0.4, 1.6, 2.8])
    axes[2].set_yticklabels(["preset", "hold", "locked"])
    axes[2].set_xlabel("time (ns)")
    axes[2].set_xlim(0, locked[0] + 250)
    for axis in axes:
        axis.axvline(release_ns, color="0.5", linestyle=":", linewidth=0.8)
        for moment, _ in changes:
            axis.axvline(moment, color="tab:green", linestyle="--", linewidth=0.6, alpha=0.7)
        axis.axvline(locked[0], color="tab:red", linestyle="-", linewidth=0.8)
        axis.grid(True, linewidth=0.3, alpha=0.4)
    for moment, value in changes:
        axes[1].annotate(f"{value:.0f}", (moment, value), xytext=(3, 3), textcoords="offset points", fontsize=8)
    axes[0].annotate(f"locked {cold_ns:.1f} ns after the release of reset", (locked[0], float(np.max(vctrl))),
                     xytext=(-4, -10), textcoords="offset points", ha="right", fontsize=8, color="tab:red")
    figure_.suptitle(f"Cold lock at {corner}, model with pll_ctrl through d_cosim, N = 16 "
                     f"(dotted: reset released, dashed: band search steps)", fontsize=10)
    return figure_


# phase noise

def worst_jitter(runs):
    """The corner with the largest jitter figure in the run's values.csv, and that figure."""
    path = need(pathlib.Path(runs) / "spec" / "values.csv", "the sign-off run wrote no values.csv")
    with path.open() as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "jitter" and row.get("where") in CORNERS]
    if not rows:
        raise PlotError(f"{path}: no jitter row at {', '.join(CORNERS)}")
    row = max(rows, key=lambda entry: float(entry["value"]))
    return row["where"], float(row["value"])


JITTER_SOURCES = ("model/pump_table.toml", "model/phase_loop.sp", "spice/ring.sp", "spice/pfd.sp")


def jitter_spectra(runs, corner, folder=None):
    """The model bench's jitter estimate at a corner, run again from the run's fits with the spectra kept.

    The run's own header and cells are used, so the estimate must come back to the figure it printed.
    """
    kept = run_folder(runs, "model", corner)
    fits_path = need(kept / "fits.json")
    key = digest(fits_path, kept / "header.spice", kept / "cells.spice", *(ROOT / name for name in JITTER_SOURCES))
    folder = pathlib.Path(folder or DERIVED / f"jitter_{corner}")
    spectra = folder / noise.SPECTRA
    if stamp_key(spectra) == key:
        return json.loads(spectra.read_text()), kept

    try:
        result = fits.Fits.from_json(json.loads(fits_path.read_text()))
    except (json.JSONDecodeError, KeyError, TypeError, fits.FitError) as error:
        raise PlotError(f"{fits_path}: {error}") from None
    values = model.loop_values(result, model.load_table(), loop.N)
    found = figures(kept / "command.log")
    for name, ours in ((f"band_n{loop.N}", values.band), (f"code_n{loop.N}", values.code)):
        if figure(found, name, kept / "command.log") != ours:
            raise PlotError(f"{kept / 'command.log'}: {name} differs from the pump table and fits here ({ours})")

    folder.mkdir(parents=True, exist_ok=True)
    base = corners.get(corner)
    where = loop.Setup(folder, corners.Corner(corner, base.process, header_vdd(kept), base.temp, {}),
                       kept / "header.spice", kept / "cells.spice")
    clock = noise.Clock()
    ring = noise.ring_noise(where, clock, band=values.band, vctrl=values.vctrl)
    edges = noise.divider_pfd_noise(where, clock, vctrl=values.vctrl, code=values.code)
    pumps = noise.pump_bias_noise(where, clock, band=values.band, vctrl=values.vctrl, code=values.code,
                                  reset_pulse=edges.reset_pulse, kp=values.kp, kn=values.kn, kc=values.kc)
    transfers = model.transfers(where.folder, values)
    noise.write_spectra(spectra, transfers, ring=ring, pumps=pumps, edges=edges, reference=noise.Reference(),
                        extra={"key": key, "corner": corner, "band": values.band, "code": values.code,
                               "vctrl_v": values.vctrl, "source": label(kept, runs),
                               "cpu_seconds": {name: round(seconds, 1) for name, seconds in clock.seconds.items()}})
    print(f"ran the jitter estimate again at {corner} in {folder.relative_to(ROOT)} "
          f"({sum(clock.seconds.values()):.0f} CPU s)")
    return json.loads(spectra.read_text()), kept


def read_spectra(path):
    try:
        table = json.loads(need(path).read_text())
        frequency = np.asarray(table["frequency_hz"], dtype=float)
        curves = {name: np.asarray(table["l_dbc_per_hz"][name], dtype=float) for name, _ in SOURCES}
        jitter = {name: float(table["jitter_ps"][name]) for name, _ in SOURCES}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path}: unreadable spectra ({error!r})") from None
    if any(curve.shape != frequency.shape for curve in curves.values()):
        raise PlotError(f"{path}: a spectrum does not match the frequency grid")
    return frequency, curves, jitter


def load_phase_noise(runs):
    corner, row_ps = worst_jitter(runs)
    table, kept = jitter_spectra(runs, corner)
    frequency, curves, jitter = read_spectra(DERIVED / f"jitter_{corner}" / noise.SPECTRA)
    if abs(jitter["total"] - row_ps) > 0.01 * row_ps:
        raise PlotError(f"the estimate run again at {corner} gives {jitter['total']:.3f} ps, "
                        f"the run's row {row_ps:.3f} ps")
    return (corner, table, frequency, curves, jitter), [label(kept, runs) + " (estimate run again for its spectra)"]


def draw_phase_noise(plt, data):
    corner, table, frequency, curves, jitter = data
    figure_, axis = plt.subplots(figsize=(WIDTH, 4.6), constrained_layout=True)
    styles = {"total": dict(color="black", linewidth=1.8)}
    for name, text in SOURCES:
        axis.semilogx(frequency, curves[name], label=f"{text}: {jitter[name]:.2f} ps",
                      **styles.get(name, dict(linewidth=1.2)))
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("offset from the 6.4 GHz carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3, alpha=0.5)
    axis.legend(fontsize=8, title="rms jitter, 10 kHz to 200 MHz", title_fontsize=8, loc="lower left")
    axis.set_title(f"Output phase noise by source at {corner}, N = 16, band {table['band']}, pump code {table['code']}\n"
                   "ESTIMATE from the ring's ISF, device .noise at frozen bias points and the model's loop\n"
                   "transfers, since ngspice has no periodic noise analysis", fontsize=9)
    return figure_


# standby and wake

WAKE_KEYS = ("transistor_errors_ps", "model_errors_ps")


def read_wake(path):
    path = need(path, "run make wake CORNER=tt")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    if missing := [key for key in WAKE_KEYS if key not in table]:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    transistor = np.asarray(table["transistor_errors_ps"], dtype=float)
    model_errors = np.asarray(table["model_errors_ps"], dtype=float)
    if transistor.ndim != 1 or not transistor.size or transistor.shape != model_errors.shape:
        raise PlotError(f"{path}: the transistor and model errors are empty or of different lengths")
    return table, transistor, model_errors


def load_wake(path):
    return read_wake(path), [label(path)]


def draw_standby_wake(plt, data):
    table, transistor, model_errors = data
    period = float(table.get("reference_period_ns", loop.T_REF * 1e9))
    pins = {pin: [(float(time), int(level)) for time, level in changes]
            for pin, changes in table.get("pins_ns", {}).items() if changes}
    release = table.get("release_ns")
    figure_, axes = plt.subplots(2, 1, figsize=(WIDTH, 5.2), constrained_layout=True,
                                 gridspec_kw={"height_ratios": [1.3, 2]})

    # pins from the first standby step to the end of the record
    sequence = [time for changes in pins.values() for time, _ in changes if time > 0]
    start = min(sequence) - 2 * period if sequence else 0.0
    stop = (release if release is not None else max(sequence, default=0.0)) + (len(transistor) + 1) * period
    for offset, pin in enumerate(pins):
        changes = pins[pin]
        times = [start] + [time for time, _ in changes] + [stop]
        levels = [1 - changes[0][1]] + [level for _, level in changes]
        levels.append(levels[-1])
        axes[0].step(times, [level * 0.8 + 1.2 * offset for level in levels], where="post", linewidth=1.1)
    axes[0].set_yticks([0.4 + 1.2 * offset for offset in range(len(pins))])
    axes[0].set_yticklabels(list(pins))
    axes[0].set_xlim(start, stop)
    axes[0].set_xlabel("time from the first compared reference edge (ns)")
    if release is not None:
        axes[0].axvline(release, color="tab:red", linewidth=0.8)

    # phase error after the release
    cycles = np.arange(len(transistor))
    axes[1].plot(cycles, transistor, "o-", markersize=3, label="transistors")
    axes[1].plot(cycles, model_errors, "s--", markersize=3, label="model")
    axes[1].axhline(0, color="0.7", linewidth=0.5)
    axes[1].set_xlabel("reference cycle after hold and divrst are released")
    axes[1].set_ylabel("phase error, fb - ref (ps)")
    axes[1].legend(fontsize=8)
    for axis in axes:
        axis.grid(True, linewidth=0.3, alpha=0.5)
    figure_.suptitle(f"Standby and wake at {table.get('corner', '?')}, N = 16, transistors (schematic) and model",
                     fontsize=10)
    return figure_


# output

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed: pip install -e '.[plots]'") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9})
    return plt


def save(plt, figure_, name, sources, out=OUT):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.png"
    text = "; ".join(sources)
    buffer = io.BytesIO()
    figure_.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure_)

    # a 128-color palette cuts a line plot to about a quarter of its RGBA size
    from PIL import Image, PngImagePlugin

    info = PngImagePlugin.PngInfo()
    info.add_text("Title", name)
    info.add_text("Source", text)
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    image.save(path, optimize=True, pnginfo=info)
    print(f"{label(path)}: {path.stat().st_size / 1024:.0f} kB from {text}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.plots")
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS,
                        help="sign-off run folder (default build/signoff/pll)")
    parser.add_argument("--tuning", type=pathlib.Path, default=TUNING, help="tuning runs, one folder a corner")
    parser.add_argument("--wake", type=pathlib.Path, default=WAKE, help="the wake run's JSON")
    parser.add_argument("--model-commit", default="HEAD",
                        help="commit whose model/ the run was made with, for the cold lock run again (default HEAD)")
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    parser.add_argument("--only", action="append", choices=NAMES, help="draw this one alone (may be given again)")
    args = parser.parse_args(argv)
    loads = {"tuning": lambda: load_tuning(args.tuning), "lock_transient": lambda: load_lock(args.runs),
             "cold_lock": lambda: load_cold_lock(args.runs, commit=args.model_commit),
             "phase_noise": lambda: load_phase_noise(args.runs),
             "standby_wake": lambda: load_wake(args.wake)}
    draws = {"tuning": draw_tuning, "lock_transient": draw_lock, "cold_lock": draw_cold_lock,
             "phase_noise": draw_phase_noise, "standby_wake": draw_standby_wake}
    failed = []
    for name in args.only or loads:
        try:
            data, sources = loads[name]()
            plt = pyplot()
            figure_ = draws[name](plt, data)
        except (PlotError, model.ModelError, noise.NoiseError, spice.SimulationError, measure.MeasureError,
                logic.LogicError, corners.CornerError) as error:
            print(f"error: {name}.png: {error}", file=sys.stderr)
            failed.append(name)
            continue
        save(plt, figure_, name, sources, args.out)
    if failed:
        print(f"error: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
