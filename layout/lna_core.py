#!/usr/bin/env python3
# ==========================================================================
# lna_core.py  gdstk layout of the trilna amplifier core
# ==========================================================================

import os
import re
import sys

import gdstk

import leads

from devices import (ACTIV, BUILD, CELLS, CUT, GATPOLY, LIBRARY, METAL, MIM, NWELL, ROOT, TGO, VIA, Row,  # noqa: F401
                     capacitor, cuts, label, mos, npn, npn_stack, pcell, ptat_array, rect, resistor,
                     snap, tap, via)

class Chip:
    """Rows stacked bottom to top, with a channel of Metal3 tracks under and over each
    row, Metal2 stubs from pins to tracks, and Metal4 trunks between channels."""

    SPACE = 0.3
    RF_SPACE = 2.0
    BOTTOM = -3.0

    def __init__(self, name, widths, power=('vdd', 'vss')):
        self.cell = gdstk.Cell(name)
        LIBRARY.add(self.cell)
        self.rows = []
        self.widths = widths
        self.power = power
        self.ports = {}
        self.lead = []          # trunks placed before all others
        self.rf_channel = None  # bias trunks sit under their pins from this channel up

    def width(self, net):
        return self.widths.get(net, 0.3)

    def net_pins(self):
        pins = []
        for r, row in enumerate(self.rows):
            for it in row.items:
                for name, x, y, metal, side, width in it['macro'].pins:
                    net = it['nets'].get(name)
                    if net is None:
                        raise SystemExit(f'pin {name} of {it["macro"].cell.name} has no net')
                    channel = r + 1 if side == 'top' else r
                    pins.append(dict(net=net, x=x + it['x'], y=y + it['y'], metal=metal,
                                     channel=channel, side=side, row=row,
                                     width=width or 0.3))
        return pins

    def trunk_width(self, net):
        return max(0.4, self.width(net) * 3 if net in self.power else self.width(net))

    def trunk_metal(self, net):
        return 5 if net in self.ports and self.ports[net][1] > 5 else 4

    def room(self, net):
        """Width that a trunk keeps clear: a port on the top metals has a 3 um pad."""
        return 3.0 if net in self.ports and self.ports[net][1] > 4 else self.trunk_width(net)

    def build(self, left, right):
        """Place the rows, then draw every channel and trunk."""
        pins = self.net_pins()
        channels = {}
        for p in pins:
            channels.setdefault(p['channel'], []).append(p)
        spread = {}
        for p in pins:
            spread.setdefault(p['net'], set()).add(p['channel'])
        for net in spread:
            if len([p for p in pins if p['net'] == net]) < 2 and net not in self.ports:
                raise SystemExit(f'net {net} has a single pin')

        # trunk columns: the supplies at both sides, every other trunk as near the
        # middle of its pins as the trunks placed before it and the capacitors allow,
        # RF ports first, then the longest
        cursor = {'left': left - 1.0, 'right': right + 1.0}
        trunk, placed = {}, []
        span = {net: [min(c), max(c)] for net, c in spread.items()}
        for net, (edge, _) in self.ports.items():
            if net in span and edge == 'top':
                span[net][1] = len(self.rows) + 1
            if net in span and edge == 'bottom':
                span[net][0] = -1
        blocked = []
        for r, row in enumerate(self.rows):
            for it in row.items:
                if it['macro'].stacked:
                    x0, _, x1, _ = it['macro'].box()
                    blocked.append((x0 + it['x'] - 0.6, x1 + it['x'] + 0.6, r + 1, r))

        def free(net, x):
            w, (c0, c1) = self.room(net), span[net]
            for bx0, bx1, b0, b1 in blocked:
                if c0 <= b1 and c1 >= b0 and x + w / 2 > bx0 and x - w / 2 < bx1:
                    return False
            for other, ox in placed:
                o0, o1 = span[other]
                gap = 2.2 if w == 3.0 and self.room(other) == 3.0 else 0.6
                if c0 <= o1 and o0 <= c1 and abs(x - ox) < (w + self.room(other)) / 2 + gap:
                    return False
            return True

        def column(net, side):
            sign = -1 if side == 'left' else 1
            x = cursor[side] + sign * self.room(net) / 2
            space = 2.2 if net in self.ports and self.ports[net][1] > 4 else 0.6
            cursor[side] = x + sign * (self.room(net) / 2 + space)
            return x

        for net in sorted(spread):
            if net in self.power:
                trunk[net] = [column(net, 'left'), column(net, 'right')]
        wanted = [n for n in spread if n not in trunk and (len(spread[n]) > 1 or n in self.ports)]
        wanted.sort(key=lambda n: (n not in self.lead, self.room(n) != 3.0, span[n][0] - span[n][1], n))
        for net in wanted:
            own = [p for p in pins if p['net'] == net]
            # A bias trunk rises beside its pins in the RF rows, so that its long
            # tracks run through the bias channels and not past the RF nets.
            high = max(p['channel'] for p in own)
            if net not in self.ports and self.rf_channel is not None and high >= self.rf_channel:
                own = [p for p in own if p['channel'] == high]
            xs = sorted(p['x'] for p in own)
            middle = xs[len(xs) // 2]
            for step in range(2000):
                x = snap(middle + (step + 1) // 2 * 0.2 * (1 if step % 2 else -1))
                if left < x < right and free(net, x):
                    trunk[net] = [x]
                    placed.append((net, x))
                    break
            else:
                trunk[net] = [column(net, 'left' if middle < (left + right) / 2 else 'right')]
        self.trunk = trunk
        self.outer = (cursor['left'] - 1.0, cursor['right'] + 1.0)

        # tracks level by level, upward, with the vertical constraints of stubs
        y = 0.0
        self.track_y = {}
        for c in range(len(self.rows) + 1):
            if c > 0:
                row = self.rows[c - 1]
                row.y = y
                y += row.height()
            levels = self.assign(channels.get(c, []), trunk)
            y += 0.5
            # Levels that carry an RF net are held 2 um from their neighbours to cut coupling.
            rf = [any(net in RF_NETS + ['p2c', 'p3c'] for net, _, _ in level) for level in levels]
            for i, level in enumerate(levels):
                h = max(self.width(net) for net, _, _ in level)
                for net, x0, x1 in level:
                    self.track_y[(c, net)] = (y + h / 2, x0, x1)
                after = rf[i] or (i + 1 < len(levels) and rf[i + 1])
                y += h + (self.RF_SPACE if after else self.SPACE)
            y += 0.5 - self.SPACE if levels else 1.1
        self.height = y

        self.draw_rows()
        landings, stubs = {}, {}
        for p in pins:
            stubs.setdefault((p['channel'], p['net']), []).append(self.draw_pin(p))
            landings.setdefault((p['channel'], p['net']), []).append(
                (p['x'] - p['width'] / 2, p['x'] + p['width'] / 2))
        # close the narrow gaps between stubs of one net
        for group in stubs.values():
            for a in group:
                for b in group:
                    gap = b[0] - a[1]
                    y0, y1 = max(a[2], b[2]), min(a[3], b[3])
                    if 0 < gap < 0.3 and y1 > y0:
                        rect(self.cell, METAL[2], a[1], y0, b[0], y1)
        # one row of cuts for each run of stubs that touch, so no two cut arrays overlap
        for (c, net), spans in landings.items():
            ty, _, _ = self.track_y[(c, net)]
            tw = self.width(net)
            spans.sort()
            runs = [list(spans[0])]
            for a, b in spans[1:]:
                if a <= runs[-1][1] + 0.3:
                    runs[-1][1] = max(runs[-1][1], b)
                else:
                    runs.append([a, b])
            for a, b in runs:
                cuts(self.cell, 2, a + 0.06, ty - tw / 2 + 0.06, b - 0.06, ty + tw / 2 - 0.06)
        for net, xs in trunk.items():
            ys = [ty for (c, n), (ty, _, _) in self.track_y.items() if n == net]
            if net in self.ports and self.ports[net][0] in ('top', 'bottom'):
                ys.append(self.edge_y(self.ports[net][0]))
            w = self.trunk_width(net)
            low = self.BOTTOM if self.ports.get(net, ('',))[0] == 'bottom' else min(ys) - w / 2
            for x in xs:
                rect(self.cell, METAL[self.trunk_metal(net)], x - w / 2, low, x + w / 2, max(ys) + w / 2)
        for (c, net), (ty, x0, x1) in self.track_y.items():
            w = self.width(net)
            rect(self.cell, METAL[3], x0, ty - w / 2, x1, ty + w / 2)
            for x in trunk.get(net, []):
                tw = self.trunk_width(net)
                if self.trunk_metal(net) == 5:
                    via(self.cell, x, ty, 3, 5, tw, w)
                else:
                    cuts(self.cell, 3, x - tw / 2 + 0.06, ty - w / 2 + 0.06, x + tw / 2 - 0.06, ty + w / 2 - 0.06)

    def assign(self, pins, trunk):
        nets = {}
        for p in pins:
            a, b = p['x'] - p['width'] / 2, p['x'] + p['width'] / 2
            lo, hi = nets.get(p['net'], (a, b))
            nets[p['net']] = (min(lo, a), max(hi, b))
        for net in nets:
            lo, hi = nets[net]
            for x in trunk.get(net, []):
                tw = self.trunk_width(net)
                lo, hi = min(lo, x - tw / 2), max(hi, x + tw / 2)
            if hi - lo < 0.8:
                lo, hi = (lo + hi) / 2 - 0.4, (lo + hi) / 2 + 0.4
            nets[net] = (lo, hi)
        below = {net: set() for net in nets}
        ups = [p for p in pins if p['side'] == 'top']
        downs = [p for p in pins if p['side'] == 'bottom']
        for p in ups:
            for q in downs:
                if p['net'] != q['net'] and abs(p['x'] - q['x']) < (p['width'] + q['width']) / 2 + 0.35:
                    below[q['net']].add(p['net'])
        levels, done = [], set()
        while len(done) < len(nets):
            ready = sorted((n for n in nets if n not in done and below[n] <= done),
                           key=lambda n: nets[n][0])
            if not ready:
                raise SystemExit(f'stub cycle among {sorted(set(nets) - done)}')
            level, end = [], None
            for n in ready:
                lo, hi = nets[n]
                if end is None or lo > end + 0.6:
                    level.append((n, lo, hi))
                    end = hi
            levels.append(level)
            done |= {n for n, _, _ in level}
        return levels

    def draw_rows(self):
        for row in self.rows:
            for it in row.items:
                self.cell.add(gdstk.Reference(it['macro'].cell, (snap(it['x']), snap(it['y'] + row.y))))
            runs, wells = [], []
            for it in row.items:
                if it['hv'] and runs and runs[-1][-1]['hv']:
                    runs[-1].append(it)
                elif it['hv']:
                    runs.append([it])
                else:
                    runs.append([it])
                well = it['macro'].well
                if it['well'] is None or well is None:
                    wells.append(None)
                    continue
                box = [well[0] + it['x'], well[1] + it['y'], well[2] + it['x'], well[3] + it['y']]
                if wells and wells[-1] is not None and wells[-1][0] == it['well']:
                    g = wells[-1][1]
                    wells[-1][1] = [min(g[0], box[0]), min(g[1], box[1]), max(g[2], box[2]), max(g[3], box[3])]
                else:
                    wells.append([it['well'], box])
            for run in runs:
                if run[0]['hv']:
                    x0, x1 = row.extent(run)
                    rect(self.cell, TGO, x0 - 0.4, row.y - 0.4, x1 + 0.4, row.y + row.height() + 0.4)
            for group in wells:
                if group is not None:
                    x0, y0, x1, y1 = group[1]
                    rect(self.cell, NWELL, x0, y0 + row.y, x1, y1 + row.y)

    def draw_pin(self, p):
        row = p['row']
        x, y = p['x'], p['y'] + row.y
        ty, _, _ = self.track_y[(p['channel'], p['net'])]
        w = p['width']
        tw = self.width(p['net'])
        if p['metal'] != 2:
            via(self.cell, x, y, p['metal'], 2, max(w, 0.4))
        stub = (x - w / 2, x + w / 2, min(y, ty - tw / 2), max(y, ty + tw / 2))
        rect(self.cell, METAL[2], stub[0], stub[2], stub[1], stub[3])
        return stub

    def edge_y(self, edge):
        # Top pads sit 3 um clear of the channel, so a side port's strip can pass under them.
        return self.height + 4.5 if edge == 'top' else self.BOTTOM + 0.5

    def finish(self):
        """Port pads and labels at the edges; TopMetal2 ports get a 3 um pad."""
        for net, (edge, metal) in self.ports.items():
            x = self.trunk[net][0]
            if edge in ('top', 'bottom'):
                y = self.edge_y(edge)
                if metal > 4:
                    via(self.cell, x, y, self.trunk_metal(net), metal, 3.0)
                x0 = x
            else:
                y = min(ty for (c, n), (ty, _, _) in self.track_y.items() if n == net)
                via(self.cell, x, y, self.trunk_metal(net), metal, 3.0)
                x0 = self.outer[0] if edge == 'left' else self.outer[1]
                rect(self.cell, METAL[metal], x, y - 1.5, x0, y + 1.5)
                x0 += 1.0 if edge == 'left' else -1.0
            label(self.cell, metal, x0, y, net)


# --------------------------------------------------------------------------
# Level shifters, vddd to vdd
# --------------------------------------------------------------------------

def level_shifter(n):
    # device   (kind, w, l, ng) of xm<channel>_<device>
    sizes = {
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
    channels = [('en', 'en', 'en_h', 'enb_h'), ('m1', 'mode1', 'm1_h', 'm1b_h'),
                ('m0', 'mode0', 'm0_h', 'm0b_h'), ('clk', 'cmp_clk', 'clk_h', None)]

    def dev(name):
        return mos(*sizes[name])

    nmos_row, lv_row, pmos_row = Row(hv=True), Row(), Row(hv=True)
    lv_row.add(tap('ptap1'), {'t': n('vss')})
    for ch, inp, out, outb in channels:
        low, high, inv = n(ch + '_low'), n(ch + '_high'), n(ch + '_n')
        nmos_row.add(tap('ptap1'), {'t': n('vss')}, gap=1.0)
        nmos_row.add(dev('pull'), {'g': n(inp), 's': n('vss'), 'd': low})
        nmos_row.add(dev('pull_n'), {'g': inv, 's': n('vss'), 'd': high})
        nmos_row.add(dev('out_n'), {'g': low, 's': n('vss'), 'd': n(out)})
        pmos_row.add(tap('ntap1'), {'t': n('vdd')}, well=n('vdd'))
        pmos_row.add(dev('hold'), {'g': high, 's': n('vdd'), 'd': low}, well=n('vdd'))
        pmos_row.add(dev('hold_n'), {'g': low, 's': n('vdd'), 'd': high}, well=n('vdd'))
        pmos_row.add(dev('out_p'), {'g': low, 's': n('vdd'), 'd': n(out)}, well=n('vdd'))
        if outb:
            nmos_row.add(dev('outb_n'), {'g': high, 's': n('vss'), 'd': n(outb)})
            pmos_row.add(dev('outb_p'), {'g': high, 's': n('vdd'), 'd': n(outb)}, well=n('vdd'))
        lv_row.add(dev('inv_n'), {'g': n(inp), 's': n('vss'), 'd': inv}, gap=1.0)
    lv_row.skip(2.5)
    lv_row.add(tap('ntap1'), {'t': n('vddd')}, well=n('vddd'))
    for ch, inp, out, outb in channels:
        lv_row.add(dev('inv_p'), {'g': n(inp), 's': n('vddd'), 'd': n(ch + '_n')}, well=n('vddd'))
    return {'nmos': nmos_row, 'lv': lv_row, 'pmos': pmos_row}


# --------------------------------------------------------------------------
# Input stage
# --------------------------------------------------------------------------

def input_stage(n):
    # instance  size
    xcin = 25.8
    xccas = 36.5
    xrcomp = ('rhigh', 0.5, 21.5)
    xrfeed = ('rhigh', 1.0, 1.45)
    xq1 = 3                # xq1a, xq1b, xq1c, one Nx=10 device a row
    xq2 = 2                # xq2a, xq2b

    # reference and cascode base decoupling
    bias = Row()
    bias.add(tap('ptap1'), {'t': n('vss')})
    bias.add(npn(), {'c': n('ib_in'), 'b': n('refb'), 'e': n('vss')})
    bias.add(resistor(*xrcomp), {'a': n('ib_in'), 'b': n('refb')}, gap=1.0)
    decoupling = Row()
    decoupling.add(capacitor(xccas, 3), {'t': n('vcas1'), 'b': n('vss')})

    # Q1 below Q2, q1c joined inside the stack
    cascode = Row()
    cascode.add(npn_stack([(xq1, 'q1c', 'gbase', 'emit'), (xq2, 'p1', 'vcas1', 'q1c')],
                          {'emit': ('top',), 'gbase': ('top',), 'vcas1': ('top',), 'p1': ('top',)}),
                {name: n(name) for name in ('emit', 'gbase', 'vcas1', 'p1')})

    # input coupling and base feed, over the stack beside the coil ports
    # The gap leaves room for the gin, gbase and emit trunks up to their ports.
    coupling = Row()
    coupling.add(resistor(*xrfeed), {'a': n('ib_in'), 'b': n('gin')})
    coupling.add(capacitor(xcin, 3), {'t': n('rfin'), 'b': n('gin')}, gap=16.0)
    return {'bias': bias, 'xccas': decoupling, 'stack': cascode, 'coupling': coupling}


# --------------------------------------------------------------------------
# gm stage
# --------------------------------------------------------------------------

def gm_stage(n):
    # instance  size; the tank capacitors are square, side in um
    sizes = {
        'xc1':   5.2,
        'xc2':   4.1,
        'xc3':   2.0,
        'xcc':   25.8,
        'xcdl':  25.8,
        'xcdh':  25.8,
        'xccas': 36.5,
        'xrl':   ('rppd', 14.4, 4.0),
        'xrcm':  ('rhigh', 0.5, 14.3),
        'xrfm':  ('rhigh', 1.0, 1.45),
        'xrcl':  ('rhigh', 0.5, 14.3),
        'xrfl':  ('rhigh', 1.0, 1.45),
        'xrch':  ('rhigh', 0.5, 14.3),
        'xrfh':  ('rhigh', 1.0, 1.45),
        'xsm':   ('nmosHV', 4.0, 0.45, 1),      # xsm1-4
        'xsl':   ('nmosHV', 4.0, 0.45, 1),      # xsl1-2
        'xsh':   ('nmosHV', 4.0, 0.45, 1),      # xsh1-2
        'pair':  2,                             # xq?a and xq?b, one Nx=10 device a row
        'xqcas': 1,
        'xqclamp': 4,                           # Nx
    }
    switches = Row(hv=True)
    switches.add(tap('ptap1'), {'t': n('vss')})
    for name, d, g, s in [('xsm', 'ib_main', 'm1_h', 'sm1'), ('xsm', 'sm1', 'm0b_h', 'vss'),
                          ('xsm', 'ib_main', 'm1b_h', 'sm3'), ('xsm', 'sm3', 'm0_h', 'vss'),
                          ('xsl', 'ib_low', 'm1_h', 'vss'), ('xsl', 'ib_low', 'm0b_h', 'vss'),
                          ('xsh', 'ib_high', 'm1b_h', 'vss'), ('xsh', 'ib_high', 'm0_h', 'vss')]:
        switches.add(mos(*sizes[name]), {'d': n(d), 'g': n(g), 's': n(s)})
    switches.add(tap('ptap1'), {'t': n('vss')})

    # bias references, each placed beside the base that it feeds
    refs = []
    for out, ref, base, comp, feed in [('ib_main', 'refmb', 'gmb', 'xrcm', 'xrfm'),
                                       ('ib_low', 'reflb', 'p2c', 'xrcl', 'xrfl'),
                                       ('ib_high', 'refhb', 'p3c', 'xrch', 'xrfh')]:
        row = Row()
        row.add(tap('ptap1'), {'t': n('vss')})
        row.add(npn(), {'c': n(out), 'b': n(ref), 'e': n('vss')}, gap=1.0)
        row.add(resistor(*sizes[comp]), {'a': n(out), 'b': n(ref)}, gap=1.0)
        # gmb's end at the bottom, toward the stack below; p2c and p3c at the top
        ends = (base, out) if base == 'gmb' else (out, base)
        row.add(resistor(*sizes[feed]), {'a': n(ends[0]), 'b': n(ends[1])}, gap=1.0)
        refs.append(row)

    # the three pairs under Qcas, cc joined inside the stack by its right-hand strap
    pair, cascode = sizes['pair'], sizes['xqcas']
    stack = Row()
    stack.add(npn_stack([(pair, 'cc', 'p3', 'vss'), (pair, 'cc', 'p2', 'vss'),
                             (pair, 'cc', 'gmb', 'vss'), (cascode, 'outc', 'vcas2', 'cc')],
                        {'p3': ('bottom',), 'p2': ('bottom',), 'gmb': ('bottom',), 'vss': ('bottom',),
                         'vcas2': ('top',), 'outc': ('top',)}, one_side=('cc',)),
              {name: n(name) for name in ('p3', 'p2', 'gmb', 'vss', 'vcas2', 'outc')})
    # the clamp between Qcas and RL keeps the outc track short
    stack.add(npn_stack([(1, 'c', 'b', 'e')], {'c': ('bottom',), 'b': ('bottom',), 'e': ('top', 'right')},
                        nx=sizes['xqclamp']),
              {'c': n('vdd'), 'b': n('vdd'), 'e': n('outc')}, gap=1.0)
    stack.add(resistor(*sizes['xrl']), {'a': n('vdd'), 'b': n('outc')}, gap=1.0)

    parts = {'switches': switches, 'stack': stack, 'refs_main': refs[0], 'refs_low': refs[1],
             'refs_high': refs[2]}
    for name, top, bottom, pins in [('xc2', 'p2', 'vss', 1), ('xc3', 'p3', 'vss', 1),
                                    ('xcdl', 'p2c', 'vss', 3), ('xcdh', 'p3c', 'vss', 3),
                                    ('xccas', 'vcas2', 'vss', 3), ('xcc', 'p1', 'gmb', 3),
                                    ('xc1', 'p1', 'vss', 1)]:
        parts[name] = Row().add(capacitor(sizes[name], pins), {'t': n(top), 'b': n(bottom)})
    return parts


# --------------------------------------------------------------------------
# Output buffer
# --------------------------------------------------------------------------

def output_buffer(n):
    # instance  (kind, w, l, ng)
    xmref = ('nmosHV', 3.75, 0.45, 1)
    xmsink = ('nmosHV', 165, 0.45, 22)
    xrb = ('rppd', 6, 0.7)
    xrc = ('rppd', 24, 4.95)
    xcbp = 36.5
    xcout = 18.3

    sink = Row(hv=True)
    sink.add(tap('ptap1'), {'t': n('vss')})
    sink.add(mos(*xmref), {'g': n('ib_buf'), 's': n('vss'), 'd': n('ib_buf')})
    sink.add(mos(*xmsink), {'g': n('ib_buf'), 's': n('vss'), 'd': n('efe')})
    sink.add(tap('ptap1'), {'t': n('vss')})
    follower = Row()
    follower.add(resistor(*xrb), {'a': n('outc'), 'b': n('efb')})
    follower.add(npn_stack([(1, 'c', 'b', 'e')], {'c': ('top',), 'b': ('top',), 'e': ('top', 'right')}),
                 {'c': n('efc'), 'b': n('efb'), 'e': n('efe')}, gap=1.0)
    # collector feed, a row below, so that it does not lengthen the efe track
    feed = Row()
    feed.add(resistor(*xrc), {'a': n('vdd'), 'b': n('efc')})
    feed.add(capacitor(xcbp, 3), {'t': n('efc'), 'b': n('vss')}, gap=2.0)
    coupling = Row()
    coupling.add(capacitor(xcout), {'t': n('efe'), 'b': n('rfout')})
    return {'sink': sink, 'follower': follower, 'feed': feed, 'xcout': coupling}


# --------------------------------------------------------------------------
# Bias
# --------------------------------------------------------------------------

def bias(n):
    # instance         (kind, w, l, ng) or (kind, w, l, segments); m units are drawn apart
    sizes = {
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
        'xmenable1':      ('pmosHV', 40, 0.5, 4),
        'xmenable2':      ('pmosHV', 40, 0.5, 4),
        'xmpull1':        ('pmosHV', 80, 0.5, 8),
        'xmsink1':        ('nmosHV', 4, 1, 1),
        'xmdiode1':       ('nmosHV', 4, 1, 1),
        'xmgatesink1':    ('nmosHV', 4, 1, 1),         # and xmgatesink2
        'xmpullsink1':    ('nmosHV', 4, 1, 1),
        'xmmainsink1':    ('nmosHV', 4, 1, 1),         # and xmlowsink1, xmhighsink1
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
        'xrmult2':        ('rhigh', 0.5, 28.5, 1),
        'xrmult1':        ('rhigh', 0.5, 54, 1),
        'xrkeep1t':       ('rhigh', 0.5, 218, 4),
        'xrkeep1b':       ('rhigh', 0.5, 448, 8),
        'xrkeep2t':       ('rhigh', 0.5, 218, 4),
        'xrkeep2b':       ('rhigh', 0.5, 448, 8),
    }
    vdd, vss = n('vdd'), n('vss')
    ntap, ptap = tap('ntap1'), tap('ptap1')

    def m(name):
        return mos(*sizes[name])

    # NMOS: start-up and power-down switches, then the sink line in common centroid
    nmos = Row(hv=True)
    nmos.add(ptap, {'t': vss})
    for name, d, g, s in [('xmisolate', 'mirror_gate', 'en_h', 'core_collector'),
                          ('xmsense', 'start_gate', 'core_base', 'vss'),
                          ('xmstart', 'mirror_gate', 'start_gate', 'start_source'),
                          ('xmstartenable', 'start_source', 'en_h', 'vss'),
                          ('xmoffsink', 'sink_gate', 'enb_h', 'vss'),
                          ('xmoffbase', 'core_base', 'enb_h', 'vss'),
                          ('xmoffcollector', 'core_collector', 'enb_h', 'vss')]:
        nmos.add(m(name), {'d': n(d), 'g': n(g), 's': n(s)})
    nmos.add(ptap, {'t': vss})
    sink = {'gate1': 'xmgatesink1', 'gate2': 'xmgatesink1', 'pull_gate': 'xmpullsink1',
            'main_gate': 'xmmainsink1', 'low_gate': 'xmmainsink1', 'high_gate': 'xmmainsink1',
            'diode1': 'xmdiode1', 'sink_gate': 'xmsink1'}
    sink_line = ['gate1', 'pull_gate', 'main_gate', 'low_gate', 'high_gate', 'diode1',
                 'sink_gate', 'sink_gate', 'diode1', 'sink_gate', 'sink_gate', 'diode1',
                 'high_gate', 'low_gate', 'main_gate', 'pull_gate', 'gate2']
    for i, d in enumerate(sink_line):
        if i in (6, 11):
            nmos.add(ptap, {'t': vss})
        nmos.add(m(sink[d]), {'d': n(d), 'g': n('sink_gate'), 's': vss})
    nmos.add(ptap, {'t': vss})

    # followers, each group in its own well
    followers = Row(hv=True)
    for out, gate, replica, count in [('vcas1', 'gate1', 'replica1', 13), ('vcas2', 'gate2', 'replica2', 12)]:
        followers.add(ntap, {'t': n(replica)}, well=n(replica), gap=3.0)
        followers.add(m('xmreplica1'), {'d': n(gate), 'g': n(gate), 's': n(replica)}, well=n(replica))
        followers.add(ntap, {'t': n(out)}, well=n(out), gap=3.0)
        for i in range(count):
            if i == count // 2:
                followers.add(ntap, {'t': n(out)}, well=n(out))
            followers.add(m('xmfollow1a'), {'d': vss, 'g': n(gate), 's': n(out)}, well=n(out))
        followers.add(m('xmclamp1'), {'d': n(gate), 'g': n('en_h'), 's': n(out)}, well=n(out))
        followers.add(ntap, {'t': n(out)}, well=n(out))

    # vcas2 pull-up, drivers and enables
    drivers = Row(hv=True)
    drivers.add(ntap, {'t': vdd}, well=vdd)
    drivers.add(m('xmoffmirror'), {'d': n('mirror_gate'), 'g': n('en_h'), 's': vdd}, well=vdd)
    drivers.add(m('xmoffpull'), {'d': n('pull_gate'), 'g': n('en_h'), 's': vdd}, well=vdd)
    for name in ['xmpull2a'] * 4 + ['xmpulldiode'] + ['xmpull2a'] * 3:
        d = 'pull_gate' if name == 'xmpulldiode' else 'vcas2'
        drivers.add(m(name), {'d': n(d), 'g': n('pull_gate'), 's': vdd}, well=vdd)
    drivers.add(ntap, {'t': vdd}, well=vdd)
    drivers.add(m('xmpull1'), {'d': n('pull1'), 'g': n('enb_h'), 's': vdd}, well=vdd)
    drivers.add(ntap, {'t': vdd}, well=vdd)
    drivers.add(m('xmenable1'), {'d': n('replica1'), 'g': n('enb_h'), 's': n('level1')}, well=vdd)
    drivers.add(ntap, {'t': vdd}, well=vdd)
    drivers.add(m('xmenable2'), {'d': n('replica2'), 'g': n('enb_h'), 's': n('level2')}, well=vdd)
    drivers.add(ntap, {'t': vdd}, well=vdd)

    # mirror_gate units, point-symmetric about the centre det unit,
    # beside each switched output with its diode in the middle
    grid = [['ib_in', 'ib_buf', 'ib_in', 'ib_det', 'level2', 'core_base', 'ib_det', 'ib_buf', 'ib_in', 'ib_buf', 'ib_in', 'ib_in'],
            ['ib_buf', 'ib_in', 'ib_buf', 'sink_gate', 'mirror_gate', 'ib_det', 'mirror_gate', 'sink_gate', 'ib_buf', 'ib_in', 'ib_buf'],
            ['ib_in', 'ib_in', 'ib_buf', 'ib_in', 'ib_buf', 'ib_det', 'core_base', 'level2', 'ib_det', 'ib_in', 'ib_buf', 'ib_in']]
    unit = {'ib_in': 'xmin1', 'ib_buf': 'xmbuf1', 'ib_det': 'xmdet1', 'level2': 'xmlevel1',
            'core_base': 'xmb', 'mirror_gate': 'xma', 'sink_gate': 'xmfeed1'}
    mirrors = []
    for drains, (out, gate) in zip(grid, [('ib_main', 'main_gate'), ('ib_low', 'low_gate'), ('ib_high', 'high_gate')]):
        row = Row(hv=True)
        row.add(ntap, {'t': vdd}, well=vdd)
        for d in drains:
            row.add(m(unit[d]), {'d': n(d), 'g': n('mirror_gate'), 's': vdd}, well=vdd)
        row.add(ntap, {'t': vdd}, well=vdd)
        row.add(m('xmmainoff'), {'d': n(gate), 'g': n('en_h'), 's': vdd}, well=vdd)
        for i in range(12):
            if i == 6:
                # a tie beside the diode keeps every P+ within 20 um of one (LU.a)
                row.add(ntap, {'t': vdd}, well=vdd)
                row.add(m('xmmaindiode'), {'d': n(gate), 'g': n(gate), 's': vdd}, well=vdd)
            row.add(m('xmmain1'), {'d': n(out), 'g': n(gate), 's': vdd}, well=vdd)
        row.add(ntap, {'t': vdd}, well=vdd)
        mirrors.append(row)

    # PTAT pair, resistors and the two level npns
    core = Row()
    core.add(ptat_array(), {'b': n('core_base'), 'c': n('core_collector'), 'e': n('core_emitter'), 'vss': vss})
    core.add(ptap, {'t': vss}, gap=1.5)
    for name, a, b in [('xrcore', 'core_emitter', 'vss'), ('xrstart', 'vdd', 'start_gate'),
                       ('xrtop1', 'vdd', 'level1'), ('xrbot1', 'level1', 'diode1'),
                       ('xrpull1', 'pull1', 'vcas1'), ('xrptat2', 'level2', 'stack2'),
                       ('xrmult2', 'stack2', 'base2'), ('xrmult1', 'base2', 'vss'),
                       ('xrkeep1t', 'vdd', 'vcas1'), ('xrkeep1b', 'vcas1', 'vss'),
                       ('xrkeep2t', 'vdd', 'vcas2'), ('xrkeep2b', 'vcas2', 'vss')]:
        core.add(resistor(*sizes[name]), {'a': n(a), 'b': n(b)}, gap=1.5)
    core.add(npn(), {'c': vdd, 'b': vdd, 'e': n('diode1')}, gap=1.5)
    core.add(npn(), {'c': n('stack2'), 'b': n('base2'), 'e': vss}, gap=1.0)
    core.add(ptap, {'t': vss}, gap=1.0)
    return {'nmos': nmos, 'followers': followers, 'drivers': drivers, 'mirror_a': mirrors[0],
            'mirror_b': mirrors[1], 'mirror_c': mirrors[2], 'core': core}


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

# track widths, um; RF nets wide, supplies wider still on their trunks
RF_NETS = ['rfin', 'gin', 'gbase', 'emit', 'p1', 'p2', 'p3', 'xin_q1c', 'xgm_gmb', 'xgm_cc',
           'outc', 'xbuf_efb', 'xbuf_efc', 'xbuf_efe', 'rfout']
WIDTHS = dict({net: 1.0 for net in RF_NETS},
              vdd=1.0, vss=1.0, vddd=0.6)
BLOCKS = {'level_shifter': level_shifter, 'output_buffer': output_buffer,
          'input_stage': input_stage, 'gm_stage': gm_stage, 'bias': bias}


def subckt_ports(path, name):
    text = open(path).read().replace('\n+', ' ')
    found = re.search(rf'^\.subckt\s+{name}\s+(.*)$', text, re.M | re.I)
    return found.group(1).split()


def write(cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library = gdstk.Library('lna_core', unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)


# --------------------------------------------------------------------------
# Core
# --------------------------------------------------------------------------

CORE_PORTS = {
    'gin': ('top', 7), 'gbase': ('top', 7), 'emit': ('top', 7), 'p1': ('top', 7), 'p1c': ('top', 7),
    'p2': ('top', 7), 'p2c': ('top', 7), 'p3': ('top', 7), 'p3c': ('top', 7),
    'rfin': ('left', 7), 'rfout': ('right', 7),
    'en': ('bottom', 4), 'mode1': ('bottom', 4), 'mode0': ('bottom', 4), 'cmp_clk': ('bottom', 4),
    'clk_h': ('bottom', 4), 'ib_det': ('bottom', 4), 'vdd': ('bottom', 4), 'vddd': ('bottom', 4),
    'vss': ('bottom', 4),
}
def block_nets(block, prefix):
    ports = subckt_ports(os.path.join(ROOT, 'circuits', block + '.sp'), block)
    return lambda net: net if net in ports else f'{prefix}_{net}'


def decaps(chip, x, y):
    """xcd1-4 as a 2 x 2 block over the bias rows, which use no metal above Metal4.
    The bottom plates are one Metal5 sheet on vss, the top plates are bridged on
    TopMetal1, and both are taken left onto the supply trunks."""
    side = 40.8         # xcd1-4, square
    pitch = side + 2.0
    device = pcell('cmim', w=f'{side}u', l=f'{side}u')
    vdd_x, vss_x = chip.trunk['vdd'][0], chip.trunk['vss'][0]
    for i in range(2):
        for j in range(2):
            chip.cell.add(gdstk.Reference(device, (snap(x + i * pitch), snap(y + j * pitch))))
    rect(chip.cell, METAL[5], x - 0.6, y - 0.6, x + pitch + side + 0.6, y + pitch + side + 0.6)
    for j in range(2):
        rect(chip.cell, METAL[6], x + side - 1.3, y + j * pitch + 5, x + pitch + 1.3, y + j * pitch + side - 5)
    for i in range(2):
        rect(chip.cell, METAL[6], x + i * pitch + 5, y + side - 1.3, x + i * pitch + side - 5, y + pitch + 1.3)

    # supply straps to the left trunks
    for j in range(2):
        y0 = y + j * pitch
        rect(chip.cell, METAL[5], vss_x - 1.5, y0 + 2.0, x, y0 + 18.0)
        cuts(chip.cell, 4, vss_x - 1.4, y0 + 2.1, vss_x + 1.4, y0 + 17.9)
        rect(chip.cell, METAL[6], vdd_x - 1.5, y0 + 23.0, x + 1.0, y0 + 38.0)
        rect(chip.cell, METAL[5], vdd_x - 1.5, y0 + 23.0, vdd_x + 1.5, y0 + 38.0)
        cuts(chip.cell, 5, vdd_x - 1.4, y0 + 23.42, vdd_x + 1.4, y0 + 37.58)
        cuts(chip.cell, 4, vdd_x - 1.4, y0 + 23.1, vdd_x + 1.4, y0 + 37.9)
    return y + pitch + side


def core():
    chip = Chip('lna_core', WIDTHS)
    chip.ports = dict(CORE_PORTS)
    chip.lead = ['gin']
    chip.rf_channel = 5
    ls = level_shifter(block_nets('level_shifter', 'xls'))
    bi = bias(block_nets('bias', 'xbias'))
    ins = input_stage(block_nets('input_stage', 'xin'))
    gm = gm_stage(block_nets('gm_stage', 'xgm'))
    buf = output_buffer(block_nets('output_buffer', 'xbuf'))

    # rows bottom to top, parts left to right; the RF rows are at the top, next
    # to the coil ports, under them the bias rows with the decoupling block over them
    cold = Row()
    cold.add(resistor('rsil', 10, 0.5), {'a': 'vdd', 'b': 'p1c'})
    cold.add(capacitor(36.5, 3), {'t': 'p1c', 'b': 'vss'}, gap=2.0)
    plan = [
        [bi['nmos'], gm['switches'], bi['followers']],
        [bi['mirror_a'], bi['drivers'], ls['lv']],
        [bi['mirror_b'], ls['pmos']],
        [bi['mirror_c'], ls['nmos']],
        [bi['core'], ins['xccas']],
        [ins['bias'], gm['refs_low'], gm['xcdl'], gm['xc2'], gm['xc3'], gm['xcdh'], gm['refs_high']],
        [ins['stack'], gm['stack'], gm['xccas'], buf['feed'], cold],
        [ins['coupling'], gm['refs_main'], gm['xcc'], gm['xc1'], buf['follower'], buf['sink'], buf['xcout']],
    ]
    for parts in plan:
        row = Row()
        for part in parts:
            row.merge(part, row.extent()[1] + 4.0 if row.items else 0.0)
        chip.rows.append(row)
    left = min(row.extent()[0] for row in chip.rows)
    right = max(row.extent()[1] for row in chip.rows)
    chip.build(left, right)
    top = decaps(chip, left + 1.0, 0.0)
    ceiling = min(row.y for row in chip.rows if any(it['macro'].stacked for it in row.items))
    if top > ceiling:
        raise SystemExit(f'decoupling block reaches {top:.1f}, above the first capacitor row at {ceiling:.1f}')
    chip.finish()
    return chip


# --------------------------------------------------------------------------
# Picture
# --------------------------------------------------------------------------

PICTURE = [(NWELL, '#c8e6c9'), (ACTIV, '#66bb6a'), (GATPOLY, '#e53935'), (METAL[1], '#1e88e5'),
           (METAL[2], '#8e24aa'), (METAL[3], '#00acc1'), (METAL[4], '#fb8c00'), (METAL[5], '#6d4c41'),
           (MIM, '#fdd835'), (METAL[6], '#546e7a'), (METAL[7], '#263238')]


def picture(gds, png):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    top = gdstk.read_gds(gds).top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    figure = plt.figure(figsize=(6.0, 6.0 * (y1 - y0) / (x1 - x0)), dpi=110)
    axes = figure.add_axes([0, 0, 1, 1])
    for layer, colour in PICTURE:
        polygons = [p.points for p in top.get_polygons(layer=layer[0], datatype=layer[1])]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors='none', alpha=0.45))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect('equal')
    axes.axis('off')
    figure.savefig(png, pil_kwargs={'optimize': True})


def main():
    args = sys.argv[1:]
    if args[:1] == ['--png']:
        picture(os.path.join(BUILD, 'lna_core.gds'), args[1])
        return
    if args[:1] == ['--block']:
        name = args[1]
        chip = Chip(name, WIDTHS)
        chip.rows = list(BLOCKS[name](lambda s: s).values())
        used = {net for row in chip.rows for it in row.items for net in it['nets'].values()}
        for port in subckt_ports(os.path.join(ROOT, 'circuits', name + '.sp'), name):
            if port in used:
                chip.ports[port] = ('top', 4)
        left = min(row.extent()[0] for row in chip.rows)
        right = max(row.extent()[1] for row in chip.rows)
        chip.build(left, right)
        chip.finish()
        write(chip.cell, os.path.join(BUILD, name + '.gds'))
        return
    chip = core()
    write(chip.cell, os.path.join(BUILD, 'lna_core.gds'))
    # interim: the channel-routed core's leads as estimated by reading the layout
    estimate = {'p1': 150, 'emit': 100, 'gbase': 100}
    drawn = {pin: leads.Lead(pin).wire(3, estimate.get(pin, 60), 1.0) for pin in leads.PINS}
    leads.netlist(drawn, os.path.join(BUILD, 'lna_core_leads.sp'))


if __name__ == '__main__':
    main()
