"""LVS gate: the kit's run_lvs.py, each cell's GDS against its HAND CDL (cells/<c>/<c>.cdl), judged
from the .lvsdb with pin names and the .SUBCKT port order compared (about 5 s per cell); and copies of
each hand CDL damaged just past the gate's limits, each of which LVS alone must fail."""
import re

import klayout.db as db
import pytest

from _signoff import RUN, ensure_gds, run_parallel, result, swap_pair, target_ids, targets
from ivrclk import CELLS_DIR, ROOT, lvs
from ivrclk.cells import registry

CASE_C02 = ROOT.parent / "shared" / "cases" / "c-02"
GRID_UM = 0.005     # the kit's manufacturing grid: the deck compares MOS W and L exactly, so one step is past it


@pytest.fixture(scope="module")
def lvs_runs():
    jobs = {c.name: (lambda c=c: lvs.run(ensure_gds(c), c.cdl_path, RUN / c.name / "lvs"))
            for c in targets()}
    return run_parallel(jobs)


@pytest.mark.parametrize("name", target_ids())
def test_lvs_matches_hand_cdl(lvs_runs, name):
    res = result(lvs_runs, name)
    assert res.passed, f"{name}: LVS mismatch ({res.lvsdb}):\n  " + "\n  ".join(res.problems)
    assert res.layout_pins == res.schematic_pins


@pytest.mark.parametrize("name", list(registry()))
def test_schematic_is_the_hand_cdl(name):
    """The schematic side is the committed hand CDL, never a netlist derived from the layout."""
    c = registry()[name]
    assert c.cdl_path == CELLS_DIR / name / f"{name}.cdl" and c.cdl_path.is_file()
    assert lvs.subckt_name(c.cdl_path) == name


def test_strict_top_ports(tmp_path):
    cmd = lvs.command(tmp_path / "a.gds", tmp_path / "a.cdl", tmp_path)
    assert not any("ignore_top_ports_mismatch" in a for a in cmd)
    assert not any(a.startswith("--layout_netlist") for a in cmd)


def test_top_cell_must_be_the_subckt(tmp_path):
    """run_lvs.py aborts on a top-name mismatch while its summary says PASS: we refuse first."""
    ly = db.Layout()
    ly.create_cell("not_the_subckt")
    gds = tmp_path / "renamed.gds"
    ly.write(str(gds))
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".SUBCKT x A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(lvs.LvsError, match="renamed.gds"):
        lvs.run(gds, cdl, tmp_path / "run")


def test_missing_netlist_names_the_file(tmp_path):
    ly = db.Layout()
    ly.create_cell("x")
    gds = tmp_path / "x.gds"
    ly.write(str(gds))
    with pytest.raises(lvs.LvsError, match="absent.cdl"):
        lvs.run(gds, tmp_path / "absent.cdl", tmp_path / "run")


def test_device_size_mismatch_fails(tmp_path):
    """KLayout pairs a device whose W differs "with warning": that is a failure here (as Netgen's
    property errors are).  Kit inv_1 layout against its CDL with the NMOS W changed."""
    from ivrclk.drc import write_kit_cell
    gds = write_kit_cell("sg13g2_inv_1", tmp_path / "sg13g2_inv_1.gds")
    cdl = lvs.write_kit_cdl("sg13g2_inv_1", tmp_path / "sg13g2_inv_1.cdl")
    text = cdl.read_text()
    assert "w=740.00n" in text
    cdl.write_text(text.replace("w=740.00n", "w=800.00n"))
    res = lvs.run(gds, cdl, tmp_path / "run")
    assert not res.passed
    assert any(p.startswith("device") for p in res.problems), res.problems


# ---- damaged copies of each hand CDL: LVS alone must fail each ---------------------------------
def swapped_ports(text: str, name: str, a: str, b: str) -> str:
    """The CDL with ports a and b swapped in the .SUBCKT line only (the body untouched)."""
    m = re.search(rf"^\.SUBCKT\s+{name}\s+(.*)$", text, re.M | re.I)
    ports = m.group(1).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return text[:m.start(1)] + " ".join(ports) + text[m.end(1):]


def device_size_off(text: str, param: str) -> str:
    """The CDL with the first M device's W or L one grid step larger."""
    m = re.search(rf"^M\S+\s.*?\b{param}=([0-9.]+)u", text, re.M | re.I)
    new = f"{float(m.group(1)) + GRID_UM:.3f}u"
    return text[:m.start(1)] + new + text[m.end(1) + 1:]


DAMAGES = {
    "ports_swapped": lambda c, t: swapped_ports(t, c.name, *swap_pair(c)),
    "w_one_grid_step": lambda c, t: device_size_off(t, "W"),
    "l_one_grid_step": lambda c, t: device_size_off(t, "L"),
}


def damaged_cdl(c, kind):
    path = RUN / c.name / "lvs_damage" / kind / f"{c.name}.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = c.cdl_path.read_text()
    damaged = DAMAGES[kind](c, text)
    assert damaged != text
    path.write_text(damaged)
    return path


@pytest.fixture(scope="module")
def damaged_runs():
    jobs = {(c.name, kind): (lambda c=c, kind=kind: lvs.run(ensure_gds(c), damaged_cdl(c, kind),
                                                             RUN / c.name / "lvs_damage" / kind / "run"))
            for c in targets() for kind in DAMAGES}
    jobs.update({("c-02", f.name): (lambda f=f: lvs.run(ensure_gds(registry()["ivrclk_sccerg_1"]), f,
                                                         RUN / "c-02" / f.stem))
                 for f in sorted(CASE_C02.glob("*.cdl"))})
    return run_parallel(jobs)


@pytest.mark.parametrize("kind", list(DAMAGES))
@pytest.mark.parametrize("name", target_ids())
def test_lvs_fails_a_damaged_hand_cdl(damaged_runs, name, kind):
    res = result(damaged_runs, (name, kind))
    assert not res.passed, f"{name}: LVS passed a hand CDL with {kind}"
    want = "port order" if kind == "ports_swapped" else "device"
    assert any(p.startswith(want) for p in res.problems), res.problems


def test_case_c02_each_copy_fails(damaged_runs):
    """shared/cases/c-02 (issue 18): the built ivrclk_sccerg_1 GDS against each damaged copy: a mismatch."""
    files = sorted(CASE_C02.glob("*.cdl"))
    assert len(files) == 3, f"{CASE_C02}: the case's three CDL copies are missing (shared/ lies beside the repository)"
    for f in files:
        res = result(damaged_runs, ("c-02", f.name))
        assert not res.passed, f"{f.name}: LVS passed"


@pytest.mark.parametrize("name", target_ids())
def test_port_order_check_at_its_limit(name, tmp_path):
    """The declared order passes; the same ports with one pair swapped (the least change) fails; a
    kit cell (declared None) is not checked."""
    c = registry()[name]
    assert lvs.port_order_problems(c.cdl_path, name, c.pins) == []
    bad = tmp_path / f"{name}.cdl"
    bad.write_text(swapped_ports(c.cdl_path.read_text(), name, *swap_pair(c)))
    assert lvs.port_order_problems(bad, name, c.pins)
    assert lvs.port_order_problems(bad, name, None) == []
    assert lvs.declared_ports(name) == c.pins and lvs.declared_ports("sg13g2_inv_1") is None
