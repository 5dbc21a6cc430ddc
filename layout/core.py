"""Drawn cells of the front-end core, from the kit's PCells, written as build/layout/CELL.gds."""

import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)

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
        pitch = VIA + VIA_SPACE
        count = max(1, int((y2 - y1 - 0.1 + VIA_SPACE) / pitch))
        start = (y1 + y2) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            y = start + index * pitch
            self.box(VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        low = start - VIA / 2
        high = start + (count - 1) * pitch + VIA / 2
        self.box(METAL1, x - VIA / 2 - 0.01, low - 0.05, x + VIA / 2 + 0.01, high + 0.05)
        self.box(METAL2, x - VIA / 2 - 0.05, low - 0.01, x + VIA / 2 + 0.05, high + 0.01)

    def via1_row(self, x1, x2, y):
        pitch = VIA + VIA_SPACE
        count = max(1, int((x2 - x1 - 0.1 + VIA_SPACE) / pitch))
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            x = start + index * pitch
            self.box(VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        low = start - VIA / 2
        high = start + (count - 1) * pitch + VIA / 2
        self.box(METAL1, low - 0.05, y - VIA / 2 - 0.01, high + 0.05, y + VIA / 2 + 0.01)
        self.box(METAL2, low - 0.01, y - VIA / 2 - 0.05, high + 0.01, y + VIA / 2 + 0.05)


class Mos:
    """One nmos PCell with its gate, bottom and strap wiring.

    Contact columns alternate from the left, starting with column 0. The bottom parity goes down
    to a Metal1 bar under the device and the other parity goes up through Via1 to a Metal2 strap
    across the device, so the gate bar above stays clear.
    """

    def __init__(self, drawing, x, y, w, l, ng):
        self.drawing = drawing
        self.finger = int(w / ng / GRID + 1e-6) * GRID
        pcell = drawing.layout.create_cell("nmos", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        drawing.place(pcell, x, y)
        self.pitch = l + 2 * 0.11 + CONTACT
        self.columns = [x + 0.07 + CONTACT / 2 + index * self.pitch for index in range(ng + 1)]
        self.right = x + ng * self.pitch + 0.3
        self.top = y + self.finger
        self.bottom = y

    def gates(self, height=0.3):
        """Poly bar over the gate ends, contacted along its length; returns the Metal1 bar."""
        d = self.drawing
        x1 = self.columns[0] + CONTACT / 2 + 0.11
        x2 = self.columns[-1] - CONTACT / 2 - 0.11
        y1 = self.top + 0.18
        y2 = y1 + height
        d.box(GATPOLY, x1, self.top + 0.07, x2, y2)
        count = int((x2 - x1 - 0.14 + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE))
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
            d.box(METAL1, cx - CONTACT / 2, y1, cx + CONTACT / 2, self.bottom + 0.01)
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

    # substrate ring
    left, right = -3.0, dummy.right + 1.5
    bottom, top = -3.6, base + 14.0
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
    d.label(METAL1_LABEL, "VBN", (vbn[0][0] + vbn[0][2]) / 2, (vbn[0][1] + vbn[0][3]) / 2)
    d.label(METAL1_LABEL, "VCN", (vcn[0] + vcn[2]) / 2, (vcn[1] + vcn[3]) / 2)
    d.label(METAL1_LABEL, "VSS", (ring[2][0] + ring[2][2]) / 2, (ring[2][1] + ring[2][3]) / 2)
    return d


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(folder, exist_ok=True)
    for draw in (conveyor, replica):
        layout = db.Layout()
        layout.dbu = 0.001
        top = draw(layout).cell
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(os.path.join(folder, top.name + ".gds"), options)


if __name__ == "__main__":
    main()
