import os
import resource
import shutil
import subprocess
import time
from pathlib import Path

from aurtx import bench, flow_measure

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / 'flow'
BUILD = ROOT / 'build' / 'flow'
DESIGN = Path('sky130hd') / 'aurtx_ctrl' / 'base'
REF_PERIOD_NS = 20.0

CORNERS = {'slow': 'SLOW_LIB_FILES', 'fast': 'FAST_LIB_FILES', 'typical': 'LIB_FILES'}

# The slow Liberty at 100 C is timed beside the flow's corners for reference only.
HOT_LIBERTY = 'sky130_fd_sc_hd__ss_100C_1v60.lib'


def liberty_files(work):
    """Liberty file of each corner as the flow's configuration sets it."""
    printed = subprocess.run(['make', '-s', '-f', str(Path(os.environ['FLOW_HOME']) / 'Makefile'),
                              f'DESIGN_CONFIG={FLOW / "config.mk"}', f'WORK_HOME={work}',
                              *(f'print-{name}' for name in CORNERS.values())],
                             capture_output=True, text=True, cwd=work)
    if printed.returncode != 0:
        raise RuntimeError(f'make cannot read the flow configuration: {printed.stderr.strip()}')
    variables = flow_measure.make_variables(printed.stdout, CORNERS.values())
    files = {corner: variables[name] for corner, name in CORNERS.items()}
    files['slow_hot'] = files['slow'].parent / HOT_LIBERTY
    for path in files.values():
        if not path.is_file():
            raise RuntimeError(f'no Liberty {path}')
    return files


def run_flow(work):
    """Run the stock flow into work from scratch; returns its wall and CPU seconds."""
    for folder in ('results', 'logs', 'reports', 'objects', 'sta'):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, NUM_CORES=os.environ.get('NUM_CORES', '2'), TMPDIR='/tmp')
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / 'flow.log', 'w') as log:
        ran = subprocess.run([str(FLOW / 'run.sh'), str(work)], stdout=log, stderr=subprocess.STDOUT, env=environment)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if ran.returncode != 0:
        raise RuntimeError(f'the flow exited with status {ran.returncode}, see {work / "flow.log"}')
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return wall, cpu


def run_sta(work, script, corner, liberty):
    """Run one OpenSTA script on the routed design with one corner's Liberty; returns its report folder."""
    reports = work / 'sta' / corner
    reports.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, FLOW_RESULTS=str(work / 'results' / DESIGN), FLOW_LIBERTY=str(liberty),
                       FLOW_REPORTS=str(reports))
    with open(reports / f'{Path(script).stem}.log', 'w') as log:
        ran = subprocess.run(['sta', '-no_init', '-exit', str(FLOW / script)], stdout=log, stderr=subprocess.STDOUT,
                             env=environment)
    if ran.returncode != 0:
        raise RuntimeError(f'OpenSTA exited with status {ran.returncode} at {corner}, see {log.name}')
    return reports


def main():
    if 'FLOW_HOME' not in os.environ:
        raise RuntimeError('FLOW_HOME is not set, so the stock flow cannot run')
    work = Path(os.environ['SIGNOFF_DIR']).resolve() if 'SIGNOFF_DIR' in os.environ else BUILD
    wall, cpu = run_flow(work)
    liberty = liberty_files(work)

    read = flow_measure.read_report
    logs, reports = work / 'logs' / DESIGN, work / 'reports' / DESIGN
    violations = flow_measure.route_violations(read(logs / '5_2_route.log'),
                                               read(reports / '5_route_drc.rpt', allow_empty=True))
    cells, area = flow_measure.design_size(read(logs / '6_report.json'))

    slacks = {}
    crossings = {}
    for corner in ('slow', 'fast', 'slow_hot'):
        timing = run_sta(work, 'sta.tcl', corner, liberty[corner])
        slacks[corner] = (flow_measure.worst_slack(read(timing / 'setup.rpt')),
                          flow_measure.worst_slack(read(timing / 'hold.rpt')))
        paths = flow_measure.timed_paths(read(timing / 'crossings.rpt'))
        crossings[corner] = flow_measure.half_cycle_paths(paths, REF_PERIOD_NS)
    if len(set(crossings.values())) != 1:
        raise ValueError(f'the corners time different counts of crossing paths: {crossings}')

    power = flow_measure.total_power_mw(read(run_sta(work, 'power.tcl', 'typical', liberty['typical']) / 'power.rpt'))

    print(f'route_violations = {violations}')
    for corner in ('slow', 'fast', 'slow_hot'):
        print(f'setup_slack_{corner}_ns = {slacks[corner][0]:.4f}')
        print(f'hold_slack_{corner}_ns = {slacks[corner][1]:.4f}')
    print(f'half_cycle_paths = {crossings["slow"]}')
    print(f'power_mw = {power:.3f}')
    print(f'cells = {cells}')
    print(f'core_area_um2 = {area:.1f}')
    print(f'slow is timed with {liberty["slow"].name}, fast with {liberty["fast"].name} and slow_hot with '
          f'{liberty["slow_hot"].name}, each loaded alone, with a 5 % derate and the extracted parasitics')
    print('power_mw is the flow\'s estimate: OpenSTA on the routed netlist and its extracted parasitics with the '
          'typical Liberty, both clocks at 50 MHz and every data input making one transition in ten cycles')
    print(f'the flow took {wall:.0f} s of wall time and {cpu:.0f} s of CPU on {os.environ.get("NUM_CORES", "2")} cores')


if __name__ == '__main__':
    bench.run(main, 'flow')
