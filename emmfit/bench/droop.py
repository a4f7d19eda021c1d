"""Droop of the held value from the end of the hold edge."""

import sys

from emmfit.bench.waveform import (FIT_TO_S, MeasurementError, clock_phases, crossings, hold_edge_end, post_inputs,
                                   post_parser, read_wrdata, repeated_note, value_at)

WINDOW_S = 25e-9
FULL_SCALE_FRACTION = 0.5
MOVE_BAND_FRACTION = 0.01
STEP_SETTLE_S = 1e-9
VECTORS = ("v(clk)", "v(src)", "v(vin)", "v(vout)", "v(xdut.g)")


def hold_phases(time, clock, vdd):
    """(track start, hold start, hold end) of every whole hold phase, from clock edges at 50 percent."""
    rises = crossings(time, clock, vdd / 2, rising=True)
    phases = []
    for start, end in clock_phases(time, clock, vdd, rising=False):
        earlier = [rise for rise in rises if rise < start]
        phases.append((earlier[-1] if earlier else time[0], start, end))
    return phases


def sampling_instant(time, gate, vin, vout, track_start, start, end):
    """First time from the hold edge on at which the gate is below both vin and vout."""
    overdrive = [g - min(source, drain) for g, source, drain in zip(gate, vin, vout)]
    if not any(value > 0 for t, value in zip(time, overdrive) if track_start <= t <= start):
        raise MeasurementError(f"the gate of MS is never above vin and vout in the track phase before {start * 1e9:.3f} ns")

    # A gate that is already below both at the 50 percent point of the clock has let go at the edge
    if not value_at(time, overdrive, start) > 0:
        return start
    for crossing in crossings(time, overdrive, 0.0, rising=False):
        if start < crossing < end:
            return crossing
    raise MeasurementError(f"the gate of MS never falls below both vin and vout in the hold from {start * 1e9:.3f} ns")


def input_move(time, source, start, end, band):
    """Last point before the input leaves the band around its held level, and first point inside the final band."""
    initial, final = value_at(time, source, start), value_at(time, source, end)
    inside = [(t, v) for t, v in zip(time, source) if start <= t <= end]
    leaving = next((index for index, (_, v) in enumerate(inside) if abs(v - initial) > band), None)
    if leaving is None or leaving == 0:
        raise MeasurementError(f"the input does not move from a held level in the hold from {start * 1e9:.3f} ns")
    outside = [index for index, (_, v) in enumerate(inside) if abs(v - final) > band]
    arrived = min(outside[-1] + 1, len(inside) - 1)
    return inside[leaving - 1][0], inside[arrived][0]


def measure_hold(columns, track_start, start, end, full_scale):
    """Droop, coupled step and the instants they are taken at, for one hold with an input move."""
    time = columns["time"]
    vout = columns["v(vout)"]
    sampled = sampling_instant(time, columns["v(xdut.g)"], columns["v(vin)"], vout, track_start, start, end)

    # Check that the input holds still until the edge's line is fitted
    move_start, move_end = input_move(time, columns["v(src)"], start, end, MOVE_BAND_FRACTION * full_scale)
    if not move_start > start + FIT_TO_S:
        raise MeasurementError(
            f"the input leaves its held level at {move_start * 1e9:.3f} ns, before {FIT_TO_S * 1e9:g} ns into the "
            f"hold from {start * 1e9:.3f} ns")
    edge = hold_edge_end(time, vout, start)

    # Check the window against the hold phase and the move
    window_end = edge.instant + WINDOW_S
    if not window_end < end:
        raise MeasurementError(
            f"the window from the end of the hold edge at {edge.instant * 1e9:.3f} ns ends at "
            f"{window_end * 1e9:.3f} ns, not before the next rising clock edge at {end * 1e9:.3f} ns")
    settled = move_end + STEP_SETTLE_S
    if not settled <= window_end:
        raise MeasurementError(
            f"the input move has not settled at {settled * 1e9:.3f} ns, before the window ends at {window_end * 1e9:.3f} ns")

    # Split the droop at the move, reading vout at the last point before the input leaves its held
    # level and 1 ns after it arrives, once vin and the nodes coupled to it have settled
    droop = value_at(time, vout, window_end) - value_at(time, vout, edge.instant)
    step = value_at(time, vout, settled) - value_at(time, vout, move_start)
    source = columns["v(src)"]
    return {
        "edge": start,
        "move": value_at(time, source, end) - value_at(time, source, start),
        "sampled": sampled,
        "end": edge,
        "droop": droop,
        "step": step,
        "slope": droop - step,
        "step_from": move_start,
        "step_to": settled,
    }


def measure(columns, vdd):
    """Worst droop magnitude over the holds with a full-scale input move, and the figures of each hold."""
    for name in VECTORS:
        if name not in columns:
            raise MeasurementError(f"vector {name} is missing")
    time = columns[next(iter(columns))]
    columns = dict(columns, time=time)
    source = columns["v(src)"]
    full_scale = max(source) - min(source)
    if not full_scale > 0:
        raise MeasurementError("the input never moves")

    holds = []
    for track_start, start, end in hold_phases(time, columns["v(clk)"], vdd):
        move = value_at(time, source, end) - value_at(time, source, start)
        if abs(move) < FULL_SCALE_FRACTION * full_scale:
            continue
        holds.append(measure_hold(columns, track_start, start, end, full_scale))
    if not any(hold["move"] > 0 for hold in holds) or not any(hold["move"] < 0 for hold in holds):
        raise MeasurementError("the record lacks a hold with an up move and one with a down move of the input")
    return max(abs(hold["droop"]) for hold in holds), holds


def main(argv=None):
    parser = post_parser("droop", "Droop of the held value from the droop bench.", "droop.dat")
    try:
        data, vdd = post_inputs(parser.parse_args(argv), "droop.dat")
        columns = read_wrdata(data)
    except MeasurementError as error:
        print(f"droop: error: {error}", file=sys.stderr)
        return 2
    if repeated_note(columns):
        print(repeated_note(columns))
    try:
        worst, holds = measure(columns, vdd)
    except MeasurementError as error:
        print(f"droop: error: {data}: {error}", file=sys.stderr)
        return 2

    # Report each hold, then the figure
    for hold in holds:
        direction = "up" if hold["move"] > 0 else "down"
        print(f"hold from {hold['edge'] * 1e9:.3f} ns: {hold['end'].note()}")
        print(f"hold from {hold['edge'] * 1e9:.3f} ns, input {direction} {abs(hold['move']):.3f} V: "
              f"sampled at {hold['sampled'] * 1e9:.3f} ns, window from {hold['end'].instant * 1e9:.3f} ns, "
              f"droop {hold['droop'] * 1e3:+.4f} mV, "
              f"coupled step {hold['step'] * 1e3:+.4f} mV "
              f"({hold['step_from'] * 1e9:.3f} to {hold['step_to'] * 1e9:.3f} ns), "
              f"slope {hold['slope'] * 1e3:+.4f} mV over {WINDOW_S * 1e9:g} ns")
    print(f"droop_mv = {worst * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
