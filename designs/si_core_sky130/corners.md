# si_core_sky130: the chosen point at every corner

Made by `almsi size specs/si_core_sky130.yaml --seed 1` with optuna-tpe, 96 evaluations in batches of 8. Trial 65 was chosen, the feasible one with the least noise.sampled_na. Every figure is from a fresh simulation of that point, the worst over the bench's points at each corner.

| Figure | Bound | Row | tt | ss_hot | ss_cold | fs_hot | ff_cold | sf_cold | Worst | Where | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| op.m1_triode_margin | >= 0 | thd | 0.04824 | 0.03508 | 0.015 | 0.08145 | 0.05734 | 0.005121 | 0.005121 | sf_cold | yes |
| op.j_headroom | >= 0 | error | 0.1173 | 0.05095 | 0.03546 | 0.2161 | 0.1863 | 0.02576 | 0.02576 | sf_cold | yes |
| op.j_margin | >= 0 | error | 0.07399 | 0.07927 | 0.07217 | 0.08149 | 0.06723 | 0.06274 | 0.06274 | sf_cold | yes |
| op.ms_overdrive | >= 0.2 | settle | 0.3757 | 0.3322 | 0.4448 | 0.2338 | 0.4252 | 0.5273 | 0.2338 | fs_hot | yes |
| op.m2_margin | >= 0 | error | 0.9015 | 0.7907 | 1.012 | 0.7728 | 1.027 | 1.04 | 0.7728 | fs_hot | yes |
| op.a1_cascode_margin | >= 0 | settle | 0.3439 | 0.2174 | 0.3553 | 0.3166 | 0.5207 | 0.4374 | 0.2174 | ss_hot | yes |
| op.a1_swing_margin | >= 0 | settle | 0.2578 | 0.167 | 0.08735 | 0.3289 | 0.347 | 0.05405 | 0.05405 | sf_cold | yes |
| op.k | >= 1.5 | settle | 5.809 | 4.649 | 6.566 | 4.59 | 7.222 | 6.613 | 4.59 | fs_hot | yes |
| op.k_loop | >= 1 | settle | 1.738 | 1.757 | 1.754 | 1.963 | 1.736 | 1.753 | 1.736 | ff_cold | yes |
| op.tau | <= 8 | settle | 4.339 | 4.992 | 3.658 | 6.082 | 3.77 | 3.668 | 6.082 | fs_hot | yes |
| op.idd | <= 400 | idd | 212.7 | 212 | 207.9 | 215.1 | 211.9 | 207.5 | 215.1 | fs_hot | yes |
| noise.sampled_na | minimised |  | 321.9 | 298.9 | 254.2 | 347.4 | 342.6 | 244.1 | 347.4 | fs_hot |  |
