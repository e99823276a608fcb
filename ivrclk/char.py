"""Characterize a sine-clocked flop with our own ngspice benches (lctime is not served here; see
shared/notes/characterization.md).  Every figure of the Liberty comes from a bench in this file.

The clock is the resonant sine SIN(vdd/2 vdd/2 f 0 0 -90): it starts at its trough at t=0 and its
rising 50% crossings ("edges") fall at T/4 + k*T.  Every transient starts from a DC operating point
whose storage nets are held (.ic) at the stated Q, the clock at its trough: Q "held since the DC
point", the slowest history this flop has (a running clock approaches it from below).  Edge 0
changes nothing; the edge under test is edge 1.
Data and enable ramps are linear with a 10-90% time equal to the sine's 10-90% edge (the Liberty's
one-point transition index).  The constants below are the bench conventions; liberty.py prints them
in every Liberty header.

Netlists are instantiated by port name, so the extracted netlist (whose port order is the
extractor's own) and the schematic are interchangeable.  Transients run in a process pool, one run
folder per worker, ngspice one thread per run; a bisection is a thread that waits for its runs.
"""
from __future__ import annotations

import argparse
import contextvars
import hashlib
import json
import multiprocessing
import os
import re
import resource
import sys
import threading
from collections import defaultdict
from concurrent.futures import FIRST_EXCEPTION, CancelledError, ProcessPoolExecutor, ThreadPoolExecutor, wait
from contextlib import contextmanager
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import BUILD, ROOT
from . import cdl, spice
from .spec import corner as spec_corner
from .spec import sine_edge_10_90, sine_frequency, sine_period, spec


class CharError(RuntimeError):
    """A bench gave an answer that cannot be used (wrong state, non-monotonic check, bad bracket)."""


# ---------------------------------------------------------------------------------------------
# Bench conventions (printed in the Liberty header)
# ---------------------------------------------------------------------------------------------
LOADS_PF = (0.001, 0.005, 0.010, 0.020, 0.040)   # Q load axis of the delay and power tables
CONSTRAINT_LOAD_PF = 0.005                        # Q load of setup/hold and energy-per-cycle benches
PUSHOUT = 0.10            # setup/hold pass: clk->Q at most 10% above its reference
LEVEL_TOLERANCE = 0.10    # Q "settled" / "held" = within 10% of VDD of the expected level
PROBES = 4                # interior pass/fail probes of every bisection bracket (monotonic check)
BISECTION_STEPS = 10      # halvings after the probes: bracket/5/1024, about 0.5 ps
# points checked above every result, all of which must pass: a glitch window just past the boundary
# (pass/fail not monotonic there) moves the result above it, to the contiguous safe side
# points above a search's result that must pass too (the contiguous safe side); none of eight (2, 5, 10,
# 20, 40, 80, 160, 320 ps) ever failed on this flop at tt, ss or ff, so four of them are kept
SAFE_SIDE_OFFSETS = (10e-12, 40e-12, 160e-12, 320e-12)
SAFE_SIDE_ROUNDS = 3
SETUP_BRACKET_LOW = -1.0e-9   # data 1 ns after the edge: must fail
HOLD_BRACKET_HIGH = 2.0e-9    # hold: from -lead (the pin never leaves its old level) to 2 ns
TRAN_STEP = 10e-12        # .tran maximum step of the benches not named below
# setup/hold benches and their reference clk->Q (trapezoidal integration, the default).  At 20 ps EN rising's
# setup boundary moved by 27 ps at ff and 9 ps at tt (shared/cases/c-08, issue 21); at 10 ps by 3-5 ps; at 5 ps
# it lies where 2 ps and 1 ps put it (tt +122.5/+124 ps, ff +42/+45 ps for the case's 40 ps EN edge), and every
# table entry at tt, ss and ff lies within 1.8 ps of a characterization at 2.5 ps (40 of 96 identical, 87 within
# 0.7 ps, the bisection's resolution).  A run costs about 3.2 times one at 20 ps.
CONSTRAINT_STEP = 5e-12
TABLE_STEP = 5e-12        # clk->Q tables: a 37 ps Q edge needs it (10 ps overstated it by 2.7 ps)
# no-change, pulse and pattern benches: a gated cycle's supply energy (a few aJ) is the 1e-3 difference of two
# +-3 fJ halves.  At 10 ps and the default reltol it came out 20-50% off (tt gated cycle 2.76 aJ, 3.41 at
# 2 ps) and moved by 0.3 aJ with the solver and the integration rule; at 5 ps and reltol 1e-4 a gated
# D pulse is within 0.1 aJ of 2 ps and .meas integ agrees with a trapezoid within 0.01 aJ.
POWER_STEP = 5e-12
POWER_RELTOL = 1e-4
ENERGY_PATTERN_CYCLES = 4  # whole cycles integrated for energy per cycle
STATE_RAILS = ("VDD", "VSS")
PULSE_GAP = 1.05          # a data pulse's two ramps: centres this many full ramps apart at least
# The setup/hold tables' constrained-pin transition axis: real data edges (a kit flop's Q edge is
# 26-32 ps), then the sine's own edge (input_t1090()).  At the last point every arc is searched over its
# whole bracket as before; the others are searched from the neighbouring point's result (a seeded
# bracket, widened by doubling until it encloses the boundary), for the arc that decided that point's
# table value, and the other start state is run once at the result (it passes: the value is the max).
DATA_EDGES = (20e-12, 40e-12, 200e-12)
SEED_HALF_WIDTH = 40e-12      # seeded bracket: the seed +- this, doubled outward until it encloses
SEED_RESOLUTION = 0.7e-12     # seeded bisection stops at this bracket width (the full search's ~0.7 ps)
SEED_SAFE_OFFSETS = (10e-12,)   # a point above a seeded result that must pass too (its bracket's end passed)
# The early (min) view's clk->Q tables: the fastest running history.  Q toggles at every edge (a Q held
# longer is slower), D with the fastest data edge of the constraint axis, arriving at the clock peak
# after the previous edge (CLK still high: the fast plateau) and, in a second run, at the trough (the
# reference arrival); the table value is the smallest over both runs and over the edges after the first
# (edge 1 follows the held DC history).  Measured on the extracted flop at ss, Q falling: 823 ps held,
# 709 ps toggling with D at the trough.
TOGGLE_EDGES = 8
TOGGLE_ARRIVALS = {"peak": 0.75, "trough": 0.25}     # D's 50% crossing this many periods before each edge


def reference_lead() -> float:
    """Reference arrival of data before the edge: the sine's trough, a quarter period early.
    Half a period early is the falling 50% crossing, where this flop's clk->Q lies between its two
    plateaus (data arriving while CLK is still high pre-discharges the stack and gives a faster
    clk->Q); the trough lies on the slower plateau, so the tables are the conservative ones."""
    return sine_period() / 4


def early_lead() -> float:
    """Early data (EN rising must block its capture): at the clock peak after the previous edge,
    3T/4 before the edge under test, the earliest arrival clear of the previous edge.  The stack then
    discharges during the whole high phase: the fastest capture, the hardest one to block."""
    return 0.75 * sine_period()


def enable_fall_lead() -> float:
    """Upper end of EN falling's setup bracket (the flop is enabled again): 0.6 T early, while CLK
    is still high.  CKB = NOR(CLK, EN) can only charge, through its weak pull-up, while both are low;
    an EN that falls at the trough leaves too little of the low phase and the capture fails."""
    return 0.6 * sine_period()


def hold_bracket() -> tuple:
    """A hold lag of -lead puts the pin's change a reference lead before the edge: the failing end."""
    return (-reference_lead(), HOLD_BRACKET_HIGH)


def full_ramp() -> float:
    """0-100% duration of a data/enable ramp (its 10-90% time is the index)."""
    return input_t1090() / 0.8


def pulse_start(t_back: float, test_edge: int = 1, t1090: float = None) -> float:
    """Arrival (50%) of a data value that leaves again at t_back: as late as a full-swing pulse
    allows (its ramp ends 5% of a ramp before the ramp back starts: a pulse that never reaches the
    rail is no data value), at most at the reference arrival, never before the clock peak after the
    previous edge.  t1090: the pulse's 10-90% ramp time (default the index)."""
    e = edge(test_edge)
    full = full_ramp() if t1090 is None else t1090 / 0.8
    return max(edge(test_edge - 1) + sine_period() / 4,
               min(e - reference_lead(), t_back - PULSE_GAP * full))


def edge(k: int) -> float:
    """Time of the k-th rising 50% crossing of the sine."""
    return sine_period() / 4 + k * sine_period()


def input_t1090() -> float:
    """10-90% time of the benches' data/enable ramps = the sine's 10-90% edge (the clock pin's index
    and the last point of the constraint tables' data axis)."""
    return sine_edge_10_90()


def data_edges() -> list:
    """The constraint tables' constrained-pin transition axis (10-90%, s), ascending."""
    return list(DATA_EDGES) + [input_t1090()]


# ---------------------------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------------------------
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)


@dataclass(frozen=True)
class Netlist:
    """One .SUBCKT in ngspice form, with the facts the benches need."""
    cell: str
    path: Path          # the file it came from
    kind: str           # extracted | schematic | kit-schematic | kit-extracted | damaged ...
    text: str           # .SUBCKT ... .ENDS, ngspice syntax
    ports: tuple
    probes: tuple = ()  # internal nets exposed as extra ports (for nodesets and DC probes)

    @property
    def sha(self) -> str:
        return hashlib.sha256(self.text.encode()).hexdigest()[:16]

    def elements(self):
        """Element lines (continuations joined) of the body."""
        out = []
        for line in _join_continuations(self.text.splitlines()):
            s = line.strip()
            if not s or s.startswith("*") or s.startswith("."):
                continue
            out.append(s)
        return out

    def nodes(self) -> set:
        nodes = set()
        for e in self.elements():
            nodes.update(_element_nodes(e))
        return nodes

    def mos(self):
        """(name, d, g, s, b, model) of every MOS device."""
        out = []
        for e in self.elements():
            parts = e.split()
            if parts[0][0] in "XxMm" and len(parts) >= 6 and re.search(r"nmos|pmos", parts[5], re.I):
                out.append(tuple(parts[:6]))
        return out

    def exposing(self, nets) -> "Netlist":
        """The same netlist with internal nets appended to the port list, so a bench can reach them."""
        have = self.nodes()
        missing = [n for n in nets if n not in have]
        if missing:
            raise cdl.NetlistError(f"{self.path}: no net {', '.join(missing)} in .SUBCKT {self.cell}")
        lines = self.text.splitlines()
        for i, line in enumerate(lines):
            if _SUBCKT.match(line):
                # ports may continue on '+' lines; append ours to the last header line
                j = i
                while j + 1 < len(lines) and lines[j + 1].startswith("+"):
                    j += 1
                lines[j] = lines[j] + " " + " ".join(nets)
                break
        return replace(self, text="\n".join(lines) + "\n", ports=self.ports + tuple(nets),
                       probes=self.probes + tuple(nets))

    def driver_gate(self, node: str) -> str:
        """The common gate net of the devices whose drain or source is `node` (the input of the
        inverter that drives it).  Found by connectivity, so it also works on an extracted netlist
        whose internal nets carry no names."""
        base = _base(node)
        gates = {m[2] for m in self.mos() if _base(m[1]) == base or _base(m[3]) == base}
        bases = {_base(g) for g in gates}
        if len(bases) != 1:
            raise cdl.NetlistError(f"{self.path}: {base} is not driven by one inverter "
                                   f"(gate nets {sorted(bases)})")
        return sorted(gates)[0]

    def nor_output(self, a: str, b: str) -> str:
        """The net pulled down by two NMOS in parallel gated by nets a and b (a NOR's output): how
        CKB = NOR(CLK, EN) is found in an extracted netlist whose internal nets have no names."""
        down = {}
        for _, d, g, s_, _, model in self.mos():
            if "nmos" in model.lower() and _base(g) in (a, b):
                for x, y in ((d, s_), (s_, d)):
                    if _base(y) in STATE_RAILS:
                        down.setdefault(_base(x), set()).add(_base(g))
        hits = sorted(n for n, gates in down.items() if gates == {a, b})
        if len(hits) != 1:
            raise cdl.NetlistError(f"{self.path}: no single NOR({a}, {b}) output (found {hits})")
        return hits[0]

    def state_nodes(self, output: str = "Q") -> tuple:
        """(QB, QI): the storage net driving the output stage and the one driving it."""
        qb = self.driver_gate(output)
        return qb, self.driver_gate(qb)


def _join_continuations(lines):
    out = []
    for raw in lines:
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def _element_nodes(line: str):
    parts = line.split()
    kind = parts[0][0].upper()
    if kind in "RCL":
        return parts[1:3]
    if kind == "M":
        return parts[1:5]
    if kind == "X":
        args = [p for p in parts[1:] if "=" not in p]
        return args[:-1]   # the last plain token is the subcircuit/model name
    return []


def _base(node: str) -> str:
    """Net of an extracted sub-node: 'VSS.P0.nSD' -> 'VSS', '\\$12.$1.Metal1' -> '\\$12'."""
    return node.split(".")[0]


def read_spice_subckt(path: Path, cell: str, kind: str) -> Netlist:
    """The .SUBCKT `cell` of a SPICE file (extracted by ivrclk.pex, or the kit's spice/ netlist)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise cdl.NetlistError(f"{path}: cannot read ({e.strerror})") from e
    block, inside = [], False
    for raw in text.splitlines():
        m = _SUBCKT.match(raw)
        if m and m.group(1).lower() == cell.lower():
            inside = True
        if inside:
            block.append(raw)
            if _ENDS.match(raw):
                break
    if not block:
        raise cdl.NetlistError(f"{path}: no .SUBCKT {cell}")
    if not _ENDS.match(block[-1]):
        raise cdl.NetlistError(f"{path}: .SUBCKT {cell} has no .ENDS")
    header = _join_continuations(block)[0]
    ports = tuple(_SUBCKT.match(header).group(2).split())
    net = Netlist(cell, path, kind, "\n".join(block) + "\n", ports)
    floating = floating_rail_nodes(net)
    if floating:
        raise cdl.NetlistError(f"{path}: device terminals not on their rail's resistor network: "
                               f"{', '.join(sorted(floating))} (ivrclk.pex ties them; is this a raw kpex netlist?)")
    return net


def floating_rail_nodes(net: Netlist) -> set:
    """Sub-nodes of a rail (VSS.P0.nSD ...) that touch devices but no resistor: klayout-pex leaves
    them so when source diffusion reaches the rail only through Activ butted onto the tie."""
    on_r, on_dev = set(), set()
    for e in net.elements():
        if e[0] in "Rr":
            on_r.update(_element_nodes(e))
        elif e[0] in "XxMm":
            on_dev.update(_element_nodes(e))
    return {n for n in on_dev - on_r if "." in n and _base(n) in STATE_RAILS and _base(n) in net.ports}


def load_netlist(path, cell: str, kind: str = None) -> Netlist:
    """A CDL (hand-written, M lines) or a SPICE netlist (extracted, kit), as ngspice text."""
    path = Path(path)
    if path.suffix.lower() == ".cdl":
        sub = cdl.load_cell(path, cell)
        return Netlist(cell, path, kind or "schematic", cdl.to_ngspice(sub), tuple(sub.ports))
    return read_spice_subckt(path, cell, kind or "extracted")


def netlist_for(cell, source: str = "auto") -> Netlist:
    """The netlist to characterize: 'extracted' (cell.pex_netlist, extracted by ivrclk.pex from the
    cell's GDS, refreshed when older than the GDS or CDL), 'schematic' (the hand CDL, for development
    only), or 'auto' = extracted as soon as the cell has a GDS or an extracted netlist, else schematic."""
    from . import pex
    if source not in ("auto", "extracted", "schematic"):
        raise ValueError(f"source must be auto, extracted or schematic, not {source!r}")
    if source == "extracted" or (source == "auto" and (cell.gds.exists() or cell.pex_netlist.exists())):
        if cell.gds.exists():
            pex.ensure_extracted(cell)
        if not cell.pex_netlist.exists():
            raise CharError(f"{cell.pex_netlist}: no extracted netlist and no GDS {cell.gds} to extract")
        return load_netlist(cell.pex_netlist, cell.name, "extracted")
    return load_netlist(cell.cdl_path, cell.name, "schematic")


def relpath(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


# ---------------------------------------------------------------------------------------------
# Waveforms and decks
# ---------------------------------------------------------------------------------------------
def _ps(t: float) -> str:
    return f"{t * 1e12:.3f}p"


def sine_source(vdd: float, freq: float = None) -> str:
    f = freq or sine_frequency()
    return f"SIN({vdd / 2:.6g} {vdd / 2:.6g} {f:.6g} 0 0 -90)"


def ramp_pwl(level0: int, transitions, vdd: float, t1090: float = None) -> str:
    """PWL of a logic signal starting at level0 (0/1); transitions = [(t50, level)].  Each change is
    a linear full-swing ramp with the given 10-90% time centred on t50.  Overlapping ramps add (a
    runt pulse stays a runt), so a pulse narrower than a ramp is still drawn as the circuit sees it."""
    full = (t1090 or input_t1090()) / 0.8
    ramps, level = [], level0
    for t50, new in sorted(transitions, key=lambda tr: tr[0]):   # stable: equal times keep their order
        if new == level:
            continue
        ramps.append((t50 - full / 2, t50 + full / 2, (new - level) * vdd))
        level = new
    if not ramps:
        return f"{level0 * vdd:.6g}"
    if ramps[0][0] < 0:
        raise CharError(f"ramp starts before t=0 (t50={ramps[0][0] + full / 2:.3e} s)")
    pts = sorted({0.0} | {a for a, _, _ in ramps} | {b for _, b, _ in ramps})

    def value(t):
        return level0 * vdd + sum(dv * min(1.0, max(0.0, (t - a) / (b - a))) for a, b, dv in ramps)
    return "PWL(" + " ".join(f"{_ps(t)} {value(t):.6g}" for t in pts) + ")"


def pulse_clock(vdd: float, t1090: float, freq: float = None) -> str:
    """A square clock for the kit's flop: rises at T/4 (50%) like the sine's edges, 50% duty."""
    f = freq or sine_frequency()
    T = 1 / f
    tr = t1090 / 0.8
    return (f"PULSE(0 {vdd:.6g} {_ps(T / 4 - tr / 2)} {_ps(tr)} {_ps(tr)} "
            f"{_ps(T / 2 - tr)} {_ps(T)})")


@dataclass
class Deck:
    name: str
    corner: str
    netlist_file: Path
    netlist: Netlist
    sources: dict                      # pin -> SPICE source value (V or B expression)
    analysis: str
    meas: list = field(default_factory=list)
    load_pf: float = 0.0
    output: str = "Q"
    extra: list = field(default_factory=list)
    rails: dict = field(default_factory=lambda: {"VDD": "vdd", "VSS": "0"})

    def text(self) -> str:
        c = spec_corner(self.corner)
        out = [f"* {self.name} ({self.netlist.kind} {self.netlist.cell} {self.netlist.sha})",
               spice.corner_header(self.corner).rstrip(),
               f".include {self.netlist_file}",
               f"VDD vdd 0 {c['vdd']:.6g}"]
        for pin, src in self.sources.items():
            if src.startswith("B:"):
                out.append(f"B{pin} {pin.lower()} 0 V = {src[2:]}")
            else:
                out.append(f"V{pin} {pin.lower()} 0 {src}")
        nets = []
        for p in self.netlist.ports:
            if p in self.rails:
                nets.append(self.rails[p])
            elif p in self.netlist.probes:
                nets.append(f"probe_{_safe(p)}")
            else:
                nets.append(p.lower())
        missing = [p for p in list(self.sources) + [self.output] if p not in self.netlist.ports]
        if missing:
            raise cdl.NetlistError(f"{self.netlist.path}: .SUBCKT {self.netlist.cell} has no port "
                                   f"{', '.join(missing)} (ports {' '.join(self.netlist.ports)})")
        out.append(f"X1 {' '.join(nets)} {self.netlist.cell}")
        if self.load_pf:
            out.append(f"CL {self.output.lower()} 0 {self.load_pf * 1e3:.6g}f")
        out += self.extra
        # KLU: the same measurements here (a hold bench's Q peak moved by 3 uV of 1.2 V) at 78% of the time
        out.append(".options klu")
        out.append(self.analysis)
        out += self.meas
        out.append(".end")
        return "\n".join(out) + "\n"


def _safe(net: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", net).lower()


def probe_node(net: str) -> str:
    return f"probe_{_safe(net)}"


# ---------------------------------------------------------------------------------------------
# Runner: a process pool of ngspice runs, one run folder per worker
# ---------------------------------------------------------------------------------------------
def _worker_run(run_root: str, name: str, deck: str):
    run_dir = Path(run_root) / f"worker{os.getpid()}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    res = spice.run(deck, run_dir, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return res, cpu, str(run_dir / f"{name}.sp")


def default_workers() -> int:
    """The ngspice job limit (make's JOBS, given as --jobs): more workers would only wait for a slot."""
    return spice.job_limit()


class Measurements(dict):
    """One run's .meas results.  A failed .meas is absent; asking for it names the deck."""

    def __init__(self, values: dict, deck: str):
        super().__init__(values)
        self.deck = deck

    def __missing__(self, key):
        raise CharError(f"{self.deck}: ngspice did not measure {key} (see the .out beside it)")


class Stopped(CharError):
    """A run refused because an earlier measurement of the same characterization failed."""


class StopScope:
    """The runs of one characterization: its first failure stops the rest (no bisection goes on
    against a dead netlist), and the runs still queued are cancelled."""

    def __init__(self):
        self.first = None
        self.lock = threading.Lock()
        self.queued = []

    def fail(self, e: Exception):
        with self.lock:
            self.first = self.first or e
            queued, self.queued = self.queued, []
        for f in queued:
            f.cancel()

    def queue(self, fut):
        with self.lock:
            if self.first is None:
                self.queued.append(fut)
                return
        fut.cancel()

    def check(self):
        if self.first is not None:
            raise Stopped(f"not run: an earlier measurement failed: {self.first}")


_scope = contextvars.ContextVar("stop_scope", default=None)


@contextmanager
def stop_scope():
    """A StopScope of its own for the runs and parallel() calls made inside (one corner)."""
    token = _scope.set(StopScope())
    try:
        yield _scope.get()
    finally:
        _scope.reset(token)


# deck name (after its corner) -> the characterization stage it belongs to
STAGES = {"D": "constraints", "EN": "constraints", "clkq": "clk->Q tables", "qenergy": "Q power",
          "pulse": "pin power", "steady": "clock power", "pincap": "pin capacitance", "leak": "leakage",
          "pattern": "energy patterns", "nortrip": "NOR trip"}


def stage_of(deck) -> str:
    rest = deck.name[len(deck.corner) + 1:] if deck.name.startswith(deck.corner + "_") else deck.name
    return STAGES.get(rest.split("_", 1)[0], "other")


class Runner:
    """Submit decks from any thread; identical decks run once.  Counts runs and CPU per tag.  A run
    inside a failed StopScope is refused (Stopped)."""

    def __init__(self, run_root: Path, workers: int = None):
        self.run_root = Path(run_root)
        self.run_root.mkdir(parents=True, exist_ok=True)
        self.workers = workers or default_workers()
        # fork every worker now, while this process has no other threads yet; the pool never forks
        # again once it holds `workers` processes
        self.pool = ProcessPoolExecutor(self.workers, mp_context=multiprocessing.get_context("fork"))
        for f in [self.pool.submit(os.getpid) for _ in range(self.workers)]:
            f.result()
        self.lock = threading.Lock()
        self.memo = {}
        self.cpu = defaultdict(float)
        self.runs = defaultdict(int)
        self.stage_cpu = defaultdict(float)     # (tag, stage) -> CPU s: the benchmark's breakdown
        self.netlist_files = {}

    def netlist_file(self, net: Netlist) -> Path:
        with self.lock:
            key = net.sha
            if key not in self.netlist_files:
                p = self.run_root / f"{_safe(net.cell)}_{net.kind}_{key}.sp"
                p.write_text(net.text)
                self.netlist_files[key] = p
            return self.netlist_files[key]

    def run(self, deck: Deck, tag: str = None) -> dict:
        scope = _scope.get()
        if scope:
            scope.check()
        text = deck.text()
        key = hashlib.sha256(text.encode()).hexdigest()
        tag = tag or deck.corner
        with self.lock:
            fut = self.memo.get(key)
            fresh = fut is None or fut.cancelled()
            if fresh:
                fut = self.memo[key] = self.pool.submit(_worker_run, str(self.run_root), deck.name, text)
        if scope and fresh:
            scope.queue(fut)
        try:
            res, cpu, path = fut.result()
        except CancelledError:
            raise Stopped(f"{deck.name}: cancelled: an earlier measurement failed: {scope and scope.first}")
        except Exception as e:
            if fresh:
                self._count(tag, 0.0, deck)     # a failed run costs a run too
            if scope:
                scope.fail(e)
            raise
        if fresh:
            self._count(tag, cpu, deck)
        return Measurements(res, path)

    def _count(self, tag, cpu, deck=None):
        with self.lock:
            self.cpu[tag] += cpu
            self.runs[tag] += 1
            if deck is not None:
                self.stage_cpu[(tag, stage_of(deck))] += cpu

    def stages(self, tag) -> dict:
        """{stage: CPU s} of one tag (a corner), for the cost benchmark (ivrclk.bench_cost)."""
        return {st: round(cpu, 3) for (t, st), cpu in sorted(self.stage_cpu.items()) if t == tag}

    def close(self):
        self.pool.shutdown()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def parallel(calls, threads: int = 64):
    """Run zero-argument callables in threads (they mostly wait for ngspice); results in order.
    The calls share the caller's StopScope (or a new one): the first failure stops the rest, and
    it is raised once every thread has returned."""
    calls = list(calls)
    if not calls:
        return []
    scope = _scope.get() or StopScope()

    def call(c):
        _scope.set(scope)
        try:
            return c()
        except Exception as e:
            scope.fail(e)
            raise

    with ThreadPoolExecutor(min(threads, len(calls))) as ex:
        futs = [ex.submit(contextvars.copy_context().run, call, c) for c in calls]
        wait(futs, return_when=FIRST_EXCEPTION)
        if scope.first is not None:
            for f in futs:
                f.cancel()
    errors = [f.exception() for f in futs if not f.cancelled() and f.exception()]
    if errors:      # the failure itself rather than a Stopped that followed it
        raise next((e for e in errors if not isinstance(e, Stopped)), errors[0])
    if any(f.cancelled() for f in futs):
        scope.check()   # a failure outside these calls stopped them
    return [f.result() for f in futs]


# ---------------------------------------------------------------------------------------------
# The flop's benches
# ---------------------------------------------------------------------------------------------
@dataclass
class FlopBench:
    """Benches of one flop netlist at one corner.  steer: start every transient from a DC operating
    point whose storage nets are held at the stated Q (.ic on QB and QI, found by connectivity), so
    the history is the one the Liberty header states, not the solver's pick."""
    netlist: Netlist
    corner: str
    runner: Runner
    clock: str = "CLK"
    data: str = "D"
    enable: str = "EN"
    output: str = "Q"
    tag: str = None
    clock_wave: str = None      # SPICE source of the clock; default the spec's sine
    fixed: dict = field(default_factory=dict)   # other input pins held at a level (RESET_B: 1)
    steer: bool = False
    data_t1090: float = None    # 10-90% time of the D and EN ramps; None: the sine's edge (the index)

    def __post_init__(self):
        self.vdd = float(spec_corner(self.corner)["vdd"])
        self.T = sine_period()
        self.file = self.runner.netlist_file(self.netlist)
        self.tag = self.tag or self.corner
        self.clock_wave = self.clock_wave or sine_source(self.vdd)
        self._state = None

    def _inputs(self, **levels):
        """Sources of every input: the clock, the given pins, the fixed pins."""
        src = {self.clock: self.clock_wave}
        for pin, wave in levels.items():
            if pin in self.netlist.ports:
                src[pin] = wave
        for pin, level in self.fixed.items():
            src[pin] = f"{level * self.vdd:.6g}"
        return src

    def data_ramp(self, level0, events):
        """PWL of D or EN at the bench's data edge (data_t1090)."""
        return ramp_pwl(level0, list(events), self.vdd, self.data_t1090)

    # -- building blocks -------------------------------------------------------------------
    def state_netlist(self):
        """(netlist with QB and QI exposed, its file, (QB, QI))."""
        if self._state is None:
            nets = self.netlist.state_nodes(self.output)
            net = self.netlist.exposing(list(nets))
            self._state = (net, self.runner.netlist_file(net), nets)
        return self._state

    def _deck(self, name, sources, analysis, meas, load_pf=0.0, extra=(), netlist=None, file=None, q_dc=None):
        """q_dc: the Q of the DC operating point the transient starts from (with steer)."""
        extra = list(extra)
        if self.steer and q_dc is not None and netlist is None:
            netlist, file, (qb, qi) = self.state_netlist()
            extra.append(f".ic v({probe_node(qb)})={(1 - q_dc) * self.vdd:.6g} "
                         f"v({probe_node(qi)})={q_dc * self.vdd:.6g}")
        return Deck(f"{self.corner}_{name}", self.corner, file or self.file, netlist or self.netlist,
                    sources, analysis, list(meas), load_pf, self.output, extra)

    def _run(self, deck):
        return self.runner.run(deck, self.tag)

    def _tran(self, tstop, step=None):
        return f".tran {_ps(step or TRAN_STEP)} {_ps(tstop)}"

    # -- capture: one clock edge under test ------------------------------------------------
    def capture(self, name, q_old, d_events=(), en_events=(), test_edge=1, expect="rise",
                load_pf=CONSTRAINT_LOAD_PF, energy=False, en0=0, step=None, d0=None, q_dc=None):
        """Run one capture bench; returns the raw measurements (s, V, C) with keys
        qpre, clkq, qtr, qend, qmax, qmin, [qx2], [energy].  q_old is Q before the edge under test;
        D starts at d0 (default q_old), EN at en0, Q at q_dc (default q_old) in the DC operating point
        at t=0 (the clock at its trough).  qx2 (present only if Q crossed VDD/2 twice) and the levels
        are taken from a quarter period before the edge to three quarters after it."""
        T, v = self.T, self.vdd
        e = edge(test_edge)
        t0, tend = e - T / 4, e + 0.75 * T
        d = self.data_ramp(q_old if d0 is None else d0, d_events)
        en = self.data_ramp(en0, en_events)
        meas = [f".meas tran m_qpre find v(q) at={_ps(t0)}",
                f".meas tran m_qend find v(q) at={_ps(tend - 1e-12)}",
                f".meas tran m_qmax max v(q) from={_ps(t0)} to={_ps(tend - 1e-12)}",
                f".meas tran m_qmin min v(q) from={_ps(t0)} to={_ps(tend - 1e-12)}",
                f".meas tran m_qx2 when v(q)={v / 2:.6g} td={_ps(t0)} cross=2"]
        if expect in ("rise", "fall"):
            lo, hi = (0.1 * v, 0.9 * v) if expect == "rise" else (0.9 * v, 0.1 * v)
            meas += [f".meas tran m_clkq trig v(clk) val={v / 2:.6g} td={_ps(t0)} rise=1 "
                     f"targ v(q) val={v / 2:.6g} td={_ps(t0)} {expect}=1",
                     f".meas tran m_qtr trig v(q) val={lo:.6g} td={_ps(t0)} {expect}=1 "
                     f"targ v(q) val={hi:.6g} td={_ps(t0)} {expect}=1"]
        if energy:
            w0, w1 = edge(test_edge - 1) + T / 2, e + T / 2
            meas.append(f".meas tran m_qdd integ i(vdd) from={_ps(w0)} to={_ps(w1)}")
        sources = self._inputs(**{self.data: d, self.enable: en})
        deck = self._deck(name, sources, self._tran(tend, step), meas, load_pf,
                          q_dc=q_old if q_dc is None else q_dc)
        r = self._run(deck)
        out = {k[2:]: val for k, val in r.items() if k.startswith("m_")}
        if abs(out.get("qpre", -1) - q_old * v) > LEVEL_TOLERANCE * v:
            raise CharError(f"{deck.name}: Q is {out.get('qpre')} V before the edge under test, "
                            f"not {q_old * v:g} V: the state was not set (run folder {self.runner.run_root})")
        if "qdd" in out:
            out["energy"] = -out["qdd"] * v
        return out

    def judge(self, r, q_old, expect, ref_clkq):
        """Pass/fail of one constraint point (the criterion printed in the Liberty header): where Q
        must stay, it never leaves its rail by 10% of VDD; where it must capture, it crosses VDD/2
        once, ends within 10% of VDD of the new level, and clk->Q <= (1 + PUSHOUT) x the reference."""
        v = self.vdd
        if expect == "hold":
            return max(r["qmax"] - q_old * v, q_old * v - r["qmin"]) < LEVEL_TOLERANCE * v
        new = 1 - q_old
        settled = abs(r["qend"] - new * v) < LEVEL_TOLERANCE * v
        return (settled and "qx2" not in r and r.get("clkq") is not None
                and r["clkq"] <= (1 + PUSHOUT) * ref_clkq)

    # -- constraint arcs -------------------------------------------------------------------
    # An arc is (pin, check, pin edge, q): q 'rise'/'fall' when the edge under test must move Q that
    # way, 'high'/'low' when Q must stay at that level.  Every arc starts from the DC history (Q held,
    # the clock stopped at its trough); edge 0 changes nothing; edge 1 is under test.
    def arc_scenario(self, pin, check, pin_edge, q, x):
        """Stimulus of one constraint point: x is the lead (setup: pin 50% x before the edge) or the
        lag (hold: x after it).  Returns dict(q_old, d0, d_events, en0, en_events, expect)."""
        R, e1 = reference_lead(), edge(1)
        new = 1 if pin_edge == "rise" else 0     # the level the pin goes to at e1 -/+ x
        moves = q in ("rise", "fall")
        if pin == self.data:
            if check == "setup" and moves:       # Q holds the old level; D takes the new one
                return dict(q_old=1 - new, d0=1 - new, d_events=[(e1 - x, new)], en0=0, en_events=[],
                            expect=q)
            if check == "setup":                 # Q holds the new level; D leaves it (a pulse) and
                t_back = e1 - x                  # returns x before the edge: no capture of the pulse
                return dict(q_old=new, d0=new, d_events=[(pulse_start(t_back, t1090=self.data_t1090), 1 - new),
                                                         (t_back, new)], en0=0, en_events=[], expect="hold")
            if moves:                            # hold: the edge captures the value that arrived
                t_back = e1 + x                  # before it; D goes back x after the edge
                return dict(q_old=new, d0=new, d_events=[(pulse_start(t_back, t1090=self.data_t1090), 1 - new),
                                                         (t_back, new)], en0=0, en_events=[], expect=q)
            return dict(q_old=1 - new, d0=1 - new, d_events=[(e1 + x, new)], en0=0, en_events=[],
                        expect="hold")           # hold: D = Q held; D changes x after the edge
        dv = 1 if q == "rise" else 0             # EN: the data value the capture would take
        if pin_edge == "rise":                   # EN low from the DC point; D arrives, EN rises
            t_data = e1 - (early_lead() if check == "setup" else R)
            return dict(q_old=1 - dv, d0=1 - dv, d_events=[(t_data, dv)], en0=0,
                        en_events=[(e1 + (x if check == "hold" else -x), 1)],
                        expect="hold" if check == "setup" else q)
        # EN falling: gated from the DC point (D = dv != Q all along: it moves nothing while gated)
        return dict(q_old=1 - dv, d0=dv, d_events=[], en0=1,
                    en_events=[(e1 + (x if check == "hold" else -x), 0)],
                    expect=q if check == "setup" else "hold")

    def arc_point(self, arc, x):
        pin, check, pin_edge, q = arc
        s = self.arc_scenario(pin, check, pin_edge, q, x)
        name = f"{pin}_{check}_{pin_edge}_q{q}_{x * 1e12:+.3f}ps".replace("+", "p").replace("-", "m")
        r = self.capture(name, s["q_old"], s["d_events"], s["en_events"], 1, s["expect"],
                         en0=s["en0"], d0=s["d0"], step=CONSTRAINT_STEP)
        return r, s["q_old"], s["expect"]

    def setup_lead(self, arc):
        """The arc's upper setup bracket end."""
        pin, check, pin_edge, _ = arc
        if pin == self.enable and check == "setup" and pin_edge == "fall":
            return enable_fall_lead()
        return reference_lead()

    def arc_reference(self, arc):
        """clk->Q of the reference capture of the arc's Q direction: D at its reference arrival, the
        stated history, the constraint load (the clk->Q table's stimulus); None for an arc in which Q
        must stay."""
        pin, check, pin_edge, q = arc
        if q not in ("rise", "fall"):
            return None
        r, _, _ = self.arc_point((self.data, "setup", q, q), reference_lead())
        if r.get("clkq") is None:
            raise CharError(f"{self.netlist.path} at {self.corner}: the reference capture failed for {arc} "
                            f"(Q {r.get('qpre', float('nan')):.3g} V -> {r.get('qend', float('nan')):.3g} V with D "
                            f"at its reference arrival): the flop does not capture at this corner")
        return r["clkq"]

    def arc_bracket(self, arc) -> tuple:
        """(lo, hi): the arc's whole search range; lo must fail, hi must pass."""
        pin, check, pin_edge, _ = arc
        lo, hi = (SETUP_BRACKET_LOW, self.setup_lead(arc)) if check == "setup" else hold_bracket()
        if pin == self.enable and check == "hold" and pin_edge == "fall":
            lo = -enable_fall_lead()     # EN falling 0.6 T before the edge: the capture happens
        return lo, hi

    def passes_at(self, arc, x, ref=None) -> bool:
        """Does the arc pass at x (the criterion of judge)?"""
        ref = self.arc_reference(arc) if ref is None else ref
        r, q_old, expect = self.arc_point(arc, x)
        return self.judge(r, q_old, expect, ref)

    def seeded_constraint(self, arc, seed: float, ref: float = None):
        """The arc's boundary searched from a seed (a neighbouring table point's result): the bracket
        seed -+ SEED_HALF_WIDTH, each end moved outward by doubling steps until lo fails and hi passes
        (never past the arc's whole range), halved to SEED_RESOLUTION; the points SEED_SAFE_OFFSETS above
        the result must pass too (else the search goes on above the failing one).  ref: the reference
        clk->Q (default this bench's own)."""
        ref = self.arc_reference(arc) if ref is None else ref
        lo_all, hi_all = self.arc_bracket(arc)
        seed = min(max(seed, lo_all + SEED_HALF_WIDTH), hi_all - SEED_HALF_WIDTH)   # an extrapolated seed stays inside
        a, b = seed - SEED_HALF_WIDTH, seed + SEED_HALF_WIDTH
        pa, pb = parallel([lambda: self.passes_at(arc, a, ref), lambda: self.passes_at(arc, b, ref)])
        step, moves = SEED_HALF_WIDTH, []
        while pa:                                   # lo passes: the boundary lies below
            if a <= lo_all:
                raise CharError(f"{self.corner} {arc} at a {self.data_t1090} s data edge: passes at the "
                                f"whole range's failing end {lo_all:.3e} s")
            step *= 2
            b, a = a, max(a - step, lo_all)
            pa = self.passes_at(arc, a, ref)
            moves.append(a)
        while not pb:                               # hi fails: the boundary lies above
            if b >= hi_all:
                raise CharError(f"{self.corner} {arc} at a {self.data_t1090} s data edge: fails at the "
                                f"whole range's passing end {hi_all:.3e} s")
            step *= 2
            a, b = b, min(b + step, hi_all)
            pb = self.passes_at(arc, b, ref)
            moves.append(b)
        checked = []
        for _ in range(SAFE_SIDE_ROUNDS):
            while b - a > SEED_RESOLUTION:
                m = (a + b) / 2
                if self.passes_at(arc, m, ref):
                    b = m
                else:
                    a = m
            ups = [b + d for d in SEED_SAFE_OFFSETS if b + d < hi_all]
            oks = parallel([lambda x=x: self.passes_at(arc, x, ref) for x in ups])
            checked += [{"x": x, "pass": ok} for x, ok in zip(ups, oks)]
            fails = [x for x, ok in zip(ups, oks) if not ok]
            if not fails:
                break
            a = max(fails)
            b = min([x for x, ok in zip(ups, oks) if ok and x > a] + [hi_all])
        else:
            raise CharError(f"{self.corner} {arc} at a {self.data_t1090} s data edge: no contiguous passing "
                            f"side above {b:.4e} s after {SAFE_SIDE_ROUNDS} rounds: {checked}")
        return {"value": b, "fail": a, "reference_clkq": ref, "seed": seed, "moves": moves, "safe_side": checked}

    def constraint(self, arc):
        """Bisection on one arc.  Returns a dict with the value (s), reference, probes, bracket."""
        pin, check, pin_edge, q_dir = arc
        ref = self.arc_reference(arc)
        lo, hi = self.arc_bracket(arc)

        def passes(x):
            return self.passes_at(arc, x, ref)

        xs = [lo + (hi - lo) * k / (PROBES + 1) for k in range(PROBES + 2)]
        verdicts = parallel([lambda x=x: passes(x) for x in xs])
        probe = [{"x": x, "pass": p} for x, p in zip(xs, verdicts)]
        if verdicts[0] or not verdicts[-1]:
            raise CharError(f"{self.corner} {arc}: bracket [{lo:.3e}, {hi:.3e}] s does not enclose the "
                            f"pass/fail boundary (probes {probe})")
        first_pass = verdicts.index(True)
        if not all(verdicts[first_pass:]) or any(verdicts[:first_pass]):
            raise CharError(f"{self.corner} {arc}: pass/fail is not monotonic over the bracket: {probe}")
        a, b = xs[first_pass - 1], xs[first_pass]      # a fails, b passes

        def bisect(a, b):
            for _ in range(BISECTION_STEPS):
                m = (a + b) / 2
                if passes(m):
                    b = m
                else:
                    a = m
            return a, b
        a, b = bisect(a, b)
        checked = []
        for _ in range(SAFE_SIDE_ROUNDS):
            ups = [b + d for d in SAFE_SIDE_OFFSETS if b + d < hi] + [hi]
            oks = parallel([lambda x=x: passes(x) for x in ups])
            checked += [{"x": x, "pass": ok} for x, ok in zip(ups, oks)]
            fails = [x for x, ok in zip(ups, oks) if not ok]
            if not fails:
                break
            # a failure above the boundary: the safe side starts above the highest failing point
            a = max(fails)
            b = min(x for x, ok in zip(ups, oks) if ok and x > a)
            a, b = bisect(a, b)
        else:
            raise CharError(f"{self.corner} {arc}: no contiguous passing side above {b:.4e} s after "
                            f"{SAFE_SIDE_ROUNDS} rounds: {checked}")
        return {"value": b, "fail": a, "reference_clkq": ref, "probes": probe, "safe_side": checked}

    def arcs(self):
        """Every arc: each D constraint from both start states (Q must move; Q must stay), each EN
        constraint for both data values."""
        out = []
        for pe in ("rise", "fall"):
            out.append((self.data, "setup", pe, pe))
            out.append((self.data, "setup", pe, "high" if pe == "rise" else "low"))
        out.append((self.data, "hold", "rise", "fall"))
        out.append((self.data, "hold", "rise", "low"))
        out.append((self.data, "hold", "fall", "rise"))
        out.append((self.data, "hold", "fall", "high"))
        if self.enable in self.netlist.ports:
            for check in ("setup", "hold"):
                for pe in ("rise", "fall"):
                    for qd in ("rise", "fall"):
                        out.append((self.enable, check, pe, qd))
        return out

    # -- clk->Q tables ---------------------------------------------------------------------
    def clk_to_q(self, load_pf, q_dir):
        q_old = 0 if q_dir == "rise" else 1
        r = self.capture(f"clkq_{q_dir}_{load_pf * 1e3:g}fF", q_old,
                         [(edge(1) - reference_lead(), 1 - q_old)], [], 1, q_dir, load_pf, step=TABLE_STEP)
        if r.get("clkq") is None or r.get("qtr") is None or abs(r["qend"] - (1 - q_old) * self.vdd) > LEVEL_TOLERANCE * self.vdd:
            raise CharError(f"{self.netlist.path} at {self.corner}: clk->Q {q_dir} at {load_pf} pF: Q did not "
                            f"switch (Q {r.get('qpre', float('nan')):.3g} V -> {r.get('qend', float('nan')):.3g} V): "
                            "the flop does not capture at this corner")
        return r

    def toggling_clk_to_q(self, load_pf, arrival):
        """Q toggling at every edge 1..TOGGLE_EDGES from a DC point with Q held at 1: D (ramps of the
        fastest data edge) takes the other level TOGGLE_ARRIVALS[arrival] periods before each edge.
        Returns {"rise"|"fall": [(edge, clk->Q, Q 10-90% time)]} for the edges after the first."""
        T, v = self.T, self.vdd
        lead = TOGGLE_ARRIVALS[arrival] * T
        t1090 = DATA_EDGES[0]
        events = [(edge(k) - lead, (k + 1) % 2) for k in range(1, TOGGLE_EDGES + 1)]   # 0 before edge 1, 1 ...
        meas, dirs = [], {}
        for k in range(1, TOGGLE_EDGES + 1):
            d = "fall" if k % 2 else "rise"
            dirs[k] = d
            t0 = edge(k) - T / 4
            lo, hi = (0.1 * v, 0.9 * v) if d == "rise" else (0.9 * v, 0.1 * v)
            meas += [f".meas tran m_clkq{k} trig v(clk) val={v / 2:.6g} td={_ps(t0)} rise=1 "
                     f"targ v(q) val={v / 2:.6g} td={_ps(t0)} {d}=1",
                     f".meas tran m_qtr{k} trig v(q) val={lo:.6g} td={_ps(t0)} {d}=1 "
                     f"targ v(q) val={hi:.6g} td={_ps(t0)} {d}=1",
                     f".meas tran m_qend{k} find v(q) at={_ps(edge(k) + 0.75 * T - 1e-12)}"]
        sources = self._inputs(**{self.data: ramp_pwl(1, events, v, t1090), self.enable: "0"})
        tend = edge(TOGGLE_EDGES) + 0.75 * T
        deck = self._deck(f"clkq_toggling_{arrival}_{load_pf * 1e3:g}fF", sources, self._tran(tend, TABLE_STEP),
                          meas, load_pf, q_dc=1)
        r = self._run(deck)
        out = {"rise": [], "fall": []}
        for k, d in dirs.items():
            new = 1 if d == "rise" else 0
            if r.get(f"m_clkq{k}") is None or r.get(f"m_qtr{k}") is None or \
                    abs(r.get(f"m_qend{k}", -1) - new * v) > LEVEL_TOLERANCE * v:
                raise CharError(f"{deck.name}: Q did not toggle at edge {k} (run folder {self.runner.run_root})")
            if k > 1:
                out[d].append((k, r[f"m_clkq{k}"], r[f"m_qtr{k}"]))
        return out

    def q_energy(self, load_pf, q_dir):
        """Supply energy of the cycle in which Q switches during steady toggling: edges 0, 1 and 2
        each switch Q (D at the reference lead every time), edge 2 is measured.  This history, not a
        quiet cycle before, is what makes STA's sum reproduce the toggling energy per cycle (a quiet
        cycle before leaves the stack nodes charged and costs ~3% less)."""
        q_old = 0 if q_dir == "rise" else 1
        R = reference_lead()
        r = self.capture(f"qenergy_{q_dir}_{load_pf * 1e3:g}fF", q_old,
                         [(edge(1) - R, q_old), (edge(2) - R, 1 - q_old)], [], 2, q_dir, load_pf,
                         energy=True, step=TABLE_STEP, d0=1 - q_old)
        if abs(r["qend"] - (1 - q_old) * self.vdd) > LEVEL_TOLERANCE * self.vdd:
            raise CharError(f"{self.netlist.path} at {self.corner}: Q did not toggle in the energy bench "
                            f"({q_dir}, {load_pf} pF)")
        return r["energy"]

    def pulse_energy(self, pin: str, en: int, q: int, d: int = None):
        """Supply energy of one input pulse that changes nothing (no capture): the pin (D or EN) goes
        to its other level at the peak after edge 1 and back at the trough before edge 2 (50%
        crossings).  Q = q; D = d (default q; set before edge 1 while gated); EN = en (high from between
        edges 0 and 1).  An EN pulse from low needs D = Q, one from high may have D != Q.  Integrated
        over the two whole cycles between the trough before edge 1 and the trough before edge 3: the
        pulse's ramps and its after-effect at edge 2 lie inside."""
        T, v = self.T, self.vdd
        e1, e2, e3 = edge(1), edge(2), edge(3)
        w0, w1 = e1 - T / 4, e3 - T / 4
        d = q if d is None else d
        en_ev = [(edge(0) + T / 2, 1)] if en else []
        d_ev = [(e1 - reference_lead(), d)] if d != q else []
        if pin == self.data:
            d_ev += [(e1 + T / 4, 1 - d), (e2 - T / 4, d)]
        else:
            en_ev += [(e1 + T / 4, 1 - en), (e2 - T / 4, en)]
        meas = [f".meas tran m_qdd integ i(vdd) from={_ps(w0)} to={_ps(w1)}",
                f".meas tran m_qmax max v(q) from={_ps(e1 - T / 4)} to={_ps(w1)}",
                f".meas tran m_qmin min v(q) from={_ps(e1 - T / 4)} to={_ps(w1)}"]
        sources = self._inputs(**{self.data: ramp_pwl(q, d_ev, v), self.enable: ramp_pwl(0, en_ev, v)})
        deck = self._deck(f"pulse_{pin}_en{en}_d{d}_q{q}", sources, self._tran(w1 + 10e-12, POWER_STEP), meas,
                          CONSTRAINT_LOAD_PF, [f".options reltol={POWER_RELTOL:g}"], q_dc=q)
        r = self._run(deck)
        if max(r["m_qmax"] - q * v, q * v - r["m_qmin"]) > LEVEL_TOLERANCE * v:
            raise CharError(f"{deck.name}: Q moved during a pulse that must change nothing")
        return -r["m_qdd"] * v

    # -- no data change: clock-pin energy and capacitance ----------------------------------
    def steady(self, en: int, q: int, load_pf=CONSTRAINT_LOAD_PF):
        """Three edges, D = Q = q; EN rises between edge 0 and edge 1 when en=1.  Energies over the
        cycle from the peak after edge 1 to the peak after edge 2, split at the trough before edge 2."""
        T, v = self.T, self.vdd
        p1, tr2, p2 = edge(1) + T / 4, edge(2) - T / 4, edge(2) + T / 4
        en_src = ramp_pwl(0, [(edge(0) + T / 2, 1)] if en else [], v)
        meas = [f".meas tran m_qdd_fall integ i(vdd) from={_ps(p1)} to={_ps(tr2)}",
                f".meas tran m_qdd_rise integ i(vdd) from={_ps(tr2)} to={_ps(p2)}",
                f".meas tran m_qclk_fall integ i(vclk) from={_ps(p1)} to={_ps(tr2)}",
                f".meas tran m_qclk_rise integ i(vclk) from={_ps(tr2)} to={_ps(p2)}",
                f".meas tran m_eclk integ v(pclk) from={_ps(p1)} to={_ps(p2)}",
                f".meas tran m_qmax max v(q) from={_ps(p1)} to={_ps(p2)}",
                f".meas tran m_qmin min v(q) from={_ps(p1)} to={_ps(p2)}"]
        sources = self._inputs(**{self.data: ramp_pwl(q, [], v), self.enable: en_src})
        extra = ["Bpclk pclk 0 V = -v(clk)*i(vclk)", f".options reltol={POWER_RELTOL:g}"]
        deck = self._deck(f"steady_en{en}_q{q}", sources, self._tran(p2 + 10e-12, POWER_STEP), meas, load_pf, extra,
                          q_dc=q)
        r = {k[2:]: x for k, x in self._run(deck).items() if k.startswith("m_")}
        if max(r["qmax"] - q * v, q * v - r["qmin"]) > LEVEL_TOLERANCE * v:
            raise CharError(f"{deck.name}: Q moved in a cycle without data change ({r})")
        return {"e_rise": -r["qdd_rise"] * v, "e_fall": -r["qdd_fall"] * v,
                "c_clk_rise": r["qclk_rise"] / -v, "c_clk_fall": r["qclk_fall"] / v,
                "e_clk_source": r["eclk"]}

    # -- input pin capacitance -------------------------------------------------------------
    def pin_cap(self, pin):
        """Charge into the pin during its own ramp only (not the whole window, which adds Miller
        charge of the later internal switching), CLK held at its trough."""
        v, tr = self.vdd, input_t1090() / 0.8
        t_up, t_dn = 1e-9 + tr / 2, 1e-9 + 2 * tr + tr / 2
        src = ramp_pwl(0, [(t_up, 1), (t_dn, 0)], v)
        sources = {self.clock: "0", self.data: "0"}
        if self.enable in self.netlist.ports:
            sources[self.enable] = "0"
        sources[pin] = src
        meas = [f".meas tran m_qrise integ i(v{pin.lower()}) from={_ps(t_up - tr / 2)} to={_ps(t_up + tr / 2)}",
                f".meas tran m_qfall integ i(v{pin.lower()}) from={_ps(t_dn - tr / 2)} to={_ps(t_dn + tr / 2)}"]
        deck = self._deck(f"pincap_{pin}", sources, self._tran(t_dn + tr), meas, CONSTRAINT_LOAD_PF, q_dc=0)
        r = self._run(deck)
        return {"rise": -r["m_qrise"] / v, "fall": r["m_qfall"] / v}

    # -- leakage from the operating point --------------------------------------------------
    def leakage(self, clk: int, en: int, d: int, q: int):
        """Static VDD current x VDD at a DC operating point (not the tail of a transient).  The two
        storage nets are first forced to the state through 1 ohm switches, which a DC sweep then opens
        (1e15 ohm): continuation keeps the latch in that state, and the figure is read with the
        switches open.  (A .nodeset alone let Newton settle in the other state at ss.)"""
        v = self.vdd
        qb, qi = self.netlist.state_nodes(self.output)
        net = self.netlist.exposing([qb, qi])
        sources = {self.clock: f"{clk * v:g}", self.data: f"{d * v:g}"}
        if self.enable in net.ports:
            sources[self.enable] = f"{en * v:g}"
        for pin, level in self.fixed.items():
            sources[pin] = f"{level * v:g}"
        extra = [f"Vforce_qb force_qb 0 {(1 - q) * v:g}", f"Vforce_qi force_qi 0 {q * v:g}",
                 f"Sforce_qb {probe_node(qb)} force_qb force 0 state_force",
                 f"Sforce_qi {probe_node(qi)} force_qi force 0 state_force",
                 ".model state_force sw vt=0.5 vh=0 ron=1 roff=1e15",
                 "Vforce force 0 1"]
        meas = [".meas dc m_q find v(q) at=0", ".meas dc m_ivdd find i(vdd) at=0",
                ".meas dc m_iforce find i(vforce_qb) at=0"]
        deck = self._deck(f"leak_c{clk}e{en}d{d}q{q}", sources, ".dc Vforce 1 -0.1 -0.55", meas, 0.0, extra,
                          netlist=net, file=self.runner.netlist_file(net))
        r = self._run(deck)
        if abs(r["m_q"] - q * v) > LEVEL_TOLERANCE * v:
            raise CharError(f"{deck.name}: Q did not stay at {q * v:g} V once released (got {r['m_q']})")
        return -r["m_ivdd"] * v

    # -- energy per cycle patterns ---------------------------------------------------------
    def energy_pattern(self, en: int, toggle: bool = True, load_pf=CONSTRAINT_LOAD_PF, q0: int = 0):
        """D toggles every cycle at the reference lead (or holds q0); EN held at en from between edge 0
        and edge 1.  Supply and clock-source energy averaged over ENERGY_PATTERN_CYCLES whole cycles."""
        T, v, n = self.T, self.vdd, ENERGY_PATTERN_CYCLES
        last = 1 + n
        d_ev = [(edge(k) - reference_lead(), (q0 + k) % 2) for k in range(1, last + 1)] if toggle else []
        en_ev = [(edge(0) + T / 2, 1)] if en else []
        w0, w1 = edge(1) + T / 2, edge(last) + T / 2
        # the clock pin's charge in the rising half of every counted cycle (trough to peak), averaged
        meas = [f".meas tran m_qdd integ i(vdd) from={_ps(w0)} to={_ps(w1)}",
                f".meas tran m_eclk integ v(pclk) from={_ps(w0)} to={_ps(w1)}",
                f".meas tran m_qend find v(q) at={_ps(w1)}"]
        meas += [f".meas tran m_qclk_rise{k} integ i(vclk) from={_ps(edge(k) - T / 4)} to={_ps(edge(k) + T / 4)}"
                 for k in range(2, last + 1)]
        sources = self._inputs(**{self.data: self.data_ramp(q0, d_ev), self.enable: self.data_ramp(0, en_ev)})
        extra = ["Bpclk pclk 0 V = -v(clk)*i(vclk)", f".options reltol={POWER_RELTOL:g}"]
        name = f"pattern_en{en}_{'toggle' if toggle else f'hold{q0}'}"
        r = self._run(self._deck(name, sources, self._tran(w1 + 10e-12, POWER_STEP), meas, load_pf, extra, q_dc=q0))
        expect_q = ((q0 + last) % 2 if toggle else q0) if not en else q0
        if abs(r["m_qend"] - expect_q * v) > LEVEL_TOLERANCE * v:
            raise CharError(f"{self.corner} {name}: Q ends at {r['m_qend']} V, not {expect_q * v:g} V")
        return {"supply": -r["m_qdd"] * v / n, "clock_source": r["m_eclk"] / n,
                "clock_pin_charge_swing": -sum(r[f"m_qclk_rise{k}"] for k in range(2, last + 1)) * v / n}

    # -- the clock NOR's trip point (damage gate a) -----------------------------------------
    def nor_trip(self, net_name: str = "CKB"):
        """DC sweep of CLK with EN=0: the CLK voltage at which CKB = CLK (the gate's switching point).
        When the netlist has no net of that name (an extracted one), CKB is found by connectivity."""
        v = self.vdd
        if net_name not in self.netlist.nodes() and net_name == "CKB":
            net_name = self.netlist.nor_output(self.clock, self.enable)
        net = self.netlist.exposing([net_name])
        node = probe_node(net_name)
        sources = {self.clock: "0", self.data: "0"}
        if self.enable in net.ports:
            sources[self.enable] = "0"
        meas = [f".meas dc m_trip when v({node})=v(clk)"]
        deck = self._deck("nor_trip", sources, f".dc VCLK 0 {v:g} 0.5m", meas, 0.0,
                          netlist=net, file=self.runner.netlist_file(net))
        r = self._run(deck)
        if "m_trip" not in r:
            raise CharError(f"{deck.name}: {net_name} never crosses CLK in the sweep")
        return r["m_trip"]


# ---------------------------------------------------------------------------------------------
# The whole characterization of one corner
# ---------------------------------------------------------------------------------------------
LEAKAGE_STATES = [(c, e, d, q) for c in (0, 1) for e in (0, 1) for d in (0, 1) for q in (0, 1)]


def pattern_corners() -> list:
    """Corners whose energy-per-cycle patterns the datasheet reports: the sign-off corners of
    spec.yaml (ff has no datasheet column, so it does not pay for them)."""
    return list(spec()["signoff_corners"])


def characterize(net: Netlist, corner: str, runner: Runner, patterns: bool = None) -> dict:
    """Every figure of one corner, in SI units (s, F, J, W).  patterns: energy-per-cycle benches
    (default: at the sign-off corners, pattern_corners())."""
    fb = FlopBench(net, corner, runner, steer=True)
    patterns = (corner in pattern_corners()) if patterns is None else patterns
    jobs = {}
    for load in LOADS_PF:
        for qd in ("rise", "fall"):
            jobs[("clkq", load, qd)] = lambda load=load, qd=qd: fb.clk_to_q(load, qd)
            jobs[("qenergy", load, qd)] = lambda load=load, qd=qd: fb.q_energy(load, qd)
        for arrival in TOGGLE_ARRIVALS:
            jobs[("toggling", load, arrival)] = lambda load=load, a=arrival: fb.toggling_clk_to_q(load, a)
    for en in (0, 1):
        for q in (0, 1):
            jobs[("steady", en, q)] = lambda en=en, q=q: fb.steady(en, q)
    for pin in (fb.data, fb.enable):
        if pin in net.ports:
            jobs[("pincap", pin)] = lambda pin=pin: fb.pin_cap(pin)
    for q in (0, 1):
        for en in (0, 1):
            jobs[("pulse", fb.data, en, q, q)] = lambda en=en, q=q: fb.pulse_energy(fb.data, en, q)
        if fb.enable in net.ports:
            # EN from low with D = Q, and from high with D != Q: every D/Q state
            jobs[("pulse", fb.enable, 0, q, q)] = lambda q=q: fb.pulse_energy(fb.enable, 0, q)
            jobs[("pulse", fb.enable, 1, 1 - q, q)] = lambda q=q: fb.pulse_energy(fb.enable, 1, q, 1 - q)
    for st in LEAKAGE_STATES:
        jobs[("leak",) + st] = lambda st=st: fb.leakage(*st)
    for table in sorted({arc[:3] for arc in fb.arcs()}):
        jobs[("table",) + table] = lambda table=table: nominal_table(fb, table)
    if patterns:
        jobs[("pattern", "active")] = lambda: fb.energy_pattern(0, True)
        jobs[("pattern", "gated")] = lambda: fb.energy_pattern(1, True)
        jobs[("pattern", "active_d1_held")] = lambda: fb.energy_pattern(0, False, q0=1)
        jobs[("pattern", "active_d0_held")] = lambda: fb.energy_pattern(0, False, q0=0)
    keys = list(jobs)
    # constraints first: they are the long sequential chains
    keys.sort(key=lambda k: 0 if k[0] == "table" else 1)
    results = dict(zip(keys, parallel([jobs[k] for k in keys])))
    nominal = {arc: r for k, v in results.items() if k[0] == "table" for arc, r in v.items()}
    results = {k: v for k, v in results.items() if k[0] != "table"}
    results.update({("arc",) + arc: r for arc, r in nominal.items()})
    results[("tables",)] = constraint_tables(net, corner, runner, fb, nominal)
    return assemble(fb, results)


def nominal_table(fb: FlopBench, table) -> dict:
    """{arc: result} of one setup/hold table at the sine's data edge: its first arc searched over the
    whole range (FlopBench.constraint); each other start state run once at that value and, only if it
    fails there, searched the same way.  An arc that passes there has a value no larger (pass/fail is
    monotonic over each bracket, which the search checks), so the table's max is the same as searching
    both.  First: for D the start state in which Q must move, for EN the capture of a 0 (the arcs that
    decided every table when both were searched)."""
    arcs = sorted((a for a in fb.arcs() if a[:3] == table),
                  key=lambda a: (a[3] not in ("rise", "fall"), a[0] == fb.enable and a[3] != "fall"))
    out = {arcs[0]: fb.constraint(arcs[0])}
    for other in arcs[1:]:
        v = out[arcs[0]]["value"]
        out[other] = ({"value": None, "passes_at": v} if fb.passes_at(other, v) else fb.constraint(other))
    return out


def constraint_tables(net: Netlist, corner: str, runner: Runner, fb: FlopBench, nominal: dict) -> dict:
    """{"PIN_check_edge": {"edges": data_edges(), "values": [...], "points": [...]}}: each setup/hold
    table over the data-edge axis.  The last point is the whole-range searches' max (nominal: {arc:
    result}); each other point, from the sine's edge down, is searched from the point above it: the
    arc that decided that point is searched (seeded_constraint), the other start state is run once at
    the result and, if it fails there, searched too; the value is the max."""
    edges = data_edges()
    benches = {e: FlopBench(net, corner, runner, steer=True, data_t1090=e) for e in edges[:-1]}
    tables = sorted({arc[:3] for arc in nominal})

    def chain(table):
        arcs = [a for a in fb.arcs() if a[:3] == table]
        seeds = {a: nominal[a]["value"] for a in arcs if nominal[a]["value"] is not None}
        values, points = {edges[-1]: max(seeds.values())}, {}
        found_at = {a: [(edges[-1], v)] for a, v in seeds.items()}      # (edge, value) searched so far
        for e in reversed(edges[:-1]):
            b = benches[e]
            decide = max(seeds, key=lambda a: seeds[a])
            for a in arcs:                  # an arc never searched: its seed is the bound it passed at
                seeds.setdefault(a, seeds[decide])
            for a, hist in found_at.items():   # two points known: extrapolate along the ramp time
                if len(hist) >= 2:
                    (e1, v1), (e2, v2) = hist[-2:]
                    seeds[a] = v2 + (v2 - v1) * (e - e2) / (e2 - e1)
            # the reference clk->Q is the header's: the clk->Q table's, D at its reference arrival
            found = {decide: b.seeded_constraint(decide, seeds[decide], fb.arc_reference(decide))}
            for other in (a for a in arcs if a != decide):
                if b.passes_at(other, found[decide]["value"], fb.arc_reference(other)):
                    found[other] = {"value": None, "passes_at": found[decide]["value"]}
                else:
                    found[other] = b.seeded_constraint(other, seeds[other], fb.arc_reference(other))
            for a, r in found.items():
                if r["value"] is not None:
                    seeds[a] = r["value"]
                    found_at.setdefault(a, []).append((e, r["value"]))
            values[e] = max(r["value"] for r in found.values() if r["value"] is not None)
            points[e] = {"_".join(a[3:]): r for a, r in found.items()}
        key = "_".join(table)
        return key, {"edges": edges, "values": [values[e] for e in edges],
                     "points": [points.get(e) for e in edges]}
    return dict(parallel([lambda t=t: chain(t) for t in tables]))


def assemble(fb: FlopBench, res: dict) -> dict:
    v = fb.vdd
    steady = {(en, q): res[("steady", en, q)] for en in (0, 1) for q in (0, 1)}
    nochange_active = sum(steady[(0, q)]["e_rise"] + steady[(0, q)]["e_fall"] for q in (0, 1)) / 2
    # CLK pin: half of a whole no-change cycle each as rise and fall energy (a split at the sine's
    # peak would book its reactive coupling into VDD, +-3.7 fJ when gated, as internal energy)
    # keyed by 'when'; every EN/D/Q state is covered (STA books nothing in an uncovered one): a
    # capture cycle (EN low, D != Q) carries the mean no-change energy, the Q arc the rest; gated
    # cycles do not depend on D
    clk_power = {}
    for (en, q), s in steady.items():
        cycle = s["e_rise"] + s["e_fall"]
        for d in ((q,) if not en else (0, 1)):
            when = f"{'EN' if en else '!EN'}&{'D' if d else '!D'}&{'Q' if q else '!Q'}"
            clk_power[when] = {"rise": cycle / 2, "fall": cycle / 2, "cycle": cycle}
    for q in (0, 1):
        when = f"!EN&{'!D' if q else 'D'}&{'Q' if q else '!Q'}"
        clk_power[when] = {"rise": nochange_active / 2, "fall": nochange_active / 2, "cycle": nochange_active}
    # input pins: a pulse that changes nothing (the pin away at the peak after an edge, back at the
    # trough before the next) costs its excess over two no-change cycles.  The clock's falling half
    # lies inside the pulse, so STA books it under the pulse's state, not the no-change one: the
    # pin's pair of transitions carries the excess less that change of the CLK entry, half each way.
    # Keyed by the Liberty 'when' of the state the pulse starts from (the pin's own level left out).
    def when3(en, d, q):
        return f"{'EN' if en else '!EN'}&{'D' if d else '!D'}&{'Q' if q else '!Q'}"
    pin_power = {}
    for key, e in res.items():
        if key[0] == "pulse":
            _, pin, en, d, q = key
            st = steady[(en, q)]         # gated with D != Q costs what gated with D = Q does
            excess = e - 2 * (st["e_rise"] + st["e_fall"])
            during = (en, 1 - d, q) if pin == fb.data else (1 - en, d, q)
            clock_shift = clk_power[when3(*during)]["fall"] - clk_power[when3(en, d, q)]["fall"]
            pair = excess - clock_shift
            when = (f"{'EN' if en else '!EN'}&{'Q' if q else '!Q'}" if pin == fb.data
                    else f"{'D' if d else '!D'}&{'Q' if q else '!Q'}")
            pin_power.setdefault(pin, {})[when] = {"rise": pair / 2, "fall": pair / 2, "pulse_excess": excess,
                                                   "clock_shift": clock_shift}
    tables = {"loads_pf": list(LOADS_PF), "cell_rise": [], "cell_fall": [], "rise_transition": [],
              "fall_transition": [], "rise_power": [], "fall_power": [],
              "rise_cycle_energy": [], "fall_cycle_energy": []}
    for load in LOADS_PF:
        r, f = res[("clkq", load, "rise")], res[("clkq", load, "fall")]
        c = load * 1e-12
        tables["cell_rise"].append(r["clkq"])
        tables["cell_fall"].append(f["clkq"])
        tables["rise_transition"].append(r["qtr"])
        tables["fall_transition"].append(f["qtr"])
        er, ef = res[("qenergy", load, "rise")], res[("qenergy", load, "fall")]
        tables["rise_cycle_energy"].append(er)
        tables["fall_cycle_energy"].append(ef)
        # power convention: supply energy of the cycle with the output change, minus the energy of
        # a cycle without data change (the CLK pin carries it), minus the D transition of that cycle
        # (the D pin carries it, when !EN and Q at its old level), minus C_L V^2/2 (the tool's switching)
        d_rise = pin_power[fb.data]["!EN&!Q"]["rise"]
        d_fall = pin_power[fb.data]["!EN&Q"]["fall"]
        tables["rise_power"].append(er - nochange_active - d_rise - c * v * v / 2)
        tables["fall_power"].append(ef - nochange_active - d_fall - c * v * v / 2)
    # the early view: per load and direction the smallest clk->Q and Q edge of every history benched, the
    # running toggling one (both arrivals, every edge after the first) and the held one of the late view
    early = {"loads_pf": list(LOADS_PF), "cell_rise": [], "cell_fall": [], "rise_transition": [],
             "fall_transition": [], "decided_by": []}
    for i, load in enumerate(LOADS_PF):
        runs = {a: res[("toggling", load, a)] for a in TOGGLE_ARRIVALS}
        by = {}
        for d in ("rise", "fall"):
            pts = [(clkq, tr, f"toggling {a} edge {k}") for a, r in runs.items() for k, clkq, tr in r[d]]
            pts.append((tables[f"cell_{d}"][i], tables[f"{d}_transition"][i], "held"))
            best = min(pts)
            early[f"cell_{d}"].append(best[0])
            early[f"{d}_transition"].append(min(tr for _, tr, _ in pts))
            by[d] = best[2]
        early["decided_by"].append(by)
    c_clk_rise = sum(steady[(0, q)]["c_clk_rise"] for q in (0, 1)) / 2
    c_clk_fall = sum(steady[(0, q)]["c_clk_fall"] for q in (0, 1)) / 2
    caps = {fb.clock: {"rise": c_clk_rise, "fall": c_clk_fall}}
    for pin in (fb.data, fb.enable):
        if ("pincap", pin) in res:
            caps[pin] = res[("pincap", pin)]
    leakage = {f"c{c}e{e}d{d}q{q}": res[("leak", c, e, d, q)] for c, e, d, q in LEAKAGE_STATES}
    constraints = {}
    for key, val in res.items():
        if key[0] == "arc":
            _, pin, check, pin_edge, q_dir = key
            constraints[f"{pin}_{check}_{pin_edge}_q{q_dir}"] = val
    out = {"corner": fb.corner, "vdd": v, "temp_c": spec_corner(fb.corner)["temp_c"],
           "model": spec_corner(fb.corner)["model"], "period": fb.T, "clock_t1090": input_t1090(),
           "reference_lead": reference_lead(), "tables": tables, "early_tables": early, "clk_power": clk_power,
           "caps": caps, "leakage": leakage, "constraints": constraints, "pin_power": pin_power,
           "constraint_tables": res[("tables",)], "data_edges": data_edges(),
           "clock_source_energy": sum(steady[(0, q)]["e_clk_source"] for q in (0, 1)) / 2,
           "nochange_active": nochange_active}
    pats = {k[1]: val for k, val in res.items() if k[0] == "pattern"}
    if pats:
        out["patterns"] = pats
        out["patterns_load_pf"] = CONSTRAINT_LOAD_PF
    return out


def constraint_row(fig: dict, pin: str, check: str, pin_edge: str) -> list:
    """The Liberty row of one constraint table over the data-edge axis (fig["data_edges"])."""
    t = fig["constraint_tables"].get(f"{pin}_{check}_{pin_edge}")
    if t is None:
        raise KeyError(f"no {pin} {check} {pin_edge} constraint table")
    return list(t["values"])


def constraint_value(fig: dict, pin: str, check: str, pin_edge: str) -> float:
    """The Liberty figure of one constraint: the worst (largest) over the output directions."""
    vals = [c["value"] for k, c in fig["constraints"].items()
            if k.startswith(f"{pin}_{check}_{pin_edge}_q") and c["value"] is not None]
    if not vals:
        raise KeyError(f"no {pin} {check} {pin_edge} constraint")
    return max(vals)


def bench_conventions() -> dict:
    """The bench facts the Liberty header states."""
    return {"loads_pf": list(LOADS_PF), "constraint_load_pf": CONSTRAINT_LOAD_PF, "pushout": PUSHOUT,
            "data_edges": data_edges(), "seed_half_width": SEED_HALF_WIDTH, "seed_resolution": SEED_RESOLUTION,
            "seed_safe_offsets": list(SEED_SAFE_OFFSETS),
            "level_tolerance": LEVEL_TOLERANCE, "probes": PROBES, "bisection_steps": BISECTION_STEPS,
            "safe_side_offsets": list(SAFE_SIDE_OFFSETS),
            "setup_bracket": [SETUP_BRACKET_LOW, reference_lead()], "hold_bracket": list(hold_bracket()),
            "tran_step": TRAN_STEP, "constraint_step": CONSTRAINT_STEP, "table_step": TABLE_STEP, "power_step": POWER_STEP,
            "power_reltol": POWER_RELTOL, "reference_lead": reference_lead(),
            "early_lead": early_lead(), "enable_fall_lead": enable_fall_lead(), "pulse_gap": PULSE_GAP,
            "toggle_edges": TOGGLE_EDGES, "toggle_arrivals": dict(TOGGLE_ARRIVALS), "toggle_data_edge": DATA_EDGES[0],
            "t1090": input_t1090(),
            "frequency": sine_frequency()}


def char_json_path(cell_name: str, corner: str) -> Path:
    return BUILD / "char" / cell_name / f"{corner}.json"


# failures of the cell's netlist or benches (recorded by liberty's cache), not of the machine
CELL_FAILURES = (CharError, spice.SpiceError, cdl.NetlistError)


def run_corners(cell, corners, source="auto", workers=None, netlist: Netlist = None, done=None,
                failed=None) -> dict:
    """Characterize one cell at several corners in one pool; returns {corner: figures}.  A corner
    stops at its first failed measurement.  done(corner, figures) or failed(corner, reason, runs) is
    called as each corner ends, so a failing corner does not lose the others; the failures are raised
    together at the end."""
    net = netlist or netlist_for(cell, source)
    run_root = BUILD / "run" / "char" / cell.name
    out, errors = {}, []
    with Runner(run_root, workers) as runner:
        def one(c):
            with stop_scope() as scope:
                try:
                    f = characterize(net, c, runner)
                except CELL_FAILURES as e:
                    reason = scope.first or e       # the first failure, not a Stopped that followed it
                    if not isinstance(reason, CELL_FAILURES):
                        raise reason
                    errors.append(f"{c}: {reason}")
                    if failed:
                        failed(c, str(reason), runner.runs[c])
                    return
            f["cpu_s"] = runner.cpu[c]
            f["runs"] = runner.runs[c]
            f["cpu_by_stage"] = runner.stages(c)
            f["netlist"] = {"path": relpath(net.path), "kind": net.kind, "sha": net.sha}
            f["conventions"] = bench_conventions()
            out[c] = f
            if done:
                done(c, f)
        parallel([lambda c=c: one(c) for c in corners])
    if errors:
        raise CharError(f"{cell.name} ({net.kind} netlist {relpath(net.path)}):\n" + "\n".join(sorted(errors)))
    return out


def main(argv=None) -> int:
    from .cells import cell as get_cell
    from .cli import ArgumentParser
    ap = ArgumentParser(prog="python -m ivrclk.char", description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--corner", action="append", help="tt, ss, ff (default: all in spec.yaml)")
    ap.add_argument("--source", default="auto", choices=("auto", "extracted", "schematic"))
    ap.add_argument("--jobs", "--workers", type=int, default=None,
                    help="ngspice processes at once (make's JOBS); default: the CPUs this process may use")
    a = ap.parse_args(argv)
    spice.set_job_limit(a.jobs)
    c = get_cell(a.cell)
    corners = a.corner or list(spec()["corners"])
    def done(corner, f):
        p = char_json_path(c.name, corner)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(f, indent=1, sort_keys=True))
        print(f"{c.name} {corner}: {f['runs']} runs, {f['cpu_s']:.0f} s CPU -> {relpath(p)}", flush=True)
    try:
        run_corners(c, corners, a.source, a.jobs, done=done)
    except (CharError, cdl.NetlistError, spice.SpiceError) as e:
        print(f"char: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
