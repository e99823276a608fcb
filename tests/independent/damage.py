"""Damaged copies of the committed Liberty and datasheet figures, written under build/, each naming the
entry whose finding must fail.  The Liberty is edited on liberty_parser's tree (the rest of the file is
kept byte for byte).

The damage kinds (for every entry above MAGNITUDE, at every corner):
  x2, x0.5, x-1 every number of the file (x-1: its sign flipped)
  swap          rise and fall of a pair (cell_rise/cell_fall, transitions, constraints, capacitances,
                rise_power/fall_power) where the two differ by more than MAGNITUDE
  timing_type   every other type on every timing group; timing_sense: every other sense, and none
  min for max   the entries that are the worst of several cases: the 8 setup/hold entries, each the max
                over two start states (D: Q at the old or the new level; EN: both data values) - the
                smaller case put in, from our own per-case figures
  mean -> min/max  cell_leakage_power replaced by the smallest or largest leakage_power of the file
"""
import json
import re
from dataclasses import dataclass
from pathlib import Path

from . import libread

MAGNITUDE = {"time": 5e-12, "constraint": 5e-12, "energy": 0.5e-18, "cap": 0.05e-15, "leakage": 1e-12}
TIMING_TYPES = ("rising_edge", "falling_edge", "setup_rising", "hold_rising", "setup_falling", "hold_falling")
SENSES = ("positive_unate", "negative_unate", "non_unate", None)
FACTORS = (2.0, 0.5, -1.0)      # -1: the sign flipped (EN setup rise, -5 ps at tt, passed as +5 before)


def above(value: float, kind: str) -> bool:
    return abs(value) > MAGNITUDE.get(kind, 0.0)


class Edit:
    """Open a Liberty file for editing; `save(path)` writes the edited copy."""

    def __init__(self, src):
        self.src = Path(src)
        self.lp, self.root = libread.parser_tree(self.src)
        self.lib = libread.read(self.src)
        # re-point the reader's nodes at this parser tree so edits land in this copy
        self.lib.root = self.root.sub("library")[0]
        self.lib.cell = self.lib.root.sub("cell")[0]
        self.entries = libread.entries(self.lib)
        self.drop = []            # attribute lines to leave out of the written copy

    def set_attr(self, node, name, value):
        if value is None:
            self.drop.append(re.compile(rf"^\s*{name}\s*:\s*{re.escape(node.attr(name))}\s*;\s*\n", re.M))
        else:
            node.attrs[name][1]["V"] = f" {value}"

    def save(self, dst) -> Path:
        dst = Path(dst)
        dst.parent.mkdir(parents=True, exist_ok=True)
        self.lp.write_liberty(str(dst))
        text = dst.read_text()
        for pattern in self.drop:
            text, n = pattern.subn("", text, count=1)
            assert n == 1, pattern
        dst.write_text(text)
        libread.read(dst)  # the copy must still parse
        return dst


@dataclass
class Damage:
    name: str                 # unique, a test id
    entries: tuple            # the findings (entry paths) of which at least one must fail
    apply: object             # apply(edit, meas) on an Edit

    def write(self, src, dst, meas) -> Path:
        e = Edit(src)
        self.apply(e, meas)
        return e.save(dst)


def _scale(path, factor):
    def apply(e, meas):
        ent = e.entries[path]
        ent.set(ent.value * factor)
    return apply


def _swap(a, b):
    def apply(e, meas):
        ea, eb = e.entries[a], e.entries[b]
        va, vb = ea.value, eb.value
        ea.set(vb)
        eb.set(va)
    return apply


def _attr(pin, k, name, value):
    def apply(e, meas):
        e.set_attr(e.lib.timings(pin)[k], name, value)
    return apply


def _min_for_max(path, arc, i=0):
    def apply(e, meas):
        from .compare import arcs_at
        e.entries[path].set(min(arcs_at(meas, i)[arc]["by_variant"]))
    return apply


def _leakage(pick):
    def apply(e, meas):
        states = [v.value for p, v in e.entries.items() if p.startswith("cell/leakage_power(")]
        e.entries["cell/cell_leakage_power"].set(pick(states))
    return apply


RISE_FALL = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_constraint", "fall_constraint"),
             ("rise_capacitance", "fall_capacitance"), ("rise_power", "fall_power"))


def liberty_damages(src) -> list:
    """Every damage case of one Liberty file (read at collection: the cases are parameters)."""
    lib = libread.read(src)
    es = libread.entries(lib)
    out = []
    for path, ent in es.items():
        if above(ent.value, ent.kind):
            out += [Damage(f"x{f:g} {path}", (path,), _scale(path, f)) for f in FACTORS]
        for rise, fall in RISE_FALL:
            other = path.replace(rise, fall)
            if rise in path and other != path and other in es and abs(ent.value - es[other].value) > MAGNITUDE[ent.kind]:
                out.append(Damage(f"swap {path} {fall}", (path, other), _swap(path, other)))
    for pin in ("Q", "D", "EN"):
        for k, g in enumerate(lib.timings(pin)):
            where = f"pin({pin})/timing[{k}]"
            tt = g.attr("timing_type")
            out += [Damage(f"timing_type {where} {t}", (f"{where}/timing_type",), _attr(pin, k, "timing_type", t))
                    for t in TIMING_TYPES if t != tt]
            if g.attr("timing_sense") is not None:
                out += [Damage(f"timing_sense {where} {s}", (f"{where}/timing_sense",), _attr(pin, k, "timing_sense", s))
                        for s in SENSES if s != g.attr("timing_sense")]
            kind = {"setup_rising": "setup", "hold_rising": "hold"}.get(tt)
            for d in ("rise", "fall") if kind else ():
                points = sorted(int(p.rsplit("[", 1)[1][:-1]) for p in es if p.startswith(f"{where}/{d}_constraint["))
                for i in points:              # every point of the data-edge axis
                    path = f"{where}/{d}_constraint[{i}]"
                    out.append(Damage(f"min_for_max {path}", (path,), _min_for_max(path, f"{pin}_{d}_{kind}", i)))
    out += [Damage(f"leakage_mean_to_{f.__name__} cell/cell_leakage_power", ("cell/cell_leakage_power",), _leakage(f))
            for f in (min, max)]
    return out


# ---- the datasheet figures (figures.json) ----

def _json_set(doc, path, value):
    keys = [int(k) if k.isdigit() else k for k in re.findall(r"[^/\[\]]+", path)]
    node = doc
    for k in keys[:-1]:
        node = node[k]
    node[keys[-1]] = value


def _figure_kind(path):
    return "energy" if path.endswith("_j") or "_j/" in path or "_j[" in path or "/patterns/" in path else "exact"


def figure_damages(figures_path, numbers) -> list:
    """Every damage case of figures.json: x2, x0.5 on each number (numbers: {path: value} of the file);
    rise and fall cycle energies swapped."""
    out = []
    for path, v in numbers.items():
        if above(v, _figure_kind(path)):
            for f in FACTORS:
                out.append((f"x{f:g} {path}", f"figures/{path}", {path: v * f}))
        if "rise_cycle_energy_j" in path:
            other = path.replace("rise_", "fall_")
            if abs(v - numbers[other]) > MAGNITUDE["energy"]:
                out.append((f"swap {path}", f"figures/{path}", {path: numbers[other], other: v}))
    return out


def write_figures(src, dst, changes: dict) -> Path:
    doc = json.loads(Path(src).read_text())
    for path, v in changes.items():
        _json_set(doc, path, v)
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(json.dumps(doc, indent=1, sort_keys=True))
    return dst


# ---- just inside / just past each tolerance, on the committed file ----

INSIDE, PAST = 0.98, 1.02


def nudge(src, dst, path, ours, kind, fraction, side) -> Path:
    """The committed Liberty with one entry moved to ours +- fraction x its allowance."""
    from .compare import allowed
    e = Edit(src)
    e.entries[path].set(ours + side * fraction * allowed(ours, kind))
    return e.save(dst)


# ---- the early (min) view ----

def _put(path, value):
    def apply(e, meas):
        e.entries[path].set(value)
    return apply


def early_damages(src, late_src) -> list:
    """liberty_damages of the early view, and min for max reversed: each entry of the Q arc's four tables
    given the late (held) view's value, wherever the two differ by more than twice the entry's allowance."""
    from .compare import Q_TABLES, allowed
    late = libread.entries(libread.read(late_src))
    out = liberty_damages(src)
    for path, ent in libread.entries(libread.read(src)).items():
        if re.fullmatch(rf"pin\(Q\)/timing\[\d+\]/({'|'.join(Q_TABLES)})\[\d+\]", path) and \
                abs(late[path].value - ent.value) > 2 * allowed(ent.value, ent.kind):
            out.append(Damage(f"late_for_early {path}", (path,), _put(path, late[path].value)))
    return out
