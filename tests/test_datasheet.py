"""The datasheet views/doc/<cell>.md: regenerated from the committed Liberty and measurement files it
must equal the committed page (so every figure in it is what the Liberty/measurements give), a few
rows are checked against the Liberty directly, the published figures are quoted as references, and
the kit reference figures regenerate within the 1% gate (about 12 transients and two kpex runs).
"""
import json
import re

import pytest

from ivrclk import compare_kit, datasheet, liberty
from ivrclk.cells import flops
from ivrclk.char import CONSTRAINT_LOAD_PF, LOADS_PF
from ivrclk.spec import corner as spec_corner, spec

FLOPS = flops()
ids = [c.name for c in FLOPS]


def committed(cell):
    if not cell.datasheet.exists():
        pytest.fail(f"{cell.datasheet}: no committed datasheet; run `python -m ivrclk.liberty --update`")
    return cell.datasheet.read_text()


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
def test_regenerated_datasheet_equals_committed(cell):
    regenerated = datasheet.render(cell, *datasheet.committed_sources(cell))
    assert regenerated == committed(cell)


def row(text, label):
    for line in text.splitlines():
        if line.startswith(f"| {label}"):
            return [c.strip() for c in line.strip("|").split("|")][1:]
    raise AssertionError(f"no row {label!r}")


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
def test_datasheet_figures_are_the_liberty_figures(cell):
    text = committed(cell)
    i = list(LOADS_PF).index(CONSTRAINT_LOAD_PF)
    for n, corner in enumerate(("tt", "ss")):
        lib = liberty.read(cell.liberty(corner))["cells"][cell.name]
        assert float(row(text, "area (um^2)")[n]) == lib["area"]
        q = lib["pins"]["Q"]["timing"][("CLK", "rising_edge")]
        assert row(text, "clk->Q, Q rising (ps)")[n] == f"{q['cell_rise'][i] * 1e3:.1f}"
        assert row(text, "clk->Q, Q falling (ps)")[n] == f"{q['cell_fall'][i] * 1e3:.1f}"
        # the tables' last point: data ramps with the sine's edge
        setup = lib["pins"]["D"]["timing"][("CLK", "setup_rising")]["rise_constraint"][-1]
        hold = lib["pins"]["D"]["timing"][("CLK", "hold_rising")]["fall_constraint"][-1]
        assert row(text, "setup D rising (ps)")[n] == f"{setup * 1e3:.1f}"
        assert row(text, "hold D falling (ps)")[n] == f"{hold * 1e3:.1f}"
    # energy per cycle: one column group (supply, power, sine source) per sign-off corner, its VDD stated
    figs = json.loads(liberty.figures_json(cell.name).read_text())["corners"]
    header = row(text, "mode")
    for n, corner in enumerate(spec()["signoff_corners"]):
        pats = figs[corner]["patterns"]
        assert header[3 * n].startswith(f"{corner} ({spec_corner(corner)['vdd']:g} V): supply energy"), header
        for label, key in (("active: D toggles every cycle", "active"), ("gated: EN high", "gated"),
                           ("active, D held at 0", "active_d0_held"), ("active, D held at 1", "active_d1_held")):
            assert row(text, label)[3 * n] == f"{pats[key]['supply'] * 1e15:.2f}", (corner, label)
            assert row(text, label)[3 * n + 2] == f"{pats[key]['clock_source'] * 1e15:.2f}", (corner, label)


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
def test_published_figures_are_references_not_marks(cell):
    text = committed(cell)
    ref = text.split("## Published reference", 1)[1]
    for figure in ("56.2 uW", "8.7 uW", "setup 40 ps", "hold 60 ps", "clk-Q 237 ps", "D-Q 282 ps"):
        assert figure in ref
    assert "never pass marks" in ref and "000_b8f235d88e0532a0.txt" in ref


def test_published_figures_match_the_reference_file():
    from pathlib import Path
    from ivrclk import ROOT
    src = ROOT.parent / "shared" / "refs" / "000_b8f235d88e0532a0.txt"
    assert src.exists(), f"{src}: the reference paper is missing (shared/ lies beside the repository)"
    text = src.read_text()
    assert re.search(r"SCCER 45\.5 11\.1 56\.6\s+45\.1\s+\(-0\.8%\)\s+11\.1\s+\(0%\)\s+56\.2", text)
    assert re.search(r"SCCER 45\.5 11\.1 56\.6\s+5\.7\s+\(99\.9\)\s+3\.0\s+\(99\.9\)\s+8\.7", text)
    assert re.search(r"SCCER 40 60 232 277 40 60 237\s+282", text)


def test_kit_reference_regenerates_within_the_gate():
    gold_p = compare_kit.kit_json()
    if not gold_p.exists():
        pytest.fail(f"{gold_p}: no committed kit reference; run `python -m ivrclk.liberty --update`")
    gold = json.loads(gold_p.read_text())
    new = compare_kit.measure()
    assert set(new["cells"]) == set(gold["cells"])
    for cell, g in gold["cells"].items():
        assert new["cells"][cell]["area_um2"] == g["area_um2"]
        assert set(new["cells"][cell]) == set(g), (cell, sorted(g), sorted(new["cells"][cell]))
        groups = [(kind, g[kind], new["cells"][cell][kind]) for kind in ("schematic", "extracted", "kit_liberty")]
        if "sine" in g:      # the flop under our sine, per sign-off corner
            assert {c for c in g["sine"] if c in spec()["corners"]} == set(spec()["signoff_corners"])
            groups += [(f"sine {c}", g["sine"][c], new["cells"][cell]["sine"][c]) for c in spec()["signoff_corners"]]
        for kind, old_fig, new_fig in groups:
            assert set(old_fig) == set(new_fig), (cell, kind)
            for k, v in old_fig.items():
                unit = "time" if ("clk_q" in k or "delay" in k) else "energy"
                scale = 1e9 if unit == "time" else 1e12
                assert liberty.within(v * scale, new_fig[k] * scale, unit), (cell, kind, k)


def test_missing_view_is_named(tmp_path):
    c = FLOPS[0]
    libs, figs, kit = datasheet.committed_sources(c)
    with pytest.raises(datasheet.DatasheetError, match="nothing.json"):
        datasheet.render(c, libs, tmp_path / "nothing.json", kit)


def test_missing_signoff_energy_is_named(tmp_path):
    """Figures without the energy patterns of a sign-off corner: an error naming the file and the corner."""
    c = FLOPS[0]
    libs, figs, kit = datasheet.committed_sources(c)
    data = json.loads(figs.read_text())
    corner = spec()["signoff_corners"][-1]
    del data["corners"][corner]["patterns"]
    broken = tmp_path / "no_patterns.figures.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(datasheet.DatasheetError, match=rf"no_patterns.figures.json.*corner {corner}"):
        datasheet.render(c, libs, broken, kit)
