import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path

from aurtx import records

ERROR_LINE = re.compile(r'error|fail|traceback|exited with|terminated|timed out', re.IGNORECASE)
# signoff sim also exits with 1 when a row misses, so a failed bench is told by its own line
BENCH_FAILED = re.compile(r'the command of bench \S+ exited with|timed out', re.IGNORECASE)
TIME_KEYS = ('exit', 'wall', 'user', 'system')
TIME_EXITED = re.compile(r'^Command exited with non-zero status \d+$')
TIME_SIGNAL = re.compile(r'^Command terminated by signal (\d+)$')
PLACE_SETTING = re.compile(r'^(\w+?)[=_](-?[\d.]+(?:e-?\d+)?)$')
SCHEMATIC_SUFFIX = '.schematic.spice'

# signoff sim prints a row as: row NAME, VERDICT: WORST UNIT (LIMITS) at PLACE[; N values from A to B[, M outside]]
VERDICT_LINE = re.compile(r'^row (\w[\w.+-]*), ([^:]+): (.*)$')
VERDICT = re.compile(r'^(not measured|measured|met|missed)(?: on the schematic)?$')
WORST = re.compile(r'^(\S+)(?: .+?)? \((?:at least \S+(?:, at most \S+)?|at most \S+|no limit)\) at (.+?)'
                   r'(?:; (\d+) values from \S+ to \S+(?:, \d+ outside)?)?$')
NOT_MEASURED = 'not measured'


@dataclass(frozen=True)
class Verdict:
    printed: str
    word: str
    worst: float | None


@dataclass
class Run:
    bench: str
    corner: str
    signal: int | None
    wall_s: float
    cpu_s: float
    netlists: str
    figures: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)
    values: list = field(default_factory=list)
    verdicts: dict = field(default_factory=dict)
    error: str | None = None
    own: dict = field(default_factory=dict)

    @property
    def failed(self):
        return self.error is not None


def read_time(path):
    """Exit status, signal, wall and CPU seconds from the file that /usr/bin/time wrote for a run."""
    values, signal = {}, None
    for line in Path(path).read_text().splitlines():
        if not line.strip() or TIME_EXITED.match(line):
            continue
        match = TIME_SIGNAL.match(line)
        if match:
            signal = int(match.group(1))
            continue
        key, _, value = line.partition(' ')
        if key not in TIME_KEYS or key in values:
            raise ValueError(f'{path}: unexpected line {line!r}')
        values[key] = float(value)
    missing = [key for key in TIME_KEYS if key not in values]
    if missing:
        raise ValueError(f'{path} lacks {", ".join(missing)}, so the run may not have ended')
    return int(values['exit']), signal, values['wall'], values['user'] + values['system']


def read_netlists(folder):
    """The cells that a run simulated, as schematic or extracted, from the netlists that signoff sim wrote."""
    schematic, extracted = [], []
    paths = sorted(Path(folder).glob('*.spice'))
    if not paths:
        raise FileNotFoundError(f'{folder} holds no netlist')
    for path in paths:
        if path.name.endswith(SCHEMATIC_SUFFIX):
            schematic.append(path.name.removesuffix(SCHEMATIC_SUFFIX))
            continue
        with open(path, errors='replace') as handle:
            first = handle.readline()
        if 'extracted' not in first:
            raise ValueError(f'{path} is neither a schematic nor marked as extracted')
        extracted.append(path.name.removesuffix('.spice'))
    parts = []
    if extracted:
        parts.append('extracted ' + ', '.join(extracted))
    if schematic:
        parts.append('schematic ' + ', '.join(schematic))
    return '; '.join(parts)


def read_verdicts(path, log, values):
    """signoff sim's verdict on each row that its log names, checked against the (row, place, value) of values.csv."""
    verdicts = {}
    for number, line in enumerate(log, start=1):
        if not line.startswith('row '):
            continue
        match = VERDICT_LINE.match(line)
        verdict = match and VERDICT.match(match.group(2))
        if not verdict:
            raise ValueError(f'{path}:{number}: unreadable verdict {line!r}')
        name, printed, text = match.groups()
        if name in verdicts:
            raise ValueError(f'{path}:{number}: {name} is given a verdict twice')
        found = {where: value for row, where, value in values if row == name}

        if verdict.group(1) == NOT_MEASURED:
            if found:
                raise ValueError(f'{path}:{number}: {name} is not measured, yet values.csv gives it values')
            verdicts[name] = Verdict(printed, NOT_MEASURED, None)
            continue

        # the worst value is printed with 7 digits, as f'{value:.7g}' of the figure that values.csv holds in full
        worst = WORST.match(text)
        if not worst:
            raise ValueError(f'{path}:{number}: unreadable worst value {text!r}')
        value, where, count = worst.groups()
        if where not in found or f'{found[where]:.7g}' != value or int(count or 1) != len(found):
            raise ValueError(f'{path}:{number}: {name} at {where} is {value} of {count or 1} values, '
                             f'which values.csv does not give')
        verdicts[name] = Verdict(printed, verdict.group(1), found[where])

    unjudged = list(dict.fromkeys(name for name, _, _ in values if name not in verdicts))
    if unjudged:
        raise ValueError(f'{path} gives no verdict for {", ".join(unjudged)}, which values.csv gives values')
    return verdicts


def where_label(run, where):
    """The part of a run's place beyond its crossing's own conditions, such as temp=-40, or an empty string."""
    settings = []
    for setting in where.removeprefix(run.corner).replace(' ', '\n').splitlines():
        setting = setting.strip(' _')
        match = PLACE_SETTING.match(setting)
        if match and match.group(1) in run.own and float(match.group(2)) == float(run.own[match.group(1)]):
            continue
        if setting:
            settings.append(setting)
    return ' '.join(settings)


def read_run(runs, bench, corner, own=None):
    """One run of a bench at a corner, from its folder, its signoff sim log and its time file.

    own holds the crossing's conditions (temp, vdd), so that a run held at them reads as the crossing itself.
    """
    name = f'{bench}-{corner}'
    folder = Path(runs) / name
    if not folder.is_dir():
        raise FileNotFoundError(f'run folder {folder} is missing')
    exit_status, signal, wall, cpu = read_time(Path(runs) / f'{name}.time')
    log_path = Path(runs) / f'{name}.log'
    log = [line.strip() for line in log_path.read_text(errors='replace').splitlines()]
    run = Run(bench, corner, signal, wall, cpu, read_netlists(folder / 'netlists'), own=dict(own or {}))

    values = folder / 'spec' / 'values.csv'
    if values.exists():
        run.values = [(row, where, value.number)
                      for (row, where), value in records.read_values(values, allow_nan=True).items()]
    elif signal is None:
        raise FileNotFoundError(f'{values} is missing from a run that was not killed')
    run.verdicts = read_verdicts(log_path, log, run.values)

    # folders are named as values.csv names the place, with spaces and = as underscores
    places = {where.replace(' ', '_').replace('=', '_'): where for _, where, _ in run.values}
    for path in sorted((folder / 'spec' / bench).glob('*/command.log')):
        where = places.get(path.parent.name, path.parent.name)
        run.figures[where], run.lines[where] = records.read_command_log(path, allow_nan=True)

    printed = any(run.figures.values())
    if signal is not None or not printed or any(BENCH_FAILED.search(line) for line in log):
        run.error = (first_error(*run.lines.values(), log)
                     or (f'killed by signal {signal}' if signal is not None else None)
                     or ('no figures printed' if not printed else f'signoff sim exited with {exit_status}'))
    return run


def first_error(*groups):
    for lines in groups:
        for line in lines:
            if ERROR_LINE.search(line):
                return line
    return None


def row_values(run, row):
    """(place, value) of a row in a run, empty where the run has no value for it."""
    return [(where_label(run, where), value) for name, where, value in run.values if name == row.name]


def outcome(run, rows):
    """The run in a few words: failed, the verdict of rows all met, or the other rows by verdict with their worst."""
    if run.failed:
        return f'failed: {run.error}'
    bench_rows = [row for row in rows if row.bench == run.bench]
    if not bench_rows:
        return 'ran, no rows'

    met, unmet = [], {}
    for row in bench_rows:
        verdict = run.verdicts.get(row.name)
        if verdict and verdict.word == 'met':
            met.append(verdict.printed)
            continue
        text = row.name + (f' {verdict.worst:g}' if verdict and verdict.worst is not None else '')
        unmet.setdefault(verdict.printed if verdict else 'no verdict', []).append(
            text + (' (stretch)' if row.stretch else ''))
    words = [f'{printed}: {", ".join(names)}' for printed, names in unmet.items()]
    return '; '.join(words) or ', '.join(dict.fromkeys(met))


def value_cell(run, row):
    verdict = run.verdicts.get(row.name)
    printed = verdict.printed if verdict else 'no verdict'
    values = '; '.join((f'{place}: ' if place else '') + f'{value:g}' for place, value in row_values(run, row))
    return f'{printed}: {values}' if values else printed


def heading(text, underline):
    return [text, underline * len(text), '']


def moved_runs(bench, runs):
    """A sentence for the crossings at which a bench ran only at conditions that its rows set, if any."""
    moved = {}
    for run in runs:
        places = [where_label(run, where) for where in run.figures]
        if places and all(places):
            moved.setdefault(', '.join(places), []).append(run.corner)
    text = []
    for places, corners in moved.items():
        where = 'every crossing' if len(corners) == len(runs) > 1 else ' and '.join(
            [', '.join(corners[:-1]), corners[-1]] if len(corners) > 1 else corners)
        text.append(f'At {where} the {bench} bench ran only at {places}, which its rows set, '
                    f'and not at the crossing\'s own conditions.')
    return text + ([''] if text else [])


def bench_section(bench, runs, rows, names):
    text = heading(bench, '-')
    text += [f'Netlists: {runs[0].netlists}.', '']

    bench_rows = [row for row in rows if row.bench == bench]
    if bench_rows:
        text += records.list_table(['row', 'from', 'limit', *names], [
            [row.name + (' (stretch)' if row.stretch else ''), row.origin, row.limit(),
             *(value_cell(run, row) for run in runs)]
            for row in bench_rows
        ])

    places = list(dict.fromkeys(where_label(run, where) for run in runs for where in run.figures))
    figures = list(dict.fromkeys(name for run in runs for printed in run.figures.values() for name in printed))
    lines = []
    for place in places:
        for figure in figures:
            cells = []
            for run in runs:
                printed = {where_label(run, where): values for where, values in run.figures.items()}
                cells.append(printed.get(place, {}).get(figure, ''))
            if any(cells):
                lines.append([f'``{figure}``' + (f' ({place})' if place else ''), *cells])
    if lines:
        text += records.list_table(['figure', *names], lines)

    for run in runs:
        if run.failed:
            text += [f'At {run.corner} the bench failed with ``{run.error}``.', '']
    for run in runs:
        printed = [line for lines in run.lines.values() for line in lines if line != run.error]
        if printed:
            text += [f'Further lines printed at {run.corner}:', '']
            text += [f'- {line}' for line in printed] + ['']
    return text


def render(config, commit, command, crossings, runs, rows):
    """The crossings page from the runs, benches in the order of runs and corners in the order of crossings."""
    names = [corner['name'] for corner in crossings]
    by_key = {(run.bench, run.corner): run for run in runs}
    benches = list(dict.fromkeys(run.bench for run in runs))
    missing = [f'{bench}-{name}' for bench in benches for name in names if (bench, name) not in by_key]
    if missing:
        raise ValueError(f'no run for {", ".join(missing)}')

    text = [
        '.. generated by benches/crossings.py from the run folders of make crossings, not edited by hand',
        '',
        *heading('Corner crossings', '='),
        f'The shortest bench of each block, and the model bench with its own characterisation, was run once at each '
        f'crossing below, outside the sign-off, '
        f'on commit {commit}. ``{command}`` ran ``signoff sim {config} BENCH --corner CROSSING --at temp=T`` '
        f'into one folder a run, with T the crossing\'s own temperature so that a row stated at another '
        f'temperature is held at the crossing\'s, and benches/crossings.py wrote this page from those folders. '
        f'Because ``signoff sim`` holds every row of the configuration at whatever corner it is given, '
        f'each row whose figure a bench prints is judged at every crossing. A row\'s verdict at a crossing is the one '
        f'that ``signoff sim`` printed for it, over every place at which it ran, ahead of its values from the run\'s '
        f'``spec/values.csv``. The command calls every figure of this configuration schematic, so each bench names '
        f'the netlists that its runs read.',
        '',
    ]
    text += records.list_table(['crossing', 'process', 'vdd (V)', 'temperature (C)', 'resistors, capacitors'], [
        [corner['name'], corner['process'], f'{corner["vdd"]:g}', f'{corner["temp"]:g}',
         f'{corner.get("res", "typical")}, {corner.get("cap", "typical")}']
        for corner in crossings
    ])

    text += heading('Results', '-')
    text += records.list_table(['bench', *names], [
        [bench, *(outcome(by_key[bench, name], rows) for name in names)] for bench in benches
    ])
    for bench in benches:
        text += moved_runs(bench, [by_key[bench, name] for name in names])
    text += ['Minutes of wall clock and of CPU (user and system, ngspice included) for each run:', '']
    text += records.list_table(['bench', *names], [
        [bench, *(f'{by_key[bench, name].wall_s / 60:.1f}, {by_key[bench, name].cpu_s / 60:.1f}' for name in names)]
        for bench in benches
    ])

    for bench in benches:
        text += bench_section(bench, [by_key[bench, name] for name in names], rows, names)
    return '\n'.join(text).rstrip('\n') + '\n'


def commit_text():
    """The short commit, with the tracked files that differ from it."""
    commit = records.git_commit()
    changed = records.changed_files()
    if changed:
        commit += ' with uncommitted changes to ' + ', '.join(f'``{path}``' for path in changed)
    return commit


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('config')
    parser.add_argument('runs', type=Path)
    parser.add_argument('output', type=Path)
    parser.add_argument('--benches', nargs='+', required=True)
    parser.add_argument('--corners', nargs='+', required=True)
    parser.add_argument('--command', default='make -j3 crossings', help='the command that made the runs')
    parser.add_argument('--commit', help='the commit that the runs were made on, by default the current one '
                                         'with its uncommitted files')
    args = parser.parse_args()

    configuration = records.read_configuration(args.config)
    known = {corner['name']: corner for corner in configuration.corners}
    unknown = [name for name in args.corners if name not in known]
    if unknown:
        raise SystemExit(f'corners not in {args.config}: {", ".join(unknown)}')
    runs = [read_run(args.runs, bench, corner, {name: known[corner][name] for name in ('temp', 'vdd')})
            for bench in args.benches for corner in args.corners]
    crossings = [known[name] for name in args.corners]
    commit = args.commit or commit_text()
    args.output.write_text(render(args.config, commit, args.command, crossings, runs, configuration.rows))


if __name__ == '__main__':
    main()
