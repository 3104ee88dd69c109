import math

import numpy as np

from aurtx import measure


def _values(values, name, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise ValueError(f'{name} holds fewer than {least} values')
    if not np.all(np.isfinite(values)):
        raise ValueError(f'{name} holds a value that is not finite')
    return values


def stepped_edges(first, count, period, step_index, step):
    """Rising edges first + k period for k below count, each one from step_index on moved later by step."""
    if count < 1 or not period > 0 or not 0 <= step_index <= count:
        raise ValueError(f'{count} edges with a step at {step_index} and period {period} make no sequence')
    edges = first + period * np.arange(count)
    edges[step_index:] += step
    if np.any(np.diff(edges) <= 0):
        raise ValueError('the step reverses the edge order')
    return edges


def edges_around(edges, centres, half_width):
    """Number of edges within half_width before or at each centre, or less than half_width after it."""
    edges = _values(edges, 'edges', 0)
    centres = _values(centres, 'centres')
    if not half_width > 0:
        raise ValueError(f'half width {half_width} is not positive')
    if np.any(np.diff(edges) < 0) or np.any(np.diff(centres) < 0):
        raise ValueError('edge times run backwards')
    return np.searchsorted(edges, centres + half_width) - np.searchsorted(edges, centres - half_width, side='right')


def cycle_slips(ref_edges, fb_edges, period):
    """Cycles slipped from the first reference edge to the last, each paired with an fb edge within half a period.

    A three-state detector takes an error of up to a whole period in either direction, so a slip is an
    edge that arrives while the detector already holds the output of that input, and the edge is lost.
    The count is the larger of those lost edges and of the cycles gained or lost between the first and
    the last pair, which also counts a cycle that a glitch or a dropped edge moved without a lost edge.
    """
    ref_edges = _values(ref_edges, 'reference edges')
    fb_edges = _values(fb_edges, 'fb edges')
    if not period > 0:
        raise ValueError(f'period {period} is not positive')
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise ValueError('edge times do not advance')
    partners = []
    for edge in (ref_edges[0], ref_edges[-1]):
        near = np.flatnonzero(np.abs(fb_edges - edge) < period / 2)
        if len(near) != 1:
            raise ValueError(f'the reference edge at {edge:g} s has {len(near)} fb edges within half a period, not one')
        partners.append(int(near[0]))
    net = (partners[1] - partners[0]) - (len(ref_edges) - 1)

    # an ideal detector from the first pair on: +1 holds UP, -1 holds DN
    fb_span = fb_edges[partners[0]:partners[1] + 1]
    events = sorted([(edge, 1) for edge in ref_edges] + [(edge, -1) for edge in fb_span])
    state = lost = 0
    for _, step in events:
        if state == step:
            lost += 1
        else:
            state += step
    return max(lost, abs(net))


def edge_errors(ref_edges, fb_edges):
    """fb edge minus each reference edge, positive when fb lags, nan where no fb edge lies within half a period.

    A nan marks a reference edge that a cycle slip left without its fb edge, and keeps every error at the
    index of its own reference edge.
    """
    ref_edges = _values(ref_edges, 'reference edges', 2)
    fb_edges = _values(fb_edges, 'fb edges')
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise ValueError('edge times do not advance')
    return measure.nearest_errors(ref_edges, fb_edges)


def settled_index(errors, bound, final_count=10):
    """Index of the first value after which every value stays within bound of the mean of the last final_count."""
    errors = _values(errors, 'errors', final_count + 1)
    if not bound > 0:
        raise ValueError(f'bound {bound} is not positive')
    final = np.mean(errors[-final_count:])
    outside = np.flatnonzero(np.abs(errors - final) > bound)
    if len(outside) == 0:
        return 0
    if outside[-1] >= len(errors) - final_count:
        raise ValueError('the values are still moving within the last values')
    return int(outside[-1] + 1)


def settled_phase(errors, span=2e-12, count=10):
    """Mean of the last count errors, and the index from which every error to the end lies within span peak to peak.

    A sequence whose last count errors spread wider than span has not settled, and raises.
    """
    errors = _values(errors, 'errors', count)
    if not span > 0:
        raise ValueError(f'span {span} is not positive')
    later_high = np.maximum.accumulate(errors[::-1])[::-1]
    later_low = np.minimum.accumulate(errors[::-1])[::-1]
    first = int(np.flatnonzero(later_high - later_low <= span)[0])
    if len(errors) - first < count:
        raise ValueError(f'the last {count} errors spread {np.ptp(errors[-count:]) * 1e12:.2f} ps, '
                         f'more than {span * 1e12:.2f} ps')
    return float(np.mean(errors[-count:])), first


def step_response(errors, step_index, step):
    """Correction and first undershoot of a phase error after a phase step.

    The reference edges move later by step from step_index on, so the error
    (fb edge minus reference edge) jumps by minus step there and the loop
    must bring it back through zero. Returns the jump seen at the step, the
    index and value of the largest error of the opposite sign before the
    error turns back, and whether the record goes on past that point.
    """
    errors = _values(errors, 'errors', 3)
    if not 1 <= step_index < len(errors) - 1:
        raise ValueError(f'step index {step_index} leaves no error before or after the step')
    if step == 0 or not math.isfinite(step):
        raise ValueError(f'step {step} is not a step')

    jump = errors[step_index] - errors[step_index - 1]
    direction = -math.copysign(1.0, step)
    after = errors[step_index:] - errors[step_index - 1]
    if not direction * after[0] > 0:
        raise ValueError('the error does not move with the step')

    crossing = np.flatnonzero(direction * after <= 0)
    if len(crossing) == 0:
        return {'jump': float(jump), 'undershoot_index': None, 'undershoot': None, 'past': False}
    start = crossing[0]
    back = np.flatnonzero(direction * after[start:] > 0)
    stop = start + back[0] if len(back) else len(after)
    peak = start + int(np.argmin(direction * after[start:stop]))
    past = bool(peak + 1 < len(after) and abs(after[peak + 1]) < abs(after[peak]))
    return {
        'jump': float(jump),
        'undershoot_index': int(step_index + peak),
        'undershoot': float(after[peak]),
        'past': past,
    }


def step_correction(vctrl, step_index, step, returned):
    """vctrl's move across a reference step, and 1 when it opposes the step and the error has come back.

    vctrl must fall when the reference moves later, as fb then leads. The pump starts on the fb edge
    before the moved reference edge, so the level before is taken one edge ahead of the step, and the
    level after three edges into it.
    """
    vctrl = _values(vctrl, 'vctrl')
    if not 1 <= step_index < len(vctrl) - 3:
        raise ValueError(f'step index {step_index} leaves no vctrl before the step or three after it')
    if step == 0 or not math.isfinite(step):
        raise ValueError(f'step {step} is not a step')
    correction = float(vctrl[step_index + 3] - vctrl[step_index - 1])
    return correction, int(np.sign(correction) == -np.sign(step) and bool(returned))


def step_returned(errors, step_index, step, share=0.5):
    """True when the error, after jumping with a phase step, has come back by at least share of the step at its end.

    The reference edges move later by step from step_index on, so the error jumps by minus step there.
    """
    errors = _values(errors, 'errors', 3)
    if not 1 <= step_index < len(errors) - 1:
        raise ValueError(f'step index {step_index} leaves no error before or after the step')
    if step == 0 or not math.isfinite(step) or not 0 < share < 1:
        raise ValueError(f'step {step} with share {share} is not a step to come back from')
    after = (errors[step_index:] - errors[step_index - 1]) / -step
    if not after[0] > share:
        raise ValueError('the error does not move with the step')
    return bool(after[-1] <= 1 - share)


def trajectory_error(measured, predicted, step):
    """Largest difference of two phase-error trajectories, as a share of the step."""
    measured = _values(measured, 'measured errors')
    predicted = _values(predicted, 'predicted errors')
    if len(measured) != len(predicted):
        raise ValueError(f'{len(measured)} measured and {len(predicted)} predicted errors')
    if step == 0 or not math.isfinite(step):
        raise ValueError(f'step {step} is not a step')
    return float(np.max(np.abs(measured - predicted)) / abs(step))


def step_trajectory_error(measured, predicted, step_index, step, count=10):
    """Largest difference of two phase-error trajectories, each less its own mean of the count errors before the step.

    Each trajectory keeps the static phase of its own loop, which the step does not change, so only
    the response to the step is compared. The share is of the step.
    """
    measured = _values(measured, 'measured errors')
    predicted = _values(predicted, 'predicted errors')
    if len(measured) != len(predicted):
        raise ValueError(f'{len(measured)} measured and {len(predicted)} predicted errors')
    if not count <= step_index < len(measured):
        raise ValueError(f'step index {step_index} leaves fewer than {count} errors before the step or none after it')
    before = slice(step_index - count, step_index)
    return step_agreement(measured, np.mean(measured[before]), predicted, np.mean(predicted[before]), step)


def step_agreement(measured, measured_static, predicted, predicted_static, step):
    """Largest difference of two responses to a phase step, each less its own static phase, as a share of the step.

    measured and predicted hold the errors from the step on. Each loop keeps its own static phase, which
    the step does not change, so only the response to the step is compared.
    """
    measured = _values(measured, 'measured errors')
    predicted = _values(predicted, 'predicted errors')
    if len(measured) != len(predicted):
        raise ValueError(f'{len(measured)} measured and {len(predicted)} predicted errors')
    statics = _values([measured_static, predicted_static], 'static phases', 2)
    if step == 0 or not math.isfinite(step):
        raise ValueError(f'step {step} is not a step')
    difference = (measured - statics[0]) - (predicted - statics[1])
    return float(np.max(np.abs(difference)) / abs(step))


def crossing_vctrl(low, high, target):
    """vctrl at which the line through two (vctrl, frequency) points reaches target.

    The ring's frequency must rise with vctrl between the points.
    """
    points = _values([*low, *high, target], 'vctrl and frequency points', 5)
    (v_low, f_low, v_high, f_high) = points[:4]
    if not (v_high > v_low and f_high > f_low):
        raise ValueError(f'the ring does not run faster at {v_high:.5f} V than at {v_low:.5f} V')
    return float(v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low))


def stretched_edges(edges, origin, frequency, target):
    """Edges of a ring running at frequency, moved as if it ran at target from origin on."""
    edges = _values(edges, 'edges')
    if not (frequency > 0 and target > 0 and math.isfinite(origin)):
        raise ValueError(f'frequency {frequency}, target {target} and origin {origin} make no stretch')
    return origin + (edges - origin) * frequency / target


def worst_mismatch_point(vctrl, up, down, window):
    """vctrl at which the up and down currents differ most as a share of their mean, inside window."""
    vctrl = _values(vctrl, 'vctrl', 2)
    up = _values(up, 'up currents', 2)
    down = _values(down, 'down currents', 2)
    if not len(vctrl) == len(up) == len(down):
        raise ValueError('vctrl and the currents differ in length')
    low, high = window
    inside = np.flatnonzero((vctrl >= low - 1e-9) & (vctrl <= high + 1e-9))
    if len(inside) == 0:
        raise ValueError(f'no vctrl between {low} and {high} V')
    mean = (up[inside] + down[inside]) / 2
    if np.any(mean <= 0):
        raise ValueError('mean current is not positive inside the window')
    mismatch = np.abs(up[inside] - down[inside]) / mean
    worst = int(np.argmax(mismatch))
    return float(vctrl[inside[worst]]), float(mismatch[worst])


def nearest_lock(points, target):
    """The (nsel, band, vctrl) lock point whose vctrl is nearest target, the first of equals."""
    points = [point for point in points if point[2] is not None]
    if not points:
        raise ValueError('no lock point')
    if not math.isfinite(target):
        raise ValueError(f'target {target} is not finite')
    distances = [abs(point[2] - target) for point in points]
    return points[int(np.argmin(distances))]
