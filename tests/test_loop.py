# ============================================================================
# test_loop.py   Tian probe and phase margin
# ============================================================================

import math

import numpy as np
import pytest

from gimlet import loop
from gimlet.waveform import MeasurementError

FREQUENCY = np.logspace(3, 9, 2401)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def probe_runs(amplifier, input_ohms, output_ohms):
    """Node voltages and probe current of a loop opened between an amplifier's output and a sense input.

    The output is a Thevenin source -A v_sense behind output_ohms; the sense input is input_ohms to ground.
    """
    # Voltage run: v_sense - v_out = 1, v_out = -A v_sense - Zo v_sense / Zi
    sense = 1 / (1 + amplifier + output_ohms / input_ohms)
    output = sense - 1
    # Current run: 1 A into the joined node; v = -A v + Zo * i_out, v = Zi * i_in, i_out + i_in = 1.
    joined = 1 / ((1 + amplifier) / output_ohms + 1 / input_ohms)
    probe = -joined / input_ohms  # ngspice's current through the probe, from its sense side to the output side
    return output, sense, probe


def test_tian_recovers_the_return_ratio_with_loading():
    amplifier = two_pole(1000, 1e4, 1e7)
    input_ohms = 5e3 / (1 + 2j * math.pi * FREQUENCY * 1e3 * 1e-12)
    output_ohms = np.full(FREQUENCY.shape, 200.0 + 0j)
    expected = amplifier * input_ohms / (input_ohms + output_ohms)
    measured = loop.tian_loop_gain(*probe_runs(amplifier, input_ohms, output_ohms))
    assert np.allclose(measured, expected, rtol=1e-9)


def test_voltage_run_alone_would_be_wrong():
    amplifier = two_pole(1000, 1e4, 1e7)
    output_ohms, input_ohms = np.full(FREQUENCY.shape, 2e3 + 0j), np.full(FREQUENCY.shape, 1e3 + 0j)
    output, sense, _ = probe_runs(amplifier, input_ohms, output_ohms)
    assert not np.allclose(-output / sense, amplifier * input_ohms / (input_ohms + output_ohms), rtol=0.01)


def test_phase_margin_of_a_two_pole_loop():
    gain = two_pole(1000, 1e4, 1e7)
    margin, crossover = loop.phase_margin(FREQUENCY, gain)
    fine = np.logspace(6, 8, 200001)
    magnitude = 1000 / np.sqrt((1 + (fine / 1e4) ** 2) * (1 + (fine / 1e7) ** 2))
    exact = fine[np.argmin(np.abs(magnitude - 1))]
    exact_margin = 180 - math.degrees(math.atan(exact / 1e4) + math.atan(exact / 1e7))
    assert crossover == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(exact_margin, abs=0.3)


def test_a_second_pole_lowers_the_margin():
    wide = loop.phase_margin(FREQUENCY, two_pole(1000, 1e4, 1e8))[0]
    narrow = loop.phase_margin(FREQUENCY, two_pole(1000, 1e4, 1e7))[0]
    assert wide > narrow + 20


def test_positive_feedback_is_refused():
    with pytest.raises(MeasurementError, match="not negative"):
        loop.phase_margin(FREQUENCY, -two_pole(1000, 1e4, 1e7))


def test_loop_without_gain_is_refused():
    with pytest.raises(MeasurementError, match="no gain"):
        loop.phase_margin(FREQUENCY, two_pole(0.5, 1e4, 1e7))


def test_loop_that_never_crosses_is_refused():
    with pytest.raises(MeasurementError, match="never falls"):
        loop.phase_margin(FREQUENCY, np.full(FREQUENCY.shape, 10.0 + 0j))


def test_probe_runs_of_unequal_length_are_refused():
    with pytest.raises(MeasurementError):
        loop.tian_loop_gain(np.ones(3), np.ones(3), np.ones(2))


# ---------------------------------------------------------------- small-gain margin
@pytest.mark.parametrize("order", [1, -1])
def test_small_gain_margin_takes_the_largest_magnitude(order):
    gain = np.array([-0.25, -0.5 + 0.1j, 0.05j, -0.1][::order])
    assert loop.small_gain_margin_db(gain) == pytest.approx(-20 * math.log10(abs(-0.5 + 0.1j)))


def test_small_gain_margin_goes_negative_above_unity():
    assert loop.small_gain_margin_db(np.array([0.5, 2.0, 0.1])) == pytest.approx(-20 * math.log10(2.0))


def test_small_gain_margin_refuses_a_garbled_run():
    with pytest.raises(MeasurementError):
        loop.small_gain_margin_db(np.array([0.5]))
    with pytest.raises(MeasurementError):
        loop.small_gain_margin_db(np.array([0.5, np.nan]))
