import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import deck
from .model import compile_model
from .runlog import MeasurementError
from .sequence import CLOCK_NS, CONTROLS, INPUTS, Stimulus, Timing, expected, refresh, start_up

VDD = 1.8
RECORDED = INPUTS + CONTROLS + ("out", "outref")
READY_LIMIT_NS = 20000
RESTART_CYCLES = 5  # a change of test reaches RESET within this many samples
HOLD_TOLERANCE_V = 1e-3
CLEAR_TOLERANCE_V = 1e-3
READING_MIN_V = 10e-3  # out - outref at the end of READY with the routed inputs below
MESSAGES = 8  # printed for each check and run
RESET_TESTBENCH = "tests/rtl/etaquad_seq_reset_tb.sv"
CATEGORIES = ("controls", "lengths", "events", "model")


# RUNS
def sequence_run():
    stimulus = Stimulus(730)
    stimulus.release_reset(3)
    stimulus.enable(10)
    stimulus.dropout(220)
    stimulus.change_test(420, 1)
    stimulus.change_test(520, 0)  # in SETTLE of the test-mode sequence
    return stimulus


def refresh_run():
    stimulus = Stimulus(750, test=1)
    stimulus.release_reset(3)
    stimulus.set("test", Stimulus.before(6), 0)  # in OFF, where the pin routes and nothing starts
    stimulus.enable(10)
    stimulus.change_test(500, 1)  # in the second refresh
    return stimulus


RUNS = {
    "sequence": (Timing(), sequence_run),
    "refresh": (Timing(refresh_period=50), refresh_run),
}


# DECK
def pwl(changes):
    points = []
    for time, level in changes:
        if time == 0:
            points.append(f"0 {level * VDD:g}")
            continue
        before = 0 if level else VDD
        points.append(f"{time}n {before:g} {time + 0.2:g}n {level * VDD:g}")
    return "pwl(" + " ".join(points) + ")"


def write_deck(folder, name, stimulus, sequencer):
    vectors = " ".join(f'v("{signal}")' for signal in RECORDED)
    stop = stimulus.samples * CLOCK_NS
    sources = "\n".join(f"V{signal} {signal} 0 {pwl(changes)}" for signal, changes in stimulus.changes.items())
    text = f"""seqbench {name}: etaquad_seq through d_cosim driving the Verilog-A model, {stop / 1000:g} us
Vdd vdd 0 {VDD}
Voutref outref 0 0.3
Vclk clk 0 pulse(0 {VDD} 50n 200p 200p 49.8n 100n)
{sources}

* INPUTS
* 400 mV on the pins and 200 mV on the test bus, so each mode has its own reading.
Vinp inp 0 1.1
Vinn inn 0 0.7
Vatbp atbp 0 1.0
Vatbn atbn 0 0.8
Ratout atout 0 10meg
Ratref atref 0 10meg

* SEQUENCER
aseq_in [clk rst_n en test] [clk_d rst_n_d en_d test_d] seq_in
.model seq_in adc_bridge(in_low={VDD / 2} in_high={VDD / 2})
aseq [clk_d rst_n_d en_d test_d] [rst_d eq_d az_d hold_d hold_zero_d clear_d fast_d precharge_d sel_norm_d sel_test_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["./{sequencer}"]
aseq_out [rst_d eq_d az_d hold_d hold_zero_d clear_d fast_d precharge_d sel_norm_d sel_test_d ready_d] [rst eq az hold hold_zero clear fast precharge sel_norm sel_test ready] seq_out
.model seq_out dac_bridge(out_low=0 out_high={VDD} t_rise=200p t_fall=200p)

* DETECTOR
N1 vdd 0 inp inn atbp atbn out outref atout atref rst eq hold clear fast sel_norm sel_test eqm
.model eqm etaquad_model

.control
pre_osdi ./etaquad.osdi
set num_threads=1
tran {CLOCK_NS}n {stop}n 0 10n
* eq is an operator of the control language, so every vector is named in quotes.
linearize {vectors}
set wr_singlescale
set wr_vecnames
wrdata {name}.data {vectors}
.endc
.end
"""
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


# BUILD
def run_tool(command, what):
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError(f"{command[0]} is not installed") from None
    if done.returncode != 0:
        raise MeasurementError(f"{what} failed: {(done.stderr or done.stdout).strip()}")
    return done.stdout


def build_sequencer(folder, name, timing, sources=()):
    target = folder / f"{name}.vvp"
    overrides = [f"-Petaquad_seq.{parameter}={value}" for parameter, value in timing.overrides().items()]
    files = [str(deck.ROOT / source) for source in (*sources, "rtl/etaquad_seq.sv")]
    run_tool(["iverilog", "-g2012", *overrides, "-o", str(target), *files], f"iverilog of {name}")
    return target.name


def reset_test(folder):
    """Failures that the Icarus reset testbench counts."""
    testbench = build_sequencer(folder, "etaquad_seq_reset_tb", Timing(), [RESET_TESTBENCH])
    output = run_tool(["vvp", "-n", str(folder / testbench)], "the reset testbench")
    (folder / "reset_tb.log").write_text(output)
    counts = re.findall(r"(?m)^failures = (\d+)$", output)
    if len(counts) != 1:
        raise MeasurementError(f"the reset testbench printed {len(counts)} failure counts, see {folder / 'reset_tb.log'}")
    for line in output.splitlines():
        if not re.match(r"(failures|samples) = \d+$|.*\$finish called", line):
            print(f"reset: {line}")
    return int(counts[0])


# RECORD
def read_record(path, samples):
    """Each sample of a wrdata record, from 0 ns once a clock, as volts by signal name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    lines = path.read_text(errors="replace").splitlines()
    first = 0
    while first < len(lines) and lines[first].startswith("#"):
        first += 1
    if first == len(lines):
        raise MeasurementError(f"{path}: the record is empty")
    columns = ["time"] + [f"v({signal})" for signal in RECORDED]
    if lines[first].split() != columns:
        raise MeasurementError(f"{path}:{first + 1}: columns are not {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[first + 1:], first + 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: '{line.strip()}' is not {len(columns)} numbers")
        if abs(values[0] - len(rows) * CLOCK_NS * 1e-9) > 1e-12:
            raise MeasurementError(f"{path}:{number}: time {values[0]:g} s, not sample {len(rows)} of a {CLOCK_NS} ns clock")
        rows.append(dict(zip(RECORDED, values[1:])))
    if len(rows) != samples + 1:
        raise MeasurementError(f"{path}: {len(rows)} samples, the run has {samples + 1}")
    return rows


def logic(volts):
    if volts >= 0.9 * VDD:
        return 1
    if volts <= 0.1 * VDD:
        return 0
    return None


def runs(vectors):
    """(first, last) sample of each stretch of equal vectors, counting from sample 1."""
    stretches = []
    for sample in range(1, len(vectors)):
        if stretches and vectors[sample] == vectors[stretches[-1][0]]:
            stretches[-1][1] = sample
        else:
            stretches.append([sample, sample])
    return [tuple(stretch) for stretch in stretches]


# CHECKS
def check(rows, stimulus, timing):
    """Messages of each failed check of a record, by category."""
    trace = expected(stimulus, timing)
    for sample, row in enumerate(rows):
        for signal in INPUTS:
            want = stimulus.level(signal, sample * CLOCK_NS)
            if logic(row[signal]) != want:
                raise MeasurementError(f"{signal} reads {row[signal]:g} V at {sample * CLOCK_NS} ns against {want} "
                                       "in the stimulus, so the record is not of this run")
    levels = [{signal: logic(row[signal]) for signal in CONTROLS} for row in rows]
    failures = {category: [] for category in CATEGORIES}

    # CONTROLS IN EVERY CYCLE
    for sample in range(1, len(rows)):
        want, state = trace[sample]
        for signal in CONTROLS:
            if levels[sample][signal] != want[signal]:
                got = levels[sample][signal]
                failures["controls"].append(
                    f"cycle {sample} ({sample * CLOCK_NS / 1000:g} us, {state}): {signal} reads "
                    f"{'undecided ' + format(rows[sample][signal], '.3g') + ' V' if got is None else got}, "
                    f"the table gives {want[signal]}")

    # STATE LENGTHS
    recorded = runs([tuple(sample[signal] for signal in CONTROLS) for sample in levels])
    table = [None] + [tuple(want[signal] for signal in CONTROLS) for want, _ in trace[1:]]
    for first, last in runs(table):
        found = next(run for run in recorded if run[0] <= first <= run[1])
        if found != (first, last):
            states = dict.fromkeys(state for _, state in trace[first:last + 1])
            failures["lengths"].append(
                f"{'+'.join(states)} holds cycles {first} to {last} ({last - first + 1}) in the table, "
                f"cycles {found[0]} to {found[1]} ({found[1] - found[0] + 1}) in the record")

    failures["events"] = event_failures(levels, stimulus, timing, trace)
    failures["model"] = model_failures(rows, levels)
    return failures


def ready_delays(levels, stimulus):
    """Time from each start to READY, taken at the clock edge ahead of the first sample that shows it.

    A start that another follows within the limit is left to the later one.
    """
    ready = [sample["ready"] for sample in levels]
    delays = []
    for index, (kind, time) in enumerate(stimulus.starts):
        if index + 1 < len(stimulus.starts) and stimulus.starts[index + 1][1] - time <= READY_LIMIT_NS:
            continue
        first = int(time // CLOCK_NS) + 1
        low = next((sample for sample in range(first, len(levels)) if ready[sample] == 0), None)
        rise = None if low is None else next((sample for sample in range(low, len(levels)) if ready[sample] == 1), None)
        delays.append((kind, time, None if rise is None else rise * CLOCK_NS - CLOCK_NS / 2 - time))
    return delays


def event_failures(levels, stimulus, timing, trace):
    messages = []
    ready = [sample["ready"] for sample in levels]

    # READY AFTER EACH START
    for kind, time, delay in ready_delays(levels, stimulus):
        if delay is None or delay > READY_LIMIT_NS:
            messages.append(f"no READY within {READY_LIMIT_NS / 1000:g} us of the {kind} at {time / 1000:g} us")

    # DROPOUTS
    for sample, low, high in stimulus.dropouts:
        if ready[sample] != 0:
            messages.append(f"READY stays high through the {high - low} ns dropout at {low / 1000:g} us")

    # CHANGES OF TEST
    for sample, level in stimulus.test_changes:
        reset = next((later for later in range(sample, min(sample + RESTART_CYCLES, len(levels) - 1) + 1)
                      if levels[later]["rst"] == 0 and levels[later]["clear"] == 1), None)
        if reset is None or (levels[reset]["sel_norm"], levels[reset]["sel_test"]) != (1 - level, level):
            messages.append(f"no RESET with test {level} routed within {RESTART_CYCLES} cycles of the change "
                            f"at {sample * CLOCK_NS / 1000:g} us")

    # REFRESH
    length = sum(row.cycles for row in refresh(timing))
    settle = sum(row.cycles for row in start_up(timing))
    table = sum(1 for sample in range(1, len(trace)) if trace[sample][1] == "REFRESH RESET"
                and trace[sample - 1][1] != "REFRESH RESET")
    found = [run for run in runs([(sample["ready"], sample["hold"]) for sample in levels])
             if levels[run[0]]["ready"] == 1 and levels[run[0]]["hold"] == 1]
    if len(found) != table:
        messages.append(f"{len(found)} refreshes in the record, {table} in the table")
    for first, last in found:
        at = f"the refresh at {first * CLOCK_NS / 1000:g} us"
        before = first - 1
        while before > 0 and levels[before]["ready"] == 1 and levels[before]["hold"] == 0:
            before -= 1
        waited = first - 1 - before
        if levels[first - 1]["sel_test"] == 1:
            messages.append(f"{at} comes in test mode")
        elif waited != timing.refresh_period:
            messages.append(f"{at} follows {waited} cycles of READY, not {timing.refresh_period}")
        if last + 1 >= len(levels) or levels[last + 1]["ready"] == 0:
            continue
        precharge = [levels[sample]["precharge"] for sample in range(first, last + 1)]
        if last - first + 1 != length:
            messages.append(f"{at} lasts {last - first + 1} cycles, not {length}")
        elif precharge != [0] * (length - timing.precharge) + [1] * timing.precharge:
            messages.append(f"{at} has precharge high in {sum(precharge)} cycles, not its last {timing.precharge}")
        if any(levels[sample]["clear"] for sample in range(first, last + 1)):
            messages.append(f"{at} clears the averager")
        if any(levels[sample]["fast"] for sample in range(last + 1, min(last + settle, len(levels)))):
            messages.append(f"{at} returns through SETTLE")
    return messages


def model_failures(rows, levels):
    messages = []
    out = [row["out"] - row["outref"] for row in rows]

    # HELD WHILE HOLD
    for first, last in runs([(sample["hold"], sample["clear"]) for sample in levels]):
        if (levels[first]["hold"], levels[first]["clear"]) != (1, 0):
            continue
        drift = max((out[sample] - out[first] for sample in range(first, last + 1)), key=abs)
        if abs(drift) > HOLD_TOLERANCE_V:
            messages.append(f"out moves {drift * 1000:.2f} mV while held from {first * CLOCK_NS / 1000:g} us")

    # AT outref WHILE CLEAR
    # The first sample after clear rises is skipped: an en dropout can raise clear only 25 ns ahead of it.
    for first, last in runs([sample["clear"] for sample in levels]):
        if levels[first]["clear"] != 1:
            continue
        worst = max((out[sample] for sample in range(first + 1, last + 1)), key=abs, default=0)
        if abs(worst) > CLEAR_TOLERANCE_V:
            messages.append(f"out stands {worst * 1000:.2f} mV from outref while clear is high "
                            f"from {first * CLOCK_NS / 1000:g} us")

    # READING AT THE END OF READY
    for first, last in runs([(sample["ready"], sample["hold"]) for sample in levels]):
        if (levels[first]["ready"], levels[first]["hold"]) == (1, 0) and out[last] < READING_MIN_V:
            messages.append(f"out - outref is {out[last] * 1000:.2f} mV at the end of READY "
                            f"at {last * CLOCK_NS / 1000:g} us")
    return messages


# BENCH
def report(name, failures):
    for category, messages in failures.items():
        for message in messages[:MESSAGES]:
            print(f"{name} {category}: {message}")
        if len(messages) > MESSAGES:
            print(f"{name} {category}: {len(messages) - MESSAGES} more")
    return {f"{name}_{category}": len(messages) for category, messages in failures.items()}


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("error: SIGNOFF_DIR names no folder")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        compile_model(folder)
        processes = {}
        for name, (timing, scenario) in RUNS.items():
            stimulus = scenario()
            sequencer = build_sequencer(folder, f"etaquad_seq_{name}", timing)
            path = write_deck(folder, name, stimulus, sequencer)
            processes[name] = (timing, stimulus, path, deck.start(path))
        reset_failures = reset_test(folder)
        spice_failures = 0
        ready_us = 0
        for name, (timing, stimulus, path, process) in processes.items():
            log = deck.finish(path, process)
            # d_cosim only warns when Icarus fails to start, and the run goes on with every control low.
            if re.search(r"Unable to open|mismatched XSPICE/co-simulator", log.read_text(errors="replace")):
                raise MeasurementError(f"the sequencer did not start in {path}, see {log}")
            rows = read_record(folder / f"{name}.data", stimulus.samples)
            counts = report(name, check(rows, stimulus, timing))
            figures |= counts
            spice_failures += sum(counts.values())
            levels = [{"ready": logic(row["ready"])} for row in rows]
            ready_us = max([ready_us] + [delay / 1000 for _, _, delay in ready_delays(levels, stimulus) if delay])
    except MeasurementError as error:
        sys.exit(f"error: {error}")
    figures |= {"ready_us": ready_us, "spice_failures": spice_failures, "reset_failures": reset_failures,
                "failures": spice_failures + reset_failures}
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
