import json
import math

import numpy as np
import pytest
from scipy import linalg

from model.fit import Fit
from model.loop import margins, open_loop
from model.pll import Pll, filter_matrix, filter_step

REFERENCE = 50e6
PERIOD = 1 / REFERENCE


TRANSFER_PS = (-1000, -500, -200, -100, -50, -20, 0, 20, 50, 100, 200, 500, 1000)


def transfer(lag=1.0, lead=1.0, zero_charge=0.0, icp=40e-6, errors_ps=TRANSFER_PS):
    """A detector transfer with gain lag on the lagging side and lead on the leading one, at nsel 2 and 0.875 V."""
    errors = [value * 1e-12 for value in errors_ps]
    return {'nsel': 2, 'vctrl_v': 0.875, 'error_s': errors,
            'charge_c': [zero_charge + (lag if error > 0 else lead) * icp * error for error in errors]}


def fit_data(kvco_f=0.40, icp=40e-6, mismatch=0.0, zero_charge=0.0, r1=12.4e3, c1=40e-12, detector=None):
    """A fit with straight tuning curves, 800 MHz in band 5 at 0.875 V and 6 % between bands.

    detector, when given, is the detector's transfer, and otherwise the fit has none.
    """
    vctrl = np.linspace(0.3, 1.5, 25)
    curves = [list(800e6 * 1.06 ** (5 - band) * (1 + kvco_f * (vctrl - 0.875))) for band in range(16)]
    pump = list(np.linspace(0.0, 1.8, 10))
    units = {'0': 6, '1': 7, '2': 8}
    return {
        'corner': 'tt', 'vdd': 1.8, 'temp': 27.0, 'reference_hz': REFERENCE,
        'filter': {'r1_ohm': r1, 'c1_f': c1, 'c2_f': c1 / 24, 'preset_v': 0.875, 'preset_low_v': 0.54},
        'pump': {
            'vctrl_v': pump,
            'trim_current_a': [5e-6 * (8 + code) / 16 for code in range(32)],
            'up_a': {key: [icp * count / 8 * (1 + mismatch / 2)] * 10 for key, count in units.items()},
            'dn_a': {key: [icp * count / 8 * (1 - mismatch / 2)] * 10 for key, count in units.items()},
        },
        'detector': {'up_width_s': 250e-12, 'dn_width_s': 250e-12, 'zero_charge_c': zero_charge, 'delay_s': 100e-12,
                     **({} if detector is None else {'transfer': detector})},
        'ring': {'vctrl_v': list(vctrl), 'f_hz': curves},
        'divider': {'delay_s': {'0': 1e-9, '1': 1e-9, '2': 1e-9}},
        'sources': {'netlist': 'straight tuning curves', 'header': 'none'},
    }


def reference(count, start=1):
    return (np.arange(count) + start) * PERIOD


def run_locked(pll, cycles, first=1):
    """Phase error after each of cycles reference edges, one edge a call."""
    errors = []
    for edge in reference(cycles, first):
        pll.advance(edge, [edge])
        errors.append(pll.phase_error_s)
    return np.array(errors)


# fit

def test_fit_reads_tables():
    fit = Fit.from_dict(fit_data())
    assert fit.frequency(5, 0.875) == pytest.approx(800e6)
    assert fit.frequency(4, 0.875) == pytest.approx(848e6)
    assert fit.kvco(5, 0.875) == pytest.approx(320e6, rel=1e-6)
    assert fit.kvco(5, 1.2) == pytest.approx(320e6, rel=1e-6)
    assert fit.icp(2, 0.9) == pytest.approx((40e-6, 40e-6))
    assert fit.icp(0, 0.9) == pytest.approx((30e-6, 30e-6))
    assert fit.modulus(1) == 14


def test_fit_pump_keeps_up_and_down_apart():
    data = fit_data()
    data['pump']['up_a']['2'] = [41e-6] * 10
    data['pump']['dn_a']['2'] = [39e-6] * 10
    up, dn = Fit.from_dict(data).icp(2, 0.7)
    assert (up, dn) == pytest.approx((41e-6, 39e-6))


def test_fit_interpolates_curved_tuning():
    data = fit_data()
    vctrl = np.array(data['ring']['vctrl_v'])
    data['ring']['f_hz'][3] = list(600e6 + 300e6 * vctrl ** 2)
    fit = Fit.from_dict(data)
    assert fit.frequency(3, 0.8) == pytest.approx(600e6 + 300e6 * 0.64, rel=1e-4)
    assert fit.kvco(3, 0.8) == pytest.approx(2 * 300e6 * 0.8, rel=0.01)


def test_fit_lock_point():
    fit = Fit.from_dict(fit_data())
    assert fit.lock_vctrl(2, 5, 0.45, 1.3) == pytest.approx(0.875, abs=1e-9)
    assert fit.lock_vctrl(0, 5, 0.45, 1.3) is None
    expected = 0.875 + (600e6 / (800e6 * 1.06 ** 0) - 1) / 0.4
    assert fit.lock_vctrl(0, 5, 0.0, 1.3) == pytest.approx(expected, abs=1e-9)


def test_fit_loads_file(tmp_path):
    path = tmp_path / 'fit.json'
    path.write_text(json.dumps(fit_data()))
    assert Fit.load(path).frequency(5, 0.875) == pytest.approx(800e6)


def test_fit_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        Fit.load(tmp_path / 'absent.json')


def test_fit_rejects_garbled_file(tmp_path):
    path = tmp_path / 'fit.json'
    path.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(ValueError):
        Fit.load(path)


def spoil_band_count(data):
    data['ring']['f_hz'].pop()


def spoil_falling_vctrl(data):
    data['ring']['vctrl_v'] = data['ring']['vctrl_v'][::-1]


def spoil_nan_current(data):
    data['pump']['up_a']['1'][3] = float('nan')


def spoil_short_curve(data):
    data['ring']['f_hz'][7] = data['ring']['f_hz'][7][:-1]


def spoil_missing_nsel(data):
    del data['pump']['dn_a']['0']


def spoil_missing_filter(data):
    del data['filter']['c1_f']


def spoil_text_width(data):
    data['detector']['up_width_s'] = 'wide'


def spoil_negative_delay(data):
    data['divider']['delay_s']['2'] = -1e-9


@pytest.mark.parametrize('spoil', [
    spoil_band_count, spoil_falling_vctrl, spoil_nan_current, spoil_short_curve,
    spoil_missing_nsel, spoil_missing_filter, spoil_text_width, spoil_negative_delay,
])
def test_fit_rejects_bad_tables(spoil):
    data = fit_data()
    spoil(data)
    with pytest.raises(ValueError):
        Fit.from_dict(data)


# filter

@pytest.mark.parametrize('current', [40e-6, -30e-6])
def test_filter_step_matches_closed_form(current):
    r1, c1, c2 = 12.4e3, 40e-12, 40e-12 / 24
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    spread = current * r1 * c1 / total
    matrix = filter_matrix(r1, c1, c2, current, 0.0, 0.0)
    for interval in (50e-12, 5e-9, 200e-9):
        v1, v2, mean = filter_step(0.5, 0.5, matrix, interval)
        common = 0.5 + current * interval / total
        difference = spread * (1 - math.exp(-interval / tau))
        assert v2 == pytest.approx(common + c1 / total * difference, abs=1e-12)
        assert v1 == pytest.approx(common - c2 / total * difference, abs=1e-12)
        area = current * interval / (2 * total) + c1 / total * spread * (1 - tau / interval * (1 - math.exp(-interval / tau)))
        assert mean == pytest.approx(0.5 + area, abs=1e-12)


def test_preset_pulls_both_nodes_to_preset_voltage():
    pll = Pll(Fit.from_dict(fit_data()), vctrl=0.3)
    pll.set_pins(hold=1, preset=1)
    pll.advance(5e-6)
    assert pll.v1 == pytest.approx(0.875, abs=1e-6)
    assert pll.vctrl == pytest.approx(0.875, abs=1e-6)


# edge model

def test_hold_runs_ring_at_its_frequency():
    fit = Fit.from_dict(fit_data())
    pll = Pll(fit, nsel=1, band=2, vctrl=0.7)
    pll.set_pins(hold=1)
    edges = pll.advance(2e-6, reference(100))
    period = fit.modulus(1) / fit.frequency(2, 0.7)
    assert np.diff(edges) == pytest.approx(period, rel=1e-9)
    assert edges[0] == pytest.approx(period + 1e-9, rel=1e-9)
    assert pll.vctrl == pytest.approx(0.7, abs=1e-9)


def test_pd_stops_ring_and_pump():
    pll = Pll(Fit.from_dict(fit_data()), vctrl=0.7)
    pll.set_pins(pd=1)
    assert pll.advance(2e-6, reference(100)).size == 0
    assert pll.vctrl == pytest.approx(0.7, abs=1e-9)


def test_locks_with_zero_static_phase():
    pll = Pll(Fit.from_dict(fit_data()), nsel=2, band=5, vctrl=0.86)
    errors = run_locked(pll, 1500)
    assert abs(errors[-1]) < 0.01e-12
    assert np.ptp(errors[-10:]) < 0.01e-12
    assert pll.vctrl == pytest.approx(0.875, abs=1e-5)


@pytest.mark.parametrize('charge', [2e-15, -1e-15])
def test_zero_error_charge_sets_static_phase(charge):
    # positive charge raises vctrl, so the loop settles with fb leading by charge over Icp
    pll = Pll(Fit.from_dict(fit_data(zero_charge=charge)), nsel=2, band=5, vctrl=0.875)
    errors = run_locked(pll, 1500)
    assert errors[-1] == pytest.approx(-charge / 40e-6, rel=0.01)


def test_pump_mismatch_sets_static_phase():
    # up at 40.8 uA and down at 39.2 uA give a pair at zero error 0.4 fC, so fb leads
    # until the longer DN pulse takes that charge back at the down current
    charge = 1.6e-6 * 250e-12
    pll = Pll(Fit.from_dict(fit_data(mismatch=0.04, zero_charge=charge)), nsel=2, band=5, vctrl=0.875)
    errors = run_locked(pll, 1500)
    assert errors[-1] == pytest.approx(-charge / 39.2e-6, rel=0.002)


def linear_error(fit, nsel, band, vctrl, step, cycles, scale=1.0):
    """Phase error at each reference edge after the reference is delayed by step, from the sampled linear loop.

    Each edge gives a charge impulse Icp times the error, the filter decays
    exactly over the period, and the ring advances by Kvco times the area
    under vctrl, which moves the next fb edge earlier by that over N fref.
    """
    icp = np.mean(fit.icp(nsel, vctrl)) * scale
    kvco = fit.kvco(band, vctrl)
    g = 1 / fit.r1
    system = np.array([
        [-g / fit.c1, g / fit.c1, 0.0],
        [g / fit.c2, -g / fit.c2, 0.0],
        [0.0, 1.0, 0.0],
    ])
    transition = linalg.expm(system * PERIOD)
    state = np.zeros(3)
    error = -step
    errors = []
    for _ in range(cycles):
        errors.append(error)
        state[1] += icp * error / fit.c2
        state[2] = 0.0
        state = transition @ state
        error -= kvco * state[2] / (fit.modulus(nsel) * REFERENCE)
    return np.array(errors)


def step_response(fit, step, cycles, vctrl=0.875):
    """Phase error of each pulse pair after the reference is delayed by step."""
    pll = Pll(fit, nsel=2, band=5, vctrl=vctrl)
    run_locked(pll, 1500)
    errors = []
    for edge in reference(cycles, 1501) + step:
        pll.advance(edge + PERIOD / 2, [edge])
        errors.append(pll.phase_error_s)
    return np.array(errors)


def test_phase_step_follows_linear_model():
    fit = Fit.from_dict(fit_data())
    errors = step_response(fit, 20e-12, 300)
    expected = linear_error(fit, 2, 5, 0.875, 20e-12, 300)
    assert np.max(np.abs(errors - expected)) < 0.02 * 20e-12

    # a factor of two in Icp or Kvco is far outside that agreement
    for scale in (2.0, 0.5):
        other = linear_error(fit, 2, 5, 0.875, 20e-12, 300, scale=scale)
        assert np.max(np.abs(errors - other)) > 0.15 * 20e-12


def test_advance_rejects_edges_outside_span():
    pll = Pll(Fit.from_dict(fit_data()))
    with pytest.raises(ValueError):
        pll.advance(100e-9, [20e-9, 120e-9])
    pll.advance(100e-9, [20e-9, 40e-9])
    with pytest.raises(ValueError):
        pll.advance(200e-9, [100e-9])
    with pytest.raises(ValueError):
        pll.advance(50e-9)
    with pytest.raises(ValueError):
        pll.advance(300e-9, [160e-9, 140e-9])


# loop analysis

def test_open_loop_matches_hand_formula():
    fit = Fit.from_dict(fit_data())
    f = 1e6
    s = 2j * math.pi * f
    z = (1 + s * fit.r1 * fit.c1) / (s * (fit.c1 + fit.c2) * (1 + s * fit.r1 * fit.c1 * fit.c2 / (fit.c1 + fit.c2)))
    expected = 40e-6 / (2 * math.pi) * z * 2 * math.pi * 320e6 / s / 16 * np.exp(-s / 100e6)
    assert open_loop(fit, 2, 5, 0.875, f) == pytest.approx(expected, rel=1e-6)


def test_margins_at_plan_values():
    fit = Fit.from_dict(fit_data())
    crossover, margin = margins(fit, 2, 5, 0.875)
    assert abs(open_loop(fit, 2, 5, 0.875, crossover)) == pytest.approx(1.0, rel=1e-9)
    omega = 2 * math.pi * crossover
    series = fit.r1 * fit.c1 * fit.c2 / (fit.c1 + fit.c2)
    expected = math.degrees(math.atan(omega * fit.r1 * fit.c1) - math.atan(omega * series)) - 180 * crossover / REFERENCE
    assert margin == pytest.approx(expected, abs=1e-6)
    # the plan gives 1.54 MHz and 62 degrees with Kvco at 323 MHz/V
    assert crossover == pytest.approx(1.52e6, rel=0.01)
    assert margin == pytest.approx(62, abs=0.5)


@pytest.mark.parametrize('nsel', [0, 1])
def test_bandwidth_holds_with_icp_in_proportion_to_n(nsel):
    fit = Fit.from_dict(fit_data())
    assert margins(fit, nsel, 5, 0.875)[0] == pytest.approx(margins(fit, 2, 5, 0.875)[0], rel=1e-9)


def test_bandwidth_moves_with_kvco():
    slow = Fit.from_dict(fit_data(kvco_f=0.2))
    fast = Fit.from_dict(fit_data(kvco_f=0.4))
    assert margins(slow, 2, 5, 0.875)[0] < 0.6 * margins(fast, 2, 5, 0.875)[0]


# detector transfer

def test_fit_without_a_transfer_has_an_ideal_detector():
    fit = Fit.from_dict(fit_data(zero_charge=1e-15))
    assert not fit.transfer_measured
    assert fit.detector_gain == 1.0
    assert np.interp(0.0, fit.transfer_error, fit.equivalent_error) == pytest.approx(1e-15 / 40e-6)


@pytest.mark.parametrize('lag, lead, gain', [(1.2, 1.2, 1.2), (1.3, 1.1, 1.2), (1.1, 1.3, 1.2), (2.4, 2.4, 2.4)])
def test_detector_gain_is_the_slope_through_the_smallest_errors(lag, lead, gain):
    fit = Fit.from_dict(fit_data(detector=transfer(lag=lag, lead=lead, zero_charge=0.3e-15)))
    assert fit.transfer_measured
    assert fit.detector_gain == pytest.approx(gain, rel=1e-9)


def test_detector_gain_is_taken_against_the_pump_at_its_point():
    # the transfer at nsel 0 carries 30 uA, so 36 uA a second of error is a gain of 1.2
    table = transfer(lag=1.2, lead=1.2, icp=30e-6)
    table['nsel'] = 0
    assert Fit.from_dict(fit_data(detector=table)).detector_gain == pytest.approx(1.2, rel=1e-9)


def test_detector_gain_reads_the_measured_errors_beside_zero():
    errors = (-1003.0, -498.0, -203.0, -97.0, -52.0, -21.5, 0.4, 19.0, 51.0, 102.0, 199.0, 503.0, 998.0)
    table = transfer(errors_ps=errors)
    table['charge_c'][5] = -0.9e-15
    table['charge_c'][7] = 0.8e-15
    expected = 1.7e-15 / 40.5e-12 / 40e-6
    assert Fit.from_dict(fit_data(detector=table)).detector_gain == pytest.approx(expected, rel=1e-9)


def garble(change):
    table = transfer(lag=1.2, lead=1.2)
    change(table)
    return table


@pytest.mark.parametrize('table', [
    transfer(errors_ps=[value for value in TRANSFER_PS if value >= 0]),
    transfer(errors_ps=[value for value in TRANSFER_PS if value <= 0]),
    transfer(errors_ps=(-1000, -20, 0, 20, 50, 100)),
    transfer(errors_ps=(-1000, -500, -200, 0, 200, 500, 1000)),
    transfer(lag=-1.2, lead=-1.2),
    garble(lambda table: table['charge_c'].__setitem__(9, table['charge_c'][8])),
    garble(lambda table: table['charge_c'].__setitem__(2, table['charge_c'][1] - 1e-15)),
    garble(lambda table: table['error_s'].reverse()),
    garble(lambda table: table['error_s'].__setitem__(4, 'ps')),
    garble(lambda table: table['charge_c'].__setitem__(4, math.nan)),
    garble(lambda table: table['charge_c'].pop()),
    garble(lambda table: table.pop('charge_c')),
    garble(lambda table: table.__setitem__('nsel', 3)),
    garble(lambda table: table.__setitem__('vctrl_v', 'middle')),
    'table',
])
def test_a_bad_transfer_fails(table):
    with pytest.raises(ValueError):
        Fit.from_dict(fit_data(detector=table))


def test_edge_model_settles_where_the_transfer_crosses_zero():
    # 1 fC at zero error on a leading side of unit gain balances at 25 ps of lead
    fit = Fit.from_dict(fit_data(detector=transfer(lag=1.5, lead=1.0, zero_charge=1e-15)))
    errors = run_locked(Pll(fit, nsel=2, band=5, vctrl=0.875), 1500)
    assert errors[-1] == pytest.approx(-25e-12, rel=0.01)


def test_edge_model_settles_on_the_lagging_side_at_its_gain():
    # -1 fC at zero error on a lagging side of gain 1.5 balances at 16.7 ps of lag
    fit = Fit.from_dict(fit_data(detector=transfer(lag=1.5, lead=1.0, zero_charge=-1e-15)))
    errors = run_locked(Pll(fit, nsel=2, band=5, vctrl=0.875), 1500)
    assert errors[-1] == pytest.approx(1e-15 / (1.5 * 40e-6), rel=0.01)


def test_edge_model_scales_the_transfer_with_the_pump_current():
    # the same 1 fC at nsel 2 is 0.75 fC at nsel 0, which sits at the same 25 ps of lead
    fit = Fit.from_dict(fit_data(detector=transfer(lead=1.0, zero_charge=1e-15)))
    pll = Pll(fit, nsel=0, band=9, vctrl=fit.lock_vctrl(0, 9, 0.3, 1.5))
    errors = run_locked(pll, 1500)
    assert errors[-1] == pytest.approx(-25e-12, rel=0.01)


def test_phase_step_follows_the_linear_model_at_the_transfer_gain():
    fit = Fit.from_dict(fit_data(detector=transfer(lag=1.2, lead=1.2)))
    errors = step_response(fit, 20e-12, 300)
    expected = linear_error(fit, 2, 5, 0.875, 20e-12, 300, scale=1.2)
    assert np.max(np.abs(errors - expected)) < 0.02 * 20e-12
    ideal = linear_error(fit, 2, 5, 0.875, 20e-12, 300)
    assert np.max(np.abs(errors - ideal)) > 0.05 * 20e-12


def test_large_errors_extend_the_transfer_at_the_pump_current():
    # past the table's last point a pulse is pump current alone, so 1.5 ns beyond 1 ns adds Icp times 0.5 ns
    from model.pll import equivalent_error
    table = transfer(lag=1.2, lead=1.1)
    fit = Fit.from_dict(fit_data(detector=table))
    errors, equivalents = fit.transfer_error, fit.equivalent_error
    assert equivalent_error(1.5e-9, errors, equivalents) == pytest.approx(1.2e-9 + 0.5e-9, rel=1e-9)
    assert equivalent_error(-1.5e-9, errors, equivalents) == pytest.approx(-1.1e-9 - 0.5e-9, rel=1e-9)
    assert equivalent_error(35e-12, errors, equivalents) == pytest.approx(1.2 * 35e-12, rel=1e-9)
    assert equivalent_error(-35e-12, errors, equivalents) == pytest.approx(-1.1 * 35e-12, rel=1e-9)


def crossover_by_hand(fit, gain, nsel=2, band=5, vctrl=0.875):
    """f where the loop equation's |G| is 1, with Icp times gain as the detector's slope."""
    from scipy.optimize import brentq
    icp = np.mean(fit.icp(nsel, vctrl)) * gain
    kvco = fit.kvco(band, vctrl)

    def magnitude(f):
        s = 2j * math.pi * f
        z = (fit.r1 + 1 / (s * fit.c1)) / (1 + s * fit.c2 * (fit.r1 + 1 / (s * fit.c1)))
        return abs(icp / (2 * math.pi) * z * 2 * math.pi * kvco / s / fit.modulus(nsel)) - 1

    return brentq(magnitude, 1e4, 25e6, xtol=1e-6)


def test_transfer_gain_moves_the_crossover_as_the_loop_equation_says():
    ideal = Fit.from_dict(fit_data(detector=transfer()))
    steep = Fit.from_dict(fit_data(detector=transfer(lag=1.2, lead=1.2)))
    low, low_margin = margins(ideal, 2, 5, 0.875)
    high, high_margin = margins(steep, 2, 5, 0.875)
    assert low == pytest.approx(crossover_by_hand(ideal, 1.0), rel=1e-6)
    assert high == pytest.approx(crossover_by_hand(steep, 1.2), rel=1e-6)

    # the C2 pole above the zero steepens |G| there, so 1.2 in gain moves the crossover by less than 1.2
    assert high / low == pytest.approx(crossover_by_hand(ideal, 1.2) / crossover_by_hand(ideal, 1.0), rel=1e-6)
    assert 1.1 < high / low < 1.19
    assert high_margin < low_margin
    assert margins(Fit.from_dict(fit_data(detector=transfer(lag=2.4, lead=2.4))), 2, 5, 0.875)[0] > 1.5 * high


# a transfer measured at each N

UNITS_ICP = {0: 30e-6, 1: 35e-6, 2: 40e-6}


def transfers(gains, zero_charges=(0.0, 0.0, 0.0), vctrl=(0.6, 0.75, 0.9)):
    """A transfer for each N, measured at its own vctrl against its own pump current."""
    return {str(nsel): {**transfer(lag=gains[nsel], lead=gains[nsel], zero_charge=zero_charges[nsel],
                                   icp=UNITS_ICP[nsel]), 'nsel': nsel, 'band': 5, 'vctrl_v': vctrl[nsel]}
            for nsel in (0, 1, 2)}


@pytest.mark.parametrize('gains', [(1.1, 1.3, 1.5), (1.5, 1.3, 1.1)])
def test_each_n_reads_its_own_transfer(gains):
    from model.loop import detector_slope
    fit = Fit.from_dict(fit_data(detector=transfers(gains)))
    assert fit.transfer_per_nsel
    for nsel in (0, 1, 2):
        assert fit.transfer(nsel).nsel == nsel
        assert fit.transfer(nsel).gain == pytest.approx(gains[nsel], rel=1e-9)
        assert detector_slope(fit, nsel, 0.875) == pytest.approx(gains[nsel] * UNITS_ICP[nsel], rel=1e-9)
    assert fit.detector_gain == pytest.approx(gains[2], rel=1e-9)


@pytest.mark.parametrize('charges', [(1e-15, 0.0, -1e-15), (-1e-15, 0.0, 1e-15)])
def test_edge_model_settles_on_the_transfer_of_its_own_n(charges):
    # 1 fC at zero error against the unit gain of each N's own pump current
    fit = Fit.from_dict(fit_data(detector=transfers((1.0, 1.0, 1.0), charges)))
    for nsel, band in ((0, 9), (2, 5)):
        pll = Pll(fit, nsel=nsel, band=band, vctrl=fit.lock_vctrl(nsel, band, 0.3, 1.5))
        errors = run_locked(pll, 1500)
        assert errors[-1] == pytest.approx(-charges[nsel] / UNITS_ICP[nsel], rel=0.01)


def test_a_single_transfer_serves_every_n():
    fit = Fit.from_dict(fit_data(detector=transfer(lag=1.2, lead=1.2)))
    assert not fit.transfer_per_nsel
    assert [fit.transfer(nsel).nsel for nsel in (0, 1, 2)] == [2, 2, 2]


def test_a_fit_for_n16_alone_holds_its_transfer_and_no_other():
    table = transfers((1.1, 1.3, 1.5))
    for key in ('0', '1'):
        table.pop(key)
    fit = Fit.from_dict(fit_data(detector=table))
    assert not fit.transfer_per_nsel
    assert fit.transfer(2).gain == pytest.approx(1.5, rel=1e-9)
    assert fit.detector_gain == pytest.approx(1.5, rel=1e-9)
    for nsel in (0, 1):
        with pytest.raises(ValueError):
            fit.transfer(nsel)


def garble_one(change):
    table = transfers((1.1, 1.3, 1.5))
    change(table)
    return table


@pytest.mark.parametrize('table', [
    garble_one(lambda table: table.pop('2')),
    garble_one(lambda table: table.__setitem__('3', table['2'])),
    garble_one(lambda table: table['0'].__setitem__('nsel', 2)),
    garble_one(lambda table: table['1'].pop('vctrl_v')),
    garble_one(lambda table: table['2'].__setitem__('vctrl_v', 'lock')),
    garble_one(lambda table: table['2']['charge_c'].pop()),
    garble_one(lambda table: table['1']['charge_c'].__setitem__(3, math.nan)),
    garble_one(lambda table: table['0']['error_s'].reverse()),
    garble_one(lambda table: table.__setitem__('2', [])),
])
def test_a_bad_transfer_of_one_n_fails(table):
    with pytest.raises(ValueError):
        Fit.from_dict(fit_data(detector=table))
