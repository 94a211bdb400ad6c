"""The benchmarks of the performance page, one section each: simulations to the first feasible point with and
without the analytic start (start), one batch on all cores against one core (batch), and the optimizers
on one spec with and without its screening corners (methods). They are measured, not asserted; each
section names the command and the commit that made it, and writing one section keeps the others."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

from .evaluate import evaluate
from .netlist import commit_of, shown_path
from .optimize import OPTIMIZERS, make_optimizer
from .size import choose, label, missed_targets, outcome, starting_points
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


def fresh_folder(path):
    """An empty run folder; an earlier one of the same name is removed."""
    path = Path(path)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def study_optimizer(spec, method, seed, batch, starts, run, study):
    """The method on the spec's variables, its study kept in the run folder."""
    return make_optimizer(method, spec.variables, len(spec.objectives), len(spec.targets), seed, batch, starts,
                          f"sqlite:///{run / 'study.db'}", study)


def search(spec, seed, started, budget, work, pool):
    """Seeded random search from the spec until its first feasible candidate or the budget."""
    spec = dataclasses.replace(spec, seed=seed, optimizer=BASELINE, start=spec.start if started else None)
    run = fresh_folder(Path(work) / f"{'start' if started else 'random'}_seed_{seed}")
    starts = starting_points(spec, run)
    extra = characterization_runs(run) if started else 0
    optimizer = study_optimizer(spec, BASELINE, seed, spec.batch, starts, run, f"benchmark-{seed}")
    fixed = {name: value for name, (value, _) in spec.fixed.items()}
    told = []

    def evaluate_batch(asked):
        batch = [(label(number), fixed | values) for number, values in asked]
        measured = evaluate(spec, batch, run, pool)
        told.extend(zip([number for number, _ in asked], measured))
        if first_feasible(told, spec) is not None:
            raise Found
        return [outcome(spec, found) for found in measured]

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
    run = fresh_folder(Path(work) / f"batch_jobs_{jobs}")
    optimizer = study_optimizer(spec, BASELINE, spec.seed, count, (), run, "batch")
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


def generated(command, commit):
    return f"Generated by `{command}` at commit {commit}; a measurement of one run on one machine, not a test."


def start_section(spec, command, commit, budget, searches):
    runs = runs_per_candidate(spec)
    lines = [
        "## Simulations to the first feasible point",
        "",
        generated(command, commit),
        "",
        f"The spec `{spec.path.name}` ({spec.name}), searched by seeded random search (`{BASELINE}`) with and without "
        f"the analytic start, until the first candidate that meets every target at every corner, or {budget} candidates. "
        f"A candidate is {runs} simulations ({len(spec.benches)} benches at {len(spec.corners)} corners, a simulation "
        "being one bench at one corner, one job of the pool, which may run more than one ngspice deck); "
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
    return "\n".join(lines) + "\n"


def batch_section(spec, command, commit, timing, cores, count):
    runs = runs_per_candidate(spec)
    one, every = timing
    lines = [
        "## One batch on every core against one core",
        "",
        generated(command, commit),
        "",
        f"The first {count} candidates of `{BASELINE}` with seed {spec.seed} on `{spec.path.name}` ({count * runs} "
        f"simulations of one bench at one corner, three or more candidates for each worker, no cache, no screening "
        "corners), each ngspice run on "
        "one thread, timed by the wall clock.",
        "",
        "| Workers | Seconds | Failed candidates |",
        "|---|---|---|",
        f"| 1 | {one[0]:.1f} | {one[1]} |",
        f"| {cores} | {every[0]:.1f} | {every[1]} |",
        "",
        f"Speed-up on {cores} cores: {one[0] / every[0]:.2f}, an efficiency of {one[0] / every[0] / cores:.2f}.",
    ]
    return "\n".join(lines) + "\n"


# THE OPTIMIZERS ON ONE SPEC

@dataclasses.dataclass(frozen=True)
class Trace:
    """One search of the methods section: per candidate in the order asked, (simulations run, feasible,
    summed shortfall in target scales, screened out)."""
    method: str
    seed: int
    screened: bool
    candidates: tuple
    missed: str                   # the lines that the least-shortfall candidate misses, as the sizing file says them


def runs_of(spec, measured):
    """Simulations that a candidate took, one a bench at a corner: every bench at every corner, less those it
    left out."""
    return runs_per_candidate(spec) - len(measured.skipped)


def trace_search(spec, method, seed, screened, budget, starts, work, pool):
    """One search of the method for the budget, with or without the spec's screening corners."""
    spec = dataclasses.replace(spec, seed=seed, optimizer=method, screen=spec.screen if screened else ())
    run = fresh_folder(Path(work) / f"{method}_seed_{seed}_{'screened' if screened else 'unscreened'}")
    optimizer = study_optimizer(spec, method, seed, spec.batch, starts, run, f"methods-{method}-{seed}")
    fixed = {name: value for name, (value, _) in spec.fixed.items()}
    told = []

    def evaluate_batch(asked):
        batch = [(label(number), fixed | values) for number, values in asked]
        measured = evaluate(spec, batch, run, pool, screen=spec.screen)
        told.extend(measured)
        return [outcome(spec, found) for found in measured]

    optimizer.run(budget, evaluate_batch)
    rows = tuple((runs_of(spec, found), found.feasible(spec),
                  None if found.failure is not None else found.shortfall(spec)[1],
                  found.screened_out(spec)) for found in told)
    # size's own choice among infeasible points: those that ran every target corner first, then the least shortfall
    least = choose(spec, [(number, found) for number, found in enumerate(told) if not found.feasible(spec)])
    missed = "; ".join(missed_targets(spec, least[1])) if least is not None else ""
    return Trace(method, seed, screened, rows, missed)


def first_feasible_runs(trace):
    """Simulations up to and including the first feasible candidate; None when none was."""
    spent = 0
    for runs, feasible, _, _ in trace.candidates:
        spent += runs
        if feasible:
            return spent
    return None


def feasible_rate(trace):
    """Feasible candidates per 100 simulations."""
    runs = sum(row[0] for row in trace.candidates)
    return 100.0 * sum(1 for row in trace.candidates if row[1]) / runs if runs else math.nan


def least_shortfall(trace):
    """(least summed shortfall among infeasible candidates that ran every target corner, whether it came
    from one screened out instead because none ran every target corner); None when every candidate was
    feasible or failed."""
    whole = [row[2] for row in trace.candidates if not row[1] and row[2] is not None and not row[3]]
    if whole:
        return min(whole), False
    part = [row[2] for row in trace.candidates if not row[1] and row[2] is not None]
    return (min(part), True) if part else None


def shortfall_text(trace):
    least = least_shortfall(trace)
    if least is None:
        return "none infeasible"
    value, partial = least
    return f"{value:.3g}" + (" (screening corners only)" if partial else "")


def methods_section(spec, command, commit, budget, traces, characterization):
    runs = runs_per_candidate(spec)
    lines = [
        "## The optimizers with and without screening",
        "",
        generated(command, commit),
        "",
        f"The spec `{spec.path.name}` ({spec.name}), {budget} candidates for each method and seed, each method told "
        "every line of the spec as a constraint. Without screening a candidate runs all its "
        f"{runs} simulations ({len(spec.benches)} benches at {len(spec.corners)} corners, a simulation being one "
        "bench at one corner, which may run more than one ngspice deck). With screening "
        f"({', '.join(spec.screen)}) it runs the benches that carry a line at those corners first, then at the "
        "others, then the benches that give only objectives, and stops at the first stage where it misses a "
        f"line. The analytic start ({characterization} characterization run{'' if characterization == 1 else 's'} at tt, the same for every search of "
        "a seed) gives the first candidates and is not counted. The shortfall is summed over the missed lines "
        "in units of each line's scale; the least is that of the infeasible candidates that ran every corner of "
        "the lines.",
        "",
        "| Method | Seed | Screening | Simulations | First feasible, simulations | Feasible per 100 simulations "
        "| Least summed shortfall | Lines it misses |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for trace in traces:
        first = first_feasible_runs(trace)
        lines.append(
            f"| `{trace.method}` | {trace.seed} | {'yes' if trace.screened else 'no'} "
            f"| {sum(row[0] for row in trace.candidates)} | {first if first is not None else 'none feasible'} "
            f"| {feasible_rate(trace):.2f} | {shortfall_text(trace)} | {trace.missed or '-'} |")
    return "\n".join(lines) + "\n"


# THE PAGE, SECTION BY SECTION

def sections(text):
    """The page's head and its sections by heading, in order."""
    parts = re.split(r"(?m)^(?=## )", text)
    head, found = parts[0], {}
    for part in parts[1:]:
        heading = part.splitlines()[0]
        if heading in found:
            raise ValueError(f"the page has the section {heading!r} twice")
        found[heading] = part.rstrip("\n") + "\n"
    return head, found


HEAD = ("# Performance\n\nEach section is written by `python3 -m almsi.benchmark` and names the command and the commit "
        "that made it; a section that a later command did not make keeps its own run.\n\n")


def written(page_text, section):
    """The page with the section in place of one of the same heading, or after the others."""
    head, found = sections(page_text) if page_text else (HEAD, {})
    heading = section.splitlines()[0]
    found[heading] = section
    return head.rstrip("\n") + "\n\n" + "\n".join(found.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m almsi.benchmark", description=__doc__)
    parts = parser.add_subparsers(dest="part", required=True)
    start = parts.add_parser("start", help="simulations to the first feasible point, with and without the analytic start")
    batch = parts.add_parser("batch", help="one batch of three candidates a worker on one worker and on every core")
    methods = parts.add_parser("methods", help="the optimizers on one spec, with and without its screening corners")
    for part in (start, batch, methods):
        part.add_argument("spec")
        part.add_argument("--jobs", type=int, help="workers (default: the cores this command may use)")
        part.add_argument("--work", default="build/benchmark")
        part.add_argument("--write", help="the page to write the section into; without it the section is printed")
    for part in (start, methods):
        part.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3] if part is start else [1])
        part.add_argument("--budget", type=int, default=96 if part is start else None,
                          help="candidates for each search (methods: default the spec's evaluations)")
    methods.add_argument("--methods", nargs="+", default=[BASELINE, "optuna-tpe", "pymoo-nsga2"], choices=list(OPTIMIZERS))
    arguments = parser.parse_args(argv)
    try:
        spec = load_spec(arguments.spec)
    except SpecError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    budget = getattr(arguments, "budget", None) or spec.evaluations
    if arguments.part != "batch" and spec.start is None:
        print(f"error: {arguments.spec} has no start to compare", file=sys.stderr)
        return 2
    if arguments.part != "batch" and budget < spec.batch:
        print(f"error: a budget of {budget} is less than one batch of {spec.batch}", file=sys.stderr)
        return 2
    if arguments.part == "methods" and not spec.screen:
        print(f"error: {arguments.spec} has no screen to compare", file=sys.stderr)
        return 2
    cores = arguments.jobs or len(os.sched_getaffinity(0))
    command = f"python3 -m almsi.benchmark {arguments.part} {shown_path(arguments.spec)} --jobs {cores}"
    if arguments.part != "batch":
        command += f" --seeds {' '.join(map(str, arguments.seeds))} --budget {budget}"
    if arguments.part == "methods":
        command += f" --methods {' '.join(arguments.methods)}"
    commit = commit_of(Path(__file__).resolve().parent.parent)

    if arguments.part == "start":
        searches = []
        with concurrent.futures.ProcessPoolExecutor(max_workers=cores) as pool:
            for seed in arguments.seeds:
                for started in (False, True):
                    found = search(spec, seed, started, budget, arguments.work, pool)
                    print(f"seed {seed}, {'analytic start' if started else 'random search'}: "
                          f"{simulations_text(found, spec, budget)}", file=sys.stderr)
                    searches.append(found)
        text = start_section(spec, command, commit, budget, searches)
    elif arguments.part == "batch":
        count = batch_size(spec, cores)
        timing = (batch_seconds(spec, 1, arguments.work, count), batch_seconds(spec, cores, arguments.work, count))
        text = batch_section(spec, command, commit, timing, cores, count)
    else:
        text = methods_section(spec, command, commit, budget, *compare(spec, arguments, budget, cores))
    if arguments.write:
        page = Path(arguments.write)
        page.write_text(written(page.read_text() if page.exists() else "", text))
    else:
        print(text, end="")
    return 0


def compare(spec, arguments, budget, cores):
    """Every method and seed with and without screening, run side by side in one pool so that no search
    waits on the last runs of another's batch; each search's candidates depend only on its own outcomes."""
    work = Path(arguments.work)
    with concurrent.futures.ProcessPoolExecutor(max_workers=cores) as pool:
        starts, characterization = {}, None
        for seed in arguments.seeds:
            folder = fresh_folder(work / f"start_seed_{seed}")
            starts[seed] = starting_points(dataclasses.replace(spec, seed=seed), folder)
            characterization = characterization_runs(folder)
        plan = [(method, seed, screened) for method in arguments.methods for seed in arguments.seeds
                for screened in (False, True)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(plan)) as searches:
            futures = [searches.submit(trace_search, spec, method, seed, screened, budget, starts[seed], work, pool)
                       for method, seed, screened in plan]
            traces = []
            for future in futures:
                trace = future.result()
                print(f"{trace.method}, seed {trace.seed}, {'screened' if trace.screened else 'unscreened'}: "
                      f"first feasible at {first_feasible_runs(trace)} simulations, least shortfall "
                      f"{shortfall_text(trace)}", file=sys.stderr)
                traces.append(trace)
    return traces, characterization


if __name__ == "__main__":
    sys.exit(main())
