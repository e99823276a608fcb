"""Clock-to-Q, output transition, energy per cycle, pin capacitance and arc type: two decks per corner.

Delay deck: at each load and for two histories (Q held one cycle, and two cycles, after the flip at
edge 0 that every copy starts with, see bench.deck), one copy moves D 0->1 and one 1->0 at the clock
minimum a quarter period before the test edge; the figure is the max over both histories.  This flop's
clk->Q depends on history (stack nodes charged through leakage; data arriving while the clock is still
high, before the previous falling crossing, lets the stack discharge early: 7% faster at tt, up to 40% at
ss); arrival at the minimum, after the previous falling crossing, is the slow case the Liberty must cover.

Energy deck, every copy on its own sources (bench.Instance):
  A (first load) and B (second load): data changes at the clock minimum before each edge; values captured
    at edges 0..6: 0 1 0 0 1 1 0 (rise, fall, idle at Q=0, rise, idle at Q=1, fall); EN rises at the falling
    crossing after edge 6 (cycle 7 enters gating), data toggles at the minima before edges 7, 8, 9 (cycles 8
    and 9 are whole gated cycles; Q must not move), EN falls at the falling crossing after edge 9.
  C (first load): EN low throughout, data toggles at every falling 50% crossing: the active energy per
    cycle, and the arc-type evidence (Q may move only just after rising crossings, never after falling).
  P (first load): input pulses that leave Q alone, to isolate each input's own energy: cycles 1, 4 idle at
    Q=0, 2 a data pulse, 3 an enable pulse; edge 5 captures 1; cycles 6, 9 idle at Q=1, 7 a data pulse,
    8 an enable pulse.  A pulse rises just after the clock peak that opens its cycle and falls a ramp
    later, clear of both capture windows.
Cycle k's energy window runs from the clock peak before edge k to the peak after it (nothing switches at
a peak: the capture window has closed and the clock is far from either crossing)."""
from ivrclk import spec

from . import bench

PATTERN_AB = [0, 1, 0, 0, 1, 1, 0]       # D captured at edges 0..6 (EN low)
D_GATED = {7: 1, 8: 0, 9: 1}               # D toggles while EN is high
ROLES = {"rise": [1, 4], "fall": [2, 6], "idle_q0": [3], "idle_q1": [5], "gated": [8, 9]}
LAST_EDGE = 9
ACTIVE_CYCLES = (2, 9)                     # copy C: whole cycles 2..9
PULSES = {"idle_q0": [1, 4], "d_pulse_q0": [2], "en_pulse_q0": [3],
          "idle_q1": [6, 9], "d_pulse_q1": [7], "en_pulse_q1": [8]}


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

HISTORIES = (1, 2)   # test edge = cycles Q has been held since the flip at edge 0


def run_delay(dut_text, corner, loads, run_dir, start=None, tmax=10e-12) -> dict:
    vdd = spec.corner(corner)["vdd"]
    insts = []
    for n, load in enumerate(loads):
        for h in HISTORIES:
            insts.append(bench.Instance(f"R{n}_{h}", 0, 0, [(minimum(h), 1)], [], load))
            insts.append(bench.Instance(f"F{n}_{h}", 1, 0, [(minimum(h), 0)], [], load))
    # until the falling crossing after the last test edge: at ss a 40 fF load's edge ends > T/4 after it
    tstop = bench.falling_50(max(HISTORIES))
    w = bench.run(dut_text, corner, insts, tstop, tmax, run_dir, f"delay_{corner}", start=start)
    t = w["time"]
    rows = []
    for n, load in enumerate(loads):
        row = {"load": load, "by_history": {}}
        for h in HISTORIES:
            e = bench.rising_50(h)
            hist = {}
            for name, direction in ((f"R{n}_{h}", "rise"), (f"F{n}_{h}", "fall")):
                ev = [(x, d) for x, d in q_events(t, w[name]["q"], vdd) if x > bench.rising_50(0) + bench.period() / 2]
                if len(ev) != 1 or ev[0][1] != direction or not e <= ev[0][0] < bench.falling_50(h):
                    raise RuntimeError(f"{run_dir}/delay_{corner}: copy {name} expected one Q {direction} after "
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
    en_edges = [(bench.falling_50(6), 1), (bench.falling_50(LAST_EDGE), 0)]
    a = bench.Instance("A", d_values[0], 0, d_edges, en_edges, loads[0])
    b = bench.Instance("B", d_values[0], 0, d_edges, en_edges, loads[1])
    c_edges = [(bench.falling_50(k), (k + 1) % 2) for k in range(LAST_EDGE)]
    c = bench.Instance("C", 0, 0, c_edges, [], loads[0])
    r = bench.input_ramp()

    def pulse(k, level_now):   # a pulse inside cycle k: away from level_now and back, one ramp apart
        t_up = peak(k - 1) + r / 2
        return [(t_up, 1 - level_now), (t_up + 1.05 * r, level_now)]
    pulses = {"D": pulse(2, 0) + pulse(7, 1), "EN": pulse(3, 0) + pulse(8, 0)}
    p = bench.Instance("P", 0, 0, sorted(pulses["D"] + [(minimum(5), 1)]), pulses["EN"], loads[0])
    return [a, b, c, p], d_values, pulses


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


def run_energy(dut_text, corner, loads, run_dir, start=None, tmax=20e-12) -> dict:
    """tmax 20 ps: cycle energies and pin charges within 0.1% of a 10 ps run, at half the cost."""
    vdd = spec.corner(corner)["vdd"]
    insts, d_values, p_edges = energy_instances(loads)
    tstop = bench.falling_50(LAST_EDGE) + bench.input_ramp() / 2 + 0.1e-9
    w = bench.run(dut_text, corner, insts, tstop, tmax, run_dir, f"energy_{corner}", probes="all", start=start)
    t, clk = w["time"], w["clk"]
    T = bench.period()
    out = {"loads": list(loads), "vdd": vdd, "roles": ROLES}

    # function: A and B must move Q exactly as the pattern says, and never while gated
    for name in ("A", "B"):
        ev = q_events(t, w[name]["q"], vdd)
        want = []
        for k in range(1, len(PATTERN_AB)):
            if PATTERN_AB[k] != PATTERN_AB[k - 1]:
                want.append((k, "rise" if PATTERN_AB[k] else "fall"))
        got = [(x, d) for x, d in ev if x > bench.rising_50(0) + T / 2]
        ok = len(got) == len(want) and all(
            d == wd and bench.rising_50(k) <= x < peak(k) for (x, d), (k, wd) in zip(got, want))
        if not ok:
            raise RuntimeError(f"{run_dir}/energy_{corner}: copy {name} Q events {got}, expected {want}")

    ev = [(x, d) for x, d in q_events(t, w["P"]["q"], vdd) if x > bench.rising_50(0) + T / 2]
    if len(ev) != 1 or ev[0][1] != "rise" or not bench.rising_50(5) <= ev[0][0] < peak(5):
        raise RuntimeError(f"{run_dir}/energy_{corner}: copy P Q events {ev}, expected one rise after edge 5")
    pulses = {}
    for role, ks in PULSES.items():
        pulses[role] = sum(window_energy(t, w["P"], clk, vdd, peak(k - 1), peak(k))["vdd"] for k in ks) / len(ks)
    out["pulses"] = {"load": w["P"]["load"], "energy_vdd": pulses}

    cycles = {}
    for name in ("A", "B"):
        cyc = {}
        for k in range(1, LAST_EDGE + 1):
            e = window_energy(t, w[name], clk, vdd, peak(k - 1), peak(k))
            e["falling_half"] = window_energy(t, w[name], clk, vdd, peak(k - 1), minimum(k))["vdd"]
            e["rising_half"] = window_energy(t, w[name], clk, vdd, minimum(k), peak(k))["vdd"]
            cyc[k] = e
        cycles[name] = {"load": w[name]["load"], "cycle": cyc}
    out["cycles"] = cycles

    # active: copy C, data toggling every cycle, whole cycles
    k0, k1 = ACTIVE_CYCLES
    e_act = window_energy(t, w["C"], clk, vdd, peak(k0 - 1), peak(k1))
    n = k1 - k0 + 1
    out["active"] = {"load": w["C"]["load"], "cycles": n,
                     "vdd_per_cycle": e_act["vdd"] / n, "clk_per_cycle": e_act["clk"] / n}
    gated = [window_energy(t, w["A"], clk, vdd, peak(k - 1), peak(k)) for k in ROLES["gated"]]
    out["gated"] = {"load": w["A"]["load"], "cycles": len(gated),
                    "vdd_per_cycle": sum(g["vdd"] for g in gated) / len(gated),
                    "clk_per_cycle": sum(g["clk"] for g in gated) / len(gated)}

    # arc-type evidence from C: phase of every Q move after the latest rising 50% crossing
    moves = []
    for x, d in q_events(t, w["C"]["q"], vdd):
        phase = (x - bench.rising_50(0)) % T
        moves.append({"time": x, "dir": d, "after_rising": phase})
    out["type_probe"] = {"q_moves": moves, "d_edges": LAST_EDGE, "d_edges_at": "falling 50% crossings"}

    # pin capacitance: charge through the source during its own ramp only (not the Miller tail after it)
    caps = {"D": [], "EN": [], "CLK": []}
    for k in range(1, len(d_values)):
        if d_values[k] != d_values[k - 1]:
            caps["D"].append({"dir": "rise" if d_values[k] else "fall", "en": int(k > len(PATTERN_AB)),
                              "C": abs(ramp_charge(t, w["A"]["i_d"], minimum(k))) / vdd})
    for t50, level in ((bench.falling_50(6), 1), (bench.falling_50(LAST_EDGE), 0)):
        caps["EN"].append({"dir": "rise" if level else "fall", "where": "A, clock falling",
                           "C": abs(ramp_charge(t, w["A"]["i_en"], t50)) / vdd})
    # and the pulses of copy P: rise with the clock high after its peak, fall with the clock near its low
    for pin, src in (("D", "i_d"), ("EN", "i_en")):
        for t50, level in p_edges[pin]:
            caps[pin].append({"dir": "rise" if level else "fall", "where": "P pulse",
                              "C": abs(ramp_charge(t, w["P"][src], t50)) / vdd})
    # clock: the falling and the rising half of the idle cycles (no data edge inside either half)
    for k in ROLES["idle_q0"] + ROLES["idle_q1"]:
        caps["CLK"].append({"dir": "rise", "q": int(k in ROLES["idle_q1"]),
                            "C": abs(bench.integral(t, w["A"]["i_clk"], minimum(k), peak(k))) / vdd})
        caps["CLK"].append({"dir": "fall", "q": int(k in ROLES["idle_q1"]),
                            "C": abs(bench.integral(t, w["A"]["i_clk"], peak(k - 1), minimum(k))) / vdd})
    out["pin_cap"] = caps
    return out
