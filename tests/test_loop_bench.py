import json
from pathlib import Path

import numpy as np
import pytest

from benches import loop

FIT = Path(__file__).parent / 'cases' / 'fit_tt.json'


def test_fitted_blocks_hold_the_band_and_delay():
    data = json.loads(FIT.read_text())
    texts = loop.fitted_blocks(data, 5, 2)
    assert sorted(texts) == ['div2', 'divm', 'vco']
    assert all('{' not in text and '}' not in text for text in texts.values())
    ghz = ' '.join(f'{value / 1e9:.9g}' for value in data['ring']['f_hz'][5])
    assert f'y_array=[{ghz}]' in texts['vco']
    assert f"{data['divider']['delay_s']['2']:.6e}" in texts['divm']
    other = loop.fitted_blocks(data, 6, 0)
    assert other['vco'] != texts['vco']
    assert other['divm'] != texts['divm']


def test_fitted_blocks_reject_missing_band():
    data = json.loads(FIT.read_text())
    with pytest.raises(IndexError):
        loop.fitted_blocks(data, 16, 2)


def test_aligned_edges():
    fb_edges = [21.3e-9, 41.1e-9, 60.9e-9]
    edges, index = loop.aligned_edges(fb_edges, 30e-9, 1e-9)
    assert edges[index] == pytest.approx(40.1e-9)
    assert np.diff(edges) == pytest.approx([loop.PERIOD] * (len(edges) - 1))
    assert 2e-9 <= edges[0] < 2e-9 + loop.PERIOD
    lagging, index = loop.aligned_edges(fb_edges, 30e-9, -1e-9)
    assert lagging[index] == pytest.approx(42.1e-9)


def test_aligned_edges_without_a_late_edge():
    with pytest.raises(ValueError):
        loop.aligned_edges([21.3e-9], 30e-9, 1e-9)


def test_lead_in_edges_clear_the_detector_first():
    fb_edges = [38.6e-9, 56.9e-9, 75.2e-9]
    edges, index = loop.lead_in_edges(fb_edges, 45e-9, 1e-9)
    assert index == 2
    assert edges == pytest.approx([15.9e-9, 35.9e-9, 55.9e-9])
    lagging, index = loop.lead_in_edges(fb_edges, 45e-9, -0.5e-9)
    assert lagging[index] == pytest.approx(57.4e-9)
    assert lagging[1] < fb_edges[0]


@pytest.mark.parametrize('fb_edges, lead', [
    ([10e-9, 28.3e-9, 46.6e-9, 64.9e-9], 1e-9),
    ([38.6e-9, 58.6e-9], -3e-9),
    ([21.3e-9, 41.1e-9], 1e-9),
])
def test_lead_in_edges_without_room(fb_edges, lead):
    with pytest.raises(ValueError):
        loop.lead_in_edges(fb_edges, 45e-9, lead)
