# ============================================================================
# tables.py: index grids, worst side states and table lookup
# ============================================================================

import bisect
import math

from gals12t.characterise.model import CharacteriseError

POINTS = 7
SLEW_RANGE = (0.01e-9, 1.5e-9)   # s, 20% to 80%
LEAST_LOAD = 0.5e-15             # F
MAX_TRANSITION = 1.5e-9          # s, also the largest input slew


def geometric(first, last, count):
    if count == 1:
        return [first]
    return [first * (last / first) ** (index / (count - 1)) for index in range(count)]


def rounded(value, digits=4):
    if value == 0:
        return 0.0
    return round(value, digits - 1 - math.floor(math.log10(abs(value))))


def slews():
    return [rounded(value) for value in geometric(*SLEW_RANGE, POINTS)]


def loads(standard, largest):
    """Seven loads from the least to the largest, geometric on each side of
    the standard load, which is one of them."""
    if not LEAST_LOAD < standard < largest:
        raise CharacteriseError(f"standard load {standard * 1e15:.4g} fF must lie between "
                                f"{LEAST_LOAD * 1e15:g} fF and the largest load {largest * 1e15:.4g} fF")
    below = round((POINTS - 1) * math.log(standard / LEAST_LOAD) / math.log(largest / LEAST_LOAD))
    below = min(max(below, 1), POINTS - 2)
    values = geometric(LEAST_LOAD, standard, below + 1) + geometric(standard, largest, POINTS - below)[1:]
    return [rounded(value) for value in values]


def largest_load(points, limit=MAX_TRANSITION):
    """Load at which the slowest transition reaches the limit, from
    (load, transition) points at the largest input slew: interpolated
    between the two loads that bracket it, else extended from the last two."""
    points = sorted(points)
    if len(points) < 2 or len({load for load, _ in points}) < 2:
        raise CharacteriseError("the largest load needs transitions at two loads at least")
    for (low, low_slew), (high, high_slew) in zip(points, points[1:]):
        if low_slew <= limit <= high_slew:
            break
    else:
        (low, low_slew), (high, high_slew) = points[-2:] if points[-1][1] < limit else points[:2]
    if high_slew <= low_slew:
        raise CharacteriseError(f"transition does not grow with load ({low_slew * 1e9:.4g} ns at "
                                f"{low * 1e15:.4g} fF, {high_slew * 1e9:.4g} ns at {high * 1e15:.4g} fF)")
    load = low + (limit - low_slew) * (high - low) / (high_slew - low_slew)
    if load <= LEAST_LOAD:
        raise CharacteriseError(f"the transition passes {limit * 1e9:g} ns below {LEAST_LOAD * 1e15:g} fF")
    return load


def log_load(points, limit=MAX_TRANSITION):
    """Load at which the transition reaches the limit, on a straight line
    through two (load, transition) points in log-log scale."""
    (low, low_slew), (high, high_slew) = sorted(points)
    if not 0 < low < high or not 0 < low_slew < high_slew:
        raise CharacteriseError(f"transition does not grow with load ({low_slew * 1e9:.4g} ns at "
                                f"{low * 1e15:.4g} fF, {high_slew * 1e9:.4g} ns at {high * 1e15:.4g} fF)")
    slope = math.log(high / low) / math.log(high_slew / low_slew)
    return high * math.exp(slope * math.log(limit / high_slew))


# ----------------------------------------------------------------------------
# Worst side state
# ----------------------------------------------------------------------------

def slowest(measured):
    """The entry of the side state with the largest delay, from a list of
    (side state, delay, transition); ties keep the first."""
    if not measured:
        raise CharacteriseError("no side state to choose from")
    best = measured[0]
    for entry in measured[1:]:
        if entry[1] > best[1]:
            best = entry
    return best


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

class Table:
    def __init__(self, index_1, index_2, values, name="table"):
        self.index_1, self.index_2, self.values, self.name = list(index_1), list(index_2), values, name
        for index in (self.index_1, self.index_2):
            if any(second <= first for first, second in zip(index, index[1:])):
                raise CharacteriseError(f"{name}: index {index} does not increase")
        if len(values) != len(self.index_1) or any(len(row) != len(self.index_2) for row in values):
            raise CharacteriseError(f"{name}: values are not {len(self.index_1)} by {len(self.index_2)}")

    @property
    def indices(self):
        return [self.index_1, self.index_2]

    def at(self, first, second):
        """Bilinear value inside the grid; a point past the grid is refused."""
        for value, index, what in ((first, self.index_1, "slew"), (second, self.index_2, "load")):
            if not index[0] <= value <= index[-1]:
                raise CharacteriseError(f"{self.name}: {what} {value:g} lies outside the table's "
                                        f"range {index[0]:g} to {index[-1]:g}")
        row = min(bisect.bisect_right(self.index_1, first) - 1, len(self.index_1) - 2)
        column = min(bisect.bisect_right(self.index_2, second) - 1, len(self.index_2) - 2)
        x0, x1 = self.index_1[row], self.index_1[row + 1]
        y0, y1 = self.index_2[column], self.index_2[column + 1]
        u, v = (first - x0) / (x1 - x0), (second - y0) / (y1 - y0)
        corner = self.values
        return ((1 - u) * (1 - v) * corner[row][column] + u * (1 - v) * corner[row + 1][column]
                + (1 - u) * v * corner[row][column + 1] + u * v * corner[row + 1][column + 1])
