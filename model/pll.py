import math

import numpy as np
from numba import njit

from model import calibration
from model.fit import Fit

# the preset switch drives the C1 node from the filter divider's 1.55 kohm Thevenin
# resistance through the pass device's 190 ohm (the filter's netlist)
PRESET_OHM = 1.74e3

# sub-steps of the ring phase integral in each interval between events
SUBSTEPS = 8

INFINITY = math.inf

# state vector
TIME = 0
V1 = 1
V2 = 2
THETA = 3
THETA_NEXT = 4
UP_ON = 5
DN_ON = 6
UP_SET = 7
DN_SET = 8
UP_OFF = 9
DN_OFF = 10
RESET_UNTIL = 11
PHASE_ERROR = 12
FB_OUT = 13
FB_DETECTOR = 14
HOLD = 15
PRESET = 16
PD = 17
STATE_SIZE = 18

# parameter vector
R1 = 0
C1 = 1
C2 = 2
PRESET_V = 3
PRESET_G = 4
UP_WIDTH = 5
DN_WIDTH = 6
DETECTOR_DELAY = 7
DIVIDER_DELAY = 8
MODULUS = 9
GRID_STEP = 10
VDD = 11
PARAMETER_SIZE = 12

# events
STOP = 0
REF = 1
FB_EDGE = 2
FB_ARRIVES = 3
UP_ENDS = 4
DN_ENDS = 5


@njit(cache=True)
def _multiply(a, b):
    size = a.shape[0]
    product = np.zeros((size, size))
    for i in range(size):
        for k in range(size):
            if a[i, k] != 0.0:
                for j in range(size):
                    product[i, j] += a[i, k] * b[k, j]
    return product


@njit(cache=True)
def expm(matrix):
    """Matrix exponential by scaling, a 14-term Taylor series and squaring."""
    size = matrix.shape[0]
    norm = 0.0
    for i in range(size):
        row = 0.0
        for j in range(size):
            row += abs(matrix[i, j])
        norm = max(norm, row)
    squarings = 0
    if norm > 0.25:
        squarings = int(math.ceil(math.log2(norm / 0.25)))
    scaled = matrix / 2.0 ** squarings

    result = np.eye(size)
    term = np.eye(size)
    for k in range(1, 15):
        term = _multiply(term, scaled) / k
        result += term
    for _ in range(squarings):
        result = _multiply(result, result)
    return result


@njit(cache=True)
def filter_matrix(r1, c1, c2, current, preset_g, preset_v):
    """System matrix of (v1, v2, 1, integral of v2) with the pump current and preset drive held constant.

    v1 is the C1 node, v2 is vctrl on C2, and R1 joins them.
    """
    g = 1.0 / r1
    matrix = np.zeros((4, 4))
    matrix[0, 0] = -(g + preset_g) / c1
    matrix[0, 1] = g / c1
    matrix[0, 2] = preset_g * preset_v / c1
    matrix[1, 0] = g / c2
    matrix[1, 1] = -g / c2
    matrix[1, 2] = current / c2
    matrix[3, 1] = 1.0
    return matrix


@njit(cache=True)
def filter_step(v1, v2, matrix, interval):
    """Filter node voltages after interval, and the mean of v2 over it."""
    if interval <= 0.0:
        return v1, v2, v2
    transition = expm(matrix * interval)
    new_v1 = transition[0, 0] * v1 + transition[0, 1] * v2 + transition[0, 2]
    new_v2 = transition[1, 0] * v1 + transition[1, 1] * v2 + transition[1, 2]
    area = transition[3, 0] * v1 + transition[3, 1] * v2 + transition[3, 2]
    return new_v1, new_v2, area / interval


@njit(cache=True)
def lookup(table, vctrl, step):
    """Linear interpolation on a uniform grid from 0 V, held at its ends."""
    position = vctrl / step
    last = table.shape[0] - 1
    if position <= 0.0:
        return table[0]
    if position >= last:
        return table[last]
    index = int(position)
    fraction = position - index
    return table[index] + fraction * (table[index + 1] - table[index])


@njit(cache=True)
def _pump_current(state, parameters, up, dn):
    if state[HOLD] != 0.0 or state[PD] != 0.0:
        return 0.0
    vctrl = state[V2]
    current = 0.0
    if state[UP_ON] != 0.0 and vctrl < parameters[VDD]:
        current += lookup(up, vctrl, parameters[GRID_STEP])
    if state[DN_ON] != 0.0 and vctrl > 0.0:
        current -= lookup(dn, vctrl, parameters[GRID_STEP])
    return current


@njit(cache=True)
def _crossing(v1, v2, theta, target, matrix, interval, frequency, step):
    """Time into a sub-step at which the ring phase reaches target, by Newton's method."""
    rate = lookup(frequency, v2, step)
    time = min(max((target - theta) / rate, 0.0), interval)
    for _ in range(30):
        _, end, mean = filter_step(v1, v2, matrix, time)
        error = target - (theta + lookup(frequency, mean, step) * time)
        correction = error / lookup(frequency, end, step)
        time = min(max(time + correction, 0.0), interval)
        if abs(correction) < 1e-19:
            break
    return time


@njit(cache=True)
def _integrate(state, parameters, frequency, up, dn, interval):
    """Advance filter and ring over interval, or to the first divider edge inside it.

    Returns the time advanced, and whether it stopped on a divider edge.
    """
    step = parameters[GRID_STEP]
    matrix = filter_matrix(parameters[R1], parameters[C1], parameters[C2],
                           _pump_current(state, parameters, up, dn),
                           parameters[PRESET_G] if state[PRESET] != 0.0 else 0.0, parameters[PRESET_V])
    running = state[PD] == 0.0
    substep = interval / SUBSTEPS
    transition = expm(matrix * substep)
    elapsed = 0.0
    for _ in range(SUBSTEPS):
        v1 = state[V1]
        v2 = state[V2]
        new_v1 = transition[0, 0] * v1 + transition[0, 1] * v2 + transition[0, 2]
        new_v2 = transition[1, 0] * v1 + transition[1, 1] * v2 + transition[1, 2]
        mean = (transition[3, 0] * v1 + transition[3, 1] * v2 + transition[3, 2]) / substep
        theta = state[THETA] + (lookup(frequency, mean, step) * substep if running else 0.0)

        if running and theta >= state[THETA_NEXT]:
            into = _crossing(v1, v2, state[THETA], state[THETA_NEXT], matrix, substep, frequency, step)
            state[V1], state[V2], _ = filter_step(v1, v2, matrix, into)
            state[THETA] = state[THETA_NEXT]
            return elapsed + into, True

        state[V1] = new_v1
        state[V2] = new_v2
        state[THETA] = theta
        elapsed += substep
    return interval, False


@njit(cache=True)
def _start_reset(state, parameters):
    if state[UP_ON] != 0.0 and state[DN_ON] != 0.0 and state[UP_OFF] == INFINITY and state[DN_OFF] == INFINITY:
        now = state[TIME]
        state[UP_OFF] = now + parameters[UP_WIDTH]
        state[DN_OFF] = now + parameters[DN_WIDTH]
        state[RESET_UNTIL] = now + max(parameters[UP_WIDTH], parameters[DN_WIDTH])
        state[PHASE_ERROR] = state[DN_SET] - state[UP_SET]


@njit(cache=True)
def equivalent_error(error, errors, equivalents):
    """The detector transfer's equivalent error at a phase error, linear between its points.

    Beyond the table the pulse of the leading side is pump current alone, so it extends at unit slope.
    """
    last = errors.shape[0] - 1
    if error <= errors[0]:
        return equivalents[0] + error - errors[0]
    if error >= errors[last]:
        return equivalents[last] + error - errors[last]
    return np.interp(error, errors, equivalents)


@njit(cache=True)
def _end_pair(state, parameters, up, dn, errors, equivalents):
    """Bring the charge of the pulse pair to the detector transfer's charge at its phase error.

    The pulses carried the two currents over their widths, the leading one
    widened by the error. The pair's charge is the mean pump current times the
    transfer's equivalent error, and the difference lands on vctrl.
    """
    if state[HOLD] != 0.0 or state[PD] != 0.0:
        return
    step = parameters[GRID_STEP]
    vctrl = state[V2]
    error = state[PHASE_ERROR]
    up_current = lookup(up, vctrl, step)
    dn_current = lookup(dn, vctrl, step)
    pulses = (up_current * (parameters[UP_WIDTH] + max(error, 0.0))
              - dn_current * (parameters[DN_WIDTH] + max(-error, 0.0)))
    pair = (up_current + dn_current) / 2 * equivalent_error(error, errors, equivalents)
    state[V2] += (pair - pulses) / parameters[C2]


@njit(cache=True)
def advance_state(state, parameters, frequency, up, dn, errors, equivalents, arrivals, t_stop, edges):
    """Run the loop to t_stop with reference arrivals at the detector; returns (arrivals used, fb edges written).

    A negative count of edges means that a divider edge was due while the last was still in flight.
    """
    used = 0
    count = 0
    while True:
        kind = STOP
        next_time = t_stop
        if used < arrivals.shape[0] and arrivals[used] <= next_time:
            kind = REF
            next_time = arrivals[used]
        if state[FB_OUT] <= next_time:
            kind = FB_EDGE
            next_time = state[FB_OUT]
        if state[FB_DETECTOR] <= next_time:
            kind = FB_ARRIVES
            next_time = state[FB_DETECTOR]
        if state[UP_OFF] <= next_time:
            kind = UP_ENDS
            next_time = state[UP_OFF]
        if state[DN_OFF] <= next_time:
            kind = DN_ENDS
            next_time = state[DN_OFF]

        interval = next_time - state[TIME]
        if interval > 0.0:
            advanced, divider_edge = _integrate(state, parameters, frequency, up, dn, interval)
            state[TIME] += advanced
            if divider_edge:
                if state[FB_OUT] != INFINITY:
                    return used, -1
                state[FB_OUT] = state[TIME] + parameters[DIVIDER_DELAY]
                state[THETA_NEXT] += parameters[MODULUS]
                continue
        state[TIME] = next_time
        now = next_time

        if kind == STOP:
            return used, count
        elif kind == REF:
            used += 1
            if now >= state[RESET_UNTIL] and state[UP_ON] == 0.0:
                state[UP_ON] = 1.0
                state[UP_SET] = now
                _start_reset(state, parameters)
        elif kind == FB_EDGE:
            edges[count] = now
            count += 1
            state[FB_OUT] = INFINITY
            if state[FB_DETECTOR] != INFINITY:
                return used, -1
            state[FB_DETECTOR] = now + parameters[DETECTOR_DELAY]
        elif kind == FB_ARRIVES:
            state[FB_DETECTOR] = INFINITY
            if now >= state[RESET_UNTIL] and state[DN_ON] == 0.0:
                state[DN_ON] = 1.0
                state[DN_SET] = now
                _start_reset(state, parameters)
        elif kind == UP_ENDS:
            state[UP_ON] = 0.0
            state[UP_OFF] = INFINITY
            if state[DN_OFF] == INFINITY:
                _end_pair(state, parameters, up, dn, errors, equivalents)
        elif kind == DN_ENDS:
            state[DN_ON] = 0.0
            state[DN_OFF] = INFINITY
            if state[UP_OFF] == INFINITY:
                _end_pair(state, parameters, up, dn, errors, equivalents)


class Pll:
    """Edge-by-edge loop: detector, pump, R1 C1 C2 filter, ring and divider, driven by reference edges.

    phase is the divided clock's phase at time zero as a fraction of its cycle,
    so the first fb edge follows once the ring has run (1 - phase) N more cycles.
    trim is the pump's trim code, whose current comes from the fit's trim table;
    None runs the pump as the fit characterised it, at the default code.
    """

    def __init__(self, fit, nsel=2, band=5, vctrl=0.85, phase=0.0, trim=None):
        if not isinstance(fit, Fit):
            raise TypeError('fit must be a model.fit.Fit')
        if not 0.0 <= phase < 1.0:
            raise ValueError(f'phase {phase} is not in [0, 1)')
        self.fit = fit
        self.band = fit._band(band)
        self.nsel = fit._nsel(nsel)
        self.trim = None
        self.pump_ratio = 1.0
        if trim is not None:
            self._set_trim(trim)

        self.state = np.zeros(STATE_SIZE)
        self.state[V1] = self.state[V2] = float(vctrl)
        self.state[THETA_NEXT] = (1.0 - phase) * fit.modulus(self.nsel)
        for slot in (UP_SET, DN_SET, PHASE_ERROR):
            self.state[slot] = math.nan
        for slot in (UP_OFF, DN_OFF, FB_OUT, FB_DETECTOR):
            self.state[slot] = INFINITY
        self.state[RESET_UNTIL] = -INFINITY

        self.parameters = np.zeros(PARAMETER_SIZE)
        self.parameters[R1] = fit.r1
        self.parameters[C1] = fit.c1
        self.parameters[C2] = fit.c2
        self.parameters[PRESET_V] = fit.preset_v
        self.parameters[PRESET_G] = 1.0 / PRESET_OHM
        self.parameters[UP_WIDTH] = fit.up_width
        self.parameters[DN_WIDTH] = fit.dn_width
        self.parameters[DETECTOR_DELAY] = fit.detector_delay
        self.parameters[GRID_STEP] = fit.grid[1] - fit.grid[0]
        self.parameters[VDD] = fit.vdd
        self._select()

        self._arrivals = np.zeros(0)

    def _select(self):
        self.parameters[MODULUS] = self.fit.modulus(self.nsel)
        self.parameters[DIVIDER_DELAY] = self.fit.divider_delay[self.nsel]
        self._frequency = np.ascontiguousarray(self.fit.frequency_grid[self.band])
        self._up = np.ascontiguousarray(self.fit.up_grid[self.nsel] * self.pump_ratio)
        self._dn = np.ascontiguousarray(self.fit.dn_grid[self.nsel] * self.pump_ratio)
        transfer = self.fit.transfer(self.nsel)
        self._errors = np.ascontiguousarray(transfer.error, dtype=float)
        self._equivalents = np.ascontiguousarray(transfer.equivalent, dtype=float)

    def set_pins(self, band=None, nsel=None, hold=None, preset=None, pd=None, trim=None, level=None):
        """Apply the code pins from now on; None leaves a pin as it is.

        level high presets the C1 node to the fit's second preset level.
        """
        if band is not None:
            self.band = self.fit._band(band)
        if nsel is not None:
            self.nsel = self.fit._nsel(nsel)
        if trim is not None:
            self._set_trim(trim)
        for value in (level, hold, preset, pd):
            if value not in (None, 0, 1, False, True):
                raise ValueError(f'pin level {value!r} is not 0 or 1')
        if level is not None:
            self.parameters[PRESET_V] = calibration.level_voltage(self.fit) if level else self.fit.preset_v
        for slot, value in ((HOLD, hold), (PRESET, preset), (PD, pd)):
            if value is not None:
                self.state[slot] = float(value)
        self._select()

    def _set_trim(self, trim):
        self.pump_ratio = calibration.trim_ratio(self.fit, trim)
        self.trim = int(trim)

    def advance(self, t_stop, ref_edges=()):
        """Run to t_stop with the reference rising edges in (time, t_stop]; returns the fb rising edges in that span."""
        t_stop = float(t_stop)
        if not math.isfinite(t_stop) or t_stop < self.time:
            raise ValueError(f'stop time {t_stop} is before the model time {self.time}')
        ref = np.asarray(ref_edges, dtype=float).reshape(-1)
        if ref.size:
            if not np.all(np.isfinite(ref)) or np.any(np.diff(ref) <= 0):
                raise ValueError('reference edges must be finite and rising in time')
            if ref[0] <= self.time or ref[-1] > t_stop:
                raise ValueError(f'reference edges must lie in ({self.time}, {t_stop}]')

        arrivals = np.concatenate([self._arrivals, ref + self.fit.detector_delay])
        fastest = float(self._frequency.max())
        edges = np.zeros(int((t_stop - self.time) * fastest / self.parameters[MODULUS]) + 4)
        used, count = advance_state(self.state, self.parameters, self._frequency, self._up, self._dn,
                                    self._errors, self._equivalents, arrivals, t_stop, edges)
        if count < 0:
            raise RuntimeError('a divider edge was due while the previous one was still in flight')
        self._arrivals = arrivals[used:]
        return edges[:count].copy()

    @property
    def time(self):
        return float(self.state[TIME])

    @property
    def vctrl(self):
        return float(self.state[V2])

    @property
    def v1(self):
        return float(self.state[V1])

    @property
    def phase_error_s(self):
        return float(self.state[PHASE_ERROR])

    @property
    def up(self):
        return bool(self.state[UP_ON])

    @property
    def dn(self):
        return bool(self.state[DN_ON])
