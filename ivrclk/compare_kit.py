"""Reference figures of two kit cells, measured with the same kind of benches as our flop, for the
datasheet: sg13g2_dfrbp_1 (the kit's flop, RESET_B high) and sg13g2_dlygate4sd3_1 (the kit's delay
gate).  Each is measured on the kit's spice/ netlist and on its klayout-pex extraction
(ivrclk.pex.extract_kit_cell, which ties the VSS.P0.nSD-style diffusion nodes kpex leaves off the
rail), at the typical corner, the flop under a square clock at the spec frequency; and the flop
again on its extraction under the same resonant sine as ours (the stated frequency, rail to rail),
at every sign-off corner: the like-for-like reference of the datasheet and of the PPA targets.

  python -m ivrclk.compare_kit            measure into build/doc/kit_reference.json
  python -m ivrclk.compare_kit --update   ... and rewrite the committed views/doc/kit_reference.json
  python -m ivrclk.compare_kit --delay-gates [--update]
                                          the kit's three delay gates sg13g2_dlygate4sd{1,2,3}_1 and our delay
                                          cells (manifest kind delay), all extracted, by one bench at tt and ss
                                          (delay_gate_figures): build/doc/ (views/doc/) delay_reference.json

Bench choices: the square clock and the delay gate's input have a 20-80% edge of 96.6 ps (an
index point of the kit's Liberty, so our bench can be checked against it, 10-90% = 128.8 ps); the
flop's D ramps, reference arrival, loads and energy windows are those of ivrclk.char.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from . import BUILD, VIEWS
from . import char, spice
from .char import (CONSTRAINT_LOAD_PF, ENERGY_PATTERN_CYCLES, FlopBench, Runner, edge, load_netlist,
                   parallel, pulse_clock, ramp_pwl, relpath, _ps)
from .kit import Kit
from .spec import corner as spec_corner
from .spec import signoff_corners, sine_frequency, sine_period

FLOP = "sg13g2_dfrbp_1"
DELAY = "sg13g2_dlygate4sd3_1"
KIT_EDGE_20_80 = 0.0966e-9                 # an index point of the kit's Liberty (20-80% thresholds)
KIT_EDGE_10_90 = KIT_EDGE_20_80 * 0.8 / 0.6
CORNER = "tt"


def sine_corners() -> list:
    """The corners of the like-for-like comparison: the sign-off corners."""
    return [c["name"] for c in signoff_corners()]


def kit_json(root: Path = None) -> Path:
    return (root or VIEWS / "doc") / "kit_reference.json"


def kit_area(cell: str) -> float:
    lef = Kit().stdcell_lef
    m = re.search(rf"MACRO\s+{cell}\b(.*?)END\s+{cell}\b", lef.read_text(), re.S)
    size = m and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not size:
        raise char.CharError(f"{lef}: no SIZE for MACRO {cell}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def kit_netlists(cell: str) -> dict:
    """{'schematic': Netlist, 'extracted': Netlist} of one kit cell."""
    from . import pex
    sch = load_netlist(Kit().stdcell_spice, cell, "kit-schematic")
    out_dir = BUILD / "run" / "compare_kit" / "pex"
    path = out_dir / f"{cell}.pex.spice"
    if not path.exists():
        path = pex.extract_kit_cell(cell, out_dir)
    return {"schematic": sch, "extracted": load_netlist(path, cell, "kit-extracted")}


# ---------------------------------------------------------------------------------------------
def flop_figures(net, runner) -> dict:
    """clk->Q at 5 fF and energy per cycle of the kit flop with a square clock."""
    vdd = float(spec_corner(CORNER)["vdd"])
    fb = FlopBench(net, CORNER, runner, enable="none", tag="kit",
                   clock_wave=pulse_clock(vdd, KIT_EDGE_10_90), fixed={"RESET_B": 1})
    rise, fall, act, h0, h1 = parallel([
        lambda: fb.clk_to_q(CONSTRAINT_LOAD_PF, "rise"), lambda: fb.clk_to_q(CONSTRAINT_LOAD_PF, "fall"),
        lambda: fb.energy_pattern(0, True), lambda: fb.energy_pattern(0, False, q0=0),
        lambda: fb.energy_pattern(0, False, q0=1)])
    return {"clk_q_rise": rise["clkq"], "clk_q_fall": fall["clkq"],
            "energy_active": act["supply"], "clock_source_active": act["clock_source"],
            "clock_pin_charge_swing": act["clock_pin_charge_swing"],
            "energy_d0_held": h0["supply"], "energy_d1_held": h1["supply"],
            "clock_source_held": (h0["clock_source"] + h1["clock_source"]) / 2}


def flop_sine_figures(net, corner: str, runner) -> dict:
    """The kit flop under our sine (RESET_B high), by our own benches at the corner: clk->Q at 5 fF
    (D at its reference arrival, the stated history), energy per cycle with D toggling and held,
    the sine source's net energy and the clock pin's charge x VDD (mean over the toggling cycles)."""
    fb = FlopBench(net, corner, runner, enable="none", tag=f"kit_sine_{corner}", fixed={"RESET_B": 1})
    rise, fall, act, h0, h1 = parallel([
        lambda: fb.clk_to_q(CONSTRAINT_LOAD_PF, "rise"), lambda: fb.clk_to_q(CONSTRAINT_LOAD_PF, "fall"),
        lambda: fb.energy_pattern(0, True), lambda: fb.energy_pattern(0, False, q0=0),
        lambda: fb.energy_pattern(0, False, q0=1)])
    return {"clk_q_rise": rise["clkq"], "clk_q_fall": fall["clkq"],
            "energy_active": act["supply"], "clock_source_active": act["clock_source"],
            "clock_pin_charge_swing": act["clock_pin_charge_swing"],
            "energy_d0_held": h0["supply"], "energy_d1_held": h1["supply"],
            "clock_source_held": (h0["clock_source"] + h1["clock_source"]) / 2}


def delay_figures(net, runner) -> dict:
    """A->X delay (50-50) both ways at 5 fF and energy per cycle with A toggling once a cycle."""
    vdd = float(spec_corner(CORNER)["vdd"])
    T = sine_period()
    n = ENERGY_PATTERN_CYCLES
    # A toggles at every edge time (T/4 + kT), starting with a rise at edge 1
    events = [(edge(k), k % 2) for k in range(1, 2 + n)]
    w0, w1 = edge(1) + T / 2, edge(1 + n) + T / 2
    meas = [f".meas tran m_rise trig v(a) val={vdd / 2:.6g} rise=1 targ v(x) val={vdd / 2:.6g} rise=1",
            f".meas tran m_fall trig v(a) val={vdd / 2:.6g} fall=1 targ v(x) val={vdd / 2:.6g} fall=1",
            f".meas tran m_qdd integ i(vdd) from={_ps(w0)} to={_ps(w1)}"]
    deck = char.Deck(f"{CORNER}_kit_delay", CORNER, runner.netlist_file(net), net,
                     {"A": ramp_pwl(0, events, vdd, KIT_EDGE_10_90)},
                     f".tran {_ps(char.TABLE_STEP)} {_ps(w1 + 10e-12)}", meas, CONSTRAINT_LOAD_PF, "X")
    r = runner.run(deck, "kit")
    for k in ("m_rise", "m_fall", "m_qdd"):
        if k not in r:
            raise char.CharError(f"{deck.name}: {k[2:]} not measured ({net.path})")
    return {"delay_rise": r["m_rise"], "delay_fall": r["m_fall"], "energy_toggle": -r["m_qdd"] * vdd / n}


def kit_liberty_value(cell: str, pin: str, related: str, table: str, slew_ns: float, load_pf: float) -> float:
    """Bilinear interpolation in the kit's typical Liberty (ns): our benches checked against it."""
    from .liberty import parse
    text = Kit().stdcell_lib[CORNER].read_text()
    m = re.search(rf"\n  cell \({cell}\) \{{.*?\n  \}}\n", text, re.S)
    if not m:
        raise char.CharError(f"{Kit().stdcell_lib[CORNER]}: no cell {cell}")
    lib = parse("library (kit) {" + m.group(0) + "}")
    cg = lib.find("cell", cell)[0]
    tg = [t for t in cg.find("pin", pin)[0].find("timing") if t.attr("related_pin") == related][0]
    g = tg.find(table)[0]
    idx = {n: [float(x) for x in a[0][0].strip('"').split(",")] for n, a in g.complex if n.startswith("index")}
    vals = [v for v, _, _ in g.values()]
    i1, i2 = idx["index_1"], idx["index_2"]
    grid = [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]

    def span(axis, x):
        for k in range(len(axis) - 1):
            if axis[k] <= x <= axis[k + 1]:
                return k, (x - axis[k]) / (axis[k + 1] - axis[k])
        raise char.CharError(f"{x} outside the kit's index {axis}")
    a, fa = span(i1, slew_ns)
    b, fb = span(i2, load_pf)
    top = grid[a][b] * (1 - fb) + grid[a][b + 1] * fb
    bot = grid[a + 1][b] * (1 - fb) + grid[a + 1][b + 1] * fb
    return top * (1 - fa) + bot * fa


def measure(workers=None) -> dict:
    runner_root = BUILD / "run" / "compare_kit"
    nets = {FLOP: kit_netlists(FLOP), DELAY: kit_netlists(DELAY)}
    with Runner(runner_root, workers) as runner:
        jobs = {}
        for kind in ("schematic", "extracted"):
            jobs[(FLOP, kind)] = lambda kind=kind: flop_figures(nets[FLOP][kind], runner)
            jobs[(DELAY, kind)] = lambda kind=kind: delay_figures(nets[DELAY][kind], runner)
        for c in sine_corners():
            jobs[(FLOP, "sine", c)] = lambda c=c: flop_sine_figures(nets[FLOP]["extracted"], c, runner)
        res = dict(zip(jobs, parallel(jobs.values())))
        cpu = sum(v for k, v in runner.cpu.items() if k.startswith("kit"))
        runs = sum(v for k, v in runner.runs.items() if k.startswith("kit"))
    slew = KIT_EDGE_20_80 * 1e9
    # the CPU time is printed, not kept: a committed view holds only what two builds reproduce
    print(f"kit reference: {runs} ngspice runs, {cpu:.1f} s CPU", flush=True)
    out = {"corner": CORNER, "clock_edge_20_80_s": KIT_EDGE_20_80, "load_pf": CONSTRAINT_LOAD_PF,
           "runs": runs, "cells": {}}
    for cell in (FLOP, DELAY):
        out["cells"][cell] = {"area_um2": kit_area(cell),
                              "netlists": {k: {"path": relpath(n.path), "sha": n.sha} for k, n in nets[cell].items()},
                              "schematic": res[(cell, "schematic")], "extracted": res[(cell, "extracted")]}
    out["cells"][FLOP]["sine"] = {"frequency_hz": sine_frequency(), "netlist": "extracted",
                                   **{c: res[(FLOP, "sine", c)] for c in sine_corners()}}
    out["cells"][FLOP]["kit_liberty"] = {
        "clk_q_rise": kit_liberty_value(FLOP, "Q", "CLK", "cell_rise", slew, CONSTRAINT_LOAD_PF) * 1e-9,
        "clk_q_fall": kit_liberty_value(FLOP, "Q", "CLK", "cell_fall", slew, CONSTRAINT_LOAD_PF) * 1e-9}
    out["cells"][DELAY]["kit_liberty"] = {
        "delay_rise": kit_liberty_value(DELAY, "X", "A", "cell_rise", slew, CONSTRAINT_LOAD_PF) * 1e-9,
        "delay_fall": kit_liberty_value(DELAY, "X", "A", "cell_fall", slew, CONSTRAINT_LOAD_PF) * 1e-9}
    return out


# ---------------------------------------------------------------------------------------------
# Delay gates: the kit's three sg13g2_dlygate4sd*_1 and our delay cells, one bench for all of them
# ---------------------------------------------------------------------------------------------
DELAY_GATES = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")
DELAY_LOAD_PF = CONSTRAINT_LOAD_PF       # 5 fF: a flop's D pin and a short wire
DELAY_EDGE_10_90 = KIT_EDGE_10_90        # 128.8 ps: a point of the kit's slew axis and of our delay cells'


def delay_json(root: Path = None) -> Path:
    return (root or VIEWS / "doc") / "delay_reference.json"


def delay_gate_figures(net, corner: str, runner) -> dict:
    """One bench for every delay gate, ours and the kit's, on their extracted netlists at one corner:
    A toggles once a cycle at the sine's edge times (a linear ramp of DELAY_EDGE_10_90, X loaded with
    DELAY_LOAD_PF); delay A 50% -> X 50% of the first rise and fall; energy per transition = VDD supply
    energy over ENERGY_PATTERN_CYCLES whole cycles / the transitions in them (the load's C V^2 / 2 on
    average included); leakage = VDD x I(VDD) at the DC point of A low and of A high, their mean."""
    vdd = float(spec_corner(corner)["vdd"])
    T, n = sine_period(), ENERGY_PATTERN_CYCLES
    events = [(edge(k), k % 2) for k in range(1, 2 + n)]
    w0, w1 = edge(1) + T / 2, edge(1 + n) + T / 2
    half = vdd / 2
    meas = [f".meas tran m_rise trig v(a) val={half:.6g} rise=1 targ v(x) val={half:.6g} rise=1",
            f".meas tran m_fall trig v(a) val={half:.6g} fall=1 targ v(x) val={half:.6g} fall=1",
            f".meas tran m_qdd integ i(vdd) from={_ps(w0)} to={_ps(w1)}"]
    deck = char.Deck(f"{corner}_delaygate_{net.cell}", corner, runner.netlist_file(net), net,
                     {"A": ramp_pwl(0, events, vdd, DELAY_EDGE_10_90)},
                     f".tran {_ps(char.TABLE_STEP)} {_ps(w1 + 10e-12)}", meas, DELAY_LOAD_PF, "X")
    leak_decks = [char.Deck(f"{corner}_delaygate_leak_A{a}_{net.cell}", corner, runner.netlist_file(net), net,
                            {"A": f"{a * vdd:g}"}, ".dc Vsweep 0 1 1",
                            [".meas dc m_ivdd find i(vdd) at=0", ".meas dc m_vx find v(x) at=0"], 0.0, "X",
                            ["Vsweep sweep 0 0"]) for a in (0, 1)]
    r, *leaks = parallel([lambda d=d: runner.run(d, "kit") for d in [deck] + leak_decks])
    for k in ("m_rise", "m_fall", "m_qdd"):
        if k not in r:
            raise char.CharError(f"{deck.name}: {k[2:]} not measured ({net.path})")
    for a, lr in enumerate(leaks):
        if "m_ivdd" not in lr or abs(lr["m_vx"] - a * vdd) > 0.1 * vdd:
            raise char.CharError(f"{leak_decks[a].name}: X is not at A's level at the DC point ({net.path})")
    return {"delay_rise": r["m_rise"], "delay_fall": r["m_fall"], "energy_transition": -r["m_qdd"] * vdd / n,
            "leakage": sum(-lr["m_ivdd"] * vdd for lr in leaks) / 2}


def our_delay_cells() -> list:
    from .cells import registry
    return [c for c in registry().values() if c.manifest["kind"] == "delay"]


def measure_delay_gates(workers=None) -> dict:
    """The kit's three delay gates and our delay cells, extracted, at every sign-off corner, by
    delay_gate_figures; kit areas from the kit's LEF (ours: the datasheet takes our Liberty's)."""
    from . import pex
    out_dir = BUILD / "run" / "compare_kit" / "pex"
    nets = {}
    for cell in DELAY_GATES:
        path = out_dir / f"{cell}.pex.spice"
        if not path.exists():
            path = pex.extract_kit_cell(cell, out_dir)
        nets[cell] = load_netlist(path, cell, "kit-extracted")
    for c in our_delay_cells():
        nets[c.name] = char.netlist_for(c, "extracted")
    with Runner(BUILD / "run" / "compare_kit", workers) as runner:
        jobs = {(cell, c): (lambda cell=cell, c=c: delay_gate_figures(nets[cell], c, runner))
                for cell in nets for c in sine_corners()}
        res = dict(zip(jobs, parallel(jobs.values())))
        cpu = sum(v for k, v in runner.cpu.items() if k.startswith("kit"))
        runs = sum(v for k, v in runner.runs.items() if k.startswith("kit"))
    print(f"delay gates: {runs} ngspice runs, {cpu:.1f} s CPU", flush=True)
    out = {"corners": sine_corners(), "frequency_hz": sine_frequency(), "load_pf": DELAY_LOAD_PF,
           "input_edge_10_90_s": DELAY_EDGE_10_90, "cells": {}}
    for cell, n in nets.items():
        ours = not cell.startswith("sg13g2_")
        entry = {"source": "ours" if ours else "kit",
                 "netlist": {"kind": n.kind, "path": relpath(n.path), "sha": n.sha},
                 **{c: res[(cell, c)] for c in sine_corners()}}
        if not ours:
            entry["area_um2"] = kit_area(cell)
            entry["kit_liberty"] = {
                "delay_rise": kit_liberty_value(cell, "X", "A", "cell_rise", KIT_EDGE_20_80 * 1e9, DELAY_LOAD_PF) * 1e-9,
                "delay_fall": kit_liberty_value(cell, "X", "A", "cell_fall", KIT_EDGE_20_80 * 1e9, DELAY_LOAD_PF) * 1e-9}
        out["cells"][cell] = entry
    return out


def build_delay_gates(update=False, workers=None) -> list:
    from .liberty import write_atomic
    text = json.dumps(measure_delay_gates(workers), indent=1, sort_keys=True)
    written = [delay_json(BUILD / "doc")]
    write_atomic(written[0], text)
    if update:
        write_atomic(delay_json(), text)
        written.append(delay_json())
    return written


def build(update=False, workers=None) -> list:
    from .liberty import write_atomic
    data = measure(workers)
    text = json.dumps(data, indent=1, sort_keys=True)
    written = [kit_json(BUILD / "doc")]
    write_atomic(written[0], text)
    if update:
        write_atomic(kit_json(), text)
        written.append(kit_json())
    return written


def main(argv=None) -> int:
    from .cli import ArgumentParser
    ap = ArgumentParser(prog="python -m ivrclk.compare_kit", description=__doc__.splitlines()[0])
    ap.add_argument("--update", action="store_true")
    ap.add_argument("--delay-gates", action="store_true",
                    help="measure only the delay gates (the kit's sg13g2_dlygate4sd*_1 and our delay cells) into "
                         "delay_reference.json")
    ap.add_argument("--jobs", "--workers", type=int, default=None,
                    help="ngspice processes at once (make's JOBS); default: the CPUs this process may use")
    a = ap.parse_args(argv)
    spice.set_job_limit(a.jobs)
    try:
        written = build_delay_gates(a.update, a.jobs) if a.delay_gates else build(a.update, a.jobs)
    except (char.CharError, char.cdl.NetlistError, char.spice.SpiceError, RuntimeError) as e:
        print(f"compare_kit: {e}", file=sys.stderr)
        return 1
    for p in written:
        print(f"wrote {relpath(p)}")
    return 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
