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
    skipped: tuple = ()                 # corners not run, because a target was missed at a screening corner

    def worst(self, spec, figure):
        """(value, corner) of the figure's worst corner among those run."""
        low, high = spec.sense(figure)
        return worst([(self.table[corner.name][figure], corner.name) for corner in spec.corners
                      if corner.name not in self.skipped], low, high)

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

    def meets(self, spec, target):
        return margin(self.worst(spec, target.figure)[0], target.low, target.high) >= 0

    def feasible(self, spec):
        return self.failure is None and all(self.meets(spec, target) for target in spec.targets)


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


def meets_at(spec, table, corners):
    """Whether every target is met at each of the corners, read from their figures."""
    return all(margin(table[corner.name].get(target.figure, math.nan), target.low, target.high) >= 0
               for target in spec.targets for corner in corners)


def evaluate(spec, candidates, work, pool, cache=None, screen=()):
    """Every bench of every candidate at every corner in the pool, gathered in candidate order.
    A failed run marks its candidate failed; a time-out stops the whole run. With a cache, finished
    runs are taken from it and new ones kept in it.

    With screen, a list of corner names, a candidate runs those corners first, and the others only if it
    meets every target there. Each candidate goes on as soon as its own screening runs are back, so the
    workers never wait for the rest of the batch."""
    first = [corner for corner in spec.corners if corner.name in screen]
    stages = [first, [corner for corner in spec.corners if corner.name not in screen]] if first else [list(spec.corners)]
    stages = [stage for stage in stages if stage]
    netlists, outcomes, submitted, waiting = {}, {}, {}, {}
    stage_of, tables, failures = {}, {}, {}

    def submit(label, corners):
        for bench in spec.benches:
            for corner in corners:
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
        return all((label, bench.name, corner.name) in outcomes for bench in spec.benches for corner in stages[stage_of[label]])

    def advance(label):
        """Reads the finished stage of a candidate into its table and submits its next stage, if any."""
        while finished(label):
            for bench in spec.benches:
                for corner in stages[stage_of[label]]:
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
        skipped = tuple(corner.name for stage in stages[stage_of[label] + 1:] for corner in stage)
        result = Measured(label, Path(work) / label, dict(values), tables[label], failures.get(label), skipped)
        if result.failure is None and any(not math.isfinite(value) for row in result.table.values() for value in row.values()):
            result.failure = "a figure is not a number"
        measured.append(result)
    return measured
