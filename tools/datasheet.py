"""Results tables and plots of the datasheet and the README, from sign-off's own run folders."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from plot_frame import main as plot_frame  # noqa: E402
from readout.noise_post import MIRROR_GAIN, _phasors, _spectrum  # noqa: E402

START = ".. results start"
END = ".. results end"
README_START = "<!-- results start: written by tools/datasheet.py -->"
README_END = "<!-- results end -->"
MARGINS_START = ".. margins start"
MARGINS_END = ".. margins end"
# Rows that the datasheet also gives corner by corner
BY_CORNER = ["lag_pct", "viso_settling", "loop_stability", "loop_common_mode", "loop_mismatch", "loop_common_mode_mismatch"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
LOGIC = {"sequencer": ("Icarus", "one logic run"), "sequencer_flow": ("OpenROAD and OpenSTA", "slow and fast Liberty corners")}
# The model's dynamic range divides an extracted full scale by a noise floor that the model's noise deck takes from
# the schematic pixel, column half and integrator, so its label names both views.
VIEWS = {"dynamic_range": "model; noise floor from schematic cells"}
NOISE_START = ".. noise start"
NOISE_END = ".. noise end"
NOISE_SOURCES = ["amplifier", "mirror", "column", "bias", "integrator", "clamp", "output"]
NOISE_LINES = [f"{source}_electrons" for source in NOISE_SOURCES] + ["pixel_electrons", "chain_electrons", "electrons"]
PITCH_START = ".. pitch start"
PITCH_END = ".. pitch end"
README_PITCH_START = "<!-- pitch start: written by tools/datasheet.py -->"
README_PITCH_END = "<!-- pitch end -->"
# Implant layers (nsdm, psdm), which a ring's taps carry past its cell's edge to merge with the neighbour's
IMPLANTS = {(93, 44), (94, 20)}


# Specification rows
def rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    found = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(name)
    return found + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = ([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts) + unit


# Figures of a run
def values(folder):
    """row name -> [(where, value)] from a run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    table = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                table.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            except (KeyError, ValueError):
                raise ValueError(f"{path}: an unreadable line {record}") from None
    return table


def statuses(folder):
    """row name -> pass, fail or pending, from a run's report.json."""
    spec = json.loads((Path(folder) / "report.json").read_text())["checks"]["spec"]
    found = {item["name"]: ("pending" if item.get("pending") else item["status"]) for item in spec["items"]}
    # A stretch row gates nothing, so signoff gives its verdict only as a note.
    for name, verdict in re.findall(r"^stretch row (\w+), ([^:]+):", "\n".join(spec.get("notes", [])), re.M):
        found[name] = "pass" if verdict.startswith("met") else verdict
    return found


def netlist(folder, bench):
    """What a bench simulated, read from the cells that signoff handed its runs."""
    runs = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not runs:
        return None
    text = "".join(path.read_text() for path in runs)
    return "extracted core" if "extracted by Magic" in text else "schematic"


def worst(row, found):
    """The figure nearest its limit, and its margin (negative when the limit is missed)."""
    if not found:
        raise ValueError(f"row {row['name']} has no figure")
    for where, value in found:
        if not math.isfinite(value):
            raise ValueError(f"row {row['name']} has the figure {value} at {where}, which is not a finite number")
    margins = []
    for where, value in found:
        if "min" in row:
            margins.append((value - row["min"], where, value))
        if "max" in row:
            margins.append((row["max"] - value, where, value))
    margin, where, value = min(margins)
    return value, where, margin


def figure(value, unit=""):
    text = f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"
    return f"{text} {unit}".strip()


def at_typical(found):
    return [(where, value) for where, value in found if re.match(r"tt(\s|$)", where) and "samples" not in where]


# Table
def table(config, run, schematic, label, schematic_label):
    runs = {**values(run)}
    status = statuses(run)
    plain = {}
    for folder in schematic:
        plain |= values(folder)
    lines = []
    for row in rows(config):
        name, unit = row["name"], row.get("unit", "")
        bench = row["figure"].split(".")[0]
        found = runs.get(name, [])
        drawn = netlist(run, bench)
        entry = {"row": name, "about": row.get("about", ""), "limit": limit_text(row), "stretch": row.get("stretch", False),
                 "status": status.get(name, "not run")}
        if not found:
            entry |= {"typical": "none", "extracted": "none", "worst": "none", "where": "", "mismatch": "", "margin": "",
                      "source": "not measured"}
            lines.append(entry)
            continue

        value, where, margin = worst(row, found)
        if bench in LOGIC:
            where = LOGIC[bench][1]
        entry |= {"worst": figure(value, unit), "where": where, "margin": figure(margin, unit)}
        if row.get("samples"):
            spread = [v for _, v in found]
            statistic = row.get("statistic", "every sample")
            entry |= {"typical": "samples only", "extracted": "no drawn block",
                      "mismatch": f"{figure(min(spread), unit)} to {figure(max(spread), unit)} ({statistic}, {row['samples']} samples)"}
        else:
            entry["mismatch"] = ""
            typical = at_typical(found)
            shown = figure(worst(row, typical)[0], unit) if typical else "not run at tt"
            if bench == "model":
                entry |= {"typical": "", "extracted": f"{shown} ({VIEWS.get(name, 'model against the extracted core')})"}
            elif drawn == "extracted core" or bench == "core":
                schematic_typical = at_typical(plain.get(name, []))
                entry |= {"extracted": shown,
                          "typical": figure(worst(row, schematic_typical)[0], unit) + f" ({schematic_label})" if schematic_typical else "not run"}
            elif bench in LOGIC:
                entry |= {"typical": f"{shown} (logic)", "extracted": "logic, no netlist"}
            else:
                entry |= {"typical": shown, "extracted": "no drawn block"}
        entry["source"] = {"model": "model", **{name: source for name, (source, _) in LOGIC.items()}}.get(
            bench, "extracted core" if drawn == "extracted core" or bench == "core" else "schematic")
        entry["source"] = VIEWS.get(name, entry["source"])
        lines.append(entry)
    return lines


def by_corner(config, run):
    """(row, {corner: (value, where), None or "outside"}) for each row of BY_CORNER, the worst figure at each corner."""
    found = values(run)
    table = []
    for row in rows(config):
        if row["name"] not in BY_CORNER:
            continue
        cells = {}
        for corner in CORNERS:
            if corner not in row.get("corners", CORNERS):
                cells[corner] = "outside"
                continue
            here = [(where, value) for where, value in found.get(row["name"], []) if re.match(rf"{corner}([\s,]|$)", where)]
            cells[corner] = worst(row, here)[:2] if here else None
        table.append((row, cells))
    return table


def corner_cell(row, cell):
    if cell == "outside":
        return "not a corner of the row"
    if cell is None:
        return "not run"
    value, where = cell
    condition = re.sub(r"^\w+[\s,]*", "", where)
    return figure(value, row.get("unit", "")) + (f" ({condition})" if condition else "")


def corners_rst(table, label):
    out = [MARGINS_START, "", f".. Generated by tools/datasheet.py from {label}; do not edit by hand.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for k, title in enumerate(["Row", "Limit"] + CORNERS):
        out.append(f"   {'* -' if k == 0 else '  -'} {title}")
    for row, cells in table:
        for k, cell in enumerate([row["name"], limit_text(row)] + [corner_cell(row, cells[c]) for c in CORNERS]):
            out.append(f"   {'* -' if k == 0 else '  -'} {cell}")
    return "\n".join(out + ["", MARGINS_END])


def corners_markdown(table):
    out = ["| Row | Limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row, cells in table:
        out.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(corner_cell(row, cells[c]) for c in CORNERS) + " |")
    return out


def rst(lines, label):
    head = ["Row", "Limit", "tt, schematic", "tt, extracted core", "Worst over corners", "Mismatch", "Margin", "Status"]
    out = [START, "", f".. Generated by tools/datasheet.py from {label}; do not edit by hand.", "",
           f"Every figure below is from {label}, unless a cell names another run. The worst figure is the one",
           "nearest its limit over the corners and conditions that the row names, and the margin is its distance",
           "from that limit.", "", ".. list-table::", "   :header-rows: 1", ""]
    for k, title in enumerate(head):
        out.append(f"   {'* -' if k == 0 else '  -'} {title}")
    for entry in lines:
        name = entry["row"] + (" (stretch)" if entry["stretch"] else "")
        worst_text = f"{entry['worst']} ({entry['where']}, {entry['source']})" if entry["where"] else entry["worst"]
        cells = [f"{name}: {entry['about']}", entry["limit"], entry["typical"], entry["extracted"], worst_text,
                 entry["mismatch"], entry["margin"], {"pass": "met", "fail": "unmet"}.get(entry["status"], entry["status"])]
        for k, cell in enumerate(cells):
            out.append(f"   {'* -' if k == 0 else '  -'} {cell}".rstrip())
    return "\n".join(out + ["", END])


def markdown(lines, label, corners=()):
    out = [README_START, "", f"Generated by tools/datasheet.py from {label}.", "",
           "| Specification row | Limit | Worst figure | Where | Source | Status |", "|---|---|---|---|---|---|"]
    for entry in lines:
        name = entry["row"] + (", stretch" if entry["stretch"] else "")
        status = {"pass": "met", "fail": "unmet"}.get(entry["status"], entry["status"])
        out.append(f"| {entry['about']} ({name}) | {entry['limit']} | {entry['worst']} | {entry['where']} | {entry['source']} | {status} |")
    if corners:
        out += ["", "Image lag and the loop's margins at each corner, the worst condition there in the same run. The lag and",
                "VISO rows read the extracted core, the loop rows the schematic pixel with the drawn pixel's wiring on GATE:", ""]
        out += corners_markdown(corners)
    return "\n".join(out + ["", README_END])


# Noise by source
def noise_by_source(folder):
    """{line name: electrons} from the noise run's logs; each line of NOISE_LINES must be printed exactly once."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise ValueError(f"{folder}: the noise run left no run.log or post.log")
    pattern = re.compile(rf"^\s*({'|'.join(NOISE_LINES)})\s*=\s*(\S+)\s*$")
    found = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = pattern.match(line)
            if match:
                found.setdefault(match[1], []).append((log.name, match[2]))
    figures = {}
    for name in NOISE_LINES:
        printed = found.get(name, [])
        if len(printed) != 1:
            raise ValueError(f"{folder}: {name} was printed {len(printed)} times, not once")
        log, text = printed[0]
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{folder / log}: {name} has no number: {text!r}") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{folder / log}: {name} is {text}, not a finite figure in electrons")
        figures[name] = value
    total = math.sqrt(sum(figures[f"{source}_electrons"] ** 2 for source in NOISE_SOURCES))
    if not math.isclose(total, figures["electrons"], rel_tol=1e-3):
        raise ValueError(f"{folder}: the sources add up to {total:.6g} e- rms, but the total is {figures['electrons']:.6g} e-")
    return figures


def noise_shares(figures):
    """{source: percent of the total variance}."""
    return {source: 100 * figures[f"{source}_electrons"] ** 2 / figures["electrons"] ** 2 for source in NOISE_SOURCES}


def noise_rst(figures, label, view):
    out = [NOISE_START, "", f".. Generated by tools/datasheet.py from {label}; do not edit by hand.", "",
           f"Noise at tt from {label}, {view}, in electrons rms at the detector:", "",
           ".. list-table::", "   :header-rows: 1", "", "   * - Source", "     - Electrons", "     - Share of the variance"]
    for source, share in noise_shares(figures).items():
        out += [f"   * - {source}", f"     - {figures[f'{source}_electrons']:.0f}", f"     - {share:.1f} %"]
    out += ["   * - total", f"     - {figures['electrons']:.0f}", "     - 100 %", "",
            f"The bench gives the pixel path {figures['pixel_electrons']:.0f} e- and the readout chain "
            f"{figures['chain_electrons']:.0f} e- of this total.", "", NOISE_END]
    return "\n".join(out)


# Drawn dimensions

def extent(layout, name):
    """Width and height of a cell's drawing in um, implants left out."""
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"the layout has no cell {name}")
    box = None
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in IMPLANTS:
            continue
        shapes = cell.dbbox_per_layer(index)
        if not shapes.empty():
            box = shapes if box is None else box + shapes
    if box is None:
        raise ValueError(f"the cell {name} is empty")
    return round(box.width(), 3), round(box.height(), 3)


def dimensions(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    found = {name: extent(layout, name) for name in ("pixel", "column_core", "column_half", "integrator")}
    array = db.Layout()
    array.read(str(Path(gds).with_name("column_array.gds")))
    found["column_array"] = extent(array, "column_array")
    return found


def pitch_rows(found):
    pixel, column = found["pixel"], found["column_core"]
    circuits = (max(found["column_half"][0], found["integrator"][0]),
                round(found["column_half"][1] + found["integrator"][1], 3))
    return [("pixel, the array's pitch", pixel), ("column circuits: column half and integrator", circuits),
            ("column_core: sixteen pixels and the column circuits", column),
            ("column_array: three columns, the middle one with its circuits at the far end", found["column_array"])]


def pitch_markdown(found, label):
    out = [README_PITCH_START, "", f"Drawn dimensions from build/gds of {label}, implants left out:", "",
           "| Cell | Width | Height |", "|---|---|---|"]
    out += [f"| {name} | {width:g} um | {height:g} um |" for name, (width, height) in pitch_rows(found)]
    return "\n".join(out + ["", README_PITCH_END])


def pitch_rst(found, label):
    out = [PITCH_START, "", f".. Generated by tools/datasheet.py from {label}; do not edit by hand.", "",
           f"Drawn dimensions from build/gds of {label}, implants left out:", "",
           ".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Width", "     - Height"]
    for name, (width, height) in pitch_rows(found):
        out += [f"   * - {name}", f"     - {width:g} um", f"     - {height:g} um"]
    return "\n".join(out + ["", PITCH_END])


def replace(text, start, end, section, name):
    if text.count(start) != 1 or text.count(end) != 1:
        raise ValueError(f"{name} needs exactly one '{start}' and one '{end}'")
    head, rest = text.split(start)
    return head + section + rest.split(end)[1]


# Plots
def plot_noise(folder, picture):
    """Input-referred current noise at the detector, and the chain's noise at the sampler."""
    freq, density = _spectrum(folder / "pixel_noise.txt")
    _, (impedance,) = _phasors(folder / "pixel_node.txt", 1)
    current = np.sqrt(density) / np.abs(impedance) / MIRROR_GAIN
    sample_freq, sample = _spectrum(folder / "chain_sample.txt")
    figure_, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    left.loglog(freq, current * 1e15, linewidth=1)
    left.set(xlabel="frequency (Hz)", ylabel="fA/sqrt(Hz)", title="Pixel at 50 nA, at the detector")
    right.loglog(sample_freq, np.sqrt(sample) * 1e9, linewidth=1)
    right.set(xlabel="frequency (Hz)", ylabel="nV/sqrt(Hz)", title="Chain, at the sampler")
    for axis in (left, right):
        axis.grid(alpha=0.3, which="both")
    figure_.tight_layout()
    figure_.savefig(picture)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff's folder of the readout configuration's run")
    parser.add_argument("--core", required=True, help="signoff's folder of the core configuration's run")
    parser.add_argument("--schematic", nargs="+", required=True, help="signoff sim folders of the schematic runs at tt")
    parser.add_argument("--label", required=True, help="the run that made the figures, as the docs name it")
    parser.add_argument("--schematic-label", required=True, help="the schematic runs, as the docs name them")
    parser.add_argument("--gds", required=True, help="the run's build/gds/column_core.gds, for the drawn dimensions")
    options = parser.parse_args(argv)

    run, core = Path(options.run), Path(options.core)
    lines = table("signoff/readout.toml", run, options.schematic, options.label, options.schematic_label)
    lines += table("signoff/core.toml", core, options.schematic, options.label, options.schematic_label)
    corners = by_corner("signoff/readout.toml", run)
    noise = noise_by_source(run / "spec/noise/tt")
    noise_view = netlist(run, "noise")
    if noise_view is None:
        raise ValueError(f"{run}: the noise run has no cells.spice to say what it simulated")
    found = dimensions(options.gds)

    # Every table is made before either file is written, so a failure leaves both as they were.
    datasheet, readme = ROOT / "doc/datasheet.rst", ROOT / "README.md"
    text = replace(datasheet.read_text(), START, END, rst(lines, options.label), datasheet)
    text = replace(text, MARGINS_START, MARGINS_END, corners_rst(corners, options.label), datasheet)
    text = replace(text, NOISE_START, NOISE_END, noise_rst(noise, options.label, noise_view), datasheet)
    text = replace(text, PITCH_START, PITCH_END, pitch_rst(found, options.label), datasheet)
    readme_text = replace(readme.read_text(), README_START, README_END, markdown(lines, options.label, corners), readme)
    readme_text = replace(readme_text, README_PITCH_START, README_PITCH_END, pitch_markdown(found, options.label), readme)
    datasheet.write_text(text)
    readme.write_text(readme_text)

    plot_frame(run / "spec/frame/tt/frame_wave.txt", ROOT / "doc/frame.png")
    plot_noise(run / "spec/noise/tt", ROOT / "doc/noise.png")


if __name__ == "__main__":
    main()
