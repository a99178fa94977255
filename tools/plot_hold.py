"""Draws doc/hold.png from the records of `make hold` (build/run-hold): the residual and the gates' droop at 0.1, 1
and 3 ms after READY at ss_hot and ff_hot, with the refresh running and stopped.

Usage: python3 tools/plot_hold.py [RUN_FOLDER]
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from etaquad.runlog import read_values  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/run-hold"
TIMES = (100, 1000, 3000)

figure, (residual, droop) = plt.subplots(1, 2, figsize=(8, 3.2))
for corner, marker in (("ss_hot", "o"), ("ff_hot", "s")):
    log = run / "spec/hold_record" / corner / "command.log"
    for case, style in (("running", "-"), ("stopped", "--")):
        names = [f"{case}_residual_{time}us_pct" for time in TIMES]
        names += [f"{case}_{gate}_{time}us_mv" for gate in ("fg1", "fgr") for time in TIMES]
        values = {name: series[-1] for name, series in read_values(log, names).items()}
        ms = [time / 1000 for time in TIMES]
        residual.plot(ms, [values[f"{case}_residual_{time}us_pct"] for time in TIMES], style + marker,
                      markersize=4, label=f"{corner}, refresh {case}")
        for gate, colour in (("fg1", "C0" if corner == "ss_hot" else "C1"), ("fgr", "C2" if corner == "ss_hot" else "C3")):
            droop.plot(ms, [values[f"{case}_{gate}_{time}us_mv"] for time in TIMES], style + marker, color=colour,
                       markersize=4, label=f"{gate} {corner} {case}")
residual.axhspan(-2, 2, color="0.9", zorder=0)
residual.set(xlabel="time after READY, ms", ylabel="% of full scale", ylim=(-0.5, 2.5),
             title="residual at zero input")
droop.set(xlabel="time after READY, ms", ylabel="mV from READY", title="gates M1 (fg1) and MR (fgr)")
residual.legend(fontsize=6)
droop.legend(fontsize=5, ncol=2)
for axis in (residual, droop):
    axis.grid(True, alpha=0.3)
figure.tight_layout()
figure.savefig(ROOT / "doc/hold.png", dpi=90)
