"""Where the process kit's files lie.  Only the kit named here is supported; any other is 'nokit'."""
import os
import sys
from pathlib import Path

SUPPORTED = ("ihp-sg13g2",)


class NoKit(RuntimeError):
    """Raised for a kit we do not support or cannot find; message starts with 'nokit: '."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("nokit: PDK_ROOT is not set")
    return Path(root)


def kit_dir(name: str = "ihp-sg13g2") -> Path:
    if name not in SUPPORTED:
        raise NoKit(f"nokit: {name}")
    d = pdk_root() / name
    if not (d / "libs.tech").is_dir():
        raise NoKit(f"nokit: {name} (no {d}/libs.tech)")
    return d


class Kit:
    """Paths into one kit; every tool wrapper asks this object, never builds a kit path itself."""

    def __init__(self, name: str = "ihp-sg13g2"):
        self.name = name
        self.dir = kit_dir(name)
        tech = self.dir / "libs.tech"
        ref = self.dir / "libs.ref" / "sg13g2_stdcell"
        self.rule_table = tech / "klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
        self.layer_props = tech / "klayout/tech/sg13g2.lyp"
        self.run_drc = tech / "klayout/tech/drc/run_drc.py"
        self.run_lvs = tech / "klayout/tech/lvs/run_lvs.py"
        self.spiceinit = tech / "ngspice/.spiceinit"
        self.models = tech / "ngspice/models"
        self.mos_lib = self.models / "cornerMOSlv.lib"
        self.stdcell_gds = ref / "gds/sg13g2_stdcell.gds"
        self.stdcell_lef = ref / "lef/sg13g2_stdcell.lef"
        self.tech_lef = ref / "lef/sg13g2_tech.lef"
        self.stdcell_cdl = ref / "cdl/sg13g2_stdcell.cdl"
        self.stdcell_spice = ref / "spice/sg13g2_stdcell.spice"
        self.stdcell_verilog = ref / "verilog/sg13g2_stdcell.v"
        self.stdcell_lib = {
            "tt": ref / "lib/sg13g2_stdcell_typ_1p20V_25C.lib",
            "ss": ref / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
            "ff": ref / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
        }
        for p in (self.rule_table, self.layer_props, self.run_drc, self.run_lvs, self.spiceinit, self.mos_lib):
            if not p.exists():
                raise NoKit(f"nokit: {name} (missing {p})")

    def env(self) -> dict:
        """Environment for ngspice and the kit's decks: PDK must name this kit, whatever the caller's PDK says."""
        e = dict(os.environ)
        e["PDK_ROOT"] = str(pdk_root())
        e["PDK"] = self.name
        e["OMP_NUM_THREADS"] = "1"
        return e


def python_exe() -> str:
    """The Python with the klayout module that the kit's run_drc.py and run_lvs.py expect."""
    return os.environ.get("PYTHON_EXE") or sys.executable


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    name = argv[0] if argv else "ihp-sg13g2"
    try:
        k = Kit(name)
    except NoKit as e:
        print(e, file=sys.stderr)   # the verdict itself: one line starting 'nokit: '
        return 2
    print(f"kit: {k.name} at {k.dir}")
    return 0


def _one_line_nokit(kind, e, tb, default=sys.excepthook):
    """A missing kit is the machine's fault, not a bug: one line instead of a traceback."""
    if issubclass(kind, NoKit):
        print(e, file=sys.stderr)
    else:
        default(kind, e, tb)


# Some commands (python -m ivrclk.<module>) read the kit while their module is imported, before
# ivrclk.cli.run can wrap main; only a hook sees that NoKit.  Installed for our own commands only.
_our_command = Path((sys.argv or [""])[0]).resolve().parent == Path(__file__).resolve().parent
if _our_command and sys.excepthook is sys.__excepthook__:
    sys.excepthook = _one_line_nokit

if __name__ == "__main__":
    sys.exit(main())
