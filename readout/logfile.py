"""Reads the `name = number` lines that a bench printed."""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_values(path):
    """{name: [values]} of every `name = number` line; any such line whose value is not a finite number raises."""
    values = {}
    with open(path, errors="replace") as stream:
        for line in stream:
            match = LINE.match(line)
            if not match:
                continue
            try:
                number = float(match[2])
            except ValueError:
                raise ValueError(f"{path}: {match[1]} has no number: {match[2]!r}") from None
            if not math.isfinite(number):
                raise ValueError(f"{path}: {match[1]} is {match[2]}")
            values.setdefault(match[1].lower(), []).append(number)
    return values


def series(values, prefix, count):
    """The values prefix0 .. prefix<count-1>, each printed exactly once."""
    found = []
    for index in range(count):
        name = f"{prefix}{index}"
        if len(values.get(name, [])) != 1:
            raise ValueError(f"{name} was printed {len(values.get(name, []))} times, not once")
        found.append(values[name][0])
    return found


def run_folder(program, position=1):
    """The bench's run folder: SIGNOFF_DIR under signoff, else the command-line argument at position."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[position] if len(sys.argv) > position else "")
    if not folder:
        sys.exit(f"{program}: give the run folder as SIGNOFF_DIR or as the argument")
    return Path(folder)
