#!/usr/bin/env python3
# ==========================================================================
# devices.py  kit devices, via stacks and device rows of lna_core
# ==========================================================================

import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, 'build', 'layout')
PDK = os.environ.get('PDK_ROOT', '/opt/pdk')


# --------------------------------------------------------------------------
# One PCell into one GDS, run under $PYTHON_EXE
# --------------------------------------------------------------------------

def write_pcell(kind, name, params, path):
    lib_path = os.path.join(PDK, 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
    sys.path[:0] = [lib_path, os.path.join(lib_path, 'pycell4klayout-api', 'source', 'python')]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    pcell = layout.create_cell(kind, 'SG13_dev', params)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    top.flatten(-1, True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(top.cell_index())
    layout.write(path, options)


if __name__ == '__main__' and sys.argv[1:2] == ['--pcell']:
    write_pcell(sys.argv[2], sys.argv[3], json.loads(sys.argv[4]), sys.argv[5])
    sys.exit(0)

import gdstk  # noqa: E402


# --------------------------------------------------------------------------
# Layers and rules
# --------------------------------------------------------------------------

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
TGO = (44, 0)
MIM = (36, 0)

# metal index 1 to 5, then TopMetal1 (6) and TopMetal2 (7)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}

# via k joins metal k and k+1: cut, space, lower and upper enclosure
CUT = {1: (0.19, 0.29, 0.06, 0.06), 2: (0.19, 0.29, 0.06, 0.06), 3: (0.19, 0.29, 0.06, 0.06),
       4: (0.19, 0.29, 0.06, 0.06), 5: (0.42, 0.42, 0.1, 0.42), 6: (0.9, 1.06, 0.5, 0.5)}
MIN_WIDTH = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 0.4, 6: 1.64, 7: 2.0}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 > x0 and y1 > y0:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, k, x0, y0, x1, y1):
    """Fill a box that already holds the enclosures with an array of via k."""
    size, space, _, _ = CUT[k]
    nx = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    ny = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    left = (x0 + x1 - nx * size - (nx - 1) * space) / 2
    bottom = (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = snap(left + i * (size + space))
            y = snap(bottom + j * (size + space))
            rect(cell, VIA[k], x, y, x + size, y + size)


def via(cell, x, y, lo, hi, w=0.4, h=None):
    """Pads on metals lo to hi centred on (x, y), with the cuts between them."""
    h = w if h is None else h
    if lo > hi:
        lo, hi = hi, lo
    for m in range(lo, hi + 1):
        a = max(w, MIN_WIDTH[m]) / 2
        b = max(h, MIN_WIDTH[m]) / 2
        rect(cell, METAL[m], x - a, y - b, x + a, y + b)
    for k in range(lo, hi):
        size, _, enc_lo, enc_hi = CUT[k]
        a = min(max(w, MIN_WIDTH[k]) / 2 - enc_lo, max(w, MIN_WIDTH[k + 1]) / 2 - enc_hi)
        b = min(max(h, MIN_WIDTH[k]) / 2 - enc_lo, max(h, MIN_WIDTH[k + 1]) / 2 - enc_hi)
        a, b = max(a, size / 2), max(b, size / 2)
        cuts(cell, k, x - a, y - b, x + a, y + b)


def label(cell, m, x, y, text):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[m][0], texttype=25))


# --------------------------------------------------------------------------
# Kit devices
# --------------------------------------------------------------------------

LIBRARY = gdstk.Library('lna_core', unit=1e-6, precision=1e-9)
CELLS = {}


def pcell(kind, **params):
    """A kit PCell, made once under $PYTHON_EXE and read back as a flat cell."""
    text = '_'.join(f'{key}{value}' for key, value in sorted(params.items()))
    name = re.sub(r'[^A-Za-z0-9_]', 'p', f'{kind}_{text}') if text else kind
    if name in CELLS:
        return CELLS[name]
    folder = os.path.join(BUILD, 'pcells')
    path = os.path.join(folder, name + '.gds')
    if not os.path.exists(path):
        os.makedirs(os.path.join(folder, 'tmp'), exist_ok=True)
        # The PCell library writes into $TMPDIR, so each run gets the folder alone.
        env = dict(os.environ, TMPDIR=os.path.join(folder, 'tmp'))
        python = os.environ.get('PYTHON_EXE', 'python3')
        subprocess.run([python, os.path.abspath(__file__), '--pcell', kind, name,
                        json.dumps(params), path], env=env, check=True)
    source = gdstk.read_gds(path).cells[0]
    cell = gdstk.Cell(name)
    # The ntap's own nBuLay notches the one that the deck grows under wide wells.
    cell.add(*[p for p in source.polygons if not (kind == 'ntap1' and p.layer == 32)])
    # The DRC deck finds an npn13G2 and its emitter by their texts on layer 63.
    if kind == 'npn13G2':
        cell.add(*[t for t in source.labels if t.layer == 63])
    LIBRARY.add(cell)
    CELLS[name] = cell
    return cell


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return sorted(set(found))


class Macro:
    """A device or an array with its own cell and its pins (name, x, y, metal, side, width)."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        LIBRARY.add(self.cell)
        self.pins = []
        self.well = None
        self.stacked = False

    def pin(self, name, x, y, metal, side, width=None):
        self.pins.append((name, x, y, metal, side, width))

    def box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


def unique(name):
    base, n = name, 1
    while name in CELLS:
        n += 1
        name = f'{base}_{n}'
    CELLS[name] = None
    return name


def mos(kind, w, l, ng=1):
    """MOS with its gate contact and source at the bottom, drain at the top."""
    key = f'm_{kind}_{w}_{l}_{ng}'
    if key in CELLS:
        return CELLS[key]
    device = pcell(kind, w=f'{w}u', l=f'{l}u', ng=ng)
    macro = Macro(unique(re.sub(r'[^A-Za-z0-9_]', 'p', key)))
    cell = macro.cell
    cell.add(gdstk.Reference(device))
    strips = [b for b in boxes(device, METAL[1])]
    gates = boxes(device, GATPOLY)
    finger = strips[0][3]
    sources, drains = strips[0::2], strips[1::2]

    # gate bar and contact
    gx = gates[0][0] - 0.95
    rect(cell, GATPOLY, gx - 0.15, -0.75, gates[-1][2], -0.45)
    for g in gates:
        rect(cell, GATPOLY, g[0], -0.45, g[2], g[1])
    rect(cell, CONT, gx - 0.08, -0.68, gx + 0.08, -0.52)
    rect(cell, METAL[1], gx - 0.2, -0.8, gx + 0.2, -0.4)
    macro.pin('g', gx, -0.6, 1, 'bottom')

    # source bus below, drain bus above
    for s in sources:
        rect(cell, METAL[1], s[0], -1.25, s[2], s[1] + 0.1)
    rect(cell, METAL[1], sources[0][0], -1.55, sources[-1][2], -1.25)
    for s in sources[::4]:
        macro.pin('s', (s[0] + s[2]) / 2, -1.4, 1, 'bottom')
    for d in drains:
        rect(cell, METAL[1], d[0], d[3] - 0.1, d[2], finger + 0.45)
    rect(cell, METAL[1], drains[0][0], finger + 0.45, drains[-1][2], finger + 0.75)
    if len(drains) < 4:
        macro.pin('d', (drains[0][0] + drains[-1][2]) / 2, finger + 0.6, 1, 'top')
    else:
        for d in drains[1::4]:
            macro.pin('d', (d[0] + d[2]) / 2, finger + 0.6, 1, 'top')

    wells = boxes(device, NWELL)
    macro.well = wells[0] if wells else None
    CELLS[key] = macro
    return macro


def tap(kind):
    """ptap1 to vss or ntap1 to its well, one pin at each side."""
    key = f't_{kind}'
    if key in CELLS:
        return CELLS[key]
    device = pcell(kind, w='1u', l='1u') if kind == 'ntap1' else pcell(kind)
    macro = Macro(unique(key))
    macro.cell.add(gdstk.Reference(device))
    x0, y0, x1, y1 = boxes(device, ACTIV)[0]
    cx = (x0 + x1) / 2
    rect(macro.cell, METAL[1], cx - 0.2, y0 - 0.6, cx + 0.2, y1 + 0.6)
    macro.pin('t', cx, y0 - 0.4, 1, 'bottom')
    macro.pin('t', cx, y1 + 0.4, 1, 'top')
    macro.well = (x0 - 0.7, y0 - 0.7, x1 + 0.7, y1 + 0.7) if kind == 'ntap1' else None
    CELLS[key] = macro
    return macro


def npn():
    """One npn13G2 with Nx=1: collector and emitter at the top, base at the bottom."""
    key = 'q_single'
    if key in CELLS:
        return CELLS[key]
    device = pcell('npn13G2', Nx=1)
    macro = Macro(unique(key))
    cell = macro.cell
    cell.add(gdstk.Reference(device))
    rect(cell, METAL[1], -0.925, 1.01, 1.6, 1.25)
    rect(cell, METAL[1], 1.2, 1.01, 1.6, 2.0)
    macro.pin('c', 1.4, 1.8, 1, 'top')
    rect(cell, METAL[1], -1.6, -1.26, 0.975, -1.02)
    rect(cell, METAL[1], -1.6, -2.0, -1.2, -1.02)
    macro.pin('b', -1.4, -1.8, 1, 'bottom')
    macro.pin('e', 0.0, 0.0, 2, 'top')
    CELLS[key] = macro
    return macro


def npn_stack(groups, pins, one_side=(), nx=10):
    """Rows of npn13G2 Nx=nx, one device a row. Each group of rows has its own
    collector, base and emitter labels, groups given bottom first. Every label has
    Metal3 straps: emitters at both sides (at the right alone for those in
    one_side), bases at the left, collectors at the right. Pins leave at the top
    or bottom edge, from the right-hand strap alone if asked."""
    key = 'qs_' + re.sub(r'[^A-Za-z0-9]+', '_', repr((groups, sorted(pins.items()), sorted(one_side))))
    if nx != 10:
        key += f'_nx{nx}'
    if key in CELLS:
        return CELLS[key]
    device = pcell('npn13G2', Nx=nx)
    macro = Macro(unique(key))
    cell = macro.cell
    xs = [0.0, 1.85 * (nx - 1)]      # outer emitter fingers
    rows = [(c, b, e) for count, c, b, e in groups for _ in range(count)]
    left, right = [], []
    for c, b, e in rows:
        for side in (left, right):
            if e not in side and not (side is left and e in one_side):
                side.append(e)
    for c, b, e in rows:
        if b not in left:
            left.append(b)
        if c not in right:
            right.append(c)
    strap = {}
    for i, name in enumerate(left):
        strap.setdefault(name, []).append(xs[0] - 4.15 - 2.7 * i)
    for i, name in enumerate(right):
        strap.setdefault(name, []).append(xs[-1] + 4.15 + 2.7 * i)

    # strips: collector and base on Metal1, emitter on Metal2
    reach = {}
    for j, (c, b, e) in enumerate(rows):
        y = j * 7.5
        cell.add(gdstk.Reference(device, (0, snap(y))))
        for name, y0, y1, metal in ((c, 1.01, 1.6, 1), (b, -1.6, -1.02, 1), (e, -0.785, 0.77, 2)):
            x0 = min([xs[0] - 0.925] + [x - 0.5 for x in strap[name]])
            x1 = max([xs[-1] + 0.925] + [x + 0.5 for x in strap[name]])
            rect(cell, METAL[metal], x0, y + y0, x1, y + y1)
            for x in strap[name]:
                if metal == 1:
                    via(cell, x, y + (y0 + y1) / 2 + (0.045 if y0 > 0 else -0.045), 1, 3, 1.0, 0.5)
                else:
                    via(cell, x, y + (y0 + y1) / 2, 2, 3, 1.0, y1 - y0)
            lo, hi = reach.get(name, (y, y))
            reach[name] = (min(lo, y), max(hi, y))

    # straps, out to the edges that carry their pins
    bottom, top = -3.35, (len(rows) - 1) * 7.5 + 3.8
    for name, xs_strap in strap.items():
        lo, hi = reach[name]
        sides = pins.get(name, ())
        y0 = bottom if 'bottom' in sides else lo - 1.7
        y1 = top if 'top' in sides else hi + 1.7
        for x in xs_strap:
            rect(cell, METAL[3], x - 0.5, y0, x + 0.5, y1)
            if 'right' in sides and x < xs[-1]:
                continue
            for side in set(sides) & {'top', 'bottom'}:
                macro.pin(name, x, top - 0.5 if side == 'top' else bottom + 0.5, 3, side, 1.0)
    CELLS[key] = macro
    return macro


def ptat_array():
    """The delta-Vbe pair: 6 x 6 units with xqa1-4 in the centre, in a ring of
    shorted dummies. Base, collector and emitter straps run in the zones beside
    the inner columns; the centre emitters leave upward on Metal3 to the ring."""
    key = 'q_ptat'
    if key in CELLS:
        return CELLS[key]
    device = pcell('npn13G2', Nx=1)
    macro = Macro(unique(key))
    cell = macro.cell
    zone = 4.5
    xs = [0.0] + [7.05 + zone + 7.05 * i for i in range(6)]
    xs.append(xs[-1] + 7.05 + zone)
    ys = [7.5 * j for j in range(8)]
    top = ys[-1] + 3.8
    centre = (3, 4)
    strap = {'e': (xs[1] - 4.1, xs[6] + 4.1), 'c': (xs[1] - 5.4, xs[6] + 5.4), 'b': (xs[1] - 6.7, xs[6] + 6.7)}

    def dummy(x, y):
        rect(cell, METAL[1], x - 0.35, y + 0.7, x + 0.35, y + 1.1)
        rect(cell, METAL[1], x - 0.35, y - 1.1, x + 0.35, y - 0.7)

    for j, y in enumerate(ys):
        for i, x in enumerate(xs):
            cell.add(gdstk.Reference(device, (snap(x), snap(y))))
            if i in (0, 7) or j in (0, 7):
                dummy(x, y)
        if j in (0, 7):
            rect(cell, METAL[1], xs[0] - 1.5, y + 1.01, xs[-1] + 1.5, y + 1.25)
            rect(cell, METAL[1], xs[0] - 1.5, y - 1.26, xs[-1] + 1.5, y - 1.02)
            rect(cell, METAL[2], xs[0] - 0.925, y - 0.785, xs[-1] + 0.925, y + 0.77)
            continue
        for x in (xs[0], xs[-1]):
            side = -1 if x == xs[0] else 1
            rect(cell, METAL[1], min(x, x + side * 1.5), y + 1.01, max(x, x + side * 1.5), y + 1.25)
            rect(cell, METAL[1], min(x, x + side * 1.5), y - 1.26, max(x, x + side * 1.5), y - 1.02)

        # base strip, whole row
        rect(cell, METAL[1], strap['b'][0] - 0.4, y - 1.6, strap['b'][1] + 0.4, y - 1.02)
        for x in strap['b']:
            via(cell, x, y - 1.35, 1, 3, 0.8, 0.5)
        if j in centre:
            segments = [(strap['c'][0] - 0.4, xs[2] + 0.925, strap['e'][0] - 0.4, xs[2] + 0.925),
                        (xs[5] - 0.925, strap['c'][1] + 0.4, xs[5] - 0.925, strap['e'][1] + 0.4)]
            # xqa: collector to base beside the pair, emitter up to the ring
            rect(cell, METAL[1], xs[3] - 1.35, y + 1.01, xs[4] + 1.35, y + 1.6)
            rect(cell, METAL[1], xs[3] - 1.35, y - 1.6, xs[3] - 1.05, y + 1.6)
            rect(cell, METAL[1], xs[4] + 1.05, y - 1.6, xs[4] + 1.35, y + 1.6)
            rect(cell, METAL[2], xs[3] - 0.925, y - 0.785, xs[4] + 0.925, y + 0.77)
            via(cell, (xs[3] + xs[4]) / 2, y, 2, 3, 0.8, 1.2)
        else:
            segments = [(strap['c'][0] - 0.4, strap['c'][1] + 0.4, strap['e'][0] - 0.4, strap['e'][1] + 0.4)]
        for c0, c1, e0, e1 in segments:
            rect(cell, METAL[1], c0, y + 1.01, c1, y + 1.6)
            rect(cell, METAL[2], e0, y - 0.785, e1, y + 0.77)
        for x in strap['c']:
            via(cell, x, y + 1.35, 1, 3, 0.8, 0.5)
        for x in strap['e']:
            via(cell, x, y - 0.0075, 2, 3, 0.8, 1.555)

    # dummy ring, with the centre emitters dropped onto its top row
    for x in (xs[0] - 1.3, xs[-1] + 1.3):
        rect(cell, METAL[1], x - 0.2, ys[0] - 1.26, x + 0.2, top)
    xm = (xs[3] + xs[4]) / 2
    rect(cell, METAL[3], xm - 0.4, ys[3] - 0.6, xm + 0.4, ys[7] + 0.6)
    via(cell, xm, ys[7], 2, 3, 0.8, 1.2)
    macro.pin('vss', xs[0] - 1.3, top - 0.3, 1, 'top')

    for name, pair in strap.items():
        for x in pair:
            rect(cell, METAL[3], x - 0.4, ys[1] - 1.8, x + 0.4, top)
            macro.pin(name, x, top - 0.4, 3, 'top', 0.8)
    CELLS[key] = macro
    return macro


def resistor(kind, w, l, segments=1):
    """rppd or rhigh, as equal straight segments in series; a at the bottom."""
    key = f'r_{kind}_{w}_{l}_{segments}'
    if key in CELLS:
        return CELLS[key]
    device = pcell(kind, w=f'{w}u', l=f'{snap(l / segments)}u')
    macro = Macro(unique(re.sub(r'[^A-Za-z0-9_]', 'p', key)))
    cell = macro.cell
    low, high = boxes(device, METAL[1])[:2]
    pitch = snap(w + 1.4)
    for i in range(segments):
        cell.add(gdstk.Reference(device, (i * pitch, 0)))
    for i in range(segments - 1):
        c = high if i % 2 == 0 else low
        rect(cell, METAL[1], i * pitch + c[0], c[1], (i + 1) * pitch + c[2], c[3])
    cx = (low[0] + low[2]) / 2
    cy_low, cy_high = (low[1] + low[3]) / 2, (high[1] + high[3]) / 2
    via(cell, cx, cy_low, 1, 1)
    macro.pin('a', cx, cy_low, 1, 'bottom')
    end = (segments - 1) * pitch + cx
    if segments % 2:
        via(cell, end, cy_high, 1, 1)
        macro.pin('b', end, cy_high, 1, 'top')
    else:
        via(cell, end, cy_low, 1, 1)
        macro.pin('b', end, cy_low, 1, 'bottom')
    CELLS[key] = macro
    return macro


def capacitor(w, pins=1):
    """cap_cmim with the top plate taken up and out on TopMetal1, the bottom plate down on Metal5."""
    key = f'c_{w}_{pins}'
    if key in CELLS:
        return CELLS[key]
    device = pcell('cmim', w=f'{w}u', l=f'{w}u')
    macro = Macro(unique(re.sub(r'[^A-Za-z0-9_]', 'p', key)))
    macro.stacked = True
    cell = macro.cell
    cell.add(gdstk.Reference(device))
    # Under 2.24 um the PCell's top plate is narrower than TopMetal1's minimum width.
    if w - 0.6 < 1.64:
        rect(cell, METAL[6], w / 2 - 0.82, w / 2 - 0.82, w / 2 + 0.82, w / 2 + 0.82)
    for i in range(pins):
        x = w * (i + 1) / (pins + 1)
        half = max(0.82, min(1.0, w / 2 - 0.3))
        rect(cell, METAL[6], x - half, w - 1.5, x + half, w + 1.5)
        rect(cell, METAL[6], x - 1.0, w + 1.5, x + 1.0, w + 3.4)
        via(cell, x, w + 2.4, 2, 6, 1.0)
        macro.pin('t', x, w + 2.4, 2, 'top', 1.0)
        rect(cell, METAL[5], x - 1.0, -3.4, x + 1.0, 0)
        via(cell, x, -2.4, 2, 5, 1.0)
        macro.pin('b', x, -2.4, 2, 'bottom', 1.0)
    CELLS[key] = macro
    return macro


# --------------------------------------------------------------------------
# Device rows
# --------------------------------------------------------------------------

class Row:
    """Macros left to right on a common bottom edge, with the nets of their pins."""

    def __init__(self, hv=False):
        self.items = []
        self.cursor = 0.0
        self.hv = hv
        self.y = 0.0

    def add(self, macro, nets, gap=0.4, well=None):
        x0, y0, x1, y1 = macro.box()
        if self.items:
            self.cursor += gap
        self.items.append(dict(macro=macro, x=self.cursor - x0, y=-y0, nets=nets, well=well,
                               hv=self.hv))
        self.cursor += x1 - x0
        return self

    def skip(self, dx):
        self.cursor += dx
        return self

    def merge(self, other, dx):
        for it in other.items:
            self.items.append(dict(it, x=it['x'] + dx))
        self.items.sort(key=lambda it: it['x'] + it['macro'].box()[0])
        return self

    def height(self):
        return max(it['macro'].box()[3] + it['y'] for it in self.items) if self.items else 0.0

    def extent(self, items=None):
        items = self.items if items is None else items
        lefts = [it['macro'].box()[0] + it['x'] for it in items]
        rights = [it['macro'].box()[2] + it['x'] for it in items]
        return min(lefts), max(rights)
