# ============================================================================
# waveform.py   ngspice data files and windowed tones
# ============================================================================

import math
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A bench output that cannot give the figure it should."""


# ---------------------------------------------------------------- files
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with 'time' or 'frequency' first.

    wrdata writes a scale column before every vector, so a file of n vectors has 2n columns
    (3n for complex data, which this reader refuses).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    if not path.read_text(errors="replace").strip():
        raise MeasurementError(f"{path} is empty")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a line that is not numbers: {error}") from None
    if table.size == 0:
        raise MeasurementError(f"{path} is empty")
    if table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path} has {table.shape[1]} columns, not {2 * len(names)} for {', '.join(names)}")
    scale = table[:, 0]
    if not np.all(np.diff(scale) > 0):
        raise MeasurementError(f"{path}: the scale column does not rise")
    columns = {"scale": scale}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    if not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise MeasurementError(f"{path} holds nan or inf")
    return columns


# ---------------------------------------------------------------- tones
def tone_amplitude(time, signal, frequency, periods, end=None, points=None, settled=None):
    """Peak amplitude of one tone over a whole number of its periods, Hann-windowed.

    The window ends at `end` (default: the last sample) and spans `periods` periods of
    `frequency`. It must lie inside the run and, where `settled` is given, start no earlier.
    The signal is resampled on a uniform grid first, because ngspice's steps are not uniform.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal differ in length or are empty")
    if frequency <= 0 or periods < 1:
        raise MeasurementError("the tone needs a positive frequency and at least one period")
    end = time[-1] if end is None else end
    start = end - periods / frequency
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise MeasurementError(f"the window {start:.4g} s to {end:.4g} s lies outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    if settled is not None and start < settled - 1e-15:
        raise MeasurementError(f"the window starts at {start:.4g} s, before the run has settled at {settled:.4g} s")
    points = points or max(4096, int(64 * periods))
    grid = start + (end - start) * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(points) / points)
    phasor = np.sum(samples * window * np.exp(-2j * math.pi * frequency * (grid - start)))
    return 2 * abs(phasor) / np.sum(window)


def gain_db(amplitude, reference):
    if reference <= 0 or amplitude <= 0:
        raise MeasurementError(f"a gain needs positive amplitudes, not {amplitude:g} over {reference:g}")
    return 20 * math.log10(amplitude / reference)


def available_peak_volts(dbm, resistance=50.0):
    """Peak voltage that a source of this available power gives a matched load."""
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (dbm / 10))
