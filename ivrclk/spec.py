"""The spec file (spec.yaml at the root) is the single source of the sine, corners, row and block limits."""
import math
from functools import lru_cache

import yaml

from . import ROOT

SPEC_FILE = ROOT / "spec.yaml"


@lru_cache(maxsize=None)
def spec() -> dict:
    try:
        return yaml.safe_load(SPEC_FILE.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise RuntimeError(f"{SPEC_FILE}: {e}") from e


def sine_frequency() -> float:
    return float(spec()["sine"]["frequency_hz"])


def sine_period() -> float:
    return 1.0 / sine_frequency()


def sine_edge_10_90(freq: float = None) -> float:
    """10-90% edge of a full-swing sine: the time from 10% to 90% is asin(0.8)/(pi f)."""
    f = freq or sine_frequency()
    return math.asin(0.8) / (math.pi * f)


def corner(name: str) -> dict:
    c = spec()["corners"].get(name)
    if c is None:
        raise KeyError(f"{SPEC_FILE}: no corner {name!r}")
    return dict(c, name=name)


def corners(names=None):
    return [corner(n) for n in (names or spec()["corners"].keys())]


def signoff_corners():
    return corners(spec()["signoff_corners"])


def operating_range() -> dict:
    """The signed-off clock: {"frequency_hz": (lo, hi), "swing_of_vdd": (lo, hi), "corners": [...]}."""
    r = spec().get("operating_range")
    try:
        out = {"frequency_hz": tuple(sorted(float(f) for f in r["frequency_hz"])),
               "swing_of_vdd": tuple(sorted(float(v) for v in r["swing_of_vdd"])),
               "corners": [corner(n)["name"] for n in r["corners"]]}
    except (TypeError, KeyError, ValueError) as e:
        raise RuntimeError(f"{SPEC_FILE}: operating_range needs frequency_hz, swing_of_vdd and corners ({e})") from e
    if len(out["frequency_hz"]) != 2 or len(out["swing_of_vdd"]) != 2:
        raise RuntimeError(f"{SPEC_FILE}: operating_range gives a [low, high] pair for frequency_hz and swing_of_vdd")
    return out


def operating_points():
    """[(corner, frequency_hz, swing_of_vdd)]: the corners of the signed-off box at every range corner."""
    r = operating_range()
    return [(c, f, v) for c in r["corners"] for f in r["frequency_hz"] for v in r["swing_of_vdd"]]


def fastest_period() -> float:
    return 1.0 / operating_range()["frequency_hz"][1]
