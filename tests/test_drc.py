"""DRC gate: the kit's run_drc.py (main + extra decks, so LU.a is in; density off) gives zero
errors on each cell (a) alone, (b) in a row between kit cells, (c) in an abutment array of
flipped rows, beside itself and every other cell of ours in both orientations.  About 15-25 s per run, two runs at a time."""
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
    built = {c.name: ensure_gds(c) for c in targets()}
    for c in targets():
        out = RUN / c.name / "drc"
        neighbours = {n: g for n, g in built.items() if n != c.name}
        layouts[c.name] = drc.contexts(built[c.name], c.name, out, neighbours)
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


def _edge_pairings(gds, top):
    """{frozenset of two (cell, edge)} for each pair of abutting instances of the array's row 1:
    edge 'L' or 'R' is the cell's own left or right edge (swapped where the instance is mirrored)."""
    ly, arr = drc.read_cell_gds(gds, top)
    # row 1 is flipped (M0); its instances mirrored in x are R180
    row = [i for i in arr.each_inst() if drc.boundary(i.cell).transformed(i.trans).bottom == drc.boundary(i.cell).height()]
    row.sort(key=lambda i: drc.boundary(i.cell).transformed(i.trans).left)
    out = set()
    for a, b in zip(row, row[1:]):
        assert drc.boundary(a.cell).transformed(a.trans).right == drc.boundary(b.cell).transformed(b.trans).left
        a_right = "L" if a.trans.rot == 2 else "R"      # R180 in a flipped row: mirrored in x
        b_left = "R" if b.trans.rot == 2 else "L"
        out.add(frozenset({(a.cell.name, a_right), (b.cell.name, b_left)}))
    return out


@pytest.mark.parametrize("name", target_ids())
def test_array_abuts_every_cell_of_ours_both_ways(name, tmp_path):
    """The array holds the cell beside itself and beside every other cell of ours, every pairing of
    left/right edges (mirrored instances give the other orientation)."""
    gds = {c.name: ensure_gds(c) for c in targets()}
    out = drc.build_array(gds[name], name, tmp_path / "array.gds",
                          neighbours={n: g for n, g in gds.items() if n != name})
    pairs = _edge_pairings(out, f"ctx_array_{name}")
    for other in gds:
        for mine in "LR":
            for theirs in "LR":
                assert frozenset({(name, mine), (other, theirs)}) in pairs, \
                    f"{name}'s {mine} edge never meets {other}'s {theirs} edge in the array"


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
