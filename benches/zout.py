"""Post script of the zout bench: output impedance of the held output.

The last run of periods at one level must hold six or more periods: the output sits at one voltage in the
first three and at another in the last three. zout_mohm is the change of the output voltage over the change
of the held current into iout between the third and the sixth period of that run, each averaged over the
last 16 ns of its hold phase; a current that rises with the voltage gives a positive figure.
"""

import sys
from pathlib import Path

from benches.held import WINDOW_S, HeldError, average, corner_vdd, held_ua, level_ua, periods, read_waves, setting

SAME_UA = 1e-3
RUN = 6
LEAST_STEP_V = 0.05
LEAST_CHANGE_UA = 1e-3      # under this the held current is not resolved


def impedance(waves, vdd):
    """(output voltages in V, held currents in uA, zout in Mohm) of the last run."""
    found = periods(waves, vdd)
    run = []
    for period in reversed(found):
        if run and abs(level_ua(waves, period) - level_ua(waves, run[0])) > SAME_UA:
            break
        run.insert(0, period)
    if len(run) < RUN:
        raise HeldError(f"the last run at one level has {len(run)} periods, {RUN} are needed")
    first, second = run[2], run[5]
    volts = [average(waves["time"], waves["v(iout)"], period[2] - WINDOW_S, period[2]) for period in (first, second)]
    amps = [held_ua(waves, period) for period in (first, second)]
    if abs(volts[1] - volts[0]) < LEAST_STEP_V:
        raise HeldError(f"the output moves {abs(volts[1] - volts[0]) * 1e3:.1f} mV, less than "
                        f"{LEAST_STEP_V * 1e3:.0f} mV")
    if abs(amps[1] - amps[0]) < LEAST_CHANGE_UA:
        raise HeldError(f"the held current moves {abs(amps[1] - amps[0]) * 1e3:.3f} nA, less than "
                        f"{LEAST_CHANGE_UA * 1e3:.0f} nA, which the held average does not resolve")
    return volts, amps, (volts[1] - volts[0]) / (amps[1] - amps[0])


def main():
    folder = Path(setting("SIGNOFF_DIR", "zout"))
    vdd = corner_vdd("zout")
    try:
        volts, amps, value = impedance(read_waves(folder / "zout.txt", ("v(clk)", "i(vout)", "v(level)", "v(iout)")), vdd)
    except HeldError as error:
        raise SystemExit(f"zout: {error}")
    print(f"* output at {volts[0]:.4f} V holds {amps[0]:+.5f} uA, at {volts[1]:.4f} V {amps[1]:+.5f} uA")
    print(f"zout_mohm = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
