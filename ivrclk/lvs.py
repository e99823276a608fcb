"""LVS with the kit's run_lvs.py against the HAND-written CDL (cells/<c>/<c>.cdl), never a netlist
derived from the layout.  Pass/fail is read from the .lvsdb (run_lvs.py exits 0 on a mismatch),
and the layout's pin names must equal the schematic's.  --ignore_top_ports_mismatch is never used:
with it a removed gate contact and swapped labels both "match".  The kit deck pairs top-level pins by
net, so the order of the .SUBCKT line never enters its compare; yet every positional instance of a
cell (`X1 CLK EN D Q VDD VSS ivrclk_sccerg_1`) relies on it, so the verdict also requires the
schematic's port order to be the one the cell declares (its manifest's pin order, which its LEF,
Liberty and Verilog follow: tests/test_crossview.py).

    python -m ivrclk.lvs ivrclk_sccerg_1
"""
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import BUILD
from . import cdl as cdl_mod
from .kit import Kit, python_exe

RUN_ROOT = BUILD / "run" / "signoff"


class LvsError(RuntimeError):
    """The LVS tool did not run through (no .lvsdb); the message names the layout."""


@dataclass
class LvsResult:
    passed: bool
    lvsdb: Path
    problems: list = field(default_factory=list)
    layout_pins: list = field(default_factory=list)
    schematic_pins: list = field(default_factory=list)

    def __bool__(self):
        return self.passed


def top_cell_names(gds) -> list:
    ly = db.Layout()
    ly.read(str(gds))
    return [c.name for c in ly.top_cells()]


def subckt_name(cdl) -> str:
    """The first .SUBCKT of a CDL: the layout's top cell must carry this name."""
    for line in Path(cdl).read_text().splitlines():
        if line.strip().upper().startswith(".SUBCKT"):
            parts = line.split()
            if len(parts) > 1:
                return parts[1]
    raise LvsError(f"{cdl}: no .SUBCKT line")


_STATUS_OK = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


def _name(obj):
    if obj is None:
        return None
    n = obj.name
    return n() if callable(n) else n


def _device(d):
    if d is None:
        return None
    params = {n: d.parameter(n) for n in ("W", "L") if d.device_class().has_parameter(n)}
    return f"{d.expanded_name()} {d.device_class().name} " + " ".join(f"{k}={v:.3f}" for k, v in params.items())


def read_db(lvsdb) -> db.LayoutVsSchematic:
    """An LVS database (.lvsdb, or kpex's .lvsdb.gz); LvsError naming it when it cannot be read."""
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as e:
        raise LvsError(f"{lvsdb}: cannot read LVS database ({e})") from e
    return lvs


def judge(lvsdb, top: str) -> LvsResult:
    """Read a .lvsdb: every circuit pair, pin, net and device pair matched (KLayout's own
    "netlists match"), and the top circuit's pin names equal on both sides."""
    lvsdb = Path(lvsdb)
    lvs = read_db(lvsdb)
    problems = []
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref else []
    if not pairs:
        problems.append("no cross reference: the comparison did not run")
    for cp in pairs:
        a, b = cp.first(), cp.second()
        where = f"{_name(a)} <-> {_name(b)}"
        if cp.status() not in _STATUS_OK:
            problems.append(f"circuit {where}: {cp.status()}")
        # the compare pairs pins by topology, so swapped labels still "match": names must agree
        for p in xref.each_pin_pair(cp):
            names = [_name(p.first()), _name(p.second())]
            if None in names or names[0].upper() != names[1].upper():
                problems.append(f"pin {names[0]} (layout) paired with {names[1]} (schematic) in {where}")
        for kind, each in (("pin", xref.each_pin_pair), ("net", xref.each_net_pair)):
            for p in each(cp):
                if p.status() not in _STATUS_OK:
                    problems.append(f"{kind} {_name(p.first())} <-> {_name(p.second())} in {where}: {p.status()}")
        # a device "match with warning" is a W/L (parameter) mismatch: a failure, as in Netgen
        for p in xref.each_device_pair(cp):
            if p.status() != db.NetlistCrossReference.Match:
                problems.append(f"device {_device(p.first())} <-> {_device(p.second())} in {where}: {p.status()}")
    lay = lvs.netlist().circuit_by_name(top) if lvs.netlist() else None
    ref = lvs.reference.circuit_by_name(top.upper()) if lvs.reference else None
    if ref is None and lvs.reference:
        ref = lvs.reference.circuit_by_name(top)
    layout_pins = sorted(p.name().upper() for p in lay.each_pin()) if lay else []
    schematic_pins = sorted(p.name().upper() for p in ref.each_pin()) if ref else []
    if lay is None:
        problems.append(f"no layout circuit {top}")
    if ref is None:
        problems.append(f"no schematic circuit {top}")
    if layout_pins != schematic_pins:
        problems.append(f"pin names differ: layout {layout_pins}, schematic {schematic_pins}")
    return LvsResult(not problems, lvsdb, problems, layout_pins, schematic_pins)


def declared_ports(top: str):
    """The port order a cell of our registry declares (its manifest's pins); None for a cell that is not
    ours (a kit cell's CDL is its own declaration)."""
    from .cells import registry
    c = registry().get(top)
    return None if c is None else c.pins


def port_order_problems(cdl, top: str, declared) -> list:
    """The schematic's .SUBCKT port order against the declared one (names compared case-blind)."""
    if declared is None:
        return []
    try:
        ports = cdl_mod.load_cell(cdl, top).ports
    except cdl_mod.NetlistError as e:
        raise LvsError(str(e)) from e
    if [p.upper() for p in ports] != [p.upper() for p in declared]:
        return [f"port order of .SUBCKT {top} in {cdl}: {' '.join(ports)}; the cell declares {' '.join(declared)}"]
    return []


def command(gds, cdl, run_dir) -> list:
    """The kit's LVS as we call it: default (flat) mode, strict top ports."""
    return [python_exe(), str(Kit().run_lvs), f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={run_dir}"]


def run(gds, cdl, run_dir, ports=...) -> LvsResult:
    """Run the kit's LVS of one GDS against one hand CDL.  The top cell must be the .SUBCKT name, and
    the .SUBCKT's port order must be `ports` (default: the order the registry's cell of that name
    declares; None: not checked, for a cell that is not ours).
    Tool failure (no .lvsdb) raises LvsError naming the layout; a mismatch returns passed=False."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    for p, what in ((gds, "GDS"), (cdl, "CDL")):
        if not p.is_file():
            raise LvsError(f"{p}: no such {what}")
    top = subckt_name(cdl)
    tops = top_cell_names(gds)
    # run_lvs.py aborts on a name mismatch while its summary still says PASS: check first
    if tops != [top]:
        raise LvsError(f"{gds}: top cells {tops}, expected exactly [{top!r}] (the .SUBCKT of {cdl})")
    run_dir.mkdir(parents=True, exist_ok=True)
    # the deck appends to its log and keeps old databases: nothing stale may be judged
    for old in [*run_dir.glob("*.lvsdb"), *run_dir.glob("*.log"), *run_dir.glob("*.cir")]:
        old.unlink()
    kit = Kit()
    cmd = command(gds, cdl, run_dir)
    log = run_dir / "run_lvs.out"
    with open(log, "w") as out:
        proc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, env=kit.env(), cwd=run_dir)
    lvsdb = run_dir / f"{gds.stem}.lvsdb"
    if not lvsdb.is_file():
        tail = log.read_text(errors="replace").strip().splitlines()[-5:]
        raise LvsError(f"{gds}: LVS run failed (exit {proc.returncode}, no {lvsdb.name} in {run_dir}); "
                       f"log {log}: {' | '.join(tail)}")
    result = judge(lvsdb, top)
    order = port_order_problems(cdl, top, declared_ports(top) if ports is ... else ports)
    if order:
        result.problems += order
        result.passed = False
    # the deck's own verdict (it adds flag_missing_ports) must agree; it can only add a failure
    deck_log = run_dir / f"{gds.stem}.log"
    if deck_log.is_file() and "Netlists don't match" in deck_log.read_text(errors="replace"):
        result.problems.append(f"{deck_log}: the deck says the netlists don't match")
        result.passed = False
    return result


def write_kit_cdl(name: str, out_cdl) -> Path:
    """One .SUBCKT of the kit's CDL in its own file (schematic of a stand-in kit cell)."""
    text = Kit().stdcell_cdl.read_text()
    m = re.search(rf"^\.SUBCKT {re.escape(name)} .*?^\.ENDS[^\n]*\n", text, re.M | re.S | re.I)
    if not m:
        raise LvsError(f"{Kit().stdcell_cdl}: no .SUBCKT {name}")
    out_cdl = Path(out_cdl)
    out_cdl.parent.mkdir(parents=True, exist_ok=True)
    out_cdl.write_text(m.group(0))
    return out_cdl


def main(argv=None) -> int:
    from .cells import cell
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        print("usage: python -m ivrclk.lvs CELL [CELL...]", file=sys.stderr)
        return 2
    bad = 0
    for name in argv:
        c = cell(name)
        res = run(c.gds, c.cdl_path, RUN_ROOT / name / "lvs")
        print(f"{name}: {'match' if res else 'MISMATCH'} ({res.lvsdb})")
        for p in res.problems:
            print(f"  {p}")
        bad += not res
    return 1 if bad else 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
