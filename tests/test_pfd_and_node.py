import numpy as np
import pytest

from benches import pfd
from tests.test_pump_bench import VDD, logic


def write(tmp_path, body):
    path = tmp_path / 'cells.spice'
    path.write_text(body)
    return path


def test_extracted_cell_names_the_flat_node(tmp_path):
    path = write(tmp_path, '.subckt pfdcp ref fb vdd vss\nX1 xpfd_both xpfd_fb_qa xpfd_ref_qa vss nfet\n.ends pfdcp\n')
    assert pfd.and_node(path) == 'xpfdcp.xpfd_both'


def test_schematic_cell_names_the_instance_node(tmp_path):
    path = write(tmp_path, '.subckt pfdcp ref fb vdd vss\nxpfd ref fb up upb dn dnb vdd vss pfd\n.ends pfdcp\n')
    assert pfd.and_node(path) == 'xpfdcp.xpfd.both'


def test_a_both_node_outside_the_cell_is_not_taken(tmp_path):
    path = write(tmp_path, '.subckt other a\nX1 xpfd_both a a a nfet\n.ends\n'
                           '.subckt pfdcp ref fb vdd vss\nxpfd ref fb up upb dn dnb vdd vss pfd\n.ends pfdcp\n')
    assert pfd.and_node(path) == 'xpfdcp.xpfd.both'


@pytest.mark.parametrize('body', ['', '.subckt pfdcp ref fb vdd vss\nR1 ref fb 1k\n.ends pfdcp\n'])
def test_a_cell_without_the_node_fails(tmp_path, body):
    with pytest.raises(ValueError):
        pfd.and_node(write(tmp_path, body))


def detector_run(up_delay, dn_delay, widths):
    """Pins, outputs and the AND node of a run with one settling cycle and then each case, widths by case."""
    errors = [0.0] * pfd.SETTLING + [error for _, error in pfd.CASES for _ in range(pfd.MEASURED)]
    rises = pfd.edge_times(len(errors))
    fb = rises + np.array(errors)
    up_widths = [widths['zero'][0]] * pfd.SETTLING + [widths[name][0] for name, _ in pfd.CASES for _ in range(pfd.MEASURED)]
    dn_widths = [widths['zero'][1]] * pfd.SETTLING + [widths[name][1] for name, _ in pfd.CASES for _ in range(pfd.MEASURED)]
    t = np.arange(0, rises[-1] + pfd.PERIOD / 2, 1e-12)
    up = logic(t, rises + up_delay, up_widths)
    dn = logic(t, fb + dn_delay, dn_widths)
    table = {
        'time': t,
        'v(ref)': logic(t, rises, [pfd.PERIOD / 2] * len(rises)),
        'v(fb)': logic(t, fb, [pfd.PERIOD / 2] * len(rises)),
        'v(up)': up, 'v(upb)': VDD - up, 'v(dn)': dn, 'v(dnb)': VDD - dn,
        'v(both)': np.minimum(up, dn) * 0.6,
    }
    return table, rises


WIDTHS = {'zero': (280e-12, 260e-12), 'lag': (300e-12, 250e-12), 'lead': (270e-12, 290e-12)}


def test_transient_figures_of_known_pulses():
    table, rises = detector_run(30e-12, 40e-12, WIDTHS)
    figures = pfd.transient_figures(table, VDD, rises, 'both')
    assert figures['reset_min_ps'] == pytest.approx(260, abs=0.1)
    assert figures['reset_max_ps'] == pytest.approx(280, abs=0.1)
    assert figures['up_width_ps'] == pytest.approx(280, abs=0.1)
    assert figures['delay_match_ps'] == pytest.approx(-10, abs=0.1)
    assert figures['pin_error_ps'] == pytest.approx(0, abs=0.1)
    assert figures['width_diff_20ps_ps'] == pytest.approx(50, abs=0.1)
    assert figures['width_diff_m20ps_ps'] == pytest.approx(-20, abs=0.1)
    assert figures['and_peak_v'] == pytest.approx(0.6 * VDD, abs=1e-3)


def test_transient_figures_in_the_other_order():
    swapped = {name: (dn, up) for name, (up, dn) in WIDTHS.items()}
    table, rises = detector_run(40e-12, 30e-12, swapped)
    figures = pfd.transient_figures(table, VDD, rises, 'both')
    assert figures['reset_min_ps'] == pytest.approx(260, abs=0.1)
    assert figures['reset_max_ps'] == pytest.approx(280, abs=0.1)
    assert figures['dn_width_ps'] == pytest.approx(280, abs=0.1)
    assert figures['delay_match_ps'] == pytest.approx(10, abs=0.1)
    assert figures['width_diff_20ps_ps'] == pytest.approx(-50, abs=0.1)


def test_transient_figures_reject_a_missing_pulse():
    table, rises = detector_run(30e-12, 40e-12, WIDTHS)
    table['v(up)'][table['time'] > rises[-1] - 1e-9] = 0
    with pytest.raises(ValueError):
        pfd.transient_figures(table, VDD, rises, 'both')


def test_transient_figures_reject_a_missing_node():
    table, rises = detector_run(30e-12, 40e-12, WIDTHS)
    del table['v(both)']
    with pytest.raises(KeyError):
        pfd.transient_figures(table, VDD, rises, 'both')
