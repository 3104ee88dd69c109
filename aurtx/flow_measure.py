import json
import re
from dataclasses import dataclass
from pathlib import Path

NUMBER = r'-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?'


@dataclass
class TimedPath:
    start: str
    end: str
    launch_clock: str
    launch_edge: str
    launch_ns: float
    capture_clock: str
    capture_edge: str
    capture_ns: float
    slack_ns: float


def read_report(path, allow_empty=False):
    """Text of a report the flow or OpenSTA wrote; a missing file, or an empty one unless allowed, is an error."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f'no report {path}')
    text = path.read_text()
    if not text.strip() and not allow_empty:
        raise ValueError(f'report {path} is empty')
    return text


def make_variables(text, names):
    """Values of the flow's variables from make's print-NAME lines, each a single file."""
    values = {}
    for name in names:
        lines = [line for line in text.splitlines() if line.startswith(f'{name}: ')]
        if len(lines) != 1:
            raise ValueError(f'{len(lines)} lines print {name}')
        files = lines[0].split(': ', 1)[1].split()
        if len(files) != 1:
            raise ValueError(f'{name} names {len(files)} files')
        values[name] = Path(files[0])
    return values


def path_slacks(text):
    """Slack in ns of every path in an OpenSTA report_checks report."""
    slacks = []
    for line in text.splitlines():
        if 'slack' not in line or line.strip().startswith(('Startpoint', 'Endpoint')):
            continue
        match = re.fullmatch(rf'\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*', line)
        if not match:
            raise ValueError(f'unreadable slack line: {line.strip()!r}')
        printed, violated = match.group(1), match.group(2) == 'VIOLATED'
        if printed.startswith('-') != violated:
            raise ValueError(f'slack {printed} is marked {match.group(2)}')

        # A violation that rounds to zero counts as one step of the last digit.
        slack = float(printed)
        if violated and slack == 0:
            slack = -10.0 ** -len(printed.partition('.')[2])
        slacks.append(slack)
    return slacks


def worst_slack(text):
    """Smallest slack in ns over the paths of a report_checks report, one path a group."""
    slacks = path_slacks(text)
    if not slacks:
        raise ValueError('the report holds no timed path')
    return min(slacks)


def _clock_line(line):
    match = re.fullmatch(rf'\s*({NUMBER})\s+({NUMBER})\s+clock (\S+) \((rise|fall) edge\)\s*', line)
    if not match:
        return None
    return match.group(3), match.group(4), float(match.group(2))


def timed_paths(text):
    """Every path of a report_checks report in full_clock format, with its launch and capture clock edges."""
    paths = []
    for block in re.split(r'\n(?=Startpoint: )', text):
        if not block.startswith('Startpoint: '):
            continue
        start = block.split()[1]
        end = re.search(r'^Endpoint: (\S+)', block, re.M)
        clocks = [edge for edge in map(_clock_line, block.splitlines()) if edge]
        slacks = path_slacks(block)
        if not end or len(clocks) != 2 or len(slacks) != 1:
            raise ValueError(f'unreadable path from {start}')
        paths.append(TimedPath(start, end.group(1), *clocks[0], *clocks[1], slacks[0]))
    if not paths:
        raise ValueError('the report holds no timed path')
    return paths


def half_cycle_paths(paths, period_ns):
    """Count of paths launched on a falling edge half a period in and captured on the next rising edge.

    Any other path is an error, because every crossing in lock must be timed so.
    """
    for path in paths:
        if (path.launch_edge, path.capture_edge) != ('fall', 'rise') \
                or abs(path.launch_ns - period_ns / 2) > 1e-3 or abs(path.capture_ns - period_ns) > 1e-3:
            raise ValueError(f'{path.start} to {path.end} is launched on the {path.launch_edge} edge at '
                             f'{path.launch_ns} ns and captured on the {path.capture_edge} edge at '
                             f'{path.capture_ns} ns, not as a half-cycle path of {period_ns} ns')
    return len(paths)


def route_violations(log_text, drc_text):
    """Violations left by the detailed router: its last count in the log, which the DRC report must repeat."""
    if not re.search(r'\[INFO DRT-0198\] Complete detail routing', log_text):
        raise ValueError('the detailed router did not complete')
    counts = re.findall(r'\[INFO DRT-0199\]\s+Number of violations = (\d+)\.', log_text)
    if not counts:
        raise ValueError('the route log gives no violation count')
    entries = len(re.findall(r'^\s*violation type:', drc_text, re.M))
    if int(counts[-1]) != entries:
        raise ValueError(f'the route log counts {counts[-1]} violations and the DRC report lists {entries}')
    return entries


def total_power_mw(text):
    """Total power in mW from an OpenSTA report_power report."""
    lines = [line for line in text.splitlines() if line.split()[:1] == ['Total']]
    if len(lines) != 1:
        raise ValueError(f'{len(lines)} total lines in the power report')
    match = re.fullmatch(rf'Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%', lines[0].strip())
    if not match:
        raise ValueError(f'unreadable power line: {lines[0].strip()!r}')
    parts = [float(match.group(index)) for index in range(1, 5)]
    if abs(sum(parts[:3]) - parts[3]) > 0.01 * parts[3]:
        raise ValueError(f'internal, switching and leakage power do not add up to {parts[3]} W')
    return parts[3] * 1e3


def design_size(text):
    """Standard cells other than tap and fill, and core area in um2, from the flow's final metrics."""
    try:
        metrics = json.loads(text)
        cells = metrics['finish__design__instance__count__stdcell'] \
            - metrics['finish__design__instance__count__class:tap_cell']
        area = float(metrics['finish__design__core__area'])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f'unreadable flow metrics ({error})') from None
    if cells <= 0 or area <= 0:
        raise ValueError(f'{cells} cells in {area} um2')
    return int(cells), area
