"""The placement of replica units among M1 units (and dummies among switches) in one row."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from rows import LayoutError  # noqa: E402
from si_core import centroid_slots, interleave  # noqa: E402


def pattern(majors, minors):
    slots = centroid_slots(majors + minors, minors)
    return "".join("B" if slot in slots else "A" for slot in range(majors + minors))


def test_the_signed_off_rows_keep_their_order():
    """M1 7 units with the replica's 4, and MS 4 units with MSD's 2, as cells/si_cell.spice has them."""
    assert pattern(7, 4) == "ABAABABAABA"
    assert pattern(4, 2) == "ABAABA"


@pytest.mark.parametrize("majors, minors, expected", [
    (5, 5, "BABAABABAB"),      # the chosen point of attempt 3: odd against odd in an even row
    (5, 3, "AABABBAA"),
    (3, 5, "BABABBAB"),
])
def test_odd_counts_are_placed(majors, minors, expected):
    assert pattern(majors, minors) == expected


def test_every_count_up_to_thirteen_is_placed_mirrored_where_it_can_be():
    for majors in range(14):
        for minors in range(14):
            count = majors + minors
            slots = centroid_slots(count, minors)
            assert len(set(slots)) == minors and all(0 <= slot < count for slot in slots)
            mirrored = {count - 1 - slot for slot in slots}
            odd_in_even = minors % 2 == 1 and count % 2 == 0
            if not odd_in_even:
                assert mirrored == set(slots), (majors, minors)
            else:
                # one unit off the centre by half a slot; every other unit has its mirror
                assert len(mirrored - set(slots)) == 1, (majors, minors)


def test_more_units_than_slots_fail():
    with pytest.raises(LayoutError):
        centroid_slots(3, 4)
    with pytest.raises(LayoutError):
        centroid_slots(3, -1)


def test_interleave_keeps_each_list_in_order():
    row = interleave([f"a{index}" for index in range(5)], [f"b{index}" for index in range(5)])
    assert [name for name in row if name.startswith("a")] == [f"a{index}" for index in range(5)]
    assert [name for name in row if name.startswith("b")] == [f"b{index}" for index in range(5)]
