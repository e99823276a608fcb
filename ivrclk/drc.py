"""DRC with the kit's own run_drc.py (main + extra decks, density off), and the layouts it is run on:
a cell alone, a cell in a row between kit cells, and an abutment array of flipped rows that holds
the cell beside itself and beside every other cell of ours, in both orientations.

    python -m ivrclk.drc ivrclk_sccerg_1        # every context of one cell, counts printed
"""
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from . import BUILD
from .files import write_gds
from .kit import Kit, python_exe
from .layers import layer

RUN_ROOT = BUILD / "run" / "signoff"

# Kit cells placed around ours.  Every kit cell carries its own tie rows, so they are the
# "tap cells" a tapless cell would need, and they exercise our edges against kit edges.
ROW_LEFT = ("sg13g2_inv_1",)
ROW_RIGHT = ("sg13g2_nor2_1",)
ARRAY_FILLERS = ("sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_nand2_1", "sg13g2_buf_1")

FILL_CELL = "sg13g2_fill_1"
LATCHUP_RULES = ("LU.a", "LU.b")


class DrcError(RuntimeError):
    """The DRC tool did not run through or left no report; the message names the GDS."""


# --- running the deck --------------------------------------------------------------------------

def report_path(run_dir: Path) -> Path:
    """The merged report when several decks ran (*_full.lyrdb), else the only one."""
    run_dir = Path(run_dir)
    full = sorted(run_dir.glob("*_full.lyrdb"))
    if full:
        return full[0]
    reports = sorted(run_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise DrcError(f"{run_dir}: expected one *.lyrdb report, found {len(reports)}")
    return reports[0]


def read_report(path) -> dict:
    """{category: violation count} for every category that has at least one item."""
    db_ = rdb.ReportDatabase("")
    try:
        db_.load(str(path))
    except RuntimeError as e:
        raise DrcError(f"{path}: cannot read DRC report ({e})") from e
    names = {}

    def walk(cats, prefix=""):
        for c in cats:
            names[c.rdb_id()] = prefix + c.name()
            walk(c.each_sub_category(), prefix + c.name() + ".")

    walk(db_.each_category())
    counts = {}
    for item in db_.each_item():
        name = names.get(item.category_id(), f"category#{item.category_id()}")
        counts[name] = counts.get(name, 0) + 1
    return dict(sorted(counts.items()))


def command(gds, run_dir, topcell: str = None) -> list:
    """Main + extra decks (the extra one holds LU.a), density off (every single cell fails the
    global density rules), one thread: --density_thr sets every deck's thread count."""
    cmd = [python_exe(), str(Kit().run_drc), f"--path={gds}", "--no_density", "--mp=1",
           "--density_thr=1", f"--run_dir={run_dir}"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    return cmd


def run(gds, run_dir, topcell: str = None) -> dict:
    """Run the kit's DRC on one GDS; returns {category: count} ({} when clean).
    A tool failure (crash, no report) raises DrcError naming the GDS; violations do not raise."""
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    if not gds.is_file():
        raise DrcError(f"{gds}: no such GDS")
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):  # a stale report must never be read as this run's
        old.unlink()
    kit = Kit()
    cmd = command(gds, run_dir, topcell)
    log = run_dir / "run_drc.out"
    with open(log, "w") as out:
        proc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, env=kit.env(), cwd=run_dir)
    # run_drc.py exits 1 on violations as well as on crashes: the report decides, and a
    # missing report is a tool failure.
    try:
        report = report_path(run_dir)
    except DrcError as e:
        tail = log.read_text(errors="replace").strip().splitlines()[-5:]
        raise DrcError(f"{gds}: DRC run failed (exit {proc.returncode}, no report in {run_dir}); "
                       f"log {log}: {' | '.join(tail)}") from e
    return read_report(report)


def total(counts: dict) -> int:
    return sum(counts.values())


# --- building the layouts DRC runs on ----------------------------------------------------------

@lru_cache(maxsize=None)
def kit_layout() -> db.Layout:
    ly = db.Layout()
    ly.read(str(Kit().stdcell_gds))
    return ly


def boundary(cell: db.Cell) -> db.Box:
    """The cell's prBoundary (189/4) box, in database units."""
    ly = cell.layout()
    li = ly.find_layer(*layer("prBoundary", "boundary"))
    box = db.Box()
    if li is not None:
        box = db.Region(cell.begin_shapes_rec(li)).bbox()
    if box.empty():
        raise DrcError(f"cell {cell.name}: no prBoundary {layer('prBoundary', 'boundary')} shape")
    return box


def import_cell(target: db.Layout, source: db.Layout, name: str) -> db.Cell:
    """Copy cell `name` (with its hierarchy) from source into target once; returns the target cell."""
    existing = target.cell(name)
    if existing is not None:
        return existing
    src = source.cell(name)
    if src is None:
        raise DrcError(f"no cell {name!r} in the source layout")
    new = target.create_cell(name)
    new.copy_tree(src)
    return new


def read_cell_gds(gds, top: str = None):
    """(layout, top cell) of a GDS; the top cell is named, or the only one."""
    gds = Path(gds)
    if not gds.is_file():
        raise DrcError(f"{gds}: no such GDS")
    ly = db.Layout()
    ly.read(str(gds))
    if top:
        c = ly.cell(top)
        if c is None:
            raise DrcError(f"{gds}: no cell {top!r}")
        return ly, c
    tops = ly.top_cells()
    if len(tops) != 1:
        raise DrcError(f"{gds}: {len(tops)} top cells, name one")
    return ly, tops[0]


def write_kit_cell(name: str, out_gds) -> Path:
    """A kit cell alone in its own GDS (a stand-in for our cells while theirs is being drawn)."""
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = kit_layout().dbu
    import_cell(ly, kit_layout(), name)
    write_layout(ly, out_gds)
    return out_gds


def write_layout(ly: db.Layout, path: Path):
    """GDS2 through a temp file and a rename, so a reader never sees half a file; no timestamps."""
    write_gds(ly, path)


def _context_layout(cell_gds, top: str):
    """A new layout holding our cell (copied from its GDS) ready to take kit cells beside it."""
    src_ly, src_top = read_cell_gds(cell_gds, top)
    ly = db.Layout()
    ly.dbu = src_ly.dbu
    if abs(src_ly.dbu - kit_layout().dbu) > 1e-12:
        raise DrcError(f"{cell_gds}: dbu {src_ly.dbu} differs from the kit's {kit_layout().dbu}")
    ours = import_cell(ly, src_ly, src_top.name)
    return ly, ours


def _place_row(top: db.Cell, cells, y: int, flipped: bool, mirrored=()) -> int:
    """Cells edge to edge on prBoundary from x=0, row bottom at y.  A flipped row is M0, so its
    VDD rail lies on the row's bottom edge, shared with the row under it.  Indices in `mirrored`
    are flipped in x too (the LEF allows SYMMETRY X Y).  Returns the row width."""
    height = boundary(cells[0]).height()
    x = 0
    for i, c in enumerate(cells):
        b = boundary(c)
        if b.height() != height:
            raise DrcError(f"{c.name}: height {b.height()} differs from {cells[0].name}'s {height}")
        mirror_x = i in mirrored
        if flipped and mirror_x:
            t = db.Trans(db.Trans.R180, x + b.right, y + b.top)
        elif flipped:
            t = db.Trans(db.Trans.M0, x - b.left, y + b.top)
        elif mirror_x:
            t = db.Trans(db.Trans.M90, x + b.right, y - b.bottom)
        else:
            t = db.Trans(db.Trans.R0, x - b.left, y - b.bottom)
        top.insert(db.CellInstArray(c.cell_index(), t))
        x += b.width()
    return x


def build_row(cell_gds, top: str, out_gds, left=ROW_LEFT, right=ROW_RIGHT) -> Path:
    """Our cell in a row between kit cells (referenced from the kit GDS, not copied into ours)."""
    ly, ours = _context_layout(cell_gds, top)
    kit = [import_cell(ly, kit_layout(), n) for n in (*left, *right)]
    row = ly.create_cell(f"ctx_row_{top}")
    _place_row(row, kit[:len(left)] + [ours] + kit[len(left):], 0, False)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    write_layout(ly, out_gds)
    return out_gds


def _fill_row(ly: db.Layout, kit, width: int):
    """Kit cells cycled, then the kit's 1-site filler, to exactly `width` (so rows line up)."""
    cells, x, i = [], 0, 0
    while x + boundary(kit[i % len(kit)]).width() <= width:
        cells.append(kit[i % len(kit)])
        x += boundary(cells[-1]).width()
        i += 1
    filler = import_cell(ly, kit_layout(), FILL_CELL)
    while x < width:
        cells.append(filler)
        x += boundary(filler).width()
    if x != width:
        raise DrcError(f"row width {width} is not a multiple of {FILL_CELL}'s width")
    return cells


def abutment_sequence(ours, others) -> list:
    """(cell, mirrored in x) left to right: our cell against itself both ways, then against each
    other cell of ours in every pairing of edges (our left or right edge to its left or right edge):
    X X Xm, then X Y Xm Ym per other cell Y, closed by X (so Ym's left edge meets X's left edge)."""
    seq = [(ours, False), (ours, False), (ours, True)]
    for other in others:
        seq += [(ours, False), (other, False), (ours, True), (other, True)]
    if others:
        seq.append((ours, False))
    return seq


def build_array(cell_gds, top: str, out_gds, fillers=ARRAY_FILLERS, neighbours=None) -> Path:
    """Abutment array: 4 rows edge to edge, rows 1 and 3 flipped (M0) to share rails.
    Rows 0 and 3 are kit cells only; rows 1 and 2 hold our cell against itself and against every
    other cell of ours (neighbours: {name: gds}) in both orientations (abutment_sequence), between
    kit cells, the same sequence in both so each cell abuts itself and its neighbours across a
    shared rail too."""
    ly, ours = _context_layout(cell_gds, top)
    others = []
    for name, gds in sorted((neighbours or {}).items()):
        if name == top:
            continue
        src_ly, src_top = read_cell_gds(gds, name)
        if abs(src_ly.dbu - ly.dbu) > 1e-12:
            raise DrcError(f"{gds}: dbu {src_ly.dbu} differs from {cell_gds}'s {ly.dbu}")
        others.append(import_cell(ly, src_ly, src_top.name))
    kit = [import_cell(ly, kit_layout(), n) for n in fillers]
    arr = ly.create_cell(f"ctx_array_{top}")
    height = boundary(ours).height()
    seq = [(kit[0], False)] + abutment_sequence(ours, others) + [(kit[1], False)]
    ours_rows = [c for c, _ in seq]
    mirrored = tuple(i for i, (_, m) in enumerate(seq) if m)
    kit_rows = _fill_row(ly, kit, sum(boundary(c).width() for c in ours_rows))
    for r, (cells, mirror) in enumerate([(kit_rows, ()), (ours_rows, mirrored),
                                          (ours_rows, mirrored), (kit_rows, ())]):
        _place_row(arr, cells, r * height, r % 2 == 1, mirror)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    write_layout(ly, out_gds)
    return out_gds


def contexts(cell_gds, top: str, out_dir, neighbours=None) -> dict:
    """{context name: (gds, top cell)}: alone, in a row, in an abutment array (with neighbours:
    {name: gds} of our other cells, each abutted to this one both ways)."""
    out_dir = Path(out_dir)
    return {
        "alone": (Path(cell_gds), top),
        "row": (build_row(cell_gds, top, out_dir / f"{top}__row.gds"), f"ctx_row_{top}"),
        "array": (build_array(cell_gds, top, out_dir / f"{top}__array.gds", neighbours=neighbours),
                  f"ctx_array_{top}"),
    }


def check_site(cell_gds, top: str = None):
    """prBoundary at the origin, width a whole number of sites, height one row (spec.yaml row)."""
    from .lef import size_problems
    ly, c = read_cell_gds(cell_gds, top)
    b = boundary(c)
    problems = size_problems(b.width(), b.height(), ly.dbu)
    if b.left != 0 or b.bottom != 0:
        problems.append(f"prBoundary origin at ({b.left * ly.dbu:g}, {b.bottom * ly.dbu:g}), not (0, 0)")
    return problems


def neighbours_of(name: str) -> dict:
    """{name: built GDS} of every other registry cell (each must be built: `make gds`)."""
    from .cells import registry
    out = {}
    for other in registry().values():
        if other.name != name:
            if not other.gds.is_file():
                raise DrcError(f"{other.gds}: not built; the abutment array of {name} needs it (`make gds`)")
            out[other.name] = other.gds
    return out


def main(argv=None) -> int:
    from .cells import cell
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        print("usage: python -m ivrclk.drc CELL [CELL...]", file=sys.stderr)
        return 2
    bad = 0
    for name in argv:
        c = cell(name)
        out = RUN_ROOT / name
        for ctx, (gds, top) in contexts(c.gds, name, out, neighbours_of(name)).items():
            counts = run(gds, out / f"drc_{ctx}", top)
            print(f"{name} {ctx}: {total(counts)} errors {counts or ''}")
            bad += total(counts) > 0
    return 1 if bad else 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
