import math

import numpy as np

from aurtx import pump_measure

ZERO_BAND = 5e-12
LEAST_A_SIDE = 10
SMALL_STEP = 30e-12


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

    zero = _zero_point(errors, zero_band)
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


def _zero_point(errors, zero_band):
    near_zero = np.flatnonzero(np.abs(errors) <= zero_band)
    if len(near_zero) != 1:
        raise ValueError(f'{len(near_zero)} points within {zero_band:g} s of zero error, expected 1')
    return int(near_zero[0])


def offset(errors, charges, zero_band=ZERO_BAND, small=SMALL_STEP):
    """Systematic offset of the detector and pump: the charge at zero error over the slope about zero.

    The slope runs from the nearest point below the zero point to the nearest above it, each no
    further than small, and the zero point's charge is moved along it from its residual pin error
    to zero. The offset is positive when that charge is positive, which pushes vctrl up, so the
    loop settles with fb leading ref by the offset.
    """
    errors = _finite_array(errors, 'errors')
    charges = _finite_array(charges, 'charges')
    if errors.shape != charges.shape:
        raise ValueError(f'{len(errors)} errors and {len(charges)} charges')
    zero = _zero_point(errors, zero_band)
    steps = errors - errors[zero]

    nearest = []
    for name, side in (('negative', steps < 0), ('positive', steps > 0)):
        candidates = np.flatnonzero(side)
        if len(candidates) == 0:
            raise ValueError(f'no {name} error beside the zero point')
        point = int(candidates[np.argmin(np.abs(steps[candidates]))])
        if abs(steps[point]) > small:
            raise ValueError(f'the smallest {name} error is {steps[point]:.3g} s from zero, more than {small:g} s')
        nearest.append(point)
    below, above = nearest
    slope = (charges[above] - charges[below]) / (errors[above] - errors[below])
    if not slope > 0:
        raise ValueError(f'charge does not rise from {errors[below]:.3g} to {errors[above]:.3g} s of error, '
                         'so there is no slope')
    at_zero = charges[zero] - slope * errors[zero]
    return {'offset_ps': float(at_zero / slope * 1e12), 'offset_slope_ua': float(slope * 1e6)}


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
