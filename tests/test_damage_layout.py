"""Damaged copies of each cell's GDS (written under build/run/signoff/<cell>/damage), each caught by
the gate that owns it:
- a Metal1 gap moved to exactly M1_b (read from the kit's rule table) -> DRC clean (just inside);
  5 nm under M1_b -> DRC reports M1.b (just past);
- the only contact of a node removed -> LVS fails, naming the net (the control: the same cell
  flattened and written as the damaged copy is, which matches);
- EN and CLK labels swapped -> LVS fails.
Two DRC and three LVS runs, two at a time (about 25 s)."""
import re

import pytest

from _signoff import RUN, ensure_gds, result, run_parallel, swap_pair, target_ids, targets
from ivrclk import damage, drc, lvs
from ivrclk.rules import rule

SPACE_RULE = "M1_b"          # the kit's rule name; its DRC category is "M1.b"
STEP = 0.005                 # 5 nm: one step of the kit's grid


def _category(rule_name):
    return rule_name.replace("_", ".")


@pytest.fixture(scope="module")
def damage_runs():
    jobs, made = {}, {}
    for c in targets():
        gds = ensure_gds(c)
        out = RUN / c.name / "damage"
        at = damage.spacing_cut(gds, out / f"{c.name}__m1_at_rule.gds", rule(SPACE_RULE), c.name)
        under = damage.spacing_cut(gds, out / f"{c.name}__m1_under_rule.gds", rule(SPACE_RULE) - STEP, c.name)
        flat = damage.flat_copy(gds, out / f"{c.name}__flat.gds", c.name)
        nocont = out / f"{c.name}__only_contact_removed.gds"
        removed = damage.remove_only_contact(gds, nocont, c.name)
        a, b = swap_pair(c)
        swapped = out / f"{c.name}__{a}_{b}_swapped.gds"
        damage.swap_labels(gds, swapped, a, b, c.name)
        made[c.name] = {"at": at, "under": under, "removed": removed, "swap": (a, b), "gds": gds}
        jobs[(c.name, "at")] = lambda g=at.gds, t=c.name, d=out / "drc_at_rule": drc.run(g, d, t)
        jobs[(c.name, "under")] = lambda g=under.gds, t=c.name, d=out / "drc_under_rule": drc.run(g, d, t)
        jobs[(c.name, "intact")] = lambda g=flat, c=c, d=out / "lvs_intact": lvs.run(g, c.cdl_path, d)
        jobs[(c.name, "nocont")] = lambda g=nocont, c=c, d=out / "lvs_only_contact": lvs.run(g, c.cdl_path, d)
        jobs[(c.name, "swap")] = lambda g=swapped, c=c, d=out / "lvs_swapped": lvs.run(g, c.cdl_path, d)
    return made, run_parallel(jobs)


@pytest.mark.parametrize("name", target_ids())
def test_gap_at_rule_is_real_and_passes(damage_runs, name):
    made, runs = damage_runs
    cut = made[name]["at"]
    measured = damage.measured_gap(cut.gds, cut.stub, top=name)
    assert measured == pytest.approx(rule(SPACE_RULE), abs=1e-9), \
        f"{cut.gds}: the moved edge is {measured} um from its neighbour, not at {SPACE_RULE}"
    counts = result(runs, (name, "at"))
    assert counts == {}, (f"{cut.gds}: gap exactly at {SPACE_RULE} = {rule(SPACE_RULE)} um must pass: {counts} "
                          f"(errors outside {_category(SPACE_RULE)} come from the undamaged cell: see test_drc)")


@pytest.mark.parametrize("name", target_ids())
def test_gap_under_rule_fails(damage_runs, name):
    made, runs = damage_runs
    cut = made[name]["under"]
    measured = damage.measured_gap(cut.gds, cut.stub, top=name)
    assert measured == pytest.approx(rule(SPACE_RULE) - STEP, abs=1e-9)
    counts = result(runs, (name, "under"))
    assert counts.get(_category(SPACE_RULE), 0) >= 1, \
        f"{cut.gds}: a gap {STEP * 1000:.0f} nm under {SPACE_RULE} was not caught: {counts}"
    assert set(counts) == {_category(SPACE_RULE)}, f"{cut.gds}: other rules hit too: {counts}"


@pytest.mark.parametrize("name", target_ids())
def test_intact_cell_passes_lvs(damage_runs, name):
    """The control for the two LVS damage cases: the same cell, undamaged, matches."""
    res = result(damage_runs[1], (name, "intact"))
    assert res.passed, res.problems


@pytest.mark.parametrize("name", target_ids())
def test_only_contact_removed_fails_lvs(damage_runs, name):
    made, runs = damage_runs
    res = result(runs, (name, "nocont"))
    box = made[name]["removed"]
    assert not res.passed, f"{name}: contact {box} removed and LVS still matches"
    nets = damage.contact_nets(made[name]["gds"], box, result(runs, (name, "intact")).lvsdb, name)
    named = [p for p in res.problems for n in nets if re.search(rf"<-> {re.escape(n)}\b", p)]
    assert named, f"{name}: contact {box} of net(s) {sorted(nets)} removed; LVS names none of them: {res.problems}"


@pytest.mark.parametrize("name", target_ids())
def test_swapped_labels_fail_lvs(damage_runs, name):
    made, runs = damage_runs
    res = result(runs, (name, "swap"))
    a, b = made[name]["swap"]
    assert not res.passed, f"{name}: labels {a} and {b} swapped and LVS still matches"
    assert any(a in p and b in p for p in res.problems), res.problems


def test_damage_never_touches_the_source(tmp_path):
    """The damaged copy is a new file; the source GDS keeps its bytes."""
    src = drc.write_kit_cell("sg13g2_inv_1", tmp_path / "src.gds")
    before = src.read_bytes()
    damage.spacing_cut(src, tmp_path / "cut.gds", rule(SPACE_RULE) - STEP)
    damage.remove_only_contact(src, tmp_path / "nocont.gds")
    damage.swap_labels(src, tmp_path / "swap.gds", "A", "Y")
    assert src.read_bytes() == before
