"""Runs lclayout's own command line (lclayout.standalone.main) inside .venv-lclayout, with the
workarounds for lclayout 0.0.18's defects that shared/notes/lclayout.md lists.  Started only by
ivrclk/lclayout_run.py, with the same arguments as `lclayout`; imports nothing of ivrclk.

- tech.grid_ys is appended to on every routing attempt: restore it before each.
- its well taps fail (KeyError): skip them; the kit-style tie rows under the rails are ours to draw.
"""
import sys

from lclayout import standalone
from lclayout.router import DefaultRouter

_route = DefaultRouter.route


def _route_on_pristine_grid(self, *args, **kwargs):
    pristine = self.tech.__dict__.setdefault("_grid_ys_pristine", list(self.tech.grid_ys))
    self.tech.grid_ys[:] = pristine
    return _route(self, *args, **kwargs)


DefaultRouter.route = _route_on_pristine_grid
standalone.LcLayout._08_2_insert_well_taps = lambda self, vdd_net, gnd_net: None
standalone.LcLayout._08_03_connect_well_taps = lambda self, gnd_net, vdd_net: None

if __name__ == "__main__":
    sys.argv[0] = "lclayout"
    sys.exit(standalone.main())
