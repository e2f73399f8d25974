from pathlib import Path

import pytest

from semquell import bench, netlist, sat
from semquell.bench import BenchError

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "standin"
DEVICES = ["m.xdut.xcg.xm1.msky130_fd_pr__nfet_01v8", "m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8",
           "m.xdut.xcg.xm1r.msky130_fd_pr__nfet_01v8"]
FALLBACK = "Note: Transient op started\nNote: Transient op finished successfully\n"


def standin():
    subcircuits = netlist.read(STANDIN / "cells.spice", STANDIN / "spice" / "lna.spice")
    return {transistor.instance: transistor for transistor in netlist.flatten(subcircuits, "lna", "xdut", bench.TOP_NETS)}


def points(values):
    """{code: (vin, {device: (vds, vdsat)})} from {code: [(vds, vdsat) for each device]}."""
    return {code: (0.3 + code / 1000, dict(zip(DEVICES, pairs))) for code, pairs in values.items()}


# SELECTION

def test_switches_and_logic_are_left_out_by_their_gate_nets():
    transistors = standin()
    for leg in range(4):
        for name in ("xinvp", "xinvn", "xms", "xmdump"):
            assert sat.excluded(transistors[f"xdut.xdac.xb{leg}.{name}"]) == "switch or logic"
    assert sat.excluded(transistors["xdut.xdac.xb0.xmc"]) is None
    assert sat.excluded(transistors["xdut.xdac.xbase"]) is None


def test_capacitors_and_off_devices_are_left_out_and_diodes_kept():
    transistors = standin()
    assert sat.excluded(transistors["xdut.xcg.xmcap"]) == "MOS capacitor"
    assert sat.excluded(transistors["xdut.xcs.xmd"]) is None
    held = netlist.Transistor("m.x", "x", "sky130_fd_pr__nfet_01v8", "cell",
                              {"d": "a", "g": "vss", "s": "vss", "b": "vss"}, {"d": ["a"], "g": ["vss"], "s": ["vss"], "b": ["vss"]})
    assert sat.excluded(held) == "held off"


def gated(model):
    return netlist.Transistor(f"m.{model}", "x", f"sky130_fd_pr__{model}_01v8", "cell", {"d": "a", "g": "k", "s": "k", "b": "vss"},
                              {"d": ["a"], "g": ["k"], "s": ["k"], "b": ["vss"]})


@pytest.mark.parametrize("model, vds, diode", [("nfet", -0.6, True), ("nfet", 0.6, False), ("pfet", 0.6, True), ("pfet", -0.6, False)])
def test_a_diode_named_drain_for_source_is_checked(model, vds, diode):
    device = gated(model)
    values = {code: (0.3, {device.device: (vds, 0.1 if vds > 0 else -0.1)}) for code in range(16)}
    assert sat.reversed_diodes(values, [device]) == ([device] if diode else [])


def test_a_device_reversed_at_one_code_only_stays_held_off():
    device = gated("nfet")
    values = {code: (0.3, {device.device: (-0.6 if code else 0.2, 0.1)}) for code in range(16)}
    assert sat.reversed_diodes(values, [device]) == []


def test_sel_inverted_and_step_nets_count_at_any_level():
    names = {"sel_hi": "switch or logic", "enable_b": "switch or logic", "t3": "switch or logic", "t3_d": "switch or logic", "t3_dx": None, "vbias": None, "bias_bx": None,
             "tail": None}
    for name, reason in names.items():
        transistor = netlist.Transistor("m.x", "x", "sky130_fd_pr__nfet_01v8", "cell", {"d": "a", "g": "xdut.g", "s": "vss", "b": "vss"},
                                        {"d": ["a"], "g": ["g", name], "s": ["vss"], "b": ["vss"]})
        assert sat.excluded(transistor) == reason


def test_amplifier_devices_are_checked():
    checked, left_out = sat.split(standin().values())
    names = {transistor.instance for transistor in checked}
    assert {"xdut.xcg.xm1a", "xdut.xcg.xm1b", "xdut.xcg.xmb", "xdut.xcs.xm2", "xdut.xload.xsin"} <= names
    assert len(checked) + len(left_out) == 43
    assert left_out["m.xdut.xstep4.xsw.msky130_fd_pr__nfet_01v8"] == "switch or logic"


# MARGIN

def test_margin_uses_magnitudes():
    least = sat.worst(points({0: [(0.5, 0.2), (-0.9, -0.3), (-0.4, 0.1)]}), DEVICES)
    assert least.volts == pytest.approx(0.3)
    assert least.device == DEVICES[0]


@pytest.mark.parametrize("code, device", [(0, 0), (15, 2), (7, 1)])
def test_least_is_found_wherever_it_sits(code, device):
    values = {each: [(0.6, 0.1), (0.7, 0.1), (0.8, 0.1)] for each in range(16)}
    values[code] = list(values[code])
    values[code][device] = (0.2, 0.15)
    least = sat.worst(points(values), DEVICES)
    assert (least.code, least.device, least.volts) == (code, DEVICES[device], pytest.approx(0.05))
    ordered = dict(reversed(list(points(values).items())))
    assert sat.worst(ordered, list(reversed(DEVICES))).code == code


def test_log_gives_the_worst_device_code_and_input_voltage():
    found = sat.parse((CASES / "sat_run.log").read_text(), DEVICES)
    least = sat.worst(found, DEVICES)
    assert (least.code, least.device) == (9, DEVICES[2])
    assert least.volts * 1e3 == pytest.approx(-50.0)
    assert found[least.code][0] == pytest.approx(0.309)


def test_transient_fallback_fails():
    text = (CASES / "sat_run.log").read_text().replace("semquell sat code 3\n", "semquell sat code 3\n" + FALLBACK)
    with pytest.raises(BenchError, match="code 3.*transient"):
        sat.parse(text, DEVICES)


def test_transient_fallback_before_the_first_code_fails():
    text = FALLBACK + (CASES / "sat_run.log").read_text()
    with pytest.raises(BenchError, match="transient"):
        sat.parse(text, DEVICES)


def test_unreadable_device_fails():
    text = (CASES / "sat_run.log").read_text()
    start = text.index("semquell sat code 5")
    line = f"@{DEVICES[1]}[vdsat] = 2.2000000000e-01\n"
    text = text[:start] + text[start:].replace(line, "", 1)
    with pytest.raises(BenchError, match="code 5"):
        sat.parse(text, DEVICES)


def test_unknown_device_fails():
    with pytest.raises(BenchError):
        sat.parse((CASES / "sat_run.log").read_text(), [*DEVICES, "m.xdut.xcg.xgone.msky130_fd_pr__nfet_01v8"])


def test_garbled_log_fails():
    with pytest.raises(BenchError):
        sat.parse((CASES / "sat_garbled.log").read_text(errors="replace"), DEVICES)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.read_log(tmp_path / "sat.log")


def test_deck_reads_both_values_of_every_device(tmp_path):
    setting = bench.Setting(tmp_path, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "ss_cold")
    text = "\n".join(sat.deck(setting, DEVICES))
    assert text.count("\nop\n") == 16
    assert text.count(f"print @{DEVICES[2]}[vds] @{DEVICES[2]}[vdsat]") == 16
