"""Standby on transistors: the leakage on vctrl, the parked loop's supply current and the ring's restart."""

import dataclasses
import math
import pathlib
import re

import numpy as np

from . import corners, fits, loop, measure, spice, wave

DECK = corners.ROOT / "bench" / "standby.sp"
WAKE_DECK = corners.ROOT / "bench" / "pump_wake.sp"
STAY = 5e-6

# figures that bench/standby.sp prints, and the Standby fields they fill (unit scale to SI)
PRINTED = {"standby_vctrl_start_v": ("vctrl", 1.0), "standby_droop_mv": ("droop", 1e-3),
           "standby_leak_pump_na": ("leak_pump", 1e-9), "standby_leak_bias_na": ("leak_bias", 1e-9),
           "standby_leak_tap_na": ("leak_tap", 1e-9), "standby_leak_na": (None, 1e-9),
           "standby_vbn_move_mv": ("vbn_move", 1e-3), "standby_vbp_move_mv": ("vbp_move", 1e-3),
           "standby_trim_move_mv": ("trim_move", 1e-3)}
# each block's supply current in the standby run, in uA
STANDBY_BLOCKS = ("bias", "pump", "pfd", "lockwin", "tap", "c1")

# the standby power by block, as the relock bench prints it: name, source run and the supplies it sums
POWER_BLOCKS = (("bias", "standby", ("bias",)), ("pump", "standby", ("pump",)), ("ring", "restart", ("ring",)),
                ("outbuf", "restart", ("outbuf",)), ("dividers", "restart", ("dividers",)),
                ("pfd_lockwin", "standby", ("pfd", "lockwin")), ("tap", "standby", ("tap",)),
                ("c1", "standby", ("c1",)))
# A parked block may return a little leakage to its supply, but never more than this.
REVERSE_LIMIT = 0.1e-6

# The probes must explain the droop of C1. Under 0.1 nA (a 170th of the 17 nA budget) the droop is a few uV,
# near ngspice's own voltage tolerance, so the two are compared only above it.
AGREEMENT = 0.10
READABLE = 0.1e-9

# ring restart: stopped from its operating point, then run rises through a kit inverter
RESTART_AT = 0.5e-9
RESTART_STOP = RESTART_AT + 10e-9
# 60 steps of a 6.4 GHz period
RESTART_MAX_STEP = 2.5e-12
FINAL_SPAN = 3e-9
# the frequency share within which the restart counts as settled
TOLERANCE = 0.01
# While the ring's swing builds up after run rises, its periods run up to half again as fast, for about 0.7 ns
# at tt. The dividers are released two reference cycles after run, so the model leaves that part out and takes the
# drift of the band bank's keepers that follows it.
STARTUP_SHARE = 0.05
RESTART_TAUS = np.geomspace(0.2e-9, 8e-9, 33)
# the drift law must explain the ring's frequency after its start-up within this share, rms
RESTART_RESIDUAL_LIMIT = 0.002
EDGE = 20e-12
# the restart run's supply sources by block
RESTART_SUPPLIES = {"ring": "vring_supply", "outbuf": "vbuffer_supply", "dividers": "vdivider_supply",
                    "bias": "vbias_supply"}


class StandbyError(RuntimeError):
    pass


# the standby deck

def bench_deck(where, path, values):
    """A bench deck under the corner's header and cells, with the given parameters set ahead of its control block.

    The deck's includes of cells that the netlist holds are dropped, and the others are made absolute.
    """
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise StandbyError(f"{path} is empty")
    netlist = pathlib.Path(where.netlist).read_text()
    body = [lines[0], f'.include "{where.header}"', f'.include "{where.netlist}"']
    placed = False
    for line in lines[1:]:
        match = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
        if match:
            target = (path.parent / match[1]).resolve()
            if re.search(rf"(?mi)^\.subckt\s+{re.escape(target.stem)}\s", netlist):
                continue
            line = f'.include "{target}"'
        if line.strip().lower() == ".control" and not placed:
            body += [f".param {name}={value:.9g}" for name, value in values.items()]
            placed = True
        body.append(line)
    if not placed:
        raise StandbyError(f"{path} has no .control block to set its parameters ahead of")
    return "\n".join(body) + "\n"


def read_standby(text, code, capacitance, stay=STAY):
    """The standby run's figures as a Standby, checked against the droop that C1 shows."""
    found = spice.figures(text)
    supply_names = {f"standby_supply_{block}_ua": block for block in STANDBY_BLOCKS}
    missing = [name for name in [*PRINTED, *supply_names] if name not in found]
    if missing:
        raise StandbyError(f"the standby run printed no {', '.join(missing)}")
    values = {field: found[name] * scale for name, (field, scale) in PRINTED.items() if field}
    supplies = {block: found[name] * 1e-6 for name, block in supply_names.items()}
    if not all(math.isfinite(value) for value in [*values.values(), *supplies.values()]):
        raise StandbyError(f"a standby figure is not a number: {values | supplies}")
    result = fits.Standby(code=code, stay=stay, supplies=supplies, **values)
    if abs(found["standby_leak_na"] * 1e-9 - result.leak) > 1e-3 * abs(result.leak) + 1e-15:
        raise StandbyError("the standby run's total leakage is not the sum of its paths")
    from_droop = droop_leak(result.droop, capacitance, stay)
    if max(abs(from_droop), abs(result.leak)) > READABLE and abs(from_droop - result.leak) > AGREEMENT * max(
            abs(from_droop), abs(result.leak)):
        raise StandbyError(f"the probes read {result.leak * 1e9:.4f} nA out of vctrl, but C1's droop needs "
                           f"{from_droop * 1e9:.4f} nA, so a path on vctrl is not probed")
    return result


def droop_leak(droop, capacitance, stay=STAY):
    """The current out of vctrl that a droop of C1 over the stay needs."""
    if not capacitance > 0 or not stay > 0:
        raise StandbyError("the capacitance and the stay must be positive")
    return capacitance * droop / stay


def standby_run(where, vctrl, code, capacitance, trim):
    values = {"vc0": vctrl, "code": code, "trim0": trim}
    text = spice.run(bench_deck(where, DECK, values), where.folder / "standby", "standby", minutes=10)
    return read_standby(text, code, capacitance)


# standby power by block

def standby_supplies(standby, restart):
    """Each block's supply current in standby, from the standby run and the restart run's stopped part."""
    runs = {"standby": standby.supplies, "restart": restart.supplies}
    found = {}
    for block, run, parts in POWER_BLOCKS:
        absent = [part for part in parts if part not in runs[run]]
        if absent:
            raise StandbyError(f"the {run} run gave no supply current for {', '.join(absent)}")
        current = sum(runs[run][part] for part in parts)
        if not math.isfinite(current):
            raise StandbyError(f"the standby supply current of {block} is not a number")
        if current < -REVERSE_LIMIT:
            raise StandbyError(f"{block} returns {-current * 1e6:.3f} uA to its supply in standby, so its sign is wrong")
        found[block] = current
    return found


def standby_power(vdd, supplies):
    """The parked IP's supply power, W."""
    if not vdd > 0:
        raise StandbyError("the supply voltage must be positive")
    return vdd * sum(supplies.values())


# pump wake

@dataclasses.dataclass
class PumpWake:
    """The pump's bias nodes parked and woken. Times in s, currents in A, voltages in V."""
    park: float
    wake: float
    settle: float
    worst: float
    running_supply: float
    idle_supply: float


# Within 3 mV of its value before standby, a bias node is within 7% of its current at 125 C.
WAKE_TOLERANCE = 3e-3
# The first comparison after a wake comes two reference cycles after isolate falls: hold and the dividers are
# released on the next edge, and the first reference and fb edges arrive a cycle after that.
WAKE_BOUND = 2 * corners.T_REF
WAKE_NODES = ("v(xpump.vnb)", "v(xpump.vpb)", "v(xpump.vnb_prop)", "v(xpump.vpb_prop)", "v(xpump.trim_gate)")
# The supply current is averaged over 5 ns that end 1 ns before the park and before the wake.
SUPPLY_SPAN = 5e-9
GUARD = 1e-9


def pump_wake(time, nodes, isolate, supply, vdd, tolerance=WAKE_TOLERANCE):
    """How long the pump's bias nodes take to come back within tolerance of their values before it parked.

    nodes maps each node's name to its trace. Returns a PumpWake, with settle counted from isolate falling and
    worst the largest departure from WAKE_BOUND after it on.
    """
    time = np.asarray(time, dtype=float)
    traces = [np.asarray(trace, dtype=float) for trace in (isolate, supply, *nodes.values())]
    if not nodes or any(trace.shape != time.shape or np.any(~np.isfinite(trace)) for trace in traces):
        raise StandbyError("the pump wake run's traces are missing, not numbers, or do not match the time")
    rises = measure.crossings(time, isolate, vdd / 2, "rise")
    falls = measure.crossings(time, isolate, vdd / 2, "fall")
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise StandbyError(f"isolate must rise once and then fall once, not rise at {rises} and fall at {falls}")
    park, wake = float(rises[0]), float(falls[0])
    if park - time[0] < SUPPLY_SPAN + GUARD or wake - park < SUPPLY_SPAN + GUARD:
        raise StandbyError("the run holds too little time before the park or the wake")

    settle, worst = 0.0, 0.0
    after = time > wake
    for name, trace in nodes.items():
        before = float(np.interp(park - GUARD, time, trace))
        outside = np.flatnonzero(after & (np.abs(trace - before) > tolerance))
        if outside.size and outside[-1] == time.size - 1:
            raise StandbyError(f"{name} is still {abs(trace[-1] - before) * 1e3:.2f} mV from its running value at "
                               "the end of the run")
        if outside.size:
            settle = max(settle, float(time[outside[-1] + 1] - wake))
        late = time >= wake + WAKE_BOUND
        if np.any(late):
            worst = max(worst, float(np.max(np.abs(trace[late] - before))))
    running = -window_mean(time, supply, park - GUARD - SUPPLY_SPAN, park - GUARD)
    idle = -window_mean(time, supply, wake - GUARD - SUPPLY_SPAN, wake - GUARD)
    return PumpWake(park, wake, settle, worst, running, idle)


def window_mean(time, value, start, stop):
    """Time-weighted mean of value from start to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise StandbyError(f"no samples from {start * 1e9:g} to {stop * 1e9:g} ns")
    return mean_before(time[inside], value[inside], stop)


def wake_run(where, vctrl, code):
    """The pump parked and woken at the lock vctrl and code, and its trim gate's running value."""
    folder = where.folder / "pump_wake"
    spice.run(bench_deck(where, WAKE_DECK, {"vc0": vctrl, "code": code}), folder, "pump_wake", minutes=10)
    names = [*WAKE_NODES, "v(isolate)", "i(vsupply_pump)"]
    data = wave.read(folder / "wake.txt", names)
    nodes = {name: data[name] for name in WAKE_NODES}
    found = pump_wake(data["time"], nodes, data["v(isolate)"], data["i(vsupply_pump)"], where.corner.vdd)
    if found.settle > WAKE_BOUND:
        raise StandbyError(f"the pump's bias takes {found.settle * 1e9:.2f} ns to come back after isolate falls, past "
                           f"the first comparison {WAKE_BOUND * 1e9:g} ns after it")
    trim = float(np.interp(found.park - GUARD, data["time"], data["v(xpump.trim_gate)"]))
    return found, trim


# ring restart

def restart_deck(where, band, vctrl):
    """Bias, ring, output buffer and dividers stopped from their operating point, with run rising at RESTART_AT.

    The ring, buffer and dividers have a supply of their own, as does the bias, and the dividers stay in reset.
    """
    vdd = where.corner.vdd
    body = ["* band, ratio and the dividers' reset"]
    body += [f"Vband{bit} band{bit} 0 {vdd * on:g}" for bit, on in enumerate(fits.bits(band, 3))]
    body += [f"Vratio{bit} ratio{bit} 0 {vdd * on:g}" for bit, on in enumerate(fits.bits(loop.ratio_code(loop.N), 3))]
    body += [f"Vdivrst divrst 0 {vdd:g}", "",
             "* run from a kit inverter, so its edge is a real gate's",
             f"Vrun_source run_source 0 pwl(0 {vdd:g} {RESTART_AT - EDGE / 2:g} {vdd:g} {RESTART_AT + EDGE / 2:g} 0)",
             "xrun 0 vdd_aux run_source run INVx2_ASAP7_75t_R", "",
             "* supplies", "Vring_supply vdd 0 {vdd}", "Vbuffer_supply vdd_buffer 0 {vdd}",
             "Vdivider_supply vdd_divider 0 {vdd}", "Vbias_supply vdd_bias 0 {vdd}", "Vauxiliary vdd_aux 0 {vdd}",
             f"Vctrl vctrl 0 {vctrl:.6g}", "",
             "* bias, ring, output buffer and dividers, and the buffer's load",
             "xbias vctrl vbp vbn vdd_bias 0 bias", "xring ring_p ring_n vbp vbn band0 band1 band2 run vdd 0 ring",
             "xoutbuf ring_p ring_n run out vdd_buffer 0 outbuf", "xdiv2 out divrst half vdd_divider 0 div2",
             "xdivm half divrst ratio0 ratio1 ratio2 fb vdd_divider 0 divm",
             "xload 0 vdd_aux out out_load BUFx4_ASAP7_75t_R", "Cwire out 0 5f", "Cload out_load 0 1f", "Cfb fb 0 1f",
             *[f"Cw_{node} {node} 0 {{cwire}}" for node in ("ring_p", "ring_n", "vbp", "vbn", "half", "run")],
             # rshunt gives the stopped ring's floating slice plates a DC path, so its operating point converges.
             ".options method=trap rshunt=1e10 chgtol=1e-18"]
    save = ["v(ring_p)", "v(ring_n)", "v(run)", *(f"i({source})" for source in RESTART_SUPPLIES.values())]
    control = ["save " + " ".join(save), f"tran 0.5p {RESTART_STOP:g} 0 {RESTART_MAX_STEP:g}", "set wr_vecnames",
               "set wr_singlescale", "wrdata waves.txt " + " ".join(save)]
    return fits.transistor_deck(where, f"ring restart, band {band}", body, control, ["ring.sp"]), save


def mean_before(time, value, until):
    """Time-weighted mean of value from the start of the record to until."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = time <= until
    if np.count_nonzero(inside) < 2 or np.any(~np.isfinite(value[inside])):
        raise StandbyError("no stopped part at the start of the record, or a value that is not a number")
    time, value = time[inside], value[inside]
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2) / (time[-1] - time[0]))


def restart_fit(time, ring_p, ring_n, run_at, tolerance=TOLERANCE, final_span=FINAL_SPAN):
    """The ring's restart from its differential output after run rises at run_at.

    Every whole period from one crossing to the next but one is a sample. The periods that start while the swing
    builds up run far from the final frequency and are left out. The drift is fitted from the largest departure
    after them on, as share = drift*exp(-(t - first)/tau) from the first crossing. Returns the delay from run to
    the first crossing, drift and tau, the time from run until every later period lies within tolerance of the
    final frequency, the final frequency over the last final_span, and the drift law's rms residual as a share of
    the frequency.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(ring_p, dtype=float) - np.asarray(ring_n, dtype=float)
    if difference.shape != time.shape or np.any(~np.isfinite(difference)):
        raise StandbyError("the ring's outputs are not numbers, or do not match the time")
    edges = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, "rise"),
                                    measure.crossings(time, difference, 0.0, "fall")]))
    edges = edges[edges > run_at]
    if edges.size < 20:
        raise StandbyError(f"the ring crossed {edges.size} times after run rose, so it did not restart")
    late = edges[edges >= time[-1] - final_span]
    whole = (late.size - 1) // 2
    if whole < 3:
        raise StandbyError(f"the last {final_span * 1e9:g} ns hold {whole} whole periods, too few for a final frequency")
    final = whole / (late[2 * whole] - late[0])

    starts, ends = edges[:-2], edges[2:]
    share = 1 / (ends - starts) / final - 1
    outside = np.flatnonzero(np.abs(share) > tolerance)
    settle = float((ends[outside[-1]] if outside.size else ends[0]) - run_at)

    # drift from its largest departure after the start-up
    startup = np.flatnonzero(np.abs(share) > STARTUP_SHARE)
    used = starts >= ends[startup[-1]] if startup.size else np.ones_like(starts, dtype=bool)
    if np.any(used):
        used &= np.arange(share.size) >= np.flatnonzero(used)[np.argmax(np.abs(share[used]))]
    if np.count_nonzero(used) < 10:
        raise StandbyError("fewer than ten periods follow the ring's start-up, too few to fit its drift")
    since = (starts + ends)[used] / 2 - edges[0]
    best = None
    for tau in RESTART_TAUS:
        basis = np.exp(-since / tau)
        drift = float(basis @ share[used] / (basis @ basis))
        residual = float(np.sqrt(np.mean((drift * basis - share[used]) ** 2)))
        if best is None or residual < best[2]:
            best = (drift, float(tau), residual)
    drift, tau, residual = best
    return float(edges[0] - run_at), drift, tau, settle, float(final), residual


def restart_run(where, band, vctrl):
    text, save = restart_deck(where, band, vctrl)
    folder = where.folder / "restart"
    spice.run(text, folder, "restart", minutes=15)
    data = wave.read(folder / "waves.txt", save)
    rises = measure.crossings(data["time"], data["v(run)"], where.corner.vdd / 2, "rise")
    if rises.size != 1:
        raise StandbyError(f"run rose {rises.size} times in the restart run")
    delay, drift, tau, settle, final, residual = restart_fit(data["time"], data["v(ring_p)"], data["v(ring_n)"], rises[0])
    if residual > RESTART_RESIDUAL_LIMIT:
        raise StandbyError(f"the restart's drift law leaves {residual * 100:.3f}% rms of the frequency unexplained")
    until = RESTART_AT - 2 * EDGE
    supplies = {block: -mean_before(data["time"], data[f"i({source})"], until) for block, source in RESTART_SUPPLIES.items()}
    return fits.Restart(band, vctrl, delay, drift, tau, settle, final, residual, supplies)


# both runs

def run(where, result, band, vctrl, code):
    """The pump's wake, standby and restart runs at the lock vctrl in the band and code that the loop uses at 6.4 GHz.

    Returns the fits with the standby and restart runs, and the pump's wake.
    """
    capacitance = result.c1 * result.cscale
    wake, trim = wake_run(where, vctrl, code)
    standby = standby_run(where, vctrl, code, capacitance, trim)
    restart = restart_run(where, band, vctrl)
    return dataclasses.replace(result, standby=standby, restart=restart), wake


def report(result, wake=None, out=print):
    """The restart's figures, and the standby run's and the pump's wake where the record holds them."""
    standby, restart = result.standby, result.restart
    if wake:
        out(f"pump_running_supply_ua = {wake.running_supply * 1e6:.2f}")
        out(f"pump_idle_supply_ua = {wake.idle_supply * 1e6:.3f}")
        out(f"pump_wake_ns = {wake.settle * 1e9:.2f}")
        out(f"pump_wake_worst_mv = {wake.worst * 1e3:.3f}")
    if standby:
        capacitance = result.c1 * result.cscale
        out(f"standby_vctrl_v = {standby.vctrl:.5f}")
        out(f"standby_code = {standby.code}")
        out(f"standby_droop_mv = {standby.droop * 1e3:.4f}")
        out(f"standby_leak_pump_na = {standby.leak_pump * 1e9:.4f}")
        out(f"standby_leak_bias_na = {standby.leak_bias * 1e9:.4f}")
        out(f"standby_leak_tap_na = {standby.leak_tap * 1e9:.4f}")
        out(f"standby_leak_na = {standby.leak * 1e9:.4f}")
        out(f"standby_leak_from_droop_na = {droop_leak(standby.droop, capacitance, standby.stay) * 1e9:.4f}")
        out(f"standby_vbn_move_mv = {standby.vbn_move * 1e3:.4f}")
        out(f"standby_vbp_move_mv = {standby.vbp_move * 1e3:.4f}")
        out(f"standby_trim_move_mv = {standby.trim_move * 1e3:.4f}")
        out("# standby supply by block: the stopped ring, buffer and dividers from the restart run, the rest from the")
        out("# standby run; the control logic is not simulated")
        supplies = standby_supplies(standby, restart)
        for block, current in supplies.items():
            out(f"standby_supply_{block}_ua = {current * 1e6:.3f}")
        out(f"standby_supply_ua = {sum(supplies.values()) * 1e6:.2f}")
        out(f"standby_bias_power_mw = {standby_power(result.vdd, {'bias': supplies['bias']}) * 1e3:.4f}")
        out(f"standby_power_mw = {standby_power(result.vdd, supplies) * 1e3:.4f}")
    out(f"restart_band = {restart.band}")
    out(f"restart_vctrl_v = {restart.vctrl:.5f}")
    out(f"restart_ps = {restart.delay * 1e12:.1f}")
    out(f"restart_drift_pct = {restart.drift * 100:.3f}")
    out(f"restart_tau_ns = {restart.tau * 1e9:.2f}")
    out(f"restart_settle_ns = {restart.settle * 1e9:.3f}")
    out(f"restart_final_ghz = {restart.final / 1e9:.4f}")
    out(f"restart_model_ghz = {result.frequency(restart.band, restart.vctrl) / 1e9:.4f}")
    out(f"restart_residual_pct = {restart.residual * 100:.4f}")
    out(f"restart_bias_supply_ua = {restart.supplies['bias'] * 1e6:.2f}")
