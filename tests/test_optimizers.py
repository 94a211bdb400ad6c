import csv
import math
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from almsi import cli, optimize, pareto
from almsi.evaluate import Measured
from almsi.spec import Target, Variable, load_spec

CASES = Path(__file__).parent / "cases"
TINY = CASES / "tiny"
ROOT = Path(__file__).parent.parent
SPEC = TINY / "tiny_pareto.yaml"
OUTPUTS = ("corners.md", "corners.csv", "sizing.yaml", "tiny_pareto.spice", "pareto.md", "pareto.csv", "pareto.png")


def run(root, optimizer, jobs=2, seed=None, spec_path=SPEC):
    work, designs = root / "work", root / "designs"
    arguments = ["size", str(spec_path), "--work", str(work), "--designs", str(designs), "--jobs", str(jobs),
                 "--optimizer", optimizer]
    if seed is not None:
        arguments += ["--seed", str(seed)]
    assert cli.main(arguments) == 0
    spec = load_spec(spec_path)
    output = spec.name if optimizer == spec.optimizer else f"{spec.name}-{optimizer}"
    return work / spec.name / optimizer / f"seed_{seed if seed is not None else spec.seed}", designs / output


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("optimizers")
    path = sys.path[:]
    sys.path.insert(0, str(TINY))
    try:
        found = {}
        for name in optimize.OPTIMIZERS:
            found[name, "first"] = run(root / name / "first", name, jobs=2)
            found[name, "again"] = run(root / name / "again", name, jobs=1)
            found[name, "other"] = run(root / name / "other", name, jobs=2, seed=4)
        return found
    finally:
        sys.path[:] = path


# EVERY OPTIMIZER

@pytest.mark.parametrize("name", list(optimize.OPTIMIZERS))
def test_the_same_seed_gives_byte_identical_tables(runs, name):
    (work, designs), (work_again, designs_again) = runs[name, "first"], runs[name, "again"]
    for output in OUTPUTS:
        assert (designs / output).read_bytes() == (designs_again / output).read_bytes(), output
    assert (work / "trials.csv").read_bytes() == (work_again / "trials.csv").read_bytes()


@pytest.mark.parametrize("name", list(optimize.OPTIMIZERS))
def test_another_seed_gives_another_trial_sequence(runs, name):
    (work, _), (work_other, _) = runs[name, "first"], runs[name, "other"]
    assert (work / "trials.csv").read_bytes() != (work_other / "trials.csv").read_bytes()


@pytest.mark.parametrize("name", list(optimize.OPTIMIZERS))
def test_the_budget_is_spent_exactly(runs, name):
    work, _ = runs[name, "first"]
    assert [int(row["trial"]) for row in rows(work / "trials.csv")] == list(range(12))


@pytest.mark.parametrize("name", list(optimize.OPTIMIZERS))
def test_the_first_trials_are_the_starting_points(runs, name):
    sys.path.insert(0, str(TINY))
    try:
        import tiny_start
    finally:
        sys.path.remove(str(TINY))
    spec = load_spec(SPEC)
    starts = tiny_start.points(spec, 2, spec.seed, None)
    work, _ = runs[name, "first"]
    trials = rows(work / "trials.csv")
    for start, trial in zip(starts, trials):
        assert (int(trial["r"]), float(trial["w"])) == (start["r"], start["w"])


def test_the_optimizers_differ_past_the_starting_points(runs):
    """TPE starts with ten random trials, so on this budget its sequence is optuna-random's."""
    sequences = {name: (runs[name, "first"][0] / "trials.csv").read_text().split("\n", 3)[3] for name in optimize.OPTIMIZERS}
    assert sequences["optuna-tpe"] == sequences["optuna-random"]
    del sequences["optuna-random"]
    assert len(set(sequences.values())) == len(sequences)


# PARETO TABLE

def dominated(point, others):
    return any(all(o <= p for o, p in zip(other, point)) and any(o < p for o, p in zip(other, point)) for other in others)


@pytest.mark.parametrize("name", list(optimize.OPTIMIZERS))
def test_the_front_is_the_feasible_trials_that_none_dominates(runs, name):
    work, designs = runs[name, "first"]
    trials = [row for row in rows(work / "trials.csv") if row["feasible"] == "yes"]
    points = {int(row["trial"]): (float(row["tiny_op.idd"]), float(row["tiny_op.vout"])) for row in trials}
    expected = sorted(number for number, point in points.items()
                      if not dominated(point, [other for key, other in points.items() if key != number]))
    front = rows(designs / "pareto.csv")
    assert expected and sorted(int(row["trial"]) for row in front) == expected


@pytest.mark.parametrize("name", ["optuna-tpe", "pymoo-nsga2"])
def test_each_front_row_was_simulated_again(runs, name):
    work, designs = runs[name, "first"]
    trials = {row["trial"]: row for row in rows(work / "trials.csv")}
    for row in rows(designs / "pareto.csv"):
        folder = work / "pareto" / f"trial_{int(row['trial']):04d}" / "tiny_op"
        assert sorted(path.name for path in folder.iterdir()) == ["ff_cold", "ss_hot", "tt"]
        for figure in ("tiny_op.idd", "tiny_op.vout"):
            assert float(row[figure]) == pytest.approx(float(trials[row["trial"]][figure]), rel=1e-3)
    assert (designs / "pareto.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def measured(label, figures, failure=None):
    return Measured(label, Path("."), {}, {"tt": figures}, failure)


@pytest.fixture
def small_spec():
    spec = load_spec(SPEC)
    return spec.__class__(**{**spec.__dict__, "corners": spec.corners[:1],
                             "targets": (Target("tiny_op.idd", None, 300, "idd", 50.0),)})


def test_front_numbers_in_both_orders(small_spec):
    told = [
        (0, measured("a", {"tiny_op.idd": 100, "tiny_op.vout": 1.0})),
        (1, measured("b", {"tiny_op.idd": 200, "tiny_op.vout": 0.9})),
        (2, measured("c", {"tiny_op.idd": 200, "tiny_op.vout": 1.0})),       # dominated by 0
        (3, measured("d", {"tiny_op.idd": 50, "tiny_op.vout": 0.8})),        # best in both, past the idd bound? no
        (4, measured("e", {"tiny_op.idd": 301, "tiny_op.vout": 0.1})),       # just past the idd bound
        (5, measured("f", {"tiny_op.idd": 10, "tiny_op.vout": 0.1}, failure="ngspice abort")),
    ]
    assert pareto.front_numbers(small_spec, told) == [3]
    told[3] = (3, measured("d", {"tiny_op.idd": 150, "tiny_op.vout": 0.8}))
    assert pareto.front_numbers(small_spec, told) == [0, 3]
    assert pareto.front_numbers(small_spec, told[::-1]) == [0, 3]


def test_no_feasible_candidate_gives_an_empty_front(small_spec):
    told = [(0, measured("a", {"tiny_op.idd": 400, "tiny_op.vout": 1.0}))]
    assert pareto.front_numbers(small_spec, told) == []


# BAD INPUT

def test_an_unknown_optimizer_on_the_command_line_names_those_offered(tmp_path, capsys):
    arguments = ["size", str(SPEC), "--work", str(tmp_path / "work"), "--optimizer", "annealing"]
    assert cli.main(arguments) == 2
    message = capsys.readouterr().err
    assert "unknown optimizer 'annealing'" in message
    for name in optimize.OPTIMIZERS:
        assert name in message
    assert not (tmp_path / "work").exists()


def test_a_method_without_a_study_cannot_share_one():
    with pytest.raises(ValueError, match="cannot share"):
        optimize.make_optimizer("pymoo-nsga2", [Variable("w", 1, 2, "linear")], 1, 0, 1, 4, storage="sqlite://",
                                shared=True)


# UNIT CUBE AND COSTS

def test_decode_keeps_steps_from_the_low_end_and_the_range():
    integer = Variable("n", 2, 6, "integer", 2)
    assert [optimize.decode(integer, unit) for unit in (0, 0.24, 0.26, 1, 1.5, -1)] == [2, 2, 4, 6, 6, 2]
    linear = Variable("w", 1.25, 3.25, "linear", 0.5)
    assert [optimize.decode(linear, unit) for unit in (0, 0.1, 0.2, 1)] == [1.25, 1.25, 1.75, 3.25]


def test_a_log_range_is_decoded_on_a_log_scale():
    variable = Variable("c", 1e-12, 1e-10, "log")
    assert optimize.decode(variable, 0.5) == pytest.approx(1e-11)
    assert optimize.encode(variable, 1e-11) == pytest.approx(0.5)
    assert optimize.decode(variable, 1) == pytest.approx(1e-10)


def test_costs_rank_feasible_then_infeasible_then_failed_in_both_orders():
    feasible = ([120.0], [-0.5])
    near = ([10.0], [0.01])
    far = ([5.0], [0.5])
    costs = [optimize.scalar_cost(outcome) for outcome in (feasible, near, far, None)]
    assert costs == sorted(costs)
    assert optimize.scalar_cost(([100.0], [0.0])) == 100.0
    assert optimize.scalar_cost(([200.0], [-0.1])) > optimize.scalar_cost(([100.0], [-0.1]))
    assert optimize.scalar_cost(([1.0], [0.3, 0.2])) > optimize.scalar_cost(([1.0], [0.2, 0.2]))
    assert optimize.scalar_cost(([1.0], [0.2, 0.3])) > optimize.scalar_cost(([1.0], [0.2, 0.2]))


def test_an_objective_as_large_as_the_penalty_fails():
    with pytest.raises(ValueError, match="too large"):
        optimize.scalar_cost(([optimize.PENALTY], [0.0]))


# THE LINES AS CONSTRAINTS

# A toy of four lines that pull against the objective: x_i >= 0.8 in units of 0.1, while the objective, the
# sum of the x_i, is least at 0. One uniform draw meets all four with probability 0.2^4 = 0.0016, so 96
# draws of seeded random search (seed 1) find none, and a method finds one only by driving the summed
# shortfall down.
TOY_LINES = 4
TOY_BUDGET = 96


def toy_run(method, seed=1):
    variables = [Variable(f"x{index}", 0.0, 1.0, "linear", 0.01) for index in range(TOY_LINES)]
    told = []

    def evaluate_batch(asked):
        outcomes = []
        for _, values in asked:
            x = [values[variable.name] for variable in variables]
            outcomes.append(([sum(x)], [(0.8 - value) / 0.1 for value in x]))
        told.extend(outcomes)
        return outcomes

    optimize.make_optimizer(method, variables, 1, TOY_LINES, seed, 8).run(TOY_BUDGET, evaluate_batch)
    return told


def toy_shortfall(outcome):
    return sum(value for value in outcome[1] if value > 0)


def test_the_toy_is_out_of_reach_of_random_search():
    told = toy_run("optuna-random")
    assert len(told) == TOY_BUDGET and min(toy_shortfall(outcome) for outcome in told) > 0


@pytest.mark.parametrize("method", [
    "optuna-tpe", "optuna-nsga2", "scipy-de",
    pytest.param("pymoo-nsga2", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss almsi:search:pymoo_toy: with a population of one batch the least shortfall is 1.7 after "
        "96 candidates"))),
])
def test_a_constrained_search_drives_the_shortfall_to_zero_then_lowers_the_objective(method):
    told = toy_run(method)
    assert len(told) == TOY_BUDGET
    first = next((index for index, outcome in enumerate(told) if toy_shortfall(outcome) == 0), None)
    assert first is not None, f"least shortfall {min(toy_shortfall(outcome) for outcome in told):.2f}"
    feasible = [outcome[0][0] for outcome in told[first:] if toy_shortfall(outcome) == 0]
    assert min(feasible) < feasible[0]


def test_a_point_just_past_a_line_is_told_as_infeasible_to_optuna():
    """0.8 - 0.79 = 0.01 past, in units of 0.1: the trial carries +0.1 and is left out of the best trials."""
    import optuna

    variables = [Variable("x0", 0.0, 1.0, "linear", 0.01)]
    method = optimize.make_optimizer("optuna-tpe", variables, 1, 1, 1, 2)
    (near, _), (far, _) = method.ask(2)
    method.tell(near, ([0.79], [(0.8 - 0.79) / 0.1]))
    method.tell(far, ([0.8], [(0.8 - 0.8) / 0.1]))
    trials = method.study.get_trials(states=[optuna.trial.TrialState.COMPLETE])
    assert [trial.constraints for trial in trials] == [{"target_0": pytest.approx(0.1, abs=1e-9)}, {"target_0": 0.0}]
    assert [trial.number for trial in method.study.best_trials] == [far]


# ANALYTIC SEED

def test_a_reported_figure_follows_the_simulation_and_not_the_seed(tmp_path, monkeypatch):
    """Two decks, one adding 0.1 V to the output level, with the same starting points: the first trial
    is the same point in both runs, and its reported level moves by the offset."""
    monkeypatch.syspath_prepend(str(TINY))
    work, _ = run(tmp_path / "plain", "optuna-tpe")
    work_offset, _ = run(tmp_path / "offset", "optuna-tpe", spec_path=TINY / "tiny_pareto_offset.yaml")
    first, offset = rows(work / "trials.csv")[0], rows(work_offset / "trials.csv")[0]
    assert (first["r"], first["w"]) == (offset["r"], offset["w"])
    assert float(offset["tiny_op.vout"]) - float(first["tiny_op.vout"]) == pytest.approx(0.1, abs=1e-3)


# RESUME

def command(work, designs):
    return [sys.executable, "-m", "almsi.cli", "size", str(SPEC), "--work", str(work), "--designs", str(designs),
            "--jobs", "1", "--optimizer", "pymoo-nsga2"]


STALL_AFTER = 15      # simulations that the killed run finishes; the run makes 36 and the chosen point's
POLLS = 3000          # checks, 0.1 s apart, for the stalled simulation


def kept(work):
    return sorted(path.name for path in (work / "cache").rglob("*.json"))


def test_a_killed_run_resumes_from_the_cache_with_the_same_tables(tmp_path, runs):
    """The first run finds the stand-in ngspice of tests/cases/tiny/stall first on its PATH, which holds the
    run at its sixteenth simulation; the test kills it there, so the kill does not race the machine's speed."""
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join([str(TINY), str(ROOT)])}
    stall = tmp_path / "stall"
    stall.mkdir()
    stalled = {**environment, "PATH": os.pathsep.join([str(TINY / "stall"), environment["PATH"]]),
               "REAL_NGSPICE": shutil.which("ngspice"), "STALL_DIR": str(stall), "STALL_AFTER": str(STALL_AFTER)}
    work, designs = tmp_path / "work", tmp_path / "designs"
    process = subprocess.Popen(command(work, designs), env=stalled, start_new_session=True,
                               stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    for _ in range(POLLS):
        if (stall / "stalled").exists() or process.poll() is not None:
            break
        time.sleep(0.1)
    ended = process.poll()
    os.killpg(process.pid, signal.SIGKILL)
    _, error = process.communicate()
    assert ended is None, f"the run ended before its simulation {STALL_AFTER + 1}: {error}"
    assert (stall / "stalled").exists(), f"the run did not reach its simulation {STALL_AFTER + 1} in {POLLS} polls"
    before = kept(work)
    assert len(before) == STALL_AFTER
    assert not (designs / "tiny_pareto-pymoo-nsga2").exists()

    refused = subprocess.run(command(work, designs), env=environment, capture_output=True, text=True)
    assert refused.returncode == 2 and "--resume" in refused.stderr, refused.stderr
    assert kept(work) == before

    done = subprocess.run(command(work, designs) + ["--resume"], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "made again from seed 3" in done.stderr
    summary = [line for line in done.stdout.splitlines() if "taken from the cache" in line]
    hits = int(summary[0].split(" and ")[1].split()[0])
    assert hits >= len(before)
    assert set(before) <= set(kept(work))

    # Every finished simulation was taken from the cache, and the rest were run once.
    assert len(kept(work)) == int(summary[0].split()[0]) + len(before)

    _, uninterrupted = runs["pymoo-nsga2", "first"]
    for output in OUTPUTS:
        assert (designs / "tiny_pareto-pymoo-nsga2" / output).read_bytes() == (uninterrupted / output).read_bytes(), output
