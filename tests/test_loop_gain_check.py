"""Loop-gain check tests"""

from pathlib import Path

import pytest

from conftest import load_bench

ROOT = Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"

bench = load_bench("loop_gain_check")


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_extracted_probe_matches_open_loop(tmp_path):
    print("running the loop-gain bench through signoff and the open-loop deck at tt on the extracted cells")
    loop_db, open_db = bench.measure(False, tmp_path)
    print(f"  probe {loop_db:.3f} dB, open loop {open_db:.3f} dB")
    assert abs(bench.compare(loop_db, open_db)) <= 1.0


@pytest.mark.parametrize("loop_db, open_db", [(61.001, 60.0), (60.0, 61.001), (80.0, 78.999), (78.999, 80.0)])
def test_past_the_tolerance_fails(loop_db, open_db):
    print(f"comparing {loop_db} dB with {open_db} dB")
    with pytest.raises(bench.MeasurementError, match="past 1 dB"):
        bench.compare(loop_db, open_db)


@pytest.mark.parametrize("loop_db, open_db", [(60.999, 60.0), (60.0, 60.999)])
def test_inside_the_tolerance_passes(loop_db, open_db):
    assert bench.compare(loop_db, open_db) == pytest.approx(loop_db - open_db)


@pytest.mark.parametrize("loop_db, open_db", [(float("nan"), 60.0), (60.0, float("inf")), ("60", 60.0),
                                              (60.0, None), (True, 60.0)])
def test_garbled_gain_fails(loop_db, open_db):
    with pytest.raises(bench.MeasurementError, match="not a number"):
        bench.compare(loop_db, open_db)


def test_values_read_at_the_level(tmp_path):
    path = values(tmp_path, HEADER + "amp_gain,tt out_level=-0.125,64.1,dB,schematic\n"
                  "amp_gain,tt out_level=0.5,66.795817585,dB,schematic\n"
                  "phase_margin,tt out_level=0.5,68.3,deg,schematic\n")
    assert bench.read_loop_gain(path, True) == pytest.approx(66.795817585)


@pytest.mark.parametrize("text, message", [
    (HEADER, "0 values"),
    (HEADER + "amp_gain,tt out_level=-0.125,64.1,dB,schematic\n", "0 values"),
    (HEADER + "amp_gain,tt out_level=0.5,66.8,dB,schematic\namp_gain,tt out_level=0.5,66.9,dB,schematic\n", "2 values"),
    (HEADER + "amp_gain,tt out_level=0.5,oops,dB,schematic\n", "unreadable"),
    (HEADER + "amp_gain,tt out_level=0.5,,dB,schematic\n", "unreadable"),
    (HEADER + "amp_gain,tt out_level=0.5,nan,dB,schematic\n", "not finite"),
    (HEADER + "amp_gain,tt out_level=0.5,66.8,dB,layout\n", "not the schematic"),
    ("amp_gain,tt out_level=0.5,66.8,dB,schematic\n", "not a table"),
    ("", "not a table"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(bench.MeasurementError, match=message):
        bench.read_loop_gain(values(tmp_path, text), True)


def test_extracted_values_refuse_the_schematic(tmp_path):
    path = values(tmp_path, HEADER + "amp_gain,tt out_level=0.5,66.8,dB,schematic\n")
    with pytest.raises(bench.MeasurementError, match="not the layout"):
        bench.read_loop_gain(path, False)


def test_missing_values_fail(tmp_path):
    with pytest.raises(bench.MeasurementError, match="signoff measured nothing"):
        bench.read_loop_gain(tmp_path / "values.csv", True)


def test_open_gain_read_once():
    assert bench.read_open_gain("No. of Data Rows : 1\nopen_gain_db = 6.683138e+01\n") == pytest.approx(66.83138)


@pytest.mark.parametrize("text, message", [("", "0 times"), ("open_gain_db = 66.8\nopen_gain_db = 66.8\n", "2 times"),
                                           ("open_gain_db = oops\n", "unreadable"),
                                           ("open_gain_db = nan\n", "not finite")])
def test_garbled_open_gain_fails(text, message):
    with pytest.raises(bench.MeasurementError, match=message):
        bench.read_open_gain(text)


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.MeasurementError, match="no netlist"):
        bench.netlists(True)


def test_missing_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "nokit"))
    with pytest.raises(bench.MeasurementError, match="signoff did not run"):
        bench.run_signoff(True, tmp_path / "signoff")
