from pathlib import Path

import klayout.db as db
import pytest

from frontend import ties
from frontend.ties import TieError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["conveyor", "replica", "mirror", "trim"]


def draw(path, boxes):
    """A cell of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    for layer, *box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def substrate_tie(x1, y1, x2, y2):
    return [(ties.ACTIVE, x1, y1, x2, y2), (ties.PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def test_long_device_tied_at_one_end(tmp_path):
    # N+ from x = 1 to 50 with a tie from 0 to 0.6: the part past x = 20.6 is out of reach
    path = draw(tmp_path / "one.gds", [(ties.ACTIVE, 1.0, 0.0, 50.0, 1.0)] + substrate_tie(0.0, 0.0, 0.6, 1.0))
    found = ties.far_parts(path)
    assert found["LU.a"] == []
    [(x1, y1, x2, y2)] = found["LU.b"]
    assert x1 == pytest.approx(20.6, abs=0.05) and x2 == 50.0 and (y1, y2) == (0.0, 1.0)


def test_device_tied_at_both_ends(tmp_path):
    boxes = [(ties.ACTIVE, 1.0, 0.0, 39.0, 1.0)]
    boxes += substrate_tie(0.0, 0.0, 0.6, 1.0) + substrate_tie(39.4, 0.0, 40.0, 1.0)
    assert ties.far_parts(draw(tmp_path / "both.gds", boxes)) == {"LU.a": [], "LU.b": []}


def test_device_past_the_limit_diagonally(tmp_path):
    # a 1 um square 14.5 um right of and 14.5 um above the tie's corner is 20.5 um from it
    boxes = [(ties.ACTIVE, 15.1, 15.5, 16.1, 16.5)] + substrate_tie(0.0, 0.0, 0.6, 1.0)
    assert len(ties.far_parts(draw(tmp_path / "corner.gds", boxes))["LU.b"]) == 1


def test_well_device_far_from_its_tie(tmp_path):
    # P+ in an n-well with an N+ well tie 25 um away, and no substrate device
    boxes = [
        (ties.NWELL, -1.0, -1.0, 30.0, 2.0),
        (ties.ACTIVE, 25.0, 0.0, 28.0, 1.0), (ties.PSD, 24.9, -0.1, 28.1, 1.1),
        (ties.ACTIVE, 0.0, 0.0, 0.6, 1.0),
    ]
    found = ties.far_parts(draw(tmp_path / "well.gds", boxes))
    assert len(found["LU.a"]) == 1 and found["LU.b"] == []


def test_missing_gds_fails(tmp_path):
    with pytest.raises(TieError):
        ties.far_parts(tmp_path / "absent.gds")
    assert ties.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(TieError):
        ties.far_parts(garbled)


def test_cell_without_active_fails(tmp_path):
    with pytest.raises(TieError):
        ties.far_parts(draw(tmp_path / "empty.gds", [(ties.NWELL, 0.0, 0.0, 1.0, 1.0)]))


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_cell(cell):
    path = ROOT / f"build/layout/{cell}.gds"
    assert path.is_file(), f"{path} is not built (make layout-gds)"
    assert ties.far_parts(path) == {"LU.a": [], "LU.b": []}
