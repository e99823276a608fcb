"""Our own transient bench: many copies of the device under test in one deck, each with its own supply,
clock, data and enable sources, so one ngspice run answers many questions and every copy's energy and
pin charge can be read separately.  Waveforms come back through wrdata and are measured in numpy here
(not by the characterizer's .meas code)."""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ivrclk import spec, spice


# Gear integration sometimes fails on a transient's very last step ("Timestep too small" at the end time,
# a step of 1e-23 s left over): such a run is made again a little longer; its measurements end earlier.
END_MARGINS = (0.0, 3e-12, 7e-12)


def period() -> float:
    return spec.sine_period()


def rising_50(k: int) -> float:
    """Time of the k-th rising 50% crossing of SIN(v/2 v/2 f 0 0 -90) (it starts at its minimum)."""
    return period() / 4 + k * period()


def falling_50(k: int) -> float:
    return 3 * period() / 4 + k * period()


def input_ramp() -> float:
    """0-100% duration of a data/enable ramp whose 10-90% time equals the sine's 10-90% edge
    (the one clock-transition index the Liberty declares)."""
    return spec.sine_edge_10_90() / 0.8


@dataclass
class Instance:
    """One copy of the flop.  d and en: initial level (0/1) then [(t50, level)] changes, each a linear
    ramp centred on t50 with input_ramp() 0-100 duration.  q0: Q of the operating point at t=0
    (default: the initial D, so edge 0 changes nothing).  clock: None for the sine, else a DC level (0/1)."""
    name: str
    d0: int
    en0: int
    d_edges: list = field(default_factory=list)
    en_edges: list = field(default_factory=list)
    load: float = 5e-15
    q0: int = None
    clock: int = None
    ramp: float = None          # 0-100% duration of D and EN ramps; None: input_ramp()

    @property
    def q_start(self) -> int:
        return self.d0 if self.q0 is None else self.q0


def pwl(level0: int, edges, vdd: float, ramp: float) -> str:
    pts = [(0.0, level0 * vdd)]
    level = level0
    for t50, new in sorted(edges):
        if new == level:
            continue
        a, b = t50 - ramp / 2, t50 + ramp / 2
        if a <= pts[-1][0]:
            raise ValueError(f"input edges too close or before t=0 at {t50:.3e}")
        pts += [(a, level * vdd), (b, new * vdd)]
        level = new
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def deck(dut_text: str, corner: str, instances, tstop: float, tmax: float, probes: str = "q",
         start: dict = None, reltol: float = None, method: str = None) -> tuple:
    """SPICE deck and the list of written vector names.  probes: 'q' (Q only) or 'all' (Q, and the
    clock voltage and the currents of the supply, clock, data and enable sources).
    start: {(CLK, EN, D, Q): {node inside a copy: volts}} from leakage.settle.  Each copy's operating point
    at t=0 (the clock at its minimum) is steered (.nodeset, released after the first iterations) to its
    q_start, by default Q = its initial D, so edge 0 changes nothing: the history the Liberty header
    states (Q held since a DC point with the clock stopped at its minimum).
    Why: a DC solve picks the latch state at random, and this flop's clk->Q depends on history through
    stack nodes charged by leakage (time constant of hundreds of cycles).  Held since the DC point is the
    slowest history: with the clock running, a Q held for 1, 9 and 100 cycles gives a Q fall at ss of
    708, 764 and 774 ps, held since the DC point 821 ps (extracted netlist)."""
    vdd = spec.corner(corner)["vdd"]
    f = spec.sine_frequency()
    ramp = input_ramp()
    lines = [f"* independent bench, corner {corner}", spice.corner_header(corner), dut_text]
    vectors = []
    keep = state_nodes(start, vdd) if start is not None else None
    for n, inst in enumerate(instances):
        k = f"_{n}"
        lines += [
            f"Vvdd{k} vdd{k} 0 {vdd}",
            f"Vvss{k} vss{k} 0 0",
            f"Vclk{k} clk{k} 0 " + (f"SIN({vdd / 2} {vdd / 2} {f} 0 0 -90)" if inst.clock is None else f"{inst.clock * vdd}"),
            f"Vd{k} d{k} 0 {pwl(inst.d0, inst.d_edges, vdd, inst.ramp or ramp)}",
            f"Ven{k} en{k} 0 {pwl(inst.en0, inst.en_edges, vdd, inst.ramp or ramp)}",
            f"X{k} clk{k} en{k} d{k} q{k} vdd{k} vss{k} dut",
            f"Cl{k} q{k} 0 {inst.load:.6e}",
        ]
        if start is not None:
            lines += nodeset_lines(n, start[(0, inst.en0, inst.d0, inst.q_start)], vdd, keep)
        vectors.append(f"v(q{k})")
        if probes == "all":
            vectors += [f"v(clk{k})", f"i(Vvdd{k})", f"i(Vclk{k})", f"i(Vd{k})", f"i(Ven{k})"]
    lines += [
        # klu: the same pass/fail and clk->Q as the default solver here, about a third faster
        ".options klu" + (f" reltol={reltol:g}" if reltol else "") + (f" method={method}" if method else ""),
        f".tran {tmax:.3e} {tstop:.6e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata waves.txt " + " ".join(vectors),
        ".endcontrol",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def run(dut_text: str, corner: str, instances, tstop: float, tmax: float, run_dir: Path, name: str,
        probes: str = "q", start: dict = None, reltol: float = None, method: str = None) -> dict:
    """Run one deck; return {'time': t, name: {'q': v(Q), ...currents}} per instance name.  method: ngspice's
    integration method (default trapezoidal)."""
    run_dir = Path(run_dir) / name
    for margin in END_MARGINS:
        text, vectors = deck(dut_text, corner, instances, tstop + margin, tmax, probes, start, reltol, method)
        try:
            spice.run(text, run_dir, name)
            break
        except spice.SpiceError as e:
            m = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", str(e))
            if not m or abs(float(m.group(1)) - (tstop + margin)) > 1e-12 or margin == END_MARGINS[-1]:
                raise
    wave = run_dir / "waves.txt"
    try:
        data = np.loadtxt(wave, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise spice.SpiceError(f"{run_dir / (name + '.sp')}: no readable waveforms in {wave} ({e})") from e
    if data.shape[1] != len(vectors) + 1:
        raise spice.SpiceError(f"{wave}: {data.shape[1]} columns, expected {len(vectors) + 1}")
    col = {v: data[:, i + 1] for i, v in enumerate(vectors)}
    out = {"time": data[:, 0]}
    vdd = spec.corner(corner)["vdd"]
    for n, inst in enumerate(instances):
        k = f"_{n}"
        w = {"q": col[f"v(q{k})"], "load": inst.load, "t": data[:, 0]}
        if start is not None and int(w["q"][0] > vdd / 2) != inst.q_start:
            raise spice.SpiceError(f"{run_dir / (name + '.sp')}: copy {inst.name} did not start at Q={inst.q_start}")
        if probes == "all":
            # ngspice: the current of a source flows into its + node; a delivering source reads negative
            w.update(clk=col[f"v(clk{k})"], i_vdd=-col[f"i(Vvdd{k})"], i_clk=-col[f"i(Vclk{k})"],
                     i_d=-col[f"i(Vd{k})"], i_en=-col[f"i(Ven{k})"])
        out[inst.name] = w
    return out


def _run_job(kw):
    return run(**kw)


def run_many(jobs, workers=2) -> dict:
    """Several decks (each a dict of run()'s arguments) on up to `workers` processes; the copies of all
    of them in one dict (each copy keeps its own deck's time axis in ['t'])."""
    from concurrent.futures import ProcessPoolExecutor
    merged = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for res in pool.map(_run_job, jobs):
            merged.update({k: v for k, v in res.items() if k != "time"})
    return merged


def state_nodes(settled: dict, vdd: float) -> set:
    """Nodes inside a copy to steer: the output and every top-level net (not kpex's per-terminal
    sub-nodes such as 'A.P0.GatPoly', which follow their net through small resistors).  Steering every
    extracted sub-node made ngspice's .nodeset handling slow (2600 nodesets on 16 extracted copies:
    30-50 s of .op); steering only the nets whose voltage differs between Q=0 and Q=1 let the solver fall
    into the other latch state in some decks at ss."""
    keep = {"q"}
    for inside in settled.values():
        for name in inside:
            top = name.split(".", 1)[1] if name.lower().startswith("xcell.") else name
            if "." not in top:
                keep.add(name)
    return keep


def nodeset_lines(copy: int, inside: dict, vdd: float, keep: set = None) -> list:
    """.nodeset lines steering copy number `copy` (X_<copy>, output q_<copy>) to a settled state: the
    state-carrying nodes (state_nodes) only, and only where they sit at a rail."""
    lines = []
    for name, v in sorted(inside.items()):
        if keep is not None and name not in keep:
            continue
        if min(abs(v), abs(v - vdd)) > 0.05 * vdd:
            continue
        node = f"q_{copy}" if name == "q" else f"x_{copy}.{name}"
        lines.append(f".nodeset v({node})={v:.6g}")
    return lines


# ---- waveform measurement ----

def crossings(t, y, level: float, direction: str):
    """Times where y crosses level ('rise' or 'fall'), linearly interpolated."""
    y = np.asarray(y) - level
    if direction == "rise":
        idx = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    else:
        idx = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    return [t[i] + (t[i + 1] - t[i]) * (-y[i]) / (y[i + 1] - y[i]) for i in idx]


def first_crossing(t, y, level, direction, after, before=math.inf):
    for c in crossings(t, y, level, direction):
        if after <= c < before:
            return c
    return None


def value_at(t, y, when: float) -> float:
    return float(np.interp(when, t, y))


def integral(t, y, t0: float, t1: float) -> float:
    """Trapezoid integral of y over [t0, t1], with the end points interpolated."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt))
