"""Clock-gating check on the extracted netlist: with EN high, no node of the cell may cross VDD/2.

Every node found by parsing the netlist (kpex's sub-nodes included) is watched, except the nodes
of the nets the bench itself moves (the clock and data pins) and of the supplies.  Gating is entered
from each of the four (D, Q) states in turn, in one transient per operating point (every corner of
the signed-off range, spec.operating_points()): with EN low the flop stores Q over two edges, D
takes its entry value half a period later, EN rises at the next falling crossing; after two cycles
of settling D toggles 100 times over the 25 counted cycles, four times a cycle at pseudo-random
phases (a fixed seed), so a node that only moves at D's first change after entry is seen.
Crossings are counted in each entry's window from every time point ngspice computed (.tran step
25p); the four windows make 100 counted cycles a run.

Circuit faults this gate owns (ivrclk.faults: EN and CLK swapped, the EN clamps removed) must fail
it; see tests/test_gating.py.

  python -m ivrclk.gating ivrclk_sccerg_1 [--schematic]   (--schematic: development only)
"""
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BUILD, pex, spec, spice
from .funcsim import DATA_RAMP_NS, Q_LOAD_F, FuncSimError, dut_netlist, point_name, sine_bench

RUN_DIR = BUILD / "run" / "gating"
ENTRIES = ((0, 0), (1, 0), (0, 1), (1, 1))     # (D at entry, Q stored), in the order of the run
STORE_CYCLES = 2        # edges with EN low that store Q before gating
SETTLE_CYCLES = 2       # counting starts at the third cycle after EN rises
WINDOW_CYCLES = 25      # counted cycles per entry
TOGGLES_PER_CYCLE = 4   # D toggles while counted: 100 per entry


class GatingError(RuntimeError):
    pass


@dataclass
class GatingResult:
    """One entry into gating: its counted window and what every watched node did there."""
    corner: str
    q_stored: int
    netlist: Path
    crossings: dict                 # {node: count} for every watched node
    excluded: list                  # nodes not watched (moving inputs and supplies)
    q_level: tuple = ()             # Q (V) at the window's start and end
    window_ns: tuple = ()
    run_dir: Path = None
    d_entry: int = None             # D when EN rose
    frequency_hz: float = None
    swing: float = 1.0
    d_toggles: int = 0              # D changes inside the window

    @property
    def crossing_nodes(self) -> dict:
        return {n: c for n, c in self.crossings.items() if c}

    @property
    def where(self) -> str:
        at = self.corner if self.frequency_hz is None else point_name(self.corner, self.frequency_hz, self.swing)
        return f"{at}, " + (f"D={self.d_entry} " if self.d_entry is not None else "") + f"Q={self.q_stored}"

    def problems(self) -> list:
        out = [f"{self.netlist} at {self.where} stored: node {n} crosses VDD/2 {c} times "
               f"while EN is high" for n, c in sorted(self.crossing_nodes.items())]
        vdd = float(spec.corner(self.corner)["vdd"])
        if self.q_level and any(abs(v - self.q_stored * vdd) > 0.1 * vdd for v in self.q_level):
            out.append(f"{self.netlist} at {self.where}: Q is {self.q_level[0]:.3f} V / {self.q_level[1]:.3f} V "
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


@dataclass
class Entry:
    d: int                  # D when EN rises
    q: int                  # Q stored
    t_open: float           # ns: EN falls (after the first entry) and D takes q
    t_d: float              # D takes d
    t_en: float             # EN rises, at a falling crossing
    t0: float               # counted window
    t1: float
    toggles: list           # D change times (ns) inside the window


def schedule(period: float, n_window: int = WINDOW_CYCLES, seed: int = 0) -> list:
    """[Entry] for ENTRIES in order: times in ns for a sine of this period (rising crossings at
    (k + 1/4) T).  D toggles TOGGLES_PER_CYCLE times a cycle, one in each quarter at a pseudo-random
    point of its middle 80%, so every phase is visited and no two ramps overlap."""
    rng = random.Random(seed)
    out, t_open = [], 0.0
    for d, q in ENTRIES:
        first_edge = np.ceil(t_open / period - 0.25 + 1e-9) + 0.25          # cycles
        last_edge = first_edge + STORE_CYCLES - 1
        t_d = (last_edge + 0.25) * period
        t_en = (last_edge + 0.5) * period                                # the falling crossing after it
        t0 = t_en + SETTLE_CYCLES * period
        t1 = t0 + n_window * period
        quarter = period / TOGGLES_PER_CYCLE
        toggles = [t0 + (i + rng.uniform(0.1, 0.9)) * quarter for i in range(n_window * TOGGLES_PER_CYCLE)]
        out.append(Entry(d, q, t_open, t_d, t_en, t0, t1, toggles))
        t_open = t1 + DATA_RAMP_NS
    return out


def gating_deck(cell, netlist: Path, corner: str, frequency: float, swing: float, n_window: int, seed: int,
                raw_name: str):
    """(deck, watched nodes, excluded nodes, [Entry])."""
    vdd = float(spec.corner(corner)["vdd"])
    period = 1e9 / frequency
    entries = schedule(period, n_window, seed)
    ramp = DATA_RAMP_NS
    d_pts, en_pts = [(0.0, entries[0].q * vdd)], [(0.0, 0.0)]
    level = entries[0].q

    def step(pts, t, old, new):        # a ramp starting at t
        if old != new:
            pts += [(t, old * vdd), (t + ramp, new * vdd)]
        return new
    en = 0
    for k, e in enumerate(entries):
        if k:
            en = step(en_pts, e.t_open, en, 0)
            level = step(d_pts, e.t_open, level, e.q)
        level = step(d_pts, e.t_d - ramp / 2, level, e.d)
        en = step(en_pts, e.t_en - ramp / 2, en, 1)
        for t in e.toggles:
            level = step(d_pts, t - ramp / 2, level, 1 - level)
    pwl = lambda pts: " ".join(f"{t:.4f}n {v:.4g}" for t, v in pts)
    watched, excluded = watched_nodes(cell, netlist)
    ports = pex.parse(netlist).ports
    saves = [f"v({_spice_name(n, ports)})" for n in watched]
    title = f"gating {cell.name} at {point_name(corner, frequency, swing)}, entries {ENTRIES}: {netlist}"
    lines = sine_bench(cell, netlist, corner, title, frequency, swing) + [
        f"VD D 0 PWL({pwl(d_pts)})",
        f"VEN EN 0 PWL({pwl(en_pts)})",
        f"CQ Q 0 {Q_LOAD_F:.3g}",
        ".options klu",   # same answers as SPARSE here, about 15% faster on extracted netlists
        # PWL corners closer than ngspice's default minimum breakpoint gap (measured: at 100 MHz, swing
        # 0.9, tt, "timestep too small" at 95.4 ns without it)
        ".options minbreak=1e-13",
    ]
    lines += [f".save {s}" for s in saves]
    lines += [
        ".control",
        "set filetype=binary",
        # nothing before the first window is kept.  Maximum step 25p: the same crossings as 10p at half
        # the cost (measured: the D-on-top fault's dp crosses 2 times at ss, 200 MHz, swing 1.1 at 10, 25
        # and 50p; the clamps-removed fault crosses at tt and ss, 100 MHz; the good cell at none)
        f"tran 25p {entries[-1].t1:.4f}n {entries[0].t0:.4f}n",
        f"write {raw_name} {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", watched, excluded, entries


def run_gating(cell, netlist: Path, point: tuple, n_window: int = WINDOW_CYCLES, seed: int = None,
               run_dir: Path = None) -> list:
    """[GatingResult] of the four entries at one operating point (corner, frequency_hz, swing)."""
    corner, frequency, swing = point
    seed = spec.spec()["block"]["seed"] if seed is None else seed
    netlist = Path(netlist).resolve()
    run_dir = Path(run_dir or RUN_DIR / cell.name / point_name(*point)).resolve()
    raw = run_dir / "gating.raw"
    if raw.exists():
        raw.unlink()
    deck, watched, excluded, entries = gating_deck(cell, netlist, corner, frequency, swing, n_window, seed, raw.name)
    spice.run(deck, run_dir, "gating")
    data = read_raw(raw)
    raw.unlink()        # tens of MB; the counts are what matters
    ports = pex.parse(netlist).ports
    vdd = float(spec.corner(corner)["vdd"])
    t = data.get("time")
    if t is None:
        raise GatingError(f"{raw}: no time vector")
    t = t * 1e9

    def vector(n):
        for key in (f"v({_spice_name(n, ports)})".lower(), _spice_name(n, ports).lower()):
            if key in data:
                return data[key]
        raise GatingError(f"{raw}: no vector for node {n}")
    q = vector("Q")
    out = []
    for e in entries:
        inside = (t >= e.t0) & (t <= e.t1)
        if np.count_nonzero(inside) < 2:
            raise GatingError(f"{raw}: no time points in the window {e.t0:.2f}-{e.t1:.2f} ns")
        crossings = {n: count_crossings(vector(n)[inside], vdd / 2) for n in watched}
        qw = q[inside]
        out.append(GatingResult(corner, e.q, netlist, crossings, excluded, (float(qw[0]), float(qw[-1])),
                                (e.t0, e.t1), run_dir, e.d, frequency, swing, len(e.toggles)))
    return out


def check(cell, points=None, netlist: Path = None, allow_schematic: bool = False, n_window: int = WINDOW_CYCLES,
          workers: int = 2, run_dir: Path = None) -> list:
    """[GatingResult] for every operating point (default: the signed-off range) x entry state, at
    most `workers` ngspice runs at a time."""
    run_dir = Path(run_dir or RUN_DIR / cell.name)
    path, _kind = dut_netlist(cell, netlist, allow_schematic, run_dir)
    points = points or spec.operating_points()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = pool.map(lambda pt: run_gating(cell, path, pt, n_window, run_dir=run_dir / point_name(*pt)), points)
        return [r for run in runs for r in run]


def main(argv=None) -> int:
    from .cells import cell as registry_cell
    argv = list(sys.argv[1:] if argv is None else argv)
    allow = "--schematic" in argv
    bad = 0
    for name in [a for a in argv if not a.startswith("--")]:
        try:
            for r in check(registry_cell(name), allow_schematic=allow):
                probs = r.problems()
                print(f"{name} {r.where}: {len(r.crossings)} nodes watched, {r.d_toggles} D toggles, "
                      f"{len(probs)} problems")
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
