"""Functional check of a flop: one pseudo-random stimulus runs in ngspice on the EXTRACTED netlist
(sine clock, at each sign-off corner) and in Icarus Verilog on the committed model views/verilog/<c>.v
(ideal clock with the same rising-edge times).  Q sampled from SPICE once a cycle must equal the
Verilog model's Q in every cycle; the Verilog model is the reference.

Cycle k: rising 50% crossing of SIN(v/2 v/2 f 0 0 -90) at (k+1/4)T, falling at (k+3/4)T.  D and EN
for edge k change at the falling crossing before it, (k-1/4)T, half a period from any capture.
Q of cycle k is sampled at (k+0.7)T, after every clk->Q and before the next D/EN change.
An optional D glitch in cycle k is a short pulse centred at (k+0.55)T (CLK high, past its peak).

A combinational cell (manifest kind not flop) takes check_comb instead: pseudo-random input changes, no
clock, each output sampled before the next change (see the section below).

  python -m ivrclk.funcsim ivrclk_sccerg_1 [--schematic]   (--schematic: development only)
"""
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, cdl, pex, spec, spice

RUN_DIR = BUILD / "run" / "funcsim"

# D and EN ramps (0-100%): a kit cell driving a light load; the glitch is narrower than a flop could
# ever capture by design but wide enough to reach full swing.
DATA_RAMP_NS = 0.10
GLITCH_WIDTH_NS = 0.15          # between its 50% points
GLITCH_PHASE = 0.55             # in periods after the cycle's start (rising edge at 0.25)
SAMPLE_PHASE = 0.70
CHANGE_PHASE = 0.75             # D/EN change at the falling crossing
Q_LOAD_F = 6e-15                # about two kit inverter inputs (notes: inv_1 pin 2.6-3.3 fF)
MIN_CYCLES = 64


class FuncSimError(RuntimeError):
    pass


def rising_edge_ns(k: int, period_ns: float) -> float:
    return (k + 0.25) * period_ns


@dataclass
class Stimulus:
    period_ns: float
    d: list                     # D level at edge k
    en: list                    # EN level at edge k
    glitches: list = field(default_factory=list)   # cycles k with a D glitch after edge k
    seed: int = 0

    @property
    def n_cycles(self) -> int:
        return len(self.d)

    def change_ns(self, k: int) -> float:
        """When the D/EN values for edge k are applied (k >= 1)."""
        return (k - 1 + CHANGE_PHASE) * self.period_ns

    def sample_ns(self, k: int) -> float:
        return (k + SAMPLE_PHASE) * self.period_ns

    def glitch_ns(self, k: int) -> float:
        return (k + GLITCH_PHASE) * self.period_ns

    def events(self):
        """[(t_ns at the 50% point, pin, level)] sorted; a glitch is two events."""
        ev = []
        for k in range(1, self.n_cycles):
            for pin, levels in (("D", self.d), ("EN", self.en)):
                if levels[k] != levels[k - 1]:
                    ev.append((self.change_ns(k), pin, levels[k]))
        for k in self.glitches:
            ev.append((self.glitch_ns(k) - GLITCH_WIDTH_NS / 2, "D", 1 - self.d[k]))
            ev.append((self.glitch_ns(k) + GLITCH_WIDTH_NS / 2, "D", self.d[k]))
        return sorted(ev)

    def end_ns(self) -> float:
        return self.sample_ns(self.n_cycles - 1) + 0.1 * self.period_ns


def make_stimulus(n_cycles: int = MIN_CYCLES, seed: int = None, period_ns: float = None,
                  min_cycles: int = MIN_CYCLES) -> Stimulus:
    """Pseudo-random D and EN from a fixed seed, arranged so that the run holds: D toggling while
    gated, D glitches (gated and not), and first edges after EN falls whose D differs from the value
    held (so Q must change there).  Raises if the result misses any of these."""
    # min_cycles below MIN_CYCLES only for damaged copies, which fail within a few cycles
    if n_cycles < min_cycles:
        raise ValueError(f"stimulus needs at least {min_cycles} cycles, got {n_cycles}")
    seed = spec.spec()["block"]["seed"] if seed is None else seed
    period_ns = period_ns or spec.sine_period() * 1e9
    rng = random.Random(seed)
    d, en = [], []
    captured = None     # D at the last edge with EN low: what a gated stretch must hold
    gated_left = 0
    open_left = 3       # start with EN low so Q is known from the first edge
    while len(d) < n_cycles:
        if open_left == 0 and gated_left == 0:
            gated_left = rng.randint(2, 6)
        if gated_left:
            en.append(1)
            # toggle D often while gated
            d.append(1 - d[-1] if rng.random() < 0.7 else d[-1])
            gated_left -= 1
            if gated_left == 0:
                open_left = rng.randint(2, 7)
            continue
        en.append(0)
        if en[-2:-1] == [1] and captured is not None:
            d.append(1 - captured)      # first edge after EN falls must change Q
        else:
            d.append(rng.randint(0, 1))
        captured = d[-1]
        open_left -= 1
    glitches = [k for k in range(n_cycles - 1) if rng.random() < 0.25]
    stim = Stimulus(period_ns, d, en, glitches, seed)
    _check_coverage(stim)
    return stim


def _check_coverage(s: Stimulus):
    gated = [k for k in range(s.n_cycles) if s.en[k]]
    toggles_gated = [k for k in gated if k > 0 and s.d[k] != s.d[k - 1]]
    reopen = [k for k in range(1, s.n_cycles) if s.en[k - 1] and not s.en[k]]
    missing = []
    if not toggles_gated:
        missing.append("D toggling while gated")
    if not any(s.en[k] for k in s.glitches) or not any(not s.en[k] for k in s.glitches):
        missing.append("a D glitch both gated and not gated")
    if not reopen:
        missing.append("an edge right after EN falls")
    if s.en[0]:
        missing.append("EN low at the first edge")
    if missing:
        raise FuncSimError(f"stimulus (seed {s.seed}, {s.n_cycles} cycles) lacks: {', '.join(missing)}")


# --- SPICE ---------------------------------------------------------------------------------

def _pwl(stim: Stimulus, pin: str, vdd: float) -> str:
    level0 = (stim.d if pin == "D" else stim.en)[0]
    pts = [(0.0, level0 * vdd)]
    half = DATA_RAMP_NS / 2
    for t, p, level in stim.events():
        if p != pin:
            continue
        pts.append((t - half, (1 - level) * vdd))
        pts.append((t + half, level * vdd))
    body = " ".join(f"{t:.4f}n {v:.4g}" for t, v in pts)
    return f"V{pin} {pin} 0 PWL({body})"


def dut_netlist(cell, netlist: Path = None, allow_schematic: bool = False, run_dir: Path = None):
    """(path, kind) of the netlist to simulate: the extracted one, or (development only) the hand
    CDL in ngspice form.  Without either, a clear error naming what is missing."""
    if netlist is not None:
        if not Path(netlist).exists():
            raise FuncSimError(f"{netlist}: netlist not found")
        return Path(netlist).resolve(), "given"
    if cell.pex_netlist.exists():
        return cell.pex_netlist.resolve(), "extracted"
    if not allow_schematic:
        raise FuncSimError(f"{cell.pex_netlist}: no extracted netlist for {cell.name}; "
                           f"extract it with .venv/bin/python -m ivrclk.pex {cell.name} (needs {cell.gds})")
    run_dir = Path(run_dir or RUN_DIR).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / f"{cell.name}.schematic.spice"
    path.write_text(cdl.to_ngspice(cell.subckt()))
    return path, "schematic"


def dut_instance(cell, netlist: Path) -> str:
    """X line wired by port name: every pin of the cell to the bench net of the same name."""
    return pex.instance_line("XDUT", netlist, {p: p for p in cell.pins})


def sine_bench(cell, netlist: Path, corner: str, title: str, frequency: float = None, swing: float = 1.0) -> list:
    """The lines every sine-clock bench of the extracted cell starts with: models, the cell wired by
    port name, supplies, and the resonant clock from its minimum: centred on VDD/2 with a peak-to-peak
    of swing x VDD (1.0: rail to rail), at `frequency` (default: the stated sine's)."""
    vdd = float(spec.corner(corner)["vdd"])
    clock = next(p["name"] for p in cell.manifest["pins"] if p["use"] == "clock")
    f = frequency or spec.sine_frequency()
    return [
        f"* {title}",
        spice.corner_header(corner).rstrip(),
        f".include {netlist}",
        dut_instance(cell, netlist),
        f"VVDD VDD 0 {vdd}",
        "VVSS VSS 0 0",
        f"VCLK {clock} 0 SIN({vdd / 2:.6g} {swing * vdd / 2:.6g} {f:.6g} 0 0 -90)",
    ]


def spice_deck(cell, netlist: Path, corner: str, stim: Stimulus, swing: float = 1.0) -> str:
    netlist = Path(netlist).resolve()
    vdd = float(spec.corner(corner)["vdd"])
    f = 1e9 / stim.period_ns
    lines = sine_bench(cell, netlist, corner, f"funcsim {cell.name} at {corner}, {f / 1e6:g} MHz, swing {swing:g}: "
                       f"{netlist}", f, swing) + [
        _pwl(stim, "D", vdd),
        _pwl(stim, "EN", vdd),
        f"CQ Q 0 {Q_LOAD_F:.3g}",
        f".tran 25p {stim.end_ns():.3f}n",      # maximum step: the edges themselves set finer steps
        ".options klu",   # same answers as SPARSE here, about 15% faster on extracted netlists
        # PWL corners closer than ngspice's default minimum breakpoint gap (measured: at 100 MHz, swing
        # 0.9, tt, "timestep too small" at 95.4 ns without it)
        ".options minbreak=1e-13",
    ]
    for k in range(stim.n_cycles):
        lines.append(f".meas tran q{k} FIND v(Q) AT={stim.sample_ns(k):.4f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def level(v: float, vdd: float) -> str:
    """'0'/'1' when Q is within 10% of a rail, else 'x' (a half-level Q is a failure, not a bit)."""
    if v is None:
        return "x"
    if v < 0.1 * vdd:
        return "0"
    if v > 0.9 * vdd:
        return "1"
    return "x"


def run_spice(cell, netlist: Path, corner: str, stim: Stimulus, run_dir: Path, swing: float = 1.0) -> list:
    res = spice.run(spice_deck(cell, netlist, corner, stim, swing), Path(run_dir), f"funcsim_{corner}")
    vdd = float(spec.corner(corner)["vdd"])
    return [level(res.get(f"q{k}"), vdd) for k in range(stim.n_cycles)]


# --- Verilog -------------------------------------------------------------------------------

def verilog_testbench(cell, stim: Stimulus) -> str:
    """Same D/EN events (50% times) and an ideal clock rising at the sine's rising crossings."""
    clock = next(p["name"] for p in cell.manifest["pins"] if p["use"] == "clock")
    signals = [p for p in cell.signal_pins]
    inputs = [p["name"] for p in cell.manifest["pins"] if p["direction"] == "input"]
    ev = []
    for k in range(stim.n_cycles):
        ev.append((rising_edge_ns(k, stim.period_ns), f"{clock} = 1'b1;"))
        ev.append(((k + 0.75) * stim.period_ns, f"{clock} = 1'b0;"))
        ev.append((stim.sample_ns(k), f'$display("Q %0d %b", {k}, Q);'))
    for t, pin, lvl in stim.events():
        ev.append((t, f"{pin} = 1'b{lvl};"))
    ev.sort(key=lambda e: e[0])
    body, now_ps = [], 0
    for t, stmt in ev:
        t_ps = round(t * 1000)
        if t_ps > now_ps:
            body.append(f"    #{(t_ps - now_ps) / 1000:.3f} {stmt}")
            now_ps = t_ps
        else:
            body.append(f"    {stmt}")
    init = {clock: 0, "D": stim.d[0], "EN": stim.en[0]}
    regs = ", ".join(f"{p} = 1'b{init[p]}" for p in inputs)
    ports = ", ".join(f".{p}({p})" for p in signals)
    return "\n".join([
        "`timescale 1ns/1ps",
        "module tb;",
        f"  reg {regs};",
        "  wire Q;",
        f"  {cell.name} dut ({ports});",
        "  initial begin",
        *body,
        "    #1 $finish;",
        "  end",
        "endmodule",
    ]) + "\n"


def run_verilog(cell, model: Path, stim: Stimulus, run_dir: Path) -> list:
    model = Path(model)
    if not model.exists():
        raise FuncSimError(f"{model}: no Verilog model for {cell.name}; write it with "
                           f".venv/bin/python -m ivrclk.verilog {cell.name}")
    model = model.resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = run_dir / "tb.v"
    tb.write_text(verilog_testbench(cell, stim))
    vvp = run_dir / "tb.vvp"
    # -gspecify: the model's path delays apply, as a gate-level simulation would use them
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), str(tb), str(model)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise FuncSimError(f"{model}: iverilog failed:\n{r.stderr.strip()[-800:]}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "vvp.out").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise FuncSimError(f"{model}: vvp failed:\n{r.stderr.strip()[-800:]}")
    q = {int(k): v.lower() for k, v in re.findall(r"^Q (\d+) (\S+)$", r.stdout, re.M)}
    if sorted(q) != list(range(stim.n_cycles)):
        raise FuncSimError(f"{tb}: Verilog run printed {len(q)} of {stim.n_cycles} samples")
    return [q[k] if q[k] in "01" else "x" for k in range(stim.n_cycles)]


# --- comparison ----------------------------------------------------------------------------

def mismatches(spice_q: list, verilog_q: list, stim: Stimulus) -> list:
    """Cycles where SPICE's Q differs from the model's, or either is unknown."""
    if len(spice_q) != len(verilog_q):
        raise FuncSimError(f"{len(spice_q)} SPICE samples against {len(verilog_q)} Verilog samples")
    out = []
    for k, (s, v) in enumerate(zip(spice_q, verilog_q)):
        if s != v or s == "x":
            out.append(f"cycle {k} (edge at {rising_edge_ns(k, stim.period_ns):.2f} ns, D={stim.d[k]} "
                       f"EN={stim.en[k]}{' glitch' if k in stim.glitches else ''}): SPICE Q={s}, Verilog Q={v}")
    return out


@dataclass
class Result:
    corner: str
    netlist: Path
    kind: str
    spice_q: list
    verilog_q: list
    mismatches: list
    frequency_hz: float = None
    swing: float = 1.0

    @property
    def point(self) -> tuple:
        return (self.corner, self.frequency_hz, self.swing)


def point_name(corner: str, frequency_hz: float, swing: float) -> str:
    return f"{corner}_{frequency_hz / 1e6:g}MHz_swing{swing:g}"


def check(cell, corners=None, netlist: Path = None, model: Path = None, allow_schematic: bool = False,
          stim: Stimulus = None, run_dir: Path = None, workers: int = 2, points=None) -> list:
    """Run the stimulus at each operating point (corner, frequency, swing) and compare against the
    Verilog model, at most `workers` ngspice processes at a time.  points default: the signed-off
    range (spec.operating_points()); `corners` alone: those corners at the stated sine.  The
    stimulus's pattern is one; its timing scales with each point's period.  Returns [Result]."""
    run_dir = Path(run_dir or RUN_DIR / cell.name)
    path, kind = dut_netlist(cell, netlist, allow_schematic, run_dir)
    if points is None:
        points = ([(c, spec.sine_frequency(), 1.0) for c in corners] if corners else spec.operating_points())
    pattern = stim or make_stimulus()
    stims = {f: Stimulus(1e9 / f, pattern.d, pattern.en, pattern.glitches, pattern.seed) for _c, f, _v in points}
    verilog_q = {f: run_verilog(cell, model or cell.verilog, st, run_dir / f"verilog_{f / 1e6:g}MHz")
                 for f, st in stims.items()}

    def one(pt):
        c, f, v = pt
        return run_spice(cell, path, c, stims[f], run_dir / point_name(c, f, v), v)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        spice_q = list(pool.map(one, points))
    return [Result(c, path, kind, q, verilog_q[f], mismatches(q, verilog_q[f], stims[f]), f, v)
            for (c, f, v), q in zip(points, spice_q)]


# --- combinational cells --------------------------------------------------------------------
# The same check for a cell whose manifest kind is not flop (delay cells, the programmable delay): one
# pseudo-random sequence of input changes from a fixed seed (>= MIN_CHANGES, S pins too where the cell
# has them), each held long enough for every output to settle; each output is sampled just before the
# next change, in ngspice on the extracted netlist (no clock) and in Icarus on the committed model.

MIN_CHANGES = 64
HOLD_NS = (2.0, 4.0)           # each input state is held a pseudo-random time in this range: the slowest
                                # delay cell (ivrclk_hold_1 at ss, 40 fF) settles within 1.4 ns
SAMPLE_BEFORE_NS = 0.05         # sample each output this long before the next change


def bus_name(pin: str) -> tuple:
    """('S', 1) for 'S[1]', ('A', None) for 'A'."""
    m = re.fullmatch(r"(\w+)\[(\d+)\]", pin)
    return (m.group(1), int(m.group(2))) if m else (pin, None)


def comb_inputs(cell) -> list:
    return [p["name"] for p in cell.manifest["pins"] if p["direction"] == "input" and p["use"] == "signal"]


def comb_outputs(cell) -> list:
    return [p["name"] for p in cell.manifest["pins"] if p["direction"] == "output"]


@dataclass
class CombStimulus:
    pins: list                  # the inputs, in manifest order
    levels: list                # levels[k]: {pin: 0/1} of state k (state 0 from t=0)
    starts_ns: list             # starts_ns[k]: 50% time of the change into state k (0.0 for state 0)
    end_ns: float
    seed: int = 0

    @property
    def n_states(self) -> int:
        return len(self.levels)

    def changes(self) -> int:
        return sum(self.levels[k][p] != self.levels[k - 1][p] for k in range(1, self.n_states) for p in self.pins)

    def sample_ns(self, k: int) -> float:
        nxt = self.starts_ns[k + 1] if k + 1 < self.n_states else self.end_ns
        return nxt - SAMPLE_BEFORE_NS


def make_comb_stimulus(cell, n_changes: int = MIN_CHANGES, seed: int = None, hold_ns=HOLD_NS) -> CombStimulus:
    """Pseudo-random input states from a fixed seed (spec.yaml block.seed): each step changes the data input
    (every input but the S pins) with probability 0.7 and each S pin with 0.3, at least one input a step,
    until n_changes single-pin changes; every S value is visited where the cell has S pins."""
    if n_changes < MIN_CHANGES:
        raise ValueError(f"a combinational stimulus needs at least {MIN_CHANGES} input changes, got {n_changes}")
    pins = comb_inputs(cell)
    if not pins:
        raise FuncSimError(f"{cell.dir / 'manifest.yaml'}: {cell.name} has no input pin")
    seed = spec.spec()["block"]["seed"] if seed is None else seed
    rng = random.Random(seed)
    selects = [p for p in pins if bus_name(p)[0] == "S"]
    levels, starts = [{p: 0 for p in pins}], [0.0]
    t = rng.uniform(*hold_ns)
    changes = 0
    while changes < n_changes:
        new = dict(levels[-1])
        flip = [p for p in pins if rng.random() < (0.3 if p in selects else 0.7)] or [rng.choice(pins)]
        for p in flip:
            new[p] = 1 - new[p]
        changes += len(flip)
        levels.append(new)
        starts.append(t)
        t += rng.uniform(*hold_ns)
    stim = CombStimulus(pins, levels, starts, t, seed)
    seen = {tuple(s[p] for p in selects) for s in levels}
    if selects and len(seen) < 2 ** len(selects):
        raise FuncSimError(f"stimulus (seed {seed}) visits S values {sorted(seen)}, not all {2 ** len(selects)}")
    return stim


def comb_spice_deck(cell, netlist: Path, corner: str, stim: CombStimulus) -> str:
    netlist = Path(netlist).resolve()
    vdd = float(spec.corner(corner)["vdd"])
    nets = {p: re.sub(r"\W", "_", p) for p in cell.pins}
    lines = [f"* funcsim {cell.name} at {corner}: {netlist}", spice.corner_header(corner).rstrip(),
             f".include {netlist}",
             pex.instance_line("XDUT", netlist, {p: ("VDD" if cell.pin(p)["use"] == "power" else
                                                     "VSS" if cell.pin(p)["use"] == "ground" else nets[p])
                                                 for p in cell.pins}),
             f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    half = DATA_RAMP_NS / 2
    for p in stim.pins:
        pts = [(0.0, stim.levels[0][p] * vdd)]
        for k in range(1, stim.n_states):
            if stim.levels[k][p] != stim.levels[k - 1][p]:
                pts += [(stim.starts_ns[k] - half, stim.levels[k - 1][p] * vdd), (stim.starts_ns[k] + half, stim.levels[k][p] * vdd)]
        lines.append(f"V{nets[p]} {nets[p]} 0 PWL(" + " ".join(f"{t:.4f}n {v:.4g}" for t, v in pts) + ")")
    for o in comb_outputs(cell):
        lines.append(f"C{nets[o]} {nets[o]} 0 {Q_LOAD_F:.3g}")
    lines += [f".tran 25p {stim.end_ns:.3f}n", ".options minbreak=1e-13"]
    for o in comb_outputs(cell):
        for k in range(stim.n_states):
            lines.append(f".meas tran o_{nets[o]}_{k} FIND v({nets[o]}) AT={stim.sample_ns(k):.4f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_comb_spice(cell, netlist: Path, corner: str, stim: CombStimulus, run_dir: Path) -> dict:
    res = spice.run(comb_spice_deck(cell, netlist, corner, stim), Path(run_dir), f"funcsim_{corner}")
    vdd = float(spec.corner(corner)["vdd"])
    return {o: [level(res.get(f"o_{re.sub(r'[^a-z0-9_]', '_', o.lower())}_{k}"), vdd) for k in range(stim.n_states)]
            for o in comb_outputs(cell)}


def comb_verilog_testbench(cell, stim: CombStimulus) -> str:
    """The same input states at the same 50% times; each output printed at the same sample times.  Bus pins
    (S[1], S[0]) become one vector port S of the model."""
    width = {}
    for p in cell.signal_pins:
        base, bit = bus_name(p)
        width[base] = max(width.get(base, 0), 0 if bit is None else bit + 1)
    decl = lambda base: f"[{width[base] - 1}:0] " if width[base] else ""   # noqa: E731
    in_bases = list(dict.fromkeys(bus_name(p)[0] for p in stim.pins))
    out_bases = list(dict.fromkeys(bus_name(p)[0] for p in comb_outputs(cell)))
    ev = []
    for k in range(stim.n_states):
        for p in stim.pins:
            if k == 0 or stim.levels[k][p] != stim.levels[k - 1][p]:
                ev.append((stim.starts_ns[k], f"{p} = 1'b{stim.levels[k][p]};"))
        for o in comb_outputs(cell):
            ev.append((stim.sample_ns(k), f'$display("{bus_name(o)[0]} {o} %0d %b", {k}, {o});'))
    ev.sort(key=lambda e: e[0])
    body, now_ps = [], 0
    for t, stmt in ev:
        t_ps = round(t * 1000)
        body.append(f"    #{(t_ps - now_ps) / 1000:.3f} {stmt}" if t_ps > now_ps else f"    {stmt}")
        now_ps = max(now_ps, t_ps)
    ports = ", ".join(f".{b}({b})" for b in dict.fromkeys(bus_name(p)[0] for p in cell.signal_pins))
    return "\n".join(["`timescale 1ns/1ps", "module tb;",
                      *[f"  reg {decl(b)}{b};" for b in in_bases],
                      *[f"  wire {decl(b)}{b};" for b in out_bases],
                      f"  {cell.name} dut ({ports});", "  initial begin", *body, "    #1 $finish;", "  end",
                      "endmodule"]) + "\n"


def run_comb_verilog(cell, model: Path, stim: CombStimulus, run_dir: Path) -> dict:
    model = Path(model)
    if not model.exists():
        raise FuncSimError(f"{model}: no Verilog model for {cell.name}; write it with "
                           f".venv/bin/python -m ivrclk.verilog {cell.name}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = run_dir / "tb.v"
    tb.write_text(comb_verilog_testbench(cell, stim))
    vvp = run_dir / "tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), str(tb), str(model.resolve())],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise FuncSimError(f"{model}: iverilog failed:\n{r.stderr.strip()[-800:]}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "vvp.out").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise FuncSimError(f"{model}: vvp failed:\n{r.stderr.strip()[-800:]}")
    out = {}
    for o in comb_outputs(cell):
        got = {int(k): v.lower() for k, v in re.findall(rf"^\w+ {re.escape(o)} (\d+) (\S+)$", r.stdout, re.M)}
        if sorted(got) != list(range(stim.n_states)):
            raise FuncSimError(f"{tb}: Verilog run printed {len(got)} of {stim.n_states} samples of {o}")
        out[o] = [got[k] if got[k] in "01" else "x" for k in range(stim.n_states)]
    return out


def comb_mismatches(spice_out: dict, verilog_out: dict, stim: CombStimulus) -> list:
    """Samples where SPICE's output differs from the model's, or either is unknown."""
    out = []
    for o, ref in verilog_out.items():
        got = spice_out[o]
        if len(got) != len(ref):
            raise FuncSimError(f"{o}: {len(got)} SPICE samples against {len(ref)} Verilog samples")
        for k, (s, v) in enumerate(zip(got, ref)):
            if s != v or s == "x":
                state = " ".join(f"{p}={stim.levels[k][p]}" for p in stim.pins)
                out.append(f"state {k} (from {stim.starts_ns[k]:.2f} ns, sampled at {stim.sample_ns(k):.2f} ns, {state}): "
                           f"SPICE {o}={s}, Verilog {o}={v}")
    return out


@dataclass
class CombResult:
    corner: str
    netlist: Path
    kind: str
    spice_out: dict
    verilog_out: dict
    mismatches: list


def check_comb(cell, corners=None, netlist: Path = None, model: Path = None, allow_schematic: bool = False,
               stim: CombStimulus = None, run_dir: Path = None, workers: int = 2) -> list:
    """The stimulus at each corner (default: the sign-off corners) on the extracted netlist against the
    committed model; at most `workers` ngspice at a time.  Returns [CombResult]."""
    run_dir = Path(run_dir or RUN_DIR / cell.name)
    path, kind = dut_netlist(cell, netlist, allow_schematic, run_dir)
    corners = list(corners or [c["name"] for c in spec.signoff_corners()])
    stim = stim or make_comb_stimulus(cell)
    ref = run_comb_verilog(cell, model or cell.verilog, stim, run_dir / "verilog")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outs = list(pool.map(lambda c: run_comb_spice(cell, path, c, stim, run_dir / c), corners))
    return [CombResult(c, path, kind, o, ref, comb_mismatches(o, ref, stim)) for c, o in zip(corners, outs)]


def main(argv=None) -> int:
    from .cells import cell as registry_cell
    argv = list(sys.argv[1:] if argv is None else argv)
    allow = "--schematic" in argv
    names = [a for a in argv if not a.startswith("--")]
    bad = 0
    for name in names:
        try:
            c = registry_cell(name)
            if c.manifest["kind"] != "flop":
                for r in check_comb(c, allow_schematic=allow):
                    print(f"{name} {r.corner} ({r.kind} {r.netlist}): {len(r.mismatches)} mismatching samples")
                    for m in r.mismatches:
                        print("  " + m)
                    bad += bool(r.mismatches)
                continue
            for r in check(c, allow_schematic=allow):
                print(f"{name} {point_name(*r.point)} ({r.kind} {r.netlist}): {len(r.mismatches)} mismatching cycles")
                for m in r.mismatches:
                    print("  " + m)
                bad += bool(r.mismatches)
        except (FuncSimError, spice.SpiceError, pex.NetlistError) as e:
            print(f"error: {e}", file=sys.stderr)
            bad += 1
    return 1 if bad else 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
