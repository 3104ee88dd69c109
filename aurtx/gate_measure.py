import numpy as np

from aurtx import measure


def phases(t, v, level, start, stop):
    """Begin, length and level (True when high) of every whole phase of v that lies between start and stop.

    A phase runs from one crossing of level to the next, so the open stretch before the
    first crossing and after the last one is never counted.
    """
    if not stop > start:
        raise ValueError(f'window from {start:g} to {stop:g} s is empty')
    rises = measure.edges(t, v, level, rising=True)
    falls = measure.edges(t, v, level, rising=False)
    times = np.concatenate((rises, falls))
    high = np.concatenate((np.ones(len(rises), bool), np.zeros(len(falls), bool)))
    order = np.argsort(times, kind='stable')
    times, high = times[order], high[order]
    if np.any(high[1:] == high[:-1]):
        raise ValueError('rising and falling edges do not alternate')

    begins, ends = times[:-1], times[1:]
    inside = (begins >= start) & (ends <= stop)
    return begins[inside], (ends - begins)[inside], high[:-1][inside]


def shortest_phase(t, v, level, period, start, stop):
    """Shortest whole high or low phase between start and stop as a share of period, with its begin and level."""
    if not period > 0:
        raise ValueError(f'period {period} is not positive')
    begins, lengths, high = phases(t, v, level, start, stop)
    if len(lengths) == 0:
        raise ValueError(f'no whole phase between {start:g} and {stop:g} s')
    index = int(np.argmin(lengths))
    return float(lengths[index] / period), float(begins[index]), bool(high[index])


def lowest_frequency(t, v, level, start, stop):
    """Lowest frequency of a single period, rising edge to rising edge, between start and stop."""
    rises = measure.edges(t, v, level, rising=True)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise ValueError(f'only {len(rises)} rising edges between {start:g} and {stop:g} s')
    return float(1 / np.max(np.diff(rises)))


def last_edge(t, v, level):
    """Time of the last crossing of level in either direction."""
    times = np.concatenate((measure.edges(t, v, level), measure.edges(t, v, level, rising=False)))
    if len(times) == 0:
        raise ValueError('the signal never crosses its level')
    return float(times.max())


def first_edge(t, v, level, after, rising=True):
    """Time of the first crossing of level in one direction after a time."""
    times = measure.edges(t, v, level, rising=rising)
    times = times[times > after]
    if len(times) == 0:
        raise ValueError(f'no {"rising" if rising else "falling"} edge after {after:g} s')
    return float(times[0])


def worst(shares):
    """Name and value of the smallest share in a mapping of event names to shares."""
    if len(shares) == 0:
        raise ValueError('no event to compare')
    for name, value in shares.items():
        if not np.isfinite(value):
            raise ValueError(f'share of event {name} is not finite')
    name = min(shares, key=shares.get)
    return name, shares[name]
