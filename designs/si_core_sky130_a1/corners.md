# si_core_sky130_a1: the chosen point at every corner

Made by `almsi size specs/si_core_sky130_a1.yaml --seed 1` with optuna-tpe, 48 evaluations in batches of 8. Trial 39 was chosen, none being feasible, the one least past its bounds; its least noise.held_na. Every figure is from a fresh simulation of that point, the worst over the bench's points at each corner.

| Figure | Bound | Row | tt | ss_hot | ss_cold | fs_hot | ff_cold | sf_cold | Worst | Where | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| op.m1_triode_margin | >= 0.05 | thd | 0.1005 | 0.09239 | 0.06016 | 0.141 | 0.1062 | 0.05297 | 0.05297 | sf_cold | yes |
| op.j_headroom | >= 0 | error | 0.001152 | -0.06073 | -0.04445 | 0.06624 | 0.0419 | -0.08136 | -0.08136 | sf_cold | no |
| op.j_margin | >= 0 | error | 0.07043 | 0.06244 | 0.06055 | 0.07943 | 0.09345 | 0.0669 | 0.06055 | ss_cold | yes |
| op.ms_overdrive | >= 0.2 | settle | 0.4091 | 0.3609 | 0.4674 | 0.2717 | 0.4665 | 0.5558 | 0.2717 | fs_hot | yes |
| op.m2_margin | >= 0 | error | 0.9541 | 0.8485 | 1.058 | 0.8327 | 1.075 | 1.087 | 0.8327 | fs_hot | yes |
| op.a1_cascode_margin | >= 0 | settle | 0.5042 | 0.4004 | 0.5054 | 0.3184 | 0.6538 | 0.5713 | 0.3184 | fs_hot | yes |
| op.a1_swing_margin | >= 0 | settle | 0.3912 | 0.3232 | 0.2121 | 0.3184 | 0.4529 | 0.1761 | 0.1761 | sf_cold | yes |
| op.k | >= 1.5 | settle | 1.634 | 1.322 | 1.494 | 1.695 | 2.059 | 1.57 | 1.322 | ss_hot | no |
| op.k_loop | >= 1 | settle | 1.753 | 1.594 | 1.805 | 1.506 | 2.119 | 1.801 | 1.506 | fs_hot | yes |
| op.a1_peaking | <= 3 | settle | 0.5519 | 0.4205 | 0.24 | 1.012 | 0.7739 | 0.132 | 1.012 | fs_hot | yes |
| op.tau | <= 8 | settle | 6.291 | 7.831 | 5.513 | 8.567 | 5.217 | 5.335 | 8.567 | fs_hot | no |
| op.idd | <= 400 | idd | 231.9 | 230.8 | 226.1 | 234.9 | 232.1 | 226.3 | 234.9 | fs_hot | yes |
| noise.held_na | minimised |  | 214.7 | 201.6 | 160.7 | 255.7 | 228.2 | 154.6 | 255.7 | fs_hot |  |
