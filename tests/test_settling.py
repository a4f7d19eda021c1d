"""Settling measurement"""

import math

import pytest

from emmfit.bench import settling
from emmfit.bench.settling import measure, settling_time
from emmfit.bench.waveform import MeasurementError, read_wrdata

VDD = 1.8
STEP_S = 20e-12
PERIOD = 50e-9


def exponential(start, end, initial, target, tau):
    count = round((end - start) / STEP_S)
    time = [start + index * (end - start) / count for index in range(count + 1)]
    vout = [target + (initial - target) * math.exp(-(t - start) / tau) for t in time]
    return time, vout


def bench_record(phases):
    """One period for each (initial, target, tau), with the track phase an exponential from initial."""
    time, clock, source, vout = [], [], [], []
    half = round(PERIOD / 2 / STEP_S)
    for index, (initial, target, tau) in enumerate(phases):
        offset = index * PERIOD
        start = offset + PERIOD / 2
        for point in range(2 * half):
            t = offset + point * STEP_S
            time.append(t)
            source.append(initial if point < half // 2 else target)
            clock.append(VDD if half <= point < 2 * half - 1 else 0.0)
            vout.append(initial if point < half else target + (initial - target) * math.exp(-(t - start) / tau))
    return {"time": time, "v(clk)": clock, "v(src)": source, "v(vout)": vout}


def up_down(tau_up, tau_down):
    """Two track phases, up from 0.3 V then down from 1.5 V."""
    return bench_record([(0.3, 1.5, tau_up), (1.5, 0.3, tau_down)])


def test_exponential_against_hand_calculation():
    print("tau = 1 ns: expect ln(1000) tau = 6.908 ns")
    time, vout = exponential(0.0, 25e-9, 0.3, 1.5, 1e-9)
    seconds, extrapolated = settling_time(time, vout, 1.5, 0.0, 25e-9, 1.2e-3)
    assert not extrapolated
    assert seconds == pytest.approx(math.log(1000) * 1e-9, abs=2 * STEP_S)


def test_extrapolation_against_hand_calculation():
    print("tau = 5 ns over a 25 ns track phase: expect 34.54 ns by extrapolation")
    time, vout = exponential(0.0, 25e-9, 0.3, 1.5, 5e-9)
    seconds, extrapolated = settling_time(time, vout, 1.5, 0.0, 25e-9, 1.2e-3)
    assert extrapolated
    assert seconds == pytest.approx(math.log(1000) * 5e-9, rel=0.01)


def test_error_just_inside_band_at_end_is_simulated():
    tau = 25e-9 / math.log(1000 / 0.999)
    time, vout = exponential(0.0, 25e-9, 0.3, 1.5, tau)
    seconds, extrapolated = settling_time(time, vout, 1.5, 0.0, 25e-9, 1.2e-3)
    assert not extrapolated
    assert seconds <= 25e-9


def test_error_just_outside_band_at_end_is_extrapolated():
    tau = 25e-9 / math.log(1000 / 1.001)
    time, vout = exponential(0.0, 25e-9, 0.3, 1.5, tau)
    seconds, extrapolated = settling_time(time, vout, 1.5, 0.0, 25e-9, 1.2e-3)
    assert extrapolated
    assert 25e-9 < seconds < 25.1e-9


def test_no_decay_fails():
    time = [index * STEP_S for index in range(1000)]
    vout = [1.49 for _ in time]
    with pytest.raises(MeasurementError, match="does not decay"):
        settling_time(time, vout, 1.5, 0.0, time[-1], 1.2e-3)


def test_worst_step_is_picked_up_slower():
    worst, steps = measure(up_down(2e-9, 1e-9), VDD)
    assert worst == pytest.approx(math.log(1000) * 2e-9, abs=3 * STEP_S)
    assert len(steps) == 2


def test_worst_step_is_picked_down_slower():
    worst, _ = measure(up_down(1e-9, 2e-9), VDD)
    assert worst == pytest.approx(math.log(1000) * 2e-9, abs=3 * STEP_S)


def test_constant_input_fails():
    record = up_down(1e-9, 1e-9)
    record["v(src)"] = [1.5 for _ in record["v(src)"]]
    with pytest.raises(MeasurementError, match="never steps"):
        measure(record, VDD)


@pytest.mark.parametrize("phases", [
    [(0.3, 1.5, 1e-9), (0.3, 1.5, 1e-9)],
    [(0.3, 1.5, 1e-9), (1.5, 1.3, 1e-9)],
], ids=["two_up", "up_and_small_down"])
def test_one_direction_only_fails(phases):
    with pytest.raises(MeasurementError, match="lacks a full-scale step in each direction"):
        measure(bench_record(phases), VDD)


def test_small_slow_step_is_left_out():
    worst, steps = measure(bench_record([(0.3, 1.5, 1e-9), (1.5, 0.3, 1e-9), (0.3, 0.5, 3e-9)]), VDD)
    assert len(steps) == 2
    assert worst == pytest.approx(math.log(1000) * 1e-9, abs=3 * STEP_S)


@pytest.mark.parametrize("factor, counted", [(0.99, False), (1.01, True)])
def test_step_near_half_of_full_scale(factor, counted):
    size = 0.6 * factor
    print(f"step of {size:.3f} V against a full scale of 1.2 V")
    worst, steps = measure(bench_record([(0.3, 1.5, 1e-9), (1.5, 0.3, 1e-9), (0.3, 0.3 + size, 3e-9)]), VDD)
    assert len(steps) == (3 if counted else 2)
    assert worst == pytest.approx(math.log(1000) * (3e-9 if counted else 1e-9), abs=3 * STEP_S)


def test_empty_track_phase_fails():
    time, vout = exponential(0.0, 25e-9, 0.3, 1.5, 1e-9)
    for start, end in ((10e-9, 10e-9), (10e-9, 9e-9)):
        with pytest.raises(MeasurementError, match="track phase from .* is empty"):
            settling_time(time, vout, 1.5, start, end, 1.2e-3)


def test_too_few_points_in_track_phase():
    time, vout = exponential(0.0, 25e-9, 0.3, 1.5, 1e-9)
    with pytest.raises(MeasurementError, match="only 3 points in the track phase"):
        settling_time(time, vout, 1.5, 0.0, 2.5 * STEP_S, 1.2e-3)
    seconds, extrapolated = settling_time(time, vout, 1.5, 0.0, 3.5 * STEP_S, 1.2e-3)
    assert extrapolated and seconds == pytest.approx(math.log(1000) * 1e-9, rel=0.01)


def test_too_few_points_to_extrapolate():
    time = [0.0, 5e-9, 10e-9, 15e-9, 20e-9, 22.1e-9, 23.5e-9, 25e-9]
    vout = [1.5 - 1.2 * math.exp(-t / 5e-9) for t in time]
    seconds, extrapolated = settling_time(time, vout, 1.5, 0.0, 25e-9, 1.2e-3)
    assert extrapolated and seconds == pytest.approx(math.log(1000) * 5e-9, rel=0.01)
    del time[5], vout[5]
    with pytest.raises(MeasurementError, match="too few points to extrapolate"):
        settling_time(time, vout, 1.5, 0.0, 25e-9, 1.2e-3)


def test_no_whole_track_phase_fails():
    record = up_down(1e-9, 1e-9)
    count = len(record["time"])
    for clock in ([0.0] * count, [0.0] * (count // 4) + [VDD] * (count - count // 4)):
        record["v(clk)"] = clock
        with pytest.raises(MeasurementError, match="no whole track phase"):
            measure(record, VDD)


def test_missing_vector_fails():
    record = up_down(1e-9, 1e-9)
    del record["v(vout)"]
    with pytest.raises(MeasurementError, match=r"v\(vout\) is missing"):
        measure(record, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "settling.dat"
    path.write_text("time v(clk) v(src) v(vout)\n0 0 0.3 0.3\n1e-9 0 0.3 abc\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_wrdata(path)


def test_truncated_line_fails(tmp_path):
    path = tmp_path / "settling.dat"
    path.write_text("time v(clk) v(src) v(vout)\n0 0 0.3 0.3\n1e-9 0 0.3\n")
    with pytest.raises(MeasurementError, match="3 fields where 4 were named"):
        read_wrdata(path)


def test_missing_file_fails_the_command(tmp_path, capsys):
    assert settling.main([str(tmp_path / "absent.dat"), "--vdd", "1.8"]) != 0
    assert "file not found" in capsys.readouterr().err


def test_command_prints_figure(tmp_path, capsys):
    record = up_down(1e-9, 1.5e-9)
    path = tmp_path / "settling.dat"
    names = ["time", "v(clk)", "v(src)", "v(vout)"]
    rows = zip(*(record[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    assert settling.main([str(path), "--vdd", "1.8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("settling_ns = ")
    assert float(lines[-1].split("=")[1]) == pytest.approx(math.log(1000) * 1.5, abs=0.06)


# Repeated time points

def write_command_record(path, record):
    names = ["time", "v(clk)", "v(src)", "v(vout)"]
    rows = zip(*(record[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def test_repeated_point_keeps_the_later(tmp_path, capsys):
    record = up_down(1e-9, 1.5e-9)
    assert settling.main([str(write_command_record(tmp_path / "plain.dat", record)), "--vdd", "1.8"]) == 0
    plain = capsys.readouterr().out.splitlines()[-1]

    # Repeat a point 20 ns into the first track phase, the earlier copy 0.1 V off the settled value
    index = round((PERIOD / 2 + 20e-9) / STEP_S)
    for name, values in record.items():
        values.insert(index, values[index] + (0.1 if name == "v(vout)" else 0.0))
    path = write_command_record(tmp_path / "settling.dat", record)
    assert settling.main([str(path), "--vdd", "1.8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[0] == "1 repeated time point at a breakpoint; the later of the two kept"
    assert lines[-1] == plain


def test_time_that_goes_back_fails_the_command(tmp_path, capsys):
    record = up_down(1e-9, 1.5e-9)
    index = round((PERIOD / 2 + 20e-9) / STEP_S)
    record["time"][index] = record["time"][index - 1] - 1e-15
    assert settling.main([str(write_command_record(tmp_path / "settling.dat", record)), "--vdd", "1.8"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"settling.dat:{index + 2}: time goes back" in captured.err
