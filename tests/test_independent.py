"""Independent check of every Liberty entry type and every datasheet figure, for each flop in the registry at
the sign-off corners (tt, ss), by our own SPICE benches (tests/independent/), written apart from
ivrclk/char.py and ivrclk/liberty.py on purpose.

Run:   .venv/bin/python -m pytest tests/test_independent.py -v
The benches run once per (cell, corner) and are cached in build/run/independent/<cell>/<corner>/measured.json
under a hash of netlist, bench code, spec, models and loads.  Cost from clean, one flop at tt and ss on its
extracted netlist: about 3.7 min CPU, 2.2 min wall (at most 2 worker processes, ngspice one thread each;
measured on the shared machine); cached: 5 s.

What each test proves:
  bench_*          our own figures are sane (functional, monotonic searches, energy bookkeeping);
  synthetic_*      the comparison itself: a Liberty written from our own figures passes every check, and
                   each damage (delay halved, rise/fall swapped, timing_sense flipped, setup/hold swapped,
                   setup by the capture-only criterion, delay falling with load) fails the check meant for it; each numeric gate passes just inside its limit and fails just past
                   it, on both sides;
  committed_*      the committed views/lib/<cell>__<corner>.lib against our figures, and the same damages
                   applied to it; the datasheet's figures against our figures.
"""
import math
import re
import sys
from pathlib import Path

import pytest

from ivrclk import BUILD, cells, spec

sys.path.insert(0, str(Path(__file__).resolve().parent))
from independent import compare, damage, datasheet, libread, measure, synth  # noqa: E402

FLOPS = [c.name for c in cells.flops()]
CORNERS = [c["name"] for c in spec.signoff_corners()]
OUT = BUILD / "run" / "independent" / "libs"


@pytest.fixture(scope="session")
def measured(remembered):
    return remembered(lambda cell, corner: measure.measure(cells.cell(cell), corner))


def _synthetic(cell, corner, meas) -> Path:
    p = OUT / f"{cell}__{corner}__synthetic.lib"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(synth.liberty_text(cell, meas))
    return p


def _report(findings):
    return "\n".join(str(f) for f in compare.failures(findings))


# ---- our own bench ----

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_bench_source(cell, corner, measured):
    m = measured(cell, corner)
    c = cells.cell(cell)
    assert c.pex_netlist.exists(), f"{c.pex_netlist}: not built (make pex); the check runs on the extracted netlist"
    assert m["source"]["kind"] == "extracted", m["source"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_bench_self_consistent(cell, corner, measured):
    m = measured(cell, corner)
    # every constraint boundary bracketed by the search.  (Pass/fail need not be monotonic in arrival time:
    # data falling just after the edge can glitch Q in a window; each figure is taken from the contiguous
    # passing side, so no simulated point on its safe side fails.)
    for name, arc in m["constraints"]["arcs"].items():
        assert arc["all_bracketed"], f"{name}: search did not bracket a boundary: {arc}"
    # every leakage state held its Q
    assert all(s["state_held"] for s in m["leakage"]["states"])
    # energy bookkeeping: a Q rise draws C_L V^2 more from the supply at the larger load, a fall no more
    e = m["energy"]["events"]
    la, lb = e["A"]["load"], e["B"]["load"]
    want = (lb - la) * m["vdd"] ** 2
    d = e["B"]["rise_excess"] - e["A"]["rise_excess"]
    assert abs(d - want) <= 0.05 * want, f"Q rise: supply energy grows by {d:.3g} J with the load, C V^2 = {want:.3g} J"
    d = e["B"]["fall_excess"] - e["A"]["fall_excess"]
    assert abs(d) <= 0.05 * want, f"Q fall: supply energy grows by {d:.3g} J with the load (C V^2 = {want:.3g} J)"
    # delay grows with load
    rows = m["delay"]["rows"]
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert rows[1][k] > rows[0][k], k


# ---- the comparison on a Liberty made of our own figures ----

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_synthetic_liberty_passes(cell, corner, measured):
    m = measured(cell, corner)
    findings = compare.check_all(libread.read(_synthetic(cell, corner, m)), m)
    assert not compare.failures(findings), _report(findings)


@pytest.mark.parametrize("kind", sorted(damage.DAMAGES))
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_synthetic_damage_caught(cell, corner, kind, measured):
    m = measured(cell, corner)
    build, key = damage.DAMAGES[kind]
    dst = build(_synthetic(cell, corner, m), OUT / f"{cell}__{corner}__synthetic__{kind}.lib", m)
    fails = compare.failures(compare.check_all(libread.read(dst), m))
    assert any(key in f.entry for f in fails), f"{kind} not caught by a '{key}' check; failures: {fails}"


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("gate", sorted(damage.GATES))
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_synthetic_gate_edges(cell, corner, gate, side, measured):
    m = measured(cell, corner)
    src = _synthetic(cell, corner, m)
    for fraction, should_pass in ((damage.INSIDE, True), (damage.PAST, False)):
        tag = f"{gate}_{'in' if should_pass else 'out'}_{'hi' if side > 0 else 'lo'}"
        dst, entry = damage.GATES[gate](src, OUT / f"{cell}__{corner}__synthetic__{tag}.lib", m, fraction, side)
        hits = [f for f in compare.check_all(libread.read(dst), m) if f.entry.startswith(entry)]
        assert hits, f"no finding named {entry!r}"
        assert hits[0].ok == should_pass, f"{tag}: {hits[0]}"


# ---- the committed Liberty ----

def _committed(cell, corner) -> Path:
    p = cells.cell(cell).liberty(corner)
    assert p.exists(), f"{p}: committed Liberty missing"
    return p


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_committed_liberty_matches_our_benches(cell, corner, measured):
    lib = libread.read(_committed(cell, corner))
    m = measured(cell, corner)
    findings = compare.check_all(lib, m)
    assert not compare.failures(findings), _report(findings)


@pytest.mark.parametrize("kind", sorted(damage.DAMAGES))
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_committed_damage_caught(cell, corner, kind, measured):
    src = _committed(cell, corner)
    m = measured(cell, corner)
    build, key = damage.DAMAGES[kind]
    dst = build(src, OUT / f"{cell}__{corner}__committed__{kind}.lib", m)
    before = {f.entry for f in compare.failures(compare.check_all(libread.read(src), m))}
    fails = [f for f in compare.failures(compare.check_all(libread.read(dst), m)) if f.entry not in before]
    assert any(key in f.entry for f in fails), f"{kind} not caught by a '{key}' check; new failures: {fails}"


@pytest.mark.parametrize("cell", FLOPS)
def test_committed_ff_liberty_types(cell, measured):
    """ff is not simulated here (CPU budget): its arc types and thresholds are checked against behaviour
    measured at tt (types do not change with corner)."""
    p = cells.cell(cell).liberty("ff")
    assert p.exists(), f"{p}: committed Liberty missing"
    lib = libread.read(p)
    findings = compare.check_thresholds(lib) + compare.check_arc_types(lib, measured(cell, "tt"))
    assert not compare.failures(findings), _report(findings)


# ---- the datasheet ----

@pytest.mark.parametrize("cell", FLOPS)
def test_committed_datasheet_matches_our_benches(cell, measured):
    c = cells.cell(cell)
    assert c.datasheet.exists(), f"{c.datasheet}: committed datasheet missing"
    figures = datasheet.read(c.datasheet)
    meas = {corner: measured(cell, corner) for corner in CORNERS}
    findings = datasheet.check(figures, meas, c)
    assert not compare.failures(findings), _report(findings)


def test_gate_arithmetic():
    """The tolerance helpers at their edges, on plain numbers."""
    m = 400e-12
    a = compare.allowed(m, compare.DELAY_REL, compare.DELAY_ABS)
    assert math.isclose(a, 40e-12)
    assert compare.within(m + 0.99 * a, m, compare.DELAY_REL, compare.DELAY_ABS)
    assert not compare.within(m + 1.01 * a, m, compare.DELAY_REL, compare.DELAY_ABS)
    assert not compare.within(m - 1.01 * a, m, compare.DELAY_REL, compare.DELAY_ABS)
    small = 10e-12   # the absolute floor governs small figures
    assert compare.within(small + 24.9e-12, small, compare.CONSTRAINT_REL, compare.CONSTRAINT_ABS)
    assert not compare.within(small - 25.1e-12, small, compare.CONSTRAINT_REL, compare.CONSTRAINT_ABS)
    assert compare.pairs_fit(390e-12, 330e-12, 390e-12, 330e-12, 0.1, 5e-12)[0]
    assert not compare.pairs_fit(330e-12, 390e-12, 390e-12, 330e-12, 0.1, 5e-12)[0]
    assert libread.when_true("!EN & D", {"EN": 0, "D": 1})
    assert not libread.when_true("(EN | !D)", {"EN": 0, "D": 1})
    assert libread.when_true("IQ'", libread.state_names({"Q": 0}))
    assert re.match(r"ok|FAIL", str(compare.Finding("x", True)))


# ---- the datasheet check on a datasheet made of our own figures ----

def _synthetic_sheet(cell, meas, override=None, tag="synthetic"):
    c = cells.cell(cell)
    area = datasheet.gds_area(c) * 1e12 if c.gds.exists() else 1.0
    p = OUT / f"{cell}__{tag}.md"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(synth.datasheet_text(cell, meas, area, override))
    return p


@pytest.mark.parametrize("cell", FLOPS)
def test_synthetic_datasheet_passes(cell, measured):
    meas = {corner: measured(cell, corner) for corner in CORNERS}
    c = cells.cell(cell)
    assert c.gds.exists(), f"{c.gds}: no GDS, the area cannot be measured (make gds)"
    findings = datasheet.check(datasheet.read(_synthetic_sheet(cell, meas)), meas, c)
    assert not compare.failures(findings), _report(findings)


SHEET_GATES = {  # row label builder, our value (in the row's unit), tolerance (rel, abs) in that unit
    "clk->Q": (lambda m: f"clk->Q, Q rising (ps), {m['tt']['delay']['rows'][0]['load'] * 1e15:g} fF",
               lambda m: m["tt"]["delay"]["rows"][0]["cell_rise"] * 1e12, (compare.DELAY_REL, compare.DELAY_ABS * 1e12),
               "datasheet clk->Q Q rising tt"),
    "setup": (lambda m: "setup D rising (ps)", lambda m: m["tt"]["constraints"]["arcs"]["D_rise_setup"]["value"] * 1e12,
              (compare.CONSTRAINT_REL, compare.CONSTRAINT_ABS * 1e12), "datasheet setup D rising tt"),
    "area": (lambda m: "area (um^2)", lambda m: datasheet.gds_area(cells.cell(m["tt"]["cell"])) * 1e12,
             (datasheet.AREA_REL, 0.0), "datasheet area tt"),
    "leakage": (lambda m: "leakage, mean of states (nW)",
                lambda m: sum(s["power"] for s in m["tt"]["leakage"]["states"]) / 16 * 1e9, (compare.LEAK_REL, 0.0),
                "datasheet leakage mean tt"),
}


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("gate", sorted(SHEET_GATES))
@pytest.mark.parametrize("cell", FLOPS)
def test_synthetic_datasheet_gate_edges(cell, gate, side, measured):
    meas = {corner: measured(cell, corner) for corner in CORNERS}
    c = cells.cell(cell)
    assert c.gds.exists(), f"{c.gds}: no GDS, the area cannot be measured (make gds)"
    for fraction, should_pass in ((damage.INSIDE, True), (damage.PAST, False)):
        label_of, ours_of, (rel, abs_), entry = SHEET_GATES[gate]
        ours = ours_of(meas)
        value = ours + side * fraction * max(rel * abs(ours), abs_)
        override = {label_of(meas): {"tt": value}}
        tag = f"synthetic_{gate}_{'in' if should_pass else 'out'}_{'hi' if side > 0 else 'lo'}"
        sheet = datasheet.read(_synthetic_sheet(cell, meas, override, tag))
        hits = [f for f in datasheet.check(sheet, meas, c) if f.entry == entry]
        assert hits, f"no finding named {entry!r}"
        assert hits[0].ok == should_pass, f"{tag}: {hits[0]}"


ENERGY_MODES = {  # datasheet row label -> (finding key, our figure from measure.py's energy record)
    "active: D toggles every cycle, EN low": ("active", lambda e: e["active"]),
    "gated: EN high, D toggles every cycle": ("gated", lambda e: e["gated"]),
    "active, D held at 0": ("d held at 0", lambda e: e["held"]["q0"]),
    "active, D held at 1": ("d held at 1", lambda e: e["held"]["q1"]),
}
ENERGY_COLUMNS = {"supply": ("vdd_per_cycle", "supply (fJ/cycle)"), "power": ("vdd_per_cycle", "supply power (uW)"),
                  "source": ("clk_per_cycle", "sine source net (fJ/cycle)")}


# every energy figure of the datasheet at each sign-off corner: mode x column, and the clock pin swing (one a corner)
ENERGY_CASES = ([(corner, mode, column) for corner in CORNERS for mode in sorted(ENERGY_MODES)
                 for column in sorted(ENERGY_COLUMNS)] +
                [(corner, None, "clock_pin_swing") for corner in CORNERS])


def _energy_case_id(case):
    corner, mode, column = case
    return f"{corner}-{ENERGY_MODES[mode][0].replace(' ', '_') if mode else 'clk'}-{column}"


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("case", ENERGY_CASES, ids=[_energy_case_id(c) for c in ENERGY_CASES])
@pytest.mark.parametrize("cell", FLOPS)
def test_synthetic_datasheet_energy_gate_edges(cell, case, side, measured):
    """Just inside the energy tolerance (15% or 1 fJ) passes, just past it fails, on both sides."""
    corner, mode, column = case
    meas = {c: measured(cell, c) for c in CORNERS}
    c = cells.cell(cell)
    assert c.gds.exists(), f"{c.gds}: no GDS, the area cannot be measured (make gds)"
    e = meas[corner]["energy"]
    if column == "clock_pin_swing":
        clk_rise = [x["C"] for x in e["pin_cap"]["CLK"] if x["dir"] == "rise"]
        ours = sum(clk_rise) / len(clk_rise) * meas[corner]["vdd"] ** 2
        entry = f"datasheet clock pin charge x VDD (fJ/cycle) {corner}"
    else:
        key, figure = ENERGY_MODES[mode]
        field, label = ENERGY_COLUMNS[column]
        ours = figure(e)[field]
        entry = f"datasheet energy {key} {label} {corner}"
    for fraction, should_pass in ((damage.INSIDE, True), (damage.PAST, False)):
        value = ours + side * fraction * compare.allowed(ours, compare.ENERGY_REL, compare.ENERGY_ABS)
        override = ({"swing": {corner: value}} if column == "clock_pin_swing"
                    else {"energy": {(corner, mode, column): value}})
        tag = f"synthetic_energy_{_energy_case_id(case)}_{'in' if should_pass else 'out'}_{'hi' if side > 0 else 'lo'}"
        sheet = datasheet.read(_synthetic_sheet(cell, meas, override, tag))
        hits = [f for f in datasheet.check(sheet, meas, c) if f.entry == entry]
        assert hits, f"no finding named {entry!r}"
        assert hits[0].ok == should_pass, f"{tag}: {hits[0]}"


@pytest.mark.parametrize("cell", FLOPS)
def test_datasheet_energy_corner_missing_or_unmeasured_fails(cell, measured):
    """A sign-off corner without its energy column group fails (not skipped); so do a column group at a
    corner we do not measure and a stated VDD that is not the corner's."""
    meas = {c: measured(cell, c) for c in CORNERS}
    c = cells.cell(cell)
    text = synth.datasheet_text(cell, meas, datasheet.gds_area(c) * 1e12)
    sheet = datasheet.read(_write_sheet(cell, text, "energy_both_corners"))
    assert not compare.failures(datasheet.check(sheet, meas, c))
    last = CORNERS[-1]
    # checked against the other corners only: the last corner's column group is a figure nobody measured
    fewer = datasheet.check(sheet, {k: v for k, v in meas.items() if k != last}, c)
    assert any(f.entry == f"datasheet energy {last}" and not f.ok for f in fewer), "unmeasured corner not flagged"
    group = f"{last} ({meas[last]['vdd']:g} V)"
    wrong_vdd = meas[last]["vdd"] + 0.12
    wrong = datasheet.read(_write_sheet(cell, text.replace(group, f"{last} ({wrong_vdd:g} V)"), "energy_wrong_vdd"))
    assert any(f.entry == f"datasheet energy VDD {last}" and not f.ok for f in datasheet.check(wrong, meas, c))
    # the column group missing: its figures fail as not found
    gone = datasheet.read(_write_sheet(cell, text.replace(group, "xx"), "energy_group_gone"))
    fails = {f.entry for f in compare.failures(datasheet.check(gone, meas, c))}
    assert f"datasheet energy active supply (fJ/cycle) {last}" in fails and f"datasheet energy VDD {last}" in fails


def _write_sheet(cell, text, tag):
    p = OUT / f"{cell}__{tag}.md"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p
