import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from semquell import trim

ROOT = Path(__file__).resolve().parent.parent
STANDIN = Path(__file__).parent / "cases" / "standin"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def run(module, tmp_path, netlist=STANDIN / "cells.spice"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text(f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
                                "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt", "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", module], cwd=STANDIN, env=environment, capture_output=True, text=True, timeout=900)


def figures(stdout):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout):
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    return found


def test_trim_runs_on_the_standin(tmp_path):
    done = run("semquell.trim", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"code", *trim.FIGURES}
    table = (tmp_path / "run" / "trim_codes.csv").read_text().splitlines()
    assert len(table) == 17
    chosen = [line.split(",")[0] for line in table[1:] if line.endswith(",1")]
    assert chosen == [str(int(found["code"]))]

    # ngspice's own input-referred noise gives the same noise figure
    log = (tmp_path / "run" / "trim.log").read_text()
    block = log.split(f"{trim.MARKER} {int(found['code'])}\n")[1].split(trim.MARKER)[0]
    input_noise = float(re.search(r"(?m)^inoise_spectrum = (\S+)$", block)[1])
    expected = 10 * math.log10(1 + input_noise ** 2 / (4 * trim.BOLTZMANN * 290 * 500))
    assert abs(found["nf_db"] - expected) < 0.01


def test_sat_runs_on_the_standin(tmp_path):
    done = run("semquell.sat", tmp_path)
    assert done.returncode == 0, done.stderr
    assert set(figures(done.stdout)) == {"margin_mv", "vin_v"}
    assert re.search(r"(?m)^# margin set by m\.xdut\.\S+ at code \d+", done.stdout)


def test_sat_fails_on_a_transient_operating_point(tmp_path):
    # A current source into a lone capacitor has no DC solution without the transient fallback.
    cells = (STANDIN / "cells.spice").read_text().replace("cw_dcg dcg vss 10f", "cw_dcg dcg vss 10f\nifloat vss nfloat 1u\ncfloat nfloat vss 1p")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    done = run("semquell.sat", tmp_path, netlist)
    assert done.returncode != 0
    assert "transient" in done.stderr
    assert "margin_mv" not in done.stdout


def compiled_model(tmp_path):
    osdi = tmp_path / "lna.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(osdi)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and osdi.is_file(), done.stdout + done.stderr
    return osdi


def test_model_stays_within_the_rails_at_large_signal(tmp_path):
    # A 1 V tone from 500 ohm drives every bounded branch well past its fitted span.
    osdi = compiled_model(tmp_path)
    deck = tmp_path / "tone.sp"
    deck.write_text("\n".join([
        "Semquell model at large signal",
        ".model lna_fit lna gm1c=0.19 k2c_0=-0.07 k2c_1=-0.05",
        "vsupply vdd 0 1.8", "ireference vdd iref 10u",
        "vsrc src 0 dc 0 sin(0 1 7e6)", "rsource src source_out 500", "cblock source_out in 1n",
        "vbit0 trim0 0 0", "vbit1 trim1 0 1.8", "vbit2 trim2 0 1.8", "vbit3 trim3 0 0",
        *(f"vline{line} t{line} 0 0" for line in range(1, 8)),
        "ndut vdd 0 in outp outn iref trim0 trim1 trim2 trim3 t1 t2 t3 t4 t5 t6 t7 lna_fit",
        "cloadp outp 0 10p", "cloadn outn 0 10p",
        ".control", f"pre_osdi {osdi}", "tran 1n 3u", "let lowp = vecmin(v(outp))", "let lown = vecmin(v(outn))",
        "let highp = vecmax(v(outp))", "let highn = vecmax(v(outn))", "print lowp lown highp highn", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {name: float(value) for name, value in re.findall(r"(?m)^(lowp|lown|highp|highn) = (\S+)$", done.stdout)}
    assert set(found) == {"lowp", "lown", "highp", "highn"}, done.stdout
    # the time-gain stage's tails bound the swing to 2 itl / got times the follower's gain (defaults)
    swing = 2 * 100e-6 / 3.4e-4 * 0.8
    for side in "pn":
        assert -0.05 < found[f"low{side}"] and found[f"high{side}"] < 1.85
        assert found[f"high{side}"] - found[f"low{side}"] == pytest.approx(swing, rel=0.05, abs=0)


STEP_GAINS = (3.3e-4, 2.4e-4, 1.6e-4, 1.2e-4, 8e-5, 5.9e-5, 4.1e-5, 2.9e-5)


def model_gains(tmp_path, settings):
    """Differential gain of the model at 7 MHz with the t lines at each of the given lists of levels."""
    osdi = compiled_model(tmp_path)
    lines = ["Semquell model step decode",
             ".model lna_fit lna " + " ".join(f"gt{step}={gain:g}" for step, gain in enumerate(STEP_GAINS)),
             f".param {' '.join(f'line{line}=0' for line in range(1, 8))}",
             "vsupply vdd 0 1.8", "ireference vdd iref 10u",
             "vsrc src 0 dc 0 ac 1", "rsource src source_out 500", "cblock source_out in 1n",
             *(f"vbit{bit} trim{bit} 0 {1.8 * (bit in (1, 2))}" for bit in range(4)),
             *(f"vline{line} t{line} 0 {{1.8*line{line}}}" for line in range(1, 8)),
             "ndut vdd 0 in outp outn iref trim0 trim1 trim2 trim3 t1 t2 t3 t4 t5 t6 t7 lna_fit",
             "cloadp outp 0 10p", "cloadn outn 0 10p",
             ".control", f"pre_osdi {osdi}"]
    for index, levels in enumerate(settings):
        lines += [*(f"alterparam line{line}={level}" for line, level in zip(range(1, 8), levels)), "reset",
                  "ac lin 1 7e6 7e6", f"let gain_{index} = mag(v(outp) - v(outn))", f"print gain_{index}", "destroy all"]
    deck = tmp_path / "steps.sp"
    deck.write_text("\n".join([*lines, ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {int(index): float(value) for index, value in re.findall(r"(?m)^gain_(\d+) = (\S+)$", done.stdout)}
    assert sorted(found) == list(range(len(settings))), done.stdout
    return [found[index] for index in range(len(settings))]


def test_model_decodes_the_step_as_the_lines_high(tmp_path):
    # Levels are fractions of 1.8 V, so 0.45 and 0.55 sit 90 mV either side of vdd/2.
    thermometer = [[int(line <= step) for line in range(1, 8)] for step in range(8)]
    scattered = [[0, 0, 1, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0, 1], [0.55, 0.55, 0.55, 0.45, 0.45, 0.45, 0.45]]
    gains = model_gains(tmp_path, thermometer + scattered)
    ratios = [gain / gains[0] for gain in gains]
    expected = [gain / STEP_GAINS[0] for gain in STEP_GAINS]
    assert ratios[:8] == pytest.approx(expected, rel=1e-4, abs=0)
    assert ratios[8:] == pytest.approx([expected[1], expected[2], expected[3]], rel=1e-4, abs=0)


def test_steps_runs_on_the_standin_at_the_search_code(tmp_path):
    done = run("semquell.steps", tmp_path / "steps")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"worst_step_error_db", "worst_cm_db", "least_f3db_mhz", "nf_step0_db"}
    table = (tmp_path / "steps" / "run" / "steps.csv").read_text().splitlines()
    assert [line.split(",")[1] for line in table[1:]] == [str(step) for step in range(8)]

    # step 0 is the search's own circuit, so its code and noise figure agree
    searched = run("semquell.trim", tmp_path / "trim")
    assert searched.returncode == 0, searched.stderr
    assert {line.split(",")[0] for line in table[1:]} == {str(int(figures(searched.stdout)["code"]))}
    assert found["nf_step0_db"] == pytest.approx(figures(searched.stdout)["nf_db"], abs=1e-3)
