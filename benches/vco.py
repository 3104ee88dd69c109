import csv
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from aurtx import measure, spice

CELLS = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'
BANDS = range(16)
LEVELS = [round(0.375 + 0.1 * step, 3) for step in range(11)]
MIDDLE = 0.875
VLOW, VHIGH = 0.45, 1.3
START = 8e-9
HOLD = 14e-9
SETTLE = 5e-9
TMAX = 10e-12
TARGET = 800e6
CENTRE = 700e6

# the controller holds fast high for 3 us after pd falls and decides the band from about 4.5 us
IFIX_BAND = 15
PD_FALL = 10e-9
FAST_TIME = 3.0e-6
IFIX_TIME = 4.5e-6
IFIX_WINDOW = 30e-9
IFIX_STEP = 50e-12


def source(name, points, vdd):
    """Instrument drive through 1 kohm and a kit inverter, so the source is the complement."""
    if len(points) == 1:
        wave = f'dc {vdd * (1 - points[0][1]):.15g}'
    else:
        wave = 'pwl(' + ' '.join(f'{moment:.15g} {vdd * (1 - level):.15g}' for moment, level in points) + ')'
    return (
        f'v{name} {name}_src 0 {wave}\n'
        f'r{name} {name}_src {name}_a 1k\n'
        f'x{name} {name}_a 0 0 vbench vbench {name} sky130_fd_sc_hd__inv_1\n'
    )


def steps(start, edges):
    """PWL points with 200 ps edges, each edge centred on its time."""
    points = [(0.0, start)]
    level = start
    for moment in edges:
        points += [(moment - 100e-12, level), (moment + 100e-12, 1 - level)]
        level = 1 - level
    return points


def staircase():
    points = [(0.0, LEVELS[0])]
    for step, level in enumerate(LEVELS[1:], 1):
        moment = START + step * HOLD
        points += [(moment - 100e-12, LEVELS[step - 1]), (moment + 100e-12, level)]
    return 'pwl(' + ' '.join(f'{moment:.15g} {level:.15g}' for moment, level in points) + ')'


def windows():
    """Measurement window of each vctrl level, the last part of its hold."""
    ends = [START + HOLD * (step + 1) for step in range(len(LEVELS))]
    starts = [end - (HOLD - SETTLE) for end in ends]
    return list(zip(starts, ends))


def circuit(env, band, vctrl_wave, pd_points, fast_points):
    bits = ''.join(source(f'band{bit}', [(0.0, band >> bit & 1)], env.vdd) for bit in range(4))
    return '\n'.join([
        f'.include {env.header}',
        f'.include {env.netlist}',
        f'.include {CELLS}',
        '.option method=trap',
        '',
        f'vbench vbench 0 {env.vdd}',
        f'vvco vvco 0 {env.vdd}',
        '',
        '* vctrl instrument',
        f'vctrl vctrl_src 0 {vctrl_wave}',
        'rctrl vctrl_src vctrl 1k',
        'cctrl vctrl 0 1p',
        '',
        '* controls',
        source('pd', pd_points, env.vdd),
        source('fast', fast_points, env.vdd),
        bits,
        source('rst', steps(1, [2e-9]), env.vdd),
        source('clk_en', [(0.0, 1)], env.vdd),
        '',
        '* references, with the pump input as the load of iunit',
        'xbias pd nbias pbias vbench 0 bias',
        'xiref pd nbias iunit ifix vbench 0 iref',
        'xunitlow unitmid iunit 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58',
        'xunithigh iunit iunit unitmid 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58',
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


def sweep_deck(env):
    stop = START + HOLD * len(LEVELS) + 1e-9
    body = [f'vco band sweep at {env.corner}', circuit(env, 0, staircase(), [(0.0, 0)], [(0.0, 0)]), '']
    body += ['.control', 'set num_threads=1', 'set wr_vecnames', 'set wr_singlescale', 'save v(out) i(vvco) v(vctrl)']
    for band in BANDS:
        for bit in range(4):
            level = 0 if band >> bit & 1 else env.vdd
            body.append(f'alter vband{bit} dc={level}')
        body += [
            f'tran 2p {stop:.15g} 0 {step_limit(band):.15g}',
            f'wrdata band{band}.txt v(out) i(vvco) v(vctrl)',
            'destroy all',
        ]
    body += ['.endc', '.end', '']
    return '\n'.join(body)


def ifix_deck(env, settled):
    """Power-up run, or with settled the same circuit started from its operating point."""
    if settled:
        stop = START + 2 * IFIX_WINDOW
        pd_points, fast_points, name = [(0.0, 0)], [(0.0, 0)], 'settled'
    else:
        stop = PD_FALL + IFIX_TIME
        pd_points, fast_points, name = steps(1, [PD_FALL]), steps(1, [PD_FALL + FAST_TIME]), 'settling'
    body = [f'vco fixed current {name} at {env.corner}',
            circuit(env, IFIX_BAND, f'dc {MIDDLE}', pd_points, fast_points), '']
    body += [
        '.control', 'set num_threads=1', 'set wr_vecnames', 'set wr_singlescale', 'save v(out)',
        f'tran 2p {stop:.15g} {stop - IFIX_WINDOW:.15g} {IFIX_STEP:.15g}',
        f'wrdata {name}.txt v(out)',
        '.endc', '.end', '',
    ]
    return '\n'.join(body)


def window_frequency(t, v, level, start, stop):
    inside = (t >= start) & (t <= stop)
    rises = measure.edges(t[inside], v[inside], level)
    if len(rises) < 2:
        raise ValueError(f'only {len(rises)} rising edges between {start:.3g} and {stop:.3g} s')
    return measure.frequency(rises), measure.duty(t[inside], v[inside], level)


def main():
    env = spice.environment()
    folder = Path(env.folder)
    level = env.vdd / 2

    began = time.process_time()
    clock = time.time()
    spice.run(sweep_deck(env), folder, 'sweep')
    sweep_seconds = time.time() - clock

    curves = []
    rows = []
    duties = []
    power = {}
    for band in BANDS:
        table = measure.read_table(folder / f'band{band}.txt')
        t, v, current = table['time'], table['v(out)'], -table['i(vvco)']
        freqs = []
        for vctrl, (start, stop) in zip(LEVELS, windows()):
            freq, high = window_frequency(t, v, level, start, stop)
            freqs.append(freq)
            rows.append((band, vctrl, freq))
            if VLOW <= vctrl <= VHIGH:
                duties.append(high)
                power[(band, vctrl)] = (freq, measure.average_power(t, current, env.vdd, start, stop))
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
    band_steps = [100 * (faster / slower - 1) for faster, slower in zip(at_middle, at_middle[1:])]

    band, vctrl = min(power, key=lambda key: abs(power[key][0] - TARGET))
    near_freq, near_power = power[(band, vctrl)]

    # both runs share one step limit, so the error holds no difference of time steps
    spice.run(ifix_deck(env, True), folder, 'settled')
    table = measure.read_table(folder / 'settled.txt')
    stop = START + 2 * IFIX_WINDOW
    settled, _ = window_frequency(table['time'], table['v(out)'], level, stop - IFIX_WINDOW, stop)
    clock = time.time()
    spice.run(ifix_deck(env, False), folder, 'settling')
    settling_seconds = time.time() - clock
    table = measure.read_table(folder / 'settling.txt')
    stop = PD_FALL + IFIX_TIME
    early, _ = window_frequency(table['time'], table['v(out)'], level, stop - IFIX_WINDOW, stop)
    ifix_error = 100 * (early / settled - 1)

    print(f'cover_low_mhz = {low / 1e6:.1f}')
    print(f'cover_high_mhz = {high / 1e6:.1f}')
    print(f'kvco_f_min = {smallest:.4f}')
    print(f'kvco_f_max = {largest:.4f}')
    print(f'duty_min_pct = {100 * min(duties):.2f}')
    print(f'duty_max_pct = {100 * max(duties):.2f}')
    print(f'f_band0_vmid_mhz = {at_middle[0] / 1e6:.1f}')
    print(f'f_band15_vmid_mhz = {at_middle[-1] / 1e6:.1f}')
    print(f'step_min_pct = {min(band_steps):.2f}')
    print(f'step_max_pct = {max(band_steps):.2f}')
    print(f'power_mw = {near_power * 1e3:.3f}')
    print(f'ifix_error_pct = {ifix_error:.3f}')
    print(f'power taken in band {band} at vctrl {vctrl:.3f} V, {near_freq / 1e6:.1f} MHz')
    print(f'band sweep took {sweep_seconds:.0f} s and the fixed current transient {settling_seconds:.0f} s, '
          f'{time.process_time() - began:.0f} s of python')


if __name__ == '__main__':
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f'vco bench failed: {error}', file=sys.stderr)
        sys.exit(1)
