import json
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aurtx import bench

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / 'benches' / 'logic'
RTL = ROOT / 'rtl'
CORNERS = ('tt', 'ss', 'ff')
FITS = {corner: ROOT / 'tests' / 'cases' / f'fit_{corner}.json' for corner in CORNERS}
BUILD = ROOT / 'build' / 'logic'
TOP = 'aurtx_ctrl'

SCENARIO_MODULE = 'scenarios'
PROBE_MODULE = 'probe'


def sources(rtl=None):
    files = sorted(RTL.glob('*.sv')) if rtl is None else [Path(path) for path in rtl]
    if not any(path.stem == TOP for path in files):
        raise RuntimeError(f'no {TOP}.sv among the RTL files')
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise RuntimeError(f'missing RTL files: {", ".join(missing)}')
    return files


def _runner(build_dir, rtl=None):
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir).resolve()
    for path in (str(ROOT), str(TESTS)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner('icarus')
    try:
        runner.build(sources=sources(rtl), hdl_toplevel=TOP, build_dir=build_dir, timescale=('1ns', '1ps'),
                     always=True, log_file=build_dir / 'build.log')
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise RuntimeError(f'the RTL does not build under Icarus ({error}), see {build_dir}/build.log') from None
    return runner


def _simulate(runner, build_dir, module, environment):
    """Run one cocotb module; returns (tests, failed) from its results file."""
    from cocotb_tools.runner import get_results

    build_dir = Path(build_dir).resolve()
    results = build_dir / f'{module}.xml'
    results.unlink(missing_ok=True)
    exited = None
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=build_dir,
                    extra_env=environment, results_xml=str(results),
                    log_file=build_dir / f'{module}.log')
    except (subprocess.CalledProcessError, SystemExit) as error:
        exited = error
    if not results.is_file():
        raise RuntimeError(f'the cocotb simulation of {module} left no results ({exited}), see {build_dir}/{module}.log')
    tests, failed = get_results(results)

    # Under pytest the runner exits on a failed test, so an exit counts as a
    # crash only when the results hold no failure.
    if exited is not None and failed == 0:
        raise RuntimeError(f'the cocotb simulation of {module} failed ({exited}), see {build_dir}/{module}.log')
    return tests, failed


def scenarios(fit, build_dir):
    """Run every scenario; returns (scenarios run, scenarios failed)."""
    if not Path(fit).is_file():
        raise RuntimeError(f'no fit file {fit}')
    runner = _runner(build_dir)
    tests, failed = _simulate(runner, build_dir, SCENARIO_MODULE, {'LOGIC_FIT': str(Path(fit).resolve())})
    if tests == 0:
        raise RuntimeError('no scenario ran')
    return tests, failed


def parse_count(text, name):
    """The count printed as 'name = N'; a missing, repeated or garbled line is an error."""
    lines = [line for line in text.splitlines() if line.split('=')[0].strip() == name]
    if len(lines) != 1:
        raise ValueError(f'{len(lines)} lines print {name}')
    match = re.fullmatch(rf'{name} = (\d+)', lines[0].strip())
    if not match:
        raise ValueError(f'unreadable line: {lines[0]!r}')
    return int(match.group(1))


def reset_test(build_dir, rtl=None):
    """Compile and run the Icarus reset test; returns the count of unknown output bits."""
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / 'reset_tb.vvp'
    compile_command = ['iverilog', '-g2012', '-o', str(image), '-s', 'reset_tb', str(TESTS / 'reset_tb.sv'),
                       *map(str, sources(rtl))]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f'the reset test does not compile: {compiled.stderr.strip()}')
    ran = subprocess.run(['vvp', '-n', str(image)], capture_output=True, text=True)
    (build_dir / 'reset_tb.log').write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f'the reset test exited with status {ran.returncode}')
    return parse_count(ran.stdout, 'reset_unknowns')


def cold_start(fit_path, nsel, rtl=None):
    """Cold start of the RTL around the model of one fit.

    Returns the time from reset release to the lock pin in us (None without
    lock), the band on the pins at lock, and the cal_fail pin.
    """
    if nsel not in (0, 1, 2):
        raise ValueError(f'nsel {nsel} is not 0, 1 or 2')
    if not Path(fit_path).is_file():
        raise ValueError(f'no fit file {fit_path}')
    BUILD.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=BUILD, prefix='cold_start_') as build_dir:
        result = Path(build_dir) / 'cold_start.json'
        runner = _runner(build_dir, rtl)
        environment = {'LOGIC_FIT': str(Path(fit_path).resolve()), 'LOGIC_NSEL': str(nsel), 'LOGIC_RESULT': str(result)}
        tests, failed = _simulate(runner, build_dir, PROBE_MODULE, environment)
        if tests != 1 or failed or not result.is_file():
            raise RuntimeError(f'the cold start at nsel {nsel} did not finish')
        return json.loads(result.read_text())


def every_fit(fits, work):
    """Every scenario around each fit, the fits side by side, each in a build folder of its own.

    Returns {corner: (scenarios run, scenarios failed)}; a fit whose run
    cannot finish fails the whole call.
    """
    if not fits:
        raise ValueError('no fit to run the scenarios around')
    with ThreadPoolExecutor(max_workers=len(fits)) as pool:
        runs = {corner: pool.submit(scenarios, fit, Path(work) / f'cocotb_{corner}') for corner, fit in fits.items()}
        return {corner: run.result() for corner, run in runs.items()}


def totals(results):
    """Scenario runs and failures over every fit: each scenario runs once around each fit, and every run counts."""
    if not results:
        raise ValueError('no fit was run')
    return sum(tests for tests, _ in results.values()), sum(failed for _, failed in results.values())


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    work = Path(os.environ.get('SIGNOFF_DIR', BUILD))
    unknowns = reset_test(work / 'reset')
    results = every_fit(FITS, work)
    for corner, (tests, failed) in results.items():
        print(f'{corner}: {tests} scenarios, {failed} failed, around {FITS[corner].relative_to(ROOT)}')
    tests, failed = totals(results)
    print(f'failures = {failed}')
    print(f'scenarios = {tests}')
    print(f'the scenarios count every scenario once around each of the {len(results)} fits')
    print(f'reset_unknowns = {unknowns}')


if __name__ == '__main__':
    bench.run(main, 'logic')
