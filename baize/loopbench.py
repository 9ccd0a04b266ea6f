"""The loop bench: the whole transistor loop's phase step at N = 16, and the fitted model's step beside it."""

import argparse

import numpy as np

from . import corners, cpu, fits, loop, measure, model, spice, wave

SAVE = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(xpll.vbp)", "i(vsupply)"]


def read_until_settled(where, session, analysis, ref_first, early=True):
    """Run the step in parts of READ_EVERY cycles and read the phase errors after each, until settled or CYCLES."""
    cycles = loop.LAST + loop.READ_EVERY
    session.send("save " + " ".join(SAVE), f"stop when time > {loop.part_end(ref_first, cycles):.9g}", analysis)
    while True:
        data = session.waves(SAVE)
        end = loop.part_end(ref_first, cycles)
        # The tran line gives its stop to six digits, which puts the last part's end up to 0.5 ps early.
        if data["time"][-1] < end - 1e-12:
            raise loop.LoopError(f"the step run ended at {data['time'][-1] * 1e9:.3f} ns, before {end * 1e9:.3f} ns")
        ref, errors = loop.step_errors(where, data, ref_first, cycles)
        print(f"read{cycles}_final_error_ps = {measure.final_error(errors, loop.LAST) * 1e12:.3f}")
        if cycles == loop.CYCLES or early and loop.settled(errors):
            return ref, errors, data
        cycles = min(cycles + loop.READ_EVERY, loop.CYCLES)
        session.send("delete all", f"stop when time > {loop.part_end(ref_first, cycles):.9g}", "resume")


def step_run(where, start, max_step, early=True):
    """The reference moved 200 ps late against the first fb edge, then reference cycles until the loop has settled."""
    with cpu.part("transistor_align"):
        first_fb, chain = loop.align(where, start, "transistor_align", max_step=max_step)
    ref_first = first_fb + loop.STEP
    text = loop.pll_deck(where, band=start.band, code=start.code, vctrl=start.vctrl, bias=start.bias,
                         ref_edge=ref_first - chain, hold_release=ref_first - 0.4 * loop.T_REF,
                         stop=loop.part_end(ref_first, loop.CYCLES), save=SAVE, max_step=max_step)
    circuit, analysis = spice.session_deck(text)
    with cpu.part("transistor_step"):
        session = spice.Session(circuit, where.folder / "transistor", "transistor", loop.step_minutes(max_step))
        try:
            ref, errors, data = read_until_settled(where, session, analysis, ref_first, early)
        finally:
            session.close()
    if abs(abs(errors[0]) - loop.STEP) > loop.STEP_TOLERANCE:
        raise loop.LoopError(f"the first phase error is {errors[0] * 1e12:.1f} ps, not {loop.STEP * 1e12:g} ps")
    return ref, errors, data


def transistor_loop(where, start, max_step, early=True):
    ref, errors, data = step_run(where, start, max_step, early)
    loop.report(errors, "transistor")
    print(f"step_cycles = {len(errors)}")
    print(f"initial_error_ps = {errors[0] * 1e12:.3f}")
    print(f"final_error_ps = {measure.final_error(errors, loop.LAST) * 1e12:.3f}")
    print(f"power_mw = {where.corner.vdd * -loop.mean_over(data['time'], data['i(vsupply)'], ref[-loop.LAST]) * 1e3:.4f}")
    print(f"vctrl_final_v = {data['v(xpll.vctrl)'][-1]:.5f}")
    print(f"settle_cycles = {measure.settle_cycles(errors, loop.BOUND)}")
    return errors


def model_agreement(where, start, transistor):
    """The model, fitted at this corner to its own transistor block runs, on the same step from the same preset."""
    with cpu.part("model_fit"):
        result = fits.fit(where, bands=[start.band], band=start.band, lock_window=False)
    with cpu.part("model_step"):
        errors = model.step(where, result, start, cycles=len(transistor))
    loop.report(errors, "model")
    difference = np.abs(np.asarray(errors) - np.asarray(transistor))
    worst = int(np.argmax(difference))
    print(f"model_error_worst_cycle = {worst}")
    print(f"model_error_pct = {100 * difference[worst] / loop.STEP:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.loopbench")
    parser.add_argument("--max-step", type=spice.number, default=loop.STEP_RUN_MAX_STEP,
                        help="largest time step of the phase-step run (default 1p)")
    parser.add_argument("--code", type=int, choices=range(8), help="a pump code in place of the table's (by hand only)")
    parser.add_argument("--folder", default="loop",
                        help="folder under build/ for the runs outside sign-off, so that runs at one corner can share the "
                             "machine (default loop)")
    parser.add_argument("--full", action="store_true", help=f"run all {loop.CYCLES} cycles of the step (by hand only)")
    args = parser.parse_args(argv)
    where = loop.setup(kind=args.folder)
    with cpu.part("search"):
        start = loop.preset(where, args.code)
    errors = transistor_loop(where, start, args.max_step, not args.full)
    model_agreement(where, start, errors)
    print(f"cpu_minutes = {cpu.minutes():.2f}")
    return 0


if __name__ == "__main__":
    cpu.command(main, (loop.LoopError, spice.SimulationError, measure.MeasureError, wave.WaveError, corners.CornerError,
                       RuntimeError))
