import math

import pytest

from aurtx import deck


def test_head_and_control():
    assert deck.head('pump bench', '/run/header.spice', '/run/netlist.spice') == [
        'pump bench',
        '.include /run/header.spice',
        '.include /run/netlist.spice',
        '.option method=trap',
    ]
    assert deck.head('pump bench', options='method=trap reltol=1e-4')[-1] == '.option method=trap reltol=1e-4'
    assert deck.control('op', 'wrdata op.txt v(a)') == [
        '.control', 'set num_threads=1', 'set wr_vecnames', 'set wr_singlescale',
        'op', 'wrdata op.txt v(a)', '.endc', '.end',
    ]


@pytest.mark.parametrize('title', ['', '  ', 'two\nlines'])
def test_head_rejects_title(title):
    with pytest.raises(ValueError):
        deck.head(title)


def test_junction():
    assert deck.junction(2) == 'ad=0.58 as=0.58 pd=4.58 ps=4.58'
    assert deck.junction(0.42) == 'ad=0.1218 as=0.1218 pd=1.42 ps=1.42'


def test_transistor():
    assert deck.transistor('xload', 'a', 'a', 0, 0, 'nfet_01v8', 4, 1) == (
        'xload a a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58')
    assert deck.transistor('xp', 'vdd', 'g', 'vdd', 'vdd', 'pfet_01v8', 4, 0.15).startswith(
        'xp vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16')


@pytest.mark.parametrize('width, length', [(0, 1), (-2, 1), (math.nan, 1), (2, 0), (2, math.nan)])
def test_transistor_rejects_size(width, length):
    with pytest.raises(ValueError):
        deck.transistor('xload', 'a', 'a', 0, 0, 'nfet_01v8', width, length)


def test_driver_chain():
    assert deck.driver('hold') == (
        'rhold hold_src hold_a 1k\n'
        'xhold1 hold_a 0 0 vdrv vdrv hold_b sky130_fd_sc_hd__inv_1\n'
        'xhold2 hold_b 0 0 vdrv vdrv hold sky130_fd_sc_hd__inv_1\n'
    )
    assert deck.driver('ref_lag', 'ref_src').startswith('rref_lag ref_src ref_lag_a 1k\n')


def test_driver_single_cell_and_output():
    assert deck.driver('rst', supply='vbench', cells=(deck.INVERTER,)) == (
        'rrst rst_src rst_a 1k\n'
        'xrst rst_a 0 0 vbench vbench rst sky130_fd_sc_hd__inv_1\n'
    )
    cells = ('sky130_fd_sc_hd__inv_1', 'sky130_fd_sc_hd__inv_2')
    assert deck.driver('clk', supply='vbench', cells=cells, resistance='100', output='ring') == (
        'rclk clk_src clk_a 100\n'
        'xclk1 clk_a 0 0 vbench vbench clk_b sky130_fd_sc_hd__inv_1\n'
        'xclk2 clk_b 0 0 vbench vbench ring sky130_fd_sc_hd__inv_2\n'
    )


def test_driver_rejects_no_cells():
    with pytest.raises(ValueError):
        deck.driver('hold', cells=())


def test_logic_input():
    text = deck.logic_input('pd', 'dc 1.8', supply='vbench', stages=1)
    assert text == 'vpd pd_src 0 dc 1.8\nrpd pd_src pd_a 1k\nxpd pd_a 0 0 vbench vbench pd sky130_fd_sc_hd__inv_1\n'
    assert deck.logic_input('pd', 0).count('sky130_fd_sc_hd__inv_1') == 2


def test_step_wave():
    assert deck.wave(deck.step(100e-9, 0, 1.8)) == 'pwl(0 0 1e-07 0 1.002e-07 1.8)'
    assert deck.wave(deck.step(20e-9, 0.8, 0.95)) == 'pwl(0 0.8 2e-08 0.8 2.02e-08 0.95)'
    assert deck.wave(deck.step(100e-9, 1.71, 0)) == 'pwl(0 1.71 1e-07 1.71 1.002e-07 0)'
    assert deck.wave([(0.0, 1.8)]) == 'dc 1.8'


@pytest.mark.parametrize('points', [
    [],
    [(1e-9, 0)],
    [(0, 0), (2e-9, 0), (1e-9, 1.8)],
    [(0, 0), (1e-9, 0), (1e-9, 1.8)],
    [(0, 0), (1e-9, math.nan)],
    [(0, 0), (math.inf, 1.8)],
])
def test_wave_rejects_garbled(points):
    with pytest.raises(ValueError):
        deck.wave(points)


@pytest.mark.parametrize('time, edge', [(0, 200e-12), (-1e-9, 200e-12), (1e-9, 0), (math.nan, 200e-12)])
def test_step_rejects_timing(time, edge):
    with pytest.raises(ValueError):
        deck.step(time, 0, 1.8, edge)


def test_steps_centre_each_edge():
    points = deck.steps(1, [5e-9, 8e-9])
    assert [level for _, level in points] == [1, 1, 0, 0, 1]
    assert [time for time, _ in points] == pytest.approx([0, 4.9e-9, 5.1e-9, 7.9e-9, 8.1e-9], abs=1e-18)
    assert deck.steps(0, []) == [(0.0, 0)]


def test_steps_rejects_level():
    with pytest.raises(ValueError):
        deck.steps(1.8, [5e-9])


def test_header_at(tmp_path):
    header = tmp_path / 'header.spice'
    header.write_text('* tt\n.lib models.lib tt\n.temp 27\n.param vdd=1.8\n')
    path = deck.header_at(header, -40, tmp_path / 'cold.spice')
    assert (tmp_path / 'cold.spice').read_text() == '* tt\n.lib models.lib tt\n.temp -40\n.param vdd=1.8\n'
    assert path == str(tmp_path / 'cold.spice')


@pytest.mark.parametrize('text', ['.lib models.lib tt\n', '.temp 27\n.temp 125\n'])
def test_header_at_rejects_temperature_lines(tmp_path, text):
    header = tmp_path / 'header.spice'
    header.write_text(text)
    with pytest.raises(ValueError):
        deck.header_at(header, -40, tmp_path / 'cold.spice')


def test_header_at_rejects_missing(tmp_path):
    with pytest.raises(OSError):
        deck.header_at(tmp_path / 'absent.spice', -40, tmp_path / 'cold.spice')


def test_inverted_input():
    assert deck.inverted_input('band0', [(0.0, 1)], 1.8) == (
        'vband0 band0_src 0 dc 0\n'
        'rband0 band0_src band0_a 1k\n'
        'xband0 band0_a 0 0 vbench vbench band0 sky130_fd_sc_hd__inv_1\n'
    )
    text = deck.inverted_input('rst', deck.steps(1, [2e-9]), 1.71, supply='vdrv')
    assert text.splitlines()[0] == 'vrst rst_src 0 pwl(0 0 1.9e-09 0 2.1e-09 1.71)'
    assert text.splitlines()[2] == 'xrst rst_a 0 0 vdrv vdrv rst sky130_fd_sc_hd__inv_1'


@pytest.mark.parametrize('points', [[], [(1e-9, 1)], [(0, 1), (2e-9, 1), (1e-9, 0)], [(0, math.nan)]])
def test_inverted_input_rejects_garbled(points):
    with pytest.raises(ValueError):
        deck.inverted_input('pd', points, 1.8)


def test_staircase():
    points = deck.staircase([0.4, 0.5, 0.7], 8e-9, 14e-9)
    assert [level for _, level in points] == [0.4, 0.4, 0.5, 0.5, 0.7]
    assert [time for time, _ in points] == pytest.approx([0, 21.9e-9, 22.1e-9, 35.9e-9, 36.1e-9], abs=1e-18)
    assert [level for _, level in deck.staircase([1.3, 0.45], 0, 10e-9)] == [1.3, 1.3, 0.45]
    assert deck.staircase([0.875], 8e-9, 14e-9) == [(0.0, 0.875)]


@pytest.mark.parametrize('levels, start, hold', [
    ([], 8e-9, 14e-9),
    ([0.4, 0.5], -1e-9, 14e-9),
    ([0.4, 0.5], 8e-9, 100e-12),
    ([0.4, 0.5], 8e-9, math.nan),
])
def test_staircase_rejects_timing(levels, start, hold):
    with pytest.raises(ValueError):
        deck.staircase(levels, start, hold)


def test_staircase_windows():
    windows = deck.staircase_windows(3, 8e-9, 14e-9, 5e-9)
    assert [start for start, _ in windows] == pytest.approx([13e-9, 27e-9, 41e-9], abs=1e-18)
    assert [stop for _, stop in windows] == pytest.approx([22e-9, 36e-9, 50e-9], abs=1e-18)


@pytest.mark.parametrize('count, settle', [(0, 5e-9), (3, 0), (3, 14e-9), (3, math.nan)])
def test_staircase_windows_rejects_settling(count, settle):
    with pytest.raises(ValueError):
        deck.staircase_windows(count, 8e-9, 14e-9, settle)


def test_ring_fix_input_copies_the_ring_input_sizes():
    import re
    from pathlib import Path
    vco = Path(__file__).resolve().parents[1].joinpath('blocks', 'vco.spice').read_text()
    diode = re.search(r'^xdiode ifix ifix \w+ vss \S+ (w=\S+ l=\S+)', vco, flags=re.M)
    resistor = re.search(r'^xrdiode \w+ vss vss \S+ (w=\S+ l=\S+)', vco, flags=re.M)
    load, load_resistor = deck.ring_fix_input('fix').splitlines()
    assert load.startswith('xfixload fix fix fix_source 0 sky130_fd_pr__nfet_01v8 ' + diode.group(1))
    assert load_resistor == 'xrfixload fix_source 0 0 sky130_fd_pr__res_high_po ' + resistor.group(1)


def smooth_level(expression, time):
    return eval(expression.removeprefix('v = ').replace('tanh', 'math.tanh'), {'math': math, 'time': time})


def test_smooth_staircase_holds_each_level_and_steps_at_its_time():
    expression = deck.smooth_staircase([0.4, 0.5, 0.7], 8e-9, 14e-9)
    assert 'pwl' not in expression
    assert smooth_level(expression, 0.0) == pytest.approx(0.4, abs=1e-9)
    assert smooth_level(expression, 21.5e-9) == pytest.approx(0.4, abs=1e-9)
    assert smooth_level(expression, 22e-9) == pytest.approx(0.45, abs=1e-9)
    assert smooth_level(expression, 30e-9) == pytest.approx(0.5, abs=1e-9)
    assert smooth_level(expression, 36e-9) == pytest.approx(0.6, abs=1e-9)
    assert smooth_level(expression, 36.1e-9) > 0.69
    assert smooth_level(expression, 50e-9) == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize('levels, start, hold', [([], 8e-9, 14e-9), ([0.4, 0.5], 8e-9, 0.1e-9)])
def test_smooth_staircase_rejects_timing(levels, start, hold):
    with pytest.raises(ValueError):
        deck.smooth_staircase(levels, start, hold)
