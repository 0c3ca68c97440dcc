"""Seeded bench runner tests"""

import pytest

from conftest import load_bench

bench = load_bench("seeded_run")

DECK = """* Demo bench
.param out_level=0.5
.param vcm=1.15
vdd vdda 0 {vdd}
.control
op
.endc
.end
"""


def test_voltages_are_read():
    text = "v(vbp) = 2.2123884826e+00\nv(xamp.tail) = 2.436\n"
    assert bench.read_voltages(text, ["vbp", "xamp.tail"]) == {"vbp": pytest.approx(2.2123884826),
                                                              "xamp.tail": pytest.approx(2.436)}


@pytest.mark.parametrize("text, message", [
    ("v(vbn) = 0.8\n", "v\\(vbp\\) 0 times"),
    ("v(vbp) = 2.2\nv(vbp) = 2.3\n", "v\\(vbp\\) 2 times"),
    ("v(vbp) = nan\n", "not finite"),
    ("v(vbp) = 2.2.2\n", "unreadable"),
    ("", "0 times"),
])
def test_missing_or_garbled_voltage_fails(text, message):
    with pytest.raises(bench.MeasurementError, match=message):
        bench.read_voltages(text, ["vbp"])


def test_level_follows_the_row():
    assert bench.output_level("out_level", {"out_level": "-0.125"}) == pytest.approx(1.025)
    assert bench.output_level("out_level", {"out_level": "1.125"}) == pytest.approx(2.275)
    assert bench.output_level("1.65", {}) == pytest.approx(1.65)


@pytest.mark.parametrize("given, message", [({}, "does not set"), ({"out_level": "high"}, "is no number")])
def test_level_without_the_row_fails(given, message):
    with pytest.raises(bench.MeasurementError, match=message):
        bench.output_level("out_level", given)


def test_bench_takes_the_row_parameter_and_the_seeds(tmp_path):
    text = bench.bench_deck(DECK, tmp_path / "header.spice", tmp_path / "cells.spice", [],
                            ".nodeset v(vbp)=2.2\n", {"out_level": "1.125"})
    print(text)
    lines = text.splitlines()
    assert lines[0] == "* Demo bench"
    assert ".param out_level=0.5" not in lines
    assert ".param vcm=1.15" in lines
    assert lines.index(".nodeset v(vbp)=2.2") == lines.index(".control") - 1
    assert f'.include "{tmp_path / "header.spice"}"' in lines


@pytest.mark.parametrize("text, message", [
    (".param a=1\n.control\n.endc\n", "no title line"),
    ("", "no title line"),
    ("* Demo\nvdd a 0 1\n", "0 .control lines"),
    ("* Demo\n.control\n.endc\n.control\n.endc\n", "2 .control lines"),
])
def test_garbled_bench_fails(tmp_path, text, message):
    with pytest.raises(bench.MeasurementError, match=message):
        bench.bench_deck(text, tmp_path / "h", tmp_path / "c", [], "", {})


def test_seeds_name_each_copy():
    text = bench.nodesets(["", "xup."], {"vbp": 2.2}, {"nbias": 0.9}, {"tail": 2.4})
    print(text)
    assert text.splitlines() == [".nodeset v(vbp)=2.2 v(xbias.nbias)=0.9 v(xamp.tail)=2.4",
                                 ".nodeset v(xup.vbp)=2.2 v(xup.xbias.nbias)=0.9 v(xup.xamp.tail)=2.4"]


def test_seeds_break_into_short_lines():
    nets = {f"n{index}": 1.0 for index in range(bench.PER_LINE + 1)}
    lines = bench.nodesets([""], {}, {}, nets).splitlines()
    assert [len(line.split()) - 1 for line in lines] == [bench.PER_LINE, 1]


def test_seeds_of_whole_nets_leave_out_the_pieces():
    nets = {"fold_out": 0.16, "fold_out__a_331_2751n3": 0.159}
    assert bench.nodesets([""], {}, {}, nets, pieces=False) == ".nodeset v(xamp.fold_out)=0.16\n"
    assert "fold_out__a_331_2751n3" in bench.nodesets([""], {}, {}, nets)


def test_every_node_of_an_instance_is_read():
    text = ("vbp = 2.2\nxamp.fold_out = 1.587411e-01\nxamp.fold_out__a_331_2751n3 = 1.59e-01\n"
            "m.xamp.x0.msky130_fd_pr__nfet_g5v0d10v5#body = 4.78e-07\nxbias.nbias = 0.9\n")
    assert bench.read_nodes(text, "xamp") == {"fold_out": pytest.approx(0.1587411),
                                             "fold_out__a_331_2751n3": pytest.approx(0.159)}


@pytest.mark.parametrize("text, message", [("vbp = 2.2\n", "no node of xamp"), ("xamp.tail = nan\n", "not finite"),
                                           ("xamp.tail = 2.4.1\n", "unreadable")])
def test_missing_or_garbled_node_fails(text, message):
    with pytest.raises(bench.MeasurementError, match=message):
        bench.read_nodes(text, "xamp")


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_environment_fails(tmp_path, monkeypatch, missing):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* file\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv(missing)
    with pytest.raises(bench.MeasurementError, match=f"{missing} is not set"):
        bench.environment()


def test_environment_naming_no_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(bench.MeasurementError, match="names no file"):
        bench.environment()


def test_row_parameters_leave_out_the_standard_ones(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_OUT_LEVEL", "0.5")
    found = bench.parameters()
    assert found["out_level"] == "0.5"
    assert "corner" not in found


@pytest.mark.parametrize("head, folder", [("* residue_amp, extracted by Magic\n", "extracted"),
                                          ("** sch_path: xschem/residue_amp.sch\n", "xschem")])
def test_other_cells_follow_the_kind_of_netlist(tmp_path, monkeypatch, head, folder):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(head)
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "build" / folder).mkdir(parents=True)
    (tmp_path / "build" / folder / "bias_generator.spice").write_text("* bias\n")
    assert bench.other_cells(netlist, ["bias_generator"]) == [tmp_path / "build" / folder / "bias_generator.spice"]


def test_missing_other_cell_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* residue_amp, extracted by Magic\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.MeasurementError, match="no netlist .*bias_generator.spice"):
        bench.other_cells(netlist, ["bias_generator"])
