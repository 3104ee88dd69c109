import math
from dataclasses import dataclass

import numpy as np

from model.calibration import trim_ratio
from model.fit import BANDS, NSEL, Fit
from model.loop import local_gains, margins
from model import pll as edge_model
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
    trim is the pump's trim code, None for the pump as the fit characterised it.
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
    trim: int = None


def static_phase(fit, nsel, band, vctrl, cycles=SETTLE_CYCLES, last=PHASE_CYCLES, trim=None):
    """The model's phase error at the lock point, fb lagging positive, averaged over its last cycles of settling."""
    pll = settle(fit, nsel, band, vctrl, cycles - last, trim)
    period = 1 / fit.reference_hz
    errors = []
    for edge in period * np.arange(cycles - last + 1, cycles + 1):
        pll.advance(edge, [edge])
        errors.append(pll.phase_error_s)
    errors = np.array(errors)
    if not np.all(np.isfinite(errors)) or np.max(np.abs(errors)) > 0.25 * period:
        raise RuntimeError(f'the model did not settle at nsel {nsel}, band {band}, vctrl {vctrl:.3f} V')
    return float(np.mean(errors))


def analyse(fit, nsel, band, vctrl, trim=None):
    """The lock point with its settled static phase, the local gains on each side of it and the loop at each.

    The trim's current ratio scales the detector's slope, as the pump's
    currents scale the charge of each pulse pair.
    """
    phase = static_phase(fit, nsel, band, vctrl, trim=trim)
    low, high = sorted(local_gains(fit, nsel, phase))
    ratio = 1.0 if trim is None else trim_ratio(fit, trim)
    bandwidth_low, margin_low = margins(fit, nsel, band, vctrl, low * ratio)
    bandwidth_high, margin_high = margins(fit, nsel, band, vctrl, high * ratio)
    return LockPoint(nsel, band, vctrl, phase, low, high, bandwidth_low, bandwidth_high, min(margin_low, margin_high),
                     trim)


def lock_points(fit, window=WINDOW, code=None):
    """The loop at every N and band that reaches N times the reference inside window.

    code(fit, nsel, band) gives each point's trim code, such as the
    calibration's trim_code; without it the pump runs as characterised.
    """
    points = []
    for nsel in NSEL:
        for band in range(BANDS):
            vctrl = fit.lock_vctrl(nsel, band, *window)
            if vctrl is None:
                continue
            points.append(analyse(fit, nsel, band, vctrl, None if code is None else code(fit, nsel, band)))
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


def search_points(fit, preset_v=None, window=(0.0, None), code=None):
    """Lock points of the bands that the search can choose at every N, with vctrl preset to preset_v."""
    preset_v = fit.preset_v if preset_v is None else preset_v
    low, high = window[0], fit.vdd if window[1] is None else window[1]
    points = []
    for nsel in NSEL:
        for band in search_bands(fit, nsel, preset_v):
            vctrl = fit.lock_vctrl(nsel, band, low, high)
            if vctrl is None:
                raise ValueError(f'band {band} chosen at nsel {nsel} never reaches its target')
            points.append(analyse(fit, nsel, band, vctrl, None if code is None else code(fit, nsel, band)))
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


def settle(fit, nsel, band, vctrl, cycles=SETTLE_CYCLES, trim=None):
    """A model started at vctrl and run locked for cycles reference periods."""
    pll = Pll(fit, nsel=nsel, band=band, vctrl=vctrl, trim=trim)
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


def reference_spur(fit, nsel, band, vctrl, trim=None):
    """Reference sideband in dBc from the locked model's vctrl ripple at the reference frequency."""
    pll = settle(fit, nsel, band, vctrl, trim=trim)
    if not abs(pll.phase_error_s) < 0.25 / fit.reference_hz:
        raise RuntimeError(f'the model did not lock at nsel {nsel}, band {band}')
    amplitude = tone_amplitude(ripple(pll), SPUR_CYCLES)
    kvco = fit.kvco(band, pll.vctrl)
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(kvco * amplitude / (2 * fit.reference_hz))


# cold starts over the release phase

# the divider's first fb edge after its reset comes on the first ring rising edge
FIRST_EDGE_CYCLES = 1
RELEASE_PHASES = 24
PULL_IN_CYCLES = 300
# the run has settled once its last pairs all stay within this error
SETTLED_CYCLES = 16
SETTLED_ERROR = 1e-9
FREE_SKIPPED = 2


@dataclass(frozen=True)
class PullIn:
    """The largest phase error of a cold start, fb lagging positive, and where it happened.

    phase is the release phase as a fraction of the span it is spread over (a
    ring period for the restarted divider, the reference period for a free one),
    and cycle the worst pair's place in the run, the first pair being 1.
    """
    error_s: float
    nsel: int
    band: int
    phase: float
    cycle: int


def pull_in_errors(fit, nsel, band, phase, restart=True, preset_v=None, cycles=PULL_IN_CYCLES, trim=None):
    """Phase error of every detector pair of one cold start from the preset voltage, in order.

    The pump is released on a reference edge at time zero. A restarted divider
    was held over the cycle before, so the detector's UP already stands from
    that edge and the first fb edge comes on the ring's next rising edge, 1 -
    phase of a ring period away, plus the divider's delay. A free
    divider's first edge comes once the ring has run (1 - phase) N cycles, and
    the detector starts clear.
    """
    if not isinstance(fit, Fit):
        raise TypeError('fit must be a model.fit.Fit')
    if not 0.0 <= phase < 1.0:
        raise ValueError(f'release phase {phase} is not in [0, 1)')
    if cycles < 2 * SETTLED_CYCLES:
        raise ValueError(f'{cycles} cycles cannot show settling')
    preset_v = fit.preset_v if preset_v is None else preset_v
    period = 1 / fit.reference_hz

    pll = Pll(fit, nsel=nsel, band=band, vctrl=preset_v, phase=0.0 if restart else phase, trim=trim)
    pll.set_pins(hold=0, preset=0, pd=0)
    if restart:
        pll.state[edge_model.THETA_NEXT] = FIRST_EDGE_CYCLES - 1 + (1.0 - phase)
        pll.state[edge_model.UP_ON] = 1.0
        pll.state[edge_model.UP_SET] = fit.detector_delay

    pairs = {}
    for edge in period * np.arange(1, cycles + 1):
        pll.advance(edge, [edge])
        started, error = float(pll.state[edge_model.UP_SET]), pll.phase_error_s
        if math.isfinite(error) and math.isfinite(started):
            pairs.setdefault(round(started / period), error)
    errors = np.array([pairs[key] for key in sorted(pairs)])
    if errors.size < cycles - 2 or np.max(np.abs(errors[-SETTLED_CYCLES:])) > SETTLED_ERROR:
        raise RuntimeError(f'the cold start at nsel {nsel}, band {band}, release phase {phase:.3f} '
                           f'did not settle within {cycles} cycles')
    return errors


def pull_in_error(fit, restart=True, phases=RELEASE_PHASES, preset_v=None, cycles=PULL_IN_CYCLES, trim=None):
    """The largest pull-in error over cold starts in every band the search can end on, at every N and release phase.

    trim, when given, is a function of (fit, nsel, band) that returns the pump's
    trim code for that start; None runs the pump at the default code 8.
    """
    if phases < 2:
        raise ValueError(f'{phases} release phases cannot spread over a period')
    preset_v = fit.preset_v if preset_v is None else preset_v
    worst_start = None
    for nsel in NSEL:
        bands = search_bands(fit, nsel, preset_v)
        if not bands:
            raise ValueError(f'the search ends on no band at nsel {nsel} from {preset_v:.3f} V')
        for band in bands:
            code = None if trim is None else trim(fit, nsel, band)
            for index in range(phases):
                phase = index / phases
                errors = pull_in_errors(fit, nsel, band, phase, restart, preset_v, cycles, code)
                # a free divider's first two pairs hold its release phase itself
                if not restart:
                    errors = errors[FREE_SKIPPED:]
                at = int(np.argmax(np.abs(errors)))
                start = PullIn(float(abs(errors[at])), nsel, band, phase, at + 1 + (0 if restart else FREE_SKIPPED))
                if worst_start is None or start.error_s > worst_start.error_s:
                    worst_start = start
    return worst_start
