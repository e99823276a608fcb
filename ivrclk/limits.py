"""Design limits: the figures each cell's manifest promises at each sign-off corner, and the gate that
holds an EXTRACTED netlist to them.

The gate measures every figure itself on the netlist it is given (its own FlopBench runs, no golden
file), under the conditions the manifest states next to its limits (Q load, data edge):
  clkq_rise_ps, clkq_fall_ps        clk->Q (CLK 50% to Q 50%), D at its reference arrival
  d_setup_rise_ps ... d_hold_fall_ps  D setup/hold by the Liberty's criterion (FlopBench.judge), the
                                    worst of "Q must move" and "Q must stay", at the stated data edge:
                                    held when both pass with D x = the limit from the edge and at
                                    SAFE_SIDE points beyond it (the contiguous passing side); a
                                    limit is a pass/fail point, so no search (the Liberty's 40 ps
                                    column gives the value)
  energy_toggle_fj, energy_gated_aj supply energy per cycle, D toggling every cycle, EN low / high
  clk_cap_ff                        CLK pin capacitance as the Liberty's: (rise + fall) / 2, EN low
Sides: every figure has an upper limit.  clk->Q has a lower one too (STA's hold check of the next
flop trusts the stated clk->Q: an earlier Q breaks it), and so has the CLK capacitance (the
resonator is tuned to the clock net's capacitance: less detunes it as much as more).  Setup, hold
and energy have none: less only gives the user more room.

  python -m ivrclk.limits ivrclk_sccerg_1 [--corner tt] [--netlist X.pex.spice] [--jobs 2]
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, char
from .spec import spec

# figure -> (SI per manifest unit, unit, required sides)
FIGURES = {
    "clkq_rise_ps": (1e-12, "ps", ("min", "max")),
    "clkq_fall_ps": (1e-12, "ps", ("min", "max")),
    "d_setup_rise_ps": (1e-12, "ps", ("max",)),
    "d_setup_fall_ps": (1e-12, "ps", ("max",)),
    "d_hold_rise_ps": (1e-12, "ps", ("max",)),
    "d_hold_fall_ps": (1e-12, "ps", ("max",)),
    "energy_toggle_fj": (1e-15, "fJ", ("max",)),
    "energy_gated_aj": (1e-18, "aJ", ("max",)),
    "clk_cap_ff": (1e-15, "fF", ("min", "max")),
}
CONDITIONS = ("load_ff", "data_edge_ps")

# the gate's search: coarser than the Liberty's (a limit sits tens of ps from the figure)
PROBES = 4            # interior probes of the bracket (the monotonic check), as the Liberty's
STEPS = 7             # halvings after them: setup 2.25 ns/5/128 = 3.5 ps, hold 3.25 ns/5/128 = 5.1 ps
SAFE_SIDE = (5e-12, 20e-12, 80e-12)   # all must pass above the result, or the search goes on above


@dataclass(frozen=True)
class AtLimit:
    """A figure decided at its limit (setup/hold): held (<= the limit) or not (above it)."""
    limit: float        # manifest units
    held: bool

    def __format__(self, spec) -> str:
        return f"{'<=' if self.held else '>'}{self.limit:g}"


class LimitsError(RuntimeError):
    """A manifest whose limits are missing or malformed; names the manifest."""


def _manifest(cell) -> Path:
    return Path(cell.dir) / "manifest.yaml"


def conditions(cell) -> dict:
    lim = cell.manifest.get("limits")
    if not isinstance(lim, dict) or not isinstance(lim.get("conditions"), dict):
        raise LimitsError(f"{_manifest(cell)}: no limits.conditions ({', '.join(CONDITIONS)})")
    missing = [k for k in CONDITIONS if lim["conditions"].get(k) is None]
    if missing:
        raise LimitsError(f"{_manifest(cell)}: limits.conditions lacks {', '.join(missing)}")
    return lim["conditions"]


def limits(cell, corner: str) -> dict:
    """{figure: {side: value}} of one corner, every figure and side present, in manifest units."""
    got = (cell.manifest.get("limits") or {}).get(corner)
    if not isinstance(got, dict):
        raise LimitsError(f"{_manifest(cell)}: no limits for corner {corner}")
    errors = [f"unknown figure {k}" for k in got if k not in FIGURES]
    for fig, (_, _, sides) in FIGURES.items():
        have = got.get(fig)
        if not isinstance(have, dict) or set(have) != set(sides):
            errors.append(f"{fig} needs {' and '.join(sides)} (has {have})")
    if errors:
        raise LimitsError(f"{_manifest(cell)}: limits.{corner}: {'; '.join(errors)}")
    return got


def judge(figures: dict, lims: dict) -> list:
    """One line per figure outside its limits (or not measured), naming the value and the limit."""
    out = []
    for fig, sides in lims.items():
        unit = FIGURES[fig][1]
        v = figures.get(fig)
        if v is None:
            out.append(f"{fig}: not measured")
        elif isinstance(v, AtLimit):
            if v.limit != sides.get("max"):
                out.append(f"{fig}: decided at {v.limit:g} {unit}, not at its max {sides.get('max')} {unit}")
            elif not v.held:
                out.append(f"{fig} = {v} {unit}, above its max {sides['max']:g} {unit}")
        elif "max" in sides and v > sides["max"]:
            out.append(f"{fig} = {v:.4g} {unit}, above its max {sides['max']:g} {unit}")
        elif "min" in sides and v < sides["min"]:
            out.append(f"{fig} = {v:.4g} {unit}, below its min {sides['min']:g} {unit}")
    return out


def constraint(fb: char.FlopBench, arc) -> float:
    """Setup/hold of one arc (s): the Liberty's pass criterion and brackets, PROBES + STEPS runs,
    then SAFE_SIDE points above the result that must all pass (a glitch window moves it above)."""
    check = arc[1]
    ref = fb.arc_reference(arc)
    lo, hi = (char.SETUP_BRACKET_LOW, fb.setup_lead(arc)) if check == "setup" else char.hold_bracket()

    def passes(x):
        r, q_old, expect = fb.arc_point(arc, x)
        return fb.judge(r, q_old, expect, ref)

    xs = [lo + (hi - lo) * k / (PROBES + 1) for k in range(PROBES + 2)]
    ok = char.parallel([lambda x=x: passes(x) for x in xs])
    if ok[0] or not ok[-1] or ok != sorted(ok):
        raise char.CharError(f"{fb.netlist.path} at {fb.corner} {arc}: pass/fail over the bracket is not "
                             f"fail..pass: {list(zip(xs, ok))}")
    a, b = xs[ok.index(True) - 1], xs[ok.index(True)]
    for _ in range(2):
        for _ in range(STEPS):
            m = (a + b) / 2
            a, b = (a, m) if passes(m) else (m, b)
        ups = [b + d for d in SAFE_SIDE if b + d < hi]
        fails = [x for x, good in zip(ups, char.parallel([lambda x=x: passes(x) for x in ups])) if not good]
        if not fails:
            return b
        a, b = max(fails), min([x for x in ups if x > max(fails)] + [hi])
    raise char.CharError(f"{fb.netlist.path} at {fb.corner} {arc}: no contiguous passing side above {b:.4e} s")


def held_at(fb: char.FlopBench, arcs_, limit_s: float) -> bool:
    """Do all arcs pass with the pin x = limit_s from the edge, and at SAFE_SIDE points beyond it?"""
    jobs = [lambda a=a, x=x: fb.passes_at(a, x) for a in arcs_ for x in [limit_s] + [limit_s + d for d in SAFE_SIDE]]
    return all(char.parallel(jobs))


def arcs(fb: char.FlopBench) -> dict:
    """figure -> the arcs whose worst value it is (both output behaviours, as the Liberty's)."""
    D = fb.data
    out = {}
    for pe in ("rise", "fall"):
        stay = "high" if pe == "rise" else "low"
        out[f"d_setup_{pe}_ps"] = [(D, "setup", pe, pe), (D, "setup", pe, stay)]
        out[f"d_hold_{pe}_ps"] = [(D, "hold", pe, "fall" if pe == "rise" else "rise"),
                                  (D, "hold", pe, "low" if pe == "rise" else "high")]
    return out


def measure(netlist: char.Netlist, corner: str, cond: dict, runner: char.Runner, lims: dict = None) -> dict:
    """Every figure of FIGURES at one corner, in manifest units; with lims, setup and hold are decided
    at their max (AtLimit), else searched."""
    load_pf = cond["load_ff"] * 1e-3
    fb = char.FlopBench(netlist, corner, runner, steer=True, data_t1090=cond["data_edge_ps"] * 1e-12)
    jobs = {"clkq_rise_ps": lambda: fb.clk_to_q(load_pf, "rise")["clkq"],
            "clkq_fall_ps": lambda: fb.clk_to_q(load_pf, "fall")["clkq"],
            "energy_toggle_fj": lambda: fb.energy_pattern(0, True, load_pf)["supply"],
            "energy_gated_aj": lambda: fb.energy_pattern(1, True, load_pf)["supply"],
            "clk_cap_ff": lambda: sum(s["c_clk_rise"] + s["c_clk_fall"]
                                      for s in char.parallel([lambda q=q: fb.steady(0, q, load_pf)
                                                              for q in (0, 1)])) / 4}
    at_limit = {}
    for fig, its_arcs in arcs(fb).items():
        if lims is not None and "max" in lims.get(fig, {}):
            m = lims[fig]["max"]
            at_limit[fig] = m
            jobs[fig] = lambda its_arcs=its_arcs, m=m, fig=fig: held_at(fb, its_arcs, m * FIGURES[fig][0])
        else:
            jobs[fig] = lambda its_arcs=its_arcs: max(char.parallel([lambda a=a: constraint(fb, a)
                                                                    for a in its_arcs]))
    # searches first: they are the long chains
    names = sorted(jobs, key=lambda k: not k.startswith("d_"))
    values = char.parallel([jobs[k] for k in names])
    return {k: AtLimit(at_limit[k], v) if k in at_limit else v / FIGURES[k][0] for k, v in zip(names, values)}


@dataclass
class Verdict:
    cell: str
    corner: str
    netlist: Path
    figures: dict
    limits: dict
    failures: list
    runs: int
    cpu_s: float

    @property
    def ok(self) -> bool:
        return not self.failures

    def margins(self) -> dict:
        """figure -> {side: distance inside that limit} (negative: outside)."""
        def margin(v, side, lim):
            if isinstance(v, AtLimit):
                return 0.0 if v.held else float("-inf")
            return (lim - v) * (1 if side == "max" else -1)
        return {k: {side: margin(self.figures[k], side, lim) for side, lim in sides.items()}
                for k, sides in self.limits.items() if k in self.figures}

    def report(self) -> str:
        head = f"{self.cell} {self.corner} ({char.relpath(self.netlist)}, {self.runs} runs, {self.cpu_s:.0f} s CPU)"
        def value(k):
            v = self.figures[k]
            return f"{v:>8}" if isinstance(v, AtLimit) else f"{v:8.4g}"
        rows = [f"  {k:17s} {value(k)} {FIGURES[k][1]}  limit {self.limits[k]}  margin "
                + " ".join(f"{side} {m:+.4g}" for side, m in self.margins()[k].items()) for k in self.figures]
        tail = [f"  OUTSIDE: {f}" for f in self.failures] or ["  every figure within its limits"]
        return "\n".join([head, *rows, *tail])


def check(cell, corner: str, netlist: Path = None, run_dir: Path = None, workers: int = None) -> Verdict:
    """The limits gate: the cell's extracted netlist (or `netlist`) measured at `corner` and held to
    the manifest's limits of that corner.  The limits are read first: a manifest without them fails
    before any run."""
    lims, cond = limits(cell, corner), conditions(cell)
    net = char.netlist_for(cell, "extracted") if netlist is None else char.load_netlist(netlist, cell.name)
    path = net.path
    run_dir = run_dir or BUILD / "run" / "limits" / cell.name / ("good" if netlist is None else "given") / corner
    with char.Runner(run_dir, workers) as runner:
        figures = measure(net, corner, cond, runner, lims)
        runs, cpu = runner.runs[corner], runner.cpu[corner]
    return Verdict(cell.name, corner, path, figures, lims, judge(figures, lims), runs, cpu)


def main(argv=None) -> int:
    from . import spice
    from .cells import cell as registry_cell
    from .cli import ArgumentParser
    ap = ArgumentParser(prog="python -m ivrclk.limits", description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--corner", action="append", help="default: the sign-off corners of spec.yaml")
    ap.add_argument("--netlist", type=Path, help="default: the cell's extracted netlist")
    ap.add_argument("--jobs", type=int, default=None, help="ngspice processes at once")
    a = ap.parse_args(argv)
    spice.set_job_limit(a.jobs)
    c = registry_cell(a.cell)
    bad = 0
    for corner in a.corner or spec()["signoff_corners"]:
        try:
            v = check(c, corner, a.netlist, workers=a.jobs)
        except (LimitsError, *char.CELL_FAILURES) as e:
            print(f"error: {e}", file=sys.stderr)
            return 1
        print(v.report(), flush=True)
        bad += not v.ok
    return 1 if bad else 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
