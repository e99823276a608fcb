"""Verilog models: specify numbers equal the Liberty's (at the smallest load and smallest
transitions), behaviour Q <= D at posedge CLK while EN=0, hold while EN=1.  About 1 s."""
import re
import subprocess
from pathlib import Path

import pytest
from liberty_parser import LP

from ivrclk import verilog
from ivrclk.cells import flops

CASES = Path(__file__).parent / "cases" / "liberty"
CASE_LIB = CASES / "ivrclk_sccerg_1__tt.lib"
CASE_CELL = "ivrclk_sccerg_1"

# read off tests/cases/liberty/ivrclk_sccerg_1__tt.lib by eye: first column (smallest load 0.001 pF,
# smallest constrained transition 0.02 ns) of each table
CASE_EXPECTED = {
    ("path", "Q", "rise"): 0.3617, ("path", "Q", "fall"): 0.3788,
    ("setup", "EN", "rise"): 0.2114, ("setup", "EN", "fall"): 0.1876,
    ("hold", "EN", "rise"): 0.1453, ("hold", "EN", "fall"): 0.1217,
    ("setup", "D", "rise"): 0.0931, ("setup", "D", "fall"): 0.1342,
    ("hold", "D", "rise"): -0.0412, ("hold", "D", "fall"): 0.0623,
}


def _flop(name=CASE_CELL):
    for c in flops():
        if c.name == name:
            return c
    pytest.fail(f"no flop {name} in the registry")


def _model(lib, tmp_path, name=CASE_CELL):
    return verilog.write_model(_flop(name), lib, tmp_path / f"{name}.v").read_text()


def test_case_specify_numbers_equal_the_liberty(tmp_path):
    assert verilog.specify_numbers(_model(CASE_LIB, tmp_path)) == CASE_EXPECTED


def test_axis_order_units_and_index_order_do_not_change_the_pick(tmp_path):
    """Load axis first, loads largest first, time in ps: the same points, in ns."""
    got = verilog.specify_numbers(_model(CASES / "ivrclk_sccerg_1__tt_load_first.lib", tmp_path))
    assert got.keys() == CASE_EXPECTED.keys()
    for k, v in CASE_EXPECTED.items():
        assert got[k] == pytest.approx(v, abs=5e-5), k


def test_negative_limit_is_written_as_setuphold(tmp_path):
    text = _model(CASE_LIB, tmp_path)
    assert "$setuphold(posedge CLK, posedge D, 0.0931, -0.0412, notifier);" in text
    assert not re.search(r"\$(setup|hold)\([^)]*-\d", text), "no negative $setup/$hold limit"


def test_model_states_where_its_numbers_come_from(tmp_path):
    text = _model(CASE_LIB, tmp_path)
    assert "`timescale 1ns/1ps" in text
    assert "smallest load" in text and "ivrclk_sccerg_1__tt.lib" in text
    assert "index_2=0.001 (total_output_net_capacitance)" in text


def _simulate(model_path, tmp_path, stimulus):
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb; reg CLK = 0, EN = 0, D = 0; wire Q;\n"
                  f"{CASE_CELL} dut (.CLK(CLK), .EN(EN), .D(D), .Q(Q));\n"
                  f"initial begin\n{stimulus}\n#1 $finish; end\nendmodule\n")
    vvp = tmp_path / "tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), str(tb), str(model_path)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return re.findall(r"^(\S+) (\S+)$", r.stdout, re.M)


def test_model_captures_while_en_low_holds_while_high_and_delays_by_the_liberty(tmp_path):
    # the simulator's precision is 1 ps (`timescale 1ns/1ps): 0.3617 ns acts as 0.362 ns
    _model(CASE_LIB, tmp_path)
    path = tmp_path / f"{CASE_CELL}.v"
    stim = """
    D = 1; #5 CLK = 1; #0.361 $display("before %b", Q); #0.002 $display("after %b", Q); #2 CLK = 0;
    EN = 1; D = 0; #5 CLK = 1; #2 $display("held %b", Q); CLK = 0;
    #3 EN = 0; #2 CLK = 1; #0.378 $display("fallbefore %b", Q); #0.002 $display("fallafter %b", Q);
    """
    got = dict(_simulate(path, tmp_path, stim))
    assert got == {"before": "x", "after": "1", "held": "1", "fallbefore": "1", "fallafter": "0"}


def test_missing_liberty_says_so(tmp_path):
    missing = tmp_path / "none__tt.lib"
    with pytest.raises(verilog.LibertyError, match=rf"{missing}: no Liberty"):
        verilog.write_model(_flop(), missing, tmp_path / "x.v")


def test_function_differing_from_the_manifest_fails(tmp_path):
    lib = tmp_path / "other__tt.lib"
    lib.write_text(CASE_LIB.read_text().replace('"(D&!EN)|(IQ&EN)"', '"(D&EN)|(IQ&!EN)"'))
    with pytest.raises(verilog.LibertyError, match="manifest.yaml"):
        verilog.write_model(_flop(), lib, tmp_path / "x.v")


def test_failed_write_keeps_the_previous_model(tmp_path):
    out = tmp_path / "keep.v"
    out.write_text("// previous\n")
    lib = tmp_path / "broken__tt.lib"
    lib.write_text(CASE_LIB.read_text().replace("cell_fall (delay_sine_1x4)", "cell_fall (no_such_template)"))
    with pytest.raises(verilog.LibertyError, match="no_such_template"):
        verilog.write_model(_flop(), lib, out)
    assert out.read_text() == "// previous\n"
    assert list(tmp_path.glob("*.tmp")) == []


def test_liberty_expressions():
    names = {"D", "EN", "IQ"}
    assert verilog.liberty_expr_to_verilog("(D&!EN)|(IQ&EN)", names) == "(D & ~EN) | (IQ & EN)"
    assert verilog.liberty_expr_to_verilog("(D&EN')|IQ", names) == "(D & ~EN) | IQ"
    assert verilog.liberty_expr_to_verilog("(D|EN)'", names) == "~(D | EN)"
    with pytest.raises(verilog.LibertyError, match="unknown name"):
        verilog.liberty_expr_to_verilog("D&SE", names)


# --- committed views -----------------------------------------------------------------------

def _independent_pick(lib: LP, table: LP) -> float:
    """Smallest-load, smallest-transition point of a table, read without ivrclk.verilog."""
    tmpl = lib.navigate_single("library", f"lu_table_template:{table.get_val()}")
    idx = []
    for i in (1, 2):
        own = table.navigate_single(f"index_{i}")
        vals = (own or tmpl.navigate_single(f"index_{i}")).get_vals()
        idx.append([float(v) for v in vals])
    rows = [[float(v) for v in r] for r in table.get_LU_matrix("values")]
    i = idx[0].index(min(idx[0]))
    j = idx[1].index(min(idx[1]))
    return rows[i][j] if len(rows) > 1 or len(rows[0]) > 1 else rows[0][0]


@pytest.mark.parametrize("name", [c.name for c in flops()])
def test_committed_model_matches_the_committed_liberty(name):
    c = _flop(name)
    lib_path = c.liberty("tt")
    if not lib_path.exists():
        pytest.fail(f"{lib_path}: no committed Liberty for {name} yet, so no Verilog model can be checked")
    if not c.verilog.exists():
        pytest.fail(f"{c.verilog}: no committed model; write it with .venv/bin/python -m ivrclk.verilog {name}")
    text = c.verilog.read_text()
    assert text == verilog.model_text(c, verilog.read_timing(lib_path, name)), \
        f"{c.verilog} is out of date with {lib_path}"
    lib = LP(str(lib_path))
    unit = lib.navigate_single("library", "time_unit").get_val()
    scale = {"1ns": 1.0, "1ps": 1e-3}[unit]
    expected = {}
    cell = lib.navigate_single("library", f"cell:{name}")
    for pin in cell.navigate("pin"):
        for t in pin.navigate("timing"):
            kind = t.get_val("timing_type")
            for edge, tname in (("rise", "cell_rise"), ("fall", "cell_fall"),
                                ("rise", "rise_constraint"), ("fall", "fall_constraint")):
                table = t.navigate_single(tname)
                if table is None:
                    continue
                key = {"rising_edge": "path", "setup_rising": "setup", "hold_rising": "hold"}.get(kind)
                if key:
                    expected[(key, pin.get_val(), edge)] = round(_independent_pick(lib, table) * scale, 4)
    assert verilog.specify_numbers(text) == expected
