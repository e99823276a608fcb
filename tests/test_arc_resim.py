"""One arc of each flop re-simulated on the extracted netlist: its Liberty table point must agree
within 5% or 2 ps, whichever is larger.

The arc is CLK->Q with Q rising at tt and the 5 fF load point, re-simulated here by a bench of its
own (not the characterizer's code): a 0..VDD sine clock at the spec frequency, D rising at the
sine's trough (its 50% crossing) a quarter period before the measured edge (the reference arrival the Liberty header
states), one earlier edge that stores the opposite value.  The delay runs from CLK's rising 50%
crossing to Q's 50% crossing.
"""
import math
import re

import pytest

from ivrclk import cells, liberty, pex, spec, spice
from ivrclk.kit import Kit

REL, FLOOR = 0.05, 2e-12
CORNER, LOAD_PF = "tt", 0.005


def gate(table: float, measured: float) -> bool:
    """The 5% / 2 ps gate (figures in seconds)."""
    return abs(measured - table) <= max(REL * abs(table), FLOOR)


def resimulate_clk_to_q(cell, corner: str, load_pf: float, run_dir) -> float:
    c = spec.corner(corner)
    vdd, f = c["vdd"], spec.sine_frequency()
    T = 1.0 / f
    edge1 = T + T / 4                         # the measured edge: the sine's second rising crossing
    t_d = edge1 - T / 4                       # D's 50% crossing at the trough before it
    ramp = spec.sine_edge_10_90() / 0.8       # a linear ramp whose 10-90% time is the index
    inst = pex.instance_line("XDUT", cell.pex_netlist,
                             {"CLK": "clk", "EN": "en", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "0"})
    deck = f"""* clk->Q re-simulation of {cell.name} at {corner}
{spice.corner_header(corner)}
.include {cell.pex_netlist}
VDD vdd 0 {vdd}
VCLK clk 0 SIN({vdd / 2} {vdd / 2} {f} 0 0 -90)
VEN en 0 0
VD d 0 PWL(0 0 {t_d - ramp / 2:.6e} 0 {t_d + ramp / 2:.6e} {vdd})
{inst}
CL q 0 {load_pf}p
.tran 2p {edge1 + T / 2:.6e}
.meas tran tclk when v(clk)={vdd / 2} rise=2
.meas tran tq when v(q)={vdd / 2} rise=1
.end
"""
    r = spice.run(deck, run_dir, "clk2q")
    if "tclk" not in r or "tq" not in r:
        raise AssertionError(f"{run_dir}/clk2q.sp: Q did not rise after the measured edge")
    assert math.isclose(r["tclk"], edge1, abs_tol=5e-12), "the bench's edge is not the sine's rising crossing"
    return r["tq"] - r["tclk"]


def table_point(cell, corner: str, load_pf: float) -> float:
    """CLK->Q rise of the committed Liberty at the load point load_pf (seconds)."""
    path = cell.liberty(corner)
    text = path.read_text()
    values = liberty.read(path)["cells"][cell.name]["pins"]["Q"]["timing"][("CLK", "rising_edge")]["cell_rise"]
    template = re.search(r"cell_rise\s*\((\w+)\)", text).group(1)
    block = re.search(r"lu_table_template\s*\(" + template + r"\)\s*\{(.*?)\}", text, re.S).group(1)
    axis = [float(x) for x in re.search(r'index_2\s*\("([^"]*)"\)', block).group(1).split(",")]
    assert len(axis) == len(values), f"{path}: cell_rise has {len(values)} values for {len(axis)} loads"
    k = min(range(len(axis)), key=lambda i: abs(axis[i] - load_pf))
    assert abs(axis[k] - load_pf) < 1e-9, f"{path}: no {load_pf} pF point on the load axis {axis}"
    return values[k] * 1e-9


@pytest.mark.parametrize("name", [c.name for c in cells.flops()])
def test_one_arc_resimulated_on_the_extracted_netlist(name, tmp_path_factory):
    cell = cells.cell(name)
    assert cell.pex_netlist.is_file(), f"{cell.pex_netlist}: missing (make pex)"
    Kit()
    table = table_point(cell, CORNER, LOAD_PF)
    run_dir = cells.BUILD / "run" / "arc_resim" / name
    measured = resimulate_clk_to_q(cell, CORNER, LOAD_PF, run_dir)
    assert gate(table, measured), (f"{cell.liberty(CORNER)}: CLK->Q rise at {LOAD_PF} pF is {table * 1e12:.1f} ps, "
                                   f"re-simulated {measured * 1e12:.1f} ps (limit 5% or 2 ps)")


@pytest.mark.parametrize("table_ps, measured_ps, ok", [
    (500.0, 524.5, True),     # 4.9% over passes
    (500.0, 525.5, False),    # 5.1% over fails
    (500.0, 475.5, True),     # 4.9% under passes
    (500.0, 474.5, False),    # 5.1% under fails
    (30.0, 31.9, True),       # on a small figure the 2 ps floor decides: 1.9 ps passes
    (30.0, 32.1, False),      # 2.1 ps fails
    (30.0, 27.9, False),
])
def test_gate_limits(table_ps, measured_ps, ok):
    assert gate(table_ps * 1e-12, measured_ps * 1e-12) is ok
