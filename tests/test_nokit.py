"""An unsupported or missing kit is refused as 'nokit', from the command line and from Python."""
import os
import subprocess
import sys

import pytest

from ivrclk import ROOT
from ivrclk.kit import Kit, NoKit


def _kit_cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "ivrclk.kit", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_nokit_and_fails():
    proc = _kit_cli("nokit")
    assert proc.returncode != 0
    assert (proc.stdout + proc.stderr).splitlines() == ["nokit: nokit"]


def test_kit_nokit_raises_nokit():
    with pytest.raises(NoKit, match="^nokit: nokit"):
        Kit("nokit")


def test_empty_pdk_root_is_nokit_naming_the_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NoKit, match="^nokit: ") as e:
        Kit()
    assert str(tmp_path) in str(e.value)


def test_cli_empty_pdk_root_is_nokit_naming_the_folder(tmp_path):
    proc = _kit_cli(env=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert proc.returncode != 0
    lines = (proc.stdout + proc.stderr).splitlines()
    assert len(lines) == 1 and lines[0].startswith("nokit: ") and str(tmp_path) in lines[0], lines


def test_unset_pdk_root_is_nokit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NoKit, match="^nokit: PDK_ROOT is not set"):
        Kit()


def test_known_kit_still_loads():
    """The control: the supported kit resolves (so the refusals above are about the name and folder)."""
    assert Kit().name == "ihp-sg13g2"
    assert _kit_cli().returncode == 0
