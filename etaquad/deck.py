"""Whole-detector decks run as command benches, outside the deck runner of the sign-off."""
import os
import re
import subprocess
from pathlib import Path

from .runlog import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


def inline(path):
    """The deck's text with the project's own .include lines read in, and the sequencer linked locally."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.include\s+\$ROOT/(\S+)", line, re.I)
        lines += inline(ROOT / match[1]) if match else [line]
    return [line.replace("$ROOT/build/", "./") for line in lines]


def header(temperature=None, seed=None):
    """The corner's models from the sign-off, with another temperature, or mismatch drawn from a seed."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temperature is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", text)
    if seed is not None:
        text, switched = re.subn(r"(?mi)^\.param mc_mm_switch=0$", ".param MC_MM_SWITCH=1", text)
        text, seeded = re.subn(r"(?m)^(\.option.*\bseed=)\d+", rf"\g<1>{seed}", text)
        if not (switched and seeded):
            raise MeasurementError("the sign-off header has no mismatch switch or seed to set")
    return text


def write(folder, name, bench, title_suffix="", temperature=None, seed=None, replace=()):
    """NAME.sp in the folder, from a bench deck with the corner's models and cells."""
    title, *body = inline(ROOT / bench)
    for old, new in replace:
        body = [line.replace(old, new) for line in body]
    deck = folder / f"{name}.sp"
    netlist = f'.include "{os.environ["SIGNOFF_NETLIST"]}"'
    deck.write_text("\n".join([title + title_suffix, header(temperature, seed), netlist, *body]) + "\n")
    return deck


def start(deck):
    log = open(deck.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)


def finish(deck, process):
    """Waits for a run from start() and returns its log, which must hold no error."""
    process.wait()
    log = deck.with_suffix(".log")
    if process.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", log.read_text(errors="replace")):
        raise MeasurementError(f"ngspice failed in {deck}, see {log}")
    return log


def run(folder, name, bench, title_suffix="", temperature=None, replace=()):
    """Writes NAME.sp in the folder from a bench deck and runs it; the log is NAME.log."""
    deck = write(folder, name, bench, title_suffix, temperature, replace=replace)
    return finish(deck, start(deck))


def link_sequencer(folder):
    link = folder / "etaquad_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/etaquad_seq.vvp")
