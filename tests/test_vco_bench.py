import re

from aurtx import spice
from benches import vco

ENV = spice.Environment(header='header.spice', netlist='cells.spice', folder='.', corner='tt', vdd=1.8, temp=27)


def band_levels(text):
    return [float(re.search(rf'^vband{bit} band{bit}_src 0 dc (\S+)$', text, flags=re.M).group(1)) for bit in vco.BITS]


def test_the_band_part_keeps_the_bands_in_order_and_the_ifix_part_starts_with_the_settling_run():
    bands = vco.runs(ENV, 'bands')
    ifix = vco.runs(ENV, 'ifix')
    assert [name for name, _ in bands] == [*(f'band{band}' for band in range(16)), 'fastest']
    assert [name for name, _ in ifix] == ['settling', 'settled']
    assert all('\n.option method=trap klu\n' in text for _, text in bands + ifix)


def test_the_part_must_be_named():
    import pytest
    with pytest.raises(SystemExit):
        vco.arguments([])
    with pytest.raises(SystemExit):
        vco.arguments(['--part', 'ring'])
    assert vco.arguments(['--part', 'ifix']).part == 'ifix'


def test_each_band_run_drives_its_own_band_and_writes_its_own_table():
    decks = dict(vco.runs(ENV, 'bands'))

    # band 5 sets bits 0 and 2, and each input inverter turns its source's 0 V into a one
    assert band_levels(decks['band5']) == [0.0, 1.8, 0.0, 1.8]
    assert band_levels(decks['band10']) == [1.8, 0.0, 1.8, 0.0]
    assert band_levels(decks['band0']) == [1.8] * 4
    assert band_levels(decks['band15']) == [0.0] * 4
    for band in vco.BANDS:
        text = decks[f'band{band}']
        assert text.count('\ntran ') == 1
        assert re.search(r'^tran 2p 2\.29e-07 0 (\S+)$', text, flags=re.M).group(1) == f'{vco.step_limit(band):.15g}'
        assert f'\nwrdata band{band}.txt v(out) i(vvco) v(vctrl) ' in text
        assert 'alter' not in text and 'destroy' not in text


def test_the_fixed_current_runs_keep_their_band_and_step_limit():
    decks = dict(vco.runs(ENV, 'ifix')) | dict(vco.runs(ENV, 'bands'))
    for name in ('settling', 'settled'):
        assert band_levels(decks[name]) == [0.0] * 4
        assert f'{vco.IFIX_STEP:.15g}\n' in decks[name]
    assert '\ntran 2p 4.51e-06 4.48e-06 5e-11\n' in decks['settling']
    assert band_levels(decks['fastest']) == [1.8] * 4


def write_clock(path, frequency, stop, vdd=1.8):
    """A sine at the given frequency over the last 60 ns before stop, in wrdata's columns."""
    import numpy as np
    t = np.linspace(stop - 60e-9, stop, 24001)
    v = vdd / 2 * (1 + np.sin(2 * np.pi * frequency * t))
    path.write_text('time v(out)\n' + ''.join(f'{a:.12e} {b:.6e}\n' for a, b in zip(t, v)))


def test_ifix_error_is_the_power_up_frequency_over_the_settled_one_less_one(tmp_path):
    import pytest
    settled_stop = vco.START + 2 * vco.IFIX_WINDOW
    early_stop = vco.PD_FALL + vco.IFIX_TIME
    write_clock(tmp_path / 'settled.txt', 500e6, settled_stop)
    write_clock(tmp_path / 'settling.txt', 495e6, early_stop)
    assert vco.ifix_figures(tmp_path, 0.9)['error_pct'] == pytest.approx(-1.0, abs=0.01)
    # the runs swapped give the other sign and size
    write_clock(tmp_path / 'settled.txt', 495e6, settled_stop)
    write_clock(tmp_path / 'settling.txt', 500e6, early_stop)
    assert vco.ifix_figures(tmp_path, 0.9)['error_pct'] == pytest.approx(1.0101, abs=0.01)


def test_ifix_error_fails_without_its_power_up_run_or_on_a_garbled_table(tmp_path):
    import pytest
    write_clock(tmp_path / 'settled.txt', 500e6, vco.START + 2 * vco.IFIX_WINDOW)
    with pytest.raises(ValueError):
        vco.ifix_figures(tmp_path, 0.9)
    (tmp_path / 'settling.txt').write_text('time v(out)\n1e-6 oops\n')
    with pytest.raises(ValueError):
        vco.ifix_figures(tmp_path, 0.9)
