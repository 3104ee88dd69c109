import math

import numpy as np

# these match the localparams of rtl/gain_cal.sv
WINDOW_PER_N = 12
TARGET = 540
DEFAULT_CODE = 8
# the unit current is 5 uA times (OFFSET + code) / 16
OFFSET = 8
LAST_CODE = 31
CODES = LAST_CODE + 1
GAIN_CEILING = 255


def trim_table(fit):
    """The fit's measured pump unit current at every trim code, in A."""
    table = getattr(fit, 'trim_current', None)
    if table is None:
        raise ValueError('the fit holds no trim table (trim_current)')
    table = np.asarray(table, dtype=float)
    if table.shape != (CODES,) or not np.all(np.isfinite(table)) or not np.all(table > 0):
        raise ValueError(f'the fit\'s trim table needs {CODES} positive currents')
    return table


def trim_ratio(fit, code):
    """The measured unit current at code over that at the default code 8."""
    if code not in range(CODES):
        raise ValueError(f'trim code {code!r} is not 0 to {LAST_CODE}')
    table = trim_table(fit)
    return float(table[int(code)] / table[DEFAULT_CODE])


def level_voltage(fit):
    """The C1 node's preset with the level pin high."""
    value = getattr(fit, 'preset_low_v', None)
    if value is None:
        raise ValueError('the fit holds no second preset level (preset_low_v)')
    value = float(value)
    if not 0 < value < fit.preset_v:
        raise ValueError(f'the second preset level {value} V does not lie between 0 and {fit.preset_v} V')
    return value


def window_cycles(fit, nsel):
    return WINDOW_PER_N * fit.modulus(nsel)


def expected_counts(fit, nsel, band):
    """fb edges over the window at the two preset levels, as real numbers (level low, level high)."""
    cycles = window_cycles(fit, nsel) / fit.reference_hz / fit.modulus(nsel)
    return (cycles * fit.frequency(band, fit.preset_v), cycles * fit.frequency(band, level_voltage(fit)))


def _integer_counts(count):
    # a window of whole reference cycles holds floor(count) or floor(count) + 1
    # fb edges by the phase of its start, and a whole count exactly that count
    nearest = round(count)
    if abs(count - nearest) < 1e-9:
        return [nearest]
    low = math.floor(count)
    return [low, low + 1]


def possible_gains(fit, nsel, band):
    """Every count difference D that the controller can read at the window phases, rising."""
    low, high = expected_counts(fit, nsel, band)
    return sorted({a - b for a in _integer_counts(low) for b in _integer_counts(high)})


def choose(gain):
    """The controller's code and clamp flag for a measured count difference.

    The code rises from 0 while D times (8 + code + 1) lies nearer the target
    than D times (8 + code), so it ends on the code nearest the target. A
    difference of zero or below reads as a ring with no gain and clamps at the
    top code.
    """
    gain = int(gain)
    if gain <= 0:
        return LAST_CODE, True
    gain = min(gain, GAIN_CEILING)
    code = 0
    product = OFFSET * gain
    while 2 * product + gain < 2 * TARGET and code < LAST_CODE:
        product += gain
        code += 1
    too_low = code == LAST_CODE and 2 * product + gain < 2 * TARGET
    too_high = code == 0 and 2 * product - gain > 2 * TARGET
    return code, too_low or too_high


def trim_codes(fit, nsel, band):
    """Every code that the calibration can choose at the window phases, rising."""
    return sorted({choose(gain)[0] for gain in possible_gains(fit, nsel, band)})


def trim_code(fit, nsel, band):
    """The code that the controller chooses at the window phase whose count lands furthest from the ideal trim."""
    low, high = expected_counts(fit, nsel, band)
    exact = low - high
    if not exact > 0:
        raise ValueError(f'the ring of band {band} runs no faster at the preset than at the second level')
    wanted = TARGET / ((OFFSET + DEFAULT_CODE) * exact)
    worst = max(trim_codes(fit, nsel, band), key=lambda code: (abs(math.log(trim_ratio(fit, code) / wanted)), -code))
    return int(worst)


def clamped(fit, nsel, band):
    """Whether any count that the controller can read clamps the code."""
    return any(choose(gain)[1] for gain in possible_gains(fit, nsel, band))
