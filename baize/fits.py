"""Transistor block runs at one corner and the behavioural parameters fitted to them."""

import dataclasses
import math
import os
import pathlib
import re

import numpy as np

from . import band_search, corners, cpu, loop, measure, spice, wave

BANDS = 8
CODES = 8
LEVELS = ["pfd.sp", "ring.sp"]

# Ring runs: settle, pull a current from vbp and then push it, step vctrl up and down, and then visit both
# ends of the control window. The ring's frequency bends over as vbp leaves the level that the bias gives
# with the present vbn, so kp is taken from both sides and the bend is fitted with it.
RUN_AT = 0.1e-9
DIVIDER_RELEASE = 0.3e-9
SINK_AT, SOURCE_AT, RAISE_AT, LOWER_AT = 4.0e-9, 5.3e-9, 6.6e-9, 7.8e-9
SLOW_END_AT, FAST_END_AT = 9.0e-9, 14.0e-9
PARTS = {"settled": (3.0e-9, 4.0e-9), "sunk": (4.3e-9, 5.3e-9), "sourced": (5.6e-9, 6.6e-9), "raised": (6.8e-9, 7.8e-9),
         "lowered": (8.0e-9, 9.0e-9)}
# The slow end's part holds at least three half periods of the slowest band (0.74 GHz at ss).
ENDS = {"slow_end": (11.5e-9, 14.0e-9), "fast_end": (16.5e-9, 17.5e-9)}
RING_STOP = 17.5e-9
# A ring run for the phase-domain loop alone stops a nanosecond after the held parts, over half a period of the
# slowest band, so every sample centred in them is whole. Up to there it is the full run, step for step.
HELD_STOP = PARTS["lowered"][1] + 1e-9
INJECT_CURRENT = 40e-6
VCTRL_STEP = 15e-3
EDGE = 20e-12

# The ring settles for several ns after it starts, as the band bank's off plates recover through their keepers
# (about 2 ns at ss), so each fit carries a drift with its time constant taken from this grid.
DRIFT_TAUS = [0.5e-9, 0.7e-9, 1e-9, 1.4e-9, 2e-9, 2.8e-9, 4e-9, 5.6e-9, 8e-9]

# At ss the ring's answer to a step has a slow part that the law leaves out. It shows as up to 0.7% rms in the
# bands that 6.4 GHz uses, and 1.1% in band 7, whose parts hold under two of its periods.
RESIDUAL_LIMIT = 0.015

# The bend is a square law for the size of a proportional kick and saturates beyond it.
BEND_LIMIT = 0.1

# control window of the ring bench
WINDOW = (0.10, 0.35)

# The model has one proportional current for every code, so the measured ones must agree.
PROP_SPREAD_LIMIT = 0.10

# static maps of the bias on a 20 mV grid, as model/blocks/bias.sp reads them
MAP_GRID = [round(0.04 + 0.02 * index, 3) for index in range(29)]
SWEEP_STEP = 0.005
# points of the pump's sweeps either side of the preset vctrl, below the top code
PUMP_WINDOW_STEPS = 2

# Kick run: fb moves against ref by these skews, one reference cycle each, from KICK_START. A negative skew puts fb
# first, so DN leads and vbp rises. The cycles of zero skew are the loop in lock.
KICK_SKEWS = [0.0, -200e-12, 200e-12, 0.0, -100e-12, 100e-12, 0.0, -50e-12, 50e-12, -20e-12, 20e-12, 0.0]
KICK_START = 4e-9
# about a picosecond of the ring's phase at 6.4 GHz
KICK_RESIDUAL_LIMIT = 0.01
# The ring is near settled by KICK_START, so only the fast part of its start drift is fitted.
KICK_DRIFT_LIMIT = 2e-9

# PFD and lock window: fb walks 2 ps a cycle from 20 to 60 ps of skew in both directions, 10 ps either side of the
# window's 30 to 50 ps, so a threshold a little outside is still found and named before it is refused, and one far
# outside fails for want of a turn.
PFD_START = 0.4e-9
SKEW_FIRST = 20e-12
SKEW_STEP = 2e-12
SKEW_CYCLES = 21
LOCKWIN_RANGE = (30e-12, 50e-12)
VERDICT_AT = 1.5e-9
# Over a sweep from 10 to 100 ps, a 4 ps largest step stopped at ff with "Timestep too small" at the reference
# inverters' inputs, at a different time in each run, while 2 ps ran through.
LOCKWIN_MAX_STEP = 2e-12


class FitError(RuntimeError):
    pass


# decks

def transistor_deck(where, title, body, control, levels=LEVELS):
    lines = [f"* {title}", f'.include "{where.header}"', f'.include "{where.netlist}"']
    lines += [f'.include "{corners.ROOT / "spice" / level}"' for level in levels]
    lines += ["", *body, "", ".control", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(where, name, text, minutes=15):
    folder = where.folder / name
    log = spice.run(text, folder, name, minutes=minutes)
    return folder, log


bits = loop.bits


def subckt_ports(text, name):
    match = re.search(rf"(?mi)^\.subckt\s+{name}\s+([^\n]+)", text)
    if not match:
        raise FitError(f"the netlist has no subcircuit {name}")
    return match[1].split()


# ring and bias as the loop sees them

@dataclasses.dataclass
class Band:
    band: int
    f0: float
    kp: float
    kn: float
    kq: float
    vbp0: float
    vbn0: float
    residual: float
    tau_vbn: float
    fmin: float = 0.0
    fmax: float = 0.0
    drift_tau: float = 0.0
    drift: float = 0.0


def ring_deck(where, band, vctrl, max_step, stop=RING_STOP):
    vdd = where.corner.vdd
    low, high = WINDOW
    body = ["* band and run"]
    body += [f"Vband{bit} band{bit} 0 {vdd * on:g}" for bit, on in enumerate(bits(band, 3))]
    body += [f"Vrun run 0 pwl(0 0 {RUN_AT:g} 0 {RUN_AT + EDGE:g} {vdd:g})",
             f"Vdivrst divrst 0 pwl(0 {vdd:g} {DIVIDER_RELEASE:g} {vdd:g} {DIVIDER_RELEASE + EDGE:g} 0)", "",
             "* control voltage, stepped up and down about the preset and then set to both window ends",
             f"Vctrl vctrl 0 pwl(0 {vctrl:.6g} {RAISE_AT:g} {vctrl:.6g} {RAISE_AT + EDGE:g} {vctrl + VCTRL_STEP:.6g} "
             f"{LOWER_AT:g} {vctrl + VCTRL_STEP:.6g} {LOWER_AT + EDGE:g} {vctrl - VCTRL_STEP:.6g} "
             f"{SLOW_END_AT:g} {vctrl - VCTRL_STEP:.6g} {SLOW_END_AT + EDGE:g} {high:g} {FAST_END_AT:g} {high:g} "
             f"{FAST_END_AT + EDGE:g} {low:g})", "",
             "* current pulled from vbp alone and then pushed into it",
             f"Iprobe vbp 0 pwl(0 0 {SINK_AT:g} 0 {SINK_AT + EDGE:g} {INJECT_CURRENT:g} {SOURCE_AT:g} {INJECT_CURRENT:g} "
             f"{SOURCE_AT + EDGE:g} {-INJECT_CURRENT:g} {RAISE_AT:g} {-INJECT_CURRENT:g} {RAISE_AT + EDGE:g} 0)", "",
             "* bias, ring and the ring's loads",
             "xbias vctrl vbp vbn vdd 0 bias", "xring ring_p ring_n vbp vbn band0 band1 band2 run vdd 0 ring",
             "xoutbuf ring_p ring_n run out vdd 0 outbuf", "xdiv2 out divrst half vdd 0 div2",
             "xload 0 vdd out out_load BUFx4_ASAP7_75t_R", "Cwire out 0 5f", "Cload out_load 0 1f", "Chalf half 0 0.5f",
             "Cw_ring_p ring_p 0 {cwire}", "Cw_ring_n ring_n 0 {cwire}", "Vsupply vdd 0 {vdd}",
             # rshunt gives the floating slice plates a DC path, so the stopped ring's operating point converges.
             ".options method=trap rshunt=1e10 chgtol=1e-18"]
    # The ring's tails see vbn through its run switches, behind the tail gates' own capacitance.
    save = ["v(ring_p)", "v(ring_n)", "v(vbp)", "v(xring.vbn_ring)"]
    control = ["save " + " ".join(save), f"tran 0.5p {stop:g} 0 {max_step:g}", "set wr_vecnames", "set wr_singlescale",
               "wrdata waves.txt " + " ".join(save)]
    return transistor_deck(where, f"ring and bias, band {band}", body, control, ["ring.sp"]), save


def period_means(time, value, edges, span=1):
    """Time-weighted mean of value from each edge to the one span edges later."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < span + 1 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise FitError("the edges must lie inside the record, and there must be more of them than the span")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    at_edges = np.interp(edges, time, area)
    return (at_edges[span:] - at_edges[:-span]) / (edges[span:] - edges[:-span])


def bend(dp, dn, vbp_per_vbn, limit=BEND_LIMIT):
    """vbp's departure from the level that the bias itself gives with this vbn, saturated at limit."""
    return limit * np.tanh((dp - vbp_per_vbn * dn) / limit)


def gain_fit(frequency, vbp, vbn, vbp0, vbn0, vbp_per_vbn, time=None):
    """f = f0 + kp*dp + kn*dn + kq*bend^2 by least squares, dp and dn taken from vbp0 and vbn0.

    With the samples' times, a settling drift d*exp(-(t - t_first)/tau) is fitted beside them, tau from a grid, so
    f0 is the settled frequency. Returns f0, kp, kn, kq, the rms residual over f0, and tau and d of the drift (zero
    without times).
    """
    frequency, vbp, vbn = (np.asarray(item, dtype=float) for item in (frequency, vbp, vbn))
    if not frequency.size == vbp.size == vbn.size or frequency.size < 5:
        raise FitError("the gain fit needs five points or more, each with f, vbp and vbn")
    if np.any(~np.isfinite(frequency)) or np.any(~np.isfinite(vbp)) or np.any(~np.isfinite(vbn)):
        raise FitError("a point of the gain fit is not a number")
    dp, dn = vbp - vbp0, vbn - vbn0
    basis = np.column_stack([np.ones_like(frequency), dp, dn, bend(dp, dn, vbp_per_vbn) ** 2])
    scale = np.abs(basis).max(axis=0)
    if np.any(scale == 0) or np.linalg.matrix_rank(basis / scale, tol=1e-6) < 4:
        raise FitError("vbp and vbn do not move apart, so the gains cannot be told apart")

    drifts = {0.0: None}
    if time is not None:
        time = np.asarray(time, dtype=float)
        drifts |= {tau: np.exp(-(time - time.min()) / tau) for tau in DRIFT_TAUS}

    # The ring only bends over as vbp rises. A fit that finds the other bend has taken a slow part of the ring's
    # answer for it, so the bend is then left out.
    best = None
    for tau, drift in drifts.items():
        for bent in (True, False):
            columns = basis if bent else basis[:, :3]
            if drift is not None:
                columns = np.column_stack([columns, drift])
            column_scale = np.abs(columns).max(axis=0)
            coefficients = np.linalg.lstsq(columns / column_scale, frequency, rcond=None)[0] / column_scale
            if bent and coefficients[3] < 0:
                continue
            rms = float(np.sqrt(np.mean((columns @ coefficients - frequency) ** 2)))
            if best is None or rms < best[0]:
                kq = float(coefficients[3]) if bent else 0.0
                best = (rms, float(coefficients[0]), float(coefficients[1]), float(coefficients[2]), kq, tau,
                        float(coefficients[-1]) if drift is not None else 0.0)
    rms, f0, kp, kn, kq, tau, drift = best
    return f0, kp, kn, kq, rms / f0, tau, drift


def response_time(time, value, at, before, after):
    """Time after `at` for value to make 63% of its move from its mean over `before` to its mean over `after`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = loop.mean_over(time[time <= before[1]], value[time <= before[1]], before[0])
    end = loop.mean_over(time[time <= after[1]], value[time <= after[1]], after[0])
    if abs(end - start) < 1e-3:
        raise FitError(f"the step moved the node by {abs(end - start) * 1e3:.2f} mV, too little to time")
    target = start + (1 - math.exp(-1)) * (end - start)
    window = (time >= at) & (time <= after[1])
    edge = "rise" if end > start else "fall"
    found = measure.crossings(time[window], value[window], target, edge)
    if not found.size:
        raise FitError("the node never made 63% of its move")
    return float(found[0] - at)


def band_fit(band, time, ring_p, ring_n, vbp, vbn, vbp_per_vbn, window_ends=True):
    """Gains, preset frequency and window ends of one band from its ring run (0 for the window ends if not asked).

    Each whole period from one differential crossing to the next but one is a sample, one for every half period.
    Whole periods keep an offset of the ring's common mode out of the frequency, and starting one at every half
    period keeps a sample in each part even for the slowest band.
    """
    difference = np.asarray(ring_p, dtype=float) - np.asarray(ring_n, dtype=float)
    edges = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, "rise"),
                                    measure.crossings(time, difference, 0.0, "fall")]))
    if edges.size < 8:
        raise FitError(f"band {band}: the ring crossed {edges.size} times, so it does not oscillate")
    starts, ends = edges[:-2], edges[2:]
    frequency = 1 / (ends - starts)
    vbp_mean = period_means(time, vbp, edges, span=2)
    vbn_mean = period_means(time, vbn, edges, span=2)

    # A sample belongs to the part that holds its middle.
    middle = (starts + ends) / 2
    parts = {}
    for name, (begin, finish) in PARTS.items():
        parts[name] = (middle >= begin) & (middle <= finish)
        if not np.any(parts[name]):
            raise FitError(f"band {band}: no whole period centred in {begin * 1e9:g} to {finish * 1e9:g} ns")

    def mean(name, value):
        inside = parts[name]
        return float(np.sum(value[inside] * (ends - starts)[inside]) / np.sum((ends - starts)[inside]))

    vbp0, vbn0 = mean("settled", vbp_mean), mean("settled", vbn_mean)
    used = np.logical_or.reduce(list(parts.values()))
    f0, kp, kn, kq, residual, drift_tau, drift = gain_fit(frequency[used], vbp_mean[used], vbn_mean[used], vbp0, vbn0,
                                                          vbp_per_vbn, middle[used])
    tau = response_time(time, vbn, RAISE_AT + EDGE / 2, (PARTS["sourced"][1] - 0.5e-9, RAISE_AT),
                        (RAISE_AT + 0.9e-9, PARTS["raised"][1]))

    # Each window end counts whole periods over its part, which starts 2.5 ns after its step, when vbp has come
    # within 5% of its final value.
    window = [0.0, 0.0]
    for index, (begin, finish) in enumerate(ENDS.values() if window_ends else ()):
        inside = edges[(edges >= begin) & (edges <= finish)]
        if inside.size < 3:
            raise FitError(f"band {band}: no whole period in {begin * 1e9:g} to {finish * 1e9:g} ns")
        whole = (inside.size - 1) // 2
        window[index] = float(whole / (inside[2 * whole] - inside[0]))
    return Band(band, f0, kp, kn, kq, vbp0, vbn0, residual, tau, *window, drift_tau, drift)


def ring_bands(where, vctrl, vbp_per_vbn, bands=range(BANDS), report=print, window_ends=True, search=None, both_ways=False):
    """Fits of the bands asked for, and None for the others.

    Without window ends the runs stop after the held parts. With search, one target frequency or several, only the
    bands that pll_ctrl's searches for them count are fitted, both ways of an unsure step with both_ways.
    """
    found = [None] * BANDS
    order = sorted(bands)
    while order:
        if search is None:
            band = order.pop(0)
        else:
            band = band_search.needed([fit.f0 if fit else None for fit in found], search, both_ways)
            if band is None:
                break
            if band not in order:
                raise FitError(f"the search counts band {band}, which is not among the bands to fit")
            order.remove(band)

        # at least 60 steps of the nearest faster band's period, and never over 4 ps
        faster = [fit for fit in found[:band] if fit]
        max_step = min(4e-12, max(0.5e-12, 1 / (60 * faster[-1].f0))) if faster else 1e-12
        fit = ring_band(where, band, vctrl, vbp_per_vbn, max_step, report, window_ends)
        if window_ends and not fit.fmin < fit.f0 < fit.fmax:
            raise FitError(f"band {band}: {fit.f0 / 1e9:.3f} GHz at the preset lies outside its window ends, "
                           f"{fit.fmin / 1e9:.3f} to {fit.fmax / 1e9:.3f} GHz")
        if fit.residual > RESIDUAL_LIMIT:
            raise FitError(f"band {band}: the line leaves {fit.residual * 100:.2f}% rms of the frequency unexplained")
        found[band] = fit
    return found


def ring_band(where, band, vctrl, vbp_per_vbn, max_step, report=print, window_ends=True):
    """One band's ring run and fit."""
    text, save = ring_deck(where, band, vctrl, max_step, RING_STOP if window_ends else HELD_STOP)
    with cpu.part(f"fit_ring_band{band}", report):
        folder, _ = simulate(where, f"ring_band{band}", text)
    data = wave.read(folder / "waves.txt", save)
    return band_fit(band, data["time"], data["v(ring_p)"], data["v(ring_n)"], data["v(vbp)"], data["v(xring.vbn_ring)"],
                    vbp_per_vbn, window_ends)


# dividers

def divider_deck(where, frequency):
    vdd = where.corner.vdd
    swing = (vdd - 0.25) / 2
    middle = (vdd + 0.25) / 2
    ratio = loop.ratio_code(16)
    body = [f"Vrun run 0 {vdd:g}",
            f"Vdivrst divrst 0 pwl(0 {vdd:g} {DIVIDER_RELEASE:g} {vdd:g} {DIVIDER_RELEASE + EDGE:g} 0)"]
    body += [f"Vratio{bit} ratio{bit} 0 {vdd * on:g}" for bit, on in enumerate(bits(ratio, 3))]
    body += ["", "* ring outputs, VDD down to 0.25 V behind 1 kohm",
             f"Bring_p source_p 0 V = {middle:.6g} + {swing:.6g}*sin({2 * math.pi * frequency:.9g}*time)",
             f"Bring_n source_n 0 V = {middle:.6g} - {swing:.6g}*sin({2 * math.pi * frequency:.9g}*time)",
             "Rring_p source_p ring_p 1k", "Rring_n source_n ring_n 1k", "Cring_p ring_p 0 3f", "Cring_n ring_n 0 3f", "",
             "* output buffer, its loads and the dividers",
             "xoutbuf ring_p ring_n run out vdd 0 outbuf", "xload 0 vdd out out_load BUFx4_ASAP7_75t_R", "Cwire out 0 5f",
             "Cload out_load 0 1f", "xdiv2 out divrst half vdd 0 div2", "xdivm half divrst ratio0 ratio1 ratio2 fb vdd 0 divm",
             "Cfb fb 0 1f", "Vsupply vdd 0 {vdd}", ".options method=trap chgtol=1e-18"]
    stop = DIVIDER_RELEASE + 16 / frequency + 0.4e-9
    save = ["v(out)", "v(fb)"]
    # The dividers' dynamic nodes leave the operating point nowhere to go at ff, so the run starts from zero
    # with the dividers held in reset.
    control = ["save " + " ".join(save), f"tran 0.5p {stop:g} 0 1p uic", "set wr_vecnames", "set wr_singlescale",
               "wrdata waves.txt " + " ".join(save)]
    return transistor_deck(where, "output buffer and dividers", body, control, []), save


def latency(time, out, fb, level, release, period):
    """Delay from the out edge that ends the count to the first fb edge after release."""
    out_edges = measure.crossings(time, out, level, "rise")
    fb_edges = measure.crossings(time, fb, level, "rise")
    fb_edges = fb_edges[fb_edges > release]
    if not fb_edges.size:
        raise FitError("no fb edge after the dividers' release")
    before = out_edges[(out_edges < fb_edges[0]) & (out_edges > release)]
    if not before.size:
        raise FitError("no out edge between the release and the first fb edge")
    delay = float(fb_edges[0] - before[-1])
    if not 0 < delay < period:
        raise FitError(f"the dividers' latency came out {delay * 1e12:.1f} ps, not within one out period")
    return delay, before.size


def divider_latency(where):
    frequency = 16 * loop.F_REF
    text, save = divider_deck(where, frequency)
    folder, _ = simulate(where, "dividers", text)
    data = wave.read(folder / "waves.txt", save)
    return latency(data["time"], data["v(out)"], data["v(fb)"], where.corner.vdd / 2, DIVIDER_RELEASE, 1 / frequency)


# pump

@dataclasses.dataclass
class Pump:
    int_up: list
    int_dn: list
    prop_up: float
    prop_dn: float
    prop_spread: float
    int_sink: tuple
    int_source: tuple
    prop_sink: tuple
    prop_source: tuple
    prop_lock: float = 0.0
    int_lock: float = 0.0


def pump_window(vctrl, vdd, steps=PUMP_WINDOW_STEPS):
    """Start and stop of a sweep on the SWEEP_STEP grid from 0 V, steps points either side of vctrl."""
    low = max(0, math.floor(vctrl / SWEEP_STEP + 1e-9) - steps)
    high = min(round(vdd / SWEEP_STEP), math.ceil(vctrl / SWEEP_STEP - 1e-9) + steps)
    if not low * SWEEP_STEP <= vctrl <= high * SWEEP_STEP:
        raise FitError(f"vctrl = {vctrl:g} V lies outside 0 to {vdd:g} V")
    return round(low * SWEEP_STEP, 6), round(high * SWEEP_STEP, 6)


def pump_deck(where, vctrl, ports):
    vdd = where.corner.vdd
    width = sum(1 for port in ports if re.fullmatch(r"code\d", port))
    if width != 3:
        raise FitError(f"the pump has {width} code bits, and the model takes the 3-bit integral code")
    nodes = {"vctrl": "ctrl", "vbp": "prop", "vss": "0"}
    instance = "xpump " + " ".join(nodes.get(port, port) for port in ports) + " pump"
    body = [".param upon=0 dnon=0 c0=0 c1=0 c2=0", "Vsupply vdd 0 {vdd}", f"Vbias_ctrl bias_ctrl 0 {vctrl:.6g}",
            "Vout out 0 0.2", "Vint out ctrl 0", "Vprop out prop 0",
            "Vup up 0 {vdd*upon}", "Vup_b up_b 0 {vdd*(1-upon)}", "Vdn dn 0 {vdd*dnon}", "Vdn_b dn_b 0 {vdd*(1-dnon)}",
            "Vcode0 code0 0 {vdd*c0}", "Vcode1 code1 0 {vdd*c1}", "Vcode2 code2 0 {vdd*c2}", "Visolate isolate 0 0", "",
            "* the bias sits at the preset vctrl while both pump outputs are swept",
            "xbias bias_ctrl bias_vbp vbn vdd 0 bias", instance,
            # With ff devices at -40 C the pump alone, vbn held by a source, has no operating point by any of
            # ngspice's methods, while it converges at 27 C and the bias alone converges at once. 10 Gohm on every
            # node gives each a path to ground, and moves no fitted current by more than 0.02% at tt and ss.
            ".options rshunt=1e10"]
    control = ["set wr_singlescale", "set wr_vecnames"]
    window = pump_window(vctrl, vdd)
    for code in range(CODES):
        # The fit reads codes below the top only at the preset vctrl, and the top code's fade edges over the
        # whole range.
        start, stop = (0, vdd) if code == CODES - 1 else window
        control += [f"alterparam c{bit} = {on}" for bit, on in enumerate(bits(code, 3))]
        for state, (up, dn) in {"off": (0, 0), "up": (1, 0), "dn": (0, 1)}.items():
            control += [f"alterparam upon = {up}", f"alterparam dnon = {dn}", "reset",
                        f"dc vout {start:g} {stop:g} {SWEEP_STEP:g}",
                        f"wrdata pump_code{code}_{state}.txt i(vint) i(vprop)"]
    return transistor_deck(where, "pump currents against the output voltage", body, control, [])


def fade_edge(headroom, current, preset):
    """Where and how fast a source fades toward its rail, as 0.5*(1 + tanh((x - half)/width)).

    x is the headroom to the rail. half is where the current falls to half its value at the preset headroom, and
    width comes from the 25% and 75% points, each the first crossing met going from the preset toward the rail.
    """
    headroom = np.asarray(headroom, dtype=float)
    current = np.asarray(current, dtype=float)
    order = np.argsort(headroom)
    headroom, current = headroom[order], current[order]
    if not headroom[0] <= preset <= headroom[-1] or np.any(~np.isfinite(current)):
        raise FitError("the preset point lies outside the sweep, or a current is not a number")
    full = float(np.interp(preset, headroom, current))
    if full <= 0:
        raise FitError("the current at the preset point is not positive")

    def crossing(share):
        below = np.flatnonzero((headroom < preset) & (current < share * full))
        if not below.size:
            raise FitError(f"the current never falls to {share * 100:g}% toward the rail")
        index = below[-1]
        x0, x1, i0, i1 = headroom[index], headroom[index + 1], current[index], current[index + 1]
        return x0 + (share * full - i0) * (x1 - x0) / (i1 - i0)

    quarter, half, three_quarters = crossing(0.25), crossing(0.5), crossing(0.75)
    width = (three_quarters - quarter) / (2 * math.atanh(0.5))
    if not width > 0:
        raise FitError("the current does not fade monotonically toward the rail")
    return float(half), float(width)


def pump_fit(folder, vctrl, vdd):
    up, dn, prop_up, prop_dn, curves = [], [], [], [], {}
    for code in range(CODES):
        sweeps = {state: wave.read(folder / f"pump_code{code}_{state}.txt", ["i(vint)", "i(vprop)"])
                  for state in ("off", "up", "dn")}
        voltage = sweeps["off"]["time"]
        if any(sweep["time"].shape != voltage.shape or np.any(sweep["time"] != voltage) for sweep in sweeps.values()):
            raise FitError(f"code {code}: the pump's sweeps do not share their voltages")
        if voltage.size < 2 or not voltage[0] <= vctrl <= voltage[-1]:
            raise FitError(f"code {code}: the sweep does not reach the preset vctrl of {vctrl:.4f} V")
        switched = {
            "int_up": sweeps["up"]["i(vint)"] - sweeps["off"]["i(vint)"],
            "int_dn": sweeps["off"]["i(vint)"] - sweeps["dn"]["i(vint)"],
            "prop_up": sweeps["up"]["i(vprop)"] - sweeps["off"]["i(vprop)"],
            "prop_dn": sweeps["off"]["i(vprop)"] - sweeps["dn"]["i(vprop)"],
        }
        at_preset = {name: float(np.interp(vctrl, voltage, value)) for name, value in switched.items()}
        if min(at_preset.values()) <= 0:
            raise FitError(f"code {code}: a pump current at the preset vctrl is not positive: {at_preset}")
        up.append(at_preset["int_up"])
        dn.append(at_preset["int_dn"])
        prop_up.append(at_preset["prop_up"])
        prop_dn.append(at_preset["prop_dn"])
        curves[code] = (voltage, switched)

    # headroom at the highest code, where the sources carry the most current
    voltage, switched = curves[CODES - 1]
    sink = dict(headroom=voltage, preset=vctrl)
    source = dict(headroom=vdd - voltage, preset=vdd - vctrl)
    prop = np.array(prop_up + prop_dn)
    spread = float((prop.max() - prop.min()) / prop.mean())
    if spread > PROP_SPREAD_LIMIT:
        raise FitError(f"the proportional current moves by {spread * 100:.1f}% over the codes, and the model has one value")
    return Pump(up, dn, float(np.mean(prop_up)), float(np.mean(prop_dn)), spread,
                fade_edge(current=switched["int_up"], **sink), fade_edge(current=switched["int_dn"], **source),
                fade_edge(current=switched["prop_up"], **sink), fade_edge(current=switched["prop_dn"], **source))


def pump_currents(where, vctrl, report=print):
    ports = subckt_ports(pathlib.Path(where.netlist).read_text(), "pump")
    folder, _ = simulate(where, "pump", pump_deck(where, vctrl, ports))
    return pump_fit(folder, vctrl, where.corner.vdd)


# bias

@dataclasses.dataclass
class Bias:
    vctrl: list
    vbp: list
    vbn: list
    rgm: float
    cvbp: float
    pole_ratio: float

    def map(self, name, vctrl):
        return float(np.interp(vctrl, self.vctrl, getattr(self, name)))

    def slope(self, name, vctrl, span=0.01):
        """dV/dvctrl from a line through the sweep points within span of vctrl."""
        voltage = np.asarray(self.vctrl)
        near = np.abs(voltage - vctrl) <= span + 1e-9
        if np.count_nonzero(near) < 3:
            raise FitError(f"too few sweep points near vctrl = {vctrl:.3f} V for a slope")
        return float(np.polyfit(voltage[near], np.asarray(getattr(self, name))[near], 1)[0])


def bias_dc_deck(where):
    stop = MAP_GRID[-1] + 0.02
    body = ["Vsupply vdd 0 {vdd}", "Vctrl vctrl 0 0.2", "xbias vctrl vbp vbn vdd 0 bias"]
    control = ["set wr_singlescale", "set wr_vecnames", f"dc vctrl 0.02 {stop:g} {SWEEP_STEP:g}", "wrdata bias_dc.txt v(vbp) v(vbn)"]
    return transistor_deck(where, "bias static maps", body, control, [])


def bias_ac_deck(where, vctrl):
    vdd = where.corner.vdd
    body = ["Vsupply vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:.6g}", "Vband0 band0 0 0", "Vband1 band1 0 0", "Vband2 band2 0 0",
            f"Vrun run 0 {vdd:g}", "xbias vctrl vbp vbn vdd 0 bias", "xring ring_p ring_n vbp vbn band0 band1 band2 run vdd 0 ring",
            "Iprobe 0 vbp dc 0 ac 1", ".options rshunt=1e9"]
    control = ["set wr_singlescale", "set wr_vecnames", "ac dec 40 1meg 100g", "let impedance = mag(v(vbp))",
               "wrdata bias_ac.txt impedance"]
    return transistor_deck(where, "bias output impedance with the ring as load", body, control, ["ring.sp"])


def impedance_fit(frequency, magnitude):
    """R and C of a one-pole impedance from |Z|: R at the lowest frequency, C from the half-power point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or np.any(~np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise FitError("the impedance sweep is empty, unordered or not numbers")
    resistance = float(magnitude[0])
    below = np.flatnonzero(magnitude < resistance / math.sqrt(2))
    if not below.size or below[0] == 0:
        raise FitError("the impedance never falls to its half-power point")
    index = below[0]
    x = np.log(frequency[index - 1:index + 1])
    y = np.log(magnitude[index - 1:index + 1])
    corner = float(np.exp(np.interp(math.log(resistance / math.sqrt(2)), y[::-1], x[::-1])))
    capacitance = 1 / (2 * math.pi * resistance * corner)

    # a one-pole impedance is down tenfold a decade past its corner
    decade = float(np.interp(math.log(10 * corner), np.log(frequency), magnitude))
    return resistance, capacitance, decade * 10 / resistance


def bias_fit(where, vctrl):
    folder, _ = simulate(where, "bias_dc", bias_dc_deck(where))
    sweep = wave.read(folder / "bias_dc.txt", ["v(vbp)", "v(vbn)"])
    folder, _ = simulate(where, "bias_ac", bias_ac_deck(where, vctrl))
    response = wave.read(folder / "bias_ac.txt", ["impedance"])
    rgm, cvbp, pole_ratio = impedance_fit(response["time"], response["impedance"])
    return Bias(list(sweep["time"]), list(sweep["v(vbp)"]), list(sweep["v(vbn)"]), rgm, cvbp, pole_ratio)


# proportional kicks

@dataclasses.dataclass
class Kick:
    band: int
    code: int
    vctrl: float
    f0: float
    kp: float
    kq: float
    vbp0: float
    vbn0: float
    residual: float
    prop_up: float
    prop_dn: float
    prop_lock: float
    int_up: float
    int_dn: float
    int_lock: float


def clock_source(name, vdd, shifts):
    """A 400 MHz clock through tanh of a sine, rising at KICK_START plus whole periods plus its shift of that cycle.

    The shift moves a quarter period ahead of each rising edge, while the clock is low and flat. ngspice's pwl
    carries its last slope on past the table, so the table ends on a flat segment.
    """
    width = EDGE * 2 * math.pi / loop.T_REF / (2 * math.atanh(0.8))
    points = [0.0, shifts[0]]
    for index in range(1, len(shifts)):
        middle = KICK_START + (index - 0.25) * loop.T_REF
        points += [middle - 0.1e-9, shifts[index - 1], middle + 0.1e-9, shifts[index]]
    points += [KICK_START + (len(shifts) + 1) * loop.T_REF, shifts[-1]]
    table = ", ".join(f"{value:.6g}" for value in points)
    return (f"B{name} {name} 0 V = {vdd / 2:g}*(1 + tanh(sin({2 * math.pi / loop.T_REF:.9g}*(time - {KICK_START:g} - "
            f"pwl(time, {table})))/{width:.6g}))")


def kick_deck(where, band, code, vctrl, ports, max_step):
    vdd = where.corner.vdd
    nodes = {"vbp": "pump_vbp", "vss": "0"}
    pump = "xpump " + " ".join(nodes.get(port, port) for port in ports) + " pump"
    body = ["* band, code, run and the PFD's hold"]
    body += [f"Vband{bit} band{bit} 0 {vdd * on:g}" for bit, on in enumerate(bits(band, 3))]
    body += [f"Vcode{bit} code{bit} 0 {vdd * on:g}" for bit, on in enumerate(bits(code, 3))]
    release = KICK_START - 0.4 * loop.T_REF
    body += ["Visolate isolate 0 0", f"Vrun run 0 pwl(0 0 {RUN_AT:g} 0 {RUN_AT + EDGE:g} {vdd:g})",
             f"Vdivrst divrst 0 pwl(0 {vdd:g} {DIVIDER_RELEASE:g} {vdd:g} {DIVIDER_RELEASE + EDGE:g} 0)",
             f"Vhold hold 0 pwl(0 {vdd:g} {release:g} {vdd:g} {release + EDGE:g} 0)", "",
             "* vctrl held, so the source takes the integral pump's charge",
             f"Vctrl vctrl 0 {vctrl:.6g}", "",
             "* ref on the grid and fb moved by each cycle's skew, both through a kit driver and inverter",
             clock_source("ref_source", vdd, [0.0] * len(KICK_SKEWS)), clock_source("fb_source", vdd, KICK_SKEWS),
             "xref_driver 0 vdd ref_source ref_b INVx2_ASAP7_75t_R", "xref 0 vdd ref_b ref INVx2_ASAP7_75t_R",
             "xfb_driver 0 vdd fb_source fb_b INVx2_ASAP7_75t_R", "xfb 0 vdd fb_b fb INVx2_ASAP7_75t_R", "",
             "* PFD, lock window and pump, whose charge into vbp passes an ammeter",
             "xpfd ref fb up up_b dn dn_b hold vdd 0 pfd", "xlockwin up dn early vdd 0 lockwin",
             "xlockwin_load up_b dn_b vdd 0 lockwin_load", pump, "Vprop pump_vbp vbp 0",
             *[f"Cw_{node} {node} 0 {{cwire}}" for node in ("up", "up_b", "dn", "dn_b", "vbp", "vbn", "ring_p", "ring_n")], "",
             "* bias, ring and the ring's loads",
             "xbias vctrl vbp vbn vdd 0 bias", "xring ring_p ring_n vbp vbn band0 band1 band2 run vdd 0 ring",
             "xoutbuf ring_p ring_n run out vdd 0 outbuf", "xdiv2 out divrst half vdd 0 div2",
             "xload 0 vdd out out_load BUFx4_ASAP7_75t_R", "Cwire out 0 5f", "Cload out_load 0 1f", "Chalf half 0 0.5f",
             "Vsupply vdd 0 {vdd}", ".options method=trap rshunt=1e10 chgtol=1e-18"]
    save = ["v(ring_p)", "v(ring_n)", "v(vbp)", "i(vprop)", "i(vctrl)"]
    stop = KICK_START + len(KICK_SKEWS) * loop.T_REF
    control = ["save " + " ".join(save), f"tran 0.5p {stop:g} 0 {max_step:g}", "set wr_vecnames", "set wr_singlescale",
               "wrdata waves.txt " + " ".join(save)]
    return transistor_deck(where, "proportional kicks into the ring", body, control), save


def slot_charges(time, current, count):
    """Charge of each reference cycle of the kick run, from 0.3 of a period ahead of its ref edge to the next one."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    bounds = KICK_START + (np.arange(count + 1) - 0.3) * loop.T_REF
    if np.any(~np.isfinite(current)) or bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise FitError("the kick run's current is not a number or does not cover every cycle")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(bounds, time, area))


def charge_fit(skews, charges):
    """Q = lock + I_dn*(DN lead) - I_up*(UP lead), by least squares over the cycles of the kick run.

    A negative skew puts fb first, so DN leads by -skew. Returns I_up, I_dn and the charge of a cycle in lock.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.size != charges.size or np.any(~np.isfinite(charges)):
        raise FitError("the kick charges are not numbers, or do not match the skews")
    basis = np.column_stack([np.ones_like(skews), np.maximum(-skews, 0), -np.maximum(skews, 0)])
    scale = np.abs(basis).max(axis=0)
    if np.any(scale == 0) or np.linalg.matrix_rank(basis / scale) < 3:
        raise FitError("the kick run needs cycles in lock and leads of both signs")
    lock, dn, up = np.linalg.lstsq(basis / scale, charges, rcond=None)[0] / scale
    if not (dn > 0 and up > 0):
        raise FitError(f"a pump's kick current is not positive: UP {up * 1e6:.1f} uA, DN {dn * 1e6:.1f} uA")
    return float(up), float(dn), float(lock)


def bias_response(time, current, rgm, cvbp, start=0.0):
    """vbp's move from rest for a current into the bias's 1/gm and capacitance, from `start` at the first time.

    Each step is exact for a current that is linear across it.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0) or np.any(~np.isfinite(current)) or not rgm > 0 or not cvbp > 0:
        raise FitError("the bias response needs rising times, currents that are numbers and a positive R and C")
    tau = rgm * cvbp
    step = np.diff(time)
    decay = np.exp(-step / tau)
    ramp = np.diff(current) * rgm * tau / step * (1 - decay)
    drive = rgm * (current[1:] - current[:-1] * decay)
    move = np.empty_like(time)
    move[0] = start
    for index in range(step.size):
        move[index + 1] = move[index] * decay[index] + drive[index] - ramp[index]
    return move


def kick_gains(edges, time, dp, limit=BEND_LIMIT):
    """f0, kp and kq of f = f0 + kp*dp + kq*bend(dp)^2 from the ring's phase, half a cycle at each edge.

    dp is vbp's move from rest at the given times, and vbn holds still. The ring's own start leaves a drift that
    decays from RUN_AT, fitted beside the gains as in the held run. Returns f0, kp, kq and the rms phase residual
    in cycles.
    """
    edges = np.asarray(edges, dtype=float)
    time = np.asarray(time, dtype=float)
    dp = np.asarray(dp, dtype=float)
    if edges.size < 20 or np.any(~np.isfinite(dp)) or edges[0] < time[0] or edges[-1] > time[-1]:
        raise FitError("the kick run needs twenty ring edges or more inside a record of numbers")

    def running(value):
        area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
        return np.interp(edges, time, area)

    basis = np.column_stack([np.ones_like(edges), edges - edges[0], running(dp), running(bend(dp, 0.0, 0.0, limit) ** 2)])
    scale = np.abs(basis).max(axis=0)
    if np.any(scale == 0) or np.linalg.matrix_rank(basis / scale, tol=1e-6) < 4:
        raise FitError("vbp never moves in the kick run, so the ring's gains cannot be told apart")
    phase = np.arange(edges.size) / 2
    best = None
    for tau in [None] + [tau for tau in DRIFT_TAUS if tau <= KICK_DRIFT_LIMIT]:
        columns = basis if tau is None else np.column_stack([basis, running(np.exp(-(time - RUN_AT) / tau))])
        column_scale = np.abs(columns).max(axis=0)
        coefficients = np.linalg.lstsq(columns / column_scale, phase, rcond=None)[0] / column_scale
        residual = float(np.sqrt(np.mean((columns @ coefficients - phase) ** 2)))
        if best is None or residual < best[-1]:
            best = (float(coefficients[1]), float(coefficients[2]), float(coefficients[3]), residual)
    return best


def target_vctrl(band, bias, vbp_per_vbn, target, near, points=251):
    """The static vctrl nearest `near` at which a band's held fit gives the target frequency."""
    grid = np.linspace(*WINDOW, points)

    def frequency(vctrl):
        dp = bias.map("vbp", vctrl) - band.vbp0
        dn = bias.map("vbn", vctrl) - band.vbn0
        return band.f0 + band.kp * dp + band.kn * dn + band.kq * float(bend(dp, dn, vbp_per_vbn)) ** 2

    error = np.array([frequency(vctrl) for vctrl in grid]) - target
    turns = np.flatnonzero(np.sign(error[1:]) != np.sign(error[:-1]))
    if not turns.size:
        raise FitError(f"band {band.band} does not reach {target / 1e9:g} GHz in the control window")
    index = turns[np.argmin(np.abs(grid[turns] - near))]
    low, high = grid[index], grid[index + 1]
    for _ in range(40):
        middle = (low + high) / 2
        if np.sign(frequency(middle) - target) == np.sign(error[index]):
            low = middle
        else:
            high = middle
    return float((low + high) / 2)


def kick_band(bands, target=loop.F_TARGET):
    """The fit of the band that pll_ctrl's search finds for the target among those fitted."""
    try:
        return bands[band_search.choose([fit.f0 if fit else None for fit in bands], target).band]
    except band_search.SearchError as error:
        raise FitError(str(error)) from None


def kicks(where, band, bias, pump, vbp_per_vbn, preset):
    """The kick run at the vctrl where the band gives 6.4 GHz, with the loop's code and the loop bench's own step."""
    code = loop.pump_code(loop.N, band.band)
    vctrl = target_vctrl(band, bias, vbp_per_vbn, loop.F_TARGET, preset)
    ports = subckt_ports(pathlib.Path(where.netlist).read_text(), "pump")
    text, save = kick_deck(where, band.band, code, vctrl, ports, loop.MAX_STEP)
    # The bias generator's operating point as a nodeset, as the mismatch decks take it, moved kq by 5% at ss
    # through the operating point's tolerance, and the deck converges without it.
    folder = where.folder / "kick"
    spice.run(text, folder, "kick", minutes=15)
    data = wave.read(folder / "waves.txt", save)
    time = data["time"]

    # Charges of each cycle into vbp and into vctrl. The currents are taken from the held PFD's operating
    # point, so a static leak stays in the ring's f0 and out of the lock charge.
    prop = data["i(vprop)"] - data["i(vprop)"][0]
    prop_up, prop_dn, prop_lock = charge_fit(KICK_SKEWS, slot_charges(time, prop, len(KICK_SKEWS)))
    integral = data["i(vctrl)"] - data["i(vctrl)"][0]
    int_up, int_dn, int_lock = charge_fit(KICK_SKEWS, slot_charges(time, integral, len(KICK_SKEWS)))

    # The ring's phase against vbp as the model's bias makes it from the measured current. vbp starts from where
    # the ring's own start left it and relaxes toward the operating point.
    difference = data["v(ring_p)"] - data["v(ring_n)"]
    edges = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, "rise"),
                                    measure.crossings(time, difference, 0.0, "fall")]))
    edges = edges[edges >= KICK_START - loop.T_REF / 2]
    window = time >= edges[0] - EDGE
    start = float(data["v(vbp)"][window][0] - data["v(vbp)"][0])
    dp = bias_response(time[window], prop[window], bias.rgm, bias.cvbp, start)
    f0, kp, kq, residual = kick_gains(edges, time[window], dp)
    if residual > KICK_RESIDUAL_LIMIT:
        raise FitError(f"band {band.band}: the kick law leaves {residual * 1e3:.1f} millicycles rms of the ring's phase")
    return Kick(band.band, code, vctrl, f0, kp, kq, bias.map("vbp", vctrl), bias.map("vbn", vctrl), residual,
                prop_up, prop_dn, prop_lock / prop_dn, int_up, int_dn, int_lock / int_dn)


def kicked(band, pump, kick, bias):
    """The band and pump with the kick run's law and charges in place of the held run's.

    kn moves with kp so that a static vctrl, which moves vbp and vbn together along the bias maps, keeps the gain
    that the held run measured. The integral currents of every code scale by the kick's share of the held
    current at its own code.
    """
    slope_p, slope_n = bias.slope("vbp", kick.vctrl), bias.slope("vbn", kick.vctrl)
    kn = band.kn + (band.kp - kick.kp) * slope_p / slope_n
    band = dataclasses.replace(band, f0=kick.f0, kp=kick.kp, kn=kn, kq=kick.kq, vbp0=kick.vbp0, vbn0=kick.vbn0)
    up_share = kick.int_up / pump.int_up[kick.code]
    dn_share = kick.int_dn / pump.int_dn[kick.code]
    pump = dataclasses.replace(pump, int_up=[current * up_share for current in pump.int_up],
                               int_dn=[current * dn_share for current in pump.int_dn], prop_up=kick.prop_up,
                               prop_dn=kick.prop_dn, prop_lock=kick.prop_lock, int_lock=kick.int_lock)
    return band, pump


# PFD and lock window

def pfd_deck(where, copies, stop, max_step, save):
    """Copies of the PFD and lock window, each fed ref and fb through kit inverters, fb late by (skew, fb period)."""
    vdd = where.corner.vdd
    width = EDGE * 2 * math.pi / loop.T_REF / (2 * math.atanh(0.8))
    body = ["Vsupply vdd 0 {vdd}", f"Vhold hold 0 pwl(0 {vdd:g} 100p {vdd:g} 120p 0)", ""]

    # Each source falls at its edge, so the kit inverter after it rises there.
    def source(name, edge, cycle):
        return (f"B{name} {name} 0 V = {vdd / 2:g}*(1 - tanh(sin({2 * math.pi / cycle:.9g}*(time - {edge:.6g}))/{width:.6g}))")

    for copy, (skew, fb_cycle) in copies.items():
        body += [f"* {copy}", source(f"ref_{copy}_source", PFD_START, loop.T_REF),
                 source(f"fb_{copy}_source", PFD_START + skew, fb_cycle),
                 f"Rref_{copy} ref_{copy}_source ref_{copy}_in 200", f"Rfb_{copy} fb_{copy}_source fb_{copy}_in 200",
                 f"xref_{copy} 0 vdd ref_{copy}_in ref_{copy} INVx2_ASAP7_75t_R",
                 f"xfb_{copy} 0 vdd fb_{copy}_in fb_{copy} INVx2_ASAP7_75t_R",
                 f"xpfd_{copy} ref_{copy} fb_{copy} up_{copy} up_b_{copy} dn_{copy} dn_b_{copy} hold vdd 0 pfd",
                 f"xlockwin_{copy} up_{copy} dn_{copy} early_{copy} vdd 0 lockwin",
                 f"xlockwin_load_{copy} up_b_{copy} dn_b_{copy} vdd 0 lockwin_load",
                 *[f"Cload_{node}_{copy} {node}_{copy} 0 1f" for node in ("up", "up_b", "dn", "dn_b")],
                 f"Cload_early_{copy} early_{copy} 0 0.5f", ""]
    body.append(".options method=trap rshunt=1e10 chgtol=1e-18")
    control = ["save " + " ".join(save), f"tran 0.5p {stop:g} 0 {max_step:g} uic", "set wr_vecnames", "set wr_singlescale",
               "wrdata waves.txt " + " ".join(save)]
    return transistor_deck(where, "PFD and lock window", body, control, ["pfd.sp"])


def pulse_width(time, value, level, after):
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[rises > after]
    if not rises.size:
        raise FitError("no pulse after the settling cycles")
    falls = falls[falls > rises[0]]
    if not falls.size:
        raise FitError("a pulse never ends")
    return float(falls[0] - rises[0])


def window_threshold(skews, verdicts):
    """Skew at which the lock window's verdict turns, midway between the last point on one side and the first on the other."""
    skews = np.asarray(skews, dtype=float)
    verdicts = np.asarray(verdicts, dtype=bool)
    order = np.argsort(skews)
    skews, verdicts = skews[order], verdicts[order]
    turns = np.flatnonzero(verdicts[1:] != verdicts[:-1])
    if turns.size != 1 or verdicts[0] or not verdicts[-1]:
        raise FitError(f"the lock window does not turn once from low to high over {skews[0] * 1e12:g} to "
                       f"{skews[-1] * 1e12:g} ps: {verdicts.astype(int).tolist()}")
    return float((skews[turns[0]] + skews[turns[0] + 1]) / 2)


def lock_window(skews, verdicts, first):
    """The lock window's threshold with UP or DN first, which must lie in LOCKWIN_RANGE."""
    value = window_threshold(skews, verdicts)
    low, high = LOCKWIN_RANGE
    if not low <= value <= high:
        raise FitError(f"the lock window turns at {value * 1e12:.1f} ps with {first} first, outside its "
                       f"{low * 1e12:g} to {high * 1e12:g} ps")
    return value


def pfd_fit(where, thresholds=True):
    """The PFD's reset pulse, and the lock window's thresholds with UP and with DN first (None without thresholds)."""
    level = where.corner.vdd / 2

    # reset pulse with aligned inputs, one cycle after settling
    save = ["v(up_aligned)", "v(dn_aligned)"]
    text = pfd_deck(where, {"aligned": (0.0, loop.T_REF)}, PFD_START + 3.5 * loop.T_REF, 1e-12, save)
    folder, _ = simulate(where, "pfd_reset", text)
    data = wave.read(folder / "waves.txt", save)
    settled = PFD_START + 2.5 * loop.T_REF
    reset = (pulse_width(data["time"], data["v(up_aligned)"], level, settled)
             + pulse_width(data["time"], data["v(dn_aligned)"], level, settled)) / 2
    if not thresholds:
        return reset, None, None

    # lock window, fb walking 2 ps a cycle, late from the first skew up and early from the last skew down
    fb_cycle = loop.T_REF + SKEW_STEP
    copies = {"late": (SKEW_FIRST, fb_cycle), "early": (-(SKEW_FIRST + (SKEW_CYCLES - 1) * SKEW_STEP), fb_cycle)}
    save = ["v(ref_late)", "v(early_late)", "v(early_early)"]
    stop = PFD_START + (SKEW_CYCLES - 1) * loop.T_REF + VERDICT_AT + 0.1e-9
    folder, _ = simulate(where, "lockwin", pfd_deck(where, copies, stop, LOCKWIN_MAX_STEP, save))
    data = wave.read(folder / "waves.txt", save)
    time = data["time"]
    refs = measure.crossings(time, data["v(ref_late)"], level, "rise")
    if refs.size < SKEW_CYCLES:
        raise FitError(f"the lock window run gave {refs.size} reference edges of {SKEW_CYCLES}")

    # verdicts late in each cycle, where the lock detector samples them
    sample = refs[:SKEW_CYCLES] + VERDICT_AT
    skews = SKEW_FIRST + np.arange(SKEW_CYCLES) * SKEW_STEP
    up_first = np.interp(sample, time, data["v(early_late)"]) > level
    dn_first = np.interp(sample, time, data["v(early_early)"]) > level
    return reset, lock_window(skews, up_first, "UP"), lock_window(skews, dn_first[::-1], "DN")


# design values read from the netlists

def scaled_value(text, pattern, what):
    """The nominal value of an element written as {VALUE*rscale} or {VALUE*cscale}."""
    match = re.search(rf"(?mi)^{pattern}\s+\S+\s+\S+\s+{{\s*([0-9.]+[a-z]*)\s*\*\s*[rc]scale\s*}}", text)
    if not match:
        raise FitError(f"no {what} scaled by rscale or cscale")
    return spice.number(match[1])


def preset_tap(texts):
    """Top and bottom resistors of the preset tap, from whichever netlist holds them."""
    for text in texts:
        if re.search(r"(?mi)^Rtap_top\s", text):
            return (scaled_value(text, "Rtap_top", "upper tap resistor"), scaled_value(text, "Rtap_bottom", "lower tap resistor"))
    raise FitError("no netlist holds the preset tap's Rtap_top")


def loop_capacitor(text):
    block = re.search(r"(?msi)^\.subckt\s+c1\b.*?^\.ends", text)
    if not block:
        raise FitError("the netlist has no subcircuit c1")
    return scaled_value(block[0], r"C\w*", "loop capacitor")


def corner_parameter(where, name):
    """A corner parameter as the header sets it, or as sign-off passes it in the environment."""
    match = re.search(rf"(?mi)^\.param\s+{name}\s*=\s*([^\s{{}}]+)", pathlib.Path(where.header).read_text())
    if match:
        return spice.number(match[1])
    if name in where.corner.params:
        return float(where.corner.params[name])
    if f"SIGNOFF_{name.upper()}" in os.environ:
        return spice.number(os.environ[f"SIGNOFF_{name.upper()}"])
    raise FitError(f"the corner's header sets no {name}")


# standby and the ring's restart

@dataclasses.dataclass
class Standby:
    """The loop parked on transistors for a standby. Currents out of vctrl are positive, as is a falling vctrl.

    supplies holds each block's supply current in A: bias, pump, pfd, lockwin (with its matched load), tap and c1.
    """
    vctrl: float
    code: int
    stay: float
    droop: float
    leak_pump: float
    leak_bias: float
    leak_tap: float
    supplies: dict
    vbn_move: float
    vbp_move: float
    trim_move: float

    @property
    def leak(self):
        return self.leak_pump + self.leak_bias + self.leak_tap

    @property
    def supply(self):
        return sum(self.supplies.values())


@dataclasses.dataclass
class Restart:
    """The transistor ring's restart after a long stop, and the supply currents of the stopped blocks.

    supplies holds the supply current in A of the stopped ring with its band banks (ring), the output buffer
    (outbuf), both dividers in reset (dividers) and the bias (bias), before run rises.
    """
    band: int
    vctrl: float
    delay: float
    drift: float
    tau: float
    settle: float
    final: float
    residual: float
    supplies: dict


# A ring that restarts at once with no drift, for a record that holds no restart run.
RESTART_TAU = 1e-9


# all fits

@dataclasses.dataclass
class Fits:
    corner: str
    vdd: float
    preset: float
    bands: list
    latency: float
    pump: Pump
    bias: Bias
    pfd_reset: float
    lockwin_up: float
    lockwin_dn: float
    c1: float
    cscale: float
    tap: tuple
    vbp_per_vbn: float
    kick: Kick = None
    standby: Standby = None
    restart: Restart = None

    def tau_vbn(self):
        return float(np.median([fit.tau_vbn for fit in self.bands if fit]))

    def frequency(self, band, vctrl):
        """The model's frequency of a band at a static vctrl, before the window clamp, as model/va/vco.va has it."""
        fit = self.bands[band]
        dp = self.bias.map("vbp", vctrl) - fit.vbp0
        dn = self.bias.map("vbn", vctrl) - fit.vbn0
        return fit.f0 + fit.kp * dp + fit.kn * dn + fit.kq * float(bend(dp, dn, self.vbp_per_vbn)) ** 2

    def parameters(self):
        """Every parameter of pll_model. A band left out of the fit gets zeros, which stop the ring in it."""
        if self.latency is None or self.pfd_reset is None:
            raise FitError("these fits hold only the phase-domain loop's parts, and pll_model needs every block")
        values = {}
        for band, fit in enumerate(self.bands):
            for name in ("f0", "kp", "kn", "kq", "vbp0", "vbn0", "fmin", "fmax"):
                values[f"vco_{name}_{band}"] = getattr(fit, name) if fit else 0.0
        values["vco_latency"] = self.latency
        values["vco_vbp_per_vbn"] = self.vbp_per_vbn
        values["vco_bend_limit"] = BEND_LIMIT
        restart = self.restart
        values["vco_restart"] = restart.delay if restart else 0.0
        values["vco_restart_drift"] = restart.drift if restart else 0.0
        values["vco_restart_tau"] = restart.tau if restart else RESTART_TAU
        values["vco_running_step"] = 0.0
        values["vctrl_leak"] = self.standby.leak if self.standby else 0.0
        values["pfd_reset_ps"] = self.pfd_reset * 1e12
        # Fits made for the phase step leave the lock window out, and its early output goes unread there, so the
        # model's window takes the middle of the range that the fit accepts.
        middle = sum(LOCKWIN_RANGE) / 2
        values["lockwin_up_ps"] = (middle if self.lockwin_up is None else self.lockwin_up) * 1e12
        values["lockwin_dn_ps"] = (middle if self.lockwin_dn is None else self.lockwin_dn) * 1e12
        for code in range(CODES):
            values[f"pump_int_up_{code}"] = self.pump.int_up[code]
            values[f"pump_int_dn_{code}"] = self.pump.int_dn[code]
        values |= {"pump_prop_up": self.pump.prop_up, "pump_prop_dn": self.pump.prop_dn, "pump_vpreset": self.preset,
                   "pump_prop_lock": self.pump.prop_lock, "pump_int_lock": self.pump.int_lock}
        for name in ("int_sink", "int_source", "prop_sink", "prop_source"):
            values[f"pump_{name}_half"], values[f"pump_{name}_width"] = getattr(self.pump, name)
        for vctrl in MAP_GRID:
            values[f"bias_vbp_{round(vctrl * 1000):03d}"] = self.bias.map("vbp", vctrl)
            values[f"bias_vbn_{round(vctrl * 1000):03d}"] = self.bias.map("vbn", vctrl)
        values |= {"bias_tau": self.tau_vbn(), "bias_rgm": self.bias.rgm,
                   "bias_cvbp": self.bias.cvbp, "c1_farad": self.c1, "tap_v": self.preset,
                   "tap_ohm": self.tap[0] * self.tap[1] / (self.tap[0] + self.tap[1])}
        return values

    def to_json(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_json(cls, table):
        try:
            table = dict(table)
            table["bands"] = [Band(**band) if band else None for band in table["bands"]]
            table["pump"] = Pump(**{key: tuple(value) if key.endswith(("sink", "source")) else value
                                    for key, value in table["pump"].items()})
            table["bias"] = Bias(**table["bias"])
            table["tap"] = tuple(table["tap"])
            if table.get("kick"):
                table["kick"] = Kick(**table["kick"])
            if table.get("standby"):
                table["standby"] = Standby(**table["standby"])
            if table.get("restart"):
                table["restart"] = Restart(**table["restart"])
            found = cls(**table)
        except (KeyError, TypeError) as error:
            raise FitError(f"the fits record is incomplete or garbled: {error}") from None
        if len(found.bands) != BANDS or len(found.pump.int_up) != CODES or len(found.pump.int_dn) != CODES:
            raise FitError(f"the fits record needs {BANDS} bands and {CODES} codes")
        return found


def fit(where, report=print, bands=range(BANDS), transient=True, search=None, band=None, both_ways=False,
        lock_window=True):
    """Every block's fit at the corner; the ring runs only in the bands asked for.

    Without transient, only what the phase-domain loop takes is fitted: the ring runs stop after their held parts,
    so no band has window ends, and the dividers, the PFD and the lock window are left out. The fits then serve the
    .ac alone, and Fits.parameters refuses them.

    With search, one target frequency or several, the ring runs only in the bands that pll_ctrl's searches for them
    count, both ways of an unsure step with both_ways. The model's ring stops in the bands left out, which those
    searches never visit.

    Without lock_window, the PFD's run gives its reset pulse alone, for a loop that reads no early.

    The kick run takes the band that the search finds at 6.4 GHz among the bands fitted, or band where the caller
    has found it already and fits that band alone.
    """
    vdd = where.corner.vdd
    with cpu.part("fit_preset", report):
        preset = loop.preset_voltage(where)
    netlist = pathlib.Path(where.netlist).read_text()
    report(f"preset_vctrl_v = {preset:.5f}")

    with cpu.part("fit_bias", report):
        bias = bias_fit(where, preset)
    report(f"bias_rgm_ohm = {bias.rgm:.1f}")
    report(f"bias_cvbp_ff = {bias.cvbp * 1e15:.1f}")
    report(f"bias_pole_decade_ratio = {bias.pole_ratio:.3f}")
    report(f"bias_vbp_preset_v = {bias.map('vbp', preset):.5f}")
    report(f"bias_vbn_preset_v = {bias.map('vbn', preset):.5f}")

    vbp_per_vbn = bias.slope("vbp", preset) / bias.slope("vbn", preset)
    report(f"bias_vbp_per_vbn = {vbp_per_vbn:.4f}")
    with cpu.part("fit_ring", report):
        bands = ring_bands(where, preset, vbp_per_vbn, bands, report, window_ends=transient, search=search,
                           both_ways=both_ways)
    if band is not None and bands[band] is None:
        raise FitError(f"band {band} is to be kicked but was not fitted")
    delay = count = reset = up_window = dn_window = None
    if transient:
        with cpu.part("fit_dividers", report):
            delay, count = divider_latency(where)
    with cpu.part("fit_pump", report):
        pump = pump_currents(where, preset, report)
    if transient:
        with cpu.part("fit_pfd", report):
            reset, up_window, dn_window = pfd_fit(where, lock_window)
    tap = preset_tap([netlist])

    # The band that 6.4 GHz uses takes its law and the pump its charges from the kick run.
    with cpu.part("fit_kick", report):
        kick = kicks(where, kick_band(bands) if band is None else bands[band], bias, pump, vbp_per_vbn, preset)
    bands[kick.band], pump = kicked(bands[kick.band], pump, kick, bias)
    fits = Fits(where.corner.name, vdd, preset, bands, delay, pump, bias, reset, up_window, dn_window,
                loop_capacitor(netlist), corner_parameter(where, "cscale"), tap, vbp_per_vbn, kick)

    for fit in filter(None, bands):
        tag = f"b{fit.band}"
        report(f"f0_{tag}_ghz = {fit.f0 / 1e9:.4f}")
        report(f"kp_{tag}_ghz_per_v = {fit.kp / 1e9:.3f}")
        report(f"kn_{tag}_ghz_per_v = {fit.kn / 1e9:.3f}")
        report(f"kq_{tag}_ghz_per_v2 = {fit.kq / 1e9:.2f}")
        report(f"vbp0_{tag}_v = {fit.vbp0:.5f}")
        report(f"vbn0_{tag}_v = {fit.vbn0:.5f}")
        report(f"fit_residual_{tag}_pct = {fit.residual * 100:.3f}")
        report(f"vbn_tau_{tag}_ps = {fit.tau_vbn * 1e12:.1f}")
        report(f"drift_{tag}_pct = {fit.drift / fit.f0 * 100:.3f}")
        report(f"drift_tau_{tag}_ns = {fit.drift_tau * 1e9:.1f}")
        if transient:
            report(f"fmin_{tag}_ghz = {fit.fmin / 1e9:.4f}")
            report(f"fmax_{tag}_ghz = {fit.fmax / 1e9:.4f}")
    if transient:
        report(f"divider_latency_ps = {delay * 1e12:.2f}")
        report(f"divider_first_count = {count}")
    for code in range(CODES):
        report(f"pump_int_up_code{code}_ua = {pump.int_up[code] * 1e6:.3f}")
        report(f"pump_int_dn_code{code}_ua = {pump.int_dn[code] * 1e6:.3f}")
    report(f"pump_prop_up_ua = {pump.prop_up * 1e6:.2f}")
    report(f"pump_prop_dn_ua = {pump.prop_dn * 1e6:.2f}")
    report(f"pump_prop_code_spread_pct = {pump.prop_spread * 100:.2f}")
    for name in ("int_sink", "int_source", "prop_sink", "prop_source"):
        half, width = getattr(pump, name)
        report(f"pump_{name}_half_mv = {half * 1e3:.1f}")
        report(f"pump_{name}_width_mv = {width * 1e3:.1f}")
    report(f"kick_band = {kick.band}")
    report(f"kick_code = {kick.code}")
    report(f"kick_vctrl_v = {kick.vctrl:.5f}")
    report(f"kick_f0_ghz = {kick.f0 / 1e9:.5f}")
    report(f"kick_kp_ghz_per_v = {kick.kp / 1e9:.3f}")
    report(f"kick_kq_ghz_per_v2 = {kick.kq / 1e9:.2f}")
    report(f"kick_residual_mcycles = {kick.residual * 1e3:.2f}")
    report(f"pump_prop_kick_up_ua = {kick.prop_up * 1e6:.2f}")
    report(f"pump_prop_kick_dn_ua = {kick.prop_dn * 1e6:.2f}")
    report(f"pump_prop_lock_ps = {kick.prop_lock * 1e12:.2f}")
    report(f"pump_int_kick_up_ua = {kick.int_up * 1e6:.3f}")
    report(f"pump_int_kick_dn_ua = {kick.int_dn * 1e6:.3f}")
    report(f"pump_int_lock_ps = {kick.int_lock * 1e12:.2f}")
    if transient:
        report(f"pfd_reset_ps = {reset * 1e12:.2f}")
        if lock_window:
            report(f"lockwin_up_first_ps = {up_window * 1e12:.1f}")
            report(f"lockwin_dn_first_ps = {dn_window * 1e12:.1f}")
    report(f"c1_pf = {fits.c1 * 1e12:.2f}")
    return fits
