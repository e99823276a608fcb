"""The kit's flop under our sine (issue 7): views/doc/kit_reference.json's sg13g2_dfrbp_1 'sine' figures and
the datasheet's like-for-like table, each against our own bench (tests/independent/kit_sine.py for the kit's
flop, tests/independent/measure.py for ours), at every sign-off corner.  Damaged copies (x2, x0.5, clk->Q
rise and fall swapped) fail.  About 10 ngspice runs a corner for the kit's flop (the cell's own
measurements are the independent bench's, shared with tests/test_independent.py through its cache)."""
import json
import sys
from pathlib import Path

import pytest

from ivrclk import BUILD, cells, compare_kit, datasheet as ivr_datasheet, spec

sys.path.insert(0, str(Path(__file__).resolve().parent))
from independent import compare, kit_sine, measure  # noqa: E402
from independent import datasheet as ind_datasheet  # noqa: E402

CORNERS = [c["name"] for c in spec.signoff_corners()]
FLOPS = [c.name for c in cells.flops()]
KIT = kit_sine.CELL
RUN = BUILD / "run" / "independent" / "kit_sine"


def committed_sine() -> dict:
    data = json.loads(compare_kit.kit_json().read_text())
    return data["cells"][KIT]["sine"]


@pytest.fixture(scope="session")
def kit_measured(remembered):
    def run(corner):
        netlist = compare_kit.kit_netlists(KIT)["extracted"].path
        return kit_sine.measure(netlist, corner, RUN / corner)
    return remembered(run)


@pytest.fixture(scope="session")
def ours_measured(remembered):
    return remembered(lambda cell, corner: measure.measure(cells.cell(cell), corner))


def _within(value, ours, kind):
    return abs(value - ours) <= compare.allowed(ours, kind)


def test_reference_holds_every_sign_off_corner():
    sine = committed_sine()
    assert sine["netlist"] == "extracted" and sine["frequency_hz"] == spec.sine_frequency()
    assert set(CORNERS) <= set(sine), sorted(sine)
    for c in CORNERS:
        assert set(sine[c]) == set(kit_sine.KINDS), sorted(sine[c])


@pytest.mark.parametrize("figure", sorted(kit_sine.KINDS))
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_kit_sine_figure_matches_our_bench(corner, figure, kit_measured):
    ours = kit_measured(corner)[figure]
    theirs = committed_sine()[corner][figure]
    assert _within(theirs, ours, kit_sine.KINDS[figure]), (theirs, ours, compare.allowed(ours, kit_sine.KINDS[figure]))


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("figure", sorted(kit_sine.KINDS))
@pytest.mark.parametrize("corner", CORNERS)
def test_damaged_kit_sine_figure_fails(corner, figure, factor, kit_measured):
    ours = kit_measured(corner)[figure]
    assert not _within(committed_sine()[corner][figure] * factor, ours, kit_sine.KINDS[figure])


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_kit_clk_q_fails(corner, kit_measured):
    m, c = kit_measured(corner), committed_sine()[corner]
    assert not (_within(c["clk_q_fall"], m["clk_q_rise"], "time") and _within(c["clk_q_rise"], m["clk_q_fall"], "time"))


# ---- the datasheet's like-for-like table -------------------------------------------------------------
def _our_figures(m, area_um2) -> dict:
    """The like-for-like table's figures of our cell from our own bench: {key: (value, kind)} in the
    table's units (ps, fJ, um^2)."""
    row5 = next(r for r in m["delay"]["rows"] if abs(r["load"] - 5e-15) < 1e-18)
    pats = m["energy"]["patterns"]
    edges = m["constraint_edges"]
    i40 = min(range(len(edges)), key=lambda k: abs(edges[k] - 40e-12))
    arcs = compare.arcs_at(m, i40)
    return {"area_um2": (area_um2, "area"),
            "clk_q_rise_ps": (row5["cell_rise"] * 1e12, "time"), "clk_q_fall_ps": (row5["cell_fall"] * 1e12, "time"),
            "energy_toggle_fj": (pats["active"]["supply"] * 1e15, "energy"),
            "energy_held_fj": ((pats["active_d0_held"]["supply"] + pats["active_d1_held"]["supply"]) / 2 * 1e15, "energy"),
            "clock_pin_charge_fj": (pats["active"]["clock_pin_charge_swing"] * 1e15, "energy"),
            "sine_source_net_fj": (pats["active"]["clock_source"] * 1e15, "energy"),
            "setup_plus_hold_rise_40ps_ps": ((arcs["D_rise_setup"]["value"] + arcs["D_rise_hold"]["value"]) * 1e12,
                                             "constraint2")}


def _kit_figures(k, area_um2) -> dict:
    return {"area_um2": (area_um2, "area"),
            "clk_q_rise_ps": (k["clk_q_rise"] * 1e12, "time"), "clk_q_fall_ps": (k["clk_q_fall"] * 1e12, "time"),
            "energy_toggle_fj": (k["energy_active"] * 1e15, "energy"),
            "energy_held_fj": ((k["energy_d0_held"] + k["energy_d1_held"]) / 2 * 1e15, "energy"),
            "clock_pin_charge_fj": (k["clock_pin_charge_swing"] * 1e15, "energy"),
            "sine_source_net_fj": (k["clock_source_active"] * 1e15, "energy")}


SCALE = {"time": 1e-12, "constraint2": 1e-12, "energy": 1e-15, "area": 1.0}


def _allowed(v, kind):
    """In the table's unit: the quantity's allowance (a sum of two constraints: twice one's)."""
    if kind == "constraint2":
        return 2 * compare.allowed(v * 1e-12, "constraint") / 1e-12
    if kind == "area":
        return 1e-9
    return compare.allowed(v * SCALE[kind], kind) / SCALE[kind]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_datasheet_like_for_like_matches_our_benches(cell, corner, kit_measured, ours_measured):
    """Every number of the table at this corner: ours, the kit flop's and the ratio, each within its
    allowance plus half its last printed digit; a row we do not check fails."""
    c = cells.cell(cell)
    sheet = ind_datasheet.cells(c.datasheet.read_text())
    area = ind_datasheet.gds_area(c) * 1e12
    ours = _our_figures(ours_measured(cell, corner), area)
    kit = _kit_figures(kit_measured(corner), json.loads(compare_kit.kit_json().read_text())["cells"][KIT]["area_um2"])
    rows = {key: label for key, label in ivr_datasheet.LIKE_ROWS.items()}
    seen = {label for (table, label, col) in sheet if table == "like for like" and col.startswith(f"{corner}: ")}
    assert seen == set(rows.values()), seen ^ set(rows.values())
    bad = []
    for key, label in rows.items():
        a, ka = ours[key]
        cols = {"ours": (f"{corner}: {cell}", a, _allowed(a, ka))}
        if key in kit:
            b, kb = kit[key]
            cols["kit"] = (f"{corner}: {KIT}", b, _allowed(b, kb))
            cols["ratio"] = (f"{corner}: ours / kit", a / b, abs(a / b) * (_allowed(a, ka) / abs(a) + _allowed(b, kb) / abs(b)))
        for what, (col, want, lim) in cols.items():
            got, half = ind_datasheet.printed(sheet.get(("like for like", label, col)))
            if got is None or abs(got - want) > lim + half:
                bad.append(f"{label} | {col}: printed {got}, ours {want:.6g} (allowed {lim:.3g} + {half})")
        if key not in kit and sheet.get(("like for like", label, f"{corner}: {KIT}")) != "-":
            bad.append(f"{label}: the kit's flop has no figure of ours here, the table must print '-'")
    assert not bad, "\n".join(bad)
