import math

import numpy as np

from aurtx import measure


def excursion(v, vdd):
    """Largest distance of v beyond either rail in volts, zero while v stays inside both."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) == 0 or not np.all(np.isfinite(v)):
        raise ValueError('samples are empty or not finite')
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f'supply {vdd} is not positive')
    return float(max(v.max() - vdd, -v.min(), 0.0))


def largest_excursion(table, nodes, vdd):
    """(excursion, node) of the node in a wrdata table that goes furthest beyond a rail, the first of equals."""
    if len(nodes) == 0:
        raise ValueError('no nodes')
    worst = None
    for node in nodes:
        column = f'v({node})'
        if column not in table:
            raise ValueError(f'table has no column {column}')
        value = excursion(table[column], vdd)
        if worst is None or value > worst[0]:
            worst = (value, node)
    return worst


def worst_case(cases):
    """The case whose first item is largest, the first of equals; each case is a tuple led by its value."""
    cases = list(cases)
    if len(cases) == 0:
        raise ValueError('no cases')
    for case in cases:
        if not math.isfinite(case[0]):
            raise ValueError(f'case {case} has no finite value')
    return max(cases, key=lambda case: case[0])


def fastest_counted(results):
    """Highest input frequency up to which every tried frequency was counted correctly, or 0 when the slowest failed.

    results holds (frequency, counted) pairs in any order. A pass above a
    failure does not count, since the dividers must work over the whole range.
    """
    results = sorted(results)
    if len(results) == 0:
        raise ValueError('no frequencies tried')
    frequencies = [frequency for frequency, _ in results]
    if not all(math.isfinite(frequency) and frequency > 0 for frequency in frequencies):
        raise ValueError('frequencies are not all finite and positive')
    if len(set(frequencies)) != len(frequencies):
        raise ValueError('a frequency was tried twice')
    fastest = 0.0
    for frequency, counted in results:
        if not counted:
            break
        fastest = frequency
    return fastest


def recovery_cycles(clock_edges, divided_edges, modulus, least=3):
    """Clock edges from the first one up to the divided edge after which every period holds modulus.

    At least least such periods must follow, and the record must end within
    one period of the last divided edge, so a divided clock that stops is not
    taken as recovered. Returns None when the output never settles.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if len(clock_edges) < 2:
        raise ValueError('fewer than 2 clock edges')
    counts = measure.cycle_counts(clock_edges, divided_edges)
    if len(counts) < least or np.count_nonzero(clock_edges > divided_edges[-1]) > modulus:
        return None
    wrong = np.flatnonzero(counts != modulus)
    first = 0 if len(wrong) == 0 else wrong[-1] + 1
    if len(counts) - first < least:
        return None
    return int(np.count_nonzero(clock_edges <= divided_edges[first]))
