"""The one layer map: names as the kit spells them (Activ, GatPoly, Metal1 ...) -> (layer, datatype),
read from the kit's KLayout layer properties.  Every writer (layout, LEF, checks) asks here."""
import re
from functools import lru_cache

from .kit import Kit


@lru_cache(maxsize=None)
def _map(kit_name: str = "ihp-sg13g2") -> dict:
    path = Kit(kit_name).layer_props
    text = path.read_text()
    out = {}
    for props in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        n = re.search(r"<name>(.*?)</name>", props)
        s = re.search(r"<source>(\d+)/(\d+)", props)
        if n and s:
            out[n.group(1)] = (int(s.group(1)), int(s.group(2)))
    if "Activ.drawing" not in out:
        raise RuntimeError(f"{path}: no Activ.drawing layer found")
    return out


def layer(name: str, purpose: str = "drawing") -> tuple:
    """layer('Metal1', 'pin') -> (8, 2).  Purposes as in the kit: drawing, pin, text, boundary."""
    key = f"{name}.{purpose}"
    m = _map()
    if key not in m:
        raise KeyError(f"{Kit().layer_props}: no layer {key!r}")
    return m[key]
