"""SFDR of the held samples."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from emmfit.bench.waveform import MeasurementError, crossings, post_inputs, post_parser, read_wrdata, repeated_note

SETUP_LINE = "sfdr_setup"
SETUP = re.compile(r"^sfdr_setup\s+samples\s+(\S+)\s+skip\s+(\S+)\s+fin\s+(\S+)\s+fs\s+(\S+)$")
CURRENT_NAMES = ("i(Vdd)", "i(vdd)")
HOLD_LEAD_S = 0.5e-9
NEIGHBOUR_DB = 40.0
SPURS_LISTED = 5

# Allow 1 ps on every clock period. The clock source's edges are breakpoints of the
# transient, so the interpolated crossings agree with 1/fs far more closely than that.
PERIOD_TOLERANCE_S = 1e-12

# Treat spurs within this fraction of each other as equal and take the lower bin, so
# that rounding in the FFT never decides between them.
TIE_FRACTION = 1e-9


def read_setup(text):
    """Sample count, skipped periods, input and sample frequencies from the line the deck echoes."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(SETUP_LINE)]
    if not lines:
        raise MeasurementError(f"no {SETUP_LINE} line")
    if len(lines) > 1:
        raise MeasurementError(f"{len(lines)} {SETUP_LINE} lines where one was expected")
    match = SETUP.match(lines[0])
    if not match:
        raise MeasurementError(f"unreadable line {lines[0]!r}")
    try:
        samples, skip, fin, fs = (float(field) for field in match.groups())
    except ValueError:
        raise MeasurementError(f"unreadable line {lines[0]!r}") from None
    if not all(math.isfinite(value) for value in (samples, skip, fin, fs)):
        raise MeasurementError(f"value that is not finite in {lines[0]!r}")
    if samples != int(samples) or skip != int(skip) or samples < 4 or skip < 0:
        raise MeasurementError(f"samples and skip must be whole, at least 4 and 0, in {lines[0]!r}")
    if not fin > 0 or not fs > 0:
        raise MeasurementError(f"frequencies must be positive in {lines[0]!r}")
    return {"samples": int(samples), "skip": int(skip), "fin": fin, "fs": fs}


def sample_edges(time, clock, vdd, samples, skip, fs):
    """Rising clock edges from edge skip to edge skip + samples, checked against 1/fs."""
    rises = crossings(time, clock, vdd / 2, rising=True)
    needed = skip + samples + 1
    if len(rises) < needed:
        raise MeasurementError(f"{len(rises)} rising clock edges where {needed} are needed "
                               f"({skip} skipped periods and {samples} samples)")
    rises = rises[:needed]
    period = 1 / fs
    for index, (earlier, later) in enumerate(zip(rises, rises[1:])):
        if abs(later - earlier - period) > PERIOD_TOLERANCE_S:
            raise MeasurementError(f"clock period {(later - earlier) * 1e9:.4f} ns after edge {index} "
                                   f"at {earlier * 1e9:.3f} ns is not 1/fs = {period * 1e9:.4f} ns")
    return rises[skip:]


def held_samples(time, vout, edges):
    """vout HOLD_LEAD_S before each edge after the first, at the end of each hold phase."""
    instants = np.array(edges[1:]) - HOLD_LEAD_S
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("a sample instant lies outside the record")
    return np.interp(instants, time, vout)


def average_current(time, current, start, end):
    """Mean current drawn from the supply between start and end, by the trapezoid rule."""
    time, current = np.asarray(time), np.asarray(current)
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"current window {start:g} s to {end:g} s lies outside the record")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    area = np.sum((points[1:] - points[:-1]) * (values[1:] + values[:-1]) / 2)

    # Flip the sign, since ngspice gives current drawn from the supply as negative
    return -area / (end - start)


def fold(bin_index, samples):
    """The bin from 0 to samples/2 that a frequency of bin_index aliases to."""
    bin_index %= samples
    return samples - bin_index if bin_index > samples // 2 else bin_index


def harmonic_of(spur_bin, fundamental_bin, samples):
    """Smallest harmonic from 2 to samples whose alias lands on spur_bin, else 0."""
    for order in range(2, samples + 1):
        if fold(order * fundamental_bin, samples) == spur_bin:
            return order
    return 0


def spectrum(held, fin, fs):
    """SFDR and spurs of the held samples, with a rectangular window."""
    samples = len(held)
    exact_bin = fin * samples / fs
    fundamental = round(exact_bin)
    if abs(exact_bin - fundamental) > 1e-6:
        raise MeasurementError(f"fin N / fs = {exact_bin:.6f} is not a whole bin, so the sampling is not coherent")
    if not 1 <= fundamental < samples / 2:
        raise MeasurementError(f"fundamental bin {fundamental} is not between 1 and N/2 = {samples // 2}")

    # Take the amplitude of bins 0 to N/2
    amplitude = np.abs(np.fft.rfft(held)) * 2 / samples

    # Check that the fundamental sits in one bin
    peak = amplitude[fundamental]
    largest = 1 + int(np.argmax(amplitude[1:]))
    if amplitude[largest] > peak:
        raise MeasurementError(f"largest bin is {largest}, not the fundamental's bin {fundamental}")
    if not peak > 0:
        raise MeasurementError("the held samples hold no fundamental")
    for neighbour in (fundamental - 1, fundamental + 1):
        if neighbour < 1:
            continue
        level = 20 * math.log10(amplitude[neighbour] / peak) if amplitude[neighbour] > 0 else -math.inf
        if level > -NEIGHBOUR_DB:
            raise MeasurementError(f"bin {neighbour} beside the fundamental is at {level:.2f} dBc, above "
                                   f"-{NEIGHBOUR_DB:g} dBc, so the fundamental is not in one bin")

    # Rank the other bins, ties to the lower bin
    spurs = [(float(amplitude[index]), index) for index in range(1, len(amplitude)) if index != fundamental]
    top = max(value for value, _ in spurs)
    if top == 0:
        raise MeasurementError("every bin but the fundamental and DC is exactly zero")
    spur_bin = min(index for value, index in spurs if value >= top * (1 - TIE_FRACTION))
    ranked = sorted(spurs, key=lambda spur: (-spur[0], spur[1]))[:SPURS_LISTED]
    listed = [(index, harmonic_of(index, fundamental, samples),
               20 * math.log10(value / peak) if value > 0 else -math.inf) for value, index in ranked]
    return {
        "fundamental_bin": fundamental,
        "sfdr_db": 20 * math.log10(peak / top),
        "spur_bin": spur_bin,
        "spur_harmonic": harmonic_of(spur_bin, fundamental, samples),
        "spurs": listed,
    }


def column(columns, names):
    for name in names:
        if name in columns:
            return columns[name]
    raise MeasurementError(f"vector {names[0]} is missing")


def measure(columns, setup, vdd):
    """SFDR, spurs and mean supply current of a bench record."""
    time = columns[next(iter(columns))]
    clock = column(columns, ("v(clk)",))
    vout = column(columns, ("v(vout)",))
    current = column(columns, CURRENT_NAMES)
    edges = sample_edges(time, clock, vdd, setup["samples"], setup["skip"], setup["fs"])
    result = spectrum(held_samples(time, vout, edges), setup["fin"], setup["fs"])
    result["avg_current_ua"] = average_current(time, current, edges[0], edges[-1]) * 1e6
    return result


def main(argv=None):
    parser = post_parser("sfdr", "SFDR and supply current from the sfdr bench.", "sfdr.dat")
    parser.add_argument("--log", help="the deck's log (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        data, vdd = post_inputs(args, "sfdr.dat")
        log = Path(args.log) if args.log else data.parent / "run.log"
        if not log.is_file():
            raise MeasurementError(f"{log}: file not found")
        try:
            setup = read_setup(log.read_text(errors="replace"))
        except MeasurementError as error:
            raise MeasurementError(f"{log}: {error}") from None
        columns = read_wrdata(data)
        if repeated_note(columns):
            print(repeated_note(columns))
        try:
            result = measure(columns, setup, vdd)
        except MeasurementError as error:
            raise MeasurementError(f"{data}: {error}") from None
    except MeasurementError as error:
        print(f"sfdr: error: {error}", file=sys.stderr)
        return 2

    # Report the largest spurs, then the figures
    print(f"{setup['samples']} samples, fundamental in bin {result['fundamental_bin']}")
    for index, order, level in result["spurs"]:
        print(f"spur in bin {index} (harmonic {order or 'none'}) at {level:.2f} dBc")
    print(f"sfdr_db = {result['sfdr_db']:.3f}")
    print(f"spur_bin = {result['spur_bin']}")
    print(f"spur_harmonic = {result['spur_harmonic']}")
    print(f"avg_current_ua = {result['avg_current_ua']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
