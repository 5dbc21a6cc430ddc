import math
from pathlib import Path

import klayout.db as db
import pytest

from frontend import array
from frontend.array import ArrayError, Figure, Unit

ROOT = Path(__file__).resolve().parents[1]

# synthetic array (um): unit pitch, row pitch, and the bars of each row from its finger's bottom
PITCH, ROW = 10.0, 20.0
LOW = {"VDD": -3.0, "DRAIN": -2.0}
HIGH = {"DRAIN": 11.0, "LG": 12.0, "HG": 13.0, "VCP": 14.0, "VDD": 15.0}
LOCAL = 3.2
RAILS = ["VDD", "DRAIN", "HG", "LG", "VCP"]
OUTPUT = {"D": "DRAIN", "H": "HG", "L": "LG", "C": "HG", "X": "VCP"}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("mirror")
        self.finger = self.device("finger", length=1.0, width=2.0, bar_y=(-1.0, -0.6))
        self.cascode = self.device("cascode", length=0.5, width=4.0, bar_y=(4.6, 5.0))

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def device(self, name, length, width, bar_y):
        """Five gates of one length across a p+ active, joined by a poly bar below or above it."""
        cell = self.layout.create_cell(name)
        pitch = length + 0.5
        right = 5 * pitch + 0.5
        self.box(array.ACTIVE, 0, 0, right, width, cell)
        self.box(array.PSD, -0.2, -0.2, right + 0.2, width + 0.2, cell)
        for index in range(5):
            x = 0.5 + index * pitch
            self.box(array.POLY, x, min(bar_y[0], -0.3), x + length, max(bar_y[1], width + 0.3), cell)
        self.box(array.POLY, 0.5, bar_y[0], right - 0.5, bar_y[1], cell)
        return cell

    def wire(self, x, y_contact, y_bar):
        """Contact at (x, y_contact), Metal1 to the Metal2 bar at y_bar, Via1 onto it."""
        self.box(array.CONTACT, x - 0.08, y_contact - 0.08, x + 0.08, y_contact + 0.08)
        self.box(array.METALS[0], x - 0.1, min(y_contact, y_bar) - 0.1, x + 0.1, max(y_contact, y_bar) + 0.1)
        self.box(array.VIAS[0], x - 0.08, y_bar - 0.08, x + 0.08, y_bar + 0.08)

    def unit(self, kind, x, y):
        """Finger at (x, y) with its cascode 1 um right and 5 um up, wired for its kind."""
        spare = kind == "S"
        if kind != "C":
            self.top.insert(db.DCellInstArray(self.finger.cell_index(), db.DTrans(x, y)))
            self.wire(x + 1.0, -0.8 + y, y + LOW["VDD" if spare else "DRAIN"])
            for index in range(6):
                column = x + 1.5 * index + 0.25
                if index % 2 == 0 or spare:
                    self.wire(column, y + 1.0, y + LOW["VDD"])
                else:
                    self.wire(column, y + 1.0, y + LOCAL)
            if not spare:
                self.box(array.METALS[1], x, y + LOCAL - 0.2, x + 8.0, y + LOCAL + 0.2)
        if kind == "F":
            self.top.shapes(self.layout.layer(*array.LABELS[1])).insert(db.DText("FEED", db.DTrans(x + 4.0, y + LOCAL)))
            return
        self.top.insert(db.DCellInstArray(self.cascode.cell_index(), db.DTrans(x + 1.0, y + 5.0)))
        self.wire(x + 1.75, y + 9.8, y + HIGH["VDD" if spare else "VCP"])
        for index in range(6):
            column = x + 1.0 + index + 0.25
            if spare:
                self.wire(column, y + 7.0, y + HIGH["VDD"])
            elif index % 2 == 0:
                self.wire(column, y + 7.0, y + LOCAL)
            else:
                self.wire(column, y + 7.0, y + HIGH[OUTPUT[kind]])

    def rails(self, rows, width):
        """Metal2 bars of every row, joined by a labelled Metal3 rail for each net at the left."""
        rail = {net: -10.0 - 1.5 * index for index, net in enumerate(RAILS)}
        for row in range(rows):
            y0 = ROW * row
            for bars in (LOW, HIGH):
                for net, y in bars.items():
                    self.box(array.METALS[1], rail[RAILS[-1]] - 1.0, y0 + y - 0.2, width, y0 + y + 0.2)
                    self.box(array.VIAS[1], rail[net] - 0.1, y0 + y - 0.1, rail[net] + 0.1, y0 + y + 0.1)
        for net, x in rail.items():
            self.box(array.METALS[2], x - 0.3, LOW["VDD"] - 1.0, x + 0.3, ROW * rows)
            self.top.shapes(self.layout.layer(*array.LABELS[2])).insert(db.DText(net, db.DTrans(x, 0.0)))


def draw(plan, path):
    """GDS of a plan given as rows from the bottom, one letter a unit (D H L F S, C a lone HG cascode,
    X a unit whose cascode drain is on VCP, '.' nothing)."""
    drawing = Drawing()
    for row, letters in enumerate(plan):
        for column, kind in enumerate(letters):
            if kind != ".":
                drawing.unit(kind, PITCH * column, ROW * row)
    drawing.rails(len(plan), PITCH * max(len(letters) for letters in plan) + 2.0)
    drawing.layout.write(str(path))
    return path


NETLIST = """* mirror of the synthetic array
.subckt mirror VDD DRAIN HG LG FEED VCP
xdiode DIODE DRAIN VDD VDD sg13_lv_pmos w=10u l=1u ng=5
xdiode_cas DRAIN VCP DIODE VDD sg13_lv_pmos w=20u l=0.5u ng=5 $ drain first
xhg HGS DRAIN VDD VDD sg13_lv_pmos w=10u l=1u ng=5
xhg_cas HGS VCP HG VDD sg13_lv_pmos w=20u l=0.5u
+ ng=5
xlg LGS DRAIN VDD VDD sg13_lv_pmos w=10u l=1u ng=5 m=2
xlg_cas LG VCP LGS VDD sg13_lv_pmos w=20u l=0.5u ng=5 m=2
xlg_dummy LG VDD VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5
xfeed FEED DRAIN VDD VDD sg13_lv_pmos w=10u l=1u ng=5
.ends mirror
"""


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "mirror.spice"
    path.write_text(text)
    return path


def figures_of(plan, tmp_path, text=NETLIST):
    return array.measure(draw(plan, tmp_path / "mirror.gds"), netlist(tmp_path, text))


# Unit centres sit at the middle of their finger gates, (4, 1) um from the finger origin. The D, H, L and F
# units span columns 0 to 2 and rows 0 to 1, so the centre is (14, 11) um and the spares lie outside that box.
def test_synthetic_array(tmp_path):
    result = figures_of(["LFS.", "DHLS"], tmp_path)
    assert {kind: figure.count for kind, figure in result.items()} == {"D": 1, "H": 1, "L": 2, "F": 1}
    assert result["D"].dx == pytest.approx(-10.0, abs=1e-6)
    assert result["D"].dy == pytest.approx(10.0, abs=1e-6)
    assert result["D"].offset == pytest.approx(math.sqrt(200), abs=1e-6)
    assert result["D"].moment == pytest.approx(200.0, abs=1e-6)
    assert result["H"].dy == pytest.approx(10.0, abs=1e-6)
    assert result["H"].moment == pytest.approx(100.0, abs=1e-6)
    assert result["L"].offset == pytest.approx(0.0, abs=1e-6)
    assert result["L"].moment == pytest.approx(200.0, abs=1e-6)
    assert result["F"].dy == pytest.approx(-10.0, abs=1e-6)
    assert array.worst_offset(result) == pytest.approx(math.sqrt(200), abs=1e-6)
    assert array.moment_difference_pct(result) == pytest.approx(100.0, abs=1e-6)


def test_swap_moves_the_centroids(tmp_path):
    result = figures_of(["LFS.", "DLHS"], tmp_path)
    assert result["H"].dx == pytest.approx(10.0, abs=1e-6)
    assert result["L"].dx == pytest.approx(-5.0, abs=1e-6)
    assert result["L"].dy == pytest.approx(0.0, abs=1e-6)
    assert result["L"].moment == pytest.approx(150.0, abs=1e-6)
    assert result["H"].moment == pytest.approx(200.0, abs=1e-6)
    assert array.moment_difference_pct(result) == pytest.approx(25.0, abs=1e-6)


def test_bench_prints_the_figures(tmp_path, capsys):
    assert array.main([str(draw(["LFS.", "DHLS"], tmp_path / "mirror.gds")), str(netlist(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["centroid_offset_um"]) == pytest.approx(14.1421, abs=1e-4)
    assert float(printed["lg_hg_moment_diff_pct"]) == pytest.approx(100.0, abs=1e-2)
    assert printed["count_lg"] == "2"


def test_unit_of_unknown_kind_fails(tmp_path):
    with pytest.raises(ArrayError, match="cannot tell the kind"):
        figures_of(["LFS", "DHX"], tmp_path)


def test_cascode_outside_a_unit_fails(tmp_path):
    with pytest.raises(ArrayError, match="10 HG fingers in the netlist, but 1 HG units of 5"):
        figures_of(["LF.", "DHL", "..C"], tmp_path)


def test_netlist_fingers(tmp_path):
    assert array.netlist_fingers(netlist(tmp_path)) == {"D": 5, "H": 5, "L": 10, "F": 5}


def test_netlist_that_disagrees_fails(tmp_path):
    with pytest.raises(ArrayError, match="2 LG units of 5 in the GDS, but 15 LG fingers"):
        figures_of(["LFS.", "DHLS"], tmp_path, NETLIST.replace("ng=5 m=2\nxlg_dummy", "ng=5 m=3\nxlg_dummy"))


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(ArrayError, match="no subcircuit mirror"):
        array.netlist_fingers(netlist(tmp_path, "\x00\x17 garbled\n"))
    with pytest.raises(ArrayError, match="ng or m is not a number"):
        array.netlist_fingers(netlist(tmp_path, NETLIST.replace("ng=5 $", "ng=five $")))
    with pytest.raises(ArrayError, match="no such netlist"):
        array.netlist_fingers(tmp_path / "absent.spice")


def test_missing_feed_fails(tmp_path):
    with pytest.raises(ArrayError, match="no net labelled FEED"):
        figures_of(["LDS", "DHL"], tmp_path)
    with pytest.raises(ArrayError, match="no FEED unit"):
        array.figures([Unit("D", 0, 0), Unit("H", 1, 0), Unit("L", 2, 0)])


def test_missing_gds_fails(tmp_path, capsys):
    assert array.main([str(tmp_path / "absent.gds"), str(netlist(tmp_path))]) == 1
    assert "no such GDS" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream" * 40)
    with pytest.raises(ArrayError, match="unreadable"):
        array.measure(garbled, netlist(tmp_path))


def test_truncated_gds_fails(tmp_path):
    whole = draw(["LFS.", "DHLS"], tmp_path / "whole.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(ArrayError, match="unreadable"):
        array.measure(truncated, netlist(tmp_path))


def test_unlabelled_ports_fail(tmp_path):
    path = draw(["LFS.", "DHLS"], tmp_path / "mirror.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.layer(*array.LABELS[2]))
    layout.write(str(path))
    with pytest.raises(ArrayError, match="no net labelled VDD, DRAIN, HG, LG, VCP"):
        array.measure(path, netlist(tmp_path))


def test_worst_offset_either_order():
    small, large = Figure(1, 0.3, -0.4, 1.0), Figure(1, -1.2, 0.5, 2.0)
    assert array.worst_offset({"D": small, "H": large}) == pytest.approx(1.3)
    assert array.worst_offset({"D": large, "H": small}) == pytest.approx(1.3)


def test_moment_difference_either_order():
    low, high = Figure(1, 0, 0, 2079.0), Figure(1, 0, 0, 3480.0)
    assert array.moment_difference_pct({"H": high, "L": low}) == pytest.approx(40.2586, abs=1e-3)
    assert array.moment_difference_pct({"H": low, "L": high}) == pytest.approx(67.3882, abs=1e-3)


def test_figures_on_known_positions():
    units = [Unit("D", 0, 0), Unit("D", 6, 8), Unit("H", 6, 0), Unit("L", 0, 8), Unit("F", 3, 4), Unit("S", 50, 50)]
    result = array.figures(units)
    assert result["D"].offset == pytest.approx(0.0)
    assert result["D"].moment == pytest.approx(25.0)
    assert (result["H"].dx, result["H"].dy) == pytest.approx((3.0, -4.0))
    assert (result["L"].dx, result["L"].dy) == pytest.approx((-3.0, 4.0))
    assert result["F"].moment == pytest.approx(0.0)


def test_drawn_mirror():
    path = ROOT / "build/layout/mirror.gds"
    if not path.is_file():
        pytest.skip("build/layout/mirror.gds is not built (make layout-gds)")
    result = array.measure(path, ROOT / "circuits/mirror.sp")
    # 760 diode, 380 HG, 45 LG and 5 FEED fingers, five to a unit
    assert {kind: figure.count for kind, figure in result.items()} == {"D": 152, "H": 76, "L": 9, "F": 1}
    assert all(math.isfinite(figure.offset) and figure.moment >= 0 for figure in result.values())
