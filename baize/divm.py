"""divm at every ratio and at twice the wire load: fb's levels, its period and the narrowest register pulse."""

import argparse
import pathlib
import sys

import numpy as np

from . import corners, measure, spice, wave

DECK = corners.ROOT / "bench" / "divm_levels.sp"
RATIOS = (8, 10, 12, 14, 16)
REGISTERS = ("master0", "eval0", "count0_b", "count0", "master1", "eval1", "count1_b", "count1", "master2", "eval2",
             "count2_b", "count2", "end_b", "end", "master3", "master3_b", "eval3", "fb_b")
LOADS = (1, 2)

# The dividers are released at 1 ns, and fb's first edge comes a whole fb period later.
RELEASE = 1.01e-9
# Levels are read away from fb's own edges, which take under 30 ps at ss with the load doubled.
GUARD = 40e-12
# fb must stay within a tenth of the supply of its rail, and a register node must hold every level for at least a
# quarter of divm's clock period, where a race shows as a pulse of a few ps.
LEVEL_SHARE = 0.1
PULSE_SHARE = 0.25
PERIOD_TOLERANCE = 1e-12


class DividerError(RuntimeError):
    pass


def narrowest(time, value, level, after):
    """The shortest time between successive crossings of level after `after`, or None for a node that holds."""
    edges = np.sort(np.concatenate([measure.crossings(time, value, level, "rise"),
                                    measure.crossings(time, value, level, "fall")]))
    edges = edges[edges > after]
    return float(np.diff(edges).min()) if edges.size >= 2 else None


def levels(time, value, level, after, guard=GUARD):
    """The highest value while low and the lowest while high, more than `guard` from any crossing of level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.concatenate([measure.crossings(time, value, level, "rise"), measure.crossings(time, value, level, "fall")])
    away = time > after
    for edge in edges:
        away &= np.abs(time - edge) > guard
    low = away & (value < level)
    high = away & (value >= level)
    if not low.any() or not high.any():
        raise DividerError("the output is never both low and high away from its edges")
    return float(value[low].max()), float(value[high].min())


def reduce(data, ratio, vdd):
    """Figures of one ratio from its run: fb's levels and period, clock to fb, and the narrowest register pulse."""
    time = data["time"]
    level = vdd / 2
    clock = measure.crossings(time, data[f"v(half{ratio})"], level, "rise")
    clock = clock[clock > RELEASE]
    rises = measure.crossings(time, data[f"v(fb{ratio})"], level, "rise")
    if rises.size < 3 or clock.size < 2:
        raise DividerError(f"N = {ratio}: {rises.size} fb edges and {clock.size} clock edges after the release")
    clock_period = float(np.mean(np.diff(clock)))
    expected = ratio / 2 * clock_period
    periods = np.diff(rises)
    if np.any(np.abs(periods - expected) > PERIOD_TOLERANCE):
        raise DividerError(f"N = {ratio}: fb periods {np.round(periods * 1e12, 2).tolist()} ps against "
                           f"{expected * 1e12:.2f} ps")
    delays = [rise - clock[clock < rise][-1] for rise in rises if np.any(clock < rise)]
    low, high = levels(time, data[f"v(fb{ratio})"], level, RELEASE)
    # A count bit that the ratio never reaches holds its level.
    pulses = {node: narrowest(time, data[f"v(xdivm{ratio}.{node})"], level, RELEASE) for node in REGISTERS}
    pulses = {node: width for node, width in pulses.items() if width is not None}
    if not pulses:
        raise DividerError(f"N = {ratio}: no register node of divm moves after the release")
    node = min(pulses, key=pulses.get)
    return {"fb_low": low, "fb_droop": vdd - high, "clock_to_fb": float(np.mean(delays)), "pulse": pulses[node],
            "pulse_node": node, "clock_period": clock_period}


def misses(figures, vdd):
    """What a ratio's figures miss, as sentences."""
    found = []
    if figures["fb_low"] > LEVEL_SHARE * vdd:
        found.append(f"fb reaches {figures['fb_low'] * 1e3:.1f} mV while low")
    if figures["fb_droop"] > LEVEL_SHARE * vdd:
        found.append(f"fb droops {figures['fb_droop'] * 1e3:.1f} mV while high")
    if figures["pulse"] < PULSE_SHARE * figures["clock_period"]:
        found.append(f"{figures['pulse_node']} holds a level for only {figures['pulse'] * 1e12:.1f} ps")
    return found


def tag(cwire):
    return f"{cwire * 1e15:.2f}".replace(".", "p")


def run(corner_name, out, report=print):
    corner = corners.get(corner_name)
    failures = []
    for load in LOADS:
        cwire = load * corner.params["cwire"]
        folder = pathlib.Path(out) / corner_name / tag(cwire)
        spice.run(spice.corner_deck(DECK, corner_name, at=[f"cwire={cwire:g}"]), folder, "divm_levels")
        for ratio in RATIOS:
            names = [f"v(half{ratio})", f"v(fb{ratio})"] + [f"v(xdivm{ratio}.{node})" for node in REGISTERS]
            figures = reduce(wave.read(folder / f"waves_n{ratio}.txt", names), ratio, corner.vdd)
            suffix = f"n{ratio}_{tag(cwire)}"
            report(f"fb_low_mv_{suffix} = {figures['fb_low'] * 1e3:.2f}")
            report(f"fb_droop_mv_{suffix} = {figures['fb_droop'] * 1e3:.2f}")
            report(f"clock_to_fb_ps_{suffix} = {figures['clock_to_fb'] * 1e12:.2f}")
            report(f"narrowest_pulse_ps_{suffix} = {figures['pulse'] * 1e12:.1f} ({figures['pulse_node']})")
            failures += [f"N = {ratio} at {cwire * 1e15:.2f} fF: {miss}" for miss in misses(figures, corner.vdd)]
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.divm", description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(corners.ROOT / "build" / "divm"))
    args = parser.parse_args(argv)
    try:
        failures = run(args.corner, args.out)
    except (DividerError, spice.SimulationError, wave.WaveError, corners.CornerError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"miss: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
