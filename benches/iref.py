from pathlib import Path

import numpy as np

from aurtx import bench, deck, measure, spice

BUFFER_INPUTS = (('low', 0.45), ('mid', 0.875), ('high', 1.3))
BUFFER_SWEEP = (BUFFER_INPUTS[0][1], BUFFER_INPUTS[-1][1], BUFFER_INPUTS[1][1] - BUFFER_INPUTS[0][1])
# in the pump the buffer carries iup - idn while both currents are steered to the off side,
# and 4 ua is the largest difference that the pump's 10 % mismatch row allows at 40 ua
LOAD_CURRENT = 4e-6
STEP_LOW = 0.8
STEP_HIGH = 0.95
STEP_TIME = 5e-9
STEP_STOP = 45e-9
# the buffer settles in some 10 ns, so 20 ps steps keep its settling time to a few ps
STEP_MAX = 20e-12
STEP_BAND = 2e-3

POWER_DOWN_TIME = 100e-9
STARTUP_STOP = 5e-6
STARTUP_BAND = 0.01
# the last stretch of the start-up run must be flat to serve as the final value
FLAT_SPAN = 1e-6
FLAT_LIMIT = 1e-3

TRIM_BITS = 5
TRIM_CODES = 2 ** TRIM_BITS
TRIM_RESET = 8
# iunit is 5 ua x (8 + t) / 16, so code 8 carries 16 steps and code 31 is 39/8 of code 0
TRIM_FIXED = 8
TRIM_STEPS = 16


def trim_levels(code, vdd):
    """Volts on trim0 to trim4 for a trim code, trim0 the least significant bit."""
    if code not in range(TRIM_CODES):
        raise ValueError(f'trim code {code} is not 0 to {TRIM_CODES - 1}')
    return [vdd * ((code >> bit) & 1) for bit in range(TRIM_BITS)]


def trim_figures(currents):
    """Figures of the trim table, the unit current at codes 0 to 31 in order.

    The ideal step is a sixteenth of the current at the reset code, and the
    step error is the largest departure of a step from it, in those steps.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (TRIM_CODES,):
        raise ValueError(f'trim table has {currents.size} codes, not {TRIM_CODES}')
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError('trim table holds a current that is not positive')
    steps = np.diff(currents)
    ideal = currents[TRIM_RESET] / TRIM_STEPS
    return {
        'trim_ua_low': 1e6 * currents[0],
        'trim_ua_reset': 1e6 * currents[TRIM_RESET],
        'trim_ua_high': 1e6 * currents[-1],
        'trim_monotonic': float(np.all(steps > 0)),
        'trim_ratio': currents[-1] / currents[0],
        'trim_step_error_lsb': float(np.max(np.abs(steps / ideal - 1))),
    }


def bench_deck(env, title, power_down, buffer_input, commands, trim=TRIM_RESET):
    return '\n'.join([
        # slightly damped trap, since plain trap leaves a slow ringing in the ammeter currents
        *deck.head(title, env.header, env.netlist, deck.STANDARD_CELLS, options='method=trap xmu=0.495'),
        '',
        f'vsupply vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        deck.logic_input('pd', power_down),
        *(f'vtrim{bit} trim{bit} 0 {level:g}' for bit, level in enumerate(trim_levels(trim, env.vdd))),
        '',
        '* blocks as placed on the chip',
        'xbias pd nbias pbias vdd 0 bias',
        'xiref pd trim0 trim1 trim2 trim3 trim4 nbias iunit ifix vdd 0 iref',
        'cwirebias nbias 0 20f',
        '',
        '* pump unit input and ring i_fix input as loads',
        'vunit iunit unitload 0',
        deck.transistor('xunitload', 'unitload', 'unitload', 0, 0, 'nfet_01v8', 2, 1),
        'cwireunit iunit 0 20f',
        'vfix ifix fixload 0',
        deck.ring_fix_input('fixload'),
        'cwirefix ifix 0 20f',
        '',
        '* pump buffer in unity gain with its off-side load',
        f'vin in 0 {buffer_input}',
        'xbuffer in out out nbias vdd 0 ota',
        'xoffside out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10',
        'cwireout out 0 10f',
        'iload out 0 dc 0',
        '',
        *deck.control(*commands),
    ]) + '\n'


def static_deck(env):
    return bench_deck(env, 'iref and buffer operating point', 0, BUFFER_INPUTS[1][1], [
        'op',
        'let iunit = i(vunit)',
        'let ifix = i(vfix)',
        'let isupply = -i(vsupply)',
        'echo "iunit = $&iunit"',
        'echo "ifix = $&ifix"',
        'echo "isupply = $&isupply"',
        'dc vin {:g} {:g} {:g}'.format(*BUFFER_SWEEP),
        'wrdata buffer.txt v(out)',
        *[command for name, current in (('source', LOAD_CURRENT), ('sink', -LOAD_CURRENT)) for command in (
            f'alter iload dc = {current:g}',
            'dc vin {:g} {:g} {:g}'.format(*BUFFER_SWEEP),
            f'wrdata buffer_{name}.txt v(out)',
        )],
    ])


def trim_deck(env):
    commands = []
    for code in range(TRIM_CODES):
        commands += [f'alter vtrim{bit} dc = {level:g}' for bit, level in enumerate(trim_levels(code, env.vdd))]
        commands += ['op', f'let trim_{code} = i(vunit)', f'echo "trim_{code} = $&trim_{code}"']
    return bench_deck(env, 'iref unit current at every trim code', 0, BUFFER_INPUTS[1][1], commands)


def startup_deck(env):
    source = deck.wave(deck.step(POWER_DOWN_TIME, env.vdd, 0))
    return bench_deck(env, 'iref start-up from power-down', source, BUFFER_INPUTS[1][1], [
        f'tran 1n {STARTUP_STOP:.6g} 0 1n',
        'wrdata startup.txt v(pd) i(vunit) i(vfix)',
    ])


def step_deck(env):
    source = deck.wave(deck.step(STEP_TIME, STEP_LOW, STEP_HIGH))
    return bench_deck(env, 'buffer step in unity gain', 0, source, [
        f'tran {STEP_MAX:.6g} {STEP_STOP:.6g} 0 {STEP_MAX:.6g}',
        'wrdata step.txt v(in) v(out)',
    ])


def main():
    env = spice.environment()
    folder = Path(env.folder)
    figures = {}

    log = spice.run(static_deck(env), folder, 'static')
    values = spice.measures(log, required=('iunit', 'ifix', 'isupply'))
    figures['iunit_ua'] = 1e6 * values['iunit']
    figures['ifix_ua'] = 1e6 * values['ifix']
    figures['power_uw'] = 1e6 * env.vdd * values['isupply']

    names = [f'trim_{code}' for code in range(TRIM_CODES)]
    log = spice.run(trim_deck(env), folder, 'trim')
    values = spice.measures(log, required=names)
    currents = [values[name] for name in names]
    np.savetxt(folder / 'trim.txt', np.column_stack((np.arange(TRIM_CODES), currents)), fmt=['%d', '%.6e'],
               header='code iunit_a')
    figures.update(trim_figures(currents))

    outputs = {}
    for load in ('', '_source', '_sink'):
        sweep, outputs[load] = measure.read_sweep(folder / f'buffer{load}.txt', 'v(out)', *BUFFER_SWEEP)
    for index, (name, _) in enumerate(BUFFER_INPUTS):
        figures[f'ota_offset_mv_{name}'] = 1e3 * (outputs[''][index] - sweep[index])
        for load in ('_source', '_sink'):
            figures[f'ota_offset_mv_{name}{load}'] = 1e3 * (outputs[load][index] - sweep[index])
        figures[f'ota_output_kohm_{name}'] = (outputs['_sink'][index] - outputs['_source'][index]) / (2 * LOAD_CURRENT) * 1e-3

    spice.run(step_deck(env), folder, 'step')
    table = measure.read_table(folder / 'step.txt')
    t, out = table['time'], table['v(out)']
    final = float(out[-1])
    if abs(final - STEP_HIGH) > 0.05:
        raise ValueError(f'buffer ends at {final} V, not near {STEP_HIGH} V')
    after = t >= STEP_TIME
    figures['ota_settle_ns'] = 1e9 * (measure.settling_time(t[after], out[after], final, STEP_BAND) - STEP_TIME)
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
        final = measure.final_value(t, current, FLAT_SPAN, FLAT_LIMIT)
        if final <= 0:
            raise ValueError(f'{name} is not positive at the end of the start-up run')
        settled.append(measure.settling_time(t, current, final, STARTUP_BAND * final))
    figures['settle_us'] = 1e6 * (max(settled) - falling[0])
    if figures['settle_us'] <= 0:
        raise ValueError('outputs were settled before pd fell')

    measure.print_figures(figures)


if __name__ == '__main__':
    bench.run(main, 'iref')
