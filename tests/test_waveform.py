"""Reading wrdata files"""

import pytest

from emmfit.bench.waveform import MeasurementError, clock_phases, read_wrdata, value_at

NAMES = "time v(clk) v(src) v(vout)\n"


def write(tmp_path, text):
    path = tmp_path / "settling.dat"
    path.write_text(text)
    return path


def test_columns_are_read(tmp_path):
    columns = read_wrdata(write(tmp_path, NAMES + "0 0 0.3 0.3\n\n1e-9 1.8 1.5 0.4\n"))
    assert columns == {"time": [0.0, 1e-9], "v(clk)": [0.0, 1.8], "v(src)": [0.3, 1.5], "v(vout)": [0.3, 0.4]}


@pytest.mark.parametrize("third", ["1e-9", "0.5e-9"], ids=["equal", "decreasing"])
def test_time_that_does_not_increase_fails(tmp_path, third):
    path = write(tmp_path, NAMES + f"0 0 0.3 0.3\n1e-9 0 0.3 0.3\n{third} 0 0.3 0.3\n2e-9 0 0.3 0.3\n")
    with pytest.raises(MeasurementError, match="time does not increase"):
        read_wrdata(path)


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
