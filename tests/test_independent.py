"""Independent check of every Liberty entry and every datasheet figure, for each flop in the registry at every
corner with a Liberty (tt, ss, ff), by our own SPICE benches (tests/independent/), written apart from
ivrclk/char.py and ivrclk/liberty.py on purpose: the same stated definitions written a second time.

Run:   .venv/bin/python -m pytest tests/test_independent.py -n 3 --jobs 3
The benches run once per (cell, corner) and are cached in build/run/independent/<cell>/<corner>/measured.json
under a hash of netlist, bench code, spec, models and loads.  Cost from clean, one flop on its extracted
netlist, 4 ngspice at once (2026-12-18, with the Gear 4 ps fine stage of issue 21): about 760 CPU-s and
310 s wall a corner, 680 CPU-s of it setup/hold at four data edges; the comparisons and their ~1900 damage
cases take about 40 CPU-s more.  `python -m ivrclk.bench_cost` prints the characterizer's cost.

What each test proves:
  bench_*        our own figures are sane (each constraint resolved to 0.5 ps at the fine step, states held)
  committed_*    the committed Liberty, figures.json and datasheet agree with our figures, entry by entry
  damaged_*      each damage (x2, x0.5, rise/fall swapped, timing_type/timing_sense changed, min for max,
                 leakage mean for min/max) of each entry above 5 ps, 0.5 aJ, 0.05 fF or 1 pW fails the
                 finding of that entry
  tolerance_*    just inside each tolerance passes, just past it fails, on both sides
  *early*        the same for each flop's early (min) view (issue 16): every entry as the late view's, but the
                 Q arc's four tables against the smallest of our toggling history (independent/toggling.py) and
                 our held one, as its header defines them; its damages add the late view's value of each of
                 those entries where it differs (min for max, reversed)
"""
import json
import sys
from pathlib import Path

import pytest

from ivrclk import BUILD, ROOT, cells, spec

sys.path.insert(0, str(Path(__file__).resolve().parent))
from independent import compare, damage, datasheet, libread, measure, toggling  # noqa: E402

FLOPS = [c.name for c in cells.flops()]
CORNERS = list(spec.spec()["corners"])                      # every corner with a Liberty
SHEET_CORNERS = [c["name"] for c in spec.signoff_corners()]  # the datasheet's
OUT = BUILD / "run" / "independent" / "damaged"


@pytest.fixture(scope="session")
def measured(remembered):
    return remembered(lambda cell, corner: measure.measure(cells.cell(cell), corner))


@pytest.fixture(scope="session")
def area(remembered):
    return remembered(lambda cell: datasheet.gds_area(cells.cell(cell)) * 1e12)


def _report(findings):
    return "\n".join(str(f) for f in compare.failures(findings))


def _committed(cell, corner, early=False) -> Path:
    return cells.cell(cell).liberty(corner, early)


def _figures(cell) -> Path:
    return cells.cell(cell).datasheet.with_name(f"{cell}.figures.json")


# ---- our own bench ----

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_bench_source(cell, corner, measured):
    m = measured(cell, corner)
    assert cells.cell(cell).pex_netlist.exists(), "not built (make pex); the check runs on the extracted netlist"
    assert m["source"]["kind"] == "extracted", m["source"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_bench_self_consistent(cell, corner, measured):
    m = measured(cell, corner)
    assert len(m["constraint_edges"]) >= 4, m["constraint_edges"]
    runs = [r for r in m["constraints_by_edge"] if r is not None] + [m["constraints"]]
    assert len(runs) == len(m["constraint_edges"])
    for run in runs:
        for name, arc in run["arcs"].items():
            where = f"{name} at a {run['t1090'] * 1e12:g} ps data edge"
            assert arc["all_bracketed"], f"{where}: search did not bracket a boundary: {arc}"
            assert arc["fine"] and arc["resolution"] <= 0.5e-12 + 1e-18, f"{where}: not resolved at the fine step: {arc}"
    assert all(s["state_held"] for s in m["leakage"]["states"])
    # a Q rise draws C_L V^2 more from the supply per unit of load, a fall about nothing more
    e = m["energy"]
    dc = e["loads"][-1] - e["loads"][0]
    rise = e["toggle"]["rise"][-1] - e["toggle"]["rise"][0]
    assert abs(rise - dc * m["vdd"] ** 2) <= 0.05 * dc * m["vdd"] ** 2, (rise, dc)


# ---- the committed views ----

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_committed_liberty_matches_our_benches(cell, corner, measured, area):
    findings = compare.check_all(libread.read(_committed(cell, corner)), measured(cell, corner), area(cell))
    assert not compare.failures(findings), _report(findings)


# The late views of 7588216, characterized at a 20 ps trapezoidal step (issue 21): EN rising's setup sat up to
# 27 ps optimistic, and the fine stage then shared that step, so the two agreed.  Our own step and rule (Gear,
# 4 ps) must find those entries wrong.
STEP20_VIEWS = ROOT / "tests" / "cases" / "liberty" / "step20ps"


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_views_from_a_coarse_step_fail(corner, measured, area):
    cell = "ivrclk_sccerg_1"
    findings = compare.check_all(libread.read(STEP20_VIEWS / f"{cell}__{corner}.lib"), measured(cell, corner), area(cell))
    bad = {f.entry for f in compare.failures(findings)}
    assert "pin(EN)/timing[0]/rise_constraint[1]" in bad, _report(findings)    # EN rising setup, 40 ps edge


@pytest.mark.parametrize("cell", FLOPS)
def test_committed_figures_match_our_benches(cell, measured):
    figs = json.loads(_figures(cell).read_text())
    findings = compare.check_figures(figs, {c: measured(cell, c) for c in CORNERS})
    assert not compare.failures(findings), _report(findings)


@pytest.mark.parametrize("cell", FLOPS)
def test_committed_datasheet_matches_our_benches(cell, measured):
    c = cells.cell(cell)
    findings = datasheet.check(datasheet.read(c.datasheet), {k: measured(cell, k) for k in SHEET_CORNERS}, c,
                               SHEET_CORNERS)
    assert not compare.failures(findings), _report(findings)


# ---- damaged copies: every case must fail the finding of the entry it damaged ----

def _cases(make):
    out = []
    for cell in FLOPS:
        for corner in CORNERS:
            out += [pytest.param(cell, corner, d, id=f"{cell}-{corner}-{d[0] if isinstance(d, tuple) else d.name}")
                    for d in make(cell, corner)]
    return out


def _liberty_cases(cell, corner):
    src = _committed(cell, corner)
    return damage.liberty_damages(src) if src.exists() else []


@pytest.mark.parametrize("cell,corner,dmg", _cases(_liberty_cases))
def test_damaged_liberty_fails(cell, corner, dmg, measured, area):
    m = measured(cell, corner)
    dst = dmg.write(_committed(cell, corner), OUT / cell / corner / f"{abs(hash(dmg.name))}.lib", m)
    findings = compare.check_all(libread.read(dst), m, area(cell))
    hit = [f for f in findings if f.entry in dmg.entries]
    assert hit and any(not f.ok for f in hit), f"{dmg.name} not caught: {[str(f) for f in hit]}"


def _figure_cases(cell, corner):
    if corner != CORNERS[0] or not _figures(cell).exists():   # one file for every corner
        return []
    return damage.figure_damages(_figures(cell), compare.figure_values(json.loads(_figures(cell).read_text())))


@pytest.mark.parametrize("cell,corner,dmg", _cases(_figure_cases))
def test_damaged_figures_fail(cell, corner, dmg, measured):
    name, entry, changes = dmg
    dst = damage.write_figures(_figures(cell), OUT / cell / f"{abs(hash(name))}.figures.json", changes)
    findings = compare.check_figures(json.loads(dst.read_text()), {c: measured(cell, c) for c in CORNERS})
    hit = [f for f in findings if f.entry == entry]
    assert hit and not hit[0].ok, f"{name} not caught: {[str(f) for f in hit]}"


def _sheet_cases(cell, corner):
    if corner not in SHEET_CORNERS or not cells.cell(cell).datasheet.exists():
        return []
    return datasheet.damages(datasheet.read(cells.cell(cell).datasheet), corner, cell)


@pytest.mark.parametrize("cell,corner,dmg", _cases(_sheet_cases))
def test_damaged_datasheet_fails(cell, corner, dmg, measured):
    name, key, changes = dmg
    c = cells.cell(cell)
    meas = {k: measured(cell, k) for k in SHEET_CORNERS}
    sheet = datasheet.read(c.datasheet)
    sheet.update(changes(sheet, meas))
    entry = "datasheet " + " | ".join(key)
    hit = [f for f in datasheet.check(sheet, meas, c, SHEET_CORNERS) if f.entry == entry]
    assert hit and not hit[0].ok, f"{name} not caught: {[str(f) for f in hit]}"


# ---- each tolerance, just inside and just past, on the committed Liberty ----

def _edge_cases(early=False):
    """One entry per tolerance kind and governing part (relative or absolute) at each corner; in the early
    view, one per table of the Q arc and part (the entries it does not share with the late view)."""
    out = []
    for cell in FLOPS:
        for corner in CORNERS:
            src = _committed(cell, corner, early)
            if not src.exists():
                continue
            seen = set()
            for path, ent in libread.entries(libread.read(src)).items():
                kind = compare.tolerance_kind(ent.kind)
                rel, abs_ = compare.TOL[kind]
                part = "rel" if rel * abs(ent.value) > abs_ else "abs"
                group = next((t for t in compare.Q_TABLES if path.startswith("pin(Q)/timing[") and f"/{t}[" in path),
                             None) if early else kind
                if group and (group, part) not in seen and (ent.value != 0 if part == "rel" else abs_ > 0):
                    seen.add((group, part))
                    out.append(pytest.param(cell, corner, path, id=f"{cell}-{corner}-{kind}-{part}-{path}"))
    return out


def _nudged_fails_past_the_edge(src, where, path, ours, kind, side, findings_of):
    for fraction, ok in ((damage.INSIDE, True), (damage.PAST, False)):
        dst = damage.nudge(src, where / f"edge_{abs(hash(path))}_{side}_{fraction}.lib", path, ours, kind, fraction, side)
        hit = [f for f in findings_of(dst) if f.entry == path]
        assert hit and hit[0].ok == ok, f"{path} at {fraction} x the allowance ({side:+d}): {hit}"


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("cell,corner,path", _edge_cases())
def test_tolerance_edges(cell, corner, path, side, measured, area):
    m = measured(cell, corner)
    src = _committed(cell, corner)
    ours, kind = compare.expected(libread.read(src), m, area(cell))[path]
    _nudged_fails_past_the_edge(src, OUT / cell / corner, path, ours, kind, side,
                                lambda dst: compare.check_all(libread.read(dst), m, area(cell)))


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("cell", FLOPS)
def test_tolerance_edges_datasheet(cell, side, measured):
    """Each kind of datasheet figure: ours +- 0.98 / 1.02 x its tolerance (printed to 12 digits)."""
    c = cells.cell(cell)
    meas = {k: measured(cell, k) for k in SHEET_CORNERS}
    ours = datasheet.our_sheet(meas, datasheet.gds_area(c), SHEET_CORNERS)
    kinds = {}
    for key, (v, kind) in ours.items():
        kinds.setdefault(kind, key)
    for kind, key in kinds.items():
        v = ours[key][0]
        lim = datasheet._allowed_printed(v, kind, 0.0, 1 / meas["tt"]["period"])
        for fraction, ok in ((damage.INSIDE, True), (damage.PAST, False)):
            sheet = datasheet.read(c.datasheet)
            sheet[key] = f"{v + side * fraction * lim:.12g}"    # its own last digit adds nothing here
            hit = [f for f in datasheet.check(sheet, meas, c, SHEET_CORNERS) if f.entry == "datasheet " + " | ".join(key)]
            assert hit and hit[0].ok == ok, (kind, key, fraction, hit)


def test_tolerance_arithmetic():
    for kind, (rel, abs_) in compare.TOL.items():
        big = 1e6 * abs_ if abs_ else 1.0
        a = compare.allowed(big, kind)
        assert compare.within(big + 0.99 * a, big, kind) and not compare.within(big + 1.01 * a, big, kind)
        if abs_:
            assert compare.allowed(0.0, kind) == abs_
    assert libread.when_true("!EN & D", {"EN": 0, "D": 1})
    assert not libread.when_true("(EN | !D)", {"EN": 0, "D": 1})
    assert libread.when_true("IQ'", libread.state_names({"Q": 0}))
    assert datasheet.printed("0.01") == (0.01, 0.005) and datasheet.printed("52.97 / 1.5", 1) == (1.5, 0.05)


# ---- the early (min) view: its Q arc's tables hold the fastest running history (issue 16) ----

@pytest.fixture(scope="session")
def toggled(remembered):
    return remembered(lambda cell, corner: toggling.measure_toggling(cells.cell(cell), corner))


def _check_early(src, cell, corner, measured, toggled, area):
    late_name = libread.read(_committed(cell, corner)).root.args
    return compare.check_early(libread.read(src), measured(cell, corner), toggled(cell, corner), late_name, area(cell))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_bench_early_no_slower_than_held(cell, corner, measured, toggled):
    """Our toggling history's clk->Q is no slower than our held one at any load, direction by direction."""
    held, fast = measured(cell, corner)["delay"]["rows"], toggled(cell, corner)["rows"]
    assert [r["load"] for r in fast] == [r["load"] for r in held]
    for h, f in zip(held, fast):
        for d in ("rise", "fall"):
            assert f[f"cell_{d}"] <= h[f"cell_{d}"], (h["load"], d, f[f"cell_{d}"], h[f"cell_{d}"])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_committed_early_liberty_matches_our_benches(cell, corner, measured, toggled, area):
    src = _committed(cell, corner, early=True)
    assert src.exists(), f"{src}: no committed early view (make goldens)"
    findings = _check_early(src, cell, corner, measured, toggled, area)
    assert not compare.failures(findings), _report(findings)


def _early_cases(cell, corner):
    src = _committed(cell, corner, early=True)
    return damage.early_damages(src, _committed(cell, corner)) if src.exists() else []


@pytest.mark.parametrize("cell,corner,dmg", _cases(_early_cases))
def test_damaged_early_liberty_fails(cell, corner, dmg, measured, toggled, area):
    m = compare.early_measurement(measured(cell, corner), toggled(cell, corner))
    dst = dmg.write(_committed(cell, corner, early=True), OUT / cell / corner / f"early_{abs(hash(dmg.name))}.lib", m)
    hit = [f for f in _check_early(dst, cell, corner, measured, toggled, area) if f.entry in dmg.entries]
    assert hit and any(not f.ok for f in hit), f"{dmg.name} not caught: {[str(f) for f in hit]}"


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("cell,corner,path", _edge_cases(early=True))
def test_tolerance_edges_early(cell, corner, path, side, measured, toggled, area):
    src = _committed(cell, corner, early=True)
    m = compare.early_measurement(measured(cell, corner), toggled(cell, corner))
    ours, kind = compare.expected(libread.read(src), m, area(cell))[path]
    _nudged_fails_past_the_edge(src, OUT / cell / corner / "early", path, ours, kind, side,
                                lambda dst: _check_early(dst, cell, corner, measured, toggled, area))


# ---- STA reads the data-edge axis as ngspice measures it (issue 7) ----
def _sta_hold(cell, corner, edge_s, run_dir):
    """OpenSTA's library hold time at u1/D on a two-flop path u0 -> u1 with the data transition at
    u1/D assigned to edge_s, the clock the sine: {'rise': s, 'fall': s} by the data's direction."""
    from ivrclk import sta
    c = cells.cell(cell)
    run_dir.mkdir(parents=True, exist_ok=True)
    net = run_dir / "two_flops.v"
    net.write_text(
        "module two_flops (CLK, EN, D, Q);\n  input CLK, EN, D;\n  output Q;\n  wire m;\n"
        f"  {cell} u0 (.CLK(CLK), .EN(EN), .D(D), .Q(m));\n"
        f"  {cell} u1 (.CLK(CLK), .EN(EN), .D(m), .Q(Q));\nendmodule\n")
    edge = spec.sine_edge_10_90() * 1e9
    script = [f"read_liberty {{{c.liberty(corner).resolve()}}}", f"read_verilog {{{net.resolve()}}}",
              "link_design two_flops",
              f"create_clock -name sine -period {spec.sine_period() * 1e9:.6g} [get_ports CLK]",
              f"set_clock_transition {edge:.6g} [get_clocks sine]",
              "set_input_delay 0 -clock sine [get_ports {D EN}]",
              f"set_assigned_transition {edge_s * 1e9:.6g} [get_pins u1/D]"]
    for d in ("rise", "fall"):
        script += [f'puts "IVRCLK_{d}"',
                   f"report_checks -path_delay min -through [get_pins u0/Q] -{d}_to [get_pins u1/D] -digits 5"]
    out = sta.run_script("\n".join(script) + "\n", run_dir, "hold")
    holds = {}
    for d in ("rise", "fall"):
        part = out.split(f"IVRCLK_{d}", 1)[1].split("IVRCLK_", 1)[0]
        line = next(l for l in part.splitlines() if "library hold time" in l)
        holds[d] = float(line.split()[0]) * 1e-9
    return holds


@pytest.mark.parametrize("corner", SHEET_CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_sta_hold_at_a_40ps_data_edge_is_what_ngspice_measures(cell, corner, measured):
    """The hold OpenSTA takes from our Liberty for a 40 ps data edge equals our own ngspice search's at
    that edge on the extracted netlist, within the arc limit (5% or 2 ps)."""
    m = measured(cell, corner)
    edges = m["constraint_edges"]
    i = min(range(len(edges)), key=lambda k: abs(edges[k] - 40e-12))
    assert abs(edges[i] - 40e-12) < 1e-15, f"no 40 ps point on the axis {edges}"
    holds = _sta_hold(cell, corner, 40e-12, BUILD / "run" / "independent" / "sta_hold" / cell / corner)
    for d in ("rise", "fall"):
        ours = compare.arcs_at(m, i)[f"D_{d}_hold"]["value"]
        assert abs(holds[d] - ours) <= max(0.05 * abs(ours), 2e-12), (d, holds[d], ours)
