"""The Liberty views of every registry cell (flops from ivrclk.char, every other cell from
ivrclk.comb): regenerated in CI into build/ from our own benches and compared with the committed
views/lib/ files (every figure within 1% or its floor, 0.5 ps for times), read by OpenSTA, and the
gate itself checked just inside and just past its limits.

Regeneration takes the extracted netlist when the cell has a GDS (else the schematic) and runs at
most --jobs ngspice processes (make test passes its JOBS); it is cached in build/char/ by an input
hash (netlist, char.py, spice.py, spec.yaml), a failure as well as a success.  Measured on the extracted
netlist: 438 ngspice runs and 6.8 CPU-minutes at tt and ss (with the four energy-per-cycle patterns),
434 runs and 6.4 CPU-minutes at ff: 20 CPU-minutes for the three; a delay cell about 55 runs and
under half a CPU-minute a corner; the rest of this file takes seconds.
The gate compares every entry: each number within 1% or its kind's floor (no floor hides x2, x0.5 or a
flipped sign on an entry above 5 ps, 0.5 aJ, 0.05 fF or 1 pW), every other attribute as text.
"""
import itertools
import json
import math
import re

import pytest

from ivrclk import char, liberty
from ivrclk.cells import flops, registry
from ivrclk.kit import Kit
from ivrclk.spec import corner as spec_corner, sine_edge_10_90, spec

CORNERS = list(spec()["corners"])
FLOPS = flops()
ids = [c.name for c in FLOPS]
CELLS = list(registry().values())          # every cell: the gate covers them all
cell_ids = [c.name for c in CELLS]
COMB = [c for c in CELLS if c.manifest["kind"] != "flop"]
comb_ids = [c.name for c in COMB]
# every Liberty file: each cell's late view, and each flop's early (min) view beside it
VIEWS = [(c, False) for c in CELLS] + [(c, True) for c in CELLS if liberty.has_early_view(c)]
view_ids = [f"{c.name}{'-early' if early else ''}" for c, early in VIEWS]
EARLY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture(scope="session")
def regenerated(remembered):
    """Build a cell's Liberty into build/lib/ (once per session; a failure too)."""
    def build(cell):
        liberty.build([cell], CORNERS, update=False)
        return {(c, early): liberty.build_liberty(cell.name, c, early) for c in CORNERS for early in (False, True)}
    return remembered(build, key=lambda cell: cell.name)


def golden_text(cell, corner, early=False):
    p = cell.liberty(corner, early)
    if not p.exists():
        pytest.fail(f"{p}: no committed Liberty (golden); run `python -m ivrclk.liberty --update`")
    return p.read_text()


# --- the golden comparison -----------------------------------------------------------------
@pytest.mark.parametrize("cell,early", VIEWS, ids=view_ids)
@pytest.mark.parametrize("corner", CORNERS)
def test_golden_exists(cell, early, corner):
    golden_text(cell, corner, early)


@pytest.mark.parametrize("cell,early", VIEWS, ids=view_ids)
@pytest.mark.parametrize("corner", CORNERS)
def test_regenerated_equals_golden(cell, early, corner, regenerated):
    new = regenerated(cell)[(corner, early)]
    diffs = liberty.compare(golden_text(cell, corner, early), new.read_text(), str(cell.liberty(corner, early)), str(new))
    assert not diffs, "regenerated Liberty differs from the committed one:\n" + "\n".join(diffs[:20])


def _q_tables(text, cell_name):
    q = liberty.read_text(text)["cells"][cell_name]["pins"]["Q"]["timing"][("CLK", "rising_edge")]
    return {t: q[t] for t in EARLY_TABLES}


def early_view_problems(late: str, early: str, cell_name: str) -> list:
    """The early view is the late one but for the library name, its header and the four Q tables,
    each entry of which is no larger than the late view's (the fastest history bounds from below)."""
    out = []
    body = lambda t: re.sub(r"^library \((\w+?)(_early)?\)", r"library (\1)", t.split("*/", 1)[1], flags=re.M)
    strip = lambda t: re.sub(r"(%s) \(ivrclk_delay_sine_x_load\) \{\s*values \(\"[^\"]*\"\);" % "|".join(EARLY_TABLES), r"\1", body(t))
    if strip(late) != strip(early):
        out.append("the early view differs from the late one outside the four CLK->Q tables")
    if not re.search(r"^library \(\w+_early\)", early, re.M):
        out.append("the early view's library name lacks _early")
    lt, et = _q_tables(late, cell_name), _q_tables(early, cell_name)
    for t in EARLY_TABLES:
        for i, (a, b) in enumerate(zip(lt[t], et[t])):
            if b > a:
                out.append(f"{t}[{i}]: early {b} ns above late {a} ns")
    return out


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
@pytest.mark.parametrize("corner", CORNERS)
def test_early_view_is_the_late_one_but_faster_clk_to_q(cell, corner):
    """Issue 16: a hold (min) analysis reads the early view; it differs from the late view only in the
    CLK->Q tables, and never exceeds them.  Just past: one early entry a step above the late one, or
    one other entry changed, fails."""
    late, early = golden_text(cell, corner), golden_text(cell, corner, early=True)
    assert early_view_problems(late, early, cell.name) == []
    lt = _q_tables(late, cell.name)["cell_fall"][1]
    key = [k for k in liberty.figures(early) if "/cell_fall(" in k][1]
    assert early_view_problems(late, liberty.perturb(early, key, value=f"{lt + 1e-4:.6g}"), cell.name)
    other = [k for k in liberty.figures(early) if "/rise_constraint(" in k][0]
    assert early_view_problems(late, liberty.perturb(early, other, factor=1.001), cell.name)


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
def test_regenerated_measurements_equal_golden(cell, regenerated):
    regenerated(cell)
    gold_p, new_p = liberty.figures_json(cell.name), liberty.figures_json(cell.name, liberty.BUILD_DOC)
    if not gold_p.exists():
        pytest.fail(f"{gold_p}: no committed measurement figures; run `python -m ivrclk.liberty --update`")
    gold, new = json.loads(gold_p.read_text()), json.loads(new_p.read_text())
    assert gold["netlist"]["sha"] == new["netlist"]["sha"], "committed figures come from another netlist"
    for c, g in gold["corners"].items():
        for mode, fig in g.get("patterns", {}).items():
            for k, v in fig.items():
                assert liberty.within(v * 1e12, new["corners"][c]["patterns"][mode][k] * 1e12, "energy"), (c, mode, k)


@pytest.mark.parametrize("cell", CELLS, ids=cell_ids)
def test_committed_liberty_comes_from_extracted_netlist_once_it_exists(cell):
    assert cell.gds.exists() and cell.pex_netlist.exists(), f"{cell.name}: no layout or extraction (make pex)"
    for c in CORNERS:
        head = golden_text(cell, c).split("*/", 1)[0]
        assert "(extracted, sha256" in head, f"{cell.liberty(c)} was not characterized from the extracted netlist"


# --- the gate itself: 1% or the floor, on each side -------------------------------------------
def _some_key(text, table):
    return [k for k in liberty.figures(text) if f"/{table}(" in k][1]


@pytest.mark.parametrize("cell", CELLS, ids=cell_ids)
@pytest.mark.parametrize("factor,ok", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_gate_relative_limit(cell, factor, ok):
    text = golden_text(cell, "tt")
    key = _some_key(text, "cell_rise")     # 0.3-0.6 ns: 1% = 3-6 ps, above the 0.5 ps floor
    assert liberty.figures(text)[key][0] * 0.01 > liberty.ABS_FLOOR["time"]
    diffs = liberty.compare(text, liberty.perturb(text, key, factor=factor))
    assert (not diffs) == ok, diffs


@pytest.mark.parametrize("cell", CELLS, ids=cell_ids)
def test_gate_catches_a_halved_delay(cell):
    text = golden_text(cell, "tt")
    key = _some_key(text, "cell_fall")
    diffs = liberty.compare(text, liberty.perturb(text, key, factor=0.5))
    assert len(diffs) == 1 and key in diffs[0]


@pytest.mark.parametrize("kind", sorted(liberty.ABS_FLOOR))
@pytest.mark.parametrize("side", [+1, -1])
def test_gate_absolute_floor(kind, side):
    floor = liberty.ABS_FLOOR[kind]
    small = floor * 10          # 1% of it is a tenth of the floor: the floor decides
    assert liberty.within(small, small + side * 0.9 * floor, kind)
    assert not liberty.within(small, small + side * 1.1 * floor, kind)


# magnitudes above which x2 and x0.5 must show, in Liberty units (5 ps, 0.5 aJ, 0.05 fF, 1 pW); axes,
# voltages, temperatures and every other number: any change
MAGNITUDE = {"time": 5e-3, "energy": 5e-7, "cap": 5e-5, "leakage": 1.0}


def _entries_above(corner):
    out = []
    for cell in CELLS:
        p = cell.liberty(corner)
        if p.exists():
            out += [pytest.param(cell, corner, k, id=f"{cell.name}-{corner}-{k.split('cell(', 1)[-1]}")
                    for k, (v, kind, _, _) in liberty.figures(p.read_text()).items()
                    if kind != liberty.TEXT and abs(v) > MAGNITUDE.get(kind, 0.0)]
    return out


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
@pytest.mark.parametrize("cell,corner,key", [c for corner in CORNERS for c in _entries_above(corner)])
def test_gate_catches_x2_half_and_sign_of_every_entry(cell, corner, key, factor):
    """No floor hides a factor of 2, a half or a flipped sign on an entry above the magnitudes (the gated
    CLK internal_power, ~2 aJ, passed x2, x5 and x0 under a 10 aJ floor)."""
    text = golden_text(cell, corner)
    diffs = liberty.compare(text, liberty.perturb(text, key, factor=factor))
    assert any(d.startswith(f"{key}:") for d in diffs), diffs


def _floor_governed(corner):
    """One entry per cell and kind whose floor, not 1%, decides (|value| x 1% < floor)."""
    out = []
    for cell in CELLS:
        if not cell.liberty(corner).exists():
            continue
        seen = set()
        for k, (v, kind, _, _) in liberty.figures(cell.liberty(corner).read_text()).items():
            if kind in liberty.ABS_FLOOR and v != 0 and abs(v) * liberty.REL_TOL < liberty.ABS_FLOOR[kind] and kind not in seen:
                seen.add(kind)
                out.append(pytest.param(cell, corner, k, kind, id=f"{cell.name}-{corner}-{kind}-{k.split('cell(', 1)[-1]}"))
    return out


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("cell,corner,key,kind", [c for corner in CORNERS for c in _floor_governed(corner)])
def test_gate_floor_on_an_entry(cell, corner, key, kind, side):
    """Just inside (0.9 x the floor) passes, just past (1.1 x) fails, on a committed entry the floor decides
    (time: EN setup rise, ~5 ps; energy: the gated CLK and D entries, ~1-6 aJ)."""
    text = golden_text(cell, corner)
    floor = liberty.ABS_FLOOR[kind]
    assert not liberty.compare(text, liberty.perturb(text, key, offset=side * 0.9 * floor))
    diffs = liberty.compare(text, liberty.perturb(text, key, offset=side * 1.1 * floor))
    assert len(diffs) == 1 and diffs[0].startswith(key), diffs


def _text_attributes():
    out = []
    for cell in CELLS:
        if cell.liberty("tt").exists():
            out += [pytest.param(cell, k, id=f"{cell.name}-{k.split('cell(', 1)[-1]}")
                    for k, (_, kind, _, _) in liberty.figures(cell.liberty("tt").read_text()).items() if kind == liberty.TEXT]
    return out


# another valid word for the attributes whose every other text a reader would refuse
OTHER_VALUE = {"timing_sense": ("positive_unate", "negative_unate"), "timing_type": ("falling_edge", "rising_edge")}


@pytest.mark.parametrize("cell,key", _text_attributes())
def test_gate_compares_every_attribute(cell, key):
    """Each attribute that is no number (timing_sense, timing_type, when, function, units ...): the same
    word passes whether quoted or not, another value fails, and so does its absence."""
    text = golden_text(cell, "tt")
    value, _, s, e = liberty.figures(text)[key]
    name = key.rsplit("/", 1)[-1]
    if re.fullmatch(r"\w+", value):
        requoted = value if text[s] == '"' else f'"{value}"'
        assert not liberty.compare(text, liberty.perturb(text, key, value=requoted)), "the same text, quoted"
    if name in OTHER_VALUE:
        other = next(v for v in OTHER_VALUE[name] if v != value)
    else:
        other = value + "x" if not name.endswith("()") else value.replace(",", ",x")
    other = f'"{other}"' if text[s] == '"' else other
    assert liberty.compare(text, liberty.perturb(text, key, value=other)), f"{key} changed to {other}"
    if not name.endswith("()"):
        line_start, line_end = text.rfind("\n", 0, s) + 1, text.find("\n", e) + 1
        assert liberty.compare(text, text[:line_start] + text[line_end:]), f"{key} removed"


@pytest.mark.parametrize("cell", CELLS, ids=cell_ids)
def test_gate_wants_the_same_table_axes(cell):
    text = golden_text(cell, "tt")
    key = [k for k in liberty.figures(text) if "/index_2[" in k][0]
    assert liberty.compare(text, liberty.perturb(text, key, factor=1.0 + 1e-6))


def test_gate_counts_missing_figures():
    text = golden_text(FLOPS[0], "tt")
    cut = text.replace("cell_leakage_power", "cell_leakage_note")
    assert any("only" in d for d in liberty.compare(text, cut))


# --- what the files say ------------------------------------------------------------------------
@pytest.mark.parametrize("cell", FLOPS, ids=ids)
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_content(cell, corner):
    lib = liberty.read(cell.liberty(corner))
    assert lib["library"] == liberty.library_name(corner, cell.name)
    for edge in ("rise", "fall"):
        assert lib["attrs"][f"slew_lower_threshold_pct_{edge}"] == "10"
        assert lib["attrs"][f"slew_upper_threshold_pct_{edge}"] == "90"
        assert lib["attrs"][f"input_threshold_pct_{edge}"] == "50"
    c = lib["cells"][cell.name]
    assert c["ff"] == {"next_state": cell.manifest["next_state"], "clocked_on": "CLK"}
    assert c["pins"]["CLK"]["clock"] == "true"
    assert c["pins"]["Q"]["function"] == "IQ"
    q = c["pins"]["Q"]["timing"][("CLK", "rising_edge")]
    assert len(q["cell_rise"]) == len(char.LOADS_PF)
    assert all(a < b for a, b in zip(q["cell_rise"], q["cell_rise"][1:])), "clk->Q must grow with load"
    assert all(a < b for a, b in zip(q["rise_transition"], q["rise_transition"][1:]))
    for pin in ("D", "EN"):
        for check in ("setup_rising", "hold_rising"):
            assert set(c["pins"][pin]["timing"][("CLK", check)]) == {"rise_constraint", "fall_constraint"}
    assert len(c["leakage"]) == 16
    assert math.isclose(c["cell_leakage_power"], sum(c["leakage"].values()) / 16, rel_tol=1e-5)
    text = cell.liberty(corner).read_text()
    assert f'index_1 ("{sine_edge_10_90() * 1e9:.6g}")' in text   # the sine's 10-90% edge, one point
    assert f"voltage_map (VDD, {spec_corner(corner)['vdd']:.6g});" in text


# --- a combinational cell's file ---------------------------------------------------------------
KIT_DELAY_CELLS = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")


def _truth(expr: str, levels: dict) -> int:
    """A Liberty or Verilog Boolean expression (! ~ & ^ | and parentheses) at 0/1 levels, read with Python's
    integer operators (& binds before ^ before |, as in both languages), not with ivrclk.logic."""
    py = re.sub(r"[!~]", "1-", expr)
    return eval(py, {"__builtins__": {}}, dict(levels)) & 1


def _kit_axes(corner):
    """[(index_1 ns at the kit's 20/80 thresholds, index_2 pF)] of the kit's delay cells' cell_rise tables."""
    text = Kit().stdcell_lib[corner].read_text()
    out = []
    for name in KIT_DELAY_CELLS:
        body = text[text.index(f"cell ({name})"):]
        m = re.search(r'cell_rise \(\w+\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\)', body)
        out.append(([float(x) for x in m.group(1).split(",")], [float(x) for x in m.group(2).split(",")]))
    return out


@pytest.mark.parametrize("cell", COMB, ids=comb_ids)
@pytest.mark.parametrize("corner", CORNERS)
def test_comb_liberty_content(cell, corner):
    path = cell.liberty(corner)
    lib = liberty.read(path)
    text = path.read_text()
    assert lib["library"] == liberty.library_name(corner, cell.name)
    for edge in ("rise", "fall"):
        assert lib["attrs"][f"slew_lower_threshold_pct_{edge}"] == "10"
        assert lib["attrs"][f"slew_upper_threshold_pct_{edge}"] == "90"
        assert lib["attrs"][f"input_threshold_pct_{edge}"] == "50"
        assert lib["attrs"][f"output_threshold_pct_{edge}"] == "50"
    vdd = spec_corner(corner)["vdd"]
    assert f"voltage_map (VDD, {vdd:.6g});" in text
    pins = cell.manifest["pins"]
    inputs = [p["name"] for p in pins if p["use"] not in ("power", "ground") and p["direction"] == "input"]
    (out,) = [p["name"] for p in pins if p["use"] not in ("power", "ground") and p["direction"] == "output"]
    c = lib["cells"][cell.name]
    states = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    want = cell.manifest["verilog_function"]
    x = c["pins"][out]
    assert [_truth(x["function"], s) for s in states] == [_truth(want, s) for s in states], x["function"]

    # axes: at least 5 x 5, spanning every kit delay cell's (its 20/80 slews as 10-90 times of a linear ramp: x 4/3)
    tmpl = re.search(r"lu_table_template \(ivrclk_delay_slew_x_load\) \{(.*?)\}", text, re.S).group(1)
    slews = [float(v) for v in re.search(r'index_1 \("([^"]*)"\)', tmpl).group(1).split(",")]
    loads = [float(v) for v in re.search(r'index_2 \("([^"]*)"\)', tmpl).group(1).split(",")]
    assert len(slews) >= 5 and len(loads) >= 5 and slews == sorted(slews) and loads == sorted(loads)
    for kit_slews, kit_loads in _kit_axes(corner):
        assert slews[0] <= min(kit_slews) + 1e-9 and slews[-1] >= max(kit_slews) * 4 / 3 - 1e-6
        assert loads[0] <= min(kit_loads) + 1e-9 and loads[-1] >= max(kit_loads) - 1e-9
    assert float(x["max_capacitance"]) == loads[-1] and float(x["min_capacitance"]) == loads[0]

    # one timing and one internal_power group per (input, state of the others) in which the output follows the input
    expect = {}
    for pin in inputs:
        for s in states:
            if s[pin]:
                continue
            lo, hi = _truth(want, s), _truth(want, dict(s, **{pin: 1}))
            if lo != hi:
                others = {k: v for k, v in s.items() if k != pin}
                when = "&".join(k if v else f"!{k}" for k, v in others.items())
                expect[(pin, "combinational") + ((when,) if when else ())] = "positive_unate" if hi > lo else "negative_unate"
    assert set(x["timing"]) == set(expect)
    sense = {m.group(1): m.group(2) for m in re.finditer(
        r'related_pin : "(\w+)";\s*timing_sense : (\w+);\s*timing_type : combinational;(?!\s*when)', text)}
    for key, tables in x["timing"].items():
        if len(key) == 2:
            assert sense[key[0]] == expect[key], key
        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            rows = tables[t]
            assert len(rows) == len(slews) and all(len(r) == len(loads) for r in rows), (key, t)
            for r in rows:            # more load: slower, every slew
                assert all(a < b for a, b in zip(r, r[1:])), (key, t, r)
        for t in ("cell_rise", "cell_fall"):     # a slower input ramp: a later output, every load
            for j in range(len(loads)):
                col = [r[j] for r in tables[t]]
                assert all(a < b for a, b in zip(col, col[1:])), (key, t, j, col)
        pw = x["internal_power"][key[0] if len(key) == 2 else (key[0], key[2])]
        # the convention: the rising output draws C_L*VDD^2 from VDD and the falling none, so rise - fall
        # grows by VDD^2 per unit load (pF x V^2 = pJ); the internal energies themselves hardly depend on the load
        for i in range(len(slews)):
            d = [r - f for r, f in zip(pw["rise_power"][i], pw["fall_power"][i])]
            slope = (d[-1] - d[0]) / (loads[-1] - loads[0])
            assert slope == pytest.approx(vdd ** 2, rel=0.03), (key, i, slope)

    # every input: a capacitance, the axis' max_transition; leakage: every input state, mean
    for pin in inputs:
        p = c["pins"][pin]
        assert 0.3e-3 < float(p["capacitance"]) < 10e-3, (pin, p["capacitance"])
        assert float(p["max_transition"]) == slews[-1]
    whens = {"&".join(k if v else f"!{k}" for k, v in s.items()) for s in states}
    assert set(c["leakage"]) == whens
    assert math.isclose(c["cell_leakage_power"], sum(c["leakage"].values()) / len(whens), rel_tol=1e-5)
    assert all(v > 0 for v in c["leakage"].values())


@pytest.mark.parametrize("cell,early", VIEWS, ids=view_ids)
def test_opensta_reads_every_corner(cell, early):
    out = liberty.sta_read([cell.liberty(c, early) for c in CORNERS])
    for c in CORNERS:
        assert f"library {liberty.library_name(c, cell.name, early)}" in out


def test_opensta_reports_a_broken_file(tmp_path):
    text = golden_text(FLOPS[0], "tt").replace("timing_type : rising_edge;", "timing_type : rising_edgy;")
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    with pytest.raises(liberty.LibertyError, match="bad.lib"):
        liberty.sta_read([bad])


# --- the power convention ------------------------------------------------------------------------
def predicted_active_energy(lib_cell, load_pf, vdd):
    """Per cycle with D toggling every cycle (EN low), as STA adds it from the Liberty: CLK pin energy
    (mean of the two no-change states with EN low) + the D transition (rise with Q low, fall with Q
    high) + the mean Q arc energy + C_L*VDD^2/2."""
    clk = lib_cell["pins"]["CLK"]["internal_power"]
    nochange = sum(clk[w]["rise_power"][0] + clk[w]["fall_power"][0] for w in ("!EN&!D&!Q", "!EN&D&Q")) / 2
    d = lib_cell["pins"]["D"]["internal_power"]
    d_pair = d["!EN&!Q"]["rise_power"][0] + d["!EN&Q"]["fall_power"][0]
    q = lib_cell["pins"]["Q"]["internal_power"]["CLK"]
    i = list(char.LOADS_PF).index(load_pf)
    return (nochange + (d_pair + q["rise_power"][i] + q["fall_power"][i]) / 2 + load_pf * vdd * vdd / 2) * 1e-12


POWER_CONVENTION_TOL = 0.01   # the same 1% as every other figure


def convention_holds(predicted, measured):
    return abs(predicted - measured) <= POWER_CONVENTION_TOL * measured


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
@pytest.mark.parametrize("corner", spec()["signoff_corners"])   # the corners with energy patterns
def test_power_convention_predicts_active_energy(cell, corner):
    lib = liberty.read(cell.liberty(corner))["cells"][cell.name]
    figs = json.loads(liberty.figures_json(cell.name).read_text())["corners"][corner]
    measured = figs["patterns"]["active"]["supply"]
    predicted = predicted_active_energy(lib, figs["patterns_load_pf"], figs["vdd"])
    assert convention_holds(predicted, measured), (predicted, measured)


@pytest.mark.parametrize("rel,ok", [(0.009, True), (-0.009, True), (0.011, False), (-0.011, False)])
def test_power_convention_gate_limits(rel, ok):
    assert convention_holds(1.0 + rel, 1.0) == ok


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
@pytest.mark.parametrize("corner", CORNERS)
def test_power_tables_follow_the_stated_convention(cell, corner):
    """Q arc energy + no-change cycle energy + C_L*VDD^2/2 = the measured cycle energy, every load."""
    lib = liberty.read(cell.liberty(corner))["cells"][cell.name]
    f = json.loads(liberty.figures_json(cell.name).read_text())["corners"][corner]
    q = lib["pins"]["Q"]["internal_power"]["CLK"]
    d = lib["pins"]["D"]["internal_power"]
    # input pins: a pulse's excess less the change of the CLK fall entry STA books during it, half each way
    clk = lib["pins"]["CLK"]["internal_power"]

    def clk_fall(en, d, q):
        return clk[f"{'' if en else '!'}EN&{'' if d else '!'}D&{'' if q else '!'}Q"]["fall_power"][0] * 1e-12
    shifts = f["pin_pulse_clock_shift_j"]
    for pin, states in f["pin_pulse_excess_j"].items():
        for when, excess in states.items():
            level = {n.lstrip("!"): int(not n.startswith("!")) for n in when.split("&")}
            if pin == "D":    # D away from Q and back, EN as stated
                start, during = (level["EN"], level["Q"], level["Q"]), (level["EN"], 1 - level["Q"], level["Q"])
            else:             # EN from low when D = Q, from high when D != Q
                en = int(level["D"] != level["Q"])
                start, during = (en, level["D"], level["Q"]), (1 - en, level["D"], level["Q"])
            assert shifts[pin][when] == pytest.approx(clk_fall(*during) - clk_fall(*start), rel=1e-5, abs=2e-19)
            pw = lib["pins"][pin]["internal_power"][when]
            assert (pw["rise_power"][0] + pw["fall_power"][0]) * 1e-12 == pytest.approx(
                excess - shifts[pin][when], rel=1e-5, abs=2e-19), (pin, when)
            assert pw["rise_power"] == pw["fall_power"], (pin, when)
    d_of = {"rise": d["!EN&!Q"]["rise_power"][0], "fall": d["!EN&Q"]["fall_power"][0]}
    for edge in ("rise", "fall"):
        for i, load in enumerate(f["loads_pf"]):
            total = ((q[f"{edge}_power"][i] + d_of[edge]) * 1e-12 + f["nochange_active_j"]
                     + load * 1e-12 * f["vdd"] ** 2 / 2)
            assert total == pytest.approx(f[f"{edge}_cycle_energy_j"][i], rel=1e-5, abs=2e-19), (edge, load)


def _states(names):
    import itertools
    return {"&".join(n if v else f"!{n}" for n, v in zip(names, bits))
            for bits in itertools.product((0, 1), repeat=len(names))}


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
@pytest.mark.parametrize("corner", CORNERS)
def test_internal_power_covers_every_state(cell, corner):
    """STA books no internal energy in a state no 'when' covers (the clock edge of every capture)."""
    pins = liberty.read(cell.liberty(corner))["cells"][cell.name]["pins"]
    assert set(pins["CLK"]["internal_power"]) == _states(("EN", "D", "Q"))
    assert set(pins["D"]["internal_power"]) == _states(("EN", "Q"))
    assert set(pins["EN"]["internal_power"]) == _states(("D", "Q"))


def test_clk_internal_power_is_half_a_cycle_each():
    lib = liberty.read(FLOPS[0].liberty("tt"))["cells"][FLOPS[0].name]
    for when, pw in lib["pins"]["CLK"]["internal_power"].items():
        assert pw["rise_power"] == pw["fall_power"], when
    gated = lib["pins"]["CLK"]["internal_power"]["EN&D&Q"]["rise_power"][0]
    active = lib["pins"]["CLK"]["internal_power"]["!EN&D&Q"]["rise_power"][0]
    assert gated < 0.05 * active, "gating must stop the clock energy"


# --- bad input and failed builds --------------------------------------------------------------------
def test_write_atomic_keeps_the_old_file_on_failure(tmp_path):
    p = tmp_path / "view.lib"
    p.write_text("committed")
    with pytest.raises(TypeError):
        liberty.write_atomic(p, object())      # fails while writing
    assert p.read_text() == "committed"
    assert [x.name for x in tmp_path.iterdir()] == ["view.lib"], "no temp file left behind"


def test_reader_names_file_and_line(tmp_path):
    bad = tmp_path / "broken.lib"
    bad.write_text("library (x) {\n  cell (y) {\n    area 3;\n  }\n}\n")
    with pytest.raises(liberty.LibertyError, match=r"broken.lib:3"):
        liberty.read(bad)
    with pytest.raises(liberty.LibertyError, match="missing.lib"):
        liberty.read(tmp_path / "missing.lib")


def test_missing_area_is_an_error(tmp_path):
    from dataclasses import replace
    c = FLOPS[0]
    ghost = replace(c, name="no_such_cell")
    with pytest.raises(liberty.AreaError, match="no_such_cell"):
        liberty.cell_area(ghost)


# ---- the setup/hold tables' data-edge axis (issue 7) -------------------------------------------------
@pytest.mark.parametrize("cell", FLOPS, ids=ids)
@pytest.mark.parametrize("corner", CORNERS)
def test_constraint_tables_carry_the_data_edge_axis(cell, corner):
    """D and EN setup/hold tables: a constrained-pin transition axis of at least 4 points from 20 ps
    (a real data edge) up to the sine's own 10-90% edge, one value per point."""
    text = cell.liberty(corner).read_text()
    tmpl = re.search(r"lu_table_template \(ivrclk_constraint_sine\) \{(.*?)\}", text, re.S).group(1)
    assert "variable_2 : constrained_pin_transition;" in tmpl
    axis = [float(x) for x in re.search(r'index_2 \("([^"]*)"\)', tmpl).group(1).split(",")]
    assert len(axis) >= 4 and axis == sorted(axis)
    assert axis[0] <= 0.020 + 1e-9
    assert axis[-1] == pytest.approx(sine_edge_10_90() * 1e9, rel=1e-5)
    for m in re.finditer(r"(rise|fall)_constraint \(ivrclk_constraint_sine\) \{\s*values \(\"([^\"]*)\"\)", text):
        assert len(m.group(2).split(",")) == len(axis), m.group(0)
