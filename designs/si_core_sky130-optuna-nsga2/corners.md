# si_core_sky130: the chosen point at every corner

Made by `almsi size specs/si_core_sky130.yaml --seed 1 --optimizer optuna-nsga2` with optuna-nsga2, 96 evaluations in batches of 8. Trial 77 was chosen, the feasible one with the least noise.held_na. Every figure is from a fresh simulation of that point, the worst over the bench's points at each corner.

| Figure | Bound | Row | tt | ss_hot | ss_cold | fs_hot | ff_cold | sf_cold | Worst | Where | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| op.m1_triode_margin | >= 0 | thd | 0.0481 | 0.03491 | 0.01475 | 0.08143 | 0.05723 | 0.004893 | 0.004893 | sf_cold | yes |
| op.j_headroom | >= 0 | error | 0.1178 | 0.05143 | 0.036 | 0.2163 | 0.1867 | 0.02627 | 0.02627 | sf_cold | yes |
| op.j_margin | >= 0 | error | 0.074 | 0.07928 | 0.0722 | 0.08149 | 0.06723 | 0.06278 | 0.06278 | sf_cold | yes |
| op.ms_overdrive | >= 0.2 | settle | 0.4102 | 0.3726 | 0.4746 | 0.2733 | 0.4534 | 0.5556 | 0.2733 | fs_hot | yes |
| op.m2_margin | >= 0 | error | 0.9014 | 0.7905 | 1.012 | 0.7728 | 1.027 | 1.04 | 0.7728 | fs_hot | yes |
| op.a1_cascode_margin | >= 0 | settle | 0.3375 | 0.2165 | 0.3437 | 0.3139 | 0.5076 | 0.4265 | 0.2165 | ss_hot | yes |
| op.a1_swing_margin | >= 0 | settle | 0.2586 | 0.168 | 0.08793 | 0.3248 | 0.3476 | 0.05461 | 0.05461 | sf_cold | yes |
| op.k | >= 1.5 | settle | 3.844 | 3.224 | 4.249 | 3.111 | 4.652 | 4.245 | 3.111 | fs_hot | yes |
| op.k_loop | >= 1 | settle | 1.6 | 1.601 | 1.556 | 1.822 | 1.609 | 1.386 | 1.386 | sf_cold | yes |
| op.tau | <= 8 | settle | 5.166 | 6.222 | 4.007 | 7.647 | 4.371 | 3.783 | 7.647 | fs_hot | yes |
| op.idd | <= 400 | idd | 212.6 | 211.9 | 207.9 | 215.1 | 211.8 | 207.4 | 215.1 | fs_hot | yes |
| noise.held_na | minimised |  | 332.6 | 321.4 | 268.2 | 372.3 | 337.9 | 260.2 | 372.3 | fs_hot |  |
