"""OpenSTA: our Liberty files read cleanly; the routed block meets setup and hold at every sign-off
corner; the slack gate and the hold planning catch what they must."""
import os

import pytest

from ivrclk import block, sta
from ivrclk.cells import registry
from ivrclk.kit import Kit
from ivrclk.spec import corners, fastest_period, signoff_corners

RUN = block.BUILD / "run" / "block" / "sta"
CASES = block.ROOT / "tests" / "cases"


def session_key() -> str:
    return os.environ.get("PYTEST_XDIST_TESTRUNUID") or str(os.getpid())


# ---- Liberty read check -----------------------------------------------------------------------
VIEWS = [(n, early) for n, c in registry().items() for early in ((False, True) if c.manifest["kind"] == "flop" else (False,))]


@pytest.mark.parametrize("corner", [c["name"] for c in corners()])
@pytest.mark.parametrize("cell,early", VIEWS, ids=[f"{n}{'-early' if e else ''}" for n, e in VIEWS])
def test_our_liberty_reads_without_warnings(cell, early, corner):
    lib = registry()[cell].liberty(corner, early)
    assert lib.exists(), f"{lib}: missing (make goldens)"
    assert sta.liberty_messages(lib, RUN / "liberty", f"{lib.stem}") == []


def test_liberty_check_passes_the_kit_liberty():
    assert sta.liberty_messages(Kit().stdcell_lib["tt"], RUN / "liberty", "kit_tt") == []


def test_liberty_check_catches_unsupported_constructs():
    msgs = sta.liberty_messages(CASES / "liberty_unsupported.lib", RUN / "liberty", "damaged")
    assert any("unknown port ENB" in m for m in msgs)
    assert any("missing rise_transition" in m for m in msgs)


def test_liberty_check_names_a_missing_file():
    with pytest.raises(sta.StaError, match="no_such.lib"):
        sta.liberty_messages(CASES / "no_such.lib", RUN / "liberty")


# ---- slack gate -------------------------------------------------------------------------------
@pytest.mark.parametrize("slack, fails", [(0.0, False), (1e-4, False), (-1e-4, True)])
def test_slack_gate_at_zero(slack, fails):
    t = sta.Timing({("tt", "max"): {"stage2/D": 1.0}, ("tt", "min"): {"stage2/D": slack}})
    assert bool(t.failures()) == fails


# ---- timing of the unrouted chain (cheap, no flow needed) -------------------------------------
def _chain(run_dir, cells, extra_sdc=""):
    run_dir.mkdir(parents=True, exist_ok=True)
    net, sdc = run_dir / "netlist.v", run_dir / "constraint.sdc"
    net.write_text(block.netlist_text(cells))
    sdc.write_text(block.sdc_text() + extra_sdc)
    return net, sdc


def test_setup_failure_is_reported():
    """The chain with the clock period cut to 1/50: setup must fail at every corner."""
    cells = block.block_cells()
    period = block.clock_period_ns() / 50
    net, sdc = _chain(RUN / "setup_damage", cells,
                      f"create_clock -name sine -period {period} [get_ports {block.port_names()['clock']}]\n")
    t = sta.check_timing(net, block.block_spec()["name"], sdc, block.sta_libs(cells), RUN / "setup_damage")
    for c in signoff_corners():
        assert t.worst(c["name"], "max") < 0


def test_hold_planning_adds_delay_gates_where_hold_fails():
    """With a hold uncertainty just past the chain's own hold slack, planning must add hold-fix
    cells in front of the flops whose hold it breaks; just inside it adds none; past the limit it
    must give up."""
    cells = block.block_cells()
    net, sdc = _chain(RUN / "hold_probe", cells)
    t = sta.check_timing(net, block.block_spec()["name"], sdc, block.sta_libs(cells), RUN / "hold_probe")
    inner = [s for (c, k), by in t.slacks.items() if k == "min"
             for e, s in by.items() if e.startswith("stage") and e.endswith("/D") and e != "stage1/D"]
    margin = min(inner)
    assert margin > 0, "unrouted chain should meet hold with its own delay cells only"
    tight = margin + 0.01
    short = {int(e[len("stage"):-len("/D")]) for (c, k), by in t.slacks.items() if k == "min"
             for e, s in by.items() if e.startswith("stage") and e.endswith("/D") and e != "stage1/D" and s < tight}
    assert short
    delays = block.plan_delays(cells, RUN / "hold_plan_tight",
                               extra_sdc=f"set_clock_uncertainty -hold {tight} [get_clocks sine]\n")
    assert all(delays[i - 1] >= 1 for i in short), (short, delays)
    delays_ok = block.plan_delays(cells, RUN / "hold_plan_loose",
                                  extra_sdc=f"set_clock_uncertainty -hold {margin - 0.01} [get_clocks sine]\n")
    assert delays_ok[1:] == [0] * (len(delays_ok) - 1)
    with pytest.raises(block.BlockError, match="still fails"):
        block.plan_delays(cells, RUN / "hold_plan_impossible",
                          extra_sdc=f"set_clock_uncertainty -hold {block.clock_period_ns()} [get_clocks sine]\n")


# ---- the signed-off clock range in the Liberty --------------------------------------------------
@pytest.mark.parametrize("fraction, violated", [(0.2, True), (0.99, True), (1.0, False), (2.0, False)])
def test_liberty_flags_a_clock_faster_than_the_signed_off_range(fraction, violated):
    """CLK's min_period is the range's fastest sine: a clock just past it (99% of its period) is
    flagged by OpenSTA, the fastest itself and slower ones are not."""
    cells = block.block_cells()
    period = fastest_period() * 1e9 * fraction
    run = RUN / f"clock_range_{fraction:g}"
    net, sdc = _chain(run, cells)
    sdc.write_text(block.sdc_text(dict(block.sdc_values(), clock_period_ns=period)))
    found = sta.clock_pulse_violations(net, block.block_spec()["name"], sdc, block.sta_libs(cells), run)
    ours = [l for l in found if "/CLK" in l]
    assert bool(ours) == violated, found


# ---- the routed block -------------------------------------------------------------------------
@pytest.fixture(scope="module")
def routed():
    return block.routed_once(session_key())


def test_routed_block_meets_setup_and_hold(routed):
    t = block.routed_timing(routed.cells, routed.results, RUN / "routed")
    ends = {f"stage{i}/{p}" for i, st in enumerate(routed.stages, 1) for p in (st.flop.data, st.flop.enable)}
    ends.add(block.port_names()["q"])
    for c in signoff_corners():
        for kind in sta.KINDS:
            timed = set(t.slacks[(c["name"], kind)])
            assert ends <= timed, f"{c['name']} {kind}: untimed endpoints {sorted(ends - timed)}"
            print(f"{c['name']} {'setup' if kind == 'max' else 'hold'} worst slack "
                  f"{t.worst(c['name'], kind):.4f} ns")
    assert t.failures() == []
