import argparse
import json
import math
import re
from functools import partial
from pathlib import Path

import numpy as np

from aurtx import bench, deck, measure, noise, spice
from benches import vco
from model.fit import Fit
from model.loop import detector_slope, open_loop
from model.calibration import trim_code, trim_ratio
from model.rows import analyse, lock_points, worst

OFFSETS = np.geomspace(1e4, 25e6, 121)
FLICKER_AT = 1e6
LOW, HIGH = 1e4, 25e6
WINDOW = (0.45, 1.3)
STAGES = 5
SELECTIONS = (0, 2)

# noise sweeps on one grid from the lowest offset, the ring's up past its own frequency
RING_SWEEP = 'dec 5 1e4 2e9'
LINE_SWEEP = 'dec 5 1e4 2.6e7'

# klu in the transients only, since it breaks .noise
TRANSIENT_OPTIONS = 'method=trap klu'

# kicks into ring2: count, half-charge repeats for the linearity check, spacing and guard in cycles
KICKS = 24
CHECKS = 6
SPACING = 3
GUARD = 1.5
WARMUP = 16
FITTED = 8
KNOT = 4
CHARGE = 1e-15
WIDTH = 10e-12
ISF_STEPS = 200
POINTS = 16
FINE = 512
SHARED_POINTS = (0, 4, 8, 12)

# short runs for the ring's sensitivity to its shared bias lines
TUNING_STEPS = 50
TUNING_WARMUP = 12
TUNING_SPAN = 12
INJECTION = 1e-6

# ring2 stands for all five stages: they are identical, and ring2 carries neither the level
# restorer (ring5) nor the start-up initial condition (ring1)
RING_DEVICES = r'\.xvco\.x(starvep|invp|invn|starven)2\.|\.xvco\.x(passn|passp)2\d\.'
GATE_GROUPS = {
    'converter': r'\.xvco\.x(follower|rconvert|master|rshift)\.',
    'ifix': r'\.xvco\.x(diode|rdiode|rfilter|fixed|rfixed|shift|rshiftsource|bypass|bypassp)\.',
    'iref': r'\.xiref\.',
    'bias': r'\.xbias\.',
}
NBIAS_GROUPS = {'converter': r'\.xvco\.x(copy|ndiode\d)\.'}

# three groups, so that each instance of the pump noise run must show its own devices
PUMP_GROUPS = {'pump': r'\.xcp\.', 'pump iref': r'\.xiref\.', 'pump bias': r'\.xbias\.'}

SOURCES = ('ring_white', 'ring_flicker', 'converter', 'ifix', 'iref', 'bias', 'pump', 'r1')
LABELS = {
    'ring_white': 'ring devices, white',
    'ring_flicker': 'ring devices, flicker',
    'converter': 'converter and ring bias',
    'ifix': 'I_fix mirror and filter',
    'iref': 'iref',
    'bias': 'bias',
    'pump': 'pump with its references, on-time share',
    'r1': 'R1 thermal',
}
CAVEAT = ('model estimate from simulated sensitivities and device noise: the ISF from charge kicks in a '
          'transistor transient and each device from .noise at the cycle\'s bias points, shaped by the '
          'model\'s loop (ngspice devices are silent in transient)')


def ring_circuit(env, band, vctrl):
    return vco.circuit(env, band, f'dc {vctrl:.6f}', [(0.0, 0)], [(0.0, 0)])


def tuning_deck(env, band, vctrl, period):
    stop = (TUNING_WARMUP + TUNING_SPAN) * period
    step = period / TUNING_STEPS
    vectors = 'v(xvco.ring2) v(xvco.gate) v(xvco.nbias)'
    commands = [f'save {vectors}']
    for name, gate, nbias in (('base', 0, 0), ('gate', INJECTION, 0), ('nbias', 0, INJECTION)):
        commands += [
            f'alter igate dc={gate:g}',
            f'alter inbias dc={nbias:g}',
            f'tran {step / 10:.6g} {stop:.6g} 0 {step:.6g}',
            f'wrdata tuning_{name}.txt {vectors}',
            'destroy all',
        ]
    return '\n'.join([
        *deck.head(f'ring bias-line sensitivity at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS,
                  options=TRANSIENT_OPTIONS),
        '',
        ring_circuit(env, band, vctrl),
        '',
        '* test currents into the shared starve gate lines',
        'igate 0 xvco.gate dc 0',
        'inbias 0 xvco.nbias dc 0',
        '',
        *deck.control(*commands),
    ]) + '\n'


def isf_deck(env, band, vctrl, period, kick_times, charges, stop):
    points = noise.kick_points(kick_times, charges, WIDTH)
    vectors = ' '.join(f'v(xvco.ring{stage})' for stage in range(1, STAGES + 1))
    return '\n'.join([
        *deck.head(f'ring charge kicks at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS,
                  options=TRANSIENT_OPTIONS),
        '',
        ring_circuit(env, band, vctrl),
        '',
        '* seeded charge kicks into ring2',
        'ikick 0 xvco.ring2 ' + deck.wave(points),
        '',
        *deck.control(
            f'save {vectors}',
            f'tran {period / ISF_STEPS / 10:.6g} {stop:.6g} 0 {period / ISF_STEPS:.6g}',
            f'wrdata isf.txt {vectors}',
        ),
    ]) + '\n'


def noise_run(output, source, name, sweep=LINE_SWEEP):
    return [f'noise {output} {source} {sweep} 1', 'setplot noise1', f'write {name}', 'destroy all']


def ring_noise_deck(env, band, vctrl, voltages):
    lines = [
        *deck.head(f'ring device noise at the cycle bias points at {env.corner}',
                   env.header, env.netlist, deck.STANDARD_CELLS),
        '',
        ring_circuit(env, band, vctrl),
        '',
        '* ring nodes held at a bias point through noiseless 1 ohm senses',
    ]
    for stage in range(1, STAGES + 1):
        lines += [f'vfix{stage} fix{stage} 0 dc {voltages[0][stage - 1]:.6f} ac 1',
                  f'rfix{stage} xvco.ring{stage} fix{stage} 1 noisy=0']
    commands = ['set filetype=ascii']
    for point, row in enumerate(voltages):
        commands += [f'alter vfix{stage} dc={volts:.6f}' for stage, volts in enumerate(row, 1)]
        commands += noise_run('v(xvco.ring2,fix2)', 'vfix2', f'ring{point}.raw', RING_SWEEP)
        if point in SHARED_POINTS:
            commands += noise_run('v(xvco.gate)', 'vfix2', f'gate{point}.raw')
            commands += noise_run('v(xvco.nbias)', 'vfix2', f'nbias{point}.raw')
    return '\n'.join(lines + [''] + deck.control(*commands)) + '\n'


def pump_noise_deck(env, nsel, vctrl):
    levels = {'up': 1, 'upb': 0, 'dn': 1, 'dnb': 0, 'nsel0': nsel & 1, 'nsel1': nsel >> 1, 'hold': 0, 'pd': 0}
    lines = [
        *deck.head(f'pump noise with up and dn both on at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS),
        '',
        f'vsupply vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        '',
        '* vctrl held at the lock point through a noiseless 1 ohm sense',
        f'vsense sense 0 dc {vctrl:.6f} ac 1',
        'rsense vctrl sense 1 noisy=0',
        '',
    ]
    lines += [deck.logic_input(name, f'dc {level * env.vdd:g}') for name, level in levels.items()]
    lines += [
        '* blocks as placed on the chip',
        'xbias pd nbias pbias vdd 0 bias',
        'xiref pd 0 0 0 vdd 0 nbias iunit ifix vdd 0 iref',
        '',
        '* the pump schematic alone, since the detector cannot hold up and dn both asserted',
        'xcp up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd 0 cp',
        deck.ring_fix_input('ifix'),
        '',
    ]
    return '\n'.join(lines + deck.control('set filetype=ascii', *noise_run('v(vctrl,sense)', 'vsense', 'pump.raw'))) + '\n'


def read_spectra(path, left_out):
    """Frequency and generator densities of a noise run, adding what the model left without a value to left_out."""
    plots = noise.read_raw(path)
    frequency, densities, missing = noise.generators(plots[0]['vectors'])
    left_out.update(missing)
    return frequency, densities


def window_mean(table, column, start):
    inside = table['time'] >= start
    return float(np.mean(table[column][inside]))


def tuning_sensitivity(folder, vdd, period):
    """Ring frequency and the gain from each shared gate line, as (f, {line: (Hz/A, V/A)})."""
    start = TUNING_WARMUP * period
    results = {}
    for name in ('base', 'gate', 'nbias'):
        table = measure.read_table(Path(folder) / f'tuning_{name}.txt')
        rises = measure.edges(table['time'], table['v(xvco.ring2)'], vdd / 2)
        rises = rises[rises >= start]
        results[name] = (measure.frequency(rises), window_mean(table, 'v(xvco.gate)', start),
                         window_mean(table, 'v(xvco.nbias)', start))
    f0, gate0, nbias0 = results['base']
    gains = {
        'gate': ((results['gate'][0] - f0) / INJECTION, (results['gate'][1] - gate0) / INJECTION),
        'nbias': ((results['nbias'][0] - f0) / INJECTION, (results['nbias'][2] - nbias0) / INJECTION),
    }
    for line, (gain, resistance) in gains.items():
        if not (math.isfinite(gain) and abs(resistance) > 0):
            raise RuntimeError(f'no response to the test current on the {line} line')
    return f0, gains


def kick_schedule(base_rises, period, seed):
    """Kick times and charges at stratified phases, the first CHECKS kicks each repeated at half charge
    one slot later, where the phase has not yet drifted."""
    if len(base_rises) == 0:
        raise RuntimeError('the sensitivity run shows no ring edge')
    fractions = noise.kick_fractions(KICKS, seed)
    slots, charges = [], []
    for number, fraction in enumerate(fractions):
        slots.append(fraction)
        charges.append(CHARGE)
        if number < CHECKS:
            slots.append(fraction)
            charges.append(CHARGE / 2)
    cycles = WARMUP + SPACING * np.arange(len(slots))
    return base_rises[0] + (cycles + np.array(slots)) * period, np.array(charges)


def ring_isf(folder, vdd, kick_times, charges, period_guess):
    table = measure.read_table(Path(folder) / 'isf.txt')
    t = table['time']
    nodes = [table[f'v(xvco.ring{stage})'] for stage in range(1, STAGES + 1)]
    start = kick_times[0] - FITTED * period_guess
    series = []
    for v in nodes:
        for rising in (True, False):
            edges = measure.edges(t, v, vdd / 2, rising)
            series.append(edges[edges > start])
    centres = kick_times + WIDTH / 2
    period, delays = noise.excess_phases(series, centres, GUARD * period_guess, KNOT)
    theta = noise.phases_at(centres, series[2], period)

    # the node before the first kick gives the swing and the bias points
    rises = series[2]
    before = rises[rises < kick_times[0] - 0.2 * period]
    if len(before) < 2:
        raise RuntimeError('no whole cycle of ring2 before the first kick')
    cycle_start, cycle_stop = before[-2], before[-1]
    inside = (t >= cycle_start) & (t <= cycle_stop)
    swing = float(np.ptp(nodes[1][inside]))
    samples = cycle_start + (cycle_stop - cycle_start) * np.arange(POINTS) / POINTS
    voltages = np.array([[np.interp(time, t, v) for v in nodes] for time in samples])

    # node capacitance from the step that each full kick leaves against the cycle before
    ends = kick_times + WIDTH
    jumps = np.interp(ends, t, nodes[1]) - np.interp(ends - period, t, nodes[1])
    if np.any(jumps <= 0):
        raise RuntimeError('a positive charge kick did not raise ring2')
    capacitance = float(np.median(charges / jumps))
    q_max = capacitance * swing

    gamma = noise.isf(delays, period, charges, q_max)
    half = charges < CHARGE
    full = ~half

    # the half kick lands a slot after its full twin, about 0.05 rad later, so it is compared with the
    # full kicks interpolated to its own phase
    expected = noise.periodic(theta[full], gamma[full], theta[half])
    linearity = float(np.max(np.abs(gamma[half] - expected)) / np.max(np.abs(gamma[full])))
    return {
        'period': period, 'theta': theta[full], 'gamma': gamma[full], 'q_max': q_max,
        'capacitance': capacitance, 'swing': swing, 'linearity': linearity, 'voltages': voltages,
    }


def ring_noise(folder, isf_result, offsets, white_at, left_out):
    """White and flicker L(df) of the five stages' own devices, from ring2's sense at each bias point.

    Gamma and each device's density are interpolated around the cycle onto a
    fine grid, so a narrow peak between bias points keeps its weight.
    """
    points = 2 * np.pi * np.arange(POINTS) / POINTS
    grid = 2 * np.pi * np.arange(FINE) / FINE
    gamma = noise.periodic(isf_result['theta'], isf_result['gamma'], grid)
    q_max = isf_result['q_max']

    white, flicker = {}, {}
    frequency = None
    for point in range(POINTS):
        frequency, densities = read_spectra(Path(folder) / f'ring{point}.raw', left_out)
        for name, density in densities.items():
            if not re.search(RING_DEVICES, name):
                continue
            device = noise.device_of(name)
            if noise.is_flicker(name):
                flicker.setdefault(device, np.zeros((POINTS, len(frequency))))[point] += density
            else:
                white.setdefault(device, np.zeros(POINTS))[point] += noise.log_interpolate(
                    frequency, density, [white_at])[0]
    if not white:
        raise RuntimeError('the ring sense shows no device of stage 2')

    white_l = np.zeros(len(offsets))
    for densities in white.values():
        alpha, largest = noise.modulating(noise.periodic(points, densities, grid))
        rms = math.sqrt(np.mean((gamma * alpha) ** 2))
        white_l += STAGES * noise.white_phase_noise(rms, largest, q_max, offsets)

    at_flicker = int(np.argmin(np.abs(np.log(frequency / FLICKER_AT))))
    flicker_l = np.zeros(len(offsets))
    for densities in flicker.values():
        alpha, _ = noise.modulating(noise.periodic(points, densities[:, at_flicker], grid))
        if not np.any(alpha > 0):
            continue
        c0 = 2 * float(np.mean(gamma * alpha))
        worst = int(np.argmax(densities[:, at_flicker]))
        spectrum = noise.log_interpolate(frequency, densities[worst], offsets)
        flicker_l += STAGES * noise.flicker_phase_noise(c0, spectrum, q_max, offsets)
    return white_l, flicker_l


def shared_noise(folder, gains, offsets, left_out):
    """Free-running S_phi of each shared source group, through its line's K_I over its transresistance."""
    spectra = {label: np.zeros(len(offsets)) for label in GATE_GROUPS}
    for line, groups in (('gate', GATE_GROUPS), ('nbias', NBIAS_GROUPS)):
        gain, resistance = gains[line]
        for point in SHARED_POINTS:
            frequency, densities = read_spectra(Path(folder) / f'{line}{point}.raw', left_out)
            for label, (white, flicker) in noise.group_sums(densities, groups).items():
                voltage = noise.log_interpolate(frequency, white + flicker, offsets)
                current = voltage / resistance ** 2
                spectra[label] += noise.tuning_phase_noise(gain, current, offsets) / len(SHARED_POINTS)
    return spectra


def pump_density(folder, share, offsets, left_out):
    """Density of the pump's noise current into vctrl, averaged over the reference cycle."""
    frequency, densities = read_spectra(Path(folder) / 'pump.raw', left_out)
    sums = noise.group_sums(densities, PUMP_GROUPS).values()
    white = sum(white for white, _ in sums)
    flicker = sum(flicker for _, flicker in sums)
    return noise.log_interpolate(frequency, noise.gated(white, flicker, share), offsets)


def counted(name):
    """Whether a generator belongs to a source that the estimate sums."""
    patterns = [RING_DEVICES, *GATE_GROUPS.values(), *NBIAS_GROUPS.values(), *PUMP_GROUPS.values()]
    return any(re.search(pattern, name) for pattern in patterns)


def as_fit(fit):
    return fit if isinstance(fit, Fit) else Fit.from_dict(fit)


def jitter(env, folder, fit, nsel, band, vctrl):
    """Integrated jitter of the locked loop at nsel, band and vctrl, with its phase noise by source.

    The pump runs at the trim code that the calibration chooses in the band.
    """
    fit = as_fit(fit)
    trim = trim_code(fit, nsel, band)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    measured = simulate_point(env, folder, fit, nsel, band, vctrl)
    return estimate(env, folder, fit, nsel, band, vctrl, *measured, trim=trim)


def simulate_point(env, folder, fit, nsel, band, vctrl):
    """Ring frequency, bias-line gains, ISF and CPU seconds, with the noise runs left in folder.

    The pump noise run needs nothing from the ring's runs, so it goes beside them.
    """
    seconds = {}
    pump = partial(spice.run, pump_noise_deck(env, nsel, vctrl), folder, 'pump_noise', seconds)
    ring, _ = spice.side_by_side(partial(simulate_ring, env, folder, fit, band, vctrl, seconds), pump)
    return (*ring, seconds)


def simulate_ring(env, folder, fit, band, vctrl, seconds):
    """Ring frequency, bias-line gains and ISF, from the ring's runs in order."""
    period_guess = 1 / fit.frequency(band, vctrl)
    seed = env.seed if env.seed is not None else 1

    spice.run(tuning_deck(env, band, vctrl, period_guess), folder, 'tuning', seconds)
    f_ring, gains = tuning_sensitivity(folder, env.vdd, period_guess)
    period = 1 / f_ring
    base = measure.read_table(folder / 'tuning_base.txt')
    base_rises = measure.edges(base['time'], base['v(xvco.ring2)'], env.vdd / 2)

    kick_times, charges = kick_schedule(base_rises, period, seed)
    stop = kick_times[-1] + (SPACING + 1) * period
    spice.run(isf_deck(env, band, vctrl, period, kick_times, charges, stop), folder, 'isf', seconds)
    isf_result = ring_isf(folder, env.vdd, kick_times, charges, period)

    spice.run(ring_noise_deck(env, band, vctrl, isf_result['voltages']), folder, 'ring_noise', seconds)
    return f_ring, gains, isf_result


def estimate(env, folder, fit, nsel, band, vctrl, f_ring, gains, isf_result, seconds, trim=None):
    modulus = fit.modulus(nsel)
    f0 = modulus * fit.reference_hz
    offsets = OFFSETS
    left_out = set()
    white_l, flicker_l = ring_noise(folder, isf_result, offsets, f_ring, left_out)
    free = {'ring_white': 2 * white_l, 'ring_flicker': 2 * flicker_l}
    free.update(shared_noise(folder, gains, offsets, left_out))
    kvco = fit.kvco(band, vctrl)
    free['r1'] = noise.tuning_phase_noise(
        kvco, noise.resistor_vctrl(fit.r1, fit.c1, fit.c2, env.temp, offsets), offsets)

    ratio = 1.0 if trim is None else trim_ratio(fit, trim)
    up, dn = fit.icp(nsel, vctrl)
    icp = ratio * (up + dn) / 2
    share = (fit.up_width + fit.dn_width) / 2 * fit.reference_hz

    # the drawn detector turns phase into charge at its local gain times Icp, the lower slope
    # beside the point's settled static phase, where the loop is narrowest
    locked = analyse(fit, nsel, band, vctrl, trim)
    gain = ratio * locked.gain_low

    # The noise run holds the pump at the default code, so its density is
    # scaled with the trimmed current, as for shot-like noise of the units.
    pump_input = noise.pump_input_phase(ratio * pump_density(folder, share, offsets, left_out),
                                        detector_slope(fit, nsel, vctrl, gain))

    ring_side, reference_side = noise.shaped(open_loop(fit, nsel, band, vctrl, offsets, gain), modulus)
    output = {source: spectrum * ring_side for source, spectrum in free.items()}
    output['pump'] = pump_input * reference_side

    by_source = {source: noise.integrated_jitter(offsets, output[source], f0, LOW, HIGH) for source in SOURCES}
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    ring_free = free['ring_white'] + free['ring_flicker']
    result = {'jitter_rms_ps': total * 1e12}
    result.update({source: value * 1e12 for source, value in by_source.items()})
    result.update({
        'jitter_ps': {source: value * 1e12 for source, value in by_source.items()},
        'point': {'corner': env.corner, 'nsel': nsel, 'modulus': modulus, 'band': band, 'vctrl': vctrl, 'trim': trim},
        'offsets_hz': offsets.tolist(),
        'details': {
            'f0_hz': f0, 'f_ring_hz': f_ring, 'kvco_hz_v': kvco, 'icp_a': icp,
            'detector_gain': locked.gain_low, 'static_phase_s': locked.static_phase_s, 'on_share': share,
            'ring_l_1mhz_dbc': 10 * math.log10(float(np.interp(1e6, offsets, ring_free)) / 2),
            'q_max_c': isf_result['q_max'], 'node_capacitance_f': isf_result['capacitance'],
            'swing_v': isf_result['swing'], 'isf_linearity': isf_result['linearity'],
            'gamma_rms': float(np.sqrt(np.mean(isf_result['gamma'] ** 2))),
            'gamma_mean': float(np.mean(isf_result['gamma'])),
            'isf_theta': isf_result['theta'].tolist(), 'isf_gamma': isf_result['gamma'].tolist(),
            'gains': {line: {'hz_per_a': gain, 'v_per_a': resistance} for line, (gain, resistance) in gains.items()},
            'output_dbc': {source: (10 * np.log10(np.maximum(spectrum, 1e-300) / 2)).tolist()
                           for source, spectrum in output.items()},
            'free_dbc': {source: (10 * np.log10(np.maximum(spectrum, 1e-300) / 2)).tolist()
                         for source, spectrum in free.items()},
            'cpu_seconds': seconds,
            'left_out': sorted(name for name in left_out if counted(name)),
        },
    })
    return result


def search_band(fit, nsel):
    """Band that the controller's search keeps at the preset voltage: the slowest whose count reaches the target."""
    target = fit.modulus(nsel) * fit.reference_hz
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if fit.frequency(trial, fit.preset_v) >= target:
            band = trial
    return band


def operating_point(fit, nsel):
    band = search_band(fit, nsel)
    vctrl = fit.lock_vctrl(nsel, band, *WINDOW)
    if vctrl is None:
        raise RuntimeError(f'band {band} does not reach N = {fit.modulus(nsel)} inside the vctrl window')
    return band, vctrl


def estimate_points(fit):
    """Name, nsel, band and vctrl of each point to estimate: the search's band at each of SELECTIONS, and
    the narrowest loop over every lock point at the calibrated trim, where the model bench takes its figure."""
    points = []
    for nsel in SELECTIONS:
        points.append((f'n{fit.modulus(nsel)}', nsel, *operating_point(fit, nsel)))
    narrow = worst(lock_points(fit, code=trim_code), 'bandwidth_low_hz')
    points.append(('narrow', narrow.nsel, narrow.band, narrow.vctrl))
    return points


def estimate_all(env, folder, fit):
    """Jitter at every estimate point, each run in folder/name and its result kept in folder/jitter_name.json.

    The points run side by side, and no result is written unless every point gave one.
    """
    folder = Path(folder)
    points = estimate_points(fit)
    estimates = spice.side_by_side(*(partial(jitter, env, folder / name, fit, nsel, band, vctrl)
                                     for name, nsel, band, vctrl in points))
    results = {name: result for (name, *_), result in zip(points, estimates)}
    for name, result in results.items():
        (folder / f'jitter_{name}.json').write_text(json.dumps(result, indent=1))
    return results


def loudest(results):
    """Name of the point with the largest jitter, the first of equals."""
    if not results:
        raise ValueError('no jitter estimate to pick from')
    values = {name: float(result['jitter_rms_ps']) for name, result in results.items()}
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise ValueError(f'a jitter estimate is not a positive number: {values}')
    return max(values, key=values.get)


def main():
    parser = argparse.ArgumentParser(prog='benches.jitter')
    parser.add_argument('--fit', help='fit file of this corner; without it the blocks are characterised first')
    arguments = parser.parse_args()

    env = spice.environment()
    folder = Path(env.folder)
    if arguments.fit:
        fit = Fit.load(arguments.fit)
    else:
        from benches.characterise import characterise
        data = characterise(env, folder / 'characterise')
        (folder / 'fit.json').write_text(json.dumps(data, indent=1) + '\n')
        fit = Fit.from_dict(data)

    results = estimate_all(env, folder, fit)
    worst_name = loudest(results)
    figures = {'jitter_rms_ps': round(results[worst_name]['jitter_rms_ps'], 3)}
    for name, result in results.items():
        figures[f'jitter_{name}_ps'] = round(result['jitter_rms_ps'], 3)
        for source, value in result['jitter_ps'].items():
            figures[f'jitter_{source}_{name}_ps'] = round(value, 3)
        figures[f'ring_l_1mhz_{name}_dbc'] = round(result['details']['ring_l_1mhz_dbc'], 2)
        figures[f'isf_linearity_{name}_pct'] = round(100 * result['details']['isf_linearity'], 2)
    measure.print_figures(figures)
    print(f'jitter is a {CAVEAT}')
    for name, result in results.items():
        point, details = result['point'], result['details']
        print(f'at {name}, N of {point["modulus"]}: band {point["band"]}, vctrl {point["vctrl"]:.3f} V, ring '
              f'{details["f_ring_hz"] / 1e6:.1f} MHz, q_max {details["q_max_c"] * 1e15:.1f} fC, '
              f'Gamma rms {details["gamma_rms"]:.3f} and mean {details["gamma_mean"]:.3f}, '
              f'simulator CPU {", ".join(f"{name} {value:.0f} s" for name, value in details["cpu_seconds"].items())}')
    for name in sorted({name for result in results.values() for name in result['details']['left_out']}):
        print(f'left out of the sum: {name}, which the kit\'s model gives no finite density at this corner')
    print(f'the worst case is {worst_name}, N of {results[worst_name]["point"]["modulus"]}. The reference source is '
          f'taken as noiseless, and the detector enters only through the pump noise of its reset pulse. Its own edge '
          f'timing noise is not estimated.')


if __name__ == '__main__':
    bench.run(main, 'jitter')
