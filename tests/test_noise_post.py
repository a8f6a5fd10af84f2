import numpy as np
import pytest
from scipy.special import sici

from readout.noise import ELECTRON
from readout.noise_post import GROUPS, SOURCES, figures, group_of, read_raw, table

FREQ = np.geomspace(1, 1e10, 201)
CAPACITANCE = 2e-12
WINDOW = 2e-6
CHAIN_GAIN = 0.9
CLAMP_GAIN = 0.95
BOLTZMANN_T = 1.380649e-23 * 300
IMPEDANCE = 1 / (2j * np.pi * FREQ * CAPACITANCE)

MIRROR_UNIT = "m.xp.xpixel.xmirror.xmin.msky130_fd_pr__nfet_01v8"
AMPLIFIER_INPUT = "m.xp.xpixel.xamplifier.xmpi.msky130_fd_pr__pfet_01v8_lvt"
FOLLOWER = "m.xs.xint.xmsf.msky130_fd_pr__nfet_01v8"
SAMPLER = "m.xs.xsampler.xmsw.msky130_fd_pr__nfet_01v8"
CLAMP_SWITCH = "m.xc.xcds.xmclamp.msky130_fd_pr__nfet_01v8_lvt"
FOLLOWER_AT_CLAMP = "m.xc.xint.xmsf.msky130_fd_pr__nfet_01v8"
CLAMP_PIN = "r.xc.rclamp"


def lorentzian_kt_over_c(resistance, capacitance):
    return np.sqrt(4 * BOLTZMANN_T * resistance / (1 + (2 * np.pi * FREQ * resistance * capacitance) ** 2))


def write_raw(path, devices, generators=True, total=None):
    """An ngspice binary raw file of a noise1 plot: a total and two generators a device."""
    vectors = {"frequency": FREQ, "inoise_spectrum": np.zeros_like(FREQ)}
    for device, density in devices.items():
        separator = "." if device.startswith("m.") else "_"
        vectors[f"onoise{separator}{device}"] = density
        if generators:
            vectors[f"onoise{separator}{device}{separator}1overf"] = density * np.sqrt(0.25)
            vectors[f"onoise{separator}{device}{separator}thermal"] = density * np.sqrt(0.75)
    spectrum = np.sqrt(sum(density ** 2 for density in devices.values()))
    vectors["onoise_spectrum"] = spectrum if total is None else total
    names = list(vectors)
    header = ["Title: test bench", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(FREQ)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
               for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def spectra(follower_flicker=1e-12):
    """Each run's devices: densities in V/sqrt(Hz) at INT, at the sampler and across the clamp capacitor."""
    pixel = {
        MIRROR_UNIT: np.sqrt(1e-27) * np.abs(IMPEDANCE),
        AMPLIFIER_INPUT: np.sqrt(1e-22 / FREQ) * np.abs(IMPEDANCE),
        "m.xs.xint.xmsf.msky130_fd_pr__nfet_01v8": np.zeros_like(FREQ),
    }
    sample = {
        FOLLOWER: np.sqrt(follower_flicker / FREQ),
        SAMPLER: lorentzian_kt_over_c(1e4, 2e-12),
        "m.xp.xpixel.xmirror.xmin.msky130_fd_pr__nfet_01v8": np.zeros_like(FREQ),
    }
    clamp = {
        CLAMP_SWITCH: lorentzian_kt_over_c(2e3, 1e-12),
        FOLLOWER_AT_CLAMP: np.sqrt(follower_flicker / FREQ) / CLAMP_GAIN,
        CLAMP_PIN: lorentzian_kt_over_c(1e3, 4e-12),
    }
    return {"pixel_noise.raw": pixel, "sample_noise.raw": sample, "clamp_noise.raw": clamp}


def write_bench(folder, runs=None):
    for name, devices in (runs or spectra()).items():
        write_raw(folder / name, devices)
    np.savetxt(folder / "pixel_node.txt", np.column_stack([FREQ, IMPEDANCE.real, IMPEDANCE.imag]))
    integrator = np.full_like(FREQ, 1e-3) + 0j
    clamp, held = integrator * CHAIN_GAIN / CLAMP_GAIN, integrator * CHAIN_GAIN
    np.savetxt(folder / "chain_gain.txt", np.column_stack([FREQ, integrator.real, integrator.imag, FREQ, clamp.real,
                                                          clamp.imag, FREQ, held.real, held.imag]))


def cosine_integral(x):
    return sici(x)[1]


def at_detector(charge_variance):
    return np.sqrt(charge_variance) / 10 / ELECTRON


def from_sampler(voltage_variance):
    return at_detector(voltage_variance * (CAPACITANCE / CHAIN_GAIN) ** 2)


def expected(interval=2.4e-6, follower_flicker=1e-12):
    slope = 2 * np.pi * WINDOW

    def antiderivative(f):
        return (-np.sin(slope * f / 2) ** 2 / f ** 2 - slope * np.sin(slope * f) / (2 * f)
                + slope ** 2 / 2 * cosine_integral(slope * f))

    flicker_charge = 1e-22 / (2 * np.pi ** 2) * (antiderivative(FREQ[-1]) - antiderivative(FREQ[0]))
    follower = 2 * follower_flicker * (np.log(FREQ[-1] / FREQ[0]) - cosine_integral(2 * np.pi * FREQ[-1] * interval)
                                       + cosine_integral(2 * np.pi * FREQ[0] * interval))
    return {
        "mirror": at_detector(1e-27 * WINDOW / 2),
        "amplifier": at_detector(flicker_charge),
        "integrator": from_sampler(follower),
        "output": from_sampler(BOLTZMANN_T / 2e-12),
        "clamp": from_sampler(CLAMP_GAIN ** 2 * BOLTZMANN_T / 1e-12),
        "bias": from_sampler(CLAMP_GAIN ** 2 * BOLTZMANN_T / 4e-12),
        "column": 0.0,
    }


def test_known_spectra_give_known_electrons_by_source(tmp_path):
    write_bench(tmp_path)
    result = table(tmp_path)
    for name, value in expected().items():
        assert result[name] == pytest.approx(value, rel=0.01, abs=0), name


def test_the_total_is_the_root_sum_square_of_the_sources(tmp_path):
    write_bench(tmp_path)
    result = table(tmp_path)
    want = expected()
    assert result["electrons"] == pytest.approx(np.sqrt(sum(value ** 2 for value in want.values())), rel=0.01, abs=0)
    assert result["electrons"] == pytest.approx(np.sqrt(sum(result[name] ** 2 for name in SOURCES)), rel=1e-12, abs=0)
    assert result["electrons"] == pytest.approx(np.hypot(result["pixel"], result["chain"]), rel=1e-12, abs=0)
    assert result["pixel"] == pytest.approx(np.hypot(want["mirror"], want["amplifier"]), rel=0.01, abs=0)
    assert figures(tmp_path) == (result["pixel"], result["chain"], result["electrons"])


@pytest.mark.parametrize("interval", [2e-6, 2.4e-6])
def test_the_follower_is_differenced_over_the_interval(tmp_path, interval):
    write_bench(tmp_path, spectra(follower_flicker=1e-10))
    result = table(tmp_path, interval)
    assert result["integrator"] == pytest.approx(expected(interval, 1e-10)["integrator"], rel=0.003, abs=0)


def test_the_clamp_instant_of_a_source_ahead_of_the_clamp_is_its_first_sample(tmp_path):
    # White noise band-limited at 4 MHz at the sampler and at 16 MHz across the clamp capacitor: the two
    # samples, 2.4 us apart, are uncorrelated, so their variances add.
    runs = spectra()
    runs["sample_noise.raw"][FOLLOWER] = np.sqrt(1e-16 / (1 + (FREQ / 4e6) ** 2))
    runs["clamp_noise.raw"][FOLLOWER_AT_CLAMP] = np.sqrt(1e-16 / (1 + (FREQ / 16e6) ** 2)) / CLAMP_GAIN
    write_bench(tmp_path, runs)
    expected_follower = from_sampler(1e-16 * np.pi / 2 * (4e6 + 16e6))
    assert table(tmp_path)["integrator"] == pytest.approx(expected_follower, rel=0.01, abs=0)


def test_a_source_ahead_of_the_clamp_without_a_clamp_instant_is_sampled_once(tmp_path):
    runs = spectra()
    runs["sample_noise.raw"][FOLLOWER] = np.sqrt(1e-16 / (1 + (FREQ / 4e6) ** 2))
    del runs["clamp_noise.raw"][FOLLOWER_AT_CLAMP]
    write_bench(tmp_path, runs)
    assert table(tmp_path)["integrator"] == pytest.approx(from_sampler(1e-16 * np.pi / 2 * 4e6), rel=0.01, abs=0)


def test_runs_of_one_device_add_in_the_worst_correlation(tmp_path):
    runs = spectra()
    runs["sample_noise.raw"]["m.xs.xcds.xmclamp.msky130_fd_pr__nfet_01v8_lvt"] = lorentzian_kt_over_c(2e3, 1e-12)
    write_bench(tmp_path, runs)
    result = table(tmp_path)
    stored, sampled = from_sampler(CLAMP_GAIN ** 2 * BOLTZMANN_T / 1e-12), from_sampler(BOLTZMANN_T / 1e-12)
    assert result["clamp"] == pytest.approx(np.hypot(stored, sampled), rel=0.01, abs=0)
    others = result["electrons"] ** 2 - result["clamp"] ** 2
    assert result["worst_correlation"] == pytest.approx(np.sqrt(others + (stored + sampled) ** 2), rel=0.01, abs=0)


def test_missing_spectrum_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "clamp_noise.raw").unlink()
    with pytest.raises(ValueError, match="clamp_noise"):
        table(tmp_path)


def test_truncated_spectrum_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "sample_noise.raw"
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError, match="bytes of data"):
        table(tmp_path)


def test_text_in_place_of_a_raw_file_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "pixel_noise.raw").write_text("1 2\n3 x\n")
    with pytest.raises(ValueError, match="pixel_noise"):
        table(tmp_path)


def test_a_value_that_is_not_finite_fails(tmp_path):
    runs = spectra()
    runs["sample_noise.raw"][SAMPLER] = runs["sample_noise.raw"][SAMPLER].copy()
    runs["sample_noise.raw"][SAMPLER][7] = np.nan
    write_bench(tmp_path, runs)
    with pytest.raises(ValueError, match="finite"):
        table(tmp_path)


def test_a_run_without_device_vectors_fails(tmp_path):
    write_bench(tmp_path)
    folder = tmp_path / "pixel_noise.raw"
    vectors = read_raw(folder)
    names = ["frequency", "onoise_spectrum"]
    header = ["Title: test bench", "Plotname: Noise Spectral Density Curves", "Flags: real", "No. Variables: 2",
              f"No. Points: {len(FREQ)}", "Variables:", "\t0\tfrequency\tfrequency grid=3",
              "\t1\tonoise_spectrum\tvoltage-density"]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    folder.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    with pytest.raises(ValueError, match="pts_per_summary"):
        table(tmp_path)


def test_a_missing_device_vector_fails(tmp_path):
    write_bench(tmp_path)
    runs = spectra()
    total = np.sqrt(sum(density ** 2 for density in runs["pixel_noise.raw"].values()))
    del runs["pixel_noise.raw"][AMPLIFIER_INPUT]
    write_raw(tmp_path / "pixel_noise.raw", runs["pixel_noise.raw"], total=total)
    with pytest.raises(ValueError, match="missing"):
        table(tmp_path)


@pytest.mark.parametrize("run, device, message", [
    ("sample_noise.raw", "m.xs.xtrim.xm1.msky130_fd_pr__nfet_01v8", "xtrim.xm1.* no source"),
    ("clamp_noise.raw", "r.rstray", "rstray"),
])
def test_a_device_in_no_group_or_outside_the_fixture_fails(tmp_path, run, device, message):
    runs = spectra()
    runs[run][device] = np.full_like(FREQ, 1e-9)
    write_bench(tmp_path, runs)
    with pytest.raises(ValueError, match=message):
        table(tmp_path)


def test_a_device_in_two_groups_fails():
    overlapping = dict(GROUPS, integrator=GROUPS["integrator"] + (r"xint\.xmiso\.",))
    with pytest.raises(ValueError, match="2 sources"):
        group_of("xint.xmiso.msky130_fd_pr__nfet_01v8_lvt", overlapping)
    assert group_of("xint.xmiso.msky130_fd_pr__nfet_01v8_lvt") == "column"


@pytest.mark.parametrize("path, source", [
    ("xpixel.xmirror.xmp1.msky130_fd_pr__pfet_01v8_lvt", "amplifier"),
    ("xpixel.xmirror.xmout9.msky130_fd_pr__nfet_01v8", "mirror"),
    ("xint.xmsfsink.msky130_fd_pr__nfet_01v8", "integrator"),
    ("xint.xmsf.msky130_fd_pr__nfet_01v8", "integrator"),
    ("xint.xmholder.msky130_fd_pr__nfet_01v8_lvt", "column"),
    ("xbias_chain.xmref.msky130_fd_pr__nfet_01v8", "bias"),
    ("rrst", "bias"),
    ("xcds.xmpf.msky130_fd_pr__pfet_01v8_lvt", "clamp"),
    ("xdrive_sample.xbuf.x0.msky130_fd_pr__nfet_01v8", "output"),
])
def test_devices_fall_where_their_noise_enters(path, source):
    assert group_of(path) == source


def test_bad_gain_table_fails(tmp_path):
    write_bench(tmp_path)
    np.savetxt(tmp_path / "pixel_node.txt", np.column_stack([FREQ, FREQ]))
    with pytest.raises(ValueError, match="pixel_node"):
        table(tmp_path)
