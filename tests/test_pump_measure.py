import math

import numpy as np
import pytest

from aurtx import pump_measure


def pulse_current(rise, width, amplitude, stop=20e-9, step=1e-12):
    """A current of amplitude from rise for width, zero elsewhere, with 1 ps edges."""
    t = np.arange(0, stop, step)
    current = np.where((t >= rise) & (t < rise + width), amplitude, 0.0)
    return t, current


def test_charge_of_a_pulse():
    t, current = pulse_current(5e-9, 200e-12, 40e-6)
    assert pump_measure.charge(t, current, 0, 19e-9) == pytest.approx(8e-15, rel=1e-2)


def test_charge_keeps_its_sign():
    t, current = pulse_current(5e-9, 200e-12, -40e-6)
    assert pump_measure.charge(t, current, 0, 19e-9) == pytest.approx(-8e-15, rel=1e-2)


def test_charge_interpolates_its_ends():
    t = np.array([0.0, 1.0, 2.0])
    current = np.array([1.0, 1.0, 1.0])
    assert pump_measure.charge(t, current, 0.25, 1.5) == pytest.approx(1.25)


def test_charge_of_net_up_and_down():
    t, up = pulse_current(5e-9, 230e-12, 40e-6)
    _, down = pulse_current(5e-9, 220e-12, -40e-6)
    assert pump_measure.charge(t, up + down, 0, 19e-9) == pytest.approx(0.4e-15, rel=0.05)


@pytest.mark.parametrize('t, current, start, stop', [
    ([0, 1, 2], [1, 1, 1], 1.5, 1.0),
    ([0, 1, 2], [1, 1, 1], -1, 1.0),
    ([0, 1, 2], [1, 1, 1], 0.5, 3.0),
    ([0, 1, 2], [1, math.nan, 1], 0, 2),
    ([0, 2, 1], [1, 1, 1], 0, 1),
    ([0, 1, 2], [1, 1], 0, 1),
    ([0], [1], 0, 0),
])
def test_charge_rejects_garbled(t, current, start, stop):
    with pytest.raises(ValueError):
        pump_measure.charge(t, current, start, stop)


def test_first_rise():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8])
    assert pump_measure.first_rise(t, v, 0.9, 0, 5) == pytest.approx(0.5)
    assert pump_measure.first_rise(t, v, 0.9, 1, 5) == pytest.approx(4.5)


def test_first_rise_ignores_falling_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([1.8, 0.0, 0.0, 1.8])
    assert pump_measure.first_rise(t, v, 0.9, 0, 3) == pytest.approx(2.5)


def test_first_rise_rejects_a_window_with_no_edge():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([1.8, 0.0, 0.0])
    with pytest.raises(ValueError):
        pump_measure.first_rise(t, v, 0.9, 0, 2)


def test_offset_takes_off_the_pin_error():
    assert pump_measure.offset(0.4e-15, 40e-6, 0.0) == pytest.approx(10e-12)
    assert pump_measure.offset(0.4e-15, 40e-6, 4e-12) == pytest.approx(6e-12)
    assert pump_measure.offset(-0.4e-15, 40e-6, -4e-12) == pytest.approx(-6e-12)
    assert pump_measure.offset(0.4e-15, 20e-6, 0.0) == pytest.approx(20e-12)


@pytest.mark.parametrize('charge, icp, error', [
    (1e-15, 0.0, 0.0),
    (1e-15, -40e-6, 0.0),
    (math.nan, 40e-6, 0.0),
    (1e-15, 40e-6, math.inf),
    ('1e-15', 40e-6, 0.0),
])
def test_offset_rejects_garbled(charge, icp, error):
    with pytest.raises(ValueError):
        pump_measure.offset(charge, icp, error)


def sweeps():
    vctrl = np.array([0.5, 0.6, 0.8, 1.0, 1.15, 1.3])
    return {
        0: (vctrl, np.array([50, 30.0, 30.0, 30.0, 30.6, 20]) * 1e-6, np.array([30, 30.0, 30.0, 30.0, 29.4, 30]) * 1e-6),
        2: (vctrl, np.array([60, 40.4, 40.0, 40.0, 40.0, 20]) * 1e-6, np.array([40, 39.6, 40.0, 40.0, 40.0, 40]) * 1e-6),
    }


def test_worst_point_inside_the_window():
    selection, vctrl, mismatch, mean = pump_measure.worst_point(sweeps(), (0.6, 1.15))
    assert (selection, vctrl) == (0, 1.15)
    assert mismatch == pytest.approx(1.2 / 30)
    assert mean == pytest.approx(30e-6)


def test_worst_point_in_either_order():
    reordered = dict(reversed(list(sweeps().items())))
    assert pump_measure.worst_point(reordered, (0.6, 1.15))[:2] == (0, 1.15)
    swapped = {selection: (vctrl, down, up) for selection, (vctrl, up, down) in sweeps().items()}
    assert pump_measure.worst_point(swapped, (0.6, 1.15))[:2] == (0, 1.15)


def test_worst_point_follows_the_window():
    assert pump_measure.worst_point(sweeps(), (0.6, 1.0))[:2] == (2, 0.6)


@pytest.mark.parametrize('window', [(1.15, 0.6), (1.4, 1.5)])
def test_worst_point_rejects_an_empty_window(window):
    with pytest.raises(ValueError):
        pump_measure.worst_point(sweeps(), window)


def test_worst_point_rejects_garbled():
    with pytest.raises(ValueError):
        pump_measure.worst_point({}, (0.6, 1.15))
    vctrl = np.array([0.6, 1.15])
    with pytest.raises(ValueError):
        pump_measure.worst_point({2: (vctrl, np.array([40e-6, math.nan]), np.array([40e-6, 40e-6]))}, (0.6, 1.15))
    with pytest.raises(ValueError):
        pump_measure.worst_point({2: (vctrl, np.array([40e-6]), np.array([40e-6, 40e-6]))}, (0.6, 1.15))
    with pytest.raises(ValueError):
        pump_measure.worst_point({2: (vctrl, np.array([-40e-6, 0]), np.array([0, 0]))}, (0.6, 1.15))


@pytest.mark.parametrize('first, second, expected', [
    (1.2, -3.3, -3.3),
    (-3.3, 1.2, -3.3),
    (2.0, 0.5, 2.0),
    (0.5, 2.0, 2.0),
    (-1.0, 1.0, -1.0),
])
def test_larger_magnitude(first, second, expected):
    assert pump_measure.larger_magnitude(first, second) == expected


@pytest.mark.parametrize('first, second', [(math.nan, 1.0), (1.0, math.inf), (None, 1.0)])
def test_larger_magnitude_rejects_garbled(first, second):
    with pytest.raises(ValueError):
        pump_measure.larger_magnitude(first, second)


def test_width_bounds_in_either_order():
    up = [230e-12, 232e-12]
    down = [210e-12, 212e-12]
    assert pump_measure.width_bounds(up, down) == pytest.approx((231e-12, 211e-12, 211e-12, 231e-12))
    assert pump_measure.width_bounds(down, up) == pytest.approx((211e-12, 231e-12, 211e-12, 231e-12))


@pytest.mark.parametrize('up, down', [
    ([], [200e-12]),
    ([200e-12], [math.nan]),
    ([200e-12], [-200e-12]),
    ([[200e-12]], [200e-12]),
])
def test_width_bounds_rejects_garbled(up, down):
    with pytest.raises(ValueError):
        pump_measure.width_bounds(up, down)


def set_then_pulsed():
    """An output set from the start until 1 ns, then one pulse from 5 to 5.3 ns, 1.8 V high."""
    t = np.array([0.0, 1.0, 1.01, 5.0, 5.01, 5.3, 5.31, 10.0]) * 1e-9
    v = np.array([1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    return t, v


def test_idle_at_passes_once_the_output_has_cleared():
    t, v = set_then_pulsed()
    pump_measure.idle_at(t, v, 0.9, [2e-9, 4.9e-9, 8e-9], 'v(up)')


@pytest.mark.parametrize('times', [[0.5e-9], [2e-9, 5.1e-9], [5.1e-9, 2e-9], [1.004e-9]])
def test_idle_at_fails_where_the_output_is_set(times):
    t, v = set_then_pulsed()
    with pytest.raises(ValueError, match=r'v\(dn\) is asserted'):
        pump_measure.idle_at(t, v, 0.9, times, 'v(dn)')


def test_idle_at_reads_between_samples():
    t, v = set_then_pulsed()
    pump_measure.idle_at(t, v, 0.9, [1.006e-9], 'v(up)')
    with pytest.raises(ValueError):
        pump_measure.idle_at(t, v, 0.9, [1.004e-9], 'v(up)')


@pytest.mark.parametrize('times', [[], [math.nan], [-1e-9], [11e-9], [[2e-9]]])
def test_idle_at_rejects_times_it_cannot_read(times):
    t, v = set_then_pulsed()
    with pytest.raises(ValueError):
        pump_measure.idle_at(t, v, 0.9, times, 'v(up)')


def test_idle_at_rejects_a_garbled_record():
    t, v = set_then_pulsed()
    v[3] = math.nan
    with pytest.raises(ValueError):
        pump_measure.idle_at(t, v, 0.9, [2e-9], 'v(up)')
    with pytest.raises(ValueError):
        pump_measure.idle_at(t[:-1], v, 0.9, [2e-9], 'v(up)')



def test_repeat_spread_in_either_order():
    assert pump_measure.repeat_spread([3.0e-12, 3.4e-12]) == pytest.approx(0.4e-12)
    assert pump_measure.repeat_spread([3.4e-12, 3.0e-12]) == pytest.approx(0.4e-12)
    assert pump_measure.repeat_spread([3.0e-12, 5.0e-12, 4.0e-12]) == pytest.approx(2.0e-12)


@pytest.mark.parametrize('values', [[3e-12], [], [3e-12, math.nan], [[3e-12, 3e-12]]])
def test_repeat_spread_rejects_garbled(values):
    with pytest.raises(ValueError):
        pump_measure.repeat_spread(values)
