# si_core_sky130: the chosen point at every corner

Made by `almsi size specs/si_core_sky130.yaml --seed 1 --optimizer pymoo-nsga2` with pymoo-nsga2, 96 evaluations in batches of 8. Trial 82 was chosen, the feasible one with the least noise.sampled_na. Every figure is from a fresh simulation of that point, the worst over the bench's points at each corner.

| Figure | Bound | Row | tt | ss_hot | ss_cold | fs_hot | ff_cold | sf_cold | Worst | Where | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| op.m1_triode_margin | >= 0 | thd | 0.04797 | 0.03469 | 0.01485 | 0.08096 | 0.05717 | 0.004975 | 0.004975 | sf_cold | yes |
| op.j_headroom | >= 0 | error | 0.1179 | 0.05186 | 0.03595 | 0.2171 | 0.1866 | 0.02637 | 0.02637 | sf_cold | yes |
| op.j_margin | >= 0 | error | 0.074 | 0.0793 | 0.07219 | 0.0815 | 0.06723 | 0.06278 | 0.06278 | sf_cold | yes |
| op.ms_overdrive | >= 0.2 | settle | 0.3812 | 0.3365 | 0.4525 | 0.2371 | 0.4326 | 0.5353 | 0.2371 | fs_hot | yes |
| op.m2_margin | >= 0 | error | 0.9013 | 0.7903 | 1.012 | 0.7723 | 1.027 | 1.04 | 0.7723 | fs_hot | yes |
| op.a1_cascode_margin | >= 0 | settle | 0.3861 | 0.273 | 0.389 | 0.3082 | 0.5455 | 0.4675 | 0.273 | ss_hot | yes |
| op.a1_swing_margin | >= 0 | settle | 0.3066 | 0.2241 | 0.129 | 0.3082 | 0.3846 | 0.09393 | 0.09393 | sf_cold | yes |
| op.k | >= 1.5 | settle | 4.386 | 3.588 | 4.452 | 3.456 | 5.377 | 4.44 | 3.456 | fs_hot | yes |
| op.k_loop | >= 1 | settle | 1.825 | 1.791 | 1.872 | 1.998 | 1.849 | 1.886 | 1.791 | ss_hot | yes |
| op.tau | <= 8 | settle | 5.526 | 6.5 | 4.578 | 7.751 | 4.567 | 4.326 | 7.751 | fs_hot | yes |
| op.idd | <= 400 | idd | 212.6 | 211.9 | 207.8 | 215.1 | 211.8 | 207.3 | 215.1 | fs_hot | yes |
| noise.sampled_na | minimised |  | 291.6 | 269.9 | 228.9 | 314.4 | 310.5 | 220 | 314.4 | fs_hot |  |
