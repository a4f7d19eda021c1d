"""Size and chip files"""

import shutil
from pathlib import Path

import pytest

from emmfit.design import DesignError, load_chip, load_design

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "track_hold_20m.toml"
CHIP = ROOT / "chips" / "track_hold_20m.toml"


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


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
