import pytest

from aurtx import bench


def test_run_passes_quietly(capsys):
    bench.run(lambda: print('power_mw = 5.1'), 'vco')
    assert capsys.readouterr() == ('power_mw = 5.1\n', '')


@pytest.mark.parametrize('error', [RuntimeError('ngspice exited with status 1'), ValueError('no edges'),
                                   KeyError('v(out)'), FileNotFoundError('band3.txt')])
def test_run_exits_on_failure(capsys, error):
    def main():
        raise error

    with pytest.raises(SystemExit) as exit_info:
        bench.run(main, 'vco')
    assert exit_info.value.code == 1
    assert capsys.readouterr().err.startswith('vco bench failed: ')


def test_run_passes_other_errors_on():
    def main():
        raise TypeError('a bench fault')

    with pytest.raises(TypeError):
        bench.run(main, 'cp')
