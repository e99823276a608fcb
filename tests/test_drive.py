"""Drive strength of the combinational cells: a cell of drive k sources and sinks at least DRIVE_SHARE x k
times the current of its family's drive-1 cell (issue 8: ivrclk_hold_2 at least 1.8x ivrclk_hold_1), on
the extracted netlists at tt.  The current is the output's short-circuit current: the inputs set the output
high (low) by the cell's function and the output is held at the other rail.  Parametrized over the
registry: a family with drives 1 and k is checked as soon as both folders exist."""
from collections import defaultdict

import pytest

from ivrclk import BUILD, char, comb
from ivrclk.cells import registry

DRIVE_SHARE = 0.9          # drive k: at least 0.9 k x drive 1's current (2 -> 1.8x)
RUN = BUILD / "run" / "drive"


def _pairs():
    by_family = defaultdict(dict)
    for c in registry().values():
        if c.manifest["kind"] != "flop" and "drive" in c.manifest:
            by_family[c.manifest["family"]][int(c.manifest["drive"])] = c
    return [(f[1].name, f[k].name, k) for f in by_family.values() if 1 in f for k in sorted(f) if k > 1]


def output_current(cell, level: int, corner: str = "tt") -> float:
    """|current| the output drives into the opposite rail with the inputs setting it to `level`."""
    cc = comb.CombCell.from_manifest(cell)
    net = char.netlist_for(cell)
    states = [s for s in comb.logic.states(cc.inputs) if cc.level(s) == level]
    if not states:
        raise AssertionError(f"{cell.dir}/manifest.yaml: no input state sets {cc.output} to {level}")
    vdd = float(comb.spec_corner(corner)["vdd"])
    held = 0.0 if level else vdd
    sources = {p: f"{v * vdd:.6g}" for p, v in states[0].items()}
    sources[cc.output] = f"{held:.6g}"
    with char.Runner(RUN / cell.name, 1) as runner:
        deck = char.Deck(f"{corner}_drive_{level}", corner, runner.netlist_file(net), net, sources,
                         ".tran 1p 20p", [f".meas tran m_i find i(v{cc.output.lower()}) at=10p"],
                         output=cc.output)
        return abs(runner.run(deck)["m_i"])


def drive_ok(i1: float, ik: float, k: int) -> bool:
    return ik >= DRIVE_SHARE * k * i1


@pytest.mark.parametrize("ratio, ok", [(1.8, True), (1.79, False), (1.0, False), (2.5, True)])
def test_drive_limit_at_its_edge(ratio, ok):
    assert drive_ok(100e-6, ratio * 100e-6, 2) == ok


def test_a_drive_1_cell_posing_as_drive_2_fails():
    """The real case just past the limit: drive 1's own current against itself as drive 2."""
    c1 = registry()["ivrclk_hold_1"]
    i1 = output_current(c1, 1)
    assert not drive_ok(i1, i1, 2)


@pytest.mark.parametrize("one, other, k", _pairs(), ids=lambda v: str(v))
@pytest.mark.parametrize("level", [1, 0], ids=["sources", "sinks"])
def test_drive_k_gives_k_times_the_current(one, other, k, level):
    c1, ck = registry()[one], registry()[other]
    for c in (c1, ck):
        assert c.pex_netlist.exists(), f"{c.pex_netlist}: not extracted (make pex)"
    i1, ik = output_current(c1, level), output_current(ck, level)
    assert drive_ok(i1, ik, k), f"{other} {'sources' if level else 'sinks'} {ik * 1e6:.1f} uA, " \
                                       f"{ik / i1:.2f}x {one}'s {i1 * 1e6:.1f} uA; at least {DRIVE_SHARE * k:.2f}x"


def test_the_hold_cells_are_a_drive_pair():
    assert ("ivrclk_hold_1", "ivrclk_hold_2", 2) in _pairs()
