# ============================================================================
# noise_figure.py   plots LNA noise figure over frequency
# ============================================================================
"""Writes doc/plots/noise_figure.png from the lna_noise bench's runs of a signoff run.

Usage: python3 doc/plots/noise_figure.py build/signoff/gimlet_front/spec/lna_noise
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from figure import finish, frame  # noqa: E402
from gimlet import rf, waveform  # noqa: E402

RUNS = (("ss_cold_temp_85", "tab:blue", "--"), ("ss_cold", "tab:blue", "-"), ("tt", "tab:green", "-"),
        ("ff_hot", "tab:red", "-"), ("ff_hot_temp_-40", "tab:red", "--"))


def label(folder):
    return folder.replace("_temp_", " at ") + (" C" if "_temp_" in folder else "")


def main(folder):
    folder = Path(folder)
    figure, axis = frame()
    for run, colour, style in RUNS:
        sweep = waveform.read_wrdata(folder / run / "lna_noise_sweep.dat", ["inoise"])
        figures = [rf.noise_figure_db(value) for value in sweep["inoise"]]
        axis.plot(sweep["scale"] / 1e9, figures, color=colour, linestyle=style, label=label(run))
    axis.axhline(3.5, color="black", linestyle=":", linewidth=1)
    axis.axvline(rf.SIGNAL_HZ / 1e9, color="grey", linewidth=0.8)
    finish(figure, axis, __file__, "lna_noise bench, core and regulator extracted, source at 290 K",
           "frequency (GHz)", "noise figure (dB)", "lna_noise bench runs", fontsize=7, loc="upper right")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gimlet_front/spec/lna_noise")
