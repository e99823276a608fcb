"""The early (min) view's clk->Q tables by the definition its header states, written here a second time (never
taken from ivrclk.char): the fastest running history.

  toggling  EN low; the DC point with Q held at 1 (bench.deck's steering), D starting at 1; before each edge
            e(1)..e(EDGES) D takes the other level, its 50% crossing ARRIVALS[a] periods before the edge, a
            linear ramp of DATA_EDGE 10-90%, so Q falls at odd edges and rises at even ones.  Every load of the
            Liberty's axis, both arrivals, .tran step 5 ps, one copy per deck.  Each edge's clk->Q (CLK's
            rising 50% crossing to Q's) and Q 10-90% time; an entry is the smallest clk->Q over both arrivals
            and edges 2..EDGES (edge 1 follows the held history), the transition the smallest Q edge over them.

Cached in build/run/independent/<cell>/<corner>/toggling/toggling.json under measure.py's key (netlist, every
measuring source, spec, models, loads) and this file's text: a change here re-runs these decks only.
Cost on the extracted netlist: see the report in toggling.json ("cost").

    python -m independent.toggling <cell> <corner>   (from tests/)
"""
import hashlib
import os
import sys
from pathlib import Path

from ivrclk import spec, spice

from . import bench, leakage, measure, netlist, timing

EDGES = 8
ARRIVALS = {"peak": 0.75, "trough": 0.25}    # D's 50% crossing this many periods before each edge
DATA_EDGE = 20e-12                           # 10-90% of D's linear ramps


def copies(loads):
    T = bench.period()
    return [bench.Instance(f"{a}{n}", 1, 0, [(timing.e(k) - lead * T, (k + 1) % 2) for k in range(1, EDGES + 1)],
                           [], load, q0=1, ramp=DATA_EDGE / 0.8)
            for n, load in enumerate(loads) for a, lead in ARRIVALS.items()]


def tstop() -> float:
    return timing.e(EDGES) + 0.75 * bench.period()


def jobs(dut_text, corner, loads, run_dir, start):
    return timing._alone(copies(loads), corner, tstop(), timing.TABLE_TMAX, dut_text=dut_text, run_dir=run_dir,
                         probes="all", start=start)


def edges_seen(w, vdd, what) -> list:
    """[(edge, direction, clk->Q, Q 10-90%)] of edges 1..EDGES: exactly one Q move in each clock period
    trough(k)..trough(k+1), falling at odd edges and rising at even ones, and none before."""
    moves = timing.q_events(w["t"], w["q"], vdd)
    out = []
    for k in range(1, EDGES + 1):
        d, t0 = ("fall" if k % 2 else "rise"), timing.trough(k)
        here = [m for m in moves if t0 <= m[0] < timing.trough(k + 1)]
        if [m[1] for m in here] != [d]:
            raise RuntimeError(f"{what}: expected one Q {d} after edge {k}, saw {here}")
        clk = bench.first_crossing(w["t"], w["clk"], vdd / 2, "rise", t0)
        out.append((k, d, here[0][0] - clk, timing.slew(w["t"], w["q"], vdd, t0, d)))
    if len(moves) != EDGES:
        raise RuntimeError(f"{what}: Q moved {len(moves)} times, expected {EDGES}: {moves}")
    timing._ends_at(w, vdd, tstop() - 1e-12, (EDGES + 1) % 2, what)
    return out


def results(w, corner, loads) -> dict:
    vdd = spec.corner(corner)["vdd"]
    rows = []
    for n, load in enumerate(loads):
        seen = {a: edges_seen(w[f"{a}{n}"], vdd, f"{corner} toggling {a}{n}") for a in ARRIVALS}
        row = {"load": load, "edges": seen}
        for d in ("rise", "fall"):
            pts = [(clkq, tr, a, k) for a, s in seen.items() for k, dd, clkq, tr in s if dd == d and k > 1]
            best = min(pts)
            row[f"cell_{d}"], row[f"{d}_transition"] = best[0], min(p[1] for p in pts)
            row[f"{d}_decided_by"] = f"{best[2]} edge {best[3]}"
        rows.append(row)
    return {"rows": rows}


def measure_toggling(cell, corner: str, workers: int = None, use_cache: bool = True) -> dict:
    """Cached like measure.measure: one process per (cell, corner) at a time, the others read its cache."""
    with spice.exclusive(measure.RUN_ROOT / cell.name / f".{corner}.toggling.lock"):
        dut = netlist.dut_source(cell)
        loads, loads_from = measure.loads_from_liberty(cell, corner)
        key = hashlib.sha256((measure.cache_key(dut, corner, loads) + Path(__file__).read_text()).encode()).hexdigest()[:20]
        run_dir = measure.RUN_ROOT / cell.name / corner / "toggling"

        def compute():
            run_dir.mkdir(parents=True, exist_ok=True)
            c0 = os.times()
            settled = leakage.settle(dut["text"], corner, run_dir)
            w = bench.run_many(jobs(dut["text"], corner, loads, run_dir, settled), workers or spice.job_limit())
            out = dict(results(w, corner, loads), cell=cell.name, corner=corner, loads=loads, loads_from=loads_from,
                       source={k: dut[k] for k in ("kind", "path")})
            c1 = os.times()
            out["cost"] = {"cpu_s": round(sum(c1[:4]) - sum(c0[:4]), 2), "wall_s": round(c1.elapsed - c0.elapsed, 2)}
            return out
        return measure.cached(run_dir / "toggling.json", key, compute, use_cache)


def main(argv=None):
    return measure.cli(measure_toggling, "independent.toggling", argv)


if __name__ == "__main__":
    sys.exit(main())
