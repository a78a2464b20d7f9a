import math

import pytest

from espmiller.search import SearchError, bisect, passes


class Threshold:
    """A divider that divides from threshold mVpp up, counting its runs."""

    def __init__(self, threshold, inverted=False):
        self.threshold = threshold
        self.inverted = inverted
        self.calls = []

    def __call__(self, vin):
        self.calls.append(vin)
        return (vin < self.threshold) if self.inverted else (vin >= self.threshold)


def test_normal_threshold():
    step = Threshold(73.0)
    result = bisect(step)
    width = (200.0 - 10.0) / 2 ** 6
    assert len(step.calls) == 8
    assert step.calls[:2] == [10.0, 200.0]
    assert 73.0 <= result.min_input_mvpp <= 73.0 + width
    assert result.bracket[1] - result.bracket[0] == pytest.approx(width)
    assert result.bracket[0] < 73.0 <= result.bracket[1]
    assert result.min_input_mvpp == result.bracket[1]
    assert result.steps == [(vin, vin >= 73.0) for vin in step.calls]


def test_threshold_just_above_a_step():
    step = Threshold(105.0 + 1e-9)
    result = bisect(step)
    assert 105.0 < result.min_input_mvpp <= 105.0 + 190.0 / 64


def test_top_fails_ceiling_passes():
    step = Threshold(260.0)
    result = bisect(step)
    assert step.calls[:3] == [10.0, 200.0, 400.0]
    assert len(step.calls) == 9
    assert 260.0 <= result.min_input_mvpp <= 260.0 + 200.0 / 64


def test_top_and_ceiling_fail():
    step = Threshold(500.0)
    with pytest.raises(SearchError, match="no passing top"):
        bisect(step)
    assert step.calls == [10.0, 200.0, 400.0]


def test_bottom_end_passes():
    step = Threshold(5.0)
    with pytest.raises(SearchError, match="bottom end"):
        bisect(step)
    assert step.calls == [10.0]


def test_inverted_search():
    step = Threshold(73.0, inverted=True)
    with pytest.raises(SearchError, match="inverted"):
        bisect(step)
    assert step.calls == [10.0]


def test_passes():
    assert passes(2.0, 400.0)
    assert passes(1.99, 150.0) and passes(2.01, 150.0)
    assert not passes(1.0, 400.0)
    assert not passes(1.98, 400.0) and not passes(2.02, 400.0)
    assert not passes(4.0, 400.0)
    assert not passes(2.0, 149.0)
    assert not passes(math.nan, 400.0) and not passes(2.0, math.nan)
    assert passes(2.0, 100.0, min_swing_mvpp=90.0)
