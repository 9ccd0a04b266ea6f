"""Relock after a 5 us standby: the model fitted at the corner, with the standby run's leakage on vctrl."""

import dataclasses
import math

from . import cpu, fits, logic, loop, measure, model, spice, standby

# Standby rises 100 ns past the cold-lock limit of 2 us and lasts 5 us. The wake comes 100 ps after a rising
# reference edge, which the input synchronizer takes one cycle later than any other moment.
TEMP = 125
STANDBY_NS = 2100
STAY_NS = 5000
WAKE_PS = 100
AFTER_NS = 400

# The ring runs with the cold lock's steps, and the stopped ring takes long ones.
RUNNING_STEP_PS = model.COLD_MAX_STEP_PS
MAX_STEP_PS = 100

# the model's droop in standby must follow the leakage drawn from C1
DROOP_AGREEMENT = 0.10
DROOP_FLOOR = 5e-6


class RelockError(RuntimeError):
    pass


def with_standby(events, rise_ps, fall_ps):
    """Bus events with the standby pin high from rise_ps to fall_ps, each bus state kept as it was."""
    if not 0 < rise_ps < fall_ps:
        raise RelockError(f"the standby pin must rise before it falls, not at {rise_ps} and {fall_ps} ps")
    times = sorted({ps for ps, _ in events} | {rise_ps, fall_ps})
    merged = []
    for ps in times:
        earlier = [state for time, state in events if time <= ps]
        if not earlier:
            raise RelockError(f"no bus state at {ps} ps")
        merged.append((ps, {**earlier[-1], "standby": int(rise_ps <= ps < fall_ps)}))
    return merged


def changes(trace, name, state, after=-math.inf, before=math.inf):
    """Times in ps at which a bit of the trace changes to state, between after and before."""
    events = trace.changes.get(name)
    if events is None:
        raise RelockError(f"the run recorded no {name}")
    return [time for (_, old), (time, new) in zip(events, events[1:]) if new == state and old != state and after < time < before]


@dataclasses.dataclass
class Relock:
    relock_ns: float
    first_lock_ns: float
    droop: float
    band: int
    code: int


def relock_time(trace, standby_ps, wake_ps):
    """ns from the wake to locked rising, once the run shows that the loop was locked and went to standby.

    Returns the time, and the band and code that the relock kept.
    """
    if trace.value("locked", standby_ps) != 1:
        raise RelockError(f"the loop was not locked when standby rose at {standby_ps / 1000:g} ns")
    if not changes(trace, "run", 0, standby_ps, wake_ps) or trace.value("run", wake_ps) != 0:
        raise RelockError("pll_ctrl did not stop the ring in standby")
    if trace.value("isolate", wake_ps) != 1 or trace.value("hold", wake_ps) != 1:
        raise RelockError("pll_ctrl did not hold and isolate the loop in standby")
    locked = changes(trace, "locked", 1, wake_ps)
    if not locked:
        raise RelockError(f"no relock in the run after the wake at {wake_ps / 1000:g} ns")
    kept = trace.value("band", locked[0]), trace.value("code", locked[0])
    if kept != (trace.value("band", standby_ps), trace.value("code", standby_ps)):
        raise RelockError(f"band and code were {trace.value('band', standby_ps)} and {trace.value('code', standby_ps)} "
                          f"before standby and {kept[0]} and {kept[1]} at the relock")
    return (locked[0] - wake_ps) / 1000, kept


def relock(where, result, library, cosim, name="relock", leak=None):
    """The fitted model with pll_ctrl locks, stands by for 5 us with the measured leakage on vctrl, and wakes.

    The run takes the corner's supply, rscale and cscale, and leak in place of the measured leakage when given.
    The first lock, from the release of reset, is a cold lock at the corner's own supply and passives.
    """
    standby_ps = logic.falling_edge(STANDBY_NS)
    wake_ps = math.ceil((standby_ps + STAY_NS * 1000) / logic.T_REF_PS) * logic.T_REF_PS + WAKE_PS
    stop_ns = wake_ps / 1000 + AFTER_NS
    case = logic.Case(name, "the fitted model at this corner", loop.N, stop_ns, model.COLD_RELEASE_NS,
                      MAX_STEP_PS, model.fitted_bands(result), (), 40.0, (), ())
    values = result.parameters() | {"vco_running_step": RUNNING_STEP_PS * 1e-12}
    if leak is not None:
        values["vctrl_leak"] = leak
    rscale = fits.corner_parameter(where, "rscale")
    parked = standby_ps + 20 * logic.T_REF_PS
    initial = (".ic v(xloop.vctrl)={vdd}", f".param rscale={rscale:.6g} cscale={result.cscale:.6g}",
               f".meas tran vctrl_parked find v(xloop.vctrl) at={parked}p",
               f".meas tran vctrl_wake find v(xloop.vctrl) at={wake_ps}p")
    deck_loop = logic.Loop(model.MODEL / "pll_model.sp", values, (), library, initial)

    folder = where.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    events, _ = logic.schedule((), case.release_ns)
    bus = logic.bus_source(with_standby(events, standby_ps, wake_ps), folder / "bus.txt")
    cosim_text = logic.cosim(cosim.library, result.vdd).text()
    text, _ = logic.simulate(logic.case_deck(case, cosim_text, bus, deck_loop, result.vdd), folder, name, stop_ns)
    trace = logic.read_vcd((folder / "outputs.vcd").read_text())
    relock_ns, kept = relock_time(trace, standby_ps, wake_ps)
    first = changes(trace, "locked", 1, logic.falling_edge(case.release_ns), standby_ps)

    found = spice.figures(text)
    if "vctrl_parked" not in found or "vctrl_wake" not in found:
        raise RelockError(f"{name}: the run printed no vctrl in standby")
    droop = found["vctrl_parked"] - found["vctrl_wake"]
    expected = values["vctrl_leak"] * (wake_ps - parked) * 1e-12 / (values["c1_farad"] * result.cscale)
    if abs(droop - expected) > DROOP_AGREEMENT * abs(expected) + DROOP_FLOOR:
        raise RelockError(f"{name}: the model's vctrl fell {droop * 1e3:.4f} mV in standby where its leakage gives "
                          f"{expected * 1e3:.4f} mV")
    return Relock(relock_ns, (first[0] - logic.falling_edge(case.release_ns)) / 1000, droop, *kept)


def main():
    where = loop.setup(kind="relock")
    if where.corner.temp != TEMP:
        print(f"# relock at {where.corner.temp:g} C; the specification sets it at {TEMP} C")
    codes = model.load_table()
    with cpu.part("fit"):
        result = fits.fit(where, search=loop.F_TARGET, both_ways=True)

    # pump wake, standby and restart on transistors at the band, code and vctrl that the loop locks to at 6.4 GHz
    values = model.loop_values(result, codes, loop.N)
    with cpu.part("standby"):
        result, wake = standby.run(where, result, values.band, values.vctrl, values.code)
    standby.report(result, wake)

    # The leakage's sign follows the balance of its paths, which moves with process and mismatch, so the relock
    # also runs with it reversed, and the slower of the two is the figure.
    with cpu.part("builds"):
        library = model.build_vco(where.folder)
        cosim = logic.build(where.folder / "logic")
    leak = result.standby.leak
    print(f"relock_c1_pf = {result.c1 * result.cscale * 1e12:.2f}")
    print(f"relock_leak_na = {leak * 1e9:.4f}")
    times = {}
    for name, sign in (("measured", 1), ("reversed", -1)):
        with cpu.part(f"relock_{name}"):
            found = relock(where, result, library, cosim, f"relock_{name}", sign * leak)
        print(f"relock_{name}_first_lock_ns = {found.first_lock_ns:.1f}")
        print(f"relock_{name}_droop_mv = {found.droop * 1e3:.4f}")
        print(f"relock_{name}_ns = {found.relock_ns:.1f}")
        times[name] = found.relock_ns
    print(f"relock_band = {found.band}")
    print(f"relock_code = {found.code}")
    print(f"relock_ns = {measure.worst(times, 'max')[0]:.1f}")
    print(f"cpu_minutes = {cpu.minutes():.2f}")
    return 0


if __name__ == "__main__":
    cpu.command(main)
