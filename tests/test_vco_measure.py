import numpy as np
import pytest

from aurtx import vco_measure


def test_excursion_above_and_below():
    t = np.linspace(0, 1e-9, 201)
    high = 0.9 + 1.05 * np.sin(2 * np.pi * 2e9 * t)
    assert vco_measure.excursion(high, 1.8) == pytest.approx(0.15, abs=1e-3)
    assert vco_measure.excursion(high - 0.3, 1.8) == pytest.approx(0.45, abs=1e-3)


def test_excursion_inside_rails_is_zero():
    assert vco_measure.excursion([0.2, 1.5, 0.9], 1.8) == 0.0


@pytest.mark.parametrize('v, vdd', [
    ([], 1.8),
    ([0.1, float('nan')], 1.8),
    ([[0.1, 0.2]], 1.8),
    ([0.1, 0.2], 0),
])
def test_excursion_rejects_garbled(v, vdd):
    with pytest.raises(ValueError):
        vco_measure.excursion(v, vdd)


@pytest.mark.parametrize('order', [1, -1])
def test_largest_excursion_names_worst_node(order):
    table = {'v(ring1)': np.array([0.0, 1.85]), 'v(bank13)': np.array([-0.3, 1.2])}
    nodes = ['ring1', 'bank13'][::order]
    value, node = vco_measure.largest_excursion(table, nodes, 1.8)
    assert node == 'bank13'
    assert value == pytest.approx(0.3)


def test_largest_excursion_rejects_missing_node():
    with pytest.raises(ValueError):
        vco_measure.largest_excursion({'v(ring1)': np.array([0.0, 1.8])}, ['ring2'], 1.8)
    with pytest.raises(ValueError):
        vco_measure.largest_excursion({'v(ring1)': np.array([0.0, 1.8])}, [], 1.8)


@pytest.mark.parametrize('order', [1, -1])
def test_worst_case(order):
    cases = [(0.02, 'ring1', 3), (0.15, 'bank21', 0), (-0.01, 'ring4', 15)][::order]
    assert vco_measure.worst_case(cases) == (0.15, 'bank21', 0)


@pytest.mark.parametrize('cases', [[], [(float('nan'), 'ring1', 0)]])
def test_worst_case_rejects_garbled(cases):
    with pytest.raises(ValueError):
        vco_measure.worst_case(cases)


@pytest.mark.parametrize('order', [1, -1])
def test_fastest_counted_stops_at_first_failure(order):
    results = [(1.2e9, True), (1.6e9, True), (2.0e9, False), (2.4e9, True)][::order]
    assert vco_measure.fastest_counted(results) == 1.6e9


def test_fastest_counted_all_and_none():
    assert vco_measure.fastest_counted([(2.0e9, True), (1.0e9, True)]) == 2.0e9
    assert vco_measure.fastest_counted([(2.0e9, True), (1.0e9, False)]) == 0.0


@pytest.mark.parametrize('results', [[], [(1e9, True), (1e9, False)], [(float('nan'), True)], [(-1e9, True)]])
def test_fastest_counted_rejects_garbled(results):
    with pytest.raises(ValueError):
        vco_measure.fastest_counted(results)


def periods(counts, period=1.0):
    """Clock edges every period, and divided edges after each given number of clock edges."""
    clock = period * np.arange(1, sum(counts) + 1)
    divided = clock[np.cumsum(counts) - 1] + 0.1 * period
    return clock, divided


def test_recovery_cycles_after_wrong_periods():
    clock, divided = periods([3, 5, 6, 6, 6, 6])
    assert vco_measure.recovery_cycles(clock, divided, 6) == 8


def test_recovery_cycles_when_right_from_start():
    clock, divided = periods([4, 8, 8, 8, 8])
    assert vco_measure.recovery_cycles(clock, divided, 8) == 4


def test_recovery_cycles_rejects_wrong_modulus():
    clock, divided = periods([2, 3, 2, 3, 2, 3, 2])
    assert vco_measure.recovery_cycles(clock, divided, 6) is None


def test_recovery_cycles_rejects_stopped_output():
    clock, divided = periods([3, 6, 6, 6, 6])
    clock = np.concatenate((clock, clock[-1] + np.arange(1, 20)))
    assert vco_measure.recovery_cycles(clock, divided, 6) is None


def test_recovery_cycles_needs_enough_periods():
    clock, divided = periods([3, 5, 6, 6])
    assert vco_measure.recovery_cycles(clock, divided, 6) is None
    with pytest.raises(ValueError):
        vco_measure.recovery_cycles([1.0], divided, 6)
    with pytest.raises(ValueError):
        vco_measure.recovery_cycles(clock, divided[::-1], 6)
