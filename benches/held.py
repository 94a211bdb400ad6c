"""Held output currents read from a bench's waveform file.

A bench writes its waveforms with `wrdata` under `set wr_singlescale` and `set wr_vecnames`: a header of
vector names, then one row a time point. A clock period starts at a rising edge of v(clk), which begins the
sample phase; the hold phase of a period ends at the next rising edge. The held output of a period is the
average of the current into `iout` over the last 16 ns of its hold phase (the boxcar of section 3 of the
architecture), integrated by the trapezoid rule over the simulator's own time points.
"""

import os
from pathlib import Path

import numpy as np

WINDOW_S = 16e-9           # the averaging window at the end of each hold phase
FULL_SCALE_UA = 100.0      # the input span, -50 to +50 uA


class HeldError(ValueError):
    pass


def read_waves(path, columns):
    """The named columns of a wrdata file, and time; every value finite and time rising."""
    path = Path(path)
    if not path.is_file():
        raise HeldError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise HeldError(f"{path}: empty waveform file")
    names = lines[0].split()
    missing = [name for name in ("time", *columns) if name not in names]
    if missing:
        raise HeldError(f"{path}: no column {' '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise HeldError(f"{path}: line {number} has {len(words)} values, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise HeldError(f"{path}: line {number} is not numbers: {line.strip()[:60]!r}") from None
    data = np.array(rows)
    if data.shape[0] < 10:
        raise HeldError(f"{path}: {data.shape[0]} time points, too few for a waveform")
    if not np.all(np.isfinite(data)):
        raise HeldError(f"{path}: a value is not a finite number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise HeldError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def edges(time, clock, vdd, rising):
    """Times at which the clock passes vdd/2 in the given sense, interpolated."""
    level = vdd / 2
    above = clock >= level
    found = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    return [time[i] + (level - clock[i]) * (time[i + 1] - time[i]) / (clock[i + 1] - clock[i]) for i in found]


def periods(waves, vdd):
    """(start, fall, end) of every whole clock period: the rising edge, the falling edge, the next rise."""
    time, clock = waves["time"], waves["v(clk)"]
    rises, falls = edges(time, clock, vdd, True), edges(time, clock, vdd, False)
    found = []
    for start, end in zip(rises, rises[1:]):
        inside = [fall for fall in falls if start < fall < end]
        if len(inside) != 1:
            raise HeldError(f"the period from {start * 1e9:.1f} ns has {len(inside)} falling clock edges")
        if end - inside[0] < WINDOW_S:
            raise HeldError(f"the hold phase from {inside[0] * 1e9:.1f} ns is shorter than {WINDOW_S * 1e9:.0f} ns")
        found.append((start, inside[0], end))
    return found


def average(time, wave, start, stop):
    """Trapezoid average of the wave over [start, stop], its ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise HeldError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is outside the waveform")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    w = np.concatenate(([np.interp(start, time, wave)], wave[inner], [np.interp(stop, time, wave)]))
    return float(np.sum((w[1:] + w[:-1]) * np.diff(t)) / 2 / (stop - start))


def held_ua(waves, period, column="i(vout)"):
    """Current into iout, in uA, averaged over the last 16 ns of the period's hold phase. The bench's source
    vout runs from iout to its return, so i(vout) is the current out of the pin and is negated."""
    _, _, end = period
    return -average(waves["time"], waves[column], end - WINDOW_S, end) * 1e6


def level_ua(waves, period):
    """The input level of a period, read from v(level) (in uA) in the middle of its sample phase."""
    start, fall, _ = period
    return float(np.interp((start + fall) / 2, waves["time"], waves["v(level)"]))


def setting(name, tool):
    value = os.environ.get(name, "").strip()
    if not value:
        raise SystemExit(f"{tool}: {name} is not set")
    return value


def corner_vdd(tool):
    text = setting("SIGNOFF_VDD", tool)
    try:
        return float(text)
    except ValueError:
        raise SystemExit(f"{tool}: SIGNOFF_VDD is not a number: {text!r}") from None
