import shutil
import sys
from pathlib import Path

import pytest

from aurtx import records
from benches import crossings

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases'
RUNS = CASES / 'crossings_runs'
CONFIG = 'tests/cases/crossings_config.toml'
MISSED = 'missed on the schematic'
MET = 'met on the schematic'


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
    assert run.verdicts == {
        'alpha_gain_low': crossings.Verdict('not measured', 'not measured', None),
        'alpha_width_max': crossings.Verdict(MISSED, 'missed', 587.0),
        'alpha_match': crossings.Verdict(MET, 'met', 12.5),
        'alpha_width_stretch': crossings.Verdict(MISSED, 'missed', 587.0),
    }
    assert crossings.outcome(run, config[1]) == (
        f'not measured: alpha_gain_low; {MISSED}: alpha_width_max 587, alpha_width_stretch 587 (stretch)')


def test_failed_run_keeps_its_first_error(config):
    run = crossings.read_run(RUNS, 'alpha', 'cold')
    assert run.failed
    assert run.error == 'alpha bench failed: only 1 rising edges between 1.3e-08 and 2.2e-08 s'
    assert crossings.outcome(run, config[1]).startswith('failed: alpha bench failed: only 1 rising edges')
    assert {verdict.printed for verdict in run.verdicts.values()} == {'not measured'} and len(run.verdicts) == 4


def test_row_with_a_place_beyond_its_corner(config):
    rows = rows_by_name(config[1])
    hot = crossings.read_run(RUNS, 'beta', 'hot')
    assert hot.figures == {'hot temp=-40': {'ratio': '12'}}
    assert crossings.row_values(hot, rows['beta_ratio']) == [('temp=-40', 12.0)]
    assert crossings.value_cell(hot, rows['beta_ratio']) == f'{MET}: temp=-40: 12'
    assert crossings.outcome(hot, config[1]) == MET

    cold = crossings.read_run(RUNS, 'beta', 'cold')
    assert crossings.row_values(cold, rows['beta_ratio']) == [('', 14.0), ('temp=-40', 12.0)]
    assert crossings.value_cell(cold, rows['beta_ratio']) == f'{MISSED}: 14; temp=-40: 12'
    assert crossings.outcome(cold, config[1]) == f'{MISSED}: beta_ratio 14'


@pytest.mark.parametrize('order', [1, -1])
@pytest.mark.parametrize('worst, values', [
    ('cold', [('beta_ratio', 'cold', 16.0), ('beta_ratio', 'cold temp=-40', 12.0)]),
    ('cold temp=-40', [('beta_ratio', 'cold', 12.0), ('beta_ratio', 'cold temp=-40', 16.0)]),
])
def test_verdict_of_a_row_missed_at_one_place_and_met_at_another(config, order, worst, values):
    values = values[::order]
    log = [f'row beta_ratio, {MISSED}: 16 (at least 12, at most 12) at {worst}; 2 values from 12 to 16, 1 outside']
    verdicts = crossings.read_verdicts('beta-cold.log', log, values)
    assert verdicts == {'beta_ratio': crossings.Verdict(MISSED, 'missed', 16.0)}
    run = crossings.Run('beta', 'cold', None, 1.0, 1.0, 'schematic beta', figures={'cold': {'ratio': '16'}},
                        values=values, verdicts=verdicts)
    assert crossings.outcome(run, config[1]) == f'{MISSED}: beta_ratio 16'


def test_rows_without_a_verdict(config):
    rows = rows_by_name(config[1])
    run = crossings.Run('alpha', 'hot', None, 1.0, 1.0, 'schematic alpha', figures={'hot': {'width_ps': '587'}})
    assert crossings.outcome(run, config[1]) == (
        'no verdict: alpha_gain_low, alpha_width_max, alpha_match, alpha_width_stretch (stretch)')
    assert crossings.value_cell(run, rows['alpha_match']) == 'no verdict'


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
    ('crossings_garbled_verdict.log', 'alpha-hot.log'),
    ('crossings_missing_verdict.log', 'alpha-hot.log'),
])
def test_garbled_part_of_a_run_fails(tmp_path, case, path):
    runs = copy_runs(tmp_path)
    shutil.copy(CASES / case, runs / path)
    with pytest.raises(ValueError):
        crossings.read_run(runs, 'alpha', 'hot')


@pytest.mark.parametrize('line, message', [
    ('row alpha_match met on the schematic: 12.5 ps (at least -20, at most 20) at hot', 'unreadable verdict'),
    ('row alpha_match, passed: 12.5 ps (at least -20, at most 20) at hot', 'unreadable verdict'),
    ('row alpha_match, met on the layout: 12.5 ps (at least -20, at most 20) at hot', 'unreadable verdict'),
    (f'row alpha_match, {MET}: 12.5 ps at hot', 'unreadable worst value'),
    (f'row alpha_match, {MET}: 12.5 ps (at least -20, at most 20)', 'unreadable worst value'),
    (f'row alpha_match, {MET}: 12.6 ps (at least -20, at most 20) at hot', 'does not give'),
    (f'row alpha_match, {MET}: 12.5 ps (at least -20, at most 20) at cold', 'does not give'),
    (f'row alpha_match, {MET}: 12.5 ps (at least -20, at most 20) at hot; 2 values from 12.5 to 13', 'does not give'),
    ('row alpha_match, not measured: 1 of 1 runs gave no value', 'yet values.csv gives it values'),
    (f'row alpha_width_max, {MISSED}: 587 ps (at most 400) at hot', 'given a verdict twice'),
    ('row alpha_matching, not measured: 1 of 1 runs gave no value', 'no verdict for alpha_match'),
])
def test_unreadable_or_missing_verdict_fails(tmp_path, line, message):
    runs = copy_runs(tmp_path)
    log = runs / 'alpha-hot.log'
    log.write_text(log.read_text().replace(
        f'row alpha_match, {MET}: 12.5 ps (at least -20, at most 20) at hot', line))
    with pytest.raises(ValueError, match=message):
        crossings.read_run(runs, 'alpha', 'hot')


def render(config, benches=('alpha', 'beta')):
    corners, rows = config
    crossings_list = [corner for name in ('hot', 'cold') for corner in corners if corner['name'] == name]
    runs = [crossings.read_run(RUNS, bench, corner['name']) for bench in benches for corner in crossings_list]
    return crossings.render('tests/cases/crossings_config.toml', 'abc1234', 'make -j3 crossings',
                            crossings_list, runs, rows)


def test_known_page(config):
    assert render(config) == (CASES / 'crossings_page.rst').read_text()


@pytest.mark.parametrize('words, commit', [
    (['--commit', 'abc1234 with uncommitted changes to README.md'], 'abc1234 with uncommitted changes to README.md'),
    ([], 'def5678'),
])
def test_page_names_the_commit_given_or_the_current_one(tmp_path, monkeypatch, words, commit):
    output = tmp_path / 'crossings.rst'
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(crossings, 'commit_text', lambda: 'def5678')
    monkeypatch.setattr(sys, 'argv', ['crossings', CONFIG, str(RUNS), str(output),
                                      '--benches', 'alpha', 'beta', '--corners', 'hot', 'cold', *words])
    crossings.main()
    assert f'on commit {commit}. ``make -j3 crossings`` ran' in output.read_text()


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
