"""Compare a Liberty file (libread) and the datasheet figures (views/doc/<cell>.figures.json) with our own
measurements (measure.py), entry by entry: every number of the file against our figure by the definition
the Liberty header states (timing.py, constraints.py, leakage.py), and every attribute that says what an
entry is (timing_type, timing_sense, related_pin, next_state ...) against what our benches saw.

Tolerances (relative, absolute), set from the worst agreement between the two benches on the committed
views (extracted netlist, tt, ss and ff), with at least twice that as headroom:
  time        clk->Q, Q transition        0.02% or 0.2 ps   worst 0.075 ps, 0.017% (both at a 5 ps step)
  constraint  setup, hold                 1.5 ps            worst 0.67 ps when both ran trapezoidal at
                                                            20 ps (the characterizer bisects to 1 ps, we to
                                                            0.5 ps); now ours Gear 4 ps, its trapezoidal 5 ps
  energy      internal power, the         0.1% or 0.2 aJ    worst 0.086 aJ (a gated D pulse's 2 aJ excess,
              energies of figures.json                      figures.json), 0.007% on the large ones
                                                            (5 ps and reltol 1e-4 in both)
  cap         pin capacitance             0.2% or 0.01 fF   worst 0.0034 fF, 0.034%
  leakage     per state and the mean      0.1% or 0.01 pW   worst 0.013%
  exact       thresholds, axes, voltages, 1e-5              printed with 6 digits (worst 2.6e-6)
              temperature, process, area
Each absolute part is below half of the smallest entry the damage tests move (5 ps, 0.5 aJ, 0.05 fF,
1 pW) and each relative part far below 50%, so x2 and x0.5 fail; the rise/fall swaps, min-for-max and
mean-for-min/max cases move an entry by more than its allowance too (tests/test_independent.py).
"""
import re
from dataclasses import dataclass

from ivrclk import spec

from . import libread

TOL = {"time": (2e-4, 0.2e-12), "constraint": (0.0, 1.5e-12), "energy": (1e-3, 0.2e-18),
       "cap": (2e-3, 0.01e-15), "leakage": (1e-3, 0.01e-12), "exact": (1e-5, 0.0)}
EXACT_KINDS = ("threshold", "voltage", "temperature", "area", "other", "index")
STATES = [(en, d, q) for en in (0, 1) for d in (0, 1) for q in (0, 1)]


@dataclass
class Finding:
    entry: str
    ok: bool
    lib: object = None
    measured: object = None
    limit: str = ""
    note: str = ""

    def __str__(self):
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.entry}: liberty {_fmt(self.lib)} vs ours {_fmt(self.measured)}"
                + (f" ({self.limit})" if self.limit else "") + (f" - {self.note}" if self.note else ""))


def _fmt(x):
    if isinstance(x, float):
        return f"{x:.6g}"
    if isinstance(x, (list, tuple)):
        return "[" + ", ".join(_fmt(v) for v in x) + "]"
    return str(x)


def tolerance_kind(kind: str) -> str:
    return "exact" if kind in EXACT_KINDS else kind


def allowed(ours: float, kind: str) -> float:
    rel, abs_ = TOL[tolerance_kind(kind)]
    return max(rel * abs(ours), abs_)


def within(lib: float, ours: float, kind: str) -> bool:
    return abs(lib - ours) <= allowed(ours, kind)


def failures(findings) -> list:
    return [f for f in findings if not f.ok]


# ---- our figures by the header's definitions ----

def our_power(meas) -> dict:
    """Per-state internal energies (J) as the header defines them, from our no-change, pulse and toggle
    benches: CLK (en, d, q), D (en, q), EN (d, q), Q rise/fall per load; and the raw figures behind them."""
    e, vdd = meas["energy"], meas["vdd"]
    cycle = {(int(k[0]), int(k[1])): s["fall_half"] + s["rise_half"] for k, s in e["steady"].items()}
    nochange = (cycle[0, 0] + cycle[0, 1]) / 2
    clk = {(en, d, q): (cycle[en, q] if en or d == q else nochange) / 2 for en, d, q in STATES}
    pulses = {}    # (pin, state key) -> (excess, clock shift): the pulse less two no-change cycles
    for en in (0, 1):
        for q in (0, 1):
            ex = e["pulse"][f"PD{en}{q}"] - 2 * cycle[en, q]
            pulses["D", (en, q)] = (ex, clk[en, 1 - q, q] - clk[en, q, q])
    for q in (0, 1):
        ex = e["pulse"][f"PE0{q}"] - 2 * cycle[0, q]            # from low, D = Q
        pulses["EN", (q, q)] = (ex, clk[1, q, q] - clk[0, q, q])
        ex = e["pulse"][f"PE1{q}"] - 2 * cycle[1, q]            # from high, D != Q
        pulses["EN", (1 - q, q)] = (ex, clk[0, 1 - q, q] - clk[1, 1 - q, q])
    pin = {k: (ex - shift) / 2 for k, (ex, shift) in pulses.items()}
    q_arc = {"rise": [], "fall": []}
    for d, d_entry in (("rise", pin["D", (0, 0)]), ("fall", pin["D", (0, 1)])):
        for load, cyc in zip(e["loads"], e["toggle"][d]):
            q_arc[d].append(cyc - nochange - d_entry - load * vdd ** 2 / 2)
    source = sum(e["steady"][f"0{q}"]["clk_source"] for q in (0, 1)) / 2
    return {"clk": clk, "pin": pin, "pulses": pulses, "q": q_arc, "nochange": nochange, "clock_source": source}


def our_caps(meas) -> dict:
    e, vdd = meas["energy"], meas["vdd"]
    clk = {d: sum(e["steady"][f"0{q}"][f"clk_charge_{d}"] for q in (0, 1)) / 2 / vdd for d in ("rise", "fall")}
    return {"CLK": clk, **e["pin_cap"]}


def _mean_over(when, values, names):
    """Mean of values[state] over the states (tuples of 0/1 over names) in which 'when' holds."""
    hits = [v for s, v in values.items() if libread.when_true(when, libread.state_names(dict(zip(names, s))))]
    return sum(hits) / len(hits) if hits else None


def pin_state_energy(pin, power):
    """{(EN, D, Q): energy of one transition of pin} (the pin's own level does not matter)."""
    if pin == "CLK":
        return dict(power["clk"])
    if pin == "D":
        return {(en, d, q): power["pin"]["D", (en, q)] for en, d, q in STATES}
    return {(en, d, q): power["pin"]["EN", (d, q)] for en, d, q in STATES}


def measured_behaviour(meas) -> dict:
    """The Q arc's timing_type and timing_sense as our benches saw them."""
    T = meas["period"]
    moves = meas["energy"]["function"]["q_moves_after_rising"]
    edge = ("rising_edge" if moves and all(m["phase"] < T / 4 for m in moves) else
            "falling_edge" if moves and all(T / 2 <= m["phase"] < 3 * T / 4 for m in moves) else "unclear")
    dirs = {m["dir"] for m in moves}
    sense = "non_unate" if dirs == {"rise", "fall"} else "positive_unate" if dirs == {"rise"} else "negative_unate"
    return {"edge": edge, "sense": sense}


CONSTRAINT_TYPES = {"setup_rising": "setup", "hold_rising": "hold"}


def arcs_at(meas, i: int) -> dict:
    """Our constraint arcs at point i of the tables' data-edge axis (the sine's edge: the main search)."""
    by_edge = meas.get("constraints_by_edge") or [None]
    if i >= len(by_edge):
        return {}
    return (by_edge[i] or meas["constraints"])["arcs"]


def expected(lib, meas, area_um2=None) -> dict:
    """{path: (our value, kind)} for every number libread.entries finds in lib that we have a figure for."""
    c = spec.corner(meas["corner"])
    vdd, loads, edge = meas["vdd"], meas["energy"]["loads"], meas["sine_edge_10_90"]
    power, caps = our_power(meas), our_caps(meas)
    leak = {(s["CLK"], s["EN"], s["D"], s["Q"]): s["power"] for s in meas["leakage"]["states"]}
    rows = meas["delay"]["rows"]
    out = {}
    for path, ent in libread.entries(lib).items():
        name = path.rsplit("/", 1)[-1]
        m = re.search(r"\[(\d+)\]$", path)
        i = int(m.group(1)) if m else 0
        if "threshold" in name:
            v = 50.0 if name.startswith(("input", "output")) else 10.0 if "lower" in name else 90.0
        elif name in ("slew_derate_from_library", "nom_process", "process"):
            v = 1.0      # our slews are the 10-90 times the index states; one process per corner's models
        elif name in ("nom_temperature", "temperature"):
            v = float(c["temp_c"])
        elif name in ("nom_voltage", "voltage", "voltage_map(VDD)"):
            v = vdd
        elif name == "voltage_map(VSS)":
            v = 0.0
        elif name.startswith("index_"):
            v = loads[i] if ent.kind == "cap" else edge
            if "constraint" in path and name.startswith("index_2"):   # the data-edge axis we measured at
                edges = meas.get("constraint_edges") or [edge]
                v = edges[i] if i < len(edges) else None
        elif name == "area":
            v = area_um2
        elif path == "cell/cell_leakage_power":
            v = sum(leak.values()) / len(leak)
        elif path.startswith("cell/leakage_power("):
            v = _mean_over(path.split("(", 1)[1].rsplit(")", 1)[0], leak, ("CLK", "EN", "D", "Q"))
        elif name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            pin = re.match(r"pin\((\w+)\)", path).group(1)
            pc = caps.get(pin)
            v = None if pc is None else (pc["rise"] + pc["fall"]) / 2 if name == "capacitance" else pc[name.split("_")[0]]
        elif name == "max_capacitance":
            v = max(loads)
        elif name in ("min_period", "min_pulse_width_high", "min_pulse_width_low"):
            # the signed-off range's fastest sine, read from spec.yaml here; a sine's halves are equal
            fastest = 1.0 / max(float(f) for f in spec.spec()["operating_range"]["frequency_hz"])
            v = fastest if name == "min_period" else fastest / 2
        else:
            v = _table_figure(lib, path, i, power, meas, rows)
        if v is not None:
            out[path] = (v, "index" if name.startswith("index_") else ent.kind)
    return out


def _table_figure(lib, path, i, power, meas, rows):
    m = re.match(r"pin\((\w+)\)/(timing\[(\d+)\]|internal_power\(([^)]*)\))/(\w+)\[\d+\]$", path)
    if not m:
        return None
    pin, _, k, when, table = m.groups()
    if k is not None:
        g = lib.timings(pin)[int(k)]
        ttype, rel = g.attr("timing_type"), g.attr("related_pin")
        if rel != "CLK":
            return None
        if pin == "Q" and ttype == "rising_edge" and i < len(rows):
            return rows[i].get(table)
        if pin in ("D", "EN") and ttype in CONSTRAINT_TYPES:
            arc = arcs_at(meas, i).get(f"{pin}_{table.split('_')[0]}_{CONSTRAINT_TYPES[ttype]}")
            return None if arc is None else arc["value"]
        return None
    if pin == "Q":
        d = table.split("_")[0]
        return power["q"][d][i] if when == "CLK" and d in power["q"] and i < len(power["q"][d]) else None
    return _mean_over(when, pin_state_energy(pin, power), ("EN", "D", "Q"))


def check_numbers(lib, meas, area_um2=None) -> list:
    ours = expected(lib, meas, area_um2)
    out = []
    for path, ent in libread.entries(lib).items():
        if path not in ours:
            out.append(Finding(path, False, ent.value, None, "", "no figure of ours for this entry (what is it?)"))
            continue
        v, kind = ours[path]
        out.append(Finding(path, within(ent.value, v, kind), ent.value, v,
                           f"within {allowed(v, kind):.3g} ({tolerance_kind(kind)})"))
    return out


# ---- what the entries are ----

def check_structure(lib, meas) -> list:
    out = []
    seen = measured_behaviour(meas)
    ev = meas["energy"]["function"]["edge1"]
    out.append(Finding("measured Q arc type", seen["edge"] != "unclear", None, seen["edge"],
                       "every Q move within a quarter period after a rising CLK crossing"))
    ffs = lib.cell.sub("ff")
    ns = ffs[0].attr("next_state") if ffs else None
    wrong = [s for s in ev if ns is None or
             int(libread.when_true(ns, {"D": s["D"], "EN": s["EN"], "IQ": s["Q"], "IQN": 1 - s["Q"]})) != s["next"]]
    out.append(Finding("cell/ff/next_state", not wrong, ns, "what edge 1 did in our copies",
                       note=f"disagrees with {[s['copy'] for s in wrong]}" if wrong else ""))
    out.append(Finding("cell/ff/clocked_on", bool(ffs) and ffs[0].attr("clocked_on") == "CLK",
                       ffs[0].attr("clocked_on") if ffs else None, "CLK"))
    for pin, direction in (("CLK", "input"), ("EN", "input"), ("D", "input"), ("Q", "output")):
        out.append(Finding(f"pin({pin})/direction", lib.pin(pin).attr("direction") == direction,
                           lib.pin(pin).attr("direction"), direction))
    out.append(Finding("pin(CLK)/clock", (lib.pin("CLK").attr("clock") or "").lower() == "true",
                       lib.pin("CLK").attr("clock"), "true"))
    out.append(Finding("pin(Q)/function", lib.pin("Q").attr("function") in ("IQ",), lib.pin("Q").attr("function"), "IQ"))
    for pin in ("Q", "D", "EN"):
        groups = lib.timings(pin)
        want = [seen["edge"]] if pin == "Q" else sorted(CONSTRAINT_TYPES)
        types = sorted(g.attr("timing_type") or "" for g in groups)
        for k, g in enumerate(groups):
            where = f"pin({pin})/timing[{k}]"
            tt = g.attr("timing_type")
            out.append(Finding(f"{where}/timing_type", tt in want and types.count(tt) == 1, tt, want,
                               note="" if types == want else f"the pin's arcs are {types}"))
            out.append(Finding(f"{where}/related_pin", g.attr("related_pin") == "CLK", g.attr("related_pin"), "CLK"))
            if pin == "Q":
                ts = g.attr("timing_sense")
                out.append(Finding(f"{where}/timing_sense", ts == seen["sense"], ts, seen["sense"],
                                   "required: Q rises and falls after the same CLK edge"))
            tables = ("cell_rise", "cell_fall", "rise_transition", "fall_transition") if pin == "Q" else \
                ("rise_constraint", "fall_constraint")
            have = lib.timing_tables(g, tables)
            out.append(Finding(f"{where} tables", set(have) == set(tables), sorted(have), sorted(tables)))
        if not groups:
            out.append(Finding(f"pin({pin})/timing", False, None, want, "no timing group"))
    for pin in ("CLK", "Q", "D", "EN"):
        groups = lib.pin(pin).sub("internal_power")
        missing = [s for s in STATES if not any(libread.when_true(g.attr("when"), libread.state_names(
            {"EN": s[0], "D": s[1], "Q": s[2], "CLK": 0})) for g in groups)]
        out.append(Finding(f"pin({pin})/internal_power covers every state", bool(groups) and not missing, missing,
                           "none uncovered", "STA books no internal energy in an uncovered state"))
    for g in lib.pin("Q").sub("internal_power"):
        out.append(Finding("pin(Q)/internal_power related_pin", g.attr("related_pin") == "CLK",
                           g.attr("related_pin"), "CLK"))
    for name in ("area", "cell_leakage_power"):
        out.append(Finding(f"cell/{name} present", lib.cell.attr(name) is not None, lib.cell.attr(name), "a number"))
    return out


def check_all(lib, meas, area_um2=None) -> list:
    out = []
    for fn in (check_structure, lambda l, m: check_numbers(l, m, area_um2)):
        try:
            out += fn(lib, meas)
        except (libread.LibertyReadError, KeyError, ValueError, IndexError) as e:
            out.append(Finding("liberty read", False, None, None, "", f"{type(e).__name__}: {e}"))
    return out


# ---- the early (min) view: the late view but for its name and the Q arc's four tables ----

Q_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def early_measurement(meas, toggling) -> dict:
    """meas with the clk->Q rows the early view's header defines: per load, each of the four the smallest of
    every history benched, the toggling one (toggling.py) and the held one (our late-view rows)."""
    held, fast = meas["delay"]["rows"], toggling["rows"]
    if [r["load"] for r in held] != [r["load"] for r in fast]:
        raise ValueError(f"toggling loads {[r['load'] for r in fast]} are not the held ones {[r['load'] for r in held]}")
    rows = [dict(h, **{t: min(h[t], f[t]) for t in Q_TABLES}) for h, f in zip(held, fast)]
    return dict(meas, delay=dict(meas["delay"], rows=rows))


def check_early(lib, meas, toggling, late_name, area_um2=None) -> list:
    """Every entry of an early view as check_all checks the late one, its Q tables against early_measurement;
    its library name is the late view's with _early (the two are read together)."""
    name = lib.root.args
    return check_all(lib, early_measurement(meas, toggling), area_um2) + [
        Finding("library name", name == f"{late_name}_early", name, f"{late_name}_early")]


# ---- the datasheet figures (views/doc/<cell>.figures.json) ----

def figure_values(figs: dict) -> dict:
    """{path: value} of every number in a figures.json (the characterizer's run count left out: a count
    of its own runs, no figure of the cell)."""
    out = {"frequency_hz": figs["frequency_hz"]}

    def walk(x, where):
        if isinstance(x, dict):
            for k, v in x.items():
                walk(v, f"{where}/{k}")
        elif isinstance(x, list):
            for i, v in enumerate(x):
                walk(v, f"{where}[{i}]")
        elif isinstance(x, (int, float)) and not isinstance(x, bool) and not where.endswith("/runs"):
            out[where.lstrip("/")] = float(x)
    walk(figs["corners"], "corners")
    return out


def our_figures(meas_by_corner: dict) -> dict:
    """{path: (value, kind)} for figures.json, by the header's definitions."""
    out = {"frequency_hz": (spec.sine_frequency(), "exact")}
    for corner, m in meas_by_corner.items():
        p = f"corners/{corner}"
        power, e = our_power(m), m["energy"]
        out[f"{p}/vdd"] = (m["vdd"], "exact")
        out[f"{p}/clock_source_energy_j"] = (power["clock_source"], "energy")
        out[f"{p}/nochange_active_j"] = (power["nochange"], "energy")
        for i, load in enumerate(e["loads"]):
            out[f"{p}/loads_pf[{i}]"] = (load * 1e12, "exact")
            for d in ("rise", "fall"):
                out[f"{p}/{d}_cycle_energy_j[{i}]"] = (e["toggle"][d][i], "energy")
        for (pin, key), (ex, shift) in power["pulses"].items():
            when = _pin_when(pin, key)
            out[f"{p}/pin_pulse_excess_j/{pin}/{when}"] = (ex, "energy")
            out[f"{p}/pin_pulse_clock_shift_j/{pin}/{when}"] = (shift, "energy")
        for mode, fig in e.get("patterns", {}).items():
            out[f"{p}/patterns_load_pf"] = (e["load"] * 1e12, "exact")
            for k, v in fig.items():
                out[f"{p}/patterns/{mode}/{k}"] = (v, "energy")
    return out


def _pin_when(pin, key):
    a, q = key
    first = ("EN" if a else "!EN") if pin == "D" else ("D" if a else "!D")
    return f"{first}&{'Q' if q else '!Q'}"


def check_figures(figs: dict, meas_by_corner: dict) -> list:
    ours, theirs = our_figures(meas_by_corner), figure_values(figs)
    out = []
    for path in sorted(set(ours) | set(theirs)):
        if path not in theirs:
            out.append(Finding(f"figures/{path}", False, None, ours[path][0], "", "missing from figures.json"))
        elif path not in ours:
            out.append(Finding(f"figures/{path}", False, theirs[path], None, "", "no figure of ours for this entry"))
        else:
            v, kind = ours[path]
            out.append(Finding(f"figures/{path}", within(theirs[path], v, kind), theirs[path], v,
                               f"within {allowed(v, kind):.3g} ({tolerance_kind(kind)})"))
    kind = figs.get("netlist", {}).get("kind")
    out.append(Finding("figures/netlist/kind", kind == "extracted", kind, "extracted"))
    return out
