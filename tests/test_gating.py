"""Clock gating on the EXTRACTED netlist: with EN high, no node found in the netlist (kpex
sub-nodes included) crosses VDD/2, entered from each of the four (D, Q) states, with D toggling
100 times in each 25-cycle window (100 counted cycles a run), at every operating point of the
signed-off range (spec.yaml operating_range: lowest and highest frequency x lowest and highest
swing, at tt, ss and ff); the same runs show the storage nodes retained (ivrclk.properties,
retention (iii)).
Circuit faults owned by this gate (ivrclk.faults, each built into a copy of the extracted netlist
under build/run/gating/faults/<cell>/<fault>/; nothing else to rewrite: the gate reads the netlist
and the committed Verilog model, which is the reference, not a view of the copy):
  en_clk_swapped    fails this gate and the functional one at tt and ss (4-cycle windows and a
                    24-cycle stimulus suffice: the swap shows in the first cycle)
  en_clamp_removed  fails this gate at tt and ss at the range's slowest, lowest-swing point (the
                    full windows): a stack node left floating when gating is entered leaks across VDD/2
Cost: 12 runs of about 50 s (200 MHz) and 100 s (100 MHz) for the gate, two at a time; 2 x 100 s
for the clamp fault, 2 x 10 s for the swap."""
import numpy as np
import pytest

from ivrclk import BUILD, faults, funcsim, gating, pex, properties, spec
from ivrclk.cells import flops

SIGNOFF = [c["name"] for c in spec.signoff_corners()]
GATED = [c.name for c in flops() if c.manifest.get("gated")]
POINTS = spec.operating_points()
SLOWEST_LOW_SWING = [(c, spec.operating_range()["frequency_hz"][0], spec.operating_range()["swing_of_vdd"][0])
                     for c in SIGNOFF]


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
        return {(r.corner, r.frequency_hz, r.swing, r.d_entry, r.q_stored): r for r in gating.check(c)}
    return remembered(run, key=lambda c: c.name)


def test_the_range_has_its_corners():
    """tt, ss and ff, each at the lowest and highest frequency and swing; the range covers 100-200 MHz
    and 0.9-1.1 x VDD at least."""
    r = spec.operating_range()
    assert {"tt", "ss", "ff"} <= set(r["corners"])
    assert r["frequency_hz"][0] <= 100e6 and r["frequency_hz"][1] >= 200e6
    assert r["swing_of_vdd"][0] <= 0.9 and r["swing_of_vdd"][1] >= 1.1
    assert len(POINTS) == len(r["corners"]) * 4 and len(set(POINTS)) == len(POINTS)


def test_every_entry_toggles_d_at_every_phase():
    """Each window: 100 D toggles, inside the window, spread over every quarter of the cycle; D is
    still at its entry value when counting starts, so its first change after entry is counted."""
    for f in spec.operating_range()["frequency_hz"]:
        period = 1e9 / f
        entries = gating.schedule(period, seed=spec.spec()["block"]["seed"])
        assert [(e.d, e.q) for e in entries] == [(0, 0), (1, 0), (0, 1), (1, 1)]
        assert sum(e.t1 - e.t0 for e in entries) == pytest.approx(100 * period)
        for e in entries:
            assert len(e.toggles) >= 100
            assert all(e.t0 < t < e.t1 for t in e.toggles)
            assert e.t_d < e.t_en < e.t0 and e.t0 - e.t_en == pytest.approx(2 * period)
            phases = {int(((t / period) % 1) * 4) for t in e.toggles}
            assert phases == {0, 1, 2, 3}
            # EN rises at a falling crossing of the sine, (k + 3/4) T
            assert (e.t_en / period) % 1 == pytest.approx(0.75)


@pytest.mark.parametrize("entry", gating.ENTRIES, ids=lambda e: f"D{e[0]}Q{e[1]}")
@pytest.mark.parametrize("point", POINTS, ids=lambda p: funcsim.point_name(*p))
@pytest.mark.parametrize("name", GATED)
def test_no_node_moves_while_gated(name, point, entry, results):
    c = _cell(name)
    r = results(c)[point + entry]
    assert r.netlist == c.pex_netlist.resolve()
    assert r.d_toggles >= 100
    assert r.problems() == [], "\n".join(r.problems())
    assert r.window_ns[1] - r.window_ns[0] == pytest.approx(25 * 1e9 / point[1])


@pytest.mark.parametrize("name", GATED)
def test_every_node_of_the_netlist_is_watched(name, results):
    """All nodes found by parsing the netlist, less only those on the nets the bench drives."""
    c = _cell(name)
    r = results(c)[POINTS[0] + gating.ENTRIES[0]]
    nodes = pex.parse(c.pex_netlist).nodes()
    assert set(r.crossings) | set(r.excluded) == nodes
    assert {pex.net_of(n) for n in r.excluded} <= {"CLK", "D", "VDD", "VSS"}
    assert any("." in n for n in r.crossings), "the extraction's sub-nodes are watched"
    # kpex names unlabelled nets $N, so count nets: every schematic net but the driven ones
    schematic_nets = c.subckt().nets() | set(c.pins)
    assert len({pex.net_of(n) for n in r.crossings}) == len(schematic_nets - {"CLK", "D", "VDD", "VSS"})


@pytest.mark.parametrize("entry", gating.ENTRIES, ids=lambda e: f"D{e[0]}Q{e[1]}")
@pytest.mark.parametrize("point", POINTS, ids=lambda p: funcsim.point_name(*p))
@pytest.mark.parametrize("name", GATED)
def test_storage_nodes_retained_while_gated_and_clocked(name, point, entry, results):
    """Retention (iii): the gating run serves; its storage nodes are found by connectivity."""
    c = _cell(name)
    ok, reason = properties.retained_while_gated(results(c)[point + entry], properties.circuit(c, c.pex_netlist))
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
    assert {f for f, gate in faults.FAULTS.items() if "gating" in gate} == {"en_clk_swapped", "en_clamp_removed",
                                                                           "data_nor_d_on_top"}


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
    point = (corner, spec.sine_frequency(), 1.0)
    rs = gating.run_gating(c, path, point, n_window=4, run_dir=_fault_dir(c, "en_clk_swapped") / corner)
    assert any(r.crossing_nodes for r in rs), "EN/CLK swapped must make gated nodes move"
    assert any("crosses VDD/2" in p for r in rs for p in r.problems())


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
    """The gate's full windows on the copy without EN clamps, at the range's slowest, lowest-swing
    point at each sign-off corner."""
    def run(c):
        rs = gating.check(c, SLOWEST_LOW_SWING, netlist=faulty(c, "en_clamp_removed"),
                          run_dir=_fault_dir(c, "en_clamp_removed"))
        return {r.corner: [x for x in rs if x.corner == r.corner] for r in rs}
    return remembered(run, key=lambda c: c.name)


@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("name", GATED)
def test_en_clamp_removed_fails_the_gating_check(name, corner, clamp_removed):
    c = _cell(name)
    rs = clamp_removed(c)[corner]
    assert any(r.problems() for r in rs), "without the EN clamps a clamped node must drift across VDD/2 while gated"
    ckt = properties.circuit(c, c.pex_netlist)
    clamped = {n.upper() for d in c.subckt().devices if d.name in c.manifest["en_clamps"]
               for n in (d.d, d.s)} - {"EN", "VSS"}
    moved = {pex.net_of(n) for r in rs for n in r.crossing_nodes}
    assert moved and moved <= clamped | {ckt.qi, ckt.set_node}, moved


@pytest.mark.parametrize("name", GATED)
def test_data_nor_d_on_top_fails_the_gating_check(name, faulty):
    """The data NOR before issue 7 (D on top of the pull-up, no clamp): entering gating with D = Q = 1
    leaves the series node at 0, and D's first fall charges it through VDD/2.  Measured on the old
    cell at ss, 200 MHz, swing 1.1 (2 crossings); at tt the node stayed 8-29 mV short."""
    c = _cell(name)
    point = ("ss", spec.operating_range()["frequency_hz"][1], spec.operating_range()["swing_of_vdd"][1])
    assert point in POINTS
    rs = gating.run_gating(c, faulty(c, "data_nor_d_on_top"), point,
                           run_dir=_fault_dir(c, "data_nor_d_on_top") / funcsim.point_name(*point))
    moved = {pex.net_of(n) for r in rs for n in r.crossing_nodes}
    series = {n.upper() for d in c.subckt().devices if d.name == c.manifest["data_nor"]["enable_pullup"]
              for n in (d.d, d.s)} - {"VDD"}
    assert moved and moved <= series, moved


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
