# ============================================================================
# test_settle.py   start-up settling and logged values
# ============================================================================

import math

import numpy as np
import pytest

from gimlet import settle
from gimlet.waveform import MeasurementError

TIME = np.linspace(0, 120e-6, 12001)


def ramp_to(target, start, rise):
    return target * np.clip((TIME - start) / rise, 0, 1)


def test_settle_of_a_linear_ramp():
    signal = ramp_to(1.4, 0, 10e-6)
    # within 2 % once the ramp passes 98 %
    assert settle.settle_time(TIME, signal, 1.4, 0.02, 0, 40e-6) == pytest.approx(9.8e-6, abs=0.02e-6)


def test_settle_counts_from_the_event():
    signal = ramp_to(1.4, 80e-6, 4e-6) + np.where(TIME <= 40e-6, ramp_to(1.4, 0, 4e-6), 0)
    assert settle.settle_time(TIME, signal, 1.4, 0.02, 80e-6, 120e-6) == pytest.approx(3.92e-6, abs=0.02e-6)


def test_ringing_settles_at_the_last_entry():
    signal = np.where(TIME < 12e-6, 1.5, 1.4) * (TIME > 1e-6)
    assert settle.settle_time(TIME, signal, 1.4, 0.02, 0, 40e-6) == pytest.approx(12e-6, abs=0.02e-6)


def test_a_signal_that_never_arrives_reads_the_whole_window():
    assert settle.settle_time(TIME, np.zeros_like(TIME), 1.4, 0.02, 0, 40e-6) == pytest.approx(40e-6)


def test_a_wrong_final_value_reads_the_whole_window():
    assert settle.settle_time(TIME, np.full(TIME.shape, 1.2), 1.4, 0.02, 0, 40e-6) == pytest.approx(40e-6)


@pytest.mark.parametrize("slow_first", [True, False])
def test_startup_settle_takes_the_slowest_event(slow_first):
    first, second = (15e-6, 3e-6) if slow_first else (3e-6, 15e-6)
    vreg = np.where(TIME <= 40e-6, ramp_to(1.4, 0, first), 0) + ramp_to(1.4, 80e-6, second)
    ptat = np.full(TIME.shape, 0.0358)
    worst = settle.startup_settle(TIME, vreg, ptat, 0.0358)
    assert worst == pytest.approx(0.98 * 15e-6, abs=0.05e-6)


def test_startup_settle_sees_a_slow_ptat_too():
    vreg = ramp_to(1.4, 0, 1e-6) * (TIME <= 40e-6) + ramp_to(1.4, 80e-6, 1e-6)
    ptat = ramp_to(0.0358, 0, 25e-6) * (TIME <= 40e-6) + ramp_to(0.0358, 80e-6, 1e-6)
    assert settle.startup_settle(TIME, vreg, ptat, 0.0358) == pytest.approx(24.5e-6, abs=0.05e-6)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasurementError, match="outside"):
        settle.settle_time(TIME, TIME, 1.4, 0.02, 100e-6, 140e-6)


def test_zero_target_fails():
    with pytest.raises(MeasurementError, match="band"):
        settle.settle_time(TIME, TIME, 0.0, 0.02, 0, 40e-6)


# ---------------------------------------------------------------- targets
def ptat_run(volts):
    time = np.linspace(0, 120e-6, 1201)
    return time, np.full_like(time, volts)


def test_ptat_target_accepts_a_running_core():
    assert settle.ptat_target(*ptat_run(0.0537), 27.0) == pytest.approx(0.0537)


@pytest.mark.parametrize("volts", [0.0, 1e-6, 0.0358, 0.08, float("nan")])
def test_ptat_target_refuses_a_dead_or_wrong_core(volts):
    with pytest.raises(MeasurementError, match="did not start"):
        settle.ptat_target(*ptat_run(volts), 27.0)


def test_ptat_target_refuses_a_core_that_died_late():
    time, ptat = ptat_run(0.0537)
    ptat[time > 100e-6] = 0.0
    with pytest.raises(MeasurementError, match="did not start"):
        settle.ptat_target(time, ptat, 27.0)


def test_ptat_target_needs_its_windows():
    time = np.linspace(0, 50e-6, 501)
    with pytest.raises(MeasurementError, match="fewer than two"):
        settle.ptat_target(time, np.full_like(time, 0.0537), 27.0)


def test_logged_value_takes_the_last(cases):
    assert settle.logged_value(cases / "run.log", "ptat_op_v") == pytest.approx(0.0359)
    assert settle.logged_value(cases / "run.log", "inoise_v") == pytest.approx(1.234e-9)


def test_logged_value_missing_or_garbled_fails(cases, tmp_path):
    with pytest.raises(MeasurementError, match="prints no"):
        settle.logged_value(cases / "run.log", "absent_v")
    with pytest.raises(MeasurementError, match="missing"):
        settle.logged_value(tmp_path / "run.log", "ptat_op_v")
    assert math.isnan(settle.logged_value(cases / "run.log", "broken_v"))


def test_logged_values_keep_order(cases):
    assert settle.logged_values(cases / "run.log", "ptat_op_v") == pytest.approx([0.0358, 0.0359])


# ---------------------------------------------------------------- kick response
KICK_TIME = np.linspace(0, 12e-9, 12001)


def ringing(zeta, natural=2 * math.pi * 5e9, height=-1e-3):
    """A 100 ps kick into a second-order loop, by superposing two steps."""
    damped = natural * math.sqrt(1 - zeta ** 2)

    def step(at):
        after = np.clip(KICK_TIME - at, 0, None)
        unit = 1 - np.exp(-zeta * natural * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
        return np.where(KICK_TIME >= at, unit, 0.0)

    return 0.8 + height * (step(2e-9) - step(2.1e-9))


def test_well_damped_kick_decays():
    overshoot, residual = settle.kick_response(KICK_TIME, ringing(0.9), 2e-9, 2.1e-9)
    assert overshoot < 1.0
    assert residual < 1e-3


def test_light_damping_overshoots_past_the_baseline():
    strong, _ = settle.kick_response(KICK_TIME, ringing(0.2), 2e-9, 2.1e-9)
    weak, _ = settle.kick_response(KICK_TIME, ringing(0.6), 2e-9, 2.1e-9)
    assert strong > 20.0
    assert weak < strong


def test_kick_that_keeps_ringing_leaves_a_residual():
    after = np.clip(KICK_TIME - 2e-9, 0, None)
    signal = 1.0 + (KICK_TIME >= 2e-9) * 1e-3 * np.sin(2 * math.pi * 1e9 * after)
    _, residual = settle.kick_response(KICK_TIME, signal, 2e-9, 2.1e-9)
    assert residual == pytest.approx(100.0, rel=0.01)


def test_kick_outside_the_run_or_flat_fails():
    with pytest.raises(MeasurementError):
        settle.kick_response(KICK_TIME, np.ones_like(KICK_TIME), 2e-9, 11.5e-9)
    with pytest.raises(MeasurementError, match="moved nothing"):
        settle.kick_response(KICK_TIME, np.ones_like(KICK_TIME), 2e-9, 2.1e-9)
