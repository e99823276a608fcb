"""The lclayout route: our SG13G2 tech module reads back to the rule table, lclayout places and
routes a small gate of ours with it through the driver, bad input names its file.
About 3 s in all, one lclayout process at a time; routing bounded by iteration count."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from ivrclk import lclayout_tech
from ivrclk.cdl import NetlistError
from ivrclk.cells import cell as registry_cell, registry
from ivrclk.layers import layer
from ivrclk.lclayout_run import LclayoutError, run

CASES = Path(__file__).parent / "cases"
NUMBER_WITH_SOURCE = re.compile(r"^\s*(?:[\w()\s,]+?)\s*[=:]\s*(-?\d+),?\s*#\s*(.+)$")
LAYER_WITH_SOURCE = re.compile(r"^\s*\w+:\s*\((\d+), (\d+)\),\s*#\s*layer\('(\w+)', '(\w+)'\)$")


def mismatches(text: str) -> list:
    """Every number of the tech module against the source named beside it; [] if all agree."""
    bad, checked = [], 0
    gate_l = lclayout_tech.gate_length_of(text)
    for no, line in enumerate(text.splitlines(), 1):
        if line.startswith("grid_ys"):
            value = eval(line.split("=", 1)[1].split("#")[0])
            if value != lclayout_tech.grid_ys(gate_l):
                bad.append(f"line {no}: grid_ys {value} != {lclayout_tech.grid_ys(gate_l)}")
            checked += 1
            continue
        m = LAYER_WITH_SOURCE.match(line)
        if m:
            if (int(m.group(1)), int(m.group(2))) != layer(m.group(3), m.group(4)):
                bad.append(f"line {no}: {line.strip()}")
            checked += 1
            continue
        m = NUMBER_WITH_SOURCE.match(line)
        if m and "tuning" not in m.group(2) and not line.startswith("db_unit"):
            if int(m.group(1)) != lclayout_tech.evaluate(m.group(2), gate_l=gate_l):
                bad.append(f"line {no}: {m.group(1)} != {m.group(2)} = {lclayout_tech.evaluate(m.group(2), gate_l=gate_l)}")
            checked += 1
        elif re.search(r"[=:]\s*\d", line) and "#" not in line:
            bad.append(f"line {no}: a number without its source: {line.strip()}")
    assert checked > 40, f"only {checked} numbers found in the tech module: parser out of step"
    return bad


@pytest.fixture(scope="module")
def tech_text(tmp_path_factory):
    return lclayout_tech.write(tmp_path_factory.mktemp("tech") / "sg13g2_tech.py").read_text()


def test_tech_values_read_back_to_the_rule_table(tech_text):
    assert mismatches(tech_text) == []


def test_long_gate_widens_the_gate_pitch(tmp_path):
    """A cell with L = 0.5 um gates (the hold cells): the gate pitch holds a contact between two of
    them (Cnt_f each side) and stays on the Metal1 grid; the module still reads back."""
    from ivrclk.rules import R
    nm = lclayout_tech.nm
    text = lclayout_tech.write(tmp_path / "long.py", gate_l=500).read_text()
    assert mismatches(text) == []
    pitch = int(re.search(r"^unit_cell_width = (\d+)", text, re.M).group(1))
    grid = nm(R.M1_a) + nm(R.M1_b)
    assert pitch % grid == 0 and pitch >= 500 + 2 * nm(R.Cnt_f) + nm(R.Cnt_a)
    assert pitch - grid < 500 + 2 * nm(R.Cnt_f) + nm(R.Cnt_a), "pitch wider than one grid step needs"


@pytest.mark.parametrize("delta", [+1, -1])
def test_tech_value_one_nm_off_is_caught(tech_text, delta):
    line = next(l for l in tech_text.splitlines() if "(l_metal1, l_metal1):" in l)
    value = int(re.search(r":\s*(\d+),", line).group(1))
    perturbed = tech_text.replace(line, line.replace(f": {value},", f": {value + delta},"))
    bad = mismatches(perturbed)
    assert len(bad) == 1 and "R.M1_b" in bad[0], bad


def test_tech_layer_off_is_caught(tech_text):
    line = next(l for l in tech_text.splitlines() if "layer('Metal1', 'drawing')" in l)
    assert len(mismatches(tech_text.replace(line, line.replace("(8, 0)", "(8, 1)")))) == 1


@pytest.mark.parametrize("case,cell", [("lclayout_inv.cdl", "ivrclk_lcl_inv")])
def test_small_gate_places_and_routes(tmp_path, case, cell):
    # a stored placement: lclayout's placer differs run to run, and some of its placements do not route.
    # (A NOR2 with a stored placement routed 7 times in 8: its router is not reproducible either, so
    # it is no gate here.)
    placement = CASES / case.replace(".cdl", ".placement.json")
    gds = run(cell, CASES / case, max_iter=30, placer="flat", run_dir=tmp_path / cell, placement=placement)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    assert top is not None, f"{gds}: no cell {cell}"
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        li = ly.find_layer(*layer(name))
        assert li is not None and not top.shapes(li).is_empty(), f"{gds}: nothing on {name}"
    assert (tmp_path / cell / "placement.json").exists()


def test_broken_netlist_names_the_file(tmp_path):
    path = CASES / "lclayout_broken.cdl"
    with pytest.raises(NetlistError, match=re.escape(str(path)) + r":4: M line without W and L"):
        run("ivrclk_lcl_broken", path, run_dir=tmp_path / "broken")
    assert not (tmp_path / "broken").exists(), "bad input must fail before any run"


def test_lclayout_refusal_names_the_file_and_its_message(tmp_path):
    path = CASES / "lclayout_nosupply.cdl"
    with pytest.raises(LclayoutError, match=re.escape(str(path)) + r".*supply voltage"):
        run("ivrclk_lcl_nosupply", path, run_dir=tmp_path / "nosupply")


@pytest.mark.parametrize("name", sorted(registry()))
def test_manifest_records_layout_route(name):
    lay = registry_cell(name).manifest.get("layout", {})
    assert lay.get("route") in ("lclayout", "klayout.db"), f"{name}: layout.route missing"
    assert len(lay.get("why", "").split()) >= 10, f"{name}: layout.why must say what was tried"


# --- the lclayout route of the registry: dispatch, stored placement, the kit-style frame ---------------

LCLAYOUT_CELLS = sorted(n for n, c in registry().items() if c.manifest["layout"]["route"] == "lclayout")


@pytest.mark.parametrize("name", LCLAYOUT_CELLS)
def test_lclayout_cell_records_its_run(name):
    c = registry_cell(name)
    lay = c.manifest["layout"]
    assert c.layout_script == c.dir / "placement.json" and c.layout_script.is_file()
    assert lay["placer"] in ("flat", "hierarchical", "meta", "smt") and int(lay["route_max_iter"]) > 0


@pytest.mark.parametrize("name", LCLAYOUT_CELLS)
def test_framed_cell_has_only_pin_texts(name):
    """lclayout writes net names as text on drawing layers: the frame keeps only the pin texts on
    the Metal1 label layer (8/25), one per pin, each on a Metal1 pin shape (8/2)."""
    from _signoff import ensure_gds
    c = registry_cell(name)
    ly = db.Layout()
    ly.read(str(ensure_gds(c)))
    top = ly.cell(name)
    texts = {}
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_text():
                texts.setdefault((ly.get_info(li).layer, ly.get_info(li).datatype), []).append(s)
    assert set(texts) == {layer("Metal1", "text")}, f"{name}: texts on {sorted(texts)}"
    assert sorted(s.text_string for s in texts[layer("Metal1", "text")]) == sorted(c.pins)
    pins = db.Region(top.shapes(ly.find_layer(*layer("Metal1", "pin"))))
    for s in texts[layer("Metal1", "text")]:
        p = s.text_pos
        assert not pins.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty(), \
            f"{name}: pin text {s.text_string} is on no Metal1 pin shape"


def _cell_with_layout(tmp_path, **layout_fields):
    from ivrclk.cells import Cell
    c = registry_cell(LCLAYOUT_CELLS[0])
    d = tmp_path / c.name
    d.mkdir()
    (d / f"{c.name}.cdl").write_text(c.cdl_path.read_text())
    return Cell(c.name, d, {**c.manifest, "layout": {**c.manifest["layout"], **layout_fields}})


def test_unknown_route_names_the_manifest(tmp_path, monkeypatch):
    from ivrclk import cells, layout
    bad = _cell_with_layout(tmp_path, route="magic")
    monkeypatch.setattr(cells, "cell", lambda name: bad)
    with pytest.raises(cells.ManifestError, match=re.escape(str(bad.dir / "manifest.yaml")) + r".*'magic'"):
        layout.build(bad.name, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_missing_placement_names_the_file(tmp_path, monkeypatch):
    from ivrclk import cells, layout
    bad = _cell_with_layout(tmp_path)          # the folder holds no placement.json
    monkeypatch.setattr(cells, "cell", lambda name: bad)
    with pytest.raises(cells.ManifestError, match=re.escape(str(bad.dir / "placement.json")) + ".*does not exist"):
        layout.build(bad.name, tmp_path / "out.gds")


@pytest.mark.parametrize("text,cause", [("not json", "not a readable lclayout placement"),
                                        ('{"cell_name": "other"}', "placement is for cell 'other'")])
def test_bad_placement_names_the_file(tmp_path, text, cause):
    placement = tmp_path / "placement.json"
    placement.write_text(text)
    with pytest.raises(LclayoutError, match=re.escape(str(placement)) + ": " + re.escape(cause)):
        run("ivrclk_lcl_inv", CASES / "lclayout_inv.cdl", run_dir=tmp_path / "run", placement=placement)
    assert not (tmp_path / "run").exists(), "bad input must fail before any run"
