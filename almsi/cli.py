import argparse
import dataclasses
import os
import sys
from pathlib import Path

from .evaluate import RunAborted
from .workers import Stopped
from .netlist import commit_of, shown_path
from .optimize import OPTIMIZERS
from .spec import SpecError, load_spec

NO_FEASIBLE_POINT = 3
TEMPLATE = "templates/si_cell.sp.j2"
CONFIGURATION = "signoff/si_cell.toml"


def in_pool(work):
    """(what work() returns, None), or (None, the exit status) when a time-out or a signal stopped it."""
    try:
        return work(), None
    except RunAborted as error:
        print(f"error: run stopped: {error}", file=sys.stderr)
        return None, 1
    except Stopped as error:
        print(f"error: {error}; the workers and their ngspice runs were ended", file=sys.stderr)
        return None, 128 + error.signum


def size_command(arguments):
    try:
        spec = load_spec(arguments.spec)
    except SpecError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if arguments.seed is not None:
        if arguments.seed < 0:
            print(f"error: --seed must not be negative, not {arguments.seed}", file=sys.stderr)
            return 2
        spec = dataclasses.replace(spec, seed=arguments.seed)
    output = spec.name
    if arguments.optimizer is not None and arguments.optimizer != spec.optimizer:
        if arguments.optimizer not in OPTIMIZERS:
            print(f"error: unknown optimizer {arguments.optimizer!r} (offered: {', '.join(OPTIMIZERS)})", file=sys.stderr)
            return 2
        spec = dataclasses.replace(spec, optimizer=arguments.optimizer)
        output = f"{spec.name}-{spec.optimizer}"
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    if jobs < 1:
        print("error: --jobs must be at least 1", file=sys.stderr)
        return 2

    # The command in the outputs leaves out what cannot change a figure, such as --jobs.
    command = f"almsi size {shown_path(arguments.spec)} --seed {spec.seed}"
    if output != spec.name:
        command += f" --optimizer {spec.optimizer}"
    if arguments.storage:
        command += f" --storage {arguments.storage} --worker {arguments.worker}"
    from .size import RunRefused, missed_targets, size

    try:
        found, status = in_pool(lambda: size(spec, command, jobs, Path(arguments.work), Path(arguments.designs),
                                             arguments.storage, arguments.worker, output, arguments.resume,
                                             arguments.replace))
    except RunRefused as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if status is not None:
        return status
    number, chosen, told, cache = found
    failed = sum(1 for _, measured in told if measured.failure is not None)
    feasible = sum(1 for _, measured in told if measured.failure is None and measured.feasible(spec))
    print(f"{len(told)} candidates: {feasible} feasible, {failed} failed; trial {number} chosen"
          f"{'' if chosen.feasible(spec) else ' (not feasible)'}; outputs in {Path(arguments.designs) / output}")
    print(f"{cache.runs} simulations run and {cache.hits} taken from the cache, besides those of the chosen point and the front")
    if not chosen.feasible(spec):
        print(f"no feasible point: trial {number}, the one least past its bounds, misses "
              f"{len(missed_targets(spec, chosen))} of {len(spec.targets)} targets, and its files say so")
        return NO_FEASIBLE_POINT
    return 0


def montecarlo_command(arguments):
    from .montecarlo import DEFAULT_BENCHES, MonteCarloError, plan, run, write_report

    try:
        chosen = plan(arguments.design, arguments.template, arguments.configuration, arguments.corner,
                      arguments.samples, arguments.seed, arguments.bench or DEFAULT_BENCHES)
    except MonteCarloError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    if jobs < 1:
        print("error: --jobs must be at least 1", file=sys.stderr)
        return 2

    command = (f"almsi montecarlo {shown_path(arguments.design)} --samples {chosen.samples} --seed {chosen.seed} "
               f"--corner {chosen.corner.name}")
    if arguments.template != TEMPLATE:
        command += f" --template {shown_path(arguments.template)}"
    if arguments.configuration != CONFIGURATION:
        command += f" --configuration {shown_path(arguments.configuration)}"
    if arguments.bench:
        command += "".join(f" --bench {bench}" for bench in arguments.bench)
    samples, status = in_pool(lambda: run(chosen, list(range(1, chosen.samples + 1)), Path(arguments.work) / "montecarlo", jobs))
    if status is not None:
        return status
    try:
        try:
            commit = commit_of(Path.cwd())
        except RuntimeError:
            commit = "unknown (not a git checkout)"
        write_report(chosen, samples, command, commit, chosen.design)
    except MonteCarloError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed = sum(1 for sample in samples if sample.failure is not None)
    print(f"{len(samples)} samples, {failed} failed; report in {chosen.design / 'montecarlo.md'} and montecarlo.csv")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="almsi", description="Size current-mode sampled circuits with batch ngspice.")
    commands = parser.add_subparsers(dest="command", required=True)

    sizing = commands.add_parser("size", help="size a circuit from its spec file")
    sizing.add_argument("spec", help="YAML spec file")
    sizing.add_argument("--seed", type=int, help="run seed (default: the spec's)")
    sizing.add_argument("--optimizer", help=f"one of {', '.join(OPTIMIZERS)} (default: the spec's); "
                        "the outputs go to NAME-OPTIMIZER when it is not the spec's")
    sizing.add_argument("--jobs", type=int, help="simulations at once (default: the cores this command may use)")
    sizing.add_argument("--work", default="build/almsi", help="run folders and the study")
    sizing.add_argument("--designs", default="designs", help="where the outputs go, one folder per spec name")
    sizing.add_argument("--storage", help="an Optuna RDB URL shared by several workers (not byte-reproducible)")
    sizing.add_argument("--worker", type=int, default=0, help="this worker's index in a shared study")
    sizing.add_argument("--resume", action="store_true", help="go on with a stopped run of the same seed: the "
                        "optimizer is replayed from its seed and finished simulations come from the cache")
    sizing.add_argument("--replace", action="store_true", help="start anew over an earlier run and its outputs")
    sizing.set_defaults(run=size_command)

    sampling = commands.add_parser("montecarlo", help="mismatch samples of a sized design, each a fresh ngspice run")
    sampling.add_argument("design", help="design folder holding sizing.yaml; the report is written there")
    sampling.add_argument("--samples", type=int, required=True, help="number of mismatch samples, at least 2")
    sampling.add_argument("--seed", type=int, required=True, help="run seed; each sample's seed comes from it and its index")
    sampling.add_argument("--corner", default="tt", help="a corner of the configuration (default: tt)")
    sampling.add_argument("--template", default=TEMPLATE, help=f"SPICE template of the design (default: {TEMPLATE})")
    sampling.add_argument("--configuration", default=CONFIGURATION,
                          help=f"signoff configuration with the corners and rows (default: {CONFIGURATION})")
    sampling.add_argument("--bench", action="append", help="module:function of a bench, repeated "
                          "(default: the pairs, supply, error and settle benches of si_cell)")
    sampling.add_argument("--jobs", type=int, help="simulations at once (default: the cores this command may use)")
    sampling.add_argument("--work", default="build/almsi", help="run folders, under montecarlo/")
    sampling.set_defaults(run=montecarlo_command)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
