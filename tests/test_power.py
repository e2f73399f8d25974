from pathlib import Path

import pytest

from semquell import netlist, power
from semquell.bench import BenchError

CASES = Path(__file__).parent / "cases" / "power"


def fingers(name):
    return power.reference_fingers(netlist.read(CASES / name))


# REFERENCE FINGERS

def test_fingers_found_by_nets_in_both_orientations():
    assert fingers("split_reference.spice") == [
        "m.xdut.xbias.x1.msky130_fd_pr__nfet_01v8",
        "m.xdut.xbias.x2.msky130_fd_pr__nfet_01v8",
    ]


def test_every_finger_is_summed():
    assert power.current_expression(["m.a", "m.b"]) == "@m.a[id] + @m.b[id]"


def test_no_reference_fails():
    with pytest.raises(BenchError, match="no transistor"):
        fingers("no_reference.spice")


def test_missing_bias_fails():
    subcircuits = netlist.read(CASES / "split_reference.spice")
    del subcircuits["bias"]
    with pytest.raises(BenchError, match="defines no bias"):
        power.reference_fingers(subcircuits)


# FIGURES

def test_figures_read_from_the_log():
    found = power.figures((CASES / "run.log").read_text())
    assert found == {"power_mw": 2.6528, "drift_pct": 0.0123, "startup_ua": 4.4123}


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="startup_ua"):
        power.figures((CASES / "garbled.log").read_text())


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="missing"):
        power.figures("power_mw = 2.6\ndrift_pct = 0.1\n")
