"""The device under test as a SPICE subcircuit `dut CLK EN D Q VDD VSS`, wrapping either the extracted
netlist (connected by port name: kpex writes its own port order) or the schematic CDL (development only)."""
import re
from pathlib import Path

from ivrclk import cdl

DUT_PORTS = ("CLK", "EN", "D", "Q", "VDD", "VSS")


class BenchNetlistError(RuntimeError):
    pass


def subckt_ports(path: Path, name: str) -> list:
    """Port names of `.SUBCKT name` in a SPICE file, continuation lines joined.  Errors name the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise BenchNetlistError(f"{path}: cannot read ({e.strerror})") from e
    joined = re.sub(r"\n\+", " ", text)
    for no, line in enumerate(joined.splitlines(), 1):
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == name:
            return [p for p in parts[2:] if "=" not in p]
    raise BenchNetlistError(f"{path}: no .SUBCKT {name}")


def dut_source(cell) -> dict:
    """{'kind': 'extracted'|'schematic', 'path': file, 'text': SPICE text defining subckt dut}.
    The extracted netlist is used whenever it exists; the schematic is a development fallback."""
    if cell.pex_netlist.exists():
        path = cell.pex_netlist
        ports = subckt_ports(path, cell.name)
        missing = [p for p in DUT_PORTS if p not in ports]
        extra = [p for p in ports if p not in DUT_PORTS]
        if missing or extra:
            raise BenchNetlistError(f"{path}: .SUBCKT {cell.name} ports {ports}: "
                                    f"missing {missing}, unexpected {extra}")
        # drop a closing .end so the file can sit inside our deck
        body = re.sub(r"(?im)^\s*\.end\s*$", "", path.read_text())
        kind = "extracted"
    else:
        sub = cell.subckt()
        ports = list(sub.ports)
        if sorted(ports) != sorted(DUT_PORTS):
            raise BenchNetlistError(f"{cell.cdl_path}: .SUBCKT {cell.name} ports {ports} are not {DUT_PORTS}")
        body = cdl.to_ngspice(sub)
        path = cell.cdl_path
        kind = "schematic"
    by_name = " ".join(ports)  # each port is wired to the dut port of the same name
    wrapper = (f".SUBCKT dut {' '.join(DUT_PORTS)}\n"
               f"Xcell {by_name} {cell.name}\n"
               f".ENDS dut\n")
    return {"kind": kind, "path": str(path), "text": body + "\n" + wrapper}
