import argparse
from pathlib import Path

import numpy as np

from aurtx import bench, deck, measure, pump_measure, spice
from benches.iref import TRIM_RESET, trim_levels

# vctrl sweeps as start, stop and step, kept coarse because every point of the buffer's
# follower loop needs gmin stepping under the kit's hsa compatibility mode. The pump sweep
# lands on both ends of both mismatch windows, where the mismatch of every corner peaks.
PUMP_SWEEP = (0.3, 1.35, 0.05)
LEAK_SWEEP = (0.45, 1.3, 0.17)
INNER = (0.6, 1.15)
OUTER = (0.45, 1.3)
MID = 0.875
TOP = 1.36
# single points read besides the pump sweep, by the name of their files
POINTS = (('mid', MID), ('top', TOP))
SELECTIONS = (0, 2)
PUMP_STATES = ('up', 'dn')
INPUTS = ('up', 'upb', 'dn', 'dnb', 'nsel0', 'nsel1', 'hold', 'preset', 'pd')

# pump states as logic levels of up, dn and hold
STATES = {
    'up': (1, 0, 0),
    'dn': (0, 1, 0),
    'holdup': (1, 0, 1),
    'holddn': (0, 1, 1),
    'holdboth': (1, 1, 1),
    'idle': (0, 0, 0),
}

PRESET_EDGE = 100e-9
PRESET_STOP = 4.1e-6
SETTLE_BAND = 5e-3
# preset levels of the filter's divider, the second taken for the ring's gain
PRESET_LEVELS = (('mid', 0), ('low', 1))


def levels(state, selection, vdd):
    up, dn, hold = STATES[state]
    bits = {
        'up': up, 'upb': 1 - up, 'dn': dn, 'dnb': 1 - dn,
        'nsel0': selection & 1, 'nsel1': selection >> 1,
        'hold': hold, 'preset': 0, 'pd': 0,
    }
    return {name: vdd * bit for name, bit in bits.items()}


def current_deck(env, trim=TRIM_RESET):
    lines = [
        *deck.head('cp static currents against vctrl', env.header, env.netlist, deck.STANDARD_CELLS,
                   options='method=trap klu'),
        '',
        f'vsupply vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        f'vctrl vctrl 0 {MID}',
        *(f'vtrim{bit} trim{bit} 0 {level:g}' for bit, level in enumerate(trim_levels(trim, env.vdd))),
        '',
    ]
    for name in INPUTS:
        lines.append(deck.logic_input(name, 0))

    lines += [
        '* blocks as placed on the chip',
        'xbias pd nbias pbias vdd 0 bias',
        'xiref pd trim0 trim1 trim2 trim3 trim4 nbias iunit ifix vdd 0 iref',
        'xcp up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd 0 cp',
        'xlpf vctrl preset 0 vdd 0 lpf',
        '',
        '* ring i_fix input as the iref load',
        deck.ring_fix_input('ifix'),
        '',
    ]
    commands = []
    for selection in SELECTIONS:
        for state in STATES:
            for name, value in levels(state, selection, env.vdd).items():
                commands.append(f'alter v{name} dc = {value:g}')
            if state in PUMP_STATES:
                commands.append('dc vctrl {:g} {:g} {:g}'.format(*PUMP_SWEEP))
                commands.append(f'wrdata {state}_{selection}.txt i(vctrl)')
                for name, point in POINTS:
                    commands.append(f'dc vctrl {point:g} {point:g} 0.01')
                    commands.append(f'wrdata {state}_{selection}_{name}.txt i(vctrl)')
            else:
                commands.append('dc vctrl {:g} {:g} {:g}'.format(*LEAK_SWEEP))
                commands.append(f'wrdata {state}_{selection}.txt i(vctrl) v(xcp.off)')
    return '\n'.join(lines + deck.control(*commands)) + '\n'


def preset_deck(env, level, name):
    return '\n'.join([
        *deck.head(f'lpf preset settling from an empty c1 at the {name} level', env.header, env.netlist,
                   deck.STANDARD_CELLS),
        '',
        f'vsupply vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        deck.logic_input('preset', deck.wave(deck.step(PRESET_EDGE, 0, env.vdd))),
        deck.logic_input('level', env.vdd * level),
        'xlpf vctrl preset level vdd 0 lpf',
        'cwire vctrl 0 30f',
        '.ic v(vctrl)=0 v(xlpf.c1top)=0',
        '',
        *deck.control(
            f'tran 1n {PRESET_STOP:.6g} 0 2n',
            f'wrdata preset_{name}.txt v(preset) v(xlpf.c1top)',
        ),
    ]) + '\n'


def sweep(folder, name, limits):
    return measure.read_sweep(Path(folder) / f'{name}.txt', 'i(vctrl)', *limits)


def pump_currents(folder, selection):
    parts = {state: [sweep(folder, f'{state}_{selection}', PUMP_SWEEP)] for state in PUMP_STATES}
    for name, point in POINTS:
        for state in PUMP_STATES:
            parts[state].append(sweep(folder, f'{state}_{selection}_{name}', (point, point, 0.01)))

    # current leaves vctrl's source when the pump charges, so i(vctrl) is positive for up
    vctrl = np.concatenate([points for points, _ in parts['up']])
    order = np.argsort(vctrl, kind='stable')
    up = np.concatenate([currents for _, currents in parts['up']])[order]
    down = -np.concatenate([currents for _, currents in parts['dn']])[order]
    return vctrl[order], up, down


def leakage(folder, states):
    return max(measure.largest_magnitude(*sweep(folder, f'{state}_{selection}', LEAK_SWEEP), OUTER)
               for selection in SELECTIONS for state in states)


def preset_settling(folder, name, vdd):
    """Settling time from the preset edge to within the band of the end value, and that value, of one preset run."""
    table = measure.read_table(Path(folder) / f'preset_{name}.txt')
    t = table['time']
    rising = measure.edges(t, table['v(preset)'], vdd / 2)
    if len(rising) != 1:
        raise ValueError(f'preset rose {len(rising)} times, not once')
    c1 = table['v(xlpf.c1top)']
    final = float(c1[-1])
    settle = measure.settling_time(t, c1, final, SETTLE_BAND) - rising[0]
    if rising[0] + 2 * settle > t[-1]:
        raise ValueError('preset run is too short to take its end as the final value')
    return settle, final


def main(argv=None):
    parser = argparse.ArgumentParser(description='pump currents and filter preset')
    parser.add_argument('--trim', type=int, default=TRIM_RESET, help='trim code of the pump unit current')
    args = parser.parse_args(argv)
    env = spice.environment()
    folder = Path(env.folder)

    spice.run(current_deck(env, args.trim), folder, 'currents')
    figures = {}
    inner = []
    outer = []
    icp = {}
    for selection in SELECTIONS:
        vctrl, up, down = pump_currents(folder, selection)
        inner.append(100 * measure.largest_mismatch(vctrl, up, down, INNER))
        outer.append(100 * measure.largest_mismatch(vctrl, up, down, OUTER))
        icp[selection] = (measure.value_at(vctrl, up, MID) + measure.value_at(vctrl, down, MID)) / 2
        if selection == 2:
            figures['iup_ua_mid'] = 1e6 * measure.value_at(vctrl, up, MID)
            figures['idn_ua_mid'] = 1e6 * measure.value_at(vctrl, down, MID)
            figures['iup_ua_top'] = 1e6 * measure.value_at(vctrl, up, TOP)
            figures['idn_ua_bottom'] = 1e6 * measure.value_at(vctrl, down, PUMP_SWEEP[0])

    figures['mismatch_pct_inner'] = max(inner)
    figures['mismatch_pct_outer'] = max(outer)
    figures['icp_ratio_nsel0'] = icp[0] / icp[2]

    figures['hold_leak_na'] = 1e9 * leakage(folder, ('holdup', 'holddn', 'holdboth'))
    figures['idle_leak_na'] = 1e9 * leakage(folder, ('idle',))

    # with both currents steered to the off side the buffer carries the pump's own iup - idn
    for name, point in (('low', OUTER[0]), ('high', OUTER[1])):
        offsets = []
        for selection in SELECTIONS:
            vctrl, off = measure.read_sweep(folder / f'idle_{selection}.txt', 'v(xcp.off)', *LEAK_SWEEP)
            offsets.append(1e3 * (measure.value_at(vctrl, off, point) - point))
        figures[f'offside_offset_mv_{name}'] = pump_measure.larger_magnitude(*offsets)

    settling = {}
    for name, level in PRESET_LEVELS:
        spice.run(preset_deck(env, level, name), folder, f'preset_{name}')
        settling[name] = preset_settling(folder, name, env.vdd)
    figures['preset_settle_ns'] = 1e9 * max(settle for settle, _ in settling.values())
    figures['preset_settle_ns_mid'] = 1e9 * settling['mid'][0]
    figures['preset_settle_ns_low'] = 1e9 * settling['low'][0]
    figures['preset_volts'] = settling['mid'][1]
    figures['preset_low_volts'] = settling['low'][1]

    measure.print_figures(figures)


if __name__ == '__main__':
    bench.run(main, 'cp')
