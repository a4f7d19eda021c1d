"""Reading wrdata files"""

import numpy as np
import pytest

from emmfit.bench.waveform import MeasurementError, clock_phases, kept_points, read_wrdata, repeated_note, value_at

NAMES = "time v(clk) v(src) v(vout)\n"


def write(tmp_path, text):
    path = tmp_path / "settling.dat"
    path.write_text(text)
    return path


def test_columns_are_read(tmp_path):
    columns = read_wrdata(write(tmp_path, NAMES + "0 0 0.3 0.3\n\n1e-9 1.8 1.5 0.4\n"))
    assert columns == {"time": [0.0, 1e-9], "v(clk)": [0.0, 1.8], "v(src)": [0.3, 1.5], "v(vout)": [0.3, 0.4]}


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails(tmp_path, value):
    path = write(tmp_path, NAMES + f"0 0 0.3 0.3\n1e-9 0 0.3 {value}\n")
    with pytest.raises(MeasurementError, match=":3: value that is not finite"):
        read_wrdata(path)


@pytest.mark.parametrize("rows", ["", "0 0 0.3 0.3\n"], ids=["header_only", "one_point"])
def test_fewer_than_two_points_fails(tmp_path, rows):
    with pytest.raises(MeasurementError, match="fewer than two points"):
        read_wrdata(write(tmp_path, NAMES + rows))


def test_empty_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="empty file"):
        read_wrdata(write(tmp_path, ""))


@pytest.mark.parametrize("first", ["\n", "time\n"], ids=["blank", "one_name"])
def test_first_line_without_names_fails(tmp_path, first):
    with pytest.raises(MeasurementError, match="no vector names on the first line"):
        read_wrdata(write(tmp_path, first + "0 0.3\n1e-9 0.4\n"))


def test_value_outside_the_record_fails():
    time, values = [0.0, 1e-9, 2e-9], [0.3, 0.9, 1.5]
    assert value_at(time, values, 1.5e-9) == pytest.approx(1.2)
    for at in (-1e-12, 2.001e-9):
        with pytest.raises(MeasurementError, match="lies outside the record"):
            value_at(time, values, at)


def test_clock_phases_start_on_either_edge():
    time = [0, 1, 2, 3, 4, 5, 6, 7, 8]
    clock = [0, 0, 2, 2, 0, 0, 2, 2, 0]
    tracks = clock_phases(time, clock, 2.0, rising=True)
    holds = clock_phases(time, clock, 2.0, rising=False)
    assert tracks == [(1.5, 3.5), (5.5, 7.5)]
    assert holds == [(3.5, 5.5)]


# Repeated time points

def test_repeated_time_keeps_the_later_point(tmp_path):
    rows = "0 0 0.3 0.3\n1e-9 0 0.3 0.5\n1e-9 1.8 0.3 0.4\n2e-9 1.8 1.5 0.6\n"
    columns = read_wrdata(write(tmp_path, NAMES + rows))
    assert columns == {"time": [0.0, 1e-9, 2e-9], "v(clk)": [0.0, 1.8, 1.8], "v(src)": [0.3, 0.3, 1.5],
                       "v(vout)": [0.3, 0.4, 0.6]}
    assert (columns.repeated, columns.dropped) == (1, 1)
    assert repeated_note(columns) == "1 repeated time point at a breakpoint; the later of the two kept"


def test_repeats_at_two_breakpoints(tmp_path):
    rows = "0 0 0.3 0.3\n0 0 0.3 0.2\n1e-9 0 0.3 0.5\n1e-9 1.8 0.3 0.4\n2e-9 1.8 1.5 0.6\n"
    columns = read_wrdata(write(tmp_path, NAMES + rows))
    assert columns["v(vout)"] == [0.2, 0.4, 0.6]
    assert repeated_note(columns) == "2 repeated time points at breakpoints; the later of each kept"


def test_three_points_at_one_time_keep_the_last(tmp_path):
    rows = "0 0 0.3 0.3\n1e-9 0 0.3 0.5\n1e-9 0 0.3 0.7\n1e-9 1.8 0.3 0.4\n2e-9 1.8 1.5 0.6\n"
    columns = read_wrdata(write(tmp_path, NAMES + rows))
    assert columns["time"] == [0.0, 1e-9, 2e-9]
    assert columns["v(vout)"] == [0.3, 0.4, 0.6]
    assert (columns.repeated, columns.dropped) == (1, 2)
    assert repeated_note(columns) == "1 repeated time point at a breakpoint, with 3 points at it; the last kept"

    # Add a pair at 2 ns to the three points at 1 ns
    columns = read_wrdata(write(tmp_path, NAMES + rows + "2e-9 1.8 1.5 0.8\n3e-9 0 1.5 0.8\n"))
    assert columns["v(vout)"] == [0.3, 0.4, 0.8, 0.8]
    assert repeated_note(columns) == ("2 repeated time points at breakpoints, with 5 points at them; "
                                      "the last at each kept")


def test_record_without_repeats_has_no_note(tmp_path):
    columns = read_wrdata(write(tmp_path, NAMES + "0 0 0.3 0.3\n1e-9 1.8 1.5 0.4\n"))
    assert (columns.repeated, columns.dropped) == (0, 0)
    assert repeated_note(columns) is None
    assert repeated_note({"time": [0.0, 1e-9]}) is None


@pytest.mark.parametrize("rows, line, later", [
    ("0 0 0.3 0.3\n1e-9 0 0.3 0.3\n\n0.999999e-9 0 0.3 0.3\n2e-9 0 0.3 0.3\n", 5, "9.99999e-10"),
    ("0 0 0.3 0.3\n1e-9 0 0.3 0.3\n1e-9 0 0.3 0.3\n0.5e-9 0 0.3 0.3\n2e-9 0 0.3 0.3\n", 5, "5e-10"),
], ids=["just_back", "back_after_a_repeat"])
def test_time_that_goes_back_fails(tmp_path, rows, line, later):
    with pytest.raises(MeasurementError, match=rf"settling.dat:{line}: time goes back from 1e-09 s to {later} s"):
        read_wrdata(write(tmp_path, NAMES + rows))


def test_two_points_at_one_time_fail(tmp_path):
    with pytest.raises(MeasurementError, match="fewer than two points at distinct times"):
        read_wrdata(write(tmp_path, NAMES + "1e-9 0 0.3 0.3\n1e-9 0 0.3 0.4\n"))


@pytest.mark.parametrize("last, message", [("2e-9 0 0.3 abc\n", ":5: not a number"),
                                           ("2e-9 0 0.3\n", ":5: 3 fields where 4 were named")],
                         ids=["garbled", "truncated"])
def test_garbled_record_with_a_repeat_fails(tmp_path, last, message):
    rows = "0 0 0.3 0.3\n1e-9 0 0.3 0.3\n1e-9 0 0.3 0.4\n" + last
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(write(tmp_path, NAMES + rows))


def test_kept_points_of_an_array():
    kept = kept_points(np.array([0.0, 1e-9, 1e-9, 2e-9]), "run.raw")
    assert (kept.indices, kept.repeated, kept.dropped) == ([0, 2, 3], 1, 1)
    with pytest.raises(MeasurementError, match="run.raw: point 4: time goes back"):
        kept_points(np.array([0.0, 1e-9, 1e-9, 0.5e-9]), "run.raw")
    with pytest.raises(MeasurementError, match="run.raw: point 2: time that is not finite"):
        kept_points(np.array([0.0, np.nan, 1e-9]), "run.raw")
