# ============================================================================
# gain_spread.py   plots conversion gain over battery and temperature
# ============================================================================
"""Writes doc/plots/gain_spread.png from the spread bench's runs of a signoff run.

Usage: python3 doc/plots/gain_spread.py build/signoff/gimlet_front/spec/spread
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from figure import finish, frame  # noqa: E402
from gimlet.post import conversion_gain_db  # noqa: E402

TEMPERATURES = (-40, 27, 85)
BATTERIES = (2.4, 3.0, 3.6)
CORNERS = ("ss_cold", "tt", "ff_hot")


def main(folder):
    folder = Path(folder)
    figure, axis = frame()
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:green", "tab:red")):
        for index, battery in enumerate(BATTERIES):
            gains = [conversion_gain_db(folder / corner / f"spread_{3 * point + index}.dat", -50.0)
                     for point in range(len(TEMPERATURES))]
            axis.plot(TEMPERATURES, gains, marker="o", color=colour, alpha=0.5 + 0.25 * index,
                      label=f"{corner}, {battery} V")
    axis.axhline(22.0, color="black", linestyle="--", linewidth=1)
    finish(figure, axis, __file__, "spread bench, core and regulator extracted, RF -50 dBm",
           "temperature (C)", "conversion gain (dB)", "spread bench runs", fontsize=6, ncol=3, loc="lower center")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gimlet_front/spec/spread")
