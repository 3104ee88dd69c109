import math

import numpy as np
import pytest

from aurtx import gate_measure

PERIOD = 1.25e-9
EDGE = 50e-12
VDD = 1.8


def train(lengths, first_high=True, lead=2e-9, tail=2e-9, step=5e-12):
    """Samples of a trapezoidal wave whose crossings of VDD / 2 are lead, then lead plus each length in turn."""
    crossings = lead + np.concatenate(([0.0], np.cumsum(lengths)))
    t = np.arange(0, crossings[-1] + tail, step)
    v = np.full(len(t), 0.0 if first_high else VDD)
    level = first_high
    for crossing in crossings:
        ramp = np.clip((t - crossing) / EDGE + 0.5, 0, 1)
        v = np.where(t >= crossing - EDGE / 2, VDD * (ramp if level else 1 - ramp), v)
        level = not level
    return t, v


def clock(cycles, high=PERIOD / 2, low=PERIOD / 2):
    return [high, low] * cycles


def test_train_crossings():
    t, v = train([0.6e-9, 0.7e-9])
    begins, lengths, high = gate_measure.phases(t, v, VDD / 2, 0, t[-1])
    assert begins == pytest.approx([2e-9, 2.6e-9], abs=1e-13)
    assert lengths == pytest.approx([0.6e-9, 0.7e-9], abs=1e-13)
    assert list(high) == [True, False]


def test_even_clock():
    t, v = train(clock(8))
    share, _, _ = gate_measure.shortest_phase(t, v, VDD / 2, PERIOD, 0, t[-1])
    assert share == pytest.approx(0.5, abs=1e-3)


def test_short_high_phase_caught():
    lengths = clock(4) + [0.3e-9, PERIOD / 2] + clock(4)
    t, v = train(lengths)
    share, begin, high = gate_measure.shortest_phase(t, v, VDD / 2, PERIOD, 0, t[-1])
    assert share == pytest.approx(0.24, abs=1e-3)
    assert high
    assert begin == pytest.approx(2e-9 + 4 * PERIOD, abs=1e-13)


def test_short_low_phase_caught():
    lengths = clock(3) + [PERIOD / 2, 0.2e-9] + clock(3)
    t, v = train(lengths)
    share, _, high = gate_measure.shortest_phase(t, v, VDD / 2, PERIOD, 0, t[-1])
    assert share == pytest.approx(0.16, abs=1e-3)
    assert not high


@pytest.mark.parametrize('lengths, expected, high', [
    (clock(2) + [0.4e-9, PERIOD / 2] + clock(2) + [PERIOD / 2, 0.3e-9] + clock(2), 0.24, False),
    (clock(2) + [0.3e-9, PERIOD / 2] + clock(2) + [PERIOD / 2, 0.4e-9] + clock(2), 0.24, True),
])
def test_shortest_in_both_orders(lengths, expected, high):
    t, v = train(lengths)
    share, _, level = gate_measure.shortest_phase(t, v, VDD / 2, PERIOD, 0, t[-1])
    assert share == pytest.approx(expected, abs=1e-3)
    assert level == high


def test_open_ends_are_not_phases():
    # the gate opens after a long low and closes into a long high: neither end is a whole phase
    t, v = train(clock(4) + [PERIOD / 2], lead=0.1e-9, tail=0.1e-9)
    share, _, _ = gate_measure.shortest_phase(t, v, VDD / 2, PERIOD, 0, t[-1])
    assert share == pytest.approx(0.5, abs=1e-3)


def test_window_excludes_start():
    lengths = [0.2e-9, 0.2e-9] + clock(6)
    t, v = train(lengths)
    share, _, _ = gate_measure.shortest_phase(t, v, VDD / 2, PERIOD, 2.5e-9, t[-1])
    assert share == pytest.approx(0.5, abs=1e-3)


def test_no_whole_phase_fails():
    t, v = train([])
    with pytest.raises(ValueError):
        gate_measure.shortest_phase(t, v, VDD / 2, PERIOD, 0, t[-1])


@pytest.mark.parametrize('t, v', [
    ([0, 1e-9, 2e-9, 3e-9], [0, math.nan, 1.8, 0]),
    ([0, 2e-9, 1e-9, 3e-9], [0, 1.8, 0, 1.8]),
    ([0, 1e-9, 2e-9], [0, 1.8]),
    ([], []),
])
def test_garbled_input_fails(t, v):
    with pytest.raises(ValueError):
        gate_measure.shortest_phase(t, v, VDD / 2, PERIOD, 0, 3e-9)


def test_empty_window_fails():
    t, v = train(clock(4))
    with pytest.raises(ValueError):
        gate_measure.shortest_phase(t, v, VDD / 2, PERIOD, 3e-9, 3e-9)


@pytest.mark.parametrize('periods', [
    [1.25e-9] * 3 + [1.4e-9, 1.5e-9] + [1.25e-9] * 3,
    [1.5e-9, 1.4e-9] + [1.25e-9] * 6,
])
def test_lowest_frequency(periods):
    lengths = [length for period in periods for length in (period / 2, period / 2)]
    t, v = train(lengths)
    assert gate_measure.lowest_frequency(t, v, VDD / 2, 0, t[-1]) == pytest.approx(1 / 1.5e-9, rel=1e-3)


def test_lowest_frequency_needs_a_period():
    t, v = train([0.6e-9])
    with pytest.raises(ValueError):
        gate_measure.lowest_frequency(t, v, VDD / 2, 0, t[-1])


def test_edges_around_a_gate():
    t, v = train(clock(4), lead=5e-9)
    assert gate_measure.first_edge(t, v, VDD / 2, 0) == pytest.approx(5e-9, abs=1e-13)
    assert gate_measure.first_edge(t, v, VDD / 2, 0, rising=False) == pytest.approx(5e-9 + PERIOD / 2, abs=1e-13)
    assert gate_measure.last_edge(t, v, VDD / 2) == pytest.approx(5e-9 + 4 * PERIOD, abs=1e-13)
    with pytest.raises(ValueError):
        gate_measure.first_edge(t, v, VDD / 2, t[-1])


def test_flat_signal_has_no_edge():
    t = np.linspace(0, 5e-9, 100)
    with pytest.raises(ValueError):
        gate_measure.last_edge(t, np.zeros(100), VDD / 2)


@pytest.mark.parametrize('shares', [
    {'enable': 48.0, 'disable': 41.5, 'band': 49.0},
    {'band': 49.0, 'disable': 41.5, 'enable': 48.0},
])
def test_worst_in_both_orders(shares):
    assert gate_measure.worst(shares) == ('disable', 41.5)


@pytest.mark.parametrize('shares', [{}, {'enable': 48.0, 'disable': math.nan}])
def test_worst_rejects_missing(shares):
    with pytest.raises(ValueError):
        gate_measure.worst(shares)


def test_gate_stand_in_carries_the_filter_c2(tmp_path):
    from benches import gate
    netlist = tmp_path / 'lpf.spice'
    netlist.write_text('.subckt other vctrl vss\nxc2 vctrl vss cap w=1 l=1\n.ends\n'
                       '.subckt lpf vctrl preset vdd vss\nxc1 c1top vss cap w=30 l=30\n'
                       'xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ c2\n.ends lpf\n')
    assert gate.filter_c2(netlist) == 'xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31'
    assert gate.filter_c2().startswith('xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 ')


def test_gate_stand_in_fails_without_a_filter_c2(tmp_path):
    from benches import gate
    netlist = tmp_path / 'lpf.spice'
    netlist.write_text('.subckt lpf vctrl preset vdd vss\nxc1 c1top vss cap w=30 l=30\n.ends lpf\n')
    with pytest.raises(ValueError):
        gate.filter_c2(netlist)
    with pytest.raises(OSError):
        gate.filter_c2(tmp_path / 'missing.spice')
