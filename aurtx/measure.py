import math
from pathlib import Path

import numpy as np


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f'{path} does not exist')
    lines = [line.split() for line in path.read_text(errors='replace').splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f'{path} holds no data')

    names = lines[0]
    if any(_is_number(name) for name in names):
        raise ValueError(f'{path} has no line of vector names')
    if len(set(names)) != len(names):
        raise ValueError(f'{path} repeats a column name')
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(names):
            raise ValueError(f'{path} line {number} has {len(row)} cells, not {len(names)}')
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise ValueError(f'{path} has a cell that is not a number') from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f'{path} has a cell that is not finite')

    table = dict(zip(names, data.T))
    if 'time' in table and np.any(np.diff(table['time']) < 0):
        raise ValueError(f'{path} has time running backwards')
    return table


def _pairs(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError('arrays differ in shape')
    if len(x) < 2:
        raise ValueError('fewer than 2 samples')
    if np.any(np.isnan(x)) or np.any(np.isnan(y)):
        raise ValueError('samples contain nan')
    return x, y


def _samples(t, v):
    t, v = _pairs(t, v)
    if np.any(np.diff(t) < 0):
        raise ValueError('time runs backwards')
    return t, v


def edges(t, v, level, rising=True):
    """Times where v crosses level in one direction, interpolated between samples.

    A sample exactly at level counts as high, so rising and falling edges alternate.
    """
    t, v = _samples(t, v)
    high = v >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    step = (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return t[index] + (level - v[index]) * step


def frequency(edge_times):
    edge_times = np.asarray(edge_times, dtype=float)
    if len(edge_times) < 2:
        raise ValueError('fewer than 2 edges')
    span = edge_times[-1] - edge_times[0]
    if not span > 0:
        raise ValueError('edges do not advance in time')
    return float((len(edge_times) - 1) / span)


def duty(t, v, level):
    """High time over period, averaged over whole periods from rising edge to rising edge."""
    rises = edges(t, v, level, rising=True)
    falls = edges(t, v, level, rising=False)
    if len(rises) < 2:
        raise ValueError('less than one whole period')
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return float(high.sum() / (rises[-1] - rises[0]))


def phase_errors(ref_edges, fb_edges):
    """Feedback edge minus its reference edge, positive when feedback lags.

    Each reference edge is paired with the nearest feedback edge, and the pair
    is dropped when they are more than half the mean reference period apart.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(fb_edges) == 0:
        raise ValueError('no feedback edges')
    half_period = 0.5 / frequency(ref_edges)

    index = np.searchsorted(fb_edges, ref_edges)
    last = len(fb_edges) - 1
    earlier = fb_edges[np.clip(index - 1, 0, last)] - ref_edges
    later = fb_edges[np.clip(index, 0, last)] - ref_edges
    errors = np.where(np.abs(later) < np.abs(earlier), later, earlier)

    errors = errors[np.abs(errors) <= half_period]
    if len(errors) == 0:
        raise ValueError('no feedback edge pairs with a reference edge')
    return errors


def _last(errors, count):
    errors = np.asarray(errors, dtype=float)
    if count < 1 or len(errors) < count:
        raise ValueError(f'fewer than {count} values')
    last = errors[-count:]
    if np.any(np.isnan(last)):
        raise ValueError('values contain nan')
    return last


def wander(errors, count=10):
    """Peak-to-peak of the last count values."""
    return float(np.ptp(_last(errors, count)))


def static_phase(errors, count=10):
    """Mean of the last count values."""
    return float(np.mean(_last(errors, count)))


def average_power(t, supply_current, vdd, start, stop):
    """Mean of vdd times the current drawn from the supply over [start, stop]."""
    t, current = _samples(t, supply_current)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f'window {start} to {stop} is empty or outside {t[0]} to {t[-1]}')
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    currents = np.interp(times, t, current)
    return vdd * float(np.trapezoid(currents, times)) / (stop - start)


def _window(curve, vlow, vhigh):
    """A tuning curve cut to vlow..vhigh, with end points interpolated."""
    if not vlow < vhigh:
        raise ValueError('vlow must be below vhigh')
    vctrl, freq = _pairs(*curve)
    order = np.argsort(vctrl, kind='stable')
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(vctrl) == 0):
        raise ValueError('tuning curve repeats a vctrl value')
    if vctrl[0] > vlow or vctrl[-1] < vhigh:
        raise ValueError(f'tuning curve spans {vctrl[0]} to {vctrl[-1]} V, not {vlow} to {vhigh} V')
    inside = (vctrl > vlow) & (vctrl < vhigh)
    window = np.concatenate(([vlow], vctrl[inside], [vhigh]))
    return window, np.interp(window, vctrl, freq)


def cover(curves, vlow=0.45, vhigh=1.3, centre=700e6):
    """Frequency range around centre in which every frequency is reached by two adjacent bands.

    curves holds a (vctrl, frequency) pair of arrays for each band, band 0 first.
    A band reaches the frequencies between the minimum and maximum of its
    curve over vlow..vhigh. Returns (low, high) in hertz, or (nan, nan) when
    centre itself is not covered.
    """
    if len(curves) < 2:
        raise ValueError('fewer than 2 bands')
    reach = []
    for curve in curves:
        _, freq = _window(curve, vlow, vhigh)
        reach.append((freq.min(), freq.max()))

    pairs = []
    for (low_a, high_a), (low_b, high_b) in zip(reach, reach[1:]):
        low, high = max(low_a, low_b), min(high_a, high_b)
        if low <= high:
            pairs.append((low, high))

    merged = []
    for low, high in sorted(pairs):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])

    for low, high in merged:
        if low <= centre <= high:
            return float(low), float(high)
    return math.nan, math.nan


def gain_ratio(curves, vlow=0.45, vhigh=1.3):
    """Smallest and largest Kvco/f in 1/V over every band between vlow and vhigh.

    Each interval between adjacent samples gives its slope over the frequency
    at its midpoint.
    """
    if len(curves) < 1:
        raise ValueError('no bands')
    ratios = []
    for curve in curves:
        vctrl, freq = _window(curve, vlow, vhigh)
        middle = 0.5 * (freq[1:] + freq[:-1])
        if np.any(middle <= 0):
            raise ValueError('tuning curve reaches zero frequency')
        ratios.append(np.diff(freq) / np.diff(vctrl) / middle)
    ratios = np.concatenate(ratios)
    return float(ratios.min()), float(ratios.max())
