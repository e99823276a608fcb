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

    def liberty(self, corner: str, early: bool = False) -> Path:
        """The Liberty view at one corner; early: a flop's early (min) view, its clk->Q tables from the
        fastest running history (ivrclk.liberty)."""
        return VIEWS / "lib" / f"{self.name}__{corner}{'_early' if early else ''}.lib"

    @property
    def verilog(self) -> Path:
        return VIEWS / "verilog" / f"{self.name}.v"

    @property
    def datasheet(self) -> Path:
        return VIEWS / "doc" / f"{self.name}.md"


class UnknownCell(KeyError):
    """A cell name the registry does not hold (a KeyError, as a registry lookup always raised)."""

    def __str__(self):  # KeyError's own would quote the message
        return self.args[0]


class ManifestError(RuntimeError):
    """A manifest that cannot be read or lacks a required field; the message names the file."""


# Fields every consumer reads (layout, LEF, Liberty, Verilog, datasheet, benches); no defaults stand in.
REQUIRED = ("name", "family", "kind", "function", "pins", "layout")
PIN_REQUIRED = ("name", "direction", "use")
LAYOUT_REQUIRED = ("route", "script")
FLOP_REQUIRED = ("gated", "edge", "next_state")    # Liberty ff group, Verilog model, gating gate


def _require(mf: Path, m, fields, where: str = "") -> None:
    if not isinstance(m, dict):
        raise ManifestError(f"{mf}: {where.rstrip('.') or 'manifest'} is not a mapping")
    for f in fields:
        if m.get(f) is None:
            raise ManifestError(f"{mf}: missing required field {where}{f}")


def check_manifest(mf: Path, m) -> dict:
    """Return the manifest if it holds every required field, else raise ManifestError naming the field."""
    _require(mf, m, REQUIRED)
    if m["kind"] == "flop":
        _require(mf, m, FLOP_REQUIRED)
    _require(mf, m["layout"], LAYOUT_REQUIRED, "layout.")
    if not isinstance(m["pins"], list):
        raise ManifestError(f"{mf}: pins is not a list")
    for i, p in enumerate(m["pins"]):
        _require(mf, p, PIN_REQUIRED, f"pins[{i}].")
    return m


def load_cell(d: Path) -> Cell:
    mf = d / "manifest.yaml"
    try:
        m = yaml.safe_load(mf.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise ManifestError(f"{mf}: {e}") from e
    check_manifest(mf, m)
    if m["name"] != d.name:
        raise ManifestError(f"{mf}: name {m['name']!r} differs from its folder {d.name!r}")
    return Cell(d.name, d, m)


def load_registry(cells_dir: Path) -> dict:
    """Every cell under cells_dir (one folder with a manifest.yaml each), by name."""
    return {d.name: load_cell(d) for d in sorted(cells_dir.iterdir()) if (d / "manifest.yaml").exists()}


@lru_cache(maxsize=None)
def registry() -> dict:
    return load_registry(CELLS_DIR)


def cell(name: str) -> Cell:
    r = registry()
    if name not in r:
        raise UnknownCell(f"no cell {name!r} under {CELLS_DIR} (cells: {', '.join(r) or 'none'})")
    return r[name]


def flops():
    return [c for c in registry().values() if c.manifest["kind"] == "flop"]
