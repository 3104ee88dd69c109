from pathlib import Path

from aurtx import bench, deck, measure, spice

RING_PERIOD = 1.25e-9
VECTORS = ('ring', 'rst', 'd2', 'fb', 'clk_out', 'clk_en')


def release_time(period):
    """Reset falls a quarter period after a ring rising edge, well clear of the next one."""
    return 4 * period + period / 4


def bench_deck(env, title, period, stop, nsel, clk_en_edges=()):
    half = period / 2
    tmax = period / 200
    clock_cells = ('sky130_fd_sc_hd__inv_1', 'sky130_fd_sc_hd__inv_2')
    parts = [
        *deck.head(title, env.header, env.netlist, deck.STANDARD_CELLS),
        '',
        f'vbench vbench 0 {env.vdd}',
        f'vdut vdut 0 {env.vdd}',
        '',
        '* ring clock instrument, 80 ps source edges into a kit inverter chain',
        f'vclk clk_src 0 pulse(0 {env.vdd} 0 80p 80p {half - 80e-12:.15g} {period:.15g})',
        deck.driver('clk', supply='vbench', cells=clock_cells, resistance='100', output='ring').rstrip('\n'),
        'cring ring 0 5f',
        '',
        '* controls',
        deck.inverted_input('rst', deck.steps(1, [release_time(period)]), env.vdd),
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


def simulate(env, name, *args, **kwargs):
    folder = Path(env.folder) / name
    spice.run(bench_deck(env, *args, **kwargs), folder, name)
    return measure.read_table(folder / 'waves.txt')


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
    main_run = simulate(env, 'nsel2', 'div bench nsel 2 at 800 MHz with clk_en events',
                        T, 98e-9, 2, clk_en_edges=(enable_rise, enable_fall))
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

    for nsel, modulus in ((0, 6), (1, 7)):
        table = simulate(env, f'nsel{nsel}', f'div bench nsel {nsel} at 800 MHz',
                         T, release_time(T) + (5 * 2 * modulus + 8) * T, nsel)
        figures[f'ratio_nsel{nsel}'] = measure.division_ratio(rises(table, 'ring', vdd), rises(table, 'fb', vdd))

    fast = 1 / 1.4e9
    table = simulate(env, 'fast', 'div bench nsel 0 at 1.4 GHz', fast, release_time(fast) + 70 * fast, 0)
    figures['ok_1400mhz'] = divides(table, vdd, 12)

    slow = 1 / 200e6
    table = simulate(env, 'slow', 'div bench nsel 2 at 200 MHz', slow, release_time(slow) + 72 * slow, 2)
    figures['ok_200mhz'] = divides(table, vdd, 16)

    measure.print_figures(figures)


if __name__ == '__main__':
    bench.run(main, 'div')
