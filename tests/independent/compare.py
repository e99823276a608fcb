"""Compare a Liberty file (read by libread) with our own measurements (measure.py), entry type by entry type.

Every check returns Findings; a test fails on any finding that is not ok.  Tolerances, and why:

DELAY_REL / DELAY_ABS (clk->Q and Q transition): 10% or 5 ps, whichever is larger.  Both benches run the
  same netlist and models from the same stated history (Q held since a DC point), so time step (<1%) and
  threshold interpolation (<1 ps) are small; the allowance is for the history this flop's clk->Q depends on
  (a Q held a few cycles with the clock running is 3-14% faster than one held since the DC point) and for
  where the data arrives.  It catches a factor of 2; rise and fall swapped is decided by which labelling fits
  better (pairs_fit), not by the tolerance alone.
CONSTRAINT_ABS / CONSTRAINT_REL (setup, hold): 25 ps or 20%, whichever is larger.  Our search resolves to
  about 8 ps; the on-time criterion's reference (our clk->Q) moves the boundary by 10-20 ps between
  reasonable history choices.  A capture-only figure (the smaller criterion) differs from the on-time one by
  50-190 ps here and is named in the message when the Liberty matches it instead.
CAP_RANGE: a pin capacitance must lie within [min/1.2, max*1.2] of our per-condition values (data edges
  with EN low and high, rise and fall): the Liberty carries one number for a spread of conditions (D: 22%);
  20% beyond it is for the choice of charge window.  A factor of 2 falls outside.
LEAK_REL (leakage per 'when' state): 10% of the mean over our .op states that satisfy the 'when' (both are
  DC solutions of the same netlist).  cell_leakage_power: within [0.9*min, 1.1*max] over all 16 states.
ENERGY_REL / ENERGY_ABS (internal power, by cycle): 15% or 1 fJ, on energies per scenario cycle as STA adds
  them up (internal energies of the pins that switch in that cycle, under their 'when' states, plus
  C_L V^2/2 per output transition) against the supply energy of the same cycle in our bench.  Input-pin
  entries are checked on the excess of a pulse cycle over an idle one, so a factor of 2 in a small entry is
  not hidden under the clock's energy.  The split of C_L V^2 between rise and fall differs between
  conventions; each output edge is checked under the convention (stated or not) that fits both edges,
  and their sum, which all conventions share, is checked on its own.
"""
from dataclasses import dataclass

import numpy as np

from . import libread

DELAY_REL, DELAY_ABS = 0.10, 5e-12
CONSTRAINT_REL, CONSTRAINT_ABS = 0.20, 25e-12
CAP_RANGE = 1.20
LEAK_REL = 0.10
LEAK_RANGE = 0.10
ENERGY_REL, ENERGY_ABS = 0.15, 1e-15
SINE_INDEX_REL = 1e-3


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
                f" ({self.limit}){' - ' + self.note if self.note else ''}")


def _fmt(x):
    if isinstance(x, float):
        return f"{x:.4g}"
    if isinstance(x, (list, tuple)):
        return "[" + ", ".join(_fmt(v) for v in x) + "]"
    return str(x)


def allowed(measured, rel, abs_):
    return max(rel * abs(measured), abs_)


def within(lib, measured, rel, abs_):
    return abs(lib - measured) <= allowed(measured, rel, abs_)


def pairs_fit(lib_r, lib_f, m_r, m_f, rel, abs_):
    """Which labelling fits our (rise, fall) better: the Liberty's own, or rise and fall swapped?
    Returns (straight_ok, straight_error, swapped_error); straight_ok is False when the swapped labelling
    fits better by more than the absolute allowance (distinct rise/fall figures are needed to tell)."""
    def err(a, b):
        return abs(a - b) / allowed(b, rel, abs_)
    straight = err(lib_r, m_r) + err(lib_f, m_f)
    swapped = err(lib_r, m_f) + err(lib_f, m_r)
    return straight <= swapped + 1.0, straight, swapped


# ---- structure and types ----

def check_thresholds(lib) -> list:
    want = {"slew_lower_threshold_pct_rise": 10, "slew_upper_threshold_pct_rise": 90,
            "slew_lower_threshold_pct_fall": 10, "slew_upper_threshold_pct_fall": 90,
            "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
            "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50}
    out = []
    for k, v in want.items():
        got = lib.thresholds.get(k)
        out.append(Finding(f"threshold {k}", got is not None and abs(got - v) < 1e-6, got, v,
                           "our bench measures 10-90 slews and 50% delays"))
    return out


def q_arcs(lib):
    return [g for g in lib.timings("Q")]


def check_arc_types(lib, meas) -> list:
    """Arc types and senses against behaviour: Q moves only after CLK rising crossings (type probe),
    both up and down (non_unate); D and EN constrain relative to CLK rising."""
    out = []
    T = meas["period"]
    moves = meas["energy"]["type_probe"]["q_moves"]
    after_rise = [m["after_rising"] for m in moves]
    if moves and all(a < T / 4 for a in after_rise):
        edge = "rising_edge"
    elif moves and all(T / 2 <= a < 3 * T / 4 for a in after_rise):
        edge = "falling_edge"
    else:
        edge = "unclear"
    dirs = {m["dir"] for m in moves}
    sense = "non_unate" if dirs == {"rise", "fall"} else ("positive_unate" if dirs == {"rise"} else "negative_unate")
    out.append(Finding("measured Q arc type", edge != "unclear", None, edge,
                       "every Q move within a quarter period after a rising CLK crossing, data changing at falling crossings"))
    arcs = q_arcs(lib)
    out.append(Finding("Q has a timing arc", bool(arcs), len(arcs), ">= 1"))
    for g in arcs:
        rel = g.attr("related_pin")
        out.append(Finding(f"Q arc related_pin", rel == "CLK", rel, "CLK",
                           "D and EN alone never moved Q in our benches (pulses, gated cycles)"))
        tt = g.attr("timing_type")
        out.append(Finding(f"Q arc from {rel} timing_type", tt == edge, tt, edge))
        ts = g.attr("timing_sense")
        out.append(Finding(f"Q arc from {rel} timing_sense", ts in (None, sense), ts, sense,
                           "Q rises and falls after the same CLK edge" if sense == "non_unate" else ""))
    for pin in ("D", "EN"):
        groups = lib.timings(pin)
        kinds = sorted(g.attr("timing_type") or "" for g in groups)
        out.append(Finding(f"{pin} constraint arc types", kinds == ["hold_rising", "setup_rising"], kinds,
                           ["hold_rising", "setup_rising"], "constraints relative to CLK rising (the only capturing edge)"))
        for g in groups:
            out.append(Finding(f"{pin} {g.attr('timing_type')} related_pin", g.attr("related_pin") == "CLK",
                               g.attr("related_pin"), "CLK"))
    clk = lib.pin("CLK")
    out.append(Finding("CLK clock attribute", (clk.attr("clock") or "").lower() == "true", clk.attr("clock"), "true"))
    return out


# ---- numbers ----

def _q_lookup(lib, table, meas, load):
    return table.at(input_net_transition=meas["sine_edge_10_90"], total_output_net_capacitance=load)


def check_delay(lib, meas) -> list:
    out = []
    arcs = [g for g in q_arcs(lib) if g.attr("related_pin") == "CLK"]
    if not arcs:
        return [Finding("Q clk->Q tables", False, None, None, "no Q arc related to CLK")]
    g = arcs[0]
    tables = lib.timing_tables(g, ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        if k not in tables:
            out.append(Finding(f"Q {k}", False, None, None, "table missing"))
    if len(tables) < 4:
        return out
    t = tables["cell_rise"]
    if "input_net_transition" in t.variables:
        idx = t.indices[t.variables.index("input_net_transition")]
        hit = any(abs(x - meas["sine_edge_10_90"]) <= SINE_INDEX_REL * meas["sine_edge_10_90"] for x in idx)
        out.append(Finding("CLK transition index = sine 10-90 edge", hit, idx, meas["sine_edge_10_90"]))
    else:
        out.append(Finding("CLK transition index = sine 10-90 edge", False, t.variables, "input_net_transition"))
    for k, tab in tables.items():
        if "total_output_net_capacitance" not in tab.variables:
            out.append(Finding(f"Q {k} load axis", False, tab.variables, "total_output_net_capacitance"))
            continue
        out.append(_monotonic_in_load(k, tab))
    for row in meas["delay"]["rows"]:
        load = row["load"]
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            la, lb = _q_lookup(lib, tables[a], meas, load), _q_lookup(lib, tables[b], meas, load)
            for k, lv in ((a, la), (b, lb)):
                ok = within(lv, row[k], DELAY_REL, DELAY_ABS)
                out.append(Finding(f"Q {k} at {load * 1e15:.3g} fF", ok, lv, row[k],
                                   f"within {DELAY_REL:.0%} or {DELAY_ABS * 1e12:.0f} ps"))
            ok, s, w = pairs_fit(la, lb, row[a], row[b], DELAY_REL, DELAY_ABS)
            out.append(Finding(f"Q {a}/{b} labels at {load * 1e15:.3g} fF", ok, (la, lb), (row[a], row[b]),
                               f"misfit as labelled {s:.2f}, swapped {w:.2f}",
                               "" if ok else "rise and fall appear swapped"))
    return out


def _monotonic_in_load(name, tab):
    j = tab.variables.index("total_output_net_capacitance")
    v = np.asarray(tab.values)
    if v.ndim == 1:
        seq = [v]
    else:
        seq = [v[i, :] for i in range(v.shape[0])] if j == 1 else [v[:, i] for i in range(v.shape[1])]
    ok = all(all(b > a for a, b in zip(s[:-1], s[1:])) for s in seq)
    return Finding(f"Q {name} increases with load", ok, [list(map(float, s)) for s in seq], "strictly increasing",
                   "a larger load can only slow Q")


def _constraint_group(lib, pin, ttype):
    gs = [g for g in lib.timings(pin) if g.attr("timing_type") == ttype]
    return gs[0] if gs else None


def check_constraints(lib, meas) -> list:
    out = []
    arcs = meas["constraints"]["arcs"]
    edge = meas["sine_edge_10_90"]
    for pin in ("D", "EN"):
        for kind, ttype in (("setup", "setup_rising"), ("hold", "hold_rising")):
            g = _constraint_group(lib, pin, ttype)
            if g is None:
                out.append(Finding(f"{pin} {ttype}", False, None, None, "no such timing group"))
                continue
            tabs = lib.timing_tables(g, ["rise_constraint", "fall_constraint"])
            vals = {}
            for d in ("rise", "fall"):
                tab = tabs.get(f"{d}_constraint")
                m = arcs[f"{pin}_{d}_{kind}"]
                if tab is None:
                    out.append(Finding(f"{pin} {ttype} {d}_constraint", False, None, m["value"], "table missing"))
                    continue
                lv = tab.at(related_pin_transition=edge, constrained_pin_transition=edge)
                vals[d] = lv
                if m["value"] is None:
                    out.append(Finding(f"{pin} {ttype} {d}_constraint", False, lv, None, "our search did not bracket it"))
                    continue
                ok = within(lv, m["value"], CONSTRAINT_REL, CONSTRAINT_ABS)
                note = ""
                if not ok and m.get("capture_only") is not None and within(lv, m["capture_only"], CONSTRAINT_REL, CONSTRAINT_ABS):
                    note = (f"matches the capture-only criterion ({m['capture_only'] * 1e12:.0f} ps), the smaller of "
                            "the two; the on-time criterion governs")
                other = arcs[f"{pin}_{d}_{'hold' if kind == 'setup' else 'setup'}"]["value"]
                if not ok and other is not None and within(lv, other, CONSTRAINT_REL, CONSTRAINT_ABS):
                    note = f"matches our {'hold' if kind == 'setup' else 'setup'} ({other * 1e12:.0f} ps): setup and hold swapped?"
                out.append(Finding(f"{pin} {ttype} {d}_constraint", ok, lv, m["value"],
                                   f"within {CONSTRAINT_ABS * 1e12:.0f} ps or {CONSTRAINT_REL:.0%}", note))
            if len(vals) == 2 and all(arcs[f"{pin}_{d}_{kind}"]["value"] is not None for d in ("rise", "fall")):
                mr, mf = arcs[f"{pin}_rise_{kind}"]["value"], arcs[f"{pin}_fall_{kind}"]["value"]
                ok, s, w = pairs_fit(vals["rise"], vals["fall"], mr, mf, CONSTRAINT_REL, CONSTRAINT_ABS)
                out.append(Finding(f"{pin} {ttype} rise/fall labels", ok, (vals["rise"], vals["fall"]), (mr, mf),
                                   f"misfit as labelled {s:.2f}, swapped {w:.2f}",
                                   "" if ok else "rise and fall appear swapped"))
    return out


def check_caps(lib, meas) -> list:
    out = []
    caps = meas["energy"]["pin_cap"]
    unit = lib.units["cap"]
    for pin in ("CLK", "EN", "D"):
        node = lib.pin(pin)
        ms = caps[pin]
        for attr, sel in (("capacitance", None), ("rise_capacitance", "rise"), ("fall_capacitance", "fall")):
            v = node.attr(attr)
            if v is None:
                if attr == "capacitance":
                    out.append(Finding(f"{pin} capacitance", False, None, None, "missing"))
                continue
            lv = float(v) * unit
            vals = [m["C"] for m in ms if sel is None or m["dir"] == sel]
            lo, hi = min(vals) / CAP_RANGE, max(vals) * CAP_RANGE
            out.append(Finding(f"{pin} {attr}", lo <= lv <= hi, lv, (min(vals), max(vals)),
                               f"within [{lo * 1e15:.3g}, {hi * 1e15:.3g}] fF"))
        r, f = node.attr("rise_capacitance"), node.attr("fall_capacitance")
        if r is not None and f is not None:
            mr = sum(m["C"] for m in ms if m["dir"] == "rise") / max(1, sum(1 for m in ms if m["dir"] == "rise"))
            mf = sum(m["C"] for m in ms if m["dir"] == "fall") / max(1, sum(1 for m in ms if m["dir"] == "fall"))
            ok, s, w = pairs_fit(float(r) * unit, float(f) * unit, mr, mf, CAP_RANGE - 1, 0.05e-15)
            out.append(Finding(f"{pin} rise/fall capacitance labels", ok, (float(r) * unit, float(f) * unit), (mr, mf),
                               f"misfit as labelled {s:.2f}, swapped {w:.2f}"))
    return out


def check_leakage(lib, meas) -> list:
    out = []
    unit = lib.units["leakage"]
    states = meas["leakage"]["states"]
    held = all(s["state_held"] for s in states)
    out.append(Finding("leakage bench held every state", held, None, None))
    powers = [s["power"] for s in states]
    cl = lib.cell.attr("cell_leakage_power")
    if cl is None:
        out.append(Finding("cell_leakage_power", False, None, None, "missing"))
    else:
        lv = float(cl) * unit
        lo, hi = (1 - LEAK_RANGE) * min(powers), (1 + LEAK_RANGE) * max(powers)
        out.append(Finding("cell_leakage_power", lo <= lv <= hi, lv, (min(powers), max(powers)),
                           f"within [{lo:.3g}, {hi:.3g}] W"))
    for g in lib.cell.sub("leakage_power"):
        when = g.attr("when")
        v = g.attr("value")
        if v is None:
            out.append(Finding(f"leakage_power when {when}", False, None, None, "no value"))
            continue
        lv = float(v) * unit
        match = [s["power"] for s in states if libread.when_true(when, libread.state_names(s))]
        if not match:
            out.append(Finding(f"leakage_power when {when}", False, lv, None, "matches none of our 16 states"))
            continue
        mean = sum(match) / len(match)
        out.append(Finding(f"leakage_power when {when}", within(lv, mean, LEAK_REL, 0.0), lv, mean,
                           f"within {LEAK_REL:.0%} of the mean of {len(match)} state(s)"))
    return out


# ---- internal power ----

def _power_groups(lib, pin):
    return [(g.attr("related_pin"), g.attr("when"), lib.power_tables(g)) for g in lib.pin(pin).sub("internal_power")]


def lib_event(lib, meas, pin, direction, state, load=None, related=None):
    """Internal energy (J) the Liberty gives one transition of `pin` in `state`: the mean over the
    internal_power groups whose 'when' holds (and related_pin, for an output).  None when none applies."""
    vals = []
    for rel, when, tabs in _power_groups(lib, pin):
        if related is not None and rel not in (None, related):
            continue
        if related is None and rel not in (None, pin):
            continue
        if not libread.when_true(when, libread.state_names(state)):
            continue
        tab = tabs.get(f"{direction}_power") or tabs.get("power")
        if tab is None:
            continue
        coords = {"input_net_transition": meas["sine_edge_10_90"], "input_transition_time": meas["sine_edge_10_90"],
                  "related_pin_transition": meas["sine_edge_10_90"],
                  "constrained_pin_transition": meas["sine_edge_10_90"],
                  "total_output_net_capacitance": load if load is not None else 0.0}
        vals.append(tab.at(**{k: coords[k] for k in tab.variables}))
    return sum(vals) / len(vals) if vals else None


def _z(x):
    return 0.0 if x is None else x


def scenario_energies(lib, meas, load_index=0):
    """{scenario: (Liberty energy, our energy)} in J, for the scenarios of our energy bench (timing.py):
    steady idle cycles; each capture as the excess of its cycle and the next over two steady idle cycles;
    input pulses likewise; gated cycles per cycle.  The Liberty side adds up, for the events in each
    scenario, the internal energy of the pin that switches under the 'when' state at that moment, plus
    C_L V^2/2 per output transition (what STA adds)."""
    e = meas["energy"]
    vdd = meas["vdd"]
    name = "A" if load_index == 0 else "B"
    ev = e["events"][name]
    load = ev["load"]
    half_cv2 = 0.5 * load * vdd ** 2
    pulses = e["pulses"]["excess_vdd"]

    def st(en, d, q, clk=0):
        return {"EN": en, "D": d, "Q": q, "CLK": clk}

    def ev_(pin, direction, state, **kw):
        return _z(lib_event(lib, meas, pin, direction, state, **kw))

    def clk_cycle(en, d_fall, q_fall, d_rise, q_rise):
        return ev_("CLK", "fall", st(en, d_fall, q_fall, 1)) + ev_("CLK", "rise", st(en, d_rise, q_rise, 0))

    out = {"load": load, "half_cv2": half_cv2}
    lib_idle = {0: clk_cycle(0, 0, 0, 0, 0), 1: clk_cycle(0, 1, 1, 1, 1)}
    if load_index == 0:
        out["idle_q0"] = (lib_idle[0], e["idle"]["q0"])
        out["idle_q1"] = (lib_idle[1], e["idle"]["q1"])
    # a capture: data edge at the minimum (CLK low), CLK rises with the new data and the old Q, Q moves
    lib_rise = (ev_("D", "rise", st(0, 0, 0)) + ev_("CLK", "rise", st(0, 1, 0)) - ev_("CLK", "rise", st(0, 0, 0))
                + ev_("Q", "rise", st(0, 1, 0), load=load, related="CLK") + half_cv2)
    lib_fall = (ev_("D", "fall", st(0, 1, 1)) + ev_("CLK", "rise", st(0, 0, 1)) - ev_("CLK", "rise", st(0, 1, 1))
                + ev_("Q", "fall", st(0, 0, 1), load=load, related="CLK") + half_cv2)
    out["rise_excess"] = (lib_rise, ev["rise_excess"])
    out["fall_excess"] = (lib_fall, ev["fall_excess"])
    out["q_pair"] = (lib_rise + lib_fall, ev["rise_excess"] + ev["fall_excess"])
    if load_index == 0:
        for q in (0, 1):
            # data pulse: away from Q at a peak (CLK high), back at the minimum (CLK low); the clock's
            # falling crossing in between sees D != Q, so STA books it in that state
            d_pulse = (ev_("D", "rise" if q == 0 else "fall", st(0, q, q, 1))
                       + ev_("D", "fall" if q == 0 else "rise", st(0, 1 - q, q, 0))
                       + ev_("CLK", "fall", st(0, 1 - q, q, 1)) - ev_("CLK", "fall", st(0, q, q, 1)))
            out[f"d_pulse_q{q}"] = (d_pulse, pulses[f"d_pulse_q{q}"])
            # enable pulse (same place): high across the falling crossing, so that clock event is gated
            en_pulse = (ev_("EN", "rise", st(0, q, q, 1)) + ev_("EN", "fall", st(1, q, q, 0))
                        + ev_("CLK", "fall", st(1, q, q, 1)) - ev_("CLK", "fall", st(0, q, q, 1)))
            out[f"en_pulse_q{q}"] = (en_pulse, pulses[f"en_pulse_q{q}"])
        # gated cycles (Q = 0, EN high): one with D 1->0, one with D 0->1; mean per cycle
        g_fall = clk_cycle(1, 1, 0, 0, 0) + ev_("D", "fall", st(1, 1, 0))
        g_rise = clk_cycle(1, 0, 0, 1, 0) + ev_("D", "rise", st(1, 0, 0))
        out["gated"] = ((g_fall + g_rise) / 2, e["gated"]["vdd_per_cycle"])
    return out


def check_internal_power(lib, meas) -> list:
    out = []
    for pin in ("CLK", "Q", "D", "EN"):
        groups = _power_groups(lib, pin)
        out.append(Finding(f"{pin} internal_power groups", bool(groups), len(groups), ">= 1"))
        if not groups:
            continue
        # every state the pin can switch in must have a group: a clock edge that captures sees D != Q
        missing = []
        for en, d, q in ((en, d, q) for en in (0, 1) for d in (0, 1) for q in (0, 1)):
            state = libread.state_names({"EN": en, "D": d, "Q": q, "CLK": 0})
            if not any(libread.when_true(when, state) for _, when, _ in groups):
                missing.append(f"EN={en} D={d} Q={q}")
        out.append(Finding(f"{pin} internal_power 'when' covers every state", not missing, missing, "none uncovered",
                           "STA counts no internal energy in an uncovered state (e.g. the clock edge of every capture)"))
    for li in range(len(meas["energy"]["loads"])):
        sc = scenario_energies(lib, meas, li)
        tag = f"at {sc['load'] * 1e15:.3g} fF"
        for name, pair in sc.items():
            if name in ("load", "half_cv2", "rise_excess", "fall_excess"):
                continue
            lv, mv = pair
            out.append(Finding(f"energy {name} {tag}", within(lv, mv, ENERGY_REL, ENERGY_ABS), lv, mv,
                               f"within {ENERGY_REL:.0%} or {ENERGY_ABS * 1e15:.0f} fJ"))
        # each output edge, under the convention that fits both: supply energy per edge ('A'), or the
        # symmetric split that moves C_L V^2/2 from the rise to the fall ('B')
        h = sc["half_cv2"]
        (lr, mr), (lf, mf) = sc["rise_excess"], sc["fall_excess"]
        conv = {"supply minus C_L V^2/2 per edge": (mr, mf), "symmetric (VDD+VSS)/2": (mr - h, mf + h)}
        fits = {k: within(lr, r, ENERGY_REL, ENERGY_ABS) and within(lf, f, ENERGY_REL, ENERGY_ABS)
                for k, (r, f) in conv.items()}
        best = next((k for k, ok in fits.items() if ok), None)
        out.append(Finding(f"energy Q rise and fall edges {tag}", best is not None, (lr, lf), conv,
                           f"within {ENERGY_REL:.0%} or {ENERGY_ABS * 1e15:.0f} fJ under one convention",
                           best or "no convention fits both edges"))
        r, f = conv[best] if best else conv["supply minus C_L V^2/2 per edge"]
        ok, s, w = pairs_fit(lr, lf, r, f, ENERGY_REL, ENERGY_ABS)
        out.append(Finding(f"energy Q rise/fall labels {tag}", ok, (lr, lf), (r, f),
                           f"misfit as labelled {s:.2f}, swapped {w:.2f}"))
    return out


def check_all(lib, meas) -> list:
    out = []
    for fn in (check_thresholds, lambda l: check_arc_types(l, meas), lambda l: check_delay(l, meas),
               lambda l: check_constraints(l, meas), lambda l: check_caps(l, meas),
               lambda l: check_leakage(l, meas), lambda l: check_internal_power(l, meas)):
        try:
            out += fn(lib)
        except (libread.LibertyReadError, KeyError, ValueError) as e:
            out.append(Finding(f"{getattr(fn, '__name__', 'check')}", False, None, None, f"{type(e).__name__}: {e}"))
    return out


def failures(findings) -> list:
    return [f for f in findings if not f.ok]

