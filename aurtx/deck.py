import math
import os
import re
import string
from pathlib import Path

STANDARD_CELLS = (Path(os.environ.get('PDK_ROOT', '/opt/pdk'))
                  / 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')
INVERTER = 'sky130_fd_sc_hd__inv_1'
EDGE = 200e-12


def head(title, *includes, options='method=trap'):
    """Title, includes and options of a deck, as a list of lines."""
    if not title.strip() or '\n' in title:
        raise ValueError('a deck needs a one-line title')
    return [title, *(f'.include {path}' for path in includes), f'.option {options}']


def control(*commands):
    """The control block that closes a deck, with one thread and named wrdata columns."""
    return [
        '.control',
        'set num_threads=1',
        'set wr_vecnames',
        'set wr_singlescale',
        *commands,
        '.endc',
        '.end',
    ]


def junction(width):
    """Drain and source areas and perimeters of a one-finger device of this width."""
    if not width > 0:
        raise ValueError(f'width {width} is not positive')
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return f'ad={area} as={area} pd={perimeter} ps={perimeter}'


def transistor(name, drain, gate, source, bulk, model, width, length):
    """A kit MOS instance with its junction areas."""
    if not length > 0:
        raise ValueError(f'length {length} is not positive')
    return (f'{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} '
            f'w={width:g} l={length:g} {junction(width)}')


def ring_fix_input(node, name='xfixload'):
    """The ring's I_fix input as a load: its 8 by 2 diode over its half-unit source resistor."""
    return '\n'.join([
        transistor(name, node, node, f'{node}_source', 0, 'nfet_01v8', 8, 2),
        f'xr{name[1:]} {node}_source 0 0 sky130_fd_pr__res_high_po w=1.38 l=56.3',
    ])


def driver(name, source=None, supply='vdrv', cells=(INVERTER, INVERTER), resistance='1k', output=None):
    """A net driven from a bench source through a resistor and a chain of kit cells.

    The chain runs from net source (name_src by default) to net output (name
    by default) through the nets name_a, name_b and so on. A single cell is
    instance xname, and a longer chain numbers its instances from 1.
    """
    if not 1 <= len(cells) < len(string.ascii_lowercase):
        raise ValueError(f'{len(cells)} cells in a driver chain')
    source = source or f'{name}_src'
    nets = [f'{name}_{letter}' for letter in string.ascii_lowercase[:len(cells)]] + [output or name]
    lines = [f'r{name} {source} {nets[0]} {resistance}']
    for index, cell in enumerate(cells):
        instance = f'x{name}' if len(cells) == 1 else f'x{name}{index + 1}'
        lines.append(f'{instance} {nets[index]} 0 0 {supply} {supply} {nets[index + 1]} {cell}')
    return '\n'.join(lines) + '\n'


def logic_input(name, wave, supply='vdrv', stages=2):
    """A bench source vname on net name_src, driving net name through the inverter chain."""
    return f'v{name} {name}_src 0 {wave}\n' + driver(name, supply=supply, cells=(INVERTER,) * stages)


def inverted_input(name, points, vdd, supply='vbench'):
    """A logic input driven through one kit inverter, its source giving the complement of the (time, level) points."""
    return logic_input(name, wave([(time, vdd * (1 - level)) for time, level in points]), supply=supply, stages=1)


def wave(points):
    """Source value for (time, volts) points, a dc level when there is one point."""
    if len(points) == 0:
        raise ValueError('no points')
    for time, volts in points:
        if not (math.isfinite(time) and math.isfinite(volts)):
            raise ValueError(f'point ({time}, {volts}) is not finite')
    times = [time for time, _ in points]
    if times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError('points must start at 0 and advance in time')
    if len(points) == 1:
        return f'dc {points[0][1]:.15g}'
    return 'pwl(' + ' '.join(f'{time:.15g} {volts:.15g}' for time, volts in points) + ')'


def step(time, before, after, edge=EDGE):
    """Points of one step from before to after, starting at time and lasting edge."""
    if not 0 < time or not edge > 0:
        raise ValueError('a step needs a positive start and edge')
    return [(0, before), (time, before), (time + edge, after)]


def steps(start, edge_times, edge=EDGE):
    """Points of a logic level (0 or 1) that toggles at each time, each edge centred on its time."""
    if start not in (0, 1):
        raise ValueError(f'logic level {start} is not 0 or 1')
    points = [(0.0, start)]
    level = start
    for time in edge_times:
        points += [(time - edge / 2, level), (time + edge / 2, 1 - level)]
        level = 1 - level
    return points


def staircase(levels, start, hold, edge=EDGE):
    """Points of a source that holds each level in turn for hold from start on, the first level also before start.

    Each edge is centred on its time.
    """
    if len(levels) == 0:
        raise ValueError('no levels')
    if not start >= 0 or not hold > edge > 0:
        raise ValueError(f'start {start}, hold {hold} and edge {edge} do not make a staircase')
    points = [(0.0, levels[0])]
    for step, level in enumerate(levels[1:], 1):
        time = start + step * hold
        points += [(time - edge / 2, levels[step - 1]), (time + edge / 2, level)]
    return points


def smooth_staircase(levels, start, hold, edge=EDGE):
    """Expression of a behavioural source that steps through levels as staircase does, with tanh edges.

    A behavioural source sets no breakpoints, where a pwl corner can leave ngspice a step of 1e-23 s.
    """
    staircase(levels, start, hold, edge)
    terms = [f'{levels[0]:.6g}']
    for step, level in enumerate(levels[1:], 1):
        time = start + step * hold
        terms.append(f'{level - levels[step - 1]:.6g}*0.5*(1+tanh((time-{time:.6g})/{edge / 4:.6g}))')
    return 'v = ' + ' + '.join(terms)


def staircase_windows(count, start, hold, settle):
    """(start, stop) of each of count staircase levels, from settle after the level begins to its end."""
    if count < 1 or not 0 < settle < hold:
        raise ValueError(f'{count} levels held {hold} s cannot settle for {settle} s')
    ends = [start + hold * (step + 1) for step in range(count)]
    return [(end - (hold - settle), end) for end in ends]


def header_at(header, temperature, path):
    """Copy of a signoff header with its .temp line set to temperature, written to path."""
    text = Path(header).read_text()
    text, count = re.subn(r'^\.temp\s+\S+', f'.temp {temperature:g}', text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f'{header} has {count} .temp lines, expected 1')
    Path(path).write_text(text)
    return str(path)
