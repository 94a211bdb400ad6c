# Held noise of si_cell

The held output of a period is the current into `iout` averaged over the last 16 ns of its hold phase. Two parts of every device's noise reach it. The sampled part is the gate voltage that MS freezes at the end of the sample phase, times the hold-state transconductance of M1. The hold part is the device's own noise current at the output while the cell holds, averaged by the 16 ns window. The window's middle lies 92 ns after the sampling instant, so the two parts of one device are correlated below about 1.7 MHz and cancel there, because the cell samples a slow noise current and subtracts it again one phase later. Noise from different devices is independent.

We measure the held noise in two independent ways, which agree within 0.1 to 1.3 dB at the six corners:

- `almsi.noise` estimates it from `.noise` and `.ac` in the two static states of the cell.
- The `snr` bench plays seeded noise currents into a transient run of the extracted cell with the 50 uA sine and reads 256 held samples.

## Estimate from the two states

The estimate runs two ngspice decks on the netlist (schematic or extracted), each with the clock held at DC.

- **Sample state** (clock high). `.noise` gives each device's gate-voltage density, and `.ac` gives the complex transfer from a current injected across each group's drain and source to the gate.
- **Hold state** (clock low). The gate is held at its sampled level by a 1e9 H inductor, which is open at every noise frequency, and the output sits at the x-node voltage of the sample state. `.noise` gives each device's output-current density, `.ac` the transfer of the same injected current to the output, and a DC sweep of the held gate gives M1's transconductance.

Devices are grouped by their terminal nets before anything is summed, so the 7 fingers of M1 and the 10 of J are one group each on the extracted netlist, as on the schematic. A group's held variance is

    integral of  gm^2 Sg + So W^2 + 2 sqrt(gm^2 Sg So W^2) cos(phase of Ho W exp(j 2 pi f D) - phase of gm Hg)  df

with Sg its gate density, So its output density, Hg and Ho the two transfers, W = sinc(f 16 ns) and D = 92 ns. For a device that is biased alike in both states this is the exact combination of one noise current. For a switch, whose noise differs between the states, the cross term uses the geometric mean of the two densities. The band is 1 kHz to 10 GHz at 20 points a decade, with a linear stretch of 0.22 MHz steps from 1 MHz to 1 GHz for the turning phase.

The 50 uA sine moves the noise of the cell with its level. On the extracted cell at tt the held noise is 206 nA at +46.2 uA and 618 nA at -46.2 uA. The bench's estimate is therefore the average over four input levels (plus and minus 46.19 and 19.13 uA, the Gauss-Chebyshev nodes, which average a square law over the sine exactly). The sizing tool uses the faster figure at 0 uA (`benches.noise_static:held`, the `noise.held_na` column of the Pareto table).

The kit's BSIM4 noise gives nan for the channel noise of the two NMOS devices of NOR1 in the hold state at ff_cold, where they are fully on at zero drain-source voltage. There the channel is a plain conductance, so the estimate takes 4kT gds from the operating point in place of the nan and names each such device in its table. A nan anywhere else, or at more than 1 mV of drain-source voltage, fails the run. At ff_cold the two devices add about 2e-22 A^2 to a held variance of 1.7e-13 A^2 at 0 uA.

`python3 -m almsi.noise tt ss_cold --sine` prints the table for the schematic.

## Noise sources for transient runs

Devices make no noise in `.tran`, and ngspice-45's `trnoise` ignores the seed. The bench therefore uses the deterministic equivalent of `trnoise`: for every group with 1% or more of the held noise or of the sample-state gate noise at that corner, a current across its drain and source, played by ngspice's XSPICE `filesource` from a table that numpy writes. Each waveform has a white part and a 1/f part (`almsi.noisesrc`) fitted to the group's drain-source current density between 1 kHz and 1 GHz. That density is read from both states and weighted by the transfer, and a fit that misses a point by more than 10% fails. The waveform is made in the frequency domain from a generator seeded by the run seed, the corner, the group's key (model and terminal nets) and the mismatch sample, so adding a source redraws no other. The groups under the cut are lumped into one white and one 1/f current at `x` with their thermal and 1/f gate-noise power. The source step is 0.25 ns, which is also the simulator's largest step.

On the extracted cell 10 to 17 groups and the lumped source are placed, depending on the corner. The bench checks the sources against `.noise` before the transient run, and it fails when either ratio is off by more than 20%. Both the sample-state gate variance and the held variance come out at 1.0002 to 1.0032 of the estimate at the six corners.

## Held static case

`tests/test_snr_static.py` runs the schematic in the sample state with only the sources of the tt estimate, for 2048 points 40 ns apart. The variance of the gate voltage is compared with the `.noise` integral over all devices in the same band, thermal and 1/f parts in separate runs. The 1/f sources start at 100 kHz there, so that the few slow bins of an 82 us record do not set the spread. In the run at commit a93ae8f the thermal part gave 0.982 and the 1/f part 0.995 of the integral, against a limit of 20%. Halving the source step to 0.25 ns moved the thermal variance by 0.097 dB, against a limit of 0.3 dB.

## The snr bench

The bench drives `clk` at 5 MHz and feeds `iin` from a source that conducts only while the input switch is on. After two periods at zero, period k samples 50 sin(2 pi 13 k / 256) uA, and the output sits at the x-node voltage of the last sample phase, as in the THD bench. The held samples are read as in the other benches. `snr_db` is the signal power over the power in every DFT bin except DC, the signal and its harmonics 2 to 10 (folded), scaled to all 256 bins. `noise_na` is that noise as an rms current of one held sample. `snr_sigma_db` is the one-sigma interval that 235 noise bins allow for a white noise of constant power, 0.38 dB. Without sources the same run leaves 0.8 nA in the noise bins at tt.

`signoff sim signoff/si_cell.toml snr --samples 0 -j 3` at commit c7d9e1e, on the extracted cell, run seed 1:

| Corner | snr_db | noise_na | Estimate over the sine | Estimate at 0 uA | Gap |
|---|---|---|---|---|---|
| tt | 37.59 dB | 466.6 nA | 38.10 dB, 439.6 nA | 407.6 nA | -0.51 dB |
| ss_hot | 38.43 dB | 423.6 nA | 38.53 dB, 418.2 nA | 386.5 nA | -0.09 dB |
| ss_cold | 40.15 dB | 347.5 nA | 40.47 dB, 334.4 nA | 303.2 nA | -0.31 dB |
| fs_hot | 37.21 dB | 488.3 nA | 36.90 dB, 504.5 nA | 473.3 nA | +0.31 dB |
| ff_cold | 39.23 dB | 386.2 nA | 37.91 dB, 449.4 nA | 417.6 nA | +1.33 dB |
| sf_cold | 40.54 dB | 331.9 nA | 40.91 dB, 317.7 nA | 286.4 nA | -0.37 dB |

The snr row (56 dB) is missed by 15.5 to 18.8 dB and stays in `signoff/pending`.

We ran the bench's command outside signoff with other run seeds, on work trees between commits c7d9e1e and 257c3b6. The changes between them do not touch the bench's figures, and seed 1 gives the figures of the table above.

| Case | Seeds | snr_db | Mean | Standard deviation | Estimate over the sine |
|---|---|---|---|---|---|
| schematic, tt | 1 to 8 | 37.68, 37.22, 38.31, 37.74, 37.92, 38.24, 38.01, 38.46 dB | 37.95 dB | 0.40 dB | 37.79 dB |
| extracted cell of the run above, ff_cold | 1 to 8 | 39.23, 37.58, 38.04, 37.61, 37.65, 37.72, 37.98, 37.78 dB | 37.97 dB | 0.54 dB | 37.91 dB |

At tt the spread matches the printed interval of 0.38 dB, and the mean lies 0.16 dB above the estimate. At ff_cold seed 1, the seed of the signoff configuration, reads 1.26 dB above the mean of the eight, where the other seven lie within 0.27 dB of it. We have not found why, and the case is listed in `signoff/pending`. The mean of the eight seeds at ff_cold lies 0.06 dB above the estimate. A run of 1024 samples takes about 12 minutes a corner, so it does not fit the CI budget.

## Shares of the held noise

Each device group's share of the held noise power averaged over the sine, with its 1/f part in parentheses, from the same run. The names are those of the schematic, matched by terminal nets. The device `xmbr` is the 10 uA sink of the VSD replica, and `xmr_0` to `xmr_3` are its four series units.

| Device group | tt | ss_hot | ss_cold | fs_hot | ff_cold | sf_cold |
|---|---|---|---|---|---|---|
| xa1pb | 16.9% (2.8%) | 16.2% (2.2%) | 14.3% (2.9%) | 18.5% (2.8%) | 17.8% (4.0%) | 13.4% (2.7%) |
| xa1pa | 16.1% (2.8%) | 15.4% (2.1%) | 13.2% (2.9%) | 18.1% (2.8%) | 17.0% (4.0%) | 12.3% (2.6%) |
| xmbr | 15.8% (0.9%) | 18.0% (0.8%) | 23.6% (1.8%) | 11.0% (0.6%) | 13.7% (1.1%) | 25.6% (1.9%) |
| xa1na | 10.4% (1.1%) | 10.1% (0.8%) | 8.3% (0.9%) | 11.8% (1.2%) | 10.5% (1.4%) | 7.7% (0.8%) |
| xa1nb | 9.8% (1.1%) | 9.5% (0.9%) | 7.8% (1.0%) | 11.3% (1.1%) | 10.0% (1.4%) | 7.2% (0.9%) |
| xa1sa | 8.5% (0.1%) | 8.1% (0.1%) | 7.3% (0.1%) | 9.2% (0.1%) | 8.9% (0.1%) | 6.8% (0.1%) |
| xa1sb | 7.9% (0.1%) | 7.4% (0.1%) | 6.3% (0.1%) | 8.8% (0.1%) | 8.1% (0.1%) | 5.8% (0.1%) |
| xmb2 | 3.0% (0.1%) | 3.0% (0.1%) | 3.2% (0.1%) | 2.3% (0.0%) | 2.9% (0.1%) | 3.5% (0.1%) |
| xmb1 | 2.1% (0.1%) | 2.4% (0.1%) | 3.6% (0.4%) | 1.7% (0.1%) | 2.0% (0.2%) | 4.1% (0.4%) |
| xj | 1.9% (0.1%) | 2.1% (0.1%) | 3.0% (0.2%) | 1.3% (0.1%) | 1.7% (0.1%) | 3.3% (0.2%) |
| xmr_0 | 1.2% (0.0%) | 1.3% (0.0%) | 1.5% (0.0%) | 1.0% (0.0%) | 1.2% (0.0%) | 1.5% (0.0%) |
| xmr_1 | 1.2% (0.0%) | 1.2% (0.0%) | 1.4% (0.0%) | 1.0% (0.0%) | 1.1% (0.0%) | 1.5% (0.0%) |
| xmr_2 | 1.1% (0.0%) | 1.2% (0.0%) | 1.3% (0.0%) | 1.0% (0.0%) | 1.1% (0.0%) | 1.4% (0.0%) |
| xmr_3 | 1.1% (0.0%) | 1.1% (0.0%) | 1.3% (0.0%) | 0.9% (0.0%) | 1.1% (0.0%) | 1.3% (0.0%) |
| xmpb | 0.8% (0.0%) | 0.8% (0.0%) | 1.0% (0.0%) | 0.7% (0.0%) | 0.9% (0.0%) | 1.1% (0.0%) |
| xm1 | 0.6% (0.0%) | 0.7% (0.0%) | 0.9% (0.0%) | 0.5% (0.0%) | 0.6% (0.0%) | 1.1% (0.0%) |
| all others | 1.6% | 1.5% | 2.0% | 0.9% | 1.4% | 2.4% |

A1 (its pair `xa1pa` and `xa1pb`, sources `xa1sa` and `xa1sb` and mirror `xa1na` and `xa1nb`) and the VSD reference (`xmbr`, `xmr_0` to `xmr_3`) make 84.5 to 92.6% of the held noise. M1 and J together make 1.8 to 4.4%. A1's 1/f noise is 6 to 11% of the total, because its corner lies above the frequency below which the phases cancel. Section 1.6 of the almsi architecture gives 408, 300 and 478 nA at tt, ss_cold and fs_hot, measured on the first sizing with decks of their own, and the estimate at 0 uA gives 407.6, 303.2 and 473.3 nA.
