import math

import numpy as np
import pytest

from benches import plots

PERIOD = 20e-9


@pytest.mark.parametrize('sign', [1, -1])
def test_unwrapped_follows_an_error_past_half_a_period(sign):
    truth = sign * np.concatenate([np.linspace(1e-9, -10.5e-9, 12), np.linspace(-10.5e-9, 0.0, 20)[1:]])
    paired = (truth + PERIOD / 2) % PERIOD - PERIOD / 2
    assert np.any(np.abs(paired - truth) > 1e-12)
    assert plots.unwrapped(paired) == pytest.approx(truth, abs=1e-15)


def test_unwrapped_keeps_a_missing_edge_and_bridges_it():
    truth = np.linspace(-2e-9, -14e-9, 7)
    paired = (truth + PERIOD / 2) % PERIOD - PERIOD / 2
    paired[3] = math.nan
    result = plots.unwrapped(paired)
    assert math.isnan(result[3])
    assert np.delete(result, 3) == pytest.approx(np.delete(truth, 3), abs=1e-15)


def test_unwrapped_leaves_a_settled_error_alone():
    errors = np.array([3e-12, -2e-12, 1e-12])
    assert plots.unwrapped(errors) == pytest.approx(errors)


@pytest.mark.parametrize('errors, period', [([1e-9], 0.0), ([[1e-9]], PERIOD)])
def test_unwrapped_rejects(errors, period):
    with pytest.raises(ValueError):
        plots.unwrapped(errors, period)
