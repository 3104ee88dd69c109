import argparse
import re
import sys
from pathlib import Path

SAMPLE = re.compile(r'_sample_\d+$')
TOTAL = re.compile(r'^ngspice took ([0-9.]+) s of processor time in (\d+) runs, every child process ([0-9.]+) s, '
                   r'the bench itself ([0-9.]+) s, ([0-9.]+) s in all, over ([0-9.]+) s of wall time$')


def bench_time(log):
    """Processor seconds in all and wall seconds of one bench run, from the totals line its log ends with."""
    found = [match for match in map(TOTAL.match, Path(log).read_text().splitlines()) if match]
    if len(found) != 1:
        raise ValueError(f'{log} holds {len(found)} lines of the bench totals, not one')
    return float(found[0].group(5)), float(found[0].group(6))


def bench_times(folder):
    """Processor and wall seconds of every bench run under a sign-off run folder, by folder and corner.

    Each run's command.log lies in a folder named for its corner, under the folder of its bench. The
    mismatch samples of a corner count as one run with their processor times added and the longest
    wall time, since they run side by side.
    """
    folder = Path(folder)
    logs = sorted(folder.glob('**/command.log'))
    if not logs:
        raise ValueError(f'no bench log under {folder}')
    times = {}
    for log in logs:
        relative = log.parent.relative_to(folder)
        if len(relative.parts) < 2:
            raise ValueError(f'{log} lies in no bench and corner folder')
        key = (str(relative.parent), SAMPLE.sub(' samples', relative.name))
        processor, wall = bench_time(log)
        if key in times:
            processor, wall = times[key][0] + processor, max(times[key][1], wall)
        times[key] = (processor, wall)
    return times


def table(times):
    """A markdown table of processor and wall minutes, a row a bench and a column a corner, with the totals."""
    corners = sorted({corner for _, corner in times}, key=lambda name: (len(name), name))
    benches = sorted({bench for bench, _ in times})
    lines = ['| bench | ' + ' | '.join(corners) + ' | processor in all |',
             '|---|' + '---|' * (len(corners) + 1)]
    for bench in benches:
        cells = []
        for corner in corners:
            value = times.get((bench, corner))
            cells.append('' if value is None else f'{value[0] / 60:.1f} / {value[1] / 60:.1f}')
        total = sum(value[0] for (name, _), value in times.items() if name == bench)
        lines.append(f'| {bench} | ' + ' | '.join(cells) + f' | {total / 60:.1f} |')
    whole = sum(value[0] for value in times.values())
    lines.append(f'| every bench | ' + ' | '.join('' for _ in corners) + f' | {whole / 60:.1f} |')
    return '\n'.join(lines)


def main():
    parser = argparse.ArgumentParser(description='processor and wall minutes of each bench run of a sign-off run')
    parser.add_argument('folders', nargs='+', type=Path)
    args = parser.parse_args()
    for folder in args.folders:
        print(f'{folder} (processor / wall minutes a run)')
        print(table(bench_times(folder)))


if __name__ == '__main__':
    try:
        main()
    except (OSError, ValueError) as error:
        print(f'times: {error}', file=sys.stderr)
        sys.exit(1)
