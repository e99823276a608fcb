"""Characterize a combinational cell (every registry cell whose kind is not 'flop') with our own
ngspice benches: one bench for all of them, driven by the cell's pins and function (the manifest's
`verilog_function`), so a new cell is a folder, not new code.

Arcs come from the function: input P -> output O in every state of the other inputs in which O
follows P (the state is the arc's Liberty 'when' when the cell has other inputs; a select pin's arcs
are those with the data inputs held at the levels that make X follow it).  A state in which P
toggles and no output moves is a pin-power state of P.

One transient per grid point (input slew x output load) gives both edges: P ramps to its other level
from a DC operating point, the cell settles (the output and every internal net back at its DC level),
P ramps back, the cell settles; delays (50%) and
output transitions (10-90%) of both edges, and the supply energy of each half.  The netlist, its
loading (extracted as soon as it exists, else the hand CDL), the decks, the process pool of ngspice
runs and its CPU accounting are ivrclk.char's.  The constants below are the bench conventions;
liberty.py prints them in every combinational Liberty header.
"""
from __future__ import annotations

import json
import math
import re
import sys
from dataclasses import dataclass

from . import BUILD
from . import cdl, char, logic, spice
from .char import (CharError, Deck, Netlist, Runner, _ps, char_json_path, load_netlist, netlist_for,
                   parallel, ramp_pwl, relpath, stop_scope)
from .spec import corner as spec_corner
from .spec import spec

# ---------------------------------------------------------------------------------------------
# Bench conventions (printed in the Liberty header)
# ---------------------------------------------------------------------------------------------
# Input transition axis, 10-90% time of a linear ramp (s).  The kit's sg13g2_dlygate4sd*_1 tables
# index 0.0186-2.5074 ns at its 20/80 thresholds; a linear ramp's 10-90 time is 4/3 of its 20-80
# time, so the kit's points are 0.0248-3.3432 ns here.  Ours: 18.6 ps (below both), then the kit's
# points as 10-90 times (the same physical ramps, so the two libraries compare point for point).
SLEWS = (18.6e-12, 128.8e-12, 232.0e-12, 439.2e-12, 854.4e-12, 1684.0e-12, 3343.2e-12)
# Output load axis (pF): the kit's 1 fF to 0.3 pF, with 5 and 10 fF added where our cells work
# (a flop's D pin and a short wire).
LOADS_PF = (0.001, 0.005, 0.010, 0.0234, 0.0648, 0.180, 0.300)
# .tran maximum step = the smallest of the output's 10-90% time / STEP_PER_OUTPUT_EDGE, the input ramp's
# / STEP_PER_INPUT_EDGE and STEP_MAX, at least STEP_MIN; a run whose measured output edge turns out
# faster than its step allows is run again at the step it needs.  The output edge sets it: .meas
# interpolates the 10/90% crossings linearly between time points (extracted hold_1 at ss against a
# 0.25 ps step: output edge / 20, the old rule, moved transitions by up to 0.3%).  A fast input ramp is
# linear and its corners are breakpoints: it needs no fine step over the whole run.  Measured against
# that 0.25 ps step (ss, 49 points, build/run/stepstudy): /60, /4, 12 ps puts every delay within
# 0.022%, every supply energy within 0.035%, transitions within 0.053% (0.36 ps; two entries above
# 0.05%, both at the slowest input); /80 and 10 ps is no closer there (0.064%) and costs 11% more; a
# 20 ps cap left the fall energy 0.19% off; input / 25 cost 50% more.  reltol 1e-4 brought every entry
# within 0.05% at /80, but ngspice then failed more runs with "Timestep too small" at the end time.
STEP_PER_OUTPUT_EDGE = 60
STEP_PER_INPUT_EDGE = 4
STEP_MIN = 0.25e-12
STEP_MAX = 12e-12
END_MARGINS = (10e-12, 15e-12, 20e-12)   # run past the last measurement; the next on ngspice's end quirk
LEAD = 20e-12             # quiet time after the DC operating point before the first ramp starts
# Settled: the output within this fraction of VDD of its rail before the ramp back and at the end, AND
# there every internal net of the cell (the hand CDL's nets, probed inside the instance) whose DC level
# in that input state is at a rail: within the tolerance of that level, or (charge on a node no device
# drives then: the kit mux2's stack node sat at 49 mV for 50 ns) moving by no more than it over the last
# half of the wait.  A net whose DC level lies between the rails is a leakage balance the transient
# never reaches (the mux2's net5 drifted 21 mV over 25 ns): not waited for.  The output alone is not
# enough: it reaches its rail while the long-channel stages behind it still move, and the second edge
# then starts from another state (hold_1 at ss: a 1 ns wait moved cell_fall by up to 2.9 ps; 2, 4 and
# 8 ns gave the same figures).
SETTLE_TOLERANCE = 0.005
WAIT_START = 0.5e-9       # first settle wait after a ramp; doubled until every net has settled
WAIT_MAX = 50e-9         # a broken cell: at most 7 doublings, then an error
WAIT_FACTOR = 1.5         # the next slew's wait: this x (delay + 2 transitions) of the point before
LEVEL_TOLERANCE = 0.10    # DC output at its function's level within 10% of VDD
PIN_POWER_LOAD_PF = LOADS_PF[0]   # output load of the pin-power runs (the output does not move)

STAGES = {"grid": "delay/power tables", "pinpower": "pin power", "leak": "leakage"}


class CombRunner(Runner):
    """ivrclk.char's Runner; its CPU breakdown by this bench's stages (the deck name's first word)."""

    def run_unless_end_quirk(self, deck, end: float):
        """run(), or None when ngspice failed only at the very end of the transient ("Timestep too small;
        time = <end>": a time point that lands within ~1e-24 s of the end, hold_2 tt 854.4 ps 10 fF; the
        same deck 5 ps longer runs).  That failure does not stop the characterization; any other does."""
        scope = char._scope.get()
        if scope:
            scope.check()       # an earlier measurement failed: run nothing more
        token = char._scope.set(None)
        try:
            return super().run(deck)
        except spice.SpiceError as e:
            m = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", str(e))
            if m and abs(float(m.group(1)) - end) < 1e-15:
                return None
            if scope:
                scope.fail(e)
            raise
        finally:
            char._scope.reset(token)

    def _count(self, tag, cpu, deck=None):
        super()._count(tag, cpu)
        if deck is not None:
            rest = deck.name[len(deck.corner) + 1:]
            with self.lock:
                self.stage_cpu[(tag, STAGES.get(rest.split("_", 1)[0], "other"))] += cpu


# ---------------------------------------------------------------------------------------------
# The cell: pins and function
# ---------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Arc:
    pin: str                # the input that toggles
    output: str
    state: tuple            # ((other input, level), ...) held while the pin toggles
    positive: bool          # the output rises when the pin rises

    @property
    def when(self) -> str:
        return logic.when(dict(self.state))

    @property
    def key(self) -> str:
        return f"{self.pin}->{self.output}" + (f"|{self.when}" if self.state else "")


@dataclass(frozen=True)
class CombCell:
    name: str
    inputs: tuple
    output: str
    function: logic.Expr
    source: str             # where the function came from (for messages)
    internal_nets: tuple = ()   # the hand CDL's nets other than its ports (settle probes)

    @classmethod
    def from_manifest(cls, cell) -> "CombCell":
        mf = cell.dir / "manifest.yaml"
        inputs = tuple(p["name"] for p in cell.manifest["pins"]
                       if p["use"] not in ("power", "ground") and p["direction"] == "input")
        outputs = [p["name"] for p in cell.manifest["pins"]
                   if p["use"] not in ("power", "ground") and p["direction"] == "output"]
        if len(outputs) != 1:
            raise CharError(f"{mf}: the combinational bench takes cells with one output, not {outputs}")
        text = cell.manifest.get("verilog_function")
        if not isinstance(text, str) or not text.strip():
            raise CharError(f"{mf}: missing verilog_function (the output's Boolean function of the inputs)")
        try:
            fn = logic.parse(text, inputs, f"{mf} verilog_function")
        except logic.FunctionError as e:
            raise CharError(str(e)) from e
        return cls(cell.name, inputs, outputs[0], fn, str(mf), schematic_internal_nets(cell))

    def level(self, levels: dict) -> int:
        return self.function.value(levels)

    def arcs(self) -> list:
        """Every (pin, state of the other inputs) in which the output follows the pin."""
        out = []
        for pin in self.inputs:
            others = [p for p in self.inputs if p != pin]
            for st in logic.states(others):
                lo, hi = self.level({**st, pin: 0}), self.level({**st, pin: 1})
                if lo != hi:
                    out.append(Arc(pin, self.output, tuple(st.items()), hi > lo))
        return out

    def quiet_toggles(self) -> list:
        """(pin, state) in which the pin toggles and the output does not move (its pin power)."""
        out = []
        for pin in self.inputs:
            others = [p for p in self.inputs if p != pin]
            for st in logic.states(others):
                if self.level({**st, pin: 0}) == self.level({**st, pin: 1}):
                    out.append((pin, tuple(st.items())))
        return out


def internal_nets(net: Netlist) -> tuple:
    """A schematic netlist's nets that are not ports, sorted (an extracted netlist's sub-nodes NET.x.y
    are not nets of their own)."""
    ports = {p.lower() for p in net.ports}
    return tuple(sorted({n for n in net.nodes() if "." not in n and n.lower() not in ports and n != "0"},
                        key=str.lower))


def schematic_internal_nets(cell) -> tuple:
    """The internal nets of the cell's hand CDL (the names the extracted netlist keeps for its bare
    nodes, ivrclk.pex's canonical form); () for a cell without one (a test's made-up cell)."""
    if not cell.cdl_path.exists():
        return ()
    return internal_nets(load_netlist(cell.cdl_path, cell.name))


def check_netlist(cc: CombCell, net: Netlist):
    missing = [p for p in cc.inputs + (cc.output, "VDD", "VSS") if p not in net.ports]
    if missing:
        raise cdl.NetlistError(f"{net.path}: .SUBCKT {net.cell} has no port {', '.join(missing)} "
                               f"(ports {' '.join(net.ports)}; {cc.source} names them)")
    have = {n.lower() for n in net.nodes()}
    absent = [n for n in cc.internal_nets if n.lower() not in have]
    if absent:
        raise cdl.NetlistError(f"{net.path}: .SUBCKT {net.cell} has no node {', '.join(absent)} (the hand "
                               f"CDL's internal nets, probed to tell when the cell has settled)")


def settle_nets(cc: CombCell, net: Netlist) -> tuple:
    """The nets whose settling a run waits for besides the output: the hand CDL's internal nets, or,
    for a cell given without one (the kit's), its own netlist's."""
    return cc.internal_nets or internal_nets(net)


def unsettled(levels: dict, dc: dict, vdd: float, tolerance: float = None) -> dict:
    """{net: (level, reference)} of the nets farther than tolerance x VDD from their reference level (their
    DC level, or their level half a wait earlier)."""
    tol = (SETTLE_TOLERANCE if tolerance is None else tolerance) * vdd
    return {n: (v, dc[n]) for n, v in levels.items() if abs(v - dc[n]) > tol}


def at_rail(level: float, vdd: float) -> bool:
    """A DC level within the settle tolerance of VSS or VDD (a net some device drives to a rail)."""
    return min(abs(level), abs(level - vdd)) <= SETTLE_TOLERANCE * vdd


def _meas_name(net: str) -> str:
    return "m_n_" + re.sub(r"[^A-Za-z0-9_]", "_", net).lower()


# ---------------------------------------------------------------------------------------------
# Benches of one cell at one corner
# ---------------------------------------------------------------------------------------------
def step_for(input_edge: float, *output_edges) -> float:
    """The .tran maximum step for an input ramp and the output's 10-90% edges (none known yet: the
    input's alone) (rounded to 0.01 ps: the same edges give the same deck)."""
    step = min([input_edge / STEP_PER_INPUT_EDGE, STEP_MAX] + [e / STEP_PER_OUTPUT_EDGE for e in output_edges])
    return round(max(step, STEP_MIN) * 1e14) / 1e14


def _need(r) -> float:
    """How long the output of a run took to settle after the ramp, about: delay + 2 transitions."""
    return max(r["d1"], r["d2"]) + 2 * max(r["t1"], r["t2"])


def _wait_grid(need: float) -> float:
    """WAIT_FACTOR x need on a 10 ps grid (the same runs give the same decks), at least WAIT_START."""
    return max(WAIT_START, math.ceil(WAIT_FACTOR * need * 1e11) / 1e11)


def wait_after(r) -> float:
    return _wait_grid(_need(r))


@dataclass
class CombBench:
    cell: CombCell
    netlist: Netlist
    corner: str
    runner: Runner
    slews: tuple = SLEWS
    loads_pf: tuple = LOADS_PF

    def __post_init__(self):
        check_netlist(self.cell, self.netlist)
        self.vdd = float(spec_corner(self.corner)["vdd"])
        self.file = self.runner.netlist_file(self.netlist)
        self.static = {}        # 'when' -> supply current at the DC operating point (A)
        self.dc_levels = {}     # 'when' -> {net: V} at the DC operating point (output and internal nets)
        self.nets = settle_nets(self.cell, self.netlist)

    def _levels(self, state) -> dict:
        return {p: f"{v * self.vdd:.6g}" for p, v in state}

    def _deck(self, name, sources, analysis, meas, load_pf, extra=()):
        return Deck(f"{self.corner}_{name}", self.corner, self.file, self.netlist, sources, analysis,
                    list(meas), load_pf, self.cell.output, list(extra))

    # -- one transient: the pin up and back ----------------------------------------------------
    def toggle(self, pin, state, slew, load_pf, wait, step, stage="grid", expect_move=True):
        """The pin ramps 0 -> 1 -> 0 (10-90% time slew) with the others held at state; raw results.
        Returns None when the output had not settled (the caller waits longer)."""
        v, o = self.vdd, self.cell.output.lower()
        p = pin.lower()
        full = slew / 0.8
        r0 = LEAD
        f0 = r0 + full + wait
        tstop = f0 + full + wait
        levels = dict(state)
        out0, out1 = self.cell.level({**levels, pin: 0}), self.cell.level({**levels, pin: 1})
        sources = self._levels(state)
        sources[pin] = ramp_pwl(0, [(r0 + full / 2, 1), (f0 + full / 2, 0)], v, slew)
        half = v / 2
        meas = [f".meas tran m_vpre find v({o}) at={_ps(r0)}",
                f".meas tran m_vmid find v({o}) at={_ps(f0)}",
                f".meas tran m_vend find v({o}) at={_ps(tstop)}",
                f".meas tran m_vmax max v({o}) from={_ps(r0)} to={_ps(tstop)}",
                f".meas tran m_vmin min v({o}) from={_ps(r0)} to={_ps(tstop)}",
                f".meas tran m_e1 integ i(vdd) from={_ps(r0)} to={_ps(f0)}",
                f".meas tran m_e2 integ i(vdd) from={_ps(f0)} to={_ps(tstop)}",
                # the pin's own charge during its own ramps (not the Miller charge after them)
                f".meas tran m_q1 integ i(v{p}) from={_ps(r0)} to={_ps(r0 + full)}",
                f".meas tran m_q2 integ i(v{p}) from={_ps(f0)} to={_ps(f0 + full)}"]
        # every internal net, hierarchical inside the instance X1, where the settle rule looks
        for net in self.nets:
            meas += [f".meas tran {_meas_name(net)}_half find v(x1.{net.lower()}) at={_ps(f0 - wait / 2)}",
                     f".meas tran {_meas_name(net)}_endhalf find v(x1.{net.lower()}) at={_ps(tstop - wait / 2)}",
                     f".meas tran {_meas_name(net)}_mid find v(x1.{net.lower()}) at={_ps(f0)}",
                     f".meas tran {_meas_name(net)}_end find v(x1.{net.lower()}) at={_ps(tstop)}"]
        if expect_move:
            d1, d2 = ("rise", "fall") if out1 > out0 else ("fall", "rise")
            lo, hi = 0.1 * v, 0.9 * v

            def tr(d, td):
                a, b = (lo, hi) if d == "rise" else (hi, lo)
                return (f"trig v({o}) val={a:.6g} td={_ps(td)} {d}=1 "
                        f"targ v({o}) val={b:.6g} td={_ps(td)} {d}=1")
            meas += [f".meas tran m_d1 trig v({p}) val={half:.6g} td={_ps(r0)} rise=1 "
                     f"targ v({o}) val={half:.6g} td={_ps(r0)} {d1}=1",
                     f".meas tran m_t1 {tr(d1, r0)}",
                     f".meas tran m_d2 trig v({p}) val={half:.6g} td={_ps(f0)} fall=1 "
                     f"targ v({o}) val={half:.6g} td={_ps(f0)} {d2}=1",
                     f".meas tran m_t2 {tr(d2, f0)}",
                     f".meas tran m_x3 when v({o})={half:.6g} cross=3"]
        name = (f"{stage}_{pin}{''.join(f'_{n}{l}' for n, l in state)}_{slew * 1e12:.1f}ps_"
                f"{load_pf * 1e3:g}fF_w{wait * 1e12:.0f}_s{step * 1e12:.2f}")
        # run a little past tstop: ngspice measures nothing at the very last time point
        for margin in END_MARGINS:
            deck = self._deck(name + ("" if margin == END_MARGINS[0] else f"_e{margin * 1e12:g}"), sources,
                              f".tran {_ps(step)} {_ps(tstop + margin)}", meas, load_pf)
            run = getattr(self.runner, "run_unless_end_quirk", None)
            r = run(deck, float(_ps(tstop + margin)[:-1]) * 1e-12) if run else self.runner.run(deck)
            if r is not None:
                break
        else:
            raise CharError(f"{deck.name}: ngspice failed at the end of the transient at every end margin "
                            f"{', '.join(f'{m * 1e12:g}' for m in END_MARGINS)} ps")
        where = f"{r.deck} ({self.netlist.kind} netlist {relpath(self.netlist.path)})"
        if abs(r["m_vpre"] - out0 * v) > SETTLE_TOLERANCE * v:
            raise CharError(f"{where}: {self.cell.output} is {r['m_vpre']:.4g} V at the DC operating point, "
                            f"not {out0 * v:g} V (the function {self.cell.function.text('liberty')})")
        if abs(r["m_vmid"] - out1 * v) > SETTLE_TOLERANCE * v or abs(r["m_vend"] - out0 * v) > SETTLE_TOLERANCE * v:
            if wait >= WAIT_MAX:
                raise CharError(f"{where}: {self.cell.output} did not settle within {WAIT_MAX * 1e9:g} ns of "
                                f"{pin}'s ramps ({r['m_vpre']:.3g} -> {r['m_vmid']:.3g} -> {r['m_vend']:.3g} V, "
                                f"expected {out0 * v:g} -> {out1 * v:g} -> {out0 * v:g} V)")
            return None
        late = []
        for at, earlier, held, what in (("mid", "half", 1, "before the ramp back"), ("end", "endhalf", 0, "at the end")):
            dc = self.dc_level({**levels, pin: held})
            now = {n: r[f"{_meas_name(n)}_{at}"] for n in self.nets if at_rail(dc[n], v)}
            before = {n: r[f"{_meas_name(n)}_{earlier}"] for n in now}
            off_dc, moving = unsettled(now, dc, v), unsettled(now, before, v)
            late += [f"{n} {now[n]:.4g} V {what} (DC level {dc[n]:.4g} V), moved from {before[n]:.4g} V over "
                     "the last half of the wait" for n in off_dc if n in moving]
        if late:
            if wait >= WAIT_MAX:
                raise CharError(f"{where}: internal nets did not settle within {WAIT_MAX * 1e9:g} ns of {pin}'s "
                                "ramps: " + "; ".join(late))
            return None
        out = {"wait": wait, "step": step, "deck": str(r.deck)}
        # supply energy of each half, less the static (DC operating point) current of the state it
        # ends in over its length: the figure does not grow with the settle wait
        out["e1"] = v * (-r["m_e1"] - self.static_current({**levels, pin: 1}) * (f0 - r0))
        out["e2"] = v * (-r["m_e2"] - self.static_current({**levels, pin: 0}) * (tstop - f0))
        out["q_rise"], out["q_fall"] = -r["m_q1"], r["m_q2"]
        if expect_move:
            if "m_x3" in r:
                raise CharError(f"{where}: {self.cell.output} crosses VDD/2 more than twice (a glitch)")
            out.update(d1=r["m_d1"], t1=r["m_t1"], d2=r["m_d2"], t2=r["m_t2"], out_rises_first=out1 > out0)
        else:
            out["glitch"] = max(r["m_vmax"] - out0 * v, out0 * v - r["m_vmin"])
        return out

    def settled_toggle(self, pin, state, slew, load_pf, wait, step, stage="grid", expect_move=True):
        """toggle(), the wait doubled until the output settles and the step made fine enough for the
        output edges it measured."""
        while True:
            r = self.toggle(pin, state, slew, load_pf, wait, step, stage, expect_move)
            if r is None:
                wait = min(2 * wait, WAIT_MAX)
                continue
            need = step_for(slew, r["t1"], r["t2"]) if expect_move else step_for(slew)
            if step > need:
                step = need
                continue
            return r

    # -- tables ---------------------------------------------------------------------------------
    def column(self, arc: Arc, load_pf: float, first) -> list:
        """Every slew at one load, fastest first; `first` is the fastest slew's run (first_row).  Each
        run starts from the wait and output edge of the run before it."""
        out = [(min(self.slews), first)]
        for slew in sorted(self.slews)[1:]:
            r = out[-1][1]
            step = step_for(slew, r["t1"], r["t2"])
            # a slower input settles no sooner: at least the wait the point before needed
            wait = max(wait_after(r), r["wait"])
            out.append((slew, self.settled_toggle(arc.pin, arc.state, slew, load_pf, wait, step)))
        return out

    def first_row(self, arc: Arc) -> list:
        """The fastest slew at every load, smallest load first: each load's first wait is the last two
        loads' (delay + 2 transitions) extrapolated along the load axis (a wait too short costs a whole
        run again)."""
        slew, out, needs = min(self.slews), [], []
        for load in sorted(self.loads_pf):
            if len(needs) >= 2:
                (l1, n1), (l2, n2) = needs[-2:]
                wait = _wait_grid(n2 + (n2 - n1) / (l2 - l1) * (load - l2))
            else:
                wait = wait_after(out[-1]) if out else WAIT_START
            if out:     # a heavier load settles no sooner (the internal nets do not see it)
                wait = max(wait, out[-1]["wait"])
            # the lighter load's output edges are faster: their step is fine enough here
            step = step_for(slew, out[-1]["t1"], out[-1]["t2"]) if out else step_for(slew)
            r = self.settled_toggle(arc.pin, arc.state, slew, load, wait, step)
            out.append(r)
            needs.append((load, _need(r)))
        return out

    def arc_tables(self, arc: Arc) -> dict:
        firsts = dict(zip(sorted(self.loads_pf), self.first_row(arc)))
        cols = parallel([lambda load=load: self.column(arc, load, firsts[load]) for load in self.loads_pf])
        v = self.vdd
        t = {k: [[None] * len(self.loads_pf) for _ in self.slews] for k in
             ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy",
              "rise_power", "fall_power")}
        runs = {}
        for j, (load, col) in enumerate(zip(self.loads_pf, cols)):
            for slew, r in col:
                i = list(self.slews).index(slew)
                first, second = ("rise", "fall") if r["out_rises_first"] else ("fall", "rise")
                t[f"cell_{first}"][i][j], t[f"cell_{second}"][i][j] = r["d1"], r["d2"]
                t[f"{first}_transition"][i][j], t[f"{second}_transition"][i][j] = r["t1"], r["t2"]
                t[f"{first}_energy"][i][j], t[f"{second}_energy"][i][j] = r["e1"], r["e2"]
                runs[f"{slew * 1e12:.1f}ps_{load * 1e3:g}fF"] = {"wait": r["wait"], "step": r["step"],
                                                                 "q_rise": r["q_rise"], "q_fall": r["q_fall"]}
                # power convention (the flop's): the supply energy of the output's edge less C_L*VDD^2/2
                c = load * 1e-12
                for d in ("rise", "fall"):
                    t[f"{d}_power"][i][j] = t[f"{d}_energy"][i][j] - c * v * v / 2
        return {"pin": arc.pin, "output": arc.output, "when": arc.when if arc.state else None,
                "state": dict(arc.state), "sense": "positive_unate" if arc.positive else "negative_unate",
                "tables": t, "runs": runs}

    def pin_power(self, pin, state) -> dict:
        """A toggle that moves no output: the supply energy of each edge, over the slew axis."""
        rows = []
        for slew in self.slews:
            r = self.settled_toggle(pin, state, slew, PIN_POWER_LOAD_PF, WAIT_START, step_for(slew),
                                    stage="pinpower", expect_move=False)
            rows.append(r)
        return {"pin": pin, "when": logic.when(dict(state)) if state else None, "state": dict(state),
                "rise_power": [r["e1"] for r in rows], "fall_power": [r["e2"] for r in rows],
                "glitch_v": [r["glitch"] for r in rows], "q_rise": [r["q_rise"] for r in rows],
                "q_fall": [r["q_fall"] for r in rows]}

    def dc_level(self, levels: dict) -> dict:
        """{net: V} of the internal nets at the DC operating point of an input state (leakage() first)."""
        key = logic.when({p: levels[p] for p in self.cell.inputs})
        if key not in self.dc_levels:
            raise CharError(f"{self.cell.name}: no DC operating point of {key} measured before the transients")
        return self.dc_levels[key]

    def static_current(self, levels: dict) -> float:
        """Supply current (A) of an input state at its DC operating point (leakage() first)."""
        key = logic.when({p: levels[p] for p in self.cell.inputs})
        if key not in self.static:
            raise CharError(f"{self.cell.name}: no DC operating point of {key} measured before the transients")
        return self.static[key]

    def leakage(self, levels: dict) -> float:
        """VDD*I(VDD) at the DC operating point of one input state (not the tail of a transient); the
        output must sit at the function's level."""
        v, o = self.vdd, self.cell.output.lower()
        expect = self.cell.level(levels)
        sources = {p: f"{l * v:g}" for p, l in levels.items()}
        meas = [".meas dc m_ivdd find i(vdd) at=0", f".meas dc m_vo find v({o}) at=0"]
        meas += [f".meas dc {_meas_name(n)} find v(x1.{n.lower()}) at=0" for n in self.nets]
        name = "leak_" + "".join(f"{p}{l}" for p, l in levels.items())
        # a two-point sweep of a source nothing depends on: ngspice measures nothing on one point
        deck = self._deck(name, sources, ".dc Vsweep 0 1 1", meas, 0.0, ["Vsweep sweep 0 0"])
        r = self.runner.run(deck)
        if abs(r["m_vo"] - expect * v) > LEVEL_TOLERANCE * v:
            raise CharError(f"{r.deck}: {self.cell.output} = {r['m_vo']:.4g} V at {logic.when(levels)}, not "
                            f"{expect * v:g} V ({self.netlist.kind} netlist {relpath(self.netlist.path)})")
        self.dc_levels[logic.when(levels)] = {n: r[_meas_name(n)] for n in self.nets}
        return -r["m_ivdd"] * v


def pin_caps(cc: CombCell, arcs: list, quiet: list, bench: CombBench) -> dict:
    """{pin: {rise, fall}} (F): the pin's charge during its own ramp / VDD at the fastest slew and
    the smallest load (the output has hardly moved by the ramp's end: the least Miller charge), the
    mean over the pin's arcs (a pin without arcs: over its pin-power states)."""
    v = bench.vdd
    key = f"{min(bench.slews) * 1e12:.1f}ps_{min(bench.loads_pf) * 1e3:g}fF"
    fastest = list(bench.slews).index(min(bench.slews))
    out = {}
    for pin in cc.inputs:
        runs = [a["runs"][key] for a in arcs if a["pin"] == pin]
        if not runs:
            runs = [{"q_rise": q["q_rise"][fastest], "q_fall": q["q_fall"][fastest]} for q in quiet if q["pin"] == pin]
        out[pin] = {d: sum(r[f"q_{d}"] for r in runs) / len(runs) / v for d in ("rise", "fall")}
    return out


def characterize(cc: CombCell, net: Netlist, corner: str, runner: Runner, slews=SLEWS, loads_pf=LOADS_PF) -> dict:
    """Every figure of one corner, in SI units (s, F, J, W)."""
    bench = CombBench(cc, net, corner, runner, tuple(slews), tuple(loads_pf))
    arcs, quiet = cc.arcs(), cc.quiet_toggles()
    if not arcs:
        raise CharError(f"{cc.source}: the function {cc.function.text('liberty')} follows no input")
    states = logic.states(cc.inputs)
    # the DC points first: every transient's energy is net of its end state's static current
    leak = parallel([lambda s=s: bench.leakage(s) for s in states])
    bench.static = {logic.when(s): w / bench.vdd for s, w in zip(states, leak)}
    res = parallel([lambda a=a: bench.arc_tables(a) for a in arcs] + [lambda q=q: bench.pin_power(*q) for q in quiet])
    arc_res, quiet_res = res[:len(arcs)], res[len(arcs):]
    c = spec_corner(corner)
    return {"kind": "comb", "corner": corner, "vdd": bench.vdd, "temp_c": c["temp_c"], "model": c["model"],
            "input_pins": list(cc.inputs), "output": cc.output, "function": cc.function.text("liberty"),
            "slews": list(bench.slews), "loads_pf": list(bench.loads_pf), "arcs": arc_res,
            "pin_power": quiet_res, "caps": pin_caps(cc, arc_res, quiet_res, bench),
            "leakage": {logic.when(s): w for s, w in zip(states, leak)}}


def bench_conventions() -> dict:
    return {"slews": list(SLEWS), "loads_pf": list(LOADS_PF), "step_per_output_edge": STEP_PER_OUTPUT_EDGE,
            "step_per_input_edge": STEP_PER_INPUT_EDGE,
            "step_min": STEP_MIN, "step_max": STEP_MAX, "lead": LEAD, "settle_tolerance": SETTLE_TOLERANCE,
            "wait_start": WAIT_START, "wait_factor": WAIT_FACTOR, "level_tolerance": LEVEL_TOLERANCE,
            "pin_power_load_pf": PIN_POWER_LOAD_PF}


CELL_FAILURES = (CharError, spice.SpiceError, cdl.NetlistError)


def run_corners(cell, corners, source="auto", workers=None, netlist: Netlist = None, done=None,
                failed=None) -> dict:
    """As ivrclk.char.run_corners, for a combinational cell: {corner: figures}; done/failed are
    called as each corner ends, the failures raised together at the end."""
    cc = CombCell.from_manifest(cell)
    net = netlist or netlist_for(cell, source)
    check_netlist(cc, net)
    out, errors = {}, []
    with CombRunner(BUILD / "run" / "char" / cell.name, workers) as runner:
        def one(c):
            with stop_scope() as scope:
                try:
                    f = characterize(cc, net, c, runner)
                except CELL_FAILURES as e:
                    reason = scope.first or e
                    if not isinstance(reason, CELL_FAILURES):
                        raise reason
                    errors.append(f"{c}: {reason}")
                    if failed:
                        failed(c, str(reason), runner.runs[c])
                    return
            f.update(cpu_s=runner.cpu[c], runs=runner.runs[c], cpu_by_stage=runner.stages(c),
                     netlist={"path": relpath(net.path), "kind": net.kind, "sha": net.sha},
                     conventions=bench_conventions())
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
    ap = ArgumentParser(prog="python -m ivrclk.comb", description=__doc__.splitlines()[0])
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
        print(f"{c.name} {corner}: {f['runs']} runs, {f['cpu_s']:.1f} s CPU -> {relpath(p)}", flush=True)
    try:
        run_corners(c, corners, a.source, a.jobs, done=done)
    except CELL_FAILURES as e:
        print(f"comb: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
