import json
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'benches' / 'logic'))

import harness
import scenarios
from model.fit import Fit

PERIOD = 20e-9


def delivered(references, edges):
    return SimpleNamespace(ref_delivered=list(references), fb_delivered=list(edges))


# fb offsets from the nearest reference edge

@pytest.mark.parametrize('skew', [-0.5e-9, 0.5e-9, 3e-9])
def test_fb_offsets_keep_their_sign(skew):
    references = np.arange(1, 101) * PERIOD
    offsets = harness.Loop.fb_offsets(delivered(references, references[:-1] + skew), 0.0)
    assert np.allclose(offsets, skew, rtol=0, atol=1e-15)


def test_fb_offsets_take_the_nearer_edge_either_side():
    references = np.arange(1, 11) * PERIOD
    edges = [references[2] + 9e-9, references[5] + 11e-9]
    offsets = harness.Loop.fb_offsets(delivered(references, edges), 0.0)
    assert np.allclose(offsets, [9e-9, -9e-9], rtol=0, atol=1e-15)


def test_fb_offsets_start_at_their_time():
    references = np.arange(1, 101) * PERIOD
    edges = np.concatenate([references[:50] + 4e-9, references[50:-1] - 1e-9])
    offsets = harness.Loop.fb_offsets(delivered(references, edges), references[50] - 2e-9)
    assert len(offsets) == 49 and np.allclose(offsets, -1e-9, rtol=0, atol=1e-15)


def test_fb_offsets_need_edges():
    with pytest.raises(AssertionError):
        harness.Loop.fb_offsets(delivered([PERIOD, 2 * PERIOD], []), 0.0)
    with pytest.raises(AssertionError):
        harness.Loop.fb_offsets(delivered([], [PERIOD]), 0.0)


# bands that the search may keep

def fit_data(megahertz):
    volts = [0.5, 0.875, 1.25]
    data = {
        'corner': 'tt', 'vdd': 1.8, 'temp': 27.0, 'reference_hz': 50e6,
        'filter': {'r1_ohm': 12.4e3, 'c1_f': 40e-12, 'c2_f': 1.67e-12, 'preset_v': 0.875, 'preset_low_v': 0.54},
        'pump': {'vctrl_v': volts, 'trim_current_a': [5e-6 * (8 + code) / 16 for code in range(32)], 'up_a': {key: [40e-6] * 3 for key in '012'},
                 'dn_a': {key: [40e-6] * 3 for key in '012'}},
        'detector': {'up_width_s': 2e-10, 'dn_width_s': 2e-10, 'zero_charge_c': 0.0, 'delay_s': 1e-10},
        'ring': {'vctrl_v': volts, 'f_hz': [[f * 1e6 * (1 + 0.4 * (v - 0.875)) for v in volts] for f in megahertz]},
        'divider': {'delay_s': {key: 3e-10 for key in '012'}},
    }
    return json.loads(json.dumps(data))


def fit_with_bands(megahertz):
    return Fit.from_dict(fit_data(megahertz))


STEPS = [1060 - 40 * band for band in range(16)]


def test_search_keeps_the_slowest_band_at_or_above_the_target():
    fit = fit_with_bands(STEPS)
    assert scenarios.search_result(fit, 2) == 6
    assert scenarios.search_results(fit, 2) == {6}
    assert scenarios.search_result(fit, 0) == 11
    assert scenarios.search_results(fit, 0) == {11}


def test_search_may_keep_either_band_within_one_count():
    bands = list(STEPS)
    bands[6], bands[7] = 805, 795
    fit = fit_with_bands(bands)
    assert scenarios.search_result(fit, 2) == 6
    assert scenarios.search_results(fit, 2) == {6, 7}

    bands[7] = 787
    assert scenarios.search_results(fit_with_bands(bands), 2) == {6}


def test_search_with_no_band_fast_enough():
    fit = fit_with_bands([700 - 10 * band for band in range(16)])
    assert scenarios.search_result(fit, 2) is None
    assert scenarios.search_results(fit, 2) == set()


def test_scaled_fit_scales_ring_and_pump_alone():
    data = fit_data(STEPS)
    fit = harness.scaled_fit(data, ring=0.5, pump=2.0)
    assert fit.frequency(3, 0.875) == pytest.approx(0.5 * 940e6)
    assert fit.icp(1, 0.875) == pytest.approx((80e-6, 80e-6))
    assert fit.preset_v == 0.875 and fit.r1 == 12.4e3
    assert data['ring']['f_hz'][3][1] == pytest.approx(940e6)


def test_scaled_fit_scales_the_detector_charges_with_the_pump():
    data = fit_data(STEPS)
    data['detector']['zero_charge_c'] = 1e-15
    data['detector']['transfer'] = {'nsel': 2, 'vctrl_v': 0.875,
                                    'error_s': [-1e-9, -2e-10, -2e-11, 0.0, 2e-11, 2e-10, 1e-9],
                                    'charge_c': [-4e-14, -8e-15, -0.4e-15, 1e-15, 2.4e-15, 1e-14, 4.2e-14]}
    base = Fit.from_dict(data)
    fit = harness.scaled_fit(data, pump=1e-3)
    assert fit.zero_charge == pytest.approx(1e-18)
    assert fit.transfer_charge == pytest.approx(base.transfer_charge * 1e-3)
    # the equivalent error, charge over pump current, and with it the gain stay as they were
    assert fit.equivalent_error == pytest.approx(base.equivalent_error)
    assert fit.detector_gain == pytest.approx(base.detector_gain)
    assert data['detector']['transfer']['charge_c'][0] == -4e-14
