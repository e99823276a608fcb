"""Shared by the sign-off tests (DRC, LVS, LEF, cross-view, originality, damage): which cells to
check, their GDS, and a pool that runs the kit's decks at most two at a time (our CPU share).

Targets are the cell registry and nothing else: no kit cell stands in for one of ours.
"""
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ivrclk import BUILD, ROOT
from ivrclk.cells import registry

RUN = BUILD / "run" / "signoff"
MAX_PARALLEL = 2          # kit DRC/LVS runs at once, each single-threaded (--mp=1 --density_thr=1)


def targets() -> list:
    return list(registry().values())


def target_ids() -> list:
    return list(registry())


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
