"""Droop from the end of the hold edge"""

from pathlib import Path

import pytest

from emmfit.bench import droop
from emmfit.bench.droop import hold_phases, measure
from emmfit.bench.waveform import EDGE_BAND_V, MeasurementError, read_wrdata
from emmfit.review import run_case

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "droop.sp"
STANDIN = ROOT / "tests" / "cases" / "droop_coupling_standin.spice"
TT = ("tt", 1.8, 27, "nom", "nom")

VDD = 1.8
NS = 1e-9
GRID_S = 20e-12
GATE_HIGH = 2.0
GATE_SLEW = 4.0 / NS
NAMES = ["time", "v(clk)", "v(src)", "v(vin)", "v(vout)", "v(xdut.g)"]


class Pwl:
    def __init__(self, start):
        self.points = [(0.0, start)]

    def to(self, at, value):
        if at > self.points[-1][0]:
            self.points.append((at, value))
        return self

    def hold_until(self, at):
        return self.to(at, self.points[-1][1])

    def __call__(self, at):
        for (t0, v0), (t1, v1) in zip(self.points, self.points[1:]):
            if t0 <= at <= t1:
                return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
        return self.points[-1][1]


def hold(level, target, gate_delay=1 * NS, move_delay=5.05 * NS, offset=0.0, slope=0.0, step=0.0, gate_floor=0.0,
         late=(0.0, 0.0)):
    """One hold phase: the gate crosses the lesser of vin and vout gate_delay after the edge, and vout takes a
    late step (delay, size) of the hold edge."""
    return dict(level=level, target=target, gate_delay=gate_delay, move_delay=move_delay, offset=offset,
                slope=slope, step=step, gate_floor=gate_floor, late=late)


def bench_record(holds, rise_after=(35 * NS, 35 * NS), end=126 * NS):
    """The droop bench's record: tracks of 25 ns and the holds given, each edge a 100 ps ramp."""
    clock, source, vout, gate = Pwl(0.0), Pwl(holds[0]["level"]), Pwl(holds[0]["level"]), Pwl(GATE_HIGH)
    clock.hold_until(5 * NS).to(5.1 * NS, VDD)
    track = 5.05 * NS
    for spec, hold_length in zip(holds, rise_after):
        edge = track + 25 * NS
        rise = edge + hold_length
        level, target = spec["level"], spec["target"]
        held = level + spec["offset"]

        # Clock falls at the edge and rises after the hold
        clock.hold_until(edge - 0.05 * NS).to(edge + 0.05 * NS, 0.0)
        clock.hold_until(rise - 0.05 * NS).to(rise + 0.05 * NS, VDD)

        # Output tracks to the held value, then drifts and takes the coupled step
        vout.hold_until(edge - 0.05 * NS).to(edge, level).to(edge + 0.05 * NS, held + spec["slope"] * 0.05 * NS)
        crossing = edge + spec["gate_delay"]
        lesser = min(level, held)
        move = edge + spec["move_delay"]
        drift = lambda at: held + spec["slope"] * (at - edge)
        delay, size = spec["late"]
        if size:
            late = edge + delay
            vout.to(late, drift(late)).to(late + 0.1 * NS, drift(late + 0.1 * NS) + size)
            drift = lambda at, base=drift: base(at) + size
        vout.to(move, drift(move)).to(move + 0.1 * NS, drift(move + 0.1 * NS) + spec["step"])
        vout.to(rise, drift(rise) + spec["step"]).to(rise + 0.1 * NS, target)

        # Gate passes the lesser of vin and vout at the crossing, then stops at its floor
        floor = spec["gate_floor"]
        if floor < lesser:
            gate.hold_until(crossing - (GATE_HIGH - lesser) / GATE_SLEW).to(crossing + (lesser - floor) / GATE_SLEW, floor)
        else:
            gate.hold_until(edge).to(edge + 0.5 * NS, floor)
        gate.hold_until(rise).to(rise + 0.1 * NS, GATE_HIGH)

        # Input moves to the target inside the hold
        source.hold_until(move).to(move + 0.1 * NS, target)
        track = rise

    # Sample every signal on a common grid with every corner in it
    corners = {t for signal in (clock, source, vout, gate) for t, _ in signal.points if t <= end}
    count = round(end / GRID_S)
    time = sorted(corners | {index * end / count for index in range(count + 1)})
    time = [t for index, t in enumerate(time) if index == 0 or t - time[index - 1] > 1e-16]
    inputs = [source(t) for t in time]
    return {"time": time, "v(clk)": [clock(t) for t in time], "v(src)": inputs, "v(vin)": list(inputs),
            "v(vout)": [vout(t) for t in time], "v(xdut.g)": [gate(t) for t in time]}


def up_down(first=None, second=None):
    return bench_record([first or hold(0.3, 1.5), second or hold(1.5, 0.3)])


def write_wrdata(path, record):
    rows = zip(*(record[name] for name in NAMES))
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(" ".join(f"{value:.15e}" for value in row) for row in rows) + "\n")
    return path


def test_droop_against_hand_figure():
    print("slope -4 mV/us, step +0.4 mV: droop -0.1 + 0.4 = +0.3 mV, step measured over 1.1 ns")
    worst, holds = measure(up_down(hold(0.3, 1.5, slope=-4e3, step=0.4e-3), hold(1.5, 0.3, slope=-4e3, step=-0.4e-3)), VDD)
    first, second = holds
    assert first["droop"] == pytest.approx(0.3e-3, abs=1e-9)
    assert second["droop"] == pytest.approx(-0.5e-3, abs=1e-9)
    assert first["step"] == pytest.approx(0.4e-3 - 4e3 * 1.1 * NS, abs=1e-9)
    assert second["step"] == pytest.approx(-0.4e-3 - 4e3 * 1.1 * NS, abs=1e-9)
    assert first["slope"] == pytest.approx(first["droop"] - first["step"], abs=1e-12)
    assert (first["step_from"], first["step_to"]) == (pytest.approx(35.10 * NS), pytest.approx(36.20 * NS))
    assert first["end"].instant == pytest.approx(30.05 * NS, abs=1e-15)
    assert worst == pytest.approx(0.5e-3, abs=1e-9)


def test_charge_after_the_sampling_instant_counts_in_the_edge_not_the_droop():
    print("gate lets go 0.2 ns into hold, vout steps +3 mV at 1 ns (the well and the pair), leak -4 mV/us")
    first = hold(0.3, 1.5, gate_delay=0.2 * NS, slope=-4e3, late=(1 * NS, 3e-3))
    worst, holds = measure(up_down(first, hold(1.5, 0.3, gate_delay=0.2 * NS, slope=-4e3)), VDD)
    ended = holds[0]["end"]
    print(f"sampled at {holds[0]['sampled'] / NS:.3f} ns, {ended.note()}, droop {holds[0]['droop'] * 1e3:+.4f} mV")
    assert holds[0]["sampled"] == pytest.approx(30.25 * NS, abs=1e-15)
    assert ended.ended and 31.05 * NS < ended.instant < 31.15 * NS

    # The edge ends where the late step enters the 20 uV band, so the rest of the band lands in the droop
    assert holds[0]["droop"] == pytest.approx(-4e3 * 25 * NS + EDGE_BAND_V, abs=1e-9)
    assert worst == pytest.approx(0.1e-3, abs=1e-9)


def test_track_start_is_the_rising_edge_before_each_hold():
    record = up_down()
    phases = hold_phases(record["time"], record["v(clk)"], VDD)
    print("track start, hold start, hold end:", [tuple(round(t / NS, 3) for t in phase) for phase in phases])
    assert phases == [(pytest.approx(5.05 * NS), pytest.approx(30.05 * NS), pytest.approx(65.05 * NS)),
                      (pytest.approx(65.05 * NS), pytest.approx(90.05 * NS), pytest.approx(125.05 * NS))]


@pytest.mark.parametrize("margin, fits", [(1e-12, True), (-1e-12, False)], ids=["ends_1ps_before", "ends_1ps_after"])
def test_window_against_next_rising_edge(margin, fits):
    # A step inside the fit keeps the edge from ending, so the window starts 3.5 ns into hold
    hold_length = 28.5 * NS + margin
    print(f"window from 3.5 ns into hold, rising edge {hold_length / NS:.3f} ns after the hold edge")
    record = bench_record([hold(0.3, 1.5, late=(4 * NS, 1e-3), slope=2e3), hold(1.5, 0.3)],
                          rise_after=(hold_length, 35 * NS))
    if fits:
        worst, holds = measure(record, VDD)
        assert not holds[0]["end"].ended
        assert holds[0]["end"].instant == pytest.approx(33.55 * NS, abs=1e-15)
    else:
        with pytest.raises(MeasurementError, match=r"ends at 58\.550 ns, not before the next rising clock edge at 58\.549 ns"):
            measure(record, VDD)


@pytest.mark.parametrize("offset", [0.05, -0.05], ids=["vout_above_vin", "vout_below_vin"])
@pytest.mark.parametrize("level, target", [(0.3, 1.5), (1.5, 0.3)], ids=["at_0v3", "at_1v5"])
def test_sampling_instant_is_the_later_crossing(level, target, offset):
    first, second = hold(0.3, 1.5), hold(1.5, 0.3)
    chosen = hold(level, target, gate_delay=2 * NS, offset=offset)
    record = up_down(chosen, second) if level == 0.3 else up_down(first, chosen)
    _, holds = measure(record, VDD)
    sampled = holds[0 if level == 0.3 else 1]["sampled"]
    edge = 30.05 * NS if level == 0.3 else 90.05 * NS
    earlier = edge + 2 * NS - abs(offset) / GATE_SLEW
    print(f"vout {offset:+.2f} V from vin: crossings at {earlier / NS:.4f} and {(edge + 2 * NS) / NS:.4f} ns, "
          f"sampled at {sampled / NS:.4f} ns")
    assert sampled == pytest.approx(edge + 2 * NS, abs=1e-15)


def test_gate_below_both_at_the_edge_samples_at_the_edge():
    record = up_down()
    edge = 90.05 * NS
    record["v(xdut.g)"] = [1.0 if edge - 0.5 * NS < t < edge + 1 * NS else g for t, g in zip(record["time"], record["v(xdut.g)"])]
    _, holds = measure(record, VDD)
    assert holds[1]["sampled"] == pytest.approx(edge, abs=1e-15)


@pytest.mark.parametrize("floor", [2.0, 0.27], ids=["stays_high", "stops_between_vout_and_vin"])
def test_gate_that_never_falls_below_both_fails(floor):
    record = up_down(hold(0.3, 1.5, offset=-0.05, gate_floor=floor))
    with pytest.raises(MeasurementError, match="never falls below both vin and vout in the hold from 30.050 ns"):
        measure(record, VDD)


def test_gate_never_above_in_track_fails():
    record = up_down()
    record["v(xdut.g)"] = [0.0 for _ in record["time"]]
    with pytest.raises(MeasurementError, match="never above vin and vout in the track phase before 30.050 ns"):
        measure(record, VDD)


@pytest.mark.parametrize("late, fits", [(GRID_S, True), (0.0, False)], ids=["one_point_after", "at_5_ns"])
def test_move_against_the_fit(late, fits):
    record = up_down(hold(0.3, 1.5, move_delay=5 * NS + late))
    if fits:
        _, holds = measure(record, VDD)
        assert holds[0]["step_from"] == pytest.approx(35.07 * NS, abs=1e-15)
    else:
        with pytest.raises(MeasurementError, match=r"leaves its held level at 35\.050 ns, before 5 ns into the hold from 30\.050 ns"):
            measure(record, VDD)


@pytest.mark.parametrize("up_slope, down_slope", [(-8e3, 12e3), (12e3, -8e3)], ids=["down_larger", "up_larger"])
def test_worst_droop_is_the_larger_magnitude(up_slope, down_slope):
    worst, holds = measure(up_down(hold(0.3, 1.5, slope=up_slope), hold(1.5, 0.3, slope=down_slope)), VDD)
    print(f"droops {holds[0]['droop'] * 1e3:+.3f} and {holds[1]['droop'] * 1e3:+.3f} mV")
    assert worst == pytest.approx(12e3 * 25 * NS, abs=1e-9)


@pytest.mark.parametrize("sign", [-1, 1], ids=["negative_larger", "positive_larger"])
def test_worst_droop_takes_magnitude(sign):
    worst, _ = measure(up_down(hold(0.3, 1.5, slope=sign * 16e3), hold(1.5, 0.3, slope=-sign * 8e3)), VDD)
    assert worst == pytest.approx(16e3 * 25 * NS, abs=1e-9)


def test_one_direction_only_fails():
    record = bench_record([hold(0.3, 1.5), hold(1.5, 1.4)])
    with pytest.raises(MeasurementError, match="lacks a hold with an up move and one with a down move"):
        measure(record, VDD)


def test_missing_vector_fails():
    record = up_down()
    del record["v(xdut.g)"]
    with pytest.raises(MeasurementError, match=r"v\(xdut\.g\) is missing"):
        measure(record, VDD)


def test_command_prints_each_hold_and_the_figure(tmp_path, capsys):
    path = write_wrdata(tmp_path / "droop.dat", up_down(hold(0.3, 1.5, slope=-4e3, step=0.4e-3), hold(1.5, 0.3, step=-0.2e-3)))
    assert droop.main([str(path), "--vdd", "1.8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert len(lines) == 5
    assert "ends 0.000 ns into hold" in lines[0] and "ends 0.000 ns into hold" in lines[2]
    assert "input up" in lines[1] and "coupled step +0.3956 mV" in lines[1] and "window from 30.050 ns" in lines[1]
    assert "input down" in lines[3] and "droop -0.2000 mV" in lines[3]
    assert lines[-1] == "droop_mv = 0.3000"


def test_missing_file_fails_the_command(tmp_path, capsys):
    assert droop.main([str(tmp_path / "droop.dat"), "--vdd", "1.8"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "droop.dat: file not found" in err


def test_truncated_line_fails_the_command(tmp_path, capsys):
    path = write_wrdata(tmp_path / "droop.dat", up_down())
    text = path.read_text()
    path.write_text(text[:text.rindex(" ")] + "\n")
    assert droop.main([str(path), "--vdd", "1.8"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "droop.dat:" in err and "5 fields where 6 were named" in err


def test_record_cut_before_the_last_rising_edge_fails(tmp_path, capsys):
    record = up_down()
    kept = sum(t < 120 * NS for t in record["time"])
    path = write_wrdata(tmp_path / "droop.dat", {name: values[:kept] for name, values in record.items()})
    assert droop.main([str(path), "--vdd", "1.8"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "droop.dat: the record lacks a hold" in err


def test_garbled_file_fails_the_command(tmp_path, capsys):
    path = write_wrdata(tmp_path / "droop.dat", up_down())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert droop.main([str(path), "--vdd", "1.8"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "droop.dat:101: not a number" in err


def test_coupled_step_of_the_standin_against_hand_figure(tmp_path):
    # Capacitances of the stand-in on vout
    coupling, hold_capacitance, move = 0.5e-15, 1e-12, 1.2
    hand = move * coupling / (coupling + hold_capacitance)
    print(f"hand figure: 1.2 V x 0.5 fF / 1.0005 pF = {hand * 1e3:.4f} mV")

    # Run the bench on the stand-in, then without its plain capacitor
    run_case(DECK, TT, STANDIN, tmp_path / "with")
    _, holds = measure(read_wrdata(tmp_path / "with" / "droop.dat"), TT[1])
    bare = tmp_path / "bare.spice"
    bare.write_text("".join(line for line in STANDIN.read_text().splitlines(keepends=True) if not line.startswith("Ccouple")))
    run_case(DECK, TT, bare, tmp_path / "bare")
    _, bare_holds = measure(read_wrdata(tmp_path / "bare" / "droop.dat"), TT[1])

    # Compare each direction with the hand figure, to 5 percent, which leaves out the switch's own drain junction
    for with_coupling, without in zip(holds, bare_holds):
        sign = 1 if with_coupling["move"] > 0 else -1
        print(f"move {with_coupling['move']:+.1f} V: coupled step {with_coupling['step'] * 1e3:+.4f} mV, "
              f"{without['step'] * 1e3:+.5f} mV without the plain capacitor")
        assert abs(without["step"]) < 0.01 * hand
        assert with_coupling["step"] == pytest.approx(sign * hand, rel=0.05)


def test_repeated_time_point_keeps_the_later_and_says_so(tmp_path, capsys):
    path = write_wrdata(tmp_path / "droop.dat", up_down(hold(0.3, 1.5, slope=-4e3)))
    assert droop.main([str(path), "--vdd", "1.8"]) == 0
    plain = capsys.readouterr().out
    lines = path.read_text().splitlines()
    lines.insert(1500, lines[1500])
    path.write_text("\n".join(lines) + "\n")
    assert droop.main([str(path), "--vdd", "1.8"]) == 0
    repeated = capsys.readouterr().out
    print(repeated)
    assert repeated.splitlines()[0] == "1 repeated time point at a breakpoint; the later of the two kept"
    assert repeated.splitlines()[1:] == plain.splitlines()


def test_time_that_goes_back_fails(tmp_path, capsys):
    path = write_wrdata(tmp_path / "droop.dat", up_down())
    lines = path.read_text().splitlines()
    lines[1500], lines[1501] = lines[1501], lines[1500]
    path.write_text("\n".join(lines) + "\n")
    assert droop.main([str(path), "--vdd", "1.8"]) == 2
    assert "droop.dat:1502: time goes back" in capsys.readouterr().err
