"""The cost benchmark reads every characterization record and prints core-seconds per cell, corner
and stage; a record without a CPU figure (a recorded failure) is not a cost."""
import json

from ivrclk import bench_cost


def _write(root, cell, corner, rec):
    p = root / cell / f"{corner}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(rec))


def test_report_sums_corners_and_lists_stages(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_cost, "CHAR", tmp_path)
    _write(tmp_path, "cellA", "tt", {"cpu_s": 100.4, "runs": 10, "cpu_by_stage": {"constraints": 70.2, "leakage": 30.2}})
    _write(tmp_path, "cellA", "ss", {"cpu_s": 200.0, "runs": 12})
    _write(tmp_path, "cellA", "ff", {"failure": "no capture", "runs": 3})
    text = bench_cost.report(bench_cost.records())
    assert "cellA: 300 core-s, 22 runs over 2 corners" in text
    assert "tt: 100 core-s, 10 runs (constraints 70, leakage 30)" in text
    assert "ss: 200 core-s, 12 runs" in text and "ff:" not in text


def test_only_the_named_cells_count(tmp_path, monkeypatch):
    """A test's copy characterized under another name (ivrclk_sccerg_1_failfast) is no cell's cost."""
    monkeypatch.setattr(bench_cost, "CHAR", tmp_path)
    _write(tmp_path, "cellA", "tt", {"cpu_s": 100.0, "runs": 10})
    _write(tmp_path, "cellA_failfast", "tt", {"cpu_s": 24.0, "runs": 7})
    assert set(bench_cost.records(["cellA"])) == {"cellA"}
    assert set(bench_cost.records()) == {"cellA", "cellA_failfast"}


def test_no_records_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_cost, "CHAR", tmp_path)
    assert "no records" in bench_cost.report(bench_cost.records())


def test_committed_summary_keeps_whole_core_seconds_and_runs():
    recs = {"cellA": {"tt": {"cpu_s": 100.4, "runs": 10, "cpu_by_stage": {"constraints": 70.2}}}}
    assert bench_cost.summary(recs) == {"cellA": {"tt": {"core_s": 100, "runs": 10}}}
