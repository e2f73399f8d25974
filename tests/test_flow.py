from pathlib import Path

import pytest

from semquell import flow
from semquell.bench import BenchError

CASES = Path(__file__).parent / "cases" / "logic"


def measured(name, corner):
    return flow.parse_measure((CASES / name).read_text(), corner)


def test_measurements_of_both_corners():
    counts, result = flow.combine({"slow": measured("measure_slow.log", "slow"), "fast": measured("measure_fast.log", "fast")})
    assert counts["cells"] == 156 and counts["flip_flops"] == 22
    assert result["violations"] == 0
    assert result["setup_slack_slow_ns"] == pytest.approx(4.390, abs=1e-3)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.324, abs=1e-3)
    assert result["setup_slack_fast_ns"] == pytest.approx(4.808, abs=1e-3)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.158, abs=1e-3)


def test_violations_add_up():
    slow = measured("measure_slow.log", "slow") | {"drc_violations": 3, "antenna_violations": 1}
    fast = measured("measure_fast.log", "fast") | {"drc_violations": 3, "antenna_violations": 1}
    assert flow.combine({"slow": slow, "fast": fast})[1]["violations"] == 4


def test_slew_and_capacitance_add_over_the_corners():
    slow = measured("measure_slow.log", "slow") | {"slew_violations": 7}
    fast = measured("measure_fast.log", "fast") | {"capacitance_violations": 2, "unrouted_nets": 0}
    counts, result = flow.combine({"slow": slow, "fast": fast})
    assert (counts["slew_violations"], counts["capacitance_violations"]) == (7, 2)
    assert result["violations"] == 9
    counts, result = flow.combine({"slow": fast, "fast": slow})
    assert result["violations"] == 9


def test_log_without_a_slew_count_fails():
    text = (CASES / "measure_slow.log").read_text().replace("slew_violations = 0\n", "")
    with pytest.raises(BenchError, match="slew_violations missing"):
        flow.parse_measure(text, "slow")


def test_counts_that_differ_between_corners_fail():
    fast = measured("measure_fast.log", "fast") | {"unrouted_nets": 2}
    with pytest.raises(BenchError, match="unrouted_nets differs"):
        flow.combine({"slow": measured("measure_slow.log", "slow"), "fast": fast})


def test_log_of_the_other_corner_fails():
    with pytest.raises(BenchError, match="measured = slow, fast expected"):
        measured("measure_slow.log", "fast")


def test_log_without_a_section_fails():
    with pytest.raises(BenchError, match="antenna_violations missing"):
        measured("measure_cut.log", "fast")


def test_unconstrained_slack_fails():
    with pytest.raises(BenchError, match="no constrained path"):
        measured("measure_unconstrained.log", "slow")


def test_missing_flow_script_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert flow.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "flow/run.sh does not exist" in captured.err


def test_missing_measurement_fails(tmp_path, monkeypatch):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "run.sh").write_text("exit 0\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(BenchError, match="cannot read"):
        flow.run()


# CELLS THAT THE FLOW MUST NOT USE

def test_a_clean_netlist_passes(capsys):
    assert flow.main(["cells", str(CASES / "netlist_clean.v"), str(CASES / "dont_use.txt")]) == 0
    assert "2 instances of 2 cells, none of the 4" in capsys.readouterr().out


def test_isolation_cells_are_refused(capsys):
    assert flow.main(["cells", str(CASES / "netlist_isolation.v"), str(CASES / "dont_use.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_isobufsrc_1" in captured.err


def test_counts_and_patterns():
    cells = flow.netlist_cells((CASES / "netlist_isolation.v").read_text())
    assert cells == {"sky130_fd_sc_hd__lpflow_isobufsrc_1": 1, "sky130_fd_sc_hd__lpflow_inputiso1p_1": 2, "sky130_fd_sc_hd__dfrtp_1": 1}
    names = flow.dont_use((CASES / "dont_use.txt").read_text())
    assert flow.forbidden({"sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4": 1, "sky130_fd_sc_hd__buf_4": 3}, names) == [
        "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"]
    assert flow.forbidden({"sky130_fd_sc_hd__probe_p_8x": 1}, names) == []


def test_a_missing_or_empty_list_fails(tmp_path):
    with pytest.raises(BenchError, match="0 DONT_USE_CELLS lines"):
        flow.dont_use("make: Nothing to be done.\n")
    with pytest.raises(BenchError, match="the list is empty"):
        flow.dont_use("DONT_USE_CELLS: \n")
    assert flow.main(["cells", str(CASES / "netlist_clean.v"), str(tmp_path / "dont_use.txt")]) == 1


def test_a_netlist_without_cells_fails():
    with pytest.raises(BenchError, match="holds no kit cell"):
        flow.netlist_cells("module empty;\nendmodule\n")
