"""Loop-gain probe tests"""

import cmath
import math
import re
from pathlib import Path

import numpy as np
import pytest

from sakcyclecells.measurement import MeasurementError, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop_gain.sp"
LOOP = ROOT / "tests" / "cases" / "loop_probe.sp"
PROBES = ("vprobe", "iprobe")
DB_TOLERANCE = 0.1
DEGREE_TOLERANCE = 1.0

# Two ideal loops, the second with less phase margin
LOOPS = {
    "moderate": {"a0": 1000, "pole": 100e3, "rout": 10e3, "cl": 20e-15, "cf": 283.6e-15, "cs": 283.6e-15},
    "lightly_damped": {"a0": 3000, "pole": 50e3, "rout": 40e3, "cl": 20e-15, "cf": 283.6e-15, "cs": 283.6e-15},
}


def bench_probe():
    """Return the probe's sources and control section from the loop-gain bench, refusing a bench without them."""
    lines = BENCH.read_text().splitlines()
    sources = [line for line in lines if line.split() and line.split()[0].lower() in PROBES]
    if sorted(line.split()[0].lower() for line in sources) != sorted(PROBES):
        raise AssertionError(f"{BENCH} does not hold exactly one each of {', '.join(PROBES)}")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise AssertionError(f"{BENCH} does not hold one control section")
    return sources, lines[starts[0]:ends[0]]


def loop_deck(values, sources, control, data):
    """Join the ideal loop, the bench's probe and a line that writes T over frequency."""
    loop = [line for line in LOOP.read_text().splitlines() if line.strip().lower() != ".end"]
    params = ".param " + " ".join(f"{name}={value:g}" for name, value in values.items())
    return "\n".join([*loop, params, *sources, *control, f"wrdata {data} t", ".endc", ".end", ""])


def swap_nodes(line):
    """Return a source line with its two nodes exchanged, which swaps the sign of its injection."""
    words = line.split()
    return " ".join([words[0], words[2], words[1], *words[3:]])


def closed_form(values, frequency):
    """Return T of the ideal loop: the amplifier's gain, the divider of rout and the output load, and beta."""
    s = 2j * math.pi * frequency
    series = values["cf"] * values["cs"] / (values["cf"] + values["cs"])
    gain = values["a0"] / (1 + s / (2 * math.pi * values["pole"]))
    divider = 1 / (1 + s * values["rout"] * (values["cl"] + series))
    return gain * divider * values["cf"] / (values["cf"] + values["cs"])


def closed_form_margin(values):
    """Return the phase margin of the ideal loop in degrees, bisecting for |T| = 1 on a log scale."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(closed_form(values, middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(closed_form(values, low)))


def printed(output, name):
    """Return the one value that ngspice printed under a name, or None."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", output)
    if len(found) > 1:
        raise AssertionError(f"{name} was printed {len(found)} times")
    return float(found[0]) if found else None


def run_probe(values, folder, sources=None):
    """Run the bench's probe on the ideal loop, returning T over frequency and the printed output."""
    bench_sources, control = bench_probe()
    data = Path(folder) / "probe.data"
    _, output = run_ngspice(loop_deck(values, sources or bench_sources, control, data), folder, "probe")
    table = np.loadtxt(data, ndmin=2)
    if table.shape[1] != 3 or len(table) < 2:
        raise AssertionError(f"{data} does not hold frequency, real and imaginary columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2], output


def probe_error(values, frequency, loop_gain):
    """Return the largest differences of the probe's T from the closed form, in dB and in degrees."""
    expected = np.array([closed_form(values, point) for point in frequency])
    decibels = np.abs(20 * np.log10(np.abs(loop_gain) / np.abs(expected)))
    degrees = np.abs(np.degrees(np.angle(loop_gain / expected)))
    return float(decibels.max()), float(degrees.max())


def within(errors):
    return errors[0] <= DB_TOLERANCE and errors[1] <= DEGREE_TOLERANCE


@pytest.mark.parametrize("name", sorted(LOOPS))
def test_probe_matches_closed_form(name, tmp_path):
    values = LOOPS[name]
    print(f"running the probe on the {name} loop")
    frequency, loop_gain, output = run_probe(values, tmp_path)
    errors = probe_error(values, frequency, loop_gain)
    print(f"  T within {errors[0]:.2g} dB and {errors[1]:.2g} degrees over {len(frequency)} points")
    assert within(errors)

    # Compare the printed figures with the closed form
    beta = values["cf"] / (values["cf"] + values["cs"])
    gain_db = 20 * math.log10(abs(closed_form(values, 100.0)) / beta)
    margin = closed_form_margin(values)
    print(f"  gain {printed(output, 'dc_gain_db'):.3f} dB against {gain_db:.3f} dB, "
          f"margin {printed(output, 'phase_margin_deg'):.2f} against {margin:.2f} degrees")
    assert printed(output, "dc_gain_db") == pytest.approx(gain_db, abs=DB_TOLERANCE)
    assert printed(output, "phase_margin_deg") == pytest.approx(margin, abs=DEGREE_TOLERANCE)


@pytest.mark.parametrize("swapped", PROBES)
def test_probe_with_swapped_injection_fails(swapped, tmp_path):
    values = LOOPS["moderate"]
    sources, _ = bench_probe()
    sources = [swap_nodes(line) if line.split()[0].lower() == swapped else line for line in sources]
    print(f"running the probe with {swapped} swapped")
    frequency, loop_gain, _ = run_probe(values, tmp_path, sources)
    errors = probe_error(values, frequency, loop_gain)
    print(f"  T off by up to {errors[0]:.3g} dB and {errors[1]:.3g} degrees")
    assert not within(errors)


def test_closed_form_comparison_catches_a_small_error():
    values = LOOPS["moderate"]
    frequency = np.array([100.0, 1e6, 3e7])
    expected = np.array([closed_form(values, point) for point in frequency])
    print("comparing the closed form with copies 0.11 dB high and 1.1 degrees late")
    assert within(probe_error(values, frequency, expected))
    assert not within(probe_error(values, frequency, expected * 10 ** (0.11 / 20)))
    assert not within(probe_error(values, frequency, expected * cmath.exp(-1j * math.radians(1.1))))


def test_loop_without_crossover_prints_no_figure(tmp_path):
    values = dict(LOOPS["moderate"], a0=1)
    print("running the probe on a loop whose |T| stays below 1")
    with pytest.raises(MeasurementError):
        run_probe(values, tmp_path)
    output = (tmp_path / "probe.log").read_text()
    assert "crossover_hz when" in output and "failed" in output
    assert printed(output, "dc_gain_db") is None
    assert printed(output, "phase_margin_deg") is None
