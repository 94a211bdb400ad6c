import math

import numpy as np
import pytest

from almsi import noisesrc
from almsi.noisesrc import Fit, SourceError, fit, psd, seed_key, variance, waveform, write_table

WHITE = 2.4e-23                # A^2/Hz
CORNER = 1e6                   # Hz, where flicker equals white at exponent 1
FLICKER = WHITE * CORNER       # A^2/Hz at 1 Hz
GRID = np.logspace(3, 9, 121)  # 1 kHz to 1 GHz, 20 points per decade

STEP = 1e-9                    # s
COUNT = 2 ** 18
DURATION = STEP * COUNT
BIN = 1 / DURATION             # Hz
FIRST = 256                    # lowest bin kept in the variance checks
KEY = seed_key(7, "tt", "m1", 0)


# pytest.approx adds an absolute tolerance of 1e-12, far above these currents, so every comparison is relative.
def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


def spectra(white=WHITE, flicker=FLICKER, exponent=1.0, frequency=GRID):
    return frequency, np.full(frequency.shape, white), flicker * frequency ** -exponent


def welch(samples, step_s, length):
    window = np.hanning(length)
    starts = range(0, len(samples) - length + 1, length // 2)
    periodograms = [np.abs(np.fft.rfft(window * samples[start:start + length])) ** 2 for start in starts]
    frequency = np.fft.rfftfreq(length, step_s)
    return frequency, 2 * step_s * np.mean(periodograms, axis=0) / np.sum(window ** 2)


# FIT

@pytest.mark.parametrize("exponent", [0.85, 1.0, 1.7])
def test_fit_recovers_the_model(exponent):
    result = fit(*spectra(exponent=exponent), 1e3, 1e9)

    assert result.white == near(WHITE, 1e-6)
    assert result.flicker == near(FLICKER, 1e-6)
    assert result.exponent == near(exponent, 1e-6)


def test_fit_uses_only_the_band():
    frequency, thermal, flicker = spectra()
    thermal = np.where(frequency > 1e8, 50 * WHITE, thermal)
    flicker = np.where(frequency < 1e4, 1e-30, flicker)

    result = fit(frequency, thermal, flicker, 1e4, 1e8)

    assert result.white == near(WHITE, 1e-6)
    assert result.flicker == near(FLICKER, 1e-6)


def test_zero_flicker_gives_exponent_one():
    frequency, thermal, _ = spectra()

    result = fit(frequency, thermal, np.zeros_like(frequency), 1e3, 1e9)

    assert result.white == near(WHITE, 1e-12)
    assert (result.flicker, result.exponent) == (0.0, 1.0)


def test_zero_thermal_gives_zero_white():
    frequency, _, flicker = spectra()

    result = fit(frequency, np.zeros_like(frequency), flicker, 1e3, 1e9)

    assert result.white == 0.0
    assert result.flicker == near(FLICKER, 1e-6)


@pytest.mark.parametrize("name, index, value, message", [
    ("thermal", 5, np.nan, "thermal has a non-finite value nan at index 5"),
    ("frequency", 7, np.inf, "frequency has a non-finite value inf at index 7"),
    ("flicker", 3, -1e-20, "flicker has a negative value"),
    ("thermal", 3, -1e-24, "thermal has a negative value"),
    ("frequency", 10, GRID[9], "frequency is not strictly rising at index 10"),
    ("frequency", [20, 21], GRID[[21, 20]], "frequency is not strictly rising at index 21"),
    ("flicker", 40, 0.0, "flicker is zero at some points"),
    ("thermal", 40, 0.0, "thermal is zero at some points"),
])
def test_fit_refuses_bad_points(name, index, value, message):
    arrays = dict(zip(["frequency", "thermal", "flicker"], (array.copy() for array in spectra())))
    arrays[name][index] = value

    with pytest.raises(SourceError, match=message):
        fit(*arrays.values(), 1e3, 1e9)


@pytest.mark.parametrize("arrays, message", [
    ((GRID, np.zeros(121), np.zeros(121)), "spectrum is empty"),
    ((GRID, np.full(120, WHITE), GRID ** -1.0), "unequal lengths 121, 120 and 121"),
    ((GRID, np.full(121, WHITE), GRID[:-1] ** -1.0), "unequal lengths 121, 121 and 120"),
    ((None, np.full(121, WHITE), GRID ** -1.0), "frequency must hold real numbers"),
    ((GRID, ["2.4e-23"] * 121, GRID ** -1.0), "thermal must hold real numbers"),
    ((GRID, np.full((121, 2), WHITE), GRID ** -1.0), "thermal must be one-dimensional"),
])
def test_fit_refuses_bad_tables(arrays, message):
    with pytest.raises(SourceError, match=message):
        fit(*arrays, 1e3, 1e9)


def test_fit_needs_three_points_in_the_band():
    fit(*spectra(), 1e3, 1.26e3)
    with pytest.raises(SourceError, match="only 2 points lie in 1000 to 1250 Hz"):
        fit(*spectra(), 1e3, 1.25e3)


@pytest.mark.parametrize("low_hz, high_hz, message", [
    (1e6, 1e6, "must be above low_hz"),
    (1e6, 1e5, "must be above low_hz"),
    (0.0, 1e6, "low_hz must be positive"),
    (None, 1e6, "low_hz must be a real number"),
    (1e3, math.nan, "high_hz must be finite"),
])
def test_fit_refuses_bad_bands(low_hz, high_hz, message):
    with pytest.raises(SourceError, match=message):
        fit(*spectra(), low_hz, high_hz)


@pytest.mark.parametrize("exponent", [0.301, 1.99])
def test_exponent_just_inside_the_limits(exponent):
    assert fit(*spectra(exponent=exponent), 1e3, 1e9).exponent == near(exponent, 1e-6)


@pytest.mark.parametrize("exponent", [0.299, 2.01])
def test_exponent_just_past_the_limits(exponent):
    with pytest.raises(SourceError, match="exponent .* lies outside 0.3 to 2.0"):
        fit(*spectra(exponent=exponent), 1e3, 1e9)


# A thermal part linear in log f from a to a * (1 + 2 e) has the mean a * (1 + e), which misses its lowest
# point by exactly e, whichever end that point lies at.
def sloped_thermal(error, rising):
    thermal = WHITE * np.linspace(1.0, 1.0 + 2 * error, GRID.size)
    return thermal if rising else thermal[::-1]


@pytest.mark.parametrize("rising", [True, False])
def test_thermal_slope_just_inside_the_tolerance(rising):
    frequency, _, flicker = spectra()

    result = fit(frequency, sloped_thermal(0.099, rising), flicker, 1e3, 1e9)

    assert result.white == near(WHITE * 1.099, 1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_thermal_slope_just_past_the_tolerance(rising):
    frequency, _, flicker = spectra()
    worst = "1000" if rising else "1e\\+09"

    with pytest.raises(SourceError, match=f"thermal level misses the points by up to 10.1% \\(at {worst} Hz\\)"):
        fit(frequency, sloped_thermal(0.101, rising), flicker, 1e3, 1e9)


# Flicker points off the power law by a factor exp(+-d), with a sign pattern of zero sum that is symmetric
# about the middle of the band, leave the least-squares line on the power law. The points below it miss by
# exactly exp(d) - 1.
def rippled_flicker(error, ends_high):
    frequency = np.logspace(3, 9, 120)
    pattern = np.where((np.arange(120) < 30) | (np.arange(120) >= 90), 1.0, -1.0)
    if not ends_high:
        pattern = -pattern
    _, thermal, flicker = spectra(frequency=frequency)
    return frequency, thermal, flicker * np.exp(pattern * math.log1p(error))


@pytest.mark.parametrize("ends_high", [True, False])
def test_flicker_ripple_just_inside_the_tolerance(ends_high):
    result = fit(*rippled_flicker(0.099, ends_high), 1e3, 1e9)

    assert result.flicker == near(FLICKER, 1e-9)
    assert result.exponent == near(1.0, 1e-9)


@pytest.mark.parametrize("ends_high", [True, False])
def test_flicker_ripple_just_past_the_tolerance(ends_high):
    with pytest.raises(SourceError, match="flicker line misses the points by up to 10.1%"):
        fit(*rippled_flicker(0.101, ends_high), 1e3, 1e9)


# SPECTRUM AND VARIANCE

def test_psd_parts_add_up():
    model = Fit(WHITE, FLICKER, 0.9)
    frequency = np.array([1e3, 1e6, 1e9])

    assert psd(model, frequency, "thermal") == near(np.full(3, WHITE), 1e-15)
    assert psd(model, frequency, "flicker") == near(FLICKER * frequency ** -0.9, 1e-15)
    assert psd(model, frequency) == near(WHITE + FLICKER * frequency ** -0.9, 1e-15)


@pytest.mark.parametrize("arguments, message", [
    ((Fit(WHITE, FLICKER, 1.0), [1e3], "shot"), "part must be one of both, thermal, flicker"),
    ((Fit(WHITE, FLICKER, 1.0), [0.0, 1e3]), "frequency must be positive"),
    ((Fit(WHITE, FLICKER, 1.0), ["1e3"]), "frequency must hold real numbers"),
    (((WHITE, FLICKER, 1.0), [1e3]), "fit must be a Fit"),
])
def test_psd_refuses_bad_input(arguments, message):
    with pytest.raises(SourceError, match=message):
        psd(*arguments)


def test_fit_refuses_negative_levels():
    with pytest.raises(SourceError, match="white must not be negative"):
        Fit(-WHITE, FLICKER, 1.0)
    with pytest.raises(SourceError, match="exponent must be positive"):
        Fit(WHITE, FLICKER, 0.0)


def integral(model, low_hz, high_hz, part):
    # trapezoids in log f, where the integrand f * S(f) is smooth
    frequency = np.geomspace(low_hz, high_hz, 200001)
    return np.trapezoid(frequency * psd(model, frequency, part), np.log(frequency))


@pytest.mark.parametrize("exponent", [1.0, 1.0 + 1e-9, 0.8, 1.5])
@pytest.mark.parametrize("part", ["both", "thermal", "flicker"])
def test_variance_matches_a_numerical_integral(exponent, part):
    model = Fit(WHITE, FLICKER, exponent)

    assert variance(model, 1e3, 5e8, part) == near(integral(model, 1e3, 5e8, part), 1e-9)


def test_variance_from_zero_hz():
    assert variance(Fit(WHITE, 0.0, 1.0), 0.0, 1e6) == near(WHITE * 1e6, 1e-15)
    assert variance(Fit(0.0, FLICKER, 0.8), 0.0, 1e6) == near(FLICKER * 1e6 ** 0.2 / 0.2, 1e-12)
    with pytest.raises(SourceError, match="diverges at 0 Hz"):
        variance(Fit(WHITE, FLICKER, 1.0), 0.0, 1e6)


def test_variance_refuses_an_empty_band():
    with pytest.raises(SourceError, match="must be above low_hz"):
        variance(Fit(WHITE, FLICKER, 1.0), 1e6, 1e6)


# WAVEFORMS

@pytest.mark.parametrize("model", [
    Fit(WHITE, 0.0, 1.0),
    Fit(0.0, FLICKER, 1.0),
    Fit(0.0, FLICKER * 1e6 ** -0.2, 0.8),
    Fit(WHITE, FLICKER, 1.0),
], ids=["white", "flicker", "flicker-0.8", "both"])
def test_sample_variance_matches_the_psd(model):
    samples = waveform(model, KEY, STEP, COUNT, (FIRST - 0.5) * BIN)

    # Every bin stands for the band of its own width around it, up to the Nyquist bin.
    expected = variance(model, (FIRST - 0.5) * BIN, (COUNT // 2 + 0.5) * BIN)
    assert np.var(samples) == near(expected, 0.04)


def test_welch_estimate_matches_the_psd():
    model = Fit(WHITE, WHITE * 1e7, 1.0)
    samples = waveform(model, KEY, STEP, COUNT, 1e5)

    frequency, estimate = welch(samples, STEP, 4096)
    for low_hz, high_hz in [(1e6, 3e6), (8e6, 15e6), (1e8, 3e8)]:
        band = (frequency >= low_hz) & (frequency <= high_hz)
        assert estimate[band].mean() == near(psd(model, frequency[band]).mean(), 0.15)


def test_halving_the_step_keeps_the_lower_bins():
    model = Fit(WHITE, FLICKER, 1.0)
    coarse = waveform(model, KEY, 2 * STEP, 4096, 2e6)
    fine = waveform(model, KEY, STEP, 8192, 2e6)

    # rfft bins scale with the sample count
    old_nyquist = 4096 // 2
    coarse_bins = np.fft.rfft(coarse)[:old_nyquist] / 4096
    fine_bins = np.fft.rfft(fine)[:old_nyquist] / 8192
    scale = np.abs(coarse_bins).max()
    np.testing.assert_allclose(fine_bins, coarse_bins, rtol=1e-9, atol=1e-12 * scale)

    below = np.arange(old_nyquist) / (4096 * 2 * STEP) < 2e6
    assert np.all(np.abs(coarse_bins[below]) < 1e-12 * scale)
    assert np.all(np.abs(coarse_bins[~below]) > 0)


def test_thermal_and_flicker_add_up_to_both():
    model = Fit(WHITE, FLICKER, 0.9)
    parts = [waveform(model, KEY, STEP, 4096, 1e5, part) for part in ("thermal", "flicker", "both")]

    np.testing.assert_allclose(parts[0] + parts[1], parts[2], rtol=0, atol=1e-12 * np.abs(parts[2]).max())
    assert not np.allclose(parts[0], parts[2])


def test_odd_count_has_no_nyquist_bin():
    model = Fit(WHITE, 0.0, 1.0)

    samples = waveform(model, KEY, STEP, COUNT + 1, 0.0)

    assert samples.shape == (COUNT + 1,)
    assert np.var(samples) == near(WHITE * (COUNT // 2) / ((COUNT + 1) * STEP), 0.01)


def test_same_key_gives_the_same_waveform():
    model = Fit(WHITE, FLICKER, 1.0)

    assert seed_key(7, "tt", "m1", 0) == KEY
    assert np.array_equal(waveform(model, KEY, STEP, 1024, 1e5), waveform(model, KEY, STEP, 1024, 1e5))


@pytest.mark.parametrize("values", [(8, "tt", "m1", 0), (7, "ss", "m1", 0), (7, "tt", "m2", 0), (7, "tt", "m1", 1)],
                         ids=["seed", "corner", "group", "sample"])
def test_another_value_gives_another_waveform(values):
    model = Fit(WHITE, FLICKER, 1.0)

    assert seed_key(*values) != KEY
    assert not np.allclose(waveform(model, seed_key(*values), STEP, 1024, 1e5), waveform(model, KEY, STEP, 1024, 1e5))


def test_an_extra_group_leaves_the_others_alone():
    model = Fit(WHITE, FLICKER, 1.0)

    def make(groups):
        return {group: waveform(model, seed_key(7, "tt", group, 0), STEP, 1024, 1e5) for group in groups}

    first = make(["m1", "m2"])
    second = make(["m3", "m2", "m1"])
    for group in first:
        assert np.array_equal(first[group], second[group])


@pytest.mark.parametrize("values, message", [
    ((7.0, "tt", "m1", 0), "seed must be a whole number"),
    ((True, "tt", "m1", 0), "seed must be a whole number"),
    ((-1, "tt", "m1", 0), "seed must be at least 0"),
    ((7, "", "m1", 0), "corner must be a non-empty string"),
    ((7, "tt", None, 0), "group must be a non-empty string"),
    ((7, "tt", "m1/m2", 0), "group must not contain '/'"),
    ((7, "tt", "m1", -1), "sample must be at least 0"),
])
def test_seed_key_refuses_bad_values(values, message):
    with pytest.raises(SourceError, match=message):
        seed_key(*values)


def test_waveform_limits():
    model = Fit(WHITE, FLICKER, 1.0)

    assert waveform(model, KEY, STEP, 16, 0.0).shape == (16,)
    for arguments, message in [
        ((KEY, STEP, 15, 0.0), "count must be at least 16"),
        ((KEY, 0.0, 1024, 0.0), "step_s must be positive"),
        ((KEY, -STEP, 1024, 0.0), "step_s must be positive"),
        ((KEY, STEP, 1024, -1e-9), "low_hz must not be negative"),
        ((KEY, STEP, 1024.0, 0.0), "count must be a whole number"),
        ((-1, STEP, 1024, 0.0), "key must be at least 0"),
        ((KEY, STEP, 1024, 0.0, "shot"), "part must be one of"),
    ]:
        with pytest.raises(SourceError, match=message):
            waveform(model, *arguments)


# TABLE FILE

def test_table_round_trip(tmp_path):
    path = tmp_path / "noise.txt"
    columns = {"m2": np.array([1e-9, -2.5e-10, 3.25e-12]), "m1": np.array([0.0, 4e-9, -1.125e-11])}

    assert write_table(path, 2e-10, columns) == ["m2", "m1"]

    table = np.loadtxt(path)
    assert table.shape == (3, 3)
    assert table[:, 0] == near(np.array([0.0, 2e-10, 4e-10]), 1e-9)
    assert table[:, 1] == near(columns["m2"], 1e-9)
    assert table[:, 2] == near(columns["m1"], 1e-9)
    assert path.read_text().splitlines()[1].split() == ["2.000000000e-10", "-2.500000000e-10", "4.000000000e-09"]


@pytest.mark.parametrize("columns, message", [
    ({}, "columns must be a non-empty mapping"),
    ([np.zeros(3)], "columns must be a non-empty mapping"),
    ({"m1": np.zeros(3), "m2": np.zeros(4)}, "unequal lengths: m1 3, m2 4"),
    ({"m1": np.zeros(3), "m2": np.array([0.0, np.nan, 0.0])}, "column 'm2' has a non-finite value"),
    ({"m1": ["0", "1"]}, "column 'm1' must hold real numbers"),
    ({"m1": np.zeros(1)}, "at least 2 points"),
    ({"": np.zeros(3)}, "column name must be a non-empty string"),
])
def test_table_refuses_bad_columns_and_writes_nothing(tmp_path, columns, message):
    path = tmp_path / "noise.txt"

    with pytest.raises(SourceError, match=message):
        write_table(path, 2e-10, columns)
    assert not path.exists()


def test_table_refuses_a_bad_step(tmp_path):
    path = tmp_path / "noise.txt"

    with pytest.raises(SourceError, match="step_s must be positive"):
        write_table(path, 0.0, {"m1": np.zeros(3)})
    assert not path.exists()


def test_a_failed_write_removes_its_file(tmp_path, monkeypatch):
    path = tmp_path / "noise.txt"

    def cut(name, *arguments, **options):
        name.write_text("0.000000000e+00 1.0")
        raise OSError("disk full")

    monkeypatch.setattr(noisesrc.np, "savetxt", cut)
    with pytest.raises(OSError, match="disk full"):
        write_table(path, 2e-10, {"m1": np.zeros(3)})
    assert not path.exists()
