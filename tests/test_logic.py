import json
import math

import pytest

from benches import logic
from benches.logic import parse_count

PORTS = '''
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       pd,
  output logic       fast,
  output logic       preset,
  output logic       hold,
  output logic [3:0] band,
  output logic [1:0] nsel,
  output logic [4:0] trim,
  output logic       level,
  output logic       div_rst,
  output logic       clk_en,
  output logic       lock,
  output logic       lor,
  output logic       cal_fail
'''

DEFINED = '''
  assign {reg_rdata, pd, fast, preset, hold, band, nsel, trim, level, div_rst, clk_en} = '0;
'''


def stub(tmp_path, body, name='aurtx_ctrl.sv'):
    path = tmp_path / name
    path.write_text(f'`timescale 1ns / 1ps\nmodule aurtx_ctrl ({PORTS});\n{body}\nendmodule\n')
    return [path]


# printed counts

def test_count_is_read():
    assert parse_count('reset_samples = 80\nreset_unknowns = 17\n', 'reset_unknowns') == 17


@pytest.mark.parametrize('text', ['', 'reset_unknowns = \n', 'reset_unknowns = 3x\n', 'reset_unknowns = -2\n',
                                  'reset_unknowns = 1\nreset_unknowns = 1\n', 'unknowns = 4\n'])
def test_count_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        parse_count(text, 'reset_unknowns')


# reset test on stand-ins with a known count

def reset_counts(tmp_path, rtl):
    unknowns = logic.reset_test(tmp_path / 'run', rtl)
    samples = parse_count((tmp_path / 'run' / 'reset_tb.log').read_text(), 'reset_samples')
    return unknowns, samples


def test_reset_counts_every_unknown_bit(tmp_path):
    rtl = stub(tmp_path, DEFINED + "  assign lock = 1'bz;\n  assign lor = 1'b0;\n  assign cal_fail = 1'bx;\n")
    unknowns, samples = reset_counts(tmp_path, rtl)
    assert samples > 1000
    assert unknowns == 2 * samples


def test_reset_counts_nothing_on_defined_outputs(tmp_path):
    body = DEFINED + '''
  assign {lock, lor} = '0;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) cal_fail <= 1'b0;
    else cal_fail <= ~cal_fail;
'''
    assert reset_counts(tmp_path, stub(tmp_path, body))[0] == 0


def test_reset_counts_bits_that_reset_leaves_unknown(tmp_path):
    body = DEFINED + '''
  assign {lock, lor} = '0;
  always_ff @(posedge ref_clk) cal_fail <= cal_fail;
'''
    unknowns, samples = reset_counts(tmp_path, stub(tmp_path, body))
    assert unknowns == samples


def test_reset_test_fails_on_a_compile_error(tmp_path):
    with pytest.raises(RuntimeError):
        logic.reset_test(tmp_path / 'run', stub(tmp_path, '  assign lock = ;\n'))


def test_reset_test_fails_without_the_top(tmp_path):
    other = tmp_path / 'other.sv'
    other.write_text('module other; endmodule\n')
    with pytest.raises(RuntimeError):
        logic.reset_test(tmp_path / 'run', [other])


# cold start timed at the pins

LOCK_STUB = '''
  logic [9:0] cycles;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) cycles <= '0;
    else if (cycles != 10'd1000) cycles <= cycles + 10'd1;

  assign {reg_rdata, fast, preset, div_rst, clk_en, lor} = '0;
  assign {pd, hold} = 2'b11;
  assign nsel = 2'd2;
  assign band = 4'd9;
  assign trim = 5'd8;
  assign level = 1'b0;
  assign lock = LOCK;
  assign cal_fail = FAIL;

  control control ();
  registers registers ();
endmodule

module control;
  logic [2:0] state = 3'd4;
endmodule

module registers;
  logic differ = 1'b0;
'''


def fit_file(tmp_path):
    path = tmp_path / 'fit.json'
    volts = [0.2, 0.8, 1.6]
    data = {
        'corner': 'tt', 'vdd': 1.8, 'temp': 27.0, 'reference_hz': 50e6,
        'filter': {'r1_ohm': 12.4e3, 'c1_f': 40e-12, 'c2_f': 1.67e-12, 'preset_v': 0.875, 'preset_low_v': 0.54},
        'pump': {'vctrl_v': volts, 'up_a': {key: [40e-6] * 3 for key in '012'},
                 'dn_a': {key: [40e-6] * 3 for key in '012'},
                 'trim_current_a': [5e-6 * (8 + code) / 16 for code in range(32)]},
        'detector': {'up_width_s': 2e-10, 'dn_width_s': 2e-10, 'zero_charge_c': 0.0, 'delay_s': 1e-10},
        'ring': {'vctrl_v': volts, 'f_hz': [[600e6 * (1 + v) / (1 + 0.05 * band) for v in volts]
                                            for band in range(16)]},
        'divider': {'delay_s': {key: 3e-10 for key in '012'}},
    }
    path.write_text(json.dumps(data))
    return path


def test_cold_start_times_the_lock_pin(tmp_path):
    # lock rises on the 600th ref_clk rising edge after a release half a cycle before the first
    body = LOCK_STUB.replace('LOCK', "cycles >= 10'd600").replace('FAIL', "1'b0")
    result = logic.cold_start(fit_file(tmp_path), 2, stub(tmp_path, body))
    assert math.isclose(result['lock_time_us'], 11.99, abs_tol=1e-6)
    assert result['band'] == 9 and result['cal_fail'] is False


def test_cold_start_reports_cal_fail(tmp_path):
    body = LOCK_STUB.replace('LOCK', "1'b0").replace('FAIL', "cycles >= 10'd300")
    result = logic.cold_start(fit_file(tmp_path), 2, stub(tmp_path, body))
    assert result == {'lock_time_us': None, 'band': 9, 'cal_fail': True}


def test_cold_start_needs_a_fit(tmp_path):
    with pytest.raises(ValueError):
        logic.cold_start(tmp_path / 'none.json', 2)


def test_cold_start_refuses_nsel_three(tmp_path):
    with pytest.raises(ValueError):
        logic.cold_start(fit_file(tmp_path), 3)


# scenario results counted from the simulator

COUNTED = '''
import cocotb
from cocotb.triggers import Timer


@cocotb.test()
async def passes(dut):
    await Timer(10, 'ns')


@cocotb.test()
async def fails(dut):
    await Timer(10, 'ns')
    assert False


@cocotb.test()
async def passes_too(dut):
    await Timer(10, 'ns')
'''


def test_scenario_failures_are_counted(tmp_path, monkeypatch):
    (tmp_path / 'counted.py').write_text(COUNTED)
    monkeypatch.syspath_prepend(str(tmp_path))
    runner = logic._runner(tmp_path / 'build', stub(tmp_path, DEFINED + "  assign {lock, lor, cal_fail} = '0;\n"))
    assert logic._simulate(runner, tmp_path / 'build', 'counted', {}) == (3, 1)


def test_scenarios_need_a_fit(tmp_path):
    with pytest.raises(RuntimeError):
        logic.scenarios(tmp_path / 'none.json', tmp_path / 'build')


def test_missing_test_module_fails(tmp_path):
    runner = logic._runner(tmp_path / 'build', stub(tmp_path, DEFINED + "  assign {lock, lor, cal_fail} = '0;\n"))
    with pytest.raises(RuntimeError):
        logic._simulate(runner, tmp_path / 'build', 'no_such_scenarios', {})


# every scenario around each fit

def test_totals_count_every_run_at_every_fit():
    assert logic.totals({'tt': (32, 0), 'ss': (32, 3), 'ff': (31, 1)}) == (95, 4)
    assert logic.totals({'ff': (31, 1), 'tt': (32, 0)}) == (63, 1)


def test_totals_need_a_fit():
    with pytest.raises(ValueError):
        logic.totals({})


def test_every_fit_runs_each_fit_in_its_own_folder(tmp_path, monkeypatch):
    calls = []

    def run(fit, build_dir):
        calls.append((fit, build_dir))
        return {'a.json': (5, 0), 'b.json': (5, 2)}[fit]

    monkeypatch.setattr(logic, 'scenarios', run)
    results = logic.every_fit({'tt': 'a.json', 'ss': 'b.json'}, tmp_path)
    assert results == {'tt': (5, 0), 'ss': (5, 2)}
    assert sorted(calls) == [('a.json', tmp_path / 'cocotb_tt'), ('b.json', tmp_path / 'cocotb_ss')]


def test_every_fit_fails_on_a_missing_fit(tmp_path):
    with pytest.raises(RuntimeError):
        logic.every_fit({'tt': tmp_path / 'none.json'}, tmp_path)
    with pytest.raises(ValueError):
        logic.every_fit({}, tmp_path)

