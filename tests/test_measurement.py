"""Measurement helper tests"""

import pytest

from sakcyclecells.measurement import (MeasurementError, check_all, compare, net_of, read_printed,
                                       read_subcircuit, report)


@pytest.mark.parametrize("measured, expected", [(1.0501, 1.0), (1.0, 1.0527), (0.9499, 1.0)])
def test_compare_just_past_limit_fails(measured, expected):
    with pytest.raises(MeasurementError, match="past 5 %"):
        compare(measured, expected, 0.05, "capacitance", "F")


@pytest.mark.parametrize("measured, expected", [(1.0499, 1.0), (1.0, 1.0499)])
def test_compare_inside_limit_passes(measured, expected):
    assert abs(compare(measured, expected, 0.05, "capacitance", "F")) < 0.05


@pytest.mark.parametrize("value", [float("nan"), "1.0", None, -1.0, True])
def test_compare_garbled_value_fails(value):
    with pytest.raises(MeasurementError, match="not (a number|positive)"):
        compare(value, 1.0, 0.05, "resistance", "ohm")


@pytest.mark.parametrize("node, net", [("sum__label4xt14", "sum"), ("vss__label0xt8", "vss"),
                                       ("net_7_02_14__a_1404_2800t0", "net_7_02_14"), ("cs1", "cs1"),
                                       ("__label1xt0", "__label1xt0"), ("cs1__", "cs1__"), ("a_b", "a_b")])
def test_net_of_maps_pieces_to_their_net(node, net):
    assert net_of(node) == net


def test_read_printed_in_any_order():
    assert read_printed("c1 = 2e-15\nc0 = 1e-15\n", "c", 2, "capacitance") == [1e-15, 2e-15]
    assert read_printed("v(p0) = 0.25\n", "v(p", 1, "voltage") == [0.25]


@pytest.mark.parametrize("text, message", [("c0 = oops\n", "unreadable"), ("c0 = 1e-15\n", "no capacitance for c1"),
                                           ("c0 = inf\nc1 = 1\n", "not finite")])
def test_read_printed_garbled_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_printed(text, "c", 2, "capacitance")


def test_read_subcircuit(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a\n+ b\nR1 a b 1\n.ends\n")
    name, ports, lines = read_subcircuit(path, ["a", "b"])
    assert (name, ports) == ("cell", ["a", "b"])
    with pytest.raises(MeasurementError, match="has no port c"):
        read_subcircuit(path, ["c"])


@pytest.mark.parametrize("text, message", [(None, "no extracted netlist"),
                                           (".subckt a x\n.ends\n.subckt b y\n.ends\n", "found 2"),
                                           ("garbage\n", "found 0")])
def test_read_subcircuit_bad_input_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_subcircuit(path, [])


def results():
    return [{"name": "a", "measured": 1.0, "expected": 1.0}, {"name": "b", "measured": 1.2, "expected": 1.0}]


def describe(result):
    return f"{result['name']}"


def test_check_all_lists_only_failures():
    failures = check_all(results(), describe, lambda m, e: compare(m, e, 0.05, "x", "u"), "name")
    assert len(failures) == 1 and failures[0].startswith("b: ")


def test_report_exit_codes():
    checker = lambda m, e: compare(m, e, 0.05, "x", "u")
    assert report(lambda: results()[:1], describe, checker, "name", "demo", 0.05) == 0
    assert report(results, describe, checker, "name", "demo", 0.05) == 1

    def broken():
        raise MeasurementError("no netlist")
    assert report(broken, describe, checker, "name", "demo", 0.05) == 1
