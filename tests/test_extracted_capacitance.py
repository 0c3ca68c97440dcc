"""Extracted network capacitance tests"""

from pathlib import Path

import pytest

from conftest import load_bench
from sakcyclecells.measurement import check_all

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "cap_network.spice"


bench = load_bench("extracted_capacitance")


def femtofarads(values):
    """Scale capacitances in F to fF, since pytest.approx allows 1e-12 of absolute error by default."""
    return {name: value * 1e15 for name, value in values.items()}

DEMO = """* demo, extracted by Magic
.subckt cap_network sum cs_top cs1 cs2 cf vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 cs_top cs1 sky130_fd_pr__cap_mim_m3_1 l=4
+ w=4
X2 cs_top cs2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 sum cf sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 sum cf sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 cs1 cs_top 1e-15
Cw1 sum cf 2e-15
Cw2 cs2 sum 0.5e-15
Cw3 cf cs_top 0.25e-15
Cw4 sum cs_top 3e-15
.ends cap_network
"""
DEMO_COUNTS = {"cs1": 1, "cf": 2, "cs2": 1}

DEMO_RC = """* demo, extracted by Magic with wire resistance
.subckt cap_network sum cs_top cs1 cs2 cf vss
X0 vss__label0xt8 vss__label0xt9 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 cs_top__label5xt14 cs1__label1xt1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 cs_top__label5xt4 cs2__label3xt2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 sum__label4xt0 cf__label2xt7 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 sum__label4xt5 cf__label2xt5 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Rw0 sum sum__label4xt0 0.6
Rw1 cs_top cs_top__label5xn0 3.3
Rw2 cs_top__label5xn0 cs_top__label5xt14 120
Rw3 cs_top__label5xn0 cs_top__label5xt4 10
Rw4 sum__label4xt0 sum__label4xt5 4.9
Rw5 cs1 cs1__label1xt1 2
Rw6 cs2 cs2__label3xt2 2
Rw7 cf cf__label2xt7 2
Rw8 cf__label2xt7 cf__label2xt5 2
Rw9 vss vss__label0xt8 5
Rw10 vss__label0xt8 vss__label0xt9 5
Cw0 cs1__label1xt1 cs_top__label5xn0 1e-15
Cw1 sum__label4xt0 cf__label2xt7 1.5e-15
Cw2 cf__label2xt5 sum__label4xt5 0.5e-15
Cw3 cs2__label3xt2 vss 3e-15
Cw4 cs2__label3xt2 sum__label4xt5 0.5e-15
Cw5 cs_top__label5xt4 sum__label4xt0 3e-15
Cw6 cf__label2xt5 cs_top__label5xt14 0.25e-15
.ends cap_network
"""


def test_extracted_network_matches_hand_figure():
    print(f"measuring the capacitors of {NETLIST}")
    results = bench.measure(NETLIST, ROOT / "build" / "extracted_capacitance")
    assert not check_all(results, bench.describe, bench.compare, "capacitor")
    assert {result["capacitor"]: set(result["couplings"]) for result in results} == {
        "cs1": {"sum"}, "cf": {"cs_top"}, "cs2": {"sum"}}


def test_readings_of_the_network():
    pairs = bench.readings(list(bench.COUNTS), bench.TOPS)
    print(f"port pairs read: {pairs}")
    assert pairs == [("cs1", "cs_top"), ("cf", "sum"), ("cs2", "cs_top"),
                     ("cs1", "sum"), ("cf", "cs_top"), ("cs2", "sum"), ("cs_top", "sum")]


def test_readings_with_one_top_net():
    assert bench.readings(["a", "b"], {"a": "top", "b": "top"}) == [("a", "top"), ("b", "top")]


def test_deck_senses_each_pair_on_its_own_source():
    pairs = bench.readings(list(DEMO_COUNTS), bench.TOPS)
    text = bench.deck("demo.spice", "cap_network", ["sum", "cs_top", "cs1", "cs2", "cf", "vss"], pairs, "models")
    print(text)
    assert "set num_threads=1" in text
    assert "x3 sense3_0 drive3 0 0 0 0 cap_network" in text
    sources = [line.split("i(")[1].split(")")[0] for line in text.splitlines() if line.startswith("let c")]
    assert len(sources) == len(set(sources)) == len(pairs)


def test_hand_figure_of_one_unit():
    # Four by four um: 32 fF of area, 0.15 fF/um on 16 um of perimeter and 0.045 fF at the corners
    assert bench.unit_capacitance(4.0, 4.0) * 1e15 == pytest.approx(34.445)
    assert bench.hand_capacitance(8) * 1e15 == pytest.approx(8 * 34.445)


@pytest.mark.parametrize("ratio", [1.0501, 0.9499])
def test_just_past_five_percent_fails(ratio):
    with pytest.raises(bench.MeasurementError, match="past 5 %"):
        bench.compare(ratio * 100e-15, 100e-15)


@pytest.mark.parametrize("ratio", [1.0499, 0.9501])
def test_just_inside_five_percent_passes(ratio):
    assert bench.compare(ratio * 100e-15, 100e-15) == pytest.approx(ratio - 1)


@pytest.mark.parametrize("measured, expected", [(float("nan"), 1e-13), (1e-13, float("inf")), (-1e-13, 1e-13),
                                                (1e-13, 0.0), ("1e-13", 1e-13), (None, 1e-13)])
def test_garbled_figures_fail(measured, expected):
    with pytest.raises(bench.MeasurementError, match="not (a number|positive)"):
        bench.compare(measured, expected)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.MeasurementError, match=r"no extracted netlist .*cap_network.spice"):
        bench.measure(tmp_path / "cap_network.spice", tmp_path / "run")


def test_netlist_read_with_continuations(tmp_path):
    path = tmp_path / "cap_network.spice"
    path.write_text(DEMO)
    name, ports, units, wiring = bench.read_netlist(path, list(DEMO_COUNTS))
    assert (name, ports) == ("cap_network", ["sum", "cs_top", "cs1", "cs2", "cf", "vss"])
    assert {key: len(value) for key, value in units.items()} == DEMO_COUNTS
    assert wiring == {"cs1": 1e-15, "cf": 2e-15, "cs2": 0.0}


def test_rc_netlist_read_by_net(tmp_path):
    path = tmp_path / "cap_network.spice"
    path.write_text(DEMO_RC)
    print("reading a demo network whose nets are split into pieces")
    name, ports, units, wiring = bench.read_netlist(path, list(DEMO_COUNTS))
    assert {key: len(value) for key, value in units.items()} == DEMO_COUNTS
    assert femtofarads(wiring) == pytest.approx({"cs1": 1.0, "cf": 2.0, "cs2": 0.0})


@pytest.mark.parametrize("broken, message", [
    (DEMO_RC.replace("X1 cs_top__label5xt14 cs1__label1xt1", "X1 cs1__label1xt1 cs_top__label5xt14"),
     "device X1 joins cs1 to cs_top"),
    (DEMO_RC.replace("X0 vss__label0xt8 vss__label0xt9", "X0 sum__label4xt0 sum__label4xt5"),
     "device X0 joins sum to sum"),
    (DEMO_RC.replace("X0 vss__label0xt8 vss__label0xt9", "X0 vss__label0xt8 cf__label2xt5"),
     "device X0 joins vss to cf"),
    (DEMO_RC.replace("X1 cs_top__label5xt14 cs1__label1xt1", "X1 cs_top__label5xt14 cs1xlabel1xt1"),
     "device X1 joins cs_top to cs1xlabel1xt1"),
    (DEMO_RC.replace("X1 cs_top__label5xt14 cs1__label1xt1", "X1 sum__label4xt0 cs1__label1xt1"),
     "device X1 joins sum to cs1, not a capacitor's top net"),
    (DEMO_RC.replace("X3 sum__label4xt0 cf__label2xt7", "X3 cs_top__label5xt4 cf__label2xt7"),
     "device X3 joins cs_top to cf, not a capacitor's top net"),
])
def test_rc_netlist_misplaced_unit_fails(tmp_path, broken, message):
    path = tmp_path / "cap_network.spice"
    path.write_text(broken)
    with pytest.raises(bench.MeasurementError, match=message):
        bench.read_netlist(path, list(DEMO_COUNTS))


@pytest.mark.parametrize("broken, message", [
    (DEMO.replace(".subckt cap_network sum cs_top cs1 cs2 cf vss", ""), "expected one .subckt line, found 0"),
    (DEMO.replace(" cf vss\n", " vss\n", 1), "has no port cf"),
    (DEMO.replace(" cs_top cs1", " cs1", 1), "has no port cs_top"),
    (DEMO.replace("X2 cs_top cs2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4",
                  "X2 cs_top cs2 sky130_fd_pr__cap_mim_m3_1 l=four w=4"), "device X2 has no readable w and l"),
    (DEMO.replace("X2 cs_top cs2 sky130_fd_pr__cap_mim_m3_1", "X2 cs_top cs2 nokit__cap"),
     "device X2 is no two-terminal"),
    (DEMO.replace("X2 cs_top cs2", "X2 cs2 cs_top"), "device X2 joins cs2 to cs_top"),
    ("garbled \x00 text", "NUL byte at offset 8, so the netlist is no text"),
    (DEMO.replace("X1 cs_top cs1", "X1 cs_top\x00 cs1"), f"NUL byte at offset {DEMO.index('X1 cs_top') + 9}, so"),
    (DEMO.replace(".ends", "Cw99 sum cs1\n.ends"), "line 14: capacitor Cw99 is not two nodes and a value: 'Cw99 sum cs1'"),
    (DEMO.replace(".ends", "Cw99 sum cs1 1e-15 m=2\n.ends"), "line 14: capacitor Cw99 is not two nodes and a value"),
    (DEMO.replace(".ends", "Cw99 sum cs1 1.0f\n.ends"), "line 14: capacitor Cw99 has no readable positive value"),
    (DEMO.replace(".ends", "Rw99 sum\n.ends"), "line 14: resistor Rw99 is not two nodes and a value"),
    (DEMO.replace("l=4 w=4", "l=4 w=4 mult=2", 1), "line 3: device X0 has parameter mult besides w and l"),
    (DEMO.replace("X2 cs_top cs2", "X2 cs_top cs2 vss"), "line 6: device X2 is no two-terminal"),
    (DEMO.replace(".ends", ".option scale=1e-6\n.ends"), "line 14: .option is no device, resistor or capacitor"),
    (DEMO.replace("Cw1 sum cf", "Cw0 sum cf"), "line 10: element Cw0 is named twice"),
])
def test_garbled_netlist_fails(tmp_path, broken, message):
    path = tmp_path / "cap_network.spice"
    path.write_text(broken)
    with pytest.raises(bench.MeasurementError, match=message):
        bench.read_netlist(path, list(DEMO_COUNTS))


def test_capacitor_without_top_net_fails(tmp_path):
    path = tmp_path / "cap_network.spice"
    path.write_text(DEMO)
    with pytest.raises(bench.MeasurementError, match="no top net is given for cs2"):
        bench.read_netlist(path, list(DEMO_COUNTS), {"cs1": "cs_top", "cf": "sum"})


def test_wrong_unit_count_fails(tmp_path):
    path = tmp_path / "cap_network.spice"
    path.write_text(DEMO.replace("X4 sum cf", "X4 vss vss"))
    with pytest.raises(bench.MeasurementError, match="cf holds 1 units .*the cell draws 2"):
        bench.measure(path, tmp_path / "run", DEMO_COUNTS)


@pytest.mark.parametrize("text, message", [
    ("c0 = 1.4e-13\nc1 = 2.8e-13\n", "no capacitance for c2"),
    ("c0 = 1.4e-13\nc1 = 2.8e-13\nc2 = 1.4e-13\nc3 = 1e-15\n", "c3, past the 3 asked for"),
    ("c0 = 1.4e-13\nc1 = nan\nc2 = 1.4e-13\n", "not finite"),
    ("c0 = 1.4e-13\nc1 = 2.8e-1x\nc2 = 1.4e-13\n", "unreadable capacitance"),
    ("", "no capacitance for c0, c1, c2"),
])
def test_garbled_ngspice_output_fails(text, message):
    with pytest.raises(bench.MeasurementError, match=message):
        bench.read_capacitances(text, 3)


def test_missing_models_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(bench.MeasurementError, match="no model library .*nokit"):
        bench.models_path()


@pytest.mark.parametrize("text", [DEMO, DEMO_RC], ids=["c", "rc"])
def test_demo_netlist_simulates(tmp_path, capsys, text):
    path = tmp_path / "cap_network.spice"
    path.write_text(text)
    results = bench.measure(path, tmp_path / "run", DEMO_COUNTS)
    for result in results:
        print(bench.describe(result))
    measured = femtofarads({result["capacitor"]: result["measured"] for result in results})
    assert measured == pytest.approx({"cs1": 34.445 + 1.0, "cf": 2 * 34.445 + 2.0, "cs2": 34.445}, rel=1e-3)

    # Check each bottom's coupling to the other top net and the coupling between the top nets
    couplings = {result["capacitor"]: femtofarads(result["couplings"]) for result in results}
    assert couplings["cs1"] == {"sum": pytest.approx(0.0, abs=1e-3)}
    assert couplings["cf"] == {"cs_top": pytest.approx(0.25, rel=1e-3)}
    assert couplings["cs2"] == {"sum": pytest.approx(0.5, rel=1e-3)}
    assert "coupling of cs_top to sum: 3.000 fF" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    (DEMO, "cs1 holds 1 units of [(4.0, 4.0)] um, the cell draws 4"),
    (DEMO.replace(".ends", "Cw99 sum cs1\n.ends"), "capacitor Cw99 is not two nodes and a value: 'Cw99 sum cs1'"),
])
def test_main_exits_non_zero(tmp_path, capsys, text, message):
    path = tmp_path / "cap_network.spice"
    path.write_text(text)
    print("running the check on a demo network that the cell does not draw")
    assert bench.main(["--netlist", str(path), "--run", str(tmp_path / "run")]) == 1
    assert message in capsys.readouterr().out
