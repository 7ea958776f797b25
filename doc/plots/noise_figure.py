# ============================================================================
# noise_figure.py   plots LNA noise figure over frequency
# ============================================================================
"""Writes doc/plots/noise_figure.png from the lna_noise bench's runs of a signoff run.

Usage: python3 doc/plots/noise_figure.py build/signoff/gimlet_front/spec/lna_noise
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from gimlet import rf, waveform  # noqa: E402

RUNS = (("ss_cold_temp_85", "tab:blue", "--"), ("ss_cold", "tab:blue", "-"), ("tt", "tab:green", "-"),
        ("ff_hot", "tab:red", "-"), ("ff_hot_temp_-40", "tab:red", "--"))


def label(folder):
    return folder.replace("_temp_", " at ") + (" C" if "_temp_" in folder else "")


def main(folder):
    folder = Path(folder)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for run, colour, style in RUNS:
        sweep = waveform.read_wrdata(folder / run / "lna_noise_sweep.dat", ["inoise"])
        figures = [rf.noise_figure_db(value) for value in sweep["inoise"]]
        axis.plot(sweep["scale"] / 1e9, figures, color=colour, linestyle=style, label=label(run))
    axis.axhline(3.5, color="black", linestyle=":", linewidth=1)
    axis.axvline(rf.SIGNAL_HZ / 1e9, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_title("lna_noise bench, extracted core, source at 290 K")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    output = Path(__file__).with_suffix(".png")
    figure.savefig(output, metadata={"Software": "doc/plots/noise_figure.py", "Description": "generated from the lna_noise bench runs"})
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gimlet_front/spec/lna_noise")
