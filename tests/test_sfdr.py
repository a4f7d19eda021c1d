"""SFDR measurement"""

import cmath
import math
import re
from pathlib import Path

import pytest

from emmfit.bench import sfdr
from emmfit.bench.sfdr import harmonic_of, held_samples, read_setup, sample_edges, spectrum
from emmfit.bench.waveform import MeasurementError, read_wrdata
from emmfit.ngspice import run_batch
from emmfit.review import run_case

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "sfdr_resistor_standin.spice"
TT = ("tt", 1.8, 27, "nom", "nom")
VDD = 1.8
FS = 20e6
PERIOD = 1 / FS
FIN = 9.6875e6
SKIP = 4
LEAD = 0.5e-9
SLOPE = 0.5e9
CURRENT = 100e-6
CURRENT_SLOPE = 20.0


def tone(samples, fundamental, harmonics=(), offset=0.0):
    """A sampled 1.2 Vpp sine at bin fundamental + offset, with (order, dBc) harmonics."""
    values = []
    for m in range(samples):
        value = 0.9 + 0.6 * math.sin(2 * math.pi * (fundamental + offset) * m / samples + 0.3)
        for order, level in harmonics:
            value += 0.6 * 10 ** (level / 20) * math.sin(2 * math.pi * order * fundamental * m / samples + 0.7 * order)
        values.append(value)
    return values


def record(held, skip=SKIP, edges=None, period=PERIOD):
    """Clock, vout and supply current of the bench, with held[m] at 0.5 ns before edge skip + 1 + m.

    vout ramps through each sample instant and is 0 V elsewhere, so an instant that is off
    by 0.1 ns reads 50 mV away and a skipped period reads 0 V.
    """
    edges = skip + len(held) + 1 if edges is None else edges
    points = {0.0: (0.0, 0.0)}
    for index in range(edges):
        start = 5e-9 + index * period
        points[start] = (0.0, 0.0)
        points[start + 0.1e-9] = (VDD, 0.0)
        points[start + 25e-9] = (VDD, 0.0)
        points[start + 25.1e-9] = (0.0, 0.0)
        sample = index - skip
        if 0 <= sample < len(held) and index + 1 < edges:
            instant = start + period + 0.05e-9 - LEAD
            for shift in (-0.2e-9, 0.0, 0.2e-9):
                points[instant + shift] = (0.0, held[sample] + SLOPE * shift)
    end = 5e-9 + (edges - 1) * period + 1e-9
    points[end] = (0.0, 0.0)
    time = sorted(t for t in points if t <= end)
    return {
        "time": time,
        "v(clk)": [points[t][0] for t in time],
        "v(vout)": [points[t][1] for t in time],
        "i(Vdd)": [-(CURRENT + CURRENT_SLOPE * t) for t in time],
    }


def write_record(folder, columns, samples, skip=SKIP, fin=FIN):
    data, log = folder / "sfdr.dat", folder / "run.log"
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    data.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.15e}" for value in row) for row in rows) + "\n")
    log.write_text(f"Circuit: sfdr bench\nsfdr_setup samples {samples} skip {skip} fin {fin:g} fs {FS:g}\nNo. of Data Rows : 1\n")
    return data, log


def run_main(data, log, capsys):
    status = sfdr.main([str(data), "--log", str(log), "--vdd", str(VDD)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, captured.err


def dft(values, index):
    samples = len(values)
    return abs(sum(value * cmath.exp(-2j * math.pi * index * m / samples) for m, value in enumerate(values)))


def neighbour_db(offset, samples=64, fundamental=31):
    values = tone(samples, fundamental, offset=offset)
    peak = dft(values, fundamental)
    return 20 * math.log10(max(dft(values, fundamental - 1), dft(values, fundamental + 1)) / peak)


def offset_for(level):
    """Bin offset whose larger neighbour sits at level dBc, by bisection."""
    low, high = 0.0, 0.05
    for _ in range(60):
        middle = (low + high) / 2
        if neighbour_db(middle) < level:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# Spectrum of held samples

@pytest.mark.parametrize("samples, fundamental, spur_bin", [(64, 31, 2), (512, 248, 16)])
def test_second_harmonic(samples, fundamental, spur_bin):
    result = spectrum(tone(samples, fundamental, [(2, -65)]), FIN, FS)
    print(f"{samples} samples: {result}")
    assert result["fundamental_bin"] == fundamental
    assert result["sfdr_db"] == pytest.approx(65, abs=0.5)
    assert (result["spur_bin"], result["spur_harmonic"]) == (spur_bin, 2)


@pytest.mark.parametrize("harmonics, spur_bin, order", [
    ([(2, -65), (3, -70)], 2, 2),
    ([(2, -70), (3, -65)], 29, 3),
], ids=["second_larger", "third_larger"])
def test_larger_spur_is_picked(harmonics, spur_bin, order):
    result = spectrum(tone(64, 31, harmonics), FIN, FS)
    assert result["sfdr_db"] == pytest.approx(65, abs=0.5)
    assert (result["spur_bin"], result["spur_harmonic"]) == (spur_bin, order)


@pytest.mark.parametrize("harmonics", [[(2, -65), (3, -65)], [(3, -65), (2, -65)]], ids=["second_first", "third_first"])
def test_equal_spurs_take_the_lower_bin(harmonics):
    result = spectrum(tone(64, 31, harmonics), FIN, FS)
    assert (result["spur_bin"], result["spur_harmonic"]) == (2, 2)


@pytest.mark.parametrize("level, passes", [(-39.9, False), (-40.1, True)])
def test_fundamental_in_one_bin(level, passes):
    offset = offset_for(level)
    print(f"offset {offset:.5f} bin puts the larger neighbour at {neighbour_db(offset):.3f} dBc")
    values = tone(64, 31, offset=offset)
    if passes:
        assert spectrum(values, FIN, FS)["fundamental_bin"] == 31
    else:
        with pytest.raises(MeasurementError, match="beside the fundamental .* not in one bin"):
            spectrum(values, FIN, FS)


def test_largest_bin_must_be_the_fundamental():
    with pytest.raises(MeasurementError, match="largest bin is 2, not the fundamental's bin 31"):
        spectrum(tone(64, 31, [(2, 3)]), FIN, FS)


def test_incoherent_input_fails():
    with pytest.raises(MeasurementError, match="31.500000 is not a whole bin"):
        spectrum(tone(64, 31), 31.5 * FS / 64, FS)


def test_all_zero_spurs_fail():
    with pytest.raises(MeasurementError, match="exactly zero"):
        spectrum([1.0, 0.0, -1.0, 0.0], FS / 4, FS)


def test_harmonic_names():
    assert harmonic_of(2, 31, 64) == 2
    assert harmonic_of(29, 31, 64) == 3
    assert harmonic_of(16, 248, 512) == 2
    assert harmonic_of(3, 8, 64) == 0


# Sample instants and supply current of a record

def test_held_samples_are_read_before_the_edges():
    held = tone(64, 31, [(2, -65)])
    columns = record(held)
    edges = sample_edges(columns["time"], columns["v(clk)"], VDD, 64, SKIP, FS)
    assert edges[0] == pytest.approx(5.05e-9 + SKIP * PERIOD, abs=1e-15)
    assert list(held_samples(columns["time"], columns["v(vout)"], edges)) == pytest.approx(held, abs=1e-9)


@pytest.mark.parametrize("samples, fundamental, spur_bin", [(64, 31, 2), (512, 248, 16)])
def test_command_prints_figures(tmp_path, capsys, samples, fundamental, spur_bin):
    data, log = write_record(tmp_path, record(tone(samples, fundamental, [(2, -65)])), samples)
    status, figures, _ = run_main(data, log, capsys)
    assert status == 0
    assert figures["sfdr_db"] == pytest.approx(65, abs=0.5)
    assert (figures["spur_bin"], figures["spur_harmonic"]) == (spur_bin, 2)

    # Mean of a linear current over edges SKIP to SKIP + samples
    middle = 5.05e-9 + (SKIP + samples / 2) * PERIOD
    expected = (CURRENT + CURRENT_SLOPE * middle) * 1e6
    print(f"expect {expected:.6f} uA")
    assert figures["avg_current_ua"] == pytest.approx(expected, rel=1e-7)


def test_lower_case_current_is_read(tmp_path, capsys):
    columns = record(tone(64, 31, [(2, -65)]))
    columns["i(vdd)"] = columns.pop("i(Vdd)")
    status, figures, _ = run_main(*write_record(tmp_path, columns, 64), capsys)
    assert status == 0 and figures["avg_current_ua"] > 0


def test_record_one_edge_short_fails(tmp_path, capsys):
    held = tone(64, 31, [(2, -65)])
    data, log = write_record(tmp_path, record(held, edges=SKIP + 64), 64)
    status, _, error = run_main(data, log, capsys)
    assert status == 2 and "68 rising clock edges where 69 are needed" in error


@pytest.mark.parametrize("error_s, passes", [(0.9e-12, True), (1.1e-12, False), (-1.1e-12, False)])
def test_clock_period(tmp_path, capsys, error_s, passes):
    data, log = write_record(tmp_path, record(tone(64, 31, [(2, -65)]), period=PERIOD + error_s), 64)
    status, _, error = run_main(data, log, capsys)
    if passes:
        assert status == 0
    else:
        assert status == 2 and "is not 1/fs = 50.0000 ns" in error


def test_missing_vector_fails(tmp_path, capsys):
    columns = record(tone(64, 31))
    del columns["v(vout)"]
    status, _, error = run_main(*write_record(tmp_path, columns, 64), capsys)
    assert status == 2 and "vector v(vout) is missing" in error


# Repeated time points

def repeat(columns, at, **earlier):
    """The record with a second point at the time nearest at, put before it, its vectors overridden by earlier."""
    index = min(range(len(columns["time"])), key=lambda point: abs(columns["time"][point] - at))
    for name, values in columns.items():
        values.insert(index, earlier.get(name, values[index]))
    return columns


def test_repeated_points_keep_the_later(tmp_path, capsys):
    held = tone(64, 31, [(2, -65)])
    plain = run_main(*write_record(tmp_path, record(held), 64), capsys)[1]

    # Repeat a rising clock edge, as ngspice does at a breakpoint, and a sample instant with a wrong earlier vout
    columns = record(held)
    edge = 5e-9 + (SKIP + 10) * PERIOD + 0.1e-9
    instant = 5e-9 + (SKIP + 11) * PERIOD + 0.05e-9 - LEAD
    repeat(columns, edge)
    repeat(columns, instant, **{"v(vout)": 0.0})
    data, log = write_record(tmp_path, columns, 64)
    status = sfdr.main([str(data), "--log", str(log), "--vdd", str(VDD)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert "2 repeated time points at breakpoints; the later of each kept" in printed.splitlines()
    assert f"sfdr_db = {plain['sfdr_db']:.3f}" in printed
    assert f"avg_current_ua = {plain['avg_current_ua']:.4f}" in printed


def test_record_without_repeats_prints_no_note(tmp_path, capsys):
    data, log = write_record(tmp_path, record(tone(64, 31, [(2, -65)])), 64)
    assert sfdr.main([str(data), "--log", str(log), "--vdd", str(VDD)]) == 0
    assert "repeated" not in capsys.readouterr().out


# Inputs that are missing or garbled

def test_run_folder_comes_from_the_environment(tmp_path, capsys, monkeypatch):
    write_record(tmp_path, record(tone(64, 31, [(2, -65)])), 64)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert sfdr.main([]) == 0
    assert "sfdr_db = 65.000" in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_VDD")
    assert sfdr.main([]) == 2
    assert capsys.readouterr().err == "sfdr: error: SIGNOFF_VDD is not set\n"


def test_setup_line_is_read():
    setup = read_setup("noise\nsfdr_setup samples 512 skip 4 fin 9.6875e6 fs 20e6\n")
    assert setup == {"samples": 512, "skip": 4, "fin": 9.6875e6, "fs": 20e6}


@pytest.mark.parametrize("text, message", [
    ("sfdr_setup samples 64 skip 4 fin 9.6875e6\n", "unreadable line"),
    ("sfdr_setup samples 64.5 skip 4 fin 9.6875e6 fs 20e6\n", "must be whole"),
    ("sfdr_setup samples 64 skip 4 fin 9.6875e6 fs 20e6\n" * 2, "2 sfdr_setup lines"),
], ids=["short", "fractional_samples", "twice"])
def test_garbled_setup_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_setup(text)


def garble(data, log, fault):
    if fault == "missing_data":
        data.unlink()
    elif fault == "missing_log":
        log.unlink()
    elif fault == "no_setup_line":
        log.write_text("Circuit: sfdr bench\n")
    elif fault == "garbled_setup":
        log.write_text("sfdr_setup samples 64 skip 4 fin 9.68.75e6 fs 20e6\n")
    elif fault == "truncated_record":
        lines = data.read_text().splitlines()
        kept = len(lines) // 2
        data.write_text("\n".join(lines[:kept] + [" ".join(lines[kept].split()[:2])]) + "\n")
    elif fault == "garbled_number":
        lines = data.read_text().splitlines()
        lines[40] = lines[40].replace("e-", "x-", 1)
        data.write_text("\n".join(lines) + "\n")
    elif fault == "time_goes_back":
        lines = data.read_text().splitlines()
        lines[39], lines[40] = lines[40], lines[39]
        data.write_text("\n".join(lines) + "\n")
    elif fault == "garbled_repeat":
        lines = data.read_text().splitlines()
        lines[40:40] = [lines[39].replace("e-", "x-", 1)]
        data.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("fault, message", [
    ("missing_data", "sfdr.dat: file not found"),
    ("missing_log", "run.log: file not found"),
    ("no_setup_line", "run.log: no sfdr_setup line"),
    ("garbled_setup", "run.log: unreadable line"),
    ("truncated_record", r"sfdr.dat:\d+: 2 fields where 4 were named"),
    ("garbled_number", "sfdr.dat:41: not a number"),
    ("time_goes_back", "sfdr.dat:41: time goes back"),
    ("garbled_repeat", "sfdr.dat:41: not a number"),
])
def test_bad_input_fails(tmp_path, capsys, fault, message):
    data, log = write_record(tmp_path, record(tone(64, 31, [(2, -65)])), 64)
    garble(data, log, fault)
    status, figures, error = run_main(data, log, capsys)
    assert status == 2 and not figures
    assert len(error.splitlines()) == 1 and error.startswith("sfdr: error: ")
    assert re.search(message, error)


# The bench deck on a resistor stand-in

def test_standin_current_against_hand_figure(tmp_path, capsys):
    folder = tmp_path / "run"
    run_case(ROOT / "benches" / "sfdr.sp", TT, STANDIN, folder)
    status, figures, _ = run_main(folder / "sfdr.dat", folder / "run.log", capsys)
    assert status == 0
    print(f"expect 1.8 V / 18 kohm = 100 uA, got {figures['avg_current_ua']:.4f} uA")
    assert figures["avg_current_ua"] == pytest.approx(1.8 / 18e3 * 1e6, rel=0.005)
    assert figures["sfdr_db"] > 100


# ngspice's own FFT of the same held samples

def test_sfdr_against_ngspice_fft(tmp_path, capsys):
    held = tone(64, 31, [(2, -65), (3, -72)])
    status, figures, _ = run_main(*write_record(tmp_path, record(held), 64), capsys)
    assert status == 0

    # Step a PWL source through the samples, one a sample period, and take ngspice's FFT
    points = " ".join(f"{index * PERIOD:.6e} {value:.12e}" for index, value in enumerate(held))
    deck = tmp_path / "fft.sp"
    deck.write_text(f"* held samples through ngspice's fft\nVheld held 0 pwl({points})\nRheld held 0 1k\n"
                    f".control\nset num_threads=1\ntran {PERIOD:.6e} {(len(held) - 1) * PERIOD:.6e}\n"
                    "linearize v(held)\nset specwindow=none\nfft v(held)\nlet amplitude = mag(v(held))\n"
                    "set wr_singlescale\nset wr_vecnames\nwrdata spectrum.dat amplitude\n.endc\n.end\n")
    run_batch(tmp_path, deck.name, 120)
    amplitude = read_wrdata(tmp_path / "spectrum.dat")["amplitude"]
    assert len(amplitude) == 33
    others = {index: amplitude[index] for index in range(1, 33) if index != 31}
    spur_bin = max(others, key=others.get)
    ngspice_db = 20 * math.log10(amplitude[31] / others[spur_bin])
    print(f"ngspice: {ngspice_db:.3f} dB at bin {spur_bin}, post script: {figures['sfdr_db']:.3f} dB at bin {figures['spur_bin']:g}")
    assert spur_bin == figures["spur_bin"] == 2
    assert figures["sfdr_db"] == pytest.approx(ngspice_db, abs=0.5)
