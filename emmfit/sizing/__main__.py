"""Size the gain cases of a request file."""

import argparse
import os
import sys
from pathlib import Path

from emmfit.kit import KitError
from emmfit.lut.current import checked_planes
from emmfit.lut.sweep import Corner, SweepError, all_corners, ngspice_version
from emmfit.lut.table import TableError
from emmfit.sizing.cases import load_cases
from emmfit.sizing.gain import Refused, SizingError, size, size_by_habit
from emmfit.sizing import track_hold
from emmfit.sizing.report import comparison_text, design_text, margins, summary, write_all

REPOSITORY = Path(__file__).resolve().parents[2]

# The figures that a gain sizing looks up, and with them the arrays it reads
FIGURES = ("id", "gm", "gds", "cgg", "id_w", "ft", "gm_gds", "gm_id")


def sizing_corners(chip):
    """The specification's corners by their names, then every other process and temperature of the tables."""
    corners = [(corner.name, Corner(corner.process, corner.temp)) for corner in chip.corners]
    taken = {corner for _, corner in corners}
    return corners + [(corner.name, corner) for corner in all_corners() if corner not in taken]


def load_tables(folder, request, corners, version):
    """The planes of the request's device around its VDS and VSB at every corner, by corner name."""
    return {name: checked_planes(folder, request.device, corner, FIGURES, request.vds, request.vsb, version)
            for name, corner in corners}


def output_problem(path, request, role):
    """Why a size or comparison file can't be written at path, or None."""
    if path.resolve() == request.resolve() or (path.exists() and request.exists() and path.samefile(request)):
        return f"{role} {path} is the request file; name another file"
    if path.is_dir():
        return f"{role} {path} is a folder; name a file"
    for parent in path.parents:
        if parent.exists():
            if not parent.is_dir():
                return f"{role} {path} lies under {parent}, which is a file"
            break
    return None


def is_chip_file(path):
    """A chip file names its hold capacitor; a request file of gain cases does not."""
    try:
        text = Path(path).read_text()
    except OSError:
        return False
    return any(line.strip() == "[hold]" for line in text.splitlines())


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and not argv[0].startswith("-") and is_chip_file(argv[0]):
        return track_hold.main(argv)
    parser = argparse.ArgumentParser(prog="emmfit size", description="Size gain stages with fT as the design variable.")
    parser.add_argument("cases", help="request file, such as chips/gain_cases.toml")
    parser.add_argument("--out", help="size file to write (default design/ and the request file's name)")
    parser.add_argument("--tables", default=os.environ.get("EMMFIT_LUT", str(REPOSITORY / "build" / "lut")),
                        help="table folder (default $EMMFIT_LUT or build/lut)")
    parser.add_argument("--compare", help="also size every case by habit and write the RST table of both here")
    args = parser.parse_args(argv)
    request_path = Path(args.cases)
    out = Path(args.out) if args.out else Path("design") / request_path.name
    compare = Path(args.compare) if args.compare else None
    command = f"python3 -m emmfit size {request_path.as_posix()}"

    # Refuse outputs that would overwrite the request or can't be written
    problems = [output_problem(path, request_path, role) for path, role in ((out, "size file"), (compare, "comparison"))
                if path is not None]
    if compare is not None and compare.resolve() == out.resolve():
        problems.append(f"comparison {compare} is the size file; name another file")
    problems = [problem for problem in problems if problem]
    if problems:
        print(f"emmfit size: {problems[0]}", file=sys.stderr)
        return 1

    # Read the request, then remove the old outputs, so a run that stops leaves none
    failure = None
    try:
        cases = load_cases(request_path)
    except SizingError as error:
        failure = error
    for path in (out, compare):
        if path is not None and path.is_file():
            path.unlink()
    if failure is not None:
        print(f"emmfit size: {failure}", file=sys.stderr)
        return 1

    try:
        corners = sizing_corners(cases.chip)
        names = [name for name, _ in corners]
        version = ngspice_version()
        tables = {}
        sized, pairs, refused = [], [], []
        for request in cases.requests:
            bias = (request.device, request.vds, request.vsb)
            if bias not in tables:
                tables[bias] = load_tables(args.tables, request, corners, version)

            # Keep sizing the other cases after a refusal, which the size file names
            try:
                device = size(request, tables[bias], names, cases.design_corner)
            except SizingError as error:
                print(f"emmfit size: refused {request.name}: {error}", file=sys.stderr, flush=True)
                refused.append(Refused(request, str(error)))
                pairs.append((None, refused[-1]))
                continue
            sized.append(device)
            print(summary(device), flush=True)
            print(margins(device), flush=True)
            if args.compare:
                try:
                    habit = size_by_habit(request, tables[bias], names, cases.design_corner)
                except SizingError as error:
                    print(f"emmfit size: by habit, {error}", file=sys.stderr)
                    habit = None
                pairs.append((habit, device))
    except (KitError, SizingError, SweepError, TableError) as error:
        print(f"emmfit size: {error}", file=sys.stderr)
        return 1

    # Write the size file and the comparison
    writes = [(out, design_text(cases, sized, command, refused))]
    if compare is not None:
        writes.append((compare, comparison_text(cases, pairs, command + " --compare")))
    status = write_all(writes)
    if refused:
        names = ", ".join(refusal.request.name for refusal in refused)
        print(f"emmfit size: {len(refused)} of {len(cases.requests)} cases refused ({names}); "
              f"{len(sized)} sized", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
