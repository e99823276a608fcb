"""The routed block's generated constraints against spec.yaml: SDC numbers, derates, limits, the
ORFS corners and seed, and the per-corner RC pairs.  Expected values are read from spec.yaml here,
not from the generator; each comparison has a just-inside case (passes) and a just-past case on
each side (fails).  The spec's min/max pairs (derates, operating range, corners, RC scales) are
checked for their order, which the SDC-against-spec comparison cannot see: swapped and just past
each fail (shared/cases/c-07 among them)."""
import copy
import math
import re
from pathlib import Path

import pytest
import yaml

import ivrclk.spec
from _case_decks import CASES
from ivrclk import block
from ivrclk.spec import spec, sine_frequency

TOL = block.SPEC_REL_TOL
INSIDE = 0.5 * TOL      # relative nudge that must still compare equal
PAST = 2.0 * TOL        # relative nudge that must be caught


def expected_sdc() -> dict:
    b = spec()["block"]
    f = float(spec()["sine"]["frequency_hz"])
    edge_ns = math.asin(0.8) / (math.pi * f) * 1e9   # 10-90% edge of a full-swing sine
    return {
        "clock_port": b["clock_port"],
        "clock_period_ns": float(b["clock_period_ns"]),
        "clock_transition_ns": edge_ns,
        "clock_input_transition_ns": edge_ns,
        "input_delay_ns": float(b["input_delay_ns"]),
        "output_delay_ns": float(b["output_delay_ns"]),
        "max_transition_ns": float(b["max_transition_ns"]),
        "max_capacitance_pf": float(b["max_capacitance_pf"]),
        "max_fanout": float(b["max_fanout"]),
        "derate_early": float(b["derate"]["early"]),
        "derate_late": float(b["derate"]["late"]),
    }


NUMERIC_KEYS = [k for k, v in expected_sdc().items() if not isinstance(v, str)]


def test_clock_period_is_one_sine_period():
    assert math.isclose(float(spec()["block"]["clock_period_ns"]), 1e9 / sine_frequency(), rel_tol=1e-12)
    assert math.isclose(block.clock_period_ns(), 1e9 / sine_frequency(), rel_tol=1e-12)


def test_clock_period_off_the_sine_is_refused(monkeypatch):
    s = dict(spec())
    s["block"] = dict(s["block"], clock_period_ns=float(s["block"]["clock_period_ns"]) * (1 + PAST))
    monkeypatch.setattr(block, "spec", lambda: s)
    with pytest.raises(block.BlockError, match="clock_period_ns"):
        block.clock_period_ns()


def test_generated_sdc_matches_spec():
    found = block.read_sdc_values(block.sdc_text())
    assert block.mismatches(found, expected_sdc()) == []


@pytest.mark.parametrize("key", NUMERIC_KEYS)
@pytest.mark.parametrize("nudge, caught", [(+INSIDE, False), (-INSIDE, False), (+PAST, True), (-PAST, True)])
def test_sdc_comparison_against_perturbed_spec(key, nudge, caught):
    found = block.read_sdc_values(block.sdc_text())
    exp = expected_sdc()
    exp[key] = exp[key] * (1 + nudge)
    bad = block.mismatches(found, exp)
    if caught:
        assert len(bad) == 1 and bad[0].startswith(key + ":")
    else:
        assert bad == []


def test_sdc_comparison_catches_a_renamed_clock_port():
    found = block.read_sdc_values(block.sdc_text())
    exp = dict(expected_sdc(), clock_port="CLKX")
    assert [m.split(":")[0] for m in block.mismatches(found, exp)] == ["clock_port"]


def test_max_fanout_off_by_one_is_caught():
    found = block.read_sdc_values(block.sdc_text())
    for d in (+1, -1):
        exp = dict(expected_sdc(), max_fanout=expected_sdc()["max_fanout"] + d)
        assert [m.split(":")[0] for m in block.mismatches(found, exp)] == ["max_fanout"]


# ---- corners, seed and per-corner RC ----------------------------------------------------------
def _mk_vars(text: str) -> dict:
    out = {}
    for line in text.splitlines():
        if line.startswith("export ") and " = " in line:
            k, v = line[len("export "):].split(" = ", 1)
            out[k.strip()] = v.strip()
        elif line.startswith("export ") and " += " in line:      # appended to the platform's value
            k, v = line[len("export "):].split(" += ", 1)
            out[k.strip()] = v.strip()
    return out


def test_generated_make_vars_match_spec():
    v = _mk_vars(block.generated_mk(block.block_cells()))
    assert v["DESIGN_NAME"] == spec()["block"]["name"]
    assert int(v["OR_SEED"]) == int(spec()["block"]["seed"])
    assert v["CORNERS"].split() == [c["orfs"] for c in spec()["corners"].values()]
    assert v["BLOCK_CLOCK_NET"] == spec()["block"]["clock_port"]


@pytest.mark.parametrize("cell", list(block.cells_mod.registry()))
def test_our_liberty_goes_to_its_orfs_corner(cell):
    """Every cell of ours goes to the block: its LEF and GDS, each corner's Liberty to that ORFS corner."""
    c = block.cells_mod.cell(cell)
    v = _mk_vars(block.generated_mk(block.block_cells()))
    for name, corner in spec()["corners"].items():
        libs = v[f"ADDITIONAL_{corner['orfs'].upper()}_LIBS"].split()
        assert str(c.liberty(name)) in libs and c.liberty(name).name == f"{cell}__{name}.lib"
        assert all(Path(lib).name.endswith(f"__{name}.lib") for lib in libs)
    assert str(c.lef) in v["ADDITIONAL_LEFS"].split()
    assert str(c.gds) in v["ADDITIONAL_GDS"].split()
    assert cell in v["DONT_USE_CELLS"].split()


def expected_rc() -> dict:
    """Platform setRC.tcl value times spec.yaml block.corner_rc[corner], for every corner."""
    out = {}
    for corner, scale in spec()["block"]["corner_rc"].items():
        for cmd, opts in block.platform_rc():
            key = opts.get("-layer") or opts.get("-via") or " ".join(k for k, v in opts.items() if v is None)
            for opt, tag in (("-resistance", "r"), ("-capacitance", "c")):
                if opt in opts:
                    out[(cmd, key, corner, tag)] = float(opts[opt]) * float(scale)
    return out


def test_corner_rc_pairs_match_spec():
    found = block.read_layer_rc(block.layer_rc_text())
    exp = expected_rc()
    assert set(found) == set(exp)
    assert {c for (_, _, c, _) in found} == set(spec()["block"]["corner_rc"])
    assert block.mismatches(found, exp) == []


@pytest.mark.parametrize("corner", list(spec()["block"]["corner_rc"]))
@pytest.mark.parametrize("nudge, caught", [(+INSIDE, False), (-INSIDE, False), (+PAST, True), (-PAST, True)])
def test_corner_rc_comparison_against_perturbed_scale(corner, nudge, caught):
    found = block.read_layer_rc(block.layer_rc_text())
    exp = {k: v * (1 + nudge) if k[2] == corner else v for k, v in expected_rc().items()}
    bad = block.mismatches(found, exp)
    n_corner = sum(1 for k in exp if k[2] == corner)
    assert len(bad) == (n_corner if caught else 0)


def test_corner_rc_naming_a_corner_orfs_does_not_know_is_refused(monkeypatch):
    s = dict(spec())
    rc = dict(s["block"]["corner_rc"])
    rc["typical"] = rc.pop("typ")
    s["block"] = dict(s["block"], corner_rc=rc)
    monkeypatch.setattr(block, "spec", lambda: s)
    with pytest.raises(block.BlockError, match="corner_rc"):
        block.layer_rc_text()


# ---- the order of the spec's min/max pairs ------------------------------------------------------
def spec_with(section: str, key: str, value) -> dict:
    """A copy of spec.yaml with section[key] replaced; spec.yaml itself is never written."""
    s = copy.deepcopy(spec())
    s[section][key] = value
    return s


def test_shared_case_c07_swapped_derates_are_refused(monkeypatch):
    """shared/cases/c-07 (issue 23): early 1.05, late 0.95 would make hold and setup slack optimistic."""
    case = yaml.safe_load((CASES / "c-07" / "derate_swapped.yaml").read_text())
    derate = case["derate"]
    assert float(derate["early"]) > float(derate["late"])     # the case is still a swap
    monkeypatch.setattr(block, "spec", lambda: spec_with("block", "derate", derate))
    named = re.escape(f"block.derate early {float(derate['early'])}, late {float(derate['late'])}")
    with pytest.raises(block.BlockError, match=named):
        block.sdc_text()


@pytest.mark.parametrize("early, late", [
    (0.95, 1.05),           # spec.yaml's own
    (1.0, 1.0),             # no derate
    (1.0, 1.05), (0.95, 1.0),
])
def test_ordered_derates_build_the_sdc(monkeypatch, early, late):
    monkeypatch.setattr(block, "spec", lambda: spec_with("block", "derate", {"early": early, "late": late}))
    found = block.read_sdc_values(block.sdc_text())
    assert (found["derate_early"], found["derate_late"]) == (early, late)


@pytest.mark.parametrize("early, late", [
    (1.05, 0.95),           # swapped
    (1.0 + PAST, 1.05),     # early just above 1
    (0.95, 1.0 - PAST),     # late just below 1
    (1.0 + PAST, 1.0),      # early just above late
    (0.0, 1.05),            # no early delay at all
], ids=["swapped", "early_above_1", "late_below_1", "early_above_late", "early_zero"])
def test_misordered_derates_are_refused(monkeypatch, early, late):
    monkeypatch.setattr(block, "spec", lambda: spec_with("block", "derate", {"early": early, "late": late}))
    named = re.escape(f"block.derate early {early}, late {late}: needs 0 < early <= 1 <= late")
    with pytest.raises(block.BlockError, match=named):
        block.sdc_text()


def test_spec_derates_are_ordered():
    b = spec()["block"]["derate"]
    assert block.ordered_derate(b) == (float(b["early"]), float(b["late"]))


RANGE_KEYS = ["frequency_hz", "swing_of_vdd"]


def range_with(monkeypatch, key: str, pair: list):
    monkeypatch.setattr(ivrclk.spec, "spec", lambda: spec_with("operating_range", key, pair))


@pytest.mark.parametrize("key", RANGE_KEYS)
def test_operating_range_pairs_in_order_pass(monkeypatch, key):
    lo, hi = (float(v) for v in spec()["operating_range"][key])
    assert ivrclk.spec.operating_range()[key] == (lo, hi)
    range_with(monkeypatch, key, [hi * (1 - PAST), hi])        # low just under high
    assert ivrclk.spec.operating_range()[key] == (hi * (1 - PAST), hi)


@pytest.mark.parametrize("key", RANGE_KEYS)
@pytest.mark.parametrize("case", ["swapped", "equal", "low_just_above_high", "low_zero"])
def test_operating_range_pairs_out_of_order_are_refused(monkeypatch, key, case):
    lo, hi = (float(v) for v in spec()["operating_range"][key])
    pair = {"swapped": [hi, lo], "equal": [hi, hi], "low_just_above_high": [hi * (1 + PAST), hi],
            "low_zero": [0.0, hi]}[case]
    range_with(monkeypatch, key, pair)
    with pytest.raises(RuntimeError, match=rf"operating_range\.{key} .*0 < low < high"):
        ivrclk.spec.operating_range()


def corners_with(monkeypatch, **changes):
    """spec.yaml's corners with {corner: {field: value}} changes, read through ivrclk.spec."""
    s = copy.deepcopy(spec())
    for name, fields in changes.items():
        s["corners"][name].update(fields)
    monkeypatch.setattr(ivrclk.spec, "spec", lambda: s)


def test_spec_corners_are_in_order():
    ivrclk.spec.check_corner_order(spec()["corners"])
    assert [c["name"] for c in ivrclk.spec.corners()] == list(spec()["corners"])


def swapped(field: str, a: str = "ss", b: str = "ff") -> dict:
    c = spec()["corners"]
    return {a: {field: c[b][field]}, b: {field: c[a][field]}}


@pytest.mark.parametrize("field", ["model", "orfs", "rc", "liberty_name"])
def test_corner_names_swapped_between_slow_and_fast_are_refused(monkeypatch, field):
    corners_with(monkeypatch, **swapped(field))
    with pytest.raises(RuntimeError, match=rf"corners\.ss has {{'{field}'"):
        ivrclk.spec.corners()


def test_corner_vdd_swapped_is_refused(monkeypatch):
    corners_with(monkeypatch, **swapped("vdd"))
    with pytest.raises(RuntimeError, match=r"corners\.ss vdd .* is above corners\.tt vdd"):
        ivrclk.spec.corner("tt")


@pytest.mark.parametrize("slower, faster", [("ss", "tt"), ("tt", "ff")])
def test_corner_vdd_just_past_the_next_corner_is_refused(monkeypatch, slower, faster):
    vdd = float(spec()["corners"][faster]["vdd"])
    corners_with(monkeypatch, **{slower: {"vdd": vdd * (1 + PAST)}})
    with pytest.raises(RuntimeError, match=rf"corners\.{slower} vdd .* is above corners\.{faster} vdd"):
        ivrclk.spec.corners()
    corners_with(monkeypatch, **{slower: {"vdd": vdd}})          # equal supplies pass
    assert ivrclk.spec.corner(slower)["vdd"] == vdd


def rc_with(monkeypatch, **scales):
    rc = dict(spec()["block"]["corner_rc"], **scales)
    monkeypatch.setattr(block, "spec", lambda: spec_with("block", "corner_rc", rc))


def test_spec_corner_rc_runs_slow_to_fast():
    rc = block.corner_rc()
    assert rc["slow"] >= rc["typ"] >= rc["fast"]


def test_corner_rc_swapped_is_refused(monkeypatch):
    rc = spec()["block"]["corner_rc"]
    rc_with(monkeypatch, slow=rc["fast"], fast=rc["slow"])
    with pytest.raises(block.BlockError, match=r"block\.corner_rc slow .* is below typ .*slow >= typ >= fast"):
        block.layer_rc_text()


@pytest.mark.parametrize("corner, past_typ", [("slow", 1 - PAST), ("fast", 1 + PAST)])
def test_corner_rc_just_past_typ_is_refused(monkeypatch, corner, past_typ):
    typ = float(spec()["block"]["corner_rc"]["typ"])
    rc_with(monkeypatch, **{corner: typ * past_typ})
    with pytest.raises(block.BlockError, match=r"block\.corner_rc .* is below .*slow >= typ >= fast"):
        block.corner_rc()
    rc_with(monkeypatch, **{corner: typ})                        # equal scales pass
    assert block.corner_rc()[corner] == typ
