"""Pedestal at the end of the hold edge."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from emmfit.bench.waveform import (MeasurementError, crossings, held_before, hold_edge_end, read_wrdata, repeated_note,
                                   value_at)

LEVELS = (0.3, 0.9, 1.5)
VECTORS = ("v(clk)", "v(vout)")
STEP_LINE = re.compile(r"^pedestal_at\s+(\S+)\s+(\S+)\s*$")


def record_name(level):
    return f"pedestal_{level:g}.dat"


def measure(columns, vdd):
    """Hold step at the end of the last hold edge of one record, and that edge's end."""
    for name in VECTORS:
        if name not in columns:
            raise MeasurementError(f"vector {name} is missing")
    time = columns[next(iter(columns))]
    edges = crossings(time, columns["v(clk)"], vdd / 2, rising=False)
    if not edges:
        raise MeasurementError("no falling clock edge in the record")
    vout = columns["v(vout)"]
    end = hold_edge_end(time, vout, edges[-1])
    return value_at(time, vout, end.instant) - held_before(time, vout, end.edge), end


def measure_folder(folder, vdd, notes=None):
    """Step and edge end at each input level, from the records in folder; notes gathers the readers' notes."""
    found = {}
    for level in LEVELS:
        path = Path(folder) / record_name(level)
        columns = read_wrdata(path)
        if notes is not None and repeated_note(columns):
            notes.append(f"{path.name}: {repeated_note(columns)}")
        try:
            found[level] = measure(columns, vdd)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
    return found


def worst(pedestals):
    """Input level and pedestal of the largest magnitude; the first level wins a tie."""
    level = max(sorted(pedestals), key=lambda key: abs(pedestals[key]))
    return level, pedestals[level]


def read_steps(text, source):
    """Hold step in mV at each input level, from the pedestal_at lines of a post log."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("pedestal_at"):
            continue
        match = STEP_LINE.match(line.strip())
        try:
            level, value = float(match.group(1)), float(match.group(2))
        except (AttributeError, ValueError):
            raise MeasurementError(f"{source}: unreadable line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{source}: pedestal at {level:g} V is not a finite number")
        if level in found:
            raise MeasurementError(f"{source}: pedestal at {level:g} V is given twice")
        found[level] = value
    missing = [level for level in LEVELS if level not in found]
    if missing:
        raise MeasurementError(f"{source}: no pedestal at {', '.join(f'{level:g} V' for level in missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pedestal", description="Pedestal at the end of the hold edge.")
    parser.add_argument("folder", nargs="?", help="folder of the deck's records (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.folder) if args.folder else Path(os.environ["SIGNOFF_DIR"])
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        if not vdd > 0:
            raise MeasurementError(f"supply {vdd!r} is not positive")
        notes = []
        found = measure_folder(folder, vdd, notes)
    except KeyError as error:
        print(f"pedestal: error: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError:
        print(f"pedestal: error: SIGNOFF_VDD {os.environ.get('SIGNOFF_VDD')!r} is not a number", file=sys.stderr)
        return 2
    except MeasurementError as error:
        print(f"pedestal: error: {error}", file=sys.stderr)
        return 2

    # Report each level with its edge, then the figure
    for note in notes:
        print(note)
    steps = {level: step * 1e3 for level, (step, _) in found.items()}
    for level, (step, end) in found.items():
        print(f"input {level:g} V: {end.note()}")
        print(f"pedestal_at {level:g} {step * 1e3:+.4f}")
    level, value = worst(steps)
    print(f"worst pedestal at {level:g} V")
    print(f"pedestal_mv = {abs(value):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
