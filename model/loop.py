import math

import numpy as np
from scipy.optimize import brentq


def filter_impedance(fit, f):
    """Impedance of R1 in series with C1, in parallel with C2, in ohms."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = fit.r1 + 1.0 / (s * fit.c1)
    return series / (1.0 + s * fit.c2 * series)


def detector_slope(fit, nsel, vctrl):
    """Charge per second of phase error at the lock point, the detector gain times 2 pi.

    The drawn detector's small-error slope is its fitted gain times the mean
    of the up and down pump currents.
    """
    up, dn = fit.icp(nsel, vctrl)
    return fit.detector_gain * (up + dn) / 2


def open_loop(fit, nsel, band, vctrl, f):
    """Loop gain G(f) at the lock point, with the detector's half-period sampling delay."""
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ValueError('open_loop needs positive frequencies')
    s = 2j * np.pi * f
    slope = detector_slope(fit, nsel, vctrl)
    kvco = fit.kvco(band, vctrl)
    modulus = fit.modulus(nsel)
    delay = np.exp(-s / (2 * fit.reference_hz))
    return (slope / (2 * np.pi)) * filter_impedance(fit, f) * (2 * np.pi * kvco / s) / modulus * delay


def margins(fit, nsel, band, vctrl):
    """Unity-gain frequency in Hz and phase margin in degrees at the lock point."""
    if not fit.kvco(band, vctrl) > 0 or not detector_slope(fit, nsel, vctrl) > 0:
        raise ValueError(f'no loop gain at band {band}, nsel {nsel}, vctrl {vctrl}')

    def excess(log_f):
        return math.log(abs(open_loop(fit, nsel, band, vctrl, math.exp(log_f))))

    low, high = math.log(1.0), math.log(fit.reference_hz)
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError(f'|G| does not fall through 1 between 1 Hz and the reference at band {band}, nsel {nsel}')
    crossover = math.exp(brentq(excess, low, high, xtol=1e-12))

    # unwrap from 1 Hz, where the angle is just above -180 degrees
    sweep = np.geomspace(1.0, crossover, 2000)
    angle = np.unwrap(np.angle(open_loop(fit, nsel, band, vctrl, sweep)))
    return crossover, 180.0 + math.degrees(angle[-1])
