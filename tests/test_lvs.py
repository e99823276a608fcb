"""LVS gate: the kit's run_lvs.py, each cell's GDS against its HAND CDL (cells/<c>/<c>.cdl), judged
from the .lvsdb with pin names compared (about 5 s per cell)."""
import klayout.db as db
import pytest

from _signoff import RUN, ensure_gds, run_parallel, result, target_ids, targets
from ivrclk import CELLS_DIR, lvs
from ivrclk.cells import registry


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
