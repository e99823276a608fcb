"""Hand-written CDL: parse ports and M-line devices; write the ngspice form (X lines, the kit's
models are subcircuits).  Errors name the file and the line."""
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float  # um
    l: float  # um

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    source: str = ""

    def nets(self):
        s = set()
        for d in self.devices:
            s.update(d.nets)
        return s


_UNITS = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6, "": 1e6}


def _um(value: str, where: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+?)([unpm]?)", value.strip())
    if not m:
        raise NetlistError(f"{where}: bad size {value!r}")
    return float(m.group(1)) * _UNITS[m.group(2)]


def read_text(path) -> str:
    """A netlist's text, or a NetlistError naming the file."""
    try:
        return Path(path).read_text()
    except OSError as e:
        raise NetlistError(f"{path}: cannot read ({e.strerror})") from e


def parse(path, text: str = None) -> dict:
    """Return {subckt name: Subckt}.  Raises NetlistError naming the file and line on bad input."""
    path = Path(path)
    if text is None:
        text = read_text(path)
    subs, cur = {}, None
    lines = []
    for no, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((no, raw))
    for no, raw in lines:
        line = raw.strip()
        where = f"{path}:{no}"
        if not line or line.startswith("*"):
            continue
        up = line.upper()
        if up.startswith(".SUBCKT"):
            parts = line.split()
            if len(parts) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            cur = Subckt(parts[1], parts[2:], source=str(path))
        elif up.startswith(".ENDS"):
            if cur is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            subs[cur.name] = cur
            cur = None
        elif up.startswith("M"):
            if cur is None:
                raise NetlistError(f"{where}: device outside .SUBCKT")
            parts = line.split()
            if len(parts) < 6:
                raise NetlistError(f"{where}: M line needs D G S B model")
            params = dict(p.split("=", 1) for p in parts[6:] if "=" in p)
            params = {k.lower(): v for k, v in params.items()}
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: M line without W and L")
            cur.devices.append(Device(parts[0], *parts[1:5], parts[5], _um(params["w"], where), _um(params["l"], where)))
        elif up.startswith(".END"):
            break
        elif up.startswith(".") or up.startswith("X"):
            continue
        else:
            raise NetlistError(f"{where}: cannot read {line[:40]!r}")
    if cur is not None:
        raise NetlistError(f"{path}: .SUBCKT {cur.name} has no .ENDS")
    if not subs:
        raise NetlistError(f"{path}: no .SUBCKT found")
    return subs


def load_cell(path, cell: str) -> Subckt:
    subs = parse(path)
    if cell not in subs:
        raise NetlistError(f"{path}: no .SUBCKT {cell}")
    return subs[cell]


def to_ngspice(sub: Subckt) -> str:
    """The kit's spice style: X lines, sizes in metres-free units as the models take them."""
    out = [f".SUBCKT {sub.name} {' '.join(sub.ports)}"]
    for d in sub.devices:
        out.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w:.4g}u l={d.l:.4g}u ng=1 m=1")
    out.append(".ENDS")
    return "\n".join(out) + "\n"
