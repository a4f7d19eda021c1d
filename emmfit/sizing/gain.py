"""Gain-stage sizing with fT as the design variable."""

import math
from dataclasses import dataclass

from emmfit.lut.table import TableError

GRID = 0.005
SAMPLES_PER_BIN = 7
GOLDEN_STEPS = 30
BISECTION_STEPS = 60
FIT_STEPS = 10
FIT_GOLDEN_STEPS = 14
MAX_RAISES = 12
RAISE_OVERSHOOT = 1.001


class SizingError(Exception):
    """A request that no length, current or width meets, or one that can't be read."""


class SlowError(SizingError):
    """A corner at which no allowed length reaches the fT target."""


@dataclass(frozen=True)
class Request:
    name: str
    device: str
    gm: float
    ft: float
    vds: float
    vsb: float
    l_min: float = None
    l_max: float = None
    margin_pct: float = 0.0
    max_fingers: int = 200

    @property
    def gm_needed(self):
        return self.gm * (1 + self.margin_pct / 100)

    @property
    def ft_needed(self):
        return self.ft * (1 + self.margin_pct / 100)


@dataclass(frozen=True)
class Solution:
    """The point of one length at which fT meets the design target."""
    length: float
    vgs: float
    ft: float
    gm_id: float
    id_w: float
    self_gain: float


@dataclass(frozen=True)
class CornerFigures:
    corner: str
    vgs: float
    gm: float
    ft: float
    gm_id: float
    self_gain: float
    gm_margin_pct: float
    ft_margin_pct: float


@dataclass(frozen=True)
class Sized:
    request: Request
    length: float
    finger_width: float
    fingers: int
    fingers_at_design: int
    current: float
    ft_design: float
    raises: int
    corners: tuple
    length_limit: str = ""
    untraded_length: float = None
    untraded_fingers: int = None

    @property
    def traded(self):
        return self.untraded_length is not None

    @property
    def worst_gm_corner(self):
        return worst_gm_corner(self.corners)

    def at(self, name):
        for figures in self.corners:
            if figures.corner == name:
                return figures
        raise KeyError(name)


@dataclass(frozen=True)
class Refused:
    request: Request
    message: str


def worst_gm_corner(corners):
    """Name of the corner of least gm; the first in the specification's order wins a tie."""
    if not corners:
        raise SizingError("no corner to pick the worst gm from")
    worst = corners[0]
    for figures in corners[1:]:
        if figures.gm < worst.gm:
            worst = figures
    return worst.corner


def where(request, corner):
    return f"case {request.name} ({request.device}) at {corner}"


def crossing(low, high, reached, steps=BISECTION_STEPS):
    """The VGS between low and high at which reached() turns true, by bisection."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if reached(middle):
            high = middle
        else:
            low = middle
    return high


def ft_root(table, length, target, vds, vsb):
    """VGS at which fT first reaches the target, rising from weak inversion, and the fastest fT passed."""
    axis = [float(value) for value in table.axes["vgs"]]
    fastest = 0.0
    previous = None
    for vgs in axis:
        ft = table.lookup("ft", length, vgs, vds, vsb)
        if ft >= target:
            if previous is None:
                return None, ft
            root = crossing(previous, vgs, lambda middle: table.lookup("ft", length, middle, vds, vsb) >= target)
            return root, max(fastest, ft)
        fastest = max(fastest, ft)
        previous = vgs
    return None, fastest


def solve_length(table, length, target, vds, vsb):
    """The solution at one length, or None with the fastest fT that length reaches."""
    vgs, fastest = ft_root(table, length, target, vds, vsb)
    if vgs is None:
        return None, fastest
    return solution_at(table, length, vgs, vds, vsb), fastest


def solution_at(table, length, vgs, vds, vsb):
    figures = {name: table.lookup(name, length, vgs, vds, vsb) for name in ("ft", "gm", "id", "id_w", "gm_gds")}
    return Solution(length, vgs, figures["ft"], figures["gm"] / figures["id"], figures["id_w"], figures["gm_gds"])


def length_bins(table, l_min=None, l_max=None):
    """Ranges of L in um that one model card covers, cut to the request's bounds and to the 5 nm grid inside them."""
    lengths = [float(value) for value in table.axes["l"]]
    cards = table.models_of_l
    bins = []
    start = 0
    for index in range(1, len(lengths) + 1):
        if index == len(lengths) or cards[index] != cards[start]:
            low, high = lengths[start], lengths[index - 1]
            if l_min is not None:
                low = max(low, l_min)
            if l_max is not None:
                high = min(high, l_max)
            low = round(math.ceil(low / GRID - 1e-6) * GRID, 3)
            high = round(math.floor(high / GRID + 1e-6) * GRID, 3)
            if low <= high + 1e-12:
                bins.append((low, high))
            start = index
    return bins


def bin_samples(table, low, high):
    """Log-spaced lengths of one bin with the table's own lengths inside it."""
    if high - low < GRID / 2:
        return [low]
    points = {low * (high / low) ** (step / (SAMPLES_PER_BIN - 1)) for step in range(SAMPLES_PER_BIN)}
    points |= {float(value) for value in table.axes["l"] if low < value < high}
    return sorted(points)


def on_grid(length, low, high):
    """The length on the kit's 5 nm grid, kept inside its bin."""
    snapped = round(length / GRID) * GRID
    if snapped < low - 1e-12:
        snapped += GRID
    if snapped > high + 1e-12:
        snapped -= GRID
    return round(snapped, 3)


def best_length(table, request, target, corner):
    """The length of highest self-gain at which fT meets the target, refined between table points."""
    bins = length_bins(table, request.l_min, request.l_max)
    if not bins:
        raise SizingError(f"{where(request, corner)}: no length on the 5 nm grid lies between the bounds "
                          f"(l_min_um = {request.l_min}, l_max_um = {request.l_max}) and inside the table's "
                          f"{table.axes['l'][0]:g} to {table.axes['l'][-1]:g} um")
    best, best_bin, fastest, fastest_length = None, None, 0.0, None
    floor, floor_length = math.inf, None
    samples = []
    for low, high in bins:
        row = []
        for length in bin_samples(table, low, high):
            solution, reached = solve_length(table, length, target, request.vds, request.vsb)
            if solution is None and reached >= target:
                if reached < floor:
                    floor, floor_length = reached, length
            elif reached > fastest:
                fastest, fastest_length = reached, length
            row.append((length, solution))
            if solution and (best is None or solution.self_gain > best.self_gain):
                best, best_bin = solution, (low, high)
        samples.append(((low, high), row))
    if best is None:
        if fastest_length is None:
            raise SizingError(f"{where(request, corner)}: an fT of {target:.4g} Hz lies below the fT at VGS = 0, "
                              f"the table's lowest bias, at every length; the slowest is {floor:.4g} Hz at "
                              f"L = {floor_length:g} um, so the device would sit below VGS = 0")
        text = (f"{where(request, corner)}: no length reaches an fT of {target:.4g} Hz; "
                f"the fastest point is {fastest:.4g} Hz at L = {fastest_length:g} um")
        if floor_length is not None:
            text += (f", and at L = {floor_length:g} um the fT at VGS = 0, {floor:.4g} Hz, already lies above "
                     f"the target")
        raise SlowError(text)

    def solve(length):
        return solve_length(table, length, target, request.vds, request.vsb)[0]

    solution, refined = refine(samples, best, best_bin, solve)
    if solution is None:
        raise SizingError(f"{where(request, corner)}: no length on the 5 nm grid near L = {refined:g} um "
                          f"reaches an fT of {target:.4g} Hz")
    return solution


def refine(samples, best, best_bin, solve, steps=GOLDEN_STEPS):
    """The solution of highest self-gain on the grid near the best sample, and the length refined off the grid."""
    row = next(row for bounds, row in samples if bounds == best_bin)
    index = next(position for position, (length, _) in enumerate(row) if length == best.length)
    low = row[max(index - 1, 0)][0]
    high = row[min(index + 1, len(row) - 1)][0]

    def gain(length):
        solution = solve(length)
        return (solution.self_gain if solution else -math.inf), solution

    ratio = (math.sqrt(5) - 1) / 2
    if high > low:
        left, right = math.log(low), math.log(high)
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        gain_left, gain_right = gain(math.exp(inner_left))[0], gain(math.exp(inner_right))[0]
        for _ in range(steps):
            if gain_left >= gain_right:
                right, inner_right, gain_right = inner_right, inner_left, gain_left
                inner_left = right - ratio * (right - left)
                gain_left = gain(math.exp(inner_left))[0]
            else:
                left, inner_left, gain_left = inner_left, inner_right, gain_right
                inner_right = left + ratio * (right - left)
                gain_right = gain(math.exp(inner_right))[0]
        refined = math.exp(0.5 * (left + right))
    else:
        refined = low

    # Put the length on the grid and solve there again
    candidates = {on_grid(refined, *best_bin), on_grid(best.length, *best_bin)}
    solutions = [solution for solution in (gain(length)[1] for length in sorted(candidates)) if solution]
    if not solutions:
        return None, refined
    return max(solutions, key=lambda solution: solution.self_gain), refined


def fastest_point(table, request):
    """The greatest fT over the lengths that the request allows and the table's VGS axis, with its length."""
    fastest, fastest_length = 0.0, None
    for low, high in length_bins(table, request.l_min, request.l_max):
        for length in bin_samples(table, low, high):
            for vgs in table.axes["vgs"]:
                ft = table.lookup("ft", length, float(vgs), request.vds, request.vsb)
                if ft > fastest:
                    fastest, fastest_length = ft, length
    return fastest, fastest_length


def too_slow(request, tables, corners, error):
    """The error of a failed length search, naming the corner whose fastest point lies furthest below the target."""
    if not isinstance(error, SlowError):
        return error
    try:
        points = {corner: fastest_point(tables[corner], request) for corner in corners}
    except TableError as lookup:
        return SizingError(f"{request.name}: {lookup}")
    limiting = min(corners, key=lambda corner: points[corner][0])
    if points[limiting][0] >= request.ft_needed:
        return error
    listed = ", ".join(f"{corner} {ft:.4g} Hz at L = {length:g} um" for corner, (ft, length) in points.items())
    return SlowError(f"{where(request, limiting)}: no length reaches an fT of {request.ft_needed:.4g} Hz; "
                     f"the fastest points are {listed}")


LIMIT_NAMES = {"axis_start": "the shortest length of the table", "axis_end": "the longest length of the table",
               "l_min_um": "its bound l_min_um", "l_max_um": "its bound l_max_um"}


def length_limits(table, request, length):
    """Which ends of the L axis and which of the request's bounds the length sits at."""
    axis = table.axes["l"]
    limits = []
    if abs(length - axis[0]) < GRID / 2:
        limits.append("axis_start")
    if abs(length - axis[-1]) < GRID / 2:
        limits.append("axis_end")
    if request.l_min is not None and length < request.l_min + GRID - 1e-9:
        limits.append("l_min_um")
    if request.l_max is not None and length > request.l_max - GRID + 1e-9:
        limits.append("l_max_um")
    return " ".join(limits)


def bias_at_density(table, length, id_w, vds, vsb, request, corner):
    """VGS at which one finger carries the current density, found by bisection on the rising current."""
    axis = [float(value) for value in table.axes["vgs"]]
    previous = None
    for vgs in axis:
        if table.lookup("id_w", length, vgs, vds, vsb) >= id_w:
            if previous is None:
                raise SizingError(f"{where(request, corner)}: {id_w:.4g} A/um flows already at VGS = {vgs:g} V, "
                                  f"the table's lowest")
            return crossing(previous, vgs, lambda middle: table.lookup("id_w", length, middle, vds, vsb) >= id_w)
        previous = vgs
    raise SizingError(f"{where(request, corner)}: {id_w:.4g} A/um needs more than VGS = {axis[-1]:g} V, "
                      f"the table's highest")


def evaluate(tables, corners, request, length, fingers, id_w):
    """Figures of the device at every corner, with the current and width held."""
    figures = []
    current = fingers * id_w * tables[corners[0]].finger_width
    for corner in corners:
        table = tables[corner]
        vgs = bias_at_density(table, length, id_w, request.vds, request.vsb, request, corner)
        gm = fingers * table.lookup("gm", length, vgs, request.vds, request.vsb)
        ft = table.lookup("ft", length, vgs, request.vds, request.vsb)
        self_gain = table.lookup("gm_gds", length, vgs, request.vds, request.vsb)
        figures.append(CornerFigures(corner, vgs, gm, ft, gm / current, self_gain,
                                     100 * (gm / request.gm - 1), 100 * (ft / request.ft - 1)))
    return tuple(figures)


def fingers_needed(tables, corners, request, design_corner, length, vgs):
    """The fingers at the design corner and those that hold gm at every corner, at the density of VGS at the
    design corner, with the figures of the first count."""
    table = tables[design_corner]
    finger_gm = table.lookup("gm", length, vgs, request.vds, request.vsb)
    id_w = table.lookup("id_w", length, vgs, request.vds, request.vsb)
    fingers_at_design = max(1, math.ceil(request.gm_needed / finger_gm))
    figures = evaluate(tables, corners, request, length, fingers_at_design, id_w)
    worst = min(figures, key=lambda entry: entry.gm)
    fingers = max(fingers_at_design, math.ceil(request.gm_needed / (worst.gm / fingers_at_design) * (1 - 1e-12)))
    return fingers_at_design, fingers, figures


def fitted(tables, corners, request, design_corner, length):
    """The point of least VGS at one length that holds fT at the given corners within max_fingers, or None."""
    table = tables[design_corner]
    start, _ = ft_root(table, length, request.ft_needed, request.vds, request.vsb)
    if start is None:
        return None

    def fits(vgs):
        # A density that some corner's table can't carry is a point that does not fit
        try:
            _, fingers, figures = fingers_needed(tables, corners, request, design_corner, length, vgs)
        except (SizingError, TableError):
            return False
        slowest = min(entry.ft for entry in figures)
        return fingers <= request.max_fingers and slowest >= request.ft_needed * (1 - 1e-9)

    # Step up the VGS axis from the fT root to the first point that fits, then bisect below it
    vgs = None
    if fits(start):
        vgs = start
    else:
        previous = start
        for point in (float(value) for value in table.axes["vgs"] if value > start):
            design_fingers = request.gm_needed / table.lookup("gm", length, point, request.vds, request.vsb)
            if design_fingers <= request.max_fingers and fits(point):
                vgs = crossing(previous, point, fits, FIT_STEPS)
                break
            previous = point
    if vgs is None:
        return None
    return solution_at(table, length, vgs, request.vds, request.vsb)


def traded_length(tables, corners, request, design_corner, held):
    """The length of highest self-gain whose fingers fit within max_fingers, with fT raised as far as needed, or None.

    The search holds only the corners named in held, at first those of least gm and least fT at the best length.
    Every corner is then checked, and a corner that breaks the limit joins them for another search."""
    design_table = tables[design_corner]
    active = list(dict.fromkeys(held))
    while True:
        def solve(length):
            return fitted(tables, active, request, design_corner, length)

        # Sample every bin as the length search does
        best, best_bin, samples = None, None, []
        for low, high in length_bins(design_table, request.l_min, request.l_max):
            row = []
            for length in bin_samples(design_table, low, high):
                solution = solve(length)
                row.append((length, solution))
                if solution and (best is None or solution.self_gain > best.self_gain):
                    best, best_bin = solution, (low, high)
            samples.append(((low, high), row))
        if best is None:
            return None
        solution, _ = refine(samples, best, best_bin, solve, FIT_GOLDEN_STEPS)
        if solution is None:
            return None

        # Check every corner and hold the one that breaks the limit in the next search
        _, fingers, figures = fingers_needed(tables, corners, request, design_corner, solution.length, solution.vgs)
        slowest = min(figures, key=lambda entry: entry.ft)
        breaking = []
        if slowest.ft < request.ft_needed * (1 - 1e-9):
            breaking.append(slowest.corner)
        if fingers > request.max_fingers:
            breaking.append(worst_gm_corner(figures))
        if not breaking:
            return solution
        added = [corner for corner in breaking if corner not in active]
        if not added:
            raise SizingError(f"{where(request, breaking[0])}: the search within max_fingers = {request.max_fingers} "
                              f"found L = {solution.length:g} um, which breaks the limit at a corner it held")
        active += added


def traded(request, tables, corners, design_corner, untraded, fingers_at_design, untraded_fingers, raises, figures):
    """The sizing at the length of highest self-gain that fits within max_fingers, where the best length does not."""
    worst = min(figures, key=lambda entry: entry.gm)
    slowest = min(figures, key=lambda entry: entry.ft)
    try:
        solution = traded_length(tables, corners, request, design_corner, (worst.corner, slowest.corner))
        if solution is not None:
            fingers_at_design, fingers, figures = fingers_needed(tables, corners, request, design_corner,
                                                                 solution.length, solution.vgs)
            if fingers != fingers_at_design:
                figures = evaluate(tables, corners, request, solution.length, fingers, solution.id_w)
    except TableError as error:
        raise SizingError(f"{where(request, design_corner)}: {error}") from None
    if solution is None:
        best_gm = worst.gm / fingers_at_design * request.max_fingers
        raise SizingError(f"{where(request, worst.corner)}: gm needs {untraded_fingers} fingers at "
                          f"L = {untraded.length:g} um, more than max_fingers = {request.max_fingers}, where the most "
                          f"reached is {best_gm:.4g} S against {request.gm_needed:.4g} S, and no allowed length fits "
                          f"within max_fingers at any VGS of the table")
    finger_width = tables[design_corner].finger_width
    return Sized(request, solution.length, finger_width, fingers, fingers_at_design,
                 fingers * solution.id_w * finger_width, solution.ft, raises, figures,
                 length_limits(tables[design_corner], request, solution.length), untraded.length, untraded_fingers)


def size(request, tables, corners, design_corner):
    """Size one gain request at the design corner, then hold fT and gm at every corner."""
    if design_corner not in corners:
        raise SizingError(f"{request.name}: design corner {design_corner} is no corner of the specification")
    for corner in corners:
        if tables[corner].finger_width != tables[design_corner].finger_width:
            raise SizingError(f"{request.name}: the tables of {request.device} have unequal finger widths")
    design_table = tables[design_corner]
    finger_width = design_table.finger_width
    target = request.ft_needed
    for raises in range(MAX_RAISES + 1):
        try:
            solution = best_length(design_table, request, target, design_corner)
        except SizingError as error:
            named = too_slow(request, tables, corners, error)
            if named is not error or raises == 0:
                raise named from None
            raise SizingError(f"{error}, after {raises} raises of the fT target to hold {request.ft:.4g} Hz "
                              f"at every corner") from None
        except TableError as error:
            raise SizingError(f"{where(request, design_corner)}: {error}") from None

        # Fingers at the design corner, at the solution's current density
        finger_gm = design_table.lookup("gm", solution.length, solution.vgs, request.vds, request.vsb)
        fingers_at_design = max(1, math.ceil(request.gm_needed / finger_gm))
        try:
            figures = evaluate(tables, corners, request, solution.length, fingers_at_design, solution.id_w)
        except TableError as error:
            raise SizingError(f"{where(request, design_corner)}: {error}") from None

        # Raise the fT target where some corner falls short of it
        slowest = min(figures, key=lambda entry: entry.ft)
        if slowest.ft < request.ft_needed * (1 - 1e-9):
            target *= request.ft_needed / slowest.ft * RAISE_OVERSHOOT
            if raises == MAX_RAISES:
                error = SlowError(f"{where(request, slowest.corner)}: fT reaches only {slowest.ft:.4g} Hz against "
                                  f"{request.ft_needed:.4g} Hz after {MAX_RAISES} raises of the target")
                raise too_slow(request, tables, corners, error) from None
            continue

        # Scale current and width together until the worst-gm corner holds gm
        worst = min(figures, key=lambda entry: entry.gm)
        fingers = max(fingers_at_design, math.ceil(request.gm_needed / (worst.gm / fingers_at_design) * (1 - 1e-12)))
        if fingers > request.max_fingers:
            return traded(request, tables, corners, design_corner, solution, fingers_at_design, fingers, raises,
                          figures)
        if fingers != fingers_at_design:
            figures = evaluate(tables, corners, request, solution.length, fingers, solution.id_w)
        return Sized(request, solution.length, finger_width, fingers, fingers_at_design,
                     fingers * solution.id_w * finger_width, target, raises, figures,
                     length_limits(design_table, request, solution.length))


def size_by_habit(request, tables, corners, design_corner, gm_id=10.0, length=0.5):
    """The customary sizing for comparison: gm/ID of 10 at a fixed L, at the design corner alone.

    Its width is not rounded to whole fingers, and its figures scale one finger's, which leaves out
    the narrow-width effect of a device below one finger."""
    table = tables[design_corner]
    axis = [float(value) for value in table.axes["vgs"]][1:]

    # Start at the peak of gm/ID, because the junction leakage pulls it down below weak inversion
    def ratio(vgs):
        return (table.lookup("gm", length, vgs, request.vds, request.vsb)
                / table.lookup("id", length, vgs, request.vds, request.vsb))

    values = [ratio(vgs) for vgs in axis]
    peak = values.index(max(values))
    previous = None
    for vgs in axis[peak:]:
        if ratio(vgs) <= gm_id:
            if previous is None:
                raise SizingError(f"{where(request, design_corner)}: gm/ID lies below {gm_id:g} at every VGS")
            vgs = crossing(previous, vgs, lambda middle: ratio(middle) <= gm_id)
            break
        previous = vgs
    else:
        raise SizingError(f"{where(request, design_corner)}: gm/ID stays above {gm_id:g} up to VGS = {axis[-1]:g} V")
    id_w = table.lookup("id_w", length, vgs, request.vds, request.vsb)
    finger_gm = table.lookup("gm", length, vgs, request.vds, request.vsb)

    # Take the width as it comes out, a fraction of a finger where it must be, as a hand sizing does
    fingers = request.gm_needed / finger_gm
    try:
        figures = evaluate(tables, corners, request, length, fingers, id_w)
    except TableError as error:
        raise SizingError(f"{where(request, design_corner)}: {error}") from None
    return Sized(request, length, table.finger_width, fingers, fingers, fingers * id_w * table.finger_width,
                 table.lookup("ft", length, vgs, request.vds, request.vsb), 0, figures)
