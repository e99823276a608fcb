"""Verilog models of every registry cell: specify numbers equal the Liberty's (at the smallest load and
smallest transitions); a flop's behaviour Q <= D at posedge CLK while EN=0, hold while EN=1; a
combinational cell's output follows its function after the Liberty's delays (Icarus).  About 2 s."""
import itertools
import re
import subprocess
from pathlib import Path

import pytest
from liberty_parser import LP

from ivrclk import verilog
from ivrclk.cells import flops, registry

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


def _verilog_cond(when):
    """A Liberty `when` (names, !, &) as the model's if-condition, by text."""
    return "" if not when else when.replace("!", "~").replace("&", " & ").replace("|", " | ")


@pytest.mark.parametrize("name", list(registry()))
def test_committed_model_matches_the_committed_liberty(name):
    c = registry()[name]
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
                value = round(_independent_pick(lib, table) * scale, 4)
                if key:
                    expected[(key, pin.get_val(), edge)] = value
                elif kind == "combinational":
                    expected[("comb", t.get_val("related_pin"), pin.get_val(), edge, _verilog_cond(t.get_val("when")))] = value
    assert expected, f"{lib_path}: no timing arc"
    assert verilog.specify_numbers(text) == expected


COMB = [c for c in registry().values() if c.manifest["kind"] != "flop"]


@pytest.mark.parametrize("name", [c.name for c in COMB])
def test_committed_combinational_model_follows_its_function_after_the_liberty_delays(name, tmp_path):
    """Icarus compiles the committed model; each input edge that moves the output (every state of the
    others) moves it no sooner than the Liberty's delay less 1 ps and no later than 1 ps after it."""
    c = registry()[name]
    lib = LP(str(c.liberty("tt")))
    cell = lib.navigate_single("library", f"cell:{name}")
    pins = [p for p in c.manifest["pins"] if p["use"] not in ("power", "ground")]
    inputs = [p["name"] for p in pins if p["direction"] == "input"]
    (out,) = [p["name"] for p in pins if p["direction"] == "output"]
    fn = c.manifest["verilog_function"]
    arcs = {}
    for pin in cell.navigate("pin"):
        for t in pin.navigate("timing"):
            arcs[(t.get_val("related_pin"), t.get_val("when"))] = {
                e: _independent_pick(lib, t.navigate_single(f"cell_{e}")) for e in ("rise", "fall")}
    stim, expect = [], {}
    for k, (pin, when) in enumerate(arcs):
        others = [p for p in inputs if p != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            st = dict(zip(others, levels))
            w = "&".join(p if v else f"!{p}" for p, v in st.items()) or None
            if w != when:
                continue
            d = arcs[(pin, when)]
            sets = "".join(f"{p} = {v}; " for p, v in st.items())
            for edge, new in (("r", 1), ("f", 0)):
                tag = f"{k}{edge}"
                # the output's direction for this input edge, from the manifest's function
                before = eval(fn.replace("~", "1-"), {}, dict(st, **{pin: 1 - new})) & 1
                after = eval(fn.replace("~", "1-"), {}, dict(st, **{pin: new})) & 1
                delay = d["rise" if after > before else "fall"]
                stim.append(f"{sets}{pin} = {1 - new}; #5 {pin} = {new}; #{delay - 0.001:.4f} $display(\"{tag}b %b\", {out}); "
                            f"#0.002 $display(\"{tag}a %b\", {out}); #5;")
                expect[f"{tag}b"], expect[f"{tag}a"] = str(before), str(after)
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb; " + " ".join(f"reg {p} = 0;" for p in inputs) + f" wire {out};\n"
                  f"{name} dut ({', '.join(f'.{p}({p})' for p in inputs + [out])});\n"
                  "initial begin\n" + "\n".join(stim) + "\n#1 $finish; end\nendmodule\n")
    vvp = tmp_path / "tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), str(tb), str(c.verilog)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert dict(re.findall(r"^(\S+) (\S+)$", r.stdout, re.M)) == expect


@pytest.mark.parametrize("name", [c.name for c in COMB])
def test_combinational_function_differing_from_the_manifest_fails(name, tmp_path):
    c = registry()[name]
    lib = tmp_path / f"{name}__tt.lib"
    text = c.liberty("tt").read_text()
    fn = re.search(r'function : "([^"]*)";', text).group(1)
    lib.write_text(text.replace(f'function : "{fn}";', f'function : "!({fn})";'))
    with pytest.raises(verilog.LibertyError, match="manifest.yaml verilog_function"):
        verilog.write_model(c, lib, tmp_path / "x.v")
