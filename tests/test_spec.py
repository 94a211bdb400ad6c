import shutil
from pathlib import Path

import pytest
import yaml

from almsi import cli
from almsi.spec import SpecError, load_spec

CASES = Path(__file__).parent / "cases"
TINY = CASES / "tiny"


def tiny_spec(tmp_path, change=None, drop=()):
    """The tiny spec copied beside its files, with fields changed or dropped."""
    folder = tmp_path / "tiny"
    shutil.copytree(TINY, folder)
    document = yaml.safe_load((folder / "tiny.yaml").read_text())
    for field in drop:
        del document[field]
    if change:
        change(document)
    path = folder / "tiny.yaml"
    path.write_text(yaml.safe_dump(document, sort_keys=False))
    return path


# A GOOD SPEC

def test_the_tiny_spec_is_read():
    spec = load_spec(TINY / "tiny.yaml")
    assert spec.name == "tiny" and spec.kit == "sky130A" and spec.seed == 3
    assert [corner.name for corner in spec.corners] == ["tt", "ss_hot", "ff_cold"]
    assert [(variable.name, variable.kind) for variable in spec.variables] == [("w", "linear"), ("r", "integer")]
    assert spec.fixed["l"] == (0.5, "one length for every candidate")
    assert spec.sense("tiny_op.vout") == (1.06, None)
    assert spec.sense("tiny_op.idd") == (None, None)
    assert spec.figures() == ["tiny_op.vout", "tiny_op.idd"]


def test_the_cell_spec_is_read_with_six_corners():
    spec = load_spec(Path(__file__).parent.parent / "specs/si_core_sky130.yaml")
    assert [corner.name for corner in spec.corners] == ["tt", "ss_hot", "ss_cold", "fs_hot", "ff_cold", "sf_cold"]
    assert spec.corners[-1].process == "sf" and spec.corners[-1].res == "high"


# BAD INPUT

def set_in(path, value):
    def change(document):
        node = document
        for key in path[:-1]:
            node = node[key]
        node[path[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (set_in(["variables", "w", "kind"], "cubic"), "variables.w.kind: unknown kind 'cubic'"),
    (set_in(["variables", "w", "low"], 20), "variables.w: low 20 is above high 10"),
    (set_in(["variables", "r", "low"], 2.5), "variables.r.low must be a whole number"),
    (set_in(["variables", "w", "high"], "ten"), "variables.w.high must be a finite number"),
    (set_in(["variables", "gain"], {"low": 1, "high": 2, "kind": "linear"}), "variables not in the template tiny.sp.j2: gain"),
    (set_in(["kit"], "nokit"), "kit: unknown kit 'nokit'"),
    (set_in(["targets", 0, "row"], "nothing"), "targets\\[0\\].row: no specification row named 'nothing'"),
    (set_in(["targets", 0, "figure"], "other.vout"), "no bench named 'other'"),
    (set_in(["targets", 0, "figure"], "vout"), "a figure reads BENCH.NAME"),
    (set_in(["objectives"], []), "objectives must be a list"),
    (set_in(["optimizer"], "annealing"), "unknown optimizer 'annealing' \\(offered: optuna-tpe, optuna-nsga2, pymoo-nsga2, scipy-de, optuna-random\\)"),
    (set_in(["evaluations"], 3), "evaluations \\(3\\) must be at least one batch \\(4\\)"),
    (set_in(["benches", 0, "deck"], "absent.sp"), "benches\\[0\\].deck: no such file"),
    (set_in(["template"], "absent.sp.j2"), "template: no such file"),
    (set_in(["colour"], "red"), "unknown field colour"),
    (set_in(["targets", 0, "scale"], 0), "targets\\[0\\].scale must be positive, in the unit of tiny_op.vout"),
    (set_in(["targets", 0, "scale"], "1 V"), "targets\\[0\\].scale must be a finite number"),
    (set_in(["seed"], -1), "seed must not be negative, not -1"),
    (set_in(["batch"], 0), "batch must be at least 1, not 0"),
    (set_in(["start"], {"python": "tiny_start:points", "count": 2, "conditions": [10]}), "start.conditions must be a mapping"),
    (set_in(["start"], {"python": "tiny_start:points", "count": 2, "conditions": {"ibias_ua": "10u"}}),
     "start.conditions.ibias_ua must be a finite number"),
])
def test_a_bad_field_fails_naming_it(tmp_path, change, message):
    with pytest.raises(SpecError, match=message):
        load_spec(tiny_spec(tmp_path, change))


@pytest.mark.parametrize("field", ["template", "kit", "variables", "targets", "objectives", "seed", "batch"])
def test_a_missing_field_fails_naming_it(tmp_path, field):
    with pytest.raises(SpecError, match=f"missing field {field}"):
        load_spec(tiny_spec(tmp_path, drop=[field]))


def test_a_target_without_a_scale_fails(tmp_path):
    def drop_scale(document):
        del document["targets"][0]["scale"]
    with pytest.raises(SpecError, match="targets\\[0\\]: missing field scale"):
        load_spec(tiny_spec(tmp_path, drop_scale))


def test_start_conditions_are_read():
    spec = load_spec(Path(__file__).parent.parent / "specs/si_core_sky130.yaml")
    assert spec.start.conditions == {"ibias_ua": 10.0, "inputs_ua": (-50.0, 0.0, 50.0), "ac_hz": 1e6}
    assert [target.scale for target in spec.targets][:2] == [0.05, 0.05]


def test_a_template_variable_that_nothing_gives_fails(tmp_path):
    path = tiny_spec(tmp_path, drop=["fixed"])
    with pytest.raises(SpecError, match="template variables that neither variables nor fixed give: l$"):
        load_spec(path)


def test_garbled_yaml_fails(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("name: tiny\nvariables: [unclosed\n")
    with pytest.raises(SpecError, match="not valid YAML"):
        load_spec(path)


def test_a_missing_spec_file_fails(tmp_path):
    with pytest.raises(SpecError, match="no such spec file"):
        load_spec(tmp_path / "absent.yaml")


def test_the_command_fails_before_any_simulation(tmp_path, capsys):
    path = tiny_spec(tmp_path, set_in(["kit"], "nokit"))
    work = tmp_path / "work"
    assert cli.main(["size", str(path), "--work", str(work), "--designs", str(tmp_path / "designs")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not work.exists()
