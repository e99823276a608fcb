"""An unsupported kit is refused by name, from the command line and from Python."""
import subprocess
import sys

import pytest

from ivrclk import ROOT
from ivrclk.kit import Kit, NoKit


def test_cli_prints_nokit_and_fails():
    proc = subprocess.run([sys.executable, "-m", "ivrclk.kit", "foo"], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    assert "nokit: foo" in proc.stdout


def test_kit_foo_raises_nokit():
    with pytest.raises(NoKit, match="^nokit: foo"):
        Kit("foo")


def test_known_kit_still_loads():
    """The control: the supported kit resolves (so the refusal above is about the name)."""
    assert Kit().name == "ihp-sg13g2"
