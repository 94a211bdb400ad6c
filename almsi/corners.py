import math


def margin(value, low=None, high=None):
    """Distance inside the nearer bound, negative past it. With no bound the figure is one to minimise,
    so its margin is its negative. A value that is not a number has the least margin of all."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return -math.inf
    if low is None and high is None:
        return -value
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def worst(points, low=None, high=None):
    """The point whose value has the least margin: the least for a lower bound, the greatest for an upper
    bound or a figure to minimise. Each point is a tuple whose first item is the value; the first of
    equal points is kept."""
    points = list(points)
    if not points:
        raise ValueError("no points to take the worst of")
    return min(points, key=lambda point: margin(point[0], low, high))
