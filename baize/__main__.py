import argparse
import pathlib
import sys

from . import corners, spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize", description="Run a deck by hand at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="set vdd, temp, rscale, cscale or cwire for this run (repeat for several)")
    parser.add_argument("--out", help="run folder (default build/run/DECK-CORNER)")
    args = parser.parse_args(argv)
    deck = pathlib.Path(args.deck)
    folder = pathlib.Path(args.out or corners.ROOT / "build" / "run" / f"{deck.stem}-{args.corner}")
    try:
        text = spice.run(spice.corner_deck(deck, args.corner, at=args.at), folder, deck.stem)
    except (spice.SimulationError, corners.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in spice.figures(text).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
