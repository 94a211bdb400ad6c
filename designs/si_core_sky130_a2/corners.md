# si_core_sky130_a2: the chosen point at every corner

Made by `almsi size specs/si_core_sky130_a2.yaml --seed 1` with optuna-tpe, 48 evaluations in batches of 8. Trial 21 was chosen, none being feasible, the one least past its bounds; its least noise.held_na. Every figure is from a fresh simulation of that point, the worst over the bench's points at each corner.

| Figure | Bound | Row | tt | ss_hot | ss_cold | fs_hot | ff_cold | sf_cold | Worst | Where | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| op.m1_triode_margin | >= 0.05 | thd | 0.1424 | 0.1359 | 0.09186 | 0.1943 | 0.1433 | 0.08016 | 0.08016 | sf_cold | yes |
| op.j_headroom | >= 0 | error | 0.2173 | 0.05366 | 0.3155 | 0.1826 | 0.4102 | 0.2841 | 0.05366 | ss_hot | yes |
| op.j_margin | >= 0 | error | 0.3029 | 0.3503 | 0.2559 | 0.3624 | 0.2407 | 0.235 | 0.235 | sf_cold | yes |
| op.ms_overdrive | >= 0.2 | settle | 0.4587 | 0.4136 | 0.5058 | 0.3358 | 0.509 | 0.5863 | 0.3358 | fs_hot | yes |
| op.m2_margin | >= 0 | error | 0.2438 | 0.1671 | 0.3034 | 0.1077 | 0.3252 | 0.3818 | 0.1077 | fs_hot | yes |
| op.a1_cascode_margin | >= 0 | settle | 0.4012 | 0.2899 | 0.4211 | 0.3516 | 0.548 | 0.4933 | 0.2899 | ss_hot | yes |
| op.a1_swing_margin | >= 0 | settle | 0.2878 | 0.2085 | 0.1345 | 0.3516 | 0.3683 | 0.1041 | 0.1041 | sf_cold | yes |
| op.k | >= 1.5 | settle | 1.181 | 0.9603 | 1.15 | 0.9946 | 1.481 | 1.18 | 0.9603 | ss_hot | no |
| op.k_loop | >= 1 | settle | 0.7471 | 0.6084 | 0.7002 | 0.6097 | 0.931 | 0.6856 | 0.6084 | ss_hot | no |
| op.a1_peaking | <= 3 | settle | 1.169 | 1.061 | 1.036 | 1.267 | 1.212 | 0.937 | 1.267 | fs_hot | yes |
| op.tau | <= 8 | settle | 8.68 | 9.095 | 6.461 | 11.12 | 8.491 | 6.118 | 11.12 | fs_hot | no |
| op.idd | <= 400 | idd | 311.5 | 305.7 | 298.7 | 319 | 313.9 | 296.6 | 319 | fs_hot | yes |
| noise.held_na | minimised |  | 208.8 | 194.5 | 130.2 | 234.1 | 225.6 | 138 | 234.1 | fs_hot |  |
