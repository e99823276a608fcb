"""Design-rule values read by rule name from the kit's rule table, as IHP's own decks do
(drc_rules['Act_a']): libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json of the kit
under PDK_ROOT, cached by the table's path (another PDK_ROOT, another table).

Every spacing, width, enclosure and extension of a cell's layout is one of these values or an expression
over them, read when a cell is built (ivrclk.layout.Derived, the cell scripts, ivrclk.lclayout_tech,
ivrclk.lclayout_frame), and ivrclk.rulecheck checks each built cell against them before its GDS is
written.  Typed elsewhere, and no rule values (README, "Layout route"): the row template of
sg13g2_stdcell measured on the kit's cells (ivrclk/layout.py), the devices' W and L (the hand CDL's),
and a cell script's floorplan (positions, and the slack it keeps over a rule)."""
import json
from functools import lru_cache

from .kit import Kit


@lru_cache(maxsize=None)
def _read(path) -> dict:
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as e:
        raise RuntimeError(f"{path}: cannot read drc_rules ({e})") from e


def _table(kit_name: str = "ihp-sg13g2") -> dict:
    return _read(Kit(kit_name).rule_table)


def table_path(kit_name: str = "ihp-sg13g2"):
    """The rule table the values come from (under the current PDK_ROOT)."""
    return Kit(kit_name).rule_table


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
