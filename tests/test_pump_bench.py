import os
from pathlib import Path

import numpy as np
import pytest

from aurtx import deck, spice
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


@pytest.mark.parametrize('name', ['v(up)', 'v(dn)'])
def test_cycle_figures_reject_a_detector_that_starts_asserted(name):
    table, measured = zero_error_run(260e-12, 230e-12, 5e-12)
    table[name][:1000] = VDD
    with pytest.raises(ValueError, match='asserted'):
        pump.cycle_figures(table, VDD, measured, 40e-6)


def test_cycle_figures_reject_an_output_set_as_a_measured_cycle_begins():
    table, measured = zero_error_run(260e-12, 230e-12, 5e-12, cycles=3)
    begin = measured[1] - pfd.PERIOD / 4
    table['v(up)'] = np.where(np.abs(table['time'] - begin) < 1e-9, VDD, table['v(up)'])
    with pytest.raises(ValueError, match='asserted'):
        pump.cycle_figures(table, VDD, measured, 40e-6)


NODES = ['up', 'dn', 'xpfdcp.xpfd_ref_q', 'xpfdcp.xpfd_fb_qb']


def lead_in(up_clears_at):
    """A lead-in whose UP powered up set and clears at up_clears_at, with DN pulsing once."""
    t = np.linspace(0, 14e-9, 1401)
    up = np.where(t < up_clears_at, VDD, 0.0)
    dn = logic(t, [2.4e-9], [300e-12])
    return {'time': t, 'v(up)': up, 'v(dn)': dn, 'v(xpfdcp.xpfd_ref_q)': up * 0.1,
            'v(xpfdcp.xpfd_fb_qb)': np.linspace(VDD, 1.79, len(t))}


def test_cleared_state_is_the_end_of_the_lead_in():
    state = pump.cleared_state(lead_in(2.7e-9), VDD, NODES)
    assert list(state) == NODES
    assert state == pytest.approx({'up': 0.0, 'dn': 0.0, 'xpfdcp.xpfd_ref_q': 0.0, 'xpfdcp.xpfd_fb_qb': 1.79})


@pytest.mark.parametrize('name', ['v(up)', 'v(dn)'])
def test_cleared_state_rejects_an_output_still_set(name):
    table = lead_in(2.7e-9)
    table[name][-5:] = VDD
    with pytest.raises(ValueError, match='asserted'):
        pump.cleared_state(table, VDD, NODES)


def test_cleared_state_rejects_a_missing_or_garbled_node():
    table = lead_in(2.7e-9)
    with pytest.raises(KeyError):
        pump.cleared_state(table, VDD, NODES + ['xpfdcp.xpfd_rst'])
    for level in (np.nan, 5.0):
        table['v(xpfdcp.xpfd_ref_q)'][-1] = level
        with pytest.raises(ValueError):
            pump.cleared_state(table, VDD, NODES)


def test_detector_nodes_of_the_extracted_cell():
    nodes = pump.detector_nodes((CASES / 'pump_cells.spice').read_text())
    assert nodes == ['up', 'upb', 'dn', 'dnb', 'xpfdcp.xpfd_fb_b', 'xpfdcp.xpfd_ref_a', 'xpfdcp.xpfd_ref_q']


def test_detector_nodes_of_the_schematic_cell():
    nodes = pump.detector_nodes((CASES / 'pump_cells_schematic.spice').read_text())
    assert nodes == ['up', 'upb', 'dn', 'dnb', 'xpfdcp.xpfd.a']


def test_detector_nodes_reject_a_netlist_without_the_cells():
    text = (CASES / 'pump_cells.spice').read_text()
    with pytest.raises(ValueError, match='no pfdcp'):
        pump.detector_nodes(text.replace('.subckt pfdcp ', '.subckt nocell '))
    schematic = (CASES / 'pump_cells_schematic.spice').read_text()
    with pytest.raises(ValueError, match='no pfd cell'):
        pump.detector_nodes(schematic.replace('.subckt pfd ', '.subckt nocell '))
    detector = ('X0 ', 'X1 ', 'X6 ', '+ ')
    without = '\n'.join(line for line in text.splitlines() if not line.startswith(detector))
    with pytest.raises(ValueError, match='no inner detector net'):
        pump.detector_nodes(without)


def detector_text(cell, **options):
    env = spice.Environment(header='header.spice', netlist='blocks/divm.spice', folder='run', corner='tt',
                            vdd=1.71, temp=27.0)
    rises = pfd.edge_times(2)
    return pfd.detector_deck(env, env.header, 'detector and pump', rises, rises, 0.875, 2, 50e-9, 5e-12,
                             ['v(up)'], cell=cell, **options)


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
    text = detector_text('pfd')
    assert instances(text, 'pfd') == ['xpfd']
    assert instances(text, 'cp') == ['xcp']
    assert instances(text, 'pfdcp') == []
    lines = text.splitlines()
    assert 'xpfd ref fb up upb dn dnb vdd_pfd 0 pfd' in lines
    assert 'vdetector vdd_pfd 0 1.71' in lines
    assert 'cwire_dnb dnb 0 5f' in lines


def source(text, name):
    return next(line for line in text.splitlines() if line.startswith(f'v{name} '))


@pytest.mark.parametrize('cell', ['pfdcp', 'pfd'])
def test_detector_deck_holds_the_pump_on_request(cell):
    assert source(detector_text(cell, hold=True), 'hold') == 'vhold hold_src 0 dc 1.71'
    assert source(detector_text(cell), 'hold') == 'vhold hold_src 0 dc 0'
    assert source(detector_text(cell, hold=True), 'preset') == 'vpreset preset_src 0 dc 0'


@pytest.mark.parametrize('cell', ['pfdcp', 'pfd'])
def test_detector_deck_starts_from_the_given_levels(cell):
    lines = detector_text(cell, start={'up': 0.0, 'xpfdcp.xpfd_ref_q': 1.7999}, data='lead_in.txt').splitlines()
    levels = [line for line in lines if line.startswith('.ic')]
    assert levels == ['.ic v(vctrl)=0.875 v(xlpf.c1top)=0.875', '.ic v(up)=0', '.ic v(xpfdcp.xpfd_ref_q)=1.7999']
    assert lines.index(levels[-1]) < lines.index('.control')
    assert 'wrdata lead_in.txt v(up)' in lines
    assert not any(line.startswith('.nodeset') for line in lines)
    assert [line for line in detector_text(cell).splitlines() if line.startswith('.ic')] == levels[:1]


def test_detector_deck_takes_the_options_it_is_given():
    def options_of(text):
        return [line for line in text.splitlines() if line.startswith('.option')]

    assert options_of(detector_text('pfdcp')) == ['.option method=trap reltol=1e-4 klu']
    assert options_of(detector_text('pfdcp', options=pump.LEAD_IN_OPTIONS)) == [f'.option {pump.LEAD_IN_OPTIONS}']


def test_sweep_deck_carries_its_options():
    env = spice.Environment(header='header.spice', netlist='blocks/cp.spice', folder='run', corner='tt',
                            vdd=1.8, temp=27.0)
    lines = pump.sweep_deck(env, env.header).splitlines()
    assert [line for line in lines if line.startswith('.option')] == [f'.option {pump.SWEEP_OPTIONS}']
    assert sum(line.startswith('dc vctrl 0.6 1.15 0.05') for line in lines) == 4


@pytest.mark.parametrize('cell', ['nocell', 'cp', ''])
def test_detector_deck_rejects_an_unknown_cell(cell):
    with pytest.raises(ValueError):
        detector_text(cell)


CASES = Path(__file__).parent / 'cases'
DETECTOR_DEVICES = ('X0', 'X1', 'X6')
PUMP_DEVICES = ('X2', 'X3', 'X4', 'X5')
HELD_OUTSIDE = ('xmn1', 'xrs', 'xcn')


def held(text):
    """Names of the device lines that carry the nominal mult."""
    lines = text.splitlines()
    return {line.split()[0] for line in lines if pump.NOMINAL in line.split('$')[0]}


@pytest.mark.parametrize('group, kept, other', [('detector', DETECTOR_DEVICES, PUMP_DEVICES),
                                                ('pump', PUMP_DEVICES, DETECTOR_DEVICES)])
def test_mismatch_alone_keeps_one_block(group, kept, other):
    original = (CASES / 'pump_cells.spice').read_text()
    text, count = pump.mismatch_alone(original, group)
    assert count == len(kept)
    assert held(text) == set(other) | set(HELD_OUTSIDE)
    assert len(text.splitlines()) == len(original.splitlines())
    for line in original.splitlines():
        if line.split()[:1] and line.split()[0] in kept + ('C0', 'C1', 'xota', '+'):
            assert line in text.splitlines()


def test_mismatch_alone_puts_the_mult_ahead_of_a_comment():
    text, _ = pump.mismatch_alone((CASES / 'pump_cells.spice').read_text(), 'pump')
    line = next(line for line in text.splitlines() if line.startswith('xmn1 '))
    assert line.endswith(f'ps=8.58 {pump.NOMINAL} $ mirror input')


def test_mismatch_alone_holds_every_bench_device():
    deck = '\n'.join([
        'pfd and pump at zero phase error',
        'xfixload ifix ifix ifix_source 0 sky130_fd_pr__nfet_01v8 w=8 l=2',
        f'xob1n_copy fb_stage fb_q3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {pump.NOMINAL}',
        'xfb1 fb_a 0 0 vdrv vdrv fb_b sky130_fd_sc_hd__inv_1',
        'xpfdcp ref fb up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd 0 pfdcp',
    ])
    text, count = pump.mismatch_alone(deck)
    assert count == 0
    assert held(text) == {'xfixload', 'xob1n_copy'}
    assert text.count(pump.NOMINAL) == 2
    assert 'xfb1 fb_a 0 0 vdrv vdrv fb_b sky130_fd_sc_hd__inv_1' in text.splitlines()


@pytest.mark.parametrize('line', [
    'xfixload ifix ifix ifix_source 0 sky130_fd_pr__nfet_01v8 w=8 l=2 mult=2',
    'xfixload ifix ifix ifix_source 0 sky130_fd_pr__nfet_01v8 w=8 l=2 mult=1e12 mult=1e12',
])
def test_mismatch_alone_rejects_a_device_with_its_own_mult(line):
    with pytest.raises(ValueError):
        pump.mismatch_alone(line)


@pytest.mark.parametrize('nets', [['vdd', 'vss', 'up', 'vss'], ['xpfd_ref_q', 'xcp_psum', 'vss', 'vss'],
                                  ['xpfd_rst', 'iunit', 'vss', 'vss']])
def test_device_group_rejects_a_device_of_neither_or_both_blocks(nets):
    with pytest.raises(ValueError):
        pump.device_group(nets)


def test_device_group_by_net():
    assert pump.device_group(['up', 'xpfd_ref_q', 'vss', 'vss']) == 'detector'
    assert pump.device_group(['xcp_psum', 'upb', 'xcp_uphold', 'vdd']) == 'pump'
    assert pump.device_group(['net_41_71_0_95', 'IUNIT', 'vss', 'vss']) == 'pump'
    assert pump.device_group(['xpfd_fb_b', 'fb', 'vss', 'vss']) == 'detector'


def test_mismatch_alone_rejects_the_schematic_cell():
    with pytest.raises(ValueError, match='not the extracted cell'):
        pump.mismatch_alone((CASES / 'pump_cells_schematic.spice').read_text(), 'pump')


def test_mismatch_alone_rejects_a_netlist_without_the_cell_or_the_group():
    text = (CASES / 'pump_cells.spice').read_text()
    without_cell = text.replace('.subckt pfdcp ', '.subckt nocell ')
    with pytest.raises(ValueError, match='no pfdcp'):
        pump.mismatch_alone(without_cell, 'pump')
    without_pump = '\n'.join(line for line in text.splitlines() if line.split()[:1] not in [[name] for name in PUMP_DEVICES])
    with pytest.raises(ValueError, match='no pump device'):
        pump.mismatch_alone(without_pump, 'pump')
    with pytest.raises(ValueError):
        pump.mismatch_alone(text, 'buffer')


def test_the_signoff_run_keeps_every_device_mismatched():
    assert pump.arguments([]).mismatch is None
    assert pump.arguments(['--mismatch', 'detector']).mismatch == 'detector'
    with pytest.raises(SystemExit):
        pump.arguments(['--mismatch', 'buffer'])


def test_main_rejects_the_option_on_a_nominal_run(tmp_path, monkeypatch):
    env = environment(tmp_path, 0, None)
    for name, value in [('SIGNOFF_HEADER', env.header), ('SIGNOFF_NETLIST', str(CASES / 'pump_cells.spice')),
                        ('SIGNOFF_DIR', str(tmp_path / 'run')), ('SIGNOFF_CORNER', 'tt'), ('SIGNOFF_VDD', '1.8'),
                        ('SIGNOFF_TEMP', '27')]:
        monkeypatch.setenv(name, value)
    monkeypatch.delenv('SIGNOFF_SEED', raising=False)
    with pytest.raises(ValueError, match='mismatch sample'):
        pump.main(['--mismatch', 'pump'])


KIT = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'sky130A/libs.tech/combined'
KIT_FILES = ['continuous/parameters_fet_tt.spice', 'continuous/parameters_res_nom.spice',
             'continuous/parameters_cap_nom.spice', 'continuous/models_global.spice', 'continuous/models_fet.spice',
             'continuous/models_resistors.spice', 'continuous/models_capacitors.spice', 'corners/tt.spice']
CELL = '''.subckt pfdcp ref fb up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss
X0 up ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 dn iunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pfdcp
'''


def thresholds(folder, switch, cell):
    """Thresholds of the cell's two devices in an operating point of sample 7 at tt."""
    folder.mkdir()
    (folder / '.spiceinit').write_text('set num_threads=1\nset ngbehavior=hsa\n')
    lines = ['threshold of each device', f'.param MC_MM_SWITCH={switch}', '.param MC_PR_SWITCH=0',
             '.param corner_factor=1', '.param process_mc_factor=1', '.param mismatch_factor=1', *(f'.include {KIT / name}' for name in KIT_FILES), '.option seed=7',
             cell, 'xcell gate 0 up 0 dn 0 0 0 0 0 gate 0 0 0 pfdcp', 'vgate gate 0 0.6', 'vup up 0 0.1',
             'vdn dn 0 0.1', *deck.control('op', *(f'let {name} = @m.xcell.{name}.msky130_fd_pr__nfet_01v8[vth]'
                                                   for name in ('x0', 'x1')), 'print x0 x1')]
    log = spice.run('\n'.join(lines), folder, 'threshold')
    results = spice.measures(log, required=['x0', 'x1'])
    return results['x0'], results['x1']


def test_a_held_device_is_nominal_and_the_kept_one_keeps_its_draw(tmp_path):
    nominal = thresholds(tmp_path / 'nominal', 0, CELL)
    full = thresholds(tmp_path / 'full', 1, CELL)
    detector = thresholds(tmp_path / 'detector', 1, pump.mismatch_alone(CELL, 'detector')[0])
    pump_alone = thresholds(tmp_path / 'pump', 1, pump.mismatch_alone(CELL, 'pump')[0])
    assert abs(full[0] - nominal[0]) > 1e-3 and abs(full[1] - nominal[1]) > 1e-3
    assert detector == pytest.approx((full[0], nominal[1]), abs=1e-6)
    assert pump_alone == pytest.approx((nominal[0], full[1]), abs=1e-6)
