import csv
import math
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import optuna
import pytest

from almsi import cli
from almsi.netlist import load_sizing, render
from almsi.size import size
from almsi.spec import load_spec

CASES = Path(__file__).parent / "cases"
TINY = CASES / "tiny"
OUTPUTS = ("corners.md", "corners.csv", "sizing.yaml")


def run(tmp_path, spec_path, seed=None, jobs=2, folder="run", optimizer=None):
    work, designs = tmp_path / folder / "work", tmp_path / folder / "designs"
    arguments = ["size", str(spec_path), "--work", str(work), "--designs", str(designs), "--jobs", str(jobs)]
    if seed is not None:
        arguments += ["--seed", str(seed)]
    spec = load_spec(spec_path)
    output = spec.name
    if optimizer is not None:
        arguments += ["--optimizer", optimizer]
        output = spec.name if optimizer == spec.optimizer else f"{spec.name}-{optimizer}"
    assert cli.main(arguments) == 0
    run_folder = work / spec.name / (optimizer or spec.optimizer) / f"seed_{seed if seed is not None else spec.seed}"
    return run_folder, designs / output


def read(folder, name):
    return (folder / name).read_bytes()


def table(designs):
    with open(designs / "corners.csv", newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture(scope="module")
def tiny_runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("tiny")
    return {
        "first": run(root, TINY / "tiny.yaml", jobs=2, folder="first"),
        "again": run(root, TINY / "tiny.yaml", jobs=1, folder="again"),
        "other": run(root, TINY / "tiny.yaml", seed=4, jobs=2, folder="other"),
    }


# DETERMINISM

def test_the_same_seed_gives_byte_identical_tables(tiny_runs):
    (work, designs), (work_again, designs_again) = tiny_runs["first"], tiny_runs["again"]
    for name in (*OUTPUTS, "tiny.spice"):
        assert read(designs, name) == read(designs_again, name), name
    assert read(work, "trials.csv") == read(work_again, "trials.csv")


def test_another_seed_gives_another_trial_sequence(tiny_runs):
    (work, _), (work_other, _) = tiny_runs["first"], tiny_runs["other"]
    assert read(work, "trials.csv") != read(work_other, "trials.csv")


def test_past_the_random_start_the_sampler_is_tpe(tiny_runs):
    work, _ = tiny_runs["first"]
    study = optuna.load_study(study_name="tiny-optuna-tpe-seed3", storage=f"sqlite:///{work / 'study.db'}")
    assert len(study.trials) == 12
    assert isinstance(study.sampler, optuna.samplers.TPESampler)
    assert all(trial.state == optuna.trial.TrialState.COMPLETE for trial in study.trials)


# TABLES

def test_the_worst_column_is_the_worst_corner(tiny_runs):
    """The table's worst column against the corner columns: the least for the min target, the greatest for the objective."""
    _, designs = tiny_runs["first"]
    rows = {row["figure"]: row for row in table(designs)}
    corners = ["tt", "ss_hot", "ff_cold"]
    vout = [(float(rows["tiny_op.vout"][name]), name) for name in corners]
    idd = [(float(rows["tiny_op.idd"][name]), name) for name in corners]
    assert (float(rows["tiny_op.vout"]["worst"]), rows["tiny_op.vout"]["where"]) == min(vout)
    assert (float(rows["tiny_op.idd"]["worst"]), rows["tiny_op.idd"]["where"]) == max(idd)
    assert rows["tiny_op.vout"]["met"] == ("yes" if min(vout)[0] >= 1.06 else "no")


def test_the_chosen_point_was_simulated_again_and_matches_its_trial(tiny_runs):
    work, designs = tiny_runs["first"]
    sizing = load_sizing(designs / "sizing.yaml")
    number = int(sizing.reasons["w"].split()[1])
    trials = {int(row["trial"]): row for row in csv.DictReader(open(work / "trials.csv"))}
    chosen = trials[number]
    assert chosen["feasible"] == "yes"
    assert (work / "chosen" / "tiny_op" / "ff_cold" / "ff_cold.log").is_file()
    assert float(chosen["tiny_op.idd"]) == pytest.approx(float(table(designs)[1]["worst"]), rel=1e-3)

    feasible = [row for row in trials.values() if row["feasible"] == "yes"]
    assert float(chosen["tiny_op.idd"]) == min(float(row["tiny_op.idd"]) for row in feasible)


def test_the_sizing_file_renders_the_written_netlist(tiny_runs):
    _, designs = tiny_runs["first"]
    sizing = load_sizing(designs / "sizing.yaml")
    assert sizing.reasons["l"] == "one length for every candidate"
    assert sizing.reasons["r"].endswith("of almsi size tests/cases/tiny/tiny.yaml --seed 3") or "tiny.yaml --seed 3" in sizing.reasons["r"]
    written = (designs / "tiny.spice").read_text().split("\n", 1)[1]
    assert written == render(TINY / "tiny.sp.j2", sizing.values)


def test_infeasible_candidates_are_told_as_such(tiny_runs):
    work, _ = tiny_runs["first"]
    states = [row["feasible"] for row in csv.DictReader(open(work / "trials.csv"))]
    assert "no" in states and "yes" in states


# FAILURES

def test_an_ngspice_abort_fails_its_candidate_and_names_its_log(tmp_path, monkeypatch, capsys):
    monkeypatch.syspath_prepend(str(TINY))
    spec = load_spec(TINY / "tiny_python.yaml")
    spec = spec.__class__(**{**spec.__dict__, "evaluations": 4})
    number, chosen, told, _ = size(spec, "almsi size tiny_python.yaml", 2, tmp_path / "work", tmp_path / "designs")
    failed = {number: measured.failure for number, measured in told if measured.failure}
    assert list(failed) == [2]
    assert "unknown subckt" in failed[2] or "nosuchcell" in failed[2]
    assert "log " in failed[2] and "trial_0002" in failed[2]
    assert "trial_0002 failed" in capsys.readouterr().err
    rows = list(csv.DictReader(open(tmp_path / "work" / "tiny_python" / "optuna-tpe" / "seed_3" / "trials.csv")))
    assert rows[2]["feasible"] == "failed" and rows[2]["tiny_op.idd"] == ""


def test_a_time_out_stops_the_run_and_keeps_what_finished(tmp_path, monkeypatch, capsys):
    monkeypatch.syspath_prepend(str(TINY))
    work = tmp_path / "work"
    arguments = ["size", str(TINY / "tiny_python.yaml"), "--work", str(work), "--designs", str(tmp_path / "designs"), "--jobs", "2"]
    assert cli.main(arguments) == 1
    message = capsys.readouterr().err
    assert "run stopped: trial_0005:" in message and "ran past 5" in message and "log " in message
    assert not (tmp_path / "designs").exists()

    study = optuna.load_study(study_name="tiny_python-optuna-tpe-seed3",
                              storage=f"sqlite:///{work / 'tiny_python/optuna-tpe/seed_3/study.db'}")
    finished = [trial.number for trial in study.trials if trial.state.is_finished()]
    assert finished == [0, 1, 2, 3]


# SG13G2

def test_an_ihp_run_has_its_kit_environment_start_up_file_and_corner_sections(tmp_path):
    work, designs = run(tmp_path, CASES / "ihp" / "ihp.yaml")
    start_up = (Path(__import__("os").environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    for corner, section in (("tt", "mos_tt"), ("ss_hot", "mos_ss")):
        folder = work / "trial_0000" / "ihp_op" / corner
        assert (folder / "pdk.txt").read_text().strip() == "ihp-sg13g2"
        assert start_up.strip() in (folder / ".spiceinit").read_text()
        deck = (folder / f"{corner}.sp").read_text()
        assert f'cornerMOSlv.lib" {section}' in deck
    assert "cornerRES.lib\" res_wcs" in (work / "trial_0000" / "ihp_op" / "ss_hot" / "ss_hot.sp").read_text()
    assert float(table(designs)[0]["worst"]) > 0


# CORNERS AS SIGNOFF BUILDS THEM

def test_a_capacitor_figure_matches_signoff_sim_at_ss_hot(tmp_path):
    """The same deck run by almsi and by `signoff sim` at ss_hot, where the MIM takes its high corner."""
    from almsi.evaluate import run_job
    from almsi.kits import load_corners
    from almsi.spec import Bench

    root = Path(__file__).parent.parent
    folder = CASES / "mim"
    done = subprocess.run(["signoff", "sim", "tests/cases/mim/mim.toml", "mim_cap", "--corner", "ss_hot", "--schematic"],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"^mim_cap ss_hot: cmim=(\S+)$", done.stdout, re.M)
    assert found, done.stdout
    signoff_pf = float(found[1])

    corners = {corner.name: corner for corner in load_corners(folder / "mim.toml")}
    bench = Bench("mim_cap", deck=folder / "mim_cap.sp", timeout_s=60)
    status, points = run_job(bench, corners["ss_hot"], str(folder / "mim.spice"), str(tmp_path / "high"), "sky130A")
    assert status == "done", points
    status, typical = run_job(bench, corners["tt"], str(folder / "mim.spice"), str(tmp_path / "typical"), "sky130A")
    assert status == "done", typical

    assert points[0]["cmim"] == pytest.approx(signoff_pf, rel=1e-3)
    assert points[0]["cmim"] > 1.05 * typical[0]["cmim"]


# SHARED STUDY

def test_two_workers_on_one_study_propose_different_candidates(tmp_path):
    spec = load_spec(TINY / "tiny.yaml")
    spec = spec.__class__(**{**spec.__dict__, "evaluations": 4})
    storage = f"sqlite:///{tmp_path / 'shared.db'}"
    for worker in (0, 1):
        size(spec, f"almsi size tiny.yaml --worker {worker}", 2, tmp_path / "work", tmp_path / f"designs_{worker}", storage, worker)

    study = optuna.load_study(study_name="tiny-optuna-tpe-seed3", storage=storage)
    assert len(study.trials) == 8
    first, second = ([trial.params for trial in study.trials[start:start + 4]] for start in (0, 4))
    assert first != second
    for worker in (0, 1):
        assert "not byte-reproducible" in (tmp_path / f"designs_{worker}" / "tiny" / "corners.md").read_text()


# HOW A RUN ENDS

def sized(spec, tables):
    """A Measured of the spec with the given worst values at every corner."""
    from almsi.evaluate import Measured

    return Measured("trial", Path("."), {}, {corner.name: dict(tables) for corner in spec.corners})


def two_targets():
    import dataclasses

    from almsi.spec import Target

    spec = load_spec(TINY / "tiny.yaml")
    targets = (Target("tiny_op.vout", 1.0, None, "level", 0.1), Target("tiny_op.idd", None, 100.0, "idd", 50.0))
    return dataclasses.replace(spec, targets=targets)


@pytest.mark.parametrize("vout, idd, feasible", [(1.2, 90, True), (1.2, 110, False), (0.9, 90, False), (0.9, 110, False)])
def test_feasible_only_when_every_target_is_met(vout, idd, feasible):
    spec = two_targets()
    assert sized(spec, {"tiny_op.vout": vout, "tiny_op.idd": idd}).feasible(spec) is feasible


# One target missed by far (idd 200 uA, two scales) beats two missed by little (0.01 V and 1 uA); with one target
# missed each, 0.05 V under the level (half a scale) beats 40 uA over the supply (0.8 of a scale, though 40% of its bound).
@pytest.mark.parametrize("winner, loser", [
    ({"tiny_op.vout": 1.2, "tiny_op.idd": 200}, {"tiny_op.vout": 0.99, "tiny_op.idd": 101}),
    ({"tiny_op.vout": 0.95, "tiny_op.idd": 90}, {"tiny_op.vout": 1.2, "tiny_op.idd": 140}),
])
@pytest.mark.parametrize("order", [0, 1])
def test_the_choice_among_infeasible_points_in_both_orders(winner, loser, order):
    from almsi.size import choose

    spec = two_targets()
    first, second = sized(spec, winner), sized(spec, loser)
    told = [(0, first), (1, second)] if order == 0 else [(0, second), (1, first)]
    assert choose(spec, told)[1] is first


@pytest.mark.parametrize("order", [0, 1])
def test_a_candidate_past_the_screen_is_chosen_before_one_screened_out_in_both_orders(order):
    """The screened-out point misses by less at the screening corners alone; the other ran every corner."""
    import dataclasses

    from almsi.size import choose

    spec = dataclasses.replace(two_targets(), screen=("ss_hot",))
    screened_out = sized(spec, {"tiny_op.vout": 0.99, "tiny_op.idd": 90})
    screened_out.skipped = (("tiny_op", "tt"), ("tiny_op", "ff_cold"))
    measured = sized(spec, {"tiny_op.vout": 0.9, "tiny_op.idd": 90})
    told = [(0, screened_out), (1, measured)] if order == 0 else [(0, measured), (1, screened_out)]
    assert screened_out.shortfall(spec) < measured.shortfall(spec)
    assert choose(spec, told)[1] is measured


def test_the_trial_log_gives_each_candidates_shortfall_and_missed_lines():
    from almsi.size import trial_log

    spec = two_targets()
    met, past = sized(spec, {"tiny_op.vout": 1.2, "tiny_op.idd": 90}), sized(spec, {"tiny_op.vout": 0.95, "tiny_op.idd": 90})
    failed = sized(spec, {})
    failed.failure = "ngspice aborted"
    for measured, w in ((met, 2), (past, 3), (failed, 4)):
        measured.values = {"w": w, "r": 2000}
    rows = list(csv.DictReader(trial_log(spec, [(0, met), (1, past), (2, failed)]).splitlines()))
    assert [row["shortfall"] for row in rows] == ["0", "0.5", ""]
    assert rows[0]["missed"] == "" and rows[2]["missed"] == "" and rows[2]["feasible"] == "failed"
    assert rows[1]["missed"].startswith("tiny_op.vout >= 1") and "(0.95 at " in rows[1]["missed"]


def test_the_shortfall_counts_missed_targets_and_adds_their_scaled_shortfalls():
    spec = two_targets()
    assert sized(spec, {"tiny_op.vout": 0.95, "tiny_op.idd": 90}).shortfall(spec) == (1, pytest.approx(0.5))
    assert sized(spec, {"tiny_op.vout": 1.2, "tiny_op.idd": 140}).shortfall(spec) == (1, pytest.approx(0.8))
    assert sized(spec, {"tiny_op.vout": 0.99, "tiny_op.idd": 101}).shortfall(spec) == (2, pytest.approx(0.1 + 0.02))
    assert sized(spec, {"tiny_op.vout": 1.2, "tiny_op.idd": 90}).shortfall(spec) == (0, 0)


def test_a_run_without_a_feasible_point_says_so_and_exits_with_its_own_status(tmp_path, capsys):
    work, designs = tmp_path / "work", tmp_path / "designs"
    arguments = ["size", str(TINY / "tiny_infeasible.yaml"), "--work", str(work), "--designs", str(designs), "--jobs", "2"]
    assert cli.main(arguments) == cli.NO_FEASIBLE_POINT == 3
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.startswith("no feasible point: trial ") and "misses 1 of 2 targets" in last

    folder = designs / "tiny_infeasible"
    for name, mark in (("corners.md", ""), ("corners.csv", "# "), ("sizing.yaml", "# "), ("tiny_infeasible.spice", "* ")):
        head = (folder / name).read_text().splitlines()[:4]
        assert any(line.startswith(mark) and "not feasible" in line and "tiny_op.idd <= 1" in line for line in head), name
    assert load_sizing(folder / "sizing.yaml").values["w"] > 0
    rows = list(csv.DictReader(line for line in open(folder / "corners.csv") if not line.startswith("#")))
    assert {row["figure"]: row["met"] for row in rows}["tiny_op.idd"] == "no"


def test_a_negative_seed_is_one_line_and_leaves_nothing(tmp_path):
    done = subprocess.run([sys.executable, "-m", "almsi.cli", "size", str(TINY / "tiny.yaml"), "--seed", "-3",
                           "--work", str(tmp_path / "work"), "--designs", str(tmp_path / "designs")],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stderr.strip().splitlines() == ["error: --seed must not be negative, not -3"]
    assert list(tmp_path.iterdir()) == []


def test_an_earlier_run_is_refused_unless_replaced(tmp_path, capsys):
    work, designs = tmp_path / "work", tmp_path / "designs"
    arguments = ["size", str(TINY / "tiny.yaml"), "--work", str(work), "--designs", str(designs), "--jobs", "2"]
    assert cli.main(arguments) == 0
    written = {path: path.read_bytes() for path in (designs / "tiny").iterdir()}
    capsys.readouterr()

    other = ["size", str(TINY / "tiny.yaml"), "--seed", "4", "--work", str(tmp_path / "other"), "--designs", str(designs)]
    assert cli.main(other) == 2
    assert "holds the outputs of an earlier run" in capsys.readouterr().err
    assert not (tmp_path / "other").exists()
    assert cli.main(arguments) == 2
    assert "--replace" in capsys.readouterr().err
    assert {path: path.read_bytes() for path in (designs / "tiny").iterdir()} == written

    assert cli.main(arguments + ["--replace"]) == 0
    message = capsys.readouterr().err
    assert "is replaced" in message and "writing over corners.md" in message


def test_batches_are_reported_in_plain_lines_when_stderr_is_not_a_terminal(tmp_path):
    done = subprocess.run([sys.executable, "-m", "almsi.cli", "size", str(TINY / "tiny.yaml"), "--jobs", "2",
                           "--work", str(tmp_path / "work"), "--designs", str(tmp_path / "designs")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stderr.splitlines() if " candidates, " in line]
    assert [line.split(" candidates")[0] for line in lines] == ["4 of 12", "8 of 12", "12 of 12"]
    assert all(re.search(r"\d+ feasible, (best tiny_op\.idd \S+|least shortfall \S+ in target scales), \d+ simulations run$", line)
               for line in lines), lines


def processes_in(folder):
    """Process ids whose working folder lies under folder (ngspice runs) or whose command line names it (the
    command and its pool workers, which fork from it)."""
    found = []
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                inside = Path(folder) in Path(os.readlink(entry / "cwd")).parents
                named = str(folder).encode() in (entry / "cmdline").read_bytes()
            except OSError:
                continue
            if inside or named:
                found.append(int(entry.name))
    return found


@pytest.mark.parametrize("signum", [signal.SIGTERM, signal.SIGINT])
def test_a_stopped_run_ends_its_workers_and_their_ngspice_runs(tmp_path, signum):
    work = tmp_path / "work"
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join([str(TINY), str(Path(__file__).parent.parent)])}
    process = subprocess.Popen([sys.executable, "-m", "almsi.cli", "size", str(TINY / "tiny_slow.yaml"), "--jobs", "2",
                                "--work", str(work), "--designs", str(tmp_path / "designs")],
                               env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    try:
        for _ in range(300):
            if len(processes_in(work)) >= 5:
                break
            time.sleep(0.1)
        assert len(processes_in(work)) >= 5, "the command, two workers and two ngspice runs did not all start"
        process.send_signal(signum)
        _, error = process.communicate(timeout=60)
    finally:
        if process.poll() is None:
            process.kill()
    assert process.returncode == 128 + signum
    assert f"stopped by {signal.Signals(signum).name}" in error
    assert processes_in(work) == []


# SCREENING CORNERS

SCREENED = [(1, 2000), (2, 8500), (5, 12000), (10, 20000), (3, 3000), (8, 5000)]


@pytest.fixture(scope="module")
def screened(tmp_path_factory):
    """The same six candidates measured at every corner, and with ss_hot screening the others; tiny_sup gives
    only the objective, so it runs last."""
    import concurrent.futures
    import dataclasses

    from almsi.cache import Cache
    from almsi.evaluate import evaluate

    spec = load_spec(TINY / "tiny_screen.yaml")
    fixed = {name: value for name, (value, _) in spec.fixed.items()}
    candidates = [(f"c{index}", fixed | {"w": w, "r": r}) for index, (w, r) in enumerate(SCREENED)]
    root = tmp_path_factory.mktemp("screen")
    caches = {"full": Cache(root / "full_cache"), "screened": Cache(root / "screened_cache")}
    with concurrent.futures.ProcessPoolExecutor(max_workers=3) as pool:
        full = evaluate(spec, candidates, root / "full", pool, caches["full"])
        screening = dataclasses.replace(spec, screen=("ss_hot",))
        part = evaluate(screening, candidates, root / "screened", pool, caches["screened"], screening.screen)
    return spec, screening, full, part, caches, root


SUPPLY_EVERYWHERE = (("tiny_sup", "ff_cold"), ("tiny_sup", "tt"), ("tiny_sup", "ss_hot"))


def stage_reached(whole):
    if whole.table["ss_hot"]["tiny_op.vout"] < 1.06:
        return 1
    return 2 if min(row["tiny_op.vout"] for row in whole.table.values()) < 1.06 else 3


def test_a_candidate_that_misses_a_line_at_the_screen_runs_no_other_run(screened):
    spec, screening, full, part, _, root = screened
    assert {stage_reached(whole) for whole in full} == {1, 2, 3}
    for whole, cut in zip(full, part):
        if stage_reached(whole) != 1:
            continue
        assert set(cut.skipped) == {("tiny_op", "ff_cold"), ("tiny_op", "tt"), *SUPPLY_EVERYWHERE}, cut.label
        for corner in ("tt", "ff_cold"):
            assert not (root / "screened" / cut.label / "tiny_op" / corner).exists()
        assert not (root / "screened" / cut.label / "tiny_sup").exists()
        assert not cut.feasible(screening) and cut.screened_out(screening)
        assert cut.table["ss_hot"] == {"tiny_op.vout": whole.table["ss_hot"]["tiny_op.vout"]}
        assert math.isnan(cut.objectives(screening)[0])


def test_a_candidate_met_at_the_screen_and_missed_later_runs_every_target_and_no_objective_bench(screened):
    spec, screening, full, part, _, root = screened
    later = [(whole, cut) for whole, cut in zip(full, part) if stage_reached(whole) == 2]
    assert later
    for whole, cut in later:
        assert set(cut.skipped) == set(SUPPLY_EVERYWHERE), cut.label
        assert not (root / "screened" / cut.label / "tiny_sup").exists()
        assert {corner: row["tiny_op.vout"] for corner, row in cut.table.items()} == \
            {corner: row["tiny_op.vout"] for corner, row in whole.table.items()}
        assert cut.violations(screening) == whole.violations(spec)
        assert not cut.screened_out(screening) and not cut.feasible(screening)


def test_a_candidate_that_meets_every_line_runs_every_bench_at_every_corner(screened):
    spec, screening, full, part, _, _ = screened
    met = [(whole, cut) for whole, cut in zip(full, part) if stage_reached(whole) == 3]
    assert met
    for whole, cut in met:
        assert cut.skipped == () and cut.table == whole.table and cut.feasible(screening)


def test_screening_runs_fewer_simulations(screened):
    spec, _, full, _, caches, _ = screened
    runs = {1: 1, 2: 3, 3: 6}
    assert caches["full"].runs == 6 * len(SCREENED)
    assert caches["screened"].runs == sum(runs[stage_reached(whole)] for whole in full)


def test_a_screened_out_candidate_is_told_with_its_objective_above_every_measured_one(screened):
    from almsi.optimize import FAILED
    from almsi.size import outcome, skipped_text

    _, screening, full, part, _, _ = screened
    cut = next(cut for whole, cut in zip(full, part) if stage_reached(whole) == 1)
    objectives, violations = outcome(screening, cut)
    assert objectives == [FAILED] and violations[0] > 0
    assert skipped_text(screening, cut) == "tiny_op at tt ff_cold; tiny_sup at every corner"
    kept = next(cut for whole, cut in zip(full, part) if stage_reached(whole) == 3)
    assert outcome(screening, kept)[0] == kept.objectives(screening) and skipped_text(screening, kept) == ""


@pytest.mark.parametrize("value, meets", [(1.06, True), (1.0599999, False)])
def test_the_screen_passes_at_the_bound_and_not_just_past_it(value, meets):
    from almsi.evaluate import meets_at

    spec = load_spec(TINY / "tiny.yaml")
    table = {"tt": {"tiny_op.vout": 1.2}, "ss_hot": {"tiny_op.vout": value}, "ff_cold": {}}
    bench = spec.benches[0]
    hot = [(bench, corner) for corner in spec.corners if corner.name == "ss_hot"]
    assert meets_at(spec, table, hot) is meets
    assert meets_at(spec, table, [(bench, corner) for corner in spec.corners if corner.name == "ff_cold"]) is False


def test_a_screen_of_an_unknown_corner_fails(tmp_path):
    from almsi.spec import SpecError

    text = (TINY / "tiny.yaml").read_text() + "screen: [ss_cold]\n"
    (tmp_path / "tiny").mkdir()
    for path in TINY.iterdir():
        if path.is_file():
            (tmp_path / "tiny" / path.name).write_bytes(path.read_bytes())
    (tmp_path / "tiny" / "tiny.yaml").write_text(text)
    with pytest.raises(SpecError, match="screen: no corner ss_cold"):
        load_spec(tmp_path / "tiny" / "tiny.yaml")
