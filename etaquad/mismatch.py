import argparse
import concurrent.futures
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from .runlog import MeasurementError, read_values

# figure: log that prints it, limits and unit
FIGURES = {
    "offset.eq_mv": ("run.log", -40, 40, "mV"),
    "startup_tone.settle_pct": ("run.log", -1, 1, "%"),
    "twopoint.err_db": ("post.log", -1, 1, "dB"),
}

# The sign-off's own ngspice start-up lines. Without them the kit's models stop with "Pclm is not positive".
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
             "set xtrtol=7"]

# blocks of the sensitivity study, each a set of subcircuits
BLOCKS = {
    "fg_core": ["fg_core"],
    "inmux": ["inmux"],
    "rstboost": ["rstboost"],
    "bias": ["bias"],
    "servo_amp": ["servo_amp"],
    "mirror": ["mirror"],
    "zero": ["zero"],
    "averager": ["averager"],
    "testbuf": ["testbuf", "testbuf_bias", "testbuf_copy"],
    "testbuf_bias": ["testbuf_bias"],
    "testbuf_copy": ["testbuf_copy"],
    "boot copy": ["testbuf_boot"],
}

# fg_core device groups of the extracted netlist, by gate net; MIM capacitors by name
GROUPS = {
    "followers": {"fga", "fgb", "fgs"},
    "pair": {"fg1", "fg2"},
    "replica": {"fgr"},
    "switches": {"rga", "rgb"},
    "capacitors": "sky130_fd_pr__cap_mim_m3_1",
}

SEEDS_STUDIED = 3


# SAMPLES AND THEIR SPREAD

def samples(run, figure, corner):
    """{sample number: value} of a figure at a corner, read from each sample's log in a signoff sim folder."""
    bench, name = figure.split(".")
    log = FIGURES[figure][0]
    folders = {}
    for folder in Path(run, "spec", bench).glob(f"{corner}_sample_*"):
        if not (match := re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name)):
            raise MeasurementError(f"{folder}: not a sample folder")
        folders[int(match[1])] = folder
    if not folders:
        raise MeasurementError(f"{run}: no sample of {bench} at {corner}")
    if sorted(folders) != list(range(1, len(folders) + 1)):
        raise MeasurementError(f"{run}: the samples of {bench} at {corner} are not numbered 1 to {len(folders)}")
    return {number: read_values(folders[number] / log, [name])[name][-1] for number in sorted(folders)}


def spread(values, low, high):
    """Mean, sigma and mean +- 3 sigma of the samples, and whether both ends fall within the limits."""
    values = list(values)
    if len(values) < 2:
        raise MeasurementError(f"{len(values)} sample gives no sigma")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    lower, upper = mean - 3 * sigma, mean + 3 * sigma
    return {"n": len(values), "mean": mean, "sigma": sigma, "lower": lower, "upper": upper,
            "met": low <= lower and upper <= high}


def worst(values, count):
    """Sample numbers of the count values farthest from zero, worst first."""
    if count > len(values):
        raise MeasurementError(f"{count} worst of {len(values)} samples")
    return sorted(values, key=lambda number: -abs(values[number]))[:count]


def corners(run, bench):
    """Corners that hold samples of a bench, in name order."""
    names = {re.sub(r"_sample_\d+$", "", folder.name) for folder in Path(run, "spec", bench).glob("*_sample_*")}
    return sorted(names)


def table(runs):
    """A row for each figure and corner found among the run folders."""
    rows = []
    for figure, (_, low, high, unit) in FIGURES.items():
        bench = figure.split(".")[0]
        for run in runs:
            for corner in corners(run, bench):
                found = spread(samples(run, figure, corner).values(), low, high)
                rows.append({"figure": figure, "corner": corner, "unit": unit, "low": low, "high": high} | found)
    if not rows:
        raise MeasurementError(f"no sample of {', '.join(FIGURES)} in {', '.join(map(str, runs))}")
    return rows


def format_table(rows):
    lines = [f"{'figure':<24} {'corner':<8} {'n':>3} {'mean':>9} {'sigma':>8} {'mean-3s':>9} {'mean+3s':>9} "
             f"{'limit':>10} {'unit':<4} result"]
    for row in rows:
        lines.append(f"{row['figure']:<24} {row['corner']:<8} {row['n']:>3} {row['mean']:>9.4g} {row['sigma']:>8.3g} "
                     f"{row['lower']:>9.4g} {row['upper']:>9.4g} {row['low']:>4g} to {row['high']:<3g} {row['unit']:<4} "
                     f"{'met' if row['met'] else 'MISSED'}")
    return "\n".join(lines)


# SENSITIVITY
# A .param line right after a .subckt line scopes mismatch_factor to that block and to the cells that it
# instantiates, and the kit still draws every device's number, so the other devices keep their draws.

def subcircuits(text):
    return re.findall(r"(?im)^\.subckt\s+(\S+)", text)


def set_factors(text, factors):
    """cells.spice with mismatch_factor set on the line after the .subckt line of each named block."""
    if missing := set(factors) - set(subcircuits(text)):
        raise MeasurementError(f"no subcircuit {', '.join(sorted(missing))} in the netlist")

    def place(match):
        name = match[1]
        return match[0] + (f"\n.param mismatch_factor={factors[name]}" if name in factors else "")

    return re.sub(r"(?im)^\.subckt\s+(\S+).*$", place, text)


def separate_boot(text):
    """The netlist with testbuf's boot copy on testbuf_boot, a copy of testbuf_copy, and the two tester buffers left on it."""
    match = re.search(r"(?ims)^\.subckt\s+testbuf_copy\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise MeasurementError("no subcircuit testbuf_copy in the netlist")
    boot = re.sub(r"(?im)^(\.subckt\s+|\.ends\s+)testbuf_copy\b", r"\1testbuf_boot", match[0])
    text = text[:match.end()] + "\n" + boot + text[match.end():]
    text, count = re.subn(r"(?im)^(xboot\s.*\s)testbuf_copy\s*$", r"\1testbuf_boot", text)
    if count != 1:
        raise MeasurementError(f"{count} instances XBOOT of testbuf_copy in the netlist")
    return text


def group_of(line):
    """The fg_core device group of an extracted device line, or None for a dummy or another device."""
    words = line.split()
    if len(words) > 5 and words[5] == "sky130_fd_pr__nfet_01v8":
        return next((group for group, gates in GROUPS.items() if isinstance(gates, set) and words[2] in gates), None)
    if len(words) > 3 and words[3] == GROUPS["capacitors"]:
        return "capacitors"
    return None


def wrap_group(text, group, factor):
    """Each device of a fg_core group moved, in place, into a one-device subcircuit that sets its own factor."""
    lines = text.split("\n")
    start = next((index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+fg_core\b", line)), None)
    if start is None:
        raise MeasurementError("no subcircuit fg_core in the netlist")
    end = next(index for index in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[index]))
    wrappers = []
    for index in range(start + 1, end):
        if group_of(lines[index]) != group:
            continue
        words = lines[index].split()
        model = 3 if words[3] == GROUPS["capacitors"] else 5
        device, ports, name = words[0], [f"p{number}" for number in range(1, model)], f"study_{words[0].lower()}"
        wrappers += [f".subckt {name} {' '.join(ports)}", f".param mismatch_factor={factor}",
                     " ".join([device, *ports, *words[model:]]), ".ends"]
        lines[index] = " ".join([device, *words[1:model], name])
    if not wrappers:
        raise MeasurementError(f"no device of group {group} in fg_core")
    return "\n".join(lines[:start] + wrappers + lines[start:])


def variants():
    """{name: (subcircuit factors, fg_core group or None, group factor)} of one seed's study."""
    every = sorted({cell for cells in BLOCKS.values() for cell in cells} - {"testbuf_boot"})
    found = {"all on": ({cell: 1 for cell in every}, None, 1), "all off": ({cell: 0 for cell in every}, None, 0)}
    for block, cells in BLOCKS.items():
        among = every + ["testbuf_boot"] * (cells == ["testbuf_boot"])
        found[f"{block} only"] = ({cell: int(cell in cells) for cell in among}, None, 0)
        found[f"{block} off"] = ({cell: int(cell not in cells) for cell in among}, None, 0)
    for group in GROUPS:
        found[f"fg_core {group} only"] = ({cell: 0 for cell in every}, group, 1)
        found[f"fg_core {group} off"] = ({cell: 1 for cell in every}, group, 0)
    found["fg_core wrapped, all on"] = ({cell: 1 for cell in every}, "pair", 1)
    found["boot copy separated, all on"] = ({cell: 1 for cell in every + ["testbuf_boot"]}, None, 1)
    return found


def run_variant(sample, folder, factors, group, factor, init):
    """eq_mv of one sample's deck with its cells' mismatch set as given, run in its own folder.

    A folder that already holds the same netlist and a finished log is read, not run again.
    """
    text = (sample / "cells.spice").read_text()
    if "testbuf_boot" in factors:
        text = separate_boot(text)
    text = set_factors(text, factors)
    if group:
        text = wrap_group(text, group, factor)
    if (folder / "cells.spice").is_file() and (folder / "cells.spice").read_text() == text:
        try:
            return read_values(folder / "run.log", ["eq_mv"])["eq_mv"][-1]
        except MeasurementError:
            pass
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for item in sample.iterdir():
        if item.is_symlink():
            (folder / item.name).symlink_to(os.readlink(item))
        elif item.name == "run.sp":
            shutil.copy(item, folder / item.name)
    (folder / "cells.spice").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(init), "PDK": "sky130A"})
    if done.returncode != 0:
        raise MeasurementError(f"{folder / 'run.log'}: ngspice exit code {done.returncode}")
    if errors := re.findall(r"(?im)^\s*(?:error\b.*|.*simulation\(s\) aborted.*)$", (folder / "run.log").read_text()):
        raise MeasurementError(f"{folder / 'run.log'}: {errors[0].strip()}")
    return read_values(folder / "run.log", ["eq_mv"])["eq_mv"][-1]


def sensitivity(run, corner, out, jobs, only=None):
    """eq_mv of the worst seeds of the offset bench with each block's or fg_core group's mismatch on alone and off alone."""
    measured = samples(run, "offset.eq_mv", corner)
    chosen = worst(measured, SEEDS_STUDIED)
    out = Path(out).resolve()
    init = out / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    studied = {name: setting for name, setting in variants().items() if not only or name in only}
    work, results = {}, {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        for seed in chosen:
            sample = Path(run, "spec", "offset", f"{corner}_sample_{seed}")
            for name, (factors, group, factor) in studied.items():
                folder = out / f"{corner}_sample_{seed}" / name.replace(" ", "_").replace(",", "")
                work[pool.submit(run_variant, sample, folder, factors, group, factor, init)] = seed, name
        try:
            for future in concurrent.futures.as_completed(work):
                results[work[future]] = future.result()
        except MeasurementError:
            pool.shutdown(cancel_futures=True)
            raise
    return chosen, measured, studied, results


def format_sensitivity(corner, chosen, measured, studied, results):
    """eq_mv of each variant, and what a block adds on its own (only - all off) and takes away (all on - off)."""
    lines = [f"offset.eq_mv in mV at {corner}, worst samples {', '.join(map(str, chosen))}",
             f"{'variant':<28}" + "".join(f"{f'sample {seed}':>12}" for seed in chosen) + f"{'mean change':>13}"]
    lines.append(f"{'signoff run':<28}" + "".join(f"{measured[seed]:>12.4f}" for seed in chosen))
    for name in studied:
        row = [results[seed, name] for seed in chosen]
        if name.endswith(" only") and "all off" in studied:
            change = statistics.fmean(value - results[seed, "all off"] for seed, value in zip(chosen, row))
        elif name.endswith(" off") and name != "all off" and "all on" in studied:
            change = statistics.fmean(results[seed, "all on"] - value for seed, value in zip(chosen, row))
        else:
            change = None
        lines.append(f"{name:<28}" + "".join(f"{value:>12.4f}" for value in row) + (f"{change:>13.3f}" if change is not None else ""))
    return "\n".join(lines)


# COMMAND LINE

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m etaquad.mismatch")
    commands = parser.add_subparsers(dest="command", required=True)
    table_command = commands.add_parser("table", help="mean, sigma and mean +- 3 sigma of the sampled figures")
    table_command.add_argument("runs", nargs="+", type=Path, help="signoff sim output folders")
    study = commands.add_parser("sensitivity", help="offset of the worst seeds with one block's mismatch at a time")
    study.add_argument("run", type=Path, help="signoff sim output folder of the offset bench")
    study.add_argument("out", type=Path)
    study.add_argument("--corner", default="ss_hot")
    study.add_argument("-j", "--jobs", type=int, default=3)
    study.add_argument("--only", nargs="+", help="these variants alone")
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            rows = table(args.runs)
            print(format_table(rows))
            if missed := [f"{row['figure']} at {row['corner']}" for row in rows if not row["met"]]:
                print(f"missed: {', '.join(missed)}")
        else:
            found = sensitivity(args.run, args.corner, args.out, args.jobs, args.only)
            print(format_sensitivity(args.corner, *found))
    except MeasurementError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
