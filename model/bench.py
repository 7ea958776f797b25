# ============================================================================
# bench.py   block simulations and cascade of the error-budget model
# ============================================================================

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from gimlet import post, rf
from gimlet.waveform import MeasurementError

from . import budget, measure

ROOT = Path(__file__).resolve().parents[1]
RECEIVE_DECK = ROOT / "benches" / "receive.sp"
FIXTURES = [ROOT / "netlist" / "gimlet_front.spice", ROOT / "benches" / "dut.inc",
            ROOT / "benches" / "board.inc", ROOT / "benches" / "supplies.inc"]

LNA_OUT = "xdut.xcore.lna_out"
SWITCH_BASE = "xdut.xcore.xmixer_b5"
SWITCH_BIAS = "xdut.xcore.xmixer_vb_lo"
SENSE = "vlna_sense"

# ---------------------------------------------------------------- sweeps
# LNA powers are available at the RF port. Mixer powers are the RF port powers
# that would give the same lna_out drive through a linear LNA, and the lowest
# is the receive bench's own, so G_mix is taken where the gains are compared.
LNA_POWERS_DBM   = (-45.0, -40.0, -35.0, -32.0, -30.0, -27.0, -24.0, -21.0, -18.0)
MIXER_POWERS_DBM = (-50.0, -40.0, -35.0, -32.0, -30.0, -27.0, -24.0, -21.0)

LNA_STEP      = 15e-12
LNA_SETTLE    = 12e-9
LNA_PERIODS   = 12
MIXER_STEP    = 12.5e-12
MIXER_SETTLE  = 20e-9
MIXER_PERIODS = 5


# ---------------------------------------------------------------- run folder
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set, so there is no corner to simulate")
    return {name: os.environ[name] for name in names}


def receive_stimulus(text):
    """RF power and LO source of the receive deck, so the model drives the blocks as receive drives the macro."""
    power = re.search(r"(?im)^\.param\s+prf_dbm\s*=\s*(\S+)", text)
    lo = re.search(r"(?im)^(vlo\s+lo_emf\s+0\s.*sin\(\s*0\s+(\S+)\s+(\S+)\s*\))\s*$", text)
    if not power or not lo:
        raise MeasurementError(f"{RECEIVE_DECK} sets no prf_dbm or no sine LO source")
    return float(power[1]), float(lo[2]), float(lo[3])


def receive_body(text, deck_path=RECEIVE_DECK):
    """The receive deck without its title and .end, its includes made absolute."""
    lines = text.split("\n")[1:]
    body = []
    for line in lines:
        if re.match(r"(?i)\s*\.end\s*$", line):
            break
        include = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        body.append(f'.include "{(deck_path.parent / include[1]).resolve()}"' if include else line)
        if re.match(r"(?i)\s*\.control\s*$", line):
            body.append("set num_threads=1")
    return "\n".join(body)


def deck(run, title, body, netlist=None, fixtures=True):
    includes = [run["SIGNOFF_HEADER"], netlist or run["SIGNOFF_NETLIST"], *(map(str, FIXTURES) if fixtures else [])]
    return "\n".join([f"* model {title} at {run['SIGNOFF_CORNER']}", *(f'.include "{path}"' for path in includes), body, ".end", ""])


def simulate(folder, name, text):
    deck_path, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(text)
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    measure.check_log(log, done.returncode)
    return log


def simulate_together(folder, decks):
    """Runs each (name, text) deck in a folder of its own, all at once, one ngspice thread each.

    Returns {name: folder}. Every run is waited for before any log is judged.
    """
    running = []
    for name, text in decks:
        place = folder / name
        place.mkdir(exist_ok=True)
        (place / f"{name}.sp").write_text(text)
        output = (place / f"{name}.log").open("w")
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=place, stdout=output, stderr=subprocess.STDOUT)
        running.append((name, place, output, process))
    codes = {}
    for name, place, output, process in running:
        codes[name] = process.wait()
        output.close()
    for name, place, _, _ in running:
        measure.check_log(place / f"{name}.log", codes[name])
    return {name: place for name, place, _, _ in running}


# ---------------------------------------------------------------- LNA small signal
def lna_small_signal(run, folder):
    """Loaded voltage gain at signal and image, output impedance, Thevenin voltage and F_lna, LO at rest."""
    split = folder / "cells_split.spice"
    split.write_text(measure.split_lna_output(Path(run["SIGNOFF_NETLIST"]).read_text()))
    # ngspice drops the last point of "ac lin 2", so the sweep takes three.
    frequencies = f"{rf.IMAGE_HZ:.8g} {rf.SIGNAL_HZ:.8g}"

    def port_sweep(name):
        return f"""ac lin 3 {frequencies}
let port_re = real(v({LNA_OUT}))
let port_im = imag(v({LNA_OUT}))
let out_re = real(i(v.xdut.xcore.{SENSE}))
let out_im = imag(i(v.xdut.xcore.{SENSE}))
wrdata {name} port_re port_im out_re out_im"""

    body = f"""
vrf  rf_emf 0 dc 0 ac 1
vlo  lo_emf 0 dc 0
iinj 0 {LNA_OUT} dc 0 ac 0

.control
set num_threads=1
{port_sweep("lna_driven.dat")}
alter vrf ac = 0
alter iinj ac = 1
{port_sweep("lna_injected.dat")}
alter iinj ac = 0
alter vrf ac = 1
noise v({LNA_OUT}) vrf lin 1 {rf.SIGNAL_HZ:.8g} {rf.SIGNAL_HZ:.8g}
let inoise_lna = inoise_spectrum
print inoise_lna
.endc
"""
    log = simulate(folder, "lna_ac", deck(run, "LNA small signal", body, split))

    driven = measure.complex_columns(folder / "lna_driven.dat", ["port", "out"])
    injected = measure.complex_columns(folder / "lna_injected.dat", ["port", "out"])
    figures = lna_port_figures(
        driven={key: measure.at_frequency(driven["scale"], driven[key], rf.SIGNAL_HZ) for key in ("port", "out")},
        image=measure.at_frequency(driven["scale"], driven["port"], rf.IMAGE_HZ),
        injected={key: measure.at_frequency(injected["scale"], injected[key], rf.SIGNAL_HZ) for key in ("port", "out")})
    figures["noise_factor"] = budget.noise_factor(measure.logged(log, "inoise_lna"))
    return figures


def lna_port_figures(driven, image, injected, emf=1.0):
    """Gains, output impedance and short-circuit current of the LNA from its two AC runs.

    `driven` holds lna_out's voltage and the current that the LNA delivers into it with the RF
    source at `emf`; `injected` the same with the source at rest and 1 A pushed into lna_out.
    The available source voltage is half the EMF.
    """
    impedance = budget.output_impedance(injected["port"], injected["out"])
    thevenin = budget.thevenin_voltage(driven["port"], driven["out"], impedance)
    return {
        "gain_signal": abs(driven["port"]) / (emf / 2),
        "gain_image": abs(image) / (emf / 2),
        "output_impedance": impedance,
        "short_circuit_per_emf": abs(thevenin / impedance) / emf,
        "gain_available": budget.available_power_gain(thevenin, impedance, emf),
    }


# ---------------------------------------------------------------- power sweeps
def sweep_point(file, stop, step, rf_amplitude, lo_amplitude, inject_amplitude):
    return f"""
alterparam rf_amplitude = {rf_amplitude:.6g}
alterparam lo_amplitude = {lo_amplitude:.6g}
alterparam inject_amplitude = {inject_amplitude:.6g}
reset
tran {step:.4g} {stop:.6g} 0 {step:.4g}
let lna_out = v({LNA_OUT})
let if_diff = v(if_p) - v(if_n)
let switch_drive = v({SWITCH_BASE}) - v({SWITCH_BIAS})
wrdata {file} lna_out if_diff switch_drive
destroy all"""


def sweep_deck(run, title, points, lo_hz):
    body = f"""
.param rf_amplitude = 0
.param lo_amplitude = 0
.param inject_amplitude = 0
vrf  rf_emf 0 dc 0 sin(0 {{rf_amplitude}} {rf.SIGNAL_HZ:.8g})
vlo  lo_emf 0 dc 0 sin(0 {{lo_amplitude}} {lo_hz:.8g})
iinj 0 {LNA_OUT} dc 0 sin(0 {{inject_amplitude}} {rf.SIGNAL_HZ:.8g})

.save v({LNA_OUT}) v(if_p) v(if_n) v({SWITCH_BASE}) v({SWITCH_BIAS})
.control
set num_threads=1{''.join(points)}
.endc
"""
    return deck(run, title, body)


def power_sweep_decks(run, lna, lo_emf, lo_hz):
    """The LNA sweep and the mixer sweep, in halves, as decks that can run side by side."""
    lna_stop = LNA_SETTLE + LNA_PERIODS / rf.SIGNAL_HZ
    mixer_stop = MIXER_SETTLE + MIXER_PERIODS / post.IF_HZ
    lna_points = []
    for index, power in enumerate(LNA_POWERS_DBM):
        emf = budget.emf_for_power(budget.dbm_to_watts(power))
        lna_points.append(sweep_point(f"lna_{index}.dat", lna_stop, LNA_STEP, emf, 0.0, 0.0))

    # The mixer is driven by a current into lna_out, with the LNA at rest in
    # place as its source impedance, scaled by the LNA's short-circuit current.
    injections, mixer_points = [], []
    for index, power in enumerate(MIXER_POWERS_DBM):
        current = budget.emf_for_power(budget.dbm_to_watts(power)) * lna["short_circuit_per_emf"]
        injections.append(current)
        mixer_points.append(sweep_point(f"mixer_{index}.dat", mixer_stop, MIXER_STEP, 0.0, lo_emf, current))

    half = len(mixer_points) // 2
    decks = [("lna_sweep", sweep_deck(run, "LNA power sweep", lna_points, lo_hz)),
             ("mixer_sweep_low", sweep_deck(run, "mixer power sweep, lower powers", mixer_points[:half], lo_hz)),
             ("mixer_sweep_high", sweep_deck(run, "mixer power sweep, higher powers", mixer_points[half:], lo_hz))]
    return decks, injections


def sweep_figures(places, injections):
    """Gains of each sweep point, the mixer's gain and switch drive at the lowest power, and both P1dB."""
    names = ["lna_out", "if_diff", "switch_drive"]
    lna_gains = []
    for index, power in enumerate(LNA_POWERS_DBM):
        amplitude = measure.tone(places["lna_sweep"] / f"lna_{index}.dat", names, rf.SIGNAL_HZ, LNA_PERIODS)["lna_out"]
        lna_gains.append(budget.db20(amplitude / (budget.emf_for_power(budget.dbm_to_watts(power)) / 2)))

    half = len(injections) // 2
    rf_periods = math.floor(MIXER_PERIODS / post.IF_HZ * rf.SIGNAL_HZ)
    mixer_gains = []
    for index, current in enumerate(injections):
        path = places["mixer_sweep_low" if index < half else "mixer_sweep_high"] / f"mixer_{index}.dat"
        output = measure.tone(path, names, post.IF_HZ, MIXER_PERIODS)["if_diff"]
        mixer_gains.append(budget.db20(output / current))
        if index == 0:
            drive = measure.tone(path, names, rf.SIGNAL_HZ, rf_periods)["lna_out"]
            gain_mixer = output / drive
            swing = measure.extremes(path, names, "switch_drive", MIXER_SETTLE)

    return {
        "lna_gains_db": lna_gains,
        "mixer_gains_db": mixer_gains,
        "gain_mixer": gain_mixer,
        "switch_extremes": swing,
        "p1db_lna_dbm": measure.input_p1db_dbm(LNA_POWERS_DBM, lna_gains),
        "p1db_mixer_input_dbm": measure.input_p1db_dbm(MIXER_POWERS_DBM, mixer_gains),
    }


# ---------------------------------------------------------------- frozen states
def frozen_noise(run, folder, swing):
    """Chain and LNA noise factors at 1575.42 MHz with the switching pair held at each LO extreme.

    C_LO blocks DC, so the LO source cannot hold the pair. A source from VB_LO through 1 H holds
    Q5's base at the extreme instead, and is open at RF.
    """
    states = ""
    for state, volts in zip(("low", "high"), swing):
        states += f"""
alter vhold dc = {volts:.6g}
noise v(if_p, if_n) vrf lin 1 {rf.SIGNAL_HZ:.8g} {rf.SIGNAL_HZ:.8g}
let inoise_chain_{state} = inoise_spectrum
print inoise_chain_{state}
noise v({LNA_OUT}) vrf lin 1 {rf.SIGNAL_HZ:.8g} {rf.SIGNAL_HZ:.8g}
let inoise_lna_{state} = inoise_spectrum
print inoise_lna_{state}"""
    body = f"""
vrf   rf_emf 0 dc 0 ac 1
vlo   lo_emf 0 dc 0
vhold hold_top {SWITCH_BIAS} dc 0
rhold hold_top hold_mid 1m noisy=0
lhold hold_mid {SWITCH_BASE} 1

.control
set num_threads=1{states}
.endc
"""
    log = simulate(folder, "frozen", deck(run, "frozen switching states", body))
    return {state: (budget.noise_factor(measure.logged(log, f"inoise_chain_{state}")),
                    budget.noise_factor(measure.logged(log, f"inoise_lna_{state}"))) for state in ("low", "high")}


# ---------------------------------------------------------------- whole circuit
def receive_deck(run, text):
    return deck(run, "receive", receive_body(text), fixtures=False)


# ---------------------------------------------------------------- cascade
def model(run):
    folder = Path(run["SIGNOFF_DIR"])
    text = RECEIVE_DECK.read_text()
    power, lo_emf, lo_hz = receive_stimulus(text)
    if power != MIXER_POWERS_DBM[0]:
        raise MeasurementError(f"receive runs at {power:g} dBm, but G_mix is taken at {MIXER_POWERS_DBM[0]:g} dBm")

    # The three sweep decks and the whole circuit's receive run are independent
    # of one another, so they run side by side, which takes the model's time
    # from about 8.7 to about 3 minutes where cores are free.
    lna = lna_small_signal(run, folder)
    decks, injections = power_sweep_decks(run, lna, lo_emf, lo_hz)
    places = simulate_together(folder, [*decks, ("receive", receive_deck(run, text))])
    sweeps = sweep_figures(places, injections)
    gain_receive = post.conversion_gain_db(places["receive"] / "receive.dat", power)
    states = frozen_noise(run, folder, sweeps["switch_extremes"])

    mixer_states = [budget.second_stage_noise_factor(chain, first, lna["gain_available"]) for chain, first in states.values()]
    mixer_baseband = budget.frozen_state_average(mixer_states)
    mixer_dsb = budget.hard_switching_dsb_factor(mixer_baseband)
    image = budget.image_power_ratio(lna["gain_image"], lna["gain_signal"])
    ssb = budget.ssb_noise_factor(lna["noise_factor"], mixer_dsb, lna["gain_available"], image)

    gain = budget.gain_cascade(lna["gain_signal"], sweeps["gain_mixer"])
    p1db_lna = budget.dbm_to_watts(sweeps["p1db_lna_dbm"])
    p1db_mixer = lna["gain_available"] * budget.dbm_to_watts(sweeps["p1db_mixer_input_dbm"])
    p1db = budget.p1db_cascade(p1db_lna, p1db_mixer, lna["gain_available"])

    figures = {
        "gain_model_db": budget.db20(gain),
        "gain_receive_db": gain_receive,
        "gain_error_db": abs(budget.db20(gain) - gain_receive),
        "p1db_dbm": budget.watts_to_dbm(p1db),
        "nf_ssb_db": budget.db10(ssb),
        "g_lna_db": budget.db20(lna["gain_signal"]),
        "g_image_db": budget.db20(lna["gain_image"]),
        "g_lna_available_db": budget.db10(lna["gain_available"]),
        "z_lna_out_re_ohm": lna["output_impedance"].real,
        "z_lna_out_im_ohm": lna["output_impedance"].imag,
        "f_lna_db": budget.db10(lna["noise_factor"]),
        "g_mix_db": budget.db20(sweeps["gain_mixer"]),
        "f_mix_low_db": budget.db10(mixer_states[0]),
        "f_mix_high_db": budget.db10(mixer_states[1]),
        "f_mix_dsb_db": budget.db10(mixer_dsb),
        "p1db_lna_dbm": sweeps["p1db_lna_dbm"],
        "p1db_mix_dbm": budget.watts_to_dbm(p1db_mixer),
        "p1db_mix_input_dbm": sweeps["p1db_mixer_input_dbm"],
    }
    record = {"corner": run["SIGNOFF_CORNER"], "figures": figures,
              "lna_sweep": dict(zip(map(str, LNA_POWERS_DBM), sweeps["lna_gains_db"])),
              "mixer_sweep": dict(zip(map(str, MIXER_POWERS_DBM), sweeps["mixer_gains_db"])),
              "switch_extremes_v": list(sweeps["switch_extremes"])}
    (folder / "model.json").write_text(json.dumps(record, indent=2) + "\n")
    return figures


def main():
    try:
        figures = model(environment())
    except MeasurementError as problem:
        print(f"model failed: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model failed: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    print("The mixer noise (f_mix_*) and nf_ssb_db are estimates from .noise on the two frozen switching states, "
          "with the pi^2/8 folding of hard switching applied.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
