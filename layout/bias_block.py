#!/usr/bin/env python3
# ==========================================================================
# bias_block.py  bias cell and level shifters, hand-placed and wired
# ==========================================================================

import math
import os
import re

import gdstk

from devices import (CUT, METAL, NWELL, ROOT, TGO, Macro, cuts, mos, npn, ptat_array, rect, resistor, snap,
                     tap)


# --------------------------------------------------------------------------
# Net names
# --------------------------------------------------------------------------

def subckt_nets(block):
    """Ports and inner nets of one subckt of circuits/."""
    text = open(os.path.join(ROOT, 'circuits', block + '.sp')).read().replace('\n+', ' ')
    found = re.search(rf'^\.subckt\s+{block}\s+(.*)$', text, re.M | re.I)
    if not found:
        raise SystemExit(f'no subckt {block} in circuits/{block}.sp')
    ports = found.group(1).split()
    inner = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in 'xX':
            nodes = [word for word in words[1:] if '=' not in word][:-1]
            inner |= set(nodes) - set(ports)
    return ports, inner


def namer():
    """Net names as lna_core sees them: ports as they are, inner nets of bias.sp
    as xbias_NET and of level_shifter.sp as xls_NET."""
    bias_ports, bias_inner = subckt_nets('bias')
    shifter_ports, shifter_inner = subckt_nets('level_shifter')
    ports = set(bias_ports) | set(shifter_ports)

    def full(net):
        if net in ports:
            return net
        if net in bias_inner and net not in shifter_inner:
            return 'xbias_' + net
        if net in shifter_inner and net not in bias_inner:
            return 'xls_' + net
        raise SystemExit(f'net {net} is not a net of bias.sp or level_shifter.sp')
    return full, ports


# --------------------------------------------------------------------------
# Lines of named devices
# --------------------------------------------------------------------------

def oriented(macro, turn):
    """Box, pins and well of a macro as placed, with turn None, 'flip' (mirrored
    about the x axis) or 'half' (rotated by 180 degrees)."""
    box, pins, well = macro.box(), list(macro.pins), macro.well
    if turn is None:
        return box, pins, well
    sx = -1 if turn == 'half' else 1
    other = {'top': 'bottom', 'bottom': 'top'}

    def moved(b):
        xs, ys = sorted((sx * b[0], sx * b[2])), sorted((-b[1], -b[3]))
        return xs[0], ys[0], xs[1], ys[1]
    pins = [(name, sx * x, -y, metal, other[side], width) for name, x, y, metal, side, width in pins]
    return moved(box), pins, (moved(well) if well else None)


class Line:
    """Named devices left to right on a common bottom edge."""

    def __init__(self, hv=False):
        self.items = []
        self.cursor = 0.0
        self.hv = hv

    def add(self, name, macro, nets, gap=0.4, well=None, turn=None):
        box, pins, own_well = oriented(macro, turn)
        if self.items:
            self.cursor += gap
        self.items.append(dict(name=name, macro=macro, nets=nets, well=well, turn=turn, x=self.cursor - box[0],
                               y=-box[1], box=box, pins=pins, own_well=own_well))
        self.cursor += box[2] - box[0]
        return self

    def skip(self, dx):
        self.cursor += dx
        return self

    def height(self):
        return max(item['box'][3] + item['y'] for item in self.items)


# --------------------------------------------------------------------------
# Level shifters, vddd to vdd
# --------------------------------------------------------------------------

# device   (kind, w, l, ng) of xm<prefix>_<device>
SHIFTER = {
    'inv_p':  ('pmos',   1.0, 0.13, 1),
    'inv_n':  ('nmos',   0.5, 0.13, 1),
    'pull':   ('nmosHV', 8.0, 0.45, 2),
    'pull_n': ('nmosHV', 8.0, 0.45, 2),
    'hold':   ('pmosHV', 1.5, 0.45, 1),
    'hold_n': ('pmosHV', 1.5, 0.45, 1),
    'out_p':  ('pmosHV', 4.0, 0.45, 1),
    'out_n':  ('nmosHV', 2.0, 0.45, 1),
    'outb_p': ('pmosHV', 4.0, 0.45, 1),
    'outb_n': ('nmosHV', 2.0, 0.45, 1),
}

# prefix, input, output, complement
SHIFTED = [('en', 'en', 'en_h', 'enb_h'), ('m1', 'mode1', 'm1_h', 'm1b_h'),
           ('m0', 'mode0', 'm0_h', 'm0b_h'), ('clk', 'cmp_clk', 'clk_h', None)]


def shifter_lines():
    def device(name):
        return mos(*SHIFTER[name])

    pulls, inverters, holds = Line(hv=True), Line(), Line(hv=True)
    for prefix, data, out, outb in SHIFTED:
        low, high, inverted = prefix + '_low', prefix + '_high', prefix + '_n'
        pulls.add(f'tap_{prefix}_n', tap('ptap1'), {'t': 'vss'}, gap=1.0)
        pulls.add(f'xm{prefix}_pull', device('pull'), {'g': data, 's': 'vss', 'd': low})
        pulls.add(f'xm{prefix}_pull_n', device('pull_n'), {'g': inverted, 's': 'vss', 'd': high})
        pulls.add(f'xm{prefix}_out_n', device('out_n'), {'g': low, 's': 'vss', 'd': out})
        holds.add(f'tap_{prefix}_p', tap('ntap1'), {'t': 'vdd'}, well='vdd')
        holds.add(f'xm{prefix}_hold', device('hold'), {'g': high, 's': 'vdd', 'd': low}, well='vdd')
        holds.add(f'xm{prefix}_hold_n', device('hold_n'), {'g': low, 's': 'vdd', 'd': high}, well='vdd')
        holds.add(f'xm{prefix}_out_p', device('out_p'), {'g': low, 's': 'vdd', 'd': out}, well='vdd')
        if outb:
            pulls.add(f'xm{prefix}_outb_n', device('outb_n'), {'g': high, 's': 'vss', 'd': outb})
            holds.add(f'xm{prefix}_outb_p', device('outb_p'), {'g': high, 's': 'vdd', 'd': outb}, well='vdd')

    # thin-oxide inverters on vddd
    inverters.add('tap_inv_n', tap('ptap1'), {'t': 'vss'})
    for prefix, data, _, _ in SHIFTED:
        inverters.add(f'xm{prefix}_inv_n', device('inv_n'), {'g': data, 's': 'vss', 'd': prefix + '_n'}, gap=1.0)
    inverters.skip(2.5)
    inverters.add('tap_inv_p', tap('ntap1'), {'t': 'vddd'}, well='vddd')
    for prefix, data, _, _ in SHIFTED:
        inverters.add(f'xm{prefix}_inv_p', device('inv_p'), {'g': data, 's': 'vddd', 'd': prefix + '_n'},
                      well='vddd')
    return pulls, inverters, holds


# --------------------------------------------------------------------------
# Bias cell
# --------------------------------------------------------------------------

# instance         (kind, w, l, ng) or (kind, w, l, segments); m units are drawn apart
BIAS = {
    'xma':            ('pmosHV', 12, 0.5, 1),
    'xmb':            ('pmosHV', 12, 0.5, 1),
    'xmfeed1':        ('pmosHV', 12, 0.5, 1),
    'xmlevel1':       ('pmosHV', 12, 0.5, 1),
    'xmin1':          ('pmosHV', 12, 0.5, 1),
    'xmbuf1':         ('pmosHV', 12, 0.5, 1),
    'xmdet1':         ('pmosHV', 12, 0.5, 1),
    'xmpulldiode':    ('pmosHV', 12, 0.5, 1),
    'xmpull2a':       ('pmosHV', 12, 0.5, 1),
    'xmmain1':        ('pmosHV', 12, 0.5, 1),      # and xmlow1, xmhigh1
    'xmmaindiode':    ('pmosHV', 12.5, 0.5, 1),    # and xmlowdiode, xmhighdiode
    'xmmainoff':      ('pmosHV', 2, 0.5, 1),       # and xmlowoff, xmhighoff
    'xmoffmirror':    ('pmosHV', 2, 0.5, 1),
    'xmoffpull':      ('pmosHV', 2, 0.5, 1),
    'xmclamp1':       ('pmosHV', 2, 0.5, 1),       # and xmclamp2
    'xmreplica1':     ('pmosHV', 6, 0.5, 1),       # and xmreplica2
    'xmfollow1a':     ('pmosHV', 6, 0.5, 1),       # and xmfollow2a
    'xmenable1':      ('pmosHV', 40, 0.5, 4),      # and xmenable2
    'xmpull1':        ('pmosHV', 80, 0.5, 8),
    'xmsink1':        ('nmosHV', 4, 1, 1),         # and every other unit of the sink line
    'xmisolate':      ('nmosHV', 20, 0.5, 2),
    'xmsense':        ('nmosHV', 10, 0.5, 1),
    'xmstart':        ('nmosHV', 1, 1, 1),
    'xmstartenable':  ('nmosHV', 2, 0.5, 1),
    'xmoffsink':      ('nmosHV', 2, 0.5, 1),
    'xmoffbase':      ('nmosHV', 2, 0.5, 1),
    'xmoffcollector': ('nmosHV', 1, 0.5, 1),
    'xrcore':         ('rppd', 2, 10.63, 1),
    'xrstart':        ('rhigh', 0.5, 300, 6),
    'xrtop1':         ('rppd', 0.5, 15.6, 1),
    'xrbot1':         ('rppd', 0.5, 67, 2),
    'xrpull1':        ('rppd', 4, 21.2, 1),
    'xrptat2':        ('rppd', 0.5, 30.3, 1),
    'xrmult2':        ('rhigh', 0.5, 5.7, 1),
    'xrmult1':        ('rhigh', 0.5, 10.8, 1),
    'xrkeep1t':       ('rhigh', 0.5, 218, 4),      # and xrkeep2t
    'xrkeep1b':       ('rhigh', 0.5, 448, 8),      # and xrkeep2b
}


def sized_mos(name):
    return mos(*BIAS[name])


def sized_resistor(name):
    return resistor(*BIAS[name])


def switch_line():
    """Start-up and power-down switches, then the sink line in common centroid."""
    line = Line(hv=True)
    for name, d, g, s in [('xmisolate', 'mirror_gate', 'en_h', 'core_collector'),
                          ('xmstart', 'mirror_gate', 'start_gate', 'start_source')]:
        line.add(name, sized_mos(name), {'d': d, 'g': g, 's': s})
    line.add('tap_switch', tap('ptap1'), {'t': 'vss'})
    for name, d, g in [('xmstartenable', 'start_source', 'en_h'), ('xmsense', 'start_gate', 'core_base'),
                       ('xmoffsink', 'sink_gate', 'enb_h'), ('xmoffbase', 'core_base', 'enb_h'),
                       ('xmoffcollector', 'core_collector', 'enb_h')]:
        line.add(name, sized_mos(name), {'d': d, 'g': g, 's': 'vss'})
    line.add('tap_sink_a', tap('ptap1'), {'t': 'vss'})
    sink_line = ['gate1', 'pull_gate', 'main_gate', 'low_gate', 'high_gate', 'diode1',
                 'sink_gate', 'sink_gate', 'diode1', 'sink_gate', 'sink_gate', 'diode1',
                 'high_gate', 'low_gate', 'main_gate', 'pull_gate', 'gate2']
    for i, d in enumerate(sink_line):
        if i in (6, 11):
            line.add(f'tap_sink_{i}', tap('ptap1'), {'t': 'vss'})
        line.add(f'sink_{i}', sized_mos('xmsink1'), {'d': d, 'g': 'sink_gate', 's': 'vss'})
    line.add('tap_sink_b', tap('ptap1'), {'t': 'vss'})
    return line


def driver_line():
    """xmpull1, the vcas2 pull-up line, and the enables of the two replicas."""
    line = Line(hv=True)
    line.add('tap_pull1', tap('ntap1'), {'t': 'vdd'}, well='vdd')
    line.add('xmpull1', sized_mos('xmpull1'), {'d': 'pull1', 'g': 'enb_h', 's': 'vdd'}, well='vdd')
    line.add('tap_pull2', tap('ntap1'), {'t': 'vdd'}, well='vdd')
    line.add('xmoffmirror', sized_mos('xmoffmirror'), {'d': 'mirror_gate', 'g': 'en_h', 's': 'vdd'}, well='vdd')
    line.add('xmoffpull', sized_mos('xmoffpull'), {'d': 'pull_gate', 'g': 'en_h', 's': 'vdd'}, well='vdd')
    for i, name in enumerate(['xmpull2a'] * 4 + ['xmpulldiode'] + ['xmpull2a'] * 3):
        d = 'pull_gate' if name == 'xmpulldiode' else 'vcas2'
        label = name if name == 'xmpulldiode' else f'pull2a_{i}'
        line.add(label, sized_mos(name), {'d': d, 'g': 'pull_gate', 's': 'vdd'}, well='vdd')
    # The enables close the line, so that the vdd rail runs unbroken up to their
    # tie. Both lie within 20 um of it (LU.a).
    line.add('tap_enable', tap('ntap1'), {'t': 'vdd'}, well='vdd')
    line.add('xmenable1', sized_mos('xmenable1'), {'d': 'replica1', 'g': 'enb_h', 's': 'level1'}, well='vdd')
    line.add('xmenable2', sized_mos('xmenable1'), {'d': 'replica2', 'g': 'enb_h', 's': 'level2'}, well='vdd')
    return line


def follower_line(k, count):
    """Replica and follower units of vcas<k>, each group in its own well."""
    out, gate, replica = f'vcas{k}', f'gate{k}', f'replica{k}'
    line = Line(hv=True)
    line.add(f'tap_replica{k}', tap('ntap1'), {'t': replica}, well=replica)
    line.add(f'xmreplica{k}', sized_mos('xmreplica1'), {'d': gate, 'g': gate, 's': replica}, well=replica)
    line.add(f'tap_vcas{k}_a', tap('ntap1'), {'t': out}, well=out, gap=3.0)
    for i in range(count):
        if i == count // 2:
            line.add(f'tap_vcas{k}_b', tap('ntap1'), {'t': out}, well=out)
        line.add(f'follow{k}_{i}', sized_mos('xmfollow1a'), {'d': 'vss', 'g': gate, 's': out}, well=out)
    line.add(f'xmclamp{k}', sized_mos('xmclamp1'), {'d': gate, 'g': 'en_h', 's': out}, well=out)
    line.add(f'tap_vcas{k}_c', tap('ntap1'), {'t': out}, well=out)
    return line


# mirror_gate units, point-symmetric about the centre det unit
GRID = [['ib_in', 'ib_buf', 'ib_in', 'ib_det', 'level2', 'core_base', 'ib_det', 'ib_buf', 'ib_in', 'ib_buf', 'ib_in', 'ib_in'],
        ['ib_buf', 'ib_in', 'ib_buf', 'sink_gate', 'mirror_gate', 'ib_det', 'mirror_gate', 'sink_gate', 'ib_buf', 'ib_in', 'ib_buf'],
        ['ib_in', 'ib_in', 'ib_buf', 'ib_in', 'ib_buf', 'ib_det', 'core_base', 'level2', 'ib_det', 'ib_in', 'ib_buf', 'ib_in']]
UNIT = {'ib_in': 'xmin1', 'ib_buf': 'xmbuf1', 'ib_det': 'xmdet1', 'level2': 'xmlevel1',
        'core_base': 'xmb', 'mirror_gate': 'xma', 'sink_gate': 'xmfeed1'}
SWITCHED = [('main', 'ib_main'), ('low', 'ib_low'), ('high', 'ib_high')]


def mirror_line(row):
    """One row of the mirror_gate grid (grid<row>_<column>), then one switched
    output with its diode in the middle of its units."""
    kind, out = SWITCHED[row]
    gate = kind + '_gate'
    line = Line(hv=True)
    line.add(f'tap_grid{row}_a', tap('ntap1'), {'t': 'vdd'}, well='vdd')
    for i, d in enumerate(GRID[row]):
        line.add(f'grid{row}_{i}', sized_mos(UNIT[d]), {'d': d, 'g': 'mirror_gate', 's': 'vdd'}, well='vdd')
    line.add(f'tap_grid{row}_b', tap('ntap1'), {'t': 'vdd'}, well='vdd')
    line.add(f'xm{kind}off', sized_mos('xmmainoff'), {'d': gate, 'g': 'en_h', 's': 'vdd'}, well='vdd')
    for i in range(12):
        if i == 6:
            # a tie beside the diode keeps every P+ within 20 um of one (LU.a)
            line.add(f'tap_{kind}', tap('ntap1'), {'t': 'vdd'}, well='vdd')
            line.add(f'xm{kind}diode', sized_mos('xmmaindiode'), {'d': gate, 'g': gate, 's': 'vdd'}, well='vdd')
        line.add(f'{kind}_{i}', sized_mos('xmmain1'), {'d': out, 'g': gate, 's': 'vdd'}, well='vdd')
    line.add(f'tap_{kind}_end', tap('ntap1'), {'t': 'vdd'}, well='vdd')
    return line


def core_line():
    """Resistors and the two level npns, then the PTAT pair array."""
    line = Line()
    line.add('tap_core_a', tap('ptap1'), {'t': 'vss'})

    # Resistors with both ends on one side are flipped where their nets run above.
    for name, size, a, b, turn in [
            ('xrkeep1t', 'xrkeep1t', 'vdd', 'vcas1', None),
            ('xrkeep1b', 'xrkeep1b', 'vcas1', 'vss', None),
            ('xrkeep2t', 'xrkeep1t', 'vdd', 'vcas2', None),
            ('xrkeep2b', 'xrkeep1b', 'vcas2', 'vss', None),
            ('xrpull1', 'xrpull1', 'vcas1', 'pull1', None),
            ('xrtop1', 'xrtop1', 'vdd', 'level1', None),
            ('xrbot1', 'xrbot1', 'level1', 'diode1', 'flip')]:
        line.add(name, sized_resistor(size), {'a': a, 'b': b}, gap=1.5, turn=turn)
    line.add('xqlevel', npn(), {'c': 'vdd', 'b': 'vdd', 'e': 'diode1'}, gap=1.5)
    line.add('xrstart', sized_resistor('xrstart'), {'a': 'vdd', 'b': 'start_gate'}, gap=1.5, turn='flip')
    for name, a, b in [('xrptat2', 'stack2', 'level2'), ('xrmult2', 'stack2', 'base2'), ('xrmult1', 'vss', 'base2')]:
        line.add(name, sized_resistor(name), {'a': a, 'b': b}, gap=1.5)
    # turned, so that its collector and emitter meet stack2 and vss below
    line.add('xqmult', npn(), {'c': 'stack2', 'b': 'base2', 'e': 'vss'}, gap=1.5, turn='half')
    line.add('xrcore', sized_resistor('xrcore'), {'a': 'vss', 'b': 'core_emitter'}, gap=1.5)
    line.add('tap_core_b', tap('ptap1'), {'t': 'vss'}, gap=1.5)
    line.add('ptat', ptat_array(), {'b': 'core_base', 'c': 'core_collector', 'e': 'core_emitter', 'vss': 'vss'},
             gap=1.5)
    return line


# --------------------------------------------------------------------------
# Wiring
# --------------------------------------------------------------------------

TRACK = 0.3         # Metal3 track width
PITCH = 0.6         # Metal3 track pitch in a channel
MARGIN = 0.5        # row edge to the nearest track
TRUNK = 0.4         # Metal4 trunk
PORT = 0.8          # Metal4 trunk that ends at an edge pin
STRAP = 3.0         # Metal4 vdd and vss straps
SPACE = 0.21        # least space on Metal2 to Metal4
SUPPLIES = ('vdd', 'vss')


class Wiring:
    """Rows of named devices with a channel under and over each. Pins drop on
    Metal2 to Metal3 tracks, trunks and straps join the channels on Metal4."""

    def __init__(self, name, full):
        self.macro = Macro(name)
        self.cell = self.macro.cell
        self.full = full
        self.items = {}
        self.shapes = []        # (metal, x0, y0, x1, y1, net)
        self.landings = {}      # (channel, net) -> [(x, y, width)]
        self.tracks = {}        # (channel, net) -> [track]

    # placement

    def place(self, rows, x0, channels):
        """Rows bottom to top, each a list of (line, gap before it)."""
        self.rows, self.channels, self.channel_y = [], channels, []
        y = 0.0
        for c in range(len(rows) + 1):
            self.channel_y.append(y + MARGIN)
            y += 2 * MARGIN + max(len(channels.get(c, [])) * PITCH - (PITCH - TRACK), 0.0)
            if c == len(rows):
                break
            cursor, parts = x0, []
            for line, gap in rows[c]:
                cursor += gap
                parts.append((line, cursor, y))
                for item in line.items:
                    if item['name'] in self.items:
                        raise SystemExit(f'device {item["name"]} placed twice')
                    self.items[item['name']] = dict(item, X=cursor + item['x'], Y=y + item['y'], row=c)
                cursor += line.cursor
            self.rows.append(dict(parts=parts, y=y, height=max(line.height() for line, _, _ in parts)))
            y += self.rows[-1]['height']
        self.height = y

    def pin(self, item, name):
        found = [p for p in self.items[item]['pins'] if p[0] == name]
        if not found:
            raise SystemExit(f'{item} has no pin {name}')
        _, x, y, metal, side, width = found[0]
        return self.items[item]['X'] + x, self.items[item]['Y'] + y

    def at(self, spec):
        """An x written as a number, or as ITEM.PIN for the x of a device pin."""
        if isinstance(spec, (int, float)):
            return float(spec)
        item, _, name = spec.partition('.')
        return self.pin(item, name)[0]

    # shapes

    def box(self, metal, x0, y0, x1, y1, net):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        rect(self.cell, METAL[metal], x0, y0, x1, y1)
        self.shapes.append((metal, x0, y0, x1, y1, net))

    def stack(self, x, y, lo, hi, w, h, net):
        """Pads on metals lo to hi with the cuts between them."""
        for k in range(lo, hi + 1):
            self.box(k, x - w / 2, y - h / 2, x + w / 2, y + h / 2, net)
        for k in range(lo, hi):
            size, _, enclosure, _ = CUT[k]
            a = max(w / 2 - enclosure, size / 2)
            b = max(h / 2 - enclosure, size / 2)
            cuts(self.cell, k, x - a, y - b, x + a, y + b)

    # devices, wells and thick oxide

    def draw_devices(self):
        for item in self.items.values():
            rotation = math.pi if item['turn'] == 'half' else 0
            placed = gdstk.Reference(item['macro'].cell, (snap(item['X']), snap(item['Y'])), rotation=rotation,
                                     x_reflection=item['turn'] == 'flip')
            self.cell.add(placed)

            # Metal2 and Metal3 of the device for the check, on the net of the pin they touch
            for metal in (2, 3):
                found = [[a, b, c, d, None] for (a, b), (c, d) in
                         (p.bounding_box() for p in placed.get_polygons(layer=METAL[metal][0],
                                                                        datatype=METAL[metal][1]))]
                for name, px, py, pin_metal, _, _ in item['pins']:
                    x, y = item['X'] + px, item['Y'] + py
                    for shape in found:
                        if pin_metal == metal and shape[0] <= x <= shape[2] and shape[1] <= y <= shape[3]:
                            shape[4] = self.full(item['nets'][name])
                for _ in found:
                    for a in found:
                        for b in found:
                            if a[4] and not b[4] and a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]:
                                b[4] = a[4]
                for a, b, c, d, net in found:
                    self.shapes.append((metal, a, b, c, d, net or f'inside {item["name"]}'))

        for row in self.rows:
            for line, x, y in row['parts']:
                if line.hv:
                    rect(self.cell, TGO, x - 0.4, y - 0.4, x + line.cursor + 0.4, y + line.height() + 0.4)
                group = None
                for item in line.items + [None]:
                    well = item and item['own_well'] and item['well']
                    if group and well != group[0]:
                        rect(self.cell, NWELL, *group[1])
                        group = None
                    if well:
                        placed = self.items[item['name']]
                        own = item['own_well']
                        box = (placed['X'] + own[0], placed['Y'] + own[1], placed['X'] + own[2], placed['Y'] + own[3])
                        if group:
                            merged = group[1]
                            group[1] = (min(merged[0], box[0]), min(merged[1], box[1]),
                                        max(merged[2], box[2]), max(merged[3], box[3]))
                        else:
                            group = [well, box]

    # Metal1 rails along the bottom edge of a row

    def rails(self, rails, straps, taps):
        """A rail joins the sources and ties of a run of devices. A supply rail
        takes a via stack under every strap of its net."""
        self.railed = set()
        for net, first, last in rails:
            a, b = self.items[first], self.items[last]
            x0, x1 = a['X'] + a['box'][0], b['X'] + b['box'][2]
            if a['row'] != b['row'] or x1 <= x0:
                raise SystemExit(f'rail {net} from {first} to {last} leaves its row')
            for item in self.items.values():
                if item['row'] == a['row'] and item['X'] + item['box'][2] > x0 and item['X'] + item['box'][0] < x1:
                    key = 't' if 't' in item['nets'] else 's'
                    if item['nets'].get(key) != net:
                        raise SystemExit(f'{item["name"]} lies on the {net} rail, but its {key} is '
                                         f'{item["nets"].get(key)}')
                    self.railed.add(item['name'])
            y = self.rows[a['row']]['y']
            rect(self.cell, METAL[1], x0, y, x1, y + 0.3)
            if net in SUPPLIES:
                for strap_net, x in straps:
                    if strap_net == net and x0 + 0.45 < x < x1 - 0.45:
                        self.stack(x, y + 0.15, 1, 4, 0.8, 0.4, self.full(net))
        for net, item in taps:
            if item not in self.railed:
                raise SystemExit(f'{item} is not on a rail')
            row = self.items[item]['row']
            self.stub(row, net, self.pin(item, 't')[0], self.rows[row]['y'] + 0.15, 'bottom', 0.3, 1)

    # pins

    def stub(self, row, net, x, y, side, width, metal):
        """A pad on Metal2 at a pin. Its stub is drawn with the track that it reaches."""
        channel = row + 1 if side == 'top' else row
        net = self.full(net)
        width = max(width or 0.3, 0.3)
        if metal != 2:
            self.stack(x, y, min(metal, 2), max(metal, 2), max(width, 0.4), 0.4, net)
        else:
            self.box(2, x - width / 2, y - 0.2, x + width / 2, y + 0.2, net)
        self.landings.setdefault((channel, net), []).append((x, y, width))

    def wire_pins(self):
        """Every pin but the sources and ties on a rail and the top pin of each tie."""
        for name, item in self.items.items():
            is_tap = 't' in item['nets']
            for pin, x, y, metal, side, width in item['pins']:
                if pin not in item['nets']:
                    raise SystemExit(f'pin {pin} of {name} has no net')
                if is_tap and (side == 'top' or name in self.railed):
                    continue
                if not is_tap and pin == 's' and name in self.railed:
                    continue
                self.stub(item['row'], item['nets'][pin], item['X'] + x, item['Y'] + y, side, width, metal)

    # tracks, trunks and straps

    def draw(self, channels, trunks, straps, ports):
        for c, levels in channels.items():
            for i, level in enumerate(levels):
                for token in level.split():
                    found = re.fullmatch(r'(\w+)(?:\[([\d.]+):([\d.]+)\])?', token)
                    if not found:
                        raise SystemExit(f'cannot read track {token} in channel {c}')
                    net, lo, hi = found.groups()
                    self.tracks.setdefault((c, self.full(net)), []).append(
                        dict(y=self.channel_y[c] + i * PITCH + TRACK / 2, lo=float(lo or -1e9),
                             hi=float(hi or 1e9), spans=[]))

        self.trunks = []
        for net, spans in trunks.items():
            for x, lo, hi in spans:
                width = PORT if 'bottom' in (lo, hi) or 'top' in (lo, hi) else TRUNK
                self.trunks.append(dict(net=self.full(net), x=self.at(x), lo=lo, hi=hi, width=width, meets=[]))
        for net, x in straps:
            self.trunks.append(dict(net=self.full(net), x=x, lo='bottom', hi='top', width=STRAP, meets=[]))

        # pins on their tracks
        for (c, net), group in self.landings.items():
            for x, y, width in group:
                found = [t for t in self.tracks.get((c, net), []) if t['lo'] <= x <= t['hi']]
                if len(found) != 1:
                    raise SystemExit(f'{net} at x {x:.2f} finds {len(found)} tracks in channel {c}')
                found[0]['spans'].append((x - width / 2, x + width / 2, (x, y, width)))

        # A trunk takes every track of its net whose x range holds it in the
        # channels that it crosses, and must take one at either end.
        for trunk in self.trunks:
            if trunk['width'] == STRAP:
                continue
            ends = [c for c in (trunk['lo'], trunk['hi']) if isinstance(c, int)]
            for (c, net), tracks in self.tracks.items():
                if net != trunk['net'] or not self.crosses(trunk, c):
                    continue
                found = [t for t in tracks if t['lo'] <= trunk['x'] <= t['hi']]
                if len(found) > 1 or (not found and c in ends):
                    raise SystemExit(f'trunk of {net} at x {trunk["x"]:.2f} finds {len(found)} tracks in channel {c}')
                if found:
                    found[0]['spans'].append((trunk['x'] - trunk['width'] / 2, trunk['x'] + trunk['width'] / 2, None))
                    trunk['meets'].append(found[0])
            for c in ends:
                if not any(t in trunk['meets'] for t in self.tracks.get((c, trunk['net']), [])):
                    raise SystemExit(f'trunk of {trunk["net"]} at x {trunk["x"]:.2f} has no track in channel {c}')

        # tracks, and the stubs with their Via2 cuts
        for (c, net), tracks in self.tracks.items():
            for t in tracks:
                if not t['spans']:
                    raise SystemExit(f'{net} has a track in channel {c} with nothing on it')
                x0, x1 = min(a for a, _, _ in t['spans']), max(b for _, b, _ in t['spans'])

                # a supply track with no trunk of its own reaches the nearest strap
                if net in SUPPLIES:
                    own = [s for s in self.trunks if s['net'] == net and s['width'] == STRAP]
                    tied = any(pin is None for _, _, pin in t['spans'])
                    if not tied and not any(x0 <= s['x'] <= x1 for s in own):
                        nearest = min((s['x'] for s in own), key=lambda x: min(abs(x - x0), abs(x - x1)))
                        x0, x1 = min(x0, nearest - 0.5), max(x1, nearest + 0.5)
                    for s in own:
                        if x0 <= s['x'] <= x1:
                            s['meets'].append(t)
                if x1 - x0 < 0.8:
                    x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
                t['x0'], t['x1'] = x0, x1
                self.box(3, x0, t['y'] - TRACK / 2, x1, t['y'] + TRACK / 2, net)
                for _, _, pin in t['spans']:
                    if pin is None:
                        continue
                    x, y, w = pin
                    y0, y1 = sorted((y, t['y'] + (TRACK / 2 if t['y'] > y else -TRACK / 2)))
                    self.box(2, x - w / 2, y0, x + w / 2, y1, net)
                    cuts(self.cell, 2, x - w / 2 + 0.06, t['y'] - TRACK / 2 + 0.06,
                         x + w / 2 - 0.06, t['y'] + TRACK / 2 - 0.06)

        # trunks and straps, with their Via3 cuts and the edge pins
        for trunk in self.trunks:
            net, x, width = trunk['net'], trunk['x'], trunk['width']
            ys = [t['y'] for t in trunk['meets']]
            bottom = 0.0 if trunk['lo'] == 'bottom' else min(ys) - TRACK / 2
            top = self.height if trunk['hi'] == 'top' else max(ys) + TRACK / 2
            self.box(4, x - width / 2, bottom, x + width / 2, top, net)
            for t in trunk['meets']:
                a, b = max(x - width / 2, t['x0']), min(x + width / 2, t['x1'])
                cuts(self.cell, 3, a + 0.06, t['y'] - TRACK / 2 + 0.06, b - 0.06, t['y'] + TRACK / 2 - 0.06)
            if net in ports and trunk['hi'] == 'top':
                self.macro.pin(net, x, self.height - 0.4, 4, 'top', width)
            elif net in ports and trunk['lo'] == 'bottom':
                self.macro.pin(net, x, 0.4, 4, 'bottom', width)

    def crosses(self, trunk, c):
        lo = -1 if trunk['lo'] == 'bottom' else trunk['lo']
        hi = len(self.rows) + 1 if trunk['hi'] == 'top' else trunk['hi']
        return lo <= c <= hi

    # shapes of two nets on one metal must keep the least space

    def check(self):
        faults = []
        for metal in (2, 3, 4):
            shapes = sorted((s for s in self.shapes if s[0] == metal), key=lambda s: s[1])
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if b[1] > a[3] + SPACE:
                        break
                    gap = math.hypot(max(b[1] - a[3], a[1] - b[3], 0.0), max(b[2] - a[4], a[2] - b[4], 0.0))
                    if a[5] != b[5] and gap < SPACE - 1e-6:
                        faults.append(f'Metal{metal}: {a[5]} at ({a[1]:.2f}, {a[2]:.2f}) and {b[5]} at '
                                      f'({b[1]:.2f}, {b[2]:.2f})')
                    elif a[5] == b[5] and 1e-6 < gap < SPACE - 1e-6:
                        faults.append(f'Metal{metal}: notch in {a[5]} at ({a[1]:.2f}, {a[2]:.2f})')
        if faults:
            raise SystemExit('nets too close:\n  ' + '\n  '.join(faults[:40]) +
                             (f'\n  and {len(faults) - 40} more' if len(faults) > 40 else ''))


# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------

LEFT = 1.0          # x of the first device of every row
MIRROR_X = 86.0     # left end of the mirror rows, over the switch line


def floorplan():
    """Rows bottom to top, each a list of (line, gap before it)."""
    pulls, inverters, holds = shifter_lines()
    followers = follower_line(1, 13)
    return [
        [(core_line(), 0.0)],
        [(pulls, 0.0), (inverters, 4.0), (switch_line(), 4.0)],
        [(holds, 0.0), (driver_line(), 4.0), (follower_line(2, 12), 4.0)],
        [(followers, 0.0), (mirror_line(0), MIRROR_X - LEFT - followers.cursor)],
        [(mirror_line(1), MIRROR_X - LEFT)],
        [(mirror_line(2), MIRROR_X - LEFT)],
    ]


# Metal1 rails: net, first and last device on it
RAILS = [
    ('vss',      'tap_en_n',     'xmclk_inv_n'),
    ('vddd',     'tap_inv_p',    'xmclk_inv_p'),
    ('vss',      'tap_switch',   'tap_sink_b'),
    ('vdd',      'tap_en_p',     'tap_enable'),
    ('replica2', 'tap_replica2', 'xmreplica2'),
    ('vcas2',    'tap_vcas2_a',  'tap_vcas2_c'),
    ('replica1', 'tap_replica1', 'xmreplica1'),
    ('vcas1',    'tap_vcas1_a',  'tap_vcas1_c'),
    ('vdd',      'tap_grid0_a',  'tap_main_end'),
    ('vdd',      'tap_grid1_a',  'tap_low_end'),
    ('vdd',      'tap_grid2_a',  'tap_high_end'),
]

# rails that are no supply leave through a tie into the channel below
RAIL_TAPS = [('vddd', 'tap_inv_p'), ('replica1', 'tap_replica1'), ('vcas1', 'tap_vcas1_b'),
             ('replica2', 'tap_replica2'), ('vcas2', 'tap_vcas2_b')]

# Metal4 straps, full height, each placed so that its stacks on the rails clear the gate pins
STRAPS = [('vss', 1.5), ('vss', 65.9), ('vdd', 80.5), ('vdd', 95.8), ('vss', 133.8), ('vdd', 147.6),
          ('vdd', 170.6)]

# Metal4 trunks of each net as (x, first channel, last channel). An x is a number
# or ITEM.PIN, and an edge in place of a channel ends the trunk there as a pin.
TRUNKS = {
    # level shifters
    'en':             [(4.0, 'bottom', 1)],
    'en_n':           [('xmen_pull_n.g', 1, 2)],
    'en_low':         [('xmen_out_n.g', 1, 3)],
    'en_high':        [('xmen_outb_n.g', 1, 3)],
    'mode1':          [('xmm1_pull.g', 'bottom', 1)],
    'm1_n':           [('xmm1_pull_n.g', 1, 2)],
    'm1_low':         [('xmm1_out_n.g', 1, 3)],
    'm1_high':        [('xmm1_outb_n.g', 1, 3)],
    'mode0':          [('xmm0_pull.g', 'bottom', 1)],
    'm0_n':           [('xmm0_pull_n.g', 1, 2)],
    'm0_low':         [('xmm0_out_n.g', 1, 3)],
    'm0_high':        [('xmm0_outb_n.g', 1, 3)],
    'cmp_clk':        [('xmclk_pull.g', 'bottom', 1)],
    'clk_n':          [('xmclk_pull_n.g', 1, 2)],
    'clk_low':        [('xmclk_out_n.g', 1, 3)],
    'clk_high':       [(49.04, 2, 3)],
    'vddd':           [('tap_inv_p.t', 'bottom', 1)],

    # shifted outputs
    'en_h':           [('xmen_out_n.d', 2, 3), ('xmisolate.g', 1, 2), (125.1, 2, 5)],
    'enb_h':          [('xmen_outb_n.d', 2, 3), ('xmoffsink.g', 1, 2)],
    'm1_h':           [(24.58, 2, 'top')],
    'm1b_h':          [(28.4, 2, 'top')],
    'm0_h':           [(38.45, 2, 3), (34.6, 3, 'top')],
    'm0b_h':          [(41.4, 2, 'top')],
    'clk_h':          [('xmclk_out_n.d', 'bottom', 3)],

    # resistors and npns to the switches and drivers
    'vcas1':          [(15.0, 0, 'top')],
    'vcas2':          [(84.0, 0, 3), (161.6, 0, 'top')],
    'vss':            [(107.33, 0, 1)],
    'pull1':          [('xmpull1.d', 1, 3)],
    'level1':         [('xrbot1.a', 1, 2)],
    'diode1':         [('sink_5.d', 1, 2)],
    'level2':         [('xmenable2.s', 1, 6)],
    'start_gate':     [('xmsense.d', 1, 2)],
    'start_source':   [('xmstart.s', 1, 2)],
    'core_collector': [('xmoffcollector.d', 1, 2)],
    'core_base':      [('xmoffbase.d', 1, 6)],

    # sink line and drivers to the mirrors and followers
    'mirror_gate':    [(89.4, 2, 5)],
    'sink_gate':      [('xmoffsink.d', 1, 5)],
    'pull_gate':      [('xmoffpull.d', 2, 3)],
    'main_gate':      [('sink_2.d', 2, 4)],
    'low_gate':       [('sink_3.d', 2, 5)],
    'high_gate':      [('sink_4.d', 2, 6)],
    'gate1':          [('sink_0.d', 2, 3), (53.6, 3, 4)],
    'gate2':          [('sink_16.d', 2, 3)],
    'replica2':       [('xmenable2.d', 2, 3)],

    # mirror outputs
    'ib_in':          [(93.0, 4, 6), (6.6, 6, 'top')],
    'ib_buf':         [(112.5, 4, 6), (165.4, 6, 'top')],
    'ib_det':         [(105.3, 4, 6), (57.0, 'bottom', 4)],
    'ib_main':        [(140.7, 4, 'top')],
    'ib_low':         [(154.0, 5, 'top')],
    'ib_high':        [(157.8, 6, 'top')],
}

# Metal3 tracks of each channel, bottom level first. NET[x0:x1] is one of several
# tracks of a net in one channel and takes the pins and trunks between x0 and x1.
SHIFTER_LOW = 'en_low m1_low m1_h m1b_h m0_low m0_h m0b_h clk_high clk_h'
SHIFTER_HIGH = 'en_high m1_high m0_high clk_low'
CHANNELS = {
    0: ['vss',
        'vdd stack2',
        'vcas1',
        'vcas2'],
    1: ['en_n en_low en_high m1_n m1_low m1_high m0_n m0_low m0_high clk_n clk_low diode1',
        'pull1 vdd start_gate core_emitter',
        'level1 vddd base2 core_base',
        'cmp_clk level2',
        'en core_collector',
        'mode1 en_h enb_h vss',
        'mode0 start_source sink_gate'],
    2: [SHIFTER_LOW + ' level1 core_collector gate1 main_gate',
        SHIFTER_HIGH + ' mirror_gate sink_gate vcas2[140:170]',
        'en_n start_source core_base level2 low_gate',
        'm1_n start_gate replica2 high_gate',
        'm0_n diode1',
        'clk_n',
        'pull_gate',
        'enb_h gate2',
        'en_h'],
    3: ['en_low enb_h m1_low m1_h m1b_h m0_low m0b_h clk_high clk_h pull1 mirror_gate vss',
        SHIFTER_HIGH + ' pull_gate replica2 main_gate',
        'vcas1 m0_h vcas2[70:100] en_h[120:130]',
        'en_h[0:60] gate2',
        'replica1',
        'gate1'],
    4: ['vss ib_det main_gate',
        'gate1 ib_in ib_main',
        'mirror_gate en_h',
        'ib_buf low_gate',
        'level2',
        'core_base'],
    5: ['mirror_gate ib_low',
        'ib_buf en_h',
        'ib_in low_gate',
        'sink_gate high_gate',
        'ib_det'],
    6: ['ib_in ib_high',
        'ib_buf',
        'core_base high_gate',
        'ib_det',
        'level2'],
}


# --------------------------------------------------------------------------
# Block
# --------------------------------------------------------------------------

BLOCK = []


def bias_block():
    """The bias cell and the level shifters as one macro, its origin at the
    lower-left corner and its pins on Metal4 at the top and bottom edges."""
    if not BLOCK:
        full, ports = namer()
        wiring = Wiring('bias_block', full)
        wiring.place(floorplan(), LEFT, CHANNELS)
        wiring.draw_devices()
        wiring.rails(RAILS, STRAPS, RAIL_TAPS)
        wiring.wire_pins()
        wiring.draw(CHANNELS, TRUNKS, STRAPS, ports)
        wiring.check()
        BLOCK.append(wiring.macro)
    return BLOCK[0]
