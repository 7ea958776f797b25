# ============================================================================
# test_waveform.py   data files and windowed tone amplitude
# ============================================================================

import math

import numpy as np
import pytest

from gimlet import post, waveform
from gimlet.waveform import MeasurementError


def uneven_time(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / np.sum(steps)


# ---------------------------------------------------------------- tones
def test_tone_amplitude_of_a_known_if_tone_beside_strong_rf():
    time = uneven_time(140e-9, 14000)
    signal = 3e-3 * np.sin(2 * math.pi * 179e6 * time + 0.4) + 0.2 * np.sin(2 * math.pi * 1396.42e6 * time) + 1.39
    amplitude = waveform.tone_amplitude(time, signal, 179e6, 20)
    assert amplitude == pytest.approx(3e-3, rel=0.01)


def test_tone_amplitude_on_the_receive_window_beside_lo_and_rf_leakage():
    stop = post.SETTLE_S + post.IF_PERIODS / post.IF_HZ
    time = uneven_time(stop, 5900)
    leakage = 10 * 3e-3
    signal = (3e-3 * np.sin(2 * math.pi * 179e6 * time + 0.4) + leakage * np.sin(2 * math.pi * 1396.42e6 * time + 1.1)
              + leakage * np.sin(2 * math.pi * 1575.42e6 * time + 2.3) + 0.05)
    amplitude = waveform.tone_amplitude(time, signal, post.IF_HZ, post.IF_PERIODS, settled=post.SETTLE_S)
    assert amplitude == pytest.approx(3e-3, rel=1e-3)


def test_receive_window_is_five_if_periods_after_the_settle():
    assert post.IF_PERIODS / post.IF_HZ == pytest.approx(27.93e-9, rel=1e-3)
    assert post.SETTLE_S == pytest.approx(28.27e-9)


def test_window_reaching_into_the_settle_fails():
    time = np.linspace(0, 50e-9, 5001)
    with pytest.raises(MeasurementError, match="before the run has settled"):
        waveform.tone_amplitude(time, np.zeros_like(time), post.IF_HZ, post.IF_PERIODS, settled=post.SETTLE_S)


def test_short_receive_run_is_refused(tmp_path):
    time = np.linspace(0, 45e-9, 4501)
    np.savetxt(tmp_path / "receive.dat", np.column_stack([time, 15.85e-3 * np.sin(2 * math.pi * 179e6 * time)]))
    with pytest.raises(MeasurementError, match="settled"):
        post.conversion_gain_db(tmp_path / "receive.dat", -50.0)


def test_tone_amplitude_tells_a_tone_from_its_double():
    time = np.linspace(0, 140e-9, 14001)
    one = waveform.tone_amplitude(time, 1e-3 * np.cos(2 * math.pi * 179e6 * time), 179e6, 20)
    two = waveform.tone_amplitude(time, 2e-3 * np.cos(2 * math.pi * 179e6 * time), 179e6, 20)
    assert two / one == pytest.approx(2.0, rel=1e-3)


def test_tone_amplitude_ignores_a_neighbouring_tone():
    time = np.linspace(0, 140e-9, 14001)
    amplitude = waveform.tone_amplitude(time, 1e-3 * np.cos(2 * math.pi * 358e6 * time), 179e6, 20)
    assert amplitude < 1e-6


def test_window_outside_the_run_fails():
    time = np.linspace(0, 50e-9, 5001)
    with pytest.raises(MeasurementError, match="outside the run"):
        waveform.tone_amplitude(time, np.zeros_like(time), 179e6, 20)


def test_gain_sign_and_reference():
    assert waveform.available_peak_volts(-50) == pytest.approx(1e-3, rel=1e-9)
    assert waveform.gain_db(15.85e-3, 1e-3) == pytest.approx(24.0, abs=0.01)
    assert waveform.gain_db(1e-3, 15.85e-3) == pytest.approx(-24.0, abs=0.01)
    with pytest.raises(MeasurementError):
        waveform.gain_db(0.0, 1e-3)


# ---------------------------------------------------------------- files
def test_conversion_gain_from_a_written_file(tmp_path):
    time = np.linspace(0, 56.21e-9, 5622)
    signal = 15.85e-3 * np.sin(2 * math.pi * 179e6 * time)
    np.savetxt(tmp_path / "receive.dat", np.column_stack([time, signal]))
    assert post.conversion_gain_db(tmp_path / "receive.dat", -50.0) == pytest.approx(24.0, abs=0.02)
    assert post.conversion_gain_db(tmp_path / "receive.dat", -30.0) == pytest.approx(4.0, abs=0.02)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        waveform.read_wrdata(tmp_path / "absent.dat", ["if_diff"])


def test_garbled_file_fails(cases):
    with pytest.raises(MeasurementError, match="not numbers"):
        waveform.read_wrdata(cases / "garbled.dat", ["if_diff"])


def test_wrong_column_count_fails(cases):
    with pytest.raises(MeasurementError, match="columns"):
        waveform.read_wrdata(cases / "short_columns.dat", ["if_diff"])


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasurementError):
        waveform.read_wrdata(tmp_path / "empty.dat", ["if_diff"])


# ---------------------------------------------------------------- spread
@pytest.mark.parametrize("gains", [[22.0, 23.5, 24.0, 25.1, 23.0, 22.8, 24.4, 23.3, 23.9],
                                   [25.1, 23.5, 24.0, 22.0, 23.0, 22.8, 24.4, 23.3, 23.9]])
def test_spread_takes_extremes_in_either_order(gains):
    figures = post.spread_figures(gains)
    assert figures["spread_db"] == pytest.approx(3.1)
    assert figures["gain_min_db"] == 22.0
    assert figures["gain_max_db"] == 25.1


def test_spread_needs_every_point():
    with pytest.raises(MeasurementError, match="9"):
        post.spread_figures([22.0, 23.0])
