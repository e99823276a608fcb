"""The cell registry refuses a manifest that lacks a field the views and benches read."""
import re

import pytest
import yaml

from ivrclk import CELLS_DIR
from ivrclk.cells import ManifestError, UnknownCell, cell, load_registry

REAL = yaml.safe_load((CELLS_DIR / "ivrclk_sccerg_1" / "manifest.yaml").read_text())

# What every manifest must carry (pins and layout by sub-field), and what a flop adds.
REQUIRED = ["name", "family", "kind", "function", "pins", "layout", "layout.route", "layout.script",
            "pins[0].name", "pins[0].direction", "pins[0].use", "pins[5].use"]
FLOP_REQUIRED = ["gated", "edge", "next_state"]


def _write(tmp_path, manifest, name="ivrclk_test_1", text=None):
    d = tmp_path / name
    d.mkdir()
    mf = d / "manifest.yaml"
    mf.write_text(yaml.safe_dump(manifest) if text is None else text)
    return mf


def _manifest(**changes):
    m = yaml.safe_load(yaml.safe_dump(REAL))       # a deep copy of the committed flop's manifest
    m.update({"name": "ivrclk_test_1", **changes})
    return m


def _parent(m, field):
    """The mapping that holds a dotted field ('layout.script', 'pins[0].use') and the field's key."""
    *path, key = re.findall(r"\w+", field)
    for p in path:
        m = m[int(p)] if p.isdigit() else m[p]
    return m, key


def test_committed_registry_loads():
    assert "ivrclk_sccerg_1" in load_registry(CELLS_DIR)


def test_complete_manifest_loads(tmp_path):
    _write(tmp_path, _manifest())
    assert list(load_registry(tmp_path)) == ["ivrclk_test_1"]


@pytest.mark.parametrize("field", REQUIRED + FLOP_REQUIRED)
def test_missing_field_is_refused(tmp_path, field):
    m = _manifest()
    parent, key = _parent(m, field)
    del parent[key]
    mf = _write(tmp_path, m)
    with pytest.raises(ManifestError, match=re.escape(f"{mf}: missing required field {field}")):
        load_registry(tmp_path)


@pytest.mark.parametrize("field", ["next_state", "layout.script", "pins[2].direction"])
def test_empty_field_is_missing(tmp_path, field):
    """`next_state:` with no value is no next state."""
    m = _manifest()
    parent, key = _parent(m, field)
    parent[key] = None
    mf = _write(tmp_path, m)
    with pytest.raises(ManifestError, match=re.escape(f"{mf}: missing required field {field}")):
        load_registry(tmp_path)


def test_flop_fields_not_required_of_other_kinds(tmp_path):
    m = _manifest(kind="delay")
    for f in FLOP_REQUIRED:
        del m[f]
    _write(tmp_path, m)
    assert load_registry(tmp_path)["ivrclk_test_1"].manifest["kind"] == "delay"


@pytest.mark.parametrize("text, problem", [("", "manifest is not a mapping"),
                                           ("- a list\n", "manifest is not a mapping")])
def test_not_a_mapping_is_refused(tmp_path, text, problem):
    mf = _write(tmp_path, None, text=text)
    with pytest.raises(ManifestError, match=re.escape(f"{mf}: {problem}")):
        load_registry(tmp_path)


@pytest.mark.parametrize("changes, problem", [({"pins": "CLK D Q"}, "pins is not a list"),
                                              ({"pins": ["CLK"]}, "pins[0] is not a mapping"),
                                              ({"layout": "layout.py"}, "layout is not a mapping")])
def test_wrong_shape_is_refused(tmp_path, changes, problem):
    mf = _write(tmp_path, _manifest(**changes))
    with pytest.raises(ManifestError, match=re.escape(f"{mf}: {problem}")):
        load_registry(tmp_path)


def test_unreadable_yaml_names_the_file(tmp_path):
    mf = _write(tmp_path, None, text="name: [unclosed\n")
    with pytest.raises(ManifestError, match=re.escape(str(mf))):
        load_registry(tmp_path)


def test_name_must_match_folder(tmp_path):
    mf = _write(tmp_path, _manifest(name="ivrclk_other_1"))
    with pytest.raises(ManifestError, match=re.escape(f"{mf}: name 'ivrclk_other_1' differs")):
        load_registry(tmp_path)


def test_unknown_cell_names_cell_and_folder():
    with pytest.raises(UnknownCell) as e:
        cell("ivrclk_nothere")
    assert "ivrclk_nothere" in str(e.value) and str(CELLS_DIR) in str(e.value)
