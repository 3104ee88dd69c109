import math

import pytest

from aurtx import spice

SETTINGS = {
    'SIGNOFF_HEADER': '/runs/tt/header.spice',
    'SIGNOFF_NETLIST': '/runs/tt/netlist.spice',
    'SIGNOFF_DIR': '/runs/tt',
    'SIGNOFF_CORNER': 'tt',
    'SIGNOFF_VDD': '1.8',
    'SIGNOFF_TEMP': '-40',
}

DIVIDER = '''resistor divider
.option method=trap
v1 a 0 1.8
r1 a b 1k
r2 b 0 2k
.tran 1n 20n
.meas tran vb avg v(b) from=1n to=20n
.meas tran never when v(b)=5 rise=1
.control
set num_threads=1
run
.endc
.end
'''


@pytest.fixture
def settings(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv('SIGNOFF_SEED', raising=False)


def test_environment(settings):
    run = spice.environment()
    assert (run.header, run.netlist, run.folder) == ('/runs/tt/header.spice', '/runs/tt/netlist.spice', '/runs/tt')
    assert (run.corner, run.vdd, run.temp, run.seed) == ('tt', 1.8, -40.0, None)


@pytest.mark.parametrize('name', sorted(SETTINGS))
def test_environment_names_missing(settings, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(RuntimeError, match=name):
        spice.environment()


@pytest.mark.parametrize('name', ['SIGNOFF_VDD', 'SIGNOFF_TEMP', 'SIGNOFF_SEED'])
def test_environment_rejects_garbled(settings, monkeypatch, name):
    monkeypatch.setenv(name, '1.8 V')
    with pytest.raises(ValueError, match=name):
        spice.environment()


def test_run_divider(tmp_path):
    log = spice.run(DIVIDER, tmp_path, 'divider')
    assert (tmp_path / 'divider.sp').is_file()
    results = spice.measures(log, required=['vb'])
    assert results['vb'] == pytest.approx(1.2, rel=1e-6)
    assert math.isnan(results['never'])
    for name in ['never', 'absent']:
        with pytest.raises(RuntimeError, match=name):
            spice.measures(log, required=[name])


@pytest.mark.parametrize('line, broken', [('r1 a b 1k', 'r1 a b'), ('r2 b 0 2k', 'x2 b 0 nowhere')])
def test_run_rejects_broken_deck(tmp_path, line, broken):
    deck = DIVIDER.replace(line, broken)
    with pytest.raises(RuntimeError):
        spice.run(deck, tmp_path, 'broken')


@pytest.mark.parametrize('line, error', [
    ('Error: unknown subckt: x1 a b nosuch', True),
    ("Warning: 'r1 a b' is not a valid resistor instance line, ignored!", True),
    ('doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1e-21', True),
    ('tran simulation(s) aborted', True),
    ('Error: measure  never  when(WHEN) : out of interval', False),
    ('error_ps            =  1.200000e-11', False),
    ('vb                  =  1.200000e+00 from=  1.000000e-09 to=  2.000000e-08', False),
])
def test_log_errors(tmp_path, line, error):
    log = tmp_path / 'run.log'
    log.write_text(f'Circuit: check\n{line}\n')
    assert bool(spice.log_errors(log)) == error
