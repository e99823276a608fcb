"""Runs lclayout's own command line (lclayout.standalone.main) inside .venv-lclayout, with the
workarounds for lclayout 0.0.18's defects that shared/notes/lclayout.md lists.  Started only by
ivrclk/lclayout_run.py, with the same arguments as `lclayout`; imports nothing of ivrclk.

- tech.grid_ys is appended to on every routing attempt: restore it before each.
- its well taps fail (KeyError): skip them; the kit-style tie rows under the rails are ours to draw.
- it truncates a netlist length to whole nm (5e-07 / 1e-9 = 499.99 -> 499): hand it the rounded one.
- its spacing model sees a gate as a minimum-width poly wire on the gate's centre line, so beside a
  long gate (L = 0.5 um) it put another net's poly or poly-contact pad under Gat_b from the gate's
  side (DRC Gat.b).  Routing nodes and edges whose poly reaches within Gat_b of a gate are reserved
  for that gate's net (or for none, if near gates of two nets).
- its routing followed object hashes: a Transistor's hash includes None (threshold_voltage), its
  corner-avoiding router makes nodes (None, node), and before Python 3.12 hash(None) is the object's
  address: the same placement routed differently run to run.  The transistors are iterated by
  location here; the router's many sets of (None, node) need Python >= 3.12 (hash(None) constant),
  with PYTHONHASHSEED fixed by the driver.
"""
import os
import sys

if sys.version_info < (3, 12) or os.environ.get("PYTHONHASHSEED") in (None, "random"):
    sys.exit(f"lclayout_launch: needs Python >= 3.12 and a fixed PYTHONHASHSEED for a reproducible routing "
             f"(running {sys.version.split()[0]}, PYTHONHASHSEED={os.environ.get('PYTHONHASHSEED')}): `make setup`")

import klayout.db as db
from lclayout import standalone
from lclayout.data_types import Cell
from lclayout.graphrouter.hv_router import HVGraphRouter
from lclayout.layout import transistor as transistor_layout
from lclayout.layout.layers import l_poly, l_poly_contact
from lclayout.router import DefaultRouter

_route = DefaultRouter.route
_gates = []        # (net, Region) of each transistor's gate poly, as drawn for the routing under way
NO_NET = ("reserved", "near gates of two nets")    # a net name no signal has: its nodes serve none


def _route_on_pristine_grid(self, shapes, *args, **kwargs):
    pristine = self.tech.__dict__.setdefault("_grid_ys_pristine", list(self.tech.grid_ys))
    self.tech.grid_ys[:] = pristine
    _gates[:] = [(s.property("net"), db.Region(s.polygon)) for s in shapes[l_poly].each()
                 if s.property("net") is not None]
    _graph_route.tech = self.tech
    return _route(self, shapes, *args, **kwargs)


def _poly_box(node_a, node_b, tech):
    """The poly a routing node (node_b None) or a poly edge draws: wire or poly-contact pad."""
    (layer, (xa, ya)) = node_a
    xb, yb = node_b[1] if node_b is not None else (xa, ya)
    if layer == l_poly_contact:
        half = tech.via_size[l_poly_contact] // 2 + tech.minimum_enclosure[(l_poly, l_poly_contact)]
    else:
        half = tech.wire_width[l_poly] // 2
    return db.Box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def _gate_nets_near(box, tech):
    space = tech.min_spacing[(l_poly, l_poly)]
    probe = db.Region(box).sized(space - 1)
    return {net for net, gate in _gates if not (gate & probe).is_empty()}


def _route_clear_of_gates(self, graph, signals, reserved_nodes=None, node_conflict=None, **kwargs):
    tech = _graph_route.tech
    reserved = {net: set(nodes) for net, nodes in (reserved_nodes or {}).items()}
    owner = {}
    for net, nodes in reserved.items():
        for n in nodes:
            owner.setdefault(n, set()).add(net)

    def reserve(node, nets):
        if len(nets) != 1 or owner.get(node, nets) != nets:
            nets = {NO_NET}
        net, = nets
        reserved.setdefault(net, set()).add(node)
        owner[node] = nets

    for node in sorted((n for n in graph if isinstance(n[0], str) and n[0] in (l_poly, l_poly_contact)), key=repr):
        nets = _gate_nets_near(_poly_box(node, None, tech), tech)
        if nets:
            reserve(node, nets)
    for a, b in sorted(((a, b) for a, b in graph.edges if a[0] == l_poly and b[0] == l_poly), key=repr):
        nets = _gate_nets_near(_poly_box(a, b, tech), tech)
        if nets:
            for node in (a, b):
                reserve(node, nets | owner.get(node, set()))
    return _graph_route(self, graph, signals, reserved_nodes=reserved, node_conflict=node_conflict, **kwargs)


def _transistors_by_location(self):
    """(transistor, (x, y)) for every placed transistor, bottom row first, left to right."""
    rows = [self.lower, self.upper]
    return [(rows[y][x], (x, y)) for y in range(2) for x in range(self.width) if rows[y][x] is not None]


_transistor_init = transistor_layout.DefaultTransistorLayout.__init__


def _transistor_with_rounded_length(self, abstract_transistor, location, tech):
    # lclayout reads tech.gate_length before the netlist's length: set it to this device's, rounded
    tech.gate_length = int(round(abstract_transistor.channel_length / tech.db_unit))
    try:
        _transistor_init(self, abstract_transistor, location, tech)
    finally:
        del tech.gate_length


_graph_route = HVGraphRouter.route
DefaultRouter.route = _route_on_pristine_grid
HVGraphRouter.route = _route_clear_of_gates
Cell.get_transistor_locations = _transistors_by_location
transistor_layout.DefaultTransistorLayout.__init__ = _transistor_with_rounded_length
standalone.LcLayout._08_2_insert_well_taps = lambda self, vdd_net, gnd_net: None
standalone.LcLayout._08_03_connect_well_taps = lambda self, gnd_net, vdd_net: None

if __name__ == "__main__":
    sys.argv[0] = "lclayout"
    sys.exit(standalone.main())
