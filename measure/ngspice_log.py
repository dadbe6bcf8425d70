"""'name = number' lines of an ngspice log."""

import math
import re
from pathlib import Path

from measure.waveform import MeasureError

ASSIGNMENT = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S*)")


def parse_log(text, names):
    """{name: value} for each name, which must be printed exactly once with a finite number.

    ngspice prints a measure as 'name = value' with an optional 'at= ...'
    after it, and prints no such line for a measure that failed.
    """
    wanted = {name.lower(): name for name in names}
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = ASSIGNMENT.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        if name in found:
            raise MeasureError(f"line {number}: {name} is printed a second time")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"line {number}: {name} = '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"line {number}: {name} is {match.group(2)}")
        found[name] = value

    missing = [name for name in wanted.values() if name not in found]
    if missing:
        raise MeasureError(f"not in the log: {', '.join(missing)}")
    return found


def read_log(path, names):
    """parse_log on a log file."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        return parse_log(text, names)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
