"""Switch terms: on-resistance and the boosted gate voltage."""

import math
import re
from dataclasses import dataclass

from emmfit.kit import kit_folder

BISECTION_STEPS = 60
KEEPER_FIRST_STEP = 1e-12
KEEPER_GROWTH = 1.02

# Voltages of each net of the bootstrap in hold and in track, for a DC input
HOLD_TRACK = {
    "vss": ("zero", "zero"),
    "vdd": ("vdd", "vdd"),
    "vin": ("vin", "vin"),
    "vout": ("vin", "vin"),
    "w": ("zero", "vin"),
    "p": ("zero", "vin"),
    "x": ("vdd", "vin"),
    "phi": ("zero", "vdd"),
    "phib": ("vdd", "zero"),
    "phibd": ("vdd", "zero"),
    "phid": ("zero", "vdd"),
    "clk": ("zero", "vdd"),
}
BOOSTED = ("g", "q", "n")
MIM_PARAMETER = re.compile(r"^\.param\s+(sw_cap_mim_(?:ca|dw))\s*=\s*\{\s*([0-9.eE+-]+)\s*\+\s*corner_factor\s*\*\s*([0-9.eE+-]+)\s*\}",
                           re.MULTILINE)


class SwitchError(Exception):
    """A switch term that can't be formed from its inputs."""


@dataclass(frozen=True)
class Part:
    """A transistor of the bootstrap as a multiple of one finger of its table."""
    name: str
    length: float
    scale: float
    drain_at_input: bool = False
    table: object = None


@dataclass(frozen=True)
class Bootstrap:
    """The devices, the boost capacitor and the wiring of the nets g, q and n at one corner."""
    nfet: object
    pfet: object
    boost_capacitance: float
    wiring: dict
    gated: tuple
    precharge: Part
    connect: Part
    keeper: Part
    discharge: Part
    pull: Part
    follower: Part = None
    holder: Part = None
    take_back: Part = None

    def table_of(self, device, default):
        return default if device.table is None else device.table

    def gate_of_connect(self, vdd, vin):
        """Level of x in track: the lower of vin and vdd less M5's threshold, since M5 follows p up only while it
        conducts, or vin over the whole range where M5B, gated by g, keeps it at p."""
        if self.follower is not None:
            return vin
        threshold = self.nfet.lookup("vth", self.pull.length, 0.5, 0.05, min(vin, 1.8))
        return min(vin, vdd - threshold)

    def keeper_capacitance(self, vdd):
        """Capacitance that n charges in track: its wiring to every net but g and q, the drain of M8 and the
        source overlap of M7."""
        wiring = sum(farads for other, farads in self.wiring.get("n", {}).items() if other not in BOOSTED)
        drain = self.discharge.scale * self.nfet.lookup("cdd", self.discharge.length, 0.0, vdd / 2, 0.0)
        overlap = self.keeper.scale * self.table_of(self.keeper, self.nfet).lookup("cgs", self.keeper.length, 0.0, 0.0, 0.0)
        return wiring + drain + overlap


@dataclass(frozen=True)
class Term:
    """One share of the charge on the boosted node, in hold and as a function of its track voltage."""
    name: str
    source: str
    hold: float
    track: object

    def at(self, voltage):
        return self.track(voltage)


def on_resistance(table, length, vgs, vsb, fingers):
    """Terminal resistance of a switch of whole fingers at VDS = 0, from 1/gds of the table."""
    if not isinstance(fingers, int) or fingers < 1:
        raise SwitchError(f"fingers must be a whole number of 1 or more, not {fingers!r}")
    return 1.0 / (fingers * table.lookup("gds", length, vgs, 0.0, vsb))


def mim_density(level):
    """Capacitance per area in F/um2 and the width bias in um of cap_mim_m3_1 at a capacitor corner."""
    path = kit_folder("libs.tech/combined/continuous") / f"parameters_cap_{level}.spice"
    if not path.is_file():
        raise SwitchError(f"{path}: model file missing")
    found = {name: float(base) + float(step) for name, base, step in MIM_PARAMETER.findall(path.read_text())}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        if name not in found:
            raise SwitchError(f"{path}: no parameter {name} of the form {{A+corner_factor*B}}")
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def mim_capacitance(width, length, level):
    """Capacitance of one cap_mim_m3_1 of the given sides in um at a capacitor corner."""
    density, bias = mim_density(level)
    return density * (width + bias) * (length + bias)


def net_voltage(net, phase, vdd, vin):
    if net not in HOLD_TRACK:
        raise SwitchError(f"net {net!r} has no known voltage in hold and track")
    level = HOLD_TRACK[net][0 if phase == "hold" else 1]
    return {"zero": 0.0, "vdd": vdd, "vin": vin}[level]


def linear(name, source, farads, hold_plate, hold_other, track_other, plate=None):
    """A capacitor from the boosted node, or from n at its own level, to a node of known voltages."""
    return Term(name, source, farads * (hold_plate - hold_other),
                lambda voltage: farads * ((voltage if plate is None else plate) - track_other))


def boost_terms(circuit, vdd, vin, n_track):
    """Every share of charge of the nets g, q and n, which M4 and M7 join in track, with n at a given level."""
    terms = []
    nfet, pfet = circuit.nfet, circuit.pfet
    x_track = circuit.gate_of_connect(vdd, vin)

    # Boost capacitor; the wiring from q to p, which acts with it, comes with the wiring below
    terms.append(linear("CB", "size file and kit", circuit.boost_capacitance, vdd, 0.0, vin))

    # Wiring of the three nets to every other net
    plates = {"g": (0.0, None), "q": (vdd, None), "n": (0.0, n_track)}
    for net, others in circuit.wiring.items():
        hold_plate, plate = plates[net]
        for other, farads in sorted(others.items()):
            if other in BOOSTED:
                continue
            track = x_track if other == "x" else net_voltage(other, "track", vdd, vin)
            terms.append(linear(f"wiring {net} to {other}", "extraction", farads, hold_plate,
                                net_voltage(other, "hold", vdd, vin), track, plate))

    # The table's qg leaves out the overlap charge, which each term adds from cgs and cgd at zero bias
    def overlaps(table, device):
        return (device.scale * table.lookup("cgs", device.length, 0.0, 0.0, 0.0),
                device.scale * table.lookup("cgd", device.length, 0.0, 0.0, 0.0))

    # Gates on g: MS, MB1 and M3 have their source at vin in both phases, MS its drain too
    for device in circuit.gated:
        table = circuit.table_of(device, nfet)
        source, drain = overlaps(table, device)
        hold = (device.scale * table.lookup("qg", device.length, 0.0, 0.0, 0.0) - source * vin
                - (drain * vin if device.drain_at_input else 0.0))
        terms.append(Term(f"gate of {device.name}", "table qg, cgs and cgd", hold,
                          lambda voltage, device=device, table=table, both=source + drain:
                          device.scale * table.lookup("qg", device.length, min(max(voltage - vin, 0.0), 2.0), 0.0, 0.0)
                          + both * (voltage - vin)))

    # M5B: gate on g, its source on p and drain on x, both at ground and vdd in hold and at vin in track
    follower = circuit.follower
    if follower is not None:
        table = circuit.table_of(follower, nfet)
        source, drain = overlaps(table, follower)
        terms.append(Term(f"gate of {follower.name}", "table qg, cgs and cgd",
                          follower.scale * table.lookup("qg", follower.length, 0.0, 0.0, 0.0) - drain * vdd,
                          lambda voltage, table=table, both=source + drain:
                          follower.scale * table.lookup("qg", follower.length, min(max(voltage - vin, 0.0), 2.0), 0.0, 0.0)
                          + both * (voltage - vin)))

    # M2: every terminal but its source on vdd belongs to the nets, so they hold minus its source charge;
    # on in hold, half its inversion charge sits at the source, and off in track only the overlap
    m2 = circuit.precharge
    inversion = pfet.lookup("qg", m2.length, vdd, 0.0, 0.0) - pfet.lookup("qg", m2.length, 0.0, 0.0, 0.0)
    overlap2, _ = overlaps(pfet, m2)
    terms.append(Term("M2 less its source", "table qg and cgs", -0.5 * m2.scale * inversion - overlap2 * vdd,
                      lambda voltage: overlap2 * (voltage - vdd)))

    # M4: all but its gate x belongs to the nets, which hold minus its gate charge (a magnitude in the pfet table)
    m4 = circuit.connect
    source4, drain4 = overlaps(pfet, m4)
    terms.append(Term("M4 less its gate", "table qg, cgs and cgd",
                      m4.scale * pfet.lookup("qg", m4.length, 0.0, vdd, 0.0) - drain4 * vdd,
                      lambda voltage: m4.scale * pfet.lookup("qg", m4.length, min(max(voltage - x_track, 0.0), 2.0),
                                                               0.0, 0.0) + (source4 + drain4) * (voltage - x_track)))

    # M7: all but its gate on vdd belongs to the nets; M8: only its drain n does, half its inversion charge in hold
    m7, m8 = circuit.keeper, circuit.discharge
    table7 = circuit.table_of(m7, nfet)
    source7, drain7 = overlaps(table7, m7)
    terms.append(Term("M7 less its gate", "table qg, cgs and cgd",
                      -m7.scale * table7.lookup("qg", m7.length, vdd, 0.0, 0.0) - (source7 + drain7) * vdd,
                      lambda voltage: -m7.scale * table7.lookup("qg", m7.length, vdd - n_track,
                                                                min(max(voltage - n_track, 0.0), 2.0), 0.0)
                      + drain7 * (voltage - vdd) + source7 * (n_track - vdd)))

    # MK and MT: their overlaps from n to phib and phi, up to the level at which M7 hands n to MK
    for device, gate, table in ((circuit.holder, "phib", pfet), (circuit.take_back, "phi", nfet)):
        if device is None:
            continue
        source, drain = overlaps(circuit.table_of(device, table), device)
        both = drain + (source if device is circuit.take_back else 0.0)
        terms.append(linear(f"overlap of {device.name}", "table cgs and cgd", both, 0.0,
                            net_voltage(gate, "hold", vdd, vin), net_voltage(gate, "track", vdd, vin), n_track))
    inversion8 = nfet.lookup("qg", m8.length, vdd, 0.0, 0.0) - nfet.lookup("qg", m8.length, 0.0, 0.0, 0.0)
    _, drain8 = overlaps(nfet, m8)
    junction8 = m8.scale * nfet.lookup("cdd", m8.length, 0.0, max(n_track, 0.05), 0.0)
    terms.append(Term("drain of M8", "table qg and cdd", -0.5 * m8.scale * inversion8 - drain8 * vdd,
                      lambda voltage: junction8 * n_track))
    return terms


def boosted_voltage(circuit, vdd, vin, n_track, lost=0.0):
    """Track voltage of g from charge conservation on g, q and n, with n at a given level and a charge lost
    to ground; VB is this less vin."""
    terms = boost_terms(circuit, vdd, vin, n_track)
    held = sum(term.hold for term in terms) - lost

    def excess(voltage):
        return sum(term.at(voltage) for term in terms) - held

    low, high = vin, vin + vdd
    if excess(low) > 0 or excess(high) < 0 or not excess(high) > excess(low):
        raise SwitchError(f"no track voltage of g between {low:g} and {high:g} V holds the charge of hold")
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    voltage = 0.5 * (low + high)
    if not math.isfinite(voltage):
        raise SwitchError("the track voltage of g is not a number")
    return voltage, terms


def boost(circuit, vdd, vin, track_time):
    """Track voltage of g and level of n after track_time, with M7 charging n from g and M8 leaking n to ground.

    g follows n and the charge lost through M8 along straight lines between solutions of the charge
    balance, which the M7 term, the one that is not linear in n, bends by a few millivolts at most."""
    table7 = circuit.table_of(circuit.keeper, circuit.nfet)

    # With MK holding n at vdd, M7 charges n from g only up to its threshold below vdd
    if circuit.holder is not None:
        handover = vdd - table7.lookup("vth", circuit.keeper.length, 0.5, 0.05, 0.0)
        voltage, terms = boosted_voltage(circuit, vdd, vin, handover)
        return voltage, vdd, terms
    start, terms = boosted_voltage(circuit, vdd, vin, 0.0)
    top, _ = boosted_voltage(circuit, vdd, vin, vdd)
    held = sum(term.hold for term in terms)
    slope = (sum(term.at(start + 1e-3) for term in terms) - held) / 1e-3
    m7, m8 = circuit.keeper, circuit.discharge
    capacitance = circuit.keeper_capacitance(vdd)
    level, lost, elapsed, step = 0.0, 0.0, 0.0, KEEPER_FIRST_STEP
    while elapsed < track_time:
        step = min(step, track_time - elapsed)
        gate = start + (top - start) * level / vdd - lost / slope
        charging = m7.scale * table7.lookup("id", m7.length, min(max(vdd - level, 0.0), 2.0),
                                                  min(max(gate - level, 0.0), 2.0), 0.0)
        leaking = m8.scale * circuit.nfet.lookup("id", m8.length, 0.0, min(max(level, 0.0), 2.0), 0.0)
        level = min(max(level + (charging - leaking) * step / capacitance, 0.0), gate)
        lost += leaking * step
        elapsed += step
        step *= KEEPER_GROWTH
    voltage, terms = boosted_voltage(circuit, vdd, vin, level, lost)
    return voltage, level, terms


def part(design, name, tables, drain_at_input=False):
    """A transistor of the size file as a multiple of the finger of its model's table."""
    if name not in design.transistors:
        raise SwitchError(f"{design.path}: no device {name}")
    device = design.transistors[name]
    if device.model not in tables:
        raise SwitchError(f"{design.path}: {name} is {device.model}, and no table of it was given")
    table = tables[device.model]
    return Part(name, device.length, device.fingers * device.finger_width / table.finger_width, drain_at_input, table)


def optional_part(design, name, tables):
    return part(design, name, tables) if name in design.transistors else None


def bootstrap(design, tables, wiring, cap_level):
    """The bootstrap of the track-and-hold block from its size file, the corner's tables by model and the wiring."""
    if "CB" not in design.capacitors:
        raise SwitchError(f"{design.path}: no capacitor CB")
    capacitor = design.capacitors["CB"]
    extra = sorted(set(wiring) - set(BOOSTED))
    if extra:
        raise SwitchError(f"wiring of net {extra[0]!r} given, the boost counts only {', '.join(BOOSTED)}")
    wiring = {net: dict(wiring.get(net, {})) for net in BOOSTED}
    for model in ("nfet_01v8", "pfet_01v8"):
        if model not in tables:
            raise SwitchError(f"no table of {model} given")
    return Bootstrap(
        tables["nfet_01v8"], tables["pfet_01v8"], mim_capacitance(capacitor.width, capacitor.length, cap_level), wiring,
        (part(design, "MS", tables, True), part(design, "MB1", tables), part(design, "M3", tables)),
        part(design, "M2", tables), part(design, "M4", tables), part(design, "M7", tables), part(design, "M8", tables),
        part(design, "M5", tables), optional_part(design, "M5B", tables), optional_part(design, "MK", tables),
        optional_part(design, "MT", tables))
