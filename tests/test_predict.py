"""Predict bench"""

import math
import re
import tomllib
from pathlib import Path

import pytest

from emmfit.bench import predict, ron
from emmfit.bench.predict import (FIGURES, MeasurementError, PredictionError, Predicted, Simulated, check_current,
                                  compare, deck, figures, least, read_points, read_prediction, report, worst)
from emmfit.corners import header
from emmfit.design import load_chip, load_design
from emmfit.extraction import read_extracted
from emmfit.lut.sweep import Corner
from emmfit.netlist import finger_line
from fresh_points import table

CASES = Path(__file__).resolve().parent / "cases"
GRID = CASES / "predict_grid.toml"
CELL = ".subckt track_hold vin vout clk vdd vss\n.ends\n"
FIGURE_LINE = re.compile(r"^(\S+)\s*=\s*(\S+)$")
WHOLE_RUN_LIMIT = 2.0


def point(name="first", model="nfet_01v8", fingers=1, gm=1e-4, ft=1e9, gm_target=9e-5, ft_target=9e8):
    return Predicted(name, model, 1.0, 2.0, fingers, 1e-5, 0.9, 0.0, gm_target, ft_target, gm, ft)


def simulated(gm=1e-4, ft=1e9, current=1e-5, vgs=0.8):
    return Simulated(vgs=vgs, current=current, gm=gm, cgg=gm / (2 * math.pi * ft))


def printed_figures(lines):
    found = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            assert match.group(1) not in found, f"{match.group(1)} printed twice"
            found[match.group(1)] = float(match.group(2))
    return found


def edited(text, old, new):
    assert old in text, f"{old!r} not in the case file"
    return text.replace(old, new, 1)


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """A run folder, a tt header, a dummy cell netlist and the sign-off environment."""
    folder = tmp_path / "run"
    folder.mkdir()
    header_path = tmp_path / "header.spice"
    header_path.write_text(header("tt", 1.8, 27))
    netlist_path = tmp_path / "track_hold.spice"
    netlist_path.write_text(CELL)
    settings = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header_path), "SIGNOFF_NETLIST": str(netlist_path),
                "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                "SIGNOFF_SEED": ""}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    return settings


# Worst and least picks

def test_worst_takes_the_greatest_in_either_order():
    pairs = [("first", 1.5), ("second", 4.0)]
    assert worst(pairs) == ("second", 4.0)
    assert worst(pairs[::-1]) == ("second", 4.0)


def test_least_takes_the_least_in_either_order():
    pairs = [("first", -0.5), ("second", 3.0)]
    assert least(pairs) == ("first", -0.5)
    assert least(pairs[::-1]) == ("first", -0.5)


def test_tie_goes_to_the_first_device():
    assert worst([("first", 2.0), ("second", 2.0)]) == ("first", 2.0)
    assert worst([("second", 2.0), ("first", 2.0)]) == ("second", 2.0)
    assert least([("first", 2.0), ("second", 2.0)]) == ("first", 2.0)
    assert least([("second", 2.0), ("first", 2.0)]) == ("second", 2.0)


def test_each_figure_names_its_own_device_in_either_order():
    # first: gm 5 percent high, fT 1 percent low; second: gm 1 percent low, fT 8 percent high
    first = compare(point("first", gm=1.05e-4, ft=0.99e9, gm_target=0.98e-4, ft_target=0.9e9), simulated())
    second = compare(point("second", gm=0.99e-4, ft=1.08e9, gm_target=0.9e-4, ft_target=0.97e9), simulated())
    for rows in ([first, second], [second, first]):
        found = figures(rows)
        print({name: (device, round(value, 4)) for name, (device, value) in found.items()})
        assert found["gm_error_pct"] == ("first", pytest.approx(5.0))
        assert found["ft_error_pct"] == ("second", pytest.approx(8.0))
        assert found["gm_target_margin_pct"] == ("first", pytest.approx(100 * (1e-4 / 0.98e-4 - 1)))
        assert found["ft_target_margin_pct"] == ("second", pytest.approx(100 * (1e9 / 0.97e9 - 1)))


def test_figures_of_two_equal_devices_name_the_first():
    rows = [compare(point(name), simulated(gm=0.95e-4, ft=0.9e9)) for name in ("first", "second")]
    assert all(device == "first" for device, _ in figures(rows).values())


# Figures near the limits

@pytest.mark.parametrize("sign", [1, -1], ids=["predicted high", "predicted low"])
@pytest.mark.parametrize("gm_error, ft_error", [(10.05, 9.95), (9.95, 10.05)])
def test_figures_carry_values_near_the_limits(gm_error, ft_error, sign):
    gm, ft = 1e-4, 1e9
    rows = [
        compare(point("near", gm=gm * (1 + sign * gm_error / 100), ft=ft * (1 + sign * ft_error / 100),
                      gm_target=gm / (1 - 0.0005), ft_target=ft / (1 - 0.0005)), simulated(gm, ft)),
        compare(point("clear", gm=gm, ft=ft, gm_target=0.9 * gm, ft_target=0.9 * ft), simulated(gm, ft)),
    ]
    lines = report(rows)
    print("\n".join(lines))
    found = printed_figures(lines)
    assert list(found) == list(FIGURES)
    assert f"gm_error_pct = {gm_error:.4f}" in lines
    assert f"ft_error_pct = {ft_error:.4f}" in lines
    margin = 100 * ((1 - 0.0005) - 1)
    assert found["gm_target_margin_pct"] == pytest.approx(margin, abs=1e-9)
    assert "gm_target_margin_pct = -0.0500" in lines
    assert "ft_target_margin_pct = -0.0500" in lines
    assert "gm_error_pct comes from near" in lines


def test_device_lines_are_no_figures():
    rows = [compare(point("first", fingers=3), simulated()), compare(point("second", "pfet_01v8"), simulated())]
    lines = report(rows)
    print("\n".join(lines))
    assert [line for line in lines if FIGURE_LINE.match(line)] == lines[-len(FIGURES):]
    assert list(printed_figures(lines)) == list(FIGURES)


# Bias of the driven copy

@pytest.mark.parametrize("deviation", [0.00105, -0.00105])
def test_current_just_off_id_fails(deviation):
    with pytest.raises(MeasurementError, match="off id"):
        check_current(point(), simulated(current=1e-5 * (1 + deviation)))


@pytest.mark.parametrize("deviation", [0.00095, -0.00095])
def test_current_just_inside_passes(deviation):
    assert check_current(point(), simulated(current=1e-5 * (1 + deviation))) == pytest.approx(deviation)


def test_current_of_the_wrong_sign_fails():
    with pytest.raises(MeasurementError, match="off id"):
        check_current(point(), simulated(current=-1e-5))


# Deck

def test_deck_repeats_each_finger_and_adds_no_options():
    devices = [point("first", fingers=3), point("second", "pfet_01v8", fingers=1)]
    text = deck(devices, "/run/header.spice", "/run/track_hold.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert ".include /run/header.spice" in lines and ".include /run/track_hold.spice" in lines
    assert "set num_threads=1" in lines
    assert not [line for line in lines if line.lower().startswith(".option")]
    for index, device in enumerate(devices):
        for role in ("servo", "dut"):
            nodes = ((f"servo{index}", f"gate{index}", "0", f"bulk{index}") if role == "servo"
                     else (f"drain{index}", f"input{index}", "0", f"bulk{index}"))
            fingers = [line for line in lines if line.startswith(f"X{role}{index}_")]
            assert fingers == [finger_line(f"{role}{index}_{finger}", nodes, device.device, 2.0, 1.0)
                               for finger in range(device.fingers)]
            assert all(line.endswith(" m=1") and "nf=1" in line for line in fingers)
    assert "Vbulk1 bulk1 0 dc 0" in lines
    assert "Vdrain1 drain1 0 dc -0.9" in lines
    assert "Iservo1 0 servo1 dc -1e-05" in lines


# Reading what ngspice printed

OUTPUT = ("predict_op 0 0.80053 -3.48446E-05 0.605542\n"
          "predict_op 1 -1.10055 2.21129E-06 1.00464\n"
          "predict_ac 0 -0.000306567 -2.21008E-07\n"
          "predict_ac 1 -2.78153E-05 -3.27044E-08\n")
DEVICES_READ = [point("first"), point("second", "pfet_01v8")]


def test_printed_values_are_read_with_signs_mirrored():
    first, second = read_points(OUTPUT, DEVICES_READ)
    assert first.vgs == pytest.approx(0.80053) and first.current == pytest.approx(3.48446e-5)
    assert second.vgs == pytest.approx(1.10055) and second.current == pytest.approx(2.21129e-6)
    assert second.gm == pytest.approx(2.78153e-5, abs=0)
    assert second.cgg == pytest.approx(3.27044e-8 / (2 * math.pi * 1e6), abs=0)
    assert first.instance == {"vth": pytest.approx(0.605542)}


@pytest.mark.parametrize("old, new, message", [
    ("predict_ac 1 -2.78153E-05 -3.27044E-08\n", "", "second: ngspice printed no predict_ac line"),
    ("predict_op 0 0.80053 -3.48446E-05 0.605542\n", "", "first: ngspice printed no predict_op line"),
    ("-2.78153E-05", "-2.78153E", "unreadable line"),
    ("-2.78153E-05", "nan", "not a finite number"),
    ("0.605542", "", "unreadable line"),
    ("predict_ac 1", "predict_ac 2", "line for no device"),
    ("predict_ac 1 -2.78153E-05", "predict_ac 0 -2.78153E-05", "given twice"),
    ("-0.000306567", "0", "must be positive"),
])
def test_garbled_output_fails(old, new, message):
    with pytest.raises(MeasurementError, match=message):
        read_points(edited(OUTPUT, old, new), DEVICES_READ)


def test_garbled_output_fails_the_bench(signoff, monkeypatch, capsys):
    monkeypatch.setattr(predict, "run_batch", lambda folder, name, timeout: OUTPUT.replace("0.605542", "0.60x"))
    assert predict.main([str(GRID)]) != 0
    assert "unreadable line" in capsys.readouterr().err


def test_copy_off_id_fails_the_bench(signoff, monkeypatch, capsys):
    monkeypatch.setattr(predict, "run_batch", lambda folder, name, timeout: OUTPUT.replace("-3.48446E-05", "-3.4884E-05"))
    assert predict.main([str(GRID)]) != 0
    assert "ota_input: the driven copy carries 3.4884e-05 A, +0.113 percent off id" in capsys.readouterr().err


def test_simulation_error_fails_the_bench(signoff, tmp_path, capsys):
    Path(signoff["SIGNOFF_HEADER"]).write_text(f".include {tmp_path / 'nokit' / 'models_fet.spice'}\n")
    assert predict.main([str(GRID)]) != 0
    error = capsys.readouterr().err
    print(error)
    assert "ngspice failed" in error


# Prediction file

def test_case_file_reads():
    devices = read_prediction(GRID, "tt")
    assert [device.name for device in devices] == ["ota_input", "mirror_load"]
    assert devices[0].fingers == 3 and devices[1].device == "pfet_01v8"


BROKEN = [
    ("format = 1", "format = 2", "format = 2"),
    ("format = 1\n", "", "no format"),
    ('device = "nfet_01v8"', 'device = "pfet_01v8_hvt"', "device ota_input: device = 'pfet_01v8_hvt' is not one of"),
    ('name = "ota_input"\n', "", "device 1: no name"),
    ('name = "mirror_load"', 'name = "ota_input"', "device ota_input is given 2 times"),
    ('device = "nfet_01v8"\n', "", "device ota_input: no device"),
    ("l = 1.0\n", "", "device ota_input: no l"),
    ("finger_width = 2.0\n", "", "device ota_input: no finger_width"),
    ("fingers = 3\n", "", "device ota_input: no fingers"),
    ("id = 3.48446e-05\n", "", "device ota_input: no id"),
    ("vds = 0.9\n", "", "device ota_input: no vds"),
    ("vsb = 0.0\n", "", "device ota_input: no vsb"),
    ("gm_target = 2.9e-04\n", "", "device ota_input: no gm_target"),
    ("ft_target = 1.3e9\n", "", "device ota_input: no ft_target"),
    ("[device.corner.tt]\nvgs = 0.8\n", "", "device ota_input: no corner table"),
    ("gm = 3.05825e-04\n", "", "device ota_input: corner.tt: no gm"),
    ("ft = 1.38406e9\n", "", "device ota_input: corner.tt: no ft"),
    ("id = 3.48446e-05", 'id = "34.8u"', "id = '34.8u' is not a number"),
    ("id = 3.48446e-05", "id = nan", "id = nan is not a number"),
    ("gm = 3.05825e-04", "gm = true", "corner.tt: gm = True is not a number"),
    ("id = 3.48446e-05", "id = 0.0", "id = 0.0 must be positive"),
    ("id = 3.48446e-05", "id = -3.48446e-05", "id = -3.48446e-05 must be positive"),
    ("vsb = 0.2", "vsb = -0.2", "device mirror_load: vsb = -0.2 must not be negative"),
    ("fingers = 3", "fingers = 0", "fingers = 0 is not a positive whole number"),
    ("fingers = 3", "fingers = -1", "fingers = -1 is not a positive whole number"),
    ("fingers = 3", "fingers = 2.5", "fingers = 2.5 is not a positive whole number"),
    ("fingers = 3", 'fingers = "3"', "fingers = '3' is not a positive whole number"),
    ("fingers = 3", "fingers = true", "fingers = True is not a positive whole number"),
    ("fingers = 3", "fingers = ", "garbled TOML"),
    ("[[device]]", "[[device]", "garbled TOML"),
]


@pytest.mark.parametrize("old, new, message", BROKEN, ids=[case[2] for case in BROKEN])
def test_broken_prediction_fails_the_bench(old, new, message, signoff, tmp_path, capsys):
    path = tmp_path / "prediction.toml"
    path.write_text(edited(GRID.read_text(), old, new))
    assert predict.main([str(path)]) == 2
    error = capsys.readouterr().err
    print(error.strip())
    assert str(path) in error
    assert message in error
    assert not (Path(signoff["SIGNOFF_DIR"]) / "predict.sp").exists()


def test_no_devices_fails(signoff, tmp_path, capsys):
    path = tmp_path / "prediction.toml"
    path.write_text('format = 1\ndesign_corner = "tt"\n')
    assert predict.main([str(path)]) == 2
    assert f"{path}: no devices" in capsys.readouterr().err


def test_missing_file_fails(signoff, tmp_path, capsys):
    path = tmp_path / "gain_cases.toml"
    assert predict.main([str(path)]) == 2
    assert f"{path}: file not found" in capsys.readouterr().err


def test_missing_corner_fails(signoff, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold_low")
    assert predict.main([str(GRID)]) == 2
    assert f"{GRID}: device ota_input: no corner.ss_cold_low" in capsys.readouterr().err


def test_corner_that_is_no_table_fails(tmp_path):
    path = tmp_path / "prediction.toml"
    path.write_text('format = 1\n[[device]]\nname = "x"\ndevice = "nfet_01v8"\nfingers = 1\ncorner = {tt = 1.0}\n')
    with pytest.raises(PredictionError, match="device x: corner.tt is not a table"):
        read_prediction(path, "tt")


@pytest.mark.parametrize("name", predict.ENVIRONMENT)
def test_missing_environment_fails(name, signoff, monkeypatch, capsys):
    monkeypatch.delenv(name)
    assert predict.main([str(GRID)]) == 2
    assert f"{name} is not set" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_header_or_netlist_fails(name, signoff, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv(name, str(tmp_path / "absent.spice"))
    assert predict.main([str(GRID)]) == 2
    assert f"absent.spice: file not found ({name})" in capsys.readouterr().err


def test_netlist_without_subcircuit_fails(signoff, capsys):
    Path(signoff["SIGNOFF_NETLIST"]).write_text("* nothing here\n")
    assert predict.main([str(GRID)]) == 2
    assert "no .subckt line" in capsys.readouterr().err


# Whole run

def test_case_file_holds_the_tables_at_grid_points():
    corner = Corner("tt", 27)
    data = tomllib.loads(GRID.read_text())
    for entry in data["device"]:
        lookup_table = table(entry["device"], corner)
        predicted = entry["corner"]["tt"]
        bias = (entry["l"], predicted["vgs"], entry["vds"], entry["vsb"])
        for axis, value in zip(("l", "vgs", "vds", "vsb"), bias):
            assert min(abs(lookup_table.axes[axis] - value)) < 1e-9, f"{entry['name']}: {axis} = {value} is off the grid"
        assert entry["finger_width"] == lookup_table.finger_width
        expected = {"id": entry["fingers"] * lookup_table.lookup("id", *bias),
                    "gm": entry["fingers"] * lookup_table.lookup("gm", *bias),
                    "ft": lookup_table.lookup("ft", *bias)}
        found = {"id": entry["id"], "gm": predicted["gm"], "ft": predicted["ft"]}
        for key, value in expected.items():
            assert found[key] == pytest.approx(value, rel=1e-5), f"{entry['name']}: {key} is {found[key]}, the table gives {value:.6g}"


def test_whole_run_on_the_grid_case(signoff, capsys):
    assert predict.main([str(GRID)]) == 0
    output = capsys.readouterr().out
    print(output)
    lines = output.splitlines()
    found = printed_figures(lines)
    assert list(found) == list(FIGURES)
    assert found["gm_error_pct"] < WHOLE_RUN_LIMIT
    assert found["ft_error_pct"] < WHOLE_RUN_LIMIT
    assert found["gm_target_margin_pct"] > 0
    assert found["ft_target_margin_pct"] > 0
    assert [line.split()[0] for line in lines[2:4]] == ["ota_input", "mirror_load"]
    folder = Path(signoff["SIGNOFF_DIR"])
    assert (folder / "predict.sp").is_file() and (folder / "predict.log").is_file()
    text = (folder / "predict.sp").read_text()
    assert f".include {signoff['SIGNOFF_HEADER']}" in text and f".include {signoff['SIGNOFF_NETLIST']}" in text


def test_switch_part_with_a_missing_block_file_fails(signoff, capsys, tmp_path):
    assert predict.main([str(GRID), "--block", str(tmp_path / "none.toml")]) == 2
    assert "none.toml" in capsys.readouterr().err


def test_switch_part_with_a_netlist_without_the_switch_fails(signoff, capsys):
    assert predict.main([str(GRID), "--block", str(CASES.parent.parent / "design" / "track_hold_20m.toml")]) == 2
    err = capsys.readouterr().err
    print(err)
    assert "predict: error:" in err and "track_hold.spice" in err


def test_switch_part_on_the_stand_in_takes_ms_alone_and_prints_the_wire_apart(signoff, capsys):
    """The stand-in holds 250 ohm between MS's pieces, 100 ohm of wire to vin and 150 ohm to vout."""
    # Give the stand-in the nets g, q and n that the boost estimate reads
    netlist = Path(signoff["SIGNOFF_NETLIST"])
    netlist.write_text(edited((CASES / "ron_resistor_standin.spice").read_text(), ".ends track_hold",
                              "Cw0 g q 0.5f\nCw1 n vdd 1f\nRfloat0 q 0 1e15\nRfloat1 n 0 1e15\n.ends track_hold"))
    block = CASES.parent.parent / "design" / "track_hold_20m.toml"
    assert predict.main([str(GRID), "--block", str(block)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))

    # Predict the device alone here, to hold the row against 250 ohm
    chip = load_chip(CASES.parent.parent / "chips" / "track_hold_20m.toml")
    tables = {name: table(name, Corner("tt", 27)) for name in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")}
    levels = ron.predict(load_design(block), chip, chip.corners[0], read_extracted(netlist), tables)
    errors = [100 * abs(entry.predicted / 250 - 1) for entry in levels]
    title, = [line for line in lines if line.startswith("MS of ")]
    assert title.endswith("at tt, 10 uA into vout at the end of track, Ron between MS's own pieces vout__a_900_80t2 "
                          "and vin__a_512_80t1")
    assert "      100.0  vin to the source piece vin__a_512_80t1" in lines
    assert "      150.0  the drain piece vout__a_900_80t2 to vout" in lines
    assert "      250.0  in all" in lines
    for entry in levels:
        assert (f"port to port at the {entry.name} level, for information: 500.0 ohm simulated, "
                f"{entry.predicted + 250:.1f} ohm predicted with the wire") in lines
    assert printed_figures(lines)["ron_error_pct"] == pytest.approx(max(errors), abs=1e-3)
    assert [line for line in lines if line.startswith("ron_error_pct =")] == [lines[-1]]


# Corners of the configuration that the size files know by another name
def test_alias_names_the_chip_corner():
    aliases = ["ff_hot_high_rc=ff_hot_high", "tt_low=tt"]
    assert predict.aliased(aliases, "ff_hot_high_rc") == "ff_hot_high"
    assert predict.aliased(aliases, "tt_low") == "tt"
    assert predict.aliased(list(reversed(aliases)), "ff_hot_high_rc") == "ff_hot_high"
    assert predict.aliased(aliases, "ss_cold_low") == "ss_cold_low"


@pytest.mark.parametrize("alias", ["ff_hot_high_rc", "=ff_hot_high", "ff_hot_high_rc=", "a=b=c"])
def test_garbled_alias_fails(alias):
    with pytest.raises(predict.MeasurementError, match="is not CORNER=CHIP_CORNER"):
        predict.aliased([alias], "tt")


@pytest.mark.parametrize("levels, found", [(["high"], "high"), (["low"], "low"), (["nom", "nom"], "nom")])
def test_capacitor_level_is_read_from_the_header(tmp_path, levels, found):
    header = tmp_path / "header.spice"
    header.write_text("".join(f".include /kit/parameters_cap_{level}.spice\n" for level in levels))
    assert predict.header_level(header, "cap") == found


@pytest.mark.parametrize("levels", [[], ["high", "low"]])
def test_header_without_one_capacitor_level_fails(tmp_path, levels):
    header = tmp_path / "header.spice"
    header.write_text("".join(f".include /kit/parameters_cap_{level}.spice\n" for level in levels))
    with pytest.raises(predict.MeasurementError, match=f"{len(set(levels))} cap levels included, not one"):
        predict.header_level(header, "cap")


@pytest.mark.parametrize("process, temperature", [("ss", "125"), ("ff", "27"), ("ff", "hot")])
def test_alias_to_a_corner_of_another_process_or_temperature_fails(monkeypatch, tmp_path, process, temperature):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    args = type("Args", (), {"chip": str(Path(__file__).resolve().parents[1] / "chips" / "track_hold_20m.toml")})()
    settings = {"SIGNOFF_CORNER": "ff_hot_high_rc", "CHIP_CORNER": "ff_hot_high"}
    with pytest.raises(MeasurementError, match="is not ff_hot_high"):
        predict.switch_lines(args, settings, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
