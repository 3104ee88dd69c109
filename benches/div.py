import os
import sys
from pathlib import Path

import numpy as np

from aurtx import measure, spice

CELLS = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'
RING_PERIOD = 1.25e-9
VECTORS = ('ring', 'rst', 'd2', 'fb', 'clk_out', 'clk_en')


def source(name, points, vdd):
    """Instrument drive through 1 kohm and a kit inverter, so the source is the complement."""
    if len(points) == 1:
        wave = f'dc {vdd * (1 - points[0][1]):.15g}'
    else:
        wave = 'pwl(' + ' '.join(f'{time:.15g} {vdd * (1 - level):.15g}' for time, level in points) + ')'
    return (
        f'v{name} {name}_src 0 {wave}\n'
        f'r{name} {name}_src {name}_a 1k\n'
        f'x{name} {name}_a 0 0 vbench vbench {name} sky130_fd_sc_hd__inv_1\n'
    )


def steps(start, edges):
    """PWL points with 200 ps edges, each edge centred on its time."""
    points = [(0.0, start)]
    level = start
    for time in edges:
        points += [(time - 100e-12, level), (time + 100e-12, 1 - level)]
        level = 1 - level
    return points


def release_time(period):
    """Reset falls a quarter period after a ring rising edge, well clear of the next one."""
    return 4 * period + period / 4


def deck(env, title, period, stop, nsel, clk_en_edges=()):
    half = period / 2
    tmax = period / 200
    parts = [
        title,
        f'.include {env.header}',
        f'.include {env.netlist}',
        f'.include {CELLS}',
        '.option method=trap',
        '',
        f'vbench vbench 0 {env.vdd}',
        f'vdut vdut 0 {env.vdd}',
        '',
        '* ring clock instrument, 80 ps source edges into a kit inverter chain',
        f'vclk clk_src 0 pulse(0 {env.vdd} 0 80p 80p {half - 80e-12:.15g} {period:.15g})',
        'rclk clk_src clk_a 100',
        'xclk1 clk_a 0 0 vbench vbench clk_b sky130_fd_sc_hd__inv_1',
        'xclk2 clk_b 0 0 vbench vbench ring sky130_fd_sc_hd__inv_2',
        'cring ring 0 5f',
        '',
        '* controls',
        source('rst', steps(1, [release_time(period)]), env.vdd),
        source('nsel0', [(0.0, nsel & 1)], env.vdd),
        source('nsel1', [(0.0, nsel >> 1 & 1)], env.vdd),
        source('clk_en', steps(0, clk_en_edges), env.vdd),
        '',
        '* blocks and their loads',
        'xdiv2 ring rst d2 vdut 0 div2',
        'cd2 d2 0 5f',
        'xdivm d2 nsel0 nsel1 rst fb vdut 0 divm',
        'cfb fb 0 10f',
        'xfbload fb 0 0 vbench vbench fb_load sky130_fd_sc_hd__inv_2',
        'xclkout ring clk_en rst clk_out vdut 0 clkout',
        'cclk_out clk_out 0 250f',
        '',
        '.control',
        'set num_threads=1',
        f'tran 1p {stop:.15g} 0 {tmax:.15g}',
        'set wr_vecnames',
        'set wr_singlescale',
        'wrdata waves.txt ' + ' '.join(f'v({name})' for name in VECTORS) + ' i(vdut)',
        '.endc',
        '.end',
    ]
    return '\n'.join(parts) + '\n'


def simulate(env, name, *args, **kwargs):
    folder = Path(env.folder) / name
    spice.run(deck(env, *args, **kwargs), folder, name)
    return measure.read_table(folder / 'waves.txt')


def fb_counts(table, vdd):
    """Ring cycles in each fb period after the first fb rise."""
    ring = measure.edges(table['time'], table['v(ring)'], vdd / 2)
    fb = measure.edges(table['time'], table['v(fb)'], vdd / 2)
    return [int(np.count_nonzero((ring > start) & (ring <= end))) for start, end in zip(fb[:-1], fb[1:])]


def ratio(table, vdd, least=3):
    counts = fb_counts(table, vdd)
    if len(counts) < least:
        raise RuntimeError(f'only {len(counts)} fb periods, {least} needed')
    return float(np.mean(counts))


def counts_correctly(table, vdd, expected, least=3):
    counts = fb_counts(table, vdd)
    release = measure.edges(table['time'], table['v(rst)'], vdd / 2, rising=False)[0]
    fb = table['v(fb)'][table['time'] > release]
    full_swing = fb.max() > 0.9 * vdd and fb.min() < 0.1 * vdd
    return int(len(counts) >= least and full_swing and all(count == expected for count in counts))


def phases(t, v, vdd, period):
    """Every output high and low time bounded by two edges, as a share of the period."""
    rises = measure.edges(t, v, vdd / 2)
    falls = measure.edges(t, v, vdd / 2, rising=False)
    times = np.sort(np.concatenate((rises, falls)))
    if len(times) < 3:
        raise RuntimeError('clk_out does not toggle')
    return np.diff(times) / period


def swing(t, v, vdd):
    """Lowest mid-phase level of any high phase less the highest of any low phase."""
    times = np.sort(np.concatenate((measure.edges(t, v, vdd / 2), measure.edges(t, v, vdd / 2, rising=False))))
    levels = np.interp((times[:-1] + times[1:]) / 2, t, v)
    highs, lows = levels[levels > vdd / 2], levels[levels <= vdd / 2]
    if not len(highs) or not len(lows):
        raise RuntimeError('clk_out has no whole high and low phase')
    return highs.min() - lows.max()


def main():
    env = spice.environment()
    vdd = env.vdd
    T = RING_PERIOD
    figures = {}

    # nsel 2 with clk_en rising near a ring rising edge and falling near a falling one
    enable_rise = 8 * T
    enable_fall = 52 * T + T / 2
    main_run = simulate(env, 'nsel2', 'div bench nsel 2 at 800 MHz with clk_en events',
                        T, 98e-9, 2, clk_en_edges=(enable_rise, enable_fall))
    t = main_run['time']
    figures['ratio_nsel2'] = ratio(main_run, vdd)

    ring = measure.edges(t, main_run['v(ring)'], vdd / 2)
    release = measure.edges(t, main_run['v(rst)'], vdd / 2, rising=False)[0]
    first_fb = measure.edges(t, main_run['v(fb)'], vdd / 2)[0]
    driving = ring[(ring > release) & (ring < first_fb)]
    figures['first_edge_cycles'] = len(driving)
    figures['fb_delay_ps'] = (first_fb - driving[-1]) * 1e12

    shares = phases(t, main_run['v(clk_out)'], vdd, T)
    figures['gate_min_phase_pct'] = 100 * float(shares.min())
    figures['clk_out_swing_pct'] = 100 * swing(t, main_run['v(clk_out)'], vdd) / vdd

    # power over two whole fb periods with the gate open
    start = enable_rise + 6 * T
    figures['power_mw'] = 1e3 * measure.average_power(t, -main_run['i(vdut)'], vdd, start, start + 32 * T)

    for nsel, modulus in ((0, 6), (1, 7)):
        table = simulate(env, f'nsel{nsel}', f'div bench nsel {nsel} at 800 MHz',
                         T, release_time(T) + (5 * 2 * modulus + 8) * T, nsel)
        figures[f'ratio_nsel{nsel}'] = ratio(table, vdd)

    fast = 1 / 1.4e9
    table = simulate(env, 'fast', 'div bench nsel 0 at 1.4 GHz', fast, release_time(fast) + 70 * fast, 0)
    figures['ok_1400mhz'] = counts_correctly(table, vdd, 12)

    slow = 1 / 200e6
    table = simulate(env, 'slow', 'div bench nsel 2 at 200 MHz', slow, release_time(slow) + 72 * slow, 2)
    figures['ok_200mhz'] = counts_correctly(table, vdd, 16)

    for name, value in figures.items():
        print(f'{name} = {value:.6g}')


if __name__ == '__main__':
    try:
        main()
    except (RuntimeError, ValueError, IndexError) as error:
        print(f'div bench failed: {error}', file=sys.stderr)
        sys.exit(1)
