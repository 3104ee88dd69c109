from pathlib import Path

import pytest

from benches import pfd

CASES = Path(__file__).parent / 'cases'


def write(tmp_path, body):
    path = tmp_path / 'cells.spice'
    path.write_text(body)
    return path


def cell(*capacitors):
    return ('.subckt pfdcp ref fb up upb dn dnb vdd vss\n'
            'X0 xpfd_rstb xpfd_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n'
            + ''.join(f'{line}\n' for line in capacitors) + '.ends pfdcp\n')


@pytest.mark.parametrize('text, value', [
    ('1e-15', 1e-15), ('21f', 21e-15), ('0.021p', 21e-15), ('3.0E-14', 30e-15), ('2meg', 2e6), ('2M', 2e-3),
    ('.5u', 0.5e-6),
])
def test_spice_value(text, value):
    assert pfd.spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize('text', ['21fF', 'abc', '', '1e-15x', 'nan'])
def test_spice_value_rejects(text):
    with pytest.raises(ValueError):
        pfd.spice_value(text)


def test_largest_detector_net_of_the_cell():
    # rst carries both of its capacitors as the second net, and the pump's larger net and a
    # capacitor in another cell are left out
    net, capacitance = pfd.detector_wiring(CASES / 'pfd_extracted_cell.spice')
    assert net == 'xpfd_rst'
    assert capacitance == pytest.approx(42e-15)


@pytest.mark.parametrize('first, second', [
    (('xpfd_rstb', '31f'), ('up', '24f')),
    (('up', '24f'), ('xpfd_rstb', '31f')),
])
def test_larger_net_in_either_order(tmp_path, first, second):
    path = write(tmp_path, cell(f'C1 {first[0]} vss {first[1]}', f'C2 {second[0]} vss {second[1]}'))
    net, capacitance = pfd.detector_wiring(path)
    assert net == 'xpfd_rstb'
    assert capacitance == pytest.approx(31e-15)


def test_coupling_counts_on_both_nets(tmp_path):
    path = write(tmp_path, cell('C1 dn vss 10f', 'C2 up dn 8f', 'C3 up vdd 12f'))
    assert pfd.detector_wiring(path) == ('up', pytest.approx(20e-15))


@pytest.mark.parametrize('name', ['pfd_garbled_capacitor.spice', 'pfd_pump_wiring_only.spice',
                                  'pfd_schematic_cell.spice'])
def test_a_cell_without_readable_detector_wiring_fails(name):
    with pytest.raises(ValueError):
        pfd.detector_wiring(CASES / name)


@pytest.mark.parametrize('body', ['', '.subckt other a\nC1 xpfd_rst a 1f\n.ends\n', cell('C1 up vss'),
                                  cell('C1 up vss 5f m=2'), cell('C1 up vss -5f')])
def test_a_garbled_netlist_fails(tmp_path, body):
    with pytest.raises(ValueError):
        pfd.detector_wiring(write(tmp_path, body))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        pfd.detector_wiring(tmp_path / 'cells.spice')
