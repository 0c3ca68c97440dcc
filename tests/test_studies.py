"""Study script tests"""

import importlib.util
from pathlib import Path

import pytest

from sakcyclecells.measurement import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


def load_study(name):
    """Import a study script by its path."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


comparator_input = load_study("comparator_input")
amp_gm = load_study("amp_gm")


def test_hand_input_capacitance():
    # 2 um2 of channel, 8 um of overlap edge on the returning device and 16 um on the pair's side
    expected = 2.0 * comparator_input.OXIDE + 24 * comparator_input.OVERLAP + 5.0
    print(f"hand figure with 5 fF of wiring: {expected:.2f} fF")
    assert comparator_input.hand_capacitance(5.0) == pytest.approx(expected)
    assert comparator_input.OXIDE == pytest.approx(2.977, abs=0.001)


def test_wiring_sums_both_ends():
    text = "Cw1 inp vss 1e-15\nCw2 xa inp 2.5e-15\nCw3 inn vss 9e-15\nX1 inp a b c model w=1\n"
    assert comparator_input.wiring(text, "inp") == pytest.approx(3.5)


@pytest.mark.parametrize("text, message", [("Cw3 inn vss 9e-15\n", "no wiring"), ("", "no wiring"),
                                           ("Cw1 inp vss 1e-15x\n", "unreadable")])
def test_garbled_wiring_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        comparator_input.wiring(text, "inp")


def test_input_capacitance_past_the_tolerance_fails():
    with pytest.raises(MeasurementError, match="past 25 %"):
        comparator_input.compare(26.7, 21.35, comparator_input.TOLERANCE, "input capacitance", "fF")
    with pytest.raises(MeasurementError, match="past 25 %"):
        comparator_input.compare(16.0, 21.35, comparator_input.TOLERANCE, "input capacitance", "fF")


def test_gm_deck_refuses_a_missing_netlist(monkeypatch, tmp_path):
    monkeypatch.setattr(amp_gm, "ROOT", tmp_path)
    with pytest.raises(MeasurementError, match="no netlist"):
        amp_gm.deck("models.lib", "tt", 27, 3.3)


def test_gm_deck_reads_the_pair():
    text = amp_gm.deck("models.lib", "ss", 125, 2.97)
    assert ".lib \"models.lib\" ss" in text and ".temp 125" in text and amp_gm.DEVICE in text
