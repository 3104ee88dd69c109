import math

import numpy as np

from aurtx import pump_measure

ZERO_BAND = 5e-12
LEAST_A_SIDE = 10


def _finite_array(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError(f'{name} is not a list of numbers')
    if not np.all(np.isfinite(values)):
        raise ValueError(f'{name} holds a value that is not finite')
    return values


def held_charge(cycle_charges, tolerance):
    """Mean charge of the last two cycles at one error, once they agree within tolerance."""
    charges = _finite_array(cycle_charges, 'cycle charges')
    if len(charges) < 2:
        raise ValueError(f'{len(charges)} measured cycle, at least 2 are needed to show that it repeats')
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f'tolerance {tolerance} is not positive')
    last, previous = charges[-1], charges[-2]
    if abs(last - previous) > tolerance:
        raise ValueError(f'the last two cycles took {previous:.4g} and {last:.4g} C, '
                         f'more than {tolerance:.3g} C apart, so the cycle does not repeat yet')
    return float((last + previous) / 2)


def transfer(errors, charges, icp, zero_band=ZERO_BAND, least=LEAST_A_SIDE):
    """Gain error and monotonicity of charge per cycle against phase error.

    errors are the pin errors in seconds, positive where fb lags ref, and
    charges the net charge into the filter per cycle at each. Exactly one point
    lies within zero_band of zero, and the errors of the others are counted
    from its own, so its charge and its residual error are both taken off.
    The worst point is the first of equal deviations, in the order given.
    """
    errors = _finite_array(errors, 'errors')
    charges = _finite_array(charges, 'charges')
    if errors.shape != charges.shape:
        raise ValueError(f'{len(errors)} errors and {len(charges)} charges')
    if not (isinstance(icp, (int, float, np.floating)) and math.isfinite(icp) and icp > 0):
        raise ValueError(f'Icp {icp!r} is not a positive number')
    if len(np.unique(errors)) != len(errors):
        raise ValueError('an error appears twice')

    near_zero = np.flatnonzero(np.abs(errors) <= zero_band)
    if len(near_zero) != 1:
        raise ValueError(f'{len(near_zero)} points within {zero_band:g} s of zero error, expected 1')
    zero = int(near_zero[0])
    steps = errors - errors[zero]
    for name, side in (('positive', steps > 0), ('negative', steps < 0)):
        if np.count_nonzero(side) < least:
            raise ValueError(f'{np.count_nonzero(side)} {name} errors, at least {least} are needed')

    others = np.flatnonzero(np.arange(len(errors)) != zero)
    ideal = icp * steps[others]
    deviation = np.abs((charges[others] - charges[zero]) - ideal) / np.abs(ideal)
    worst = int(np.argmax(deviation))
    order = np.argsort(errors)
    return {
        'gain_error_pct': float(deviation[worst] * 100),
        'worst_error_ps': float(errors[others[worst]] * 1e12),
        'monotonic': int(np.all(np.diff(charges[order]) > 0)),
        'zero_charge_fc': float(charges[zero] * 1e15),
        'zero_error_ps': float(errors[zero] * 1e12),
    }


def pump_currents(up, down):
    """Source and sink currents as positive magnitudes, and their mean.

    Each is the current into the filter with one output held on, so the
    source current must read positive and the sink current negative.
    """
    for name, value, sign in (('up', up, 1), ('down', down, -1)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and sign * value > 0):
            raise ValueError(f'the {name} current reads {value!r} A, not a number of its sign')
    return float(up), float(-down), float(up - down) / 2


def settled_current(t, current, start, stop, share):
    """Mean current from start to stop, once the means of its two halves agree within share of it."""
    middle = (start + stop) / 2
    halves = [pump_measure.charge(t, current, low, high) / (high - low)
              for low, high in ((start, middle), (middle, stop))]
    mean = (halves[0] + halves[1]) / 2
    if not (math.isfinite(share) and share > 0):
        raise ValueError(f'share {share} is not positive')
    if abs(halves[1] - halves[0]) > share * abs(mean):
        raise ValueError(f'the current moves from {halves[0]:.4g} to {halves[1]:.4g} A '
                         f'between {start:g} and {stop:g} s, so it has not settled')
    return float(mean)
