"""Measurement helper tests"""

import re

import pytest

from sakcyclecells.measurement import (MeasurementError, check_all, compare, device_parts, net_of,
                                       ngspice_trouble, read_printed, read_single, read_sizes, read_subcircuit, report,
                                       run_ngspice)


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
                                           ("c0 = inf\nc1 = 1\n", "not finite"),
                                           ("c0 = 1e-15\nc1 = 2e-15\nc0 = 3e-15\n", "printed the capacitance c0 twice"),
                                           ("c0 = 3e-15\nc1 = 2e-15\nc0 = 1e-15\n", "printed the capacitance c0 twice"),
                                           ("c0 = 1e-15\nc0 = 1e-15\nc1 = 2e-15\n", "printed the capacitance c0 twice"),
                                           ("c0 = 1e-15\nc1 = 2e-15\nc2 = 3e-15\n", "c2, past the 2 asked for")])
def test_read_printed_garbled_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_printed(text, "c", 2, "capacitance")


NETLIST = """* cell, extracted by Magic
.subckt cell a
+ b
X1 a b nokit_device w=1 l=2
R1 a b 1.5
C1 a
+ b 2e-15
.ends cell
"""


def read_device(words):
    plain, params = device_parts(words)
    return {"name": words[0], "nodes": plain[1:-1], "sizes": read_sizes(words, params, ("w", "l"))}


@pytest.mark.parametrize("count", [0, -1, 2.0, True, None])
def test_read_printed_without_a_count_fails(count):
    with pytest.raises(MeasurementError, match="not a count of one or more"):
        read_printed("c0 = 1e-15\nc1 = 2e-15\n", "c", count, "capacitance")


def test_read_subcircuit(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    subcircuit = read_subcircuit(path, ["a", "b"], read_device)
    assert (subcircuit.name, subcircuit.ports) == ("cell", ["a", "b"])
    assert subcircuit.devices == [{"name": "X1", "nodes": ["a", "b"], "sizes": [1.0, 2.0]}]
    assert subcircuit.resistors == [{"name": "R1", "nodes": ["a", "b"], "value": 1.5}]
    assert subcircuit.capacitors == [{"name": "C1", "nodes": ["a", "b"], "value": 2e-15}]
    with pytest.raises(MeasurementError, match="has no port c"):
        read_subcircuit(path, ["c"], read_device)


@pytest.mark.parametrize("text, message", [(None, "no extracted netlist"),
                                           (".subckt a x\n.ends\n.subckt b y\n.ends\n", "found 2"),
                                           ("garbage\n", "found 0")])
def test_read_subcircuit_bad_input_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_subcircuit(path, [], read_device)


@pytest.mark.parametrize("line, message", [
    ("Cw99 a b", "capacitor Cw99 is not two nodes and a value"),
    ("R99 a b", "resistor R99 is not two nodes and a value"),
    ("R99 a b 1 tc1=0.1", "resistor R99 is not two nodes and a value"),
    ("R99 a=1 b 1", "resistor R99 is not two nodes and a value"),
    ("R99 a b 1k", "resistor R99 has no readable positive value"),
    ("R99 a b 1_0", "resistor R99 has no readable positive value"),
    ("R99 a b 0", "resistor R99 has no readable positive value"),
    ("C99 a b -1e-15", "capacitor C99 has no readable positive value"),
    ("C99 a b nan", "capacitor C99 has no readable positive value"),
    ("C99 a b 1e999", "capacitor C99 has no readable positive value"),
    ("r1 a b 2", "element r1 is named twice"),
    ("L99 a b 1e-9", "L99 is no device, resistor or capacitor"),
    (".include other.spice", ".include is no device, resistor or capacitor"),
    (".param x=1", ".param is no device, resistor or capacitor"),
    ("garbage", "garbage is no device, resistor or capacitor"),
    ("X99 a b nokit_device w=1", "device X99 has no readable w and l"),
    ("X99 a b nokit_device w=1 l=0", "device X99 has no readable w and l"),
    ("X99 a b nokit_device w=1 l=2 mult=2", "device X99 has parameter mult besides w and l"),
    ("X99 a b nokit_device w=1 w=2 l=1", "device X99 has an empty or repeated parameter w=2"),
    ("X99 a b nokit_device w=1 =2 l=1", "device X99 has an empty or repeated parameter =2"),
    ("X99 a b w=1 nokit_device l=2", "device X99 has nokit_device after its parameters"),
])
def test_read_subcircuit_unparsed_line_fails(tmp_path, line, message):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace(".ends cell", f"{line}\n.ends cell"))
    print(f"reading a netlist with the line {line!r}")
    with pytest.raises(MeasurementError, match=f"line 8: {re.escape(message)}.*{re.escape(repr(line))}"):
        read_subcircuit(path, [], read_device)


@pytest.mark.parametrize("text, message", [
    (NETLIST + "R5 a b 1\n", "line 9: line outside the subcircuit cell"),
    (NETLIST.replace(".subckt", "R5 a b 1\n.subckt"), "line 2: line outside the subcircuit cell"),
    (NETLIST.replace(".subckt", "+ a b\n.subckt"), "line 2: line outside the subcircuit cell: '\\+ a b'"),
    (NETLIST.replace(".ends cell\n", ""), "subcircuit cell has no .ends line"),
    (NETLIST.replace(".ends cell", ".ends other"), "line 8: .ends other does not close cell"),
    (NETLIST.replace(".ends cell", ".ends\n.end"), "line 9: line outside the subcircuit cell"),
    (NETLIST.replace(".subckt cell a", ".subckt cell a w=1"), "subcircuit cell has parameters"),
])
def test_read_subcircuit_line_outside_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_subcircuit(path, [], read_device)


@pytest.mark.parametrize("data, message", [
    (NETLIST.replace("R1 a b", "R1 a\0 b").encode(), f"NUL byte at offset {NETLIST.index('R1 a') + 4}, so"),
    (b"\0" + NETLIST.encode(), "NUL byte at offset 0"),
    (NETLIST.encode() + b"\0", f"NUL byte at offset {len(NETLIST)}"),
    (NETLIST.replace("R1 a b", "R1 a\xff b").encode("latin-1"), f"byte at offset {NETLIST.index('R1 a') + 4} is no UTF-8"),
])
def test_read_subcircuit_binary_fails(tmp_path, data, message):
    path = tmp_path / "cell.spice"
    path.write_bytes(data)
    with pytest.raises(MeasurementError, match=message):
        read_subcircuit(path, [], read_device)


def test_read_subcircuit_bare_ends_passes(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace(".ends cell", ".ends"))
    assert read_subcircuit(path, [], read_device).name == "cell"


CLEAN_RUN = """
Note: No compatibility mode selected!


Circuit: * extracted network capacitance

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  1.00000e+06
No. of Data Rows : 1
c0 = 1.417985e-13
Note: Simulation executed from .control section
"""


def test_single_value_is_read():
    assert read_single("x\nopen_gain_db = 6.68e+01\n", "open_gain_db", "gain") == pytest.approx(66.8)


@pytest.mark.parametrize("text, message", [("", "0 times"), ("a = 1\na = 2\n", "2 times"), ("a = oops\n", "unreadable"),
                                           ("a = inf\n", "not finite")])
def test_missing_or_garbled_single_value_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_single(text, "a", "value")


def test_ngspice_trouble_passes_a_clean_run():
    assert ngspice_trouble(CLEAN_RUN) == []


@pytest.mark.parametrize("line", ["ap_error = 1.248400e-02", "fb_error_mv = -2.97800e-01", "error_total = 3"])
def test_ngspice_trouble_passes_a_figure_named_for_an_error(line):
    assert ngspice_trouble(CLEAN_RUN + line + "\n") == []


@pytest.mark.parametrize("line", ["ap_error = nan", "ap_error = 1.2e-02 failed", "Error: ap_error = 1e-3",
                                  "ap_error = 1e-2 error"])
def test_ngspice_trouble_finds_a_fault_beside_a_figure(line):
    assert ngspice_trouble(CLEAN_RUN + line + "\n") == [line.strip()]


@pytest.mark.parametrize("line", [
    "Warning: 'r.x0.r99 top0 0 ' is not a valid resistor instance line, ignored!",
    "warning, can't find model 'nokit_model' from line",
    "Error on line 606 or its substitute:",
    "ERROR: no such vector c0",
    "Unknown device type: q.x0.q1",
    "Note: can't find init file.",
    "Warning: singular matrix:  check node a",
    "Warning: source stepping failed",
    "doAnalyses: TRAN:  Timestep too small",
    "    Simulation interrupted due to error!",
    "run simulation(s) aborted",
])
def test_ngspice_trouble_finds_a_fault(line):
    assert ngspice_trouble(CLEAN_RUN + line + "\n") == [line.strip()]


DECK = """* Divider
R1 a0 0 1000
I1 0 a0 1e-3
.control
set num_threads=1
op
print v(a0)
.endc
.end
"""


def test_run_ngspice_clean_deck_passes(tmp_path):
    print("running a clean deck")
    _, output = run_ngspice(DECK, tmp_path, "clean")
    assert read_printed(output, "v(a", 1, "voltage") == [pytest.approx(1.0)]


@pytest.mark.parametrize("line, message", [("R99 a0 b", "not a valid resistor instance line, ignored"),
                                           ("C99 a0 0", "not a valid capacitor instance line, ignored"),
                                           ("X99 a0 0 nokit_cell", "exited with 1")])
def test_run_ngspice_ignored_line_fails(tmp_path, line, message):
    print(f"running a deck with the line {line!r}")
    with pytest.raises(MeasurementError, match=message):
        run_ngspice(DECK.replace(".control", f"{line}\n.control"), tmp_path, "ignored")


def test_run_ngspice_in_a_relative_folder_passes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _, output = run_ngspice(DECK, "relative/run", "clean")
    print(output)
    assert (tmp_path / "relative" / "run" / "clean.log").is_file()


def test_run_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nokit"))
    with pytest.raises(MeasurementError, match="ngspice did not run"):
        run_ngspice(DECK, tmp_path, "missing")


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


def test_report_without_results_fails(capsys):
    checker = lambda m, e: compare(m, e, 0.05, "x", "u")
    assert report(lambda: [], describe, checker, "name", "demo", 0.05) == 1
    assert "fail: demo: no results to compare" in capsys.readouterr().out
