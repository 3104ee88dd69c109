import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS = 16
NSEL = (0, 1, 2)
MODULUS = {0: 12, 1: 14, 2: 16}

# the edge model interpolates linearly on this vctrl grid, fine enough that
# its slope matches the smooth curve's Kvco to well under 1 %
GRID_STEP = 1e-3
TRIM_CODES = 32

# detector transfer: a point within ZERO_BAND of zero error is the zero point, and the
# small-error slope runs between the nearest points beyond it, which must lie within SMALL_ERROR.
# the band is half the smallest error step of 5 ps.
ZERO_BAND = 2.5e-12
SMALL_ERROR = 50e-12
LEAST_A_SIDE = 3

# a fit written before the transfer was measured gives the detector an ideal gain, with its
# zero-error charge scaled from the point where the characterisation measures the detector
DETECTOR_POINT = (2, 0.875)

# the N whose transfer stands for the fit in its printed figures
SHOWN_NSEL = 2


@dataclass(frozen=True)
class Transfer:
    """The detector transfer that the loop at one N runs on, measured at nsel and vctrl.

    equivalent is the charge over the mean pump current at that point, and gain its slope
    through the smallest errors.
    """
    nsel: int
    vctrl: float
    error: np.ndarray
    charge: np.ndarray
    equivalent: np.ndarray
    gain: float


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f'{name} is not a number: {value!r}') from None
    if not math.isfinite(number) or (positive and not number > 0):
        raise ValueError(f'{name} must be a {"positive" if positive else "finite"} number, not {value!r}')
    return number


def _curve(values, name, length=None, positive=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f'{name} is not a list of numbers') from None
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f'{name} needs at least two values')
    if length is not None and array.size != length:
        raise ValueError(f'{name} has {array.size} values against {length} vctrl points')
    if not np.all(np.isfinite(array)) or (positive and not np.all(array > 0)):
        raise ValueError(f'{name} holds a value that is not {"positive" if positive else "finite"}')
    return array


def _ascending(values, name):
    array = _curve(values, name)
    if not np.all(np.diff(array) > 0):
        raise ValueError(f'{name} must rise strictly')
    return array


def transfer_table(errors, charges, name='detector.transfer'):
    """Phase errors, rising, and the charge per cycle at each, checked as a detector transfer.

    Errors are positive where fb lags ref. Each side of zero needs LEAST_A_SIDE
    points beyond ZERO_BAND, and the charge must rise strictly with the error.
    """
    errors = _ascending(errors, f'{name}.error_s')
    charges = _curve(charges, f'{name}.charge_c', errors.size)
    for side_name, side in (('lagging', errors > ZERO_BAND), ('leading', errors < -ZERO_BAND)):
        if np.count_nonzero(side) < LEAST_A_SIDE:
            raise ValueError(f'{name} has {np.count_nonzero(side)} {side_name} errors, {LEAST_A_SIDE} needed')
    if not np.all(np.diff(charges) > 0):
        raise ValueError(f'{name}.charge_c does not rise with the error')
    return errors, charges


def small_error_slope(errors, charges, name='detector.transfer'):
    """Charge per second of error between the nearest points beyond ZERO_BAND on either side of zero."""
    errors, charges = transfer_table(errors, charges, name)
    lag = np.flatnonzero(errors > ZERO_BAND)[0]
    lead = np.flatnonzero(errors < -ZERO_BAND)[-1]
    if errors[lag] > SMALL_ERROR or errors[lead] < -SMALL_ERROR:
        raise ValueError(f'the smallest errors of detector.transfer, {1e12 * errors[lead]:.1f} and '
                         f'{1e12 * errors[lag]:.1f} ps, lie beyond {1e12 * SMALL_ERROR:g} ps')
    return float((charges[lag] - charges[lead]) / (errors[lag] - errors[lead]))


def _by_nsel(table, name, length):
    if not isinstance(table, dict) or sorted(table) != [str(nsel) for nsel in NSEL]:
        raise ValueError(f'{name} must have the keys "0", "1" and "2"')
    return {nsel: _curve(table[str(nsel)], f'{name}[{nsel}]', length, positive=True) for nsel in NSEL}


def _measured_transfers(transfer):
    """(nsel, vctrl, errors, charges, name) of the transfer that each N runs on.

    A transfer with its own nsel is an older fit's single table, which serves every N. A fit made for
    the loop at N = 16 alone holds that N's transfer only, and the others are missing.
    """
    if not isinstance(transfer, dict):
        raise ValueError('detector.transfer is not a table')
    if 'nsel' in transfer:
        nsel = transfer['nsel']
        if nsel not in NSEL or isinstance(nsel, bool):
            raise ValueError(f'detector.transfer.nsel {nsel!r} is not 0, 1 or 2')
        vctrl = _number(transfer['vctrl_v'], 'detector.transfer.vctrl_v', positive=True)
        errors, charges = transfer_table(transfer['error_s'], transfer['charge_c'])
        return {n: (nsel, vctrl, errors, charges, 'detector.transfer') for n in NSEL}
    keys = sorted(transfer)
    if str(SHOWN_NSEL) not in keys or not set(keys) <= {str(nsel) for nsel in NSEL}:
        raise ValueError(f'detector.transfer must have the key "{SHOWN_NSEL}" and others of "0", "1" and "2", '
                         f'not {keys}')
    tables = {}
    for nsel in (int(key) for key in keys):
        name = f'detector.transfer[{nsel}]'
        entry = transfer[str(nsel)]
        if not isinstance(entry, dict):
            raise ValueError(f'{name} is not a table')
        if entry.get('nsel', nsel) != nsel:
            raise ValueError(f'{name} was measured at nsel {entry["nsel"]!r}')
        vctrl = _number(entry['vctrl_v'], f'{name}.vctrl_v', positive=True)
        errors, charges = transfer_table(entry['error_s'], entry['charge_c'], name)
        tables[nsel] = (nsel, vctrl, errors, charges, name)
    return tables


class Fit:
    """Block parameters of one corner, read from a characterisation fit file."""

    def __init__(self, data):
        try:
            self.corner = str(data['corner'])
            self.vdd = _number(data['vdd'], 'vdd', positive=True)
            self.temp = _number(data['temp'], 'temp')
            self.reference_hz = _number(data['reference_hz'], 'reference_hz', positive=True)

            lpf = data['filter']
            self.r1 = _number(lpf['r1_ohm'], 'filter.r1_ohm', positive=True)
            self.c1 = _number(lpf['c1_f'], 'filter.c1_f', positive=True)
            self.c2 = _number(lpf['c2_f'], 'filter.c2_f', positive=True)
            self.preset_v = _number(lpf['preset_v'], 'filter.preset_v', positive=True)
            self.preset_low_v = _number(lpf['preset_low_v'], 'filter.preset_low_v', positive=True)
            if not self.preset_low_v < self.preset_v:
                raise ValueError('filter.preset_low_v is not below filter.preset_v')
            self.filter_ratio = self.c1 / self.c2

            pump = data['pump']
            self.pump_vctrl = _ascending(pump['vctrl_v'], 'pump.vctrl_v')
            self.up_a = _by_nsel(pump['up_a'], 'pump.up_a', self.pump_vctrl.size)
            self.dn_a = _by_nsel(pump['dn_a'], 'pump.dn_a', self.pump_vctrl.size)
            self.trim_current = _curve(pump['trim_current_a'], 'pump.trim_current_a', positive=True)
            if self.trim_current.size != TRIM_CODES:
                raise ValueError(f'pump.trim_current_a has {self.trim_current.size} codes, not {TRIM_CODES}')

            detector = data['detector']
            self.up_width = _number(detector['up_width_s'], 'detector.up_width_s', positive=True)
            self.dn_width = _number(detector['dn_width_s'], 'detector.dn_width_s', positive=True)
            self.zero_charge = _number(detector['zero_charge_c'], 'detector.zero_charge_c')
            self.detector_delay = _number(detector['delay_s'], 'detector.delay_s')
            transfer = detector.get('transfer')
            self.transfer_measured = transfer is not None
            measured = _measured_transfers(transfer) if self.transfer_measured else None

            ring = data['ring']
            self.ring_vctrl = _ascending(ring['vctrl_v'], 'ring.vctrl_v')
            if len(ring['f_hz']) != BANDS:
                raise ValueError(f'ring.f_hz has {len(ring["f_hz"])} bands, not {BANDS}')
            self.ring_f = np.array([_curve(curve, f'ring.f_hz[{band}]', self.ring_vctrl.size, positive=True)
                                    for band, curve in enumerate(ring['f_hz'])])

            delays = data['divider']['delay_s']
            if sorted(delays) != [str(nsel) for nsel in NSEL]:
                raise ValueError('divider.delay_s must have the keys "0", "1" and "2"')
            self.divider_delay = {nsel: _number(delays[str(nsel)], f'divider.delay_s[{nsel}]') for nsel in NSEL}

            self.sources = dict(data.get('sources', {}))
        except KeyError as missing:
            raise ValueError(f'fit has no {missing}') from None
        except (TypeError, AttributeError):
            raise ValueError('fit is not laid out as a fit file') from None

        if self.detector_delay < 0 or min(self.divider_delay.values()) < 0:
            raise ValueError('a delay is negative')

        self._transfers(measured)

        self._tuning = [PchipInterpolator(self.ring_vctrl, curve, extrapolate=False) for curve in self.ring_f]
        self._slope = [curve.derivative() for curve in self._tuning]
        self.grid = np.arange(0.0, self.vdd + GRID_STEP / 2, GRID_STEP)
        self.frequency_grid = np.array([self.frequency(band, self.grid) for band in range(BANDS)])
        self.up_grid = {nsel: self._pump(self.up_a[nsel], self.grid) for nsel in NSEL}
        self.dn_grid = {nsel: self._pump(self.dn_a[nsel], self.grid) for nsel in NSEL}

    def _transfers(self, measured):
        """The transfer of each N as an equivalent error: its charge over the mean pump current at its point.

        The edge model and the loop analysis scale the equivalent error by the
        mean pump current at their own point. A fit with one transfer for every
        N uses it at each, and one with none an ideal detector.
        """
        if measured is None:
            nsel, vctrl = DETECTOR_POINT
            icp = sum(self.icp(nsel, vctrl)) / 2
            error = np.array([-1e-9, 1e-9])
            charge = self.zero_charge + icp * error
            ideal = Transfer(nsel, vctrl, error, charge, charge / icp, 1.0)
            self.transfers = {n: ideal for n in NSEL}
        else:
            self.transfers = {}
            for n, (nsel, vctrl, error, charge, name) in measured.items():
                icp = sum(self.icp(nsel, vctrl)) / 2
                gain = small_error_slope(error, charge, name) / icp
                self.transfers[n] = Transfer(nsel, vctrl, error, charge, charge / icp, gain)

        shown = self.transfers[SHOWN_NSEL]
        self.transfer_point = (shown.nsel, shown.vctrl)
        self.transfer_error = shown.error
        self.transfer_charge = shown.charge
        self.equivalent_error = shown.equivalent
        self.detector_gain = shown.gain
        self.transfer_per_nsel = measured is not None and all(
            n in self.transfers and self.transfers[n].nsel == n for n in NSEL)

    def transfer(self, nsel):
        """The detector transfer that the loop at nsel runs on."""
        nsel = self._nsel(nsel)
        if nsel not in self.transfers:
            raise ValueError(f'the fit holds no detector transfer at N = {self.modulus(nsel)}')
        return self.transfers[nsel]

    @classmethod
    def load(cls, path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ValueError(f'cannot read fit {path}: {error}') from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f'fit {path} is not JSON: {error}') from None
        if not isinstance(data, dict):
            raise ValueError(f'fit {path} is not a JSON object')
        return cls(data)

    @classmethod
    def from_dict(cls, data):
        return cls(data)

    def modulus(self, nsel):
        return MODULUS[self._nsel(nsel)]

    def _band(self, band):
        if band not in range(BANDS):
            raise ValueError(f'band {band} is not 0 to {BANDS - 1}')
        return int(band)

    def _nsel(self, nsel):
        if nsel not in NSEL:
            raise ValueError(f'nsel {nsel} is not 0, 1 or 2')
        return int(nsel)

    def frequency(self, band, vctrl):
        """Ring frequency in Hz, extended beyond the characterised vctrl range along its end slopes."""
        band = self._band(band)
        vctrl = np.asarray(vctrl, dtype=float)
        low, high = self.ring_vctrl[0], self.ring_vctrl[-1]
        inside = np.clip(vctrl, low, high)
        f = self._tuning[band](inside)
        f = f + np.where(vctrl < low, (vctrl - low) * self._slope[band](low), 0.0)
        f = f + np.where(vctrl > high, (vctrl - high) * self._slope[band](high), 0.0)

        # the ring keeps running on I_fix alone, so it never stops below the range
        f = np.maximum(f, 0.1 * self.ring_f[band, 0])
        return f if f.ndim else float(f)

    def kvco(self, band, vctrl):
        """Ring gain df/dvctrl in Hz/V, from the smooth tuning curve."""
        band = self._band(band)
        vctrl = np.clip(np.asarray(vctrl, dtype=float), self.ring_vctrl[0], self.ring_vctrl[-1])
        gain = self._slope[band](vctrl)
        return gain if gain.ndim else float(gain)

    def _pump(self, table, vctrl):
        return np.interp(vctrl, self.pump_vctrl, table)

    def icp(self, nsel, vctrl):
        """Up and down pump current magnitudes in A, held at the end values beyond the table."""
        nsel = self._nsel(nsel)
        up = self._pump(self.up_a[nsel], vctrl)
        dn = self._pump(self.dn_a[nsel], vctrl)
        if np.ndim(up) == 0:
            return float(up), float(dn)
        return up, dn

    def lock_vctrl(self, nsel, band, low, high):
        """vctrl at which the band gives N times the reference inside low..high, or None."""
        target = self.modulus(nsel) * self.reference_hz
        band = self._band(band)
        span = np.linspace(low, high, 401)
        error = self.frequency(band, span) - target
        crossings = np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]
        if error[0] == 0:
            return float(low)
        if crossings.size == 0:
            return None
        index = crossings[0]
        left, right = span[index], span[index + 1]
        for _ in range(60):
            middle = (left + right) / 2
            if (self.frequency(band, middle) - target) * (self.frequency(band, left) - target) <= 0:
                right = middle
            else:
                left = middle
        return (left + right) / 2
