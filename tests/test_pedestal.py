"""Pedestal at the end of the hold edge"""

import math
from pathlib import Path

import pytest

from emmfit.bench import pedestal
from emmfit.bench.pedestal import LEVELS, measure, measure_folder, read_steps, record_name, worst
from emmfit.bench.waveform import EDGE_BAND_V, MeasurementError
from emmfit.review import run_case

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pedestal.sp"
STANDIN = ROOT / "tests" / "cases" / "hold_edge_step_standin.spice"
TT = ("tt", 1.8, 27, "nom", "nom")
VDD = 1.8
NS = 1e-9
GRID_S = 20e-12

LOG = "input 0.3 V: hold edge\npedestal_at 0.3 -0.50\npedestal_at 0.9 -1.25\npedestal_at 1.5 {top}\n"


def bench_record(step, at=1 * NS, level=0.9):
    """The deck's record from 75 to 86 ns: the clock falls at 80.05 ns and vout steps at this time after it."""
    count = round(11 * NS / GRID_S)
    time = [75 * NS + index * GRID_S for index in range(count + 1)]
    clock = [VDD if t <= 80 * NS else max(0.0, VDD * (80.1 * NS - t) / (0.1 * NS)) for t in time]
    vout = [level + (step if t > 80.05 * NS + at + 0.1 * NS else 0.0) for t in time]
    return {"time": time, "v(clk)": clock, "v(vout)": vout}


def write_record(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def write_folder(folder, steps):
    folder.mkdir(exist_ok=True)
    for level, step in zip(LEVELS, steps):
        write_record(folder / record_name(level), bench_record(step, level=level))
    return folder


@pytest.mark.parametrize("step", [1.5e-3, -1.5e-3], ids=["up", "down"])
def test_step_keeps_its_sign(step):
    value, end = measure(bench_record(step), VDD)
    # A jump between two points enters the band at the interpolated point 20 uV short of it
    print(f"step {step * 1e3:+.1f} mV at 1 ns: pedestal {value * 1e3:+.4f} mV, {end.note()}")
    assert value == pytest.approx(step - math.copysign(EDGE_BAND_V, step), abs=1e-12)
    assert end.ended and end.delay == pytest.approx(1.1 * NS, abs=GRID_S)


def test_step_after_3_5_ns_is_not_the_pedestal():
    value, end = measure(bench_record(1.5e-3, at=4 * NS), VDD)
    print(end.note())
    assert not end.ended and value == 0.0


def test_record_with_no_falling_edge_fails():
    columns = bench_record(1e-3)
    columns["v(clk)"] = [VDD] * len(columns["time"])
    with pytest.raises(MeasurementError, match="no falling clock edge"):
        measure(columns, VDD)


def test_missing_vector_fails():
    columns = bench_record(1e-3)
    del columns["v(vout)"]
    with pytest.raises(MeasurementError, match=r"v\(vout\) is missing"):
        measure(columns, VDD)


def test_worst_magnitude_negative_first():
    assert worst(read_steps(LOG.format(top="1.10"), "post.log")) == (0.9, -1.25)


def test_worst_magnitude_positive_last():
    assert worst(read_steps(LOG.format(top="1.30"), "post.log")) == (1.5, 1.30)


def test_worst_tie_takes_lowest_level():
    assert worst({0.3: 2.0, 0.9: -2.0, 1.5: 1.0}) == (0.3, 2.0)
    assert worst({0.3: -2.0, 0.9: 2.0, 1.5: 1.0}) == (0.3, -2.0)


def test_levels_are_the_ends_and_middle():
    assert LEVELS == (0.3, 0.9, 1.5)


@pytest.mark.parametrize("absent", LEVELS)
def test_each_level_is_required(absent):
    log = "".join(f"pedestal_at {level:g} -0.5\n" for level in LEVELS if level != absent)
    with pytest.raises(MeasurementError, match=f"no pedestal at {absent:g} V"):
        read_steps(log, "post.log")


@pytest.mark.parametrize("text, message", [("-1.2e", "unreadable line"), ("nan", "not a finite number"),
                                           ("-inf", "not a finite number")])
def test_garbled_step_line_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_steps(LOG.format(top=text), "post.log")


def test_step_given_twice_fails():
    with pytest.raises(MeasurementError, match="given twice"):
        read_steps(LOG.format(top="1.0") + "pedestal_at 0.3 -0.4\n", "post.log")


def test_deck_writes_a_record_for_each_level():
    text = DECK.read_text()
    loops = [line.split()[2:] for line in text.splitlines() if line.split()[:2] == ["foreach", "input"]]
    print(f"{DECK.name}: foreach input {loops}")
    assert len(loops) == 1 and tuple(float(level) for level in loops[0]) == LEVELS
    assert "wrdata pedestal_{$input}.dat v(clk) v(vout)" in text
    assert [record_name(level) for level in LEVELS] == ["pedestal_0.3.dat", "pedestal_0.9.dat", "pedestal_1.5.dat"]


def test_command_prints_each_level_and_the_magnitude(tmp_path, capsys):
    folder = write_folder(tmp_path / "run", (0.5e-3, -3.01e-3, 1e-3))
    assert pedestal.main([str(folder), "--vdd", "1.8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert read_steps("\n".join(lines), "out") == pytest.approx({0.3: 0.48, 0.9: -2.99, 1.5: 0.98}, abs=1e-9)
    assert sum("ends 1.1" in line and "ns into hold" in line for line in lines) == 3
    assert lines[-2:] == ["worst pedestal at 0.9 V", "pedestal_mv = 2.9900"]


def test_missing_record_fails(tmp_path, capsys):
    folder = write_folder(tmp_path / "run", (0.5e-3, -1e-3, 1e-3))
    (folder / "pedestal_1.5.dat").unlink()
    assert pedestal.main([str(folder), "--vdd", "1.8"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "pedestal_1.5.dat: file not found" in err


def test_garbled_record_fails(tmp_path, capsys):
    folder = write_folder(tmp_path / "run", (0.5e-3, -1e-3, 1e-3))
    path = folder / "pedestal_0.9.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert pedestal.main([str(folder), "--vdd", "1.8"]) == 2
    assert "pedestal_0.9.dat:41: not a number" in capsys.readouterr().err


def test_record_cut_before_5_ns_into_hold_fails(tmp_path, capsys):
    folder = write_folder(tmp_path / "run", (0.5e-3, -1e-3, 1e-3))
    columns = bench_record(1e-3, level=0.3)
    kept = sum(t < 84 * NS for t in columns["time"])
    write_record(folder / "pedestal_0.3.dat", {name: values[:kept] for name, values in columns.items()})
    assert pedestal.main([str(folder), "--vdd", "1.8"]) == 2
    assert "pedestal_0.3.dat: the record ends at" in capsys.readouterr().err


def test_unset_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pedestal.main(["--vdd", "1.8"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("kick, sign", [("vdd late", 1), ("late vss", -1)], ids=["inverted_clock_up", "clock_down"])
def test_step_sign_of_each_level_on_a_standin(tmp_path, kick, sign):
    # The stand-in couples 2 fF from a copy of the clock, delayed 1 ns, onto 1 pF
    hand = sign * 1.8 * 2e-15 / 1.002e-12
    standin = tmp_path / "standin.spice"
    standin.write_text(STANDIN.read_text().replace("Ekick kick vss vdd late 1", f"Ekick kick vss {kick} 1"))
    run_case(DECK, TT, standin, tmp_path / "run")
    for level, (value, end) in measure_folder(tmp_path / "run", VDD).items():
        print(f"{level:g} V: {value * 1e3:+.4f} mV against {hand * 1e3:+.4f} mV by hand, {end.note()}")
        assert value * sign > 0
        assert abs(value - hand) < EDGE_BAND_V + 2e-6


def test_repeated_time_point_keeps_the_later_and_says_so(tmp_path, capsys):
    folder = write_folder(tmp_path / "run", (0.5e-3, -1e-3, 1e-3))
    assert pedestal.main([str(folder), "--vdd", "1.8"]) == 0
    plain = capsys.readouterr().out
    path = folder / "pedestal_0.9.dat"
    lines = path.read_text().splitlines()
    lines.insert(250, lines[250])
    path.write_text("\n".join(lines) + "\n")
    assert pedestal.main([str(folder), "--vdd", "1.8"]) == 0
    repeated = capsys.readouterr().out
    print(repeated)
    assert repeated.splitlines()[0] == "pedestal_0.9.dat: 1 repeated time point at a breakpoint; the later of the two kept"
    assert repeated.splitlines()[1:] == plain.splitlines()


def test_time_that_goes_back_fails(tmp_path, capsys):
    folder = write_folder(tmp_path / "run", (0.5e-3, -1e-3, 1e-3))
    path = folder / "pedestal_0.3.dat"
    lines = path.read_text().splitlines()
    lines[250], lines[251] = lines[251], lines[250]
    path.write_text("\n".join(lines) + "\n")
    assert pedestal.main([str(folder), "--vdd", "1.8"]) == 2
    assert "pedestal_0.3.dat:252: time goes back" in capsys.readouterr().err
