"""Comparator offset hand-estimate tests"""

import math

import pytest

from conftest import load_bench

HEADER = "row,where,value,unit,netlist\n"

check = load_bench("comparator_offset_check")


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(lines))
    return path


def test_kit_coefficient_is_read():
    text = check.models_path().parent.joinpath("continuous", "models_global.spice").read_text()
    coefficient = check.mismatch_coefficient(text)
    print(f"kit coefficient {coefficient * 1e3:g} mV um")
    assert coefficient == pytest.approx(8.2e-3)


@pytest.mark.parametrize("text, message", [
    ("+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.2e-02\n", "0 mismatch"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-3\n+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 9e-3\n",
     "2 mismatch"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2x\n", "unreadable"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = -8.2e-3\n", "not a positive"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = nan\n", "not a positive"),
])
def test_garbled_coefficient_fails(text, message):
    with pytest.raises(check.MeasurementError, match=message):
        check.mismatch_coefficient(text)


def test_hand_sigma_of_the_pair():
    area = check.pair_area()
    print(f"pair side area {area} um2, hand sigma {check.hand_sigma(8.2e-3, area):.3f} mV")
    assert check.hand_sigma(8.2e-3, 4.0) == pytest.approx(math.sqrt(2) * 4.1)


@pytest.mark.parametrize("measured, expected", [(1.601, 1.0), (0.624, 1.0), (16.01, 10.0), (6.24, 10.0)])
def test_ratio_past_the_band_fails(measured, expected):
    with pytest.raises(check.MeasurementError, match="outside"):
        check.compare(measured, expected)


@pytest.mark.parametrize("measured, expected", [(1.599, 1.0), (0.626, 1.0), (7.2, 5.8), (5.8, 7.2)])
def test_ratio_inside_the_band_passes(measured, expected):
    assert check.compare(measured, expected) == pytest.approx(measured / expected)


@pytest.mark.parametrize("measured, expected", [(float("nan"), 5.8), (7.2, float("inf")), ("7.2", 5.8),
                                                (7.2, None), (True, 5.8), (0.0, 5.8), (7.2, -5.8)])
def test_garbled_sigma_fails(measured, expected):
    with pytest.raises(check.MeasurementError, match="not a positive number"):
        check.compare(measured, expected)


def sigma_line(row="comparator_offset_sigma", where="\"tt, sigma of 30 samples\"", value="5.9", netlist="layout"):
    return f"{row},{where},{value},mV,{netlist}\n"


def test_sigma_is_read(tmp_path):
    path = values(tmp_path, [sigma_line(), sigma_line(row="comparator_offset_sigma_hi", value="6.4"),
                             "comparator_offset_max_lo,tt sample 1,2.5,mV,layout\n"])
    assert check.read_sigma(path, "comparator_offset_sigma") == pytest.approx(5.9)
    assert check.read_sigma(path, "comparator_offset_sigma_hi") == pytest.approx(6.4)


@pytest.mark.parametrize("lines, message", [
    ([], "0 values"),
    ([sigma_line(), sigma_line()], "2 values"),
    ([sigma_line(where="tt sample 1")], "not at"),
    ([sigma_line(where="\"tt, sigma of 29 samples\"")], "not at"),
    ([sigma_line(netlist="schematic")], "schematic netlist"),
    ([sigma_line(value="oops")], "unreadable"),
    ([sigma_line(value="")], "unreadable"),
    ([sigma_line(value="inf")], "not finite"),
])
def test_garbled_sigma_row_fails(tmp_path, lines, message):
    with pytest.raises(check.MeasurementError, match=message):
        check.read_sigma(values(tmp_path, lines), "comparator_offset_sigma")


def test_missing_values_fail(tmp_path):
    with pytest.raises(check.MeasurementError, match="measured nothing"):
        check.read_sigma(tmp_path / "values.csv", "comparator_offset_sigma")


def test_wrong_table_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ncomparator_offset_sigma,tt sample 1,1.0\n")
    with pytest.raises(check.MeasurementError, match="not a table"):
        check.read_sigma(path, "comparator_offset_sigma")
