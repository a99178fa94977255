import argparse
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# SETTINGS
# method, reltol, maximum step, xtrtol; None keeps the deck's own option line, which is the sign-off's
# setting. ngspice's time-step control scales with trtol*reltol, so reltol 1e-5 with xtrtol 21 keeps the
# steps of reltol 3e-5 with the default 7 and tightens only the Newton tolerance.
SETTINGS = {
    "signoff": None,
    "trap_3e-5": ("trap", "3e-5", None, None),
    "trap_1e-5": ("trap", "1e-5", None, None),
    "trap_1e-5_2n": ("trap", "1e-5", "2n", None),
    "trap_3e-6": ("trap", "3e-6", None, None),
    "trap_1e-6": ("trap", "1e-6", None, None),
    "trap_1e-5_x21": ("trap", "1e-5", None, 21),
}
DEFAULT = "signoff,trap_3e-5,trap_1e-5,trap_3e-6,trap_1e-5_x21"

# ROWS AND THEIR WORST CORNERS
# bench, corner, figures read
CASES = [
    ("function", "tt", ["fs_mv", "exponent"]),
    ("function", "ff_cold", ["exponent"]),
    ("function", "ff_hot", ["exponent"]),
    ("linearity", "ss_cold", ["dev_pct"]),
    ("residual", "ff_cold", ["zero_pct"]),
    ("bandwidth", "ss_hot", ["ratio_db"]),
    ("bandwidth", "ff_cold", ["ratio_db"]),
    ("twopoint", "ss_hot", ["err_db"]),
    ("model", "ss_hot", ["agree_db"]),
    ("startup_tone", "ff_hot", ["settle_pct"]),
    ("restart", "ff_hot", ["settle_pct"]),
    ("hold", "ss_cold", ["drift_pct", "step_pct"]),
    ("tempco", "tt", ["gain_change_pct"]),
    ("startup", "ff_hot", ["settle_pct"]),
    ("dropout", "tt", ["return_us"]),
    ("standby", "ff_hot", ["idd_ua"]),
    ("model_pair", "ff_cold", ["k_eq", "kmirror"]),
    ("blk_inmux", "ff_hot", ["ipark_pin_ua"]),
    ("offset", "tt", ["eq_mv"]),
]


def copy_project(folder, setting):
    """The committed sources in a folder of their own, with every bench's transient set to the setting."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "HEAD"], cwd=ROOT, check=True, capture_output=True).stdout
    subprocess.run(["tar", "-x"], cwd=folder, input=archive, check=True)
    (folder / "build/gds").mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", "build/etaquad_seq.vvp", "rtl/etaquad_seq.sv"], cwd=folder, check=True)
    for script in sorted((folder / "layout").glob("*.py")):
        if script.name != "sky130.py":
            subprocess.run([sys.executable, str(script.relative_to(folder))], cwd=folder, check=True)
    if setting is None:
        return
    method, reltol, step, xtrtol = setting
    for deck in [path for path in (folder / "benches").rglob("*") if path.suffix in (".sp", ".inc")]:
        lines = []
        for line in deck.read_text().splitlines():
            if re.match(r"(option\s+reltol=|set\s+xtrtol=)", line):
                continue
            if re.match(r"tran\s", line):
                if xtrtol:
                    lines.append(f"set xtrtol={xtrtol}")
                lines.append(f"option reltol={reltol} method={method}")
                if step:
                    fields = line.split()
                    fields[3:] = [fields[3] if len(fields) > 3 else "0", step]
                    line = " ".join(fields)
            lines.append(line)
        deck.write_text("\n".join(lines) + "\n")


def values(text, bench, corner):
    """Figures that one sign-off run printed on its line for the bench and corner."""
    match = re.search(rf"(?m)^{bench} {corner}: (.*)$", text)
    if not match:
        raise RuntimeError(f"no figures printed for {bench} at {corner}")
    return dict(item.split("=", 1) for item in match[1].split(", "))


def run(copy, bench, corner):
    """One bench at one corner in a copy; returns what signoff printed."""
    out = f"build/accuracy-{bench}-{corner}"
    start = time.monotonic()
    process = subprocess.run(["signoff", "sim", "signoff/etaquad.toml", bench, "--corner", corner, "-j", "1",
                              "--samples", "0", "--out", out], cwd=copy, capture_output=True, text=True)
    text = process.stdout + process.stderr + f"\nwall_s = {time.monotonic() - start:.0f}\n"
    (copy / f"{out}.txt").write_text(text)
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settings", default=DEFAULT)
    parser.add_argument("--benches", default="")
    parser.add_argument("--corners", default="")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/accuracy")
    args = parser.parse_args()
    settings = args.settings.split(",")
    benches = set(args.benches.split(",")) - {""}
    corners = set(args.corners.split(",")) - {""}
    cases = [case for case in CASES
             if (not benches or case[0] in benches) and (not corners or case[1] in corners)]

    # COPIES
    base = ROOT / args.out
    copies = {name: base / name for name in settings}
    for name in settings:
        copy_project(copies[name], SETTINGS[name])

    # RUNS
    jobs = [(name, bench, corner) for bench, corner, _ in cases for name in settings]
    with ThreadPoolExecutor(args.jobs) as pool:
        texts = list(pool.map(lambda job: run(copies[job[0]], job[1], job[2]), jobs))

    # TABLE
    rows = []
    for (name, bench, corner), text in zip(jobs, texts):
        figures = next(case[2] for case in cases if case[:2] == (bench, corner))
        seconds = re.search(r"wall_s = (\d+)", text)[1]
        try:
            printed = values(text, bench, corner)
            read = [printed.get(figure, "missing") for figure in figures]
        except RuntimeError as error:
            read = [f"failed: {error}"] * len(figures)
        for figure, value in zip(figures, read):
            rows.append(f"| {bench} | {corner} | {name} | {figure} | {value} | {seconds} |")
    table = ("| Bench | Corner | Setting | Figure | Value | Wall s |\n|---|---|---|---|---|---|\n"
             + "\n".join(rows) + "\n")
    (base / "table.md").write_text(table)
    print(table)


if __name__ == "__main__":
    main()
