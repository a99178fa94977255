"""Output drift over one refresh period and the output step at a refresh exit, as a command bench.

benches/hold.sp is run with a sequencer built for a refresh 165.7 us after READY, and its slopes over
49 us are scaled to the refresh period of the product's sequencer. With the argument record, it runs
the 3 ms records of benches/hold_record.sp instead: the refresh running and stopped, at ss_hot
five mismatch seeds with the refresh running, and at ff_hot the refresh stopped with the pair's
current RECORD_SKEW high and low.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from . import deck
from .runlog import MeasurementError, read_values

DECK_PERIOD = 1657  # cycles: READY at 19.35 us, so the refresh enters at 185.05 us
STOPPED_PERIOD = 1000000  # cycles, far beyond a record
RECORD_SEEDS = (11, 12, 13, 14, 15)
RECORD_SKEW = "50n"  # A on dpair, 25 nA at iout, about 3 sigma as in zero_skew_high and zero_skew_low
RECORD_TIMES = (100, 1000, 3000)  # us after READY
RECORD_PARALLEL = 7  # records run side by side in each corner: all seven at ss_hot at once
CLOCK_US = 0.1
NODES = ("fg1", "fg2", "fgr", "fga", "fgb", "fgs", "a_gate", "b_gate")


def product_period():
    """REFRESH_PERIOD of the sequencer, in cycles, as its source gives it."""
    text = (deck.ROOT / "rtl/etaquad_seq.sv").read_text()
    match = re.search(r"parameter\s+int\s+REFRESH_PERIOD\s*=\s*(\d+)", text)
    if not match:
        raise MeasurementError("rtl/etaquad_seq.sv: no REFRESH_PERIOD parameter")
    return int(match[1])


def build_sequencer(folder, period, name="hold"):
    target = folder / f"etaquad_seq_{name}.vvp"
    done = subprocess.run(
        ["iverilog", "-g2012", f"-Petaquad_seq.REFRESH_PERIOD={period}", "-o", str(target),
         str(deck.ROOT / "rtl/etaquad_seq.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"iverilog failed: {done.stderr.strip()}")
    return target.name


def drift(log, period_us):
    """Figures of a hold log, with slopes scaled to a refresh period of period_us."""
    names = ["zero_start", "zero_end", "fs_start", "fs_end", "window_us", "step_worst_v"]
    values = read_values(log, names + [f"droop_mv_{node}" for node in NODES])
    last = {name: series[-1] for name, series in values.items()}
    full_scale = last["fs_end"]
    if full_scale <= 0:
        raise MeasurementError(f"{log}: full-scale output {full_scale:g} V is not positive")
    if last["window_us"] <= 0:
        raise MeasurementError(f"{log}: the slope window is not positive")
    scale = period_us / last["window_us"]
    figures = {
        "drift_zero_pct": 100 * (last["zero_end"] - last["zero_start"]) * scale / full_scale,
        "drift_fs_pct": 100 * (last["fs_end"] - last["fs_start"]) * scale / full_scale,
    }
    figures["drift_pct"] = max(figures.values(), key=abs)
    figures["step_pct"] = 100 * last["step_worst_v"] / full_scale
    figures["refresh_us"] = period_us
    for node in NODES:
        figures[f"{node}_mv"] = last[f"droop_mv_{node}"] * scale
    return figures


def record_figures(log):
    gates = [node for node in NODES if node.startswith("fg")]
    names = ["fs_mv"] + [f"residual_pct_{time}" for time in RECORD_TIMES]
    names += [f"droop_{time}{gate}" for time in RECORD_TIMES for gate in gates]
    values = {name: series[-1] for name, series in read_values(log, names).items()}
    figures = {"fs_mv": values["fs_mv"]}
    for time in RECORD_TIMES:
        figures[f"residual_{time}us_pct"] = values[f"residual_pct_{time}"]
        for gate in gates:
            figures[f"{gate}_{time}us_mv"] = values[f"droop_{time}{gate}"]
    return figures


def record(folder):
    """The 3 ms records, RECORD_PARALLEL at a time, each on one thread."""
    running = build_sequencer(folder, product_period())
    stopped = build_sequencer(folder, STOPPED_PERIOD, "stopped")
    cases = {"running": (running, None, "0"), "stopped": (stopped, None, "0")}
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner == "ss_hot":
        cases |= {f"seed{seed}": (running, seed, "0") for seed in RECORD_SEEDS}
    if corner == "ff_hot":
        cases |= {"stopped_skew_high": (stopped, None, RECORD_SKEW),
                  "stopped_skew_low": (stopped, None, f"-{RECORD_SKEW}")}
    paths = {case: deck.write(folder, f"record_{case}", "benches/hold_record.sp", f", {case}", seed=seed,
                              replace=[("./etaquad_seq.vvp", f"./{sequencer}"),
                                       (".param skew=0", f".param skew={skew}")])
             for case, (sequencer, seed, skew) in cases.items()}
    names = list(paths)
    for first in range(0, len(names), RECORD_PARALLEL):
        batch = {case: deck.start(paths[case]) for case in names[first:first + RECORD_PARALLEL]}
        for case, process in batch.items():
            for name, value in record_figures(deck.finish(paths[case], process)).items():
                print(f"{case}_{name} = {value:.6g}", flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if sys.argv[1:] == ["record"]:
        try:
            record(folder)
        except MeasurementError as error:
            sys.exit(f"error: {error}")
        return
    try:
        period_us = product_period() * CLOCK_US
        sequencer = build_sequencer(folder, DECK_PERIOD)
        log = deck.run(folder, "hold", "benches/hold.sp",
                       replace=[("./etaquad_seq.vvp", f"./{sequencer}")])
        figures = drift(log, period_us)
    except MeasurementError as error:
        sys.exit(f"error: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
