"""Reader of ngspice binary raw files."""

from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, cut short or not understood."""


def header_value(lines, key, path):
    found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(key + ":")]
    if len(found) != 1:
        raise RawError(f"{path}: raw file has {len(found)} '{key}' lines, expected 1")
    return found[0]


def count(lines, key, path):
    text = header_value(lines, key, path)
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"{path}: raw file gives {key} as {text!r}") from None
    if value < 1:
        raise RawError(f"{path}: raw file gives {key} as {value}")
    return value


def read_raw(path):
    """Vectors of the one real plot of a binary raw file, by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: can't read raw file: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section; write the raw file with filetype=binary")
    try:
        lines = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawError(f"{path}: raw file header is not text") from None

    flags = header_value(lines, "Flags", path).split()
    if "real" not in flags:
        raise RawError(f"{path}: raw file is {' '.join(flags)}, not real")
    variables = count(lines, "No. Variables", path)
    points = count(lines, "No. Points", path)
    if "Variables:" not in lines:
        raise RawError(f"{path}: raw file has no list of variables")
    start = lines.index("Variables:") + 1
    if len(lines) - start != variables:
        raise RawError(f"{path}: raw file lists {len(lines) - start} variables, its header says {variables}")
    names = []
    for index, line in enumerate(lines[start:start + variables]):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{path}: variable line {index} not understood: {line!r}")
        names.append(fields[1].lower())
    if len(names) != variables or len(set(names)) != variables:
        raise RawError(f"{path}: raw file lists {len(set(names))} distinct variables, its header says {variables}")

    body = data[marker + len(b"Binary:\n"):]
    expected = variables * points * 8
    if len(body) != expected:
        raise RawError(f"{path}: raw file holds {len(body)} bytes of data, {expected} expected for {points} points of {variables} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
