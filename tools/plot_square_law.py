"""Draws doc/square_law.png: the linearity runs on transistors and the model's 5 mV record at each corner.

Usage: python3 tools/plot_square_law.py RECORDS_FOLDER LINEARITY_RUN_FOLDER...
(RECORDS_FOLDER from make model-linearity; each run folder holds one corner's run.log of the linearity bench)
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from etaquad.fit import square_law_fit  # noqa: E402
from etaquad.runlog import read_values  # noqa: E402

records, runs = Path(sys.argv[1]), [Path(folder) for folder in sys.argv[2:]]
figure, (law, error) = plt.subplots(1, 2, figsize=(8, 3.2))
for index, folder in enumerate(runs):
    colour = f"C{index}"
    values = read_values(folder / "run.log", ["amp_mv", "out_v"])
    amplitude, output = np.array(values["amp_mv"]), 1000 * np.array(values["out_v"])
    gain, _ = square_law_fit(amplitude, output)
    law.loglog(amplitude, output, "o", color=colour, label=folder.name, markersize=4)
    error.plot(amplitude, 100 * (output - gain * amplitude**2) / output[-1], "o", color=colour, markersize=4)
    with open(records / f"linearity_{folder.name}.csv") as handle:
        rows = np.array([[float(row["amp_mv"]), float(row["out_mv"]), float(row["dev_pct"])]
                         for row in csv.DictReader(handle)])
    law.loglog(rows[:, 0], rows[:, 1], "-", color=colour, linewidth=1)
    error.plot(rows[:, 0], rows[:, 2], "-", color=colour, linewidth=1)
law.set(xlabel="tone, mV peak differential", ylabel="V(out) - V(outref), mV",
        title="1 MHz: transistors (dots), model (lines)")
error.set(xlabel="tone, mV peak differential", ylabel="% of full scale", title="deviation from fitted c A^2")
law.legend(fontsize=7)
law.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
for axis in (law, error):
    axis.grid(True, which="both", alpha=0.3)
figure.tight_layout()
figure.savefig(Path(__file__).resolve().parents[1] / "doc/square_law.png", dpi=90)
