from pathlib import Path

from benches import settle_deck

DECK = Path(__file__).resolve().parent.parent / "benches" / "settle.sp"


def test_committed_settle_deck_is_the_generated_one():
    assert DECK.read_text() == settle_deck.deck()


def test_every_cut_phase_follows_a_full_scale_step_and_starts_a_run_of_three():
    periods = settle_deck.schedule()
    for index, (length, level) in enumerate(periods):
        if length < settle_deck.NORMAL_NS:
            assert abs(level - periods[index - 1][1]) == 2 * settle_deck.FULL_UA
            assert [value for _, value in periods[index:index + 3]] == [level] * 3
    cut = sorted(length for length, _ in periods if length < settle_deck.NORMAL_NS)
    assert cut == sorted(2 * [length for length in settle_deck.LENGTHS_NS if length < settle_deck.NORMAL_NS])
