import numpy as np
import pytest

from aurtx import spice
from benches import pfd, pfdcp

VDD = 1.8
ICP = 40e-6
RESET = 250e-12
STEP = 1e-12


def window(t, start, stop):
    return ((t >= start) & (t < stop)).astype(float)


def held_run(errors):
    """Pins, outputs and filter current of an ideal detector and pump over the bench's cycles for each error."""
    cycle_errors = [0.0] * pfdcp.LEAD_IN + [error for error in errors
                                              for _ in range(pfdcp.SETTLING + pfdcp.MEASURED)]
    rises = pfd.edge_times(len(cycle_errors))
    t = np.arange(0, rises[-1] + 0.8 * pfd.PERIOD, STEP)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    current = np.zeros_like(t)
    for rise, error in zip(rises, cycle_errors):
        late = rise + error
        reset = max(rise, late) + RESET
        ref += window(t, rise, rise + pfd.PERIOD / 2)
        fb += window(t, late, late + pfd.PERIOD / 2)
        current += ICP * (window(t, rise, reset) - window(t, late, reset))
    table = {
        'time': t,
        'v(ref)': VDD * ref,
        'v(fb)': VDD * fb,
        'v(up)': np.zeros_like(t),
        'v(dn)': np.zeros_like(t),
        'i(vcharge)': current,
        'v(xlpf.c1top)': np.full_like(t, pfdcp.VCTRL),
    }
    return table, rises


def test_errors_cover_both_signs_densely_near_zero():
    errors = np.concatenate([pfdcp.error_order(sizes) for _, sizes in pfdcp.PARTS])
    assert np.count_nonzero(errors == 0) == 1
    assert np.count_nonzero(errors > 0) >= 10
    assert np.count_nonzero(errors < 0) >= 10
    assert sorted(errors[errors > 0]) == sorted(-errors[errors < 0])
    assert len(np.unique(errors)) == len(errors)
    assert np.count_nonzero((errors > 0) & (errors < 100e-12)) >= 5
    assert errors.min() == pytest.approx(-1e-9) and errors.max() == pytest.approx(1e-9)


def test_error_order_takes_each_size_with_both_signs():
    assert pfdcp.error_order((0, 20, 500)) == pytest.approx([0.0, 20e-12, -20e-12, 500e-12, -500e-12])
    assert pfdcp.error_order((70,)) == pytest.approx([70e-12, -70e-12])


def test_one_run_per_part_with_tight_tolerances():
    names = [name for name, _ in pfdcp.PARTS]
    assert len(set(names)) == len(names)
    assert 'reltol=1e-4' in pfdcp.OPTIONS.split() and 'trtol=1' in pfdcp.OPTIONS.split()
    assert pfdcp.MAX_STEP <= 100e-12


def test_points_of_an_ideal_pump():
    errors = [0.0, 100e-12, -30e-12]
    table, rises = held_run(errors)
    pins, charges, c1 = pfdcp.transfer_points(table, VDD, rises, len(errors))
    assert pins == pytest.approx(errors, abs=STEP)
    # fb late means UP, which charges the filter
    assert charges[:, -1] == pytest.approx([0.0, 4e-15, -1.2e-15], abs=ICP * STEP)
    assert charges.shape == (3, pfdcp.MEASURED)
    assert c1 == pytest.approx(pfdcp.VCTRL)


def test_points_need_every_cycle():
    errors = [0.0, 100e-12, -30e-12]
    table, rises = held_run(errors)
    with pytest.raises(ValueError, match='too few'):
        pfdcp.transfer_points(table, VDD, rises, len(errors) + 1)


def test_run_starting_with_dn_asserted():
    table, _ = held_run([0.0])
    pfdcp.check_reset_start(table, VDD)
    table['v(dn)'][0] = VDD
    with pytest.raises(ValueError, match='asserted'):
        pfdcp.check_reset_start(table, VDD)


def environment(tmp_path, netlist_text, included_text):
    netlist = tmp_path / 'cells.spice'
    netlist.write_text(netlist_text)
    included = tmp_path / 'divm.spice'
    included.write_text(included_text)
    header = tmp_path / 'header.spice'
    header.write_text(f'* ss\n.temp -40\n.include "{included}"\n')
    return spice.Environment(header=str(header), netlist=str(netlist), folder=str(tmp_path),
                             corner='ss', vdd=1.71, temp=-40)


def test_divider_from_the_netlist(tmp_path):
    env = environment(tmp_path, '.subckt divm in fb\n.ends\n', '* nothing\n')
    assert pfdcp.with_divider(env).netlist == env.netlist


def test_divider_from_an_include_of_the_header(tmp_path):
    env = environment(tmp_path, '.subckt pfdcp ref fb\n.ends\n', '.subckt divm in fb\n.ends divm\n')
    assert pfdcp.with_divider(env).netlist == str(tmp_path / 'divm.spice')
    assert pfdcp.with_divider(env).header == env.header


def test_no_divider_anywhere(tmp_path):
    env = environment(tmp_path, '.subckt pfdcp ref fb\n.ends\n', '.subckt divm2 in fb\n.ends\n')
    with pytest.raises(ValueError, match='divm'):
        pfdcp.with_divider(env)


def test_deck_reaches_the_cell_through_its_pins(tmp_path):
    env = environment(tmp_path, '.subckt divm in fb\n.ends\n', '* nothing\n')
    divider = 'xob1n fbb q3 vss vss n w=1 l=0.15\nxob1p fbb q3 vdd vdd p w=1 l=0.15\n' \
              'xob2n fb fbb vss vss n w=1 l=0.15\nxob2p fb fbb vdd vdd p w=1 l=0.15\n'
    (tmp_path / 'cells.spice').write_text(f'.subckt divm in fb\n{divider}.ends\n')
    text = pfdcp.cell_deck(env, 'a deck', pfd.drivers(env, [2e-9], [2e-9]), ['vpoint vctrl 0 0.875'], ['op'])
    assert 'xpfdcp ref fb up upb dn dnb nsel0 nsel1 hold pump iunit nbias vdd 0 pfdcp' in text
    assert 'xpfdcp.' not in text
    assert '.nodeset v(up)=0 v(upb)=1.71 v(dn)=0 v(dnb)=1.71' in text
