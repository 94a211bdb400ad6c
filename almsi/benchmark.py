"""The two benchmarks of the performance page: simulations to the first feasible point with and without the
analytic start, and one batch on all cores against one core. They are measured, not asserted, and the page
that they write names the command and the commit that made it."""

import argparse
import concurrent.futures
import dataclasses
import os
import shutil
import sys
import time
from pathlib import Path

from .evaluate import evaluate
from .netlist import commit_of, shown_path
from .optimize import make_optimizer
from .size import label, starting_points
from .spec import SpecError, load_spec

BASELINE = "optuna-random"


class Found(Exception):
    """Raised inside a batch once a feasible candidate has been told, to end the search early."""


@dataclasses.dataclass(frozen=True)
class Search:
    seed: int
    started: bool                 # with the analytic start
    candidates: int | None        # candidates up to and including the first feasible one; None when none was
    asked: int                    # candidates simulated in all
    extra: int                    # simulations besides the candidates', the start's characterization


def first_feasible(told, spec):
    """Position, counted from 1 in candidate order, of the first feasible candidate; None when none is."""
    for position, (_, measured) in enumerate(told, start=1):
        if measured.feasible(spec):
            return position
    return None


def runs_per_candidate(spec):
    return len(spec.benches) * len(spec.corners)


def search(spec, seed, started, budget, work, pool):
    """Seeded random search from the spec until its first feasible candidate or the budget."""
    spec = dataclasses.replace(spec, seed=seed, optimizer=BASELINE, start=spec.start if started else None)
    run = Path(work) / f"{'start' if started else 'random'}_seed_{seed}"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    starts = starting_points(spec, run)
    extra = characterization_runs(run) if started else 0
    optimizer = make_optimizer(BASELINE, spec.variables, len(spec.objectives), len(spec.targets), seed, spec.batch,
                               starts, f"sqlite:///{run / 'study.db'}", f"benchmark-{seed}")
    fixed = {name: value for name, (value, _) in spec.fixed.items()}
    told = []

    def evaluate_batch(asked):
        batch = [(label(number), fixed | values) for number, values in asked]
        measured = evaluate(spec, batch, run, pool)
        told.extend(zip([number for number, _ in asked], measured))
        if first_feasible(told, spec) is not None:
            raise Found
        return [None if found.failure is not None else (found.objectives(spec), found.violations(spec))
                for found in measured]

    try:
        optimizer.run(budget, evaluate_batch)
    except Found:
        pass
    return Search(seed, started, first_feasible(told, spec), len(told), extra)


def characterization_runs(run):
    """ngspice runs of the analytic start: one deck a folder under the run's start folder."""
    decks = sorted((run / "start").rglob("*.sp"))
    if not decks:
        raise RuntimeError(f"the analytic start left no deck under {run / 'start'}")
    return len(decks)


def batch_size(spec, cores):
    """Candidates of the timed batch: at least three for each worker, so that the last runs of a batch do not
    set its time."""
    return max(spec.batch, 3 * cores)


def batch_seconds(spec, jobs, work, count):
    """Wall time of the first count candidates of the seeded random search, without the cache, on jobs workers."""
    run = Path(work) / f"batch_jobs_{jobs}"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    optimizer = make_optimizer(BASELINE, spec.variables, len(spec.objectives), len(spec.targets), spec.seed,
                               count, (), f"sqlite:///{run / 'study.db'}", "batch")
    fixed = {name: value for name, (value, _) in spec.fixed.items()}
    batch = [(label(number), fixed | values) for number, values in optimizer.ask(count)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        start = time.perf_counter()
        measured = evaluate(spec, batch, run, pool)
        seconds = time.perf_counter() - start
    return seconds, sum(1 for found in measured if found.failure is not None)


# THE PAGE

def simulations(found, spec):
    if found.candidates is None:
        return None
    return found.candidates * runs_per_candidate(spec) + found.extra


def simulations_text(found, spec, budget):
    count = simulations(found, spec)
    if count is None:
        return f"none feasible in {budget} candidates (> {budget * runs_per_candidate(spec) + found.extra})"
    return f"{count} ({found.candidates} candidate{'' if found.candidates == 1 else 's'})"


def ratio_text(random, started, spec):
    with_start, without = simulations(started, spec), simulations(random, spec)
    if with_start is None:
        return "no feasible point with the start"
    if without is None:
        return f"above {(random.asked * runs_per_candidate(spec)) / with_start:.2f}"
    return f"{without / with_start:.2f}"


def page(spec, command, commit, budget, searches, timing, cores, count):
    runs = runs_per_candidate(spec)
    lines = [
        "# Performance",
        "",
        f"Generated by `{command}` at commit {commit}; these are measurements of one run on one machine, not tests.",
        "",
        "## Simulations to the first feasible point",
        "",
        f"The spec `{spec.path.name}` ({spec.name}), searched by seeded random search (`{BASELINE}`) with and without "
        f"the analytic start, until the first candidate that meets every target at every corner, or {budget} candidates. "
        f"A candidate is {runs} ngspice runs ({len(spec.benches)} benches at {len(spec.corners)} corners); "
        "the start adds its characterization runs at tt. Candidates are counted in the order they were asked.",
        "",
        "| Seed | Random search, simulations | Analytic start, simulations | Ratio |",
        "|---|---|---|---|",
    ]
    for seed in sorted({found.seed for found in searches}):
        random = next(found for found in searches if found.seed == seed and not found.started)
        started = next(found for found in searches if found.seed == seed and found.started)
        lines.append(f"| {seed} | {simulations_text(random, spec, budget)} | {simulations_text(started, spec, budget)} "
                     f"| {ratio_text(random, started, spec)} |")
    one, every = timing
    lines += [
        "",
        "## One batch on every core against one core",
        "",
        f"The first {count} candidates of `{BASELINE}` with seed {spec.seed} ({count * runs} ngspice runs, three or more "
        f"candidates for each worker, no cache, no screening corners), each ngspice run on one thread, timed by the wall clock.",
        "",
        "| Workers | Seconds | Failed candidates |",
        "|---|---|---|",
        f"| 1 | {one[0]:.1f} | {one[1]} |",
        f"| {cores} | {every[0]:.1f} | {every[1]} |",
        "",
        f"Speed-up on {cores} cores: {one[0] / every[0]:.2f}, an efficiency of {one[0] / every[0] / cores:.2f}.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m almsi.benchmark", description=__doc__)
    parser.add_argument("spec")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--budget", type=int, default=96, help="candidates at most for each search")
    parser.add_argument("--jobs", type=int, help="workers of the searches and of the many-core batch "
                        "(default: the cores this command may use)")
    parser.add_argument("--work", default="build/benchmark")
    parser.add_argument("--write", help="the page to write; without it the page is printed")
    arguments = parser.parse_args(argv)
    try:
        spec = load_spec(arguments.spec)
    except SpecError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if spec.start is None:
        print(f"error: {arguments.spec} has no start to compare", file=sys.stderr)
        return 2
    if arguments.budget < spec.batch:
        print(f"error: a budget of {arguments.budget} is less than one batch of {spec.batch}", file=sys.stderr)
        return 2
    cores = arguments.jobs or len(os.sched_getaffinity(0))
    command = f"python3 -m almsi.benchmark {shown_path(arguments.spec)} --seeds {' '.join(map(str, arguments.seeds))} " \
              f"--budget {arguments.budget} --jobs {cores}"
    commit = commit_of(Path(__file__).resolve().parent.parent)

    searches = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=cores) as pool:
        for seed in arguments.seeds:
            for started in (False, True):
                found = search(spec, seed, started, arguments.budget, arguments.work, pool)
                print(f"seed {seed}, {'analytic start' if started else 'random search'}: "
                      f"{simulations_text(found, spec, arguments.budget)}", file=sys.stderr)
                searches.append(found)
    count = batch_size(spec, cores)
    timing = (batch_seconds(spec, 1, arguments.work, count), batch_seconds(spec, cores, arguments.work, count))
    text = page(spec, command, commit, arguments.budget, searches, timing, cores, count)
    if arguments.write:
        Path(arguments.write).write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
