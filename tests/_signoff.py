"""Shared by the sign-off tests (DRC, LVS, LEF, cross-view, originality, damage): which cells to
check, their GDS, and a pool that runs the kit's decks at most two at a time (our CPU share).

Targets are the cell registry.  IVRCLK_SIGNOFF_CELLS=sg13g2_dfrbp_1,... replaces them by kit cells
written out as stand-ins under build/run/signoff/standin/ (GDS, kit CDL as the hand CDL, a
manifest from the CDL's .PININFO, the kit's Liberty and Verilog): a way to exercise every gate
while our own GDS is being drawn, never a substitute for it.
"""
import os
import re
import subprocess
import sys
from functools import lru_cache
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ivrclk import BUILD, ROOT
from ivrclk.cells import Cell, registry
from ivrclk.kit import Kit

RUN = BUILD / "run" / "signoff"
MAX_PARALLEL = 2          # kit DRC/LVS runs at once, each single-threaded (--mp=1 --density_thr=1)


class StandinCell(Cell):
    """A kit cell dressed as a registry cell; every path points under build/run/signoff/standin."""

    @property
    def cdl_path(self) -> Path:
        return self.dir / f"{self.name}.cdl"

    @property
    def gds(self) -> Path:
        return self.dir / f"{self.name}.gds"

    @property
    def lef(self) -> Path:
        return self.dir / f"{self.name}.golden.lef"

    def liberty(self, corner: str) -> Path:
        return Kit().stdcell_lib[corner]

    @property
    def verilog(self) -> Path:
        return Kit().stdcell_verilog


@lru_cache(maxsize=None)
def standin(name: str) -> StandinCell:
    from ivrclk import drc, lef, lvs
    d = RUN / "standin" / name
    cdl = lvs.write_kit_cdl(name, d / f"{name}.cdl")
    text = cdl.read_text()
    ports = re.search(r"^\.SUBCKT\s+\S+\s+(.*)$", text, re.M | re.I).group(1).split()
    info = dict(kv.split(":") for kv in re.search(r"^\*\.PININFO\s+(.*)$", text, re.M).group(1).split())
    direction = {"I": "input", "O": "output", "B": "inout"}
    use = lambda p: {"VDD": "power", "VSS": "ground", "CLK": "clock"}.get(p, "signal")
    manifest = {"name": name, "pins": [{"name": p, "direction": direction[info[p]], "use": use(p)} for p in ports]}
    c = StandinCell(name, d, manifest)
    drc.write_kit_cell(name, c.gds)
    lef.write(c)          # the stand-in's "committed" LEF
    return c


def targets() -> list:
    names = [n for n in os.environ.get("IVRCLK_SIGNOFF_CELLS", "").split(",") if n]
    if names:
        return [standin(n) for n in names]
    return list(registry().values())


def target_ids() -> list:
    names = [n for n in os.environ.get("IVRCLK_SIGNOFF_CELLS", "").split(",") if n]
    return names or list(registry())


def cell_by_name(name: str):
    for c in targets():
        if c.name == name:
            return c
    raise KeyError(name)


def ensure_gds(c) -> Path:
    """The cell's GDS; built with `python -m ivrclk.layout <cell>` (as `make gds` does) if missing."""
    if c.gds.is_file():
        return c.gds
    proc = subprocess.run([sys.executable, "-m", "ivrclk.layout", c.name], cwd=ROOT,
                          capture_output=True, text=True)
    if proc.returncode or not c.gds.is_file():
        tail = (proc.stderr or proc.stdout).strip().splitlines()[-3:]
        pytest.fail(f"{c.gds}: missing and `python -m ivrclk.layout {c.name}` did not build it: {' | '.join(tail)}")
    return c.gds


def run_parallel(jobs: dict) -> dict:
    """{key: callable} -> {key: result or the exception it raised}, MAX_PARALLEL at a time."""
    with ThreadPoolExecutor(MAX_PARALLEL) as pool:
        futures = {k: pool.submit(f) for k, f in jobs.items()}
        out = {}
        for k, fut in futures.items():
            try:
                out[k] = fut.result()
            except Exception as e:  # kept per job: one broken run must not hide the others
                out[k] = e
    return out


def result(results: dict, key):
    r = results[key]
    if isinstance(r, Exception):
        raise r
    return r


def swap_pair(c) -> tuple:
    """Two pins whose labels the LVS damage case swaps: EN and CLK where the cell has them."""
    pins = c.pins
    if "EN" in pins and "CLK" in pins:
        return ("EN", "CLK")
    inputs = [p for p in c.signal_pins if c.pin(p)["direction"] == "input"]
    others = [p for p in c.signal_pins if p not in inputs]
    pick = (inputs + others)[:2]
    if len(pick) < 2:
        raise ValueError(f"{c.name}: fewer than two signal pins to swap")
    return tuple(pick)
