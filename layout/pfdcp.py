import argparse
import math
import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = [ROOT / 'blocks' / name for name in ('pfdcp.spice', 'pfd.spice', 'cp.spice', 'ota.spice')]
RAILS = ('vdd', 'vss')
PORTS = ('ref', 'fb', 'up', 'upb', 'dn', 'dnb', 'nsel0', 'nsel1', 'hold', 'vctrl', 'iunit', 'nbias', 'vdd', 'vss')

# layers (gds layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABELS = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# every length below is in nm
CONTACT = 170
CONTACT_PITCH = 340
GATE_SPACE = 55
DIFF_ENCLOSURE = 60
SD_WIDTH = CONTACT + 2 * GATE_SPACE
ENDCAP = 130
BAR = 330
GATE_X = -300
DRAIN_RISE = 200
SOURCE_DROP = 200
SOURCE_EXIT = 550
DEVICE_GAP = 1200
RAIL_DEVICE_GAP = 850
RAIL_TO_DIFF = 950
TRACK = 280
TRACK_PITCH = 440
TRUNK_PITCH = 800
CHANNEL_MARGIN = 400
RING_GAP = 1200
SPINE_WIDTH = 2000
SPINES = {'vss': 500, 'vdd': 3000}
ROW_START = 7000


def nm(value):
    """A length in um as nm on the 5 nm grid."""
    return int(round(value * 1000 / 5)) * 5


# schematic

def parse_subcircuits(paths):
    """Each subcircuit's ports and element lines, from the blocks' SPICE files."""
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split('$')[0].strip()
            if not line or line.startswith('*'):
                continue
            if line.startswith('+'):
                lines[-1] += ' ' + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == '.subckt':
                name = words[1]
                subcircuits[name] = {'ports': words[2:], 'elements': []}
            elif words[0].lower().startswith('.ends'):
                name = None
            elif name:
                subcircuits[name]['elements'].append(words)
    return subcircuits


def flatten(subcircuits, name, nets, prefix=''):
    """The devices of a subcircuit with their nets as seen from the top cell."""
    ports = subcircuits[name]['ports']
    mapping = dict(zip(ports, nets))
    devices = {}
    for words in subcircuits[name]['elements']:
        params = {key: value for key, value in (word.split('=') for word in words if '=' in word)}
        positional = [word for word in words if '=' not in word]
        model = positional[-1]
        local = positional[1:-1]
        full = [mapping.get(net, f'{prefix}{net}') for net in local]
        if model in subcircuits:
            devices.update(flatten(subcircuits, model, full, f'{prefix}{positional[0]}.'))
        elif model.startswith('sky130_fd_pr__cap_mim'):
            devices[prefix + positional[0]] = {'model': model, 'nets': full,
                                               'w': float(params['w']), 'l': float(params['l'])}
        else:
            drain, gate, source, bulk = full
            devices[prefix + positional[0]] = {'model': model, 'drain': drain, 'gate': gate, 'source': source,
                                               'bulk': bulk, 'w': float(params['w']), 'l': float(params['l'])}
    return devices


# floorplan
# the ref and fb halves of the detector are one strip each, mirrored about the vss rail that they
# share, so both flip-flops, both and-gate inputs and the two pump drivers see equal wires.  the
# and-gate and its dummy sit at the same end of each strip, face to face across that rail.
# the devices gated by rst are gathered near the and-gate and the reset drivers, so rst is short
REF_N = ['xm1', 'xm3', 'xm7', 'xm8', 'xm12', 'xm13', 'xm14', 'xm18', 'xm19', 'xm20', 'xm23', 'xm24', 'xm29',
         'xm30', 'xm28', 'xm34', 'xm35', 'xm36', 'xm40', 'xm41', 'xm42', 'xm43', 'xm45', 'xm47', 'xm49', 'xm51',
         'xm53', 'xm55']
REF_P = ['xm2', 'xm4', 'xm5', 'xm6', 'xm9', 'xm10', 'xm11', 'xm15', 'xm16', 'xm17', 'xm21', 'xm22', 'xm27',
         'xm26', 'xm25', 'xm31', 'xm32', 'xm33', 'xm37', 'xm38', 'xm39', 'xm44', 'xm46', 'xm48', 'xm50', 'xm52',
         'xm54', 'xm56']


def fb_twin(name):
    return f'xm{int(name[2:]) + 56}'


def xpfd(names):
    return [f'xpfd.{name}' for name in names]


def xcp(names):
    return [f'xcp.{name}' for name in names]


# the and-gate and reset drivers sit beside the flip-flops' output copies that feed them, and the
# nets that cross between the halves rise on short trunks through a gap left in both p rows.  the
# trunks stand in this order, so rst and rstb, which switch against each other, are kept apart
LOCAL = xpfd(['rst', 'ref_qb', 'fb_qb', 'ref_qa', 'fb_qa', 'rstb'])


# rstb on the far side of a vss track from the rest of the channel, so rst does not switch against it
DETECTOR_GROUPS = [None, xpfd(['rstb'])]


def after(names, anchor, inserted):
    index = names.index(anchor) + 1
    return names[:index] + inserted + names[index:]


def pairs(units):
    return [f'{unit}{half}' for unit in units for half in ('a', 'b')]


STRIPS = [
    # pump current sources, each in its own guard ring, units interleaved so that a gradient
    # across the row moves every group alike; the reference and feed units sit in the middle.
    # in this channel and the next pump channel, the mirror gate lines and the switched nodes are
    # kept apart by vss tracks, so a switching edge does not kick the sources' gates
    {'name': 'sources', 'ring': True,
     'groups': [['iunit'] + xcp(['pgate', 'pgate0', 'pgate1', 'ngate0', 'ngate1']), None, xcp(['psum', 'nsum'])],
     'n': xcp(pairs(['xnfix1', 'xntwo1', 'xnfix3', 'xnfeed1', 'xnfix5', 'xnref', 'xnone1', 'xnfix6', 'xnfeed2',
                     'xnfix4', 'xntwo2', 'xnfix2'])),
     'p': xcp(pairs(['xpfix1', 'xptwo1', 'xpfix3', 'xpref1', 'xpfix5', 'xpone1', 'xpfix6', 'xpref2', 'xpfix4',
                     'xptwo2', 'xpfix2']))},
    # off-side buffer, next to the steering switches and the off node; matched halves mirrored
    # about the middle of each row
    {'name': 'buffer', 'ring': False,
     'n': xcp(['xbuffer.' + name for name in ('xmnb2', 'xmncb', 'xmnb1', 'xmnc1', 'xmnm1', 'xmn1', 'xmnt', 'xmn2',
                                             'xmnm2', 'xmnc2')]),
     'p': xcp(['xbuffer.' + name for name in ('xmpcb', 'xmpb3', 'xmpb1', 'xmps1c', 'xmps1a', 'xmps1b', 'xmpc1',
                                             'xmp1', 'xmpta', 'xmptb', 'xmp2', 'xmpc2', 'xmps2b', 'xmps2a',
                                             'xmps2c')])},
    # steering: each on switch beside its off twin, flanked by the series hold switch and its
    # always-on copy, which serve as their dummies; n and p in the same order
    {'name': 'switches', 'ring': False, 'flush_with': ('fb', 'ref'),
     'groups': [['iunit'] + xcp(['pgate', 'pgate0', 'pgate1', 'ngate0', 'ngate1']), None,
                xcp(['psum', 'nsum', 'off', 'uphold', 'dnhold', 'upidle', 'dnidle']) + ['vctrl']],
     'n': xcp(['xsel0n', 'xsel1n', 'xnpass0n', 'xnoff0', 'xppass0n', 'xnpass1n', 'xnoff1', 'xppass1n', 'xholdn',
               'xdnser', 'xdnon', 'xdnoff', 'xdnidle', 'xdnpark']),
     'p': xcp(['xsel0p', 'xsel1p', 'xnpass0p', 'xppass0p', 'xpoff0', 'xnpass1p', 'xppass1p', 'xpoff1', 'xholdp',
               'xupser', 'xupon', 'xupoff', 'xupidle', 'xuppark'])},
    {'name': 'fb', 'ring': False, 'local': LOCAL, 'gap_after': 'xpfd.xm89', 'compact': True, 'jumpers': True,
     'groups': DETECTOR_GROUPS,
     'n': xpfd(after([fb_twin(name) for name in REF_N], 'xm92', ['xm115', 'xm116', 'xm117', 'xm123'])),
     'p': xpfd(after([fb_twin(name) for name in REF_P], 'xm89', ['xm118', 'xm124']))},
    {'name': 'ref', 'ring': False, 'local': LOCAL, 'gap_after': 'xpfd.xm33', 'compact': True, 'jumpers': True,
     'groups': DETECTOR_GROUPS,
     'n': xpfd(after(REF_N, 'xm36', ['xm113', 'xm114', 'xm119', 'xm121'])),
     'p': xpfd(after(REF_P, 'xm33', ['xm120', 'xm122']))},
]
CAPACITORS = ['xcp.xoffcap1', 'xcp.xoffcap2']
CAPACITOR_NET = 'xcp.off'


# drawing

class Canvas:
    """Shapes into one cell, with y taken from a strip's own frame (offset, and mirrored if sign is -1)."""

    def __init__(self, layout, cell, offset=0, sign=1):
        self.layout = layout
        self.cell = cell
        self.offset = offset
        self.sign = sign

    def y(self, value):
        return self.offset + self.sign * value

    def box(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % 5:
                raise ValueError(f'{value} nm is off the 5 nm grid')
        y0, y1 = self.y(y0), self.y(y1)
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(x, self.y(y))))


def fingers(width, length):
    """Finger count and finger width: fingers of at most 2 um for short devices and 6 um for long ones."""
    limit = 2000 if length < 500 else 6000
    for count in range(1, 64):
        finger = width / count
        if finger <= limit and finger % 5 == 0:
            return count, int(finger)
    raise ValueError(f'no finger split of {width} nm')


def mcon(canvas, x, y):
    canvas.centred(MCON, x, y, CONTACT, CONTACT)


def via1(canvas, x, y):
    canvas.centred(VIA1, x, y, 150, 150)


def via2(canvas, x, y):
    canvas.centred(VIA2, x, y, 200, 200)


def via3(canvas, x, y):
    canvas.centred(VIA3, x, y, 200, 200)


def draw_device(canvas, device, x0, y0, flip, rail):
    """One transistor with its diffusion's far edge at (x0, y0), gate and drain facing the channel.

    flip mirrors the device in y, for the p row above the channel. Returns the exit points
    (net, x, y) of its terminals on metal 1, and the height it takes towards the channel.
    """
    sign = -1 if flip else 1

    def box(layer, ax, ay, bx, by):
        canvas.box(layer, x0 + ax, y0 + sign * ay, x0 + bx, y0 + sign * by)

    length = nm(device['l'])
    count, width = fingers(nm(device['w']), length)
    pitch = length + SD_WIDTH
    columns = [DIFF_ENCLOSURE + CONTACT // 2 + index * pitch for index in range(count + 1)]
    right = columns[-1] + CONTACT // 2 + DIFF_ENCLOSURE
    is_p = 'pfet' in device['model']

    # which diffusion side is the source: the rail side if either end sits on the rail
    source, drain = device['source'], device['drain']
    if drain == rail and source != rail:
        source, drain = drain, source
    sources = columns[0::2]
    drains = columns[1::2]

    box(DIFF, 0, 0, right, width)
    box(PSDM if is_p else NSDM, -125, -125, right + 125, width + 125)
    if 'lvt' in device['model']:
        box(LVTN, -180, -180, right + 180, width + 180)

    # gates joined by a poly bar beyond the diffusion, contacted left of it
    bar_bottom = width + ENDCAP
    bar_top = bar_bottom + BAR
    bar_middle = (bar_bottom + bar_top) // 2
    for index in range(count):
        left = columns[index] + CONTACT // 2 + GATE_SPACE
        box(POLY, left, -ENDCAP, left + length, bar_top)
    box(POLY, GATE_X - CONTACT // 2 - 50, bar_bottom, columns[-1] - CONTACT // 2 - GATE_SPACE, bar_top)
    box(LICON, GATE_X - CONTACT // 2, bar_middle - CONTACT // 2, GATE_X + CONTACT // 2, bar_middle + CONTACT // 2)
    box(NPC, GATE_X - CONTACT // 2 - 100, bar_middle - CONTACT // 2 - 100,
        GATE_X + CONTACT // 2 + 100, bar_middle + CONTACT // 2 + 100)
    box(LI, GATE_X - CONTACT // 2 - 80, bar_middle - CONTACT // 2, GATE_X + CONTACT // 2 + 80,
        bar_middle + CONTACT // 2)
    box(MCON, GATE_X - CONTACT // 2, bar_middle - CONTACT // 2, GATE_X + CONTACT // 2, bar_middle + CONTACT // 2)
    box(MET1, GATE_X - 130, bar_middle - 160, GATE_X + 130, bar_middle + 160)

    # drains strapped on metal 1 beyond the gate bar
    drain_y = bar_top + DRAIN_RISE + CONTACT // 2
    for x in drains:
        low, high = contact_column_at(canvas, box, x, width)
        box(LI, x - CONTACT // 2, low - 80, x + CONTACT // 2, drain_y + CONTACT // 2)
        box(MCON, x - CONTACT // 2, drain_y - CONTACT // 2, x + CONTACT // 2, drain_y + CONTACT // 2)
    box(MET1, drains[0] - 145, drain_y - 115, drains[-1] + 145, drain_y + 115)

    # sources strapped on metal 1 below the diffusion
    source_y = -ENDCAP - SOURCE_DROP - CONTACT // 2
    for x in sources:
        low, high = contact_column_at(canvas, box, x, width)
        box(LI, x - CONTACT // 2, source_y - CONTACT // 2, x + CONTACT // 2, high + 80)
        box(MCON, x - CONTACT // 2, source_y - CONTACT // 2, x + CONTACT // 2, source_y + CONTACT // 2)
    source_exit = right + SOURCE_EXIT
    top = drain_y + 160
    exits = [(device['gate'], GATE_X, bar_middle), (drain, drains[0], drain_y)]
    if source == rail:
        box(MET1, sources[0] - 145, source_y - 115, sources[-1] + 145, source_y + 115)
        box(MET1, sources[0] - 145, -RAIL_TO_DIFF, sources[-1] + 145, source_y)
    else:
        box(MET1, sources[0] - 145, source_y - 115, source_exit + 130, source_y + 115)
        box(MET1, source_exit - 130, source_y - 115, source_exit + 130, top)
        exits.append((source, source_exit, top))
    exits = [(net, x0 + x, y0 + sign * y) for net, x, y in exits]
    return exits, top, source_exit + DEVICE_GAP


def contact_column_at(canvas, box, x, width):
    """Licons down one diffusion column, drawn through the device's own transform."""
    count = max(1, (width - 2 * DIFF_ENCLOSURE + CONTACT_PITCH - CONTACT) // CONTACT_PITCH)
    span = count * CONTACT_PITCH - (CONTACT_PITCH - CONTACT)
    start = ((width - span) // 2) // 5 * 5
    for index in range(count):
        bottom = start + index * CONTACT_PITCH
        box(LICON, x - CONTACT // 2, bottom, x + CONTACT // 2, bottom + CONTACT)
    return start, start + span


def tap_strip(canvas, x0, x1, y, kind):
    """A horizontal tap of 290 nm with licons, li and, if wanted, mcons, centred on y."""
    canvas.box(TAP, x0, y - 145, x1, y + 145)
    canvas.box(PSDM if kind == 'p' else NSDM, x0 - 125, y - 270, x1 + 125, y + 270)
    canvas.box(LI, x0 + 40, y - 85, x1 - 40, y + 85)
    x = x0 + 120
    while x + CONTACT + 120 <= x1:
        canvas.box(LICON, x, y - 85, x + CONTACT, y + 85)
        x += CONTACT_PITCH


def tap_column(canvas, x, y0, y1, kind):
    """A vertical tap of 290 nm with licons and li, centred on x."""
    canvas.box(TAP, x - 145, y0, x + 145, y1)
    canvas.box(PSDM if kind == 'p' else NSDM, x - 270, y0 - 125, x + 270, y1 + 125)
    canvas.box(LI, x - 85, y0 + 40, x + 85, y1 - 40)
    # clear of the licons of the strips that the column joins at its ends
    y = y0 + 500
    while y + CONTACT + 500 <= y1:
        canvas.box(LICON, x - 85, y, x + 85, y + CONTACT)
        y += CONTACT_PITCH


def rail(canvas, x0, x1, y, kind):
    """A supply rail: tap, li and metal 1 with mcons."""
    tap_strip(canvas, x0, x1, y, kind)
    canvas.box(MET1, x0, y - 240, x1, y + 240)
    x = x0 + 120
    while x + CONTACT + 120 <= x1:
        canvas.box(MCON, x, y - 85, x + CONTACT, y + 85)
        x += 360


def device_size(device, rail=None):
    """Width taken along the row (to the next device's origin) and height towards the channel.

    Given its row's rail, a device whose source sits on that rail takes only the room that its
    drain's exit needs from the next device's gate exit.
    """
    length = nm(device['l'])
    count, width = fingers(nm(device['w']), length)
    right = DIFF_ENCLOSURE + CONTACT // 2 + count * (length + SD_WIDTH) + CONTACT // 2 + DIFF_ENCLOSURE
    top = width + ENDCAP + BAR + DRAIN_RISE + CONTACT // 2 + 160
    if rail and rail in (device['source'], device['drain']):
        return right + RAIL_DEVICE_GAP, top
    return right + SOURCE_EXIT + DEVICE_GAP, top


def place_row(names, devices, start, gap_after=None, gap=0, rail=None):
    """Origins along a row, in the given order, with room for local trunks after one device."""
    origins = []
    x = start
    gap_x = None
    end = start
    for name in names:
        origins.append(x)
        end = x + device_size(devices[name])[0] - DEVICE_GAP + 130
        x += device_size(devices[name], rail)[0]
        if name == gap_after:
            gap_x = x - DEVICE_GAP // 2
            x += gap
    if gap_after and gap_x is None:
        raise ValueError(f'{gap_after} is not in its row')
    return origins, end, gap_x


def plan_strip(strip, devices):
    """Row origins, heights and the nets of a strip's channel, before anything is drawn."""
    ring = RING_GAP + 300 if strip['ring'] else 0
    start = ROW_START + 485 + ring
    rows = {}
    for kind in ('n', 'p'):
        names = strip[kind]
        for name in names:
            device = devices[name]
            wanted = 'nfet' if kind == 'n' else 'pfet'
            if wanted not in device['model']:
                raise ValueError(f'{name} is a {device["model"]}, not in the {kind} row')
            if device['bulk'] != ('vss' if kind == 'n' else 'vdd'):
                raise ValueError(f'{name} has its bulk on {device["bulk"]}')
        local = strip.get('local', [])
        gap_after = strip.get('gap_after') if kind == 'p' else None
        rail_net = ('vss' if kind == 'n' else 'vdd') if strip.get('compact') else None
        origins, end, gap_x = place_row(names, devices, start, gap_after, len(local) * TRUNK_PITCH + 800, rail_net)
        rows[kind] = {'names': names, 'origins': origins, 'end': end, 'gap': gap_x,
                      'height': max(device_size(devices[name])[1] for name in names)}
    return rows, max(rows['n']['end'], rows['p']['end']) + ring


def exit_nets(device, rail):
    source, drain = device['source'], device['drain']
    nets = [device['gate'], drain if source == rail or drain != rail else source]
    if rail not in (source, drain):
        nets.append(source)
    return nets


def row_jumpers(strip, rows, devices):
    """Nets that join neighbouring devices of one row and nothing else, each with its row.

    These are the inner nodes of series stacks. They are joined by a short metal 2 jumper beside
    the row instead of a channel track, which keeps the channel, and every exit crossing it, short.
    """
    if not strip.get('jumpers'):
        return {}
    places = {}
    for kind, rail_net in (('n', 'vss'), ('p', 'vdd')):
        for index, name in enumerate(rows[kind]['names']):
            for net in exit_nets(devices[name], rail_net):
                places.setdefault(net, []).append((kind, index))
    jumpers = {}
    for net, found in places.items():
        kinds = {kind for kind, _ in found}
        indices = sorted(index for _, index in found)
        if net in RAILS or net in PORTS or net in strip.get('local', []) or len(kinds) != 1 or len(indices) < 2:
            continue
        if indices[-1] - indices[0] + 1 == len(indices):
            jumpers[net] = kinds.pop()
    return jumpers


def track_order(nets, groups):
    """Supplies first, then each group of nets in turn with a vss shield track between groups.

    A group of None stands for every net that no group names.
    """
    named = {net for group in groups if group for net in group}
    unknown = sorted(named - set(nets))
    if unknown:
        raise ValueError(f'track groups name nets that the strip lacks: {unknown}')
    order = sorted(net for net in nets if net in RAILS)
    rest = sorted(net for net in nets if net not in RAILS and net not in named)
    for index, group in enumerate(groups or [None]):
        if index:
            order.append('shield')
        order += rest if group is None else sorted(group)
    return order


def draw_strip(canvas, strip, devices, rows, width, trunks, spines):
    """One strip: vss rail at 0, n row, channel, p row and vdd rail, in the canvas's frame.

    Returns the strip's height, the global y of each trunk net's track, and each port's label place.
    """
    ring = 1000 if strip['ring'] else 0
    n_base = RAIL_TO_DIFF
    n_top = n_base + rows['n']['height']
    nets = []
    for kind, rail_net in (('n', 'vss'), ('p', 'vdd')):
        for name in rows[kind]['names']:
            for net in exit_nets(devices[name], rail_net):
                if net not in nets:
                    nets.append(net)
    jumpers = row_jumpers(strip, rows, devices)
    channel_bottom = n_top + ring + CHANNEL_MARGIN
    tracks = {}
    order = track_order([net for net in nets if net not in jumpers], strip.get('groups', []))
    shields = []
    for index, net in enumerate(order):
        y = channel_bottom + 140 + index * TRACK_PITCH
        if net == 'shield':
            shields.append(y)
        else:
            tracks[net] = y
    channel_top = channel_bottom + len(order) * TRACK_PITCH + CHANNEL_MARGIN
    exit_line = channel_top + 200
    p_base = exit_line + ring + 300 + rows['p']['height']
    height = p_base + RAIL_TO_DIFF

    # devices
    spans = {net: [] for net in nets}
    pads = {net: [] for net in nets}
    jumper_y = {'n': n_top - 160, 'p': p_base - rows['p']['height'] + 160}
    for kind, base, flip, rail_net in (('n', n_base, False, 'vss'), ('p', p_base, True, 'vdd')):
        for name, origin in zip(rows[kind]['names'], rows[kind]['origins']):
            exits, _, _ = draw_device(canvas, devices[name], origin, base, flip, rail_net)
            for net, x, y in exits:
                if net in jumpers:
                    level = jumper_y[kind]
                    canvas.box(MET1, x - 70, min(y, level), x + 70, max(y, level))
                    canvas.box(MET1, x - 130, level - 160, x + 130, level + 160)
                    via1(canvas, x, level)
                    spans[net].append(x)
                    continue
                track = tracks[net]
                # narrow wires between the via pads keep the detector's nets light
                if kind == 'n':
                    canvas.box(MET1, x - 70, y, x + 70, track)
                    canvas.box(MET1, x - 130, track - 160, x + 130, track + 160)
                    via1(canvas, x, track)
                    pads[net].append((x - 160, x + 160))
                else:
                    canvas.box(MET1, x - 70, exit_line, x + 70, y)
                    canvas.box(MET1, x - 130, exit_line - 160, x + 130, exit_line + 160)
                    via1(canvas, x, exit_line)
                    canvas.box(MET2, x - 185, exit_line - 140, x + 185, exit_line + 140)
                    via2(canvas, x, exit_line)
                    canvas.box(MET3, x - 165, track - 165, x + 165, exit_line + 165)
                    via2(canvas, x, track)
                    pads[net].append((x - 185, x + 185))
                spans[net].append(x)

    # guard rings, tied into the rails through their li
    if strip['ring']:
        left = ROW_START + 145
        right = width - 145
        for y0, y1, kind in ((0, n_top + 500, 'p'), (p_base - rows['p']['height'] - 500, height, 'n')):
            middle = y1 if kind == 'p' else y0
            tap_strip(canvas, left - 145, right + 145, middle, kind)
            tap_column(canvas, left, y0, y1, kind)
            tap_column(canvas, right, y0, y1, kind)

    # nwell over the p row and its rail
    canvas.box(NWELL, -1000, channel_top, spines['end'], height + 600)

    # jumpers of the stacks' inner nodes, each clear of its neighbours in the row
    drawn = {'n': [], 'p': []}
    for net, kind in jumpers.items():
        low, high = min(spans[net]) - 185, max(spans[net]) + 185
        if any(low < other_high + 140 and other_low < high + 140 for other_low, other_high in drawn[kind]):
            raise ValueError(f'jumper {net} meets another jumper of its row')
        drawn[kind].append((low, high))
        canvas.box(MET2, low, jumper_y[kind] - 140, high, jumper_y[kind] + 140)

    # tracks, stretched to the spine of a supply or to the trunk of a net that leaves the strip
    joints = {}
    for y in shields:
        low = spines['vss'] + SPINE_WIDTH // 2
        via2(canvas, low, y)
        canvas.box(MET2, low - 185, y - 140, width, y + 140)
    for net, xs in spans.items():
        if net in jumpers:
            continue
        low, high = min(xs), max(xs)
        track = tracks[net]
        if net in RAILS:
            low = spines[net] + SPINE_WIDTH // 2
            via2(canvas, low, track)
            pads[net].append((low - 185, low + 185))
        if net in trunks:
            x = trunks[net]
            low, high = min(low, x), max(high, x)
            via2(canvas, x, track)
            pads[net].append((x - 185, x + 185))
            canvas.box(MET3, x - 250, track - 250, x + 250, track + 250)
            via3(canvas, x, track)
            joints[net] = canvas.y(track)
        canvas.box(MET2, low, track - 70, high, track + 70)
        # via pads closer than a wide gap are drawn as one, so no notch is left between them
        merged = []
        for start, stop in sorted(pads[net]):
            if merged and start - merged[-1][1] < 400:
                merged[-1][1] = max(merged[-1][1], stop)
            else:
                merged.append([start, stop])
        for start, stop in merged:
            canvas.box(MET2, start, track - 140, stop, track + 140)
        if net in PORTS and net not in trunks and net not in RAILS:
            canvas.label(MET2, (low + high) // 2 // 5 * 5, track, net)
    return height, joints


def draw_capacitors(canvas, devices, x0, y0):
    """The off-side capacitors on one shared bottom plate, their top plates under one metal 4 plate."""
    size = nm(devices[CAPACITORS[0]]['w'])
    gap = 2000
    plate = 500
    for index, name in enumerate(CAPACITORS):
        if nm(devices[name]['w']) != size or nm(devices[name]['l']) != size:
            raise ValueError(f'{name} differs from {CAPACITORS[0]}')
        if devices[name]['nets'] != [CAPACITOR_NET, 'vss']:
            raise ValueError(f'{name} is not between {CAPACITOR_NET} and vss')
        bottom = y0 + index * (size + gap)
        canvas.box(CAPM, x0, bottom, x0 + size, bottom + size)
        y = bottom + 1000
        while y + 1000 <= bottom + size:
            x = x0 + 1000
            while x + 1000 <= x0 + size:
                canvas.box(VIA3, x, y, x + 200, y + 200)
                x += 2000
            y += 2000
    top = y0 + len(CAPACITORS) * size + (len(CAPACITORS) - 1) * gap
    canvas.box(MET3, x0 - plate, y0 - plate, x0 + size + plate, top + plate)
    canvas.box(MET4, x0 + 300, y0 + 300, x0 + size - 300, top - 300)
    return top


def shift_row(row, shift):
    """Moves a planned row along the strip, with its trunk gap if it has one."""
    row['origins'] = [origin + shift for origin in row['origins']]
    row['end'] += shift
    if row['gap'] is not None:
        row['gap'] += shift


def build(output):
    subcircuits = parse_subcircuits(SCHEMATICS)
    top_ports = subcircuits['pfdcp']['ports']
    devices = flatten(subcircuits, 'pfdcp', top_ports)
    placed = [name for strip in STRIPS for kind in ('n', 'p') for name in strip[kind]] + CAPACITORS
    missing = sorted(set(devices) - set(placed))
    extra = sorted(set(placed) - set(devices))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if missing or extra or twice:
        raise ValueError(f'floorplan differs from the schematic: missing {missing}, unknown {extra}, twice {twice}')

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell('pfdcp')

    plans = [plan_strip(strip, devices) for strip in STRIPS]

    # p rows that share local trunks start where their gaps line up
    sharing = [index for index, strip in enumerate(STRIPS) if strip.get('local')]
    if sharing:
        gap = max(plans[index][0]['p']['gap'] for index in sharing)
        for index in sharing:
            rows, end = plans[index]
            ring = end - max(rows['n']['end'], rows['p']['end'])
            shift_row(rows['p'], gap - rows['p']['gap'])
            plans[index] = rows, max(rows['n']['end'], rows['p']['end']) + ring

    # a strip that is flush with others ends where they end, so its nets to them leave on short tracks
    for index, strip in enumerate(STRIPS):
        if 'flush_with' in strip:
            rows, end = plans[index]
            shift = max(plans[other][1] for other, named in enumerate(STRIPS) if named['name'] in strip['flush_with']) - end
            for row in rows.values():
                shift_row(row, shift)
            plans[index] = rows, end + shift

    ends = [end for _, end in plans]

    # strip heights, then their places: every other strip mirrored so that neighbours share a rail
    heights = []
    for strip, (rows, end) in zip(STRIPS, plans):
        probe = Canvas(layout, layout.create_cell('probe'))
        heights.append(draw_strip(probe, strip, devices, rows, end, {}, dict(SPINES, end=end))[0])
        layout.delete_cell(probe.cell.cell_index())
    bottoms = [sum(heights[:index]) for index in range(len(STRIPS))]
    total = sum(heights)

    # a net that leaves its strip rises on a metal 4 trunk just right of the strips that it joins,
    # which keeps the detector's reset and output nets short
    seen = {}
    for strip, (rows, _) in zip(STRIPS, plans):
        for kind, rail_net in (('n', 'vss'), ('p', 'vdd')):
            for name in rows[kind]['names']:
                for net in exit_nets(devices[name], rail_net):
                    seen.setdefault(net, set()).add(STRIPS.index(strip))
    shared = [net for net, members in seen.items() if len(members) > 1 and net not in RAILS]
    wanted = {net: max(ends[index] for index in seen[net]) + 1500 for net in shared}
    trunks = {}
    for net in {net for strip in STRIPS for net in strip.get('local', [])}:
        members = [index for index, strip in enumerate(STRIPS) if net in strip.get('local', [])]
        gaps = {plans[index][0]['p']['gap'] for index in members}
        if len(gaps) != 1 or seen.get(net) != set(members):
            raise ValueError(f'local trunk {net} has gaps at {sorted(gaps)} in strips {members}, used in {seen.get(net)}')
        trunks[net] = gaps.pop() + 400 + STRIPS[members[0]]['local'].index(net) * TRUNK_PITCH
    x = 0
    for net in sorted(shared, key=lambda net: (wanted[net], net)):
        if net == CAPACITOR_NET or net in trunks:
            continue
        x = max(wanted[net], x + TRUNK_PITCH)
        trunks[net] = x

    # the off-side capacitors sit right of the detector strips, clear of every trunk that passes them,
    # with the off trunk rising beside them
    size = nm(devices[CAPACITORS[0]]['w'])
    cap_height = len(CAPACITORS) * size + (len(CAPACITORS) - 1) * 2000
    detector = [index for index, strip in enumerate(STRIPS) if strip['name'] in ('fb', 'ref')]
    cap_y = bottoms[min(detector)] + 1500
    cap_top_wanted = cap_y + cap_height + 500

    def span(net):
        return min(bottoms[index] for index in seen[net]), max(bottoms[index] + heights[index] for index in seen[net])

    passing = [x for net, x in trunks.items() if span(net)[1] > cap_y - 1000 and span(net)[0] < cap_top_wanted]
    cap_x = max([x for x in passing if x < max(ends)] + [max(ends[index] for index in detector)]) + 3500
    if any(cap_x - 1000 <= x <= cap_x + size + 1000 for x in passing):
        raise ValueError('a trunk runs under the capacitors')

    # the off trunk rises just left of the plates, so none of its joints sits under them, and
    # reaches the top plate on a metal 4 stub
    beside = [x for net, x in trunks.items() if net != CAPACITOR_NET
              and span(net)[1] > span(CAPACITOR_NET)[0] - 1000 and span(net)[0] < cap_top_wanted]
    while any(abs(cap_x - 2500 - x) < TRUNK_PITCH for x in beside):
        cap_x += TRUNK_PITCH
    trunks[CAPACITOR_NET] = cap_x - 2500

    spines = dict(SPINES)
    joints = {}
    for index, (strip, (rows, end)) in enumerate(zip(STRIPS, plans)):
        sign = 1 if index % 2 == 0 else -1
        canvas = Canvas(layout, cell, bottoms[index] if sign == 1 else bottoms[index] + heights[index], sign)
        spines['end'] = end + 1800
        _, strip_joints = draw_strip(canvas, strip, devices, rows, end, trunks, spines)
        for net, y in strip_joints.items():
            joints.setdefault(net, []).append(y)

    # rails, each as long as the longer of its two strips, and the supply spines
    top_canvas = Canvas(layout, cell)
    rails = []
    for index in range(len(STRIPS) + 1):
        neighbours = [ends[k] for k in (index - 1, index) if 0 <= k < len(STRIPS)]
        kind = 'p' if index % 2 == 0 else 'n'
        y = bottoms[index] if index < len(STRIPS) else total
        rails.append((y, kind, max(neighbours) + 1500))
    for y, kind, end in rails:
        rail(top_canvas, 0, end, y, kind)
        net = 'vss' if kind == 'p' else 'vdd'
        x = SPINES[net] + SPINE_WIDTH // 2
        for dx in (-400, 0, 400):
            via1(top_canvas, x + dx, y)
            via2(top_canvas, x + dx, y)
        top_canvas.box(MET2, x - 600, y - 200, x + 600, y + 200)
    for net in RAILS:
        x = SPINES[net]
        top_canvas.box(MET3, x, -300, x + SPINE_WIDTH, total + 300)
        top_canvas.label(MET3, x + SPINE_WIDTH // 2, total // 2 // 5 * 5, net)

    # capacitor bottom plate tapped from the vss rail between the detector halves
    cap_top = draw_capacitors(top_canvas, devices, cap_x, cap_y)
    taps = [(y, end) for y, kind, end in rails if kind == 'p' and cap_y + 1000 <= y <= cap_top - 1000]
    if not taps:
        raise ValueError('no vss rail meets the capacitor plate')
    tap_y, tap_end = taps[0]
    for dx in (-400, 0):
        via1(top_canvas, tap_end - 300 + dx, tap_y)
        via2(top_canvas, tap_end - 300 + dx, tap_y)
    top_canvas.box(MET2, tap_end - 900, tap_y - 200, tap_end, tap_y + 200)
    top_canvas.box(MET3, tap_end - 900, tap_y - 300, cap_x, tap_y + 300)

    # trunks; the off trunk ends on its stub into the capacitors' top plate
    for net, x in trunks.items():
        ys = joints.get(net, [])
        if net == CAPACITOR_NET:
            ys = ys + [cap_y + 1000]
            top_canvas.box(MET4, x - 200, cap_y + 750, cap_x + 1000, cap_y + 1250)
        if len(ys) < 2:
            raise ValueError(f'trunk {net} joins {len(ys)} strips')
        top_canvas.box(MET4, x - 200, min(ys) - 250, x + 200, max(ys) + 250)
        if net in PORTS:
            top_canvas.label(MET4, x, (min(ys) + max(ys)) // 2 // 5 * 5, net)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = cell.bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


def main():
    parser = argparse.ArgumentParser(description='draw the pfdcp cell')
    parser.add_argument('output', nargs='?', default=str(ROOT / 'build' / 'gds' / 'pfdcp.gds'))
    arguments = parser.parse_args()
    width, height = build(Path(arguments.output))
    print(f'pfdcp {width:.2f} um by {height:.2f} um, written to {arguments.output}')


if __name__ == '__main__':
    main()
