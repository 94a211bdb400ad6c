import logging
import math
import warnings

import numpy as np
import optuna

PENALTY = 1e9       # single-objective cost of an infeasible point, times one plus its violations
FAILED = 1e12       # cost of a failed point, above every infeasible one


class BudgetSpent(Exception):
    pass


def worker_seed(seed, worker):
    """A sampler seed of its own for each worker that shares a study, so no two propose the same points."""
    return int(np.random.SeedSequence([seed, worker]).generate_state(1)[0])


def rounded(variable, value):
    if variable.kind == "integer":
        step = int(variable.step or 1)
        return int(variable.low + round((value - variable.low) / step) * step)
    if variable.step is not None:
        value = variable.low + round((value - variable.low) / variable.step) * variable.step
    return float(f"{min(max(value, variable.low), variable.high):.9g}")


# UNIT CUBE

def decode(variable, unit):
    """A value of the variable from a coordinate in [0, 1], on a log scale for a log range."""
    unit = min(max(float(unit), 0.0), 1.0)
    if variable.kind == "log":
        value = math.exp(math.log(variable.low) + unit * (math.log(variable.high) - math.log(variable.low)))
    else:
        value = variable.low + unit * (variable.high - variable.low)
    value = rounded(variable, value)
    return min(value, variable.high) if variable.kind != "integer" else min(value, int(variable.high))


def encode(variable, value):
    if variable.high == variable.low:
        return 0.5
    if variable.kind == "log":
        return (math.log(value) - math.log(variable.low)) / (math.log(variable.high) - math.log(variable.low))
    return (value - variable.low) / (variable.high - variable.low)


def filled(variables, starts, rows, rng):
    """The starting points in the unit cube, then uniform draws up to rows."""
    points = [[encode(variable, start[variable.name]) for variable in variables] for start in starts[:rows]]
    if len(points) < rows:
        points += rng.random((rows - len(points), len(variables))).tolist()
    return np.array(points)


def scalar_cost(outcome):
    """One number for a single-objective method: the first objective when feasible, then by violation."""
    if outcome is None:
        return FAILED
    objectives, violations = outcome
    excess = sum(value for value in violations if value > 0)
    if excess > 0:
        return PENALTY * (1 + excess)
    if abs(objectives[0]) >= PENALTY:
        raise ValueError(f"objective {objectives[0]:g} is too large for the penalty of infeasible points ({PENALTY:g})")
    return objectives[0]


# METHODS

class Optimizer:
    """Asks candidates in batches and is told their outcomes in candidate order.

    evaluate_batch takes [(number, values)] and returns one outcome a candidate: None for a failed
    candidate, otherwise (objectives, violations), a violation being above 0 when its target is missed.
    """

    def __init__(self, variables, objectives, targets, seed, batch, starts=(), storage=None, study_name=None,
                 worker=0, shared=False):
        self.variables = list(variables)
        self.objectives = objectives
        self.targets = targets
        self.seed = seed
        self.batch = batch
        self.starts = list(starts)
        self.numbered = 0

    def values(self, unit_row):
        return {variable.name: decode(variable, unit) for variable, unit in zip(self.variables, unit_row)}

    def number(self):
        self.numbered += 1
        return self.numbered - 1

    def run(self, budget, evaluate_batch):
        done = 0
        while done < budget:
            asked = self.ask(min(self.batch, budget - done))
            for (number, _), outcome in zip(asked, evaluate_batch(asked)):
                self.tell(number, outcome)
            done += len(asked)


class OptunaMethod(Optimizer):
    def __init__(self, variables, objectives, targets, seed, batch, starts=(), storage=None, study_name=None,
                 worker=0, shared=False):
        super().__init__(variables, objectives, targets, seed, batch, starts)
        optuna.logging.set_verbosity(logging.WARNING)
        self.by_name = {variable.name: variable for variable in self.variables}
        self.distributions = {variable.name: self.distribution(variable) for variable in self.variables}
        self.study = optuna.create_study(
            storage=storage, study_name=study_name, sampler=self.sampler(worker_seed(seed, worker)),
            directions=["minimize"] * objectives, load_if_exists=shared,
        )
        if worker == 0:
            for start in self.starts:
                self.study.enqueue_trial({name: start[name] for name in self.distributions})
        self.asked = {}

    @staticmethod
    def distribution(variable):
        if variable.kind == "integer":
            return optuna.distributions.IntDistribution(int(variable.low), int(variable.high), step=int(variable.step or 1))
        if variable.kind == "log":
            return optuna.distributions.FloatDistribution(variable.low, variable.high, log=True)
        return optuna.distributions.FloatDistribution(variable.low, variable.high, step=variable.step)

    def ask(self, count):
        batch = []
        for _ in range(count):
            trial = self.study.ask(self.distributions)
            self.asked[trial.number] = trial
            values = {name: rounded(self.by_name[name], trial.params[name]) for name in self.distributions}
            batch.append((trial.number, values))
        return batch

    def tell(self, number, outcome):
        trial = self.asked.pop(number)
        if outcome is None:
            self.study.tell(trial, state=optuna.trial.TrialState.FAIL)
            return
        objectives, violations = outcome
        for index, value in enumerate(violations):
            trial.set_constraint(f"target_{index}", value)
        self.study.tell(trial, [float(value) for value in objectives])


class OptunaTPE(OptunaMethod):
    name = "optuna-tpe"

    def sampler(self, seed):
        return optuna.samplers.TPESampler(seed=seed)


class OptunaNSGA2(OptunaMethod):
    name = "optuna-nsga2"

    def sampler(self, seed):
        return optuna.samplers.NSGAIISampler(seed=seed, population_size=self.batch)


class OptunaRandom(OptunaMethod):
    """Seeded random search, the baseline that the analytic seed is measured against."""

    name = "optuna-random"

    def sampler(self, seed):
        return optuna.samplers.RandomSampler(seed=seed)


class PymooNSGA2(Optimizer):
    name = "pymoo-nsga2"

    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        from pymoo.algorithms.moo.nsga2 import NSGA2
        from pymoo.core.problem import Problem
        from pymoo.core.termination import NoTermination

        rng = np.random.default_rng(self.seed)
        self.problem = Problem(n_var=len(self.variables), n_obj=self.objectives, n_ieq_constr=self.targets,
                               xl=0.0, xu=1.0)
        self.algorithm = NSGA2(pop_size=self.batch, n_offsprings=self.batch, eliminate_duplicates=False,
                               sampling=filled(self.variables, self.starts, self.batch, rng))
        self.algorithm.setup(self.problem, termination=NoTermination(), seed=self.seed, verbose=False)

    def run(self, budget, evaluate_batch):
        from pymoo.core.evaluator import Evaluator
        from pymoo.problems.static import StaticProblem

        done = 0
        while done < budget:
            population = self.algorithm.ask()
            rows = population.get("X")[:budget - done]
            asked = [(self.number(), self.values(row)) for row in rows]
            outcomes = evaluate_batch(asked)
            done += len(asked)
            if len(rows) < len(population):
                break

            objectives = np.full((len(rows), self.objectives), FAILED)
            violations = np.full((len(rows), self.targets), FAILED)
            for index, outcome in enumerate(outcomes):
                if outcome is not None:
                    objectives[index] = outcome[0]
                    violations[index] = outcome[1]
            known = {"F": objectives}
            if self.targets:
                known["G"] = violations
            Evaluator().eval(StaticProblem(self.problem, **known), population)
            self.algorithm.tell(infills=population)


class ScipyDE(Optimizer):
    """scipy's differential evolution on the first objective, infeasible points ranked by their violations.

    Each generation goes through evaluate_batch in slices of one batch, and the run stops once the
    budget is spent. A population that has converged is started again from fresh draws.
    """

    name = "scipy-de"

    def run(self, budget, evaluate_batch):
        from scipy.optimize import differential_evolution

        rng = np.random.default_rng(self.seed)
        rows = self.batch * math.ceil(max(5, len(self.variables)) / self.batch)
        spent = 0

        def generation(function, population):
            nonlocal spent
            costs = []
            population = list(population)
            for first in range(0, len(population), self.batch):
                if spent >= budget:
                    raise BudgetSpent
                chunk = population[first:first + self.batch][:budget - spent]
                asked = [(self.number(), self.values(row)) for row in chunk]
                costs += [scalar_cost(outcome) for outcome in evaluate_batch(asked)]
                spent += len(asked)
            if len(costs) < len(population):
                raise BudgetSpent
            return costs

        starts = self.starts
        while spent < budget:
            init = filled(self.variables, starts, rows, rng)
            starts = []
            try:
                with warnings.catch_warnings():
                    warnings.simplefilter("ignore", UserWarning)
                    differential_evolution(lambda unit: 0.0, [(0.0, 1.0)] * len(self.variables), init=init,
                                           rng=rng, maxiter=budget, polish=False, updating="deferred",
                                           workers=generation, tol=0, atol=0)
            except BudgetSpent:
                break


OPTIMIZERS = {method.name: method for method in (OptunaTPE, OptunaNSGA2, PymooNSGA2, ScipyDE, OptunaRandom)}


def make_optimizer(name, variables, objectives, targets, seed, batch, starts=(), storage=None, study_name=None,
                   worker=0, shared=False):
    if name not in OPTIMIZERS:
        raise ValueError(f"unknown optimizer {name!r}; offered: {', '.join(OPTIMIZERS)}")
    if shared and not issubclass(OPTIMIZERS[name], OptunaMethod):
        raise ValueError(f"{name} keeps no study, so it cannot share one; the Optuna methods can")
    return OPTIMIZERS[name](variables, objectives, targets, seed, batch, starts, storage, study_name, worker, shared)
