import math
import numbers

from scipy.special import erfinv

from .inputs import between_0_and_1, non_negative, number, positive

THREE_SIGMA_YIELD = 0.9973
PAIR_COUNT_TOLERANCE = 1e-9       # relative, absorbs rounding before the ceiling


# INPUT CHECKS

def _fraction(value, name):
    value = positive(name, value)
    if value >= 1.0:
        raise ValueError(f"{name} is a relative mismatch and must be below 1, got {value!r}")
    return value


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number of pairs, got {value!r}")
    if value < 1:
        raise ValueError(f"{name} must be at least 1, got {value!r}")
    return int(value)


# SINGLE PAIR

def pair_sigma(area: float, a_mismatch: float) -> float:
    """Standard deviation of dI/I of one pair (Combinational Mismatch Reduction, eq. 57), area in um2, a_mismatch in fraction*um (0.01 for 1%*um)."""
    area = positive("area (um2)", area)
    a_mismatch = positive("mismatch coefficient (fraction*um)", a_mismatch)
    return a_mismatch / math.sqrt(area)


def current_coefficient(gm_over_id: float, a_vt: float, a_beta: float = 0.0) -> float:
    """Combinational Mismatch Reduction, eq. 58, the current matching coefficient of a pair in fraction*um
    from gm/ID in 1/V, the threshold coefficient a_vt in V*um and the current-factor coefficient a_beta in
    fraction*um, all of a pair."""
    gm_over_id = positive("gm/ID (1/V)", gm_over_id)
    a_vt = positive("threshold matching coefficient (V*um)", a_vt)
    a_beta = non_negative("current-factor matching coefficient (fraction*um)", a_beta)
    return math.hypot(a_beta, gm_over_id * a_vt)


def pair_area(area_a: float, area_b: float) -> float:
    """The area in um2 of each device of an equal pair with the same mismatch as a pair of areas area_a and
    area_b, as eq. 57 of the Combinational Mismatch Reduction takes one area for both sides."""
    area_a = positive("area of one side (um2)", area_a)
    area_b = positive("area of the other side (um2)", area_b)
    return 2.0 / (1.0 / area_a + 1.0 / area_b)


def pair_probability(x: float, area: float, a_mismatch: float) -> float:
    """Combinational Mismatch Reduction, eq. 59, the probability that |dI/I| of one pair is below x (fraction), area in um2, a_mismatch in fraction*um."""
    x = _fraction(x, "mismatch limit x")
    sigma = pair_sigma(area, a_mismatch)
    return math.erf(x / (math.sqrt(2.0) * sigma))


def pair_area_for(x: float, yield_: float, a_mismatch: float) -> float:
    """The area in um2 of each device of one pair whose |dI/I| stays below x with yield yield_, the inverse of
    eq. 59 of the Combinational Mismatch Reduction, a_mismatch in fraction*um."""
    x = _fraction(x, "mismatch limit x")
    yield_ = between_0_and_1("yield", yield_)
    a_mismatch = positive("mismatch coefficient (fraction*um)", a_mismatch)
    return (math.sqrt(2.0) * a_mismatch * float(erfinv(yield_)) / x) ** 2


# SET OF N INDEPENDENT PAIRS

def _best_of_n_quantile(count, yield_):
    # Same as 1 - (1 - Y)**(1/N), written with log1p and expm1 to keep its
    # digits when Y is close to 1 and N is large.
    return -math.expm1(math.log1p(-yield_) / count)


def set_mismatch(sigma: float, count: int, yield_: float) -> float:
    """Combinational Mismatch Reduction, eq. 60, the mismatch |dI/I| that the best of count pairs, each of standard deviation sigma (fraction), meets with yield yield_."""
    sigma = _fraction(sigma, "pair standard deviation sigma")
    count = _count(count, "pair count")
    yield_ = between_0_and_1("yield", yield_)

    # Eq. 60 of the Combinational Mismatch Reduction prints sigma squared in
    # front of the root. Sigma itself is taken here, because only that reading
    # gives the 0.95% of a single 10 um2 pair (A = 1%*um) at 99.73% quoted
    # beside eq. 59.
    return sigma * math.sqrt(2.0) * float(erfinv(_best_of_n_quantile(count, yield_)))


def improvement(count: int, yield_: float) -> float:
    """Ratio of the single-pair mismatch to the best-of-count mismatch at the same yield (Combinational Mismatch Reduction, eq. 61)."""
    count = _count(count, "pair count")
    yield_ = between_0_and_1("yield", yield_)
    return float(erfinv(yield_)) / float(erfinv(_best_of_n_quantile(count, yield_)))


def improvement_3sigma(count: int) -> float:
    """Combinational Mismatch Reduction, eq. 62, the improvement at 99.73% with the single-pair mismatch taken as exactly 3 sigma."""
    count = _count(count, "pair count")

    # The numerator is the rounded 3 of eq. 62, so at one pair this returns
    # 1.00001 and not the 1 of improvement(1, 0.9973).
    return 3.0 / (math.sqrt(2.0) * float(erfinv(_best_of_n_quantile(count, THREE_SIGMA_YIELD))))


# PAIRS NEEDED

def pairs_needed(p: float, yield_: float) -> float:
    """Combinational Mismatch Reduction, eq. 63, the real-valued number of pairs for yield yield_ when one pair passes with probability p."""
    p = between_0_and_1("single-pair probability p", p)
    yield_ = between_0_and_1("yield", yield_)
    return math.log1p(-yield_) / math.log1p(-p)


def pairs_for_improvement(improvement: float, yield_: float) -> float:
    """Combinational Mismatch Reduction, eq. 64, the real-valued number of pairs that gives the stated improvement at yield yield_."""
    improvement = number("improvement", improvement)
    if improvement < 1.0:
        raise ValueError(f"improvement must be at least 1, got {improvement!r}")
    yield_ = between_0_and_1("yield", yield_)

    # An improvement of many orders of magnitude underflows the single-pair
    # probability, and the pair count then becomes a division by zero or infinite.
    single_pass = math.erf(float(erfinv(yield_)) / improvement)
    pairs = math.log1p(-yield_) / math.log1p(-single_pass) if single_pass > 0.0 else math.inf
    if not math.isfinite(pairs):
        raise ValueError(f"improvement {improvement!r} is too large to evaluate at yield {yield_!r}")
    return pairs


def selection_saving(x: float, yield_: float, area: float, a_mismatch: float) -> tuple[int, float]:
    """The pairs of area um2 each to build so that the best meets |dI/I| < x with yield yield_ (eq. 63, whole),
    and how many times smaller their channel area is than that of the one pair that meets it alone."""
    pairs = whole_pairs(pairs_needed(pair_probability(x, area, a_mismatch), yield_))
    return pairs, pair_area_for(x, yield_, a_mismatch) / (pairs * positive("area (um2)", area))


def whole_pairs(pairs: float) -> int:
    """Number of pairs to build, the ceiling of eq. 63 or eq. 64 and never below one."""
    pairs = positive("pair count", pairs)

    # A result such as 21.000000000004 comes from rounding, not from a need
    # for a 22nd pair, so a small relative margin is removed before the ceiling.
    return max(1, math.ceil(pairs * (1.0 - PAIR_COUNT_TOLERANCE)))
