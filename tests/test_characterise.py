import json
import math
from pathlib import Path

import numpy as np
import pytest

from aurtx import characterise as extract
from aurtx import spice
from benches import characterise as bench
from model.fit import Fit
from model.loop import local_gains

VDD = 1.8


def toggles(crossings, stop, start=0.0, vdd=VDD, edge=20e-12, step=1e-12):
    """A logic waveform sampled every step that starts at level start and crosses vdd/2 at each time given."""
    corners = [(0.0, start * vdd)]
    level = start
    for crossing in crossings:
        corners += [(crossing - edge / 2, level * vdd), (crossing + edge / 2, (1 - level) * vdd)]
        level = 1 - level
    corners.append((stop, level * vdd))
    times, volts = zip(*corners)
    t = np.arange(0.0, stop + step / 2, step)
    return t, np.interp(t, times, volts)


def pulses(rises, width, stop, **kwargs):
    return toggles(np.ravel(np.column_stack((rises, np.asarray(rises) + width))), stop, **kwargs)


# charge per cycle

def test_cycle_charges_of_a_steady_current():
    t = np.linspace(0, 100e-9, 1001)
    charges = extract.cycle_charges(t, np.full_like(t, 2e-6), [10e-9, 40e-9], 20e-9)
    assert charges == pytest.approx([40e-15, 40e-15], rel=1e-9)


def test_cycle_charges_of_opposite_pulses():
    t = np.arange(0, 60e-9, 1e-12)
    current = np.where((t % 20e-9 > 5e-9) & (t % 20e-9 < 5.3e-9), 40e-6, 0.0)
    current -= np.where((t % 20e-9 > 5e-9) & (t % 20e-9 < 5.2e-9), 30e-6, 0.0)
    charges = extract.cycle_charges(t, current, [1e-9, 21e-9], 20e-9)
    assert charges == pytest.approx([40e-6 * 0.3e-9 - 30e-6 * 0.2e-9] * 2, rel=1e-2)


def test_cycle_charges_ignore_step_to_step_ringing():
    t = np.arange(0, 1001) * 0.1e-9
    current = 2e-6 + 1e-6 * (-1.0) ** np.arange(len(t))
    charges = extract.cycle_charges(t, current, [10.04e-9, 50.02e-9], 20e-9)
    assert charges == pytest.approx([40e-15, 40e-15], abs=1e-21)


@pytest.mark.parametrize('starts, period', [([90e-9], 20e-9), ([-1e-9], 20e-9), ([10e-9], 0.0), ([math.nan], 20e-9)])
def test_cycle_charges_rejects_bad_windows(starts, period):
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        extract.cycle_charges(t, np.ones_like(t), starts, period)


def test_cycle_charges_rejects_nan_samples():
    t = np.linspace(0, 100e-9, 101)
    current = np.ones_like(t)
    current[50] = math.nan
    with pytest.raises(ValueError):
        extract.cycle_charges(t, current, [10e-9], 20e-9)


# edge chains

def test_trigger_edges():
    assert extract.trigger_edges([0.0, 1.0, 2.0, 3.0], [1.4, 2.9]) == pytest.approx([1.0, 2.0])


def test_trigger_edges_rejects_an_early_output():
    with pytest.raises(ValueError):
        extract.trigger_edges([1.0, 2.0], [0.5, 1.5])


def test_chain_delays_longer_than_a_clock_period():
    period = 1.25e-9
    ring = period * np.arange(64)
    half = ring[::2] + 0.8e-9
    fb = half[3::8] + 0.9e-9
    assert extract.chain_delays([ring, half, fb]) == pytest.approx(np.full(len(fb), 1.7e-9))


def test_chain_delays_needs_two_stages():
    with pytest.raises(ValueError):
        extract.chain_delays([[1.0, 2.0]])


def test_chain_delays_rejects_garbled_edges():
    with pytest.raises(ValueError):
        extract.chain_delays([[0.0, 1.0, 2.0], [2.5, 1.5]])


# ring frequency

def test_settled_frequency_skips_the_start():
    t = np.arange(0, 12e-9, 1e-12)
    phase = np.where(t < 2e-9, t / 2e-9, 1 + (t - 2e-9) * 1e9)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    assert extract.settled_frequency(t, v, VDD / 2) == pytest.approx(1e9, rel=1e-4)


def test_settled_frequency_drops_only_the_first_period():
    rises = [0.5e-9, 2.5e-9, 3.5e-9, 4.5e-9, 5.5e-9]
    t, v = pulses(rises, 0.4e-9, 6.2e-9)
    assert extract.settled_frequency(t, v, VDD / 2, skipped=1) == pytest.approx(1e9, rel=1e-6)
    assert extract.settled_frequency(t, v, VDD / 2, skipped=0) == pytest.approx(4 / 5e-9, rel=1e-6)


def test_settled_frequency_needs_edges():
    t = np.arange(0, 4e-9, 1e-12)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * 1e9 * t))
    with pytest.raises(ValueError):
        extract.settled_frequency(t, v, VDD / 2)


# charge at zero error

@pytest.mark.parametrize('error, expected', [(1e-12, 10e-18 - 40e-18), (-1e-12, 10e-18 + 30e-18), (0.0, 10e-18)])
def test_charge_at_zero_takes_the_side_that_is_wider(error, expected):
    assert extract.charge_at_zero(10e-18, error, 40e-6, 30e-6) == pytest.approx(expected)


@pytest.mark.parametrize('arguments', [(math.nan, 0.0, 4e-5, 4e-5), (0.0, 1e-12, -4e-5, 4e-5), (0.0, 1e-12, 4e-5, 0.0)])
def test_charge_at_zero_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        extract.charge_at_zero(*arguments)


# filter values

FREQUENCY = np.logspace(3, 9, 61)


def test_fit_filter_recovers_values():
    r1, c1, c2, worst = extract.fit_filter(FREQUENCY, extract.filter_admittance(FREQUENCY, 12.4e3, 40e-12, 1.67e-12))
    assert (r1, c1, c2) == pytest.approx((12.4e3, 40e-12, 1.67e-12), rel=1e-4)
    assert worst < 1e-6


def test_fit_filter_tells_the_capacitors_apart():
    r1, c1, c2, _ = extract.fit_filter(FREQUENCY, extract.filter_admittance(FREQUENCY, 6.2e3, 10e-12, 4e-12))
    assert (r1, c1, c2) == pytest.approx((6.2e3, 10e-12, 4e-12), rel=1e-4)


def test_fit_filter_reports_a_poor_match():
    admittance = extract.filter_admittance(FREQUENCY, 12.4e3, 40e-12, 1.67e-12)
    admittance[30] *= 1.2
    assert extract.fit_filter(FREQUENCY, admittance)[3] > 0.05


@pytest.mark.parametrize('frequency, admittance', [
    (FREQUENCY[:5], extract.filter_admittance(FREQUENCY[:5], 12.4e3, 40e-12, 1.67e-12)),
    (FREQUENCY, -extract.filter_admittance(FREQUENCY, 12.4e3, 40e-12, 1.67e-12)),
    (FREQUENCY[::-1], extract.filter_admittance(FREQUENCY[::-1], 12.4e3, 40e-12, 1.67e-12)),
    (FREQUENCY, np.full(len(FREQUENCY), complex(math.nan, 1.0))),
])
def test_fit_filter_rejects_bad_input(frequency, admittance):
    with pytest.raises(ValueError):
        extract.fit_filter(frequency, admittance)


# run plan

def test_run_plan():
    assert extract.run_plan(500e6, 1e9, 5, 50) == pytest.approx((10e-9, 20e-12))


@pytest.mark.parametrize('arguments', [(1e9, 500e6, 5, 50), (0.0, 1e9, 5, 50), (5e8, 1e9, 0, 50)])
def test_run_plan_rejects_bad_bounds(arguments):
    with pytest.raises(ValueError):
        extract.run_plan(*arguments)


# bench readers on written tables

def table_file(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(' ' + ' '.join(names) + '\n' + '\n'.join(' '.join(f'{value:.12e}' for value in row)
                                                            for row in rows) + '\n')


def detector_table(error=0.0, up_width=230e-12, dn_width=228e-12, delay=380e-12, up=40e-6, dn=39e-6):
    cycles = bench.DETECTOR_SKIPPED + bench.DETECTOR_MEASURED
    stop = bench.DETECTOR_FIRST + cycles * bench.PERIOD
    ref_rises = bench.DETECTOR_FIRST + bench.PERIOD * np.arange(cycles)
    fb_rises = ref_rises + error
    t, ref = pulses(ref_rises, bench.PERIOD / 2, stop)
    _, fb = pulses(fb_rises, bench.PERIOD / 2, stop)
    _, up_wave = pulses(ref_rises + delay, up_width, stop)
    _, dn_wave = pulses(fb_rises + delay, dn_width, stop)
    current = (up * up_wave - dn * dn_wave) / VDD
    return {'time': t, 'v(ref)': ref, 'v(fb)': fb, 'v(up)': up_wave, 'v(dn)': dn_wave, 'i(vprobe)': current}


def test_detector_figures():
    figures, error = bench.detector_figures(detector_table(), VDD, 40e-6, 39e-6)
    assert error == pytest.approx(0.0, abs=1e-15)
    assert figures['up_width_s'] == pytest.approx(230e-12, abs=0.1e-12)
    assert figures['dn_width_s'] == pytest.approx(228e-12, abs=0.1e-12)
    assert figures['delay_s'] == pytest.approx(380e-12, abs=0.1e-12)
    assert figures['zero_charge_c'] == pytest.approx(40e-6 * 230e-12 - 39e-6 * 228e-12, abs=0.2e-18)


def test_detector_figures_take_the_error_off():
    lag = 0.5e-12
    table = detector_table(error=lag, up_width=230e-12 + lag)
    figures, error = bench.detector_figures(table, VDD, 40e-6, 39e-6)
    assert error == pytest.approx(lag, abs=1e-15)
    assert figures['zero_charge_c'] == pytest.approx(40e-6 * 230e-12 - 39e-6 * 228e-12, abs=0.2e-18)


def test_detector_figures_reject_unaligned_inputs():
    with pytest.raises(ValueError):
        bench.detector_figures(detector_table(error=5e-12), VDD, 40e-6, 39e-6)


def test_detector_figures_reject_a_missing_pulse():
    table = detector_table()
    table['v(dn)'] = np.zeros_like(table['time'])
    with pytest.raises(ValueError):
        bench.detector_figures(table, VDD, 40e-6, 39e-6)


@pytest.mark.parametrize('lag', [150e-12, -150e-12])
def test_input_skew_keeps_its_sign(lag):
    rises = bench.DETECTOR_FIRST + bench.PERIOD * np.arange(bench.SKEW_CYCLES)
    stop = bench.DETECTOR_FIRST + bench.SKEW_CYCLES * bench.PERIOD
    t, ref = pulses(rises, bench.PERIOD / 2, stop)
    _, fb = pulses(rises + lag, bench.PERIOD / 2, stop)
    assert bench.input_skew({'time': t, 'v(ref)': ref, 'v(fb)': fb}, VDD) == pytest.approx(lag, abs=1e-14)


def divider_table(delays):
    columns = {}
    stop = max(bench.divider_release(selection) + 60 * bench.divider_period(selection)
               for selection in bench.SELECTIONS)
    for selection, (first, second) in zip(bench.SELECTIONS, delays):
        period = bench.divider_period(selection)
        ring = period * np.arange(1, int(stop / period) - 1)
        half = ring[::2] + first
        fb = half[4::bench.MODULUS[selection] // 2] + second
        t, columns[f'v(ring_{selection})'] = pulses(ring, period / 2, stop, step=2e-12)
        _, columns[f'v(half_{selection})'] = pulses(half, period, stop, step=2e-12)
        _, columns[f'v(fb_{selection})'] = pulses(fb[fb < stop - 5e-9], 5e-9, stop, step=2e-12)
        columns['time'] = t
    return columns


def test_divider_delays_per_selection():
    delays = bench.divider_delays(divider_table([(0.2e-9, 0.5e-9), (0.3e-9, 0.5e-9), (0.6e-9, 0.9e-9)]), VDD)
    assert delays == pytest.approx({0: 0.7e-9, 1: 0.8e-9, 2: 1.5e-9}, abs=1e-12)


def test_divider_delays_reject_a_stopped_divider():
    table = divider_table([(0.2e-9, 0.5e-9)] * 3)
    table['v(fb_1)'] = np.zeros_like(table['time'])
    with pytest.raises(ValueError):
        bench.divider_delays(table, VDD)


def write_pump(folder, up, down):
    sweep = np.linspace(*bench.PUMP_SWEEP[:2], round((bench.PUMP_SWEEP[1] - bench.PUMP_SWEEP[0])
                                                    / bench.PUMP_SWEEP[2]) + 1)
    for selection in bench.SELECTIONS:
        table_file(folder / f'pump_up_{selection}.txt', {'v-sweep': sweep, 'i(vctrl)': np.full_like(sweep, up)})
        table_file(folder / f'pump_dn_{selection}.txt', {'v-sweep': sweep, 'i(vctrl)': np.full_like(sweep, -down)})


def test_pump_currents_are_positive_magnitudes(tmp_path):
    write_pump(tmp_path, 40e-6, 39e-6)
    vctrl, currents = bench.pump_currents(tmp_path)
    assert vctrl[0] == pytest.approx(0.3) and vctrl[-1] == pytest.approx(1.5)
    assert currents['up'][2] == pytest.approx(np.full(len(vctrl), 40e-6))
    assert currents['dn'][0] == pytest.approx(np.full(len(vctrl), 39e-6))


def test_pump_currents_reject_a_missing_sweep(tmp_path):
    write_pump(tmp_path, 40e-6, 39e-6)
    (tmp_path / 'pump_dn_1.txt').unlink()
    with pytest.raises(ValueError):
        bench.pump_currents(tmp_path)


def write_filter(folder, preset_line='preset_v = 8.747476e-01\npreset_low_v = 5.397485e-01'):
    admittance = extract.filter_admittance(FREQUENCY, 12.4e3, 40e-12, 1.67e-12)
    table_file(folder / 'filter.txt', {'frequency': FREQUENCY, 'admittance_re': admittance.real,
                                       'admittance_im': admittance.imag})
    log = folder / 'filter.log'
    log.write_text(f'Circuit: loop filter\n{preset_line}\n')
    return log


def test_filter_values(tmp_path):
    values = bench.filter_values(tmp_path, write_filter(tmp_path))
    assert values['r1_ohm'] == pytest.approx(12.4e3, rel=1e-4)
    assert values['c1_f'] == pytest.approx(40e-12, rel=1e-4)
    assert values['c2_f'] == pytest.approx(1.67e-12, rel=1e-4)
    assert values['preset_v'] == pytest.approx(0.8747476)
    assert values['preset_low_v'] == pytest.approx(0.5397485)


def test_filter_values_need_the_preset_level(tmp_path):
    with pytest.raises(RuntimeError):
        bench.filter_values(tmp_path, write_filter(tmp_path, preset_line='Error: measure preset_v failed'))


@pytest.mark.parametrize('preset_line', ['preset_v = 8.747476e-01', 'preset_v = 8.747476e-01\npreset_low_v = garbled'])
def test_filter_values_need_the_second_preset_level(tmp_path, preset_line):
    with pytest.raises(RuntimeError):
        bench.filter_values(tmp_path, write_filter(tmp_path, preset_line=preset_line))


# fit file

def small_fit():
    levels = list(bench.RING_LEVELS)
    pump = [0.3, 0.875, 1.5]
    errors = [value * 1e-12 for value in (-1000, -500, -200, -100, -50, -20, 0, 20, 50, 100, 200, 500, 1000)]
    return {
        'corner': 'tt', 'vdd': 1.8, 'temp': 27.0, 'reference_hz': 50e6,
        'filter': {'r1_ohm': 12.4e3, 'c1_f': 40e-12, 'c2_f': 1.67e-12, 'preset_v': 0.875, 'preset_low_v': 0.54},
        'pump': {'vctrl_v': pump, 'trim_current_a': [5e-6 * (8 + code) / 16 for code in range(32)],
                 'up_a': {str(key): [value * 1e-6 for value in (30, 35, 40)] for key in range(3)},
                 'dn_a': {str(key): [value * 1e-6 for value in (29, 34, 39)] for key in range(3)}},
        'detector': {'up_width_s': 230e-12, 'dn_width_s': 228e-12, 'zero_charge_c': 5e-18, 'delay_s': 380e-12,
                     'transfer': {str(nsel): {'nsel': nsel, 'band': 4 + nsel, 'vctrl_v': vctrl, 'error_s': errors,
                                              'charge_c': [5e-18 + gain * icp * error for error in errors]}
                                  for nsel, vctrl, icp, gain in ((0, 0.3, 29.5e-6, 1.1), (1, 0.875, 34.5e-6, 1.2),
                                                                 (2, 1.5, 39.5e-6, 1.25))}},
        'ring': {'vctrl_v': levels, 'f_hz': [[(1000 - 20 * band) * 1e6 + index * 1e7 for index in range(len(levels))]
                                             for band in range(16)]},
        'divider': {'delay_s': {'0': 690e-12, '1': 691e-12, '2': 692e-12}},
        'sources': {'netlist': 'cells.spice', 'header': 'header.spice'},
    }


def test_write_fit_says_generated_on_its_first_line(tmp_path):
    path = tmp_path / 'fit.json'
    bench.write_fit(small_fit(), path, generated='by a test')
    first = path.read_text().splitlines()[0]
    assert first == '{"generated": "by a test",'
    assert json.loads(path.read_text()) == {'generated': 'by a test', **small_fit()}


def test_write_fit_rejects_nan(tmp_path):
    fit = small_fit()
    fit['detector']['delay_s'] = math.nan
    with pytest.raises(ValueError):
        bench.write_fit(fit, tmp_path / 'fit.json')


def test_figures_read_the_middle_level():
    figures = bench.figures(small_fit())
    assert figures['f_band0_vmid_mhz'] == pytest.approx(1040)
    assert figures['f_band15_vmid_mhz'] == pytest.approx(740)
    assert figures['iup_ua_nsel2'] == pytest.approx(35)
    assert figures['idn_ua_nsel0'] == pytest.approx(34)
    assert figures['zero_charge_ac'] == pytest.approx(5)
    assert figures['detector_gain_nsel0'] == pytest.approx(1.1)
    assert figures['detector_gain_nsel1'] == pytest.approx(1.2)
    assert figures['detector_gain_nsel2'] == pytest.approx(1.25)
    assert figures['transfer_vctrl_v_nsel2'] == pytest.approx(1.5)


def test_time_summary_sums_the_ring_runs():
    seconds = {'filter': 0.3, 'pump': 4.04, 'ring_probe': 4.0, 'ring0': 10.2, 'ring0_again': 3.1}
    assert bench.time_summary(seconds) == ('ngspice took 22 s of processor time: filter 0.3 s, pump 4.0 s, '
                                           'ring 17 s in 3 runs')


def test_characterise_keeps_no_times_when_a_lane_fails(monkeypatch):
    def blocks(env, folder, seconds):
        seconds.update({'divider': 3.0, 'pump': 2.0, 'filter': 1.0})
        raise ValueError('the filter fit is off by 9.0 % at its worst point')

    def detector(env, folder, seconds):
        seconds.update({'transfer': 6.0, 'skew': 4.0, 'detector': 5.0})
        return None, None

    def rings(env, folder, seconds):
        seconds.update({'ring_probe': 7.0, 'ring0': 8.0})
        return []

    monkeypatch.setattr(bench, 'block_runs', blocks)
    monkeypatch.setattr(bench, 'detector_runs', detector)
    monkeypatch.setattr(bench, 'ring_curves', rings)
    seconds = {}
    with pytest.raises(ValueError, match='filter fit'):
        bench.characterise(None, 'unused', seconds)
    assert seconds == {}


@pytest.mark.parametrize('failing', ['block_runs', 'detector_runs', 'ring_curves'])
def test_characterise_fails_with_any_lane(monkeypatch, failing):
    ended = []

    def lane(name):
        def run(env, folder, seconds):
            ended.append(name)
            if name == failing:
                raise ValueError(f'{name} gave no result')
            return (None, None, None, None) if name == 'block_runs' else (None, None)
        return run

    for name in ('block_runs', 'detector_runs', 'ring_curves'):
        monkeypatch.setattr(bench, name, lane(name))
    with pytest.raises(ValueError, match=f'{failing} gave no result'):
        bench.characterise(None, 'unused')
    assert sorted(ended) == ['block_runs', 'detector_runs', 'ring_curves']


def test_run_order_puts_the_ring_runs_last():
    timings = {'ring0': 8.0, 'divider': 3.0, 'transfer': 6.0, 'ring_probe': 7.0, 'filter': 1.0}
    assert [name for name, _ in sorted(timings.items(), key=bench.run_order)] == [
        'filter', 'transfer', 'divider', 'ring0', 'ring_probe']


def test_between_interpolates():
    assert bench.between([0.8, 0.85, 0.9], [1.0, 2.0, 4.0], 0.875) == pytest.approx(3.0)


@pytest.mark.parametrize('x, point', [([0.8, 0.85, 0.9], 0.95), ([0.9, 0.85, 0.8], 0.875), ([0.8], 0.8)])
def test_between_rejects_bad_samples(x, point):
    with pytest.raises(ValueError):
        bench.between(x, np.ones(len(x)), point)


def test_committed_fit_holds_every_part():
    path = Path(__file__).parent / 'cases/fit_tt.json'
    text = path.read_text()
    assert text.startswith('{"generated": ')
    fit = json.loads(text)
    assert fit['corner'] == 'tt'
    assert len(fit['ring']['f_hz']) == 16
    assert all(len(curve) == len(fit['ring']['vctrl_v']) for curve in fit['ring']['f_hz'])
    assert set(fit['pump']['up_a']) == set(fit['pump']['dn_a']) == {'0', '1', '2'}
    assert set(fit['divider']['delay_s']) == {'0', '1', '2'}


# deck wiring

# the divider's cell, from which the detector decks copy fb's output stage
DIVIDER_NETLIST = str(Path(__file__).resolve().parent.parent / 'blocks' / 'divm.spice')
ENVIRONMENT = spice.Environment(header='header.spice', netlist=DIVIDER_NETLIST, folder='run', corner='tt',
                                vdd=1.8, temp=27.0)


def instances_on(text, node):
    return sorted(line.split()[0] for line in text.splitlines()
                  if line[:1] in 'xmcr' and node in line.split()[1:-1])


def test_ring_deck_feeds_ifix_to_the_ring_alone():
    text = bench.ring_deck(ENVIRONMENT, 'ring3', 3, [(0.5, 10e-9, 10e-12)])
    assert instances_on(text, 'ifix') == ['cw_ifix', 'xiref', 'xvco']


def test_pump_deck_loads_ifix_with_a_ring_input():
    assert instances_on(bench.pump_deck(ENVIRONMENT), 'ifix') == ['cw_ifix', 'xfixload', 'xiref']


@pytest.mark.parametrize('text', [bench.skew_deck(ENVIRONMENT), bench.detector_deck(ENVIRONMENT, 3e-12)])
def test_detector_runs_hold_the_drawn_cell(text):
    lines = text.splitlines()
    assert 'xpfdcp ref fb up upb dn dnb nsel0 nsel1 hold pump iunit nbias vdd 0 pfdcp' in lines
    assert not [line for line in lines if line.split()[-1:] in (['pfd'], ['cp'])]
    assert instances_on(text, 'up') == instances_on(text, 'dnb') == ['xpfdcp']
    assert instances_on(text, 'ref') == ['cw_ref', 'rref', 'xpfdcp']


def fb_delay(text):
    source, = [line for line in text.splitlines() if line.startswith('vfb ')]
    return float(source.split('(')[1].split()[2])


def test_detector_run_delays_fb_by_the_lead():
    skew = bench.skew_deck(ENVIRONMENT)
    assert fb_delay(bench.detector_deck(ENVIRONMENT, 3e-12)) - fb_delay(skew) == pytest.approx(3e-12, abs=1e-16)
    assert fb_delay(bench.detector_deck(ENVIRONMENT, -7e-12)) - fb_delay(skew) == pytest.approx(-7e-12, abs=1e-16)


def test_ring_deck_sets_the_band_pins():
    text = bench.ring_deck(ENVIRONMENT, 'ring5', 5, [(0.5, 10e-9, 10e-12)])
    assert [line for line in text.splitlines() if line.startswith('alter vband')] == [
        'alter vband0 dc=0', 'alter vband1 dc=1.8', 'alter vband2 dc=0', 'alter vband3 dc=1.8']


# detector transfer

def transfer_run(gain=1.25, up=40e-6, dn=39e-6, width=300e-12, lead=0.0):
    """A transfer run whose leading pulse widens by gain times the error, from the bench's own edges."""
    ref_rises, fb_rises = bench.transfer_rises(bench.transfer_errors(), lead)
    errors = fb_rises - ref_rises
    stop = ref_rises[-1] + bench.PERIOD
    t, ref = pulses(ref_rises, bench.PERIOD / 2, stop)
    _, fb = pulses(fb_rises, bench.PERIOD / 2, stop)
    first = np.minimum(ref_rises, fb_rises)
    _, up_wave = pulses(first, width + gain * np.maximum(errors, 0), stop)
    _, dn_wave = pulses(first, width + gain * np.maximum(-errors, 0), stop)
    current = (up * up_wave - dn * dn_wave) / VDD
    return {'time': t, 'v(ref)': ref, 'v(fb)': fb, 'i(vprobe)': current}


def expected_charge(error, gain=1.25, up=40e-6, dn=39e-6, width=300e-12):
    return (up - dn) * width + gain * (up if error > 0 else dn) * error


@pytest.fixture(scope='module')
def transfer_table():
    return transfer_run()


def test_transfer_table_gives_each_error_its_charge(transfer_table):
    table = bench.transfer_table(transfer_table, VDD, 40e-6)
    errors = np.array(table['error_s'])
    expected = sorted(bench.transfer_errors())
    assert errors == pytest.approx(expected, abs=0.05e-12)
    assert table['charge_c'] == pytest.approx([expected_charge(error) for error in expected], abs=0.01e-15)
    assert (table['nsel'], table['vctrl_v']) == (2, bench.MIDDLE)


def test_transfer_table_keeps_the_sign_of_the_error():
    # fb leading by 50 ps widens dn and takes charge out of the filter
    table = bench.transfer_table(transfer_run(gain=2.0), VDD, 40e-6)
    errors = np.array(table['error_s'])
    charges = np.array(table['charge_c'])
    lead = charges[np.argmin(np.abs(errors + 50e-12))]
    lag = charges[np.argmin(np.abs(errors - 50e-12))]
    assert lead == pytest.approx(1e-18 * 300 - 2.0 * 39e-6 * 50e-12, abs=0.01e-15)
    assert lag == pytest.approx(1e-18 * 300 + 2.0 * 40e-6 * 50e-12, abs=0.01e-15)


def test_transfer_table_measures_the_pin_error_with_its_offset():
    table = bench.transfer_table(transfer_run(lead=3e-12), VDD, 40e-6)
    assert table['error_s'] == pytest.approx([error + 3e-12 for error in sorted(bench.transfer_errors())], abs=0.05e-12)


@pytest.mark.parametrize('start, stop', [(20.6, 21.4), (20.6, 22.4), (19.9, 20.3)])
def test_transfer_table_rejects_a_moved_or_missing_fb_edge(transfer_table, start, stop):
    table = dict(transfer_table)
    t = table['time']
    table['v(fb)'] = np.where((t > bench.DETECTOR_FIRST + start * bench.PERIOD)
                              & (t < bench.DETECTOR_FIRST + stop * bench.PERIOD), 0.0, table['v(fb)'])
    with pytest.raises(ValueError):
        bench.transfer_table(table, VDD, 40e-6)


def test_transfer_table_rejects_a_short_run(transfer_table):
    cycles = bench.TRANSFER_LEAD_IN + len(bench.transfer_errors()) * (bench.TRANSFER_SETTLING + bench.TRANSFER_MEASURED)
    keep = transfer_table['time'] < bench.DETECTOR_FIRST + (cycles - 1.5) * bench.PERIOD
    with pytest.raises(ValueError):
        bench.transfer_table({name: values[keep] for name, values in transfer_table.items()}, VDD, 40e-6)


def test_transfer_table_rejects_a_point_that_has_not_settled(transfer_table):
    table = dict(transfer_table)
    t = table['time']
    # the last measured cycle of the second point, -5 ps, gets 0.2 fC more
    cycle = bench.TRANSFER_LEAD_IN + 2 * (bench.TRANSFER_SETTLING + bench.TRANSFER_MEASURED) - 1
    start = bench.DETECTOR_FIRST + cycle * bench.PERIOD + 5e-9
    table['i(vprobe)'] = table['i(vprobe)'] + np.where((t > start) & (t < start + 1e-9), 0.2e-6, 0.0)
    with pytest.raises(ValueError):
        bench.transfer_table(table, VDD, 40e-6)


def test_transfer_deck_steps_fb_by_each_error():
    text = bench.transfer_deck(ENVIRONMENT, -4e-12)
    source, = [line for line in text.splitlines() if line.startswith('vfb ')]
    corners = [float(value) for value in source.split('(')[1].rstrip(')').split()]
    times, levels = corners[0::2], corners[1::2]
    rising = [(times[index] + times[index + 1]) / 2 for index in range(len(times) - 1)
              if levels[index] < levels[index + 1]]
    ref, _ = bench.transfer_rises(bench.transfer_errors(), 0.0)
    held = bench.TRANSFER_SETTLING + bench.TRANSFER_MEASURED
    expected = [0.0] * bench.TRANSFER_LEAD_IN + [error for error in bench.transfer_errors() for _ in range(held)]
    assert np.array(rising) - ref == pytest.approx(np.array(expected) - 4e-12, abs=1e-16)
    assert 'xpfdcp ref fb up upb dn dnb nsel0 nsel1 hold pump iunit nbias vdd 0 pfdcp' in text.splitlines()


def whole_transfer():
    return sorted(sum((bench.transfer_errors(part.errors_ps) for part in bench.TRANSFER_PARTS.values()), []))


def test_transfer_errors_lead_from_5_ps_to_1_ns_and_lag_at_5_50_and_1000_ps():
    errors = whole_transfer()
    assert [-value for value in errors if value < 0] == pytest.approx([value * 1e-12 for value in
                                                                        (1000, 200, 100, 50, 20, 10, 5)])
    assert [value for value in errors if value > 0] == pytest.approx([5e-12, 50e-12, 1000e-12])
    assert 0.0 not in errors


def test_transfer_errors_keep_the_run_order_in_seconds():
    assert bench.transfer_errors((5, -5, 50)) == pytest.approx([5e-12, -5e-12, 50e-12])
    assert bench.transfer_errors((-5, 5)) == pytest.approx([-5e-12, 5e-12])
    small = bench.transfer_errors()
    assert small[:2] == pytest.approx([5e-12, -5e-12])
    assert np.max(np.abs(np.diff(small))) <= 100e-12


@pytest.mark.parametrize('errors_ps', [(), (5, -5, 5), (50, 50)])
def test_transfer_errors_reject_an_empty_or_repeated_error(errors_ps):
    with pytest.raises(ValueError):
        bench.transfer_errors(errors_ps)


def test_whole_transfer_serves_the_model_at_every_n():
    # a gain of 1.2 on the leading side and 1.3 on the lagging side, so a swapped side shows
    errors = np.array(whole_transfer())
    icp = 40e-6
    charges = 0.7e-15 + icp * np.where(errors < 0, 1.2, 1.3) * errors
    table = {'nsel': 2, 'vctrl_v': 0.7, 'error_s': list(errors), 'charge_c': list(charges)}
    fit = small_fit()
    fit['detector']['transfer'] = {str(nsel): {**table, 'nsel': nsel} for nsel in bench.SELECTIONS}
    model = Fit.from_dict(fit)
    for nsel in bench.SELECTIONS:
        mean = sum(model.icp(nsel, 0.7)) / 2
        assert model.transfer(nsel).gain == pytest.approx(1.25 * icp / mean, rel=1e-9)
        assert local_gains(model, nsel, -30e-12) == pytest.approx((1.2 * icp / mean, 1.2 * icp / mean), rel=1e-9)
        assert local_gains(model, nsel, 20e-12) == pytest.approx((1.3 * icp / mean, 1.3 * icp / mean), rel=1e-9)


def test_held_points_take_the_measured_cycles():
    errors = [9.0, 9.0, 50.0, 1.0, 2.0, 3.0, 50.0, -3.0, -3.0, -3.0]
    charges = [7.0, 7.0, 99.0, 10.0, 11.0, 10.5, 99.0, 0.0, 0.5, -0.5]
    points = extract.held_points(errors, charges, 2, 1, 3, 0.5, 0.25, 2.0, 2.0)
    assert points[0] == pytest.approx([2.0, -3.0])
    assert points[1] == pytest.approx([10.5, 0.0])

    # the same spread of 1 in charge fails at a quarter of the current
    with pytest.raises(ValueError):
        extract.held_points(errors, charges, 2, 1, 3, 0.5, 0.25, 2.0, 0.5)


def test_held_points_allow_errors_apart_by_a_share_of_the_error():
    # 1 ns held with its cycles 4 ps apart passes at 1 %, and fails at 0.1 % and at 2 ps with no share
    errors, charges = [1000e-12, 1004e-12], [30e-15, 30e-15]
    points = extract.held_points(errors, charges, 0, 0, 2, 0.02e-15, 0.02, 1e-12, 30e-6, 0.01)
    assert points[0] == pytest.approx([1002e-12])
    for spread, share in ((1e-12, 0.001), (2e-12, 0.0)):
        with pytest.raises(ValueError, match='apart'):
            extract.held_points(errors, charges, 0, 0, 2, 0.02e-15, 0.02, spread, 30e-6, share)
    with pytest.raises(ValueError):
        extract.held_points(errors, charges, 0, 0, 2, 0.02e-15, 0.02, 1e-12, 30e-6, -0.01)


def test_held_points_allow_a_share_of_the_charge_at_zero_error():
    # at ss the zero-error cycles read 2.672 and 2.698 fC, 0.026 fC apart
    errors, charges = [0.0, 0.0], [2.672e-15, 2.698e-15]
    points = extract.held_points(errors, charges, 0, 0, 2, 0.02e-15, 0.02, 1e-12, 30e-6)
    assert points[1] == pytest.approx([2.685e-15])
    with pytest.raises(ValueError, match='not settled'):
        extract.held_points(errors, [2.672e-15, 2.800e-15], 0, 0, 2, 0.02e-15, 0.02, 1e-12, 30e-6)


@pytest.mark.parametrize('arguments', [
    ([1.0, 2.0, 3.0], [1.0, 2.0], 0, 1, 2, 0.1, 0.0, 5.0, 1.0),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0], 0, 1, 2, 10.0, 0.0, 5.0, 1.0),
    ([1.0, math.nan, 3.0], [1.0, 1.0, 1.0], 0, 1, 2, 0.1, 0.0, 5.0, 1.0),
    ([1.0, 2.0], [1.0, 1.0], 0, 0, 1, 0.1, 0.0, 5.0, 1.0),
    ([1.0, 1.0], [1.0, 1.3], 0, 0, 2, 0.1, 0.1, 5.0, 1.0),
    ([2.0, 2.0], [10.0, 13.5], 0, 0, 2, 0.5, 0.25, 5.0, 0.5),
    ([1.0, 2.0], [1.0, 1.0], 0, 0, 2, -0.1, 0.0, 5.0, 1.0),
    ([1.0, 2.5], [1.0, 1.0], 0, 0, 2, 0.1, 0.0, 1.0, 1.0),
    ([1.0, 1.0], [1.0, 1.0], 0, 0, 2, 0.1, 0.0, 1.0, math.inf),
])
def test_held_points_reject_bad_input(arguments):
    with pytest.raises(ValueError):
        extract.held_points(*arguments)


# lanes of the ring and the transfer

def test_ring_groups_hold_every_level_once():
    levels = sorted(index for indices in bench.RING_GROUPS.values() for index in indices)
    assert levels == list(range(len(bench.RING_LEVELS)))


def ring_frequency(band, level):
    return 1e9 * (1 + 0.12 * band) * (0.6 + level)


def test_ring_curves_plan_each_level_from_the_band_before(monkeypatch):
    plans = {}

    def band_runs(env, folder, name, band, levels, bounds, seconds):
        for level, bound in zip(levels, bounds):
            plans[band, level] = bound
        return [ring_frequency(band, level) for level in levels]

    monkeypatch.setattr(bench, 'ring_band', band_runs)
    curves = bench.ring_curves(None, 'unused', {})
    assert curves == [[ring_frequency(band, level) for level in bench.RING_LEVELS] for band in bench.BANDS]

    # the bounds are those of one band after another, level by level
    top = ring_frequency(0, bench.RING_LEVELS[-1])
    assert plans[0, bench.RING_LEVELS[-1]] == bench.RING_PROBE
    assert plans[0, 0.5] == pytest.approx((top * bench.BAND0_SPAN, top * bench.RING_MARGIN))
    for band in bench.BANDS[1:]:
        for level in bench.RING_LEVELS:
            before = ring_frequency(band - 1, level)
            assert plans[band, level] == pytest.approx((before / bench.BAND_STEP_BOUND, before * bench.RING_MARGIN))
    assert len(plans) == len(bench.BANDS) * len(bench.RING_LEVELS)


def test_ring_curves_fail_with_a_lane(monkeypatch):
    def band_runs(env, folder, name, band, levels, bounds, seconds):
        if band == 7 and 1.25 in levels:
            raise ValueError(f'band {band} gave no frequency at vctrl [1.25] V')
        return [ring_frequency(band, level) for level in levels]

    monkeypatch.setattr(bench, 'ring_band', band_runs)
    with pytest.raises(ValueError, match='band 7'):
        bench.ring_curves(None, 'unused', {})


def test_transfer_parts_run_every_error_of_the_whole_once():
    parts = [bench.transfer_errors(part.errors_ps) for part in bench.TRANSFER_PARTS.values()]
    assert len(set(sum(parts, []))) == len(sum(parts, [])) == len(whole_transfer())
    assert parts[0] == bench.transfer_errors()


def part(errors, charges, nsel=2, vctrl=bench.MIDDLE):
    return {'nsel': nsel, 'vctrl_v': vctrl, 'error_s': errors, 'charge_c': charges}


def test_merged_transfer_sorts_the_points_of_its_parts():
    large = part([-500e-12, 500e-12], [-9e-15, 10e-15])
    small = part([-20e-12, 0.0, 20e-12], [-0.3e-15, 0.4e-15, 1.1e-15])
    for parts in ([small, large], [large, small]):
        table = bench.merged_transfer(parts)
        assert table['error_s'] == [-500e-12, -20e-12, 0.0, 20e-12, 500e-12]
        assert table['charge_c'] == [-9e-15, -0.3e-15, 0.4e-15, 1.1e-15, 10e-15]
        assert (table['nsel'], table['vctrl_v']) == (2, bench.MIDDLE)


@pytest.mark.parametrize('parts', [[], [part([0.0], [1e-16]), part([2e-11], [1e-15], nsel=1)],
                                   [part([0.0], [1e-16]), part([2e-11], [1e-15], vctrl=1.0)]])
def test_merged_transfer_rejects_parts_that_do_not_match(parts):
    with pytest.raises(ValueError):
        bench.merged_transfer(parts)


def test_transfer_table_of_a_part_takes_its_own_errors():
    errors = bench.transfer_errors((100, -100, 1000, -1000))
    ref_rises, fb_rises = bench.transfer_rises(errors, 0.0)
    stop = ref_rises[-1] + bench.PERIOD
    t, ref = pulses(ref_rises, bench.PERIOD / 2, stop)
    _, fb = pulses(fb_rises, bench.PERIOD / 2, stop)
    run = {'time': t, 'v(ref)': ref, 'v(fb)': fb, 'i(vprobe)': np.zeros_like(t)}
    table = bench.transfer_table(run, VDD, 40e-6, errors)
    assert table['error_s'] == pytest.approx([-1000e-12, -100e-12, 100e-12, 1000e-12], abs=0.05e-12)
    with pytest.raises(ValueError):
        bench.transfer_table(run, VDD, 40e-6)



def part_run(errors, part, jitter=0.0):
    """Pin edges of a part's run, the fb edge of every second cycle moved by jitter."""
    ref_rises, fb_rises = bench.transfer_rises(errors, 0.0, part.settling)
    fb_rises = fb_rises + jitter * (np.arange(len(fb_rises)) % 2)
    stop = ref_rises[-1] + bench.PERIOD
    t, ref = pulses(ref_rises, bench.PERIOD / 2, stop)
    _, fb = pulses(fb_rises, bench.PERIOD / 2, stop)
    return {'time': t, 'v(ref)': ref, 'v(fb)': fb, 'i(vprobe)': np.zeros_like(t)}


def test_transfer_parts_keep_the_tight_tolerances_for_the_small_errors():
    small, large = bench.TRANSFER_PARTS['small'], bench.TRANSFER_PARTS['large']
    sizes = {label: [abs(value) for value in part.errors_ps] for label, part in bench.TRANSFER_PARTS.items()}
    assert min(sizes['large']) > max(sizes['small']) and max(sizes['small']) >= 50
    assert 'reltol=1e-4' in small.options and small.spread_share == 0
    for part in (small, large):
        assert 'klu' in part.options.split()
    text = bench.transfer_deck(ENVIRONMENT, 0.0, bench.transfer_errors(large.errors_ps), 'transfer_n16_large', 2, 0.9,
                               large)
    assert f'.option {large.options}' in text.splitlines()
    assert any(line.startswith('tran ') and line.endswith(f' 0 {large.tmax:.15g}') for line in text.splitlines())
    ref, fb = bench.transfer_rises(bench.transfer_errors(large.errors_ps), 0.0, large.settling)
    assert len(ref) == bench.TRANSFER_LEAD_IN + len(large.errors_ps) * (large.settling + bench.TRANSFER_MEASURED)


def test_transfer_part_takes_the_error_spread_of_its_own_size():
    large = bench.TRANSFER_PARTS['large']
    errors = bench.transfer_errors(large.errors_ps)
    allowed = large.spread_share * min(abs(value) for value in large.errors_ps) * 1e-12
    table = bench.transfer_table(part_run(errors, large, 0.6 * allowed), VDD, 40e-6, errors, part=large)
    assert table['error_s'] == pytest.approx(sorted(errors), abs=0.4 * allowed)
    with pytest.raises(ValueError, match='apart'):
        bench.transfer_table(part_run(errors, large, 1.5 * allowed), VDD, 40e-6, errors, part=large)
    small = bench.TRANSFER_PARTS['small']
    with pytest.raises(ValueError, match='apart'):
        bench.transfer_table(part_run(errors, small, 1.5 * bench.TRANSFER_ERROR_SPREAD), VDD, 40e-6, errors,
                             part=small)

# the transfer of each N at its lock point

def test_detector_decks_drive_fb_from_the_divider_stage():
    text = bench.transfer_deck(ENVIRONMENT, 0.0, [0.0], 'transfer_n12_small', 0, 0.612)
    lines = text.splitlines()
    assert instances_on(text, 'fb') == ['cw_fb', 'xob2n_copy', 'xob2p_copy', 'xpfdcp']
    assert instances_on(text, 'fb_q3') == ['xfb2', 'xob1n_copy', 'xob1p_copy']
    assert '.ic v(vctrl)=0.612 v(xlpf.c1top)=0.612' in lines
    assert 'vnsel0 nsel0_src 0 dc 0' in lines and 'vnsel1 nsel1_src 0 dc 0' in lines
    sixteen = bench.transfer_deck(ENVIRONMENT, 0.0, [0.0], 'transfer_n16_small', 2, 1.05).splitlines()
    assert 'vnsel0 nsel0_src 0 dc 0' in sixteen and 'vnsel1 nsel1_src 0 dc 1.8' in sixteen
    assert '.ic v(vctrl)=1.05 v(xlpf.c1top)=1.05' in sixteen


def test_detector_decks_fail_without_the_divider_stage(tmp_path):
    netlist = tmp_path / 'cells.spice'
    netlist.write_text('.subckt divm in nsel0 nsel1 rst fb vdd vss\n.ends\n')
    env = spice.Environment(header='header.spice', netlist=str(netlist), folder='run', corner='tt', vdd=1.8,
                            temp=27.0)
    with pytest.raises(ValueError, match='xob1n'):
        bench.transfer_deck(env, 0.0)


def ring_fit(top_band_hz):
    """small_fit's blocks without a transfer, band b running top_band_hz less 6 % a band, 40 % a volt about 0.875 V."""
    fit = small_fit()
    del fit['detector']['transfer']
    fit['ring']['f_hz'] = [[top_band_hz * 1.06 ** -band * (1 + 0.4 * (level - 0.875)) for level in bench.RING_LEVELS]
                           for band in bench.BANDS]
    return fit


def test_transfer_points_take_the_searched_band_at_its_lock_voltage():
    # band 0 runs 1000 MHz at the preset, so the search keeps band 8 at N = 12 (627 MHz), band 6 at
    # N = 14 (705 MHz) and band 3 at N = 16 (840 MHz), each locking below the preset
    points = bench.transfer_points(ring_fit(1000e6))
    assert [points[nsel]['band'] for nsel in bench.SELECTIONS] == [8, 6, 3]
    for nsel in bench.SELECTIONS:
        band = points[nsel]['band']
        expected = 0.875 + (bench.MODULUS[nsel] * 50e6 / (1000e6 * 1.06 ** -band) - 1) / 0.4
        assert points[nsel]['vctrl_v'] == pytest.approx(expected, abs=1e-4)
        assert points[nsel]['vctrl_v'] < 0.875
        assert points[nsel]['nsel'] == nsel


def test_transfer_points_of_the_selections_asked_for():
    full = bench.transfer_points(ring_fit(1000e6))
    alone = bench.transfer_points(ring_fit(1000e6), (2,))
    assert alone == {2: full[2]}
    assert bench.transfer_points(ring_fit(1000e6), (0, 2)) == {0: full[0], 2: full[2]}


def test_transfer_points_fail_where_no_band_reaches():
    with pytest.raises(ValueError, match='no band'):
        bench.transfer_points(ring_fit(500e6))


def test_transfer_runs_keep_each_n_with_its_own_runs(monkeypatch):
    # each run's charge is its N's number of units a second of error, so a swapped run shows
    units = {12: 6, 14: 7, 16: 8}
    decks = {}

    def run(text, folder, name, seconds):
        decks[name] = text
        errors = [error for label, part in bench.TRANSFER_PARTS.items() if name.endswith(label)
                  for error in bench.transfer_errors(part.errors_ps)]
        return {'errors': errors, 'units': units[int(name.split('_')[1][1:])]}

    def table(run_table, vdd, current, errors, point, part):
        assert run_table['errors'] == errors == bench.transfer_errors(part.errors_ps)
        return {**point, 'error_s': errors, 'charge_c': [run_table['units'] * error for error in errors]}

    monkeypatch.setattr(bench, 'run_table', run)
    monkeypatch.setattr(bench, 'transfer_table', table)
    points = {nsel: {'nsel': nsel, 'band': 3 + nsel, 'vctrl_v': 0.6 + 0.2 * nsel} for nsel in bench.SELECTIONS}
    currents = {'up': {nsel: np.full(3, 40e-6) for nsel in bench.SELECTIONS},
                'dn': {nsel: np.full(3, 40e-6) for nsel in bench.SELECTIONS}}
    transfers = bench.transfer_runs(ENVIRONMENT, 'unused', 2e-12, points, [0.3, 0.9, 1.5], currents, {})
    assert sorted(transfers) == ['0', '1', '2']
    assert len(decks) == 3 * len(bench.TRANSFER_PARTS)
    for nsel in bench.SELECTIONS:
        transfer = transfers[str(nsel)]
        assert (transfer['nsel'], transfer['band'], transfer['vctrl_v']) == (nsel, 3 + nsel, 0.6 + 0.2 * nsel)
        assert transfer['error_s'] == whole_transfer()
        assert transfer['charge_c'] == pytest.approx([units[bench.MODULUS[nsel]] * error
                                                      for error in transfer['error_s']])
        name = f'transfer_n{bench.MODULUS[nsel]}_small'
        assert f'.ic v(vctrl)={0.6 + 0.2 * nsel:.6g} v(xlpf.c1top)={0.6 + 0.2 * nsel:.6g}' in decks[name]


def test_merged_transfer_rejects_parts_of_different_bands():
    with pytest.raises(ValueError):
        bench.merged_transfer([{**part([0.0], [1e-16]), 'band': 3}, {**part([2e-11], [1e-15]), 'band': 4}])


def aligning_runs(monkeypatch, errors):
    """detector_runs on stand-ins whose inputs stand each given error apart, run after run; returns the leads asked for."""
    leads = []

    def run(text, folder, name, seconds):
        leads.append(fb_delay(text) - fb_delay(bench.skew_deck(ENVIRONMENT)))
        return detector_table(error=errors[len(leads) - 1])

    monkeypatch.setattr(bench.spice, 'run', lambda *arguments, **keywords: None)
    monkeypatch.setattr(bench.measure, 'read_table', lambda path: None)
    monkeypatch.setattr(bench, 'input_skew', lambda table, vdd: 150e-12)
    monkeypatch.setattr(bench, 'run_table', run)
    return leads


def test_detector_runs_move_fb_by_what_is_left(monkeypatch):
    leads = aligning_runs(monkeypatch, [-1.5e-12, 0.2e-12])
    table, skew = bench.detector_runs(ENVIRONMENT, Path('unused'), {})
    assert skew == pytest.approx(148.5e-12, abs=1e-16)
    assert leads == pytest.approx([-150e-12, -148.5e-12], abs=1e-16)
    assert bench.detector_edges(table, VDD)[2] == pytest.approx(0.2e-12, abs=1e-15)


def test_detector_runs_fail_when_the_inputs_stay_apart(monkeypatch):
    aligning_runs(monkeypatch, [3e-12, 3e-12, 3e-12])
    with pytest.raises(ValueError, match='still 3.00 ps apart'):
        bench.detector_runs(ENVIRONMENT, Path('unused'), {})
