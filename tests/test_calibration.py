import numpy as np
import pytest

from model import calibration
from model.fit import Fit
from model.pll import Pll
from test_model import fit_data

IDEAL_TABLE = 5e-6 * (8 + np.arange(32)) / 16


def trimmed_fit(kvco_f=0.40, table=IDEAL_TABLE, level=0.54):
    """The straight-curve fit with a trim table and a second preset level, 0.335 V below the 0.875 V preset."""
    data = fit_data(kvco_f=kvco_f)
    data['filter'].pop('preset_low_v', None)
    data['pump'].pop('trim_current_a', None)
    if table is not None:
        data['pump']['trim_current_a'] = [float(current) for current in table]
    if level is not None:
        data['filter']['preset_low_v'] = level
    return Fit.from_dict(data)


def without(name):
    """A fit read whole, with one calibration field then taken away."""
    fit = trimmed_fit()
    setattr(fit, name, None)
    return fit


@pytest.fixture(autouse=True)
def fixed_target(monkeypatch):
    monkeypatch.setattr(calibration, 'TARGET', 504)
    monkeypatch.setattr(calibration, 'WINDOW_PER_N', 12)


# the controller's choice

@pytest.mark.parametrize('gain, code', [(25, 12), (26, 11), (28, 10), (29, 9), (63, 0), (13, 31)])
def test_choice_is_the_nearest_code(gain, code):
    # D = 25: 504 / 25 = 20.2, so 8 + 12; D = 63: 504 / 63 = 8.0 exactly
    assert calibration.choose(gain) == (code, False)


@pytest.mark.parametrize('gain, code', [(12, 31), (1, 31), (68, 0), (255, 0), (900, 0)])
def test_choice_clamps_beyond_both_ends(gain, code):
    assert calibration.choose(gain) == (code, True)


@pytest.mark.parametrize('gain', [0, -1, -40])
def test_choice_of_no_gain_or_the_wrong_sign_clamps_high(gain):
    assert calibration.choose(gain) == (calibration.LAST_CODE, True)


# the twin on a ring of known gain

def test_known_ring_gives_known_counts_and_code():
    # band 5 runs 800 MHz at 0.875 V and 800 (1 - 0.4 x 0.335) = 692.8 MHz at 0.54 V;
    # over 12 N reference cycles that is 192 and 166.27 fb edges
    fit = trimmed_fit()
    low, high = calibration.expected_counts(fit, 2, 5)
    assert low == pytest.approx(192.0)
    assert high == pytest.approx(166.272)
    assert calibration.possible_gains(fit, 2, 5) == [25, 26]
    assert calibration.trim_codes(fit, 2, 5) == [11, 12]


def test_counts_do_not_depend_on_n():
    fit = trimmed_fit()
    band_at_12 = 10  # 800 MHz x 1.06^-5 = 597.8 MHz, near 12 x 50 MHz
    low, high = calibration.expected_counts(fit, 0, band_at_12)
    ratio = fit.frequency(band_at_12, 0.875) / fit.frequency(5, 0.875)
    assert low == pytest.approx(192.0 * ratio)
    assert high == pytest.approx(166.272 * ratio)


def test_twice_the_gain_moves_the_code():
    assert calibration.trim_codes(trimmed_fit(kvco_f=0.8), 2, 5) == [2]


@pytest.mark.parametrize('kvco_f, worst', [(0.40, 11), (0.45, 10)])
def test_trim_code_takes_the_code_furthest_from_the_wanted_ratio(kvco_f, worst):
    # 0.40: D = 25.73 wants 504 / 25.73 / 16 = 1.224, codes 11 and 12 give 1.1875 and 1.25, the lower lies further
    # 0.45: D = 28.94 wants 1.088, codes 9 and 10 give 1.0625 and 1.125, the higher lies further
    assert calibration.trim_code(trimmed_fit(kvco_f=kvco_f), 2, 5) == worst


def test_clamped_at_both_ends():
    low_gain = trimmed_fit(kvco_f=0.15)
    high_gain = trimmed_fit(kvco_f=1.3)
    assert calibration.trim_code(low_gain, 2, 5) == 31 and calibration.clamped(low_gain, 2, 5)
    assert calibration.trim_code(high_gain, 2, 5) == 0 and calibration.clamped(high_gain, 2, 5)
    assert not calibration.clamped(trimmed_fit(), 2, 5)


def test_wrong_sign_of_the_ring_gain_fails():
    with pytest.raises(ValueError):
        calibration.trim_code(trimmed_fit(kvco_f=-0.2), 2, 5)


# the fit's trim table and second level

def test_trim_ratio_reads_the_table():
    fit = trimmed_fit()
    assert calibration.trim_ratio(fit, 8) == 1.0
    assert calibration.trim_ratio(fit, 0) == pytest.approx(0.5)
    assert calibration.trim_ratio(fit, 31) == pytest.approx(39 / 16)


def test_trim_ratio_follows_a_reversed_table():
    fit = trimmed_fit(table=IDEAL_TABLE[::-1])
    assert calibration.trim_ratio(fit, 0) > 1 > calibration.trim_ratio(fit, 31)


@pytest.mark.parametrize('code', [-1, 32, 8.5, None])
def test_trim_ratio_fails_off_the_codes(code):
    with pytest.raises(ValueError):
        calibration.trim_ratio(trimmed_fit(), code)


@pytest.mark.parametrize('table', [None, IDEAL_TABLE[:31], -IDEAL_TABLE, np.append(IDEAL_TABLE[:31], np.nan)])
def test_missing_or_garbled_trim_table_fails(table):
    with pytest.raises(ValueError):
        calibration.trim_ratio(trimmed_fit(table=table), 8)
    with pytest.raises(ValueError):
        calibration.trim_code(trimmed_fit(table=table), 2, 5)


@pytest.mark.parametrize('name', ['trim_current', 'preset_low_v'])
def test_fit_without_a_calibration_field_fails(name):
    with pytest.raises(ValueError):
        calibration.trim_code(without(name), 2, 5)


@pytest.mark.parametrize('level', [None, 0.0, 0.9])
def test_missing_or_garbled_second_level_fails(level):
    with pytest.raises(ValueError):
        calibration.trim_code(trimmed_fit(level=level), 2, 5)


# the edge model's pins

def test_model_pump_scales_with_the_trim():
    fit = trimmed_fit()
    plain = Pll(fit, nsel=2)
    low = Pll(fit, nsel=2, trim=0)
    assert np.allclose(low._up, 0.5 * plain._up) and np.allclose(low._dn, 0.5 * plain._dn)
    low.set_pins(trim=31)
    assert np.allclose(low._up, 39 / 16 * plain._up)


def test_model_without_a_trim_table_fails_at_a_trim_code():
    fit = without('trim_current')
    Pll(fit, nsel=2)
    with pytest.raises(ValueError):
        Pll(fit, nsel=2, trim=8)
    with pytest.raises(ValueError):
        Pll(fit, nsel=2).set_pins(trim=8)


@pytest.mark.parametrize('level, voltage', [(1, 0.54), (0, 0.875)])
def test_model_presets_to_the_level(level, voltage):
    pll = Pll(fit := trimmed_fit(), nsel=2, vctrl=0.7)
    pll.set_pins(hold=1, preset=1, pd=0, level=level)
    pll.advance(3e-6)
    assert pll.v1 == pytest.approx(voltage, abs=1e-4)
    assert pll.vctrl == pytest.approx(voltage, abs=1e-4)
    assert fit.preset_v == 0.875


def test_model_level_without_the_second_level_fails():
    with pytest.raises(ValueError):
        Pll(without('preset_low_v'), nsel=2).set_pins(level=1)


@pytest.mark.parametrize('pin', ['level', 'hold', 'preset', 'pd'])
@pytest.mark.parametrize('value', [2, 0.5, -1])
def test_model_pin_off_its_levels_fails(pin, value):
    pll = Pll(trimmed_fit(), nsel=2)
    with pytest.raises(ValueError):
        pll.set_pins(**{pin: value})
