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

    def worst(self, spec, figure):
        """(value, corner) of the figure's worst corner."""
        low, high = spec.sense(figure)
        return worst([(self.table[corner.name][figure], corner.name) for corner in spec.corners], low, high)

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


def evaluate(spec, candidates, work, pool, cache=None):
    """Every bench of every candidate at every corner in the pool, gathered in candidate order.
    A failed run marks its candidate failed; a time-out stops the whole run. With a cache, finished
    runs are taken from it and new ones kept in it."""
    jobs, outcomes, submitted = [], {}, {}
    for label, values in candidates:
        folder = Path(work) / label
        netlist = render_candidate(spec, values, folder)
        text = netlist.read_text()
        for bench in spec.benches:
            for corner in spec.corners:
                key = None
                if cache is not None:
                    key = cache.key(text, bench, corner, spec.kit)
                    kept = cache.get(key)
                    if kept is not None or key in submitted:
                        cache.hits += 1
                        if kept is not None:
                            outcomes[label, bench.name, corner.name] = kept
                        else:
                            jobs.append((label, bench, corner, None, submitted[key]))
                        continue
                    cache.runs += 1
                future = pool.submit(run_job, bench, corner, str(netlist), str(folder / bench.name), spec.kit)
                jobs.append((label, bench, corner, key, future))
                submitted[key] = future

    for label, bench, corner, key, future in jobs:
        status, payload = future.result()
        if status == "timeout":
            for *_, waiting in jobs:
                waiting.cancel()
            raise RunAborted(f"{label}: {payload}")
        outcomes[label, bench.name, corner.name] = (status, payload)
        if key is not None:
            cache.put(key, status, payload)

    measured = []
    for label, values in candidates:
        result = Measured(label, Path(work) / label, dict(values), {corner.name: {} for corner in spec.corners})
        for bench in spec.benches:
            for corner in spec.corners:
                status, payload = outcomes[label, bench.name, corner.name]
                if status == "failed":
                    result.failure = result.failure or payload
                    continue
                try:
                    result.table[corner.name].update(corner_figures(spec, bench, corner, payload))
                except SimulationError as error:
                    result.failure = result.failure or str(error)
        if result.failure is None and any(not math.isfinite(value) for row in result.table.values() for value in row.values()):
            result.failure = "a figure is not a number"
        measured.append(result)
    return measured
