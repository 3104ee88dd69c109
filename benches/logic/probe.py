import json
import os
from pathlib import Path

import cocotb

from harness import fit_path, start
from model.fit import Fit

LIMIT = 60e-6


@cocotb.test()
async def cold_start_probe(dut):
    nsel = int(os.environ['LOGIC_NSEL'])
    loop = await start(dut, Fit.load(fit_path()), nsel=nsel)
    await loop.wait_for(lambda pins: pins['lock'] or pins['cal_fail'], LIMIT, 'lock or cal_fail')
    pins = loop.pins
    result = {
        'lock_time_us': loop.lock_time * 1e6 if pins['lock'] else None,
        'band': pins['band'],
        'cal_fail': bool(pins['cal_fail']),
    }
    Path(os.environ['LOGIC_RESULT']).write_text(json.dumps(result))
