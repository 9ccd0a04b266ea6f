"""The loop bench: the whole transistor loop's phase step at N = 16, and the fitted model's step beside it."""

import argparse

import numpy as np

from . import corners, cpu, fits, loop, measure, model, spice, wave


def model_agreement(where, start, transistor):
    """The model, fitted at this corner to its own transistor block runs, on the same step from the same preset."""
    with cpu.part("model_fit"):
        result = fits.fit(where, bands=[start.band], band=start.band)
    with cpu.part("model_step"):
        errors = model.step(where, result, start)
    loop.report(errors, "model")
    difference = np.abs(np.asarray(errors) - np.asarray(transistor))
    worst = int(np.argmax(difference))
    print(f"model_error_worst_cycle = {worst}")
    print(f"model_error_pct = {100 * difference[worst] / loop.STEP:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.loopbench")
    parser.add_argument("--max-step", type=spice.number, default=loop.MAX_STEP,
                        help="largest time step of the phase-step run (default 2p)")
    parser.add_argument("--code", type=int, choices=range(8), help="a pump code in place of the table's (by hand only)")
    parser.add_argument("--folder", default="loop",
                        help="folder under build/ for the runs outside sign-off, so that runs at one corner can share the "
                             "machine (default loop)")
    args = parser.parse_args(argv)
    where = loop.setup(kind=args.folder)
    with cpu.part("search"):
        start = loop.preset(where, args.code)
    errors = loop.transistor_loop(where, start, args.max_step)
    model_agreement(where, start, errors)
    print(f"cpu_minutes = {cpu.minutes():.2f}")
    return 0


if __name__ == "__main__":
    cpu.command(main, (loop.LoopError, spice.SimulationError, measure.MeasureError, wave.WaveError, corners.CornerError,
                       RuntimeError))
