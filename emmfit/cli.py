"""Emmfit command line."""

import sys

from emmfit import design, netlist
from emmfit.lut import __main__ as lut
from emmfit.sizing import __main__ as sizing

COMMANDS = {
    "check": (design.main, "read a size file, and a chip file with --chip"),
    "lut": (lut.main, "sweep the lookup tables of the chip's corners"),
    "netlist": (netlist.main, "size the schematic and netlist it with xschem"),
    "size": (sizing.main, "size the gain stages of a request file, or the track-and-hold of a chip file"),
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help") or argv[0] not in COMMANDS:
        print("usage: emmfit COMMAND [ARGS]\n")
        for name, (_, about) in COMMANDS.items():
            print(f"  {name:10} {about}")
        return 0 if argv and argv[0] in ("-h", "--help") else 2
    command, _ = COMMANDS[argv[0]]
    return command(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
