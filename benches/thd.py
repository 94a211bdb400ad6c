"""Post script of the thd bench: harmonic distortion of the held output for a coherent 50 uA sine.

The bench samples 50 sin(2 pi 3 n / 64) uA in periods n = 0 to 63, after WARM_UP periods at zero. The held
outputs of those 64 periods are transformed by a DFT; the fundamental lies in bin 3 and harmonic h in bin
3h, folded into the first Nyquist zone. thd_db is 10 log10 of the power of harmonics 2 to 10 over that of
the fundamental. The script checks that the input levels are that sine before it computes anything.
"""

import math
import sys
from pathlib import Path

import numpy as np

from benches.held import HeldError, corner_vdd, held_ua, level_ua, periods, read_waves, setting

SAMPLES = 64
CYCLES = 3
PEAK_UA = 50.0
WARM_UP = 2
HARMONICS = range(2, 11)
LEVEL_TOLERANCE_UA = 1e-3


def held_sequence(waves, vdd):
    found = periods(waves, vdd)
    if len(found) < WARM_UP + SAMPLES:
        raise HeldError(f"{len(found)} whole clock periods, {WARM_UP + SAMPLES} are needed")
    found = found[WARM_UP:WARM_UP + SAMPLES]
    for index, period in enumerate(found):
        wanted = PEAK_UA * math.sin(2 * math.pi * CYCLES * index / SAMPLES)
        level = level_ua(waves, period)
        if abs(level - wanted) > LEVEL_TOLERANCE_UA:
            raise HeldError(f"sample {index} is {level:+.4f} uA, not {wanted:+.4f} uA of the coherent sine")
    return np.array([held_ua(waves, period) for period in found])


def harmonic_bin(harmonic):
    folded = (CYCLES * harmonic) % SAMPLES
    return min(folded, SAMPLES - folded)


def thd_db(held):
    if len(held) != SAMPLES:
        raise HeldError(f"{len(held)} held samples, not {SAMPLES}")
    spectrum = np.abs(np.fft.rfft(held)) ** 2
    fundamental = spectrum[CYCLES]
    if fundamental <= 0:
        raise HeldError("no fundamental in the held output")
    distortion = sum(spectrum[harmonic_bin(harmonic)] for harmonic in HARMONICS)
    if distortion <= 0:
        raise HeldError("no power in the harmonics, which a simulation never gives")
    return 10 * math.log10(distortion / fundamental)


def main():
    folder = Path(setting("SIGNOFF_DIR", "thd"))
    vdd = corner_vdd("thd")
    try:
        held = held_sequence(read_waves(folder / "thd.txt", ("v(clk)", "i(vout)", "v(level)")), vdd)
        value = thd_db(held)
    except HeldError as error:
        raise SystemExit(f"thd: {error}")
    print(f"* fundamental {2 * abs(np.fft.rfft(held)[CYCLES]) / SAMPLES:.4f} uA peak")
    print(f"thd_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
