import json
import math
import threading

import pytest

from benches import jitter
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


POINTS = [('n12', 0, 7, 0.82), ('n16', 2, 3, 0.68), ('narrow', 0, 9, 1.2)]


def test_estimate_all_keeps_the_order_of_the_points(monkeypatch, tmp_path):
    released = threading.Event()

    def estimate(env, folder, fit, nsel, band, vctrl):
        # the first point ends only after the last has begun
        if folder.name == 'n12' and not released.wait(timeout=30):
            raise RuntimeError('the points did not run side by side')
        if folder.name == 'narrow':
            released.set()
        return {'jitter_rms_ps': float(band), 'folder': folder.name}

    monkeypatch.setattr(jitter, 'estimate_points', lambda fit: POINTS)
    monkeypatch.setattr(jitter, 'jitter', estimate)
    results = jitter.estimate_all(None, tmp_path, None)
    assert list(results) == ['n12', 'n16', 'narrow']
    assert [result['folder'] for result in results.values()] == ['n12', 'n16', 'narrow']
    assert json.loads((tmp_path / 'jitter_n16.json').read_text())['jitter_rms_ps'] == 3.0


def test_estimate_all_fails_and_writes_nothing_when_a_point_fails(monkeypatch, tmp_path):
    def estimate(env, folder, fit, nsel, band, vctrl):
        if folder.name == 'n16':
            raise RuntimeError('ngspice exited with 1 on isf.sp')
        return {'jitter_rms_ps': 1.0}

    monkeypatch.setattr(jitter, 'estimate_points', lambda fit: POINTS)
    monkeypatch.setattr(jitter, 'jitter', estimate)
    with pytest.raises(RuntimeError, match='isf.sp'):
        jitter.estimate_all(None, tmp_path, None)
    assert list(tmp_path.glob('jitter_*.json')) == []
