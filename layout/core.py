"""Drawn cells of the front-end core, from the kit's PCells, written as build/layout/CELL.gds."""

import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

ACTIVE = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_LABEL = (50, 25)
NWELL = (31, 0)

# kit rules used by the wiring (um)
GRID = 0.005
CONTACT = 0.16
CONTACT_SPACE = 0.18
VIA = 0.19
VIA_SPACE = 0.22


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(x, y)))

    def place(self, pcell, x, y):
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))

    def via1_column(self, x, y1, y2):
        """Via1 cuts up a Metal1 column, with one enclosure on each metal so no notch is left."""
        self.via1_strip(x, y1, y2, vertical=True)

    def via1_row(self, x1, x2, y):
        self.via1_strip(y, x1, x2, vertical=False)

    def via1_strip(self, across, low_end, high_end, vertical):
        """Via1 cuts along one line, placed by their position along it and across it."""
        def box(layer, along1, across1, along2, across2):
            if vertical:
                self.box(layer, across1, along1, across2, along2)
            else:
                self.box(layer, along1, across1, along2, across2)

        pitch = VIA + VIA_SPACE
        count = max(1, int((high_end - low_end - 0.1 + VIA_SPACE) / pitch))
        start = (low_end + high_end) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            along = start + index * pitch
            box(VIA1, along - VIA / 2, across - VIA / 2, along + VIA / 2, across + VIA / 2)
        low = start - VIA / 2
        high = start + (count - 1) * pitch + VIA / 2
        box(METAL1, low - 0.05, across - VIA / 2 - 0.01, high + 0.05, across + VIA / 2 + 0.01)
        box(METAL2, low - 0.01, across - VIA / 2 - 0.05, high + 0.01, across + VIA / 2 + 0.05)


class Mos:
    """One MOS PCell with its gate, bottom and strap wiring.

    Contact columns alternate from the left, starting with column 0. The bottom parity goes down
    to a Metal1 bar under the device and the other parity goes up through Via1 to a Metal2 strap
    across the device, so the gate bar above stays clear.
    """

    def __init__(self, drawing, x, y, w, l, ng, device="nmos"):
        self.drawing = drawing
        self.finger = int(w / ng / GRID + 1e-6) * GRID
        pcell = drawing.layout.create_cell(device, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        drawing.place(pcell, x, y)

        # Under 0.3 um the PCell draws a dog-bone: contact pads 0.3 um tall, gates 0.03 um further out, and
        # contact Metal1 from 0.02 um above the pad's bottom.
        narrow = self.finger < 0.3 - 1e-6
        self.space = 0.14 if narrow else 0.11
        self.reach = 0.03 if narrow else 0.01
        self.pitch = l + 2 * self.space + CONTACT
        self.columns = [x + 0.07 + CONTACT / 2 + index * self.pitch for index in range(ng + 1)]
        self.right = x + ng * self.pitch + 0.3
        self.top = y + max(self.finger, 0.3)
        self.bottom = y

    def gates(self, height=0.3):
        """Poly bar over the gate ends, contacted along its length; returns the Metal1 bar."""
        d = self.drawing
        x1 = self.columns[0] + CONTACT / 2 + self.space
        x2 = self.columns[-1] - CONTACT / 2 - self.space
        if x2 - x1 < 0.4:
            middle = (x1 + x2) / 2
            x1, x2 = middle - 0.2, middle + 0.2
        y1 = self.top + 0.18
        y2 = y1 + height
        d.box(GATPOLY, x1, self.top + 0.07, x2, y2)
        count = max(1, int((x2 - x1 - 0.14 + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE)))
        pitch = CONTACT + CONTACT_SPACE
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        cy = (y1 + y2) / 2
        for index in range(count):
            cx = start + index * pitch
            d.box(CONT, cx - CONTACT / 2, cy - CONTACT / 2, cx + CONTACT / 2, cy + CONTACT / 2)
        d.box(METAL1, x1, cy - CONTACT / 2 - 0.05, x2, cy + CONTACT / 2 + 0.05)
        return (x1, cy - CONTACT / 2 - 0.05, x2, cy + CONTACT / 2 + 0.05)

    def bottom_bar(self, parity, drop=0.4, height=0.4):
        """Columns of one parity joined by a Metal1 bar under the device."""
        d = self.drawing
        y2 = self.bottom - drop
        y1 = y2 - height
        picked = self.columns[parity::2]
        for cx in picked:
            d.box(METAL1, cx - CONTACT / 2, y1, cx + CONTACT / 2, self.bottom + self.reach)
        d.box(METAL1, picked[0] - CONTACT / 2, y1, picked[-1] + CONTACT / 2, y2)
        return (picked[0] - CONTACT / 2, y1, picked[-1] + CONTACT / 2, y2)

    def strap(self, parity, y1, y2):
        """Columns of one parity joined by a Metal2 strap from y1 to y2 (inside the fingers)."""
        d = self.drawing
        picked = self.columns[parity::2]
        for cx in picked:
            d.via1_column(cx, y1, y2)
        d.box(METAL2, picked[0] - 0.15, y1, picked[-1] + 0.15, y2)
        return (picked[0] - 0.15, y1, picked[-1] + 0.15, y2)


def rsil(drawing, x, y, w, l, segments, spacing):
    """Serial rsil segments; returns the two free end pads (Metal1).

    LVS sums the segments' l, while the model adds two heads of 4.5 Ohm um / w to every segment,
    so each segment past the first adds 9 Ohm um / w to what is simulated from the layout.
    """
    length = round(l / segments / GRID) * GRID
    pcell = drawing.layout.create_cell("rsil", "SG13_dev", {
        "w": f"{w}u", "l": f"{length}u", "NumberOfSegments": segments,
        "SegmentConnection": "Serial", "SegmentSpacing": f"{spacing}u"})
    drawing.place(pcell, x, y)
    dbu = drawing.layout.dbu
    metal = db.Region(pcell.begin_shapes_rec(drawing.layout.layer(*METAL1))).merged()
    pads = [polygon.bbox() for polygon in metal.each() if polygon.bbox().width() * dbu < spacing]
    pads.sort(key=lambda box: box.left)

    def shift(box):
        return (x + box.left * dbu, y + box.bottom * dbu, x + box.right * dbu, y + box.top * dbu)

    return shift(pads[0]), shift(pads[-1])


def ptap(drawing, x, y, width, height):
    """Substrate tie; returns its Metal1."""
    pcell = drawing.layout.create_cell("ptap1", "SG13_dev", {"w": f"{width}u", "l": f"{height}u"})
    drawing.place(pcell, x, y)
    box = pcell.dbbox_per_layer(drawing.layout.layer(*METAL1))
    return (x + box.left, y + box.bottom, x + box.right, y + box.top)


def conveyor(layout):
    d = Drawing(layout, "conveyor")

    # bias sink, 16 fingers of 6.25u/1u
    sink = Mos(d, 0, 0, 100, 1, 16)
    sink_source = sink.bottom_bar(0)
    sink_drain = sink.strap(1, 4.0, 6.0)
    vbn = sink.gates()

    # common gate, 20 fingers of 5.5u/0.13u
    gate_x = (sink.right - 10.5) / 2
    common = Mos(d, gate_x, 12.0, 110, 0.13, 20)
    inner = common.bottom_bar(0)
    drain = common.strap(1, 13.5, 16.0)
    vg = common.gates()

    # IN from the sink drains up to the common-gate sources
    spine = (sink.columns[5] - 0.15, sink_drain[1], sink.columns[5] + 0.15, inner[3])
    d.box(METAL2, *spine)
    d.via1_row(spine[0], spine[2], (inner[1] + inner[3]) / 2)

    # degeneration, 1 kOhm
    first, last = rsil(d, sink.right + 2.0, 0.8, 1.0, 142.86, 2, 2.0)
    d.box(METAL1, sink_source[0], sink_source[1], first[2], sink_source[3])
    d.box(METAL1, first[0], sink_source[1], first[2], first[3])

    # substrate ties along the bottom and the left side
    tie_bottom = ptap(d, -3.0, -3.0, last[2] + 3.5, 0.6)
    tie_left = ptap(d, -3.0, -1.8, 0.6, 19.8)
    d.box(METAL1, tie_left[0], tie_bottom[1], tie_left[2], tie_left[3])
    d.box(METAL1, last[0], tie_bottom[1], last[2], last[3])

    # ports
    d.label(METAL1_LABEL, "IN", (inner[0] + inner[2]) / 2, (inner[1] + inner[3]) / 2)
    d.label(METAL2_LABEL, "DRAIN", (drain[0] + drain[2]) / 2, (drain[1] + drain[3]) / 2)
    d.label(METAL1_LABEL, "VG", (vg[0] + vg[2]) / 2, (vg[1] + vg[3]) / 2)
    d.label(METAL1_LABEL, "VBN", (vbn[0] + vbn[2]) / 2, (vbn[1] + vbn[3]) / 2)
    d.label(METAL1_LABEL, "VSS", (tie_left[0] + tie_left[2]) / 2, (tie_left[1] + tie_left[3]) / 2)
    return d


def replica(layout):
    d = Drawing(layout, "replica")
    offset = 3.0

    # Sinks, 6.25u/1u fingers as in the conveyor's sink, with the LG finger between two groups of
    # four HG fingers. The HG sources sit on a lower bar than the LG source.
    hg_left = Mos(d, offset, 0, 25, 1, 4)
    lg_sink = Mos(d, hg_left.right + 1.0, 0, 6.25, 1, 1)
    hg_right = Mos(d, lg_sink.right + 1.0, 0, 25, 1, 4)
    hg_sinks = [hg_left, hg_right]
    hg_source = [sink.bottom_bar(0, drop=1.2) for sink in hg_sinks]
    hg_drain = [sink.strap(1, 1.0, 2.5) for sink in hg_sinks]
    vbn = [sink.gates() for sink in hg_sinks]
    lg_source = lg_sink.bottom_bar(0)
    lg_drain = lg_sink.strap(1, 3.5, 5.0)
    vbn_lg = lg_sink.gates()
    d.box(METAL1, hg_source[0][0], hg_source[0][1], hg_source[-1][2], hg_source[0][3])
    d.box(METAL2, hg_drain[0][0], hg_drain[0][1], hg_drain[-1][2], hg_drain[0][3])
    d.box(METAL1, vbn[0][0], vbn[0][1], vbn[-1][2], vbn[0][3])
    riser = lg_sink.right + 0.3
    d.box(METAL1, vbn_lg[0], vbn_lg[1], riser + 0.3, vbn_lg[3])
    d.box(METAL1, riser, vbn_lg[1], riser + 0.3, vbn[0][3])

    # cascodes and the LG input dummy
    base = hg_left.top + 2.8
    hg_cascode = Mos(d, 0, base, 100, 2, 10)
    lg_cascode = Mos(d, hg_cascode.right + 1.5, base, 12.5, 2, 1)
    dummy = Mos(d, lg_cascode.right + 1.5, base, 87.5, 2, 9)
    hg_cascode_source = hg_cascode.bottom_bar(0)
    lg_cascode_source = lg_cascode.bottom_bar(0, drop=1.2)
    dummy_source = dummy.bottom_bar(0)
    hg = hg_cascode.strap(1, base + 3.0, base + 5.0)
    lg = lg_cascode.strap(1, base + 3.0, base + 5.0)
    dummy.strap(1, base + 3.0, base + 5.0)
    d.box(METAL2, lg[0], lg[1], dummy.columns[-2] + 0.15, lg[3])
    vcn = hg_cascode.gates()
    vcn_lg = lg_cascode.gates()
    dummy_gate = dummy.gates()

    # VCN joined around the taller LG cascode
    riser = hg_cascode.right + 0.4
    d.box(METAL1, vcn[2], vcn[1], riser + 0.4, vcn[3])
    d.box(METAL1, riser, vcn[1], riser + 0.4, vcn_lg[3])
    d.box(METAL1, riser, vcn_lg[1], vcn_lg[0] + 0.2, vcn_lg[3])

    # HGC straight up, LGC through the channel between the rows
    column = hg_right.columns[1]
    d.box(METAL2, column - 0.15, hg_drain[0][1], column + 0.15, hg_cascode_source[3])
    d.via1_row(column - 0.15, column + 0.15, (hg_cascode_source[1] + hg_cascode_source[3]) / 2)
    column = lg_sink.columns[1]
    channel = lg_cascode_source
    d.box(METAL2, column - 0.15, lg_drain[1], column + 0.15, channel[3])
    d.via1_row(column - 0.15, column + 0.15, (channel[1] + channel[3]) / 2)
    d.box(METAL1, column - 0.3, channel[1], channel[2], channel[3])

    # HGN and LGN twins, off cascodes of the HG cascode's geometry in a row of their own
    twin_base = base + 15.0
    twins = [Mos(d, 0, twin_base, 100, 2, 10)]
    twins.append(Mos(d, twins[0].right + 1.5, twin_base, 100, 2, 10))
    twin_drains = [twin.strap(1, twin_base + 3.0, twin_base + 5.0) for twin in twins]
    twin_sources = [twin.bottom_bar(0) for twin in twins]
    twin_gates = [twin.gates() for twin in twins]

    # substrate ring
    left, right = -3.0, dummy.right + 1.5
    bottom, top = -3.6, twin_base + 14.0
    ring = [
        ptap(d, left, bottom, right - left + 0.6, 0.6),
        ptap(d, left, top, right - left + 0.6, 0.6),
        ptap(d, left, bottom + 1.0, 0.6, top - bottom - 1.4),
        ptap(d, right, bottom + 1.0, 0.6, top - bottom - 1.4),
    ]
    d.box(METAL1, ring[2][0], ring[0][1], ring[2][2], ring[1][3])
    d.box(METAL1, ring[3][0], ring[0][1], ring[3][2], ring[1][3])
    d.box(METAL1, dummy_gate[0], dummy_gate[1], ring[3][2], dummy_gate[3])
    d.box(METAL1, dummy_source[0], dummy_source[1], ring[3][2], dummy_source[3])
    for bar in (twin_sources[0], twin_gates[0]):
        d.box(METAL1, ring[2][0], bar[1], bar[2], bar[3])
    for bar in (twin_sources[1], twin_gates[1]):
        d.box(METAL1, bar[0], bar[1], ring[3][2], bar[3])

    # A tie row across the ring between the cascodes and the twins, so the middle of the cascode row is
    # within 20 um of a tie (LU.b): the ring alone would leave it 20.5 um from the nearest, and with the row
    # no active part is over 11.2 um away. The row breaks where the taller LG cascode, its gate bar and
    # VCN's riser stand in the gap.
    y_tie = hg_cascode.top + 0.85
    inner = [
        ptap(d, left + 1.0, y_tie, hg_cascode.right - left - 1.0, 0.6),
        ptap(d, lg_cascode.right + 1.0, y_tie, right - 0.4 - lg_cascode.right - 1.0, 0.6),
    ]
    d.box(METAL1, ring[2][0], inner[0][1], inner[0][2], inner[0][3])
    d.box(METAL1, inner[1][0], inner[1][1], ring[3][2], inner[1][3])

    # degeneration outside the ring, every segment 71.43u long as in the conveyor
    hg_first, hg_last = rsil(d, right + 3.0, 0.5, 1.0, 285.71, 4, 2.0)
    lg_first, lg_last = rsil(d, right + 13.0, 0.5, 0.5, 1142.86, 16, 1.5)

    # HGS and LGS cross the ring on Metal2
    hgs = (hg_source[-1][2] - 0.8, -1.6, hg_first[2], -1.2)
    d.via1_row(hgs[0], hg_source[-1][2], -1.4)
    d.box(METAL2, *hgs)
    d.box(METAL1, hg_first[0], hgs[1], hg_first[2], hg_first[3])
    d.via1_row(hg_first[0], hg_first[2], -1.4)
    column = lg_sink.columns[0]
    d.via1_column(column, lg_source[1], lg_source[3])
    lgs = (column - 0.15, -2.4, lg_first[2], -2.0)
    d.box(METAL2, column - 0.15, lgs[1], column + 0.15, lg_source[3])
    d.box(METAL2, *lgs)
    d.box(METAL1, lg_first[0], lgs[1], lg_first[2], lg_first[3])
    d.via1_row(lg_first[0], lg_first[2], -2.2)

    # resistor ends to the ring's bottom row, carried on under the resistors
    d.box(METAL1, ring[0][2], ring[0][1], lg_last[2], ring[0][3])
    for end in (hg_last, lg_last):
        d.box(METAL1, end[0], ring[0][1], end[2], end[3])

    # ports
    d.label(METAL2_LABEL, "HG", (hg[0] + hg[2]) / 2, (hg[1] + hg[3]) / 2)
    d.label(METAL2_LABEL, "LG", (lg[0] + lg[2]) / 2, (lg[1] + lg[3]) / 2)
    for name, strap in zip(("HGN", "LGN"), twin_drains):
        d.label(METAL2_LABEL, name, (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2)
    d.label(METAL1_LABEL, "VBN", (vbn[0][0] + vbn[0][2]) / 2, (vbn[0][1] + vbn[0][3]) / 2)
    d.label(METAL1_LABEL, "VCN", (vcn[0] + vcn[2]) / 2, (vcn[1] + vcn[3]) / 2)
    d.label(METAL1_LABEL, "VSS", (ring[2][0] + ring[2][2]) / 2, (ring[2][1] + ring[2][3]) / 2)
    return d


# mirror array (um)
SLOT = 8.2
CASCODE_OFFSET = 1.25
CASCODE_RISE = 3.7
ROW = 10.9
DUMMY_ROW = 6.4
SPINE_PITCH = 1.5
SPINE_WIDTH = 0.8
SPINES = ["DIODE", "HGS", "SENSE", "VCP", "HG", "HGN", "LG", "LGN", "DRAIN"]

# Metal3 tracks, centre and height from the bottom of the finger group. Each output and its twin lie
# between 0.2 um VDD shields, so HG, HGN, LG and LGN see the same neighbours and never each other, VCP
# or DRAIN. HG and HGN keep 0.35 um from their shields to carry less wiring. DRAIN runs over VCP and
# is reached by Metal2 stubs from the diode cascodes.
TRACKS = {
    "DIODE": (0.4, 0.32), "HGS": (1.28, 0.2), "LGS": (1.75, 0.2), "SENSE": (2.33, 0.4),
    "LGN": (3.71, 0.3), "LG": (4.63, 0.3), "HGN": (5.69, 0.3), "HG": (6.89, 0.3), "VCP": (8.03, 0.4),
    "DRAIN": (8.82, 0.38),
}
SHIELDS = [3.25, 4.17, 5.09, 6.29, 7.49]
SHIELD_WIDTH = 0.2

# Coupling between the DIODE and HGS tracks lifts the trimmed ratio at slow cold and lowers it at slow hot.
# Unshielded it was 321 fF and bent slow cold to 0.34%, and shielded everywhere slow hot moves the other way.
# A VDD shield between them in all but the two outermost rows at each edge leaves 80 fF, where the worst
# trimmed samples of both slow corners come out alike.
SOURCE_SHIELD = 0.87
SOURCE_SHIELD_SKIPPED = (-6, -5, 5, 6)

# drain strap extent of each net, from the bottom of the finger group
STRAPS = {
    "DIODE": (0.15, 0.72), "HGS": (0.98, 1.58), "LGS": (1.45, 2.05),
    "DRAIN": (7.25, 7.65), "LG": (4.34, 4.92), "HG": (6.6, 7.18),
}
TRUNK = 0.3
# LG and LGN trunks share a gap between Metal4 VDD straps, either side of a VDD line
TRUNK_OFFSET = 0.56
SOURCE_TRACK = {"D": "DIODE", "H": "HGS", "L": "LGS"}
DRAIN_TRACK = {"D": "DRAIN", "H": "HG", "L": "LG"}

# Off cascodes of the unit's 4u/0.5u on the shaper inputs that the array leaves light, in rows from the
# array outwards, each as (net, fingers under the array, fingers over it)
DUMMY_ROWS = [("LG", 114, 113), ("LGN", 132, 131), ("LG", 114, 113), ("LGN", 131, 131), ("HGN", 171, 171)]


def mirror_pattern(columns=19, rows=13):
    """Point-symmetric plan of the units, FEED at the centre, keyed by (column, row) from the centre.

    The nine LG units are three mirrored pairs and a triangle whose own centroid is the centre, placed
    so that their mean squared distance from the centre matches that of HG and the diode. The mirror
    image of the triangle and three more pairs are spare units, so diode and HG can go in mirrored pairs.
    """
    triangle = [(-9, -1), (5, -5), (4, 6)]
    plan = {(0, 0): "F"}
    for column, row in triangle:
        plan[(column, row)] = "L"
        plan[(-column, -row)] = "S"
    for pairs, kind in (([(6, 3), (8, 2), (-1, 2)], "L"), ([(-4, 2), (6, 4), (-8, 3)], "S")):
        for column, row in pairs:
            plan[(column, row)] = plan[(-column, -row)] = kind
    half = [(column, row) for row in range(rows // 2 + 1) for column in range(-(columns // 2), columns // 2 + 1)
            if (row > 0 or column > 0) and (column, row) not in plan]
    for index, (column, row) in enumerate(half):
        kind = "H" if index % 3 == 2 else "D"
        plan[(column, row)] = plan[(-column, -row)] = kind
    return plan


def via_stack(drawing, x, y, top):
    """2 by 2 cuts from Metal1 up to Metal3 or Metal4 on a VDD bar, centred at (x, y)."""
    pitch = VIA + VIA_SPACE
    layers = [VIA1, VIA2, VIA3][: top - 1]
    for cut in layers:
        for dx in (-pitch / 2, pitch / 2):
            for dy in (-pitch / 2, pitch / 2):
                drawing.box(cut, x + dx - VIA / 2, y + dy - VIA / 2, x + dx + VIA / 2, y + dy + VIA / 2)
    drawing.box(METAL2, x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def via2(drawing, x, y):
    drawing.box(VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def gate_tap(drawing, bar, x):
    """Gate bar carried left to x and up to the Metal3 track over it through a Metal2 pad."""
    cy = (bar[1] + bar[3]) / 2
    drawing.box(METAL1, x, bar[1], bar[0], bar[3])
    drawing.box(VIA1, x + 0.05, cy - VIA / 2, x + 0.05 + VIA, cy + VIA / 2)
    drawing.box(METAL2, x, cy - 0.2, x + 0.8, cy + 0.2)
    drawing.box(VIA2, x + 0.56, cy - VIA / 2, x + 0.56 + VIA, cy + VIA / 2)


def tie_dummy(drawing, finger, cascode, y_bar):
    """Every terminal of a dummy finger and its dummy cascode to VDD, through the finger's first column."""
    d = drawing
    first = finger.columns[0]
    for column in finger.columns:
        d.box(METAL1, column - CONTACT / 2, y_bar, column + CONTACT / 2, finger.bottom + 0.01)
    bar = finger.gates()
    bottom = [cascode.bottom_bar(parity) for parity in (0, 1)]
    d.box(METAL1, first - CONTACT / 2, bar[1], bar[0], bar[3])
    d.box(METAL1, first - CONTACT / 2, finger.top - 0.01, first + CONTACT / 2, bottom[0][3])
    d.box(METAL1, first - CONTACT / 2, bottom[0][1], bottom[0][0], bottom[0][3])
    cascode_bar = cascode.gates()
    top_first = cascode.columns[0]
    d.box(METAL1, top_first - CONTACT / 2, cascode.top - 0.01, top_first + CONTACT / 2, cascode_bar[3])
    d.box(METAL1, top_first - CONTACT / 2, cascode_bar[1], cascode_bar[0], cascode_bar[3])


def mirror_unit(drawing, kind, x, y_bar, y_finger, tracks):
    d = drawing
    y_cascode = y_finger + CASCODE_RISE
    finger = Mos(d, x, y_finger, 10, 1, 5, "pmos")
    if kind == "S":
        cascode = Mos(d, x + CASCODE_OFFSET, y_cascode, 20, 0.5, 5, "pmos")
        tie_dummy(d, finger, cascode, y_bar)
        return None

    for column in finger.columns[0::2]:
        d.box(METAL1, column - CONTACT / 2, y_bar, column + CONTACT / 2, finger.bottom + 0.01)
    if kind == "F":
        finger.strap(1, y_finger + 0.15, y_finger + 2.0)
        gate_tap(d, finger.gates(), x - 0.5)
        return finger

    # drain straps only as high as the unit's own track, so other nets' tracks never pass over them
    low, high = STRAPS[SOURCE_TRACK[kind]]
    finger.strap(1, y_finger + low, y_finger + high)
    gate_tap(d, finger.gates(), x - 0.5)
    cascode = Mos(d, x + CASCODE_OFFSET, y_cascode, 20, 0.5, 5, "pmos")
    source = cascode.bottom_bar(0, drop=0.6)
    riser = finger.columns[3]
    d.box(METAL2, riser - 0.15, y_finger + (low + high) / 2, riser + 0.15, source[3])
    d.via1_row(riser - 0.15, riser + 0.15, (source[1] + source[3]) / 2)
    low, high = STRAPS[DRAIN_TRACK[kind]]
    cascode.strap(1, y_finger + low, y_finger + high)
    gate_tap(d, cascode.gates(), x + CASCODE_OFFSET - 0.5)
    for column in (finger.columns[2], finger.columns[4]):
        via2(d, column, tracks[SOURCE_TRACK[kind]])
    if kind == "D":
        # stubs up across the gate bar to DRAIN, clear of the gate tap
        for column in (cascode.columns[1], cascode.columns[5]):
            d.box(METAL2, column - 0.15, y_finger + low, column + 0.15, tracks["DRAIN"] + 0.19)
            via2(d, column, tracks["DRAIN"])
    else:
        for column in (cascode.columns[2], cascode.columns[4]):
            via2(d, column, tracks[DRAIN_TRACK[kind]])
    return None


def mirror(layout):
    d = Drawing(layout, "mirror")
    plan = mirror_pattern()
    columns, rows = 19, 13

    # x plan: VDD strap, spines, end dummy, units, end dummy, spines, VDD strap
    strap_width = 3.0
    spine_left = {net: strap_width + 0.7 + SPINE_PITCH * (len(SPINES) - 1 - k) for k, net in enumerate(SPINES)}
    row_left = strap_width + 0.7 + SPINE_PITCH * (len(SPINES) - 1) + SPINE_WIDTH + 1.0
    end_width = 2 * 1.38 + 0.3
    first_slot = row_left + end_width + 1.0
    last_slot = first_slot + SLOT * (columns - 1)
    right_dummy = last_slot + 7.2 + 1.0
    row_right = right_dummy + end_width
    spine_right = {net: row_right + 1.0 + SPINE_PITCH * k for k, net in enumerate(SPINES)}
    width = row_right + 1.0 + SPINE_PITCH * (len(SPINES) - 1) + SPINE_WIDTH + 0.7 + strap_width
    centre = width / 2
    straps = [first_slot - 0.5] + [first_slot + SLOT * j + 7.7 for j in range(columns)]

    def spine_box(net, side):
        x = spine_left[net] if side == "left" else spine_right[net]
        return x, x + SPINE_WIDTH

    spans = {}

    def track(net, y, height):
        spans.setdefault(net, []).append(y)
        x1 = spine_box(net, "left")[0]
        x2 = spine_box(net, "right")[1]
        d.box(METAL3, x1, y - height / 2, x2, y + height / 2)
        for side in ("left", "right"):
            a, b = spine_box(net, side)
            for dy in ((-0.21, 0.21) if height > 0.5 else (0.0,)):
                via2(d, (a + b) / 2, y + dy)

    # LGS, LG and LGN stay inside the rows that hold LG units, joined on Metal4 trunks
    lg_units = {}
    for (column, row), kind in plan.items():
        if kind == "L":
            lg_units.setdefault(row, []).append(first_slot + SLOT * (column + columns // 2))
    assert 0 not in lg_units, "the centre row carries the FEED exit on the LGS track"
    reach = {"LGS": (2.91, 5.67), "LG": (CASCODE_OFFSET + 1.91, CASCODE_OFFSET + 3.67)}
    reach["LGN"] = reach["LG"]
    levels = {}

    def trunk(net, row):
        if net == "LGS":
            return centre
        side = 1 if row > 0 else -1
        return centre + side * (SLOT + (TRUNK_OFFSET if net == "LGN" else -TRUNK_OFFSET))

    def branch(net, row, y, height, slots):
        # LG and LGN branches both run to the farther of their two trunks, so they have the same length
        ends = [trunk(net, row)] if net == "LGS" else [trunk("LG", row), trunk("LGN", row)]
        for slot in slots:
            xs = [slot + offset for offset in reach[net]] + ends
            d.box(METAL3, min(xs) - 0.4, y - height / 2, max(xs) + 0.4, y + height / 2)
        x_trunk = trunk(net, row)
        for dy in ((-0.21, 0.21) if height > 0.5 else (0.0,)):
            via3(d, x_trunk, y + dy)
        levels.setdefault(x_trunk, []).append(y)

    vdd_levels = []

    def vdd_bar(y0):
        vdd_levels.append(y0 + 0.5)
        ntap = d.layout.create_cell("ntap1", "SG13_dev", {"w": f"{round(row_right - row_left, 2)}u", "l": "1.0u"})
        d.place(ntap, row_left, y0)
        d.box(METAL1, 0, y0, width, y0 + 1.0)
        d.box(METAL3, 0, y0, width, y0 + 1.0)
        for x in straps + [strap_width / 2, width - strap_width / 2]:
            via_stack(d, x, y0 + 0.5, 4)

    # off cascodes on one shaper input, a Metal3 track over their drains to the spines
    def dummy_row(y0, net, count, level):
        vdd_bar(y0)
        y_device = y0 + 1.6
        x = round((centre - (count * 0.88 + 0.3) / 2) / 0.01) * 0.01
        row = Mos(d, x, y_device, 4 * count, 0.5, count, "pmos")
        for column in row.columns[0::2]:
            d.box(METAL1, column - CONTACT / 2, y0 + 0.99, column + CONTACT / 2, y_device + 0.01)
        row.strap(1, y_device + 0.15, y_device + 3.85)
        for column in row.columns[2:-1:4]:
            for dy in (-0.21, 0.21):
                via2(d, column, y_device + 2.0 + dy)
        track(net, y_device + 2.0, 0.8)
        if net != "HGN":
            branch(net, level, y_device + 2.0, 0.8, [])
        bar = row.gates()
        first = row.columns[0]
        d.box(METAL1, first - CONTACT / 2, row.top - 0.01, first + CONTACT / 2, bar[3])
        d.box(METAL1, first - CONTACT / 2, bar[1], bar[0], bar[3])

    # two-finger dummies at both ends of a row, every terminal on VDD
    def row_ends(y0, y_finger):
        for x in (row_left, right_dummy):
            finger = Mos(d, x, y_finger, 4, 1, 2, "pmos")
            cascode = Mos(d, x + 0.5, y_finger + CASCODE_RISE, 8, 0.5, 2, "pmos")
            tie_dummy(d, finger, cascode, y0 + 0.99)

    # a row of the unit's own finger and cascode, every terminal on VDD
    def unit_dummy_row(y0):
        vdd_bar(y0)
        y_finger = y0 + 1.6
        row_ends(y0, y_finger)
        for column in range(columns):
            mirror_unit(d, "S", first_slot + SLOT * column, y0 + 0.99, y_finger, None)

    below = [(net, count) for net, count, _ in DUMMY_ROWS][::-1]
    above = [(net, count) for net, _, count in DUMMY_ROWS]

    y = 0.0
    for net, count in below:
        dummy_row(y, net, count, -rows)
        y += DUMMY_ROW
    unit_dummy_row(y)
    y += ROW
    array_bottom = y

    # units, one row of the plan at a time
    feed = None
    for row in range(-(rows // 2), rows // 2 + 1):
        y0 = y
        y_finger = y0 + 1.6
        vdd_bar(y0)
        tracks = {net: y_finger + offset for net, (offset, _) in TRACKS.items()}
        for net, (offset, height) in TRACKS.items():
            if net not in reach:
                track(net, y_finger + offset, height)
            elif row in lg_units:
                branch(net, row, y_finger + offset, height, lg_units[row])
        for offset in SHIELDS + ([] if row in SOURCE_SHIELD_SKIPPED else [SOURCE_SHIELD]):
            d.box(METAL3, 0.0, y_finger + offset - SHIELD_WIDTH / 2, width, y_finger + offset + SHIELD_WIDTH / 2)
        row_ends(y0, y_finger)
        for column in range(-(columns // 2), columns // 2 + 1):
            x = first_slot + SLOT * (column + columns // 2)
            unit = mirror_unit(d, plan[(column, row)], x, y0 + 0.99, y_finger, tracks)
            feed = unit or feed
        if row == 0:
            feed_y = tracks["LGS"]
        y += ROW
    array_top = y

    unit_dummy_row(y)
    y += ROW
    for net, count in above:
        dummy_row(y, net, count, rows)
        y += DUMMY_ROW
    vdd_bar(y)
    top = y + 1.0
    for x, ys in levels.items():
        d.box(METAL4, x - TRUNK / 2, min(ys) - 0.4, x + TRUNK / 2, max(ys) + 0.4)

    # VDD line between the LG and LGN trunks of each side, tied to every VDD bar it crosses
    for side in (1, -1):
        ends = [y for net in ("LG", "LGN") for y in levels[trunk(net, side)]]
        low, high = min(ends) - 0.4, max(ends) + 0.4
        x = centre + side * SLOT
        d.box(METAL4, x - 0.1, low, x + 0.1, high)
        for y_bar in vdd_levels:
            if low + 0.3 < y_bar < high - 0.3:
                via3(d, x, y_bar)

    # FEED exit: from the centre unit's drain strap along the centre row's LGS track, then down the
    # free half of the gap right of the centre to a Metal3 pad under the array
    feed_x = centre + SLOT
    feed_pad = -4.6
    via2(d, feed.columns[4], feed_y)
    d.box(METAL3, feed.columns[4] - 0.4, feed_y - 0.1, feed_x + 0.4, feed_y + 0.1)
    via3(d, feed_x, feed_y)
    d.box(METAL4, feed_x - TRUNK / 2, feed_pad - 0.3, feed_x + TRUNK / 2, feed_y + 0.3)
    via3(d, feed_x, feed_pad)
    d.box(METAL3, feed_x - 0.4, feed_pad - 0.3, feed_x + 0.4, feed_pad + 0.3)

    # spines, and the DRAIN gate sense joined to the diode drains at one point under the array
    force_y, sense_y = -2.0, -3.4
    # each spine only as long as its tracks need
    for net in SPINES:
        low = {"DRAIN": force_y - 0.4, "SENSE": sense_y - 0.2}.get(net, min(spans[net]) - 0.5)
        for side in ("left", "right"):
            a, b = spine_box(net, side)
            d.box(METAL2, a, low, b, max(spans[net]) + 0.5)

    # VDD lines between the spines from VCP outwards, so no output spine lies next to another signal
    for inner, outer in zip(SPINES[3:], SPINES[4:]):
        for side in ("left", "right"):
            a, b = spine_box(inner, side), spine_box(outer, side)
            x = (max(a[0], b[0]) + min(a[1], b[1])) / 2
            d.box(METAL2, x - 0.1, 0.0, x + 0.1, top)
            for y_bar in vdd_levels:
                d.box(VIA1, x - VIA / 2, y_bar - VIA / 2, x + VIA / 2, y_bar + VIA / 2)
    d.box(METAL3, spine_box("DRAIN", "left")[0], force_y - 0.4, spine_box("DRAIN", "right")[1], force_y + 0.4)
    d.box(METAL3, spine_box("SENSE", "left")[0], sense_y - 0.2, spine_box("SENSE", "right")[1], sense_y + 0.2)
    for net, y_bus, pair in (("DRAIN", force_y, (-0.21, 0.21)), ("SENSE", sense_y, (0.0,))):
        for side in ("left", "right"):
            a, b = spine_box(net, side)
            for dy in pair:
                via2(d, (a + b) / 2, y_bus + dy)
    d.box(METAL3, centre - 0.4, sense_y, centre + 0.4, force_y)

    # VDD straps: Metal1, Metal3 and Metal4 at both sides, Metal4 over every gap between units
    for x1 in (0.0, width - strap_width):
        for layer in (METAL1, METAL3, METAL4):
            d.box(layer, x1, 0.0, x1 + strap_width, top)
    for x in straps:
        d.box(METAL4, x - 3.0, -5.0, x + 3.0, top + 4.0)
    for x1 in (0.0, width - strap_width):
        d.box(METAL4, x1, -5.0, x1 + strap_width, top + 4.0)
    d.box(METAL4, 0.0, -5.0, feed_x - 0.6, -4.0)
    d.box(METAL4, feed_x + 0.6, -5.0, width, -4.0)
    d.box(METAL4, 0.0, top + 3.0, width, top + 4.0)
    d.box(NWELL, row_left - 1.0, -0.5, row_right + 1.0, top + 0.5)

    # ports
    d.label(METAL1_LABEL, "VDD", strap_width / 2, (array_bottom + array_top) / 2)
    d.label(METAL3_LABEL, "DRAIN", centre, force_y)
    middle = (array_bottom + array_top) / 2
    for net in ("HG", "LG", "VCP", "HGN", "LGN"):
        a, b = spine_box(net, "left")
        d.label(METAL2_LABEL, net, (a + b) / 2, middle)
    d.label(METAL3_LABEL, "FEED", feed_x, feed_pad)
    return d


# trim (um)
UNIT_PITCH = 1.44
UNIT_WIDTH = 0.31
TRIM_BITS = 6
END_DUMMIES = 2
FEED_TRACK = 1.4
GATE_TRACK = (2.1, 0.6)
DRAIN_TRACKS = {"LG": -2.6, "VDD": -1.8, "DUMP": -1.0}
SWITCH_TIE = 10.3
SWITCH_N = 12.3
SWITCH_P = 23.3
MIDDLE_BAND = 13.7
UPPER_BAND = 26.3
LINE_PITCH = 0.6
BLEEDER_ROW = 35.3
BLEEDER_PITCH = 2.9
JOG_PITCH = 0.55
GROUP_GAP = 1.5
CLUSTER = 5.2
SPINE_X = {"VCP": -2.0, "VDD": -3.5, "VSS": -5.0}

# bleeder rows from the switches up, as (gate net, fingers)
BLEEDER_ROWS = [
    [("lg0", 1), ("dump0", 1), ("lg1", 2), ("dump1", 2)],
    [("lg2", 4), ("dump2", 4)],
    [("lg3", 8), ("dump3", 8)],
    [("lg4", 16)], [("dump4", 16)], [("lg5", 16)], [("lg5", 16)], [("dump5", 16)], [("dump5", 16)],
]


def trim_pattern(bits=TRIM_BITS):
    """Split unit at each position from the centre, as (side, bit); the spare is at the centre.

    Bit 0's LG and DUMP units stand either side of the spare. Each half holds the other bits' 2^k units,
    spread evenly along it, LG and DUMP in LG DUMP DUMP LG order within a bit, and the other half is its
    mirror image, so every bit's LG and DUMP units have the centre as their centroid.
    """
    plan = {0: ("spare", None), 1: ("lg", 0), -1: ("dump", 0)}
    counts = {bit: 2 ** bit for bit in range(1, bits)}
    slots = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    for index in range(slots):
        bit = max(counts, key=lambda b: ((index + 1) * counts[b] / slots - placed[b], b))
        side = "lg" if placed[bit] % 4 in (0, 3) else "dump"
        placed[bit] += 1
        plan[index + 2] = plan[-(index + 2)] = (side, bit)
    return plan


def via3(drawing, x, y):
    drawing.box(VIA3, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def riser(drawing, x, y1, y2):
    """Metal2 line 0.3 um wide from y1 to y2, overlapping the pads at both ends."""
    drawing.box(METAL2, x - 0.15, min(y1, y2) - 0.15, x + 0.15, max(y1, y2) + 0.15)


def drain_pads(drawing, mos, parity, low=-0.13, high=0.32):
    """Metal1 under a strap's Via1, grown to the minimum area on a short finger."""
    for column in mos.columns[parity::2]:
        drawing.box(METAL1, column - 0.105, mos.bottom + low, column + 0.105, mos.bottom + high)


def stack(drawing, x, y):
    """Via2 and Via3 from a Metal2 strap up to a Metal4 line through a Metal3 pad."""
    via2(drawing, x, y)
    drawing.box(METAL3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    via3(drawing, x, y)


class Lines:
    """Horizontal Metal3 lines, one per name at fixed heights, drawn over the span of what lands on them."""

    def __init__(self, drawing, heights):
        self.drawing = drawing
        self.heights = heights
        self.spans = {}

    def land(self, name, x, via=True):
        y = self.heights[name]
        if via:
            via2(self.drawing, x, y)
        low, high = self.spans.get(name, (x, x))
        self.spans[name] = (min(low, x), max(high, x))
        return y

    def draw(self):
        for name, (low, high) in self.spans.items():
            y = self.heights[name]
            self.drawing.box(METAL3, low - 0.3, y - 0.15, high + 0.3, y + 0.15)


def split_unit(drawing, x, gate_track, drain_track, flipped):
    """One split cascode with its source and gate up to the FEED and gate tracks and its drain down to LG or DUMP.

    Every other unit is drawn with source and drain exchanged, so neighbours face source to source or drain to
    drain. Drain facing source across the 0.56 um gap put 0.1 fF between FEED and LG or DUMP at every unit.
    """
    d = drawing
    unit = Mos(d, x, 0.0, UNIT_WIDTH, 0.5, 1, "pmos")
    source, drain = unit.columns[::-1] if flipped else unit.columns
    for column in unit.columns:
        d.via1_column(column, 0.0, UNIT_WIDTH)
        d.box(METAL1, column - 0.105, -0.13, column + 0.105, 0.32)
    riser(d, source, UNIT_WIDTH / 2, FEED_TRACK)
    via2(d, source, FEED_TRACK)
    d.box(METAL2, drain - 0.15, drain_track - 0.15, drain + 0.15, 0.26)
    via2(d, drain, drain_track)

    # gate tapped at the end of its bar away from the source riser
    bar = unit.gates()
    gate_x = bar[0] + 0.15 if flipped else bar[2] - 0.15
    gate_y = (bar[1] + bar[3]) / 2
    d.via1_row(gate_x - 0.15, gate_x + 0.15, gate_y)
    riser(d, gate_x, gate_y, gate_track)
    via2(d, gate_x, gate_track)
    return gate_x, source, drain


def split_dummy(drawing, x, vdd_top):
    """End dummy with gate, source and drain on one Metal1 plate, dropped to the VDD tie."""
    d = drawing
    unit = Mos(d, x, 0.0, UNIT_WIDTH, 0.5, 1, "pmos")
    bar = unit.gates()
    left, right = unit.columns[0] - CONTACT / 2, unit.columns[1] + CONTACT / 2
    d.box(METAL1, left, 0.0, right, bar[3])
    d.box(METAL1, left, vdd_top, left + CONTACT, 0.0)
    return unit.columns[0]


def tap_up(drawing, mos, lines, name, height=0.4, at=None):
    """Gate bar of a switch or buffer, tapped through Via1 and a Metal2 riser up to a line."""
    d = drawing
    bar = mos.gates(height)
    x = at if at is not None else bar[0] + 0.15
    y = (bar[1] + bar[3]) / 2
    d.via1_row(x - 0.15, x + 0.15, y)
    riser(d, x, y, lines.land(name, x))
    return x


def source_down(drawing, bar, x, lines, name):
    """Source bar of a PMOS down through Via1 and a Metal2 riser to a supply line of the middle band."""
    y = (bar[1] + bar[3]) / 2
    drawing.via1_row(x - 0.15, x + 0.15, y)
    riser(drawing, x, y, lines.land(name, x))


def switch_group(drawing, net, fingers, gate_x, middle, upper):
    """Pass gate of one cascode gate net to VCP (NMOS and PMOS, a finger per unit) and its pull-up to VDD.

    The drains of both pass devices sit under gate_x, where the net's Metal4 line comes down.
    """
    d = drawing
    side, bit = net[:-1], net[-1]
    selected, other = (f"bit{bit}", f"bitn{bit}") if side == "lg" else (f"bitn{bit}", f"bit{bit}")
    last_drain = fingers if fingers % 2 else fingers - 1
    x = gate_x - 0.07 - CONTACT / 2 - 0.57 * (1 + last_drain) / 2

    nmos = Mos(d, x, SWITCH_N, 0.15 * fingers, 0.13, fingers, "nmos")
    nmos.bottom_bar(0)
    nmos.strap(1, SWITCH_N, SWITCH_N + 0.3)
    drain_pads(d, nmos, 1)
    d.box(METAL2, gate_x - 0.3, SWITCH_N, gate_x + 0.3, SWITCH_N + 0.3)
    stack(d, gate_x, SWITCH_N + 0.15)
    tap_up(d, nmos, middle, selected)

    pmos = Mos(d, x, SWITCH_P, 0.15 * fingers, 0.13, fingers, "pmos")
    source = pmos.bottom_bar(0)
    strap = pmos.strap(1, SWITCH_P, SWITCH_P + 0.3)
    drain_pads(d, pmos, 1)
    stack(d, gate_x, SWITCH_P + 0.15)
    tap_up(d, pmos, upper, other)
    source_down(d, source, (source[0] + source[2]) / 2, middle, "VCP")

    pull = Mos(d, pmos.right + 0.75, SWITCH_P, 0.15, 0.13, 1, "pmos")
    pull.strap(0, SWITCH_P, SWITCH_P + 0.3)
    drain_pads(d, pull, 0)
    d.box(METAL2, strap[2], SWITCH_P, pull.columns[0], SWITCH_P + 0.3)
    supply = pull.bottom_bar(1)
    tap_up(d, pull, upper, selected, at=(pull.columns[0] + pull.columns[1]) / 2)
    source_down(d, supply, pull.columns[1], middle, "VDD")
    return x, pull.right


def bit_buffer(drawing, bit, x, middle, upper, tie_top):
    """Inverter and buffer of one trim pin; bit and its complement go up on Metal2 to both bands."""
    d = drawing
    outputs = {f"bitn{bit}": x + 1.3, f"bit{bit}": x + 3.5}
    pin = x + 4.3
    for offset, name, gate in ((0.0, f"bitn{bit}", "B"), (2.2, f"bit{bit}", f"bitn{bit}")):
        nmos = Mos(d, x + offset, SWITCH_N, 0.15, 0.13, 1, "nmos")
        pmos = Mos(d, x + offset, SWITCH_P, 0.3, 0.13, 1, "pmos")
        column = nmos.columns[0]
        d.box(METAL1, column - CONTACT / 2, tie_top, column + CONTACT / 2, SWITCH_N + nmos.reach)
        source_down(d, pmos.bottom_bar(0), pmos.columns[0], middle, "VDD")
        out = outputs[name]
        for device in (nmos, pmos):
            strap = device.strap(1, device.bottom, device.bottom + 0.3)
            drain_pads(d, device, 1)
            d.box(METAL2, strap[2], strap[1], out + 0.15, strap[3])
        for device, lines in ((nmos, middle), (pmos, upper)):
            at = (device.columns[0] + device.columns[1]) / 2
            if gate == "B":
                bar = device.gates(0.4)
                y = (bar[1] + bar[3]) / 2
                d.via1_row(at - 0.15, at + 0.15, y)
                line = lines.heights["B"]
                riser(d, at, y, line)
                via2(d, at, line)
                d.box(METAL3, at - 0.3, line - 0.15, pin + 0.3, line + 0.15)
                via2(d, pin, line)
            else:
                tap_up(d, device, lines, gate, at=at)
    for name, column in outputs.items():
        riser(d, column, SWITCH_N + 0.15, upper.land(name, column))
        middle.land(name, column)
    riser(d, pin, middle.heights["B"], upper.heights["B"])
    d.label(METAL2_LABEL, f"B{bit}", pin, (middle.heights["B"] + upper.heights["B"]) / 2)
    return x + CLUSTER


def bleeder_row(drawing, y, row, gate_x, tops):
    """One row of long bleeders: VCP bar below, gates on VSS with a tie above, drains jogged to each net's line."""
    d = drawing
    x = 0.0
    for level, (net, fingers) in enumerate(row):
        device = Mos(d, x, y, 0.15 * fingers, 10, fingers, "nmos")
        device.bottom_bar(0)
        device.strap(1, y, y + 0.3)
        drain_pads(d, device, 1)
        device.gates()
        column = device.columns[fingers // 2 | 1]
        jog = y - 0.6 + JOG_PITCH * level
        riser(d, column, y + 0.15, jog)
        via2(d, column, jog)
        d.box(METAL3, min(column, gate_x[net]) - 0.2, jog - 0.15, max(column, gate_x[net]) + 0.2, jog + 0.15)
        via3(d, gate_x[net], jog)
        tops[net] = max(tops.get(net, jog), jog)
        x = device.right + 1.0
    end = x - 1.0

    # VCP bar, gate bar and tie, all carried left to the spines
    d.box(METAL1, SPINE_X["VCP"] - 0.4, y - 0.8, end, y - 0.4)
    d.via1_row(SPINE_X["VCP"] - 0.4, SPINE_X["VCP"] + 0.4, y - 0.6)
    d.box(METAL1, SPINE_X["VSS"] - 0.4, y + 0.5, end, y + 0.76)
    tie = ptap(d, 0.0, y + 1.1, end, 0.6)
    d.box(METAL1, SPINE_X["VSS"] - 0.4, y + 0.5, tie[0] + 0.1, tie[3])
    d.via1_row(SPINE_X["VSS"] - 0.4, SPINE_X["VSS"] + 0.4, y + 1.0)
    return end


def trim(layout):
    d = Drawing(layout, "trim")
    plan = trim_pattern()
    half = max(plan)
    slots = 2 * (half + END_DUMMIES) + 1
    width = slots * UNIT_PITCH
    gate_nets = ["VCP"] + [f"{side}{bit}" for bit in range(TRIM_BITS) for side in ("lg", "dump")]
    gate_tracks = {net: GATE_TRACK[0] + GATE_TRACK[1] * index for index, net in enumerate(gate_nets)}

    # switch groups from the left, widest first, then the bit buffers
    middle_names = ["B"] + [f"{name}{bit}" for bit in range(TRIM_BITS) for name in ("bit", "bitn")] + ["VCP", "VDD"]
    upper_names = middle_names[:-2]
    middle = Lines(d, {name: MIDDLE_BAND + LINE_PITCH * index for index, name in enumerate(middle_names)})
    upper = Lines(d, {name: UPPER_BAND + LINE_PITCH * index for index, name in enumerate(upper_names)})
    gate_x = {}
    x = 2.0
    for bit in reversed(range(TRIM_BITS)):
        for side in ("lg", "dump"):
            fingers = 2 ** bit
            last_drain = fingers if fingers % 2 else fingers - 1
            centre = x + 0.07 + CONTACT / 2 + 0.57 * (1 + last_drain) / 2
            gate_x[f"{side}{bit}"] = round(centre / GRID) * GRID
            _, right = switch_group(d, f"{side}{bit}", fingers, gate_x[f"{side}{bit}"], middle, upper)
            x = right + GROUP_GAP
    groups_end = x - GROUP_GAP
    x = groups_end + 1.5
    for bit in range(TRIM_BITS):
        x = bit_buffer(d, bit, x, middle, upper, SWITCH_TIE + 0.38)
    block_end = x
    switch_tie = ptap(d, SPINE_X["VSS"] - 0.4, SWITCH_TIE, block_end - SPINE_X["VSS"] + 0.4, 0.6)
    d.box(METAL1, SPINE_X["VCP"] - 0.4, SWITCH_N - 0.8, groups_end, SWITCH_N - 0.4)
    d.via1_row(SPINE_X["VCP"] - 0.4, SPINE_X["VCP"] + 0.4, SWITCH_N - 0.6)
    d.via1_row(SPINE_X["VSS"] - 0.4, SPINE_X["VSS"] + 0.4, (switch_tie[1] + switch_tie[3]) / 2)
    middle.land("VCP", SPINE_X["VCP"])
    middle.land("VDD", SPINE_X["VDD"])
    middle.draw()
    upper.draw()

    # n-well tie over the PMOS row
    well_tie = SWITCH_P + 1.3
    d.place(d.layout.create_cell("ntap1", "SG13_dev", {"w": f"{round(block_end + 1.0, 2)}u", "l": "1.0u"}), -1.0, well_tie)
    d.box(METAL1, SPINE_X["VDD"] - 0.4, well_tie + 0.1, block_end, well_tie + 0.9)
    d.via1_row(SPINE_X["VDD"] - 0.4, SPINE_X["VDD"] + 0.4, well_tie + 0.5)
    d.box(NWELL, -1.5, SWITCH_P - 0.4, block_end + 0.5, well_tie + 1.3)

    # bleeders
    tops = {}
    rows = [BLEEDER_ROW + BLEEDER_PITCH * index for index in range(len(BLEEDER_ROWS))]
    for y, row in zip(rows, BLEEDER_ROWS):
        bleeder_row(d, y, row, gate_x, tops)

    # split units, dummies at both ends with the VDD shield between LG and DUMP on their first columns
    vdd_top = -3.6
    drains = {"lg": "LG", "dump": "DUMP", "spare": "DUMP"}
    spans = {}
    for slot in range(slots):
        x = slot * UNIT_PITCH
        position = slot - half - END_DUMMIES
        if position not in plan:
            column = split_dummy(d, x, vdd_top - 0.05)
            if slot in (0, slots - 1):
                d.via1_row(column - 0.15, column + 0.15, DRAIN_TRACKS["VDD"])
                d.box(METAL2, column - 0.15, DRAIN_TRACKS["VDD"] - 0.25, column + 0.15, DRAIN_TRACKS["VDD"] + 0.25)
                via2(d, column, DRAIN_TRACKS["VDD"])
                spans["VDD"] = (min(spans.get("VDD", (column,))[0], column), column)
            continue
        side, bit = plan[position]
        net = "VCP" if side == "spare" else f"{side}{bit}"
        gate, source, drain = split_unit(d, x, gate_tracks[net], DRAIN_TRACKS[drains[side]], slot % 2 == 1)
        for name, column in ((net, gate), (drains[side], drain), ("FEED", source)):
            low, high = spans.get(name, (column, column))
            spans[name] = (min(low, column), max(high, column))
    d.box(METAL3, spans["FEED"][0] - 0.3, FEED_TRACK - 0.2, spans["FEED"][1] + 0.3, FEED_TRACK + 0.2)

    # gate tracks, each net's Metal4 line from its track up to its switches and bleeders
    spans["VCP"] = (SPINE_X["VCP"], spans["VCP"][1])
    for net, y in gate_tracks.items():
        low, high = spans[net]
        if net != "VCP":
            low, high = min(low, gate_x[net]), max(high, gate_x[net])
            via3(d, gate_x[net], y)
            d.box(METAL4, gate_x[net] - 0.2, y - 0.2, gate_x[net] + 0.2, tops[net] + 0.2)
        d.box(METAL3, low - 0.3, y - 0.15, high + 0.3, y + 0.15)
    via2(d, SPINE_X["VCP"], gate_tracks["VCP"])
    for name, y in DRAIN_TRACKS.items():
        low, high = spans[name]
        d.box(METAL3, low - 0.3, y - 0.2, high + 0.3, y + 0.2)

    # n-well and its tie under the split row
    tie = d.layout.create_cell("ntap1", "SG13_dev", {"w": f"{round(width + 1.0, 2)}u", "l": "1.0u"})
    d.place(tie, -1.0, vdd_top - 1.0)
    d.box(METAL1, SPINE_X["VDD"] - 0.4, vdd_top - 0.9, width, vdd_top - 0.1)
    d.via1_row(SPINE_X["VDD"] - 0.4, SPINE_X["VDD"] + 0.4, vdd_top - 0.5)
    d.box(NWELL, -1.3, vdd_top - 1.3, width + 0.3, 1.0)

    # spines
    d.box(METAL2, SPINE_X["VCP"] - 0.4, gate_tracks["VCP"] - 0.3, SPINE_X["VCP"] + 0.4, rows[-1] - 0.4)
    d.box(METAL2, SPINE_X["VDD"] - 0.4, vdd_top - 0.9, SPINE_X["VDD"] + 0.4, well_tie + 0.9)
    d.box(METAL2, SPINE_X["VSS"] - 0.4, switch_tie[1], SPINE_X["VSS"] + 0.4, rows[-1] + 1.3)

    # ports
    d.label(METAL1_LABEL, "VDD", SPINE_X["VDD"] + 1.0, vdd_top - 0.5)
    d.label(METAL1_LABEL, "VSS", SPINE_X["VSS"], (switch_tie[1] + switch_tie[3]) / 2)
    d.label(METAL2_LABEL, "VCP", SPINE_X["VCP"], (gate_tracks["VCP"] + SWITCH_N) / 2)
    d.label(METAL3_LABEL, "FEED", sum(spans["FEED"]) / 2, FEED_TRACK)
    for name in ("LG", "DUMP"):
        d.label(METAL3_LABEL, name, sum(spans[name]) / 2, DRAIN_TRACKS[name])
    return d


def picture(gds, target):
    """PNG of the drawn array with diffusion, poly and the two lower metals only."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.set_config("text-visible", "false")
    shown = {ACTIVE, GATPOLY, METAL1, METAL2}
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.zoom_fit()
    view.save_image_with_options(target, 900, 760, 0, 0, 0, db.DBox(), False)


def main():
    if sys.argv[1:2] == ["--picture"]:
        picture(*sys.argv[2:4])
        return
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(folder, exist_ok=True)
    for draw in (conveyor, replica, mirror, trim):
        layout = db.Layout()
        layout.dbu = 0.001
        top = draw(layout).cell
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(os.path.join(folder, top.name + ".gds"), options)


if __name__ == "__main__":
    main()
