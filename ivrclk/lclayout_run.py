"""Driver for lclayout (LibreCell) on one cell's hand CDL, with our SG13G2 tech module.

    .venv/bin/python -m ivrclk.lclayout_run <cell> [--cdl FILE] [--max-iter N] [--placer flat]

Runs in its own folder build/lclayout/<cell>/: writes the tech module (ivrclk.lclayout_tech), a
netlist copy in the form lclayout reads (model names mapped, see below), and runs lclayout's command
line from .venv-lclayout through ivrclk/lclayout_launch.py (which carries the notes' workarounds)
with a fixed placer, a routing iteration limit by count and a fixed hash seed.  Returns the GDS, or
raises LclayoutError naming the netlist and lclayout's own failure message.

Model names: lclayout takes a device as NMOS only if its model starts with "n" (sg13_lv_nmos would
be PMOS), and its built-in LVS extracts classes named NMOS and PMOS; so only lclayout's netlist copy
says NMOS/PMOS, the CDL keeps the kit's names.
"""
import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import BUILD, ROOT
from . import lclayout_tech
from .cdl import NetlistError, load_cell

VENV = ROOT / ".venv-lclayout"
LAUNCHER = Path(__file__).with_name("lclayout_launch.py")
RUN = BUILD / "lclayout"
MODEL_CLASS = {"sg13_lv_nmos": "NMOS", "sg13_lv_pmos": "PMOS"}
PLACERS = ("flat", "hierarchical", "meta", "smt")


class LclayoutError(RuntimeError):
    pass


def longest_channel_nm(cdl_path, cell: str) -> int:
    """The cell's longest channel (nm): the tech module's gate pitch must hold a contact between two."""
    return max(int(round(d.l * 1000)) for d in load_cell(cdl_path, cell).devices)


def lclayout_netlist(cdl_path, cell: str) -> str:
    """The cell as lclayout reads it: M lines, model names NMOS/PMOS, sizes in um."""
    sub = load_cell(cdl_path, cell)
    if not sub.devices:
        raise NetlistError(f"{cdl_path}: .SUBCKT {cell} has no MOS devices")
    lines = [f"* {cell} from {cdl_path}; model names mapped for lclayout only", f".SUBCKT {cell} {' '.join(sub.ports)}"]
    for d in sub.devices:
        if d.model not in MODEL_CLASS:
            raise NetlistError(f"{cdl_path}: device {d.name} has model {d.model!r}, not one of {sorted(MODEL_CLASS)}")
        name = d.name if d.name[0].upper() == "M" else "M" + d.name
        lines.append(f"{name} {d.d} {d.g} {d.s} {d.b} {MODEL_CLASS[d.model]} W={d.w:.4g}u L={d.l:.4g}u")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def check_placement(path, cell: str, devices: int) -> None:
    """A stored placement lclayout can load: JSON for this cell, one location per device; else a
    LclayoutError naming the file (lclayout itself would only log it and exit)."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise LclayoutError(f"{path}: not a readable lclayout placement ({e})") from e
    if not isinstance(data, dict):
        raise LclayoutError(f"{path}: not a readable lclayout placement (no JSON object)")
    if data.get("cell_name") != cell:
        raise LclayoutError(f"{path}: placement is for cell {data.get('cell_name')!r}, not {cell!r}")
    locations = data.get("transistor_locations")
    if not isinstance(locations, dict) or not isinstance(data.get("transistor_nets"), dict) or len(locations) != devices:
        raise LclayoutError(f"{path}: placement must give transistor_locations and transistor_nets for "
                            f"each of the {devices} devices of {cell}")


def _failure(log_text: str, stderr: str, returncode: int = 1) -> str:
    """lclayout's own message: the last ERROR line of its log, else the last line of a traceback."""
    if returncode < 0:
        return f"stopped by signal {-returncode} before it reported"
    errors = [l.split("ERROR:", 1)[1].strip() for l in log_text.splitlines() if "ERROR:" in l]
    if errors:
        return "; ".join(errors[-2:])
    tail = [l for l in stderr.strip().splitlines() if l.strip()]
    return tail[-1] if tail else "no message"


def run(cell: str, cdl_path=None, max_iter: int = 30, placer: str = "flat", run_dir=None, placement=None) -> Path:
    """Place and route `cell` with lclayout; return the GDS path or raise LclayoutError / NetlistError.
    placement: a stored lclayout placement (JSON) to route instead of placing; lclayout's placers
    are not reproducible run to run (notes), so a build that must repeat itself passes one."""
    if placer not in PLACERS:
        raise ValueError(f"placer {placer!r} not in {PLACERS}")
    exe = VENV / "bin" / "python"
    if not exe.exists():
        raise LclayoutError(f"{exe}: no lclayout venv (run `make setup`)")
    if cdl_path is None:
        from .cells import cell as registry_cell
        cdl_path = registry_cell(cell).cdl_path
    cdl_path = Path(cdl_path).resolve()
    run_dir = (Path(run_dir) if run_dir else RUN / cell).resolve()    # lclayout runs inside it
    netlist_text = lclayout_netlist(cdl_path, cell)      # bad input fails here, before any run
    if placement is not None:
        check_placement(placement, cell, len(load_cell(cdl_path, cell).devices))
    if run_dir.exists():
        shutil.rmtree(run_dir)                           # a fresh placement every run
    run_dir.mkdir(parents=True)
    tech = lclayout_tech.write(run_dir / "sg13g2_tech.py", gate_l=longest_channel_nm(cdl_path, cell))
    if placement is not None:
        shutil.copyfile(placement, run_dir / "placement.json")    # lclayout loads it if present
    netlist = run_dir / f"{cell}.lclayout.sp"
    netlist.write_text(netlist_text)
    log = run_dir / "lclayout.log"
    cmd = [str(exe), str(LAUNCHER), "--cell", cell, "--netlist", str(netlist), "--tech", str(tech),
           "--output-dir", str(run_dir), "--placer", placer, "--signal-router", "dijkstra",
           "--route-max-iter", str(max_iter), "--place-max-candidates", "1",
           "--placement-file", str(run_dir / "placement.json"), "--log", str(log)]
    env = dict(os.environ, PYTHONHASHSEED="0", OMP_NUM_THREADS="1")
    (run_dir / "cmd.txt").write_text(" ".join(cmd) + "\n")
    p = subprocess.run(cmd, cwd=run_dir, env=env, capture_output=True, text=True)
    (run_dir / "stderr.txt").write_text(p.stderr)
    gds = run_dir / f"{cell}.gds"
    log_text = log.read_text() if log.exists() else ""
    if p.returncode != 0 or not gds.exists():
        given = f"placement {placement}" if placement is not None else f"placer {placer}"
        raise LclayoutError(f"{cdl_path}: lclayout could not lay out {cell} ({given}, "
                            f"{max_iter} routing iterations): {_failure(log_text, p.stderr, p.returncode)} (log {log})")
    return gds


def main(argv=None) -> int:
    from .cli import ArgumentParser
    ap = ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--cdl")
    ap.add_argument("--max-iter", type=int, default=30)
    ap.add_argument("--placer", default="flat", choices=PLACERS)
    ap.add_argument("--placement", help="stored lclayout placement JSON to route")
    a = ap.parse_args(argv)
    try:
        print(run(a.cell, a.cdl, a.max_iter, a.placer, placement=a.placement))
    except (LclayoutError, NetlistError) as e:
        print(f"lclayout_run: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
