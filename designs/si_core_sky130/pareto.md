# si_core_sky130: the Pareto front

Made by `almsi size specs/si_core_sky130.yaml --seed 1` with optuna-tpe. Each row is a feasible candidate that no other feasible candidate beats in every one of noise.held_na, op.tau, op.idd, each the worst over the corners, sorted by pymoo's non-dominated sorting and simulated again from scratch for this table.

| trial | noise.held_na | op.tau | op.idd | feasible | a1_pair_w | a1_pair_l | a1_cascode_w | a1_mirror_w | replica_units | ms_w | ms_l | ms_units | cm_l | cm_units |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 74 | 382.2 | 7.755 | 215.2 | yes | 13.5 | 0.5 | 7.5 | 1 | 4 | 6.5 | 1.5 | 4 | 15.5 | 2 |
| 80 | 388.9 | 7.661 | 215.2 | yes | 15.5 | 0.5 | 7.5 | 1.5 | 4 | 6.5 | 1.5 | 4 | 15.5 | 2 |
| 81 | 391.5 | 6.848 | 215.2 | yes | 16.5 | 0.5 | 6.5 | 1 | 4 | 5.5 | 1.5 | 4 | 14 | 2 |
| 84 | 401.8 | 6.783 | 215.2 | yes | 17.5 | 0.75 | 6.5 | 1 | 4 | 6 | 1.25 | 4 | 14.5 | 2 |
| 62 | 423.2 | 6.931 | 215.2 | yes | 7.5 | 0.75 | 5.5 | 1 | 4 | 5.5 | 1.25 | 2 | 15 | 2 |
| 63 | 425.1 | 7.965 | 215.1 | yes | 10 | 1 | 2.5 | 2.5 | 4 | 4 | 1 | 4 | 17.5 | 2 |
| 58 | 442.5 | 6.906 | 215.1 | yes | 6.5 | 0.75 | 3.5 | 2 | 4 | 6 | 1.25 | 4 | 14 | 2 |
| 66 | 466.4 | 5 | 215.2 | yes | 7 | 0.5 | 6.5 | 1.5 | 4 | 6.5 | 1.5 | 2 | 21.5 | 1 |
| 87 | 493.6 | 4.574 | 215.2 | yes | 8 | 0.5 | 7 | 2.5 | 4 | 6 | 1.25 | 6 | 16 | 1 |
| 1 | 501.8 | 6.776 | 215.1 | yes | 4 | 1 | 4 | 2 | 4 | 3.5 | 1 | 2 | 15 | 2 |
| 2 | 516.8 | 6.111 | 215.1 | yes | 4 | 1 | 4 | 2 | 4 | 4 | 1 | 2 | 13.5 | 2 |
| 69 | 523.4 | 4.565 | 215.1 | yes | 4.5 | 0.75 | 3.5 | 1.5 | 4 | 5.5 | 1.25 | 2 | 19.5 | 1 |
| 6 | 591.8 | 4.24 | 215.1 | yes | 4 | 1 | 4 | 2 | 4 | 4.5 | 1 | 4 | 16.5 | 1 |
