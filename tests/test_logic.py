import shutil
from pathlib import Path

import pytest

from semquell import bench, logic
from semquell.bench import BenchError

CASES = Path(__file__).parent / "cases" / "logic"
ROOT = Path(__file__).resolve().parent.parent


def text(name):
    return (CASES / name).read_text()


def test_bench_log_with_two_failures():
    assert logic.parse_bench(text("bench_two_failures.log"), 200000) == 2


def test_bench_log_cut_short_fails():
    with pytest.raises(BenchError, match="ran 200000 cycles, 300000 expected"):
        logic.parse_bench(text("bench_two_failures.log"), 300000)


def test_garbled_bench_log_fails():
    with pytest.raises(BenchError, match="not a whole number"):
        logic.parse_bench(text("bench_garbled.log"), 200000)


def test_bench_count_must_match_its_fail_lines():
    with pytest.raises(BenchError, match="failures = 0 with 2 FAIL lines"):
        logic.parse_bench(text("bench_two_failures.log").replace("failures = 2", "failures = 0"), 200000)


def test_bench_log_without_failures_fails():
    with pytest.raises(BenchError, match="failures missing"):
        logic.parse_bench("cycles = 200000\n", 200000)


def test_reset_logs():
    assert logic.parse_reset(text("reset_clean.log")) == 0
    assert logic.parse_reset(text("reset_two_unknowns.log")) == 2


def test_reset_test_that_never_reached_a_line_fails():
    with pytest.raises(BenchError, match="had not started"):
        logic.parse_reset(text("reset_not_reached.log"))


def test_garbled_reset_log_fails():
    with pytest.raises(BenchError, match="unknowns missing"):
        logic.parse_reset(text("reset_garbled.log"))


def test_missing_and_empty_logs_fail(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        bench.read_log(tmp_path / "logic_seed1.log")
    (tmp_path / "empty.log").write_text("\n")
    with pytest.raises(BenchError, match="is empty"):
        bench.read_log(tmp_path / "empty.log")


def test_compile_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / logic.BENCH, tmp_path / logic.BENCH)
    (tmp_path / logic.RTL).write_text("module tgc_sequencer (input logic clk;\nendmodule\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["bench"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog" in captured.err
