import math

import numpy as np
from scipy.optimize import least_squares

from aurtx import measure


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError(f'{name} is not a list of values')
    if not np.all(np.isfinite(values)):
        raise ValueError(f'{name} holds a value that is not finite')
    return values


def cycle_charges(t, current, starts, period):
    """Charge carried by current over each window from a start time for about one period.

    Each window runs between the samples nearest its ends. Trapezoidal
    integration alternates the branch currents of a run from step to step,
    but their trapezoidal sum over the run's own time points still equals the
    charge it moved, which an interpolated end point would not keep.
    """
    t, current = measure._samples(t, current)
    if not period > 0:
        raise ValueError(f'period {period} is not positive')
    charges = []
    for start in _finite(starts, 'starts'):
        stop = start + period
        if not t[0] <= start or not stop <= t[-1]:
            raise ValueError(f'window {start:g} to {stop:g} s lies outside the record')
        first = int(np.argmin(np.abs(t - start)))
        last = int(np.argmin(np.abs(t - stop)))
        if last - first < 2:
            raise ValueError(f'window {start:g} to {stop:g} s holds too few samples')
        charges.append(float(np.trapezoid(current[first:last + 1], t[first:last + 1])))
    return np.array(charges)


def trigger_edges(clock_edges, output_edges):
    """The latest clock edge before each output edge."""
    clock_edges = measure._edge_times(clock_edges)
    output_edges = measure._edge_times(output_edges)
    if len(output_edges) == 0:
        raise ValueError('no output edges')
    index = np.searchsorted(clock_edges, output_edges) - 1
    if np.any(index < 0):
        raise ValueError('an output edge comes before every clock edge')
    return clock_edges[index]


def chain_delays(edge_lists):
    """Delay to each edge of the last list from the edge of the first that started it.

    Each list holds the rising edges of one stage of a chain of edge-triggered
    stages, the input first. An edge is taken to be started by the latest edge
    of the stage before, so each stage's delay must stay under its input period.
    """
    if len(edge_lists) < 2:
        raise ValueError('a chain needs at least two stages')
    outputs = measure._edge_times(edge_lists[-1])
    sources = outputs
    for clock_edges in reversed(edge_lists[:-1]):
        sources = trigger_edges(clock_edges, sources)
    return outputs - sources


def settled_frequency(t, v, level, skipped=2, least=3):
    """Frequency from the rising edges of v after the first skipped, which must leave least of them."""
    rises = measure.edges(t, v, level)[skipped:]
    if len(rises) < least:
        raise ValueError(f'{len(rises)} rising edges after the first {skipped}, {least} needed')
    return measure.frequency(rises)


def charge_at_zero(charge, error, up, down):
    """Charge per cycle at zero error from one taken at a small error, positive when fb lags.

    A lagging fb widens the UP pulse by the error and a leading one the DN
    pulse, so the pump current of that side times the error is taken off.
    """
    for name, value in (('charge', charge), ('error', error), ('up', up), ('down', down)):
        if not math.isfinite(value):
            raise ValueError(f'{name} {value} is not finite')
    if not up > 0 or not down > 0:
        raise ValueError('pump currents must be positive')
    return charge - (up if error > 0 else down) * error


def filter_admittance(frequency, r1, c1, c2):
    """Admittance of c2 in parallel with r1 in series with c1."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)


def fit_filter(frequency, admittance):
    """R1, C1 and C2 whose admittance best matches the measured one, by relative error.

    The sweep must reach well below the zero at 1/(2 pi R1 C1) and well above
    the pole at 1/(2 pi R1 C2) for the three values to be told apart.
    """
    frequency = _finite(frequency, 'frequency')
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != frequency.shape or len(frequency) < 6:
        raise ValueError('the filter fit needs at least 6 points of frequency and admittance')
    if not np.all(np.isfinite(admittance)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError('frequencies must be positive and rising and admittances finite')
    omega = 2 * np.pi * frequency
    capacitance = admittance.imag / omega
    if capacitance[0] <= 0 or capacitance[-1] <= 0 or admittance.real[-1] <= 0:
        raise ValueError('admittance is not that of a capacitive filter')

    total = capacitance[0]
    c2 = min(capacitance[-1], 0.5 * total)
    r1 = 1 / admittance.real[-1]
    guess = np.log([r1, total - c2, c2])

    def residual(logs):
        model = filter_admittance(frequency, *np.exp(logs))
        error = model / admittance - 1
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, guess, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    r1, c1, c2 = (float(value) for value in np.exp(result.x))
    worst = float(np.max(np.abs(residual(result.x))))
    if not result.success or not math.isfinite(worst):
        raise ValueError('the filter fit did not converge')
    return r1, c1, c2, worst


def run_plan(slowest, fastest, cycles, steps):
    """Stop time that holds cycles periods of the slowest frequency, and the step limit that gives steps a period at the fastest."""
    if not 0 < slowest <= fastest or not math.isfinite(fastest):
        raise ValueError(f'frequency bounds {slowest} and {fastest} are not usable')
    if not cycles > 0 or not steps > 0:
        raise ValueError('cycles and steps must be positive')
    return cycles / slowest, 1 / (steps * fastest)


def held_points(cycle_errors, cycle_charges, lead_in, settling, measured, floor, share, spread, current,
                spread_share=0.0):
    """Mean error and charge of the measured cycles of each point of a stepped run, in the order run.

    After lead_in cycles each point holds settling cycles and then measured
    ones. The charges of its measured cycles must agree within floor plus share
    of current times the error or of their own mean, whichever is larger, or the
    point has not settled, and their errors within spread or spread_share of
    their mean, whichever is larger.
    """
    errors = _finite(cycle_errors, 'cycle errors')
    charges = _finite(cycle_charges, 'cycle charges')
    if errors.shape != charges.shape:
        raise ValueError(f'{len(errors)} cycle errors and {len(charges)} cycle charges')
    if lead_in < 0 or settling < 0 or measured < 2:
        raise ValueError('a point needs two or more measured cycles after its settling ones')
    if not all(math.isfinite(value) and value >= 0 for value in (floor, share, spread, current, spread_share)):
        raise ValueError(f'floor {floor}, share {share}, spread {spread}, current {current} and spread share '
                         f'{spread_share} must be finite and not negative')
    held = settling + measured
    if len(errors) <= lead_in or (len(errors) - lead_in) % held:
        raise ValueError(f'{len(errors)} cycles do not make whole points of {held} after {lead_in}')

    point_errors, point_charges = [], []
    for point in range((len(errors) - lead_in) // held):
        first = lead_in + point * held + settling
        held_errors = errors[first:first + measured]
        error = float(np.mean(held_errors))
        allowed = max(spread, spread_share * abs(error))
        if np.ptp(held_errors) > allowed:
            raise ValueError(f'point {point} has errors of {", ".join(f"{value:.4g}" for value in held_errors)} s '
                             f'in its measured cycles, more than {allowed:g} s apart')
        cycles = charges[first:first + measured]
        if np.ptp(cycles) > floor + share * max(current * abs(error), abs(float(np.mean(cycles)))):
            raise ValueError(f'point {point} took {", ".join(f"{value:.4g}" for value in cycles)} C '
                             f'in its measured cycles, so it has not settled')
        point_errors.append(error)
        point_charges.append(float(np.mean(cycles)))
    return np.array(point_errors), np.array(point_charges)
