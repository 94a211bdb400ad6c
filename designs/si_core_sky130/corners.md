# si_core_sky130: the chosen point at every corner

Made by `almsi size specs/si_core_sky130.yaml --seed 1` with optuna-tpe, 96 evaluations in batches of 8. Trial 74 was chosen, the feasible one with the least noise.held_na. Every figure is from a fresh simulation of that point, the worst over the bench's points at each corner.

| Figure | Bound | Row | tt | ss_hot | ss_cold | fs_hot | ff_cold | sf_cold | Worst | Where | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| op.m1_triode_margin | >= 0 | thd | 0.04814 | 0.03496 | 0.01482 | 0.08144 | 0.05726 | 0.004961 | 0.004961 | sf_cold | yes |
| op.j_headroom | >= 0 | error | 0.1176 | 0.05129 | 0.03583 | 0.2163 | 0.1866 | 0.0261 | 0.0261 | sf_cold | yes |
| op.j_margin | >= 0 | error | 0.07399 | 0.07928 | 0.07219 | 0.08149 | 0.06723 | 0.06276 | 0.06276 | sf_cold | yes |
| op.ms_overdrive | >= 0.2 | settle | 0.4102 | 0.3726 | 0.4747 | 0.2733 | 0.4534 | 0.5556 | 0.2733 | fs_hot | yes |
| op.m2_margin | >= 0 | error | 0.9014 | 0.7906 | 1.012 | 0.7728 | 1.027 | 1.04 | 0.7728 | fs_hot | yes |
| op.a1_cascode_margin | >= 0 | settle | 0.3531 | 0.2253 | 0.3654 | 0.3255 | 0.5309 | 0.4467 | 0.2253 | ss_hot | yes |
| op.a1_swing_margin | >= 0 | settle | 0.2576 | 0.1666 | 0.08699 | 0.338 | 0.3469 | 0.05361 | 0.05361 | sf_cold | yes |
| op.k | >= 1.5 | settle | 3.842 | 3.223 | 4.245 | 3.108 | 4.648 | 4.242 | 3.108 | fs_hot | yes |
| op.k_loop | >= 1 | settle | 1.668 | 1.659 | 1.715 | 1.851 | 1.697 | 1.675 | 1.659 | ss_hot | yes |
| op.tau | <= 8 | settle | 5.417 | 6.449 | 4.171 | 7.755 | 4.504 | 3.925 | 7.755 | fs_hot | yes |
| op.idd | <= 400 | idd | 212.7 | 212 | 208 | 215.2 | 211.9 | 207.5 | 215.2 | fs_hot | yes |
| noise.held_na | minimised |  | 337.1 | 324.3 | 265.3 | 382.2 | 344.6 | 256.5 | 382.2 | fs_hot |  |
