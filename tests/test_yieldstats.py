import math

import numpy as np
import pytest
from scipy.special import erfinv

from almsi.yieldstats import (
    current_coefficient,
    improvement,
    improvement_3sigma,
    pair_area,
    pair_area_for,
    pair_probability,
    pair_sigma,
    pairs_for_improvement,
    pairs_needed,
    selection_saving,
    set_mismatch,
    whole_pairs,
)

AREA = 10.0                 # um2, one device of the pair
A_MISMATCH = 0.01           # 1%*um
LIMIT = 0.001               # 0.1% current mismatch
THREE_SIGMA = 0.9973
ROOT_TWO = math.sqrt(2.0)

SIGMA = A_MISMATCH / math.sqrt(AREA)
SINGLE_PASS = math.erf(LIMIT * math.sqrt(AREA) / (ROOT_TWO * A_MISMATCH))


def binomial_tolerance(probability, trials):
    return 5.0 * math.sqrt(probability * (1.0 - probability) / trials)


# WORKED EXAMPLES

def test_one_percent_sigma_gives_three_percent_at_three_sigma():
    expected = math.erf(0.03 / (ROOT_TWO * 0.01))
    assert round(expected, 4) == THREE_SIGMA
    assert pair_probability(0.03, 1.0, 0.01) == pytest.approx(expected, rel=1e-12)


def test_four_times_the_area_halves_the_mismatch():
    assert pair_sigma(4.0 * AREA, A_MISMATCH) == pytest.approx(pair_sigma(AREA, A_MISMATCH) / 2.0, rel=1e-12)


def test_small_pair_probability():
    assert round(SINGLE_PASS, 3) == 0.248
    assert pair_probability(LIMIT, AREA, A_MISMATCH) == pytest.approx(SINGLE_PASS, rel=1e-12)


def test_classical_pair_area_at_three_sigma():
    area = (ROOT_TWO * A_MISMATCH * float(erfinv(THREE_SIGMA)) / LIMIT) ** 2
    assert round(area) == 900
    assert round(area / AREA) == 90
    assert pair_probability(LIMIT, 900.0, A_MISMATCH) == pytest.approx(THREE_SIGMA, abs=1e-5)


def test_small_pair_mismatch_at_three_sigma():
    expected = ROOT_TWO * SIGMA * float(erfinv(THREE_SIGMA))
    assert round(100.0 * expected, 2) == 0.95
    assert set_mismatch(SIGMA, 1, THREE_SIGMA) == pytest.approx(expected, rel=1e-12)

    # The sigma-squared reading of Combinational Mismatch Reduction, eq. 60, lands
    # three orders of magnitude below the quoted 0.95%, so it cannot be meant.
    squared_reading = SIGMA**2 * ROOT_TWO * float(erfinv(THREE_SIGMA))
    assert squared_reading < expected / 100.0


def test_four_pairs_expected_for_one_below_limit():
    assert round(1.0 / SINGLE_PASS) == 4


def test_pairs_needed_for_small_pairs():
    expected = math.log(1.0 - THREE_SIGMA) / math.log(1.0 - SINGLE_PASS)
    assert 20.0 < expected < 21.0
    assert pairs_needed(SINGLE_PASS, THREE_SIGMA) == pytest.approx(expected, rel=1e-12)
    assert whole_pairs(pairs_needed(SINGLE_PASS, THREE_SIGMA)) == 21

    assert set_mismatch(SIGMA, 21, THREE_SIGMA) < LIMIT < set_mismatch(SIGMA, 20, THREE_SIGMA)


def test_area_saving_against_classical_pair():
    classical = 2.0 * (ROOT_TWO * A_MISMATCH * float(erfinv(THREE_SIGMA)) / LIMIT) ** 2
    redundant = 2.0 * 21 * AREA
    saving = classical / redundant

    # The text quotes 4.2 for a ratio of 4.29, which is truncated rather than rounded.
    assert math.floor(10.0 * saving) / 10.0 == 4.2
    assert saving == pytest.approx(1800.0 / 420.0, rel=1e-4)


# IMPROVEMENT AND PAIR COUNT

@pytest.mark.parametrize("count", [2, 21, 100])
def test_improvement_is_ratio_of_set_mismatch(count):
    expected = set_mismatch(SIGMA, 1, THREE_SIGMA) / set_mismatch(SIGMA, count, THREE_SIGMA)
    assert improvement(count, THREE_SIGMA) == pytest.approx(expected, rel=1e-12)


def test_improvement_of_one_pair_is_one():
    assert improvement(1, 0.9) == pytest.approx(1.0, rel=1e-12)
    assert improvement(1, THREE_SIGMA) == pytest.approx(1.0, rel=1e-12)


def test_improvement_grows_with_pair_count():
    values = [improvement(count, THREE_SIGMA) for count in (1, 2, 4, 21, 100, 1000)]
    assert values == sorted(values)
    assert len(set(values)) == len(values)


@pytest.mark.parametrize("count", [1, 2, 21, 500])
def test_three_sigma_improvement_matches_general_form(count):
    expected = 3.0 / (ROOT_TWO * float(erfinv(1.0 - (1.0 - THREE_SIGMA) ** (1.0 / count))))
    assert improvement_3sigma(count) == pytest.approx(expected, rel=1e-9)
    assert improvement_3sigma(count) == pytest.approx(improvement(count, THREE_SIGMA), rel=1e-4)


@pytest.mark.parametrize("count", [1, 2, 21, 1000])
@pytest.mark.parametrize("yield_", [0.5, 0.9, THREE_SIGMA, 0.9999])
def test_pairs_for_improvement_inverts_improvement(count, yield_):
    pairs = pairs_for_improvement(improvement(count, yield_), yield_)
    assert pairs == pytest.approx(count, rel=1e-7)
    assert whole_pairs(pairs) == count


def test_pairs_for_improvement_agrees_with_pairs_needed():
    gain = set_mismatch(SIGMA, 1, THREE_SIGMA) / LIMIT
    assert pairs_for_improvement(gain, THREE_SIGMA) == pytest.approx(pairs_needed(SINGLE_PASS, THREE_SIGMA), rel=1e-9)


def test_one_pair_enough_when_single_pass_beats_yield():
    pairs = pairs_needed(0.99, 0.9)
    assert pairs == pytest.approx(0.5, rel=1e-12)
    assert whole_pairs(pairs) == 1


@pytest.mark.parametrize("pairs, expected", [(0.5, 1), (1.0, 1), (20.73, 21), (21.000000000004, 21), (21.01, 22)])
def test_whole_pairs(pairs, expected):
    assert whole_pairs(pairs) == expected


def test_numpy_scalars_accepted():
    assert pair_probability(np.float64(LIMIT), np.float64(AREA), np.float32(A_MISMATCH)) == pytest.approx(SINGLE_PASS, rel=1e-6)
    assert improvement(np.int64(21), np.float64(THREE_SIGMA)) == pytest.approx(improvement(21, THREE_SIGMA), rel=1e-12)


# MONTE CARLO, SINGLE PAIR

@pytest.mark.parametrize("limit, seed", [(LIMIT, 5901), (0.0095, 5902), (0.0004, 5903)])
def test_pair_probability_against_monte_carlo(limit, seed):
    pairs = 200_000
    rng = np.random.default_rng(seed)
    mismatch = rng.normal(0.0, SIGMA, pairs)
    share = float(np.mean(np.abs(mismatch) < limit))

    predicted = pair_probability(limit, AREA, A_MISMATCH)
    tolerance = binomial_tolerance(predicted, pairs)
    assert abs(share - predicted) <= tolerance

    # Sigma off by a factor of 2 either way, or a lost root of two, must fall outside.
    wrong_values = [
        math.erf(limit / (ROOT_TWO * 2.0 * SIGMA)),
        math.erf(limit / (ROOT_TWO * 0.5 * SIGMA)),
        math.erf(limit / SIGMA),
    ]
    for wrong in wrong_values:
        assert abs(share - wrong) > tolerance


# MONTE CARLO, BEST OF N PAIRS

@pytest.mark.parametrize("count, yield_, seed", [(1, THREE_SIGMA, 6001), (4, 0.5, 6002), (8, 0.9, 6003), (21, THREE_SIGMA, 6004)])
def test_set_mismatch_against_monte_carlo(count, yield_, seed):
    trials = 40_000
    rng = np.random.default_rng(seed)
    best = np.min(np.abs(rng.normal(0.0, SIGMA, (trials, count))), axis=1)

    predicted = set_mismatch(SIGMA, count, yield_)
    share = float(np.mean(best < predicted))
    tolerance = binomial_tolerance(yield_, trials)
    assert abs(share - yield_) <= tolerance

    # A lost root of two or the sigma-squared reading must fall outside.
    for wrong in (predicted / ROOT_TWO, SIGMA**2 * ROOT_TWO * float(erfinv(1.0 - (1.0 - yield_) ** (1.0 / count)))):
        assert abs(float(np.mean(best < wrong)) - yield_) > tolerance


def test_pairs_needed_against_monte_carlo():
    trials = 40_000
    rng = np.random.default_rng(6301)
    best = np.min(np.abs(rng.normal(0.0, SIGMA, (trials, 21))), axis=1)
    share = float(np.mean(best < LIMIT))

    predicted = 1.0 - (1.0 - SINGLE_PASS) ** 21
    assert predicted >= THREE_SIGMA > 1.0 - (1.0 - SINGLE_PASS) ** 20
    assert abs(share - predicted) <= binomial_tolerance(predicted, trials)


# LIMITS

def test_yield_just_below_one_accepted():
    assert set_mismatch(SIGMA, 21, 0.9999) > set_mismatch(SIGMA, 21, THREE_SIGMA)
    assert improvement(21, 0.9999) > 1.0
    assert pairs_needed(SINGLE_PASS, 0.9999) > pairs_needed(SINGLE_PASS, THREE_SIGMA)
    assert pairs_for_improvement(2.0, 0.9999) > 1.0


def test_count_of_one_accepted():
    assert set_mismatch(SIGMA, 1, 0.9) > 0.0
    assert improvement(1, 0.9) == pytest.approx(1.0)
    assert improvement_3sigma(1) == pytest.approx(1.0, rel=1e-4)


def test_edges_of_open_ranges_accepted():
    assert 0.0 < pair_probability(0.999, AREA, A_MISMATCH) <= 1.0
    assert pair_probability(1e-9, 1e-6, A_MISMATCH) > 0.0
    assert pairs_needed(1e-9, 0.5) > 1e8
    assert pairs_needed(0.999999, 0.5) < 1.0
    assert pairs_for_improvement(1.0, 0.9) == pytest.approx(1.0, rel=1e-12)
    assert set_mismatch(0.5, 2, 0.9) > 0.0


# REFUSED INPUT

YIELD_REFUSED = [1.0, 0.0, -0.1, 1.5, math.nan, None, "0.9973"]
COUNT_REFUSED = [0, -3, 2.5, 21.0, True, None, "21"]


@pytest.mark.parametrize("value", YIELD_REFUSED)
def test_bad_yield_refused(value):
    with pytest.raises(ValueError, match="yield"):
        set_mismatch(SIGMA, 21, value)
    with pytest.raises(ValueError, match="yield"):
        improvement(21, value)
    with pytest.raises(ValueError, match="yield"):
        pairs_needed(SINGLE_PASS, value)
    with pytest.raises(ValueError, match="yield"):
        pairs_for_improvement(2.0, value)


@pytest.mark.parametrize("value", COUNT_REFUSED)
def test_bad_count_refused(value):
    with pytest.raises(ValueError, match="pair count"):
        set_mismatch(SIGMA, value, THREE_SIGMA)
    with pytest.raises(ValueError, match="pair count"):
        improvement(value, THREE_SIGMA)
    with pytest.raises(ValueError, match="pair count"):
        improvement_3sigma(value)


@pytest.mark.parametrize("value", [0.0, -10.0, math.nan, math.inf, None, "10"])
def test_bad_area_refused(value):
    with pytest.raises(ValueError, match="area"):
        pair_probability(LIMIT, value, A_MISMATCH)
    with pytest.raises(ValueError, match="area"):
        pair_sigma(value, A_MISMATCH)


@pytest.mark.parametrize("value", [0.0, -0.01, math.nan, None, "1%"])
def test_bad_mismatch_coefficient_refused(value):
    with pytest.raises(ValueError, match="mismatch coefficient"):
        pair_probability(LIMIT, AREA, value)


@pytest.mark.parametrize("value", [0.0, -0.001, 1.0, 2.0, math.nan, None, "0.1%"])
def test_bad_mismatch_limit_refused(value):
    with pytest.raises(ValueError, match="mismatch limit"):
        pair_probability(value, AREA, A_MISMATCH)


@pytest.mark.parametrize("value", [0.0, -SIGMA, 1.0, math.inf, None, "sigma"])
def test_bad_sigma_refused(value):
    with pytest.raises(ValueError, match="sigma"):
        set_mismatch(value, 21, THREE_SIGMA)


@pytest.mark.parametrize("value", [0.0, 1.0, -0.2, 1.2, math.nan, None, "0.248"])
def test_bad_single_pass_refused(value):
    with pytest.raises(ValueError, match="probability p"):
        pairs_needed(value, THREE_SIGMA)


@pytest.mark.parametrize("value", [0.999, 0.0, -2.0, math.nan, math.inf, None, "9.6"])
def test_bad_improvement_refused(value):
    with pytest.raises(ValueError, match="improvement"):
        pairs_for_improvement(value, THREE_SIGMA)


def test_improvement_beyond_float_range_refused():
    with pytest.raises(ValueError, match="too large"):
        pairs_for_improvement(1e308, 0.9999)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, None, "21"])
def test_bad_pair_count_for_ceiling_refused(value):
    with pytest.raises(ValueError, match="pair count"):
        whole_pairs(value)


# EQ. 58 AND UNEQUAL SIDES

def test_current_coefficient_by_hand():
    """gm/ID 10 /V and A_Vt 3 mV um give 3% um; with A_beta 4% um the root of the squares is 5% um."""
    assert current_coefficient(10.0, 0.003) == pytest.approx(0.03)
    assert current_coefficient(10.0, 0.003, 0.04) == pytest.approx(0.05)


@pytest.mark.parametrize("arguments", [(0.0, 0.003), (10.0, -0.003), (10.0, 0.003, -0.01), (None, 0.003), ("10", 0.003)])
def test_current_coefficient_refuses_garbled_input(arguments):
    with pytest.raises(ValueError):
        current_coefficient(*arguments)


def test_pair_area_of_equal_sides_is_their_area():
    assert pair_area(10.0, 10.0) == pytest.approx(10.0)


def test_pair_area_of_a_1_to_10_mirror_in_both_orders():
    """24 um2 against 240 um2: the mismatch of the ratio is that of two 43.6 um2 devices."""
    assert pair_area(24.0, 240.0) == pytest.approx(2 / (1 / 24 + 1 / 240))
    assert pair_area(240.0, 24.0) == pair_area(24.0, 240.0)
    assert pair_sigma(pair_area(24.0, 240.0), 0.01) == pytest.approx(0.01 * math.sqrt((1 / 24 + 1 / 240) / 2))


@pytest.mark.parametrize("sides", [(0.0, 10.0), (10.0, -1.0), (None, 10.0)])
def test_pair_area_refuses_garbled_input(sides):
    with pytest.raises(ValueError):
        pair_area(*sides)


# AREA OF ONE PAIR AND OF A SELECTED SET

def test_one_pair_for_a_tenth_of_a_percent_needs_900_um2():
    """Section 2.3.1: 0.1% at 99.73% with A = 1% um needs a channel area of 900 um2, 90 times the 10 um2 pair.
    By hand: WL = (sqrt(2) A erfinv(Y) / x)^2 = (sqrt(2) 0.01 2.1213 / 0.001)^2 = 30.0^2."""
    hand = (math.sqrt(2.0) * A_MISMATCH * float(erfinv(THREE_SIGMA)) / LIMIT) ** 2
    assert hand == pytest.approx(900.0, rel=1e-3)
    assert pair_area_for(LIMIT, THREE_SIGMA, A_MISMATCH) == pytest.approx(hand, rel=1e-12)
    assert pair_probability(LIMIT, pair_area_for(LIMIT, THREE_SIGMA, A_MISMATCH), A_MISMATCH) == pytest.approx(THREE_SIGMA, rel=1e-12)


def test_the_large_pair_meets_3_sigma_of_its_own_sigma():
    """At 99.73% the limit is 3 sigma: an area giving sigma = x / 3 is the area returned."""
    area = pair_area_for(0.03, THREE_SIGMA, 0.01)
    assert pair_sigma(area, 0.01) == pytest.approx(0.01, rel=1e-3)


def test_21_selected_pairs_save_about_4_2_times_the_area():
    """Section 2.3.2: 21 pairs of 10 um2 against one pair of 900 um2, 2 x 21 x 10 against 2 x 900 um2. The
    thesis gives the saving as 4.2; 900 / 210 is 4.29, which it writes truncated."""
    pairs, saving = selection_saving(LIMIT, THREE_SIGMA, AREA, A_MISMATCH)
    assert pairs == 21
    assert saving == pytest.approx(900.0 / 210.0, rel=1e-3)
    assert math.floor(saving * 10) / 10 == 4.2


@pytest.mark.parametrize("arguments", [(0.0, THREE_SIGMA, 0.01), (1.5, THREE_SIGMA, 0.01), (0.001, 1.0, 0.01),
                                       (0.001, THREE_SIGMA, 0.0), (0.001, THREE_SIGMA, None)])
def test_pair_area_for_refuses_garbled_input(arguments):
    with pytest.raises(ValueError):
        pair_area_for(*arguments)


def test_selection_saving_refuses_a_garbled_area():
    with pytest.raises(ValueError):
        selection_saving(LIMIT, THREE_SIGMA, -10.0, A_MISMATCH)
