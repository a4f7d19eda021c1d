"""Settling extrapolation against a long track phase"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from emmfit.bench.settling import measure
from emmfit.bench.waveform import read_wrdata
from emmfit.review import run_case

ROOT = Path(__file__).resolve().parent.parent
SS_COLD_LOW = ("ss", 1.62, -40, "high", "high")


@pytest.fixture(scope="module")
def undersized_netlist(tmp_path_factory):
    """The schematic netlist with the undersized-switch patch applied to a copy of the size file."""
    work = tmp_path_factory.mktemp("undersized")
    shutil.copytree(ROOT / "design", work / "design")
    patch = ROOT / "tests" / "cases" / "undersized_switch.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=work, check=True, capture_output=True)
    result = subprocess.run([sys.executable, "-m", "emmfit.netlist", str(work / "design" / "track_hold_20m.toml"),
                             "--out", str(work / "build")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return work / "build" / "track_hold.spice"


def settling_of(deck, netlist, folder):
    run_case(ROOT / deck, SS_COLD_LOW, netlist, folder)
    worst, steps = measure(read_wrdata(folder / "settling.dat"), 1.62)
    for seconds, step, start, extrapolated in steps:
        print(f"{deck}: step {step:+.3f} V at {start * 1e9:.1f} ns, {seconds * 1e9:.2f} ns, extrapolated {extrapolated}")
    return worst, steps


def test_extrapolated_time_matches_a_long_track(undersized_netlist, tmp_path):
    short, short_steps = settling_of("benches/settling.sp", undersized_netlist, tmp_path / "short")
    long, long_steps = settling_of("benches/review/settling_long.sp", undersized_netlist, tmp_path / "long")
    assert any(extrapolated for _, _, _, extrapolated in short_steps), "the fault should need extrapolation at ss"
    assert not any(extrapolated for _, _, _, extrapolated in long_steps)
    print(f"extrapolated {short * 1e9:.2f} ns, simulated {long * 1e9:.2f} ns")
    assert short == pytest.approx(long, rel=0.10)
