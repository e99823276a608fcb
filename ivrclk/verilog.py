"""Verilog models of our cells: views/verilog/<cell>.v, specify delays read from the committed typical
Liberty views/lib/<cell>__tt.lib.  A flop's behaviour is the manifest's next_state; a combinational
cell's is `assign <output> = <function>;`, the Liberty pin's function, which must equal the manifest's
verilog_function.

Q takes next_state at posedge of the clock pin; for the gated flops (D&!EN)|(IQ&EN): Q takes D
while EN is 0 and holds while EN is 1.  Delays: CLK=>Q rise/fall (cell_rise/cell_fall of the
rising_edge arc) and $setup/$hold of each constrained input (rise_constraint -> posedge of the pin,
fall_constraint -> negedge), each at ONE table point: the smallest load and the smallest
transitions, said in the file.  A negative limit cannot be a $setup/$hold limit in Verilog, so an
edge with one is written as $setuphold (which allows negative limits) with the same two numbers.

A combinational cell: each timing arc of the Liberty is a module path (input => output) = (rise,
fall), cell_rise/cell_fall at ONE table point, the smallest load and the smallest input transition
(the flop's rule), said in the file; an arc with a `when` is a state-dependent path `if (when)`.

  python -m ivrclk.verilog [cell ...]        (default: every cell of the registry)
"""
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty_parser import LP

from .files import write_text

CORNER = "tt"


class LibertyError(RuntimeError):
    pass


@dataclass
class Arc:
    """One number picked from a Liberty table, with where it came from."""
    value: float            # ns
    table: str              # e.g. cell_rise
    point: str              # e.g. "index_1=1.476 ns (input_net_transition), index_2=0.001 pF (load)"


@dataclass
class FlopTiming:
    cell: str
    clock: str
    next_state: str
    clk_to_q: dict = field(default_factory=dict)        # {output pin: {'rise': Arc, 'fall': Arc}}
    setup: dict = field(default_factory=dict)           # {pin: {'rise': Arc, 'fall': Arc}}
    hold: dict = field(default_factory=dict)
    source: str = ""


@dataclass
class CombPath:
    """One combinational arc of the Liberty: related input, output, its `when` (or None)."""
    related: str
    output: str
    when: str
    sense: str
    delay: dict             # {'rise': Arc, 'fall': Arc}


@dataclass
class CombTiming:
    cell: str
    functions: dict         # {output pin: Liberty function text}
    paths: list = field(default_factory=list)
    source: str = ""


_TIME_UNITS = {"1ns": 1.0, "1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1us": 1e3}


def _floats(vals, where):
    try:
        return [float(v) for v in vals if v != ""]
    except ValueError as e:
        raise LibertyError(f"{where}: not a number list ({e})") from e


def _table_point(lib: LP, table: LP, where: str) -> tuple:
    """The value at the smallest load (delay tables) and the smallest transitions, and its indices."""
    tmpl_name = table.get_val()
    tmpl = lib.navigate_single("library", f"lu_table_template:{tmpl_name}")
    if tmpl is None:
        raise LibertyError(f"{where}: no lu_table_template({tmpl_name})")
    variables, indices = [], []
    for i in (1, 2):
        var = tmpl.get_val(f"variable_{i}")
        if var is None:
            break
        own = table.navigate_single(f"index_{i}")     # a table may override the template's index
        idx = own.get_vals() if own is not None else tmpl.get_vals(f"index_{i}")
        if idx is None:
            raise LibertyError(f"{where}: no index_{i} for template {tmpl_name}")
        variables.append(var)
        indices.append(_floats(idx, where))
    matrix = table.get_LU_matrix("values")
    if matrix is None:
        raise LibertyError(f"{where}: table without values")
    rows = [_floats(r, where) for r in matrix]
    shape = [len(x) for x in indices]
    if len(shape) == 1:
        vals = sum(rows, [])
        if len(vals) != shape[0]:
            raise LibertyError(f"{where}: {len(vals)} values for a {shape[0]}-point index")
        j = min(range(shape[0]), key=lambda n: indices[0][n])
        return vals[j], f"index_1={indices[0][j]:g} ({variables[0]})"
    if len(rows) != shape[0] or any(len(r) != shape[1] for r in rows):
        raise LibertyError(f"{where}: values are {len(rows)}x{len(rows[0])}, indices {shape[0]}x{shape[1]}")
    # smallest load, and the smallest of every other axis (the sine clock's axis has one point)
    pick = [min(range(len(ix)), key=lambda n: ix[n]) for ix in indices]
    point = ", ".join(f"index_{i + 1}={indices[i][pick[i]]:g} ({variables[i]})" for i in range(2))
    return rows[pick[0]][pick[1]], point


def read_timing(lib_path: Path, cell: str):
    """A flop's FlopTiming (the cell has an ff group), else a combinational cell's CombTiming."""
    lib_path = Path(lib_path)
    if not lib_path.exists():
        raise LibertyError(f"{lib_path}: no Liberty for {cell} yet (the characterization writes it); "
                           "the Verilog model takes its delays from it")
    try:
        lib = LP(str(lib_path))
    except Exception as e:  # the parser raises bare exceptions on bad syntax
        raise LibertyError(f"{lib_path}: cannot parse ({e})") from e
    unit_attr = lib.navigate_single("library", "time_unit")
    unit = unit_attr.get_val() if unit_attr is not None else None
    if unit not in _TIME_UNITS:
        raise LibertyError(f"{lib_path}: time_unit {unit!r} not one of {sorted(_TIME_UNITS)}")
    scale = _TIME_UNITS[unit]
    c = lib.navigate_single("library", f"cell:{cell}")
    if c is None:
        raise LibertyError(f"{lib_path}: no cell({cell})")
    ff = c.navigate_single("ff")
    if ff is None:
        return _comb_timing(lib, c, lib_path, cell, scale)
    clock, next_state = ff.get_val("clocked_on"), ff.get_val("next_state")
    if not clock or not next_state:
        raise LibertyError(f"{lib_path}: cell({cell}) ff group without clocked_on/next_state")
    t = FlopTiming(cell, clock, next_state, source=str(lib_path))
    for pin in c.navigate("pin"):
        name = pin.get_val()
        for timing in pin.navigate("timing"):
            kind, related = timing.get_val("timing_type"), timing.get_val("related_pin")
            where = f"{lib_path}: cell({cell}) pin({name}) {kind}"
            if related != clock:
                continue
            if kind == "rising_edge":
                tables, dest = {"rise": "cell_rise", "fall": "cell_fall"}, t.clk_to_q
            elif kind == "setup_rising":
                tables, dest = {"rise": "rise_constraint", "fall": "fall_constraint"}, t.setup
            elif kind == "hold_rising":
                tables, dest = {"rise": "rise_constraint", "fall": "fall_constraint"}, t.hold
            else:
                continue
            arcs = {}
            for edge, tname in tables.items():
                table = timing.navigate_single(tname)
                if table is None:
                    raise LibertyError(f"{where}: no {tname} table")
                v, point = _table_point(lib, table, f"{where} {tname}")
                arcs[edge] = Arc(v * scale, tname, point)
            dest[name] = arcs
    if not t.clk_to_q:
        raise LibertyError(f"{lib_path}: cell({cell}) has no rising_edge arc from {clock}")
    return t


def _comb_timing(lib: LP, c: LP, lib_path: Path, cell: str, scale: float) -> CombTiming:
    """The combinational arcs of a cell without an ff group: every output's function and each
    combinational timing group's cell_rise/cell_fall at the smallest load and input transition."""
    t = CombTiming(cell, {}, source=str(lib_path))
    for pin in c.navigate("pin"):
        name = pin.get_val()
        if pin.get_val("direction") != "output":
            continue
        fn = pin.get_val("function")
        if not fn:
            raise LibertyError(f"{lib_path}: cell({cell}) pin({name}) has no function")
        t.functions[name] = fn
        for timing in pin.navigate("timing"):
            kind = timing.get_val("timing_type") or "combinational"
            where = f"{lib_path}: cell({cell}) pin({name}) {kind}"
            if kind != "combinational":
                raise LibertyError(f"{where}: not a combinational arc (a cell without an ff group)")
            delay = {}
            for edge, tname in (("rise", "cell_rise"), ("fall", "cell_fall")):
                table = timing.navigate_single(tname)
                if table is None:
                    raise LibertyError(f"{where}: no {tname} table")
                v, point = _table_point(lib, table, f"{where} {tname}")
                delay[edge] = Arc(v * scale, tname, point)
            t.paths.append(CombPath(timing.get_val("related_pin"), name, timing.get_val("when"),
                                    timing.get_val("timing_sense"), delay))
    if not t.functions:
        raise LibertyError(f"{lib_path}: cell({cell}) has neither an ff group nor an output with a function")
    return t


# --- Liberty function -> Verilog expression ------------------------------------------------

_TOKEN = re.compile(r"\s*([A-Za-z_][\w]*|[!&|^()']|\S)")


def liberty_expr_to_verilog(expr: str, names: set, where: str = "") -> str:
    """Liberty boolean syntax (! & | ^ ' and parentheses) to Verilog; unknown names are errors."""
    out = []
    for tok in _TOKEN.findall(expr):
        if tok == "!":
            out.append("~")
        elif tok == "'":
            # postfix negation applies to the previous operand
            if not out:
                raise LibertyError(f"{where}: stray ' in {expr!r}")
            if out[-1] == ")":
                depth, i = 0, len(out) - 1
                while i >= 0:
                    depth += out[i] == ")"
                    depth -= out[i] == "("
                    if depth == 0:
                        break
                    i -= 1
                out.insert(i, "~")
            else:
                out[-1] = "~" + out[-1]
        elif tok in "&|^()":
            out.append(f" {tok} " if tok in "&|^" else tok)
        elif re.fullmatch(r"[A-Za-z_]\w*", tok):
            if tok not in names:
                raise LibertyError(f"{where}: unknown name {tok!r} in {expr!r}")
            out.append(tok)
        else:
            raise LibertyError(f"{where}: cannot read {tok!r} in {expr!r}")
    return "".join(out)


def _n(v: float) -> str:
    return f"{v:.4f}"


def comb_model_text(cell, timing: CombTiming) -> str:
    """A combinational cell: `assign` of the Liberty's function (checked against the manifest's
    verilog_function by truth table) and one module path per Liberty arc."""
    from . import logic
    pins = cell.manifest["pins"]
    signals = [p for p in pins if p["use"] not in ("power", "ground")]
    inputs = [p["name"] for p in signals if p["direction"] == "input"]
    outputs = [p["name"] for p in signals if p["direction"] == "output"]
    mf = cell.dir / "manifest.yaml"
    missing = [o for o in outputs if o not in timing.functions]
    if missing:
        raise LibertyError(f"{timing.source}: no function for output(s) {missing} of {mf}")
    manifest_fn = cell.manifest.get("verilog_function")
    if len(outputs) != 1 or not isinstance(manifest_fn, str):
        raise LibertyError(f"{mf}: a combinational cell's model needs one output and its verilog_function")
    try:
        want = logic.parse(manifest_fn, inputs, f"{mf} verilog_function")
        got = logic.parse(timing.functions[outputs[0]], inputs, f"{timing.source} pin({outputs[0]}) function")
    except logic.FunctionError as e:
        raise LibertyError(str(e)) from e
    if not logic.equivalent(want, got, inputs):
        raise LibertyError(f"{timing.source}: function {timing.functions[outputs[0]]!r} of pin({outputs[0]}) differs "
                           f"from {mf} verilog_function {manifest_fn!r}")
    lib_name = Path(timing.source).name
    lines = [
        f"// {cell.name}: {cell.manifest.get('function', '')}",
        f"// Written by ivrclk.verilog from {cell.dir.name}/manifest.yaml and {lib_name};",
        "// do not edit.  Power pins are not ports (as in the kit's sg13g2_stdcell.v).",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(p['name'] for p in signals)});",
        f"  input {', '.join(inputs)};",
        f"  output {', '.join(outputs)};",
        "",
    ]
    for o in outputs:
        lines.append(f"  // function {timing.functions[o]} ({lib_name} pin {o}; manifest verilog_function {manifest_fn})")
        lines.append(f"  assign {o} = {got.text('verilog')};")
    lines += ["", "  specify",
              f"    // {lib_name}: each number is cell_rise / cell_fall at the table point of the smallest load",
              "    // and the smallest input transition"]
    for p in timing.paths:
        if p.related not in inputs:
            raise LibertyError(f"{timing.source}: pin({p.output}) arc from {p.related!r}, not an input of {mf}")
        a = p.delay
        at = (f"at {a['rise'].point}" if a["rise"].point == a["fall"].point
              else f"rise at {a['rise'].point}; fall at {a['fall'].point}")
        lines.append(f"    // {p.related} -> {p.output} ({p.sense}{f', when {p.when}' if p.when else ''}): {at}")
        cond = f"if ({liberty_expr_to_verilog(p.when, set(inputs), timing.source)}) " if p.when else ""
        lines.append(f"    {cond}({p.related} => {p.output}) = ({_n(a['rise'].value)}, {_n(a['fall'].value)});")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def model_text(cell, timing) -> str:
    if isinstance(timing, CombTiming):
        return comb_model_text(cell, timing)
    pins = cell.manifest["pins"]
    signals = [p for p in pins if p["use"] not in ("power", "ground")]
    inputs = [p["name"] for p in signals if p["direction"] == "input"]
    outputs = [p["name"] for p in signals if p["direction"] == "output"]
    mf_next = cell.manifest.get("next_state")
    if mf_next and re.sub(r"\s", "", mf_next) != re.sub(r"\s", "", timing.next_state):
        raise LibertyError(f"{timing.source}: next_state {timing.next_state!r} differs from "
                           f"{cell.dir}/manifest.yaml {mf_next!r}")
    clock = timing.clock
    if clock not in inputs:
        raise LibertyError(f"{timing.source}: clocked_on {clock!r} is not an input of {cell.name}")
    expr = liberty_expr_to_verilog(timing.next_state, set(inputs) | {"IQ", "IQN"}, timing.source)
    missing = [o for o in outputs if o not in timing.clk_to_q]
    if missing:
        raise LibertyError(f"{timing.source}: no rising_edge arc for output(s) {missing}")
    lines = [
        f"// {cell.name}: {cell.manifest.get('function', '')}",
        f"// Written by ivrclk.verilog from {cell.dir.name}/manifest.yaml and {Path(timing.source).name};",
        "// do not edit.  Power pins are not ports (as in the kit's sg13g2_stdcell.v).",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(p['name'] for p in signals)});",
        f"  input {', '.join(inputs)};",
        f"  output {', '.join(outputs)};",
        "  reg IQ, notifier;",
        "  wire IQN = ~IQ;",
        "",
        f"  // next_state {timing.next_state}, clocked_on {clock}",
        f"  always @(posedge {clock}) IQ <= {expr};",
        "  // a timing-check violation makes the stored value unknown",
        "  always @(notifier) IQ <= 1'bx;",
    ]
    for o in outputs:
        lines.append(f"  buf ({o}, IQ);")
    lines += ["", "  specify",
              f"    // {Path(timing.source).name}: each number is the table point of the smallest load and the",
              "    // smallest transitions (the sine clock's transition axis has one point)"]
    for o in outputs:
        a = timing.clk_to_q[o]
        lines.append(f"    // {o} rise: {a['rise'].table} at {a['rise'].point}; fall: {a['fall'].table} at {a['fall'].point}")
        lines.append(f"    (posedge {clock} => ({o} : D)) = ({_n(a['rise'].value)}, {_n(a['fall'].value)});")
    for pin in inputs:
        if pin == clock or (pin not in timing.setup and pin not in timing.hold):
            continue
        if pin not in timing.setup or pin not in timing.hold:
            raise LibertyError(f"{timing.source}: pin({pin}) has {'setup' if pin in timing.setup else 'hold'} "
                               "without the other")
        for edge, vedge in (("rise", "posedge"), ("fall", "negedge")):
            s, h = timing.setup[pin][edge], timing.hold[pin][edge]
            lines.append(f"    // {pin} {edge}: setup_rising/hold_rising {s.table} at {s.point}")
            if s.value >= 0 and h.value >= 0:
                lines.append(f"    $setup({vedge} {pin}, posedge {clock}, {_n(s.value)}, notifier);")
                lines.append(f"    $hold(posedge {clock}, {vedge} {pin}, {_n(h.value)}, notifier);")
            else:
                lines.append(f"    $setuphold(posedge {clock}, {vedge} {pin}, {_n(s.value)}, {_n(h.value)}, notifier);")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_model(cell, lib_path: Path = None, out: Path = None) -> Path:
    """Write the model (temp file, then move: a failure leaves the committed view alone)."""
    lib_path = Path(lib_path or cell.liberty(CORNER))
    out = Path(out or cell.verilog)
    text = model_text(cell, read_timing(lib_path, cell.name))
    return write_text(out, text)


# --- reading a model back (tests) ----------------------------------------------------------

def specify_numbers(text: str) -> dict:
    """{('path', out, 'rise'|'fall'), ('setup'|'hold', pin, 'rise'|'fall'), ('comb', input, out,
    'rise'|'fall', its if-condition or ''): ns} from a model."""
    out = {}
    for clk, o, r, f in re.findall(r"\(posedge (\w+) => \((\w+) : \w+\)\) = \(([-\d.]+), ([-\d.]+)\);", text):
        out[("path", o, "rise")], out[("path", o, "fall")] = float(r), float(f)
    edge = {"posedge": "rise", "negedge": "fall"}
    for e, pin, v in re.findall(r"\$setup\((\w+) (\w+), posedge \w+, ([-\d.]+)", text):
        out[("setup", pin, edge[e])] = float(v)
    for e, pin, v in re.findall(r"\$hold\(posedge \w+, (\w+) (\w+), ([-\d.]+)", text):
        out[("hold", pin, edge[e])] = float(v)
    for e, pin, s, h in re.findall(r"\$setuphold\(posedge \w+, (\w+) (\w+), ([-\d.]+), ([-\d.]+)", text):
        out[("setup", pin, edge[e])], out[("hold", pin, edge[e])] = float(s), float(h)
    # a combinational path: ('comb', input, output, 'rise'|'fall', its condition or '')
    for cond, i, o, r, f in re.findall(r"^\s*(?:if \((.*)\) )?\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);", text, re.M):
        out[("comb", i, o, "rise", cond)], out[("comb", i, o, "fall", cond)] = float(r), float(f)
    return out


def main(argv=None) -> int:
    from .cells import cell as registry_cell, registry
    argv = list(sys.argv[1:] if argv is None else argv)
    cells = [registry_cell(n) for n in argv] if argv else list(registry().values())
    status = 0
    for c in cells:
        try:
            print(write_model(c))
        except LibertyError as e:
            print(f"error: {e}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
