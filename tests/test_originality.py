"""Originality gate: KLayout XOR of Activ, GatPoly and Metal1 between each of our cells and every
cell of sg13g2_stdcell (aligned on the prBoundary origin, in the four row orientations): our cell is
a copy of none, a copy being XOR under xor.COPY_LIMIT of our own area on each of those layers.

Controls are kit cells copied, and edited, only under build/: an exact and a mirrored copy, a copy
with one edge moved by 5 nm and one with a 5 nm sliver are copies; a copy with one device moved by
a gate pitch is not (sg13g2_einvn_2); a strip added just under and just past the limit flips the
decision.  The rule's reach: in a cell as large as sg13g2_dfrbp_1 one device is about 3% of the
GatPoly, so one moved device there stays under 5% on every layer and counts as a copy."""
import klayout.db as db
import pytest

from _signoff import RUN, ensure_gds, target_ids, targets
from ivrclk import xor
from ivrclk.drc import boundary, import_cell, kit_layout
from ivrclk.layers import layer

OUT = RUN / "xor_control"
CONTROL = "sg13g2_dfrbp_1"   # the kit flop, nearest in kind to ours; big, so one edit weighs least
GATE_PITCH = 480             # dbu: one 0.48 um site


def _copy_of_kit_cell(name, kit_name, trans=db.Trans(), edit=None):
    """A flat copy of a kit cell, top cell `name`, written to build/; edit(top) changes it first."""
    ly = db.Layout()
    ly.dbu = kit_layout().dbu
    src = import_cell(ly, kit_layout(), kit_name)
    top = ly.create_cell(name)
    top.insert(db.CellInstArray(src.cell_index(), trans))
    top.flatten(-1, True)
    if edit:
        edit(top)
    path = OUT / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def _shapes(cell, name):
    return cell.shapes(cell.layout().layer(*layer(name)))


def _region(cell, name):
    return db.Region(_shapes(cell, name)).merged()


def _move(cell, name, window, dx):
    """Move what lies inside window on one layer by dx; the rest stays."""
    r, w = db.Region(_shapes(cell, name)), db.Region(window)
    _shapes(cell, name).clear()
    _shapes(cell, name).insert((r - w) + (r & w).moved(dx, 0))


def _against(gds, top, kit_name):
    """(copies found, the R0 result against kit_name)."""
    res = xor.originality(gds, top)
    found = [f"{r.kit_cell}:{r.orientation}" for r in res if r.is_copy]
    return found, next(r for r in res if (r.kit_cell, r.orientation) == (kit_name, "R0"))


@pytest.mark.parametrize("name", target_ids())
def test_cell_is_copy_of_no_kit_cell(name):
    c = next(c for c in targets() if c.name == name)
    results = xor.originality(ensure_gds(c), name)
    assert len({r.kit_cell for r in results}) == len(kit_layout().top_cells())
    found = [f"{r.kit_cell}:{r.orientation}" for r in results if r.is_copy]
    assert found == [], f"{name} is a copy of kit cell(s) {found} on {xor.XOR_LAYERS}"


def test_positive_control_copy_is_copy():
    gds = _copy_of_kit_cell("ctrl_copy", CONTROL)
    assert xor.copies(gds, "ctrl_copy") == [f"{CONTROL}:R0"]


def test_positive_control_mirrored_copy_is_copy():
    """A copy mirrored in x (as a placer may flip it) is still a copy."""
    width = boundary(kit_layout().cell(CONTROL)).width()
    gds = _copy_of_kit_cell("ctrl_mirror", CONTROL, db.Trans(db.Trans.M90, width, 0))
    assert f"{CONTROL}:MY" in xor.copies(gds, "ctrl_mirror")


def test_edge_moved_5nm_is_copy():
    """One Metal1 rectangle with one edge moved out by a 5 nm grid step: not equal, still a copy."""
    def grow_top_edge(top):
        rect = next(s for s in _shapes(top, "Metal1").each() if s.is_box())
        b = rect.box
        rect.box = db.Box(b.left, b.bottom, b.right, b.top + 5)
    gds = _copy_of_kit_cell("ctrl_edge", CONTROL, edit=grow_top_edge)
    found, r = _against(gds, "ctrl_edge", CONTROL)
    assert r.xor_area_um2["Metal1"] > 0
    assert found == [f"{CONTROL}:R0"]


def test_sliver_is_copy():
    """sg13g2_inv_1, the smallest kit cell with devices (where a sliver weighs most), with a 5 nm
    Metal1 strip along its left edge from rail to rail: a copy."""
    kit_name = "sg13g2_inv_1"
    def add_sliver(top):
        m1 = _region(top, "Metal1").bbox()
        _shapes(top, "Metal1").insert(db.Box(0, m1.bottom, 5, m1.top))
    gds = _copy_of_kit_cell("ctrl_sliver", kit_name, edit=add_sliver)
    found, r = _against(gds, "ctrl_sliver", kit_name)
    assert 0 < r.fraction["Metal1"] < xor.COPY_LIMIT
    assert found == [f"{kit_name}:R0"]


# One NMOS with an Activ island and a gate finger of its own, moved by a gate pitch: its island,
# its finger, its contacts and the rail stub to its source (the drain metal is shared with the PMOS
# and stays).  Windows in dbu of the kit cell.
def _move_device(activ, finger, source_stub, dx):
    def edit(top):
        for name, window in (("Activ", activ), ("Cont", activ), ("GatPoly", finger),
                             ("Metal1", source_stub)):
            _move(top, name, window, dx)
    return edit


def test_moved_device_is_not_a_copy():
    """sg13g2_einvn_2: the only kit cell where a device with its own Activ island has a free gate
    pitch beside it (the TE inverter's NMOS, moved left), so it moves into empty space.  GatPoly
    decides (9%); joining the moved finger back to its gate pad could only add to that."""
    kit_name = "sg13g2_einvn_2"
    edit = _move_device(activ=db.Box(580, 570, 1395, 990), finger=db.Box(920, 390, 1050, 1320),
                        source_stub=db.Box(600, 220, 865, 910), dx=-GATE_PITCH)
    gds = _copy_of_kit_cell("ctrl_moved", kit_name, edit=edit)
    found, r = _against(gds, "ctrl_moved", kit_name)
    assert max(r.fraction.values()) >= xor.COPY_LIMIT, r.fraction
    assert found == []


@pytest.mark.parametrize("name", xor.XOR_LAYERS)
def test_limit_flips_the_decision(name):
    """A full-width strip added on one layer above the kit cell's shapes on that layer (so its
    XOR is exactly its area): the highest strip still under COPY_LIMIT of the edited cell's area on
    that layer is a copy; one dbu higher it is not."""
    kit = kit_layout().cell(CONTROL)
    own = _region(kit, name)
    width, area = boundary(kit).width(), own.area()
    # strip area s over own area (area + s) under the limit:  s < L * area / (1 - L)
    below = int(xor.COPY_LIMIT * area / (1 - xor.COPY_LIMIT) / width)
    decisions = {}
    for h in (below, below + 1):
        def add_strip(top, h=h):
            _shapes(top, name).insert(db.Box(0, own.bbox().top, width, own.bbox().top + h))
        top = f"ctrl_limit_{name}_{h}"
        found, r = _against(_copy_of_kit_cell(top, CONTROL, edit=add_strip), top, CONTROL)
        assert r.fraction[name] == pytest.approx(h * width / (area + h * width))
        assert all(f == 0 for n, f in r.fraction.items() if n != name)
        decisions[h] = (r.fraction[name] < xor.COPY_LIMIT, found)
    assert decisions == {below: (True, [f"{CONTROL}:R0"]), below + 1: (False, [])}
