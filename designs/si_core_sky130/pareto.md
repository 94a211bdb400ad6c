# si_core_sky130: the Pareto front

Made by `almsi size specs/si_core_sky130.yaml --seed 1` with optuna-tpe. Each row is a feasible candidate that no other feasible candidate beats in every one of noise.sampled_na, op.tau, op.idd, each the worst over the corners, sorted by pymoo's non-dominated sorting and simulated again from scratch for this table.

| trial | noise.sampled_na | op.tau | op.idd | feasible | a1_pair_w | a1_pair_l | a1_cascode_w | a1_mirror_w | replica_units | ms_w | ms_l | ms_units | cm_l | cm_units |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 65 | 347.4 | 6.082 | 215.1 | yes | 6.5 | 0.5 | 4.5 | 1 | 4 | 6.5 | 0.75 | 6 | 11.5 | 2 |
| 60 | 348.4 | 6.281 | 215.1 | yes | 6.5 | 0.75 | 4.5 | 1 | 4 | 6.5 | 1 | 2 | 13.5 | 2 |
| 72 | 350 | 5.63 | 215.2 | yes | 9.5 | 0.5 | 5 | 1 | 4 | 5 | 0.5 | 6 | 11.5 | 2 |
| 94 | 352.5 | 5.324 | 215.1 | yes | 14 | 0.5 | 4 | 1 | 4 | 5 | 0.5 | 6 | 11 | 2 |
| 49 | 355.9 | 6.722 | 215.1 | yes | 11 | 0.75 | 3.5 | 4 | 4 | 1.5 | 0.75 | 4 | 15.5 | 2 |
| 89 | 363 | 5.783 | 215.1 | yes | 6 | 0.5 | 3.5 | 1 | 4 | 6.5 | 0.5 | 6 | 11 | 2 |
| 91 | 373.8 | 5.138 | 215.2 | yes | 8 | 0.5 | 5.5 | 1 | 4 | 6 | 0.5 | 6 | 10 | 2 |
| 58 | 413 | 6.081 | 215.1 | yes | 10 | 1.25 | 2.5 | 6 | 4 | 5 | 0.75 | 2 | 14.5 | 2 |
| 37 | 413.3 | 5.852 | 215.1 | yes | 4.5 | 1.25 | 3 | 1.5 | 4 | 3.5 | 1 | 2 | 13 | 2 |
| 84 | 420.8 | 4.679 | 215.1 | yes | 5.5 | 0.5 | 3.5 | 2.5 | 4 | 6 | 1 | 2 | 10 | 2 |
| 95 | 432 | 4.336 | 215.1 | yes | 6 | 0.5 | 4.5 | 1.5 | 4 | 6.5 | 0.5 | 2 | 9 | 2 |
| 88 | 436.4 | 5.652 | 215.1 | yes | 6.5 | 0.5 | 2.5 | 6.5 | 4 | 6 | 0.5 | 6 | 10 | 2 |
| 5 | 473.6 | 4.674 | 215.1 | yes | 4 | 1 | 4 | 2 | 4 | 6.5 | 1 | 2 | 19.5 | 1 |
| 82 | 499.2 | 4.42 | 215.1 | yes | 2 | 0.5 | 4 | 1 | 4 | 4.5 | 1 | 2 | 9 | 2 |
| 6 | 501.6 | 4.24 | 215.1 | yes | 4 | 1 | 4 | 2 | 4 | 4.5 | 1 | 4 | 16.5 | 1 |
| 61 | 556.4 | 4.253 | 215.1 | yes | 3 | 1.25 | 3 | 2 | 4 | 7.5 | 1 | 2 | 8 | 2 |
