import pytest

from aurtx import bench, spice


@pytest.fixture(autouse=True)
def no_runs(monkeypatch):
    monkeypatch.setattr(spice, 'RUN_SECONDS', {})


def test_run_passes_quietly(capsys):
    bench.run(lambda: print('power_mw = 5.1'), 'vco')
    out, err = capsys.readouterr()
    assert out.splitlines()[0] == 'power_mw = 5.1'
    assert out.splitlines()[-1].startswith('ngspice took 0.0 s of processor time in 0 runs')
    assert err == ''


def test_run_prints_each_run_and_the_totals(capsys, monkeypatch):
    monkeypatch.setattr(spice, 'RUN_SECONDS', {'band0': 12.25, 'settling': 30.5})
    bench.run(lambda: None, 'vco')
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ['ngspice run band0: 12.2 s of processor time', 'ngspice run settling: 30.5 s of processor time']
    assert lines[2].startswith('ngspice took 42.8 s of processor time in 2 runs, every child process ')


def test_time_lines_add_children_and_own():
    lines = bench.time_lines({'a': 1.0, 'b': 3.0}, 10.0, 2.5, 7.0)
    assert lines[-1] == ('ngspice took 4.0 s of processor time in 2 runs, every child process 10.0 s, '
                         'the bench itself 2.5 s, 12.5 s in all, over 7.0 s of wall time')


@pytest.mark.parametrize('error', [RuntimeError('ngspice exited with status 1'), ValueError('no edges'),
                                   KeyError('v(out)'), FileNotFoundError('band3.txt')])
def test_run_exits_on_failure(capsys, error):
    def main():
        raise error

    with pytest.raises(SystemExit) as exit_info:
        bench.run(main, 'vco')
    assert exit_info.value.code == 1
    out, err = capsys.readouterr()
    assert out == ''
    assert err.splitlines()[-1].startswith('vco bench failed: ')
    assert 'ngspice took' in err


def test_run_passes_other_errors_on():
    def main():
        raise TypeError('a bench fault')

    with pytest.raises(TypeError):
        bench.run(main, 'cp')
