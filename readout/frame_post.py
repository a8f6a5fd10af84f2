"""Frame figures from the frame bench's log: full scale and integral nonlinearity of the 16 readings."""

from .linearity import fit
from .logfile import read_values, run_folder, series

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
    found = figures(run_folder("frame_post") / "run.log")
    if found is None:
        print("frame_post: the bench printed no reading, so there is no frame figure")
        return
    full_scale, inl = found
    print(f"full_scale_v = {full_scale:.6g}")
    print(f"inl_pct = {inl:.6g}")


if __name__ == "__main__":
    main()
