import resource
import sys
import time

from aurtx import spice


def processor_seconds(who):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def time_lines(runs, children, own, wall):
    """The processor time of each ngspice run by name, then the bench's totals."""
    listed = sum(runs.values())
    lines = [f'ngspice run {name}: {value:.1f} s of processor time' for name, value in runs.items()]
    lines.append(f'ngspice took {listed:.1f} s of processor time in {len(runs)} runs, every child process '
                 f'{children:.1f} s, the bench itself {own:.1f} s, {children + own:.1f} s in all, '
                 f'over {wall:.1f} s of wall time')
    return lines


def run(main, name):
    """Call a bench's main, and when a simulation or measurement fails print why and exit with status 1.

    The processor time of every ngspice run and the bench's totals are printed after main, whether it
    passed or failed.
    """
    began = time.time()
    failure = None
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        failure = error
    finally:
        lines = time_lines(spice.RUN_SECONDS, processor_seconds(resource.RUSAGE_CHILDREN),
                           processor_seconds(resource.RUSAGE_SELF), time.time() - began)
        print('\n'.join(lines), file=sys.stderr if failure else sys.stdout)
    if failure is not None:
        print(f'{name} bench failed: {failure}', file=sys.stderr)
        sys.exit(1)
