"""Gates that hold a flop's EXTRACTED netlist to properties of its own circuit, not to a difference
from an undamaged copy: a circuit fault (ivrclk.faults) fails them on its own.  Each gate takes the
cell (for its manifest roles and limits), a netlist path, a corner and a run folder, reads nothing
else (no committed view, no golden figure) and returns a Verdict with a reason.

  nor_trip             the clock NOR's DC trip point (CLK swept, EN low) lies below VDD/2
  conditional_capture  D held equal to Q for CC_CYCLES sine cycles, EN low: no node of the set stack
                       (the conditional-capture device's NMOS stack up to the set node X: X, S1-S3)
                       or of the reset stack (from the storage node QI down: QI, R1, R2) crosses
                       VDD/2, and the supply energy per cycle with D held at 1 over D held at 0 stays
                       within the manifest's design limit (properties.held_energy_ratio)
  retention            from each stored Q, the storage nodes (QI, QB, Q and the set node X; found by
                       connectivity) keep their level with the clock stopped at its trough and at its
                       peak, EN low and high, D either value: (i) at DC, every corner (the state
                       forced, then released by continuation); (ii) at RETENTION_CORNERS, over
                       RETENTION_S after one sine cycle, EN rising at its falling crossing for the
                       EN-high cases as the gating gate enters gating; with EN high the nodes of both
                       capture stacks, which the EN clamps hold, are watched too.  (iii) EN high with
                       the clock running is judged on the gating gate's own run (retained_while_gated).

Stack nodes (S1-S3, R1, R2) are not storage: with EN low and the clock stopped they float between
two off devices and leak (good cell, ss: S1 crosses VDD/2 1.9-4.3 us after the clock stops at its
peak); the cell claims them held only while EN is high.  Neither are the gated input stages (CKB,
DB, DG, CKP, DP): they follow the inputs.

  python -m ivrclk.properties ivrclk_sccerg_1 [--corner tt] [--netlist X.pex.spice]
"""
import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, pex, spec, spice
from .char import load_netlist
from .funcsim import CHANGE_PHASE, DATA_RAMP_NS, Q_LOAD_F, sine_bench
from .gating import _spice_name, count_crossings, read_raw

RUN_DIR = BUILD / "run" / "properties"
RAILS = ("VDD", "VSS")

CC_SETTLE_CYCLES = 2      # cycles from the DC point before counting (stack nodes leave their DC levels)
CC_CYCLES = 20            # counted cycles of the held-data run; energy averaged over them
LEVEL_TOLERANCE = 0.10    # a DC storage level within 10% of VDD of its rail (funcsim's level rule)
RETENTION_S = 10e-6       # hold time of the retention transient
RETENTION_CORNERS = ("ss",)   # the leaky corner (125 C); tt leaks far less
RETENTION_MAX_STEP = 10e-9    # after the clock stops: see retention_transient_deck
CLOCK_SAMPLE = 20e-12     # PWL sampling of the running sine (error < 0.1 mV on its shape)


class PropertyError(RuntimeError):
    """A gate that cannot run on this cell or netlist (missing role, limit or node); names the file."""


@dataclass
class Verdict:
    gate: str
    corner: str
    netlist: Path
    ok: bool
    reason: str
    values: dict = field(default_factory=dict)

    def __str__(self):
        return f"{self.gate} at {self.corner} on {self.netlist}: {'pass' if self.ok else 'FAIL'}: {self.reason}"


def _vdd(corner: str) -> float:
    return float(spec.corner(corner)["vdd"])


# --- the circuit found by connectivity -----------------------------------------------------

def _channel(e) -> tuple:
    return pex.net_of(e.nodes[0]), pex.net_of(e.nodes[2])


def _top_nets(net: pex.PexNetlist) -> set:
    """Nets that drive a gate or touch a PMOS channel: where an NMOS pull-down stack ends."""
    tops = set()
    for e in net.devices:
        tops.add(pex.net_of(e.nodes[1]))
        if "pmos" in e.model:
            tops.update(_channel(e))
    return tops


def nmos_stack(net: pex.PexNetlist, start: set) -> set:
    """Nets reached from `start` through NMOS channels, never through a rail, not past a top net."""
    tops, seen, todo = _top_nets(net), set(start), list(start)
    while todo:
        n = todo.pop()
        if n in tops and n not in start:
            continue
        for e in net.devices:
            if "nmos" in e.model and n in _channel(e):
                for m in _channel(e):
                    if m not in RAILS and m not in seen:
                        seen.add(m)
                        todo.append(m)
    return seen


def _role(cell, key):
    v = cell.manifest.get(key)
    if v is None:
        raise PropertyError(f"{cell.dir}/manifest.yaml: no {key}")
    return v


@dataclass(frozen=True)
class Circuit:
    """The nets the gates watch, found in the netlist under test."""
    q: str                  # output
    qb: str                 # storage net driving the output stage
    qi: str                 # storage net driving qb (top of the reset stack)
    set_node: str           # top of the conditional-capture stack (precharged high)
    set_stack: tuple        # its nets, the set node included
    reset_stack: tuple      # the nets under qi, qi included

    def storage(self, q: int) -> dict:
        """{storage net: level (0/1) it holds with Q = q}."""
        return {self.qi: q, self.qb: 1 - q, self.q: q, self.set_node: 1}


def circuit(cell, netlist: Path) -> Circuit:
    net = pex.parse(netlist)
    output = next(p["name"] for p in cell.manifest["pins"] if p["direction"] == "output")
    qb, qi = load_netlist(netlist, cell.name).state_nodes(output)
    qb, qi = pex.net_of(qb), pex.net_of(qi)
    cc = _role(cell, "conditional_capture")
    dev = next((e for e in net.devices if e.name.upper() == "X" + cc["device"].upper()), None)
    if dev is None:
        raise PropertyError(f"{netlist}: no conditional-capture device X{cc['device']}")
    set_stack = nmos_stack(net, set(_channel(dev)) - set(RAILS))
    tops = [n for n in set_stack if n in _top_nets(net)]
    if len(tops) != 1:
        raise PropertyError(f"{netlist}: the stack of X{cc['device']} has tops {sorted(tops)}, not one set node")
    reset_stack = nmos_stack(net, {qi})
    return Circuit(output, qb, qi, tops[0], tuple(sorted(set_stack)), tuple(sorted(reset_stack)))


def sub_nodes(netlist: Path, nets) -> list:
    """Every node of the netlist on the given nets (kpex sub-nodes included)."""
    return sorted(n for n in pex.parse(netlist).nodes() if pex.net_of(n) in set(nets))


def _vector(data: dict, name: str):
    for k in (f"v({name})".lower(), name.lower()):
        if k in data:
            return data[k]
    raise PropertyError(f"no vector for node {name} in the rawfile")


def _run_raw(lines: list, analysis: str, run_dir: Path, name: str) -> tuple:
    """(measurements, {vector: array}) of the deck lines run with one analysis; the rawfile (the
    .save'd vectors) is read and removed."""
    raw = Path(run_dir) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    # `write` with no vector list: ngspice refuses a long one; .save already chose the vectors
    deck = lines + [".options klu", ".control", "set filetype=binary", analysis, f"write {raw.name}", ".endc", ".end"]
    res = spice.run("\n".join(deck) + "\n", run_dir, name)
    data = read_raw(raw)
    raw.unlink()
    return res, data


# --- (a) the clock NOR's trip point ---------------------------------------------------------

def nor_trip_judge(trip: float, vdd: float) -> tuple:
    """(ok, reason): the pull-down must be the stronger side, the trip point below VDD/2."""
    ok = trip < vdd / 2
    return ok, (f"trip point {trip:.4f} V {'below' if ok else 'not below'} VDD/2 = {vdd / 2:.4f} V "
                f"({(vdd / 2 - trip) * 1e3:+.1f} mV margin)")


def nor_trip(cell, netlist: Path, corner: str, run_dir: Path) -> Verdict:
    """DC sweep of the clock with the NOR's other input (EN) low: the clock voltage at which the
    NOR's output equals it."""
    netlist, vdd = Path(netlist).resolve(), _vdd(corner)
    nor = _role(cell, "clock_nor")
    if nor["output"] not in {pex.net_of(n) for n in pex.parse(netlist).nodes()}:
        raise PropertyError(f"{netlist}: no net {nor['output']} (manifest clock_nor output)")
    lines = [f"* nor_trip {cell.name} at {corner}: {netlist}", spice.corner_header(corner).rstrip(),
             f".include {netlist}", pex.instance_line("XDUT", netlist, {p: p for p in cell.pins}),
             f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    lines += [f"V{p} {p} 0 0" for p in cell.pins if p not in RAILS and cell.pin(p)["direction"] == "input"]
    out = _spice_name(nor["output"], cell.pins)
    lines += [f".dc V{nor['input']} 0 {vdd:g} 0.5m", f".meas dc m_trip when v({out})=v({nor['input']})", ".end"]
    r = spice.run("\n".join(lines) + "\n", run_dir, f"nor_trip_{corner}")
    if "m_trip" not in r:
        return Verdict("nor_trip", corner, netlist, False, f"{nor['output']} never equals {nor['input']} in the sweep")
    ok, reason = nor_trip_judge(r["m_trip"], vdd)
    return Verdict("nor_trip", corner, netlist, ok, reason, {"trip": r["m_trip"], "vdd": vdd})


# --- (b) conditional capture ----------------------------------------------------------------

def held_energy_limit(cell) -> float:
    """The manifest's design limit: E(D=1 held) / E(D=0 held) within [1/r, r]."""
    limits = _role(cell, "properties")
    r = limits.get("held_energy_ratio", {}).get("max") if isinstance(limits, dict) else None
    if not r or r <= 1:
        raise PropertyError(f"{cell.dir}/manifest.yaml: no properties.held_energy_ratio.max above 1")
    return float(r)


def held_data_run(cell, netlist: Path, corner: str, q: int, run_dir: Path, c: Circuit, nodes) -> dict:
    """D = Q = q held, EN low, the sine from its trough; Q stored by .ic at the DC point.
    {crossings: {node: n}, energy: J per cycle, q_end: V} over CC_CYCLES after CC_SETTLE_CYCLES."""
    vdd, T = _vdd(corner), spec.sine_period()
    t0, t1 = CC_SETTLE_CYCLES * T, (CC_SETTLE_CYCLES + CC_CYCLES) * T
    ports = pex.parse(netlist).ports
    saves = [f"v({_spice_name(n, ports)})" for n in nodes]
    lines = sine_bench(cell, netlist, corner, f"held data D=Q={q}, {cell.name} at {corner}: {netlist}") + [
        f"VD D 0 {q * vdd}", "VEN EN 0 0", f"CQ Q 0 {Q_LOAD_F:.3g}",
        f".ic v({_spice_name(c.qi, ports)})={q * vdd} v({_spice_name(c.qb, ports)})={(1 - q) * vdd}",
        *[f".save {s}" for s in saves], ".save i(vvdd) v(q)",
        f".meas tran m_qdd integ i(vvdd) from={t0 * 1e9:.4f}n to={t1 * 1e9:.4f}n",
        f".meas tran m_qend find v(q) at={t1 * 1e9:.4f}n"]
    res, data = _run_raw(lines, f"tran 10p {t1 * 1e9:.4f}n {t0 * 1e9:.4f}n", run_dir, f"held_{corner}_d{q}")
    if "m_qdd" not in res:
        raise PropertyError(f"{Path(run_dir) / f'held_{corner}_d{q}.sp'}: no supply charge measured")
    crossings = {n: count_crossings(_vector(data, _spice_name(n, ports)), vdd / 2) for n in nodes}
    return {"crossings": crossings, "energy": -res["m_qdd"] * vdd / CC_CYCLES, "q_end": res.get("m_qend")}


def conditional_capture_judge(crossings: dict, e_d1: float, e_d0: float, ratio_max: float) -> tuple:
    """(ok, reason).  crossings: {(q, node): count}, reported per net (its worst node)."""
    moved = {}
    for (q, node), n in crossings.items():
        if n:
            moved[(q, pex.net_of(node))] = max(n, moved.get((q, pex.net_of(node)), 0))
    ratio = e_d1 / e_d0
    inside = 1 / ratio_max <= ratio <= ratio_max
    reasons = [f"D=Q={q} held: {net} crosses VDD/2 {n} times" for (q, net), n in sorted(moved.items())]
    energy = (f"E(D=1 held)/E(D=0 held) = {e_d1 * 1e15:.3f}/{e_d0 * 1e15:.3f} fJ = {ratio:.3f}, "
              f"{'within' if inside else 'outside'} [{1 / ratio_max:.3f}, {ratio_max:.3f}]")
    if not inside:
        reasons.insert(0, energy)
    ok = not reasons
    return ok, (f"no watched node crosses VDD/2; {energy}" if ok else "; ".join(reasons))


def conditional_capture(cell, netlist: Path, corner: str, run_dir: Path) -> Verdict:
    """Two held-data runs (D = Q = 0, D = Q = 1).  Watched: every node of the set stack (the NMOS
    stack of the manifest's conditional-capture device, up to the set node: X, S1, S2, S3) and of
    the reset stack (the NMOS stack under the storage node QI: QI, R1, R2), kpex sub-nodes included."""
    netlist = Path(netlist).resolve()
    limit = held_energy_limit(cell)
    c = circuit(cell, netlist)
    nodes = sub_nodes(netlist, c.set_stack + c.reset_stack)
    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip((0, 1), pool.map(lambda q: held_data_run(cell, netlist, corner, q, run_dir, c, nodes), (0, 1))))
    vdd = _vdd(corner)
    lost = [q for q in (0, 1) if runs[q]["q_end"] is None or abs(runs[q]["q_end"] - q * vdd) > LEVEL_TOLERANCE * vdd]
    crossings = {(q, n): k for q in (0, 1) for n, k in runs[q]["crossings"].items()}
    ok, reason = conditional_capture_judge(crossings, runs[1]["energy"], runs[0]["energy"], limit)
    if lost:
        ok, reason = False, f"Q did not hold with D=Q={lost} held; " + reason
    return Verdict("conditional_capture", corner, netlist, ok, reason,
                   {"energy_d1": runs[1]["energy"], "energy_d0": runs[0]["energy"],
                    "ratio": runs[1]["energy"] / runs[0]["energy"], "ratio_max": limit,
                    "crossings": {f"q{q}:{n}": k for (q, n), k in crossings.items() if k},
                    "watched": list(nodes)})


# --- (d) retention --------------------------------------------------------------------------

# (stored Q, clock stopped at its peak, EN, D after the clock stopped)
RETENTION_CASES = list(itertools.product((0, 1), (0, 1), (0, 1), (0, 1)))


def _case_name(case) -> str:
    q, peak, en, d = case
    return f"Q={q} clock {'peak' if peak else 'trough'} EN={en} D={d}"


def _retention_bench(cell, netlist: Path, corner: str, run_dir: Path, c: Circuit):
    """Deck lines shared by (i) and (ii): one instance per case of a copy of the netlist whose
    storage nets are ports, each forced to its state through a switch that Vforce opens; inputs
    come from the caller.  Returns (lines, exposed netlist, {case: {port: bench net}})."""
    net = pex.parse(netlist)
    forced = [c.qi, c.qb, c.set_node]
    net.ports = net.ports + [n for n in forced if n not in net.ports]
    exposed = Path(run_dir) / f"{cell.name}.exposed.spice"
    exposed.parent.mkdir(parents=True, exist_ok=True)
    exposed.write_text(net.text())
    vdd = _vdd(corner)
    lines = [f"* retention {cell.name} at {corner}: {netlist}", spice.corner_header(corner).rstrip(),
             f".include {exposed.resolve()}", f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"Vforce_hi force_hi 0 {vdd}", "Vforce_lo force_lo 0 0",
             ".model release sw vt=0.5 vh=0 ron=1 roff=1e15"]
    conns = {}
    for i, case in enumerate(RETENTION_CASES):
        q = case[0]
        conn = {p: p for p in RAILS}
        conn.update({p: f"k{i}_{p.lower()}" for p in net.ports if p not in RAILS})
        conns[case] = conn
        lines.append(pex.instance_line(f"XK{i}", exposed, conn))
        lines.append(f"CK{i}q {conn[c.q]} 0 {Q_LOAD_F:.3g}")
        for n, level in c.storage(q).items():
            if n in forced:
                lines.append(f"SK{i}_{n} {conn[n]} force_{'hi' if level else 'lo'} force 0 release")
    return lines, exposed, conns


def _node(conn: dict, inst: int, node: str) -> str:
    return conn[node] if node in conn else f"xk{inst}.{node}"


def retention_dc_judge(levels: dict, c: Circuit, vdd: float) -> dict:
    """Failures of (i): levels {(case, node): V} -> {(case, net): worst V} of the storage nets with
    a node outside LEVEL_TOLERANCE x VDD of its state's rail."""
    out = {}
    for (case, node), v in levels.items():
        net, want = pex.net_of(node), c.storage(case[0])[pex.net_of(node)] * vdd
        if abs(v - want) >= LEVEL_TOLERANCE * vdd and abs(v - want) > abs(out.get((case, net), want) - want):
            out[(case, net)] = v
    return out


def retention_dc(cell, netlist: Path, corner: str, run_dir: Path, c: Circuit) -> tuple:
    """(failures, worst deviation from the rail in V): each case's operating point with the state
    forced, then released (Vforce swept 1 -> -0.5 opens the switches; continuation keeps the state
    if it is one: a .nodeset alone let Newton settle in the other state at ss)."""
    vdd = _vdd(corner)
    lines, exposed, conns = _retention_bench(cell, netlist, corner, run_dir, c)
    lines.append("Vforce force 0 1")
    nets = list(c.storage(0))
    nodes = sub_nodes(exposed, nets)
    for i, case in enumerate(RETENTION_CASES):
        _, peak, en, d = case
        conn = conns[case]
        for pin, level in (("CLK", peak), ("EN", en), ("D", d)):
            lines.append(f"VK{i}_{pin} {conn[pin]} 0 {level * vdd}")
    saves = [f"v({_node(conns[case], i, n)})" for i, case in enumerate(RETENTION_CASES) for n in nodes]
    lines += [f".save {s}" for s in saves]
    _, data = _run_raw(lines, "dc Vforce 1 -0.55 -0.1", run_dir, f"retention_dc_{corner}")
    levels = {(case, n): float(_vector(data, _node(conns[case], i, n))[-1])
              for i, case in enumerate(RETENTION_CASES) for n in nodes}
    worst = max(abs(v - c.storage(case[0])[pex.net_of(n)] * vdd) for (case, n), v in levels.items())
    lost = retention_dc_judge(levels, c, vdd)
    return [f"DC, {_case_name(case)}: {net} at {v:.3f} V" for (case, net), v in sorted(lost.items())], worst


def _clock_pwl(vdd: float, t_stop: float) -> str:
    """The sine from its trough, sampled every CLOCK_SAMPLE, held from t_stop on."""
    T = spec.sine_period()
    n = int(round(t_stop / CLOCK_SAMPLE))
    pts = [(k * t_stop / n, vdd / 2 * (1 - math.cos(2 * math.pi * k * t_stop / n / T))) for k in range(n + 1)]
    return "PWL(" + " ".join(f"{t * 1e12:.2f}p {v:.6g}" for t, v in pts) + ")"


def retention_transient_deck(cell, netlist: Path, corner: str, run_dir: Path, c: Circuit):
    """(ii): the state forced at the DC point (clock at its trough, EN low, D = Q) and released at
    0.15 ns; the sine runs one cycle (so stack nodes hold what a running clock leaves), EN rises at
    the falling crossing for the EN-high cases (as the gating gate enters gating), the clock stops
    at its trough (T) or peak (1.5 T), D takes its case value 1 ns later, and RETENTION_S follow.

    Step: the running cycle is a PWL whose corners (every CLOCK_SAMPLE) ngspice must step on, at
    most 20 ps apart, finer where its error control asks.  Once the clock stops nothing drives the
    cell: what is left is leakage drift (microseconds), so the maximum step is RETENTION_MAX_STEP
    (1000 points over 10 us); the error control still shortens it wherever a node moves fast.
    Checked against a 1 ns maximum step (good cell and four faults at ss): the same crossings, first
    crossings within 10 ns (8.443 vs 8.434 us), storage margins within 5 mV, at 3.3x less CPU."""
    vdd, T = _vdd(corner), spec.sine_period()
    lines, exposed, conns = _retention_bench(cell, netlist, corner, run_dir, c)
    lines.append("Vforce force 0 DC 1 PWL(0 1 100p 1 200p 0)")
    stops = {0: T, 1: 1.5 * T}
    for peak, t_stop in stops.items():
        lines.append(f"VCLK{peak} clk_stop{peak} 0 DC {peak * vdd} {_clock_pwl(vdd, t_stop)}")
    t_en, half = (CHANGE_PHASE * T) * 1e9, DATA_RAMP_NS / 2
    for i, case in enumerate(RETENTION_CASES):
        q, peak, en, d = case
        conn = conns[case]
        lines.append(f"VK{i}_CLK {conn['CLK']} clk_stop{peak} 0")
        lines.append(f"VK{i}_EN {conn['EN']} 0 " + (f"PWL(0 0 {t_en - half:.4f}n 0 {t_en + half:.4f}n {vdd})" if en else "0"))
        t_d = (stops[peak] + 1e-9) * 1e9
        lines.append(f"VK{i}_D {conn['D']} 0 " + (f"PWL(0 {q * vdd} {t_d - half:.4f}n {q * vdd} {t_d + half:.4f}n {d * vdd})"
                                                    if d != q else f"{q * vdd}"))
    t_end = 1.5 * T + RETENTION_S
    lines.append(f"* tran: maximum step {RETENTION_MAX_STEP * 1e9:g} ns after the clock stops (see the docstring)")
    return lines, exposed, conns, stops, t_end


def retention_transient(cell, netlist: Path, corner: str, run_dir: Path, c: Circuit) -> tuple:
    """(failures, smallest distance to VDD/2 of a storage node in V): storage nodes never cross
    VDD/2 after the release; with EN high the nodes of both capture stacks, which EN clamps, hold
    too, from the clock's stop on (not every node: the data NOR's own stack node follows D)."""
    vdd = _vdd(corner)
    lines, exposed, conns, stops, t_end = retention_transient_deck(cell, netlist, corner, run_dir, c)
    storage = sub_nodes(exposed, list(c.storage(0)))
    gated = sub_nodes(exposed, set(c.storage(0)) | set(c.set_stack) | set(c.reset_stack))
    watch = {case: (gated if case[2] else storage) for case in RETENTION_CASES}
    saves = sorted({f"v({_node(conns[case], i, n)})" for i, case in enumerate(RETENTION_CASES) for n in watch[case]})
    lines += [f".save {s}" for s in saves]
    _, data = _run_raw(lines, f"tran 1n {t_end * 1e9:.4f}n 0 {RETENTION_MAX_STEP * 1e9:g}n", run_dir,
                       f"retention_tran_{corner}")
    t = data["time"]
    traces = {}
    for i, case in enumerate(RETENTION_CASES):
        for n in watch[case]:
            held = t >= (0.3e-9 if n in storage else stops[case[1]])
            traces[(case, n)] = (t[held], _vector(data, _node(conns[case], i, n))[held])
    margin = min(float(abs(v - vdd / 2).min()) for (case, n), (_, v) in traces.items() if n in storage)
    return [f"{RETENTION_S * 1e6:g} us hold, {_case_name(case)}: {net} crosses VDD/2 {k} times, first at {t1 * 1e6:.3f} us"
            for (case, net), (k, t1) in sorted(retention_transient_judge(traces, vdd).items())], margin


def retention_transient_judge(traces: dict, vdd: float) -> dict:
    """Failures of (ii): traces {(case, node): (t, v)} -> {(case, net): (crossings of its worst
    node, first crossing time)} for the nets with a node that crosses VDD/2."""
    moved = {}
    for (case, node), (t, v) in traces.items():
        k = count_crossings(v, vdd / 2)
        if k and k > moved.get((case, pex.net_of(node)), (0,))[0]:
            moved[(case, pex.net_of(node))] = (k, first_crossing(t, v, vdd / 2))
    return moved


def first_crossing(t, v, threshold: float) -> float:
    side = [x for x in zip(t, v - threshold) if x[1] != 0]
    return next(t1 for (_, a), (t1, b) in zip(side, side[1:]) if (a > 0) != (b > 0))


def retained_while_gated(result, c: Circuit) -> tuple:
    """(iii) on a gating.GatingResult (EN high, the clock running, D toggling): (ok, reason) for the
    storage nodes of Q = result.q_stored: no crossing, and Q at its level."""
    moved = {n: k for n, k in result.crossings.items() if k and pex.net_of(n) in c.storage(0)}
    vdd = _vdd(result.corner)
    q_off = [v for v in result.q_level if abs(v - result.q_stored * vdd) >= LEVEL_TOLERANCE * vdd]
    reasons = [f"{n} crosses VDD/2 {k} times" for n, k in sorted(moved.items())]
    if q_off:
        reasons.append(f"Q at {q_off[0]:.3f} V, not {result.q_stored * vdd:g} V")
    return not reasons, "; ".join(reasons) or "storage nodes hold"


def retention(cell, netlist: Path, corner: str, run_dir: Path) -> Verdict:
    """(i) at every corner; (ii) at RETENTION_CORNERS, and only if (i) holds (a state DC does not
    keep is lost already).  (iii) is judged on the gating gate's run (retained_while_gated)."""
    netlist = Path(netlist).resolve()
    c = circuit(cell, netlist)
    fails, worst = retention_dc(cell, netlist, corner, run_dir, c)
    values = {"storage": list(c.storage(0)), "dc_worst_deviation": worst, "failures": fails}
    if not fails and corner in RETENTION_CORNERS:
        fails, values["transient_margin"] = retention_transient(cell, netlist, corner, run_dir, c)
        values["failures"] = fails
    ok = not fails
    if ok:
        reason = (f"storage nodes {', '.join(c.storage(0))} hold: DC within {worst * 1e3:.2f} mV of their rails"
                  + (f"; {RETENTION_S * 1e6:g} us hold {values['transient_margin'] * 1e3:.0f} mV from VDD/2 at closest"
                     if "transient_margin" in values else ""))
    else:
        reason = "; ".join(fails[:4]) + (f" (and {len(fails) - 4} more)" if len(fails) > 4 else "")
    return Verdict("retention", corner, netlist, ok, reason, values)


GATES = {"nor_trip": nor_trip, "conditional_capture": conditional_capture, "retention": retention}


def check(cell, netlist: Path, corners, run_dir: Path, gates=None) -> list:
    """[Verdict] of the given gates (default all) at each corner, two at a time."""
    jobs = [(g, c) for g in (gates or GATES) for c in corners]
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda j: GATES[j[0]](cell, netlist, j[1], Path(run_dir) / j[0] / j[1]), jobs))


def main(argv=None) -> int:
    from .cells import cell as registry_cell
    from .cli import ArgumentParser
    ap = ArgumentParser(prog="python -m ivrclk.properties", description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--corner", action="append", help="default: spec.yaml's signoff_corners")
    ap.add_argument("--netlist", type=Path, help="default: the cell's extracted netlist")
    ap.add_argument("--jobs", type=int, default=None, help="ngspice processes at once")
    a = ap.parse_args(argv)
    spice.set_job_limit(a.jobs)
    c = registry_cell(a.cell)
    netlist = a.netlist or pex.ensure_extracted(c)
    verdicts = check(c, netlist, a.corner or spec.spec()["signoff_corners"], RUN_DIR / c.name / "cli")
    for v in verdicts:
        print(v)
    return 0 if all(v.ok for v in verdicts) else 1


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
