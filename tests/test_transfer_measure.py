import math

import numpy as np
import pytest

from aurtx import transfer_measure

ICP = 40e-6
SIZES = np.array([20, 30, 40, 50, 70, 100, 150, 200, 300, 500, 700, 1000]) * 1e-12


def sweep(gain=1.0, zero_charge=-0.4e-15, zero_error=0.0):
    """Errors in run order and the charges of a pump whose slope is gain times Icp."""
    errors = [zero_error]
    for size in SIZES:
        errors += [zero_error + size, zero_error - size]
    errors = np.array(errors)
    return errors, zero_charge + gain * ICP * (errors - zero_error)


def test_exact_transfer_has_no_gain_error():
    errors, charges = sweep()
    figures = transfer_measure.transfer(errors, charges, ICP)
    assert figures['gain_error_pct'] == pytest.approx(0, abs=1e-9)
    assert figures['monotonic'] == 1
    assert figures['zero_charge_fc'] == pytest.approx(-0.4)


def test_known_gain_error():
    errors, charges = sweep(gain=0.8)
    assert transfer_measure.transfer(errors, charges, ICP)['gain_error_pct'] == pytest.approx(20)


def test_half_icp_is_caught():
    errors, charges = sweep()
    assert transfer_measure.transfer(errors, charges, 2 * ICP)['gain_error_pct'] == pytest.approx(50)


def test_swapped_sign_is_caught():
    errors, charges = sweep()
    figures = transfer_measure.transfer(-errors, charges, ICP)
    assert figures['gain_error_pct'] == pytest.approx(200)
    assert figures['monotonic'] == 0


def test_errors_count_from_the_zero_point():
    errors, charges = sweep(zero_error=-1.5e-12)
    figures = transfer_measure.transfer(errors, charges, ICP)
    assert figures['gain_error_pct'] == pytest.approx(0, abs=1e-9)
    assert figures['zero_error_ps'] == pytest.approx(-1.5)


def test_dead_zone_at_small_errors():
    # a pump that loses 10 ps of every pulse
    errors, charges = sweep()
    charges = charges - ICP * np.sign(errors) * np.minimum(np.abs(errors), 10e-12)
    figures = transfer_measure.transfer(errors, charges, ICP)
    assert figures['gain_error_pct'] == pytest.approx(50)
    assert abs(figures['worst_error_ps']) == pytest.approx(20)


@pytest.mark.parametrize('index, expected', [(1, 20.0), (-1, -1000.0)])
def test_worst_point_in_either_order(index, expected):
    errors, charges = sweep()
    charges[index] += 0.3 * ICP * errors[index]
    figures = transfer_measure.transfer(errors, charges, ICP)
    assert figures['gain_error_pct'] == pytest.approx(30)
    assert figures['worst_error_ps'] == pytest.approx(expected)
    figures = transfer_measure.transfer(errors[::-1], charges[::-1], ICP)
    assert figures['worst_error_ps'] == pytest.approx(expected)


def test_first_of_equal_deviations():
    errors, charges = sweep()
    charges[1] += 0.3 * ICP * errors[1]
    charges[-1] += 0.3 * ICP * errors[-1]
    assert transfer_measure.transfer(errors, charges, ICP)['worst_error_ps'] == pytest.approx(20)
    assert transfer_measure.transfer(errors[::-1], charges[::-1], ICP)['worst_error_ps'] == pytest.approx(-1000)


def test_a_fold_is_not_monotonic():
    errors, charges = sweep()
    # the 300 ps point takes less than the 200 ps one
    charges[errors == 300e-12] = charges[errors == 200e-12][0] - 0.1e-15
    figures = transfer_measure.transfer(errors, charges, ICP)
    assert figures['monotonic'] == 0


def test_a_flat_step_is_not_monotonic():
    errors, charges = sweep()
    charges[errors == -20e-12] = charges[0]
    assert transfer_measure.transfer(errors, charges, ICP)['monotonic'] == 0


def test_too_few_points_a_side():
    errors, charges = sweep()
    with pytest.raises(ValueError, match='positive'):
        transfer_measure.transfer(errors[:-2], charges[:-2], ICP, least=12)


@pytest.mark.parametrize('keep', [lambda e: e <= 0, lambda e: e >= 0])
def test_one_sign_missing(keep):
    errors, charges = sweep()
    inside = keep(errors)
    with pytest.raises(ValueError):
        transfer_measure.transfer(errors[inside], charges[inside], ICP)


def test_missing_zero():
    errors, charges = sweep()
    with pytest.raises(ValueError, match='zero'):
        transfer_measure.transfer(errors[1:], charges[1:], ICP)


def test_two_zeros():
    errors, charges = sweep()
    errors = np.append(errors, 2e-12)
    charges = np.append(charges, charges[0])
    with pytest.raises(ValueError, match='zero'):
        transfer_measure.transfer(errors, charges, ICP)


@pytest.mark.parametrize('field', ['errors', 'charges'])
def test_not_a_number(field):
    errors, charges = sweep()
    (errors if field == 'errors' else charges)[5] = math.nan
    with pytest.raises(ValueError):
        transfer_measure.transfer(errors, charges, ICP)


@pytest.mark.parametrize('icp', [0.0, -40e-6, math.nan, None])
def test_bad_icp(icp):
    errors, charges = sweep()
    with pytest.raises(ValueError):
        transfer_measure.transfer(errors, charges, icp)


def test_lengths_differ():
    errors, charges = sweep()
    with pytest.raises(ValueError):
        transfer_measure.transfer(errors, charges[:-1], ICP)


def test_repeated_error():
    errors, charges = sweep()
    errors[3] = errors[1]
    with pytest.raises(ValueError, match='twice'):
        transfer_measure.transfer(errors, charges, ICP)


def test_held_charge_of_repeating_cycles():
    assert transfer_measure.held_charge([7.70e-15, 7.71e-15], 0.05e-15) == pytest.approx(7.705e-15)


def test_held_charge_looks_at_the_last_two():
    assert transfer_measure.held_charge([3e-15, 7.70e-15, 7.71e-15], 0.05e-15) == pytest.approx(7.705e-15)


@pytest.mark.parametrize('cycles', [[7.70e-15, 7.80e-15], [7.80e-15, 7.70e-15]])
def test_held_charge_refuses_unsettled_cycles(cycles):
    with pytest.raises(ValueError, match='repeat'):
        transfer_measure.held_charge(cycles, 0.05e-15)


@pytest.mark.parametrize('cycles, tolerance', [
    ([7.7e-15], 0.05e-15),
    ([], 0.05e-15),
    ([7.7e-15, math.nan], 0.05e-15),
    ([7.7e-15, 7.7e-15], 0.0),
    ([7.7e-15, 7.7e-15], math.nan),
])
def test_held_charge_rejects_garbled(cycles, tolerance):
    with pytest.raises(ValueError):
        transfer_measure.held_charge(cycles, tolerance)


def test_pump_currents():
    up, down, mean = transfer_measure.pump_currents(40e-6, -42e-6)
    assert up == pytest.approx(40e-6)
    assert down == pytest.approx(42e-6)
    assert mean == pytest.approx(41e-6)


@pytest.mark.parametrize('up, down', [(-42e-6, 40e-6), (40e-6, 42e-6), (-40e-6, -42e-6), (0.0, -42e-6)])
def test_pump_currents_refuse_a_wrong_sign(up, down):
    with pytest.raises(ValueError, match='sign'):
        transfer_measure.pump_currents(up, down)


@pytest.mark.parametrize('up, down', [(math.nan, -42e-6), (40e-6, None), ('40u', -42e-6)])
def test_pump_currents_refuse_garbled(up, down):
    with pytest.raises(ValueError):
        transfer_measure.pump_currents(up, down)


def held_wave(tail, step=0.5e-9):
    """A current of 40 uA that approaches its value with a tail of the given time constant."""
    t = np.arange(0, 1000e-9, step)
    return t, 40e-6 * (1 - 0.2 * np.exp(-t / tail))


def test_settled_current():
    t, current = held_wave(20e-9)
    assert transfer_measure.settled_current(t, current, 400e-9, 500e-9, 1e-3) == pytest.approx(40e-6)


def test_settled_current_keeps_its_sign():
    t, current = held_wave(20e-9)
    assert transfer_measure.settled_current(t, -current, 400e-9, 500e-9, 1e-3) == pytest.approx(-40e-6)


def test_unsettled_current():
    t, current = held_wave(200e-9)
    with pytest.raises(ValueError, match='settled'):
        transfer_measure.settled_current(t, current, 400e-9, 500e-9, 1e-3)


@pytest.mark.parametrize('start, stop, share', [(400e-9, 1200e-9, 1e-3), (500e-9, 400e-9, 1e-3),
                                                (400e-9, 500e-9, 0.0), (400e-9, 500e-9, math.nan)])
def test_settled_current_rejects_garbled(start, stop, share):
    t, current = held_wave(20e-9)
    with pytest.raises(ValueError):
        transfer_measure.settled_current(t, current, start, stop, share)


@pytest.mark.parametrize('zero_charge, expected', [(-3.2e-15, -80.0), (2e-15, 50.0)])
def test_offset_of_a_linear_pump(zero_charge, expected):
    errors, charges = sweep(zero_charge=zero_charge)
    figures = transfer_measure.offset(errors, charges)
    assert figures['offset_ps'] == pytest.approx(expected)
    assert figures['offset_slope_ua'] == pytest.approx(40)


def test_offset_takes_the_zero_point_to_zero_error():
    errors, charges = sweep(zero_charge=-3.2e-15, zero_error=-1.5e-12)
    assert transfer_measure.offset(errors, charges)['offset_ps'] == pytest.approx(-78.5)
    assert transfer_measure.offset(errors[::-1], charges[::-1])['offset_ps'] == pytest.approx(-78.5)


def test_offset_slope_spans_both_signs():
    # 20 % more gain above zero than below it, whose mean over +-20 ps is Icp
    errors, charges = sweep(zero_charge=-2e-15)
    charges = charges + 0.2 * ICP * np.abs(errors)
    figures = transfer_measure.offset(errors, charges)
    assert figures['offset_slope_ua'] == pytest.approx(40)
    assert figures['offset_ps'] == pytest.approx(-50)


def test_offset_uses_the_smallest_errors():
    errors, charges = sweep(zero_charge=-2e-15)
    large = np.abs(errors) >= 100e-12
    charges[large] += 0.5 * ICP * errors[large]
    assert transfer_measure.offset(errors, charges)['offset_slope_ua'] == pytest.approx(40)
    assert transfer_measure.offset(errors[::-1], charges[::-1])['offset_slope_ua'] == pytest.approx(40)


@pytest.mark.parametrize('drop', [
    lambda e: (np.abs(e) < 35e-12) & (e != 0),
    lambda e: np.isclose(e, -20e-12) | np.isclose(e, -30e-12),
    lambda e: e < 0,
    lambda e: e > 0,
    lambda e: e == 0,
])
def test_offset_without_small_errors_fails(drop):
    errors, charges = sweep()
    keep = ~drop(errors)
    with pytest.raises(ValueError):
        transfer_measure.offset(errors[keep], charges[keep])


def test_offset_of_a_falling_charge_fails():
    errors, charges = sweep(zero_charge=-2e-15)
    with pytest.raises(ValueError, match='slope'):
        transfer_measure.offset(-errors, charges)


@pytest.mark.parametrize('field', ['errors', 'charges'])
def test_offset_of_garbled_points_fails(field):
    errors, charges = sweep()
    (errors if field == 'errors' else charges)[1] = math.nan
    with pytest.raises(ValueError):
        transfer_measure.offset(errors, charges)


def test_offset_of_unpaired_points_fails():
    errors, charges = sweep()
    with pytest.raises(ValueError):
        transfer_measure.offset(errors, charges[:-1])
