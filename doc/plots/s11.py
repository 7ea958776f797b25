# ============================================================================
# s11.py   plots input reflection over frequency
# ============================================================================
"""Writes doc/plots/s11.png from the lna_sparam bench's runs of a signoff run.

Usage: python3 doc/plots/s11.py build/signoff/gimlet_front/spec/lna_sparam
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from gimlet import rf, waveform  # noqa: E402

# ---------------------------------------------------------------- runs
# Folder of each run under the bench's folder, as signoff names them
RUNS = (("ss_cold", "ss_cold_temp_85", "tab:blue", "--"), ("ss_cold", "ss_cold", "tab:blue", "-"),
        ("tt", "tt", "tab:green", "-"), ("ff_hot", "ff_hot", "tab:red", "-"),
        ("ff_hot", "ff_hot_temp_-40", "tab:red", "--"))


def label(folder):
    return folder.replace("_temp_", " at ") + (" C" if "_temp_" in folder else "")


def main(folder):
    folder = Path(folder)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for _, run, colour, style in RUNS:
        board = waveform.read_wrdata(folder / run / "sparam_board.dat", ["port_re", "port_im", "out_re", "out_im"])
        s11 = rf.s11_from_port_voltage(board["scale"], board["port_re"] + 1j * board["port_im"])
        axis.plot(board["scale"] / 1e9, [rf.db20(value) for value in s11], color=colour, linestyle=style, label=label(run))
    axis.axhline(-9.0, color="black", linestyle=":", linewidth=1)
    axis.axvline(rf.SIGNAL_HZ / 1e9, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.set_title("lna_sparam bench, extracted core, through L_b")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    output = Path(__file__).with_suffix(".png")
    figure.savefig(output, metadata={"Software": "doc/plots/s11.py", "Description": "generated from the lna_sparam bench runs"})
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gimlet_front/spec/lna_sparam")
