"""A combinational cell's Liberty (libread) against our own measurements (comb_bench), entry by entry, and
its damaged copies.

Tolerances (TOL, relative or absolute, whichever is larger), set from the worst agreement between the two
benches on the Liberty that ivrclk/comb.py regenerated on 2026-12-17 at 14:02 UTC (internal nets settled,
output edge / 60 step; the 13:53 files agreed to within 1 aJ of these figures), the extracted netlists of
ivrclk_hold_1 and ivrclk_hold_2 at tt, ss and ff, ours by comb_bench's step rule, with about twice that as
margin:
  time     cell_rise/fall, transitions  0.2% or 0.2 ps   worst 0.103% (0.135 ps of a 131 ps transition),
                                                          0.40 ps (0.058%, a 680 ps one) the largest; ours
                                                          reads the slow-input transitions 0.05-0.1% longer;
                                                          delays within 0.021% (0.18 ps)
  energy   internal power               0.1% or 60 aJ    worst 27 aJ (0.32%, an 8.4 fJ fall at tt, 23 fF);
                                                          49 aJ (0.018%) on the 276 fJ entries; 4.5 aJ on
                                                          the smallest (-225 aJ, 2%)
  cap      pin capacitance              0.2% or 0.01 fF  worst 0.0036 fF (0.24%, ss)
  leakage  per state and the mean       0.1% or 0.01 pW  worst 6e-6 relative (the same .op)
  exact    thresholds, axes, voltages,  1e-5             printed with 6 or more digits
           temperature, process, area
Each absolute part is below half of the smallest entry the damage cases move (MAGNITUDE: 5 ps, 150 aJ,
0.05 fF, 1 pW; the smallest energy entry of these files is 218 aJ) and each relative part far below 50%,
so x2, x0.5 and x-1 fail; the swaps, a changed sense or type and min for max are checked case by case
(test_independent_comb: damaged_*, checker_*, tolerances_below_the_damages).  Our own step's share of
each allowance is below a quarter (test_bench_step).

Found on the way (ivrclk_hold_2 at ss, 18.6 ps, 1 fF, the same extracted netlist): a bench that starts
the ramp back once X is within 0.5% of VDD of its rail (1 ns after the ramp here) measures the fall
1.7 ps early and both halves' energies 1-3% low: X has settled but the long-channel stages inside have
not.  With a 2 ns wait or longer every figure is the same to 0.001 ps and 0.1 aJ; our bench waits
until X is within 0.02% of VDD (comb_bench.SETTLED).  At 300 fF the energy still owed at 0.02% is
about 0.1 fJ: a 2 or an 8 ns wait moves 85 aJ between the rise and the fall (0.03%).

Our figure of each entry, by the definitions comb_bench states:
  cell_rise / cell_fall, rise_ / fall_transition   the output rising / falling, at the table's (slew, load)
                     point; a timing group whose `when` (or none) admits several states of the other inputs
                     takes the worst (largest) of them
  rise_power / fall_power (internal_power of the output, related_pin, when)   POWER_CONVENTION, the mean over
                     the admitted states
  rise_power / fall_power (internal_power of an input, when)   a toggle that moves no output (comb_bench's
                     quiet toggles): the supply energy of the input's rise / fall, net of the DC current, at
                     the smallest load, over the slew axis; the mean over the admitted states
  capacitance, rise_ / fall_capacitance   the input's charge during its own ramp / VDD at PIN_CAP_POINT, the
                     mean over the arcs of that input (capacitance: the mean of rise and fall)
  leakage_power (when)   the mean over the input states where `when` holds (outputs from the function);
                     cell_leakage_power: the mean over every input state
  max_capacitance / min_capacitance   the largest / smallest load of the axis; max_transition: the largest slew
  thresholds 10/90 slew, 50 delay; voltages, temperature, process of the corner; area from the GDS

POWER_CONVENTION (the flop's, which the combinational Liberty header states too): an output edge's internal
energy is the VDD supply energy of the half of the toggle in which it happens, net of the DC (leakage)
current of the state that half ends in over its length, less C_L VDD^2 / 2 (STA adds C_L VDD^2 / 2 per edge).
So a rise books C_L VDD^2 / 2 more than it spends internally and a fall C_L VDD^2 / 2 less; the two sum to
the cycle's supply energy less C_L VDD^2.
"""
import re
from pathlib import Path

from ivrclk import spec

from . import libread
from .compare import Finding, failures, tolerance_kind
from . import damage
from .damage import FACTORS, Damage, _attr, _scale, _swap

# (relative, absolute) allowance per tolerance kind (compare.tolerance_kind): see the module docstring
TOL = {"time": (2e-3, 0.2e-12), "constraint": (0.0, 1.5e-12), "energy": (1e-3, 60e-18),
       "cap": (2e-3, 0.01e-15), "leakage": (1e-3, 0.01e-12), "exact": (1e-5, 0.0)}
# x2, x0.5 and x-1 apply to the entries above these (damage.MAGNITUDE, but for energies: an internal energy
# within 150 aJ of zero is within about twice the benches' disagreement, 28 aJ at worst)
MAGNITUDE = dict(damage.MAGNITUDE, energy=150e-18)


def above(value: float, kind: str) -> bool:
    return abs(value) > MAGNITUDE.get(kind, 0.0)
# damages that change what an entry is, not a number: checked on a written copy (check_structure)
STRUCTURAL = ("timing_type", "timing_sense")
EDGE_INSIDE, EDGE_PAST = 0.98, 1.02      # x the allowance, for the tolerance-edge cases


def allowed(ours: float, kind: str) -> float:
    rel, abs_ = TOL[tolerance_kind(kind)]
    return max(rel * abs(ours), abs_)


def within(lib: float, ours: float, kind: str) -> bool:
    return abs(lib - ours) <= allowed(ours, kind)

# (slew index, load index) of the pin-capacitance figure: the fastest ramp of the axis, the lightest load
# (the output barely moves during a fast ramp: the least Miller charge)
PIN_CAP_POINT = (0, 0)
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TIMING_TYPE = "combinational"
OTHER_TIMING_TYPES = ("combinational_rise", "combinational_fall", "rising_edge", "falling_edge")
SENSES = ("positive_unate", "negative_unate", "non_unate", None)


def internal_energy(edge: dict, load: float, vdd: float) -> float:
    """POWER_CONVENTION for one output edge of comb_bench."""
    return edge["e_vdd_net"] - load * vdd ** 2 / 2


def quiet_for(meas, pin: str, when) -> list:
    """Our quiet toggles of an input whose other-input state satisfies `when` (none: all)."""
    out = []
    for q in meas.get("quiet", []):
        if q["related"] != pin:
            continue
        try:
            if libread.when_true(when, dict(q["state"], **{pin: 0})) or libread.when_true(when, dict(q["state"], **{pin: 1})):
                out.append(q)
        except KeyError:
            pass
    return out


def measured_sense(meas, related: str, output: str, when=None) -> str:
    """timing_sense as our transients saw it: the output's direction after each input edge, every point of
    every arc the group's `when` admits (a select pin is positive in one state and negative in another)."""
    same = set()
    for a in arcs_for(meas, related, output, when):
        for p in a["points"]:
            same |= {p["out_rise"]["input"] == "rise", p["out_fall"]["input"] == "fall"}
    return {frozenset({True}): "positive_unate", frozenset({False}): "negative_unate"}.get(frozenset(same), "non_unate")


def arcs_for(meas, related: str, output: str, when) -> list:
    """Our arcs of (related, output) whose other-input state satisfies the group's `when` (none: all)."""
    out = []
    for a in meas["arcs"]:
        if a["related"] != related or a["output"] != output:
            continue
        s = dict(a["state"], **{related: 0})    # the related pin's own level does not matter to a `when`
        s1 = dict(a["state"], **{related: 1})
        try:
            ok = libread.when_true(when, s) or libread.when_true(when, s1)
        except KeyError:
            ok = False
        if ok:
            out.append(a)
    return out


def _axis_positions(meas, table) -> list:
    """[(slew index, load index)] of each value of a table, or None where its axes are not ours."""
    pos = {}
    for var, idx in zip(table.variables, table.indices):
        ours = meas["slews"] if var in ("input_net_transition", "input_transition_time") else \
            meas["loads"] if var == "total_output_net_capacitance" else None
        if ours is None:
            return None
        where = []
        for x in idx:
            k = next((i for i, y in enumerate(ours) if abs(x - y) <= 1e-5 * abs(y)), None)
            if k is None:
                return None
            where.append(k)
        pos[var] = where
    slews = pos.get("input_net_transition") or pos.get("input_transition_time") or [0]
    loads = pos.get("total_output_net_capacitance") or [0]
    first_is_slew = not table.variables or table.variables[0] != "total_output_net_capacitance"
    if first_is_slew:
        return [(s, l) for s in slews for l in loads]
    return [(s, l) for l in loads for s in slews]


def _table_figure(meas, arcs, table_kind, si, li, vdd):
    if not arcs:
        return None
    vals = []
    for a in arcs:
        p = a["points"][si * len(meas["loads"]) + li]
        d = "rise" if table_kind.startswith(("cell_rise", "rise")) else "fall"
        e = p[f"out_{d}"]
        if table_kind in TIMING_TABLES:
            vals.append(e["delay"] if table_kind.startswith("cell") else e["transition"])
        else:
            vals.append(internal_energy(e, p["load"], vdd))
    return max(vals) if table_kind in TIMING_TABLES else sum(vals) / len(vals)


def groups(lib) -> dict:
    """{path prefix as libread names it: (pin name, group node, table kinds)} of every timing and
    internal_power group."""
    out = {}
    for pin in lib.cell.sub("pin"):
        where = f"pin({pin.args})"
        k = 0
        for g in pin.groups:
            if g.kind == "timing":
                out[f"{where}/timing[{k}]"] = (pin.args, g)
                k += 1
            elif g.kind == "internal_power":
                out[libread.group_path(g, where)] = (pin.args, g)
    return out


def pin_caps(meas, pin):
    arcs = [a for a in meas["arcs"] if a["related"] == pin]
    if not arcs:
        return None
    si, li = PIN_CAP_POINT
    pts = [a["points"][si * len(meas["loads"]) + li] for a in arcs]
    if not all(p.get("ramp_resolved") for p in pts):
        raise ValueError(f"pin {pin}: the bench did not resolve the input ramp at PIN_CAP_POINT {PIN_CAP_POINT}")
    vdd = meas["vdd"]
    rise = sum(p["pin_charge_rise"] for p in pts) / len(pts) / vdd
    fall = sum(p["pin_charge_fall"] for p in pts) / len(pts) / vdd
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}


def expected(lib, meas, area_um2=None) -> dict:
    """{path: (our value, kind)} for every number libread.entries finds that we have a figure for."""
    c = spec.corner(meas["corner"])
    vdd = meas["vdd"]
    leak = [(s["state"], s["power"]) for s in meas["leakage"]]
    by_group = groups(lib)
    tables = {}
    out = {}
    for path, ent in libread.entries(lib).items():
        name = path.rsplit("/", 1)[-1]
        m = re.search(r"\[(\d+)\]$", path)
        i = int(m.group(1)) if m else 0
        v = None
        if "threshold" in name:
            v = 50.0 if name.startswith(("input", "output")) else 10.0 if "lower" in name else 90.0
        elif name in ("slew_derate_from_library", "nom_process", "process"):
            v = 1.0
        elif name in ("nom_temperature", "temperature"):
            v = float(c["temp_c"])
        elif name in ("nom_voltage", "voltage", "voltage_map(VDD)"):
            v = vdd
        elif name == "voltage_map(VSS)":
            v = 0.0
        elif name.startswith("index_"):
            axis = meas["loads"] if ent.kind == "cap" else meas["slews"]
            v = axis[i] if i < len(axis) else None
        elif name == "area":
            v = area_um2
        elif path == "cell/cell_leakage_power":
            v = sum(p for _s, p in leak) / len(leak)
        elif path.startswith("cell/leakage_power("):
            when = path.split("(", 1)[1].rsplit(")", 1)[0]
            hits = [p for s, p in leak if libread.when_true(when, s)]
            v = sum(hits) / len(hits) if hits else None
        elif name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            pc = pin_caps(meas, re.match(r"pin\(([^)]+)\)", path).group(1))
            v = None if pc is None else pc[name]
        elif name == "max_capacitance":
            v = max(meas["loads"])
        elif name == "min_capacitance":
            v = min(meas["loads"])
        elif name == "max_transition":
            v = max(meas["slews"])
        else:
            m = re.match(r"(pin\([^)]+\)/(?:timing\[\d+\]|internal_power\([^)]*\)))/(\w+)\[(\d+)\]$", path)
            if m and m.group(1) in by_group:
                prefix, kind, i = m.group(1), m.group(2), int(m.group(3))
                pin, g = by_group[prefix]
                if (prefix, kind) not in tables:
                    t = (lib.timing_tables(g, [kind]) if kind in TIMING_TABLES else lib.power_tables(g)).get(kind)
                    tables[prefix, kind] = None if t is None else _axis_positions(meas, t)
                pos = tables[prefix, kind]
                rel = g.attr("related_pin")
                if pos is not None and i < len(pos) and rel:
                    v = _table_figure(meas, arcs_for(meas, rel, pin, g.attr("when")), kind, *pos[i], vdd)
                elif pos is not None and i < len(pos) and g.kind == "internal_power" and kind in POWER_TABLES:
                    qs = quiet_for(meas, pin, g.attr("when"))
                    si = pos[i][0]
                    d = "in_rise" if kind == "rise_power" else "in_fall"
                    v = sum(q["points"][si][d]["e_vdd_net"] for q in qs) / len(qs) if qs else None
        if v is not None:
            out[path] = (v, "index" if name.startswith("index_") else ent.kind)
    return out


def number_finding(path: str, value: float, ours: dict) -> Finding:
    """One number of the Liberty (its path and value, SI) against our figure (expected())."""
    if path not in ours:
        return Finding(path, False, value, None, "", "no figure of ours for this entry (what is it?)")
    v, kind = ours[path]
    return Finding(path, within(value, v, kind), value, v, f"within {allowed(v, kind):.3g} ({tolerance_kind(kind)})")


def check_numbers(lib, meas, area_um2=None) -> list:
    ours = expected(lib, meas, area_um2)
    return [number_finding(path, ent.value, ours) for path, ent in libread.entries(lib).items()]


def check_structure(lib, meas, cell) -> list:
    """What the entries are: directions, functions, every arc's type, sense and tables, power and leakage
    groups covering every state."""
    from .comb_bench import functions, inputs, outputs, states
    out = []
    fns = functions(cell)
    for p in inputs(cell) + outputs(cell):
        want = cell.pin(p)["direction"]
        try:
            got = lib.pin(p).attr("direction")
        except libread.LibertyReadError as e:
            out.append(Finding(f"pin({p})", False, None, want, note=str(e)))
            continue
        out.append(Finding(f"pin({p})/direction", got == want, got, want))
    all_states = states(cell)
    for o in outputs(cell):
        f = lib.pin(o).attr("function")
        wrong = [s for s in all_states if f is None or int(libread.when_true(f, s)) != s[o]]
        out.append(Finding(f"pin({o})/function", not wrong, f, fns[o],
                           note=f"differs in states {wrong[:4]}" if wrong else ""))
        related = sorted({a["related"] for a in meas["arcs"] if a["output"] == o})
        timings = lib.timings(o)
        for k, g in enumerate(timings):
            where = f"pin({o})/timing[{k}]"
            rel = g.attr("related_pin")
            out.append(Finding(f"{where}/related_pin", rel in related, rel, related))
            tt = g.attr("timing_type")
            out.append(Finding(f"{where}/timing_type", tt == TIMING_TYPE, tt, TIMING_TYPE))
            sense = measured_sense(meas, rel, o, g.attr("when")) if rel in related else None
            out.append(Finding(f"{where}/timing_sense", g.attr("timing_sense") == sense, g.attr("timing_sense"), sense,
                               "as our transients saw the output move"))
            have = lib.timing_tables(g, TIMING_TABLES)
            out.append(Finding(f"{where} tables", set(have) == set(TIMING_TABLES), sorted(have), sorted(TIMING_TABLES)))
            covered = arcs_for(meas, rel, o, g.attr("when")) if rel in related else []
            out.append(Finding(f"{where} states", bool(covered), g.attr("when"), "at least one state of ours"))
        for p in related:
            arcs_p = [a for a in meas["arcs"] if a["related"] == p and a["output"] == o]
            uncovered = [a["id"] for a in arcs_p if not any(
                a in arcs_for(meas, p, o, g.attr("when")) for g in timings if g.attr("related_pin") == p)]
            out.append(Finding(f"pin({o}) timing from {p} covers every state", not uncovered, uncovered, "none uncovered"))
            powers = [g for g in lib.pin(o).sub("internal_power") if g.attr("related_pin") == p]
            uncovered = [a["id"] for a in arcs_p if not any(a in arcs_for(meas, p, o, g.attr("when")) for g in powers)]
            out.append(Finding(f"pin({o})/internal_power from {p} covers every state", bool(powers) and not uncovered,
                               uncovered, "none uncovered", "STA books no internal energy in an uncovered state"))
            for g in powers:
                have = lib.power_tables(g)
                out.append(Finding(f"pin({o})/internal_power({g.attr('when') or p}) tables",
                                   set(POWER_TABLES) <= set(have), sorted(have), list(POWER_TABLES)))
        out.append(Finding(f"pin({o})/max_capacitance present", lib.pin(o).attr("max_capacitance") is not None,
                           lib.pin(o).attr("max_capacitance"), "a number"))
    for p in inputs(cell):
        qs = [q for q in meas.get("quiet", []) if q["related"] == p]
        if qs:
            powers = lib.pin(p).sub("internal_power")
            uncovered = [q["id"] for q in qs if not any(q in quiet_for(meas, p, g.attr("when")) for g in powers)]
            out.append(Finding(f"pin({p})/internal_power covers every state in which it moves no output",
                               bool(powers) and not uncovered, uncovered, "none uncovered"))
        out.append(Finding(f"pin({p})/max_transition present", lib.pin(p).attr("max_transition") is not None,
                           lib.pin(p).attr("max_transition"), "a number"))
        out.append(Finding(f"pin({p})/capacitance present", lib.pin(p).attr("capacitance") is not None,
                           lib.pin(p).attr("capacitance"), "a number"))
    leaks = lib.cell.sub("leakage_power")
    missing = [s for s in all_states if not any(libread.when_true(g.attr("when"), s) for g in leaks if g.attr("when"))]
    out.append(Finding("cell/leakage_power covers every state", bool(leaks) and not missing, missing, "none uncovered"))
    for name in ("area", "cell_leakage_power"):
        out.append(Finding(f"cell/{name} present", lib.cell.attr(name) is not None, lib.cell.attr(name), "a number"))
    return out


def check_all(lib, meas, cell, area_um2=None) -> list:
    out = []
    for fn in (lambda: check_structure(lib, meas, cell), lambda: check_numbers(lib, meas, area_um2)):
        try:
            out += fn()
        except (libread.LibertyReadError, KeyError, ValueError, IndexError) as e:
            out.append(Finding("liberty read", False, None, None, "", f"{type(e).__name__}: {e}"))
    return out


# ---- damaged copies ----

RISE_FALL = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power"),
             ("rise_capacitance", "fall_capacitance"))


def _drop(pin, k, name):
    """Take an attribute out of the k-th timing group of a pin itself (damage.Edit.set_attr(None) drops the
    file's first line of that text, another group's when several carry it): the line is renamed
    removed_<name>, which no reader takes for it (liberty_parser writes its element list by position)."""
    def apply(e, meas):
        hits = [x.lib_dict for x in e.lib.timings(pin)[k].raw["E"]
                if x.lib_dict.get("T") is None and x.lib_dict.get("N", "").strip() == name]
        assert len(hits) == 1, (pin, k, name)
        hits[0]["N"] = hits[0]["N"].replace(name, f"removed_{name}")
    return apply


def _set_to(path, pick):
    def apply(e, meas):
        e.entries[path].set(pick(e, meas))
    return apply


def liberty_damages(src, cell, lib=None) -> list:
    """Every damage case of one combinational Liberty: x2, x0.5, x-1 of every entry above its magnitude;
    rise and fall swapped where they differ by more than the magnitude and the allowance; every other timing_type and timing_sense (and none); min for max: a table
    entry whose group admits several states set to the best state's figure, max_capacitance and
    max_transition set to the smallest point of their axis; cell_leakage_power set to the smallest or
    largest leakage_power of the file."""
    from .comb_bench import outputs
    lib = lib or libread.read(src)
    es = libread.entries(lib)
    out = []
    for path, ent in es.items():
        if above(ent.value, ent.kind):
            out += [Damage(f"x{f:g} {path}", (path,), _scale(path, f)) for f in FACTORS]
        for rise, fall in RISE_FALL:
            other = path.replace(rise, fall)
            # a swap that moves the entry by less than its allowance is bench noise, no damage
            if rise in path and other != path and other in es and abs(ent.value - es[other].value) > \
                    max(MAGNITUDE.get(ent.kind, 0.0), allowed(ent.value, ent.kind), allowed(es[other].value, ent.kind)):
                out.append(Damage(f"swap {path} {fall}", (path, other), _swap(path, other)))
    for o in outputs(cell):
        for k, g in enumerate(lib.timings(o)):
            where = f"pin({o})/timing[{k}]"
            out += [Damage(f"timing_type {where} {t}", (f"{where}/timing_type",), _attr(o, k, "timing_type", t))
                    for t in OTHER_TIMING_TYPES if t != g.attr("timing_type")]
            if g.attr("timing_sense") is not None:
                out += [Damage(f"timing_sense {where} {s}", (f"{where}/timing_sense",),
                               _attr(o, k, "timing_sense", s) if s else _drop(o, k, "timing_sense"))
                        for s in SENSES if s != g.attr("timing_sense")]
    for path, ent in es.items():
        m = re.match(r"pin\(([^)]+)\)/timing\[(\d+)\]/(cell_rise|cell_fall|rise_transition|fall_transition)\[(\d+)\]$", path)
        if m and meas_states(lib, m.group(1), int(m.group(2))) > 1:
            out.append(Damage(f"min_for_max {path}", (path,), _set_to(path, lambda e, meas, m=m: _best_state(e, meas, m))))
        if path.endswith(("/max_capacitance", "/max_transition")):
            axis = "loads" if path.endswith("capacitance") else "slews"
            out.append(Damage(f"min_for_max {path}", (path,), _set_to(path, lambda e, meas, axis=axis: min(meas[axis]))))
    leaks = [p for p in es if p.startswith("cell/leakage_power(")]
    if len(leaks) > 1:
        for pick in (min, max):
            out.append(Damage(f"leakage_mean_to_{pick.__name__} cell/cell_leakage_power", ("cell/cell_leakage_power",),
                              _set_to("cell/cell_leakage_power", lambda e, meas, pick=pick: pick(
                                  e.entries[p].value for p in leaks))))
    return out


def meas_states(lib, pin, k) -> int:
    """How many states of the other inputs a timing group admits (its `when`, or none: all of them)."""
    g = lib.timings(pin)[k]
    rel = g.attr("related_pin")
    others = [p for p in _cell_inputs(lib) if p != rel]
    n = 0
    for levels in range(2 ** len(others)):
        s = {p: (levels >> j) & 1 for j, p in enumerate(others)}
        try:
            n += libread.when_true(g.attr("when"), dict(s, **{rel: 0}))
        except KeyError:
            pass
    return n


def _cell_inputs(lib) -> list:
    return [p.args for p in lib.cell.sub("pin") if p.attr("direction") == "input"]


def _best_state(e, meas, m):
    """The smallest figure over the states a timing group admits (its own figure is the largest)."""
    pin, k, kind, i = m.group(1), int(m.group(2)), m.group(3), int(m.group(4))
    g = e.lib.timings(pin)[k]
    t = e.lib.timing_tables(g, [kind])[kind]
    si, li = _axis_positions(meas, t)[i]
    vals = []
    for a in arcs_for(meas, g.attr("related_pin"), pin, g.attr("when")):
        p = a["points"][si * len(meas["loads"]) + li]
        edge = p["out_rise" if kind in ("cell_rise", "rise_transition") else "out_fall"]
        vals.append(edge["delay"] if kind.startswith("cell") else edge["transition"])
    return min(vals)


# ---- checking the damage cases and tolerance edges of one file, the file read once ----

class _Number:
    """One number of the Liberty as a damage's apply() sees it (libread.Entry's value and set), in memory;
    set() rounds as Entry.set writes it (9 digits in the file's unit)."""

    def __init__(self, value: float, scale: float):
        self.value, self.scale = value, scale

    def set(self, si: float):
        self.value = float(f"{si / self.scale:.9g}") * self.scale


class _Numbers:
    """What a numeric damage's apply(e, meas) needs of damage.Edit: the Liberty as read (e.lib, not
    changed) and its numbers (e.entries), fresh per damage."""

    def __init__(self, lib, es):
        self.lib = lib
        self.entries = {p: _Number(e.value, e.scale) for p, e in es.items()}


def damage_misses(src, cell, meas, area_um2, work_dir) -> tuple:
    """(number of damage cases of the file, [each case the checker did not catch, by name, with its
    findings]).  A numeric damage (x2, x0.5, x-1, swap, min for max, leakage mean) is applied to the
    numbers as read and each entry it names is checked by number_finding, as check_numbers checks the
    file (the damaged value is what a written copy would read back); a structural one (timing_type,
    timing_sense) is written to a copy under work_dir and the copy read and checked whole (check_all)."""
    lib = libread.read(src)
    es = libread.entries(lib)
    ours = expected(lib, meas, area_um2)
    cases = liberty_damages(src, cell, lib)
    missed = []
    for k, dmg in enumerate(cases):
        if dmg.name.split()[0] in STRUCTURAL:
            copy = libread.read(dmg.write(src, Path(work_dir) / f"structural_{k}.lib", meas))
            hit = [f for f in check_all(copy, meas, cell, area_um2) if f.entry in dmg.entries]
        else:
            numbers = _Numbers(lib, es)
            dmg.apply(numbers, meas)
            hit = [number_finding(p, numbers.entries[p].value, ours) for p in dmg.entries]
        if not any(not f.ok for f in hit):
            missed.append(f"{dmg.name}: {[str(f) for f in hit]}")
    return len(cases), missed


def edge_entries(es: dict, ours: dict) -> list:
    """One entry per tolerance kind (as expected() checks it) and governing part (relative or absolute),
    axis values left out (a nudged axis moves its table's positions, not only its own finding)."""
    seen, out = set(), []
    for path, ent in es.items():
        if path not in ours or ours[path][1] == "index":
            continue
        kind = tolerance_kind(ours[path][1])
        rel, abs_ = TOL[kind]
        part = "rel" if rel * abs(ent.value) > abs_ else "abs"
        if (kind, part) not in seen and (ent.value != 0 if part == "rel" else abs_ > 0):
            seen.add((kind, part))
            out.append(path)
    return out


def edge_problems(src, cell, meas, area_um2, work_dir) -> list:
    """Each edge entry moved to our figure +- EDGE_INSIDE and +- EDGE_PAST x its allowance must pass and
    fail (on its figure, not for want of one): one written copy per side and fraction, carrying every
    edge entry's move (each finding is its own entry's), read back (the file's digits must resolve the
    edge) and checked whole."""
    from .damage import Edit
    lib = libread.read(src)
    ours = expected(lib, meas, area_um2)
    paths = edge_entries(libread.entries(lib), ours)
    out = []
    for side in (+1, -1):
        for fraction, ok in ((EDGE_INSIDE, True), (EDGE_PAST, False)):
            e = Edit(src)
            for path in paths:
                v, kind = ours[path]
                e.entries[path].set(v + side * fraction * allowed(v, kind))
            dst = e.save(Path(work_dir) / f"edge_{'+' if side > 0 else '-'}{fraction}.lib")
            found = {f.entry: f for f in check_all(libread.read(dst), meas, cell, area_um2)}
            for path in paths:
                f = found.get(path)
                if f is None or f.ok != ok or f.measured is None:
                    out.append(f"{path} at {fraction} x the allowance ({side:+d}): {f}")
    return out
