"""Run ngspice the way this machine needs: the kit's .spiceinit beside the deck plus
'set num_threads=1', PDK=ihp-sg13g2, one run folder per worker.  Results come back from .meas lines."""
import re
import subprocess
from pathlib import Path

from .kit import Kit
from .spec import corner as spec_corner


class SpiceError(RuntimeError):
    pass


def prepare_dir(run_dir: Path, kit: Kit = None) -> Path:
    kit = kit or Kit()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    init = kit.spiceinit.read_text()
    (run_dir / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return run_dir


def corner_header(corner: str, kit: Kit = None) -> str:
    """Model library, temperature and supply value for one spec corner."""
    kit = kit or Kit()
    c = spec_corner(corner)
    return (f".lib {kit.mos_lib} {c['model']}\n"
            f".temp {c['temp_c']}\n"
            f".param vsupply={c['vdd']}\n")


_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)", re.M)


def run(deck: str, run_dir: Path, name: str = "deck", timeout_runs: int = 1) -> dict:
    """Write deck to run_dir/name.sp, run ngspice -b there, return {meas name: value}.
    A measurement that failed is absent from the dict; a failed run raises SpiceError naming the deck."""
    run_dir = prepare_dir(run_dir)
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    kit = Kit()
    r = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, env=kit.env(),
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    (run_dir / f"{name}.out").write_text(out)
    # a failed .meas prints "Error: measure ..." but is no failed run: it is only absent from the result
    if r.returncode != 0 or re.search(r"^Error(?!: measure)|fatal|Unknown model type|could not find", out, re.M | re.I):
        tail = "\n".join(out.strip().splitlines()[-8:])
        raise SpiceError(f"{path}: ngspice failed (exit {r.returncode}):\n{tail}")
    res = {}
    for k, v in _MEAS.findall(out):
        try:
            res[k.lower()] = float(v)
        except ValueError:
            pass
    return res


def load_wrdata(path: Path, names):
    """Read an ngspice wrdata file (time, value pairs per vector) into {name: array}, plus 'time'."""
    import numpy as np
    try:
        a = np.loadtxt(path, ndmin=2)
    except OSError as e:
        raise SpiceError(f"{path}: cannot read ({e})") from e
    out = {"time": a[:, 0]}
    for i, n in enumerate(names):
        out[n] = a[:, 2 * i + 1]
    return out
