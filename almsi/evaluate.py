import concurrent.futures
import dataclasses
import importlib
import math
from pathlib import Path

from .corners import margin, worst
from .netlist import render
from .ngspice import SimulationError, SimulationTimeout, bench_deck, run_deck


class RunAborted(RuntimeError):
    pass


@dataclasses.dataclass
class Measured:
    label: str
    folder: Path                        # holds the rendered netlist and every run
    values: dict                        # the template's variables as rendered
    table: dict                         # corner name -> figure -> worst value over the bench's points
    failure: str | None = None
    skipped: tuple = ()                 # (bench, corner) runs left out, because a target was missed at an earlier stage

    def ran(self, bench, corner):
        return (bench, corner) not in self.skipped

    def worst(self, spec, figure):
        """(value, corner) of the figure's worst corner among those run; (nan, None) where its bench ran nowhere."""
        low, high = spec.sense(figure)
        bench = figure.partition(".")[0]
        rows = [(self.table[corner.name][figure], corner.name) for corner in spec.corners
                if self.ran(bench, corner.name)]
        return worst(rows, low, high) if rows else (math.nan, None)

    def objectives(self, spec):
        return [self.worst(spec, figure)[0] for figure in spec.objectives]

    def violations(self, spec):
        """One entry per target: how far past its bound, in units of the target's scale, and never above 0 when met."""
        return [-margin(self.worst(spec, target.figure)[0], target.low, target.high) / target.scale
                for target in spec.targets]

    def shortfall(self, spec):
        """(targets missed, sum of their scaled shortfalls), which ranks points that meet not every target."""
        past = [value for value in self.violations(spec) if value > 0]
        return len(past), sum(past)

    def screened_out(self, spec):
        """Whether a bench that carries a target was left out at some corner, so that the shortfall counts
        only the corners that ran."""
        return any(bench in spec.target_benches() for bench, _ in self.skipped)

    def meets(self, spec, target):
        return margin(self.worst(spec, target.figure)[0], target.low, target.high) >= 0

    def feasible(self, spec):
        return self.failure is None and not self.skipped and all(self.meets(spec, target) for target in spec.targets)


# ONE BENCH AT ONE CORNER

def run_job(bench, corner, netlist, folder, kit):
    """Runs in a worker process, so it returns its outcome instead of raising across the pool."""
    try:
        if bench.deck is not None:
            deck = bench_deck(bench.deck, corner, kit, netlist)
            points = [run_deck(deck, folder, corner.name, bench.timeout_s, kit=kit)]
        else:
            module, function = bench.python.split(":")
            measure = getattr(importlib.import_module(module), function)
            points = measure(corner, netlist, Path(folder) / corner.name, kit, bench.timeout_s)
    except SimulationTimeout as error:
        return "timeout", str(error)
    except SimulationError as error:
        return "failed", str(error)
    return "done", points


def corner_figures(spec, bench, corner, points):
    """Worst value of each wanted figure of one bench over the points it measured at one corner."""
    found = {}
    for figure in spec.figures():
        name, _, quantity = figure.partition(".")
        if name != bench.name:
            continue
        values = []
        for point in points:
            if quantity not in point:
                raise SimulationError(f"bench {bench.name} gave no {quantity} at {corner.name}")
            values.append((float(point[quantity]),))
        low, high = spec.sense(figure)
        found[figure] = worst(values, low, high)[0]
    return found


# CANDIDATES

def render_candidate(spec, values, folder):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.spice"
    netlist.write_text(render(spec.template, values))
    return netlist


def meets_at(spec, table, runs):
    """Whether every target of the benches run is met at each of their corners, read from their figures."""
    return all(margin(table[corner.name].get(target.figure, math.nan), target.low, target.high) >= 0
               for target in spec.targets for bench, corner in runs if target.figure.partition(".")[0] == bench.name)


def stages_of(spec, screen):
    """The runs of a candidate in the order that they are tried, as lists of (bench, corner).

    Without a screen, every bench at every corner at once. With one, the benches that carry a target at
    the screening corners, then those benches at the other corners, then the benches that give only
    objectives, each stage only after every target of the ones before was met."""
    every = [(bench, corner) for bench in spec.benches for corner in spec.corners]
    if not screen:
        return [every]
    carried = spec.target_benches()
    stages = [[(bench, corner) for bench, corner in every if bench.name in carried and corner.name in screen],
              [(bench, corner) for bench, corner in every if bench.name in carried and corner.name not in screen],
              [(bench, corner) for bench, corner in every if bench.name not in carried]]
    return [stage for stage in stages if stage]


def evaluate(spec, candidates, work, pool, cache=None, screen=()):
    """Every bench of every candidate at every corner in the pool, gathered in candidate order.
    A failed run marks its candidate failed; a time-out stops the whole run. With a cache, finished
    runs are taken from it and new ones kept in it.

    With screen, a list of corner names, a candidate runs the stages of stages_of one after another and
    stops at the first where it misses a target. Each candidate goes on as soon as its own runs are back,
    so the workers never wait for the rest of the batch."""
    stages = stages_of(spec, screen)
    netlists, outcomes, submitted, waiting = {}, {}, {}, {}
    stage_of, tables, failures = {}, {}, {}

    def submit(label, runs):
        for bench, corner in runs:
            key = None
            if cache is not None:
                key = cache.key(netlists[label][1], bench, corner, spec.kit)
                kept = cache.get(key)
                if kept is not None or key in submitted:
                    cache.hits += 1
                    if kept is not None:
                        outcomes[label, bench.name, corner.name] = kept
                    else:
                        waiting[submitted[key]].append((label, bench, corner))
                    continue
                cache.runs += 1
            future = pool.submit(run_job, bench, corner, str(netlists[label][0]), str(Path(work) / label / bench.name), spec.kit)
            waiting[future] = [(label, bench, corner)]
            if key is not None:
                submitted[key] = future
                future.key = key

    def finished(label):
        return all((label, bench.name, corner.name) in outcomes for bench, corner in stages[stage_of[label]])

    def advance(label):
        """Reads the finished stage of a candidate into its table and submits its next stage, if any."""
        while finished(label):
            for bench, corner in stages[stage_of[label]]:
                status, payload = outcomes[label, bench.name, corner.name]
                if status == "failed":
                    failures.setdefault(label, payload)
                    continue
                try:
                    tables[label][corner.name].update(corner_figures(spec, bench, corner, payload))
                except SimulationError as error:
                    failures.setdefault(label, str(error))
            last = stage_of[label] == len(stages) - 1
            if last or label in failures or not meets_at(spec, tables[label], stages[stage_of[label]]):
                return
            stage_of[label] += 1
            submit(label, stages[stage_of[label]])

    for label, values in candidates:
        folder = Path(work) / label
        netlist = render_candidate(spec, values, folder)
        netlists[label] = (netlist, netlist.read_text())
        stage_of[label] = 0
        tables[label] = {corner.name: {} for corner in spec.corners}
        submit(label, stages[0])
    for label, _ in candidates:
        advance(label)

    while waiting:
        done, _ = concurrent.futures.wait(list(waiting), return_when=concurrent.futures.FIRST_COMPLETED)
        touched = []
        for future in sorted(done, key=lambda item: [entry[0] for entry in waiting[item]]):
            status, payload = future.result()
            if status == "timeout":
                for other in waiting:
                    other.cancel()
                raise RunAborted(f"{waiting[future][0][0]}: {payload}")
            for label, bench, corner in waiting.pop(future):
                outcomes[label, bench.name, corner.name] = (status, payload)
                touched.append(label)
            if cache is not None and getattr(future, "key", None) is not None:
                cache.put(future.key, status, payload)
        for label in dict.fromkeys(touched):
            advance(label)

    measured = []
    for label, values in candidates:
        skipped = tuple((bench.name, corner.name) for stage in stages[stage_of[label] + 1:] for bench, corner in stage)
        result = Measured(label, Path(work) / label, dict(values), tables[label], failures.get(label), skipped)
        if result.failure is None and any(not math.isfinite(value) for row in result.table.values() for value in row.values()):
            result.failure = "a figure is not a number"
        measured.append(result)
    return measured
