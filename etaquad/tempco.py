"""Gain change of the whole detector from 0 to 85 C, as a command bench.

d_cosim cannot run a second transient in one ngspice session, so each temperature is its own run of
benches/tempco.sp with the corner's models from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST.
"""
import os
import sys
from pathlib import Path

from . import deck
from .runlog import MeasurementError, read_values

TEMPERATURES = (0, 85)


def run(folder, temperature):
    log = deck.run(folder, f"tempco_{temperature}", "benches/tempco.sp", f" at {temperature} C", temperature)
    return read_values(log, ["gain"])["gain"][-1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck.link_sequencer(folder)
    try:
        gains = {temperature: run(folder, temperature) for temperature in TEMPERATURES}
    except MeasurementError as error:
        sys.exit(f"error: {error}")
    cold, hot = (gains[temperature] for temperature in TEMPERATURES)
    if cold <= 0:
        sys.exit(f"error: gain at {TEMPERATURES[0]} C is {cold:g}, not positive")
    print(f"gain_0c = {cold:.6g}")
    print(f"gain_85c = {hot:.6g}")
    print(f"gain_change_pct = {100 * (hot / cold - 1):.6g}")


if __name__ == "__main__":
    main()
