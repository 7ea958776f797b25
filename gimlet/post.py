# ============================================================================
# post.py   figures that the benches' data files give
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from . import loop, rf, settle, waveform
from .waveform import MeasurementError

IF_HZ = 179e6
IF_PERIODS = 5
SETTLE_S = 28.27e-9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def emit(name, value):
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------- gain
def conversion_gain_db(path, rf_dbm):
    data = waveform.read_wrdata(path, ["if_diff"])
    amplitude = waveform.tone_amplitude(data["scale"], data["if_diff"], IF_HZ, IF_PERIODS, settled=SETTLE_S)
    return waveform.gain_db(amplitude, waveform.available_peak_volts(rf_dbm))


def receive(folder):
    emit("gain_db", conversion_gain_db(folder / "receive.dat", -50.0))


def vce(folder):
    small = conversion_gain_db(folder / "vce_small.dat", -50.0)
    large = conversion_gain_db(folder / "vce.dat", -30.0)
    emit("gain_db", large)
    emit("gain_small_db", small)
    emit("gain_drop_db", small - large)


def spread_figures(gains, expected=9):
    if len(gains) != expected:
        raise MeasurementError(f"spread needs {expected} receive runs, found {len(gains)}")
    return {"spread_db": max(gains) - min(gains), "gain_min_db": min(gains), "gain_max_db": max(gains)}


def spread(folder):
    gains = [conversion_gain_db(folder / f"spread_{point}.dat", -50.0) for point in range(9)]
    for name, value in spread_figures(gains).items():
        emit(name, value)
    currents = settle.logged_values(folder / "run.log", "ibat_ma")
    if len(currents) != len(gains):
        raise MeasurementError(f"spread printed {len(currents)} battery currents for {len(gains)} runs")
    emit("ibat_max_ma", max(currents))


# ---------------------------------------------------------------- input match
def lna_sparam(folder):
    board = waveform.read_wrdata(folder / "sparam_board.dat", ["port_re", "port_im", "out_re", "out_im"])
    pad = waveform.read_wrdata(folder / "sparam_pad.dat", ["z_re", "z_im"])
    frequency = board["scale"]
    s11_board = rf.s11_from_port_voltage(frequency, board["port_re"] + 1j * board["port_im"])
    s11_pad = rf.s11_from_impedance(pad["scale"], pad["z_re"] + 1j * pad["z_im"])
    emit("s11_db", rf.db20_at(frequency, s11_board, rf.SIGNAL_HZ))
    emit("s11_peak_db", rf.peak_db20(pad["scale"], s11_pad, 0.1e9, 20e9))
    gain = board["out_re"] + 1j * board["out_im"]
    emit("image_rejection_db", rf.db20_at(frequency, gain, rf.SIGNAL_HZ) - rf.db20_at(frequency, gain, rf.IMAGE_HZ))


def lna_noise(folder):
    emit("nf_db", rf.noise_figure_db(settle.logged_value(folder / "run.log", "inoise_v")))


# ---------------------------------------------------------------- loops
def probe_loop_gain(folder, stem):
    """(frequency, loop gain) from the voltage and current runs of one Tian probe."""
    voltage = waveform.read_wrdata(folder / f"{stem}_v.dat", ["out_re", "out_im", "sense_re", "sense_im"])
    current = waveform.read_wrdata(folder / f"{stem}_i.dat", ["probe_re", "probe_im"])
    if not np.array_equal(voltage["scale"], current["scale"]):
        raise MeasurementError(f"the two probe runs of {stem} have different frequencies")
    gain = loop.tian_loop_gain(voltage["out_re"] + 1j * voltage["out_im"], voltage["sense_re"] + 1j * voltage["sense_im"],
                               current["probe_re"] + 1j * current["probe_im"])
    return voltage["scale"], gain


def ldo_loop(folder):
    for load, figure in (("full", "pm_full_deg"), ("tenth", "pm_tenth_deg")):
        frequency, gain = probe_loop_gain(folder, f"loop_{load}")
        margin, crossover = loop.phase_margin(frequency, gain)
        emit(figure, margin)
        emit(f"ugf_{load}_mhz", crossover / 1e6)


def tia_loop(folder):
    frequency, gain = probe_loop_gain(folder, "loop")
    margin, crossover = loop.phase_margin(frequency, gain)
    emit("pm_deg", margin)
    emit("ugf_mhz", crossover / 1e6)
    emit("dc_gain_db", 20 * np.log10(abs(gain[0])))


def dvbe_loop(folder):
    frequency, gain = probe_loop_gain(folder, "loop")
    emit("dc_gain_db", 20 * np.log10(abs(gain[0])))
    emit("dc_phase_deg", float(np.angle(gain[0], deg=True)))
    emit("gain_margin_db", loop.small_gain_margin_db(gain))


KICK = (2e-9, 2.12e-9)


def tia_kick(folder):
    data = waveform.read_wrdata(folder / "tia_kick.dat", ["tia_out"])
    overshoot, residual = settle.kick_response(data["scale"], data["tia_out"], *KICK)
    emit("kick_overshoot_pct", overshoot)
    emit("kick_residual_pct", residual)


# ---------------------------------------------------------------- overload
BURST_ONSET_S = 20e-9
ONSET_WINDOW_S = 10.7e-9


def overload_figures(time, q5_vce, q6_vce, if_cm, onset=BURST_ONSET_S, window=ONSET_WINDOW_S):
    """Switching-pair V_CE at the burst's onset, over its recovery and settled at the end."""
    pair = np.maximum(q5_vce, q6_vce)
    settled = time >= time[-1] - IF_PERIODS / IF_HZ
    at_onset = (time >= onset) & (time < onset + window)
    recovery = time >= onset + window
    if time[0] > onset or not at_onset.any() or not recovery.any() or time[-1] - IF_PERIODS / IF_HZ < onset + window:
        raise MeasurementError("the burst run does not reach past its onset window and one settled IF window")
    peak = np.flatnonzero(recovery)[np.argmax(pair[recovery])]
    return {"onset_vce_v": float(pair[at_onset].max()), "recovery_vce_v": float(pair[peak]),
            "recovery_peak_ns": float((time[peak] - onset) * 1e9), "settled_vce_v": float(pair[settled].max()),
            "settled_if_cm_v": float(if_cm[settled].mean())}


def overload(folder):
    data = waveform.read_wrdata(folder / "overload.dat", ["q5", "q6", "if_cm"])
    for name, value in overload_figures(data["scale"], data["q5"], data["q6"], data["if_cm"]).items():
        emit(name, value)


# ---------------------------------------------------------------- start-up
def startup(folder):
    data = waveform.read_wrdata(folder / "startup.dat", ["vreg", "ptat", "vbat"])
    celsius = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    ptat = settle.ptat_target(data["scale"], data["ptat"], celsius)
    emit("settle_us", 1e6 * settle.startup_settle(data["scale"], data["vreg"], data["ptat"], ptat))
    peak = settle.logged_value(folder / "run.log", "vreg_brownout_v")
    overshoot, recovery = settle.brownout_recovery(data["scale"], data["vbat"], data["vreg"], peak)
    emit("brownout_overshoot_mv", 1e3 * overshoot)
    emit("brownout_settle_us", 1e6 * recovery)


BENCHES = {"receive": receive, "vce": vce, "spread": spread, "lna_sparam": lna_sparam, "lna_noise": lna_noise,
           "ldo_loop": ldo_loop, "tia_loop": tia_loop, "tia_kick": tia_kick, "dvbe_loop": dvbe_loop, "startup": startup,
           "overload": overload}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m gimlet.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_folder())
    except MeasurementError as error:
        print(f"Error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
