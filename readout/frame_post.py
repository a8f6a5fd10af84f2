"""Full scale and integral nonlinearity of a bench's readings against detector current, from its log."""

import re
import sys

from .linearity import fit
from .logfile import read_values, run_folder, series

PAIR = re.compile(r"(current|reading)(\d+)$")


def figures(log, count):
    """(full_scale_v, inl_pct), or None where the bench printed no reading at all (its start check failed).

    The log must hold current0 .. current<count-1> and reading0 .. reading<count-1>, each once, and no other.
    """
    if count < 3:
        raise ValueError(f"{count} readings are too few, since a linearity fit needs at least three")
    values = read_values(log)
    indices = [int(match[2]) for match in map(PAIR.match, values) if match]
    if not indices:
        return None
    if max(indices) >= count:
        raise ValueError(f"{log}: a reading beyond the {count} expected")
    currents = series(values, "current", count)
    readings = series(values, "reading", count)
    return fit(currents, readings)


def main():
    if len(sys.argv) < 2 or not sys.argv[1].isdigit():
        sys.exit("usage: python3 -m readout.frame_post COUNT [RUN_FOLDER]")
    found = figures(run_folder("frame_post", position=2) / "run.log", int(sys.argv[1]))
    if found is None:
        print("frame_post: the bench printed no reading, so there is no linearity figure")
        return
    full_scale, inl = found
    print(f"full_scale_v = {full_scale:.6g}")
    print(f"inl_pct = {inl:.6g}")


if __name__ == "__main__":
    main()
