import os
import sys
from pathlib import Path

import numpy as np

from aurtx import measure, spice

CELLS = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'

# vctrl sweeps as start, stop and step, kept coarse because every point of the buffer's
# follower loop needs gmin stepping under the kit's hsa compatibility mode
PUMP_SWEEP = (0.3, 1.36, 0.01)
MID_SWEEP = (0.875, 0.875, 0.01)
LEAK_SWEEP = (0.45, 1.3, 0.05)
INNER = (0.6, 1.15)
OUTER = (0.45, 1.3)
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


def driver(name):
    # a logic input through 1 kohm and two kit inverters, as a standard-cell output would drive it
    return (
        f'r{name} {name}_src {name}_a 1k\n'
        f'x{name}1 {name}_a 0 0 vdrv vdrv {name}_b sky130_fd_sc_hd__inv_1\n'
        f'x{name}2 {name}_b 0 0 vdrv vdrv {name} sky130_fd_sc_hd__inv_1\n'
    )


def levels(state, selection, vdd):
    up, dn, hold = STATES[state]
    bits = {
        'up': up, 'upb': 1 - up, 'dn': dn, 'dnb': 1 - dn,
        'nsel0': selection & 1, 'nsel1': selection >> 1,
        'hold': hold, 'preset': 0, 'pd': 0,
    }
    return {name: vdd * bit for name, bit in bits.items()}


def current_deck(env):
    lines = [
        'cp static currents against vctrl',
        f'.include {env.header}',
        f'.include {env.netlist}',
        f'.include {CELLS}',
        '.option method=trap',
        '',
        f'vsupply vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        f'vctrl vctrl 0 {MID_SWEEP[0]}',
        '',
    ]
    for name in INPUTS:
        lines.append(f'v{name} {name}_src 0 0')
        lines.append(driver(name))

    lines += [
        '* blocks as placed on the chip',
        'xbias pd nbias pbias vdd 0 bias',
        'xiref pd nbias iunit ifix vdd 0 iref',
        'xcp up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd 0 cp',
        'xlpf vctrl preset vdd 0 lpf',
        '',
        '* ring i_fix input as the iref load',
        'xfixload ifix ifix 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58',
        '',
        '.control',
        'set num_threads=1',
        'set wr_vecnames',
        'set wr_singlescale',
    ]
    for selection in SELECTIONS:
        for state in STATES:
            for name, value in levels(state, selection, env.vdd).items():
                lines.append(f'alter v{name} dc = {value:g}')
            if state in PUMP_STATES:
                lines.append('dc vctrl {:g} {:g} {:g}'.format(*PUMP_SWEEP))
                lines.append(f'wrdata {state}_{selection}.txt i(vctrl)')
                lines.append('dc vctrl {:g} {:g} {:g}'.format(*MID_SWEEP))
                lines.append(f'wrdata {state}_{selection}_mid.txt i(vctrl)')
            else:
                lines.append('dc vctrl {:g} {:g} {:g}'.format(*LEAK_SWEEP))
                lines.append(f'wrdata {state}_{selection}.txt i(vctrl)')
    lines += ['.endc', '.end']
    return '\n'.join(lines) + '\n'


def preset_deck(env):
    source = f'pwl(0 0 {PRESET_EDGE:.6g} 0 {PRESET_EDGE + 200e-12:.6g} {env.vdd})'
    return '\n'.join([
        'lpf preset settling from an empty c1',
        f'.include {env.header}',
        f'.include {env.netlist}',
        f'.include {CELLS}',
        '.option method=trap',
        '',
        f'vsupply vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        f'vpreset preset_src 0 {source}',
        driver('preset'),
        'xlpf vctrl preset vdd 0 lpf',
        'cwire vctrl 0 30f',
        '.ic v(vctrl)=0 v(xlpf.c1top)=0',
        '',
        '.control',
        'set num_threads=1',
        'set wr_vecnames',
        'set wr_singlescale',
        f'tran 1n {PRESET_STOP:.6g} 0 2n',
        'wrdata preset.txt v(preset) v(xlpf.c1top)',
        '.endc',
        '.end',
    ]) + '\n'


def sweep(folder, name, limits):
    table = measure.read_table(Path(folder) / f'{name}.txt')
    vctrl = table['v-sweep']
    current = table['i(vctrl)']
    start, stop, step = limits
    expected = np.linspace(start, stop, round((stop - start) / step) + 1)
    if len(vctrl) != len(expected) or np.max(np.abs(vctrl - expected)) > 1e-6:
        raise ValueError(f'{name}.txt does not hold the sweep from {start} to {stop} V')
    return vctrl, current


def pump_currents(folder, selection):
    vctrl, up = sweep(folder, f'up_{selection}', PUMP_SWEEP)
    _, down = sweep(folder, f'dn_{selection}', PUMP_SWEEP)
    mid, up_mid = sweep(folder, f'up_{selection}_mid', MID_SWEEP)
    _, down_mid = sweep(folder, f'dn_{selection}_mid', MID_SWEEP)

    # current leaves vctrl's source when the pump charges, so i(vctrl) is positive for up
    order = np.argsort(np.concatenate((vctrl, mid)), kind='stable')
    vctrl = np.concatenate((vctrl, mid))[order]
    up = np.concatenate((up, up_mid))[order]
    down = -np.concatenate((down, down_mid))[order]
    return vctrl, up, down


def mismatch_pct(vctrl, up, down, window):
    inside = (vctrl >= window[0] - 1e-9) & (vctrl <= window[1] + 1e-9)
    mean = (up[inside] + down[inside]) / 2
    if np.any(mean <= 0):
        raise ValueError('pump current is not positive inside the window')
    return 100 * float(np.max(np.abs(up[inside] - down[inside]) / mean))


def largest_current(folder, states):
    largest = 0.0
    for selection in SELECTIONS:
        for state in states:
            vctrl, current = sweep(folder, f'{state}_{selection}', LEAK_SWEEP)
            inside = (vctrl >= OUTER[0] - 1e-9) & (vctrl <= OUTER[1] + 1e-9)
            largest = max(largest, float(np.max(np.abs(current[inside]))))
    return largest


def at(vctrl, values, point):
    index = int(np.argmin(np.abs(vctrl - point)))
    if abs(vctrl[index] - point) > 1e-6:
        raise ValueError(f'{point} V is not a sweep point')
    return float(values[index])


def settle_time(t, v, start, band):
    final = v[-1]
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0 or outside[-1] == len(v) - 1:
        raise ValueError('c1 node never settles inside the band')
    last = outside[-1]
    # interpolate the crossing into the band between the last sample outside and the next
    level = final + band * np.sign(v[last] - final)
    fraction = (level - v[last]) / (v[last + 1] - v[last])
    return t[last] + fraction * (t[last + 1] - t[last]) - start, final


def main():
    env = spice.environment()
    folder = Path(env.folder)

    spice.run(current_deck(env), folder, 'currents')
    figures = {}
    inner = []
    outer = []
    icp = {}
    for selection in SELECTIONS:
        vctrl, up, down = pump_currents(folder, selection)
        inner.append(mismatch_pct(vctrl, up, down, INNER))
        outer.append(mismatch_pct(vctrl, up, down, OUTER))
        mid = MID_SWEEP[0]
        icp[selection] = (at(vctrl, up, mid) + at(vctrl, down, mid)) / 2
        if selection == 2:
            figures['iup_ua_mid'] = 1e6 * at(vctrl, up, mid)
            figures['idn_ua_mid'] = 1e6 * at(vctrl, down, mid)
            figures['iup_ua_top'] = 1e6 * at(vctrl, up, PUMP_SWEEP[1])
            figures['idn_ua_bottom'] = 1e6 * at(vctrl, down, PUMP_SWEEP[0])

    figures['mismatch_pct_inner'] = max(inner)
    figures['mismatch_pct_outer'] = max(outer)
    figures['icp_ratio_nsel0'] = icp[0] / icp[2]

    figures['hold_leak_na'] = 1e9 * largest_current(folder, ('holdup', 'holddn', 'holdboth'))
    figures['idle_leak_na'] = 1e9 * largest_current(folder, ('idle',))

    spice.run(preset_deck(env), folder, 'preset')
    table = measure.read_table(folder / 'preset.txt')
    t = table['time']
    rising = measure.edges(t, table['v(preset)'], env.vdd / 2)
    if len(rising) != 1:
        raise ValueError(f'preset rose {len(rising)} times, not once')
    settle, final = settle_time(t, table['v(xlpf.c1top)'], rising[0], SETTLE_BAND)
    if rising[0] + 2 * settle > t[-1]:
        raise ValueError('preset run is too short to take its end as the final value')
    figures['preset_settle_ns'] = 1e9 * settle
    figures['preset_volts'] = final

    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f'{name} is not finite')
        print(f'{name} = {value:.6g}')


if __name__ == '__main__':
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f'cp bench failed: {error}', file=sys.stderr)
        sys.exit(1)
