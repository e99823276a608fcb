"""Clock gating on the EXTRACTED netlist: with EN high, no node found in the netlist (kpex
sub-nodes included) crosses VDD/2 over 100 sine cycles, at tt and ss, with Q=0 and Q=1 stored and
D toggling.  A damaged copy (EN and CLK swapped inside the cell) must fail this check and the
functional check.  About 4 x 40 s of ngspice for the gating runs (two at a time) plus about
2 x 8 s for the damaged copy."""
import numpy as np
import pytest

from ivrclk import BUILD, funcsim, gating, pex, spec
from ivrclk.cells import flops

SIGNOFF = [c["name"] for c in spec.signoff_corners()]
GATED = [c.name for c in flops() if c.manifest.get("gated")]


def _cell(name):
    return next(c for c in flops() if c.name == name)


def _extracted(c):
    try:
        return pex.ensure_extracted(c)
    except pex.ExtractionError as e:
        pytest.fail(f"gating check of {c.name} needs its extracted netlist: {e}")


@pytest.fixture(scope="module")
def results(remembered):
    def run(c):
        _extracted(c)
        return {(r.corner, r.q_stored): r for r in gating.check(c, n_count=100)}
    return remembered(run, key=lambda c: c.name)


@pytest.mark.parametrize("q", [0, 1])
@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("name", GATED)
def test_no_node_moves_while_gated(name, corner, q, results):
    c = _cell(name)
    r = results(c)[(corner, q)]
    assert r.netlist == c.pex_netlist.resolve()
    assert r.problems() == [], "\n".join(r.problems())
    period = spec.sine_period() * 1e9
    assert r.window_ns[1] - r.window_ns[0] == pytest.approx(100 * period)


@pytest.mark.parametrize("name", GATED)
def test_every_node_of_the_netlist_is_watched(name, results):
    """All nodes found by parsing the netlist, less only those on the nets the bench drives."""
    c = _cell(name)
    r = results(c)[(SIGNOFF[0], 0)]
    nodes = pex.parse(c.pex_netlist).nodes()
    assert set(r.crossings) | set(r.excluded) == nodes
    assert {pex.net_of(n) for n in r.excluded} <= {"CLK", "D", "VDD", "VSS"}
    assert any("." in n for n in r.crossings), "the extraction's sub-nodes are watched"
    # kpex names unlabelled nets $N, so count nets: every schematic net but the driven ones
    schematic_nets = c.subckt().nets() | set(c.pins)
    assert len({pex.net_of(n) for n in r.crossings}) == len(schematic_nets - {"CLK", "D", "VDD", "VSS"})


# --- damaged copy: EN and CLK swapped ------------------------------------------------------

@pytest.fixture(scope="module")
def damaged(remembered):
    def make(c):
        _extracted(c)
        return gating.damaged_swap_en_clk(c)
    return remembered(make, key=lambda c: c.name)


@pytest.mark.parametrize("name", GATED)
def test_damaged_copy_swaps_exactly_en_and_clk(name, damaged):
    c = _cell(name)
    path = damaged(c)
    assert BUILD / "run" in path.parents
    good, bad = pex.parse(c.pex_netlist), pex.parse(path)
    assert bad.ports == good.ports and len(bad.elements) == len(good.elements)
    swap = {"EN": "CLK", "CLK": "EN"}
    for g, b in zip(good.elements, bad.elements):
        expect = [swap.get(pex.net_of(n), pex.net_of(n)) + n[len(pex.net_of(n)):] for n in g.nodes]
        assert b.nodes == expect, g.name


@pytest.mark.parametrize("name", GATED)
def test_damaged_copy_fails_the_gating_check(name, damaged):
    c = _cell(name)
    # the swap shows within a cycle: 10 counted cycles at tt are enough to fail
    r = gating.run_gating(c, damaged(c), "tt", 0, n_count=10, run_dir=gating.RUN_DIR / "damaged" / "tt_q0")
    assert r.crossing_nodes, "EN/CLK swapped must make gated nodes move"
    assert r.problems()


@pytest.mark.parametrize("name", GATED)
def test_damaged_copy_fails_the_functional_check(name, damaged):
    c = _cell(name)
    if not c.verilog.exists():
        pytest.fail(f"{c.verilog}: no Verilog model (.venv/bin/python -m ivrclk.verilog {name})")
    stim = funcsim.make_stimulus(24, min_cycles=24)
    [r] = funcsim.check(c, corners=["tt"], netlist=damaged(c), stim=stim,
                        run_dir=funcsim.RUN_DIR / "damaged" / name)
    assert r.mismatches, "EN/CLK swapped must break the function"


# --- the counting rule (just inside / just past) -------------------------------------------

def test_crossing_count():
    th = 0.6
    assert gating.count_crossings(np.array([0.59] * 50), th) == 0
    assert gating.count_crossings(np.array([0.59, 0.6, 0.59]), th) == 0      # touching is no crossing
    assert gating.count_crossings(np.array([0.59, 0.61]), th) == 1
    assert gating.count_crossings(np.array([0.59, 0.61, 0.59]), th) == 2
    assert gating.count_crossings(np.array([0.61, 0.6, 0.59]), th) == 1


def test_stored_q_must_hold():
    vdd = float(spec.corner("tt")["vdd"])
    ok = gating.GatingResult("tt", 1, "n.spice", {"X": 0}, [], (0.91 * vdd, 0.95 * vdd))
    assert ok.problems() == []
    drift = gating.GatingResult("tt", 1, "n.spice", {"X": 0}, [], (0.95 * vdd, 0.89 * vdd))
    assert len(drift.problems()) == 1
    low_ok = gating.GatingResult("tt", 0, "n.spice", {"X": 0}, [], (0.09 * vdd, 0.0))
    low_drift = gating.GatingResult("tt", 0, "n.spice", {"X": 0}, [], (0.0, 0.11 * vdd))
    assert low_ok.problems() == [] and len(low_drift.problems()) == 1
    moved = gating.GatingResult("tt", 0, "n.spice", {"X": 1}, [], (0.0, 0.0))
    assert moved.problems() == ["n.spice at tt, Q=0 stored: node X crosses VDD/2 1 times while EN is high"]


def test_bad_rawfile_names_the_file(tmp_path):
    p = tmp_path / "bad.raw"
    p.write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(gating.GatingError, match=str(p)):
        gating.read_raw(p)


def test_swap_needs_both_nets(tmp_path):
    src = tmp_path / "n.spice"
    src.write_text(".SUBCKT c A B VDD VSS\nX1 A B VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07\n.ENDS c\n")
    with pytest.raises(gating.GatingError, match=rf"{src}: no net EN"):
        gating.swap_nets(src, "EN", "A", tmp_path / "out.spice")
