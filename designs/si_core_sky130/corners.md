# si_core_sky130: the chosen point at every corner

Made by `almsi size specs/si_core_sky130.yaml --seed 1` with optuna-tpe, 96 evaluations in batches of 8. Trial 94 was chosen, the feasible one with the least noise.sampled_na. Every figure is from a fresh simulation of that point, the worst over the bench's points at each corner.

| Figure | Bound | Row | tt | ss_hot | ss_cold | fs_hot | ff_cold | sf_cold | Worst | Where | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| op.m1_triode_margin | >= 0 | thd | 0.04788 | 0.03459 | 0.01466 | 0.081 | 0.0571 | 0.004799 | 0.004799 | sf_cold | yes |
| op.j_headroom | >= 0 | error | 0.1182 | 0.05218 | 0.03633 | 0.2172 | 0.1869 | 0.02671 | 0.02671 | sf_cold | yes |
| op.j_margin | >= 0 | error | 0.074 | 0.07931 | 0.07221 | 0.0815 | 0.06723 | 0.06281 | 0.06281 | sf_cold | yes |
| op.ms_overdrive | >= 0.2 | settle | 0.3529 | 0.3086 | 0.42 | 0.2095 | 0.4031 | 0.5049 | 0.2095 | fs_hot | yes |
| op.m2_margin | >= 0 | error | 0.9012 | 0.7902 | 1.012 | 0.7723 | 1.027 | 1.039 | 0.7723 | fs_hot | yes |
| op.a1_cascode_margin | >= 0 | settle | 0.3944 | 0.283 | 0.3952 | 0.3189 | 0.5515 | 0.4726 | 0.283 | ss_hot | yes |
| op.a1_swing_margin | >= 0 | settle | 0.3065 | 0.2239 | 0.1286 | 0.3189 | 0.3845 | 0.0935 | 0.0935 | sf_cold | yes |
| op.k | >= 1.5 | settle | 7.283 | 5.64 | 7.732 | 5.697 | 9.144 | 7.776 | 5.64 | ss_hot | yes |
| op.k_loop | >= 1 | settle | 1.955 | 2.033 | 1.867 | 2.34 | 1.866 | 1.825 | 1.825 | sf_cold | yes |
| op.tau | <= 8 | settle | 5.216 | 6.128 | 4.178 | 7.469 | 4.376 | 3.978 | 7.469 | fs_hot | yes |
| op.idd | <= 400 | idd | 212.6 | 211.9 | 207.9 | 215.1 | 211.8 | 207.4 | 215.1 | fs_hot | yes |
| noise.sampled_na | minimised |  | 280.8 | 261.4 | 226.6 | 297.1 | 298.6 | 220 | 298.6 | ff_cold |  |
