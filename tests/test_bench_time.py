import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench_time"
spec = importlib.util.spec_from_file_location("bench_time", ROOT / "studies" / "bench_time.py")
bench_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_time)


def test_figures_are_read_from_a_run_log():
    found = bench_time.figures(CASES / "run_log.txt")
    assert found == {"time_points": 720.0, "out_before_start": 2.742484e-03, "vos_mv": 2.2675}


def test_a_garbled_figure_fails():
    with pytest.raises(SystemExit, match="unread figure"):
        bench_time.figures(CASES / "garbled_log.txt")


def test_a_log_without_figures_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 720\n")
    with pytest.raises(SystemExit, match="no figure"):
        bench_time.figures(log)


def test_a_missing_log_fails():
    with pytest.raises(FileNotFoundError):
        bench_time.figures(CASES / "missing_log.txt")


def test_each_bench_is_configured_in_both_versions_without_faults():
    text = bench_time.config_text(["offset"])
    assert "[[fault]]" not in text
    assert 'deck = "build/bench_time/offset_old.sp"' in text
    assert 'deck = "build/bench_time/offset_new.sp"' in text
