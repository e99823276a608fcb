"""Read the committed datasheet (views/doc/<cell>.md) and compare every figure it reports for our cell with
our own measurements, with the tolerance of the same quantity in compare.py.  Figures of the kit's cells
and of the published paper are references, not ours, and are not checked.

The datasheet is read as markdown tables: rows are matched by their label (regular expressions below), the
corner by the column header (the energy table: one column group per corner, headed '<corner> (<VDD> V): ...',
the stated VDD checked against spec.yaml too).  A figure we expect and do not find is a failure, not a skip."""
import re
from pathlib import Path

import numpy as np

from .compare import (CONSTRAINT_ABS, CONSTRAINT_REL, DELAY_ABS, DELAY_REL, ENERGY_ABS, ENERGY_REL,
                      LEAK_REL, Finding, within)

AREA_REL = 1e-3     # area: the boundary box of the GDS, exact up to number formatting


class DatasheetReadError(RuntimeError):
    pass


def tables(text: str) -> list:
    """Every markdown table as (header cells, [row cells])."""
    out, cur = [], None
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("|") and s.endswith("|"):
            cells = [c.strip() for c in s.strip("|").split("|")]
            if cur is None:
                cur = (cells, [])
            elif all(re.fullmatch(r":?-{3,}:?", c) for c in cells):
                continue
            else:
                cur[1].append(cells)
        else:
            if cur is not None:
                out.append(cur)
            cur = None
    if cur is not None:
        out.append(cur)
    return out


def _num(cell: str):
    m = re.search(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?", cell)
    return float(m.group(0)) if m else None


def read(path) -> dict:
    """{'figures': {(label, corner): value}, 'energy': {mode: {corner: {column: value}}},
    'energy_vdd': {corner: stated VDD}, 'energy_load_fF', 'clock_pin_swing_fJ': {corner: value}, 'ours_tt': {...}}"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise DatasheetReadError(f"{path}: cannot read ({e.strerror})") from e
    out = {"path": str(path), "figures": {}, "energy": {}, "energy_vdd": {}, "energy_load_fF": None,
           "clock_pin_swing_fJ": {}, "ours_tt": {}, "text": text}
    m = re.search(r"Q load\s+([\d.]+)\s*fF", text)
    if m:
        out["energy_load_fF"] = float(m.group(1))
    m = re.search(r"pin swings\s+(.*?)\(", text)     # '11.97 fJ at tt, 9.43 fJ at ss ('
    if m:
        for value, corner in re.findall(r"([-+]?\d+(?:\.\d+)?)\s*fJ at (tt|ss|ff)\b", m.group(1)):
            out["clock_pin_swing_fJ"][corner] = float(value)
    for header, rows in tables(text):
        h = [x.lower() for x in header]
        if h[0] == "figure" and any(c in ("tt", "ss") for c in h[1:]):
            for r in rows:
                for col, corner in enumerate(h[1:], 1):
                    if corner in ("tt", "ss", "ff") and col < len(r):
                        out["figures"][(r[0], corner)] = _num(r[col])
        elif h[0] == "mode" and any("supply energy" in c for c in h):
            # column group per corner: '<corner> (<vdd> V): <quantity>'; a column without one is no corner's
            groups = {}
            for i, col in enumerate(h[1:], 1):
                g = re.match(r"(tt|ss|ff)\s*\(\s*([\d.]+)\s*v\s*\)\s*:\s*(.+)", col)
                if g:
                    groups[i] = (g.group(1), g.group(3))
                    out["energy_vdd"][g.group(1)] = float(g.group(2))
            for r in rows:
                out["energy"][r[0]] = {}
                for i, (corner, quantity) in groups.items():
                    if i < len(r):
                        out["energy"][r[0]].setdefault(corner, {})[quantity] = _num(r[i])
        elif h[0] == "figure" and len(h) > 1 and h[1] not in ("tt", "ss"):
            # beside the kit's cells: the second column is ours (tt)
            for r in rows:
                if len(r) > 1:
                    out["ours_tt"][r[0]] = r[1]
    if not out["figures"]:
        raise DatasheetReadError(f"{path}: no figures table (| figure | tt | ss |)")
    return out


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


def _find(figs, pattern, corner):
    for (label, c), v in figs.items():
        if c == corner and re.search(pattern, label, re.I):
            return label, v
    return None, None


def _delay_at(meas, key, load):
    rows = meas["delay"]["rows"]
    loads = [r["load"] for r in rows]
    vals = [r[key] for r in rows]
    return float(np.interp(load, loads, vals)) if loads[0] <= load <= loads[-1] else \
        vals[0] + (vals[1] - vals[0]) * (load - loads[0]) / (loads[1] - loads[0])


def check(sheet: dict, meas: dict, cell) -> list:
    out = []
    figs = sheet["figures"]
    corners = [c for c in ("tt", "ss") if c in meas]

    def add(entry, lib, ours, ok_fn, limit):
        if lib is None:
            out.append(Finding(f"datasheet {entry}", False, None, ours, limit, "figure not found"))
        elif ours is None:
            out.append(Finding(f"datasheet {entry}", False, lib, None, limit, "no measurement of ours"))
        else:
            out.append(Finding(f"datasheet {entry}", ok_fn(lib, ours), lib, ours, limit))

    # area
    try:
        area = gds_area(cell) * 1e12
    except DatasheetReadError as e:
        area = None
        out.append(Finding("datasheet area source", False, None, None, "", str(e)))
    for corner in corners:
        label, v = _find(figs, r"^area", corner)
        if area is not None:
            add(f"area {corner}", v, area, lambda a, b: abs(a - b) <= AREA_REL * b, "um^2 of the GDS prBoundary")
    # clk->Q at the load named in the row
    clkq_load = None
    for corner in corners:
        for d in ("rising", "falling"):
            label, v = _find(figs, rf"clk->q, q {d}", corner)
            m = re.search(r"([\d.]+)\s*fF", label or "")
            ours = None
            if m:
                clkq_load = float(m.group(1)) * 1e-15
                ours = _delay_at(meas[corner], "cell_rise" if d == "rising" else "cell_fall", float(m.group(1)) * 1e-15) * 1e12
            add(f"clk->Q Q {d} {corner}", v, ours,
                lambda a, b: within(a * 1e-12, b * 1e-12, DELAY_REL, DELAY_ABS), "ps, delay tolerance")
    # setup and hold of D and EN
    for corner in corners:
        arcs = meas[corner]["constraints"]["arcs"]
        for pin in ("D", "EN"):
            for kind in ("setup", "hold"):
                for d, word in (("rise", "rising"), ("fall", "falling")):
                    label, v = _find(figs, rf"^{kind} {pin} {word}", corner)
                    ours = arcs[f"{pin}_{d}_{kind}"]["value"]
                    add(f"{kind} {pin} {word} {corner}", v, None if ours is None else ours * 1e12,
                        lambda a, b: within(a * 1e-12, b * 1e-12, CONSTRAINT_REL, CONSTRAINT_ABS), "ps, constraint tolerance")
    # leakage, mean of states
    for corner in corners:
        label, v = _find(figs, r"leakage.*mean", corner)
        states = meas[corner]["leakage"]["states"]
        ours = sum(s["power"] for s in states) / len(states) * 1e9
        add(f"leakage mean {corner}", v, ours, lambda a, b: within(a, b, LEAK_REL, 0.0), "nW")
    # energy per cycle at every corner the datasheet's energy table must carry (each sign-off corner measured)
    load = (sheet["energy_load_fF"] or 0) * 1e-15
    if sheet["energy_load_fF"] is None:
        out.append(Finding("datasheet energy load", False, None, None, "", "no 'Q load .. fF' stated"))
    ok = lambda a, b: within(a, b, ENERGY_REL, ENERGY_ABS)  # noqa: E731
    ours_by_corner = {}
    for corner in corners:
        m = meas[corner]
        e = m["energy"]
        vdd = m["vdd"]
        f = 1 / m["period"]
        # data toggling every cycle: Q moves once a cycle, half of them rising: C V^2 / 2 per cycle per farad
        active = e["active"]["vdd_per_cycle"] + 0.5 * (load - e["active"]["load"]) * vdd ** 2
        held0 = e["held"]["q0"]["vdd_per_cycle"]
        held1 = e["held"]["q1"]["vdd_per_cycle"]
        gated = e["gated"]["vdd_per_cycle"]
        ours = {"active": (active, e["active"]["clk_per_cycle"]),
                "gated": (gated, e["gated"]["clk_per_cycle"]),
                "d held at 0": (held0, e["held"]["q0"]["clk_per_cycle"]),
                "d held at 1": (held1, e["held"]["q1"]["clk_per_cycle"])}
        ours_by_corner[corner] = ours
        stated = sheet["energy_vdd"].get(corner)
        out.append(Finding(f"datasheet energy VDD {corner}", stated is not None and abs(stated - vdd) <= 1e-6,
                           stated, vdd, "V, spec.yaml", "" if stated is not None else "no column group for the corner"))
        for key, (supply, source) in ours.items():
            row = next((r for k, r in sheet["energy"].items()
                        if (key in k.lower() if "held" in key else k.lower().startswith(key))), None)
            if row is None:
                out.append(Finding(f"datasheet energy {key} {corner}", False, None, supply, "", "row not found"))
                continue
            col = row.get(corner, {})
            sup = next((v for c, v in col.items() if "supply energy" in c), None)
            pwr = next((v for c, v in col.items() if "supply power" in c), None)
            src = next((v for c, v in col.items() if "sine source" in c), None)
            add(f"energy {key} supply (fJ/cycle) {corner}", None if sup is None else sup * 1e-15, supply, ok,
                "energy tolerance")
            add(f"energy {key} supply power (uW) {corner}", None if pwr is None else pwr * 1e-6 / f, supply, ok,
                "energy tolerance")
            add(f"energy {key} sine source net (fJ/cycle) {corner}", None if src is None else src * 1e-15, source, ok,
                "energy tolerance")
        clk_rise = [c["C"] for c in e["pin_cap"]["CLK"] if c["dir"] == "rise"]
        swing = sum(clk_rise) / len(clk_rise) * vdd ** 2
        stated_swing = sheet["clock_pin_swing_fJ"].get(corner)
        add(f"clock pin charge x VDD (fJ/cycle) {corner}", None if stated_swing is None else stated_swing * 1e-15,
            swing, ok, "energy tolerance")
    # a figure the datasheet reports and we do not measure is unchecked: a failure, not a pass
    for corner in sorted((set(sheet["energy_vdd"]) | set(sheet["clock_pin_swing_fJ"])) - set(corners)):
        out.append(Finding(f"datasheet energy {corner}", False, None, None, "",
                           "energy figures at a corner the independent bench does not measure"))
    tt = meas.get("tt")
    if tt is not None:
        la = tt["energy"]["cycles"]["A"]["load"]
        active, _ = ours_by_corner["tt"]["active"]
        held0, held1 = ours_by_corner["tt"]["d held at 0"][0], ours_by_corner["tt"]["d held at 1"][0]
        gated = ours_by_corner["tt"]["gated"][0]
        # the same figures repeated beside the kit's cells
        ot = sheet["ours_tt"]
        for label, ours_v, scale, tol in (
                (r"^clk->q rise / fall", (_delay_at(tt, "cell_rise", clkq_load or la),
                                          _delay_at(tt, "cell_fall", clkq_load or la)), 1e-12,
                 (DELAY_REL, DELAY_ABS)),
                (r"toggling every cycle", (active,), 1e-15, (ENERGY_REL, ENERGY_ABS)),
                (r"data held", ((held0 + held1) / 2,), 1e-15, (ENERGY_REL, ENERGY_ABS)),
                (r"gated", (gated,), 1e-15, (ENERGY_REL, ENERGY_ABS))):
            text = next((v for k, v in ot.items() if re.search(label, k, re.I)), None)
            if text is None:
                out.append(Finding(f"datasheet kit table '{label}'", False, None, ours_v, "", "row not found"))
                continue
            nums = [float(x) for x in re.findall(r"[-+]?\d+(?:\.\d+)?", text)][:len(ours_v)]
            for i, (a, b) in enumerate(zip(nums, ours_v)):
                out.append(Finding(f"datasheet kit table '{label}' [{i}]", within(a * scale, b, *tol), a * scale, b))
    return out
