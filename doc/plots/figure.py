# ============================================================================
# figure.py   shared frame and output of the datasheet curves
# ============================================================================

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def frame():
    return plt.subplots(figsize=(5.5, 3.6), dpi=100)


def finish(figure, axis, script, title, xlabel, ylabel, runs, **legend):
    """Labels, grid and legend, then the PNG beside the script that draws it."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(**legend)
    figure.tight_layout()
    script = Path(script)
    output = script.with_suffix(".png")
    figure.savefig(output, metadata={"Software": f"doc/plots/{script.name}", "Description": f"generated from the {runs}"})
    print(f"wrote {output}")
