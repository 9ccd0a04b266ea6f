"""The pump-code table from the model's fits at the corners: the integral code that gives each N its damping."""

import argparse
import json
import math
import pathlib
import sys

from . import fits, model
from .corners import ROOT

# The two-pole zeta that each entry aims at. The two-pole figure leaves out the vbp pole and the replica lag, which
# cost phase: at ff and N = 16 the .ac read 2.01 dB of peaking where the two-pole form gave 1.89 dB at zeta 0.76.
# An aim of 1.3 keeps tt's and ss's codes at N = 16 and moves ff to two units.
ZETA = 1.3

# The least code in the table. With one unit the whole transistor loop at ff (band 4) made no correction over the
# first five cycles of the 200 ps step when vbp carried 1 pF, since its proportional kicks ran past the ring's linear
# range. With 2 pF on vbp, two units (code 1) settle the ff loop in 36 cycles with 52 ps of overshoot, and three units
# in 30 cycles with 61 ps, but at 2.01 dB of peaking; one unit leaves a slow tail (the model's step settles in 52).
LEAST = 1
TABLE = ROOT / "model" / "pump_table.toml"

HEADER = """\
# Integral pump code (0..7, integral current of 1 + code units) for each N and band found.
# Written by `python3 -m baize.codes` from the model's fits at {corners}; rtl/pump_table.sv is generated from this
# file by baize/table.py, and the loop bench and the model read it here.
#
# The proportional current is fixed by the self-biased relation, so zeta*wn holds across corners by itself, while
# wn^2 = I_int*Kc/(N*C1) follows the ring's node capacitance, which the band found tells. The band found at an N
# therefore stands in for the process. Each entry that a corner reaches takes the code, from {least} up, whose two-pole
# zeta lies nearest {zeta}; the bands that no corner reaches take the code of the nearest band that one does, or the
# rounded mean of the two either side.
"""


class CodeError(ValueError):
    pass


def zeta_of(result, n, code):
    """The band found at N, and the two-pole zeta with the given code, from one corner's fits."""
    values = model.loop_values(result, {n: [code] * fits.BANDS}, n)
    return values.band, values.natural()[0]


def best_code(result, n, zeta=ZETA):
    band = None
    scores = []
    for code in range(LEAST, fits.CODES):
        band, found = zeta_of(result, n, code)
        scores.append((abs(math.log(found / zeta)), code))
    return band, min(scores)[1]


def reached(results, zeta=ZETA):
    """{N: {band: code}} for every band that a corner's search finds, from that corner's fits."""
    found = {n: {} for n in model.RATIOS}
    for result in results:
        for n in model.RATIOS:
            band, code = best_code(result, n, zeta)
            if band in found[n] and found[n][band] != code:
                # Two corners share the band: take the code whose worse zeta is nearer the aim.
                options = []
                for candidate in range(LEAST, fits.CODES):
                    worst = max(abs(math.log(zeta_of(other, n, candidate)[1] / zeta)) for other in results
                                if zeta_of(other, n, candidate)[0] == band)
                    options.append((worst, candidate))
                code = min(options)[1]
            found[n][band] = code
    return found


def fill(known):
    """Eight codes from the codes of some bands: nearest neighbour outside them, rounded mean between them."""
    if not known:
        raise CodeError("no band is reached at this N")
    bands = sorted(known)
    row = []
    for band in range(fits.BANDS):
        if band in known:
            row.append(known[band])
        elif band < bands[0]:
            row.append(known[bands[0]])
        elif band > bands[-1]:
            row.append(known[bands[-1]])
        else:
            low = max(b for b in bands if b < band)
            high = min(b for b in bands if b > band)
            share = (band - low) / (high - low)
            row.append(int(math.floor(known[low] + share * (known[high] - known[low]) + 0.5)))
    return row


def render(rows, corners, zeta=ZETA):
    lines = [HEADER.format(corners=", ".join(corners), zeta=zeta, least=LEAST), "[code]"]
    lines += [f"{n} = [{', '.join(str(code) for code in rows[n])}]" for n in sorted(rows)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.codes", description=__doc__)
    parser.add_argument("fits", nargs="+", type=pathlib.Path, help="fits.json of a model run, one a corner")
    parser.add_argument("--zeta", type=float, default=ZETA)
    parser.add_argument("--out", type=pathlib.Path, default=TABLE)
    args = parser.parse_args(argv)
    try:
        results = [fits.Fits.from_json(json.loads(path.read_text())) for path in args.fits]
        known = reached(results, args.zeta)
        rows = {n: fill(known[n]) for n in model.RATIOS}
    except (OSError, json.JSONDecodeError, fits.FitError, model.ModelError, CodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for n in model.RATIOS:
        print(f"N = {n}: reached {dict(sorted(known[n].items()))}, row {rows[n]}")
    args.out.write_text(render(rows, [result.corner for result in results], args.zeta))
    return 0


if __name__ == "__main__":
    sys.exit(main())
