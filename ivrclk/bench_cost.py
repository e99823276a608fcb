"""The characterization cost benchmark: core-seconds and ngspice runs per cell, per corner and per
stage, read from the records the last characterization left in build/char/<cell>/<corner>.json
(written by `python -m ivrclk.liberty` and by the regeneration gate in `make test`).  .ci/run prints
it; a figure, never a pass mark.  `--update` (`make goldens`) writes the short committed report
views/doc/bench_cost.json that brief.yaml's cost target reads into UNMET.md; CI prints its own figures.

  python -m ivrclk.bench_cost [CELL ...]     (default: every cell with a record)
  python -m ivrclk.bench_cost --update       (rewrite views/doc/bench_cost.json)
"""
import json
import sys

from . import BUILD, VIEWS
from .spec import spec

CHAR = BUILD / "char"
COMMITTED = VIEWS / "doc" / "bench_cost.json"


def records(cells=None) -> dict:
    """{cell: {corner: record}} of every characterization record with a CPU figure; cells: only those names
    (tests characterize copies under other names in the same folder: they are no cell's cost)."""
    out = {}
    for p in sorted(CHAR.glob("*/*.json")):
        if cells is not None and p.parent.name not in cells:
            continue
        try:
            rec = json.loads(p.read_text())
        except (OSError, ValueError) as e:
            raise RuntimeError(f"{p}: unreadable characterization record ({e})") from e
        if "cpu_s" in rec:
            out.setdefault(p.parent.name, {})[p.stem] = rec
    return out


def report(recs: dict) -> str:
    lines = ["characterization cost (core-seconds of ngspice, from build/char):"]
    if not recs:
        return lines[0] + " no records (nothing characterized in this build)"
    for cell, by_corner in recs.items():
        total = sum(r["cpu_s"] for r in by_corner.values())
        runs = sum(r["runs"] for r in by_corner.values())
        lines.append(f"  {cell}: {total:.0f} core-s, {runs} runs over {len(by_corner)} corners")
        for corner in [c for c in spec()["corners"] if c in by_corner]:
            r = by_corner[corner]
            stages = ", ".join(f"{k} {v:.0f}" for k, v in sorted((r.get("cpu_by_stage") or {}).items(),
                                                                 key=lambda kv: -kv[1]))
            lines.append(f"    {corner}: {r['cpu_s']:.0f} core-s, {r['runs']} runs" + (f" ({stages})" if stages else ""))
    return "\n".join(lines)


def summary(recs: dict) -> dict:
    """{cell: {corner: {core_s, runs}}}: the committed report (whole core-seconds; the stages stay in CI's print)."""
    return {cell: {corner: {"core_s": round(r["cpu_s"]), "runs": r["runs"]} for corner, r in sorted(by.items())}
            for cell, by in sorted(recs.items())}


def committed(path=None) -> dict:
    path = path or COMMITTED
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise RuntimeError(f"{path}: unreadable cost report ({e}); run `make goldens`") from e


def worst_corner_core_s(cell: str, path=None):
    """The cell's costliest corner in the committed report, None when the report does not hold the cell."""
    by_corner = committed(path).get(cell)
    return float(max(r["core_s"] for r in by_corner.values())) if by_corner else None


def main(argv=None) -> int:
    from .cells import cell as registry_cell, registry
    from .cli import ArgumentParser
    ap = ArgumentParser(prog="python -m ivrclk.bench_cost", description=__doc__.splitlines()[0])
    ap.add_argument("cell", nargs="*")
    ap.add_argument("--update", action="store_true", help=f"rewrite {COMMITTED.relative_to(VIEWS.parent)}")
    a = ap.parse_args(argv)
    names = [registry_cell(n).name for n in a.cell]      # an unknown cell is an error, not an empty table
    recs = records(registry())
    if a.update:
        if names or not recs:
            print(f"bench_cost: --update writes every cell's record and needs a characterization in {CHAR}",
                  file=sys.stderr)
            return 1
        COMMITTED.write_text(json.dumps(summary(recs), indent=1, sort_keys=True) + "\n")
        print(f"wrote {COMMITTED}")
    print(report({c: r for c, r in recs.items() if not names or c in names}))
    return 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
