# ============================================================================
# test_post.py   signs of the bench figures on known data
# ============================================================================

import math

import numpy as np
import pytest

from gimlet import post, rf
from gimlet.waveform import MeasurementError

FREQUENCY = np.linspace(0.1e9, 20e9, 200)


def write_columns(path, scale, *columns):
    table = []
    for column in columns:
        table += [scale, column]
    np.savetxt(path, np.column_stack(table), fmt="%.9e")


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ---------------------------------------------------------------- image rejection
def write_sparam(folder, signal_gain, image_gain):
    """An LNA whose output gain steps from image_gain to signal_gain halfway between the two."""
    frequency = np.sort(np.concatenate([FREQUENCY, [rf.IMAGE_HZ, rf.SIGNAL_HZ]]))
    middle = (rf.IMAGE_HZ + rf.SIGNAL_HZ) / 2
    gain = np.where(frequency < middle, image_gain, signal_gain).astype(complex) * np.exp(1j * 0.3)
    port = np.full(frequency.size, 0.3 + 0.1j)
    write_columns(folder / "sparam_board.dat", frequency, port.real, port.imag, gain.real, gain.imag)
    write_columns(folder / "sparam_pad.dat", FREQUENCY, np.full(FREQUENCY.size, 30.0), np.full(FREQUENCY.size, 5.0))


@pytest.mark.parametrize("signal_gain, image_gain", [(8.0, 4.0), (4.0, 8.0)])
def test_image_rejection_is_signal_over_image(tmp_path, capsys, signal_gain, image_gain):
    write_sparam(tmp_path, signal_gain, image_gain)
    post.lna_sparam(tmp_path)
    figures = printed(capsys)
    assert figures["image_rejection_db"] == pytest.approx(20 * math.log10(signal_gain / image_gain), abs=1e-4)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs(rf.s11_from_port_voltage([1.0], [0.3 + 0.1j])[0])),
                                              abs=1e-4)


# ---------------------------------------------------------------- gain drop
def write_if_tone(path, rf_dbm, gain_db):
    """A 179 MHz IF tone at this conversion gain over the RF power's available voltage, with LO leakage."""
    time = np.linspace(0.0, 140e-9, 14001)
    amplitude = 10 ** (gain_db / 20) * math.sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))
    signal = amplitude * np.sin(2 * math.pi * post.IF_HZ * time) + 0.05 * np.sin(2 * math.pi * 1396.42e6 * time)
    write_columns(path, time, signal)


@pytest.mark.parametrize("small_db, large_db", [(25.0, 24.4), (24.4, 25.0)])
def test_gain_drop_is_small_signal_less_large_signal(tmp_path, capsys, small_db, large_db):
    write_if_tone(tmp_path / "vce_small.dat", -50.0, small_db)
    write_if_tone(tmp_path / "vce.dat", -30.0, large_db)
    post.vce(tmp_path)
    figures = printed(capsys)
    assert figures["gain_small_db"] == pytest.approx(small_db, abs=0.01)
    assert figures["gain_db"] == pytest.approx(large_db, abs=0.01)
    assert figures["gain_drop_db"] == pytest.approx(small_db - large_db, abs=0.02)


# ---------------------------------------------------------------- overload
def burst(peaks, stop=500e-9):
    """A switching-pair V_CE at 1.0 V with Gaussian bumps {time: height}, on an even grid."""
    time = np.linspace(0, stop, 50001)
    vce = np.full_like(time, 1.0)
    for centre, height in peaks.items():
        vce += (height - 1.0) * np.exp(-((time - centre) / 1e-9) ** 2)
    return time, vce


def test_overload_separates_onset_recovery_and_settled():
    time, q5 = burst({22.75e-9: 1.59, 180e-9: 1.50, 490e-9: 1.44})
    _, q6 = burst({25e-9: 1.2})
    figures = post.overload_figures(time, q5, q6, np.full_like(time, 1.4))
    assert figures["onset_vce_v"] == pytest.approx(1.59, abs=1e-3)
    assert figures["recovery_vce_v"] == pytest.approx(1.50, abs=1e-3)
    assert figures["recovery_peak_ns"] == pytest.approx(160.0, abs=0.1)
    assert figures["settled_vce_v"] == pytest.approx(1.44, abs=1e-3)
    assert figures["settled_if_cm_v"] == pytest.approx(1.4)


def test_overload_takes_the_larger_of_the_pair_in_either_order():
    time, high = burst({22.75e-9: 1.59, 180e-9: 1.50})
    _, low = burst({22.75e-9: 1.30, 180e-9: 1.20})
    cm = np.full_like(time, 1.4)
    assert post.overload_figures(time, high, low, cm) == post.overload_figures(time, low, high, cm)
    assert post.overload_figures(time, low, high, cm)["onset_vce_v"] == pytest.approx(1.59, abs=1e-3)


def test_overload_run_that_stops_in_the_onset_window_fails():
    time, q5 = burst({22.75e-9: 1.59}, stop=30e-9)
    with pytest.raises(MeasurementError, match="onset window"):
        post.overload_figures(time, q5, q5, np.full_like(time, 1.4))


# ---------------------------------------------------------------- brown-out
def brownout_run(folder, peak, printed=None):
    """A start-up run whose battery sags at 225 us and whose VREG bumps to peak on the return."""
    time = np.linspace(0.0, 260e-6, 26001)
    vbat = np.full_like(time, 3.6)
    vbat[time < 2e-6] = 3.6 * time[time < 2e-6] / 2e-6
    vbat[(time > 225.5e-6) & (time < 230.5e-6)] = 1.5
    ramp_down = (time >= 225e-6) & (time <= 225.5e-6)
    vbat[ramp_down] = 3.6 - 2.1 * (time[ramp_down] - 225e-6) / 0.5e-6
    ramp_up = (time >= 230.5e-6) & (time <= 231e-6)
    vbat[ramp_up] = 1.5 + 2.1 * (time[ramp_up] - 230.5e-6) / 0.5e-6
    vreg = np.full_like(time, 1.4)
    vreg[time < 8e-6] = 1.4 * time[time < 8e-6] / 8e-6
    vreg[(time > 225.5e-6) & (time < 230.5e-6)] = 1.3
    vreg += (peak - 1.4) * np.exp(-((time - 231.5e-6) / 0.3e-6) ** 2)
    ptat = np.full_like(time, 0.0537)
    write_columns(folder / "startup.dat", time, vreg, ptat, vbat)
    (folder / "run.log").write_text(f"vreg_brownout_v = {printed if printed is not None else peak}\n")


# With a 1.55 V bump the battery is back at 230.99 us and the bump falls
# inside 28 mV of 1.4 V at 231.89 us. Without one, VREG is settled at once.
@pytest.mark.parametrize("peak, overshoot_mv, settle_us", [(1.55, 150.0, 0.90), (1.4, 0.0, 0.0)])
def test_brownout_overshoot_and_recovery(tmp_path, capsys, monkeypatch, peak, overshoot_mv, settle_us):
    brownout_run(tmp_path, peak)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    post.startup(tmp_path)
    figures = printed(capsys)
    assert figures["brownout_overshoot_mv"] == pytest.approx(overshoot_mv, abs=0.5)
    assert figures["brownout_settle_us"] == pytest.approx(settle_us, abs=0.01)


def test_brownout_peak_below_the_waveform_fails(tmp_path, monkeypatch):
    brownout_run(tmp_path, 1.55, printed=1.45)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasurementError, match="brown-out peak"):
        post.startup(tmp_path)
