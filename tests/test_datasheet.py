"""The datasheet views/doc/<cell>.md: regenerated from the committed Liberty and measurement files it
must equal the committed page (so every figure in it is what the Liberty/measurements give), a few
rows are checked against the Liberty directly, the published figures are quoted as references, and
the kit reference figures regenerate within the 1% gate (about 12 transients and two kpex runs).
"""
import json
import re

import pytest

from ivrclk import compare_kit, datasheet, liberty
from ivrclk.cells import flops
from ivrclk.char import CONSTRAINT_LOAD_PF, LOADS_PF
from ivrclk.spec import corner as spec_corner, spec

FLOPS = flops()
ids = [c.name for c in FLOPS]


def committed(cell):
    if not cell.datasheet.exists():
        pytest.fail(f"{cell.datasheet}: no committed datasheet; run `python -m ivrclk.liberty --update`")
    return cell.datasheet.read_text()


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
def test_regenerated_datasheet_equals_committed(cell):
    regenerated = datasheet.render(cell, *datasheet.committed_sources(cell))
    assert regenerated == committed(cell)


def row(text, label):
    for line in text.splitlines():
        if line.startswith(f"| {label}"):
            return [c.strip() for c in line.strip("|").split("|")][1:]
    raise AssertionError(f"no row {label!r}")


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
def test_datasheet_figures_are_the_liberty_figures(cell):
    text = committed(cell)
    i = list(LOADS_PF).index(CONSTRAINT_LOAD_PF)
    for n, corner in enumerate(("tt", "ss")):
        lib = liberty.read(cell.liberty(corner))["cells"][cell.name]
        assert float(row(text, "area (um^2)")[n]) == lib["area"]
        q = lib["pins"]["Q"]["timing"][("CLK", "rising_edge")]
        assert row(text, "clk->Q, Q rising (ps)")[n] == f"{q['cell_rise'][i] * 1e3:.1f}"
        assert row(text, "clk->Q, Q falling (ps)")[n] == f"{q['cell_fall'][i] * 1e3:.1f}"
        # the tables' last point: data ramps with the sine's edge
        setup = lib["pins"]["D"]["timing"][("CLK", "setup_rising")]["rise_constraint"][-1]
        hold = lib["pins"]["D"]["timing"][("CLK", "hold_rising")]["fall_constraint"][-1]
        assert row(text, "setup D rising (ps)")[n] == f"{setup * 1e3:.1f}"
        assert row(text, "hold D falling (ps)")[n] == f"{hold * 1e3:.1f}"
    # energy per cycle: one column group (supply, power, sine source) per sign-off corner, its VDD stated
    figs = json.loads(liberty.figures_json(cell.name).read_text())["corners"]
    header = row(text, "mode")
    for n, corner in enumerate(spec()["signoff_corners"]):
        pats = figs[corner]["patterns"]
        assert header[3 * n].startswith(f"{corner} ({spec_corner(corner)['vdd']:g} V): supply energy"), header
        for label, key in (("active: D toggles every cycle", "active"), ("gated: EN high", "gated"),
                           ("active, D held at 0", "active_d0_held"), ("active, D held at 1", "active_d1_held")):
            assert row(text, label)[3 * n] == f"{pats[key]['supply'] * 1e15:.2f}", (corner, label)
            assert row(text, label)[3 * n + 2] == f"{pats[key]['clock_source'] * 1e15:.2f}", (corner, label)


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
def test_published_figures_are_references_not_marks(cell):
    text = committed(cell)
    ref = text.split("## Published reference", 1)[1]
    for figure in ("56.2 uW", "8.7 uW", "setup 40 ps", "hold 60 ps", "clk-Q 237 ps", "D-Q 282 ps"):
        assert figure in ref
    assert "never pass marks" in ref and "000_b8f235d88e0532a0.txt" in ref


def ratio_problems(text, figs, corners) -> list:
    """What the page's ratio section lacks: the heading, our gated/active and active/gated ratio at each
    sign-off corner (printed from figures.json), and the published ratios beside them as references."""
    if datasheet.RATIO_HEADING not in text:
        return [f"no section {datasheet.RATIO_HEADING!r}"]
    sec = text.split(datasheet.RATIO_HEADING, 1)[1].split("\n## ", 1)[0]
    out = []
    header = next((ln for ln in sec.splitlines() if ln.startswith("| ratio |")), None)
    if header is None:
        return ["no ratio table"]
    cols = [c.strip() for c in header.strip("|").split("|")][1:]
    if cols[:len(corners)] != list(corners) or "reference, not a pass mark" not in cols[-1]:
        out.append(f"columns {cols}: want {list(corners)} then the published reference")
    for label, f in (("gated / active, supply energy per cycle", lambda g, a: g / a),
                     ("active / gated, idle saving factor", lambda g, a: a / g)):
        try:
            cells = row(sec, label)
        except AssertionError as e:
            out.append(str(e))
            continue
        for n, c in enumerate(corners):
            pats = figs[c]["patterns"]
            want = f(pats["gated"]["supply"], pats["active"]["supply"])
            got = float(cells[n])
            if abs(got - want) > 0.005 * abs(want):
                out.append(f"{label} at {c}: printed {cells[n]}, figures give {want:.4g}")
        published = cells[len(corners)]
        need = ("8.7 / 56.2 = 0.155", "99.9% saving") if label.startswith("gated") else ("more than 1000",)
        out += [f"{label}: published {p!r} not beside ours" for p in need if p not in published]
    return out


@pytest.mark.parametrize("cell", FLOPS, ids=ids)
def test_datasheet_sets_our_ratios_beside_the_published(cell):
    """Issue 15 (shared/cases/c-04): our gated/active energy ratios per sign-off corner, recomputed from our
    runs, beside the seed paper's, marked as references."""
    text = committed(cell)
    figs = json.loads(liberty.figures_json(cell.name).read_text())["corners"]
    corners = spec()["signoff_corners"]
    assert ratio_problems(text, figs, corners) == []
    # just past: the section gone, a ratio off by 1%, a corner's columns swapped, the paper's ratio gone
    sec_start = text.index(datasheet.RATIO_HEADING)
    sec_end = text.index("\n## ", sec_start + 1)
    assert ratio_problems(text[:sec_start] + text[sec_end + 1:], figs, corners)
    line = next(ln for ln in text.splitlines() if ln.startswith("| gated / active"))
    cells_ = [c.strip() for c in line.strip("|").split("|")]
    off = line.replace(f" {cells_[1]} ", f" {float(cells_[1]) * 1.01:.4g} ", 1)
    assert ratio_problems(text.replace(line, off), figs, corners)
    inside = line.replace(f" {cells_[1]} ", f" {float(cells_[1]) * 1.004:.4g} ", 1)     # within its 0.5%
    assert ratio_problems(text.replace(line, inside), figs, corners) == []
    swapped = line.replace(f" {cells_[1]} | {cells_[2]} ", f" {cells_[2]} | {cells_[1]} ", 1)
    assert ratio_problems(text.replace(line, swapped), figs, corners)
    assert ratio_problems(text.replace("8.7 / 56.2 = 0.155", "8.7 / 56.2"), figs, corners)


def test_published_figures_match_the_reference_file():
    from pathlib import Path
    from ivrclk import ROOT
    src = ROOT.parent / "shared" / "refs" / "000_b8f235d88e0532a0.txt"
    assert src.exists(), f"{src}: the reference paper is missing (shared/ lies beside the repository)"
    text = src.read_text()
    assert re.search(r"SCCER 45\.5 11\.1 56\.6\s+45\.1\s+\(-0\.8%\)\s+11\.1\s+\(0%\)\s+56\.2", text)
    assert re.search(r"SCCER 45\.5 11\.1 56\.6\s+5\.7\s+\(99\.9\)\s+3\.0\s+\(99\.9\)\s+8\.7", text)
    assert re.search(r"SCCER 40 60 232 277 40 60 237\s+282", text)
    # the ratios the datasheet sets beside ours: Table 2's 99.9% saving and the text's 1000X
    assert "reduces their power by 1000X in the idle" in text and "more than 1000 times" in text


def test_kit_reference_regenerates_within_the_gate():
    gold_p = compare_kit.kit_json()
    if not gold_p.exists():
        pytest.fail(f"{gold_p}: no committed kit reference; run `python -m ivrclk.liberty --update`")
    gold = json.loads(gold_p.read_text())
    new = compare_kit.measure()
    assert set(new["cells"]) == set(gold["cells"])
    for cell, g in gold["cells"].items():
        assert new["cells"][cell]["area_um2"] == g["area_um2"]
        assert set(new["cells"][cell]) == set(g), (cell, sorted(g), sorted(new["cells"][cell]))
        groups = [(kind, g[kind], new["cells"][cell][kind]) for kind in ("schematic", "extracted", "kit_liberty")]
        if "sine" in g:      # the flop under our sine, per sign-off corner
            assert {c for c in g["sine"] if c in spec()["corners"]} == set(spec()["signoff_corners"])
            groups += [(f"sine {c}", g["sine"][c], new["cells"][cell]["sine"][c]) for c in spec()["signoff_corners"]]
        for kind, old_fig, new_fig in groups:
            assert set(old_fig) == set(new_fig), (cell, kind)
            for k, v in old_fig.items():
                unit = "time" if ("clk_q" in k or "delay" in k) else "energy"
                scale = 1e9 if unit == "time" else 1e12
                assert liberty.within(v * scale, new_fig[k] * scale, unit), (cell, kind, k)


def test_missing_view_is_named(tmp_path):
    c = FLOPS[0]
    libs, figs, kit = datasheet.committed_sources(c)
    with pytest.raises(datasheet.DatasheetError, match="nothing.json"):
        datasheet.render(c, libs, tmp_path / "nothing.json", kit)


def test_missing_signoff_energy_is_named(tmp_path):
    """Figures without the energy patterns of a sign-off corner: an error naming the file and the corner."""
    c = FLOPS[0]
    libs, figs, kit = datasheet.committed_sources(c)
    data = json.loads(figs.read_text())
    corner = spec()["signoff_corners"][-1]
    del data["corners"][corner]["patterns"]
    broken = tmp_path / "no_patterns.figures.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(datasheet.DatasheetError, match=rf"no_patterns.figures.json.*corner {corner}"):
        datasheet.render(c, libs, broken, kit)


# --- delay cells (manifest kind delay): one page beside the kit's three delay gates ------------------------

from pathlib import Path  # noqa: E402

from ivrclk.cells import registry  # noqa: E402

DELAYS = [c for c in registry().values() if c.manifest["kind"] == "delay"]
delay_ids = [c.name for c in DELAYS]
NUMBER = re.compile(r"[-+]?\d+(?:\.\d+)?")


def page_cells(text) -> dict:
    """{(table's first header cell, row label, column header): cell text} of every markdown table."""
    out, header = {}, None
    for line in text.splitlines():
        s = line.strip()
        if not (s.startswith("|") and s.endswith("|")):
            header = None
            continue
        row = [c.strip() for c in s.strip("|").split("|")]
        if header is None:
            header = row
        elif not all(re.fullmatch(r"-{3,}", c) for c in row):
            for col, c in zip(header[1:], row[1:]):
                out[(header[0], row[0], col)] = c
    return out


def _printed(text, i=0):
    """(value, half a unit of its last printed digit) of the i-th number of a cell."""
    nums = NUMBER.findall(text)
    s = nums[i]
    return float(s), 0.5 * 10.0 ** -(len(s.split(".")[1]) if "." in s else 0)


def delay_sheet_problems(text, cell, lib_paths, ref_path) -> list:
    """Every figure the page prints against its source: our Liberty (its entry at the bench's point) and
    delay_reference.json (ours and the kit's by one bench), each within half its last printed digit."""
    ref = json.loads(Path(ref_path).read_text())
    page = page_cells(text)
    slew, load = ref["input_edge_10_90_s"], ref["load_pf"]
    expect = {}      # (table, row, column, number index) -> value
    corners = list(lib_paths)
    for c in corners:
        lib = liberty.read(lib_paths[c])["cells"][cell.name]
        at = {t: datasheet.comb_table_at(lib_paths[c], cell.name, "X", "A", t, slew, load) * 1e3
              for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        expect["figure", "area (um^2)", c, 0] = lib["area"]
        expect["figure", "delay A->X, X rising (ps)", c, 0] = at["cell_rise"]
        expect["figure", "delay A->X, X falling (ps)", c, 0] = at["cell_fall"]
        expect["figure", "X transition rise / fall (ps)", c, 0] = at["rise_transition"]
        expect["figure", "X transition rise / fall (ps)", c, 1] = at["fall_transition"]
        expect["figure", "A capacitance (fF)", c, 0] = float(lib["pins"]["A"]["capacitance"]) * 1e3
        expect["figure", "leakage, mean of states (pW)", c, 0] = lib["cell_leakage_power"]
    our_area = liberty.read(lib_paths[corners[0]])["cells"][cell.name]["area"]
    for n in [cell.name] + list(datasheet.KIT_DELAY_GATES):
        e = ref["cells"][n]
        area = our_area if n == cell.name else e["area_um2"]
        expect["figure", "area (um^2)", n, 0] = area
        for c in corners:
            f = e[c]
            d = min(f["delay_rise"], f["delay_fall"]) * 1e12
            expect["figure", f"delay rise / fall, {c} (ps)", n, 0] = f["delay_rise"] * 1e12
            expect["figure", f"delay rise / fall, {c} (ps)", n, 1] = f["delay_fall"] * 1e12
            expect["figure", f"delay per um^2, {c} (ps/um^2)", n, 0] = d / area
            expect["figure", f"leakage, {c} (pW)", n, 0] = f["leakage"] * 1e12
            expect["figure", f"leakage per ps of delay, {c} (pW/ps)", n, 0] = f["leakage"] * 1e12 / d
            expect["figure", f"energy per transition, {c} (fJ)", n, 0] = f["energy_transition"] * 1e15
    out = []
    for (table, row, col, i), v in expect.items():
        text_ = page.get((table, row, col))
        if text_ is None:
            out.append(f"{row} | {col}: not printed")
            continue
        got, half = _printed(text_, i)
        if abs(got - v) > half * (1 + 1e-9) + 1e-12:
            out.append(f"{row} | {col} [{i}]: printed {got}, source {v:.6g}")
    return out


def _synthetic_liberty(path, cell_name, corner, scale):
    """A small Liberty of a delay cell (two slews, two loads; 0.1288 ns and 0.005 pF among them): the
    sources of a page whose every figure is known."""
    idx = '      index_1 ("0.0186, 0.1288");\n      index_2 ("0.001, 0.005");\n'
    def table(kind, a, b):
        return (f"      {kind} (delay_tmpl) {{\n{idx}"
                f'      values ("{a}, {a * 1.1:.6g}", "{b:.6g}, {b * 1.1:.6g}");\n      }}\n')
    path.write_text(
        f"library (synthetic_{corner}) {{\n  time_unit : \"1ns\";\n  capacitive_load_unit (1,pf);\n"
        "  lu_table_template (delay_tmpl) {\n    variable_1 : input_net_transition;\n"
        "    variable_2 : total_output_net_capacitance;\n  }\n"
        f"  cell ({cell_name}) {{\n    area : 9.5;\n    cell_leakage_power : {150 * scale:.6g};\n"
        "    leakage_power () {\n      when : \"!A&!X\";\n      value : 140;\n    }\n"
        "    pin (A) {\n      direction : input;\n      capacitance : 0.00152;\n    }\n"
        "    pin (X) {\n      direction : output;\n      function : \"A\";\n"
        "      timing () {\n        related_pin : \"A\";\n        timing_sense : positive_unate;\n"
        "        timing_type : combinational;\n"
        + table("cell_rise", 0.3, 0.4 * scale) + table("cell_fall", 0.31, 0.42 * scale)
        + table("rise_transition", 0.05, 0.08 * scale) + table("fall_transition", 0.06, 0.09 * scale)
        + "      }\n    }\n  }\n}\n")
    return path


def _synthetic_sources(tmp_path, cell):
    libs = {c: _synthetic_liberty(tmp_path / f"{cell.name}__{c}.lib", cell.name, c, 1.0 + 0.5 * k)
            for k, c in enumerate(spec()["signoff_corners"])}
    ref = json.loads(datasheet.DOC.joinpath(datasheet.DELAY_FILE).read_text())
    return libs, ref


def _write_ref(tmp_path, ref, name="delay_reference.json"):
    p = tmp_path / name
    p.write_text(json.dumps(ref))
    return p


@pytest.mark.parametrize("cell", DELAYS, ids=delay_ids)
def test_delay_datasheet_prints_its_sources(cell, tmp_path):
    """Rendered from known sources, every printed figure is its source's (the page's figures: the Liberty
    at the bench's point, delay_reference.json for ours and the kit's three); one changed figure is caught."""
    libs, ref = _synthetic_sources(tmp_path, cell)
    ref_path = _write_ref(tmp_path, ref)
    text = datasheet.render_delay(cell, libs, ref_path)
    assert delay_sheet_problems(text, cell, libs, ref_path) == []
    assert "| delay A->X, X rising (ps) | 440.0 | 660.0 |" in text      # 0.44 ns at tt, x1.5 at ss
    for old, new in (("| 440.0 |", "| 441.0 |"), ("| 9.5 |", "| 19 |")):
        assert old in text
        damaged = text.replace(old, new, 1)
        assert delay_sheet_problems(damaged, cell, libs, ref_path), (old, new)
    # the like-for-like ratios are the page's own figures' ratios
    like = datasheet.delay_like_for_like(cell, libs, ref_path)
    sd3 = ref["cells"]["sg13g2_dlygate4sd3_1"]["tt"]
    ours = ref["cells"][cell.name]["tt"]
    ratio = (min(ours["delay_rise"], ours["delay_fall"]) / 9.5) / (
        min(sd3["delay_rise"], sd3["delay_fall"]) / ref["cells"]["sg13g2_dlygate4sd3_1"]["area_um2"])
    assert like["tt"]["delay_per_area"][2] == pytest.approx(ratio, rel=1e-12)
    assert f"delay per um^2 {ratio:.2f}x sg13g2_dlygate4sd3_1's" in text


@pytest.mark.parametrize("cell", DELAYS, ids=delay_ids)
def test_delay_datasheet_names_a_missing_view(cell, tmp_path):
    libs, ref = _synthetic_sources(tmp_path, cell)
    ref_path = _write_ref(tmp_path, ref)
    gone = dict(libs, ss=tmp_path / "no_such__ss.lib")
    with pytest.raises(datasheet.DatasheetError, match=r"no_such__ss\.lib: no Liberty for .* at ss"):
        datasheet.render_delay(cell, gone, ref_path)
    with pytest.raises(datasheet.DatasheetError, match=r"nothing\.json: missing"):
        datasheet.render_delay(cell, libs, tmp_path / "nothing.json")
    short = dict(ref, cells={k: v for k, v in ref["cells"].items() if k != "sg13g2_dlygate4sd2_1"})
    (tmp_path / "short").mkdir()
    short_path = _write_ref(tmp_path / "short", short)
    with pytest.raises(datasheet.DatasheetError, match=r"delay_reference\.json: no figures of sg13g2_dlygate4sd2_1"):
        datasheet.render_delay(cell, libs, short_path)
    no_point = tmp_path / "other_axis.lib"
    no_point.write_text(libs["tt"].read_text().replace("0.1288", "0.2"))
    with pytest.raises(datasheet.DatasheetError, match=r"other_axis\.lib: cell_rise of .* no point at 0\.1288 ns"):
        datasheet.render_delay(cell, dict(libs, tt=no_point), ref_path)


@pytest.mark.parametrize("cell", DELAYS, ids=delay_ids)
def test_committed_delay_datasheet_is_its_sources(cell):
    """The committed page equals its regeneration from the committed views, and every figure is its source's."""
    libs, ref = datasheet.delay_committed_sources(cell)
    text = committed(cell)
    assert datasheet.render_delay(cell, libs, ref) == text
    assert delay_sheet_problems(text, cell, libs, ref) == []


@pytest.mark.parametrize("cell", DELAYS, ids=delay_ids)
def test_our_delay_by_the_kit_bench_matches_our_liberty(cell):
    """Our cell in delay_reference.json (the kit's bench) and our Liberty at the same point (the
    characterizer) measure one delay twice: within 1% or 2 ps."""
    libs, ref_path = datasheet.delay_committed_sources(cell)
    ref = json.loads(ref_path.read_text())
    for c, p in libs.items():
        if not p.exists():
            pytest.fail(f"{p}: no committed Liberty of {cell.name} at {c}")
        for table, key in (("cell_rise", "delay_rise"), ("cell_fall", "delay_fall")):
            lib = datasheet.comb_table_at(p, cell.name, "X", "A", table, ref["input_edge_10_90_s"], ref["load_pf"]) * 1e-9
            bench = ref["cells"][cell.name][c][key]
            assert abs(lib - bench) <= max(0.01 * bench, 2e-12), (c, table, lib, bench)


def test_delay_reference_regenerates_within_the_gate():
    gold_p = compare_kit.delay_json()
    if not gold_p.exists():
        pytest.fail(f"{gold_p}: no committed delay-gate reference; run `python -m ivrclk.compare_kit --delay-gates --update`")
    gold = json.loads(gold_p.read_text())
    new = compare_kit.measure_delay_gates()
    assert set(new["cells"]) == set(gold["cells"])
    for cell, g in gold["cells"].items():
        n = new["cells"][cell]
        assert n.get("area_um2") == g.get("area_um2") and n["netlist"]["kind"] == g["netlist"]["kind"]
        for c in gold["corners"]:
            for k, v in g[c].items():
                unit = "time" if "delay" in k else "energy" if "energy" in k else "leakage"
                scale = {"time": 1e9, "energy": 1e12, "leakage": 1e12}[unit]
                assert liberty.within(v * scale, n[c][k] * scale, unit), (cell, c, k, v, n[c][k])


@pytest.mark.parametrize("cell", DELAYS, ids=delay_ids)
def test_delay_datasheet_sources_name_one_netlist(cell):
    """The page's two sources describe one netlist: each Liberty header's netlist sha (ivrclk.char's
    Netlist.sha) is the one delay_reference.json measured our cell on."""
    libs, ref_path = datasheet.delay_committed_sources(cell)
    ours = json.loads(ref_path.read_text())["cells"][cell.name]["netlist"]
    for c, p in libs.items():
        if not p.exists():
            pytest.fail(f"{p}: no committed Liberty of {cell.name} at {c}")
        m = re.search(r"Netlist: (\S+) \((\w+), sha256 (\w+)\)", p.read_text())
        assert m, f"{p}: its header names no netlist"
        assert (m.group(2), m.group(3)) == (ours["kind"], ours["sha"]), \
            f"{p} was written from netlist {m.group(3)}, {ref_path} measured {ours['sha']}: regenerate the older one"
