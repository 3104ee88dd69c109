import math
from pathlib import Path

import numpy as np
import pytest

from aurtx import measure

CASES = Path(__file__).parent / 'cases'


def square():
    return measure.read_table(CASES / 'square.txt')


def test_read_table_columns():
    table = square()
    assert sorted(table) == ['i(v1)', 'time', 'v(a)']
    assert table['time'][-1] == pytest.approx(30e-9)
    assert table['v(a)'].max() == pytest.approx(1.8)


@pytest.mark.parametrize('text', [
    '',
    ' time v(a)\n',
    ' time v(a)\n 0 0\n 1e-9 abc\n',
    ' time v(a)\n 0 0\n 1e-9\n',
    ' time v(a)\n 0 0\n 2e-9 1\n 1e-9 1\n',
    ' time v(a)\n 0 0\n 1e-9 nan\n',
    ' time v(a) v(a)\n 0 0 0\n',
    ' 0 0\n 1e-9 1\n',
])
def test_read_table_rejects_garbled(tmp_path, text):
    path = tmp_path / 'table.txt'
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_table(path)


def test_read_table_rejects_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_table(tmp_path / 'absent.txt')


def test_edges_of_sine():
    period = 1.6e-9
    t = np.linspace(0, 3 * period, 3001)
    v = np.sin(2 * np.pi * t / period)
    rises = measure.edges(t, v, 0.5)
    falls = measure.edges(t, v, 0.5, rising=False)
    assert rises == pytest.approx(period * (np.arange(3) + 1 / 12), abs=1e-4 * period)
    assert falls == pytest.approx(period * (np.arange(3) + 5 / 12), abs=1e-4 * period)


def test_edges_none():
    assert len(measure.edges([0, 1, 2], [0, 0.2, 0.1], 0.5)) == 0


@pytest.mark.parametrize('t, v', [
    ([0, 1, 2], [0, math.nan, 1]),
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
    ([0, 2, 1], [0, 1, 0]),
])
def test_edges_rejects_garbled(t, v):
    with pytest.raises(ValueError):
        measure.edges(t, v, 0.5)


def test_frequency_and_duty_of_square():
    table = square()
    t, v = table['time'], table['v(a)']
    assert measure.frequency(measure.edges(t, v, 0.9)) == pytest.approx(100e6, rel=1e-9)
    assert measure.duty(t, v, 0.9) == pytest.approx(0.3, rel=1e-9)
    assert measure.duty(t, 1.8 - v, 0.9) == pytest.approx(0.7, rel=1e-9)


def test_frequency_rejects_single_edge():
    with pytest.raises(ValueError):
        measure.frequency([1e-9])


def test_duty_rejects_part_period():
    t = np.linspace(0, 15e-9, 151)
    v = np.where((t % 10e-9) < 3e-9, 1.8, 0.0)
    with pytest.raises(ValueError):
        measure.duty(t, v, 0.9)


def test_phase_errors_sign():
    ref = 20e-9 * np.arange(12)
    assert measure.phase_errors(ref, ref + 300e-12) == pytest.approx(np.full(12, 300e-12))
    assert measure.phase_errors(ref, ref[1:] - 300e-12) == pytest.approx(np.full(11, -300e-12))


def test_phase_errors_nearest_edge():
    ref = 20e-9 * np.arange(5)
    errors = measure.phase_errors(ref, ref + 12e-9)
    assert errors == pytest.approx(np.full(4, -8e-9))


@pytest.mark.parametrize('fb', [[], [1e-3]])
def test_phase_errors_rejects_unpaired(fb):
    with pytest.raises(ValueError):
        measure.phase_errors(20e-9 * np.arange(5), fb)


def test_wander_and_static_phase():
    assert measure.wander([90e-12, 10e-12, 50e-12, 20e-12], count=3) == pytest.approx(40e-12)
    assert measure.wander([90e-12, 20e-12, 50e-12, 10e-12], count=3) == pytest.approx(40e-12)
    assert measure.static_phase([90e-12, -10e-12, 50e-12, 20e-12], count=3) == pytest.approx(20e-12)


@pytest.mark.parametrize('function', [measure.wander, measure.static_phase])
def test_last_values_reject_short(function):
    with pytest.raises(ValueError):
        function(np.zeros(9), count=10)
    with pytest.raises(ValueError):
        function([0, 1, math.nan], count=2)


def test_average_power_of_square():
    table = square()
    power = measure.average_power(table['time'], -table['i(v1)'], 1.8, 0.05e-9, 20.05e-9)
    assert power == pytest.approx(1.8 * 0.54e-3, rel=1e-9)


def test_average_power_between_samples():
    power = measure.average_power([0, 0.5, 1], [0, 1e-3, 2e-3], 1.8, 0.1, 0.4)
    assert power == pytest.approx(1.8 * 0.5e-3, rel=1e-12)


@pytest.mark.parametrize('start, stop', [(-0.1, 0.5), (0.5, 1.1), (0.5, 0.5), (0.6, 0.4)])
def test_average_power_rejects_window(start, stop):
    with pytest.raises(ValueError):
        measure.average_power([0, 0.5, 1], [1, 1, 1], 1.8, start, stop)


def band(low, high):
    """Linear curve with the given frequencies at 0.45 and 1.3 V, sampled beyond the window."""
    vctrl = np.array([0.2, 0.6, 1.0, 1.5])
    return vctrl, 1e6 * (low + (high - low) * (vctrl - 0.45) / 0.85)


BANDS = [band(870, 1100), band(740, 980), band(620, 860), band(560, 760), band(500, 600)]


def test_cover_of_bands():
    assert measure.cover(BANDS) == pytest.approx((620e6, 860e6), rel=1e-9)
    assert measure.cover(BANDS[::-1]) == pytest.approx((620e6, 860e6), rel=1e-9)
    descending = [(vctrl[::-1], freq[::-1]) for vctrl, freq in BANDS]
    assert measure.cover(descending) == pytest.approx((620e6, 860e6), rel=1e-9)


def test_cover_uses_interior_peak():
    curves = [
        ([0.45, 0.9, 1.3], [700e6, 900e6, 800e6]),
        ([0.45, 0.9, 1.3], [600e6, 750e6, 650e6]),
    ]
    assert measure.cover(curves, centre=720e6) == pytest.approx((700e6, 750e6))


def test_cover_misses_centre():
    low, high = measure.cover(BANDS, centre=865e6)
    assert math.isnan(low) and math.isnan(high)


@pytest.mark.parametrize('curves', [
    [band(700, 900)],
    [band(700, 900), ([0.5, 1.3], [6e8, 8e8])],
    [band(700, 900), ([0.45, 0.9, 1.3], [6e8, math.nan, 8e8])],
])
def test_cover_rejects_garbled(curves):
    with pytest.raises(ValueError):
        measure.cover(curves)


def test_gain_ratio():
    slow = ([0.2, 0.45, 1.3, 1.5], [100e6, 500e6, 700e6, 2000e6])
    fast = ([0.3, 0.85, 1.3], [762.5e6, 900e6, 1000e6])
    expected = ((100 / 0.45) / 950, (200 / 0.85) / 600)
    assert measure.gain_ratio([slow, fast]) == pytest.approx(expected, rel=1e-9)
    assert measure.gain_ratio([fast, slow]) == pytest.approx(expected, rel=1e-9)


def test_gain_ratio_clips_at_window():
    fast = ([0.3, 0.85, 1.3], [762.5e6, 900e6, 1000e6])
    smallest, largest = measure.gain_ratio([fast])
    assert largest == pytest.approx((100 / 0.4) / 850, rel=1e-9)


@pytest.mark.parametrize('curves', [
    [],
    [([0.45, 1.3], [0.0, 0.0])],
    [([0.45, 1.0], [5e8, 7e8])],
    [([0.45, 1.3], [5e8, math.nan])],
])
def test_gain_ratio_rejects_garbled(curves):
    with pytest.raises(ValueError):
        measure.gain_ratio(curves)
