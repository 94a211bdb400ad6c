# si_core_sky130_a3: the chosen point at every corner

Made by `almsi size specs/si_core_sky130_a3.yaml --seed 1` with optuna-tpe, 48 evaluations in batches of 8. Trial 45 was chosen, none being feasible, the one least past its bounds; its least noise.held_na. Every figure is from a fresh simulation of that point, the worst over the bench's points at each corner.

| Figure | Bound | Row | tt | ss_hot | ss_cold | fs_hot | ff_cold | sf_cold | Worst | Where | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| op.m1_triode_margin | >= 0.05 | thd | 0.07463 | 0.05794 | 0.03141 | 0.1167 | 0.08772 | 0.0201 | 0.0201 | sf_cold | no |
| op.j_headroom | >= 0 | error | 0.4779 | 0.3416 | 0.5045 | 0.5265 | 0.6293 | 0.4483 | 0.3416 | ss_hot | yes |
| op.j_margin | >= 0 | error | 0.2163 | 0.2536 | 0.1832 | 0.2523 | 0.1731 | 0.1729 | 0.1729 | sf_cold | yes |
| op.ms_overdrive | >= 0.2 | settle | 0.431 | 0.3863 | 0.4956 | 0.2932 | 0.483 | 0.5784 | 0.2932 | fs_hot | yes |
| op.m2_margin | >= 0 | error | 0.1953 | 0.1015 | 0.2681 | 0.04488 | 0.2962 | 0.3451 | 0.04488 | fs_hot | yes |
| op.a1_cascode_margin | >= 0 | settle | 0.2284 | 0.09471 | 0.2744 | 0.1624 | 0.4034 | 0.3516 | 0.09471 | ss_hot | yes |
| op.a1_swing_margin | >= 0 | settle | 0.1208 | 0.01165 | -0.02262 | 0.2959 | 0.2357 | -0.05261 | -0.05261 | sf_cold | no |
| op.k | >= 1.5 | settle | 1.11 | 0.916 | 1.06 | 0.9316 | 1.356 | 1.025 | 0.916 | ss_hot | no |
| op.k_loop | >= 1 | settle | 0.8265 | 0.6949 | 0.7823 | 0.7019 | 0.998 | 0.747 | 0.6949 | ss_hot | no |
| op.a1_peaking | <= 3 | settle | 0.7317 | 0.6187 | 0.473 | 0.8754 | 0.781 | 0.3666 | 0.8754 | fs_hot | yes |
| op.tau | <= 8 | settle | 9.439 | 9.671 | 7.262 | 11.91 | 9.409 | 6.942 | 11.91 | fs_hot | no |
| op.idd | <= 400 | idd | 381 | 377.6 | 371.7 | 385.3 | 382.2 | 369.1 | 385.3 | fs_hot | yes |
| noise.held_na | minimised |  | 88.23 | 84.43 | 60.84 | 107.7 | 90.93 | 58.5 | 107.7 | fs_hot |  |
