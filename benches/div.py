from functools import partial
from pathlib import Path

import numpy as np

from aurtx import bench, deck, measure, spice, vco_measure

RING_PERIOD = 1.25e-9
VECTORS = ('ring', 'rst', 'd2', 'fb', 'clk_out', 'clk_en')
MODULI = {0: 12, 1: 14, 2: 16}

# above the fastest ring of any corner, band 0 with vctrl at the supply
TOP_RATE = 2.6e9

# runs that only count edges take 25 steps a period, since the step control resolves each edge
COUNT_STEPS = 25
# the power-up run spends a microsecond on the supply ramp, where nothing switches
POWERUP_STEPS = 10

# counter state q0 q1 q2 q3 = 0 1 0 1 lies outside the counting cycle of every modulus, and at nsel 2 it is the
# state furthest from it
UPSET = (0, 1, 0, 1)
RECOVERY_LIMIT = 32

# divm resets one counter clock before q3 rises, so fb first rises on the first ring edge after release
FIRST_EDGE_CYCLES = 1

# power-up: the supply ramps from 0 with rst asserted and clk_en low, and the ring starts once it is up
RAMP = 1e-6
RING_START = RAMP + 20e-9
QUIET_FRACTION = 0.1

# A ring stopped high in reset can leave div2's dynamic node floating low, so that div2's output and the counter
# clock are high when rst falls. The ring starts only after the release.
HELD_RELEASE = 5e-9
HELD_START = 10e-9


def release_time(period):
    """Reset falls a quarter period after a ring rising edge, well clear of the next one."""
    return 4 * period + period / 4


def upset_conditions(state, vdd):
    """Initial conditions that load a counter state into both latches of every divm flop, with div2 low."""
    lines = ['.ic v(xdiv2.q)=0']
    for index, bit in enumerate(state):
        high, low = bit * vdd, (1 - bit) * vdd
        lines.append(f'.ic v(xdivm.q{index})={high:g} v(xdivm.c{index})={low:g} v(xdivm.qn{index})={low:g}')
        lines.append(f'.ic v(xdivm.a{index})={high:g} v(xdivm.e{index})={high:g} v(xdivm.b{index})={low:g}')
    return '\n'.join(lines)


def supply(name, vdd, ramp):
    if ramp is None:
        return f'{name} {name} 0 {vdd}'
    return f'{name} {name} 0 pwl(0 0 {ramp:.15g} {vdd})'


def bench_deck(env, title, period, stop, nsel, clk_en_edges=(), upset=None, steps_per_period=200,
               ramp=None, clock_start=0.0, release_at=None, ring_idle=0, conditions=''):
    half = period / 2
    if release_at is None:
        release_at = clock_start + release_time(period)
    if upset is None:
        reset = deck.inverted_input('rst', deck.steps(1, [release_at]), env.vdd) + conditions
    else:
        reset = deck.inverted_input('rst', [(0.0, 0)], env.vdd) + upset_conditions(upset, env.vdd) + '\n'
    levels = (0, env.vdd) if ring_idle == 0 else (env.vdd, 0)
    tmax = period / steps_per_period
    clock_cells = ('sky130_fd_sc_hd__inv_1', 'sky130_fd_sc_hd__inv_2')
    parts = [
        *deck.head(title, env.header, env.netlist, deck.STANDARD_CELLS, options='method=trap klu'),
        '',
        supply('vbench', env.vdd, ramp),
        supply('vdut', env.vdd, ramp),
        '',
        '* ring clock instrument, 80 ps source edges into a kit inverter chain',
        f'vclk clk_src 0 pulse({levels[0]} {levels[1]} {clock_start:.15g} 80p 80p {half - 80e-12:.15g} {period:.15g})',
        deck.driver('clk', supply='vbench', cells=clock_cells, resistance='100', output='ring').rstrip('\n'),
        'cring ring 0 5f',
        '',
        '* controls',
        reset,
        deck.inverted_input('nsel0', [(0.0, nsel & 1)], env.vdd),
        deck.inverted_input('nsel1', [(0.0, nsel >> 1 & 1)], env.vdd),
        deck.inverted_input('clk_en', deck.steps(0, clk_en_edges), env.vdd),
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
        *deck.control(
            f'tran 1p {stop:.15g} 0 {tmax:.15g}',
            'wrdata waves.txt ' + ' '.join(f'v({name})' for name in VECTORS) + ' i(vdut)',
        ),
    ]
    return '\n'.join(parts) + '\n'


def peak(v):
    """Highest sample of a record."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) == 0 or not np.all(np.isfinite(v)):
        raise ValueError('samples are empty or not finite')
    return float(v.max())


def starts_cleanly(clock_edges, divided_edges, released, modulus, first):
    """Whether the divided clock stays low until released, first rises after a count of clock edges within first
    (least, most), and then holds modulus clock edges a period.

    A divided clock that never rises gives False, since that is a result of the check.
    """
    counts = measure.cycle_counts(clock_edges, divided_edges)
    clock_edges, divided_edges = np.asarray(clock_edges, dtype=float), np.asarray(divided_edges, dtype=float)
    if len(divided_edges) == 0 or divided_edges[0] <= released:
        return False
    cycles = np.count_nonzero((clock_edges > released) & (clock_edges < divided_edges[0]))
    least, most = first
    return bool(least <= cycles <= most and len(counts) >= 3 and np.all(counts == modulus))


def simulate(env, name, *args, **kwargs):
    folder = Path(env.folder) / name
    spice.run(bench_deck(env, *args, **kwargs), folder, name)
    return measure.read_table(folder / 'waves.txt')


def simulate_all(env, runs):
    """Tables of the runs, a name mapped to the arguments of bench_deck, run side by side."""
    tables = spice.side_by_side(*(partial(simulate, env, name, *args, **kwargs)
                                  for name, (args, kwargs) in runs.items()))
    return dict(zip(runs, tables))


def rises(table, name, vdd):
    return measure.edges(table['time'], table[f'v({name})'], vdd / 2)


def release(table, vdd):
    falls = measure.edges(table['time'], table['v(rst)'], vdd / 2, rising=False)
    if len(falls) != 1:
        raise ValueError(f'rst fell {len(falls)} times, not once')
    return falls[0]


def divides(table, vdd, modulus):
    counted = measure.divides_by(rises(table, 'ring', vdd), rises(table, 'fb', vdd), modulus)
    swings = measure.full_swing(table['v(fb)'][table['time'] > release(table, vdd)], vdd)
    return int(counted and swings)


def main():
    env = spice.environment()
    vdd = env.vdd
    T = RING_PERIOD
    figures = {}

    # nsel 2 with clk_en rising near a ring rising edge and falling near a falling one
    enable_rise = 8 * T
    enable_fall = 52 * T + T / 2
    runs = {'nsel2': (('div bench nsel 2 at 800 MHz with clk_en events', T, 98e-9, 2),
                      {'clk_en_edges': (enable_rise, enable_fall)})}
    for nsel, modulus in ((0, 6), (1, 7)):
        runs[f'nsel{nsel}'] = ((f'div bench nsel {nsel} at 800 MHz', T, release_time(T) + (4 * 2 * modulus + 8) * T,
                                nsel), {'steps_per_period': COUNT_STEPS})

    # every modulus at a rate no band reaches, nsel 0 also at 1.4 GHz
    speeds = {0: (1.4e9, TOP_RATE), 1: (TOP_RATE,), 2: (TOP_RATE,)}
    for nsel, modulus in MODULI.items():
        for speed in speeds[nsel]:
            period = 1 / speed
            stop = release_time(period) + (3 * modulus + 12) * period
            runs[f'speed{nsel}_{speed / 1e6:.0f}'] = ((f'div bench nsel {nsel} at {speed / 1e6:.0f} MHz', period, stop,
                                                      nsel), {'steps_per_period': COUNT_STEPS})

    # a counter upset with rst held low, from a state outside every counting cycle
    for nsel, modulus in MODULI.items():
        runs[f'upset{nsel}'] = ((f'div bench nsel {nsel} at 800 MHz from an upset counter', T,
                                 (RECOVERY_LIMIT + 4 * modulus) * T, nsel),
                                {'upset': UPSET, 'steps_per_period': COUNT_STEPS})

    # power-up at nsel 0, clk_out held low by clk_en and every fb edge counted from release
    runs['powerup'] = (('div bench nsel 0 at 800 MHz from a supply ramp', T, RING_START + release_time(T) + 48 * T, 0),
                       {'ramp': RAMP, 'clock_start': RING_START, 'steps_per_period': POWERUP_STEPS})

    # release with the counter clock held high by div2
    # the ring's first rising edge takes div2's output low, so fb comes one ring edge later
    runs['held'] = (('div bench nsel 2 at 800 MHz released while the ring is stopped high', T, HELD_START + 60 * T, 2),
                    {'clock_start': HELD_START, 'release_at': HELD_RELEASE, 'ring_idle': 1,
                     'conditions': '.ic v(xdiv2.b)=0\n', 'steps_per_period': COUNT_STEPS})

    slow = 1 / 200e6
    runs['slow'] = (('div bench nsel 2 at 200 MHz', slow, release_time(slow) + 72 * slow, 2),
                    {'steps_per_period': COUNT_STEPS})

    tables = simulate_all(env, runs)

    main_run = tables['nsel2']
    t = main_run['time']
    ring, fb = rises(main_run, 'ring', vdd), rises(main_run, 'fb', vdd)
    figures['ratio_nsel2'] = measure.division_ratio(ring, fb)

    cycles, delay = measure.first_output(ring, fb, release(main_run, vdd))
    figures['first_edge_cycles'] = cycles
    figures['fb_delay_ps'] = delay * 1e12

    shares = measure.phase_lengths(t, main_run['v(clk_out)'], vdd / 2) / T
    figures['gate_min_phase_pct'] = 100 * float(shares.min())
    figures['clk_out_swing_pct'] = 100 * measure.swing(t, main_run['v(clk_out)'], vdd / 2) / vdd

    # power over two whole fb periods with the gate open
    start = enable_rise + 6 * T
    figures['power_mw'] = 1e3 * measure.average_power(t, -main_run['i(vdut)'], vdd, start, start + 32 * T)

    counted = {2: [(1 / T, divides(main_run, vdd, 16))]}
    for nsel, modulus in ((0, 6), (1, 7)):
        table = tables[f'nsel{nsel}']
        figures[f'ratio_nsel{nsel}'] = measure.division_ratio(rises(table, 'ring', vdd), rises(table, 'fb', vdd))
        counted[nsel] = [(1 / T, divides(table, vdd, 2 * modulus))]

    for nsel, modulus in MODULI.items():
        for speed in speeds[nsel]:
            counted[nsel].append((speed, divides(tables[f'speed{nsel}_{speed / 1e6:.0f}'], vdd, modulus)))
        figures[f'fastest_mhz_nsel{nsel}'] = round(vco_measure.fastest_counted(counted[nsel]) / 1e6)
    figures['ok_1400mhz'] = dict(counted[0])[1.4e9]

    recovered = []
    for nsel, modulus in MODULI.items():
        table = tables[f'upset{nsel}']
        cycles = vco_measure.recovery_cycles(rises(table, 'ring', vdd), rises(table, 'fb', vdd), modulus)
        recovered.append(cycles is not None and cycles <= RECOVERY_LIMIT)
        if cycles is not None:
            figures[f'recovery_cycles_nsel{nsel}'] = cycles
    figures['recovers'] = int(all(recovered))

    table = tables['powerup']
    highest = peak(table['v(clk_out)'])
    figures['powerup_clk_out_peak_pct'] = 100 * highest / vdd
    figures['powerup_counts'] = int(starts_cleanly(rises(table, 'ring', vdd), rises(table, 'fb', vdd),
                                                   release(table, vdd), 12, (FIRST_EDGE_CYCLES, FIRST_EDGE_CYCLES)))
    figures['powerup_ok'] = int(highest < QUIET_FRACTION * vdd and figures['powerup_counts'])

    table = tables['held']
    figures['held_release_ok'] = int(starts_cleanly(rises(table, 'ring', vdd), rises(table, 'fb', vdd),
                                                    release(table, vdd), 16,
                                                    (FIRST_EDGE_CYCLES, FIRST_EDGE_CYCLES + 1)))

    figures['ok_200mhz'] = divides(tables['slow'], vdd, 16)

    measure.print_figures(figures)


if __name__ == '__main__':
    bench.run(main, 'div')
