"""Leakage from an operating point (.op, not a transient tail), one copy per static state (CLK, EN, D, Q),
each on its own supply.

A DC solve alone cannot pick the latch's state (the capture needs the clock's edge), so two passes:
 1. a short transient writes each copy's Q through a real capture (clock ramp at the sine's 10-90 edge),
    then sets CLK, EN, D to the state's levels; every node's final voltage is read from the raw file
    (ngspice's own node names, so an extracted netlist's internal names need not be known to us);
 2. an .op with those voltages as .nodeset only (released after the first iterations): the leakage is the
    supply current of that operating point.  Q is read back and must be the state's Q."""
import itertools
import re
from pathlib import Path

from ivrclk import spec, spice

from . import bench


def states():
    return [dict(CLK=c, EN=e, D=d, Q=q) for c, e, d, q in itertools.product((0, 1), repeat=4)]


def _sources(n, s, vdd, settle: bool):
    """Source lines of copy n.  settle: the transient that writes Q; else the DC levels of the state."""
    k = f"_{n}"
    if not settle:
        return [f"Vclk{k} clk{k} 0 {s['CLK'] * vdd}", f"Ven{k} en{k} 0 {s['EN'] * vdd}",
                f"Vd{k} d{k} 0 {s['D'] * vdd}"]
    r = bench.input_ramp()
    # clock: rises at 1 ns (+ramp), captures D = Q; falls back at 4.5 ns unless the state wants it high
    clk = [(0, 0), (1e-9, 0), (1e-9 + r, vdd)]
    if not s["CLK"]:
        clk += [(4.5e-9, vdd), (4.5e-9 + r, 0)]
    d = [(0, s["Q"] * vdd), (7e-9, s["Q"] * vdd), (7e-9 + r, s["D"] * vdd)]
    en = [(0, 0), (7e-9, 0), (7e-9 + r, s["EN"] * vdd)]

    def pwl(pts):
        return "PWL(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in pts) + ")"
    return [f"Vclk{k} clk{k} 0 {pwl(clk)}", f"Ven{k} en{k} 0 {pwl(en)}", f"Vd{k} d{k} 0 {pwl(d)}"]


def _deck(dut_text, corner, settle: bool, nodeset: dict = None):
    vdd = spec.corner(corner)["vdd"]
    lines = [f"* independent leakage bench ({'write state' if settle else 'operating point'}), corner {corner}",
             spice.corner_header(corner), dut_text]
    for n, s in enumerate(states()):
        k = f"_{n}"
        lines += [f"Vvdd{k} vdd{k} 0 {vdd}", f"X{k} clk{k} en{k} d{k} q{k} vdd{k} 0 dut"]
        lines += _sources(n, s, vdd, settle)
    if settle:
        lines += [".tran 100p 10n", ".control", "set filetype=ascii", "run", "write settle.raw", ".endcontrol"]
    else:
        for name, v in sorted(nodeset.items()):
            lines.append(f".nodeset v({name})={v:.6g}")
        prints = []
        for n in range(len(states())):
            k = f"_{n}"
            prints += [f"let leak{k} = -i(Vvdd{k}) * {vdd}", f"let vq{k} = v(q{k})", f"print leak{k} vq{k}"]
        lines += [".control", "op"] + prints + [".endcontrol"]
    return "\n".join(lines + [".end"]) + "\n"


def last_node_voltages(raw: Path) -> dict:
    """Node voltages at the last point of an ASCII raw file: {node name: volts} (currents skipped)."""
    try:
        text = raw.read_text()
    except OSError as e:
        raise spice.SpiceError(f"{raw}: cannot read ({e.strerror})") from e
    m = re.search(r"^No\. Variables:\s*(\d+)", text, re.M)
    head, _, values = text.partition("\nValues:\n")
    if not m or not values:
        raise spice.SpiceError(f"{raw}: not an ASCII raw file")
    nvar = int(m.group(1))
    var_block = head.split("\nVariables:\n", 1)[1].splitlines()[:nvar]
    names = [ln.split()[1] for ln in var_block]
    kinds = [ln.split()[2] for ln in var_block]
    nums = values.split()
    # each point: index, then nvar values (the first is time)
    per_point = nvar + 1
    last = nums[len(nums) - per_point:]
    out = {}
    for name, kind, val in zip(names, kinds, last[1:]):
        if kind == "voltage":
            node = name[2:-1] if name.lower().startswith("v(") else name
            out[node] = float(val)
    return out


def settle(dut_text, corner, run_dir) -> dict:
    """Pass 1: {(CLK, EN, D, Q): {node name inside the copy ('q' for its output): volts}}."""
    run_dir = Path(run_dir) / f"leakage_{corner}"
    spice.run(_deck(dut_text, corner, settle=True), run_dir, "settle")
    volts = last_node_voltages(run_dir / "settle.raw")
    out = {}
    for n, s in enumerate(states()):
        inside = {}
        for name, v in volts.items():
            m = re.fullmatch(rf"(?i)x_{n}\.(.+)", name)
            if m:
                inside[m.group(1)] = v
            elif name.lower() == f"q_{n}":
                inside["q"] = v
        out[(s["CLK"], s["EN"], s["D"], s["Q"])] = inside
    return out


def run_leakage(dut_text, corner, run_dir, settled: dict = None) -> dict:
    vdd = spec.corner(corner)["vdd"]
    settled = settled or settle(dut_text, corner, run_dir)
    run_dir = Path(run_dir) / f"leakage_{corner}"
    nodeset = {}
    keep = bench.state_nodes(settled, vdd)
    for n, s in enumerate(states()):
        for line in bench.nodeset_lines(n, settled[(s["CLK"], s["EN"], s["D"], s["Q"])], vdd, keep):
            name, v = re.fullmatch(r"\.nodeset v\((.+)\)=(.+)", line).groups()
            nodeset[name] = float(v)
    res = spice.run(_deck(dut_text, corner, settle=False, nodeset=nodeset), run_dir, "op")
    out = []
    for n, s in enumerate(states()):
        k = f"_{n}"
        if f"leak{k}" not in res or f"vq{k}" not in res:
            raise spice.SpiceError(f"{run_dir}/op.sp: no result for state {s}")
        q_read = int(res[f"vq{k}"] > vdd / 2)
        out.append(dict(s, power=res[f"leak{k}"], q_read=q_read, state_held=q_read == s["Q"]))
    return {"vdd": vdd, "states": out}
