"""Our own benches for a combinational cell (kind other than flop: the delay cells, later the programmable
delay), written apart from ivrclk/comb.py and ivrclk/liberty.py on purpose (never import them): the same
stated definitions measured a second time, with our own decks and numpy measurements on wrdata output.

Definitions (the Liberty's stated ones):
  slew        10-90% time; an input ramp is linear, its 0-100% duration the index / 0.8
  delay       input 50% crossing to output 50% crossing (cell_rise: the output rises)
  transition  the output's 10-90% time (its first 10% and first 90% crossing after the input's 50%)
  energy      per output edge, from the supply currents over the edge's window (from before the input ramp
              starts until the cell has settled): E_VDD = VDD x charge out of VDD, E_VSS = VDD x charge into
              VSS (the load sits on the bench's ground, not on VSS).  compare_comb turns them into internal
              energies by the convention it states.
  pin cap     charge into the input pin during its own ramp / VDD (rise: ramp up; fall: ramp down)
  leakage     VDD x I(VDD) at a DC operating point (.op), one per input state; the output's level read back
A point of a table is one transient (its own deck): the related input ramps up, the cell settles, the input
ramps back down, the cell settles (the wait doubled until it has); the other inputs are held at the levels
of the arc's state.  The .tran maximum step follows the edges the run must resolve (step_for, run_point):
the output's measured 10-90% time / 40, the input ramp / 10 (/ 40 where its charge is read), at most
5 ps, reltol 1e-4.  The points of one slew run as a row in ascending load, each starting from the step
and settle wait its lighter neighbours needed, so that few runs are repeated (run_row).

  arcs        (related input, output, state of the other inputs) where the output follows the input
              (the manifest's verilog_function evaluated on every state)
  measure()   all of it per (cell, corner), cached in build/run/independent/<cell>/<corner>/comb_measured.json
              under a hash of the netlist, these sources, the spec, the corner's models and the axes

    python -m independent.comb_bench <cell> <corner> [--netlist PATH]   (from tests/)
"""
import hashlib
import itertools
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from ivrclk import BUILD, cdl, cells, spec, spice

from . import bench
from .measure import cached
from .netlist import BenchNetlistError, subckt_ports

RUN_ROOT = BUILD / "run" / "independent"
HERE = Path(__file__).resolve().parent
MEASURING_SOURCES = ("comb_bench.py", "bench.py", "netlist.py")
# Axes when no committed Liberty gives them (development): 10-90% input slews and output loads.
DEFAULT_SLEWS = (20e-12, 40e-12, 128.8e-12, 500e-12)
DEFAULT_LOADS = (1e-15, 5e-15, 10e-15, 20e-15, 40e-15)
# .tran maximum step: the fastest edge the run must resolve / STEP_PER_EDGE, within [STEP_MIN, STEP_MAX].
# The edges: the output's measured 10-90% times, and the input's 0-100% ramp, which needs STEP_PER_EDGE
# steps only where its charge is read (the pin capacitance, at the fastest slew and the lightest load, and
# a quiet input's pin power) and RAMP_STEPS elsewhere: the ramp is linear between breakpoints, but the
# cell's first stage follows it (a 5 ps step over an 18.6 ps ramp put delays at 300 fF 0.48 ps off).
# A run whose output edge was faster than its step allowed is run again at the step it needs, and the
# next load of its slew starts from that need.  With RELTOL this is within a quarter of every allowance
# of a 0.25 ps step (test_independent_comb.test_bench_step).
STEP_PER_EDGE = 40
STEP_MIN = 0.25e-12
STEP_MAX = 5e-12
RAMP_STEPS = 10        # steps over an input ramp whose charge is not read: its 50% point is exact (linear)
RELTOL = 1e-4           # ngspice's default 1e-3 leaves ~1 mV on a node: 0.05 ps on a 45 ps edge
# (KLU: the same time points, 15% less CPU than ngspice's own sparse solver on these netlists)
SETTLE_S = 1.0e-9       # first wait after an input ramp before the next; doubled until the output has settled
SETTLE_MAX_S = 64e-9    # a cell that has not settled by then is broken
START_S = 0.2e-9        # the first ramp starts here (the DC point at t=0 has settled)
SETTLED = 2e-4          # an output is settled within 0.02% of VDD of its rail: the charge still owed to a
                        # 300 fF load is then 0.1 fJ, below the energy allowance (0.1%) of its entries


def step_for(edge: float) -> float:
    """The .tran maximum step for a run whose fastest edge lasts `edge` seconds."""
    return min(max(edge / STEP_PER_EDGE, STEP_MIN), STEP_MAX)


class CombBenchError(RuntimeError):
    pass


# ---- the cell: pins, function, arcs ----

def net(pin: str) -> str:
    """A bench net name for a pin (S[1] -> S_1_)."""
    return re.sub(r"\W", "_", pin)


def inputs(cell) -> list:
    return [p["name"] for p in cell.manifest["pins"] if p["direction"] == "input" and p["use"] == "signal"]


def outputs(cell) -> list:
    return [p["name"] for p in cell.manifest["pins"] if p["direction"] == "output"]


def functions(cell) -> dict:
    """{output: Verilog expression} from the manifest: verilog_function for a single output, or a mapping."""
    f = cell.manifest.get("verilog_function")
    outs = outputs(cell)
    if isinstance(f, dict):
        missing = [o for o in outs if o not in f]
        if missing:
            raise CombBenchError(f"{cell.dir / 'manifest.yaml'}: verilog_function gives no function for {missing}")
        return dict(f)
    if not isinstance(f, str) or len(outs) != 1:
        raise CombBenchError(f"{cell.dir / 'manifest.yaml'}: needs verilog_function (one expression for its one "
                             f"output, or a mapping output -> expression); outputs {outs}")
    return {outs[0]: f}


_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*(?:\[\d+\])?)|(1'b[01]|[01])|([~!&|^()]))")


def evaluate(expr: str, state: dict, where: str = "") -> int:
    """A Verilog expression of ~ ! & | ^ ( ) and pins (S[1]) on {pin: 0/1}."""
    out, pos = [], 0
    while pos < len(expr.rstrip()):
        m = _TOKEN.match(expr, pos)
        if not m:
            raise CombBenchError(f"{where}: cannot read {expr!r} at {expr[pos:]!r} (operators ~ ! & | ^ only)")
        name, const, op = m.groups()
        if name:
            if name not in state:
                raise CombBenchError(f"{where}: {expr!r} names {name}, not an input pin ({sorted(state)})")
            out.append(str(int(state[name])))
        elif const:
            out.append(const[-1])
        else:
            out.append("~" if op in "~!" else op)
        pos = m.end()
    return int(eval(" ".join(out), {"__builtins__": {}}, {})) & 1


def states(cell) -> list:
    """Every input state {pin: 0/1}, outputs added from the function."""
    ins, fns = inputs(cell), functions(cell)
    out = []
    for levels in itertools.product((0, 1), repeat=len(ins)):
        s = dict(zip(ins, levels))
        s.update({o: evaluate(f, s, f"{cell.name} {o}") for o, f in fns.items()})
        out.append(s)
    return out


def arcs(cell) -> list:
    """[{related, output, state: {other input: level}}] where the output follows the related input."""
    ins, fns = inputs(cell), functions(cell)
    out = []
    for o, f in fns.items():
        for p in ins:
            others = [q for q in ins if q != p]
            for levels in itertools.product((0, 1), repeat=len(others)):
                s = dict(zip(others, levels))
                lo = evaluate(f, dict(s, **{p: 0}), cell.name)
                hi = evaluate(f, dict(s, **{p: 1}), cell.name)
                if lo != hi:
                    out.append({"related": p, "output": o, "state": s, "unate": "positive" if hi else "negative"})
    return out


def quiet_toggles(cell) -> list:
    """[{related, state}] where the related input toggles and no output moves (its pin power)."""
    ins, fns = inputs(cell), functions(cell)
    out = []
    for p in ins:
        others = [q for q in ins if q != p]
        for levels in itertools.product((0, 1), repeat=len(others)):
            s = dict(zip(others, levels))
            if all(evaluate(f, dict(s, **{p: 0}), cell.name) == evaluate(f, dict(s, **{p: 1}), cell.name)
                   for f in fns.values()):
                out.append({"related": p, "output": outputs(cell)[0], "state": s})
    return out


def arc_id(arc) -> str:
    state = "".join(f"_{net(q)}{v}" for q, v in sorted(arc["state"].items()))
    return f"{net(arc['related'])}_{net(arc['output'])}{state}"


# ---- the device under test ----

def dut_source(cell, netlist: Path = None) -> dict:
    """{'kind', 'path', 'text', 'ports'}: `.SUBCKT dut <manifest pins>` wrapping the extracted netlist
    (connected by port name: kpex writes its own order), else the hand CDL (development only).
    netlist: another SPICE file holding .SUBCKT <cell name> (a kit cell)."""
    pins = cell.pins
    path = Path(netlist) if netlist else cell.pex_netlist if cell.pex_netlist.exists() else None
    if path is not None:
        ports = subckt_ports(path, cell.name)
        if sorted(ports) != sorted(pins):
            raise BenchNetlistError(f"{path}: .SUBCKT {cell.name} ports {ports} are not the manifest's {pins}")
        body = re.sub(r"(?im)^\s*\.end\s*$", "", path.read_text())
        kind = "given" if netlist else "extracted"
    else:
        sub = cell.subckt()
        ports = list(sub.ports)
        if sorted(ports) != sorted(pins):
            raise BenchNetlistError(f"{cell.cdl_path}: .SUBCKT {cell.name} ports {ports} are not the manifest's {pins}")
        body, path, kind = cdl.to_ngspice(sub), cell.cdl_path, "schematic"
    wrapper = f".SUBCKT dut {' '.join(net(p) for p in pins)}\nXcell {' '.join(net(p) for p in ports)} {cell.name}\n.ENDS dut\n"
    return {"kind": kind, "path": str(path), "text": body + "\n" + wrapper, "pins": pins}


def _instance(cell, dut) -> str:
    nets = {p: ("vdd" if cell.pin(p)["use"] == "power" else "vss" if cell.pin(p)["use"] == "ground" else
                f"in_{net(p)}" if cell.pin(p)["direction"] == "input" else f"out_{net(p)}") for p in dut["pins"]}
    return "Xd " + " ".join(nets[p] for p in dut["pins"]) + " dut"


# ---- one table point: a transient ----

def ramp(slew: float) -> float:
    return slew / 0.8


def point_times(slew: float, settle: float = SETTLE_S) -> dict:
    r = ramp(slew)
    up = START_S + r / 2                      # 50% of the ramp up
    down = up + r + settle                     # 50% of the ramp down
    return {"up": up, "down": down, "stop": down + r / 2 + settle, "ramp": r}


def point_deck(cell, dut, corner, arc, slew, load, settle=SETTLE_S, tmax=None) -> tuple:
    vdd = spec.corner(corner)["vdd"]
    t = point_times(slew, settle)
    lines = [f"* independent combinational bench: {cell.name} {arc_id(arc)} {corner}, slew {slew:.4e}, load {load:.4e}",
             spice.corner_header(corner), f".options klu reltol={RELTOL:g}", dut["text"], _instance(cell, dut),
             f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    for p in inputs(cell):
        if p == arc["related"]:
            lines.append(f"Vin_{net(p)} in_{net(p)} 0 {bench.pwl(0, [(t['up'], 1), (t['down'], 0)], vdd, t['ramp'])}")
        else:
            lines.append(f"Vin_{net(p)} in_{net(p)} 0 {arc['state'][p] * vdd}")
    for o in outputs(cell):
        lines.append(f"Cl_{net(o)} out_{net(o)} 0 {load:.6e}")
    vectors = [f"v(in_{net(arc['related'])})", f"v(out_{net(arc['output'])})", "i(Vvdd)", "i(Vvss)",
               f"i(Vin_{net(arc['related'])})"]
    tmax = STEP_MAX if tmax is None else tmax
    lines += [f".tran {tmax:.3e} {t['stop']:.6e} 0 {tmax:.3e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata waves.txt " + " ".join(vectors), ".endcontrol", ".end"]
    return "\n".join(lines) + "\n", vectors


def _edge(w, vdd, t_in, t_end, direction_in, what) -> dict:
    """The output's one edge after the input's 50% crossing at t_in: delay, transition, direction."""
    t, y = w["t"], w["out"]
    moves = sorted([(x, "rise") for x in bench.crossings(t, y, vdd / 2, "rise") if t_in - 1e-12 < x < t_end] +
                   [(x, "fall") for x in bench.crossings(t, y, vdd / 2, "fall") if t_in - 1e-12 < x < t_end])
    if len(moves) != 1:
        raise CombBenchError(f"{what}: expected one output edge after the input {direction_in}, saw {moves}")
    x, d = moves[0]
    lo, hi = (0.1 * vdd, 0.9 * vdd) if d == "rise" else (0.9 * vdd, 0.1 * vdd)
    a = bench.first_crossing(t, y, lo, d, t_in - 2 * (x - t_in) - 1e-9)
    b = bench.first_crossing(t, y, hi, d, x)
    if a is None or b is None:
        raise CombBenchError(f"{what}: the output edge does not reach 10% and 90% of VDD")
    return {"dir": d, "delay": x - t_in, "transition": b - a}


def _settled(w, vdd, when) -> bool:
    y = bench.value_at(w["t"], w["out"], when)
    return min(abs(y), abs(y - vdd)) <= SETTLED * vdd


def run_point(cell_name, dut, corner, arc, slew, load, run_dir, static: dict, quiet: bool = False,
              resolve_ramp: bool = False, settle: float = SETTLE_S, tmax: float = STEP_MAX) -> dict:
    """One table point: the settle wait doubled from `settle` until the output has settled before each
    ramp and at the end; the step from `tmax` (a row's previous point's need), made finer until it
    resolves the measured output edges (and the input ramp if resolve_ramp or quiet: its charge is
    read).  static: {'1'|'0': supply current (A) of the DC point with the related input at that level},
    subtracted from each half's energy over its length (the figure does not grow with the wait).
    quiet: the related input moves no output (its pin power): no output edge, the output must stay."""
    # the input ramp: resolved as an output edge where its charge is read, else by RAMP_STEPS steps
    ramp_edge = [ramp(slew) if resolve_ramp or quiet else ramp(slew) * STEP_PER_EDGE / RAMP_STEPS]
    tmax = min([tmax] + [step_for(e) for e in ramp_edge])
    runs = 0
    while True:
        out = _run_point(cell_name, dut, corner, arc, slew, load, run_dir, static, quiet, settle, tmax)
        runs += 1
        if out is None:
            if settle >= SETTLE_MAX_S:
                raise CombBenchError(f"{run_dir}: {cell_name} {arc_id(arc)} at slew {slew:g}, load {load:g}: the "
                                     f"output did not settle within {SETTLE_MAX_S:g} s of a ramp")
            settle *= 2
            continue
        edges = [out[e]["transition"] for e in ("out_rise", "out_fall") if e in out]
        need = step_for(min(ramp_edge + edges + [STEP_MAX * STEP_PER_EDGE]))
        if need < tmax * (1 - 1e-9):
            tmax = 0.8 * need       # the coarser run's edge reads slow: a margin saves a third run
            continue
        out.update(tmax=tmax, runs=runs, ramp_resolved=resolve_ramp or quiet,
                   need_output=step_for(min(edges + [STEP_MAX * STEP_PER_EDGE])))
        return out


SETTLE_PER_TRANSITION = 4    # a load's first wait: this x its predicted slowest output edge (rounded up to
                             # SETTLE_S x 2^k); the output is within 0.02% of VDD after about 2.8 of them


def run_row(points: list, tmax: float = STEP_MAX, settle: float = SETTLE_S) -> list:
    """The points of one slew in ascending load, each starting from its predecessor's step need (a heavier
    load's output edge is no faster) and from a settle wait no shorter than its predecessor's, long
    enough for its slowest edge extrapolated (linear in the load) from its two predecessors': few runs
    repeat."""
    out, seed = [], {"tmax": tmax, "settle": settle}

    def slowest(r):
        return max([r[e]["transition"] for e in ("out_rise", "out_fall") if e in r] + [0.0])
    for kw in sorted(points, key=lambda kw: kw["load"]):
        if out:
            prev, settle = out[-1], out[-1]["settle"]
            if len(out) > 1:
                pp = out[-2]
                edge = slowest(prev) + (slowest(prev) - slowest(pp)) / (prev["load"] - pp["load"]) * (kw["load"] - prev["load"])
                while settle < SETTLE_PER_TRANSITION * edge and settle < SETTLE_MAX_S:
                    settle *= 2
            seed = {"settle": settle, "tmax": prev["need_output"]}
        out.append(run_point(**kw, **seed))
    return out


def _run_point(cell_name, dut, corner, arc, slew, load, run_dir, static, quiet, settle, tmax):
    cell = cells.cell(cell_name) if isinstance(cell_name, str) else cell_name
    vdd = spec.corner(corner)["vdd"]
    text, vectors = point_deck(cell, dut, corner, arc, slew, load, settle, tmax)
    name = f"{'quiet_' if quiet else ''}{arc_id(arc)}_s{slew * 1e12:.4g}_l{load * 1e15:.4g}".replace(".", "p")
    d = Path(run_dir) / name
    spice.run(text, d, name)
    try:
        data = np.loadtxt(d / "waves.txt", skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise spice.SpiceError(f"{d / (name + '.sp')}: no readable waveforms ({e})") from e
    if data.shape[1] != len(vectors) + 1:
        raise spice.SpiceError(f"{d / 'waves.txt'}: {data.shape[1]} columns, expected {len(vectors) + 1}")
    # a delivering source's current reads negative in ngspice; i(Vvss) is the charge flowing into VSS
    w = {"t": data[:, 0], "in": data[:, 1], "out": data[:, 2], "i_vdd": -data[:, 3], "i_vss": data[:, 4],
         "i_in": -data[:, 5]}
    t = point_times(slew, settle)
    what = f"{d / (name + '.sp')}"
    if not all(_settled(w, vdd, when) for when in (t["up"] - t["ramp"] / 2, t["down"] - t["ramp"] / 2, t["stop"])):
        return None
    out = {"slew": slew, "load": load, "settle": settle}
    r = t["ramp"]
    windows = {"up": (t["up"] - r / 2 - 10e-12, t["down"] - r / 2 - 10e-12), "down": (t["down"] - r / 2 - 10e-12, t["stop"])}
    for edge, direction_in, level in (("up", "rise", "1"), ("down", "fall", "0")):
        t0, t1 = windows[edge]
        if quiet:
            y = w["out"][(w["t"] >= t0) & (w["t"] <= t1)]
            if np.abs(y - y[0]).max() > 0.1 * vdd:
                raise CombBenchError(f"{what}: the output moved by {np.abs(y - y[0]).max():.3g} V while the input "
                                     f"{direction_in} should move nothing")
            e = {}
        else:
            e = _edge(w, vdd, t[edge], windows[edge][1], direction_in, f"{what}: input {direction_in}")
        e["e_vdd"] = vdd * bench.integral(w["t"], w["i_vdd"], t0, t1)
        e["e_vss"] = vdd * bench.integral(w["t"], w["i_vss"], t0, t1)
        # net of the DC current of the state this half ends in, over the half's length
        e["e_vdd_net"] = e["e_vdd"] - vdd * static[level] * (t1 - t0)
        e["input"] = direction_in
        out[f"in_{direction_in}" if quiet else f"out_{e['dir']}"] = e
    if not quiet and set(out) != {"slew", "load", "settle", "out_rise", "out_fall"}:
        raise CombBenchError(f"{what}: the output did not rise once and fall once ({sorted(out)})")
    out["pin_charge_rise"] = bench.integral(w["t"], w["i_in"], t["up"] - r / 2, t["up"] + r / 2)
    out["pin_charge_fall"] = -bench.integral(w["t"], w["i_in"], t["down"] - r / 2, t["down"] + r / 2)
    return out


def _run_row_job(args):
    return run_row(*args)


# ---- leakage ----

def leakage(cell, dut, corner, run_dir) -> list:
    """[{state..., power, output levels read back}] from one .op deck, one copy per input state on its own supply."""
    vdd = spec.corner(corner)["vdd"]
    lines = [f"* independent combinational leakage: {cell.name} {corner}", spice.corner_header(corner), dut["text"]]
    all_states = states(cell)
    for n, s in enumerate(all_states):
        k = f"_{n}"
        nets = {p: (f"vdd{k}" if cell.pin(p)["use"] == "power" else "0" if cell.pin(p)["use"] == "ground" else
                    f"in_{net(p)}{k}" if cell.pin(p)["direction"] == "input" else f"out_{net(p)}{k}") for p in dut["pins"]}
        lines += [f"Vvdd{k} vdd{k} 0 {vdd}", f"X{k} " + " ".join(nets[p] for p in dut["pins"]) + " dut"]
        lines += [f"Vin_{net(p)}{k} in_{net(p)}{k} 0 {s[p] * vdd}" for p in inputs(cell)]
    lines += [".control", "op"]
    for n in range(len(all_states)):
        lines.append(f"let leak_{n} = -i(Vvdd_{n}) * {vdd}")
        lines.append(f"print leak_{n}")
        for o in outputs(cell):
            lines.append(f"let v_{n}_{net(o)} = v(out_{net(o)}_{n})")
            lines.append(f"print v_{n}_{net(o)}")
    lines += [".endcontrol", ".end"]
    res = spice.run("\n".join(lines) + "\n", Path(run_dir) / "leakage", "op")
    out = []
    for n, s in enumerate(all_states):
        if f"leak_{n}" not in res:
            raise spice.SpiceError(f"{run_dir}/leakage/op.sp: no leakage for state {s}")
        read = {o: int(res[f"v_{n}_{net(o)}".lower()] > vdd / 2) for o in outputs(cell)}
        out.append({"state": s, "power": res[f"leak_{n}"], "outputs_read": read,
                    "function_holds": all(read[o] == s[o] for o in read)})
    return out


# ---- all of it, cached ----

def axes_from_liberty(cell, corner) -> tuple:
    """(slews, loads, source): the committed Liberty's timing-table axes (its first output timing table),
    else the defaults."""
    path = cell.liberty(corner)
    if not path.exists():
        return list(DEFAULT_SLEWS), list(DEFAULT_LOADS), None
    from .libread import read
    lib = read(path)
    for o in outputs(cell):
        for g in lib.timings(o):
            for t in lib.timing_tables(g, ["cell_rise"]).values():
                if {"input_net_transition", "total_output_net_capacitance"} <= set(t.variables):
                    return (list(t.indices[t.variables.index("input_net_transition")]),
                            list(t.indices[t.variables.index("total_output_net_capacitance")]), str(path))
    raise CombBenchError(f"{path}: no cell_rise table over input_net_transition x total_output_net_capacitance")


def cache_key(dut, corner, slews, loads, arc_list) -> str:
    h = hashlib.sha256()
    h.update(dut["text"].encode())
    for f in sorted(MEASURING_SOURCES):
        h.update((HERE / f).read_bytes())
    h.update(spec.SPEC_FILE.read_bytes())
    h.update(spice.corner_header(corner).encode())
    h.update(repr(([float(x) for x in slews], [float(x) for x in loads], arc_list)).encode())
    return h.hexdigest()[:20]


def measure(cell, corner: str, workers: int = None, use_cache: bool = True, netlist: Path = None,
            slews=None, loads=None, run_root: Path = None) -> dict:
    """Every figure of one combinational cell at one corner.  One process measures a (cell, corner) at a
    time (xdist workers wait, then read its cache)."""
    root = Path(run_root or RUN_ROOT) / cell.name / corner
    with spice.exclusive(root / ".comb.lock"):
        return _measure(cell, corner, workers or spice.job_limit(), use_cache, netlist, slews, loads, root)


def _measure(cell, corner, workers, use_cache, netlist, slews, loads, run_dir) -> dict:
    dut = dut_source(cell, netlist)
    lib_slews, lib_loads, axes_from = axes_from_liberty(cell, corner) if netlist is None else (DEFAULT_SLEWS, DEFAULT_LOADS, None)
    slews, loads = list(slews or lib_slews), list(loads or lib_loads)
    arc_list, quiet_list = arcs(cell), quiet_toggles(cell)
    key = cache_key(dut, corner, slews, loads, [arc_list, quiet_list])
    return cached(run_dir / "comb_measured.json", key,
                  lambda: _measure_grid(cell, corner, workers, dut, slews, loads, axes_from, arc_list, quiet_list, run_dir),
                  use_cache)


def _measure_grid(cell, corner, workers, dut, slews, loads, axes_from, arc_list, quiet_list, run_dir) -> dict:
    run_dir.mkdir(parents=True, exist_ok=True)
    c0, w0 = os.times(), time.time()
    leak = leakage(cell, dut, corner, run_dir)
    vdd = spec.corner(corner)["vdd"]

    def static(a):
        """{'1'|'0': supply current of the DC point with the related input at that level, the others at the state}."""
        out = {}
        for level in (0, 1):
            want = dict(a["state"], **{a["related"]: level})
            hit = [x for x in leak if all(x["state"][p] == v for p, v in want.items())]
            out[str(level)] = hit[0]["power"] / vdd
        return out
    # the pin charge is read at the fastest slew and the lightest load (comb_compare.PIN_CAP_POINT)
    jobs = [dict(cell_name=cell, dut=dut, corner=corner, arc=a, slew=s, load=l, run_dir=run_dir, static=static(a),
                 resolve_ramp=(s, l) == (slews[0], loads[0])) for a in arc_list for s in slews for l in loads]
    # a quiet input's pin power: over the slew axis at the smallest load
    jobs += [dict(cell_name=cell, dut=dut, corner=corner, arc=q, slew=s, load=min(loads), run_dir=run_dir,
                  static=static(q), quiet=True) for q in quiet_list for s in slews]
    # First each arc's point at the fastest slew and the lightest load (its fastest edges) and the quiet
    # toggles; then one job per (arc, slew), its loads in a row (run_row), starting from the step and the
    # wait that first point needed (the lightest load's output edge hardly depends on the slew): few
    # first runs of a row repeat.
    first = [[j] for j in jobs if j.get("quiet") or (j["slew"], j["load"]) == (slews[0], loads[0])]
    rows = {}
    for j in jobs:
        if not any(j is f[0] for f in first):
            rows.setdefault((id(j["arc"]), j["slew"]), []).append(j)
    by_job, seeds = {}, {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for row, res in zip(first, pool.map(_run_row_job, [(row,) for row in first])):
            by_job[id(row[0])] = res[0]
            seeds[id(row[0]["arc"])] = res[0]["need_output"], res[0]["settle"]
        keys = list(rows)
        done = pool.map(_run_row_job, [(rows[k], *seeds[k[0]]) for k in keys])
        for k, res in zip(keys, done):
            for j, r in zip(sorted(rows[k], key=lambda kw: kw["load"]), res):
                by_job[id(j)] = r
    results = [by_job[id(j)] for j in jobs]
    c1 = os.times()
    cpu = c1.children_user + c1.children_system + c1.user + c1.system - (
        c0.children_user + c0.children_system + c0.user + c0.system)
    out = {"cell": cell.name, "corner": corner, "source": {k: dut[k] for k in ("kind", "path")},
           "vdd": spec.corner(corner)["vdd"], "slews": slews, "loads": loads, "axes_from": axes_from,
           "arcs": [], "leakage": leak,
           "cost": {"ngspice_runs": sum(r["runs"] for r in results) + 1, "cpu_s": round(cpu, 2), "wall_s": round(time.time() - w0, 2)}}
    for a in arc_list:
        grid = [r for j, r in zip(jobs, results) if j["arc"] is a]
        out["arcs"].append(dict(a, id=arc_id(a), points=grid))
    out["quiet"] = [dict(q, id=arc_id(q), points=[r for j, r in zip(jobs, results) if j["arc"] is q])
                    for q in quiet_list]
    return out


def point(meas, arc, slew_i, load_i) -> dict:
    """The grid point of an arc at axis positions (slew_i, load_i)."""
    return arc["points"][slew_i * len(meas["loads"]) + load_i]


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m independent.comb_bench")
    ap.add_argument("cell")
    ap.add_argument("corner")
    ap.add_argument("--netlist", type=Path, default=None, help="a SPICE file with .SUBCKT <cell> (a kit cell)")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    spice.set_job_limit(a.jobs)
    data = measure(cells.cell(a.cell), a.corner, a.jobs, use_cache=False, netlist=a.netlist)
    print(json.dumps({k: data[k] for k in ("cell", "corner", "source", "slews", "loads", "cost")}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
