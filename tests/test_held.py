import gzip
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import error, held, settle, thd, zout

ROOT = Path(__file__).resolve().parents[1]
RECORDED = ROOT / "tests" / "cases" / "held_tt"
VDD = 1.8
NS = 1e-9
FIGURE = re.compile(r"^\w+ = \S+$", re.MULTILINE)


# SYNTHETIC BENCH WAVEFORMS

FIRST_RISE_NS = 20.0
PERIOD_NS = 200.0
SAMPLE_NS = 99.8
SAMPLE_OFFSET_UA = 40.0        # current into iout in the sample phase, above the held value
EARLY_OFFSET_UA = -7.0         # in the hold phase before the window
EARLY_OFFSET_V = 0.03          # v(iout) before the window, above its window value
SLOPE_UA_PER_NS = 0.05         # the held current ramps through the window, centred on its held value


def period(level, held_ua, sample_ns=SAMPLE_NS, hold_ns=None, copy=False, volts=0.5):
    hold_ns = PERIOD_NS - sample_ns if hold_ns is None else hold_ns
    return {"level": level, "held": held_ua, "sample": sample_ns, "hold": hold_ns, "copy": copy, "volts": volts}


def bench_waves(schedule, step_ns=2.0):
    """Waveforms in wrdata's columns whose clock period k samples schedule[k]["level"] and holds
    schedule[k]["held"] uA into iout, averaged over the last 16 ns of its hold phase.

    The current into iout and v(iout) sit elsewhere at other values, so that a wrong window shows."""
    first = schedule[0]
    clock, into, copy = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    level, volts = [(0.0, first["level"])], [(0.0, first["volts"])]
    start = FIRST_RISE_NS
    for index, entry in enumerate(schedule):
        fall = start + entry["sample"]
        end = fall + entry["hold"]
        value, ramp = entry["held"], 8 * SLOPE_UA_PER_NS
        clock += [(start - 0.1, 0.0), (start + 0.1, VDD), (fall - 0.1, VDD), (fall + 0.1, 0.0)]
        into += [(start + 0.2, value + SAMPLE_OFFSET_UA), (fall - 0.2, value + SAMPLE_OFFSET_UA)]
        volts += [(start + 10, volts[-1][1])]
        long_hold = entry["hold"] > 17
        if long_hold:
            into += [(fall + 0.2, value + EARLY_OFFSET_UA), (end - 16.2, value + EARLY_OFFSET_UA)]
            volts += [(start + 11, entry["volts"] + EARLY_OFFSET_V), (end - 16.2, entry["volts"] + EARLY_OFFSET_V)]
        into += [(end - 16, value - ramp), (end, value + ramp)]
        volts += [(end - 16, entry["volts"]), (end, entry["volts"])]
        if entry["copy"]:
            copy += [(fall + 30, 0.0), (fall + 31, 1.0), (fall + 39, 1.0), (fall + 40, 0.0)]
        if index + 1 < len(schedule) and schedule[index + 1]["level"] != entry["level"]:
            middle = (fall + end) / 2
            level += [(middle - 0.5, entry["level"]), (middle + 0.5, schedule[index + 1]["level"])]
        start = end
    clock += [(start - 0.1, 0.0), (start + 0.1, VDD)]
    stop = start + 1.0

    pieces = {"v(clk)": clock, "i(vout)": into, "v(level)": level, "v(copy)": copy, "v(iout)": volts}
    corners = [moment for points in pieces.values() for moment, _ in points]
    grid = np.unique(np.round(np.concatenate([np.arange(0, stop, step_ns), corners, [stop]]), 6))
    waves = {"time": grid * NS}
    for name, points in pieces.items():
        times = np.array([moment for moment, _ in points] + [stop])
        assert np.all(np.diff(times) > 0), name
        values = np.array([value for _, value in points] + [points[-1][1]])
        waves[name] = np.interp(grid, times, values)
    waves["i(vout)"] = -waves["i(vout)"] * 1e-6
    return waves


def write_waves(folder, name, waves):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.txt"
    table = np.column_stack(list(waves.values()))
    np.savetxt(path, table, fmt="% .15e", header=" ".join(waves), comments=" ")
    return path


def run_post(bench, folder, vdd="1.8", drop=()):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    for name in drop:
        environment.pop(name)
    return subprocess.run([sys.executable, "-m", f"benches.{bench}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in FIGURE.findall(result.stdout))}


def failed(result, bench):
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert result.stderr.startswith(f"{bench}: ")


# BENCH SCHEDULES

ERROR_RUNS = (0, 0, 50, -50, 50, -25, 25, -25)
MEASURED_RUNS = (1, 3, 4, 6, 7)         # runs that follow a run at the opposite level


def error_schedule(held_of, runs=ERROR_RUNS, counts=None):
    """The error bench: held_of(run, level) is held by the second-last period of each run, 3 uA more by the
    others."""
    counts = counts or [3] * len(runs)
    schedule = []
    for run, (level, count) in enumerate(zip(runs, counts)):
        for position in range(count):
            last = position == count - 1
            value = held_of(run, level) + (0.0 if position == count - 2 else 3.0)
            schedule.append(period(level, value, copy=last and run < len(runs) - 1))
    return schedule


LENGTHS_NS = (30, 40, 50, 60, 70, 80, 90, 99.8)
SETTLED_UA = {"up": 49.0, "down": -51.0}


def settle_schedule(up_na, down_na, lengths=LENGTHS_NS, full_ua=50.0, following=2):
    """The settle bench: after each step the cut period holds the settled value off by the given error (nA),
    the following periods 0.4 uA off, and the last period of the run the settled value."""
    schedule = [period(-full_ua, SETTLED_UA["down"]), period(-full_ua, SETTLED_UA["down"])]
    for length, up, down in zip(lengths, up_na, down_na):
        for level, direction, error_na in ((full_ua, "up", up), (-full_ua, "down", -down)):
            settled = SETTLED_UA[direction]
            schedule.append(period(level, settled + error_na * 1e-3, sample_ns=length))
            schedule += [period(level, settled + 0.4) for _ in range(following - 1)]
            schedule.append(period(level, settled))
    return schedule


def sine_levels(count=thd.SAMPLES):
    return [50 * math.sin(2 * math.pi * 3 * index / 64) for index in range(count)]


def thd_schedule(held_values, levels=None, warm_up=2):
    levels = sine_levels(len(held_values)) if levels is None else levels
    sine = [period(level, value) for level, value in zip(levels, held_values)]
    return [period(0.0, 0.0) for _ in range(warm_up)] + sine


ZOUT_LEVELS = [-50] * 3 + [50] * 3 + [0] * 6


def zout_schedule(first=(0.30, -2.30), second=(0.42, -1.98), levels=ZOUT_LEVELS):
    """The zout bench: period 8 holds first = (volts, uA), period 11 second; the others are 5 uA off."""
    schedule = []
    for index, level in enumerate(levels):
        volts, value = (first if index < 9 else second) if index >= 6 else (0.35, 1.0)
        chosen = index in (8, 11)
        schedule.append(period(level, value if chosen else value + 5.0, volts=volts))
    return schedule


def harmonic_held(amplitudes, phases, offset_ua=-2.0):
    """Held samples of the 50 uA sine: the fundamental and harmonics h of the given peak (uA) and phase."""
    values = []
    for index in range(thd.SAMPLES):
        angle = 2 * math.pi * 3 * index / 64
        values.append(offset_ua + sum(amplitude * math.sin(harmonic * angle + phases[harmonic])
                                      for harmonic, amplitude in amplitudes.items()))
    return values


SLOW = [100, 10, 5, 4, 3, 2, 1, 1.5]
QUICK = [20, 5, 4, 3, 2, 1, 0.5, 0.2]

GOOD = {
    "error": lambda: error_schedule(lambda run, level: level * 1.012 - 0.8),
    "settle": lambda: settle_schedule(SLOW, QUICK),
    "thd": lambda: thd_schedule(harmonic_held({1: 50.0, 2: 0.05, 3: 0.02}, {1: 0.0, 2: 0.3, 3: 1.1})),
    "zout": lambda: zout_schedule(),
}


# READING THE WAVEFORM FILE

def test_columns_come_back_by_name(tmp_path):
    waves = bench_waves(GOOD["zout"]())
    found = held.read_waves(write_waves(tmp_path, "zout", waves), ("v(clk)", "i(vout)"))
    assert sorted(found) == sorted(waves)
    for name, values in waves.items():
        assert found[name] == pytest.approx(values, rel=1e-14, abs=1e-30)


def garble(path, fault):
    """Spoil a good waveform file the given way."""
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    elif fault == "header only":
        path.write_text(lines[0] + "\n")
    elif fault == "missing column":
        names = lines[0].split()
        keep = [index for index, name in enumerate(names) if name != "i(vout)"]
        path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    elif fault == "not a number":
        words = lines[middle].split()
        words[2] = "-4.97e-05x"
        lines[middle] = " ".join(words)
        path.write_text("\n".join(lines) + "\n")
    elif fault == "nan":
        words = lines[middle].split()
        words[2] = "nan"
        lines[middle] = " ".join(words)
        path.write_text("\n".join(lines) + "\n")
    elif fault == "time not rising":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
        path.write_text("\n".join(lines) + "\n")
    elif fault == "truncated line":
        path.write_text("\n".join(lines[:-1] + [lines[-1][: len(lines[-1]) // 2]]) + "\n")
    elif fault == "few rows":
        path.write_text("\n".join(lines[:9]) + "\n")
    elif fault == "half the run":
        path.write_text("\n".join(lines[:middle]) + "\n")
    else:
        raise ValueError(fault)


READ_FAULTS = {
    "missing": "no waveform file",
    "empty": "empty waveform file",
    "header only": "too few",
    "missing column": "no column i\\(vout\\)",
    "not a number": "is not numbers",
    "nan": "not a finite number",
    "time not rising": "time does not rise",
    "truncated line": None,
    "few rows": "8 time points, too few",
}


@pytest.mark.parametrize("fault", sorted(READ_FAULTS))
def test_a_spoilt_file_is_refused(tmp_path, fault):
    path = write_waves(tmp_path, "zout", bench_waves(GOOD["zout"]()))
    garble(path, fault)
    if fault == "truncated line":
        # A row cut in the middle of a word keeps only the words before the cut.
        words = len(path.read_text().splitlines()[-1].split())
        match = f"has {words} values, not 6"
    else:
        match = READ_FAULTS[fault]
    with pytest.raises(held.HeldError, match=match):
        held.read_waves(path, ("v(clk)", "i(vout)", "v(level)", "v(iout)"))


# PERIODS AND THE HELD WINDOW

def test_periods_run_from_rise_to_rise_with_one_fall():
    schedule = [period(0, 1.0, sample_ns=length) for length in (99.8, 30, 70)]
    found = held.periods(bench_waves(schedule), VDD)
    starts = [20, 220, 420, 620]
    assert len(found) == 3
    for (start, fall, end), length, first, last in zip(found, (99.8, 30, 70), starts, starts[1:]):
        assert start == pytest.approx(first * NS, abs=1e-18)
        assert fall == pytest.approx((first + length) * NS, abs=1e-18)
        assert end == pytest.approx(last * NS, abs=1e-18)


def test_held_current_is_the_negated_source_current_over_the_last_16_ns():
    values = [12.5, -3.25, 0.0, 47.0]
    waves = bench_waves([period(0, value) for value in values])
    found = held.periods(waves, VDD)
    for entry, value in zip(found, values):
        assert held.held_ua(waves, entry) == pytest.approx(value, abs=1e-9)

    # i(vout) is +3 uA out of the pin through the source: the held current into iout is -3 uA
    waves["i(vout)"] = np.full_like(waves["time"], 3e-6)
    assert held.held_ua(waves, found[0]) == pytest.approx(-3.0, abs=1e-12)


def test_average_against_a_hand_trapezoid():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    wave = np.array([0.0, 2.0, 2.0, 0.0])
    # ends at 1 by interpolation: (0.75 + 2 + 0.75) / 2
    assert held.average(time, wave, 0.5 * NS, 2.5 * NS) == pytest.approx(1.75, rel=1e-12)
    with pytest.raises(held.HeldError, match="outside the waveform"):
        held.average(time, wave, -0.5 * NS, 2.5 * NS)


def test_level_is_read_in_the_middle_of_the_sample_phase():
    levels = [-50, 25, 0.5, 50]
    waves = bench_waves([period(level, 0.0, sample_ns=length) for level, length in zip(levels, (99.8, 30, 60, 99.8))])
    assert [held.level_ua(waves, entry) for entry in held.periods(waves, VDD)] == pytest.approx(levels, abs=1e-12)


@pytest.mark.parametrize("hold_ns, fits", [(16.1, True), (15.9, False)])
def test_a_hold_phase_shorter_than_the_window_fails(hold_ns, fits):
    schedule = [period(0, 2.0), period(0, 5.5, sample_ns=120, hold_ns=hold_ns), period(0, 2.0)]
    waves = bench_waves(schedule)
    if fits:
        found = held.periods(waves, VDD)
        assert held.held_ua(waves, found[1]) == pytest.approx(5.5, abs=1e-9)
    else:
        with pytest.raises(held.HeldError, match="shorter than 16 ns"):
            held.periods(waves, VDD)


def test_a_clock_glitch_in_a_sample_phase_fails():
    # the glitch's rise starts a period whose hold phase is 4 ns long
    waves = bench_waves([period(0, 1.0) for _ in range(3)])
    time = waves["time"]
    waves["v(clk)"][(time > 260 * NS) & (time < 266 * NS)] = 0.0
    with pytest.raises(held.HeldError, match="shorter than 16 ns"):
        held.periods(waves, VDD)


# ERROR BENCH

def least_squares(levels, values):
    count = len(levels)
    mean_x, mean_y = sum(levels) / count, sum(values) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(levels, values))
             / sum((x - mean_x) ** 2 for x in levels))
    return slope, mean_y - slope * mean_x


def test_error_figures_of_a_known_offset_and_gain():
    # held = 1.012 level - 0.8 uA: the worst error is -1.4 uA at -50 uA
    found = error.figures(error.levels(bench_waves(GOOD["error"]()), VDD))
    assert found["error_pct"] == pytest.approx(1.4, abs=1e-7)
    assert found["offset_na"] == pytest.approx(-800.0, abs=1e-5)
    assert found["gain_error_pct"] == pytest.approx(1.2, abs=1e-7)


def test_only_runs_after_the_opposite_level_are_measured_at_their_last_period():
    offsets = {1: 0.3, 3: -0.9, 4: 0.5, 6: 0.1, 7: -0.2}
    schedule = error_schedule(lambda run, level: level + offsets.get(run, 30.0))
    found = error.levels(bench_waves(schedule), VDD)
    assert [level for level, _ in found] == pytest.approx([ERROR_RUNS[run] for run in MEASURED_RUNS], abs=1e-12)
    assert [value - level for level, value in found] == pytest.approx([offsets[run] for run in MEASURED_RUNS], abs=1e-9)

    figures = error.figures(found)
    levels = [ERROR_RUNS[run] for run in MEASURED_RUNS]
    slope, intercept = least_squares(levels, [level + offsets[run] for run, level in zip(MEASURED_RUNS, levels)])
    assert figures["error_pct"] == pytest.approx(0.9, abs=1e-7)
    assert figures["offset_na"] == pytest.approx(intercept * 1e3, abs=1e-5)
    assert figures["gain_error_pct"] == pytest.approx((slope - 1) * 100, abs=1e-7)


@pytest.mark.parametrize("worst_run, sign", [(1, -1), (1, 1), (7, -1), (7, 1)],
                         ids=["first-negative", "first-positive", "last-negative", "last-positive"])
def test_error_pct_is_the_largest_error_wherever_it_lies(worst_run, sign):
    schedule = error_schedule(lambda run, level: level + (sign * 1.7 if run == worst_run else 0.1))
    assert error.figures(error.levels(bench_waves(schedule), VDD))["error_pct"] == pytest.approx(1.7, abs=1e-7)


@pytest.mark.parametrize("short_run", [0, 3, 7])
def test_a_run_of_two_periods_fails(short_run):
    counts = [3] * len(ERROR_RUNS)
    counts[short_run] = 2
    waves = bench_waves(error_schedule(lambda run, level: level, counts=counts))
    with pytest.raises(held.HeldError, match="fewer than 3 clock periods"):
        error.levels(waves, VDD)


def test_a_level_that_moves_inside_a_run_fails():
    schedule = error_schedule(lambda run, level: level)
    schedule[10]["level"] = -49.0
    with pytest.raises(held.HeldError, match="moves from"):
        error.levels(bench_waves(schedule), VDD)


def test_one_measured_level_is_not_enough():
    waves = bench_waves(error_schedule(lambda run, level: level, runs=(50, -50)))
    with pytest.raises(held.HeldError, match="two levels at least"):
        error.levels(waves, VDD)


# SETTLE BENCH

def test_settle_time_of_an_exponential_both_ways():
    up = [400 * math.exp(-(length - 30) / 8) for length in LENGTHS_NS[:-1]] + [0.9]
    down = [150 * math.exp(-(length - 30) / 12) for length in LENGTHS_NS[:-1]] + [0.4]
    found = settle.errors(bench_waves(settle_schedule(up, down)), VDD)
    for direction, expected in (("up", up), ("down", down)):
        pairs = sorted(found[direction])
        assert [length for length, _ in pairs] == pytest.approx(LENGTHS_NS, abs=1e-9)
        assert [value for _, value in pairs] == pytest.approx(expected, abs=1e-6)

    times, residuals = settle.figures(found)
    assert times["up"] == pytest.approx(30 + 8 * math.log(16), abs=1e-6)
    assert times["down"] == pytest.approx(30 + 12 * math.log(6), abs=1e-6)
    # 0.9 nA and 0.4 nA of 100 uA
    assert residuals["up"] == pytest.approx(9.0, abs=1e-4)
    assert residuals["down"] == pytest.approx(4.0, abs=1e-4)


@pytest.mark.parametrize("worse", ["up", "down"])
def test_main_prints_the_worse_direction(tmp_path, worse):
    other = [40, 5, 4, 3, 2, 1, 0.5, 0.2]
    up, down = (SLOW, other) if worse == "up" else (other, SLOW)
    write_waves(tmp_path, "settle", bench_waves(settle_schedule(up, down)))
    figures = printed(run_post("settle", tmp_path))
    assert sorted(figures) == ["residual_ppm", "settle_ns"]
    # 100 nA at 30 ns and 10 nA at 40 ns: 30 + 10 ln(100/25) / ln(100/10), against 32.26 ns the other way
    assert figures["settle_ns"] == pytest.approx(36.0206, abs=1e-4)
    # 1.5 nA after the full phase, against 0.2 nA
    assert figures["residual_ppm"] == pytest.approx(15.0, abs=1e-4)


def settle_of(up, down):
    times, _ = settle.figures(settle.errors(bench_waves(settle_schedule(up, down)), VDD))
    return times


@pytest.mark.parametrize("first, expected", [(24.9, 30.0), (25.1, 30 + 10 * math.log(25.1 / 25) / math.log(25.1 / 5))])
def test_the_25_na_band_at_the_shortest_phase(first, expected):
    assert settle_of([first] + QUICK[1:], QUICK)["up"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("last", [24.9, 25.1])
def test_a_longest_phase_just_outside_the_band_gives_a_lower_bound(last):
    down = [100] * 7 + [last]
    time, bound = settle.settle_time(list(zip(LENGTHS_NS, down)), 25.0)
    if last < 25:
        assert (time, bound) == (pytest.approx(90 + 9.8 * math.log(4) / math.log(100 / 24.9), abs=1e-6), False)
    else:
        assert (time, bound) == (pytest.approx(99.8), True)


def test_a_lower_bound_is_printed_and_named(tmp_path):
    lengths = LENGTHS_NS + (120, 160)
    waves = bench_waves(settle_schedule(QUICK + [30, 26], QUICK + [1, 1], lengths=lengths))
    times, residual = settle.figures(settle.errors(waves, VDD))
    assert times["up"] == pytest.approx(160)
    assert times["down"] < 99.8
    folder = tmp_path / "settle"
    write_waves(folder, "settle", waves)
    result = run_post("settle", folder)
    assert printed(result)["settle_ns"] == pytest.approx(160)
    assert "not settled after the longest phase, so at least 160 ns" in result.stdout
    # the residual is read after the 99.8 ns phase, not after 120 or 160 ns
    assert residual["up"] == pytest.approx(QUICK[-1] / 100e3 * 1e6, abs=1e-4)


def test_settling_counts_from_the_last_error_outside_the_band():
    # back out of the band at 50 ns: 50 + 10 ln(30/25) / ln(30/10)
    assert settle_of([300, 20, 30, 10, 1, 1, 1, 1], QUICK)["up"] == pytest.approx(51.6596, abs=1e-4)


def test_an_error_of_zero_after_the_band_gives_that_length():
    assert settle.settle_time([(40.0, 0.0), (30.0, 100.0), (50.0, 0.0)], 25.0) == (40.0, False)


@pytest.mark.parametrize("full_ua, full_scale", [(45.05, True), (44.95, False)])
def test_a_step_under_90_ua_is_not_full_scale(full_ua, full_scale):
    waves = bench_waves(settle_schedule(QUICK, QUICK, full_ua=full_ua))
    if full_scale:
        assert settle.figures(settle.errors(waves, VDD))[0]["up"] == pytest.approx(30.0)
    else:
        with pytest.raises(held.HeldError, match="is not full scale"):
            settle.errors(waves, VDD)


def test_a_run_of_two_periods_after_a_step_fails():
    waves = bench_waves(settle_schedule(QUICK, QUICK, following=1))
    with pytest.raises(held.HeldError, match="has 2 periods, fewer than 3"):
        settle.errors(waves, VDD)


def test_a_cut_phase_that_follows_no_step_fails():
    schedule = settle_schedule(QUICK, QUICK)
    schedule[9]["sample"], schedule[9]["hold"] = 60.0, 140.0
    with pytest.raises(held.HeldError, match="is cut but follows no step"):
        settle.errors(bench_waves(schedule), VDD)


def test_steps_without_a_full_phase_fail():
    waves = bench_waves(settle_schedule(QUICK[:-1], QUICK[:-1], lengths=LENGTHS_NS[:-1]))
    with pytest.raises(held.HeldError, match="no step up with a full sample phase"):
        settle.errors(waves, VDD)


def test_two_steps_with_one_length_fail():
    waves = bench_waves(settle_schedule(QUICK, QUICK, lengths=(30, 30, 50, 60, 70, 80, 90, 99.8)))
    with pytest.raises(held.HeldError, match="two steps up with the same sample phase"):
        settle.errors(waves, VDD)


# THD BENCH

def test_thd_of_known_harmonics():
    amplitudes = {1: 50.0, 2: 0.05, 3: 0.02, 5: 0.01, 10: 0.004, 11: 0.3}
    phases = dict(zip(amplitudes, np.random.default_rng(7).uniform(0, 2 * math.pi, len(amplitudes))))
    waves = bench_waves(thd_schedule(harmonic_held(amplitudes, phases)))
    # harmonics 2 to 10 only; the eleventh lies in bin 31
    expected = 10 * math.log10((0.05 ** 2 + 0.02 ** 2 + 0.01 ** 2 + 0.004 ** 2) / 50.0 ** 2)
    assert thd.thd_db(thd.held_sequence(waves, VDD)) == pytest.approx(expected, abs=0.01)


def test_thd_main_on_a_second_harmonic(tmp_path):
    write_waves(tmp_path, "thd", bench_waves(GOOD["thd"]()))
    figures = printed(run_post("thd", tmp_path))
    assert sorted(figures) == ["thd_db"]
    assert figures["thd_db"] == pytest.approx(10 * math.log10((0.05 ** 2 + 0.02 ** 2) / 2500), abs=0.01)


@pytest.mark.parametrize("slip_ua, matches", [(0.9e-3, True), (1.1e-3, False)])
def test_an_input_level_off_the_sine_fails(slip_ua, matches):
    levels = sine_levels()
    levels[17] += slip_ua
    waves = bench_waves(thd_schedule(harmonic_held({1: 50.0, 2: 0.05}, {1: 0.0, 2: 0.0}), levels=levels))
    if matches:
        assert len(thd.held_sequence(waves, VDD)) == 64
    else:
        with pytest.raises(held.HeldError, match="sample 17 is"):
            thd.held_sequence(waves, VDD)


def test_a_sine_one_period_late_fails():
    waves = bench_waves(thd_schedule(harmonic_held({1: 50.0, 2: 0.05}, {1: 0.0, 2: 0.0}), warm_up=3))
    with pytest.raises(held.HeldError, match="sample 1 is"):
        thd.held_sequence(waves, VDD)


def test_65_periods_are_too_few():
    waves = bench_waves(thd_schedule(harmonic_held({1: 50.0}, {1: 0.0})[:63]))
    with pytest.raises(held.HeldError, match="65 whole clock periods, 66 are needed"):
        thd.held_sequence(waves, VDD)


# ZOUT BENCH

@pytest.mark.parametrize("second_ua, expected", [(-1.98, 0.375), (-2.62, -0.375)])
def test_zout_from_two_held_points(second_ua, expected):
    # 0.12 V over 0.32 uA; a current into iout that falls as the voltage rises gives a negative figure
    volts, amps, value = zout.impedance(bench_waves(zout_schedule(second=(0.42, second_ua))), VDD)
    assert volts == pytest.approx([0.30, 0.42], abs=1e-12)
    assert amps == pytest.approx([-2.30, second_ua], abs=1e-9)
    assert value == pytest.approx(expected, rel=1e-9)


def test_zout_main(tmp_path):
    write_waves(tmp_path, "zout", bench_waves(GOOD["zout"]()))
    assert printed(run_post("zout", tmp_path)) == pytest.approx({"zout_mohm": 0.375}, rel=1e-5)


@pytest.mark.parametrize("step_v, enough", [(0.051, True), (0.049, False)])
def test_an_output_step_under_50_mv_fails(step_v, enough):
    waves = bench_waves(zout_schedule(second=(0.30 + step_v, -1.98)))
    if enough:
        assert zout.impedance(waves, VDD)[2] == pytest.approx(step_v / 0.32, rel=1e-9)
    else:
        with pytest.raises(held.HeldError, match="less than 50 mV"):
            zout.impedance(waves, VDD)


def test_a_last_run_of_five_periods_fails():
    waves = bench_waves(zout_schedule(levels=[-50] * 3 + [50] * 4 + [0] * 5))
    with pytest.raises(held.HeldError, match="has 5 periods, 6 are needed"):
        zout.impedance(waves, VDD)


def test_a_current_that_does_not_move_fails():
    waves = bench_waves(zout_schedule())
    waves["i(vout)"] = np.full_like(waves["time"], 2.3e-6)
    with pytest.raises(held.HeldError, match="does not resolve"):
        zout.impedance(waves, VDD)


@pytest.mark.parametrize("change_na, resolved", [(0.9, False), (1.1, True)])
def test_a_held_change_just_under_one_nanoampere_fails(change_na, resolved):
    waves = bench_waves(zout_schedule(second=(0.42, -2.30 + change_na * 1e-3)))
    if resolved:
        assert zout.impedance(waves, VDD)[2] == pytest.approx(0.12 / (change_na * 1e-3), rel=1e-3)
    else:
        with pytest.raises(held.HeldError, match="does not resolve"):
            zout.impedance(waves, VDD)


def test_the_same_held_current_in_both_windows_gives_no_figure():
    with pytest.raises(held.HeldError):
        zout.impedance(bench_waves(zout_schedule(second=(0.42, -2.30))), VDD)


# FAILING POST SCRIPTS

@pytest.fixture(scope="module")
def good_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("good")
    return {bench: write_waves(folder / bench, bench, bench_waves(schedule())) for bench, schedule in GOOD.items()}


def test_good_files_give_figures(good_files):
    expected = {
        "error": {"error_pct": 1.4, "offset_na": -800.0, "gain_error_pct": 1.2},
        "settle": {"settle_ns": 36.0206, "residual_ppm": 15.0},
        "thd": {"thd_db": 10 * math.log10((0.05 ** 2 + 0.02 ** 2) / 2500)},
        "zout": {"zout_mohm": 0.375},
    }
    for bench, path in good_files.items():
        found = printed(run_post(bench, path.parent))
        assert found == pytest.approx(expected[bench], abs=1e-4), bench


MAIN_FAULTS = ("missing", "empty", "missing column", "not a number", "nan", "time not rising", "truncated line",
               "half the run")


@pytest.mark.parametrize("fault", MAIN_FAULTS)
@pytest.mark.parametrize("bench", sorted(GOOD))
def test_a_spoilt_file_gives_no_figure(tmp_path, good_files, bench, fault):
    path = tmp_path / good_files[bench].name
    path.write_bytes(good_files[bench].read_bytes())
    garble(path, fault)
    failed(run_post(bench, tmp_path), bench)


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
@pytest.mark.parametrize("bench", sorted(GOOD))
def test_main_without_a_setting_fails(good_files, bench, name):
    result = run_post(bench, good_files[bench].parent, drop=[name])
    failed(result, bench)
    assert f"{name} is not set" in result.stderr


@pytest.mark.parametrize("vdd, message", [("", "SIGNOFF_VDD is not set"), ("1.8V", "SIGNOFF_VDD is not a number")])
def test_main_with_a_blank_or_garbled_supply_fails(good_files, vdd, message):
    result = run_post("error", good_files["error"].parent, vdd=vdd)
    failed(result, "error")
    assert message in result.stderr


# THE RECORDED TT RUN

# largest change of each figure that thinning may cause, as record.py checks it
AGREEMENT = {"error_pct": 1e-4, "offset_na": 0.01, "gain_error_pct": 1e-4, "settle_ns": 0.01, "residual_ppm": 0.05,
             "thd_db": 0.001, "zout_mohm": 1e-4}


@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    folder = tmp_path_factory.mktemp("held_tt")
    for packed in RECORDED.glob("*.txt.gz"):
        (folder / packed.name.removesuffix(".gz")).write_bytes(gzip.decompress(packed.read_bytes()))
    with open(RECORDED / "figures.toml", "rb") as file:
        return folder, tomllib.load(file)


def read_recorded(folder, bench):
    columns = {"error": ("v(copy)",), "zout": ("v(iout)",)}.get(bench, ())
    return held.read_waves(folder / f"{bench}.txt", ("v(clk)", "i(vout)", "v(level)", *columns))


def rising_edges(time, clock):
    found = []
    for index in range(len(time) - 1):
        if clock[index] < VDD / 2 <= clock[index + 1]:
            fraction = (VDD / 2 - clock[index]) / (clock[index + 1] - clock[index])
            found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def falling_edges(time, clock):
    return rising_edges(time, VDD - clock)


def window_mean(time, wave, start, stop):
    inside = time[(time > start) & (time < stop)]
    grid = np.union1d(np.linspace(start, stop, 3201), inside)
    return float(np.trapezoid(np.interp(grid, time, wave), grid)) / (stop - start)


class Recording:
    """A recorded waveform measured without the post scripts: period k runs from rise k to rise k + 1."""

    def __init__(self, path):
        table = np.loadtxt(path, skiprows=1)
        names = path.read_text().split("\n", 1)[0].split()
        self.waves = {name: table[:, index] for index, name in enumerate(names)}
        self.time = self.waves["time"]
        self.rises = rising_edges(self.time, self.waves["v(clk)"])
        falls = falling_edges(self.time, self.waves["v(clk)"])
        self.falls = [next(fall for fall in falls if fall > rise) for rise in self.rises[:-1]]

    def held(self, index):
        end = self.rises[index + 1]
        return -window_mean(self.time, self.waves["i(vout)"], end - 16 * NS, end) * 1e6

    def volts(self, index):
        end = self.rises[index + 1]
        return window_mean(self.time, self.waves["v(iout)"], end - 16 * NS, end)

    def level(self, index):
        return float(np.interp((self.rises[index] + self.falls[index]) / 2, self.time, self.waves["v(level)"]))

    def sample_ns(self, index):
        return (self.falls[index] - self.rises[index]) / NS


def test_recorded_main_agrees_with_the_full_run(recorded):
    folder, full = recorded
    for bench in ("error", "settle", "thd", "zout"):
        found = printed(run_post(bench, folder))
        expected = {name: value for name, value in full[bench].items() if not isinstance(value, list)}
        assert sorted(found) == sorted(expected)
        for name, value in expected.items():
            # printed to six digits
            assert found[name] == pytest.approx(value, abs=AGREEMENT[name] + 1e-5 * abs(value)), name


def test_recorded_error_figures_by_a_second_computation(recorded):
    folder, full = recorded
    run = Recording(folder / "error.txt")
    assert len(run.rises) == 25

    # runs of three periods; a measured run is read at its second-last period
    schedule = [level for level in ERROR_RUNS for _ in range(3)]
    assert [run.level(index) for index in range(24)] == pytest.approx(schedule, abs=1e-9)
    measured = [3 * run_index + 1 for run_index in MEASURED_RUNS]
    levels = [ERROR_RUNS[run_index] for run_index in MEASURED_RUNS]
    values = [run.held(index) for index in measured]

    errors = [value - level for level, value in zip(levels, values)]
    slope, intercept = least_squares(levels, values)
    # a held current of the wrong sign would give a slope near -1
    assert slope == pytest.approx(1.0, abs=0.1)
    second = {"error_pct": max(abs(value) for value in errors), "offset_na": intercept * 1e3,
              "gain_error_pct": (slope - 1) * 100}

    script = error.figures(error.levels(read_recorded(folder, "error"), VDD))
    for name, value in second.items():
        assert script[name] == pytest.approx(value, abs=1e-6), name
        assert full["error"][name] == pytest.approx(value, abs=AGREEMENT[name]), name
    assert values == pytest.approx(full["error"]["held_ua"], abs=1e-5)


def test_recorded_settle_figures_by_a_second_computation(recorded):
    folder, full = recorded
    run = Recording(folder / "settle.txt")
    assert len(run.rises) == 51
    band_na = 25.0

    second = {}
    for direction, first in (("up", 2), ("down", 5)):
        steps = [first + 6 * step for step in range(len(LENGTHS_NS))]
        lengths = [run.sample_ns(index) for index in steps]
        assert lengths == pytest.approx(LENGTHS_NS, abs=1e-4)
        errors = [abs(run.held(index) - run.held(index + 2)) * 1e3 for index in steps]
        assert errors == pytest.approx(full["settle"][f"{direction}_na"], abs=0.01)

        # walk back from the full phase while inside the band, then fit an exponential across the edge
        inside = len(errors)
        while inside > 0 and errors[inside - 1] <= band_na:
            inside -= 1
        assert inside < len(errors)
        if inside == 0:
            second[direction] = lengths[0]
        else:
            tau = (lengths[inside] - lengths[inside - 1]) / math.log(errors[inside - 1] / errors[inside])
            second[direction] = lengths[inside - 1] + tau * math.log(errors[inside - 1] / band_na)
        second[f"residual_{direction}"] = errors[-1] / 100e3 * 1e6

    settle_ns = max(second["up"], second["down"])
    residual_ppm = max(second["residual_up"], second["residual_down"])
    times, residuals = settle.figures(settle.errors(read_recorded(folder, "settle"), VDD))
    assert max(times.values()) == pytest.approx(settle_ns, abs=1e-6)
    assert max(residuals.values()) == pytest.approx(residual_ppm, abs=1e-6)
    assert full["settle"]["settle_ns"] == pytest.approx(settle_ns, abs=AGREEMENT["settle_ns"])
    assert full["settle"]["residual_ppm"] == pytest.approx(residual_ppm, abs=AGREEMENT["residual_ppm"])


def dft_power(values, frequency_bin):
    index = np.arange(len(values))
    return abs(np.sum(values * np.exp(-2j * np.pi * frequency_bin * index / len(values)))) ** 2


def test_recorded_thd_by_a_second_computation(recorded):
    folder, full = recorded
    run = Recording(folder / "thd.txt")
    assert len(run.rises) == 67
    assert [run.level(index) for index in range(2, 66)] == pytest.approx(sine_levels(), abs=1e-6)
    values = np.array([run.held(index) for index in range(2, 66)])

    # plain DFT at bins 3 and 3h, none of which folds
    second = 10 * math.log10(sum(dft_power(values, 3 * harmonic) for harmonic in range(2, 11)) / dft_power(values, 3))

    script = thd.thd_db(thd.held_sequence(read_recorded(folder, "thd"), VDD))
    assert script == pytest.approx(second, abs=1e-6)
    assert full["thd"]["thd_db"] == pytest.approx(second, abs=AGREEMENT["thd_db"])


def test_recorded_zout_by_a_second_computation(recorded):
    folder, full = recorded
    run = Recording(folder / "zout.txt")
    assert len(run.rises) == 13
    second = (run.volts(11) - run.volts(8)) / (run.held(11) - run.held(8))
    _, _, script = zout.impedance(read_recorded(folder, "zout"), VDD)
    assert script == pytest.approx(second, rel=1e-6)
    assert full["zout"]["zout_mohm"] == pytest.approx(second, abs=AGREEMENT["zout_mohm"])


def test_recorded_error_measures_the_second_run_at_zero(recorded):
    folder, _ = recorded
    found = error.levels(read_recorded(folder, "error"), VDD)
    # zero is its own opposite, so the second run at 0 uA counts: five levels
    assert [level for level, _ in found] == pytest.approx([0, -50, 50, 25, -25], abs=1e-9)


def test_recorded_error_reads_each_run_at_the_voltage_of_the_run_before(recorded):
    folder, _ = recorded
    run = Recording(folder / "error.txt")
    for run_index in MEASURED_RUNS:
        first, last = 3 * run_index, 3 * run_index + 1
        # the first period of a run holds its output at the copy from the run before
        assert run.volts(last) == pytest.approx(run.volts(first), abs=1e-3), f"run {run_index}"
