"""DRC gate: the kit's run_drc.py (main + extra decks, so LU.a is in; density off) gives zero
errors on each cell (a) alone, (b) in a row between kit cells, (c) in an abutment array of
flipped rows.  About 15-25 s per run, two runs at a time."""
from pathlib import Path

import klayout.db as db
import pytest

from _signoff import RUN, ensure_gds, run_parallel, result, target_ids, targets
from ivrclk import drc
from ivrclk.layers import layer

CASES = Path(__file__).parent / "cases"
CONTEXTS = ("alone", "row", "array")


@pytest.fixture(scope="module")
def drc_runs():
    jobs, layouts = {}, {}
    for c in targets():
        out = RUN / c.name / "drc"
        layouts[c.name] = drc.contexts(ensure_gds(c), c.name, out)
        for ctx, (gds, top) in layouts[c.name].items():
            jobs[(c.name, ctx)] = (lambda g=gds, t=top, d=out / f"run_{ctx}": drc.run(g, d, t))
    return run_parallel(jobs)


@pytest.mark.parametrize("ctx", CONTEXTS)
@pytest.mark.parametrize("name", target_ids())
def test_drc_clean(drc_runs, name, ctx):
    counts = result(drc_runs, (name, ctx))
    if ctx == "alone" and counts and set(counts) <= set(drc.LATCHUP_RULES):
        row = result(drc_runs, (name, "row"))
        pytest.fail(f"{name} alone fails only latch-up {counts}: it lacks its own tie rows "
                    f"(between tap cells: {row or 'clean'}); our cells must carry them")
    assert counts == {}, f"{name} {ctx}: {drc.total(counts)} DRC errors {counts}"


@pytest.mark.parametrize("name", target_ids())
def test_site_and_row(name):
    c = next(c for c in targets() if c.name == name)
    assert drc.check_site(ensure_gds(c), name) == []


@pytest.mark.parametrize("name", target_ids())
def test_tie_rows_under_both_rails(name):
    """As the kit's cells: a full-width Activ tie row with contacts on each rail; the one on VSS
    in pSD (substrate tie), the one on VDD inside NWell and out of pSD (N+ well tie)."""
    c = next(c for c in targets() if c.name == name)
    ly, cell = drc.read_cell_gds(ensure_gds(c), name)
    box = drc.boundary(cell)

    def region(name_, purpose="drawing"):
        li = ly.find_layer(*layer(name_, purpose))
        return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()

    activ, cont = region("Activ").merged(), region("Cont")
    psd, nwell = region("pSD").merged(), region("NWell").merged()
    for rail, y in (("VSS", box.bottom), ("VDD", box.top)):
        line = db.Region(db.Box(box.left, y - 1, box.right, y + 1))
        assert (line - activ).is_empty(), f"{name}: no full-width Activ tie row on the {rail} rail"
        tie = activ.interacting(line)
        assert not cont.interacting(tie).is_empty(), f"{name}: {rail} tie row has no contact"
        if rail == "VSS":
            assert (line - psd).is_empty(), f"{name}: VSS tie row is not in pSD (ptap)"
        else:
            assert (line - nwell).is_empty(), f"{name}: VDD tie row is not inside NWell"
            assert (line & psd).is_empty(), f"{name}: VDD tie row is in pSD (must be an N+ ntap)"


def test_report_counts_per_category():
    """The reader counts items per category of a report (a .lyrdb saved as .rdb.xml: *.lyrdb is
    git-ignored)."""
    assert drc.read_report(CASES / "drc_two_categories.rdb.xml") == {"Gat.b": 1, "M1.b": 2}


def test_command_keeps_the_extra_deck(tmp_path):
    cmd = drc.command(tmp_path / "a.gds", tmp_path, "a")
    assert "--disable_extra_rules" not in cmd        # LU.a lives in the extra deck
    assert "--no_density" in cmd and "--mp=1" in cmd and "--density_thr=1" in cmd
    assert "--topcell=a" in cmd


def test_missing_gds_names_the_file(tmp_path):
    gds = tmp_path / "nothing_here.gds"
    with pytest.raises(drc.DrcError, match="nothing_here.gds"):
        drc.run(gds, tmp_path / "run")


def test_tool_failure_names_the_gds(tmp_path):
    """A file that is not a layout: the deck leaves no report, the error names the GDS."""
    gds = tmp_path / "not_a_layout.gds"
    gds.write_text("this is not GDSII\n")
    with pytest.raises(drc.DrcError, match="not_a_layout.gds"):
        drc.run(gds, tmp_path / "run")
