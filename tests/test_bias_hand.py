"""Bias hand formula tests"""

from pathlib import Path

import pytest

from conftest import load_bench
from sakcyclecells.measurement import check_all

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "bias_generator.spice"

bench = load_bench("bias_hand")


def test_extracted_reference_matches_hand_formula():
    print(f"comparing the reference of {NETLIST}")
    results = bench.measure(NETLIST, ROOT / "build" / "bias_hand")
    assert not check_all(results, bench.describe, bench.compare, "name")


def test_hand_formula_of_the_core():
    # 0.8187 V over 7 units of 147.3 kohm, the units' body and heads from the kit values
    assert bench.hand_current(0.8187) == pytest.approx(0.8187 / (7 * 147307), rel=1e-3)


@pytest.mark.parametrize("ratio", [1.2501, 0.7499, 2.0, 0.5])
def test_past_the_tolerance_fails(ratio):
    with pytest.raises(bench.measurement.MeasurementError, match="past 25 %"):
        bench.compare(ratio * 1e-6, 1e-6)


@pytest.mark.parametrize("ratio", [1.2499, 0.7501])
def test_inside_the_tolerance_passes(ratio):
    assert bench.compare(ratio * 1e-6, 1e-6) == pytest.approx(ratio - 1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.measurement.MeasurementError, match="no extracted netlist"):
        bench.measure(tmp_path / "bias_generator.spice", tmp_path / "run")


def test_netlist_without_a_port_fails(tmp_path):
    path = tmp_path / "bias_generator.spice"
    path.write_text(".subckt bias_generator vdda vss pd vbp vbn vcasn\nR1 vdda vss 1\n.ends\n")
    with pytest.raises(bench.measurement.MeasurementError, match="has no port vcasp"):
        bench.measure(path, tmp_path / "run")


@pytest.mark.parametrize("text", ["", "iref0 = nan\n", "iref0 = 1e-6\niref0 = 2e-6\n"])
def test_garbled_output_fails(text):
    with pytest.raises(bench.measurement.MeasurementError):
        bench.read_printed(text, "iref", 1, "reference current")
