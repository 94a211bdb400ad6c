"""Post script of the error bench: the held output at each DC input level against the level.

The periods are split into runs at each copy of the x-node voltage that the bench makes in a hold phase
(v(copy) high), and each run holds one level for three or more clock periods. A run is measured when the
run before it was at the opposite level, so that its output sits at the x-node voltage of a following cell.
Its held output is that of its second-last period, since the last one already holds the copy for the next
run. The error of a level is the held current into iout less the input level. Prints error_pct (the largest
error over the levels, in % of the 100 uA span), offset_na and gain_error_pct (intercept, and slope less
one, of the least-squares line of held output against level).
"""

import sys
from pathlib import Path

import numpy as np

from benches.held import FULL_SCALE_UA, HeldError, average, corner_vdd, held_ua, level_ua, periods, read_waves, setting

PERIODS_PER_LEVEL = 3
SAME_UA = 1e-3             # two periods whose levels differ by less are at the same level


def runs_of(waves, vdd):
    """The clock periods split into runs at each copy of the x-node voltage (v(copy) high in a hold phase),
    each run as (level, periods); every period of a run must be at the run's level."""
    runs, current = [], []
    for period in periods(waves, vdd):
        current.append(period)
        _, fall, end = period
        if average(waves["time"], waves["v(copy)"], fall, end) > 0:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    found = []
    for run in runs:
        level = level_ua(waves, run[0])
        moved = [level_ua(waves, period) for period in run if abs(level_ua(waves, period) - level) > SAME_UA]
        if moved:
            raise HeldError(f"the level moves from {level:+.1f} to {moved[0]:+.1f} uA inside a run")
        found.append((level, run))
    return found


def levels(waves, vdd):
    """(level, held output) in uA of every measured run: a run that follows a run at the opposite level. Its
    held output is that of its second-last period, because the bench copies the x-node voltage for the next
    run in the hold phase of the last one."""
    runs = runs_of(waves, vdd)
    short = [f"{level:+.1f} uA" for level, found in runs if len(found) < PERIODS_PER_LEVEL]
    if short:
        raise HeldError(f"fewer than {PERIODS_PER_LEVEL} clock periods in the runs at {', '.join(short)}")
    measured = [(level, held_ua(waves, found[-2])) for (before, _), (level, found) in zip(runs, runs[1:])
                if abs(before + level) < SAME_UA]
    if len({round(level, 3) for level, _ in measured}) < 2:
        raise HeldError(f"{len(measured)} runs follow a run at the opposite level; two levels at least are needed")
    return measured


def figures(found):
    level = np.array([value[0] for value in found])
    held = np.array([value[1] for value in found])
    slope, intercept = np.polyfit(level, held, 1)
    return {
        "error_pct": float(np.max(np.abs(held - level))) / FULL_SCALE_UA * 100,
        "offset_na": float(intercept) * 1e3,
        "gain_error_pct": float(slope - 1) * 100,
    }


def main():
    folder = Path(setting("SIGNOFF_DIR", "error"))
    vdd = corner_vdd("error")
    try:
        found = levels(read_waves(folder / "error.txt", ("v(clk)", "i(vout)", "v(level)", "v(copy)")), vdd)
    except HeldError as error:
        raise SystemExit(f"error: {error}")
    for level, held in found:
        print(f"* level {level:+.1f} uA, held {held:+.4f} uA")
    for name, value in figures(found).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
