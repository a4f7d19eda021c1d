"""Short runs of the review cases at one corner."""

import argparse
import math
import re
import sys
from pathlib import Path

from emmfit.corners import CornerError, header
from emmfit.kit import KitError
from emmfit.ngspice import NgspiceError, run_batch

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
NGSPICE_TIMEOUT = 600


class ReviewError(Exception):
    """A case run that gives no figure."""


def parse_corner(text):
    fields = text.split(",")
    if len(fields) != 5:
        raise ReviewError(f"corner {text!r} is not PROCESS,VDD,TEMP,RES,CAP")
    try:
        return fields[0], float(fields[1]), float(fields[2]), fields[3], fields[4]
    except ValueError:
        raise ReviewError(f"corner {text!r} has a supply or temperature that is not a number") from None


def with_extra_lines(netlist, lines):
    """The netlist with lines added at the end of its subcircuit."""
    if not lines:
        return netlist
    if netlist.count("\n.ends") != 1:
        raise ReviewError("the netlist must hold exactly one subcircuit to take extra lines")
    return netlist.replace("\n.ends", "\n" + "\n".join(lines) + "\n.ends")


def run_case(deck, corner, netlist, folder, extra=()):
    deck, netlist, folder = Path(deck), Path(netlist), Path(folder)
    for path in (deck, netlist):
        if not path.is_file():
            raise ReviewError(f"{path}: file not found")
    folder.mkdir(parents=True, exist_ok=True)
    body = deck.read_text().splitlines()
    text = body[0] + "\n" + header(*corner) + with_extra_lines(netlist.read_text(), list(extra)) + "\n".join(body[1:]) + "\n"
    (folder / "run.sp").write_text(text)
    try:
        printed = run_batch(folder, "run.sp", NGSPICE_TIMEOUT, source=deck)
    except NgspiceError as error:
        raise ReviewError(str(error)) from None
    figures = {}
    for line in printed.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReviewError(f"{deck}: figure {name} is {text!r}, not a finite number, see {folder / 'run.log'}")
        figures[name] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="emmfit-review", description="Run a review case deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", required=True, help="PROCESS,VDD,TEMP,RES,CAP, for example ss,1.62,-40,high,high")
    parser.add_argument("--netlist", default="build/track_hold_20m/track_hold.spice")
    parser.add_argument("--add", action="append", default=[], help="a line to add inside the subcircuit")
    parser.add_argument("--folder", help="run folder (default build/review/DECK_CORNER)")
    args = parser.parse_args(argv)
    try:
        corner = parse_corner(args.corner)
        folder = args.folder or f"build/review/{Path(args.deck).stem}_{'_'.join(str(field) for field in corner)}"
        print(f"review: {args.deck} at {args.corner}" + "".join(f", with {line!r}" for line in args.add), flush=True)
        figures = run_case(args.deck, corner, args.netlist, folder, args.add)
        if not figures:
            raise ReviewError(f"{args.deck} printed no figure")
    except (ReviewError, CornerError, KitError) as error:
        print(f"review: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
