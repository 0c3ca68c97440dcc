"""Comparator bench tests"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sakcyclecells.measurement import MeasurementError, models_path, read_single, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "xschem" / "comparator.spice"
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"
# Largest trip point of the extracted comparator from stiff sources, which only an imbalance of the
# layout's capacitances between the two halves moves
STATIC_LIMIT_MV = 2.0


def core_netlist():
    """Return the comparator's schematic netlist with its subcircuit renamed comparator_core."""
    if not NETLIST.is_file():
        raise AssertionError(f"no {NETLIST}; run make netlists")
    text = NETLIST.read_text()
    renamed, count = re.subn(r"(?m)^\.subckt comparator ", ".subckt comparator_core ", text)
    assert count == 1, f"{NETLIST} does not hold one comparator subcircuit"
    return renamed


def run_bench(bench, wrapper, folder):
    """Run a comparator bench at tt on the schematic netlist, the comparator given by a wrapper case or
    by the netlist itself, returning ngspice's output and whether it ran clean."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    core = folder / "core.spice"
    if wrapper:
        core.write_text(core_netlist())
        cells = [f'.include "{core}"', f'.include "{CASES / wrapper}"']
    else:
        cells = [f'.include "{NETLIST}"']
    deck = "\n".join([f"* Comparator bench {bench} with {wrapper or 'the comparator'}",
                      f'.lib "{models_path()}" tt', ".temp 27", ".param vdd=3.3", ".param vddl=1.8", *cells,
                      *(ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:], ""])
    print(f"running {bench} with {wrapper or 'the comparator'} in {folder}")
    try:
        _, output = run_ngspice(deck, folder, bench)
        return output, True
    except MeasurementError:
        return (folder / f"{bench}.log").read_text(), False


# Every run of the tests, started together, since each ngspice run holds one core
RUNS = {("comparator_offset", None), ("comparator_offset", "comparator_shifted.sp"),
        ("comparator_offset", "comparator_stuck.sp"), ("comparator_timing", None),
        ("comparator_timing", "comparator_shifted.sp"), ("comparator_timing", "comparator_delayed.sp"),
        ("comparator_timing", "comparator_stuck.sp")}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator_benches")
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        futures = {key: pool.submit(run_bench, key[0], key[1], folder / f"{key[0]}_{Path(key[1] or 'plain').stem}")
                   for key in RUNS}
        return {key: future.result() for key, future in futures.items()}


def clean_output(runs, bench, wrapper):
    output, clean = runs[(bench, wrapper)]
    assert clean, f"{bench} did not run clean with {wrapper or 'the comparator'}"
    return output


@pytest.fixture(scope="module")
def offsets(runs):
    return (clean_output(runs, "comparator_offset", None),
            clean_output(runs, "comparator_offset", "comparator_shifted.sp"))


@pytest.fixture(scope="module")
def timings(runs):
    return clean_output(runs, "comparator_timing", None), runs


@pytest.mark.parametrize("figure", ["offset_lo_mv", "offset_hi_mv"])
def test_offset_follows_a_series_source(offsets, figure):
    plain, shifted = (read_single(text, figure, figure) for text in offsets)
    print(f"{figure}: {plain} mV, with 7 mV in series with the signal input {shifted} mV")
    assert shifted - plain == pytest.approx(-7.0, abs=1.0)


def test_offset_figure_is_the_lower_threshold(offsets):
    plain, _ = offsets
    assert read_single(plain, "offset_mv", "offset") == read_single(plain, "offset_lo_mv", "offset")


def test_offset_of_a_stuck_comparator_is_not_printed(runs):
    output, clean = runs[("comparator_offset", "comparator_stuck.sp")]
    assert not clean
    assert not re.search(r"(?m)^offset\w*\s*=", output)


def test_timing_figures_are_printed(timings):
    plain, _ = timings
    for figure in ("decision_ns", "wrong_decisions", "kickback_uv", "trip_shift_mv", "idd_ua"):
        value = read_single(plain, figure, figure)
        print(f"{figure} = {value}")
    assert read_single(plain, "wrong_decisions", "count") == 0


def test_trip_points_follow_a_series_source(timings):
    plain, runs = timings
    shifted = clean_output(runs, "comparator_timing", "comparator_shifted.sp")
    for figure in ("trip_lo_mv", "trip_hi_mv"):
        before, after = read_single(plain, figure, figure), read_single(shifted, figure, figure)
        print(f"{figure}: {before} mV, with 7 mV in series {after} mV")
        assert after - before == pytest.approx(-7.0, abs=0.05)


def test_decision_time_counts_from_the_strobe(timings):
    plain, runs = timings
    delayed = clean_output(runs, "comparator_timing", "comparator_delayed.sp")
    before, after = read_single(plain, "decision_ns", "time"), read_single(delayed, "decision_ns", "time")
    print(f"decision {before} ns, through 2 ns delay lines {after} ns")
    assert after - before == pytest.approx(2.0, abs=0.1)


def test_timing_of_a_stuck_comparator_is_not_printed(runs):
    output, clean = runs[("comparator_timing", "comparator_stuck.sp")]
    assert not clean
    assert not re.search(r"(?m)^(decision_ns|idd_ua|kickback_uv)\s*=", output)


def test_extracted_layout_is_balanced(tmp_path):
    if not EXTRACTED.is_file():
        raise AssertionError(f"no {EXTRACTED}; run make extracted")
    body = (CASES / "comparator_static_trip.sp").read_text().splitlines()
    deck = "\n".join([body[0], f'.lib "{models_path()}" tt', f'.include "{EXTRACTED}"', *body[1:], ""])
    print(f"running the static trip deck on {EXTRACTED}")
    _, output = run_ngspice(deck, tmp_path, "static_trip")
    for figure in ("static_lo_mv", "static_hi_mv"):
        value = read_single(output, figure, figure)
        print(f"{figure} = {value:.3f}")
        assert abs(value) <= STATIC_LIMIT_MV
