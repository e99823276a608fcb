"""Abstract (LEF) view from the cell's GDS.

MACRO with CLASS CORE, SITE and SIZE from the prBoundary (189/4; width a multiple of the site,
height the row, both from spec.yaml), SYMMETRY X Y, one PIN per manifest pin in manifest order
made of the Metal1 pin shapes (8/2) of the net that carries its 8/25 label, DIRECTION/USE from the
manifest, and OBS for the remaining Metal1 (and Metal2 if any).  Output is deterministic (sorted
rectangles, fixed 3-decimal numbers), so the committed LEF can be compared byte for byte with a
fresh one.

    python -m ivrclk.lef            # regenerate into build/views/lef and compare with views/lef
    python -m ivrclk.lef --update   # rewrite the committed views/lef/<cell>.lef
"""
import difflib
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import BUILD
from .files import write_text
from .layers import layer
from .spec import spec

LEF_BUILD = BUILD / "views" / "lef"
DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USE = {"signal": "SIGNAL", "clock": "CLOCK", "power": "POWER", "ground": "GROUND"}
OBS_LAYERS = ("Metal1", "Metal2")


class LefError(RuntimeError):
    """The GDS cannot give a LEF (bad size, unlabelled pin shape, missing pin); names the file."""


def um(v: int, dbu: float) -> str:
    """Fixed number format: 3 decimals, the kit's 1 nm database unit."""
    return f"{v * dbu:.3f}"


def site_dbu(dbu: float):
    row = spec()["row"]
    return int(round(row["site_um"] / dbu)), int(round(row["height_um"] / dbu))


def size_problems(width_dbu: int, height_dbu: int, dbu: float = 0.001) -> list:
    """SIZE must be a whole number of sites wide and exactly one row high."""
    site, height = site_dbu(dbu)
    out = []
    if width_dbu <= 0 or width_dbu % site:
        out.append(f"width {width_dbu * dbu:.3f} um is not a multiple of the {site * dbu:.3f} um site")
    if height_dbu != height:
        out.append(f"height {height_dbu * dbu:.3f} um is not the {height * dbu:.3f} um row")
    return out


# --- reading pins from the GDS -----------------------------------------------------------------

@dataclass
class GdsAbstract:
    gds: Path
    name: str
    dbu: float
    boundary: db.Box
    pins: dict                  # name -> merged Region of 8/2 shapes
    obs: dict = field(default_factory=dict)   # layer name -> Region


def _region(cell, name, purpose="drawing"):
    li = cell.layout().find_layer(*layer(name, purpose))
    return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()


def read_gds(gds, top: str) -> GdsAbstract:
    """Pins of a cell GDS: each Metal1 text (8/25) names the Metal1 net under it; the net's 8/2
    shapes are that pin.  Every 8/2 shape must belong to exactly one label, every label must sit
    on an 8/2 shape."""
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{gds}: no such GDS")
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise LefError(f"{gds}: no cell {top!r}")
    bnd = _region(cell, "prBoundary", "boundary").bbox()
    if bnd.empty():
        raise LefError(f"{gds}: no prBoundary {layer('prBoundary', 'boundary')} shape in {top}")
    problems = size_problems(bnd.width(), bnd.height(), ly.dbu)
    if bnd.left != 0 or bnd.bottom != 0:
        problems.append(f"prBoundary starts at ({um(bnd.left, ly.dbu)}, {um(bnd.bottom, ly.dbu)}), not 0 0")
    if problems:
        raise LefError(f"{gds}: {'; '.join(problems)}")
    metal = _region(cell, "Metal1").merged()
    pin_shapes = _region(cell, "Metal1", "pin").merged()
    li_text = ly.find_layer(*layer("Metal1", "text"))
    labels = []
    if li_text is not None:
        for it in cell.begin_shapes_rec(li_text):
            if it.shape().is_text():
                p = it.trans() * it.shape().text.trans.disp
                labels.append((it.shape().text.string, p))
    pins = {}
    for name, p in sorted(labels, key=lambda t: (t[0], t[1].x, t[1].y)):
        dot = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        if pin_shapes.interacting(dot).is_empty():
            raise LefError(f"{gds}: label {name!r} at ({um(p.x, ly.dbu)}, {um(p.y, ly.dbu)}) is not on a "
                           f"Metal1 pin shape {layer('Metal1', 'pin')}")
        net = metal.interacting(dot)
        shapes = pin_shapes.interacting(net) if not net.is_empty() else pin_shapes.interacting(dot)
        pins[name] = (pins[name] + shapes).merged() if name in pins else shapes
    claimed = db.Region()
    for name in sorted(pins):
        overlap = claimed & pins[name]
        if not overlap.is_empty():
            raise LefError(f"{gds}: pin {name} shares Metal1 pin shapes with another label at {overlap.bbox()}")
        claimed += pins[name]
    stray = pin_shapes - claimed
    if not stray.is_empty():
        raise LefError(f"{gds}: Metal1 pin shape at {stray.bbox()} carries no label")
    obs = {"Metal1": (metal - pin_shapes).merged()}
    for extra in OBS_LAYERS[1:]:
        r = _region(cell, extra).merged()
        if not r.is_empty():
            obs[extra] = r
    return GdsAbstract(gds, top, ly.dbu, bnd, pins, obs)


def rects(region: db.Region) -> list:
    """A Manhattan region as sorted rectangles (horizontal slices: one answer for one region)."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not poly.is_box():
            raise LefError(f"shape {poly} is not Manhattan")
        b = poly.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


# --- writing -----------------------------------------------------------------------------------

def lef_text(cell, gds=None) -> str:
    """The LEF of one registry cell from its GDS."""
    gds = Path(gds or cell.gds)
    ab = read_gds(gds, cell.name)
    names = cell.pins
    missing = [n for n in names if n not in ab.pins]
    extra = sorted(set(ab.pins) - set(names))
    if missing or extra:
        raise LefError(f"{gds}: manifest pins without a label {missing}, labels not in "
                       f"{cell.dir}/manifest.yaml {extra}")
    f = lambda v: um(v, ab.dbu)
    row = spec()["row"]
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {cell.name}",
           "  CLASS CORE ;",
           "  ORIGIN 0 0 ;",
           f"  FOREIGN {cell.name} 0 0 ;",
           f"  SIZE {f(ab.boundary.width())} BY {f(ab.boundary.height())} ;",
           "  SYMMETRY X Y ;",
           f"  SITE {row['site_name']} ;"]
    for name in names:
        p = cell.pin(name)
        out += [f"  PIN {name}",
                f"    DIRECTION {DIRECTION[p['direction']]} ;",
                f"    USE {USE[p['use']]} ;"]
        if p["use"] in ("power", "ground"):
            out.append("    SHAPE ABUTMENT ;")
        out += ["    PORT", "      LAYER Metal1 ;"]
        out += [f"        RECT {f(a)} {f(b)} {f(c)} {f(d)} ;" for a, b, c, d in rects(ab.pins[name])]
        out += ["    END", f"  END {name}"]
    obs = [(lname, rects(r)) for lname, r in ab.obs.items() if not r.is_empty()]
    if obs:
        out.append("  OBS")
        for lname, rs in obs:
            out.append(f"    LAYER {lname} ;")
            out += [f"      RECT {f(a)} {f(b)} {f(c)} {f(d)} ;" for a, b, c, d in rs]
        out.append("  END")
    out += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def write(cell, out: Path = None, gds=None) -> Path:
    """Generate first (any error raises before a byte is written), then move into place."""
    text = lef_text(cell, gds)
    out = Path(out or cell.lef)
    write_text(out, text)
    return out


# --- reading a LEF back (cross-view checks) ----------------------------------------------------

@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list = field(default_factory=list)  # (layer, x0, y0, x1, y1) in um


@dataclass
class LefMacro:
    name: str
    size: tuple = None
    site: str = ""
    cls: str = ""
    symmetry: str = ""
    pins: list = field(default_factory=list)    # LefPin in file order
    obs: list = field(default_factory=list)


def read_lef(path) -> dict:
    """{macro name: LefMacro}.  Only what our writer and the cross-view checks use."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise LefError(f"{path}: cannot read ({e.strerror})") from e
    macros, mac, pin, in_obs, cur_layer = {}, None, None, False, None
    for no, raw in enumerate(text.splitlines(), 1):
        t = raw.split("#", 1)[0].strip().rstrip(";").strip().split()
        if not t:
            continue
        key = t[0].upper()
        try:
            if key == "MACRO":
                mac = LefMacro(t[1])
            elif mac is None:
                continue
            elif key == "END" and len(t) > 1 and t[1] == mac.name:
                macros[mac.name] = mac
                mac = None
            elif key == "PIN":
                pin = LefPin(t[1])
            elif key == "END" and pin is not None and len(t) > 1 and t[1] == pin.name:
                mac.pins.append(pin)
                pin = None
            elif key == "OBS":
                in_obs = True
            elif key == "END" and in_obs and len(t) == 1:
                in_obs = False
            elif key == "SIZE":
                mac.size = (float(t[1]), float(t[3]))
            elif key == "SITE":
                mac.site = t[1]
            elif key == "CLASS" and pin is None:
                mac.cls = " ".join(t[1:])
            elif key == "SYMMETRY":
                mac.symmetry = " ".join(t[1:])
            elif key == "DIRECTION" and pin is not None:
                pin.direction = t[1].upper()
            elif key == "USE" and pin is not None:
                pin.use = t[1].upper()
            elif key == "LAYER":
                cur_layer = t[1]
            elif key == "RECT":
                r = (cur_layer, *(float(v) for v in t[1:5]))
                (pin.rects if pin is not None else mac.obs).append(r)
        except (IndexError, ValueError) as e:
            raise LefError(f"{path}:{no}: cannot read {raw.strip()!r} ({e})") from e
    if mac is not None:
        raise LefError(f"{path}: MACRO {mac.name} has no END")
    if not macros:
        raise LefError(f"{path}: no MACRO")
    return macros


def check_against_gds(lef_path, gds, top: str) -> list:
    """Every LEF pin rectangle lies on a Metal1 pin shape (8/2) of the GDS whose label is the pin's
    name; the SIZE equals the prBoundary and is a whole number of sites by one row."""
    mac = read_lef(lef_path).get(top)
    if mac is None:
        return [f"{lef_path}: no MACRO {top}"]
    ab = read_gds(gds, top)
    to = lambda v: int(round(v / ab.dbu))
    problems = []
    if mac.size is None:
        problems.append(f"{lef_path}: no SIZE")
    else:
        w, h = to(mac.size[0]), to(mac.size[1])
        problems += [f"{lef_path}: {p}" for p in size_problems(w, h, ab.dbu)]
        if (w, h) != (ab.boundary.width(), ab.boundary.height()):
            problems.append(f"{lef_path}: SIZE {mac.size[0]} BY {mac.size[1]} differs from the GDS prBoundary "
                            f"{um(ab.boundary.width(), ab.dbu)} BY {um(ab.boundary.height(), ab.dbu)}")
    for pin in mac.pins:
        shapes = ab.pins.get(pin.name)
        if shapes is None:
            problems.append(f"{lef_path}: pin {pin.name} has no label in {gds}")
            continue
        if not pin.rects:
            problems.append(f"{lef_path}: pin {pin.name} has no RECT")
        for lname, *xy in pin.rects:
            box = db.Box(*(to(v) for v in xy))
            if lname != "Metal1" or not (db.Region(box) - shapes).is_empty():
                problems.append(f"{lef_path}: pin {pin.name} RECT {lname} {' '.join(f'{v:.3f}' for v in xy)} "
                                f"is not on a Metal1 pin shape labelled {pin.name} in {gds}")
    return problems


# --- command line ------------------------------------------------------------------------------

def main(argv=None) -> int:
    from .cells import cell, registry
    argv = list(sys.argv[1:] if argv is None else argv)
    update = "--update" in argv
    names = [a for a in argv if not a.startswith("--")] or list(registry())
    bad = 0
    for name in names:
        c = cell(name)
        if update:
            print(f"wrote {write(c)}")
            continue
        fresh = write(c, LEF_BUILD / c.lef.name)
        if not c.lef.is_file():
            print(f"{c.lef}: missing (run python -m ivrclk.lef --update)")
            bad += 1
        elif c.lef.read_bytes() != fresh.read_bytes():
            diff = difflib.unified_diff(c.lef.read_text().splitlines(), fresh.read_text().splitlines(),
                                        str(c.lef), str(fresh), lineterm="", n=1)
            print("\n".join(list(diff)[:40]))
            bad += 1
        else:
            print(f"{c.lef}: up to date")
    return 1 if bad else 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
