"""Independent check of every Liberty entry of each combinational cell of the registry (every manifest whose
kind is not flop: the delay cells, later the programmable delay) at every corner (tt, ss, ff), by our own
benches (tests/independent/comb_bench.py), written apart from ivrclk/comb.py and ivrclk/liberty.py on
purpose.  Adding a combinational cell is a folder under cells/, not code here.

Run:   taskset -c 4,5 .venv/bin/python -m pytest tests/test_independent_comb.py -n 2 --jobs 2
The benches run once per (cell, corner), cached in build/run/independent/<cell>/<corner>/comb_measured.json.
Cost of the whole file from an empty cache, the two hold cells at tt, ss and ff on 2 cores (2026-12-17,
the extracted netlists, the Liberty's 7 slews x 7 loads, one arc): 238 CPU-s (228 user, 10 sys; 186 s
wall), of which the benches 226 CPU-s (33-40 a cell and corner, 50-51 ngspice runs each), test_bench_step
about 4 and every damage and edge case of the twelve files (6 committed, 6 mirrors) about 6.  Before: a
1 ps step, 70-200 CPU-s a cell and corner (826 in all), and one pytest case per damage (~7200, each
writing and reading its own copy): about 25 CPU-min more.

What each test proves:
  bench_*        our own figures are sane (the netlist is the extracted one; states hold their function;
                 a rising output draws C_L VDD^2 more per unit load; delay grows with load and slew), and
                 the bench's step is within a quarter of each allowance of a 0.25 ps step (bench_step)
  tolerances_*   each absolute allowance is below half the smallest entry the damage cases move
  committed_*    the committed Liberty agrees with our figures entry by entry (comb_compare)
  damaged_*      each damage (x2, x0.5, x-1, rise/fall swapped, timing_type / timing_sense changed, min for
                 max, leakage mean for min/max) of each entry of the committed Liberty fails its finding:
                 one test per file, the file read once, every case checked in a loop and each miss named
                 (comb_compare.damage_misses)
  tolerance_*    just inside each tolerance passes and just past it fails, on both sides (four written
                 copies per file, each carrying every edge entry's move: comb_compare.edge_problems)
  checker_*      the same damage cases and tolerance edges on a Liberty written from our own figures
                 (independent/comb_mirror.py): the checker works before the committed file exists
"""
import sys
from pathlib import Path

import pytest

from ivrclk import BUILD, cells, spec

sys.path.insert(0, str(Path(__file__).resolve().parent))
from independent import comb_bench, comb_compare, comb_mirror, compare, libread  # noqa: E402

COMB = [c.name for c in cells.registry().values() if c.manifest["kind"] != "flop"]
CORNERS = list(spec.spec()["corners"])
OUT = BUILD / "run" / "independent" / "damaged_comb"


@pytest.fixture(scope="session")
def measured(remembered):
    return remembered(lambda cell, corner: comb_bench.measure(cells.cell(cell), corner))


@pytest.fixture(scope="session")
def area(remembered):
    def get(cell):
        from independent import datasheet
        c = cells.cell(cell)
        return datasheet.gds_area(c) * 1e12 if c.gds.exists() else None
    return remembered(get)


def _committed(cell, corner) -> Path:
    return cells.cell(cell).liberty(corner)


def _read_committed(cell, corner):
    src = _committed(cell, corner)
    if not src.exists():
        pytest.fail(f"{src}: no committed Liberty of {cell} at {corner} to check (python -m ivrclk.liberty --update)")
    return libread.read(src)


def _report(findings):
    return "\n".join(str(f) for f in compare.failures(findings))


# ---- our own bench ----

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", COMB)
def test_bench_source(cell, corner, measured):
    m = measured(cell, corner)
    c = cells.cell(cell)
    assert c.pex_netlist.exists(), f"{c.pex_netlist}: not extracted (make pex); the check runs on the extracted netlist"
    assert m["source"]["kind"] == "extracted", m["source"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", COMB)
def test_bench_self_consistent(cell, corner, measured):
    m = measured(cell, corner)
    assert all(s["function_holds"] for s in m["leakage"]), m["leakage"]
    vdd, loads, slews = m["vdd"], m["loads"], m["slews"]
    for a in m["arcs"]:
        first = comb_bench.point(m, a, 0, 0)
        last = comb_bench.point(m, a, 0, len(loads) - 1)
        dc = last["load"] - first["load"]
        # over a whole up-and-down cycle VDD and VSS each pass about C_L VDD more charge per unit of load (less
        # by the short-circuit charge a slower output edge saves: 7% on ivrclk_hold_2 at tt, 14% at ff), and
        # the two supplies pass the same charge (the input's net charge over a cycle is nil)
        for key in ("e_vdd", "e_vss"):
            grow = sum(last[e][key] - first[e][key] for e in ("out_rise", "out_fall"))
            assert abs(grow - dc * vdd ** 2) <= 0.2 * dc * vdd ** 2, (a["id"], key, grow, dc * vdd ** 2)
        for p in (first, last):
            cycle = {k: p["out_rise"][k] + p["out_fall"][k] for k in ("e_vdd", "e_vss")}
            assert abs(cycle["e_vdd"] - cycle["e_vss"]) <= 0.01 * cycle["e_vdd"], (a["id"], p["load"], cycle)
        for si in range(len(slews)):
            for d in ("out_rise", "out_fall"):
                delays = [comb_bench.point(m, a, si, li)[d]["delay"] for li in range(len(loads))]
                assert delays == sorted(delays) and delays[0] > 0, (a["id"], d, delays)


REF_STEP = 0.25e-12          # the reference .tran step of test_bench_step
STEP_SHARE = 0.25            # the bench's step may cost at most this share of each allowance
STEP_POINTS = ((0, 0), (3, 3))   # (slew, load) indices: the fastest edges of the grid, and a middle point


def test_bench_step(measured):
    """The bench's step rule (comb_bench.step_for, run_point) against a 0.25 ps step at the same settle wait:
    every figure of two points of ivrclk_hold_1 at ff (the fastest edges: 18.6 ps ramp, 1 fF; and 439 ps,
    23.4 fF) within STEP_SHARE of its allowance.  Measured when the rule was chosen, ivrclk_hold_1 at ss and
    ff, 7 points each (slew, load indices (0, 0), (0, 6), (1, 2), (3, 3), (5, 4), (6, 0), (6, 6)) against
    0.25 ps: delays within 0.052 ps, transitions 0.074 ps (0.11 of the allowance), internal energies
    1.4 aJ at the same settle wait (0.02 of it; a longer wait moves up to 85 aJ between the halves at
    300 fF, 0.03%), the pin charge at its point 0.034% (0.05).  Before: 1 ps, ngspice's reltol 1e-3,
    70-200 CPU-s a cell and corner; a 5 ps cap without the ramp term left delays 0.48 ps off at 18.6 ps
    and 300 fF (the cell's first stage follows the fast ramp).  Two points run here (about 6 CPU-s)."""
    cell, corner = COMB[0], "ff"
    c, m = cells.cell(cell), measured(cell, corner)
    dut = comb_bench.dut_source(c)
    static = {str(lv): next(s["power"] for s in m["leakage"] if s["state"]["A"] == lv) / m["vdd"] for lv in (0, 1)}
    arc = m["arcs"][0]
    bad = []
    for si, li in STEP_POINTS:
        ours = comb_bench.point(m, arc, si, li)
        ref = comb_bench.run_point(c, dut, corner, {k: arc[k] for k in ("related", "output", "state", "unate")},
                                   ours["slew"], ours["load"], BUILD / "run" / "independent" / "stepcheck" / cell / corner,
                                   static, settle=ours["settle"], tmax=REF_STEP)
        assert ref["tmax"] == REF_STEP, ref["tmax"]
        pairs = [(f"{e} {k}", ours[e][k], ref[e][k], "time") for e in ("out_rise", "out_fall") for k in ("delay", "transition")]
        pairs += [(f"{e} internal energy", comb_compare.internal_energy(ours[e], ours["load"], m["vdd"]),
                   comb_compare.internal_energy(ref[e], ref["load"], m["vdd"]), "energy") for e in ("out_rise", "out_fall")]
        pairs += [(k, ours[k] / m["vdd"], ref[k] / m["vdd"], "cap") for k in ("pin_charge_rise", "pin_charge_fall")]
        for name, a, b, kind in pairs:
            share = abs(a - b) / comb_compare.allowed(b, kind)
            if share > STEP_SHARE:
                bad.append(f"({si}, {li}) {name}: {a:.6g} at tmax {ours['tmax']:.3g} vs {b:.6g} at {REF_STEP:g}: "
                           f"{share:.2f} of the allowance")
    assert not bad, "\n".join(bad)


def test_tolerances_below_the_damages():
    """Each absolute allowance is below half of the smallest entry the damage cases move (comb_compare.MAGNITUDE:
    x2, x0.5 and x-1 apply above it), and each relative one below a third, so x0.5 (a move of half the
    value) and x2 fail on every entry they apply to, at any value; the swaps, min for max and mean for
    min/max are checked case by case (test_damaged_liberty_fails)."""
    for kind, (rel, abs_) in comb_compare.TOL.items():
        assert rel < 1 / 3, (kind, rel)
        if kind in comb_compare.MAGNITUDE:
            assert abs_ < comb_compare.MAGNITUDE[kind] / 2, (kind, abs_, comb_compare.MAGNITUDE[kind])


# ---- the committed Liberty ----

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", COMB)
def test_committed_liberty_matches_our_benches(cell, corner, measured, area):
    lib = _read_committed(cell, corner)
    findings = comb_compare.check_all(lib, measured(cell, corner), cells.cell(cell), area(cell))
    assert not compare.failures(findings), _report(findings)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", COMB)
def test_damaged_liberty_fails(cell, corner, measured, area):
    """Every damage case of the committed file (comb_compare.liberty_damages) fails its finding; the file
    is read once and the cases checked in a loop (comb_compare.damage_misses), each miss named."""
    src = _committed(cell, corner)
    if not src.exists():
        pytest.fail(f"{src}: no committed Liberty of {cell} at {corner}: no damage cases")
    # x2, x0.5 and x-1 skip an entry within MAGNITUDE of zero (within the benches' noise): none may be
    unscaled = [f"{path} = {e.value:.4g}" for path, e in libread.entries(libread.read(src)).items()
                if e.value != 0 and not comb_compare.above(e.value, e.kind)]
    assert not unscaled, f"entries too close to zero to be damaged by scaling: {unscaled}"
    n, missed = comb_compare.damage_misses(src, cells.cell(cell), measured(cell, corner), area(cell),
                                           OUT / cell / corner)
    assert n and not missed, f"{len(missed)} of {n} damages not caught:\n" + "\n".join(missed)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", COMB)
def test_tolerance_edges(cell, corner, measured, area):
    src = _committed(cell, corner)
    if not src.exists():
        pytest.fail(f"{src}: no committed Liberty of {cell} at {corner}")
    problems = comb_compare.edge_problems(src, cells.cell(cell), measured(cell, corner), area(cell), OUT / cell / corner)
    assert not problems, "\n".join(problems)


# ---- the checker itself, on a Liberty written from our own figures ----

MIRROR_AREA_UM2 = 7.0      # any area: the mirror's own


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", COMB)
def test_checker_catches_every_damage(cell, corner, measured):
    m = measured(cell, corner)
    c = cells.cell(cell)
    src = comb_mirror.write(m, c, MIRROR_AREA_UM2, OUT / "mirror" / f"{cell}__{corner}.lib")
    findings = comb_compare.check_all(libread.read(src), m, c, MIRROR_AREA_UM2)
    assert not compare.failures(findings), _report(findings)
    kinds = {d.name.split()[0] for d in comb_compare.liberty_damages(src, c)}
    assert {"x2", "x0.5", "swap", "timing_sense", "timing_type", "min_for_max", "leakage_mean_to_min"} <= kinds, kinds
    n, missed = comb_compare.damage_misses(src, c, m, MIRROR_AREA_UM2, OUT / "mirror" / cell / corner)
    assert not missed, f"{len(missed)} of {n} damages not caught:\n" + "\n".join(missed[:30])
    problems = comb_compare.edge_problems(src, c, m, MIRROR_AREA_UM2, OUT / "mirror" / cell / corner)
    assert not problems, "\n".join(problems)


def test_function_and_arcs_from_the_manifest():
    """The arcs come from the manifest's function: X = A gives one positive arc A -> X; a programmable delay
    (X = A, S[1:0] selecting the delay) gives one arc per S state and none from S."""
    c = cells.cell(COMB[0])
    assert [(a["related"], a["output"], a["state"], a["unate"]) for a in comb_bench.arcs(c)] == [("A", "X", {}, "positive")]
    pdly = cells.Cell("ivrclk_pdly2_1", c.dir, dict(c.manifest, name="ivrclk_pdly2_1", pins=[
        {"name": "A", "direction": "input", "use": "signal"}, {"name": "S[0]", "direction": "input", "use": "signal"},
        {"name": "S[1]", "direction": "input", "use": "signal"}, {"name": "X", "direction": "output", "use": "signal"},
        {"name": "VDD", "direction": "inout", "use": "power"}, {"name": "VSS", "direction": "inout", "use": "ground"}]))
    arcs = comb_bench.arcs(pdly)
    assert {a["related"] for a in arcs} == {"A"} and len(arcs) == 4
    assert comb_bench.evaluate("~A & (B | C) ^ 1'b1", {"A": 0, "B": 0, "C": 1}) == 0
    with pytest.raises(comb_bench.CombBenchError, match="names Q"):
        comb_bench.evaluate("A & Q", {"A": 1}, "t")
