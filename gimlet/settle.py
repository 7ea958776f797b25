# ============================================================================
# settle.py   start-up settling against absolute targets
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np

from .waveform import MeasurementError

# Battery ramp at 0 s, EN low at 40 us, EN high again at 80 us
EVENTS_ON = ((0.0, 40e-6), (80e-6, 120e-6))
STANDBY = (70e-6, 80e-6)
VREG_TARGET_V = 1.4
BAND = 0.02
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19

# Battery sag at 225 us, back at the corner's battery by 231 us, run ends at 260 us
BROWNOUT = (225e-6, 260e-6)
SETTLED_TAIL = 5e-6

# ptat_bias runs Q1 at twice Q2's current on a quarter of its area
AREA_RATIO = 8
PTAT_TOLERANCE = 0.25
SETTLED = ((35e-6, 40e-6), (115e-6, 120e-6))


def settle_time(time, signal, target, band, start, end):
    """Seconds from `start` until the signal last enters target +/- band*|target| before `end`.

    A signal still outside the band at `end` gives the whole window, so a start-up that never
    completes reads as slow instead of unmeasured.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasurementError("time and signal differ in length")
    if target == 0 or not math.isfinite(target):
        raise MeasurementError(f"a settling target of {target!r} has no band")
    if start < time[0] - 1e-12 or end > time[-1] + 1e-12 or end <= start:
        raise MeasurementError(f"the window {start:.3g} s to {end:.3g} s lies outside the run")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the window holds fewer than two samples")
    window_time, window_signal = time[inside], signal[inside]
    outside = np.abs(window_signal - target) > band * abs(target)
    if outside[-1]:
        return end - start
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return window_time[last + 1] - start


def startup_settle(time, vreg, ptat, ptat_volts, events=EVENTS_ON):
    """The slowest settling of VREG and the PTAT voltage over the turn-on events."""
    times = [settle_time(time, signal, target, BAND, start, end)
             for start, end in events for signal, target in ((vreg, VREG_TARGET_V), (ptat, ptat_volts))]
    return max(times)


def brownout_recovery(time, vbat, vreg, peak, window=BROWNOUT, band=BAND):
    """(overshoot in V, settling in s) of VREG after the battery's return from a brown-out.

    The return is the last time the battery rises back through 98 % of its value at the end
    of the run. Overshoot is the deck's printed peak less VREG's mean over the last
    SETTLED_TAIL of the run, and settling counts from the return until VREG last enters
    that mean +/- band.
    """
    time = np.asarray(time, dtype=float)
    vbat = np.asarray(vbat, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    if not time.shape == vbat.shape == vreg.shape:
        raise MeasurementError("time, battery and VREG differ in length")
    start, end = window
    if start < time[0] or end > time[-1] + 1e-12:
        raise MeasurementError(f"the run from {time[0]:.3g} s to {time[-1]:.3g} s misses the brown-out window")
    inside = (time >= start) & (time <= end)
    battery = vbat[inside]
    final = battery[-1]
    low = battery < 0.98 * final
    if not low.any():
        raise MeasurementError(f"the battery never sags below 98 % of {final:.3g} V after {start:.3g} s")
    returned = time[inside][np.nonzero(low)[0][-1] + 1]
    settled = float(np.mean(vreg[time >= time[-1] - SETTLED_TAIL]))
    if not np.max(vreg[inside]) <= peak + 1e-3:
        raise MeasurementError(f"the printed brown-out peak {peak:.4g} V is below the waveform's "
                               f"{np.max(vreg[inside]):.4g} V")
    return peak - settled, settle_time(time, vreg, settled, band, returned, time[-1])


def logged_values(log, name):
    """Every 'name = number' line of an ngspice log, in order."""
    path = Path(log)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"))
    if not found:
        raise MeasurementError(f"{path} prints no {name}")
    try:
        return [float(value) for value in found]
    except ValueError:
        raise MeasurementError(f"{path} prints {name} = {found}, which holds something that is not a number") from None


def logged_value(log, name):
    """The last 'name = number' line of an ngspice log."""
    return logged_values(log, name)[-1]


def ptat_target(time, ptat, celsius, windows=SETTLED):
    """The PTAT resistor's settled voltage, from the last microseconds of each enabled window.

    Each window's mean must lie within PTAT_TOLERANCE of VT ln 8, so a core that stayed in its
    zero-current state, or settled elsewhere, is refused instead of measured against itself.
    """
    time = np.asarray(time, dtype=float)
    ptat = np.asarray(ptat, dtype=float)
    if time.shape != ptat.shape:
        raise MeasurementError("time and PTAT voltage differ in length")
    expected = BOLTZMANN_OVER_CHARGE * (celsius + 273.15) * math.log(AREA_RATIO)
    if not expected > 0:
        raise MeasurementError(f"no PTAT voltage is expected at {celsius!r} C")
    means = []
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"the window {start:.3g} s to {end:.3g} s holds fewer than two samples")
        mean = float(np.mean(ptat[inside]))
        if not abs(mean - expected) <= PTAT_TOLERANCE * expected:
            raise MeasurementError(f"the PTAT resistor holds {mean:.4g} V from {start:.3g} s to {end:.3g} s against "
                                   f"{expected:.4g} V of VT ln {AREA_RATIO}, so the core did not start")
        means.append(mean)
    return means[-1]


# ---------------------------------------------------------------- kick response
def kick_response(time, signal, start, stop, after=1e-9):
    """(overshoot, residual), both in percent of the peak deviation, of a short current kick.

    The kick flows from `start` to `stop`. Overshoot is the largest swing past the baseline,
    opposite to the peak, once the kick has stopped. Residual is the largest deviation from
    `after` past the kick to the end of the run, so a loop that keeps ringing reads high.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 4:
        raise MeasurementError("time and signal differ in length or are too short")
    if not time[0] < start < stop < stop + after < time[-1]:
        raise MeasurementError(f"the kick from {start:.3g} s to {stop:.3g} s and its tail lie outside the run")
    before = time < start
    late = time >= stop + after
    if np.count_nonzero(before) < 2 or np.count_nonzero(late) < 2:
        raise MeasurementError("too few samples before the kick or in its tail")
    deviation = signal - np.mean(signal[before])
    peak = deviation[np.argmax(np.abs(deviation))]
    if peak == 0:
        raise MeasurementError("the kick moved nothing")
    released = deviation[time >= stop] / peak
    overshoot = max(0.0, -100.0 * np.min(released))
    residual = 100.0 * np.max(np.abs(deviation[late])) / abs(peak)
    return overshoot, residual
