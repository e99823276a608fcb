"""Circuit faults built into a copy of a cell's extracted netlist, as if the layout and the hand CDL
both carried them.  Each fault names the gate that must catch it: the gates check properties of
the product (a trip point, zero crossings, limits, retention), so a fault fails them on its own,
with no undamaged copy to compare against.

The canonical extracted netlist (ivrclk.pex) names devices X + their CDL name (XMNS2) and nets as
the CDL does, so a fault is written against the manifest's roles:

  clock_nor: {output: CKB, input: CLK}           the sine's NOR (pull-down strong)
  conditional_capture: {device: MNS2, gate: QB}   the capture device and the state net gating it
  en_clamps: [MNCS, MNCR, MNDC]                   stack nodes held by EN while gated
  data_nor: {enable_pullup: MPDE, data_pullup: MPD, clamp: MNDC}
                                                  the gated data NOR's pull-up stack (EN on top) and
                                                  the clamp of its series node
  keeper: [MPXK]                                  the weak keeper of a dynamic node
  weak_feedback: [MPFB, MNFB]                     the storage loop's weak feedback inverter

  python -m ivrclk.faults ivrclk_sccerg_1 keeper_cut out.pex.spice
"""
import sys
from pathlib import Path

from . import pex
from .cdl import NetlistError
from .files import write_text


class FaultError(RuntimeError):
    """A fault that cannot be built into this cell (a role missing from its manifest, a device
    not in the netlist); names the manifest or netlist."""


# fault -> the gate that owns it
FAULTS = {
    "nor_pullup_strong": "nor_trip",
    "nor_pulldown_weak": "limits",
    "capture_gate_tied_off": "conditional_capture",
    "en_clk_swapped": "function and gating",
    "en_clamp_removed": "gating",
    "weak_feedback_cut": "retention",
    "keeper_cut": "retention",
    # the data NOR as it was before issue 7: D on top of the pull-up, no clamp on the series node
    "data_nor_d_on_top": "gating",
}


def _role(cell, key):
    role = cell.manifest.get(key)
    if not role:
        raise FaultError(f"{cell.dir}/manifest.yaml: no {key} role for this fault")
    return role


def _device(net: pex.PexNetlist, cdl_name: str) -> pex.Element:
    name = "XM" + cdl_name[1:] if cdl_name.upper().startswith("M") else cdl_name
    for e in net.devices:
        if e.name.upper() == name.upper():
            return e
    raise FaultError(f"{net.source}: no device {name} (CDL {cdl_name})")


def _params(e: pex.Element) -> dict:
    return dict(p.split("=", 1) for p in e.value.split() if "=" in p)


def _set_params(e: pex.Element, **scale):
    """Multiply the device's w/l (metres) by the given factors; as/ad/ps/pd are left as drawn."""
    p = _params(e)
    for k, f in scale.items():
        p[k] = f"{float(p[k]) * f:.6g}"
    e.value = " ".join(f"{k}={v}" for k, v in p.items())


def nor_devices(cell, net: pex.PexNetlist):
    """(pull-down NMOS, pull-up PMOS) of the clock NOR: the NMOS gated by its input with a
    channel end on its output; the PMOS gated by its input or with a channel end on its output."""
    nor = _role(cell, "clock_nor")
    down = [e for e in net.devices if "nmos" in e.model and pex.net_of(e.nodes[1]) == nor["input"]
            and nor["output"] in (pex.net_of(e.nodes[0]), pex.net_of(e.nodes[2]))]
    up = [e for e in net.devices if "pmos" in e.model and (pex.net_of(e.nodes[1]) == nor["input"]
          or nor["output"] in (pex.net_of(e.nodes[0]), pex.net_of(e.nodes[2])))]
    if not down or not up:
        raise FaultError(f"{net.source}: no clock NOR {nor['output']} = NOR({nor['input']}, ...) found")
    return down, up


def _remove(net: pex.PexNetlist, names):
    doomed = {id(_device(net, n)) for n in names}
    net.elements = [e for e in net.elements if id(e) not in doomed]


def swap_nets(net: pex.PexNetlist, a: str, b: str):
    """Exchange nets a and b inside the cell (every node of one becomes the other's); the ports keep
    their names, so the bench drives a where b was wired."""
    present = {pex.net_of(n) for n in net.nodes()}
    missing = [x for x in (a, b) if x not in present]
    if missing:
        raise FaultError(f"{net.source}: no net {', '.join(missing)} to swap")

    def swap(n):
        base, rest = pex.net_of(n), n[len(pex.net_of(n)):]
        return {a: b, b: a}.get(base, base) + rest
    for e in net.elements:
        e.nodes = [swap(n) for n in e.nodes]


def build(cell, fault: str, netlist: pex.PexNetlist) -> pex.PexNetlist:
    """The netlist with the fault built in (the argument is changed and returned)."""
    if fault == "nor_pullup_strong":
        # an ordinary, pull-up-strong NOR: the pull-up at minimum length and twice the width
        for e in nor_devices(cell, netlist)[1]:
            p = _params(e)
            _set_params(e, w=2.0, l=0.13e-6 / float(p["l"]))
    elif fault == "nor_pulldown_weak":
        for e in nor_devices(cell, netlist)[0]:
            _set_params(e, l=2.0)
    elif fault == "capture_gate_tied_off":
        cc = _role(cell, "conditional_capture")
        e = _device(netlist, cc["device"])
        if pex.net_of(e.nodes[1]) != cc["gate"]:
            raise FaultError(f"{netlist.source}: {e.name}'s gate is not on {cc['gate']}")
        on = "VDD" if "nmos" in e.model else "VSS"      # always on: capture no longer conditional
        e.nodes = [e.nodes[0], on, *e.nodes[2:]]
    elif fault == "en_clk_swapped":
        swap_nets(netlist, "EN", "CLK")
    elif fault == "en_clamp_removed":
        _remove(netlist, _role(cell, "en_clamps"))
    elif fault == "weak_feedback_cut":
        _remove(netlist, _role(cell, "weak_feedback"))
    elif fault == "keeper_cut":
        _remove(netlist, _role(cell, "keeper"))
    elif fault == "data_nor_d_on_top":
        role = _role(cell, "data_nor")
        top, below = _device(netlist, role["enable_pullup"]), _device(netlist, role["data_pullup"])
        top.nodes[1], below.nodes[1] = below.nodes[1], top.nodes[1]     # their gates trade places
        _remove(netlist, [role["clamp"]])
    else:
        raise FaultError(f"no fault {fault!r}; known: {', '.join(FAULTS)}")
    return netlist


def write(cell, fault: str, out: Path, netlist: Path = None) -> Path:
    """A copy of the cell's extracted netlist (or `netlist`) with the fault built in, at out."""
    src = Path(netlist or cell.pex_netlist)
    net = build(cell, fault, pex.parse(src))
    net.header = [f"* {cell.name} with the circuit fault {fault} built in (ivrclk.faults), "
                  f"for the {FAULTS[fault]} gate", f"* from {src.name}"] + net.header
    return write_text(out, net.text())


def main(argv=None) -> int:
    from .cells import cell as registry_cell
    from .cli import ArgumentParser
    ap = ArgumentParser(prog="python -m ivrclk.faults", description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("fault", choices=sorted(FAULTS))
    ap.add_argument("out", type=Path)
    a = ap.parse_args(argv)
    c = registry_cell(a.cell)
    try:
        print(write(c, a.fault, a.out))
    except (FaultError, NetlistError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from . import cli
    sys.exit(cli.run(main))
