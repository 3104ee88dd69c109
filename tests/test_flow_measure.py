import re
from pathlib import Path

import pytest

from aurtx import flow_measure

CASES = Path(__file__).parent / 'cases'


def case(name):
    return flow_measure.read_report(CASES / name)


def blocks(text):
    return [block for block in re.split(r'\n(?=Startpoint: )', text) if block.startswith('Startpoint: ')]


# worst slack

def test_setup_slack_known():
    assert flow_measure.path_slacks(case('flow_setup.rpt')) == pytest.approx([8.538, 0.823, 4.889])
    assert flow_measure.worst_slack(case('flow_setup.rpt')) == pytest.approx(0.823)


@pytest.mark.parametrize('order', [[1, 0, 2], [0, 2, 1]])
def test_worst_slack_either_order(order):
    parts = blocks(case('flow_setup.rpt'))
    text = '\n'.join(parts[index] for index in order)
    assert flow_measure.worst_slack(text) == pytest.approx(0.823)


@pytest.mark.parametrize('reverse', [False, True])
def test_violated_hold_is_worst(reverse):
    parts = blocks(case('flow_hold.rpt'))
    text = '\n'.join(parts[::-1] if reverse else parts)
    assert flow_measure.worst_slack(text) == pytest.approx(-0.045)


def test_violation_rounding_to_zero_stays_negative():
    text = case('flow_hold.rpt').replace('-0.0450   slack (VIOLATED)', '-0.0000   slack (VIOLATED)')
    assert flow_measure.worst_slack(text) == pytest.approx(-1e-4)
    assert flow_measure.worst_slack(text) < 0


def test_slack_sign_against_its_mark():
    text = case('flow_hold.rpt').replace('0.1330   slack (MET)', '-0.1330   slack (MET)')
    with pytest.raises(ValueError):
        flow_measure.worst_slack(text)


def test_garbled_slack():
    with pytest.raises(ValueError):
        flow_measure.worst_slack(case('flow_setup_garbled.rpt'))


def test_no_paths():
    with pytest.raises(ValueError):
        flow_measure.worst_slack(case('flow_no_paths.rpt'))


def test_missing_and_empty_reports(tmp_path):
    with pytest.raises(RuntimeError):
        flow_measure.read_report(tmp_path / 'setup.rpt')
    (tmp_path / 'empty.rpt').write_text('')
    with pytest.raises(ValueError):
        flow_measure.read_report(tmp_path / 'empty.rpt')
    assert flow_measure.read_report(tmp_path / 'empty.rpt', allow_empty=True) == ''


# half-cycle crossings

def test_crossing_edges():
    paths = flow_measure.timed_paths(case('flow_crossings.rpt'))
    assert [(path.launch_clock, path.launch_edge, path.launch_ns) for path in paths] == \
        [('ref_clk', 'fall', 10.0), ('fb_lock', 'fall', 10.0)]
    assert [(path.capture_clock, path.capture_edge, path.capture_ns) for path in paths] == \
        [('fb_lock', 'rise', 20.0), ('ref_clk', 'rise', 20.0)]
    assert [path.slack_ns for path in paths] == pytest.approx([8.62, 9.30])
    assert flow_measure.half_cycle_paths(paths, 20.0) == 2


def test_full_cycle_crossing_fails():
    paths = flow_measure.timed_paths(case('flow_crossings.rpt') + '\n' + case('flow_crossings_full_cycle.rpt'))
    with pytest.raises(ValueError, match='lor_launch'):
        flow_measure.half_cycle_paths(paths, 20.0)


def test_swapped_edges_fail():
    text = case('flow_crossings.rpt').replace('clock ref_clk (fall edge)', 'clock ref_clk (rise edge)')
    with pytest.raises(ValueError, match='ref_toggle'):
        flow_measure.half_cycle_paths(flow_measure.timed_paths(text), 20.0)
    text = case('flow_crossings.rpt').replace('clock fb_lock (rise edge)', 'clock fb_lock (fall edge)')
    with pytest.raises(ValueError, match='ref_toggle'):
        flow_measure.half_cycle_paths(flow_measure.timed_paths(text), 20.0)


def test_crossings_at_half_the_period_fail():
    paths = flow_measure.timed_paths(case('flow_crossings.rpt'))
    with pytest.raises(ValueError):
        flow_measure.half_cycle_paths(paths, 10.0)


def test_crossing_report_without_paths():
    with pytest.raises(ValueError):
        flow_measure.timed_paths(case('flow_no_paths.rpt'))


# route

def test_route_clean():
    assert flow_measure.route_violations(case('flow_route.log'), '') == 0


def test_route_violations_left():
    assert flow_measure.route_violations(case('flow_route_left.log'), case('flow_route_drc.rpt')) == 2


def test_route_report_disagrees():
    with pytest.raises(ValueError):
        flow_measure.route_violations(case('flow_route.log'), case('flow_route_drc.rpt'))
    with pytest.raises(ValueError):
        flow_measure.route_violations(case('flow_route_left.log'), '')


def test_route_unfinished():
    with pytest.raises(ValueError):
        flow_measure.route_violations(case('flow_route_unfinished.log'), '')


# power and size

def test_power_known():
    assert flow_measure.total_power_mw(case('flow_power.rpt')) == pytest.approx(0.70626)


def test_power_parts_must_add_up():
    text = case('flow_power.rpt').replace('Total                5.3413e-04', 'Total                1.0683e-03')
    with pytest.raises(ValueError):
        flow_measure.total_power_mw(text)


def test_power_garbled():
    with pytest.raises(ValueError):
        flow_measure.total_power_mw(case('flow_power_garbled.rpt'))


def test_design_size():
    assert flow_measure.design_size(case('flow_metrics.json')) == (760, pytest.approx(17963.5))


def test_design_size_without_taps():
    with pytest.raises(ValueError):
        flow_measure.design_size(case('flow_metrics_no_taps.json'))


def test_design_size_garbled():
    with pytest.raises(ValueError):
        flow_measure.design_size(case('flow_metrics.json')[:-20])


# flow variables

NAMES = ['SLOW_LIB_FILES', 'FAST_LIB_FILES', 'LIB_FILES']


def test_make_variables():
    values = flow_measure.make_variables(case('flow_make_print.txt'), NAMES)
    assert values['SLOW_LIB_FILES'].name == 'sky130_fd_sc_hd__ss_n40C_1v60.lib'
    assert values['FAST_LIB_FILES'].name == 'sky130_fd_sc_hd__ff_n40C_1v95.lib'
    assert values['LIB_FILES'].name == 'sky130_fd_sc_hd__tt_025C_1v80.lib'


def test_make_variable_missing_or_doubled():
    with pytest.raises(ValueError):
        flow_measure.make_variables(case('flow_make_print.txt'), NAMES + ['ADDITIONAL_LIBS'])
    text = case('flow_make_print.txt').replace('1v95.lib', '1v95.lib /opt/extra.lib')
    with pytest.raises(ValueError):
        flow_measure.make_variables(text, NAMES)
