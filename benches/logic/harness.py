import heapq
import json
import math
import os
import random
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Event, FallingEdge, Timer
from cocotb.utils import get_sim_time

from model import pll as edge_model
from model.fit import Fit
from model.pll import Pll
from model.rows import FIRST_EDGE_CYCLES  # the divider's first fb edge after its reset, in ring rising edges

REFERENCE_PERIOD = 20e-9
PICOSECOND = 1e-12
LOOKAHEAD = 1e-9
SEED = 1222

RESET, BIAS, PRESET, SEARCH, ACQUIRE, RUN, FAIL, CAL = range(8)
STATE_NAMES = ('reset', 'bias', 'preset', 'search', 'acquire', 'run', 'fail', 'cal')

CTRL, BAND, STATUS, TRIM, GAIN = range(5)

REF_RISE, REF_FALL, FB_RISE, FB_FALL, STEP = range(5)


def fit_path():
    path = os.environ.get('LOGIC_FIT')
    if not path:
        raise RuntimeError('LOGIC_FIT names no fit file')
    return Path(path)


def load_fit_data():
    return json.loads(fit_path().read_text())


def scaled_fit(data, ring=1.0, pump=1.0):
    """A copy of a fit with every ring frequency times ring and every pump current times pump.

    The detector's charges are pump current over time, so its charge at zero
    error and its measured transfer scale with the pump too.
    """
    data = json.loads(json.dumps(data))
    data['ring']['f_hz'] = [[f * ring for f in curve] for curve in data['ring']['f_hz']]
    for side in ('up_a', 'dn_a'):
        data['pump'][side] = {key: [i * pump for i in values] for key, values in data['pump'][side].items()}
    detector = data['detector']
    detector['zero_charge_c'] *= pump
    transfer = detector.get('transfer')
    if transfer is not None:
        for table in [transfer] if 'charge_c' in transfer else transfer.values():
            table['charge_c'] = [charge * pump for charge in table['charge_c']]
    return Fit.from_dict(data)


def now():
    return get_sim_time('ps') * PICOSECOND


def ctrl_word(enable=1, nsel=2, override=0, restart=0):
    return enable | nsel << 1 | override << 3 | restart << 4


class Loop:
    """The RTL closed around the edge-by-edge model.

    Events run in time order from one heap. At every reference rising edge the
    pins are read one picosecond after the edge, applied to the model, and the
    model is advanced to the next reference edge, which schedules the fb edges
    of that span. While the reference is stopped the same step runs every
    reference period with no reference edge.
    """

    def __init__(self, dut, fit, nsel=2, fb_skew=0.0, phase=None, fb_duty=0.5):
        self.dut = dut
        self.fit = fit
        if abs(fb_skew) >= LOOKAHEAD:
            raise ValueError(f'fb skew {fb_skew} s is beyond the model look-ahead')
        if not 0.0 < fb_duty < 1.0:
            raise ValueError(f'fb duty cycle {fb_duty} is not between 0 and 1')
        self.fb_skew = fb_skew
        self.fb_duty = fb_duty
        phase = random.Random(SEED).random() if phase is None else phase
        self.pll = Pll(fit, nsel=nsel, band=0, vctrl=0.0, phase=phase)
        self.pll.set_pins(hold=1, preset=0, pd=1)

        self.origin = now()
        self.events = []
        self.sequence = 0
        self.reference_on = True
        self.last_fb = None
        self.model_hold = None
        self.divider_held = True
        self.release_edges = []
        self.pins = {}
        self.errors = []
        self.history = []
        self.fb_times = []
        self.fb_delivered = []
        self.ref_delivered = []
        self.released = None
        self.lock_time = None
        self.clk_en_low_since = 0.0
        self.clk_en_ever = False
        self.preset_divider_pulse = False
        self._tick = Event()

        dut.ref_clk.value = 0
        dut.fb_clk.value = 0
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0

    # event queue

    def push(self, time, kind):
        heapq.heappush(self.events, (round(time / PICOSECOND), self.sequence, kind))
        self.sequence += 1

    async def run(self):
        self.push(self.origin + REFERENCE_PERIOD, REF_RISE)
        while True:
            stamp, _, kind = heapq.heappop(self.events)
            wait = stamp - get_sim_time('ps')
            if wait < 0:
                raise RuntimeError(f'event at {stamp} ps scheduled in the past')
            if wait > 0:
                await Timer(wait, 'ps')
            if kind == REF_RISE:
                self.dut.ref_clk.value = 1
                self.ref_delivered.append(stamp * PICOSECOND)
            elif kind == REF_FALL:
                self.dut.ref_clk.value = 0
            elif kind == FB_RISE:
                self.dut.fb_clk.value = 1
                self.fb_delivered.append(stamp * PICOSECOND)
            elif kind == FB_FALL:
                self.dut.fb_clk.value = 0
            if kind in (REF_RISE, STEP):
                await Timer(1, 'ps')
                self.step(stamp * PICOSECOND, kind == REF_RISE)

    def stop_reference(self):
        self.reference_on = False

    def start_reference(self):
        self.reference_on = True

    # one reference period

    def read_pins(self):
        dut = self.dut
        names = ('pd', 'fast', 'preset', 'hold', 'band', 'nsel', 'trim', 'level', 'div_rst', 'clk_en', 'lock', 'lor', 'cal_fail')
        pins = {name: int(getattr(dut, name).value) for name in names}
        pins['state'] = int(dut.control.state.value)
        pins['differ'] = int(dut.registers.differ.value)
        return pins

    def step(self, time, reference_edge):
        previous = self.pins
        pins = self.read_pins()
        self.pins = pins
        self.check(time, previous, pins)
        self.history.append((time, pins))

        # pins into the model
        hold = pins['hold'] if self.model_hold is None else self.model_hold
        self.pll.set_pins(band=pins['band'], nsel=pins['nsel'], hold=hold, preset=pins['preset'], pd=pins['pd'],
                          trim=pins['trim'], level=pins['level'])

        # divider reset
        # The model has no divider reset, so div_rst stops its divider and, on
        # release, sets its next edge on the ring's first rising edge after
        # the release, as the transistor divider counts from its reset. The
        # model already runs LOOKAHEAD past the reference edge that released
        # it, so the ring phase at the release is taken back by that span.
        # Ring rising edges sit at whole cycles of the model's ring phase.
        if pins['div_rst'] and not self.divider_held:
            self.pll.state[edge_model.THETA_NEXT] = math.inf
        if self.divider_held and not pins['div_rst']:
            ring = self.fit.frequency(pins['band'], self.pll.vctrl)
            released = self.pll.state[edge_model.THETA] - ring * (self.pll.time - (time - self.origin))
            self.pll.state[edge_model.THETA_NEXT] = math.floor(released) + FIRST_EDGE_CYCLES
            self.release_edges.append((time, pins["state"], ring))
        self.divider_held = bool(pins['div_rst'])

        # The model runs a nanosecond ahead of the RTL, so that an fb edge
        # moved early by the skew is still scheduled in the future.
        stop = time + REFERENCE_PERIOD
        if reference_edge:
            self.push(time + REFERENCE_PERIOD / 2, REF_FALL)
        references = [stop - self.origin] if self.reference_on else []
        edges = self.pll.advance(stop + LOOKAHEAD - self.origin, references) + self.origin
        if not self.divider_held:
            for edge in edges:
                self.schedule_fb(edge)
        self.push(stop, REF_RISE if self.reference_on else STEP)

        tick, self._tick = self._tick, Event()
        tick.set()

    def schedule_fb(self, edge):
        period = edge - self.last_fb if self.last_fb is not None else REFERENCE_PERIOD
        self.last_fb = edge
        self.fb_times.append(edge)
        rise = edge + self.fb_skew
        self.push(rise, FB_RISE)
        self.push(rise + min(period, 2 * REFERENCE_PERIOD) * self.fb_duty, FB_FALL)

    # rules that hold in every scenario

    def fail(self, time, message):
        self.errors.append(f'{time * 1e6:.3f} us: {message}')

    def check(self, time, previous, pins):
        if pins['clk_en']:
            self.clk_en_ever = True
            if not pins['lock']:
                self.fail(time, 'clk_en high without lock')
            if not previous.get('clk_en') and pins['differ']:
                self.fail(time, 'gate opened while the shadow fields differ from the pins')
        elif previous.get('clk_en', 0):
            self.clk_en_low_since = time

        if pins['fast'] != (pins['state'] in (BIAS, PRESET)):
            self.fail(time, f'fast {pins["fast"]} in {STATE_NAMES[pins["state"]]}')
        if pins['state'] == SEARCH:
            if (pins['clk_en'], pins['hold'], pins['preset']) != (0, 1, 1):
                self.fail(time, 'search without clk_en low, hold and preset high')
            if previous.get('state') not in (PRESET, SEARCH):
                self.fail(time, f'search entered from {STATE_NAMES[previous.get("state", 0)]}')
        if pins['state'] == CAL and (pins['clk_en'], pins['hold'], pins['preset']) != (0, 1, 1):
            self.fail(time, 'calibration without clk_en low, hold and preset high')
        if pins['level'] and pins['state'] != CAL:
            self.fail(time, f'level high in {STATE_NAMES[pins["state"]]}')
        if pins['lor'] and (pins['lock'] or pins['clk_en'] or not pins['hold']):
            self.fail(time, 'loss of reference with lock or clk_en high or hold low')

        if not previous:
            return
        for name in ('band', 'nsel'):
            if pins[name] != previous[name]:
                if pins['clk_en'] or time - self.clk_en_low_since < REFERENCE_PERIOD - PICOSECOND * 10:
                    self.fail(time, f'{name} moved from {previous[name]} to {pins[name]} with the gate open')
                # the loop must never run on a band or N that it is changing to
                if not (pins['hold'] and previous['hold']):
                    self.fail(time, f'{name} moved from {previous[name]} to {pins[name]} with hold low')
        if pins['pd'] and not previous['pd'] and (pins['clk_en'] or previous['clk_en']):
            self.fail(time, 'pd rose before clk_en had been low for a cycle')

        if pins['state'] == PRESET and pins['div_rst']:
            self.preset_divider_pulse = True
        if previous['state'] == PRESET and pins['state'] != PRESET:
            if not self.preset_divider_pulse:
                self.fail(time, 'preset ended without a div_rst pulse')
            self.preset_divider_pulse = False

        if pins['lock'] and not previous['lock'] and self.lock_time is None and self.released is not None:
            self.lock_time = time - self.released

    # scenario helpers

    async def next_step(self):
        await self._tick.wait()

    async def cycles(self, count):
        for _ in range(count):
            await self.next_step()

    async def wait_for(self, predicate, limit, what):
        """Step until predicate(pins) holds, or fail after limit seconds."""
        deadline = now() + limit
        while not predicate(self.pins):
            if now() > deadline:
                raise AssertionError(f'{what} not reached within {limit * 1e6:.1f} us '
                                     f'(state {STATE_NAMES[self.pins["state"]]})')
            await self.next_step()
        return now()

    async def write(self, address, data):
        """Register write set up at a falling edge of ref_clk and taken at the next rising edge."""
        await self.falling_reference()
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_write.value = 1
        await self.falling_reference()
        self.dut.reg_write.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, 'ps')
        return int(self.dut.reg_rdata.value)

    async def falling_reference(self):
        await FallingEdge(self.dut.ref_clk)
        await Timer(1, 'ps')

    async def release_reset(self):
        await self.cycles(3)
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1
        self.released = now()
        await self.cycles(3)

    def states_since(self, time):
        return [pins['state'] for stamp, pins in self.history if stamp >= time]

    def fb_offsets(self, start_time):
        """fb rising edges at the RTL pin less the nearest reference rising edge, from start_time on."""
        references = np.array(self.ref_delivered)
        edges = np.array([edge for edge in self.fb_delivered if edge >= start_time])
        if references.size < 2 or edges.size == 0:
            raise AssertionError('no fb or reference edges to compare')
        index = np.clip(np.searchsorted(references, edges), 1, references.size - 1)
        before, after = references[index - 1], references[index]
        return np.where(edges - before < after - edges, edges - before, edges - after)

    def fb_frequency(self, span=2e-6):
        """Mean fb frequency over the last span of fb edges."""
        edges = [edge for edge in self.fb_times if edge >= now() - span]
        if len(edges) < 2:
            raise AssertionError('too few fb edges to measure')
        return (len(edges) - 1) / (edges[-1] - edges[0])

    def assert_clean(self):
        assert not self.errors, 'rule broken: ' + '; '.join(self.errors[:5])


async def start(dut, fit, nsel=2, fb_skew=0.0, override=0, band=None, fb_duty=0.5):
    """Loop running, reset released, enable written; returns the loop."""
    loop = Loop(dut, fit, fb_skew=fb_skew, fb_duty=fb_duty)
    cocotb.start_soon(loop.run())
    await loop.release_reset()
    if band is not None:
        await loop.write(BAND, band)
    await loop.write(CTRL, ctrl_word(nsel=nsel, override=override))
    return loop


async def lock(loop, limit=40e-6):
    return await loop.wait_for(lambda pins: pins['lock'] and pins['clk_en'], limit, 'lock with clk_en')
