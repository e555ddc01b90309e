# ==============================================================================
# test_quasistatic.py    Quasi-static second opinion of the detect bench
# ==============================================================================

import numpy as np
import pytest

from fleck.detector.quasistatic import POINTS, agree, quasistatic_average, read_sweep
from fleck.errors import BenchError


def exponential(bias, amplitude, slope=1 / 0.0336, current=10e-9):
    gate = np.linspace(bias - 1.2 * amplitude, bias + 1.2 * amplitude, POINTS)
    return gate, current * np.exp((gate - bias) * slope)


def test_average_of_an_exponential_is_the_bessel_function():
    """Hand calculation: I0 exp(v / (n UT)) averaged over a cosine of
    amplitude A is I0 times the modified Bessel function I0(A / (n UT))."""
    bias, amplitude, slope = 0.37, 0.0135, 1 / 0.0336
    gate, current = exponential(bias, amplitude, slope)
    expected = 10e-9 * (np.i0(amplitude * slope) - 1.0)
    assert quasistatic_average(gate, current, bias, amplitude) == pytest.approx(expected, rel=2e-3)
    # square law: doubling the amplitude gives about four times the current
    gate, current = exponential(bias, 2 * amplitude, slope)
    assert quasistatic_average(gate, current, bias, 2 * amplitude) / expected == pytest.approx(4, rel=0.05)


def test_sweep_short_of_the_swing_fails():
    gate, current = exponential(0.37, 0.01)
    with pytest.raises(BenchError, match="does not cover"):
        quasistatic_average(gate, current, 0.37, 0.02)


@pytest.mark.parametrize("bench, average, result", [
    (1.19e-10, 1e-10, True), (1.21e-10, 1e-10, False),
    (0.81e-10, 1e-10, True), (0.79e-10, 1e-10, False),
    (-1e-10, 1e-10, False), (2e-10, 1e-10, False), (1e-10, 2e-10, False)])
def test_agreement_just_either_side_and_in_both_orders(bench, average, result):
    assert agree(bench, average) is result


def test_average_of_the_wrong_sense_fails():
    with pytest.raises(BenchError, match="not positive"):
        agree(1e-10, -1e-10)


def test_garbled_or_short_sweep_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("0.1 1e-9\n0.2 2e-9\n")
    with pytest.raises(BenchError, match="not 201 of 2"):
        read_sweep(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("volts amps\n")
    with pytest.raises(BenchError, match="not readable"):
        read_sweep(garbled)
    with pytest.raises(BenchError, match="not readable"):
        read_sweep(tmp_path / "absent.txt")
