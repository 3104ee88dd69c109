import math
import os
import sys
import threading
import time
from functools import partial
from pathlib import Path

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


# stands in for ngspice: a deck 'COUNT STATUS [FILE]' waits up to 30 s for FILE, counts to COUNT, writes its
# log and exits with STATUS
COUNTER = '''import sys
import time
from pathlib import Path

deck = Path(sys.argv[2]).read_text().split()
for _ in range(3000):
    if len(deck) < 3 or Path(deck[2]).exists():
        break
    time.sleep(0.01)
else:
    sys.exit(5)
total = 0
for step in range(int(deck[0])):
    total += step
Path(sys.argv[sys.argv.index('-o') + 1]).write_text('counted\\n')
sys.exit(int(deck[1]))
'''
SHORT, LONG = 2000000, 8000000


@pytest.fixture
def counter(tmp_path, monkeypatch):
    folder = tmp_path / 'bin'
    folder.mkdir()
    program = folder / 'ngspice'
    program.write_text(f'#!{sys.executable}\n{COUNTER}')
    program.chmod(0o755)
    monkeypatch.setenv('PATH', f'{folder}{os.pathsep}{os.environ["PATH"]}')
    return tmp_path


def test_run_times_each_run_by_its_own_process(counter):
    # the short run starts beside the long one and counts only once the long one has ended, so a time
    # taken from all children together would charge it with both and make it the longer
    for order in (('short', 'long'), ('long', 'short')):
        folder = counter / '_'.join(order)
        decks = {'short': f'{SHORT} 0 {folder / "long.log"}', 'long': f'{LONG} 0'}
        seconds = {}
        spice.side_by_side(*(partial(spice.run, decks[name], folder, name, seconds) for name in order))
        assert 0.1 < seconds['short'] / seconds['long'] < 0.5


def test_run_records_every_run_by_name(counter, monkeypatch):
    monkeypatch.setattr(spice, 'RUN_SECONDS', {})
    monkeypatch.setenv('SIGNOFF_DIR', str(counter))
    spice.run(f'{SHORT} 0', counter, 'ring')
    spice.run(f'{SHORT} 0', counter / 'b', 'ring')
    spice.run(f'{SHORT} 0', counter / 'b', 'ring')
    monkeypatch.delenv('SIGNOFF_DIR')
    spice.run(f'{SHORT} 0', counter / 'a', 'ring')
    assert list(spice.RUN_SECONDS) == ['ring', 'b/ring', "b/ring'", "ring'"]
    assert all(value > 0 for value in spice.RUN_SECONDS.values())


def test_side_by_side_keeps_the_order_given():
    released = threading.Event()

    def first():
        if not released.wait(timeout=30):
            raise RuntimeError('the second call never ran')
        return 'first'

    def second():
        released.set()
        return 'second'

    assert spice.side_by_side(first, second) == ['first', 'second']


def test_side_by_side_raises_a_failed_run_after_the_others_end(counter, capsys):
    calls = [partial(spice.run, f'{LONG} 0', counter, 'whole'), partial(spice.run, f'{SHORT} 3', counter, 'broken'),
             partial(spice.run, f'{SHORT} 4', counter, 'worse')]
    with pytest.raises(RuntimeError, match='exited with 3'):
        spice.side_by_side(*calls)
    assert (counter / 'whole.log').read_text() == 'counted\n'
    assert 'exited with 4' in capsys.readouterr().err


def test_run_records_no_time_for_a_failed_run(counter):
    seconds = {}
    with pytest.raises(RuntimeError, match='exited with 2'):
        spice.run(f'{SHORT} 2', counter, 'broken', seconds)
    assert seconds == {}


def test_nested_runs_share_the_workers(tmp_path, monkeypatch):
    lock = threading.Lock()
    running, most = [0], [0]

    def fake_run(command, folder):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        (Path(folder) / command[-1]).write_text('done\n')
        with lock:
            running[0] -= 1
        return 0, 0.0

    monkeypatch.setattr(spice, '_processor_run', fake_run)
    lanes = [partial(spice.side_by_side, *(partial(spice.run, '', tmp_path / f'lane{lane}', f'run{index}')
                                           for index in range(3))) for lane in range(3)]
    spice.side_by_side(*lanes)
    assert most[0] == spice.WORKERS
