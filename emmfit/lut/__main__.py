"""Sweep, check and plot the lookup tables."""

import argparse
import sys
from pathlib import Path

from emmfit.corners import CornerError
from emmfit.design import DesignError, load_chip
from emmfit.kit import KitError
from emmfit.lut.sweep import DEVICES, Corner, SweepError, all_corners, say, sweep, table_path
from emmfit.lut.table import TableError

REPOSITORY = Path(__file__).resolve().parents[2]


def chip_corners(path):
    """Process and temperature of each corner of the chip, once each."""
    corners = []
    for corner in load_chip(path).corners:
        entry = Corner(corner.process, corner.temp)
        if entry not in corners:
            corners.append(entry)
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="emmfit lut", description="Sweep the lookup tables of the kit's transistors.")
    parser.add_argument("--chip", default=str(REPOSITORY / "chips" / "track_hold_20m.toml"),
                        help="chip file whose corners are swept (default chips/track_hold_20m.toml)")
    parser.add_argument("--all", action="store_true", help="sweep all five process corners at -40, 27 and 125 C")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES), help="device to sweep (default all three)")
    parser.add_argument("--out", default=str(REPOSITORY / "build" / "lut"), help="table folder (default build/lut)")
    parser.add_argument("--jobs", type=int, help="workers (default the cores this process may run on)")
    parser.add_argument("--force", action="store_true", help="sweep again even where a table is up to date")
    parser.add_argument("--plot", action="store_true", help="write PNG plots of every table into OUT/plots")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    devices = args.device or list(DEVICES)
    try:
        corners = all_corners() if args.all else chip_corners(args.chip)
        sweep(devices, corners, args.out, args.jobs, args.force)
        if args.plot:
            from emmfit.lut.plot import plot_table

            for name in devices:
                for corner in corners:
                    for path in plot_table(table_path(args.out, DEVICES[name], corner), Path(args.out) / "plots"):
                        say(f"wrote {path}")
    except (CornerError, DesignError, KitError, SweepError, TableError, OSError) as error:
        print(f"emmfit lut: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
