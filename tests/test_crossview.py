"""Cross-view gate: pin names, order and direction agree across the manifest, the hand CDL
(.SUBCKT order and *.PININFO), the LEF, the Liberty (views/lib, every corner in spec.yaml) and the
Verilog (views/verilog); each LEF pin rectangle lies on a labelled Metal1 pin shape of the GDS; the
LEF SIZE is whole sites by one row.  A missing view fails with its path, nothing is skipped."""
import re

import pytest
from liberty_parser import LP

from _signoff import RUN, ensure_gds, target_ids, targets
from ivrclk import lef
from ivrclk.spec import spec

PININFO_DIR = {"I": "input", "O": "output", "B": "inout"}


def _cell(name):
    return next(c for c in targets() if c.name == name)


def _need(path, what):
    assert path.is_file(), f"{path}: missing {what} view (written by its own build step); cannot cross-check"
    return path


# --- readers of the other views -----------------------------------------------------------------

def cdl_pins(path, name):
    """[(pin, direction)] in .SUBCKT order, directions from the *.PININFO line."""
    text = path.read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    assert m, f"{path}: no .SUBCKT {name}"
    ports = m.group(1).split()
    body = text[m.end():text.upper().index(".ENDS", m.end())]
    info = re.search(r"^\*\.PININFO\s+(.*)$", body, re.M)
    assert info, f"{path}: .SUBCKT {name} has no *.PININFO line"
    dirs = dict(kv.split(":", 1) for kv in info.group(1).split())
    assert sorted(dirs) == sorted(ports), f"{path}: *.PININFO names {sorted(dirs)} differ from the ports {ports}"
    return [(p, PININFO_DIR.get(dirs[p], dirs[p])) for p in ports]


def liberty_pins(path, name):
    """([(pin, direction, is_clock)] in file order, [(pg_pin, pg_type)])."""
    lib = LP(str(path))
    cell = lib.navigate_single("library", f"cell:{name}")
    assert cell is not None, f"{path}: no cell ({name})"
    pins = [(p.get_val(), p.get_val("direction"), p.get_val("clock") == "true") for p in cell.navigate("pin")]
    pg = [(p.get_val(), p.get_val("pg_type")) for p in cell.navigate("pg_pin")]
    return pins, pg


def verilog_ports(path, name):
    """([ports in header order], {port: direction}); comments and `ifdef lines dropped, so ports
    under `ifdef USE_POWER_PINS count too."""
    text = path.read_text()
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    text = "\n".join(l for l in text.splitlines() if not l.strip().startswith("`"))
    m = re.search(rf"\bmodule\s+{re.escape(name)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    assert m, f"{path}: no module {name}"
    header, body = m.group(1), m.group(2)
    ports, dirs = [], {}
    for item in header.split(","):
        words = item.split()
        if not words:
            continue
        if words[0] in ("input", "output", "inout"):      # ANSI header
            dirs[words[-1]] = words[0]
        ports.append(words[-1])
    for d, names in re.findall(r"\b(input|output|inout)\b(?:\s+(?:wire|reg|logic))?\s+([^;]+);", body):
        for n in names.split(","):
            dirs[n.strip().split()[-1]] = d
    return ports, dirs


# --- the checks ----------------------------------------------------------------------------------

@pytest.mark.parametrize("name", target_ids())
def test_cdl_agrees_with_manifest(name):
    c = _cell(name)
    want = [(p, c.pin(p)["direction"]) for p in c.pins]
    assert cdl_pins(c.cdl_path, name) == want


@pytest.mark.parametrize("name", target_ids())
def test_lef_pins_agree(name):
    c = _cell(name)
    mac = lef.read_lef(_need(c.lef, "LEF"))[name]
    got = [(p.name, p.direction, p.use) for p in mac.pins]
    want = [(p, lef.DIRECTION[c.pin(p)["direction"]], lef.USE[c.pin(p)["use"]]) for p in c.pins]
    assert got == want
    assert [p for p, _ in cdl_pins(c.cdl_path, name)] == [p.name for p in mac.pins]


LIBERTY_VIEWS = [(n, early) for n in target_ids()
                 for early in ((False, True) if _cell(n).manifest["kind"] == "flop" else (False,))]


@pytest.mark.parametrize("corner", list(spec()["corners"]))
@pytest.mark.parametrize("name,early", LIBERTY_VIEWS, ids=[f"{n}{'-early' if e else ''}" for n, e in LIBERTY_VIEWS])
def test_liberty_pins_agree(name, early, corner):
    """Every Liberty view: the late one, and a flop's early (min) view."""
    c = _cell(name)
    path = c.liberty(corner, early)
    pins, pg = liberty_pins(_need(path, f"Liberty ({corner}{', early' if early else ''})"), name)
    want = [(p, c.pin(p)["direction"], c.pin(p)["use"] == "clock") for p in c.signal_pins]
    assert pins == want, f"{path}: pins {pins}, manifest {want}"
    if pg:  # pg_pin groups are optional (the kit's Liberty has none); when present they must agree
        kind = {"power": "primary_power", "ground": "primary_ground"}
        want_pg = [(p, kind[c.pin(p)["use"]]) for p in c.pins if p not in c.signal_pins]
        assert pg == want_pg, f"{path}: pg_pins {pg}, manifest {want_pg}"


@pytest.mark.parametrize("name", target_ids())
def test_verilog_ports_agree(name):
    c = _cell(name)
    ports, dirs = verilog_ports(_need(c.verilog, "Verilog"), name)
    allowed = (c.pins, c.signal_pins)   # with or without the supply ports, in the manifest order
    assert ports in allowed, f"{c.verilog}: ports {ports}, manifest {c.pins}"
    for p in ports:
        assert dirs.get(p) == c.pin(p)["direction"], f"{c.verilog}: {p} is {dirs.get(p)}"


@pytest.mark.parametrize("name", target_ids())
def test_lef_pins_on_gds_pin_shapes(name):
    c = _cell(name)
    assert lef.check_against_gds(_need(c.lef, "LEF"), ensure_gds(c), name) == []


@pytest.mark.parametrize("name", target_ids())
def test_lef_size_is_sites_by_row(name):
    c = _cell(name)
    w, h = lef.read_lef(_need(c.lef, "LEF"))[name].size
    dbu = 0.001
    assert lef.size_problems(round(w / dbu), round(h / dbu), dbu) == []
    assert h == spec()["row"]["height_um"]


@pytest.mark.parametrize("name", target_ids())
def test_damaged_lef_pin_moved_off_its_shape_fails(name):
    """Move one signal pin's first RECT by one site: it no longer lies on its 8/2 shape."""
    c = _cell(name)
    text = _need(c.lef, "LEF").read_text()
    pin = c.signal_pins[0]
    block = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", text, re.S)
    rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block.group(0))
    x0, y0, x1, y1 = (float(v) for v in rect.groups())
    site = spec()["row"]["site_um"]
    moved = block.group(0).replace(rect.group(0), f"RECT {x0 + site:.3f} {y0:.3f} {x1 + site:.3f} {y1:.3f} ;", 1)
    damaged = RUN / name / "damage" / f"{name}__pin_moved.lef"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(text.replace(block.group(0), moved))
    problems = lef.check_against_gds(damaged, ensure_gds(c), name)
    assert any(f"pin {pin} RECT" in p for p in problems), problems


def test_readers_on_written_cases():
    """The Liberty and Verilog readers on small texts written here (tests/cases)."""
    from pathlib import Path
    cases = Path(__file__).parent / "cases"
    ports, dirs = verilog_ports(cases / "crossview_ports.v", "demo")
    assert ports == ["CLK", "EN", "D", "Q", "VDD", "VSS"]
    assert dirs == {"CLK": "input", "EN": "input", "D": "input", "Q": "output", "VDD": "inout", "VSS": "inout"}
    pins, pg = liberty_pins(cases / "crossview_pins.lib", "demo")
    assert pins == [("CLK", "input", True), ("D", "input", False), ("Q", "output", False)]
    assert pg == [("VDD", "primary_power"), ("VSS", "primary_ground")]
