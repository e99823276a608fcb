"""LEF gate: the committed views/lef/<cell>.lef equals, byte for byte, the one regenerated from the
cell's GDS; the size gate (whole sites wide, one row high) holds at the limit and fails 5 nm off it;
a failed generation leaves the committed LEF untouched."""
import shutil

import klayout.db as db
import pytest

from _signoff import RUN, ensure_gds, target_ids, targets
from ivrclk import lef
from ivrclk.layers import layer
from ivrclk.spec import spec

DBU = 0.001
SITE = round(spec()["row"]["site_um"] / DBU)
ROW = round(spec()["row"]["height_um"] / DBU)
STEP = 5  # nm: the kit's 5 nm grid, the smallest real deviation


def _cell(name):
    return next(c for c in targets() if c.name == name)


@pytest.mark.parametrize("name", target_ids())
def test_committed_lef_equals_regenerated(name):
    c = _cell(name)
    fresh = lef.write(c, RUN / name / "lef" / c.lef.name, ensure_gds(c))
    assert c.lef.is_file(), f"{c.lef}: no committed LEF (write it with python -m ivrclk.lef --update)"
    assert c.lef.read_bytes() == fresh.read_bytes(), \
        f"{c.lef} differs from the LEF regenerated from {c.gds} ({fresh}); rerun python -m ivrclk.lef --update"


@pytest.mark.parametrize("name", target_ids())
def test_lef_is_deterministic(name):
    c = _cell(name)
    gds = ensure_gds(c)
    assert lef.lef_text(c, gds) == lef.lef_text(c, gds)


@pytest.mark.parametrize("name", target_ids())
def test_lef_macro_header(name):
    c = _cell(name)
    mac = lef.read_lef(lef.write(c, RUN / name / "lef" / c.lef.name, ensure_gds(c)))[name]
    assert (mac.cls, mac.site, mac.symmetry) == ("CORE", spec()["row"]["site_name"], "X Y")
    assert [p.name for p in mac.pins] == c.pins
    for p in mac.pins:
        want = c.pin(p.name)
        assert p.direction == lef.DIRECTION[want["direction"]], p.name
        assert p.use == lef.USE[want["use"]], p.name


@pytest.mark.parametrize("width_sites", [1, 20])
def test_size_gate_width(width_sites):
    w = width_sites * SITE
    assert lef.size_problems(w, ROW) == []
    assert lef.size_problems(w + STEP, ROW), "5 nm over a whole site must fail"
    assert lef.size_problems(w - STEP, ROW), "5 nm under a whole site must fail"


def test_size_gate_height():
    assert lef.size_problems(4 * SITE, ROW) == []
    assert lef.size_problems(4 * SITE, ROW + STEP)
    assert lef.size_problems(4 * SITE, ROW - STEP)


def test_size_gate_rejects_zero_width():
    assert lef.size_problems(0, ROW)


def _box_gds(path, name, width, height, labels=True):
    """A minimal cell: prBoundary, two rails with pin shapes and (optionally) labels."""
    ly = db.Layout()
    ly.dbu = DBU
    c = ly.create_cell(name)
    c.shapes(ly.layer(*layer("prBoundary", "boundary"))).insert(db.Box(0, 0, width, height))
    for net, y in (("VSS", 0), ("VDD", height)):
        box = db.Box(0, y - 220, width, y + 220)
        c.shapes(ly.layer(*layer("Metal1"))).insert(box)
        c.shapes(ly.layer(*layer("Metal1", "pin"))).insert(box)
        if labels:
            c.shapes(ly.layer(*layer("Metal1", "text"))).insert(db.Text(net, db.Trans(width // 2, y)))
    ly.write(str(path))
    return path


class _FakeCell:
    def __init__(self, name, gds, lef_path):
        self.name, self.gds, self.lef, self.dir = name, gds, lef_path, gds.parent
        self.pins = ["VDD", "VSS"]

    def pin(self, n):
        return {"VDD": {"name": "VDD", "direction": "inout", "use": "power"},
                "VSS": {"name": "VSS", "direction": "inout", "use": "ground"}}[n]


def test_failed_build_keeps_committed_lef(tmp_path):
    """An off-site width raises naming the GDS, and the LEF in place is not touched."""
    golden = tmp_path / "rails.lef"
    good = _FakeCell("rails", _box_gds(tmp_path / "rails.gds", "rails", 2 * SITE, ROW), golden)
    lef.write(good)
    before = golden.read_bytes()
    bad = _FakeCell("rails", _box_gds(tmp_path / "bad.gds", "rails", 2 * SITE + STEP, ROW), golden)
    with pytest.raises(lef.LefError, match="bad.gds"):
        lef.write(bad)
    assert golden.read_bytes() == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["bad.gds", "rails.gds", "rails.lef"], "temp file left"


def test_unlabelled_pin_shape_is_an_error(tmp_path):
    gds = _box_gds(tmp_path / "nolabel.gds", "rails", 2 * SITE, ROW, labels=False)
    with pytest.raises(lef.LefError, match="nolabel.gds"):
        lef.write(_FakeCell("rails", gds, tmp_path / "x.lef"))
    assert not (tmp_path / "x.lef").exists()


def test_cli_reports_missing_golden(tmp_path, monkeypatch, capsys):
    """`python -m ivrclk.lef` (compare mode) fails on a cell without a committed LEF."""
    gds = _box_gds(tmp_path / "rails.gds", "rails", 2 * SITE, ROW)
    fake = _FakeCell("rails", gds, tmp_path / "views" / "rails.lef")
    monkeypatch.setattr(lef, "LEF_BUILD", tmp_path / "build")
    import ivrclk.cells as cells
    monkeypatch.setattr(cells, "cell", lambda n: fake)
    assert lef.main(["rails"]) == 1
    assert "missing" in capsys.readouterr().out
    assert lef.main(["rails", "--update"]) == 0
    assert lef.main(["rails"]) == 0
