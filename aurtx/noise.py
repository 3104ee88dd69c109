import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def read_raw(path):
    """Plots of an ASCII raw file that ngspice wrote with filetype=ascii, real vectors only.

    Returns a list of dicts with the plot's name and its vectors by name.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f'{path} does not exist')
    lines = path.read_text(errors='replace').splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith('Title:'):
            if lines[index].strip():
                raise ValueError(f'{path} line {index + 1} is not the start of a plot')
            index += 1
            continue
        fields = {}
        index += 1
        while index < len(lines) and not lines[index].startswith(('Variables:', 'Values:')):
            key, _, value = lines[index].partition(':')
            fields[key.strip().lower()] = value.strip()
            index += 1
        try:
            count = int(fields['no. variables'])
            points = int(fields['no. points'])
        except (KeyError, ValueError):
            raise ValueError(f'{path} has a plot without its counts') from None
        if 'complex' in fields.get('flags', ''):
            raise ValueError(f'{path} holds a complex plot')
        if index >= len(lines) or not lines[index].startswith('Variables:'):
            raise ValueError(f'{path} has a plot without variables')
        names = []
        for offset in range(1, count + 1):
            if index + offset >= len(lines):
                raise ValueError(f'{path} ends inside its variable list')
            cells = lines[index + offset].split()
            if len(cells) < 2 or cells[0] != str(offset - 1):
                raise ValueError(f'{path} has a garbled variable line {index + offset + 1}')
            names.append(cells[1])
        index += count + 1
        if index >= len(lines) or not lines[index].startswith('Values:'):
            raise ValueError(f'{path} has a plot without values')
        index += 1

        values = []
        while len(values) < count * points:
            if index >= len(lines):
                raise ValueError(f'{path} ends inside its values')
            cells = lines[index].split()
            index += 1
            if not cells:
                continue
            if len(values) % count == 0:
                if len(cells) != 2 or cells[0] != str(len(values) // count):
                    raise ValueError(f'{path} has a garbled point line {index}')
                cells = cells[1:]
            if len(cells) != 1:
                raise ValueError(f'{path} has a garbled value line {index}')
            try:
                values.append(float(cells[0]))
            except ValueError:
                raise ValueError(f'{path} line {index} is not a number') from None
        data = np.array(values).reshape(points, count)
        plots.append({'name': fields.get('plotname', ''), 'vectors': dict(zip(names, data.T))})
    if not plots:
        raise ValueError(f'{path} holds no plot')
    return plots


def generators(vectors, prefix='onoise'):
    """Noise density of each generator, as (frequency, {name: density in V^2/Hz}, [names left out]).

    ngspice also writes a total for each device and for the circuit, and these
    are dropped, so the generators can be summed without counting twice. A
    generator that the kit's model leaves without a finite value is left out
    and named in the third item, for the caller to report.
    """
    if 'frequency' not in vectors:
        raise ValueError('noise plot has no frequency vector')
    frequency = np.asarray(vectors['frequency'], dtype=float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError('noise plot has a frequency that is not positive')
    names = [name for name in vectors
             if name.startswith(prefix) and name not in (f'{prefix}_spectrum', f'{prefix}_total')]

    # a total is a name that another extends by '.' or '_'. prefixes are collected rather than every pair
    # compared, because a ring noise run holds thousands of generators
    prefixes = {name[:index] for name in names for index, character in enumerate(name) if character in '._'}
    totals = prefixes.intersection(names)
    densities, left_out = {}, []
    for name in names:
        if name in totals:
            continue
        density = np.asarray(vectors[name], dtype=float) ** 2
        if np.all(np.isfinite(density)):
            densities[name] = density
        else:
            left_out.append(name)
    if not densities:
        raise ValueError('noise plot holds no generator with a finite density')
    return frequency, densities, left_out


def is_flicker(name):
    return name.endswith('1overf')


def group_sums(densities, groups):
    """White and flicker densities summed over the generators of each group.

    groups maps a label to a regular expression on the generator name, and a
    generator goes to the first group that matches. Returns {label: (white, flicker)}.
    """
    if not densities:
        raise ValueError('no generators')
    length = len(next(iter(densities.values())))
    sums = {label: (np.zeros(length), np.zeros(length)) for label in groups}
    found = set()
    for name, density in densities.items():
        label = _first_group(name, groups)
        if label is not None:
            sums[label][1 if is_flicker(name) else 0][:] += density
            found.add(label)

    # a renamed or flattened instance would otherwise leave its group silently at zero
    empty = [label for label in groups if label not in found]
    if empty:
        raise ValueError(f'no generator falls in the group {", ".join(empty)}')
    return sums


def _first_group(name, groups):
    for label, pattern in groups.items():
        if re.search(pattern, name):
            return label
    return None


def device_of(name):
    """The instance path of a generator, such as xvco.xinvp2 for onoise.m.xvco.xinvp2.msky130_fd_pr__pfet_01v8.id."""
    body = re.sub(r'^onoise(_\w)?\.(m\.)?', '', name)
    parts = [part for part in body.split('.') if part.startswith('x')]
    if not parts:
        raise ValueError(f'generator {name} names no instance')
    return '.'.join(parts)


def kick_fractions(count, seed):
    """Phases of count kicks as fractions of a cycle, one in each of count equal slots, in a seeded order."""
    if count < 1:
        raise ValueError('no kicks')
    generator = np.random.default_rng(seed)
    slots = generator.permutation(count)
    return (slots + generator.uniform(0.1, 0.9, count)) / count


def kick_points(times, charges, width):
    """(time, amps) points of a triangular current pulse at each time, carrying the charge given for it."""
    times = np.asarray(times, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), times.shape)
    if times.ndim != 1 or len(times) == 0 or not width > 0:
        raise ValueError('no kicks, or kicks without width')
    order = np.argsort(times)
    times, charges = times[order], charges[order]
    if np.any(np.diff(times) <= 2 * width) or times[0] <= 0:
        raise ValueError('kicks overlap or start before time zero')
    points = [(0.0, 0.0)]
    for time, charge in zip(times, charges):
        points += [(time, 0.0), (time + width / 2, 2 * charge / width), (time + width, 0.0)]
    return points


def excess_phases(series, kicks, guard, knot=6):
    """Delay of the waveform after each kick, from edges that the kick has left settled.

    series is a list of edge-time arrays, one edge a cycle each (for example the
    rising and falling edges of every ring node). Each edge is modelled as its
    series' offset, plus a quadratic spline of the cycle count with a knot every
    knot cycles for the period and its drift, plus the sum of the delays of the
    kicks before it. The spline keeps a continuous slope, so it cannot absorb a
    kick's step. Edges less than guard after a kick are left out. Returns
    (period, delays), delays positive when the edges come later.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or len(kicks) == 0 or np.any(np.diff(kicks) <= guard):
        raise ValueError('kicks must be in order and more than guard apart')
    reference = np.asarray(series[0], dtype=float)
    if len(reference) < 4:
        raise ValueError('too few edges')
    period = float(np.median(np.diff(reference)))
    if not period > 0:
        raise ValueError('edges do not advance')

    rows, times = [], []
    start = reference[0]
    span = max(1.0, (max(np.max(edges) for edges in series) - start) / period)
    knots = np.arange(knot, span, knot) if knot > 0 else np.zeros(0)
    for number, edges in enumerate(series):
        edges = np.asarray(edges, dtype=float)
        spacing = np.diff(edges)
        if len(edges) < 4 or np.any(np.abs(spacing / period - 1) > 0.2):
            raise ValueError(f'edge series {number} misses or adds an edge')
        # cycles count along each series from its first edge, so the kicks' own delays stay out of the drift terms
        cycles = np.rint((edges - edges[0]) / period) + (edges[0] - start) / period
        for time, cycle in zip(edges, cycles):
            since = time - kicks
            if np.any((since > 0) & (since < guard)):
                continue
            offsets = np.zeros(len(series))
            offsets[number] = 1.0
            drift = np.concatenate(([cycle, cycle ** 2], np.maximum(cycle - knots, 0) ** 2)) / span
            rows.append(np.concatenate((offsets, drift, (since >= guard).astype(float))))
            times.append(time - start)
    matrix = np.array(rows)
    times = np.array(times)
    if matrix.shape[0] < matrix.shape[1] + 4:
        raise ValueError('too few settled edges for the kicks')
    drifts = 2 + len(knots)
    steps = matrix[:, len(series) + drifts:]
    alone = steps - np.concatenate((steps[:, 1:], np.zeros((len(steps), 1))), axis=1)
    if np.any(np.count_nonzero(alone, axis=0) == 0):
        raise ValueError('a kick has no settled edge before the next')
    if np.all(steps.any(axis=1)):
        raise ValueError('no edge comes before the first kick')
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    return period, solution[len(series) + drifts:]


def phases_at(kicks, rising_edges, period):
    """Phase in radians of each kick after the last rising edge of the kicked node before it.

    The kick moves the edge after it, so the phase is taken against the undisturbed period.
    """
    kicks = np.asarray(kicks, dtype=float)
    rising_edges = np.asarray(rising_edges, dtype=float)
    index = np.searchsorted(rising_edges, kicks) - 1
    if np.any(index < 0) or not period > 0:
        raise ValueError('a kick comes before the first edge, or the period is not positive')
    phase = 2 * np.pi * (kicks - rising_edges[index]) / period
    if np.any(phase >= 2 * np.pi * 1.05):
        raise ValueError('a kick lies more than a period after its edge')
    return np.minimum(phase, 2 * np.pi * (1 - 1e-9))


def isf(delays, period, charges, q_max):
    """Impulse sensitivity Gamma = q_max * dphi / dq of each kick, a later edge being a phase lag."""
    charges = np.asarray(charges, dtype=float)
    if not (np.all(charges > 0) and q_max > 0 and period > 0):
        raise ValueError('charges, q_max and period must be positive')
    return -2 * np.pi * np.asarray(delays, dtype=float) / period * q_max / charges


def periodic(theta, values, grid):
    """Values at angles theta, interpolated linearly around the circle onto grid (radians)."""
    theta = np.mod(np.asarray(theta, dtype=float), 2 * np.pi)
    values = np.asarray(values, dtype=float)
    if theta.shape != values.shape or theta.ndim != 1 or len(theta) < 3:
        raise ValueError('need at least three angles, each with a value')
    if not np.all(np.isfinite(values)):
        raise ValueError('values are not finite')
    order = np.argsort(theta)
    return np.interp(np.mod(grid, 2 * np.pi), theta[order], values[order], period=2 * np.pi)


def modulating(densities):
    """Noise modulating function alpha: the root of each density over the largest."""
    densities = np.asarray(densities, dtype=float)
    if np.any(densities < 0) or not np.all(np.isfinite(densities)):
        raise ValueError('densities must be finite and not negative')
    largest = densities.max()
    if not largest > 0:
        return np.zeros_like(densities), 0.0
    return np.sqrt(densities / largest), float(largest)


def white_phase_noise(gamma_eff_rms, density, q_max, offsets):
    """L(df) of a white current of single-sided density (A^2/Hz) into a node, as a ratio (not dB)."""
    offsets = _offsets(offsets)
    return gamma_eff_rms ** 2 * density / (2 * q_max ** 2 * (2 * np.pi * offsets) ** 2)


def flicker_phase_noise(c0, density, q_max, offsets):
    """L(df) of a flicker current of density (A^2/Hz, at each offset) upconverted by c0, twice the mean of Gamma_eff."""
    offsets = _offsets(offsets)
    return c0 ** 2 * np.asarray(density, dtype=float) / (8 * q_max ** 2 * (2 * np.pi * offsets) ** 2)


def tuning_phase_noise(gain, density, offsets):
    """Single-sided phase spectrum S_phi (rad^2/Hz) of a free-running ring whose tuning sees noise of
    density (X^2/Hz) through gain (Hz/X)."""
    offsets = _offsets(offsets)
    return gain ** 2 * np.asarray(density, dtype=float) / offsets ** 2


def resistor_vctrl(r1, c1, c2, temperature, offsets):
    """Density (V^2/Hz) on vctrl from the thermal noise of R1, with the pump open between edges."""
    offsets = _offsets(offsets)
    s = 2j * np.pi * offsets
    transfer = 1 / (1 + c2 / c1 + s * r1 * c2)
    return 4 * BOLTZMANN * (temperature + KELVIN) * r1 * np.abs(transfer) ** 2


def gated(white, flicker, share):
    """Density of a pump noise current that reaches vctrl only for an on-time share of each cycle.

    White noise keeps share of its power. Flicker varies slowly against the
    reference period, so it passes as a current scaled by share, and its
    density by share squared.
    """
    if not 0 < share <= 1:
        raise ValueError('share must be in (0, 1]')
    return share * np.asarray(white, dtype=float) + share ** 2 * np.asarray(flicker, dtype=float)


def pump_input_phase(density, icp):
    """Input-referred phase spectrum (rad^2/Hz) of a pump noise current of density (A^2/Hz) into vctrl."""
    if not icp > 0:
        raise ValueError('icp must be positive')
    return (2 * np.pi / icp) ** 2 * np.asarray(density, dtype=float)


def shaped(open_loop, modulus):
    """Transfers |1/(1+G)|^2 for sources at the ring and |N G/(1+G)|^2 for sources at the detector."""
    open_loop = np.asarray(open_loop, dtype=complex)
    if not np.all(np.isfinite(open_loop)):
        raise ValueError('open loop is not finite')
    return np.abs(1 / (1 + open_loop)) ** 2, np.abs(modulus * open_loop / (1 + open_loop)) ** 2


def integrated_jitter(offsets, spectrum, f0, low=1e4, high=25e6):
    """rms jitter in seconds of a single-sided phase spectrum integrated from low to high.

    The spectrum is interpolated as a power law between its points, and the
    grid must reach both ends.
    """
    offsets = _offsets(offsets)
    spectrum = np.asarray(spectrum, dtype=float)
    if spectrum.shape != offsets.shape or np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
        raise ValueError('spectrum must be finite, not negative and one value an offset')
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9) or np.any(np.diff(offsets) <= 0):
        raise ValueError(f'offsets must rise and cover {low:g} to {high:g} Hz')
    if not f0 > 0:
        raise ValueError('f0 must be positive')

    grid = np.geomspace(low, high, 4000)
    floor = 1e-300
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(np.maximum(spectrum, floor))))
    values[values <= floor * 1.0001] = 0.0
    power = np.trapezoid(values * grid, np.log(grid))
    return math.sqrt(power) / (2 * math.pi * f0)


def log_interpolate(frequency, density, offsets):
    """Density at offsets, interpolated in log-log between the analysis frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    offsets = _offsets(offsets)
    if offsets[0] < frequency[0] * (1 - 1e-9) or offsets[-1] > frequency[-1] * (1 + 1e-9):
        raise ValueError('offsets lie outside the analysis frequencies')
    floor = 1e-300
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, floor))))


def _offsets(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) == 0 or np.any(offsets <= 0) or not np.all(np.isfinite(offsets)):
        raise ValueError('offsets must be positive and finite')
    return offsets
