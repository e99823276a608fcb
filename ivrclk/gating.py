"""Clock-gating check on the extracted netlist: with EN high, no node of the cell may cross VDD/2.

Every node found by parsing the netlist (kpex's sub-nodes included) is watched, except the nodes
of the nets the bench itself moves (the clock and data pins) and of the supplies.  The flop first
stores Q (=0 or =1) with EN low, EN rises at a falling clock crossing, D then toggles at
pseudo-random times; crossings are counted from the third cycle after EN rises (two cycles of
settling) over the next n_count cycles, from every time point ngspice computed (.tran step 10p).

Circuit faults this gate owns (ivrclk.faults: EN and CLK swapped, the EN clamps removed) must fail
it; see tests/test_gating.py.

  python -m ivrclk.gating ivrclk_sccerg_1 [--schematic]   (--schematic: development only)
"""
import random
import struct
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import BUILD, pex, spec, spice
from .funcsim import CHANGE_PHASE, DATA_RAMP_NS, Q_LOAD_F, FuncSimError, dut_netlist, sine_bench

RUN_DIR = BUILD / "run" / "gating"
SETTLE_CYCLES = 2       # counting starts at the third cycle after EN rises
STORE_CYCLES = 2        # edges with EN low that store Q before gating


class GatingError(RuntimeError):
    pass


@dataclass
class GatingResult:
    corner: str
    q_stored: int
    netlist: Path
    crossings: dict                 # {node: count} for every watched node
    excluded: list                  # nodes not watched (moving inputs and supplies)
    q_level: tuple = ()             # Q (V) at the window's start and end
    window_ns: tuple = ()
    run_dir: Path = None

    @property
    def crossing_nodes(self) -> dict:
        return {n: c for n, c in self.crossings.items() if c}

    def problems(self) -> list:
        out = [f"{self.netlist} at {self.corner}, Q={self.q_stored} stored: node {n} crosses VDD/2 {c} times "
               f"while EN is high" for n, c in sorted(self.crossing_nodes.items())]
        vdd = float(spec.corner(self.corner)["vdd"])
        if self.q_level and any(abs(v - self.q_stored * vdd) > 0.1 * vdd for v in self.q_level):
            out.append(f"{self.netlist} at {self.corner}: Q is {self.q_level[0]:.3f} V / {self.q_level[1]:.3f} V "
                       f"at the window's start / end, not {self.q_stored * vdd} V (Q={self.q_stored} was not "
                       "stored, or did not hold)")
        return out


def count_crossings(v: np.ndarray, threshold: float) -> int:
    """Sign changes of v - threshold; a sample exactly on the threshold belongs to neither side."""
    side = np.sign(v - threshold)
    side = side[side != 0]
    return int(np.count_nonzero(side[1:] != side[:-1]))


def watched_nodes(cell, netlist: Path):
    """(watched, excluded): every node of the netlist, split by whether the bench moves or
    supplies its net."""
    net = pex.parse(netlist)
    moving = {p["name"] for p in cell.manifest["pins"]
              if p["use"] in ("clock", "power", "ground") or (p["direction"] == "input" and p["name"] != "EN")}
    watched, excluded = [], []
    for n in sorted(net.nodes()):
        (excluded if pex.net_of(n) in moving else watched).append(n)
    return watched, excluded


def _spice_name(node: str, ports) -> str:
    # subckt ports are the bench's nets; every other node lives inside the instance
    return node if node in ports else f"xdut.{node}"


def read_raw(path: Path) -> dict:
    """{vector name (lowercase): array} from an ngspice binary rawfile with real data."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as e:
        raise GatingError(f"{path}: cannot read ({e.strerror})") from e
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise GatingError(f"{path}: not a binary rawfile")
    header = data[:marker].decode(errors="replace").splitlines()
    nvars = npoints = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise GatingError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvars is None or npoints is None or len(names) != nvars:
        raise GatingError(f"{path}: unreadable rawfile header")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * nvars * npoints:
        raise GatingError(f"{path}: {len(body)} data bytes for {nvars} x {npoints} points")
    a = np.frombuffer(body[:8 * nvars * npoints], dtype="<f8").reshape(npoints, nvars)
    return {n: a[:, i] for i, n in enumerate(names)}


def gating_deck(cell, netlist: Path, corner: str, q_stored: int, n_count: int, seed: int,
                raw_name: str):
    """(deck, watched nodes, excluded nodes, (t0, t1) ns)."""
    c = spec.corner(corner)
    vdd = float(c["vdd"])
    period = spec.sine_period() * 1e9
    t_en = (STORE_CYCLES - 1 + CHANGE_PHASE) * period          # EN rises at a falling crossing
    t0 = t_en + SETTLE_CYCLES * period
    t1 = t0 + n_count * period
    # D: the stored value until EN has risen, then pseudo-random toggles at any phase (also at
    # rising crossings: nothing may move whatever D does while EN is high)
    rng = random.Random(seed * 2 + q_stored)
    half = DATA_RAMP_NS / 2
    d_pts = [(0.0, q_stored * vdd)]
    d_level, t = q_stored, t_en + 0.25 * period
    while t < t1:
        t += rng.uniform(0.2, 1.6) * period / 2
        if t + half >= t1:
            break
        d_pts += [(t - half, d_level * vdd), (t + half, (1 - d_level) * vdd)]
        d_level = 1 - d_level
    en_pts = [(0.0, 0.0), (t_en - half, 0.0), (t_en + half, vdd)]
    pwl = lambda pts: " ".join(f"{t:.4f}n {v:.4g}" for t, v in pts)
    watched, excluded = watched_nodes(cell, netlist)
    ports = pex.parse(netlist).ports
    saves = [f"v({_spice_name(n, ports)})" for n in watched]
    lines = sine_bench(cell, netlist, corner, f"gating {cell.name} at {corner}, Q={q_stored} stored: {netlist}") + [
        f"VD D 0 PWL({pwl(d_pts)})",
        f"VEN EN 0 PWL({pwl(en_pts)})",
        f"CQ Q 0 {Q_LOAD_F:.3g}",
        ".options klu",   # same answers as SPARSE here, about 15% faster on extracted netlists
    ]
    lines += [f".save {s}" for s in saves]
    lines += [
        ".control",
        "set filetype=binary",
        # no data before the window is kept; the step is 10p throughout
        f"tran 10p {t1:.4f}n {t0:.4f}n",
        f"write {raw_name} {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", watched, excluded, (t0, t1)


def run_gating(cell, netlist: Path, corner: str, q_stored: int, n_count: int = 100,
               seed: int = None, run_dir: Path = None) -> GatingResult:
    seed = spec.spec()["block"]["seed"] if seed is None else seed
    netlist = Path(netlist).resolve()
    run_dir = Path(run_dir or RUN_DIR / cell.name / f"{corner}_q{q_stored}").resolve()
    raw = run_dir / "gating.raw"
    if raw.exists():
        raw.unlink()
    deck, watched, excluded, window = gating_deck(cell, netlist, corner, q_stored, n_count, seed, raw.name)
    spice.run(deck, run_dir, "gating")
    data = read_raw(raw)
    ports = pex.parse(netlist).ports
    vdd = float(spec.corner(corner)["vdd"])
    crossings = {}
    for n in watched:
        key = f"v({_spice_name(n, ports)})".lower()
        if key not in data:
            key = _spice_name(n, ports).lower()
        if key not in data:
            raise GatingError(f"{raw}: no vector for node {n}")
        crossings[n] = count_crossings(data[key], vdd / 2)
    qk = "v(q)" if "v(q)" in data else "q"
    raw.unlink()        # tens of MB; the counts are what matters
    return GatingResult(corner, q_stored, Path(netlist), crossings, excluded,
                        (float(data[qk][0]), float(data[qk][-1])), window, run_dir)


def check(cell, corners=None, netlist: Path = None, allow_schematic: bool = False, n_count: int = 100,
          q_values=(0, 1), workers: int = 2, run_dir: Path = None) -> list:
    """[GatingResult] for every corner x stored Q, at most `workers` ngspice runs at a time."""
    run_dir = Path(run_dir or RUN_DIR / cell.name)
    path, _kind = dut_netlist(cell, netlist, allow_schematic, run_dir)
    corners = corners or [c["name"] for c in spec.signoff_corners()]
    jobs = [(c, q) for c in corners for q in q_values]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda j: run_gating(cell, path, j[0], j[1], n_count,
                                                  run_dir=run_dir / f"{j[0]}_q{j[1]}"), jobs))


def main(argv=None) -> int:
    from .cells import cell as registry_cell
    argv = list(sys.argv[1:] if argv is None else argv)
    allow = "--schematic" in argv
    bad = 0
    for name in [a for a in argv if not a.startswith("--")]:
        try:
            for r in check(registry_cell(name), allow_schematic=allow):
                probs = r.problems()
                print(f"{name} {r.corner} Q={r.q_stored}: {len(r.crossings)} nodes watched, "
                      f"{len(r.excluded)} not ({', '.join(r.excluded)}), {len(probs)} problems")
                for p in probs:
                    print("  " + p)
                bad += bool(probs)
        except (GatingError, FuncSimError, spice.SpiceError, pex.NetlistError) as e:
            print(f"error: {e}", file=sys.stderr)
            bad += 1
    return 1 if bad else 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
