# si_cell_sky130: mismatch Monte Carlo at tt

Made by `almsi montecarlo designs/si_cell_sky130 --samples 100 --seed 1 --corner tt` at commit c93627e, on the schematic rendered from the design's sizing file. 100 samples at tt: tt, 1.8 V, 27 C with the kit's mismatch models; each bench of each sample (pairs, supply, error, settle) is its own ngspice run, seeded from the run seed 1 and the sample index. 100 samples finished and 0 failed.

The worst value is the greatest under an upper bound of a row, the least under a lower bound, and the largest magnitude for a figure without a row. Sigma is the sample standard deviation.

| Figure | Mean | Sigma | Worst | Worst sample |
|---|---|---|---|---|
| pairs.j_ref_mismatch_pct | -5.924 | 0.9091 | -7.933 | 60 |
| pairs.j_ref_dvt_mv | -0.00786 | 0.6257 | -2.996 | 59 |
| pairs.m1_replica_mismatch_pct | 3.703 | 0.9189 | 6.184 | 37 |
| pairs.m1_replica_dvt_mv | -8.52 | 2.109 | -13.43 | 37 |
| supply.idd_ua | 214.1 | 1.583 | 219.8 | 59 |
| error.error_pct | 0.1735 | 0.03445 | 0.2654 | 71 |
| error.offset_na | -47.49 | 10.45 | -80.37 | 68 |
| error.gain_error_pct | -0.2166 | 0.04671 | -0.3361 | 9 |
| settle.settle_ns | 37.27 | 3.104 | 46.87 | 30 |
| settle.residual_ppm | 15.11 | 38.74 | 172.8 | 93 |

## Specification rows

A failed sample meets no row and is counted apart.

| Row | Figure | Limit | Samples past it | Failed samples |
|---|---|---|---|---|
| error | error.error_pct | <= 0.5 | 0 of 100 | 0 |
| error_mismatch | error.error_pct | <= 0.5 | 0 of 100 | 0 |
| settle | settle.settle_ns | <= 100 | 0 of 100 | 0 |
| idd | supply.idd_ua | <= 400 | 0 of 100 | 0 |
| error_fine (stretch) | error.error_pct | <= 0.1 | 100 of 100 | 0 |

## Matched pairs against the Combinational Mismatch Reduction

The current mismatch of each pair is compared with eq. 57, with the coefficient of eq. 58 from the kit's threshold matching constant (a pair's coefficient is sqrt(2) times a device's) and gm/ID at the operating point, and the equal-pair area that gives the same mismatch as the drawn sides. The kit draws no current-factor mismatch for these devices, so A_beta is 0. The last two columns count the samples within 1% of the mean against the probability of eq. 59.

| Pair | Sides (um2) | Pair area (um2) | gm/ID (1/V) | A_Vt (mV um) | Sigma measured (%) | Eq. 57 (%) | Measured / eq. 57 | Within 1% | Eq. 59 |
|---|---|---|---|---|---|---|---|---|---|
| j_ref | 240 and 24 | 43.64 | 15.37 | 4.746 | 0.9091 | 1.105 | 0.823 | 78 of 100 | 0.635 |
| m1_replica | 17.5 and 10 | 12.73 | 4.353 | 8.282 | 0.9189 | 1.011 | 0.909 | 70 of 100 | 0.678 |
