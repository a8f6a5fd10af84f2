"""The model bench: block runs, the fit, and the transistor reference, all at the corner that signoff names."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import model as readout_model
from .logfile import series
from .noise_post import MIRROR_GAIN, _in_band, _phasors, figures as noise_figures

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches" / "model"

# Fit currents, and the reference's currents in reading order, which the fit never sees
FIT_CURRENTS = (3, 7, 13, 22, 36, 55)
REFERENCE_CURRENTS = (5, 50, 9.5, 45.5, 16.5, 39, 25, 30.5)
CHAIN_STEPS = (0, 0.085, 0.17, 0.255, 0.34, 0.425, 0.51, 0.595)
# The previous-row run reads one drawn pixel at the low current after a low row and after a high one
PREVIOUS_LOW, PREVIOUS_HIGH = 5, 50
NOISE_CURRENT = 5

START_ERROR_MV = 70
START_DRIFT_MV = 0.5

# ngspice goes on after most of these, so its exit code alone can't tell a good run
FAULT = re.compile(r"^\s*(error|fatal)\b|failed!?\s*$|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"^\s*warning\b|undefined parameter|unable to open|could not find|singular matrix|"
                   r"too (few|many) parameters|unknown subckt|is not a valid", re.I | re.M)
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)


# Every pixel of the column is drawn; a schematic pixel serves only the mirror run
COLUMN_PIXELS = range(16)


class SimulationError(Exception):
    pass


def pixel_kind(index):
    """The kind of the column's pixel at an index."""
    if index != int(index) or int(index) not in COLUMN_PIXELS:
        raise SimulationError(f"no pixel {index:g} in the column")
    return "drawn"


def rows(values, prefix, count):
    """(pixels, kinds, currents, readings) of a run's rows, each row's line checked to be up mid-row."""
    try:
        pixels = series(values, f"{prefix}pixel", count)
        selected = series(values, f"{prefix}selected", count)
        currents = np.array(series(values, f"{prefix}current", count))
        readings = np.array(series(values, f"{prefix}hold", count))
    except ValueError as error:
        raise SimulationError(str(error)) from None
    if down := [index for index, flag in enumerate(selected) if flag != 1]:
        raise SimulationError(f"{prefix}selected{down[0]}: the row line of the read pixel was not up")
    kinds = [pixel_kind(pixel) for pixel in pixels]
    return [int(pixel) for pixel in pixels], kinds, currents, readings


def same_currents(found, wanted, name):
    """Fails unless the simulated currents are the wanted ones, given in nA."""
    wanted = np.array(wanted, dtype=float) * 1e-9
    if len(found) != len(wanted) or not np.allclose(found, wanted, rtol=1e-6, atol=0):
        shown, asked = (", ".join(f"{value * 1e9:g}" for value in values) for values in (found, wanted))
        raise SimulationError(f"the {name} run simulated {shown} nA, not {asked} nA")


def render(template, replacements):
    """A deck template with its @NAME@ fields filled; every field must be given."""
    text = Path(template).read_text()
    for name, value in replacements.items():
        text = text.replace(f"@{name}@", str(value))
    if left := sorted(set(re.findall(r"@([A-Z_]+)@", text))):
        raise SimulationError(f"{template}: no value for {', '.join(left)}")
    return text


def check_log(text, name):
    """The log's problems: any ngspice error or warning, and any failed measure."""
    found = [line.strip() for line in text.split("\n") if FAULT.search(line)]
    if found:
        raise SimulationError(f"{name}: {found[0][:160]}")


def read_figures(text, prefix):
    """{name: [values]} of the deck's own `prefix... = number` lines; a line without a finite number fails."""
    values = {}
    for name, value in FIGURE.findall(text):
        if not name.lower().startswith(prefix):
            continue
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise SimulationError(f"{name} is {value}")
        values.setdefault(name.lower(), []).append(number)
    if not values:
        raise SimulationError(f"the log holds no {prefix} figure")
    return values


def simulate(deck, folder, name, minutes=20):
    """Run one deck with ngspice in the folder; the log's text, or SimulationError."""
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=60 * minutes, env=os.environ | {"OMP_NUM_THREADS": "1"})
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran over {minutes} minutes; see {log}") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    check_log(text, f"{name} ({log})")
    return text


def _pwl(points):
    return " ".join(f"{time:g}n {level}" for time, level in points)


def chain_sources(steps, t0=1000, row=2500):
    """PWL text of VRST, the reset control and SAMPLE for the chain run: a dark lead-in row, then one row a step."""
    levels = [0, *steps]
    vrst, reset, sample = [(0, "{vrst}")], [(0, 0), (t0 + 50, 0), (t0 + 51, "{vdd}")], [(0, "{vdd}"), (t0, "{vdd}"), (t0 + 1, 0)]
    for index, step in enumerate(levels):
        begin = t0 + index * row
        if index:
            reset += [(begin, "{vdd}"), (begin + 1, 0), (begin + 50, 0), (begin + 51, "{vdd}")]
        reset += [(begin + 1000, "{vdd}"), (begin + 1001, 0), (begin + 1100, 0), (begin + 1101, "{vdd}")]
        vrst += [(begin + 990, "{vrst}"), (begin + 991, f"{{vrst-{step:g}}}"), (begin + 1200, f"{{vrst-{step:g}}}"),
                 (begin + 1201, "{vrst}")]
        sample += [(begin + 2075, 0), (begin + 2076, "{vdd}"), (begin + 2475, "{vdd}"), (begin + 2476, 0)]
    stop = t0 + len(levels) * row + 100
    return {"VRST_PWL": _pwl(vrst), "RESET_PWL": _pwl(reset), "SAMPLE_PWL": _pwl(sample), "ROWS": len(steps),
            "STOP": f"{stop:g}n"}


class Bench:
    """Block runs and the reference in one run folder, with the header and netlist that signoff wrote."""

    def __init__(self, folder, header, netlist, log=print):
        self.folder, self.log = Path(folder), log
        self.paths = {"HEADER": Path(header).resolve(), "NETLIST": Path(netlist).resolve(),
                      "BENCHES": ROOT / "benches", "CIRCUITS": ROOT / "circuits"}
        for key in ("HEADER", "NETLIST"):
            if not self.paths[key].is_file():
                raise SimulationError(f"no {key.lower()} file at {self.paths[key]}")
        self.starts = []

    def run(self, name, extra, prefix, folder=None):
        began = time.monotonic()
        text = simulate(render(TEMPLATES / f"{name}.sp", self.paths | extra), folder or self.folder, f"model_{name}")
        self.log(f"{name} run took {time.monotonic() - began:.0f} s")
        return read_figures(text, prefix) if prefix else text

    def _start(self, values, prefix, count=None):
        if count is None:
            names = [f"{prefix}start_error_mv", f"{prefix}start_drift_mv"]
            found = [values.get(name, []) for name in names]
            if any(len(one) != 1 for one in found):
                raise SimulationError(f"the {prefix.strip('_')} run printed its start check {[len(one) for one in found]} times")
            self.starts.append((found[0][0], found[1][0]))
        else:
            errors = series(values, f"{prefix}start_error_mv", count)
            drifts = series(values, f"{prefix}start_drift_mv", count)
            self.starts += list(zip(errors, drifts))

    def started(self):
        return all(error < START_ERROR_MV and drift < START_DRIFT_MV for error, drift in self.starts)

    def mirror(self):
        count = len(FIT_CURRENTS)
        values = self.run("mirror", {"CURRENTS": " ".join(f"{value:g}" for value in FIT_CURRENTS)}, "mirror_")
        self._start(values, "mirror_", count)
        currents = np.array(series(values, "mirror_current", count))
        same_currents(currents, FIT_CURRENTS, "mirror")
        same_currents(np.array(series(values, "mirror_drawn_current", count)), FIT_CURRENTS, "mirror")
        found = {"currents": currents, "charges": np.array(series(values, "mirror_charge", count))}
        for kind in readout_model.PIXEL_KINDS:
            start = np.array(series(values, f"mirror_{kind}_int_start", count))
            found[f"{kind}_steps"] = start - np.array(series(values, f"mirror_{kind}_int_end", count))
            found[f"{kind}_holds"] = np.array(series(values, f"mirror_{kind}_hold", count))
        return found

    def chain(self):
        count = len(CHAIN_STEPS)
        values = self.run("chain", chain_sources(CHAIN_STEPS), "chain_")
        self._start(values, "chain_")
        steps = np.array(series(values, "chain_int_start", count)) - np.array(series(values, "chain_int_end", count))
        holds = np.array(series(values, "chain_hold", count))
        clamp = np.array(series(values, "chain_cl_released", count)) - np.array(series(values, "chain_cl_clamped", count))
        return steps, holds, float(np.mean(clamp))

    def previous_row(self):
        """The run's four rows: a lead-in, the read pixel after a low row, the high row, the read pixel again."""
        values = self.run("previous_row", {"LOW": f"{PREVIOUS_LOW:g}", "HIGH": f"{PREVIOUS_HIGH:g}"}, "previous_")
        self._start(values, "previous_")
        found = rows(values, "previous_", 4)
        same_currents(found[2], (PREVIOUS_LOW, PREVIOUS_LOW, PREVIOUS_HIGH, PREVIOUS_LOW), "previous-row")
        pixels = found[0]
        if pixels[1] != pixels[3] or pixels[0] == pixels[1] or pixels[2] == pixels[1]:
            raise SimulationError(f"the previous-row run read pixels {pixels}, not one pixel twice after two others")
        return found

    def noise(self, gain, capacitance):
        """(pixel, chain, total) electrons at the noise current, referred by the fitted gain and INT capacitance."""
        folder = self.folder / "model_noise"
        self.run("noise", {"CURRENT": f"{NOISE_CURRENT:g}n"}, None, folder)
        pixel, chain, _ = noise_figures(folder)
        # The noise bench refers to a gain of exactly ten and to its own schematic INT, which lacks the drawn
        # core's wiring, so both are replaced by the fitted terms.
        freq, (impedance,) = _phasors(folder / "pixel_node.txt", 1)
        own = _in_band(freq, 1 / (2 * np.pi * freq * np.abs(impedance)))
        pixel *= MIRROR_GAIN / gain
        chain *= MIRROR_GAIN / gain * capacitance / own
        return pixel, chain, float(np.hypot(pixel, chain))

    def reference(self):
        """(currents, kinds, readings, lead_in) of the reference's readings, in reading order after its lead-in row."""
        count = len(REFERENCE_CURRENTS)
        given = " ".join(f"reading_current{index}={value:g}n" for index, value in enumerate(REFERENCE_CURRENTS))
        values = self.run("reference", {"READING_CURRENTS": given}, "reference_")
        self._start(values, "reference_")
        _, kinds, currents, readings = rows(values, "reference_", count + 1)
        same_currents(currents[1:], REFERENCE_CURRENTS, "reference")
        return currents[1:], kinds[1:], readings[1:], (currents[0], kinds[0])


def fit(bench):
    """The model from the mirror, chain, previous-row and noise runs."""
    mirror = bench.mirror()
    chain_steps, chain_holds, clamp_step = bench.chain()
    previous = bench.previous_row()
    gain, slope, shunt = readout_model.fit_mirror(mirror["currents"], mirror["charges"])
    capacitance, coefficient, schematic_charge = readout_model.fit_integration(mirror["charges"],
                                                                               mirror["schematic_steps"])
    drawn_charge = readout_model.row_charge(capacitance, coefficient, mirror["charges"], mirror["drawn_steps"])
    dark, chain = readout_model.fit_chain(chain_steps, chain_holds)
    model = readout_model.Model(gain, slope, shunt, capacitance, coefficient,
                                {"schematic": schematic_charge, "drawn": drawn_charge}, 0.0, dark, chain, clamp_step,
                                0.0)
    currents = np.concatenate([mirror["currents"]] * 2)
    steps = np.concatenate([mirror["schematic_steps"], mirror["drawn_steps"]])
    holds = np.concatenate([mirror["schematic_holds"], mirror["drawn_holds"]])
    model.follower_lag = readout_model.fit_lag(model, currents, steps, holds)
    _, kinds, previous_currents, previous_readings = previous
    model.previous_share = readout_model.fit_previous_row(
        model, previous_currents[1], kinds[1], [(previous_currents[0], kinds[0]), (previous_currents[2], kinds[2])],
        previous_readings[[1, 3]])
    noise = bench.noise(float(model.gain(NOISE_CURRENT * 1e-9)), capacitance)
    model.noise_electrons = noise[2]
    model.check()
    return model, mirror, noise


def report_start(bench):
    error = max(one for one, _ in bench.starts)
    drift = max(one for _, one in bench.starts)
    print(f"start_error_mv = {error:.6g}")
    print(f"start_drift_mv = {drift:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", action="store_true", help="block runs and the fit, no transistor reference")
    parser.add_argument("--save", action="store_true", help="write the fitted terms to model.json in the run folder")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        sys.exit("model_bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set, as signoff sets them")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    began = time.monotonic()
    notes = open(Path(folder) / "model_runs.txt", "w")
    bench = Bench(folder, header, netlist, log=lambda line: print(line, file=notes, flush=True))
    try:
        model, mirror, noise = fit(bench)
        if not arguments.fit_only:
            currents, kinds, readings, lead_in = bench.reference()
    except (SimulationError, ValueError) as error:
        print(f"model_bench failed at {corner}: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"Model of the column at {corner}, fitted from block runs on the drawn core; the noise floor is an estimate from .noise.")
    report_start(bench)
    if not bench.started():
        print("A DET is not settled near VCOM before the first integration, so no figure is printed.")
        sys.exit(1 if arguments.fit_only else 0)

    for name, value in model.terms():
        print(f"{name} = {value:.6g}")
    low, high = PREVIOUS_LOW * 1e-9, PREVIOUS_HIGH * 1e-9
    lag = model.reading(low, "drawn", high, "drawn") - model.reading(low, "drawn", low, "drawn")
    print(f"previous_row_mv = {1e3 * lag:.6g}")
    print(f"noise_pixel_electrons = {noise[0]:.6g}")
    print(f"noise_chain_electrons = {noise[1]:.6g}")
    for index, current in enumerate(mirror["currents"]):
        one_pixel = model.reading(current, "schematic") - mirror["schematic_holds"][index]
        print(f"fit_current{index} = {current:.6g}")
        print(f"fit_miss_mv{index} = {1e3 * one_pixel:.6g}")
    if arguments.save:
        (Path(folder) / "model.json").write_text(json.dumps({"corner": corner, "model": model.to_dict()}, indent=1) + "\n")
    if not arguments.fit_only:
        error_pct, full_scale, differences = readout_model.agreement(model, currents, kinds, readings, lead_in)
        without = readout_model.agreement(model, currents, kinds, readings, None)[0]
        for index, (current, reading) in enumerate(zip(currents, readings)):
            print(f"current{index} = {current:.6g}")
            print(f"pixel_drawn{index} = {int(kinds[index] == 'drawn')}")
            print(f"reading{index} = {reading:.6g}")
            print(f"model_reading{index} = {reading + differences[index]:.6g}")
        print(f"error_without_previous_row_pct = {without:.6g}")
        print(f"full_scale_v = {full_scale:.6g}")
        print(f"error_pct = {error_pct:.6g}")
    print(f"dynamic_range_db = {model.dynamic_range_db():.6g}")
    print(f"run_s = {time.monotonic() - began:.0f}")


if __name__ == "__main__":
    main()
