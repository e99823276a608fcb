"""Run ngspice the way this machine needs: the kit's .spiceinit beside the deck plus
'set num_threads=1', PDK=ihp-sg13g2, one run folder per worker.  Results come back from .meas lines.

Every ngspice run of the project goes through run(), which first takes one of job_limit() slots
(lock files under build/run/ngspice_slots/): the ngspice processes of all processes of one build or
test session (xdist workers, their Runner pools) never exceed make's JOBS."""
import fcntl
import os
import re
import subprocess
import time
from contextlib import contextmanager
from pathlib import Path

from . import BUILD
from .kit import Kit
from .spec import corner as spec_corner

SLOT_DIR = BUILD / "run" / "ngspice_slots"
SLOT_POLL_S = 0.02
_job_limit = None
_held = set()       # lock files this process holds


def set_job_limit(n):
    """How many ngspice processes may run at once (make's JOBS, given as --jobs); None: the CPUs
    this process may use.  Forked children inherit it."""
    global _job_limit
    if n is not None and n < 1:
        raise ValueError(f"the ngspice job limit must be at least 1, not {n}")
    _job_limit = n


def job_limit() -> int:
    return _job_limit or len(os.sched_getaffinity(0))


def _lock(path: Path, wait: bool = True):
    """path opened and flock'ed (machine-wide, dropped by the kernel if this process dies), or None
    when another holds it and wait is False."""
    f = open(path, "a")
    try:
        fcntl.flock(f, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
    except BlockingIOError:
        f.close()
        return None
    _held.add(f)
    return f


def _unlock(f):
    _held.discard(f)
    fcntl.flock(f, fcntl.LOCK_UN)      # explicit: a forked child's copy of the descriptor must not keep it
    f.close()


def _close_inherited_locks():
    # a child forked while another thread held a lock gets a copy of that descriptor; closing the copy
    # leaves the lock with the parent (no unlock here), so the child never holds it past the parent
    for f in list(_held):
        f.close()
    _held.clear()


os.register_at_fork(after_in_child=_close_inherited_locks)


@contextmanager
def exclusive(path: Path):
    """One process at a time (machine-wide) runs the body."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    f = _lock(path)
    try:
        yield
    finally:
        _unlock(f)


def held_slots(slot_dir: Path = None, limit: int = None) -> int:
    """How many of the slots are held right now (by any process)."""
    slot_dir, limit = Path(slot_dir or SLOT_DIR), limit or job_limit()
    slot_dir.mkdir(parents=True, exist_ok=True)
    free = [f for f in (_lock(slot_dir / f"slot{i}", wait=False) for i in range(limit)) if f]
    for f in free:
        _unlock(f)
    return limit - len(free)


def try_slot(slot_dir: Path = None, limit: int = None):
    """A held slot (pass it to release_slot), or None when all `limit` slots are held."""
    slot_dir, limit = Path(slot_dir or SLOT_DIR), limit or job_limit()
    slot_dir.mkdir(parents=True, exist_ok=True)
    for i in range(limit):
        f = _lock(slot_dir / f"slot{i}", wait=False)
        if f:
            return f
    return None


release_slot = _unlock


@contextmanager
def job_slot(slot_dir: Path = None, limit: int = None):
    """Hold one of `limit` slots while the body runs.  Waiters queue on a gate lock, and only its
    holder polls the slots, so a process that just released a slot cannot win it back ahead of them."""
    slot_dir = Path(slot_dir or SLOT_DIR)
    slot_dir.mkdir(parents=True, exist_ok=True)
    with exclusive(slot_dir / "gate"):
        while (slot := try_slot(slot_dir, limit)) is None:
            time.sleep(SLOT_POLL_S)
    try:
        yield
    finally:
        release_slot(slot)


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
    with job_slot():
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
