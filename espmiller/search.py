"""Bisection of the input amplitude for the smallest input that still divides."""

from dataclasses import dataclass, field

RATIO_LOW = 1.99
RATIO_HIGH = 2.01
MIN_SWING_MVPP = 150.0


class SearchError(Exception):
    """A search that cannot give a threshold."""


@dataclass
class SearchResult:
    min_input_mvpp: float
    bracket: tuple  # (last failing, last passing) in mVpp
    steps: list = field(default_factory=list)  # (vin in mVpp, passed)


def passes(ratio, swing_mvpp, min_swing_mvpp=MIN_SWING_MVPP):
    """Whether a step divides: ratio within 1.99..2.01 and enough swing for the next stage."""
    return bool(RATIO_LOW <= ratio <= RATIO_HIGH and swing_mvpp >= min_swing_mvpp)


def bisect(step, low=10.0, high=200.0, ceiling=400.0, halvings=6):
    """Smallest passing vin_pp in mVpp: low must fail, high (or else ceiling) must pass, then halvings steps."""
    steps = []

    def run(vin):
        verdict = bool(step(vin))
        steps.append((vin, verdict))
        return verdict

    # Every later step lies inside the bracket, so only the ends can show an inverted verdict.
    if run(low):
        raise SearchError(f"divides at the bottom end, {low:g} mVpp: the loop oscillates by itself, "
                          "or pass and fail are inverted")
    failing = low
    if run(high):
        passing = high
    elif run(ceiling):
        failing, passing = high, ceiling
    else:
        raise SearchError(f"fails at the top, {high:g} mVpp, and at the ceiling, {ceiling:g} mVpp: no passing top")

    for _ in range(halvings):
        middle = 0.5 * (failing + passing)
        if run(middle):
            passing = middle
        else:
            failing = middle
    return SearchResult(passing, (failing, passing), steps)
