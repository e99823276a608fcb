"""UNMET.md against the project brief (brief.yaml): a row for every item not yet built, none for a built
one, none that matches no item; damaged copies and bad briefs caught by ivrclk.unmet."""
import subprocess
import sys

import pytest

from ivrclk import ROOT
from ivrclk.unmet import BRIEF_FILE, UNMET_FILE, Repo, load_brief, problems, render, repo, table_lines, unmet_rows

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
  - {id: fig, figure: clk-q, target: "<= 1 ps", measured: 2 ps, where: tests/x.py, met: false}
  - {id: fig_met, figure: clk-q ss, target: "<= 1 ps", measured: 1 ps, where: tests/x.py, met: true}
"""


def test_item_built_by_its_check_drops_its_row(tmp_path):
    brief = load_brief(write_brief(tmp_path, SMALL_BRIEF))
    ids = lambda r: [row.id for row in unmet_rows(brief, r)]
    bare = Repo(tmp_path, {"block": {"stages": 4}}, frozenset())
    assert ids(bare) == ["ivrclk_a_1", "bench", "block", "fig"]
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "x.py").write_text("")
    assert ids(bare) == ["ivrclk_a_1", "block", "fig"]
    # the spec alone does not build the block: its flop must be in the registry too
    spec16 = {"block": {"stages": 16, "flops": ["ivrclk_a_1"]}}
    assert ids(Repo(tmp_path, spec16, frozenset())) == ["ivrclk_a_1", "block", "fig"]
    assert ids(Repo(tmp_path, spec16, frozenset({"ivrclk_a_1"}))) == ["fig"]
    fig = unmet_rows(brief, Repo(tmp_path, spec16, frozenset({"ivrclk_a_1"})))[0]
    assert fig.line() in render([fig]) and "| <= 1 ps | 2 ps | tests/x.py |" in fig.line()


BAD_BRIEFS = {
    "unparsable": ("cells: [ {id: x\n", "brief.yaml"),
    "not_a_mapping": ("- a\n- b\n", "must be a mapping"),
    "unknown_section": ("cell: []\n", "unknown sections"),
    "no_what": ("cells:\n  - {id: ivrclk_a_1}\n", "missing key what"),
    "no_built_when": ("deliverables:\n  - {id: b, what: w}\n", "missing key built_when"),
    "empty_built_when": ("deliverables:\n  - {id: b, what: w, built_when: []}\n", "non-empty list"),
    "unknown_check": ("deliverables:\n  - {id: b, what: w, built_when: [{built: true}]}\n", "exactly one of"),
    "target_no_met": ("targets:\n  - {id: t, figure: f, target: t, measured: m, where: w}\n", "missing key met"),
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
