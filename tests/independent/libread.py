"""Our own reading of a Liberty file, on liberty_parser's tree (never ivrclk/liberty.py).

read(path) -> Lib: units, thresholds, one cell's pins, timing arcs, internal power, leakage, as plain
numbers in SI units (s, F, W, J).  Each node keeps a reference to the parser's dict so a damaged copy can
be written by editing it (see damage.py)."""
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty_parser import LP


class LibertyReadError(RuntimeError):
    pass


@dataclass
class Node:
    kind: str                    # group or complex attribute type (lib, cell, pin, timing, values ...)
    args: str                    # text inside the parentheses
    attrs: dict = field(default_factory=dict)    # simple attributes: name -> (value text, raw dict)
    complexes: list = field(default_factory=list)  # complex attributes: Node without children
    groups: list = field(default_factory=list)
    raw: dict = None

    def attr(self, name, default=None):
        v = self.attrs.get(name)
        return default if v is None else v[0]

    def complex(self, kind):
        for c in self.complexes:
            if c.kind == kind:
                return c
        return None

    def sub(self, kind, args=None):
        return [g for g in self.groups if g.kind == kind and (args is None or g.args == args)]


def _unquote(s: str) -> str:
    return s.strip().strip('"').strip()


def _tree(d: dict) -> Node:
    node = Node(d.get("T", "").strip(), _unquote(d.get("N", "")), raw=d)
    for e in d.get("E", []):
        ed = e.lib_dict
        t = ed.get("T")
        if t == "comment":
            continue
        if t is None:                      # simple attribute  name : value ;
            node.attrs[ed["N"].strip()] = (_unquote(ed.get("V", "")), ed)
        elif "E" in ed:                    # group
            node.groups.append(_tree(ed))
        else:                              # complex attribute  name (args) ;
            node.complexes.append(Node(t.strip(), ed.get("N", ""), raw=ed))
    return node


def numbers(text: str) -> list:
    """All numbers of a complex attribute's text ('"1, 2", \\ "3, 4"')."""
    return [float(x) for x in re.findall(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", text.replace("\\", " "))]


def rows(text: str) -> list:
    """Rows of a values() text: one list per quoted string."""
    quoted = re.findall(r'"([^"]*)"', text)
    return [numbers(q) for q in quoted] if quoted else [numbers(text)]


_SI = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}


def _unit(text: str, base: str, where: str) -> float:
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([munpfk]?)" + base + r"\s*", text, re.I)
    if not m:
        raise LibertyReadError(f"{where}: cannot read unit {text!r}")
    scale = float(m.group(1)) if m.group(1) else 1.0
    return scale * _SI[m.group(2).lower() if m.group(2) != "m" else "m"]


@dataclass
class Table:
    kind: str
    variables: list          # variable names in index order
    indices: list            # list of index lists (SI)
    values: np.ndarray       # SI
    node: Node = None        # the values complex attribute (for damage)
    scale: float = 1.0       # SI per Liberty unit of the values

    def at(self, **coords) -> float:
        """Value at the given variable coordinates (SI), bi/linear interpolation, linear extrapolation."""
        v = self.values
        if not self.variables:
            return float(v.flat[0])
        pts = []
        for var in self.variables:
            if var not in coords:
                raise KeyError(f"table {self.kind}: need {var}")
            pts.append(coords[var])
        return float(_interp(self.indices, v, pts))


def _interp1(idx, vals, x):
    idx = np.asarray(idx)
    if len(idx) == 1:
        return vals[0]
    i = int(np.clip(np.searchsorted(idx, x) - 1, 0, len(idx) - 2))
    f = (x - idx[i]) / (idx[i + 1] - idx[i])
    return vals[i] * (1 - f) + vals[i + 1] * f


def _interp(indices, values, pts):
    if len(indices) == 1:
        return _interp1(indices[0], np.asarray(values).reshape(-1), pts[0])
    col = [_interp1(indices[1], np.asarray(row), pts[1]) for row in np.asarray(values).reshape(len(indices[0]), -1)]
    return _interp1(indices[0], col, pts[0])


@dataclass
class Lib:
    path: Path
    root: Node
    cell: Node
    units: dict
    thresholds: dict
    templates: dict
    header_comments: list

    # ---- tables ----
    def table(self, group: Node, kind: str, value_scale: float, var_scale: dict) -> Table:
        t = group.sub(kind)
        if not t:
            return None
        t = t[0]
        tmpl = self.templates.get(t.args, {"variables": [], "indices": {}})
        variables = tmpl["variables"]
        indices = []
        for i, var in enumerate(variables, 1):
            c = t.complex(f"index_{i}")
            raw = numbers(c.args) if c else tmpl["indices"].get(i)
            if raw is None:
                raise LibertyReadError(f"{self.path}: {kind} ({t.args}) has no index_{i}")
            indices.append([x * var_scale.get(var, 1.0) for x in raw])
        vnode = t.complex("values")
        if vnode is None:
            raise LibertyReadError(f"{self.path}: {kind} ({t.args}) has no values")
        vals = np.array(rows(vnode.args), dtype=float) * value_scale
        want = [len(i) for i in indices] or [1]
        if vals.size != int(np.prod(want)):
            raise LibertyReadError(f"{self.path}: {kind} ({t.args}) has {vals.size} values for indices {want}")
        return Table(kind, variables, indices, vals.reshape(want if len(want) > 1 else (-1,)), vnode, value_scale)

    def var_scales(self):
        u = self.units
        return {"input_net_transition": u["time"], "input_transition_time": u["time"],
                "total_output_net_capacitance": u["cap"],
                "related_pin_transition": u["time"], "constrained_pin_transition": u["time"]}

    def pin(self, name) -> Node:
        p = self.cell.sub("pin", name)
        if not p:
            raise LibertyReadError(f"{self.path}: cell {self.cell.args} has no pin {name}")
        return p[0]

    def timings(self, pin) -> list:
        return self.pin(pin).sub("timing")

    def timing_tables(self, group: Node, kinds) -> dict:
        out = {}
        for k in kinds:
            scale = self.units["time"]
            t = self.table(group, k, scale, self.var_scales())
            if t is not None:
                out[k] = t
        return out

    def power_tables(self, group: Node) -> dict:
        out = {}
        for k in ("rise_power", "fall_power", "power"):
            t = self.table(group, k, self.units["energy"], self.var_scales())
            if t is not None:
                out[k] = t
        return out


def read(path) -> Lib:
    path = Path(path)
    if not path.exists():
        raise LibertyReadError(f"{path}: no such Liberty file")
    try:
        lp = LP(str(path))
    except (SyntaxError, ValueError, OSError) as e:
        raise LibertyReadError(f"{path}: cannot parse ({e})") from e
    top = _tree(lp.lib_dict)
    libs = top.sub("library")
    if len(libs) != 1:
        raise LibertyReadError(f"{path}: expected one library group, found {len(libs)}")
    lib = libs[0]
    cells = lib.sub("cell")
    if len(cells) != 1:
        raise LibertyReadError(f"{path}: expected one cell, found {len(cells)}")
    where = str(path)
    cap = lib.complex("capacitive_load_unit")
    if cap is None:
        raise LibertyReadError(f"{path}: no capacitive_load_unit")
    cap_args = [a.strip() for a in cap.args.split(",")]
    cap_unit = float(cap_args[0]) * _unit(cap_args[1], "f", where)
    volt = _unit(lib.attr("voltage_unit", "1V"), "V", where)
    units = {
        "time": _unit(lib.attr("time_unit", "1ns"), "s", where),
        "cap": cap_unit,
        "voltage": volt,
        "leakage": _unit(lib.attr("leakage_power_unit", "1nW"), "W", where),
        # internal power tables carry energy in capacitive_load_unit x voltage_unit^2
        "energy": cap_unit * volt ** 2,
    }
    thresholds = {}
    for k in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_fall", "input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_derate_from_library"):
        v = lib.attr(k)
        thresholds[k] = float(v) if v is not None else None
    templates = {}
    for g in lib.groups:
        if g.kind.endswith("_template"):
            variables, indices = [], {}
            for i in (1, 2, 3):
                var = g.attr(f"variable_{i}")
                if var:
                    variables.append(var)
                c = g.complex(f"index_{i}")
                if c:
                    indices[i] = numbers(c.args)
            templates[g.args] = {"variables": variables, "indices": indices}
    comments = [e.lib_dict["V"] for e in lp.lib_dict.get("E", []) if e.lib_dict.get("T") == "comment"]
    comments += [e.lib_dict["V"] for e in lib.raw.get("E", []) if e.lib_dict.get("T") == "comment"]
    return Lib(path, lib, cells[0], units, thresholds, templates, comments)


def parser_tree(path) -> tuple:
    """(LP object, our Node tree) of one file, sharing dicts: edit Node.raw then LP.write_liberty."""
    lp = LP(str(path))
    return lp, _tree(lp.lib_dict)


# ---- 'when' conditions ----

def when_true(expr: str, state: dict) -> bool:
    """Evaluate a Liberty boolean ('!EN & D', 'A*B', 'A|B', "A'") on {pin: 0/1}."""
    if expr is None or not expr.strip():
        return True
    s = expr.replace("'", " __NOTPOST__ ")
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[!&|*+^()]|__NOTPOST__|[01]", s)
    out = []
    for tok in tokens:
        if tok == "!":
            out.append(" not ")
        elif tok in ("&", "*"):
            out.append(" and ")
        elif tok in ("|", "+"):
            out.append(" or ")
        elif tok == "^":
            out.append(" != ")
        elif tok in ("(", ")"):
            out.append(tok)
        elif tok == "__NOTPOST__":
            out.append(" == 0")
        elif tok in ("0", "1"):
            out.append(tok)
        else:
            if tok not in state:
                raise KeyError(f"when {expr!r}: unknown pin {tok}")
            out.append(f" {int(bool(state[tok]))} ")
    return bool(eval("".join(out), {"__builtins__": {}}, {}))


def state_names(state: dict) -> dict:
    """Add the names a flop's 'when' may use for its state (IQ, IQN, QN)."""
    s = dict(state)
    q = s.get("Q", 0)
    s.setdefault("IQ", q)
    s.setdefault("IQN", 1 - q)
    s.setdefault("QN", 1 - q)
    s.setdefault("Q_N", 1 - q)
    return s


# ---- every number of a Liberty, by path (the comparison's and the damage's common address) ----

TABLE_KIND = {"cell_rise": "time", "cell_fall": "time", "rise_transition": "time", "fall_transition": "time",
              "rise_constraint": "constraint", "fall_constraint": "constraint",
              "rise_power": "energy", "fall_power": "energy", "power": "energy"}
ATTR_KIND = {"capacitance": "cap", "rise_capacitance": "cap", "fall_capacitance": "cap", "max_capacitance": "cap",
             "cell_leakage_power": "leakage", "value": "leakage", "area": "area", "nom_voltage": "voltage",
             "voltage": "voltage", "nom_temperature": "temperature", "temperature": "temperature",
             "min_period": "time", "min_pulse_width_high": "time", "min_pulse_width_low": "time",
             "max_transition": "time", "min_capacitance": "cap"}
AXIS_KIND = {"total_output_net_capacitance": "cap"}   # every other axis of ours is a transition time
_NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class Entry:
    """One number of a Liberty: its value in SI units and where it sits, so a copy can change it."""
    path: str
    kind: str                 # time, constraint, energy, cap, leakage, area, voltage, temperature, threshold, other
    value: float
    raw: dict                 # the parser's dict holding the text
    key: str                  # 'V' (simple attribute) or 'N' (complex attribute)
    index: int                # which number of that text
    scale: float              # SI per Liberty unit

    def set(self, si: float):
        text = self.raw[self.key]
        m = list(_NUM.finditer(text))[self.index]
        self.raw[self.key] = text[:m.start()] + f"{si / self.scale:.9g}" + text[m.end():]
        self.value = si


def _numbers_of(text):
    return [float(m.group()) for m in _NUM.finditer(text)]


def group_path(node: Node, where: str, k: int = None) -> str:
    if node.kind == "timing":
        return f"{where}/timing[{k}]"
    if node.kind == "internal_power":
        return f"{where}/internal_power({node.attr('when') or node.attr('related_pin') or ''})"
    if node.kind == "leakage_power":
        return f"{where}/leakage_power({node.attr('when') or ''})"
    if node.kind == "cell":
        return "cell"
    if node.kind == "pin":
        return f"pin({node.args})"
    return f"{where}/{node.kind}({node.args})" if node.args else f"{where}/{node.kind}"


def entries(lib: "Lib") -> dict:
    """{path: Entry} for every number of the library: simple attributes, table values and axes,
    voltage_map.  Timing groups are numbered per pin (their type is an attribute that may be wrong)."""
    u = lib.units
    scale = {"time": u["time"], "constraint": u["time"], "energy": u["energy"], "cap": u["cap"],
             "leakage": u["leakage"], "voltage": u["voltage"]}
    out = {}

    def axis_kind(table: Node, i: int) -> str:
        tmpl = lib.templates.get(table.args, {"variables": []})["variables"]
        return AXIS_KIND.get(tmpl[i - 1], "time") if i <= len(tmpl) else "other"

    def walk(node: Node, where: str):
        for name, (text, raw) in node.attrs.items():
            if raw is not None and _NUM.fullmatch(text.strip()):
                kind = ATTR_KIND.get(name, "threshold" if "threshold" in name else "other")
                out[f"{where}/{name}"] = Entry(f"{where}/{name}", kind, float(text) * scale.get(kind, 1.0), raw, "V",
                                               0, scale.get(kind, 1.0))
        for c in node.complexes:
            if c.kind == "voltage_map":
                rail, _, v = c.args.partition(",")
                p = f"{where}/voltage_map({rail.strip()})"
                out[p] = Entry(p, "voltage", float(v) * u["voltage"], c.raw, "N", len(_numbers_of(rail)), u["voltage"])
            elif node.kind in TABLE_KIND and c.kind == "values":
                kind = TABLE_KIND[node.kind]
                for i, v in enumerate(_numbers_of(c.args)):
                    out[f"{where}[{i}]"] = Entry(f"{where}[{i}]", kind, v * scale[kind], c.raw, "N", i, scale[kind])
            elif c.kind.startswith("index_"):
                kind = axis_kind(node, int(c.kind[-1])) if node.kind in TABLE_KIND else \
                    AXIS_KIND.get(node.attr(f"variable_{c.kind[-1]}"), "time")
                for i, v in enumerate(_numbers_of(c.args)):
                    p = f"{where}/{c.kind}[{i}]"
                    out[p] = Entry(p, kind, v * scale[kind], c.raw, "N", i, scale[kind])
        timing = 0
        for g in node.groups:
            if g.kind in TABLE_KIND:
                walk(g, f"{where}/{g.kind}")
            else:
                walk(g, group_path(g, where, timing))
                timing += g.kind == "timing"
    walk(lib.root, "library")
    return out
