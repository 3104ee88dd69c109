import math

import numpy as np
from scipy.optimize import brentq

from model.pll import equivalent_error


def filter_impedance(fit, f):
    """Impedance of R1 in series with C1, in parallel with C2, in ohms."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = fit.r1 + 1.0 / (s * fit.c1)
    return series / (1.0 + s * fit.c2 * series)


# the local slope on each side of a static phase is the transfer's chord over this span,
# the smallest error step of the characterisation
LOCAL_SPAN = 5e-12


def detector_slope(fit, nsel, vctrl, gain=None):
    """Charge per second of phase error at the lock point, the detector gain times 2 pi.

    The drawn detector's slope is a gain times the mean of the up and down pump
    currents: gain, or the small-error gain of the transfer of nsel where gain is None.
    """
    up, dn = fit.icp(nsel, vctrl)
    return (fit.transfer(nsel).gain if gain is None else gain) * (up + dn) / 2


def local_gains(fit, nsel, error, span=LOCAL_SPAN):
    """Detector gain just below and just above a phase error: the chord over span on each side of nsel's transfer.

    The transfer is the fit's equivalent error, the charge over the mean pump
    current at its point, so its slope is the gain. It is linear between its
    points and runs at unit slope beyond them, as in the edge model.
    """
    if not math.isfinite(error) or not span > 0:
        raise ValueError(f'no local gain at an error of {error} s over {span} s')
    transfer = fit.transfer(nsel)
    errors = np.ascontiguousarray(transfer.error, dtype=float)
    equivalents = np.ascontiguousarray(transfer.equivalent, dtype=float)
    values = [equivalent_error(point, errors, equivalents) for point in (error - span, error, error + span)]
    below, above = (values[1] - values[0]) / span, (values[2] - values[1]) / span
    if not below > 0 or not above > 0:
        raise ValueError(f'the detector transfer does not rise through {1e12 * error:.1f} ps')
    return float(below), float(above)


def open_loop(fit, nsel, band, vctrl, f, gain=None):
    """Loop gain G(f) at the lock point, with the detector's half-period sampling delay."""
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ValueError('open_loop needs positive frequencies')
    s = 2j * np.pi * f
    slope = detector_slope(fit, nsel, vctrl, gain)
    kvco = fit.kvco(band, vctrl)
    modulus = fit.modulus(nsel)
    delay = np.exp(-s / (2 * fit.reference_hz))
    return (slope / (2 * np.pi)) * filter_impedance(fit, f) * (2 * np.pi * kvco / s) / modulus * delay


def margins(fit, nsel, band, vctrl, gain=None):
    """Unity-gain frequency in Hz and phase margin in degrees at the lock point, at a detector gain."""
    if not fit.kvco(band, vctrl) > 0 or not detector_slope(fit, nsel, vctrl, gain) > 0:
        raise ValueError(f'no loop gain at band {band}, nsel {nsel}, vctrl {vctrl}')

    def excess(log_f):
        return math.log(abs(open_loop(fit, nsel, band, vctrl, math.exp(log_f), gain)))

    low, high = math.log(1.0), math.log(fit.reference_hz)
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError(f'|G| does not fall through 1 between 1 Hz and the reference at band {band}, nsel {nsel}')
    crossover = math.exp(brentq(excess, low, high, xtol=1e-12))

    # unwrap from 1 Hz, where the angle is just above -180 degrees
    sweep = np.geomspace(1.0, crossover, 2000)
    angle = np.unwrap(np.angle(open_loop(fit, nsel, band, vctrl, sweep, gain)))
    return crossover, 180.0 + math.degrees(angle[-1])
