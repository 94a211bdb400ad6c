# si_core_sky130: the Pareto front

Made by `almsi size specs/si_core_sky130.yaml --seed 1 --optimizer scipy-de` with scipy-de. Each row is a feasible candidate that no other feasible candidate beats in every one of noise.held_na, op.tau, op.idd, each the worst over the corners, sorted by pymoo's non-dominated sorting and simulated again from scratch for this table.

| trial | noise.held_na | op.tau | op.idd | feasible | a1_pair_w | a1_pair_l | a1_cascode_w | a1_mirror_w | replica_units | ms_w | ms_l | ms_units | cm_l | cm_units |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 71 | 404.9 | 7.909 | 215.1 | yes | 10 | 0.5 | 3.5 | 2.5 | 4 | 2.5 | 0.75 | 4 | 17.5 | 2 |
| 60 | 407.4 | 7.191 | 215.1 | yes | 13.5 | 0.5 | 3.5 | 2.5 | 4 | 3.5 | 0.75 | 4 | 16 | 2 |
| 64 | 411.5 | 7.111 | 215.2 | yes | 13.5 | 0.5 | 6.5 | 2.5 | 4 | 4 | 0.75 | 4 | 16 | 2 |
| 83 | 436.2 | 7.119 | 215.1 | yes | 7 | 0.75 | 3 | 2 | 4 | 3.5 | 0.75 | 4 | 15.5 | 2 |
| 43 | 455.3 | 6.942 | 215.1 | yes | 18 | 1 | 2.5 | 6 | 4 | 5.5 | 1 | 6 | 15.5 | 2 |
| 34 | 476.3 | 5.953 | 215.1 | yes | 8 | 1 | 4 | 2.5 | 4 | 4.5 | 1 | 2 | 13.5 | 2 |
| 85 | 495.3 | 5.837 | 215.2 | yes | 8.5 | 1 | 7.5 | 3.5 | 4 | 6.5 | 0.75 | 6 | 12 | 2 |
| 86 | 497.7 | 5.929 | 215.1 | yes | 6.5 | 0.75 | 4 | 5 | 4 | 4 | 1 | 2 | 13.5 | 2 |
| 1 | 501.8 | 6.776 | 215.1 | yes | 4 | 1 | 4 | 2 | 4 | 3.5 | 1 | 2 | 15 | 2 |
| 2 | 516.8 | 6.111 | 215.1 | yes | 4 | 1 | 4 | 2 | 4 | 4 | 1 | 2 | 13.5 | 2 |
| 3 | 534.8 | 5.47 | 215.1 | yes | 4 | 1 | 4 | 2 | 4 | 4.5 | 1 | 2 | 12 | 2 |
| 19 | 543.4 | 5.216 | 215.1 | yes | 4 | 1 | 4 | 2 | 4 | 4 | 1 | 2 | 11.5 | 2 |
| 4 | 547.2 | 5.15 | 215.1 | yes | 4 | 1 | 4 | 2 | 4 | 5.5 | 1 | 2 | 11 | 2 |
| 5 | 568.2 | 4.674 | 215.1 | yes | 4 | 1 | 4 | 2 | 4 | 6.5 | 1 | 2 | 19.5 | 1 |
| 6 | 591.8 | 4.24 | 215.1 | yes | 4 | 1 | 4 | 2 | 4 | 4.5 | 1 | 4 | 16.5 | 1 |
