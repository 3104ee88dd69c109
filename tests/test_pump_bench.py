import numpy as np
import pytest

from aurtx import spice
from benches import pfd, pump

VDD = 1.8
STEP = 1e-12
HEADER = '''* tt sample 3
.param MC_MM_SWITCH={switch}
.param MC_PR_SWITCH=0
.include /kit/models.spice
.option seed=3
.temp 27
'''


def logic(t, rises, widths):
    """A 0 to VDD waveform high from each rise for its width, with 10 ps edges."""
    v = np.zeros_like(t)
    for rise, width in zip(rises, widths):
        v = np.maximum(v, np.interp(t, [rise - 5e-12, rise + 5e-12, rise + width - 5e-12, rise + width + 5e-12],
                                    [0, VDD, VDD, 0], left=0, right=0))
    return v


def zero_error_run(up_width, dn_width, lag, current=40e-6, cycles=2):
    """ref and fb clocks fb lag after ref, UP and DN pulses from them, and the filter current they steer."""
    rises = pfd.edge_times(cycles + 1)
    t = np.arange(0, rises[-1] + 0.8 * pfd.PERIOD, STEP)
    half = [pfd.PERIOD / 2] * len(rises)
    up = logic(t, rises + 100e-12, [up_width] * len(rises))
    dn = logic(t, rises + lag + 100e-12, [dn_width] * len(rises))
    table = {
        'time': t,
        'v(ref)': logic(t, rises, half),
        'v(fb)': logic(t, rises + lag, half),
        'v(up)': up,
        'v(dn)': dn,
        'i(vcharge)': current * (up - dn) / VDD,
    }
    return table, rises[1:]


def test_offset_of_a_wider_up_pulse():
    table, measured = zero_error_run(260e-12, 230e-12, 5e-12)
    figures = pump.cycle_figures(table, VDD, measured, 40e-6)
    assert figures['charge_fc'] == pytest.approx(1.2, rel=0.02)
    assert figures['pin_error_ps'] == pytest.approx(5, abs=0.1)
    assert figures['offset_ps'] == pytest.approx(25, abs=0.7)
    assert figures['icp_ua'] == pytest.approx(40)
    assert (figures['up_width_ps'], figures['dn_width_ps']) == pytest.approx((260, 230), abs=0.5)
    assert (figures['reset_min_ps'], figures['reset_max_ps']) == pytest.approx((230, 260), abs=0.5)


def test_offset_of_a_wider_down_pulse():
    table, measured = zero_error_run(230e-12, 260e-12, -5e-12)
    figures = pump.cycle_figures(table, VDD, measured, 40e-6)
    assert figures['offset_ps'] == pytest.approx(-25, abs=0.7)
    assert figures['pin_error_ps'] == pytest.approx(-5, abs=0.1)
    assert (figures['reset_min_ps'], figures['reset_max_ps']) == pytest.approx((230, 260), abs=0.5)


def test_offset_divides_by_icp():
    table, measured = zero_error_run(260e-12, 230e-12, 0.0)
    assert pump.cycle_figures(table, VDD, measured, 20e-6)['offset_ps'] == pytest.approx(60, abs=1.5)


def test_cycle_figures_reject_a_missing_current():
    table, measured = zero_error_run(260e-12, 230e-12, 5e-12)
    del table['i(vcharge)']
    with pytest.raises(KeyError):
        pump.cycle_figures(table, VDD, measured, 40e-6)


def test_cycle_figures_reject_a_missing_fb_edge():
    table, measured = zero_error_run(260e-12, 230e-12, 5e-12)
    table['v(fb)'] = np.zeros_like(table['time'])
    with pytest.raises(ValueError):
        pump.cycle_figures(table, VDD, measured, 40e-6)


def test_cycle_figures_reject_a_garbled_current():
    table, measured = zero_error_run(260e-12, 230e-12, 5e-12)
    table['i(vcharge)'][len(table['time']) // 2] = np.nan
    with pytest.raises(ValueError):
        pump.cycle_figures(table, VDD, measured, 40e-6)


def environment(tmp_path, switch, seed):
    header = tmp_path / 'header.spice'
    header.write_text(HEADER.format(switch=switch))
    return spice.Environment(header=str(header), netlist='cells.spice', folder=str(tmp_path),
                             corner='tt', vdd=VDD, temp=27, seed=seed)


def test_nominal_header_switches_mismatch_off(tmp_path):
    env = environment(tmp_path, 1, 3)
    path = pump.nominal_header(env, tmp_path)
    assert path != env.header
    text = open(path).read()
    assert '.param MC_MM_SWITCH=0\n' in text
    assert text.replace('MC_MM_SWITCH=0', 'MC_MM_SWITCH=1') == open(env.header).read()


def test_nominal_header_keeps_a_nominal_run(tmp_path):
    env = environment(tmp_path, 0, None)
    assert pump.nominal_header(env, tmp_path) == env.header


@pytest.mark.parametrize('switch, seed', [(0, 3), (1, None)])
def test_nominal_header_rejects_a_switch_unlike_the_seed(tmp_path, switch, seed):
    with pytest.raises(ValueError):
        pump.nominal_header(environment(tmp_path, switch, seed), tmp_path)


def test_nominal_header_rejects_a_missing_or_repeated_switch(tmp_path):
    env = environment(tmp_path, 1, 3)
    text = open(env.header).read()
    open(env.header, 'w').write(text.replace('.param MC_MM_SWITCH=1\n', ''))
    with pytest.raises(ValueError):
        pump.nominal_header(env, tmp_path)
    open(env.header, 'w').write(text + '.param MC_MM_SWITCH=1\n')
    with pytest.raises(ValueError):
        pump.nominal_header(env, tmp_path)


def test_cycle_figures_reject_a_detector_that_starts_asserted():
    table, measured = zero_error_run(260e-12, 230e-12, 5e-12)
    table['v(dn)'][:1000] = VDD
    with pytest.raises(ValueError):
        pump.cycle_figures(table, VDD, measured, 40e-6)


def detector_text(cell, reset_start=False):
    env = spice.Environment(header='header.spice', netlist='blocks/divm.spice', folder='run', corner='tt',
                            vdd=1.71, temp=27.0)
    rises = pfd.edge_times(2)
    return pfd.detector_deck(env, env.header, 'detector and pump', rises, rises, 0.875, 2, 50e-9, 5e-12,
                             ['v(up)'], cell=cell, reset_start=reset_start)


def instances(text, name):
    return [line.split()[0] for line in text.splitlines() if line.split()[-1:] == [name]]


def test_detector_deck_holds_the_drawn_cell_without_output_wires():
    text = detector_text('pfdcp')
    assert instances(text, 'pfdcp') == ['xpfdcp']
    assert instances(text, 'pfd') == instances(text, 'cp') == []
    assert 'vdetector' not in text
    assert not any(line.split()[0] in ('cwire_up', 'cwire_upb', 'cwire_dn', 'cwire_dnb')
                   for line in text.splitlines() if line)
    assert 'cwire_vctrl vctrl 0 30f' in text.splitlines()


def test_detector_deck_keeps_the_schematics_apart_on_request():
    lines = detector_text('pfd').splitlines()
    assert instances('\n'.join(lines), 'pfd') == ['xpfd']
    assert instances('\n'.join(lines), 'cp') == ['xcp']
    assert instances('\n'.join(lines), 'pfdcp') == []
    assert 'xpfd ref fb up upb dn dnb vdd_pfd 0 pfd' in lines
    assert 'vdetector vdd_pfd 0 1.71' in lines
    assert 'cwire_dnb dnb 0 5f' in lines


@pytest.mark.parametrize('cell', ['pfdcp', 'pfd'])
def test_detector_deck_sets_the_reset_start_before_the_control_block(cell):
    lines = detector_text(cell, reset_start=True).splitlines()
    nodesets = [line for line in lines if line.startswith('.nodeset')]
    assert nodesets == ['.nodeset v(up)=0 v(upb)=1.71 v(dn)=0 v(dnb)=1.71']
    assert lines.index(nodesets[0]) < lines.index('.control')
    assert not any(line.startswith('.nodeset') for line in detector_text(cell).splitlines())


@pytest.mark.parametrize('cell', ['nocell', 'cp', ''])
def test_detector_deck_rejects_an_unknown_cell(cell):
    with pytest.raises(ValueError):
        detector_text(cell)
