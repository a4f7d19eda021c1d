"""Predict bench figures against a second calculation."""

import math

import numpy as np
import pytest

from emmfit.bench.predict import Predicted, simulate
from emmfit.bench.waveform import read_wrdata
from emmfit.corners import header
from emmfit.lut.sweep import DEVICES, Corner
from emmfit.netlist import finger_line
from fresh_points import run, table, unity_crossing

CORNER = Corner("tt", 27)
THERMAL_VOLTAGE = 1.380649e-23 * (CORNER.temp + 273.15) / 1.602176634e-19
CELL = ".subckt track_hold vin vout clk vdd vss\n.ends\n"

# Square law at L = 4 um and about 0.26 V of overdrive. Moderate inversion and
# mobility reduction keep gm a few percent below 2 ID / (VGS - VTH) here, so
# the window reaches 6 percent below and 1 percent above.
STRONG_WINDOW = (0.94, 1.01)

# Subthreshold slope at L = 2 um and 1.355 nA, gm/ID about 26. n = 1 + gmb/gm
# holds only the body effect, while the swing of the BSIM4 model also holds its
# NFACTOR, CIT and CDSC terms and the smoothing of the effective gate drive.
# gm came out 14 percent short of ID / (n kT/q) at this point, so the window
# allows up to 25 percent short and no excess.
WEAK_WINDOW = (0.75, 1.0)

FT_START = 1e6
FT_STOP = 1e11
FT_PER_DECADE = 100

# A floor is added to the resistive bound of the crossing for the interpolation
# between frequency points, for terms beyond second order and for the Newton
# tolerance of the two operating points at the default reltol.
FT_FLOOR = 0.005


def device(name, model, length, fingers, current, vds=0.9, vsb=0.0):
    """A bias point for the bench; the predicted figures and targets are not judged here."""
    return Predicted(name, model, length, 2.0, fingers, current, vds, vsb,
                     gm_target=math.nan, ft_target=math.nan, gm=math.nan, ft=math.nan)


def bench_run(folder, devices, values):
    folder.mkdir()
    header_path = folder / "header.spice"
    header_path.write_text(header(CORNER.process, 1.8, CORNER.temp))
    netlist_path = folder / "cell.spice"
    netlist_path.write_text(CELL)
    return simulate(devices, header_path, netlist_path, folder, values)


def test_strong_inversion_gm_matches_square_law(tmp_path):
    point = device("strong", "nfet_01v8", 4.0, 1, 3.782e-6)
    simulated, = bench_run(tmp_path / "bench", [point], ("vth",))
    overdrive = simulated.vgs - simulated.instance["vth"]
    expected = 2 * simulated.current / overdrive
    ratio = simulated.gm / expected
    print(f"nfet_01v8 L = 4 um, ID = {simulated.current * 1e6:.4f} uA: VGS {simulated.vgs:.4f} V, "
          f"VTH {simulated.instance['vth']:.4f} V, bench gm {simulated.gm * 1e6:.3f} uS, "
          f"2 ID / (VGS - VTH) {expected * 1e6:.3f} uS, ratio {ratio:.4f}")
    assert 0.2 <= overdrive <= 0.3, f"overdrive {overdrive:.3f} V is not the strong-inversion point of the test"
    low, high = STRONG_WINDOW
    assert low <= ratio <= high, f"bench gm is {ratio:.4f} times 2 ID / (VGS - VTH), outside {low} to {high}"


def test_weak_inversion_gm_matches_subthreshold_slope(tmp_path):
    point = device("weak", "nfet_01v8", 2.0, 1, 1.355e-9)
    simulated, = bench_run(tmp_path / "bench", [point], ("vth", "gm", "gmbs"))
    slope_factor = 1 + simulated.instance["gmbs"] / simulated.instance["gm"]
    expected = simulated.current / (slope_factor * THERMAL_VOLTAGE)
    ratio = simulated.gm / expected
    gm_id = simulated.gm / simulated.current
    print(f"nfet_01v8 L = 2 um, ID = {simulated.current * 1e9:.4f} nA: VGS {simulated.vgs:.4f} V, "
          f"VTH {simulated.instance['vth']:.4f} V, gm/ID {gm_id:.3f} /V, n from gmb/gm {slope_factor:.4f}, "
          f"n from gm/ID {1 / (gm_id * THERMAL_VOLTAGE):.4f}, bench gm {simulated.gm * 1e9:.4f} nS, "
          f"ID / (n kT/q) {expected * 1e9:.4f} nS, ratio {ratio:.4f}")
    assert gm_id > 22, f"gm/ID {gm_id:.2f} /V is not the weak-inversion point of the test"
    low, high = WEAK_WINDOW
    assert low <= ratio <= high, f"bench gm is {ratio:.4f} times ID / (n kT/q), outside {low} to {high}"


def ac_deck(point, vgs):
    """The device at the bench's bias, its gate fed by an AC current source and its drain at AC ground."""
    polarity = DEVICES[point.device].polarity
    names = ["real(i(vd))", "imag(i(vd))", "real(v(g))", "imag(v(g))"]
    lines = [f"* {point.device} {point.fingers} x {point.finger_width:g} um / {point.length:g} um, gate fed by current",
             header(CORNER.process, 1.8, CORNER.temp).rstrip(),
             f"Vbias bias 0 dc {polarity * vgs:.9g}",
             # Hold the gate's DC bias through an inductor that is open at every frequency of the sweep
             "Lbias bias g 1e9",
             "Iin 0 g dc 0 ac 1",
             f"Vd d 0 dc {polarity * point.vds:g}",
             f"Vb b 0 dc {-polarity * point.vsb + 0.0:g}"]
    lines += [finger_line(f"F{finger}", ("d", "g", "0", "b"), point.device, point.finger_width, point.length)
              for finger in range(point.fingers)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op", "print i(vd)",
              f"ac dec {FT_PER_DECADE} {FT_START:g} {FT_STOP:g}", "wrdata ft.dat " + " ".join(names),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", names


FT_POINTS = (
    device("input", "nfet_01v8", 0.5, 3, 7.479e-5),
    device("load", "pfet_01v8", 1.0, 1, 3.639e-6),
)


@pytest.mark.parametrize("point", FT_POINTS, ids=lambda point: point.device)
def test_bench_ft_matches_unity_current_gain(point, tmp_path):
    simulated, = bench_run(tmp_path / "bench", [point], ())
    lookup_table = table(point.device, CORNER)
    count = round(FT_PER_DECADE * math.log10(FT_STOP / FT_START)) + 1
    frequencies = np.logspace(math.log10(FT_START), math.log10(FT_STOP), count)

    # Sweep the current gain at the bench's gate voltage
    text, names = ac_deck(point, simulated.vgs)
    values = run(tmp_path / "ac", text, "ft.sp")
    data = {name: np.array(series) for name, series in read_wrdata(tmp_path / "ac" / "ft.dat").items()}
    assert list(data) == ["frequency", *names], f"ft.dat columns {list(data)}"
    assert np.allclose(data["frequency"], frequencies, rtol=1e-6), "ft.dat frequencies off the sweep"
    current = abs(values["i(vd)"][0])
    assert current == pytest.approx(point.current, rel=0.005), f"the AC deck carries {current:.6g} A"

    # Interpolate the unity current gain in the logarithms
    gate = data["real(v(g))"] + 1j * data["imag(v(g))"]
    drain = data["real(i(vd))"] + 1j * data["imag(i(vd))"]
    gain = np.log(np.abs(drain))
    unity = unity_crossing(frequencies, gain)

    # Correct for the drain's capacitive current
    # With the gate voltage v, the gate takes j w Cgg v and the drain gm v - j w
    # Cdg v, so unity gain falls at gm / (2 pi sqrt(Cgg^2 - Cdg^2)), above fT
    # by 1 / sqrt(1 - (Cdg / Cgg)^2). Both are read at the lowest frequency.
    omega = 2 * math.pi * FT_START
    cgg = abs((1 / gate[0]).imag) / omega
    cdg = abs((drain[0] / gate[0]).imag) / omega
    excess = 1 / math.sqrt(1 - (cdg / cgg) ** 2)

    # Bound the remainder by the series resistances of the fingers in parallel
    index = int(np.argmin(np.abs(lookup_table.axes["l"] - point.length)))
    assert abs(lookup_table.axes["l"][index] - point.length) < 1e-9, f"L = {point.length:g} um is not a grid length"
    resistance = (lookup_table.record["rs"][index] + lookup_table.record["rd"][index]) / point.fingers
    tolerance = FT_FLOOR + 2 * math.pi * unity * resistance * cgg

    error = unity / (excess * simulated.ft) - 1
    print(f"{point.device} {point.fingers} x 2 um / {point.length:g} um, ID = {simulated.current * 1e6:.4f} uA, "
          f"VGS {simulated.vgs:.4f} V: bench fT {simulated.ft / 1e9:.4f} GHz, unity current gain {unity / 1e9:.4f} GHz, "
          f"Cdg/Cgg {cdg / cgg:.3f} so crossing expected {100 * (excess - 1):.2f} percent above fT, "
          f"fT ratio {unity / (excess * simulated.ft):.4f}, left {100 * error:+.2f} percent against "
          f"{100 * tolerance:.2f} percent allowed")
    assert abs(error) < tolerance, f"crossing off the bench fT by {100 * error:+.2f} percent beyond the drain's capacitive current"
