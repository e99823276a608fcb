"""All our own measurements of one flop at one corner, cached under build/run/independent/.
Cost on the extracted netlist, 4 ngspice at once (2026-12-18, the Gear 4 ps fine stage): about 760 CPU-s a
corner (settle and leakage ~7, clk->Q and energies ~70, setup/hold at four data edges ~680), ~310 s wall.

The cache key is a hash of everything the figures depend on: the netlist text, these bench sources, the
spec, the corner's model header and the loads.  Any change re-runs every bench.

    python -m independent.measure <cell> <corner>   (from tests/), or via tests/test_independent.py
"""
import hashlib
import json
import os
import sys
import tempfile
import time
from pathlib import Path

from ivrclk import BUILD, cells, spec, spice

from . import bench, constraints, leakage, netlist, timing

RUN_ROOT = BUILD / "run" / "independent"
DEFAULT_LOADS = (1e-15, 5e-15, 10e-15, 20e-15, 40e-15)
HERE = Path(__file__).resolve().parent
# the sources the figures depend on (the comparison code is not among them: changing it re-runs nothing)
MEASURING_SOURCES = ("bench.py", "timing.py", "constraints.py", "leakage.py", "netlist.py", "measure.py")


def loads_from_liberty(cell, corner):
    """Every load of the committed Liberty's Q table axis, else the default."""
    path = cell.liberty(corner)
    if not path.exists():
        return list(DEFAULT_LOADS), None
    from .libread import read  # noqa: local import, the reader is only needed when a Liberty exists
    lib = read(path)
    for g in lib.timings("Q"):
        t = lib.timing_tables(g, ["cell_rise"]).get("cell_rise")
        if t is not None and "total_output_net_capacitance" in t.variables:
            return list(t.indices[t.variables.index("total_output_net_capacitance")]), str(path)
    return list(DEFAULT_LOADS), None


def constraint_edges_from_liberty(cell, corner):
    """The data-edge axis (10-90% s, ascending) of the committed Liberty's setup/hold tables (its
    constrained_pin_transition index), else the sine's edge alone."""
    path = cell.liberty(corner)
    if path.exists():
        from .libread import read  # noqa: local import, the reader is only needed when a Liberty exists
        lib = read(path)
        for g in lib.timings("D"):
            t = lib.timing_tables(g, ["rise_constraint"]).get("rise_constraint")
            if t is not None and "constrained_pin_transition" in t.variables:
                return [float(x) for x in t.indices[t.variables.index("constrained_pin_transition")]]
    return [spec.sine_edge_10_90()]


def cache_key(dut: dict, corner: str, loads, edges=()) -> str:
    h = hashlib.sha256()
    h.update(dut["text"].encode())
    for src in sorted(HERE / f for f in MEASURING_SOURCES):
        h.update(src.read_bytes())
    h.update(spec.SPEC_FILE.read_bytes())
    h.update(spice.corner_header(corner).encode())
    h.update(repr([float(x) for x in loads]).encode())
    h.update(repr([float(x) for x in edges]).encode())
    return h.hexdigest()[:20]


def cached(cache: Path, key: str, compute, use_cache: bool = True) -> dict:
    """compute()'s dict (JSON-plain), kept in the file cache under key: read back when the file holds that
    key, else computed and written through a temp file (a failed run leaves no half file)."""
    if use_cache and cache.exists():
        try:
            data = json.loads(cache.read_text())
            if data.get("key") == key:
                return data
        except ValueError:
            pass
    cache.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(dict(compute(), key=key), indent=1, default=_plain)
    fd, tmp = tempfile.mkstemp(dir=cache.parent, suffix=".json")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, cache)
    return json.loads(text)


def cli(fn, prog: str, argv=None, keys=("cell", "corner", "source", "loads", "cost")) -> int:
    """`python -m <prog> <cell> <corner>`: fn(cell, corner, use_cache=False), a summary printed."""
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 2:
        print(f"usage: python -m {prog} <cell> <corner>", file=sys.stderr)
        return 2
    data = fn(cells.cell(argv[0]), argv[1], use_cache=False)
    print(json.dumps({k: data[k] for k in keys}, indent=1))
    return 0


def measure(cell, corner: str, workers: int = None, use_cache: bool = True) -> dict:
    """One process measures a (cell, corner) at a time; the others (xdist workers) wait, then read its cache."""
    with spice.exclusive(RUN_ROOT / cell.name / f".{corner}.lock"):
        return _measure(cell, corner, workers or spice.job_limit(), use_cache)


def _measure(cell, corner: str, workers: int, use_cache: bool) -> dict:
    dut = netlist.dut_source(cell)
    loads, loads_from = loads_from_liberty(cell, corner)
    edges = constraint_edges_from_liberty(cell, corner)
    run_dir = RUN_ROOT / cell.name / corner
    return cached(run_dir / "measured.json", cache_key(dut, corner, loads, edges),
                  lambda: _measure_all(cell, corner, workers, dut, loads, loads_from, edges, run_dir), use_cache)


def _measure_all(cell, corner, workers, dut, loads, loads_from, edges, run_dir) -> dict:
    run_dir.mkdir(parents=True, exist_ok=True)
    out = {"cell": cell.name, "corner": corner, "source": {k: dut[k] for k in ("kind", "path")},
           "loads": loads, "loads_from": loads_from, "vdd": spec.corner(corner)["vdd"],
           "sine_edge_10_90": spec.sine_edge_10_90(), "period": spec.sine_period()}
    cost = {}

    def step(name, fn, *args):
        c0, w0 = os.times(), time.time()
        result = fn(*args)
        c1 = os.times()
        cost[name] = {"wall_s": round(time.time() - w0, 2),
                      "cpu_s": round(c1.children_user + c1.children_system + c1.user + c1.system
                                     - c0.children_user - c0.children_system - c0.user - c0.system, 2)}
        return result

    # the settled states steer every deck's starting point (see bench.deck) and give the leakage
    settled = step("settle", leakage.settle, dut["text"], corner, run_dir)
    out["leakage"] = step("leakage", leakage.run_leakage, dut["text"], corner, run_dir, settled)
    patterns = corner in [c["name"] for c in spec.signoff_corners()]   # the datasheet's corners

    def timing_and_energy():
        jobs = (timing.delay_jobs(dut["text"], corner, loads, run_dir, settled) +
                timing.energy_jobs(dut["text"], corner, loads, run_dir, settled, patterns))
        w = bench.run_many(jobs, workers)
        return (timing.delay_results(w, corner, loads), timing.energy_results(w, corner, loads, patterns))
    out["delay"], out["energy"] = step("delay_and_energy", timing_and_energy)
    out["constraints"] = step("constraints", constraints.run_constraints, dut["text"], corner, timing.CONSTRAINT_LOAD,
                              out["delay"]["reference_clkq"], run_dir, settled, workers)
    # the tables' other data edges: the same search with D and EN ramps of that 10-90% time; the
    # on-time reference stays the clk->Q table's (D at its reference arrival, the sine's edge)
    out["constraint_edges"] = edges
    out["constraints_by_edge"] = [
        None if abs(e - spec.sine_edge_10_90()) < 1e-5 * spec.sine_edge_10_90() else   # the Liberty prints 6 digits
        step(f"constraints_{e * 1e12:g}ps", constraints.run_constraints, dut["text"], corner, timing.CONSTRAINT_LOAD,
             out["delay"]["reference_clkq"], run_dir, settled, workers, e)
        for e in edges]
    cost["total"] = {k: round(sum(c[k] for c in cost.values()), 2) for k in ("wall_s", "cpu_s")}
    out["cost"] = cost
    return out


def _plain(x):
    try:
        return float(x)
    except (TypeError, ValueError):
        return str(x)


def main(argv=None):
    return cli(measure, "independent.measure", argv)


if __name__ == "__main__":
    sys.exit(main())
