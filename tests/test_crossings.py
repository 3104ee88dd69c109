import shutil
from pathlib import Path

import pytest

from aurtx import records
from benches import crossings

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases'
RUNS = CASES / 'crossings_runs'
CONFIG = 'tests/cases/crossings_config.toml'


@pytest.fixture
def config():
    configuration = records.read_configuration(CONFIG, ROOT)
    return configuration.corners, configuration.rows


def rows_by_name(rows):
    return {row.name: row for row in rows}


def test_time_sums_user_and_system():
    assert crossings.read_time(RUNS / 'alpha-hot.time') == (1, None, 62.4, 64.0)
    assert crossings.read_time(RUNS / 'beta-hot.time') == (0, None, 120.0, 120.0)


def test_time_of_killed_run(tmp_path):
    path = tmp_path / 'killed.time'
    path.write_text('Command terminated by signal 9\nexit 0\nwall 10\nuser 8\nsystem 1\n')
    assert crossings.read_time(path) == (0, 9, 10.0, 9.0)


@pytest.mark.parametrize('text', [
    (CASES / 'crossings_cut.time').read_text(),
    '',
    'exit 1\nwall 62.4\nuser 61.5\nsystem 2.5\nelapsed 3\n',
    'exit 1\nwall 62.4\nwall 63\nuser 61.5\nsystem 2.5\n',
    'exit 1\nwall soon\nuser 61.5\nsystem 2.5\n',
])
def test_garbled_time_fails(tmp_path, text):
    path = tmp_path / 'run.time'
    path.write_text(text)
    with pytest.raises(ValueError):
        crossings.read_time(path)


def test_run_with_figures_and_rows(config):
    run = crossings.read_run(RUNS, 'alpha', 'hot')
    assert not run.failed
    assert run.figures == {'hot': {'width_ps': '587', 'match_ps': '12.5', 'gain': '0.41'}}
    assert run.lines == {'hot': ['largest excursion beyond a rail on ring2 in band 0']}
    assert run.netlists == 'extracted beta; schematic alpha'
    assert (run.wall_s, run.cpu_s) == (62.4, 64.0)
    assert crossings.outcome(run, config[1]) == (
        'missed alpha_width_max 587, alpha_width_stretch 587 (stretch); no value for alpha_gain_low')


def test_failed_run_keeps_its_first_error(config):
    run = crossings.read_run(RUNS, 'alpha', 'cold')
    assert run.failed
    assert run.error == 'alpha bench failed: only 1 rising edges between 1.3e-08 and 2.2e-08 s'
    assert crossings.outcome(run, config[1]).startswith('failed: alpha bench failed: only 1 rising edges')


def test_row_with_a_place_beyond_its_corner(config):
    rows = rows_by_name(config[1])
    hot = crossings.read_run(RUNS, 'beta', 'hot')
    assert hot.figures == {'hot temp=-40': {'ratio': '12'}}
    assert crossings.row_values(hot, rows['beta_ratio']) == [('temp=-40', 12.0, 'met')]
    assert crossings.outcome(hot, config[1]) == 'met'

    cold = crossings.read_run(RUNS, 'beta', 'cold')
    assert crossings.row_values(cold, rows['beta_ratio']) == [('', 14.0, 'missed'), ('temp=-40', 12.0, 'met')]
    assert crossings.outcome(cold, config[1]) == 'missed beta_ratio 14'


@pytest.mark.parametrize('order', [1, -1])
def test_outcome_names_the_missed_value_in_either_order(config, order):
    values = [('beta_ratio', 'cold', 16.0), ('beta_ratio', 'cold temp=-40', 12.0)][::order]
    run = crossings.Run('beta', 'cold', None, 1.0, 1.0, 'schematic beta', figures={'cold': {'ratio': '16'}},
                        values=values)
    assert crossings.outcome(run, config[1]) == 'missed beta_ratio 16'


def test_bench_without_rows(config):
    run = crossings.Run('gamma', 'hot', None, 1.0, 1.0, 'schematic gamma', figures={'hot': {'iunit_ua': '5'}})
    assert crossings.outcome(run, config[1]) == 'ran, no rows'


def copy_runs(tmp_path):
    runs = tmp_path / 'runs'
    shutil.copytree(RUNS, runs)
    return runs


def test_missing_run_folder_fails():
    with pytest.raises(FileNotFoundError):
        crossings.read_run(RUNS, 'alpha', 'warm')


@pytest.mark.parametrize('path', ['alpha-hot.time', 'alpha-hot.log', 'alpha-hot/spec/values.csv', 'alpha-hot/netlists'])
def test_missing_part_of_a_run_fails(tmp_path, path):
    runs = copy_runs(tmp_path)
    target = runs / path
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    with pytest.raises(FileNotFoundError):
        crossings.read_run(runs, 'alpha', 'hot')


@pytest.mark.parametrize('case, path', [
    ('crossings_cut.time', 'alpha-hot.time'),
    ('crossings_garbled_values.csv', 'alpha-hot/spec/values.csv'),
    ('crossings_garbled_figure.log', 'alpha-hot/spec/alpha/hot/command.log'),
    ('crossings_unmarked.spice', 'alpha-hot/netlists/beta.spice'),
])
def test_garbled_part_of_a_run_fails(tmp_path, case, path):
    runs = copy_runs(tmp_path)
    shutil.copy(CASES / case, runs / path)
    with pytest.raises(ValueError):
        crossings.read_run(runs, 'alpha', 'hot')


def render(config, benches=('alpha', 'beta')):
    corners, rows = config
    crossings_list = [corner for name in ('hot', 'cold') for corner in corners if corner['name'] == name]
    runs = [crossings.read_run(RUNS, bench, corner['name']) for bench in benches for corner in crossings_list]
    return crossings.render('tests/cases/crossings_config.toml', 'abc1234', 'make -j3 crossings',
                            crossings_list, runs, rows)


def test_page_holds_every_row_figure_and_failure(config):
    page = render(config)
    assert page.startswith('.. generated by benches/crossings.py')
    assert 'on commit abc1234' in page and '``make -j3 crossings``' in page
    for text in ('587, missed', '12.5, met', 'temp=-40: 12, met', '14, missed',
                 '``alpha bench failed: only 1 rising edges between 1.3e-08 and 2.2e-08 s``',
                 '``ratio`` (temp=-40)', '``gain``', 'no value',
                 '1.0, 1.1', '0.5, 0.5', '2.0, 2.0', '4.0, 4.0',
                 'largest excursion beyond a rail on ring2 in band 0'):
        assert text in page, text
    assert page.index('\nalpha\n-----') < page.index('\nbeta\n----')


def test_page_without_a_run_fails(config):
    corners, rows = config
    runs = [crossings.read_run(RUNS, 'alpha', 'hot')]
    with pytest.raises(ValueError):
        crossings.render('tests/cases/crossings_config.toml', 'abc1234', 'make crossings', corners, runs, rows)


def test_page_names_runs_held_at_their_rows_conditions(config):
    page = render(config)
    assert "At hot the beta bench ran only at temp=-40, which its rows set, and not at the crossing's own conditions." in page
    assert 'At cold the beta bench' not in page and 'the alpha bench ran only' not in page


@pytest.mark.parametrize('corners, where', [
    (['hot', 'cold', 'warm'], 'every crossing'),
    (['hot', 'cold'], 'every crossing'),
    (['hot'], 'hot'),
])
def test_sentence_for_runs_held_at_their_rows_conditions(corners, where):
    runs = [crossings.Run('beta', corner, None, 1.0, 1.0, 'schematic beta',
                          figures={f'{corner} temp=-40': {'ratio': '12'}}) for corner in corners]
    assert crossings.moved_runs('beta', runs)[0].startswith(f'At {where} the beta bench ran only at temp=-40')


def test_sentence_names_some_crossings():
    runs = [crossings.Run('beta', corner, None, 1.0, 1.0, 'schematic beta', figures={place: {'ratio': '12'}})
            for corner, place in (('hot', 'hot temp=-40'), ('cold', 'cold'), ('warm', 'warm temp=-40'),
                                  ('mild', 'mild temp=-40'))]
    assert crossings.moved_runs('beta', runs)[0].startswith('At hot, warm and mild the beta bench')


@pytest.mark.parametrize('where, label', [
    ('hot temp=125.0', ''),
    ('hot_temp_125.0', ''),
    ('hot temp=125.0 vdd=1.71', ''),
    ('hot temp=125.0 vdd=1.89', 'vdd=1.89'),
    ('hot temp=-40.0', 'temp=-40.0'),
    ('hot', ''),
])
def test_place_at_the_crossings_own_conditions_reads_as_the_crossing(where, label):
    run = crossings.Run('beta', 'hot', None, 1.0, 1.0, 'schematic beta', own={'temp': 125, 'vdd': 1.71})
    assert crossings.where_label(run, where) == label


def test_run_held_at_its_crossings_temperature_is_not_moved():
    runs = [crossings.Run('beta', 'hot', None, 1.0, 1.0, 'schematic beta', figures={'hot temp=125.0': {'ratio': '12'}},
                          own={'temp': 125, 'vdd': 1.71})]
    assert crossings.moved_runs('beta', runs) == []
