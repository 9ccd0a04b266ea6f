"""Period jitter of the whole transistor PLL at 6.4 GHz from 10 MHz ripple on its supply."""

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
SETTLE_CYCLES = 8
RIPPLE_SETTLE_CYCLES = 36
CHECK_CYCLES = 4
# Settled means that the phase error moves less than QUIET_STEP from one reference cycle to the next before the
# ripple, which moves no cycle's mean output period by more than 0.06 ps, and that with the ripple on it repeats to
# within REPEAT one ripple period later. A slow tail of a few ps remains before the ripple at tt, and it moves the
# mean period by under 0.01 ps.
QUIET_STEP = 1e-12
REPEAT = 2e-12
LOCK_TOLERANCE = 1e-3
MAX_STEP = 3e-12

SAVE = ["v(ref)", "v(fb)", "v(out)", "v(xpll.ring_p)", "v(xpll.ring_n)", "v(xpll.vctrl)"]


class RippleError(RuntimeError):
    pass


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


def repeats(errors, lag, count):
    """Largest change of the phase error over lag cycles, for the last count cycles against those lag earlier."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < lag + count:
        raise measure.MeasureError(f"{errors.size} phase errors, {lag + count} needed to compare over {lag} cycles")
    return float(np.max(np.abs(errors[-count:] - errors[-count - lag:errors.size - lag])))


# the run

# One run gives both figures. ngspice's sine source holds its offset until its delay, so up to ripple_on the deck
# is the zero-amplitude deck point for point, and the window before ripple_on is the run without ripple. A second
# run would repeat it at the cost of another 15 CPU minutes.
@dataclasses.dataclass
class Plan:
    first_ref: float

    # The windows start half a reference cycle and half an output period after a reference edge, so no edge of
    # the reference or of the output in lock sits on a boundary.
    @property
    def quiet(self):
        start = self.first_ref + (SETTLE_CYCLES + 0.5) * loop.T_REF + T_OUT / 2
        return start, start + WINDOW

    @property
    def ripple_on(self):
        return self.quiet[1]

    @property
    def rippled(self):
        start = self.ripple_on + RIPPLE_SETTLE_CYCLES * loop.T_REF
        return start, start + WINDOW

    @property
    def stop(self):
        return self.rippled[1] + 0.1e-9


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def deck(where, start, chain, timeline, amplitude, max_step):
    """The PLL from the lock preset, with the sine on its supply from ripple_on."""
    supply = f"sin({{vdd}} {amplitude:g} {RIPPLE_FREQUENCY:g} {timeline.ripple_on:.6g})"
    return loop.pll_deck(where, band=start.band, code=start.code, vctrl=start.vctrl, bias=start.bias,
                         ref_edge=timeline.first_ref - chain, hold_release=timeline.first_ref - 0.4 * loop.T_REF,
                         stop=timeline.stop, save=SAVE, max_step=max_step, supply=supply)


def mean_between(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    time, value = time[inside], value[inside]
    if time.size < 2:
        raise RippleError(f"no samples from {start:g} to {stop:g} s")
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2) / (time[-1] - time[0]))


@dataclasses.dataclass
class Window:
    period_pp: float
    period_mean: float
    periods: int
    ring_pp: float


def window(where, data, span):
    least = round((span[1] - span[0]) / T_OUT) - 1
    periods = edge_periods(data["time"], data["v(out)"], where.corner.vdd / 2, *span)
    period_pp, period_mean = spread(periods, least)
    if abs(period_mean / T_OUT - 1) > LOCK_TOLERANCE:
        raise RippleError(f"the mean period from {span[0] * 1e9:.1f} ns is {period_mean * 1e12:.3f} ps, not "
                          f"{T_OUT * 1e12:.3f} ps, so the loop is out of lock")
    ring = edge_periods(data["time"], data["v(xpll.ring_p)"] - data["v(xpll.ring_n)"], 0.0, *span)
    return Window(period_pp, period_mean, periods.size, spread(ring, least)[0])


def reduce(where, data, timeline):
    """Both windows' periods, after checking that the phase error was steady in each."""
    ref = loop.rising(where, data, "v(ref)", timeline.first_ref - loop.T_REF / 4)
    ref = ref[ref < timeline.stop - loop.T_REF / 2]
    fb = loop.rising(where, data, "v(fb)", loop.RELEASE_AT)
    errors = measure.phase_errors(ref, fb, loop.T_REF)

    # steady before the ripple
    quiet = errors[(ref >= timeline.quiet[0]) & (ref < timeline.quiet[1])]
    if quiet.size < round((timeline.quiet[1] - timeline.quiet[0]) / loop.T_REF) - 1:
        raise RippleError(f"{quiet.size} reference cycles in the window before the ripple")
    quiet_step = float(np.max(np.abs(np.diff(quiet))))
    if quiet_step > QUIET_STEP:
        raise RippleError(f"the phase error moved {quiet_step * 1e12:.2f} ps in one reference cycle before the ripple, "
                          "so the loop had not settled")

    # periodic with the ripple
    rippled = errors[(ref >= timeline.rippled[0] - CHECK_CYCLES * loop.T_REF) & (ref < timeline.rippled[1])]
    repeat = repeats(rippled, WINDOW_CYCLES, CHECK_CYCLES)
    if repeat > REPEAT:
        raise RippleError(f"the phase error changed {repeat * 1e12:.2f} ps over one ripple period, so the loop had not "
                          "settled with the ripple on")

    print(f"quiet_error_ps = {np.mean(quiet) * 1e12:.3f}")
    print(f"quiet_error_spread_ps = {np.ptp(quiet) * 1e12:.3f}")
    print(f"quiet_error_step_ps = {quiet_step * 1e12:.3f}")
    print(f"ripple_error_pp_ps = {np.ptp(rippled[CHECK_CYCLES:]) * 1e12:.2f}")
    print(f"ripple_error_repeat_ps = {repeat * 1e12:.3f}")
    vctrl = [mean_between(data["time"], data["v(xpll.vctrl)"], *span) for span in (timeline.quiet, timeline.rippled)]
    print(f"vctrl_quiet_v = {vctrl[0]:.5f}")
    print(f"vctrl_shift_mv = {(vctrl[1] - vctrl[0]) * 1e3:.3f}")
    return window(where, data, timeline.quiet), window(where, data, timeline.rippled)


def report(found, suffix):
    print(f"period_pp{suffix}_ps = {found.period_pp * 1e12:.4f}")
    print(f"period_mean{suffix}_ps = {found.period_mean * 1e12:.4f}")
    print(f"periods{suffix} = {found.periods}")
    print(f"ring_period_pp{suffix}_ps = {found.ring_pp * 1e12:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.ripple")
    parser.add_argument("--max-step", type=spice.number, default=MAX_STEP, help="largest time step (default 3p)")
    parser.add_argument("--ripple-pp", type=spice.number, default=RIPPLE_PP,
                        help="peak-to-peak supply ripple (default 20m; by hand only)")
    args = parser.parse_args(argv)
    where = loop.setup(kind="ripple")
    start = loop.preset(where)
    first_fb, chain = loop.align(where, start, "align", max_step=args.max_step)
    timeline = Plan(first_fb)
    print(f"ripple_pp_mv = {args.ripple_pp * 1e3:g}")
    print(f"max_step_ps = {args.max_step * 1e12:g}")
    print(f"quiet_start_ns = {timeline.quiet[0] * 1e9:.3f}")
    print(f"ripple_on_ns = {timeline.ripple_on * 1e9:.3f}")
    print(f"ripple_window_start_ns = {timeline.rippled[0] * 1e9:.3f}")

    before = cpu_seconds()
    data = loop.simulate(where, "ripple", deck(where, start, chain, timeline, args.ripple_pp / 2, args.max_step), SAVE,
                         minutes=50)
    print(f"cpu_minutes_run = {(cpu_seconds() - before) / 60:.2f}")
    quiet, rippled = reduce(where, data, timeline)
    report(rippled, "")
    report(quiet, "_noripple")
    print(f"period_pp_added_ps = {(rippled.period_pp - quiet.period_pp) * 1e12:.4f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RippleError, loop.LoopError, spice.SimulationError, measure.MeasureError, wave.WaveError,
            corners.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
