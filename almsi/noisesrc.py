import dataclasses
import hashlib
import math
import numbers
import os
from collections.abc import Mapping
from pathlib import Path

import numpy as np

from almsi import inputs

FIT_TOLERANCE = 0.10              # largest relative error of either fitted part against its points
MIN_EXPONENT = 0.3
MAX_EXPONENT = 2.0
MIN_POINTS = 3                    # in the fitted band
MIN_COUNT = 16                    # waveform samples
PARTS = ("both", "thermal", "flicker")


class SourceError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Fit:
    white: float                  # A^2/Hz
    flicker: float                # A^2/Hz at 1 Hz
    exponent: float               # of 1/f, 1.0 when flicker is 0

    def __post_init__(self):
        _non_negative("white", self.white)
        _non_negative("flicker", self.flicker)
        _positive("exponent", self.exponent)


# INPUT CHECKS

def _number(name, value):
    return inputs.number(name, value, SourceError)


def _positive(name, value):
    return inputs.positive(name, value, SourceError)


def _non_negative(name, value):
    return inputs.non_negative(name, value, SourceError)


def _whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise SourceError(f"{name} must be a whole number, got {value!r}")
    if value < least:
        raise SourceError(f"{name} must be at least {least}, got {value!r}")
    return int(value)


def _name(name, value):
    if not isinstance(value, str) or not value.strip():
        raise SourceError(f"{name} must be a non-empty string, got {value!r}")
    return value


# Strings are refused rather than converted, so a unit suffix is never lost.
def _array(name, values):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise SourceError(f"{name} is not an array of numbers: {error}") from None
    if array.dtype.kind not in "iuf":
        raise SourceError(f"{name} must hold real numbers, got {array.dtype} values")
    if array.ndim != 1:
        raise SourceError(f"{name} must be one-dimensional, got shape {array.shape}")
    array = array.astype(float)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise SourceError(f"{name} has a non-finite value {float(array[bad[0]])!r} at index {bad[0]}")
    return array


def _part(part):
    if part not in PARTS:
        raise SourceError(f"part must be one of {', '.join(PARTS)}, got {part!r}")
    return part


def _fit(value):
    if not isinstance(value, Fit):
        raise SourceError(f"fit must be a Fit, got {value!r}")
    return value


# FIT

def fit(frequency, thermal, flicker, low_hz, high_hz):
    """Fits white + flicker * (1 Hz / f) ** exponent to the thermal and flicker parts of a .noise table, using
    only the points with low_hz <= f <= high_hz."""
    frequency = _array("frequency", frequency)
    thermal = _array("thermal", thermal)
    flicker = _array("flicker", flicker)
    low_hz = _positive("low_hz", low_hz)
    high_hz = _positive("high_hz", high_hz)

    # Whole table
    if not len(frequency) == len(thermal) == len(flicker):
        raise SourceError(f"frequency, thermal and flicker have unequal lengths "
                          f"{len(frequency)}, {len(thermal)} and {len(flicker)}")
    if high_hz <= low_hz:
        raise SourceError(f"high_hz = {high_hz!r} must be above low_hz = {low_hz!r}")
    for name, values in (("frequency", frequency), ("thermal", thermal), ("flicker", flicker)):
        negative = np.flatnonzero(values < 0)
        if negative.size:
            raise SourceError(f"{name} has a negative value {float(values[negative[0]])!r} at index {negative[0]}")
    if frequency.size and frequency[0] <= 0:
        raise SourceError(f"frequency must be positive, got {float(frequency[0])!r} Hz")
    falling = np.flatnonzero(np.diff(frequency) <= 0)
    if falling.size:
        index = falling[0] + 1
        raise SourceError(f"frequency is not strictly rising at index {index} "
                          f"({float(frequency[index - 1])!r} Hz, then {float(frequency[index])!r} Hz)")

    # Band
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    if inside.sum() < MIN_POINTS:
        raise SourceError(f"only {inside.sum()} points lie in {low_hz:g} to {high_hz:g} Hz, "
                          f"at least {MIN_POINTS} are needed")
    frequency, thermal, flicker = frequency[inside], thermal[inside], flicker[inside]
    band = f"in {low_hz:g} to {high_hz:g} Hz"
    if not thermal.any() and not flicker.any():
        raise SourceError(f"the spectrum is empty, thermal and flicker are zero at every point {band}")
    if thermal.any() and not thermal.all():
        raise SourceError(f"thermal is zero at some points {band} and not at others, "
                          f"for example at {frequency[np.argmin(thermal)]:g} Hz")
    if flicker.any() and not flicker.all():
        raise SourceError(f"flicker is zero at some points {band} and not at others, "
                          f"for example at {frequency[np.argmin(flicker)]:g} Hz")

    # Thermal level, equal weight per point of the log grid
    white = float(thermal.mean())
    if white > 0:
        _check_error("thermal level", white, thermal, frequency)

    # Flicker line in log-log, centred to keep the intercept at 1 Hz accurate
    if not flicker.any():
        return Fit(white, 0.0, 1.0)
    x = np.log(frequency)
    y = np.log(flicker)
    centre = x.mean()
    slope, offset = np.polyfit(x - centre, y, 1)
    exponent = float(-slope)
    level = float(math.exp(offset - slope * centre))
    if not MIN_EXPONENT <= exponent <= MAX_EXPONENT:
        raise SourceError(f"flicker exponent {exponent:.4g} {band} lies outside {MIN_EXPONENT} to {MAX_EXPONENT}")
    _check_error("flicker line", level * frequency ** -exponent, flicker, frequency)
    return Fit(white, level, exponent)


def _check_error(name, model, points, frequency):
    error = np.abs(model - points) / points
    worst = int(np.argmax(error))
    if error[worst] > FIT_TOLERANCE:
        raise SourceError(f"the fitted {name} misses the points by up to {100 * error[worst]:.3g}% "
                          f"(at {frequency[worst]:g} Hz), more than the {100 * FIT_TOLERANCE:g}% allowed")


# SPECTRUM

def psd(fit, frequency, part="both"):
    """One-sided PSD of the fit (A^2/Hz) at frequency, which must be positive."""
    fit = _fit(fit)
    part = _part(part)
    frequency = _array("frequency", frequency)
    if not np.all(frequency > 0):
        raise SourceError("frequency must be positive at every point")

    thermal = np.full_like(frequency, fit.white)
    flicker = fit.flicker * frequency ** -fit.exponent
    if part == "thermal":
        return thermal
    if part == "flicker":
        return flicker
    return thermal + flicker


def variance(fit, low_hz, high_hz, part="both"):
    """Integral of psd over low_hz to high_hz (A^2)."""
    fit = _fit(fit)
    part = _part(part)
    low_hz = _non_negative("low_hz", low_hz)
    high_hz = _positive("high_hz", high_hz)
    if high_hz <= low_hz:
        raise SourceError(f"high_hz = {high_hz!r} must be above low_hz = {low_hz!r}")

    thermal = fit.white * (high_hz - low_hz)
    flicker = 0.0
    if fit.flicker > 0:
        power = 1.0 - fit.exponent
        if low_hz == 0:
            if power <= 0:
                raise SourceError(f"flicker variance with exponent {fit.exponent:g} diverges at 0 Hz, "
                                  f"low_hz must be positive")
            flicker = fit.flicker * high_hz ** power / power
        else:
            # expm1 keeps the digits for an exponent close to 1
            span = math.log(high_hz / low_hz)
            factor = span if power == 0 else math.expm1(power * span) / power
            flicker = fit.flicker * low_hz ** power * factor
    if part == "thermal":
        return thermal
    if part == "flicker":
        return flicker
    return thermal + flicker


# WAVEFORMS

def seed_key(seed, corner, group, sample):
    """Generator key of one waveform, made from these four values alone."""
    seed = _whole("seed", seed, 0)
    corner = _name("corner", corner)
    group = _name("group", group)
    sample = _whole("sample", sample, 0)

    # A slash inside a name would let two different sets of values share a text, and so a key.
    for name, value in (("corner", corner), ("group", group)):
        if "/" in value:
            raise SourceError(f"{name} must not contain '/', got {value!r}")
    text = f"{seed}/{corner}/{group}/{sample}"
    return int.from_bytes(hashlib.sha256(text.encode()).digest(), "big")


def waveform(fit, key, step_s, count, low_hz, part="both"):
    """count samples (A), step_s apart, of a noise current with the PSD of fit above low_hz."""
    fit = _fit(fit)
    key = _whole("key", key, 0)
    step_s = _positive("step_s", step_s)
    count = _whole("count", count, MIN_COUNT)
    low_hz = _non_negative("low_hz", low_hz)
    part = _part(part)

    duration = count * step_s
    bins = count // 2
    frequency = np.arange(1, bins + 1) / duration

    # Four draws per bin in rising order (thermal real and imaginary, then flicker real and imaginary), so
    # a bin keeps its numbers whatever count is and the two parts are independent of each other.
    draws = np.random.default_rng(key).standard_normal((bins, 4))
    thermal = draws[:, 0] + 1j * draws[:, 1]
    flicker = draws[:, 2] + 1j * draws[:, 3]

    # Bin amplitude for a variance of psd / duration per bin
    amplitude = count / 2 * np.sqrt(1 / duration)
    spectrum = np.zeros(bins + 1, dtype=complex)
    if part in ("both", "thermal"):
        spectrum[1:] += amplitude * np.sqrt(psd(fit, frequency, "thermal")) * thermal
    if part in ("both", "flicker"):
        spectrum[1:] += amplitude * np.sqrt(psd(fit, frequency, "flicker")) * flicker
    spectrum[1:][frequency < low_hz] = 0

    # The Nyquist bin of an even count is real, so it keeps its real draw at twice the amplitude and
    # still adds psd / duration to the variance.
    if count % 2 == 0:
        spectrum[-1] = 2 * spectrum[-1].real
    return np.fft.irfft(spectrum, n=count)


# TABLE FILE

def write_table(path, step_s, columns):
    """Writes a filesource table (time, then one value per column on every line) and returns the column order."""
    if not isinstance(path, (str, os.PathLike)) or not str(path):
        raise SourceError(f"path must be a file name, got {path!r}")
    path = Path(path)
    step_s = _positive("step_s", step_s)
    if not isinstance(columns, Mapping) or not columns:
        raise SourceError(f"columns must be a non-empty mapping of name to values, got {columns!r}")

    names = []
    values = []
    for name, column in columns.items():
        names.append(_name("column name", name))
        values.append(_array(f"column {name!r}", column))
    lengths = {len(column) for column in values}
    if len(lengths) != 1:
        raise SourceError("columns have unequal lengths: "
                          + ", ".join(f"{name} {len(column)}" for name, column in zip(names, values)))
    rows = lengths.pop()
    if rows < 2:
        raise SourceError(f"columns must hold at least 2 points for filesource to interpolate, got {rows}")

    # Nothing is written before every check has passed, and a write that fails part way removes its file,
    # so a cut table is never played back.
    table = np.column_stack([np.arange(rows) * step_s] + values)
    try:
        np.savetxt(path, table, fmt="%.9e", delimiter=" ")
    except BaseException:
        path.unlink(missing_ok=True)
        raise
    return names
