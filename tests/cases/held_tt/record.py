import argparse
import gzip
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parents[2]
sys.path.insert(0, str(ROOT))

from almsi.kits import load_corners  # noqa: E402
from benches import error, held, settle, thd, zout  # noqa: E402

COMMAND = "python3 tests/cases/held_tt/record.py"
CONFIG = "signoff/si_cell.toml"
LIMITS = ROOT / "signoff" / "si_cell.limits.toml"
BENCHES = ("error", "settle", "thd", "zout")
INPUTS = ("benches", "cells/si_cell.spice", "signoff/si_cell.toml", "signoff/si_cell.limits.toml")
TIMEOUT_S = 1800

# Largest distance of a dropped row from the chord through its kept neighbours, per column.
TOLERANCE = {
    "v(clk)": 0.1e-3,
    "i(vout)": 1e-12,
    "v(level)": 1e-6,
    "v(copy)": 1e-6,
    "v(iout)": 10e-6,
    "v(xprevious)": 10e-6,
}

# i(vout) is held to its tolerance only where a post script averages it: the last 16 ns of each hold phase,
# widened by MARGIN_S so that the rows around each end stay. Elsewhere its spikes would keep most rows.
WINDOWED = "i(vout)"
MARGIN_S = 0.5e-9

# Largest change of a figure that thinning may cause.
AGREEMENT = {
    "error_pct": 1e-4,
    "offset_na": 0.01,
    "gain_error_pct": 1e-4,
    "settle_ns": 0.01,
    "residual_ppm": 0.05,
    "thd_db": 0.001,
    "zout_mohm": 1e-4,
}


# THINNING

def chord_holds(table, tolerance, start, stop):
    time, values = table[:, 0], table[:, 1:]
    between = slice(start + 1, stop)
    weight = (time[between] - time[start]) / (time[stop] - time[start])
    line = values[start] + weight[:, None] * (values[stop] - values[start])
    return bool(np.all(np.abs(line - values[between]) <= tolerance[between]))


def thin(table, tolerance):
    """Rows to keep so that linear interpolation between them gives every dropped row within the tolerance."""
    last = len(table) - 1
    kept = [0]
    start = 0
    while start < last:
        # Double the reach while the chord holds, then bisect back to the last reach that holds.
        good, bad = start + 1, None
        while good < last:
            probe = min(start + 2 * (good - start), last)
            if not chord_holds(table, tolerance, start, probe):
                bad = probe
                break
            good = probe
        while bad is not None and bad - good > 1:
            middle = (good + bad) // 2
            if chord_holds(table, tolerance, start, middle):
                good = middle
            else:
                bad = middle
        kept.append(good)
        start = good
    return kept


def tolerances(table, names, vdd):
    """Tolerance of every value in the table, rows by columns; infinite for i(vout) outside the windows."""
    tolerance = np.tile([TOLERANCE[name] for name in names[1:]], (len(table), 1))
    time = table[:, 0]
    waves = {name: table[:, index] for index, name in enumerate(names)}
    inside = np.zeros(len(table), dtype=bool)
    for _, _, end in held.periods(waves, vdd):
        inside |= (time >= end - held.WINDOW_S - MARGIN_S) & (time <= end + MARGIN_S)
    tolerance[~inside, names.index(WINDOWED) - 1] = np.inf
    return tolerance


# FIGURES OF ONE FILE

def measure(bench, path, vdd):
    """Figures and the values behind them, as the post script computes them."""
    if bench == "error":
        found = error.levels(held.read_waves(path, ("v(clk)", "i(vout)", "v(level)", "v(copy)")), vdd)
        details = {"levels_ua": [level for level, _ in found], "held_ua": [value for _, value in found]}
        return error.figures(found), details
    if bench == "settle":
        found = settle.errors(held.read_waves(path, ("v(clk)", "i(vout)", "v(level)")), vdd)
        times, residuals = settle.figures(found)
        details = {}
        for direction in settle.DIRECTIONS:
            pairs = sorted(found[direction])
            details[f"{direction}_ns"] = [length for length, _ in pairs]
            details[f"{direction}_na"] = [value for _, value in pairs]
        return {"settle_ns": max(times.values()), "residual_ppm": max(residuals.values())}, details
    if bench == "thd":
        sequence = thd.held_sequence(held.read_waves(path, ("v(clk)", "i(vout)", "v(level)")), vdd)
        return {"thd_db": thd.thd_db(sequence)}, {"held_ua": list(sequence)}
    volts, amps, value = zout.impedance(held.read_waves(path, ("v(clk)", "i(vout)", "v(level)", "v(iout)")), vdd)
    return {"zout_mohm": value}, {"volts_v": volts, "held_ua": amps}


# PROVENANCE

def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, check=True, capture_output=True, text=True).stdout


def provenance():
    commit = git("rev-parse", "--short", "HEAD").strip()
    # each porcelain line is two status letters, a space and the path
    changed = [line[3:] for line in git("status", "--porcelain", "--", *INPUTS).splitlines() if line.strip()]
    if changed:
        return f"commit {commit} with uncommitted changes to {', '.join(changed)}"
    return f"commit {commit}"


# WRITTEN FILES

def number(value):
    return repr(round(float(value), 9))


def figures_text(full):
    lines = [f"# Generated by {COMMAND}: figures of the full-resolution runs at tt, with the values behind them"]
    for bench, (figures, details) in full.items():
        lines += ["", f"[{bench}]"]
        lines += [f"{name} = {number(value)}" for name, value in figures.items()]
        lines += [f"{name} = [{', '.join(number(value) for value in values)}]" for name, values in details.items()]
    return "\n".join(lines) + "\n"


def readme_text(command, counts, changes):
    files = "\n".join(f"| `{bench}.txt.gz` | {rows} | {kept} | {size / 1000:.0f} kB | {packed / 1000:.0f} kB |"
                      for bench, (rows, kept, size, packed) in counts.items())
    moved = "\n".join(f"| `{name}` | {AGREEMENT[name]:g} | {change:.2g} |" for name, change in changes.items())
    columns = ", ".join(f"`{name}` {value:g}" for name, value in TOLERANCE.items())
    return f"""# Held-output waveforms at tt

Every file in this folder except `record.py` is generated by `{command}`, run from the repository root at {provenance()}. Rerun the command instead of editing them.

The script runs `signoff sim {CONFIG} {' '.join(BENCHES)} --corner tt --schematic --samples 0 -j 2` (or reads the run folders of such a run given with `--runs`), measures each waveform with its bench's post script, thins the waveforms and measures them again. The tests in `tests/test_held.py` unpack the files into a temporary folder, run the post scripts there and measure the waveforms with code of their own.

## Files

| File | Rows written by ngspice | Rows kept | Unpacked | Packed |
|---|---|---|---|---|
{files}

The thinned waveforms are kept gzipped, a fifth to a seventh of their text. `figures.toml` holds the figures of the full-resolution waveforms, with the held currents and settling errors behind them.

## Thinning

A row is dropped only when linear interpolation between the kept rows on either side gives every column within its tolerance ({columns}; volts, amperes, and microamperes for `v(level)`). Kept rows are copied as written, header line included.

`i(vout)` is held to its tolerance only from 0.5 ns before to 0.5 ns after each 16 ns averaging window, and not at all elsewhere, so the kept file does not show the current outside the windows.

The script stops if a figure moves by more than its limit below.

| Figure | Limit | Change found |
|---|---|---|
{moved}
"""


# RUN AND RECORD

def simulate(out):
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", "tt", "--schematic", "--samples", "0", "-j", "2",
               "--out", str(out)]
    # signoff sim exits non-zero when a specification row is missed, which says nothing about the waveforms
    done = subprocess.run(command, cwd=ROOT, timeout=TIMEOUT_S)
    runs = Path(out) / "spec"
    missing = [bench for bench in BENCHES if not (runs / bench / "tt" / f"{bench}.txt").is_file()]
    if missing:
        raise SystemExit(f"record: signoff sim exited with {done.returncode} and wrote no waveform for "
                         f"{', '.join(missing)}")
    return runs


def record(runs, vdd, work):
    full, counts, changes = {}, {}, {}
    for bench in BENCHES:
        source = runs / bench / "tt" / f"{bench}.txt"
        full[bench] = measure(bench, source, vdd)
        lines = source.read_text().splitlines()
        names = lines[0].split()
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
        kept = thin(table, tolerances(table, names, vdd))
        text = "\n".join([lines[0], *(lines[1 + index] for index in kept)]) + "\n"
        # mtime=0 keeps the packed file the same from one run to the next
        packed = FOLDER / f"{bench}.txt.gz"
        packed.write_bytes(gzip.compress(text.encode(), mtime=0))
        counts[bench] = (len(table), len(kept), len(text), packed.stat().st_size)

        unpacked = Path(work) / f"{bench}.txt"
        unpacked.write_text(text)
        thinned, _ = measure(bench, unpacked, vdd)
        for name, value in full[bench][0].items():
            changes[name] = abs(thinned[name] - value)
            if changes[name] > AGREEMENT[name]:
                raise SystemExit(f"record: {name} moves by {changes[name]:.3g} after thinning, "
                                 f"more than {AGREEMENT[name]:g}")
    return full, counts, changes


def main():
    parser = argparse.ArgumentParser(description="Record thinned held-output waveforms of si_cell at tt.")
    parser.add_argument("--runs", type=Path,
                        help="a signoff sim folder holding BENCH/tt/BENCH.txt, instead of a new run")
    arguments = parser.parse_args()
    vdd = next(corner for corner in load_corners(LIMITS) if corner.name == "tt").vdd

    with tempfile.TemporaryDirectory() as work:
        if arguments.runs:
            command = f"{COMMAND} --runs {arguments.runs}"
            full, counts, changes = record(arguments.runs, vdd, work)
        else:
            command = COMMAND
            full, counts, changes = record(simulate(Path(work) / "runs"), vdd, work)

    (FOLDER / "figures.toml").write_text(figures_text(full))
    (FOLDER / "README.md").write_text(readme_text(command, counts, changes))
    for bench, (rows, kept, size, packed) in counts.items():
        print(f"{bench}: {kept} of {rows} rows kept, {size} bytes, {packed} packed")
    print(", ".join(f"{name} moved {change:.3g}" for name, change in changes.items()))


if __name__ == "__main__":
    main()
