"""Period jitter of the whole transistor PLL at 6.4 GHz with 10 MHz ripple on its supply, and the oscillator's supply sensitivity."""

import argparse
import dataclasses
import resource
import sys

import numpy as np

from . import corners, loop, measure, spice, wave

T_OUT = loop.T_REF / loop.N
RIPPLE_FREQUENCY = 10e6
# The specification's "20 mV of 10 MHz ripple" is read as 20 mV peak to peak, the usual way to state supply ripple.
RIPPLE_PP = 20e-3
WINDOW = 1 / RIPPLE_FREQUENCY
WINDOW_CYCLES = round(WINDOW / loop.T_REF)
# 200 steps a 6.4 GHz cycle, as period jitter needs
MAX_STEP = 0.78e-12
STEP_READ_TOLERANCE = 1e-4

# settling
SETTLE_CYCLES = 6
EXTEND_CYCLES = 2
SETTLE_BOUND = 30
CHECK_CYCLES = 4
# Settled means that, over the last CHECK_CYCLES reference cycles, the phase error repeats to within PHASE_REPEAT
# and each cycle's mean output period to within STEADY one ripple period (WINDOW_CYCLES) earlier. After the start the
# static phase offset still drifts by 2.2 to 3.9 ps a ripple period, which moved the figure by under 0.1 fs from 4 to
# 16 settling cycles at tt and ss and by 0.012 ps from 4 to 6 at ff (development runs before the pump's matched
# sinks), so PHASE_REPEAT refuses only a loop that is still pulling in. With the matched sinks the check passed
# after 18 to 22 cycles (sign-off run of 27af9bc).
PHASE_REPEAT = 4e-12
STEADY = 0.1e-12
LOCK_TOLERANCE = 1e-3

# start: the PLL held at the preset, run until vbp has settled, gives vctrl's lock value
HELD_STOP = 14e-9
HELD_TAIL = 2e-9

# oscillator's supply sensitivity
SUPPLY_STEP = 10e-3
SLOPE_STEP = -4e-3
SENSE_TAIL = 3e-9
SENSE_STOP = loop.RUN_AT + 12e-9

SAVE = ["v(ref)", "v(fb)", "v(out)", "v(xpll.ring_p)", "v(xpll.ring_n)", "v(xpll.vctrl)"]


class RippleError(RuntimeError):
    pass


def cpu_minutes():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime) / 60


# period measurement

def rising_edges(time, value, level):
    """Rising crossings of level, each refined on the cubic through the two samples either side of it.

    A straight line between samples misplaces a 13 ps edge by up to 0.02 ps at 3 ps steps, and the cubic by under
    0.01 ps. Crossings in the first or last interval of the record keep the straight line.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = measure.crossings(time, value, level, "rise")
    index = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    inner = (index >= 1) & (index + 2 < time.size)
    nodes = index[inner][:, None] + np.arange(-1, 3)
    x, y = time[nodes], value[nodes] - level

    def cubic(at):
        total = np.zeros(at.shape)
        for j in range(4):
            term = y[:, j].copy()
            for m in range(4):
                if m != j:
                    term *= (at - x[:, m]) / (x[:, j] - x[:, m])
            total += term
        return total

    # bisection inside the bracketing interval
    low, high = x[:, 1].copy(), x[:, 2].copy()
    for _ in range(48):
        middle = (low + high) / 2
        below = cubic(middle) < 0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    edges[inner] = (low + high) / 2
    return edges


def edge_periods(time, value, level, start, stop):
    """Every whole period between rising crossings of level inside [start, stop].

    A period under half or over one and a half times the median means a missing or extra edge, and fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise measure.MeasureError(f"the record does not cover the window {start:g} to {stop:g} s")
    if not np.all(np.isfinite(value)):
        raise measure.MeasureError("the waveform holds a value that is not a number")
    rises = rising_edges(time, value, level)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise measure.MeasureError(f"{rises.size} rising edges in the window")
    periods = np.diff(rises)
    median = float(np.median(periods))
    odd = np.flatnonzero((periods < 0.5 * median) | (periods > 1.5 * median))
    if odd.size:
        raise measure.MeasureError(f"the period from {rises[odd[0]]:g} s is {periods[odd[0]] / median:.2f} of the median")
    return periods


def spread(periods, least):
    """Peak-to-peak and mean of the periods, when there are at least `least` of them."""
    periods = np.asarray(periods, dtype=float)
    if periods.size < least:
        raise measure.MeasureError(f"{periods.size} periods in the window, {least} needed")
    return float(np.ptp(periods)), float(np.mean(periods))


def largest_step(time, start, stop):
    """Largest time step of the record between start and stop."""
    time = np.asarray(time, dtype=float)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        raise measure.MeasureError(f"no time steps from {start:g} to {stop:g} s")
    return float(np.max(np.diff(time[inside[0]:inside[-1] + 1])))


# settling and lock

def repeats(values, lag, count):
    """Largest change of a value kept for each cycle over lag cycles, for the last count cycles."""
    values = np.asarray(values, dtype=float)
    if values.size < lag + count:
        raise measure.MeasureError(f"{values.size} cycles, {lag + count} needed to compare over {lag} cycles")
    return float(np.max(np.abs(values[-count:] - values[-count - lag:values.size - lag])))


def cycle_means(reference, errors):
    """Mean output period over each reference cycle, from the fb edges that the phase errors place."""
    reference = np.asarray(reference, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if reference.size != errors.size or reference.size < 2:
        raise measure.MeasureError(f"{reference.size} reference edges and {errors.size} phase errors")
    return np.diff(reference + errors) / loop.N


def slips(reference, feedback, start, stop):
    """Feedback edges less reference edges from start to stop, which in lock is zero.

    Both bounds must lie well away from the reference edges, since in lock each fb edge sits close to one.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if not reference.size or reference[0] > start or reference[-1] < stop - loop.T_REF:
        raise measure.MeasureError(f"the reference edges do not cover {start:g} to {stop:g} s")
    fed = np.count_nonzero((feedback >= start) & (feedback < stop))
    given = np.count_nonzero((reference >= start) & (reference < stop))
    return int(fed - given)


# oscillator's supply sensitivity

def supply_deck(where, *, band, vctrl, supply, stop):
    """The band search's oscillator on a supply of its own, with vctrl held to it as C1 holds it.

    The control source then keeps VDD - vctrl at its value at the nominal supply, and its capacitor returns to VDD.
    """
    vdd = where.corner.vdd
    text, save = loop.ring_deck(where, band=band, vctrl=vctrl, stop=stop)
    changes = {"Vsupply vdd 0 {vdd}": f"Vsupply vdd 0 {supply:.6g}",
               f"Vctrl vctrl_source 0 {vctrl:.6g}": f"Vctrl vdd vctrl_source {vdd - vctrl:.6g}",
               "Cctrl vctrl 0 1p": "Cctrl vctrl vdd 1p"}
    lines = text.splitlines()
    for old, new in changes.items():
        if lines.count(old) != 1:
            raise RippleError(f"the oscillator deck has {lines.count(old)} lines '{old}', one expected")
        lines[lines.index(old)] = new
    return "\n".join(lines) + "\n", save


def frequency(time, value, level, start):
    """Mean frequency over the whole periods between rising crossings of level after start."""
    rises = measure.crossings(time, value, level, "rise")
    rises = rises[rises >= start]
    if rises.size < 4:
        raise measure.MeasureError(f"{rises.size} rising edges after {start:g} s, so nothing oscillates")
    return (rises.size - 1) / (rises[-1] - rises[0])


def oscillation(where, name, *, band, vctrl, supply):
    text, save = supply_deck(where, band=band, vctrl=vctrl, supply=supply, stop=SENSE_STOP)
    data = loop.simulate(where, name, text, save)
    return frequency(data["time"], data["v(out)"], supply / 2, SENSE_STOP - SENSE_TAIL)


def sensitivity(low, high, nominal, vdd, step):
    """Static supply sensitivity (df/f)/(dVDD/VDD), in %/%, from the frequencies at vdd - step and vdd + step."""
    if min(low, high, nominal) <= 0 or step <= 0:
        raise measure.MeasureError("frequencies and the supply step must be positive")
    return ((high - low) / nominal) / (2 * step / vdd)


@dataclasses.dataclass
class Oscillator:
    nominal: float
    sensitivity: float
    slope: float


def oscillator(where, start):
    """Supply sensitivity at the preset, and the slope of frequency against vctrl there, on one deck."""
    vdd = where.corner.vdd
    low = oscillation(where, "supply_low", band=start.band, vctrl=start.vctrl, supply=vdd - SUPPLY_STEP)
    high = oscillation(where, "supply_high", band=start.band, vctrl=start.vctrl, supply=vdd + SUPPLY_STEP)
    moved = oscillation(where, "slope", band=start.band, vctrl=start.vctrl + SLOPE_STEP, supply=vdd)
    # the two supplies straddle the nominal one, so their mean stands for it to second order
    nominal = (low + high) / 2
    found = Oscillator(nominal, sensitivity(low, high, nominal, vdd, SUPPLY_STEP), (moved - nominal) / SLOPE_STEP)
    print(f"supply_nominal_ghz = {nominal / 1e9:.6f}")
    print(f"supply_low_ghz = {low / 1e9:.6f}")
    print(f"supply_high_ghz = {high / 1e9:.6f}")
    print(f"supply_sensitivity_pct_per_pct = {found.sensitivity:.4f}")
    print(f"oscillator_slope_ghz_per_v = {found.slope / 1e9:.3f}")
    return found


# start: vctrl and the biases at their lock values

@dataclasses.dataclass
class Held:
    frequency: float
    vctrl: float
    vbp: float
    vbn: float
    drift: float


def held(where, start):
    """The PLL with its PFD held at the preset: the ring's frequency and the biases once vbp has settled."""
    save = ["v(out)", "v(xpll.vctrl)", "v(xpll.vbp)", "v(xpll.vbn)"]
    text = loop.pll_deck(where, band=start.band, code=start.code, vctrl=start.vctrl, bias=start.bias,
                         ref_edge=loop.RELEASE_AT + loop.T_REF / 4, hold_release=None, stop=HELD_STOP, save=save)
    data = loop.simulate(where, "held", text, save)
    level = where.corner.vdd / 2
    tail = HELD_STOP - HELD_TAIL
    last = frequency(data["time"], data["v(out)"], level, tail)
    before = data["time"] < tail
    earlier = frequency(data["time"][before], data["v(out)"][before], level, tail - HELD_TAIL)
    return Held(last, *(loop.mean_over(data["time"], data[name], tail) for name in save[1:]), last / earlier - 1)


def lock_start(where, start, found, slope):
    """The preset moved to the vctrl at which the held ring gives the target, with vbp and vbn as the ring leaves them.

    The band search's vctrl lies 0.4 mV (tt) to 1.0 mV (ss) from the whole PLL's lock value (development runs), and
    from there the loop's slow pole takes up the difference with a time constant of about 30 reference cycles.
    """
    if slope >= 0:
        raise RippleError(f"the ring's frequency rises with vctrl ({slope / 1e9:.2f} GHz/V), so no lock value is found")
    shift = (loop.F_TARGET - found.frequency) / slope
    vctrl = start.vctrl + shift
    bias = loop.block_state(where, vctrl, start.code)
    # the running ring moves vbp and vbn from the operating point, by the amount the held run shows
    bias["vbp"] = found.vbp + bias["vbp"] - start.bias["vbp"]
    bias["vbn"] = found.vbn + bias["vbn"] - start.bias["vbn"]
    return loop.Preset(start.band, start.code, vctrl, bias)


# the run

@dataclasses.dataclass
class Plan:
    first_ref: float
    settle: int

    # The window starts half a reference cycle and half an output period after a reference edge, so no edge of
    # the reference or of the output in lock sits on a boundary.
    @property
    def window(self):
        start = self.first_ref + (self.settle + 0.5) * loop.T_REF + T_OUT / 2
        return start, start + WINDOW

    @property
    def stop(self):
        return self.window[1] + 0.05e-9


def deck(where, start, chain, first_ref, amplitude, max_step):
    """The PLL from the lock start, with the sine on its supply from time zero, as a circuit for a session."""
    supply = f"sin({{vdd}} {amplitude:g} {RIPPLE_FREQUENCY:g} 0)"
    bound = Plan(first_ref, SETTLE_BOUND).stop
    text = loop.pll_deck(where, band=start.band, code=start.code, vctrl=start.vctrl, bias=start.bias,
                         ref_edge=first_ref - chain, hold_release=first_ref - 0.4 * loop.T_REF, stop=bound,
                         save=SAVE, max_step=max_step, supply=supply)
    return spice.session_deck(text)


@dataclasses.dataclass
class Verdict:
    settled: bool
    phase_repeat: float
    cycle_repeat: float
    slipped: int
    message: str


def judge(where, data, plan):
    """Whether the window of this plan holds a loop that repeats itself over one ripple period."""
    every = loop.rising(where, data, "v(ref)", plan.first_ref - loop.T_REF / 4)
    ref = every[every < plan.window[1]]
    fb = loop.rising(where, data, "v(fb)", loop.RELEASE_AT)
    errors = measure.phase_errors(ref, fb, loop.T_REF)
    cycles = cycle_means(ref, errors)
    phase_repeat = repeats(errors, WINDOW_CYCLES, CHECK_CYCLES)
    cycle_repeat = repeats(cycles, WINDOW_CYCLES, CHECK_CYCLES)
    slipped = slips(every, fb, plan.window[0], plan.window[1])
    if slipped:
        message = f"fb gained {slipped} cycles on the reference in the window, so the loop lost lock"
    elif phase_repeat > PHASE_REPEAT:
        message = f"the phase error changed {phase_repeat * 1e12:.2f} ps over one ripple period"
    elif cycle_repeat > STEADY:
        message = f"a reference cycle's mean period changed {cycle_repeat * 1e12:.3f} ps over one ripple period"
    else:
        message = ""
    return Verdict(not message, phase_repeat, cycle_repeat, slipped, message)


def settle(where, session, analysis, first_ref):
    """Run until the last ripple period repeats the one before, extending by EXTEND_CYCLES up to SETTLE_BOUND."""
    settle_cycles = SETTLE_CYCLES
    session.send(f"stop when time > {Plan(first_ref, settle_cycles).stop:.6g}", analysis)
    while True:
        plan = Plan(first_ref, settle_cycles)
        data = session.waves(SAVE)
        if data["time"][-1] < plan.window[1]:
            raise RippleError(f"the run ended at {data['time'][-1] * 1e9:.3f} ns, before the window's end")
        verdict = judge(where, data, plan)
        print(f"settle{settle_cycles}_phase_repeat_ps = {verdict.phase_repeat * 1e12:.3f}")
        print(f"settle{settle_cycles}_cycle_repeat_ps = {verdict.cycle_repeat * 1e12:.4f}")
        if verdict.settled:
            return plan, data
        if verdict.slipped or settle_cycles + EXTEND_CYCLES > SETTLE_BOUND:
            raise RippleError(f"{verdict.message} after {settle_cycles} settling cycles, so the loop has not settled")
        settle_cycles += EXTEND_CYCLES
        session.send("delete all", f"stop when time > {Plan(first_ref, settle_cycles).stop:.6g}", "resume")


# figures

@dataclasses.dataclass
class Window:
    period_pp: float
    period_mean: float
    periods: int
    ring_pp: float
    cycle_pp: float
    error_pp: float


def least_periods(span):
    """Whole periods that the window must hold, of the output and of the ring alike, in lock.

    A window of k periods holds k or k + 1 rising edges of a clock that keeps its phase, and k - 1 when it starts
    just after an edge and the phase lags by more than that gap at its end. The window is placed half an output
    period from the output's edges, but the ring's edges lead the output's by the buffer's delay, so one of them can
    fall just before the start: at tt it fell 1.2 ps before it, and the ring's window held 638 periods (the ripple
    run of a make signoff run of 3abbfad). k - 1 edges give k - 2 periods.
    """
    return round((span[1] - span[0]) / T_OUT) - 2


def window(where, data, plan):
    span = plan.window
    least = least_periods(span)
    periods = edge_periods(data["time"], data["v(out)"], where.corner.vdd / 2, *span)
    period_pp, period_mean = spread(periods, least)
    if abs(period_mean / T_OUT - 1) > LOCK_TOLERANCE:
        raise RippleError(f"the mean period from {span[0] * 1e9:.1f} ns is {period_mean * 1e12:.3f} ps, not "
                          f"{T_OUT * 1e12:.3f} ps, so the loop is out of lock")
    ring = edge_periods(data["time"], data["v(xpll.ring_p)"] - data["v(xpll.ring_n)"], 0.0, *span)
    ref = loop.rising(where, data, "v(ref)", span[0])
    ref = ref[ref < span[1]]
    errors = measure.phase_errors(ref, loop.rising(where, data, "v(fb)", loop.RELEASE_AT), loop.T_REF)
    cycles = cycle_means(ref, errors)
    if cycles.size < WINDOW_CYCLES - 1:
        raise RippleError(f"{cycles.size} whole reference cycles in the window")
    return Window(period_pp, period_mean, periods.size, spread(ring, least)[0], float(np.ptp(cycles)),
                  float(np.ptp(errors)))


def report(found):
    print(f"period_pp_ps = {found.period_pp * 1e12:.4f}")
    print(f"period_mean_ps = {found.period_mean * 1e12:.4f}")
    print(f"periods = {found.periods}")
    print(f"ring_period_pp_ps = {found.ring_pp * 1e12:.4f}")
    print(f"cycle_mean_pp_ps = {found.cycle_pp * 1e12:.4f}")
    print(f"ripple_error_pp_ps = {found.error_pp * 1e12:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.ripple")
    parser.add_argument("--max-step", type=spice.number, default=MAX_STEP, help="largest time step of the run (default 0.78p)")
    parser.add_argument("--ripple-pp", type=spice.number, default=RIPPLE_PP,
                        help="peak-to-peak supply ripple (default 20m; by hand only)")
    args = parser.parse_args(argv)
    where = loop.setup(kind="ripple")
    print(f"ripple_pp_mv = {args.ripple_pp * 1e3:g}")
    print(f"max_step_ps = {args.max_step * 1e12:g}")

    spent = cpu_minutes()
    start = loop.preset(where)
    print(f"cpu_minutes_preset = {cpu_minutes() - spent:.2f}")

    spent = cpu_minutes()
    found = oscillator(where, start)
    print(f"cpu_minutes_sensitivity = {cpu_minutes() - spent:.2f}")

    spent = cpu_minutes()
    state = held(where, start)
    print(f"held_ghz = {state.frequency / 1e9:.5f}")
    print(f"held_drift_ppm = {state.drift * 1e6:.1f}")
    print(f"held_vctrl_v = {state.vctrl:.5f}")
    locked = lock_start(where, start, state, found.slope)
    print(f"vctrl_start_v = {locked.vctrl:.5f}")
    first_ref, chain = loop.align(where, locked, "align")
    print(f"cpu_minutes_start = {cpu_minutes() - spent:.2f}")

    spent = cpu_minutes()
    circuit, analysis = deck(where, locked, chain, first_ref, args.ripple_pp / 2, args.max_step)
    session = spice.Session(circuit, where.folder / "ripple", "ripple", minutes=55)
    try:
        plan, data = settle(where, session, analysis, first_ref)
    finally:
        session.close()
    print(f"cpu_minutes_run = {cpu_minutes() - spent:.2f}")
    print(f"settle_cycles = {plan.settle}")
    print(f"window_start_ns = {plan.window[0] * 1e9:.3f}")
    step = largest_step(data["time"], *plan.window)
    print(f"window_largest_step_ps = {step * 1e12:.4f}")
    # The times are read back from ngspice's printed vectors, whose ten digits leave about 1e-5 of a 0.78 ps step
    # at 50 ns, so a step taken at the limit can read a few fs over it. At ss a run at exactly 0.78 ps read 0.780 ps
    # and was refused with a tolerance of 1e-6.
    if step > args.max_step * (1 + STEP_READ_TOLERANCE):
        raise RippleError(f"the window's largest step is {step * 1e12:.3f} ps, over the {args.max_step * 1e12:g} ps asked")
    report(window(where, data, plan))
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RippleError, loop.LoopError, spice.SimulationError, measure.MeasureError, wave.WaveError,
            corners.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
