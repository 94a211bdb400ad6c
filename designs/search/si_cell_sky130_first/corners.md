# si_cell_sky130_first: the chosen point at every corner

**This point is not feasible: trial 203 misses op.m1_triode_margin >= 0.05 (0.03933 at sf_cold); op.a1_peaking <= 3 (3.13 at ff_cold).**

Made by `almsi size specs/si_cell_sky130_first.yaml --seed 1` with optuna-tpe, 400 evaluations in batches of 16. Trial 203 was chosen, none being feasible, the one that misses the fewest targets by the least scaled shortfall; its least noise.held_na. Every figure is from a fresh simulation of that point, the worst over the bench's points at each corner.

| Figure | Bound | Row | tt | ss_hot | ss_cold | fs_hot | ff_cold | sf_cold | Worst | Where | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| op.m1_triode_margin | >= 0.05 | thd | 0.07642 | 0.06951 | 0.0461 | 0.1081 | 0.07947 | 0.03933 | 0.03933 | sf_cold | no |
| op.j_headroom | >= 0 | error | 0.118 | 0.05377 | 0.04093 | 0.2133 | 0.1791 | 0.02053 | 0.02053 | sf_cold | yes |
| op.j_margin | >= 0 | error | 0.1097 | 0.1191 | 0.1024 | 0.1211 | 0.104 | 0.1036 | 0.1024 | ss_cold | yes |
| op.ms_overdrive | >= 0.2 | settle | 0.3621 | 0.315 | 0.4253 | 0.2253 | 0.4155 | 0.5073 | 0.2253 | fs_hot | yes |
| op.m2_margin | >= 0 | error | 0.9383 | 0.8336 | 1.052 | 0.8088 | 1.058 | 1.081 | 0.8088 | fs_hot | yes |
| op.a1_cascode_margin | >= 0 | settle | 0.4883 | 0.3881 | 0.5018 | 0.2732 | 0.6435 | 0.5806 | 0.2732 | fs_hot | yes |
| op.a1_swing_margin | >= 0 | settle | 0.4303 | 0.3688 | 0.2665 | 0.2732 | 0.4902 | 0.2392 | 0.2392 | sf_cold | yes |
| op.k | >= 1.5 | settle | 2.194 | 1.746 | 2.034 | 1.678 | 2.642 | 1.951 | 1.678 | fs_hot | yes |
| op.k_loop | >= 1 | settle | 1.576 | 1.233 | 1.6 | 1.058 | 1.988 | 1.611 | 1.058 | fs_hot | yes |
| op.a1_peaking | <= 3 | settle | 2.465 | 1.979 | 2.531 | 2.652 | 3.13 | 2.436 | 3.13 | ff_cold | no |
| op.tau | <= 8 | settle | 2.944 | 3.392 | 2.428 | 3.916 | 2.468 | 2.307 | 3.916 | fs_hot | yes |
| op.idd | <= 400 | idd | 348.2 | 346.9 | 337.9 | 353.6 | 347.1 | 337.8 | 353.6 | fs_hot | yes |
| op.hold_j_headroom | >= 0 | error | 0.08842 | 0.01081 | 0.01565 | 0.1723 | 0.1599 | 0.0006817 | 0.0006817 | sf_cold | yes |
| op.hold_j_margin | >= 0 | error | 0.1091 | 0.1165 | 0.1006 | 0.1206 | 0.1038 | 0.1013 | 0.1006 | ss_cold | yes |
| op.hold_m2_margin | >= 0 | error | 0.7882 | 0.5865 | 0.9289 | 0.6192 | 0.9497 | 0.9744 | 0.5865 | ss_hot | yes |
| op.hold_a1_swing_margin | >= 0 | error | 0.4273 | 0.3645 | 0.2647 | 0.2704 | 0.4879 | 0.2375 | 0.2375 | sf_cold | yes |
| noise.held_na | minimised |  | 287.4 | 260.3 | 236.7 | 322.3 | 317.8 | 227.6 | 322.3 | fs_hot |  |
