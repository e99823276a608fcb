"""The routed block's generated constraints against spec.yaml: SDC numbers, derates, limits, the
ORFS corners and seed, and the per-corner RC pairs.  Expected values are read from spec.yaml here,
not from the generator; each comparison has a just-inside case (passes) and a just-past case on
each side (fails)."""
import math
from pathlib import Path

import pytest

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
