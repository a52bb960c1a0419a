#!/usr/bin/env python3
# ==========================================================================
# lna_core.py  gdstk layout of the trilna amplifier core
# ==========================================================================

import os
import sys

import gdstk

import bias_block
import leads
import rf
from devices import ACTIV, BUILD, GATPOLY, LIBRARY, METAL, MIM, NWELL, cuts, label, pcell, rect, snap
from rf import path, stack, via_box

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------

# The RF part hangs from the coil edge at y = 0 (rf.py). Under it a channel
# carries the bias lines on Metal3 tracks, one a net, with Metal4 risers,
# and under the channel sits the bias block with the supply decouplers over it.
XB        = 41.0        # bias block, left edge
VSS_BAR   = (-93.6, -91.6)
TRACK_TOP = -95.0
TRACK     = 1.2
TRACKS    = ['ib_in', 'vcas1', 'm1_h', 'm1b_h', 'm0_h', 'm0b_h', 'ib_main', 'ib_low', 'ib_high',
             'vcas2', 'ib_buf']
VDD_TRACK = (-110.6, -108.6)
BLOCK_TOP = -112.0


def risers(points):
    """Where each bias net leaves the RF part downward, on Metal4."""
    # (point, lowest metal there that needs a stack up to Metal4)
    up = {
        'ib_in':   [(points['ib_in'], 2), (points['ib_in_feed'], None)],
        'vcas1':   [(points['vcas1'], None)],
        'ib_main': [(points['ib_main'], None)],
        'ib_low':  [(points['ib_low'], None), (points['ib_low_feed'], None)],
        'ib_high': [(points['ib_high'], None), (points['ib_high_feed'], None)],
        'vcas2':   [(points['vcas2'], None)],
        'ib_buf':  [(points['ib_buf'], 2)],
    }
    for gate in ('m1_h', 'm1b_h', 'm0_h', 'm0b_h'):
        up[gate] = [(point, 2) for point in points[gate]]
    return up


def channel(cell, points, block_pins, spans):
    """Metal4 risers from the RF part and from the bias block to one Metal3
    track a net."""
    up = risers(points)
    for k, net in enumerate(TRACKS):
        y = TRACK_TOP - TRACK * k
        xs = []
        for (x, top), low in up[net]:
            if low is not None:
                stack(cell, x, top, low, 4, 0.6, 0.6)
            rect(cell, METAL[4], x - 0.3, y - 0.3, x + 0.3, top)
            spans.append((net, x, 0.3, y, top))
            xs.append(x)
        for x, bottom in block_pins[net]:
            rect(cell, METAL[4], x - 0.4, bottom, x + 0.4, y + 0.3)
            spans.append((net, x, 0.4, bottom, y))
            xs.append(x)
        for x in xs:
            stack(cell, x, y, 3, 4, 0.6, 0.6)
        rect(cell, METAL[3], min(xs) - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)


def apart(spans):
    """Stop if two nets' Metal4 risers come closer than 0.3 um."""
    for i, (net, x, half, y0, y1) in enumerate(spans):
        for other, xo, ho, yo0, yo1 in spans[i + 1:]:
            if net != other and abs(x - xo) < half + ho + 0.3 and y0 < yo1 and yo0 < y1:
                raise SystemExit(f'risers of {net} and {other} meet at x = {x:.2f}')


def supplies(cell, ends, points, block_pins, spans):
    """vss: a Metal5 bar under the decouplers, onto the block's vss straps.
    vdd: a Metal3 track at the channel's foot, onto the block's vdd straps."""
    bar_y0, bar_y1 = VSS_BAR
    rect(cell, METAL[5], 0.0, bar_y0, rf.EDGE, bar_y1)
    for name in ('p1c', 'vcas1_cap', 'vcas2_cap', 'cbp'):
        _, bottom = ends[name]
        x = (bottom[0] + bottom[2]) / 2
        rect(cell, METAL[5], x - 5.0, bar_y1 - 0.1, x + 5.0, bottom[1] + 0.1)
    # the outermost vss straps rise to the bar; the block joins the others inside
    straps = sorted(block_pins['vss'])
    for x, bottom in (straps[0], straps[-1]):
        rect(cell, METAL[4], x - 1.5, bottom, x + 1.5, bar_y1)
        via_box(cell, 4, x - 1.5, bar_y0, x + 1.5, bar_y1)
        spans.append(('vss', x, 1.5, bottom, bar_y1))

    y0, y1 = VDD_TRACK
    xs = []
    for name in ('vdd_rl', 'vdd_clamp', 'vdd_rc', 'vdd_p1c'):
        x, top = points[name]
        stack(cell, x, top, 1, 4, 1.0, 1.0)
        rect(cell, METAL[4], x - 0.5, y0, x + 0.5, top)
        via_box(cell, 3, x - 0.5, y0, x + 0.5, y1)
        spans.append(('vdd', x, 0.5, y0, top))
        xs.append(x)
    for x, bottom in block_pins['vdd']:
        rect(cell, METAL[4], x - 1.5, bottom, x + 1.5, y1)
        via_box(cell, 3, x - 1.5, y0, x + 1.5, y1)
        spans.append(('vdd', x, 1.5, bottom, y1))
        xs.append(x)
    rect(cell, METAL[3], min(xs) - 1.5, y0, max(xs) + 1.5, y1)


def decouplers(cell, block_pins, x, y):
    """xcd1-4 over the bias block: bottom plates on one Metal5 sheet, onto the
    block's left vss strap; top plates bridged on TopMetal1 and taken right
    onto a vdd strap."""
    side, pitch = 40.8, 42.8
    device = pcell('cmim', w=f'{side}u', l=f'{side}u')
    for i in range(2):
        for j in range(2):
            cell.add(gdstk.Reference(device, (snap(x + i * pitch), snap(y + j * pitch))))
    rect(cell, METAL[5], x - 3.5, y - 0.6, x + pitch + side + 0.6, y + pitch + side + 0.6)
    for j in range(2):
        rect(cell, METAL[6], x + side - 1.3, y + j * pitch + 5, x + pitch + 1.3, y + j * pitch + side - 5)
    for i in range(2):
        rect(cell, METAL[6], x + i * pitch + 5, y + side - 1.3, x + i * pitch + side - 5, y + pitch + 1.3)
    vss_x = min(px for px, _ in block_pins['vss'])
    via_box(cell, 4, vss_x - 1.4, y, vss_x + 1.4, y + pitch + side)
    vdd_x = min(px for px, _ in block_pins['vdd'] if px > x + pitch + side + 3.0)
    for j in range(2):
        y0 = y + j * pitch + 8.0
        rect(cell, METAL[6], x + pitch + side - 5.0, y0, vdd_x + 1.5, y0 + 10.0)
        rect(cell, METAL[5], vdd_x - 1.5, y0, vdd_x + 1.5, y0 + 10.0)
        via_box(cell, 5, vdd_x - 1.5, y0, vdd_x + 1.5, y0 + 10.0)
        via_box(cell, 4, vdd_x - 1.5, y0, vdd_x + 1.5, y0 + 10.0)


def core():
    cell = gdstk.Cell('lna_core')
    LIBRARY.add(cell)
    drawn = {}
    rf.input_group(cell, drawn)
    rf.gm_group(cell, drawn)
    ends = rf.plates(cell, drawn)
    points = rf.output_group(cell, drawn, ends)
    points.update(rf.input_island(cell, ends))
    points.update(rf.gm_island(cell, ends))
    rf.feeds(cell, ends, points)
    rf.grounds(cell, ends, points)

    # bias block under the channel
    block = bias_block.bias_block()
    x0, y0, x1, y1 = block.box()
    origin = (XB - x0, BLOCK_TOP - y1)
    cell.add(gdstk.Reference(block.cell, (snap(origin[0]), snap(origin[1]))))
    block_pins = {}
    bottom_pins = []
    for name, x, y, metal, side, width in block.pins:
        at = (x + origin[0], y + origin[1])
        if side == 'top':
            block_pins.setdefault(name, []).append(at)
        else:
            bottom_pins.append((name, at, metal, width))

    spans = []
    channel(cell, points, block_pins, spans)
    supplies(cell, ends, points, block_pins, spans)
    apart(spans)
    decouplers(cell, block_pins, origin[0] + 3.5, origin[1] + 3.0)

    # core ports at the bottom edge
    for name, (x, y), metal, width in bottom_pins:
        label(cell, metal, x, y, name)
    vss_x, vss_y = block_pins['vss'][0]
    label(cell, 4, vss_x, vss_y - 1.0, 'vss')
    vdd_x, vdd_y = block_pins['vdd'][0]
    label(cell, 4, vdd_x, vdd_y - 1.0, 'vdd')

    leads.check(drawn)
    return cell, drawn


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


def write(cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library = gdstk.Library('lna_core', unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)


def main():
    args = sys.argv[1:]
    if args[:1] == ['--png']:
        picture(os.path.join(BUILD, 'lna_core.gds'), args[1])
        return
    cell, drawn = core()
    write(cell, os.path.join(BUILD, 'lna_core.gds'))
    leads.netlist(drawn, os.path.join(BUILD, 'lna_core_leads.sp'))
    for name, lead in sorted(drawn.items()):
        print(f'{name:8s} {lead.length():6.1f} um  {lead.inductance() * 1e12:6.1f} pH  {lead.resistance():6.3f} ohm')


if __name__ == '__main__':
    main()
