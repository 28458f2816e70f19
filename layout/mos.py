"""MOSFETs of the kragen-pump core: the op-amp's devices with the bias diode, and the switches.

amplifier(): kp_oa's transistors and kp_bias's diode XMB.  The input pair XM1/XM2 is a common
centroid of 4 fingers each (7.5/3), two rows ABBA over BAAB sharing the tail node s1; XM3/XM4 and
XM5/XM6 are interleaved ABBAABBA in one row (4 fingers each), so each pair's centroids coincide;
the tails (4/2 units, drains s1, s2, s3) share one diffusion with the bias diode at its end, so
that every mirror unit sits in the same surroundings.  Each of these diffusions has a dummy finger
at both ends, on its own diffusion 0.3 um away, with gate, source and drain on the supply.  The
pair's two rows are mirror images about the line between them, and each has the same tracks in
the same order (INP, VSS, INM from the gates), so both inputs and both drains see the same wiring.
switches(): kp_bias's header and clamp and kp_ea's PD and HOLD switches, PD and HOLD inverters
and preset devices: one row of nfets and two rows of pfets, each in its n-well.
comparator(): kp_ovc's transistors: the offset input pair as one common-centroid row, the
cross-coupled load, its mirror, the keeper, the sink and the PD logic.

Each row has its gate contacts on one side and its source/drain straps on the other; met1 straps
go into a channel of met2 tracks, one a net, and the tracks reach met1 spines beside the rows,
which run to the met2 pins at the block's top or bottom edge.  Only li1, met1 and met2 are used.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gdstk

from geom import Block, rect, pin, snap
from layers import (DIFF, HVTP, LI1, LICON, LVTN, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM,
                    TAP, VIA1)

SD = 0.34      # source/drain strip: licon 0.17 + 2 x 0.085 to the gates (>= 0.055)
HEAD = 0.30    # gate contact head starts this far from the diffusion (poly licon to diff >= 0.19)
HEADH = 0.35   # head height: licon 0.17 + 2 x 0.09
ENDCAP = 0.13  # poly past diffusion
TAPW = 0.41    # tap strip: licon 0.17 + 2 x 0.12
TAPGAP = 0.40  # tap to diffusion; implants meet half-way
SEGGAP = 0.80  # between diffusions of one row (vt implants 0.18 around each, 0.38 apart)
M1W = 0.26     # met1 strap: via1 0.15 + 2 x 0.055
TRK = 0.30     # met2 track width
TRKP = 0.60    # track pitch
CHM = 0.45     # channel margin, row edge to first track centre
SPP = 0.70     # spine pitch: 0.5 um pins 0.2 apart
PINH = 0.60    # pin pad height
PAD_SW = 0.4   # switches' right-edge room: their bottom pins clear the amplifier's (kp_core.py)
VT = {'nfet_01v8': None, 'nfet_01v8_lvt': LVTN, 'pfet_01v8': None, 'pfet_01v8_lvt': LVTN,
      'pfet_01v8_hvt': HVTP}


def seg(dev, w, l, sd, g, gap=SEGGAP):
    """One diffusion: fingers of width w and length l, source/drain nets sd, gate nets g; gap to
    the next diffusion of the row."""
    assert len(sd) == len(g) + 1
    return dict(dev=dev, w=w, l=l, sd=sd, g=g, gap=gap)


def dummied(s):
    """The diffusion s between two dummy fingers on their own diffusions, gate, source and drain
    on the row's supply (so that LVS drops them), 0.3 um away (diff spacing 0.27)."""
    v = 'VDD' if s['dev'].startswith('pfet') else 'VSS'
    d = [seg(s['dev'], s['w'], s['l'], [v, v], [v], gap=0.3) for _ in range(2)]
    d[1]['gap'] = s['gap']
    s['gap'] = 0.3
    return [d[0], s, d[1]]


def cut_line(a0, a1, size, space):
    """Centres of as many cuts as fit in [a0, a1]."""
    n = max(1, int((a1 - a0 + space) // (size + space)))
    start = (a0 + a1) / 2 - (n * size + (n - 1) * space) / 2 + size / 2
    return [start + i * (size + space) for i in range(n)]


class Row:
    """A row of diffusions of one polarity with taps at both ends; gate side up or down."""

    def __init__(self, segs, gate_up=True):
        self.p = segs[0]['dev'].startswith('pfet')
        self.gate_up = gate_up
        self.supply = 'VDD' if self.p else 'VSS'
        # a tap at each end: every diffusion within 15 um of one (latch-up rule LU.3)
        self.segs = segs
        self.items = [TAP] + segs + [TAP]
        self.wmax = max(s['w'] for s in segs)
        self.span = [(0, TAPW)]
        x = TAPW + TAPGAP
        for s in segs:
            s['x'] = x
            x += len(s['sd']) * SD + len(s['g']) * s['l']
            self.span.append((s['x'], x))
            x += s['gap']
        x += TAPGAP - segs[-1]['gap']
        self.span.append((x, x + TAPW))
        self.width = self.span[-1][1]
        self.height = ENDCAP + self.wmax + HEAD + HEADH

    def columns(self):
        """(x, net, side) of every strap, side 'g' (gate channel) or 'sd', row-local x."""
        cols = [((a + b) / 2, self.supply, 'sd') for it, (a, b) in zip(self.items, self.span) if it is TAP]
        for s in self.segs:
            for i, n in enumerate(s['sd']):
                cols.append((s['x'] + SD / 2 + i * (SD + s['l']), n, 'sd'))
            for i, n in enumerate(s['g']):
                cols.append((s['x'] + SD + i * (SD + s['l']) + s['l'] / 2, n, 'g'))
        return cols

    def draw(self, cell, x0, y0, tracks):
        """Draws the row with its lower edge at y0; tracks: {(side, net): y} of its channels."""
        yg = ENDCAP + self.wmax  # gate-side diffusion edge, row-local, gate side up

        def r(layer, a, b, c, d):
            if self.gate_up:
                rect(cell, layer, x0 + a, y0 + b, x0 + c, y0 + d)
            else:
                rect(cell, layer, x0 + a, y0 + self.height - b, x0 + c, y0 + self.height - d)

        def ly(y):  # row-local y of a global track
            return y - y0 if self.gate_up else y0 + self.height - y

        def strap(cx, c0, c1, net, side):
            """licon/li/mcon column from c0 to c1 (row-local y), met1 to the net's track."""
            for cy in cut_line(c0, c1, 0.17, 0.17):
                r(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            lic = cut_line(c0, c1, 0.17, 0.17)
            l0, l1 = lic[0] - 0.085, lic[-1] + 0.085
            r(LI1, cx - 0.085, l0 - 0.09, cx + 0.085, l1 + 0.09)
            mc = cut_line(l0, l1, 0.17, 0.19)
            for cy in mc:
                r(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            ty = ly(tracks[(side, net)])
            m0, m1 = mc[0] - 0.085 - 0.06, mc[-1] + 0.085 + 0.06
            r(MET1, cx - M1W / 2, min(m0, ty - 0.16), cx + M1W / 2, max(m1, ty + 0.16))
            r(VIA1, cx - 0.075, ty - 0.075, cx + 0.075, ty + 0.075)

        # taps, and the implants of each item, which meet half-way across each gap
        imp, timp = (PSDM, NSDM) if self.p else (NSDM, PSDM)
        iy0, iy1 = yg - self.wmax - 0.125, yg + 0.125
        for i, (it, (a, b)) in enumerate(zip(self.items, self.span)):
            lo = a - 0.125 if i == 0 else (self.span[i - 1][1] + a) / 2
            hi = b + 0.125 if i == len(self.items) - 1 else (b + self.span[i + 1][0]) / 2
            if it is TAP:
                r(TAP, a, yg - self.wmax, b, yg)
                strap(a + TAPW / 2, yg - self.wmax + 0.12, yg - 0.12, self.supply, 'sd')
            r(timp if it is TAP else imp, lo, iy0, hi, iy1)
        if self.p:
            r(NWELL, -0.25, yg - self.wmax - 0.25, self.width + 0.25, yg + 0.25)
        heads = []
        for s in self.segs:
            w, l, xs = s['w'], s['l'], s['x']
            xe = xs + len(s['sd']) * SD + len(s['g']) * l
            r(DIFF, xs, yg - w, xe, yg)
            vt = VT[s['dev']]
            if vt:
                r(vt, xs - 0.18, yg - w - 0.18, xe + 0.18, yg + 0.18)
            for i, n in enumerate(s['sd']):
                cx = xs + SD / 2 + i * (SD + l)
                strap(cx, yg - w + 0.06, yg - 0.06, n, 'sd')
            for i, n in enumerate(s['g']):
                gx = xs + SD + i * (SD + l)
                cx = gx + l / 2
                r(POLY, gx, yg - w - ENDCAP, gx + l, yg + HEAD)
                hw = max(l / 2, 0.135)
                r(POLY, cx - hw, yg + HEAD, cx + hw, yg + HEAD + HEADH)
                hy = yg + HEAD + HEADH / 2
                lic = cut_line(cx - hw + 0.05, cx + hw - 0.05, 0.17, 0.17)
                for lx in lic:
                    r(LICON, lx - 0.085, hy - 0.085, lx + 0.085, hy + 0.085)
                r(LI1, lic[0] - 0.085, hy - 0.175, lic[-1] + 0.085, hy + 0.175)
                r(MCON, cx - 0.085, hy - 0.085, cx + 0.085, hy + 0.085)
                ty = ly(tracks[('g', n)])
                r(MET1, cx - M1W / 2, hy - 0.145, cx + M1W / 2, ty + 0.16)
                r(VIA1, cx - 0.075, ty - 0.075, cx + 0.075, ty + 0.075)
                heads.append((lic[0] - 0.085, lic[-1] + 0.085))
        hy = yg + HEAD + HEADH / 2
        r(NPC, min(h[0] for h in heads) - 0.1, hy - 0.185, max(h[1] for h in heads) + 0.1, hy + 0.185)


def pack(intervals, order=()):
    """Greedy lanes for met2 tracks: {net: (x0, x1)} -> {net: lane}, nets in order first."""
    lanes, out = [], {}
    rank = {n: i for i, n in enumerate(order)}
    for net, (a, b) in sorted(intervals.items(), key=lambda kv: (rank.get(kv[0], len(rank)), kv[1])):
        for i, end in enumerate(lanes):
            if a > end + 0.3:
                lanes[i] = b
                out[net] = i
                break
        else:
            lanes.append(b)
            out[net] = len(lanes) - 1
    return out, len(lanes)


def build(name, rows, top, bottom, pairs=(), full=(), order=(), pad=0.0):
    """Stacks rows (bottom first) between their channels, with met1 spines left and right of
    them and met2 pins on the top and bottom edges.  pairs: nets given mirrored spines (left,
    right); full: rows whose tracks span the whole row (matched wiring), in lanes by order; pad:
    room added at the right edge, so that the pins meet their partners' across a channel."""
    cell = gdstk.Cell(name)
    core_w = max(r.width for r in rows)
    cols = []  # (row index, side, x in core coordinates, net)
    for i, r in enumerate(rows):
        r.x0 = (core_w - r.width) / 2
        for x, n, side in r.columns():
            cols.append((i, side, r.x0 + x, n))
    # nets that leave a channel get a spine
    chans = {}
    for i, side, x, n in cols:
        chans.setdefault(n, set()).add((i, side))
    spined = [n for n in chans if len(chans[n]) > 1 or n in top or n in bottom]
    centre = {n: sum(x for _, _, x, m in cols if m == n) / sum(1 for c in cols if c[3] == n) for n in spined}
    left, right = [], []
    for a, b in pairs:
        left.append(a)
        right.append(b)
    rest = [n for n in spined if n not in left and n not in right]
    for n in sorted(rest, key=lambda n: abs(centre[n] - core_w / 2)):
        (left if centre[n] < core_w / 2 else right).append(n)
    # left spines numbered outward from the core, right ones likewise
    margin = 0.6
    xl = margin + len(left) * SPP
    spine = {}
    for k, n in enumerate(left):
        spine[n] = xl - 0.5 - k * SPP
    for k, n in enumerate(right):
        spine[n] = xl + core_w + 0.5 + k * SPP
    width = xl + core_w + 0.5 + len(right) * SPP + margin - 0.5 + 0.2 + pad
    # channels: below and above each row
    y = PINH + 0.6
    tracks = {}
    for i, r in enumerate(rows):
        lo, hi = ('sd', 'g') if r.gate_up else ('g', 'sd')
        for side, where in ((lo, 'below'), (hi, 'above')):
            iv = {}
            for j, s, x, n in cols:
                if j == i and s == side:
                    a, b = iv.get(n, (x + xl, x + xl))
                    iv[n] = (min(a, x + xl), max(b, x + xl))
            for n in iv:
                a, b = iv[n]
                if i in full:
                    a, b = min(a, xl + r.x0), max(b, xl + r.x0 + r.width)
                if n in spine:
                    a, b = min(a, spine[n]), max(b, spine[n])
                iv[n] = (a - 0.3, b + 0.3)
            lane, nl = pack(iv, order if i in full else ())
            if where == 'below':
                y += CHM
                for n, k in lane.items():
                    tracks[(i, side, n)] = (y + k * TRKP, iv[n])
                y += max(nl - 1, 0) * TRKP + CHM
                r.y0 = y
                y += r.height
            else:
                y += CHM
                for n, k in lane.items():
                    tracks[(i, side, n)] = (y + k * TRKP, iv[n])
                y += max(nl - 1, 0) * TRKP + CHM
    height = y + 0.6 + PINH
    for i, r in enumerate(rows):
        r.draw(cell, xl + r.x0, r.y0, {(s, n): t[0] for (j, s, n), t in tracks.items() if j == i})
    for (i, s, n), (ty, (a, b)) in tracks.items():
        rect(cell, MET2, a, ty - TRK / 2, b, ty + TRK / 2)
        if n in spine:
            rect(cell, VIA1, spine[n] - 0.075, ty - 0.075, spine[n] + 0.075, ty + 0.075)
    pins = {}
    for n, x in spine.items():
        ys = [t[0] for (i, s, m), t in tracks.items() if m == n]
        y0, y1 = min(ys) - 0.16, max(ys) + 0.16
        pads = []
        if n in top:
            pads.append((x - 0.25, height - PINH, x + 0.25, height))
            y1 = height - 0.05
        if n in bottom:
            pads.append((x - 0.25, 0, x + 0.25, PINH))
            y0 = 0.05
        rect(cell, MET1, x - M1W / 2, y0, x + M1W / 2, y1)
        for p in pads:
            pin(cell, n, MET2, *p)
            cy = (p[1] + p[3]) / 2
            rect(cell, VIA1, x - 0.075, cy - 0.075, x + 0.075, cy + 0.075)
        if pads:
            pins[n] = [tuple(snap(v) for v in p) for p in pads]
    return Block(cell, (0, 0, snap(width), snap(height)), pins)


def amplifier():
    """kp_oa's MOSFETs and the bias diode XMB."""
    lvt = 'nfet_01v8_lvt'
    V = 'VSS'
    # tails T1, T2A, T2B, T3A-D and the diode XMB share one diffusion: sources on VSS
    tails = Row(dummied(seg(lvt, 4, 2, ['s1', V, 's2', V, 's3', V, 's3', V, 'NBIAS'], ['NBIAS'] * 8)))
    # pair: rows ABBA over BAAB, A = XM1 (INP, o1a), B = XM2 (INM, o1b)
    p2 = Row(dummied(seg(lvt, 7.5, 3, ['o1b', 's1', 'o1a', 's1', 'o1b'], ['INM', 'INP', 'INP', 'INM'])),
             gate_up=False)
    p1 = Row(dummied(seg(lvt, 7.5, 3, ['o1a', 's1', 'o1b', 's1', 'o1a'], ['INP', 'INM', 'INM', 'INP'])))

    def abba(a, b, s, ga, gb):
        return ([a, s, b, s, a, s, b, s, a], [ga, gb, gb, ga, ga, gb, gb, ga])
    s23 = Row(dummied(seg(lvt, 2.5, 1, *abba('o2a', 'o2b', 's2', 'o1a', 'o1b')))
              + dummied(seg(lvt, 5, 0.5, *abba('aux', 'OUT', 's3', 'o2a', 'o2b'))))
    m7 = Row(dummied(seg('pfet_01v8_lvt', 2, 1, ['VDD', 'aux', 'VDD'], ['aux', 'aux'])))
    return build('kp_mos_amp', [tails, p2, p1, s23, m7],
                 top=['o1a', 'o1b', 'o2a', 'o2b', 'aux', 'OUT', 'VDD', 'VSS'],
                 bottom=['INP', 'INM', 'NBIAS', 'VSS', 'VDD'],
                 pairs=[('INP', 'INM'), ('o1a', 'o1b'), ('o2a', 'o2b'), ('aux', 'OUT')],
                 full=(1, 2), order=['INP', 'VSS', 'INM', 'o1a', 's1', 'o1b'])


def switches():
    """kp_bias's header XMH and clamp XMC; kp_ea's PD and HOLD switches, PD and HOLD inverters and
    preset devices."""
    n, lv, p, hv = 'nfet_01v8', 'pfet_01v8_lvt', 'pfet_01v8', 'pfet_01v8_hvt'
    nrow = Row([
        seg(n, 0.42, 0.5, ['NBIAS', 'VSS'], ['PD']),                      # XMC
        seg(n, 0.42, 0.15, ['PDB', 'VSS'], ['PD']),                       # XMIN
        seg(n, 0.42, 0.15, ['HOLDB', 'VSS'], ['HOLD']),                   # XMHN
        seg(n, 0.42, 0.15, ['nre4', 'VSS'], ['PD']),                      # XMRS
        seg(n, 1, 0.15, ['ny', 'VSS'], ['PD']),                           # XMSY
        seg(n, 1, 0.15, ['INM', 'REF', 'INP'], ['PD', 'PD']),             # XMSMN, XMSPN
        seg(n, 2, 0.15, ['rin_o', 'INM', 'rin_o'], ['HOLDB', 'HOLDB']),   # XMRN
        seg(n, 2, 0.15, ['rinp_o', 'INP', 'rinp_o'], ['HOLDB', 'HOLDB']),  # XMRPN
        seg(n, 2, 0.15, ['rf_o', 'OUT', 'rf_o'], ['PDB', 'PDB']),         # XMFN
        seg(n, 2, 0.15, ['rfp_o', 'VSS'], ['PDB']),                       # XMFPN
    ])
    prow = Row([
        seg(hv, 2, 0.5, ['nh', 'VDD'], ['PD']),                           # XMH
        seg(p, 0.84, 0.15, ['PDB', 'VDD'], ['PD']),                       # XMIP
        seg(p, 0.84, 0.15, ['HOLDB', 'VDD'], ['HOLD']),                   # XMHP
        seg(lv, 4, 0.35, ['nx', 'npre'], ['PDB']),                        # XMSX
        seg(lv, 1, 0.5, ['npre', 'VDD'], ['npre']),                       # XMRE
        seg(lv, 4, 0.35, ['INM', 'REF', 'INP'], ['PDB', 'PDB']),          # XMSMP, XMSPP
        seg(lv, 5, 0.35, ['rin_o', 'INM'] * 2 + ['rin_o'], ['HOLD'] * 4),   # XMRP
        seg(lv, 5, 0.35, ['rinp_o', 'INP'] * 2 + ['rinp_o'], ['HOLD'] * 4),  # XMRPP
    ], gate_up=False)
    # XMFP1-3: 12 fingers of 5/1, four a device
    frow = Row([seg(lv, 5, 1, ['rf_o', 'OUT'] * 6 + ['rf_o'], ['PD'] * 12)])
    return build('kp_mos_sw', [nrow, prow, frow],
                 top=['VDD', 'VSS', 'PD', 'HOLD', 'nh', 'npre', 'nx', 'rf_o', 'OUT', 'rin_o', 'rinp_o'],
                 bottom=['VSS', 'VDD', 'REF', 'NBIAS', 'INM', 'INP', 'rfp_o', 'ny', 'nre4'], pad=PAD_SW)


def antiwindup():
    """nx's nfet preset switch XMSXN, and kp_ea's anti-windup: the current source XMAWI and switch
    XMAWS at INM with their held-off copy at INP (XMAWID, XMAWSD), the OV inverter and the NOR
    with SSDONE."""
    n, lvn, p = 'nfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8'
    prow = Row([
        seg(p, 0.84, 0.5, ['OVB', 'VDD', 'naw1', 'AWEN'], ['OV', 'OVB', 'SSDONE']),  # XMOVP, XMAWP1-2
    ], gate_up=False)
    nrow = Row([
        seg(n, 0.42, 0.5, ['OVB', 'VSS', 'AWEN', 'VSS'], ['OV', 'OVB', 'SSDONE']),  # XMOVN, XMAWN1-2
        seg(n, 0.42, 0.5, ['INM', 'naw'], ['AWEN']),                          # XMAWS
        seg(lvn, 0.42, 2, ['naw', 'VSS', 'nawd'], ['NBIAS', 'NBIAS']),        # XMAWI, XMAWID
        seg(n, 0.42, 0.5, ['nawd', 'INP'], ['VSS']),                          # XMAWSD
    ])
    crow = Row([seg(n, 4, 0.15, ['nx', 'npre'], ['PD'])])                     # XMSXN
    return build('kp_mos_aw', [crow, nrow, prow],
                 top=['VDD', 'VSS', 'npre', 'nx', 'PD', 'OV', 'SSDONE'],
                 bottom=['VDD', 'VSS', 'NBIAS', 'INM', 'INP'])


def comparator():
    """kp_ovc's MOSFETs.  The input pair is one row of two-finger units BABABABAB (A = XM1 on FBS,
    4 units; B = XM2 on REFSS, 5 units; 4/2 fingers) sharing the tail node s, so that both
    centroids fall on the middle unit, with a dummy finger at each end.  The pfet loads stand in
    two rows: the diodes XM3/XM4 (3/3) on one diffusion, dummied; above them the cross-coupled
    XM5/XM6 (3.75/3), dummied, then XM7 (two fingers of 3/3, its mirror).  The tail, the sink and the logic nfets share a
    row, the start-up keeper XMK has its own, the logic pfets another.  Pins: OV on the top edge, the rest on the bottom."""
    lvn, lvp, n, p = 'nfet_01v8_lvt', 'pfet_01v8_lvt', 'nfet_01v8', 'pfet_01v8'
    sd, g = ['s'], []
    for k in range(9):
        d, gate = ('d2', 'REFSS') if k % 2 == 0 else ('d1', 'FBS')
        sd += [d, 's']
        g += [gate, gate]
    pair = Row(dummied(seg(lvn, 4, 2, sd, g)))
    nrow = Row([
        seg(lvn, 4, 2, ['s', 'VSS'], ['NBIAS']),                           # XMT
        seg(lvn, 1, 1, ['VSS', 'x'], ['NBIAS']),                           # XM8
        seg(n, 0.42, 0.15, ['x', 'VSS', 'xb'], ['PD', 'x']),               # XMPD, XMIN
        seg(n, 0.42, 0.15, ['OV', 'VSS', 'OV'], ['PD', 'xb']),             # XMNA, XMNB
    ])
    # XMK, 9 um long, in a row of its own so that its diffusion is within 15 um of a tap (LU.2)
    krow = Row([seg(lvn, 0.42, 9, ['d2', 'VSS'], ['NBIAS'])])
    # two rows, so that every p-diffusion is within 15 um of an n-tap (LU.3)
    diodes = Row(dummied(seg(lvp, 3, 3, ['d1', 'VDD', 'd2'], ['d1', 'd2'])), gate_up=False)  # XM3, XM4
    cross = Row(dummied(seg(lvp, 3.75, 3, ['d2', 'VDD', 'd1'], ['d1', 'd2']))    # XM5, XM6
                + [seg(lvp, 3, 3, ['x', 'VDD', 'x'], ['d1', 'd1'])], gate_up=False)  # XM7
    logic = Row([seg(p, 0.84, 0.15, ['xb', 'VDD', 'nor', 'OV'], ['x', 'PD', 'xb'])])  # XMIP, XMPA, XMPB
    return build('kp_mos_ovc', [pair, nrow, krow, diodes, cross, logic],
                 top=['OV'],
                 bottom=['VDD', 'VSS', 'NBIAS', 'PD', 'FBS', 'REFSS'],
                 pairs=[('FBS', 'REFSS'), ('d1', 'd2')], full=(0,), order=['FBS', 'REFSS', 's', 'd1', 'd2'])


if __name__ == '__main__':
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument('--out', default='build/mos')
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    for f in (amplifier, switches, comparator):
        b = f()
        lib = gdstk.Library()
        lib.add(b.cell)
        lib.write_gds(os.path.join(a.out, b.cell.name + '.gds'))
        print(b.cell.name, 'outline', b.outline)
        for net, rs in b.pins.items():
            print('  ', net, rs)
