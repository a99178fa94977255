import csv
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .fit import square_law_fit
from .model import compile_model, run_model
from .runlog import MeasurementError

AMPLITUDES = tuple(round(0.060 + 0.005 * step, 3) for step in range(109))
FREQUENCIES = (100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6)
WORKERS = 4


def fitted(run_folder):
    """Parameters of every run of the model bench under a run folder, by the run's folder name."""
    found = {}
    for path in sorted(Path(run_folder).glob("spec/model/**/params.json")):
        params = json.loads(path.read_text())
        if "temperature" not in params or "vdd" not in params:
            raise MeasurementError(f"{path}: no temperature or vdd")
        found[path.parent.relative_to(Path(run_folder) / "spec/model").as_posix()] = params
    if not found:
        raise MeasurementError(f"{run_folder}: no fitted parameters; run make model first")
    return found


def sweep(folder, osdi, params, cases):
    """Mean output of the model for each (amplitude, frequency) case, in parallel runs."""
    folder.mkdir(parents=True, exist_ok=True)

    def one(index_case):
        index, (amplitude, frequency) = index_case
        return run_model(folder, osdi, params, params["temperature"], params["vdd"], amplitude, frequency,
                         name=f"case{index:03d}")

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, enumerate(cases)))


def linearity(folder, osdi, params):
    outputs = sweep(folder, osdi, params, [(amplitude, 1e6) for amplitude in AMPLITUDES])
    gain, deviation = square_law_fit(AMPLITUDES, outputs)
    return [(1000 * amplitude, 1000 * output, 100 * (output - gain * amplitude**2) / outputs[-1])
            for amplitude, output in zip(AMPLITUDES, outputs)], deviation


def frequency(folder, osdi, params):
    outputs = sweep(folder, osdi, params, [(0.3, f) for f in FREQUENCIES])
    if outputs[0] <= 0:
        raise MeasurementError(f"the 100 kHz output {outputs[0]:g} V is not positive")
    return [(f / 1e6, 1000 * output, 20 * math.log10(output / outputs[0])) for f, output in zip(FREQUENCIES, outputs)]


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows([[f"{value:.6g}" for value in row] for row in rows])


def main(argv):
    if len(argv) != 3 or argv[0] not in ("linearity", "frequency", "temperature"):
        sys.exit("usage: python3 -m etaquad.records linearity|frequency|temperature RUN_FOLDER OUT_FOLDER")
    record, run_folder, out = argv[0], Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        runs = fitted(run_folder)
        osdi = compile_model(out)
        if record == "temperature":
            rows = []
            for name, params in runs.items():
                output = sweep(out / "temperature" / name.replace("/", "_"), osdi, params, [(0.3, 10e6)])[0]
                rows.append((params["temperature"], 1000 * output, output / (0.3**2 / 2)))
            rows.sort()
            write_table(out / "temperature.csv", ["temp_c", "out_mv", "gain_v_per_v2"], rows)
            print(f"{'temp C':>7} {'out mV':>9} {'gain V/V2':>10}")
            for temperature, output, gain in rows:
                print(f"{temperature:7g} {output:9.2f} {gain:10.4f}")
            reference = dict((row[0], row[2]) for row in rows)
            if 0 in reference and 85 in reference:
                print(f"gain_change_0_85_pct = {100 * (reference[85] / reference[0] - 1):.4g}")
            return
        for name, params in runs.items():
            folder = out / record / name.replace("/", "_")
            if record == "linearity":
                rows, deviation = linearity(folder, osdi, params)
                write_table(out / f"linearity_{name.replace('/', '_')}.csv", ["amp_mv", "out_mv", "dev_pct"], rows)
                worst = max(rows, key=lambda row: abs(row[2]))
                print(f"{name}: dev_pct = {deviation:.4g} (worst at {worst[0]:g} mV)")
            else:
                rows = frequency(folder, osdi, params)
                write_table(out / f"frequency_{name.replace('/', '_')}.csv", ["freq_mhz", "out_mv", "rel_db"], rows)
                print(f"{name}: " + ", ".join(f"{f:g} MHz {db:+.3f} dB" for f, _, db in rows))
    except MeasurementError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
