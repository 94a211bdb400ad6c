# Noise study of si_cell

The snr row asks for 56 dB with a 50 uA-peak sine, so the held noise may be at most 35.36 uA / 631 = 56.0 nA rms. This page sets that against the floor that kT puts under any cell of this kind, and against what each device of the present sizing takes.

## The kT floor

A device whose white noise current enters `x` with a density of 4kT gn (gn its noise conductance) reaches the held output in two parts that do not correlate at these frequencies:

- sampled: the loop of the sample state has a noise bandwidth of 1/(4 tau), so the sampled current has a variance of 4kT gn / (4 tau) = kT gn / tau;
- held: the 16 ns boxcar (T) has a noise bandwidth of 1/(2T), so the hold phase adds 2kT gn / T.

At 85 C, tau = 8 ns and T = 16 ns this is kT gn (1.25e8 + 1.25e8) / s = 1.236e-12 A^2 per siemens, or 35.2 nA rms per square root of mA/V. The 56 nA that the row allows is therefore a total noise conductance of 2.53 mA/V at `x`, sample and hold together. A device that does not sit at `x` counts with the conductance at `x` that gives its held noise, which we call its equivalent conductance.

## What each device takes

`python3 -m benches.noise_static --floor fs_hot ss_hot` at commit ba3d0ea (schematic, 0 uA input) gives each group's own white noise conductance, read at 100 kHz from its drain-source current density, its equivalent conductance at `x` from the held-noise estimate, the floor formula with the corner's own tau, and the thermal held noise of the estimate.

| Device group | Own gn, fs_hot | Equivalent at x, fs_hot | Own gn, ss_hot | Equivalent at x, ss_hot |
|---|---|---|---|---|
| xa1pb | 0.151 mA/V | 28.3 mA/V | 0.149 mA/V | 14.4 mA/V |
| xa1pa | 0.151 mA/V | 27.5 mA/V | 0.151 mA/V | 13.6 mA/V |
| xa1na | 0.094 mA/V | 19.0 mA/V | 0.090 mA/V | 9.5 mA/V |
| xmbr | 0.321 mA/V | 18.7 mA/V | 0.319 mA/V | 17.5 mA/V |
| xa1nb | 0.094 mA/V | 18.1 mA/V | 0.092 mA/V | 8.8 mA/V |
| xa1sa | 0.086 mA/V | 16.4 mA/V | 0.083 mA/V | 8.3 mA/V |
| xa1sb | 0.086 mA/V | 15.7 mA/V | 0.083 mA/V | 7.5 mA/V |
| xmb2 | 0.312 mA/V | 3.8 mA/V | 0.307 mA/V | 2.9 mA/V |
| xj | 2.768 mA/V | 2.6 mA/V | 2.764 mA/V | 2.5 mA/V |
| xmr_0 to xmr_3 | 0.46 to 0.49 mA/V | 1.7 to 1.8 mA/V each | 0.34 to 0.38 mA/V | 1.2 to 1.3 mA/V each |
| xm1 | 1.189 mA/V | 1.1 mA/V | 0.985 mA/V | 0.9 mA/V |
| all groups | | 162.0 mA/V | | 94.2 mA/V |

The tau of the operating-point bench is 6.79 ns at fs_hot and 5.36 ns at ss_hot, so the floor there is 36.7 and 39.2 nA per square root of mA/V. The whole cell takes 37 to 64 times the 2.53 mA/V that the row allows.

- J and M1 take about what their own conductance says, because their currents enter `x` (J) or the gate loop (M1) directly. Together they are 3.7 mA/V at fs_hot, already 1.5 times the allowance, and their thermal held noise alone is 70.6 nA (59.5 and 38.1 nA added in power), near the 72 nA that section 1.6 of the almsi architecture gives for M1 and J with a noiseless A1.
- A1's devices have small own conductances (0.09 to 0.15 mA/V), but their equivalent conductances at `x` are about 100 to 200 times larger. Their noise moves the drain of M1, and M1 in triode turns drain voltage into current through gds, which is 2 to 4 times its gm. The VSD reference (`xmbr` and its four series units) reaches the output the same way.

## Second computation

For J, whose current enters `x`, the floor formula is a second computation of the held-noise estimate. At fs_hot it gives 61.1 nA for J's 2.768 mA/V and the estimate gives 59.5 nA, 2.7% less. For M1 it gives 40.0 nA against 38.1 nA. A pytest case holds J's two figures within 10% at fs_hot.

## Attempts

The three attempts of the plan (A1 and the filters, headroom for J, VSD raised) are not made yet. The snr row stays in `signoff/pending` with the figures of `doc/noise.md`.
