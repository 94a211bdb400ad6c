import csv
import io
from pathlib import Path

import numpy as np

from .evaluate import RunAborted


def front_numbers(spec, told):
    """Trial numbers of the feasible candidates that no other feasible candidate dominates, by pymoo's sorting."""
    from pymoo.util.nds.non_dominated_sorting import NonDominatedSorting

    feasible = [(number, measured) for number, measured in told if measured.feasible(spec)]
    if not feasible:
        return []
    objectives = np.array([measured.objectives(spec) for _, measured in feasible], dtype=float)
    kept = NonDominatedSorting().do(objectives, only_non_dominated_front=True)
    return sorted(feasible[index][0] for index in kept)


def table_rows(spec, rows):
    found = []
    for number, measured in rows:
        if measured.failure is not None:
            raise RunAborted(f"trial {number} of the front failed when simulated again: {measured.failure}")
        found.append({
            "trial": number,
            **{figure: value for figure, value in zip(spec.objectives, measured.objectives(spec))},
            "feasible": "yes" if measured.feasible(spec) else "no",
            **{variable.name: measured.values[variable.name] for variable in spec.variables},
        })
    return sorted(found, key=lambda row: ([row[figure] for figure in spec.objectives], row["trial"]))


def text(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def write(spec, rows, command, folder, shared):
    """pareto.md, pareto.csv and, for two or more objectives, pareto.png of the re-simulated front."""
    folder = Path(folder)
    found = table_rows(spec, rows)
    columns = ["trial", *spec.objectives, "feasible", *(variable.name for variable in spec.variables)]

    out = io.StringIO()
    writer = csv.DictWriter(out, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    writer.writerows({column: text(row[column]) for column in columns} for row in found)
    (folder / "pareto.csv").write_text(out.getvalue())

    lines = [
        f"# {spec.name}: the Pareto front",
        "",
        f"Made by `{command}` with {spec.optimizer}. Each row is a feasible candidate that no other feasible "
        f"candidate beats in every one of {', '.join(spec.objectives)}, each the worst over the corners, "
        "sorted by pymoo's non-dominated sorting and simulated again from scratch for this table.",
    ]
    if shared:
        lines += ["", "The study was shared with other workers, so this table is not byte-reproducible."]
    if not found:
        lines += ["", "No candidate was feasible, so the front is empty."]
    else:
        lines += ["", "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
        lines += ["| " + " | ".join(text(row[column]) for column in columns) + " |" for row in found]
    (folder / "pareto.md").write_text("\n".join(lines) + "\n")

    picture = folder / "pareto.png"
    picture.unlink(missing_ok=True)
    if found and len(spec.objectives) >= 2:
        plot(spec, found, picture)


def plot(spec, found, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    first, second = spec.objectives[:2]
    figure, axes = pyplot.subplots(figsize=(6, 4.5))
    x = [row[first] for row in found]
    y = [row[second] for row in found]
    if len(spec.objectives) >= 3:
        third = spec.objectives[2]
        points = axes.scatter(x, y, c=[row[third] for row in found], cmap="viridis")
        bar = figure.colorbar(points, ax=axes, label=f"{third}, worst corner")
        bar.formatter.set_useOffset(False)   # values as printed in the table, not as an offset
        bar.update_ticks()
    else:
        axes.scatter(x, y)
    for row in found:
        axes.annotate(str(row["trial"]), (row[first], row[second]), fontsize=7, xytext=(3, 3), textcoords="offset points")
    axes.set_xlabel(f"{first}, worst corner")
    axes.set_ylabel(f"{second}, worst corner")
    axes.set_title(f"{spec.name}: Pareto front, {spec.optimizer}, seed {spec.seed}")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)
