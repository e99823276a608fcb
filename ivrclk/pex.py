"""Parasitic extraction of a cell's GDS with klayout-pex (2.5D, RC), normalised for our benches.

kpex writes its own port order, escaped names (`\\$12`, `VSS.$3.Metal1`) and sub-nodes per device
terminal (`A.P0.GatPoly`, `VSS.P0.nSD`).  The normalised netlist (cell.pex_netlist) keeps the
kpex node names with `$` spelt `_` (ngspice reads `$` as a comment), orders the ports as the
cell's CDL does, and is instantiated by port NAME (`instance_line`).

Known kpex RC gap (shared/notes/extraction-and-spice.md): a source diffusion that reaches its
rail only through Activ butted onto the tie strip gets no resistor, so a sub-node such as
`VSS.P0.nSD` is left off its net (kpex exits 1 and still writes the netlist).  Only such
diffusion sub-nodes (`.nSD`/`.pSD`) of a net LVS has already matched are tied to their net's
node; the header lists every one.  Anything else that floats is an error (`check_floating`).

  python -m ivrclk.pex ivrclk_sccerg_1         extract one registry cell (needs its GDS)
  python -m ivrclk.pex --kit sg13g2_dfrbp_1    extract a kit cell into build/run/pex/ (development)
"""
import hashlib
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, ROOT
from .cdl import NetlistError, read_text
from .files import write_gds, write_text
from .kit import Kit

KPEX = Path(__file__).resolve().parent.parent / ".venv-pex" / "bin" / "kpex"
RUN_DIR = BUILD / "run" / "pex"

# the kpex check that our diffusion-to-rail mapping answers; any other kpex error is fatal
_OFF_NETWORK = re.compile(r"terminal (\w+) of device (\$?\w+) is not on the resistor network of its net (\S+)")
_DIFFUSION_SUFFIX = (".nSD", ".pSD")


class ExtractionError(RuntimeError):
    pass


@dataclass
class Element:
    """One netlist line: a device (X), resistor (R) or capacitor (C)."""
    kind: str           # 'X', 'R' or 'C'
    name: str
    nodes: list
    model: str = ""     # device model (X) or '' for R/C
    value: str = ""     # R/C value, or the device parameters as written
    line: int = 0


@dataclass
class PexNetlist:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    source: str = ""
    header: list = field(default_factory=list)   # comment lines kept at the top

    @property
    def devices(self):
        return [e for e in self.elements if e.kind == "X"]

    def nodes(self):
        out = set(self.ports)
        for e in self.elements:
            out.update(e.nodes)
        return out

    def internal_nodes(self):
        return sorted(self.nodes() - set(self.ports))

    def text(self) -> str:
        out = list(self.header)
        out.append(f".SUBCKT {self.name} {' '.join(self.ports)}")
        for e in self.elements:
            if e.kind == "X":
                out.append(f"{e.name} {' '.join(e.nodes)} {e.model} {e.value}".rstrip())
            else:
                out.append(f"{e.name} {e.nodes[0]} {e.nodes[1]} {e.value}")
        out.append(f".ENDS {self.name}")
        return "\n".join(out) + "\n"


def net_of(node: str) -> str:
    """The net a kpex node belongs to: 'VSS.P0.nSD' -> 'VSS', '_12._0.Metal1' -> '_12'."""
    return node.split(".", 1)[0]


def parse(path, text: str = None) -> PexNetlist:
    """Read a kpex 2.5D netlist (raw or normalised).  Errors name the file and line."""
    path = Path(path)
    if text is None:
        text = read_text(path)
    lines = []
    for no, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((no, raw.strip()))
    net, header = None, []
    for no, line in lines:
        where = f"{path}:{no}"
        if not line:
            continue
        if line.startswith("*"):
            if net is None:
                header.append(line)
            continue
        parts = line.split()
        head = parts[0].upper()
        if head == ".SUBCKT":
            if net is not None:
                raise NetlistError(f"{where}: nested .SUBCKT")
            if len(parts) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            net = PexNetlist(parts[1], parts[2:], source=str(path), header=header)
        elif head == ".ENDS":
            if net is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            return net
        elif net is None:
            if head.startswith("."):
                continue
            raise NetlistError(f"{where}: element outside .SUBCKT: {line[:40]!r}")
        elif head[0] == "X":
            # X name d g s b model params...
            if len(parts) < 6 or "=" in "".join(parts[1:6]):
                raise NetlistError(f"{where}: device line needs d g s b and a model: {line[:60]!r}")
            net.elements.append(Element("X", parts[0], parts[1:5], parts[5], " ".join(parts[6:]), no))
        elif head[0] in "RC":
            if len(parts) != 4:
                raise NetlistError(f"{where}: {head[0]} line needs two nodes and a value: {line[:60]!r}")
            net.elements.append(Element(head[0], parts[0], parts[1:3], "", parts[3], no))
        else:
            raise NetlistError(f"{where}: cannot read {line[:40]!r}")
    if net is None:
        raise NetlistError(f"{path}: no .SUBCKT found")
    raise NetlistError(f"{path}: .SUBCKT {net.name} has no .ENDS")


# --- connectivity --------------------------------------------------------------------------

class _Union:
    def __init__(self):
        self.up = {}

    def find(self, a):
        self.up.setdefault(a, a)
        while self.up[a] != a:
            self.up[a] = self.up[self.up[a]]
            a = self.up[a]
        return a

    def join(self, a, b):
        self.up[self.find(a)] = self.find(b)


def _resistor_groups(net: PexNetlist) -> _Union:
    u = _Union()
    for n in net.nodes():
        u.find(n)
    for e in net.elements:
        if e.kind == "R":
            u.join(*e.nodes)
    return u


def off_net_nodes(net: PexNetlist) -> dict:
    """{node: net name} for every node that the resistor network does not join to the rest of its
    net: to the net's own node when it exists (ports always do), else to the net's largest group."""
    u = _resistor_groups(net)
    by_net = defaultdict(list)
    for n in net.nodes():
        by_net[net_of(n)].append(n)
    out = {}
    for name, members in by_net.items():
        if name in members:
            home = u.find(name)
        else:
            sizes = defaultdict(int)
            for m in members:
                sizes[u.find(m)] += 1
            home = max(sorted(sizes), key=lambda g: sizes[g])
        for m in members:
            if u.find(m) != home:
                out[m] = name
    return out


def check_floating(net: PexNetlist) -> list:
    """Problems, one string each naming the file, node and device; empty when nothing floats.
    A device terminal floats when (a) its node is touched by that one terminal and nothing else,
    or (b) the resistor network does not join its node to the rest of the net it belongs to
    (such a node reaches its net through capacitors only, i.e. not at all at DC)."""
    touches = defaultdict(int)
    for e in net.elements:
        for n in e.nodes:
            touches[n] += 1
    off_net = off_net_nodes(net)
    ports = set(net.ports)
    problems = []
    for d in net.devices:
        for term, n in zip("DGSB", d.nodes):
            if n in ports:
                continue
            if touches[n] == 1:
                problems.append(f"{net.source}: terminal {term} of {d.name} is on node {n}, which nothing else touches")
            elif n in off_net:
                problems.append(f"{net.source}: terminal {term} of {d.name} is on node {n}, which no resistor joins to net {off_net[n]}")
    for p in net.ports:
        if p not in touches:
            problems.append(f"{net.source}: port {p} touches nothing")
    return problems


# --- normalisation -------------------------------------------------------------------------

def _clean(name: str) -> str:
    # kpex escapes '$' in some places (\$12) and not in others ($0): spell both '_'
    return name.replace("\\", "").replace("$", "_")


def _digest(*parts) -> str:
    return hashlib.sha1("\x1f".join(parts).encode()).hexdigest()


def lvs_names(lvsdb) -> tuple:
    """From kpex's LVS database: {layout net: schematic net} and {layout device: schematic device},
    layout names spelt as in the kpex netlist ('_13', 'X_1').  kpex numbers layout nets and devices
    in run order; the schematic's names are the run-independent ones."""
    from .lvs import LvsError, read_db
    try:
        lvs = read_db(lvsdb)       # keep it: the cross-reference lives only as long as it does
    except LvsError as e:
        raise ExtractionError(str(e)) from e
    xref = lvs.xref()
    nets, devices = {}, {}
    for cp in xref.each_circuit_pair():
        for pair in xref.each_net_pair(cp):
            if pair.first() and pair.second():
                nets[_clean(pair.first().expanded_name())] = _clean(pair.second().expanded_name())
        for pair in xref.each_device_pair(cp):
            if pair.first() and pair.second():
                devices[f"X_{pair.first().id()}"] = "XM" + _clean(pair.second().expanded_name())
    return nets, devices


def _refine(color: dict, edges: dict, fixed: set) -> dict:
    """Colour refinement: a node's colour is re-hashed with the colours of its R/C neighbours
    (and the element values) until the partition stops splitting; fixed nodes keep theirs."""
    classes = len(set(color.values()))
    while True:
        new = {n: c if n in fixed else _digest(c, *sorted(k + color[m] for k, m in edges[n]))
               for n, c in color.items()}
        count = len(set(new.values()))
        color = new
        if count == classes:
            return color
        classes = count


def canonical(net: PexNetlist, net_names: dict = None, device_names: dict = None) -> PexNetlist:
    """The same netlist in a form that does not depend on kpex's run order:
    - nets take their schematic names (net_names), devices X<schematic name> (device_names);
    - a sub-node on a device terminal is NET.DEVICE.TERMINAL (the first such terminal in order);
    - a resistor-network node that touches no device is NET.n<k>.LAYER, k from its place in the
      network (colour refinement over the R/C graph, with values);
    - devices, then resistors, then capacitors, each sorted, renumbered R1.., C1.."""
    net_names = dict(net_names or {})
    device_names = dict(device_names or {})
    for p in net.ports:
        net_names.setdefault(p, p)

    def base_name(node):
        b = net_of(node)
        if b not in net_names:
            if device_names:        # a real extraction: every net is LVS-matched
                raise ExtractionError(f"{net.source}: node {node} lies on net {b}, which LVS did not pair "
                                      f"with a schematic net")
            net_names[b] = b
        return net_names[b]

    devices = []
    for e in net.devices:
        name = device_names.get(e.name, e.name if not device_names else None)
        if name is None:
            raise ExtractionError(f"{net.source}: device {e.name} has no schematic device in kpex's LVS")
        devices.append(Element("X", name, list(e.nodes), e.model, e.value))
    if len({d.name for d in devices}) != len(devices):
        raise ExtractionError(f"{net.source}: two devices map to one schematic device")
    terminals = defaultdict(list)
    for d in devices:
        for t, n in zip("DGSB", d.nodes):
            terminals[n].append(f"{d.name}.{t}")
    # kpex gives the bare net name to a port's node, and on an internal net to whichever device
    # terminal's node it met first: only a port's bare node is kept as such
    ports = set(net.ports)
    rename, loose = {}, []
    for n in net.nodes():
        if n in ports:
            rename[n] = n
        elif terminals[n]:
            rename[n] = f"{base_name(n)}.{min(terminals[n])}"
        else:
            loose.append(n)
    if loose:
        edges = defaultdict(list)
        for e in net.elements:
            if e.kind in "RC":
                a, b = e.nodes
                edges[a].append((e.kind + e.value, b))
                edges[b].append((e.kind + e.value, a))
        color = {n: rename.get(n) or f"{base_name(n)}?{n.rsplit('.', 1)[-1]}" for n in net.nodes()}
        fixed = set(rename)
        while True:
            color = _refine(color, edges, fixed)
            groups = defaultdict(list)
            for n in loose:
                groups[color[n]].append(n)
            tied = sorted(c for c, members in groups.items() if len(members) > 1)
            if not tied:
                break
            # nodes refinement cannot tell apart are symmetric in the network: any one may go first
            first = min(groups[tied[0]])
            color[first] = _digest(color[first], "first")
            fixed.add(first)
        per_net = defaultdict(list)
        for n in loose:
            per_net[base_name(n)].append(n)
        for b, members in per_net.items():
            for k, n in enumerate(sorted(members, key=lambda m: color[m])):
                rename[n] = f"{b}.n{k}.{n.rsplit('.', 1)[-1]}"
    # every internal net keeps one node under its bare name (probes and benches use it): the
    # first of its device-terminal nodes by canonical name, else of its network nodes
    by_net = defaultdict(list)
    for n, new_name in rename.items():
        by_net[base_name(n)].append(new_name)
    bare = {}
    for b, names in by_net.items():
        if b not in names:
            on_device = [m for m in names if not re.match(rf"{re.escape(b)}\.n\d+\.", m)]
            bare[min(on_device or names)] = b
    rename = {n: bare.get(m, m) for n, m in rename.items()}
    if len({v.lower() for v in rename.values()}) != len(rename):
        raise ExtractionError(f"{net.source}: two nodes got one name (ngspice folds case)")
    for d in devices:
        d.nodes = [rename[n] for n in d.nodes]
    passives = {"R": [], "C": []}
    for e in net.elements:
        if e.kind in "RC":
            passives[e.kind].append((sorted(rename[n] for n in e.nodes), e.value))
    elements = sorted(devices, key=lambda d: d.name)
    for kind in "RC":
        for k, (nodes, value) in enumerate(sorted(passives[kind]), 1):
            elements.append(Element(kind, f"{kind}{k}", nodes, "", value))
    return PexNetlist(net.name, list(net.ports), elements, source=net.source, header=list(net.header))


def normalise(raw: PexNetlist, port_order: list, rails=("VDD", "VSS"), source_note: str = "",
              net_names: dict = None, device_names: dict = None, tie_kit_diffusion: bool = False) -> PexNetlist:
    """kpex netlist -> our form: clean names, ports in port_order, canonical names and order.
    A node that no resistor joins to its net is an error naming it: our cells draw every source
    contact.  tie_kit_diffusion is for the KIT's reference cells only (their layout is not ours to
    fix): rail diffusion sub-nodes left off the network by kpex are tied to the rail, and listed."""
    where = raw.source
    if sorted(_clean(p) for p in raw.ports) != sorted(port_order):
        raise NetlistError(f"{where}: ports {raw.ports} differ from the schematic's {port_order}")
    rename = {}
    for n in raw.nodes():
        rename[n] = _clean(n)
    seen = {}
    for old, new in rename.items():
        # ngspice folds case: two kpex names that differ only in case would merge silently
        key = new.lower()
        if key in seen and seen[key] != old:
            raise NetlistError(f"{where}: nodes {seen[key]!r} and {old!r} become the same ngspice node {new!r}")
        seen[key] = old
    elements = [Element(e.kind, _clean(e.name), [rename[n] for n in e.nodes], e.model, e.value, e.line)
                for e in raw.elements]
    out = PexNetlist(raw.name, list(port_order), elements, source=raw.source)
    off = off_net_nodes(out)
    tied = {}
    if off and tie_kit_diffusion:
        tied = {n: b for n, b in sorted(off.items())
                if n.endswith(_DIFFUSION_SUFFIX) and b in rails and b in out.ports}
        for e in out.elements:
            e.nodes = [tied.get(n, n) for n in e.nodes]
        # a capacitor between a tied node and its own net is now a self-loop
        out.elements = [e for e in out.elements if not (e.kind == "C" and e.nodes[0] == e.nodes[1])]
    elif off:
        diffusion = sorted(n for n, b in off.items() if n.endswith(_DIFFUSION_SUFFIX) and b in rails)
        if diffusion:
            raise ExtractionError(f"{where}: no resistor joins {', '.join(diffusion)} to its rail: draw a source "
                                  f"contact to the rail (kpex does not model diffusion butted onto the tie row)")
    out = canonical(out, net_names, device_names)
    out.header = [
        f"* {raw.name}: klayout-pex 2.5D RC extraction, normalised by ivrclk.pex",
        f"* from {source_note or raw.source}",
        "* ports in the schematic's order; instantiate by name (ivrclk.pex.instance_line)",
        "* nets and devices as the schematic names them; sub-nodes NET.DEVICE.TERMINAL or NET.n<k>.LAYER;",
        "* devices in metres",
    ]
    if tied:
        out.header.append("* kit cell: diffusion sub-nodes with no resistor to their rail (source reaches it through")
        out.header.append("* Activ butted onto the tie row, which kpex does not model), tied to their rail:")
        for node, netname in tied.items():
            out.header.append(f"*   {node} -> {netname}")
    return out


def instance_line(inst: str, pex_netlist_path, connections: dict) -> str:
    """X line for the netlist's subckt, wired by port name: connections {port: bench net}."""
    net = parse(pex_netlist_path)
    missing = [p for p in net.ports if p not in connections]
    if missing:
        raise NetlistError(f"{pex_netlist_path}: no bench net given for port(s) {missing}")
    return f"{inst} {' '.join(connections[p] for p in net.ports)} {net.name}"


# --- running kpex --------------------------------------------------------------------------

def _kpex_netlist(out_dir: Path, cell: str) -> Path:
    return out_dir / f"{cell}__{cell}" / f"{cell}_k25d_pex_netlist.spice"


def run_kpex(gds: Path, cell: str, schematic: Path, out_dir: Path, kpex: Path = KPEX) -> Path:
    """Run kpex 2.5D RC on one cell; return the raw netlist.  Raises ExtractionError naming the GDS
    when kpex cannot run, LVS does not match, or kpex reports anything beyond off-network diffusion
    terminals on a matched net (those normalise() answers)."""
    # kpex runs in out_dir: hand it absolute paths
    gds, schematic, out_dir = Path(gds).resolve(), Path(schematic).resolve(), Path(out_dir).resolve()
    for p, what in ((gds, "GDS"), (schematic, "schematic")):
        if not p.is_file():
            raise ExtractionError(f"{p}: {what} not found (extraction of {cell})")
    if not Path(kpex).exists():
        raise ExtractionError(f"{kpex}: kpex not installed (make setup builds .venv-pex)")
    if out_dir.exists():
        shutil.rmtree(out_dir)   # never accept a netlist left by an earlier run
    out_dir.mkdir(parents=True)
    cmd = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell,
           "--schematic", str(schematic), "--2.5D", "--mode", "RC", "--threads", "1",
           "--out-dir", str(out_dir)]
    env = Kit().env()
    env["COLUMNS"] = "200"   # kpex logs through rich: keep one message on one line
    log = out_dir / "kpex.stdout"
    r = subprocess.run(cmd, cwd=out_dir, env=env, capture_output=True, text=True)
    log.write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    netlist = _kpex_netlist(out_dir, cell)
    plain = netlist.parent / "kpex_plain.log"
    text = plain.read_text() if plain.exists() else r.stdout + r.stderr
    logged = [re.sub(r"\s+\S+\.py:\d+\s*$", "", l.split("ERROR", 1)[1]).strip()
              for l in (r.stdout + r.stderr).splitlines() if "ERROR" in l]
    if not logged:
        logged = [l.strip() for l in (r.stdout + r.stderr).strip().splitlines()[-3:]]
    if "Netlists match" not in text:
        cause = ("LVS against the schematic did not match" if re.search(r"don't match|do not match|mismatch", text, re.I)
                 else "LVS did not run through")
        raise ExtractionError(f"{gds}: kpex on {cell}: {cause} (exit {r.returncode}, schematic {schematic}); "
                              f"see {log}" + "".join(f"\n  {l}" for l in logged[:6]))
    if not netlist.exists():
        tail = "\n".join((r.stdout + r.stderr).strip().splitlines()[-6:])
        raise ExtractionError(f"{gds}: kpex wrote no netlist for {cell} (exit {r.returncode}); see {log}\n{tail}")
    if r.returncode != 0:
        block = text.split("is inconsistent with the LVS netlist", 1)
        errors = [l.strip() for l in block[1].splitlines()[1:] if l.strip().startswith("- ")] if len(block) > 1 else []
        other = [l for l in errors if not _OFF_NETWORK.search(l)]
        if not errors or other:
            raise ExtractionError(f"{gds}: kpex failed on {cell} (exit {r.returncode}); see {log}\n"
                                  + "\n".join(other[:6] or text.strip().splitlines()[-6:]))
    return netlist


def _shown(p: Path) -> str:
    """A path as the header shows it: relative to the project, so two clones write the same bytes."""
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else p.name


def extract(gds: Path, cell: str, schematic: Path, port_order: list, out_netlist: Path,
            work_dir: Path = None, rails=("VDD", "VSS"), tie_kit_diffusion: bool = False) -> Path:
    """Extract, normalise to the canonical form, check that no device terminal floats, then write
    out_netlist (temp file + move, so a failed run leaves the previous netlist alone)."""
    out_netlist = Path(out_netlist)
    work_dir = Path(work_dir or out_netlist.parent / "kpex")
    raw_path = run_kpex(gds, cell, schematic, work_dir)
    raw = parse(raw_path)
    lvsdb = raw_path.parent / f"{cell}.lvsdb.gz"
    if not lvsdb.exists():
        raise ExtractionError(f"{lvsdb}: kpex left no LVS database for {cell}")
    nets, devices = lvs_names(lvsdb)
    # the GDS by name only: a build folder is no property of the netlist
    net = normalise(raw, port_order, rails, source_note=f"{Path(gds).name} (cell {cell}) against {_shown(schematic)}",
                    net_names=nets, device_names=devices, tie_kit_diffusion=tie_kit_diffusion)
    net.source = str(out_netlist)
    problems = check_floating(net)
    if problems:
        raise ExtractionError(f"{gds}: extracted netlist of {cell} has floating terminals:\n" + "\n".join(problems))
    return write_text(out_netlist, net.text())


def extract_cell(c) -> Path:
    """A registry cell: its GDS against its hand CDL, into c.pex_netlist."""
    if not c.gds.exists():
        raise ExtractionError(f"{c.gds}: no GDS for {c.name}; build it with "
                              f".venv/bin/python -m ivrclk.layout {c.name}")
    rails = [p["name"] for p in c.manifest["pins"] if p["use"] in ("power", "ground")]
    return extract(c.gds, c.name, c.cdl_path, c.pins, c.pex_netlist, rails=rails)


def ensure_extracted(c) -> Path:
    """Extract when the netlist is missing or older than the GDS or the CDL."""
    import fcntl
    p = c.pex_netlist

    def fresh():
        return p.exists() and all(src.exists() and src.stat().st_mtime <= p.stat().st_mtime
                                  for src in (c.gds, c.cdl_path))
    if fresh():
        return p
    if not c.gds.exists():
        return extract_cell(c)      # raises, naming the missing GDS
    # one extraction at a time per cell: benches of several test sessions may ask together
    p.parent.mkdir(parents=True, exist_ok=True)
    with open(p.parent / ".extract.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return p if fresh() else extract_cell(c)


def write_kit_cell_gds(cell: str, out_dir: Path = RUN_DIR) -> Path:
    """Development stand-in: one kit standard cell as a single-cell GDS."""
    import klayout.db as db
    kit = Kit()
    src = db.Layout()
    src.read(str(kit.stdcell_gds))
    top = src.cell(cell)
    if top is None:
        raise ExtractionError(f"{kit.stdcell_gds}: no cell {cell}")
    out = db.Layout()
    out.dbu = src.dbu
    out.create_cell(cell).copy_tree(top)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    return write_gds(out, out_dir / f"{cell}.gds")


def kit_cell_ports(cell: str) -> list:
    """Port order of a kit cell in the kit's CDL."""
    for line in Kit().stdcell_cdl.read_text().splitlines():
        parts = line.split()
        if len(parts) > 1 and parts[0].upper() == ".SUBCKT" and parts[1] == cell:
            return parts[2:]
    raise ExtractionError(f"{Kit().stdcell_cdl}: no .SUBCKT {cell}")


def extract_kit_cell(cell: str, out_dir: Path = RUN_DIR) -> Path:
    gds = write_kit_cell_gds(cell, out_dir)
    return extract(gds, cell, Kit().stdcell_cdl, kit_cell_ports(cell),
                   Path(out_dir) / f"{cell}.pex.spice", Path(out_dir) / f"kpex_{cell}", tie_kit_diffusion=True)


def main(argv=None) -> int:
    from .cells import cell as registry_cell, registry
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if argv[:1] == ["--kit"]:
            for name in argv[1:]:
                print(extract_kit_cell(name))
        else:
            for name in argv or list(registry()):
                print(extract_cell(registry_cell(name)))
    except (ExtractionError, NetlistError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
