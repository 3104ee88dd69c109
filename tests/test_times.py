import pytest

from benches import times

LINE = ('ngspice took {listed} s of processor time in 3 runs, every child process {children} s, the bench itself '
        '{own} s, {total} s in all, over {wall} s of wall time')


def write_log(folder, listed, children, own, wall, extra=''):
    folder.mkdir(parents=True)
    text = extra + LINE.format(listed=listed, children=children, own=own, total=f'{children + own:.1f}', wall=wall)
    (folder / 'command.log').write_text('power_mw = 2.7\n' + text + '\n')


def test_bench_time_reads_the_totals(tmp_path):
    write_log(tmp_path / 'spec/loop/tt', 100.0, 120.0, 30.0, 80.0)
    assert times.bench_time(tmp_path / 'spec/loop/tt/command.log') == (150.0, 80.0)


def test_bench_times_by_bench_and_corner(tmp_path):
    write_log(tmp_path / 'spec/loop/tt', 100.0, 120.0, 30.0, 80.0)
    write_log(tmp_path / 'spec/loop/ss', 10.0, 200.0, 40.0, 90.0)
    write_log(tmp_path / 'fault/lpf/spec/model/ff', 1.0, 6.0, 6.0, 20.0)
    found = times.bench_times(tmp_path)
    assert found == {('spec/loop', 'tt'): (150.0, 80.0), ('spec/loop', 'ss'): (240.0, 90.0),
                     ('fault/lpf/spec/model', 'ff'): (12.0, 20.0)}
    text = times.table(found)
    assert '| spec/loop |  | 4.0 / 1.5 | 2.5 / 1.3 | 6.5 |' in text
    assert text.splitlines()[-1].endswith('| 6.7 |')


def test_table_puts_each_figure_in_its_own_corner():
    text = times.table({('spec/vco', 'ss'): (600.0, 60.0), ('spec/vco', 'tt'): (60.0, 6.0)})
    assert text.splitlines()[0] == '| bench | ss | tt | processor in all |'
    assert text.splitlines()[2] == '| spec/vco | 10.0 / 1.0 | 1.0 / 0.1 | 11.0 |'


@pytest.mark.parametrize('text', ['', 'power_mw = 2.7\n',
                                  LINE.format(listed=1, children='x', own=1, total=2, wall=3) + '\n',
                                  2 * (LINE.format(listed=1, children=1.0, own=1.0, total=2.0, wall=3.0) + '\n')])
def test_bench_time_rejects_a_missing_garbled_or_repeated_total(tmp_path, text):
    (tmp_path / 'command.log').write_text(text)
    with pytest.raises(ValueError):
        times.bench_time(tmp_path / 'command.log')


def test_bench_times_reject_an_empty_run(tmp_path):
    with pytest.raises(ValueError):
        times.bench_times(tmp_path)
    (tmp_path / 'command.log').write_text(LINE.format(listed=1, children=1.0, own=1.0, total=2.0, wall=3.0))
    with pytest.raises(ValueError):
        times.bench_times(tmp_path)


def test_bench_times_add_the_samples_of_a_corner(tmp_path):
    write_log(tmp_path / 'spec/pump/tt', 1.0, 60.0, 0.0, 50.0)
    write_log(tmp_path / 'spec/pump/tt_sample_1', 1.0, 100.0, 20.0, 70.0)
    write_log(tmp_path / 'spec/pump/tt_sample_12', 1.0, 40.0, 0.0, 90.0)
    found = times.bench_times(tmp_path)
    assert found == {('spec/pump', 'tt'): (60.0, 50.0), ('spec/pump', 'tt samples'): (160.0, 90.0)}
