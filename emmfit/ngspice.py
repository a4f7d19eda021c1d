"""Batch runs of ngspice."""

import re
import shutil
import subprocess
from pathlib import Path

ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)


class NgspiceError(Exception):
    """A run that timed out, exited with a failure or logged an error."""


def run_batch(folder, name, timeout, source=None):
    """Run the deck folder/name in batch mode, write its log beside it and return what ngspice printed."""
    folder = Path(folder)
    source = source or folder / name
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice not found on PATH")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice took more than {timeout:g} s on {source}, see {folder}") from None
    log = result.stdout + result.stderr
    log_path = folder / (Path(name).stem + ".log")
    log_path.write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise NgspiceError(f"ngspice failed on {source} ({reason}), see {log_path}")
    return result.stdout
