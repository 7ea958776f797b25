# ============================================================================
# loop.py   loop gain from a Tian probe, and phase margin
# ============================================================================

import numpy as np

from .waveform import MeasurementError


def tian_loop_gain(output_volts, sense_volts, probe_amps):
    """Return ratio of a loop opened by a probe between the driving node and the sense node.

    Voltage run: a 1 V AC source in the probe, positive at the sense side; output_volts and
    sense_volts are the two nodes' voltages. Current run: the probe source at 0 V and 1 A AC
    injected into the driving node; probe_amps is ngspice's current through the probe source.
    The two estimates combine as 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti).
    """
    output_volts, sense_volts, probe_amps = (np.asarray(part, dtype=complex) for part in (output_volts, sense_volts, probe_amps))
    if not output_volts.shape == sense_volts.shape == probe_amps.shape:
        raise MeasurementError("the probe runs differ in length")
    if np.any(sense_volts == 0) or np.any(probe_amps == 0):
        raise MeasurementError("a probe run holds a zero, so the loop was not closed through the probe")
    voltage_ratio = -output_volts / sense_volts
    current_ratio = (1 + probe_amps) / -probe_amps
    return 1 / (1 / (1 + voltage_ratio) + 1 / (1 + current_ratio)) - 1


def phase_margin(frequency, gain):
    """(margin in degrees, crossover in Hz) at the first fall of |T| through 1.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop has T
    near a positive real number.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise MeasurementError("the loop gain needs at least two points")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"|T| is {magnitude[0]:.3g} at the first point, so the loop has no gain to cross over with")
    if abs(np.angle(gain[0], deg=True)) > 45:
        raise MeasurementError(f"T starts at {np.angle(gain[0], deg=True):.0f} degrees, so the feedback is not negative")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("|T| never falls below 1 in the sweep")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = np.log10(magnitude[index - 1]) / (np.log10(magnitude[index - 1]) - np.log10(magnitude[index]))
    crossover = 10 ** (low + share * (high - low))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + phase_at, crossover


def small_gain_margin_db(gain):
    """Decibels by which |T| stays under 1 at every frequency of the sweep.

    A self-biased core opened inside its positive-feedback loop has |T| below 1 everywhere and
    never crosses over, so no phase margin exists. It is stable while |T| < 1 at every
    frequency (small-gain theorem), and this figure is that distance.
    """
    gain = np.asarray(gain, dtype=complex)
    if gain.size < 2:
        raise MeasurementError("the loop gain needs at least two points")
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("the loop gain holds nan or inf")
    return -20 * np.log10(np.max(np.abs(gain)))
