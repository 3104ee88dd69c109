import argparse
import hashlib
import json
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from aurtx import bench, deck, measure, spice
from aurtx import characterise as extract
from benches.pfd import divider_stage
from model.fit import NSEL, Fit, small_error_slope
from model.rows import search_bands

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
SELECTIONS = (0, 1, 2)
MODULUS = {0: 12, 1: 14, 2: 16}
BANDS = range(16)
MIDDLE = 0.875

RING_LEVELS = [round(0.375 + 0.125 * step, 3) for step in range(9)]
RING_STEPS = 50
RING_AGAIN = 2.5
RING_MARGIN = 1.02

# each level is run from its own operating point, where the converter has already settled, so the
# first period after the kick is dropped and two or more are measured
RING_CYCLES = 4.5
RING_SKIPPED = 1

# band 0 at the top level is run first with wide bounds, and every other run is bounded
# by the band before it, since band steps stay under 15 % and band 0 tunes over less than 2.2 to 1
RING_PROBE = (400e6, 2.5e9)
BAND0_SPAN = 0.45
BAND_STEP_BOUND = 1.15

# level indices of the two ring lanes, which hold about the same number of runs
RING_GROUPS = {'low': range(0, 5), 'high': range(5, 9)}

# dc sweep of vctrl as start, stop and step
PUMP_SWEEP = (0.3, 1.5, 0.05)

DETECTOR_FIRST = 5e-9
DETECTOR_SKIPPED = 2
DETECTOR_MEASURED = 2
# the truncation error places the steps at each edge, as in the transfer runs
DETECTOR_OPTIONS = 'method=trap reltol=1e-4 trtol=1 klu'
DETECTOR_TMAX = 100e-12
DETECTOR_LARGEST_ERROR = 1e-12
DETECTOR_ALIGNMENTS = 3
DETECTOR_SELECTION = 2
SKEW_CYCLES = 3

# charge per cycle against phase error, each error held for its settling and measured cycles. the
# measured cycles of a point must agree within the floor and a share of Icp times the error or of its own charge.
TRANSFER_LEAD_IN = 2
TRANSFER_MEASURED = 2
TRANSFER_REPEAT_FLOOR = 0.02e-15
TRANSFER_REPEAT_SHARE = 0.02
TRANSFER_ERROR_SPREAD = 1e-12


@dataclass(frozen=True)
class TransferPart:
    """Errors of one transfer run in ps, in the order run, and what the run resolves them with.

    settling cycles go before the measured ones of each point, whose pin errors may lie
    TRANSFER_ERROR_SPREAD or spread_share of the point's error apart, whichever is larger.
    """
    errors_ps: tuple
    options: str
    tmax: float
    settling: int
    spread_share: float


# each N's transfer runs at its lock voltage in the band that the search finds from the preset, the
# errors up to 200 ps in one run from its lead-in at zero error, the 1 ns ones in a run of their own
# beside it. trtol=1 lets the truncation error place the steps at each edge under a 100 ps limit. with
# the default trtol under that limit the charge at 20 ps moved by 0.1 fC from one cycle to the next at ff,
# and a 20 ps limit gave the same charges as this within 0.5 % for half as much again of run time.
# the 1 ns errors run apart under a 250 ps limit. the default reltol moved their pin edges between two
# places 10 ps apart, past their 1 % at tt with the filter's planted fault, so they keep reltol=1e-4.
# one settling cycle passes the repeat check at every corner, but the charge is still creeping then and
# it took the bandwidth at tt 1.4 % lower
#
# the loops settle with fb leading by 11 to 45 ps, where the model reads the local slope, and the loop's
# phase step returns through the leading errors, so these run from 5 ps to 1 ns. of the lagging errors the
# model reads 5 ps for the small-error gain and the others only in the pull-in, whose worst error lies
# beyond 1 ns, and in the lock time, so 50 ps and 1 ns stand for them. neither figure moved when 10, 20,
# 100 and 200 ps were left out of the fits at tt, ss and ff. no loop sits within 5 ps of zero error, so
# it is not run, and the charge at 500 ps lies within 2 % of the line from 200 ps to 1 ns at every corner.
# each step from one error to the next stays within 100 ps, and 5 ps and -5 ps follow the lead-in directly.
TRANSFER_PARTS = {
    'small': TransferPart((5, -5, -10, -20, 50, -50, -100, -200), 'method=trap reltol=1e-4 trtol=1 klu', 100e-12,
                          2, 0.0),
    'large': TransferPart((1000, -1000), 'method=trap reltol=1e-4 trtol=1 klu', 250e-12, 2, 0.01),
}
TRANSFER_SETTLING = TRANSFER_PARTS['small'].settling

DIVIDER_TMAX_SHARE = 1 / 100
DIVIDER_FB_EDGES = 2

FILTER_SWEEP = ('dec', 10, 1e3, 1e9)
FILTER_WORST = 0.05
# pump and ring inputs on the filter's vctrl in the fit: the pump idle at nsel 2, the ring in band 0
FILTER_PUMP = {'up': 0, 'upb': 1, 'dn': 0, 'dnb': 1, 'nsel0': 0, 'nsel1': 1, 'hold': 0}

TRIM_CODES = 32
TRIM_BITS = 5

CELL_FB_LOAD = 'sky130_fd_sc_hd__inv_2'
CELL_CLOCK_INPUT = 'sky130_fd_sc_hd__inv_1'


def wires(*pairs):
    return '\n'.join(f'cw_{node} {node} 0 {value}' for node, value in pairs)


def references(ring_input=True):
    """Bias and iref as on the chip, with a stand-in for the ring's I_fix input unless the ring is there."""
    lines = [
        'xbias pd nbias pbias vdd 0 bias',
        'xiref pd 0 0 0 vdd 0 nbias iunit ifix vdd 0 iref',
        wires(('nbias', '20f'), ('iunit', '10f'), ('ifix', '20f')),
    ]
    if ring_input:
        lines.append(deck.ring_fix_input('ifix'))
    return '\n'.join(lines)


def ring_deck(env, name, band, points):
    """One run from the operating point for each (level, stop, step limit), the band set by its pins."""
    commands = ['save v(ring)']
    for bit in range(4):
        commands.append(f'alter vband{bit} dc={0 if band >> bit & 1 else env.vdd}')
    for index, (level, stop, tmax) in enumerate(points):
        commands += [
            f'alter vctrl dc={level}',
            f'tran 2p {stop:.15g} 0 {tmax:.15g}',
            f'wrdata {name}_{index}.txt v(ring)',
            'destroy all',
        ]
    return '\n'.join([
        # the ring's operating point always needs gmin stepping, so the direct attempt is skipped
        *deck.head(f'ring band {band} at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS,
                   options='method=trap noopiter klu'),
        '',
        f'vbench vbench 0 {env.vdd}',
        f'vdd vdd 0 {env.vdd}',
        f'vctrl vctrl_src 0 dc {MIDDLE}',
        'rctrl vctrl_src vctrl 1k',
        'cctrl vctrl 0 1p',
        '',
        '* controls',
        deck.inverted_input('pd', [(0.0, 0)], env.vdd),
        deck.inverted_input('fast', [(0.0, 0)], env.vdd),
        ''.join(deck.inverted_input(f'band{bit}', [(0.0, 0)], env.vdd) for bit in range(4)),
        deck.inverted_input('rst', [(0.0, 0)], env.vdd),
        deck.inverted_input('clk_en', [(0.0, 1)], env.vdd),
        '',
        '* references, with the pump input as the load of iunit',
        references(ring_input=False),
        deck.transistor('xunitlow', 'unitmid', 'iunit', 0, 0, 'nfet_01v8', 2, 1),
        deck.transistor('xunithigh', 'iunit', 'iunit', 'unitmid', 0, 'nfet_01v8', 16, 1),
        '',
        '* ring and its loads as placed, the counter stood in for by its clock input',
        'xvco vctrl band0 band1 band2 band3 ifix fast ring vdd 0 vco',
        'xdiv2 ring rst half vdd 0 div2',
        f'xhalfload half 0 0 vdd vdd halfload {CELL_CLOCK_INPUT}',
        'xclkout ring clk_en rst clk_out vdd 0 clkout',
        'cload clk_out 0 250f',
        wires(('ring', '15f'), ('half', '10f')),
        '',
        # a ring at rest sits on its metastable point, so one node is held low through the operating point
        '.ic v(xvco.ring1)=0',
        '',
        *deck.control(*commands),
    ]) + '\n'


def ring_band(env, folder, name, band, levels, bounds, seconds):
    """Frequencies of one band at each level, given a (slowest, fastest) bound for each.

    A point whose run holds too few periods, or too few steps a period, is run
    once more with a longer stop and a finer step.
    """
    plans = [extract.run_plan(slowest, fastest, RING_CYCLES, RING_STEPS) for slowest, fastest in bounds]
    frequencies = [None] * len(bounds)
    for attempt in range(2):
        todo = [index for index, value in enumerate(frequencies) if value is None]
        if not todo:
            break
        run = name if attempt == 0 else f'{name}_again'
        points = [(levels[index], *plans[index]) for index in todo]
        spice.run(ring_deck(env, run, band, points), folder, run, seconds)
        for position, index in enumerate(todo):
            stop, tmax = plans[index]
            table = measure.read_table(Path(folder) / f'{run}_{position}.txt')
            try:
                frequency = extract.settled_frequency(table['time'], table['v(ring)'], env.vdd / 2, RING_SKIPPED)
            except ValueError:
                frequency = None
            if frequency is not None and frequency * tmax * RING_STEPS <= 1:
                frequencies[index] = frequency
            else:
                plans[index] = (stop * RING_AGAIN, tmax / RING_AGAIN)
    missing = [levels[index] for index, value in enumerate(frequencies) if value is None]
    if missing:
        raise ValueError(f'band {band} gave no frequency at vctrl {missing} V')
    return frequencies


def ring_levels(env, folder, group, indices, top, seconds):
    """Frequencies of every band at the levels of the given indices, each level planned from the band before it."""
    last = len(RING_LEVELS) - 1
    first = [index for index in indices if index != last]
    curve = ring_band(env, folder, f'ring0_{group}', 0, [RING_LEVELS[index] for index in first],
                      [(top * BAND0_SPAN, top * RING_MARGIN)] * len(first), seconds)
    curve = dict(zip(first, curve))
    if last in indices:
        curve[last] = top
    curves = [[curve[index] for index in indices]]
    for band in BANDS[1:]:
        bounds = [(value / BAND_STEP_BOUND, value * RING_MARGIN) for value in curves[-1]]
        curves.append(ring_band(env, folder, f'ring{band}_{group}', band, [RING_LEVELS[index] for index in indices],
                                bounds, seconds))
    return curves


def ring_curves(env, folder, seconds):
    """Tuning curve of every band, each level of a band planned from the same level of the band before it.

    A level's bounds come from that level alone, so the low and the high levels run side by side.
    """
    top, = ring_band(env, folder, 'ring_probe', 0, RING_LEVELS[-1:], [RING_PROBE], seconds)
    groups = spice.side_by_side(*(partial(ring_levels, env, folder, group, indices, top, seconds)
                                  for group, indices in RING_GROUPS.items()))
    curves = []
    for band in BANDS:
        values = {}
        for indices, group in zip(RING_GROUPS.values(), groups):
            values.update(zip(indices, group[band]))
        curves.append([values[index] for index in range(len(RING_LEVELS))])
    return curves


PUMP_STATES = {'up': (1, 0), 'dn': (0, 1)}


def pump_deck(env):
    lines = [
        *deck.head(f'pump currents against vctrl at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS,
                   options='method=trap klu'),
        '',
        f'vdd vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        f'vctrl vctrl 0 {MIDDLE}',
        '',
        '* controls',
        *(deck.logic_input(name, 'dc 0') for name in ('up', 'upb', 'dn', 'dnb', 'nsel0', 'nsel1', 'hold', 'pd')),
        '* blocks as placed, the pump schematic alone since the sweep sets its switch inputs',
        references(),
        'xcp up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd 0 cp',
        wires(('up', '5f'), ('upb', '5f'), ('dn', '5f'), ('dnb', '5f')),
        '',
    ]
    commands = []
    for selection in SELECTIONS:
        for state, (up, dn) in PUMP_STATES.items():
            bits = {'up': up, 'upb': 1 - up, 'dn': dn, 'dnb': 1 - dn,
                    'nsel0': selection & 1, 'nsel1': selection >> 1, 'hold': 0, 'pd': 0}
            commands += [f'alter v{name} dc={env.vdd * bit:g}' for name, bit in bits.items()]
            commands += ['dc vctrl {:g} {:g} {:g}'.format(*PUMP_SWEEP),
                         f'wrdata pump_{state}_{selection}.txt i(vctrl)']
    return '\n'.join(lines + deck.control(*commands)) + '\n'


def between(x, values, point):
    """Value at point, interpolated linearly between the samples of a rising x."""
    x = np.asarray(x, dtype=float)
    if len(x) < 2 or np.any(np.diff(x) <= 0) or not x[0] <= point <= x[-1]:
        raise ValueError(f'{point} lies outside the samples or they do not rise')
    return float(np.interp(point, x, values))


def pump_currents(folder):
    """Up and down current magnitudes for each selection, positive in their normal direction."""
    vctrl = None
    currents = {'up': {}, 'dn': {}}
    for selection in SELECTIONS:
        for state in PUMP_STATES:
            sweep, current = measure.read_sweep(Path(folder) / f'pump_{state}_{selection}.txt', 'i(vctrl)',
                                                *PUMP_SWEEP)
            vctrl = sweep
            # current that the pump drives into vctrl enters the source at its positive end
            currents[state][selection] = current if state == 'up' else -current
    return vctrl, currents


def detector_pulse(vdd, start):
    edge = deck.EDGE
    return f'pulse(0 {vdd} {start - edge / 2:.15g} {edge:.15g} {edge:.15g} {PERIOD / 2 - edge:.15g} {PERIOD:.15g})'


def detector_inputs(env, fb_wave):
    """ref through its 200 ohm source, and fb from a copy of the divider's output stage as in the loop."""
    return '\n'.join([
        f'vref ref_src 0 {detector_pulse(env.vdd, DETECTOR_FIRST)}',
        'rref ref_src ref 200',
        f'vfb fb_src 0 {fb_wave}',
        deck.driver('fb', output='fb_q3').rstrip('\n'),
        *divider_stage(env.netlist),
        wires(('ref', '20f'), ('fb', '20f')),
    ])


def detector_circuit(env, fb_wave, nsel=DETECTOR_SELECTION, vctrl=MIDDLE):
    """The drawn detector and pump with its references and filter, and a probe between the pump and vctrl."""
    levels = {'nsel0': nsel & 1, 'nsel1': nsel >> 1, 'hold': 0, 'preset': 0, 'level': 0, 'pd': 0}
    return [
        f'vdd vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        detector_inputs(env, fb_wave),
        '',
        f'* controls, nsel {nsel}',
        *(deck.logic_input(name, f'dc {env.vdd * level:g}') for name, level in levels.items()),
        '* blocks as placed, with a probe between the pump output and vctrl',
        references(),
        'xpfdcp ref fb up upb dn dnb nsel0 nsel1 hold pump iunit nbias vdd 0 pfdcp',
        'vprobe pump vctrl 0',
        'xlpf vctrl preset level vdd 0 lpf',
        wires(('vctrl', '30f')),
        f'.ic v(vctrl)={vctrl:.6g} v(xlpf.c1top)={vctrl:.6g}',
    ]


def skew_deck(env):
    # the detector run's own circuit, so that ref and fb carry the same pin loads in both
    stop = DETECTOR_FIRST + SKEW_CYCLES * PERIOD
    return '\n'.join([
        *deck.head(f'detector input skew at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS,
                   options=DETECTOR_OPTIONS),
        '',
        *detector_circuit(env, detector_pulse(env.vdd, DETECTOR_FIRST)),
        '',
        *deck.control(
            'save v(ref) v(fb)',
            f'tran 1p {stop:.15g} 0 {DETECTOR_TMAX:.15g}',
            'wrdata skew.txt v(ref) v(fb)',
        ),
    ]) + '\n'


def input_skew(table, vdd):
    """fb pin edge minus ref pin edge with both sources switching together, over the later cycles."""
    t = table['time']
    start = DETECTOR_FIRST + PERIOD / 2
    ref = measure.edges(t, table['v(ref)'], vdd / 2)
    fb = measure.edges(t, table['v(fb)'], vdd / 2)
    return float(np.mean(measure.phase_errors(ref[ref > start], fb[fb > start])))


def detector_deck(env, lead, name='detector'):
    stop = DETECTOR_FIRST + (DETECTOR_SKIPPED + DETECTOR_MEASURED) * PERIOD
    vectors = 'v(ref) v(fb) v(up) v(dn) i(vprobe)'
    return '\n'.join([
        *deck.head(f'detector, pump and filter at zero error at {env.corner}', env.header, env.netlist,
                   deck.STANDARD_CELLS, options=DETECTOR_OPTIONS),
        '',
        *detector_circuit(env, detector_pulse(env.vdd, DETECTOR_FIRST + lead)),
        '',
        *deck.control(
            f'save {vectors}',
            f'tran 1p {stop:.15g} 0 {DETECTOR_TMAX:.15g}',
            f'wrdata {name}.txt {vectors}',
        ),
    ]) + '\n'


def detector_edges(table, vdd):
    """ref and fb pin edges of the measured cycles of the detector run, and their mean error."""
    t = table['time']
    start = DETECTOR_FIRST + DETECTOR_SKIPPED * PERIOD - PERIOD / 4
    ref = measure.edges(t, table['v(ref)'], vdd / 2)
    fb = measure.edges(t, table['v(fb)'], vdd / 2)
    ref = ref[ref > start]
    fb = fb[fb > start]
    if len(ref) != DETECTOR_MEASURED or len(fb) != DETECTOR_MEASURED:
        raise ValueError(f'the detector run has {len(ref)} ref and {len(fb)} fb edges to measure, '
                         f'not {DETECTOR_MEASURED}')
    return ref, fb, float(np.mean(measure.phase_errors(ref, fb)))


def detector_figures(table, vdd, up, down):
    """Widths, delay and charge per cycle, the charge taken back to zero error by the pump currents."""
    t = table['time']
    level = vdd / 2
    start = DETECTOR_FIRST + DETECTOR_SKIPPED * PERIOD - PERIOD / 4
    ref, fb, error = detector_edges(table, vdd)
    if abs(error) > DETECTOR_LARGEST_ERROR:
        raise ValueError(f'the detector inputs are {1e12 * error:.2f} ps apart, not aligned')
    up_rises, up_widths = measure.pulses(t, table['v(up)'], level, start, DETECTOR_MEASURED)
    dn_rises, dn_widths = measure.pulses(t, table['v(dn)'], level, start, DETECTOR_MEASURED)
    charges = extract.cycle_charges(t, table['i(vprobe)'], ref - PERIOD / 4, PERIOD)
    return {
        'up_width_s': float(np.mean(up_widths)),
        'dn_width_s': float(np.mean(dn_widths)),
        'zero_charge_c': extract.charge_at_zero(float(np.mean(charges)), error, up, down),
        'delay_s': float(np.mean(np.concatenate((up_rises - ref, dn_rises - fb)))),
    }, error


def transfer_errors(errors_ps=TRANSFER_PARTS['small'].errors_ps):
    """Phase errors in seconds, in the order they are run, each error once."""
    if not errors_ps or len(set(errors_ps)) != len(errors_ps):
        raise ValueError(f'the transfer errors {errors_ps} are empty or hold one twice')
    return [value * 1e-12 for value in errors_ps]


def transfer_rises(errors, lead, settling=TRANSFER_SETTLING):
    """ref and fb source rising edges of every cycle of the transfer run, fb moved by lead and each error."""
    held = settling + TRANSFER_MEASURED
    cycle_errors = [0.0] * TRANSFER_LEAD_IN + [error for error in errors for _ in range(held)]
    ref = DETECTOR_FIRST + PERIOD * np.arange(len(cycle_errors))
    return ref, ref + np.array(cycle_errors) + lead


def stepped_clock(vdd, rises):
    """Source wave of a 50 % clock with each rising edge at its own time."""
    toggles = []
    for rise in rises:
        toggles += [rise, rise + PERIOD / 2]
    return deck.wave([(time, level * vdd) for time, level in deck.steps(0, toggles)])


def transfer_deck(env, lead, errors=None, name='transfer', nsel=DETECTOR_SELECTION, vctrl=MIDDLE,
                  part=TRANSFER_PARTS['small']):
    ref, fb = transfer_rises(transfer_errors() if errors is None else errors, lead, part.settling)
    stop = ref[-1] + 0.8 * PERIOD
    vectors = 'v(ref) v(fb) i(vprobe)'
    return '\n'.join([
        *deck.head(f'detector and pump charge against phase error at N = {MODULUS[nsel]}, {vctrl:.3f} V, '
                   f'at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS, options=part.options),
        '',
        *detector_circuit(env, stepped_clock(env.vdd, fb), nsel, vctrl),
        '',
        *deck.control(
            f'save {vectors}',
            f'tran 1p {stop:.15g} 0 {part.tmax:.15g}',
            f'wrdata {name}.txt {vectors}',
        ),
    ]) + '\n'


def transfer_table(table, vdd, current, errors=None, point=None, part=TRANSFER_PARTS['small']):
    """Pin error and charge per cycle of every point of a transfer run of the given errors, in rising order of error.

    current is the pump current that sets how closely the measured cycles of a point must agree, and
    point the nsel, vctrl and band that the run was made at, nsel 2 at the middle level by default.
    """
    errors = transfer_errors() if errors is None else errors
    t = table['time']
    ref = measure.edges(t, table['v(ref)'], vdd / 2)
    fb = measure.edges(t, table['v(fb)'], vdd / 2)
    cycles = TRANSFER_LEAD_IN + len(errors) * (part.settling + TRANSFER_MEASURED)
    if len(ref) != cycles:
        raise ValueError(f'the transfer run has {len(ref)} ref edges, not {cycles}')
    errors = measure.nearest_errors(ref, fb)
    charges = extract.cycle_charges(t, table['i(vprobe)'], ref - PERIOD / 4, PERIOD)
    errors, charges = extract.held_points(errors, charges, TRANSFER_LEAD_IN, part.settling, TRANSFER_MEASURED,
                                          TRANSFER_REPEAT_FLOOR, TRANSFER_REPEAT_SHARE, TRANSFER_ERROR_SPREAD, current,
                                          part.spread_share)
    order = np.argsort(errors)
    return {
        **(point or {'nsel': DETECTOR_SELECTION, 'vctrl_v': MIDDLE}),
        'error_s': [float(value) for value in errors[order]],
        'charge_c': [float(value) for value in charges[order]],
    }


def merged_transfer(tables):
    """One transfer table from the tables of its parts, in rising order of error."""
    if not tables:
        raise ValueError('no transfer part to merge')
    settings = {tuple(sorted((key, value) for key, value in table.items() if key not in ('error_s', 'charge_c')))
                for table in tables}
    if len(settings) != 1:
        raise ValueError(f'the transfer parts were run at different settings {sorted(settings)}')
    errors = np.concatenate([table['error_s'] for table in tables])
    charges = np.concatenate([table['charge_c'] for table in tables])
    order = np.argsort(errors)
    return {
        **dict(settings.pop()),
        'error_s': [float(value) for value in errors[order]],
        'charge_c': [float(value) for value in charges[order]],
    }


def transfer_points(data, selections=NSEL):
    """The band and lock voltage of each N that its transfer runs at, from the fit so far.

    The band is the slowest that the search can end on from the preset level, and the voltage
    where its ring curve reaches N times the reference.
    """
    fit = Fit.from_dict(data)
    points = {}
    for nsel in selections:
        bands = search_bands(fit, nsel, fit.preset_v)
        if not bands:
            raise ValueError(f'no band reaches N = {MODULUS[nsel]} from the {fit.preset_v:.3f} V preset')
        vctrl = fit.lock_vctrl(nsel, bands[0], 0.0, fit.vdd)
        if vctrl is None:
            raise ValueError(f'band {bands[0]} never reaches N = {MODULUS[nsel]} times the reference')
        points[nsel] = {'nsel': nsel, 'band': int(bands[0]), 'vctrl_v': round(float(vctrl), 4)}
    return points


def transfer_runs(env, folder, skew, points, vctrl, currents, seconds):
    """The merged transfer of each N, from parts run side by side at its own point, fb moved to cancel the skew."""
    runs = []
    for label, part in TRANSFER_PARTS.items():
        for nsel, point in points.items():
            name = f'transfer_n{MODULUS[nsel]}_{label}'
            errors = transfer_errors(part.errors_ps)
            deck_text = transfer_deck(env, -skew, errors, name, nsel, point['vctrl_v'], part)
            runs.append((nsel, errors, part, partial(run_table, deck_text, folder, name, seconds)))
    tables = spice.side_by_side(*(run for *_, run in runs))
    transfers = {}
    for nsel, point in points.items():
        current = (between(vctrl, currents['up'][nsel], point['vctrl_v'])
                   + between(vctrl, currents['dn'][nsel], point['vctrl_v'])) / 2
        parts = [transfer_table(table, env.vdd, current, errors, point, part)
                 for (run_nsel, errors, part, _), table in zip(runs, tables) if run_nsel == nsel]
        transfers[str(nsel)] = merged_transfer(parts)
    return transfers


def divider_period(selection):
    return 1 / (MODULUS[selection] * REFERENCE_HZ)


def divider_release(selection):
    """Reset falls a quarter period after a clock rising edge."""
    period = divider_period(selection)
    return 4 * period + period / 4


def divider_deck(env):
    stops = [divider_release(selection) + (8 + (DIVIDER_FB_EDGES - 1) * MODULUS[selection] + 2)
             * divider_period(selection) for selection in SELECTIONS]
    tmax = min(divider_period(selection) for selection in SELECTIONS) * DIVIDER_TMAX_SHARE
    parts = [
        *deck.head(f'divider delays at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS,
                   options='method=trap klu'),
        '',
        f'vbench vbench 0 {env.vdd}',
        f'vdd vdd 0 {env.vdd}',
    ]
    vectors = []
    for selection in SELECTIONS:
        name = f'_{selection}'
        period = divider_period(selection)
        parts += [
            '',
            f'* nsel {selection}, ring-like clock at {1e-6 / period:.0f} MHz through kit inverters',
            f'vclk{name} clk{name}_src 0 pulse(0 {env.vdd} 0 80p 80p {period / 2 - 80e-12:.15g} {period:.15g})',
            deck.driver(f'clk{name}', supply='vbench', cells=('sky130_fd_sc_hd__inv_1', 'sky130_fd_sc_hd__inv_2'),
                        resistance='100', output=f'ring{name}').rstrip('\n'),
            deck.inverted_input(f'rst{name}', deck.steps(1, [divider_release(selection)]), env.vdd).rstrip('\n'),
            deck.inverted_input(f'nsel0{name}', [(0.0, selection & 1)], env.vdd).rstrip('\n'),
            deck.inverted_input(f'nsel1{name}', [(0.0, selection >> 1)], env.vdd).rstrip('\n'),
            f'xdiv2{name} ring{name} rst{name} half{name} vdd 0 div2',
            f'xdivm{name} half{name} nsel0{name} nsel1{name} rst{name} fb{name} vdd 0 divm',
            f'xgateload{name} ring{name} 0 0 vdd vdd gateload{name} {CELL_CLOCK_INPUT}',
            f'xfbload{name} fb{name} 0 0 vbench vbench fbload{name} {CELL_FB_LOAD}',
            wires((f'ring{name}', '15f'), (f'half{name}', '10f'), (f'fb{name}', '20f')),
        ]
        vectors += [f'v({node}{name})' for node in ('ring', 'half', 'fb')]
    parts += [
        '',
        *deck.control(
            'save ' + ' '.join(vectors),
            f'tran 1p {max(stops):.15g} 0 {tmax:.15g}',
            'wrdata divider.txt ' + ' '.join(vectors),
        ),
    ]
    return '\n'.join(parts) + '\n'


def divider_delays(table, vdd):
    t = table['time']
    delays = {}
    for selection in SELECTIONS:
        name = f'_{selection}'
        chain = [measure.edges(t, table[f'v({node}{name})'], vdd / 2) for node in ('ring', 'half', 'fb')]
        fb = chain[-1]
        chain[-1] = fb[fb > divider_release(selection)]
        if len(chain[-1]) < DIVIDER_FB_EDGES:
            raise ValueError(f'nsel {selection} gave {len(chain[-1])} fb edges, {DIVIDER_FB_EDGES} needed')
        delays[selection] = float(np.mean(extract.chain_delays(chain)))
    return delays


def filter_deck(env):
    """The filter with the vctrl wire, the pump and the ring input on vctrl, and the filter held at each preset level."""
    return '\n'.join([
        # the ring input's operating point needs gmin stepping, as in the ring runs
        *deck.head(f'loop filter values and preset levels at {env.corner}', env.header, env.netlist,
                   deck.STANDARD_CELLS, options='method=trap noopiter klu'),
        '',
        f'vdd vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        deck.logic_input('preset_low', 'dc 0').rstrip('\n'),
        deck.logic_input('preset_high', f'dc {env.vdd}').rstrip('\n'),
        *(deck.logic_input(name, f'dc {env.vdd * level:g}').rstrip('\n') for name, level in FILTER_PUMP.items()),
        'vpd pd 0 0',
        '',
        '* filter driven at vctrl, with the wire, the idle pump and the ring input on it',
        f'vtest vctrl_test 0 dc {MIDDLE} ac 1',
        'xlpftest vctrl_test preset_low preset_low vdd 0 lpf',
        wires(('vctrl_test', '30f')),
        references(ring_input=False),
        'xcp up upb dn dnb nsel0 nsel1 hold vctrl_test iunit nbias vdd 0 cp',
        'xvco vctrl_test 0 0 0 0 ifix 0 ring vdd 0 vco',
        wires(('ring', '15f')),
        '',
        '* filter held in preset at each level',
        'xlpfpreset vctrl_preset preset_high preset_low vdd 0 lpf',
        'xlpflevel vctrl_level preset_high preset_high vdd 0 lpf',
        wires(('vctrl_preset', '30f'), ('vctrl_level', '30f')),
        '',
        *deck.control(
            'op',
            'let preset_v = v(xlpfpreset.c1top)',
            'let preset_low_v = v(xlpflevel.c1top)',
            'print preset_v',
            'print preset_low_v',
            'ac {} {} {:g} {:g}'.format(*FILTER_SWEEP),
            'let admittance_re = real(-i(vtest))',
            'let admittance_im = imag(-i(vtest))',
            'wrdata filter.txt admittance_re admittance_im',
        ),
    ]) + '\n'


def filter_values(folder, log):
    table = measure.read_table(Path(folder) / 'filter.txt')
    admittance = table['admittance_re'] + 1j * table['admittance_im']
    r1, c1, c2, worst = extract.fit_filter(table['frequency'], admittance)
    if worst > FILTER_WORST:
        raise ValueError(f'the filter fit is off by {100 * worst:.1f} % at its worst point')
    levels = spice.measures(log, required=('preset_v', 'preset_low_v'))
    return {'r1_ohm': r1, 'c1_f': c1, 'c2_f': c2, 'preset_v': levels['preset_v'], 'preset_low_v': levels['preset_low_v']}


def trim_deck(env):
    """The pump unit current at every trim code, from the iref as on the chip into the pump's unit input."""
    commands = []
    for code in range(TRIM_CODES):
        commands += [f'alter vtrim{bit} dc = {env.vdd * ((code >> bit) & 1):g}' for bit in range(TRIM_BITS)]
        commands += ['op', f'let trim_{code} = i(vunit)', f'echo "trim_{code} = $&trim_{code}"']
    return '\n'.join([
        *deck.head(f'pump unit current at every trim code at {env.corner}', env.header, env.netlist,
                   deck.STANDARD_CELLS, options='method=trap klu'),
        '',
        f'vdd vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        'vpd pd 0 0',
        *(f'vtrim{bit} trim{bit} 0 0' for bit in range(TRIM_BITS)),
        *(deck.logic_input(name, f'dc {env.vdd * level:g}').rstrip('\n') for name, level in FILTER_PUMP.items()),
        '',
        '* references as placed, the unit current measured into the pump',
        'xbias pd nbias pbias vdd 0 bias',
        'xiref pd trim0 trim1 trim2 trim3 trim4 nbias iunit_ref ifix vdd 0 iref',
        'vunit iunit_ref iunit 0',
        wires(('nbias', '20f'), ('iunit', '10f'), ('ifix', '20f')),
        deck.ring_fix_input('ifix'),
        'xcp up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd 0 cp',
        f'vctrl vctrl 0 {MIDDLE}',
        '',
        *deck.control(*commands),
    ]) + '\n'


def trim_values(log):
    """The unit current at codes 0 to 31, each positive and above the one before."""
    names = [f'trim_{code}' for code in range(TRIM_CODES)]
    values = spice.measures(log, required=names)
    currents = [float(values[name]) for name in names]
    if min(currents) <= 0:
        raise ValueError('the trim run gave a unit current that is not positive')
    return currents


# runs other than the ring's, in the order in which their times are printed
RUN_ORDER = ('filter', 'trim', 'pump', 'skew', 'detector', 'transfer', 'divider')


def block_runs(env, folder, seconds):
    """Filter values, pump currents and divider delays, from their runs one after another."""
    log = spice.run(filter_deck(env), folder, 'filter', seconds)
    lpf = filter_values(folder, log)
    log = spice.run(trim_deck(env), folder, 'trim', seconds)
    lpf['trim_current_a'] = trim_values(log)
    spice.run(pump_deck(env), folder, 'pump', seconds)
    vctrl, currents = pump_currents(folder)
    spice.run(divider_deck(env), folder, 'divider', seconds)
    divider = divider_delays(measure.read_table(folder / 'divider.txt'), env.vdd)
    return lpf, vctrl, currents, divider


def run_table(text, folder, name, seconds):
    spice.run(text, folder, name, seconds)
    return measure.read_table(Path(folder) / f'{name}.txt')


def detector_runs(env, folder, seconds):
    """Table of the detector run, fb moved to cancel the skew of the inputs, and that skew.

    The inputs load their drivers otherwise once their edges meet, so a detector run whose
    inputs still stand apart is run again with fb moved by what is left.
    """
    spice.run(skew_deck(env), folder, 'skew', seconds)
    skew = input_skew(measure.read_table(folder / 'skew.txt'), env.vdd)
    for attempt in range(DETECTOR_ALIGNMENTS):
        name = 'detector' if attempt == 0 else f'detector_again{attempt}'
        table = run_table(detector_deck(env, -skew, name), folder, name, seconds)
        left = detector_edges(table, env.vdd)[2]
        if abs(left) <= DETECTOR_LARGEST_ERROR:
            return table, skew
        skew += left
    raise ValueError(f'the detector inputs are still {1e12 * left:.2f} ps apart after {DETECTOR_ALIGNMENTS} runs')


def run_order(item):
    kind = item[0].split('_')[0]
    return RUN_ORDER.index(kind) if kind in RUN_ORDER else len(RUN_ORDER)


def characterise(env, folder, seconds=None, selections=NSEL):
    """Fit dictionary of the corner, from ngspice runs of the blocks written to folder.

    seconds, when given, receives the processor time of each ngspice run by name. The
    ring curves, the detector runs and the other blocks' runs go side by side, and the transfer
    runs follow, since each N's runs at the lock voltage that the ring curves give. The transfer
    is measured at the selections given, which must include N = 16.
    """
    folder = Path(folder)
    seconds = {} if seconds is None else seconds

    timings = {}
    (lpf, vctrl, currents, divider), (detector_table, skew), curves = spice.side_by_side(
        partial(block_runs, env, folder, timings),
        partial(detector_runs, env, folder, timings),
        partial(ring_curves, env, folder, timings),
    )

    up = between(vctrl, currents['up'][2], MIDDLE)
    down = between(vctrl, currents['dn'][2], MIDDLE)
    detector, error = detector_figures(detector_table, env.vdd, up, down)

    data = {
        'corner': env.corner,
        'vdd': env.vdd,
        'temp': env.temp,
        'reference_hz': REFERENCE_HZ,
        'filter': lpf,
        'pump': {
            'vctrl_v': [round(float(value), 6) for value in vctrl],
            'up_a': {str(key): [float(value) for value in values] for key, values in currents['up'].items()},
            'dn_a': {str(key): [float(value) for value in values] for key, values in currents['dn'].items()},
        },
        'detector': detector,
        'ring': {'vctrl_v': list(RING_LEVELS), 'f_hz': [[float(value) for value in curve] for curve in curves]},
        'divider': {'delay_s': {str(key): value for key, value in divider.items()}},
        'sources': {'netlist': project_path(env.netlist), 'header': project_path(env.header)},
    }
    # the trim run goes with the filter's, and its table with the pump
    data['pump']['trim_current_a'] = lpf.pop('trim_current_a')
    detector['transfer'] = transfer_runs(env, folder, skew, transfer_points(data, selections), vctrl, currents,
                                         timings)
    seconds.update(sorted(timings.items(), key=run_order))
    return data


ROOT = Path(__file__).resolve().parent.parent

# what a committed fit is made from: the blocks, the drawing of the extracted cell and the code of its runs
FIT_SOURCES = ('blocks/*.spice', 'layout/pfdcp.py', 'benches/characterise.py', 'benches/pfd.py',
               'aurtx/characterise.py', 'aurtx/deck.py')


def fit_sources(root=ROOT, patterns=FIT_SOURCES):
    """Digest of the files that a fit is made from, and their names, relative to root.

    Each pattern must match a file, so a renamed source fails rather than dropping out of the digest.
    """
    root = Path(root)
    files = []
    for pattern in patterns:
        matched = sorted(path for path in root.glob(pattern) if path.is_file())
        if not matched:
            raise ValueError(f'no file matches {pattern} under {root}')
        files.extend(path for path in matched if path not in files)
    digest = hashlib.sha256()
    names = []
    for path in files:
        name = path.relative_to(root).as_posix()
        names.append(name)
        digest.update(name.encode() + b'\0' + path.read_bytes() + b'\0')
    return digest.hexdigest()[:32], names


def project_path(path):
    """A path relative to the working folder when it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def write_fit(fit, path, generated=None):
    """Write the fit as JSON, with generated as the first key on the first line when given."""
    body = json.dumps(fit, indent=1, allow_nan=False)
    if generated is not None:
        if 'generated' in fit:
            raise ValueError('the fit already holds a generated key')
        body = '{"generated": ' + json.dumps(generated) + ',\n' + body[2:]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(body + '\n')


def figures(fit):
    """Figures printed for signoff, at vctrl 0.875 V and nsel 2 where they depend on them, and each N's transfer at its own point."""
    ring = fit['ring']
    index = ring['vctrl_v'].index(MIDDLE)
    pump = fit['pump']
    detector = fit['detector']
    lpf = fit['filter']
    result = {
        'f_band0_vmid_mhz': ring['f_hz'][0][index] / 1e6,
        'f_band15_vmid_mhz': ring['f_hz'][-1][index] / 1e6,
    }
    for selection in SELECTIONS:
        key = str(selection)
        result[f'iup_ua_nsel{selection}'] = 1e6 * between(pump['vctrl_v'], pump['up_a'][key], MIDDLE)
        result[f'idn_ua_nsel{selection}'] = 1e6 * between(pump['vctrl_v'], pump['dn_a'][key], MIDDLE)
        result[f'divider_delay_ps_nsel{selection}'] = 1e12 * fit['divider']['delay_s'][key]
    for selection in SELECTIONS:
        transfer = detector['transfer'][str(selection)]
        icp = (between(pump['vctrl_v'], pump['up_a'][str(selection)], transfer['vctrl_v'])
               + between(pump['vctrl_v'], pump['dn_a'][str(selection)], transfer['vctrl_v'])) / 2
        result[f'transfer_vctrl_v_nsel{selection}'] = transfer['vctrl_v']
        result[f'detector_gain_nsel{selection}'] = small_error_slope(transfer['error_s'], transfer['charge_c']) / icp
    result.update({
        'up_width_ps': 1e12 * detector['up_width_s'],
        'dn_width_ps': 1e12 * detector['dn_width_s'],
        'zero_charge_ac': 1e18 * detector['zero_charge_c'],
        'detector_delay_ps': 1e12 * detector['delay_s'],
        'r1_kohm': lpf['r1_ohm'] / 1e3,
        'c1_pf': lpf['c1_f'] * 1e12,
        'c2_pf': lpf['c2_f'] * 1e12,
        'preset_v': lpf['preset_v'],
        'preset_low_v': lpf['preset_low_v'],
        'filter_ratio': lpf['c1_f'] / lpf['c2_f'],
        'trim_ua_low': 1e6 * pump['trim_current_a'][0],
        'trim_ua_high': 1e6 * pump['trim_current_a'][-1],
    })
    return result


def time_summary(seconds):
    """One line of the processor time of the runs, the ring runs summed."""
    ring = [value for name, value in seconds.items() if name.startswith('ring')]
    others = ', '.join(f'{name} {value:.1f} s' for name, value in seconds.items() if not name.startswith('ring'))
    return (f'ngspice took {sum(seconds.values()):.0f} s of processor time: {others}, '
            f'ring {sum(ring):.0f} s in {len(ring)} runs')


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--out', required=True, help='fit file to write, where {corner} stands for the corner')
    parser.add_argument('--by', default=None, help='the command that made the fit, for its generated key')
    arguments = parser.parse_args()

    env = spice.environment()
    out = arguments.out.format(corner=env.corner)
    digest, names = fit_sources()
    seconds = {}
    began = time.time()
    fit = characterise(env, env.folder, seconds)
    elapsed = time.time() - began
    fit['made_from'] = {'digest': digest, 'files': names}
    by = arguments.by or f'python3 -m benches.characterise --out {arguments.out}'
    write_fit(fit, out, generated=f'by {by} at corner {env.corner}')

    measure.print_figures({**figures(fit), 'characterise_s': elapsed}, digits=5)
    print(time_summary(seconds))


if __name__ == '__main__':
    bench.run(main, 'characterise')
