"""Size and chip files"""

import shutil
from pathlib import Path

import pytest

from emmfit.design import DesignError, check_limits, load_chip, load_design
from emmfit.design import main as design_main
from emmfit.kit import KitError, device_limits, manufacturing_grid, on_grid

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "track_hold_20m.toml"
CHIP = ROOT / "chips" / "track_hold_20m.toml"
LIMITS = ROOT / "signoff" / "track_hold_20m.limits.toml"


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def expect_error(loader, path, change, message):
    print(f"{change.splitlines()[0]}: expect {message}")
    with pytest.raises(DesignError, match=message):
        loader(path)


def test_design_reads():
    design = load_design(DESIGN)
    assert design.chip == "track_hold_20m"
    assert design.transistors["MS"].width == pytest.approx(2.0)
    assert set(design.capacitors) == {"CH", "CB", "CC_RISE", "CC_FALL"}


def test_design_first_line_names_its_origin():
    assert DESIGN.read_text().splitlines()[0].startswith("# First hand sizing")


def test_chip_reads():
    chip = load_chip(CHIP)
    assert [corner.name for corner in chip.corners] == ["tt", "ss_cold_low", "ff_hot_high"]
    assert chip.hold_capacitance_f == pytest.approx(1e-12)


def test_missing_file_is_named(tmp_path):
    with pytest.raises(DesignError, match="absent.toml: file not found"):
        load_design(tmp_path / "absent.toml")


def test_garbled_file_is_named(tmp_path):
    path = edited(tmp_path, DESIGN, "[device.MS]", "[device.MS")
    with pytest.raises(DesignError, match=f"{path.name}: not valid TOML"):
        load_design(path)


def test_missing_key_is_named(tmp_path):
    path = edited(tmp_path, DESIGN, "fingers = 1\nlength = 0.15\nwell = \"w\"\n\n[device.MB1]", "length = 0.15\nwell = \"w\"\n\n[device.MB1]")
    with pytest.raises(DesignError, match="missing key device.MS.fingers"):
        load_design(path)


def test_wrong_type_is_named(tmp_path):
    path = edited(tmp_path, DESIGN, "fingers = 1", "fingers = \"one\"")
    with pytest.raises(DesignError, match="key device.MS.fingers must be a int"):
        load_design(path)


def test_zero_size_fails(tmp_path):
    path = edited(tmp_path, DESIGN, "finger_width = 2.0", "finger_width = 0.0")
    with pytest.raises(DesignError, match="device.MS.finger_width must be positive"):
        load_design(path)


def test_unknown_model_fails(tmp_path):
    path = edited(tmp_path, DESIGN, "model = \"nfet_01v8\"", "model = \"nokit_nfet\"")
    with pytest.raises(DesignError, match="names no device of the kit"):
        load_design(path)


def test_unknown_key_fails(tmp_path):
    path = edited(tmp_path, DESIGN, "well = \"w\"", "well = \"w\"\nmult = 2")
    with pytest.raises(DesignError, match="unknown key device.MS.mult"):
        load_design(path)


def test_wrong_kit_fails(tmp_path):
    path = edited(tmp_path, CHIP, "kit = \"sky130A\"", "kit = \"nokit\"")
    with pytest.raises(DesignError, match="kit that is not installed: 'nokit'"):
        load_chip(path)


def test_chip_missing_key_is_named(tmp_path):
    path = edited(tmp_path, CHIP, "source_ohm = 50.0\n", "")
    with pytest.raises(DesignError, match="missing key input.source_ohm"):
        load_chip(path)


def test_chip_wrong_process_fails(tmp_path):
    path = edited(tmp_path, CHIP, "process = \"ss\"", "process = \"nokit\"")
    with pytest.raises(DesignError, match=r"corner\[1\].process must be one of"):
        load_chip(path)


def test_chip_corner_that_is_no_table_fails(tmp_path):
    path = tmp_path / "chip.toml"
    path.write_text('corner = ["tt"]\n' + CHIP.read_text().split("[[corner]]")[0])
    with pytest.raises(DesignError, match=r"key corner\[0\] must be a table"):
        load_chip(path)


# Kit limits and the manufacturing grid

CC_FALL = '[capacitor.CC_FALL]\nmodel = "cap_mim_m3_1"\nwidth = 2.0\nlength = 2.0'


@pytest.mark.parametrize("old, new, message", [
    ("finger_width = 2.0", "finger_width = 0.3", r"device.MS.finger_width is 0.3 um, below the least 0.42 um of nfet_01v8"),
    ("finger_width = 2.0", "finger_width = 0.415", r"device.MS.finger_width is 0.415 um, below the least 0.42 um"),
    ("length = 0.15", "length = 0.1", r"device.MS.length is 0.1 um, below the least 0.15 um of nfet_01v8"),
    ("length = 0.15", "length = 0.145", r"device.MS.length is 0.145 um, below the least 0.15 um"),
    ("finger_width = 0.5\nfingers = 1\nlength = 0.5", "finger_width = 0.4\nfingers = 1\nlength = 0.5",
     r"device.M4.finger_width is 0.4 um, below the least 0.42 um of pfet_01v8"),
    (CC_FALL, CC_FALL.replace("2.0", "0.5"), r"capacitor.CC_FALL.width is 0.5 um, below the least 2 um of cap_mim_m3_1"),
    (CC_FALL, CC_FALL.replace("length = 2.0", "length = 1.995"), r"capacitor.CC_FALL.length is 1.995 um, below the least 2 um"),
    ("width = 22.2", "width = 30.005", r"capacitor.CH.width is 30.005 um, above the greatest 30 um of cap_mim_m3_1"),
    ("length = 0.15", "length = 0.151", r"device.MS.length is 0.151 um, off the kit's 0.005 um manufacturing grid"),
    ("finger_width = 2.0", "finger_width = 2.001", r"device.MS.finger_width is 2.001 um, off the kit's 0.005 um"),
    ("width = 22.2", "width = 22.202", r"capacitor.CH.width is 22.202 um, off the kit's 0.005 um"),
])
def test_size_the_kit_cannot_draw_fails(tmp_path, old, new, message):
    expect_error(load_design, edited(tmp_path, DESIGN, old, new), new, message)


@pytest.mark.parametrize("old, new", [
    ("finger_width = 2.0", "finger_width = 0.42"),
    ("length = 0.15\nwell = \"w\"\n\n[device.MB1]", "length = 0.15\nwell = \"w\"\n\n[device.MB1]"),
    ("width = 22.2\nlength = 22.2", "width = 30.0\nlength = 30.0"),
    ("finger_width = 2.0", "finger_width = 2.005"),
])
def test_size_at_the_kit_limit_reads(tmp_path, old, new):
    load_design(edited(tmp_path, DESIGN, old, new))


def test_kit_limits_are_those_of_the_generators():
    for model in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"):
        limits = device_limits(model)
        print(model, limits)
        assert (limits["wmin"], limits["lmin"]) == (0.42, 0.15)
    assert (device_limits("cap_mim_m3_1")["wmin"], device_limits("cap_mim_m3_1")["wmax"]) == (2.0, 30.0)
    assert manufacturing_grid() == 0.005


def test_on_grid_near_a_step():
    assert on_grid(0.15, 0.005) and on_grid(22.2, 0.005) and on_grid(30.0, 0.005)
    assert not on_grid(0.151, 0.005) and not on_grid(2.001, 0.005) and not on_grid(0.1549, 0.005)


def test_missing_kit_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        load_design(DESIGN)


def fake_kit(root, generators, deck):
    tech = root / "sky130A" / "libs.tech"
    (tech / "magic").mkdir(parents=True)
    (tech / "klayout" / "drc").mkdir(parents=True)
    if generators is not None:
        (tech / "magic" / "sky130A.tcl").write_text(generators)
    if deck is not None:
        (tech / "klayout" / "drc" / "sky130A_mr.drc").write_text(deck)
    return root


GENERATOR = "proc sky130::sky130_fd_pr__{model}_defaults {{}} {{\n    return {{w 1.0 l 0.15 {limits}}}\n}}\n"
DECK = "diff.ongrid(0.005).output('x.1b')\npoly.ongrid({grid}).output('x.1b')\n"


@pytest.mark.parametrize("generators, deck, message", [
    (None, DECK.format(grid=0.005), "sky130A.tcl: kit file missing"),
    (GENERATOR.format(model="nfet_01v8", limits="wmin 0.42 lmin 0.15"), None, "sky130A_mr.drc: kit file missing"),
    (GENERATOR.format(model="pfet_01v8", limits="wmin 0.42 lmin 0.15"), DECK.format(grid=0.005), "no generator defaults for sky130_fd_pr__nfet_01v8"),
    (GENERATOR.format(model="nfet_01v8", limits="wmin 0.42"), DECK.format(grid=0.005), "defaults give no lmin"),
    (GENERATOR.format(model="nfet_01v8", limits="wmin abc lmin 0.15"), DECK.format(grid=0.005), "wmin 'abc', not a number"),
    (GENERATOR.format(model="nfet_01v8", limits="wmin 0.42 lmin 0.15"), DECK.format(grid=0.01), "expected one off-grid rule"),
    (GENERATOR.format(model="nfet_01v8", limits="wmin 0.42 lmin 0.15"), "# no grid rule\n", "expected one off-grid rule"),
])
def test_kit_file_that_says_too_little_is_an_error(tmp_path, monkeypatch, generators, deck, message):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, generators, deck)))
    with pytest.raises(KitError, match=message):
        load_design(DESIGN)


def test_fake_kit_with_its_limits_reads(tmp_path, monkeypatch):
    generators = "".join(GENERATOR.format(model=model, limits="wmin 0.42 lmin 0.15")
                         for model in ("nfet_01v8", "pfet_01v8")) + GENERATOR.format(model="cap_mim_m3_1", limits="wmin 2 lmin 2 wmax 30 lmax 30")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, generators, DECK.format(grid=0.005))))
    assert load_design(DESIGN).transistors["MS"].length == 0.15


# Chip file against its limits

SUPPLY = "[supply]\nlow_v = 1.62\nnominal_v = 1.80\nhigh_v = 1.89\nrating_v = 1.95\n"
SS_CORNER = 'name = "ss_cold_low"\nprocess = "ss"\nvdd = 1.62\n'


@pytest.mark.parametrize("old, new, message", [
    ("low_v = 1.62\nnominal", "low_v = 1.95\nnominal", r"supply.nominal_v must lie above supply.low_v"),
    ("high_v = 1.89", "high_v = 1.80", r"supply.high_v must lie above supply.nominal_v"),
    ("rating_v = 1.95", "rating_v = 1.89", r"supply.rating_v must lie above supply.high_v"),
    (SUPPLY, "", r"missing key supply"),
    ("nominal_v = 1.80\n", "", r"missing key supply.nominal_v"),
    ("vdd = 1.80", "vdd = 5.0", r"corner\[0\].vdd is 5, outside the supply range \(1.62 to 1.89\)"),
    ("vdd = 1.62", "vdd = 1.615", r"corner\[1\].vdd is 1.615, outside the supply range"),
    ("vdd = 1.89", "vdd = 1.895", r"corner\[2\].vdd is 1.895, outside the supply range"),
    ('name = "ss_cold_low"', 'name = "tt"', r"corner\[1\].name 'tt' is given twice"),
    ('name = "ss_cold_low"', 'name = ""', r"corner\[1\].name must be a letter"),
    ('name = "ss_cold_low"', 'name = "ss cold"', r"corner\[1\].name must be a letter"),
    ("common_mode_v = 0.9", "common_mode_v = 9", r"input.common_mode_v is 9, outside the input range"),
    ("common_mode_v = 0.9", "common_mode_v = 0.905", r"input.amplitude_vpp of 1.2 V around input.common_mode_v of 0.905 V"),
    ("amplitude_vpp = 1.2", "amplitude_vpp = 1.21", r"input.amplitude_vpp of 1.21 V"),
    ("high_v = 1.5\n", "high_v = 1.625\n", r"input.high_v is 1.625, outside input.low_v to supply.low_v"),
    ("low_v = 0.3", "low_v = -0.1", r"input.low_v at or above 0"),
    ("duty_cycle = 0.5", "duty_cycle = 5", r"clock.duty_cycle is 5, not between 0 and 1"),
    ("duty_cycle = 0.5", "duty_cycle = 1.0", r"clock.duty_cycle is 1, not between 0 and 1"),
    ("duty_cycle = 0.5", "duty_cycle = 0.0", r"clock.duty_cycle is 0, not between 0 and 1"),
    ("edge_s = 100e-12", "edge_s = 25e-9", r"clock.edge_s is 2.5e-08 s, not shorter than the shorter clock phase"),
    ("source_ohm = 50.0", "source_ohm = 50.0\nswing_v = 1", r"unknown key input.swing_v"),
    ('cap = "nom"', 'cap = "nom"\ncorners = 3', r"unknown key corner\[0\].corners"),
    ('kit = "sky130A"', 'kit = "sky130A"\nvdd = 1.8', r"unknown key vdd"),
])
def test_chip_file_error_names_the_key(tmp_path, old, new, message):
    expect_error(load_chip, edited(tmp_path, CHIP, old, new), new or f"no {old.splitlines()[0]}", message)


@pytest.mark.parametrize("old, new", [
    ("common_mode_v = 0.9", "common_mode_v = 0.9"),
    ("vdd = 1.62", "vdd = 1.62"),
    ("duty_cycle = 0.5", "duty_cycle = 0.4"),
    ("high_v = 1.5\n", "high_v = 1.62\n"),
])
def test_chip_file_at_its_limits_reads(tmp_path, old, new):
    load_chip(edited(tmp_path, CHIP, old, new))


def limits_copy(tmp_path, old="", new=""):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits" / LIMITS.name
    path.parent.mkdir(exist_ok=True)
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('process = "ss"', 'process = "sf"', r"corner\[1\].process is 'ss', but .* gives 'sf' for corner ss_cold_low"),
    ("vdd = 1.62", "vdd = 1.65", r"corner\[1\].vdd is 1.62, but .* gives 1.65"),
    ("temp = -40", "temp = -45", r"corner\[1\].temp is -40.0, but .* gives -45.0"),
    ('res = "low"', 'res = "nom"', r"corner\[2\].res is 'low', but .* gives 'nom'"),
    ('cap = "high"', 'cap = "low"', r"corner\[1\].cap is 'high', but .* gives 'low'"),
    ('name = "ff_hot_high"', 'name = "ff_hot"', r"corner\[2\].name 'ff_hot_high' is no corner of"),
    ("# Binding rows", '[[corner]]\nname = "sf_cold"\nprocess = "sf"\nvdd = 1.62\ntemp = -40\n\n# Binding rows',
     r"key corner lacks sf_cold of"),
])
def test_chip_corners_must_equal_the_limits(tmp_path, old, new, message):
    with pytest.raises(DesignError, match=message):
        check_limits(load_chip(CHIP), limits_copy(tmp_path, old, new))


def test_chip_corner_missing_from_chip_file_fails(tmp_path):
    text = CHIP.read_text()
    chip = tmp_path / CHIP.name
    chip.write_text(text[:text.rindex("[[corner]]")])
    with pytest.raises(DesignError, match=r"key corner lacks ff_hot_high of"):
        check_limits(load_chip(chip), LIMITS)


def test_limits_of_another_chip_fail(tmp_path):
    other = tmp_path / "nokit_chip.limits.toml"
    other.write_text(LIMITS.read_text())
    with pytest.raises(DesignError, match="is named track_hold_20m.limits.toml"):
        check_limits(load_chip(CHIP), other)


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(DesignError, match="file not found"):
        check_limits(load_chip(CHIP), tmp_path / "limits" / LIMITS.name)
    with pytest.raises(DesignError, match="not valid TOML"):
        check_limits(load_chip(CHIP), limits_copy(tmp_path, "[[corner]]", "[[corner]"))


def test_chip_corners_equal_the_limits():
    check_limits(load_chip(CHIP), LIMITS)


# Command line

def test_command_names_the_key_and_exits_2(tmp_path, capsys):
    chip = edited(tmp_path, CHIP, "duty_cycle = 0.5", "duty_cycle = 5")
    assert design_main(["--chip", str(chip), "--limits", str(LIMITS), str(DESIGN)]) == 2
    assert "clock.duty_cycle is 5" in capsys.readouterr().err


def test_command_without_kit_exits_2(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert design_main([str(DESIGN)]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_command_needs_limits_with_chip():
    with pytest.raises(SystemExit) as stop:
        design_main(["--chip", str(CHIP), str(DESIGN)])
    assert stop.value.code == 2


def test_command_prints_the_corners(capsys):
    assert design_main(["--chip", str(CHIP), "--limits", str(LIMITS), str(DESIGN)]) == 0
    assert "corners tt, ss_cold_low, ff_hot_high, as in" in capsys.readouterr().out
