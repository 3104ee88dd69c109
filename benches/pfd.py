import argparse
from pathlib import Path

import numpy as np

from aurtx import bench, deck, measure, spice

PERIOD = 20e-9
FIRST_EDGE = 5e-9
SKIPPED = 2
MEASURED = 5
STOP = FIRST_EDGE + (SKIPPED + MEASURED) * PERIOD
MAX_STEP = 5e-12
CASES = (('zero', 0.0), ('lag', 20e-12), ('lead', -20e-12))
OUTPUTS = ('up', 'upb', 'dn', 'dnb')


def load(node):
    return (
        deck.transistor(f'xn{node}', 0, node, 0, 0, 'nfet_01v8', 2, 0.15) + '\n'
        + deck.transistor(f'xp{node}', 'vdrv', node, 'vdrv', 'vdrv', 'pfet_01v8', 4, 0.15) + '\n'
        + f'c{node} {node} 0 5f\n'
    )


def pulse(vdd, delay):
    return f'pulse(0 {vdd} {delay:.15g} 200p 200p 9.8n 20n)'


def transient_deck(env, header):
    parts = [
        *deck.head('pfd transient at zero and +-20 ps error', header, env.netlist, deck.STANDARD_CELLS,
                   options='method=trap reltol=1e-4'),
        '',
        f'vdrv vdrv 0 {env.vdd}',
        f'vref ref_src 0 {pulse(env.vdd, FIRST_EDGE)}',
    ]
    vectors = []
    for name, error in CASES:
        parts += [
            '',
            f'* {name}',
            f'vfb_{name} fb_{name}_src 0 {pulse(env.vdd, FIRST_EDGE + error)}',
            f'vsupply_{name} vdd_{name} 0 {env.vdd}',
            deck.driver(f'ref_{name}', 'ref_src') + deck.driver(f'fb_{name}'),
            f'xdut_{name} ref_{name} fb_{name} up_{name} upb_{name} dn_{name} dnb_{name} vdd_{name} 0 pfd',
        ]
        parts += [load(f'{output}_{name}') for output in OUTPUTS]
        vectors += [f'v({output}_{name})' for output in OUTPUTS]
    vectors += ['v(xdut_zero.both)', 'i(vsupply_zero)']

    parts += deck.control(
        f'tran 1p {STOP:.15g} 0 {MAX_STEP:.15g}',
        f'wrdata transient.txt {" ".join(vectors)}',
    )
    return '\n'.join(parts) + '\n'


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
            f'dc vsweep 0 {env.vdd} 1m',
            'meas dc and_high find v(xlevel.both) at=0',
            f'meas dc reset_threshold when v(xinput.rst1)={env.vdd / 2}',
        ),
    ]) + '\n'


def transient_figures(table, vdd):
    time = table['time']
    level = vdd / 2
    start = FIRST_EDGE + SKIPPED * PERIOD - PERIOD / 4
    figures = {}
    widths = {}
    for name, _ in CASES:
        up_rises, up_widths = measure.pulses(time, table[f'v(up_{name})'], level, start, MEASURED)
        dn_rises, dn_widths = measure.pulses(time, table[f'v(dn_{name})'], level, start, MEASURED)
        widths[name] = up_widths - dn_widths
        if name == 'zero':
            figures['up_width_ps'] = np.mean(up_widths) * 1e12
            figures['dn_width_ps'] = np.mean(dn_widths) * 1e12
            figures['reset_pulse_ps'] = max(figures['up_width_ps'], figures['dn_width_ps'])
            figures['delay_match_ps'] = np.mean(up_rises - dn_rises) * 1e12
            figures['skew_ps'] = max(
                measure.complement_skew(time, table[f'v(up_{name})'], table[f'v(upb_{name})'], level, start),
                measure.complement_skew(time, table[f'v(dn_{name})'], table[f'v(dnb_{name})'], level, start),
            ) * 1e12
    figures['width_diff_20ps_ps'] = np.mean(widths['lag']) * 1e12
    figures['width_diff_m20ps_ps'] = np.mean(widths['lead']) * 1e12

    cycles = FIRST_EDGE + np.arange(SKIPPED, SKIPPED + MEASURED) * PERIOD
    peaks = measure.window_peaks(time, table['v(xdut_zero.both)'], cycles, PERIOD / 2)
    figures['and_peak_v'] = float(np.min(peaks))

    stop = start + MEASURED * PERIOD
    figures['power_uw'] = -measure.average_power(time, table['i(vsupply_zero)'], vdd, start, stop) * 1e6
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--crossing', action='store_true',
                        help='rerun the given corner at -40 C')
    crossing = parser.parse_args().crossing

    env = spice.environment()
    Path(env.folder).mkdir(parents=True, exist_ok=True)
    header = deck.header_at(env.header, -40, Path(env.folder) / 'header_cold.spice') if crossing else env.header

    spice.run(transient_deck(env, header), env.folder, 'transient')
    figures = transient_figures(measure.read_table(Path(env.folder) / 'transient.txt'), env.vdd)

    log = spice.run(threshold_deck(env, header), env.folder, 'threshold')
    levels = spice.measures(log, required=('and_high', 'reset_threshold'))
    figures['and_high_v'] = levels['and_high']
    figures['reset_threshold_v'] = levels['reset_threshold']
    figures['and_margin_mv'] = (levels['and_high'] - levels['reset_threshold']) * 1e3

    measure.print_figures(figures, digits=4)


if __name__ == '__main__':
    bench.run(main, 'pfd')
