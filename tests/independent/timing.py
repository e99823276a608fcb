"""Clock-to-Q, output transition, energy per cycle, pin capacitance and arc type: two decks per corner.

Delay deck: at each load, from the stated history (Q held since the DC point, edge 0 changes nothing, see
bench.deck), one copy moves D 0->1 and one 1->0 at the clock minimum a quarter period before edge 1, the
test edge.  This flop's clk->Q depends on history (stack nodes charged through leakage: held since the DC
point is the slowest) and on the data arrival (data arriving while the clock is still high, before the
previous falling crossing, lets the stack discharge early: 7% faster at tt, up to 40% at ss); arrival at
the minimum, after the previous falling crossing, is the slow case the Liberty must cover.

Energy deck, every copy on its own sources (bench.Instance).  Cycle k's window runs from the clock peak
before edge k to the peak after it.  A capture's energy does not end with its window (the cycle after a
capture draws 15-20% more than a steady one, and at ss a 40 fF edge outlasts the window), so every event
is measured over its own cycle plus the next, less two steady idle cycles (two or more cycles after the
last change: the idle energy settles within one cycle):
  A (first load) and B (second load): data changes at the clock minimum before each edge; values captured
    at edges 0..8: 0 0 0 1 1 1 0 0 0 (cycle 2 steady idle at Q=0; 3+4 rise; 5 steady idle at Q=1; 6+7 fall;
    8 steady idle at Q=0); EN rises at the falling crossing after edge 8, data toggles at the minima before
    edges 9..11 (cycles 10 and 11 are whole gated cycles, Q must not move), EN falls after edge 11.
  C (first load): EN low throughout, data toggles at every falling 50% crossing: the active energy per
    cycle, and the arc-type evidence (Q may move only just after rising crossings, never after falling).
  P0, P1 (first load, Q = 0 and Q = 1): input pulses that leave Q alone, to isolate each input's own
    energy: cycle 2 steady idle; a data pulse away from Q at the clock peak after edge 3 and back at the
    minimum before edge 4 (50% crossings: each ramp a quarter period from both edges), measured over the
    two whole cycles from the minimum before edge 3 to the minimum before edge 5; an enable pulse in the
    same place two cycles later (minimum before edge 5 to the minimum before edge 7); cycle 8 steady idle.
    Each pulse's excess is over two steady idle cycles.
"""
from ivrclk import spec

from . import bench

PATTERN_AB = [0, 0, 0, 1, 1, 1, 0, 0, 0]  # D captured at edges 0..8 (EN low)
D_GATED = {9: 1, 10: 0, 11: 1}             # D toggles while EN is high
ROLES = {"idle_q0": [2, 8], "idle_q1": [5], "rise": [3, 4], "fall": [6, 7], "gated": [10, 11]}
LAST_EDGE = 11
ACTIVE_CYCLES = (2, 11)                    # copy C: whole cycles 2..11
PULSE_ROLES = {"idle": [2, 8], "d_pulse": 3, "en_pulse": 5}   # a pulse: from the peak after edge k to the
                                                               # minimum before edge k+1


def peak(k: int) -> float:
    """Clock maximum after rising edge k."""
    return bench.rising_50(k) + bench.period() / 4


def minimum(k: int) -> float:
    """Clock minimum before rising edge k."""
    return bench.rising_50(k) - bench.period() / 4


def q_events(t, q, vdd):
    """All 50% crossings of Q as (time, 'rise'|'fall')."""
    ev = [(x, "rise") for x in bench.crossings(t, q, vdd / 2, "rise")]
    ev += [(x, "fall") for x in bench.crossings(t, q, vdd / 2, "fall")]
    return sorted(ev)


def slew(t, q, vdd, t50, direction):
    """10-90% transition time of the Q edge whose 50% crossing is at t50."""
    lo, hi = 0.1 * vdd, 0.9 * vdd
    a_lvl, b_lvl = (lo, hi) if direction == "rise" else (hi, lo)
    a = [x for x in bench.crossings(t, q, a_lvl, direction) if t50 - 2e-9 < x <= t50]
    b = [x for x in bench.crossings(t, q, b_lvl, direction) if t50 <= x < t50 + 2e-9]
    return b[0] - a[-1] if a and b else None


# ---- delay deck ----

HISTORIES = (1,)     # test edge: Q held since the DC point, edge 0 changed nothing


def run_delay(dut_text, corner, loads, run_dir, start=None, tmax=10e-12, workers=2) -> dict:
    vdd = spec.corner(corner)["vdd"]
    jobs = []
    for h in HISTORIES:   # one deck per test edge, each until the falling crossing after it
        insts = []        # (at ss a 40 fF load's edge ends more than T/4 after the edge)
        for n, load in enumerate(loads):
            insts.append(bench.Instance(f"R{n}_{h}", 0, 0, [(minimum(h), 1)], [], load))
            insts.append(bench.Instance(f"F{n}_{h}", 1, 0, [(minimum(h), 0)], [], load))
        jobs.append(dict(dut_text=dut_text, corner=corner, instances=insts, tstop=bench.falling_50(h), tmax=tmax,
                         run_dir=run_dir, name=f"delay_{corner}_h{h}", start=start))
    w = bench.run_many(jobs, workers)
    rows = []
    for n, load in enumerate(loads):
        row = {"load": load, "by_history": {}}
        for h in HISTORIES:
            e = bench.rising_50(h)
            hist = {}
            for name, direction in ((f"R{n}_{h}", "rise"), (f"F{n}_{h}", "fall")):
                t = w[name]["t"]
                ev = [(x, d) for x, d in q_events(t, w[name]["q"], vdd) if x > bench.rising_50(0) + bench.period() / 2]
                if len(ev) != 1 or ev[0][1] != direction or not e <= ev[0][0] < bench.falling_50(h):
                    raise RuntimeError(f"{run_dir}/delay_{corner}_h{h}: copy {name} expected one Q {direction} after "
                                       f"edge {h}, saw {ev}")
                hist[f"cell_{direction}"] = ev[0][0] - e
                hist[f"{direction}_transition"] = slew(t, w[name]["q"], vdd, ev[0][0], direction)
            row["by_history"][str(h)] = hist
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            row[k] = max(row["by_history"][str(h)][k] for h in HISTORIES)
        rows.append(row)
    return {"rows": rows, "data_arrival_before_edge": bench.period() / 4, "histories": list(HISTORIES)}


# ---- energy deck ----

def energy_instances(loads):
    d_values = PATTERN_AB + [D_GATED[k] for k in sorted(D_GATED)]
    d_edges = [(minimum(k), v) for k, v in enumerate(d_values) if k > 0]
    en_edges = [(bench.falling_50(len(PATTERN_AB) - 1), 1), (bench.falling_50(LAST_EDGE), 0)]
    a = bench.Instance("A", d_values[0], 0, d_edges, en_edges, loads[0])
    b = bench.Instance("B", d_values[0], 0, d_edges, en_edges, loads[1])
    c_edges = [(bench.falling_50(k), (k + 1) % 2) for k in range(LAST_EDGE)]
    c = bench.Instance("C", 0, 0, c_edges, [], loads[0])

    def pulse(k, level_now):   # away from level_now at the peak after edge k, back at the minimum before k+1
        return [(peak(k), 1 - level_now), (minimum(k + 1), level_now)]
    pulses = {}
    insts = [a, b, c]
    for q in (0, 1):
        pulses[q] = {"D": pulse(PULSE_ROLES["d_pulse"], q), "EN": pulse(PULSE_ROLES["en_pulse"], 0)}
        insts.append(bench.Instance(f"P{q}", q, 0, pulses[q]["D"], pulses[q]["EN"], loads[0]))
    return insts, d_values, pulses


def window_energy(t, w, clk, vdd, t0, t1):
    """Energies over [t0, t1]: the supply (VDD source), the ground charge times VDD, the clock source."""
    return {
        "vdd": vdd * bench.integral(t, w["i_vdd"], t0, t1),
        "vss": vdd * bench.integral(t, w["i_vss"], t0, t1),
        "clk": bench.integral(t, clk * w["i_clk"], t0, t1),
    }


def ramp_charge(t, i, t50):
    r = bench.input_ramp()
    return bench.integral(t, i, t50 - r / 2, t50 + r / 2)


def run_energy(dut_text, corner, loads, run_dir, start=None, tmax=20e-12, workers=2) -> dict:
    """tmax 20 ps: cycle energies and pin charges within 0.1% of a 10 ps run, at half the cost."""
    vdd = spec.corner(corner)["vdd"]
    insts, d_values, p_edges = energy_instances(loads)
    # two decks on two processes: A and C need every cycle; B and the pulse copies end after cycle 8
    long_names = ("A", "C")
    short_end = max(ROLES["fall"] + PULSE_ROLES["idle"])
    jobs = [dict(dut_text=dut_text, corner=corner, instances=[i for i in insts if i.name in long_names],
                 tstop=bench.falling_50(LAST_EDGE) + bench.input_ramp() / 2 + 0.1e-9, tmax=tmax, run_dir=run_dir,
                 name=f"energy_{corner}_long", probes="all", start=start),
            dict(dut_text=dut_text, corner=corner, instances=[i for i in insts if i.name not in long_names],
                 tstop=peak(short_end) + 0.1e-9, tmax=tmax, run_dir=run_dir,
                 name=f"energy_{corner}_short", probes="all", start=start)]
    w = bench.run_many(jobs, workers)
    T = bench.period()
    out = {"loads": list(loads), "vdd": vdd, "roles": ROLES, "pulse_roles": PULSE_ROLES}

    def energy(name, k):
        return window_energy(w[name]["t"], w[name], w[name]["clk"], vdd, peak(k - 1), peak(k))

    # function: A and B must move Q exactly as the pattern says, and never while gated; P0/P1 never
    for name in ("A", "B", "P0", "P1"):
        want = []
        if name in ("A", "B"):
            for k in range(1, len(PATTERN_AB)):
                if PATTERN_AB[k] != PATTERN_AB[k - 1]:
                    want.append((k, "rise" if PATTERN_AB[k] else "fall"))
        got = [(x, d) for x, d in q_events(w[name]["t"], w[name]["q"], vdd) if x > bench.rising_50(0) + T / 2]
        ok = len(got) == len(want) and all(
            d == wd and bench.rising_50(k) <= x < bench.falling_50(k) for (x, d), (k, wd) in zip(got, want))
        if not ok:
            raise RuntimeError(f"{run_dir}/energy_{corner}: copy {name} Q events {got}, expected {want}")

    cycles = {}
    for name in ("A", "B"):
        cyc = {}
        t, clk = w[name]["t"], w[name]["clk"]
        for k in range(1, (LAST_EDGE if name == "A" else short_end) + 1):
            e = energy(name, k)
            e["falling_half"] = window_energy(t, w[name], clk, vdd, peak(k - 1), minimum(k))["vdd"]
            e["rising_half"] = window_energy(t, w[name], clk, vdd, minimum(k), peak(k))["vdd"]
            cyc[k] = e
        cycles[name] = {"load": w[name]["load"], "cycle": cyc}
    out["cycles"] = cycles
    # the events: own cycle + the next, less two steady idle cycles (of the state before and after)
    idle = {0: sum(cycles["A"]["cycle"][k]["vdd"] for k in ROLES["idle_q0"]) / len(ROLES["idle_q0"]),
            1: sum(cycles["A"]["cycle"][k]["vdd"] for k in ROLES["idle_q1"]) / len(ROLES["idle_q1"])}
    out["idle"] = {"q0": idle[0], "q1": idle[1]}
    out["events"] = {}
    for name in ("A", "B"):
        c = cycles[name]["cycle"]
        out["events"][name] = {
            "load": w[name]["load"],
            "rise_excess": sum(c[k]["vdd"] for k in ROLES["rise"]) - idle[0] - idle[1],
            "fall_excess": sum(c[k]["vdd"] for k in ROLES["fall"]) - idle[1] - idle[0]}
    pulses = {}
    for q in (0, 1):
        name = f"P{q}"
        pi = sum(energy(name, k)["vdd"] for k in PULSE_ROLES["idle"]) / len(PULSE_ROLES["idle"])
        pulses[f"idle_q{q}"] = pi
        for role in ("d_pulse", "en_pulse"):
            k = PULSE_ROLES[role]
            two = window_energy(w[name]["t"], w[name], w[name]["clk"], vdd, minimum(k), minimum(k + 2))["vdd"]
            pulses[f"{role}_q{q}"] = two - 2 * pi
    out["pulses"] = {"load": loads[0], "excess_vdd": pulses}

    # active: copy C, data toggling every cycle, whole cycles
    k0, k1 = ACTIVE_CYCLES
    e_act = window_energy(w["C"]["t"], w["C"], w["C"]["clk"], vdd, peak(k0 - 1), peak(k1))
    n = k1 - k0 + 1
    out["active"] = {"load": w["C"]["load"], "cycles": n,
                     "vdd_per_cycle": e_act["vdd"] / n, "clk_per_cycle": e_act["clk"] / n}
    gated = [energy("A", k) for k in ROLES["gated"]]
    out["gated"] = {"load": w["A"]["load"], "cycles": len(gated),
                    "vdd_per_cycle": sum(g["vdd"] for g in gated) / len(gated),
                    "clk_per_cycle": sum(g["clk"] for g in gated) / len(gated)}
    out["held"] = {f"q{q}": {"vdd_per_cycle": sum(energy("A", k)["vdd"] for k in ROLES[f"idle_q{q}"]) / len(ROLES[f"idle_q{q}"]),
                             "clk_per_cycle": sum(energy("A", k)["clk"] for k in ROLES[f"idle_q{q}"]) / len(ROLES[f"idle_q{q}"])}
                   for q in (0, 1)}

    # arc-type evidence from C: phase of every Q move after the latest rising 50% crossing
    moves = []
    for x, d in q_events(w["C"]["t"], w["C"]["q"], vdd):
        phase = (x - bench.rising_50(0)) % T
        moves.append({"time": x, "dir": d, "after_rising": phase})
    out["type_probe"] = {"q_moves": moves, "d_edges": LAST_EDGE, "d_edges_at": "falling 50% crossings"}

    # pin capacitance: charge through the source during its own ramp only (not the Miller tail after it)
    caps = {"D": [], "EN": [], "CLK": []}
    t = w["A"]["t"]
    for k in range(1, len(d_values)):
        if d_values[k] != d_values[k - 1]:
            caps["D"].append({"dir": "rise" if d_values[k] else "fall", "where": f"A, EN {int(k > len(PATTERN_AB))}",
                              "C": abs(ramp_charge(t, w["A"]["i_d"], minimum(k))) / vdd})
    for t50, level in ((bench.falling_50(len(PATTERN_AB) - 1), 1), (bench.falling_50(LAST_EDGE), 0)):
        caps["EN"].append({"dir": "rise" if level else "fall", "where": "A, clock falling",
                           "C": abs(ramp_charge(t, w["A"]["i_en"], t50)) / vdd})
    # and the pulses: away at the clock peak, back at the clock minimum
    for q in (0, 1):
        for pin, src in (("D", "i_d"), ("EN", "i_en")):
            for t50, level in p_edges[q][pin]:
                caps[pin].append({"dir": "rise" if level else "fall", "where": f"P{q} pulse",
                                  "C": abs(ramp_charge(w[f"P{q}"]["t"], w[f"P{q}"][src], t50)) / vdd})
    # clock: the falling and the rising half of the steady idle cycles (no data edge inside either half)
    for k in ROLES["idle_q0"] + ROLES["idle_q1"]:
        caps["CLK"].append({"dir": "rise", "q": int(k in ROLES["idle_q1"]),
                            "C": abs(bench.integral(t, w["A"]["i_clk"], minimum(k), peak(k))) / vdd})
        caps["CLK"].append({"dir": "fall", "q": int(k in ROLES["idle_q1"]),
                            "C": abs(bench.integral(t, w["A"]["i_clk"], peak(k - 1), minimum(k))) / vdd})
    out["pin_cap"] = caps
    return out
