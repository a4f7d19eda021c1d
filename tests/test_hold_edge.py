"""End of the hold edge"""

import math
from pathlib import Path

import pytest

from emmfit.bench import droop, pedestal
from emmfit.bench.waveform import EDGE_BAND_V, MeasurementError, hold_edge_end, read_wrdata
from emmfit.review import run_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TT = ("tt", 1.8, 27, "nom", "nom")
NS = 1e-9
EDGE = 10 * NS
GRID_S = 10e-12


def record(shape, start=8 * NS, end=16 * NS):
    """Time on a 10 ps grid and vout = 0.9 V plus shape(time after the edge)."""
    count = round((end - start) / GRID_S)
    time = [start + index * GRID_S for index in range(count + 1)]
    return time, [0.9 + shape(t - EDGE) for t in time]


def step(size, at, rise=0.1 * NS):
    """A ramp of size over rise, starting at this time after the edge."""
    return lambda t: 0.0 if t <= at else size * min(1.0, (t - at) / rise)


def test_step_ends_where_the_ramp_reaches_the_band():
    time, vout = record(step(1e-3, 1 * NS))
    end = hold_edge_end(time, vout, EDGE)
    hand = 1 * NS + 0.1 * NS * (1 - EDGE_BAND_V / 1e-3)
    print(f"1 mV over 100 ps from 1 ns: band entered at {hand / NS:.4f} ns, found {end.delay / NS:.4f} ns")
    assert end.ended
    assert end.delay == pytest.approx(hand, abs=1e-15)
    assert end.slope == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("size, ends_at_edge", [(0.99 * EDGE_BAND_V, True), (1.01 * EDGE_BAND_V, False)],
                         ids=["just_inside", "just_outside"])
def test_residual_against_the_band(size, ends_at_edge):
    # A step before the edge leaves a residual of -size until 0.5 ns into hold
    time, vout = record(lambda t: 0.0 if t < 0.5 * NS else size)
    end = hold_edge_end(time, vout, EDGE)
    print(f"residual {size * 1e6:.2f} uV until 0.5 ns: edge ends {end.delay / NS:.3f} ns into hold")
    if ends_at_edge:
        assert end.instant == EDGE
    else:
        assert end.delay == pytest.approx(0.5 * NS - GRID_S, abs=GRID_S)
    assert end.ended


@pytest.mark.parametrize("jump", [0.0, 2e-3], ids=["leak_alone", "leak_after_a_step"])
def test_leak_is_fitted_out(jump):
    leak = -20.8e3
    time, vout = record(lambda t: leak * max(t, 0.0) + (jump if t > 1 * NS else 0.0))
    end = hold_edge_end(time, vout, EDGE)
    print(f"leak {leak * 1e-3:+.1f} uV/ns, step {jump * 1e3:g} mV at 1 ns: edge ends {end.delay / NS:.3f} ns, "
          f"slope {end.slope * 1e-3:+.3f} uV/ns")
    assert end.slope == pytest.approx(leak, rel=1e-9)
    assert end.ended
    if jump:
        assert 1 * NS - GRID_S <= end.delay <= 1 * NS + GRID_S
    else:
        assert end.instant == EDGE


def test_edge_still_curving_ends_at_3_5_ns():
    time, vout = record(lambda t: 0.0 if t < 0 else 20e-3 * (1 - math.exp(-t / (1 * NS))))
    end = hold_edge_end(time, vout, EDGE)
    print(end.note())
    assert not end.ended
    assert end.delay == pytest.approx(3.5 * NS, abs=1e-15)
    assert end.residual > EDGE_BAND_V
    assert "had not ended 3.5 ns into hold" in end.note()


def test_residual_outside_until_the_last_point_is_not_ended():
    time, vout = record(lambda t: 0.0 if t < 4.99 * NS else 1e-3, end=15 * NS + GRID_S)
    end = hold_edge_end(time, vout, EDGE)
    assert not end.ended and end.delay == pytest.approx(3.5 * NS, abs=1e-15)


def test_record_that_ends_before_5_ns_into_hold_fails():
    time, vout = record(lambda t: 0.0, end=14.99 * NS)
    with pytest.raises(MeasurementError, match=r"ends at 14\.990 ns, before 5 ns into the hold from 10\.000 ns"):
        hold_edge_end(time, vout, EDGE)


def test_record_that_starts_after_the_edge_fails():
    time, vout = record(lambda t: 0.0, start=10.5 * NS)
    with pytest.raises(MeasurementError, match="not before the hold edge"):
        hold_edge_end(time, vout, EDGE)


def test_too_few_points_to_fit_fails():
    time = [8 * NS, 9 * NS, 13 * NS, 15 * NS, 16 * NS]
    with pytest.raises(MeasurementError, match="fewer than three to fit a line"):
        hold_edge_end(time, [0.9] * len(time), EDGE)


def run_both(standin, folder):
    """The pedestal and droop benches on a stand-in at tt, measured as their post scripts measure them."""
    run_case(ROOT / "benches" / "pedestal.sp", TT, CASES / standin, folder / "pedestal")
    run_case(ROOT / "benches" / "droop.sp", TT, CASES / standin, folder / "droop")
    worst, holds = droop.measure(read_wrdata(folder / "droop" / "droop.dat"), TT[1])
    return pedestal.measure_folder(folder / "pedestal", TT[1]), worst, holds


def test_late_step_counts_in_the_pedestal_not_the_droop(tmp_path):
    hand = 1.8 * 2e-15 / 1.002e-12
    print(f"hand figure: 1.8 V x 2 fF / 1.002 pF = {hand * 1e3:.4f} mV, 1 ns into hold")
    found, worst, holds = run_both("hold_edge_step_standin.spice", tmp_path)
    for level, (value, end) in found.items():
        print(f"{level:g} V: pedestal {value * 1e3:+.4f} mV, {end.note()}")
        assert end.ended and 1.0 * NS < end.delay < 1.2 * NS
        assert hand - EDGE_BAND_V - 2e-6 < value < hand + 2e-6
    for hold in holds:
        print(f"droop {hold['droop'] * 1e3:+.4f} mV from {hold['end'].instant / NS:.3f} ns")
    assert worst <= EDGE_BAND_V + 2e-6


def test_steady_leak_counts_in_the_droop_not_the_pedestal(tmp_path):
    rate = 20.8e-9 / 1e-12
    print(f"hand figure: 20.8 nA / 1 pF = {rate * 1e-3:.1f} uV/ns, {rate * 25 * NS * 1e3:.3f} mV over 25 ns")
    found, worst, holds = run_both("hold_edge_leak_standin.spice", tmp_path)
    for level, (value, end) in found.items():
        print(f"{level:g} V: pedestal {value * 1e3:+.4f} mV, {end.note()}")
        assert abs(value) < 1e-6
        assert end.slope == pytest.approx(-rate, rel=1e-3)
    print(f"droop {worst * 1e3:.4f} mV, the row is 0.5 mV")
    assert worst == pytest.approx(rate * 25 * NS, rel=1e-3)
    assert worst > 0.5e-3


def test_edge_curving_at_3_5_ns_prints_both_figures_and_says_so(tmp_path, capsys):
    run_case(ROOT / "benches" / "pedestal.sp", TT, CASES / "hold_edge_curve_standin.spice", tmp_path / "pedestal")
    run_case(ROOT / "benches" / "droop.sp", TT, CASES / "hold_edge_curve_standin.spice", tmp_path / "droop")
    capsys.readouterr()
    assert pedestal.main([str(tmp_path / "pedestal"), "--vdd", "1.8"]) == 0
    assert droop.main([str(tmp_path / "droop" / "droop.dat"), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.count("had not ended 3.5 ns into hold") == 5
    assert "pedestal_mv = " in out and "droop_mv = " in out
