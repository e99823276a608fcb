"""Clock-to-Q, output transition, internal energies, energy per cycle and pin capacitance, each by the
definition the Liberty header states, written here a second time (never taken from ivrclk.char): where
two benches measure one stated quantity the same way, a factor of 2 or a swap shows against the
difference between them, which is then only numerical.

Every copy starts from the stated history: a DC operating point with Q held (bench.deck), the clock at
its minimum, edge 0 changes nothing unless stated.  e(k) is the k-th rising 50% crossing, peak(k) and
trough(k) the clock maximum after and minimum before it; data arrives at its reference, trough(k).

  delay      D changes at trough(1); clk->Q from the clock's rising 50% crossing to Q's, 10-90% slews; every
             load of the Liberty's axis, .tran step 5 ps (the header's table step)
  reference  the same at the constraint load, Gear at 4 ps: the setup/hold benches' reference clk->Q
  steady     no data change, D = Q, EN low or rising at e(0)+T/2: supply energy from peak(1) to peak(2),
             split at trough(2) into the falling and the rising half; the clock pin's charge in each half
  pulses     D (EN low or high) or EN (from low with D = Q, from high with D != Q, D set at trough(1))
             to its other level at peak(1), back at trough(2): supply energy trough(1)..trough(3)
  toggle     Q switches at e(0), e(1) and e(2) (D at trough(1), trough(2)); supply energy of the cycle
             e(1)+T/2 .. e(2)+T/2 at every load, 5 ps step
  patterns   4 whole cycles e(1)+T/2 .. e(5)+T/2: D toggling at trough(k) (EN low; EN high from e(0)+T/2)
             or held at 0 or 1: supply and sine-source energy per cycle, the clock pin's charge in the
             last rising half x VDD
  pin caps   the clock held low, D and EN low, the pin ramps up and down: charge during its own ramp / VDD
"""
from ivrclk import spec

from . import bench

CONSTRAINT_LOAD = 5e-15   # Q load of the setup/hold, pulse, steady and pattern benches (the header's)
TABLE_TMAX = 5e-12        # clk->Q tables and every energy bench
TMAX = 10e-12             # pin capacitance
# The setup/hold benches' fine stage and their reference clk->Q: Gear integration at a 4 ps step, not the
# characterizer's (trapezoidal, 5 ps), so that the two agree only where each has converged.  At a 20 ps
# trapezoidal step (the step both used before issue 21) the boundary of EN rising's setup moved by 27 ps
# at ff (shared/cases/c-08); Gear at 4 ps lands where trapezoidal integration at 2 ps and 1 ps does.
REF_TMAX = 4e-12
REF_METHOD = "gear"
POWER_RELTOL = 1e-4       # no-change, pulse and pattern benches: a gated cycle's few aJ are the 1e-3 difference
                          # of its two +-3 fJ halves, and the default reltol moved them by 0.3 aJ
LEVEL = 0.10              # Q "at a level": within 10% of VDD
PATTERNS = {"active": (0, True, 0), "gated": (1, True, 0), "active_d0_held": (0, False, 0),
            "active_d1_held": (0, False, 1)}   # (EN, D toggles, initial Q)


def e(k: int) -> float:
    return bench.rising_50(k)


def peak(k: int) -> float:
    return e(k) + bench.period() / 4


def trough(k: int) -> float:
    return e(k) - bench.period() / 4


def q_events(t, q, vdd):
    """All 50% crossings of Q as (time, 'rise'|'fall')."""
    return sorted([(x, "rise") for x in bench.crossings(t, q, vdd / 2, "rise")] +
                  [(x, "fall") for x in bench.crossings(t, q, vdd / 2, "fall")])


def slew(t, q, vdd, t_from, direction):
    """10-90% time of the first Q edge after t_from: its first 10% and first 90% crossings."""
    lo, hi = (0.1 * vdd, 0.9 * vdd) if direction == "rise" else (0.9 * vdd, 0.1 * vdd)
    a, b = bench.first_crossing(t, q, lo, direction, t_from), bench.first_crossing(t, q, hi, direction, t_from)
    return None if a is None or b is None else b - a


def energy(w, vdd, t0, t1) -> float:
    return vdd * bench.integral(w["t"], w["i_vdd"], t0, t1)


def _check_q(w, vdd, t0, t1, level, what):
    """Q stays within LEVEL of `level` over [t0, t1] (a copy that must change nothing)."""
    t, q = w["t"], w["q"]
    inside = q[(t >= t0) & (t <= t1)]
    if inside.size and abs(inside - level * vdd).max() > LEVEL * vdd:
        raise RuntimeError(f"{what}: Q left {level * vdd:g} V by more than {LEVEL:.0%} of VDD")


def _ends_at(w, vdd, t1, level, what):
    if abs(bench.value_at(w["t"], w["q"], t1) - level * vdd) > LEVEL * vdd:
        raise RuntimeError(f"{what}: Q is not at {level * vdd:g} V at {t1:.3e} s")


# ---- clk->Q ----

def _delay_copies(loads, prefix=""):
    out = []
    for n, load in enumerate(loads):
        out += [bench.Instance(f"{prefix}R{n}", 0, 0, [(trough(1), 1)], [], load),
                bench.Instance(f"{prefix}F{n}", 1, 0, [(trough(1), 0)], [], load)]
    return out


def _clk_to_q(w, vdd, direction, what):
    t0 = trough(1)
    moves = [(x, d) for x, d in q_events(w["t"], w["q"], vdd) if x > t0]
    if len(moves) != 1 or moves[0][1] != direction:
        raise RuntimeError(f"{what}: expected one Q {direction} after edge 1, saw {moves}")
    clk = bench.first_crossing(w["t"], w["clk"], vdd / 2, "rise", t0)
    return moves[0][0] - clk, slew(w["t"], w["q"], vdd, t0, direction)


def _alone(copies, corner, tstop, tmax, reltol=None, **common):
    """One deck per copy, as the characterizer runs its benches: copies sharing a deck share its time
    steps, and that moved aJ-level energies by 0.1 aJ."""
    return [dict(common, corner=corner, instances=[c], tstop=tstop, tmax=tmax, reltol=reltol, name=f"{c.name}_{corner}")
            for c in copies]


def delay_jobs(dut_text, corner, loads, run_dir, start):
    common = dict(dut_text=dut_text, run_dir=run_dir, probes="all", start=start)
    tstop = e(1) + bench.period() / 2       # at ss, 40 fF, Q is settled 1.4 ns after the edge
    return (_alone(_delay_copies(loads), corner, tstop, TABLE_TMAX, **common) +
            _alone(_delay_copies([CONSTRAINT_LOAD], "ref"), corner, tstop, REF_TMAX, method=REF_METHOD, **common))


def delay_results(w, corner, loads) -> dict:
    vdd = spec.corner(corner)["vdd"]
    rows = []
    for n, load in enumerate(loads):
        row = {"load": load}
        for d, name in (("rise", f"R{n}"), ("fall", f"F{n}")):
            row[f"cell_{d}"], row[f"{d}_transition"] = _clk_to_q(w[name], vdd, d, f"{corner} delay {name}")
        rows.append(row)
    ref = {d: _clk_to_q(w[f"ref{n}"], vdd, d, f"{corner} reference")[0] for d, n in (("rise", "R0"), ("fall", "F0"))}
    return {"rows": rows, "reference_clkq": ref, "reference_load": CONSTRAINT_LOAD}


# ---- energies ----

def energy_copies(loads, patterns: bool) -> list:
    """(copy, tstop, .tran step, reltol) of every energy and pin-capacitance bench."""
    T = bench.period()
    gate = [(e(0) + T / 2, 1)]             # EN high from the falling crossing after edge 0
    away_and_back = lambda level: [(peak(1), 1 - level), (trough(2), level)]   # noqa: E731
    steady, pulses = peak(2) + 10e-12, trough(3) + 10e-12
    out = []
    for en in (0, 1):
        for q in (0, 1):
            out.append((bench.Instance(f"S{en}{q}", q, 0, [], gate if en else [], CONSTRAINT_LOAD), steady,
                        TABLE_TMAX, POWER_RELTOL))
            out.append((bench.Instance(f"PD{en}{q}", q, 0, away_and_back(q), gate if en else [], CONSTRAINT_LOAD),
                        pulses, TABLE_TMAX, POWER_RELTOL))
    for q in (0, 1):
        out.append((bench.Instance(f"PE0{q}", q, 0, [], away_and_back(0), CONSTRAINT_LOAD), pulses, TABLE_TMAX,
                    POWER_RELTOL))
        out.append((bench.Instance(f"PE1{q}", q, 0, [(trough(1), 1 - q)], gate + away_and_back(1), CONSTRAINT_LOAD),
                    pulses, TABLE_TMAX, POWER_RELTOL))
    up, down = pin_ramps()
    for name, d, en in (("CD", [(up, 1), (down, 0)], []), ("CEN", [], [(up, 1), (down, 0)])):
        out.append((bench.Instance(name, 0, 0, d, en, CONSTRAINT_LOAD, clock=0), down + bench.input_ramp(), TMAX, None))
    for n, load in enumerate(loads):
        for d, q_old in (("rise", 0), ("fall", 1)):
            out.append((bench.Instance(f"T{d}{n}", 1 - q_old, 0, [(trough(1), q_old), (trough(2), 1 - q_old)],
                                       [], load, q0=q_old), e(2) + 0.75 * T, TABLE_TMAX, None))
    if patterns:
        for name, (en, toggle, q0) in PATTERNS.items():
            d = [(trough(k), (q0 + k) % 2) for k in range(1, 6)] if toggle else []
            out.append((bench.Instance(name, q0, 0, d, gate if en else [], CONSTRAINT_LOAD), e(5) + T / 2 + 10e-12,
                        TABLE_TMAX, POWER_RELTOL))
    return out


def pin_ramps():
    """50% times of a pin's ramp up and back down (the clock held low)."""
    r = bench.input_ramp()
    return 1e-9 + r / 2, 1e-9 + 2.5 * r


def energy_jobs(dut_text, corner, loads, run_dir, start, patterns):
    return [job for c, tstop, tmax, reltol in energy_copies(loads, patterns)
            for job in _alone([c], corner, tstop, tmax, reltol, dut_text=dut_text, run_dir=run_dir, probes="all",
                              start=start)]


def energy_results(w, corner, loads, patterns) -> dict:
    """Raw energies (J) and charges of each bench; compare.py turns them into Liberty entries."""
    vdd = spec.corner(corner)["vdd"]
    T = bench.period()
    out = {"vdd": vdd, "load": CONSTRAINT_LOAD, "loads": list(loads), "steady": {}, "pulse": {}, "toggle": {}}
    for en in (0, 1):
        for q in (0, 1):
            s = w[f"S{en}{q}"]
            _check_q(s, vdd, trough(1), peak(2), q, f"{corner} steady S{en}{q}")
            out["steady"][f"{en}{q}"] = {
                "fall_half": energy(s, vdd, peak(1), trough(2)), "rise_half": energy(s, vdd, trough(2), peak(2)),
                "clk_charge_fall": -bench.integral(s["t"], s["i_clk"], peak(1), trough(2)),
                "clk_charge_rise": bench.integral(s["t"], s["i_clk"], trough(2), peak(2)),
                "clk_source": bench.integral(s["t"], s["clk"] * s["i_clk"], peak(1), peak(2))}
    for name in [f"PD{en}{q}" for en in (0, 1) for q in (0, 1)] + [f"PE{en}{q}" for en in (0, 1) for q in (0, 1)]:
        p = w[name]
        q = int(name[-1])
        _check_q(p, vdd, trough(1), trough(3), q, f"{corner} pulse {name}")
        out["pulse"][name] = energy(p, vdd, trough(1), trough(3))
    up, down = pin_ramps()
    r = bench.input_ramp()
    out["pin_cap"] = {}
    for pin, name, cur in (("D", "CD", "i_d"), ("EN", "CEN", "i_en")):
        c = w[name]
        out["pin_cap"][pin] = {"rise": bench.integral(c["t"], c[cur], up - r / 2, up + r / 2) / vdd,
                               "fall": -bench.integral(c["t"], c[cur], down - r / 2, down + r / 2) / vdd}
    for n, load in enumerate(loads):
        for d, q_old in (("rise", 0), ("fall", 1)):
            c = w[f"T{d}{n}"]
            _ends_at(c, vdd, e(2) + 0.75 * T - 1e-12, 1 - q_old, f"{corner} toggle T{d}{n}")
            out["toggle"].setdefault(d, []).append(energy(c, vdd, e(1) + T / 2, e(2) + T / 2))
    if patterns:
        out["patterns"] = {}
        t0, t1 = e(1) + T / 2, e(5) + T / 2
        for name, (en, toggle, q0) in PATTERNS.items():
            c = w[name]
            _ends_at(c, vdd, t1, (q0 + 5) % 2 if toggle and not en else q0, f"{corner} pattern {name}")
            out["patterns"][name] = {
                "supply": energy(c, vdd, t0, t1) / 4,
                "clock_source": bench.integral(c["t"], c["clk"] * c["i_clk"], t0, t1) / 4,
                # the clock pin's charge in the rising half of each of the four cycles, averaged
                "clock_pin_charge_swing": vdd * sum(bench.integral(c["t"], c["i_clk"], trough(k), peak(k))
                                                    for k in range(2, 6)) / 4}
    out["function"] = function_evidence(w, vdd)
    return out


def function_evidence(w, vdd) -> dict:
    """What edge 1 did to Q in copies whose EN, D and Q at that edge are known, and when Q moved: the
    Liberty's next_state, timing_type and timing_sense are judged against this."""
    seen = [(0, 1, 0, "R0"), (0, 0, 1, "F0")]      # (EN, D, Q at edge 1, copy): captures
    seen += [(en, q, q, f"S{en}{q}") for en in (0, 1) for q in (0, 1)] + [(1, 1 - q, q, f"PE1{q}") for q in (0, 1)]
    out = {"edge1": [], "q_moves_after_rising": []}
    for en, d, q, name in seen:
        c = w[name]
        after = int(bench.value_at(c["t"], c["q"], e(1) + bench.period() / 2) > vdd / 2)
        out["edge1"].append({"EN": en, "D": d, "Q": q, "next": after, "copy": name})
    T = bench.period()
    for name, c in w.items():
        for x, d in q_events(c["t"], c["q"], vdd):
            if x > e(0) - T / 4:
                out["q_moves_after_rising"].append({"copy": name, "dir": d, "phase": (x - e(0)) % T})
    return out
