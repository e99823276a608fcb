"""Extraction: kpex 2.5D RC of every registry cell, normalised so benches wire it by port name,
and no device terminal left floating.  Hand-written kpex-form cases check the floating rule
and the rail tie; kit cells check the kpex wrapper end to end (about 15 s of CPU in all, plus
about 15 s per registry cell whose netlist is missing or older than its GDS)."""
from collections import Counter
from pathlib import Path

import pytest

from ivrclk import BUILD, pex
from ivrclk.cdl import NetlistError
from ivrclk.cells import Cell, registry
from ivrclk.kit import Kit

CASES = Path(__file__).parent / "cases" / "pex"
CASE_PORTS = ["A", "Y", "VDD", "VSS"]
RUN = BUILD / "run" / "pex" / "tests"


def _extracted(c):
    try:
        return pex.ensure_extracted(c)
    except pex.ExtractionError as e:
        pytest.fail(str(e))


# --- registry cells ------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(registry()))
def test_cell_extracts_with_no_floating_terminal(name):
    c = registry()[name]
    net = pex.parse(_extracted(c))
    assert net.ports == c.pins, f"{c.pex_netlist}: ports {net.ports}, schematic order {c.pins}"
    assert pex.check_floating(net) == []


@pytest.mark.parametrize("name", sorted(registry()))
def test_cell_extracted_devices_match_the_schematic(name):
    """Same device count, models and sizes as the hand CDL (kpex keeps one line per device)."""
    c = registry()[name]
    net = pex.parse(_extracted(c))
    sub = c.subckt()

    def sizes(devs):
        return Counter((m, round(w, 3), round(l, 3)) for m, w, l in devs)

    params = lambda d: dict(p.split("=", 1) for p in d.value.split() if "=" in p)
    extracted = sizes((d.model, float(params(d)["w"]) * 1e6, float(params(d)["l"]) * 1e6) for d in net.devices)
    schematic = sizes((d.model, d.w, d.l) for d in sub.devices)
    assert len(net.devices) == len(sub.devices), f"{c.pex_netlist}: {len(net.devices)} devices, CDL {len(sub.devices)}"
    assert extracted == schematic


@pytest.mark.parametrize("name", sorted(registry()))
def test_cell_extracted_netlist_is_instantiated_by_port_name(name):
    c = registry()[name]
    path = _extracted(c)
    bench = {p: f"bench_{p}" for p in c.pins}
    line = pex.instance_line("XDUT", path, bench)
    assert line.split()[1:-1] == [bench[p] for p in pex.parse(path).ports]
    with pytest.raises(NetlistError, match=str(path)):
        pex.instance_line("XDUT", path, {p: p for p in c.pins[1:]})


# --- the floating rule on hand-written kpex-form cases --------------------------------------

def _case(name):
    return pex.parse(CASES / name)


def test_good_case_has_no_floating_terminal():
    raw = _case("buf_good_raw.spice")
    assert pex.check_floating(raw) == []
    net = pex.normalise(raw, CASE_PORTS)
    assert pex.check_floating(net) == []
    assert net.ports == CASE_PORTS
    assert not any("$" in n or "\\" in n for n in net.nodes())
    assert not any("->" in h for h in net.header), "nothing to tie in the good case"


def test_floating_drain_case_fails():
    """A terminal on a node that nothing else touches (tests/cases/pex/buf_floating_drain_raw.spice)."""
    net = pex.normalise(_case("buf_floating_drain_raw.spice"), CASE_PORTS)
    problems = pex.check_floating(net)
    assert len(problems) == 1
    # canonical sub-node name: net Y, drain of device X_3 (kpex's Y.P7.nSD)
    assert "Y.X_3.D" in problems[0] and "nothing else touches" in problems[0]
    assert "buf_floating_drain_raw.spice" in problems[0]


def test_open_gate_case_fails_and_is_not_tied():
    """A gate sub-node joined to its net by a capacitor only: floats at DC; only rail diffusions
    are ever tied, so normalising must not hide it."""
    raw = _case("buf_open_gate_raw.spice")
    for net in (raw, pex.normalise(raw, CASE_PORTS)):
        problems = pex.check_floating(net)
        assert len(problems) == 1 and "no resistor" in problems[0]
        assert r"\$3.P1.GatPoly" in problems[0] or "_3.X_3.G" in problems[0]   # raw / canonical name


def test_one_resistor_is_the_difference():
    """Just inside: the good case.  Just past: the same with the one resistor to a gate removed."""
    text = (CASES / "buf_good_raw.spice").read_text()
    assert pex.check_floating(pex.parse(CASES / "good", text)) == []
    cut = "\n".join(l for l in text.splitlines() if not l.startswith("Rext_6 "))
    assert len(pex.check_floating(pex.parse(CASES / "cut", cut))) == 1


def test_butted_source_is_an_error_naming_the_node():
    """Our cells draw every source contact: a rail diffusion sub-node that no resistor joins to
    its rail is an error naming it, never tied in silence."""
    raw = _case("buf_butted_source_raw.spice")
    problems = pex.check_floating(raw)
    assert len(problems) == 1 and "VSS.P0.nSD" in problems[0]
    with pytest.raises(pex.ExtractionError, match=r"buf_butted_source_raw.spice.*VSS\.P0\.nSD.*rail"):
        pex.normalise(raw, CASE_PORTS)


def test_good_case_is_not_an_error():
    """Just inside: the same buffer with the resistor from the source to VSS."""
    assert pex.check_floating(pex.normalise(_case("buf_good_raw.spice"), CASE_PORTS)) == []


def test_kit_cell_butted_source_is_tied_and_said_so():
    """Only the kit's reference cells (their layout is not ours) may be tied, and the header lists it."""
    raw = _case("buf_butted_source_raw.spice")
    net = pex.normalise(raw, CASE_PORTS, tie_kit_diffusion=True)
    assert pex.check_floating(net) == []
    assert "VSS.P0.nSD" not in net.nodes()
    assert any("VSS.P0.nSD -> VSS" in h for h in net.header)
    # a capacitor that became VSS-VSS is dropped
    assert not any(e.kind == "C" and e.nodes[0] == e.nodes[1] for e in net.elements)


def test_butted_source_is_not_tied_when_not_a_rail():
    raw = _case("buf_butted_source_raw.spice")
    net = pex.normalise(raw, CASE_PORTS, rails=("VDD",), tie_kit_diffusion=True)
    assert len(pex.check_floating(net)) == 1


def test_port_mismatch_names_the_file():
    with pytest.raises(NetlistError, match="buf_good_raw.spice"):
        pex.normalise(_case("buf_good_raw.spice"), ["A", "Z", "VDD", "VSS"])


def test_bad_line_names_file_and_line(tmp_path):
    p = tmp_path / "bad.spice"
    p.write_text(".SUBCKT c A B\nX1 A B\n.ENDS c\n")
    with pytest.raises(NetlistError, match=r"bad.spice:2"):
        pex.parse(p)


# --- the kpex wrapper on kit cells -----------------------------------------------------------

def test_kit_inverter_extracts_end_to_end():
    out = pex.extract_kit_cell("sg13g2_inv_1", RUN)
    net = pex.parse(out)
    assert net.ports == pex.kit_cell_ports("sg13g2_inv_1")
    assert pex.check_floating(net) == []
    assert len(net.devices) == 2
    assert any(n.endswith(".GatPoly") for n in net.nodes()), "the 2.5D sub-nodes are kept"


def test_lvs_mismatch_raises_naming_the_gds():
    """kpex exits 0 when LVS does not match: the wrapper must not."""
    gds = pex.write_kit_cell_gds("sg13g2_inv_1", RUN)
    with pytest.raises(pex.ExtractionError, match=rf"{gds}.*did not match"):
        pex.run_kpex(gds, "sg13g2_inv_1", CASES / "sg13g2_inv_1_wrong_pmos.cdl", RUN / "mismatch")


def test_unreadable_gds_raises_naming_it_and_keeps_the_old_netlist(tmp_path):
    gds = tmp_path / "broken.gds"
    gds.write_text("not a GDS\n")
    out = tmp_path / "out.pex.spice"
    out.write_text("* previous netlist\n")
    with pytest.raises(pex.ExtractionError, match=rf"(?s){gds}.*Stream has unknown format"):
        pex.extract(gds, "sg13g2_inv_1", Kit().stdcell_cdl, pex.kit_cell_ports("sg13g2_inv_1"), out,
                    tmp_path / "kpex")
    assert out.read_text() == "* previous netlist\n"


def test_missing_gds_names_the_build_step():
    c = next(iter(registry().values()))
    ghost = Cell("ivrclk_no_such_cell", c.dir, dict(c.manifest, name="ivrclk_no_such_cell"))
    with pytest.raises(pex.ExtractionError, match=rf"{ghost.gds}.*ivrclk.layout"):
        pex.extract_cell(ghost)
