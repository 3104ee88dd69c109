import csv
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

FIGURE_LINE = re.compile(r'^(\w+) = (.*)$')
VALUES_HEADER = ['row', 'where', 'value', 'unit', 'netlist']
NETLISTS = ('schematic', 'configured', 'layout')


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    origin: str
    about: str = ''
    stretch: bool = False
    out_of_reach: bool = False

    @property
    def bench(self):
        return self.figure.split('.', 1)[0]

    def limit(self):
        return limit_text(self.low, self.high, self.unit)


@dataclass
class Configuration:
    path: Path
    kind: str = ''
    corners: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    benches: dict = field(default_factory=dict)
    goals: list = field(default_factory=list)

    @property
    def corner_names(self):
        return [corner['name'] for corner in self.corners]


@dataclass
class Value:
    number: float
    unit: str
    netlist: str


def limit_text(low, high, unit):
    unit = f' {unit}' if unit else ''
    if low is not None and high is not None:
        if low == high:
            return f'= {low:g}{unit}'
        return f'{low:g} to {high:g}{unit}'
    if low is not None:
        return f'≥ {low:g}{unit}'
    if high is not None:
        return f'≤ {high:g}{unit}'
    raise ValueError('a limit needs a min or a max')


def read_configuration(path, root=Path('.'), configuration=None):
    """Kind, corners, rows, benches and goals of a configuration and of every file it includes, included files first."""
    path = Path(path)
    full = Path(root) / path
    if not full.is_file():
        raise FileNotFoundError(f'configuration {full} is missing')
    try:
        data = tomllib.loads(full.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f'{full} is not valid TOML: {error}') from None
    if configuration is None:
        configuration = Configuration(path)

    includes = data.get('include', [])
    for include in [includes] if isinstance(includes, str) else includes:
        read_configuration(include, root, configuration)

    if 'kind' in data:
        configuration.kind = data['kind']
    for corner in data.get('corner', []):
        if 'name' not in corner:
            raise ValueError(f'a corner of {full} has no name')
        configuration.corners.append(corner)

    origin = 'specification' if path.name.endswith('.limits.toml') else 'project'
    for entry in data.get('spec', []):
        if 'name' not in entry or 'figure' not in entry or ('min' not in entry and 'max' not in entry):
            raise ValueError(f'a row of {full} lacks its name, figure or limit')
        configuration.rows.append(Row(
            name=entry['name'], figure=entry['figure'], low=entry.get('min'), high=entry.get('max'),
            unit=entry.get('unit', ''), origin=origin, about=entry.get('about', ''),
            stretch=entry.get('stretch', False), out_of_reach='out_of_reach' in entry,
        ))
    for entry in data.get('bench', []):
        configuration.benches[entry['name']] = entry
    configuration.goals += [goal for goal in data.get('goal', []) if 'min' in goal or 'max' in goal]
    return configuration


def read_number(text, what, allow_nan):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f'{what} is not a number: {text!r}') from None
    if not allow_nan and not math.isfinite(value):
        raise ValueError(f'{what} is {text}')
    return value


def read_values(path, allow_nan=False):
    """Each figure of a run's spec/values.csv by row and place, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f'{path} is missing')
    values = {}
    with open(path, newline='') as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise ValueError(f'{path} does not start with {",".join(VALUES_HEADER)}')
        for number, line in enumerate(reader, start=2):
            if len(line) != len(VALUES_HEADER):
                raise ValueError(f'{path}:{number}: garbled line {line!r}')
            row, where, text, unit, netlist = line
            value = read_number(text, f'{path}:{number}: {row} at {where}', allow_nan)
            if netlist not in NETLISTS:
                raise ValueError(f'{path}:{number}: netlist {netlist!r} is not schematic, configured or layout')
            if (row, where) in values:
                raise ValueError(f'{path}:{number}: {row} at {where} is given twice')
            values[row, where] = Value(value, unit, netlist)
    return values


def read_command_log(path, allow_nan=False):
    """Figures that a bench printed as name = number, as printed and in order, and every other line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f'{path} is missing')
    figures, lines = {}, []
    for number, line in enumerate(path.read_text(errors='replace').splitlines(), start=1):
        line = line.strip()
        match = FIGURE_LINE.match(line)
        if not match:
            if line:
                lines.append(line)
            continue
        name, text = match.groups()
        read_number(text, f'{path}:{number}: figure {name}', allow_nan)
        if name in figures:
            raise ValueError(f'{path}:{number}: figure {name} is printed twice')
        figures[name] = text
    return figures, lines


def git(*words):
    result = subprocess.run(['git', *words], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f'git {words[0]} failed: {result.stderr.strip()}')
    return result.stdout


def git_commit():
    return git('rev-parse', '--short', 'HEAD').strip()


def changed_files():
    """Tracked files that differ from the commit."""
    return [line[3:] for line in git('status', '--porcelain', '--untracked-files=no').splitlines() if line.strip()]


def list_table(header, lines):
    text = ['.. list-table::', '   :header-rows: 1', '']
    for cells in [header, *lines]:
        text.append(f'   * - {cells[0]}'.rstrip())
        text += [f'     - {cell}'.rstrip() for cell in cells[1:]]
    return text + ['']
