import os
import re
import shutil
from pathlib import Path

import pytest

from benches import datasheet
from benches.datasheet import DatasheetError

CASES = Path(__file__).parent / 'cases'
ROOT = CASES.parent.parent
TOP = Path('tests/cases/datasheet_top.toml')
CELL = Path('tests/cases/datasheet_cell.toml')

TOP_SPECIFICATION_ROWS = '''\
.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - ss temp=-40
     - netlist
     - result
   * - smallest phase margin (``phase_margin``)
     - ≥ 55 deg
     - 56.8
     - 60
     - 56
     -
     - model
     - met
   * - ``jitter_stretch``
     - ≤ 10 ps
     - 8.68
     - 9.44
     - 8.06
     -
     - model
     - met (stretch)
   * - supply power of the locked loop (``power``)
     - ≤ 10 mW
     - 2.78
     -
     -
     -
     - schematic, extracted pfdcp
     - met
   * - transfer gain error (``pfdcp_gain_error``)
     - ≤ 25 %
     -
     -
     -
     - 31.9
     - extracted
     - missed, pending
   * - detailed-route violations of the logic in the stock OpenROAD flow (``flow_violations``)
     - ≤ 0
     - 0
     -
     -
     -
     - the flow
     - met
   * - worst setup slack at the slow corner with a 5% derate (``flow_setup_slow``)
     - ≥ 0 ns
     - 0.5812
     -
     -
     -
     - the flow
     - met
   * - worst hold slack at the slow corner with a 5% derate (``flow_hold_slow``)
     - ≥ 0 ns
     - 0.1433
     -
     -
     -
     - the flow
     - met
   * - worst setup slack at the fast corner with a 5% derate (``flow_setup_fast``)
     - ≥ 0 ns
     - 2.4107
     -
     -
     -
     - the flow
     - met
   * - worst hold slack at the fast corner with a 5% derate (``flow_hold_fast``)
     - ≥ 0 ns
     - 0.1176
     -
     -
     -
     - the flow
     - met
'''


def copy_run(tmp_path, name):
    target = tmp_path / name
    shutil.copytree(CASES / name, target)
    return target


def stamp(folder, start, minutes):
    """Every file of a run folder written at start, and its command.log minutes later."""
    for path in Path(folder).rglob('*'):
        if path.is_file():
            os.utime(path, (start, start))
    log = Path(folder) / 'command.log'
    os.utime(log, (start + 60 * minutes, start + 60 * minutes))


def runs(top=CASES / 'datasheet_run_top', cell=CASES / 'datasheet_run_cell'):
    return [datasheet.read_run(TOP, top, ROOT), datasheet.read_run(CELL, cell, ROOT)]


def section(text, name):
    match = re.search(rf'^\.\. begin {name}\n\n(.*?)^\.\. end {name}$', text, re.MULTILINE | re.DOTALL)
    assert match, f'no section {name}'
    return match.group(1).rstrip('\n') + '\n'


def render(found=None, pending=None):
    if pending is None:
        pending = datasheet.read_pending(CASES / 'datasheet_pending')
    return datasheet.render(found or runs(), pending, 'abc1234')


# tables of a known run

def test_specification_rows_of_the_top():
    assert section(render(), 'top specification rows') == TOP_SPECIFICATION_ROWS


def test_project_rows_and_goal_of_the_top():
    rows = section(render(), 'top project rows')
    assert '   * - smallest Kvco/f (``vco_gain_low``)\n     - ≥ 0.32 1/V\n     - 0.217\n     - 0.141\n' \
           '     - 0.262\n     - schematic\n     - missed\n' in rows
    goals = section(render(), 'top goals')
    assert '     - ≤ 150\n     - 244.8 (at most 150)\n     - missed, pending\n' in goals


def test_cell_rows_are_extracted_from_the_layout():
    rows = section(render(), 'cell specification rows')
    assert '     - 31.923\n     - extracted\n     - missed, pending\n' in rows
    assert '     - 29.935\n     - 26.658\n     - 45.488\n     -\n     - extracted\n     - missed (stretch)\n' in rows


def test_power_by_block_at_tt():
    power = section(render(), 'power')
    assert '     - ``loop.power_mw``\n     - schematic, extracted pfdcp\n     - 2.780\n' in power
    assert '     - ``vco.power_mw``\n     - schematic\n     - 0.912\n' in power
    assert '     - ``div.power_mw``\n     - schematic\n     - 1.047\n' in power
    assert 'iref' not in power
    assert '     - ``flow.power_mw``\n     - the flow\n     - 0.687\n' in power


def test_gate_events_at_every_corner():
    events = section(render(), 'gate events')
    assert '   * - last reference edge to the loss-of-reference flag\n     - ``gate.lor_after_stop_ns``\n' \
           '     - ns\n     - 73.2\n     - 80.14\n     - 66.9\n' in events
    assert '     - MHz\n     - 702.4\n     - 655\n     - 731.8\n' in events


def test_area_and_check_times():
    text = render()
    assert '22,972 um\\ :sup:`2`' in section(text, 'area')
    assert '   * - top\n     - spec\n     - open\n     - 1329.0\n' in section(text, 'check times')
    assert '   * - cell\n     - faults\n     - pass\n     - 3.2\n' in section(text, 'check times')


def test_open_items_carry_the_run_figure():
    items = section(render(), 'open items')
    assert '     - missed, 31.9 % (at most 25) at ss temp=-40\n     - no\n' in items
    assert '     - missed, 244.8 (at most 150)\n' in items
    assert '   * - ``crossings``\n     - the vco and loop benches have not been run at the crossings\n' \
           '     - a part of the project, not a row of the run\n' in items


def test_header_names_the_generator_and_the_commit():
    first = render().splitlines()[0]
    assert first.startswith('.. generated by benches/datasheet.py') and 'commit abc1234' in first


def test_bench_times_from_file_times(tmp_path):
    cell = copy_run(tmp_path, 'datasheet_run_cell')
    for name, start, minutes in (('tt', 1000, 5.0), ('ss', 2000, 3.0), ('ss_temp_-40', 1900, 2.0), ('ff', 3000, 6.5)):
        stamp(cell / 'spec' / 'pfdcp' / name, start, minutes)
    times = section(render(runs(cell=cell)), 'cell bench times')
    # ss spans from 1900 s to 2180 s over its two runs
    assert times.endswith('   * - pfdcp\n     - 5.0\n     - 4.7 (2 runs)\n     - 6.5\n')


# the widest span of several runs, in both orders

def test_wall_seconds_takes_the_first_start_and_the_last_end(tmp_path):
    early, late = tmp_path / 'tt_1', tmp_path / 'tt_2'
    for folder in (early, late):
        folder.mkdir()
        (folder / 'deck.sp').write_text('deck\n')
        (folder / 'command.log').write_text('x = 1\n')
    stamp(early, 100, 5)
    stamp(late, 200, 10)
    assert datasheet.wall_seconds([early, late]) == pytest.approx(700)
    assert datasheet.wall_seconds([late, early]) == pytest.approx(700)

    stamp(early, 100, 10)
    stamp(late, 200, 2)
    assert datasheet.wall_seconds([early, late]) == pytest.approx(600)
    assert datasheet.wall_seconds([late, early]) == pytest.approx(600)


def test_wall_seconds_fails_without_a_command_log(tmp_path):
    (tmp_path / 'deck.sp').write_text('deck\n')
    with pytest.raises(DatasheetError):
        datasheet.wall_seconds([tmp_path])


# the flow bench

def test_flow_bench_time_counts_at_the_first_corner(tmp_path):
    top = copy_run(tmp_path, 'datasheet_run_top')
    stamp(top / 'spec' / 'flow' / 'tt', 1000, 2.8)
    times = section(render(runs(top=top)), 'top bench times')
    assert times.endswith('   * - flow\n     - 2.8, no corners\n     -\n     -\n')


def without_flow_row(top):
    values = top / 'spec' / 'values.csv'
    values.write_text(''.join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith('flow_hold_fast,')))


def without_flow_power(top):
    log = top / 'spec' / 'flow' / 'tt' / 'command.log'
    log.write_text(log.read_text().replace('power_mw = ', 'power = '))


def without_flow_run(top):
    shutil.rmtree(top / 'spec' / 'flow')


@pytest.mark.parametrize('remove, message', [
    (without_flow_row, 'row flow_hold_fast has no figure'),
    (without_flow_power, 'bench flow printed no power_mw at tt'),
    (without_flow_run, 'spec/flow is missing'),
])
def test_missing_flow_figure_fails(tmp_path, remove, message):
    top = copy_run(tmp_path, 'datasheet_run_top')
    remove(top)
    with pytest.raises(DatasheetError, match=message):
        render(runs(top=top))


# missing or garbled inputs

def test_garbled_pending_fails():
    with pytest.raises(DatasheetError, match='no reason'):
        datasheet.read_pending(CASES / 'datasheet_pending_garbled')


def test_row_without_a_figure_fails(tmp_path):
    top = copy_run(tmp_path, 'datasheet_run_top')
    values = top / 'spec' / 'values.csv'
    values.write_text(''.join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith('power,')))
    with pytest.raises(DatasheetError, match='row power has no figure'):
        render(runs(top=top))


def test_configured_netlist_outside_a_models_run_fails(tmp_path):
    cell = copy_run(tmp_path, 'datasheet_run_cell')
    values = cell / 'spec' / 'values.csv'
    values.write_text(values.read_text().replace('%,layout', '%,configured'))
    with pytest.raises(DatasheetError, match='only a run of kind models'):
        render(runs(cell=cell))


def test_place_of_no_corner_fails(tmp_path):
    top = copy_run(tmp_path, 'datasheet_run_top')
    values = top / 'spec' / 'values.csv'
    values.write_text(values.read_text().replace('power,tt,', 'power,typical,'))
    with pytest.raises(DatasheetError, match='no corner'):
        render(runs(top=top))


def with_statistic(tmp_path, edit):
    """The top run with phase_margin read as a statistic, as a row with samples is."""
    top = copy_run(tmp_path, 'datasheet_run_top')
    values = top / 'spec' / 'values.csv'
    text = values.read_text()
    for corner in ('tt', 'ss', 'ff'):
        text = text.replace(f'phase_margin,{corner},', f'phase_margin,"{corner}, sigma of 20 samples",')
    values.write_text(edit(text))
    return top


def test_statistic_counts_at_its_corner(tmp_path):
    rows = section(render(runs(top=with_statistic(tmp_path, lambda text: text))), 'top specification rows')
    expected = TOP_SPECIFICATION_ROWS.replace('(``phase_margin``)', '(``phase_margin``), sigma of 20 samples')
    assert rows == expected


def test_two_statistics_of_a_row_fail(tmp_path):
    top = with_statistic(tmp_path, lambda text: text.replace('"ss, sigma of 20 samples"', '"ss, 3sigma of 20 samples"'))
    with pytest.raises(DatasheetError, match='is read as'):
        render(runs(top=top))


def test_statistic_and_plain_figure_at_one_corner_fail(tmp_path):
    top = with_statistic(tmp_path, lambda text: text + 'phase_margin,tt,57.0,deg,schematic\n')
    with pytest.raises(DatasheetError, match='two figures at tt'):
        render(runs(top=top))


def test_comma_without_statistic_fails(tmp_path):
    top = with_statistic(tmp_path, lambda text: text.replace('"tt, sigma of 20 samples"', '"tt,"'))
    with pytest.raises(DatasheetError, match='no statistic'):
        render(runs(top=top))


def test_statistic_after_no_corner_fails(tmp_path):
    top = with_statistic(tmp_path, lambda text: text.replace('"tt, sigma of 20 samples"', '"typical, sigma of 20 samples"'))
    with pytest.raises(DatasheetError, match='no corner'):
        render(runs(top=top))


def test_layout_figure_on_a_schematic_bench_fails(tmp_path):
    top = copy_run(tmp_path, 'datasheet_run_top')
    values = top / 'spec' / 'values.csv'
    values.write_text(values.read_text().replace('vco_gain_low,tt,0.217,1/V,schematic', 'vco_gain_low,tt,0.217,1/V,layout'))
    with pytest.raises(DatasheetError, match='no drawn cell'):
        render(runs(top=top))


@pytest.mark.parametrize('edit, message', [
    (lambda text: text.replace('"stretch row jitter_stretch, met: 9.44 ps (at most 10) at ss"', ''),
     'no single verdict for stretch row'),
    (lambda text: text.replace('{"name": "power", "status": "pass"', '{"name": "power", "status": "maybe"'),
     'status'),
    (lambda text: text.replace('{"name": "power", "status": "pass"', '{"name": "power", "status": "error"'),
     'status'),
    (lambda text: text.replace('"name": "static_phase_error_ps"', '"name": "other"'), 'no goals item'),
    (lambda text: text.replace('"verdict": "OPEN",', ''), 'lacks verdict'),
    (lambda text: text[:-20], 'not valid JSON'),
])
def test_garbled_report_fails(tmp_path, edit, message):
    top = copy_run(tmp_path, 'datasheet_run_top')
    report = top / 'report.json'
    report.write_text(edit(report.read_text()))
    with pytest.raises(DatasheetError, match=message):
        render(runs(top=top))


def test_error_of_a_pending_row_is_written_as_not_judged(tmp_path):
    top = copy_run(tmp_path, 'datasheet_run_top')
    report = top / 'report.json'
    report.write_text(report.read_text().replace(
        '{"name": "pfdcp_gain_error", "status": "fail"', '{"name": "pfdcp_gain_error", "status": "error"'))
    rows = section(render(runs(top=top)), 'top specification rows')
    assert rows == TOP_SPECIFICATION_ROWS.replace(
        '     - 31.9\n     - extracted\n     - missed, pending',
        '     - 31.9\n     - extracted\n     - not judged, an error of the run, pending')
    assert rows != TOP_SPECIFICATION_ROWS


def without_stretch_note(tmp_path):
    top = copy_run(tmp_path, 'datasheet_run_top')
    report = top / 'report.json'
    report.write_text(report.read_text().replace('"stretch row jitter_stretch, met: 9.44 ps (at most 10) at ss"', ''))
    return top


def test_stretch_verdict_falls_back_on_the_table(tmp_path):
    top = without_stretch_note(tmp_path)
    shutil.copy(CASES / 'datasheet_table.md', top / 'spec' / 'table.md')
    assert '     - 8.06\n     -\n     - model\n     - missed (stretch)\n' in section(render(runs(top=top)), 'top specification rows')


def test_stretch_verdicts_that_disagree_fail(tmp_path):
    top = without_stretch_note(tmp_path)
    table = (CASES / 'datasheet_table.md').read_text()
    (top / 'spec' / 'table.md').write_text(table + '| jitter_stretch | at most 10 | 9.44 | ps | ss | 8.06 | 9.44 | met |\n')
    with pytest.raises(DatasheetError, match='no single verdict'):
        render(runs(top=top))


def test_missing_area_fails(tmp_path):
    cell = copy_run(tmp_path, 'datasheet_run_cell')
    report = cell / 'report.json'
    report.write_text(report.read_text().replace('"pfdcp.area_um2": 22971.86815,', ''))
    with pytest.raises(DatasheetError, match='area_um2'):
        render(runs(cell=cell))


def test_missing_bench_run_fails(tmp_path):
    top = copy_run(tmp_path, 'datasheet_run_top')
    shutil.rmtree(top / 'spec' / 'div')
    with pytest.raises(DatasheetError, match='div'):
        render(runs(top=top))


def without_iref_run(tmp_path, note):
    top = copy_run(tmp_path, 'datasheet_run_top')
    shutil.rmtree(top / 'spec' / 'iref')
    if note:
        report = top / 'report.json'
        text = report.read_text()
        text = text.replace('"stretch row jitter_stretch, met: 9.44 ps (at most 10) at ss"',
                            '"stretch row jitter_stretch, met: 9.44 ps (at most 10) at ss", "not run, as no row uses them: iref"')
        report.write_text(text)
    return top


def test_bench_the_run_left_out_is_written_so(tmp_path):
    times = section(render(runs(top=without_iref_run(tmp_path, True))), 'top bench times')
    assert '   * - iref\n     - not run, as no row uses it\n     -\n     -\n' in times


def test_bench_left_out_without_the_run_saying_so_fails(tmp_path):
    with pytest.raises(DatasheetError, match='iref is missing'):
        render(runs(top=without_iref_run(tmp_path, False)))


def test_bench_said_left_out_but_run_fails(tmp_path):
    top = copy_run(tmp_path, 'datasheet_run_top')
    report = top / 'report.json'
    report.write_text(report.read_text().replace(
        '"stretch row jitter_stretch, met: 9.44 ps (at most 10) at ss"',
        '"stretch row jitter_stretch, met: 9.44 ps (at most 10) at ss", "not run, as no row uses them: iref"'))
    with pytest.raises(DatasheetError, match='not run, but it has a folder'):
        render(runs(top=top))


def test_missing_power_figure_fails(tmp_path):
    top = copy_run(tmp_path, 'datasheet_run_top')
    log = top / 'spec' / 'vco' / 'tt' / 'command.log'
    log.write_text(log.read_text().replace('power_mw', 'supply_mw'))
    with pytest.raises(DatasheetError, match='power_mw'):
        render(runs(top=top))


def test_missing_gate_figure_fails(tmp_path):
    top = copy_run(tmp_path, 'datasheet_run_top')
    log = top / 'spec' / 'gate' / 'ff' / 'command.log'
    log.write_text(log.read_text().replace('lowest_mhz_before_gate', 'lowest_mhz'))
    with pytest.raises(DatasheetError, match='lowest_mhz_before_gate at ff'):
        render(runs(top=top))


def test_pending_key_of_no_configuration_fails():
    with pytest.raises(DatasheetError, match='names no configuration'):
        datasheet.pending_table([('other:spec:power', 'a reason of some words')], runs())


def test_pending_item_absent_from_the_run_fails():
    with pytest.raises(DatasheetError, match='no spec item'):
        datasheet.pending_table([('top:spec:lock_time', 'a reason of some words')], runs())


# command line

def test_main_writes_the_page(tmp_path):
    output = tmp_path / 'figures.rst'
    status = datasheet.main([
        str(output), '--root', str(ROOT),
        '--aurtx', str(CASES / 'datasheet_run_top'), '--pfdcp', str(CASES / 'datasheet_run_cell'),
        '--aurtx-config', str(TOP), '--pfdcp-config', str(CELL),
        '--pending', str(CASES / 'datasheet_pending'), '--commit', 'abc1234',
    ])
    assert status == 0
    assert section(output.read_text(), 'top specification rows') == TOP_SPECIFICATION_ROWS


def test_main_fails_on_a_missing_run_folder(tmp_path, capsys):
    output = tmp_path / 'figures.rst'
    status = datasheet.main([str(output), '--root', str(ROOT), '--aurtx', str(tmp_path / 'absent'),
                             '--commit', 'abc1234'])
    assert status == 1
    assert 'absent is missing' in capsys.readouterr().err
    assert not output.exists()


def test_every_section_the_datasheet_includes_is_written():
    found = runs()
    found[0].report['name'], found[1].report['name'] = 'aurtx', 'pfdcp'
    written = set(re.findall(r'^\.\. begin (.+)$', render(found, pending=[]), re.MULTILINE))
    page = (ROOT / 'doc' / 'datasheet.rst').read_text()
    included = set(re.findall(r':start-after: \.\. begin (.+)$', page, re.MULTILINE))
    assert included and included <= written
