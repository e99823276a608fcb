"""Bad input on the command line ends in one line naming the cause and a non-zero exit, never a
traceback: every `python -m ivrclk.<module>` with a main(), and ivrclk.cli.run itself."""
import ast
import os
import subprocess
import sys

import pytest

from ivrclk import ROOT, cli
from ivrclk.cells import ManifestError, UnknownCell, cell
from ivrclk.kit import Kit

BAD = "ivrclk_nothere"


def _commands():
    """Every ivrclk module with a top-level main(), found in the source (not listed by hand)."""
    return [p.stem for p in sorted((ROOT / "ivrclk").glob("*.py"))
            if any(isinstance(n, ast.FunctionDef) and n.name == "main" for n in ast.parse(p.read_text()).body)]


COMMANDS = _commands()


def _bad_args(module, tmp_path):
    """Arguments naming the unknown cell in the form the module's command line takes it.  Commands
    that take no cell (block, compare_kit, ...) must refuse it, not run their flow on it."""
    if module == "liberty":
        return ["--cell", BAD]
    if module == "faults":                 # cell, fault, output netlist
        return [BAD, "keeper_cut", str(tmp_path / "out.spice")]
    if module == "lclayout_tech":          # its one argument is the output path: put it under a file
        (tmp_path / BAD).write_text("")
        return [str(tmp_path / BAD / "tech.py")]
    return [BAD]


def _run(module, args, env=None):
    return subprocess.run([sys.executable, "-m", f"ivrclk.{module}", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def _one_line(proc) -> str:
    out = proc.stdout + proc.stderr
    assert "Traceback" not in out, out
    assert proc.returncode != 0, out
    lines = out.splitlines()
    assert len(lines) == 1, out
    return lines[0]


def test_commands_found():
    assert {"kit", "layout", "block"} <= set(COMMANDS)


@pytest.mark.parametrize("module", COMMANDS)
def test_unknown_cell_one_line(module, tmp_path):
    line = _one_line(_run(module, _bad_args(module, tmp_path)))
    assert BAD in line


@pytest.mark.parametrize("module", COMMANDS)
def test_kitless_pdk_root_one_line(module, tmp_path):
    """PDK_ROOT at a folder without the kit, with the unknown cell (so no command does real work)."""
    (tmp_path / "pdk").mkdir()
    _one_line(_run(module, _bad_args(module, tmp_path), dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))))


def test_kit_read_on_import_is_one_nokit_line(tmp_path):
    """ivrclk.layout reads the kit's rules as it is imported, before main: still one 'nokit' line."""
    line = _one_line(_run("layout", ["ivrclk_sccerg_1"], dict(os.environ, PDK_ROOT=str(tmp_path))))
    assert line.startswith("nokit: ") and str(tmp_path) in line


def test_missing_input_file_one_line(tmp_path):
    line = _one_line(_run("lclayout_run", [BAD, "--cdl", str(tmp_path / "missing.cdl")]))
    assert "missing.cdl" in line


# --- ivrclk.cli.run in the same process -----------------------------------------------------------

def _main(error):
    def main():
        raise error
    return main


def test_run_unknown_cell_is_bad_input(capsys):
    def main():
        cell(BAD)
    assert cli.run(main) == 2
    err = capsys.readouterr().err
    assert err.startswith("error: ") and BAD in err and str(ROOT / "cells") in err and err.count("\n") == 1


def test_run_missing_file(tmp_path, capsys):
    def main():
        (tmp_path / "missing.txt").read_text()
    assert cli.run(main) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: ") and "missing.txt" in err and err.count("\n") == 1


def test_run_nokit_names_the_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.run(Kit) == 1
    err = capsys.readouterr().err
    assert err.startswith("nokit: ") and str(tmp_path) in err and err.count("\n") == 1


def test_run_project_error_on_one_line(capsys):
    assert cli.run(_main(ManifestError("cells/x/manifest.yaml: bad\n  at line 3"))) == 1
    assert capsys.readouterr().err == "error: cells/x/manifest.yaml: bad | at line 3\n"


def test_run_returns_main_status():
    assert cli.run(lambda: 3) == 3
    assert cli.run(lambda: None) == 0


@pytest.mark.parametrize("bug", [ZeroDivisionError("a bug"), KeyError("not the registry's"), TypeError("x")],
                         ids=lambda e: type(e).__name__)
def test_run_keeps_a_bug_traceback(bug):
    with pytest.raises(type(bug)):
        cli.run(_main(bug))


def test_usage_error_on_one_line(capsys):
    ap = cli.ArgumentParser(prog="python -m ivrclk.x")
    with pytest.raises(SystemExit) as e:
        ap.parse_args(["--nope"])
    assert e.value.code == 2
    assert capsys.readouterr().err == "error: unrecognized arguments: --nope (see python -m ivrclk.x -h)\n"


def test_unknown_cell_is_a_key_error():
    """Callers that caught the registry's KeyError still do."""
    with pytest.raises(KeyError):
        cell(BAD)
    assert issubclass(UnknownCell, KeyError)


# --- pytest options (pyproject.toml) ------------------------------------------------------------

EMPTY_PARAMETRIZE = '''
import pytest

@pytest.mark.parametrize("x", [])
def test_nothing(x):
    pass
'''


def _pytest(tmp_path, ini):
    (tmp_path / "test_empty.py").write_text(EMPTY_PARAMETRIZE)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-c", str(ini),
                           "--rootdir", str(tmp_path), str(tmp_path / "test_empty.py")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)


def test_empty_parameter_set_fails_at_collection(tmp_path):
    proc = _pytest(tmp_path, ROOT / "pyproject.toml")
    assert proc.returncode != 0, proc.stdout
    assert "Empty parameter set" in proc.stdout


def test_empty_parameter_set_control(tmp_path):
    """Without the project's option pytest only skips it: the failure above is the option's."""
    (tmp_path / "pytest.ini").write_text("[pytest]\n")
    proc = _pytest(tmp_path, tmp_path / "pytest.ini")
    assert proc.returncode == 0, proc.stdout
    assert "1 skipped" in proc.stdout
