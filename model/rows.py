import math
from dataclasses import dataclass

import numpy as np

from model.fit import BANDS, NSEL
from model.loop import local_gains, margins
from model.pll import Pll

WINDOW = (0.45, 1.3)

SETTLE_CYCLES = 3000
# the settled static phase is the mean error over the last cycles of the settling run
PHASE_CYCLES = 32
SPUR_CYCLES = 64
SPUR_SAMPLES = 256


@dataclass(frozen=True)
class LockPoint:
    """A lock point's loop at the detector's local slope on each side of its settled static phase.

    bandwidth_low_hz is the crossover at the lower of the two slopes and
    bandwidth_high_hz at the higher; margin_deg is the smaller margin of the two.
    """
    nsel: int
    band: int
    vctrl: float
    static_phase_s: float
    gain_low: float
    gain_high: float
    bandwidth_low_hz: float
    bandwidth_high_hz: float
    margin_deg: float


def static_phase(fit, nsel, band, vctrl, cycles=SETTLE_CYCLES, last=PHASE_CYCLES):
    """The model's phase error at the lock point, fb lagging positive, averaged over its last cycles of settling."""
    pll = settle(fit, nsel, band, vctrl, cycles - last)
    period = 1 / fit.reference_hz
    errors = []
    for edge in period * np.arange(cycles - last + 1, cycles + 1):
        pll.advance(edge, [edge])
        errors.append(pll.phase_error_s)
    errors = np.array(errors)
    if not np.all(np.isfinite(errors)) or np.max(np.abs(errors)) > 0.25 * period:
        raise RuntimeError(f'the model did not settle at nsel {nsel}, band {band}, vctrl {vctrl:.3f} V')
    return float(np.mean(errors))


def analyse(fit, nsel, band, vctrl):
    """The lock point with its settled static phase, the local gains on each side of it and the loop at each."""
    phase = static_phase(fit, nsel, band, vctrl)
    low, high = sorted(local_gains(fit, phase))
    bandwidth_low, margin_low = margins(fit, nsel, band, vctrl, low)
    bandwidth_high, margin_high = margins(fit, nsel, band, vctrl, high)
    return LockPoint(nsel, band, vctrl, phase, low, high, bandwidth_low, bandwidth_high, min(margin_low, margin_high))


def lock_points(fit, window=WINDOW):
    """The loop at every N and band that reaches N times the reference inside window."""
    points = []
    for nsel in NSEL:
        for band in range(BANDS):
            vctrl = fit.lock_vctrl(nsel, band, *window)
            if vctrl is None:
                continue
            points.append(analyse(fit, nsel, band, vctrl))
    return points


def search_bands(fit, nsel, preset_v, count=64):
    """Bands that the band search can end on with the ring held at preset_v.

    The search keeps the slowest band whose fb count over count reference
    cycles reaches count. A band a little below the target reads count or
    count - 1 by the phase of its window, so it can end one band slower.
    """
    target = fit.modulus(nsel) * fit.reference_hz
    ratios = [fit.frequency(band, preset_v) / target for band in range(BANDS)]
    kept = [band for band in range(BANDS) if ratios[band] >= 1.0]
    if not kept:
        return [0] if ratios[0] > (count - 1) / count else []
    slowest = max(kept)
    bands = [slowest]
    if slowest + 1 < BANDS and ratios[slowest + 1] > (count - 1) / count:
        bands.append(slowest + 1)
    return bands


def search_points(fit, preset_v=None, window=(0.0, None)):
    """Lock points of the bands that the search can choose at every N, with vctrl preset to preset_v."""
    preset_v = fit.preset_v if preset_v is None else preset_v
    low, high = window[0], fit.vdd if window[1] is None else window[1]
    points = []
    for nsel in NSEL:
        for band in search_bands(fit, nsel, preset_v):
            vctrl = fit.lock_vctrl(nsel, band, low, high)
            if vctrl is None:
                raise ValueError(f'band {band} chosen at nsel {nsel} never reaches its target')
            points.append(analyse(fit, nsel, band, vctrl))
    return points


def worst(points, figure, lowest=True):
    """The point with the lowest (or highest) value of figure, the first of equals."""
    if not points:
        raise ValueError('no lock point to pick from')
    values = [getattr(point, figure) for point in points]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f'a lock point has no finite {figure}')
    index = int(np.argmin(values) if lowest else np.argmax(values))
    return points[index]


def tone_amplitude(samples, cycles):
    """Peak amplitude of the component of uniformly sampled data at cycles per record."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4 * cycles or cycles < 1:
        raise ValueError(f'{samples.size} samples cannot resolve {cycles} cycles')
    if not np.all(np.isfinite(samples)):
        raise ValueError('samples hold a value that is not finite')
    phases = np.exp(-2j * np.pi * cycles * np.arange(samples.size) / samples.size)
    return 2 * abs(np.dot(samples, phases)) / samples.size


def settle(fit, nsel, band, vctrl, cycles=SETTLE_CYCLES):
    """A model started at vctrl and run locked for cycles reference periods."""
    pll = Pll(fit, nsel=nsel, band=band, vctrl=vctrl)
    period = 1 / fit.reference_hz
    edges = period * np.arange(1, cycles + 1)
    pll.advance(edges[-1], edges)
    return pll


def ripple(pll, cycles=SPUR_CYCLES, samples=SPUR_SAMPLES):
    """vctrl sampled samples times a reference period over cycles periods, from the model's time on."""
    period = 1 / pll.fit.reference_hz
    start = pll.time
    values = []
    for cycle in range(cycles):
        edge = start + (cycle + 1) * period
        for sample in range(1, samples + 1):
            moment = start + cycle * period + sample * period / samples
            pll.advance(moment, [edge] if sample == samples else [])
            values.append(pll.vctrl)
    return np.array(values)


def reference_spur(fit, nsel, band, vctrl):
    """Reference sideband in dBc from the locked model's vctrl ripple at the reference frequency."""
    pll = settle(fit, nsel, band, vctrl)
    if not abs(pll.phase_error_s) < 0.25 / fit.reference_hz:
        raise RuntimeError(f'the model did not lock at nsel {nsel}, band {band}')
    amplitude = tone_amplitude(ripple(pll), SPUR_CYCLES)
    kvco = fit.kvco(band, pll.vctrl)
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(kvco * amplitude / (2 * fit.reference_hz))
