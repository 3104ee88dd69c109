import argparse
import fnmatch
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from aurtx import records

STRETCH_NOTE = re.compile(r'^stretch row (\w+), (\w+)')
NOT_RUN_NOTE = re.compile(r'^not run, as no row uses them: (.+)$')
REPORT_KEYS = ('name', 'verdict', 'figures', 'checks')

# A configuration of kind models calls every figure schematic, so there the bench decides
# what was simulated. Every bench that includes the drawn cell runs its extracted netlist.
BENCH_KINDS = {
    'model': 'model',
    'margin': 'model',
    'loop': 'schematic, extracted pfdcp',
    'gate': 'schematic, extracted pfdcp',
    'pfd': 'extracted',
    'pump': 'extracted',
    'pfdcp': 'extracted',
    'vco': 'schematic',
    'ifix': 'schematic',
    'div': 'schematic',
    'iref': 'schematic',
    'cp': 'schematic',
    'logic': 'RTL',
    'flow': 'the flow',
}

# block, bench, printed figure, factor to mW. The iref bench holds no row of the sign-off, which
# therefore does not run it, so the bias and reference currents have no figure of their own here.
POWER = (
    ('whole locked loop at 800 MHz into 250 fF', 'loop', 'power_mw', 1.0),
    ('ring oscillator and its converter near 800 MHz', 'vco', 'power_mw', 1.0),
    ('dividers and output gate into 250 fF', 'div', 'power_mw', 1.0),
    ('controller, the flow\'s estimate', 'flow', 'power_mw', 1.0),
)

# figure, event, unit
GATE_EVENTS = (
    ('enable_open_ns', 'clk_en rise to the first output edge', 'ns'),
    ('disable_close_ns', 'clk_en fall to the last output edge on a disable', 'ns'),
    ('band_close_ns', 'clk_en fall to the last output edge on a band write', 'ns'),
    ('band_margin_ns', 'last output edge to the first band pin change', 'ns'),
    ('lor_after_stop_ns', 'last reference edge to the loss-of-reference flag', 'ns'),
    ('refstop_close_ns', 'clk_en fall to the last output edge after the reference stops', 'ns'),
    ('lowest_mhz_before_gate', 'lowest output frequency from the last reference edge to the closed gate', 'MHz'),
    ('refstop_vctrl_drop_mv', 'fall of vctrl over the same time', 'mV'),
)

GATE = 'gate'
AREA_FIGURE = 'pfdcp.area_um2'


class DatasheetError(Exception):
    pass


@dataclass
class Run:
    configuration: records.Configuration
    folder: Path
    report: dict
    values: dict

    @property
    def name(self):
        return self.report['name']


def read_report(folder):
    path = Path(folder) / 'report.json'
    if not path.is_file():
        raise DatasheetError(f'{path} is missing')
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f'{path} is not valid JSON: {error}') from None
    missing = [key for key in REPORT_KEYS if key not in report]
    if missing:
        raise DatasheetError(f'{path} lacks {", ".join(missing)}')
    for name, check in report['checks'].items():
        if 'status' not in check or not isinstance(check.get('seconds'), (int, float)):
            raise DatasheetError(f'{path}: check {name} lacks its status or seconds')
    return report


def read_run(configuration_path, folder, root=Path('.')):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f'run folder {folder} is missing')
    configuration = records.read_configuration(configuration_path, root)
    return Run(configuration, folder, read_report(folder), records.read_values(folder / 'spec' / 'values.csv'))


def split_place(where, corners):
    """A values.csv place as its corner and the rest (ss temp=-40 gives ss and temp=-40).

    A statistic over mismatch samples follows the corner after a comma (tt, sigma of 20
    samples), and is returned as the third part, since it names how the figure was taken
    and not where."""
    match = re.match(r'([^\s,]+)(,?)\s*(.*)$', where)
    corner = match.group(1) if match else ''
    if corner not in corners:
        raise DatasheetError(f'place {where!r} starts with no corner of the configuration')
    rest = match.group(3).strip()
    if match.group(2):
        if not rest:
            raise DatasheetError(f'place {where!r} has a comma and no statistic after it')
        return corner, '', rest
    return corner, rest, ''


def number(value):
    return f'{value:g}'


def check_items(report, check):
    if check not in report['checks']:
        raise DatasheetError(f'report {report["name"]} has no {check} check')
    return {item['name']: item for item in report['checks'][check].get('items', [])}


def table_statuses(path, row):
    """Statuses that spec/table.md gives a row, found by its about text or its name."""
    if not path.is_file():
        return []
    statuses = []
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip('|').split('|')]
        if len(cells) == 8 and cells[0] in (row.about or row.name, row.name):
            statuses.append(cells[7])
    return statuses


def stretch_result(run, row):
    """A stretch row gates nothing, so the run gives its verdict in a note, or else in its table."""
    for note in run.report['checks']['spec'].get('notes', []):
        match = STRETCH_NOTE.match(note)
        if match and match.group(1) == row.name:
            if match.group(2) not in ('met', 'missed'):
                raise DatasheetError(f'stretch row {row.name} reads {match.group(2)!r}')
            return f'{match.group(2)} (stretch)'

    words = {status.split()[0] if status else '' for status in table_statuses(run.folder / 'spec' / 'table.md', row)}
    if len(words) == 1 and words <= {'met', 'missed'}:
        return f'{words.pop()} (stretch)'
    raise DatasheetError(f'report {run.name} has no single verdict for stretch row {row.name}')


def row_result(run, row):
    """met or missed as the run judged the row."""
    if row.stretch:
        return stretch_result(run, row)

    item = check_items(run.report, 'spec').get(row.name)
    if item is None:
        raise DatasheetError(f'report {run.name} has no spec item {row.name}')
    if item.get('status') == 'pass':
        return 'met'
    if item.get('status') == 'fail':
        return 'missed, pending' if item.get('pending') else 'missed'
    if item.get('status') == 'error' and item.get('pending'):
        # the run measured the row but could not judge it, as with a configuration it could not read
        return 'not judged, an error of the run, pending'
    raise DatasheetError(f'spec item {row.name} of report {run.name} has status {item.get("status")!r}')


def row_kind(run, row, netlists):
    """model, schematic, extracted or the flow, for the figures of one row."""
    if row.bench not in BENCH_KINDS:
        raise DatasheetError(f'bench {row.bench} of row {row.name} has no kind')
    if run.configuration.kind != 'models':
        if 'configured' in netlists:
            raise DatasheetError(f'{row.name} is read on a configured netlist, which only a run of kind models gives')
        return 'extracted' if netlists == {'layout'} else 'schematic'
    kind = BENCH_KINDS[row.bench]
    if 'layout' in netlists and 'extracted' not in kind:
        raise DatasheetError(f'{row.name} is read on a layout, but bench {row.bench} simulates no drawn cell')
    return kind


def row_places(run, row):
    """A row's figures by place, with a statistic's place counted at its corner, and the statistic."""
    found, statistics = {}, set()
    for (name, where), value in run.values.items():
        if name != row.name:
            continue
        corner, rest, statistic = split_place(where, run.configuration.corner_names)
        place = corner if statistic else where
        if place in found:
            raise DatasheetError(f'row {row.name} has two figures at {place}')
        found[place] = value
        if statistic:
            statistics.add(statistic)
    if len(statistics) > 1:
        raise DatasheetError(f'row {row.name} is read as {" and as ".join(sorted(statistics))}')
    return found, statistics.pop() if statistics else ''


def places_of(run, rows):
    """Corners first, then every other place that a row was read at, in the order met."""
    places = list(run.configuration.corner_names)
    for row in rows:
        for where in row_places(run, row)[0]:
            if where not in places:
                places.append(where)
    return places


def rows_table(run, rows):
    places = places_of(run, rows)
    lines = []
    for row in rows:
        found, statistic = row_places(run, row)
        if not found:
            raise DatasheetError(f'row {row.name} has no figure in {run.folder}/spec/values.csv')
        cells = [number(found[place].number) if place in found else '' for place in places]
        kind = row_kind(run, row, {value.netlist for value in found.values()})
        label = f'{row_label(row)}, {statistic}' if statistic else row_label(row)
        lines.append([label, row.limit(), *cells, kind, row_result(run, row)])
    return records.list_table(['row', 'limit', *places, 'netlist', 'result'], lines)


def row_label(row):
    return f'{row.about} (``{row.name}``)' if row.about else f'``{row.name}``'


def goals_table(run):
    items = check_items(run.report, 'goals')
    lines = []
    for goal in run.configuration.goals:
        item = items.get(goal['figure'])
        if item is None:
            raise DatasheetError(f'report {run.name} has no goals item {goal["figure"]}')
        result = {'pass': 'met', 'fail': 'missed'}.get(item.get('status'))
        if result is None:
            raise DatasheetError(f'goal {goal["figure"]} of report {run.name} has status {item.get("status")!r}')
        if result == 'missed' and item.get('pending'):
            result += ', pending'
        limit = records.limit_text(goal.get('min'), goal.get('max'), '')
        lines.append([f'``{goal["figure"]}`` = ``{goal["value"]}``', limit, item.get('text', ''), result])
    return records.list_table(['goal', 'limit', 'this run', 'result'], lines)


def bench_folders(run, bench):
    """Run folders of a bench under spec/, by corner. A bench with no corners counts at the first corner."""
    root = run.folder / 'spec' / bench
    if not root.is_dir():
        raise DatasheetError(f'bench folder {root} is missing')
    corners = run.configuration.corner_names
    entry = run.configuration.benches.get(bench, {})
    by_corner = {}
    for folder in sorted(path for path in root.iterdir() if path.is_dir()):
        corner = next((name for name in corners if folder.name == name or folder.name.startswith(name + '_')), None)
        if corner is None:
            if 'no_corners' not in entry:
                raise DatasheetError(f'{folder} is named after no corner')
            corner = corners[0]
        by_corner.setdefault(corner, []).append(folder)
    if not by_corner:
        raise DatasheetError(f'bench folder {root} holds no run')
    return by_corner


def wall_seconds(folders):
    """From the first file written in any of the folders to the last write of their command.log files."""
    starts, ends = [], []
    for folder in folders:
        folder = Path(folder)
        logs = [folder / 'command.log'] if (folder / 'command.log').is_file() else sorted(folder.rglob('command.log'))
        if not logs:
            raise DatasheetError(f'{folder} holds no command.log')
        files = [path for path in folder.rglob('*') if path.is_file()]
        starts.append(min(path.stat().st_mtime for path in files))
        ends += [log.stat().st_mtime for log in logs]
    return max(ends) - min(starts)


def benches_not_run(run):
    """Benches that the run says it left out because no row uses them."""
    names = set()
    for note in run.report['checks']['spec'].get('notes', []):
        match = NOT_RUN_NOTE.match(note)
        if match:
            names.update(name.strip() for name in match.group(1).split(','))
    return names


def times_table(run):
    corners = run.configuration.corner_names
    not_run = benches_not_run(run)
    lines = []
    for bench, entry in run.configuration.benches.items():
        if bench in not_run:
            if (run.folder / 'spec' / bench).exists():
                raise DatasheetError(f'report {run.name} says bench {bench} was not run, but it has a folder')
            lines.append([bench, 'not run, as no row uses it', *([''] * (len(corners) - 1))])
            continue
        by_corner = bench_folders(run, bench)
        cells = []
        for corner in corners:
            folders = by_corner.get(corner, [])
            if not folders:
                cells.append('')
                continue
            text = f'{wall_seconds(folders) / 60:.1f}'
            if len(folders) > 1:
                text += f' ({len(folders)} runs)'
            if 'no_corners' in entry:
                text += ', no corners'
            cells.append(text)
        lines.append([bench, *cells])
    return records.list_table(['bench', *corners], lines)


def checks_table(runs):
    lines = []
    for run in runs:
        for name, check in run.report['checks'].items():
            lines.append([run.name, name, check['status'], f'{check["seconds"]:.1f}'])
    return records.list_table(['configuration', 'check', 'status', 'seconds'], lines)


def bench_figures(run, bench, corner):
    """What a bench printed at one corner, or in its only run for a bench with no corners."""
    folders = bench_folders(run, bench).get(corner, [])
    exact = [folder for folder in folders if folder.name == corner]
    if len(exact) != 1 and len(folders) == 1 and 'no_corners' in run.configuration.benches.get(bench, {}):
        exact = folders
    if len(exact) != 1:
        raise DatasheetError(f'bench {bench} has no single run at {corner} in {run.folder}/spec/{bench}')
    figures, _ = records.read_command_log(exact[0] / 'command.log')
    return {name: float(text) for name, text in figures.items()}


def power_table(run):
    corner = run.configuration.corner_names[0]
    lines = []
    for block, bench, figure, scale in POWER:
        figures = bench_figures(run, bench, corner)
        if figure not in figures:
            raise DatasheetError(f'bench {bench} printed no {figure} at {corner}')
        lines.append([block, f'``{bench}.{figure}``', BENCH_KINDS[bench], f'{figures[figure] * scale:.3f}'])
    return records.list_table(['block', 'figure', 'netlist', f'power at {corner} (mW)'], lines)


def gate_table(run):
    corners = run.configuration.corner_names
    printed = {corner: bench_figures(run, GATE, corner) for corner in corners}
    lines = []
    for figure, event, unit in GATE_EVENTS:
        missing = [corner for corner in corners if figure not in printed[corner]]
        if missing:
            raise DatasheetError(f'bench {GATE} printed no {figure} at {", ".join(missing)}')
        lines.append([event, f'``{GATE}.{figure}``', unit, *(number(printed[corner][figure]) for corner in corners)])
    return records.list_table(['event', 'figure', 'unit', *corners], lines)


def area_text(run):
    if AREA_FIGURE not in run.report['figures']:
        raise DatasheetError(f'report {run.name} has no figure {AREA_FIGURE}')
    area = run.report['figures'][AREA_FIGURE]
    if not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise DatasheetError(f'figure {AREA_FIGURE} of report {run.name} reads {area!r}')
    return (f'The drawn pfdcp cell covers {area:,.0f} um\\ :sup:`2` (``{AREA_FIGURE}`` of '
            f'``signoff run {run.configuration.path}``, extracted).')


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f'{path} is missing')
    items = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith('#'):
            continue
        key, _, reason = line.strip().partition(' ')
        if not reason.strip():
            raise DatasheetError(f'{path}:{number}: {key} has no reason')
        items.append((key, reason.strip()))
    return items


def pending_figure(key, runs):
    """The run's own words on a pending row NAME:CHECK:ITEM, and whether it is recorded as out of reach."""
    parts = key.split(':')
    if len(parts) == 1:
        return 'a part of the project, not a row of the run', 'no'
    if len(parts) > 3:
        raise DatasheetError(f'pending key {key} has too many parts')
    name, check = parts[0], parts[1]
    matched = [run for run in runs if fnmatch.fnmatchcase(run.name, name) or run.name.startswith(name + '-')]
    if not matched:
        raise DatasheetError(f'pending key {key} names no configuration of this run')

    texts, reach = [], 'no'
    for run in matched:
        items = check_items(run.report, check)
        pattern = parts[2] if len(parts) == 3 else '*'
        found = [item for item_name, item in items.items() if fnmatch.fnmatchcase(item_name, pattern)]
        if not found:
            raise DatasheetError(f'report {run.name} has no {check} item for pending key {key}')
        for item in found:
            status = {'pass': 'met', 'fail': 'missed'}.get(item.get('status'), item.get('status', 'no status'))
            texts.append(f'{status}, {item.get("text", "no text")}')
            row = next((row for row in run.configuration.rows if row.name == item['name']), None)
            if check == 'spec' and row is not None and row.out_of_reach:
                reach = 'yes, three attempts recorded'
    return '; '.join(texts), reach


def pending_table(pending, runs):
    lines = []
    for key, reason in pending:
        figure, reach = pending_figure(key, runs)
        lines.append([f'``{key}``', reason, figure, reach])
    return records.list_table(['item', 'reason', 'this run', 'out of reach'], lines)


def section(name, lines):
    return [f'.. begin {name}', '', *lines, f'.. end {name}', '']


def render(runs, pending, commit):
    """doc/datasheet_figures.rst, one marked section a table, for the datasheet to include piece by piece."""
    top = runs[0]
    folders = ' and '.join(str(run.folder) for run in runs)
    text = [f'.. generated by benches/datasheet.py from the sign-off run folders {folders} '
            f'of commit {commit}; edit neither by hand', '']

    verdicts = ' and '.join(f'``signoff run {run.configuration.path}`` ended in SIGNOFF {run.report["verdict"]}'
                            for run in runs)
    lines = [f'The figures come from one whole sign-off run on commit {commit}. {verdicts}.']
    for run in runs:
        if run.report.get('not_run'):
            lines[0] += f' In {run.name} these were not run: {", ".join(map(str, run.report["not_run"]))}.'
    text += section('run', lines + [''])

    for run in runs:
        for origin in ('specification', 'project'):
            rows = [row for row in run.configuration.rows if row.origin == origin]
            if rows:
                text += section(f'{run.name} {origin} rows', rows_table(run, rows))
        if run.configuration.goals:
            text += section(f'{run.name} goals', goals_table(run))

    text += section('gate events', gate_table(top))
    text += section('power', power_table(top))
    area_run = next((run for run in runs if AREA_FIGURE in run.report['figures']), None)
    if area_run is None:
        raise DatasheetError(f'no report of this run has the figure {AREA_FIGURE}')
    text += section('area', [area_text(area_run), ''])
    for run in runs:
        text += section(f'{run.name} bench times', times_table(run))
    text += section('check times', checks_table(runs))
    text += section('open items', pending_table(pending, runs))
    return '\n'.join(text).rstrip('\n') + '\n'


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m benches.datasheet')
    parser.add_argument('output', type=Path)
    parser.add_argument('--aurtx', type=Path, default=Path('build/signoff/aurtx'))
    parser.add_argument('--pfdcp', type=Path, default=Path('build/signoff/pfdcp'))
    parser.add_argument('--aurtx-config', type=Path, default=Path('signoff/aurtx.toml'))
    parser.add_argument('--pfdcp-config', type=Path, default=Path('signoff/pfdcp.toml'))
    parser.add_argument('--pending', type=Path, default=Path('signoff/pending'))
    parser.add_argument('--root', type=Path, default=Path('.'))
    parser.add_argument('--commit', help='the commit of the run, by default git rev-parse --short HEAD')
    args = parser.parse_args(argv)

    try:
        runs = [read_run(args.aurtx_config, args.aurtx, args.root), read_run(args.pfdcp_config, args.pfdcp, args.root)]
        text = render(runs, read_pending(args.pending), args.commit or records.git_commit())
    except (DatasheetError, ValueError, RuntimeError, OSError) as error:
        print(f'datasheet: {error}', file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == '__main__':
    sys.exit(main())
