import math
import re
import subprocess

import numpy as np
import pytest

from aurtx import noise

KT4_1K = 4 * noise.BOLTZMANN * (27 + noise.KELVIN) * 1e3

# two 1 kOhm resistors as a divider, and a noiseless third that must not show
DIVIDER = '''noise of a resistor divider
vin in 0 dc 0 ac 1
ra in out 1k
rb out 0 1k
rquiet out 0 1meg noisy=0
.control
set filetype=ascii
noise v(out) vin dec 1 1e3 1e6 1
setplot noise1
write divider.raw
.endc
.end
'''


@pytest.fixture(scope='module')
def divider(tmp_path_factory):
    folder = tmp_path_factory.mktemp('divider')
    (folder / 'divider.sp').write_text(DIVIDER)
    subprocess.run(['ngspice', '-b', 'divider.sp'], cwd=folder, check=True, capture_output=True)
    return folder / 'divider.raw'


def test_read_raw_divider(divider):
    plots = noise.read_raw(divider)
    assert len(plots) == 1
    frequency, densities, left_out = noise.generators(plots[0]['vectors'])
    assert left_out == []
    assert frequency == pytest.approx([1e3, 1e4, 1e5, 1e6])
    assert sorted(densities) == ['onoise_ra_1overf', 'onoise_ra_thermal', 'onoise_rb_1overf', 'onoise_rb_thermal']

    # each 1 kOhm reaches the divider's output at half its voltage, and the noiseless resistor adds nothing
    assert densities['onoise_ra_thermal'] == pytest.approx(np.full(4, KT4_1K / 4), rel=1e-4)
    total = sum(densities.values())
    assert total == pytest.approx(plots[0]['vectors']['onoise_spectrum'] ** 2, rel=1e-6)


GROUPED = {'onoise.m.xa.xb.m1.id': np.array([1.0]), 'onoise.m.xa.xb.m1.1overf': np.array([2.0]),
           'onoise.m.xa.xc.m1.id': np.array([4.0]), 'onoise.m.xb.m2.id': np.array([8.0])}


def test_group_sums_takes_first_match():
    sums = noise.group_sums(GROUPED, {'b': r'\.xb\.', 'a': r'\.xa\.'})
    assert sums['b'][0] == pytest.approx([9.0]) and sums['b'][1] == pytest.approx([2.0])
    assert sums['a'][0] == pytest.approx([4.0]) and sums['a'][1] == pytest.approx([0.0])
    swapped = noise.group_sums(GROUPED, {'a': r'\.xa\.', 'b': r'\.xb\.'})
    assert swapped['a'][0] == pytest.approx([5.0]) and swapped['a'][1] == pytest.approx([2.0])
    assert swapped['b'][0] == pytest.approx([8.0])


@pytest.mark.parametrize('groups', [
    {'a': r'\.xa\.', 'cell': r'\.xpfdcp\.'},
    {'a': r'\.xa\.', 'c': r'\.xa\.xc\.', 'b': r'\.xb\.'},
])
def test_group_sums_rejects_a_group_without_generators(groups):
    with pytest.raises(ValueError, match='group'):
        noise.group_sums(GROUPED, groups)


def test_device_of():
    assert noise.device_of('onoise.m.xvco.xinvp2.msky130_fd_pr__pfet_01v8.id') == 'xvco.xinvp2'
    assert noise.device_of('onoise_r.xvco.xrconvert.r0_thermal') == 'xvco.xrconvert'
    with pytest.raises(ValueError):
        noise.device_of('onoise_ra_thermal')


@pytest.mark.parametrize('cut', [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace('No. Points: 4', 'No. Points: four'),
    lambda text: re.sub(r'\n\t[-+0-9.e]+\n', '\n\tabc\n', text, count=1),
    lambda text: text.replace('Values:', 'Numbers:'),
    lambda text: text.replace('\t3\tonoise_ra_1overf', '\t7\tonoise_ra_1overf'),
    lambda text: text.replace('Flags: real', 'Flags: complex'),
    lambda text: '',
    lambda text: 'garbage\n' + text,
])
def test_read_raw_rejects_garbled(tmp_path, divider, cut):
    path = tmp_path / 'cut.raw'
    path.write_text(cut(divider.read_text()))
    with pytest.raises(ValueError):
        noise.read_raw(path)


def test_read_raw_rejects_missing(tmp_path):
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / 'absent.raw')


def test_generators_names_what_has_no_value():
    vectors = {'frequency': np.array([1.0, 10.0]), 'onoise_ra_thermal': np.array([1.0, math.nan]),
               'onoise_rb_thermal': np.array([2.0, 2.0])}
    _, densities, left_out = noise.generators(vectors)
    assert left_out == ['onoise_ra_thermal']
    assert sorted(densities) == ['onoise_rb_thermal']
    assert densities['onoise_rb_thermal'] == pytest.approx([4.0, 4.0])


def test_generators_rejects_nan_and_empty():
    with pytest.raises(ValueError):
        noise.generators({'frequency': np.array([1.0]), 'onoise_ra_thermal': np.array([math.nan])})
    with pytest.raises(ValueError):
        noise.generators({'frequency': np.array([math.nan]), 'onoise_ra_thermal': np.array([1.0])})
    with pytest.raises(ValueError):
        noise.generators({'frequency': np.array([1.0]), 'inoise_spectrum': np.array([1.0])})
    with pytest.raises(ValueError):
        noise.generators({'onoise_ra_thermal': np.array([1.0])})


def test_kick_fractions_one_a_slot_and_seeded():
    fractions = noise.kick_fractions(24, 7)
    assert sorted(np.floor(fractions * 24).astype(int)) == list(range(24))
    assert np.array_equal(fractions, noise.kick_fractions(24, 7))
    assert not np.array_equal(fractions, noise.kick_fractions(24, 8))


def test_kick_points_carry_their_charge():
    points = np.array(noise.kick_points([3e-9, 1e-9], [2e-15, 1e-15], 10e-12))
    assert np.all(np.diff(points[:, 0]) > 0)
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(3e-15, rel=1e-12)
    first = points[:4]
    assert np.trapezoid(first[:, 1], first[:, 0]) == pytest.approx(1e-15, rel=1e-12)
    with pytest.raises(ValueError):
        noise.kick_points([1e-9, 1.01e-9], 1e-15, 10e-12)


def ring_edges(period, kicks, delays, count=60, guard=0.0):
    """Ten edge series of a ring with slow drift, each shifted by the delays of the kicks before it."""
    series = []
    for number in range(10):
        cycles = np.arange(count) + number / 10
        times = 0.3e-9 + cycles * period * (1 + 1e-4 * cycles / count)
        for kick, delay in zip(kicks, delays):
            times = times + np.where(times > kick, delay, 0.0)
            # edges just after a kick carry garbage, which the guard must leave out
            times = times + np.where((times > kick) & (times < kick + guard / 2), 0.1 * period, 0.0)
        series.append(times)
    return series


def sinusoidal_isf(theta):
    return 0.1 + 0.6 * np.cos(theta + 0.5)


def test_excess_phase_gives_known_isf():
    period, charge, q_max = 1.25e-9, 1e-15, 60e-15
    fractions = noise.kick_fractions(12, 3)
    first_rise = 0.3e-9 + 2 * period / 10
    kicks = first_rise + (8 + 3 * np.arange(12) + fractions) * period
    theta = 2 * np.pi * fractions

    # a positive gamma advances the phase, so the edges come earlier
    delays = -sinusoidal_isf(theta) * charge / q_max * period / (2 * np.pi)
    series = ring_edges(period, kicks, delays, guard=1.5 * period)
    measured_period, measured = noise.excess_phases(series, kicks, 1.5 * period)
    assert measured == pytest.approx(delays, abs=1e-17)
    assert measured_period == pytest.approx(period, rel=2e-4)
    assert noise.phases_at(kicks, series[2], measured_period) == pytest.approx(theta, abs=0.05)

    gamma = noise.isf(measured, period, charge, q_max)
    assert gamma == pytest.approx(sinusoidal_isf(theta), abs=1e-3)
    doubled = noise.isf(measured, period, charge, 2 * q_max)
    assert doubled == pytest.approx(2 * sinusoidal_isf(theta), abs=2e-3)


def test_excess_phase_rejects_bad_input():
    period = 1e-9
    kicks = np.array([10.5e-9, 13.5e-9])
    series = ring_edges(period, kicks, [1e-13, 1e-13], count=20)
    with pytest.raises(ValueError):
        noise.excess_phases(series, kicks[::-1], 1.5 * period)
    with pytest.raises(ValueError):
        noise.excess_phases([np.delete(series[0], 5)] + series[1:], kicks, 1.5 * period)
    with pytest.raises(ValueError):
        noise.excess_phases(series, np.array([0.1e-9, 3.1e-9]), 1.5 * period)
    with pytest.raises(ValueError):
        noise.excess_phases(series, np.array([10.5e-9, 11.2e-9]), 1.5 * period)


def test_periodic_wraps():
    theta = np.array([0.5, 2.0, 6.0])
    values = np.array([1.0, 3.0, 2.0])
    grid = np.array([0.0, 2 * np.pi, 1.25])
    wrapped = 6.0 + (0.5 + 2 * np.pi - 6.0) * 0.0
    result = noise.periodic(theta, values, grid)
    span = 0.5 + 2 * np.pi - 6.0
    assert result[0] == pytest.approx(2.0 + (1.0 - 2.0) * (2 * np.pi - wrapped) / span)
    assert result[0] == pytest.approx(result[1])
    assert result[2] == pytest.approx(2.0)


@pytest.mark.parametrize('densities, alpha', [([1.0, 4.0], [0.5, 1.0]), ([4.0, 1.0], [1.0, 0.5])])
def test_modulating_in_both_orders(densities, alpha):
    result, largest = noise.modulating(densities)
    assert result == pytest.approx(alpha)
    assert largest == 4.0


def test_modulating_rejects_negative():
    with pytest.raises(ValueError):
        noise.modulating([1.0, -1.0])


def test_white_ring_noise_of_sinusoidal_isf():
    # gamma = 0.1 + 0.6 cos: rms^2 = 0.01 + 0.18, and L = rms^2 S / (2 q^2 w^2)
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    rms = math.sqrt(np.mean(sinusoidal_isf(theta) ** 2))
    assert rms ** 2 == pytest.approx(0.19, rel=1e-9)
    level = noise.white_phase_noise(rms, 1e-22, 60e-15, [1e6])[0]
    assert level == pytest.approx(0.19 * 1e-22 / (2 * 3.6e-27 * (2 * math.pi * 1e6) ** 2), rel=1e-9)
    assert 10 * math.log10(level) == pytest.approx(-101.75, abs=0.01)
    assert noise.white_phase_noise(rms, 1e-22, 120e-15, [1e6])[0] == pytest.approx(level / 4)


def test_flicker_ring_noise_of_sinusoidal_isf():
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    c0 = 2 * np.mean(sinusoidal_isf(theta))
    assert c0 == pytest.approx(0.2)
    level = noise.flicker_phase_noise(c0, [1e-20], 60e-15, [1e5])[0]
    assert level == pytest.approx(0.04 * 1e-20 / (8 * 3.6e-27 * (2 * math.pi * 1e5) ** 2), rel=1e-9)


def test_tuning_and_pump_and_resistor():
    assert noise.tuning_phase_noise(1e9, [1e-12], [1e6])[0] == pytest.approx(1e-6)
    assert noise.pump_input_phase(1e-24, 40e-6) == pytest.approx((2 * math.pi / 40e-6) ** 2 * 1e-24)
    assert noise.gated(1e-22, 0.0, 0.01) == pytest.approx(1e-24)
    assert noise.gated(0.0, 1e-22, 0.01) == pytest.approx(1e-26)
    low = noise.resistor_vctrl(1e3, 24e-12, 1e-12, 27, [1.0])[0]
    assert low == pytest.approx(KT4_1K * (24 / 25) ** 2, rel=1e-6)
    high = noise.resistor_vctrl(1e3, 24e-12, 1e-12, 27, [1e11])[0]
    assert high < KT4_1K * 1e-4
    with pytest.raises(ValueError):
        noise.gated(1e-22, 1e-22, 0.0)
    with pytest.raises(ValueError):
        noise.pump_input_phase(1e-22, 0.0)


def test_shaping_keeps_ring_outside_and_reference_inside():
    offsets = np.array([1e3, 1e8])
    open_loop = (1e6 / offsets) ** 2 * np.exp(-0.25j * np.pi)
    ring, reference = noise.shaped(open_loop, 16)
    assert ring[0] < 1e-5 and ring[1] == pytest.approx(1, rel=1e-3)
    assert reference[0] == pytest.approx(256, rel=1e-3) and reference[1] < 256e-3


def test_white_spectrum_integrates_to_known_jitter():
    offsets = np.geomspace(1e3, 1e8, 101)
    level = 1e-14
    sigma = noise.integrated_jitter(offsets, np.full(len(offsets), level), 800e6)
    assert sigma == pytest.approx(math.sqrt(level * (25e6 - 1e4)) / (2 * math.pi * 800e6), rel=1e-6)
    assert noise.integrated_jitter(offsets, np.full(len(offsets), 4 * level), 800e6) == pytest.approx(2 * sigma)


def test_power_law_spectrum_integrates_exactly():
    offsets = np.geomspace(1e4, 25e6, 31)
    spectrum = 1e-2 / offsets ** 2
    sigma = noise.integrated_jitter(offsets, spectrum, 600e6)
    assert sigma == pytest.approx(math.sqrt(1e-2 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 600e6), rel=1e-4)


@pytest.mark.parametrize('offsets, spectrum', [
    (np.geomspace(2e4, 25e6, 10), np.ones(10)),
    (np.geomspace(1e4, 1e7, 10), np.ones(10)),
    (np.geomspace(1e4, 25e6, 10), np.full(10, math.nan)),
    (np.geomspace(1e4, 25e6, 10), -np.ones(10)),
    (np.geomspace(1e4, 25e6, 10), np.ones(9)),
    (np.geomspace(1e4, 25e6, 10)[::-1], np.ones(10)),
])
def test_integrated_jitter_rejects_garbled(offsets, spectrum):
    with pytest.raises(ValueError):
        noise.integrated_jitter(offsets, spectrum, 800e6)


def test_log_interpolate_power_law_and_range():
    frequency = np.array([1e3, 1e5, 1e7])
    density = 1e-12 / frequency
    assert noise.log_interpolate(frequency, density, [1e4, 1e6]) == pytest.approx([1e-16, 1e-18], rel=1e-9)
    with pytest.raises(ValueError):
        noise.log_interpolate(frequency, density, [1e8])


class Ladder:
    """A fit stand-in whose bands step down in frequency from band 0, each rising with vctrl."""

    def __init__(self, top, step):
        self.top, self.step, self.preset_v, self.reference_hz = top, step, 0.875, 50e6

    def modulus(self, nsel):
        return {0: 12, 1: 14, 2: 16}[nsel]

    def frequency(self, band, vctrl):
        return self.top / (1 + self.step) ** band * (0.6 + 0.4 * vctrl / self.preset_v)


@pytest.mark.parametrize('top, nsel, band', [(1000e6, 2, 3), (1000e6, 0, 7), (700e6, 2, 0), (2000e6, 0, 15)])
def test_search_keeps_the_slowest_band_that_reaches_the_target(top, nsel, band):
    from benches.jitter import search_band
    ladder = Ladder(top, 0.07)
    assert search_band(ladder, nsel) == band


def test_kick_schedule_pairs_half_kicks_with_their_twins():
    from benches import jitter
    times, charges = jitter.kick_schedule(np.array([1e-9]), 1.25e-9, 5)
    assert len(times) == jitter.KICKS + jitter.CHECKS
    half = np.flatnonzero(charges < jitter.CHARGE)
    assert len(half) == jitter.CHECKS
    assert charges[half] == pytest.approx(jitter.CHARGE / 2)
    spacing = times[half] - times[half - 1]
    assert spacing == pytest.approx(jitter.SPACING * 1.25e-9)
    assert np.all(np.diff(times) > 1.25e-9)


# vco instances that are neither bias-line sources nor stand-ins for the ring, and the noiseless capacitors
OUTSIDE_THE_SUM = (r'x(starvep|invp|invn|starven)[1345]$|x(passn|passp)[1345]\d$|xband[np]\d$|xrestore[np]\d$'
                   r'|xfast[np]$|xload\d$|xcap\d\d$|xcfilter$|xcshift$')


def vco_instances():
    from pathlib import Path
    text = Path(__file__).resolve().parents[1].joinpath('blocks', 'vco.spice').read_text()
    return re.findall(r'^(x\w+)\s', text, flags=re.M)


def groups_of(instance):
    from benches import jitter
    name = f'onoise.m.xvco.{instance}.msky130_fd_pr__nfet_01v8.id'
    found = [label for label, pattern in jitter.GATE_GROUPS.items() if re.search(pattern, name)]
    found += [f'nbias {label}' for label, pattern in jitter.NBIAS_GROUPS.items() if re.search(pattern, name)]
    if re.search(jitter.RING_DEVICES, name):
        found.append('ring')
    return found


def test_every_vco_device_lands_in_one_sum():
    instances = vco_instances()
    assert len(instances) > 60
    unsummed = [name for name in instances if not re.match(OUTSIDE_THE_SUM, name) and len(groups_of(name)) != 1]
    assert unsummed == []


@pytest.mark.parametrize('instance, group', [
    ('xshift', ['ifix']), ('xrshiftsource', ['ifix']), ('xrshift', ['converter']),
    ('xndiode1', ['nbias converter']), ('xndiode4', ['nbias converter']), ('xstarven2', ['ring']), ('xstarven3', []), ('xnewbias', []),
])
def test_groups_of_known_instances(instance, group):
    assert groups_of(instance) == group


def test_pump_noise_deck_loads_ifix_with_the_ring_input():
    from pathlib import Path

    from aurtx import spice
    from benches import jitter
    environment = spice.Environment(header='header.spice', netlist='cells.spice', folder='run', corner='tt',
                                    vdd=1.8, temp=27.0)
    text = jitter.pump_noise_deck(environment, 0, 0.8)
    vco = Path(__file__).resolve().parents[1].joinpath('blocks', 'vco.spice').read_text()
    size = r' (\S+) (w=\S+ l=\S+)'
    diode = re.search(r'^xdiode ifix ifix (\w+) vss' + size, vco, flags=re.M)
    resistor = re.search(r'^xrdiode (\w+) vss vss' + size, vco, flags=re.M)
    load = re.search(r'^xfixload ifix ifix (\w+) 0' + size, text, flags=re.M)
    load_resistor = re.search(r'^xrfixload (\w+) 0 0' + size, text, flags=re.M)
    assert diode and resistor and load and load_resistor
    assert diode.group(1) == resistor.group(1)
    assert load.group(1) == load_resistor.group(1)
    assert load.group(2, 3) == diode.group(2, 3)
    assert load_resistor.group(2, 3) == resistor.group(2, 3)


def test_estimate_points_add_the_narrowest_loop_to_the_search_bands():
    from pathlib import Path

    from benches import jitter
    from model.fit import Fit
    from model.calibration import trim_code
    from model.rows import lock_points
    fit = Fit.load(Path(__file__).resolve().parent / 'cases' / 'fit_tt.json')
    points = jitter.estimate_points(fit)
    assert [point[0] for point in points] == ['n12', 'n16', 'narrow']
    assert points[0][1:3] == (0, jitter.search_band(fit, 0))
    assert points[1][1:3] == (2, jitter.search_band(fit, 2))
    bandwidths = {(point.nsel, point.band): point.bandwidth_low_hz for point in lock_points(fit, code=trim_code)}
    narrow = points[2][1:3]
    assert bandwidths[narrow] == min(bandwidths.values())
    assert narrow not in (points[0][1:3], points[1][1:3])


# a 3 kOhm load in each pump instance, beside a noiseless 1 kOhm source resistance
PUMP_RUN = '''noise of three pump instances
vin in 0 dc 0 ac 1
rsource in out 1k noisy=0
.subckt load a
r1 a 0 3k
.ends
{instances}
.control
set filetype=ascii
noise v(out) vin dec 1 1e3 1e6 1
setplot noise1
write pump.raw
.endc
.end
'''


def pump_run(folder, instances):
    folder.mkdir()
    (folder / 'pump.sp').write_text(PUMP_RUN.format(instances='\n'.join(f'{name} out load' for name in instances)))
    subprocess.run(['ngspice', '-b', 'pump.sp'], cwd=folder, check=True, capture_output=True)
    return folder


def test_pump_density_sums_the_pump_and_its_references(tmp_path):
    from benches import jitter
    folder = pump_run(tmp_path / 'run', ['xcp', 'xiref', 'xbias'])
    left_out = set()
    density = jitter.pump_density(folder, 0.5, [1e4, 1e5], left_out)

    # each 3 kOhm sees 500 ohm at out, and half the white power passes at share 0.5
    assert density == pytest.approx(np.full(2, KT4_1K / 8), rel=1e-3)
    assert left_out == set()


@pytest.mark.parametrize('instances', [['xiref', 'xbias'], ['xpfdcp', 'xiref', 'xbias'], ['xcp', 'xiref']])
def test_pump_density_fails_when_an_instance_shows_no_devices(tmp_path, instances):
    from benches import jitter
    folder = pump_run(tmp_path / 'run', instances)
    with pytest.raises(ValueError, match='group'):
        jitter.pump_density(folder, 0.5, [1e4, 1e5], set())


def test_generators_drop_exactly_the_totals():
    names = ['onoise_r1', 'onoise_r1_thermal', 'onoise_r10_thermal', 'onoise.m.xa.m1', 'onoise.m.xa.m1.id',
             'onoise.m.xa.m1.1overf', 'onoise.m.xa.m10', 'onoise_spectrum']
    kept = ['onoise_r1_thermal', 'onoise_r10_thermal', 'onoise.m.xa.m1.id', 'onoise.m.xa.m1.1overf',
            'onoise.m.xa.m10']
    for order in (names, names[::-1]):
        vectors = {'frequency': np.array([1.0]), **{name: np.array([1.0]) for name in order}}
        _, densities, _ = noise.generators(vectors)
        assert sorted(densities) == sorted(kept)


def test_generators_agree_with_a_comparison_of_every_pair():
    rng = np.random.default_rng(7)
    names = {'onoise_spectrum'}
    while len(names) < 400:
        parts = rng.choice(['m', 'x1', 'x12', 'id', 'rd', '1overf'], size=rng.integers(1, 5))
        separators = rng.choice(['.', '_'], size=len(parts))
        names.add('onoise' + ''.join(f'{separator}{part}' for separator, part in zip(separators, parts)))
    names = sorted(names)
    generators = [name for name in names if name != 'onoise_spectrum']
    expected = [name for name in generators
                if not any(other.startswith((name + '.', name + '_')) for other in generators)]
    vectors = {'frequency': np.array([1.0]), **{name: np.array([1.0]) for name in names}}
    _, densities, _ = noise.generators(vectors)
    assert len(expected) < len(generators)
    assert sorted(densities) == expected


@pytest.mark.parametrize('seed', [1, 2, 3, 5, 8])
def test_kicks_stay_more_than_the_guard_apart(seed):
    from benches import jitter
    times, _ = jitter.kick_schedule(np.array([0.0]), 1.0, seed)
    assert np.min(np.diff(times)) > jitter.GUARD
    assert times[0] == pytest.approx(jitter.WARMUP, abs=1)


def sweep_grid(sweep):
    kind, per_decade, start, stop = sweep.split()
    assert kind == 'dec'
    count = int(math.floor(int(per_decade) * math.log10(float(stop) / float(start)) + 1e-9)) + 1
    return float(start) * 10 ** (np.arange(count) / int(per_decade))


def test_noise_sweeps_cover_the_offsets_on_one_grid():
    from benches import jitter
    ring, line = sweep_grid(jitter.RING_SWEEP), sweep_grid(jitter.LINE_SWEEP)
    for grid in (ring, line):
        assert grid[0] <= jitter.LOW and grid[-1] >= jitter.HIGH
    assert ring[:len(line)] == pytest.approx(line)

    # past the fastest ring, N of 16 on the 50 MHz reference
    assert ring[-1] > 1.5 * 16 * 50e6
    assert np.min(np.abs(np.log(ring / jitter.FLICKER_AT))) < 1e-9


def test_klu_only_in_the_transient_decks():
    from aurtx.spice import Environment
    from benches import jitter
    env = Environment('header.spice', 'cells.spice', '.', 'tt', 1.8, 27.0)
    voltages = np.tile(np.linspace(0, 1.8, jitter.STAGES), (jitter.POINTS, 1))
    transients = [jitter.tuning_deck(env, 7, 0.8, 1.6e-9),
                  jitter.isf_deck(env, 7, 0.8, 1.6e-9, np.array([20e-9, 25e-9]), np.array([1e-15, 5e-16]), 30e-9)]
    noises = [jitter.ring_noise_deck(env, 7, 0.8, voltages), jitter.pump_noise_deck(env, 0, 0.8)]
    for text in transients:
        assert re.search(r'^\.option .*\bklu\b', text, flags=re.M)
    for text in noises:
        assert re.search(r'^\s*noise ', text, flags=re.M)
        assert 'klu' not in text.lower()
