import os
import sys
from pathlib import Path

import numpy as np

from aurtx import measure, spice

CELLS = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'

BUFFER_INPUTS = (('low', 0.45), ('mid', 0.875), ('high', 1.3))
STEP_LOW = 0.8
STEP_HIGH = 0.95
STEP_TIME = 20e-9
STEP_STOP = 80e-9
STEP_BAND = 2e-3

POWER_DOWN_TIME = 100e-9
STARTUP_STOP = 5e-6
STARTUP_BAND = 0.01
# the last stretch of the start-up run must be flat to serve as the final value
FLAT_SPAN = 1e-6
FLAT_LIMIT = 1e-3


def driver(name):
    # a logic input through 1 kohm and two kit inverters, as a standard-cell output would drive it
    return (
        f'r{name} {name}_src {name}_a 1k\n'
        f'x{name}1 {name}_a 0 0 vdrv vdrv {name}_b sky130_fd_sc_hd__inv_1\n'
        f'x{name}2 {name}_b 0 0 vdrv vdrv {name} sky130_fd_sc_hd__inv_1\n'
    )


def deck(env, title, power_down, buffer_input, control):
    return '\n'.join([
        title,
        f'.include {env.header}',
        f'.include {env.netlist}',
        f'.include {CELLS}',
        # slightly damped trap, since plain trap leaves a slow ringing in the ammeter currents
        '.option method=trap xmu=0.495',
        '',
        f'vsupply vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        f'vpd pd_src 0 {power_down}',
        driver('pd'),
        '',
        '* blocks as placed on the chip',
        'xbias pd nbias pbias vdd 0 bias',
        'xiref pd nbias iunit ifix vdd 0 iref',
        'cwirebias nbias 0 20f',
        '',
        '* pump unit input and ring i_fix input as loads',
        'vunit iunit unitload 0',
        'xunitload unitload unitload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58',
        'cwireunit iunit 0 20f',
        'vfix ifix fixload 0',
        'xfixload fixload fixload 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58',
        'cwirefix ifix 0 20f',
        '',
        '* pump buffer in unity gain with its off-side load',
        f'vin in 0 {buffer_input}',
        'xbuffer in out out nbias vdd 0 ota',
        'xoffside out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10',
        'cwireout out 0 10f',
        '',
        '.control',
        'set num_threads=1',
        'set wr_vecnames',
        'set wr_singlescale',
        *control,
        '.endc',
        '.end',
    ]) + '\n'


def static_deck(env):
    low, high = BUFFER_INPUTS[0][1], BUFFER_INPUTS[-1][1]
    step = BUFFER_INPUTS[1][1] - low
    return deck(env, 'iref and buffer operating point', 0, BUFFER_INPUTS[1][1], [
        'op',
        'let iunit = i(vunit)',
        'let ifix = i(vfix)',
        'let isupply = -i(vsupply)',
        'echo "iunit = $&iunit"',
        'echo "ifix = $&ifix"',
        'echo "isupply = $&isupply"',
        f'dc vin {low:g} {high:g} {step:g}',
        'wrdata buffer.txt v(out)',
    ])


def startup_deck(env):
    edge = POWER_DOWN_TIME + 200e-12
    source = f'pwl(0 {env.vdd} {POWER_DOWN_TIME:.6g} {env.vdd} {edge:.6g} 0)'
    return deck(env, 'iref start-up from power-down', source, BUFFER_INPUTS[1][1], [
        f'tran 1n {STARTUP_STOP:.6g} 0 1n',
        'wrdata startup.txt v(pd) i(vunit) i(vfix)',
    ])


def step_deck(env):
    edge = STEP_TIME + 200e-12
    source = f'pwl(0 {STEP_LOW} {STEP_TIME:.6g} {STEP_LOW} {edge:.6g} {STEP_HIGH})'
    return deck(env, 'buffer step in unity gain', 0, source, [
        f'tran 5p {STEP_STOP:.6g} 0 5p',
        'wrdata step.txt v(in) v(out)',
    ])


def last_outside(t, v, final, band):
    """Time at which v last leaves final plus or minus band, interpolated into the band."""
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0:
        return t[0]
    last = outside[-1]
    if last == len(v) - 1:
        raise ValueError('waveform ends outside its settling band')
    level = final + band * np.sign(v[last] - final)
    fraction = (level - v[last]) / (v[last + 1] - v[last])
    return t[last] + fraction * (t[last + 1] - t[last])


def flat_final(t, v):
    tail = t >= t[-1] - FLAT_SPAN
    final = float(np.mean(v[tail]))
    if final <= 0:
        raise ValueError('output current is not positive at the end of the start-up run')
    if np.ptp(v[tail]) > FLAT_LIMIT * final:
        raise ValueError('output current still moves at the end of the start-up run')
    return final


def main():
    env = spice.environment()
    folder = Path(env.folder)
    figures = {}

    log = spice.run(static_deck(env), folder, 'static')
    values = spice.measures(log, required=('iunit', 'ifix', 'isupply'))
    figures['iunit_ua'] = 1e6 * values['iunit']
    figures['ifix_ua'] = 1e6 * values['ifix']
    figures['power_uw'] = 1e6 * env.vdd * values['isupply']

    table = measure.read_table(folder / 'buffer.txt')
    for (name, level), vin, vout in zip(BUFFER_INPUTS, table['v-sweep'], table['v(out)'], strict=True):
        if abs(vin - level) > 1e-6:
            raise ValueError(f'buffer sweep point {vin} V is not {level} V')
        figures[f'ota_offset_mv_{name}'] = 1e3 * (vout - vin)

    spice.run(step_deck(env), folder, 'step')
    table = measure.read_table(folder / 'step.txt')
    t, out = table['time'], table['v(out)']
    final = float(out[-1])
    if abs(final - STEP_HIGH) > 0.05:
        raise ValueError(f'buffer ends at {final} V, not near {STEP_HIGH} V')
    after = t >= STEP_TIME
    figures['ota_settle_ns'] = 1e9 * (last_outside(t[after], out[after], final, STEP_BAND) - STEP_TIME)
    if STEP_TIME + 2 * figures['ota_settle_ns'] * 1e-9 > t[-1]:
        raise ValueError('step run is too short to take its end as the final value')

    spice.run(startup_deck(env), folder, 'startup')
    table = measure.read_table(folder / 'startup.txt')
    t = table['time']
    falling = measure.edges(t, table['v(pd)'], env.vdd / 2, rising=False)
    if len(falling) != 1:
        raise ValueError(f'pd fell {len(falling)} times, not once')
    settled = []
    for name in ('i(vunit)', 'i(vfix)'):
        current = table[name]
        final = flat_final(t, current)
        settled.append(last_outside(t, current, final, STARTUP_BAND * final))
    figures['settle_us'] = 1e6 * (max(settled) - falling[0])
    if figures['settle_us'] <= 0:
        raise ValueError('outputs were settled before pd fell')

    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f'{name} is not finite')
        print(f'{name} = {value:.6g}')


if __name__ == '__main__':
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f'iref bench failed: {error}', file=sys.stderr)
        sys.exit(1)
