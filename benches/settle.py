"""Post script of the settle bench: settling after full-scale steps both ways, read from the held output.

After each full-scale step the bench cuts the sample phase to one of several lengths. The settling error of
a cut phase is the held output of its period against the held output of the last period of the run at the
same level that it starts, where the cell has had full sample phases since. For each direction:
- settle_ns is the sample-phase length, from the rising to the falling clock edge, at which the error
  enters the band of 250 ppm of the 100 uA span (25 nA) for good: between the longest length still outside
  and the next one inside, the error is taken to fall exponentially. If the shortest length is inside, that
  length is printed, an upper bound. If the longest length (past the 99.8 ns of the 5 MHz clock) is still
  outside, that length is printed as a lower bound, which is past the settle row's limit.
- residual_ppm is the error after the 99.8 ns sample phase of the 5 MHz clock, in ppm of the span.
Both print the worse of the two directions.
"""

import math
import sys
from pathlib import Path

from benches.held import FULL_SCALE_UA, HeldError, corner_vdd, held_ua, level_ua, periods, read_waves, setting

BAND = 250e-6                 # of full scale
BAND_NA = BAND * FULL_SCALE_UA * 1e3
STEP_UA = 90.0                # a change of level at least this large is a full-scale step
SAME_UA = 1e-3
RUN = 3                       # periods at one level from a step on, at least
FULL_NS = 99.0                # a sample phase from here to 1 ns longer is the 5 MHz one
DIRECTIONS = ("up", "down")


def errors(waves, vdd):
    """{direction: [(sample-phase length in ns, error in nA)]} over the cut phases after full-scale steps."""
    runs = []
    for period in periods(waves, vdd):
        level = level_ua(waves, period)
        if runs and abs(runs[-1][0] - level) < SAME_UA:
            runs[-1][1].append(period)
        else:
            runs.append((level, [period]))
    found = {direction: [] for direction in DIRECTIONS}
    for (before, _), (level, run) in zip(runs, runs[1:]):
        if abs(level - before) < STEP_UA:
            raise HeldError(f"a step from {before:+.1f} to {level:+.1f} uA is not full scale")
        if len(run) < RUN:
            raise HeldError(f"the run at {level:+.1f} uA from {run[0][0] * 1e9:.1f} ns has {len(run)} periods, "
                            f"fewer than {RUN}")
        short = [period for period in run[1:] if period[1] - period[0] < FULL_NS * 1e-9]
        if short:
            raise HeldError(f"the sample phase from {short[0][0] * 1e9:.1f} ns is cut but follows no step")
        start, fall, _ = run[0]
        error = abs(held_ua(waves, run[0]) - held_ua(waves, run[-1])) * 1e3
        found["up" if level > before else "down"].append(((fall - start) * 1e9, error))
    for direction in DIRECTIONS:
        lengths = [length for length, _ in found[direction]]
        if not any(FULL_NS <= length < FULL_NS + 1 for length in lengths):
            raise HeldError(f"no step {direction} with a full sample phase")
        if len(set(round(length, 3) for length in lengths)) != len(lengths):
            raise HeldError(f"two steps {direction} with the same sample phase")
    return found


def settle_time(pairs, band_na):
    """Sample-phase length in ns at which the error enters the band for good, and whether that is only a
    lower bound (the error is still outside the band after the longest phase)."""
    pairs = sorted(pairs)
    outside = [index for index, (_, error) in enumerate(pairs) if error > band_na]
    if not outside:
        return pairs[0][0], False
    last = outside[-1]
    if last == len(pairs) - 1:
        return pairs[-1][0], True
    (t0, e0), (t1, e1) = pairs[last], pairs[last + 1]
    if e1 <= 0:
        return t1, False
    return t0 + (t1 - t0) * math.log(e0 / band_na) / math.log(e0 / e1), False


def figures(found):
    settle = {direction: settle_time(found[direction], BAND_NA)[0] for direction in DIRECTIONS}
    residual = {direction: max(error for length, error in found[direction] if FULL_NS <= length < FULL_NS + 1)
                / (FULL_SCALE_UA * 1e3) * 1e6 for direction in DIRECTIONS}
    return settle, residual


def main():
    folder = Path(setting("SIGNOFF_DIR", "settle"))
    vdd = corner_vdd("settle")
    try:
        found = errors(read_waves(folder / "settle.txt", ("v(clk)", "i(vout)", "v(level)")), vdd)
        settle, residual = figures(found)
    except HeldError as error:
        raise SystemExit(f"settle: {error}")
    for direction in DIRECTIONS:
        steps = ", ".join(f"{length:.1f} ns {error:.2f} nA" for length, error in sorted(found[direction]))
        time, bound = settle_time(found[direction], BAND_NA)
        state = f"not settled after the longest phase, so at least {time:.4g} ns" if bound else f"settled at {time:.4g} ns"
        print(f"* step {direction}: {steps}; {state}")
    print(f"settle_ns = {max(settle.values()):.6g}")
    print(f"residual_ppm = {max(residual.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
