# si_cell transmission error

The held error of `si_cell` was almost all pedestal. MS (nfet_01v8, 16/1 um) put more channel charge on the gate of M1 than the half-width dummy MSD took back, so the held output sat 0.3 to 2.5 uA below the input at every corner. We closed the error row by cutting MS to the size that K allows, giving NOR1 a wider NMOS, and setting the dummy ratio from a measured split of MS's charge. The larger CM of the last lever was not needed and does not fit the tau line.

Every figure below comes from the extracted cell. Each attempt was built with `make netlists layout` and simulated with

    taskset -c 2-5 signoff sim signoff/si_cell.toml error settle thd phases supply --samples 0 -j 4 --out /tmp/d/RUN

followed by `python3 -m benches.op`, which met every line in every attempt listed here. The run name is given with each table.

## Final design

| Device | Size | Was |
|---|---|---|
| MS | 2 fingers of 1.75/1 um (3.5/1 um) | 4 fingers of 4/1 um |
| MSD | 1 finger of 1.8/1 um, ratio 0.514 | 2 fingers of 4/1 um, ratio 0.5 |
| NOR1 NMOS (`drv_gate_wn`) | 8/0.15 um | 4/0.15 um |

Run `final`, at commit f08d97a (zout added to the bench list):

| Corner | Error (% FS) | Offset (nA) | Gain error (%) | Settle (ns) | THD (dB) | Zout (Mohm) |
|---|---|---|---|---|---|---|
| tt | 0.166 | 57 | -0.071 | 57.4 | -88.4 | 1.01 |
| ss_hot | 0.136 | 37 | -0.087 | 61.4 | -78.1 | 0.92 |
| ss_cold | 0.096 | -3 | -0.073 | 54.4 | -70.7 | 0.58 |
| fs_hot | 0.145 | 45 | -0.048 | 67.1 | -80.6 | 1.47 |
| ff_cold | 0.084 | 7 | +0.035 | 53.5 | -78.8 | 0.93 |
| sf_cold | 0.079 | -36 | -0.081 | 52.6 | -69.4 | 0.44 |

Supply current is 212 to 222 uA, the smallest phase gap is 0.47 ns (in_out_gap at ff_cold) and the cell measures 80.3 x 131.3 um (10584 um2 in the signoff figures). DRC and LVS pass (`signoff run signoff/si_cell.toml --only drc,lvs`). The operating-point table was remade at f08d97a. Its tightest lines are K 1.91 at fs_hot, k_loop 1.07 at ss_hot and tau 7.63 ns at fs_hot.

The error row is met with a margin of three, but the error bench reads most levels with the output at the cell's own x voltage (see the bench notes below). Read from the periods in which the output does sit at the opposite level's x voltage, the same run gives 0.21 to 0.51 % FS, with sf_cold at 0.508 %. That figure is set by the output conductance (0.44 Mohm at sf_cold), not by the pedestal.

## Attempts

### Attempt 0, first layout

Run `base2`, sizing of commit 719161f rendered through the new dummy variables (same netlist).

| Corner | Error (% FS) | Offset (nA) | Gain error (%) | Settle (ns) | THD (dB) |
|---|---|---|---|---|---|
| tt | 1.665 | -1105 | +1.057 | 64.0 | -61.4 |
| ss_hot | 0.946 | -653 | +0.445 | 59.4 | -74.0 |
| ss_cold | 2.473 | -1921 | +1.244 | 56.1 | -50.8 |
| fs_hot | 0.710 | -346 | +0.432 | 70.2 | -58.6 |
| ff_cold | 2.424 | -1547 | +1.375 | 58.0 | -53.5 |
| sf_cold | 3.030 | -2452 | +1.274 | not settled, 43.9 nA left at 99.8 ns | -51.3 |

### Attempt 1, MS cut to 3.5/1 um

Charge is W L Cox Vov, so we first swept MS in `benches.op` on the schematic. Width leaves the overdrive nearly alone, while length does not. At L = 0.5 um the overdrive at fs_hot fell to 0.196 V, which confirms the reason for 1 um. At L = 1 um the damping lines bind before K does:

| MS | K (worst) | k_loop (worst) | ms_overdrive at fs_hot (V) | Lines |
|---|---|---|---|---|
| 4 x 4/1 um | 3.457 | 1.749 | 0.237 | met |
| 1 x 4/1 um | 2.085 | 1.155 | 0.237 | met |
| 2 x 1.75/1 um | 1.912 | 1.073 | 0.224 | met |
| 1 x 3/1 um | 1.815 | 1.024 | 0.229 | met |
| 2 x 1.5/1 um | 1.777 | 1.002 | 0.222 | met |
| 1 x 2/1 um | 1.499 | 0.850 | 0.226 | K, k_loop |
| 1 x 2/0.5 um | 1.971 | 1.124 | 0.196 | ms_overdrive |
| 1 x 2.5/0.75 um | 1.894 | 1.065 | 0.218 | met |

We took 2 x 1.75/1 um, which leaves 7 % on k_loop for extraction, with one half-width dummy finger (1.75/1 um) between the two MS fingers. L = 0.75 um would save another 46 % of W L, but only 18 mV of overdrive would be left at fs_hot.

Run `run1`:

| Corner | Error (% FS) | Offset (nA) | Gain error (%) | Settle (ns) | THD (dB) |
|---|---|---|---|---|---|
| tt | 0.111 | 6 | -0.041 | 55.6 | -76.7 |
| ss_hot | 0.094 | -3 | -0.062 | 59.5 | -77.5 |
| ss_cold | 0.098 | -61 | -0.047 | 55.3 | -70.5 |
| fs_hot | 0.107 | 12 | -0.036 | 67.5 | -79.9 |
| ff_cold | 0.140 | -65 | +0.051 | 55.5 | -79.8 |
| sf_cold | 0.176 | -128 | -0.040 | 53.1 | -66.4 |

### Attempt 2, faster phi1_gate fall

The extracted 90 to 10 % fall of `phi1_gate` was 154 ps at tt in attempt 0 and 113 ps after attempt 1, against 48 ps on the schematic. NOR1's NMOS at 8 um brought the schematic fall to 42 ps, and 12 um gave 43 ps because the clock inverter (1/0.15 um NMOS, 2/0.15 um PMOS) then limits the edge. With 8 um the extracted fall is 74 to 110 ps over the corners (91 ps at tt), and every phase gap keeps at least 0.47 ns.

Run `run2`:

| Corner | Error (% FS) | Offset (nA) | Gain error (%) | Settle (ns) | THD (dB) |
|---|---|---|---|---|---|
| tt | 0.112 | 9 | -0.048 | 57.0 | -95.1 |
| ss_hot | 0.092 | -2 | -0.066 | 61.4 | -77.6 |
| ss_cold | 0.102 | -63 | -0.048 | 54.3 | -69.7 |
| fs_hot | 0.112 | 16 | -0.031 | 67.1 | -82.2 |
| ff_cold | 0.129 | -53 | +0.058 | 53.5 | -77.8 |
| sf_cold | 0.152 | -107 | -0.054 | 52.8 | -68.5 |

### Attempt 3, dummy ratio from the measured split

We ran the error bench on attempt 2 with the dummy's channel moved to vss (run `nodummy`). The dummy stays drawn, so the extracted parasitics match those of run `run2`. From the held error e0 without the dummy and e_half with the half-width dummy, the share f of MS's charge that reaches the gate solves e_half / e0 = (f - 0.5) / f. The errors are taken from the last period of each run, where the output sits at the cell's own x voltage, so the output conductance does not enter the ratio.

Split f of MS's channel charge toward the gate:

| Corner | -50 uA | -25 uA | 0 uA | +25 uA | +50 uA |
|---|---|---|---|---|---|
| tt | 0.505 | 0.505 | 0.503 | 0.504 | 0.507 |
| ss_hot | 0.504 | 0.509 | 0.508 | 0.509 | 0.517 |
| ss_cold | 0.514 | 0.520 | 0.521 | 0.520 | 0.520 |
| fs_hot | 0.509 | 0.505 | 0.499 | 0.499 | 0.505 |
| ff_cold | 0.523 | 0.523 | 0.517 | 0.510 | 0.506 |
| sf_cold | 0.518 | 0.525 | 0.526 | 0.526 | 0.527 |

Held error without the dummy and with the half-width dummy, in nA:

| Corner | -50 uA | -25 uA | 0 uA | +25 uA | +50 uA |
|---|---|---|---|---|---|
| tt | -2254 / -22 | -2125 / -20 | -1964 / -12 | -1762 / -12 | -1462 / -19 |
| ss_hot | -1875 / -15 | -1768 / -31 | -1613 / -24 | -1420 / -24 | -1151 / -39 |
| ss_cold | -2833 / -76 | -2735 / -106 | -2570 / -102 | -2333 / -91 | -1942 / -76 |
| fs_hot | -1476 / -26 | -1353 / -13 | -1213 / +1 | -1058 / +2 | -857 / -9 |
| ff_cold | -2897 / -129 | -2745 / -120 | -2561 / -84 | -2319 / -46 | -1965 / -25 |
| sf_cold | -3308 / -116 | -3217 / -153 | -3042 / -152 | -2770 / -138 | -2301 / -119 |

With the smaller MS and the faster edge the split is 0.499 to 0.527, much closer to 50/50 than the 0.53 to 0.58 of the 16/1 um switch. A dummy ratio r leaves e0 (f - r) / f. Sizing on the worst split alone (r = 0.527) would push tt to +110 nA, so we took the ratio that minimises the worst residual over the whole table, 0.514 to 0.517 (about 70 nA). With only two MS fingers a finger count steps the ratio by 0.5, so the single dummy finger is widened to 1.8 um instead (r = 0.514).

Run `run3`, the same figures as run `final`. Measured at the cell's own x voltage, the held error is now within -79 to +37 nA at every corner and level, against -153 to +2 nA with the half-width dummy. The bench's worst figure moves from sf_cold to tt and rises from 0.152 to 0.166 % FS, because the one level that the bench reads at the opposite x voltage (the last -25 uA run) carries about +110 nA of output-conductance error at tt.

### Larger CM

We did not build this attempt. tau is 7.63 ns at fs_hot with an 8 ns line, and `benches.op` gives 7.87 ns with `cm_l` = 17.5 um and 8.10 ns with 18 um. A 3 % larger CM would lower the pedestal by 3 %, which is worth nothing once the residual is 80 nA, and the output-conductance error does not depend on CM at all.

## THD at ss_cold

THD at ss_cold went from -50.8 dB to -70.7 dB, and at sf_cold from -51.3 dB to -69.4 dB, with no change to M1. In the first layout the held staircase of the thd bench at ss_cold, less its straight-line fit, is a smooth bowl from -143 nA at 0 uA to +147 nA at +50 uA and +142 nA at -50 uA. We found no kink near +10 to +25 uA. This is the second-order term of the pedestal. MS's charge follows its overdrive, which falls as the gate of M1 rises with the held current. On the final design the bowl is -14 to +19 nA (10 nA rms against 104 nA rms). M1's triode margin at +50 uA is unchanged (0.015 V at ss_cold and 0.005 V at sf_cold in `benches.op`), so it was not the cause of the distortion. Note that the thd bench also holds the output at the cell's own x voltage, so it cannot show distortion from the output conductance.

## Fault figures on the final design

Neither fault is written into the signoff configuration yet.

- dummy_double: `msd_units` 1 to 2 (two 1.8/1 um fingers, ratio 1.03), run `dummy_double`.
- rgc_shrunk: A1's tail `xa1t` from `w={{ bias_n_w }}` to `w={{ bias_n_w / 4 }}` (3/2 um) in a copy of the template, and `a1_pair_w` 4 to 1 um, run `rgc_shrunk` (error and settle only). `benches.op` then fails j_headroom (-0.014 V at sf_cold), K (1.476 at fs_hot) and tau (9.43 ns at fs_hot).

| Corner | dummy_double error (% FS) | rgc_shrunk error (% FS) | rgc_shrunk settle |
|---|---|---|---|
| tt | 2.348 | 0.306 | not settled, 726 nA left |
| ss_hot | 1.954 | 0.426 | not settled, 67.8 nA left |
| ss_cold | 2.830 | 0.186 | not settled, 211 nA left |
| fs_hot | 1.544 | 0.986 | not settled, 60.3 nA left |
| ff_cold | 2.811 | 0.279 | not settled, 501 nA left |
| sf_cold | 3.260 | 0.181 | not settled, 327 nA left |

dummy_double breaks the error row at every corner by a factor of three or more. rgc_shrunk breaks it only at fs_hot, while the settle post exits with "not settled" at every corner, so the settle row is the one that catches it.

## Bench notes

- The error bench copies the x voltage 20 ns before each change of level. That falls inside the hold phase of the run's last period, before its 16 ns window. The held output that the post reads therefore sits at the cell's own x voltage for every measured level but the last (-25 uA), which is the only one read with the drain swing of a following cell. Read from the second period of each run, where the output does sit at the opposite level's x voltage, the final design gives 0.311, 0.310, 0.395, 0.275, 0.213 and 0.508 % FS (tt, ss_hot, ss_cold, fs_hot, ff_cold, sf_cold), with gain errors of -0.42 to -0.74 %.
- The thd and settle benches hold the output at the x voltage of the cell's own last sample, so the output conductance does not reach them either.
- `i(vout)` alternates by about 3 uA peak to peak from one time point to the next during the hold phase. This is trapezoidal ringing of the ideal source that drives the output. The 16 ns trapezoid average removes most of it, but its interpolated ends leave a few nA that depend on where the time points fall.
- The settle post exits with an error when the step is not settled after 99.8 ns, so the row then reports no value instead of a failing figure.
- The split above comes from a quasi-static charge model. The Dynamic Current Mirror Library (section 2.4.1) warns that circuit simulators model charge injection poorly, so the ratio of 0.514 should be checked on silicon or with a non-quasi-static switch model.
