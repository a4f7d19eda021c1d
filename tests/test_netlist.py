"""Schematic netlist"""

import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from emmfit.design import load_design
from emmfit.netlist import finger_line

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "track_hold_20m.toml"
DEVICE = re.compile(r"^X(\w+)(?:\[\d+\])? (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) (.*)$")

def run_netlister(design, out):
    return subprocess.run([sys.executable, "-m", "emmfit.netlist", str(design), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    result = run_netlister(DESIGN, out)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return (out / "track_hold.spice").read_text()


def test_subcircuit_ports(netlist):
    assert ".subckt track_hold vin vout clk vdd vss" in netlist
    assert netlist.rstrip().endswith(".ends") or "\n.ends" in netlist


def test_every_transistor_is_one_finger(netlist):
    design = load_design(DESIGN)
    counts = Counter()
    for line in netlist.splitlines():
        match = DEVICE.match(line)
        if not match or match.group(6).startswith("cap_"):
            continue
        name, parameters = match.group(1), match.group(7)
        device = design.transistors[name]
        print(f"{name}: {parameters[:40]}")
        assert re.search(r"\bnf=1\b", parameters)
        assert float(re.search(r"\bW=(\S+)", parameters).group(1)) == pytest.approx(device.finger_width)
        assert float(re.search(r"\bL=(\S+)", parameters).group(1)) == pytest.approx(device.length)
        assert re.search(r"\bmult=1\b", parameters)
        counts[name] += 1
    assert counts == {name: device.fingers for name, device in design.transistors.items()}


def test_finger_line_is_what_xschem_writes(netlist):
    """The table sweep and its tests write fingers with finger_line, so it must match the netlist."""
    design = load_design(DESIGN)
    checked = 0
    for line in netlist.splitlines():
        match = DEVICE.match(line)
        if not match or match.group(6).startswith("cap_"):
            continue
        device = design.transistors[match.group(1)]
        name = line.split()[0][1:]
        assert line == finger_line(name, match.group(2, 3, 4, 5), device.model, device.finger_width, device.length)
        checked += 1
    print(f"{checked} transistor lines match finger_line")
    assert checked == sum(device.fingers for device in design.transistors.values())


def test_finger_widths_lie_inside_one_bin():
    edges = (0.42, 0.55, 1.0, 3.0, 5.0, 7.0)
    for device in load_design(DESIGN).transistors.values():
        assert device.finger_width not in edges, device.name
        assert 0.42 < device.finger_width < 7.0, device.name


def test_garbled_design_fails(tmp_path):
    garbled = tmp_path / "track_hold_20m.toml"
    garbled.write_text(DESIGN.read_text().replace("[device.M8]", "[device.M8"))
    result = run_netlister(garbled, tmp_path / "out")
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr


def test_design_without_a_drawn_device_fails(tmp_path):
    extra = tmp_path / "track_hold_20m.toml"
    extra.write_text(DESIGN.read_text() + '\n[device.M9]\nmodel = "nfet_01v8"\nfinger_width = 2.0\nfingers = 1\nlength = 0.15\nwell = "vss"\n')
    result = run_netlister(extra, tmp_path / "out")
    assert result.returncode != 0
    assert "M9" in result.stderr


def test_drawn_schematic_holds_the_sizes():
    from emmfit.netlist import sized_schematic
    schematic = ROOT / "xschem" / "track_hold.sch"
    text = schematic.read_text()
    sized, _ = sized_schematic(text, load_design(DESIGN), "xschem/track_hold.sch")
    assert sized == text, "run python3 -m emmfit.netlist design/track_hold_20m.toml --resize-drawn"


def old_views(out):
    out.mkdir(parents=True, exist_ok=True)
    for name in ("track_hold.spice", "track_hold.sch"):
        (out / name).write_text("* view of an earlier run\n")


def test_failed_netlist_removes_the_old_views(tmp_path):
    extra = tmp_path / "track_hold_20m.toml"
    extra.write_text(DESIGN.read_text() + '\n[device.M9]\nmodel = "nfet_01v8"\nfinger_width = 2.0\nfingers = 1\nlength = 0.15\nwell = "vss"\n')
    out = tmp_path / "out"
    old_views(out)
    result = run_netlister(extra, out)
    print(result.stderr)
    assert result.returncode != 0
    assert not (out / "track_hold.spice").exists()
    assert not (out / "track_hold.sch").exists()


def test_make_netlist_of_a_garbled_design_removes_the_old_views(tmp_path):
    garbled = tmp_path / "track_hold_20m.toml"
    garbled.write_text(DESIGN.read_text().replace("[device.M8]", "[device.M8"))
    build = tmp_path / "build"
    old_views(build)
    result = subprocess.run(["make", "--no-print-directory", "netlist", f"DESIGN={garbled}", f"BUILD={build}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr
    assert not (build / "track_hold.spice").exists()
    assert not (build / "track_hold.sch").exists()


def test_resize_of_a_missing_schematic_fails_without_traceback(tmp_path):
    absent = tmp_path / "nonexistent.sch"
    result = subprocess.run([sys.executable, "-m", "emmfit.netlist", str(DESIGN), "--resize-drawn", "--schematic", str(absent)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode != 0
    assert f"{absent}: file not found" in result.stderr
    assert "Traceback" not in result.stderr
