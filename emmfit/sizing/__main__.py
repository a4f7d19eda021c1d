"""Size the gain cases of a request file."""

import argparse
import os
import sys
from pathlib import Path

from emmfit.lut.sweep import DEVICES, Corner, table_path
from emmfit.lut.table import TableError, load_table
from emmfit.sizing.cases import load_cases
from emmfit.sizing.gain import SizingError, size, size_by_habit
from emmfit.sizing.report import comparison_text, design_text, summary

REPOSITORY = Path(__file__).resolve().parents[2]


def load_tables(folder, device, corners):
    """The table of one device at each corner of the specification, by corner name."""
    tables = {}
    for corner in corners:
        path = table_path(folder, DEVICES[device], Corner(corner.process, corner.temp))
        if not path.is_file():
            raise SizingError(f"{path}: table missing; sweep it with make tables")
        tables[corner.name] = load_table(path)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="emmfit size", description="Size gain stages with fT as the design variable.")
    parser.add_argument("cases", help="request file, such as chips/gain_cases.toml")
    parser.add_argument("--out", help="size file to write (default design/ and the request file's name)")
    parser.add_argument("--tables", default=os.environ.get("EMMFIT_LUT", str(REPOSITORY / "build" / "lut")),
                        help="table folder (default $EMMFIT_LUT or build/lut)")
    parser.add_argument("--compare", help="also size every case by habit and write the RST table of both here")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else Path("design") / Path(args.cases).name
    command = f"emmfit size {Path(args.cases).as_posix()}"

    # Remove the old output first, so a failed run leaves none
    for path in (out, Path(args.compare) if args.compare else None):
        if path is not None and path.exists():
            path.unlink()

    try:
        cases = load_cases(args.cases)
        names = [corner.name for corner in cases.chip.corners]
        tables = {}
        sized, pairs, failures = [], [], []
        for request in cases.requests:
            if request.device not in tables:
                tables[request.device] = load_tables(args.tables, request.device, cases.chip.corners)
            try:
                device = size(request, tables[request.device], names, cases.design_corner)
            except SizingError as error:
                print(f"emmfit size: {error}", file=sys.stderr)
                failures.append(request.name)
                continue
            sized.append(device)
            print(summary(device), flush=True)
            if args.compare:
                try:
                    habit = size_by_habit(request, tables[request.device], names, cases.design_corner)
                except SizingError as error:
                    print(f"emmfit size: by habit, {error}", file=sys.stderr)
                    habit = None
                pairs.append((habit, device))
    except (SizingError, TableError) as error:
        print(f"emmfit size: {error}", file=sys.stderr)
        return 1
    if failures:
        print(f"emmfit size: {len(failures)} of {len(cases.requests)} cases failed ({', '.join(failures)}); "
              f"{out} not written", file=sys.stderr)
        return 1

    # Write the size file and the comparison
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(design_text(cases, sized, command))
    print(f"wrote {out}")
    if args.compare:
        compare = Path(args.compare)
        compare.parent.mkdir(parents=True, exist_ok=True)
        compare.write_text(comparison_text(cases, pairs, command + " --compare"))
        print(f"wrote {compare}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
