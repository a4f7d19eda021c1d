"""Emmfit command line, as python3 -m emmfit."""

import sys

from emmfit.cli import main

sys.exit(main())
