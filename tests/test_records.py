import math
import subprocess
from pathlib import Path

import pytest

from aurtx import records

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases'
CROSSINGS_CONFIG = 'tests/cases/crossings_config.toml'
DATASHEET_CONFIG = 'tests/cases/datasheet_top.toml'
TOP_VALUES = CASES / 'datasheet_run_top' / 'spec' / 'values.csv'

# a commit of fixed content, names and dates has a fixed hash
GIT_ENVIRONMENT = {
    'GIT_CONFIG_GLOBAL': '/dev/null',
    'GIT_CONFIG_NOSYSTEM': '1',
    'GIT_AUTHOR_NAME': 'chip',
    'GIT_AUTHOR_EMAIL': 'chip@example.com',
    'GIT_COMMITTER_NAME': 'chip',
    'GIT_COMMITTER_EMAIL': 'chip@example.com',
    'GIT_AUTHOR_DATE': '2024-01-01T00:00:00+0000',
    'GIT_COMMITTER_DATE': '2024-01-01T00:00:00+0000',
}
KNOWN_COMMIT = '4d18a33'


def rows_by_name(rows):
    return {row.name: row for row in rows}


# configurations

def test_config_reads_included_corners_and_rows():
    configuration = records.read_configuration(CROSSINGS_CONFIG, ROOT)
    corners = configuration.corners
    assert [corner['name'] for corner in corners] == ['cold', 'hot']
    assert corners[1]['temp'] == 125 and corners[0]['vdd'] == 1.89
    rows = rows_by_name(configuration.rows)
    assert rows['beta_ratio'].origin == 'specification'
    assert rows['alpha_match'].origin == 'project'
    assert (rows['alpha_match'].low, rows['alpha_match'].high) == (-20, 20)
    assert rows['alpha_width_stretch'].stretch and not rows['alpha_width_max'].stretch


def test_config_reads_kind_benches_goals_and_about():
    configuration = records.read_configuration(DATASHEET_CONFIG, ROOT)
    assert configuration.path == Path(DATASHEET_CONFIG)
    assert configuration.kind == 'models'
    assert configuration.corner_names == ['tt', 'ss', 'ff']
    assert list(configuration.benches) == ['model', 'loop', 'pfdcp', 'vco', 'div', 'iref', 'gate', 'flow']
    assert 'no_corners' in configuration.benches['flow']
    assert [goal['figure'] for goal in configuration.goals] == ['static_phase_error_ps']
    rows = rows_by_name(configuration.rows)
    assert [row.name for row in configuration.rows][:2] == ['phase_margin', 'jitter_stretch']
    assert configuration.rows[-1].name == 'vco_gain_low' and rows['vco_gain_low'].origin == 'project'
    assert rows['power'].about == 'supply power of the locked loop' and rows['jitter_stretch'].about == ''
    assert rows['power'].bench == 'loop' and rows['phase_margin'].bench == 'model'


def test_config_reads_out_of_reach_and_drops_goals_without_limit(tmp_path):
    (tmp_path / 'cell.toml').write_text(
        'kind = "analog"\n'
        '[[spec]]\nname = "gain"\nfigure = "pfdcp.gain_error_pct"\nmax = 25\nout_of_reach = "three attempts"\n'
        '[[spec]]\nname = "swing"\nfigure = "pfdcp.swing_v"\nmin = 1\n'
        '[[goal]]\nfigure = "offset"\nvalue = "spec.offset"\n'
        '[[goal]]\nfigure = "error"\nvalue = "spec.error"\nmin = 2\n')
    configuration = records.read_configuration('cell.toml', tmp_path)
    rows = rows_by_name(configuration.rows)
    assert rows['gain'].out_of_reach and not rows['swing'].out_of_reach
    assert [goal['figure'] for goal in configuration.goals] == ['error']


def test_config_row_without_limit_fails(tmp_path):
    (tmp_path / 'bare.toml').write_text('[[spec]]\nname = "bare"\nfigure = "alpha.width_ps"\n')
    with pytest.raises(ValueError):
        records.read_configuration('bare.toml', tmp_path)


@pytest.mark.parametrize('text, message', [
    ('[[spec]]\nfigure = "alpha.width_ps"\nmax = 400\n', 'lacks its name, figure or limit'),
    ('[[spec]]\nname = "alpha_width_max"\nmax = 400\n', 'lacks its name, figure or limit'),
    ('[[corner]]\nprocess = "ss"\n', 'corner .* has no name'),
    ('[[spec]\nname = "alpha_width_max"\n', 'not valid TOML'),
])
def test_garbled_config_fails(tmp_path, text, message):
    (tmp_path / 'garbled.toml').write_text(text)
    with pytest.raises(ValueError, match=message):
        records.read_configuration('garbled.toml', tmp_path)


def test_missing_config_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        records.read_configuration('absent.toml', tmp_path)


def test_missing_include_fails(tmp_path):
    (tmp_path / 'top.toml').write_text('include = "absent.limits.toml"\n')
    with pytest.raises(FileNotFoundError, match='absent.limits.toml is missing'):
        records.read_configuration('top.toml', tmp_path)


# rows

def test_limit():
    rows = rows_by_name(records.read_configuration(CROSSINGS_CONFIG, ROOT).rows)
    match, width, gain, ratio = rows['alpha_match'], rows['alpha_width_max'], rows['alpha_gain_low'], rows['beta_ratio']
    assert [row.limit() for row in (match, width, gain, ratio)] == ['-20 to 20 ps', '≤ 400 ps', '≥ 0.32 1/V', '= 12']


def test_limit_without_bounds_fails():
    with pytest.raises(ValueError, match='min or a max'):
        records.limit_text(None, None, 'ps')


# values.csv

def test_values_by_row_and_place_in_order():
    values = records.read_values(TOP_VALUES)
    assert len(values) == 16
    assert list(values)[:4] == [
        ('phase_margin', 'tt'), ('phase_margin', 'ss'), ('phase_margin', 'ff'), ('jitter_stretch', 'tt')]
    assert values['pfdcp_gain_error', 'ss temp=-40'] == records.Value(31.9, '%', 'schematic')
    assert values['flow_hold_fast', 'tt'] == records.Value(0.1176, 'ns', 'configured')
    assert values['flow_violations', 'tt'] == records.Value(0.0, '', 'configured')


def test_garbled_values_fail():
    with pytest.raises(ValueError, match='garbled'):
        records.read_values(CASES / 'datasheet_values_garbled.csv')


def test_values_that_are_no_number_fail():
    with pytest.raises(ValueError, match='not a number'):
        records.read_values(CASES / 'crossings_garbled_values.csv')


@pytest.mark.parametrize('line, message', [
    ('power,tt,2.78,mW,extracted\n', 'not schematic, configured or layout'),
    ('power,tt,nan,mW,schematic\n', 'is nan'),
    ('power,tt,,mW,schematic\n', 'not a number'),
    ('phase_margin,tt,56.8,deg,schematic\n', 'twice'),
])
def test_bad_values_lines_fail(tmp_path, line, message):
    path = tmp_path / 'values.csv'
    path.write_text((CASES / 'datasheet_run_top' / 'spec' / 'values.csv').read_text() + line)
    with pytest.raises(ValueError, match=message):
        records.read_values(path)


def test_values_keep_nan_where_allowed(tmp_path):
    path = tmp_path / 'values.csv'
    path.write_text('row,where,value,unit,netlist\nbeta_ratio,hot,nan,,schematic\nbeta_ratio,cold,14.0,,schematic\n')
    values = records.read_values(path, allow_nan=True)
    assert math.isnan(values['beta_ratio', 'hot'].number) and values['beta_ratio', 'cold'].number == 14.0


def test_values_with_another_header_fail(tmp_path):
    path = tmp_path / 'values.csv'
    path.write_text('row,value\nbeta_ratio,12\n')
    with pytest.raises(ValueError):
        records.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match='is missing'):
        records.read_values(tmp_path / 'values.csv')


# command.log

def test_command_log_figures_as_printed_and_other_lines():
    figures, lines = records.read_command_log(CASES / 'crossings_runs/alpha-hot/spec/alpha/hot/command.log')
    assert list(figures.items()) == [('width_ps', '587'), ('match_ps', '12.5'), ('gain', '0.41')]
    assert lines == ['largest excursion beyond a rail on ring2 in band 0']


@pytest.mark.parametrize('case', ['datasheet_command_garbled.log', 'crossings_garbled_figure.log'])
def test_garbled_command_log_fails(case):
    with pytest.raises(ValueError, match='not a number'):
        records.read_command_log(CASES / case)


def test_figure_printed_twice_fails(tmp_path):
    path = tmp_path / 'command.log'
    path.write_text('ratio = 12\nratio = 14\n')
    with pytest.raises(ValueError):
        records.read_command_log(path)


def test_figure_that_is_nan_fails_unless_allowed(tmp_path):
    path = tmp_path / 'command.log'
    path.write_text('ratio = 12\nwidth_ps = nan\n')
    with pytest.raises(ValueError, match=':2: figure width_ps is nan'):
        records.read_command_log(path)
    figures, lines = records.read_command_log(path, allow_nan=True)
    assert figures == {'ratio': '12', 'width_ps': 'nan'} and lines == []


def test_missing_command_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match='is missing'):
        records.read_command_log(tmp_path / 'command.log')


# git

@pytest.fixture
def repository(tmp_path, monkeypatch):
    for name, value in GIT_ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv('GIT_CEILING_DIRECTORIES', str(tmp_path))
    folder = tmp_path / 'repository'
    folder.mkdir()
    (folder / 'tracked.txt').write_text('first\n')
    for command in (['init', '-q', '.'], ['add', 'tracked.txt'], ['commit', '-q', '-m', 'first']):
        subprocess.run(['git', *command], cwd=folder, check=True)
    monkeypatch.chdir(folder)
    return folder


def test_commit_of_a_known_repository(repository):
    assert records.git_commit() == KNOWN_COMMIT
    assert records.changed_files() == []


def test_changed_files_are_tracked_ones(repository):
    (repository / 'tracked.txt').write_text('second\n')
    (repository / 'untracked.txt').write_text('new\n')
    assert records.changed_files() == ['tracked.txt']
    assert records.git_commit() == KNOWN_COMMIT


def test_commit_outside_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.setenv('GIT_CEILING_DIRECTORIES', str(tmp_path.parent))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError, match='git rev-parse failed'):
        records.git_commit()


# list tables

def test_list_table_with_empty_cells():
    assert records.list_table(['bench', 'hot', 'cold'], [['alpha', '', '1.0'], ['beta', '2.0', '']]) == [
        '.. list-table::',
        '   :header-rows: 1',
        '',
        '   * - bench',
        '     - hot',
        '     - cold',
        '   * - alpha',
        '     -',
        '     - 1.0',
        '   * - beta',
        '     - 2.0',
        '     -',
        '',
    ]
