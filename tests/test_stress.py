"""Stress bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from emmfit.bench import stress
from emmfit.bench.settling import track_phases
from emmfit.corners import header
from emmfit.lut.raw import read_raw
from test_lut_raw import write_raw

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stress.sp"
STANDIN = ROOT / "tests" / "cases" / "stress_planted_standin.spice"
TT = ("tt", 1.8, 27, "nom", "nom")
NS = 1e-9

TWO_DEVICES = """\
* two transistors for the stress bench
.subckt track_hold vin vout clk vdd vss
XA ad ag as ab sky130_fd_pr__nfet_01v8 w=1 l=0.15
XB bd bg bs bb sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def command(folder, netlist, *args, header_text=None):
    """Run the bench as signoff does and return (exit status, stdout, stderr)."""
    header_path = folder / "header.spice"
    header_path.write_text(header(*TT) if header_text is None else header_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header_path),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, "-m", "emmfit.bench.stress", str(DECK), *args], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout, result.stderr


def judge(monkeypatch, capsys, netlist, raw):
    """Judge a raw file in-process, returning (exit status, stdout, stderr)."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    status = stress.main([str(DECK), "--raw", str(raw)])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    return status, printed.out, printed.err


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    assert len(found) == 1, text
    return float(found[0])


def row(text, device, pair):
    """(peak V, at ns, ps above) of one row of the worst-pair table."""
    match = re.search(rf"^{device}\s+.+?\s+{pair}\s+(\S+)\s+(\S+)\s+(\S+)$", text, re.MULTILINE)
    assert match, f"no row for {device} {pair}"
    return tuple(float(value) for value in match.groups())


def failure(status, error, *words):
    assert status != 0
    lines = error.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("stress: error: "), error
    for word in words:
        assert word in lines[0], lines[0]


def two_device_raw(path, time, first, second):
    """Drain and source of XA and XB from (drain, source) waveforms, gate and bulk halfway between."""
    vectors = {"time": np.asarray(time) * NS, "v(vdd)": np.full(len(time), 1.8), "v(vss)": np.zeros(len(time))}
    for name, (drain, source) in (("a", first), ("b", second)):
        middle = (np.asarray(drain) + np.asarray(source)) / 2
        vectors |= {f"v(xdut.{name}d)": drain, f"v(xdut.{name}s)": source,
                    f"v(xdut.{name}g)": middle, f"v(xdut.{name}b)": middle}
    return write_raw(path, vectors)


@pytest.fixture()
def two_devices(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(TWO_DEVICES)
    return path


# Planted stress on a stand-in

def test_planted_pulse_and_junctions(tmp_path):
    print("planted: drain-gate of XA at 2.00 V for 300 ps between 50 ps ramps, so 302.5 ps above 1.95 V, within 5 ps")
    status, printed, _ = command(tmp_path, STANDIN, "--schematic", str(STANDIN))
    assert status == 0
    assert figure(printed, "max_pair_v") == pytest.approx(2.0, abs=0.003)
    assert "max_pair_v comes from XA drain-gate" in printed
    assert re.search(r"^XA\s+A\s+drain-gate\s", printed, re.MULTILINE)
    peak, at, above = row(printed, "XA", "drain-gate")
    assert peak == pytest.approx(2.0, abs=0.003)
    assert 200.05 <= at <= 200.35
    assert above == pytest.approx(302.5, abs=5)
    assert row(printed, "XA", "drain-source")[2] == 0

    # Check both senses, since swapping either would report XP's source at 0.30 V or XN's drain at 0.40 V
    print("planted: XP drain junction forward by 0.25 V, XN source junction by 0.20 V")
    assert figure(printed, "max_forward_v") == pytest.approx(0.25, abs=0.003)
    assert "max_forward_v from XP drain junction" in printed
    assert re.search(r"^XN\s+N\s+source junction\s+0\.2000\s", printed, re.MULTILINE)
    assert "7 ideal sources, not devices and not judged" in printed
    assert "2 R or C lines of wiring parasitics, not judged" in printed


def test_schematic_names_by_net_bases():
    schematic = stress.Subcircuit(Path("schematic"), (), (
        stress.Device("XM3", "sky130_fd_pr__nfet_01v8", ("p", "g", "vin", "w")),
        stress.Device("XMS", "sky130_fd_pr__nfet_01v8", ("vout", "g", "vin", "w")),
        stress.Device("XMC[1]", "sky130_fd_pr__pfet_01v8", ("phib", "clk", "vdd", "vdd")),
        stress.Device("XMC[0]", "sky130_fd_pr__pfet_01v8", ("phib", "clk", "vdd", "vdd"))), 0, 0)
    extracted = [stress.Device("X1", "sky130_fd_pr__nfet_01v8", ("vin__label0xt2", "g__a_1t4", "p__a_3t1", "w__w_3t1")),
                 stress.Device("X9", "sky130_fd_pr__pfet_01v8", ("vdd__label2xt8", "clk__t0", "phib__a_7t2", "vdd__t0")),
                 stress.Device("X4", "sky130_fd_pr__nfet_01v8_lvt", ("vout__t0", "g", "vin", "w"))]
    names = stress.schematic_names(stress.Subcircuit(Path("extracted"), (), tuple(extracted), 0, 0), schematic)
    assert names == {"X1": "M3", "X9": "MC[1]/MC[0]", "X4": "no match"}


# Hand figure on the real block

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("schematic")
    result = subprocess.run([sys.executable, "-m", "emmfit.netlist", str(ROOT / "design" / "track_hold_20m.toml"),
                             "--out", str(work / "build")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    netlist = work / "build" / "track_hold.spice"
    status, printed, _ = command(work, netlist, "--schematic", str(netlist))
    assert status == 0
    return netlist, work / "stress.raw", printed


def sizes(netlist):
    """W and L in um of each device of the schematic netlist, by name."""
    found = {}
    for line in netlist.read_text().splitlines():
        if line.startswith("X"):
            values = dict(re.findall(r"\b([WL])=(\S+)", line))
            found[line.split()[0]] = (float(values["W"]), float(values["L"]))
    return found


def bootstrap_by_hand(netlist, vdd):
    """CB against the capacitance hanging on g and q, from the sizes and the kit's per-area figures.

    Gates count Cox W L and the overlap of both edges (toxe and cgso of the kit's 1.8 V transistor
    models). Junctions count at zero bias (the area, sidewall and gate-edge capacitances of the same
    models at tt). CB counts 2 fF/um2 over each side widened by 0.15 um, as the kit's MIM model does.
    """
    size = sizes(netlist)
    epsilon_ox = 3.9 * 8.854e-12
    n_cox, p_cox = epsilon_ox / 4.148e-9 * 1e-12, epsilon_ox / 4.23e-9 * 1e-12
    n_overlap, p_overlap = 2.449e-10 * 1e-6, 5.249e-11 * 1e-6

    def gate(name, cox, overlap):
        width, length = size[name]
        return cox * width * length + 2 * overlap * width

    def junction(name, area, sidewall, edge):
        width, _ = size[name]
        diffusion = 0.29 * width
        perimeter = 2 * (width + 0.29)
        return area * diffusion + sidewall * (perimeter - width) + edge * width

    # On n-channel gates on g, M4's channel on q, M2's overlap to vdd, M7's drains and M2's source junctions
    parasitic = sum(gate(name, n_cox, n_overlap) for name in ("XMS", "XMB1", "XM3", "XM5B"))
    parasitic += gate("XM4", p_cox, p_overlap) + p_overlap * size["XM2"][0]
    parasitic += sum(junction(name, 1.35e-15, 3.67e-17, 2.38e-16) for name in size if name.startswith("XM7["))
    parasitic += junction("XM2", 0.741e-15, 9.89e-17, 2.39e-16)
    parasitic += junction("XM4", 0.741e-15, 9.89e-17, 2.39e-16)
    width, length = size["XCB"]
    boost = 2e-15 * (width + 0.15) * (length + 0.15)
    print(f"hand: CB {boost * 1e15:.1f} fF against {parasitic * 1e15:.1f} fF on g and q")
    return vdd * boost / (boost + parasitic)


def test_switch_gate_to_drain_against_hand_figure(schematic_run):
    netlist, raw, _ = schematic_run
    vectors = read_raw(raw)
    subcircuit = stress.read_subcircuit(netlist)
    voltages = stress.Voltages(vectors, subcircuit, *stress.read_instance(DECK))
    switch = next(device for device in subcircuit.devices if device.name == "XMS")
    time = vectors["time"]

    # Middle of the fifth track phase, on the sine
    start, end = track_phases(time, vectors["v(clk)"], 1.8)[4]
    middle = (start + end) / 2
    simulated = np.interp(middle, time, stress.pair_waveform(voltages, switch, 0, 1))
    lag = np.interp(middle, time, vectors["v(vin)"] - vectors["v(vout)"])
    hand = bootstrap_by_hand(netlist, 1.8) + lag
    print(f"MS gate to drain at {middle / NS:.2f} ns: {simulated:.4f} V simulated, {hand:.4f} V by hand "
          f"(lag {lag * 1e3:+.1f} mV)")

    # Check to 0.06 V, enough to catch CB or the parasitics off by 2 or the divider turned over
    assert simulated == pytest.approx(hand, abs=0.06)


# Worst pair and time above the limit

@pytest.mark.parametrize("swapped", [False, True])
def test_larger_excursion_wins_in_either_sign(monkeypatch, capsys, tmp_path, two_devices, swapped):
    time = [0, 1, 2, 3, 4]
    positive, negative = [0, 1.2, 0, 0, 0], [0, 0, 0, 1.5, 0]
    drain, source = (negative, positive) if swapped else (positive, negative)
    raw = two_device_raw(tmp_path / "one.raw", time, (drain, source), ([0] * 5, [0] * 5))
    status, printed, _ = judge(monkeypatch, capsys, two_devices, raw)
    assert status == 0
    assert row(printed, "XA", "drain-source") == (1.5, 3.0, 0.0)
    assert figure(printed, "max_pair_v") == 1.5


@pytest.mark.parametrize("larger", ["XA", "XB"])
def test_larger_device_wins_in_either_order(monkeypatch, capsys, tmp_path, two_devices, larger):
    time = [0, 1, 2]
    high, low = ([0, 1.7, 0], [0] * 3), ([0, 1.4, 0], [0] * 3)
    raw = two_device_raw(tmp_path / "two.raw", time, *((high, low) if larger == "XA" else (low, high)))
    status, printed, _ = judge(monkeypatch, capsys, two_devices, raw)
    assert status == 0
    assert figure(printed, "max_pair_v") == 1.7
    assert f"max_pair_v comes from {larger} drain-source" in printed


def test_time_above_limit_just_past_and_just_inside(monkeypatch, capsys, tmp_path, two_devices):
    time = [0, 1, 1.5, 2.5, 3, 4]
    above, below = [0, 0, 1.951, 1.951, 0, 0], [0, 0, 1.949, 1.949, 0, 0]
    raw = two_device_raw(tmp_path / "edge.raw", time, (above, [0] * 6), (below, [0] * 6))
    status, printed, _ = judge(monkeypatch, capsys, two_devices, raw)
    assert status == 0
    print("1.951 V for 1 ns with 0.5 ns ramps: 1000 ps plus 0.26 ps on each ramp")
    assert row(printed, "XA", "drain-source")[2] == pytest.approx(1000.5, abs=0.1)
    assert row(printed, "XB", "drain-source") == (1.949, 1.5, 0.0)
    assert "1 of 12 pairs exceed 1.95 V" in printed


@pytest.mark.parametrize("higher", ["drain", "source"])
def test_time_above_limit_with_either_terminal_higher(monkeypatch, capsys, tmp_path, two_devices, higher):
    time = [0, 1, 1.5, 2.5, 3, 4]
    pulse, flat = [0, 0, 2.0, 2.0, 0, 0], [0] * 6
    raw = two_device_raw(tmp_path / "pulse.raw", time, (pulse, flat) if higher == "drain" else (flat, pulse),
                         (flat, flat))
    status, printed, _ = judge(monkeypatch, capsys, two_devices, raw)
    assert status == 0
    print(f"XA {higher} 2.00 V above the other for 1 ns with 0.5 ns ramps: 1000 ps plus 12.5 ps on each ramp")
    peak, at, above = row(printed, "XA", "drain-source")
    assert (peak, at) == (2.0, 1.5)
    assert above == pytest.approx(1025.0, abs=0.1)
    assert figure(printed, "max_pair_v") == 2.0
    assert "1 of 12 pairs exceed 1.95 V" in printed


@pytest.mark.parametrize("swapped", [False, True])
def test_time_above_limit_counts_both_signs(monkeypatch, capsys, tmp_path, two_devices, swapped):
    time = [0, 1, 1.5, 2.5, 3, 4, 4.5, 5.5, 6, 7]
    higher, lower = [0, 0, 2.0, 2.0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1.98, 1.98, 0, 0]
    pair = (lower, higher) if swapped else (higher, lower)
    raw = two_device_raw(tmp_path / "both.raw", time, pair, ([0] * 10, [0] * 10))
    status, printed, _ = judge(monkeypatch, capsys, two_devices, raw)
    assert status == 0
    print("2.00 V one way for 1025 ps above 1.95 V, then 1.98 V the other way for 1015.15 ps")
    peak, at, above = row(printed, "XA", "drain-source")
    assert (peak, at) == (2.0, 1.5)
    assert above == pytest.approx(2040.2, abs=0.1)
    assert figure(printed, "max_pair_v") == 2.0


# Repeated time points

@pytest.mark.parametrize("time, drain, note", [
    ([0, 1, 2, 2, 3], [0, 1.0, 1.6, 1.2, 0], "1 repeated time point at a breakpoint; the later of the two kept"),
    ([0, 1, 2, 2, 2, 3], [0, 1.0, 1.7, 1.6, 1.2, 0],
     "1 repeated time point at a breakpoint, with 3 points at it; the last kept"),
], ids=["two", "three"])
def test_repeated_time_keeps_the_last_point(monkeypatch, capsys, tmp_path, two_devices, time, drain, note):
    flat = [0] * len(time)
    raw = two_device_raw(tmp_path / "repeat.raw", time, (drain, flat), (flat, flat))
    status, printed, _ = judge(monkeypatch, capsys, two_devices, raw)
    assert status == 0
    assert note in printed.splitlines()
    assert "4 points over 3.0 ns" in printed
    assert row(printed, "XA", "drain-source")[:2] == (1.2, 2.0)
    assert figure(printed, "max_pair_v") == 1.2


def test_record_without_repeats_prints_no_note(monkeypatch, capsys, tmp_path, two_devices):
    raw = two_device_raw(tmp_path / "plain.raw", [0, 1, 2], ([0, 1.2, 0], [0] * 3), ([0] * 3, [0] * 3))
    status, printed, _ = judge(monkeypatch, capsys, two_devices, raw)
    assert status == 0 and "repeated" not in printed


# Inputs that must fail

def test_net_missing_from_raw(monkeypatch, capsys, tmp_path, two_devices):
    raw = two_device_raw(tmp_path / "one.raw", [0, 1], ([0, 1], [0, 0]), ([0, 0], [0, 0]))
    vectors = read_raw(raw)
    del vectors["v(xdut.bg)"]
    raw = write_raw(tmp_path / "short.raw", vectors)
    status, _, error = judge(monkeypatch, capsys, two_devices, raw)
    failure(status, error, str(raw), "XB", "net bg", "v(xdut.bg)")


@pytest.mark.parametrize("line, words", [
    ("XA ad ag as ab nokit__nfet_01v8 w=1 l=0.15", ("XA", "nokit__nfet_01v8", "not a kit transistor")),
    ("XA ad ag as sky130_fd_pr__nfet_01v8 w=1 l=0.15", ("XA", "3 nodes", "has 4")),
    ("XA ad sky130_fd_pr__cap_mim_m3_1 w=1 l=1", ("XA", "1 node ", "has 2")),
])
def test_bad_device_lines(monkeypatch, capsys, tmp_path, line, words):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(TWO_DEVICES.replace("XA ad ag as ab sky130_fd_pr__nfet_01v8 w=1 l=0.15", line))
    raw = two_device_raw(tmp_path / "one.raw", [0, 1], ([0, 1], [0, 0]), ([0, 0], [0, 0]))
    status, _, error = judge(monkeypatch, capsys, netlist, raw)
    failure(status, error, str(netlist), *words)


def test_netlist_without_the_subcircuit(monkeypatch, capsys, tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(TWO_DEVICES.replace("track_hold", "other_cell"))
    status, _, error = judge(monkeypatch, capsys, netlist, tmp_path / "unused.raw")
    failure(status, error, str(netlist), "no .subckt track_hold")


@pytest.mark.parametrize("cut", [0, 8])
def test_missing_or_truncated_raw(monkeypatch, capsys, tmp_path, two_devices, cut):
    raw = tmp_path / "one.raw"
    if cut:
        vectors = {"time": [0.0, 1e-9], "v(vdd)": [1.8, 1.8]}
        write_raw(raw, vectors, cut=cut)
    status, _, error = judge(monkeypatch, capsys, two_devices, raw)
    failure(status, error, str(raw))


@pytest.mark.parametrize("time, words", [
    ([0, 1, 2, 1.999, 3], ("point 4: time goes back from 2e-09 s to 1.999e-09 s",)),
    ([0, 1, 1, 0.5, 3], ("point 4: time goes back from 1e-09 s to 5e-10 s",)),
    ([0, 1, np.nan, 2, 3], ("point 3: time that is not finite",)),
    ([1, 1, 1, 1, 1], ("fewer than two points at distinct times",)),
], ids=["just_back", "back_after_a_repeat", "not_finite", "one_time"])
def test_time_that_goes_back_or_is_garbled_fails(monkeypatch, capsys, tmp_path, two_devices, time, words):
    flat = [0] * len(time)
    raw = two_device_raw(tmp_path / "back.raw", time, ([0, 1, 1.2, 1, 0], flat), (flat, flat))
    status, _, error = judge(monkeypatch, capsys, two_devices, raw)
    failure(status, error, str(raw), *words)


def test_truncated_raw_with_a_repeat_fails(monkeypatch, capsys, tmp_path, two_devices):
    raw = tmp_path / "cut.raw"
    write_raw(raw, {"time": [0.0, 1e-9, 1e-9, 2e-9], "v(vdd)": [1.8] * 4}, cut=8)
    status, _, error = judge(monkeypatch, capsys, two_devices, raw)
    failure(status, error, str(raw), "bytes of data")


def test_failing_simulation(tmp_path):
    print("a header with no models: ngspice can't find the kit's subcircuits")
    status, _, error = command(tmp_path, STANDIN, header_text="* no models\n.param vdd=1.8\n")
    failure(status, error, "ngspice failed")
