"""The timing views against the shared cases' decks, run on the extracted flop (issues 16 and 17).

c-03 (issue 16): Q toggling at every edge (D at every trough, 40 ps ramps, 5 fF, the stated sine); the
fastest clk->Q of edges 3-9 per direction.  The delay OpenSTA takes for a hold (min) analysis, asked of
OpenSTA itself (report_dcalc, the flop's late view read with -max and its early view with -min, as the
block's STA reads them), must not exceed it by more than the arc tolerance (5% or 2 ps).  The late view
alone, as before the early view existed, fails at both sign-off corners.
c-05 (issue 17): at the stated sine (the one the timing views describe), the deck's clk->Q (Q held one and
two cycles) lies between the delays OpenSTA takes for min and for max analysis, each within the arc
tolerance; setup and hold there are the independent bench's, at every table point (test_independent.py).
At the operating range's slowest sine, which the timing views do not describe, clk->Q exceeds the late
tables by what spec.yaml timing_views states (and the Liberty header and the README print), at tt and
at ss (the tt deck moved to ss)."""

import pytest

from _case_decks import RUN, at_corner, case_deck, filled, run
from ivrclk import ROOT, sta
from ivrclk.cells import flops
from ivrclk.spec import sine_edge_10_90, signoff_corners, spec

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


@pytest.mark.parametrize("corner", CORNERS)
def test_case_c05_slowest_sine_excess_is_the_stated_one(corner):
    """The timing views describe the stated sine only; at the range's slowest sine clk->Q exceeds the late
    tables by the fraction spec.yaml states for this corner, within one percentage point."""
    lo = min(float(f) for f in spec()["operating_range"]["frequency_hz"])
    assert lo == 100e6, "the c-05 100 MHz deck is the range's slowest sine"
    used = sta_delays(corner, block_entries(corner), f"c05_{corner}_late")
    sim = _c05(corner, 100)
    measured = max(sim[d] / used[("max", d)] - 1 for d in ("rise", "fall"))
    assert excess_problems(measured, stated_excess()[corner]) == [], corner


EXCESS_TOL = 0.01       # the stated excess is the measured one within a percentage point


def excess_problems(measured: float, stated: float) -> list:
    if abs(measured - stated) > EXCESS_TOL:
        return [f"clk->Q exceeds the late tables by {measured:.1%} at the slowest sine; stated {stated:.1%}"]
    return []


@pytest.mark.parametrize("offset, fails", [(0.0099, False), (-0.0099, False), (0.0101, True), (-0.0101, True)])
def test_excess_check_at_its_limit(offset, fails):
    assert bool(excess_problems(0.187 + offset, 0.187)) == fails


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
