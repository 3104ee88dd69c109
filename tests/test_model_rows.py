import math

import numpy as np
import pytest

from model.fit import Fit
from model.loop import filter_impedance, local_gains, margins
from model.rows import LockPoint, analyse, lock_points, reference_spur, search_bands, search_points, tone_amplitude, worst
from test_model import fit_data


def test_lock_points_cover_reachable_bands():
    fit = Fit.from_dict(fit_data())
    points = lock_points(fit)
    for point in points:
        assert 0.45 <= point.vctrl <= 1.3
        target = fit.modulus(point.nsel) * 50e6
        assert fit.frequency(point.band, point.vctrl) == pytest.approx(target, rel=1e-9)

    # with 6 % steps and Kvco/f of 0.4 /V about six bands reach each N
    for nsel in (0, 1, 2):
        bands = [point.band for point in points if point.nsel == nsel]
        assert 5 <= len(bands) <= 7
        assert bands == sorted(bands)
    assert {point.band for point in points if point.nsel == 2} >= {3, 4, 5, 6, 7}


def test_lock_points_margin_falls_where_gain_is_low():
    # at N = 16 the slow bands lock at high vctrl, where Kvco is the same, so the
    # ratio Kvco/f and with it the bandwidth falls as the band gets faster
    fit = Fit.from_dict(fit_data())
    points = [point for point in lock_points(fit) if point.nsel == 2]
    bandwidths = [point.bandwidth_low_hz for point in points]
    assert all(later < earlier for earlier, later in zip(bandwidths, bandwidths[1:]))


def test_search_ends_on_slowest_band_at_target():
    # band 5 gives exactly 800 MHz at the 0.875 V preset, band 6 is 5.7 % slow
    fit = Fit.from_dict(fit_data())
    assert search_bands(fit, 2, 0.875) == [5]
    assert search_bands(fit, 2, 0.874) == [4, 5]
    assert search_bands(fit, 2, 0.8) == [4]


def test_search_can_end_one_band_slow_within_a_count():
    # at N = 12 band 10 runs 0.37 % below 600 MHz, inside one count in 64
    fit = Fit.from_dict(fit_data())
    assert search_bands(fit, 0, 0.875) == [9, 10]
    points = search_points(fit)
    assert [(point.nsel, point.band) for point in points if point.nsel == 0] == [(0, 9), (0, 10)]
    slow = [point for point in points if (point.nsel, point.band) == (0, 10)][0]
    assert slow.vctrl > 0.875
    assert fit.frequency(10, slow.vctrl) == pytest.approx(600e6, rel=1e-9)


def test_search_fails_when_no_band_reaches():
    data = fit_data()
    data['ring']['f_hz'] = [[f / 2 for f in curve] for curve in data['ring']['f_hz']]
    assert search_bands(Fit.from_dict(data), 2, 0.875) == []


def points(values):
    """Lock points whose bandwidth is 1.2 times as wide at the higher slope as at the lower."""
    return [LockPoint(2, band, 0.8, -30e-12, 1.0, 1.2, bandwidth, 1.2 * bandwidth, margin)
            for band, (bandwidth, margin) in enumerate(values)]


@pytest.mark.parametrize('values', [
    [(1.0e6, 60.0), (2.0e6, 56.0), (1.5e6, 58.0)],
    [(1.5e6, 58.0), (2.0e6, 56.0), (1.0e6, 60.0)],
])
def test_worst_picks_in_either_order(values):
    chosen = points(values)
    assert worst(chosen, 'margin_deg').margin_deg == 56.0
    assert worst(chosen, 'bandwidth_low_hz').bandwidth_low_hz == 1.0e6
    assert worst(chosen, 'bandwidth_high_hz', lowest=False).bandwidth_high_hz == 2.4e6


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        worst([], 'margin_deg')
    with pytest.raises(ValueError):
        worst(points([(1e6, 60.0), (1e6, math.nan)]), 'margin_deg')


def test_tone_amplitude_known_answer():
    index = np.arange(64 * 256)
    samples = 0.3 + 2e-3 * np.sin(2 * np.pi * 64 * index / index.size + 0.4) + 1e-3 * np.cos(2 * np.pi * 128 * index / index.size)
    assert tone_amplitude(samples, 64) == pytest.approx(2e-3, rel=1e-9)
    assert tone_amplitude(samples, 128) == pytest.approx(1e-3, rel=1e-9)


@pytest.mark.parametrize('samples', [np.zeros(10), np.array([0.0, 1.0, math.nan] * 100), np.zeros((4, 64))])
def test_tone_amplitude_rejects_garbled(samples):
    with pytest.raises(ValueError):
        tone_amplitude(samples, 64)


@pytest.mark.parametrize('charge', [2e-15, 4e-15])
def test_reference_spur_from_known_pump_current(charge):
    # locked with a zero-error charge Q and equal currents, each cycle holds a DN
    # current Icp for Q/Icp before the reference edge, at the detector, and the
    # charge Q as the pulse pair ends, 250 ps later
    fit = Fit.from_dict(fit_data(zero_charge=charge))
    icp = 40e-6
    lead = charge / icp
    omega = 2 * math.pi * 50e6
    fundamental = 2 * 50e6 * abs(charge * np.exp(-1j * omega * 250e-12)
                                 - icp * (np.exp(1j * omega * lead) - 1) / (1j * omega))
    amplitude = fundamental * abs(filter_impedance(fit, 50e6))
    expected = 20 * math.log10(320e6 * amplitude / (2 * 50e6))
    assert reference_spur(fit, 2, 5, 0.875) == pytest.approx(expected, abs=0.2)


# the loop at the detector's local slope

def kinked(lead, lag, zero_charge=0.0):
    from test_model import transfer
    return Fit.from_dict(fit_data(detector=transfer(lag=lag, lead=lead, zero_charge=zero_charge)))


def crossover_by_hand(fit, gain, nsel=2, band=5, vctrl=0.875):
    """Where |G| = 1 for the charge-pump loop equation, with the detector's slope gain times Icp."""
    from scipy.optimize import brentq
    icp = sum(fit.icp(nsel, vctrl)) / 2
    kvco = fit.kvco(band, vctrl)

    def magnitude(f):
        s = 2j * math.pi * f
        z = (1 + s * fit.r1 * fit.c1) / (s * (fit.c1 + fit.c2) * (1 + s * fit.r1 * fit.c1 * fit.c2 / (fit.c1 + fit.c2)))
        return abs(gain * icp / (2 * math.pi) * z * 2 * math.pi * kvco / s / fit.modulus(nsel)) - 1
    return brentq(magnitude, 1e4, 2e7, xtol=1e-3)


@pytest.mark.parametrize('lead, lag', [(1.0, 2.0), (2.0, 1.0)])
def test_local_gains_read_each_side_of_a_kink(lead, lag):
    fit = kinked(lead, lag)
    below, above = local_gains(fit, 2, 0.0)
    assert below == pytest.approx(lead, rel=1e-9)
    assert above == pytest.approx(lag, rel=1e-9)
    # inside a segment both sides read its slope, and beyond the table the unit slope
    assert local_gains(fit, 2, -35e-12) == pytest.approx((lead, lead), rel=1e-9)
    assert local_gains(fit, 2, 1.5e-9) == pytest.approx((1.0, 1.0), rel=1e-9)


def test_local_gains_fail_on_a_garbled_error():
    fit = kinked(1.0, 2.0)
    for error in (math.nan, math.inf):
        with pytest.raises(ValueError):
            local_gains(fit, 2, error)


@pytest.mark.parametrize('lead, lag', [(1.0, 2.0), (2.0, 1.0)])
def test_kinked_transfer_gives_each_side_its_crossover(lead, lag):
    # with no offset the loop settles at zero error, on the kink
    fit = kinked(lead, lag)
    point = analyse(fit, 2, 5, 0.875)
    assert abs(point.static_phase_s) < 1e-12
    assert (point.gain_low, point.gain_high) == pytest.approx((1.0, 2.0), rel=1e-3)
    assert point.bandwidth_low_hz == pytest.approx(crossover_by_hand(fit, 1.0), rel=0.02)
    assert point.bandwidth_high_hz == pytest.approx(crossover_by_hand(fit, 2.0), rel=0.02)
    # the margin is the smaller of the two sides'
    margin = min(margins(fit, 2, 5, 0.875, gain)[1] for gain in (point.gain_low, point.gain_high))
    assert point.margin_deg == pytest.approx(margin, abs=0.05)


def test_offset_moves_the_static_phase_off_the_kink():
    # 5 fC of charge at zero error against 40 uA at unit gain on the leading side is -125 ps
    fit = kinked(1.0, 2.0, zero_charge=5e-15)
    point = analyse(fit, 2, 5, 0.875)
    assert point.static_phase_s == pytest.approx(-125e-12, abs=5e-12)
    assert (point.gain_low, point.gain_high) == pytest.approx((1.0, 1.0), rel=1e-3)


def transfer_of_each_n(gains, zero_charges):
    """Transfers measured at each N, gain times that N's pump current a second of error either side."""
    from test_model import transfer
    icp = {0: 30e-6, 1: 35e-6, 2: 40e-6}
    return {str(nsel): {**transfer(lag=gains[nsel], lead=gains[nsel], zero_charge=zero_charges[nsel], icp=icp[nsel]),
                        'nsel': nsel, 'band': 5} for nsel in (0, 1, 2)}


@pytest.mark.parametrize('gains', [{0: 1.1, 1: 1.3, 2: 1.5}, {0: 1.5, 1: 1.3, 2: 1.1}])
def test_each_lock_point_runs_on_its_own_transfer(gains):
    # 0.6 fC at zero error is -0.6e-15 / (gain icp) of static phase at each N
    charges = {0: 0.6e-15, 1: 0.6e-15, 2: 0.6e-15}
    fit = Fit.from_dict(fit_data(detector=transfer_of_each_n(gains, charges)))
    icp = {0: 30e-6, 1: 35e-6, 2: 40e-6}
    for nsel, band in ((0, 9), (2, 5)):
        vctrl = fit.lock_vctrl(nsel, band, 0.3, 1.5)
        point = analyse(fit, nsel, band, vctrl)
        assert point.static_phase_s == pytest.approx(-0.6e-15 / (gains[nsel] * icp[nsel]), rel=0.02)
        assert (point.gain_low, point.gain_high) == pytest.approx((gains[nsel], gains[nsel]), rel=1e-6)
        assert local_gains(fit, nsel, -50e-12) == pytest.approx((gains[nsel], gains[nsel]), rel=1e-9)


# points at a trim code

def test_analyse_at_a_trim_code_scales_the_detector_slope():
    from test_calibration import trimmed_fit
    fit = trimmed_fit()
    plain = analyse(fit, 2, 5, 0.875)
    halved = analyse(fit, 2, 5, 0.875, trim=0)
    assert halved.trim == 0 and plain.trim is None
    bandwidth, margin = margins(fit, 2, 5, 0.875, 0.5 * halved.gain_low)
    assert halved.bandwidth_low_hz == pytest.approx(bandwidth, rel=1e-9)
    assert 0.45 < halved.bandwidth_low_hz / plain.bandwidth_low_hz < 0.6


def test_lock_points_take_each_points_code():
    from test_calibration import trimmed_fit
    fit = trimmed_fit()
    codes = {}

    def code(fit, nsel, band):
        codes[(nsel, band)] = (band + nsel) % 32
        return codes[(nsel, band)]

    points = lock_points(fit, code=code)
    assert [point.trim for point in points] == [codes[(point.nsel, point.band)] for point in points]


def test_search_points_at_the_calibrated_trim_need_the_trim_table():
    from model.calibration import trim_code
    from test_calibration import without
    with pytest.raises(ValueError):
        search_points(without('trim_current'), code=trim_code)
