"""Frame figures from the frame bench's log: full scale and integral nonlinearity of the 16 readings."""

import os
import sys
from pathlib import Path

from .linearity import fit
from .logfile import read_values, series

PIXELS = 16


def figures(log):
    """(full_scale_v, inl_pct), or None where the bench printed no reading at all (its start check failed)."""
    values = read_values(log)
    if not any(name.startswith(("current", "reading")) for name in values):
        return None
    currents = series(values, "current", PIXELS)
    readings = series(values, "reading", PIXELS)
    return fit(currents, readings)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        sys.exit("frame_post: give the run folder as SIGNOFF_DIR or as the argument")
    found = figures(Path(folder) / "run.log")
    if found is None:
        print("frame_post: the bench printed no reading, so there is no frame figure")
        return
    full_scale, inl = found
    print(f"full_scale_v = {full_scale:.6g}")
    print(f"inl_pct = {inl:.6g}")


if __name__ == "__main__":
    main()
