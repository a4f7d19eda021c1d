"""Table figures against a second calculation."""

import math

import numpy as np
import pytest

from emmfit.bench.waveform import read_wrdata
from emmfit.corners import header
from emmfit.lut.sweep import DEVICES, RON_VDS, Corner
from emmfit.netlist import finger_line
from fresh_points import Point, run, table, unity_crossing

CORNER = Corner("tt", 27)
DEVICE_NAMES = ("nfet_01v8", "pfet_01v8")
OPTIONS = ".option reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-18"
FINGER = "P"

RON_POINTS = (Point(0.15, 1.8, 0.0, 0.4), Point(0.15, 1.0, 0.0, 1.2))
RON_STEP = 0.001
RON_SPAN = 0.010

FT_POINTS = (Point(0.15, 1.0, 0.9, 0.0), Point(1.0, 1.0, 0.9, 0.0))
FT_START = 1e7
FT_STOP = 1e12
FT_PER_DECADE = 100

STRONG = Point(0.15, 1.2, 0.9, 0.0)
GM_POINTS = (Point(0.5, 0.8, 1.2, 0.2), STRONG)
GM_STEP = 0.001

# A 1 mV central difference is off by about (1 mV / (VGS - VTH))^2 / 6, far
# below the 0.5 percent allowed.
GM_TOLERANCE = 0.005

# Over 5 mV the triode I-V bends by about (1 + delta) 5 mV / (2 (VGS - VTH)),
# some 0.3 percent at VGS = 1.8 V, VSB = 0.4 V and 2 percent at VGS = 1.0 V,
# VSB = 1.2 V, as much as the series resistance at the second point. The
# expected offset of ron from 1/slope is therefore taken from quadratic fits of
# the two halves of the sweep. It holds the bend of the forward half and the
# step in curvature at VDS = 0, where source and drain swap, which shifts the
# central difference. The cubic terms that the fits leave out came to under
# 0.02 percent at these points, so 0.1 percent is allowed.
RON_TOLERANCE = 0.001

# A floor is added to the resistive bound of the crossing for the interpolation
# between frequency points and for terms beyond second order.
FT_FLOOR = 0.005


def instance_value(device, value):
    return f"@m.x{FINGER.lower()}.{DEVICES[device].instance}[{value}]"


def bench(device, point, commands):
    """One finger at a point, with the drain, gate and bulk held by sources."""
    polarity = DEVICES[device].polarity
    lines = [
        f"* {device} at L = {point.length:g} um, VGS = {point.vgs:g} V, VDS = {point.vds:g} V, VSB = {point.vsb:g} V",
        header(CORNER.process, 1.8, CORNER.temp).rstrip(),
        OPTIONS,
        f"Vg g 0 dc {polarity * point.vgs:g} ac 1",
        f"Vd d 0 dc {polarity * point.vds:g}",
        f"Vb b 0 dc {-polarity * point.vsb:g}",
        finger_line(FINGER, ("d", "g", "0", "b"), device, DEVICES[device].finger_width, point.length),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *commands,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def printed(values, name):
    """The one finite number that ngspice printed under the name."""
    found = values.get(name)
    assert found is not None, f"ngspice printed no {name}"
    assert len(found) == 1, f"ngspice printed {name} {len(found)} times"
    assert math.isfinite(found[0]), f"{name} = {found[0]} is not a finite number"
    return found[0]


def columns(path, names, scale, expected):
    """Columns of a wrdata file whose scale must follow the expected sweep."""
    data = read_wrdata(path)
    assert list(data) == [scale, *names], f"{path}: columns {list(data)}"
    values = {name: np.array(data[name]) for name in data}
    assert len(values[scale]) == len(expected), f"{path}: {len(values[scale])} rows, {len(expected)} expected"
    assert np.allclose(values[scale], expected, rtol=1e-6, atol=1e-9), f"{path}: {scale} off the sweep"
    return values


def grid_index(lookup_table, length):
    axis = lookup_table.axes["l"]
    index = int(np.argmin(np.abs(axis - length)))
    assert abs(axis[index] - length) < 1e-9, f"L = {length:g} um is not a grid length"
    return index


def series_resistance(lookup_table, length):
    index = grid_index(lookup_table, length)
    return lookup_table.record["rs"][index] + lookup_table.record["rd"][index]


@pytest.mark.parametrize("device", DEVICE_NAMES)
@pytest.mark.parametrize("point", RON_POINTS, ids=lambda point: f"vgs{point.vgs:g}-vsb{point.vsb:g}")
def test_ron_matches_slope_at_zero_drain_bias(device, point, tmp_path):
    lookup_table = table(device, CORNER)
    polarity = DEVICES[device].polarity
    count = round(2 * RON_SPAN / RON_STEP) + 1
    sweep = np.linspace(-RON_SPAN, RON_SPAN, count)

    # Sweep the drain through zero
    commands = [f"dc vd {-RON_SPAN:g} {RON_SPAN:g} {RON_STEP:g}", "wrdata ron.dat i(vd)"]
    run(tmp_path, bench(device, point, commands), "ron.sp")
    data = columns(tmp_path / "ron.dat", ["i(vd)"], "v-sweep", sweep)

    # Mirror the pfet onto forward VDS and current
    vds = polarity * data["v-sweep"]
    current = -polarity * data["i(vd)"]
    order = np.argsort(vds)
    vds, current = vds[order], current[order]
    zero = count // 2
    assert vds[zero] == pytest.approx(0.0, abs=1e-12)

    # Take the slope at zero and the bend of each half
    slope = (current[zero + 1] - current[zero - 1]) / (vds[zero + 1] - vds[zero - 1])
    curvature, conductance, _ = np.polyfit(vds[zero:], current[zero:], 2)
    reverse_curvature = np.polyfit(vds[:zero + 1], current[:zero + 1], 2)[0]
    bend = -curvature * RON_VDS / conductance
    kink = (curvature - reverse_curvature) * RON_STEP / (2 * conductance)
    expected = (1 + kink) / (1 - bend) - 1

    ron = lookup_table.lookup("ron", point.length, point.vgs, vsb=point.vsb)
    deviation = ron * slope - 1
    share = series_resistance(lookup_table, point.length) / ron
    print(f"{device} L = {point.length:g} um, VGS = {point.vgs:g} V, VSB = {point.vsb:g} V: "
          f"1/slope at 0 {1 / slope:.2f} ohm, table ron {ron:.2f} ohm, ron x slope - 1 {100 * deviation:+.3f} percent, "
          f"bend over {RON_VDS * 1e3:g} mV {100 * bend:+.3f} percent, kink {100 * kink:+.3f} percent, "
          f"residual {100 * (deviation - expected):+.4f} percent, series resistance {100 * share:.1f} percent of ron")
    assert RON_TOLERANCE < share / 2, "the tolerance would hide a missing series resistance"
    assert abs(deviation - expected) < RON_TOLERANCE, f"ron off 1/slope by {100 * (deviation - expected):+.4f} percent beyond the bend"


@pytest.mark.parametrize("device", DEVICE_NAMES)
@pytest.mark.parametrize("point", FT_POINTS, ids=lambda point: f"l{point.length:g}")
def test_ft_matches_unity_current_gain(device, point, tmp_path):
    lookup_table = table(device, CORNER)
    count = round(FT_PER_DECADE * math.log10(FT_STOP / FT_START)) + 1
    frequencies = np.logspace(math.log10(FT_START), math.log10(FT_STOP), count)
    overlaps = ("cgso", "cgdo", "cgbo")

    # Drive the gate with the drain at AC ground
    names = ["real(i(vd))", "imag(i(vd))", "real(i(vg))", "imag(i(vg))"]
    commands = ["op", *[f"print {instance_value(device, name)}" for name in overlaps],
                f"ac dec {FT_PER_DECADE} {FT_START:g} {FT_STOP:g}", "wrdata ft.dat " + " ".join(names)]
    values = run(tmp_path, bench(device, point, commands), "ft.sp")
    data = columns(tmp_path / "ft.dat", names, "frequency", frequencies)
    overlap = sum(printed(values, instance_value(device, name)) for name in overlaps)

    # Interpolate the unity current gain in the logarithms
    drain = np.hypot(data["real(i(vd))"], data["imag(i(vd))"])
    gate = np.hypot(data["real(i(vg))"], data["imag(i(vg))"])
    gain = np.log(drain / gate)
    unity = unity_crossing(frequencies, gain)

    # Correct for the drain's capacitive current
    # With i(drain) = gm + j w Cdg and i(gate) = j w Cgg, unity gain falls at
    # gm / (2 pi sqrt(Cgg^2 - Cdg^2)), so the crossing lies above fT by
    # 1 / sqrt(1 - (Cdg / Cgg)^2). Cdg holds the overlap and the drain's share
    # of the channel charge, about 0.3 to 0.4 of Cgg in saturation, so the
    # crossing lies 5 to 10 percent above fT. The overlap alone (the table's
    # cgd) would account for only 2 percent of that. Cdg and Cgg are read at
    # the lowest frequency of the run, where the currents are still linear in
    # w and already hold the first-order effect of the series resistances.
    cdg = data["imag(i(vd))"][0] / (2 * math.pi * FT_START)
    cgg = data["imag(i(vg))"][0] / (2 * math.pi * FT_START)
    excess = 1 / math.sqrt(1 - (cdg / cgg) ** 2)

    # Bound the remainder by the series resistances
    # What is left is second order, of relative size (w / wT) w R C with C
    # below Cgg, so at the crossing it stays below w (Rs + Rd) Cgg.
    resistance = series_resistance(lookup_table, point.length)
    tolerance = FT_FLOOR + 2 * math.pi * unity * resistance * abs(cgg)

    ft = lookup_table.lookup("ft", point.length, point.vgs, point.vds, point.vsb)
    error = unity / (excess * ft) - 1
    share = overlap / lookup_table.lookup("cgg", point.length, point.vgs, point.vds, point.vsb)
    print(f"{device} L = {point.length:g} um, VGS = {point.vgs:g} V, VDS = {point.vds:g} V: "
          f"unity current gain {unity / 1e9:.4f} GHz, table fT {ft / 1e9:.4f} GHz, "
          f"Cdg/Cgg {abs(cdg / cgg):.3f} so crossing expected {100 * (excess - 1):.2f} percent above fT, "
          f"left {100 * error:+.2f} percent against {100 * tolerance:.2f} percent allowed, overlaps {100 * share:.1f} percent of cgg")
    assert tolerance < share, "the tolerance would hide a missing overlap capacitance"
    assert abs(error) < tolerance, f"crossing off fT by {100 * error:+.2f} percent beyond the drain's capacitive current"


@pytest.mark.parametrize("device", DEVICE_NAMES)
@pytest.mark.parametrize("point", GM_POINTS, ids=lambda point: f"l{point.length:g}-vgs{point.vgs:g}")
def test_gm_matches_finite_difference(device, point, tmp_path):
    lookup_table = table(device, CORNER)
    polarity = DEVICES[device].polarity
    centre = polarity * point.vgs
    sweep = np.array([centre - GM_STEP, centre, centre + GM_STEP])

    # Step the gate by one millivolt each way
    commands = [f"dc vg {centre - GM_STEP:g} {centre + GM_STEP:g} {GM_STEP:g}", "wrdata gm.dat i(vd)",
                "op", f"print {instance_value(device, 'gm')}"]
    values = run(tmp_path, bench(device, point, commands), "gm.sp")
    data = columns(tmp_path / "gm.dat", ["i(vd)"], "v-sweep", sweep)
    instance_gm = printed(values, instance_value(device, "gm"))

    # Take the central difference of the forward current
    current = -polarity * data["i(vd)"]
    vgs = polarity * data["v-sweep"]
    gm = (current[2] - current[0]) / (vgs[2] - vgs[0])

    table_gm = lookup_table.lookup("gm", point.length, point.vgs, point.vds, point.vsb)
    error = table_gm / gm - 1
    correction = table_gm / instance_gm - 1
    print(f"{device} L = {point.length:g} um, VGS = {point.vgs:g} V, VDS = {point.vds:g} V, VSB = {point.vsb:g} V: "
          f"central difference {gm * 1e6:.3f} uS, table gm {table_gm * 1e6:.3f} uS ({100 * error:+.3f} percent), "
          f"instance gm {instance_gm * 1e6:.3f} uS ({100 * correction:+.2f} percent)")
    assert abs(error) < GM_TOLERANCE, f"table gm off the central difference by {100 * error:+.3f} percent"
    if point == STRONG:
        assert abs(correction) > GM_TOLERANCE, "the series resistance should move gm by more than the tolerance"
