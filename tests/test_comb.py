"""The combinational bench (ivrclk/comb.py): arcs from a cell's function, bad input named, the bench
checked against the kit's own Liberty on the kit's netlists, and the committed power convention against
a toggling transient written here (not by comb.py).

Cost: the kit checks are 33 ngspice runs at tt (about 15 CPU-s); the convention check 2 runs per cell;
the bad-input cases a few DC runs.
"""
import re
import subprocess
from pathlib import Path

import pytest

from ivrclk import ROOT, char, comb, liberty, logic, spice
from ivrclk.cells import Cell, registry
from ivrclk.kit import Kit
from ivrclk.spec import corner as spec_corner

COMB = [c for c in registry().values() if c.manifest["kind"] != "flop"]
comb_ids = [c.name for c in COMB]


# --- functions and arcs (no simulation) -------------------------------------------------------------
def _cell(function, inputs=("A0", "A1", "S"), output="X"):
    pins = [{"name": p, "direction": "input", "use": "signal"} for p in inputs]
    pins += [{"name": output, "direction": "output", "use": "signal"},
             {"name": "VDD", "direction": "inout", "use": "power"}, {"name": "VSS", "direction": "inout", "use": "ground"}]
    m = {"name": "t", "kind": "delay", "pins": pins, "verilog_function": function}
    return Cell("t", Path("/nowhere/t"), m)


@pytest.mark.parametrize("text,table", [
    ("A0", [0, 0, 0, 0, 1, 1, 1, 1]),
    ("~A0", [1, 1, 1, 1, 0, 0, 0, 0]),
    ("A0 & A1 | S", [0, 1, 0, 1, 0, 1, 1, 1]),          # & before |
    ("A0 | A1 & S", [0, 0, 0, 1, 1, 1, 1, 1]),
    ("A0 ^ A1 & S", [0, 0, 0, 1, 1, 1, 1, 0]),          # & before ^
    ("~(A0 | S)", [1, 0, 1, 0, 0, 0, 0, 0]),
    ("(A0 & ~S) | (A1 & S)", [0, 0, 0, 1, 1, 0, 1, 1]),
])
def test_function_values_follow_verilog_precedence(text, table):
    e = logic.parse(text, ("A0", "A1", "S"))
    assert [e.value(s) for s in logic.states(("A0", "A1", "S"))] == table
    # written out as Liberty and as Verilog, it reads back the same
    for style in ("liberty", "verilog"):
        again = logic.parse(e.text(style), ("A0", "A1", "S"))
        assert logic.equivalent(e, again, ("A0", "A1", "S")), (style, e.text(style))


@pytest.mark.parametrize("text,problem", [("A0 & B", "'B' in"), ("A0 &", "ends early"), ("(A0", "unbalanced"),
                                          ("A0 + A1", "cannot read '\\+'"), ("", "empty")])
def test_bad_function_is_named(text, problem):
    with pytest.raises(logic.FunctionError, match=problem):
        logic.parse(text, ("A0", "A1", "S"), "cells/x/manifest.yaml verilog_function")


def test_mux_arcs_hold_the_other_inputs_at_each_state_that_passes_the_pin():
    cc = comb.CombCell.from_manifest(_cell("(A0 & ~S) | (A1 & S)"))
    arcs = {(a.pin, a.when): a.positive for a in cc.arcs()}
    assert arcs == {("A0", "!A1&!S"): True, ("A0", "A1&!S"): True, ("A1", "!A0&S"): True, ("A1", "A0&S"): True,
                    ("S", "!A0&A1"): True, ("S", "A0&!A1"): False}
    assert set(cc.quiet_toggles()) == {("A0", (("A1", 0), ("S", 1))), ("A0", (("A1", 1), ("S", 1))),
                                       ("A1", (("A0", 0), ("S", 0))), ("A1", (("A0", 1), ("S", 0))),
                                       ("S", (("A0", 0), ("A1", 0))), ("S", (("A0", 1), ("A1", 1)))}


def test_delay_cell_has_one_arc_without_a_when():
    for c in COMB:
        cc = comb.CombCell.from_manifest(c)
        assert [(a.pin, a.output, a.state, a.positive) for a in cc.arcs()] == [("A", "X", (), True)], c.name
        assert cc.quiet_toggles() == []


def test_manifest_without_function_is_named():
    c = _cell("A0")
    del c.manifest["verilog_function"]
    with pytest.raises(char.CharError, match=r"/nowhere/t/manifest.yaml: missing verilog_function"):
        comb.CombCell.from_manifest(c)


def test_step_scales_with_the_output_edge_and_the_input_ramp():
    # no output edge known yet: the input ramp's alone
    assert comb.step_for(18.6e-12) == pytest.approx(round(18.6e-12 / comb.STEP_PER_INPUT_EDGE * 1e14) / 1e14)
    # a fast input with a slow output: the output sets it, not the input's fine step over the whole run
    assert comb.step_for(18.6e-12, 120e-12, 150e-12) == pytest.approx(120e-12 / comb.STEP_PER_OUTPUT_EDGE)
    assert comb.step_for(3e-9, 60e-12) == pytest.approx(60e-12 / comb.STEP_PER_OUTPUT_EDGE)
    assert comb.step_for(3e-9, 2e-9) == comb.STEP_MAX
    assert comb.step_for(1e-12) == comb.STEP_MIN


# --- the settle rule: the output AND every internal net at its DC level ---------------------------------
class _FakeRunner:
    """Answers a toggle deck's .meas lines without ngspice: the output exactly at its levels, every internal
    net at its DC level except `late` ({meas name: volts off})."""

    def __init__(self, late):
        self.late = late

    def netlist_file(self, net):
        return Path("/nowhere/cell.sp")

    def run(self, deck):
        vdd = spec_corner(deck.corner)["vdd"]
        names = re.findall(r"^\.meas tran (\w+)", "\n".join(deck.meas), re.M)
        values = {n: 0.0 for n in names if n != "m_x3"}
        values.update(m_vpre=0.0, m_vmid=vdd, m_vend=0.0, m_d1=1e-10, m_d2=1e-10, m_t1=5e-11, m_t2=5e-11)
        for n in names:       # internal nets: hold_1's n1, n2, n3 alternate (n1 falls when A rises)
            if n.startswith("m_n_"):
                net, at = n[4:].rsplit("_", 1)
                high = (net in ("n1", "n3")) == (at in ("end", "endhalf"))
                values[n] = (vdd if high else 0.0) + self.late.get(n, 0.0)
        return char.Measurements(values, f"/nowhere/{deck.name}.sp")


def _fake_bench(late):
    c = next(c for c in COMB if c.name == "ivrclk_hold_1")
    cc = comb.CombCell.from_manifest(c)
    assert cc.internal_nets == ("n1", "n2", "n3")
    b = comb.CombBench(cc, char.load_netlist(c.cdl_path, c.name), "ss", _FakeRunner(late))
    vdd = b.vdd
    b.static = {"!A": 0.0, "A": 0.0}
    b.dc_levels = {"!A": {"n1": vdd, "n2": 0.0, "n3": vdd}, "A": {"n1": 0.0, "n2": vdd, "n3": 0.0}}
    return b


@pytest.mark.skipif("ivrclk_hold_1" not in comb_ids, reason="no ivrclk_hold_1")
def test_internal_net_off_its_dc_level_is_not_settled_though_the_output_is():
    vdd = spec_corner("ss")["vdd"]
    off = 2 * comb.SETTLE_TOLERANCE * vdd
    assert _fake_bench({}).toggle("A", (), 18.6e-12, 0.001, 1e-9, 1e-12) is not None
    # the output at its rail, n2 1% of VDD short of its DC level before the ramp back and still moving, or n3
    # off at the end and moving: wait longer
    assert _fake_bench({"m_n_n2_mid": -off, "m_n_n2_half": -3 * off}).toggle("A", (), 18.6e-12, 0.001, 1e-9, 1e-12) is None
    assert _fake_bench({"m_n_n3_end": off, "m_n_n3_endhalf": 3 * off}).toggle("A", (), 18.6e-12, 0.001, 1e-9, 1e-12) is None
    # within the tolerance of the DC level counts as settled, however it moved to get there; so does a net that
    # holds still away from it (charge on a stack node nothing drives in that state)
    assert _fake_bench({"m_n_n2_mid": -off / 4, "m_n_n2_half": -3 * off}).toggle("A", (), 18.6e-12, 0.001, 1e-9, 1e-12) is not None
    assert _fake_bench({"m_n_n2_half": -off, "m_n_n2_mid": -off}).toggle("A", (), 18.6e-12, 0.001, 1e-9, 1e-12) is not None
    with pytest.raises(char.CharError, match=r"/nowhere/ss_grid_A_.*\.sp .*: internal nets did not settle within 50 ns "
                                             r"of A's ramps: n2 .* V before the ramp back \(DC level .*\), moved from"):
        _fake_bench({"m_n_n2_mid": -off, "m_n_n2_half": -3 * off}).toggle("A", (), 18.6e-12, 0.001, comb.WAIT_MAX, 1e-12)


def test_net_with_a_dc_level_between_the_rails_is_not_waited_for():
    b = _fake_bench({"m_n_n2_mid": -0.3, "m_n_n2_half": -0.2})
    b.dc_levels["A"]["n2"] = 0.5         # a leakage balance, not a rail
    assert b.toggle("A", (), 18.6e-12, 0.001, 1e-9, 1e-12) is not None


@pytest.mark.skipif("ivrclk_hold_1" not in comb_ids, reason="no ivrclk_hold_1")
def test_real_hold_1_at_ss_is_not_settled_after_1ns_though_its_output_is(tmp_path):
    """The extracted hold_1 at ss, fastest slew, 1 fF: 1 ns after each ramp X is within the tolerance of its
    rail (the old, output-only rule took the run) but n2, a long-channel stage, is 16 mV short of its level
    and moving; 2 ns settles them all."""
    c = next(c for c in COMB if c.name == "ivrclk_hold_1")
    cc = comb.CombCell.from_manifest(c)
    with comb.CombRunner(tmp_path / "run", 1) as runner, char.stop_scope():
        b = comb.CombBench(cc, char.netlist_for(c), "ss", runner)
        for s in logic.states(cc.inputs):
            b.static[logic.when(s)] = b.leakage(s) / b.vdd
        args = ("A", (), 18.6e-12, 0.001)
        assert b.toggle(*args, 1e-9, 1e-12) is None
        assert b.toggle(*args, 2e-9, 1e-12) is not None
        b.nets = ()         # the output alone
        assert b.toggle(*args, 1e-9, 1e-12) is not None


def test_netlist_without_an_internal_net_of_the_cdl_is_named(tmp_path):
    cc = comb.CombCell("t", ("A",), "X", logic.parse("A", ("A",)), "test", ("n1", "n9"))
    p = tmp_path / "t.sp"
    p.write_text(".SUBCKT t A X VDD VSS\nR1 A n1 1\nR2 n1 X 1\n.ENDS\n")
    with pytest.raises(char.cdl.NetlistError, match=rf"{p}: .SUBCKT t has no node n9 \(the hand CDL's internal nets"):
        comb.check_netlist(cc, char.load_netlist(p, "t"))


# --- bad netlists: the error names the file and the cause ----------------------------------------------
def _hold_cdl_variant(tmp_path, edit):
    c = COMB[0]
    text = edit(c.cdl_path.read_text())
    p = tmp_path / f"{c.name}.cdl"
    p.write_text(text)
    return c, char.load_netlist(p, c.name)


def _run(c, net, tmp_path):
    with comb.CombRunner(tmp_path / "run", 1) as runner, char.stop_scope():
        return comb.characterize(comb.CombCell.from_manifest(c), net, "tt", runner, slews=(18.6e-12,), loads_pf=(0.001,))


@pytest.mark.skipif(not COMB, reason="no combinational cell in the registry")
def test_netlist_of_another_function_is_named(tmp_path):
    # the output inverter fed from n2 instead of n3: X = !A
    c, net = _hold_cdl_variant(tmp_path, lambda t: re.sub(r"^(MN3\w* X\s+)n3", r"\1n2", re.sub(r"^(MP3\w* X\s+)n3", r"\1n2", t, flags=re.M), flags=re.M))
    with pytest.raises(char.CharError, match=rf"{tmp_path}/run/worker\d+/tt_leak_A\d\.sp: X = .* not .* V .*{c.name}\.cdl"):
        _run(c, net, tmp_path)


@pytest.mark.skipif(not COMB, reason="no combinational cell in the registry")
def test_netlist_without_a_pin_is_named(tmp_path):
    c, net = _hold_cdl_variant(tmp_path, lambda t: t.replace(f".SUBCKT {COMB[0].name} A X VDD VSS", f".SUBCKT {COMB[0].name} AA X VDD VSS")
                               .replace(" A  VSS", " AA VSS").replace(" A  VDD", " AA VDD"))
    with pytest.raises(char.cdl.NetlistError, match=rf"{tmp_path}/{c.name}\.cdl: .SUBCKT {c.name} has no port A "):
        _run(c, net, tmp_path)


@pytest.mark.skipif(not COMB, reason="no combinational cell in the registry")
def test_failed_run_is_named(tmp_path):
    c, net = _hold_cdl_variant(tmp_path, lambda t: t.replace("sg13_lv_nmos", "sg13_no_such_nmos"))
    with pytest.raises(spice.SpiceError, match=rf"{tmp_path}/run/worker\d+/tt_leak_A\d\.sp: ngspice failed"):
        _run(c, net, tmp_path)


# --- the bench against the kit's own Liberty, on the kit's netlists -----------------------------------------
# Two of the kit's index points (20/80 slews 0.0966 and 1.263 ns) driven as the same linear ramps (10-90% = 4/3
# x the 20-80% time), two of its loads; delays at 50% compare directly.  The notes measured our benches within
# 0.8-1.1x of the kit on schematic netlists; the leakage and pin capacitance are looser figures in any library.
KIT_SLEWS_2080 = (0.0966, 1.263)
KIT_LOADS = (0.0234, 0.18)


def _kit_table(text, cell, related, table, when=None):
    body = text[text.index(f"cell ({cell})"):]
    body = body[:body.index("\n  cell (", 10)] if "\n  cell (" in body[10:] else body
    for g in re.finditer(r"timing \(\) \{(.*?)\n      \}", body, re.S):
        grp = g.group(1)
        if f'related_pin : "{related}"' not in grp or (when and f'when : "{when}"' not in grp):
            continue
        m = re.search(rf"{table} \(\w+\) \{{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);", grp, re.S)
        i1 = [float(x) for x in m.group(1).split(",")]
        i2 = [float(x) for x in m.group(2).split(",")]
        rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(3))]
        return {(a, b): rows[i][j] for i, a in enumerate(i1) for j, b in enumerate(i2)}
    raise KeyError((cell, related, table, when))


def _kit_cell(name, function, inputs, output="X"):
    net = char.load_netlist(Kit().stdcell_spice, name, "kit-schematic")
    return comb.CombCell(name, tuple(inputs), output, logic.parse(function, inputs), "test"), net


@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory, remembered):
    def run(name, function, inputs, slews, loads):
        cc, net = _kit_cell(name, function, inputs)
        with comb.CombRunner(tmp_path_factory.mktemp(name), 2) as runner, char.stop_scope():
            return comb.characterize(cc, net, "tt", runner, slews=slews, loads_pf=loads)
    return remembered(run, key=lambda name, *a: name)


def test_bench_matches_the_kit_delay_gate(kit_runs):
    name = "sg13g2_dlygate4sd3_1"
    slews = tuple(s * 4 / 3 * 1e-9 for s in KIT_SLEWS_2080)
    f = kit_runs(name, "A", ("A",), slews, KIT_LOADS)
    text = Kit().stdcell_lib["tt"].read_text()
    (arc,) = f["arcs"]
    for t in ("cell_rise", "cell_fall"):
        kit = _kit_table(text, name, "A", t)
        for i, s in enumerate(KIT_SLEWS_2080):
            for j, c in enumerate(KIT_LOADS):
                ratio = arc["tables"][t][i][j] * 1e9 / kit[(s, c)]
                assert 0.85 < ratio < 1.1, (t, s, c, ratio)
    # internal energy: a rise plus a fall is the same under the kit's convention and ours (each gives
    # the cycle's supply energy less C_L VDD^2), so their sums compare
    kit_r = _kit_power(text, name, "rise_power")
    kit_f = _kit_power(text, name, "fall_power")
    for i, s in enumerate(KIT_SLEWS_2080):
        for j, c in enumerate(KIT_LOADS):
            ours = (arc["tables"]["rise_power"][i][j] + arc["tables"]["fall_power"][i][j]) * 1e12
            ratio = ours / (kit_r[(s, c)] + kit_f[(s, c)])
            assert 0.8 < ratio < 1.25, (s, c, ratio)
    kit_cap = float(re.search(r"pin \(A\) \{.*?capacitance : ([\d.e-]+);",
                              text[text.index(f"cell ({name})"):], re.S).group(1))
    ours_cap = sum(f["caps"]["A"].values()) / 2 * 1e12
    assert 0.7 < ours_cap / kit_cap < 1.3, (ours_cap, kit_cap)
    kit_leak = float(re.search(r"cell_leakage_power : ([\d.e-]+);", text[text.index(f"cell ({name})"):]).group(1))
    ours_leak = sum(f["leakage"].values()) / len(f["leakage"]) * 1e12
    assert 0.5 < ours_leak / kit_leak < 2.0, (ours_leak, kit_leak)


def _kit_power(text, cell, table):
    body = text[text.index(f"cell ({cell})"):]
    m = re.search(rf"internal_power \(\) \{{\s*related_pin : \"A\";.*?{table} \(\w+\) \{{\s*index_1 \(\"([^\"]*)\"\);"
                  rf"\s*index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);", body, re.S)
    i1 = [float(x) for x in m.group(1).split(",")]
    i2 = [float(x) for x in m.group(2).split(",")]
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(3))]
    return {(a, b): rows[i][j] for i, a in enumerate(i1) for j, b in enumerate(i2)}


def test_bench_matches_the_kit_mux_on_every_arc(kit_runs):
    """A cell with a select input: the S arcs with A0/A1 held (one rising, one falling X), the data arcs in
    each state, and the pins' quiet toggles, against the kit's mux2 (its S arcs carry the same `when`)."""
    name = "sg13g2_mux2_1"
    s = KIT_SLEWS_2080[0]
    f = kit_runs(name, "(A0 & ~S) | (A1 & S)", ("A0", "A1", "S"), (s * 4 / 3 * 1e-9,), (KIT_LOADS[0],))
    text = Kit().stdcell_lib["tt"].read_text()
    kit_when = {"!A0&A1": "(!A0 * A1)", "A0&!A1": "(A0 * !A1)"}
    assert {(a["pin"], a["when"], a["sense"]) for a in f["arcs"]} == {
        ("A0", "!A1&!S", "positive_unate"), ("A0", "A1&!S", "positive_unate"),
        ("A1", "!A0&S", "positive_unate"), ("A1", "A0&S", "positive_unate"),
        ("S", "!A0&A1", "positive_unate"), ("S", "A0&!A1", "negative_unate")}
    for a in f["arcs"]:
        for t in ("cell_rise", "cell_fall"):
            kit = _kit_table(text, name, a["pin"], t, kit_when.get(a["when"]) if a["pin"] == "S" else None)
            ratio = a["tables"][t][0][0] * 1e9 / kit[(s, KIT_LOADS[0])]
            assert 0.8 < ratio < 1.15, (a["pin"], a["when"], t, ratio)
    assert {(q["pin"], q["when"]) for q in f["pin_power"]} == {
        ("A0", "!A1&S"), ("A0", "A1&S"), ("A1", "!A0&!S"), ("A1", "A0&!S"), ("S", "!A0&!A1"), ("S", "A0&A1")}
    for q in f["pin_power"]:
        # a toggle that moves no output costs a little, never a load's worth; one edge can return charge to
        # VDD (the input couples into nodes VDD holds); the pair creates none (0.4 fJ back, 0.4 fJ out is 0)
        assert all(abs(e) < 10e-15 for e in q["rise_power"] + q["fall_power"]), q
        assert all(-0.01e-15 < r + f_ for r, f_ in zip(q["rise_power"], q["fall_power"])), q
    assert len(f["leakage"]) == 8


# --- the committed power convention against a toggling transient written here ---------------------------------
CYCLES = 4


def _convention_deck(cell, net_file, corner, slew, load_pf, period):
    """A alternating every half period for CYCLES cycles with linear ramps of 10-90% time `slew`; the supply
    energy of the whole cycles after the first."""
    vdd = spec_corner(corner)["vdd"]
    full = slew / 0.8
    pts, level = ["0 0"], 0
    for k in range(2 * (CYCLES + 1)):
        t = 0.2e-9 + k * period / 2
        pts += [f"{t:.6e} {level * vdd:g}", f"{t + full:.6e} {(1 - level) * vdd:g}"]
        level = 1 - level
    t0, t1 = 0.2e-9 + period, 0.2e-9 + (CYCLES + 1) * period     # ramp start of the 2nd cycle .. of the last + 1
    step = max(min(slew, 50e-12) / 40, 0.25e-12)
    c = spec_corner(corner)
    return "\n".join([
        f"* convention check {cell.name}", f".lib {Kit().mos_lib} {c['model']}", f".temp {c['temp_c']}",
        f".include {net_file}", f"VDD vdd 0 {vdd}", f"VA a 0 PWL({' '.join(pts)})",
        f"XU a x vdd 0 {cell.name}", f"CL x 0 {load_pf * 1e3:g}f",
        f".tran {step:.4e} {t1 + 1e-12:.6e}", f".meas tran q integ i(vdd) from={t0:.6e} to={t1:.6e}", ".end", ""])


@pytest.mark.parametrize("cell", COMB, ids=comb_ids)
@pytest.mark.parametrize("point", [(1, 1), (3, 5)], ids=["fast-light", "slow-heavy"])
def test_committed_power_convention_predicts_a_toggling_cycle(cell, point, tmp_path):
    """STA's sum from the committed tt Liberty (rise_power + fall_power + C_L VDD^2 + the leakage over the cycle)
    equals the supply energy per cycle of a toggling transient on the netlist the Liberty names (header sha)."""
    path = cell.liberty("tt")
    if not path.exists():
        pytest.fail(f"{path}: no committed Liberty")
    text = path.read_text()
    lib = liberty.read(path)["cells"][cell.name]
    tmpl = re.search(r"lu_table_template \(ivrclk_delay_slew_x_load\) \{(.*?)\}", text, re.S).group(1)
    slews = [float(v) for v in re.search(r'index_1 \("([^"]*)"\)', tmpl).group(1).split(",")]
    loads = [float(v) for v in re.search(r'index_2 \("([^"]*)"\)', tmpl).group(1).split(",")]
    i, j = point
    slew, load = slews[i] * 1e-9, loads[j]
    m = re.search(r"Netlist: (\S+) \((\w+), sha256 (\w+)\)", text)
    net = char.load_netlist(ROOT / m.group(1), cell.name, m.group(2))
    assert net.sha == m.group(3), f"{path} was characterized from another netlist than {m.group(1)} holds now"
    net_file = tmp_path / "cell.sp"
    net_file.write_text(net.text)
    x = lib["pins"]["X"]
    delay = max(x["timing"][("A", "combinational")]["cell_rise"][i][j], x["timing"][("A", "combinational")]["cell_fall"][i][j])
    tr = max(x["timing"][("A", "combinational")]["rise_transition"][i][j], x["timing"][("A", "combinational")]["fall_transition"][i][j])
    period = 2 * (2.5 * (delay + 2 * tr) * 1e-9 + slew / 0.8)      # every half period long enough to settle
    r = spice.run(_convention_deck(cell, net_file, "tt", slew, load, period), tmp_path, "convention")
    vdd = spec_corner("tt")["vdd"]
    measured = -r["q"] * vdd / CYCLES
    pw = x["internal_power"]["A"]
    leak = sum(lib["leakage"].values()) / len(lib["leakage"]) * 1e-12       # half the cycle in each state
    predicted = ((pw["rise_power"][i][j] + pw["fall_power"][i][j]) * 1e-12 + load * 1e-12 * vdd ** 2 + leak * period)
    assert predicted == pytest.approx(measured, rel=0.01), (predicted, measured)


# --- OpenSTA times through the committed file ---------------------------------------------------------------
@pytest.mark.parametrize("cell", COMB, ids=comb_ids)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_opensta_delay_through_the_cell_is_the_table_value(cell, corner, tmp_path):
    """One instance between two ports, the input slew and the output load at a table point (index 2, 3):
    OpenSTA's rise and fall delays through the cell are the committed table's entries there."""
    path = cell.liberty(corner)
    lib = liberty.read(path)["cells"][cell.name]
    text = path.read_text()
    tmpl = re.search(r"lu_table_template \(ivrclk_delay_slew_x_load\) \{(.*?)\}", text, re.S).group(1)
    slew = re.search(r'index_1 \("([^"]*)"\)', tmpl).group(1).split(",")[2].strip()
    load = re.search(r'index_2 \("([^"]*)"\)', tmpl).group(1).split(",")[3].strip()
    (tables,) = lib["pins"]["X"]["timing"].values()
    (tmp_path / "top.v").write_text(f"module top (in, out);\n  input in; output out;\n  {cell.name} u (.A(in), .X(out));\nendmodule\n")
    (tmp_path / "run.tcl").write_text(
        f"read_liberty {path}\nread_verilog top.v\nlink_design top\nset_input_transition {slew} [get_ports in]\n"
        f"set_load {load} [get_ports out]\n"
        + "".join(f"report_checks -{d}_from [get_ports in] -to [get_ports out] -digits 6 -unconstrained\n" for d in ("rise", "fall")))
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    got = re.findall(r"^\s+([\d.]+)\s+[\d.]+ (\^|v) u/X", r.stdout, re.M)
    assert [(float(d), e) for d, e in got] == [(pytest.approx(tables["cell_rise"][2][3], abs=2e-6), "^"),
                                               (pytest.approx(tables["cell_fall"][2][3], abs=2e-6), "v")], r.stdout


# --- a cell with a select input, written out: Liberty, OpenSTA, Verilog -------------------------------------------
def test_select_cell_liberty_and_model_carry_every_conditional_arc(kit_runs, tmp_path):
    """The kit mux2 as one of ours (a manifest of its pins and function), from its measured figures: the Liberty
    holds one timing and one internal_power group per (pin, state), each its own gate entry, OpenSTA reads it,
    and the Verilog model's state-dependent paths give Icarus each arc's own delay."""
    from ivrclk import verilog
    name = "sg13g2_mux2_1"
    s = KIT_SLEWS_2080[0]
    f = dict(kit_runs(name, "(A0 & ~S) | (A1 & S)", ("A0", "A1", "S"), (s * 4 / 3 * 1e-9,), (KIT_LOADS[0],)))
    f.update(netlist={"path": "kit", "kind": "kit-schematic", "sha": "0"}, conventions=comb.bench_conventions())
    pins = [{"name": p, "direction": "input", "use": "signal"} for p in ("A0", "A1", "S")]
    pins += [{"name": "X", "direction": "output", "use": "signal"}, {"name": "VDD", "direction": "inout", "use": "power"},
             {"name": "VSS", "direction": "inout", "use": "ground"}]
    cell = Cell(name, tmp_path, {"name": name, "kind": "mux", "function": "mux", "pins": pins,
                                 "verilog_function": "(A0 & ~S) | (A1 & S)"})
    lib = tmp_path / f"{name}__tt.lib"
    lib.write_text(liberty.render(cell, f, 7.0, "test"))
    liberty.sta_read([lib], tmp_path)
    keys = liberty.figures(lib.read_text())
    for a in f["arcs"]:
        where = f"timing({a['pin']},combinational,{a['when']})/cell_rise"
        assert sum(where in k for k in keys) == 1, where
        assert sum(f"internal_power({a['pin']},{a['when']})/rise_power" in k for k in keys) == 1
    for q in f["pin_power"]:
        assert sum(f"pin({q['pin']})/internal_power({q['when']})/rise_power" in k for k in keys) == 1
    model = tmp_path / f"{name}.v"
    text = verilog.write_model(cell, lib, model).read_text()
    nums = verilog.specify_numbers(text)
    assert len(nums) == 2 * len(f["arcs"])
    # S with A0=1, A1=0: X falls as S rises, after that arc's own cell_fall
    sel = next(a for a in f["arcs"] if a["pin"] == "S" and a["when"] == "A0&!A1")
    d = round(sel["tables"]["cell_fall"][0][0] * 1e9, 4)
    assert nums[("comb", "S", "X", "fall", "A0 & ~A1")] == d
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb; reg A0 = 1, A1 = 0, S = 0; wire X;\n"
                  f"{name} dut (.A0(A0), .A1(A1), .S(S), .X(X));\n"
                  f"initial begin #5 S = 1; #{d - 0.002:.4f} $display(\"b %b\", X); #0.004 $display(\"a %b\", X); #1 $finish; end\n"
                  "endmodule\n")
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "tb.vvp"), str(tb), str(model)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    assert re.findall(r"^(\w) (\w)$", r.stdout, re.M) == [("b", "1"), ("a", "0")], r.stdout
