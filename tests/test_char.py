"""The characterizer's benches, their stimulus and the bisection's own logic.  The gates on the
flop's own circuit (the clock NOR's trip point, conditional capture, retention) run on the extracted
netlist in tests/test_properties.py (ivrclk.properties): they hold it to properties, not to a
difference from an undamaged copy, so the old CDL-only nor-trip and capture-figure gates are gone.
"""

from pathlib import Path

import pytest

from ivrclk import BUILD, cdl, char
from ivrclk.cells import flops
from ivrclk.spec import sine_edge_10_90

FLOPS = flops()
ids = [c.name for c in FLOPS]
TESTS_CASES = Path(__file__).parent / "cases"


# --- benches -----------------------------------------------------------------------------------------
def test_ramp_has_the_index_as_its_10_90_time():
    pwl = char.ramp_pwl(0, [(5e-9, 1)], 1.2)
    pts = [float(x.rstrip("p")) * 1e-12 if x.endswith("p") else float(x)
           for x in pwl[4:-1].split()]
    (t0, v0), (t1, v1), (t2, v2) = list(zip(pts[::2], pts[1::2]))
    assert v0 == v1 == 0 and v2 == 1.2
    assert abs((t2 - t1) * 0.8 - sine_edge_10_90()) < 1e-15


def test_overlapping_ramps_make_a_runt_not_a_spike():
    pwl = char.ramp_pwl(0, [(5e-9, 1), (5.3e-9, 0)], 1.2)
    vals = [float(v) for v in pwl[4:-1].split()[1::2]]
    assert 0 < max(vals) < 1.2 * 0.3 and min(vals) >= -1e-12 and vals[-1] == pytest.approx(0, abs=1e-12)


def test_sine_starts_at_its_trough_and_rises_through_half_at_t_over_4():
    assert char.sine_source(1.2) == "SIN(0.6 0.6 2e+08 0 0 -90)"
    assert char.edge(0) == pytest.approx(1.25e-9) and char.edge(1) == pytest.approx(6.25e-9)


def test_broken_netlist_names_file_and_line():
    with pytest.raises(cdl.NetlistError, match=r"char_broken.cdl:4"):
        char.load_netlist(TESTS_CASES / "char_broken.cdl", "ivrclk_sccerg_1")


def test_floating_rail_node_is_refused():
    with pytest.raises(cdl.NetlistError, match=r"char_floating_rail.spice.*VSS.P0.nSD"):
        char.load_netlist(TESTS_CASES / "char_floating_rail.spice", "inv_x")


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
def test_instantiation_is_by_port_name(cell):
    """An extracted-style netlist lists its ports in its own order: the bench wires them by name,
    so a reordered copy gives the same figure."""
    net = char.load_netlist(cell.cdl_path, cell.name)
    shuffled = list(reversed(net.ports))
    text = net.text.replace(f".SUBCKT {cell.name} {' '.join(net.ports)}", f".SUBCKT {cell.name} {' '.join(shuffled)}")
    p = BUILD / "run" / "char" / "gates" / "cases" / f"{cell.name}_reordered.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    with char.Runner(BUILD / "run" / "char" / "gates", 1) as r:
        a, b = (char.FlopBench(char.load_netlist(n, cell.name), "tt", r).nor_trip() for n in (cell.cdl_path, p))
    assert a == b


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
def test_state_nodes_found_by_connectivity(cell):
    assert char.load_netlist(cell.cdl_path, cell.name).state_nodes() == ("QB", "QI")


def test_missing_port_is_named():
    c = FLOPS[0]
    net = char.load_netlist(c.cdl_path, c.name)
    deck = char.Deck("x", "tt", "x.sp", net, {"NOPE": "0"}, ".op")
    with pytest.raises(cdl.NetlistError, match="no port NOPE"):
        deck.text()


# --- the bisection's own logic (no simulator) ---------------------------------------------------------
class FakeBench(char.FlopBench):
    """constraint() on a synthetic pass/fail function of the lead x."""

    def __init__(self, passes):
        self.passes, self.corner, self.enable, self.data = passes, "tt", "EN", "D"

    def arc_reference(self, arc):
        return 1.0

    def arc_point(self, arc, x):
        return {"ok": self.passes(x)}, 0, "rise"

    def judge(self, r, q_old, expect, ref):
        return r["ok"]


def test_bisection_finds_the_boundary_within_a_picosecond():
    fb = FakeBench(lambda x: x >= 123.4e-12)
    r = fb.constraint(("D", "setup", "rise", "rise"))
    assert 123.4e-12 <= r["value"] < 123.4e-12 + 1e-12
    assert r["fail"] < 123.4e-12


def test_bisection_moves_above_a_glitch_window_past_the_boundary():
    # a 1 ps failing window above the boundary around the first safe-side point (SAFE_SIDE_OFFSETS[0]
    # above the result without it), which the halvings step over
    arc = ("D", "hold", "fall", "rise")
    plain = FakeBench(lambda x: x >= 100e-12).constraint(arc)["value"]
    lo, hi = plain + char.SAFE_SIDE_OFFSETS[0] - 0.5e-12, plain + char.SAFE_SIDE_OFFSETS[0] + 0.5e-12
    fb = FakeBench(lambda x: x >= 100e-12 and not lo < x < hi)
    r = fb.constraint(arc)
    assert hi <= r["value"] < hi + 1e-12
    assert any(not c["pass"] for c in r["safe_side"])


def test_bisection_refuses_a_non_monotonic_check():
    fb = FakeBench(lambda x: x >= 100e-12 or -0.7e-9 < x < -0.5e-9)
    with pytest.raises(char.CharError, match="not monotonic"):
        fb.constraint(("D", "setup", "rise", "rise"))


def test_bisection_refuses_a_bracket_without_the_boundary():
    fb = FakeBench(lambda x: True)
    with pytest.raises(char.CharError, match="does not enclose"):
        fb.constraint(("D", "hold", "rise", "fall"))


# --- the stated stimulus (Liberty header) without a simulator ----------------------------------------
def test_a_data_pulse_reaches_its_rail_and_stays_after_the_previous_edge():
    e1, ramp = char.edge(1), char.full_ramp()
    near = e1 + 0.1e-9        # a hold lag near the figure: the value arrives as late as a full swing allows
    assert char.pulse_start(near) == pytest.approx(near - char.PULSE_GAP * ramp)
    pwl = char.ramp_pwl(0, [(char.pulse_start(near), 1), (near, 0)], 1.2)
    assert max(float(v) for v in pwl[4:-1].split()[1::2]) == pytest.approx(1.2)   # not a runt
    assert char.pulse_start(e1 + 1.5e-9) == pytest.approx(e1 - char.reference_lead())   # at most the reference
    assert char.pulse_start(e1 - 2.5e-9) == pytest.approx(char.edge(0) + char.sine_period() / 4)   # the peak


def test_constraint_scenarios_follow_the_stated_definitions():
    fb = FakeBench(lambda x: True)
    e1, x = char.edge(1), 0.2e-9
    s = fb.arc_scenario("D", "setup", "rise", "rise", x)          # Q low held, D rises x before the edge
    assert (s["q_old"], s["d0"], s["d_events"], s["expect"]) == (0, 0, [(e1 - x, 1)], "rise")
    s = fb.arc_scenario("D", "setup", "rise", "high", x)          # Q high held, a low pulse back x before
    assert (s["q_old"], s["expect"]) == (1, "hold") and s["d_events"][1] == (e1 - x, 1)
    s = fb.arc_scenario("D", "hold", "rise", "fall", x)           # captures the low pulse, back x after
    assert s["d_events"] == [(char.pulse_start(e1 + x), 0), (e1 + x, 1)] and s["expect"] == "fall"
    s = fb.arc_scenario("D", "hold", "rise", "low", x)            # D = Q low held, rises x after: Q stays
    assert (s["q_old"], s["d_events"], s["expect"]) == (0, [(e1 + x, 1)], "hold")
    s = fb.arc_scenario("EN", "setup", "rise", "rise", x)         # early data, EN must block it
    assert s["d_events"] == [(e1 - char.early_lead(), 1)] and s["expect"] == "hold"
    s = fb.arc_scenario("EN", "hold", "rise", "fall", x)          # data at its reference, EN rises after
    assert s["d_events"] == [(e1 - char.reference_lead(), 0)] and s["en_events"] == [(e1 + x, 1)]
    s = fb.arc_scenario("EN", "setup", "fall", "rise", x)         # gated from the DC point, D != Q
    assert (s["en0"], s["d0"], s["q_old"], s["d_events"], s["expect"]) == (1, 1, 0, [], "rise")


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
def test_benches_start_from_the_stated_q(cell):
    """The DC point holds the storage nets at the stated Q (found by connectivity), not the solver's pick."""
    net = char.load_netlist(cell.cdl_path, cell.name)
    with char.Runner(BUILD / "run" / "char" / "gates", 1) as r:
        fb = char.FlopBench(net, "tt", r, steer=True)
        text = fb._deck("steer", {}, ".op", [], q_dc=1).text()
        assert ".ic v(probe_qb)=0 v(probe_qi)=1.2" in text
        assert "probe_qb probe_qi" in text
        assert ".ic" not in char.FlopBench(net, "tt", r)._deck("free", {}, ".op", [], q_dc=1).text()
