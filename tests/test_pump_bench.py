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


def test_reset_start_sets_the_outputs_before_the_control_block():
    lines = pump.reset_start('title\nx1 a b c\n.control\nrun\n.endc\n.end\n', 1.71).splitlines()
    assert lines[2] == '.nodeset v(up)=0 v(upb)=1.71 v(dn)=0 v(dnb)=1.71'
    assert lines[3] == '.control'


@pytest.mark.parametrize('text', ['title\nx1 a b c\n.end\n', 'title\n.control\n.endc\n.control\n.endc\n.end\n'])
def test_reset_start_rejects_a_deck_without_one_control_block(text):
    with pytest.raises(ValueError):
        pump.reset_start(text, 1.8)
