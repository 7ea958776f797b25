# ============================================================================
# if_output.py   plots IF output against RF input power
# ============================================================================
"""Writes doc/plots/if_output.png from the runs of make p1db-sweep.

Usage: python3 doc/plots/if_output.py build/p1db/spec
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from figure import finish, frame  # noqa: E402
from gimlet.settle import logged_value  # noqa: E402
from gimlet.waveform import available_peak_volts  # noqa: E402
from model.sweep import sweep_gains  # noqa: E402

CORNERS = (("ss_cold", "tab:blue"), ("tt", "tab:green"), ("ff_hot", "tab:red"))


def output_dbv(power_dbm, gain_db):
    """Peak IF voltage in dBV for a source of this available power and a conversion gain."""
    return 20 * math.log10(available_peak_volts(power_dbm)) + gain_db


def main(folder):
    folder = Path(folder)
    figure, axis = frame()
    for corner, colour in CORNERS:
        gains = sweep_gains(folder / "p1db_sweep" / corner)
        powers = list(gains)
        axis.plot(powers, [output_dbv(power, gain) for power, gain in gains.items()], marker="o", color=colour,
                  label=f"{corner}, transistors")
        small = gains[powers[0]]
        axis.plot(powers, [output_dbv(power, small) for power in powers], color=colour, linestyle=":", linewidth=1)
        model_p1db = logged_value(folder / "model" / corner / "command.log", "p1db_dbm")
        axis.axvline(model_p1db, color=colour, linestyle="--", linewidth=1, label=f"{corner}, model P1dB")
    finish(figure, axis, __file__, "p1db-sweep, extracted core, beside the model",
           "RF input, available power (dBm)", "IF output, peak (dBV)", "p1db-sweep runs", fontsize=6, loc="upper left")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/p1db/spec")
