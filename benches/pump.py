import re
from pathlib import Path

import numpy as np

from aurtx import bench, deck, measure, pump_measure, spice
from benches import cp, pfd

# nominal mismatch sweep over the lock range, as start, stop and step
SWEEP = (0.6, 1.15, 0.05)
WINDOW = (0.6, 1.15)
SELECTIONS = (0, 2)
INPUTS = ('up', 'upb', 'dn', 'dnb', 'nsel0', 'nsel1', 'hold', 'preset', 'pd')

SETTLING = 1
MEASURED = 1
MAX_STEP = 20e-12


def nominal_header(env, folder):
    """The corner's header with the kit's mismatch switched off, after checking that a seed switched it on."""
    text = Path(env.header).read_text()
    switches = re.findall(r'(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$', text)
    if len(switches) != 1:
        raise ValueError(f'{env.header} sets MC_MM_SWITCH {len(switches)} times, not once')
    wanted = '0' if env.seed is None else '1'
    if switches[0] != wanted:
        raise ValueError(f'{env.header} sets MC_MM_SWITCH={switches[0]} with seed {env.seed}')
    if env.seed is None:
        return env.header
    path = Path(folder) / 'header_nominal.spice'
    path.write_text(re.sub(r'(?im)^(\.param\s+mc_mm_switch\s*=\s*)1\s*$', r'\g<1>0', text))
    return str(path)


def sweep_deck(env, header):
    lines = [
        *deck.head('pump up and down currents over the lock range', header, env.netlist, deck.STANDARD_CELLS),
        '',
        f'vsupply vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        f'vctrl vctrl 0 {SWEEP[0]}',
        '',
        *(deck.logic_input(name, 0).rstrip() for name in INPUTS),
        '',
        '* blocks as placed on the chip',
        'xbias pd nbias pbias vdd 0 bias',
        'xiref pd nbias iunit ifix vdd 0 iref',
        '',
        '* the pump schematic alone, its switch inputs set from the bench for the dc sweep',
        'xcp up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd 0 cp',
        deck.ring_fix_input('ifix'),
        '',
    ]
    commands = []
    for selection in SELECTIONS:
        for state in ('up', 'dn'):
            for name, value in cp.levels(state, selection, env.vdd).items():
                commands.append(f'alter v{name} dc = {value:g}')
            commands.append('dc vctrl {:g} {:g} {:g}'.format(*SWEEP))
            commands.append(f'wrdata {state}_{selection}.txt i(vctrl)')
    return '\n'.join(lines + deck.control(*commands)) + '\n'


def worst_point(env, header, folder):
    """Selection, vctrl, mismatch and mean current of the worst nominal up/down mismatch in the lock range."""
    spice.run(sweep_deck(env, header), folder, 'sweep')
    sweeps = {}
    for selection in SELECTIONS:
        vctrl, up = measure.read_sweep(Path(folder) / f'up_{selection}.txt', 'i(vctrl)', *SWEEP)
        _, down = measure.read_sweep(Path(folder) / f'dn_{selection}.txt', 'i(vctrl)', *SWEEP)
        # i(vctrl) is positive while the pump charges vctrl
        sweeps[selection] = (vctrl, up, -down)
    return pump_measure.worst_point(sweeps, WINDOW)


def cycle_figures(table, vdd, measured, icp):
    """Offset, charge, pin error and pulse widths over the measured cycles of a zero-error run."""
    t = table['time']
    for name in ('v(up)', 'v(dn)'):
        if table[name][0] > vdd / 2:
            raise ValueError(f'{name} is asserted at the start of the run')
    ref_pins, fb_pins = pfd.cycle_edges(table, vdd, measured)
    errors = fb_pins - ref_pins
    charges = np.array([pump_measure.charge(t, table['i(vcharge)'], rise - pfd.PERIOD / 4, rise + 0.75 * pfd.PERIOD)
                        for rise in measured])
    offsets = [pump_measure.offset(charge, icp, error) for charge, error in zip(charges, errors)]

    start = measured[0] - pfd.PERIOD / 4
    _, up_widths = measure.pulses(t, table['v(up)'], vdd / 2, start, len(measured))
    _, dn_widths = measure.pulses(t, table['v(dn)'], vdd / 2, start, len(measured))
    up_width, dn_width, smaller, larger = pump_measure.width_bounds(up_widths, dn_widths)
    return {
        'offset_ps': float(np.mean(offsets)) * 1e12,
        'charge_fc': float(np.mean(charges)) * 1e15,
        'pin_error_ps': float(np.mean(errors)) * 1e12,
        'icp_ua': icp * 1e6,
        'up_width_ps': up_width * 1e12,
        'dn_width_ps': dn_width * 1e12,
        'reset_min_ps': smaller * 1e12,
        'reset_max_ps': larger * 1e12,
    }


def main():
    env = spice.environment()
    folder = Path(env.folder)
    folder.mkdir(parents=True, exist_ok=True)
    nominal = nominal_header(env, folder)

    # Icp is the nominal mean of the two currents at the point, since a sample's own up and
    # down currents cannot be told apart in its zero-error run
    selection, vctrl, mismatch, icp = worst_point(env, nominal, folder)
    advance = pfd.fb_advance(env, nominal, folder)

    rises = pfd.edge_times(SETTLING + MEASURED)
    stop = rises[-1] + 0.76 * pfd.PERIOD
    vectors = ['v(ref)', 'v(fb)', 'v(up)', 'v(dn)', 'i(vcharge)']
    text = pfd.detector_deck(env, env.header, 'pfd and pump at zero phase error', rises, rises - advance,
                             vctrl, selection, stop, MAX_STEP, vectors, cell='pfdcp', reset_start=True)
    spice.run(text, folder, 'transient')
    figures = cycle_figures(measure.read_table(folder / 'transient.txt'), env.vdd, rises[SETTLING:], icp)
    figures.update({
        'point_nsel': selection,
        'point_vctrl_v': vctrl,
        'point_mismatch_pct': mismatch * 100,
    })
    measure.print_figures(figures, digits=5)


if __name__ == '__main__':
    bench.run(main, 'pump')
