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


# The kit's process corners by the names its Liberty files carry (Kit.stdcell_lib), slowest first; the
# model section is mos_<corner> and the ORFS corner and RC scale go by the word.
CORNER_SLOW_TO_FAST = {"ss": "slow", "tt": "typ", "ff": "fast"}


def check_corner_order(corners: dict):
    """Refuse corners whose slow/typ/fast sense disagrees: ss must be the slow one in its model, ORFS, RC and
    Liberty operating-condition names, and VDD must not fall from ss to tt to ff (equal is allowed)."""
    ranked = [(n, corners[n]) for n in CORNER_SLOW_TO_FAST if n in corners]
    for n, c in ranked:
        word = CORNER_SLOW_TO_FAST[n]
        wrong = {k: c.get(k) for k, v in {"model": f"mos_{n}", "orfs": word, "rc": word}.items() if c.get(k) != v}
        if not str(c.get("liberty_name")).startswith(word + "_"):
            wrong["liberty_name"] = c.get("liberty_name")
        if wrong:
            raise RuntimeError(f"{SPEC_FILE}: corners.{n} has {wrong}; the {word} corner needs model mos_{n}, "
                               f"orfs and rc {word}, a liberty_name {word}_...")
    for (slower, a), (faster, b) in zip(ranked, ranked[1:]):
        if float(a["vdd"]) > float(b["vdd"]):
            raise RuntimeError(f"{SPEC_FILE}: corners.{slower} vdd {a['vdd']} is above corners.{faster} vdd "
                               f"{b['vdd']}: the slower corner must not have the higher supply")


def corner(name: str) -> dict:
    check_corner_order(spec()["corners"])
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
        out = {"frequency_hz": tuple(float(f) for f in r["frequency_hz"]),
               "swing_of_vdd": tuple(float(v) for v in r["swing_of_vdd"]),
               "corners": [corner(n)["name"] for n in r["corners"]]}
    except (TypeError, KeyError, ValueError) as e:
        raise RuntimeError(f"{SPEC_FILE}: operating_range needs frequency_hz, swing_of_vdd and corners ({e})") from e
    for key in ("frequency_hz", "swing_of_vdd"):
        # written in order, not sorted here: a pair that changed places is a mistake to show, not to mend
        pair = out[key]
        if len(pair) != 2 or not 0.0 < pair[0] < pair[1]:
            raise RuntimeError(f"{SPEC_FILE}: operating_range.{key} {list(pair)} must be a [low, high] pair "
                               f"with 0 < low < high")
    return out


def operating_points():
    """[(corner, frequency_hz, swing_of_vdd)]: the corners of the signed-off box at every range corner."""
    r = operating_range()
    return [(c, f, v) for c in r["corners"] for f in r["frequency_hz"] for v in r["swing_of_vdd"]]


def fastest_period() -> float:
    return 1.0 / operating_range()["frequency_hz"][1]
