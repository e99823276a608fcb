"""Originality gate: KLayout XOR of Activ, GatPoly and Metal1 between each of our cells and every
cell of sg13g2_stdcell (the same-size ones and all others, aligned on the prBoundary origin, in the
four row orientations): our cell equals none.  Positive control: a renamed copy of a kit cell,
written only under build/, is reported equal."""
import klayout.db as db
import pytest

from _signoff import RUN, ensure_gds, target_ids, targets
from ivrclk import xor
from ivrclk.drc import boundary, import_cell, kit_layout

CONTROL = "sg13g2_dfrbp_1"


@pytest.mark.parametrize("name", target_ids())
def test_cell_equals_no_kit_cell(name):
    c = next(c for c in targets() if c.name == name)
    results = xor.originality(ensure_gds(c), name)
    assert len({r.kit_cell for r in results}) == len(kit_layout().top_cells())
    copies = [f"{r.kit_cell}:{r.orientation}" for r in results if r.equal]
    assert copies == [], f"{name} equals kit cell(s) {copies} on {xor.XOR_LAYERS}"


def _copy_of_kit_cell(path, kit_name, new_name, trans=db.Trans()):
    ly = db.Layout()
    ly.dbu = kit_layout().dbu
    src = import_cell(ly, kit_layout(), kit_name)
    top = ly.create_cell(new_name)
    top.insert(db.CellInstArray(src.cell_index(), trans))
    top.flatten(-1, True)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def test_positive_control_copy_is_equal():
    gds = _copy_of_kit_cell(RUN / "xor_control" / "ctrl_copy.gds", CONTROL, "ctrl_copy")
    assert xor.copies(gds, "ctrl_copy") == [f"{CONTROL}:R0"]


def test_positive_control_mirrored_copy_is_equal():
    """A copy mirrored in x (as a placer may flip it) is still a copy."""
    width = boundary(kit_layout().cell(CONTROL)).width()
    gds = _copy_of_kit_cell(RUN / "xor_control" / "ctrl_mirror.gds", CONTROL, "ctrl_mirror",
                            db.Trans(db.Trans.M90, width, 0))
    assert f"{CONTROL}:MY" in xor.copies(gds, "ctrl_mirror")


def test_negative_control_one_shape_differs():
    """A copy with one Metal1 edge moved by one grid step is no longer equal: XOR is exact."""
    from ivrclk.layers import layer
    gds = _copy_of_kit_cell(RUN / "xor_control" / "ctrl_edit.gds", CONTROL, "ctrl_edit")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("ctrl_edit")
    m1 = top.shapes(ly.layer(*layer("Metal1")))
    first = sorted(m1.each(), key=lambda s: (s.bbox().left, s.bbox().bottom))[0]
    m1.insert(first.bbox().moved(0, 5))
    ly.write(str(gds))
    assert xor.copies(gds, "ctrl_edit") == []
