# ============================================================================
# test_model.py   equations and block figures of the error-budget model
# ============================================================================

import math

import numpy as np
import pytest

from gimlet.waveform import MeasurementError
from model import bench, budget, measure, sweep

KT0_50 = 4 * budget.BOLTZMANN * budget.T0_KELVIN * 50.0


# ---------------------------------------------------------------- gain
def test_gain_cascade_multiplies_voltage_gains():
    assert budget.gain_cascade(5.0, 3.2) == pytest.approx(16.0)
    assert budget.db20(budget.gain_cascade(5.0, 3.2)) == pytest.approx(24.08, abs=0.01)


def test_image_ratio_is_a_power_ratio():
    assert budget.image_power_ratio(1.2, 1.0) == pytest.approx(1.44)
    assert budget.image_power_ratio(1.0, 1.2) == pytest.approx(1 / 1.44)
    assert budget.image_power_ratio(3 + 4j, 5.0) == pytest.approx(1.0)


@pytest.mark.parametrize("image, signal", [(0.0, 1.0), (1.0, 0.0), (math.nan, 1.0)])
def test_image_ratio_refuses_a_missing_gain(image, signal):
    with pytest.raises(MeasurementError):
        budget.image_power_ratio(image, signal)


def test_output_impedance_and_thevenin_voltage_of_a_known_source():
    source, impedance, load = 2.0 + 0.5j, 30.0 + 10.0j, 200.0 - 40.0j
    current = source / (impedance + load)
    assert budget.thevenin_voltage(current * load, current, impedance) == pytest.approx(source)
    injected = 1e-3 * (impedance * load / (impedance + load))
    into_source = injected / impedance
    assert budget.output_impedance(injected, -into_source) == pytest.approx(impedance)


def test_available_power_gain_of_a_known_source():
    # 10 V behind 50 + j20 Ohm against 1 V behind 50 Ohm
    assert budget.available_power_gain(10.0, 50.0 + 20.0j, 1.0) == pytest.approx(100.0)
    assert budget.available_power_gain(10.0, 25.0, 1.0) == pytest.approx(200.0)


def test_available_power_gain_needs_a_lossy_output():
    with pytest.raises(MeasurementError, match="real part"):
        budget.available_power_gain(10.0, -5.0 + 20.0j, 1.0)


def test_power_units():
    assert budget.dbm_to_watts(-30.0) == pytest.approx(1e-6)
    assert budget.watts_to_dbm(1e-6) == pytest.approx(-30.0)
    assert budget.available_power(budget.emf_for_power(1e-6)) == pytest.approx(1e-6)
    # -50 dBm from 50 Ohm is 1 mV peak across a matched load, 2 mV of EMF
    assert budget.emf_for_power(budget.dbm_to_watts(-50.0)) == pytest.approx(2e-3)


# ---------------------------------------------------------------- noise
def test_noise_factor_of_noise_equal_to_the_source():
    assert budget.noise_factor(math.sqrt(KT0_50)) == pytest.approx(2.0)
    assert budget.noise_factor(math.sqrt(3 * KT0_50)) == pytest.approx(4.0)


@pytest.mark.parametrize("noise", [0.0, -1e-9, math.nan, math.inf])
def test_noise_factor_refuses_garbled_noise(noise):
    with pytest.raises(MeasurementError):
        budget.noise_factor(noise)


def test_second_stage_noise_factor_inverts_friis():
    assert budget.second_stage_noise_factor(2.0, 1.5, 20.0) == pytest.approx(11.0)
    chain = 1.5 + (11.0 - 1) / 20.0
    assert chain == pytest.approx(2.0)


def test_second_stage_quieter_than_nothing_fails():
    with pytest.raises(MeasurementError, match="quieter"):
        budget.second_stage_noise_factor(1.4, 1.5, 20.0)


@pytest.mark.parametrize("factors", [(2.0, 4.0), (4.0, 2.0)])
def test_frozen_states_average_in_either_order(factors):
    assert budget.frozen_state_average(factors) == pytest.approx(3.0)


@pytest.mark.parametrize("factors", [(2.0,), (2.0, 3.0, 4.0), (2.0, math.nan), (0.8, 3.0)])
def test_frozen_states_refuse_a_missing_or_garbled_state(factors):
    with pytest.raises(MeasurementError):
        budget.frozen_state_average(factors)


def test_hard_switching_folds_pi_squared_over_eight():
    assert budget.hard_switching_dsb_factor(1.0) == pytest.approx(1.2337, abs=1e-4)
    assert budget.db10(budget.hard_switching_dsb_factor(1.0)) == pytest.approx(0.912, abs=1e-3)
    assert budget.hard_switching_dsb_factor(4.0) == pytest.approx(4 * math.pi ** 2 / 8)


def test_ssb_noise_factor_of_known_stages():
    # (1.5 + 9/100) (1 + 1.44) with the image 1.2 times the signal in voltage
    factor = budget.ssb_noise_factor(1.5, 10.0, 100.0, budget.image_power_ratio(1.2, 1.0))
    assert factor == pytest.approx(1.59 * 2.44)
    assert budget.ssb_noise_factor(1.5, 10.0, 100.0, 1.0) == pytest.approx(3.18)


def test_ssb_noise_factor_divides_by_the_power_gain():
    assert budget.ssb_noise_factor(1.0, 101.0, 10.0, 1.0) == pytest.approx(22.0)
    assert budget.ssb_noise_factor(1.0, 101.0, 100.0, 1.0) == pytest.approx(4.0)


def test_ssb_noise_factor_refuses_factors_below_one():
    with pytest.raises(MeasurementError):
        budget.ssb_noise_factor(0.9, 10.0, 100.0, 1.0)


# ---------------------------------------------------------------- compression
def test_p1db_cascade_adds_inverse_watts():
    watts = budget.p1db_cascade(budget.dbm_to_watts(-20.0), budget.dbm_to_watts(0.0), 100.0)
    assert budget.watts_to_dbm(watts) == pytest.approx(-23.01, abs=0.01)


@pytest.mark.parametrize("lna, mixer", [(-20.0, -10.0), (-10.0, -20.0)])
def test_p1db_cascade_with_either_stage_weaker(lna, mixer):
    watts = budget.p1db_cascade(budget.dbm_to_watts(lna), budget.dbm_to_watts(mixer), 10.0)
    expected = 1 / (1 / budget.dbm_to_watts(lna) + 10.0 / budget.dbm_to_watts(mixer))
    assert watts == pytest.approx(expected)
    assert budget.watts_to_dbm(watts) < min(lna, mixer - 10.0)


def test_p1db_cascade_refuses_a_missing_figure():
    with pytest.raises(MeasurementError):
        budget.p1db_cascade(math.nan, 1e-3, 10.0)


def soft_limiter(powers_dbm, knee_dbm):
    """Gain in dB of a stage whose output power is P / (1 + P / P_knee)."""
    ratio = 10 ** ((np.asarray(powers_dbm) - knee_dbm) / 10)
    return 20.0 - 10 * np.log10(1 + ratio)


def test_input_p1db_of_a_known_curve():
    knee = -20.0
    exact = knee + 10 * math.log10(10 ** 0.1 - 1)
    powers = np.array([-50.0, -32.0, -29.0, -26.0, -23.0, -20.0])
    assert measure.input_p1db_dbm(powers, soft_limiter(powers, knee)) == pytest.approx(exact, abs=0.2)


def test_input_p1db_of_a_soft_limiter_on_the_model_sweep():
    knee = -24.0
    exact = knee + 10 * math.log10(10 ** 0.1 - 1)
    powers = np.array([-50.0, -40.0, -35.0, -32.0, -30.0, -27.0, -24.0, -21.0])
    assert exact == pytest.approx(-29.87, abs=0.01)
    assert measure.input_p1db_dbm(powers, soft_limiter(powers, knee)) == pytest.approx(exact, abs=0.15)


@pytest.mark.parametrize("powers", [[-50.0, -27.0, -24.0, -21.0], [-21.0, -24.0, -50.0, -27.0]])
def test_input_p1db_bracketed_too_widely_gives_only_a_bound(powers):
    gains = soft_limiter(np.array(powers), -24.0)
    with pytest.raises(MeasurementError, match="between -50 and -27 dBm"):
        measure.input_p1db_dbm(powers, gains)


def test_input_p1db_bracket_of_exactly_three_db_is_taken():
    powers = np.array([-50.0, -33.0, -30.0, -27.0])
    gains = np.array([20.0, 19.5, 19.0, 17.0])
    assert measure.input_p1db_dbm(powers, gains) == pytest.approx(-30.0, abs=1e-6)


def test_input_p1db_ignores_the_order_of_the_points():
    powers = np.array([-45.0, -30.0, -27.0, -24.0, -21.0, -18.0, -15.0, -12.0])
    gains = soft_limiter(powers, -15.0)
    order = np.array([3, 0, 7, 4, 1, 6, 2, 5])
    assert measure.input_p1db_dbm(powers[order], gains[order]) == pytest.approx(measure.input_p1db_dbm(powers, gains))
    assert measure.input_p1db_dbm(powers[::-1], gains[::-1]) == pytest.approx(measure.input_p1db_dbm(powers, gains))


def test_input_p1db_takes_the_first_crossing():
    powers = [-40.0, -30.0, -28.0, -26.0, -24.0]
    gains = [20.0, 19.5, 18.0, 18.5, 15.0]
    assert -30.0 < measure.input_p1db_dbm(powers, gains) < -28.0


def test_input_p1db_of_a_sweep_that_never_compresses_fails():
    powers = [-50.0, -40.0, -30.0, -20.0]
    with pytest.raises(MeasurementError, match="never reached"):
        measure.input_p1db_dbm(powers, [20.0, 19.9, 19.6, 19.1])


@pytest.mark.parametrize("powers, gains", [
    ([-40.0, -30.0, -20.0, -10.0], [20.0, math.nan, 18.0, 15.0]),
    ([-40.0, -30.0, -20.0, -10.0], [20.0, 19.0, 18.0]),
    ([-40.0, -30.0], [20.0, 17.0]),
    ([-40.0, -30.0, -30.0, -10.0], [20.0, 19.5, 19.0, 15.0]),
])
def test_input_p1db_refuses_garbled_sweeps(powers, gains):
    with pytest.raises(MeasurementError):
        measure.input_p1db_dbm(powers, gains)


# ---------------------------------------------------------------- logs
def test_logged_noise_values(cases):
    log = cases / "model" / "noise.log"
    assert measure.check_log(log)
    assert budget.noise_factor(measure.logged(log, "inoise_chain_low")) > budget.noise_factor(measure.logged(log, "inoise_lna_low"))


def test_log_without_the_value_fails(cases):
    with pytest.raises(MeasurementError, match="prints no"):
        measure.logged(cases / "model" / "no_value.log", "inoise_chain_low")


def test_log_with_nan_fails(cases):
    with pytest.raises(MeasurementError, match="not finite"):
        measure.logged(cases / "model" / "nan_value.log", "inoise_chain_low")


@pytest.mark.parametrize("name, status", [("timestep.log", 0), ("no_analysis.log", 0), ("noise.log", 1), ("missing.log", 0)])
def test_failed_runs_are_refused(cases, name, status):
    with pytest.raises(MeasurementError):
        measure.check_log(cases / "model" / name, status)


def test_at_frequency_needs_exactly_one_point():
    frequency = np.array([1217.42e6, 1396.42e6, 1575.42e6])
    assert measure.at_frequency(frequency, [1, 2, 3], 1575.42e6) == 3
    with pytest.raises(MeasurementError):
        measure.at_frequency(frequency[:2], [1, 2], 1575.42e6)


# ---------------------------------------------------------------- netlists
def test_split_moves_the_coupling_capacitor_of_the_extracted_core(cases):
    text = measure.split_lna_output((cases / "model" / "core.spice").read_text())
    lines = text.split("\n")
    assert "X59 xlna_tia_out lna_drive cap_cmim l=45u w=45u" in lines
    assert "Xmixer_XQ4a xmixer_tail lna_out xmixer_e4a VSS npn13g2 nx=10" in lines
    core_end = lines.index(".ends")
    assert lines[core_end - 1] == "vlna_sense lna_drive lna_out dc 0"
    assert "X1 lna_out xlna_tia_out cap_cmim l=45u w=45u" in lines


def test_split_of_the_schematic_core(cases):
    text = measure.split_lna_output((cases / "model" / "core_schematic.spice").read_text())
    assert "lna_drive" in text.split("\n")[1]
    assert "xmixer VREG VSS lna_out" in text


def test_split_refuses_two_drivers(cases):
    with pytest.raises(MeasurementError, match="2 devices"):
        measure.split_lna_output((cases / "model" / "core_two_drivers.spice").read_text())


def test_split_refuses_a_netlist_without_core():
    with pytest.raises(MeasurementError, match="no subcircuit core"):
        measure.split_lna_output(".subckt lna a b\n.ends\n")


# ---------------------------------------------------------------- receive deck
def test_receive_stimulus_is_read_from_the_deck():
    text = bench.RECEIVE_DECK.read_text()
    power, lo_emf, lo_hz = bench.receive_stimulus(text)
    assert power == -50.0
    assert lo_hz == pytest.approx(1396.42e6)
    # -3 dBm available from 50 Ohm
    assert budget.watts_to_dbm(budget.available_power(lo_emf)) == pytest.approx(-3.0, abs=0.01)


def test_receive_deck_without_its_stimulus_fails():
    with pytest.raises(MeasurementError, match="prf_dbm"):
        bench.receive_stimulus("* receive\nvlo lo_emf 0 dc 0 sin(0 0.4477 1396.42e6)\n")


def test_receive_body_keeps_the_analysis_and_fixes_the_includes():
    body = bench.receive_body(bench.RECEIVE_DECK.read_text()).split("\n")
    assert not any(line.startswith("* receive:") for line in body)
    assert not any(line.strip() == ".end" for line in body)
    includes = [line for line in body if line.startswith(".include")]
    assert includes and all(f'"{bench.ROOT}/' in line for line in includes)
    assert body[body.index(".control") + 1] == "set num_threads=1"
    assert any(line.startswith("tran 9.5p 56.21n") for line in body)


# ---------------------------------------------------------------- whole-path sweep
IF_HZ = 179e6


def write_sweep(folder, gains_db):
    """IF tones whose gain over each power's available voltage is given, in wrdata's two columns."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("sweep_*.dat"):
        old.unlink()
    time = np.linspace(0.0, 140e-9, 701)
    for power, gain in gains_db.items():
        amplitude = 10 ** (gain / 20) * math.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
        signal = amplitude * np.sin(2 * math.pi * IF_HZ * time) + 0.3 * np.sin(2 * math.pi * 1396.42e6 * time)
        np.savetxt(folder / f"sweep_{power:g}.dat", np.column_stack([time, signal]), fmt="%.6e")
    return folder


def test_sweep_gains_and_p1db_of_known_tones(tmp_path):
    folder = write_sweep(tmp_path / "sweep_known", {-50: 25.0, -30: 24.7, -27: 24.4, -24: 24.0, -21: 21.0})
    gains = sweep.sweep_gains(folder)
    assert list(gains) == [-50.0, -30.0, -27.0, -24.0, -21.0]
    assert gains[-24.0] == pytest.approx(24.0, abs=0.05)
    assert measure.input_p1db_dbm(list(gains), list(gains.values())) == pytest.approx(-24.0, abs=0.05)


def test_sweep_with_too_few_points_fails(tmp_path):
    folder = write_sweep(tmp_path / "sweep_short", {-50: 25.0, -30: 24.7, -24: 24.0})
    with pytest.raises(MeasurementError, match="fewer than"):
        sweep.sweep_gains(folder)


def test_sweep_with_a_garbled_file_fails(tmp_path):
    folder = write_sweep(tmp_path / "sweep_garbled", {-50: 25.0, -30: 24.7, -24: 24.0, -18: 21.0})
    (folder / "sweep_-30.dat").write_text("0.0 nan\n1e-9 nan\n")
    with pytest.raises(MeasurementError):
        sweep.sweep_gains(folder)


# ---------------------------------------------------------------- LNA port glue
# A linear LNA: Thevenin voltage A E behind Z_out, loaded by the mixer's Z_load.
SOURCE_GAIN = 4.0 - 3.0j
Z_OUT = 120.0 + 40.0j
Z_LOAD = 300.0 - 150.0j


def linear_lna_runs(emf=1.0, sense_sign=1.0):
    thevenin = SOURCE_GAIN * emf
    driven_current = thevenin / (Z_OUT + Z_LOAD)
    driven = {"port": driven_current * Z_LOAD, "out": sense_sign * driven_current}
    port = 1.0 * Z_OUT * Z_LOAD / (Z_OUT + Z_LOAD)
    injected = {"port": port, "out": sense_sign * -port / Z_OUT}
    return driven, 0.5 * driven["port"], injected


@pytest.mark.parametrize("emf", [1.0, 0.25])
def test_lna_port_figures_of_a_known_source(emf):
    driven, image, injected = linear_lna_runs(emf)
    figures = bench.lna_port_figures(driven, image, injected, emf)
    loaded = abs(SOURCE_GAIN * Z_LOAD / (Z_OUT + Z_LOAD))
    assert figures["gain_signal"] == pytest.approx(2 * loaded)
    assert figures["gain_image"] == pytest.approx(loaded)
    assert figures["output_impedance"] == pytest.approx(Z_OUT)
    assert figures["short_circuit_per_emf"] == pytest.approx(abs(SOURCE_GAIN / Z_OUT))
    available = abs(SOURCE_GAIN) ** 2 / (8 * Z_OUT.real) / (1 / (8 * 50.0))
    assert figures["gain_available"] == pytest.approx(available)


def test_lna_port_figures_refuse_a_reversed_sense():
    driven, image, injected = linear_lna_runs(sense_sign=-1.0)
    with pytest.raises(MeasurementError, match="real part"):
        bench.lna_port_figures(driven, image, injected)


@pytest.mark.parametrize("power_dbm", [-50.0, -27.0])
def test_mixer_drive_gives_the_driven_lna_output(power_dbm):
    driven, image, injected = linear_lna_runs()
    figures = bench.lna_port_figures(driven, image, injected)
    emf = budget.emf_for_power(budget.dbm_to_watts(power_dbm))
    current = emf * figures["short_circuit_per_emf"]
    injected_port = current * Z_OUT * Z_LOAD / (Z_OUT + Z_LOAD)
    assert abs(injected_port) == pytest.approx(emf * abs(driven["port"]))
    assert abs(injected_port) != pytest.approx(emf / 2 * abs(driven["port"]))
