import dataclasses
import math
import re
from pathlib import Path

import yaml

from .kits import KitError, get_kit, load_corners, load_rows
from .netlist import SizingError, environment, load_sizing, needed_variables
from .optimize import OPTIMIZERS


class SpecError(ValueError):
    pass


KINDS = ("integer", "linear", "log")
FIELDS = ("name", "template", "kit", "configuration", "fixed", "benches", "variables", "targets",
          "objectives", "optimizer", "start", "seed", "evaluations", "batch", "screen")
REQUIRED = ("name", "template", "kit", "configuration", "benches", "variables", "targets", "objectives",
            "seed", "evaluations", "batch")
BENCH_FIELDS = ("name", "deck", "python", "timeout_s")
FIGURE = re.compile(r"([A-Za-z_]\w*)\.([A-Za-z_]\w*)")


@dataclasses.dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    kind: str
    step: float | None = None


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    deck: Path | None = None            # a plain ngspice deck that prints name = value
    python: str | None = None           # or module:function(corner, netlist, folder, kit) -> list of points
    timeout_s: float = 600


@dataclasses.dataclass(frozen=True)
class Start:
    python: str                         # module:function(spec, count, seed, work) -> list of values
    count: int
    conditions: dict = dataclasses.field(default_factory=dict)   # name -> number or tuple of numbers, the cell's


@dataclasses.dataclass(frozen=True)
class Target:
    figure: str
    low: float | None
    high: float | None
    row: str
    scale: float                        # in the figure's unit; weighs a shortfall against those of other targets


@dataclasses.dataclass(frozen=True)
class Spec:
    path: Path
    name: str
    template: Path
    kit: str
    configuration: Path
    corners: tuple
    fixed: dict                         # name -> (value, why) for every value of the fixed sizing file; a searched value overrides its entry
    benches: tuple
    variables: tuple
    targets: tuple
    objectives: tuple
    optimizer: str
    seed: int
    evaluations: int
    batch: int
    start: Start | None = None
    screen: tuple = ()                  # corners a candidate must meet every target at before it runs the others

    def sense(self, figure):
        """(low, high) of the figure's target, or (None, None) for an objective, which is minimised."""
        for target in self.targets:
            if target.figure == figure:
                return target.low, target.high
        return None, None

    def figures(self):
        return list(dict.fromkeys([target.figure for target in self.targets] + list(self.objectives)))

    def target_benches(self):
        """Names of the benches that give a target's figure."""
        return {target.figure.partition(".")[0] for target in self.targets}


# FIELD CHECKS

def number(where, value, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} must be a finite number, not {value!r}")
    if integer and value != int(value):
        raise SpecError(f"{where} must be a whole number, not {value!r}")
    return int(value) if integer else float(value)


def mapping(where, value, fields, required=()):
    if not isinstance(value, dict):
        raise SpecError(f"{where} must be a mapping, not {value!r}")
    unknown = sorted(map(str, set(value) - set(fields)))
    if unknown:
        raise SpecError(f"{where}: unknown field {', '.join(unknown)} (known: {', '.join(fields)})")
    missing = [field for field in required if field not in value]
    if missing:
        raise SpecError(f"{where}: missing field {', '.join(missing)}")
    return value


def relative(spec_path, where, value):
    if not isinstance(value, str) or not value:
        raise SpecError(f"{spec_path}: {where} must be a path, not {value!r}")
    path = (spec_path.parent / value).resolve()
    if not path.is_file():
        raise SpecError(f"{spec_path}: {where}: no such file {path}")
    return path


def read_variable(path, name, entry):
    where = f"{path}: variables.{name}"
    mapping(where, entry, ("low", "high", "kind", "step"), ("low", "high", "kind"))
    kind = entry["kind"]
    if kind not in KINDS:
        raise SpecError(f"{where}.kind: unknown kind {kind!r} (known: {', '.join(KINDS)})")
    integer = kind == "integer"
    low, high = number(f"{where}.low", entry["low"], integer), number(f"{where}.high", entry["high"], integer)
    if low > high:
        raise SpecError(f"{where}: low {low:g} is above high {high:g}")
    if kind == "log" and low <= 0:
        raise SpecError(f"{where}: a log range must be positive, low is {low:g}")
    step = entry.get("step")
    if step is not None:
        if kind == "log":
            raise SpecError(f"{where}.step: a log range takes no step")
        step = number(f"{where}.step", step, integer)
        if step <= 0:
            raise SpecError(f"{where}.step must be positive")
    return Variable(name, low, high, kind, step)


def read_bench(path, index, entry):
    where = f"{path}: benches[{index}]"
    mapping(where, entry, BENCH_FIELDS, ("name",))
    name = entry["name"]
    if not isinstance(name, str) or not name.isidentifier():
        raise SpecError(f"{where}.name must be a plain name, not {name!r}")
    if ("deck" in entry) == ("python" in entry):
        raise SpecError(f"{where}: give exactly one of deck and python")
    timeout = number(f"{where}.timeout_s", entry.get("timeout_s", 600))
    if timeout <= 0:
        raise SpecError(f"{where}.timeout_s must be positive")
    if "deck" in entry:
        return Bench(name, deck=relative(path, f"benches[{index}].deck", entry["deck"]), timeout_s=timeout)
    python = entry["python"]
    if not isinstance(python, str) or not re.fullmatch(r"[\w.]+:\w+", python):
        raise SpecError(f"{where}.python must read module:function, not {python!r}")
    return Bench(name, python=python, timeout_s=timeout)


def read_target(path, index, entry, rows, benches):
    where = f"{path}: targets[{index}]"
    mapping(where, entry, ("figure", "min", "max", "scale", "row"), ("figure", "scale", "row"))
    figure = read_figure(where, entry["figure"], benches)
    row = entry["row"]
    if row not in rows:
        raise SpecError(f"{where}.row: no specification row named {row!r} (rows: {', '.join(rows)})")
    low = number(f"{where}.min", entry["min"]) if "min" in entry else None
    high = number(f"{where}.max", entry["max"]) if "max" in entry else None
    if low is None and high is None:
        raise SpecError(f"{where}: a target needs a min or a max")
    if low is not None and high is not None and low > high:
        raise SpecError(f"{where}: min {low:g} is above max {high:g}")
    scale = number(f"{where}.scale", entry["scale"])
    if scale <= 0:
        raise SpecError(f"{where}.scale must be positive, in the unit of {figure}")
    return Target(figure, low, high, row, scale)


def read_figure(where, figure, benches):
    match = FIGURE.fullmatch(figure) if isinstance(figure, str) else None
    if match is None:
        raise SpecError(f"{where}: a figure reads BENCH.NAME, not {figure!r}")
    if match[1] not in benches:
        raise SpecError(f"{where}: no bench named {match[1]!r} (benches: {', '.join(benches)})")
    return figure


# SPEC FILE

def load_spec(path):
    path = Path(path).resolve()
    try:
        document = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such spec file") from None
    except yaml.YAMLError as error:
        raise SpecError(f"{path}: not valid YAML: {error}") from None
    mapping(str(path), document, FIELDS, REQUIRED)

    name = document["name"]
    if not isinstance(name, str) or not re.fullmatch(r"\w[\w.-]*", name):
        raise SpecError(f"{path}: name must be a plain folder name, not {name!r}")
    try:
        kit = get_kit(document["kit"]).name
    except KitError as error:
        raise SpecError(f"{path}: kit: {error}") from None
    template = relative(path, "template", document["template"])
    configuration = relative(path, "configuration", document["configuration"])
    try:
        corners = tuple(load_corners(configuration))
        rows = load_rows(configuration)
    except KitError as error:
        raise SpecError(f"{path}: configuration: {error}") from None

    # BENCHES, VARIABLES, TARGETS
    entries = document["benches"]
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: benches must be a list of benches")
    benches = tuple(read_bench(path, index, entry) for index, entry in enumerate(entries))
    names = [bench.name for bench in benches]
    if len(set(names)) != len(names):
        raise SpecError(f"{path}: benches: a name is given twice")

    entries = document["variables"]
    if not isinstance(entries, dict) or not entries:
        raise SpecError(f"{path}: variables must be a mapping of name to range")
    variables = tuple(read_variable(path, name, entry) for name, entry in entries.items())

    entries = document["targets"]
    if not isinstance(entries, list):
        raise SpecError(f"{path}: targets must be a list")
    targets = tuple(read_target(path, index, entry, rows, names) for index, entry in enumerate(entries))
    if len({target.figure for target in targets}) != len(targets):
        raise SpecError(f"{path}: targets: a figure is given twice")

    entries = document["objectives"]
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: objectives must be a list of figures to minimise")
    objectives = tuple(read_figure(f"{path}: objectives[{index}]", entry, names) for index, entry in enumerate(entries))
    if len(set(objectives)) != len(objectives):
        raise SpecError(f"{path}: objectives: a figure is given twice")

    # RUN SETTINGS
    optimizer = document.get("optimizer", next(iter(OPTIMIZERS)))
    if optimizer not in OPTIMIZERS:
        raise SpecError(f"{path}: optimizer: unknown optimizer {optimizer!r} (offered: {', '.join(OPTIMIZERS)})")
    seed = number(f"{path}: seed", document["seed"], integer=True)
    evaluations = number(f"{path}: evaluations", document["evaluations"], integer=True)
    batch = number(f"{path}: batch", document["batch"], integer=True)
    if batch < 1:
        raise SpecError(f"{path}: batch must be at least 1, not {batch}")
    if seed < 0:
        raise SpecError(f"{path}: seed must not be negative, not {seed}")
    if evaluations < batch:
        raise SpecError(f"{path}: evaluations ({evaluations}) must be at least one batch ({batch})")

    start = read_start(path, document.get("start"))

    fixed = read_fixed(path, document.get("fixed"))
    check_template(path, template, variables, fixed)
    screen = read_screen(path, document.get("screen", []), corners)
    return Spec(path, name, template, kit, configuration, corners, fixed, benches, variables, targets,
                objectives, optimizer, seed, evaluations, batch, start, screen)


def read_screen(path, names, corners):
    known = [corner.name for corner in corners]
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise SpecError(f"{path}: screen must be a list of corner names")
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SpecError(f"{path}: screen: no corner {', '.join(unknown)} (corners: {', '.join(known)})")
    if len(set(names)) != len(names):
        raise SpecError(f"{path}: screen: a corner is given twice")
    return tuple(names)


def read_start(path, entry):
    if entry is None:
        return None
    where = f"{path}: start"
    mapping(where, entry, ("python", "count", "conditions"), ("python", "count"))
    python = entry["python"]
    if not isinstance(python, str) or not re.fullmatch(r"[\w.]+:\w+", python):
        raise SpecError(f"{where}.python must read module:function, not {python!r}")
    count = number(f"{where}.count", entry["count"], integer=True)
    if count < 1:
        raise SpecError(f"{where}.count must be at least 1")
    conditions = entry.get("conditions", {})
    if not isinstance(conditions, dict):
        raise SpecError(f"{where}.conditions must be a mapping of name to number or list of numbers")
    read = {}
    for name, value in conditions.items():
        if isinstance(value, list) and value:
            read[name] = tuple(number(f"{where}.conditions.{name}[{index}]", item) for index, item in enumerate(value))
        else:
            read[name] = number(f"{where}.conditions.{name}", value)
    return Start(python, count, read)


def read_fixed(path, value):
    if value is None:
        return {}
    sizing_path = relative(path, "fixed", value)
    try:
        sizing = load_sizing(sizing_path)
    except SizingError as error:
        raise SpecError(f"{path}: fixed: {error}") from None
    return {name: (sizing.values[name], sizing.reasons[name]) for name in sizing.values}


def check_template(path, template, variables, fixed):
    try:
        needed = needed_variables(environment(template.parent), template.name)
    except SizingError as error:
        raise SpecError(f"{path}: template: {error}") from None
    searched = {variable.name for variable in variables}
    unused = sorted(searched - needed)
    if unused:
        raise SpecError(f"{path}: variables not in the template {template.name}: {', '.join(unused)}")
    missing = sorted(needed - searched - set(fixed))
    if missing:
        raise SpecError(f"{path}: template variables that neither variables nor fixed give: {', '.join(missing)}")
