"""klayout.db drawing over the kit's rule table, for cells that lclayout cannot place.

A cell script (cells/<name>/layout.py) defines `draw(c)` and calls the primitives of `CellDraw`:
diffusion strips with their gates and contacts, Metal1 and poly wires, poly contacts, pins.
Everything the kit's cells share (rails, tie rows, NWell, pSD, boundary) is drawn here once,
as sg13g2_stdcell draws it, so our cells abut the kit's.

Units: integer nanometres (database unit 1 nm).  Rule values come from ivrclk.rules by name, read
when a cell is drawn (Derived); a script states what its floorplan needs of them (CellDraw.fit,
require), and build() checks the cell against the table (ivrclk.rulecheck) before writing it.
"""
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

from .files import write_gds
from .layers import layer
from .rules import R
from .spec import spec


def nm(um: float) -> int:
    return int(round(um * 1000))


# Row template of sg13g2_stdcell, measured on the kit's 84 cells (shared/notes/lclayout.md): facts
# of the cells ours abut, no rule values, so typed here (the README names them).
ROW_H = nm(spec()["row"]["height_um"])        # 3780
SITE_W = nm(spec()["row"]["site_um"])         # 480
RAIL_HALF = 220                                # Metal1 rails 0.44 um wide centred on the cell edges
TIE_HALF = 150                                 # tie-row Activ 0.30 um high centred on each rail
TIE_PITCH = SITE_W                             # tie contacts at x = 160 + k*480
TIE_X0 = 160
NWELL_Y = 1750                                 # NWell from y = 1.75 um to 4.17 um
NWELL_TOP = ROW_H + 390
NWELL_OVER = 240                               # NWell extends 0.24 um past the cell sides
PSD_Y0, PSD_Y1 = 1760, 3600                    # PMOS pSD box
PSD_OVER = 70
PSD_TIE_TOP = TIE_HALF + 30                    # pSD over the substrate tie row reaches y = 0.18 um


class Derived:
    """The drawing's values from the rule table, by rule name, read when a cell is drawn (not when
    this module is imported): a build under another PDK_ROOT draws with that kit's table."""

    def __init__(self):
        self.GRID = nm(R.grid)                   # manufacturing grid
        self.ACT_SPACE = nm(R.Act_b)
        self.CNT = nm(R.Cnt_a)
        self.CNT_ACT = nm(R.Cnt_c)               # Activ enclosure of Cont
        self.CNT_GATE = nm(R.Cnt_f)              # Cont on Activ to GatPoly
        self.CNT_POLY = nm(R.Cnt_d)              # GatPoly enclosure of Cont
        self.CNT_POLY_ACT = nm(R.Cnt_e)          # Cont on GatPoly to Activ
        self.M1W = nm(R.M1_a)
        self.M1_SPACE = nm(R.M1_b)
        self.M1_PITCH = self.M1W + self.M1_SPACE  # Metal1 tracks of minimum width at minimum space
        self.M1_END = nm(R.M1_c1)                # Metal1 end-cap enclosure of Cont
        self.GAT_L = nm(R.Gat_a)
        self.GAT_SPACE = nm(R.Gat_b)
        self.GAT_END = nm(R.Gat_c)               # GatPoly end cap over Activ
        self.GAT_ACT = nm(R.Gat_d)               # GatPoly to Activ
        self.PAD_POLY = self.CNT // 2 + self.CNT_POLY   # half a poly contact's GatPoly pad
        self.PAD_M1 = self.CNT // 2 + self.M1_END       # half a contact's Metal1 pad, end-cap way
        self.SD_CONTACTED = self.CNT_GATE + self.CNT + self.CNT_GATE   # gate-to-gate distance with a contact between
        self.SD_SHARED = self.GAT_SPACE                                # gate-to-gate distance without a contact
        self.SD_END = self.CNT_ACT + self.CNT + self.CNT_GATE          # Activ edge to gate with an end contact
        # lowest NMOS Activ edge: Act_b from the tie row, the gate end cap Gat_d from it, and the gate
        # pSD_j from the tie row's pSD
        self.N_ACT_MIN = max(TIE_HALF + self.ACT_SPACE, TIE_HALF + self.GAT_ACT + self.GAT_END,
                             PSD_TIE_TOP + nm(R.pSD_j))
        self.N_ACT_MAX = NWELL_Y - nm(R.NW_d)                 # highest NMOS Activ edge
        self.P_ACT_MIN = PSD_Y0 + nm(R.pSD_i)                 # lowest PMOS Activ edge (pSD encloses the gate)
        # highest PMOS Activ edge: pSD encloses the gate, and the same clearances from the top tie row
        self.P_ACT_MAX = min(PSD_Y1 - nm(R.pSD_i), ROW_H - TIE_HALF - self.ACT_SPACE,
                             ROW_H - TIE_HALF - self.GAT_ACT - self.GAT_END)
        self.ACT_HALF = -(-self.ACT_SPACE // 2)       # half of Act_b, rounded up: a neighbour keeps the other half
        self.SIDE = self.ACT_HALF + self.GRID          # a script cell's devices from its right side


class Strip:
    """One diffusion strip, left to right.  `items` alternate S/D regions and gates:
      ('c', net[, y])  S/D with one contact at height y (default: middle of the narrower neighbour),
      ('s', net[, w])  S/D shared by two gates without a contact (w: its length, default Gat_b),
      ('g', net[, L[, W]])  a gate of length L (default: the drawing's gate_l) and channel width W
                            (default: the strip's w).
    An S/D region next to a narrower gate is widened only beyond Gat_d from that gate's end cap,
    so the contact then sits Gat_d + Cnt_c from the gate instead of Cnt_f (a dog-bone)."""

    def __init__(self, cd, x0, y0, w, items, nmos, top_aligned=False):
        """y0: the bottom edge (or, top_aligned, the top edge) every gate shares."""
        self.cd, self.x0, self.y0, self.w, self.nmos = cd, x0, y0, w, nmos
        self.gates, self.contacts = [], []
        n = len(items)
        gw = [(it[3] if len(it) > 3 else w) if it[0] == "g" else None for it in items]

        def near(i, step):      # channel width of the nearest gate to the left (-1) or right (+1)
            j = i + step
            while 0 <= j < n and gw[j] is None:
                j += step
            return gw[j] if 0 <= j < n else None

        d = cd.d
        gat_d = d.GAT_ACT

        def ys(h):          # y range of an element of height h
            return (y0 - h, y0) if top_aligned else (y0, y0 + h)

        x = x0
        for i, it in enumerate(items):
            first, last = i == 0, i == n - 1
            if it[0] == "g":
                L = it[2] if len(it) > 2 and it[2] else cd.gate_l
                self.gates.append((it[1], x, x + L, gw[i]))
                ya, yb = ys(gw[i])
                cd.rect("Activ", x, ya, x + L, yb)
                cd.rect("GatPoly", x, ya - d.GAT_END, x + L, yb + d.GAT_END)
                x += L
                continue
            if first or last:
                if it[0] != "c":
                    raise ValueError(f"{cd.name}: a strip must end in a contacted S/D")
            wl, wr = near(i, -1), near(i, +1)
            narrow = min(v for v in (wl, wr) if v is not None)
            if it[0] == "s":
                span = it[2] if len(it) > 2 else d.SD_SHARED
                # a shared region as tall as the wider gate it touches; narrowed Gat_d before a narrower gate
                adj_l = wl if (i > 0 and gw[i - 1] is not None) else None
                adj_r = wr if (i < n - 1 and gw[i + 1] is not None) else None
                tall = max(v for v in (adj_l, adj_r, narrow) if v is not None)
                cd.rect("Activ", x, *ys(narrow)[:1], x + span, ys(narrow)[1])
                dl = gat_d if (adj_l is not None and adj_l < tall) else 0
                dr = gat_d if (adj_r is not None and adj_r < tall) else 0
                cd.rect("Activ", x + dl, ys(tall)[0], x + span - dr, ys(tall)[1])
                x += span
                continue
            na, nb = ys(narrow)
            need = d.CNT + 2 * d.CNT_ACT
            default = (na + nb) // 2 if narrow >= need else (na + need // 2 if not top_aligned else nb - need // 2)
            cy = it[2] if len(it) > 2 and it[2] is not None else default
            c0, c1 = cy - d.CNT // 2 - d.CNT_ACT, cy + d.CNT // 2 + d.CNT_ACT      # Activ needed round the contact
            if (c0 < y0) if not top_aligned else (c1 > y0):
                raise ValueError(f"{cd.name}: contact at y={cy} outside its strip (edge {y0})")
            tall = max(v for v in (wl, wr, (c1 - y0) if not top_aligned else (y0 - c0)) if v is not None)
            # Activ taller than a neighbouring gate keeps Gat_d from that gate's end cap
            dl = gat_d if (wl is not None and wl < tall) else 0
            dr = gat_d if (wr is not None and wr < tall) else 0
            gl = d.CNT_ACT if first else max(d.CNT_GATE, dl + d.CNT_ACT)
            gr = d.CNT_ACT if last else max(d.CNT_GATE, dr + d.CNT_ACT)
            cx0 = x + gl
            x1 = cx0 + d.CNT + gr
            cd.rect("Activ", x, na, x1, nb)
            ta, tb = ys(tall)
            cd.rect("Activ", x + dl, ta, x1 - dr, tb)
            self.contacts.append((it[1], cx0 + d.CNT // 2, cy))
            cd.cont(cx0 + d.CNT // 2, cy)
            cd.rect("Metal1", cx0 + d.CNT // 2 - d.M1W // 2, cy - d.CNT // 2 - d.M1_END, cx0 + d.CNT // 2 + d.M1W // 2, cy + d.CNT // 2 + d.M1_END)
            x = x1
        self.x1 = x

    def g(self, k):
        """x centre of gate k."""
        return (self.gates[k][1] + self.gates[k][2]) // 2

    def gx(self, k):
        """(x0, x1, W) of gate k."""
        return self.gates[k][1:]

    def c(self, k):
        """(x, y) centre of contact k."""
        return self.contacts[k][1:]


class CellDraw:
    def __init__(self, name):
        self.name = name
        self.d = Derived()      # the rule table's values for this drawing
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.width = None
        self.right = 0          # the cell script sets the right edge of its devices
        self.pins = {}
        self.unfit = []         # floorplan bounds the rule table broke (fit, require)
        self.gate_l = self.d.GAT_L   # a gate's default length; a script sets its CDL's (device size, not Gat_a)

    def li(self, name, purpose="drawing"):
        ln, dt = layer(name, purpose)
        return self.layout.layer(ln, dt)

    def rect(self, lname, x0, y0, x1, y1, purpose="drawing"):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.li(lname, purpose)).insert(db.Box(x0, y0, x1, y1))

    def cont(self, cx, cy):
        h = self.d.CNT // 2
        self.rect("Cont", cx - h, cy - h, cx + h, cy + h)

    # --- devices ----------------------------------------------------------------------------
    def nstrip(self, x0, y0, w, items, top_aligned=False):
        return Strip(self, x0, y0, w, items, True, top_aligned)

    def pstrip(self, x0, y0, w, items, top_aligned=False):
        return Strip(self, x0, y0, w, items, False, top_aligned)

    # --- wiring -----------------------------------------------------------------------------
    def wire(self, lname, pts, width=None):
        """Manhattan path through pts, square ends extended by half the width."""
        w = width or (self.d.M1W if lname == "Metal1" else self.d.GAT_L)
        h = w // 2
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{self.name}: wire segment {(xa, ya)}->{(xb, yb)} is not Manhattan")
            self.rect(lname, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    def m1(self, *pts, width=None):
        self.wire("Metal1", list(pts), width)

    def poly(self, *pts, width=None):
        self.wire("GatPoly", list(pts), width)

    def polycon(self, cx, cy, m1_horizontal=True):
        """A poly contact: Cont, GatPoly pad (Cnt_d around it) and a Metal1 pad with end caps."""
        self.cont(cx, cy)
        h = self.d.PAD_POLY
        self.rect("GatPoly", cx - h, cy - h, cx + h, cy + h)
        e = self.d.PAD_M1
        if m1_horizontal:
            self.rect("Metal1", cx - e, cy - self.d.CNT // 2, cx + e, cy + self.d.CNT // 2)
        else:
            self.rect("Metal1", cx - self.d.CNT // 2, cy - e, cx + self.d.CNT // 2, cy + e)

    def pin(self, name, x0, y0, x1, y1):
        """A Metal1 pin shape on 8/2 inside the drawn Metal1, and its text on 8/25."""
        self.rect("Metal1", x0, y0, x1, y1)
        self.rect("Metal1", x0, y0, x1, y1, purpose="pin")
        t = db.Text(name, db.Trans((x0 + x1) // 2, (y0 + y1) // 2))
        self.cell.shapes(self.li("Metal1", "text")).insert(t)
        self.pins[name] = (x0, y0, x1, y1)

    # --- the kit's row frame ----------------------------------------------------------------
    def frame(self):
        W = self.width
        self.rect("prBoundary", 0, 0, W, ROW_H, purpose="boundary")
        self.pin("VSS", 0, -RAIL_HALF, W, RAIL_HALF)
        self.pin("VDD", 0, ROW_H - RAIL_HALF, W, ROW_H + RAIL_HALF)
        # tie rows: ptap in pSD on VSS, ntap (N+) in NWell on VDD
        self.rect("Activ", 0, -TIE_HALF, W, TIE_HALF)
        self.rect("Activ", 0, ROW_H - TIE_HALF, W, ROW_H + TIE_HALF)
        for x in range(TIE_X0, W, TIE_PITCH):
            self.cont(x + self.d.CNT // 2, 0)
            self.cont(x + self.d.CNT // 2, ROW_H)
        self.rect("pSD", -PSD_OVER, -PSD_TIE_TOP, W + PSD_OVER, PSD_TIE_TOP)
        self.rect("pSD", -PSD_OVER, PSD_Y0, W + PSD_OVER, PSD_Y1)
        self.rect("NWell", -NWELL_OVER, NWELL_Y, W + NWELL_OVER, NWELL_TOP)

    def finish(self):
        """Merge each layer so the GDS holds clean polygons."""
        for li in self.layout.layer_indexes():
            info = self.layout.get_info(li)
            if info.datatype == 25:
                continue
            shapes = self.cell.shapes(li)
            region = db.Region(shapes)
            region.merge()
            shapes.clear()
            shapes.insert(region)

    # --- a script's floorplan against the table -----------------------------------------------
    def fit(self, what, lowest, highest, rules):
        """A script's floorplan element that must lie at y >= lowest and y <= highest, both derived
        from the table; if the table leaves no room, the build stops naming `rules` (the ones the
        element grows with) and both bounds."""
        if lowest > highest:
            from .rulecheck import Unfit
            self.unfit.append(Unfit(what, tuple(dict.fromkeys(rules)), lowest, highest))

    def require(self, ok, what, rules):
        """A script's floorplan condition (two rows' columns aligned, say) that holds under the kit's
        table and may not under another; if not, the build stops naming `rules` (what it depends on)."""
        if not ok:
            from .rulecheck import Unfit
            self.unfit.append(Unfit(what, tuple(dict.fromkeys(rules))))

    def keep_off_left_side(self):
        """Shift the drawing east until its Activ, GatPoly and Metal1 keep half of Act_b, Gat_b,
        M1_b from the cell's west side (a neighbour keeps the other half); no shift needed, none made."""
        halves = {"Activ": self.d.ACT_HALF, "GatPoly": -(-self.d.GAT_SPACE // 2), "Metal1": -(-self.d.M1_SPACE // 2)}
        need = 0
        for name, half in halves.items():
            region = db.Region(self.cell.shapes(self.li(name)))
            if not region.is_empty():
                need = max(need, half - region.bbox().left)
        if need > 0:
            step = -(-need // self.d.GRID) * self.d.GRID
            self.cell.transform(db.Trans(step, 0))
            self.right += step
            self.pins = {n: (a + step, b, c + step, d) for n, (a, b, c, d) in self.pins.items()}

    def close(self):
        """A drawn script cell in the kit's frame: off the west side by half of each spacing, the
        narrowest whole number of sites that keeps SIDE between our devices and the cell's east side,
        the row frame, merged layers.  A floorplan the table broke (fit) stops here."""
        if self.unfit:
            from .rulecheck import RuleTableError
            raise RuleTableError(self.name, self.unfit)
        self.keep_off_left_side()
        self.width = -(-(self.right + self.d.SIDE) // SITE_W) * SITE_W
        self.frame()
        self.finish()

    def check(self):
        """Raise RuleTableError unless the drawing meets the rule table it was drawn from."""
        from .rulecheck import require
        require(self.layout, self.cell)

    def write(self, path: Path):
        """Write to a temporary file first: a failed build leaves no half-written GDS."""
        write_gds(self.layout, path)


ROUTES = ("klayout.db", "lclayout")


def build(cell_name: str, out: Path = None) -> Path:
    """Lay out a registry cell into out (default: the cell's build GDS), by its manifest's
    layout.route: `klayout.db` draws its script (cells/<c>/layout.py); `lclayout` routes its stored
    placement with lclayout and frames the result (ivrclk/lclayout_frame.py).  Either way the cell
    is checked against the rule table it was drawn from before anything is written: a table the
    layout cannot follow stops the build (RuleTableError naming the cell, the rules and where)."""
    from .cells import ManifestError, cell
    c = cell(cell_name)
    route = c.manifest["layout"]["route"]
    out = Path(out or c.gds)
    if route == "klayout.db":
        cd = draw_script(c.name, load_script(c.layout_script))
    elif route == "lclayout":
        cd = _route_lclayout(c, out.parent / "lclayout")
    else:
        raise ManifestError(f"{c.dir / 'manifest.yaml'}: layout.route {route!r} is none of {ROUTES}")
    cd.check()
    cd.write(out)
    return out


def load_script(path: Path):
    """A cell script as a fresh module: its floorplan is read again for every drawing."""
    spec_ = importlib.util.spec_from_file_location(f"layout_{Path(path).parent.name}", path)
    mod = importlib.util.module_from_spec(spec_)
    try:
        spec_.loader.exec_module(mod)
    except Exception as e:
        raise RuntimeError(f"{path}: {e}") from e
    return mod


def draw_script(name: str, script) -> CellDraw:
    """Cell `name` drawn by a loaded cell script (load_script) in the kit's frame; not yet checked."""
    cd = CellDraw(name)
    try:
        script.draw(cd)
    except Exception:
        if cd.unfit:        # a floorplan the table broke drew on from broken positions: that is the cause
            from .rulecheck import RuleTableError
            raise RuleTableError(cd.name, cd.unfit)
        raise
    cd.close()
    return cd


def _route_lclayout(c, run_dir: Path) -> CellDraw:
    """lclayout on the cell's stored placement, with the placer and iteration limit its manifest
    records, in a run folder beside the output (two builds never share one)."""
    from .cells import ManifestError
    from .lclayout_frame import frame
    from .lclayout_run import run
    lay = c.manifest["layout"]
    mf = c.dir / "manifest.yaml"
    for field in ("placer", "route_max_iter"):
        if lay.get(field) is None:
            raise ManifestError(f"{mf}: layout.route lclayout needs layout.{field}")
    if not c.layout_script.is_file():
        raise ManifestError(f"{mf}: layout.script {c.layout_script} (the stored placement) does not exist")
    gds = run(c.name, c.cdl_path, max_iter=int(lay["route_max_iter"]), placer=lay["placer"],
              run_dir=run_dir / c.name, placement=c.layout_script)
    return frame(gds, c)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    from .cells import registry
    names = argv or list(registry())
    for n in names:
        print(build(n))


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
