"""The committed datasheet (views/doc/<cell>.md) read as printed, every figure of our cell against our own
measurement with the tolerance of the same quantity (compare.TOL) plus half a unit of its last printed
digit (a printed figure claims no more).  The kit's and the paper's figures are references, not ours.

Rows are found by their label, corners by the column header (the energy table: one column group per corner,
'<corner> (<VDD> V): <quantity>', its VDD checked too).  A figure we expect and do not find fails."""
import re
from pathlib import Path

from .compare import Finding, allowed, tolerance_kind

NUMBER = re.compile(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


class DatasheetReadError(RuntimeError):
    pass


def cells(text: str) -> dict:
    """{(table header's first cell, row label, column header): cell text} of every markdown table."""
    out, header = {}, None
    for line in text.splitlines():
        s = line.strip()
        if not (s.startswith("|") and s.endswith("|")):
            header = None
            continue
        row = [c.strip() for c in s.strip("|").split("|")]
        if header is None:
            header = row
        elif not all(re.fullmatch(r":?-{3,}:?", c) for c in row):
            for col, c in zip(header[1:], row[1:]):
                out[(header[0], row[0], col)] = c
    return out


def printed(text: str, i: int = 0):
    """(value, half a unit of its last digit) of the i-th number in a cell, or (None, None)."""
    nums = NUMBER.findall(text or "")
    if len(nums) <= i:
        return None, None
    s = nums[i]
    mant = s.split("e")[0].split("E")[0]
    decimals = len(mant.split(".")[1]) if "." in mant else 0
    exp = int(s.lower().split("e")[1]) if "e" in s.lower() else 0
    return float(s), 0.5 * 10.0 ** (exp - decimals)


def gds_area(cell) -> float:
    """Area (m^2) of the cell's prBoundary in its GDS, read with KLayout."""
    import klayout.db as kdb
    from ivrclk.layers import layer
    if not cell.gds.exists():
        raise DatasheetReadError(f"{cell.gds}: no GDS to measure the area from")
    ly = kdb.Layout()
    ly.read(str(cell.gds))
    top = ly.cell(cell.name)
    if top is None:
        raise DatasheetReadError(f"{cell.gds}: no cell {cell.name}")
    li = ly.find_layer(*layer("prBoundary", "boundary"))
    if li is None:
        raise DatasheetReadError(f"{cell.gds}: no prBoundary")
    box = kdb.Region(top.begin_shapes_rec(li)).bbox()
    return box.width() * box.height() * (ly.dbu * 1e-6) ** 2


ENERGY_MODES = {"active: D toggles every cycle, EN low": "active", "gated: EN high, D toggles every cycle": "gated",
                "active, D held at 0": "active_d0_held", "active, D held at 1": "active_d1_held"}
ENERGY_COLUMNS = {"supply energy (fJ/cycle)": ("supply", 1e-15), "supply power (uW)": ("supply", "uW"),
                  "sine source net (fJ/cycle)": ("clock_source", 1e-15)}


def our_sheet(meas_by_corner: dict, area_m2: float, corners) -> dict:
    """{(table, row label, column): (our value in the printed unit, tolerance kind)} of every figure of ours."""
    out = {}
    for c in corners:
        m = meas_by_corner[c]
        load = next(r for r in m["delay"]["rows"] if abs(r["load"] - 5e-15) < 1e-18)
        f = 1 / m["period"]
        out["figure", "area (um^2)", c] = (area_m2 * 1e12, "area")
        for d, key in (("rising", "cell_rise"), ("falling", "cell_fall")):
            out["figure", f"clk->Q, Q {d} (ps), 5 fF", c] = (load[key] * 1e12, "time")
        for pin in ("D", "EN"):
            for kind in ("setup", "hold"):
                for d, word in (("rise", "rising"), ("fall", "falling")):
                    out["figure", f"{kind} {pin} {word} (ps)", c] = (m["constraints"]["arcs"][f"{pin}_{d}_{kind}"]["value"] * 1e12,
                                                                    "constraint")
        states = m["leakage"]["states"]
        out["figure", "leakage, mean of states (nW)", c] = (sum(s["power"] for s in states) / len(states) * 1e9, "leakage")
        group = f"{c} ({m['vdd']:g} V)"
        for label, mode in ENERGY_MODES.items():
            pat = m["energy"]["patterns"][mode]
            for col, (key, unit) in ENERGY_COLUMNS.items():
                v = pat[key] * f * 1e6 if unit == "uW" else pat[key] / unit
                out["mode", label, f"{group}: {col}"] = (v, "energy_uW" if unit == "uW" else "energy_fJ")
        out["swing", "clock pin charge x VDD", c] = (m["energy"]["patterns"]["active"]["clock_pin_charge_swing"] * 1e15,
                                                     "energy_fJ")
        # gated over active from the same two runs; its tolerance is theirs, carried through the quotient
        g, a = (m["energy"]["patterns"][k]["supply"] for k in ("gated", "active"))
        rel = allowed(g, "energy") / abs(g) + allowed(a, "energy") / abs(a)
        out["ratio", "gated / active, supply energy per cycle", c] = (g / a, f"ratio_{rel:.6g}")
        out["ratio", "active / gated, idle saving factor", c] = (a / g, f"ratio_{rel:.6g}")
    return out


UNIT = {"time": 1e-12, "constraint": 1e-12, "leakage": 1e-9, "energy_fJ": 1e-15, "area": 1.0}


def _allowed_printed(ours, kind, half_unit, f_hz=None):
    if kind.startswith("ratio_"):      # a quotient of two energies: their relative tolerances added
        return float(kind[len("ratio_"):]) * abs(ours) + half_unit
    if kind == "energy_uW":            # uW = J x f x 1e6
        si = ours / (f_hz * 1e6)
        return allowed(si, "energy") * f_hz * 1e6 + half_unit
    base = {"energy_fJ": "energy"}.get(kind, kind)
    return allowed(ours * UNIT[kind], base) / UNIT[kind] + half_unit


def read(path) -> dict:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise DatasheetReadError(f"{path}: cannot read ({e.strerror})") from e
    out = cells(text)
    m = re.search(r"pin swings\s+(.*?)\(", text)     # '11.97 fJ at tt, 8.93 fJ at ss ('
    for value, corner in re.findall(r"([-+]?\d+(?:\.\d+)?)\s*fJ at (tt|ss|ff)\b", m.group(1) if m else ""):
        out["swing", "clock pin charge x VDD", corner] = value
    return out


def check(sheet: dict, meas_by_corner: dict, cell, corners=("tt", "ss")) -> list:
    """Every figure of ours the datasheet prints, and the same figures repeated beside the kit's cells."""
    out = []
    try:
        area = gds_area(cell)
    except DatasheetReadError as e:
        return [Finding("datasheet area source", False, None, None, "", str(e))]
    f_hz = 1 / meas_by_corner[corners[0]]["period"]
    ours = our_sheet(meas_by_corner, area, corners)
    # beside the kit's cells (tt): the same figures again, in the 'ivrclk_...' column
    kit = {("figure", "area (um^2)"): [("figure", "area (um^2)", "tt")],
           ("figure", "clk->Q rise / fall (ps)"): [("figure", "clk->Q, Q rising (ps), 5 fF", "tt"),
                                                   ("figure", "clk->Q, Q falling (ps), 5 fF", "tt")],
           ("figure", "supply energy, data toggling every cycle (fJ/cycle)"):
               [("mode", "active: D toggles every cycle, EN low", f"tt ({meas_by_corner['tt']['vdd']:g} V): supply energy (fJ/cycle)")],
           ("figure", "supply energy, gated (fJ/cycle)"):
               [("mode", "gated: EN high, D toggles every cycle", f"tt ({meas_by_corner['tt']['vdd']:g} V): supply energy (fJ/cycle)")],
           ("figure", "clock pin charge x VDD (fJ/cycle)"):
               [("swing", "clock pin charge x VDD", "tt"),
                ("mode", "active: D toggles every cycle, EN low", f"tt ({meas_by_corner['tt']['vdd']:g} V): sine source net (fJ/cycle)")]}
    held = [ours["mode", label, f"tt ({meas_by_corner['tt']['vdd']:g} V): supply energy (fJ/cycle)"][0]
            for label in ("active, D held at 0", "active, D held at 1")]
    items = [(key, ours[key], printed(sheet.get(key))) for key in ours]
    for (table, label), sources in kit.items():
        text = sheet.get((table, label, cell.name))
        for i, src in enumerate(sources):
            items.append(((table, label, f"{cell.name} [{i}]"), ours[src], printed(text, i)))
    items.append((("figure", "supply energy, data held (fJ/cycle)", f"{cell.name} [0]"), (sum(held) / 2, "energy_fJ"),
                  printed(sheet.get(("figure", "supply energy, data held (fJ/cycle)", cell.name)))))
    for key, (v, kind), (lib, half) in items:
        entry = "datasheet " + " | ".join(key)
        if lib is None:
            out.append(Finding(entry, False, None, v, "", "figure not found"))
            continue
        lim = _allowed_printed(v, kind, half, f_hz)
        out.append(Finding(entry, abs(lib - v) <= lim, lib, v, f"within {lim:.3g} ({tolerance_kind(kind.split('_')[0])}"
                                                              f" + half the last printed digit)"))
    # a corner the datasheet prints energy for that we do not measure is unchecked: a failure
    for (table, label, col) in sheet:
        c = re.match(r"(tt|ss|ff) \(", col)
        if table == "mode" and c and c.group(1) not in corners:
            out.append(Finding(f"datasheet | {col}", False, sheet[table, label, col], None, "", "a corner we do not measure"))
    return out


# ---- damaged copies of the printed figures ----

KIT_ROWS = ("area (um^2)", "clk->Q rise / fall (ps)", "supply energy, data toggling every cycle (fJ/cycle)",
            "supply energy, data held (fJ/cycle)", "supply energy, gated (fJ/cycle)", "clock pin charge x VDD (fJ/cycle)")
# the smallest printed figure a damage moves, in the row's unit (5 ps, 0.5 aJ, 1 pW; any area)
MAGNITUDE = {"(ps)": 5.0, "(fJ/cycle)": 0.5e-3, "(uW)": 0.5e-3 * 200e6 * 1e-9, "(nW)": 1e-3, "(um^2)": 0.0}


def _magnitude(label, col):
    return next((v for unit, v in MAGNITUDE.items() if unit in label or unit in col), 0.0)


def _set_number(text, i, value):
    spans = list(NUMBER.finditer(text))
    return text[:spans[i].start()] + f"{value:.6g}" + text[spans[i].end():]


def damages(sheet: dict, corner: str, cell_name: str) -> list:
    """(name, finding key, changes(sheet, meas) -> {sheet key: new text}) for every printed figure of ours at
    one corner: x2, x0.5 and x-1; rise and fall rows swapped; the smaller case for setup/hold (min for max);
    the leakage mean replaced by the smallest or largest state of the corner's Liberty."""
    ours = []    # (sheet key, finding key, number index)
    for key, text in sheet.items():
        table, label, col = key
        if (table in ("figure", "swing", "ratio") and col == corner) or (table == "mode" and col.startswith(f"{corner} (")):
            ours.append((key, key, 0))
        elif corner == "tt" and table == "figure" and col == cell_name and label in KIT_ROWS:
            n = 2 if label.startswith(("clk->Q", "clock pin")) else 1
            ours += [(key, (table, label, f"{cell_name} [{i}]"), i) for i in range(n)]
    out = []
    for key, finding, i in ours:
        v, _ = printed(sheet[key], i)
        if v is None or abs(v) <= _magnitude(key[1], key[2]):
            continue
        for f in (2.0, 0.5, -1.0):
            out.append((f"x{f:g} {' | '.join(finding)}", finding,
                        lambda s, m, key=key, i=i, f=f: {key: _set_number(s[key], i, printed(s[key], i)[0] * f)}))
    for a, b in (("clk->Q, Q rising (ps), 5 fF", "clk->Q, Q falling (ps), 5 fF"),) + tuple(
            (f"{k} {p} rising (ps)", f"{k} {p} falling (ps)") for k in ("setup", "hold") for p in ("D", "EN")):
        ka, kb = ("figure", a, corner), ("figure", b, corner)
        if ka in sheet and kb in sheet and abs(printed(sheet[ka])[0] - printed(sheet[kb])[0]) > 5.0:
            out.append((f"swap {a} {corner}", ka, lambda s, m, ka=ka, kb=kb: {ka: s[kb], kb: s[ka]}))
    kit_clkq = ("figure", "clk->Q rise / fall (ps)", cell_name)
    if corner == "tt" and kit_clkq in sheet:
        def swapped(s, m):
            a, b = (printed(s[kit_clkq], i)[0] for i in (0, 1))
            return {kit_clkq: _set_number(_set_number(s[kit_clkq], 1, a), 0, b)}
        out.append(("swap kit clk->Q rise / fall", ("figure", "clk->Q rise / fall (ps)", f"{cell_name} [0]"), swapped))
    for kind in ("setup", "hold"):
        for pin in ("D", "EN"):
            for d, word in (("rise", "rising"), ("fall", "falling")):
                key = ("figure", f"{kind} {pin} {word} (ps)", corner)
                out.append((f"min_for_max {' | '.join(key)}", key, lambda s, m, key=key, arc=f"{pin}_{d}_{kind}": {
                    key: f"{min(m[corner]['constraints']['arcs'][arc]['by_variant']) * 1e12:.1f}"}))
    key = ("figure", "leakage, mean of states (nW)", corner)
    for pick in (min, max):
        out.append((f"leakage_mean_to_{pick.__name__} {corner}", key,
                    lambda s, m, pick=pick: {key: f"{pick(_liberty_states(cell_name, corner)) * 1e9:.3f}"}))
    return out


def _liberty_states(cell_name, corner):
    from ivrclk import cells
    from . import libread
    lib = libread.read(cells.cell(cell_name).liberty(corner))
    return [float(g.attr("value")) * lib.units["leakage"] for g in lib.cell.sub("leakage_power")]
