# si_core_sky130: the chosen point at every corner

Made by `almsi size specs/si_core_sky130.yaml --seed 1 --optimizer pymoo-nsga2` with pymoo-nsga2, 96 evaluations in batches of 8. Trial 85 was chosen, the feasible one with the least noise.held_na. Every figure is from a fresh simulation of that point, the worst over the bench's points at each corner.

| Figure | Bound | Row | tt | ss_hot | ss_cold | fs_hot | ff_cold | sf_cold | Worst | Where | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| op.m1_triode_margin | >= 0 | thd | 0.04799 | 0.03471 | 0.01488 | 0.08097 | 0.05718 | 0.004997 | 0.004997 | sf_cold | yes |
| op.j_headroom | >= 0 | error | 0.1178 | 0.05179 | 0.03589 | 0.2171 | 0.1866 | 0.02632 | 0.02632 | sf_cold | yes |
| op.j_margin | >= 0 | error | 0.074 | 0.0793 | 0.07219 | 0.0815 | 0.06723 | 0.06278 | 0.06278 | sf_cold | yes |
| op.ms_overdrive | >= 0.2 | settle | 0.3766 | 0.3284 | 0.45 | 0.229 | 0.4319 | 0.5339 | 0.229 | fs_hot | yes |
| op.m2_margin | >= 0 | error | 0.9013 | 0.7903 | 1.012 | 0.7723 | 1.027 | 1.04 | 0.7723 | fs_hot | yes |
| op.a1_cascode_margin | >= 0 | settle | 0.4034 | 0.2894 | 0.4068 | 0.3275 | 0.5643 | 0.4831 | 0.2894 | ss_hot | yes |
| op.a1_swing_margin | >= 0 | settle | 0.3059 | 0.223 | 0.1281 | 0.3275 | 0.3841 | 0.09296 | 0.09296 | sf_cold | yes |
| op.k | >= 1.5 | settle | 3.917 | 3.179 | 3.844 | 3.039 | 4.829 | 3.836 | 3.039 | fs_hot | yes |
| op.k_loop | >= 1 | settle | 1.614 | 1.571 | 1.654 | 1.771 | 1.645 | 1.691 | 1.571 | ss_hot | yes |
| op.tau | <= 8 | settle | 5.063 | 5.988 | 4.196 | 7.147 | 4.174 | 3.951 | 7.147 | fs_hot | yes |
| op.idd | <= 400 | idd | 212.6 | 212 | 207.9 | 215.1 | 211.9 | 207.5 | 215.1 | fs_hot | yes |
| noise.held_na | minimised |  | 377.6 | 357.8 | 286.2 | 433 | 390.6 | 273 | 433 | fs_hot |  |
