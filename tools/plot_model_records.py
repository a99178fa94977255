"""Draws doc/model_records.png: the model's output against frequency at each corner and its gain against
temperature at tt, with the transistor figures of the same runs.

Usage: python3 tools/plot_model_records.py RECORDS_FOLDER TEMPERATURE_RUN_FOLDER BANDWIDTH_VALUES_CSV
(RECORDS_FOLDER from make model-frequency and make model-temperature, TEMPERATURE_RUN_FOLDER its
build/run-model-temperature, BANDWIDTH_VALUES_CSV the spec/values.csv of a run of the bandwidth bench)
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

records, temperature_run, values = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
figure, (frequency, temperature) = plt.subplots(1, 2, figsize=(8, 3.2))

for index, path in enumerate(sorted(records.glob("frequency_*.csv"))):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    corner = path.stem.removeprefix("frequency_")
    frequency.semilogx([float(row["freq_mhz"]) for row in rows], [float(row["rel_db"]) for row in rows], "-",
                       color=f"C{index}", label=f"model {corner}")
with open(values) as handle:
    measured = [row for row in csv.DictReader(handle) if row["row"] == "bandwidth"]
for row in measured:
    frequency.semilogx([10], [float(row["value"])], "kx")
frequency.semilogx([], [], "kx", label="transistors, 10 MHz")
frequency.axhspan(-1, 1, color="0.9", zorder=0)
frequency.set(xlabel="frequency, MHz", ylabel="against 100 kHz, dB", ylim=(-1.5, 1.5),
              title="300 mV peak (model), 300 and 600 mV (transistors)")
frequency.legend(fontsize=6)

with open(records / "temperature.csv") as handle:
    rows = list(csv.DictReader(handle))
temperature.plot([float(row["temp_c"]) for row in rows], [float(row["out_mv"]) for row in rows], "-o",
                 markersize=3, label="model")
points = []
for log in temperature_run.glob("spec/model/*/command.log"):
    text = log.read_text()
    degrees = re.search(r"temp_(-?[\d.]+)", log.parent.name)
    detector = re.search(r"(?m)^detector_mv\s*=\s*(\S+)", text)
    if degrees and detector:
        points.append((float(degrees[1]), float(detector[1])))
points.sort()
temperature.plot([p[0] for p in points], [p[1] for p in points], "kx", label="transistors")
temperature.set(xlabel="temperature, C", ylabel="V(out) - V(outref), mV", title="tt, 1.8 V, 300 mV peak at 10 MHz")
temperature.legend(fontsize=7)
for axis in (frequency, temperature):
    axis.grid(True, which="both", alpha=0.3)
figure.tight_layout()
figure.savefig(Path(__file__).resolve().parents[1] / "doc/model_records.png", dpi=90)
