# ============================================================================
# measure.py   figures of the block simulations
# ============================================================================

import re
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from gimlet import settle, waveform
from gimlet.waveform import MeasurementError

COMPRESSION_DB = 1.0
BRACKET_DB     = 3.0

# A log line that makes a run worthless. A failed measure reads as one too,
# because the model never leaves a figure at its previous value.
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|measure .* failed|unable to open|undefined parameter|"
                     r"too (few|many) parameters for subcircuit")


# ---------------------------------------------------------------- logs
def check_log(path, returncode=0):
    """Refuse a run that ngspice ended with an error or whose log says one failed."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing, so the run left no log")
    text = path.read_text(errors="replace")
    if found := FAILURE.search(text):
        raise MeasurementError(f"{path}: {found.group(0).strip()}")
    if returncode != 0:
        raise MeasurementError(f"{path}: ngspice stopped with status {returncode}")
    if "No. of Data Rows" not in text:
        raise MeasurementError(f"{path}: ngspice ran no analysis")
    return text


def logged(path, name):
    """The value printed last under this name, which must be one finite number."""
    value = settle.logged_value(path, name)
    if not np.isfinite(value):
        raise MeasurementError(f"{path} prints {name} = {value}, which is not finite")
    return value


def complex_columns(path, names):
    """{name: complex array} from a wrdata file of real and imaginary columns named NAME_re and NAME_im."""
    columns = waveform.read_wrdata(path, [f"{name}_{part}" for name in names for part in ("re", "im")])
    found = {name: columns[f"{name}_re"] + 1j * columns[f"{name}_im"] for name in names}
    found["scale"] = columns["scale"]
    return found


def at_frequency(frequency, values, target, tolerance=1e-6):
    """The value at exactly this frequency of a list sweep."""
    frequency = np.asarray(frequency, dtype=float)
    hits = np.nonzero(np.abs(frequency - target) <= tolerance * target)[0]
    if hits.size != 1:
        raise MeasurementError(f"the sweep holds {hits.size} points at {target:.6g} Hz, not one")
    return complex(np.asarray(values)[hits[0]])


# ---------------------------------------------------------------- tones
def tone(path, names, frequency, periods):
    """Amplitude of one tone in each named column over the last whole periods of the run."""
    data = waveform.read_wrdata(path, names)
    return {name: waveform.tone_amplitude(data["scale"], data[name], frequency, periods) for name in names}


def extremes(path, names, name, start):
    """(lowest, highest) of one column from `start` to the end of the run."""
    data = waveform.read_wrdata(path, names)
    inside = data["scale"] >= start
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"{path} holds fewer than two samples after {start:.3g} s")
    return float(np.min(data[name][inside])), float(np.max(data[name][inside]))


# ---------------------------------------------------------------- compression
def input_p1db_dbm(powers_dbm, gains_db, compression_db=COMPRESSION_DB, bracket_db=BRACKET_DB):
    """Input power at which the gain first falls compression_db below its value at the lowest power.

    The points may come in any order. A monotone cubic through them gives the crossing. A sweep
    that never compresses that far fails instead of reading as its last power, and so does a
    crossing between two points more than bracket_db apart, whose error message gives the bound.
    """
    powers = np.asarray(powers_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if powers.shape != gains.shape or powers.ndim != 1 or powers.size < 3:
        raise MeasurementError(f"a compression sweep needs three or more powers with a gain each, not {powers.size} and {gains.size}")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise MeasurementError("a compression sweep holds nan or inf")
    order = np.argsort(powers)
    powers, gains = powers[order], gains[order]
    if np.any(np.diff(powers) <= 0):
        raise MeasurementError("a compression sweep holds one power twice")
    drop = gains - gains[0]
    beyond = np.nonzero(drop <= -compression_db)[0]
    if beyond.size == 0:
        raise MeasurementError(f"the gain fell by at most {-np.min(drop):.3g} dB up to {powers[-1]:g} dBm, "
                               f"so the sweep never reached {compression_db:g} dB of compression")
    last = beyond[0]
    if powers[last] - powers[last - 1] > bracket_db:
        raise MeasurementError(f"the gain falls by {compression_db:g} dB between {powers[last - 1]:g} and "
                               f"{powers[last]:g} dBm, points more than {bracket_db:g} dB apart, so the "
                               f"input P1dB is only bounded to that interval")
    curve = PchipInterpolator(powers, drop + compression_db)
    return float(brentq(curve, powers[last - 1], powers[last]))


# ---------------------------------------------------------------- netlists
def split_lna_output(text, sense="vlna_sense"):
    """The cells with an ammeter between the LNA's coupling capacitor and lna_out, inside core.

    The capacitor's lna_out terminal moves to the new node lna_drive, and a 0 V source named
    `sense` joins lna_drive to lna_out, so i(sense) is the current that the LNA delivers. Both
    the extracted core (a flat cap_cmim from xlna_tia_out) and the schematic one (instance xlna)
    are recognised.
    """
    lines = text.split("\n")
    start = next((index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+core\s", line)), None)
    if start is None:
        raise MeasurementError("the netlist holds no subcircuit core")
    end = next((index for index in range(start, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[index])), None)
    if end is None:
        raise MeasurementError("subcircuit core has no .ends")

    found = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or not words[0][0] in "xX":
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        coupling = nodes[-1] == "cap_cmim" and sorted(nodes[:2]) == ["lna_out", "xlna_tia_out"]
        block = nodes[-1] == "lna" and "lna_out" in nodes[:-1]
        if coupling or block:
            found.append(index)
    if len(found) != 1:
        raise MeasurementError(f"core holds {len(found)} devices that drive lna_out from the LNA, not one")

    line = lines[found[0]]
    lines[found[0]] = re.sub(r"(?i)(?<=\s)lna_out(?=\s|$)", "lna_drive", line, count=1)
    lines.insert(end, f"{sense} lna_drive lna_out dc 0")
    return "\n".join(lines)
