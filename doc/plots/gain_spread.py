# ============================================================================
# gain_spread.py   plots conversion gain over battery and temperature
# ============================================================================
"""Writes doc/plots/gain_spread.png from the spread bench's runs of a signoff run.

Usage: python3 doc/plots/gain_spread.py build/signoff/gimlet_front/spec/spread
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from gimlet.post import conversion_gain_db  # noqa: E402

TEMPERATURES = (-40, 27, 85)
BATTERIES = (2.4, 3.0, 3.6)
CORNERS = ("ss_cold", "tt", "ff_hot")


def main(folder):
    folder = Path(folder)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:green", "tab:red")):
        for index, battery in enumerate(BATTERIES):
            gains = [conversion_gain_db(folder / corner / f"spread_{3 * point + index}.dat", -50.0)
                     for point in range(len(TEMPERATURES))]
            axis.plot(TEMPERATURES, gains, marker="o", color=colour, alpha=0.5 + 0.25 * index,
                      label=f"{corner}, {battery} V")
    axis.axhline(22.0, color="black", linestyle="--", linewidth=1)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("spread bench, extracted core, RF -50 dBm")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=3, loc="lower center")
    figure.tight_layout()
    output = Path(__file__).with_suffix(".png")
    figure.savefig(output, metadata={"Software": "doc/plots/gain_spread.py", "Description": "generated from the spread bench runs"})
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gimlet_front/spec/spread")
