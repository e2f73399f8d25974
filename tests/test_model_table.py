import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))
import model_table  # noqa: E402


def row(source, emf, amplitude, hd2, hd3, code=6, step=0):
    return {"source": source, "code": code, "step": step, "emf_v": emf, "amplitude_mv": amplitude, "hd2_dbc": hd2, "hd3_dbc": hd3}


# Step 7 takes EMFs of 10, 20 and 40 mV, the second of them equal to the step-0 model's EMF at 300 mV
# (as a 0.0195 V EMF), so a pairing that ignores the step picks two rows there.
HIGH = ((0.01, 25, -42.0, -49.0), (0.0195, 52, -33.0, -33.0), (0.04, 140, -23.0, -19.5))


def corner_rows(transistor_hd3=(-80.0, -58.0)):
    model = [row("model", 0.0065 * mv / 100, mv, -60 + mv / 10, -90 + mv / 10) for mv in (10, 100, 300)]
    model += [row("model", emf, mv * 0.97, hd2 - 6, hd3 + 0.5, step=7) for emf, mv, hd2, hd3 in HIGH]
    transistors = [row("transistors", 0.0065, 99, -50.5, transistor_hd3[0]), row("transistors", 0.0195, 295, -30.2, transistor_hd3[1])]
    transistors += [row("transistors", emf, mv, hd2, hd3, step=7) for emf, mv, hd2, hd3 in HIGH]
    return model + transistors


def test_each_transistor_point_pairs_with_the_model_at_its_step_and_emf():
    model, pairs = model_table.distortion(corner_rows(), "case")
    assert [entry["amplitude_mv"] for entry in model] == [10, 100, 300]
    assert [(t["step"], t["amplitude_mv"], m["amplitude_mv"]) for t, m in pairs] == [
        (0, 99, 100), (0, 295, 300), (7, 25, 25 * 0.97), (7, 52, 52 * 0.97), (7, 140, 140 * 0.97)]
    assert [model_table.check(t, m) for t, m in pairs[2:]] == [
        ("hd2", pytest.approx(-6.0)), ("hd2", pytest.approx(-6.0)), ("hd2", pytest.approx(-6.0))]


def test_missing_steps_fail():
    rows = corner_rows()
    with pytest.raises(model_table.TableError):
        model_table.distortion([entry for entry in rows if not (entry["source"] == "transistors" and entry["step"] == 7)], "case")
    with pytest.raises(model_table.TableError):
        model_table.distortion([entry for entry in rows if not (entry["source"] == "model" and entry["step"] == 7)], "case")
    with pytest.raises(model_table.TableError):
        model_table.distortion([dict(entry, step=3) if entry["step"] == 7 else entry for entry in rows], "case")
    with pytest.raises(model_table.TableError):
        model_table.distortion([entry for entry in rows if entry["source"] == "transistors" or entry["step"] == 7], "case")


def test_a_check_beyond_tolerance_is_unverified_in_both_orders():
    transistors, model = row("transistors", 1, 100, -50.0, -80.0), row("model", 1, 100, -50.5, -78.0)
    assert model_table.check(transistors, model) is None
    for sign in (1, -1):
        off = dict(model, hd3_dbc=-80.0 + sign * 3.5)
        assert model_table.check(transistors, off) == ("hd3", pytest.approx(sign * 3.5))
        off = dict(model, hd2_dbc=-50.0 + sign * 1.2)
        assert model_table.check(transistors, off) == ("hd2", pytest.approx(sign * 1.2))
    both = dict(model, hd2_dbc=-48.5, hd3_dbc=-84.0)
    assert model_table.check(transistors, both) == ("hd3", pytest.approx(-4.0))
    assert model_table.check(transistors, dict(model, hd3_dbc=-83.0)) is None


def test_missing_and_mismatched_distortion_rows_fail():
    rows = corner_rows()
    with pytest.raises(model_table.TableError):
        model_table.distortion([entry for entry in rows if entry["source"] == "model"], "case")
    with pytest.raises(model_table.TableError):
        model_table.distortion(rows[:2] + rows[3:], "case")
    with pytest.raises(model_table.TableError):
        model_table.distortion(rows + [row("model", 0.0065, 100, -50, -80, code=7)], "case")
    with pytest.raises(model_table.TableError):
        model_table.distortion(rows + [row("other", 0.0065, 100, -50, -80)], "case")


def test_garbled_distortion_file_fails(tmp_path):
    path = tmp_path / "model_distortion.csv"
    lines = [",".join(model_table.DISTORTION)]
    lines += [",".join(str(entry[column]) for column in model_table.DISTORTION) for entry in corner_rows()]
    path.write_text("\n".join(lines) + "\n")
    assert len(model_table.read_csv(path, model_table.DISTORTION)) == 11
    path.write_text("\n".join(lines).replace("-58.0", "-58.x") + "\n")
    with pytest.raises(model_table.TableError):
        model_table.read_csv(path, model_table.DISTORTION)
    path.write_text("\n".join(lines).replace("emf_v", "emf") + "\n")
    with pytest.raises(model_table.TableError):
        model_table.read_csv(path, model_table.DISTORTION)
    path.write_text("\n".join(lines).replace(",step,", ",", 1) + "\n")
    with pytest.raises(model_table.TableError):
        model_table.read_csv(path, model_table.DISTORTION)
