import math

import numpy as np
import pytest

from aurtx import spice
from benches import div

RING = np.arange(1, 80) * 1e-9
RELEASE = 4.25e-9


def divided(first, modulus, count=4, delay=0.3e-9):
    """Divided edges a delay after the ring edge that ends each period, the first one first edges after release."""
    start = np.count_nonzero(RING <= RELEASE) + first - 1
    return RING[start::modulus][:count] + delay


def test_starts_cleanly_on_the_first_edge():
    first = div.FIRST_EDGE_CYCLES
    assert first == 1
    assert div.starts_cleanly(RING, divided(1, 12), RELEASE, 12, (first, first))
    assert div.starts_cleanly(RING, divided(2, 16), RELEASE, 16, (first, first + 1))


def test_starts_cleanly_rejects_a_wrong_first_edge():
    assert not div.starts_cleanly(RING, divided(2, 12), RELEASE, 12, (1, 1))
    assert not div.starts_cleanly(RING, divided(3, 16), RELEASE, 16, (1, 2))
    # the former reset state, q3 on the fourth counter clock
    assert not div.starts_cleanly(RING, divided(7, 12), RELEASE, 12, (1, 1))
    assert not div.starts_cleanly(RING, divided(8, 16), RELEASE, 16, (1, 2))


def test_starts_cleanly_rejects_a_wrong_modulus():
    assert not div.starts_cleanly(RING, divided(1, 6, count=8), RELEASE, 12, (1, 1))
    assert not div.starts_cleanly(RING, divided(1, 12), RELEASE, 6, (1, 1))
    assert not div.starts_cleanly(RING, divided(1, 12), RELEASE, 24, (1, 1))


def test_starts_cleanly_rejects_an_edge_in_reset_or_at_release():
    edges = divided(1, 12)
    assert not div.starts_cleanly(RING, np.concatenate(([2.5e-9], edges)), RELEASE, 12, (1, 1))
    assert not div.starts_cleanly(RING, np.concatenate(([RELEASE + 0.1e-9], edges)), RELEASE, 12, (0, 7))
    # fb rising before the ring's first edge after release, then counting on from it
    early = RING[3::12][:4] + 0.35e-9
    assert div.starts_cleanly(RING, early, RELEASE, 12, (0, 2))
    assert not div.starts_cleanly(RING, early, RELEASE, 12, (1, 2))


def test_starts_cleanly_needs_three_periods():
    assert not div.starts_cleanly(RING, divided(1, 12, count=3), RELEASE, 12, (1, 1))
    assert not div.starts_cleanly(RING, [], RELEASE, 12, (1, 1))


@pytest.mark.parametrize('ring', [RING[::-1], np.where(RING > 9e-9, math.nan, RING)])
def test_starts_cleanly_rejects_garbled_edges(ring):
    with pytest.raises(ValueError):
        div.starts_cleanly(ring, divided(1, 12), RELEASE, 12, (1, 1))


def test_peak_in_either_order():
    t = np.linspace(0, 1e-9, 101)
    runt = 0.9 * np.exp(-((t - 0.2e-9) / 0.05e-9) ** 2)
    assert div.peak(runt) == pytest.approx(0.9, abs=1e-3)
    assert div.peak(runt[::-1]) == pytest.approx(0.9, abs=1e-3)
    assert div.peak(runt / 2) == pytest.approx(0.45, abs=1e-3)


@pytest.mark.parametrize('samples', [[], [0.1, math.nan], [[0.1, 0.2]]])
def test_peak_rejects_garbled_samples(samples):
    with pytest.raises(ValueError):
        div.peak(samples)


ENV = spice.Environment(header='header.spice', netlist='cells.spice', folder='.', corner='tt', vdd=1.8, temp=27)


def test_powerup_deck_ramps_both_supplies_and_starts_the_ring_late():
    text = div.bench_deck(ENV, 'power-up', 1.25e-9, 1.1e-6, 0, ramp=1e-6, clock_start=1.02e-6)
    assert 'vbench vbench 0 pwl(0 0 1e-06 1.8)' in text
    assert 'vdut vdut 0 pwl(0 0 1e-06 1.8)' in text
    assert 'pulse(0 1.8 1.02e-06 ' in text
    assert 'vrst rst_src 0 pwl(0 0 1.0252125e-06 0 1.0254125e-06 1.8)' in text


def test_held_deck_stops_the_ring_high_and_releases_early():
    text = div.bench_deck(ENV, 'held', 1.25e-9, 80e-9, 2, clock_start=10e-9, release_at=5e-9, ring_idle=1,
                          conditions='.ic v(xdiv2.b)=0\n')
    assert 'vbench vbench 0 1.8' in text
    assert 'pulse(1.8 0 1e-08 ' in text
    assert 'vrst rst_src 0 pwl(0 0 4.9e-09 0 5.1e-09 1.8)' in text
    assert '.ic v(xdiv2.b)=0' in text


def test_simulate_all_keeps_each_table_under_its_run(monkeypatch):
    def simulate(env, name, title, period, stop, nsel, **kwargs):
        return {'name': name, 'period': period, 'nsel': nsel, **kwargs}

    monkeypatch.setattr(div, 'simulate', simulate)
    runs = {'slow': (('slow', 5e-9, 1e-6, 2), {'steps_per_period': div.COUNT_STEPS}),
            'fast': (('fast', 1e-9, 1e-7, 0), {'ramp': div.RAMP})}
    tables = div.simulate_all(ENV, runs)
    assert list(tables) == ['slow', 'fast']
    assert tables['slow'] == {'name': 'slow', 'period': 5e-9, 'nsel': 2, 'steps_per_period': div.COUNT_STEPS}
    assert tables['fast'] == {'name': 'fast', 'period': 1e-9, 'nsel': 0, 'ramp': div.RAMP}


def test_simulate_all_fails_when_a_run_fails(monkeypatch):
    def simulate(env, name, *args, **kwargs):
        if name == 'bad':
            raise RuntimeError('ngspice error')
        return {}

    monkeypatch.setattr(div, 'simulate', simulate)
    with pytest.raises(RuntimeError):
        div.simulate_all(ENV, {'good': ((), {}), 'bad': ((), {})})
