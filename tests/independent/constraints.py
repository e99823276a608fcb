"""Setup and hold of D and EN by our own search.

Each constraint arc (pin, direction) is swept in two variants that differ in the state the flop starts from,
so that in one variant the 'new' outcome (the pin's new value acts at the edge) moves Q and in the other
the 'old' outcome does.  Every copy starts from the stated history (Q held since the DC point, edge 0
changes nothing; EN falling: gated since the DC point), edge 1 is the test edge.  Along the arrival time x
of the pin's change (relative to the rising 50% crossing of the clock, negative = before) each copy ends in
one of: new, old, bad (glitch, unresolved), judged from a quarter period before the test edge to three
quarters after it (the next clock minimum: a second capture at the falling crossing is seen too).

Criterion (the same for every arc): an outcome is correct when Q ends within 10% of VDD of the right rail
with at most one move, and, where Q must stay, never leaves its rail by more than 10% of VDD (a glitch is
a failure); a move is on time when its clk->Q is within 10% of our own reference clk->Q for that Q direction at the
same load (timing.py: D at its reference arrival, the stated history, the fine stage's step).  Where the data
arrives:
  D, Q starting at the pin's new value: the old value arrives as late as a full-swing pulse allows (its
    ramp ends 5% of a ramp before the ramp back starts), at most at the clock minimum before the edge,
    never before the peak after edge 0;
  EN rising: setup (EN must block) with the data arriving early, at the peak after edge 0 (the fast
    capture, the hardest to block); hold (EN must not disturb the capture) with the data at the minimum
    before the edge (the slow capture, the easiest to disturb);
  EN falling: the data is there from the start (while gated it moves no internal node).
So
  setup = -(latest arrival that still gives a correct, on-time 'new' outcome), worst of both variants;
  hold  =   earliest change after the edge that still gives a correct, on-time 'old' outcome, worst of both.
Both criteria are computed; the reported figure is the larger (a capture-only setup is the smaller one).

Search: a coarse grid over the whole range, then k-ary refinement of each bracket that can still decide the
worst case, at coarse trapezoidal steps (they only bracket: at 25-60 ps a boundary sits up to ~20 ps off); then
halving at our fine stage down to 0.5 ps, Gear integration at a 4 ps step, for each arc's worst candidate and any
within NEAR of it (a fixed number of stages: counts, not seconds).  The fine stage is not the characterizer's
(trapezoidal, 5 ps) on purpose: at the 20 ps step both once shared, EN rising's setup boundary sat 27 ps from
the converged one at ff and the two benches agreed with each other, not with the circuit (issue 21,
shared/cases/c-08); Gear at 4 ps lands where trapezoidal integration at 2 ps and 1 ps does.  The figure is the
passing end of that bracket, as the characterizer's is.  Pass/fail is not always
monotonic in arrival time (data falling just after the edge can glitch Q inside a window of ~70 ps at tt):
each boundary is the edge of the contiguous passing region on its safe side, so no simulated point on the
safe side of a reported figure fails; where a predicate changed more than once it is recorded."""
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np

from ivrclk import spec

from . import bench, timing

PUSH_OUT = 0.10            # on time: clk->Q within 10% of the max clk->Q
GRID = 6                   # stage-1 points per variant (D: 570 ps apart)
REFINE = (5, 4)            # points per bracket in the later stages (then ~95 ps, ~19 ps apart)
RESOLUTION = 4e-12         # stop refining a bracket narrower than this
TMAX = (60e-12, 50e-12, 25e-12)  # ngspice max step per coarse stage: they only bracket the boundary
FINE_TMAX = timing.REF_TMAX       # the fine stage: our own step and integration method (Gear, 4 ps), not the
FINE_METHOD = timing.REF_METHOD   # characterizer's (trapezoidal, 5 ps); issue 21, shared/cases/c-08
FINE_RESOLUTION = 0.5e-12  # fine halving stops at this bracket width
FINE_STAGES = 12           # fine stages at most (~7: halvings of a ~20 ps bracket, its ends; more past an end)
FINE_REACH = 50e-12        # the fine stage moves a coarse boundary by ~20 ps at most; a variant's two
                           # boundaries lie 110-150 ps apart
NEAR = 30e-12              # candidates this close to their arc's worst are refined too: a min-for-max
                           # damage puts them in, and a coarse one may be 12 ps off
SETTLE_AFTER_EDGE = 0.75   # simulated time after the test edge, in periods: to the next clock minimum


@dataclass(frozen=True)
class Variant:
    pin: str          # D or EN
    direction: str    # direction of the pin's change: rise or fall
    start: int        # D: Q's starting value; EN: the data value to be captured
    test_edge: int
    x_range: tuple    # arrival range swept (s, relative to the test edge)
    data: str = ""    # EN rising: when the data to be captured arrived ('early' or 'late')
    kinds: tuple = ("setup", "hold")   # the constraints this variant decides
    t1090: float = None   # 10-90% time of the D and EN ramps (a point of the tables' data axis); None: the sine's

    @property
    def ramp(self) -> float:
        return bench.input_ramp() if self.t1090 is None else self.t1090 / 0.8

    @property
    def key(self):
        return f"{self.pin}_{self.direction}_{self.start}" + (f"_{self.data}" if self.data else "")

    @property
    def new_moves_q(self) -> bool:
        """Does the 'new' outcome move Q?"""
        if self.pin == "D":
            d_old = 0 if self.direction == "rise" else 1
            return self.start == d_old
        return self.direction == "fall"  # EN falling enables capture of data != Q

    def instance(self, name, x, load):
        T = bench.period()
        peak0 = bench.rising_50(0) + T / 4
        e = bench.rising_50(self.test_edge)
        ramp = self.ramp
        if self.pin == "D":
            d_old = 0 if self.direction == "rise" else 1
            d_new = 1 - d_old
            if self.start == d_old:      # long-held d_old, Q = d_old
                return bench.Instance(name, d_old, 0, [(e + x, d_new)], [], load, ramp=ramp)
            # Q = d_new captured at edge 0; d_old arrives as late as the ramps allow before d_new leaves
            # again (a minimum-width pulse): late data is this flop's slow case, so the edge's capture of
            # d_old is as easy to disturb as it gets.  Never before the peak after edge 0.
            t_old = max(peak0, min(e - T / 4, e + x - 1.05 * ramp))
            return bench.Instance(name, d_new, 0, [(t_old, d_old), (e + x, d_new)], [], load, ramp=ramp)
        dv = self.start                  # data to be captured; Q starts at its complement
        if self.direction == "rise":     # disable: EN low at the start, rises at e + x.  Data arriving
            # late (the clock minimum before the edge, the slow plateau) makes the capture EN must not
            # disturb the slow one (hold); data arriving early (the peak after edge 0) makes the capture
            # EN must stop the fast one (setup).  Both are swept; the worst of each is kept.
            t_data = e - T / 4 if self.data == "late" else peak0
            return bench.Instance(name, 1 - dv, 0, [(t_data, dv)], [(e + x, 1)], load, ramp=ramp)
        # enable: gated from the start (edge 0 a gated cycle, the history an enable follows), data = dv
        # throughout, Q = NOT dv, EN falls at e + x
        return bench.Instance(name, dv, 1, [], [(e + x, 0)], load, q0=1 - dv, ramp=ramp)

    def q0(self) -> int:
        if self.pin == "D":
            return self.start
        return 1 - self.start


def variants(t1090: float = None):
    ramp = bench.input_ramp() if t1090 is None else t1090 / 0.8
    T = bench.period()
    # earliest arrival: the pin's ramp must start after the previous change at the peak after edge 0
    early = -(bench.rising_50(1) - (bench.rising_50(0) + T / 4) - ramp) + 0.05e-9
    # EN falling (no earlier change): its ramp must start after edge 0's window, a fifth of a period on
    early_en_fall = -(T - T / 5 - ramp / 2)
    out = []
    for pin in ("D", "EN"):
        for direction in ("rise", "fall"):
            for start in (0, 1):
                if pin == "EN" and direction == "fall":
                    out.append(Variant(pin, direction, start, 1, (early_en_fall, 0.5e-9), t1090=t1090))
                elif pin == "EN":
                    for data, kinds in (("early", ("setup",)), ("late", ("hold",))):
                        out.append(Variant(pin, direction, start, 1, (early, 1.0e-9), data, kinds, t1090))
                else:
                    out.append(Variant(pin, direction, start, 1, (early, 1.0e-9), t1090=t1090))
    return out


def classify(t, q, vdd, v: Variant, x):
    """('new'|'old'|'bad', clk->Q or None) for one copy."""
    e = bench.rising_50(v.test_edge)
    q0 = v.q0()
    t_from = e - bench.period() / 4
    moves = [c for c in bench.crossings(t, q, vdd / 2, "rise") + bench.crossings(t, q, vdd / 2, "fall") if c > t_from]
    q_end = q[-1] / vdd
    at_rail = q_end < 0.1 or q_end > 0.9
    end_level = int(q_end > 0.5)
    if not at_rail:
        return "bad", None
    # staying means Q never leaves its rail by more than 10% of VDD (a glitch is no correct 'stay')
    after = np.asarray(q)[np.asarray(t) > t_from] / vdd
    stayed = bool(np.all(after < 0.1)) if q0 == 0 else bool(np.all(after > 0.9))
    if not moves and stayed:
        kind, clkq = "stay", None
    elif len(moves) == 1 and end_level != q0:
        kind, clkq = "move", moves[0] - e
    else:
        return "bad", None
    if (kind == "move") == v.new_moves_q:
        return "new", clkq
    return "old", clkq


def _run_deck(args):
    """One deck of copies [(variant, x)]; returns [(variant key, (x, outcome, clk->Q))]."""
    dut_text, corner, points, load, run_dir, name, start, tmax, method = args
    insts = [v.instance(f"x{i}", x, load) for i, (v, x) in enumerate(points)]
    tstop = bench.rising_50(1) + SETTLE_AFTER_EDGE * bench.period()
    w = bench.run(dut_text, corner, insts, tstop, tmax, run_dir, name, start=start, method=method)
    vdd = spec.corner(corner)["vdd"]
    return [(v.key, (x,) + classify(w["time"], w[f"x{i}"]["q"], vdd, v, x)) for i, (v, x) in enumerate(points)]


class Sweep:
    """All points of one variant (coarse and fine kept apart) and the brackets of its boundaries."""

    def __init__(self, v: Variant, ref_clkq: float):
        self.v = v
        self.ref = ref_clkq          # clk->Q of the Q move this variant's moving outcome makes
        self.points = []             # (x, outcome, clkq) of the coarse stages
        self.fine = []               # the same at the fine step

    def on_time(self, outcome, clkq, side):
        return outcome == side and (clkq is None or clkq <= (1 + PUSH_OUT) * self.ref)

    def predicates(self):
        """name -> (predicate on a point, True on the 'left' (early) or 'right' side)."""
        moving = "new" if self.v.new_moves_q else "old"
        preds = {
            "new": (lambda p: p[1] == "new", "left"),
            "old": (lambda p: p[1] == "old", "right"),
        }
        side = "left" if moving == "new" else "right"
        preds["on_time"] = (lambda p, m=moving: self.on_time(p[1], p[2], m), side)
        return preds

    def targets(self):
        """The boundaries this variant contributes (of setup side and hold side)."""
        if self.v.new_moves_q:
            both = {"setup": "on_time", "hold": "old"}
        else:
            both = {"setup": "new", "hold": "on_time"}
        return {k: p for k, p in both.items() if k in self.v.kinds}

    def bracket(self, pred_name, fine=False):
        """(a, b, monotonic): a = last point on the predicate's true (passing) side, b = first beyond it."""
        pred, side = self.predicates()[pred_name]
        pts = sorted(self.fine if fine else self.points)
        truth = [pred(p) for p in pts]
        xs = [p[0] for p in pts]
        if side == "right":   # mirror: true on the right
            truth = truth[::-1]
            xs = xs[::-1]
        # truth should read True...True False...False
        n_true = 0
        while n_true < len(truth) and truth[n_true]:
            n_true += 1
        monotonic = not any(truth[n_true:])
        a = xs[n_true - 1] if n_true > 0 else None
        b = xs[n_true] if n_true < len(xs) else None
        return a, b, monotonic

    def constraint(self, kind):
        """Setup (= -x) or hold (= x) of this variant: the passing end of the fine bracket, else the
        midpoint of the coarse one (a candidate too far from its arc's worst to be refined)."""
        pred = self.targets()[kind]
        a, b, mono = self.bracket(pred, fine=True)
        fine = a is not None and b is not None
        if not fine:
            a, b, mono = self.bracket(pred)
        if a is None or b is None:
            return {"value": None, "bracket": (a, b), "monotonic": mono, "bracketed": False}
        x = a if fine else 0.5 * (a + b)
        lo, hi = sorted((a, b))
        sign = -1 if kind == "setup" else 1
        return {"value": sign * x, "bracket": (a, b), "monotonic": mono, "bracketed": True, "fine": fine,
                "resolution": hi - lo, "interval": tuple(sorted((sign * lo, sign * hi)))}

    def capture_only(self, kind):
        """The same constraint by the capture criterion alone (no on-time condition), coarse."""
        a, b, _ = self.bracket("new" if kind == "setup" else "old")
        if a is None or b is None:
            return None
        return -0.5 * (a + b) if kind == "setup" else 0.5 * (a + b)


def _points_in(a, b, n):
    return list(np.linspace(a, b, n + 2)[1:-1])


def _arc(s):
    return s.v.pin, s.v.direction


def _next_fine_points(s: Sweep, pred: str) -> list:
    """Where the fine search of one boundary goes next: halving the bracket, in which the coarse bracket's
    ends stand in until simulated at the fine step (once it is RESOLUTION wide), down to FINE_RESOLUTION;
    past an end, by RESOLUTION and doubling, when the fine step moved the boundary out of it.  Only fine
    points within FINE_REACH of the coarse bracket count (a variant's other boundary has its own)."""
    ca, cb, _ = s.bracket(pred)
    lo, hi = min(ca, cb) - FINE_REACH, max(ca, cb) + FINE_REACH
    fine = [p for p in s.fine if lo <= p[0] <= hi]
    fine_xs = {p[0] for p in fine}
    probe = Sweep(s.v, s.ref)
    probe.points = fine + [p for p in s.points if p[0] in (ca, cb) and p[0] not in fine_xs]
    a, b, _ = probe.bracket(pred)
    if a is not None and b is not None:
        unverified = [x for x in (a, b) if x not in fine_xs]
        if unverified and abs(b - a) <= RESOLUTION:
            return unverified
        return [0.5 * (a + b)] if abs(b - a) > FINE_RESOLUTION else []
    _, side = s.predicates()[pred]
    xs = sorted(fine_xs) or sorted((ca, cb))
    left = (a is None) == (side == "left")     # all fine points fail: go further to the passing side
    # doubling with each fine point already past the coarse bracket on that side (the other side's points,
    # another boundary's, do not count), and never past the reach: a point there would not count, and the
    # search would wander off (it did at ff when Gear moved a boundary 10 ps past its coarse bracket)
    beyond = [x for x in xs if (x < min(ca, cb) if left else x > max(ca, cb))]
    step = RESOLUTION * 2 ** len(beyond)
    return [max(xs[0] - step, lo)] if left else [min(xs[-1] + step, hi)]


def run_constraints(dut_text, corner, load, ref_clkq: dict, run_dir, start=None, workers=2, t1090=None) -> dict:
    """ref_clkq: {'rise': s, 'fall': s} our reference clk->Q at this load (the fine step).  t1090: the
    D/EN ramps' 10-90% time (a point of the tables' data axis); None: the sine's edge."""
    sweeps = {}
    tag = "" if t1090 is None else f"_{t1090 * 1e12:g}ps"
    for v in variants(t1090):
        if v.pin == "D":
            q_move = "rise" if v.start == 0 else "fall"
        else:
            q_move = "rise" if v.start == 1 else "fall"
        sweeps[v.key] = Sweep(v, ref_clkq[q_move])

    edge_tag = tag

    def simulate(plan, tag, tmax, fine=False):
        """One deck per variant and stage: its copies share most events, so a deck of six costs little
        more than one (a deck mixing variants costs more per copy: its time steps are the union)."""
        jobs = [(dut_text, corner, [(sweeps[k].v, x) for x in xs], load, run_dir, f"sweep_{corner}{edge_tag}_{k}_{tag}",
                 start, tmax, FINE_METHOD if fine else None) for k, xs in plan.items() if xs]
        with ProcessPoolExecutor(max_workers=workers) as pool:
            for result in pool.map(_run_deck, jobs):
                for key, p in result:
                    (sweeps[key].fine if fine else sweeps[key].points).append(p)

    simulate({k: list(np.linspace(*s.v.x_range, GRID)) for k, s in sweeps.items()}, "s1", TMAX[0])
    for stage, n in enumerate(REFINE, 2):
        plan = {}
        worst = _worst_intervals(sweeps)
        for k, s in sweeps.items():
            xs = set()
            for kind, pred in s.targets().items():
                a, b, _ = s.bracket(pred)
                if a is None or b is None or abs(b - a) <= RESOLUTION:
                    continue
                c = s.constraint(kind)
                # branch and bound: skip a candidate that cannot be the worst of its arc
                if c.get("interval") and c["interval"][1] < worst[_arc(s) + (kind,)]:
                    continue
                xs.update(_points_in(min(a, b), max(a, b), n))
            plan[k] = sorted(xs)
        simulate(plan, f"s{stage}", TMAX[stage - 1])
    # fine step: the worst candidate of each arc and any within NEAR of it (a min-for-max damage must
    # stand apart from the max by more than our resolution)
    worst = _worst_intervals(sweeps)
    fine = [(k, pred) for k, s in sweeps.items() for kind, pred in s.targets().items()
            if s.constraint(kind).get("interval") and s.constraint(kind)["interval"][1] >= worst[_arc(s) + (kind,)] - NEAR]
    for stage in range(FINE_STAGES):
        plan = {}
        for k, pred in fine:
            plan.setdefault(k, set()).update(_next_fine_points(sweeps[k], pred))
        if not any(plan.values()):
            break
        simulate({k: sorted(xs) for k, xs in plan.items()}, f"f{stage}", FINE_TMAX, fine=True)

    result = {"load": load, "ref_clkq": ref_clkq, "push_out": PUSH_OUT, "variants": {}, "arcs": {},
              "t1090": t1090 if t1090 is not None else 0.8 * bench.input_ramp()}
    for k, s in sweeps.items():
        result["variants"][k] = {
            "pin": s.v.pin, "direction": s.v.direction, "start": s.v.start,
            "new_moves_q": s.v.new_moves_q, "ref": s.ref,
            "points": sorted(s.points), "fine_points": sorted(s.fine),
            "monotonic": {p: s.bracket(p)[2] for p in s.predicates()},
            "kinds": list(s.v.kinds),
            **{k: (s.constraint(k) if k in s.v.kinds else None) for k in ("setup", "hold")},
            **{f"{k}_capture_only": (s.capture_only(k) if k in s.v.kinds else None) for k in ("setup", "hold")},
        }
    for pin in ("D", "EN"):
        for direction in ("rise", "fall"):
            for kind in ("setup", "hold"):
                cands = [result["variants"][k] for k, s in sweeps.items()
                         if s.v.pin == pin and s.v.direction == direction and kind in s.v.kinds]
                vals = [c[kind]["value"] for c in cands]
                caps = [c[f"{kind}_capture_only"] for c in cands]
                ok = all(v is not None for v in vals)
                worst = max(cands, key=lambda c: c[kind]["value"]) if ok else None
                result["arcs"][f"{pin}_{direction}_{kind}"] = {
                    "value": worst[kind]["value"] if ok else None,
                    "resolution": worst[kind]["resolution"] if ok else None,
                    "fine": bool(ok and worst[kind]["fine"]),
                    "by_variant": vals,
                    "capture_only": max(caps) if all(c is not None for c in caps) else None,
                    "all_bracketed": ok,
                    "monotonic": all(all(c["monotonic"].values()) for c in cands),
                }
    return result


def _worst_intervals(sweeps):
    """Per (pin, direction, kind): the largest lower end among the candidates' intervals."""
    worst = {}
    for s in sweeps.values():
        for kind in s.targets():
            c = s.constraint(kind)
            key = _arc(s) + (kind,)
            lo = c["interval"][0] if c.get("interval") else -np.inf
            worst[key] = max(worst.get(key, -np.inf), lo)
    return worst
