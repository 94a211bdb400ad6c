import concurrent.futures
import dataclasses
import re
import sys
from pathlib import Path

import pytest

from almsi import benchmark
from almsi.spec import load_spec

TINY = Path(__file__).parent / "cases" / "tiny"


class Candidate:
    def __init__(self, feasible):
        self._feasible = feasible

    def feasible(self, spec):
        return self._feasible


def found(candidates, asked=8, extra=0, started=False, seed=1):
    return benchmark.Search(seed, started, candidates, asked, extra)


@pytest.fixture(scope="module")
def tiny():
    return load_spec(TINY / "tiny.yaml")


# THE FIRST FEASIBLE CANDIDATE

def test_the_first_feasible_position_counts_from_one_in_either_order():
    told = [(0, Candidate(False)), (1, Candidate(True))]
    assert benchmark.first_feasible(told, None) == 2
    assert benchmark.first_feasible(told[::-1], None) == 1


def test_no_feasible_candidate_gives_none_not_zero():
    assert benchmark.first_feasible([(0, Candidate(False)), (1, Candidate(False))], None) is None
    assert benchmark.first_feasible([], None) is None


def test_a_random_search_stops_after_the_batch_of_its_first_feasible_candidate(tiny, tmp_path):
    """The position is compared with a second reading: vout printed in each candidate's ngspice logs, the least
    over the corners against the target's low bound."""
    sys.path.insert(0, str(TINY))
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
            result = benchmark.search(tiny, 3, False, 12, tmp_path, pool)
    finally:
        sys.path.remove(str(TINY))
    run = tmp_path / "random_seed_3"
    folders = sorted(run.glob("trial_*"))
    assert len(folders) == result.asked and result.asked % tiny.batch == 0
    assert len(list(run.rglob("*.sp"))) == result.asked * benchmark.runs_per_candidate(tiny)
    least = []
    for folder in folders:
        logs = sorted(folder.rglob("*.log"))
        assert len(logs) == len(tiny.corners)
        least.append(min(float(re.search(r"^vout = (\S+)", log.read_text(), re.M).group(1)) for log in logs))
    low = tiny.targets[0].low
    by_logs = next(position for position, value in enumerate(least, start=1) if value >= low)
    assert result.candidates == by_logs
    assert result.asked - tiny.batch < result.candidates <= result.asked
    assert result.extra == 0


# COUNTS ON THE PAGE

def test_simulations_count_runs_of_the_candidates_up_to_the_first_feasible_and_the_start(tiny):
    runs = benchmark.runs_per_candidate(tiny)
    assert runs == 3
    assert benchmark.simulations(found(5, extra=1), tiny) == 16
    assert benchmark.simulations_text(found(5, extra=1), tiny, 12) == "16 (5 candidates)"
    assert benchmark.simulations_text(found(1, extra=1), tiny, 12) == "4 (1 candidate)"


def test_a_search_without_a_feasible_point_is_shown_as_a_lower_bound(tiny):
    text = benchmark.simulations_text(found(None, asked=12, extra=1), tiny, 12)
    assert text == "none feasible in 12 candidates (> 37)"
    assert benchmark.simulations(found(None), tiny) is None


def test_the_ratio_is_random_over_start_in_either_order(tiny):
    assert benchmark.ratio_text(found(8), found(2, started=True), tiny) == "4.00"
    assert benchmark.ratio_text(found(2), found(8, started=True), tiny) == "0.25"


def test_the_ratio_is_a_bound_or_absent_when_a_search_found_nothing(tiny):
    assert benchmark.ratio_text(found(None, asked=12), found(2, started=True), tiny) == "above 6.00"
    assert benchmark.ratio_text(found(2), found(None, started=True), tiny) == "no feasible point with the start"


def test_the_characterization_count_is_the_decks_left_by_the_start(tmp_path):
    deck = tmp_path / "start" / "characterization" / "characterization.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text("* deck\n")
    assert benchmark.characterization_runs(tmp_path) == 1


def test_a_start_that_left_no_deck_fails(tmp_path):
    (tmp_path / "start").mkdir()
    with pytest.raises(RuntimeError, match="no deck"):
        benchmark.characterization_runs(tmp_path)


# BAD INPUT

def test_a_budget_below_one_batch_fails_before_any_simulation(tmp_path, capsys):
    assert benchmark.main(["start", str(TINY / "tiny_pareto.yaml"), "--budget", "3", "--work", str(tmp_path)]) == 2
    assert "less than one batch of 4" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_a_spec_without_a_start_fails(tmp_path, capsys):
    assert benchmark.main(["start", str(TINY / "tiny.yaml"), "--work", str(tmp_path)]) == 2
    assert "has no start" in capsys.readouterr().err


def test_a_garbled_spec_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("name: [tiny\n")
    assert benchmark.main(["batch", str(garbled), "--work", str(tmp_path / "work")]) == 2
    assert "error:" in capsys.readouterr().err


# ONE BATCH ON EVERY CORE

@pytest.mark.parametrize("batch, cores, count", [(4, 8, 24), (30, 8, 30), (4, 1, 4)])
def test_the_timed_batch_holds_three_candidates_a_worker(tiny, batch, cores, count):
    assert benchmark.batch_size(dataclasses.replace(tiny, batch=batch), cores) == count


def test_a_timed_batch_runs_every_candidate_asked(tiny, tmp_path):
    seconds, failed = benchmark.batch_seconds(tiny, 2, tmp_path, 6)
    assert seconds > 0 and failed == 0
    assert sorted(path.name for path in (tmp_path / "batch_jobs_2").glob("trial_*")) == [f"trial_{n:04d}" for n in range(6)]


def test_the_page_gives_the_efficiency_of_the_batch(tiny):
    text = benchmark.batch_section(tiny, "python3 -m almsi.benchmark batch tiny.yaml", "abc1234", ((100.0, 0), (20.0, 1)), 8, 24)
    assert "The first 24 candidates" in text
    assert "Speed-up on 8 cores: 5.00, an efficiency of 0.62." in text
    assert "| 8 | 20.0 | 1 |" in text


# THE OPTIMIZERS ON ONE SPEC

def traced(rows, screened=True, method="optuna-tpe", missed=""):
    return benchmark.Trace(method, 1, screened, tuple(rows), missed)


@pytest.fixture(scope="module")
def screened_traces(tmp_path_factory):
    """Seeded random search on the two-bench tiny spec, 8 candidates, with and without its screen: the same
    candidates either way, since random search does not read its outcomes."""
    import dataclasses as dc

    spec = dc.replace(load_spec(TINY / "tiny_screen.yaml"), screen=("ss_hot",))
    work = tmp_path_factory.mktemp("methods")
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        traces = [benchmark.trace_search(spec, "optuna-random", 3, screened, 8, [], work, pool)
                  for screened in (False, True)]
    return spec, work, traces


def test_a_traced_search_counts_the_decks_that_it_ran(screened_traces):
    spec, work, (whole, part) = screened_traces
    for trace, name in ((whole, "unscreened"), (part, "screened")):
        run = work / f"optuna-random_seed_3_{name}"
        assert len(trace.candidates) == 8
        assert sum(row[0] for row in trace.candidates) == len(list(run.rglob("*.sp")))
    assert all(row[0] == 6 for row in whole.candidates)


def test_screening_keeps_each_candidates_feasibility_and_runs_fewer_decks(screened_traces):
    _, _, (whole, part) = screened_traces
    assert [row[1] for row in whole.candidates] == [row[1] for row in part.candidates]
    assert any(row[1] for row in whole.candidates) and not all(row[1] for row in whole.candidates)
    assert sum(row[0] for row in part.candidates) < sum(row[0] for row in whole.candidates)
    assert benchmark.first_feasible_runs(part) < benchmark.first_feasible_runs(whole)
    for full, cut in zip(whole.candidates, part.candidates):
        if not cut[3]:
            assert cut[2] == pytest.approx(full[2], abs=0)
    # the least short candidate of each run names the one line of the tiny spec that it misses
    assert whole.missed.startswith("tiny_op.vout >= 1.06 (") and part.missed.startswith("tiny_op.vout >= 1.06 (")


@pytest.mark.parametrize("order", [0, 1])
def test_the_first_feasible_runs_add_every_run_up_to_it_in_either_order(order):
    rows = [(1, False, 0.5, True), (6, True, 0, False)]
    trace = traced(rows if order == 0 else rows[::-1])
    assert benchmark.first_feasible_runs(trace) == (7 if order == 0 else 6)
    assert benchmark.first_feasible_runs(traced([(1, False, 0.5, True), (3, False, 0.2, False)])) is None


def test_feasible_candidates_per_hundred_runs():
    trace = traced([(6, True, 0, False), (1, False, 0.3, True), (3, False, 0.1, False), (6, True, 0, False)])
    assert benchmark.feasible_rate(trace) == pytest.approx(100 * 2 / 16, abs=0)


@pytest.mark.parametrize("order", [0, 1])
def test_the_least_shortfall_comes_from_candidates_that_ran_every_target_corner_in_either_order(order):
    rows = [(1, False, 0.01, True), (3, False, 0.4, False), (3, False, 0.3, False), (6, True, 0, False)]
    trace = traced(rows if order == 0 else rows[::-1])
    assert benchmark.least_shortfall(trace) == (pytest.approx(0.3, abs=0), False)
    assert benchmark.shortfall_text(trace) == "0.3"


def test_a_shortfall_from_screened_out_candidates_only_is_marked_so():
    trace = traced([(1, False, 0.2, True), (1, False, 0.1, True)])
    assert benchmark.least_shortfall(trace) == (pytest.approx(0.1, abs=0), True)
    assert benchmark.shortfall_text(trace) == "0.1 (screening corners only)"
    assert benchmark.least_shortfall(traced([(6, True, 0, False), (0, False, None, False)])) is None


def test_the_methods_section_gives_a_row_for_each_search(tiny):
    import dataclasses as dc

    spec = dc.replace(tiny, screen=("ss_hot",))
    rows = [traced([(3, False, 0.25, False), (3, True, 0, False)], screened=False, missed="tiny_op.vout >= 1.06 (1 at tt)"),
            traced([(1, False, 0.5, True), (1, False, 0.5, True)], method="pymoo-nsga2")]
    text = benchmark.methods_section(spec, "python3 -m almsi.benchmark methods tiny.yaml", "abc1234", 2, rows, 5)
    assert "| `optuna-tpe` | 1 | no | 6 | 6 | 16.67 | 0.25 | tiny_op.vout >= 1.06 (1 at tt) |" in text
    assert "| `pymoo-nsga2` | 1 | yes | 2 | none feasible | 0.00 | 0.5 (screening corners only) | - |" in text
    assert "5 characterization runs" in text and "at commit abc1234" in text


def test_writing_a_section_keeps_the_others_and_replaces_its_own():
    first = benchmark.written("", "## A\n\nold a\n")
    assert first.startswith("# Performance\n")
    both = benchmark.written(first, "## B\n\nb\n")
    again = benchmark.written(both, "## A\n\nnew a\n")
    assert "new a" in again and "old a" not in again and "\nb\n" in again
    assert again.index("## A") < again.index("## B")


def test_a_page_with_a_section_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        benchmark.written("# Performance\n\n## A\n\nx\n## A\n\ny\n", "## B\n\nb\n")


def test_the_methods_part_needs_a_screen_and_a_start(tmp_path, capsys):
    assert benchmark.main(["methods", str(TINY / "tiny_pareto.yaml"), "--work", str(tmp_path)]) == 2
    assert "has no screen" in capsys.readouterr().err
    assert benchmark.main(["methods", str(TINY / "tiny_screen.yaml"), "--work", str(tmp_path)]) == 2
    assert "has no start" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
