"""Worst pedestal of the pedestal bench."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from emmfit.bench.waveform import MeasurementError

LEVELS = (0.3, 0.9, 1.5)
LINE = re.compile(r"^pedestal_at\s+(\S+)\s+(\S+)\s*$")


def read_pedestals(text):
    """Pedestal in mV at each input level, from the lines the deck echoes."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("pedestal_at"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"unreadable line {line.strip()!r}")
        try:
            level, value = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise MeasurementError(f"unreadable line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"pedestal at {level:g} V is not a finite number")
        if level in found:
            raise MeasurementError(f"pedestal at {level:g} V is given twice")
        found[level] = value
    missing = [level for level in LEVELS if level not in found]
    if missing:
        raise MeasurementError(f"no pedestal at {', '.join(f'{level:g} V' for level in missing)}")
    return found


def worst(pedestals):
    """Input level and pedestal of the largest magnitude; the first level wins a tie."""
    level = max(sorted(pedestals), key=lambda key: abs(pedestals[key]))
    return level, pedestals[level]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pedestal", description="Worst pedestal from the pedestal bench.")
    parser.add_argument("log", nargs="?", help="the deck's log (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        log = Path(args.log) if args.log else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        if not log.is_file():
            raise MeasurementError(f"{log}: file not found")
        pedestals = read_pedestals(log.read_text(errors="replace"))
        level, value = worst(pedestals)
    except KeyError as error:
        print(f"pedestal: error: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except MeasurementError as error:
        print(f"pedestal: error: {error}", file=sys.stderr)
        return 2

    # Report each level, then the figure
    for input_level in sorted(pedestals):
        print(f"pedestal at {input_level:g} V is {pedestals[input_level]:+.4f} mV")
    print(f"worst pedestal at {level:g} V")
    print(f"pedestal_mv = {abs(value):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
