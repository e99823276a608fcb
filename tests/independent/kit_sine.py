"""The kit's flop sg13g2_dfrbp_1 under our sine, by our own bench (written apart from ivrclk.char and
ivrclk.compare_kit): the figures the datasheet's like-for-like table and the PPA targets take from
views/doc/kit_reference.json.

The same stated definitions as for our flop: the sine SIN(vdd/2 vdd/2 f 0 0 -90) rail to rail, RESET_B
high, Q loaded with 5 fF, D ramps whose 10-90% time is the sine's edge; the DC point at t=0 with the clock
at its minimum and D at Q's first value, so the first rising crossing (edge 0) stores it.
  clk->Q     edge 1 captures the other value, D arriving a quarter period before it (the trough): CLK
             50% to Q 50%.  Maximum step 5 ps.
  energies   D toggles at every edge 1..5 a quarter period before it (or holds 0 or 1); supply energy
             VDD x the integral of VDD's current from the peak after edge 1 to the peak after edge 5,
             over 4; the sine source's net energy (integral of v(CLK) x its current) over the same
             window; the clock pin's charge in the rising half (trough to peak) of cycles 2..5, x VDD,
             averaged.  Maximum step 5 ps, reltol 1e-4.
One deck per figure, waveforms written with wrdata and integrated here (trapezoids)."""
import math
from pathlib import Path

import numpy as np

from ivrclk import spec, spice

from . import bench
from .netlist import subckt_ports

CELL = "sg13g2_dfrbp_1"
LOAD = 5e-15
STEP = 5e-12


def _e(k: int) -> float:
    return bench.rising_50(k)


def deck(netlist: Path, corner: str, d0: int, d_edges, tstop: float) -> str:
    vdd = spec.corner(corner)["vdd"]
    ports = subckt_ports(netlist, CELL)
    nets = {"CLK": "clk", "D": "d", "RESET_B": "vdd", "Q": "q", "Q_N": "qn", "VDD": "vdd", "VSS": "0"}
    missing = [p for p in ports if p not in nets]
    if missing:
        raise ValueError(f"{netlist}: {CELL} has ports {missing} this bench does not drive")
    return "\n".join([
        f"* {CELL} under the sine, independent bench, {corner}",
        spice.corner_header(corner),
        f".include {Path(netlist).resolve()}",
        f"X1 {' '.join(nets[p] for p in ports)} {CELL}",
        f"Vvdd vdd 0 {vdd}",
        f"Vclk clk 0 SIN({vdd / 2} {vdd / 2} {spec.sine_frequency()} 0 0 -90)",
        f"Vd d 0 {bench.pwl(d0, d_edges, vdd, bench.input_ramp())}",
        f"Cl q 0 {LOAD:.6e}",
        ".options klu reltol=1e-4",
        f".tran {STEP:.3e} {tstop:.6e}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata waves.txt v(clk) v(q) i(Vvdd) i(Vclk)", ".endcontrol", ".end"]) + "\n"


def run(netlist, corner, d0, d_edges, tstop, run_dir, name) -> dict:
    d = Path(run_dir) / name
    spice.run(deck(netlist, corner, d0, d_edges, tstop), d, name)
    data = np.loadtxt(d / "waves.txt", skiprows=1, ndmin=2)
    # a delivering source's current reads negative in ngspice
    return {"t": data[:, 0], "clk": data[:, 1], "q": data[:, 2], "i_vdd": -data[:, 3], "i_clk": -data[:, 4]}


def clk_to_q(w, vdd, edge_k: int, direction: str) -> float:
    t_clk = bench.first_crossing(w["t"], w["clk"], vdd / 2, "rise", _e(edge_k) - bench.period() / 4)
    t_q = bench.first_crossing(w["t"], w["q"], vdd / 2, direction, t_clk)
    if t_clk is None or t_q is None:
        raise ValueError(f"{CELL}: Q did not {direction} after edge {edge_k}")
    return t_q - t_clk


def measure(netlist, corner: str, run_dir) -> dict:
    vdd = spec.corner(corner)["vdd"]
    T = bench.period()
    out = {}
    for direction, q_old in (("rise", 0), ("fall", 1)):
        w = run(netlist, corner, q_old, [(_e(1) - T / 4, 1 - q_old)], _e(1) + 0.75 * T, run_dir, f"clkq_{direction}")
        out[f"clk_q_{direction}"] = clk_to_q(w, vdd, 1, direction)
    t0, t1 = _e(1) + T / 2, _e(5) + T / 2
    for name, (d0, toggle) in {"active": (0, True), "d0_held": (0, False), "d1_held": (1, False)}.items():
        edges = [(_e(k) - T / 4, (d0 + k) % 2) for k in range(1, 6)] if toggle else []
        w = run(netlist, corner, d0, edges, t1 + 10e-12, run_dir, f"pattern_{name}")
        supply = vdd * bench.integral(w["t"], w["i_vdd"], t0, t1) / 4
        source = bench.integral(w["t"], w["clk"] * w["i_clk"], t0, t1) / 4
        charge = vdd * sum(bench.integral(w["t"], w["i_clk"], _e(k) - T / 4, _e(k) + T / 4) for k in range(2, 6)) / 4
        if name == "active":
            out.update(energy_active=supply, clock_source_active=source, clock_pin_charge_swing=charge)
        else:
            out[f"energy_{name}"] = supply
            out.setdefault("_sources_held", []).append(source)
    out["clock_source_held"] = sum(out.pop("_sources_held")) / 2
    return out


KINDS = {"clk_q_rise": "time", "clk_q_fall": "time", "energy_active": "energy", "clock_source_active": "energy",
         "clock_pin_charge_swing": "energy", "energy_d0_held": "energy", "energy_d1_held": "energy",
         "clock_source_held": "energy"}


def ratio_allowed(a, ka, b, kb) -> float:
    """How far a/b may be off when a and b each carry their allowance (compare.allowed)."""
    from .compare import allowed
    return abs(a / b) * (allowed(a, ka) / abs(a) + allowed(b, kb) / abs(b)) if a and b else math.inf
