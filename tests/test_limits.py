"""Design limits (ivrclk/limits.py): the EXTRACTED cell meets the limits its manifest states at each
sign-off corner, measured by the gate's own FlopBench runs at the manifest's 40 ps data edge; the
circuit fault nor_pulldown_weak (the clock NOR's pull-down with L doubled) fails them, naming the
figure; the judging function at each side of each limit; a manifest without limits is refused.

Cost per corner and netlist: 134 ngspice runs, about 100 s of one core at tt and at ss (8 setup/hold
searches of 6 probes + 7 halvings + 3 safe-side points, 2 reference captures, 2 clk->Q, 2 energy
patterns, 2 no-change cycles for the CLK capacitance).  The good cell and the fault at tt and ss:
536 runs, about 420 s of CPU; about 4 min with --jobs 2 when the machine-wide ngspice slots are free.
"""
import copy
import dataclasses
import re

import pytest

from ivrclk import BUILD, char, faults, limits, spec
from ivrclk.cells import flops

CORNERS = spec.spec()["signoff_corners"]
FLOPS = [c.name for c in flops()]
FAULT = "nor_pulldown_weak"
SIDES = [(fig, side) for fig, (_, _, sides) in limits.FIGURES.items() for side in sides]


def _cell(name):
    return next(c for c in flops() if c.name == name)


@pytest.fixture(scope="module")
def gate(remembered):
    def run(name, corner, fault):
        c = _cell(name)
        if fault is None:
            return limits.check(c, corner)
        folder = BUILD / "run" / "limits" / name / fault
        netlist = faults.write(c, fault, folder / f"{name}.pex.spice")
        return limits.check(c, corner, netlist, folder / corner)
    return remembered(run)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", FLOPS)
def test_extracted_cell_meets_its_limits(name, corner, gate):
    v = gate(name, corner, None)
    assert v.netlist.resolve() == _cell(name).pex_netlist.resolve()
    assert set(v.figures) == set(limits.FIGURES)
    assert v.ok, v.report()


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", FLOPS)
def test_weak_nor_pulldown_fails_the_limits(name, corner, gate):
    """CKB falls later, the capture window stays open longer: D hold grows past its limit."""
    v = gate(name, corner, FAULT)
    assert (BUILD / "run" / "limits" / name / FAULT) in v.netlist.parents
    named = {f.split()[0] for f in v.failures}
    assert named & {"d_hold_rise_ps", "d_hold_fall_ps"}, v.report()
    for f in v.failures:    # value and limit in every line
        assert re.fullmatch(r"\w+ = \S+ \w+, (above its max|below its min) \S+ \w+", f), f


# --- the judging function, synthetic figures --------------------------------------------------

def _inside(sides):
    return (sides["min"] + sides["max"]) / 2 if "min" in sides else sides["max"] - 1


@pytest.mark.parametrize("figure,side", SIDES)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", FLOPS)
def test_judge_at_each_side_of_each_limit(name, corner, figure, side):
    lims = limits.limits(_cell(name), corner)
    figs = {k: _inside(s) for k, s in lims.items()}
    bound = lims[figure][side]
    outward = (1 if side == "max" else -1) * max(1e-3 * abs(bound), 1e-6)
    for value, failed in ((bound - outward, False), (bound, False), (bound + outward, True)):
        figs[figure] = value
        got = limits.judge(figs, lims)
        if failed:
            assert len(got) == 1 and got[0].startswith(f"{figure} = ") and f"its {side} {bound:g}" in got[0], got
        else:
            assert got == [], got


def test_judge_names_a_figure_not_measured():
    assert limits.judge({}, {"clk_cap_ff": {"max": 1.0}}) == ["clk_cap_ff: not measured"]


# --- manifests without limits -------------------------------------------------------------------

def _without(c, *path):
    m = copy.deepcopy(c.manifest)
    parent = m
    for k in path[:-1]:
        parent = parent[k]
    del parent[path[-1]]
    return dataclasses.replace(c, manifest=m)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", FLOPS)
def test_manifest_without_limits_for_a_corner_is_refused_before_any_run(name, corner):
    c = _cell(name)
    where = re.escape(str(c.dir / "manifest.yaml"))
    with pytest.raises(limits.LimitsError, match=f"{where}: no limits for corner {corner}"):
        limits.check(_without(c, "limits", corner), corner)
    with pytest.raises(limits.LimitsError, match=f"{where}: no limits for corner {corner}"):
        limits.check(_without(c, "limits"), corner)
    with pytest.raises(limits.LimitsError, match=f"{where}: limits.{corner}: d_hold_fall_ps needs max"):
        limits.limits(_without(c, "limits", corner, "d_hold_fall_ps"), corner)
    with pytest.raises(limits.LimitsError, match=f"{where}: limits.{corner}: clkq_rise_ps needs min and max"):
        limits.limits(_without(c, "limits", corner, "clkq_rise_ps", "min"), corner)


@pytest.mark.parametrize("name", FLOPS)
def test_manifest_without_conditions_is_refused(name):
    c = _cell(name)
    with pytest.raises(limits.LimitsError, match=re.escape(str(c.dir / "manifest.yaml")) + ".*data_edge_ps"):
        limits.conditions(_without(c, "limits", "conditions", "data_edge_ps"))


# --- the bench at the stated data edge ----------------------------------------------------------

def test_bench_ramps_d_and_en_at_the_data_edge(tmp_path):
    """data_t1090 = 40 ps: every D/EN ramp is 50 ps 0-100%, and a pulse's value arrives at the reference
    arrival unless it must leave sooner (the gap scaled to its own ramp); None keeps the Liberty's."""
    c = _cell(FLOPS[0])
    with char.Runner(tmp_path, 1) as r:
        net = char.load_netlist(c.cdl_path, c.name)
        fb = char.FlopBench(net, CORNERS[0], r, data_t1090=40e-12)
        assert fb.data_ramp(0, [(5e-9, 1)]) == f"PWL(0.000p 0 4975.000p 0 5025.000p {fb.vdd:g})"
        slow = char.FlopBench(net, CORNERS[0], r).data_ramp(0, [(5e-9, 1)])
        assert slow == char.ramp_pwl(0, [(5e-9, 1)], fb.vdd)
    e1, lead = char.edge(1), char.reference_lead()
    assert char.pulse_start(e1 + 100e-12, t1090=40e-12) == pytest.approx(e1 - lead)
    assert char.pulse_start(e1 - lead, t1090=40e-12) == pytest.approx(e1 - lead - char.PULSE_GAP * 50e-12)
    assert char.pulse_start(e1 + 100e-12) == char.pulse_start(e1 + 100e-12, t1090=char.input_t1090())


# --- setup/hold decided at the limit ------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", FLOPS)
def test_setup_and_hold_are_decided_at_their_limit(name, corner):
    """A setup/hold figure held at its max passes; one that fails there is outside, named with the
    limit; one decided at any other point than the max is refused."""
    lims = limits.limits(_cell(name), corner)
    figs = {k: _inside(s) for k, s in lims.items()}
    for fig in [k for k in lims if k.startswith("d_")]:
        m = lims[fig]["max"]
        assert limits.judge(dict(figs, **{fig: limits.AtLimit(m, True)}), lims) == []
        got = limits.judge(dict(figs, **{fig: limits.AtLimit(m, False)}), lims)
        assert got == [f"{fig} = >{m:g} ps, above its max {m:g} ps"], got
        got = limits.judge(dict(figs, **{fig: limits.AtLimit(m + 1, True)}), lims)
        assert len(got) == 1 and "not at its max" in got[0], got
