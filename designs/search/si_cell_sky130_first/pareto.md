# si_cell_sky130_first: the Pareto front

Made by `almsi size specs/si_cell_sky130_first.yaml --seed 1` with optuna-tpe. Each row is a feasible candidate that no other feasible candidate beats in every one of noise.held_na, op.tau, op.idd, each the worst over the corners, sorted by pymoo's non-dominated sorting and simulated again from scratch for this table.

No candidate was feasible, so the front is empty.
