import math
import os
import re
import subprocess
import sys
from pathlib import Path

from semquell import trim

ROOT = Path(__file__).resolve().parent.parent
STANDIN = Path(__file__).parent / "cases" / "standin"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def run(module, tmp_path, netlist=STANDIN / "cells.spice"):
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
