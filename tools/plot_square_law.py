"""Draws doc/square_law.png from the linearity runs of `signoff sim signoff/etaquad.toml linearity`.

Usage: python3 tools/plot_square_law.py RUN_FOLDER... (each the folder that holds a corner's run.log)
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from etaquad.fit import square_law_fit  # noqa: E402
from etaquad.runlog import read_values  # noqa: E402

figure, (law, error) = plt.subplots(1, 2, figsize=(8, 3.2))
for folder in map(Path, sys.argv[1:]):
    values = read_values(folder / "run.log", ["amp_mv", "out_v"])
    amplitude, output = np.array(values["amp_mv"]), np.array(values["out_v"])
    gain, _ = square_law_fit(amplitude / 1000, output)
    law.loglog(amplitude, 1000 * output, "o-", label=folder.name, markersize=3)
    error.plot(amplitude, 100 * (output - gain * (amplitude / 1000) ** 2) / output[-1], "o-", markersize=3)
law.set(xlabel="tone, mV peak differential", ylabel="V(out) - V(outref), mV", title="1 MHz output, extracted fg_core")
error.set(xlabel="tone, mV peak differential", ylabel="% of full scale", title="deviation from fitted c A^2")
law.legend(fontsize=7)
law.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
for axis in (law, error):
    axis.grid(True, which="both", alpha=0.3)
figure.tight_layout()
figure.savefig(Path(__file__).resolve().parents[1] / "doc/square_law.png", dpi=90)
