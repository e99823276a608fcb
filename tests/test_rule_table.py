"""The layout reads the kit's rule table by name (issue 24, shared/cases/c-09): built under a copy of
the kit whose table says otherwise, a cell either follows the new values or the build stops naming
the rule it cannot follow; it never writes a GDS that breaks the table it read.

A kit copy links every file of the kit and replaces only the rule table (sg13g2_tech_default.json)
by one with some drc_rules changed; PDK_ROOT points at the copy (ivrclk.rules reads the table under
the current PDK_ROOT, cached by path).  Built cells are measured here with KLayout's own Region
checks, apart from the builder's self-check (ivrclk.rulecheck), which is tested just past its limits.
About 40 s of builds (lclayout's among them) and two kit DRC runs (15 s, together)."""
import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from _signoff import run_parallel
from ivrclk import ROOT, damage, drc, layout, rulecheck
from ivrclk.cells import registry
from ivrclk.kit import Kit
from ivrclk.layers import layer
from ivrclk.rules import rule
from ivrclk.rulecheck import RuleTableError

CASES = ROOT.parent / "shared" / "cases"
TABLE = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
RUN_DRC = Path("libs.tech/klayout/tech/drc/run_drc.py")
FLOP = "ivrclk_sccerg_1"
# rule -> (layer, Region check) for the rules measured independently on a built cell
MEASURED = {"Act_a": ("Activ", "width"), "Act_b": ("Activ", "space"), "Gat_a": ("GatPoly", "width"),
            "Gat_b": ("GatPoly", "space"), "Cnt_b": ("Cont", "space"), "M1_a": ("Metal1", "width"),
            "M1_b": ("Metal1", "space")}


def kit_copy(root: Path, overrides: dict, copied=()) -> Path:
    """root/ihp-sg13g2: the kit's files linked, the rule table written with `overrides` in its
    drc_rules; paths in `copied` are real copies (a file that finds its neighbours through its own
    resolved path)."""
    src, dst = Kit().dir, Path(root) / "ihp-sg13g2"
    keep = {TABLE, *map(Path, copied)}
    real_dirs = {p for k in keep for p in k.parents if p != Path(".")}

    def fill(rel: Path):
        (dst / rel).mkdir(parents=True, exist_ok=True)
        for entry in (src / rel).iterdir():
            r = rel / entry.name
            if r in real_dirs:
                fill(r)
            elif r in keep and r != TABLE:
                shutil.copy2(entry, dst / r)
            elif r != TABLE:
                (dst / r).symlink_to(entry)
    fill(Path("."))
    table = json.loads((src / TABLE).read_text())
    unknown = set(overrides) - set(table["drc_rules"])
    assert not unknown, f"no such rules in {src / TABLE}: {sorted(unknown)}"
    table["drc_rules"].update(overrides)
    (dst / TABLE).write_text(json.dumps(table, indent=4))
    return Path(root)


def c09_overrides() -> dict:
    p = CASES / "c-09" / "rule_overrides.json"
    if not p.is_file():
        raise FileNotFoundError(f"{p}: the case is missing (shared/ lies beside the repository)")
    return {k: v for k, v in json.loads(p.read_text()).items() if not k.startswith("_")}


@pytest.fixture
def under_table(tmp_path, monkeypatch):
    """under_table(overrides, copied=()) -> the kit copy, PDK_ROOT pointed at it for this test."""
    def use(overrides, copied=()):
        root = kit_copy(tmp_path / "kit", overrides, copied)
        monkeypatch.setenv("PDK_ROOT", str(root))
        return root
    return use


def _region(gds, name):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    return db.Region(top.begin_shapes_rec(ly.layer(*layer(name)))).merged()


def measured(gds, rule_name) -> int:
    """Places in a built GDS under the rule's current value, by KLayout's Region check."""
    name, kind = MEASURED[rule_name]
    v = int(round(rule(rule_name) * 1000))
    region = _region(gds, name)
    return (region.space_check(v) if kind == "space" else region.width_check(v)).count()


def build_or_refusal(name, out: Path):
    try:
        return layout.build(name, out), None
    except RuleTableError as e:
        return None, e


def followed_or_named(name, overrides, out: Path):
    """The verdict the issue asks for: a GDS meeting every changed rule, or a refusal naming one of
    them (with the cell and the value) and no GDS."""
    gds, refusal = build_or_refusal(name, out)
    if refusal is None:
        for r in set(overrides) & set(MEASURED):
            assert measured(gds, r) == 0, f"{name}: built under {overrides} but breaks {r} = {rule(r)} um"
        assert rulecheck.violations(*_read(gds)) == []
    else:
        assert not out.exists(), f"{out}: a refused build left a GDS"
        named = set(overrides) & refusal.rules
        assert named, f"{name}: refusal names none of the changed rules {sorted(overrides)}:\n{refusal}"
        assert str(refusal).startswith(f"{name}: ")
        assert any(f"{r} = {overrides[r]:g} um" in str(refusal) for r in named), str(refusal)
    return gds, refusal


def _read(gds):
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell()


def _width(gds) -> int:
    ly, top = _read(gds)
    return top.bbox().width()


# --- shared/cases/c-09 ----------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(registry()))
def test_c09_changed_table_is_followed_or_refused_by_name(under_table, tmp_path, name):
    """Every cell: scripted, or routed anew by lclayout with a tech module from the copy's table."""
    overrides = c09_overrides()
    under_table(overrides)
    assert {r: rule(r) for r in overrides} == overrides, "rules.py does not read the copy's table"
    followed_or_named(name, overrides, tmp_path / f"{name}.gds")


def test_c09_flop_refusal_says_the_row_cannot_hold_the_metal1_pitch(under_table, tmp_path):
    """What c-09 gives on the flop (README, Layout route): Act_b = 0.30 alone is followed (below),
    M1_b = 0.22 is not: its Metal1 levels no longer fit the fixed 3.78 um row."""
    under_table(c09_overrides())
    gds, refusal = build_or_refusal(FLOP, tmp_path / "flop.gds")
    assert refusal is not None and "M1_b" in refusal.rules
    assert "M1_b = 0.22 um" in str(refusal) and "3.78 um row" in str(refusal)


# --- other tables of the same kind ------------------------------------------------------------
# (overrides, outcome) on the flop, one rule changed at a time: True for a build meeting it, else a
# rule the refusal must name; the README's table ("Layout route") states the same
_STEP = 0.005        # one grid step
FLOP_TABLES = [
    ({"Act_b": 0.215}, True),            # just past the kit's 0.21
    ({"Act_b": 0.30}, True),             # c-09's Act_b alone: the cell widens
    ({"Act_b": 0.33}, True),             # the last value the rows' Activ limits leave the channel
    ({"Act_b": 0.335}, "Act_b"),
    ({"M1_b": 0.185}, "M1_b"),           # just past the kit's 0.18: the channel levels have no slack
    ({"M1_a": 0.165}, "M1_a"),
    ({"Gat_b": 0.20}, True),
    ({"Gat_b": 0.205}, "Gat_b"),
    ({"Cnt_f": 0.12}, True),
    ({"Cnt_f": 0.20}, True),
    ({"Gat_c": 0.25}, True),
    ({"Gat_c": 0.30}, "Gat_c"),
    ({"NW_d": 0.45}, True),
    ({"NW_d": 0.50}, "NW_d"),
    ({"M1_c1": 0.06}, True),
    ({"M1_c1": 0.065}, "M1_b"),          # the grown pads come closer than M1_b
    ({"Gat_a": 0.13 + _STEP}, "Gat_a"),  # the CDL's 0.13 um gates cannot follow it
] + [({r: v + _STEP}, r) for r, v in (("Act_a", 0.15), ("Cnt_a", 0.16), ("Cnt_b", 0.18), ("Cnt_c", 0.07),
                                       ("Cnt_d", 0.07), ("Cnt_e", 0.14), ("Gat_d", 0.07), ("pSD_i", 0.30),
                                       ("pSD_j", 0.30), ("pSD_c1", 0.03), ("NW_e", 0.24))]


@pytest.mark.parametrize("overrides,outcome", FLOP_TABLES,
                         ids=[json.dumps(o) for o, _ in FLOP_TABLES])
def test_flop_follows_or_names_the_rule(under_table, tmp_path, overrides, outcome):
    under_table(overrides)
    out = tmp_path / "flop.gds"
    gds, refusal = build_or_refusal(FLOP, out)
    if outcome is True:
        assert refusal is None, f"{overrides}: expected a build, got:\n{refusal}"
        followed_or_named(FLOP, overrides, out)
    else:
        assert refusal is not None, f"{overrides}: expected a refusal naming {outcome}, got {gds}"
        assert outcome in refusal.rules and f"{outcome} = {rule(outcome):g} um" in str(refusal), str(refusal)
        assert not out.exists()


def test_larger_act_b_widens_the_flop(under_table, tmp_path):
    kit_gds = layout.build(FLOP, tmp_path / "kit.gds")
    under_table({"Act_b": 0.30})
    wide = layout.build(FLOP, tmp_path / "wide.gds")
    assert _width(wide) > _width(kit_gds)
    assert measured(kit_gds, "Act_b") > 0, "the kit's build should break Act_b = 0.30 (the c-09 observation)"
    assert measured(wide, "Act_b") == 0


def test_kit_drc_reading_the_changed_table_agrees(under_table, tmp_path):
    """The kit's own run_drc.py, reading the same changed table (Act_b = 0.30), finds the flop built
    under it clean, and the flop built under the kit's table breaks Act.b.  run_drc.py finds its
    table through its own resolved path, so the copy holds a real copy of it."""
    kit_gds = layout.build(FLOP, tmp_path / "kit" / f"{FLOP}.gds")
    under_table({"Act_b": 0.30}, copied=[RUN_DRC])
    wide = layout.build(FLOP, tmp_path / "wide" / f"{FLOP}.gds")
    runs = run_parallel({k: (lambda g=g, k=k: drc.run(g, tmp_path / f"drc_{k}", FLOP))
                         for k, g in (("kit", kit_gds), ("wide", wide))})
    for k, v in runs.items():
        if isinstance(v, Exception):
            raise v
    assert runs["wide"] == {}, f"flop built under Act_b = 0.30: kit DRC {runs['wide']}"
    assert runs["kit"].get("Act.b", 0) > 0, f"kit-table flop under Act_b = 0.30: {runs['kit']}"


# --- the kit's own table -----------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(registry()))
def test_kit_table_every_cell_builds_and_meets_it(tmp_path, name):
    gds = layout.build(name, tmp_path / f"{name}.gds")
    assert rulecheck.violations(*_read(gds)) == []
    for r in MEASURED:
        assert measured(gds, r) == 0, f"{name}: {r}"


def test_rules_follow_pdk_root(under_table):
    """No cache to clear: another PDK_ROOT is another table, read when first asked."""
    kit_value = rule("Act_b")
    root = under_table({"Act_b": kit_value + 0.09})
    assert rule("Act_b") == kit_value + 0.09 and Kit().rule_table == root / "ihp-sg13g2" / TABLE


# --- the self-check just past its limits ---------------------------------------------------------

@pytest.mark.parametrize("slack,refused", [(-5, True), (0, False)])
def test_self_check_activ_pair_at_and_under_act_b(slack, refused):
    """The flop's strips drawn exactly Act_b apart pass; 5 nm under, the build is refused naming Act_b."""
    c = registry()[FLOP]
    script = layout.load_script(c.layout_script)
    script.ACT_SLACK = slack
    cd = layout.draw_script(FLOP, script)
    gap = int(round(rule("Act_b") * 1000)) + slack
    activ = db.Region(cd.cell.shapes(cd.li("Activ"))).merged()
    assert activ.space_check(gap + 1).count() > 0 and activ.space_check(gap).count() == 0, "strips not at the gap"
    if refused:
        with pytest.raises(RuleTableError) as e:
            cd.check()
        assert e.value.rules == {"Act_b"} and f"{FLOP}: " in str(e.value) and "Act_b = 0.21 um" in str(e.value)
    else:
        cd.check()


@pytest.mark.parametrize("under", [0, 5])
def test_self_check_metal1_gap_at_and_under_m1_b(tmp_path, under):
    gds = layout.build(FLOP, tmp_path / f"{FLOP}.gds")
    cut = damage.spacing_cut(gds, tmp_path / "cut.gds", rule("M1_b") - under / 1000, FLOP)
    broken = rulecheck.violations(*_read(cut.gds))
    if under:
        assert [v.rule for v in broken] == ["M1_b"] and len(broken[0].places) >= 1
    else:
        assert broken == []


def test_floorplan_that_cannot_fit_names_its_rules(under_table, tmp_path):
    """A stack of levels the row cannot hold is refused before drawing on, naming the pitch's rules."""
    under_table({"M1_b": 0.30})
    with pytest.raises(RuleTableError) as e:
        layout.build(FLOP, tmp_path / "flop.gds")
    assert {"M1_a", "M1_b"} <= e.value.rules and "short in the fixed 3.78 um row" in str(e.value)
    assert not (tmp_path / "flop.gds").exists()
