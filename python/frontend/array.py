"""Centroid and second moment of each kind of unit in the drawn mirror array, read from its GDS."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

# kinds that carry current, in print order
KINDS = {"D": "diode", "H": "hg", "L": "lg", "F": "feed"}
TITLES = {"D": "diode", "H": "HG", "L": "LG", "F": "FEED"}
OUTPUTS = {"DRAIN": "D", "HG": "H", "LG": "L"}
PORTS = ["VDD", "DRAIN", "HG", "LG", "VCP", "FEED"]

# unit: a PCell of five 2u/1u fingers with a PCell of five 4u/0.5u cascodes above it (L, W in um)
FINGERS = 5
FINGER = (1.0, 2.0)
CASCODE = (0.5, 4.0)

# IHP SG13G2 layers
ACTIVE = (1, 0)
PSD = (14, 0)
POLY = (5, 0)
CONTACT = (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
LABELS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)]


class ArrayError(ValueError):
    pass


@dataclass
class Device:
    x: float
    y: float
    gate: str
    diffusion: frozenset


@dataclass
class Unit:
    kind: str
    x: float
    y: float


@dataclass
class Figure:
    count: int
    dx: float
    dy: float
    moment: float

    @property
    def offset(self):
        return math.hypot(self.dx, self.dy)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ArrayError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ArrayError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ArrayError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def extract(layout, top):
    """PMOS devices and nets over Metal1 to Metal5, with the label texts naming the nets."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(layer, name):
        return l2n.make_polygon_layer(layout.layer(*layer), name)

    active = polygons(ACTIVE, "active") & polygons(PSD, "psd")
    poly = polygons(POLY, "poly")
    gate = active & poly
    diffusion = active - poly
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": diffusion, "G": gate, "P": poly})

    contact = polygons(CONTACT, "contact")
    metals = [polygons(layer, f"metal{index + 1}") for index, layer in enumerate(METALS)]
    vias = [polygons(layer, f"via{index + 1}") for index, layer in enumerate(VIAS)]
    for region in [poly, diffusion, contact] + metals + vias:
        l2n.connect(region)
    l2n.connect(poly, contact)
    l2n.connect(diffusion, contact)
    l2n.connect(contact, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for index, (metal, layer) in enumerate(zip(metals, LABELS)):
        l2n.connect(metal, l2n.make_text_layer(layout.layer(*layer), f"label{index + 1}"))
    l2n.extract_netlist()
    return l2n


def unit_cells(layout, netlist):
    """Layout cell indexes of the finger and cascode PCells, told by the devices each holds."""
    fingers, cascodes = set(), set()
    for circuit in netlist.each_circuit():
        sizes = [(round(d.parameter("L"), 3), round(d.parameter("W"), 3)) for d in circuit.each_device()]
        cell = layout.cell(circuit.name)
        if cell is None or len(sizes) != FINGERS:
            continue
        if set(sizes) == {FINGER}:
            fingers.add(cell.cell_index())
        elif set(sizes) == {CASCODE}:
            cascodes.add(cell.cell_index())
    return fingers, cascodes


def devices(netlist, top):
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    found = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(name) for name in ("S", "G", "D")]
        if None in nets:
            raise ArrayError(f"device {device.expanded_name()} has an unconnected terminal")
        source, gate, drain = (net.expanded_name() for net in nets)
        position = device.trans.disp
        found.append(Device(position.x, position.y, gate, frozenset((source, drain))))
    return found


def instances(layout, top, cells):
    """Bounding box in top cell coordinates of every placement of the given cells."""
    boxes = []
    if not cells:
        return boxes
    walk = top.begin_instances_rec()
    walk.targets = sorted(cells)
    while not walk.at_end():
        if walk.inst_cell().cell_index() in cells:
            boxes.append(walk.inst_cell().dbbox().transformed(walk.dtrans() * walk.inst_dtrans()))
        walk.next()
    return boxes


def members(box, found, xs, ys):
    inside = np.nonzero((xs > box.left) & (xs < box.right) & (ys > box.bottom) & (ys < box.top))[0]
    if len(inside) != FINGERS:
        raise ArrayError(f"the PCell at {where(box.center())} holds {len(inside)} devices, {FINGERS} expected")
    return [found[index] for index in inside]


def where(point):
    return f"({point.x:.2f}, {point.y:.2f}) um"


def wiring(devices):
    gates = sorted({device.gate for device in devices})
    nets = sorted(set().union(*(device.diffusion for device in devices)))
    return f"gate on {', '.join(gates)}, diffusion on {', '.join(nets)}"


def pair(fingers, cascodes):
    """The cascode right above each finger PCell, or None where another finger comes first."""
    def overlap(a, b):
        return min(a.right, b.right) - max(a.left, b.left)

    paired = []
    claimed = {}
    for finger in fingers:
        above = [c for c in cascodes if overlap(c, finger) > 0 and c.center().y > finger.center().y]
        nearest = min(above, key=lambda c: (c.bottom, -overlap(c, finger)), default=None)
        if nearest is not None:
            between = [other for other in fingers if other is not finger and overlap(other, finger) > 0
                       and finger.center().y < other.center().y < nearest.center().y]
            if between:
                nearest = None
        if nearest is not None:
            key = (nearest.left, nearest.bottom)
            if key in claimed:
                raise ArrayError(f"the cascode at {where(nearest.center())} sits over two finger PCells")
            claimed[key] = finger
        paired.append((finger, nearest))
    return paired


def kind_of(finger, cascode):
    """D, H or L by the cascode's drain, F by FEED on the finger, S when nothing carries current, else None."""
    finger_gates = {device.gate for device in finger}
    finger_nets = set().union(*(device.diffusion for device in finger))
    cascode_gates = {device.gate for device in cascode}
    cascode_nets = set().union(*(device.diffusion for device in cascode))

    # an off cascode over a finger on VDD carries nothing, whatever its drain holds
    if finger_gates | finger_nets == {"VDD"} and cascode_gates <= {"VDD"}:
        return "S"
    if finger_gates != {"DRAIN"}:
        return None
    if finger_nets == {"VDD", "FEED"}:
        return "F" if cascode_gates <= {"VDD"} else None
    if cascode_gates != {"VCP"} or len(finger_nets) != 2 or "VDD" not in finger_nets:
        return None
    source = next(iter(finger_nets - {"VDD"}))
    if source in PORTS:
        return None
    for port, kind in OUTPUTS.items():
        if cascode_nets == {source, port}:
            return kind
    return None


def units(layout, top):
    # the netlist lives only as long as its extractor
    extractor = extract(layout, top)
    netlist = extractor.netlist()
    finger_cells, cascode_cells = unit_cells(layout, netlist)
    found = devices(netlist, top)
    names = {device.gate for device in found} | set().union(*(device.diffusion for device in found))
    missing = [name for name in PORTS if name not in names]
    if missing:
        raise ArrayError(f"no net labelled {', '.join(missing)}")
    if not finger_cells:
        raise ArrayError(f"no PCell of {FINGERS} fingers of {FINGER[1]:g}u/{FINGER[0]:g}u")

    xs = np.array([device.x for device in found])
    ys = np.array([device.y for device in found])
    fingers = instances(layout, top, finger_cells)
    cascodes = instances(layout, top, cascode_cells)
    placed = []
    for finger_box, cascode_box in pair(fingers, cascodes):
        finger = members(finger_box, found, xs, ys)
        cascode = members(cascode_box, found, xs, ys) if cascode_box is not None else []
        kind = kind_of(finger, cascode)
        # the unit sits at the centre of its finger gates, the same point for every kind
        centre = db.DPoint(sum(d.x for d in finger) / FINGERS, sum(d.y for d in finger) / FINGERS)
        if kind is None:
            upper = f"cascode {wiring(cascode)}" if cascode else "no cascode"
            raise ArrayError(f"cannot tell the kind of the unit at {where(centre)}: finger {wiring(finger)}, {upper}")
        placed.append(Unit(kind, centre.x, centre.y))
    check_counts(placed, found)
    return placed


def check_counts(placed, found):
    """Every finger on DRAIN, every on cascode and every FEED finger of the netlist must sit in a unit."""
    count = {kind: sum(1 for unit in placed if unit.kind == kind) for kind in KINDS}
    implied = {kind: sum(1 for d in found if d.gate == "VCP" and port in d.diffusion) for port, kind in OUTPUTS.items()}
    implied["F"] = sum(1 for d in found if "FEED" in d.diffusion)
    for kind, fingers in implied.items():
        if fingers != FINGERS * count[kind]:
            raise ArrayError(f"{fingers} {TITLES[kind]} fingers in the netlist, but {count[kind]} {TITLES[kind]} "
                             f"units of {FINGERS} in the array")
    gated = sum(1 for d in found if d.gate == "DRAIN")
    if gated != FINGERS * sum(count.values()):
        raise ArrayError(f"{gated} fingers with their gate on DRAIN in the netlist, but {sum(count.values())} "
                         f"units of {FINGERS} in the array")


def netlist_fingers(path, cell="mirror"):
    """Fingers of each kind in a SPICE netlist of the cell: on cascodes at VCP by the port on their
    diffusion, FEED by its own."""
    path = Path(path)
    if not path.is_file():
        raise ArrayError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.split(" $")[0].strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)

    fingers = {kind: 0 for kind in KINDS}
    inside = seen = False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        # instance: name, drain, gate, source, bulk, model, parameters
        if not inside or head[0] not in "xm" or len(words) < 6 or "pmos" not in words[5].lower():
            continue
        drain, gate, source = (word.upper() for word in words[1:4])
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            count = int(float(values.get("ng", "1"))) * int(float(values.get("m", "1")))
        except ValueError:
            raise ArrayError(f"{path}: {words[0]}: ng or m is not a number") from None
        if gate == "VCP":
            for port, kind in OUTPUTS.items():
                if port in (drain, source):
                    fingers[kind] += count
        if "FEED" in (drain, source):
            fingers["F"] += count
    if not seen:
        raise ArrayError(f"{path}: no subcircuit {cell}")
    return fingers


def check_netlist(placed, fingers, path):
    for kind in KINDS:
        count = sum(1 for unit in placed if unit.kind == kind)
        if fingers[kind] != FINGERS * count:
            raise ArrayError(f"{count} {TITLES[kind]} units of {FINGERS} in the GDS, but {fingers[kind]} {TITLES[kind]} "
                             f"fingers in {path}")


def figures(placed):
    """Count, centroid offset (um) and mean r^2 (um^2) of each kind about the array centre."""
    active = [unit for unit in placed if unit.kind in KINDS]
    if not active:
        raise ArrayError("no diode, HG, LG or FEED unit")

    # The array centre is the middle of the bounding box of the diode, HG, LG and FEED unit centres. Spares and
    # dummy rows stay out of it, so an added ring of dummies moves nothing.
    xs = [unit.x for unit in active]
    ys = [unit.y for unit in active]
    centre_x = (min(xs) + max(xs)) / 2
    centre_y = (min(ys) + max(ys)) / 2

    result = {}
    for kind in KINDS:
        group = [unit for unit in active if unit.kind == kind]
        if not group:
            raise ArrayError(f"no {TITLES[kind]} unit in the array")
        dx = [unit.x - centre_x for unit in group]
        dy = [unit.y - centre_y for unit in group]
        moment = sum(x * x + y * y for x, y in zip(dx, dy)) / len(group)
        result[kind] = Figure(len(group), sum(dx) / len(group), sum(dy) / len(group), moment)
    return result


def worst_offset(result):
    return max(figure.offset for figure in result.values())


def moment_difference_pct(result):
    hg = result["H"].moment
    if hg <= 0:
        raise ArrayError("the HG second moment is zero")
    return abs(result["L"].moment - hg) / hg * 100


def measure(gds, netlist):
    layout, top = read(gds)
    placed = units(layout, top)
    check_netlist(placed, netlist_fingers(netlist), netlist)
    return figures(placed)


def report(result):
    lines = [f"count_{name} = {result[kind].count}" for kind, name in KINDS.items()]
    lines += [f"offset_{name}_um = {result[kind].offset:.4f}" for kind, name in KINDS.items()]
    lines += [f"moment_{name}_um2 = {result[kind].moment:.1f}" for kind, name in KINDS.items()]
    lines.append(f"centroid_offset_um = {worst_offset(result):.4f}")
    lines.append(f"lg_hg_moment_diff_pct = {moment_difference_pct(result):.2f}")
    return lines


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m frontend.array MIRROR.gds MIRROR.spice", file=sys.stderr)
        return 2
    try:
        lines = report(measure(*arguments))
    except ArrayError as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
