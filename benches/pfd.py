import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from aurtx import measure as measures
from aurtx import spice

PERIOD = 20e-9
FIRST_EDGE = 5e-9
SKIPPED = 2
MEASURED = 5
STOP = FIRST_EDGE + (SKIPPED + MEASURED) * PERIOD
MAX_STEP = 5e-12
CASES = (('zero', 0.0), ('lag', 20e-12), ('lead', -20e-12))
OUTPUTS = ('up', 'upb', 'dn', 'dnb')
CELLS = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'


def junction(width):
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return f'ad={area} as={area} pd={perimeter} ps={perimeter}'


def driver(name, source):
    return (
        f'r{name} {source} {name}_a 1k\n'
        f'x{name}1 {name}_a 0 0 vdrv vdrv {name}_b sky130_fd_sc_hd__inv_1\n'
        f'x{name}2 {name}_b 0 0 vdrv vdrv {name} sky130_fd_sc_hd__inv_1\n'
    )


def load(node):
    return (
        f'xn{node} 0 {node} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 {junction(2)}\n'
        f'xp{node} vdrv {node} vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 {junction(4)}\n'
        f'c{node} {node} 0 5f\n'
    )


def pulse(vdd, delay):
    return f'pulse(0 {vdd} {delay:.15g} 200p 200p 9.8n 20n)'


def transient_deck(env, header):
    parts = [
        'pfd transient at zero and +-20 ps error',
        f'.include {header}',
        f'.include {env.netlist}',
        f'.include {CELLS}',
        '.option method=trap reltol=1e-4',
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
            driver(f'ref_{name}', 'ref_src') + driver(f'fb_{name}', f'fb_{name}_src'),
            f'xdut_{name} ref_{name} fb_{name} up_{name} upb_{name} dn_{name} dnb_{name} vdd_{name} 0 pfd',
        ]
        parts += [load(f'{output}_{name}') for output in OUTPUTS]
        vectors += [f'v({output}_{name})' for output in OUTPUTS]
    vectors += ['v(xdut_zero.both)', 'i(vsupply_zero)']

    parts += [
        '.control',
        'set num_threads=1',
        f'tran 1p {STOP:.15g} 0 {MAX_STEP:.15g}',
        'set wr_vecnames',
        'set wr_singlescale',
        f'wrdata transient.txt {" ".join(vectors)}',
        '.endc',
        '.end',
    ]
    return '\n'.join(parts) + '\n'


def threshold_deck(env, header):
    # the and level is read at 1 uA, about the pass device's threshold
    # current, because unloaded it creeps on towards vdd by leakage
    return '\n'.join([
        'pfd reset threshold margin',
        f'.include {header}',
        f'.include {env.netlist}',
        '.option method=trap',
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
        '.control',
        'set num_threads=1',
        f'dc vsweep 0 {env.vdd} 1m',
        'meas dc and_high find v(xlevel.both) at=0',
        f'meas dc reset_threshold when v(xinput.rst1)={env.vdd / 2}',
        '.endc',
        '.end',
    ]) + '\n'


def pulses(time, value, level, start):
    rises = measures.edges(time, value, level, rising=True)
    falls = measures.edges(time, value, level, rising=False)
    rises = rises[rises > start]
    if len(rises) != MEASURED:
        raise RuntimeError(f'{len(rises)} rising edges after {start:g} s, expected {MEASURED}')
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise RuntimeError(f'pulse rising at {rise:g} s never falls')
        widths.append(later[0] - rise)
    return rises, np.array(widths)


def skew(time, true, complement, level, start):
    lags = []
    for rising in (True, False):
        edges = measures.edges(time, true, level, rising=rising)
        edges = edges[edges > start]
        opposite = measures.edges(time, complement, level, rising=not rising)
        for edge in edges:
            nearest = opposite[np.argmin(np.abs(opposite - edge))]
            lags.append(nearest - edge)
    return max(abs(lag) for lag in lags)


def measure(table, vdd):
    time = table['time']
    level = vdd / 2
    start = FIRST_EDGE + SKIPPED * PERIOD - PERIOD / 4
    figures = {}
    widths = {}
    for name, _ in CASES:
        up_rises, up_widths = pulses(time, table[f'v(up_{name})'], level, start)
        dn_rises, dn_widths = pulses(time, table[f'v(dn_{name})'], level, start)
        widths[name] = up_widths - dn_widths
        if name == 'zero':
            figures['up_width_ps'] = np.mean(up_widths) * 1e12
            figures['dn_width_ps'] = np.mean(dn_widths) * 1e12
            figures['reset_pulse_ps'] = max(figures['up_width_ps'], figures['dn_width_ps'])
            figures['delay_match_ps'] = np.mean(up_rises - dn_rises) * 1e12
            figures['skew_ps'] = max(
                skew(time, table[f'v(up_{name})'], table[f'v(upb_{name})'], level, start),
                skew(time, table[f'v(dn_{name})'], table[f'v(dnb_{name})'], level, start),
            ) * 1e12
    figures['width_diff_20ps_ps'] = np.mean(widths['lag']) * 1e12
    figures['width_diff_m20ps_ps'] = np.mean(widths['lead']) * 1e12

    peaks = [np.max(table['v(xdut_zero.both)'][(time >= edge) & (time < edge + PERIOD / 2)])
             for edge in FIRST_EDGE + np.arange(SKIPPED, SKIPPED + MEASURED) * PERIOD]
    figures['and_peak_v'] = min(peaks)

    stop = start + MEASURED * PERIOD
    figures['power_uw'] = -measures.average_power(time, table['i(vsupply_zero)'], vdd, start, stop) * 1e6
    return figures


def cold_header(env):
    text = Path(env.header).read_text()
    text, count = re.subn(r'^\.temp\s+\S+', '.temp -40', text, flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError(f'{env.header} has {count} .temp lines, expected 1')
    path = Path(env.folder) / 'header_cold.spice'
    path.write_text(text)
    return str(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--crossing', action='store_true',
                        help='rerun the given corner at -40 C')
    crossing = parser.parse_args().crossing

    env = spice.environment()
    Path(env.folder).mkdir(parents=True, exist_ok=True)
    header = cold_header(env) if crossing else env.header

    spice.run(transient_deck(env, header), env.folder, 'transient')
    figures = measure(measures.read_table(Path(env.folder) / 'transient.txt'), env.vdd)

    log = spice.run(threshold_deck(env, header), env.folder, 'threshold')
    levels = spice.measures(log, required=('and_high', 'reset_threshold'))
    figures['and_high_v'] = levels['and_high']
    figures['reset_threshold_v'] = levels['reset_threshold']
    figures['and_margin_mv'] = (levels['and_high'] - levels['reset_threshold']) * 1e3

    for name, value in figures.items():
        if not np.isfinite(value):
            raise RuntimeError(f'{name} is not finite')
        print(f'{name} = {value:.4g}')


if __name__ == '__main__':
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f'pfd bench failed: {error}', file=sys.stderr)
        sys.exit(1)
