import cocotb

from harness import (ACQUIRE, BAND, BIAS, CAL, CTRL, FAIL, GAIN, PRESET, REFERENCE_PERIOD, RESET, RUN, SEARCH,
                     STATE_NAMES, STATUS, TRIM, ctrl_word, fit_path, load_fit_data, lock, now, scaled_fit, start)
from model import calibration
from model.fit import Fit

LOCK_LIMIT = 25e-6
SLOWEST_BAND = 15
STOP = 2e-6
FLAG_LIMIT = 1e-6
CLEAR_LIMIT = 4e-6
STATIC_PHASE = 100e-12


def target(fit, nsel):
    return fit.modulus(nsel) * fit.reference_hz


def search_result(fit, nsel):
    """Band that the search should find with vctrl at the preset voltage."""
    kept = [band for band in range(16) if fit.frequency(band, fit.preset_v) >= target(fit, nsel)]
    return max(kept) if kept else None


def search_results(fit, nsel):
    """Bands that the search may end on when each count may read one edge high.

    The search ends on a band that it kept and the next slower band, which it
    always tries, counted below the target.
    """
    low, high = target(fit, nsel) * 63 / 64, target(fit, nsel)
    frequency = [fit.frequency(band, fit.preset_v) for band in range(16)] + [0.0]
    return {band for band in range(16) if frequency[band] > low and frequency[band + 1] < high}


def assert_band(loop, nsel):
    expected = search_results(loop.fit, nsel)
    assert loop.pins['band'] in expected, f'band {loop.pins["band"]} found, {sorted(expected)} expected'


def assert_locked_at(loop, nsel):
    pins = loop.pins
    assert pins['nsel'] == nsel, f'nsel pin {pins["nsel"]}, written {nsel}'
    fb = loop.fb_frequency()
    assert abs(fb / loop.fit.reference_hz - 1) < 1e-3, f'fb at {fb / 1e6:.3f} MHz in lock'


async def hold_lock(loop, span):
    """Run span seconds, failing if lock, clk_en or the reference flag moves."""
    start_time = now()
    while now() < start_time + span:
        await loop.next_step()
        pins = loop.pins
        assert pins['lock'] and pins['clk_en'] and not pins['lor'], \
            f'lock {pins["lock"]}, clk_en {pins["clk_en"]}, lor {pins["lor"]} {(now() - start_time) * 1e6:.2f} us after lock'


async def cold_start(dut, nsel, fb_skew=0.0, fb_duty=0.5):
    fit = Fit.load(fit_path())
    loop = await start(dut, fit, nsel=nsel, fb_skew=fb_skew, fb_duty=fb_duty)
    await lock(loop, 40e-6)
    assert loop.lock_time <= LOCK_LIMIT, f'lock after {loop.lock_time * 1e6:.2f} us'
    assert_band(loop, nsel)
    await hold_lock(loop, 4e-6)
    assert_locked_at(loop, nsel)
    loop.assert_clean()
    dut._log.info(f'nsel {nsel}: lock {loop.lock_time * 1e6:.2f} us after reset release in band {loop.pins["band"]}')
    return loop


# cold start at each N

@cocotb.test()
async def cold_start_n12(dut):
    await cold_start(dut, 0)


@cocotb.test()
async def cold_start_n14(dut):
    await cold_start(dut, 1)


@cocotb.test()
async def cold_start_n16(dut):
    await cold_start(dut, 2)


# fb with an uneven duty cycle

@cocotb.test()
@cocotb.parametrize(duty=(0.4, 0.6))
async def fb_duty_cycle(dut, duty):
    loop = await cold_start(dut, 2, fb_duty=duty)
    await hold_lock(loop, 6e-6)
    assert_locked_at(loop, 2)
    assert not any(pins['lor'] for _, pins in loop.history), 'loss of reference flagged with the reference running'
    loop.assert_clean()


# fb against ref across the crossing edges

@cocotb.test()
@cocotb.parametrize(skew_ps=(-500, 0, 500))
async def locked_fb_skew(dut, skew_ps):
    loop = await cold_start(dut, 2, fb_skew=skew_ps * 1e-12)
    locked = now()
    await hold_lock(loop, 10e-6)
    # fb stands at the skew from ref, moved by the loop's static phase at this
    # fit (tens of ps, fb early), and holds there
    offsets = loop.fb_offsets(locked)
    assert len(offsets) > 400 and max(offsets) - min(offsets) < 20e-12 and \
        all(abs(offset - skew_ps * 1e-12) < STATIC_PHASE for offset in offsets), \
        f'fb from {min(offsets) * 1e12:.0f} to {max(offsets) * 1e12:.0f} ps off ref'
    assert not any(pins['lor'] for _, pins in loop.history), 'loss of reference flagged with the reference running'
    loop.assert_clean()


# reference stops while locked

@cocotb.test()
async def reference_stop(dut):
    loop = await cold_start(dut, 2)
    band = loop.pins['band']

    stopped = now()
    loop.stop_reference()
    gated = await loop.wait_for(lambda pins: pins['lor'] and not pins['clk_en'], 400e-9, 'loss of reference')
    await loop.cycles(100)
    pins = loop.pins
    assert pins['lor'] and not pins['lock'] and not pins['clk_en'] and pins['hold'], \
        f'with the reference stopped: lor {pins["lor"]}, lock {pins["lock"]}, clk_en {pins["clk_en"]}, hold {pins["hold"]}'
    dut._log.info(f'clock gated {(gated - stopped) * 1e9:.0f} ns after the reference stopped')

    returned = now()
    loop.start_reference()
    await lock(loop, 20e-6)
    states = loop.states_since(returned)
    assert SEARCH not in states and PRESET not in states, 'acquisition after the stop went through a search'
    assert ACQUIRE in states, 'no acquisition after the stop'
    assert loop.pins['band'] == band
    await hold_lock(loop, 4e-6)
    assert_locked_at(loop, 2)
    loop.assert_clean()


# band search that cannot succeed

async def failed_search(dut, ring):
    data = load_fit_data()
    base = Fit.from_dict(data)
    fit = scaled_fit(data, ring=ring * target(base, 2) / base.frequency(0, base.preset_v))
    assert search_result(fit, 2) is None

    loop = await start(dut, fit, nsel=2)
    await loop.wait_for(lambda pins: pins['cal_fail'], 20e-6, 'cal_fail')
    await loop.cycles(200)
    assert loop.pins['state'] == FAIL and loop.pins['cal_fail']
    assert not loop.clk_en_ever, 'clk_en rose on a failed search'
    assert not any(pins['lock'] for _, pins in loop.history), 'lock reported on a failed search'
    status = await loop.read(STATUS)
    assert status & 0b1101 == 0b0100, f'status {status:08b}'
    loop.assert_clean()
    return loop


@cocotb.test()
async def search_cannot_succeed(dut):
    loop = await failed_search(dut, 0.96)

    # a restart searches again through preset and fails again
    restarted = now()
    await loop.write(CTRL, ctrl_word(nsel=2, restart=1))
    await loop.wait_for(lambda pins: pins['state'] == SEARCH, 60 * REFERENCE_PERIOD, 'search after restart')
    assert not loop.pins['cal_fail']
    await loop.wait_for(lambda pins: pins['cal_fail'], 20e-6, 'cal_fail after restart')
    states = loop.states_since(restarted)
    assert states.index(PRESET) < states.index(SEARCH)
    assert not loop.clk_en_ever
    loop.assert_clean()


@cocotb.test()
async def search_far_too_slow(dut):
    # trial bands near half the target, where a sampled reference toggle would
    # alias, must neither flag a loss of reference nor restart the search
    loop = await failed_search(dut, 0.6)
    assert not any(pins['lor'] for _, pins in loop.history), 'loss of reference flagged with the reference running'


# acquisition that times out

@cocotb.test()
async def acquire_timeout(dut):
    data = load_fit_data()
    base = Fit.from_dict(data)
    band = search_result(base, 2)
    step = base.frequency(band, base.preset_v) / base.frequency(band + 1, base.preset_v) - 1
    ring = target(base, 2) * (1 + step / 2) / base.frequency(band, base.preset_v)

    # a pump a million times weaker leaves the ring at its preset frequency, off the target by half a band step
    fit = scaled_fit(data, ring=ring, pump=1e-6)
    assert search_result(fit, 2) == band

    loop = await start(dut, fit, nsel=2)
    await loop.wait_for(lambda pins: pins['cal_fail'], 60e-6, 'cal_fail after two acquisitions')
    states = [state for _, pins in loop.history for state in [pins['state']]]
    visits = [state for index, state in enumerate(states) if index == 0 or state != states[index - 1]]
    assert visits[-6:] == [ACQUIRE, PRESET, SEARCH, CAL, ACQUIRE, FAIL], f'states {visits}'
    assert not loop.clk_en_ever
    loop.assert_clean()


# nsel changed while locked

@cocotb.test()
async def nsel_change_locked(dut):
    loop = await cold_start(dut, 2)
    written = now()
    await loop.write(CTRL, ctrl_word(nsel=0))
    await loop.wait_for(lambda pins: not pins['clk_en'], 3 * REFERENCE_PERIOD, 'clk_en low after the write')
    await lock(loop, 30e-6)
    states = loop.states_since(written)
    assert states.index(PRESET) < states.index(SEARCH), 'search after the nsel write not preceded by preset'
    assert_band(loop, 0)
    await hold_lock(loop, 4e-6)
    assert_locked_at(loop, 0)
    loop.assert_clean()


# restart while locked

@cocotb.test()
async def restart_locked(dut):
    loop = await cold_start(dut, 2)
    restarted = now()
    await loop.write(CTRL, ctrl_word(nsel=2, restart=1))
    await loop.wait_for(lambda pins: not pins['clk_en'], 3 * REFERENCE_PERIOD, 'clk_en low after restart')
    await lock(loop, 30e-6)
    states = loop.states_since(restarted)
    assert PRESET in states and states.index(PRESET) < states.index(SEARCH), 'restart did not search through preset'
    assert (await loop.read(CTRL)) & 0b10000 == 0, 'restart bit reads back'
    await hold_lock(loop, 2e-6)
    assert_locked_at(loop, 2)
    loop.assert_clean()


# register writes in search, acquire and run

async def write_in_state(dut, state, writes, nsel, override, search_again):
    fit = Fit.load(fit_path())
    loop = await start(dut, fit, nsel=2)
    await loop.wait_for(lambda pins: pins['state'] == state, 30e-6, f'state {state}')
    if state == RUN:
        await loop.cycles(50)
    written = now()
    for address, data in writes(loop):
        await loop.write(address, data)
    await loop.wait_for(lambda pins: pins['state'] == PRESET, 3 * REFERENCE_PERIOD, 'preset after the write')
    await lock(loop, 30e-6)
    states = loop.states_since(written)
    assert (SEARCH in states) == search_again, f'search after the write: {SEARCH in states}'
    status = await loop.read(CTRL)
    assert status >> 1 & 0b111 == nsel | override << 2
    if override:
        assert loop.pins['band'] == await loop.read(BAND) & 0xF
    else:
        assert_band(loop, nsel)
    await hold_lock(loop, 4e-6)
    assert_locked_at(loop, nsel)
    loop.assert_clean()


@cocotb.test()
async def write_nsel_in_search(dut):
    await write_in_state(dut, SEARCH, lambda loop: [(CTRL, ctrl_word(nsel=1))], 1, 0, True)


@cocotb.test()
async def write_band_in_acquire(dut):
    def writes(loop):
        return [(BAND, 15 - loop.pins['band'])]
    await write_in_state(dut, ACQUIRE, writes, 2, 0, True)


@cocotb.test()
async def write_override_in_run(dut):
    def writes(loop):
        return [(BAND, loop.pins['band']), (CTRL, ctrl_word(nsel=2, override=1))]
    await write_in_state(dut, RUN, writes, 2, 1, False)


# steady frequency error after lock

@cocotb.test()
async def frequency_error_drops_lock(dut):
    loop = await cold_start(dut, 2)

    # the pump is cut off in the model alone, as if the filter had failed, and the ring runs 2 % fast
    loop.model_hold = 1
    loop.pll.fit = scaled_fit(load_fit_data(), ring=1.02)
    loop.fit = loop.pll.fit
    error_start = now()
    dropped = await loop.wait_for(lambda pins: not pins['lock'], 6e-6, 'loss of lock')
    assert not loop.pins['clk_en']
    slip = (dropped - error_start) * 0.02 * loop.fit.reference_hz
    dut._log.info(f'lock dropped {(dropped - error_start) * 1e6:.2f} us after the error, at a slip of {slip:.2f} cycles')
    assert slip < 3.5, f'lock held for a slip of {slip:.2f} cycles'
    loop.assert_clean()


# refused nsel write

@cocotb.test()
async def nsel_three_refused(dut):
    loop = await cold_start(dut, 2)
    before = await loop.read(CTRL)
    written = now()
    # refused writes that would otherwise set the override, restart, and clear enable
    for word in (ctrl_word(nsel=3, override=1, restart=1), ctrl_word(enable=0, nsel=3)):
        await loop.write(CTRL, word)
        await loop.cycles(5)
        assert await loop.read(STATUS) & 0b10000, 'write_error not set'
        assert await loop.read(CTRL) == before, f'control register {await loop.read(CTRL):08b} after a refused write'
    await hold_lock(loop, 2e-6)
    assert PRESET not in loop.states_since(written)
    await loop.write(CTRL, ctrl_word(nsel=2))
    await loop.cycles(2)
    assert not await loop.read(STATUS) & 0b10000, 'write_error not cleared by a valid write'
    await hold_lock(loop, 1e-6)
    loop.assert_clean()


# enable cleared while running

@cocotb.test()
async def enable_cleared_in_run(dut):
    loop = await cold_start(dut, 2)
    await loop.write(CTRL, ctrl_word(enable=0))
    await loop.wait_for(lambda pins: pins['pd'], 4 * REFERENCE_PERIOD, 'pd after enable cleared')
    assert loop.pins['state'] == RESET and not loop.pins['clk_en']
    loop.assert_clean()


# reference stops outside run

async def stop_for(loop, span=STOP):
    """Stop the reference for span and start it again.

    Checks that the flag rises within FLAG_LIMIT and that the state, the band
    pins and the found band stand still while the reference is stopped;
    returns the time at which the reference returned. The reference edge
    already due when the stop is asked for still comes, so the stop counts
    from the step after it.
    """
    loop.stop_reference()
    await loop.next_step()
    state, band = loop.pins['state'], loop.pins['band']
    found = await loop.read(BAND) >> 4
    stopped = now()
    flagged = await loop.wait_for(lambda pins: pins['lor'], FLAG_LIMIT, 'loss of reference')
    while now() < stopped + span:
        await loop.next_step()
    seen = {(pins['state'], pins['band'], pins['lor']) for stamp, pins in loop.history if stamp >= flagged}
    assert seen == {(state, band, 1)}, \
        f'with the reference stopped in {STATE_NAMES[state]} in band {band}: (state, band, lor) {sorted(seen)}'
    assert await loop.read(BAND) >> 4 == found, 'found band moved with the reference stopped'
    loop.dut._log.info(f'reference stopped in {STATE_NAMES[state]}: flag {(flagged - stopped) * 1e9:.0f} ns '
                       'after the stop')
    returned = now()
    loop.start_reference()
    # the flag clears after 32 fb cycles that saw the reference move: 1.9 us
    # at the slowest fb, band 15 at the preset voltage at ss over N = 16
    await loop.wait_for(lambda pins: not pins['lor'], CLEAR_LIMIT, 'flag cleared after the reference returned')
    return returned


async def lock_after_stop(loop, returned, nsel=2):
    """Lock after a stop, on the band that the search should find, with no time-out or failure."""
    await lock(loop, 40e-6)
    states = loop.states_since(returned)
    assert FAIL not in states and not any(pins['cal_fail'] for _, pins in loop.history), 'search failed'
    assert states.count(ACQUIRE) and PRESET not in states[states.index(ACQUIRE):], 'acquisition timed out'
    assert_band(loop, nsel)
    await hold_lock(loop, 4e-6)
    assert_locked_at(loop, nsel)
    loop.assert_clean()


@cocotb.test()
async def reference_stop_in_bias(dut):
    loop = await start(dut, Fit.load(fit_path()), nsel=2)
    await loop.wait_for(lambda pins: pins['state'] == BIAS, 4 * REFERENCE_PERIOD, 'bias')
    await loop.cycles(50)
    assert loop.pins['band'] == SLOWEST_BAND, f'band {loop.pins["band"]} in bias'
    returned = await stop_for(loop)
    await lock_after_stop(loop, returned)


@cocotb.test()
async def reference_stop_in_preset(dut):
    loop = await start(dut, Fit.load(fit_path()), nsel=2)
    await loop.wait_for(lambda pins: pins['state'] == PRESET, 4e-6, 'preset')
    await loop.cycles(10)
    assert loop.pins['band'] == SLOWEST_BAND and not loop.pins['div_rst']
    returned = await stop_for(loop)
    await lock_after_stop(loop, returned)


@cocotb.test()
@cocotb.parametrize(cycles=(5, 72, 73, 74, 75, 76, 160, 290))
async def reference_stop_in_search(dut, cycles):
    # the stops fall early in a trial, at the ends of the first trial's count,
    # in the third trial and at the end of the fourth
    loop = await start(dut, Fit.load(fit_path()), nsel=2)
    await loop.wait_for(lambda pins: pins['state'] == SEARCH, 6e-6, 'search')
    await loop.cycles(cycles)
    assert loop.pins['state'] == SEARCH
    returned = await stop_for(loop)
    await lock_after_stop(loop, returned)


@cocotb.test()
async def reference_stop_in_fail(dut):
    loop = await failed_search(dut, 0.96)
    assert loop.pins['band'] == 0 and await loop.read(BAND) >> 4 == 0, 'failed search not left on band 0'
    await stop_for(loop)
    await loop.cycles(50)
    pins = loop.pins
    assert pins['state'] == FAIL and pins['cal_fail'] and pins['band'] == 0 and not pins['lor'], \
        f'after the stop in fail: state {STATE_NAMES[pins["state"]]}, cal_fail {pins["cal_fail"]}, band {pins["band"]}'
    assert not loop.clk_en_ever
    loop.assert_clean()


# reset during the search

@cocotb.test()
async def reset_during_search(dut):
    loop = await start(dut, Fit.load(fit_path()), nsel=2)
    await loop.wait_for(lambda pins: pins['state'] == SEARCH, 6e-6, 'search')
    await loop.cycles(100)
    await loop.falling_reference()
    dut.rst_n.value = 0
    await loop.cycles(4)
    pins = loop.pins
    assert (pins['state'], pins['band'], pins['pd'], pins['hold'], pins['lor'], pins['cal_fail'], pins['clk_en']) == \
        (RESET, SLOWEST_BAND, 1, 1, 0, 0, 0), f'pins in reset: {pins}'
    assert await loop.read(BAND) == SLOWEST_BAND << 4 | SLOWEST_BAND, 'band register not at its reset value'

    await loop.falling_reference()
    dut.rst_n.value = 1
    loop.released, loop.lock_time = now(), None
    await loop.cycles(3)
    assert loop.pins['state'] == RESET, 'left reset without enable'
    await loop.write(CTRL, ctrl_word(nsel=2))
    await lock(loop, 40e-6)
    assert loop.lock_time <= LOCK_LIMIT, f'lock after {loop.lock_time * 1e6:.2f} us'
    assert_band(loop, 2)
    await hold_lock(loop, 4e-6)
    assert_locked_at(loop, 2)
    loop.assert_clean()


# loop-gain calibration

async def assert_calibrated(loop, nsel):
    """The gain register and the trim pins against the model twin at the band on the pins."""
    fit, band = loop.fit, loop.pins['band']
    gain = await loop.read(GAIN)
    trim = await loop.read(TRIM)
    clamp = bool(await loop.read(STATUS) & 0b100000)
    gains = calibration.possible_gains(fit, nsel, band)
    codes = calibration.trim_codes(fit, nsel, band)
    assert gain in gains, f'D = {gain} read, {gains} expected at band {band}'
    assert trim & 0x1F == calibration.choose(gain)[0] and trim & 0x1F in codes, \
        f'trim code {trim & 0x1F} after D = {gain}, {codes} expected'
    assert trim & 0x1F == loop.pins['trim'], f'trim register {trim & 0x1F}, pins {loop.pins["trim"]}'
    assert clamp == calibration.choose(gain)[1], f'clamp flag {clamp} at D = {gain}'
    loop.dut._log.info(f'N = {fit.modulus(nsel)}, band {band}: D = {gain} of {gains}, code {trim & 0x1F} of {codes}, '
                       f'twin trim_code {calibration.trim_code(fit, nsel, band)}')
    return gain, trim & 0x1F, clamp


@cocotb.test()
@cocotb.parametrize(nsel=(0, 1, 2))
async def calibration_at_each_n(dut, nsel):
    loop = await cold_start(dut, nsel)
    states = loop.states_since(loop.released)
    assert states.index(SEARCH) < states.index(CAL) < states.index(ACQUIRE), 'calibration not between search and acquire'
    assert any(pins['level'] for _, pins in loop.history), 'the second preset level was never set'
    gain, code, clamp = await assert_calibrated(loop, nsel)
    assert not clamp
    loop.assert_clean()


def bent_fit(power):
    """A fit whose every ring curve is raised to a power about its preset frequency, so its gain is power times as high."""
    data = load_fit_data()
    base = Fit.from_dict(data)
    preset = [base.frequency(band, base.preset_v) for band in range(16)]
    data['ring']['f_hz'] = [[preset[band] * (f / preset[band]) ** power for f in curve]
                            for band, curve in enumerate(data['ring']['f_hz'])]
    return Fit.from_dict(data)


@cocotb.test()
@cocotb.parametrize(power=(0.15, 4.0))
async def calibration_clamped(dut, power):
    fit = bent_fit(power)
    loop = await start(dut, fit, nsel=2)
    await loop.wait_for(lambda pins: pins['state'] == ACQUIRE, 30e-6, 'acquire after the calibration')
    await loop.cycles(2)
    gain, code, clamp = await assert_calibrated(loop, 2)
    assert clamp and code == (calibration.LAST_CODE if power < 1 else 0), f'code {code}, clamp {clamp} at D = {gain}'
    loop.assert_clean()


@cocotb.test()
@cocotb.parametrize(cycles=(100, 205, 300, 430))
async def reference_stop_in_calibration(dut, cycles):
    # the stops fall in the first count, the settling at the second level, the
    # second count and the choice of the code
    loop = await start(dut, Fit.load(fit_path()), nsel=2)
    await loop.wait_for(lambda pins: pins['state'] == CAL, 15e-6, 'calibration')
    await loop.cycles(cycles)
    assert loop.pins['state'] == CAL
    returned = await stop_for(loop)
    await lock_after_stop(loop, returned)
    await assert_calibrated(loop, 2)
    counted = [stamp for stamp, pins in loop.history if stamp >= returned and pins['level']]
    assert counted, 'no second level after the reference returned'


# divider restart into acquire

@cocotb.test()
@cocotb.parametrize(nsel=(0, 2))
async def divider_restart_into_acquire(dut, nsel):
    from harness import FIRST_EDGE_CYCLES

    fit = Fit.load(fit_path())
    loop = await start(dut, fit, nsel=nsel)
    await lock(loop, 40e-6)
    releases = [(stamp, ring) for stamp, state, ring in loop.release_edges if state == ACQUIRE]
    assert len(releases) == 1, f'{len(releases)} divider releases into acquire'
    released, ring = releases[0]

    # divider and pump held for the one reference cycle before the release
    held = [pins for stamp, pins in loop.history if released - REFERENCE_PERIOD <= stamp < released]
    assert held and all(pins['state'] == ACQUIRE and pins['div_rst'] and pins['hold'] for pins in held), \
        'the cycle before the release is not an acquire cycle with div_rst and hold high'
    stopped = [edge for edge in loop.fb_delivered if released - REFERENCE_PERIOD < edge < released]
    assert not stopped, f'{len(stopped)} fb edges while the divider was held'

    # first fb edge on the first ring edge after the release, plus the divider's delay
    # The detector's UP pumps from the release to that edge and speeds the ring
    # by a few percent, so the earliest bound allows a ring 10 % faster.
    first = min(edge for edge in loop.fb_delivered if edge > released)
    earliest = released + (FIRST_EDGE_CYCLES - 1) / (1.1 * ring) + fit.divider_delay[nsel]
    latest = released + FIRST_EDGE_CYCLES / ring + fit.divider_delay[nsel]
    assert earliest - 10e-12 <= first <= latest + 10e-12, \
        f'first fb edge {(first - released) * 1e9:.3f} ns after the release, ' \
        f'{(earliest - released) * 1e9:.3f} to {(latest - released) * 1e9:.3f} ns expected'

    # no loss of reference over the stop, and no lock before four windows after the edge into acquire
    # The lock detector's first window opens at that edge, one reference cycle before the release,
    # so the held cycle lies inside it.
    entered = released - REFERENCE_PERIOD
    assert not any(pins['lor'] for stamp, pins in loop.history if stamp >= entered), \
        'loss of reference flagged over the divider restart'
    locked = next(stamp for stamp, pins in loop.history if stamp > released and pins['lock'])
    assert locked - entered >= 4 * 32 * REFERENCE_PERIOD - 1e-12, \
        f'lock {(locked - entered) * 1e6:.2f} us after the edge into acquire, inside four windows'
    loop.assert_clean()
    dut._log.info(f'nsel {nsel}: first fb edge {(first - released) * 1e9:.3f} ns after the release edge, '
                  f'lock {(locked - released) * 1e6:.2f} us after it')
