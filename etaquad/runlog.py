import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasurementError(Exception):
    pass


def read_text(path, what="log"):
    """A log or report's text, which must exist and hold more than white space."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such {what}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasurementError(f"{path}: the {what} is empty")
    return text


def read_values(path, names):
    """Every value printed as 'name = number' in a bench log, in order, for each of the names."""
    path = Path(path)
    text = read_text(path)
    found = {name: [] for name in names}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"\s*(\w+)\s*=\s*(\S*)", line)
        if not match or match[1].lower() not in found:
            continue
        if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
            raise MeasurementError(f"{path}:{number}: '{line.strip()}' holds no number")
        found[match[1].lower()].append(float(match[2]))
    if missing := [name for name, values in found.items() if not values]:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return found


def main(function, argv):
    """Run a post script on the log in the folder that the bench names, and print its figures."""
    if len(argv) != 1:
        sys.exit(f"usage: python3 -m etaquad.{Path(function.__code__.co_filename).stem} RUN_FOLDER")
    try:
        figures = function(Path(argv[0]) / "run.log")
    except MeasurementError as error:
        sys.exit(f"error: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
