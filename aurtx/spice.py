import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# ngspice runs that a bench may have under way at once, each of them one thread
WORKERS = 4

# runs nested in side_by_side calls share this, so a bench never has more than WORKERS under way
_RUNNING = threading.BoundedSemaphore(WORKERS)

# processor seconds of every ngspice run of this process, by name, in the order the runs ended
RUN_SECONDS = {}
_RECORDING = threading.Lock()


@dataclass(frozen=True)
class Environment:
    header: str
    netlist: str
    folder: str
    corner: str
    vdd: float
    temp: float
    seed: int | None = None


def _variable(name):
    value = os.environ.get(name, '').strip()
    if not value:
        raise RuntimeError(f'{name} is not set')
    return value


def _number(name, kind=float):
    text = _variable(name)
    try:
        return kind(text)
    except ValueError:
        raise ValueError(f'{name} is not a number: {text!r}') from None


def environment():
    """Run settings from the SIGNOFF_* variables that signoff sets for a command bench."""
    seed = _number('SIGNOFF_SEED', int) if os.environ.get('SIGNOFF_SEED', '').strip() else None
    return Environment(
        header=_variable('SIGNOFF_HEADER'),
        netlist=_variable('SIGNOFF_NETLIST'),
        folder=_variable('SIGNOFF_DIR'),
        corner=_variable('SIGNOFF_CORNER'),
        vdd=_number('SIGNOFF_VDD'),
        temp=_number('SIGNOFF_TEMP'),
        seed=seed,
    )


# a failed .meas is left to measures(), so it is excluded here
ERROR_LINE = re.compile(
    r'^\s*error\b(?!\s*=)(?!:\s*measure\b)'
    r'|error:(?!\s*measure\b)'
    r'|timestep too small'
    r'|simulation\(s\) aborted'
    r'|could not find a valid modelname'
    r'|is not a valid .* line'
    r'|unknown subckt'
    r'|singular matrix',
    re.IGNORECASE,
)


def log_errors(log_path):
    """Lines of an ngspice log that show a failed or partly ignored run."""
    text = Path(log_path).read_text(errors='replace')
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run(deck_text, folder, name, seconds=None):
    """Write folder/name.sp, run it in ngspice batch mode and return the log path.

    seconds, when given, receives under name the processor time of this run's own
    ngspice process, which stays right while other runs overlap it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f'{name}.sp'
    log = folder / f'{name}.log'
    deck.write_text(deck_text)
    log.unlink(missing_ok=True)

    with _RUNNING:
        returncode, used = _processor_run(['ngspice', '-b', deck.name, '-o', log.name], folder)
    if returncode != 0:
        raise RuntimeError(f'ngspice exited with {returncode} on {deck}, see {log}')
    if not log.exists():
        raise RuntimeError(f'ngspice wrote no log for {deck}')

    _record(folder, name, used)
    errors = log_errors(log)
    if errors:
        raise RuntimeError(f'ngspice error in {log}: {errors[0]}')
    if seconds is not None:
        seconds[name] = used
    return str(log)


def _record(folder, name, used):
    """Keep a run's time under its path from the bench's folder, or its name where it runs elsewhere."""
    label = name
    base = os.environ.get('SIGNOFF_DIR')
    if base:
        try:
            label = (Path(folder).resolve() / name).relative_to(Path(base).resolve()).as_posix()
        except ValueError:
            label = name
    with _RECORDING:
        while label in RUN_SECONDS:
            label += "'"
        RUN_SECONDS[label] = used


def _processor_run(command, folder):
    """Exit code and processor seconds, user and system, of one child and whatever it waited for."""
    process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise

    # the child is reaped here, so Popen must not wait for it again
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def side_by_side(*calls):
    """Results of the calls in the order given, at most WORKERS of them running at once.

    Every call is let finish before a failure is raised, so no run is left
    writing into a folder. The first failure in the order given is raised, and
    any later one is printed to stderr first.
    """
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(call) for call in calls]
    failures = [future.exception() for future in futures if future.exception() is not None]
    for failure in failures[1:]:
        print(f'another run failed too: {failure}', file=sys.stderr)
    if failures:
        raise failures[0]
    return [future.result() for future in futures]


MEASURE_VALUE = re.compile(r'^\s*(\w+)\s*=\s*(\S+)(?:\s+\w+=\s*\S+)*\s*$')
MEASURE_FAILED = re.compile(r'^\s*error:\s*measure\s+(\w+)', re.IGNORECASE)


def measures(log_path, required=()):
    """Results of .meas and meas from an ngspice log, keyed by lower-case name.

    A measure that failed anywhere in the log maps to nan, because ngspice
    keeps and may print the stale value of a failed measure. A measure named
    in required that failed, is absent or is not finite raises RuntimeError.
    """
    results = {}
    failed = set()
    for line in Path(log_path).read_text(errors='replace').splitlines():
        match = MEASURE_FAILED.match(line)
        if match:
            failed.add(match.group(1).lower())
            continue
        match = MEASURE_VALUE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            results[name] = float(value)
        except ValueError:
            if value.lower() == 'failed':
                failed.add(name)

    for name in failed:
        results[name] = float('nan')

    for name in required:
        key = name.lower()
        if key not in results:
            raise RuntimeError(f'measure {name} is not in {log_path}')
        if not math.isfinite(results[key]):
            raise RuntimeError(f'measure {name} failed in {log_path}')
    return results
