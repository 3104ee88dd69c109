import math

import pytest

from benches.jitter import loudest


def estimates(*values):
    return {f'point{index}': {'jitter_rms_ps': value} for index, value in enumerate(values)}


def test_loudest_picks_the_largest_in_either_order():
    assert loudest(estimates(8.7, 9.2)) == 'point1'
    assert loudest(estimates(9.2, 8.7)) == 'point0'


def test_loudest_keeps_the_first_of_equals():
    assert loudest(estimates(9.0, 9.0)) == 'point0'


@pytest.mark.parametrize('values', [(), (8.7, math.nan), (8.7, -1.0), (0.0,)])
def test_loudest_fails_on_missing_or_bad_estimates(values):
    with pytest.raises(ValueError):
        loudest(estimates(*values))


def test_loudest_fails_on_a_missing_figure():
    with pytest.raises(KeyError):
        loudest({'n12': {'jitter_ps': {}}})
