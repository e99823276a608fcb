"""Clock gating on the EXTRACTED netlist: with EN high, no node found in the netlist (kpex
sub-nodes included) crosses VDD/2 over 100 sine cycles, at tt and ss, with Q=0 and Q=1 stored and
D toggling; the same runs show the storage nodes retained (ivrclk.properties, retention (iii)).
Circuit faults owned by this gate (ivrclk.faults, each built into a copy of the extracted netlist
under build/run/gating/faults/<cell>/<fault>/; nothing else to rewrite: the gate reads the netlist
and the committed Verilog model, which is the reference, not a view of the copy):
  en_clk_swapped    fails this gate and the functional one at tt and ss (10 counted cycles and a
                    24-cycle stimulus suffice: the swap shows in the first cycle)
  en_clamp_removed  fails this gate at tt and ss with Q=1 stored (the full 100 cycles): the reset
                    stack node R1, left floating near VDD/2 when gating is entered, leaks across it
Cost: about 4 x 40 s of ngspice for the gating runs (two at a time), 2 x 40 s for the clamp fault,
about 4 x 8 s for the swap."""
import numpy as np
import pytest

from ivrclk import BUILD, faults, funcsim, gating, pex, properties, spec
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


@pytest.mark.parametrize("q", [0, 1])
@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("name", GATED)
def test_storage_nodes_retained_while_gated_and_clocked(name, corner, q, results):
    """Retention (iii): the gating run serves; its storage nodes are found by connectivity."""
    c = _cell(name)
    ok, reason = properties.retained_while_gated(results(c)[(corner, q)], properties.circuit(c, c.pex_netlist))
    assert ok, reason


# --- circuit faults owned by this gate -------------------------------------------------------

def _fault_dir(c, fault):
    return gating.RUN_DIR / "faults" / c.name / fault


@pytest.fixture(scope="module")
def faulty(remembered):
    def make(c, fault):
        _extracted(c)
        return faults.write(c, fault, _fault_dir(c, fault) / f"{c.name}.pex.spice")
    return remembered(make, key=lambda c, f: (c.name, f))


def test_faults_of_this_gate_are_tested():
    assert {f for f, gate in faults.FAULTS.items() if "gating" in gate} == {"en_clk_swapped", "en_clamp_removed"}


@pytest.mark.parametrize("name", GATED)
def test_swapped_copy_swaps_exactly_en_and_clk(name, faulty):
    c = _cell(name)
    path = faulty(c, "en_clk_swapped")
    assert BUILD / "run" in path.parents
    good, bad = pex.parse(c.pex_netlist), pex.parse(path)
    assert bad.ports == good.ports and len(bad.elements) == len(good.elements)
    swap = {"EN": "CLK", "CLK": "EN"}
    for g, b in zip(good.elements, bad.elements):
        expect = [swap.get(pex.net_of(n), pex.net_of(n)) + n[len(pex.net_of(n)):] for n in g.nodes]
        assert b.nodes == expect, g.name


@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("name", GATED)
def test_en_clk_swapped_fails_the_gating_check(name, corner, faulty):
    c = _cell(name)
    path = faulty(c, "en_clk_swapped")
    r = gating.run_gating(c, path, corner, 0, n_count=10, run_dir=_fault_dir(c, "en_clk_swapped") / f"{corner}_q0")
    assert r.crossing_nodes, "EN/CLK swapped must make gated nodes move"
    assert any("crosses VDD/2" in p for p in r.problems())


@pytest.fixture(scope="module")
def swapped_function(remembered, faulty):
    def run(c):
        if not c.verilog.exists():
            pytest.fail(f"{c.verilog}: no Verilog model (.venv/bin/python -m ivrclk.verilog {c.name})")
        stim = funcsim.make_stimulus(24, min_cycles=24)
        rs = funcsim.check(c, corners=SIGNOFF, netlist=faulty(c, "en_clk_swapped"), stim=stim,
                           run_dir=_fault_dir(c, "en_clk_swapped") / "funcsim")
        return {r.corner: r for r in rs}
    return remembered(run, key=lambda c: c.name)


@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("name", GATED)
def test_en_clk_swapped_fails_the_functional_check(name, corner, swapped_function):
    r = swapped_function(_cell(name))[corner]
    assert r.mismatches, "EN/CLK swapped must break the function"


@pytest.fixture(scope="module")
def clamp_removed(remembered, faulty):
    """The full gating gate (100 counted cycles) on the copy without EN clamps, Q=1 stored."""
    def run(c):
        rs = gating.check(c, SIGNOFF, netlist=faulty(c, "en_clamp_removed"), q_values=(1,),
                          run_dir=_fault_dir(c, "en_clamp_removed"))
        return {r.corner: r for r in rs}
    return remembered(run, key=lambda c: c.name)


@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("name", GATED)
def test_en_clamp_removed_fails_the_gating_check(name, corner, clamp_removed):
    c = _cell(name)
    r = clamp_removed(c)[corner]
    assert r.problems(), "without the EN clamps a stack node must drift across VDD/2 while gated"
    ckt = properties.circuit(c, c.pex_netlist)
    stacks = set(ckt.set_stack + ckt.reset_stack) - {ckt.qi, ckt.set_node}
    assert {pex.net_of(n) for n in r.crossing_nodes} <= stacks, r.crossing_nodes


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
