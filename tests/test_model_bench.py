import pytest

from benches import model as bench
from model.calibration import trim_code
from model.fit import Fit
from model.rows import lock_points
from test_model import fit_data


def test_the_whole_bench_runs_unless_the_margin_part_is_named():
    assert bench.arguments([]).part == 'whole'
    assert bench.arguments(['--part', 'margin']).part == 'margin'
    with pytest.raises(SystemExit):
        bench.arguments(['--part', 'jitter'])


def test_margin_figures_are_the_worst_lock_points_at_the_calibrated_trim():
    fit = Fit.from_dict(fit_data())
    points, figures = bench.loop_figures(fit)
    expected = lock_points(fit, code=trim_code)
    assert [(point.nsel, point.band) for point in points] == [(point.nsel, point.band) for point in expected]
    assert figures['phase_margin_deg'] == round(min(point.margin_deg for point in expected), 2)
    assert figures['bandwidth_max_mhz'] == round(max(point.bandwidth_high_hz for point in expected) / 1e6, 4)
    assert figures['bandwidth_min_mhz'] == round(min(point.bandwidth_low_hz for point in expected) / 1e6, 4)
    # a higher slope above the static phase never narrows the loop
    assert figures['bandwidth_max_mhz'] >= figures['bandwidth_min_mhz']


def test_margin_figures_fail_where_an_n_has_no_lock_point():
    data = fit_data()
    # every ring curve far above 16 times the reference, so no band reaches any N
    data['ring']['f_hz'] = [[value * 10 for value in curve] for curve in data['ring']['f_hz']]
    with pytest.raises(RuntimeError):
        bench.loop_figures(Fit.from_dict(data))
