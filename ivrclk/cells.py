"""The cell registry: one folder per cell under cells/, each with a manifest, a hand CDL and a layout source."""
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import yaml

from . import BUILD, CELLS_DIR, VIEWS
from . import cdl


@dataclass(frozen=True)
class Cell:
    name: str
    dir: Path
    manifest: dict

    @property
    def cdl_path(self) -> Path:
        return self.dir / f"{self.name}.cdl"

    @property
    def layout_script(self) -> Path:
        return self.dir / self.manifest["layout"]["script"]

    @property
    def pins(self):
        return [p["name"] for p in self.manifest["pins"]]

    def pin(self, name):
        for p in self.manifest["pins"]:
            if p["name"] == name:
                return p
        raise KeyError(f"{self.dir}/manifest.yaml: no pin {name}")

    @property
    def signal_pins(self):
        return [p["name"] for p in self.manifest["pins"] if p["use"] not in ("power", "ground")]

    def subckt(self) -> cdl.Subckt:
        return cdl.load_cell(self.cdl_path, self.name)

    # build outputs (never committed)
    @property
    def build_dir(self) -> Path:
        return BUILD / "cells" / self.name

    @property
    def gds(self) -> Path:
        return self.build_dir / f"{self.name}.gds"

    @property
    def pex_netlist(self) -> Path:
        return self.build_dir / "pex" / f"{self.name}.pex.spice"

    # committed views
    @property
    def lef(self) -> Path:
        return VIEWS / "lef" / f"{self.name}.lef"

    def liberty(self, corner: str) -> Path:
        return VIEWS / "lib" / f"{self.name}__{corner}.lib"

    @property
    def verilog(self) -> Path:
        return VIEWS / "verilog" / f"{self.name}.v"

    @property
    def datasheet(self) -> Path:
        return VIEWS / "doc" / f"{self.name}.md"


def _load(d: Path) -> Cell:
    mf = d / "manifest.yaml"
    try:
        m = yaml.safe_load(mf.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise RuntimeError(f"{mf}: {e}") from e
    if m.get("name") != d.name:
        raise RuntimeError(f"{mf}: name {m.get('name')!r} differs from its folder {d.name!r}")
    return Cell(d.name, d, m)


@lru_cache(maxsize=None)
def registry() -> dict:
    return {d.name: _load(d) for d in sorted(CELLS_DIR.iterdir()) if (d / "manifest.yaml").exists()}


def cell(name: str) -> Cell:
    r = registry()
    if name not in r:
        raise KeyError(f"no cell {name!r} under {CELLS_DIR}")
    return r[name]


def flops():
    return [c for c in registry().values() if c.manifest.get("kind") == "flop"]
