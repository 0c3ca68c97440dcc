"""Extracted string resistance tests"""

from pathlib import Path

import pytest

from sakcyclecells.resistor_cells import STRINGS
from conftest import load_bench
from sakcyclecells.measurement import check_all

ROOT = Path(__file__).resolve().parents[1]


bench = load_bench("extracted_resistance")

NETLIST = """* demo, extracted by Magic
.subckt demo p m vss
X0 p n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=12
X1 n1 m vss sky130_fd_pr__res_xhigh_po w=0.35
+ l=6
X2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=12
Cw0 p vss 1e-16
.ends demo
"""


def rc_string(count=8, shorted=None, dummy_ends=("vss__label2xt2", "vss__label2xt3")):
    """Write the netlist of a string as RC extraction names it, each unit's end on its own piece of a net."""
    nets = ["p", *(f"n{index}" for index in range(1, count)), "m"]
    lines = ["* rstring_8x0p69_l12, extracted by Magic", ".subckt rstring_8x0p69_l12 p m vss"]
    pieces = [*dummy_ends, "vss__label2xt1"]
    for index in range(count):
        ends = [f"{nets[index]}__a_{index}_0t0", f"{nets[index + 1]}__label{index}xt1"]
        if index == shorted:
            ends[1] = f"{nets[index]}__label{index}xt1"
        pieces += [*ends, f"vss__label2xt{index + 4}"]
        lines.append(f"X{index} {ends[0]} {ends[1]} vss__label2xt{index + 4} sky130_fd_pr__res_xhigh_po_0p69 l=12")
    lines.append(f"X{count} {dummy_ends[0]} {dummy_ends[1]} vss__label2xt1 sky130_fd_pr__res_xhigh_po_0p69 l=12")
    for index, piece in enumerate(pieces):
        net = piece.split("__")[0]
        lines.append(f"Rw{index} {net} {piece} {500 if net == 'vss' else 10}")
    lines += ["Cw0 p__a_0_0t0 vss 5.7e-16", ".ends rstring_8x0p69_l12", ""]
    return "\n".join(lines)


def test_rc_string_simulates_by_net(tmp_path):
    (tmp_path / "rstring_8x0p69_l12.spice").write_text(rc_string())
    print("measuring a demo string whose nets are split into pieces")
    results = bench.measure(["rstring_8x0p69_l12"], tmp_path, tmp_path / "run")
    print(bench.describe(results[0]))
    assert (len(results[0]["units"]), results[0]["dummies"]) == (8, 1)
    # Eight units of the hand figure and 16 wire resistors of 10 ohm in the current's path
    assert results[0]["measured"] == pytest.approx(302818.3 + 160.0, rel=1e-4)


@pytest.mark.parametrize("text, message", [
    (rc_string(shorted=3), "unit X3 has both ends on n3"),
    (rc_string(dummy_ends=("vss__label2xt2", "p__label0xt9")), "extraction holds 9 units, the cell draws 8"),
    (rc_string(dummy_ends=("p__label0xt9", "vss__label2xt2")), "extraction holds 9 units, the cell draws 8"),
    (rc_string(count=7), "extraction holds 7 units, the cell draws 8"),
])
def test_rc_string_misplaced_unit_fails(tmp_path, text, message):
    (tmp_path / "rstring_8x0p69_l12.spice").write_text(text)
    with pytest.raises(bench.MeasurementError, match=message):
        bench.measure(["rstring_8x0p69_l12"], tmp_path, tmp_path / "run")


def test_extracted_strings_match_hand_figure():
    cells = sorted(STRINGS)
    print(f"measuring {len(cells)} extracted strings")
    results = bench.measure(cells, ROOT / "build" / "extracted", ROOT / "build" / "extracted_resistance")
    assert not check_all(results, bench.describe, bench.compare, "cell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.MeasurementError, match=r"no extracted netlist .*rstring_8x0p69_l12.spice"):
        bench.measure(["rstring_8x0p69_l12"], tmp_path, tmp_path / "run")


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(bench.MeasurementError, match=r"nokit_string is not a signed-off string"):
        bench.measure(["nokit_string"], tmp_path, tmp_path / "run")


def test_netlist_read_with_continuations(tmp_path):
    path = tmp_path / "demo.spice"
    path.write_text(NETLIST)
    name, ports, devices = bench.read_netlist(path)
    assert (name, ports) == ("demo", ["p", "m", "vss"])
    assert [(device["w"], device["l"]) for device in devices] == [(0.69, 12.0), (0.35, 6.0), (0.69, 12.0)]


@pytest.mark.parametrize("text, message", [
    ("\x00\x01garbled \xff", "NUL byte at offset 0, so the netlist is no text"),
    (NETLIST.replace("X0 p n1", "X0 p\x00 n1"), "NUL byte at offset"),
    (".subckt demo p m vss\nX0 p m vss sky130_fd_pr__res_xhigh_po_0p69 l=twelve\n.ends\n", "no readable l"),
    (".subckt demo p m vss\nX0 p m vss sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=12\n.ends\n",
     "parameter w besides l"),
    (".subckt demo p m vss\nX0 p m vss sky130_fd_pr__res_xhigh_po w=0.69 l=12 mult=2\n.ends\n",
     "parameter mult besides w and l"),
    (".subckt demo p m vss\nX0 p m sky130_fd_pr__res_xhigh_po_0p69 l=12\n.ends\n", "has 2 terminals, not the 3"),
    (NETLIST.replace(".ends demo", "R99 p m\n.ends demo"), "line 8: resistor R99 is not two nodes and a value: 'R99 p m'"),
    (NETLIST.replace(".ends demo", "R99 p m 1k\n.ends demo"), "line 8: resistor R99 has no readable positive value"),
    (NETLIST.replace(".ends demo", "D99 p vss ndiode\n.ends demo"), "line 8: D99 is no device, resistor or capacitor"),
    (".subckt demo p m vss\nX0 p m vss sky130_fd_pr__res_xhigh_po\n.ends\n", "no readable w and l"),
    (".subckt demo p m vss\nX0 p m vss nokit_res l=1 w=1\n.ends\n", "is a nokit_res, not a res_xhigh_po"),
    (".subckt demo p m vss\nCw0 p m 1e-15\n.ends\n", "no res_xhigh_po device"),
    (".subckt demo p vss\nX0 p vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1\n.ends\n", "has no port m"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "demo.spice"
    path.write_text(text, errors="replace")
    with pytest.raises(bench.MeasurementError, match=message):
        bench.read_netlist(path)


def test_hand_figure_of_the_signed_off_sizes():
    # Hand figure from the kit values: 8 (2000 * 11.9408 / 0.634 + 2 * 188.2 / 2.044)
    assert bench.hand_resistance(0.69, 12.0, 8) == pytest.approx(302818.3, rel=1e-6)
    # Below 0.69 um the crowding term takes 0.0672 * 0.34 um more off the width
    assert bench.hand_resistance(0.35, 6.0, 4) == pytest.approx(176171.4, rel=1e-6)


@pytest.mark.parametrize("measured, expected", [(105.01, 100.0), (100.0, 105.27), (94.99, 100.0), (100.0, 94.99)])
def test_difference_just_past_limit_fails(measured, expected):
    with pytest.raises(bench.MeasurementError, match=r"past 5 %"):
        bench.compare(measured, expected)


@pytest.mark.parametrize("measured, expected", [(104.99, 100.0), (100.0, 104.99), (95.01, 100.0), (100.0, 95.3)])
def test_difference_within_limit_passes(measured, expected):
    assert abs(bench.compare(measured, expected)) <= 0.05


@pytest.mark.parametrize("measured, expected", [(float("nan"), 100.0), (100.0, float("inf")), ("100", 100.0),
                                                (None, 100.0), (0.0, 100.0), (100.0, -5.0)])
def test_garbled_figure_fails(measured, expected):
    with pytest.raises(bench.MeasurementError, match=r"not a number|not positive"):
        bench.compare(measured, expected)


@pytest.mark.parametrize("text", ["", "v(p0) = 1.0\n", "v(p0) = 1.0\nv(p1) = abc\n", "error: no such vector\n"])
def test_garbled_ngspice_output_fails(text):
    with pytest.raises(bench.MeasurementError):
        bench.read_voltages(text, 2)


def test_voltages_read_in_order():
    assert bench.read_voltages("v(p1) = 2.5e-01\nnoise\nv(p0) = 3.0e-01\n", 2) == [0.3, 0.25]


def test_main_refuses_an_unread_line(tmp_path, capsys):
    (tmp_path / "rstring_8x0p69_l12.spice").write_text(rc_string().replace(".ends", "R99 p m\n.ends"))
    print("running the check on a demo string with a resistor of no value")
    arguments = ["--extracted", str(tmp_path), "--run", str(tmp_path / "run"), "rstring_8x0p69_l12"]
    assert bench.main(arguments) == 1
    assert "resistor R99 is not two nodes and a value: 'R99 p m'" in capsys.readouterr().out


def test_main_passes_a_demo_string(tmp_path, capsys):
    (tmp_path / "rstring_8x0p69_l12.spice").write_text(rc_string())
    print("running the check on a demo string")
    arguments = ["--extracted", str(tmp_path), "--run", str(tmp_path / "run"), "rstring_8x0p69_l12"]
    assert bench.main(arguments) == 0
    assert "1 of 1 within 5 %" in capsys.readouterr().out
