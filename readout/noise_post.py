"""Noise figure from the noise bench's spectra: electrons rms at the detector, electronics only, after CDS.

The bench leaves, in its run folder:
  pixel_noise.raw    .noise at INT with the row selected and INT held mid-swing, one vector a device
  sample_noise.raw   .noise at the sampler while SAMPLE is on, one vector a device
  clamp_noise.raw    .noise across the clamp capacitor (SFOUT to CL) while CLAMP is on, one vector a device
  pixel_noise.txt    f, total noise density at INT, for the datasheet's plot
  chain_sample.txt   f, total noise density at the sampler, for the datasheet's plot
  pixel_node.txt     f, re, im of INT's voltage for a 1 A test current into INT (its impedance)
  chain_gain.txt     f, re, im of INT, CL and the sampler for a test current into INT
The .raw files are ngspice binary raw files of the noise1 plot, written with pts_per_summary set.
"""

import re
from pathlib import Path

import numpy as np

from .logfile import run_folder
from .noise import ELECTRON, cds_variance, sampled_variance, window_variance

MIRROR_GAIN = 10
GAIN_BAND = (1e4, 1e5)

# Row timing: clamp release at 75 ns, end of integration (ISO falls) at 2075 ns, SAMPLE falls at 2475 ns.
# A current into INT counts from the clamp release to the end of integration. A voltage ahead of the clamp
# is differenced from the clamp release to SAMPLE fall, because the first follower keeps moving SFOUT, and
# with it the sampler, after INT is frozen.
WINDOW = 2e-6
CDS_INTERVAL = 2.4e-6
END_OF_INTEGRATION = 2e-6

SOURCES = ("amplifier", "mirror", "column", "bias", "integrator", "clamp", "output")

# Groups by instance path inside one copy of the noise fixture. The drivers are counted where their gates
# are: ROW and ROW_B at the steering pair, ISO, RESET_B and CAP4P in the integration stage. The gate logic
# of the integration stage drives the Miso gate, so it counts with Miso. The VCLAMP pin's resistor is a pin
# source and counts as bias, although its noise is weighted with the clamp stage's.
GROUPS = {
    "amplifier": (r"xpixel\.xamplifier\.", r"xpixel\.xmirror\.xmp1\.", r"xhalf\."),
    "mirror": (r"xpixel\.xmirror\.(xmin|xmcin|xmout\d|xmcout|xmsel|xmdump)\.", r"xdrive_row\.", r"xdrive_row_b\."),
    "column": (r"xrest\.", r"xint\.(?!xmsf\.|xmsfsink\.)", r"xdrive_iso\.", r"xdrive_reset\.", r"xdrive_cap4p\."),
    "bias": (r"xbias\.", r"xbias_chain\.", r"rcom$", r"rrst$", r"rclamp$"),
    "integrator": (r"xint\.xmsf\.", r"xint\.xmsfsink\."),
    "clamp": (r"xcds\.", r"xdrive_clamp\."),
    "output": (r"xbuf\.", r"xsampler\.", r"xdrive_disch\.", r"xdrive_sample\."),
}

# Blocks whose noise reaches the sampler at or past the clamp; every other block's passes the first follower.
PAST_CLAMP = re.compile(r"(xcds|xbuf|xsampler|xbias_chain|xdrive_clamp|xdrive_disch|xdrive_sample)\.|rclamp$")

TOTAL = "onoise_spectrum"


def _table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < 2:
        raise ValueError(f"{path}: {data.shape[1]} columns and {len(data)} rows, not {columns} columns")
    return data


def _spectrum(path):
    data = _table(path, 2)
    return data[:, 0], data[:, 1] ** 2


def _phasors(path, count):
    data = _table(path, 3 * count)
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def _in_band(freq, values):
    chosen = (freq >= GAIN_BAND[0]) & (freq <= GAIN_BAND[1])
    if not np.any(chosen):
        raise ValueError("the gain run does not cover 10 to 100 kHz")
    return float(np.median(values[chosen]))


def read_raw(path):
    """{name: values} of an ngspice binary raw file of real vectors."""
    try:
        content = Path(path).read_bytes()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not an ngspice binary raw file")
    lines = content[:marker].decode(errors="replace").split("\n")
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        flags = fields["Flags"].split()
        start = lines.index("Variables:")
    except (KeyError, ValueError):
        raise ValueError(f"{path}: the header lacks its counts, flags or variables") from None
    if "real" not in flags or "complex" in flags:
        raise ValueError(f"{path}: the vectors are not real")
    names = [line.split("\t")[2] for line in lines[start + 1:start + 1 + count] if line.count("\t") >= 3]
    if len(names) != count or len(set(names)) != count:
        raise ValueError(f"{path}: {len(names)} distinct variable names for {count} variables")
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data for {count} variables at {points} points")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not a finite number")
    return {name: data[:, index].copy() for index, name in enumerate(names)}


def device_spectra(path):
    """(frequency, {device: density in V/sqrt(Hz)}) of one .noise run with one vector a device.

    ngspice writes a device's total as onoise.NAME (MOS) or onoise_NAME (resistors) and its generators with
    one more suffix, so a total is the vector whose name no other vector's name extends.
    """
    vectors = read_raw(path)
    if "frequency" not in vectors or TOTAL not in vectors:
        raise ValueError(f"{path}: no frequency or {TOTAL} vector")
    noise = [name for name in vectors if re.match(r"onoise[._]", name) and name != TOTAL]
    known = set(noise)
    totals = {name[7:]: vectors[name] for name in noise if not _is_generator(name, known)}
    if not totals:
        raise ValueError(f"{path}: no per-device noise vectors; run .noise with pts_per_summary")
    spectrum = vectors[TOTAL]
    summed = np.sqrt(sum(density ** 2 for density in totals.values()))
    shown = spectrum > np.max(spectrum) * 1e-6
    if not np.allclose(summed[shown], spectrum[shown], rtol=1e-3, atol=0):
        worst = float(np.min(summed[shown] / spectrum[shown]))
        raise ValueError(f"{path}: the per-device vectors add up to {100 * worst ** 2:.3g}% of {TOTAL} "
                         "at some frequency; a device's vector is missing or garbled")
    return vectors["frequency"], totals


def _is_generator(name, known):
    """True for one generator of a device, whose total is the name without its last suffix."""
    for sep in "._":
        head, found, _ = name.rpartition(sep)
        if found and head in known and len(head) > 7:
            return True
    return False


def instance(device):
    """The device's instance path inside its fixture copy: m.xs.xint.xmsf.msky130_... gives xint.xmsf.msky130_..."""
    segments = device.split(".")
    if len(segments) < 3:
        raise ValueError(f"device {device} lies outside a copy of the noise fixture")
    return ".".join(segments[2:])


def group_of(path, groups=GROUPS):
    """The one source that the noise of the device at an instance path belongs to."""
    found = [name for name, patterns in groups.items() if any(re.match(pattern, path) for pattern in patterns)]
    if len(found) != 1:
        where = "no source" if not found else f"{len(found)} sources ({', '.join(found)})"
        raise ValueError(f"device {path} falls in {where}; it needs exactly one")
    return found[0]


def physical(path):
    """The block device that an instance path stands for. The chain's bias copy is the column's one bias block."""
    return re.sub(r"^xbias_chain\.", "xbias.", path)


def _powers(path):
    """(frequency, {instance path: power density}) of one .noise run, every device in exactly one source."""
    freq, spectra = device_spectra(path)
    powers = {}
    for device, density in spectra.items():
        try:
            group_of(instance(device))
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        if np.any(density > 0):
            powers[instance(device)] = powers.get(instance(device), 0.0) + density ** 2
    return freq, powers


def _weigh(powers, paths, weighting):
    """{physical device: variance} of the chosen paths, weighted a row at a time."""
    paths = sorted(paths)
    if not paths:
        return {}
    variances = np.atleast_1d(weighting(np.array([powers[path] for path in paths])))
    found = {}
    for path, variance in zip(paths, variances):
        found[physical(path)] = found.get(physical(path), 0.0) + float(variance)
    return found


def table(folder, interval=CDS_INTERVAL):
    """{source: electrons rms} with pixel (current into INT), chain (the sampled voltages) and electrons in all.

    A source ahead of the clamp is differenced between its noise at the sampler when SAMPLE falls and its
    noise across the clamp capacitor at the clamp release, each with its own spectrum, since the clamp and
    the sampler filter the first follower's noise differently. Sources at or past the clamp are sampled
    once, at whichever instant they reach. A device that reaches the output in more than one run (the bias
    block through the pixel path, the first follower and the clamp level) is taken as uncorrelated between
    those runs, since .noise gives no phase. worst_correlation is the total with a device's rms figures
    from its runs added instead, which bounds any correlation between them.
    """
    folder = Path(folder)
    freq, (impedance,) = _phasors(folder / "pixel_node.txt", 1)
    capacitance = _in_band(freq, 1 / (2 * np.pi * freq * np.abs(impedance)))
    gain_freq, (integrator, clamp, held) = _phasors(folder / "chain_gain.txt", 3)
    chain_gain = _in_band(gain_freq, np.abs(held / integrator))
    clamp_gain = _in_band(gain_freq, np.abs(held / clamp))
    current = 1 / (MIRROR_GAIN * ELECTRON) ** 2
    charge = current * (capacitance / chain_gain) ** 2

    pixel_freq, pixel = _powers(folder / "pixel_noise.raw")
    sample_freq, sample = _powers(folder / "sample_noise.raw")
    clamp_freq, stored = _powers(folder / "clamp_noise.raw")
    if not (_same(pixel_freq, freq) and _same(sample_freq, clamp_freq)):
        raise ValueError("the noise runs and the impedance run have different frequencies")
    stored = {path: clamp_gain ** 2 * power for path, power in stored.items()}
    ahead = {path for path in set(sample) | set(stored) if not PAST_CLAMP.match(path)}
    both = {path: np.array([sample.get(path, 0 * sample_freq), stored.get(path, 0 * sample_freq)]) for path in ahead}

    runs = [
        _weigh(pixel, pixel, lambda power: current * window_variance(freq, power / np.abs(impedance) ** 2, WINDOW)),
        _weigh(both, ahead, lambda pair: charge * cds_variance(sample_freq, pair[:, 0], interval, pair[:, 1])),
        _weigh(sample, set(sample) - ahead, lambda power: charge * sampled_variance(sample_freq, power)),
        _weigh(stored, set(stored) - ahead, lambda power: charge * sampled_variance(clamp_freq, power)),
    ]

    def rms(chosen, source=None):
        return float(np.sqrt(sum(variance for run in chosen for device, variance in run.items()
                                 if source in (None, group_of(device)))))

    result = {name: rms(runs, name) for name in SOURCES}
    result["pixel"] = rms(runs[:1])
    result["chain"] = rms(runs[1:])
    result["electrons"] = float(np.sqrt(sum(result[name] ** 2 for name in SOURCES)))
    every = set().union(*runs)
    result["worst_correlation"] = float(np.sqrt(sum(sum(np.sqrt(run.get(device, 0.0)) for run in runs) ** 2
                                                    for device in every)))
    return result


def _same(freq, other):
    return freq.shape == other.shape and np.allclose(freq, other, rtol=1e-6, atol=0)


def figures(folder):
    """(pixel, chain, total) in electrons rms."""
    result = table(folder)
    return result["pixel"], result["chain"], result["electrons"]


def main():
    folder = run_folder("noise_post")
    result = table(folder)
    shorter = table(folder, END_OF_INTEGRATION)
    print("Estimate from .noise: ngspice has no periodic noise analysis.")
    for name in SOURCES:
        print(f"{name}_electrons = {result[name]:.6g}")
    print(f"pixel_electrons = {result['pixel']:.6g}")
    print(f"chain_electrons = {result['chain']:.6g}")
    print(f"electrons = {result['electrons']:.6g}")
    print("With each device's runs fully correlated instead:")
    print(f"electrons_worst_correlation = {result['worst_correlation']:.6g}")
    print(f"Sources ahead of the clamp are differenced over {CDS_INTERVAL * 1e6:g} us, from the clamp release to "
          f"SAMPLE fall. Over {END_OF_INTEGRATION * 1e6:g} us, to the end of integration, they would give:")
    print(f"integrator_electrons_2us = {shorter['integrator']:.6g}")
    print(f"electrons_2us = {shorter['electrons']:.6g}")


if __name__ == "__main__":
    main()
