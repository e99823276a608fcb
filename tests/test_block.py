"""The routed block (ORFS once per session, output in build/block): its routed netlist instantiates
every cell of the registry, the sine net carries only flop clock pins and stays dont_touch, the merged
GDS is DRC clean and matches its CDL in LVS; and each of those checks fails on a damaged copy."""
import os
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from ivrclk import block
from ivrclk.cells import flops, registry
from ivrclk.kit import Kit
from ivrclk.layers import layer
from ivrclk.rules import rule

RUN = block.BUILD / "run" / "block"
CASE_C01 = block.ROOT.parent / "shared" / "cases" / "c-01" / "check_block_uses_every_cell.py"
GRID = 0.005        # the kit's manufacturing grid, um (offgrid rules flag anything finer)


def session_key() -> str:
    return os.environ.get("PYTEST_XDIST_TESTRUNUID") or str(os.getpid())


@pytest.fixture(scope="module")
def routed():
    r = block.routed_once(session_key())
    print(f"block stages {block.chain_summary(r.stages)}, hold-fix cells added {r.extra}, times {r.times}")
    return r


# ---- the sine net -----------------------------------------------------------------------------
def test_clock_net_carries_only_flop_clock_pins(routed):
    rep = block.check_clock_net(routed.results / "6_final.odb", routed.cells, RUN / "clock_net")
    assert rep.problems == []
    assert sorted(t[0] for t in rep.terms) == [f"stage{i}" for i in range(1, int(block.block_spec()["stages"]) + 1)]


def test_clock_net_check_catches_a_kit_buffer(routed):
    damaged = block.damage_clock_net(routed.results / "6_final.odb", RUN / "damage_buffer" / "damaged.odb",
                                     routed.cells, buffer="sg13g2_buf_1")
    rep = block.check_clock_net(damaged, routed.cells, RUN / "damage_buffer")
    assert any("sg13g2_buf_1" in p and "buffer" in p for p in rep.problems), rep.problems
    assert not any("dont_touch" in p for p in rep.problems)


def test_clock_net_check_catches_a_touchable_net(routed):
    damaged = block.damage_clock_net(routed.results / "6_final.odb", RUN / "damage_touch" / "damaged.odb",
                                     routed.cells, buffer=None, clear_dont_touch=True)
    rep = block.check_clock_net(damaged, routed.cells, RUN / "damage_touch")
    assert rep.problems == [f"net {block.block_spec()['clock_port']} is not dont_touch"]


# ---- every cell of ours, routed ----------------------------------------------------------------
def test_routed_block_uses_every_cell_of_the_registry(routed):
    text = (routed.results / "6_final.v").read_text()
    assert block.cells_missing(text, registry()) == []


def test_case_c01_on_the_routed_block(routed):
    """shared/cases/c-01 (issue 14) on the real routed netlist: every cell under cells/ is a master."""
    assert CASE_C01.exists(), f"{CASE_C01}: the case is missing (shared/ lies beside the repository)"
    r = subprocess.run([sys.executable, str(CASE_C01), str(routed.results / "6_final.v"), str(block.ROOT / "cells")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr


@pytest.mark.parametrize("cell", list(registry()))
def test_every_cell_check_catches_a_cell_taken_out(routed, cell):
    """The routed netlist with one cell's instances taken out: our check and the case's both name it."""
    text = (routed.results / "6_final.v").read_text()
    damaged = re.sub(rf"^\s*{cell}\s+\S+\s*\(.*?\);\n", "", text, flags=re.M | re.S)
    assert damaged != text
    assert block.cells_missing(damaged, registry()) == [cell]
    path = RUN / "every_cell" / f"without_{cell}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(damaged)
    r = subprocess.run([sys.executable, str(CASE_C01), str(path), str(block.ROOT / "cells")], capture_output=True, text=True)
    assert r.returncode == 1 and cell in r.stdout, r.stdout + r.stderr


def test_delay_cells_survive_the_flow(routed):
    """Every delay cell of the netlist handed to ORFS is in the routed netlist, same instance, same
    master, and nothing else of ours was added; the plan holds every delay cell of the registry."""
    planned = routed.planned_delays()
    ours = {c.name for c in registry().values() if c.manifest["kind"] == "delay"}
    assert set(planned.values()) == ours, planned
    kept = {i: m for i, m in block.instance_masters((routed.results / "6_final.v").read_text()).items() if m in ours}
    assert kept == planned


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
    assert {f.name for f in routed.cells.flops} == ours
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
    return block.write_lvs_netlist(routed.results / "6_final.odb", routed.cells, RUN / "lvs")


def test_routed_gds_matches_its_cdl(routed, lvs_netlist):
    r = block.run_lvs(routed.results / "6_final.gds", lvs_netlist, RUN / "lvs" / "run")
    assert r.ok, r.summary


def test_lvs_catches_swapped_nets(routed, lvs_netlist):
    """The schematic with stage1's data and enable nets swapped must not match."""
    text = lvs_netlist.read_text()
    m = re.search(r"^Xstage1 .*$", text, re.M)
    assert m, f"{lvs_netlist}: no Xstage1 line"
    flop = routed.stages[0].flop
    subckt = re.search(rf"^\.SUBCKT {flop.name} (.*)$", text, re.M | re.I).group(1).split()
    words = m.group(0).split()
    pins = dict(zip(subckt, words[1:1 + len(subckt)]))
    i_d, i_e = subckt.index(flop.data) + 1, subckt.index(flop.enable) + 1
    assert pins[flop.data] != pins[flop.enable]
    words[i_d], words[i_e] = words[i_e], words[i_d]
    damaged = RUN / "lvs_damage" / "block_all.cdl"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(text.replace(m.group(0), " ".join(words), 1))
    r = block.run_lvs(routed.results / "6_final.gds", damaged, RUN / "lvs_damage" / "run")
    assert not r.ok, r.summary


# ---- inputs and bad input (no flow needed) ----------------------------------------------------
def test_netlist_is_the_specified_chain():
    cells = block.block_cells()
    n = int(block.block_spec()["stages"])
    ports = block.port_names()
    text = block.netlist_text(cells, [0, 2] + [0] * (n - 2))
    inst = {m.group(2): (m.group(1), dict(re.findall(r"\.(\w+)\((\w+)\)", m.group(3))))
            for m in re.finditer(r"^\s*(\w+) (\w+) \((.*)\);$", text, re.M)}
    flop_names = {f.name for f in cells.flops}
    stages = {k: v for k, v in inst.items() if v[0] in flop_names}
    assert sorted(stages) == [f"stage{i}" for i in range(1, n + 1)]
    for i, name in enumerate(sorted(stages, key=lambda k: int(k[5:]))):
        f = cells.flops[i % len(cells.flops)]
        pins = stages[name][1]
        assert stages[name][0] == f.name
        assert pins[f.clock] == ports["clock"] and pins[f.enable] == ports["enable"]
    f1 = cells.flops[0]
    assert stages["stage1"][1][f1.data] == ports["data"]
    assert stages[f"stage{n}"][1][cells.flops[(n - 1) % len(cells.flops)].q] == ports["q"]
    # stage i >= 2: one delay cell of ours in turn, then (stage 2 only) two hold-fix cells
    dly = cells.delays
    assert [d.name for d in dly] == block.block_spec()["delay_cells"] and all(d.name.startswith("ivrclk_") for d in dly)
    assert inst["dly2_1"] == (dly[0].name, {dly[0].a: "q1", dly[0].x: "d2_1"})
    assert inst["dly2_2"] == (cells.hold_fix.name, {cells.hold_fix.a: "d2_1", cells.hold_fix.x: "d2_2"})
    assert inst["dly2_3"] == (cells.hold_fix.name, {cells.hold_fix.a: "d2_2", cells.hold_fix.x: "d2_3"})
    assert stages["stage2"][1]["D"] == "d2_3"
    for i in range(3, n + 1):
        d = dly[(i - 2) % len(dly)]
        assert inst[f"dly{i}_1"] == (d.name, {d.a: f"q{i - 1}", d.x: f"d{i}_1"})
        assert stages[f"stage{i}"][1]["D"] == f"d{i}_1"
    assert block.cells_missing(text, registry()) == []


def test_flow_refuses_a_flop_with_missing_views():
    f = block.Flop("ivrclk_nothing_1", clock="CLK", data="D", enable="EN", q="Q",
                   lef=RUN / "nothing.lef", gds=RUN / "nothing.gds", cdl=RUN / "nothing.cdl", libs={})
    cells = block.BlockCells((f,), block.block_cells().delays)
    with pytest.raises(block.BlockError, match="nothing.lef"):
        block.run_orfs(cells, [0] * int(block.block_spec()["stages"]), RUN / "refused")


def test_clock_net_check_names_a_missing_database():
    with pytest.raises(block.BlockError, match="no_such.odb"):
        block.check_clock_net(RUN / "no_such.odb", block.block_cells())


@pytest.mark.parametrize("change, cause", [
    ({"delay_cells": ["ivrclk_sccerg_1", "ivrclk_hold_1", "ivrclk_hold_2"]}, "not a delay cell"),
    ({"flops": ["ivrclk_hold_1"]}, "not a flop cell"),
    ({"delay_cells": ["ivrclk_nothing_1", "ivrclk_hold_1", "ivrclk_hold_2"]}, "no cell"),
    ({"delay_cells": None}, "names no cell"),
    ({"delay_cells": ["ivrclk_hold_1", "ivrclk_hold_1", "ivrclk_hold_2"]}, "twice"),
    ({"delay_cells": ["ivrclk_hold_1"]}, "leave out ivrclk_hold_2"),      # one registry cell left out
    ({"stages": 2}, "cannot hold"),                                       # one stage short of every cell
])
def test_block_cells_are_every_cell_of_ours(monkeypatch, change, cause):
    spec_block = dict(block.block_spec(), **change)
    monkeypatch.setattr(block, "block_spec", lambda: spec_block)
    with pytest.raises(block.BlockError, match=cause):
        block.block_cells()


def test_block_cells_just_enough_stages(monkeypatch):
    """Three stages hold one flop and two delay cells between them: the limit itself passes."""
    spec_block = dict(block.block_spec(), stages=3)
    monkeypatch.setattr(block, "block_spec", lambda: spec_block)
    assert block.cells_missing(block.netlist_text(block.block_cells()), registry()) == []
