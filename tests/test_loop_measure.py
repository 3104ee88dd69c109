import math

import numpy as np
import pytest

from aurtx import loop_measure, measure

PERIOD = 20e-9


def second_order(step, cycles=80, zeta=0.7, omega=0.25):
    """Phase error of a type-II loop after the reference moves later by step at cycle 10, sampled once a cycle."""
    k = np.arange(cycles) - 10
    damped = omega * math.sqrt(1 - zeta ** 2)
    error = -step * np.exp(-zeta * omega * k) * (np.cos(damped * k) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * k))
    return np.where(k >= 0, error, 0.0) + 3e-12


def test_stepped_edges():
    edges = loop_measure.stepped_edges(1e-9, 5, PERIOD, 3, 600e-12)
    assert np.diff(edges) == pytest.approx([PERIOD, PERIOD, PERIOD + 600e-12, PERIOD])
    assert edges[0] == pytest.approx(1e-9)


@pytest.mark.parametrize('count, step_index, step', [(0, 0, 1e-12), (5, 6, 1e-12), (5, 2, -1.5 * PERIOD)])
def test_stepped_edges_rejects(count, step_index, step):
    with pytest.raises(ValueError):
        loop_measure.stepped_edges(1e-9, count, PERIOD, step_index, step)


def test_edges_around_a_phase_step():
    reference = loop_measure.stepped_edges(20e-9, 6, PERIOD, 3, 600e-12)
    fb = 20e-9 + 50e-12 + PERIOD * np.arange(6)
    assert loop_measure.edges_around(fb, reference, PERIOD / 2).tolist() == [1] * 6
    assert loop_measure.edges_around(np.delete(fb, 2), reference, PERIOD / 2).tolist() == [1, 1, 0, 1, 1, 1]
    doubled = np.sort(np.append(fb, fb[4] + 1e-9))
    assert loop_measure.edges_around(doubled, reference, PERIOD / 2).tolist() == [1, 1, 1, 1, 2, 1]


@pytest.mark.parametrize('edges, centres, half_width', [
    ([1e-9, 0.5e-9], [1e-9], 1e-9),
    ([1e-9], [], 1e-9),
    ([1e-9], [1e-9], 0.0),
    ([math.nan], [1e-9], 1e-9),
])
def test_edges_around_rejects(edges, centres, half_width):
    with pytest.raises(ValueError):
        loop_measure.edges_around(edges, centres, half_width)


def test_settled_index():
    errors = np.concatenate([[900e-12, 400e-12, 150e-12, 40e-12, 12e-12], np.full(12, 2e-12)])
    assert loop_measure.settled_index(errors, 10e-12) == 5
    assert loop_measure.settled_index(errors, 50e-12) == 3
    assert loop_measure.settled_index(-errors, 50e-12) == 3


def test_settled_index_still_moving():
    errors = np.concatenate([np.full(12, 2e-12), [50e-12]])
    with pytest.raises(ValueError):
        loop_measure.settled_index(errors, 10e-12)


@pytest.mark.parametrize('errors', [[1e-12] * 5, [1e-12] * 10 + [math.nan] * 2, 'abc'])
def test_settled_index_rejects_garbled(errors):
    with pytest.raises(ValueError):
        loop_measure.settled_index(errors, 10e-12)


@pytest.mark.parametrize('step', [600e-12, -600e-12])
def test_step_response_known_loop(step):
    errors = second_order(step)
    response = loop_measure.step_response(errors, 10, step)
    assert response['jump'] == pytest.approx(-step)

    # zeta 0.7, omega 0.25: the error's derivative vanishes 8.9 cycles after the step
    decay, damped = 0.7 * 0.25, 0.25 * math.sqrt(0.51)
    peak = (math.pi - math.atan(2 * decay * damped / (damped ** 2 - decay ** 2))) / damped
    assert peak == pytest.approx(8.9, abs=0.05)
    assert response['undershoot_index'] == 10 + round(peak)
    assert math.copysign(1, response['undershoot']) == math.copysign(1, step)
    assert abs(response['undershoot']) == pytest.approx(0.21 * abs(step), rel=0.02)
    assert response['past']


def test_step_response_wrong_sign():
    errors = second_order(600e-12)
    with pytest.raises(ValueError):
        loop_measure.step_response(errors, 10, -600e-12)


def test_step_response_not_past_undershoot():
    errors = second_order(600e-12)
    response = loop_measure.step_response(errors[:20], 10, 600e-12)
    assert response['undershoot_index'] == 19
    assert not response['past']


def test_step_response_no_crossing():
    errors = np.concatenate([np.zeros(10), -600e-12 * np.exp(-0.1 * np.arange(20))])
    response = loop_measure.step_response(errors, 10, 600e-12)
    assert response['undershoot_index'] is None
    assert not response['past']


@pytest.mark.parametrize('step_index, step', [(0, 600e-12), (79, 600e-12), (10, 0.0), (10, math.nan)])
def test_step_response_rejects(step_index, step):
    with pytest.raises(ValueError):
        loop_measure.step_response(second_order(600e-12), step_index, step)


def test_trajectory_error():
    measured = np.array([0.0, -600e-12, -300e-12, 50e-12])
    predicted = np.array([0.0, -600e-12, -240e-12, 20e-12])
    assert loop_measure.trajectory_error(measured, predicted, 600e-12) == pytest.approx(0.1)
    assert loop_measure.trajectory_error(predicted, measured, -600e-12) == pytest.approx(0.1)


@pytest.mark.parametrize('measured, predicted, step', [
    ([0.0, 1e-12], [0.0], 600e-12),
    ([0.0, math.nan], [0.0, 0.0], 600e-12),
    ([0.0, 1e-12], [0.0, 0.0], 0.0),
    ([], [], 600e-12),
])
def test_trajectory_error_rejects(measured, predicted, step):
    with pytest.raises(ValueError):
        loop_measure.trajectory_error(measured, predicted, step)


def test_step_trajectory_error_leaves_out_the_static_phase():
    measured = second_order(600e-12) + 90e-12
    predicted = second_order(600e-12) - 12e-12
    assert loop_measure.trajectory_error(measured, predicted, 600e-12) == pytest.approx(0.17)
    assert loop_measure.step_trajectory_error(measured, predicted, 10, 600e-12) == pytest.approx(0.0, abs=1e-9)


def test_step_trajectory_error_known_difference():
    measured = second_order(600e-12) + 40e-12
    slower = second_order(600e-12, omega=0.2)
    expected = np.max(np.abs(second_order(600e-12) - slower)) / 600e-12
    assert 0.05 < expected < 0.5
    assert loop_measure.step_trajectory_error(measured, slower, 10, 600e-12) == pytest.approx(expected)
    assert loop_measure.step_trajectory_error(slower, measured, 10, -600e-12) == pytest.approx(expected)

    # a response of the wrong sign differs by twice the response itself
    wrong = 2 * second_order(0.0) - second_order(600e-12)
    assert loop_measure.step_trajectory_error(measured, wrong, 10, 600e-12) == pytest.approx(2.0)


def test_step_trajectory_error_takes_the_mean_before_the_step():
    measured = np.zeros(30)
    measured[15:20] = 30e-12
    predicted = np.zeros(30)
    assert loop_measure.step_trajectory_error(measured, predicted, 20, 600e-12) == pytest.approx(15e-12 / 600e-12)
    assert loop_measure.step_trajectory_error(measured, predicted, 20, 600e-12, count=5) == pytest.approx(
        30e-12 / 600e-12)


def test_step_agreement_leaves_out_each_static_phase():
    after = second_order(600e-12)[10:]
    assert loop_measure.step_agreement(after + 90e-12, 90e-12, after - 12e-12, -12e-12, 600e-12) == pytest.approx(
        0.0, abs=1e-9)

    # a static phase taken for the other loop's shows as its whole difference
    assert loop_measure.step_agreement(after + 90e-12, -12e-12, after - 12e-12, 90e-12, 600e-12) == pytest.approx(
        204e-12 / 600e-12)


def test_step_agreement_known_difference_in_both_orders():
    after = second_order(600e-12)[10:]
    slower = second_order(600e-12, omega=0.2)[10:]
    expected = np.max(np.abs(after - slower)) / 600e-12
    assert 0.05 < expected < 0.5
    assert loop_measure.step_agreement(after + 40e-12, 40e-12, slower, 0.0, 600e-12) == pytest.approx(expected)
    assert loop_measure.step_agreement(slower, 0.0, after + 40e-12, 40e-12, -600e-12) == pytest.approx(expected)
    assert loop_measure.step_agreement(after, 0.0, 2 * after, 0.0, 300e-12) == pytest.approx(
        np.max(np.abs(after)) / 300e-12)


@pytest.mark.parametrize('measured, measured_static, predicted, step', [
    (np.zeros(20), 0.0, np.zeros(19), 600e-12),
    (np.r_[np.zeros(19), math.nan], 0.0, np.zeros(20), 600e-12),
    (np.zeros(20), math.nan, np.zeros(20), 600e-12),
    (np.zeros(20), None, np.zeros(20), 600e-12),
    (np.zeros(20), 0.0, np.zeros(20), 0.0),
    (np.zeros(0), 0.0, np.zeros(0), 600e-12),
])
def test_step_agreement_rejects(measured, measured_static, predicted, step):
    with pytest.raises((ValueError, TypeError)):
        loop_measure.step_agreement(measured, measured_static, predicted, 0.0, step)


@pytest.mark.parametrize('measured, predicted, step_index, step', [
    (np.zeros(20), np.zeros(19), 12, 600e-12),
    (np.r_[np.zeros(19), math.nan], np.zeros(20), 12, 600e-12),
    (np.zeros(20), np.zeros(20), 8, 600e-12),
    (np.zeros(20), np.zeros(20), 20, 600e-12),
    (np.zeros(20), np.zeros(20), 12, 0.0),
])
def test_step_trajectory_error_rejects(measured, predicted, step_index, step):
    with pytest.raises(ValueError):
        loop_measure.step_trajectory_error(measured, predicted, step_index, step)


def test_worst_mismatch_point():
    vctrl = np.linspace(0.4, 1.3, 10)
    up = np.full(10, 40e-6)
    down = up.copy()
    down[2] = 42e-6
    down[7] = 38e-6
    down[9] = 30e-6
    assert loop_measure.worst_mismatch_point(vctrl, up, down, (0.6, 1.15)) == pytest.approx((1.1, 2 / 39))
    assert loop_measure.worst_mismatch_point(vctrl, down, up, (0.6, 1.15)) == pytest.approx((1.1, 2 / 39))
    assert loop_measure.worst_mismatch_point(vctrl, up, down, (0.4, 1.3))[0] == pytest.approx(1.3)


@pytest.mark.parametrize('window', [(1.4, 1.5), (0.6, 1.15)])
def test_worst_mismatch_point_rejects(window):
    vctrl = [1.4, 1.5] if window == (0.6, 1.15) else [0.6, 0.7]
    with pytest.raises(ValueError):
        loop_measure.worst_mismatch_point(vctrl, [1e-6, 1e-6], [1e-6, 1e-6], window)


def test_nearest_lock():
    points = [(0, 3, 0.70), (2, 5, 0.83), (1, 4, None), (2, 6, 0.95)]
    assert loop_measure.nearest_lock(points, 0.9) == (2, 6, 0.95)
    assert loop_measure.nearest_lock(points, 0.76) == (0, 3, 0.70)
    assert loop_measure.nearest_lock(list(reversed(points)), 0.76) == (0, 3, 0.70)
    assert loop_measure.nearest_lock([(0, 3, 0.8), (1, 2, 0.9)], 0.85) == (0, 3, 0.8)


@pytest.mark.parametrize('points, target', [([], 0.8), ([(0, 1, None)], 0.8), ([(0, 1, 0.8)], math.nan)])
def test_nearest_lock_rejects(points, target):
    with pytest.raises(ValueError):
        loop_measure.nearest_lock(points, target)


def test_edge_errors_keep_each_error_at_its_reference_edge():
    ref = [0.0, 20e-9, 40e-9, 60e-9]
    fb = [1e-9, 21.5e-9, 52e-9, 59e-9]
    errors = loop_measure.edge_errors(ref, fb)
    assert errors[0] == pytest.approx(1e-9)
    assert errors[1] == pytest.approx(1.5e-9)
    assert np.isnan(errors[2])
    assert errors[3] == pytest.approx(-1e-9)


def test_edge_errors_reject_missing_or_garbled_edges():
    with pytest.raises(ValueError):
        loop_measure.edge_errors([0.0, 20e-9], [])
    with pytest.raises(ValueError):
        loop_measure.edge_errors([0.0, 20e-9, float('nan')], [1e-9])
    with pytest.raises(ValueError):
        loop_measure.edge_errors([20e-9, 0.0], [1e-9])


def vctrl_across_step(move, step_index=12, count=20):
    """vctrl at each reference edge, flat at 0.9 V and moved by move from the step's edge on."""
    vctrl = np.full(count, 0.9)
    vctrl[step_index:] += move
    return vctrl


@pytest.mark.parametrize('step, move, expected', [
    (600e-12, -4e-3, 1), (600e-12, 4e-3, 0), (-600e-12, 4e-3, 1), (-600e-12, -4e-3, 0), (600e-12, 0.0, 0),
])
def test_step_correction_sign(step, move, expected):
    correction, right_sign = loop_measure.step_correction(vctrl_across_step(move), 12, step, True)
    assert correction == pytest.approx(move)
    assert right_sign == expected


def test_step_correction_spans_one_edge_before_to_three_after():
    vctrl = vctrl_across_step(-4e-3)
    vctrl[:11] = 0.95
    vctrl[16:] += 10e-3
    assert loop_measure.step_correction(vctrl, 12, 600e-12, True) == (pytest.approx(-4e-3), 1)
    assert loop_measure.step_correction(vctrl, 11, 600e-12, True) == (pytest.approx(-54e-3), 1)


def test_step_correction_needs_the_error_back():
    assert loop_measure.step_correction(vctrl_across_step(-4e-3), 12, 600e-12, False)[1] == 0


@pytest.mark.parametrize('vctrl, step_index, step', [
    (np.full(15, 0.9), 12, 600e-12),
    (np.full(20, 0.9), 0, 600e-12),
    (np.full(20, 0.9), 12, 0.0),
    (np.full(20, 0.9), 12, math.nan),
    (np.r_[np.full(15, 0.9), math.nan, np.full(4, 0.9)], 12, 600e-12),
])
def test_step_correction_rejects(vctrl, step_index, step):
    with pytest.raises(ValueError):
        loop_measure.step_correction(vctrl, step_index, step, True)


RING = 0.3e-9 + 1.25e-9 * np.arange(200)
FB = RING[5::16] + 0.4e-9


@pytest.mark.parametrize('change, expected', [('missing', 15), ('extra', 17)])
def test_ring_count_with_a_miscounted_fb_cycle(change, expected):
    ring = np.delete(RING, 60) if change == 'missing' else np.sort(np.append(RING, RING[60] + 0.6e-9))
    counts = measure.cycle_counts(ring, FB)
    assert list(measure.cycle_counts(RING, FB)) == [16] * (len(FB) - 1)
    assert sorted(counts)[0 if expected < 16 else -1] == expected
    assert np.count_nonzero(counts != 16) == 1
    assert (counts.min(), counts.max()) == ((15, 16) if expected < 16 else (16, 17))


def locked_edges(count=40, period=PERIOD, lag=50e-12):
    """Reference edges and fb edges of the given period over the same span, in step at the first."""
    ref = 20e-9 + PERIOD * np.arange(count)
    fb = ref[0] + lag + period * np.arange(2 * count)
    return ref, fb[fb < ref[-1] + PERIOD]


def test_slip_count_of_a_lost_cycle():
    ref, fb = locked_edges()
    assert np.count_nonzero(np.isnan(loop_measure.edge_errors(ref, fb))) == 0
    assert np.count_nonzero(np.isnan(loop_measure.edge_errors(ref, np.delete(fb, 17)))) == 1

    # a ring 3 % slow drifts back through a whole fb cycle and loses it
    ref, slow = locked_edges(period=1.03 * PERIOD)
    errors = loop_measure.edge_errors(ref, slow)
    assert np.count_nonzero(np.isnan(errors)) == 1
    assert np.all(np.abs(errors[np.isfinite(errors)]) <= PERIOD / 2)


def test_slip_count_of_a_gained_cycle():
    ref, fast = locked_edges(period=0.97 * PERIOD)
    assert np.count_nonzero(np.isnan(loop_measure.edge_errors(ref, fast))) == 0
    assert loop_measure.cycle_slips(ref, fast, PERIOD) == 1


def test_cycle_slips_count_lost_and_gained_cycles():
    ref, fb = locked_edges()
    assert loop_measure.cycle_slips(ref, fb, PERIOD) == 0
    assert loop_measure.cycle_slips(ref, np.delete(fb, 17), PERIOD) == 1
    assert loop_measure.cycle_slips(ref, np.sort(np.append(fb, fb[17] + 0.4 * PERIOD)), PERIOD) == 1
    assert loop_measure.cycle_slips(ref, np.delete(fb, [11, 29]), PERIOD) == 2
    ref, slow = locked_edges(period=1.03 * PERIOD)
    assert loop_measure.cycle_slips(ref, slow, PERIOD) == 1


def pulled_in(errors):
    """Reference edges, the fb edges that lie errors after them, and one fb edge a period after the last."""
    ref = 20e-9 + PERIOD * np.arange(len(errors))
    fb = ref + np.asarray(errors)
    return ref, np.append(fb, fb[-1] + PERIOD)


@pytest.mark.parametrize('sign', [1, -1])
def test_cycle_slips_take_an_error_past_half_a_period_that_returns_as_no_slip(sign):
    # fb runs fast from 1 ns late to 10.5 ns early and is pulled back, as from the preset at tt
    errors = sign * np.concatenate([np.linspace(1e-9, -10.5e-9, 12), np.linspace(-10.5e-9, 0.0, 30)[1:]])
    ref, fb = pulled_in(errors)
    assert np.any(loop_measure.edges_around(fb, ref, PERIOD / 2) != 1)
    assert loop_measure.cycle_slips(ref, fb, PERIOD) == 0


@pytest.mark.parametrize('sign', [1, -1])
def test_cycle_slips_count_a_cycle_lost_and_regained_as_two(sign):
    # fb falls 25 ns behind, a lost cycle, then runs to 5 ns ahead of its first place, a regained one;
    # the detector loses one edge of each input, and no cycle is net
    lag = sign * np.concatenate([np.linspace(0.0, 25e-9, 20), np.linspace(25e-9, -5e-9, 25)[1:],
                                 np.linspace(-5e-9, 0.0, 5)[1:]])
    ref, fb = pulled_in(lag)
    assert loop_measure.cycle_slips(ref, fb, PERIOD) == 2
    # held at 25 ns the lost cycle stands
    ref, fb = pulled_in(np.append(lag[:20], lag[19]))
    assert loop_measure.cycle_slips(ref, fb, PERIOD) == 1


def test_cycle_slips_reject_a_last_edge_without_its_fb_edge():
    ref, fb = locked_edges()
    with pytest.raises(ValueError, match='not one'):
        loop_measure.cycle_slips(ref, fb[fb < ref[-1] - PERIOD / 2], PERIOD)
    with pytest.raises(ValueError, match='not one'):
        loop_measure.cycle_slips(ref, fb[fb > ref[0] + PERIOD / 2], PERIOD)


@pytest.mark.parametrize('ref, fb, period', [
    (np.array([]), np.array([1e-9]), PERIOD),
    (np.array([1e-9, np.nan]), np.array([1e-9]), PERIOD),
    (np.array([2e-9, 1e-9]), np.array([1e-9]), PERIOD),
    (np.array([1e-9, 2e-9]), np.array([1e-9]), 0.0),
])
def test_cycle_slips_rejects(ref, fb, period):
    with pytest.raises(ValueError):
        loop_measure.cycle_slips(ref, fb, period)


def test_settled_phase_of_a_settled_sequence():
    errors = np.array([-74.0, -41.0, -25.0, -19.0, -17.6, -17.0, -17.9, -16.9, -17.5, -17.2, -17.8, -17.1, -17.4, -16.8]) * 1e-12
    mean, first = loop_measure.settled_phase(errors)
    assert mean == pytest.approx(np.mean(errors[-10:]))
    assert mean == pytest.approx(-17.26e-12)
    assert first == 4


@pytest.mark.parametrize('sign', [1, -1])
def test_settled_phase_from_either_side(sign):
    tail = np.array([0.3, -0.4, 0.1, 0.6, -0.2, 0.0, 0.5, -0.3, 0.2, -0.1]) * 1e-12
    errors = np.concatenate([sign * np.array([30.0, 9.0, 2.5]) * 1e-12, tail]) - 20e-12
    mean, first = loop_measure.settled_phase(errors)
    assert mean == pytest.approx(-20e-12 + np.mean(tail))
    assert first == 3
    late = errors.copy()
    late[5] += sign * 2.5e-12
    with pytest.raises(ValueError):
        loop_measure.settled_phase(late)


@pytest.mark.parametrize('drift', [2.5e-12, -2.5e-12])
def test_settled_phase_fails_a_drift_over_ten_cycles(drift):
    errors = -30e-12 + drift * np.arange(12) / 9
    with pytest.raises(ValueError, match='spread'):
        loop_measure.settled_phase(errors)
    assert loop_measure.settled_phase(-30e-12 + 1.8e-12 * np.arange(10) / 9)[1] == 0


@pytest.mark.parametrize('errors', [[], [1e-12] * 9, [1e-12] * 9 + [math.nan], [[1e-12] * 10], ['x'] * 10])
def test_settled_phase_rejects_missing_or_garbled(errors):
    with pytest.raises(ValueError):
        loop_measure.settled_phase(errors)


def test_settled_phase_rejects_a_span_that_is_not_positive():
    with pytest.raises(ValueError):
        loop_measure.settled_phase([1e-12] * 10, span=0)


def test_crossing_vctrl_on_a_line():
    assert loop_measure.crossing_vctrl((0.88, 796e6), (0.89, 806e6), 800e6) == pytest.approx(0.884)
    assert loop_measure.crossing_vctrl((0.88, 796e6), (0.89, 806e6), 810e6) == pytest.approx(0.894)


@pytest.mark.parametrize('low, high', [((0.89, 806e6), (0.88, 796e6)), ((0.88, 806e6), (0.89, 796e6)),
                                       ((0.88, 800e6), (0.89, 800e6)), ((0.88, math.nan), (0.89, 806e6))])
def test_crossing_vctrl_rejects_points_out_of_order_or_garbled(low, high):
    with pytest.raises(ValueError):
        loop_measure.crossing_vctrl(low, high, 800e6)


def test_stretched_edges_move_with_the_time_since_the_origin():
    edges = np.array([1e-9, 21e-9, 41e-9])
    moved = loop_measure.stretched_edges(edges, 1e-9, 801e6, 800e6)
    assert moved == pytest.approx([1e-9, 1e-9 + 20e-9 * 801 / 800, 1e-9 + 40e-9 * 801 / 800], abs=1e-16)
    assert moved[2] - edges[2] == pytest.approx(50e-12, rel=1e-3)
    slower = loop_measure.stretched_edges(edges, 1e-9, 799e6, 800e6)
    assert slower[2] - edges[2] == pytest.approx(-50e-12, rel=1e-3)


@pytest.mark.parametrize('edges, frequency, target', [([], 800e6, 800e6), ([1e-9], 0.0, 800e6),
                                                      ([1e-9], 800e6, -1.0), ([math.nan], 800e6, 800e6)])
def test_stretched_edges_reject(edges, frequency, target):
    with pytest.raises(ValueError):
        loop_measure.stretched_edges(edges, 0.0, frequency, target)


def test_step_returned_on_a_known_loop():
    errors = second_order(600e-12)
    assert loop_measure.step_returned(errors[:40], 10, 600e-12)
    assert not loop_measure.step_returned(errors[:12], 10, 600e-12)
    assert loop_measure.step_returned(second_order(-600e-12)[:40], 10, -600e-12)


def test_step_returned_takes_the_share_of_the_step():
    errors = np.r_[np.zeros(5), -600e-12, -400e-12, -290e-12]
    assert loop_measure.step_returned(errors, 5, 600e-12)
    assert not loop_measure.step_returned(errors[:7], 5, 600e-12)
    assert not loop_measure.step_returned(errors, 5, 600e-12, share=0.7)


def test_step_returned_rejects_a_wrong_sign_or_garbled_record():
    errors = second_order(600e-12)[:40]
    with pytest.raises(ValueError):
        loop_measure.step_returned(-errors, 10, 600e-12)
    with pytest.raises(ValueError):
        loop_measure.step_returned(np.r_[errors[:20], math.nan, errors[21:]], 10, 600e-12)
    with pytest.raises(ValueError):
        loop_measure.step_returned(errors, 0, 600e-12)
    with pytest.raises(ValueError):
        loop_measure.step_returned(errors, 10, 0.0)
