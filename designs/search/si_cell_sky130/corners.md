# si_cell_sky130: the chosen point at every corner

**This point is not feasible: trial 387 misses op.m1_triode_margin >= 0.05 (0.04171 at sf_cold); op.j_headroom >= 0 (-0.0188 at ss_hot); op.k >= 1.5 (0.7289 at sf_cold); op.k_loop >= 1 (0.4175 at ss_cold); op.hold_j_headroom >= 0 (-0.1592 at ss_hot); op.hold_sink_margin >= 0 (-0.08221 at ss_cold).**

Made by `almsi size specs/si_cell_sky130.yaml --seed 1` with optuna-tpe, 400 evaluations in batches of 16. Trial 387 was chosen, none being feasible, the one that misses the fewest targets by the least scaled shortfall; its least noise.held_na. Every figure is from a fresh simulation of that point, the worst over the bench's points at each corner.

| Figure | Bound | Row | tt | ss_hot | ss_cold | fs_hot | ff_cold | sf_cold | Worst | Where | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| op.m1_triode_margin | >= 0.05 | thd | 0.1014 | 0.08525 | 0.05331 | 0.1505 | 0.1096 | 0.04171 | 0.04171 | sf_cold | no |
| op.j_headroom | >= 0 | error | 0.1371 | -0.0188 | 0.2391 | 0.0953 | 0.3454 | 0.2047 | -0.0188 | ss_hot | no |
| op.j_margin | >= 0 | error | 0.5173 | 0.5844 | 0.4407 | 0.6061 | 0.4129 | 0.4162 | 0.4129 | ff_cold | yes |
| op.ms_overdrive | >= 0.2 | settle | 0.4846 | 0.4487 | 0.5172 | 0.3799 | 0.5214 | 0.5954 | 0.3799 | fs_hot | yes |
| op.m2_margin | >= 0 | error | 0.2966 | 0.2095 | 0.3451 | 0.1764 | 0.3842 | 0.4167 | 0.1764 | fs_hot | yes |
| op.a1_cascode_margin | >= 0 | settle | 0.4199 | 0.3077 | 0.4375 | 0.3723 | 0.5759 | 0.5077 | 0.3077 | ss_hot | yes |
| op.a1_swing_margin | >= 0 | settle | 0.2728 | 0.1784 | 0.1094 | 0.3723 | 0.3636 | 0.07266 | 0.07266 | sf_cold | yes |
| op.k | >= 1.5 | settle | 0.8398 | 0.7309 | 0.7512 | 0.7878 | 0.9584 | 0.7289 | 0.7289 | sf_cold | no |
| op.k_loop | >= 1 | settle | 0.4735 | 0.4216 | 0.4175 | 0.4626 | 0.5359 | 0.4272 | 0.4175 | ss_cold | no |
| op.a1_peaking | <= 3 | settle | 1.568 | 1.385 | 1.572 | 1.625 | 1.602 | 1.439 | 1.625 | fs_hot | yes |
| op.tau | <= 8 | settle | 5.435 | 6.981 | 3.871 | 7.36 | 5.444 | 3.684 | 7.36 | fs_hot | yes |
| op.idd | <= 400 | idd | 381.2 | 379.3 | 372.9 | 386.1 | 380.7 | 371.9 | 386.1 | fs_hot | yes |
| op.hold_j_headroom | >= 0 | error | 0.02771 | -0.1592 | 0.03689 | 0.003544 | 0.2708 | 0.1139 | -0.1592 | ss_hot | no |
| op.hold_j_margin | >= 0 | error | 0.5148 | 0.4947 | 0.4379 | 0.602 | 0.4124 | 0.4154 | 0.4124 | ff_cold | yes |
| op.hold_m2_margin | >= 0 | error | 0.1276 | 0.01952 | 0.09742 | 0.02925 | 0.2348 | 0.09378 | 0.01952 | ss_hot | yes |
| op.hold_a1_swing_margin | >= 0 | error | 0.2653 | 0.1664 | 0.1022 | 0.3656 | 0.3578 | 0.0646 | 0.0646 | sf_cold | yes |
| op.sink_margin | >= 0 | settle | 0.1019 | 0.06005 | 0.05803 | 0.1584 | 0.1505 | 0.04768 | 0.04768 | sf_cold | yes |
| op.hold_sink_margin | >= 0 | settle | 0.01217 | -0.05909 | -0.08221 | 0.08142 | 0.08868 | -0.02313 | -0.08221 | ss_cold | no |
| noise.held_na | minimised |  | 118.8 | 113.8 | 89.37 | 139.5 | 122.7 | 91.3 | 139.5 | fs_hot |  |
