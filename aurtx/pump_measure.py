import math

import numpy as np


def _finite(value, name):
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise ValueError(f'{name} {value!r} is not a finite number')
    return float(value)


def _waveform(t, values):
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != values.shape or len(t) < 2:
        raise ValueError('time and values differ in shape or hold fewer than 2 samples')
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(values)):
        raise ValueError('samples are not all finite')
    if np.any(np.diff(t) < 0):
        raise ValueError('time runs backwards')
    return t, values


def charge(t, current, start, stop):
    """Integral of current from start to stop, trapezoidal on the simulator's own points.

    The ends are interpolated. ngspice's trapezoidal rule integrates the filter's
    capacitors in the same way, so the result is the charge that the filter took.
    """
    t, current = _waveform(t, current)
    start, stop = _finite(start, 'start'), _finite(stop, 'stop')
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f'window {start:g} to {stop:g} s is empty or outside the record')
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(times, t, current), times))


def repeat_spread(values):
    """Largest minus smallest of a figure read on successive cycles."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError(f'{values.size} cycles cannot show a repeat')
    if not np.all(np.isfinite(values)):
        raise ValueError('a cycle holds a value that is not finite')
    return float(np.max(values) - np.min(values))


def first_rise(t, v, level, start, stop):
    """The first rising crossing of level between start and stop, interpolated between samples."""
    t, v = _waveform(t, v)
    high = v >= level
    index = np.flatnonzero(~high[:-1] & high[1:])
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    times = times[(times > start) & (times < stop)]
    if len(times) == 0:
        raise ValueError(f'no rising edge between {start:g} and {stop:g} s')
    return float(times[0])


def idle_at(t, v, level, times, name):
    """Fail unless v lies below level at each of times, interpolated between samples."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) == 0 or not np.all(np.isfinite(times)):
        raise ValueError(f'no finite times to check {name} at')
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError(f'a time to check {name} at lies outside the record')
    levels = np.interp(times, t, v)
    asserted = times[levels >= level]
    if len(asserted):
        raise ValueError(f'{name} is asserted at {asserted[0]:g} s, where the detector should be idle')


def offset(net_charge, icp, error):
    """Phase offset of the detector and pump at zero error, in seconds.

    net_charge is the charge into the filter in a cycle whose fb pin edge came
    error seconds after the ref pin edge. Near zero the charge grows by Icp for
    every second of fb lag, so that share is taken off. A positive offset raises
    vctrl at zero error, and the locked loop then holds fb ahead of ref by it.
    """
    net_charge = _finite(net_charge, 'charge')
    error = _finite(error, 'error')
    if not _finite(icp, 'Icp') > 0:
        raise ValueError(f'Icp {icp} is not positive')
    return net_charge / icp - error


def worst_point(sweeps, window):
    """Selection and vctrl of the largest up/down mismatch within window, with the mismatch as a fraction.

    sweeps maps each selection to (vctrl, up, down), currents as positive
    magnitudes. The first of equal points is kept, in the order given.
    """
    if not sweeps:
        raise ValueError('no sweeps')
    low, high = window
    if not low < high:
        raise ValueError(f'window {low} to {high} is empty')
    best = None
    for selection, (vctrl, up, down) in sweeps.items():
        vctrl, up = _waveform(vctrl, up)
        _, down = _waveform(vctrl, down)
        inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
        if not np.any(inside):
            raise ValueError(f'no sweep point of selection {selection} between {low} and {high} V')
        mean = (up + down) / 2
        if np.any(mean[inside] <= 0):
            raise ValueError(f'mean current of selection {selection} is not positive inside the window')
        mismatch = np.where(inside, np.abs(up - down) / np.where(mean > 0, mean, 1), -1)
        index = int(np.argmax(mismatch))
        if best is None or mismatch[index] > best[2]:
            best = (selection, float(vctrl[index]), float(mismatch[index]), float(mean[index]))
    return best


def larger_magnitude(first, second):
    """Whichever of two values is further from zero, sign kept, the first of equals."""
    first, second = _finite(first, 'value'), _finite(second, 'value')
    return second if abs(second) > abs(first) else first


def width_bounds(up_widths, dn_widths):
    """Mean UP and DN widths, and the smaller and the larger of the two."""
    means = []
    for name, widths in (('up', up_widths), ('dn', dn_widths)):
        widths = np.asarray(widths, dtype=float)
        if widths.ndim != 1 or len(widths) == 0 or not np.all(np.isfinite(widths)) or np.any(widths <= 0):
            raise ValueError(f'{name} widths are not a list of positive numbers')
        means.append(float(np.mean(widths)))
    return means[0], means[1], min(means), max(means)
