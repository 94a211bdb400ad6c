import csv
import dataclasses
import hashlib
import importlib
import io
import math
from pathlib import Path

import numpy as np

from .corners import margin
from .evaluate import RunAborted
from .kits import KitError, corner_header, load_corners, load_rows
from .netlist import SizingError, load_sizing, render
from .ngspice import SimulationError, SimulationTimeout
from .workers import process_pool
from .yieldstats import current_coefficient, pair_area, pair_probability, pair_sigma

DEFAULT_BENCHES = ("benches.mismatch:pairs", "benches.mismatch:supply", "benches.mismatch:error",
                   "benches.mismatch:settle")
TIMEOUT_S = 1800              # wall clock, so a time-out stops the whole run
PAIR_LIMIT = 0.01             # the current mismatch at which eq. 59 is read, 1%
PAIR_INPUTS = ("gm_id", "area_a_um2", "area_b_um2", "a_vt_mvum")


class MonteCarloError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    python: str                  # module:function(corner, netlist, folder, kit, timeout_s, seed) -> figures


@dataclasses.dataclass
class Sample:
    index: int
    seed: int
    figures: dict                # BENCH.NAME -> value
    failure: str | None = None


# INPUTS

def sample_seed(run_seed, index):
    """The ngspice seed of one sample, from the run seed and the sample index alone."""
    digest = hashlib.sha256(f"almsi montecarlo {run_seed} {index}".encode()).digest()
    return int.from_bytes(digest[:4], "big") % (2**31 - 2) + 1


def load_benches(names):
    benches = []
    for text in names:
        module, _, function = text.partition(":")
        if not module or not function:
            raise MonteCarloError(f"bench {text!r} is not module:function")
        try:
            getattr(importlib.import_module(module), function)
        except (ImportError, AttributeError) as error:
            raise MonteCarloError(f"bench {text}: {error}") from None
        if function in [bench.name for bench in benches]:
            raise MonteCarloError(f"two benches are named {function}")
        benches.append(Bench(function, text))
    if not benches:
        raise MonteCarloError("no bench to run")
    return benches


@dataclasses.dataclass(frozen=True)
class Plan:
    design: Path
    netlist_text: str
    kit: str
    corner: object
    rows: dict
    benches: list
    samples: int
    seed: int


def plan(design, template, configuration, corner_name, samples, seed, benches=DEFAULT_BENCHES):
    """Every input checked before any simulation."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise MonteCarloError(f"--samples must be a whole number of at least 2, not {samples!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MonteCarloError(f"--seed must be a whole number of 0 or more, not {seed!r}")
    design = Path(design)
    if not design.is_dir():
        raise MonteCarloError(f"{design}: no such design folder")
    sizing_path = design / "sizing.yaml"
    if not sizing_path.is_file():
        raise MonteCarloError(f"{design}: no sizing file (sizing.yaml) in the design folder")
    try:
        sizing = load_sizing(sizing_path)
        if sizing.kit is None:
            raise MonteCarloError(f"{sizing_path}: names no kit")
        text = render(template, sizing.values)
        corners = {corner.name: corner for corner in load_corners(configuration)}
        if corner_name not in corners:
            raise MonteCarloError(f"{configuration}: no corner {corner_name} (corners: {', '.join(corners)})")
        corner_header(sizing.kit, corners[corner_name], mismatch=True, seed=1)
        rows = load_rows(configuration)
    except (SizingError, KitError) as error:
        raise MonteCarloError(str(error)) from None
    return Plan(design, text, sizing.kit, corners[corner_name], rows, load_benches(benches), samples, seed)


# RUNS

def run_bench(bench, corner, netlist, folder, kit, seed):
    """Runs in a worker process, so it returns its outcome instead of raising across the pool."""
    module, function = bench.python.split(":")
    measure = getattr(importlib.import_module(module), function)
    try:
        figures = measure(corner, netlist, folder, kit, TIMEOUT_S, seed)
    except SimulationTimeout as error:
        return "timeout", str(error)
    except SimulationError as error:
        return "failed", str(error)
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        return "failed", f"{bench.name} gave {', '.join(bad)} not a number; run folder {folder}"
    return "done", figures


def run(plan_, indices, work, jobs):
    """The samples of the given indices, each bench of each a fresh ngspice run in its own folder, gathered
    in sample order whatever the pool does. A failed run marks its sample failed; a time-out stops all."""
    folder = Path(work) / plan_.design.name / plan_.corner.name / f"seed_{plan_.seed}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.spice"
    netlist.write_text(plan_.netlist_text)

    jobs_ = []
    with process_pool(jobs) as pool:
        for index in indices:
            seed = sample_seed(plan_.seed, index)
            for bench in plan_.benches:
                where = folder / f"sample_{index:04d}"
                future = pool.submit(run_bench, bench, plan_.corner, str(netlist), str(where), plan_.kit, seed)
                jobs_.append((index, seed, bench, future))
        outcomes = {}
        for index, seed, bench, future in jobs_:
            status, payload = future.result()
            if status == "timeout":
                for *_, waiting in jobs_:
                    waiting.cancel()
                raise RunAborted(f"sample {index}: {payload}")
            outcomes[index, bench.name] = (seed, status, payload)

    samples = []
    for index in indices:
        sample = Sample(index, sample_seed(plan_.seed, index), {})
        for bench in plan_.benches:
            _, status, payload = outcomes[index, bench.name]
            if status == "failed":
                sample.failure = sample.failure or f"{bench.name}: {payload}"
                continue
            sample.figures.update({f"{bench.name}.{name}": value for name, value in payload.items()})
        samples.append(sample)
    return samples


# STATISTICS

def figure_names(samples):
    names = []
    for sample in samples:
        names += [name for name in sample.figures if name not in names]
    return names


def row_sense(rows, figure):
    """(min, max) of the rows on a figure, None where no row bounds that side."""
    bounded = [row for row in rows.values() if row["figure"] == figure]
    lows = [row["min"] for row in bounded if row.get("min") is not None]
    highs = [row["max"] for row in bounded if row.get("max") is not None]
    return (max(lows) if lows else None), (min(highs) if highs else None)


def worst(values, low, high):
    """(value, position) of the worst value: the greatest under an upper bound, the least under a lower
    bound, and the largest magnitude for a figure with no bound."""
    if not values:
        raise MonteCarloError("no value to pick a worst from")
    if high is not None and low is not None:
        raise MonteCarloError("a figure bounded on both sides has no single worst direction")
    if high is not None:
        key = lambda item: item[1]
    elif low is not None:
        key = lambda item: -item[1]
    else:
        key = lambda item: abs(item[1])
    position, value = max(enumerate(values), key=key)
    return value, position


def breaks(value, row):
    return margin(value, row.get("min"), row.get("max")) < 0


def statistics(samples, rows):
    """One entry per figure: mean, sigma (n - 1), worst value and its sample; samples that failed are left
    out of the figures and counted apart."""
    finished = [sample for sample in samples if sample.failure is None]
    found = []
    for name in figure_names(finished):
        values = [sample.figures[name] for sample in finished if name in sample.figures]
        if len(values) != len(finished):
            raise MonteCarloError(f"{name} is missing from some finished samples")
        if len(values) < 2:
            raise MonteCarloError(f"{name}: {len(values)} finished samples, at least 2 are needed for a sigma")
        low, high = row_sense(rows, name)
        value, position = worst(values, low, high)
        found.append({
            "figure": name,
            "mean": float(np.mean(values)),
            "sigma": float(np.std(values, ddof=1)),
            "worst": value,
            "worst_sample": finished[position].index,
        })
    return found


def row_counts(samples, rows):
    """(row, figure, limit text, stretch, samples past it, samples failed) for each row on a figure measured."""
    measured = set(figure_names(samples))
    failed = sum(1 for sample in samples if sample.failure is not None)
    counts = []
    for name, row in rows.items():
        if row["figure"] not in measured:
            continue
        past = sum(1 for sample in samples if sample.failure is None and breaks(sample.figures[row["figure"]], row))
        limit = " and ".join(text for text in (f">= {row['min']:g}" if row.get("min") is not None else "",
                                                f"<= {row['max']:g}" if row.get("max") is not None else "") if text)
        counts.append((name, row["figure"], limit, bool(row.get("stretch")), past, failed))
    return counts


def pair_checks(samples):
    """Each matched pair: its measured sigma against eq. 57 and 58 from the kit's coefficient and the drawn
    areas, and the share of samples within PAIR_LIMIT of the mean against eq. 59."""
    finished = [sample for sample in samples if sample.failure is None]
    checks = []
    for name in figure_names(finished):
        if not name.endswith("_mismatch_pct"):
            continue
        prefix = name[: -len("mismatch_pct")]
        inputs = {}
        for part in PAIR_INPUTS:
            values = [sample.figures.get(prefix + part) for sample in finished]
            if any(value is None for value in values):
                raise MonteCarloError(f"{name}: no {prefix + part} to compare it with eq. 57")
            inputs[part] = float(np.mean(values))
        mismatch = np.array([sample.figures[name] for sample in finished]) / 100
        area = pair_area(inputs["area_a_um2"], inputs["area_b_um2"])
        coefficient = current_coefficient(inputs["gm_id"], inputs["a_vt_mvum"] * 1e-3)
        predicted = pair_sigma(area, coefficient)
        within = int(np.sum(np.abs(mismatch - mismatch.mean()) < PAIR_LIMIT))
        checks.append({
            "pair": prefix.split(".", 1)[1].rstrip("_"),
            "area_a_um2": inputs["area_a_um2"],
            "area_b_um2": inputs["area_b_um2"],
            "area_um2": area,
            "gm_id": inputs["gm_id"],
            "a_vt_mvum": inputs["a_vt_mvum"],
            "sigma_pct": float(np.std(mismatch, ddof=1)) * 100,
            "predicted_pct": predicted * 100,
            "within": within,
            "count": len(finished),
            "probability": pair_probability(PAIR_LIMIT, area, coefficient),
        })
    return checks


# REPORT

def number(value):
    return f"{value:.4g}"


def csv_text(samples):
    names = figure_names(samples)
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["sample", "seed", "status", *names, "failure"])
    for sample in samples:
        writer.writerow([sample.index, sample.seed, "failed" if sample.failure else "done",
                         *[f"{sample.figures[name]:.6g}" if name in sample.figures else "" for name in names],
                         sample.failure or ""])
    return out.getvalue()


def markdown(plan_, samples, command, commit):
    stats = statistics(samples, plan_.rows)
    failed = [sample for sample in samples if sample.failure is not None]
    benches = ", ".join(bench.name for bench in plan_.benches)
    lines = [
        f"# {plan_.design.name}: mismatch Monte Carlo at {plan_.corner.name}",
        "",
        f"Made by `{command}` at commit {commit}, on the schematic rendered from the design's sizing file. "
        f"{len(samples)} samples at {plan_.corner} with the kit's mismatch models; each bench of each sample "
        f"({benches}) is its own ngspice run, seeded from the run seed {plan_.seed} and the sample index. "
        f"{len(samples) - len(failed)} samples finished and {len(failed)} failed.",
        "",
        "The worst value is the greatest under an upper bound of a row, the least under a lower bound, and the "
        "largest magnitude for a figure without a row. Sigma is the sample standard deviation.",
        "",
        "| Figure | Mean | Sigma | Worst | Worst sample |",
        "|---|---|---|---|---|",
    ]
    constant = tuple(f"_{part}" for part in PAIR_INPUTS)
    for entry in stats:
        if entry["figure"].endswith(constant):
            continue
        lines.append(f"| {entry['figure']} | {number(entry['mean'])} | {number(entry['sigma'])} | "
                     f"{number(entry['worst'])} | {entry['worst_sample']} |")

    counts = row_counts(samples, plan_.rows)
    lines += ["", "## Specification rows", ""]
    if counts:
        lines += ["A failed sample meets no row and is counted apart.", "",
                  "| Row | Figure | Limit | Samples past it | Failed samples |", "|---|---|---|---|---|"]
        for name, figure, limit, stretch, past, count in counts:
            lines.append(f"| {name}{' (stretch)' if stretch else ''} | {figure} | {limit} | {past} of {len(samples)} | {count} |")
    else:
        lines.append("No row of the configuration bounds a figure measured here.")

    checks = pair_checks(samples)
    if checks:
        lines += [
            "", "## Matched pairs against the Combinational Mismatch Reduction", "",
            "The current mismatch of each pair is compared with eq. 57, with the coefficient of eq. 58 from the "
            "kit's threshold matching constant (a pair's coefficient is sqrt(2) times a device's) and gm/ID at "
            "the operating point, and the equal-pair area that gives the same mismatch as the drawn sides. The "
            "kit draws no current-factor mismatch for these devices, so A_beta is 0. The last two columns count "
            f"the samples within {PAIR_LIMIT * 100:g}% of the mean against the probability of eq. 59.",
            "",
            "| Pair | Sides (um2) | Pair area (um2) | gm/ID (1/V) | A_Vt (mV um) | Sigma measured (%) | "
            "Eq. 57 (%) | Measured / eq. 57 | Within 1% | Eq. 59 |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for check in checks:
            lines.append(
                f"| {check['pair']} | {number(check['area_a_um2'])} and {number(check['area_b_um2'])} | "
                f"{number(check['area_um2'])} | {number(check['gm_id'])} | {number(check['a_vt_mvum'])} | "
                f"{number(check['sigma_pct'])} | {number(check['predicted_pct'])} | "
                f"{check['sigma_pct'] / check['predicted_pct']:.3f} | {check['within']} of {check['count']} | "
                f"{check['probability']:.3f} |")

    if failed:
        lines += ["", "## Failed samples", ""]
        lines += [f"- sample {sample.index} (seed {sample.seed}): {sample.failure}" for sample in failed]
    return "\n".join(lines) + "\n"


def write_report(plan_, samples, command, commit, folder):
    folder = Path(folder)
    (folder / "montecarlo.md").write_text(markdown(plan_, samples, command, commit))
    (folder / "montecarlo.csv").write_text(csv_text(samples))
