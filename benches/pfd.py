import argparse
import re
from pathlib import Path

import numpy as np

from aurtx import bench, deck, measure, pump_measure, spice

PERIOD = 20e-9
FIRST_EDGE = 2e-9
SETTLING = 1
# a second cycle of a case repeats the first to a few femtoseconds
MEASURED = 1
CASES = (('zero', 0.0), ('lag', 20e-12), ('lead', -20e-12))
MID_VCTRL = 0.875
SELECTION = 2
MAX_STEP = 5e-12
ALIGN_STOP = FIRST_EDGE + 1.5e-9
COMPLEMENTS = (('up', 'upb'), ('dn', 'dnb'))

# the divider's output stage, q3 to fb, copied device for device from the divm cell
STAGE_DEVICES = ('xob1n', 'xob1p', 'xob2n', 'xob2p')
STAGE_NETS = {'q3': 'fb_q3', 'fbb': 'fb_stage', 'fb': 'fb', 'vdd': 'vdd', 'vss': '0'}

# wire loads of the analog top
WIRES = {'ref': '20f', 'fb': '20f', 'vctrl': '30f', 'nbias': '20f', 'iunit': '10f', 'ifix': '20f'}

# the pfdcp cell carries the wiring of these nets, so only the separate schematics get them
OUTPUT_WIRES = {'up': '5f', 'upb': '5f', 'dn': '5f', 'dnb': '5f'}

# the pfd instance's pins in the pfdcp cell; its inner nets come out of the extraction as xpfd_NAME
DETECTOR_PINS = ('ref', 'fb', 'up', 'upb', 'dn', 'dnb')
DETECTOR_PREFIX = 'xpfd_'
SCALE = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'f': 1e-15, 'a': 1e-18}
VALUE = re.compile(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?', re.IGNORECASE)

# detector and pump as the drawn cell, or as their own schematics with the detector on its own supply
CELLS = {
    'pfdcp': ['xpfdcp ref fb up upb dn dnb nsel0 nsel1 hold pump iunit nbias vdd 0 pfdcp'],
    'pfd': ['xpfd ref fb up upb dn dnb vdd_pfd 0 pfd',
            'xcp up upb dn dnb nsel0 nsel1 hold pump iunit nbias vdd 0 cp'],
}


def and_node(netlist):
    """The pass AND's output inside the pfdcp cell, as the extracted or the schematic netlist names it."""
    text = Path(netlist).read_text()
    cell = re.search(r'(?ims)^\.subckt\s+pfdcp\s.*?^\.ends\b', text)
    if not cell:
        raise ValueError(f'{netlist} holds no pfdcp cell')
    if re.search(r'(?m)\sxpfd_both\s', cell.group(0)):
        return 'xpfdcp.xpfd_both'
    if re.search(r'(?im)^xpfd\s', cell.group(0)):
        return 'xpfdcp.xpfd.both'
    raise ValueError(f'the pfdcp cell in {netlist} has neither an extracted and node nor a pfd instance')


def spice_value(text):
    """A SPICE number with its optional scale letter, strictly, so that a unit or other text fails."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f'{text!r} is not a SPICE number')
    return float(match.group(1)) * SCALE[match.group(2).lower()] if match.group(2) else float(match.group(1))


def detector_wiring(netlist):
    """The detector net of the extracted pfdcp cell with the most wiring capacitance, and that capacitance in F.

    Every capacitor of the extracted cell is wiring, since devices carry their junctions and gates in
    their models. A capacitor between two nets counts in full on each, as the load that each net's
    driver sees with the other net held.
    """
    text = Path(netlist).read_text()
    cell = re.search(r'(?ims)^\.subckt\s+pfdcp\s.*?^\.ends\b', text)
    if not cell:
        raise ValueError(f'{netlist} holds no pfdcp cell')
    lines = re.sub(r'\n\+', ' ', cell.group(0)).splitlines()
    if any(re.match(r'(?i)xpfd\s', line) for line in lines):
        raise ValueError(f'the pfdcp cell in {netlist} is its schematic, which has no drawn wiring')

    totals = {}
    for line in lines:
        if line[:1].lower() != 'c':
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f'capacitor line {line!r} in {netlist} is not NAME NET NET VALUE')
        value = spice_value(fields[3])
        if not value >= 0:
            raise ValueError(f'capacitor line {line!r} in {netlist} has a negative value')
        for net in {fields[1].lower(), fields[2].lower()}:
            totals[net] = totals.get(net, 0.0) + value

    detector = {net: value for net, value in totals.items() if net.startswith(DETECTOR_PREFIX) or net in DETECTOR_PINS}
    if not detector:
        raise ValueError(f'the pfdcp cell in {netlist} has no capacitor on a detector net')
    net = max(detector, key=detector.get)
    return net, detector[net]


def edge_times(count):
    """Reference rising edges, one a cycle."""
    return FIRST_EDGE + PERIOD * np.arange(count)


def clock(name, rises, vdd, source_net):
    """A 50 % clock with 200 ps edges centred on each rising time."""
    toggles = []
    for rise in rises:
        toggles += [rise, rise + PERIOD / 2]
    return f'v{name} {source_net} 0 {deck.wave([(t, level * vdd) for t, level in deck.steps(0, toggles)])}'


def divider_stage(netlist):
    """Copies of the divm output stage devices, renamed into the bench."""
    text = Path(netlist).read_text()
    found = re.search(r'(?ims)^\.subckt\s+divm\s.*?^\.ends\b', text)
    if not found:
        raise ValueError(f'{netlist} holds no divm subcircuit')
    lines = []
    for name in STAGE_DEVICES:
        match = re.search(rf'(?im)^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*?)(\s*\$.*)?$', found.group(0))
        if not match:
            raise ValueError(f'divm in {netlist} has no device {name}')
        nets = [STAGE_NETS.get(net.lower()) for net in match.groups()[:4]]
        if None in nets:
            raise ValueError(f'divm device {name} has a net outside its output stage')
        lines.append(f'{name}_copy {" ".join(nets)} {match.group(5).strip()}')
    return lines


def drivers(env, ref_rises, fb_rises):
    """ref from a 200 ohm source and fb from a copy of the divider's output stage, each with its wire."""
    return [
        '* reference through its 200 ohm source',
        clock('ref', ref_rises, env.vdd, 'ref_src'),
        'rref ref_src ref 200',
        f'cwire_ref ref 0 {WIRES["ref"]}',
        '',
        '* fb from the divider output stage, its q3 driven by kit inverters',
        clock('fb', fb_rises, env.vdd, 'fb_src'),
        deck.driver('fb', output='fb_q3').rstrip(),
        *divider_stage(env.netlist),
        f'cwire_fb fb 0 {WIRES["fb"]}',
    ]


def detector_deck(env, header, title, ref_rises, fb_rises, vctrl, selection, stop, max_step, vectors, *, cell,
                  hold=False, start=None, data='transient.txt', options='method=trap reltol=1e-4 klu'):
    """pfd driving the pump with its buffer, references and filter, the filter's current through vcharge.

    hold keeps the pump on hold throughout, start maps nodes to the volts that the
    operating point holds them at, and options are the transient's simulator options.
    """
    if cell not in CELLS:
        raise ValueError(f'no detector and pump deck for cell {cell}')
    separate = cell == 'pfd'
    lines = [
        *deck.head(title, header, env.netlist, deck.STANDARD_CELLS, options=options),
        '',
        f'vsupply vdd 0 {env.vdd}',
        *([f'vdetector vdd_pfd 0 {env.vdd}'] if separate else []),
        f'vdrv vdrv 0 {env.vdd}',
        '',
        *drivers(env, ref_rises, fb_rises),
        '',
    ]
    pins = {'nsel0': selection & 1, 'nsel1': selection >> 1, 'hold': int(hold), 'preset': 0, 'pd': 0}
    for name, level in pins.items():
        lines.append(deck.logic_input(name, deck.wave([(0, level * env.vdd)])).rstrip())
    wires = {**(OUTPUT_WIRES if separate else {}), **WIRES}
    lines += [
        '',
        '* blocks as placed on the chip',
        'xbias pd nbias pbias vdd 0 bias',
        'xiref pd 0 0 0 vdd 0 nbias iunit ifix vdd 0 iref',
        *CELLS[cell],
        'vcharge pump vctrl 0',
        'xlpf vctrl preset 0 vdd 0 lpf',
        '',
        '* ring i_fix input as the iref load, and the wires',
        deck.ring_fix_input('ifix'),
        *(f'cwire_{net} {net} 0 {load}' for net, load in wires.items() if net not in ('ref', 'fb')),
        f'.ic v(vctrl)={vctrl:.6g} v(xlpf.c1top)={vctrl:.6g}',
        *(f'.ic v({node})={volts:.6g}' for node, volts in (start or {}).items()),
        '',
        *deck.control(
            f'tran 1p {stop:.6g} 0 {max_step:.6g}',
            f'wrdata {data} {" ".join(vectors)}',
        ),
    ]
    return '\n'.join(lines) + '\n'


def align_deck(env, header):
    """Both drivers into a bare pfd, one edge each from coincident sources."""
    return '\n'.join([
        *deck.head('pfd driver delays', header, env.netlist, deck.STANDARD_CELLS, options='method=trap reltol=1e-4'),
        '',
        f'vsupply vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        '',
        *drivers(env, [FIRST_EDGE], [FIRST_EDGE]),
        'xpfd ref fb up upb dn dnb vdd 0 pfd',
        *(f'cwire_{net} {net} 0 {load}' for net, load in OUTPUT_WIRES.items()),
        '',
        *deck.control(
            f'tran 1p {ALIGN_STOP:.6g} 0 {MAX_STEP:.6g}',
            'wrdata align.txt v(ref) v(fb)',
        ),
    ]) + '\n'


def fb_advance(env, header, folder):
    """How much earlier the fb source must switch for its pin to cross with ref's."""
    spice.run(align_deck(env, header), folder, 'align')
    table = measure.read_table(Path(folder) / 'align.txt')
    level = env.vdd / 2
    crossings = [pump_measure.first_rise(table['time'], table[f'v({pin})'], level, 0, ALIGN_STOP)
                 for pin in ('ref', 'fb')]
    return crossings[1] - crossings[0]


def cycle_edges(table, vdd, rises):
    """Pin crossings of ref and fb in each cycle."""
    t = table['time']
    level = vdd / 2
    windows = [(rise - PERIOD / 4, rise + PERIOD / 4) for rise in rises]
    ref = np.array([pump_measure.first_rise(t, table['v(ref)'], level, *window) for window in windows])
    fb = np.array([pump_measure.first_rise(t, table['v(fb)'], level, *window) for window in windows])
    return ref, fb


def transient_figures(table, vdd, rises, both):
    """Detector figures from the measured cycles, which follow the settling ones in the order of CASES."""
    t = table['time']
    level = vdd / 2
    measured = rises[SETTLING:]
    ref_pins, fb_pins = cycle_edges(table, vdd, measured)
    start = measured[0] - PERIOD / 4
    up_rises, up_widths = measure.pulses(t, table['v(up)'], level, start, len(measured))
    dn_rises, dn_widths = measure.pulses(t, table['v(dn)'], level, start, len(measured))
    case = np.array([name for name, _ in CASES for _ in range(MEASURED)])
    zero = case == 'zero'

    figures = {}
    up_width, dn_width, smaller, larger = pump_measure.width_bounds(up_widths[zero], dn_widths[zero])
    figures['up_width_ps'] = up_width * 1e12
    figures['dn_width_ps'] = dn_width * 1e12
    figures['reset_min_ps'] = smaller * 1e12
    figures['reset_max_ps'] = larger * 1e12

    # each output's delay from its own pin, so a residual pin error does not enter
    figures['delay_match_ps'] = np.mean((up_rises - ref_pins)[zero] - (dn_rises - fb_pins)[zero]) * 1e12
    figures['pin_error_ps'] = np.mean((fb_pins - ref_pins)[zero]) * 1e12
    figures['skew_ps'] = max(measure.complement_skew(t, table[f'v({true})'], table[f'v({complement})'], level, start)
                             for true, complement in COMPLEMENTS) * 1e12
    for name, key in (('lag', 'width_diff_20ps_ps'), ('lead', 'width_diff_m20ps_ps')):
        figures[key] = np.mean((up_widths - dn_widths)[case == name]) * 1e12

    peaks = measure.window_peaks(t, table[f'v({both})'], measured[zero] - PERIOD / 4, PERIOD / 2)
    figures['and_peak_v'] = float(np.min(peaks))
    return figures


def threshold_deck(env, header):
    # the and level is read at 1 uA, about the pass device's threshold
    # current, because unloaded it creeps on towards vdd by leakage
    return '\n'.join([
        *deck.head('pfd reset threshold margin', header, env.netlist),
        '',
        f'vsupply vdd 0 {env.vdd}',
        'xlevel 0 0 up1 upb1 dn1 dnb1 vdd 0 pfd',
        f'vupq xlevel.ref_qa 0 {env.vdd}',
        f'vdnq xlevel.fb_qa 0 {env.vdd}',
        'vupqb xlevel.ref_qb 0 0',
        'vdnqb xlevel.fb_qb 0 0',
        'iload xlevel.both 0 1u',
        'xinput 0 0 up2 upb2 dn2 dnb2 vdd 0 pfd',
        'vsweep xinput.both 0 0',
        '',
        *deck.control(
            f'dc vsweep 0 {env.vdd} 5m',
            'meas dc and_high find v(xlevel.both) at=0',
            f'meas dc reset_threshold when v(xinput.rst1)={env.vdd / 2}',
        ),
    ]) + '\n'


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--crossing', action='store_true',
                        help='rerun the given corner at -40 C')
    crossing = parser.parse_args().crossing

    env = spice.environment()
    folder = Path(env.folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = deck.header_at(env.header, -40, folder / 'header_cold.spice') if crossing else env.header
    net, wiring = detector_wiring(env.netlist)

    advance = fb_advance(env, header, folder)
    errors = [0.0] * SETTLING + [error for _, error in CASES for _ in range(MEASURED)]
    rises = edge_times(len(errors))
    fb_rises = [rise + error - advance for rise, error in zip(rises, errors)]
    stop = rises[-1] + PERIOD / 2
    # the detector as drawn, in its cell with the pump; its supply is the cell's, so no detector power
    both = and_node(env.netlist)
    vectors = ['v(ref)', 'v(fb)', 'v(up)', 'v(upb)', 'v(dn)', 'v(dnb)', f'v({both})']
    spice.run(detector_deck(env, header, 'pfd driving the pump at zero and +-20 ps error', rises, fb_rises,
                            MID_VCTRL, SELECTION, stop, MAX_STEP, vectors, cell='pfdcp'), folder, 'transient')
    figures = transient_figures(measure.read_table(folder / 'transient.txt'), env.vdd, rises, both)

    log = spice.run(threshold_deck(env, header), folder, 'threshold')
    levels = spice.measures(log, required=('and_high', 'reset_threshold'))
    figures['and_high_v'] = levels['and_high']
    figures['reset_threshold_v'] = levels['reset_threshold']
    figures['and_margin_mv'] = (levels['and_high'] - levels['reset_threshold']) * 1e3

    figures['wiring_max_ff'] = wiring * 1e15
    print(f'largest detector wiring on {net}, {wiring * 1e15:.2f} fF')
    measure.print_figures(figures, digits=4)


if __name__ == '__main__':
    bench.run(main, 'pfd')
