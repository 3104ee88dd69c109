import math

import numpy as np
import pytest

import model.rows as rows
from model.fit import Fit
from model.rows import FIRST_EDGE_CYCLES, PullIn, pull_in_error, pull_in_errors
from test_model import PERIOD, fit_data

DIVIDER_DELAY = 1e-9


def linear_peak(fit, band, step):
    """Peak time error of the linear type-2 loop at N = 16 after a step of step times the reference in fb frequency."""
    ring = fit.frequency(band, 0.875)
    kvco = 2 * math.pi * 0.4 * ring
    capacitance = fit.c1 + fit.c2
    natural = math.sqrt(40e-6 * kvco / (2 * math.pi * 16 * capacitance))
    damping = fit.r1 * fit.c1 * natural / 2
    time = np.linspace(0, 20 / natural, 20000)
    root = math.sqrt(damping ** 2 - 1)
    response = np.exp(-damping * natural * time) * np.sinh(root * natural * time) / root
    return step / natural * response.max()


def test_ring_at_target_released_at_zero_error_stays_there():
    # band 5 runs 800 MHz at the preset, and the free divider's first edge lands on the reference
    fit = Fit.from_dict(fit_data())
    errors = pull_in_errors(fit, 2, 5, DIVIDER_DELAY / PERIOD, restart=False)
    assert np.max(np.abs(errors)) < 20e-12


def test_ring_six_percent_fast_pulls_in_as_the_linear_loop():
    # band 4 is 6 % fast; the first edge lands one ring cycle ahead of the reference, so
    # the peak lies between the linear loop's answer to the frequency step and that plus the start
    fit = Fit.from_dict(fit_data())
    ring = fit.frequency(4, 0.875)
    phase = 1 - ((PERIOD - DIVIDER_DELAY) * ring - 1) / 16
    errors = pull_in_errors(fit, 2, 4, phase, restart=False)
    assert errors[0] == pytest.approx(-1 / ring, abs=20e-12)
    peak = linear_peak(fit, 4, 0.06)
    worst = np.max(np.abs(errors))
    assert 0.9 * peak <= worst <= peak + abs(errors[0]) + 0.1 * peak
    assert errors[np.argmax(np.abs(errors))] < 0


@pytest.mark.parametrize('phase', [0.0, 0.5, 0.9])
def test_restarted_divider_starts_as_a_lag_of_its_first_ring_edge(phase):
    # at target the first pair reads the first ring edge after the release plus the
    # divider's delay, fb lagging. UP pumps C2 from the release, so the ring runs
    # faster by the ramp a t, with a = Kvco/f Icp / C2, and R1's current is left out.
    fit = Fit.from_dict(fit_data())
    errors = pull_in_errors(fit, 2, 5, phase)
    ramp = 0.4 * 40e-6 / fit.c2
    cycles = FIRST_EDGE_CYCLES - phase
    expected = (math.sqrt(1 + 2 * ramp * cycles / 800e6) - 1) / ramp + DIVIDER_DELAY
    assert errors[0] == pytest.approx(expected, rel=0.01)
    assert errors[0] < cycles / 800e6 + DIVIDER_DELAY
    assert np.max(np.abs(errors)) == pytest.approx(errors[0], rel=1e-9)


def test_restart_beats_a_free_divider_on_a_fast_ring():
    fit = Fit.from_dict(fit_data())
    restarted = pull_in_error(fit, phases=8)
    free = pull_in_error(fit, restart=False, phases=8)
    assert restarted.error_s < free.error_s
    assert 0 <= restarted.phase < 1 and restarted.cycle >= 1


@pytest.mark.parametrize('order', ['rising', 'falling'])
def test_worst_start_is_the_largest_magnitude_in_either_order(monkeypatch, order):
    fit = Fit.from_dict(fit_data())
    starts = []

    def fake(fit, nsel, band, phase, restart=True, preset_v=None, cycles=300, trim=None):
        starts.append((nsel, band, phase))
        size = len(starts) if order == 'rising' else 100 - len(starts)
        return np.array([1e-12, -size * 1e-11, 2e-12])

    monkeypatch.setattr(rows, 'pull_in_errors', fake)
    worst = pull_in_error(fit, phases=4)
    first_or_last = starts[-1] if order == 'rising' else starts[0]
    expected = len(starts) if order == 'rising' else 99
    assert (worst.nsel, worst.band, worst.phase) == first_or_last
    assert worst.error_s == pytest.approx(expected * 1e-11)
    assert worst.cycle == 2


def test_free_divider_skips_its_first_two_pairs(monkeypatch):
    fit = Fit.from_dict(fit_data())
    monkeypatch.setattr(rows, 'pull_in_errors', lambda *args, **kwargs: np.array([19e-9, -18e-9, 3e-9, -2e-9]))
    worst = pull_in_error(fit, restart=False, phases=2)
    assert worst.error_s == pytest.approx(3e-9) and worst.cycle == 3


def test_trim_code_reaches_each_start(monkeypatch):
    fit = Fit.from_dict(fit_data())
    seen = []
    monkeypatch.setattr(rows, 'pull_in_errors',
                        lambda fit, nsel, band, phase, restart, preset_v, cycles, code: seen.append(code) or np.ones(3))
    pull_in_error(fit, phases=2, trim=lambda fit, nsel, band: 10 + nsel)
    assert set(seen) == {10, 11, 12}


@pytest.mark.parametrize('phase', [-0.1, 1.0, math.nan])
def test_release_phase_out_of_range_fails(phase):
    with pytest.raises(ValueError):
        pull_in_errors(Fit.from_dict(fit_data()), 2, 5, phase)


def test_unsettled_start_fails():
    # two bands fast and 40 cycles: still pulling in at the end of the run
    with pytest.raises(RuntimeError, match='did not settle'):
        pull_in_errors(Fit.from_dict(fit_data()), 2, 3, 0.0, cycles=40)


def test_garbled_inputs_fail():
    fit = Fit.from_dict(fit_data())
    with pytest.raises(TypeError):
        pull_in_errors(fit_data(), 2, 5, 0.0)
    with pytest.raises(ValueError):
        pull_in_errors(fit, 2, 5, 0.0, cycles=10)
    with pytest.raises(ValueError):
        pull_in_error(fit, phases=1)
    data = fit_data()
    data['ring']['f_hz'] = [[f / 2 for f in curve] for curve in data['ring']['f_hz']]
    with pytest.raises(ValueError, match='no band'):
        pull_in_error(Fit.from_dict(data))


def test_pull_in_record_holds_its_point():
    start = PullIn(1e-9, 2, 4, 0.25, 3)
    assert (start.nsel, start.band, start.phase, start.cycle) == (2, 4, 0.25, 3)
