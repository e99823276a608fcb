"""Damaged copies of a Liberty file, written under build/ by editing liberty_parser's tree (the rest of the
file is kept byte for byte).  Each damage names the check that must catch it."""
from pathlib import Path

import numpy as np

from . import libread


class Edit:
    """Open a Liberty file for editing; `save(path)` writes the edited copy."""

    def __init__(self, src):
        self.src = Path(src)
        self.lp, self.root = libread.parser_tree(self.src)
        self.lib = libread.read(self.src)
        # re-point the reader's nodes at this parser tree so tables and attributes edit this copy
        self.lib.root = self.root.sub("library")[0]
        self.lib.cell = self.lib.root.sub("cell")[0]

    def save(self, dst) -> Path:
        dst = Path(dst)
        dst.parent.mkdir(parents=True, exist_ok=True)
        self.lp.write_liberty(str(dst))
        libread.read(dst)  # the copy must still parse
        return dst

    # ---- primitives ----
    def set_attr(self, node, name, value):
        if name in node.attrs:
            node.attrs[name][1]["V"] = f" {value}"
            node.attrs[name] = (str(value).strip('"'), node.attrs[name][1])
        else:
            from liberty_parser import LP
            LP(node.raw).add_simple(name, str(value))
            node.attrs[name] = (str(value).strip('"'), None)

    def set_table(self, table: libread.Table, values_si):
        v = np.asarray(values_si, dtype=float) / table.scale
        rows = v.reshape(1, -1) if v.ndim == 1 else v
        table.node.raw["N"] = ", ".join('"' + ", ".join(f"{x:.6g}" for x in r) + '"' for r in rows)
        table.values = np.asarray(values_si, dtype=float).reshape(table.values.shape)

    def q_tables(self):
        g = [t for t in self.lib.timings("Q") if t.attr("related_pin") == "CLK"][0]
        return g, self.lib.timing_tables(g, ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])

    def constraint_table(self, pin, ttype, kind):
        g = [t for t in self.lib.timings(pin) if t.attr("timing_type") == ttype][0]
        return self.lib.timing_tables(g, [kind])[kind]

    def shift_to(self, table, target, **coords):
        """Shift a whole table so that its value at coords becomes target (keeps its shape)."""
        now = table.at(**coords)
        self.set_table(table, table.values + (target - now))


# ---- the four named damages ----

def delay_halved(src, dst, meas=None):
    e = Edit(src)
    _, t = e.q_tables()
    for k in ("cell_rise", "cell_fall"):
        e.set_table(t[k], t[k].values * 0.5)
    return e.save(dst)


def rise_fall_swapped(src, dst, meas=None):
    e = Edit(src)
    _, t = e.q_tables()
    r, f = t["cell_rise"], t["cell_fall"]
    r.node.raw["N"], f.node.raw["N"] = f.node.raw["N"], r.node.raw["N"]
    return e.save(dst)


FLIP = {"non_unate": "positive_unate", "positive_unate": "negative_unate", "negative_unate": "positive_unate"}


def sense_flipped(src, dst, meas=None):
    e = Edit(src)
    g, _ = e.q_tables()
    e.set_attr(g, "timing_sense", FLIP[g.attr("timing_sense") or "non_unate"])
    return e.save(dst)


def setup_hold_swapped(src, dst, meas=None):
    e = Edit(src)
    for pin in ("D", "EN"):
        for g in e.lib.timings(pin):
            tt = g.attr("timing_type")
            if tt in ("setup_rising", "hold_rising"):
                e.set_attr(g, "timing_type", "hold_rising" if tt == "setup_rising" else "setup_rising")
    return e.save(dst)


def setup_capture_only(src, dst, meas):
    """Min taken for max: D's setup (rise) reported by the capture-only criterion, the smaller of two."""
    e = Edit(src)
    t = e.constraint_table("D", "setup_rising", "rise_constraint")
    edge = meas["sine_edge_10_90"]
    e.shift_to(t, meas["constraints"]["arcs"]["D_rise_setup"]["capture_only"],
               related_pin_transition=edge, constrained_pin_transition=edge)
    return e.save(dst)


def delay_flat_in_load(src, dst, meas=None):
    """Min taken for max along the load axis: cell_rise reversed, so it falls as the load grows."""
    e = Edit(src)
    _, t = e.q_tables()
    tab = t["cell_rise"]
    axis = tab.variables.index("total_output_net_capacitance")
    e.set_table(tab, np.flip(tab.values, axis=axis if tab.values.ndim > 1 else 0))
    return e.save(dst)


DAMAGES = {
    "delay_halved": (delay_halved, "Q cell_"),
    "rise_fall_swapped": (rise_fall_swapped, "Q cell_rise/cell_fall labels"),
    "sense_flipped": (sense_flipped, "timing_sense"),
    "setup_hold_swapped": (setup_hold_swapped, "_rising "),
    "setup_capture_only": (setup_capture_only, "D setup_rising rise_constraint"),
    "delay_flat_in_load": (delay_flat_in_load, "Q cell_rise increases with load"),
}


# ---- just inside / just past each numeric tolerance ----
# Each gate: how to move one entry of a copy to a target, and the finding that judges it.  `fraction` is
# where the entry lands in units of the allowance: 0.98 is just inside, 1.02 just past; `side` +1 or -1.

INSIDE, PAST = 0.98, 1.02


def _delay_gate(kind):
    def build(src, dst, meas, fraction, side):
        from .compare import DELAY_ABS, DELAY_REL, allowed
        e = Edit(src)
        _, t = e.q_tables()
        row = meas["delay"]["rows"][0]
        m = row[kind]
        target = m + side * fraction * allowed(m, DELAY_REL, DELAY_ABS)
        e.shift_to(t[kind], target, input_net_transition=meas["sine_edge_10_90"],
                   total_output_net_capacitance=row["load"])
        return e.save(dst), f"Q {kind} at {row['load'] * 1e15:.3g} fF"
    return build


def _constraint_gate(pin, direction, ttype, kind):
    def build(src, dst, meas, fraction, side):
        from .compare import CONSTRAINT_ABS, CONSTRAINT_REL, allowed
        e = Edit(src)
        t = e.constraint_table(pin, ttype, f"{direction}_constraint")
        m = meas["constraints"]["arcs"][f"{pin}_{direction}_{kind}"]["value"]
        target = m + side * fraction * allowed(m, CONSTRAINT_REL, CONSTRAINT_ABS)
        edge = meas["sine_edge_10_90"]
        e.shift_to(t, target, related_pin_transition=edge, constrained_pin_transition=edge)
        return e.save(dst), f"{pin} {ttype} {direction}_constraint"
    return build


def _cap_gate(pin):
    def build(src, dst, meas, fraction, side):
        from .compare import CAP_RANGE
        e = Edit(src)
        vals = [m["C"] for m in meas["energy"]["pin_cap"][pin]]
        lo, hi = min(vals) / CAP_RANGE, max(vals) * CAP_RANGE
        mid = 0.5 * (lo + hi)
        target = mid + side * fraction * (hi - lo) / 2
        e.set_attr(e.lib.pin(pin), "capacitance", f"{target / e.lib.units['cap']:.6g}")
        return e.save(dst), f"{pin} capacitance"
    return build


def _leak_gate():
    def build(src, dst, meas, fraction, side):
        from .compare import LEAK_REL
        e = Edit(src)
        g = e.lib.cell.sub("leakage_power")[0]
        when = g.attr("when")
        match = [s["power"] for s in meas["leakage"]["states"]
                 if libread.when_true(when, libread.state_names(s))]
        m = sum(match) / len(match)
        target = m * (1 + side * fraction * LEAK_REL)
        e.set_attr(g, "value", f"{target / e.lib.units['leakage']:.8g}")
        return e.save(dst), f"leakage_power when {when}"
    return build


def _energy_gate():
    """Move the clock's internal energy (rise_power of the group that applies with EN low) so that the
    idle cycle at Q=0 lands at the target."""
    def build(src, dst, meas, fraction, side):
        from .compare import ENERGY_ABS, ENERGY_REL, allowed, scenario_energies
        e = Edit(src)
        lib_idle, m = scenario_energies(e.lib, meas, 0)["idle_q0"]
        state = libread.state_names({"EN": 0, "D": 0, "Q": 0, "CLK": 0})
        for g in e.lib.pin("CLK").sub("internal_power"):
            if libread.when_true(g.attr("when"), state):
                tab = e.lib.power_tables(g).get("rise_power") or e.lib.power_tables(g).get("power")
                target = m + side * fraction * allowed(m, ENERGY_REL, ENERGY_ABS)
                e.set_table(tab, tab.values + (target - lib_idle))
                break
        return e.save(dst), "energy idle_q0 at"
    return build


def _cell_leak_gate():
    def build(src, dst, meas, fraction, side):
        from .compare import LEAK_RANGE
        e = Edit(src)
        powers = [s["power"] for s in meas["leakage"]["states"]]
        lo, hi = (1 - LEAK_RANGE) * min(powers), (1 + LEAK_RANGE) * max(powers)
        mid = 0.5 * (lo + hi)
        target = mid + side * fraction * (hi - lo) / 2
        e.set_attr(e.lib.cell, "cell_leakage_power", f"{target / e.lib.units['leakage']:.8g}")
        return e.save(dst), "cell_leakage_power"
    return build


def _sine_index_gate():
    """Move the clock-transition index of the Q tables off the sine's 10-90% edge."""
    def build(src, dst, meas, fraction, side):
        from .compare import SINE_INDEX_REL
        e = Edit(src)
        g, t = e.q_tables()
        target = meas["sine_edge_10_90"] * (1 + side * fraction * SINE_INDEX_REL)
        for tab in t.values():
            table_group = [x for x in g.groups if x.complex("values") is tab.node][0]
            idx = table_group.complex("index_1")
            if idx is None:
                raise ValueError(f"{src}: table {tab.kind} has its index in the template; gate needs it inline")
            idx.raw["N"] = f'"{target / e.lib.units["time"]:.9g}"'
        return e.save(dst), "CLK transition index = sine 10-90 edge"
    return build


GATES = {
    "delay": _delay_gate("cell_rise"),
    "transition": _delay_gate("fall_transition"),
    "setup": _constraint_gate("D", "rise", "setup_rising", "setup"),
    "hold": _constraint_gate("EN", "rise", "hold_rising", "hold"),
    "capacitance": _cap_gate("D"),
    "leakage": _leak_gate(),
    "energy": _energy_gate(),
    "cell_leakage": _cell_leak_gate(),
    "sine_index": _sine_index_gate(),
}
