"""The routed block (ORFS once per session, output in build/block): the sine net carries only flop
clock pins and stays dont_touch, the merged GDS is DRC clean and matches its CDL in LVS; and each of
those checks fails on a damaged copy."""
import os
import re

import klayout.db as kdb
import pytest

from ivrclk import block
from ivrclk.cells import flops
from ivrclk.kit import Kit
from ivrclk.layers import layer
from ivrclk.rules import rule

RUN = block.BUILD / "run" / "block"
GRID = 0.005        # the kit's manufacturing grid, um (offgrid rules flag anything finer)


def session_key() -> str:
    return os.environ.get("PYTEST_XDIST_TESTRUNUID") or str(os.getpid())


@pytest.fixture(scope="module")
def routed():
    r = block.routed_once(session_key())
    print(f"block flop {r.flop.name}, "
          f"delay gates per stage {r.delays}, times {r.times}")
    return r


# ---- the sine net -----------------------------------------------------------------------------
def test_clock_net_carries_only_flop_clock_pins(routed):
    rep = block.check_clock_net(routed.results / "6_final.odb", routed.flop, RUN / "clock_net")
    assert rep.problems == []
    assert sorted(t[0] for t in rep.terms) == [f"stage{i}" for i in range(1, int(block.block_spec()["stages"]) + 1)]


def test_clock_net_check_catches_a_kit_buffer(routed):
    damaged = block.damage_clock_net(routed.results / "6_final.odb", RUN / "damage_buffer" / "damaged.odb",
                                     routed.flop, buffer="sg13g2_buf_1")
    rep = block.check_clock_net(damaged, routed.flop, RUN / "damage_buffer")
    assert any("sg13g2_buf_1" in p and "buffer" in p for p in rep.problems), rep.problems
    assert not any("dont_touch" in p for p in rep.problems)


def test_clock_net_check_catches_a_touchable_net(routed):
    damaged = block.damage_clock_net(routed.results / "6_final.odb", RUN / "damage_touch" / "damaged.odb",
                                     routed.flop, buffer=None, clear_dont_touch=True)
    rep = block.check_clock_net(damaged, routed.flop, RUN / "damage_touch")
    assert rep.problems == [f"net {block.block_spec()['clock_port']} is not dont_touch"]


def test_hold_delay_gates_survive_the_flow(routed):
    text = (routed.results / "6_final.v").read_text()
    kept = re.findall(rf"^\s*{block.delay_cell().name}\s+(\S+)", text, re.M)
    planned = [f"dly{i + 1}_{k}" for i, n in enumerate(routed.delays) for k in range(1, n + 1)]
    assert sorted(kept) == sorted(planned)


def _sequential_masters(results, kit_liberty):
    """{instance: master} of every register in the routed netlist; a master is a register when the
    kit's Liberty gives it an ff or latch group, or when it is a flop of our registry."""
    lib = kit_liberty.read_text()
    kit_regs = {m.group(1) for m in re.finditer(r'cell\s*\(\s*"?(\w+)"?\s*\)\s*\{(?:(?!\bcell\s*\().)*?\b(?:ff|latch)\s*\(',
                                                   lib, re.S)}
    ours = {c.name for c in flops()}
    text = (results / "6_final.v").read_text()
    return {inst: master for master, inst in re.findall(r"^\s*(\w+)\s+(\S+)\s*\(", text, re.M)
            if master in kit_regs or master in ours}, kit_regs


def test_block_flops_are_ours(routed):
    """Every register of the routed block is a flop of our registry, one per stage: no kit flop."""
    regs, kit_regs = _sequential_masters(routed.results, Kit().stdcell_lib["tt"])
    assert "sg13g2_dfrbp_1" in kit_regs, "the kit's flops must be recognised for this check to mean anything"
    ours = {c.name for c in flops()}
    assert routed.flop.name in ours
    assert sorted(regs) == [f"stage{i}" for i in range(1, int(block.block_spec()["stages"]) + 1)], regs
    assert set(regs.values()) <= ours, f"kit registers in the block: {sorted(set(regs.values()) - ours)}"


# ---- DRC --------------------------------------------------------------------------------------
def test_routed_gds_is_drc_clean(routed):
    r = block.run_drc(routed.results / "6_final.gds", RUN / "drc")
    print(r.summary)
    assert r.ok and r.counts == {}, r.summary


def test_drc_gate_counts_one_shape_just_past_a_rule():
    """Two Metal1 bars: one exactly at the minimum width (clean), one a grid step under (one
    M1.a error).  The gate must count exactly that one."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("drc_probe")
    m1 = ly.layer(*layer("Metal1"))
    w, length = rule("M1_a"), 2.0
    top.shapes(m1).insert(kdb.DBox(0, 0, w, length))
    top.shapes(m1).insert(kdb.DBox(2.0, 0, 2.0 + w - GRID, length))
    gds = RUN / "drc_probe" / "probe.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    r = block.run_drc(gds, RUN / "drc_probe" / "run", topcell="drc_probe", tables=["metal1"])
    assert not r.ok and r.counts == {"M1.a": 1}, r.summary


# ---- LVS --------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def lvs_netlist(routed):
    return block.write_lvs_netlist(routed.results / "6_final.odb", routed.flop, RUN / "lvs")


def test_routed_gds_matches_its_cdl(routed, lvs_netlist):
    r = block.run_lvs(routed.results / "6_final.gds", lvs_netlist, RUN / "lvs" / "run")
    assert r.ok, r.summary


def test_lvs_catches_swapped_nets(routed, lvs_netlist):
    """The schematic with stage1's data and enable nets swapped must not match."""
    text = lvs_netlist.read_text()
    m = re.search(r"^Xstage1 .*$", text, re.M)
    assert m, f"{lvs_netlist}: no Xstage1 line"
    subckt = re.search(rf"^\.SUBCKT {routed.flop.name} (.*)$", text, re.M | re.I).group(1).split()
    words = m.group(0).split()
    pins = dict(zip(subckt, words[1:1 + len(subckt)]))
    i_d, i_e = subckt.index(routed.flop.data) + 1, subckt.index(routed.flop.enable) + 1
    assert pins[routed.flop.data] != pins[routed.flop.enable]
    words[i_d], words[i_e] = words[i_e], words[i_d]
    damaged = RUN / "lvs_damage" / "block_all.cdl"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(text.replace(m.group(0), " ".join(words), 1))
    r = block.run_lvs(routed.results / "6_final.gds", damaged, RUN / "lvs_damage" / "run")
    assert not r.ok, r.summary


# ---- inputs and bad input (no flow needed) ----------------------------------------------------
def test_netlist_is_the_specified_chain():
    flop = block.block_flop()
    n = int(block.block_spec()["stages"])
    ports = block.port_names()
    text = block.netlist_text(flop, [0, 2] + [0] * (n - 2))
    inst = {m.group(2): (m.group(1), dict(re.findall(r"\.(\w+)\((\w+)\)", m.group(3))))
            for m in re.finditer(r"^\s*(\w+) (\w+) \((.*)\);$", text, re.M)}
    flops = {k: v[1] for k, v in inst.items() if v[0] == flop.name}
    assert sorted(flops) == [f"stage{i}" for i in range(1, n + 1)]
    assert all(p[flop.clock] == ports["clock"] and p[flop.enable] == ports["enable"] for p in flops.values())
    assert flops["stage1"][flop.data] == ports["data"]
    assert flops[f"stage{n}"][flop.q] == ports["q"]
    # stage2 is fed through two delay gates from stage1's Q; the others straight from the previous Q
    dly = block.delay_cell()
    assert dly.name == block.block_spec()["delay_cell"] and dly.name.startswith("ivrclk_")   # ours, not the kit's
    assert inst["dly2_1"] == (dly.name, {dly.a: flops["stage1"][flop.q], dly.x: "d2_1"})
    assert inst["dly2_2"] == (dly.name, {dly.a: "d2_1", dly.x: "d2_2"})
    assert flops["stage2"][flop.data] == "d2_2"
    for i in range(3, n + 1):
        assert flops[f"stage{i}"][flop.data] == flops[f"stage{i - 1}"][flop.q]


def test_flow_refuses_a_flop_with_missing_views():
    f = block.Flop("ivrclk_nothing_1", clock="CLK", data="D", enable="EN", q="Q",
                   lef=RUN / "nothing.lef", gds=RUN / "nothing.gds", cdl=RUN / "nothing.cdl", libs={})
    with pytest.raises(block.BlockError, match="nothing.lef"):
        block.run_orfs(f, [0] * int(block.block_spec()["stages"]), RUN / "refused")


def test_clock_net_check_names_a_missing_database():
    with pytest.raises(block.BlockError, match="no_such.odb"):
        block.check_clock_net(RUN / "no_such.odb", block.block_flop())


@pytest.mark.parametrize("name, cause", [("ivrclk_sccerg_1", "not a delay cell"), ("ivrclk_nothing_1", "no cell"),
                                         (None, "names no cell")])
def test_delay_cell_must_be_a_delay_cell_of_ours(monkeypatch, name, cause):
    spec_block = dict(block.block_spec(), delay_cell=name)
    monkeypatch.setattr(block, "block_spec", lambda: spec_block)
    with pytest.raises(block.BlockError, match=cause):
        block.delay_cell()
