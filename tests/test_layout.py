"""Layout flow: device cells from Magic, the block from KLayout, each run in tmp_path"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "track_hold_20m.toml"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
NO_KIT_RC = "/sky130A/libs.tech/magic/sky130A.magicrc"  # what the Makefile passed with PDK_ROOT unset
MS_LINE = "MS sky130_fd_pr__nfet_01v8 2 0.15 1"


def run(command, env=None, **options):
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300, **options)
    print(result.stdout[-3000:], result.stderr[-3000:])
    return result


def magic(device_list, device_dir, rcfile=None, env=None):
    # Magic and a kit are needed: a missing one fails here, it is not skipped
    assert shutil.which("magic"), "magic is not on the PATH"
    env = dict(os.environ if env is None else env, DEVICE_LIST=str(device_list), DEVICE_DIR=str(device_dir))
    rcfile = rcfile or f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/magic/sky130A.magicrc"
    return run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "layout/devices.tcl"], env=env,
               stdin=subprocess.DEVNULL)


def place(tmp_path, device_list, device_dir, **env):
    # track_hold.py over an old layout in OUTPUT, which must not survive a failure
    output = tmp_path / "gds" / "track_hold.gds"
    output.parent.mkdir(exist_ok=True)
    output.write_text("old layout")
    listed = tmp_path / "devices.txt"
    listed.write_text(device_list)
    env = dict(os.environ, DEVICE_LIST=str(listed), DEVICE_DIR=str(device_dir), OUTPUT=str(output), **env)
    return run([KLAYOUT_PYTHON, "layout/track_hold.py"], env=env), output


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    # Every cell of the size file, once for the module
    folder = tmp_path_factory.mktemp("cells")
    result = run([sys.executable, "-m", "emmfit.design", "--tcl", str(DESIGN)])
    assert result.returncode == 0
    device_list = result.stdout
    (folder / "devices.txt").write_text(device_list)
    result = magic(folder / "devices.txt", folder / "devices")
    assert result.returncode == 0
    names = [line.split()[0] for line in device_list.splitlines()]
    assert sorted(path.stem for path in (folder / "devices").glob("*.gds")) == sorted(names)
    assert run([KLAYOUT_PYTHON, "-c", "import klayout.db"]).returncode == 0, "no klayout module"
    return device_list, folder / "devices"


# Magic without the kit, and Tcl errors

def test_magic_without_kit_fails(tmp_path):
    (tmp_path / "devices.txt").write_text(MS_LINE + "\n")
    (tmp_path / "devices").mkdir()
    (tmp_path / "devices" / "MS.gds").write_text("old cell")
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = magic(tmp_path / "devices.txt", tmp_path / "devices", rcfile=NO_KIT_RC, env=env)
    assert result.returncode != 0
    assert "devices.tcl: error" in result.stderr and "not sky130A" in result.stderr
    assert not (tmp_path / "devices" / "MS.gds").exists()


@pytest.mark.parametrize("line, message", [
    ("MS nfet_01v8 2 0.15 1", "MS: no generator for model 'nfet_01v8'"),
    (MS_LINE, "file already exists"),
], ids=["model without prefix", "Tcl error"])
def test_magic_error_fails(tmp_path, line, message):
    # A model without its kit prefix, and a Tcl error (DEVICE_DIR is a file), with errorInfo
    (tmp_path / "devices.txt").write_text(line + "\n")
    out = tmp_path / "devices"
    if line == MS_LINE:
        out.write_text("not a folder")
    result = magic(tmp_path / "devices.txt", out)
    assert result.returncode != 0
    assert message in result.stderr
    if line == MS_LINE:
        assert "while executing" in result.stderr


@pytest.mark.parametrize("pdk_root", [None, "no_kit"], ids=["PDK_ROOT unset", "no magicrc"])
def test_make_devices_without_kit_fails(tmp_path, pdk_root):
    build = tmp_path / "build"
    (build / "devices").mkdir(parents=True)
    (build / "gds").mkdir()
    (build / "devices" / "MS.gds").write_text("old cell")
    (build / "gds" / "track_hold.gds").write_text("old layout")
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root:
        env["PDK_ROOT"] = str(tmp_path / pdk_root)
    result = run(["make", "devices", f"BUILD={build}"], env=env)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert not (build / "devices").exists() and not (build / "gds" / "track_hold.gds").exists()


def test_make_devices_checks_every_cell(tmp_path):
    # A Magic that writes nothing and exits 0
    fake = tmp_path / "bin" / "magic"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    build = tmp_path / "build"
    env = dict(os.environ, PATH=f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    result = run(["make", "devices", f"BUILD={build}"], env=env)
    assert result.returncode != 0
    assert "Magic wrote no cell for MS" in result.stderr


# Placed devices against the device list

@pytest.mark.parametrize("edit, name", [
    (lambda text: text + "M9 sky130_fd_pr__nfet_01v8 0.75 0.15 1\n", "M9"),
    (lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("MCN2 ")), "MCN2"),
    (lambda text: text.replace("MCN2 sky130_fd_pr__nfet_01v8", "MCN2 sky130_fd_pr__pfet_01v8"), "MCN2"),
], ids=["extra M9", "missing MCN2", "MCN2 as pfet"])
def test_layout_checks_device_list(tmp_path, cells, edit, name):
    device_list, devices = cells
    folder = tmp_path / "devices"
    shutil.copytree(devices, folder)
    shutil.copy(folder / "MCN2.gds", folder / "M9.gds")
    result, output = place(tmp_path, edit(device_list), folder)
    assert result.returncode != 0
    assert f"track_hold.py: {name} " in result.stderr
    assert not output.exists()


def test_layout_missing_cell_fails(tmp_path, cells):
    device_list, devices = cells
    folder = tmp_path / "devices"
    shutil.copytree(devices, folder)
    (folder / "MCN1.gds").unlink()
    result, output = place(tmp_path, device_list, folder)
    assert result.returncode != 0
    assert "MCN1.gds" in result.stderr
    assert not output.exists()


# Failed layout

def test_failed_layout_leaves_no_output(tmp_path, cells):
    device_list, devices = cells
    folder = tmp_path / "devices"
    shutil.copytree(devices, folder)
    wide = MS_LINE.replace(" 2 ", " 6 ")
    (tmp_path / "ms.txt").write_text(wide + "\n")
    assert magic(tmp_path / "ms.txt", folder).returncode == 0
    result, output = place(tmp_path, device_list.replace(MS_LINE, wide), folder)
    assert result.returncode != 0
    assert "M8" in result.stderr and "MS" in result.stderr
    assert sorted(path.name for path in output.parent.iterdir()) == []


def test_route_error_names_the_blocker():
    # A terminal whose only grid node lies within spacing of another device's metal
    script = """
import sys
sys.path.insert(0, "layout")
import klayout.db as db
import track_hold as t
grid = t.Grid(db.Box(0, 0, 4000, 4000))
pin = db.Box(1000, 1000, 1300, 1300)
grid.obstacle("m1", pin, "a", "X1.D0")
grid.obstacle("m1", db.Box(1350, 900, 1700, 1400), "b", "X2.S0")
grid.build()
nodes = grid.access("m1", [pin], "a")
assert nodes == [], nodes
try:
    t.route_net(grid, "a", [("X1.D0", nodes), ("X3.G0", [("m1", 12, 12)])], [], {"X1.D0": ("m1", [pin])})
except t.RouteError as error:
    print(error)
"""
    result = run([KLAYOUT_PYTHON, "-c", script])
    assert result.returncode == 0
    assert result.stdout.strip() == "a: terminal X1.D0 has no open grid node; it is closed by X2.S0"
