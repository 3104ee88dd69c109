import argparse
import csv
import math
import time
from functools import partial
from pathlib import Path

import numpy as np

from aurtx import bench, deck, measure, spice, vco_measure

BANDS = range(16)
LEVELS = [round(0.375 + 0.1 * step, 3) for step in range(11)]
MIDDLE = 0.875
VLOW, VHIGH = 0.45, 1.3
START = 8e-9

# each level holds two rising edges of the slowest band at the slow, cold crossing (about 170 MHz at 0.375 V)
HOLD = 20e-9
SETTLE = 5e-9
TMAX = 10e-12

# klu runs about a quarter faster than the default solver, and its rounding moves the step control's
# choices in the fixed current runs, which shifts ifix_error_pct by about 0.02 points
OPTIONS = 'method=trap klu'
TARGET = 800e6
CENTRE = 700e6
STAGES = range(1, 6)
BITS = range(4)
NODES = [f'xvco.ring{stage}' for stage in STAGES] + [f'xvco.bank{stage}{bit}' for stage in STAGES for bit in BITS]

# the controller holds fast high for 3 us after pd falls and decides the band from about 4.5 us
IFIX_BAND = 15
PD_FALL = 10e-9
FAST_TIME = 3.0e-6
IFIX_TIME = 4.5e-6
IFIX_WINDOW = 30e-9
IFIX_STEP = 50e-12


def circuit(env, band, vctrl_wave, pd_points, fast_points):
    bits = ''.join(deck.inverted_input(f'band{bit}', [(0.0, band >> bit & 1)], env.vdd) for bit in range(4))
    return '\n'.join([
        f'vbench vbench 0 {env.vdd}',
        f'vvco vvco 0 {env.vdd}',
        '',
        '* vctrl instrument',
        f'bctrl vctrl_src 0 {vctrl_wave}' if vctrl_wave.startswith('v =') else f'vctrl vctrl_src 0 {vctrl_wave}',
        'rctrl vctrl_src vctrl 1k',
        'cctrl vctrl 0 1p',
        '',
        '* controls',
        deck.inverted_input('pd', pd_points, env.vdd),
        deck.inverted_input('fast', fast_points, env.vdd),
        bits,
        deck.inverted_input('rst', deck.steps(1, [2e-9]), env.vdd),
        deck.inverted_input('clk_en', [(0.0, 1)], env.vdd),
        '',
        '* references, with the pump input as the load of iunit',
        'xbias pd nbias pbias vbench 0 bias',
        'xiref pd 0 0 0 vbench 0 nbias iunit ifix vbench 0 iref',
        deck.transistor('xunitlow', 'unitmid', 'iunit', 0, 0, 'nfet_01v8', 2, 1),
        deck.transistor('xunithigh', 'iunit', 'iunit', 'unitmid', 0, 'nfet_01v8', 16, 1),
        'cifix ifix 0 20f',
        '',
        '* oscillator and its loads, wires estimated',
        'xvco vctrl band0 band1 band2 band3 ifix fast out vvco 0 vco',
        'cout out 0 10f',
        'xdiv2 out rst half vbench 0 div2',
        'chalf half 0 5f',
        'xclkout out clk_en rst clk_out vbench 0 clkout',
        'cclk_out clk_out 0 250f',
        '',
        # a ring at rest sits on its metastable point, so one node is held low through the operating point
        '.ic v(xvco.ring1)=0',
    ])


def step_limit(band):
    """About 50 time steps a period at the top of each band at the fast corner."""
    return TMAX * (1 + band / 10)


def band_deck(env, band):
    stop = START + HOLD * len(LEVELS) + 1e-9
    vctrl_wave = deck.smooth_staircase(LEVELS, START, HOLD)
    nodes = ' '.join(f'v({node})' for node in NODES)
    return '\n'.join([
        *deck.head(f'vco band {band} sweep at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS,
                   options=OPTIONS),
        '',
        circuit(env, band, vctrl_wave, [(0.0, 0)], [(0.0, 0)]),
        '',
        *deck.control(
            f'save v(out) i(vvco) v(vctrl) {nodes}',
            f'tran 2p {stop:.15g} 0 {step_limit(band):.15g}',
            f'wrdata band{band}.txt v(out) i(vvco) v(vctrl) {nodes}',
        ),
    ]) + '\n'


def fastest_deck(env):
    """Band 0 with vctrl at the supply, beyond anything the pump can drive, for the dividers' speed."""
    stop = START + IFIX_WINDOW
    return '\n'.join([
        *deck.head(f'vco fastest band at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS,
                   options=OPTIONS),
        '',
        circuit(env, 0, f'dc {env.vdd}', [(0.0, 0)], [(0.0, 0)]),
        '',
        *deck.control(
            'save v(out)',
            f'tran 2p {stop:.15g} 0 {step_limit(0):.15g}',
            'wrdata fastest.txt v(out)',
        ),
    ]) + '\n'


def ifix_deck(env, settled):
    """Power-up run, or with settled the same circuit started from its operating point."""
    if settled:
        stop = START + 2 * IFIX_WINDOW
        pd_points, fast_points, name = [(0.0, 0)], [(0.0, 0)], 'settled'
    else:
        stop = PD_FALL + IFIX_TIME
        pd_points, fast_points, name = deck.steps(1, [PD_FALL]), deck.steps(1, [PD_FALL + FAST_TIME]), 'settling'
    return '\n'.join([
        *deck.head(f'vco fixed current {name} at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS,
                   options=OPTIONS),
        '',
        circuit(env, IFIX_BAND, f'dc {MIDDLE}', pd_points, fast_points),
        '',
        *deck.control(
            'save v(out)',
            f'tran 2p {stop:.15g} {stop - IFIX_WINDOW:.15g} {IFIX_STEP:.15g}',
            f'wrdata {name}.txt v(out)',
        ),
    ]) + '\n'


def runs(env, part):
    """(name, deck) of every ngspice run of the part, the longest first so that the runs side by side end together.

    The band sweeps and the fixed current runs are two benches of the sign-off, since a crossing
    that holds only the I_fix settling row needs no band sweep.
    """
    if part == 'ifix':
        return [('settling', ifix_deck(env, False)), ('settled', ifix_deck(env, True))]
    return [
        *((f'band{band}', band_deck(env, band)) for band in BANDS),
        ('fastest', fastest_deck(env)),
    ]


def last_frequency(folder, name, stop, level):
    table = measure.read_table(Path(folder) / f'{name}.txt')
    frequency, _ = measure.window_frequency(table['time'], table['v(out)'], level, stop - IFIX_WINDOW, stop)
    return frequency


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog='benches.vco')
    parser.add_argument('--part', choices=('bands', 'ifix'), required=True,
                        help='the band sweeps with the fastest run, or the fixed current power-up and settled runs')
    return parser.parse_args(argv)


def ifix_figures(folder, level):
    # both runs share one step limit, so the error holds no difference of time steps
    settled = last_frequency(folder, 'settled', START + 2 * IFIX_WINDOW, level)
    early = last_frequency(folder, 'settling', PD_FALL + IFIX_TIME, level)
    return {'error_pct': round(100 * (early / settled - 1), 3)}


def main(argv=None):
    options = arguments(argv)
    env = spice.environment()
    folder = Path(env.folder)
    level = env.vdd / 2

    began = time.process_time()
    clock = time.time()
    seconds = {}
    spice.side_by_side(*(partial(spice.run, text, folder, name, seconds) for name, text in runs(env, options.part)))
    wall_seconds = time.time() - clock
    if options.part == 'ifix':
        measure.print_figures(ifix_figures(folder, level))
        return

    curves = []
    rows = []
    duties = []
    points = []
    excursions = []
    for band in BANDS:
        table = measure.read_table(folder / f'band{band}.txt')
        excursions.append((*vco_measure.largest_excursion(table, NODES, env.vdd), band))
        t, v, current = table['time'], table['v(out)'], -table['i(vvco)']
        freqs = []
        for vctrl, (start, stop) in zip(LEVELS, deck.staircase_windows(len(LEVELS), START, HOLD, SETTLE)):
            freq, high = measure.window_frequency(t, v, level, start, stop)
            freqs.append(freq)
            rows.append((band, vctrl, freq))
            if VLOW <= vctrl <= VHIGH:
                duties.append(high)
                points.append((band, vctrl, freq, measure.average_power(t, current, env.vdd, start, stop)))
        curves.append((np.array(LEVELS), np.array(freqs)))

    with open(folder / 'tuning.csv', 'w', newline='') as handle:
        writer = csv.writer(handle)
        writer.writerow(['band', 'vctrl', 'f_hz'])
        for band, vctrl, freq in rows:
            writer.writerow([band, f'{vctrl:.3f}', f'{freq:.6e}'])

    low, high = measure.cover(curves, VLOW, VHIGH, CENTRE)
    if math.isnan(low):
        print('700 MHz is not reached by two adjacent bands inside the vctrl window')
        low = high = CENTRE
    smallest, largest = measure.gain_ratio(curves, VLOW, VHIGH)

    middle = LEVELS.index(MIDDLE)
    at_middle = [freqs[middle] for _, freqs in curves]
    band_steps = 100 * measure.band_steps(at_middle)

    excursion, worst_node, worst_band = vco_measure.worst_case(excursions)

    fastest = last_frequency(folder, 'fastest', START + IFIX_WINDOW, level)

    nearest = measure.nearest_index([freq for _, _, freq, _ in points], TARGET)
    band, vctrl, near_freq, near_power = points[nearest]

    measure.print_figures({
        'cover_low_mhz': round(low / 1e6, 1),
        'cover_high_mhz': round(high / 1e6, 1),
        'kvco_f_min': round(smallest, 4),
        'kvco_f_max': round(largest, 4),
        'duty_min_pct': round(100 * min(duties), 2),
        'duty_max_pct': round(100 * max(duties), 2),
        'f_band0_vmid_mhz': round(at_middle[0] / 1e6, 1),
        'f_band15_vmid_mhz': round(at_middle[-1] / 1e6, 1),
        'step_min_pct': round(float(min(band_steps)), 2),
        'step_max_pct': round(float(max(band_steps)), 2),
        'power_mw': round(near_power * 1e3, 3),
        'excursion_mv': round(excursion * 1e3, 1),
        'f_fastest_mhz': round(fastest / 1e6, 1),
    })
    print(f'largest excursion beyond a rail on {worst_node.removeprefix("xvco.")} in band {worst_band}')
    print(f'power taken in band {band} at vctrl {vctrl:.3f} V, {near_freq / 1e6:.1f} MHz')
    sweep_seconds = sum(seconds[f'band{band}'] for band in BANDS)
    print(f'runs took {wall_seconds:.0f} s side by side and {sum(seconds.values()):.0f} s of processor time, '
          f'the band sweep {sweep_seconds:.0f} s and python {time.process_time() - began:.0f} s')


if __name__ == '__main__':
    bench.run(main, 'vco')
