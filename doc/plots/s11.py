# ============================================================================
# s11.py   plots input reflection over frequency
# ============================================================================
"""Writes doc/plots/s11.png from the lna_sparam bench's runs of a signoff run.

Usage: python3 doc/plots/s11.py build/signoff/gimlet_front/spec/lna_sparam
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from figure import finish, frame  # noqa: E402
from gimlet import rf, waveform  # noqa: E402

# ---------------------------------------------------------------- runs
# Folder of each run under the bench's folder, as signoff names them
RUNS = (("ss_cold_temp_85", "tab:blue", "--"), ("ss_cold", "tab:blue", "-"), ("tt", "tab:green", "-"),
        ("ff_hot", "tab:red", "-"), ("ff_hot_temp_-40", "tab:red", "--"))


def label(folder):
    return folder.replace("_temp_", " at ") + (" C" if "_temp_" in folder else "")


def main(folder):
    folder = Path(folder)
    figure, axis = frame()
    for run, colour, style in RUNS:
        board = waveform.read_wrdata(folder / run / "sparam_board.dat", ["port_re", "port_im", "out_re", "out_im"])
        s11 = rf.s11_from_port_voltage(board["scale"], board["port_re"] + 1j * board["port_im"])
        axis.plot(board["scale"] / 1e9, [rf.db20(value) for value in s11], color=colour, linestyle=style, label=label(run))
    axis.axhline(-9.0, color="black", linestyle=":", linewidth=1)
    axis.axvline(rf.SIGNAL_HZ / 1e9, color="grey", linewidth=0.8)
    finish(figure, axis, __file__, "lna_sparam bench, core and regulator extracted, through L_b",
           "frequency (GHz)", "S11 (dB)", "lna_sparam bench runs", fontsize=7, loc="lower right")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gimlet_front/spec/lna_sparam")
