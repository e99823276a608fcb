"""The routed block: a shift chain of every cell of ours (our flops, our delay cells between them) placed
and routed by ORFS on ihp-sg13g2, then checked directly: the routed netlist instantiates every cell of
the registry, the sine net carries nothing but flop clock pins, the merged GDS is DRC clean with the
kit's deck, and it matches its CDL in the kit's LVS.

    .venv/bin/python -m ivrclk.block            # whole flow into build/block, summary on stdout

Every number of the SDC and of the per-corner RC comes from spec.yaml (ivrclk.spec); the flow's
fixed choices are in flow/block/config.mk and its hooks."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import BUILD, ROOT
from . import cells as cells_mod
from . import sta
from .kit import Kit, python_exe
from .spec import SPEC_FILE, sine_edge_10_90, sine_period, spec, signoff_corners, corners as spec_corners

FLOW_DIR = ROOT / "flow" / "block"
CONFIG_MK = FLOW_DIR / "config.mk"
SDC_TEMPLATE = FLOW_DIR / "constraint.sdc.in"
BLOCK_DIR = BUILD / "block"                 # ORFS work home: results/ logs/ reports/ objects/
INPUTS_DIR = BLOCK_DIR / "inputs"           # what ivrclk.block writes for ORFS
CHECK_DIR = BLOCK_DIR / "checks"            # clock-net check, DRC, LVS, STA run folders
PLATFORM = "ihp-sg13g2"
MAX_DELAYS_PER_STAGE = 6                    # hold planning gives up past this count
FLOW_CORES = 2
TIGHT_TMPDIR = "/tmp"                       # Yosys's abc hangs with a long TMPDIR and no TERM


class BlockError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------
# the cells the chain is built from
# --------------------------------------------------------------------------------------------
class CellViews:
    """The files a cell of ours brings to the block (lef, gds, cdl, libs of the dataclass below)."""

    def views(self) -> list:
        return [p for p in [self.lef, self.gds, self.cdl, *self.libs.values()] if p is not None]

    def missing_views(self) -> list:
        return [p for p in self.views() if not Path(p).exists()]


@dataclass(frozen=True)
class Flop(CellViews):
    """One of our flops as the block needs it: pin roles and its files (never a kit cell: the
    block signs off our library)."""
    name: str
    clock: str
    data: str
    enable: str
    q: str
    lef: Path = None
    gds: Path = None
    cdl: Path = None
    libs: dict = field(default_factory=dict)    # spec corner -> Liberty (the late view)
    early_libs: dict = field(default_factory=dict)    # spec corner -> its early (min) view

    def views(self) -> list:
        return super().views() + list(self.early_libs.values())

    def sta_entries(self, corner: str) -> list:
        """OpenSTA reads the late view for max and the early view for min analysis."""
        return [(self.libs[corner], "max"), (self.early_libs[corner], "min")]


def cell_flop(cell) -> Flop:
    """One of our flops from the cell registry, with its committed and built views."""
    pins = {p["name"]: p for p in cell.manifest["pins"]}
    clocks = [n for n, p in pins.items() if p["use"] == "clock"]
    outputs = [n for n, p in pins.items() if p["direction"] == "output"]
    for need in ("D", "EN"):
        if need not in pins:
            raise BlockError(f"{cell.dir}/manifest.yaml: flop {cell.name} has no pin {need}")
    if len(clocks) != 1 or len(outputs) != 1:
        raise BlockError(f"{cell.dir}/manifest.yaml: flop {cell.name} needs one clock and one output pin")
    libs = {c["name"]: cell.liberty(c["name"]) for c in spec_corners()}
    early = {c["name"]: cell.liberty(c["name"], early=True) for c in spec_corners()}
    return Flop(cell.name, clock=clocks[0], data="D", enable="EN", q=outputs[0],
                lef=cell.lef, gds=cell.gds, cdl=cell.cdl_path, libs=libs, early_libs=early)


@dataclass(frozen=True)
class DelayCell(CellViews):
    """One of our delay cells as the block needs it: its signal input and output, and its files."""
    name: str
    a: str
    x: str
    lef: Path = None
    gds: Path = None
    cdl: Path = None
    libs: dict = field(default_factory=dict)    # spec corner -> Liberty

    def sta_entries(self, corner: str) -> list:
        return [self.libs[corner]]


def cell_delay(cell) -> DelayCell:
    """One of our delay cells from the cell registry, with its committed and built views."""
    ins = [p["name"] for p in cell.manifest["pins"] if p["direction"] == "input"]
    outs = [p["name"] for p in cell.manifest["pins"] if p["direction"] == "output"]
    if len(ins) != 1 or len(outs) != 1:
        raise BlockError(f"{cell.dir}/manifest.yaml: delay cell {cell.name} needs one input and one output pin "
                         f"for the block's chain (inputs {ins}, outputs {outs})")
    return DelayCell(cell.name, ins[0], outs[0], lef=cell.lef, gds=cell.gds, cdl=cell.cdl_path,
                     libs={c["name"]: cell.liberty(c["name"]) for c in spec_corners()})


@dataclass(frozen=True)
class BlockCells:
    """The cells of ours the block is built from (spec.yaml block.flops and block.delay_cells): every
    cell of the registry, so that the routed block signs off the whole library.  delays[0] is the
    hold-fix cell the planner adds where hold fails."""
    flops: tuple
    delays: tuple

    @property
    def all(self) -> tuple:
        return self.flops + self.delays

    @property
    def hold_fix(self) -> DelayCell:
        return self.delays[0]

    def missing_views(self) -> list:
        return [p for c in self.all for p in c.missing_views()]


_BLOCK_KINDS = {"flops": ("flop", cell_flop), "delay_cells": ("delay", cell_delay)}


def block_cells(check_views: bool = True) -> BlockCells:
    """spec.yaml block.flops and block.delay_cells, each a list of registry cells of that kind, that
    together name every cell of the registry: a cell left out would never be placed, routed or checked
    in a block, so it is refused by name.  check_views: every cell's LEF, GDS, CDL and Liberty exist."""
    b, chosen = block_spec(), {}
    for key, (kind, make) in _BLOCK_KINDS.items():
        names = b.get(key)
        if not names or not isinstance(names, list):
            raise BlockError(f"{SPEC_FILE}: block.{key} names no cell (a list of {kind} cells of ours)")
        if len(set(names)) != len(names):
            raise BlockError(f"{SPEC_FILE}: block.{key} names a cell twice: {names}")
        chosen[key] = []
        for name in names:
            try:
                cell = cells_mod.cell(name)
            except KeyError as e:
                raise BlockError(f"{SPEC_FILE}: block.{key}: {e}") from None
            if cell.manifest["kind"] != kind:
                raise BlockError(f"{SPEC_FILE}: block.{key}: {name} is a {cell.manifest['kind']}, not a {kind} cell")
            chosen[key].append(make(cell))
    used = {c.name for cs in chosen.values() for c in cs}
    left_out = [n for n in cells_mod.registry() if n not in used]
    if left_out:
        raise BlockError(f"{SPEC_FILE}: block.flops and block.delay_cells leave out {', '.join(left_out)}: "
                         "the routed block must use every cell of the library")
    n = int(b["stages"])
    if n < len(chosen["flops"]) or n - 1 < len(chosen["delay_cells"]):
        raise BlockError(f"{SPEC_FILE}: block.stages {n} cannot hold {len(chosen['flops'])} flops and "
                         f"{len(chosen['delay_cells'])} delay cells between them")
    cells = BlockCells(tuple(chosen["flops"]), tuple(chosen["delay_cells"]))
    if check_views and cells.missing_views():
        raise BlockError("missing views " + ", ".join(map(str, cells.missing_views())) + " (make goldens)")
    return cells


@dataclass(frozen=True)
class Stage:
    """Stage i of the chain: its flop and the delay cells in front of its D, in signal order."""
    flop: Flop
    delays: tuple


def chain(cells: BlockCells, extra: list = None) -> list:
    """The stages: stage i's flop is flops[(i-1) % len]; in front of every stage but the first sits
    one delay cell, the delay cells taken in turn, so every cell of ours is in the chain by
    construction; extra[i-1] hold-fix cells (the hold planner's) follow it."""
    n = int(block_spec()["stages"])
    extra = list(extra or [0] * n)
    if len(extra) != n or any(d < 0 for d in extra):
        raise BlockError(f"hold-fix counts {extra}: need {n} counts >= 0")
    out = []
    for i in range(1, n + 1):
        base = () if i == 1 else (cells.delays[(i - 2) % len(cells.delays)],)
        out.append(Stage(cells.flops[(i - 1) % len(cells.flops)], base + (cells.hold_fix,) * extra[i - 1]))
    return out


def instance_masters(netlist: str) -> dict:
    """{instance: master} of a gate-level Verilog netlist (`master inst (` at a line's start)."""
    return {inst: m for m, inst in re.findall(r"^\s*(\w+)\s+(\S+)\s*\(", netlist, re.M) if m != "module"}


def cells_missing(netlist: str, names) -> list:
    """The names no instance of the netlist has as its master."""
    used = set(instance_masters(netlist).values())
    return [n for n in names if n not in used]



# --------------------------------------------------------------------------------------------
# inputs generated from spec.yaml
# --------------------------------------------------------------------------------------------
def block_spec() -> dict:
    b = spec().get("block")
    if not b:
        raise BlockError(f"{SPEC_FILE}: no block section")
    return b


def clock_period_ns() -> float:
    """spec block.clock_period_ns, which must equal 1 / sine.frequency_hz."""
    p = float(block_spec()["clock_period_ns"])
    if not math.isclose(p, sine_period() * 1e9, rel_tol=1e-9):
        raise BlockError(f"{SPEC_FILE}: block.clock_period_ns {p} differs from 1/sine.frequency_hz "
                         f"= {sine_period() * 1e9:.9g} ns")
    return p


def sdc_values() -> dict:
    """The numbers the SDC carries, in the Liberty units (ns, pF), straight from spec.yaml."""
    b = block_spec()
    early, late = ordered_derate(b["derate"])
    return {
        "block_name": b["name"],
        "clock_port": b["clock_port"],
        "clock_period_ns": clock_period_ns(),
        "clock_transition_ns": sine_edge_10_90() * 1e9,
        "input_delay_ns": float(b["input_delay_ns"]),
        "output_delay_ns": float(b["output_delay_ns"]),
        "max_transition_ns": float(b["max_transition_ns"]),
        "max_capacitance_pf": float(b["max_capacitance_pf"]),
        "max_fanout": int(b["max_fanout"]),
        "derate_early": early,
        "derate_late": late,
    }


def ordered_derate(derate: dict) -> tuple:
    """spec block.derate as (early, late), refused unless 0 < early <= 1 <= late (early == late == 1 is no
    derate).  The SDC is generated from the spec, so the SDC-against-spec comparison cannot see a swap."""
    early, late = float(derate["early"]), float(derate["late"])
    if not 0.0 < early <= 1.0 <= late:
        raise BlockError(f"{SPEC_FILE}: block.derate early {early}, late {late}: needs 0 < early <= 1 <= late; "
                         f"an early derate above 1 (or above the late one) and a late one below 1 turn the min "
                         f"(hold) analysis into a max one and the max (setup) one into a min one: both slacks "
                         f"optimistic")
    return early, late


def _num(v) -> str:
    return str(v) if isinstance(v, (int, str)) else format(v, ".9g")


def sdc_text(values: dict = None) -> str:
    values = values or sdc_values()
    return Template(SDC_TEMPLATE.read_text()).substitute({k: _num(v) for k, v in values.items()})


SPEC_REL_TOL = 1e-6     # generated numbers carry 9 significant digits; a spec change moves them more


def read_sdc_values(text: str) -> dict:
    """The numbers of a generated SDC, keyed like sdc_values(), read back from its commands."""
    pats = {
        "clock_period_ns": r"^set clk_period (\S+)",
        "clock_transition_ns": r"^set_clock_transition (\S+)",
        "clock_input_transition_ns": r"^set_input_transition (\S+) \[get_ports",
        "input_delay_ns": r"^set_input_delay (\S+)",
        "output_delay_ns": r"^set_output_delay (\S+)",
        "max_transition_ns": r"^set_max_transition (\S+)",
        "max_capacitance_pf": r"^set_max_capacitance (\S+)",
        "max_fanout": r"^set_max_fanout (\S+)",
        "derate_early": r"^set_timing_derate -early (\S+)",
        "derate_late": r"^set_timing_derate -late (\S+)",
    }
    out = {}
    for k, p in pats.items():
        found = re.findall(p, text, re.M)
        if len(found) != 1:
            raise BlockError(f"generated SDC: {len(found)} lines for {k} (expected 1)")
        out[k] = float(found[0])
    m = re.search(r"^create_clock -name \S+ -period \$clk_period \[get_ports (\S+)\]", text, re.M)
    if not m:
        raise BlockError("generated SDC: no create_clock on the clock_period variable")
    out["clock_port"] = m.group(1)
    return out


def mismatches(found: dict, expected: dict, rel_tol: float = SPEC_REL_TOL) -> list:
    """Every key whose found value differs from the expected one by more than rel_tol (numbers)
    or at all (names); a key missing on either side is a mismatch."""
    out = []
    for k in sorted(set(found) | set(expected)):
        if k not in found or k not in expected:
            out.append(f"{k}: {'missing in generated' if k not in found else 'not expected'}")
            continue
        f, e = found[k], expected[k]
        if isinstance(e, str) or isinstance(f, str):
            if f != e:
                out.append(f"{k}: generated {f!r}, spec {e!r}")
        elif not math.isclose(float(f), float(e), rel_tol=rel_tol, abs_tol=0.0):
            out.append(f"{k}: generated {f}, spec {e}")
    return out


_RC_LINE = re.compile(r"^\s*(set_layer_rc|set_wire_rc)\s+(.*?)\s*$")


def platform_rc(path: Path = None) -> list:
    """The platform setRC.tcl as [(command, {option: value or None})], options in file order."""
    path = path or Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM / "setRC.tcl"
    try:
        text = path.read_text()
    except OSError as e:
        raise BlockError(f"{path}: cannot read the platform RC ({e.strerror})") from e
    out = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0]
        m = _RC_LINE.match(line)
        if not m:
            if line.strip():
                raise BlockError(f"{path}:{no}: not a set_layer_rc/set_wire_rc line: {raw.strip()!r}")
            continue
        words, opts, i = m.group(2).split(), {}, 0
        while i < len(words):
            w = words[i]
            if not w.startswith("-"):
                raise BlockError(f"{path}:{no}: cannot read {w!r}")
            if w in ("-resistance", "-capacitance", "-layer", "-via", "-corner"):
                opts[w] = words[i + 1]
                i += 2
            else:
                opts[w] = None
                i += 1
        if "-corner" in opts:
            raise BlockError(f"{path}:{no}: already per corner")
        out.append((m.group(1), opts))
    if not out:
        raise BlockError(f"{path}: no RC lines")
    return out


RC_SLOW_TO_FAST = ("slow", "typ", "fast")      # the platform's ORFS corner names


def corner_rc() -> dict:
    """ORFS corner name -> RC scale, checked against the spec corners' ORFS names."""
    b = block_spec()
    rc = {k: float(v) for k, v in b["corner_rc"].items()}
    orfs = [c["orfs"] for c in spec_corners()]
    if sorted(rc) != sorted(orfs) or any(c["rc"] not in rc for c in spec_corners()):
        raise BlockError(f"{SPEC_FILE}: block.corner_rc {sorted(rc)} must name the corners' ORFS/rc names {orfs}")
    ranked = [(name, rc[name]) for name in RC_SLOW_TO_FAST if name in rc]
    for (slower, s), (faster, f) in zip(ranked, ranked[1:]):
        # less RC at a slower corner than at a faster one makes both the setup and the hold analysis optimistic
        if s < f:
            raise BlockError(f"{SPEC_FILE}: block.corner_rc {slower} {s} is below {faster} {f}: the scales "
                             f"must run slow >= typ >= fast")
    return rc


def layer_rc_text() -> str:
    lines = ["# Per-corner RC for ORFS (LAYER_PARASITICS_FILE).  Generated by ivrclk.block: the platform",
             "# setRC.tcl values times spec.yaml block.corner_rc[corner]; edit spec.yaml, never this file."]
    for corner, scale in corner_rc().items():
        lines.append(f"# corner {corner}: scale {_num(scale)}")
        for cmd, opts in platform_rc():
            words = [cmd]
            for k, v in opts.items():
                if k in ("-resistance", "-capacitance"):
                    v = _num(float(v) * scale)
                words += [k] if v is None else [k, v]
            words += ["-corner", corner]
            lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def read_layer_rc(text: str) -> dict:
    """A generated LAYER_PARASITICS_FILE back as {(command, key, corner, 'r'|'c'): value}."""
    out = {}
    for no, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        opts, i = {}, 1
        while i < len(words):
            if words[i] in ("-resistance", "-capacitance", "-layer", "-via", "-corner"):
                opts[words[i]] = words[i + 1]
                i += 2
            else:
                opts[words[i]] = None
                i += 1
        if "-corner" not in opts:
            raise BlockError(f"layer RC line {no}: no -corner: {line!r}")
        key = opts.get("-layer") or opts.get("-via") or " ".join(k for k, v in opts.items() if v is None)
        for opt, tag in (("-resistance", "r"), ("-capacitance", "c")):
            if opt in opts:
                out[(words[0], key, opts["-corner"], tag)] = float(opts[opt])
    return out


def port_names() -> dict:
    b = block_spec()
    n = int(b["stages"])
    return {"clock": b["clock_port"], "enable": "EN", "data": "D0", "q": f"Q{n}"}


def netlist_text(cells: BlockCells, extra: list = None) -> str:
    """The chain (chain(cells, extra)) as gate-level Verilog: D0 -> stage1.D, stage i's Q through the
    delay cells in front of stage i+1 to its D, the last Q -> output; every CLK on the clock port,
    every enable on EN.  The delay cells in front of stage i are dly<i>_<k>, k = 1, 2, ..."""
    stages = chain(cells, extra)
    ports = port_names()
    top = block_spec()["name"]
    body, wires = [], []
    prev = ports["data"]
    for i, st in enumerate(stages, 1):
        for k, dly in enumerate(st.delays, 1):
            out = f"d{i}_{k}"
            wires.append(out)
            body.append(f"  {dly.name} dly{i}_{k} (.{dly.a}({prev}), .{dly.x}({out}));")
            prev = out
        f = st.flop
        q = ports["q"] if i == len(stages) else f"q{i}"
        if i != len(stages):
            wires.append(q)
        body.append(f"  {f.name} stage{i} (.{f.clock}({ports['clock']}), .{f.enable}({ports['enable']}), "
                    f".{f.data}({prev}), .{f.q}({q}));")
        prev = q
    names = ", ".join(c.name for c in cells.all)
    head = [f"// {top}: {len(stages)}-stage shift chain on the sine clock {ports['clock']} of {names}.",
            "// Generated by ivrclk.block from spec.yaml; hand-instantiated cells, no synthesis.",
            f"module {top} ({ports['clock']}, {ports['enable']}, {ports['data']}, {ports['q']});",
            f"  input {ports['clock']};", f"  input {ports['enable']};", f"  input {ports['data']};",
            f"  output {ports['q']};"]
    head += [f"  wire {w};" for w in wires]
    return "\n".join(head + body + ["endmodule"]) + "\n"


def generated_mk(cells: BlockCells) -> str:
    b = block_spec()
    cs = spec_corners()
    lines = ["# Generated by ivrclk.block from spec.yaml and the registry's cells; edit those, never this file.",
             f"export DESIGN_NAME = {b['name']}",
             f"export OR_SEED = {int(b['seed'])}",
             f"export CORNERS = {' '.join(c['orfs'] for c in cs)}",
             f"export BLOCK_CLOCK_NET = {b['clock_port']}",
             f"export BLOCK_DELAY_CELLS = {' '.join(d.name for d in cells.delays)}",
             f"export ADDITIONAL_LEFS = {' '.join(str(c.lef) for c in cells.all)}",
             f"export ADDITIONAL_GDS = {' '.join(str(c.gds) for c in cells.all)}"]
    for c in cs:
        lines.append(f"export ADDITIONAL_{c['orfs'].upper()}_LIBS = "
                     + " ".join(str(cell.libs[c['name']]) for cell in cells.all))
    # hand-instantiated only: nothing else may map to them
    lines.append(f"export DONT_USE_CELLS += {' '.join(c.name for c in cells.all)}")
    return "\n".join(lines) + "\n"


def _write(path: Path, text: str):
    """Write through a temp file so a failed run never leaves half a file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def write_inputs(cells: BlockCells, extra: list, inputs_dir: Path = INPUTS_DIR) -> dict:
    files = {"netlist": inputs_dir / "netlist.v", "sdc": inputs_dir / "constraint.sdc",
             "layer_rc": inputs_dir / "layer_rc.tcl", "mk": inputs_dir / "generated.mk"}
    _write(files["netlist"], netlist_text(cells, extra))
    _write(files["sdc"], sdc_text())
    _write(files["layer_rc"], layer_rc_text())
    _write(files["mk"], generated_mk(cells))
    return files


# --------------------------------------------------------------------------------------------
# timing: hold delays before the flow, setup/hold on the routed result
# --------------------------------------------------------------------------------------------
def sta_libs(cells: BlockCells, corners=None) -> dict:
    """spec corner -> [kit Liberty, then each of our cells' Liberty entries: a flop's late view for max
    and its early view for min analysis (sta.read_liberty_line)] for OpenSTA."""
    kit = Kit()
    return {c["name"]: [kit.stdcell_lib[c["name"]]] + [e for cell in cells.all for e in cell.sta_entries(c["name"])]
            for c in corners or signoff_corners()}


def plan_delays(cells: BlockCells, run_dir: Path = None, extra_sdc: str = "") -> list:
    """Hold-fix cells per stage, on top of the chain's own delay cells, so that every flop D meets
    hold at every sign-off corner: STA on the unplaced chain, one more hold-fix cell where hold fails,
    until none fails.  Gives up (BlockError) past MAX_DELAYS_PER_STAGE in front of one flop.
    extra_sdc is appended to the spec SDC (tests use it to tighten hold)."""
    run_dir = Path(run_dir or CHECK_DIR / "hold_plan")
    n = int(block_spec()["stages"])
    top = block_spec()["name"]
    extra = [0] * n
    sdc = run_dir / "constraint.sdc"
    _write(sdc, sdc_text() + extra_sdc)
    for attempt in range(n * MAX_DELAYS_PER_STAGE + 1):
        net = run_dir / "netlist.v"
        _write(net, netlist_text(cells, extra))
        t = sta.check_timing(net, top, sdc, sta_libs(cells), run_dir, name=f"hold_{attempt}")
        stages = chain(cells, extra)
        failing = set()
        for (corner, kind), by_end in t.slacks.items():
            for end, s in by_end.items():
                m = re.fullmatch(r"stage(\d+)/(\w+)", end)
                if kind == "min" and s < 0 and m and m.group(2) == stages[int(m.group(1)) - 1].flop.data:
                    failing.add(int(m.group(1)))
        if not failing:
            return extra
        for i in failing:
            extra[i - 1] += 1
            if extra[i - 1] > MAX_DELAYS_PER_STAGE:
                raise BlockError(f"{t.log}: hold at stage{i} still fails with "
                                 f"{MAX_DELAYS_PER_STAGE} x {cells.hold_fix.name} added in front of it")
    raise BlockError(f"{run_dir}: hold planning did not converge")


# --------------------------------------------------------------------------------------------
# the ORFS run
# --------------------------------------------------------------------------------------------
def results_dir(block_dir: Path = BLOCK_DIR) -> Path:
    return block_dir / "results" / PLATFORM / block_spec()["name"] / "base"


def flow_env() -> dict:
    e = dict(os.environ)
    if "FLOW_HOME" not in e:
        raise BlockError("FLOW_HOME is not set: cannot find OpenROAD-flow-scripts")
    e["TMPDIR"] = TIGHT_TMPDIR
    e["TERM"] = e.get("TERM") or "dumb"
    e["PDK_ROOT"] = str(Kit().dir.parent)
    e.pop("PDK", None)       # $PDK names another kit on this machine; ORFS goes by PLATFORM
    return e


def run_orfs(cells: BlockCells, extra: list, block_dir: Path = BLOCK_DIR, cores: int = FLOW_CORES) -> Path:
    """Clean run of the whole ORFS flow in block_dir; returns the results folder.
    Raises BlockError naming the log on failure."""
    missing = cells.missing_views()
    if missing:
        raise BlockError("the block's cells: missing views " + ", ".join(map(str, missing)))
    for sub in ("results", "logs", "reports", "objects"):
        shutil.rmtree(block_dir / sub, ignore_errors=True)
    inputs = write_inputs(cells, extra, block_dir / "inputs")
    env = flow_env()
    cmd = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG_MK}",
           f"BLOCK_INPUTS={inputs['mk'].parent}", f"NUM_CORES={cores}", f"WORK_HOME={block_dir}", "finish"]
    log = block_dir / "flow.log"
    with open(log, "w") as fh:
        fh.write(" ".join(cmd) + "\n")
        fh.flush()
        r = subprocess.run(cmd, cwd=block_dir, env=env, stdout=fh, stderr=subprocess.STDOUT)
    res = results_dir(block_dir)
    if r.returncode != 0:
        tail = "\n".join(log.read_text().strip().splitlines()[-15:])
        raise BlockError(f"{log}: ORFS failed (exit {r.returncode}):\n{tail}")
    for f in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        if not (res / f).exists():
            raise BlockError(f"{log}: ORFS finished without {res / f}")
    return res


# --------------------------------------------------------------------------------------------
# checks on the routed result
# --------------------------------------------------------------------------------------------
def run_openroad(script: str, run_dir: Path, name: str) -> str:
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / f"{name}.tcl"
    path.write_text(script)
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", path.name], cwd=run_dir,
                       capture_output=True, text=True, env=flow_env())
    out = r.stdout + r.stderr
    (run_dir / f"{name}.log").write_text(out)
    if r.returncode != 0 or re.search(r"^\[?ERROR|^Error", out, re.M):
        tail = "\n".join(out.strip().splitlines()[-10:])
        raise BlockError(f"{path}: openroad failed (exit {r.returncode}):\n{tail}")
    return out


def _liberty_reads(cells: BlockCells, corner: str = "tt") -> list:
    """The late views only: the clock-net check asks Liberty what a pin is, not how fast."""
    return [f"read_liberty {{{sta.lib_path(lib)}}}" for lib in sta_libs(cells, [{"name": corner}])[corner]
            if not (isinstance(lib, tuple) and lib[1] == "min")]


CLOCK_NET_TCL = r"""
# Report every terminal on the sine net, with what Liberty says of each pin and cell.
read_db {%(odb)s}
set block [ord::get_db_block]
set net [$block findNet {%(net)s}]
if { $net == "NULL" } {
  puts "CLOCKNET missing"
} else {
  puts "CLOCKNET dont_touch [$net isDoNotTouch]"
  foreach bt [$net getBTerms] {
    puts "BTERM [$bt getName] [$bt getIoType]"
  }
  foreach it [$net getITerms] {
    set inst [$it getInst]
    set master [[$inst getMaster] getName]
    set mterm [[$it getMTerm] getName]
    set pin [get_pins -quiet "[$inst getName]/$mterm"]
    set libcell [lindex [get_lib_cells -quiet -of_objects [get_cells -quiet [$inst getName]]] 0]
    set regclk [expr { $pin == "" ? 0 : [get_property $pin is_register_clock] }]
    set isbuf [expr { $libcell == "" ? 0 : [get_property $libcell is_buffer] }]
    set isinv [expr { $libcell == "" ? 0 : [get_property $libcell is_inverter] }]
    puts "ITERM [$inst getName] $master $mterm [$it getIoType] regclk=$regclk buffer=$isbuf inverter=$isinv"
  }
}
"""


@dataclass
class ClockNetReport:
    problems: list
    terms: list
    log: Path

    @property
    def ok(self) -> bool:
        return not self.problems


def check_clock_net(odb: Path, cells: BlockCells, run_dir: Path = None, name: str = "clock_net") -> ClockNetReport:
    """On the final .odb: the clock net exists and is dont_touch, its only port is the clock port,
    and every instance terminal on it is a register clock pin (Liberty is_register_clock, or our
    flops' clock pin) - one per stage, no buffer, no inverter, nothing else."""
    run_dir = Path(run_dir or CHECK_DIR / "clock_net")
    odb = Path(odb)
    if not odb.exists():
        raise BlockError(f"{odb}: no routed database to check")
    clock = block_spec()["clock_port"]
    stages = int(block_spec()["stages"])
    script = "\n".join(_liberty_reads(cells)) + CLOCK_NET_TCL % {"odb": odb, "net": clock}
    out = run_openroad(script, run_dir, name)
    log = run_dir / f"{name}.log"
    problems, terms = [], []
    if re.search(r"^CLOCKNET missing", out, re.M):
        return ClockNetReport([f"{odb}: no net {clock}"], [], log)
    m = re.search(r"^CLOCKNET dont_touch (\d)", out, re.M)
    if not m:
        raise BlockError(f"{log}: clock-net report unreadable")
    if m.group(1) != "1":
        problems.append(f"net {clock} is not dont_touch")
    bterms = re.findall(r"^BTERM (\S+) (\S+)", out, re.M)
    if [b[0] for b in bterms] != [clock]:
        problems.append(f"net {clock} ports {[b[0] for b in bterms]}, expected only {clock}")
    clocked, flop_clocks = 0, {(f.name, f.clock) for f in cells.flops}
    for inst, master, mterm, io, reg, buf, inv in re.findall(
            r"^ITERM (\S+) (\S+) (\S+) (\S+) regclk=(\d) buffer=(\d) inverter=(\d)", out, re.M):
        terms.append((inst, master, mterm))
        is_flop_clock = (reg == "1" or (master, mterm) in flop_clocks) and io == "INPUT"
        if buf == "1" or inv == "1" or not is_flop_clock:
            kind = "buffer" if buf == "1" else "inverter" if inv == "1" else "not a register clock pin"
            problems.append(f"{inst} ({master}/{mterm}) on net {clock}: {kind}")
        else:
            clocked += 1
    if clocked != stages:
        problems.append(f"net {clock} reaches {clocked} register clock pins, expected {stages}")
    return ClockNetReport(problems, terms, log)


DAMAGE_TCL = r"""
# Damage for the clock-net check, on a copy of the routed database.
read_db {%(odb)s}
set block [ord::get_db_block]
set net [$block findNet {%(net)s}]
set keep [$net isDoNotTouch]
$net setDoNotTouch 0
if { {%(buffer)s} != {} } {
  # a kit buffer in front of one flop's clock pin
  set it [$block findITerm {%(victim)s}]
  set buf [odb::dbInst_create $block [[ord::get_db] findMaster {%(buffer)s}] damage_clkbuf]
  set mid [odb::dbNet_create $block damage_clk_buffered]
  $it disconnect
  $it connect $mid
  [$buf findITerm X] connect $mid
  [$buf findITerm A] connect $net
}
$net setDoNotTouch [expr { %(clear)s ? 0 : $keep }]
write_db {%(out)s}
"""


def damage_clock_net(odb: Path, out: Path, cells: BlockCells, buffer: str = "sg13g2_buf_1", stage: int = 2,
                     clear_dont_touch: bool = False) -> Path:
    """A copy of the routed database with a kit buffer inserted on the clock net in front of one
    flop (buffer=None: none), and/or the net's dont_touch flag cleared."""
    run_dir = Path(out).parent
    victim = f"stage{stage}/{chain(cells)[stage - 1].flop.clock}"
    script = DAMAGE_TCL % {"odb": odb, "net": block_spec()["clock_port"], "victim": victim,
                           "buffer": buffer or "", "out": out, "clear": int(clear_dont_touch)}
    run_openroad(script, run_dir, Path(out).stem)
    return Path(out)


def write_lvs_netlist(odb: Path, cells: BlockCells, run_dir: Path = None) -> Path:
    """openroad write_cdl of the routed block (fillers included), then the cell CDLs appended:
    the kit's and each of ours."""
    run_dir = Path(run_dir or CHECK_DIR / "lvs")
    kit = Kit()
    masters = [kit.stdcell_cdl] + [c.cdl for c in cells.all]
    block_cdl = run_dir / "block.cdl"
    script = (f"read_db {{{odb}}}\n"
              f"write_cdl -include_fillers -masters {{{' '.join(map(str, masters))}}} {{{block_cdl}}}\n")
    run_openroad(script, run_dir, "write_cdl")
    if not block_cdl.exists():
        raise BlockError(f"{run_dir / 'write_cdl.log'}: write_cdl wrote no {block_cdl}")
    text = block_cdl.read_text()
    for m in masters:
        text += f"\n* ---- {m}\n" + Path(m).read_text()
    full = run_dir / "block_all.cdl"
    _write(full, text)
    return full


@dataclass
class SignoffResult:
    ok: bool
    summary: str
    report: Path
    counts: dict = field(default_factory=dict)


def drc_counts(lyrdb: Path) -> dict:
    """{rule category: item count} from a KLayout report database."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    try:
        db.load(str(lyrdb))
    except Exception as e:  # klayout raises RuntimeError with its own text
        raise BlockError(f"{lyrdb}: cannot read ({e})") from e
    names = {}

    def walk(cats):
        for c in cats:
            names[c.rdb_id()] = c.path()
            walk(c.each_sub_category())
    walk(db.each_category())
    counts = {}
    for item in db.each_item():
        n = names.get(item.category_id(), str(item.category_id())).strip("'")
        counts[n] = counts.get(n, 0) + 1
    return counts


def drc_rules_checked(lyrdb: Path) -> int:
    """How many rule categories the report lists (0: no deck ran)."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    return sum(1 for _ in db.each_category())


def run_drc(gds: Path, run_dir: Path = None, topcell: str = None, tables: list = ()) -> SignoffResult:
    """The kit's run_drc.py without density (a block this small fails every global density rule),
    main and extra decks, in 2 parts of 1 thread each.  tables limits the run to some rule tables
    (tests of the gate itself; sign-off runs them all)."""
    run_dir = Path(run_dir or CHECK_DIR / "drc")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    kit = Kit()
    top = topcell or block_spec()["name"]
    cmd = [python_exe(), str(kit.run_drc), f"--path={gds}", f"--topcell={top}", "--no_density",
           f"--mp={FLOW_CORES}", "--density_thr=1", f"--run_dir={run_dir}"] + [f"--table={t}" for t in tables]
    r = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True)
    (run_dir / "run_drc.log").write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise BlockError(f"{run_dir / 'run_drc.log'}: run_drc.py (exit {r.returncode}) wrote no .lyrdb")
    counts = {}
    for db in dbs if not dbs[0].name.endswith("_full.lyrdb") else dbs[:1]:
        for k, v in drc_counts(db).items():
            counts[k] = counts.get(k, 0) + v
    if not drc_rules_checked(dbs[0]):
        raise BlockError(f"{dbs[0]}: no rule categories - the decks did not run on {top}")
    total = sum(counts.values())
    summary = f"DRC {Path(gds).name}: {total} errors" + (": " + ", ".join(f"{k} {v}" for k, v in sorted(counts.items())) if total else "")
    return SignoffResult(total == 0, summary, dbs[0], counts)


def lvs_result(lvsdb: Path, top: str) -> SignoffResult:
    """Pass only if the top circuit pair and every subcircuit pair reached from it match, pins
    included.  The kit's run_lvs.py exits 0 on a mismatch, so this is the only verdict."""
    import klayout.db as kdb
    from .lvs import LvsError, read_db
    try:
        lvs = read_db(lvsdb)
    except LvsError as e:
        raise BlockError(str(e)) from e
    xref = lvs.xref()
    if xref is None:
        raise BlockError(f"{lvsdb}: no cross-reference (the comparison did not run)")
    layout_cells = {c.name for c in lvs.netlist().each_circuit()} if lvs.netlist() else set()
    bad, top_seen = [], False
    for pair in xref.each_circuit_pair():
        a, b, status = pair.first(), pair.second(), pair.status()
        name = (a or b).name
        if a is None and name not in layout_cells:
            continue        # a schematic-only cell of the kit CDL that the block does not use
        if name.upper() == top.upper() and a is not None and b is not None:
            top_seen = True
            for pin in xref.each_pin_pair(pair):
                pa, pb = pin.first(), pin.second()
                if pa is None or pb is None or pa.name().upper() != pb.name().upper():
                    bad.append(f"{name}: pin {pa and pa.name()} (layout) vs {pb and pb.name()} (schematic)")
        if status != kdb.NetlistCrossReference.Match:
            bad.append(f"{name}: {status}")
    if not top_seen:
        bad.append(f"top {top}: not paired between layout and schematic")
    summary = "LVS match" if not bad else "LVS mismatch: " + "; ".join(bad[:10])
    return SignoffResult(not bad, summary, lvsdb, {"mismatched_circuits": len(bad)})


def run_lvs(gds: Path, cdl: Path, run_dir: Path = None, topcell: str = None) -> SignoffResult:
    """The kit's run_lvs.py in deep mode, never with --ignore_top_ports_mismatch."""
    run_dir = Path(run_dir or CHECK_DIR / "lvs" / "run")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    kit = Kit()
    top = topcell or block_spec()["name"]
    cmd = [python_exe(), str(kit.run_lvs), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           "--run_mode=deep", f"--run_dir={run_dir}"]
    r = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True)
    (run_dir / "run_lvs.log").write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise BlockError(f"{run_dir / 'run_lvs.log'}: run_lvs.py (exit {r.returncode}) wrote no .lvsdb")
    return lvs_result(dbs[0], top)


def routed_timing(cells: BlockCells, res: Path = None, run_dir: Path = None) -> sta.Timing:
    """Setup and hold of the routed block at the sign-off corners: 6_final.v, the spec SDC, 6_final.spef."""
    res = Path(res or results_dir())
    run_dir = Path(run_dir or CHECK_DIR / "sta")
    sdc = run_dir / "constraint.sdc"
    _write(sdc, sdc_text())
    return sta.check_timing(res / "6_final.v", block_spec()["name"], sdc, sta_libs(cells), run_dir,
                            spef=res / "6_final.spef", name="routed")


# --------------------------------------------------------------------------------------------
# everything, in order
# --------------------------------------------------------------------------------------------
@dataclass
class Routed:
    cells: BlockCells
    extra: list             # hold-fix cells the planner added in front of each stage
    results: Path
    times: dict

    @property
    def stages(self) -> list:
        return chain(self.cells, self.extra)

    def planned_delays(self) -> dict:
        """{instance: master} of every delay cell the netlist handed to ORFS holds."""
        return {f"dly{i}_{k}": d.name for i, st in enumerate(self.stages, 1) for k, d in enumerate(st.delays, 1)}


def chain_summary(stages: list) -> list:
    return [{"stage": i, "flop": st.flop.name, "delays": [d.name for d in st.delays]}
            for i, st in enumerate(stages, 1)]


def place_and_route(block_dir: Path = BLOCK_DIR, cells: BlockCells = None) -> Routed:
    """Hold plan, then a clean ORFS run; returns what the checks need."""
    cells = cells or block_cells()
    t0 = time.monotonic()
    extra = plan_delays(cells, block_dir / "checks" / "hold_plan")
    t1 = time.monotonic()
    res = run_orfs(cells, extra, block_dir)
    t2 = time.monotonic()
    return Routed(cells, extra, res, {"hold_plan_s": round(t1 - t0, 1), "orfs_s": round(t2 - t1, 1)})


def routed_once(session: str, block_dir: Path = BLOCK_DIR) -> Routed:
    """place_and_route at most once per test session, whichever worker or module asks first; the
    others wait on a lock and reuse build/block.  session names the test session (the xdist run id,
    else the process id)."""
    import fcntl
    block_dir.mkdir(parents=True, exist_ok=True)
    stamp = block_dir / "routed.json"
    with open(block_dir / "routed.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        cells = block_cells()
        names = [c.name for c in cells.all]
        if stamp.exists():
            s = json.loads(stamp.read_text())
            if s.get("session") == session and s.get("cells") == names:
                return Routed(cells, s["hold_fix_added"], Path(s["results"]), s["times"])
        stamp.unlink(missing_ok=True)
        r = place_and_route(block_dir, cells)
        _write(stamp, json.dumps({"session": session, "cells": names, "hold_fix_added": r.extra,
                                  "stages": chain_summary(r.stages), "results": str(r.results),
                                  "times": r.times}, indent=1) + "\n")
        return r


def build(block_dir: Path = BLOCK_DIR, cells: BlockCells = None) -> dict:
    """Plan hold delays, run ORFS, then the clock-net check, DRC, LVS and routed STA, and that the
    routed netlist instantiates every cell of ours.  Writes block_dir/summary.json and returns it;
    check failures are reported, not raised (tool failures raise BlockError)."""
    t0 = time.monotonic()
    routed = place_and_route(block_dir, cells)
    cells, res, times = routed.cells, routed.results, dict(routed.times)
    checks = block_dir / "checks"
    missing = cells_missing((res / "6_final.v").read_text(), cells_mod.registry())
    t = time.monotonic()
    clock = check_clock_net(res / "6_final.odb", cells, checks / "clock_net")
    times["clock_net_s"] = time.monotonic() - t
    t = time.monotonic()
    drc = run_drc(res / "6_final.gds", checks / "drc")
    times["drc_s"] = time.monotonic() - t
    t = time.monotonic()
    cdl = write_lvs_netlist(res / "6_final.odb", cells, checks / "lvs")
    lvs = run_lvs(res / "6_final.gds", cdl, checks / "lvs" / "run")
    times["lvs_s"] = time.monotonic() - t
    t = time.monotonic()
    timing = routed_timing(cells, res, checks / "sta")
    times["sta_s"] = time.monotonic() - t
    times["total_s"] = time.monotonic() - t0
    summary = {
        "stages": chain_summary(routed.stages), "hold_fix_added": routed.extra, "results": str(res),
        "every_cell": {"ok": not missing, "missing": missing},
        "clock_net": {"ok": clock.ok, "problems": clock.problems, "log": str(clock.log)},
        "drc": {"ok": drc.ok, "summary": drc.summary, "report": str(drc.report)},
        "lvs": {"ok": lvs.ok, "summary": lvs.summary, "report": str(lvs.report)},
        "sta": {"ok": not timing.failures(), "failures": timing.failures(), "log": str(timing.log),
                "worst": {f"{c} {k}": timing.worst(c, k) for (c, k) in timing.slacks}},
        "times": {k: round(v, 1) for k, v in times.items()}, "cores": FLOW_CORES,
    }
    _write(block_dir / "summary.json", json.dumps(summary, indent=2) + "\n")
    return summary


def main(argv=None) -> int:
    from .cli import ArgumentParser
    # no arguments: refuse any rather than run the whole flow on a mistyped command
    ArgumentParser(prog="python -m ivrclk.block", description=__doc__.splitlines()[0]).parse_args(argv)
    try:
        s = build()
    except (BlockError, sta.StaError) as e:
        print(e, file=sys.stderr)
        return 1
    print(json.dumps(s, indent=2))
    return 0 if all(s[k]["ok"] for k in ("every_cell", "clock_net", "drc", "lvs", "sta")) else 1


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
