"""The timing views against the shared cases' decks and ours, run on the extracted flop (issues 16, 17, 21, 22).

c-03 (issue 16): Q toggling at every edge (D at every trough, 40 ps ramps, 5 fF, the stated sine); the
fastest clk->Q of edges 3-9 per direction.  The delay OpenSTA takes for a hold (min) analysis, asked of
OpenSTA itself (report_dcalc, the flop's late view read with -max and its early view with -min, as the
block's STA reads them), must not exceed it by more than the arc tolerance (5% or 2 ps).  The late view
alone, as before the early view existed, fails at both sign-off corners.
c-05 (issue 17): at the stated sine (the one the timing views describe), the deck's clk->Q (Q held one and
two cycles) lies between the delays OpenSTA takes for min and for max analysis, each within the arc
tolerance; setup and hold there are the independent bench's, at every table point (test_independent.py).
c-05, c-06 and ours (issue 22): at the operating range's slowest sine, which the timing views do not
describe, clk->Q exceeds the late tables by at most what spec.yaml timing_views states (and the Liberty
header and the README print), over several histories (Q held since the DC point, toggled, held 32 edges),
at tt and at ss, and the statement is the largest of them.
c-08 (issue 21): EN rising's setup entries at a converged time step: the case's decks where EN lies inside
the Liberty's limit must block, and every entry of the axis at every corner holds at the 2 ps step."""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from _case_decks import RUN, at_corner, case_deck, filled, run
from independent import compare, libread
from ivrclk import ROOT, sta
from ivrclk.cells import flops
from ivrclk.spec import corner as spec_corner
from ivrclk.spec import sine_edge_10_90, signoff_corners, spec

OURS = ROOT / "tests" / "cases" / "timing"   # our own decks beside the shared cases
REL, FLOOR = 0.05, 2e-12            # the arc tolerance (test_arc_resim.py)
LOAD_PF = 0.005                     # the decks' Q load
CELL = next(c for c in flops() if c.name == "ivrclk_sccerg_1")   # the cell the decks instantiate
CORNERS = [c["name"] for c in signoff_corners()]


def allowance(x: float) -> float:
    return max(REL * abs(x), FLOOR)


def sta_delays(corner: str, libs: list, name: str) -> dict:
    """{("min"|"max", "rise"|"fall"): s} of CLK->Q at 5 fF and the stated sine's edge, as OpenSTA takes them."""
    d = sta.arc_delays(CELL.name, libs, corner, "CLK", "Q", LOAD_PF, sine_edge_10_90() * 1e9, RUN / "sta", name)
    return {k: v * 1e-9 for k, v in d.items()}


def block_entries(corner: str) -> list:
    """The flop's Liberty entries as the block's STA reads them (ivrclk.block.Flop.sta_entries)."""
    from ivrclk import block
    return block.cell_flop(CELL).sta_entries(corner)


# ---- c-03: the fastest running history against the delay STA uses for hold ---------------------
@pytest.fixture(scope="module")
def toggling(remembered):
    def measure(corner):
        r = run(filled(case_deck("c-03", f"clkq_toggling_{corner}.sp"), CELL), f"c03_{corner}")
        # D starts at 1 and falls before edge 1: Q falls at odd edges and rises at even ones
        edges = {k: r.get(f"clkq_edge{k}") for k in range(3, 10)}
        missing = [k for k, v in edges.items() if v is None]
        assert not missing, f"c-03 {corner}: no clk->Q at edges {missing}"
        return {"fall": min(v for k, v in edges.items() if k % 2), "rise": min(v for k, v in edges.items() if not k % 2)}
    return remembered(measure)


def hold_delay_problems(sta_min: dict, fastest: dict) -> list:
    """A delay STA uses for hold (min) above the fastest measured clk->Q by more than the arc tolerance."""
    return [f"Q {d}: STA's min delay {sta_min[('min', d)] * 1e12:.1f} ps, fastest measured {fastest[d] * 1e12:.1f} ps"
            for d in ("rise", "fall") if sta_min[("min", d)] - fastest[d] > allowance(fastest[d])]


@pytest.mark.parametrize("corner", CORNERS)
def test_case_c03_hold_delay_is_not_above_the_fastest_history(corner, toggling):
    fastest = toggling(corner)
    used = sta_delays(corner, block_entries(corner), f"c03_{corner}")
    assert hold_delay_problems(used, fastest) == []
    # the late view alone for min (no early view: the fault of issue 16) fails
    late_only = sta_delays(corner, [CELL.liberty(corner)], f"c03_{corner}_late_only")
    assert hold_delay_problems(late_only, fastest), (late_only, fastest)


@pytest.mark.parametrize("excess, fails", [(0.0, False), (0.999, False), (1.001, True)])
def test_hold_delay_check_at_its_limit(excess, fails):
    """STA's min delay at the fastest plus `excess` x its allowance: on or inside passes, past fails, both
    where 5% decides (500 ps) and where 2 ps does (20 ps)."""
    for fastest in (500e-12, 20e-12):
        used = {("min", d): fastest + excess * allowance(fastest) for d in ("rise", "fall")}
        assert bool(hold_delay_problems(used, {"rise": fastest, "fall": fastest})) == fails


# ---- c-05: the stated sine, and the range's slowest one ------------------------------------------
def _c05(corner: str, mhz: int) -> dict:
    text = filled(case_deck("c-05", f"clkq_tt_{mhz}MHz.sp"), CELL)
    r = run(text if corner == "tt" else at_corner(text, corner), f"c05_{corner}_{mhz}MHz")
    out = {"fall": r.get("clkq_fall_edge2"), "rise": r.get("clkq_rise_edge4")}
    assert None not in out.values(), f"c-05 {corner} {mhz} MHz: Q did not switch ({r})"
    return out


def bounds_problems(sim: dict, used: dict) -> list:
    """A simulated clk->Q outside [STA's min delay - tolerance, STA's max delay + tolerance]."""
    out = []
    for d, t in sim.items():
        lo, hi = used[("min", d)], used[("max", d)]
        if t < lo - allowance(lo) or t > hi + allowance(hi):
            out.append(f"Q {d}: simulated {t * 1e12:.1f} ps outside STA's [{lo * 1e12:.1f}, {hi * 1e12:.1f}] ps")
    return out


def test_case_c05_stated_sine_lies_between_the_min_and_max_delays():
    freq = float(spec()["sine"]["frequency_hz"])
    assert freq == 200e6, "the c-05 200 MHz deck is the stated sine's"
    used = sta_delays("tt", block_entries("tt"), "c05_tt")
    sim = _c05("tt", 200)
    assert bounds_problems(sim, used) == []
    # just past: the simulation pushed beyond either bound
    for d in ("rise", "fall"):
        hi = used[("max", d)]
        assert bounds_problems(dict(sim, **{d: hi + 1.001 * allowance(hi)}), used)
        lo = used[("min", d)]
        assert bounds_problems(dict(sim, **{d: lo - 1.001 * allowance(lo)}), used)


def stated_excess() -> dict:
    return spec()["timing_views"]["slowest_sine_clkq_excess"]


# ---- c-05, c-06 (issues 17, 22): the range's slowest sine, over several histories ------------------
# (deck, the corner it was written for, {its .meas: the Q direction}).  The stated excess is the largest
# over these: Q held since the DC point (c-06 rising at edge 2, c-05 falling at edge 2), Q toggled once
# (c-05 rising at edge 4), Q held 32 edges with the clock running (ours, each direction).
SLOWEST_SINE_HISTORIES = {
    "c-06 held since the DC point": (("c-06", "clkq_ss_100MHz_held.sp"), "ss", {"clkq_rise_edge2_held": "rise"}),
    "c-05 held since the DC point, then toggled": (("c-05", "clkq_tt_100MHz.sp"), "tt",
                                                   {"clkq_fall_edge2": "fall", "clkq_rise_edge4": "rise"}),
    "held 32 edges, Q rising": (OURS / "clkq_tt_100MHz_held32_rise.sp", "tt", {"clkq_rise_edge32_held": "rise"}),
    "held 32 edges, Q falling": (OURS / "clkq_tt_100MHz_held32_fall.sp", "tt", {"clkq_fall_edge32_held": "fall"}),
}


def _slowest_sine_run(history: str, corner: str) -> dict:
    deck, written_for, meas = SLOWEST_SINE_HISTORIES[history]
    text = filled(case_deck(*deck) if isinstance(deck, tuple) else deck, CELL)
    if corner != written_for:
        text = at_corner(text, corner, written_for)
    r = run(text, f"slowest_{corner}_{history.replace(' ', '_').replace(',', '')}")
    missing = [m for m in meas if r.get(m) is None]
    assert not missing, f"{history} at {corner}: Q did not switch ({missing}: {r})"
    return {m: (d, r[m]) for m, d in meas.items()}


@pytest.fixture(scope="module")
def slowest_sine_clkq(remembered):
    """{history: {.meas name: (Q direction, clk->Q s)}} at one corner, on the extracted flop; every history
    of every sign-off corner runs at once on first use (the 32-edge decks take about two minutes each;
    ivrclk.spice caps the ngspice processes at the session's --jobs)."""
    def measure_all():
        pairs = [(h, c) for c in CORNERS for h in SLOWEST_SINE_HISTORIES]
        with ThreadPoolExecutor(len(pairs)) as pool:
            got = list(pool.map(lambda hc: _slowest_sine_run(*hc), pairs))
        return dict(zip(pairs, got))
    every = remembered(measure_all)
    return lambda corner: {h: every()[(h, corner)] for h in SLOWEST_SINE_HISTORIES}


def excess_problems(excesses: dict, stated: float) -> list:
    """excesses: {history: clk->Q / late table - 1}.  The stated excess must be the largest of them: none
    above it (beyond the stated figure's rounding), and it no more than a percentage point above the largest."""
    worst = max(excesses.values())
    out = [f"{h}: clk->Q exceeds the late tables by {x:.1%}, above the stated {stated:.1%}"
           for h, x in excesses.items() if x > stated + EXCESS_ROUNDING]
    if stated - worst > EXCESS_TOL:
        out.append(f"the stated {stated:.1%} lies more than {EXCESS_TOL:.0%} above the largest measured {worst:.1%}")
    return out


EXCESS_TOL = 0.01           # the stated excess is at most a percentage point above the largest measured one
EXCESS_ROUNDING = 0.0005    # spec.yaml states it to 0.1%


@pytest.mark.parametrize("corner", CORNERS)
def test_slowest_sine_excess_is_the_largest_over_the_histories(corner, slowest_sine_clkq):
    """The timing views describe the stated sine only; at the range's slowest sine clk->Q exceeds the late
    tables (as OpenSTA takes them for max analysis) by at most the fraction spec.yaml states for this corner,
    over every history above, the held one among them, and the statement is that largest excess."""
    lo = min(float(f) for f in spec()["operating_range"]["frequency_hz"])
    assert lo == 100e6, "the decks' 100 MHz sine is the range's slowest"
    used = sta_delays(corner, block_entries(corner), f"slowest_{corner}_late")
    excesses = {f"{h}: {m}": t / used[("max", d)] - 1
                for h, got in slowest_sine_clkq(corner).items() for m, (d, t) in got.items()}
    assert excess_problems(excesses, stated_excess()[corner]) == [], corner


def test_slowest_sine_histories_include_the_held_and_a_running_one():
    held = [h for h in SLOWEST_SINE_HISTORIES if "held since the DC point" in h]
    running = [h for h in SLOWEST_SINE_HISTORIES if "toggled" in h or "edges" in h]
    assert held and running and len(SLOWEST_SINE_HISTORIES) > 1


@pytest.mark.parametrize("measured, stated, fails", [
    ({"held": 0.100, "toggled": 0.074}, 0.100, False),     # the largest, stated
    ({"held": 0.100, "toggled": 0.074}, 0.074, True),      # issue 22: the toggled one's figure stated
    ({"held": 0.1006, "toggled": 0.074}, 0.100, True),     # just past the rounding
    ({"held": 0.1004, "toggled": 0.074}, 0.100, False),    # within it
    ({"held": 0.100, "toggled": 0.074}, 0.1099, False),    # a point above the largest: still allowed
    ({"held": 0.100, "toggled": 0.074}, 0.1101, True)])    # just past a point above
def test_excess_check_at_its_limit(measured, stated, fails):
    assert bool(excess_problems(measured, stated)) == fails


def test_readme_and_liberty_state_the_timing_range():
    """The README and every flop Liberty header say the timing views describe the stated sine only, with
    spec.yaml's excess per corner at the range's slowest sine."""
    readme = (ROOT / "README.md").read_text()
    for corner, x in stated_excess().items():
        want = f"{x * 100:.0f}% at {corner}"
        assert want in readme, f"README: no {want!r}"
        for early in (False, True):
            head = CELL.liberty(corner, early).read_text().split("*/", 1)[0]
            assert "describe the stated sine only" in " ".join(head.replace(" * ", " ").split()), corner
            assert want.split(" at ")[0] in head, (corner, want)


# ---- c-08 (issue 21): EN rising's setup at a converged time step -----------------------------------
# The case's decks: Q held at 0, D rising at the clock peak after edge 0, EN rising (40 ps) after edge 1,
# which must block the capture; each at ngspice's trapezoidal integration with a 2 ps and a 20 ps maximum
# step.  At 20 ps the boundary sat 27 ps later at ff (the characterizer's step then); at 2 ps and 1 ps it
# agrees, so 2 ps is the reference here.
C08 = {"tt": "en_rise_setup_tt_40ps_plus128ps", "ff": "en_rise_setup_ff_40ps_plus55ps"}
C08_STEPS = ("2p", "20p")
REFERENCE_STEP = "2p"
EDGE1 = 6.25e-9                     # the decks' edge under test (200 MHz: T/4 + T)
C08_EN = re.compile(r"^VEN en 0 PWL\(0 0 (\S+)n 0 (\S+)n (\S+)\)$", re.M)
C08_D = re.compile(r"^VD d 0 PWL\(0 0 (\S+)n 0 (\S+)n (\S+)\)$", re.M)
SETUP_TOL = compare.TOL["constraint"][1]   # the independent comparison's setup/hold tolerance (1.5 ps)
TIGHT = 5e-12                       # EN this far past the Liberty's limit captures: the entry is not loose


def _moved(text: str, source: re.Pattern, name: str, t50: float = None, t1090: float = None) -> str:
    """A rising PWL source's 50% point moved to t50 and its ramp to a 10-90% time of t1090 (linear: the full
    ramp is t1090 / 0.8), each when given."""
    m = source.search(text)
    assert m, f"c-08: the deck's {name} source is not the PWL this test moves"
    t0, t1 = float(m.group(1)) * 1e-9, float(m.group(2)) * 1e-9
    t50 = (t0 + t1) / 2 if t50 is None else t50
    half = (t1 - t0) / 2 if t1090 is None else t1090 / 0.8 / 2
    return source.sub(f"{name} {name[1:].lower()} 0 PWL(0 0 {(t50 - half) * 1e9:.6f}n 0 {(t50 + half) * 1e9:.6f}n "
                      f"{m.group(3)})", text)


def c08_text(corner: str, step: str, en_after: float = None, en_t1090: float = None) -> str:
    """The case's deck for a corner (ss: the tt deck moved there), EN's 50% moved to edge 1 + en_after when
    given, and with en_t1090 both ramps, EN's and D's, at that 10-90% time (the Liberty header's bench: the
    constrained_pin_transition axis is the D and EN ramps' 10-90% time; D's 50% stays at the peak)."""
    text = filled(case_deck("c-08", f"{C08.get(corner, C08['tt'])}_step{step}.sp"), CELL)
    if corner not in C08:
        text = at_corner(text, corner, "tt")
    text = _moved(text, C08_EN, "VEN", None if en_after is None else EDGE1 + en_after, en_t1090)
    return _moved(text, C08_D, "VD", None, en_t1090)


def c08_en_after(corner: str) -> float:
    m = C08_EN.search(c08_text(corner, REFERENCE_STEP))
    return (float(m.group(1)) + float(m.group(2))) / 2 * 1e-9 - EDGE1


def blocked(r: dict, corner: str) -> bool:
    """The Liberty header's criterion: Q never leaves its rail by more than 10% of VDD after edge 0."""
    return r["qmax"] < 0.1 * float(spec_corner(corner)["vdd"])


def en_rise_setup_table(corner: str):
    """The late view's EN setup_rising rise_constraint table (libread.Table, SI units)."""
    lib = libread.read(CELL.liberty(corner))
    groups = [g for g in lib.timings("EN") if g.attr("timing_type") == "setup_rising"]
    assert len(groups) == 1, f"{CELL.liberty(corner)}: {len(groups)} EN setup_rising groups"
    return lib.timing_tables(groups[0], ["rise_constraint"])["rise_constraint"]


def en_axis(corner: str) -> list:
    t = en_rise_setup_table(corner)
    return list(t.indices[t.variables.index("constrained_pin_transition")])


def en_rise_setup(corner: str, en_t1090: float) -> float:
    """The entry (s) at a 10-90% EN edge of the table's axis."""
    assert any(abs(x - en_t1090) < 1e-15 for x in en_axis(corner)), (en_axis(corner), en_t1090)
    t = en_rise_setup_table(corner)
    return t.at(constrained_pin_transition=en_t1090, related_pin_transition=sine_edge_10_90())


def admitted_capture_problems(en_after: float, captured: bool, setup: float) -> list:
    """EN rising en_after the edge is inside the Liberty's limit (setup s: EN at most -setup after the edge)
    and the flop still captured: STA would pass an EN that does not block."""
    if captured and en_after <= -setup:
        return [f"EN rising {en_after * 1e12:+.1f} ps after the edge lies inside the Liberty's setup "
                f"{setup * 1e12:.1f} ps and Q captured"]
    return []


@pytest.mark.parametrize("corner, step", [(c, s) for c in C08 for s in C08_STEPS])
def test_case_c08_no_capture_inside_the_liberty_limit(corner, step):
    """Each of the case's four decks as written: where its EN lies inside the committed Liberty's limit, EN
    must block (at the 2 ps step the flop captures there at 7588216's figures; at 20 ps it does not)."""
    en_after = c08_en_after(corner)
    r = run(c08_text(corner, step), f"c08_{corner}_{step}")
    assert admitted_capture_problems(en_after, not blocked(r, corner), en_rise_setup(corner, 40e-12)) == []


@pytest.mark.parametrize("setup_ps, en_after_ps, captured, fails", [
    (-131.8, 128.0, True, True),      # 7588216's tt figure and the case's capture at 2 ps: the fault
    (-123.0, 128.0, True, False),     # outside the limit
    (-128.0, 128.0, True, True),      # on the limit: inside
    (-127.9, 128.0, True, False),     # just past it
    (-131.8, 128.0, False, False)])   # blocked: nothing admitted
def test_admitted_capture_check_at_its_limit(setup_ps, en_after_ps, captured, fails):
    assert bool(admitted_capture_problems(en_after_ps * 1e-12, captured, setup_ps * 1e-12)) == fails


@pytest.fixture(scope="module")
def en_setup_at_reference_step(remembered):
    """{(corner, t1090): (blocked just inside the limit, captured just past it)} at the reference step."""
    def measure(key):
        corner, t1090 = key
        setup = en_rise_setup(corner, t1090)
        name = f"c08_{corner}_{t1090 * 1e12:.0f}ps"
        inside = run(c08_text(corner, REFERENCE_STEP, -setup - SETUP_TOL, t1090), name + "_inside")
        past = run(c08_text(corner, REFERENCE_STEP, -setup + TIGHT, t1090), name + "_past")
        return blocked(inside, corner), not blocked(past, corner)
    return remembered(measure)


def converged_setup_problems(blocked_inside: bool, captured_past: bool) -> list:
    out = []
    if not blocked_inside:
        out.append(f"Q captured with EN {SETUP_TOL * 1e12:g} ps inside the Liberty's setup limit")
    if not captured_past:
        out.append(f"EN still blocked {TIGHT * 1e12:g} ps past the Liberty's setup limit")
    return out


@pytest.mark.parametrize("corner", list(spec()["corners"]))
def test_en_rise_setup_holds_at_the_reference_step(corner, en_setup_at_reference_step):
    """Every EN rising setup entry of the late view (each EN edge of the axis), with the case's stimulus at
    the 2 ps reference step: EN blocks the capture 1.5 ps (the comparison tolerance) inside the Liberty's
    limit, and no longer 5 ps past it (the entry is neither optimistic nor loose)."""
    problems = {t: converged_setup_problems(*en_setup_at_reference_step((corner, t))) for t in en_axis(corner)}
    assert {t: p for t, p in problems.items() if p} == {}


@pytest.mark.parametrize("blocked_inside, captured_past, fails", [
    (True, True, False), (False, True, True), (True, False, True)])
def test_converged_setup_check_each_side(blocked_inside, captured_past, fails):
    assert bool(converged_setup_problems(blocked_inside, captured_past)) == fails
