"""Raw file reader"""

import re
import subprocess

import numpy as np
import pytest

from emmfit.lut.raw import RawError, read_raw

DIVIDER = """\
* Resistor divider for the raw reader
V1 in 0 0
R1 in out 1k
R2 out 0 3k
.control
set filetype=binary
dc V1 0 2 0.5
write divider.raw
.endc
.end
"""


def raw_header(names, points, flags="real", count=None):
    lines = [
        "Title: * raw reader test",
        "Date: Thu Jan  1 00:00:01  1970",
        "Plotname: DC transfer characteristic",
        f"Flags: {flags}",
        f"No. Variables: {len(names) if count is None else count}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{'current' if name.lower().startswith('i(') else 'voltage'}" for index, name in enumerate(names)]
    return "\n".join(lines) + "\nBinary:\n"


def write_raw(path, vectors, header=None, extra=b"", cut=0):
    """A binary raw file of one real plot, the values point after point."""
    names = list(vectors)
    values = np.column_stack([np.asarray(vectors[name], dtype=np.float64) for name in names])
    text = raw_header(names, len(values)) if header is None else header
    body = values.astype("<f8").tobytes() + extra
    path.write_bytes(text.encode("ascii") + body[:len(body) - cut])
    return path


def sample():
    return {"V(In)": [0.0, 0.5, 1.0], "v(out)": [0.0, 0.375, 0.75], "I(V1)": [0.0, -1.25e-4, -2.5e-4]}


def raw_failure(path, words):
    with pytest.raises(RawError) as caught:
        read_raw(path)
    message = str(caught.value)
    assert str(path) in message
    assert re.search(words, message), message
    return message


# Hand-written files

def test_vectors_come_back_by_lower_case_name(tmp_path):
    path = write_raw(tmp_path / "sample.raw", sample())
    data = read_raw(path)
    assert sorted(data) == ["i(v1)", "v(in)", "v(out)"]
    for name, values in sample().items():
        assert data[name.lower()].dtype == np.float64
        np.testing.assert_array_equal(data[name.lower()], values)


def test_one_point_one_variable(tmp_path):
    data = read_raw(write_raw(tmp_path / "one.raw", {"v(a)": [1.5]}))
    np.testing.assert_array_equal(data["v(a)"], [1.5])


def test_values_follow_point_after_point(tmp_path):
    path = tmp_path / "order.raw"
    path.write_bytes(raw_header(["a", "b"], 3).encode("ascii") + np.arange(6.0).astype("<f8").tobytes())
    data = read_raw(path)
    np.testing.assert_array_equal(data["a"], [0.0, 2.0, 4.0])
    np.testing.assert_array_equal(data["b"], [1.0, 3.0, 5.0])


def test_flags_with_more_words_than_real(tmp_path):
    path = write_raw(tmp_path / "padded.raw", sample(), header=raw_header(list(sample()), 3, flags="real padded"))
    assert sorted(read_raw(path)) == ["i(v1)", "v(in)", "v(out)"]


# File written by ngspice

def test_ngspice_divider(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    result = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    data = read_raw(tmp_path / "divider.raw")
    sweep = np.array([0.0, 0.5, 1.0, 1.5, 2.0])
    np.testing.assert_allclose(data["v(in)"], sweep, rtol=0, atol=1e-12)
    np.testing.assert_allclose(data["v(out)"], 0.75 * sweep, rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(data["i(v1)"], -sweep / 4e3, rtol=1e-9, atol=1e-15)


# Files that must fail

def test_missing_file(tmp_path):
    raw_failure(tmp_path / "absent.raw", "can't read")


def test_no_binary_section(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text(raw_header(list(sample()), 3).replace("Binary:", "Values:") + "0\t0\n")
    raw_failure(path, "no binary section")


@pytest.mark.parametrize("cut", [1, 3, 8])
def test_file_cut_short(tmp_path, cut):
    raw_failure(write_raw(tmp_path / "short.raw", sample(), cut=cut), "bytes of data")


@pytest.mark.parametrize("extra", [b"\0", np.zeros(1).tobytes(), np.zeros(3).tobytes()])
def test_extra_bytes(tmp_path, extra):
    raw_failure(write_raw(tmp_path / "long.raw", sample(), extra=extra), "bytes of data")


@pytest.mark.parametrize("line, replacement, words", [
    ("No. Points: 3", "No. Points: abc", "No. Points"),
    ("No. Points: 3", "No. Points: 0", "No. Points"),
    ("No. Variables: 3", "No. Variables: 3.0", "No. Variables"),
    ("No. Variables: 3", "No. Variables:", "No. Variables"),
    ("Flags: real", "Flags: real\nFlags: real", "'Flags' lines"),
    ("Flags: real\n", "", "'Flags' lines"),
    ("Variables:\n", "", "no list of variables"),
    ("\t1\tv(out)\tvoltage", "\t2\tv(out)\tvoltage", "variable line 1"),
    ("\t1\tv(out)\tvoltage", "\t1\tv(out)", "variable line 1"),
])
def test_garbled_header_line(tmp_path, line, replacement, words):
    header = raw_header(list(sample()), 3)
    assert line in header
    path = write_raw(tmp_path / "garbled.raw", sample(), header=header.replace(line, replacement, 1))
    raw_failure(path, words)


def test_header_not_text(tmp_path):
    header = raw_header(list(sample()), 3).replace("raw reader test", "raw reader test \xb0C")
    path = tmp_path / "latin.raw"
    path.write_bytes(header.encode("latin-1") + np.zeros(9).tobytes())
    raw_failure(path, "not text")


def test_more_variables_counted_than_listed(tmp_path):
    vectors = sample()
    header = raw_header(list(vectors)[:2], 3, count=3)
    raw_failure(write_raw(tmp_path / "count.raw", vectors, header=header), "lists 2 variables, its header says 3")


def test_fewer_variables_counted_than_listed(tmp_path):
    vectors = {"v(a)": [0.0, 2.0], "v(b)": [1.0, 3.0]}
    header = raw_header(["v(a)", "v(b)", "v(c)"], 2, count=2)
    raw_failure(write_raw(tmp_path / "count.raw", vectors, header=header), "variables")


@pytest.mark.parametrize("names", [["v(a)", "v(b)", "v(a)"], ["v(a)", "v(b)", "V(A)"]])
def test_repeated_variable_name(tmp_path, names):
    header = raw_header(names, 3)
    raw_failure(write_raw(tmp_path / "repeat.raw", sample(), header=header), "2 distinct variables")


def test_complex_flags(tmp_path):
    header = raw_header(list(sample()), 3, flags="complex")
    raw_failure(write_raw(tmp_path / "complex.raw", sample(), header=header), "complex, not real")
