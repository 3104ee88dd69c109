import json

import numpy as np
import pytest

from benches import characterise
from benches import cp as cp_bench
from benches import iref as iref_bench
from model.fit import Fit
from tests.test_characterise import small_fit

IDEAL = [5e-6 * (8 + code) / 16 for code in range(32)]


# trim table figures

def test_trim_figures_of_the_ideal_table():
    figures = iref_bench.trim_figures(IDEAL)
    assert figures['trim_ua_low'] == pytest.approx(2.5)
    assert figures['trim_ua_reset'] == pytest.approx(5.0)
    assert figures['trim_ua_high'] == pytest.approx(12.1875)
    assert figures['trim_monotonic'] == 1
    assert figures['trim_ratio'] == pytest.approx(39 / 8)
    assert figures['trim_step_error_lsb'] == pytest.approx(0, abs=1e-9)


def test_trim_figures_of_a_table_at_twice_the_current():
    figures = iref_bench.trim_figures([2 * value for value in IDEAL])
    assert figures['trim_ua_reset'] == pytest.approx(10.0)
    assert figures['trim_ratio'] == pytest.approx(39 / 8)


def test_trim_figures_catch_a_reversed_table():
    figures = iref_bench.trim_figures(IDEAL[::-1])
    assert figures['trim_monotonic'] == 0
    assert figures['trim_ratio'] == pytest.approx(8 / 39)
    assert figures['trim_step_error_lsb'] == pytest.approx(1 + 16 / 31, rel=1e-6)


@pytest.mark.parametrize('code', [3, 20])
def test_trim_figures_take_the_largest_step_error_wherever_it_is(code):
    table = list(IDEAL)
    table[code] += 0.3 * IDEAL[8] / 16
    figures = iref_bench.trim_figures(table)
    assert figures['trim_monotonic'] == 1
    assert figures['trim_step_error_lsb'] == pytest.approx(0.3, rel=1e-6)


def test_trim_figures_catch_a_missing_step():
    table = list(IDEAL)
    table[16] = table[15]
    figures = iref_bench.trim_figures(table)
    assert figures['trim_monotonic'] == 0
    assert figures['trim_step_error_lsb'] == pytest.approx(1.0)


@pytest.mark.parametrize('table', [IDEAL[:31], IDEAL + [13e-6], IDEAL[:5] + [float('nan')] + IDEAL[6:],
                                   IDEAL[:5] + [-1e-6] + IDEAL[6:]])
def test_trim_figures_reject_a_garbled_table(table):
    with pytest.raises(ValueError):
        iref_bench.trim_figures(table)


@pytest.mark.parametrize('code, bits', [(0, [0, 0, 0, 0, 0]), (8, [0, 0, 0, 1, 0]), (1, [1, 0, 0, 0, 0]),
                                        (16, [0, 0, 0, 0, 1]), (31, [1, 1, 1, 1, 1])])
def test_trim_levels_put_the_least_significant_bit_on_trim0(code, bits):
    assert iref_bench.trim_levels(code, 1.8) == pytest.approx([1.8 * bit for bit in bits])


@pytest.mark.parametrize('code', [-1, 32, 2.5])
def test_trim_levels_reject_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        iref_bench.trim_levels(code, 1.8)


# trim run of the characterisation

def trim_log(tmp_path, table, extra=''):
    log = tmp_path / 'trim.log'
    log.write_text('Circuit: trim\n' + ''.join(f'trim_{code} = {value:.6e}\n' for code, value in enumerate(table))
                   + extra)
    return log


def test_trim_values_read_every_code_in_order(tmp_path):
    table = list(IDEAL)
    table[0], table[31] = 2.4e-6, 12.0e-6
    assert characterise.trim_values(trim_log(tmp_path, table)) == pytest.approx(table)


def test_trim_values_need_every_code(tmp_path):
    with pytest.raises(RuntimeError):
        characterise.trim_values(trim_log(tmp_path, IDEAL[:31]))


def test_trim_values_reject_a_failed_code(tmp_path):
    with pytest.raises(RuntimeError):
        characterise.trim_values(trim_log(tmp_path, IDEAL, 'Error: measure trim_7 failed\n'))


def test_trim_values_reject_a_current_that_is_not_positive(tmp_path):
    table = list(IDEAL)
    table[12] = -1e-9
    with pytest.raises(ValueError):
        characterise.trim_values(trim_log(tmp_path, table))


def test_trim_deck_sets_each_code_on_its_bits():
    env = type('Env', (), {'header': 'h.spice', 'netlist': 'n.spice', 'corner': 'tt', 'vdd': 1.8})()
    text = characterise.trim_deck(env)
    lines = text.splitlines()
    start = lines.index('let trim_4 = i(vunit)') - 6
    assert lines[start:start + 5] == ['alter vtrim0 dc = 0', 'alter vtrim1 dc = 0', 'alter vtrim2 dc = 1.8',
                                      'alter vtrim3 dc = 0', 'alter vtrim4 dc = 0']
    assert text.count('\nop\n') == 32
    assert 'xiref pd trim0 trim1 trim2 trim3 trim4 nbias iunit_ref ifix vdd 0 iref' in lines


# fit fields of the filter and the trim

def test_fit_reads_the_second_preset_level_the_trim_table_and_the_capacitor_ratio():
    data = small_fit()
    data['filter'].update(c1_f=48e-12, c2_f=2e-12)
    fit = Fit.from_dict(data)
    assert fit.preset_low_v == pytest.approx(0.54)
    assert fit.trim_current == pytest.approx(IDEAL)
    assert fit.filter_ratio == pytest.approx(24)
    data['filter'].update(c1_f=2e-12, c2_f=48e-12)
    assert Fit.from_dict(data).filter_ratio == pytest.approx(1 / 24)


def garbled(part, key, value):
    data = small_fit()
    if value is None:
        del data[part][key]
    else:
        data[part][key] = value
    return data


@pytest.mark.parametrize('data', [
    garbled('filter', 'preset_low_v', None),
    garbled('filter', 'preset_low_v', 'low'),
    garbled('filter', 'preset_low_v', -0.3),
    garbled('filter', 'preset_low_v', 0.9),
    garbled('pump', 'trim_current_a', None),
    garbled('pump', 'trim_current_a', IDEAL[:31]),
    garbled('pump', 'trim_current_a', IDEAL[:7] + [0.0] + IDEAL[8:]),
    garbled('pump', 'trim_current_a', 'table'),
])
def test_fit_rejects_a_missing_or_garbled_filter_or_trim_field(data):
    with pytest.raises(ValueError):
        Fit.from_dict(json.loads(json.dumps(data)))


# preset settling at each level

def preset_table(folder, name, final, tau=100e-9, edge=100e-9):
    t = np.linspace(0, 4.1e-6, 4101)
    preset = np.where(t >= edge, 1.8, 0.0)
    c1 = np.where(t >= edge, final * (1 - np.exp(-(t - edge) / tau)), 0.0)
    lines = ['time v(preset) v(xlpf.c1top)'] + [f'{a:.9e} {b:.6e} {c:.9e}' for a, b, c in zip(t, preset, c1)]
    (folder / f'preset_{name}.txt').write_text('\n'.join(lines) + '\n')


@pytest.mark.parametrize('final', [0.875, 0.54])
def test_preset_settling_of_a_known_exponential(tmp_path, final):
    preset_table(tmp_path, 'mid', final)
    settle, value = cp_bench.preset_settling(tmp_path, 'mid', 1.8)
    assert value == pytest.approx(final, rel=1e-6)
    assert settle == pytest.approx(100e-9 * np.log(final / 5e-3), abs=2e-9)


def test_preset_settling_rejects_a_run_too_short(tmp_path):
    preset_table(tmp_path, 'low', 0.54, tau=1e-6)
    with pytest.raises(ValueError):
        cp_bench.preset_settling(tmp_path, 'low', 1.8)


def test_preset_settling_needs_its_run(tmp_path):
    with pytest.raises((OSError, ValueError)):
        cp_bench.preset_settling(tmp_path, 'low', 1.8)


# trim pins of the benches

def bench_env():
    return type('Env', (), {'header': 'h.spice', 'netlist': 'n.spice', 'corner': 'tt', 'vdd': 1.8})()


@pytest.mark.parametrize('code, levels', [(8, ['0', '0', '0', '1.8', '0']), (31, ['1.8'] * 5), (1, ['1.8'] + ['0'] * 4)])
def test_pump_deck_sets_the_trim_code(code, levels):
    lines = cp_bench.current_deck(bench_env(), code).splitlines()
    assert [line for line in lines if line.startswith('vtrim')] == [
        f'vtrim{bit} trim{bit} 0 {level}' for bit, level in enumerate(levels)]
    assert 'xiref pd trim0 trim1 trim2 trim3 trim4 nbias iunit ifix vdd 0 iref' in lines


def test_pump_deck_defaults_to_the_reset_code():
    assert cp_bench.current_deck(bench_env()) == cp_bench.current_deck(bench_env(), 8)


def test_iref_trim_deck_runs_every_code_once():
    text = iref_bench.trim_deck(bench_env())
    assert [f'let trim_{code} = i(vunit)' in text for code in range(32)] == [True] * 32
    assert text.count('\nop\n') == 32
