import re

from aurtx import spice
from benches import vco

ENV = spice.Environment(header='header.spice', netlist='cells.spice', folder='.', corner='tt', vdd=1.8, temp=27)


def band_levels(text):
    return [float(re.search(rf'^vband{bit} band{bit}_src 0 dc (\S+)$', text, flags=re.M).group(1)) for bit in vco.BITS]


def test_runs_start_with_the_settling_run_and_keep_the_bands_in_order():
    runs = vco.runs(ENV)
    assert [name for name, _ in runs] == ['settling', *(f'band{band}' for band in range(16)), 'fastest', 'settled']
    assert all('\n.option method=trap klu\n' in text for _, text in runs)


def test_each_band_run_drives_its_own_band_and_writes_its_own_table():
    decks = dict(vco.runs(ENV))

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
    decks = dict(vco.runs(ENV))
    for name in ('settling', 'settled'):
        assert band_levels(decks[name]) == [0.0] * 4
        assert f'{vco.IFIX_STEP:.15g}\n' in decks[name]
    assert '\ntran 2p 4.51e-06 4.48e-06 5e-11\n' in decks['settling']
    assert band_levels(decks['fastest']) == [1.8] * 4
