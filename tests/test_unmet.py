"""UNMET.md against the project brief (brief.yaml): a row for every item not yet built, none for a built
one, none that matches no item; damaged copies and bad briefs caught by ivrclk.unmet."""
import subprocess
import sys

import pytest

from ivrclk import ROOT
from ivrclk.unmet import BRIEF_FILE, UNMET_FILE, Repo, load_brief, problems, render, repo, table_lines, unmet_rows
from ivrclk.unmet import target_row as unmet_target_row

BRIEF = load_brief(BRIEF_FILE)
UNMET_ROWS = unmet_rows(BRIEF, repo())
# Items are unmet today: an empty list here means the derivation broke, so fail at collection rather
# than skip.  Once every item is built, replace this with a test that UNMET.md holds no row.
assert UNMET_ROWS, f"{BRIEF_FILE}: no unmet item derived, though the brief's items are not all built"


def run_unmet(*args):
    return subprocess.run([sys.executable, "-m", "ivrclk.unmet", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("row", UNMET_ROWS, ids=lambda row: row.id)
def test_committed_unmet_has_row(row):
    assert row.line() in table_lines(UNMET_FILE.read_text()), f"{UNMET_FILE}: no row for {row.id}"


def test_committed_unmet_passes_check():
    assert problems(UNMET_FILE.read_text(), BRIEF, UNMET_ROWS) == []
    r = run_unmet("--check")
    assert r.returncode == 0, r.stdout + r.stderr


def test_removed_row_is_named(tmp_path):
    lines = UNMET_FILE.read_text().splitlines(keepends=True)
    gone = UNMET_ROWS[len(UNMET_ROWS) // 2]
    damaged = tmp_path / "UNMET.md"
    damaged.write_text("".join(ln for ln in lines if ln.strip() != gone.line()))
    r = run_unmet("--check", "--unmet", damaged)
    assert r.returncode == 1, r.stdout + r.stderr
    assert f"{gone.id}: unmet" in r.stdout and r.stdout.count("\n") == 1, r.stdout


def test_built_and_unknown_rows_are_named():
    built = next(c["id"] for c in BRIEF["cells"] if c["id"] in repo().cells)
    text = UNMET_FILE.read_text() + f"| `{built}` | cell | x |  |  |  |\n| `ivrclk_nosuch_1` | cell | x |  |  |  |\n"
    assert problems(text, BRIEF, UNMET_ROWS) == [f"{built}: listed as unmet but built",
                                                 "ivrclk_nosuch_1: row matches no item of the brief"]


def write_brief(tmp_path, text):
    p = tmp_path / "brief.yaml"
    p.write_text(text)
    return p


SMALL_BRIEF = """
cells:
  - {id: ivrclk_a_1, what: cell a}
deliverables:
  - id: bench
    what: a bench
    built_when: [{file: benches/x.py}]
  - id: block
    what: a block
    built_when: [{spec: block.stages, equals: 16}, {spec: block.flops, includes: [ivrclk_a_1]}, {cells: [ivrclk_a_1]}]
targets:
  - {id: fig, figure: clk-q, cell: ivrclk_a_1, corner: tt, key: clk_q_rise_ps, of: ours, at_most: 1}
  - {id: fig_met, figure: clk-q ss, cell: ivrclk_a_1, corner: ss, key: clk_q_rise_ps, of: ours, at_most: 1}
"""
MEASURED = {"tt": 2.0, "ss": 1.0}


def _measure(t):
    return MEASURED[t["corner"]]


def test_item_built_by_its_check_drops_its_row(tmp_path):
    brief = load_brief(write_brief(tmp_path, SMALL_BRIEF))
    ids = lambda r: [row.id for row in unmet_rows(brief, r)]
    bare = Repo(tmp_path, {"block": {"stages": 4}}, frozenset(), _measure)
    assert ids(bare) == ["ivrclk_a_1", "bench", "block", "fig"]
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "x.py").write_text("")
    assert ids(bare) == ["ivrclk_a_1", "block", "fig"]
    # the spec alone does not build the block: its flop must be in the registry too
    spec16 = {"block": {"stages": 16, "flops": ["ivrclk_a_1"]}}
    assert ids(Repo(tmp_path, spec16, frozenset(), _measure)) == ["ivrclk_a_1", "block", "fig"]
    assert ids(Repo(tmp_path, spec16, frozenset({"ivrclk_a_1"}), _measure)) == ["fig"]
    fig = unmet_rows(brief, Repo(tmp_path, spec16, frozenset({"ivrclk_a_1"}), _measure))[0]
    assert fig.line() in render([fig]) and "| <= 1 ps | 2.0 ps | views/doc/ivrclk_a_1.md, like for like at tt |" in fig.line()


def test_file_check_with_text_holds_only_when_the_file_holds_it(tmp_path):
    """{file, contains}: no file, a file without the text (one character short of it), and the file with it."""
    brief = load_brief(write_brief(tmp_path, "deliverables:\n  - id: ratios\n    what: ratios in the sheet\n"
                                             "    built_when: [{file: doc/a.md, contains: '## Ratios here'}]\n"))
    ids = lambda: [row.id for row in unmet_rows(brief, Repo(tmp_path, {}, frozenset(), _measure))]
    assert ids() == ["ratios"]
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "a.md").write_text("# a\n## Ratios her\n")
    assert ids() == ["ratios"]
    (tmp_path / "doc" / "a.md").write_text("# a\n## Ratios here\n")
    assert ids() == []


@pytest.mark.parametrize("bound, limit, value, met", [
    ("at_most", 0.8, 0.7999, True), ("at_most", 0.8, 0.8, True), ("at_most", 0.8, 0.8001, False),
    ("at_least", 2.0, 2.0001, True), ("at_least", 2.0, 2.0, True), ("at_least", 2.0, 1.9999, False)])
def test_target_is_met_on_its_side_of_the_bound(bound, limit, value, met):
    """Just inside, on, and just past each kind of bound; a target not measured yet is a row."""
    t = {"id": "t", "figure": "f", "cell": "ivrclk_a_1", "corner": "tt", "key": "area_um2", "of": "ratio", bound: limit}
    row = unmet_target_row(t, value)
    assert (row is None) == met
    if row is not None:
        assert row.target == f"{'<=' if bound == 'at_most' else '>='} {limit:g}x" and row.measured == f"{value:.2f}x"
    assert unmet_target_row(t, None).measured == "not measured yet"


def test_ppa_targets_are_computed_from_the_committed_views():
    """Every target of the brief has a figure from the committed datasheet views, and the row of an
    unmet one carries it."""
    r = repo()
    for t in BRIEF["targets"]:
        v = r.measure(t)
        assert isinstance(v, float), (t["id"], v)
        row = unmet_target_row(t, v)
        assert row is None or row in UNMET_ROWS


@pytest.mark.parametrize("limit, value, met", [(300, 300.0, True), (300, 301.0, False), (300, 150.0, True)])
def test_cost_target_row_at_its_limit(limit, value, met):
    t = {"id": "c", "figure": "f", "cell": "ivrclk_a_1", "corner": "all", "key": "worst_corner_core_s",
         "of": "ours", "from": "bench_cost", "at_most": limit}
    row = unmet_target_row(t, value)
    assert (row is None) == met
    if row is not None:
        assert row.target == "<= 300 core-s" and row.measured == "301 core-s" and "bench_cost.json" in row.where


@pytest.mark.parametrize("value, met", [(60.0, True), (59.9, True), (60.1, False)])
def test_ci_time_target_row_at_its_limit(value, met):
    t = {"id": "ci", "figure": "f", "cell": "all", "corner": "all", "key": "two_core_wall_min", "of": "ours",
         "from": "ci_time", "at_most": 60}
    row = unmet_target_row(t, value)
    assert (row is None) == met
    if row is not None:
        assert row.target == "<= 60 min" and row.measured == f"{value:.1f} min" and "ci_time.json" in row.where


def test_ci_time_is_read_from_its_report(tmp_path):
    from ivrclk.unmet import UnmetError, ci_time
    report = tmp_path / "ci_time.json"
    assert ci_time("two_core_wall_min", report) is None
    report.write_text('{"two_core_wall_min": 71.5}')
    assert ci_time("two_core_wall_min", report) == 71.5
    report.write_text("{")
    with pytest.raises(UnmetError, match="ci_time.json"):
        ci_time("two_core_wall_min", report)


def test_cost_target_reads_the_costliest_corner(tmp_path):
    from ivrclk import bench_cost
    report = tmp_path / "bench_cost.json"
    report.write_text('{"ivrclk_a_1": {"ff": {"core_s": 200, "runs": 5}, "ss": {"core_s": 410, "runs": 5}}}')
    assert bench_cost.worst_corner_core_s("ivrclk_a_1", report) == 410.0
    assert bench_cost.worst_corner_core_s("ivrclk_b_1", report) is None
    report.write_text("{")
    with pytest.raises(RuntimeError, match="bench_cost.json"):
        bench_cost.worst_corner_core_s("ivrclk_a_1", report)


BAD_BRIEFS = {
    "unparsable": ("cells: [ {id: x\n", "brief.yaml"),
    "not_a_mapping": ("- a\n- b\n", "must be a mapping"),
    "unknown_section": ("cell: []\n", "unknown sections"),
    "no_what": ("cells:\n  - {id: ivrclk_a_1}\n", "missing key what"),
    "no_built_when": ("deliverables:\n  - {id: b, what: w}\n", "missing key built_when"),
    "empty_built_when": ("deliverables:\n  - {id: b, what: w, built_when: []}\n", "non-empty list"),
    "unknown_check": ("deliverables:\n  - {id: b, what: w, built_when: [{built: true}]}\n", "exactly one of"),
    "target_no_bound": ("targets:\n  - {id: t, figure: f, cell: c, corner: tt, key: k, of: ratio}\n", "exactly one of"),
    "target_two_bounds": ("targets:\n  - {id: t, figure: f, cell: c, corner: tt, key: k, of: ratio, at_most: 1, at_least: 0}\n",
                          "exactly one of"),
    "target_bad_of": ("targets:\n  - {id: t, figure: f, cell: c, corner: tt, key: k, of: kit, at_most: 1}\n", "of must be"),
    "target_no_key": ("targets:\n  - {id: t, figure: f, cell: c, corner: tt, of: ratio, at_most: 1}\n", "missing key key"),
    "target_bad_from": ("targets:\n  - {id: t, figure: f, cell: c, corner: tt, key: k, of: ours, from: web, at_most: 1}\n",
                        "from must be"),
    "cost_target_bad_key": ("targets:\n  - {id: t, figure: f, cell: c, corner: all, key: area_um2, of: ours, "
                            "from: bench_cost, at_most: 1}\n", "worst_corner_core_s"),
    "empty_contains": ("deliverables:\n  - {id: b, what: w, built_when: [{file: a.md, contains: ''}]}\n", "non-empty text"),
    "contains_not_on_file": ("deliverables:\n  - {id: b, what: w, built_when: [{cells: [ivrclk_a_1], contains: x}]}\n",
                             "takes no other key"),
    "ci_target_bad_key": ("targets:\n  - {id: t, figure: f, cell: all, corner: all, key: wall_s, of: ours, "
                          "from: ci_time, at_most: 60}\n", "two_core_wall_min"),
    "bad_cell_name": ("cells:\n  - {id: sccer, what: w}\n", "not ivrclk_"),
    "duplicate_id": ("cells:\n  - {id: ivrclk_a_1, what: w}\n  - {id: ivrclk_a_1, what: w}\n", "twice"),
}


@pytest.mark.parametrize("case", BAD_BRIEFS)
def test_bad_brief_gives_one_line(tmp_path, case):
    text, cause = BAD_BRIEFS[case]
    brief = write_brief(tmp_path, text)
    r = run_unmet("--check", "--brief", brief)
    assert r.returncode == 2, r.stdout + r.stderr
    assert len(r.stderr.splitlines()) == 1 and "Traceback" not in r.stderr, r.stderr
    assert str(brief) in r.stderr and cause in r.stderr, r.stderr


def test_missing_brief_gives_one_line(tmp_path):
    r = run_unmet("--brief", tmp_path / "brief.yaml", "--unmet", tmp_path / "UNMET.md")
    assert r.returncode == 2 and len(r.stderr.splitlines()) == 1, r.stderr
    assert not (tmp_path / "UNMET.md").exists()
    assert f"{tmp_path / 'brief.yaml'}: " in r.stderr and "No such file" in r.stderr, r.stderr
