"""ivrclk: a cell library for IHP SG13G2 whose flops take a resonant sine clock directly."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS_DIR = ROOT / "cells"
VIEWS = ROOT / "views"
