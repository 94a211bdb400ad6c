# si_core_sky130: the chosen point at every corner

Made by `almsi size specs/si_core_sky130.yaml --seed 1 --optimizer scipy-de` with scipy-de, 96 evaluations in batches of 8. Trial 71 was chosen, the feasible one with the least noise.held_na. Every figure is from a fresh simulation of that point, the worst over the bench's points at each corner.

| Figure | Bound | Row | tt | ss_hot | ss_cold | fs_hot | ff_cold | sf_cold | Worst | Where | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| op.m1_triode_margin | >= 0 | thd | 0.04767 | 0.03432 | 0.01463 | 0.08051 | 0.05694 | 0.004755 | 0.004755 | sf_cold | yes |
| op.j_headroom | >= 0 | error | 0.1185 | 0.05269 | 0.03646 | 0.2181 | 0.1871 | 0.02692 | 0.02692 | sf_cold | yes |
| op.j_margin | >= 0 | error | 0.07401 | 0.07933 | 0.07222 | 0.08151 | 0.06723 | 0.06282 | 0.06282 | sf_cold | yes |
| op.ms_overdrive | >= 0.2 | settle | 0.3657 | 0.3178 | 0.4367 | 0.2181 | 0.42 | 0.5227 | 0.2181 | fs_hot | yes |
| op.m2_margin | >= 0 | error | 0.901 | 0.7899 | 1.012 | 0.7719 | 1.027 | 1.039 | 0.7719 | fs_hot | yes |
| op.a1_cascode_margin | >= 0 | settle | 0.4584 | 0.3541 | 0.4569 | 0.3264 | 0.6082 | 0.5281 | 0.3264 | fs_hot | yes |
| op.a1_swing_margin | >= 0 | settle | 0.3507 | 0.2749 | 0.167 | 0.3264 | 0.4205 | 0.1302 | 0.1302 | sf_cold | yes |
| op.k | >= 1.5 | settle | 4.505 | 3.617 | 4.276 | 3.474 | 5.562 | 4.269 | 3.474 | fs_hot | yes |
| op.k_loop | >= 1 | settle | 1.765 | 1.735 | 1.765 | 2.003 | 1.762 | 1.783 | 1.735 | ss_hot | yes |
| op.tau | <= 8 | settle | 5.552 | 6.597 | 4.582 | 7.909 | 4.535 | 4.313 | 7.909 | fs_hot | yes |
| op.idd | <= 400 | idd | 212.6 | 212 | 207.9 | 215.1 | 211.8 | 207.4 | 215.1 | fs_hot | yes |
| noise.held_na | minimised |  | 353.4 | 336.9 | 270.3 | 404.9 | 365.3 | 258.9 | 404.9 | fs_hot |  |
