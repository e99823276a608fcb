"""Property gates (ivrclk.properties) on the EXTRACTED netlist of every flop, at each sign-off corner:
the good netlist passes nor_trip, conditional_capture and retention; each circuit fault whose owner
(ivrclk.faults.FAULTS) is one of these gates is built into a copy of the extracted netlist, in its
own run folder build/run/properties/<cell>/<fault>/, and fails that gate with its reason.  These
gates read the netlist only, so no view is rewritten from the copy.  Each judge also gets a case just
inside and just past its limit.  (EN/CLK swapped and the EN clamps removed: tests/test_gating.py.)

Measured cost (ivrclk_sccerg_1, --jobs 2): the good netlist 9 ngspice runs, 52 s CPU (the 10 us
retention transient at ss 25 s of it, the four 22-cycle held-data transients 6 s each); the four
faults 10 runs, 29 s CPU (the keeper and feedback cuts fail at DC, so their transient is not run);
about 70 s wall.
"""
import re

import numpy as np
import pytest

from ivrclk import faults, pex, properties, spec
from ivrclk.cells import flops
from ivrclk.gating import GatingResult

FLOPS = flops()
assert FLOPS, "no flop in the registry"
IDS = [c.name for c in FLOPS]
SIGNOFF = list(spec.spec()["signoff_corners"])
PROPERTY_FAULTS = sorted(f for f, gate in faults.FAULTS.items() if gate in properties.GATES)
# what each fault's failure must say
REASONS = {
    "nor_pullup_strong": r"trip point [\d.]+ V not below VDD/2",
    "capture_gate_tied_off": r"E\(D=1 held\)/E\(D=0 held\) = .* outside \[",
    "keeper_cut": r"DC, Q=[01] clock (trough|peak) EN=[01] D=[01]: (QI|QB|Q|X) at",
    "weak_feedback_cut": r"DC, Q=[01] clock (trough|peak) EN=[01] D=[01]: (QI|QB|Q|X) at",
}


def test_every_property_fault_has_a_stated_reason():
    assert set(PROPERTY_FAULTS) == set(REASONS)


def _run_dir(cell, what):
    return properties.RUN_DIR / cell.name / what


def _extracted(cell):
    try:
        return pex.ensure_extracted(cell)
    except pex.ExtractionError as e:
        pytest.fail(f"property gates of {cell.name} need its extracted netlist: {e}")


@pytest.fixture(scope="module")
def good(remembered):
    """{(gate, corner): Verdict} of the cell's extracted netlist."""
    def run(cell):
        vs = properties.check(cell, _extracted(cell), SIGNOFF, _run_dir(cell, "good"))
        return {(v.gate, v.corner): v for v in vs}
    return remembered(run, key=lambda c: c.name)


@pytest.fixture(scope="module")
def faulty(remembered):
    """{corner: Verdict} of the fault's owner gate on a copy of the extracted netlist with it built in."""
    def run(cell, fault):
        _extracted(cell)
        netlist = faults.write(cell, fault, _run_dir(cell, fault) / f"{cell.name}.pex.spice")
        vs = properties.check(cell, netlist, SIGNOFF, _run_dir(cell, fault), [faults.FAULTS[fault]])
        return {v.corner: v for v in vs}
    return remembered(run, key=lambda c, f: (c.name, f))


@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("gate", list(properties.GATES))
@pytest.mark.parametrize("cell", FLOPS, ids=IDS)
def test_extracted_netlist_passes(cell, gate, corner, good):
    v = good(cell)[(gate, corner)]
    assert v.netlist == cell.pex_netlist.resolve()
    assert v.ok, str(v)


@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("fault", PROPERTY_FAULTS)
@pytest.mark.parametrize("cell", FLOPS, ids=IDS)
def test_fault_fails_its_gate(cell, fault, corner, faulty):
    v = faulty(cell, fault)[corner]
    assert properties.RUN_DIR / cell.name / fault in v.netlist.parents
    assert v.gate == faults.FAULTS[fault]
    assert not v.ok, f"{fault} passed: {v}"
    assert re.search(REASONS[fault], v.reason), v.reason


@pytest.mark.parametrize("cell", FLOPS, ids=IDS)
def test_held_energy_limit_is_stated_with_its_measurements(cell):
    """The manifest states the ratio with the values measured on the good cell, inside it."""
    limit = properties.held_energy_limit(cell)
    measured = cell.manifest["properties"]["held_energy_ratio"]["measured"]
    assert set(measured) == set(SIGNOFF)
    for r in measured.values():
        assert 1 / limit < r < limit


@pytest.mark.parametrize("cell", FLOPS, ids=IDS)
def test_watched_nets_found_by_connectivity(cell):
    c = properties.circuit(cell, _extracted(cell))
    cc = cell.manifest["conditional_capture"]
    net = pex.parse(cell.pex_netlist)
    dev = next(e for e in net.devices if e.name == "X" + cc["device"])
    assert {pex.net_of(dev.nodes[0]), pex.net_of(dev.nodes[2])} <= set(c.set_stack)
    assert c.set_node in c.set_stack and c.qi in c.reset_stack
    assert len({c.q, c.qb, c.qi, c.set_node}) == 4
    assert not ({"VDD", "VSS"} & (set(c.set_stack) | set(c.reset_stack)))


def test_missing_limit_is_named():
    c = FLOPS[0]
    bare = type(c)(c.name, c.dir, {k: v for k, v in c.manifest.items() if k != "properties"})
    with pytest.raises(properties.PropertyError, match=r"manifest.yaml: no properties"):
        properties.held_energy_limit(bare)


def test_missing_nor_output_is_named():
    c = FLOPS[0]
    odd = type(c)(c.name, c.dir, dict(c.manifest, clock_nor={"output": "NOSUCH", "input": "CLK"}))
    with pytest.raises(properties.PropertyError, match=r"no net NOSUCH"):
        properties.nor_trip(odd, _extracted(c), SIGNOFF[0], _run_dir(c, "never_run"))


# --- each judge just inside and just past its limit ----------------------------------------

@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("delta,ok", [(-0.001, True), (+0.001, False)])
def test_nor_trip_limit(corner, delta, ok):
    vdd = float(spec.corner(corner)["vdd"])
    assert properties.nor_trip_judge(vdd / 2 + delta, vdd)[0] == ok


@pytest.mark.parametrize("crossings,ok", [(0, True), (1, False)])
def test_held_data_crossing_limit(crossings, ok):
    got, reason = properties.conditional_capture_judge({(1, "S1.n0.Metal1"): crossings, (0, "X"): 0}, 1e-14, 1e-14, 1.25)
    assert got == ok
    assert ok or "D=Q=1 held: S1 crosses VDD/2 1 times" in reason


@pytest.mark.parametrize("ratio,ok", [(1.2499, True), (1.2501, False), (1 / 1.2499, True), (1 / 1.2501, False)])
def test_held_energy_ratio_limit(ratio, ok):
    assert properties.conditional_capture_judge({}, ratio * 1e-14, 1e-14, 1.25)[0] == ok


def _circuit():
    return properties.Circuit("Q", "QB", "QI", "X", ("S1", "X"), ("QI", "R1"))


@pytest.mark.parametrize("q", [0, 1])
@pytest.mark.parametrize("offset,ok", [(-0.001, True), (+0.001, False)])
def test_retention_dc_level_limit(q, offset, ok):
    """A storage node at DC within 10% of VDD of its rail holds; 1 mV further does not."""
    vdd, c = 1.2, _circuit()
    case = (q, 0, 1, q)
    away = properties.LEVEL_TOLERANCE * vdd + offset
    levels = {(case, "QI.n0.Metal1"): abs(q * vdd - away), (case, "QB"): (1 - q) * vdd, (case, "X"): vdd}
    lost = properties.retention_dc_judge(levels, c, vdd)
    assert (lost == {}) == ok
    assert ok or list(lost) == [(case, "QI")]


@pytest.mark.parametrize("peak,ok", [(0.599, True), (0.601, False)])
def test_retention_transient_crossing_limit(peak, ok):
    """A storage trace reaching 1 mV short of VDD/2 holds; 1 mV past it crosses (and back: twice)."""
    t = np.linspace(0, 10e-6, 101)
    v = peak * (1 - abs(t - 5e-6) / 5e-6)        # up from 0 V to the peak at 5 us and back
    case = (0, 1, 0, 0)
    moved = properties.retention_transient_judge({(case, "QI.n0.Metal1"): (t, v)}, 1.2)
    assert (moved == {}) == ok
    if not ok:
        (key, (k, first)), = moved.items()
        assert key == (case, "QI") and k == 2 and 4.9e-6 < first < 5.1e-6


@pytest.mark.parametrize("crossings,ok", [(0, True), (1, False)])
def test_retention_while_gated_limit(crossings, ok):
    r = GatingResult("tt", 1, "n.spice", {"QI.n0.Metal1": crossings, "S1": 5}, [], (1.2, 1.2))
    got, reason = properties.retained_while_gated(r, _circuit())
    assert got == ok, reason          # S1 is no storage node: the gating gate judges it


@pytest.mark.parametrize("level,ok", [(0.901, True), (0.899, False)])
def test_retention_while_gated_q_level(level, ok):
    r = GatingResult("tt", 1, "n.spice", {}, [], (1.2, level * 1.2))
    assert properties.retained_while_gated(r, _circuit())[0] == ok
