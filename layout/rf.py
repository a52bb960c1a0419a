# ==========================================================================
# rf.py  RF floorplan of lna_core, placed and wired by hand
# ==========================================================================

import math

import gdstk

from devices import CUT, METAL, MIN_WIDTH, VIA, cuts, label, mos, pcell, rect, resistor, snap
from leads import Lead

# npn13G2 columns: a device turned a quarter turn, so that its strips run
# upward; strip x offsets from the device origin, and their metal
PITCH     = 7.5
COLLECTOR = (1, -1.6, -1.01)
BASE      = (1, 1.02, 1.6)
EMITTER   = (2, -0.77, 0.785)
OUTLINE   = (-3.78, -3.35, 3.33, 20.0)    # Nx 10, from the origin

# pin pads at the core edge, um
PAD = 3.0


def strip_ends(nx):
    return -0.925, 1.85 * (nx - 1) + 0.925


def column(cell, x, y, nx=10):
    cell.add(gdstk.Reference(pcell('npn13G2', Nx=nx), (snap(x), snap(y)), rotation=math.pi / 2))


def extend(cell, x, y, terminal, to, nx=10):
    """Carry a column's strip past its end to height `to`; returns the strip's centre x."""
    metal, a, b = terminal
    low, high = strip_ends(nx)
    if to > y + high:
        rect(cell, METAL[metal], x + a, y + high - 0.5, x + b, to)
    else:
        rect(cell, METAL[metal], x + a, to, x + b, y + low + 0.5)
    return x + (a + b) / 2


def pads(lo, hi, w, h):
    """Pad size on each metal of a stack: narrow below TopMetal1, wide on the top metals."""
    size = {}
    for m in range(lo, hi + 1):
        if m >= 6 or (m == 5 and hi >= 6):
            size[m] = (max(w, 2.0 if hi == 7 else MIN_WIDTH[6]), max(h, 2.0 if hi == 7 else MIN_WIDTH[6]))
        else:
            size[m] = (max(w, MIN_WIDTH[m]), max(h, MIN_WIDTH[m]))
    if hi >= 6 and lo <= 5:
        size[5] = (max(w, 0.84), max(h, 0.84))
    return size


def stack(cell, x, y, lo, hi, w=1.0, h=1.0):
    """Via stack from metal lo to hi at (x, y); returns the cut count of each level."""
    size = pads(lo, hi, w, h)
    count = {}
    for m, (a, b) in size.items():
        rect(cell, METAL[m], x - a / 2, y - b / 2, x + a / 2, y + b / 2)
    for k in range(lo, hi):
        cut, space, enc_lo, enc_hi = CUT[k]
        a = min(size[k][0] / 2 - enc_lo, size[k + 1][0] / 2 - enc_hi)
        b = min(size[k][1] / 2 - enc_lo, size[k + 1][1] / 2 - enc_hi)
        a, b = max(a, cut / 2), max(b, cut / 2)
        nx = max(1, int((2 * a + space) / (cut + space) + 1e-6))
        ny = max(1, int((2 * b + space) / (cut + space) + 1e-6))
        cuts(cell, k, x - a, y - b, x + a, y + b)
        count[k] = nx * ny
    return count


def bar(cell, metals, x0, y0, x1, y1):
    """A bar on several metals at once, joined by via arrays."""
    metals = sorted(metals)
    for m in metals:
        rect(cell, METAL[m], x0, y0, x1, y1)
    for m in metals[:-1]:
        if m + 1 in metals:
            _, _, enc_lo, enc_hi = CUT[m]
            e = max(enc_lo, enc_hi) + 0.11
            cuts(cell, m, min(x0, x1) + e, min(y0, y1) + e, max(x0, x1) - e, max(y0, y1) - e)


def pin(cell, metal, x0, y0, x1, y1, net):
    rect(cell, METAL[metal], x0, y0, x1, y1)
    label(cell, metal, (x0 + x1) / 2, (y0 + y1) / 2, net)


def cap(cell, side, x, y):
    """cap_cmim placed by its lower-left corner; returns its top plate and bottom plate boxes."""
    device = pcell('cmim', w=f'{side}u', l=f'{side}u')
    cell.add(gdstk.Reference(device, (snap(x), snap(y))))
    boxes = {}
    for polygon in device.polygons:
        if polygon.layer in (67, 126) and polygon.datatype == 0:
            (a, b), (c, d) = polygon.bounding_box()
            boxes[polygon.layer] = (x + a, y + b, x + c, y + d)
    return boxes[126], boxes[67]


def via_box(cell, k, x0, y0, x1, y1):
    """Cuts of via k filling a box whose metals already enclose it; returns the count."""
    cut, space, enc_lo, enc_hi = CUT[k]
    e = max(enc_lo, enc_hi)
    x0, y0, x1, y1 = x0 + e, y0 + e, x1 - e, y1 - e
    cuts(cell, k, x0, y0, x1, y1)
    return (max(1, int((x1 - x0 + space) / (cut + space) + 1e-6))
            * max(1, int((y1 - y0 + space) / (cut + space) + 1e-6)))


def top_vias(cell, x0, y0, x1, y1):
    """TopVia2 array joining TopMetal1 below to TopMetal2 above over a box."""
    cuts(cell, 6, x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5)
    return max(1, int((x1 - x0 - 1.0 + 1.06) / 1.96)) * max(1, int((y1 - y0 - 1.0 + 1.06) / 1.96))


# --------------------------------------------------------------------------
# Floorplan, um; the core's top edge is y = 0 and the coil pins sit on it
# --------------------------------------------------------------------------

XCIN  = 4.0       # Cin, at the rfin pin on the left edge
XIN   = 39.0      # input columns: Q1 a to c, then Q2 a and b
YIN   = -31.0
XCC   = 77.0      # Cc
XGM   = 111.0     # gm columns: main a and b, low a, Qcas, low b, high a and b
YGM   = -28.0
XP2C  = 164.0     # p2c and p3c decouplers
XP3C  = 193.0
YP1C  = -80.0     # p1c decoupler, at its pin on the left edge
EDGE  = 221.5     # right edge of the RF part, rfout


def ring(cell, x0, y0, x1, y1, skip=()):
    """ptap1 ties along the left and right sides of an RF group, joined on
    Metal1 and taken up to the vss strap on Metal5 at both sides."""
    tie = pcell('ptap1')
    for x in (x0, x1):
        y = y0
        while y + 0.78 <= y1:
            if not any(a <= y <= b for a, b in skip):
                cell.add(gdstk.Reference(tie, (snap(x - 0.39), snap(y))))
            y += 2.0
        rect(cell, METAL[1], x - 0.3, y0, x + 0.3, y1)
        bar(cell, (2, 3, 4, 5), x - 0.6, y0, x + 0.6, y1)
        cuts(cell, 1, x - 0.25, y0 + 0.1, x + 0.25, y1 - 0.1)


def row_ties(cell, xs, y, up_to=3):
    """ptap1 ties between columns at height y, each taken up to metal up_to."""
    tie = pcell('ptap1')
    for x in xs:
        cell.add(gdstk.Reference(tie, (snap(x - 0.39), snap(y - 0.39))))
        stack(cell, x, y, 1, up_to, 0.8, 0.8)


def input_group(cell, leads):
    xs = [XIN + PITCH * k for k in range(5)]
    q1, q2 = xs[:3], xs[3:]
    for x in xs:
        column(cell, x, YIN)

    # vss bar over the columns, Metal3 to Metal5 so that the emitters pass under
    bar(cell, (3, 4, 5), XIN - 7.1, YIN + 20.15, XIN + 36.1, YIN + 21.45)
    row_ties(cell, [x + PITCH / 2 for x in xs[:-1]], YIN + 20.8, 3)

    # emitters of Q1 up to a TopMetal1 bar, then TopMetal2 over it up to the emit pin
    y_e = -7.5
    for x in q1:
        extend(cell, x, YIN, EMITTER, -6.0)
        count = stack(cell, x, y_e, 2, 5, 4.8, 3.5)
        tv1 = via_box(cell, 5, x - 2.4, -9.25, x + 2.4, -7.64)
    rect(cell, METAL[6], q1[0] - 2.4, -11.0, q1[-1] + 2.4, -7.64)
    rect(cell, METAL[7], q1[0] - 2.4, -11.0, q1[-1] + 2.4, -7.64)
    tv2 = top_vias(cell, q1[0] - 2.4, -11.0, q1[-1] + 2.4, -7.64)
    rect(cell, METAL[7], q1[1] - 1.5, -7.64, q1[1] + 1.5, -PAD)
    pin(cell, 7, q1[1] - 1.5, -PAD, q1[1] + 1.5, 0.0, 'emit')
    count[5] = tv1
    leads['emit'] = (Lead('emit').stack(2, 6, count, 3).wire(6, PITCH, 3.0).stack(6, 7, tv2)
                     .wire(7, -PAD + 9.3, 3.0))

    # bases of Q1 up to a TopMetal1 bar under the emitter's pin, gbase pin beside it
    y_b = -4.5
    for x in q1:
        extend(cell, x, YIN, BASE, y_b + 0.5)
        count = stack(cell, x + 1.31, y_b, 1, 6, 3.0, 2.0)
    rect(cell, METAL[6], q1[0] - 0.19, y_b - 1.5, q1[-1] + 2.81, y_b + 1.5)
    pin(cell, 6, q1[1] + 3.5, -PAD, q1[1] + 7.5, 0.0, 'gbase')
    leads['gbase'] = (Lead('gbase').stack(1, 6, count, 3)
                      .wire(6, q1[1] + 3.5 - q1[0] - 1.31, 3.0).wire(6, 1.5, 3.0))

    # collectors of Q2 up to a TopMetal1 bar, which runs on into Cc's top plate;
    # TopMetal2 over it under the p1 pin
    for x in q2:
        extend(cell, x, YIN, COLLECTOR, -4.0)
        count = stack(cell, x - 1.31, -6.4, 1, 6, 2.4, 5.8)
    p1_x = (q2[0] + q2[1]) / 2 - 1.31
    rect(cell, METAL[6], q2[0] - 2.51, -9.3, XCC + 1.0, -3.5)
    rect(cell, METAL[7], p1_x - 2.0, -9.3, p1_x + 2.0, 0.0)
    tv2 = top_vias(cell, p1_x - 2.0, -9.3, p1_x + 2.0, -3.5)
    pin(cell, 7, p1_x - 2.0, -PAD, p1_x + 2.0, 0.0, 'p1')
    leads['p1'] = (Lead('p1').stack(1, 6, count, 2).wire(6, PITCH / 2, 3.0).stack(6, 7, tv2)
                   .wire(7, 3.0, 3.0))
    leads['p1_cc'] = (Lead('p1').wire(7, 3.0, 3.0).stack(6, 7, tv2)
                      .wire(6, XCC + 0.3 - p1_x, 5.8))

    # q1c under the columns: Q1's collectors and Q2's emitters on one bar
    y_q = YIN - 2.4
    for x in q1:
        extend(cell, x, YIN, COLLECTOR, y_q - 0.5)
        stack(cell, x - 1.31, y_q, 1, 4, 1.0, 1.0)
    for x in q2:
        extend(cell, x, YIN, EMITTER, y_q - 0.5)
        stack(cell, x, y_q, 2, 4, 1.555, 1.0)
    for metal in (3, 4):
        rect(cell, METAL[metal], q1[0] - 1.81, y_q - 1.0, q2[-1] + 0.8, y_q + 1.0)

    # Q2's bases down past the q1c bar to vcas1
    y_v = YIN - 6.5
    for x in q2:
        extend(cell, x, YIN, BASE, y_v - 0.5)
        stack(cell, x + 1.31, y_v, 1, 2, 1.0, 1.0)
    rect(cell, METAL[2], q2[0] + 0.81, y_v - 0.5, XIN + 33.5, y_v + 0.5)

    # substrate ties: below the columns on a Metal3 bar, at the sides
    row_ties(cell, [x + PITCH / 2 for x in xs[:-1]], YIN - 4.6, 3)
    rect(cell, METAL[3], XIN - 7.1, YIN - 5.0, XIN + 36.1, YIN - 4.2)
    ring(cell, XIN - 6.5, YIN - 5.0, XIN + 35.5, YIN + 20.15)
    return xs


def gm_group(cell, leads):
    xs = [XGM + PITCH * k for k in range(7)]
    main, low, qcas, high = xs[0:2], [xs[2], xs[4]], xs[3], xs[5:7]
    cells = main + low + high
    for x in xs:
        column(cell, x, YGM)

    # vss bar over the columns, on the cells' emitter strips
    for x in cells:
        extend(cell, x, YGM, EMITTER, YGM + 22.2)
    bar(cell, (2, 3, 4, 5), XGM - 5.9, YGM + 20.3, XGM + 50.9, YGM + 22.3)
    row_ties(cell, [x + PITCH / 2 for x in xs[:-1]], YGM + 20.8, 2)

    # bases: main to the gmb bar on Metal5, low and high up to their pins
    y_b = -4.475
    counts = {}
    for x in cells:
        if x in main:
            extend(cell, x, YGM, BASE, y_b + 0.5)
            counts[x] = stack(cell, x + 1.31, y_b, 1, 5, 3.0, 1.95)
        else:
            extend(cell, x, YGM, BASE, -2.0)
            counts[x] = stack(cell, x + 1.31, -3.475, 1, 6, 3.0, 3.95)
    rect(cell, METAL[5], XCC + 26.0, y_b - 0.975, main[1] + 2.81, y_b + 0.975)
    for net, group in (('p2', low), ('p3', high)):
        x0, x1 = group[0] - 0.19, group[1] + 2.81
        middle = (group[0] + group[1]) / 2 + 1.31
        rect(cell, METAL[6], x0, -5.45, x1, -1.5)
        rect(cell, METAL[7], x0, -5.45, x1, -1.5)
        rect(cell, METAL[7], middle - 2.0, -1.5, middle + 2.0, 0.0)
        tv2 = top_vias(cell, x0, -5.45, x1, -1.5)
        pin(cell, 7, middle - 2.0, -PAD, middle + 2.0, 0.0, net)
        leads[net] = (Lead(net).stack(1, 6, counts[group[0]], 2).wire(6, (group[1] - group[0]) / 2, 3.0)
                      .stack(6, 7, tv2).wire(7, 1.5, 3.0))

    # collectors of the cells and Qcas's emitter on the cc bar under the columns
    y_c = YGM - 3.0
    for x in cells:
        extend(cell, x, YGM, COLLECTOR, y_c - 1.0)
        stack(cell, x - 1.31, y_c, 1, 4, 1.0, 2.0)
    extend(cell, qcas, YGM, EMITTER, y_c - 1.0)
    stack(cell, qcas, y_c, 2, 4, 1.555, 2.0)
    for metal in (3, 4):
        rect(cell, METAL[metal], xs[0] - 1.81, y_c - 1.0, xs[-1] - 0.81, y_c + 1.0)

    # Qcas's collector and base down under the cc bar
    extend(cell, qcas, YGM, COLLECTOR, YGM - 9.0)
    extend(cell, qcas, YGM, BASE, YGM - 9.0)

    # substrate ties
    row_ties(cell, [x + PITCH / 2 for x in xs[:-1]], YGM - 5.6, 3)
    rect(cell, METAL[3], XGM - 5.9, YGM - 6.0, XGM + 50.9, YGM - 5.2)
    ring(cell, XGM - 5.3, YGM - 6.0, XGM + 50.3, YGM + 20.3)
    return xs


def plates(cell, leads):
    """Cin, Cc and the cold ends' decouplers along the coil edge, with their pins."""
    # p1c decoupler on the left edge, pin over its top plate
    top, bottom = cap(cell, 36.5, 2.0, YP1C)
    y = YP1C + 30.0
    rect(cell, METAL[7], 0.0, y - 4.0, 10.0, y)
    count = top_vias(cell, top[0], y - 4.0, 10.0, y)
    pin(cell, 7, 0.0, y - 4.0, PAD, y, 'p1c')
    leads['p1c'] = Lead('p1c').stack(6, 7, count).wire(7, 6.0, 4.0)
    p1c = (top, bottom)

    # Cin with rfin from the left edge, gin from a tab of the bottom plate
    top, bottom = cap(cell, 25.8, XCIN, -35.0)
    rect(cell, METAL[7], 0.0, -20.0, XCIN + 5.0, -16.0)
    count = top_vias(cell, top[0], -20.0, XCIN + 5.0, -16.0)
    pin(cell, 7, 0.0, -20.0, PAD, -16.0, 'rfin')
    leads['rfin'] = Lead('rfin').wire(7, XCIN + 2.5, 4.0).stack(6, 7, count)
    gin = (XCIN + 9.0, XCIN + 15.0)
    rect(cell, METAL[5], gin[0], bottom[3] - 0.5, gin[1], -2.2)
    rect(cell, METAL[6], gin[0], -7.8, gin[1], -2.2)
    rect(cell, METAL[7], gin[0], -7.8, gin[1], 0.0)
    tv1 = via_box(cell, 5, gin[0], -7.8, gin[1], -2.2)
    tv2 = top_vias(cell, gin[0], -7.8, gin[1], -2.2)
    pin(cell, 7, gin[0] + 1.0, -PAD, gin[1] - 1.0, 0.0, 'gin')
    leads['gin'] = (Lead('gin').wire(5, 1.2, 6.0).stack(5, 7, {5: tv1, 6: tv2})
                    .wire(7, 2.0, 4.0))
    cin = (top, bottom)

    # Cc, its top plate joined by the p1 bar and its bottom plate by the gmb bar
    cc = cap(cell, 25.8, XCC, -29.0)

    # p2c and p3c decouplers, pins over their top plates
    colds = {}
    for net, x in (('p2c', XP2C), ('p3c', XP3C)):
        top, bottom = cap(cell, 25.8, x, -30.5)
        rect(cell, METAL[7], x + 8.0, -7.0, x + 16.0, 0.0)
        count = top_vias(cell, x + 8.0, -7.0, x + 16.0, top[3])
        pin(cell, 7, x + 8.0, -PAD, x + 16.0, 0.0, net)
        leads[net] = Lead(net).stack(6, 7, count).wire(7, 4.0, 8.0)
        colds[net] = (top, bottom)
    return {'p1c': p1c, 'cin': cin, 'cc': cc, **colds}


# --------------------------------------------------------------------------
# Output: load, clamp, stopper, follower, sink and Cout
# --------------------------------------------------------------------------

YOUT  = -40.7     # follower row
XF    = 175.0     # follower, Nx 10 row


def row_device(cell, x, y, nx):
    cell.add(gdstk.Reference(pcell('npn13G2', Nx=nx), (snap(x), snap(y))))
    return x - 0.925, x + 1.85 * (nx - 1) + 0.925


def tgo(cell, box, margin=0.4):
    x0, y0, x1, y1 = box
    rect(cell, (44, 0), x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def place(cell, macro, x, y):
    """A devices.Macro at (x, y); returns its pins moved there."""
    cell.add(gdstk.Reference(macro.cell, (snap(x), snap(y))))
    return {(name, i): (px + x, py + y) for i, (name, px, py, *_rest) in enumerate(macro.pins)}


def output_group(cell, leads, ends):
    qcas = XGM + 3 * PITCH
    points = {}

    # RL under Qcas, whose collector strip lands on its top head
    rl = resistor('rppd', 14.4, 4.0)
    rl_at = (qcas - 9.0, YOUT - 1.83)
    place(cell, rl, *rl_at)
    head = rl_at[1] + 4.13
    extend(cell, qcas, YGM, COLLECTOR, head + 0.15)
    rect(cell, METAL[1], rl_at[0] + 14.38, head, qcas + 9.0, head + 0.3)
    rect(cell, METAL[1], qcas + 8.0, head - 2.9, qcas + 9.0, head + 0.3)
    outc = (qcas + 8.5, head - 2.4)
    stack(cell, *outc, 1, 4, 1.0, 1.0)
    rect(cell, METAL[1], rl_at[0] + 6.7, rl_at[1] - 1.6, rl_at[0] + 7.7, rl_at[1] - 0.13)
    points['vdd_rl'] = (rl_at[0] + 7.2, rl_at[1] - 1.1)

    # vcas2 from Qcas's base to its decoupler's top plate, on TopMetal1
    stack(cell, qcas + 1.31, YGM - 8.5, 1, 6, 1.0, 1.0)
    top, bottom = cap(cell, 36.5, XCC + 9.0, -78.0)
    rect(cell, METAL[6], top[2] - 2.5, YGM - 9.5, qcas + 2.3, YGM - 7.5)
    rect(cell, METAL[6], top[2] - 2.5, top[3] - 0.1, top[2], YGM - 7.5)
    ends['vcas2_cap'] = (top, bottom)

    # clamp from vdd to outc, emitter strip on the outc stack
    x0, x1 = row_device(cell, qcas + 12.5, outc[1], 4)
    rect(cell, METAL[2], outc[0], outc[1] - 0.785, x0 + 0.5, outc[1] + 0.77)
    rect(cell, METAL[1], x1 - 0.5, outc[1] + 1.01, x1 + 1.6, outc[1] + 1.6)
    rect(cell, METAL[1], x1 - 0.5, outc[1] - 1.6, x1 + 1.6, outc[1] - 1.02)
    rect(cell, METAL[1], x1 + 1.0, outc[1] - 1.6, x1 + 1.6, outc[1] + 1.6)
    points['vdd_clamp'] = (x1 + 1.3, outc[1])

    # outc on Metal4 to the stopper beside the follower
    rb = resistor('rppd', 6, 0.7)
    rb_at = (XF - 13.0, YOUT - 0.8)
    place(cell, rb, *rb_at)
    # It rises over the clamp first, so that it clears the clamp's vdd stack.
    high = YGM - 8.9
    path(cell, 4, 0.8, [outc, (outc[0], high), (rb_at[0] + 1.0, high), (rb_at[0] + 1.0, rb_at[1] + 0.98)])
    stack(cell, rb_at[0] + 1.0, rb_at[1] + 0.98, 1, 4, 1.0, 0.8)

    # follower: base from the stopper's lower head, emitter and collector at the right
    x0, x1 = row_device(cell, XF, YOUT, 10)
    rect(cell, METAL[1], rb_at[0] + 5.98, YOUT - 1.6, x0 + 0.5, YOUT - 1.02)
    rect(cell, METAL[1], rb_at[0] + 0.02, rb_at[1] - 0.43, rb_at[0] + 5.98, YOUT - 1.02)
    rect(cell, METAL[2], x1 - 0.5, YOUT - 0.785, x1 + 3.1, YOUT + 0.77)
    efe = (x1 + 2.3, YOUT)
    stack(cell, *efe, 2, 6, 1.555, 1.555)
    rect(cell, METAL[1], x1 - 0.5, YOUT + 1.01, x1 + 5.5, YOUT + 1.6)
    efc = (x1 + 5.0, YOUT + 1.3)
    stack(cell, *efc, 1, 3, 1.0, 1.0)

    # Cout, efe on its top plate, rfout from a tab of its bottom plate to the right edge
    top, bottom = cap(cell, 18.3, x1 + 6.5, YOUT - 15.3)
    rect(cell, METAL[6], efe[0] - 1.0, efe[1] - 1.0, top[0] + 1.0, efe[1] + 1.0)
    rect(cell, METAL[5], bottom[2] - 0.5, top[3] - 4.0, EDGE, top[3] + 0.6)
    rect(cell, METAL[6], EDGE - 2.0, top[3] - 4.0, EDGE, top[3] + 0.6)
    rect(cell, METAL[7], EDGE - PAD, top[3] - 4.0, EDGE, top[3] + 0.6)
    tv1 = via_box(cell, 5, EDGE - 2.0, top[3] - 4.0, EDGE, top[3] + 0.6)
    tv2 = top_vias(cell, EDGE - 2.0, top[3] - 4.0, EDGE, top[3] + 0.6)
    pin(cell, 7, EDGE - PAD, top[3] - 4.0, EDGE, top[3] + 0.6, 'rfout')
    leads['rfout'] = Lead('rfout').wire(5, EDGE - 1.0 - bottom[2], 4.6).stack(5, 7, {5: tv1, 6: tv2})
    ends['cout'] = (top, bottom)

    # sink under the follower, drain on efe
    sink = mos('nmosHV', 165, 0.45, 22)
    sink_at = (XF - 0.5, YOUT - 15.5)
    pins = place(cell, sink, *sink_at)
    x0s, y0s, x1s, y1s = sink.box()
    tgo(cell, (x0s + sink_at[0], y0s + sink_at[1], x1s + sink_at[0], y1s + sink_at[1]))
    drain_y = y1s + sink_at[1] - 0.15
    rect(cell, METAL[2], efe[0] - 0.7, drain_y - 0.5, efe[0] + 0.7, efe[1])
    rect(cell, METAL[1], x1s + sink_at[0] - 2.0, drain_y - 0.3, efe[0] + 0.7, drain_y + 0.15)
    stack(cell, efe[0], drain_y + 0.1, 1, 2, 1.0, 0.6)
    points['sink_gate'] = [p for (name, _), p in pins.items() if name == 'g'][0]
    points['sink_source'] = [p for (name, _), p in pins.items() if name == 's']
    points['efc'] = efc
    points['outc'] = outc
    return points


# --------------------------------------------------------------------------
# Bias islands beside the stages, under the cascode-base decouplers
# --------------------------------------------------------------------------

def path(cell, metal, width, points):
    """A Manhattan path through the given corners."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, METAL[metal], min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def npn_ref(cell, x, y):
    """Nx 1 reference; returns its collector, base and emitter points (Metal1, Metal1, Metal2)."""
    place(cell, npn_single(), x, y)
    return (x + 1.4, y + 1.8), (x - 1.4, y - 1.8), (x, y)


def npn_single():
    from devices import npn
    return npn()


def resistor_at(cell, kind, w, l, segments, x, y):
    """A resistor placed at (x, y); returns its ends a and b."""
    pins = place(cell, resistor(kind, w, l, segments), x, y)
    return [p for (name, _), p in pins.items() if name == 'a'][0], [p for (name, _), p in pins.items() if name == 'b'][0]


def reference(cell, x, y, length, segments, at, jog, base_y, base_x=None):
    """An Nx 1 mirror reference with its rhigh compensation resistor at `at`:
    collector and resistor's first end on Metal2 (the mirror input), base and
    far end on Metal3 (refb). Returns the input and the emitter."""
    c, b, e = npn_ref(cell, x, y)
    a_end, b_end = resistor_at(cell, 'rhigh', 0.5, length, segments, *at)
    for p in (c, a_end):
        stack(cell, *p, 1, 2, 0.6, 0.6)
    path(cell, 2, 0.6, [c, (c[0] + jog, c[1]), (c[0] + jog, a_end[1]), a_end])
    for p in (b, b_end):
        stack(cell, *p, 1, 3, 0.6, 0.6)
    x_far = b_end[0] if base_x is None else base_x
    path(cell, 3, 0.6, [b, (b[0], base_y), (x_far, base_y), (x_far, b_end[1]), b_end])
    return a_end, e


def hv(cell, w, l, ng, x, y):
    macro = mos('nmosHV', w, l, ng)
    pins = place(cell, macro, x, y)
    x0, y0, x1, y1 = macro.box()
    tgo(cell, (x0 + x, y0 + y, x1 + x, y1 + y))
    found = {}
    for (name, _), p in pins.items():
        found.setdefault(name, []).append(p)
    return found


def input_island(cell, ends):
    """vcas1 decoupler under Q2's base bar, with Q1's reference and its
    compensation resistor under it; points for the bias routes."""
    points = {}

    # vcas1 decoupler, top plate joined from Q2's base bar on TopMetal1
    top, bottom = cap(cell, 36.5, XIN + 5.0, -80.0)
    ends['vcas1_cap'] = (top, bottom)
    x = XIN + 33.0
    stack(cell, x, YIN - 6.5, 2, 6, 1.0, 1.0)
    rect(cell, METAL[6], x - 0.82, top[3] - 0.2, x + 0.82, YIN - 6.5)
    rect(cell, METAL[6], x - 0.82, top[1] - 3.0, x + 0.82, top[1] + 0.2)
    points['vcas1'] = (x, top[1] - 2.2)
    stack(cell, x, top[1] - 2.2, 2, 6, 1.0, 1.0)

    # reference and compensation resistor, beside Q1 under the decoupler
    a_end, e = reference(cell, XIN + 12.0, -58.0, 21.5, 3, (XIN + 17.0, -64.0), 2.1, -66.5,
                         XIN + 17.0 + 4.05 + 2.0)
    points['ib_in'] = a_end
    points['vss_ref_in'] = e
    return points


def gm_island(cell, ends):
    """The gm cells' references, their compensation resistors and the mode
    switches, under the vcas2 decoupler; the feeds at Cc, p2c and p3c."""
    points = {'vss': []}
    top, bottom = ends['vcas2_cap']
    x_left = top[0] + 1.0

    # references, beside the cells
    refs = {}
    for k, net in enumerate(('ib_main', 'ib_low', 'ib_high')):
        x = x_left + 3.0 + 12.0 * k
        a_end, e = reference(cell, x, -50.0, 14.3, 2, (x + 4.5, -58.0), 1.6, -60.5)
        path(cell, 2, 0.6, [e, (e[0], -44.5)])
        refs[net] = a_end
    rect(cell, METAL[2], x_left - 1.2, -44.8, top[2] - 1.0, -44.2)

    # mode switches in one row
    order = [('sm1', 'ib_main', 'm1_h', 'sm1s'), ('sm2', 'sm1s', 'm0b_h', 'vss'),
             ('sm3', 'ib_main', 'm1b_h', 'sm3s'), ('sm4', 'sm3s', 'm0_h', 'vss'),
             ('sl1', 'ib_low', 'm1_h', 'vss'), ('sl2', 'ib_low', 'm0b_h', 'vss'),
             ('sh1', 'ib_high', 'm1b_h', 'vss'), ('sh2', 'ib_high', 'm0_h', 'vss')]
    y = -70.0
    found = {}
    for k, (name, drain, gate, source) in enumerate(order):
        x = x_left + 2.0 + 4.2 * k
        pins = hv(cell, 4.0, 0.45, 1, x, y)
        found[name] = (pins, drain, gate, source)
    tie = pcell('ptap1')
    for x in (x_left - 0.4, x_left + 2.0 + 4.2 * 7 + 2.6):
        cell.add(gdstk.Reference(tie, (snap(x - 0.39), snap(y - 2.9))))
    rect(cell, METAL[1], x_left - 0.9, y - 3.1, x_left + 34.4, y - 2.7)

    gates, drains = {}, {}
    for name, (pins, drain, gate, source) in found.items():
        g, s, d = pins['g'][0], pins['s'][0], pins['d'][0]
        gates.setdefault(gate, []).append(g)
        drains.setdefault(drain, []).append(d)
        if source == 'vss':
            rect(cell, METAL[1], s[0] - 0.2, y - 2.9, s[0] + 0.2, s[1])
        else:
            stack(cell, *s, 1, 3, 0.6, 0.6)
            drains.setdefault(source, [])
            found[name] = found[name] + (s,)
    # sm1s and sm3s, source of one switch to the drain of the next
    for first, second in (('sm1', 'sm2'), ('sm3', 'sm4')):
        s = found[first][4]
        d = found[second][0]['d'][0]
        stack(cell, *d, 1, 3, 0.6, 0.6)
        path(cell, 3, 0.6, [s, (s[0] + 2.4, s[1]), (s[0] + 2.4, d[1] + 1.0), (d[0], d[1] + 1.0), d])

    # mirror inputs on Metal4 over the row, down to the references' resistors
    for net in ('ib_main', 'ib_low', 'ib_high'):
        ds = drains[net]
        for d in ds:
            stack(cell, *d, 1, 4, 0.6, 0.6)
        rail = y + 6.5
        path(cell, 4, 0.6, [(ds[0][0], ds[0][1]), (ds[0][0], rail), (ds[-1][0], rail), (ds[-1][0], ds[-1][1])])
        a_end = refs[net]
        stack(cell, *a_end, 2, 4, 0.6, 0.6)
        path(cell, 4, 0.6, [(a_end[0], rail), a_end])
        points[net] = (ds[0][0], rail)

    # gates down to the bias routes
    for gate, gs in gates.items():
        for g in gs:
            stack(cell, *g, 1, 2, 0.5, 0.5)
        points[gate] = gs

    # vss: the row's tie bar and the references' bar, to the decoupler's side
    rect(cell, METAL[2], x_left - 1.2, y - 3.1, x_left - 0.6, -44.2)
    stack(cell, x_left - 0.9, y - 2.9, 1, 2, 0.5, 0.5)
    points['vss'].append((x_left - 0.9, -44.5))
    return points


# --------------------------------------------------------------------------
# Feeds, collector feed, decoupler of efc, sink reference and the cold-end tie
# --------------------------------------------------------------------------

def feeds(cell, ends, points):
    # gmb feed under Cc, onto its bottom plate
    a_end, b_end = resistor_at(cell, 'rhigh', 1.0, 1.45, 1, XCC + 13.0, -34.2)
    stack(cell, *b_end, 1, 5, 1.0, 0.8)
    rect(cell, METAL[5], b_end[0] - 1.0, b_end[1] - 0.5, b_end[0] + 1.0, ends['cc'][1][1] + 0.6)
    stack(cell, *a_end, 1, 3, 0.6, 0.6)
    island = points['ib_main']
    path(cell, 3, 0.6, [a_end, (XCC + 21.0, a_end[1]), (XCC + 21.0, island[1])])
    stack(cell, XCC + 21.0, island[1], 3, 4, 0.6, 0.6)
    rect(cell, METAL[4], island[0] - 0.3, island[1] - 0.3, XCC + 21.3, island[1] + 0.3)

    # Q1's feed at the gin tab, onto Cin's bottom plate
    a_end, b_end = resistor_at(cell, 'rhigh', 1.0, 1.45, 1, XCIN + 16.0, -6.5)
    stack(cell, *b_end, 1, 5, 1.0, 0.8)
    rect(cell, METAL[5], XCIN + 14.0, b_end[1] - 0.5, b_end[0] + 0.5, b_end[1] + 0.5)
    stack(cell, *a_end, 1, 4, 0.6, 0.6)
    points['ib_in_feed'] = a_end

    # vcas2 leaves its decoupler's top plate on a TopMetal1 tab at the bottom
    top, bottom = ends['vcas2_cap']
    x = top[2] - 1.5
    rect(cell, METAL[6], x - 0.82, bottom[1] - 3.0, x + 0.82, top[1] + 0.2)
    stack(cell, x, bottom[1] - 2.2, 4, 6, 1.0, 1.0)
    points['vcas2'] = (x, bottom[1] - 2.2)

    # p2c and p3c feeds under their decouplers, on TopMetal1 tabs of the top plates
    for net, x in (('ib_low', 180.0), ('ib_high', 200.0)):
        a_end, b_end = resistor_at(cell, 'rhigh', 1.0, 1.45, 1, x, -35.8)
        stack(cell, *b_end, 1, 6, 1.0, 1.0)
        rect(cell, METAL[6], b_end[0] - 0.82, b_end[1] - 0.82, b_end[0] + 0.82, -30.0)
        stack(cell, *a_end, 1, 4, 0.6, 0.6)
        points[net + '_feed'] = a_end

    # collector feed and efc's decoupler
    efc = points['efc']
    a_end, b_end = resistor_at(cell, 'rppd', 24, 4.95, 1, 196.5, -66.3)
    path(cell, 3, 0.6, [efc, (efc[0], b_end[1]), b_end])
    stack(cell, *b_end, 1, 3, 0.6, 0.6)
    points['vdd_rc'] = a_end
    top, bottom = cap(cell, 30.0, 162.0, -90.0)
    rect(cell, METAL[6], top[2] - 1.0, b_end[1] - 0.82, efc[0] + 0.82, b_end[1] + 0.82)
    stack(cell, efc[0], b_end[1], 3, 6, 1.0, 1.0)
    ends['cbp'] = (top, bottom)

    # sink reference beside the sink, gates and drain joined on Metal2
    gate = points['sink_gate']
    ref = hv(cell, 3.75, 0.45, 1, gate[0] - 4.0, YOUT - 15.5)
    g, s, d = ref['g'][0], ref['s'][0], ref['d'][0]
    for p in (g, d, gate):
        stack(cell, *p, 1, 2, 0.5, 0.5)
    path(cell, 2, 0.5, [d, (d[0] + 1.4, d[1]), (d[0] + 1.4, g[1] - 0.9)])
    path(cell, 2, 0.5, [g, (g[0], g[1] - 0.9), (gate[0], g[1] - 0.9), gate])
    points['ib_buf'] = (g[0], g[1] - 0.9)
    # sources of both on a Metal1 bar, to a tab of efc's decoupler's bottom plate
    sources = points['sink_source'] + [s]
    y = min(p[1] for p in sources) - 0.9
    for p in sources:
        rect(cell, METAL[1], p[0] - 0.2, y, p[0] + 0.2, p[1])
    x0 = min(p[0] for p in sources) - 0.3
    x1 = max(p[0] for p in sources) + 0.3
    rect(cell, METAL[1], x0, y - 0.4, x1, y)
    rect(cell, METAL[5], x0 + 3.0, y - 0.4, x0 + 7.0, bottom[3])
    for k in range(3):
        stack(cell, x0 + 3.5 + 1.5 * k, y - 0.2, 1, 5, 0.8, 0.8)

    # p1c's tie to vdd, under its decoupler
    p1c_top, _ = ends['p1c']
    macro = resistor('rsil', 10, 0.5)
    pins = place(cell, macro, 4.0, YP1C - 5.0)
    a_end = [p for (name, _), p in pins.items() if name == 'a'][0]
    b_end = [p for (name, _), p in pins.items() if name == 'b'][0]
    stack(cell, b_end[0] + 3.0, b_end[1] + 0.6, 1, 6, 1.0, 1.0)
    rect(cell, METAL[1], b_end[0], b_end[1] - 0.15, b_end[0] + 3.5, b_end[1] + 1.1)
    rect(cell, METAL[6], b_end[0] + 2.18, b_end[1] + 0.6, b_end[0] + 3.82, p1c_top[1] + 0.2)
    points['vdd_p1c'] = a_end
    return points


# --------------------------------------------------------------------------
# vss: the groups' tie rings down onto the decouplers' bottom plates
# --------------------------------------------------------------------------

def grounds(cell, ends, points):
    # input ring: left side onto p1c's decoupler, right side onto vcas1's
    for x in (XIN - 6.5, XIN + 35.5):
        bar(cell, (2, 3, 4, 5), x - 0.6, YIN - 4.8, x + 0.6, ends["p1c"][1][3] - 0.2)
    # Q1's reference emitter over to the right side on Metal3
    e = points['vss_ref_in']
    stack(cell, *e, 2, 3, 0.6, 0.6)
    path(cell, 3, 0.6, [e, (e[0], -53.0), (XIN + 35.5, -53.0)])
    rect(cell, METAL[3], XIN + 34.9, -53.3, XIN + 36.1, YIN - 5.2)

    # ties under the clamp and the follower, on a Metal1 bar to the gm ring's
    # Metal5 drop
    y = YOUT - 4.6
    tie = pcell('ptap1')
    x = XGM + 32.0
    while x < XF + 19.0:
        cell.add(gdstk.Reference(tie, (snap(x - 0.39), snap(y - 0.39))))
        x += 3.0
    rect(cell, METAL[1], XGM + 31.5, y - 0.2, XF + 19.0, y + 0.2)
    stack(cell, XGM + 50.3, y, 1, 5, 0.8, 0.8)

    # gm ring: left side onto vcas2's decoupler and down to the island's bar,
    # right side down onto efc's decoupler and across to p2c's and p3c's
    x = XGM - 5.3
    top, bottom = ends['vcas2_cap']
    bar(cell, (2, 3, 4, 5), x - 0.6, YGM - 5.8, x + 0.6, bottom[3] - 0.2)
    rect(cell, METAL[2], x - 0.6, -44.8, x + 0.6, bottom[3])
    x = XGM + 50.3
    rect(cell, METAL[5], x - 0.6, ends['cbp'][1][3] - 0.5, x + 0.6, YGM - 5.8)
    for a, b in ((x + 0.6, ends['p2c'][1][0]), (ends['p2c'][1][2], ends['p3c'][1][0])):
        rect(cell, METAL[5], a - 0.1, -28.0, b + 0.1, -25.0)
