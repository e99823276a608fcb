"""Functional sign-off: the EXTRACTED netlist in ngspice against the committed Verilog model in
Icarus, one pseudo-random 64-cycle stimulus, Q equal in every cycle, at every operating point of
the signed-off range (spec.yaml operating_range: lowest and highest frequency x lowest and highest
swing, at tt, ss and ff).  About 12 runs of 25-50 s of ngspice per flop, two at a time."""
import pytest

from ivrclk import funcsim, pex, spec
from ivrclk.cells import Cell, flops


def _ready(c):
    """The extracted netlist (extracting it if the GDS is newer) and the committed model, or a
    failure that says which is missing and how to make it."""
    try:
        pex.ensure_extracted(c)
    except pex.ExtractionError as e:
        pytest.fail(f"functional check of {c.name} needs its extracted netlist: {e}")
    if not c.verilog.exists():
        pytest.fail(f"{c.verilog}: no Verilog model of {c.name} to compare against "
                    f"(.venv/bin/python -m ivrclk.verilog {c.name})")


@pytest.fixture(scope="module")
def results(remembered):
    def run(c):
        _ready(c)
        return {r.point: r for r in funcsim.check(c)}
    return remembered(run, key=lambda c: c.name)


@pytest.mark.parametrize("point", spec.operating_points(), ids=lambda p: funcsim.point_name(*p))
@pytest.mark.parametrize("name", [c.name for c in flops()])
def test_extracted_flop_matches_its_verilog_model(name, point, results):
    c = next(f for f in flops() if f.name == name)
    r = results(c)[point]
    assert r.kind == "extracted" and r.netlist == c.pex_netlist.resolve()
    assert r.mismatches == [], "\n".join(r.mismatches)


def test_the_sine_bench_takes_frequency_and_swing():
    """Centred on VDD/2, peak-to-peak swing x VDD, at the point's frequency."""
    c = flops()[0]
    lines = funcsim.sine_bench(c, c.pex_netlist, "ss", "t", 100e6, 0.9)
    vdd = float(spec.corner("ss")["vdd"])
    clk = next(l for l in lines if l.startswith("VCLK"))
    assert clk == f"VCLK CLK 0 SIN({vdd / 2:.6g} {0.9 * vdd / 2:.6g} 1e+08 0 0 -90)"


# --- the stimulus --------------------------------------------------------------------------

def test_stimulus_is_fixed_by_its_seed_and_covers_the_cases():
    a, b = funcsim.make_stimulus(), funcsim.make_stimulus()
    assert (a.d, a.en, a.glitches) == (b.d, b.en, b.glitches)
    assert a.n_cycles >= 64
    gated = [k for k in range(a.n_cycles) if a.en[k]]
    assert any(a.d[k] != a.d[k - 1] for k in gated), "D toggles while gated"
    assert any(a.en[k] for k in a.glitches) and any(not a.en[k] for k in a.glitches)
    reopen = [k for k in range(1, a.n_cycles) if a.en[k - 1] and not a.en[k]]
    assert len(reopen) >= 3
    # the first edge after EN falls takes a D that differs from the value held over the gated stretch
    for k in reopen:
        held = next(a.d[j] for j in range(k - 1, -1, -1) if not a.en[j])
        assert a.d[k] != held


def test_stimulus_changes_stay_away_from_the_rising_edges():
    s = funcsim.make_stimulus()
    period = s.period_ns
    for t, pin, level in s.events():
        phase = (t / period) % 1.0
        distance = min(abs(phase - 0.25), 1 - abs(phase - 0.25))
        assert distance >= 0.25, f"{pin} changes at {t:.3f} ns, {distance * period:.2f} ns from a rising edge"
    with pytest.raises(ValueError):
        funcsim.make_stimulus(63)


def test_verilog_testbench_uses_the_sine_rising_crossings():
    s = funcsim.make_stimulus()
    c = flops()[0]
    tb = funcsim.verilog_testbench(c, s)
    assert "`timescale 1ns/1ps" in tb
    assert tb.count("CLK = 1'b1;") == s.n_cycles
    # the first rising crossing of SIN(v/2 v/2 f 0 0 -90) is a quarter period in
    assert f"#{s.period_ns / 4:.3f} CLK = 1'b1;" in tb


# --- the comparison rule (just inside / just past) -----------------------------------------

def test_level_thresholds():
    vdd = 1.2
    assert funcsim.level(0.09 * vdd, vdd) == "0" and funcsim.level(0.11 * vdd, vdd) == "x"
    assert funcsim.level(0.91 * vdd, vdd) == "1" and funcsim.level(0.89 * vdd, vdd) == "x"
    assert funcsim.level(None, vdd) == "x"


def test_one_differing_cycle_fails():
    s = funcsim.make_stimulus()
    ref = ["0", "1"] * (s.n_cycles // 2)
    assert funcsim.mismatches(list(ref), ref, s) == []
    one_off = list(ref)
    one_off[17] = "1" if ref[17] == "0" else "0"
    got = funcsim.mismatches(one_off, ref, s)
    assert len(got) == 1 and got[0].startswith("cycle 17 ")
    half = list(ref)
    half[3] = "x"
    assert len(funcsim.mismatches(half, ref, s)) == 1


def test_missing_extracted_netlist_is_a_clear_failure():
    c = flops()[0]
    ghost = Cell("ivrclk_no_such_cell", c.dir, dict(c.manifest, name="ivrclk_no_such_cell"))
    with pytest.raises(funcsim.FuncSimError, match=rf"{ghost.pex_netlist}: no extracted netlist"):
        funcsim.dut_netlist(ghost)


# --- combinational cells (manifest kind not flop): the delay cells, later the programmable delay ------------

from ivrclk.cells import registry  # noqa: E402

COMB = [c for c in registry().values() if c.manifest["kind"] != "flop"]
SIGNOFF = [c["name"] for c in spec.signoff_corners()]


@pytest.fixture(scope="module")
def comb_results(remembered):
    def run(c):
        _ready(c)
        return {r.corner: r for r in funcsim.check_comb(c)}
    return remembered(run, key=lambda c: c.name)


@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("name", [c.name for c in COMB])
def test_extracted_comb_cell_matches_its_verilog_model(name, corner, comb_results):
    """>= 64 pseudo-random input changes (S too where the cell has S pins), every output sampled before each
    change, ngspice on the extracted netlist against Icarus on the committed model."""
    c = registry()[name]
    r = comb_results(c)[corner]
    assert r.kind == "extracted" and r.netlist == c.pex_netlist.resolve()
    assert r.mismatches == [], "\n".join(r.mismatches)


def _pdly_like():
    """A stand-in manifest with S[1:0] (the programmable delay's pins) over a delay cell's folder."""
    c = COMB[0]
    pins = [{"name": "A", "direction": "input", "use": "signal"}, {"name": "S[0]", "direction": "input", "use": "signal"},
            {"name": "S[1]", "direction": "input", "use": "signal"}, {"name": "X", "direction": "output", "use": "signal"},
            {"name": "VDD", "direction": "inout", "use": "power"}, {"name": "VSS", "direction": "inout", "use": "ground"}]
    return Cell("ivrclk_pdly2_1", c.dir, dict(c.manifest, name="ivrclk_pdly2_1", pins=pins))


def test_comb_stimulus_is_fixed_by_its_seed_and_counts_its_changes():
    c = COMB[0]
    a, b = funcsim.make_comb_stimulus(c), funcsim.make_comb_stimulus(c)
    assert (a.levels, a.starts_ns) == (b.levels, b.starts_ns)
    assert a.changes() >= 64
    lo, hi = funcsim.HOLD_NS
    assert all(lo <= y - x <= hi for x, y in zip(a.starts_ns, a.starts_ns[1:] + [a.end_ns]))
    with pytest.raises(ValueError):
        funcsim.make_comb_stimulus(c, 63)
    p = funcsim.make_comb_stimulus(_pdly_like())
    assert p.changes() >= 64
    assert {(s["S[1]"], s["S[0]"]) for s in p.levels} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    s_changes = sum(p.levels[k][s] != p.levels[k - 1][s] for k in range(1, p.n_states) for s in ("S[0]", "S[1]"))
    assert s_changes >= 8, s_changes


def test_comb_testbench_drives_bus_pins_as_one_vector():
    p = _pdly_like()
    tb = funcsim.comb_verilog_testbench(p, funcsim.make_comb_stimulus(p))
    assert "reg [1:0] S;" in tb and "reg A;" in tb and "wire X;" in tb
    assert "ivrclk_pdly2_1 dut (.A(A), .S(S), .X(X));" in tb
    assert "S[1] = 1'b" in tb


def _model(tmp_path, cell, body):
    path = tmp_path / f"{cell}.v"
    path.write_text(f"`timescale 1ns/1ps\nmodule {cell} (A, X);\n  input A;\n  output X;\n  {body}\nendmodule\n")
    return path


def test_comb_check_runs_on_the_hand_cdl_and_catches_a_wrong_model(tmp_path):
    """Development path (hand CDL): a buffer model agrees in every sample, an inverter model disagrees in
    every sample, and the report names the state, time and both values."""
    c = COMB[0]
    good = funcsim.check_comb(c, ["tt"], model=_model(tmp_path, c.name, "buf (X, A);"), allow_schematic=True,
                              run_dir=tmp_path / "good")
    assert good[0].kind in ("schematic", "extracted") and good[0].mismatches == []
    bad = funcsim.check_comb(c, ["tt"], model=_model(tmp_path, c.name, "not (X, A);"), allow_schematic=True,
                             run_dir=tmp_path / "bad")
    stim = funcsim.make_comb_stimulus(c)
    assert len(bad[0].mismatches) == stim.n_states
    assert bad[0].mismatches[0].startswith("state 0 (from 0.00 ns, sampled at ") and "SPICE X=0, Verilog X=1" in bad[0].mismatches[0]


def test_comb_missing_model_is_named(tmp_path):
    c = COMB[0]
    with pytest.raises(funcsim.FuncSimError, match=r"nothing\.v: no Verilog model"):
        funcsim.check_comb(c, ["tt"], model=tmp_path / "nothing.v", allow_schematic=True, run_dir=tmp_path)
