# ============================================================================
# budget.py   gain, noise and compression equations of the cascade
# ============================================================================

import math

import numpy as np

from gimlet.waveform import MeasurementError

SOURCE_OHMS = 50.0
BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0

# Hard switching by a square wave passes each RF sideband with (2/pi)^2 of the
# frozen-state power gain, while white noise keeps its whole density.
HARD_SWITCHING_FOLDING = math.pi ** 2 / 8


def _positive(name, value):
    if isinstance(value, (complex, np.complexfloating)):
        raise MeasurementError(f"{name} is {value!r}, a complex number where a real one is needed")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise MeasurementError(f"{name} is {value!r}, not a positive number")
    return number


def _complex(name, value):
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasurementError(f"{name} is {value!r}, not a finite number")
    return value


# ---------------------------------------------------------------- units
def dbm_to_watts(dbm):
    if not math.isfinite(dbm):
        raise MeasurementError(f"{dbm!r} dBm is not a power")
    return 1e-3 * 10 ** (dbm / 10)


def watts_to_dbm(watts):
    return 10 * math.log10(_positive("power", watts) / 1e-3)


def db10(ratio):
    return 10 * math.log10(_positive("power ratio", ratio))


def db20(ratio):
    return 20 * math.log10(_positive("voltage ratio", abs(_complex("voltage ratio", ratio))))


def available_power(emf_peak, source_ohms=SOURCE_OHMS):
    """P = |E|^2 / (8 R) of a source of peak EMF E behind R."""
    return abs(_complex("EMF", emf_peak)) ** 2 / (8 * _positive("source resistance", source_ohms))


def emf_for_power(watts, source_ohms=SOURCE_OHMS):
    """Peak EMF of a source that makes this much power available."""
    return math.sqrt(8 * _positive("source resistance", source_ohms) * _positive("power", watts))


# ---------------------------------------------------------------- gain
def gain_cascade(gain_lna, gain_mixer):
    """G = G_lna * G_mix, both voltage gains."""
    return _positive("LNA voltage gain", gain_lna) * _positive("mixer voltage gain", gain_mixer)


def image_power_ratio(gain_image, gain_signal):
    """G_im / G_sig = |A_im / A_sig|^2, from the voltage gains at the image and the signal."""
    image = abs(_complex("image voltage gain", gain_image))
    signal = abs(_complex("signal voltage gain", gain_signal))
    return _positive("image power gain", image ** 2) / _positive("signal power gain", signal ** 2)


def output_impedance(voltage, current_out):
    """Z_out = V / -I_out, with the port driven from outside and I_out the current that leaves the block."""
    voltage = _complex("port voltage", voltage)
    current_out = _complex("port current", current_out)
    if current_out == 0:
        raise MeasurementError("no current flows at the port, so its impedance is undefined")
    return voltage / -current_out


def thevenin_voltage(voltage, current_out, impedance):
    """V_th = V + Z_out I_out, the open-circuit voltage behind a loaded port."""
    return _complex("port voltage", voltage) + _complex("output impedance", impedance) * _complex("port current", current_out)


def available_power_gain(thevenin, impedance, emf, source_ohms=SOURCE_OHMS):
    """G_A = (|V_th|^2 / 8 Re Z_out) / (|E|^2 / 8 R_s)."""
    impedance = _complex("output impedance", impedance)
    resistance = _positive("real part of the output impedance", impedance.real)
    return available_power(thevenin, resistance) / _positive("available input power", available_power(emf, source_ohms))


# ---------------------------------------------------------------- noise
def noise_factor(input_noise, source_ohms=SOURCE_OHMS):
    """F = 1 + v_n^2 / (4 k T0 R_s), from the input-referred noise of a circuit with a noiseless source."""
    input_noise = _positive("input-referred noise", input_noise)
    return 1 + input_noise ** 2 / (4 * BOLTZMANN * T0_KELVIN * _positive("source resistance", source_ohms))


def second_stage_noise_factor(factor_chain, factor_first, gain_first):
    """F_2 = 1 + (F - F_1) G_A1, Friis's formula solved for the second stage."""
    factor_chain = _positive("chain noise factor", factor_chain)
    factor_first = _positive("first-stage noise factor", factor_first)
    factor = 1 + (factor_chain - factor_first) * _positive("first-stage available gain", gain_first)
    if not factor >= 1:
        raise MeasurementError(f"the second stage's noise factor comes out at {factor:.4g}, below 1: "
                               f"the chain ({factor_chain:.4g}) is quieter than its first stage ({factor_first:.4g})")
    return factor


def frozen_state_average(factors):
    """Baseband noise factor of a switching pair that spends half of each LO period in each frozen state."""
    factors = np.asarray([_positive("frozen-state noise factor", factor) for factor in factors], dtype=float)
    if factors.size != 2:
        raise MeasurementError(f"a single-balanced mixer has two frozen states, not {factors.size}")
    if not np.all(factors >= 1):
        raise MeasurementError(f"a noise factor below 1 is not physical: {factors.tolist()}")
    return float(np.mean(factors))


def hard_switching_dsb_factor(baseband_factor):
    """F_DSB = (pi^2 / 8) F_bb, the odd LO harmonics folding noise into the IF."""
    baseband_factor = _positive("baseband noise factor", baseband_factor)
    if baseband_factor < 1:
        raise MeasurementError(f"a baseband noise factor of {baseband_factor:.4g} is below 1")
    return HARD_SWITCHING_FOLDING * baseband_factor


def ssb_noise_factor(factor_lna, factor_mixer_dsb, gain_lna_available, image_ratio):
    """F_ssb = (F_lna + (F_mix,DSB - 1) / G_lna,P) (1 + G_im / G_sig)."""
    factor_lna = _positive("LNA noise factor", factor_lna)
    factor_mixer_dsb = _positive("mixer DSB noise factor", factor_mixer_dsb)
    if factor_lna < 1 or factor_mixer_dsb < 1:
        raise MeasurementError(f"noise factors {factor_lna:.4g} and {factor_mixer_dsb:.4g} must be 1 or more")
    gain = _positive("LNA available gain", gain_lna_available)
    return (factor_lna + (factor_mixer_dsb - 1) / gain) * (1 + _positive("image power ratio", image_ratio))


# ---------------------------------------------------------------- compression
def p1db_cascade(p1db_lna, p1db_mixer, gain_lna_available):
    """1/P1dB = 1/P1dB_lna + G_lna,P / P1dB_mix, all in watts."""
    inverse = 1 / _positive("LNA P1dB", p1db_lna) + _positive("LNA available gain", gain_lna_available) / _positive("mixer P1dB", p1db_mixer)
    return 1 / inverse
