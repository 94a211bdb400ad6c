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
    assert benchmark.main([str(TINY / "tiny_pareto.yaml"), "--budget", "3", "--work", str(tmp_path)]) == 2
    assert "less than one batch of 4" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_a_spec_without_a_start_fails(tmp_path, capsys):
    assert benchmark.main([str(TINY / "tiny.yaml"), "--work", str(tmp_path)]) == 2
    assert "has no start" in capsys.readouterr().err


def test_a_garbled_spec_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("name: [tiny\n")
    assert benchmark.main([str(garbled), "--work", str(tmp_path / "work")]) == 2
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
    found = benchmark.Search(1, False, 2, 4, 0), benchmark.Search(1, True, 1, 4, 3)
    text = benchmark.page(tiny, "python3 -m almsi.benchmark tiny.yaml", "abc1234", 12, list(found), ((100.0, 0), (20.0, 1)), 8, 24)
    assert "The first 24 candidates" in text
    assert "Speed-up on 8 cores: 5.00, an efficiency of 0.62." in text
    assert "| 8 | 20.0 | 1 |" in text
