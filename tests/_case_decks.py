"""The shared cases' ngspice decks (shared/cases/c-03, c-05, c-06, c-08) and ours (tests/cases/timing) run on
the product's own extracted netlist: their two placeholders filled, the kit's .spiceinit beside them
(ivrclk.spice), one thread each.  A deck written for one corner is moved to another by its model section,
temperature and every voltage scaled with VDD (the sine's offset and amplitude, the PWL levels of D and EN,
the .meas levels, .nodeset and .ic values)."""
import re
from pathlib import Path

from ivrclk import BUILD, ROOT, spice
from ivrclk.kit import pdk_root
from ivrclk.spec import corner as spec_corner

CASES = ROOT.parent / "shared" / "cases"
RUN = BUILD / "run" / "cases"
NETLIST_MARK = re.compile(r"<extracted (\w+) netlist>")


def case_deck(case: str, name: str) -> Path:
    p = CASES / case / name
    if not p.is_file():
        raise FileNotFoundError(f"{p}: the case deck is missing (shared/ lies beside the repository)")
    return p


def filled(deck: Path, cell) -> str:
    """The deck with <PDK_ROOT> and <extracted CELL netlist> filled in (the cell's built extraction)."""
    text = Path(deck).read_text()
    marks = NETLIST_MARK.findall(text)
    if "<PDK_ROOT>" not in text or marks != [cell.name]:
        raise ValueError(f"{deck}: expected the <PDK_ROOT> and <extracted {cell.name} netlist> placeholders")
    if not cell.pex_netlist.exists():
        raise FileNotFoundError(f"{cell.pex_netlist}: no extracted netlist (make pex)")
    return text.replace("<PDK_ROOT>", str(pdk_root())).replace(f"<extracted {cell.name} netlist>",
                                                                  str(cell.pex_netlist.resolve()))


def at_corner(text: str, corner: str, written_for: str = "tt") -> str:
    """A deck written for one corner moved to another: model section, .temp, VDD and every level with it."""
    a, b = spec_corner(written_for), spec_corner(corner)
    k = b["vdd"] / a["vdd"]
    volts = lambda m: f"{float(m.group(0)) * k:.6g}"
    out = []
    for line in text.splitlines():
        if line.startswith(".lib "):
            line = re.sub(rf"\b{a['model']}\b", b["model"], line)
        elif line.startswith(".temp"):
            line = f".temp {b['temp_c']}"
        elif re.match(r"^VDD\s", line, re.I):
            line = re.sub(r"\S+$", f"{b['vdd']:.6g}", line)
        elif re.match(r"^VCLK\s", line, re.I):
            line = re.sub(r"SIN\((\S+) (\S+)", lambda m: f"SIN({float(m.group(1)) * k:.6g} {float(m.group(2)) * k:.6g}", line)
        elif re.match(r"^V\w+\s", line, re.I) and "PWL(" in line:   # D, EN: the values, not the times
            head, body = line.split("PWL(", 1)
            nums = body.rstrip(")").split()
            line = head + "PWL(" + " ".join(n if i % 2 == 0 else f"{float(n) * k:.6g}" for i, n in enumerate(nums)) + ")"
        elif line.startswith(".meas"):
            line = re.sub(r"(?<=VAL=)[0-9.]+", volts, line)
        elif line.startswith((".nodeset", ".ic")):      # v(node)=volts
            line = re.sub(r"(?<=\)=)[0-9.]+", volts, line)
        out.append(line)
    return "\n".join(out) + "\n"


def run(text: str, name: str) -> dict:
    """.meas results (s) of one deck run in its own folder."""
    return spice.run(text, RUN / name, name)
