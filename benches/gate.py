import resource
import subprocess
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from aurtx import bench, deck, gate_measure, measure, spice

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / 'benches/gate/gate_top.sv'
CONTROLLER = ROOT / 'rtl'
REFERENCE_HZ = 50e6
TARGET_HZ = 800e6
PERIOD = 1 / TARGET_HZ
NSEL = 2
TMAX = 25e-12

# the controller's flops are synthesised cells, about 300 ps from clock to output
COSIM_DELAY = 300e-12
SENSE_DELAY = 10e-12

# the ring starts from its operating point, so phases before this are the bench's own start-up
SETTLE = 10e-9
REF_FIRST = 10e-9

# band search at the plan's mid voltage, then vctrl probes over the window in the chosen band
SEARCH_STOP = 12e-9
PROBE_STOP = 14e-9
PROBE_COUNT = 3
VLOW, VHIGH = 0.45, 1.3

# reference stop on the analog top
LOOP_REF_FIRST = 1e-9
PREVIEW_STOP = 30e-9
REFERENCE_CYCLES = 1
# the monitor flags after five quiet fb cycles behind its two-stage synchroniser and gray_seen, about 170 ns in lock
LOSS_WAIT = 500e-9
CLOSE_WAIT = 10e-9

# the gate alone, driven with the controller's pin sequence at phases across one ring period
SWEEP_PHASES = 16
SWEEP_CLOSE = 3e-9
SWEEP_RELEASE = 6e-9
SWEEP_OPEN = 9e-9
SWEEP_STOP = 16e-9
SWEEP_SETTLE = 1.5e-9

# wrapper outputs in port order, with the analog net that each one drives
PINS = {
    'pd': 'pd', 'fast': 'fast', 'preset': 'preset', 'hold': 'hold',
    'band0': 'band0', 'band1': 'band1', 'band2': 'band2', 'band3': 'band3',
    'nsel0': 'nsel0', 'nsel1': 'nsel1', 'div_rst': 'rst', 'clk_en': 'clk_en',
    'lock': 'lock', 'lor': 'lor',
}
STAND_IN_PINS = ('pd', 'fast', 'band0', 'band1', 'band2', 'band3', 'nsel0', 'nsel1', 'div_rst', 'clk_en',
                 'lock', 'lor')


@dataclass(frozen=True)
class Event:
    name: str
    loop: bool
    stop: float


EVENTS = (
    Event('enable', False, 32e-9),
    Event('disable', False, 36e-9),
    Event('band', False, 76e-9),
)


def wire_loads():
    """Wire loads of the analog top on the nets the stand-in keeps."""
    loads = {'nbias': '20f', 'iunit': '10f', 'ifix': '20f', 'vctrl': '30f', 'ring': '15f', 'half': '10f',
             'fb': '20f'}
    return [f'cw_{net} {net} 0 {value}' for net, value in loads.items()]


def filter_c2(netlist=ROOT / 'blocks/lpf.spice'):
    """The filter's C2 device as the lpf cell draws it, moved from vctrl and vss to the stand-in's vctrl and ground."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == ['.subckt', 'lpf']:
            inside = True
        elif inside and words[:1] == ['.ends']:
            break
        elif inside and words[:3] == ['xc2', 'vctrl', 'vss']:
            return ' '.join(['xc2', 'vctrl', '0', *words[3:]]).split('$')[0].strip()
    raise ValueError(f'{netlist} holds no lpf cell with C2 from vctrl to vss')


def stand_in(vctrl):
    """Bias, reference, ring, dividers and gate as the analog top wires them, vctrl from a source."""
    return '\n'.join([
        '* references, with the pump input mirror as the load of iunit',
        'xbias pd nbias pbias vdd 0 bias',
        'xiref pd 0 0 0 vdd 0 nbias iunit ifix vdd 0 iref',
        deck.transistor('xunitlow', 'unitmid', 'iunit', 0, 0, 'nfet_01v8', 2, 1),
        deck.transistor('xunithigh', 'iunit', 'iunit', 'unitmid', 0, 'nfet_01v8', 16, 1),
        '',
        '* vctrl from a source through 1k, with the filter C2 on the node',
        f'vvctrl vctrl_src 0 dc {vctrl:.6f}',
        'rvctrl vctrl_src vctrl 1k',
        filter_c2(),
        '',
        '* ring, dividers and gate',
        'xvco vctrl band0 band1 band2 band3 ifix fast ring vdd 0 vco',
        'xdiv2 ring rst half vdd 0 div2',
        'xdivm half nsel0 nsel1 rst fb vdd 0 divm',
        'xclkout ring clk_en rst clk_out vdd 0 clkout',
        'cload clk_out 0 250f',
        f'xfbload fb 0 0 vdrv vdrv fb_load {deck.INVERTER}',
        *wire_loads(),
        '.ic v(xvco.ring1)=0',
    ])


def loop_top(vctrl):
    """The analog top with the pump, filter and detector that act when the reference stops."""
    return '\n'.join([
        '* trim held at its reset code and the preset at its upper level, since no event here moves them',
        'xpll ref clk_out fb band0 band1 band2 band3 nsel0 nsel1 hold preset pd fast clk_en rst 0 0 0 vdd 0 0 vdd 0 aurtx',
        'cload clk_out 0 250f',
        f'xfbload fb 0 0 vdrv vdrv fb_load {deck.INVERTER}',
        f'.ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xlpf.c1top)={vctrl:.6f} v(xpll.xvco.ring1)=0',
    ])


def reference(points):
    """The reference through a 200 ohm source, loaded by the controller's clock input."""
    return '\n'.join([
        f'vref ref_src 0 {deck.wave(points)}',
        'rref ref_src ref 200',
        f'xrefload ref 0 0 vdrv vdrv ref_load {deck.INVERTER}',
    ])


def controller(env, event, band, new_band, pins):
    """The RTL under d_cosim, sensing ref and fb and driving each pin through a kit inverter chain."""
    vdd = env.vdd
    outputs = [f'{pin}_d' for pin in PINS]
    arguments = ' '.join(f'"{argument}"' for argument in (
        'gate.vvp', f'+event:{event.name}', f'+band:{band}', f'+new_band:{new_band}'))
    lines = [
        'asense [ref fb] [ref_d fb_d] sense',
        f'.model sense adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} '
        f'rise_delay={SENSE_DELAY:.3e} fall_delay={SENSE_DELAY:.3e}',
        f'acontroller [ref_d fb_d] [{" ".join(outputs)}] controller',
        f'.model controller d_cosim simulation="ivlng" sim_args=[{arguments}] delay={COSIM_DELAY:.3e}',
        f'adrive [{" ".join(f"{pin}_d" for pin in pins)}] [{" ".join(f"{pin}_dac" for pin in pins)}] drive',
        f'.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2:.4f} '
        f't_rise={deck.EDGE:.3e} t_fall={deck.EDGE:.3e}',
    ]
    for pin in pins:
        lines.append(deck.driver(PINS[pin], source=f'{pin}_dac', resistance='1k').rstrip('\n'))
    return '\n'.join(lines)


def event_deck(env, event, band, new_band, vctrl, ref_points, vectors, commands):
    pins = tuple(PINS) if event.loop else STAND_IN_PINS
    circuit = loop_top(vctrl) if event.loop else stand_in(vctrl)
    return '\n'.join([
        *deck.head(f'gate bench {event.name} at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS,
                   ROOT / 'blocks/aurtx.spice', options='method=trap klu'),
        '',
        f'vdd vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        '',
        '* reference',
        reference(ref_points),
        '',
        '* controller',
        controller(env, event, band, new_band, pins),
        '',
        '* analog',
        circuit,
        '',
        *deck.control(
            'save ' + ' '.join(f'v({name})' for name in vectors),
            *commands,
            'rusage all',
            'wrdata waves.txt ' + ' '.join(f'v({name})' for name in vectors),
        ),
    ]) + '\n'


def transient(stop, conditions=(), tail=None):
    """Commands of a transient that pauses on each condition in turn, and then runs on for tail, or to stop."""
    commands = [f'stop when {conditions[0]}'] if conditions else []
    commands.append(f'tran 1p {stop:.6e} 0 {TMAX:.3e}')
    for condition in conditions[1:]:
        commands += ['delete all', f'stop when {condition}', 'resume']
    if tail is not None:
        commands += ['delete all', f'let finish = time[length(time) - 1] + {tail:.6e}', 'stop when time > $&finish',
                     'resume']
    return commands


def fixed_pins(env, band):
    """Pins of the stand-in through one inverter from bench sources, so a source at vdd clears its bit."""
    levels = {f'band{bit}': band >> bit & 1 for bit in range(4)}
    levels.update(pd=0, fast=0, rst=0, clk_en=0, nsel0=NSEL & 1, nsel1=NSEL >> 1)
    return [deck.inverted_input(name, [(0.0, level)], env.vdd, supply='vdrv') for name, level in levels.items()]


def open_deck(env, title, band, vctrl, commands):
    return '\n'.join([
        *deck.head(f'gate bench {title} at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS,
                   options='method=trap klu'),
        '',
        f'vdd vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        '',
        *fixed_pins(env, band),
        stand_in(vctrl),
        '',
        *deck.control(*commands),
    ]) + '\n'


def search_deck(env, vmid):
    """Binary search for the slowest band that reaches 800 MHz at the mid voltage, as the controller does it.

    ngspice keeps or drops each band bit itself and echoes its choice, so the whole search is one run.
    """
    level = env.vdd / 2
    commands = ['save v(ring)']
    for bit in (3, 2, 1, 0):
        commands += [
            f'alter vband{bit} dc=0',
            f'tran 1p {SEARCH_STOP:.6e} 0 {TMAX:.3e}',
            f'meas tran bit{bit}_first when v(ring)={level:.4f} rise=2',
            f'meas tran bit{bit}_last when v(ring)={level:.4f} rise=4',
            f'let frequency = 2 / (bit{bit}_last - bit{bit}_first)',
            f'if frequency < {TARGET_HZ:.6e}',
            f'  alter vband{bit} dc={env.vdd}',
            f'  echo search bit {bit} dropped',
            'else',
            f'  echo search bit {bit} kept',
            'end',
            'destroy all',
        ]
    return open_deck(env, 'band search', 0, vmid, commands)


def probe_deck(env, band, levels):
    level = env.vdd / 2
    commands = ['save v(ring)']
    for index, vctrl in enumerate(levels):
        commands += [
            f'alter vvctrl dc={vctrl:.6f}',
            f'tran 1p {PROBE_STOP:.6e} 0 {TMAX:.3e}',
            f'meas tran probe{index}_first when v(ring)={level:.4f} rise=2',
            f'meas tran probe{index}_last when v(ring)={level:.4f} rise=5',
            'destroy all',
        ]
    return open_deck(env, f'vctrl probes in band {band}', band, levels[0], commands)


def probe(env, folder, band, levels):
    """Ring frequency of the stand-in at each vctrl level in one band."""
    log = spice.run(probe_deck(env, band, levels), folder, f'probe{band}')
    names = [f'probe{index}_{end}' for index in range(len(levels)) for end in ('first', 'last')]
    values = spice.measures(log, required=names)
    return np.array([3 / (values[f'probe{index}_last'] - values[f'probe{index}_first'])
                     for index in range(len(levels))])


def search(env, folder):
    """Band and vctrl for 800 MHz in the stand-in.

    The band is the one the controller's search would keep at the plan's mid voltage. Where that
    band cannot come down to 800 MHz inside the vctrl window, the next slower band is used above
    the mid voltage.
    """
    vmid = 0.486 * env.vdd
    log = spice.run(search_deck(env, vmid), folder, 'search')
    text = Path(log).read_text()
    band = 0
    for bit in (3, 2, 1, 0):
        kept, dropped = f'search bit {bit} kept' in text, f'search bit {bit} dropped' in text
        if kept == dropped:
            raise RuntimeError(f'{log} does not say whether band bit {bit} was kept')
        band |= kept << bit

    levels = np.linspace(VLOW, vmid, PROBE_COUNT)
    frequencies = probe(env, folder, band, levels)
    if frequencies.min() > TARGET_HZ and band < 15:
        band += 1
        levels = np.linspace(vmid, VHIGH, PROBE_COUNT)
        frequencies = probe(env, folder, band, levels)
    if not (frequencies.min() < TARGET_HZ < frequencies.max()):
        raise ValueError(f'800 MHz is not reached in band {band} from {levels[0]:.3f} to {levels[-1]:.3f} V: '
                         f'{np.round(frequencies / 1e6, 1)} MHz')
    vctrl = float(np.polyval(np.polyfit(frequencies, levels, PROBE_COUNT - 1), TARGET_HZ))
    return band, vctrl


def sweep_deck(env):
    """Copies of the gate, each with its own clock chain, and clk_en and rst as the controller moves them.

    clk_en falls and rst rises together, as on a disable or a band write, then rst is released
    with the gate closed, and clk_en rises again. Copy k does this k sixteenths of a period later.
    """
    half = PERIOD / 2
    lines = [
        *deck.head(f'gate bench phase sweep at {env.corner}', env.header, env.netlist, deck.STANDARD_CELLS,
                   options='method=trap klu'),
        '',
        f'vdd vdd 0 {env.vdd}',
        f'vdrv vdrv 0 {env.vdd}',
        f'vclk clk_src 0 pulse(0 {env.vdd} 0 80p 80p {half - 80e-12:.6e} {PERIOD:.6e})',
    ]
    for copy in range(SWEEP_PHASES):
        shift = copy * PERIOD / SWEEP_PHASES
        enable = levels(deck.steps(1, [SWEEP_CLOSE + shift, SWEEP_OPEN + shift]), env.vdd)
        reset = levels(deck.steps(0, [SWEEP_CLOSE + shift, SWEEP_RELEASE + shift]), env.vdd)
        lines += [
            '',
            deck.driver(f'ring{copy}', source='clk_src', cells=(deck.INVERTER, 'sky130_fd_sc_hd__inv_2'),
                        resistance='100').rstrip('\n'),
            f'cw_ring{copy} ring{copy} 0 15f',
            deck.logic_input(f'enable{copy}', deck.wave(enable)).rstrip('\n'),
            deck.logic_input(f'reset{copy}', deck.wave(reset)).rstrip('\n'),
            f'xgate{copy} ring{copy} enable{copy} reset{copy} out{copy} vdd 0 clkout',
            f'cload{copy} out{copy} 0 250f',
        ]
    outputs = ' '.join(f'v(out{copy})' for copy in range(SWEEP_PHASES))
    lines += ['', *deck.control(f'save {outputs}', f'tran 1p {SWEEP_STOP:.6e} 0 {TMAX:.3e}', 'rusage all',
                                f'wrdata sweep.txt {outputs}')]
    return '\n'.join(lines) + '\n'


def sweep(env, folder, level):
    """Shortest phase over every copy, and the edges that any copy let through while its gate was closed."""
    spice.run(sweep_deck(env), folder / 'sweep', 'sweep')
    table = measure.read_table(folder / 'sweep' / 'sweep.txt')
    t = table['time']
    shortest = 1.0
    leaked = 0
    for copy in range(SWEEP_PHASES):
        shift = copy * PERIOD / SWEEP_PHASES
        out = table[f'v(out{copy})']
        share, _, _ = gate_measure.shortest_phase(t, out, level, PERIOD, SWEEP_SETTLE, t[-1])
        shortest = min(shortest, share)
        edges = np.concatenate((measure.edges(t, out, level), measure.edges(t, out, level, rising=False)))
        closed = (edges > SWEEP_CLOSE + shift + 3 * PERIOD) & (edges < SWEEP_OPEN + shift)
        leaked += int(np.count_nonzero(closed))
        if np.count_nonzero(edges > SWEEP_OPEN + shift) < 2:
            raise RuntimeError(f'gate copy {copy} did not open again')
    return shortest, leaked


def build(folder):
    """Compile the wrapper and the controller RTL for Icarus into the run folder."""
    sources = sorted(CONTROLLER.glob('*.sv'))
    if not sources:
        raise RuntimeError(f'no controller sources in {CONTROLLER}')
    command = ['iverilog', '-g2012', '-s', 'gate_top', '-o', 'gate.vvp', str(WRAPPER), *map(str, sources)]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not (Path(folder) / 'gate.vvp').is_file():
        raise RuntimeError(f'iverilog failed: {result.stdout.strip()}')


def simulate(env, folder, name, *args):
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / 'gate.vvp').write_bytes((folder / 'gate.vvp').read_bytes())
    log = spice.run(event_deck(env, *args), run_folder, name)
    return measure.read_table(run_folder / 'waves.txt'), log


def reference_points(first, cycles):
    """Logic levels of a 50 MHz reference with cycles rising edges from first, low after the last cycle."""
    period = 1 / REFERENCE_HZ
    times = []
    for cycle in range(cycles):
        times += [first + cycle * period, first + (cycle + 0.5) * period]
    return deck.steps(0, times)


def levels(points, vdd):
    return [(time, vdd * level) for time, level in points]


def vectors(loop):
    prefix = 'xpll.' if loop else ''
    return ['clk_out', f'{prefix}ring', f'{prefix}vctrl', 'ref', 'fb', 'clk_en', 'rst', 'pd', 'lock', 'lor',
            'band0', 'band1', 'band2', 'band3']


def stopped(t, clk_out, level, stop):
    """Time of the last clk_out edge, which must lie at least two periods before the end of the run."""
    last = gate_measure.last_edge(t, clk_out, level)
    if last > stop - 2 * PERIOD:
        raise RuntimeError(f'clk_out still toggles at {last * 1e9:.2f} ns, the gate never closed')
    return last


def analyse(event, table, level, figures):
    t = table['time']
    clk_out = table['v(clk_out)']
    share, begin, high = gate_measure.shortest_phase(t, clk_out, level, PERIOD, SETTLE, t[-1])
    figures[f'{event.name}_min_phase_pct'] = round(100 * share, 2)
    print(f'{event.name}: shortest phase {"high" if high else "low"} from {begin * 1e9:.3f} ns')

    if event.name == 'enable':
        rise = gate_measure.first_edge(t, table['v(clk_en)'], level, SETTLE)
        opened = gate_measure.first_edge(t, clk_out, level, SETTLE)
        if opened < rise:
            raise RuntimeError('clk_out toggled before clk_en rose')
        figures['enable_open_ns'] = round((opened - rise) * 1e9, 3)
        figures['out_mhz'] = round(measure.window_frequency(t, clk_out, level, opened + PERIOD, t[-1])[0] / 1e6, 2)
        return

    fall = gate_measure.first_edge(t, table['v(clk_en)'], level, SETTLE, rising=False)
    if event.name == 'disable':
        last = stopped(t, clk_out, level, t[-1])
        if last < fall:
            raise RuntimeError('clk_out stopped before clk_en fell in the disable run')
        figures['disable_close_ns'] = round((last - fall) * 1e9, 3)
        return

    # the band pins must move only once the gate has closed
    change = min(gate_measure.first_edge(t, table[f'v(band{bit})'], level, SETTLE, rising=rising)
                 for bit in range(4) for rising in (True, False)
                 if np.any(measure.edges(t, table[f'v(band{bit})'], level, rising) > SETTLE))
    if change > t[-1] - 4 * PERIOD:
        raise RuntimeError('the band run ends before the band pins have moved')
    edges = np.concatenate((measure.edges(t, clk_out, level), measure.edges(t, clk_out, level, rising=False)))
    before = edges[edges < change]
    if len(before) == 0 or before.max() < fall:
        raise RuntimeError('clk_out stopped before clk_en fell in the band run')
    figures['band_close_ns'] = round((before.max() - fall) * 1e9, 3)
    figures['band_margin_ns'] = round((change - before.max()) * 1e9, 3)
    figures['band_edges_after_close'] = int(np.count_nonzero(edges > change))


def main():
    env = spice.environment()
    folder = Path(env.folder)
    level = env.vdd / 2
    clock = time.time()

    build(folder)
    band, vctrl = search(env, folder)
    new_band = 0 if band else 15
    print(f'band {band}, vctrl {vctrl:.4f} V for 800 MHz, band {new_band} written while running')
    figures = {'band': band, 'vctrl_v': round(vctrl, 4)}
    search_seconds = time.time() - clock

    # enable, disable and band write on the stand-in, the reference stop on the analog top and the
    # sweep of gate phases are independent runs, so they go side by side
    def event_run(event):
        cycles = int((event.stop - REF_FIRST) * REFERENCE_HZ) + 1
        points = levels(reference_points(REF_FIRST, cycles), env.vdd)
        table, _ = simulate(env, folder, event.name, event, band, new_band, vctrl, points, vectors(False),
                            transient(event.stop))
        return table

    # reference stop on the analog top, its first reference edge on the first fb edge of a run without one
    stop_event = Event('refstop', True, LOSS_WAIT)

    def reference_stop_run():
        rising_fb = (f'time > {LOOP_REF_FIRST:.3e}', f'v(fb) < {level:.4f}', f'v(fb) > {level:.4f}')
        table, _ = simulate(env, folder, 'preview', stop_event, band, new_band, vctrl, [(0.0, 0.0)], vectors(True),
                            transient(PREVIEW_STOP, rising_fb))
        first = gate_measure.first_edge(table['time'], table['v(fb)'], level, LOOP_REF_FIRST)
        points = levels(reference_points(first, REFERENCE_CYCLES), env.vdd)
        last_reference = first + (REFERENCE_CYCLES - 1) / REFERENCE_HZ
        stop = last_reference + stop_event.stop
        table, _ = simulate(env, folder, 'refstop', stop_event, band, new_band, vctrl, points, vectors(True),
                            transient(stop, (f'v(lor) > {level:.4f}',), CLOSE_WAIT))
        return table, first, last_reference

    (stopped_run, *event_tables, swept) = spice.side_by_side(
        reference_stop_run, *(partial(event_run, event) for event in EVENTS), partial(sweep, env, folder, level))
    for event, table in zip(EVENTS, event_tables):
        analyse(event, table, level, figures)

    table, first, last_reference = stopped_run
    t, clk_out = table['time'], table['v(clk_out)']

    share, begin, high = gate_measure.shortest_phase(t, clk_out, level, PERIOD, SETTLE, t[-1])
    figures['refstop_min_phase_pct'] = round(100 * share, 2)
    print(f'refstop: shortest phase {"high" if high else "low"} from {begin * 1e9:.3f} ns')
    start_error = (gate_measure.first_edge(t, table['v(fb)'], level, first - PERIOD)
                   - gate_measure.first_edge(t, table['v(ref)'], level, first - PERIOD))
    figures['refstop_start_error_ps'] = round(start_error * 1e12, 1)
    flagged = gate_measure.first_edge(t, table['v(lor)'], level, last_reference)
    fall = gate_measure.first_edge(t, table['v(clk_en)'], level, last_reference, rising=False)
    last = stopped(t, clk_out, level, t[-1])
    if last < fall:
        raise RuntimeError('clk_out stopped before clk_en fell in the refstop run')
    figures['lor_after_stop_ns'] = round((flagged - last_reference) * 1e9, 2)
    figures['refstop_close_ns'] = round((last - fall) * 1e9, 3)
    figures['lowest_mhz_before_gate'] = round(
        gate_measure.lowest_frequency(t, clk_out, level, last_reference, last) / 1e6, 1)
    window = (t >= last_reference) & (t <= last)
    figures['refstop_vctrl_drop_mv'] = round(
        1e3 * (np.interp(last_reference, t, table['v(xpll.vctrl)']) - table['v(xpll.vctrl)'][window].min()), 1)

    share, leaked = swept
    figures['sweep_min_phase_pct'] = round(100 * share, 2)
    figures['sweep_edges_while_closed'] = leaked

    shares = {name[:-len('_min_phase_pct')]: value for name, value in figures.items()
              if name.endswith('_min_phase_pct')}
    worst_event, worst_share = gate_measure.worst(shares)
    figures['min_phase_pct'] = worst_share
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures['bench_cpu_s'] = round(children.ru_utime + children.ru_stime, 1)
    measure.print_figures(figures)
    print(f'shortest phase in the {worst_event} run; search took {search_seconds:.0f} s, '
          f'the bench {time.time() - clock:.0f} s')


if __name__ == '__main__':
    bench.run(main, 'gate')
