import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))
import table  # noqa: E402

CASES = Path(__file__).parent / "cases" / "crossings"


def write():
    return table.table(CASES / "values.csv", CASES / "report.json", CASES / "crossings.toml", "signoff run x.toml")


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_corners_keep_the_order_of_the_run():
    assert "| Row | Unit | hot | cold | Status |" in write()


def test_single_values_and_sample_ranges():
    assert row(write(), "gain") == "| gain | dB | 21.5 | 24 | met |"
    # samples out of order still give least to greatest
    assert row(write(), "trim_range_mismatch").startswith("| trim_range_mismatch |  | 7 to 12 | 2 to 3 | fail: 2 (at least 3)")


def test_failures_and_rows_without_values_are_written():
    text = write()
    assert "whose verdict was FAIL" in text
    assert row(text, "saturation").endswith("fail: sat: the log is empty |")
    assert "| cold | ff | 1.71 | 0 | typical |" in text


def test_missing_values_fail(tmp_path):
    with pytest.raises(OSError):
        table.table(tmp_path / "values.csv", CASES / "report.json", CASES / "crossings.toml", "x")


def test_empty_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError, match="no values"):
        table.table(tmp_path / "values.csv", CASES / "report.json", CASES / "crossings.toml", "x")


def test_garbled_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain,hot,lots,dB,schematic\n")
    with pytest.raises(ValueError):
        table.table(tmp_path / "values.csv", CASES / "report.json", CASES / "crossings.toml", "x")
