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


def window_frequency(t, v, level, start, stop):
    """Frequency from the rising edges and duty of v between start and stop."""
    t, v = _samples(t, v)
    inside = (t >= start) & (t <= stop)
    rises = edges(t[inside], v[inside], level)
    if len(rises) < 2:
        raise ValueError(f'only {len(rises)} rising edges between {start:.3g} and {stop:.3g} s')
    return frequency(rises), duty(t[inside], v[inside], level)


def nearest_errors(ref_edges, fb_edges):
    """Nearest feedback edge minus each reference edge, nan where it is more than half the mean reference period away."""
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
    return np.where(np.abs(errors) <= half_period, errors, np.nan)


def phase_errors(ref_edges, fb_edges):
    """Feedback edge minus its reference edge, positive when feedback lags.

    Each reference edge is paired with the nearest feedback edge, and the pair
    is dropped when they are more than half the mean reference period apart.
    """
    errors = nearest_errors(ref_edges, fb_edges)
    errors = errors[np.isfinite(errors)]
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


def _frequencies(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError('frequencies are not a list')
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError('frequencies are not all finite and positive')
    return values


def band_steps(frequencies):
    """Fractional step from each band to the next, for frequencies listed fastest band first."""
    frequencies = _frequencies(frequencies)
    if len(frequencies) < 2:
        raise ValueError('fewer than 2 bands')
    return frequencies[:-1] / frequencies[1:] - 1


def nearest_index(frequencies, target):
    """Index of the frequency closest to target, the first of equals."""
    if not math.isfinite(target):
        raise ValueError(f'target {target} is not finite')
    return int(np.argmin(np.abs(_frequencies(frequencies) - target)))


def read_sweep(path, column, start, stop, step):
    """Sweep values and one column of a dc sweep table, checked against the sweep's limits."""
    if not step > 0 or not stop >= start:
        raise ValueError(f'sweep {start} to {stop} by {step} is not a sweep')
    table = read_table(path)
    for name in ('v-sweep', column):
        if name not in table:
            raise ValueError(f'{path} has no column {name}')
    sweep = table['v-sweep']
    expected = np.linspace(start, stop, round((stop - start) / step) + 1)
    if len(sweep) != len(expected) or np.max(np.abs(sweep - expected)) > 1e-6:
        raise ValueError(f'{path} does not hold the sweep from {start} to {stop} V')
    return sweep, table[column]


def _inside(x, window):
    """Samples of x within window, with a little slack for sweep points that land on its ends."""
    low, high = window
    if not low <= high:
        raise ValueError(f'window {low} to {high} is empty')
    inside = (x >= low - 1e-9) & (x <= high + 1e-9)
    if not np.any(inside):
        raise ValueError(f'no sample between {low} and {high}')
    return inside


def largest_mismatch(x, first, second, window):
    """Largest difference of two currents over their mean, at the samples of x within window."""
    x, first = _pairs(x, first)
    _, second = _pairs(x, second)
    inside = _inside(x, window)
    mean = (first[inside] + second[inside]) / 2
    if np.any(mean <= 0):
        raise ValueError('mean current is not positive inside the window')
    return float(np.max(np.abs(first[inside] - second[inside]) / mean))


def largest_magnitude(x, values, window):
    """Largest absolute value at the samples of x within window."""
    x, values = _pairs(x, values)
    return float(np.max(np.abs(values[_inside(x, window)])))


def value_at(x, values, point, tolerance=1e-6):
    """The value at the sample of x that lies on point."""
    x, values = _pairs(x, values)
    index = int(np.argmin(np.abs(x - point)))
    if not abs(x[index] - point) <= tolerance:
        raise ValueError(f'{point} is not a sample point')
    return float(values[index])


def settling_time(t, v, final, band):
    """Time at which v last enters final plus or minus band, interpolated at the band's edge."""
    t, v = _samples(t, v)
    if not band > 0 or not math.isfinite(final):
        raise ValueError(f'final value {final} or band {band} is not usable')
    outside = np.flatnonzero(np.abs(v - final) > band)
    if len(outside) == 0:
        raise ValueError('waveform never leaves its settling band')
    last = outside[-1]
    if last == len(v) - 1:
        raise ValueError('waveform ends outside its settling band')
    level = final + band * np.sign(v[last] - final)
    fraction = (level - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def final_value(t, v, span, tolerance):
    """Mean of the last span of v, which must stay within tolerance times that mean."""
    t, v = _samples(t, v)
    if not span > 0 or t[-1] - t[0] < span:
        raise ValueError(f'record is shorter than {span}')
    tail = v[t >= t[-1] - span]
    final = float(np.mean(tail))
    if final == 0 or np.ptp(tail) > tolerance * abs(final):
        raise ValueError('waveform still moves at the end of the record')
    return final


def _edge_times(edge_times):
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1 or not np.all(np.isfinite(edge_times)):
        raise ValueError('edge times are not a finite list')
    if np.any(np.diff(edge_times) < 0):
        raise ValueError('edge times run backwards')
    return edge_times


def cycle_counts(clock_edges, divided_edges):
    """Clock edges within each divided period, from just after one divided edge to the next."""
    clock_edges = _edge_times(clock_edges)
    divided_edges = _edge_times(divided_edges)
    return np.array([np.count_nonzero((clock_edges > start) & (clock_edges <= end))
                     for start, end in zip(divided_edges[:-1], divided_edges[1:])], dtype=int)


def division_ratio(clock_edges, divided_edges, least=3):
    """Mean clock cycles per divided period, over at least least periods."""
    counts = cycle_counts(clock_edges, divided_edges)
    if len(counts) < least:
        raise ValueError(f'only {len(counts)} divided periods, {least} needed')
    return float(np.mean(counts))


def divides_by(clock_edges, divided_edges, modulus, least=3):
    """Whether there are at least least divided periods and each holds exactly modulus clock cycles.

    A divided clock that stops gives False rather than an error, since that is a result of the check.
    """
    counts = cycle_counts(clock_edges, divided_edges)
    return bool(len(counts) >= least and np.all(counts == modulus))


def full_swing(v, vdd, low=0.1, high=0.9):
    """Whether v reaches above high times vdd and below low times vdd."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) == 0 or not np.all(np.isfinite(v)):
        raise ValueError('samples are empty or not finite')
    return bool(v.max() > high * vdd and v.min() < low * vdd)


def first_output(clock_edges, output_edges, release):
    """Clock edges from release to the first output edge, and the delay from the last of them."""
    clock_edges = _edge_times(clock_edges)
    output_edges = _edge_times(output_edges)
    if len(output_edges) == 0:
        raise ValueError('output never rises')
    first = output_edges[0]
    driving = clock_edges[(clock_edges > release) & (clock_edges < first)]
    if len(driving) == 0:
        raise ValueError('no clock edge between release and the first output edge')
    return len(driving), float(first - driving[-1])


def _both_edges(t, v, level):
    return np.sort(np.concatenate((edges(t, v, level), edges(t, v, level, rising=False))))


def phase_lengths(t, v, level):
    """Every high and low time that lies between two edges."""
    times = _both_edges(t, v, level)
    if len(times) < 3:
        raise ValueError('fewer than two whole phases')
    return np.diff(times)


def swing(t, v, level):
    """Lowest mid-phase level of any high phase less the highest of any low phase."""
    times = _both_edges(t, v, level)
    levels = np.interp((times[:-1] + times[1:]) / 2, t, v)
    highs, lows = levels[levels > level], levels[levels <= level]
    if not len(highs) or not len(lows):
        raise ValueError('no whole high and low phase')
    return float(highs.min() - lows.max())


def pulses(t, v, level, start, count):
    """Rise times and widths of the count pulses that rise after start."""
    rises = edges(t, v, level, rising=True)
    falls = edges(t, v, level, rising=False)
    rises = rises[rises > start]
    if len(rises) != count:
        raise ValueError(f'{len(rises)} rising edges after {start:g} s, expected {count}')
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise ValueError(f'pulse rising at {rise:g} s never falls')
        widths.append(later[0] - rise)
    return rises, np.array(widths)


def complement_skew(t, true, complement, level, start):
    """Largest time between an edge of true after start and the nearest opposite edge of complement."""
    lags = []
    for rising in (True, False):
        true_edges = edges(t, true, level, rising=rising)
        true_edges = true_edges[true_edges > start]
        opposite = edges(t, complement, level, rising=not rising)
        if len(true_edges) == 0 or len(opposite) == 0:
            raise ValueError('true or complement has no edge to pair')
        for edge in true_edges:
            nearest = opposite[np.argmin(np.abs(opposite - edge))]
            lags.append(nearest - edge)
    return float(max(abs(lag) for lag in lags))


def window_peaks(t, v, starts, length):
    """Highest sample of v in each window from a start time for length."""
    t, v = _samples(t, v)
    peaks = []
    for start in starts:
        inside = (t >= start) & (t < start + length)
        if not np.any(inside):
            raise ValueError(f'no sample in the window from {start:g} s')
        peaks.append(np.max(v[inside]))
    return np.array(peaks)


def print_figures(figures, digits=6):
    """Print each figure as a line name = value, once every one is known to be finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f'{name} is not finite')
    for name, value in figures.items():
        print(f'{name} = {value:.{digits}g}')
