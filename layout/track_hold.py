# Track-and-hold layout

import heapq
import os
import sys

import klayout.db as db

DEVICE_DIR = os.environ.get("DEVICE_DIR", "build/track_hold_20m/devices")
DEVICE_LIST = os.environ.get("DEVICE_LIST", "build/track_hold_20m/devices.txt")
OUTPUT = os.environ.get("OUTPUT", "build/track_hold_20m/gds/track_hold.gds")
# An unfinished layout is written only on request, and never where the flow reads its layout
PARTIAL_OUTPUT = os.environ.get("PARTIAL_OUTPUT")
TOP = "track_hold"
CELL_PREFIX = "track_hold_"

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
    "m2_label": (69, 5), "m4_label": (71, 5),
}

# Connections: drain, gate, source, bulk
TRANSISTORS = {
    "MS": ("vout", "g", "vin", "w"),
    "MB1": ("w", "g", "vin", "w"),
    "MB2": ("w", "phib", "vss", "vss"),
    "M1": ("p", "phibd", "vss", "vss"),
    "M2": ("q", "g", "vdd", "q"),
    "M3": ("p", "g", "vin", "w"),
    "M4": ("g", "x", "q", "q"),
    "M5": ("x", "phi", "p", "vss"),
    "M5B": ("x", "g", "p", "w"),
    "M6": ("x", "phi", "vdd", "vdd"),
    "M7": ("g", "vdd", "n", "n"),
    "M8": ("n", "phib", "vss", "vss"),
    "MK": ("n", "phib", "vdd", "vdd"),
    "MT": ("n", "phi", "n", "vss"),
    "MCN1": ("phib", "clk", "vss", "vss"),
    "MCP1": ("phib", "clk", "vdd", "vdd"),
    "MCN2": ("phi", "phib", "vss", "vss"),
    "MCP2": ("phi", "phib", "vdd", "vdd"),
    "MCN3": ("phibd", "phi", "vss", "vss"),
    "MCP3": ("phibd", "phi", "vdd", "vdd"),
    "MCN4": ("phid", "phibd", "vss", "vss"),
    "MCP4": ("phid", "phibd", "vdd", "vdd"),
}

# Capacitors: top plate (c0), bottom plate (c1)
CAPACITORS = {
    "CH": ("vout", "vss"),
    "CB": ("q", "p"),
    "CC_RISE": ("vout", "phibd"),
    "CC_FALL": ("vout", "phid"),
}

# Models by place: a device in an n-well is a pfet, one of the low-threshold list an lvt nfet, any other transistor an nfet
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
LOW_THRESHOLD = ["M7"]

# Placement: device, centre x and y in um, orientation, source side
# The source side puts the source strip on the left (L) or right (R) after orientation.
PLACEMENT = [
    ("M7", 10.6, 5.5, "R0", "L"),
    ("M5B", 15.6, 6.25, "R0", "R"),
    ("M3", 18.0, 5.5, "R0", "R"),
    ("MB1", 20.4, 5.5, "R0", "L"),
    ("MS", 22.8, 5.5, "R0", "L"),
    ("M8", 10.4, 13.3, "R0", "L"),
    ("MT", 7.9, 13.9, "R0", "L"),
    ("MB2", 12.9, 13.3, "R0", "L"),
    ("M1", 15.4, 13.3, "R0", "L"),
    ("M5", 17.9, 14.05, "R0", "L"),
    ("M2", 22.0, 16.0, "R180", "L"),
    ("M4", 24.45, 16.0, "R180", "L"),
    ("MCP1", 2.0, 17.6, "R0", "L"),
    ("MCP2", 5.05, 17.6, "R0", "L"),
    ("MCP3", 7.85, 17.6, "R0", "L"),
    ("MCP4", 10.4, 17.6, "R0", "L"),
    ("MK", 12.95, 17.6, "R0", "L"),
    ("M6", 15.5, 17.6, "R0", "L"),
    ("MCN1", 2.0, 21.0, "R0", "L"),
    ("MCN2", 5.05, 21.0, "R0", "L"),
    ("MCN3", 7.85, 21.0, "R0", "L"),
    ("MCN4", 10.4, 21.0, "R0", "L"),
]

# Capacitors: name, corner of the metal 3 plate in um, which corner (lower or upper left), orientation
CAP_PLACEMENT = [
    ("CH", 0.0, 0.0, "lower", "M90"),
    ("CB", 27.4, 9.74, "lower", "R270"),
    ("CC_RISE", 27.4, 8.2, "upper", "R0"),
    ("CC_FALL", 32.46, 8.2, "upper", "R0"),
]

# Bottom plate contacts: via2 nearest to this point in um
BOTTOM_CONTACTS = {
    "CH": (0.9, 11.0),
    "CB": (27.8, 10.1),
    "CC_RISE": (30.8, 6.5),
    "CC_FALL": (35.9, 7.0),
}

# Top plate stacks: net, island centre in um, capacitors tied to it
TOP_STACKS = [
    ("vout", 25.76, 3.0, ["CH", "CC_RISE", "CC_FALL"]),
    ("q", 25.76, 15.5, ["CB"]),
]

# Deep n-well: isolated p-wells by net, with the devices inside each
ISOLATED_WELLS = [
    ("w", ["M5B", "M3", "MB1", "MS"]),
    ("n", ["M7"]),
]

# Shared n-wells: net, devices, and whether the well joins the deep n-well ring
NWELLS = [
    ("q", ["M2", "M4"], False),
    ("vdd", ["MCP1", "MCP2", "MCP3", "MCP4", "MK", "M6"], False),
]

# Ports: name, pad centre in um
PORTS = [
    ("vin", 19.2, 0.4),
    ("clk", 0.4, 19.3),
    ("vdd", 0.4, 15.6),
    ("vss", 0.4, 12.0),
]

# Routing order; vout is routed first and kept clear of vin
NET_ORDER = ["vout", "vin", "g", "q", "p", "w", "n", "x", "phi", "phib", "phibd", "phid", "clk", "vdd", "vss"]

# Nets routed for the least length, with no preferred direction on either metal, and kept a track clear of the rest
SHORTEST = ["g", "q"]
KEEP_APART = {("vin", "vout"): 6}
KEEP_APART.update({(net, other): 2 for net in SHORTEST
                   for other in NET_ORDER[NET_ORDER.index(net) + 1:] if other not in SHORTEST})

# Gate contacts above the strips drawn longer upward, in um
# M7 alternates its contacts between the ends of its fingers, and the top and bottom rows are too far apart for the routing grid.
GATE_EXTENSIONS = {"M7": 0.5}

# Well rules
HOLE_MARGIN = 0.5
NWELL_INSIDE = 1.5
NWELL_OUTSIDE = 1.5

# Routing grid and wire sizes in dbu
GRID = 230
WIRE = 200
PAD = 320
VIA = 150
SPACE = 140
PORT_PAD = 460
INSIDE = 30
MIN_M1_AREA = 83000
GRID_EXTENT = (-4.0, -4.0, 40.0, 27.0)


def um(value):
    return int(round(value * 1000))


def box_um(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def square(x, y, size):
    half = size // 2
    return db.Box(x - half, y - half, x + size - half, y + size - half)


def inside(box, x, y):
    return box.enlarged(-INSIDE, -INSIDE).contains(db.Point(x, y))


def orientation(code, x=0, y=0):
    base = {
        "R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180,
        "R270": db.Trans.R270, "MX": db.Trans.M0, "M90": db.Trans.M90,
    }[code]
    return db.Trans(base.angle, base.is_mirror(), x, y)


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def load(self, name):
        path = os.path.join(DEVICE_DIR, name + ".gds")
        if not os.path.exists(path):
            sys.exit(f"track_hold.py: missing device cell {path}; run layout/devices.tcl first")
        self.layout.read(path)
        cell = self.layout.cell(CELL_PREFIX + name)
        if cell is None:
            sys.exit(f"track_hold.py: {path} has no cell {CELL_PREFIX + name}")
        return cell

    def region(self, cell, layer):
        return db.Region(cell.begin_shapes_rec(self.index[layer])).merged()

    def add(self, layer, shape):
        self.top.shapes(self.index[layer]).insert(shape)


# Terminals from generated geometry
def transistor_terminals(lay, cell):
    m1 = lay.region(cell, "m1")
    mcon = lay.region(cell, "mcon")
    li = lay.region(cell, "li")
    licon = lay.region(cell, "licon")
    diff = lay.region(cell, "diff")
    tap = lay.region(cell, "tap")
    poly = lay.region(cell, "poly")
    strips, gates, bulk = [], [], []
    for polygon in m1.each():
        piece = db.Region(polygon)
        contacts = mcon & piece
        local = li.interacting(contacts)
        cuts = licon.interacting(local)
        if not (cuts & tap).is_empty():
            bulk.append(polygon.bbox())
        elif not (cuts & poly).is_empty():
            gates.append(polygon.bbox())
        elif not (cuts & diff).is_empty():
            strips.append(polygon.bbox())
    strips.sort(key=lambda box: box.center().x)
    if len(strips) < 2 or not gates or not bulk:
        sys.exit(f"track_hold.py: {cell.name}: found {len(strips)} source/drain strips, "
                 f"{len(gates)} gate contacts, {len(bulk)} tap bars")
    return strips, gates, bulk


def capacitor_terminals(lay, cell):
    capm = lay.region(cell, "capm")
    m3 = lay.region(cell, "m3")
    m4 = lay.region(cell, "m4")
    top = m4.interacting(capm)
    strap = m4.not_interacting(capm)
    if capm.count() != 1 or m3.count() != 1 or top.count() != 1:
        sys.exit(f"track_hold.py: {cell.name}: unexpected capacitor geometry")
    return {"capm": capm.bbox(), "plate": m3.bbox(), "top": top.bbox(),
            "strap": strap.bbox() if not strap.is_empty() else None}


# Routing grid with static obstacles
class RouteError(Exception):
    pass


class Grid:
    LAYERS = ("m1", "m2")

    def __init__(self, box):
        self.x0 = (box.left // GRID - 2) * GRID
        self.y0 = (box.bottom // GRID - 2) * GRID
        self.nx = (box.right - self.x0) // GRID + 3
        self.ny = (box.top - self.y0) // GRID + 3
        self.obstacles = {layer: [] for layer in self.LAYERS}
        self.occupied = {layer: {} for layer in self.LAYERS}
        self.vias = {}
        self.static = None
        self.reserved = {}

    def point(self, i, j):
        return self.x0 + i * GRID, self.y0 + j * GRID

    def node(self, x, y):
        return round((x - self.x0) / GRID), round((y - self.y0) / GRID)

    def obstacle(self, layer, box, net, owner):
        # The owner names the shape in routing errors
        self.obstacles[layer].append((box, net, owner))
        self.static = None

    def _buckets(self, layer):
        buckets = {}
        reach = PAD // 2 + SPACE
        for box, net, _ in self.obstacles[layer]:
            i1, j1 = self.node(box.left - reach, box.bottom - reach)
            i2, j2 = self.node(box.right + reach, box.top + reach)
            for i in range(i1 - 1, i2 + 2):
                for j in range(j1 - 1, j2 + 2):
                    buckets.setdefault((i, j), []).append((box, net))
        return buckets

    def build(self):
        # Mark each node free, blocked, or open to one net only
        self.static = {}
        reach = PAD // 2 + SPACE
        for layer in self.LAYERS:
            table = {}
            for (i, j), shapes in self._buckets(layer).items():
                x, y = self.point(i, j)
                keep = db.Box(x - reach, y - reach, x + reach, y + reach)
                near = [(box, net) for box, net in shapes if box.overlaps(keep)]
                if not near:
                    continue
                nets = {net for _, net in near}
                if len(nets) == 1:
                    table[(i, j)] = nets.pop()
                else:
                    table[(i, j)] = None
            self.static[layer] = table

    def static_open(self, layer, i, j, net):
        if not (0 <= i < self.nx and 0 <= j < self.ny):
            return False
        value = self.static[layer].get((i, j), "free")
        return value == "free" or value == net

    def dynamic_open(self, layer, i, j, net):
        # Other nets stay two nodes away; a diagonal neighbour of the same net needs a shared side
        occupied = self.occupied[layer]
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                other = occupied.get((i + di, j + dj))
                if other is None:
                    continue
                if other != net:
                    return False
                if di and dj and occupied.get((i + di, j)) != net and occupied.get((i, j + dj)) != net:
                    return False
        return True

    def reserve(self, nodes, net):
        # Keep the few open nodes of a terminal for its own net, and charge others for their neighbours
        hard = len(nodes) <= 4
        for _, i, j in nodes:
            for layer in self.LAYERS:
                for di in (-1, 0, 1):
                    for dj in (-1, 0, 1):
                        key = (layer, i + di, j + dj)
                        entry = self.reserved.setdefault(key, {})
                        entry[net] = entry.get(net, False) or (hard and di == 0 and dj == 0)

    def penalty(self, layer, i, j, net, apart):
        # Charge nodes near a net that this one must stay away from
        # The shortest nets pay little to cross another terminal on metal 2, which keeps its other nodes.
        price = 0
        crossing = 2 if net in SHORTEST and layer == "m2" else 30
        for other, hard in self.reserved.get((layer, i, j), {}).items():
            if other != net:
                if hard:
                    return None
                price += crossing
        for other, radius in apart:
            for plane in self.LAYERS:
                occupied = self.occupied[plane]
                for di in range(-radius, radius + 1):
                    for dj in range(-radius, radius + 1):
                        if occupied.get((i + di, j + dj)) == other:
                            price += 4 * (radius + 1 - max(abs(di), abs(dj)))
                            break
                    else:
                        continue
                    break
        return price

    def via_open(self, i, j):
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                if (i + di, j + dj) in self.vias:
                    return False
        return True

    def nodes_inside(self, boxes):
        # Grid nodes that lie on a terminal's boxes, with their points
        for box in boxes:
            i1, j1 = self.node(box.left, box.bottom)
            i2, j2 = self.node(box.right, box.top)
            for i in range(i1 - 1, i2 + 2):
                for j in range(j1 - 1, j2 + 2):
                    x, y = self.point(i, j)
                    if inside(box, x, y):
                        yield i, j, x, y

    def blockers(self, layer, boxes, net):
        # Owners of the shapes of other nets that close the grid nodes on a terminal
        reach = PAD // 2 + SPACE
        owners = []
        for _, _, x, y in self.nodes_inside(boxes):
            keep = db.Box(x - reach, y - reach, x + reach, y + reach)
            for other, other_net, owner in self.obstacles[layer]:
                if other_net != net and other.overlaps(keep) and owner not in owners:
                    owners.append(owner)
        return owners

    def access(self, layer, boxes, net):
        return [(layer, i, j) for i, j, _, _ in self.nodes_inside(boxes) if self.static_open(layer, i, j, net)]


def find_path(grid, net, sources, targets, apart):
    targets = set(targets)
    tx = [n[1] for n in targets]
    ty = [n[2] for n in targets]
    box = (min(tx), max(tx), min(ty), max(ty))

    def estimate(i, j):
        dx = max(box[0] - i, 0, i - box[1])
        dy = max(box[2] - j, 0, j - box[3])
        return dx + dy

    step = {"m1": (1, 1), "m2": (1, 1)} if net in SHORTEST else {"m1": (1, 2), "m2": (2, 1)}
    queue = []
    cost = {}
    parent = {}
    for node in sources:
        cost[node] = 0
        parent[node] = None
        heapq.heappush(queue, (estimate(node[1], node[2]), 0, node))
    while queue:
        _, spent, node = heapq.heappop(queue)
        if spent > cost.get(node, 1e18):
            continue
        if node in targets:
            path = []
            while node is not None:
                path.append(node)
                node = parent[node]
            return path[::-1]
        layer, i, j = node
        moves = []
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            moves.append(((layer, i + di, j + dj), step[layer][0 if dj == 0 else 1]))
        other = "m2" if layer == "m1" else "m1"
        moves.append(((other, i, j), 4))
        for (nlayer, ni, nj), price in moves:
            if not grid.static_open(nlayer, ni, nj, net):
                continue
            if not grid.dynamic_open(nlayer, ni, nj, net):
                continue
            if nlayer != layer and not grid.via_open(ni, nj):
                continue
            extra = grid.penalty(nlayer, ni, nj, net, apart)
            if extra is None:
                continue
            new = spent + price + extra
            if new < cost.get((nlayer, ni, nj), 1e18):
                cost[(nlayer, ni, nj)] = new
                parent[(nlayer, ni, nj)] = node
                heapq.heappush(queue, (new + estimate(ni, nj), new, (nlayer, ni, nj)))
    return None


def route_net(grid, net, terminals, apart, shapes=None):
    # Grow a tree from the first terminal to the nearest of the others
    for name, nodes in terminals:
        if not nodes:
            message = f"{net}: terminal {name} has no open grid node"
            if shapes and name in shapes:
                owners = grid.blockers(*shapes[name], net)
                if owners:
                    message += f"; it is closed by {'; '.join(owners)}"
            raise RouteError(message)
    pending = list(terminals)
    tree = set(pending[0][1])
    pending = pending[1:]
    while pending:
        best = None
        for index, (name, nodes) in enumerate(pending):
            gap = min(abs(a[1] - b[1]) + abs(a[2] - b[2]) for a in nodes for b in tree)
            if best is None or gap < best[0]:
                best = (gap, index)
        name, nodes = pending.pop(best[1])
        if tree & set(nodes):
            continue
        path = find_path(grid, net, tree, nodes, apart)
        if path is None:
            raise RouteError(f"{net}: no route to {name}")
        for index, node in enumerate(path):
            layer, i, j = node
            grid.occupied[layer][(i, j)] = net
            if index and path[index - 1][0] != layer:
                grid.vias[(i, j)] = net
            tree.add(node)
        tree.update(nodes)
    length = sum(1 for layer in grid.LAYERS for value in grid.occupied[layer].values() if value == net)
    print(f"track_hold.py: routed {net}, {len(terminals)} terminals, {length * GRID / 1000:.1f} um of wire")


def draw_routes(lay, grid):
    half = WIRE // 2
    metal = {}
    for layer in grid.LAYERS:
        occupied = grid.occupied[layer]
        for (i, j), net in occupied.items():
            x, y = grid.point(i, j)
            shapes = metal.setdefault((layer, net), db.Region())
            shapes.insert(db.Box(x - half, y - half, x + half, y + half))
            for di, dj in ((1, 0), (0, 1)):
                if occupied.get((i + di, j + dj)) == net:
                    x2, y2 = grid.point(i + di, j + dj)
                    shapes.insert(db.Box(min(x, x2) - half, min(y, y2) - half,
                                         max(x, x2) + half, max(y, y2) + half))
    for (i, j), net in grid.vias.items():
        x, y = grid.point(i, j)
        lay.add("via1", square(x, y, VIA))
        for layer in grid.LAYERS:
            metal.setdefault((layer, net), db.Region()).insert(square(x, y, PAD))

    # Close gaps under the spacing rule between pieces of one net
    for layer in grid.LAYERS:
        for box, net, _ in grid.obstacles[layer]:
            if (layer, net) in metal:
                metal[(layer, net)].insert(box)
    for (layer, net), shapes in metal.items():
        shapes.merge()
        closed = shapes.sized(SPACE // 2 - 1).sized(-(SPACE // 2 - 1))
        lay.top.shapes(lay.index[layer]).insert(closed)


def widen_small_pads(lay, grid, terminals, access):
    # Give a via-sized pad to a routed gate contact whose metal 1 alone is under the 0.083 um2 minimum
    for name, net, layer, boxes in terminals:
        if layer != "m1" or sum(box.area() for box in boxes) >= MIN_M1_AREA:
            continue
        for _, i, j in access[name]:
            if grid.occupied["m1"].get((i, j)) == net:
                x, y = grid.point(i, j)
                lay.add("m1", square(x, y, PAD))
                break


# Device placement
def place_transistors(lay, grid_origin):
    placed = {}
    for name, x, y, code, source_side in PLACEMENT:
        cell = lay.load(name)
        strips, gates, bulk = transistor_terminals(lay, cell)
        gates, extensions = extend_gates(name, strips, gates)
        base = orientation(code)
        left_first = base.trans(strips[0]).center().x < base.trans(strips[-1]).center().x
        if (source_side == "L") != left_first and len(strips) % 2 == 0:
            base = db.Trans(db.Trans.M90) * base
        offset = snap_device(name, strips, gates, bulk, base, um(x), um(y), grid_origin)
        trans = db.Trans(db.Vector(offset[0], offset[1])) * base
        lay.top.insert(db.CellInstArray(cell.cell_index(), trans))
        for box in extensions:
            lay.add("m1", trans.trans(box))
        drain, gate, source, bulk_net = TRANSISTORS[name]
        terminals = []
        for index, strip in enumerate(strips):
            role, net = ("S", source) if index % 2 == 0 else ("D", drain)
            terminals.append((f"{name}.{role}{index // 2}", net, [trans.trans(strip)]))
        for index, box in enumerate(gates):
            terminals.append((f"{name}.G{index}", gate, [trans.trans(box)]))
        terminals.append((f"{name}.B", bulk_net, [trans.trans(box) for box in bulk]))
        placed[name] = {"cell": cell, "trans": trans, "terminals": terminals,
                        "bbox": cell.bbox().transformed(trans)}
    return placed


def extend_gates(name, strips, gates):
    # Stretch the gate contacts that lie above the strips, and return the added metal 1
    length = um(GATE_EXTENSIONS.get(name, 0))
    if not length:
        return gates, []
    top = max(strip.top for strip in strips)
    stretched, extensions = [], []
    for box in gates:
        if box.bottom > top:
            extensions.append(db.Box(box.left, box.top - 10, box.right, box.top + length))
            box = db.Box(box.left, box.bottom, box.right, box.top + length)
        stretched.append(box)
    return stretched, extensions


def snap_device(name, strips, gates, bulk, rotation, x, y, origin):
    # Pick the offset from the grid that gives every terminal the most open nodes
    boxes = [rotation.trans(b) for b in strips + gates + bulk]
    groups = [[rotation.trans(b)] for b in strips + gates] + [[rotation.trans(b) for b in bulk]]
    reach = PAD // 2 + SPACE
    base_x = origin[0] + round((x - origin[0]) / GRID) * GRID
    base_y = origin[1] + round((y - origin[1]) / GRID) * GRID
    best = None
    for ox in range(0, GRID, 5):
        for oy in range(0, GRID, 5):
            counts = []
            for group in groups:
                count = 0
                for box in group:
                    for i in range((box.left - ox) // GRID - 1, (box.right - ox) // GRID + 2):
                        for j in range((box.bottom - oy) // GRID - 1, (box.top - oy) // GRID + 2):
                            px, py = ox + i * GRID, oy + j * GRID
                            if not inside(box, px, py):
                                continue
                            keep = db.Box(px - reach, py - reach, px + reach, py + reach)
                            if all(other in group or not other.overlaps(keep) for other in boxes):
                                count += 1
                counts.append(count)
            score = (min(counts), sum(counts))
            if best is None or score > best[0]:
                best = (score, ox, oy)
    (least, _), ox, oy = best
    if least == 0:
        sys.exit(f"track_hold.py: {name}: a terminal has no grid node at any offset")
    return base_x - ox, base_y - oy


# Wells
def draw_deep_well(lay, grid, placed):
    # One deep n-well holds every isolated p-well; n-well fills the rest of it and rings its edge
    holes = db.Region()
    for net, devices in ISOLATED_WELLS:
        hole = db.Box()
        for name in devices:
            hole += placed[name]["bbox"]
        holes.insert(hole.enlarged(um(HOLE_MARGIN), um(HOLE_MARGIN)))
    holes.merge()
    if holes.count() != len(ISOLATED_WELLS):
        sys.exit("track_hold.py: isolated p-wells overlap; move their devices apart")
    deep = holes.bbox().enlarged(um(NWELL_INSIDE), um(NWELL_INSIDE))
    outer = deep.enlarged(um(NWELL_OUTSIDE), um(NWELL_OUTSIDE))
    setters = well_side_setters(placed)
    check_deep_well_clear(placed, outer, setters)
    lay.add("dnwell", deep)
    lay.top.shapes(lay.index["nwell"]).insert(db.Region(outer) - holes)
    centre = holes.bbox().enlarged(um(NWELL_INSIDE), um(NWELL_INSIDE))
    owners = [f"the {side} side of the deep n-well tap ring (set by {' and '.join(setters[side])})"
              for side in ("bottom", "top", "left", "right")]
    ring = draw_tap_ring(lay, grid, centre, "vdd", owners)
    return {"deep": deep, "outer": outer, "taps": ring}


def well_side_setters(placed):
    # The devices of the isolated p-wells whose boxes set each side of the deep n-well
    inner = [name for _, devices in ISOLATED_WELLS for name in devices]
    edges = {
        "bottom": lambda box: -box.bottom, "top": lambda box: box.top,
        "left": lambda box: -box.left, "right": lambda box: box.right,
    }
    setters = {}
    for side, edge in edges.items():
        extreme = max(edge(placed[name]["bbox"]) for name in inner)
        setters[side] = [name for name in inner if edge(placed[name]["bbox"]) == extreme]
    return setters


def check_deep_well_clear(placed, outer, setters):
    # No device outside the deep n-well may reach into it or its n-well ring
    inner = {name for _, devices in ISOLATED_WELLS for name in devices}
    for name, item in placed.items():
        box = item["bbox"]
        if name in inner or not box.overlaps(outer):
            continue
        sides = [side for side, beyond in (("bottom", box.bottom < outer.bottom), ("top", box.top > outer.top),
                                           ("left", box.left < outer.left), ("right", box.right > outer.right))
                 if beyond] or ["bottom", "top", "left", "right"]
        causes = sorted({device for side in sides for device in setters[side]})
        sys.exit(f"track_hold.py: {name} overlaps the deep n-well and its n-well ring "
                 f"({outer.to_dtype(0.001)} um), whose {' and '.join(sides)} "
                 f"{'side' if len(sides) == 1 else 'sides'} {' and '.join(causes)} "
                 f"{'sets' if len(causes) == 1 else 'set'}; move or shrink {' or '.join(causes)}, or move {name}")


def draw_tap_ring(lay, grid, box, net, owners):
    # Draw an n+ tap ring on the box outline with contacts on every side; owners name the sides
    metals = []
    sides = [
        db.Box(box.left, box.bottom, box.right, box.bottom),
        db.Box(box.left, box.top, box.right, box.top),
        db.Box(box.left, box.bottom, box.left, box.top),
        db.Box(box.right, box.bottom, box.right, box.top),
    ]
    for side, owner in zip(sides, owners):
        tap = side.enlarged(205, 205)
        lay.add("tap", tap)
        lay.add("nsdm", tap.enlarged(125, 125))
        lay.add("li", side.enlarged(165, 165))
        metal = side.enlarged(145, 145)
        lay.add("m1", metal)
        grid.obstacle("m1", metal, net, owner)
        metals.append(metal)
        horizontal = side.height() == 0
        length = side.width() if horizontal else side.height()
        for cut, pitch in (("licon", 340), ("mcon", 380)):
            count = (length - 800) // pitch + 1
            start = (length - (count - 1) * pitch) // 2
            for k in range(count):
                offset = start + k * pitch
                cx = side.left + offset if horizontal else side.left
                cy = side.bottom if horizontal else side.bottom + offset
                lay.add(cut, square(cx, cy, 170))
    return metals


def draw_nwells(lay, placed, deep):
    # Join the devices' own n-wells, filling gaps under the n-well spacing; the vdd well also reaches the ring
    for net, devices, joins in NWELLS:
        region = db.Region()
        for name in devices:
            cell, trans = placed[name]["cell"], placed[name]["trans"]
            region += db.Region(cell.begin_shapes_rec(lay.index["nwell"])).transformed(trans)
        region = region.merged().sized(um(0.65)).sized(-um(0.65))
        if joins:
            area = region.bbox()
            region = db.Region(area) + db.Region(bridge(area, deep["outer"]))
        lay.top.shapes(lay.index["nwell"]).insert(region.merged())


def bridge(area, outer):
    # Extend the well box straight across the gap to the ring
    if area.right < outer.left:
        return db.Box(area.right - 10, area.bottom, outer.left + 10, area.top)
    if area.left > outer.right:
        return db.Box(outer.right - 10, area.bottom, area.left + 10, area.top)
    if area.top < outer.bottom:
        return db.Box(area.left, area.top - 10, area.right, outer.bottom + 10)
    return db.Box(area.left, outer.top - 10, area.right, area.bottom + 10)


def close_implants(lay):
    # Fill implant gaps under the 0.38 um spacing between neighbouring devices
    whole = {name: db.Region(lay.top.begin_shapes_rec(lay.index[name])).merged()
             for name in ("nsdm", "psdm")}
    for name, other in (("nsdm", "psdm"), ("psdm", "nsdm")):
        closed = whole[name].sized(190).sized(-190)
        lay.top.shapes(lay.index[name]).insert(closed - whole[name] - whole[other])


# Capacitors
def place_capacitors(lay):
    placed = {}
    for name, x, y, corner, code in CAP_PLACEMENT:
        cell = lay.load(name)
        parts = capacitor_terminals(lay, cell)
        plate = orientation(code).trans(parts["plate"])
        edge = plate.bottom if corner == "lower" else plate.top
        trans = orientation(code, um(x) - plate.left, um(y) - edge)
        lay.top.insert(db.CellInstArray(cell.cell_index(), trans))
        placed[name] = {key: (trans.trans(box) if box is not None else None)
                        for key, box in parts.items()}
    return placed


def bottom_plate_pad(grid, capacitor, target):
    # Find the open node for a via2 on the bottom plate nearest the target
    plate, capm = capacitor["plate"], capacitor["capm"]
    best = None
    i1, j1 = grid.node(plate.left, plate.bottom)
    i2, j2 = grid.node(plate.right, plate.top)
    for i in range(i1, i2 + 1):
        for j in range(j1, j2 + 1):
            x, y = grid.point(i, j)
            cut = square(x, y, 200)
            if not plate.contains(cut.enlarged(100, 100).p1) or not plate.contains(cut.enlarged(100, 100).p2):
                continue
            if cut.enlarged(300, 300).overlaps(capm):
                continue
            distance = abs(x - target[0]) + abs(y - target[1])
            if best is None or distance < best[0]:
                best = (distance, x, y)
    if best is None:
        sys.exit("track_hold.py: no room for a via2 on a bottom plate")
    return best[1], best[2]


def draw_bottom_contacts(lay, grid, capacitors):
    terminals = []
    for name, (top_net, bottom_net) in CAPACITORS.items():
        x, y = bottom_plate_pad(grid, capacitors[name], [um(v) for v in BOTTOM_CONTACTS[name]])
        lay.add("via2", square(x, y, 200))
        pad = square(x, y, PORT_PAD)
        lay.add("m2", pad)
        grid.obstacle("m2", pad, bottom_net, f"the bottom plate contact of {name}")
        terminals.append((f"{name}.c1", bottom_net, "m2", [pad]))
    return terminals


def draw_top_stacks(lay, grid, capacitors):
    terminals = []
    for net, x, y, names in TOP_STACKS:
        i, j = grid.node(um(x), um(y))
        cx, cy = grid.point(i, j)
        lay.add("via2", square(cx, cy, 200))
        lay.add("via3", square(cx, cy, 200))
        lay.add("m3", square(cx, cy, 800))
        lay.add("m4", square(cx, cy, 1000))
        pad = square(cx, cy, PORT_PAD)
        lay.add("m2", pad)
        grid.obstacle("m2", pad, net, f"the {net} top plate stack of {', '.join(names)}")
        terminals.append((f"{net}.stack", net, "m2", [pad]))
        for name in names:
            draw_m4_link(lay, capacitors[name]["top"], cx, cy)
    return terminals


def draw_m4_link(lay, plate, x, y):
    # Run metal 4 from the island along its row, then into the top plate
    half = 500
    px = min(max(x, plate.left + half), plate.right - half)
    lay.add("m4", db.Box(min(x, px) - half, y - half, max(x, px) + half, y + half))
    py = min(max(y, plate.bottom + half), plate.top - half)
    lay.add("m4", db.Box(px - half, min(y, py) - half, px + half, max(y, py) + half))


# Ports
def draw_ports(lay, grid):
    terminals = []
    for name, x, y in PORTS:
        i, j = grid.node(um(x), um(y))
        cx, cy = grid.point(i, j)
        pad = square(cx, cy, PORT_PAD)
        lay.add("m2", pad)
        grid.obstacle("m2", pad, name, f"port {name}")
        lay.top.shapes(lay.index["m2_label"]).insert(db.Text(name, db.Trans(cx, cy)))
        terminals.append((f"port {name}", name, "m2", [pad]))
    return terminals


def draw_vout_port(lay, grid, right):
    # Carry the hold node on metal 4 from its stack to the right edge and label it there
    stack = [entry for entry in TOP_STACKS if entry[0] == "vout"][0]
    x, y = grid.point(*grid.node(um(stack[1]), um(stack[2])))
    lay.add("m4", db.Box(x, y - 500, right, y + 500))
    lay.top.shapes(lay.index["m4_label"]).insert(db.Text("vout", db.Trans(right - 300, y)))


# Device list
def expected_model(name):
    if name in CAPACITORS:
        return MIM
    if any(name in devices for _, devices, _ in NWELLS):
        return PFET
    if name in LOW_THRESHOLD:
        return NFET_LVT
    return NFET


def read_device_list(path):
    # Name and model of each device of emmfit.design --tcl: name, model, width, length, fingers a line
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        sys.exit(f"track_hold.py: cannot read the device list {path} ({error.strerror}); "
                 "set DEVICE_LIST to the output of emmfit.design --tcl")
    models = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 5:
            sys.exit(f"track_hold.py: {path}:{number}: expected name, model, width, length, fingers")
        name, model = fields[0], fields[1]
        if name in models:
            sys.exit(f"track_hold.py: {path}: {name} is listed twice")
        models[name] = model
    return models


def check_device_list(models, path):
    # Every placed device must be listed with the model of its place, and every listed device placed
    problems = []
    placed = [entry[0] for entry in PLACEMENT + CAP_PLACEMENT]
    for name in placed:
        if name not in models:
            problems.append(f"{name} has a place in layout/track_hold.py but is not in the device list {path} "
                            "(is it gone from the size file?)")
        elif models[name] != expected_model(name):
            problems.append(f"{name} is a {models[name]} in {path}, but its place in layout/track_hold.py "
                            f"takes a {expected_model(name)}")
    for name in models:
        if name not in placed:
            problems.append(f"{name} is in the device list {path} but has no place in layout/track_hold.py "
                            "(is it missing from the schematic?)")
    if problems:
        sys.exit("track_hold.py: " + "\ntrack_hold.py: ".join(problems))


def remove(path):
    try:
        os.remove(path)
    except FileNotFoundError:
        pass


def main():
    # No old layout stays in place while this one is built, or when it fails
    temporary = OUTPUT + ".tmp"
    remove(OUTPUT)
    remove(temporary)
    if PARTIAL_OUTPUT and os.path.abspath(PARTIAL_OUTPUT) == os.path.abspath(OUTPUT):
        sys.exit("track_hold.py: PARTIAL_OUTPUT must differ from OUTPUT")

    lay = Layout()
    placed = {entry[0] for entry in PLACEMENT + CAP_PLACEMENT}
    missing = sorted((set(TRANSISTORS) | set(CAPACITORS)) - placed)
    if missing:
        sys.exit(f"track_hold.py: no placement for {', '.join(missing)}")
    check_device_list(read_device_list(DEVICE_LIST), DEVICE_LIST)

    # Place capacitors and transistors
    capacitors = place_capacitors(lay)
    grid = Grid(box_um(*GRID_EXTENT))
    devices = place_transistors(lay, (grid.x0, grid.y0))
    extent = db.Box()
    for parts in capacitors.values():
        extent += parts["plate"]
    for item in devices.values():
        extent += item["bbox"]

    # Draw wells and their taps
    deep = draw_deep_well(lay, grid, devices)
    draw_nwells(lay, devices, deep)
    close_implants(lay)

    # Collect terminals
    terminals = [(f"deep well tap {index}", "vdd", "m1", [box])
                 for index, box in enumerate(deep["taps"])]
    for item in devices.values():
        for name, net, boxes in item["terminals"]:
            terminals.append((name, net, "m1", boxes))
            for box in boxes:
                grid.obstacle("m1", box, net, name)
    terminals += draw_bottom_contacts(lay, grid, capacitors)
    terminals += draw_top_stacks(lay, grid, capacitors)
    terminals += draw_ports(lay, grid)
    draw_vout_port(lay, grid, extent.right)

    # Route every net
    grid.build()
    access = {}
    shapes = {name: (layer, boxes) for name, _, layer, boxes in terminals}
    for name, net, layer, boxes in terminals:
        access[name] = grid.access(layer, boxes, net)
        grid.reserve(access[name], net)
    failure = None
    for net in NET_ORDER:
        pins = [(name, access[name]) for name, pin_net, _, _ in terminals if pin_net == net]
        apart = [(other, radius) for (a, other), radius in KEEP_APART.items() if a == net]
        apart += [(a, radius) for (a, other), radius in KEEP_APART.items() if other == net]
        try:
            route_net(grid, net, pins, apart, shapes)
        except RouteError as error:
            failure = error
            break
    draw_routes(lay, grid)
    widen_small_pads(lay, grid, terminals, access)

    # Write under a temporary name and rename, so that OUTPUT is either whole or absent
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = TOP
    if failure:
        if not PARTIAL_OUTPUT:
            sys.exit(f"track_hold.py: {failure}; no layout written "
                     "(set PARTIAL_OUTPUT to a file name to write the unfinished one for a look)")
        os.makedirs(os.path.dirname(os.path.abspath(PARTIAL_OUTPUT)), exist_ok=True)
        lay.layout.write(PARTIAL_OUTPUT, options)
        sys.exit(f"track_hold.py: {failure}; no layout written, unfinished layout in {PARTIAL_OUTPUT}")
    os.makedirs(os.path.dirname(os.path.abspath(OUTPUT)), exist_ok=True)
    try:
        lay.layout.write(temporary, options)
        os.replace(temporary, OUTPUT)
    except BaseException:
        remove(temporary)
        raise
    box = lay.top.dbbox()
    print(f"track_hold.py: wrote {OUTPUT}, {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
