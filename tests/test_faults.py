"""The circuit faults (ivrclk.faults) are built as stated into a copy of each flop's extracted
netlist: the named device changed, moved or gone, everything else untouched.  No simulation here:
the gates that must catch each fault are tested in test_properties, test_limits and test_gating."""
import pytest

from ivrclk import faults, pex
from ivrclk.cells import flops

FLOPS = flops()
assert FLOPS, "no flop in the registry"
RUN = pex.BUILD / "run" / "faults"


def _devices(path):
    return {e.name: e for e in pex.parse(path).devices}


def _built(cell, fault):
    pex.ensure_extracted(cell)
    return faults.write(cell, fault, RUN / cell.name / f"{fault}.pex.spice")


@pytest.mark.parametrize("fault", sorted(faults.FAULTS))
@pytest.mark.parametrize("cell", FLOPS, ids=[c.name for c in FLOPS])
def test_fault_changes_the_netlist_and_nothing_else(cell, fault):
    good, bad = _devices(cell.pex_netlist), _devices(_built(cell, fault))
    changed = {n for n in good if n not in bad or (good[n].nodes, good[n].value) != (bad[n].nodes, bad[n].value)}
    assert changed, f"{fault} changed no device"
    assert set(bad) <= set(good), "a fault adds no device"
    if fault.endswith("_cut") or fault == "en_clamp_removed":
        assert changed == set(good) - set(bad), "a cut only removes devices"


@pytest.mark.parametrize("cell", FLOPS, ids=[c.name for c in FLOPS])
def test_nor_faults_re_skew_the_stated_side(cell):
    good = _devices(cell.pex_netlist)
    strong = _devices(_built(cell, "nor_pullup_strong"))
    weak = _devices(_built(cell, "nor_pulldown_weak"))
    down, up = faults.nor_devices(cell, pex.parse(cell.pex_netlist))
    for e in up:
        assert "pmos" in e.model and strong[e.name].value != good[e.name].value
    for e in down:
        assert "nmos" in e.model
        l_good = float(faults._params(good[e.name])["l"])
        assert float(faults._params(weak[e.name])["l"]) == pytest.approx(2 * l_good)


@pytest.mark.parametrize("cell", FLOPS, ids=[c.name for c in FLOPS])
def test_capture_gate_is_tied_on(cell):
    dev = "XM" + cell.manifest["conditional_capture"]["device"][1:]
    assert pex.net_of(_devices(cell.pex_netlist)[dev].nodes[1]) == cell.manifest["conditional_capture"]["gate"]
    assert _devices(_built(cell, "capture_gate_tied_off"))[dev].nodes[1] in ("VDD", "VSS")


@pytest.mark.parametrize("cell", FLOPS, ids=[c.name for c in FLOPS])
def test_en_and_clk_swap_exactly(cell):
    good, bad = _devices(cell.pex_netlist), _devices(_built(cell, "en_clk_swapped"))
    for name, e in good.items():
        swapped = [{"EN": "CLK", "CLK": "EN"}.get(pex.net_of(n), pex.net_of(n)) for n in e.nodes]
        assert [pex.net_of(n) for n in bad[name].nodes] == swapped


@pytest.mark.parametrize("cell", FLOPS, ids=[c.name for c in FLOPS])
def test_data_nor_d_on_top_trades_the_pullup_gates_and_drops_the_clamp(cell):
    role = cell.manifest["data_nor"]
    top, below, clamp = ("XM" + role[k][1:] for k in ("enable_pullup", "data_pullup", "clamp"))
    good, bad = _devices(cell.pex_netlist), _devices(_built(cell, "data_nor_d_on_top"))
    assert [pex.net_of(good[d].nodes[1]) for d in (top, below)] == ["EN", "D"]
    assert [pex.net_of(bad[d].nodes[1]) for d in (top, below)] == ["D", "EN"]
    assert bad[top].nodes[0] == good[top].nodes[0] and bad[below].nodes[2] == good[below].nodes[2]
    assert clamp in good and clamp not in bad
    assert set(good) - set(bad) == {clamp}


def test_unknown_fault_and_missing_role_are_named(tmp_path):
    c = FLOPS[0]
    with pytest.raises(faults.FaultError, match="no fault 'nothing'"):
        faults.build(c, "nothing", pex.parse(c.pex_netlist))
    stripped = type(c)(c.name, c.dir, {k: v for k, v in c.manifest.items() if k != "keeper"})
    with pytest.raises(faults.FaultError, match=r"manifest.yaml: no keeper role"):
        faults.build(stripped, "keeper_cut", pex.parse(c.pex_netlist))


def test_swap_needs_both_nets():
    c = FLOPS[0]
    with pytest.raises(faults.FaultError, match="no net NOWHERE"):
        faults.swap_nets(pex.parse(c.pex_netlist), "EN", "NOWHERE")
