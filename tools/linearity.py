"""Transfer and INL of the readout model at each corner, in steady and in the frame's order: a plot and a table."""

import argparse
import json
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readout.model import Model, alternating, linearity  # noqa: E402
from readout.model_bench import pixel_kind  # noqa: E402
from datasheet import values  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FRAME_DECK = ROOT / "benches" / "frame.sp"
DETECTOR = re.compile(r"^Xdet(\d+) DET\1 DETCOM detector idet=([0-9.]+)n\s*$", re.M)


def load(folder, corner):
    path = Path(folder) / corner / "model.json"
    try:
        saved = json.loads(path.read_text())
        if saved.get("corner") != corner:
            raise ValueError(f"it holds the model of {saved.get('corner')}")
        return Model.from_dict(saved["model"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"linearity: no fitted model for {corner} in {path}: {error}") from None


def frame_rows(deck=FRAME_DECK):
    """(currents, kinds) of the frame bench's sixteen pixels, in the order it reads them."""
    found = {int(index): float(current) * 1e-9 for index, current in DETECTOR.findall(Path(deck).read_text())}
    if sorted(found) != list(range(16)):
        raise SystemExit(f"linearity: {deck} does not give one detector current for each of pixels 0 to 15")
    return np.array([found[index] for index in range(16)]), [pixel_kind(index) for index in range(16)]


def frame_inl(folder):
    """The frame's INL at tt on transistors, in percent, from a signoff run folder's spec/values.csv."""
    try:
        found = [value for where, value in values(folder).get("inl", []) if where == "tt"]
    except (OSError, ValueError) as error:
        raise SystemExit(f"linearity: no transistor frame run: {error}") from None
    if len(found) != 1 or not np.isfinite(found[0]):
        raise SystemExit(f"linearity: {folder} gives the inl row at tt as {found}, not one finite figure")
    return found[0]


def commit():
    """The commit that the record comes from, marked when the tree differs from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    try:
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/linearity.txt",
                      ":!doc/linearity.png")
    except (OSError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"linearity: cannot name the commit: {error}") from None
    return f"{head} with uncommitted changes" if changed else head


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with CORNER/model.json for each corner")
    parser.add_argument("picture")
    parser.add_argument("table")
    parser.add_argument("--points", type=int, default=46)
    parser.add_argument("--frame", help="signoff run folder of the frame on transistors, to compare its INL at tt")
    parser.add_argument("--frame-label", default="", help="the run and view of that folder, for the notes")
    arguments = parser.parse_args()
    if arguments.points < 46:
        sys.exit("linearity: the record needs at least 46 currents")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    currents = np.linspace(5e-9, 50e-9, arguments.points)
    turns = alternating(currents)
    frame_currents, frame_kinds = frame_rows()
    figure, (transfer, inl) = pyplot.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    rows = []
    for corner in CORNERS:
        model = load(arguments.runs, corner)
        readings, full_scale, steady, residuals = linearity(model, currents)
        _, _, turned, turned_residuals = linearity(model, turns, "drawn", "cyclic")
        _, _, frame, _ = linearity(model, frame_currents, frame_kinds, "cyclic")
        _, _, frame_steady, _ = linearity(model, frame_currents, frame_kinds)
        lag = model.reading(5e-9, "drawn", 50e-9, "drawn") - model.reading(5e-9, "drawn")
        order = np.argsort(turns)
        transfer.plot(currents * 1e9, readings, color=COLOURS[corner], label=corner)
        inl.plot(currents * 1e9, residuals, color=COLOURS[corner], label=f"{corner}, steady")
        inl.plot(turns[order] * 1e9, turned_residuals[order], color=COLOURS[corner], linestyle=":", linewidth=0.9,
                 label=f"{corner}, alternating")
        rows.append((corner, full_scale, steady, turned, frame_steady, frame, model.previous_share, lag * 1e3,
                     model.dark_level, float(model.gain(5e-9)), float(model.gain(50e-9)), model.capacitance * 1e12,
                     model.noise_electrons, model.dynamic_range_db()))

    transfer.set(xlabel="Detector current (nA)", ylabel="Sampler (V)", title="Transfer of a drawn pixel (model)")
    inl.set(xlabel="Detector current (nA)", ylabel="Residual (% of full scale)", title="INL (model)")
    for axes in (transfer, inl):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=6 if axes is inl else 8)
    made = commit()
    figure.text(0.01, 0.01, f"Model fitted at each corner, make linearity at commit {made}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.picture)

    header = ("corner", "full_scale_v", "inl_steady_pct", "inl_alternating_pct", "inl_frame_steady_pct",
              "inl_frame_pct", "previous_row_share", "previous_row_mv", "dark_level_v", "mirror_gain_5na",
              "mirror_gain_50na", "int_capacitance_pf", "noise_floor_electrons", "dynamic_range_db")
    steady, turned, frame = ([row[column] for row in rows] for column in (2, 3, 5))
    if arguments.frame:
        measured = frame_inl(arguments.frame)
        comparison = (f"The frame's own INL, the inl row measured on transistors, was {measured:.3g}% at tt in "
                      f"{arguments.frame_label or arguments.frame}: {measured / steady[0]:.1f} times the steady "
                      f"figure at tt here and {measured / frame[0]:.1f} times the model's figure for the frame's rows. "
                      + ("The model does not account for that difference." if measured > frame[0] else
                         "The model's figure for the frame's rows covers it."))
    else:
        comparison = "No transistor run of the frame was given (--frame), so the record makes no comparison with it."
    shift = max(abs(one - other) for one, other in zip(turned, steady))
    paragraphs = [
        f"Generated by tools/linearity.py (make linearity) at commit {made}: the model fitted from block runs at "
        "each corner, with its previous-row term. Model figures, not transistor runs.",
        f"inl_steady_pct: {arguments.points} currents from 5 to 50 nA on a drawn pixel, each read after a row of its "
        "own current, so the previous-row term is zero there. The transfer and the solid INL curves are these.",
        "inl_alternating_pct: the same currents in alternating low and high order (5, 50, 6, 49 nA and so on, the "
        "first after the last), each read after the row before it, with the term (dotted curves).",
        "inl_frame_steady_pct and inl_frame_pct: the frame bench's sixteen drawn pixels and currents, in steady "
        "order and in the frame's own alternating order with the term.",
        "previous_row_mv: the term's change of a drawn 5 nA reading after a 50 nA row against one after a 5 nA row.",
        "The frame reads its rows in alternating low and high order. In the "
        f"model, the alternating order moves the INL by at most {shift:.2g}% of full scale at these corners, and the "
        f"frame's rows give {', '.join(f'{value:.3g}%' for value in frame)} at {', '.join(CORNERS)}. "
        + comparison,
    ]
    notes = [line for paragraph in paragraphs for line in textwrap.wrap(paragraph, 110)]
    lines = [f"# {line}" for line in notes] + [" ".join(f"{name:>21}" for name in header)]
    for row in rows:
        lines.append(f"{row[0]:>21} " + " ".join(f"{value:>21.5g}" for value in row[1:]))
    Path(arguments.table).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
