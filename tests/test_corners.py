import math

import pytest

from almsi.corners import margin, worst

NAN = float("nan")


# WORST CORNER

@pytest.mark.parametrize("points", [[(5.0, "tt"), (7.5, "fs_hot")], [(7.5, "fs_hot"), (5.0, "tt")]])
def test_an_upper_bound_takes_the_greatest_in_both_orders(points):
    assert worst(points, high=8.0) == (7.5, "fs_hot"), "worst corner of an upper bound"


@pytest.mark.parametrize("points", [[(0.2, "tt"), (0.05, "ss_cold")], [(0.05, "ss_cold"), (0.2, "tt")]])
def test_a_lower_bound_takes_the_least_in_both_orders(points):
    assert worst(points, low=0.0) == (0.05, "ss_cold"), "worst corner of a lower bound"


@pytest.mark.parametrize("points", [[(300.0, "tt"), (410.0, "ff_cold")], [(410.0, "ff_cold"), (300.0, "tt")]])
def test_a_figure_to_minimise_takes_the_greatest_in_both_orders(points):
    assert worst(points) == (410.0, "ff_cold"), "worst corner of a figure to minimise"


@pytest.mark.parametrize("values, expected", [
    ((0.9, 2.05), 0.9),
    ((0.95, 2.2), 2.2),
    ((1.5, 1.9), 1.9),
    ((1.1, 1.6), 1.1),
])
def test_both_bounds_take_the_worse_side_in_both_orders(values, expected):
    points = [(values[0], "tt"), (values[1], "ss_hot")]
    assert worst(points, 1.0, 2.0)[0] == expected
    assert worst(points[::-1], 1.0, 2.0)[0] == expected


@pytest.mark.parametrize("low, high", [(0.0, None), (None, 8.0), (None, None)])
def test_a_value_that_is_not_a_number_is_the_worst_in_both_orders(low, high):
    points = [(1.0, "tt"), (NAN, "sf_cold")]
    assert worst(points, low, high)[1] == "sf_cold"
    assert worst(points[::-1], low, high)[1] == "sf_cold"


def test_no_points_fail():
    with pytest.raises(ValueError, match="no points"):
        worst([], low=0.0)


# MARGIN

@pytest.mark.parametrize("value, low, high, inside", [
    (0.001, 0.0, None, True),
    (-0.001, 0.0, None, False),
    (7.99, None, 8.0, True),
    (8.01, None, 8.0, False),
    (0.999, 1.0, 2.0, False),
    (2.001, 1.0, 2.0, False),
    (1.5, 1.0, 2.0, True),
])
def test_margin_just_either_side_of_a_bound(value, low, high, inside):
    assert (margin(value, low, high) >= 0) == inside


@pytest.mark.parametrize("value", [NAN, math.inf, None, "0.1", True])
def test_a_garbled_value_has_the_least_margin(value):
    assert margin(value, 0.0, None) == -math.inf
