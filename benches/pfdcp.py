import csv
import dataclasses
import re
from functools import partial
from pathlib import Path

import numpy as np

from aurtx import bench, deck, measure, pump_measure, spice, transfer_measure
from benches import pfd

# N of 12 at 0.6 V, the worst of N of 12 and 16 at the lock range's ends and middle
# in runs by hand at ss and -40 c
SELECTION = 0
VCTRL = 0.6

LEAD_IN = 2
SETTLING = 2
MEASURED = 2

# transfer parts, each from its own lead-in and side by side. reltol=1e-4 and trtol=1 let
# the truncation error place the steps at each edge. with the default trtol the charge at
# 20 ps of error moved with the step limit by about a tenth of Icp times the error, and with
# the default reltol the pin errors of a point stood 4 ps apart. the transfer bends up to
# about 150 ps and is straight from 200 ps on, where it needs no more than its end points
# and one between.
OPTIONS = 'method=trap reltol=1e-4 trtol=1 klu'
MAX_STEP = 100e-12

# 1 ns follows 700 ps, since the charge at 1 ns moved by 0.04 fC when it followed 500 ps
PARTS = (
    ('transfer_small', (0, 20, 30)),
    ('transfer_middle', (40, 50, 70)),
    ('transfer_bend', (100, 150, 200)),
    ('transfer_large', (700, 1000)),
)

# two cycles have settled when they differ by less than a twelfth of the row's band
REPEAT_FLOOR = 0.02e-15
REPEAT_SHARE = 0.02

# held currents: up from a lone ref edge, then down from a lone fb edge, each read over
# the last 150 ns of its hold. the off-side buffer cannot carry the idle side's whole
# current, so its node runs to a rail, and at ss and 125 c the source current then takes
# some 700 ns to settle. the sink current at ss and -40 c, with the 3.25 ua units of an earlier loop, moved by
# 0.11 % over 1370 to 1520 ns, so down is held for 700 ns.
HELD_REF = (2e-9, 1722e-9)
HELD_FB = (1002e-9, 1022e-9)
UP_WINDOW = (850e-9, 1000e-9)
DOWN_WINDOW = (1570e-9, 1720e-9)
HELD_STOP = 1721e-9
HELD_STEP = 1e-9
HELD_SHARE = 1e-3

WIRES = {net: pfd.WIRES[net] for net in ('vctrl', 'nbias', 'iunit', 'ifix')}
INPUTS = ('hold', 'preset', 'pd')


def error_order(sizes_ps):
    """Errors in the order they are run, each size with both signs in turn and zero once."""
    errors = []
    for size in sizes_ps:
        errors += [size * 1e-12, -size * 1e-12] if size else [0.0]
    return errors


def reset_start(vdd):
    """A .nodeset that starts the detector with both outputs low, since either flip-flop could settle set."""
    levels = {'up': 0, 'upb': vdd, 'dn': 0, 'dnb': vdd}
    return '.nodeset ' + ' '.join(f'v({pin})={level:g}' for pin, level in levels.items())


def cell_deck(env, title, drivers, load, commands):
    """The pfdcp cell between its drivers, bias and reference, its output current through vcharge into load."""
    lines = [
        *deck.head(title, env.header, env.netlist, deck.STANDARD_CELLS, options=OPTIONS),
        '',
        f'vsupply vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        '',
        *drivers,
        '',
        *(deck.logic_input(name, 0).rstrip() for name in INPUTS),
        deck.logic_input('nsel0', deck.wave([(0, (SELECTION & 1) * env.vdd)])).rstrip(),
        deck.logic_input('nsel1', deck.wave([(0, (SELECTION >> 1) * env.vdd)])).rstrip(),
        '',
        '* blocks as placed on the chip',
        'xbias pd nbias pbias vdd 0 bias',
        'xiref pd 0 0 0 vdd 0 nbias iunit ifix vdd 0 iref',
        'xpfdcp ref fb up upb dn dnb nsel0 nsel1 hold pump iunit nbias vdd 0 pfdcp',
        'vcharge pump vctrl 0',
        *load,
        '',
        '* ring i_fix input as the iref load, and the wires',
        deck.ring_fix_input('ifix'),
        *(f'cwire_{net} {net} 0 {value}' for net, value in WIRES.items()),
        reset_start(env.vdd),
        '',
        *deck.control(*commands),
    ]
    return '\n'.join(lines) + '\n'


def with_divider(env):
    """The environment with its netlist replaced by the file that holds the divm cell.

    A configuration of the pfdcp cell alone brings the bench's other blocks in as includes of
    its header, and the fb driver copies its devices from the divm cell's text.
    """
    sources = [env.netlist] + re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$', Path(env.header).read_text())
    for source in sources:
        if Path(source).is_file() and re.search(r'(?im)^\.subckt\s+divm\s', Path(source).read_text()):
            return dataclasses.replace(env, netlist=source)
    raise ValueError(f'neither {env.netlist} nor the includes of {env.header} hold the divm cell')


def fb_advance(env, folder):
    """How much earlier the fb source must switch for its pin to cross with ref's, with the cell as their load."""
    rises = [pfd.FIRST_EDGE]
    commands = [f'tran 1p {pfd.ALIGN_STOP:.6g} 0 {pfd.MAX_STEP:.6g}', 'wrdata align.txt v(ref) v(fb)']
    text = cell_deck(env, 'pfdcp driver delays', pfd.drivers(with_divider(env), rises, rises),
                     [f'vpoint vctrl 0 {VCTRL}'], commands)
    spice.run(text, folder, 'align')
    table = measure.read_table(Path(folder) / 'align.txt')
    crossings = [pump_measure.first_rise(table['time'], table[f'v({pin})'], env.vdd / 2, 0, pfd.ALIGN_STOP)
                 for pin in ('ref', 'fb')]
    return crossings[1] - crossings[0]


def check_reset_start(table, vdd):
    for name in ('v(up)', 'v(dn)'):
        if table[name][0] > vdd / 2:
            raise ValueError(f'{name} is asserted at the start of the run')


def held_currents(env, folder, advance):
    """Source and sink currents of the cell with vctrl held at the point, each with one output held on."""
    drivers = pfd.drivers(with_divider(env), HELD_REF, np.array(HELD_FB) - advance)
    commands = [f'tran 1p {HELD_STOP:.6g} 0 {HELD_STEP:.6g}', 'wrdata held.txt i(vcharge) v(up) v(dn)']
    text = cell_deck(env, 'held pump currents of the pfdcp cell', drivers, [f'vpoint vctrl 0 {VCTRL}'], commands)
    spice.run(text, folder, 'held')
    table = measure.read_table(Path(folder) / 'held.txt')
    check_reset_start(table, env.vdd)
    up, down = (transfer_measure.settled_current(table['time'], table['i(vcharge)'], *window, HELD_SHARE)
                for window in (UP_WINDOW, DOWN_WINDOW))
    return transfer_measure.pump_currents(up, down)


def transfer_points(table, vdd, rises, count):
    """Pin error and the charge of each measured cycle at each point, and C1 at the start of each measured cycle."""
    t = table['time']
    held = SETTLING + MEASURED
    errors, charges, c1 = [], [], []
    for point in range(count):
        first = LEAD_IN + point * held + SETTLING
        measured = rises[first:first + MEASURED]
        if len(measured) != MEASURED:
            raise ValueError(f'the run holds {len(rises)} cycles, too few for {count} points')
        ref_pins, fb_pins = pfd.cycle_edges(table, vdd, measured)
        errors.append(float(np.mean(fb_pins - ref_pins)))
        charges.append([pump_measure.charge(t, table['i(vcharge)'], rise - pfd.PERIOD / 4, rise + 0.75 * pfd.PERIOD)
                        for rise in measured])
        c1 += list(np.interp(measured - pfd.PERIOD / 4, t, table['v(xlpf.c1top)']))
    return np.array(errors), np.array(charges), np.array(c1)


def write_points(path, nominal, errors, charges, icp):
    with open(path, 'w', newline='') as file:
        writer = csv.writer(file)
        writer.writerow(['nominal_ps', 'pin_error_ps', 'icp_times_error_fc',
                         *(f'charge_{cycle + 1}_fc' for cycle in range(charges.shape[1]))])
        for step, error, cycles in zip(nominal, errors, charges):
            writer.writerow([f'{step * 1e12:g}', f'{error * 1e12:.4f}', f'{icp * error * 1e15:.5f}',
                             *(f'{charge * 1e15:.5f}' for charge in cycles)])


def transfer_part(env, folder, advance, name, sizes_ps):
    """Nominal errors, pin errors, charge of each measured cycle and C1 of one part of the transfer."""
    nominal = error_order(sizes_ps)
    cycle_errors = [0.0] * LEAD_IN + [error for error in nominal for _ in range(SETTLING + MEASURED)]
    rises = pfd.edge_times(len(cycle_errors))
    fb_rises = rises + np.array(cycle_errors) - advance
    load = [
        'xlpf vctrl preset 0 vdd 0 lpf',
        f'.ic v(vctrl)={VCTRL:.6g} v(xlpf.c1top)={VCTRL:.6g}',
    ]
    vectors = ['v(ref)', 'v(fb)', 'v(up)', 'v(dn)', 'i(vcharge)', 'v(xlpf.c1top)']
    stop = rises[-1] + 0.76 * pfd.PERIOD
    commands = [f'tran 1p {stop:.6g} 0 {MAX_STEP:.6g}', f'wrdata {name}.txt {" ".join(vectors)}']
    drivers = pfd.drivers(with_divider(env), rises, fb_rises)
    text = cell_deck(env, f'transfer of the pfdcp cell into the filter, {name}', drivers, load, commands)
    spice.run(text, folder, name)
    table = measure.read_table(Path(folder) / f'{name}.txt')
    check_reset_start(table, env.vdd)
    return (np.array(nominal), *transfer_points(table, env.vdd, rises, len(nominal)))


def main():
    env = spice.environment()
    folder = Path(env.folder)
    folder.mkdir(parents=True, exist_ok=True)

    advance = fb_advance(env, folder)
    held, *parts = spice.side_by_side(
        partial(held_currents, env, folder, advance),
        *(partial(transfer_part, env, folder, advance, *part) for part in PARTS))
    up, down, icp = held
    nominal, errors, cycle_charges, c1 = (np.concatenate(columns) for columns in zip(*parts))

    write_points(folder / 'transfer_points.csv', nominal, errors, cycle_charges, icp)
    charges = [transfer_measure.held_charge(cycles, REPEAT_FLOOR + REPEAT_SHARE * icp * abs(error))
               for cycles, error in zip(cycle_charges, errors)]

    figures = transfer_measure.transfer(errors, charges, icp)
    figures.update(transfer_measure.offset(errors, charges))
    figures.update({
        'icp_ua': icp * 1e6,
        'icp_up_ua': up * 1e6,
        'icp_down_ua': down * 1e6,
        'pin_offset_ps': float(np.max(np.abs(errors - nominal))) * 1e12,
        'c1_drift_mv': float(np.max(np.abs(c1 - VCTRL))) * 1e3,
        'point_nsel': SELECTION,
        'point_vctrl_v': VCTRL,
    })
    measure.print_figures(figures, digits=5)


if __name__ == '__main__':
    bench.run(main, 'pfdcp')
