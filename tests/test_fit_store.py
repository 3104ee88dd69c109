import json
import threading
import time

import pytest

from aurtx import spice
from benches import characterise as module


def environment(tmp_path, netlist='xr a b r1\n', corner='tt', header='.temp 27\n'):
    (tmp_path / 'header.spice').write_text(header)
    (tmp_path / 'cells.spice').write_text(netlist)
    return spice.Environment(header=str(tmp_path / 'header.spice'), netlist=str(tmp_path / 'cells.spice'),
                             folder=str(tmp_path), corner=corner, vdd=1.8, temp=27.0)


@pytest.fixture
def calls(monkeypatch):
    made = []

    def fake(env, folder, seconds=None):
        made.append((env.corner, str(folder)))
        time.sleep(0.2)
        if seconds is not None:
            seconds['ring0'] = 12.5
        return {'corner': env.corner, 'made': len(made)}

    monkeypatch.setattr(module, 'characterise', fake)
    return made


def test_a_second_bench_reads_the_fit_of_the_first(tmp_path, calls):
    env = environment(tmp_path)
    first, second = {}, {}
    fit = module.shared_characterise(env, tmp_path / 'loop', first, store=tmp_path / 'store')
    again = module.shared_characterise(env, tmp_path / 'model', second, store=tmp_path / 'store')
    assert fit == again == {'corner': 'tt', 'made': 1}
    assert len(calls) == 1
    assert first == second == {'ring0': 12.5}


def test_benches_asking_at_once_make_one_fit(tmp_path, calls):
    env = environment(tmp_path)
    results = []
    threads = [threading.Thread(target=lambda name=name: results.append(
        module.shared_characterise(env, tmp_path / name, store=tmp_path / 'store'))) for name in ('loop', 'model')]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert results == [{'corner': 'tt', 'made': 1}] * 2


def test_another_circuit_or_corner_is_characterised_again(tmp_path, calls):
    store = tmp_path / 'store'
    module.shared_characterise(environment(tmp_path), tmp_path / 'a', store=store)
    module.shared_characterise(environment(tmp_path, netlist='* the cells of bench model\nxr a b r1\n'),
                               tmp_path / 'b', store=store)
    assert len(calls) == 1
    module.shared_characterise(environment(tmp_path, netlist='xr a b r2\n'), tmp_path / 'c', store=store)
    module.shared_characterise(environment(tmp_path, corner='ss'), tmp_path / 'd', store=store)
    module.shared_characterise(environment(tmp_path, header='.temp -40\n'), tmp_path / 'e', store=store)
    assert [corner for corner, _ in calls] == ['tt', 'tt', 'ss', 'tt']


def test_a_garbled_stored_fit_fails(tmp_path, calls):
    env = environment(tmp_path)
    store = tmp_path / 'store'
    module.shared_characterise(env, tmp_path / 'a', store=store)
    (made,) = store.glob('*.json')
    made.write_text(json.dumps({'fit': {}}))
    with pytest.raises(ValueError, match='lacks'):
        module.shared_characterise(env, tmp_path / 'b', store=store)
    made.write_text('{"fit": ')
    with pytest.raises(json.JSONDecodeError):
        module.shared_characterise(env, tmp_path / 'b', store=store)


def test_a_missing_netlist_fails(tmp_path, calls):
    env = environment(tmp_path)
    (tmp_path / 'cells.spice').unlink()
    with pytest.raises(FileNotFoundError):
        module.shared_characterise(env, tmp_path / 'a', store=tmp_path / 'store')
    assert calls == []
