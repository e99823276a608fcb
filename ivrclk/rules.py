"""Design-rule values read by rule name from the kit's rule table, as IHP's own decks do
(drc_rules['Act_a']).  No rule value is typed anywhere else in ivrclk."""
import json
from functools import lru_cache

from .kit import Kit


@lru_cache(maxsize=None)
def _table(kit_name: str = "ihp-sg13g2") -> dict:
    path = Kit(kit_name).rule_table
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as e:
        raise RuntimeError(f"{path}: cannot read drc_rules ({e})") from e


def rule(name: str, kit_name: str = "ihp-sg13g2") -> float:
    """A rule value in micrometres (or its own unit for ratios/counts)."""
    t = _table(kit_name)
    if name not in t:
        raise KeyError(f"{Kit(kit_name).rule_table}: no rule named {name!r}")
    return float(t[name])


class Rules:
    """Attribute and item access: R['Act_a'] or R.Act_a."""

    def __getitem__(self, name):
        return rule(name)

    def __getattr__(self, name):
        if name.startswith("_"):
            raise AttributeError(name)
        return rule(name)


R = Rules()
