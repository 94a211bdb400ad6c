import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from almsi import noise, noisesrc
from almsi.ngspice import SimulationError, run_deck
from benches import held

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "si_cell.spice"
SAMPLES = 256
WARMUP_PERIODS = 2
CYCLES = 13                      # of the sine in the held record, prime to SAMPLES
HARMONICS = 10                   # highest harmonic left out of the noise
STEP_S = 0.25e-9                 # of the noise waveforms, also the simulator's largest step
LEAST_SHARE = 0.01               # a group below this share of both totals is lumped at x
FIT_BAND_HZ = (1e3, 1e9)
COMPLETENESS = 0.20              # sources against the .noise totals
READ_RANGE = 1e-6                # of a group's largest transfer power; the density is fitted only above it
START_S = 20e-9                  # first rise of the clock
TOOL = "benches.snr"


# SOURCES

def chosen(result):
    """Indices of the groups that get a source: 1% or more of the held noise or of the sample-state gate noise."""
    held_total = result.held_variance()
    gate_total = noise.integrate(result.frequency, result.sample_total)
    picked = []
    for index, entry in enumerate(result.parts):
        held_power = entry["thermal"]["held"] + entry["flicker"]["held"]
        gate_power = noise.integrate(result.frequency, result.gate_psd["thermal"][index] + result.gate_psd["flicker"][index])
        if held_power >= LEAST_SHARE * held_total or gate_power >= LEAST_SHARE * gate_total:
            picked.append(index)
    return picked


def fitted(frequency, thermal, flicker, name):
    try:
        return noisesrc.fit(frequency, thermal, flicker, *FIT_BAND_HZ)
    except noisesrc.SourceError as error:
        raise SimulationError(f"no noise source for {name}: {error}") from None


def readable(result, index):
    """Points at which a group reaches the gate or the output within READ_RANGE of its largest transfer.

    Behind a filter the transfer falls by 70 dB and more, and there the density is the ratio of two
    vanishing figures (35% off for the filtered VSD reference at 224 MHz), while the source adds nothing.
    """
    reach = result.reach(index)
    return reach >= READ_RANGE * reach.max()


def sources(result):
    """(name, seed group, terminals, fit, sample gain, hold gain) of every source, the lumped one last."""
    picked = chosen(result)
    found = []
    for index in picked:
        group = result.groups[index]
        read = readable(result, index)
        fit = fitted(result.frequency[read], result.current_psd(index, "thermal")[read],
                     result.current_psd(index, "flicker")[read], group.name)
        found.append((group.name, group.key, group.terminals, fit, result.sample_gains[index], result.hold_gains[index]))
    rest = [index for index in range(len(result.groups)) if index not in picked and not noise.shorted(result.groups[index])]
    if rest:
        found.append(("the rest at x", "lumped at x", (result.x, "0"), lumped(result, rest),
                      result.sample_gains[-1], result.hold_gains[-1]))
    return found


def lumped(result, rest):
    """A white and a 1/f current at x with the thermal and the 1/f gate-noise power of the groups it stands for.

    The lumped groups reach the gate through transfers of different shapes, so their sum seen from x is no
    white or 1/f spectrum, and it is matched by its two powers and not point by point.
    """
    frequency, reach = result.frequency, np.abs(result.sample_gains[-1]) ** 2
    thermal = noise.integrate(frequency, result.gate_psd["thermal"][rest].sum(axis=0))
    flicker = noise.integrate(frequency, result.gate_psd["flicker"][rest].sum(axis=0))
    return noisesrc.Fit(thermal / noise.integrate(frequency, reach), flicker / noise.integrate(frequency, reach / frequency), 1.0)


def completeness(result, found):
    """Sources against .noise: the sample-state gate variance and the held variance, each as a ratio."""
    gate, held_power = 0.0, 0.0
    grid = noise.frequency_grid()
    for _, _, _, fit, sample_gain, hold_gain in found:
        density = noisesrc.psd(fit, result.frequency)
        gate += noise.integrate(result.frequency, density * np.abs(sample_gain) ** 2)
        parts = noise.held_parts(result.frequency, density * np.abs(sample_gain) ** 2, density * np.abs(hold_gain) ** 2,
                                 sample_gain, hold_gain, result.gate_gain, grid)
        held_power += parts["held"]
    return gate / noise.integrate(result.frequency, result.sample_total), held_power / result.held_variance()


# TRANSIENT

def check_complete(gate_ratio, held_ratio):
    for ratio, what in ((gate_ratio, "sample-state gate variance"), (held_ratio, "held variance")):
        if not abs(ratio - 1) <= COMPLETENESS:
            raise SimulationError(f"the sources give {ratio:.3f} of the .noise {what}, outside {COMPLETENESS:.0%}")


def stop_s(samples=SAMPLES):
    return START_S + (WARMUP_PERIODS + samples) * noise.PERIOD_S + 1e-9


def deck(header, netlist, table, found, x, samples=SAMPLES):
    pairs = " ".join(f"{a} {b}" for _, _, (a, b), _, _, _ in found)
    zeros, ones = " ".join("0" for _ in found), " ".join("1" for _ in found)
    start_ns, period_ns = START_S * 1e9, noise.PERIOD_S * 1e9
    return f"""* si_cell signal-to-noise ratio, a {noise.SIGNAL_PEAK_A * 1e6:g} uA sine with seeded device noise
{header.rstrip()}
.include {Path(netlist).resolve()}
xdut vdd vss clk ibias iin iout si_cell
vsupply vdd 0 {{vdd}}
vground vss 0 0
vclk clk 0 pulse(0 {{vdd}} {start_ns:g}n 0.2n 0.2n {period_ns / 2 - 0.2:g}n {period_ns:g}n)
ibias vdd ibias {noise.IBIAS_UA}u

* Period k (from 0) samples 50 sin(2 pi {CYCLES} (k - {WARMUP_PERIODS}) / {samples}) uA; the level changes in the
* middle of each hold phase, while the input source is off.
blevel level 0 v = time < {start_ns + WARMUP_PERIODS * period_ns - 50:g}n ? 0 : {noise.SIGNAL_PEAK_A * 1e6:g} * sin(2 * 3.141592653589793 * {CYCLES} / {samples} * (floor((time + 30n) / {period_ns:g}n) - {WARMUP_PERIODS}))
bphi phi 0 v = v(xdut.phi1)
bin 0 iin i = v(level) * 1e-6 * min(max((v(phi) - 0.45 * {{vdd}}) / (0.1 * {{vdd}}), 0), 1)

* output at the x-node voltage of the last sample phase
bx xcopy 0 v = v({x})
strack xcopy xheld phi 0 track
cheld xheld 0 1p
.model track sw(vt={{0.5 * vdd}} vh=0 ron=100 roff=1e12)
bout ioutsrc 0 v = v(xheld)
vout iout ioutsrc 0

* device noise, one current per group, played from the table
anoise %id([{pairs}]) noisetable
.model noisetable filesource (file="{Path(table).resolve()}" amploffset=[{zeros}] amplscale=[{ones}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

.options method=gear
.tran {STEP_S * 1e9:g}n {stop_s(samples) * 1e9:.6g}n 0 {STEP_S * 1e9:g}n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata snr.txt v(clk) i(vout) v(level)
.endc
.end
"""


def static_deck(header, netlist, table, found, gate, stop, step):
    """The sample state held still, with only the noise sources, for the held static case."""
    pairs = " ".join(f"{a} {b}" for _, _, (a, b), _, _, _ in found)
    zeros, ones = " ".join("0" for _ in found), " ".join("1" for _ in found)
    return f"""* si_cell held static case, sample state with seeded device noise
{header.rstrip()}
.include {Path(netlist).resolve()}
xdut vdd vss clk ibias iin iout si_cell
vsupply vdd 0 {{vdd}}
vground vss 0 0
vclk clk 0 {{vdd}}
ibias vdd ibias {noise.IBIAS_UA}u
iin 0 iin dc 0
vout iout 0 {noise.IOUT_V}
anoise %id([{pairs}]) noisetable
.model noisetable filesource (file="{Path(table).resolve()}" amploffset=[{zeros}] amplscale=[{ones}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.options method=gear
.tran {step * 1e9:g}n {stop * 1e9:.6g}n 0 {step * 1e9:g}n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
linearize v({gate})
wrdata static.txt v({gate})
.endc
.end
"""


# FIGURES

def noise_bins(count=SAMPLES, cycles=CYCLES, harmonics=HARMONICS):
    """DFT bins that hold neither DC, the signal nor its harmonics (folded), both halves of the spectrum."""
    if math.gcd(cycles, count) != 1:
        raise SimulationError(f"{cycles} cycles in {count} samples do not visit every bin")
    left_out = {0}
    for order in range(1, harmonics + 1):
        left_out |= {order * cycles % count, -order * cycles % count}
    bins = [index for index in range(count) if index not in left_out]
    if len(bins) < 16:
        raise SimulationError(f"{count} samples leave {len(bins)} noise bins, too few")
    return bins


def figures(values, count=SAMPLES, cycles=CYCLES):
    """snr_db, the noise in nA rms of one held sample, and the one-sigma interval of snr_db in dB."""
    values = np.asarray(values, dtype=float)
    if values.shape != (count,):
        raise SimulationError(f"{len(values)} held samples, not {count}")
    power = np.abs(np.fft.fft(values) / count) ** 2
    bins = noise_bins(count, cycles)
    noise_power = power[bins].sum() * count / len(bins)
    signal_power = 2 * power[cycles]
    if noise_power <= 0:
        raise SimulationError("the held samples carry no noise")
    snr = 10 * math.log10(signal_power / noise_power)
    interval = 10 * math.log10(1 + math.sqrt(2 / len(bins)))
    return snr, math.sqrt(noise_power) * 1e3, interval


def held_samples(path, vdd, samples=SAMPLES):
    try:
        waves = held.read_waves(path, ("v(clk)", "i(vout)", "v(level)"))
        periods = held.periods(waves, vdd)
        if len(periods) < WARMUP_PERIODS + samples:
            raise held.HeldError(f"{path}: {len(periods)} whole periods, not {WARMUP_PERIODS + samples}")
        return [held.held_ua(waves, period) for period in periods[WARMUP_PERIODS:WARMUP_PERIODS + samples]]
    except held.HeldError as error:
        raise SimulationError(str(error)) from None


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {TOOL}")
    parser.add_argument("--seed", type=int, default=1, help="run seed of the noise waveforms")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="held samples of the sine")
    args = parser.parse_args(argv)

    folder = Path(held.setting("SIGNOFF_DIR", TOOL))
    corner = held.setting("SIGNOFF_CORNER", TOOL)
    vdd = held.corner_vdd(TOOL)
    header = Path(held.setting("SIGNOFF_HEADER", TOOL)).read_text()
    netlist = Path(held.setting("SIGNOFF_NETLIST", TOOL))
    sample_text = os.environ.get("SIGNOFF_SEED", "").strip()
    sample = int(sample_text) if sample_text else 0

    try:
        names = noise.names_of(SCHEMATIC.read_text())
        result = noise.estimate(header, netlist, folder / "estimate", corner, names=names)
        average = noise.sine_average(header, netlist, folder / "estimate", corner, names=names)
        print(noise.table(average))
        found = sources(result)
        gate_ratio, held_ratio = completeness(result, found)
        print(f"{len(found)} noise sources; sources against .noise: gate variance {gate_ratio:.4f}, held variance {held_ratio:.4f}")
        check_complete(gate_ratio, held_ratio)
        noise_bins(args.samples)

        count = math.ceil(stop_s(args.samples) / STEP_S) + 2
        columns = {name: noisesrc.waveform(fit, noisesrc.seed_key(args.seed, corner, key, sample), STEP_S, count, 0.0)
                   for name, key, _, fit, _, _ in found}
        table = folder / "noise_table.txt"
        noisesrc.write_table(table, STEP_S, columns)
        run_deck(deck(header, netlist, table, found, result.x, args.samples), folder, "transient", noise.TIMEOUT_S * 3,
                 kit=noise.KIT)
        snr, noise_na, interval = figures(held_samples(folder / "transient" / "snr.txt", vdd, args.samples), args.samples)
    except (SimulationError, noisesrc.SourceError) as error:
        print(f"{TOOL}: {error}", file=sys.stderr)
        return 1

    print(f"snr_db = {snr:.3f}")
    print(f"noise_na = {noise_na:.2f}")
    print(f"snr_sigma_db = {interval:.3f}")
    print(f"estimate_snr_db = {average.snr_db():.3f}")
    print(f"estimate_na = {average.held_na():.2f}")
    print(f"estimate_zero_na = {result.held_na():.2f}")
    print(f"completeness_gate = {gate_ratio:.4f}")
    print(f"completeness_held = {held_ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
