import math

import numpy as np
import pytest

from aurtx import measure


def shape(corners, step=1e-12):
    """A waveform sampled every step through the given (time, volts) corners."""
    times, volts = zip(*corners)
    t = np.arange(times[0], times[-1] + step / 2, step)
    return t, np.interp(t, times, volts)


def toggles(crossings, stop, start=0.0, vdd=1.8, edge=20e-12):
    """A logic waveform that starts at level start and crosses vdd/2 at each time given."""
    corners = [(0, start * vdd)]
    level = start
    for crossing in crossings:
        corners += [(crossing - edge / 2, level * vdd), (crossing + edge / 2, (1 - level) * vdd)]
        level = 1 - level
    corners.append((stop, level * vdd))
    return shape(corners)


def square(high, period, cycles, delay=100e-12):
    """Pulses rising at delay plus whole periods, high for high seconds."""
    rises = delay + period * np.arange(cycles)
    return toggles(np.ravel(np.column_stack((rises, rises + high))), delay + cycles * period)


def test_read_sweep(tmp_path):
    path = tmp_path / 'sweep.txt'
    path.write_text(' v-sweep i(vctrl)\n 0.3 1e-6\n 0.31 2e-6\n 0.32 -3e-6\n')
    sweep, current = measure.read_sweep(path, 'i(vctrl)', 0.3, 0.32, 0.01)
    assert sweep == pytest.approx([0.3, 0.31, 0.32])
    assert current == pytest.approx([1e-6, 2e-6, -3e-6])


@pytest.mark.parametrize('text, column, limits', [
    (' v-sweep i(vctrl)\n 0.3 1e-6\n 0.31 2e-6\n', 'i(vctrl)', (0.3, 0.32, 0.01)),
    (' v-sweep i(vctrl)\n 0.3 1e-6\n 0.32 2e-6\n 0.34 2e-6\n', 'i(vctrl)', (0.3, 0.32, 0.01)),
    (' v-sweep i(vctrl)\n 0.3 1e-6\n 0.31 2e-6\n', 'v(out)', (0.3, 0.31, 0.01)),
    (' v-sweep i(vctrl)\n 0.3 1e-6\n 0.31 nan\n', 'i(vctrl)', (0.3, 0.31, 0.01)),
    (' v-sweep i(vctrl)\n 0.3 1e-6\n 0.31 2e-6\n', 'i(vctrl)', (0.3, 0.31, 0)),
])
def test_read_sweep_rejects_garbled(tmp_path, text, column, limits):
    path = tmp_path / 'sweep.txt'
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_sweep(path, column, *limits)


def test_read_sweep_rejects_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_sweep(tmp_path / 'absent.txt', 'i(vctrl)', 0.3, 0.31, 0.01)


def test_largest_mismatch():
    vctrl = np.array([0.3, 0.45, 0.9, 1.3, 1.36])
    up = np.array([60, 44, 40, 38, 10]) * 1e-6
    down = np.array([30, 40, 40, 40, 40]) * 1e-6
    expected = 4 / 42
    assert measure.largest_mismatch(vctrl, up, down, (0.45, 1.3)) == pytest.approx(expected)
    assert measure.largest_mismatch(vctrl, down, up, (0.45, 1.3)) == pytest.approx(expected)
    assert measure.largest_mismatch(vctrl[::-1], up[::-1], down[::-1], (0.45, 1.3)) == pytest.approx(expected)
    assert measure.largest_mismatch(vctrl, up, down, (0.6, 1.3)) == pytest.approx(2 / 39)


@pytest.mark.parametrize('vctrl, up, down, window', [
    ([0.5, 1.0], [40e-6, math.nan], [40e-6, 40e-6], (0.45, 1.3)),
    ([0.5, 1.0], [40e-6, 40e-6], [40e-6], (0.45, 1.3)),
    ([0.5, 1.0], [40e-6, 40e-6], [40e-6, 40e-6], (1.31, 1.4)),
    ([0.5, 1.0], [40e-6, 40e-6], [40e-6, 40e-6], (1.3, 0.45)),
    ([0.5, 1.0], [-40e-6, 40e-6], [0, 40e-6], (0.45, 1.3)),
])
def test_largest_mismatch_rejects_garbled(vctrl, up, down, window):
    with pytest.raises(ValueError):
        measure.largest_mismatch(vctrl, up, down, window)


def test_largest_magnitude():
    vctrl = np.array([0.3, 0.45, 0.9, 1.3, 1.36])
    current = np.array([9e-9, 1e-9, -3e-9, 2e-9, 9e-9])
    assert measure.largest_magnitude(vctrl, current, (0.45, 1.3)) == pytest.approx(3e-9)
    assert measure.largest_magnitude(vctrl, -current, (0.45, 1.3)) == pytest.approx(3e-9)
    assert measure.largest_magnitude(vctrl[::-1], current[::-1], (0.45, 1.3)) == pytest.approx(3e-9)


@pytest.mark.parametrize('vctrl, current, window', [
    ([0.5, 1.0], [1e-9, math.nan], (0.45, 1.3)),
    ([0.5, 1.0, 1.2], [1e-9, 2e-9], (0.45, 1.3)),
    ([0.5, 1.0], [1e-9, 2e-9], (0.6, 0.9)),
])
def test_largest_magnitude_rejects_garbled(vctrl, current, window):
    with pytest.raises(ValueError):
        measure.largest_magnitude(vctrl, current, window)


def test_value_at():
    vctrl = [0.3, 0.875, 1.36]
    assert measure.value_at(vctrl, [1.0, 2.0, 3.0], 0.875) == 2.0
    assert measure.value_at(vctrl, [1.0, 2.0, 3.0], 1.36) == 3.0


@pytest.mark.parametrize('vctrl, values, point', [
    ([0.3, 0.875, 1.36], [1.0, 2.0, 3.0], 0.88),
    ([0.3, 0.875, 1.36], [1.0, 2.0], 0.875),
    ([0.3, math.nan, 1.36], [1.0, 2.0, 3.0], 0.3),
])
def test_value_at_rejects_garbled(vctrl, values, point):
    with pytest.raises(ValueError):
        measure.value_at(vctrl, values, point)


@pytest.mark.parametrize('rising', [True, False])
def test_settling_time_of_exponential(rising):
    tau = 50e-9
    t = np.linspace(0, 20 * tau, 20001)
    v = 0.9 * np.exp(-t / tau)
    if rising:
        v = 0.9 - v
    final = 0.9 if rising else 0.0
    assert measure.settling_time(t, v, final, 0.009) == pytest.approx(tau * math.log(100), rel=1e-4)


def test_settling_time_takes_last_entry():
    t = [0, 1, 2, 3, 4, 5]
    v = [0, 1.0, 1.2, 0.995, 1.0, 1.0]
    assert measure.settling_time(t, v, 1.0, 0.05) == pytest.approx(2 + 0.15 / 0.205)
    v = [2, 1.0, 0.8, 1.005, 1.0, 1.0]
    assert measure.settling_time(t, v, 1.0, 0.05) == pytest.approx(2 + 0.15 / 0.205)


@pytest.mark.parametrize('t, v, final, band', [
    ([0, 1, 2], [0, 0.5, 0.8], 1.0, 0.05),
    ([0, 1, 2], [1.0, 1.01, 1.0], 1.0, 0.05),
    ([0, 1, 2], [0, math.nan, 1.0], 1.0, 0.05),
    ([0, 1, 2], [0, 1.0], 1.0, 0.05),
    ([0, 1, 2], [0, 1.0, 1.0], 1.0, 0),
    ([0, 1, 2], [0, 1.0, 1.0], math.nan, 0.05),
])
def test_settling_time_rejects_garbled(t, v, final, band):
    with pytest.raises(ValueError):
        measure.settling_time(t, v, final, band)


def test_final_value():
    t = np.linspace(0, 5e-6, 501)
    v = np.where(t < 3e-6, 1e-6, 20e-6)
    v[-1] = 20.01e-6
    assert measure.final_value(t, v, 1e-6, 1e-3) == pytest.approx(20.0001e-6, rel=1e-6)
    assert measure.final_value(t, -v, 1e-6, 1e-3) == pytest.approx(-20.0001e-6, rel=1e-6)


@pytest.mark.parametrize('t, v, span', [
    (np.linspace(0, 5e-6, 501), np.linspace(0, 20e-6, 501), 1e-6),
    (np.linspace(0, 0.5e-6, 51), np.full(51, 20e-6), 1e-6),
    (np.linspace(0, 5e-6, 501), np.zeros(501), 1e-6),
    (np.linspace(0, 5e-6, 501), np.full(500, 20e-6), 1e-6),
    (np.linspace(0, 5e-6, 501), np.append(np.full(500, 20e-6), math.nan), 1e-6),
])
def test_final_value_rejects_garbled(t, v, span):
    with pytest.raises(ValueError):
        measure.final_value(t, v, span, 1e-3)


RING = 1.25e-9 * np.arange(200) + 0.3e-9


def test_division_ratio():
    fb = RING[5::16] + 0.6e-9
    assert list(measure.cycle_counts(RING, fb)) == [16] * (len(fb) - 1)
    assert measure.division_ratio(RING, fb) == 16
    assert measure.division_ratio(RING, RING[5::8] + 0.6e-9) == 8
    assert measure.division_ratio(RING, RING[[3, 15, 28, 40]]) == pytest.approx(37 / 3)


def test_divides_by():
    fb = RING[5::12]
    assert measure.divides_by(RING, fb, 12)
    assert not measure.divides_by(RING, fb, 6)
    assert not measure.divides_by(RING, RING[[5, 16, 28, 40, 52]], 12)
    assert not measure.divides_by(RING, RING[[5, 17, 29, 41, 52]], 12)
    assert not measure.divides_by(RING, RING[[5, 17, 29]], 12)
    assert not measure.divides_by(RING, [], 12)


@pytest.mark.parametrize('ring, fb', [
    (RING, RING[5:20:16]),
    (RING, []),
    (np.append(RING, math.nan), RING[5::16]),
    (RING[::-1], RING[5::16]),
    (RING, RING[5::16][::-1]),
])
def test_division_ratio_rejects_garbled(ring, fb):
    with pytest.raises(ValueError):
        measure.division_ratio(ring, fb)


def test_full_swing():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.9 + 0.89 * np.sin(2 * np.pi * t / 2e-9)
    assert measure.full_swing(v, 1.8)
    assert not measure.full_swing(v + 0.2, 1.8)
    assert not measure.full_swing(v - 0.2, 1.8)


@pytest.mark.parametrize('v', [[], [0, math.nan, 1.8], [[0, 1.8]]])
def test_full_swing_rejects_garbled(v):
    with pytest.raises(ValueError):
        measure.full_swing(v, 1.8)


def test_first_output():
    cycles, delay = measure.first_output(RING, [RING[9] + 0.6e-9, RING[25] + 0.6e-9], RING[2] + 0.3e-9)
    assert cycles == 7
    assert delay == pytest.approx(0.6e-9)


@pytest.mark.parametrize('output, release', [
    ([], 3e-9),
    ([RING[2] + 0.1e-9], RING[2] + 0.3e-9),
    ([RING[3] - 0.1e-9], RING[2] + 0.3e-9),
    ([RING[9], math.nan], RING[2] + 0.3e-9),
])
def test_first_output_rejects_garbled(output, release):
    with pytest.raises(ValueError):
        measure.first_output(RING, output, release)


def test_phase_lengths():
    t, v = square(300e-12, 1e-9, 4)
    assert measure.phase_lengths(t, v, 0.9) == pytest.approx([300e-12, 700e-12] * 3 + [300e-12], abs=1e-13)
    t, v = square(600e-12, 1e-9, 2)
    assert measure.phase_lengths(t, v, 0.9) == pytest.approx([600e-12, 400e-12, 600e-12], abs=1e-13)


def test_phase_lengths_rejects_one_pulse():
    t, v = square(300e-12, 1e-9, 1)
    with pytest.raises(ValueError):
        measure.phase_lengths(t, v, 0.9)
    with pytest.raises(ValueError):
        measure.phase_lengths(t, v[:-1], 0.9)


def test_swing():
    corners = [(0, 0.1), (1, 0.1), (1.1, 1.7), (2, 1.7), (2.1, 0.0), (3, 0.0), (3.1, 1.8), (4, 1.8),
               (4.1, 0.1), (5, 0.1), (5.1, 1.8), (6, 1.8)]
    t, v = shape(corners, step=1e-3)
    assert measure.swing(t, v, 0.9) == pytest.approx(1.6)
    reversed_corners = [(6 - time, volts) for time, volts in corners[::-1]]
    t, v = shape(reversed_corners, step=1e-3)
    assert measure.swing(t, v, 0.9) == pytest.approx(1.6)


@pytest.mark.parametrize('corners', [
    [(0, 0), (1, 0), (1.1, 1.8), (2, 1.8)],
    [(0, 0), (1, 0), (1.1, 1.8), (2, 1.8), (2.1, 0), (3, 0)],
])
def test_swing_rejects_part_phases(corners):
    t, v = shape(corners, step=1e-3)
    with pytest.raises(ValueError):
        measure.swing(t, v, 0.9)


def test_pulses():
    t, v = square(300e-12, 20e-9, 4)
    rises, widths = measure.pulses(t, v, 0.9, 15e-9, 3)
    assert rises == pytest.approx(100e-12 + 20e-9 * np.arange(1, 4), abs=1e-13)
    assert widths == pytest.approx(np.full(3, 300e-12), abs=1e-13)


def test_pulses_rejects_wrong_count():
    t, v = square(300e-12, 20e-9, 4)
    with pytest.raises(ValueError):
        measure.pulses(t, v, 0.9, 15e-9, 4)
    with pytest.raises(ValueError):
        measure.pulses(t, v, 0.9, 15e-9, 2)


def test_pulses_rejects_unfinished_pulse():
    t, v = shape([(0, 0), (1e-9, 0), (1.02e-9, 1.8), (3e-9, 1.8)])
    with pytest.raises(ValueError):
        measure.pulses(t, v, 0.9, 0, 1)


def complement(true_edges, rising_lag, falling_lag):
    """Complement whose falls lag the true rises by rising_lag and whose rises lag the true falls by falling_lag."""
    lags = np.resize([rising_lag, falling_lag], len(true_edges))
    return toggles(true_edges + lags, 30.1e-9, start=1)[1]


def test_complement_skew():
    t, true = square(5e-9, 10e-9, 3)
    true_edges = 0.1e-9 + np.array([0, 5, 10, 15, 20, 25]) * 1e-9
    assert measure.complement_skew(t, true, complement(true_edges, -30e-12, 20e-12), 0.9, 0) == pytest.approx(
        30e-12, abs=1e-13)
    assert measure.complement_skew(t, true, complement(true_edges, 20e-12, -50e-12), 0.9, 0) == pytest.approx(
        50e-12, abs=1e-13)
    assert measure.complement_skew(t, true, complement(true_edges, 0, 0), 0.9, 0) == pytest.approx(0, abs=1e-13)


def test_complement_skew_rejects_stuck_complement():
    t, true = square(5e-9, 10e-9, 3)
    with pytest.raises(ValueError):
        measure.complement_skew(t, true, np.full(len(t), 1.8), 0.9, 0)
    with pytest.raises(ValueError):
        measure.complement_skew(t, true, 1.8 - true, 0.9, 40e-9)


def test_window_peaks():
    t = np.linspace(0, 4, 401)
    v = np.array([0.5, 0.8, 0.7, 0.6])[np.minimum(t.astype(int), 3)]
    assert measure.window_peaks(t, v, [0, 1, 2, 3], 0.5) == pytest.approx([0.5, 0.8, 0.7, 0.6])
    assert measure.window_peaks(t, v, [0.9], 0.5) == pytest.approx([0.8])
    assert measure.window_peaks(t, t, [0, 2], 0.5) == pytest.approx([0.49, 2.49])


@pytest.mark.parametrize('t, v, starts', [
    ([0, 1, 2], [0, 1, 2], [5]),
    ([0, 1, 2], [0, math.nan, 2], [0]),
    ([0, 1, 2], [0, 1], [0]),
])
def test_window_peaks_rejects_garbled(t, v, starts):
    with pytest.raises(ValueError):
        measure.window_peaks(t, v, starts, 1)


def test_print_figures(capsys):
    measure.print_figures({'iup_ua_mid': 39.87654321, 'ok_1400mhz': 1})
    assert capsys.readouterr().out == 'iup_ua_mid = 39.8765\nok_1400mhz = 1\n'
    measure.print_figures({'skew_ps': 12.3456e-12 * 1e12}, digits=4)
    assert capsys.readouterr().out == 'skew_ps = 12.35\n'


@pytest.mark.parametrize('value', [math.nan, math.inf, -math.inf])
def test_print_figures_rejects_unknown(capsys, value):
    with pytest.raises(ValueError):
        measure.print_figures({'power_mw': 1.0, 'settle_us': value})
    assert capsys.readouterr().out == ''


def two_rates():
    """1 GHz at 30 % duty until 10 ns, then 500 MHz at 70 % duty until 20 ns."""
    rises = np.concatenate((0.1e-9 + 1e-9 * np.arange(10), 10.1e-9 + 2e-9 * np.arange(5)))
    highs = np.concatenate((np.full(10, 0.3e-9), np.full(5, 1.4e-9)))
    return toggles(np.ravel(np.column_stack((rises, rises + highs))), 20.1e-9)


def test_window_frequency():
    t, v = two_rates()
    freq, high = measure.window_frequency(t, v, 0.9, 0, 10e-9)
    assert freq == pytest.approx(1e9, rel=1e-4)
    assert high == pytest.approx(0.3, abs=1e-3)
    freq, high = measure.window_frequency(t, v, 0.9, 10.05e-9, 20.1e-9)
    assert freq == pytest.approx(0.5e9, rel=1e-4)
    assert high == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize('start, stop', [(0, 1e-9), (10e-9, 5e-9), (30e-9, 40e-9)])
def test_window_frequency_rejects_short_window(start, stop):
    t, v = two_rates()
    with pytest.raises(ValueError):
        measure.window_frequency(t, v, 0.9, start, stop)


def test_window_frequency_rejects_garbled():
    t, v = two_rates()
    with pytest.raises(ValueError):
        measure.window_frequency(t, v[:-1], 0.9, 0, 10e-9)
    v = v.copy()
    v[5000] = math.nan
    with pytest.raises(ValueError):
        measure.window_frequency(t, v, 0.9, 0, 10e-9)


def test_band_steps():
    assert measure.band_steps([800e6, 760e6, 700e6]) == pytest.approx([800 / 760 - 1, 760 / 700 - 1])
    assert measure.band_steps([700e6, 760e6, 800e6]) == pytest.approx([700 / 760 - 1, 760 / 800 - 1])


@pytest.mark.parametrize('frequencies', [[800e6], [], [800e6, math.nan], [800e6, 0], [[800e6, 700e6]]])
def test_band_steps_rejects_garbled(frequencies):
    with pytest.raises(ValueError):
        measure.band_steps(frequencies)


def test_nearest_index():
    frequencies = [700e6, 790e6, 815e6, 805e6]
    assert measure.nearest_index(frequencies, 800e6) == 3
    assert measure.nearest_index(frequencies[::-1], 800e6) == 0
    assert measure.nearest_index(frequencies, 600e6) == 0
    assert measure.nearest_index([810e6, 790e6], 800e6) == 0
    assert measure.nearest_index([790e6, 810e6], 800e6) == 0


@pytest.mark.parametrize('frequencies, target', [([], 800e6), ([790e6, math.nan], 800e6), ([790e6], math.nan)])
def test_nearest_index_rejects_garbled(frequencies, target):
    with pytest.raises(ValueError):
        measure.nearest_index(frequencies, target)
