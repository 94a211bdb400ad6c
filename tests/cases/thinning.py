"""Thinning of a recorded waveform, shared by the record scripts of tests/cases."""
import numpy as np


def chord_holds(table, tolerance, start, stop):
    time, values = table[:, 0], table[:, 1:]
    between = slice(start + 1, stop)
    weight = (time[between] - time[start]) / (time[stop] - time[start])
    line = values[start] + weight[:, None] * (values[stop] - values[start])
    return bool(np.all(np.abs(line - values[between]) <= tolerance[between]))


def thin(table, tolerance):
    """Rows to keep so that linear interpolation between them gives every dropped row within the tolerance.

    `tolerance` holds one value for every value of the table after the time column (rows by columns).
    """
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
