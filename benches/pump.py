import argparse
import dataclasses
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
# the nominal run reads a second cycle, whose offset must repeat the first's, since each
# mismatch sample is read on the cycle after a single settling cycle
REPEATED = 2

# keep the default trtol here. trtol=1 under a 100 ps limit halved the run's steps, but moved
# the offsets of samples at ss by up to 0.5 ps
MAX_STEP = 20e-12

# the lead-in only has to leave the detector's nets at their rails, so it runs at the default reltol
LEAD_IN_OPTIONS = 'method=trap reltol=1e-3 trtol=1 klu'
LEAD_IN_MAX_STEP = 250e-12

# every point of the sweep fails its first newton iterations and ends in gmin stepping, so it
# gives up after 10 rather than 50
SWEEP_OPTIONS = 'method=trap klu itl2=10'

# the lead-in ends once ref and fb have fallen again, as they are at the start of the run
LEAD_IN_STOP = pfd.FIRST_EDGE + 0.6 * pfd.PERIOD
OUTPUTS = ('up', 'upb', 'dn', 'dnb')

# nets of the extracted cell that belong to one of its blocks alone
GROUPS = ('detector', 'pump')
PREFIXES = {'detector': pfd.DETECTOR_PREFIX, 'pump': 'xcp_'}
PORTS = {'detector': {'ref', 'fb'}, 'pump': {'nsel0', 'nsel1', 'hold', 'vctrl', 'iunit', 'nbias'}}
KIT = 'sky130_fd_pr__'

# the kit's mult divides only its mismatch term, by its square root, so 1e12 holds a device a
# millionth of a sigma from nominal while it still takes its draw, and every other device keeps
# the draw that it has in the full sample
NOMINAL = 'mult=1e12'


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


def device_group(nets):
    """detector or pump, for a device of the extracted cell on these nets."""
    found = [group for group in GROUPS
             if any(net.lower().startswith(PREFIXES[group]) or net.lower() in PORTS[group] for net in nets)]
    if len(found) != 1:
        raise ValueError(f'a device on {" ".join(nets)} belongs to {" and ".join(found) or "neither block"}')
    return found[0]


def held_nominal(line):
    """A kit device line with its mismatch scaled out, unchanged if it is held already."""
    mults = re.findall(r'(?i)\bmult\s*=\s*\S+', line.split('$', 1)[0])
    if mults == [NOMINAL]:
        return line
    if mults:
        raise ValueError(f'device already sets mult: {line.strip()}')
    body, comment = (line.split('$', 1) + [None])[:2]
    body = f'{body.rstrip()} {NOMINAL}'
    return body if comment is None else f'{body} ${comment}'


def mismatch_alone(text, group=None):
    """The text with every kit device held nominal but those of group inside the extracted pfdcp.

    Without a group every device is held, for a bench deck that holds no cell. Returns the
    text and the number of devices left with their mismatch.
    """
    if group is not None and group not in GROUPS:
        raise ValueError(f'no mismatch group {group!r}, only {", ".join(GROUPS)}')
    lines = []
    cell = None
    drawn = False
    kept = 0
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ''
        if keyword == '.subckt':
            if len(words) < 2:
                raise ValueError(f'unnamed subcircuit: {line.strip()}')
            cell = words[1].lower()
            drawn |= cell == 'pfdcp'
        elif keyword == '.ends':
            cell = None
        elif keyword.startswith('x'):
            models = [index for index, word in enumerate(words) if word.lower().startswith(KIT)]
            if cell == 'pfdcp' and not models:
                raise ValueError(f'pfdcp holds the subcircuit instance {words[0]}, so it is not the extracted cell')
            if models and cell == 'pfdcp' and device_group(words[1:models[0]]) == group:
                kept += 1
            elif models:
                line = held_nominal(line)
        lines.append(line)
    if group is not None and not drawn:
        raise ValueError('the netlist holds no pfdcp cell')
    if group is not None and kept == 0:
        raise ValueError(f'the pfdcp cell holds no {group} device')
    return '\n'.join(lines) + '\n', kept


def detector_nodes(text):
    """The detector's nets in the pfdcp cell as the bench names them, outputs first, without inputs or supplies.

    The extracted cell keeps the detector's nets flat under their prefix, and its schematic
    holds them inside the pfd instance.
    """
    text = re.sub(r'\n\+', ' ', text)
    cells = {match.group(1).lower(): match.group(0).splitlines()
             for match in re.finditer(r'(?ims)^\.subckt\s+(\S+)\s.*?^\.ends\b', text)}
    if 'pfdcp' not in cells:
        raise ValueError('the netlist holds no pfdcp cell')
    schematic = any(re.match(r'(?i)xpfd\s', line) for line in cells['pfdcp'])
    if schematic and 'pfd' not in cells:
        raise ValueError('the pfdcp cell holds a pfd instance, but the netlist no pfd cell')
    cell = cells['pfd' if schematic else 'pfdcp']
    ports = {word.lower() for word in cell[0].split()[2:]}

    nets = set()
    for line in cell[1:]:
        words = line.split()
        models = [index for index, word in enumerate(words) if word.lower().startswith(KIT)]
        if not words or not words[0].lower().startswith('x') or not models:
            continue
        terminals = [word.lower() for word in words[1:models[0]]]
        if schematic or device_group(terminals) == 'detector':
            nets.update(net for net in terminals if net not in ports)
    if not nets:
        raise ValueError('the pfdcp cell holds no inner detector net')
    prefix = 'xpfdcp.xpfd.' if schematic else 'xpfdcp.'
    return [*OUTPUTS, *(prefix + net for net in sorted(nets))]


def cleared_state(table, vdd, nodes):
    """Each node's level at the end of the lead-in, once UP and DN are idle there."""
    t = table['time']
    for name in ('up', 'dn'):
        pump_measure.idle_at(t, table[f'v({name})'], vdd / 2, [t[-1]], f'v({name}) after the lead-in')
    levels = {}
    for node in nodes:
        level = float(table[f'v({node})'][-1])
        if not -0.5 <= level <= vdd + 0.5:
            raise ValueError(f'v({node}) ends the lead-in at {level} V, outside the supply')
        levels[node] = level
    return levels


def sweep_deck(env, header):
    lines = [
        *deck.head('pump up and down currents over the lock range', header, env.netlist, deck.STANDARD_CELLS,
                   options=SWEEP_OPTIONS),
        '',
        f'vsupply vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        f'vctrl vctrl 0 {SWEEP[0]}',
        '',
        *(deck.logic_input(name, 0).rstrip() for name in INPUTS),
        '',
        '* blocks as placed on the chip',
        'xbias pd nbias pbias vdd 0 bias',
        'xiref pd 0 0 0 vdd 0 nbias iunit ifix vdd 0 iref',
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
    """Offset, charge, pin error and pulse widths over the measured cycles of a zero-error run.

    UP and DN must be idle at the start of the run and where each measured cycle begins.
    """
    t = table['time']
    for name in ('v(up)', 'v(dn)'):
        pump_measure.idle_at(t, table[name], vdd / 2, [t[0], *(measured - pfd.PERIOD / 4)], name)
    ref_pins, fb_pins = pfd.cycle_edges(table, vdd, measured)
    errors = fb_pins - ref_pins
    charges = np.array([pump_measure.charge(t, table['i(vcharge)'], rise - pfd.PERIOD / 4, rise + 0.75 * pfd.PERIOD)
                        for rise in measured])
    offsets = [pump_measure.offset(charge, icp, error) for charge, error in zip(charges, errors)]
    repeat = {}
    if len(offsets) > 1:
        repeat['offset_repeat_ps'] = pump_measure.repeat_spread(offsets) * 1e12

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
        **repeat,
    }


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog='benches.pump')
    parser.add_argument('--mismatch', choices=GROUPS,
                        help='keep the sample\'s mismatch on the devices of one block of the extracted pfdcp alone')
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    env = spice.environment()
    folder = Path(env.folder)
    folder.mkdir(parents=True, exist_ok=True)
    nominal = nominal_header(env, folder)

    cells = env
    if options.mismatch:
        if env.seed is None:
            raise ValueError('--mismatch needs a mismatch sample')
        text, kept = mismatch_alone(Path(env.netlist).read_text(), options.mismatch)
        path = folder / f'cells_{options.mismatch}.spice'
        path.write_text(text)
        cells = dataclasses.replace(env, netlist=str(path))

    # Icp is the nominal mean of the two currents at the point, since a sample's own up and
    # down currents cannot be told apart in its zero-error run
    selection, vctrl, mismatch, icp = worst_point(env, nominal, folder)
    advance = pfd.fb_advance(env, nominal, folder)

    # the detector's flip-flops may power up set, and an operating point with UP or DN on runs
    # the off-side node to a rail. the detector therefore first takes one ref and fb edge with
    # the pump on hold, as in the controller's preset, and the run starts from the levels that
    # edge leaves on its nets.
    nodes = detector_nodes(Path(cells.netlist).read_text())
    first = np.array([pfd.FIRST_EDGE])
    text = pfd.detector_deck(cells, env.header, 'pfd first edges with the pump on hold', first, first - advance,
                             vctrl, selection, LEAD_IN_STOP, LEAD_IN_MAX_STEP, [f'v({node})' for node in nodes],
                             cell='pfdcp', hold=True, data='lead_in.txt', options=LEAD_IN_OPTIONS)
    if options.mismatch:
        text = mismatch_alone(text)[0]
    spice.run(text, folder, 'lead_in')
    start = cleared_state(measure.read_table(folder / 'lead_in.txt'), env.vdd, nodes)

    measured = MEASURED if env.seed is not None else REPEATED
    rises = pfd.edge_times(SETTLING + measured)
    stop = rises[-1] + 0.76 * pfd.PERIOD
    vectors = ['v(ref)', 'v(fb)', 'v(up)', 'v(dn)', 'i(vcharge)']
    text = pfd.detector_deck(cells, env.header, 'pfd and pump at zero phase error', rises, rises - advance,
                             vctrl, selection, stop, MAX_STEP, vectors, cell='pfdcp', start=start)
    if options.mismatch:
        text = mismatch_alone(text)[0]
    spice.run(text, folder, 'transient')
    figures = cycle_figures(measure.read_table(folder / 'transient.txt'), env.vdd, rises[SETTLING:], icp)
    figures.update({
        'point_nsel': selection,
        'point_vctrl_v': vctrl,
        'point_mismatch_pct': mismatch * 100,
    })
    if options.mismatch:
        figures[f'mismatched_{options.mismatch}_devices'] = kept
    measure.print_figures(figures, digits=5)


if __name__ == '__main__':
    bench.run(main, 'pump')
