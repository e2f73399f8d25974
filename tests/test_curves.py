import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from semquell import curves
from semquell.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))
sys.path.insert(0, str(ROOT / "doc"))
import collect  # noqa: E402
import plots  # noqa: E402

CASES = Path(__file__).parent / "cases" / "curves"
STANDIN = Path(__file__).parent / "cases" / "standin"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
GRID = curves.decade_points(2, 1e5, 1e6)
NOISE_GRID = curves.decade_points(1, 1e5, 1e6)


def case(name):
    return (CASES / name).read_text()


# CURVES: GRIDS AND DECK

def test_grids_of_the_sweeps():
    grid, noise_grid = curves.decade_points(*curves.SWEEP), curves.decade_points(*curves.NOISE_SWEEP)
    assert len(grid) == 81 and len(noise_grid) == 31
    assert grid[0] == 1e5 and grid[-1] == pytest.approx(1e9, rel=1e-12)
    assert noise_grid[-1] == pytest.approx(1e8, rel=1e-12)
    assert all(any(curves.same_frequency(point, frequency) for frequency in grid) for point in noise_grid)


def test_deck_sets_the_code_and_writes_both_sweeps(tmp_path):
    setting = curves.bench.Setting(tmp_path, tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", "tt")
    lines = curves.deck(setting, 11)
    assert [line for line in lines if line.startswith("alterparam")] == [f"alterparam bit{bit}={value}" for bit, value in enumerate([1, 1, 0, 1])]
    assert "ac dec 20 100000 1e+09" in lines
    noise = lines.index("noise v(outp,outn) vsrc dec 10 100000 1e+08")
    assert lines[noise + 1] == "setplot previous"
    assert lines[noise + 2] == f"wrdata {curves.NOISE_FILE} onoise_spectrum inoise_spectrum"


# CURVES: FIGURES

def test_known_gain_s11_and_noise_figure():
    rows = curves.figures(case("ac.txt"), case("noise.txt"), GRID, NOISE_GRID)
    assert [row[0] for row in rows] == pytest.approx(GRID)
    # gains 10, 5 and 2j / 0.5
    assert [row[1] for row in rows] == pytest.approx([20.0, 20 * math.log10(5), 20 * math.log10(4)], abs=1e-6)
    # 1000, 625 and 250 ohm against 500 ohm
    assert [row[3] for row in rows] == pytest.approx([20 * math.log10(1 / 3), 20 * math.log10(1 / 9), 20 * math.log10(1 / 3)], abs=1e-6)
    # amplifier noise equal to the source's, then three times it
    assert rows[0][2] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert rows[1][2] is None
    assert rows[2][2] == pytest.approx(10 * math.log10(4), abs=1e-4)


def test_reversed_input_current_gives_a_positive_s11():
    text = case("ac.txt").replace(" 1.0000000000e-03  0.0000000000e+00\n", " -1.0000000000e-03  0.0000000000e+00\n")
    rows = curves.figures(text, case("noise.txt"), GRID, NOISE_GRID)
    assert rows[0][3] > 0 and rows[2][3] > 0


def test_noise_gain_must_agree_with_the_ac_sweep():
    text = case("noise.txt").replace("4.9013562001e-09", "9.8027124002e-09")
    with pytest.raises(BenchError, match="noise analysis has a gain of 2"):
        curves.figures(case("ac.txt"), text, GRID, NOISE_GRID)


def test_garbled_and_short_sweeps_fail():
    with pytest.raises(BenchError, match="in_im"):
        curves.figures(case("ac_garbled.txt"), case("noise.txt"), GRID, NOISE_GRID)
    with pytest.raises(BenchError, match="1 frequencies, where the sweep has 2"):
        curves.figures(case("ac.txt"), case("noise_short.txt"), GRID, NOISE_GRID)
    with pytest.raises(BenchError, match="header"):
        curves.figures(case("noise.txt"), case("noise.txt"), GRID, NOISE_GRID)
    shifted = curves.decade_points(2, 1.1e5, 1.1e6)
    with pytest.raises(BenchError, match="stands where the sweep has"):
        curves.figures(case("ac.txt"), case("noise.txt"), shifted, NOISE_GRID)


def test_point_gain_and_table(tmp_path):
    log = "point_outp = 1.5,0.5\npoint_outn = -1.5,-0.5\npoint_src = 1.0,0.0\n"
    assert curves.point_gain_db(log) == pytest.approx(20 * math.log10(abs(3 + 1j)))
    with pytest.raises(BenchError, match="point_src"):
        curves.point_gain_db(log.replace("point_src", "point_elsewhere"))
    curves.write_table(tmp_path / "curves.csv", [[1e5, 20.0, 3.0103, -9.5424], [3.1622776e5, 13.9794, None, -19.0849]])
    assert (tmp_path / "curves.csv").read_text().splitlines() == [
        "frequency_hz,gain_db,nf_db,s11_db", "1.000000e+05,20.0000,3.0103,-9.5424", "3.162278e+05,13.9794,,-19.0849"]


def test_curves_runs_on_the_standin(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
                                "SIGNOFF_NETLIST": str(STANDIN / "cells.spice"), "SIGNOFF_CORNER": "tt", "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", "semquell.curves"], cwd=STANDIN, env=environment, capture_output=True,
                          text=True, timeout=900)
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert set(printed) == {"code", "gain_db"}
    chosen = next(line.split(",") for line in (tmp_path / "run" / "trim_codes.csv").read_text().splitlines() if line.endswith(",1"))
    assert printed["code"] == chosen[0]
    assert float(printed["gain_db"]) == pytest.approx(float(chosen[1]), abs=curves.POINT_MATCH_DB)
    table = (tmp_path / "run" / "curves.csv").read_text().splitlines()
    assert len(table) == 82
    assert sum(1 for line in table[1:] if line.split(",")[2]) == 31


# COLLECT

def test_curves_are_copied_with_their_run_and_code():
    files = collect.curves(CASES / "curves_run", ["hot", "cold"], "abc1234-dirty", root=CASES)
    assert list(files) == ["curves_hot.csv", "curves_cold.csv"]
    for corner, code in (("hot", 7), ("cold", 3)):
        lines = files[f"curves_{corner}.csv"].splitlines()
        assert lines[0].startswith('# Made by sweeps/collect.py from "signoff run sweeps/curves.toml" of ')
        assert lines[0].endswith("(verdict PASS), git abc1234-dirty")
        assert lines[1] == f"# corner {corner}, trim code {code}"
        assert "\n".join(lines[2:]) + "\n" == case(f"curves_run/spec/curves/{corner}/curves.csv")


def test_codes_per_corner_in_either_order():
    text = collect.codes(CASES / "lna_run", ["hot", "cold"], 3, "abc1234", root=CASES)
    lines = text.splitlines()
    assert "(verdict FAIL), git abc1234" in lines[0]
    assert lines[1].startswith("corner,nominal_code,samples,min_code,max_code,count_0,")
    zeros = ["0"] * 16
    hot = zeros[:7] + ["2", "1"] + zeros[9:]
    cold = zeros[:2] + ["1", "2"] + zeros[4:]
    assert lines[2:] == [",".join(["hot", "7", "3", "7", "8", *hot]), ",".join(["cold", "3", "3", "2", "3", *cold])]
    reversed_lines = collect.codes(CASES / "lna_run", ["cold", "hot"], 3, "abc1234", root=CASES).splitlines()
    assert reversed_lines[2:] == lines[:1:-1]


def test_codes_need_every_sample_and_corner():
    with pytest.raises(collect.CollectError, match="not 1 to 4"):
        collect.codes(CASES / "lna_run", ["hot", "cold"], 4, "abc1234", root=CASES)
    with pytest.raises(collect.CollectError, match="no trim_range value at warm"):
        collect.codes(CASES / "lna_run", ["hot", "warm"], 3, "abc1234", root=CASES)


def copy_tree(tmp_path, name):
    shutil.copytree(CASES / name, tmp_path / name)
    return tmp_path / name


def test_missing_inputs_fail(tmp_path):
    run = copy_tree(tmp_path, "curves_run")
    (run / "spec" / "curves" / "cold" / "curves.csv").unlink()
    with pytest.raises(collect.CollectError, match="cold"):
        collect.curves(run, ["hot", "cold"], "abc1234", root=tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(collect.CollectError, match="values.csv does not exist"):
        collect.curves(run, ["hot"], "abc1234", root=tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(collect.CollectError, match="report.json"):
        collect.curves(run, ["hot"], "abc1234", root=tmp_path)


def test_garbled_inputs_fail(tmp_path):
    run = copy_tree(tmp_path, "curves_run")
    curve = run / "spec" / "curves" / "hot" / "curves.csv"
    curve.write_text(curve.read_text().replace("16.0000", "sixteen"))
    with pytest.raises(collect.CollectError, match="'sixteen' is not a number"):
        collect.curves(run, ["hot"], "abc1234", root=tmp_path)
    curve.write_text(case("curves_run/spec/curves/hot/curves.csv").replace("1.122018e+05", "1.000000e+05"))
    with pytest.raises(collect.CollectError, match="does not follow"):
        collect.curves(run, ["hot"], "abc1234", root=tmp_path)

    lna = copy_tree(tmp_path, "lna_run")
    values = lna / "spec" / "values.csv"
    values.write_text(case("lna_run/spec/values.csv").replace("hot sample 2,8.0", "hot sample 2,7.5"))
    with pytest.raises(collect.CollectError, match="7.5 is not one of 0 to 15"):
        collect.codes(lna, ["hot", "cold"], 3, "abc1234", root=tmp_path)
    values.write_text(case("lna_run/spec/values.csv").replace("hot sample 2,", "hot sample 1,"))
    with pytest.raises(collect.CollectError, match="appears twice"):
        collect.codes(lna, ["hot", "cold"], 3, "abc1234", root=tmp_path)


def test_changed_inputs_are_named(tmp_path):
    (tmp_path / "kept.spice").write_text("kept\n")
    (tmp_path / "edited.spice").write_text("edited\n")
    digest = "0b2cd7b8a59f4bd3f5c2f18a0b3ad4d1dfd8d5e7c83da9a6d9c94f4f9b6d4e7a"
    inputs = {"kept.spice": collect.hashlib.sha256(b"kept\n").hexdigest(), "edited.spice": digest, "gone.spice": digest}
    assert collect.changed_inputs(inputs, tmp_path) == ["edited.spice", "gone.spice"]


# PLOTS

def test_plots_need_the_hd_tables_unless_named(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    arguments = ["--data", str(CASES / "data"), "--output", str(tmp_path)]
    assert plots.main(arguments) == 1
    assert "python3 doc/plots.py gain_nf s11 codes" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
    assert plots.main(["gain_nf", "s11", "codes", *arguments]) == 0
    for name in ("gain_nf", "s11", "codes"):
        image = plots.plt.imread(tmp_path / f"{name}.png")
        assert image.shape[:2] == (450, 700)
        assert (tmp_path / f"{name}.png").stat().st_size < 100_000


def test_plot_tables_need_their_run_line_and_numbers(tmp_path):
    columns = ("amplitude_mv", "hd2_dbc", "hd3_dbc")
    path = tmp_path / "hd_model.csv"
    path.write_text("amplitude_mv,hd2_dbc,hd3_dbc\n100,-47,-60\n")
    with pytest.raises(plots.PlotError, match="comment line"):
        plots.read_table(path, columns)
    path.write_text("# run\namplitude_mv,hd2_dbc,hd3_dbc\n100,-47,lots\n")
    with pytest.raises(plots.PlotError, match="'lots' is not a number"):
        plots.read_table(path, columns)
    path.write_text("# run x\n# second\namplitude_mv,hd2_dbc,hd3_dbc\n100,-47,-60\n")
    assert plots.read_table(path, columns) == ("run x", [{"amplitude_mv": 100, "hd2_dbc": -47, "hd3_dbc": -60}])
