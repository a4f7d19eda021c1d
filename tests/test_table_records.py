"""Table records against the present kit and code."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from emmfit.lut import sweep
from emmfit.lut.current import checked_table
from emmfit.lut.sweep import CODE_MODULES, DEVICES, Corner, all_corners, code_text, table_path
from emmfit.lut.table import TableError
from emmfit.sizing import __main__ as command
from fresh_points import TABLES

REPOSITORY = Path(__file__).resolve().parents[1]
CORNERS = (Corner("tt", 27), Corner("ss", -40), Corner("ff", 125))
CHIP_FILE = (REPOSITORY / "chips" / "track_hold_20m.toml").as_posix()
CASE = ('[[case]]\nname = "one"\ndevice = "nfet_01v8"\ngm_s = 2e-5\nft_hz = 5e6\nvds_v = 0.9\nvsb_v = 0.0\n')

# A deliberate test edit of the raw-file reader: every value it returns doubled
DOUBLED_RAW = """

_undoubled_read_raw = read_raw


def read_raw(path):
    return {name: 2 * values for name, values in _undoubled_read_raw(path).items()}
"""


def linked_tables(folder):
    """A table folder of links to the swept tables, one link a device and corner, at all fifteen corners."""
    for device in DEVICES.values():
        for corner in all_corners():
            source = table_path(TABLES, device, corner)
            if not source.is_file():
                pytest.fail(f"{source} missing; run make tables first")
            target = table_path(folder, device, corner)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.symlink_to(source.resolve())
    return folder


def relink(folder, device, corner, source_device, source_corner):
    target = table_path(folder, DEVICES[device], corner)
    target.unlink()
    target.symlink_to(table_path(TABLES, DEVICES[source_device], source_corner).resolve())
    return target


def run_size(tmp_path, tables, capsys):
    cases = tmp_path / "cases.toml"
    cases.write_text(f'chip = "{CHIP_FILE}"\n' + CASE)
    out = tmp_path / "out.toml"
    status = command.main([str(cases), "--out", str(out), "--tables", str(tables)])
    return status, out, capsys.readouterr().err


# Tables in the wrong slot
def test_present_tables_are_taken(tmp_path, capsys):
    status, out, err = run_size(tmp_path, linked_tables(tmp_path / "lut"), capsys)
    assert status == 0 and out.is_file(), err


@pytest.mark.parametrize("source_device, source_corner, told", [
    ("pfet_01v8", Corner("tt", 27), "device 'pfet_01v8' where 'nfet_01v8' is expected"),
    ("nfet_01v8", Corner("ff", 125), "process 'ff' where 'tt' is expected; temp 125 where 27 is expected"),
    ("nfet_01v8_lvt", Corner("ss", -40), "device 'nfet_01v8_lvt' where 'nfet_01v8' is expected"),
])
def test_table_of_another_device_or_corner_stops_the_sizing(tmp_path, capsys, source_device, source_corner, told):
    tables = linked_tables(tmp_path / "lut")
    path = relink(tables, "nfet_01v8", Corner("tt", 27), source_device, source_corner)
    status, out, err = run_size(tmp_path, tables, capsys)
    print(err)
    assert status == 1 and not out.exists()
    assert f"{path}: not the table of nfet_01v8 at tt_27C" in err and told in err
    assert len(err.strip().splitlines()) == 1


@pytest.mark.parametrize("corner, source_corner, told", [
    (Corner("sf", 125), Corner("fs", 125), "process 'fs' where 'sf' is expected"),
    (Corner("tt", -40), Corner("tt", 125), "temp 125 where -40 is expected"),
])
def test_table_of_another_of_the_fifteen_corners_stops_the_sizing(tmp_path, capsys, corner, source_corner, told):
    tables = linked_tables(tmp_path / "lut")
    path = relink(tables, "nfet_01v8", corner, "nfet_01v8", source_corner)
    status, out, err = run_size(tmp_path, tables, capsys)
    print(err)
    assert status == 1 and not out.exists()
    assert f"{path}: not the table of nfet_01v8 at {corner.name}" in err and told in err


def test_missing_table_of_one_of_the_fifteen_corners_stops_the_sizing(tmp_path, capsys):
    tables = linked_tables(tmp_path / "lut")
    path = table_path(tables, DEVICES["nfet_01v8"], Corner("fs", 27))
    path.unlink()
    status, out, err = run_size(tmp_path, tables, capsys)
    print(err)
    assert status == 1 and not out.exists()
    assert f"{path}: table missing" in err


def test_table_of_other_sweep_code_stops_the_sizing(tmp_path, capsys, monkeypatch):
    tables = linked_tables(tmp_path / "lut")
    monkeypatch.setattr(sweep, "code_text", lambda: "changed sweep code")
    status, out, err = run_size(tmp_path, tables, capsys)
    print(err)
    assert status == 1 and not out.exists()
    assert "tt_27C.npz: not the table of nfet_01v8 at tt_27C" in err and "the sweep's code differs" in err


def test_checked_table_names_a_missing_file(tmp_path):
    with pytest.raises(TableError, match=r"nfet_01v8/tt_27C.npz: table missing"):
        checked_table(tmp_path, "nfet_01v8", Corner("tt", 27))


# Code in the record's hash
def test_code_hash_covers_the_raw_reader_and_the_batch_run():
    assert set(CODE_MODULES) == {"lut/sweep.py", "lut/raw.py", "ngspice.py"}
    text = code_text()
    for name in CODE_MODULES:
        assert (REPOSITORY / "emmfit" / name).read_text() in text


def stale_reasons(copy):
    """What the sweep of a copy of the package says of each of the nine tables."""
    script = ("from emmfit.lut.sweep import DEVICES, Corner, current_record, stale_reason, table_path\n"
              f"for name in DEVICES:\n"
              f"    for corner in (Corner('tt', 27), Corner('ss', -40), Corner('ff', 125)):\n"
              f"        path = table_path({str(TABLES.resolve())!r}, DEVICES[name], corner)\n"
              f"        print(name, corner.name, stale_reason(path, current_record(DEVICES[name], corner)))\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(copy)})
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    lines = result.stdout.strip().splitlines()
    assert len(lines) == 9
    return [line.split(maxsplit=2)[2] for line in lines]


def test_doubled_raw_reader_makes_every_table_stale(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(REPOSITORY / "emmfit", copy / "emmfit", ignore=shutil.ignore_patterns("__pycache__"))
    assert stale_reasons(copy) == ["None"] * 9
    with open(copy / "emmfit" / "lut" / "raw.py", "a") as raw:
        raw.write(DOUBLED_RAW)
    assert stale_reasons(copy) == ["sweep changed"] * 9
