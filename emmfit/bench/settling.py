"""Settling time of the track phase."""

import math
import sys

from emmfit.bench.waveform import (MeasurementError, post_inputs, post_parser, read_wrdata, repeated_note,
                                   track_phases, value_at)

TOLERANCE = 1e-3
FIT_WINDOW_S = 3e-9
FULL_SCALE_FRACTION = 0.5


def settling_time(time, vout, target, start, end, tolerance):
    """Seconds from start until vout stays within tolerance of target, and whether it was extrapolated.

    Where vout is still outside the band at the end of track, the time is extrapolated from the
    exponential decay of the error over the last FIT_WINDOW_S of the track phase.
    """
    if not start < end:
        raise MeasurementError(f"track phase from {start:g} s to {end:g} s is empty")
    inside = [(t, v) for t, v in zip(time, vout) if start <= t <= end]
    if len(inside) < 4:
        raise MeasurementError(f"only {len(inside)} points in the track phase from {start:g} s")

    # Find the last point outside the band
    last_outside = None
    for t, v in inside:
        if abs(v - target) > tolerance:
            last_outside = t
    if last_outside is None:
        return 0.0, False
    final_error = abs(value_at(time, vout, end) - target)
    if final_error <= tolerance:
        return last_outside - start, False

    # Fit the log of the error over the end of track
    window = [(t, math.log(abs(v - target))) for t, v in inside if t >= end - FIT_WINDOW_S and v != target]
    if len(window) < 3:
        raise MeasurementError("too few points to extrapolate the settling time")
    count = len(window)
    mean_t = sum(t for t, _ in window) / count
    mean_e = sum(e for _, e in window) / count
    spread = sum((t - mean_t) ** 2 for t, _ in window)
    slope = sum((t - mean_t) * (e - mean_e) for t, e in window) / spread
    if not slope < 0:
        raise MeasurementError(f"error does not decay at the end of track (slope {slope:g} per s)")
    intercept = mean_e - slope * mean_t
    crossing = (math.log(tolerance) - intercept) / slope
    return max(crossing, end) - start, True


def measure(columns, vdd):
    """Worst settling time over the full-scale steps, and a line for each step."""
    for name in ("v(clk)", "v(src)", "v(vout)"):
        if name not in columns:
            raise MeasurementError(f"vector {name} is missing")
    time = columns[next(iter(columns))]
    clock, source, vout = columns["v(clk)"], columns["v(src)"], columns["v(vout)"]
    phases = track_phases(time, clock, vdd)
    if not phases:
        raise MeasurementError("no whole track phase in the record")
    full_scale = max(source) - min(source)
    if not full_scale > 0:
        raise MeasurementError("the input never steps")

    steps = []
    for start, end in phases:
        target = value_at(time, source, end)
        step = target - value_at(time, vout, start)
        if abs(step) < FULL_SCALE_FRACTION * full_scale:
            continue
        seconds, extrapolated = settling_time(time, vout, target, start, end, TOLERANCE * abs(step))
        steps.append((seconds, step, start, extrapolated))
    if not any(step > 0 for _, step, _, _ in steps) or not any(step < 0 for _, step, _, _ in steps):
        raise MeasurementError("the record lacks a full-scale step in each direction")
    return max(seconds for seconds, _, _, _ in steps), steps


def main(argv=None):
    parser = post_parser("settling", "Settling time from the settling bench.", "settling.dat")
    try:
        data, vdd = post_inputs(parser.parse_args(argv), "settling.dat")
        columns = read_wrdata(data)
        if repeated_note(columns):
            print(repeated_note(columns))
        worst, steps = measure(columns, vdd)
    except MeasurementError as error:
        print(f"settling: error: {error}", file=sys.stderr)
        return 2

    # Report each step, then the figure
    for seconds, step, start, extrapolated in steps:
        how = "extrapolated" if extrapolated else "simulated"
        print(f"step of {step:+.3f} V from {start * 1e9:.2f} ns settles in {seconds * 1e9:.3f} ns ({how})")
    print(f"settling_ns = {worst * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
