"""A broken cell fails fast, with one clear reason (issue 5, item 3).

1. ngspice processes never exceed the job limit (make's JOBS, given to pytest as --jobs) across
   every process of a session: each ivrclk.spice.run holds one of the limit's slots (lock files).
   Checked with six short real ngspice runs from three processes against two slots of a test's own,
   counted by the slots and by watching the processes; while the test's ngspice runs, it holds as
   many of the session's slots, so the session's own limit holds too.
2. A failed characterization is recorded in build/char/ like a success and raised again from its
   record, without ngspice; inside it, the first failing measurement stops the rest.  Checked on a
   copy of the extracted netlist whose output pull-up drain is moved to a floating node, through
   liberty.characterize_cell with a bench of seven runs instead of a corner's ~435.
About 20 short ngspice runs, 15 s.
"""
import multiprocessing
import os
import re
import shutil
import threading
import time
from contextlib import ExitStack
from dataclasses import replace
from pathlib import Path

import pytest

from ivrclk import BUILD, char, liberty, spice
from ivrclk.cells import flops

RUN = BUILD / "run" / "spice_limits"
FORK = multiprocessing.get_context("fork")

# a deck that keeps one ngspice process alive for a while at no CPU cost
HOLDING_DECK = """* slot test
V1 a 0 1
R1 a 0 1k
.control
op
shell sleep 0.4
.endc
.end
"""


def _comm(pid) -> str:
    return Path("/proc", str(pid), "comm").read_text().strip()


def ngspice_processes_under(folder: Path) -> int:
    """ngspice processes whose working folder lies under `folder`.  A child of an ngspice process is
    not counted: it is ngspice's own fork for the deck's `shell` line, between fork and exec (seen
    once under load: 3 counted against 2 slots)."""
    n = 0
    for pid in filter(str.isdigit, os.listdir("/proc")):
        try:
            if _comm(pid) != "ngspice" or not Path(os.readlink(f"/proc/{pid}/cwd")).is_relative_to(folder):
                continue
            ppid = Path("/proc", pid, "stat").read_text().rsplit(")", 1)[1].split()[1]
            if _comm(ppid) == "ngspice":
                continue
            n += 1
        except OSError:
            continue
    return n


def _runs_in_a_process(slot_dir, limit, run_dir, count):
    spice.SLOT_DIR = Path(slot_dir)
    spice.set_job_limit(limit)
    for k in range(count):
        spice.run(HOLDING_DECK, Path(run_dir) / f"p{os.getpid()}_{k}", "hold")


def test_concurrent_ngspice_runs_never_exceed_the_limit():
    limit = min(2, spice.job_limit())
    slot_dir, run_dir = RUN / "slots", RUN / "concurrency"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    with ExitStack() as session_share:     # as many of the session's slots as our ngspice runs may take
        for _ in range(limit):
            session_share.enter_context(spice.job_slot())
        procs = [FORK.Process(target=_runs_in_a_process, args=(slot_dir, limit, run_dir, 2)) for _ in range(3)]
        for p in procs:
            p.start()
        by_slots = by_processes = 0
        while any(p.is_alive() for p in procs):
            by_slots = max(by_slots, spice.held_slots(slot_dir, limit))
            by_processes = max(by_processes, ngspice_processes_under(run_dir))
            time.sleep(0.005)
        for p in procs:
            p.join()
    assert [p.exitcode for p in procs] == [0, 0, 0]
    assert len(list(run_dir.glob("*/hold.out"))) == 6
    assert by_slots == limit, f"slots held at once: {by_slots}, limit {limit}"
    assert by_processes == limit, f"ngspice processes at once: {by_processes}, limit {limit}"


def test_one_past_the_limit_is_impossible():
    limit, slot_dir = 2, RUN / "slots_past"
    held = [spice.try_slot(slot_dir, limit) for _ in range(limit)]
    try:
        assert all(held) and spice.held_slots(slot_dir, limit) == limit
        assert spice.try_slot(slot_dir, limit) is None, "a holder past the limit"
    finally:
        spice.release_slot(held.pop())
    again = spice.try_slot(slot_dir, limit)        # one released: one can take it, and only one
    assert again and spice.try_slot(slot_dir, limit) is None
    for s in (again, *held):
        spice.release_slot(s)
    assert spice.held_slots(slot_dir, limit) == 0


def _hold_a_slot_until_killed(slot_dir, taken):
    spice.try_slot(Path(slot_dir), 2)
    taken.set()
    threading.Event().wait()


def test_a_slot_is_released_on_error_and_when_its_holder_dies(monkeypatch):
    slot_dir = RUN / "slots_release"
    monkeypatch.setattr(spice, "SLOT_DIR", slot_dir)
    monkeypatch.setattr(spice, "_job_limit", 2)
    with pytest.raises(spice.SpiceError, match="bad.sp"):
        spice.run("* no such model\nX1 a 0 no_such_subckt\n.op\n.end\n", RUN / "release", "bad")
    with pytest.raises(ZeroDivisionError):
        with spice.job_slot():
            1 / 0
    assert spice.held_slots(slot_dir, 2) == 0
    taken = FORK.Event()
    p = FORK.Process(target=_hold_a_slot_until_killed, args=(slot_dir, taken))
    p.start()
    assert taken.wait(60)
    assert spice.held_slots(slot_dir, 2) == 1
    p.kill()
    p.join()
    assert spice.held_slots(slot_dir, 2) == 0


def test_the_job_limit_is_the_jobs_option(pytestconfig):
    assert spice.job_limit() == (pytestconfig.getoption("jobs") or len(os.sched_getaffinity(0)))
    assert char.default_workers() == spice.job_limit()


# --- a failed characterization is recorded and not re-run -------------------------------------------
CELL = flops()[0]
TEST_CELL = replace(CELL, name=f"{CELL.name}_failfast")     # its records: build/char/<this name>/


def netlist_copies():
    """(broken, fixed) copies of the extracted netlist under build/run/, renamed to TEST_CELL.  Broken:
    the drain of Q's pull-up moved to a new floating node (found by connectivity: kpex numbers devices
    in no fixed order)."""
    text = CELL.pex_netlist.read_text().replace(CELL.name, TEST_CELL.name)
    good = char.load_netlist(CELL.pex_netlist, CELL.name)
    [pull_up] = [m for m in good.mos() if "pmos" in m[5] and char._base(m[1]) == "Q"]
    line = re.compile(rf"^({re.escape(pull_up[0])} ){re.escape(pull_up[1])} ", re.M)
    broken_text, hits = line.subn(r"\1broken_floating_drain ", text)
    assert hits == 1
    RUN.mkdir(parents=True, exist_ok=True)
    out = []
    for tag, t in (("broken", broken_text), ("fixed", text)):
        p = RUN / f"{TEST_CELL.name}_{tag}.pex.spice"
        p.write_text(t)
        out.append(char.load_netlist(p, TEST_CELL.name))
    return out


def small_bench(net, corner, runner):
    """Seven runs instead of a corner's ~435: Q rising (fails once Q's pull-up is broken) beside a
    chain of six runs with Q held low (they pass either way), which must stop at that failure."""
    fb = char.FlopBench(net, corner, runner, steer=True)
    held_low = (lambda: fb.steady(0, 0), lambda: fb.steady(1, 0), lambda: fb.pulse_energy("D", 0, 0),
                lambda: fb.pulse_energy("D", 1, 0), lambda: fb.pin_cap("D"), lambda: fb.pin_cap("EN"))
    clkq, held = char.parallel([lambda: fb.clk_to_q(0.005, "rise"), lambda: [f() for f in held_low]])
    return {"clkq": clkq, "held_low": held}


def _characterize_elsewhere(net, result):
    try:
        liberty.characterize_cell(TEST_CELL, ["tt"], netlist=net, workers=1)
        result.put("no error")
    except Exception as e:
        result.put(f"{type(e).__name__}: {e}")


def test_a_failed_characterization_fails_once_from_its_record(monkeypatch):
    log = RUN / "ngspice_runs.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("")
    real_run = spice.run

    def counted_run(deck, run_dir, name="deck", **kw):   # counted in Runner's forked workers too
        with open(log, "a") as f:
            f.write(f"{name}\n")
        return real_run(deck, run_dir, name, **kw)

    def runs():
        return len(log.read_text().splitlines())
    monkeypatch.setattr(spice, "run", counted_run)
    monkeypatch.setattr(char, "characterize", small_bench)
    shutil.rmtree(BUILD / "char" / TEST_CELL.name, ignore_errors=True)
    broken, fixed = netlist_copies()
    record = char.char_json_path(TEST_CELL.name, "tt")

    # first call: the reason, once; the chain of runs beside it stopped
    with pytest.raises(char.CharError, match="Q did not switch") as first:
        liberty.characterize_cell(TEST_CELL, ["tt"], netlist=broken, workers=1)
    assert not isinstance(first.value, liberty.RecordedFailure)
    assert "not run" not in str(first.value), "the reason is the failure, not the stop that followed it"
    # one worker runs the decks in the order they came: Q rising first or second, then at most the one
    # run already handed to the worker; the chain's further runs are refused (all seven without a stop)
    cost = runs()
    assert 1 <= cost <= 3, f"{cost} ngspice runs: the runs beside the failed one did not stop"
    assert "Q did not switch" in liberty.read_record(record, liberty.input_hash(broken))["failure"]

    # again, in this process and in another: at once from the record, no ngspice
    with pytest.raises(liberty.RecordedFailure, match="Q did not switch") as again:
        liberty.characterize_cell(TEST_CELL, ["tt"], netlist=broken, workers=1)
    assert char.relpath(record) in str(again.value)
    result = FORK.Queue()
    p = FORK.Process(target=_characterize_elsewhere, args=(broken, result))
    p.start()
    elsewhere = result.get(timeout=600)
    p.join()
    assert elsewhere.startswith("RecordedFailure") and "Q did not switch" in elsewhere, elsewhere
    assert runs() == cost, "a recorded failure ran ngspice again"

    # the input fixed: characterized again, its figures recorded and then reused
    figs = liberty.characterize_cell(TEST_CELL, ["tt"], netlist=fixed, workers=1)
    assert figs["tt"]["runs"] == 7 and runs() == cost + 7
    assert figs["tt"]["clkq"]["clkq"] > 0
    assert liberty.characterize_cell(TEST_CELL, ["tt"], netlist=fixed, workers=1)["tt"]["inputs"] == \
        liberty.input_hash(fixed)
    assert runs() == cost + 7


# --- the test fixtures' memo --------------------------------------------------------------------------
def test_remembered_raises_a_failure_once_then_quotes_it(remembered):
    calls = []

    def broken(name):
        calls.append(name)
        raise char.CharError(f"{name}: Q did not switch")
    get = remembered(broken)
    with pytest.raises(char.CharError, match="Q did not switch"):
        get("a")
    for _ in range(3):
        with pytest.raises(pytest.fail.Exception, match="(?s)Q did not switch.*not computed again"):
            get("a")
    assert calls == ["a"]
