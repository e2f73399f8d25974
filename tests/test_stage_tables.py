import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
import jumps_table  # noqa: E402
import linear_range_table  # noqa: E402

CASES = Path(__file__).parent / "cases"
JUMPS = CASES / "jumps_table"
RANGE = CASES / "linear_range"
RANGE_CONFIG = Path(__file__).resolve().parent.parent / "sweeps" / "linear_range.toml"


def line(text, start):
    found = [row for row in text.splitlines() if row.startswith(start)]
    assert len(found) == 1, found
    return found[0]


# JUMPS

def test_jumps_give_the_worst_sample_and_the_sigma_about_zero():
    text = jumps_table.table(JUMPS, JUMPS / "jumps.toml", "abc1234")
    assert "on commit abc1234, whose verdict was FAIL." in text
    # tt: single steps 0.3 1.2 0.5 0.4 (rms 0.696), starts 2.0 0.5 3.5 1.0 (rms 2.092)
    assert line(text, "| tt |") == ("| tt | 4 of 4 | 1.200 (sample 2) | 0.696 | 3.500 (sample 3) | 2.092 "
                                    "| 1 of 4 above 1 mV, 1 of 4 above 3 mV |")


def test_jumps_report_a_missing_sample():
    text = jumps_table.table(JUMPS, JUMPS / "jumps.toml", "abc1234")
    assert line(text, "| ff_cold |").startswith("| ff_cold | 3 and 4 of 4 | 0.600 (sample 1) | 0.370 | 2.900 (sample 3) |")


def test_the_worst_sample_is_found_in_either_order():
    assert jumps_table.worst({1: 0.2, 2: 0.9, 3: 0.1}) == (2, 0.9)
    assert jumps_table.worst({1: 0.9, 2: 0.2, 3: 0.9}) == (1, 0.9)
    assert jumps_table.sigma({1: 3.0, 2: -4.0}) == pytest.approx(12.5 ** 0.5)


def test_a_garbled_jump_value_or_place_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(JUMPS, folder)
    values = folder / "spec" / "values.csv"
    text = values.read_text()
    values.write_text(text.replace("tt sample 2,1.2", "tt sample 2,1.2.0"))
    with pytest.raises(ValueError, match="line 3"):
        jumps_table.table(folder, JUMPS / "jumps.toml", "abc")
    values.write_text(text.replace("tt sample 2,", "tt seed 2,"))
    with pytest.raises(ValueError, match="CORNER sample N"):
        jumps_table.table(folder, JUMPS / "jumps.toml", "abc")
    values.write_text(text + "jump_step_corners,tt sample 2,0.1,mV,schematic\n")
    with pytest.raises(ValueError, match="twice"):
        jumps_table.table(folder, JUMPS / "jumps.toml", "abc")


def test_jumps_without_a_report_fail(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(JUMPS, folder)
    (folder / "report.json").unlink()
    with pytest.raises(ValueError, match="cannot read"):
        jumps_table.table(folder, JUMPS / "jumps.toml", "abc")


# LINEAR RANGE

def test_the_range_table_gives_each_figure_and_its_miss():
    text = linear_range_table.table(RANGE, RANGE_CONFIG, "abc1234")
    assert "on commit abc1234, whose verdict was PASS." in text
    assert "halved 7 times, so each figure lies within 2.7 % below the edge" in text
    assert line(text, "| 0 |") == "| 0 | 9.36 | 9.62 mV (HD3) | no value |  |"
    assert line(text, "| 7 |") == "| 7 | no value |  | 12.27 | 12.61 mV (HD2) |"


def test_a_range_log_without_its_bracket_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RANGE, folder)
    log = folder / "spec" / "linear_range" / "tt_gain_step_0" / "command.log"
    log.write_text("\n".join(row for row in log.read_text().splitlines() if not row.startswith("# step")))
    with pytest.raises(ValueError, match="bracket"):
        linear_range_table.table(folder, RANGE_CONFIG, "abc")


def test_a_range_log_whose_miss_is_not_a_trial_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RANGE, folder)
    log = folder / "spec" / "linear_range" / "tt_gain_step_0" / "command.log"
    log.write_text(log.read_text().replace("misses at 9.617 mV", "misses at 9.700 mV"))
    with pytest.raises(ValueError, match="no trial misses"):
        linear_range_table.table(folder, RANGE_CONFIG, "abc")


def test_a_garbled_range_place_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RANGE, folder)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("tt gain_step=0", "tt step=0"))
    with pytest.raises(ValueError, match="gain_step"):
        linear_range_table.table(folder, RANGE_CONFIG, "abc")


def test_places_are_read_as_integer_steps():
    assert linear_range_table.parse_where("tt gain_step=3") == ("tt", 3)
    assert linear_range_table.parse_where("ss_hot gain_step=7.0") == ("ss_hot", 7)
    with pytest.raises(ValueError):
        linear_range_table.parse_where("tt gain_step=2.5")
